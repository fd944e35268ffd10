"""CSM capacitance extraction tests"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from escarp.csm import charge
from escarp.measure import MeasureError
from escarp.nldm.testbench import Q_SCALE

from test_csm_dc import CAPS_F, STANDIN, VDD, csm_run

LEVELS = {"rise": charge.levels("rise", "rise", VDD), "fall": charge.levels("rise", "fall", VDD)}


# Check levels and timeline

def test_levels():
    rise, fall = LEVELS["rise"], LEVELS["fall"]
    assert (rise.clk, rise.x, rise.out) == ((0.0, VDD), (VDD, 0.0), (0.0, VDD))
    assert (fall.clk, fall.x, fall.out) == ((0.0, VDD), (0.0, VDD), (VDD, 0.0))
    gclk_fall = charge.levels("fall", "fall", VDD)       # dlclkp_2's GCLK fall follows a CLK fall
    assert (gclk_fall.clk, gclk_fall.x, gclk_fall.out) == ((VDD, 0.0), (0.0, VDD), (VDD, 0.0))


def _level_at(points, t):
    ts, vs = zip(*points)
    return float(np.interp(t, ts, vs))


def test_timeline_ramps_one_node_and_holds_the_others_after_the_edge():
    levels = {"rise": LEVELS["rise"], "fall": charge.levels("fall", "fall", VDD)}
    points, windows, end = charge.timeline(levels)
    assert len(windows) == 2 * 6                     # clk, x and out each way, per edge

    # Ramp one node a window
    for window in windows:
        level = levels[window["edge"]]
        mid = (window["ramp0"] + window["ramp1"]) / 2
        for node in charge.NODES:
            p = points[window["edge"]][node]
            if node == window["node"]:
                assert _level_at(p, window["ramp0"]) == window["v0"] and _level_at(p, window["ramp1"]) == window["v1"]
                a, b = level.of(node)
                assert (window["v0"], window["v1"]) == ((a, b) if window["sense"] == "edge" else (b, a))
            else:
                held = level.of(node)[1]
                assert (_level_at(p, window["t0"]) == held and _level_at(p, mid) == held
                        and _level_at(p, window["t1"]) == held)

    # End in the post-edge state
    for edge, level in levels.items():
        for node in charge.NODES:
            assert points[edge][node][-1][1] == level.of(node)[1] and points[edge][node][-1][0] < end
        assert points[edge]["clk"][0] == (0.0, 0.0)          # CLK low for one initial op


# Check formulas on hand charges

def _charges(caps: dict, swing: dict) -> dict:
    """Qc of each source in each window for the model's capacitors (module docstring of charge)"""
    cin, cm1, cx, cm2, cout = (caps[name] for name in charge.CAPS)
    qc = {"clk": {"clk": (cin + cm1) * swing["clk"], "x": -cm1 * swing["clk"], "out": 0.0},
          "x": {"clk": -cm1 * swing["x"], "x": (cx + cm1 + cm2) * swing["x"], "out": -cm2 * swing["x"]},
          "out": {"clk": 0.0, "x": -cm2 * swing["out"], "out": (cout + cm2) * swing["out"]}}
    return {ramped: {node: {"window": {"qc_c": qc[ramped][node]}} for node in charge.NODES}
            for ramped in charge.NODES}


SWINGS = [{"clk": VDD, "x": -VDD, "out": VDD}, {"clk": -VDD, "x": VDD, "out": -VDD}]


@pytest.mark.xfail(strict=True, reason=(
    "a defect of the test, not of caps_of: pytest.approx keeps its default abs = 1e-12 even when rel "
    "is given, so on fF values `1e-15 != approx(5e-16, rel=0.01)` is False and the doubled Cm2 looks "
    "unchanged; test_caps_of_hand_charges_abs0 holds the same content with abs=0"))
@pytest.mark.parametrize("swing", SWINGS)
def test_caps_of_hand_charges(swing):
    got = charge.caps_of(_charges(CAPS_F, swing), swing)
    for name in charge.CAPS:
        assert got[name] == pytest.approx(CAPS_F[name], rel=1e-12)
    assert (got["cm1_from_x_ramp"] == pytest.approx(CAPS_F["cm1"])
            and got["cm2_from_out_ramp"] == pytest.approx(CAPS_F["cm2"]))
    doubled = charge.caps_of(_charges({**CAPS_F, "cm2": 2 * CAPS_F["cm2"]}, swing), swing)
    assert doubled["cx"] == pytest.approx(CAPS_F["cx"]) and doubled["cm2"] != pytest.approx(CAPS_F["cm2"], rel=0.01)


