"""escarp.nldm.constraints: criteria margins, realised offsets, settle, pulse_width, the deck's offset range
and clamps, measure_job's refusals (synthetic waveforms, no ngspice); one setup_rising value of the
extracted dfxtp_1 held to a second, separate ngspice run (marked `ngspice`).

Method and criteria: the module's docstring; architecture §7 "Constraints"; design review DR8.
Synthetic thresholds are skewed (input 40/60 %, output 45/55 %, slew 10-90 % rise, 30-70 % fall) so that a
level taken from the wrong edge lands on a different voltage or time.
"""

from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest

from escarp import jobspec
from escarp import build, cells, decks, jobs, kit, netlist, ngspice
from escarp.measure import FALL, RISE, MeasureError, Thresholds, ramp_full_time
from escarp.nldm import clock_to_q as c2q
from escarp.nldm import constraints as cons

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
PS = 1e-12
MV = 1e-3

THR = Thresholds(input_rise=40.0, input_fall=60.0, output_rise=45.0, output_fall=55.0,
                 slew_lower_rise=10.0, slew_upper_rise=90.0, slew_lower_fall=30.0, slew_upper_fall=70.0,
                 derate=0.5, v_low=0.0, v_high=VDD)
IN_R, IN_F = 0.4 * VDD, 0.6 * VDD              # 0.72 V, 1.08 V
OUT_R, OUT_F = 0.45 * VDD, 0.55 * VDD          # 0.81 V, 0.99 V
LO_R, HI_R = 0.1 * VDD, 0.9 * VDD              # 0.18 V, 1.62 V: rise slew thresholds
LO_F = 0.3 * VDD                               # 0.54 V: fall slew_lower

# One synthetic frame: related edges at h, 2h, 3h (the test edge); window [3h, t_end].
H = 2e-9
FR = cons.Frame(h=H, t_init=H, t_test=3 * H, t_end=3.9 * H, tstop=4.1 * H)
TR = 100 * PS                                  # 0-100 % of every synthetic input ramp
TQ = 40 * PS                                   # 0-100 % of a synthetic output edge
SLOPE = VDD / TQ                               # 45 mV/ps
TC = 3 * H + 0.4 * TR                          # related 40 % (input_rise) crossing of the test edge
DREF = 300 * PS
PUSH = 1.1
TLIM = TC + PUSH * DREF

S = cons.Search
SETUP_RISE = S("D", "CLK", "setup_rising", "rise", "push-out", 0.0)      # captures 1: Q rises
SETUP_FALL = S("D", "CLK", "setup_rising", "fall", "push-out", 0.0)      # captures 0: Q falls
HOLD_RISE = S("D", "CLK", "hold_rising", "rise", "push-out", 0.0)
HOLD_FALL = S("D", "CLK", "hold_rising", "fall", "push-out", 0.0)
GLITCH_LOW = S("GATE", "CLK", "setup_rising", "fall", "glitch", 0.0)     # dlclkp_2 setup fall: GCLK held low
GLITCH_HIGH = S("GATE", "CLK", "setup_rising", "rise", "glitch", 0.0)    # an output held high
PULSE = S("GATE", "CLK", "hold_rising", "fall", "pulse", 0.0)            # dlclkp_2 hold fall
SWING = S("CLK", "CLK", "min_pulse_width", "rise", "swing", 0.0, "GATE", 1)
MPW_HIGH = S("CLK", "CLK", "min_pulse_width", "rise", "push-out", 0.0, "D", 1)
MPW_LOW = S("CLK", "CLK", "min_pulse_width", "fall", "push-out", 0.0, "D", 1)


def _grid(*pwls, n: int = 8201) -> np.ndarray:
    """n samples (about 1 ps by default) plus every breakpoint, so that linear interpolation is exact."""
    pts = [np.linspace(0.0, FR.tstop, n)] + [np.array([p[0] for p in w]) for w in pwls]
    t = np.unique(np.concatenate(pts))
    return t[(t >= 0) & (t <= FR.tstop)]


