"""escarp.csm.dc: the CSM netlist with x as a port, the DC tables F1 and F2, their equilibria, the job.

Without ngspice: the netlist copy, the grid, zeros of sampled currents, bilinear interpolation on a
table whose corners all differ (against escarp.table.Table and a hand calculation), and the table
reader on short, garbled and missing files.
With ngspice (marked):
- a stand-in cell of B-sources and linear capacitors (tests/cases/csm_standin_dfxtp_1.spice): F1
  and F2 against the closed forms at every grid point, the equilibria against the hand solution;
- jobs whose dc sweep is cut short, whose .dat is missing or garbled: they fail, nothing is cached;
- the extracted dfxtp_1 and dlclkp_2 at tt, 27 C, 1.80 V (one job each, shared with
  tests/test_csm_charge.py through the cache): dfxtp_1's three zeros of Ix at CLK low, each below
  the solve floor, and the nodeset ops on the outer two; dlclkp_2's single zero per row.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from escarp import build, kit, netlist
from escarp.cells import load
from escarp.csm import charge, dc
from escarp.jobs import BuildError, run_all
from escarp.measure import MeasureError, Thresholds
from escarp.netlist import NetlistError
from escarp.nldm import clock_to_q as c2q
from escarp.table import Table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "csm_standin_dfxtp_1.spice"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
DLCLKP = load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
CELLS = {"dfxtp_1": DFXTP, "dlclkp_2": DLCLKP}
VDD = 1.8
THR = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, 0.0, VDD)

# The stand-in's constants (tests/cases/csm_standin_dfxtp_1.spice)
G1, K1, G2, K2 = 1e-4, 1e-5, 2e-4, -3e-5
CAPS_F = {"cin": 1.2e-15, "cm1": 0.3e-15, "cx": 2.0e-15, "cm2": 0.5e-15, "cout": 1.5e-15}


def f1_standin(vc, vx, d):
    target = VDD - vc if d else vc
    return G1 * (target - vx) + K1 * vc * vx


def f2_standin(vx, vo):
    return G2 * (VDD - vx - vo) + K2 * vx * vo


def csm_setup(cell, csm_file: Path, models: Path, thr: Thresholds = THR) -> c2q.Setup:
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    return c2q.Setup(cell, dc.csm_arc(cell), ports, csm_file, models, "tt", 27.0, VDD, 1e-3, "trap",
                     10e-12, thr)


def csm_run(tmp_path_factory, short: str, source: Path | None = None, **kw):
    """Run (or find in the session's cache) the CSM job of a cell; (spec, measures, outcome).
    source None: the extracted netlist of build/netlists with the kit's models, else a stand-in."""
    cell = CELLS[short]
    base = tmp_path_factory.getbasetemp() / "csm_build"
    if source is None:
        src = ROOT / "build" / "netlists" / f"{cell.name}.spice"
        assert src.is_file(), f"{src} missing: run `escarp build` first"
        models = build.models_path()
        header = kit.header_for(cell.kit, "tt", VDD, 27.0)
        thr = Thresholds.from_header(header, VDD)
        where = base / "netlists"
    else:
        src, models, thr = source, CASES / "no_models.lib", THR
        where = base / "netlists" / source.stem
    csm = dc.csm_netlist(src, cell.name, cell.x, where / f"{cell.name}.csm.spice")
    s = csm_setup(cell, csm, models, thr)
    tag = kw.pop("tag", "csm" if source is None else f"csm_{source.stem}")
    spec = dc.job(s, csm, tag=tag, **kw)
    (out,) = run_all([spec], base, jobs=1)
    return spec, out.measures, out


# ---------------------------------------------------------------------------------------------
# The netlist with x as a port

def test_csm_netlist_adds_x_as_last_port(tmp_path):
    out = dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "v.csm.spice")
    text = out.read_text()
    assert f".subckt {DFXTP.name}_csm CLK D VGND VNB VPB VPWR Q a_1059_315#\n" in text
    assert text.rstrip().endswith(f".ends {DFXTP.name}_csm")
    body = [ln for ln in STANDIN.read_text().splitlines() if ln and ln[0] in "BC"]
    assert all(ln in text.splitlines() for ln in body)
    assert netlist.subckt_nodes(out, f"{DFXTP.name}_csm") == netlist.subckt_nodes(STANDIN, DFXTP.name)
    again = dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "v.csm.spice")
    assert again.read_bytes() == text.encode()


