"""CSM DC table tests"""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from escarp import build, jobspec, kit, netlist
from escarp.cells import CellError, load
from escarp.csm import charge, dc
from escarp.jobs import BuildError, run_all
from escarp.measure import MeasureError, Thresholds
from escarp.netlist import NetlistError
from escarp.table import Table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "csm_standin_dfxtp_1.spice"
HELD_STANDIN = CASES / "csm_standin_held_dfxtp_1.spice"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
DLCLKP = load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
CELLS = {"dfxtp_1": DFXTP, "dlclkp_2": DLCLKP}
VDD = 1.8
RELTOL = 1e-3
THR = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, 0.0, VDD)

# Match the constants of tests/cases/csm_standin_dfxtp_1.spice
G1, K1, G2, K2 = 1e-4, 1e-5, 2e-4, -3e-5
CAPS_F = {"cin": 1.2e-15, "cm1": 0.3e-15, "cx": 2.0e-15, "cm2": 0.5e-15, "cout": 1.5e-15}


def f1_standin(vc, vx, d):
    target = VDD - vc if d else vc
    return G1 * (target - vx) + K1 * vc * vx


def f2_standin(vx, vo):
    return G2 * (VDD - vx - vo) + K2 * vx * vo


def csm_setup(cell, csm_file: Path, models: Path, thresholds: Thresholds = THR) -> jobspec.Setup:
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    return jobspec.Setup(cell, dc.csm_arc(cell), ports, csm_file, models, "tt", 27.0, VDD, RELTOL, "trap",
                         10e-12, thresholds)


def csm_inputs(tmp_path_factory, short: str, source: Path | None = None, held: bool = True):
    """(cell, CSM netlist, setup, tag, build folder) of a cell, extracted where `source` is None"""
    cell = CELLS[short]
    base = tmp_path_factory.getbasetemp() / "csm_build"

    # Pick the netlist and models
    if source is None:
        netlist_path = ROOT / "build" / "netlists" / f"{cell.name}.spice"
        assert netlist_path.is_file(), f"{netlist_path} missing: run `escarp build` first"
        models = build.models_path()
        header = kit.header_for(cell.kit, "tt", VDD, 27.0)
        thresholds = Thresholds.from_header(header, VDD)
        where = base / "netlists"
    else:
        netlist_path, models, thresholds = source, CASES / "no_models.lib", THR
        where = base / "netlists" / source.stem

    # Drop an absent held net
    if not held or cell.csm_held not in netlist.subckt_nodes(netlist_path, cell.name):
        cell = dataclasses.replace(cell, csm_held=None)

    # Write the CSM netlist
    name = f"{cell.name}.csm.spice" if cell.csm_held else f"{cell.name}.noheld.csm.spice"
    csm = dc.csm_netlist(netlist_path, cell.name, cell.x, where / name, held=cell.csm_held)
    tag = "csm" if source is None else f"csm_{source.stem}"
    if source is None and not cell.csm_held:
        tag += "_noheld"
    return cell, csm, csm_setup(cell, csm, models, thresholds), tag, base


def csm_run(tmp_path_factory, short: str, source: Path | None = None, held: bool = True, **options):
    """Run (or find in the session's cache) the CSM job of a cell; (spec, measures, outcome)"""
    _, csm, setup, tag, base = csm_inputs(tmp_path_factory, short, source, held)
    spec = dc.job(setup, csm, tag=options.pop("tag", tag), **options)
    (out,) = run_all([spec], base, jobs=1)
    return spec, out.measures, out


def refine_run(tmp_path_factory, short: str, first: dict, source: Path | None = None, held: bool = True,
               **options):
    """Run (or find) the job of rows added to the tables `first`; (spec, measures, outcome)"""
    _, csm, setup, tag, base = csm_inputs(tmp_path_factory, short, source, held)
    spec = dc.refine_job(setup, csm, first, tag=options.pop("tag", tag), **options)
    assert spec is not None, "no row added"
    (out,) = run_all([spec], base, jobs=1)
    return spec, out.measures, out


# Bring x out

def test_csm_netlist_adds_x_as_last_port(tmp_path):
    out = dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "v.csm.spice")
    text = out.read_text()
    assert f".subckt {DFXTP.name}_csm CLK D VGND VNB VPB VPWR Q a_1059_315#\n" in text
    assert text.rstrip().endswith(f".ends {DFXTP.name}_csm")
    body = [line for line in STANDIN.read_text().splitlines() if line and line[0] in "BC"]
    assert all(line in text.splitlines() for line in body)
    assert netlist.subckt_nodes(out, f"{DFXTP.name}_csm") == netlist.subckt_nodes(STANDIN, DFXTP.name)

    # Write it again identically
    again = dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "v.csm.spice")
    assert again.read_bytes() == text.encode()


@pytest.mark.parametrize("x, match", [("a_0_0#", "is not a net"), ("Q", "already a port")])
def test_csm_netlist_refuses(tmp_path, x, match):
    with pytest.raises(NetlistError, match=match):
        dc.csm_netlist(STANDIN, DFXTP.name, x, tmp_path / "v.csm.spice")


def test_csm_netlist_default_path_is_beside_the_source(tmp_path):
    source = tmp_path / f"{DFXTP.name}.spice"
    shutil.copy(STANDIN, source)
    assert dc.csm_netlist(source, DFXTP.name, DFXTP.x) == tmp_path / f"{DFXTP.name}.csm.spice"


@pytest.mark.parametrize("short", ["dfxtp_1", "dlclkp_2"])
def test_csm_netlist_brings_out_the_held_net(tmp_path, short):
    cell = CELLS[short]
    source = ROOT / "build" / "netlists" / f"{cell.name}.spice"
    out = dc.csm_netlist(source, cell.name, cell.x, tmp_path / "v.csm.spice", held=cell.csm_held)
    head = next(line for line in out.read_text().splitlines() if line.startswith(".subckt"))
    print(f"{short}: {head}")
    assert head.split()[-2:] == [cell.x, cell.csm_held]
    assert netlist.subckt_nodes(out, dc.csm_name(cell.name)) == netlist.subckt_nodes(source, cell.name)


@pytest.mark.parametrize("held, match", [("a_634_159#", "a_634_159# is not a net"), ("a_0_0#", "is not a net"),
                                         ("D", "already a port"), ("a_1059_315#", "x itself")])
def test_csm_netlist_refuses_a_held_net(tmp_path, held, match):
    """The first stand-in has no data-side net, so the extracted cell's held net is missing there"""
    with pytest.raises(NetlistError, match=match):
        dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "v.csm.spice", held=held)


