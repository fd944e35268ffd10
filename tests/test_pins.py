"""Input pin capacitance tests"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from escarp import build, jobspec, kit, netlist
from escarp.cells import load
from escarp.jobs import run_all
from escarp.measure import FALL, RISE, MeasureError, Thresholds, ramp_full_time
from escarp.nldm import clock_to_q, pins

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
DLCLKP = load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
VDD = 1.8

# Skew derate and slew thresholds, so that a ramp of the wrong edge has the wrong length
THR = Thresholds(50, 50, 50, 50, 10, 30, 90, 70, 0.5, 0.0, VDD)


def setup(cell, netlist_path: Path, models: Path, thresholds: Thresholds = THR) -> jobspec.Setup:
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    return jobspec.Setup(cell, cell.arcs[0], ports, netlist_path, models, "tt", 27.0, VDD, 1e-3, "trap",
                         10e-12, thresholds)


def write_dat(path: Path, columns: dict[str, list]) -> Path:
    names = list(columns)
    rows = zip(*[columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))
    return path


class StubHeader:
    default_max_transition = 1.5
    time_unit_s = 1e-9


# Choose side states and slew

@pytest.mark.parametrize("cell, pin, side", [
    (DFXTP, "CLK", {"D": 1}),          # the first arc's rise.state
    (DFXTP, "D", {"CLK": 0}),          # related pin before its rising edge
    (DLCLKP, "CLK", {"GATE": 1}),
    (DLCLKP, "GATE", {"CLK": 0}),
])
def test_cap_side(cell, pin, side):
    assert pins.cap_side(cell, pin) == side


def test_cap_side_from_the_cell_file():
    cell = replace(DLCLKP, pins=[{**pin, "side_state": {"GATE": 0}} if pin["name"] == "CLK" else pin
                                 for pin in DLCLKP.pins])
    assert pins.cap_side(cell, "CLK") == {"GATE": 0}


def test_cap_slew_is_the_axis_middle():
    slews, _ = clock_to_q.axes(DFXTP, StubHeader)
    assert pins.cap_slew(DFXTP, StubHeader) == slews[3] == pytest.approx((5e-12 * 1.5e-9) ** 0.5, rel=1e-6, abs=0)


def _pwl(deck: str, name: str):
    match = re.search(rf"^V{name} {name} 0 pwl\(([^()]*)\)$", deck, re.M)
    assert match, f"no source V{name}"
    numbers = [float(x) for x in match[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_cap_stimulus_ramps():
    """Each window holds its own pin's ramp of the 0-100 % time of its slew, flat elsewhere"""
    job_setup = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    slews = [20e-12, 300e-12]
    spec = pins.cap_job(job_setup, slews)
    toggles = spec.measure.keywords["toggles"]
    assert [toggle["pin"] for toggle in toggles] == ["CLK", "D"]

    # Ramp every window
    for toggle in toggles:
        source = f"{toggle['pin'].lower()}_{toggle['tag']}"
        assert f"Bqin_{toggle['tag']} qin_{toggle['tag']} 0 I = time > 0 ? i(v{source}) : 0" in spec.deck
        t, v = _pwl(spec.deck, source)
        assert [(window["edge"], window["slew"]) for window in toggle["windows"]] == [
            ("rise", 20e-12), ("fall", 20e-12), ("rise", 300e-12), ("fall", 300e-12)]
        for window in toggle["windows"]:
            direction = RISE if window["edge"] == "rise" else FALL
            assert (window["ramp1"] - window["ramp0"]
                    == pytest.approx(ramp_full_time(window["slew"], direction, THR), rel=1e-9, abs=0))
            lo, hi = (0.0, VDD) if direction == RISE else (VDD, 0.0)
            assert np.interp([window["t0"], window["ramp0"]], t, v) == pytest.approx([lo, lo], abs=1e-9)
            assert np.interp([window["ramp1"], window["t1"]], t, v) == pytest.approx([hi, hi], abs=1e-9)

            # Run straight between ramp0 and ramp1 and flat around it. off_dyadic may add collinear points.
            times = np.linspace(window["ramp0"], window["ramp1"], 101)
            assert np.interp(times, t, v) == pytest.approx(np.linspace(lo, hi, 101), abs=1e-6)
            assert np.ptp(np.interp(np.linspace(window["t0"], window["ramp0"], 50), t, v)) < 1e-6
            assert np.ptp(np.interp(np.linspace(window["ramp1"], window["t1"], 50), t, v)) < 1e-6

    # Hold side pins still
    for toggle, other in zip(toggles, ("D", "CLK")):
        t, v = _pwl(spec.deck, f"{other.lower()}_{toggle['tag']}")
        for window in toggle["windows"]:
            assert np.ptp(np.interp(np.linspace(window["t0"], window["t1"], 200), t, v)) == 0