def _wave(t, pts) -> np.ndarray:
    return np.interp(t, [p[0] for p in pts], [p[1] for p in pts])


def _ramp(t0: float, v0: float, v1: float, tr: float = TR) -> list[tuple[float, float]]:
    return [(0.0, v0), (t0, v0), (t0 + tr, v1), (FR.tstop, v1)]


CLK = [(0.0, 0.0), (H, 0.0), (H + TR, VDD), (2 * H, VDD), (2 * H + TR, 0.0), (3 * H, 0.0),
       (3 * H + TR, VDD), (FR.tstop, VDD)]

def _d_far(search):
    """The constrained edge, 1 ns before the test edge."""
    return _ramp(3 * H - 1e-9, 0.0, VDD) if search.edge == "rise" else _ramp(3 * H - 1e-9, VDD, 0.0)


def _edge_at(level: float, t_cross: float, rising: bool, tr: float = TQ) -> list[tuple[float, float]]:
    """A full-swing edge that crosses `level` at t_cross."""
    v0, v1 = (0.0, VDD) if rising else (VDD, 0.0)
    t0 = t_cross - tr * (level - v0) / (v1 - v0)
    return _ramp(t0, v0, v1, tr)


# ---------------------------------------------------------------------------------------------
# 1. margin(): each criterion just past its limit on either side

def _push_out_margin(search, out_pts):
    d = _d_far(search)
    t = _grid(CLK, d, out_pts)
    _, m = cons.verdict(search, t, _wave(t, CLK), _wave(t, d), _wave(t, out_pts), FR, THR, VDD, PUSH, DREF)
    return m


@pytest.mark.parametrize("search, level, rising", [(SETUP_RISE, OUT_R, True), (SETUP_FALL, OUT_F, False)])
@pytest.mark.parametrize("dt, sign", [(-0.1 * PS, 1), (0.1 * PS, -1)])
def test_push_out_at_the_limit_time(search, level, rising, dt, sign):
    """The output's 50 % crossing 0.1 ps before / after tc50 + (1 + p/100)·dref: +-4.5 mV."""
    m = _push_out_margin(search, _edge_at(level, TLIM + dt, rising))
    assert m == pytest.approx(sign * 0.1 * PS * SLOPE, abs=1e-6)


@pytest.mark.parametrize("search, rising, far", [(SETUP_RISE, True, HI_R), (SETUP_FALL, False, LO_F)])
@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_push_out_end_of_window(search, rising, far, dv):
    """Crossed 50 % 100 ps early, then settles 1 mV short of / past the far slew threshold."""
    v0 = 0.0 if rising else VDD
    end = far + dv if rising else far - dv
    pts = [(0.0, v0), (TLIM - 100 * PS, v0), (TLIM - 100 * PS + TQ, end), (FR.tstop, end)]
    assert _push_out_margin(search, pts) == pytest.approx(dv, abs=1e-9)