def test_job_refuses_a_csm_netlist_without_the_held_port(tmp_path):
    csm = dc.csm_netlist(HELD_STANDIN, DFXTP.name, DFXTP.x, tmp_path / "v.csm.spice")
    with pytest.raises(CellError, match="has ports .* the job needs .* a_1059_315# a_634_159#"):
        dc.job(csm_setup(DFXTP, csm, CASES / "no_models.lib"), csm)


@pytest.mark.parametrize("short, feeds", [("dfxtp_1", True), ("dlclkp_2", False)])
def test_x_feeds_back_extracted(short, feeds):
    """dfxtp_1's x drives the slave latch's feedback (X13, X17), dlclkp_2's only the output stage"""
    cell = CELLS[short]
    source = ROOT / "build" / "netlists" / f"{cell.name}.spice"
    assert source.is_file(), f"{source} missing: run `escarp build` first"
    outputs = [p["name"] for p in cell.pins if p["direction"] == "output"]
    assert dc.x_feeds_back(source, cell.name, cell.x, outputs) is feeds


def test_x_feeds_back_standin():
    assert dc.x_feeds_back(STANDIN, DFXTP.name, DFXTP.x, ["Q"]) is False


# Check grid, zeros and interpolation

@pytest.mark.parametrize("vdd, step, n", [(1.8, 0.025, 89), (1.8, 0.05, 45), (1.6, 0.025, 81), (1.95, 0.025, 95)])
def test_grid(vdd, step, n):
    grid = dc.grid(vdd, step)
    assert grid.size == n and grid[0] == pytest.approx(-0.2) and grid[-1] == pytest.approx(vdd + 0.2)
    assert np.min(np.abs(grid)) < 1e-12 and np.min(np.abs(grid - vdd)) < 1e-12   # both rails on the grid


def test_grid_refuses_a_step_that_does_not_divide():
    with pytest.raises(ValueError):
        dc.grid(1.8, 0.03)


def test_zeros():
    v = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    found = dc.zeros(v, np.array([-1.0, 1.0, 3.0, -1.0, -2.0]))
    assert [z["kind"] for z in found] == ["metastable", "stable"]
    assert found[0]["v"] == pytest.approx(0.5) and found[1]["v"] == pytest.approx(2.75)

    # Count a grid-point zero once
    found = dc.zeros(v, np.array([2.0, 1.0, 0.0, -1.0, -2.0]))
    assert len(found) == 1 and found[0]["v"] == pytest.approx(2.0) and found[0]["kind"] == "stable"
    assert dc.zeros(v, np.ones(5)) == []


# Vary every corner, axes uneven
I1, I2 = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
VALS = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 13.0]]


@pytest.mark.parametrize("x1, x2, want", [
    (3.5, 6.0, 17.0 + 1 / 12),       # past the last point in both axes, the last cell extended
    (-0.5, 6.0, 2.0 + 5 / 6),        # below the first in x1, past the last in x2
    (2.0, 4.0, 9.0 + 1 / 6),         # inside the last cell
    (3.0, 5.0, 13.0),                # the last grid point
    (0.5, 1.0, 3.25),                # inside the first cell
])
def test_surface_by_hand(x1, x2, want):
    """Bilinear interpolation, extended past the edge cells, matches a hand calculation"""
    # Interpolate by hand, v = (1-s)(1-u)v00 + s(1-u)v10 + (1-s)u v01 + s u v11 with s, u the positions in
    # the cell (the edge cell outside). At (3.5, 6), s = 1.25 and u = 4/3 on the cell [1,3] x [2,5].
    surface = dc.Surface(I1, I2, VALS)
    assert float(surface(x1, x2)) == pytest.approx(want, rel=1e-12, abs=0)
    assert Table(I1, I2, VALS).lookup(x1, x2) == pytest.approx(want, rel=1e-12, abs=0)


def test_surface_matches_table_lookup_everywhere():
    generator = np.random.default_rng(0)
    x1 = generator.uniform(-1.0, 4.0, 500)
    x2 = generator.uniform(-1.0, 6.0, 500)
    surface = dc.Surface(I1, I2, VALS)(x1, x2)
    table = Table(I1, I2, VALS)
    assert np.allclose(surface, [table.lookup(a, b) for a, b in zip(x1, x2)], rtol=1e-13, atol=1e-13)


def test_surface_refuses_nan():
    with pytest.raises(ValueError):
        dc.Surface(I1, I2, VALS)(np.nan, 1.0)


# Read tables

def _write_table(path: Path, grid: np.ndarray, rows: int | None = None, garble: int | None = None,
                 off: float = 0.0) -> Path:
    lines = ["v-sweep v(clk_r) v(x_r) i(vxs_r)"]
    for a in grid:
        for b in grid:
            lines.append(f"{b:.12e} {a:.12e} {b + off:.12e} {1e-6 * (a - b):.12e}")
    if rows is not None:
        lines = lines[:rows + 1]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


COLS = ["v(clk_r)", "v(x_r)", "i(vxs_r)"]


def test_table_reads_a_whole_file(tmp_path):
    grid = dc.grid(VDD, 0.05)
    _write_table(tmp_path / "f1_r.dat", grid)
    currents, vin, deviation = dc._table(tmp_path, "f1_r", COLS, grid, "F1")
    assert currents.shape == (grid.size, grid.size) and np.allclose(vin, grid[None, :])
    assert currents[3, 5] == pytest.approx(1e-6 * (grid[3] - grid[5]), rel=1e-12, abs=0)
    assert deviation < 1e-12


@pytest.mark.parametrize("kind", ["short", "garbled", "missing", "off grid"])
def test_table_refuses(tmp_path, kind):
    grid = dc.grid(VDD, 0.05)
    if kind == "short":
        _write_table(tmp_path / "f1_r.dat", grid, rows=grid.size * grid.size - 1)
    elif kind == "garbled":
        _write_table(tmp_path / "f1_r.dat", grid, garble=17)
    elif kind == "off grid":
        _write_table(tmp_path / "f1_r.dat", grid, off=2e-6)
    with pytest.raises(MeasureError):
        dc._table(tmp_path, "f1_r", COLS, grid, "F1")


