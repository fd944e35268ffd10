"""Setup, hold and pulse width tests"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest

from escarp import build, cells, decks, jobs, jobspec, kit, netlist, ngspice
from escarp.measure import FALL, RISE, MeasureError, Thresholds, ramp_full_time
from escarp.nldm import constraints

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
PS = 1e-12
MV = 1e-3

# Skew the synthetic thresholds, so that a level taken from the wrong edge lands on another voltage or time
THR = Thresholds(input_rise=40.0, input_fall=60.0, output_rise=45.0, output_fall=55.0,
                 slew_lower_rise=10.0, slew_upper_rise=90.0, slew_lower_fall=30.0, slew_upper_fall=70.0,
                 derate=0.5, v_low=0.0, v_high=VDD)
IN_R, IN_F = 0.4 * VDD, 0.6 * VDD              # 0.72 V, 1.08 V
OUT_R, OUT_F = 0.45 * VDD, 0.55 * VDD          # 0.81 V, 0.99 V
LO_R, HI_R = 0.1 * VDD, 0.9 * VDD              # 0.18 V, 1.62 V, rise slew
LO_F = 0.3 * VDD                               # 0.54 V, fall slew_lower

# Place the related edges at h, 2h and 3h (the test edge), with the window from 3h to t_end
H = 2e-9
FR = constraints.Frame(h=H, t_init=H, t_test=3 * H, t_end=3.9 * H, tstop=4.1 * H)
TR = 100 * PS                                  # 0-100 % of every synthetic input ramp
TQ = 40 * PS                                   # 0-100 % of a synthetic output edge
SLOPE = VDD / TQ                               # 45 mV/ps
TC = 3 * H + 0.4 * TR                          # related 40 % (input_rise) crossing of the test edge
DREF = 300 * PS
PUSH = 1.1
TLIM = TC + PUSH * DREF

Search = constraints.Search
SETUP_RISE = Search("D", "CLK", "setup_rising", "rise", "push-out", 0.0)      # captures 1, Q rises
SETUP_FALL = Search("D", "CLK", "setup_rising", "fall", "push-out", 0.0)      # captures 0, Q falls
HOLD_RISE = Search("D", "CLK", "hold_rising", "rise", "push-out", 0.0)
HOLD_FALL = Search("D", "CLK", "hold_rising", "fall", "push-out", 0.0)
GLITCH_LOW = Search("GATE", "CLK", "setup_rising", "fall", "glitch", 0.0)     # dlclkp_2 setup fall, GCLK low
GLITCH_HIGH = Search("GATE", "CLK", "setup_rising", "rise", "glitch", 0.0)    # an output held high
PULSE = Search("GATE", "CLK", "hold_rising", "fall", "pulse", 0.0)            # dlclkp_2 hold fall
SWING = Search("CLK", "CLK", "min_pulse_width", "rise", "swing", 0.0, "GATE", 1)
MPW_HIGH = Search("CLK", "CLK", "min_pulse_width", "rise", "push-out", 0.0, "D", 1)
MPW_LOW = Search("CLK", "CLK", "min_pulse_width", "fall", "push-out", 0.0, "D", 1)


def _grid(*pwls, n: int = 8201) -> np.ndarray:
    """n samples (about 1 ps by default) plus every breakpoint, so that linear interpolation is exact"""
    points = [np.linspace(0.0, FR.tstop, n)] + [np.array([p[0] for p in w]) for w in pwls]
    t = np.unique(np.concatenate(points))
    return t[(t >= 0) & (t <= FR.tstop)]


def _wave(t, points) -> np.ndarray:
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def _ramp(t0: float, v0: float, v1: float, tr: float = TR) -> list[tuple[float, float]]:
    return [(0.0, v0), (t0, v0), (t0 + tr, v1), (FR.tstop, v1)]


CLK = [(0.0, 0.0), (H, 0.0), (H + TR, VDD), (2 * H, VDD), (2 * H + TR, 0.0), (3 * H, 0.0),
       (3 * H + TR, VDD), (FR.tstop, VDD)]


def _d_far(search):
    """The constrained edge, 1 ns before the test edge"""
    return _ramp(3 * H - 1e-9, 0.0, VDD) if search.edge == "rise" else _ramp(3 * H - 1e-9, VDD, 0.0)


def _edge_at(level: float, t_cross: float, rising: bool, tr: float = TQ) -> list[tuple[float, float]]:
    """A full-swing edge that crosses `level` at t_cross"""
    v0, v1 = (0.0, VDD) if rising else (VDD, 0.0)
    t0 = t_cross - tr * (level - v0) / (v1 - v0)
    return _ramp(t0, v0, v1, tr)


# Go just past each limit

def _push_out_margin(search, out_points):
    d = _d_far(search)
    t = _grid(CLK, d, out_points)
    _, margin = constraints.verdict(search, t, _wave(t, CLK), _wave(t, d), _wave(t, out_points), FR, THR, VDD,
                                    PUSH, DREF)
    return margin


@pytest.mark.parametrize("search, level, rising", [(SETUP_RISE, OUT_R, True), (SETUP_FALL, OUT_F, False)])
@pytest.mark.parametrize("dt, sign", [(-0.1 * PS, 1), (0.1 * PS, -1)])
def test_push_out_at_the_limit_time(search, level, rising, dt, sign):
    """The output's 50 % crossing 0.1 ps either side of tc50 + (1 + p/100)·dref gives +-4.5 mV"""
    margin = _push_out_margin(search, _edge_at(level, TLIM + dt, rising))
    assert margin == pytest.approx(sign * 0.1 * PS * SLOPE, abs=1e-6)