def _bump(t_peak: float, rail: float, peak: float, w: float = 50 * PS):
    return [(t_peak - w, rail), (t_peak, peak), (t_peak + w, rail)]


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_glitch_held_low(dv):
    """Max in the window 1 mV under / over the rise's slew_lower level; a full pulse before t_test is
    the first capture and does not count."""
    pts = [(0.0, 0.0)] + _bump(2 * H, 0.0, VDD, 200 * PS) + _bump(3.3 * H, 0.0, LO_R + dv) + [(FR.tstop, 0.0)]
    t = _grid(pts)
    assert cons.margin(GLITCH_LOW, t, _wave(t, pts), FR, THR, VDD, None) == pytest.approx(-dv, abs=1e-9)


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_glitch_held_high(dv):
    """Min in the window 1 mV under / over VDD less the fall's slew_lower share (1.26 V)."""
    lim = VDD - LO_F
    pts = [(0.0, VDD)] + _bump(2 * H, VDD, 0.0, 200 * PS) + _bump(3.3 * H, VDD, lim + dv) + [(FR.tstop, VDD)]
    t = _grid(pts)
    assert cons.margin(GLITCH_HIGH, t, _wave(t, pts), FR, THR, VDD, None) == pytest.approx(dv, abs=1e-9)


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_pulse_runt_after_the_limit(dv):
    """GCLK up in time, then a dip to 1 mV under / over the output's 50 % level before the window ends."""
    up = _edge_at(OUT_R, TLIM - 100 * PS, True)[:3]
    pts = up + _bump(3.6 * H, VDD, OUT_R + dv) + [(FR.tstop, VDD)]
    t = _grid(pts)
    assert cons.margin(PULSE, t, _wave(t, pts), FR, THR, VDD, TLIM) == pytest.approx(dv, abs=1e-9)


@pytest.mark.parametrize("dt, sign", [(-0.1 * PS, 1), (0.1 * PS, -1)])
def test_pulse_late_rise(dt, sign):
    pts = _edge_at(OUT_R, TLIM + dt, True)
    t = _grid(pts)
    m = cons.margin(PULSE, t, _wave(t, pts), FR, THR, VDD, TLIM)
    assert m == pytest.approx(sign * 0.1 * PS * SLOPE, abs=1e-6)


@pytest.mark.parametrize("dv", [-1 * MV, 1 * MV])
def test_swing(dv):
    """Peak in the window 1 mV under / over the rise's slew_upper level; a full pulse before t_test
    does not count."""
    pts = [(0.0, 0.0)] + _bump(2 * H, 0.0, VDD, 200 * PS) + _bump(3.3 * H, 0.0, HI_R + dv) + [(FR.tstop, 0.0)]
    t = _grid(pts)
    assert cons.margin(SWING, t, _wave(t, pts), FR, THR, VDD, None) == pytest.approx(dv, abs=1e-9)


def test_push_out_without_reference_delay_fails():
    t = _grid(CLK)
    with pytest.raises(MeasureError, match="no reference delay"):
        cons.margin(SETUP_RISE, t, np.zeros_like(t), FR, THR, VDD, None)


# ---------------------------------------------------------------------------------------------
# 2. verdict(): the realised offset by the header's input levels

def _pin_edge(search, t50: float):
    """The constrained edge crossing its own input level at t50, and an opposite edge 400 ps later that
    a swapped edge would pick up (last crossing in the window)."""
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
    got, _ = cons.verdict(search, t, _wave(t, CLK), _wave(t, pin), _wave(t, q), FR, THR, VDD, PUSH, DREF)
    assert got == pytest.approx(x, abs=1e-15)


@pytest.mark.parametrize("w", [350 * PS, 150 * PS])
def test_verdict_pulse_widths(w):
    """High pulse: its fall at 60 % minus its rise at 40 %; low pulse: the rise at 3h minus the fall before it."""
    hi = CLK[:-1] + [(3 * H + w, VDD), (3 * H + w + TR, 0.0), (FR.tstop, 0.0)]
    lo = [(0.0, 0.0), (H, 0.0), (H + TR, VDD), (3 * H - w, VDD), (3 * H - w + TR, 0.0), (3 * H, 0.0),
          (3 * H + TR, VDD), (FR.tstop, VDD)]
    d = _ramp(2.5 * H, 0.0, VDD)
    for search, clk in ((MPW_HIGH, hi), (MPW_LOW, lo)):
        t = _grid(clk, d)
        got, _ = cons.verdict(search, t, _wave(t, clk), _wave(t, d), _wave(t, d), FR, THR, VDD, PUSH, DREF)
        assert got == pytest.approx(w, abs=1e-15), search.label


# ---------------------------------------------------------------------------------------------
# 3. settle()