@pytest.mark.parametrize("share, ok", [(0.99, True), (1.01, False)])
def test_table_axis_tolerance_just_past(tmp_path, share, ok):
    grid = dc.grid(VDD, 0.05)
    _write_table(tmp_path / "f1_r.dat", grid, off=share * dc.AXIS_TOL_V)
    if ok:
        assert dc._table(tmp_path, "f1_r", COLS, grid, "F1")[2] == pytest.approx(share * dc.AXIS_TOL_V, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="off its grid point"):
            dc._table(tmp_path, "f1_r", COLS, grid, "F1")


@pytest.mark.parametrize("share, ok", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_nodeset_agreement_just_past(share, ok, sign):
    refined = [{"vx": 0.0}, {"vx": 0.9}, {"vx": 1.8}]
    equilibria = {"lo": 0.0 + share * dc.AGREE_V, "hi": 1.8 - sign * share * dc.AGREE_V}
    if ok:
        got = dc.nodeset_agreement(refined, equilibria, "case")
        assert got["lo"]["zero_vx"] == 0.0 and got["hi"]["zero_vx"] == 1.8
        assert got["hi"]["off_v"] == pytest.approx(-sign * share * dc.AGREE_V, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="from the nearest zero"):
            dc.nodeset_agreement(refined, equilibria, "case")


def test_nodeset_agreement_takes_the_nearest_zero_in_either_order():
    equilibria = {"hi": 0.9004}
    for refined in ([{"vx": 0.9}, {"vx": 1.8}], [{"vx": 1.8}, {"vx": 0.9}]):
        assert dc.nodeset_agreement(refined, equilibria, "case")["hi"]["zero_vx"] == 0.9


@pytest.mark.parametrize("level, ok", [(0.099 * VDD, True), (0.101 * VDD, False), (0.901 * VDD, True),
                                       (0.899 * VDD, False), (1.099 * VDD, True), (-0.101 * VDD, False)])
def test_held_level_just_past_a_tenth_of_vdd(level, ok):
    if ok:
        assert dc.held_level(level, VDD, "case") == level
    else:
        with pytest.raises(MeasureError, match="case: settles at .* from the nearest rail"):
            dc.held_level(level, VDD, "case")


# Add rows on made-up tables

GRID = dc.grid(VDD)
PROFILE = np.linspace(-1.0, 1.0, 41)           # middle column 0


def _flat(amp: float = 1e-4) -> np.ndarray:
    return amp * np.outer(np.ones(GRID.size), PROFILE)


def _step(below: int, share: float, amp: float = 1e-4) -> np.ndarray:
    """Rows above `below` carry share * max|I| more in the middle column, and max|I| stays amp"""
    table = _flat(amp)
    table[below + 1:, PROFILE.size // 2] += share * amp
    return table


def test_a_step_gets_rows_down_to_1_mv_about_it_and_none_elsewhere():
    below = 40                                 # between 0.800 and 0.825 V
    table = _step(below, 0.3)
    assert dc.split_rows(GRID, table) == [below]

    # Add and merge rows
    rows = dc.refine_rows(GRID, table)
    axis = dc.merged_axis(GRID, rows)
    pitch = np.diff(axis[(axis >= GRID[below]) & (axis <= GRID[below + 1])])
    print(f"step at {GRID[below]:.3f} .. {GRID[below + 1]:.3f} V: {rows.size} rows, pitch {pitch.min() * 1e3:.4f} .. "
          f"{pitch.max() * 1e3:.4f} mV")
    assert rows.size == 31 and np.all((rows > GRID[below]) & (rows < GRID[below + 1]))
    assert pitch.max() <= dc.REFINE_MIN_V and pitch.min() > dc.REFINE_MIN_V / 2
    assert np.all(np.diff(axis) > 0) and axis.size == GRID.size + 31
    assert set(GRID.tolist()) <= set(axis.tolist())


def test_a_smooth_table_gets_no_rows():
    vc, vx = np.meshgrid(GRID, GRID, indexing="ij")
    table = 1e-4 * np.tanh((vc - 0.9) / 1.0) * (1.0 + vx)
    worst = np.max(np.abs(np.diff(table, axis=0))) / np.max(np.abs(table))
    print(f"smooth table: neighbouring rows differ by at most {worst * 100:.2f} % of max|I|")
    assert dc.split_rows(GRID, table) == [] and dc.refine_rows(GRID, table).size == 0
    assert dc.refine_rows(GRID, _flat()).size == 0


@pytest.mark.parametrize("share, rows", [(0.99 * dc.REFINE_SHARE, 0), (1.01 * dc.REFINE_SHARE, 31)])
def test_refine_share_just_past(share, rows):
    assert dc.refine_rows(GRID, _step(10, share)).size == rows


def test_two_steps_two_intervals():
    table = _step(10, 0.3)
    table[61:, 0] += 0.2e-4
    assert dc.split_rows(GRID, table) == [10, 60]
    rows = dc.refine_rows(GRID, table)
    assert rows.size == 62 and np.all(np.diff(rows) > 0)


@pytest.mark.parametrize("lo, hi, count, pitch", [(0.0, 0.025, 31, 0.025 / 32), (0.0, 0.002, 1, 0.001),
                                                  (0.0, 0.001, 0, None), (0.0, 0.0011, 1, 0.00055)])
def test_added_rows_halve_to_at_most_the_finest_step(lo, hi, count, pitch):
    rows = dc.added_rows(lo, hi)
    assert rows.size == count
    if count:
        assert np.allclose(np.diff(np.concatenate([[lo], rows, [hi]])), pitch, rtol=0, atol=1e-15)


def test_merged_axis_refuses_a_row_on_the_grid():
    with pytest.raises(MeasureError, match="does not rise strictly"):
        dc.merged_axis(GRID, [GRID[5]])


def test_split_rows_refuses_a_falling_axis():
    with pytest.raises(ValueError):
        dc.split_rows(GRID[::-1], _flat())


def _measures(table: np.ndarray) -> dict:
    """A tables job's measures around one F1 on GRID x GRID that serves both edges"""
    grid = GRID.tolist()
    found = [dc.zeros(GRID, row) for row in table]
    caps = {name: 1e-15 for name in charge.CAPS}
    return {"cell": DFXTP.name, "vdd": VDD, "grid_v": grid, "grid_f2_v": grid[::2], "f1": {"rise": table.tolist(),
            "fall": table.tolist()}, "f1_id": {"rise": "f1_r", "fall": "f1_r"},
            "f1_zeros": {"rise": found, "fall": found}, "f2": np.zeros((45, 45)).tolist(), "f2_zeros": [[]] * 45,
            "hold": {}, "f2_rail_points": {}, "caps": {"rise": {"edge": caps}, "fall": {"edge": caps}}}


def test_result_merges_the_added_rows_in_order():
    # Add two intervals, later first
    vc, vx = np.meshgrid(GRID, GRID, indexing="ij")
    table = 1e-4 * (vc - vx)
    first = _measures(table)
    rows = np.concatenate([dc.added_rows(GRID[40], GRID[41]), dc.added_rows(GRID[3], GRID[4])])
    added = 1e-4 * (rows[:, None] - GRID[None, :])
    refined = {"cell": DFXTP.name, "grid_v": first["grid_v"], "rows": {"f1_r": {
        "vclk": rows.tolist(), "f1": added.tolist(), "zeros": [dc.zeros(GRID, row) for row in added]}}}

    # Merge them in order
    merged = dc.result(first, refined)
    for edge in ("rise", "fall"):
        axis = merged["f1_vin_v"][edge]
        assert axis.size == 89 + 62 and np.all(np.diff(axis) > 0)
        assert merged["f1"][edge].shape == (151, 89)
        assert np.allclose(merged["f1"][edge], 1e-4 * (axis[:, None] - GRID[None, :]), rtol=0, atol=1e-18)
        assert len(merged["transfer"][edge]) == 151

        # Find each row's zero at Vx = VCLK, except the last row's on the table's end, which is no crossing
        got = [(v, row[0][0]) for v, row in zip(axis, merged["transfer"][edge]) if row]
        assert len(got) == 150 and all(z == pytest.approx(v, abs=1e-12) for v, z in got)
    assert merged["added_rows"] == {"rise": 62, "fall": 62}
    assert dc.points(merged) == merged["points"] == {"f1_rise": 151 * 89, "f1_fall": 151 * 89, "f2": 45 * 45}
    assert np.array_equal(merged["grid_v"], GRID)

    # Merge none
    plain = dc.result(first)
    assert plain["added_rows"] == {"rise": 0, "fall": 0} and np.array_equal(plain["f1_vin_v"]["rise"], GRID)


def test_result_refuses_rows_of_another_table():
    first = _measures(_flat())
    with pytest.raises(MeasureError, match="do not belong"):
        dc.result(first, {"cell": DLCLKP.name, "grid_v": first["grid_v"], "rows": {}})


# Run the stand-in

@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    return csm_run(tmp_path_factory, "dfxtp_1", STANDIN)


@pytest.mark.ngspice
def test_standin_tables_are_the_known_currents(standin):
    """F1 (both side states) and F2 match the closed forms at every grid point"""
    # Bound by the 1 mOhm in front of x and out, R*I <= 0.5 uV, so G2 * 0.5 uV = 1e-10 A
    _, measures, _ = standin
    grid, grid_f2 = np.array(measures["grid_v"]), np.array(measures["grid_f2_v"])
    vc, vx = np.meshgrid(grid, grid, indexing="ij")
    assert grid.size == 89 and grid_f2.size == 89

    # Check F1 per side state
    for edge, d in (("rise", 1), ("fall", 0)):
        got = np.array(measures["f1"][edge])
        assert got.shape == (89, 89)
        assert np.max(np.abs(got - f1_standin(vc, vx, d))) < 1e-10
    assert measures["f1_id"] == {"rise": "f1_r", "fall": "f1_f"}

    # Check F2
    vx2, vo2 = np.meshgrid(grid_f2, grid_f2, indexing="ij")
    got = np.array(measures["f2"])
    assert got.shape == (89, 89)
    assert np.max(np.abs(got - f2_standin(vx2, vo2))) < 3e-10
    assert measures["axis_dev_v"] < 1e-6


def _hand_zero(vc: float, d: int) -> float:
    """Ix = 0 at Vx = G1 (VDD - Vc) / (G1 - K1 Vc) for D = 1 and Vx = G1 Vc / (G1 - K1 Vc) for D = 0"""
    return G1 * ((VDD - vc) if d else vc) / (G1 - K1 * vc)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, d", [("rise", 1), ("fall", 0)])
def test_standin_zero_counts(standin, edge, d):
    """One stable zero a row where the hand solution falls inside the sweep, none elsewhere"""
    _, measures, _ = standin
    grid = np.array(measures["grid_v"])
    for vc, row in zip(grid, measures["f1_zeros"][edge]):
        inside = grid[0] <= _hand_zero(vc, d) <= grid[-1]
        assert len(row) == int(inside), (edge, vc, row)
        assert all(z["kind"] == "stable" for z in row)


RESIDUAL_REASON = (
    "the dc solution's current at x carries a residual of ~3e-13 A (the 1 mOhm in front of x adds "
    "1e3 S to x's row: 2.2e-16 x 1e3 S x 2 V = 4.4e-13 A) and the slope is 1e-4 A/V, so a zero sits "
    "a few nV off; the 1e-9 V bound was set before that was known")


@pytest.mark.parametrize("edge, d", [
    pytest.param("rise", 1, marks=pytest.mark.xfail(strict=True, reason=(
        "worst zero 2.34e-9 V from the hand solution (VCLK = -0.125 V, D = 1: 1.9211822638 V against "
        "1.9211822660 V): " + RESIDUAL_REASON))),
    pytest.param("fall", 0, marks=pytest.mark.xfail(strict=True, reason=(
        "worst zero 2.78e-9 V from the hand solution: " + RESIDUAL_REASON))),
])
@pytest.mark.ngspice
def test_standin_zeros_at_hand_solution(standin, edge, d):
    _, measures, _ = standin
    grid = np.array(measures["grid_v"])
    worst = 0.0
    for vc, row in zip(grid, measures["f1_zeros"][edge]):
        for z in row:
            worst = max(worst, abs(z["v"] - _hand_zero(vc, d)))
    print(f"stand-in {edge}: worst zero {worst:.3e} V from the hand solution (bound 1e-9 V)")
    assert worst <= 1e-9


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, want", [
    pytest.param("rise", VDD, id="rise", marks=pytest.mark.xfail(strict=True, reason=(
        "refined zero at 1.799999998858 V, 1.14e-9 V from the hand solution: " + RESIDUAL_REASON))),
    pytest.param("fall", 0.0, id="fall"),
])
def test_standin_hold_row_at_hand_solution(standin, edge, want):
    """The CLK = 0 V row has one refined zero and both nodeset ops at the hand solution within 1e-9 V"""
    _, measures, _ = standin
    hold = measures["hold"][edge]
    assert hold["vclk"] == 0.0 and len(hold["refined"]) == 1
    assert hold["refined"][0]["vx"] == pytest.approx(want, abs=1e-9)
    assert abs(hold["refined"][0]["ix"]) <= hold["refined"][0]["floor"]
    for rail in ("hi", "lo"):
        assert hold["nodeset"][rail]["vx"] == pytest.approx(want, abs=1e-9)


