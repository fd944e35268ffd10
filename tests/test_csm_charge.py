"""escarp.csm.charge: Cin, Cm1, Cx, Cm2, Cout from the held-node charges of the CSM job.

Without ngspice: the levels of each output edge, the timeline (every node ramps in turn, the others
held at their level after the edge), the capacitances from hand-made charges (a swapped sign or a
factor of 2 in the formulas is caught), the tail check on a written run whose static current is
not the table's, and the rise/fall comparison.
With ngspice (marked): the stand-in of B-sources and linear capacitors
(tests/cases/csm_standin_dfxtp_1.spice) gives every capacitance within 1%, rise and fall, both ramp
directions and two ramp lengths; the extracted dfxtp_1 and dlclkp_2 at tt, 27 C, 1.80 V (the jobs
of tests/test_csm_dc.py, found in the session's cache) are printed with their rise/fall comparison.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from escarp.csm import charge
from escarp.measure import MeasureError
from escarp.nldm.testbench import Q_SCALE

from test_csm_dc import CAPS_F, STANDIN, VDD, csm_run

LV = {"rise": charge.levels("rise", "rise", VDD), "fall": charge.levels("rise", "fall", VDD)}


# ---------------------------------------------------------------------------------------------
# Levels and timeline

def test_levels():
    r, f = LV["rise"], LV["fall"]
    assert (r.clk, r.x, r.out) == ((0.0, VDD), (VDD, 0.0), (0.0, VDD))
    assert (f.clk, f.x, f.out) == ((0.0, VDD), (0.0, VDD), (VDD, 0.0))
    g = charge.levels("fall", "fall", VDD)       # dlclkp_2's GCLK fall follows a CLK fall
    assert (g.clk, g.x, g.out) == ((VDD, 0.0), (0.0, VDD), (VDD, 0.0))


def _level_at(pts, t):
    ts, vs = zip(*pts)
    return float(np.interp(t, ts, vs))


def test_timeline_ramps_one_node_and_holds_the_others_after_the_edge():
    lv = {"rise": LV["rise"], "fall": charge.levels("fall", "fall", VDD)}
    pts, windows, end = charge.timeline(lv)
    assert len(windows) == 2 * 6                     # per edge: clk, x, out, each both ways
    for w in windows:
        l = lv[w["edge"]]
        mid = (w["ramp0"] + w["ramp1"]) / 2
        for k in charge.NODES:
            p = pts[w["edge"]][k]
            if k == w["node"]:
                assert _level_at(p, w["ramp0"]) == w["v0"] and _level_at(p, w["ramp1"]) == w["v1"]
                a, b = l.of(k)
                assert (w["v0"], w["v1"]) == ((a, b) if w["sense"] == "edge" else (b, a))
            else:
                held = l.of(k)[1]
                assert _level_at(p, w["t0"]) == held and _level_at(p, mid) == held and _level_at(p, w["t1"]) == held
    for e, l in lv.items():                          # the run ends in the state after the edge
        for k in charge.NODES:
            assert pts[e][k][-1][1] == l.of(k)[1] and pts[e][k][-1][0] < end
        assert pts[e]["clk"][0] == (0.0, 0.0)          # starts with CLK low (one initial op)


# ---------------------------------------------------------------------------------------------
# The formulas, from hand-made charges

def _charges(c: dict, swing: dict) -> dict:
    """Qc of each source in each window for the model's capacitors (module docstring of charge)."""
    cin, cm1, cx, cm2, cout = (c[k] for k in charge.CAPS)
    qc = {"clk": {"clk": (cin + cm1) * swing["clk"], "x": -cm1 * swing["clk"], "out": 0.0},
          "x": {"clk": -cm1 * swing["x"], "x": (cx + cm1 + cm2) * swing["x"], "out": -cm2 * swing["x"]},
          "out": {"clk": 0.0, "x": -cm2 * swing["out"], "out": (cout + cm2) * swing["out"]}}
    return {n: {k: {"window": {"qc_c": qc[n][k]}} for k in charge.NODES} for n in charge.NODES}


SWINGS = [{"clk": VDD, "x": -VDD, "out": VDD}, {"clk": -VDD, "x": VDD, "out": -VDD}]