BISECTION = [(250 * PS, True), (50 * PS, False), (150 * PS, True), (100 * PS, True), (75 * PS, False),
             (87.5 * PS, True)]


@pytest.mark.parametrize("steps", [BISECTION, BISECTION[::-1]], ids=["search order", "reversed"])
def test_settle_value_and_resolution(steps):
    value, res = cons.settle(steps, "case")
    assert value == pytest.approx(87.5 * PS, abs=1e-18) and res == pytest.approx(12.5 * PS, abs=1e-18)


@pytest.mark.parametrize("steps, msg", [
    (BISECTION + [(300 * PS, False)], "not monotonic"),            # fails above the smallest passing
    (BISECTION + [(95 * PS, False)], "not monotonic"),
    ([(x, True) for x, _ in BISECTION], "no bracket"),
    ([(x, False) for x, _ in BISECTION], "no bracket"),
    ([(250 * PS, True), (100 * PS, False), (300 * PS, False)], "not monotonic"),
    ([(20 * PS, True), (50 * PS, False), (100 * PS, True)], "no failing offset below"),
])
def test_settle_refuses(steps, msg):
    with pytest.raises(MeasureError, match=msg):
        cons.settle(steps, "case")


def test_settle_floor():
    floor = 5.166667 * PS
    got = cons.settle([(100 * PS, True), (20 * PS, True), (floor, True)], "mpw", floor)
    assert got == (floor, 0.0)
    with pytest.raises(MeasureError, match="no bracket"):
        cons.settle([(100 * PS, True), (20 * PS, True), (floor + 2 * PS, True)], "mpw", floor)
    # a failing step at the floor: a normal bracket, not the floor rule
    value, res = cons.settle([(20 * PS, True), (floor, False)], "mpw", floor)
    assert (value, res) == (pytest.approx(20 * PS, abs=1e-18), pytest.approx(20 * PS - floor, abs=1e-18))


# ---------------------------------------------------------------------------------------------
# 4. pulse_width()

def test_pulse_width_takes_the_larger():
    d0 = {"g00": {"value": 90 * PS}, "g10": {"value": 200 * PS}}
    d1 = {"g00": {"value": 110 * PS}, "g10": {"value": 150 * PS}}
    slews = [5 * PS, 80 * PS]
    for results in ([d0, d1], [d1, d0]):
        assert cons.pulse_width(results, slews) == (slews, [110 * PS, 200 * PS])


def test_pulse_width_missing_point():
    with pytest.raises(MeasureError, match="g10"):
        cons.pulse_width([{"g00": {"value": 1e-10}, "g10": {"value": 2e-10}}, {"g00": {"value": 1e-10}}],
                         [5 * PS, 80 * PS])
    with pytest.raises(MeasureError):
        cons.pulse_width([], [5 * PS])


# ---------------------------------------------------------------------------------------------
# 5. x_range(), sources() and the deck's clamps, for every search of both cells

def _setups():
    header = kit.header_for("sky130_fd_sc_hd", "tt", VDD, 27)
    thr = Thresholds.from_header(header, VDD)
    out = []
    for name in ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2"):
        cell = cells.load(ROOT / "cells" / f"{name}.toml")
        base = jobspec.Setup(cell, cell.arcs[0], tuple(netlist.kit_ports(cell.kit, cell.name)),
                         Path(f"{name}.spice"), Path("models.lib"), "tt", 27, VDD, 1e-3, "trap", 10e-12, thr)
        cs = cons.CSetup(base, cell.constraint_setup["output"], cell.constraint_setup["load_ff"] * 1e-15, 10.0)
        out.append((cs, cons.axis(cell, header), cons.searches(cell)))
    return thr, out


THR_KIT, SETUPS = _setups()
ALL = [(cs, sl, s) for cs, sl, ss in SETUPS for s in ss]
ALL_IDS = [f"{cs.base.cell.short} {s.label}" for cs, _, s in ALL]
_PWL = re.compile(r"^V(\S+) \S+ 0 pwl\((.*)\)$", re.M)