@pytest.mark.ngspice
def test_standin_hold_rows(standin):
    """At CLK = 0 V, the level before both edges, one zero is refined by op with the nodeset ops on it"""
    # Bound the zero by the residual over the slope (4.4e-13 A / 1e-4 A/V = 4.4e-9 V), at 1e-8 V
    _, measures, _ = standin
    for edge, want in (("rise", VDD), ("fall", 0.0)):
        hold = measures["hold"][edge]
        assert hold["vclk"] == 0.0 and len(hold["refined"]) == 1 and len(hold["coarse"]) == 1
        refined = hold["refined"][0]
        print(f"stand-in {edge}: zero at {refined['vx']:.12f} V, |Ix| {abs(refined['ix']):.3e} A, "
              f"floor {refined['floor']:.3e} A")
        assert refined["vx"] == pytest.approx(want, abs=1e-8) and refined["kind"] == "stable"
        assert abs(refined["ix"]) <= refined["floor"]
        for rail in ("hi", "lo"):
            assert hold["nodeset"][rail]["vx"] == pytest.approx(want, abs=1e-8)


@pytest.mark.ngspice
def test_standin_rail_points(standin):
    _, measures, _ = standin
    rail_points = measures["f2_rail_points"]

    # Find F2 = 0 where x + out = VDD (K2 x out aside), at the corners (0, VDD) and (VDD, 0)
    assert abs(rail_points["x_low_out_vdd"]["iout"]) < 1e-9 and abs(rail_points["x_high_out_0"]["iout"]) < 1e-9
    assert rail_points["x_low_out_vdd"]["row_zeros"][0]["v"] == pytest.approx(VDD, abs=1e-6)
    assert rail_points["x_high_out_0"]["row_zeros"][0]["v"] == pytest.approx(0.0, abs=1e-6)