@pytest.mark.parametrize("search, rising, far", [(SETUP_RISE, True, HI_R), (SETUP_FALL, False, LO_F)])
@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_push_out_end_of_window(search, rising, far, dv):
    """Crossed 50 % 100 ps early, then settles 1 mV either side of the far slew threshold"""
    v0 = 0.0 if rising else VDD
    end = far + dv if rising else far - dv
    points = [(0.0, v0), (TLIM - 100 * PS, v0), (TLIM - 100 * PS + TQ, end), (FR.tstop, end)]
    assert _push_out_margin(search, points) == pytest.approx(dv, abs=1e-9)


def _bump(t_peak: float, rail: float, peak: float, w: float = 50 * PS):
    return [(t_peak - w, rail), (t_peak, peak), (t_peak + w, rail)]


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_glitch_held_low(dv):
    """The window's maximum sits 1 mV either side of the rise's slew_lower level"""
    # Ignore the first capture's pulse
    points = [(0.0, 0.0)] + _bump(2 * H, 0.0, VDD, 200 * PS) + _bump(3.3 * H, 0.0, LO_R + dv) + [(FR.tstop, 0.0)]
    t = _grid(points)
    assert constraints.margin(GLITCH_LOW, t, _wave(t, points), FR, THR, VDD, None) == pytest.approx(-dv, abs=1e-9)


def test_glitch_window_starts_after_t_test():
    """An output still falling through t_test, above the limit at t_test only, passes as in ngspice"""
    # Take an h whose 3h falls an ulp short of the time the deck prints
    h = 7.673333333333e-09
    frame = constraints.Frame(h=h, t_init=h, t_test=3 * h, t_end=3.9 * h, tstop=4.1 * h)
    start = float(f"{frame.t_test:.12e}")
    assert frame.t_test < start
    points = [(0.0, VDD), (start - 5 * PS, VDD), (start, LO_R + 20 * MV), (start + 1 * PS, LO_R - 2 * MV),
              (start + 5 * PS, 0.0), (frame.tstop, 0.0)]
    coarse = np.linspace(0.0, frame.tstop, 4001)
    t = np.unique(np.concatenate([coarse[(coarse < start) | (coarse > start + 5 * PS)], [p[0] for p in points]]))
    assert constraints.margin(GLITCH_LOW, t, _wave(t, points), frame, THR, VDD, None) == pytest.approx(2 * MV, abs=1e-9)


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_glitch_held_high(dv):
    """The window's minimum sits 1 mV either side of VDD less the fall's slew_lower share (1.26 V)"""
    limit = VDD - LO_F
    points = [(0.0, VDD)] + _bump(2 * H, VDD, 0.0, 200 * PS) + _bump(3.3 * H, VDD, limit + dv) + [(FR.tstop, VDD)]
    t = _grid(points)
    assert constraints.margin(GLITCH_HIGH, t, _wave(t, points), FR, THR, VDD, None) == pytest.approx(dv, abs=1e-9)


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_pulse_runt_after_the_limit(dv):
    """GCLK up in time, then a dip to 1 mV either side of the output's 50 % level before the window ends"""
    up = _edge_at(OUT_R, TLIM - 100 * PS, True)[:3]
    points = up + _bump(3.6 * H, VDD, OUT_R + dv) + [(FR.tstop, VDD)]
    t = _grid(points)
    assert constraints.margin(PULSE, t, _wave(t, points), FR, THR, VDD, TLIM) == pytest.approx(dv, abs=1e-9)