def test_cap_job_refuses_unsorted_slews():
    job_setup = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    with pytest.raises(ValueError):
        pins.cap_job(job_setup, [300e-12, 20e-12])


# Measure charge on written files

SETTLE = pins.CAP_SETTLE_S


def charge_files(tmp_path: Path, q_fc: float, tail_fc: float, edge: str = "rise"):
    """One window whose integrator steps by q_fc - tail_fc in the ramp and by tail_fc in the last
    quarter of the settle time"""
    t0, r0, r1 = 0.05e-9, 0.1e-9, 0.2e-9
    t1 = r1 + SETTLE
    last_quarter = t1 - SETTLE / 4
    t = [0.0, t0, r0, r1, last_quarter, t1, t1 + 1e-9]
    q = [0, 0, 0, q_fc - tail_fc, q_fc - tail_fc, q_fc, q_fc]
    write_dat(tmp_path / "q0.dat", {"time": t, "v(qin_p0)": q, "v(d_p0)": [0] * 7})
    window = {"edge": edge, "slew": 50e-12, "t0": t0, "t1": t1, "ramp0": r0, "ramp1": r1,
              "state_before": "A", "state_after": "B"}
    return [{"tag": "p0", "pin": "D", "windows": [window], "state": "A"}]


def measure_q(tmp_path, toggles):
    return pins.measure_charge(tmp_path, toggles=toggles, vdd=VDD, settle=SETTLE)


def test_measure_charge(tmp_path):
    got = measure_q(tmp_path, charge_files(tmp_path, 4.5, 0.0))
    (window,) = got["D"]["windows"]
    assert window["charge_c"] == pytest.approx(4.5e-15, rel=1e-6, abs=0)
    assert window["cap_f"] == pytest.approx(2.5e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge, q, ok", [
    ("rise", 1e-6, True), ("rise", -1e-6, False), ("fall", -1e-6, True), ("fall", 1e-6, False)])
def test_charge_sign_limit(tmp_path, edge, q, ok):
    """A rise delivers charge into the pin and a fall takes it out, so a swapped edge fails"""
    toggles = charge_files(tmp_path, q, 0.0, edge)
    if ok:
        measure_q(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="wrong sign"):
            measure_q(tmp_path, toggles)