@pytest.mark.xfail(strict=True, reason=(
    "a defect of the test, not of caps_of: pytest.approx keeps its default abs = 1e-12 even when rel "
    "is given, so on fF values `1e-15 != approx(5e-16, rel=0.01)` is False and the doubled Cm2 looks "
    "unchanged; test_caps_of_hand_charges_abs0 holds the same content with abs=0"))
@pytest.mark.parametrize("swing", SWINGS)
def test_caps_of_hand_charges(swing):
    got = charge.caps_of(_charges(CAPS_F, swing), swing)
    for k in charge.CAPS:
        assert got[k] == pytest.approx(CAPS_F[k], rel=1e-12)
    assert got["cm1_from_x_ramp"] == pytest.approx(CAPS_F["cm1"]) and got["cm2_from_out_ramp"] == pytest.approx(CAPS_F["cm2"])
    doubled = charge.caps_of(_charges({**CAPS_F, "cm2": 2 * CAPS_F["cm2"]}, swing), swing)
    assert doubled["cx"] == pytest.approx(CAPS_F["cx"]) and doubled["cm2"] != pytest.approx(CAPS_F["cm2"], rel=0.01)


@pytest.mark.parametrize("swing", SWINGS)
def test_caps_of_hand_charges_abs0(swing):
    got = charge.caps_of(_charges(CAPS_F, swing), swing)
    for k in charge.CAPS:
        assert got[k] == pytest.approx(CAPS_F[k], rel=1e-12, abs=0)
    assert got["cm1_from_x_ramp"] == pytest.approx(CAPS_F["cm1"], rel=1e-12, abs=0)
    assert got["cm2_from_out_ramp"] == pytest.approx(CAPS_F["cm2"], rel=1e-12, abs=0)
    # Cm2 doubled: Cm2 comes out doubled, Cx (net of Cm1 and Cm2) unchanged, Cout (net of Cm2) unchanged
    doubled = charge.caps_of(_charges({**CAPS_F, "cm2": 2 * CAPS_F["cm2"]}, swing), swing)
    assert doubled["cm2"] == pytest.approx(2 * CAPS_F["cm2"], rel=1e-12, abs=0)
    assert doubled["cx"] == pytest.approx(CAPS_F["cx"], rel=1e-12, abs=0)
    assert doubled["cout"] == pytest.approx(CAPS_F["cout"], rel=1e-12, abs=0)
    # a charge of the wrong sign in x's source while CLK ramps: Cm1 and Cin change
    flipped = _charges(CAPS_F, swing)
    flipped["clk"]["x"]["window"]["qc_c"] *= -1
    bad = charge.caps_of(flipped, swing)
    assert bad["cm1"] == pytest.approx(-CAPS_F["cm1"], rel=1e-12, abs=0)
    assert bad["cin"] != pytest.approx(CAPS_F["cin"], rel=0.01, abs=0)


def test_differ():
    assert charge.differ(1.0e-15, 1.09e-15)["apart"] is False
    assert charge.differ(1.0e-15, 1.12e-15)["apart"] is True
    assert charge.differ(0.0, 0.0) == {"diff_f": 0.0, "pct": 0.0, "apart": False}


def _written_run(path: Path, extra_a: float) -> tuple[list, dict]:
    """A tr.dat for one edge (tag r) of linear capacitors, with a constant extra current into x's
    source that no table knows: the x windows' tails then carry it."""
    lv = {"rise": LV["rise"]}
    pts, windows, end = charge.timeline(lv)
    t = np.linspace(0.0, end, 40001)
    v = {k: np.interp(t, *zip(*pts["rise"][k])) for k in charge.NODES}
    c = CAPS_F
    # charge each source delivers into its node, with the model's capacitors
    q = {"clk": (c["cin"] + c["cm1"]) * v["clk"] - c["cm1"] * v["x"],
         "x": (c["cx"] + c["cm1"] + c["cm2"]) * v["x"] - c["cm1"] * v["clk"] - c["cm2"] * v["out"] + extra_a * t,
         "out": (c["cout"] + c["cm2"]) * v["out"] - c["cm2"] * v["x"]}
    cols = {"time": t}
    for k in charge.NODES:
        cols[f"v({charge.node(k, 'r')})"] = v[k]
    for k in charge.NODES:
        cols[f"v({charge.integrator_node(k, 'r')})"] = (q[k] - q[k][0]) / Q_SCALE
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in r) for r in rows) + "\n")
    return windows, {"rise": "r"}