@pytest.mark.parametrize("dt, sign", [(-0.1 * PS, 1), (0.1 * PS, -1)])
def test_pulse_late_rise(dt, sign):
    points = _edge_at(OUT_R, TLIM + dt, True)
    t = _grid(points)
    margin = constraints.margin(PULSE, t, _wave(t, points), FR, THR, VDD, TLIM)
    assert margin == pytest.approx(sign * 0.1 * PS * SLOPE, abs=1e-6)


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_swing(dv):
    """The window's peak sits 1 mV either side of the rise's slew_upper level"""
    # Ignore the pulse before t_test
    points = [(0.0, 0.0)] + _bump(2 * H, 0.0, VDD, 200 * PS) + _bump(3.3 * H, 0.0, HI_R + dv) + [(FR.tstop, 0.0)]
    t = _grid(points)
    assert constraints.margin(SWING, t, _wave(t, points), FR, THR, VDD, None) == pytest.approx(dv, abs=1e-9)


def test_push_out_without_reference_delay_fails():
    t = _grid(CLK)
    with pytest.raises(MeasureError, match="no reference delay"):
        constraints.margin(SETUP_RISE, t, np.zeros_like(t), FR, THR, VDD, None)


# Realise offsets at input levels

def _pin_edge(search, t50: float):
    """The constrained edge crossing its own input level at t50, and an opposite edge 400 ps later"""
    # Add the opposite edge, the last crossing a swapped edge would pick up
    rising = search.edge == "rise"
    level = IN_R if rising else IN_F
    v0, v1 = (0.0, VDD) if rising else (VDD, 0.0)
    t0 = t50 - TR * (level - v0) / (v1 - v0)
    back = t0 + 400 * PS
    return [(0.0, v0), (t0, v0), (t0 + TR, v1), (back, v1), (back + TR, v0), (FR.tstop, v0)]


@pytest.mark.parametrize("search", [SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL], ids=lambda s: s.label)
@pytest.mark.parametrize("x", [120 * PS, -45 * PS])
def test_verdict_offset_setup_hold(search, x):
    t50 = TC - x if search.kind == "setup" else TC + x
    pin = _pin_edge(search, t50)
    q = _edge_at(OUT_R, TC + DREF, True)
    t = _grid(CLK, pin, q)
    got, _ = constraints.verdict(search, t, _wave(t, CLK), _wave(t, pin), _wave(t, q), FR, THR, VDD, PUSH, DREF)
    assert got == pytest.approx(x, abs=1e-15)


@pytest.mark.parametrize("w", [350 * PS, 150 * PS])
def test_verdict_pulse_widths(w):
    """A high pulse runs from its rise at 40 % to its fall at 60 %, a low pulse from the fall to the rise at 3h"""
    high = CLK[:-1] + [(3 * H + w, VDD), (3 * H + w + TR, 0.0), (FR.tstop, 0.0)]
    low = [(0.0, 0.0), (H, 0.0), (H + TR, VDD), (3 * H - w, VDD), (3 * H - w + TR, 0.0), (3 * H, 0.0),
           (3 * H + TR, VDD), (FR.tstop, VDD)]
    d = _ramp(2.5 * H, 0.0, VDD)
    for search, clk in ((MPW_HIGH, high), (MPW_LOW, low)):
        t = _grid(clk, d)
        got, _ = constraints.verdict(search, t, _wave(t, clk), _wave(t, d), _wave(t, d), FR, THR, VDD, PUSH, DREF)
        assert got == pytest.approx(w, abs=1e-15), search.label


# Settle the bisection

BISECTION = [(250 * PS, True), (50 * PS, False), (150 * PS, True), (100 * PS, True), (75 * PS, False),
             (87.5 * PS, True)]


@pytest.mark.parametrize("steps", [BISECTION, BISECTION[::-1]], ids=["search order", "reversed"])
def test_settle_value_and_resolution(steps):
    value, resolution = constraints.settle(steps, "case")
    assert value == pytest.approx(87.5 * PS, abs=1e-18) and resolution == pytest.approx(12.5 * PS, abs=1e-18)


@pytest.mark.parametrize("steps, msg", [
    (BISECTION + [(300 * PS, False)], "not monotonic"),            # fails above the least passing
    (BISECTION + [(95 * PS, False)], "not monotonic"),
    ([(x, True) for x, _ in BISECTION], "no bracket"),
    ([(x, False) for x, _ in BISECTION], "no bracket"),
    ([(250 * PS, True), (100 * PS, False), (300 * PS, False)], "not monotonic"),
    ([(20 * PS, True), (50 * PS, False), (100 * PS, True)], "no failing offset below"),
])
def test_settle_refuses(steps, msg):
    with pytest.raises(MeasureError, match=msg):
        constraints.settle(steps, "case")


