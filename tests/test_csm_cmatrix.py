"""CSM capacitance matrix and its playback"""
from __future__ import annotations

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from escarp import cells, changes, jobspec, netlist, ngspice, waveforms
from escarp.csm import bench, cmatrix, dc, playback
from escarp.csm import fit as csm_fit
from escarp.jobs import run_all
from escarp.measure import MeasureError, Thresholds

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
NAMES = cmatrix.NAMES
DFX = cells.load(ROOT / "cells" / f"{CELL}.toml")
ICG = cells.load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
THR = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, 0.0, VDD)
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}

# Space the grid unevenly
GRID_V = [-0.2, 0.3, 0.9, 1.6, 2.0]
KEPT = {1: [0, 1, 2, 3, 4], 2: [0, 2, 4], 3: [0, 3, 4]}
OFF_DIAGONAL = {"c_xc", "c_oc", "c_cx", "c_ox", "c_co", "c_xo"}


def hand_table(grid: str, name: str, n: int = len(GRID_V)) -> list[list[float]]:
    """Distinct at every point and not bilinear, with negative transcapacitances"""
    scale = (NAMES.index(name) + 1 + (9 if grid == "xo" else 0)) * 1e-15
    sign = -1.0 if name in OFF_DIAGONAL else 1.0
    return [[sign * scale * (1 + 0.13 * i + 0.41 * j + 0.07 * i * j + 0.05 * i * i) for j in range(n)]
            for i in range(n)]


def hand_cm(vclk_ref: float = 1.6, vout_ref: float = 1.25) -> dict:
    return {"grid_v": list(GRID_V), "vclk_ref": vclk_ref, "vout_ref": vout_ref,
            **{grid: {name: hand_table(grid, name) for name in NAMES} for grid in ("cx", "xo")}}


def clamp(v, lo, hi):
    return min(max(v, lo), hi)


def interval(grid, v):
    return next(k for k in range(len(grid) - 2) if v <= grid[k + 1]) if v <= grid[-2] else len(grid) - 2


def hand_linear(grid, values, a):
    a = clamp(a, grid[0], grid[-1])
    i = interval(grid, a)
    s = (a - grid[i]) / (grid[i + 1] - grid[i])
    return values[i] * (1 - s) + values[i + 1] * s


def hand_bilinear(grid, table, a, b):
    a, b = clamp(a, grid[0], grid[-1]), clamp(b, grid[0], grid[-1])
    i, j = interval(grid, a), interval(grid, b)
    s = (a - grid[i]) / (grid[i + 1] - grid[i])
    u = (b - grid[j]) / (grid[j + 1] - grid[j])
    return (table[i][j] * (1 - s) * (1 - u) + table[i + 1][j] * s * (1 - u)
            + table[i][j + 1] * (1 - s) * u + table[i + 1][j + 1] * s * u)


def hand_current(cm: dict, kept: list[int], v: dict, slope: dict) -> dict:
    """Current each node draws, sum over k of C_nk dV_k/dt, on the kept points of the grid"""
    grid = [cm["grid_v"][k] for k in kept]

    def at(which, name, row, col):
        table = cm[which][name]
        return hand_bilinear(grid, [[table[i][j] for j in kept] for i in kept], v[row], v[col])

    # Take x's output-stage self term less its value at vout_ref, row by row
    xx = cm["xo"]["c_xx"]
    at_ref = [hand_linear(cm["grid_v"], row, cm["vout_ref"]) for row in xx]
    xx_stage = at("xo", "c_xx", "x", "out") - hand_linear(grid, [at_ref[i] for i in kept], v["x"])

    # Sum each node's terms
    return {
        "clk": (at("cx", "c_cc", "clk", "x") * slope["clk"] + at("cx", "c_cx", "clk", "x") * slope["x"]
                + at("xo", "c_co", "x", "out") * slope["out"]),
        "x": ((at("cx", "c_xx", "clk", "x") + xx_stage) * slope["x"] + at("cx", "c_xc", "clk", "x") * slope["clk"]
              + at("xo", "c_xo", "x", "out") * slope["out"]),
        "out": (at("xo", "c_oo", "x", "out") * slope["out"] + at("xo", "c_ox", "x", "out") * slope["x"]
                + at("cx", "c_oc", "clk", "x") * slope["clk"]),
    }