def _tokens(body: str) -> list[str]:
    out, cur, depth = [], "", 0
    for ch in body:
        depth += (ch == "{") - (ch == "}")
        if ch == " " and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    return out + ([cur] if cur else [])


def _eval_sources(text: str, env: dict) -> dict[str, list[tuple[float, float]]]:
    def ev(tok):
        return eval(tok[1:-1], {"__builtins__": {}, "min": min, "max": max}, env) if tok[0] == "{" else float(tok)
    out = {}
    for pin, body in _PWL.findall(text):
        vals = [ev(tok) for tok in _tokens(body)]
        out[pin] = list(zip(vals[0::2], vals[1::2]))
    return out


def _points(cs, sl, s):
    for i, j in cons.points_of(s, sl):
        trc = ramp_full_time(sl[i], RISE, THR_KIT)
        trd = trc if s.kind == "mpw" else ramp_full_time(sl[j], RISE if s.edge == "rise" else FALL, THR_KIT)
        fr = cons.frame(cs, [sl[i], sl[j]])
        yield (i, j), fr, trc, trd, cons.x_range(s, fr, trc, trd)


def _offsets(xmin, xmax, trc):
    """The range, its printed ends (the deck's clamps are these) and, for a pulse, x = trc."""
    xs = list(np.linspace(xmin, xmax, 41)) + [float(f"{xmin:.6e}"), float(f"{xmax:.6e}")]
    return xs + ([trc] if xmin < trc < xmax else [])


@pytest.mark.parametrize("cs, sl, s", ALL, ids=ALL_IDS)
def test_pwl_points_in_order_over_the_range(cs, sl, s):
    text = cons.sources(cs, s)
    pins = {s.related_pin, cons.watched(s)}
    for g, fr, trc, trd, (xmin, xmax) in _points(cs, sl, s):
        assert xmin < xmax
        for x in _offsets(xmin, xmax, trc):
            src = _eval_sources(text, dict(h=fr.h, trc=trc, trd=trd, x=x))
            assert set(src) == pins
            for pin, pts in src.items():
                times = [p[0] for p in pts]
                assert all(b >= a for a, b in zip(times, times[1:])), (g, x, pin, times)
                assert times[-1] <= fr.tstop, (g, x, pin)


def _realised(cs, sl, s):
    """verdict's offset on the waveforms the sources give, against the x they were given (kit header)."""
    text = cons.sources(cs, s)
    bad = []
    for g, fr, trc, trd, (xmin, xmax) in _points(cs, sl, s):
        for x in _offsets(xmin, xmax, trc):
            src = _eval_sources(text, dict(h=fr.h, trc=trc, trd=trd, x=x))
            t = np.unique(np.concatenate([[p[0] for p in v] for v in src.values()]
                                         + [np.linspace(0, fr.tstop, 4001)]))
            w = {k: np.interp(t, [p[0] for p in v], [p[1] for p in v]) for k, v in src.items()}
            try:
                got, _ = cons.verdict(s, t, w[s.related_pin], w[cons.watched(s)], np.zeros_like(t), fr,
                                      THR_KIT, VDD, PUSH, 100 * PS)
            except MeasureError as e:
                bad.append((g, x, str(e)[:60]))
                continue
            if abs(got - x) > 0.5 * PS:                 # measure_job's own tolerance
                bad.append((g, x, got))
    return bad


MPW = [(cs, sl, s) for cs, sl, s in ALL if s.kind == "mpw"]
SETUP_HOLD = [(cs, sl, s) for cs, sl, s in ALL if s.kind != "mpw"]


@pytest.mark.parametrize("cs, sl, s", MPW, ids=[f"{cs.base.cell.short} {s.label}" for cs, _, s in MPW])
def test_realised_offset_over_the_range_pulse(cs, sl, s):
    assert _realised(cs, sl, s) == []