def test_settle_floor():
    # Pass down to the floor
    floor = 5.166667 * PS
    got = constraints.settle([(100 * PS, True), (20 * PS, True), (floor, True)], "mpw", floor)
    assert got == (floor, 0.0)
    with pytest.raises(MeasureError, match="no bracket"):
        constraints.settle([(100 * PS, True), (20 * PS, True), (floor + 2 * PS, True)], "mpw", floor)

    # Fail at the floor
    value, resolution = constraints.settle([(20 * PS, True), (floor, False)], "mpw", floor)
    assert (value, resolution) == (pytest.approx(20 * PS, abs=1e-18), pytest.approx(20 * PS - floor, abs=1e-18))


# Merge pulse widths

def test_pulse_width_takes_the_larger():
    slews = [5 * PS, 80 * PS]
    first = {(slews[0],) * 2: {"value": 90 * PS}, (slews[1],) * 2: {"value": 200 * PS}}
    second = {(slews[0],) * 2: {"value": 110 * PS}, (slews[1],) * 2: {"value": 150 * PS}}
    for results in ([first, second], [second, first]):
        assert constraints.pulse_width(results, slews) == (slews, [110 * PS, 200 * PS])


def test_pulse_width_missing_point():
    with pytest.raises(MeasureError, match="80 ps"):
        constraints.pulse_width([{(5 * PS, 5 * PS): {"value": 1e-10}, (80 * PS, 80 * PS): {"value": 2e-10}},
                                 {(5 * PS, 5 * PS): {"value": 1e-10}}], [5 * PS, 80 * PS])
    with pytest.raises(MeasureError):
        constraints.pulse_width([], [5 * PS])


# Check ranges and clamps

def _setups():
    header = kit.header_for("sky130_fd_sc_hd", "tt", VDD, 27)
    thresholds = Thresholds.from_header(header, VDD)

    # Set up both cells
    out = []
    for name in ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2"):
        cell = cells.load(ROOT / "cells" / f"{name}.toml")
        base = jobspec.Setup(cell, cell.arcs[0], tuple(netlist.kit_ports(cell.kit, cell.name)),
                             Path(f"{name}.spice"), Path("models.lib"), "tt", 27, VDD, 1e-3, "trap", 10e-12,
                             thresholds)
        csetup = constraints.CSetup(base, cell.constraint_setup["output"],
                                    cell.constraint_setup["load_ff"] * 1e-15, 10.0)
        out.append((csetup, constraints.axis(cell, header), constraints.searches(cell)))
    return thresholds, out


THR_KIT, SETUPS = _setups()
ALL = [(csetup, slews, search) for csetup, slews, searches in SETUPS for search in searches]
ALL_IDS = [f"{csetup.base.cell.short} {search.label}" for csetup, _, search in ALL]
_PWL = re.compile(r"^V(\S+) \S+ 0 pwl\((.*)\)$", re.M)


def _tokens(body: str) -> list[str]:
    out, current, depth = [], "", 0
    for char in body:
        depth += (char == "{") - (char == "}")
        if char == " " and depth == 0:
            if current:
                out.append(current)
            current = ""
        else:
            current += char
    return out + ([current] if current else [])


def _eval_sources(text: str, env: dict) -> dict[str, list[tuple[float, float]]]:
    # Evaluate braces without builtins
    def value_of(token):
        if token[0] != "{":
            return float(token)
        return eval(token[1:-1], {"__builtins__": {}, "min": min, "max": max}, env)

    out = {}
    for pin, body in _PWL.findall(text):
        values = [value_of(token) for token in _tokens(body)]
        out[pin] = list(zip(values[0::2], values[1::2]))
    return out


def _points(csetup, slews, search):
    for i, j in constraints.points_of(search, slews):
        trc = ramp_full_time(slews[i], RISE, THR_KIT)
        direction = RISE if search.edge == "rise" else FALL
        trd = trc if search.kind == "mpw" else ramp_full_time(slews[j], direction, THR_KIT)
        frame = constraints.frame(csetup, [slews[i], slews[j]])
        yield (i, j), frame, trc, trd, constraints.x_range(search, frame, trc, trd)


def _offsets(xmin, xmax, trc):
    """The range, its printed ends (the deck's clamps are these) and, for a pulse, x = trc"""
    offsets = list(np.linspace(xmin, xmax, 41)) + [float(f"{xmin:.6e}"), float(f"{xmax:.6e}")]
    return offsets + ([trc] if xmin < trc < xmax else [])