# Read the grid file

READ_G = np.array([-0.2, 0.3, 0.9, 1.6])


def grid_value(q: int, i: int, j: int) -> float:
    return (q + 1) * 1e-15 * (1 + 0.1 * i + 0.01 * j)


def grid_lines(grid=READ_G) -> list[str]:
    lines = ["vc vx " + " ".join(NAMES)]
    for i, a in enumerate(grid):
        for j, b in enumerate(grid):
            lines.append(" ".join(f"{x:.12g}" for x in [a, b] + [grid_value(q, i, j) for q in range(len(NAMES))]))
    return lines


def write_grid(path: Path, lines: list[str]) -> Path:
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_grid_rows_are_the_first_axis(tmp_path):
    got = cmatrix.read_grid(write_grid(tmp_path / "cm.dat", grid_lines()), READ_G)
    n = READ_G.size
    assert list(got) == list(NAMES)
    for q, name in enumerate(NAMES):
        assert got[name].shape == (n, n)
        want = np.array([[grid_value(q, i, j) for j in range(n)] for i in range(n)])
        np.testing.assert_allclose(got[name], want, rtol=1e-11)


def garble(lines: list[str], how: str) -> list[str]:
    # Damage a field
    lines = list(lines)
    parts = lines[3].split()
    if how == "not numbers":
        parts[4] = "abc"
    elif how == "ten numbers":
        parts = parts[:-1]
    elif how == "twelve numbers":
        parts = parts + ["1e-15"]
    elif how in ("nan", "inf", "-nan"):
        parts[6] = how
    elif how == "point 2 nV off":
        parts[1] = repr(float(parts[1]) + 2e-9)

    # Damage lines or rejoin
    if how == "line missing":
        del lines[5]
    elif how == "rows swapped":
        lines[2], lines[3] = lines[3], lines[2]
    elif how == "point of the next row":
        lines[3] = lines[3 + READ_G.size]
    else:
        lines[3] = " ".join(parts)
    return lines


@pytest.mark.parametrize("how", ["not numbers", "ten numbers", "twelve numbers", "nan", "-nan", "inf",
                                 "line missing", "rows swapped", "point of the next row", "point 2 nV off"])
def test_read_grid_garbled_file_fails(tmp_path, how):
    path = write_grid(tmp_path / "cm.dat", garble(grid_lines(), how))
    with pytest.raises(MeasureError, match="cm.dat"):
        cmatrix.read_grid(path, READ_G)


def test_read_grid_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cm.dat"):
        cmatrix.read_grid(tmp_path / "cm.dat", READ_G)


def test_read_grid_point_half_a_nanovolt_off_reads(tmp_path):
    # Move a point 0.5 nV
    lines = grid_lines()
    parts = lines[3].split()
    parts[0] = repr(float(parts[0]) - 0.5e-9)
    lines[3] = " ".join(parts)
    got = cmatrix.read_grid(write_grid(tmp_path / "cm.dat", lines), READ_G)
    assert got["c_cc"][0, 2] == pytest.approx(grid_value(0, 0, 2), rel=1e-6, abs=0)


# Merge each edge's grids

LEVELS = {"rise": {"clk": (0.0, VDD), "out": (0.0, VDD)}, "fall": {"clk": (0.0, VDD), "out": (VDD, 0.0)}}


def measures(edge: str, grid: str, grid_v=GRID_V) -> dict:
    return {"edge": edge, "grid": grid, "grid_v": list(grid_v), **{name: hand_table(grid, name) for name in NAMES}}