@pytest.mark.parametrize("x, match", [("a_0_0#", "is not a net"), ("Q", "already a port")])
def test_csm_netlist_refuses(tmp_path, x, match):
    with pytest.raises(NetlistError, match=match):
        dc.csm_netlist(STANDIN, DFXTP.name, x, tmp_path / "v.csm.spice")


def test_csm_netlist_default_path_is_beside_the_source(tmp_path):
    src = tmp_path / f"{DFXTP.name}.spice"
    shutil.copy(STANDIN, src)
    assert dc.csm_netlist(src, DFXTP.name, DFXTP.x) == tmp_path / f"{DFXTP.name}.csm.spice"


@pytest.mark.parametrize("short, feeds", [("dfxtp_1", True), ("dlclkp_2", False)])
def test_x_feeds_back_extracted(short, feeds):
    """dfxtp_1's x drives the slave latch's feedback (X13, X17); dlclkp_2's only the output stage."""
    cell = CELLS[short]
    src = ROOT / "build" / "netlists" / f"{cell.name}.spice"
    assert src.is_file(), f"{src} missing: run `escarp build` first"
    assert dc.x_feeds_back(src, cell.name, cell.x, [p["name"] for p in cell.pins if p["direction"] == "output"]) is feeds


def test_x_feeds_back_standin():
    assert dc.x_feeds_back(STANDIN, DFXTP.name, DFXTP.x, ["Q"]) is False


# ---------------------------------------------------------------------------------------------
# Grid, zeros, interpolation

@pytest.mark.parametrize("vdd, step, n", [(1.8, 0.025, 89), (1.8, 0.05, 45), (1.6, 0.025, 81), (1.95, 0.025, 95)])
def test_grid(vdd, step, n):
    g = dc.grid(vdd, step)
    assert g.size == n and g[0] == pytest.approx(-0.2) and g[-1] == pytest.approx(vdd + 0.2)
    assert np.min(np.abs(g)) < 1e-12 and np.min(np.abs(g - vdd)) < 1e-12   # both rails on the grid


def test_grid_refuses_a_step_that_does_not_divide():
    with pytest.raises(ValueError):
        dc.grid(1.8, 0.03)


def test_zeros():
    v = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    zs = dc.zeros(v, np.array([-1.0, 1.0, 3.0, -1.0, -2.0]))
    assert [z["kind"] for z in zs] == ["metastable", "stable"]
    assert zs[0]["v"] == pytest.approx(0.5) and zs[1]["v"] == pytest.approx(2.75)
    # a zero on a grid point is found once
    zs = dc.zeros(v, np.array([2.0, 1.0, 0.0, -1.0, -2.0]))
    assert len(zs) == 1 and zs[0]["v"] == pytest.approx(2.0) and zs[0]["kind"] == "stable"
    assert dc.zeros(v, np.ones(5)) == []


# A table whose four corners of every cell differ, on uneven axes
I1, I2 = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
VALS = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 13.0]]


@pytest.mark.parametrize("x1, x2, want", [
    (3.5, 6.0, 17.0 + 1 / 12),       # past the last point in both axes: the last cell, extended
    (-0.5, 6.0, 2.0 + 5 / 6),        # below the first in x1, past the last in x2
    (2.0, 4.0, 9.0 + 1 / 6),         # inside the last cell
    (3.0, 5.0, 13.0),                # the last grid point
    (0.5, 1.0, 3.25),                # inside the first cell
])
def test_surface_by_hand(x1, x2, want):
    """Hand values: s, u the positions in the cell (edge cell outside), v = (1-s)(1-u)v00 + s(1-u)v10
    + (1-s)u v01 + s u v11; (3.5, 6): s = 1.25, u = 4/3 on the cell [1,3] x [2,5]."""
    s = dc.Surface(I1, I2, VALS)
    assert float(s(x1, x2)) == pytest.approx(want, rel=1e-12)
    assert Table(I1, I2, VALS).lookup(x1, x2) == pytest.approx(want, rel=1e-12)