@pytest.mark.parametrize("csetup, slews, search", ALL, ids=ALL_IDS)
def test_pwl_points_in_order_over_the_range(csetup, slews, search):
    text = constraints.sources(csetup, search)
    pins = {search.related_pin, constraints.watched(search)}
    for point, frame, trc, trd, (xmin, xmax) in _points(csetup, slews, search):
        assert xmin < xmax
        for x in _offsets(xmin, xmax, trc):
            sources = _eval_sources(text, dict(h=frame.h, trc=trc, trd=trd, x=x))
            assert set(sources) == pins
            for pin, points in sources.items():
                times = [p[0] for p in points]
                assert all(b >= a for a, b in zip(times, times[1:])), (point, x, pin, times)
                assert times[-1] <= frame.tstop, (point, x, pin)


def _realised(csetup, slews, search):
    """verdict's offset on the waveforms the sources give, against the x they were given (kit header)"""
    text = constraints.sources(csetup, search)
    bad = []
    for point, frame, trc, trd, (xmin, xmax) in _points(csetup, slews, search):
        for x in _offsets(xmin, xmax, trc):
            sources = _eval_sources(text, dict(h=frame.h, trc=trc, trd=trd, x=x))
            t = np.unique(np.concatenate([[p[0] for p in v] for v in sources.values()]
                                         + [np.linspace(0, frame.tstop, 4001)]))
            waves = {pin: np.interp(t, [p[0] for p in v], [p[1] for p in v]) for pin, v in sources.items()}
            try:
                got, _ = constraints.verdict(search, t, waves[search.related_pin], waves[constraints.watched(search)],
                                             np.zeros_like(t), frame, THR_KIT, VDD, PUSH, 100 * PS)
            except MeasureError as error:
                bad.append((point, x, str(error)[:60]))
                continue

            # Use measure_job's own tolerance
            if abs(got - x) > 0.5 * PS:
                bad.append((point, x, got))
    return bad


MPW = [(csetup, slews, search) for csetup, slews, search in ALL if search.kind == "mpw"]
SETUP_HOLD = [(csetup, slews, search) for csetup, slews, search in ALL if search.kind != "mpw"]


@pytest.mark.parametrize("csetup, slews, search", MPW,
                         ids=[f"{csetup.base.cell.short} {search.label}" for csetup, _, search in MPW])
def test_realised_offset_over_the_range_pulse(csetup, slews, search):
    assert _realised(csetup, slews, search) == []


@pytest.mark.parametrize("csetup, slews, search", SETUP_HOLD,
                         ids=[f"{csetup.base.cell.short} {search.label}" for csetup, _, search in SETUP_HOLD])
def test_realised_offset_over_the_range_setup_hold(csetup, slews, search):
    assert _realised(csetup, slews, search) == []


_CLAMP = "if x gt xmax\n  let x = xmax\nend\nif x lt xmin\n  let x = xmin\nend\n"


@pytest.mark.parametrize("csetup, slews, search", ALL, ids=ALL_IDS)
def test_deck_clamps_x_to_the_range(csetup, slews, search):
    # Split the deck by point
    deck = constraints.job(csetup, search, slews).deck
    blocks = re.split(r"^\* search point ", deck, flags=re.M)[1:]
    points = list(_points(csetup, slews, search))
    assert len(blocks) == len(points)
    for block, ((i, j), frame, trc, trd, (xmin, xmax)) in zip(blocks, points):
        assert block.startswith(f"{constraints.gid(i, j)}:")
        assert f"let xmin = {xmin:.6e}\nlet xmax = {xmax:.6e}\n" in block
        refs = re.findall(r"^alterparam x = (\S+)$", block, re.M)
        steps = block.split("* search step ")[1:]
        assert steps and len(refs) == len(steps) + (1 if "* reference capture" in block else 0)
        if "* reference capture" in block:
            assert refs[0] == f"{xmax:.6e}"            # at the far, easy end
        for step in steps:
            assert step.count("alterparam x = $&x") == 1
            assert _CLAMP in step.split("alterparam x")[0], step[:40]

    # Clamp before the template's step
    step_template = decks.template("constraint_step")
    assert step_template.index(_CLAMP) < step_template.index("alterparam x = $&x")


# Refuse broken run folders

NAMES = ["time", "v(clk)", "v(d)", "v(q)"]