# Split every interval of the stand-in's F1 at this share, because its rows differ by 1.2 % (D = 1)
# and 1.3 % (D = 0) of max|I| a 25 mV step. Three halvings (min_step 6 mV) give 7 rows an interval.
STANDIN_SHARE, STANDIN_MIN_STEP = 0.01, 0.006


@pytest.fixture(scope="module")
def standin_refined(tmp_path_factory, standin):
    return refine_run(tmp_path_factory, "dfxtp_1", standin[1], STANDIN, share=STANDIN_SHARE,
                      min_step=STANDIN_MIN_STEP)


@pytest.mark.ngspice
def test_standin_added_rows_are_the_known_currents(standin, standin_refined):
    """F1 matches the closed form at every added row, with the right zeros, and the rows merge in order"""
    _, measures, _ = standin
    spec, refined, out = standin_refined
    print(f"stand-in added rows: {len(spec.expects)} sweeps, cpu {out.cpu_s:.1f} s, hit {out.hit}")
    assert ".nodeset v(x_r)=" in spec.deck and "vhd_" not in spec.deck

    # Check each added row
    grid = np.array(measures["grid_v"])
    for edge, d in (("rise", 1), ("fall", 0)):
        rows = refined["rows"][measures["f1_id"][edge]]
        vc = np.array(rows["vclk"])
        assert vc.size == 88 * 7 and rows["below"] == list(range(88))
        vcg, vxg = np.meshgrid(vc, grid, indexing="ij")
        assert np.max(np.abs(np.array(rows["f1"]) - f1_standin(vcg, vxg, d))) < 1e-10
        for v, row in zip(vc, rows["zeros"]):
            assert len(row) == int(grid[0] <= _hand_zero(v, d) <= grid[-1]), (edge, v, row)

    # Merge the rows
    merged = dc.result(measures, refined)
    for edge in ("rise", "fall"):
        axis = merged["f1_vin_v"][edge]
        assert axis.size == 89 + 616 and np.all(np.diff(axis) > 0)
        assert merged["f1"][edge].shape == (705, 89) and len(merged["transfer"][edge]) == 705
    assert merged["added_rows"] == {"rise": 616, "fall": 616}
    assert refined["axis_dev_v"] < 1e-6


@pytest.mark.ngspice
def test_refine_deck_does_not_depend_on_the_measures_key_order(tmp_path_factory, standin):
    """The added-row deck is the same whether the tables job's measures list rise or fall first"""
    # A cached job's measures come back with their keys sorted (fall first), a fresh one's in plan order
    _, csm, setup, tag, _ = csm_inputs(tmp_path_factory, "dfxtp_1", STANDIN)
    first = standin[1]
    decks = []
    for order in (("rise", "fall"), ("fall", "rise")):
        measures = {**first, "f1_id": {edge: first["f1_id"][edge] for edge in order}}
        decks.append(dc.refine_job(setup, csm, measures, share=STANDIN_SHARE, min_step=STANDIN_MIN_STEP,
                                   tag=tag).deck)
    assert decks[0] == decks[1]


@pytest.mark.ngspice
def test_standin_gets_no_rows_at_the_default_share(tmp_path_factory, standin):
    _, csm, setup, _, _ = csm_inputs(tmp_path_factory, "dfxtp_1", STANDIN)
    assert dc.refine_job(setup, csm, standin[1]) is None


@pytest.fixture(scope="module")
def held_standin(tmp_path_factory):
    return csm_run(tmp_path_factory, "dfxtp_1", HELD_STANDIN)


@pytest.mark.ngspice
def test_held_standin_tables_are_the_known_currents(held_standin):
    """With a_634_159# held at its level after each edge, F1 and F2 still match the closed forms"""
    # Check the held levels
    spec, measures, _ = held_standin
    grid, grid_f2 = np.array(measures["grid_v"]), np.array(measures["grid_f2_v"])
    print(f"held stand-in: levels {measures['held']['level_v']}")
    assert measures["held"]["net"] == "a_634_159#"
    assert measures["held"]["level_v"]["rise"] == pytest.approx(VDD, abs=1e-6)
    assert measures["held"]["level_v"]["fall"] == pytest.approx(0.0, abs=1e-6)

    # Check the tables
    vc, vx = np.meshgrid(grid, grid, indexing="ij")
    for edge, d in (("rise", 1), ("fall", 0)):
        assert np.max(np.abs(np.array(measures["f1"][edge]) - f1_standin(vc, vx, d))) < 1e-10
    vx2, vo2 = np.meshgrid(grid_f2, grid_f2, indexing="ij")
    assert np.max(np.abs(np.array(measures["f2"]) - f2_standin(vx2, vo2))) < 3e-10

    # Hold only during F1
    deck = spec.deck
    held_on, f1, held_off, f2 = (deck.index(text) for text in ("alterparam rhd = 0.001", "dc vxs_r ",
                                                               "alterparam rhd = 1e+15", "dc vq_r "))
    assert held_on < f1 < deck.index("dc vxs_f ") < held_off < f2