def test_result_merges_both_grids_of_each_edge():
    outcomes = [measures(edge, grid) for edge in ("rise", "fall") for grid in ("xo", "cx")]
    merged = cmatrix.result(outcomes, LEVELS)
    assert set(merged) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        assert set(merged[edge]) == {"grid_v", "vclk_ref", "vout_ref", "cx", "xo"}
        assert merged[edge]["grid_v"] == GRID_V
        assert merged[edge]["cx"] == {name: hand_table("cx", name) for name in NAMES}
        assert merged[edge]["xo"] == {name: hand_table("xo", name) for name in NAMES}
    assert (merged["rise"]["vclk_ref"], merged["rise"]["vout_ref"]) == (VDD, VDD)
    assert (merged["fall"]["vclk_ref"], merged["fall"]["vout_ref"]) == (VDD, 0.0)
    playback._check_cmatrix("merged", merged["fall"])


def test_result_missing_grid_fails():
    outcomes = [measures("rise", "cx"), measures("rise", "xo"), measures("fall", "cx")]
    with pytest.raises(MeasureError, match="fall"):
        cmatrix.result(outcomes, LEVELS)


def test_result_grids_on_different_points_fail():
    other = list(GRID_V)
    other[2] += 0.05
    with pytest.raises(MeasureError, match="rise"):
        cmatrix.result([measures("rise", "cx"), measures("rise", "xo", other)], LEVELS)


# Thin and collect terms

@pytest.mark.parametrize("n, thin, want", [
    (5, 2, [0, 2, 4]), (6, 2, [0, 2, 4, 5]), (7, 3, [0, 3, 6]), (8, 3, [0, 3, 6, 7]),
    (4, 1, [0, 1, 2, 3]), (2, 2, [0, 1]), (45, 2, list(range(0, 45, 2))), (46, 2, list(range(0, 45, 2)) + [45]),
])
def test_thinned_keeps_every_thin_th_point_and_the_last(n, thin, want):
    assert playback.thinned(n, thin) == want


def term(terms: list, row: str, col: str, node: str) -> np.ndarray:
    (table,) = [table for table, r, c, slope in terms if (r, c, slope) == (row, col, node)]
    return table


@pytest.mark.parametrize("vout_ref, left, share", [(1.25, 2, 0.5), (0.3, 1, 0.0), (2.0, 3, 1.0), (-0.2, 0, 0.0)])
def test_x_output_stage_self_term_is_its_change_from_vout_ref(vout_ref, left, share):
    cm = hand_cm(vout_ref=vout_ref)
    xx = np.array(cm["xo"]["c_xx"])
    at_ref = xx[:, left] + share * (xx[:, left + 1] - xx[:, left])
    terms = playback.cm_terms(cm)["x"]
    np.testing.assert_allclose(term(terms, "x", "out", "x"), xx - at_ref[:, None], rtol=0, atol=1e-27)
    np.testing.assert_array_equal(term(terms, "clk", "x", "x"), np.array(cm["cx"]["c_xx"]))


def test_every_node_draws_on_every_node_slope():
    terms = playback.cm_terms(hand_cm())
    for node, own in terms.items():
        assert sorted({slope for _, _, _, slope in own}) == ["clk", "out", "x"], node


# Interpolate the playback bilinearly

SLOPE = {"clk": 2.0e9, "x": -3.0e9, "out": 5.0e9}
POINTS = {
    "between": {"clk": 0.55, "x": 1.2, "out": 0.4},
    "last interval": {"clk": 1.8, "x": 1.75, "out": 1.95},
    "beyond": {"clk": -0.5, "x": 2.4, "out": 2.7},
    "beyond other side": {"clk": 2.3, "x": -0.45, "out": -0.6},
    "on a point": {"clk": 0.9, "x": 0.3, "out": 1.6},
}


@pytest.mark.parametrize("where", list(POINTS))
@pytest.mark.parametrize("thin", [1, 2, 3])
def test_cmatrix_current_against_hand_bilinear(thin, where):
    cm, v = hand_cm(), POINTS[where]
    got = playback.cmatrix_current(cm, v, SLOPE, thin=thin)
    want = hand_current(cm, KEPT[thin], v, SLOPE)
    for node in ("clk", "x", "out"):
        assert float(got[node]) == pytest.approx(want[node], rel=1e-12, abs=0), node