# Give each step as (x, margin of Q at tlim in V or None for no capture, ngspice's verdict)
STEPS = {"g00": [(250 * PS, 0.1, 1), (50 * PS, None, 0), (150 * PS, 0.1, 1), (100 * PS, 0.1, 1)],
         "g10": [(250 * PS, 0.1, 1), (50 * PS, None, 0), (150 * PS, None, 0), (200 * PS, 0.1, 1)]}

# Make row 1 faster, so that a stale row-0 dref would still pass
DREFS = {"g00ref": 300 * PS, "g10ref": 250 * PS}
ORDER = ("g00", "g10")
COORDS = {"g00": (5 * PS, 5 * PS), "g10": (86.6 * PS, 5 * PS)}


def _write_dat(path: Path, d_points, q_points):
    # Keep printed times distinct
    t = np.unique(np.round(_grid(CLK, d_points, q_points, n=821), 18))
    columns = [t, _wave(t, CLK), _wave(t, d_points), _wave(t, q_points)]
    with open(path, "w") as f:
        f.write(" " + " ".join(NAMES) + " \n")
        for row in zip(*columns):
            f.write(" ".join(f"{v:.12e}" for v in row) + " \n")


def _run_folder(path: Path, steps=STEPS, log_x=None, log_ok=None, drop_line=None) -> Path:
    """ref and step .dat files of SETUP_RISE and the log lines ngspice prints for them"""
    # Write the reference captures
    log = []
    for ref_id, dref in DREFS.items():
        _write_dat(path / f"{ref_id}.dat", _ramp(TC - 1e-9 - 0.4 * TR, 0.0, VDD), _edge_at(OUT_R, TC + dref, True))
        log.append(f"ESCARP_REF {ref_id} {dref:G}")

    # Write the search steps
    for point, rows in steps.items():
        tlim = TC + PUSH * DREFS[f"{point}ref"]
        for k, (x, margin, ok) in enumerate(rows):
            step_id = f"{point}s{k}"
            q = [(0.0, 0.0), (FR.tstop, 0.0)] if margin is None else _edge_at(OUT_R, tlim - margin / SLOPE, True)
            _write_dat(path / f"{step_id}.dat", _ramp(TC - x - 0.4 * TR, 0.0, VDD), q)
            logged_x = (log_x or {}).get(step_id, x)
            logged_ok = (log_ok or {}).get(step_id, ok)
            if step_id != drop_line:
                log.append(f"ESCARP_STEP {step_id} {logged_x:G} {logged_ok}")
    (path / "ngspice.log").write_text("\n".join(log) + "\n")
    return path


def _measure(path: Path, steps=STEPS) -> dict:
    return constraints.measure_job(path, search=SETUP_RISE, frames={"g00": FR, "g10": FR}, thr=THR, vdd=VDD,
                                   output="Q", push=PUSH, related="CLK", order=ORDER, floors={},
                                   steps_of={point: len(rows) for point, rows in steps.items()},
                                   refs=tuple(DREFS), coords=COORDS)


def test_measure_job_good_folder(tmp_path):
    got = _measure(_run_folder(tmp_path))
    assert got["g00"]["value"] == pytest.approx(100 * PS, abs=1e-15)
    assert got["g00"]["resolution"] == pytest.approx(50 * PS, abs=1e-15)
    assert got["g10"]["value"] == pytest.approx(200 * PS, abs=1e-15)
    assert got["g00"]["dref"] == pytest.approx(300 * PS, abs=1e-15)
    assert got["g10"]["dref"] == pytest.approx(250 * PS, abs=1e-15)


@pytest.mark.parametrize("missing", [
    "g00s0.dat",
    "g00s2.dat",
    "g00s3.dat",
    "g00ref.dat",
    "g10ref.dat",
])
def test_measure_job_missing_dat(tmp_path, missing):
    (_run_folder(tmp_path) / missing).unlink()
    with pytest.raises(MeasureError):
        _measure(tmp_path)


@pytest.mark.parametrize("damage", ["field", "short row"])
def test_measure_job_garbled_dat(tmp_path, damage):
    _run_folder(tmp_path)
    path = tmp_path / "g00s1.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " 1.0e-9garbled ", 1) if damage == "field" else lines[40].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="g00s1.dat"):
        _measure(tmp_path)


def test_measure_job_missing_step_line(tmp_path):
    with pytest.raises(MeasureError, match="g00s1: no ESCARP_STEP line"):
        _measure(_run_folder(tmp_path, drop_line="g00s1"))


@pytest.mark.parametrize("dx", [0.6 * PS, -0.6 * PS])
def test_measure_job_offset_set_differently(tmp_path, dx):
    with pytest.raises(MeasureError, match="g00s2: realised offset"):
        _measure(_run_folder(tmp_path, log_x={"g00s2": 150 * PS + dx}))