@pytest.mark.ngspice
def test_held_standin_added_rows(tmp_path_factory, held_standin):
    """The added rows hold the net at the first job's level and use no nodesets"""
    _, measures, _ = held_standin
    spec, refined, _ = refine_run(tmp_path_factory, "dfxtp_1", measures, HELD_STANDIN, share=STANDIN_SHARE,
                                  min_step=0.0125)
    assert ".nodeset" not in spec.deck and re.search(r"^vhd_r hds_r 0 dc 1\.(8\s|7999)", spec.deck, re.M)
    grid = np.array(measures["grid_v"])
    for edge, d in (("rise", 1), ("fall", 0)):
        rows = refined["rows"][measures["f1_id"][edge]]
        vcg, vxg = np.meshgrid(np.array(rows["vclk"]), grid, indexing="ij")
        assert len(rows["vclk"]) == 88
        assert np.max(np.abs(np.array(rows["f1"]) - f1_standin(vcg, vxg, d))) < 1e-10


@pytest.mark.ngspice
def test_held_net_off_the_rails_fails_the_job(tmp_path):
    """A divider puts a_634_159# at VDD / 2 with D high, and the rise edge's level is refused"""
    # Add the divider
    text = HELD_STANDIN.read_text().replace("Cd a_634_159# VGND 1f\n",
                                            "Cd a_634_159# VGND 1f\nRdiv a_634_159# VGND 10k\n")
    source = tmp_path / HELD_STANDIN.name
    source.write_text(text)
    csm = dc.csm_netlist(source, DFXTP.name, DFXTP.x, tmp_path / "netlists" / f"{DFXTP.name}.csm.spice",
                         held=DFXTP.csm_held)

    # Run, cache nothing
    spec = dc.job(csm_setup(DFXTP, csm, CASES / "no_models.lib"), csm, tag="csm_divider")
    with pytest.raises(BuildError, match=r"rise edge, held net a_634_159#: settles at 0\.9\d* V"):
        run_all([spec], tmp_path, jobs=1)
    assert not list((tmp_path / "cache").glob("*/measures.json"))


# Fail damaged jobs

NO_HELD = dataclasses.replace(DFXTP, csm_held=None)


def _spec(tmp_path):
    csm = dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "netlists" / f"{DFXTP.name}.csm.spice")
    return dc.job(csm_setup(NO_HELD, csm, CASES / "no_models.lib"), csm, tag="csm_bad")


@pytest.mark.ngspice
@pytest.mark.parametrize("damage, says", [
    pytest.param("truncated", r"analysis 'f1_r': 7565 rows, expected 7921", id="truncated"),
    pytest.param("missing", r"analysis 'f2': f2\.dat missing", id="missing"),
    pytest.param("garbled", r"analysis 'f2': f2\.dat line \d+: not 4 numbers", id="garbled", marks=pytest.mark.xfail(
        strict=True, reason="a defect of the test: ngspice's `shell echo ... >> f2.dat` printed the line to "
                            "the log and left f2.dat whole, so the job passed; the case `garbled echo` "
                            "appends with ngspice's own echo")),
    pytest.param("garbled echo", r"analysis 'f2': f2\.dat line \d+: not 4 numbers", id="garbled-echo"),
])
def test_damaged_job_fails(tmp_path, damage, says):
    # Damage the deck
    spec = _spec(tmp_path)
    deck = spec.deck
    if damage == "truncated":            # stop F1 (rise)'s outer sweep at 1.9 V, not 2.0 V
        deck, n = re.subn(r"^(dc vxs_r \S+ \S+ \S+ vclk_r \S+) 2 ", r"\1 1.9 ", deck, flags=re.M)
    elif damage == "missing":
        deck, n = re.subn(r"^wrdata f2\.dat .*$", "", deck, flags=re.M)
    elif damage == "garbled":            # append words with ngspice's shell
        deck, n = re.subn(r"^(wrdata f2\.dat .*)$", r"\1\nshell echo 1.0 garbled >> f2.dat", deck, flags=re.M)
    else:                                # append words with ngspice's own echo
        deck, n = re.subn(r"^(wrdata f2\.dat .*)$", r"\1\necho 1.0 garbled >> f2.dat", deck, flags=re.M)
    assert n == 1

    # Run, cache nothing
    bad = jobspec.JobSpec(spec.name, deck, spec.expects, spec.measure, spec.points)
    with pytest.raises(BuildError, match=says):
        run_all([bad], tmp_path, jobs=1)
    assert not list((tmp_path / "cache").glob("*/measures.json"))


@pytest.mark.ngspice
@pytest.mark.parametrize("damage, says", [
    pytest.param("short", r"analysis 'f1_r_0': 534 rows, expected 623", id="short"),
    pytest.param("garbled", r"analysis 'f1_f_87': f1_f_87\.dat line \d+: not 4 numbers", id="garbled"),
])
def test_damaged_refinement_job_fails(tmp_path, tmp_path_factory, standin, damage, says):
    """The added rows' outer sweep stopped one row early, or a line of text appended to a table"""
    # Damage the deck
    _, csm, setup, _, _ = csm_inputs(tmp_path_factory, "dfxtp_1", STANDIN)
    spec = dc.refine_job(setup, csm, standin[1], share=STANDIN_SHARE, min_step=STANDIN_MIN_STEP, tag="csm_bad")
    deck = spec.deck
    if damage == "short":
        deck, n = re.subn(r"^(dc vxs_r \S+ \S+ \S+ vclk_r (\S+)) (\S+) (\S+)$",
                          lambda match: f"{match.group(1)} {float(match.group(3)) - float(match.group(4)):.12g} "
                                        f"{match.group(4)}",
                          deck, count=1, flags=re.M)
    else:
        deck, n = re.subn(r"^(wrdata f1_f_87\.dat .*)$", r"\1\necho 1.0 garbled >> f1_f_87.dat", deck, flags=re.M)
    assert n == 1

    # Run, cache nothing
    bad = jobspec.JobSpec(spec.name, deck, spec.expects, spec.measure, spec.points)
    with pytest.raises(BuildError, match=says):
        run_all([bad], tmp_path, jobs=1)
    assert not list((tmp_path / "cache").glob("*/measures.json"))