@pytest.mark.parametrize("cs, sl, s", SETUP_HOLD,
                         ids=[f"{cs.base.cell.short} {s.label}" for cs, _, s in SETUP_HOLD])
def test_realised_offset_over_the_range_setup_hold(cs, sl, s):
    assert _realised(cs, sl, s) == []


_CLAMP = "if x gt xmax\n  let x = xmax\nend\nif x lt xmin\n  let x = xmin\nend\n"


@pytest.mark.parametrize("cs, sl, s", ALL, ids=ALL_IDS)
def test_deck_clamps_x_to_the_range(cs, sl, s):
    deck = cons.job(cs, s, sl).deck
    blocks = re.split(r"^\* grid point ", deck, flags=re.M)[1:]
    pts = list(_points(cs, sl, s))
    assert len(blocks) == len(pts)
    for block, ((i, j), fr, trc, trd, (xmin, xmax)) in zip(blocks, pts):
        assert block.startswith(f"{cons.gid(i, j)}:")
        assert f"let xmin = {xmin:.6e}\nlet xmax = {xmax:.6e}\n" in block
        refs = re.findall(r"^alterparam x = (\S+)$", block, re.M)
        steps = block.split("* search step ")[1:]
        assert steps and len(refs) == len(steps) + (1 if "* reference capture" in block else 0)
        if "* reference capture" in block:
            assert refs[0] == f"{xmax:.6e}"            # the reference run sits at the far, easy end
        for st in steps:
            assert st.count("alterparam x = $&x") == 1
            assert _CLAMP in st.split("alterparam x")[0], st[:40]
    step_template = decks.template("constraint_step")
    assert step_template.index(_CLAMP) < step_template.index("alterparam x = $&x")


# ---------------------------------------------------------------------------------------------
# 6. measure_job(): a run folder that cannot give a number never gives one

NAMES = ["time", "v(clk)", "v(d)", "v(q)"]
# (x, margin of Q at tlim in V or None for no capture, ngspice's verdict)
STEPS = {"g00": [(250 * PS, 0.1, 1), (50 * PS, None, 0), (150 * PS, 0.1, 1), (100 * PS, 0.1, 1)],
         "g10": [(250 * PS, 0.1, 1), (50 * PS, None, 0), (150 * PS, None, 0), (200 * PS, 0.1, 1)]}
DREFS = {"g00ref": 300 * PS, "g10ref": 250 * PS}     # row 1 faster: a stale row-0 dref still passes
ORDER = ((0, 0), (1, 0))


def _write_dat(path: Path, d_pts, q_pts):
    t = np.unique(np.round(_grid(CLK, d_pts, q_pts, n=821), 18))     # distinct once printed to 13 digits
    cols = [t, _wave(t, CLK), _wave(t, d_pts), _wave(t, q_pts)]
    with open(path, "w") as f:
        f.write(" " + " ".join(NAMES) + " \n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.12e}" for v in row) + " \n")


def _run_folder(path: Path, steps=STEPS, log_x=None, log_ok=None, drop_line=None) -> Path:
    """ref and step .dat files of SETUP_RISE and the log lines ngspice prints for them."""
    log = []
    for rid, dref in DREFS.items():
        _write_dat(path / f"{rid}.dat", _ramp(TC - 1e-9 - 0.4 * TR, 0.0, VDD), _edge_at(OUT_R, TC + dref, True))
        log.append(f"ESCARP_REF {rid} {dref:G}")
    for g, rows in steps.items():
        tlim = TC + PUSH * DREFS[f"{g}ref"]
        for k, (x, m, ok) in enumerate(rows):
            sid = f"{g}s{k}"
            q = [(0.0, 0.0), (FR.tstop, 0.0)] if m is None else _edge_at(OUT_R, tlim - m / SLOPE, True)
            _write_dat(path / f"{sid}.dat", _ramp(TC - x - 0.4 * TR, 0.0, VDD), q)
            xs = (log_x or {}).get(sid, x)
            oks = (log_ok or {}).get(sid, ok)
            if sid != drop_line:
                log.append(f"ESCARP_STEP {sid} {xs:G} {oks}")
    (path / "ngspice.log").write_text("\n".join(log) + "\n")
    return path