def test_measure_job_offset_within_half_ps(tmp_path):
    got = _measure(_run_folder(tmp_path, log_x={"g00s2": 150.4 * PS}))
    assert got["g00"]["value"] == pytest.approx(100 * PS, abs=1e-15)


@pytest.mark.parametrize("m, ng_ok", [
    (0.1, 0),                           # a clear pass that ngspice failed
    (None, 1),                          # a clear fail that ngspice passed
    (constraints.TIE_V + 1 * MV, 0),    # just beyond the tie margin
    (-constraints.TIE_V - 1 * MV, 1),
])
def test_measure_job_verdict_differs(tmp_path, m, ng_ok):
    steps = {point: list(rows) for point, rows in STEPS.items()}
    steps["g00"].append((120 * PS, m, ng_ok))
    with pytest.raises(MeasureError, match="g00s4: Python's verdict"):
        _measure(_run_folder(tmp_path, steps=steps), steps=steps)


@pytest.mark.parametrize("x, m, ng_ok, value, resolution", [
    (75 * PS, constraints.TIE_V - 2 * MV, 0, 100 * PS, 25 * PS),     # Python passes, ngspice's failure stands
    (95 * PS, -constraints.TIE_V + 2 * MV, 1, 95 * PS, 45 * PS),     # Python fails, ngspice's pass stands
])
def test_measure_job_tie_takes_ngspice_verdict(tmp_path, x, m, ng_ok, value, resolution):
    steps = {point: list(rows) for point, rows in STEPS.items()}
    steps["g00"].append((x, m, ng_ok))
    got = _measure(_run_folder(tmp_path, steps=steps), steps=steps)["g00"]
    assert (got["value"], got["resolution"]) == (pytest.approx(value, abs=1e-15), pytest.approx(resolution, abs=1e-15))


def test_measure_job_tie_as_the_only_pass(tmp_path):
    # Pass only at a tie that Python fails: the search's bracket still stands
    steps = {point: list(rows) for point, rows in STEPS.items()}
    steps["g00"] = [(100 * PS, -constraints.TIE_V + 1 * MV, 1), (50 * PS, None, 0), (75 * PS, None, 0),
                    (90 * PS, None, 0)]
    got = _measure(_run_folder(tmp_path, steps=steps), steps=steps)["g00"]
    assert (got["value"], got["resolution"]) == (pytest.approx(100 * PS, abs=1e-15), pytest.approx(10 * PS, abs=1e-15))


# Check setup_rising in ngspice