@pytest.mark.parametrize("kind", ["whole", "short", "garbled"])
def test_refinement_measure_refuses_a_bad_table(tmp_path, kind):
    """The added rows' measure reads a written table whole, and refuses it one row short or with a word"""
    # Write the table
    vclk = dc.added_rows(GRID[40], GRID[41], 0.0125).tolist()
    lines = ["v-sweep v(clk_r) v(x_r) i(vxs_r)"]
    for a in vclk:
        lines += [f"{b:.12e} {a:.12e} {b:.12e} {1e-6 * (a - b):.12e}" for b in GRID]
    if kind == "short":
        lines = lines[:-1]
    elif kind == "garbled":
        lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "f1_r_40.dat").write_text("\n".join(lines) + "\n")

    # Measure it
    refine_plan = {"cell": DFXTP.name, "arc": "CLK->Q", "vdd": VDD, "grid": [-0.2, 2.0, 0.025, 89],
                   "refine": {"f1_r": [{"id": "f1_r_40", "below": 40, "vclk": vclk}]}}
    if kind == "whole":
        got = dc.measure_refine(tmp_path, plan=refine_plan)["rows"]["f1_r"]
        assert got["vclk"] == vclk and np.array(got["f1"]).shape == (1, 89)
        assert got["zeros"][0][0]["v"] == pytest.approx(vclk[0], abs=1e-12)
        return
    with pytest.raises(MeasureError, match="f1_r_40.dat"):
        dc.measure_refine(tmp_path, plan=refine_plan)


# Run extracted cells at tt

# Run one job a cell, which test_csm_charge.py finds again in the session's cache
@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    return csm_run(tmp_path_factory, "dfxtp_1")


@pytest.fixture(scope="module")
def dlclkp(tmp_path_factory):
    return csm_run(tmp_path_factory, "dlclkp_2")


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_dfxtp_three_zeros_at_clk_low(dfxtp, edge):
    """The slave latch holds x at CLK low, giving Ix(0, .) a stable, a metastable and a stable zero"""
    _, measures, out = dfxtp
    hold = measures["hold"][edge]
    assert hold["vclk"] == 0.0
    refined = hold["refined"]
    for zero in refined:
        print(f"dfxtp_1 {edge} CLK = 0 V: zero Vx = {zero['vx']:.9f} V ({zero['kind']}), "
              f"|Ix| = {abs(zero['ix']):.3e} A, floor = {zero['floor']:.3e} A (I = {zero['i_supply']:.3e} A), "
              f"table {zero['coarse_vx']:.6f} V, "
              f"fine sweep {zero['fine_vx']:.6f} V")
    assert [zero["kind"] for zero in refined] == ["stable", "metastable", "stable"]
    assert len(hold["coarse"]) == 3 and len(hold["fine"]) == 3

    # Refine each zero's |Ix| below abstol + reltol * I, with I the instance's supply current there
    assert all(abs(zero["ix"]) <= zero["floor"] for zero in refined)
    assert 0.0 <= refined[0]["vx"] < 0.01 and 0.5 < refined[1]["vx"] < 1.3 and VDD - 0.01 < refined[2]["vx"] <= VDD

    # Land nodesets on outer zeros
    nodesets = hold["nodeset"]
    print(f"dfxtp_1 {edge}: nodeset hi -> {nodesets['hi']['vx']:.9f} V, lo -> {nodesets['lo']['vx']:.9f} V "
          f"(cpu {out.cpu_s:.1f} s, hit {out.hit})")
    assert abs(nodesets["hi"]["vx"] - refined[2]["vx"]) <= 1e-3
    assert abs(nodesets["lo"]["vx"] - refined[0]["vx"]) <= 1e-3


@pytest.mark.ngspice
def test_dfxtp_transfer_and_master_state(dfxtp):
    """F1 rows have three zeros while the latch holds and one once CLK has switched"""
    _, measures, _ = dfxtp
    grid = np.array(measures["grid_v"])
    i_vdd, i_0 = int(np.argmin(np.abs(grid - VDD))), int(np.argmin(np.abs(grid)))
    for edge in ("rise", "fall"):
        counts = [len(row) for row in measures["f1_zeros"][edge]]
        first_one = counts.index(1)
        print(f"dfxtp_1 {edge}: 3 zeros up to VCLK = {grid[first_one - 1]:.3f} V, 1 from {grid[first_one]:.3f} V")
        assert set(counts[:first_one]) == {3} and set(counts[first_one:]) == {1}

        # Drive x to D, CLK high
        f1 = np.array(measures["f1"][edge])
        high = grid >= 1.0
        if edge == "rise":      # D = 1, x pulled low
            assert np.all(f1[high, i_vdd] < -200e-6)
        else:                   # D = 0, x pulled high
            assert np.all(f1[high, i_0] > 100e-6)


@pytest.mark.ngspice
def test_dfxtp_f2_rail_points(dfxtp):
    _, measures, _ = dfxtp
    rail_points = measures["f2_rail_points"]
    for name, want in (("x_low_out_vdd", VDD), ("x_high_out_0", 0.0)):
        print(f"dfxtp_1 F2 {name}: Iout = {rail_points[name]['iout']:.3e} A, zero of the row at "
              f"{rail_points[name]['row_zeros'][0]['v']:.9f} V")
        assert len(rail_points[name]["row_zeros"]) == 1
        assert rail_points[name]["row_zeros"][0]["v"] == pytest.approx(want, abs=1e-3)


@pytest.mark.ngspice
def test_dlclkp_one_zero_per_row(dlclkp):
    """The NAND drives x with no feedback, so every F1 row has one zero and one sweep serves both edges"""
    _, measures, out = dlclkp
    assert measures["f1_id"] == {"rise": "f1_r", "fall": "f1_r"}
    assert all(len(row) == 1 for row in measures["f1_zeros"]["rise"])

    # Hold x where edges start
    for edge, want in (("rise", VDD), ("fall", 0.0)):
        hold = measures["hold"][edge]
        (zero,) = hold["refined"]
        print(f"dlclkp_2 {edge}: CLK = {hold['vclk']:g} V, zero Vx = {zero['vx']:.9f} V, "
              f"|Ix| = {abs(zero['ix']):.3e} A, floor {zero['floor']:.3e} A (cpu {out.cpu_s:.1f} s, hit {out.hit})")
        assert zero["vx"] == pytest.approx(want, abs=1e-3) and abs(zero["ix"]) <= zero["floor"]
        for rail in ("hi", "lo"):
            assert hold["nodeset"][rail]["vx"] == pytest.approx(zero["vx"], abs=1e-3)