def test_cmatrix_current_beyond_the_grid_holds_the_end_values():
    cm = hand_cm()
    beyond = playback.cmatrix_current(cm, POINTS["beyond"], SLOPE)
    at_end = playback.cmatrix_current(cm, {"clk": -0.2, "x": 2.0, "out": 2.0}, SLOPE)
    assert ({node: float(v) for node, v in beyond.items()}
            == pytest.approx({node: float(v) for node, v in at_end.items()}, rel=1e-12, abs=0))


def test_cmatrix_current_thins_by_default():
    cm, v = hand_cm(), POINTS["between"]
    assert playback.cmatrix_current(cm, v, SLOPE) == playback.cmatrix_current(cm, v, SLOPE, thin=playback.CM_THIN)
    assert (playback.cmatrix_current(cm, v, SLOPE, thin=1)["x"]
            != pytest.approx(playback.cmatrix_current(cm, v, SLOPE)["x"]))


# Force three ramps, V = v0 + slope * t with t in ns
RAMPS = {"clk": (-0.6, 3.0), "x": (2.3, -2.8), "out": (-0.4, 2.5)}
SOURCES = {"clk": "Vc", "x": "Vx", "out": "Vo"}
AT_NS = (0.05, 0.26, 0.43, 0.61, 0.77, 0.93)


@pytest.mark.ngspice
def test_cmatrix_lines_in_ngspice_draw_cmatrix_current(tmp_path):
    """Each ramp source delivers the current cmatrix_current() draws, within 1e-4 relative"""
    # Write the deck
    cm = hand_cm()
    nodes = {"clk": "c", "x": "x", "out": "o"}
    lines = playback.cmatrix_lines(cm, nodes, "0")
    sources = [f"{SOURCES[node]} {nodes[node]} 0 PWL(0 {v0!r} 1n {v0 + s!r})" for node, (v0, s) in RAMPS.items()]
    measure_lines, echo_lines = [], ["echo t ic ix io > cm.dat"]
    for n, t in enumerate(AT_NS):
        for node in ("clk", "x", "out"):
            measure_lines.append(f"meas tran i{node}{n} find i({SOURCES[node]}) at={t}n")
        echo_lines.append(f"echo {t} $&iclk{n} $&ix{n} $&iout{n} >> cm.dat")
    deck = "\n".join(["* capacitance matrix playback on three forced ramps", *sources, *lines, ".control",
                      "set numdgt=15", "tran 1p 1n 0 2p", *measure_lines, *echo_lines,
                      f"echo ESCARP_END cm {len(AT_NS)}", ".endc", ".end"]) + "\n"
    ngspice.run(deck, tmp_path / "run", {"cm": len(AT_NS)})

    # Compare every node and time
    rows = np.loadtxt(tmp_path / "run" / "cm.dat", skiprows=1, ndmin=2)
    slope = {node: s * 1e9 for node, (_, s) in RAMPS.items()}
    for row in rows:
        t_ns = row[0]
        v = {node: v0 + s * t_ns for node, (v0, s) in RAMPS.items()}
        want = playback.cmatrix_current(cm, v, slope)
        for node, got in zip(("clk", "x", "out"), row[1:]):
            print(f"{t_ns:.2f} ns {node}: ngspice {-got:.6e} A, cmatrix_current {float(want[node]):.6e} A")
            assert -got == pytest.approx(float(want[node]), rel=1e-4)


# Round-trip the matrix file

CAPS = {"cin": 0.0, "cm1": 0.0, "cx": 0.0, "cm2": 0.0, "cout": 0.0}


def zero_fit():
    axis = csm_fit.Axis(-0.2, VDD + 0.2, 4)
    return csm_fit.Fit(axis, axis, -1, np.zeros((axis.n_rising, axis.n_bumps)))


def cm_model(cm: dict) -> playback.CsmModel:
    zero = zero_fit()
    edges = {"rise": playback.EdgeModel(0.0, dict(CAPS), zero, zero, cm),
             "fall": playback.EdgeModel(0.0, dict(CAPS), zero, zero)}
    return playback.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD, edges, {"run": "tests/test_csm_cmatrix.py"})


