"""escarp.nldm.pins: input pin capacitance as charge over swing.

Without ngspice: side states, the slew, the stimulus (each measured ramp is the pin's own, 0 -> VDD in
a rise window and VDD -> 0 in a fall window, of the length the header's thresholds give), and
measure_charge on written .dat files, each limit just inside and just past.
With ngspice (marked): linear capacitors in place of the cell (tests/cases/linear_cap_dfxtp_1.spice)
against the sum of their values, and the extracted dfxtp_1's D at the stated slew against the slowest.
"""

from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from escarp import jobspec
from escarp import build, kit, netlist
from escarp.cells import load
from escarp.jobs import run_all
from escarp.measure import FALL, RISE, MeasureError, Thresholds, ramp_full_time
from escarp.nldm import clock_to_q as c2q
from escarp.nldm import pins

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
DLCLKP = load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
VDD = 1.8
# A derate of 0.5 and 10-90 % rise against 30-70 % fall: a ramp of the wrong edge has the wrong length.
THR = Thresholds(50, 50, 50, 50, 10, 30, 90, 70, 0.5, 0.0, VDD)


def setup(cell, netlist_path: Path, models: Path, thr: Thresholds = THR) -> jobspec.Setup:
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    return jobspec.Setup(cell, cell.arcs[0], ports, netlist_path, models, "tt", 27.0, VDD, 1e-3, "trap",
                     10e-12, thr)


def write_dat(path: Path, cols: dict[str, list]) -> Path:
    names = list(cols)
    rows = zip(*[cols[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in r) + "\n" for r in rows))
    return path


class StubHeader:
    default_max_transition = 1.5
    time_unit_s = 1e-9


# ---------------------------------------------------------------------------------------------
# Choices

@pytest.mark.parametrize("cell, pin, side", [
    (DFXTP, "CLK", {"D": 1}),          # the first arc's rise.state
    (DFXTP, "D", {"CLK": 0}),          # the arc's related pin before its rising edge
    (DLCLKP, "CLK", {"GATE": 1}),
    (DLCLKP, "GATE", {"CLK": 0}),
])
def test_cap_side(cell, pin, side):
    assert pins.cap_side(cell, pin) == side


def test_cap_side_from_the_cell_file():
    cell = replace(DLCLKP, pins=[{**p, "side_state": {"GATE": 0}} if p["name"] == "CLK" else p
                                 for p in DLCLKP.pins])
    assert pins.cap_side(cell, "CLK") == {"GATE": 0}


def test_cap_slew_is_the_axis_middle():
    slews, _ = c2q.axes(DFXTP, StubHeader)
    assert pins.cap_slew(DFXTP, StubHeader) == slews[3] == pytest.approx((5e-12 * 1.5e-9) ** 0.5)