def test_surface_matches_table_lookup_everywhere():
    rng = np.random.default_rng(0)
    x1 = rng.uniform(-1.0, 4.0, 500)
    x2 = rng.uniform(-1.0, 6.0, 500)
    s = dc.Surface(I1, I2, VALS)(x1, x2)
    t = Table(I1, I2, VALS)
    assert np.allclose(s, [t.lookup(a, b) for a, b in zip(x1, x2)], rtol=1e-13, atol=1e-13)


def test_surface_refuses_nan():
    with pytest.raises(ValueError):
        dc.Surface(I1, I2, VALS)(np.nan, 1.0)


# ---------------------------------------------------------------------------------------------
# The table reader

def _write_table(path: Path, g: np.ndarray, rows: int | None = None, garble: int | None = None,
                 off: float = 0.0) -> Path:
    lines = ["v-sweep v(clk_r) v(x_r) i(vxs_r)"]
    k = 0
    for a in g:
        for b in g:
            lines.append(f"{b:.12e} {a:.12e} {b + off:.12e} {1e-6 * (a - b):.12e}")
            k += 1
    if rows is not None:
        lines = lines[:rows + 1]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


COLS = ["v(clk_r)", "v(x_r)", "i(vxs_r)"]


def test_table_reads_a_whole_file(tmp_path):
    g = dc.grid(VDD, 0.05)
    _write_table(tmp_path / "f1_r.dat", g)
    cur, vin, dev = dc._table(tmp_path, "f1_r", COLS, g, "F1")
    assert cur.shape == (g.size, g.size) and np.allclose(vin, g[None, :])
    assert cur[3, 5] == pytest.approx(1e-6 * (g[3] - g[5]), rel=1e-12, abs=0)
    assert dev < 1e-12


@pytest.mark.parametrize("kind", ["short", "garbled", "missing", "off grid"])
def test_table_refuses(tmp_path, kind):
    g = dc.grid(VDD, 0.05)
    if kind == "short":
        _write_table(tmp_path / "f1_r.dat", g, rows=g.size * g.size - 1)
    elif kind == "garbled":
        _write_table(tmp_path / "f1_r.dat", g, garble=17)
    elif kind == "off grid":
        _write_table(tmp_path / "f1_r.dat", g, off=2e-6)
    with pytest.raises(MeasureError):
        dc._table(tmp_path, "f1_r", COLS, g, "F1")


@pytest.mark.parametrize("share, ok", [(0.99, True), (1.01, False)])
def test_table_axis_tolerance_just_past(tmp_path, share, ok):
    g = dc.grid(VDD, 0.05)
    _write_table(tmp_path / "f1_r.dat", g, off=share * dc.AXIS_TOL_V)
    if ok:
        assert dc._table(tmp_path, "f1_r", COLS, g, "F1")[2] == pytest.approx(share * dc.AXIS_TOL_V, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="off its grid point"):
            dc._table(tmp_path, "f1_r", COLS, g, "F1")