def test_csm_file_with_cmatrix_round_trip(tmp_path):
    # Go through the dict
    model = cm_model(hand_cm())
    data = model.to_dict()
    assert tuple(data["edges"]["rise"]) == playback.EDGE_KEYS and "cmatrix" not in data["edges"]["fall"]
    back = playback.model_from_dict(json.loads(json.dumps(data)))
    assert back.edges["rise"].cmatrix == hand_cm() and back.edges["fall"].cmatrix is None

    # Go through the file
    loaded = playback.load_model(playback.save_model(model, tmp_path / "cell.csm.json"))
    assert loaded.edges["rise"].cmatrix == hand_cm()
    for edge in ("rise", "fall"):
        assert playback.subcircuit(loaded, edge) == playback.subcircuit(model, edge)

    # Replace the capacitors
    rise = playback.subcircuit(loaded, "rise")
    assert "Bcm_x x VGND I=" in rise and "Ccin " not in rise
    assert "Bcm_" not in playback.subcircuit(loaded, "fall")


def bad_cm(how: str) -> dict:
    cm = hand_cm()
    if how == "unknown key":
        cm["vx_ref"] = 0.9
    elif how == "unknown table":
        cm["xo"]["c_xy"] = hand_table("xo", "c_xx")
    elif how == "missing key":
        del cm["vout_ref"]
    elif how == "missing grid":
        del cm["xo"]
    elif how == "missing table":
        del cm["cx"]["c_oc"]
    elif how == "row missing":
        cm["cx"]["c_cc"] = cm["cx"]["c_cc"][:-1]
    elif how == "row short":
        cm["xo"]["c_oo"][2] = cm["xo"]["c_oo"][2][:-1]
    elif how == "row long":
        cm["xo"]["c_oo"][2].append(1e-15)
    elif how in ("nan", "inf"):
        cm["cx"]["c_xx"][1][3] = float(how)
    elif how == "string entry":
        cm["xo"]["c_ox"][0][0] = "1f"
    elif how == "grid flat":
        cm["grid_v"][2] = cm["grid_v"][1]
    elif how == "grid falls":
        cm["grid_v"] = cm["grid_v"][::-1]
    elif how == "vclk_ref 1 nV above":
        cm["vclk_ref"] = GRID_V[-1] + 1e-9
    elif how == "vout_ref 1 nV below":
        cm["vout_ref"] = GRID_V[0] - 1e-9
    return cm


BAD_CM = ["unknown key", "unknown table", "missing key", "missing grid", "missing table", "row missing",
          "row short", "row long", "nan", "inf", "string entry", "grid flat", "grid falls",
          "vclk_ref 1 nV above", "vout_ref 1 nV below"]


@pytest.mark.parametrize("how", BAD_CM)
def test_csm_file_with_garbled_cmatrix_is_refused(how):
    data = cm_model(hand_cm()).to_dict()
    data["edges"]["rise"]["cmatrix"] = bad_cm(how)
    with pytest.raises(playback.CsmError, match="edge rise cmatrix"):
        playback.model_from_dict(data)


def test_cmatrix_refs_on_the_grid_ends_are_accepted():
    cm = hand_cm(vclk_ref=GRID_V[-1], vout_ref=GRID_V[0])
    assert cm_model(cm).edges["rise"].cmatrix["vout_ref"] == GRID_V[0]


def test_garbled_cmatrix_on_load_names_the_file(tmp_path):
    data = cm_model(hand_cm()).to_dict()
    data["edges"]["rise"]["cmatrix"] = bad_cm("row short")
    path = tmp_path / "cell.csm.json"
    path.write_text(json.dumps(data))
    with pytest.raises(playback.CsmError, match="cell.csm.json: edge rise cmatrix xo c_oo"):
        playback.load_model(path)


# Run AC on linear capacitors