@pytest.mark.ngspice
def test_result_shapes(dfxtp):
    _, measures, _ = dfxtp
    result = dc.result(measures)
    assert result["grid_v"].shape == (89,) and result["grid_f2_v"].shape == (89,)
    assert result["f1"]["rise"].shape == (89, 89) and result["f1"]["fall"].shape == (89, 89)
    assert (np.array_equal(result["f1_vin_v"]["rise"], result["grid_v"])
            and result["added_rows"] == {"rise": 0, "fall": 0})
    assert result["f2"].shape == (89, 89)
    assert len(result["transfer"]["rise"]) == 89 and len(result["f2_zeros"]) == 89
    assert set(result["caps"]["rise"]) == set(charge.CAPS)
    assert result["held"]["net"] == "a_634_159#"


# Compare F1 held and free

def switching_rows(*tables: np.ndarray) -> set[int]:
    """Rows that differ from a neighbour by more than 10 % of the table's max|I|, and one row each side"""
    out: set[int] = set()
    for table in tables:
        jump = np.max(np.abs(np.diff(table, axis=0)), axis=1) > 0.1 * np.max(np.abs(table))
        for i in np.nonzero(jump)[0]:
            out |= {int(i) - 1, int(i), int(i) + 1, int(i) + 2}
    return out


def held_against_free(held: dict, free: dict, edge: str) -> tuple[float, float, list[int]]:
    """(worst |F1 held - F1 free| over the solve floor, the worst in A, the rows left out) off the
    switching rows"""
    # Take the floor as abstol + reltol * I, with I the larger |Ix| plus the instance's supply current,
    # which bounds the driver's current as a forced x feeds it too
    a, b = np.array(held["f1"][edge]), np.array(free["f1"][edge])
    supply = np.maximum(np.abs(a) + np.array(held["f1_supply"][edge]), np.abs(b) + np.array(free["f1_supply"][edge]))
    floor = dc.ABSTOL_A + RELTOL * supply

    # Leave out the switching rows
    skip = sorted(i for i in switching_rows(a, b) if 0 <= i < a.shape[0])
    keep = np.array([i not in skip for i in range(a.shape[0])])
    difference = np.abs(a - b)[keep]
    return float(np.max(difference / floor[keep])), float(np.max(difference)), skip


@pytest.fixture(scope="module")
def dlclkp_free(tmp_path_factory):
    return csm_run(tmp_path_factory, "dlclkp_2", held=False)


@pytest.fixture(scope="module")
def dfxtp_free(tmp_path_factory):
    return csm_run(tmp_path_factory, "dfxtp_1", held=False)


@pytest.mark.ngspice
@pytest.mark.parametrize("short", ["dlclkp_2", "dfxtp_1"])
def test_f1_with_and_without_the_held_net(request, short):
    """Off the switching rows, F1 with the held net agrees with F1 from the nodesets alone within the
    solve floor, and the held net settles at a rail after each edge"""
    # Take both runs
    fixtures = {"dlclkp_2": ("dlclkp", "dlclkp_free"), "dfxtp_1": ("dfxtp", "dfxtp_free")}[short]
    (_, held, held_out), (_, free, free_out) = (request.getfixturevalue(name) for name in fixtures)
    grid = np.array(held["grid_v"])
    assert free["held"] is None and held["held"]["net"] == CELLS[short].csm_held

    # Compare off the switching rows
    worst_all = 0.0
    for edge in ("rise", "fall"):
        ratio, amps, skip = held_against_free(held, free, edge)
        level = held["held"]["level_v"][edge]
        rows = ", ".join(f"{grid[i]:.3f}" for i in skip) + " V" if skip else "none"
        print(f"{short} {edge}: held net at {level:.6f} V; |F1 held - F1 free| <= {amps:.3e} A, "
              f"{ratio:.3f} of the floor, off {len(skip)} switching rows ({rows}); "
              f"cpu {held_out.recorded_cpu_s:.1f} s held, {free_out.recorded_cpu_s:.1f} s free")
        worst_all = max(worst_all, ratio)
        assert min(abs(level), abs(level - VDD)) <= 0.1 * VDD
    assert worst_all <= 1.0


# Add rows to extracted F1

@pytest.mark.ngspice
@pytest.mark.parametrize("short", ["dlclkp_2", "dfxtp_1"])
def test_extracted_added_rows(tmp_path_factory, request, short):
    """Rows are added where F1's rows jump, with their zero counts, on a merged axis"""
    # Run any added rows
    _, measures, tables_out = request.getfixturevalue({"dlclkp_2": "dlclkp", "dfxtp_1": "dfxtp"}[short])
    grid = np.array(measures["grid_v"])
    _, csm, setup, tag, base = csm_inputs(tmp_path_factory, short)
    spec = dc.refine_job(setup, csm, measures, tag=tag)
    refined, cpu = None, 0.0
    if spec is not None:
        (rows_out,) = run_all([spec], base, jobs=1)
        refined, cpu = rows_out.measures, rows_out.recorded_cpu_s

    # Merge and count the zeros
    merged = dc.result(measures, refined)
    for edge in ("rise", "fall"):
        split = dc.split_rows(grid, measures["f1"][edge])
        axis = merged["f1_vin_v"][edge]
        where = ", ".join(f"{grid[i]:.3f}" for i in split) + " V" if split else "none"
        print(f"{short} {edge}: {merged['added_rows'][edge]} rows added in {len(split)} intervals from ({where}); "
              f"points {dc.points(merged)}; cpu {tables_out.recorded_cpu_s:.1f} s tables, {cpu:.1f} s added rows")
        assert merged["added_rows"][edge] == 31 * len(split)
        assert np.all(np.diff(axis) > 0) and merged["f1"][edge].shape == (axis.size, grid.size)
        assert len(merged["transfer"][edge]) == axis.size
        counts = [len(row) for row in merged["transfer"][edge]]
        if short == "dlclkp_2":
            assert set(counts) == {1}
        else:                       # three zeros while the slave holds x, one once CLK has switched
            first_one = counts.index(1)
            assert set(counts[:first_one]) == {3} and set(counts[first_one:]) == {1}