def _last_cross(t, v, level: float, rising: bool, t0: float) -> float | None:
    above = v - level
    indices = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0) if rising else (above[:-1] > 0) & (above[1:] <= 0))
    indices = indices[t[indices] >= t0]
    if not indices.size:
        return None
    i = indices[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def _pwl(points) -> str:
    return " ".join(f"{a:.12e} {b:.6g}" for a, b in points)


@pytest.mark.ngspice
def test_setup_value_second_simulation(tmp_path):
    # Load cell, kit and netlist
    name = "sky130_fd_sc_hd__dfxtp_1"
    cell = cells.load(ROOT / "cells" / f"{name}.toml")
    header = kit.header_for(cell.kit, "tt", VDD, 27)
    thresholds = Thresholds.from_header(header, VDD)
    p = kit.violation_delay_degrade_pct(cell.kit, "tt", VDD, 27, name)
    net = ROOT / "build" / "netlists" / f"{name}.spice"
    assert net.is_file(), f"{net} missing: run `escarp build` first"
    assert re.search(rf"^\.subckt {name} CLK D VGND VNB VPB VPWR Q\s*$", net.read_text(), re.M | re.I)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file()

    # Search g00 alone
    build_dir = tmp_path / "build"
    build_dir.mkdir()
    (build_dir / "netlists").symlink_to(net.parent)
    base = jobspec.Setup(cell, cell.arcs[0], tuple(netlist.kit_ports(cell.kit, name)),
                         Path("../../netlists") / net.name, build.models_path(), "tt", 27, VDD, 1e-3, "trap",
                         10e-12, thresholds)
    csetup = constraints.CSetup(base, cell.constraint_setup["output"], cell.constraint_setup["load_ff"] * 1e-15, p)
    slews = constraints.axis(cell, header)
    search = next(candidate for candidate in constraints.searches(cell)
                  if candidate.timing_type == "setup_rising" and candidate.edge == "rise")
    g00 = jobs.run_all([constraints.job(csetup, search, slews[:1])], build_dir, 1)[0].measures["g00"]
    x, dref_search = g00["value"], g00["dref"]

    # Build plain ramps of the g00 transitions, with breakpoints off the 10 ps step lattice
    trc = ramp_full_time(slews[0], RISE, thresholds)
    trf = ramp_full_time(slews[0], FALL, thresholds)
    t1, t2, t3, tstop = 503.7123 * PS, 1517.3911 * PS, 3012.4567 * PS, 4531.1 * PS
    tref = 2041.2377 * PS
    tc_nom = t3 + trc / 2
    clk = [(0, 0), (t1, 0), (t1 + trc, VDD), (t2, VDD), (t2 + trf, 0), (t3, 0), (t3 + trc, VDD)]

    def d(t0, rising):
        tr = trc if rising else trf
        return [(0, 0 if rising else VDD), (t0, 0 if rising else VDD), (t0 + tr, VDD if rising else 0)]

    def at(offset, tr):
        """D's start for its 50 % crossing `offset` before CLK's 50 %"""
        return tc_nom - offset - tr / 2

    # Run the second simulation
    text = decks.render_text((CASES / "constraint_setup_dfxtp_1.sp").read_text(), {
        "x_ps": f"{x / PS:.3f}", "models": models, "netlist": net, "cl": f"{csetup.load:.6e}",
        "clk": _pwl(clk), "d_rref": _pwl(d(tref, True)), "d_rat": _pwl(d(at(x, trc), True)),
        "d_r70": _pwl(d(at(0.7 * x, trc), True)), "d_fref": _pwl(d(tref, False)),
        "d_fat": _pwl(d(at(x, trf), False)), "tstop": f"{tstop:.12e}", "maxstep": "10p"},
        "constraint_setup_dfxtp_1")
    run = ngspice.run(text, tmp_path / "own", {"own": None})
    columns = ["time", "v(clk)", "v(drat)", "v(qrref)", "v(qrat)", "v(qr70)", "v(qfref)", "v(qfat)"]
    waves = dict(zip(columns, np.loadtxt(run.run_dir / "own.dat", skiprows=1).T))
    t = waves["time"]
    tc = _last_cross(t, waves["v(clk)"], thresholds.input_level(RISE), True, t3)

    # Check D at offset x
    td = _last_cross(t, waves["v(drat)"], thresholds.input_level(RISE), True, t2)
    assert tc - td == pytest.approx(x, abs=0.5 * PS)

    def delay(q, rising):
        tq = _last_cross(t, waves[q], thresholds.output_level(RISE if rising else FALL), rising, t3)
        return None if tq is None else tq - tc

    def meets(q, rising, dref):
        """push-out: 50 % by tc + (1 + p/100)·dref, and past the far slew threshold at the end"""
        dq = delay(q, rising)
        far = thresholds.slew_levels(RISE)[1] if rising else thresholds.slew_levels(FALL)[0]
        end_ok = waves[q][-1] > far if rising else waves[q][-1] < far
        return dq is not None and dq <= (1 + p / 100) * dref and end_ok

    # Judge the three captures
    dref_r, dref_f = delay("v(qrref)", True), delay("v(qfref)", False)
    d_at, d_70, d_fall = delay("v(qrat)", True), delay("v(qr70)", True), delay("v(qfat)", False)
    assert dref_r is not None and dref_f is not None and d_at is not None
    print(f"\nsetup_rising rise g00 (CLK {slews[0] / PS:.3g} ps, D {slews[0] / PS:.3g} ps, Q 0.5 fF): "
          f"x {x / PS:.3f} ps res {g00['resolution'] / PS:.3f} ps, dref search {dref_search / PS:.2f} ps; "
          f"second run: dref rise {dref_r / PS:.2f} ps fall {dref_f / PS:.2f} ps, CLK->Q at x {d_at / PS:.2f} ps, "
          f"at 0.7x {'none' if d_70 is None else f'{d_70 / PS:.2f} ps'}, D falling at x "
          f"{'none' if d_fall is None else f'{d_fall / PS:.2f} ps'}; limits {(1 + p / 100) * dref_r / PS:.2f} / "
          f"{(1 + p / 100) * dref_f / PS:.2f} ps")
    assert p == 10.0
    assert dref_r == pytest.approx(dref_search, abs=1 * PS)      # within the solver floor
    assert meets("v(qrat)", True, dref_r)
    assert not meets("v(qr70)", True, dref_r)

    # Catch a swapped edge
    assert not meets("v(qfat)", False, dref_f)