# Use linear capacitors, with B-sources for the DC only. Exy and Cnr give out 0.7 fF of x but x none
# of out, so that C_ox and C_xo differ and show the order of m and n.
STANDIN = """\
* Stand-in for sky130_fd_sc_hd__dfxtp_1: linear capacitors between CLK, x and Q
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Rd D a_634_159# 10k
Cd a_634_159# VGND 1f
B1 VGND a_1059_315# I = 1e-4*((V(a_634_159#,VGND) > 0.5*V(VPWR,VGND) ? V(VPWR,CLK) : V(CLK,VGND)) - V(a_1059_315#,VGND)) + 1e-5*V(CLK,VGND)*V(a_1059_315#,VGND)
B2 VGND Q I = 2e-4*(V(VPWR,VGND) - V(a_1059_315#,VGND) - V(Q,VGND)) - 3e-5*V(a_1059_315#,VGND)*V(Q,VGND)
Cin CLK VGND 0.4f
Cm1 CLK a_1059_315# 1f
Ccq CLK Q 0.2f
Cx a_1059_315# VGND 3f
Cm2 a_1059_315# Q 0.5f
Cout Q VGND 2f
Exy xcopy VGND a_1059_315# VGND 1
Cnr xcopy Q 0.7f
.ends
"""

# Add up C_mn = dQ_m/dV_n from the capacitors above (F)
WANT_F = {
    "c_cc": (0.4 + 1.0 + 0.2) * 1e-15, "c_xc": -1.0e-15, "c_oc": -0.2e-15,
    "c_cx": -1.0e-15, "c_xx": (1.0 + 3.0 + 0.5) * 1e-15, "c_ox": -(0.5 + 0.7) * 1e-15,
    "c_co": -0.2e-15, "c_xo": -0.5e-15, "c_oo": (0.2 + 0.5 + 2.0 + 0.7) * 1e-15,
}


@pytest.mark.ngspice
def test_ac_job_on_linear_capacitors(tmp_path):
    """Four jobs (two edges, two grids) of 45 x 45 points, every entry within 1e-3 of WANT_F"""
    # Run the jobs
    source = tmp_path / "standin.spice"
    source.write_text(STANDIN)
    csm = dc.csm_netlist(source, DFX.name, DFX.x, tmp_path / "netlists" / f"{DFX.name}.csm.spice",
                         held=DFX.csm_held)
    ports = tuple(netlist.kit_ports(DFX.kit, DFX.name))
    setup = jobspec.Setup(DFX, dc.csm_arc(DFX), ports, csm, ROOT / "tests" / "cases" / "no_models.lib", "tt",
                          27.0, VDD, 1e-3, "trap", 10e-12, THR)
    specs = cmatrix.jobs(setup, csm, {"rise": VDD, "fall": 0.0})
    assert len(specs) == 4
    outcomes = run_all(specs, tmp_path / "build", 2)

    # Check every grid point
    n = dc.grid(VDD, cmatrix.STEP_V).size
    for outcome in outcomes:
        got_measures = outcome.measures
        worst = 0.0
        for name, want in WANT_F.items():
            got = np.array(got_measures[name])
            assert got.shape == (n, n)
            worst = max(worst, float(np.max(np.abs(got / want - 1))))
            np.testing.assert_allclose(got, want, rtol=1e-3,
                                       err_msg=f"{got_measures['edge']} {got_measures['grid']} {name}")
        print(f"{got_measures['edge']} {got_measures['grid']}: {n} x {n} points, worst {worst:.2e} off the capacitors")

    # Merge each edge's grids
    job_plan = dc.plan(setup, csm)
    merged = cmatrix.result([outcome.measures for outcome in outcomes],
                            {edge: part["levels"] for edge, part in job_plan["edges"].items()})
    assert (merged["rise"]["vclk_ref"], merged["rise"]["vout_ref"]) == (VDD, VDD)
    assert (merged["fall"]["vclk_ref"], merged["fall"]["vout_ref"]) == (VDD, 0.0)
    playback._check_cmatrix("merged", merged["rise"])


# Order and stop the bench

def recipe(name, edge, ramp_ps, c_ff):
    return waveforms.recipe_from_dict(name, {"kind": "ramp", "edge": edge, "ramp_ps": ramp_ps,
                                             "load": {"kind": "c", "c_ff": c_ff}})