@pytest.mark.parametrize("swing", SWINGS)
def test_caps_of_hand_charges_abs0(swing):
    got = charge.caps_of(_charges(CAPS_F, swing), swing)
    for name in charge.CAPS:
        assert got[name] == pytest.approx(CAPS_F[name], rel=1e-12, abs=0)
    assert got["cm1_from_x_ramp"] == pytest.approx(CAPS_F["cm1"], rel=1e-12, abs=0)
    assert got["cm2_from_out_ramp"] == pytest.approx(CAPS_F["cm2"], rel=1e-12, abs=0)

    # Double Cm2. Cx (net of Cm1 and Cm2) and Cout (net of Cm2) must not move.
    doubled = charge.caps_of(_charges({**CAPS_F, "cm2": 2 * CAPS_F["cm2"]}, swing), swing)
    assert doubled["cm2"] == pytest.approx(2 * CAPS_F["cm2"], rel=1e-12, abs=0)
    assert doubled["cx"] == pytest.approx(CAPS_F["cx"], rel=1e-12, abs=0)
    assert doubled["cout"] == pytest.approx(CAPS_F["cout"], rel=1e-12, abs=0)

    # Flip x's charge sign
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
    source that no table knows, which the x windows' tails then carry"""
    levels = {"rise": LEVELS["rise"]}
    points, windows, end = charge.timeline(levels)
    t = np.linspace(0.0, end, 40001)
    v = {node: np.interp(t, *zip(*points["rise"][node])) for node in charge.NODES}

    # Sum each source's charge
    caps = CAPS_F
    q = {"clk": (caps["cin"] + caps["cm1"]) * v["clk"] - caps["cm1"] * v["x"],
         "x": (caps["cx"] + caps["cm1"] + caps["cm2"]) * v["x"] - caps["cm1"] * v["clk"] - caps["cm2"] * v["out"]
         + extra_a * t,
         "out": (caps["cout"] + caps["cm2"]) * v["out"] - caps["cm2"] * v["x"]}

    # Write voltages and integrators
    columns = {"time": t}
    for node in charge.NODES:
        columns[f"v({charge.node(node, 'r')})"] = v[node]
    for node in charge.NODES:
        columns[f"v({charge.integrator_node(node, 'r')})"] = (q[node] - q[node][0]) / Q_SCALE
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.15e}" for x in row) for row in rows) + "\n")
    return windows, {"rise": "r"}


def _zero(a, b):
    return np.zeros(np.broadcast(a, b).shape)


def test_capacitances_from_a_written_run(tmp_path):
    windows, tags = _written_run(tmp_path / "tr.dat", 0.0)
    got = charge.capacitances(tmp_path, "tr", windows, {"rise": _zero}, _zero, tags)
    for sense in ("edge", "reverse"):
        for name in charge.CAPS:
            assert got["rise"][sense][name] == pytest.approx(CAPS_F[name], rel=1e-6, abs=0)


def test_capacitances_refuse_a_static_current_the_table_lacks(tmp_path):
    """1 uA more into x than the table says leaves 150 ps x 1 uA = 0.15 fC in an x window's tail"""
    windows, tags = _written_run(tmp_path / "tr.dat", 1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        charge.capacitances(tmp_path, "tr", windows, {"rise": _zero}, _zero, tags)


# Extract on ngspice runs

@pytest.mark.ngspice
@pytest.mark.parametrize("ramp_ps", [40, 100])
def test_standin_capacitances_within_1pct(tmp_path_factory, ramp_ps):
    """Every capacitance of the stand-in lands within 1 % of its capacitor, with no CLK-out term"""
    # Run the linear stand-in
    _, measures, _ = csm_run(tmp_path_factory, "dfxtp_1", STANDIN, ramp_s=ramp_ps * 1e-12,
                             tag=f"csm_standin_{ramp_ps}ps")

    # Check every edge and estimate
    for edge in ("rise", "fall"):
        for sense in ("edge", "reverse"):
            got = measures["caps"][edge][sense]
            print(f"stand-in {ramp_ps} ps {edge} {sense}: " +
                  ", ".join(f"{name} {got[name] * 1e15:.4f} fF" for name in charge.CAPS))
            for name in charge.CAPS:
                assert got[name] == pytest.approx(CAPS_F[name], rel=0.01, abs=0), (edge, sense, name)
            assert got["cm1_from_x_ramp"] == pytest.approx(CAPS_F["cm1"], rel=0.01, abs=0)
            assert got["cm2_from_out_ramp"] == pytest.approx(CAPS_F["cm2"], rel=0.01, abs=0)
            assert abs(got["c_clk_out"]) < 0.001e-15
    assert not any(difference["apart"] for difference in measures["caps"]["differ"].values())


@pytest.mark.ngspice
@pytest.mark.parametrize("short", ["dfxtp_1", "dlclkp_2"])
def test_extracted_capacitances(tmp_path_factory, short):
    """Cin, Cx and Cout come out positive, with Cin in an input pin's range (0.5 to 5 fF)"""
    # Reuse the jobs of test_csm_dc.py from the session's cache (tt, 27 C, 1.80 V)
    _, measures, out = csm_run(tmp_path_factory, short)

    # Print figures for the report
    for edge in ("rise", "fall"):
        for sense in ("edge", "reverse"):
            caps = measures["caps"][edge][sense]
            print(f"{short} {edge} {sense}: " + ", ".join(f"{name} {caps[name] * 1e15:.4f} fF" for name in charge.CAPS)
                  + f"; Cm1 from the x ramp {caps['cm1_from_x_ramp'] * 1e15:.4f} fF, Cm2 from the out ramp "
                  f"{caps['cm2_from_out_ramp'] * 1e15:.4f} fF, CLK-out {caps['c_clk_out'] * 1e15:.4f} fF")
        caps = measures["caps"][edge]["edge"]
        assert caps["cin"] > 0 and caps["cx"] > 0 and caps["cout"] > 0
        assert 0.5e-15 < caps["cin"] < 5e-15
    for name, difference in measures["caps"]["differ"].items():
        print(f"{short} {name}: rise - fall {difference['diff_f'] * 1e15:+.4f} fF ({difference['pct']:.1f}%), "
              f"{'kept apart' if difference['apart'] else 'within 10%'}")
    print(f"{short}: cpu {out.cpu_s:.1f} s, hit {out.hit}")