@pytest.mark.parametrize("share, ok", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_nodeset_agreement_just_past(share, ok, sign):
    refined = [{"vx": 0.0}, {"vx": 0.9}, {"vx": 1.8}]
    eq = {"lo": 0.0 + share * dc.AGREE_V, "hi": 1.8 - sign * share * dc.AGREE_V}
    if ok:
        got = dc.nodeset_agreement(refined, eq, "case")
        assert got["lo"]["zero_vx"] == 0.0 and got["hi"]["zero_vx"] == 1.8
        assert got["hi"]["off_v"] == pytest.approx(-sign * share * dc.AGREE_V, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="from the nearest zero"):
            dc.nodeset_agreement(refined, eq, "case")


def test_nodeset_agreement_takes_the_nearest_zero_in_either_order():
    eq = {"hi": 0.9004}
    for refined in ([{"vx": 0.9}, {"vx": 1.8}], [{"vx": 1.8}, {"vx": 0.9}]):
        assert dc.nodeset_agreement(refined, eq, "case")["hi"]["zero_vx"] == 0.9


# ---------------------------------------------------------------------------------------------
# With ngspice: the stand-in

@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    return csm_run(tmp_path_factory, "dfxtp_1", STANDIN)


@pytest.mark.ngspice
def test_standin_tables_are_the_known_currents(standin):
    """F1 (both side states) and F2 at every grid point against the closed forms. Bound: the 1 mOhm
    in front of x and out moves a node by R*I <= 0.5 uV, i.e. <= G2 * 0.5 uV = 1e-10 A."""
    _, m, _ = standin
    g, g2 = np.array(m["grid_v"]), np.array(m["grid_f2_v"])
    vc, vx = np.meshgrid(g, g, indexing="ij")
    assert g.size == 89 and g2.size == 45
    for edge, d in (("rise", 1), ("fall", 0)):
        got = np.array(m["f1"][edge])
        assert got.shape == (89, 89)
        assert np.max(np.abs(got - f1_standin(vc, vx, d))) < 1e-10
    assert m["f1_id"] == {"rise": "f1_r", "fall": "f1_f"}
    vx2, vo2 = np.meshgrid(g2, g2, indexing="ij")
    got = np.array(m["f2"])
    assert got.shape == (45, 45)
    assert np.max(np.abs(got - f2_standin(vx2, vo2))) < 3e-10
    assert m["axis_dev_v"] < 1e-6


def _hand_zero(vc: float, d: int) -> float:
    """Ix = 0: D = 1: Vx = G1 (VDD - Vc) / (G1 - K1 Vc); D = 0: Vx = G1 Vc / (G1 - K1 Vc)."""
    return G1 * ((VDD - vc) if d else vc) / (G1 - K1 * vc)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, d", [("rise", 1), ("fall", 0)])
def test_standin_zero_counts(standin, edge, d):
    """One stable zero a row where the hand solution falls inside the sweep, none elsewhere."""
    _, m, _ = standin
    g = np.array(m["grid_v"])
    for vc, row in zip(g, m["f1_zeros"][edge]):
        inside = g[0] <= _hand_zero(vc, d) <= g[-1]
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
    _, m, _ = standin
    g = np.array(m["grid_v"])
    worst = 0.0
    for vc, row in zip(g, m["f1_zeros"][edge]):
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
    """The CLK = 0 V row: one refined zero and both nodeset ops at the hand solution within 1e-9 V."""
    _, m, _ = standin
    h = m["hold"][edge]
    assert h["vclk"] == 0.0 and len(h["refined"]) == 1
    assert h["refined"][0]["vx"] == pytest.approx(want, abs=1e-9)
    assert abs(h["refined"][0]["ix"]) <= h["refined"][0]["floor"]
    for rail in ("hi", "lo"):
        assert h["nodeset"][rail]["vx"] == pytest.approx(want, abs=1e-9)


@pytest.mark.ngspice
def test_standin_hold_rows(standin):
    """At CLK = 0 V (the level before both edges) one zero, refined by op to within the residual
    above over the slope (4.4e-13 A / 1e-4 A/V = 4.4e-9 V, bound 1e-8 V), |Ix| below the floor, and
    the nodeset ops from both rails on it."""
    _, m, _ = standin
    for edge, want in (("rise", VDD), ("fall", 0.0)):
        h = m["hold"][edge]
        assert h["vclk"] == 0.0 and len(h["refined"]) == 1 and len(h["coarse"]) == 1
        r = h["refined"][0]
        print(f"stand-in {edge}: zero at {r['vx']:.12f} V, |Ix| {abs(r['ix']):.3e} A, floor {r['floor']:.3e} A")
        assert r["vx"] == pytest.approx(want, abs=1e-8) and r["kind"] == "stable"
        assert abs(r["ix"]) <= r["floor"]
        for rail in ("hi", "lo"):
            assert h["nodeset"][rail]["vx"] == pytest.approx(want, abs=1e-8)


@pytest.mark.ngspice
def test_standin_rail_points(standin):
    _, m, _ = standin
    rp = m["f2_rail_points"]
    # F2 = 0 where x + out = VDD (K2 x out aside): the corners (0, VDD) and (VDD, 0)
    assert abs(rp["x_low_out_vdd"]["iout"]) < 1e-9 and abs(rp["x_high_out_0"]["iout"]) < 1e-9
    assert rp["x_low_out_vdd"]["row_zeros"][0]["v"] == pytest.approx(VDD, abs=1e-6)
    assert rp["x_high_out_0"]["row_zeros"][0]["v"] == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------------------------------------
# With ngspice: jobs that must fail

def _spec(tmp_path):
    csm = dc.csm_netlist(STANDIN, DFXTP.name, DFXTP.x, tmp_path / "netlists" / f"{DFXTP.name}.csm.spice")
    return dc.job(csm_setup(DFXTP, csm, CASES / "no_models.lib"), csm, tag="csm_bad")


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
    spec = _spec(tmp_path)
    deck = spec.deck
    if damage == "truncated":            # the outer sweep of F1 (rise) stops at 1.9 V, not 2.0 V
        deck, n = re.subn(r"^(dc vxs_r \S+ \S+ \S+ vclk_r \S+) 2 ", r"\1 1.9 ", deck, flags=re.M)
    elif damage == "missing":
        deck, n = re.subn(r"^wrdata f2\.dat .*$", "", deck, flags=re.M)
    elif damage == "garbled":            # ngspice's shell appends a line that is not numbers
        deck, n = re.subn(r"^(wrdata f2\.dat .*)$", r"\1\nshell echo 1.0 garbled >> f2.dat", deck, flags=re.M)
    else:                                # ngspice's echo, redirected by ngspice, appends it
        deck, n = re.subn(r"^(wrdata f2\.dat .*)$", r"\1\necho 1.0 garbled >> f2.dat", deck, flags=re.M)
    assert n == 1
    bad = c2q.JobSpec(spec.name, deck, spec.expects, spec.measure, spec.points)
    with pytest.raises(BuildError, match=says):
        run_all([bad], tmp_path, jobs=1)
    assert not list((tmp_path / "cache").glob("*/measures.json"))


# ---------------------------------------------------------------------------------------------
# With ngspice: the extracted cells at tt, 27 C, 1.80 V

@pytest.fixture(scope="module")
def dfxtp(tmp_path_factory):
    return csm_run(tmp_path_factory, "dfxtp_1")


@pytest.fixture(scope="module")
def dlclkp(tmp_path_factory):
    return csm_run(tmp_path_factory, "dlclkp_2")


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_dfxtp_three_zeros_at_clk_low(dfxtp, edge):
    """The slave latch holds x at CLK low: Ix(0, .) has three zeros (stable, metastable, stable),
    each refined zero's |Ix| below abstol + reltol * I (I: the instance's supply current there),
    and the nodeset ops from each rail land on the outer two within 1 mV."""
    _, m, out = dfxtp
    h = m["hold"][edge]
    assert h["vclk"] == 0.0
    ref = h["refined"]
    for r in ref:
        print(f"dfxtp_1 {edge} CLK = 0 V: zero Vx = {r['vx']:.9f} V ({r['kind']}), |Ix| = {abs(r['ix']):.3e} A, "
              f"floor = {r['floor']:.3e} A (I = {r['i_supply']:.3e} A), table {r['coarse_vx']:.6f} V, "
              f"fine sweep {r['fine_vx']:.6f} V")
    assert [r["kind"] for r in ref] == ["stable", "metastable", "stable"]
    assert len(h["coarse"]) == 3 and len(h["fine"]) == 3
    assert all(abs(r["ix"]) <= r["floor"] for r in ref)
    assert 0.0 <= ref[0]["vx"] < 0.01 and 0.5 < ref[1]["vx"] < 1.3 and VDD - 0.01 < ref[2]["vx"] <= VDD
    ns = h["nodeset"]
    print(f"dfxtp_1 {edge}: nodeset hi -> {ns['hi']['vx']:.9f} V, lo -> {ns['lo']['vx']:.9f} V "
          f"(cpu {out.cpu_s:.1f} s, hit {out.hit})")
    assert abs(ns["hi"]["vx"] - ref[2]["vx"]) <= 1e-3
    assert abs(ns["lo"]["vx"] - ref[0]["vx"]) <= 1e-3


@pytest.mark.ngspice
def test_dfxtp_transfer_and_master_state(dfxtp):
    """Three zeros per F1 row while the latch holds, one once CLK has switched; at CLK high every
    row drives x to the captured D (no row lost to the master's other state, the nodesets' job)."""
    _, m, _ = dfxtp
    g = np.array(m["grid_v"])
    i_vdd, i_0 = int(np.argmin(np.abs(g - VDD))), int(np.argmin(np.abs(g)))
    for edge in ("rise", "fall"):
        counts = [len(r) for r in m["f1_zeros"][edge]]
        first_one = counts.index(1)
        print(f"dfxtp_1 {edge}: 3 zeros up to VCLK = {g[first_one - 1]:.3f} V, 1 from {g[first_one]:.3f} V")
        assert set(counts[:first_one]) == {3} and set(counts[first_one:]) == {1}
        f1 = np.array(m["f1"][edge])
        high = g >= 1.0
        if edge == "rise":      # D = 1: x pulled low
            assert np.all(f1[high, i_vdd] < -200e-6)
        else:                   # D = 0: x pulled high
            assert np.all(f1[high, i_0] > 100e-6)


@pytest.mark.ngspice
def test_dfxtp_f2_rail_points(dfxtp):
    _, m, _ = dfxtp
    rp = m["f2_rail_points"]
    for name, want in (("x_low_out_vdd", VDD), ("x_high_out_0", 0.0)):
        print(f"dfxtp_1 F2 {name}: Iout = {rp[name]['iout']:.3e} A, zero of the row at "
              f"{rp[name]['row_zeros'][0]['v']:.9f} V")
        assert len(rp[name]["row_zeros"]) == 1
        assert rp[name]["row_zeros"][0]["v"] == pytest.approx(want, abs=1e-3)


@pytest.mark.ngspice
def test_dlclkp_one_zero_per_row(dlclkp):
    """The NAND drives x with no feedback: one zero per F1 row; CLK low holds x high (rise edge
    starts there), CLK high x low (fall edge starts there); one sweep serves both edges."""
    _, m, out = dlclkp
    assert m["f1_id"] == {"rise": "f1_r", "fall": "f1_r"}
    assert all(len(r) == 1 for r in m["f1_zeros"]["rise"])
    for edge, want in (("rise", VDD), ("fall", 0.0)):
        h = m["hold"][edge]
        (r,) = h["refined"]
        print(f"dlclkp_2 {edge}: CLK = {h['vclk']:g} V, zero Vx = {r['vx']:.9f} V, |Ix| = {abs(r['ix']):.3e} A, "
              f"floor {r['floor']:.3e} A (cpu {out.cpu_s:.1f} s, hit {out.hit})")
        assert r["vx"] == pytest.approx(want, abs=1e-3) and abs(r["ix"]) <= r["floor"]
        for rail in ("hi", "lo"):
            assert h["nodeset"][rail]["vx"] == pytest.approx(r["vx"], abs=1e-3)


@pytest.mark.ngspice
def test_result_shapes(dfxtp):
    _, m, _ = dfxtp
    r = dc.result(m)
    assert r["grid_v"].shape == (89,) and r["grid_f2_v"].shape == (45,)
    assert r["f1"]["rise"].shape == (89, 89) and r["f1"]["fall"].shape == (89, 89)
    assert r["f2"].shape == (45, 45)
    assert len(r["transfer"]["rise"]) == 89 and len(r["f2_zeros"]) == 45
    assert set(r["caps"]["rise"]) == set(charge.CAPS)