# Give the fast cases the longest windows, which an order by window alone would run last
RECIPES = [recipe("wave_s1_rise", "rise", 100.0, 5.0), recipe("wave_f1_rise", "rise", 20.0, 200.0),
           recipe("wave_s2_fall", "fall", 150.0, 5.0), recipe("wave_s3_rise", "rise", 300.0, 5.0),
           recipe("wave_f2_fall", "fall", 30.0, 100.0), recipe("wave_s4_fall", "fall", 500.0, 5.0)]
PWLS = {r.name: waveforms.render(r, VDD) for r in RECIPES}
INSTANCES = bench.instances(ICG, RECIPES, PWLS)


@pytest.mark.parametrize("ramp_share, fast", [(0.998, True), (1.002, False)])
def test_is_fast_just_past_the_limit(ramp_share, fast):
    edge = recipe("wave_edge_rise", "rise", ramp_share * bench.FAST_S / 0.6 * 1e12, 5.0)
    (instance,) = bench.instances(ICG, [edge], {edge.name: waveforms.render(edge, VDD)})
    assert bench.is_fast(instance, VDD, THR) is fast


def test_order_puts_fast_cases_first_in_either_input_order():
    slow = [bench.playback_frame(instance).tstop for instance in INSTANCES if not bench.is_fast(instance, VDD, THR)]
    fast = [bench.playback_frame(instance).tstop for instance in INSTANCES if bench.is_fast(instance, VDD, THR)]
    assert max(slow) < min(fast)
    for given in (INSTANCES, INSTANCES[::-1]):
        got = bench.order(list(given), VDD, THR)
        assert [instance.recipe.name for instance in got] == ["wave_f2_fall", "wave_f1_rise", "wave_s1_rise",
                                                             "wave_s2_fall", "wave_s3_rise", "wave_s4_fall"]
        assert [bench.is_fast(instance, VDD, THR) for instance in got] == [True, True, False, False, False, False]


def fake_playback(monkeypatch, figures: dict) -> list:
    calls = []

    def run_all(specs, build_dir, jobs, label=""):
        calls.append([spec.name for spec in specs])
        return [SimpleNamespace(measures=figures[int(spec.name.rsplit("_", 1)[1])], recorded_cpu_s=1.5)
                for spec in specs]

    monkeypatch.setattr(bench, "run_all", run_all)
    return calls


# Bound the 300 ps delay at 15 ps, with miss_at the late case's place in the fast-first order
@pytest.mark.parametrize("miss_at, share, with_bound, calls", [
    (None, 0.0, True, 3), (1, 0.99, True, 3), (1, 1.01, True, 1), (3, 1.01, True, 2), (5, 1.01, True, 3),
    (1, 1.01, False, 1),
])
def test_run_playback_stops_after_the_first_batch_past_the_bound(tmp_path, monkeypatch, miss_at, share,
                                                                  with_bound, calls):
    # Make one case late
    ordered = bench.order(INSTANCES, VDD, THR)
    transistor = {instance.k: {"delay": 300e-12, "transition": 60e-12} for instance in INSTANCES}
    played = {instance.k: {"delay": 300e-12, "transition": 60e-12, "missed": ""} for instance in INSTANCES}
    if miss_at is not None:
        played[ordered[miss_at].k]["delay"] += share * 15e-12

    # Play back on stand-in jobs
    got = fake_playback(monkeypatch, played)
    ports = netlist.kit_ports(ICG.kit, ICG.name)
    figures, cpu, ran = bench.run_playback(
        ICG, INSTANCES, VDD, 10e-12, changes.load(ROOT / "changes" / "reference.toml"), tmp_path / "m.csm.sp",
        {"rise": "m_rise", "fall": "m_fall"}, ports, THR, tmp_path, 2,
        transistor if with_bound else None, LIMITS if with_bound else None)
    first = 2 if with_bound else len(INSTANCES)         # one pool without a bound
    assert len(got) == calls and ran == min(len(INSTANCES), first * calls) and cpu == pytest.approx(1.5 * ran)
    assert sorted(figures) == sorted(instance.k for instance in ordered[:ran])
    assert got[0] == [f"{ICG.short}__csm_play_{instance.k:02d}" for instance in ordered[:first]]