def _pwl(deck: str, name: str):
    m = re.search(rf"^V{name} {name} 0 pwl\(([^()]*)\)$", deck, re.M)
    assert m, f"no source V{name}"
    nums = [float(x) for x in m[1].split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_cap_stimulus_ramps():
    """Each window holds its own pin's ramp, 0 -> VDD for a rise and VDD -> 0 for a fall, of the
    0-100 % time of its slew; the pin is flat elsewhere in the window; one integrator per pin."""
    s = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    slews = [20e-12, 300e-12]
    spec = pins.cap_job(s, slews)
    toggles = spec.measure.keywords["toggles"]
    assert [tg["pin"] for tg in toggles] == ["CLK", "D"]
    for tg in toggles:
        assert f"Bqin_{tg['tag']} qin_{tg['tag']} 0 I = time > 0 ? i(v{tg['pin'].lower()}_{tg['tag']}) : 0" in spec.deck
        t, v = _pwl(spec.deck, f"{tg['pin'].lower()}_{tg['tag']}")
        assert [(w["edge"], w["slew"]) for w in tg["windows"]] == [
            ("rise", 20e-12), ("fall", 20e-12), ("rise", 300e-12), ("fall", 300e-12)]
        for w in tg["windows"]:
            d = RISE if w["edge"] == "rise" else FALL
            assert w["ramp1"] - w["ramp0"] == pytest.approx(ramp_full_time(w["slew"], d, THR), rel=1e-9)
            lo, hi = (0.0, VDD) if d == RISE else (VDD, 0.0)
            assert np.interp([w["t0"], w["ramp0"]], t, v) == pytest.approx([lo, lo], abs=1e-9)
            assert np.interp([w["ramp1"], w["t1"]], t, v) == pytest.approx([hi, hi], abs=1e-9)
            # straight between ramp0 and ramp1 (off_dyadic may add collinear points), flat around it
            ts = np.linspace(w["ramp0"], w["ramp1"], 101)
            assert np.interp(ts, t, v) == pytest.approx(np.linspace(lo, hi, 101), abs=1e-6)
            assert np.ptp(np.interp(np.linspace(w["t0"], w["ramp0"], 50), t, v)) < 1e-6
            assert np.ptp(np.interp(np.linspace(w["ramp1"], w["t1"], 50), t, v)) < 1e-6
    # the side pins do not move inside any window
    for tg, other in zip(toggles, ("D", "CLK")):
        t, v = _pwl(spec.deck, f"{other.lower()}_{tg['tag']}")
        for w in tg["windows"]:
            assert np.ptp(np.interp(np.linspace(w["t0"], w["t1"], 200), t, v)) == 0


def test_cap_job_refuses_unsorted_slews():
    s = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    with pytest.raises(ValueError):
        pins.cap_job(s, [300e-12, 20e-12])


# ---------------------------------------------------------------------------------------------
# measure_charge on written files

SETTLE = pins.CAP_SETTLE_S


def charge_files(tmp_path: Path, q_fc: float, tail_fc: float, edge: str = "rise"):
    """One window: the integrator steps by q_fc - tail_fc in the ramp and by tail_fc in the last
    quarter of the settle time."""
    t0, r0, r1 = 0.05e-9, 0.1e-9, 0.2e-9
    t1 = r1 + SETTLE
    qa = t1 - SETTLE / 4
    t = [0.0, t0, r0, r1, qa, t1, t1 + 1e-9]
    q = [0, 0, 0, q_fc - tail_fc, q_fc - tail_fc, q_fc, q_fc]
    write_dat(tmp_path / "q0.dat", {"time": t, "v(qin_p0)": q, "v(d_p0)": [0] * 7})
    win = {"edge": edge, "slew": 50e-12, "t0": t0, "t1": t1, "ramp0": r0, "ramp1": r1,
           "state_before": "A", "state_after": "B"}
    return [{"tag": "p0", "pin": "D", "windows": [win], "state": "A"}]


def measure_q(tmp_path, toggles):
    return pins.measure_charge(tmp_path, toggles=toggles, vdd=VDD, settle=SETTLE)


def test_measure_charge(tmp_path):
    got = measure_q(tmp_path, charge_files(tmp_path, 4.5, 0.0))
    (w,) = got["D"]["windows"]
    assert w["charge_c"] == pytest.approx(4.5e-15) and w["cap_f"] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("edge, q, ok", [
    ("rise", 1e-6, True), ("rise", -1e-6, False), ("fall", -1e-6, True), ("fall", 1e-6, False)])
def test_charge_sign_limit(tmp_path, edge, q, ok):
    """A rise delivers charge into the pin, a fall takes it out: a swapped edge fails."""
    toggles = charge_files(tmp_path, q, 0.0, edge)
    if ok:
        measure_q(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="wrong sign"):
            measure_q(tmp_path, toggles)


@pytest.mark.parametrize("share, ok", [(0.00499, True), (0.00501, False)])
def test_charge_tail_limit(tmp_path, share, ok):
    """The settle time's last quarter may carry at most 0.5 % of the window's charge."""
    assert pins.CAP_TAIL_PCT == 0.5
    toggles = charge_files(tmp_path, 4.5, share * 4.5)
    if ok:
        measure_q(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure_q(tmp_path, toggles)


def test_measure_charge_missing_or_garbled(tmp_path):
    toggles = charge_files(tmp_path, 4.5, 0.0)
    p = tmp_path / "q0.dat"
    text = p.read_text()
    p.write_text(text.replace("v(qin_p0)", "v(qin_p1)"))
    with pytest.raises(MeasureError, match="not in header"):
        measure_q(tmp_path, toggles)
    p.write_text(text.splitlines()[0] + "\n0.0 1.0\n")
    with pytest.raises(MeasureError, match="fields"):
        measure_q(tmp_path, toggles)
    p.write_text(text.replace("4.500000000000e+00", "4.5e+0q", 1))
    with pytest.raises(MeasureError, match="not numeric"):
        measure_q(tmp_path, toggles)
    p.unlink()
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
    m = {"D": {"state": "A", "windows": [_rec("rise", 1e-11, 2e-15), _rec("fall", 1e-11, 3e-15),
                                         _rec("rise", 2e-11, 4e-15), _rec("fall", 2e-11, 4e-15)]}}
    got = pins.capacitances(m, 1e-11)["D"]
    assert (got["rise_capacitance"], got["fall_capacitance"]) == (2e-15, 3e-15)
    assert got["capacitance"] == pytest.approx(2.5e-15)
    with pytest.raises(MeasureError, match="name the one"):
        pins.capacitances(m)
    with pytest.raises(MeasureError, match="no window"):
        pins.capacitances(m, 3e-11)
    m["D"]["windows"] = m["D"]["windows"][:1]
    with pytest.raises(MeasureError, match="0 fall windows"):
        pins.capacitances(m)


# ---------------------------------------------------------------------------------------------
# With ngspice

@pytest.mark.ngspice
def test_linear_capacitors_against_their_sum(tmp_path):
    """D: 2.000 fF to VGND + 0.500 fF to VPWR = 2.500 fF; CLK: 1.000 fF; both edges within 0.5 %.
    Half or twice the charge, or a VPWR capacitor left out, lands outside."""
    s = setup(DFXTP, CASES / "linear_cap_dfxtp_1.spice", CASES / "no_models.lib")
    slew = 86.6e-12
    (o,) = run_all([pins.cap_job(s, [slew])], tmp_path, jobs=1)
    got = pins.capacitances(o.measures)
    d = got["D"]
    print(f"linear: D rise {d['rise_capacitance'] * 1e15:.5f} fF, fall {d['fall_capacitance'] * 1e15:.5f} fF; "
          f"CLK {got['CLK']['capacitance'] * 1e15:.5f} fF")
    for edge in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert got["D"][edge] == pytest.approx(2.500e-15, rel=0.005)
        assert got["CLK"][edge] == pytest.approx(1.000e-15, rel=0.005)


@pytest.mark.ngspice
def test_dfxtp_d_capacitance_at_two_slews(tmp_path):
    """The extracted dfxtp_1's D at the stated slew (the axis middle) against the axis's slowest
    slew, within 1 %: the charge a full swing delivers does not depend on the ramp."""
    net = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    assert net.is_file(), f"{net} missing: run `escarp build` first"
    header = kit.header_for(DFXTP.kit, "tt", VDD, 27.0)
    s = setup(DFXTP, net, build.models_path(), Thresholds.from_header(header, VDD))
    slews, _ = c2q.axes(DFXTP, header)
    mid = pins.cap_slew(DFXTP, header)
    (o,) = run_all([pins.cap_job(s, [mid, slews[-1]], pins=["D"])], tmp_path, jobs=1)
    a, b = pins.capacitances(o.measures, mid)["D"], pins.capacitances(o.measures, slews[-1])["D"]
    for k in ("rise_capacitance", "fall_capacitance"):
        print(f"dfxtp_1 D {k}: {a[k] * 1e15:.4f} fF at {mid * 1e12:.4g} ps, {b[k] * 1e15:.4f} fF at "
              f"{slews[-1] * 1e12:.4g} ps ({100 * (a[k] / b[k] - 1):+.3f} %)")
        assert a[k] == pytest.approx(b[k], rel=0.01)