def _zero(a, b):
    return np.zeros(np.broadcast(a, b).shape)


def test_capacitances_from_a_written_run(tmp_path):
    windows, tags = _written_run(tmp_path / "tr.dat", 0.0)
    got = charge.capacitances(tmp_path, "tr", windows, {"rise": _zero}, _zero, tags)
    for sense in ("edge", "reverse"):
        for k in charge.CAPS:
            assert got["rise"][sense][k] == pytest.approx(CAPS_F[k], rel=1e-6, abs=0)


def test_capacitances_refuse_a_static_current_the_table_lacks(tmp_path):
    """1 uA more into x than the table says: 150 ps x 1 uA = 0.15 fC in an x window's tail."""
    windows, tags = _written_run(tmp_path / "tr.dat", 1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        charge.capacitances(tmp_path, "tr", windows, {"rise": _zero}, _zero, tags)


# ---------------------------------------------------------------------------------------------
# With ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("ramp_ps", [40, 100])
def test_standin_capacitances_within_1pct(tmp_path_factory, ramp_ps):
    """Every capacitance of the stand-in within 1% of its capacitor, both output edges, both ramp
    directions, two ramp lengths; the second estimates of Cm1 and Cm2 too, and no CLK-out term."""
    _, m, _ = csm_run(tmp_path_factory, "dfxtp_1", STANDIN, ramp_s=ramp_ps * 1e-12,
                      tag=f"csm_standin_{ramp_ps}ps")
    for edge in ("rise", "fall"):
        for sense in ("edge", "reverse"):
            got = m["caps"][edge][sense]
            print(f"stand-in {ramp_ps} ps {edge} {sense}: " +
                  ", ".join(f"{k} {got[k] * 1e15:.4f} fF" for k in charge.CAPS))
            for k in charge.CAPS:
                assert got[k] == pytest.approx(CAPS_F[k], rel=0.01, abs=0), (edge, sense, k)
            assert got["cm1_from_x_ramp"] == pytest.approx(CAPS_F["cm1"], rel=0.01, abs=0)
            assert got["cm2_from_out_ramp"] == pytest.approx(CAPS_F["cm2"], rel=0.01, abs=0)
            assert abs(got["c_clk_out"]) < 0.001e-15
    assert not any(d["apart"] for d in m["caps"]["differ"].values())


@pytest.mark.ngspice
@pytest.mark.parametrize("short", ["dfxtp_1", "dlclkp_2"])
def test_extracted_capacitances(tmp_path_factory, short):
    """Printed for the report; held to what must hold for any cell: Cin, Cx and Cout positive, and
    Cin within the range of an input pin of these cells (0.5 .. 5 fF)."""
    _, m, out = csm_run(tmp_path_factory, short)
    for edge in ("rise", "fall"):
        for sense in ("edge", "reverse"):
            c = m["caps"][edge][sense]
            print(f"{short} {edge} {sense}: " + ", ".join(f"{k} {c[k] * 1e15:.4f} fF" for k in charge.CAPS)
                  + f"; Cm1 from the x ramp {c['cm1_from_x_ramp'] * 1e15:.4f} fF, Cm2 from the out ramp "
                  f"{c['cm2_from_out_ramp'] * 1e15:.4f} fF, CLK-out {c['c_clk_out'] * 1e15:.4f} fF")
        c = m["caps"][edge]["edge"]
        assert c["cin"] > 0 and c["cx"] > 0 and c["cout"] > 0
        assert 0.5e-15 < c["cin"] < 5e-15
    for k, d in m["caps"]["differ"].items():
        print(f"{short} {k}: rise - fall {d['diff_f'] * 1e15:+.4f} fF ({d['pct']:.1f}%), "
              f"{'kept apart' if d['apart'] else 'within 10%'}")
    print(f"{short}: cpu {out.cpu_s:.1f} s, hit {out.hit}")