def _measure(path: Path, steps=STEPS) -> dict:
    return cons.measure_job(path, search=SETUP_RISE, frames={"g00": FR, "g10": FR}, thr=THR, vdd=VDD,
                            output="Q", push=PUSH, related="CLK", order=ORDER, floors={},
                            steps_of={g: len(rows) for g, rows in steps.items()},
                            refs=tuple(DREFS))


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
    p = tmp_path / "g00s1.dat"
    lines = p.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " 1.0e-9garbled ", 1) if damage == "field" else lines[40].rsplit(" ", 2)[0]
    p.write_text("\n".join(lines) + "\n")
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
    (cons.TIE_V + 1 * MV, 0),           # just beyond the tie margin
    (-cons.TIE_V - 1 * MV, 1),
])
def test_measure_job_verdict_differs(tmp_path, m, ng_ok):
    steps = {g: list(v) for g, v in STEPS.items()}
    steps["g00"].append((120 * PS, m, ng_ok))
    with pytest.raises(MeasureError, match="g00s4: Python's verdict"):
        _measure(_run_folder(tmp_path, steps=steps), steps=steps)


@pytest.mark.parametrize("x, m, ng_ok, value, res", [
    (75 * PS, cons.TIE_V - 2 * MV, 0, 75 * PS, 25 * PS),      # Python passes: the value moves down
    (95 * PS, -cons.TIE_V + 2 * MV, 1, 100 * PS, 5 * PS),     # Python fails: the bracket tightens
])
def test_measure_job_tie_takes_python_verdict(tmp_path, x, m, ng_ok, value, res):
    steps = {g: list(v) for g, v in STEPS.items()}
    steps["g00"].append((x, m, ng_ok))
    got = _measure(_run_folder(tmp_path, steps=steps), steps=steps)["g00"]
    assert (got["value"], got["resolution"]) == (pytest.approx(value, abs=1e-15), pytest.approx(res, abs=1e-15))


# ---------------------------------------------------------------------------------------------
# 7. one setup_rising value against a second, separate ngspice run