@pytest.mark.parametrize("share, ok", [(0.00499, True), (0.00501, False)])
def test_charge_tail_limit(tmp_path, share, ok):
    """The settle time's last quarter may carry at most 0.5 % of the window's charge"""
    assert pins.CAP_TAIL_PCT == 0.5
    toggles = charge_files(tmp_path, 4.5, share * 4.5)
    if ok:
        measure_q(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure_q(tmp_path, toggles)


def test_measure_charge_missing_or_garbled(tmp_path):
    toggles = charge_files(tmp_path, 4.5, 0.0)
    path = tmp_path / "q0.dat"
    text = path.read_text()

    # Rename the integrator
    path.write_text(text.replace("v(qin_p0)", "v(qin_p1)"))
    with pytest.raises(MeasureError, match="not in header"):
        measure_q(tmp_path, toggles)

    # Shorten a row
    path.write_text(text.splitlines()[0] + "\n0.0 1.0\n")
    with pytest.raises(MeasureError, match="fields"):
        measure_q(tmp_path, toggles)

    # Garble a number
    path.write_text(text.replace("4.500000000000e+00", "4.5e+0q", 1))
    with pytest.raises(MeasureError, match="not numeric"):
        measure_q(tmp_path, toggles)

    # Remove the file
    path.unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_q(tmp_path, toggles)


def test_measure_charge_window_outside_run(tmp_path):
    toggles = charge_files(tmp_path, 4.5, 0.0)
    toggles[0]["windows"][0]["t1"] = 1.0
    with pytest.raises(MeasureError, match="outside the run"):
        measure_q(tmp_path, toggles)


def _rec(edge, slew, cap):
    return {"edge": edge, "slew": slew, "cap_f": cap}


def test_capacitances_mean_and_slew():
    measures = {"D": {"state": "A", "windows": [_rec("rise", 1e-11, 2e-15), _rec("fall", 1e-11, 3e-15),
                                                _rec("rise", 2e-11, 4e-15), _rec("fall", 2e-11, 4e-15)]}}
    got = pins.capacitances(measures, 1e-11)["D"]
    assert (got["rise_capacitance"], got["fall_capacitance"]) == (2e-15, 3e-15)
    assert got["capacitance"] == pytest.approx(2.5e-15, rel=1e-6, abs=0)

    # Refuse unnamed or missing slews
    with pytest.raises(MeasureError, match="name the one"):
        pins.capacitances(measures)
    with pytest.raises(MeasureError, match="no window"):
        pins.capacitances(measures, 3e-11)

    # Refuse a window missing
    measures["D"]["windows"] = measures["D"]["windows"][:1]
    with pytest.raises(MeasureError, match="0 fall windows"):
        pins.capacitances(measures)


# Measure on ngspice runs

@pytest.mark.ngspice
def test_linear_capacitors_against_their_sum(tmp_path):
    """Linear capacitors in place of the cell measure as their sum within 0.5 % on both edges"""
    # Expect D at 2.000 + 0.500 fF (VGND, VPWR) and CLK at 1.000 fF, so half or twice the charge misses
    job_setup = setup(DFXTP, CASES / "linear_cap_dfxtp_1.spice", CASES / "no_models.lib")
    slew = 86.6e-12
    (outcome,) = run_all([pins.cap_job(job_setup, [slew])], tmp_path, jobs=1)
    got = pins.capacitances(outcome.measures)
    d_pin = got["D"]
    print(f"linear: D rise {d_pin['rise_capacitance'] * 1e15:.5f} fF, fall {d_pin['fall_capacitance'] * 1e15:.5f} fF; "
          f"CLK {got['CLK']['capacitance'] * 1e15:.5f} fF")
    for edge in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert got["D"][edge] == pytest.approx(2.500e-15, rel=0.005, abs=0)
        assert got["CLK"][edge] == pytest.approx(1.000e-15, rel=0.005, abs=0)


@pytest.mark.ngspice
def test_dfxtp_d_capacitance_at_two_slews(tmp_path):
    """The extracted dfxtp_1's D at the stated slew (the axis middle) is within 1 % of the slowest"""
    # Expect no dependence on the ramp, as the charge is that of a full swing
    net = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    assert net.is_file(), f"{net} missing: run `escarp build` first"
    header = kit.header_for(DFXTP.kit, "tt", VDD, 27.0)
    job_setup = setup(DFXTP, net, build.models_path(), Thresholds.from_header(header, VDD))
    slews, _ = clock_to_q.axes(DFXTP, header)
    mid = pins.cap_slew(DFXTP, header)
    (outcome,) = run_all([pins.cap_job(job_setup, [mid, slews[-1]], pins=["D"])], tmp_path, jobs=1)
    at_mid = pins.capacitances(outcome.measures, mid)["D"]
    at_slowest = pins.capacitances(outcome.measures, slews[-1])["D"]
    for kind in ("rise_capacitance", "fall_capacitance"):
        print(f"dfxtp_1 D {kind}: {at_mid[kind] * 1e15:.4f} fF at {mid * 1e12:.4g} ps, "
              f"{at_slowest[kind] * 1e15:.4f} fF at {slews[-1] * 1e12:.4g} ps "
              f"({100 * (at_mid[kind] / at_slowest[kind] - 1):+.3f} %)")
        assert at_mid[kind] == pytest.approx(at_slowest[kind], rel=0.01, abs=0)