def _last_cross(t, v, level: float, rising: bool, t0: float) -> float | None:
    s = v - level
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))
    idx = idx[t[idx] >= t0]
    if not idx.size:
        return None
    i = idx[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def _pwl(pts) -> str:
    return " ".join(f"{a:.12e} {b:.6g}" for a, b in pts)


@pytest.mark.ngspice
def test_setup_value_second_simulation(tmp_path):
    name = "sky130_fd_sc_hd__dfxtp_1"
    cell = cells.load(ROOT / "cells" / f"{name}.toml")
    header = kit.header_for(cell.kit, "tt", VDD, 27)
    thr = Thresholds.from_header(header, VDD)
    p = kit.violation_delay_degrade_pct(cell.kit, "tt", VDD, 27, name)
    net = ROOT / "build" / "netlists" / f"{name}.spice"
    assert net.is_file(), f"{net} missing: run `escarp build` first"
    assert re.search(rf"^\.subckt {name} CLK D VGND VNB VPB VPWR Q\s*$", net.read_text(), re.M | re.I)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file()

    # The search: the shipped grid's first point g00 alone (same frame, seed and steps as in the full job).
    bdir = tmp_path / "build"
    bdir.mkdir()
    (bdir / "netlists").symlink_to(net.parent)
    base = jobspec.Setup(cell, cell.arcs[0], tuple(netlist.kit_ports(cell.kit, name)),
                     Path("../../netlists") / net.name, build.models_path(), "tt", 27, VDD, 1e-3, "trap",
                     10e-12, thr)
    cs = cons.CSetup(base, cell.constraint_setup["output"], cell.constraint_setup["load_ff"] * 1e-15, p)
    slews = cons.axis(cell, header)
    search = next(s for s in cons.searches(cell) if s.timing_type == "setup_rising" and s.edge == "rise")
    g00 = jobs.run_all([cons.job(cs, search, slews[:1])], bdir, 1)[0].measures["g00"]
    x, dref_search = g00["value"], g00["dref"]

    # The second run: plain ramps of the g00 transitions, breakpoints off the 10 ps step lattice.
    trc = ramp_full_time(slews[0], RISE, thr)
    trf = ramp_full_time(slews[0], FALL, thr)
    t1, t2, t3, tstop = 503.7123 * PS, 1517.3911 * PS, 3012.4567 * PS, 4531.1 * PS
    tref = 2041.2377 * PS
    tc_nom = t3 + trc / 2
    clk = [(0, 0), (t1, 0), (t1 + trc, VDD), (t2, VDD), (t2 + trf, 0), (t3, 0), (t3 + trc, VDD)]

    def d(t0, rising):
        tr = trc if rising else trf
        return [(0, 0 if rising else VDD), (t0, 0 if rising else VDD), (t0 + tr, VDD if rising else 0)]

    def at(off, tr):
        """D's start for its 50 % crossing `off` before CLK's 50 %."""
        return tc_nom - off - tr / 2

    text = decks.render_text((CASES / "constraint_setup_dfxtp_1.sp").read_text(), {
        "x_ps": f"{x / PS:.3f}", "models": models, "netlist": net, "cl": f"{cs.load:.6e}",
        "clk": _pwl(clk), "d_rref": _pwl(d(tref, True)), "d_rat": _pwl(d(at(x, trc), True)),
        "d_r70": _pwl(d(at(0.7 * x, trc), True)), "d_fref": _pwl(d(tref, False)),
        "d_fat": _pwl(d(at(x, trf), False)), "tstop": f"{tstop:.12e}", "maxstep": "10p"},
        "constraint_setup_dfxtp_1")
    run = ngspice.run(text, tmp_path / "own", {"own": None})
    cols = ["time", "v(clk)", "v(drat)", "v(qrref)", "v(qrat)", "v(qr70)", "v(qfref)", "v(qfat)"]
    w = dict(zip(cols, np.loadtxt(run.run_dir / "own.dat", skiprows=1).T))
    t = w["time"]
    tc = _last_cross(t, w["v(clk)"], thr.input_level(RISE), True, t3)
    # the deck placed D where the search's definition puts x: related 50 % minus constrained 50 %
    assert tc - _last_cross(t, w["v(drat)"], thr.input_level(RISE), True, t2) == pytest.approx(x, abs=0.5 * PS)

    def delay(q, rising):
        tq = _last_cross(t, w[q], thr.output_level(RISE if rising else FALL), rising, t3)
        return None if tq is None else tq - tc

    def meets(q, rising, dref):
        """push-out: 50 % by tc + (1 + p/100)·dref, and past the far slew threshold at the end."""
        dq = delay(q, rising)
        far = thr.slew_levels(RISE)[1] if rising else thr.slew_levels(FALL)[0]
        end_ok = w[q][-1] > far if rising else w[q][-1] < far
        return dq is not None and dq <= (1 + p / 100) * dref and end_ok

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
    assert dref_r == pytest.approx(dref_search, abs=1 * PS)      # the solver floor of architecture §7
    assert meets("v(qrat)", True, dref_r)
    assert not meets("v(qr70)", True, dref_r)
    # the fall_constraint's edge at the rise value: another verdict, so a swapped edge is caught
    assert not meets("v(qfat)", False, dref_f)
