"""Waveform measurement tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from escarp.measure import (
    FALL,
    RISE,
    MeasureError,
    Thresholds,
    crossings,
    delay,
    edge_time,
    ramp_full_time,
    ramp_transition,
    read_wrdata,
    transition,
)

HERE = Path(__file__).parent
FIXTURE = HERE / "cases" / "wrdata_rc_ramp.dat"
DECK = HERE / "cases" / "wrdata_rc_ramp.sp"
COLUMNS = ["time", "v(inr)", "v(outr)", "v(inf)", "v(outf)"]
FIXTURE_ROWS = 411  # ngspice 45, "No. of Data Rows : 411"
PS = 1e-12
EPS = 1e-6  # 1 uV past or short of a threshold


def thresholds(**overrides):
    base = dict(
        input_rise=50, input_fall=50, output_rise=50, output_fall=50,
        slew_lower_rise=20, slew_lower_fall=20, slew_upper_rise=80, slew_upper_fall=80,
        derate=1.0, v_low=0.0, v_high=1.8,
    )
    base.update(overrides)
    return Thresholds(**base)


def pwl(points, step=1 * PS, stop=None):
    """Sample a PWL given as (ps, V) pairs every `step`"""
    tp = np.array([p[0] for p in points]) * PS
    vp = np.array([p[1] for p in points], dtype=float)
    stop = tp[-1] if stop is None else stop
    t = np.arange(0.0, stop + step / 2, step)
    return t, np.interp(t, tp, vp)


# Read the thresholds

# Give eight distinct values and a swing off ground, so that any swapped field or level formula shows
EIGHT = dict(
    input_rise=41, input_fall=57, output_rise=44, output_fall=53,
    slew_lower_rise=12, slew_lower_fall=23, slew_upper_rise=86, slew_upper_fall=74,
    derate=1.0, v_low=0.2, v_high=2.0,
)


class Header:
    """Stands for the kit header object, with pct(Liberty attribute name) and derate"""

    def __init__(self, pct, derate):
        self._pct, self.derate = pct, derate

    def pct(self, name):
        return self._pct[name]


HEADER_PCT = {
    "input_threshold_pct_rise": 41.0, "input_threshold_pct_fall": 57.0,
    "output_threshold_pct_rise": 44.0, "output_threshold_pct_fall": 53.0,
    "slew_lower_threshold_pct_rise": 12.0, "slew_lower_threshold_pct_fall": 23.0,
    "slew_upper_threshold_pct_rise": 86.0, "slew_upper_threshold_pct_fall": 74.0,
}


def test_from_header_maps_rise_to_rise_and_fall_to_fall():
    got = Thresholds.from_header(Header(HEADER_PCT, 0.6), vdd=1.8)
    assert got == Thresholds(**{**EIGHT, "derate": 0.6, "v_low": 0.0, "v_high": 1.8})
    assert got.input_level(RISE) == pytest.approx(0.41 * 1.8)
    assert got.input_level(FALL) == pytest.approx(0.57 * 1.8)
    assert got.output_level(RISE) == pytest.approx(0.44 * 1.8)
    assert got.output_level(FALL) == pytest.approx(0.53 * 1.8)
    assert got.slew_levels(RISE) == pytest.approx((0.12 * 1.8, 0.86 * 1.8))
    assert got.slew_levels(FALL) == pytest.approx((0.23 * 1.8, 0.74 * 1.8))

    # Swing off ground, 0.2 V + 41 % of 1.8 V
    assert Thresholds(**EIGHT).input_level(RISE) == pytest.approx(0.938)


@pytest.mark.parametrize("missing", sorted(HEADER_PCT))
def test_from_header_missing_attribute_fails_by_name(missing):
    pct = {name: value for name, value in HEADER_PCT.items() if name != missing}
    with pytest.raises(MeasureError, match=missing):
        Thresholds.from_header(Header(pct, 1.0), vdd=1.8)


def test_from_header_missing_derate_fails():
    class NoDerate:
        def pct(self, name):
            return HEADER_PCT[name]

    with pytest.raises(MeasureError, match="slew_derate_from_library"):
        Thresholds.from_header(NoDerate(), vdd=1.8)


@pytest.mark.parametrize("field", ["input_rise", "output_fall", "slew_lower_rise", "slew_upper_fall"])
def test_pct_limits(field):
    # Fail on or past limits
    lo, hi = (0.001, 99.999)
    if field.startswith("slew_lower"):
        thresholds(**{field: lo})
        with pytest.raises(MeasureError, match="outside"):
            thresholds(**{field: 0.0})
    elif field.startswith("slew_upper"):
        thresholds(**{field: hi})
        with pytest.raises(MeasureError, match="outside"):
            thresholds(**{field: 100.0})
    else:
        thresholds(**{field: lo})
        thresholds(**{field: hi})
        for bad in (0.0, 100.0, -1.0, float("nan")):
            with pytest.raises(MeasureError):
                thresholds(**{field: bad})


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_lower_must_be_below_upper(edge):
    thresholds(**{f"slew_lower_{edge}": 49.999, f"slew_upper_{edge}": 50.0})
    with pytest.raises(MeasureError, match=f"slew_lower_threshold_pct_{edge}"):
        thresholds(**{f"slew_lower_{edge}": 50.0, f"slew_upper_{edge}": 50.0})
    with pytest.raises(MeasureError, match=f"slew_lower_threshold_pct_{edge}"):
        thresholds(**{f"slew_lower_{edge}": 80.0, f"slew_upper_{edge}": 20.0})


def test_derate_and_swing_limits():
    thresholds(derate=1e-9)
    for bad in (0.0, -1.0, float("nan"), float("inf")):
        with pytest.raises(MeasureError, match="slew_derate_from_library"):
            thresholds(derate=bad)

    # Check the swing
    thresholds(v_low=0.0, v_high=1e-9)
    with pytest.raises(MeasureError, match="v_high"):
        thresholds(v_low=0.0, v_high=0.0)
    with pytest.raises(MeasureError, match="v_high"):
        thresholds(v_low=1.8, v_high=0.0)


def test_bad_direction_fails():
    t, v = pwl([(0, 0.0), (100, 1.8)])
    with pytest.raises(MeasureError, match="direction"):
        edge_time(t, v, 0.9, 0)
    with pytest.raises(MeasureError, match="direction"):
        transition(t, v, 2, thresholds())


# Go 1 uV either side

def _case(name, s):
    """Waveforms and the call that uses threshold `name`, s=+1 just past it and s=-1 just short"""
    eight = Thresholds(**EIGHT)
    lo, hi = EIGHT["v_low"], EIGHT["v_high"]
    level = lo + EIGHT[name] / 100 * (hi - lo)  # not taken from the code under test
    full_rise = pwl([(0, lo), (300, lo), (400, hi), (600, hi)])[1]
    full_fall = pwl([(0, hi), (300, hi), (400, lo), (600, lo)])[1]
    t, peak = pwl([(0, lo), (100, level + s * EPS), (150, level + s * EPS), (250, lo), (600, lo)])
    _, trough = pwl([(0, hi), (100, level - s * EPS), (150, level - s * EPS), (250, hi), (600, hi)])
    late_peak = pwl([(0, lo), (300, lo), (400, level + s * EPS), (600, level + s * EPS)])[1]
    late_trough = pwl([(0, hi), (300, hi), (400, level - s * EPS), (600, level - s * EPS)])[1]
    early_rise = pwl([(0, lo), (100, hi), (600, hi)])[1]
    early_fall = pwl([(0, hi), (100, lo), (600, lo)])[1]
    from_below = pwl([(0, level - s * EPS), (100, level - s * EPS), (200, hi), (600, hi)])[1]
    from_above = pwl([(0, level + s * EPS), (100, level + s * EPS), (200, lo), (600, lo)])[1]

    # Use inverting arcs, so that code taking both thresholds from one pin's edge fails
    return {
        "input_rise": lambda: delay(t, peak, full_fall, RISE, FALL, eight),
        "input_fall": lambda: delay(t, trough, full_rise, FALL, RISE, eight),
        "output_rise": lambda: delay(t, early_fall, late_peak, FALL, RISE, eight),
        "output_fall": lambda: delay(t, early_rise, late_trough, RISE, FALL, eight),
        "slew_lower_rise": lambda: transition(t, from_below, RISE, eight),
        "slew_upper_rise": lambda: transition(t, peak, RISE, eight),
        "slew_lower_fall": lambda: transition(t, trough, FALL, eight),
        "slew_upper_fall": lambda: transition(t, from_above, FALL, eight),
    }[name]


EIGHT_NAMES = [name for name in EIGHT if name not in ("derate", "v_low", "v_high")]


@pytest.mark.parametrize("name", EIGHT_NAMES)
def test_one_microvolt_past_threshold_crosses(name):
    assert _case(name, +1)() > 0


@pytest.mark.parametrize("name", EIGHT_NAMES)
def test_one_microvolt_short_of_threshold_fails(name):
    with pytest.raises(MeasureError, match="no (rise|fall) crossing"):
        _case(name, -1)()


# Find crossings

def test_crossings_interpolate_and_direction():
    assert crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 0.0], 0.25) == [(0.25, 1), (2.75, -1)]


def test_sample_on_level_counts_once():
    assert crossings([0, 1, 2], [0.0, 0.9, 1.8], 0.9) == [(1.0, 1)]
    assert crossings([0, 1, 2], [1.8, 0.9, 0.0], 0.9) == [(1.0, -1)]

    # Count a level run once
    assert crossings([0, 1, 2, 3], [0.0, 0.9, 0.9, 1.8], 0.9) == [(2.0, 1)]


def test_touching_level_is_no_crossing():
    assert crossings([0, 1, 2], [0.0, 0.9, 0.0], 0.9) == []
    assert crossings([0, 1, 2], [0.9, 1.8, 1.8], 0.9) == []


@pytest.mark.parametrize(
    "t, v",
    [
        ([0, 1], [0.0]),  # lengths differ
        ([0], [0.0]),  # one sample
        ([0, 1, 1], [0.0, 1.0, 2.0]),  # time repeats
        ([0, 2, 1], [0.0, 1.0, 2.0]),  # time goes back
        ([0, 1, 2], [0.0, float("nan"), 2.0]),
    ],
)
def test_garbled_arrays_fail(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


# Take the last crossing

# Rise fast (50 % at 50 ps), fall (250 ps) and rise slowly (500 ps), or rise slowly (100 ps), fall (350 ps)
# and rise fast (525 ps)
NONMONO = {
    "fast_then_slow": ([(0, 0), (100, 1.8), (200, 1.8), (300, 0), (400, 0), (600, 1.8), (700, 1.8)], 500.0),
    "slow_then_fast": ([(0, 0), (200, 1.8), (300, 1.8), (400, 0), (500, 0), (550, 1.8), (700, 1.8)], 525.0),
}


@pytest.mark.parametrize("case", sorted(NONMONO))
def test_edge_time_takes_last_crossing(case):
    points, last = NONMONO[case]
    t, v = pwl(points)
    assert edge_time(t, v, 0.9, RISE) == pytest.approx(last * PS, abs=1e-6 * PS)
    first = points[1][0] / 2
    assert edge_time(t, v, 0.9, RISE, stop=300 * PS) == pytest.approx(first * PS, abs=1e-6 * PS)
    with pytest.raises(MeasureError, match=r"window \[.*6e-10 s\]"):
        edge_time(t, v, 0.9, RISE, start=last * PS + PS, stop=600 * PS)


@pytest.mark.parametrize("case", sorted(NONMONO))
def test_delay_takes_last_crossings(case):
    points, last = NONMONO[case]
    t, vin = pwl(points)
    shifted = [(p + 30, x) for p, x in points]
    _, vout = pwl([(0, 0)] + shifted, stop=t[-1])
    assert delay(t, vin, vout, RISE, RISE, thresholds()) == pytest.approx(30 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("order", ["fast_then_slow", "slow_then_fast"])
def test_transition_takes_last_edge(order):
    fast, slow = 100, 300
    a, b = (fast, slow) if order == "fast_then_slow" else (slow, fast)
    t, v = pwl([(0, 0), (a, 1.8), (a + 100, 1.8), (a + 200, 0), (1000, 0), (1000 + b, 1.8), (1800, 1.8)])
    assert transition(t, v, RISE, thresholds()) == pytest.approx(0.6 * b * PS, rel=1e-9, abs=0)


def test_transition_upper_before_lower_fails():
    # Rise fully, then fall through 20 % and come back only to 50 %, so the last 20 % is after the last 80 %
    t, v = pwl([(0, 0), (100, 1.8), (200, 1.8), (300, 0), (400, 0.9), (500, 0.9)])
    with pytest.raises(MeasureError, match="not after"):
        transition(t, v, RISE, thresholds())


def test_delay_output_before_input_fails():
    t, vin = pwl([(0, 0), (200, 0), (300, 1.8), (400, 1.8)])
    _, vout = pwl([(0, 0), (100, 1.8), (400, 1.8)])
    with pytest.raises(MeasureError, match="not after"):
        delay(t, vin, vout, RISE, RISE, thresholds())


# Derate and ramp transitions

def test_derate_multiplies_transition():
    t, v = pwl([(0, 0), (100, 1.8), (200, 1.8)])
    assert transition(t, v, RISE, thresholds()) == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert transition(t, v, RISE, thresholds(derate=0.5)) == pytest.approx(30 * PS, rel=1e-9, abs=0)


def test_ramp_full_time_per_edge_and_inverse():
    wide_fall = thresholds(slew_lower_fall=10, slew_upper_fall=90, derate=0.5)
    assert ramp_full_time(60 * PS, RISE, wide_fall) == pytest.approx(200 * PS, rel=1e-6, abs=0)  # 60 / 0.5 / 0.6
    assert ramp_full_time(60 * PS, FALL, wide_fall) == pytest.approx(150 * PS, rel=1e-6, abs=0)  # 60 / 0.5 / 0.8
    for direction in (RISE, FALL):
        assert (ramp_transition(ramp_full_time(37 * PS, direction, wide_fall), direction, wide_fall)
                == pytest.approx(37 * PS, rel=1e-6, abs=0))
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            ramp_full_time(bad, RISE, wide_fall)


@pytest.mark.parametrize("direction", [RISE, FALL])
def test_ramp_of_index_measures_as_index(direction):
    derated = Thresholds(**{**EIGHT, "derate": 0.7})
    full = ramp_full_time(80 * PS, direction, derated)
    a, b = (derated.v_low, derated.v_high) if direction == RISE else (derated.v_high, derated.v_low)
    t, v = pwl([(0, a), (100, a), (100 + full / PS, b), (100 + full / PS + 100, b)], step=0.1 * PS)
    assert transition(t, v, direction, derated) == pytest.approx(80 * PS, rel=1e-6, abs=0)


# Read wrdata files

def test_read_fixture():
    data = read_wrdata(FIXTURE, ["time", "V(OUTR)", "v(inf)"], rows=FIXTURE_ROWS)
    assert list(data) == ["time", "V(OUTR)", "v(inf)"]
    assert all(len(column) == FIXTURE_ROWS for column in data.values())
    assert data["time"][0] == 0.0 and data["time"][-1] == pytest.approx(400 * PS, rel=1e-6, abs=0)
    assert data["V(OUTR)"][0] == 0.0 and data["v(inf)"][0] == 1.8


def _garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return ""
    if how == "blank lines only":
        return "\n \n"
    if how == "header only":
        return lines[0]
    if how == "no vecnames":
        return "".join(lines[1:])
    if how == "no singlescale":
        return " time v(inr) time v(outr)\n 0 0 0 0\n 1e-12 0.1 1e-12 0.2\n"
    if how == "non-numeric":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif how == "short row":
        lines[5] = " ".join(lines[5].split()[:-1]) + "\n"
    elif how == "long row":
        lines[5] = lines[5].rstrip() + " 1.0\n"
    elif how == "nan":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    elif how == "inf":
        lines[5] = lines[5].replace(lines[5].split()[2], "inf")
    elif how == "time repeats":
        lines[6] = lines[6].replace(lines[6].split()[0], lines[5].split()[0], 1)
    elif how == "time goes back":
        lines[5], lines[6] = lines[6], lines[5]
    elif how == "truncated":
        lines = lines[:-1]
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    return "".join(lines)


GARBLED = [
    ("empty", "empty"),
    ("blank lines only", "empty"),
    ("header only", "no data rows"),
    ("no vecnames", "wr_vecnames"),
    ("no singlescale", "wr_singlescale"),
    ("non-numeric", "not numeric"),
    ("short row", "fields"),
    ("long row", "fields"),
    ("nan", "not finite"),
    ("inf", "not finite"),
    ("time repeats", "does not increase"),
    ("time goes back", "does not increase"),
    ("truncated", "fields|not numeric"),
]


@pytest.mark.parametrize("how, message", GARBLED)
def test_garbled_wrdata_fails(tmp_path, how, message):
    path = tmp_path / "out.dat"
    path.write_text(_garble(FIXTURE.read_text(), how))
    names = ["time", "v(inr)"] if how == "no singlescale" else ["time", "v(outr)"]
    with pytest.raises(MeasureError, match=message) as error:
        read_wrdata(path, names)
    assert str(path) in str(error.value)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "none.dat", ["time"])


def test_name_not_in_header_fails():
    with pytest.raises(MeasureError, match=r"'v\(x\)' not in header"):
        read_wrdata(FIXTURE, ["time", "v(x)"])


@pytest.mark.parametrize("rows", [FIXTURE_ROWS - 1, FIXTURE_ROWS + 1])
def test_row_count_fails(rows):
    with pytest.raises(MeasureError, match=f"expected {rows}"):
        read_wrdata(FIXTURE, ["time"], rows=rows)


# Drive a ramp into RC

# Ramp 0 to V in Tr into R-C (tau = RC), for t <= Tr and after it
#     v_out(t) = V/Tr * (t - tau*(1 - exp(-t/tau)))
#     v_out(t) = V - V*tau/Tr * (exp(Tr/tau) - 1) * exp(-t/tau)
# solved with brentq, against it sampled at 1 ps and ngspice on wrdata_rc_ramp.sp (the .dat's source)
V, TR, TAU = 1.8, 100 * PS, 10e3 * 10e-15  # R = 10 kOhm, C = 10 fF


def v_rc(t):
    if t <= TR:
        return V / TR * (t - TAU * (1 - np.exp(-t / TAU)))
    return V - V * TAU / TR * (np.exp(TR / TAU) - 1) * np.exp(-t / TAU)


def t_at(share):
    return brentq(lambda t: v_rc(t) - share * V, 0.0, 20 * TAU, xtol=1e-20, rtol=1e-13)


DELAY_50 = t_at(0.5) - TR / 2  # both edges, as the fall is V less the rise
SLEW_2080 = t_at(0.8) - t_at(0.2)


def closed_form(direction):
    t = np.arange(0, 1001) * PS
    vin = np.clip(t / TR, 0, 1) * V
    vout = np.array([v_rc(x) for x in t])
    return (t, vin, vout) if direction == RISE else (t, V - vin, V - vout)


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    # Run the deck
    run = tmp_path_factory.mktemp("wrdata_rc_ramp")
    shutil.copy(DECK, run / DECK.name)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not on PATH"
    process = subprocess.run(
        [ngspice, "-b", DECK.name], cwd=run, capture_output=True, text=True, timeout=60,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )

    # Check the log
    log = process.stdout + process.stderr
    assert process.returncode == 0, log
    for bad in ("aborted", "failed!", "Timestep too small", "singular", "Error"):
        assert bad not in log, log
    match = re.search(r"No\. of Data Rows : (\d+)", log)
    assert match, log
    return read_wrdata(run / "wrdata_rc_ramp.dat", COLUMNS, rows=int(match.group(1)))


def from_ngspice(data, direction):
    input_name, output_name = ("v(inr)", "v(outr)") if direction == RISE else ("v(inf)", "v(outf)")
    return data["time"], data[input_name], data[output_name]


def test_fixture_is_this_decks_output(ngspice_run):
    fixed = read_wrdata(FIXTURE, COLUMNS, rows=FIXTURE_ROWS)
    t = fixed["time"]
    for name in COLUMNS[1:]:
        fresh = np.interp(t, ngspice_run["time"], ngspice_run[name])
        assert np.max(np.abs(fresh - fixed[name])) < 1e-4, name


def test_hand_values():
    # Expect the delay between the step's 0.69*tau and the slow ramp's tau. 20-80 of the step is 1.386*tau.
    assert 0.69 * TAU < DELAY_50 < TAU
    assert SLEW_2080 > 1.386 * TAU


def _agrees(measure, expect):
    try:
        return abs(measure() / expect - 1) <= 0.005
    except MeasureError:
        return False


@pytest.mark.parametrize("direction", [RISE, FALL])
@pytest.mark.parametrize("source", ["closed_form", "ngspice"])
def test_rc_ramp_against_closed_form(request, direction, source):
    if source == "closed_form":
        t, vin, vout = closed_form(direction)
    else:
        t, vin, vout = from_ngspice(request.getfixturevalue("ngspice_run"), direction)
    d, o = direction, -direction

    # Put the other edge at 10/90, so that its thresholds read a transition that misses
    edge, other = ("rise", "fall") if d == RISE else ("fall", "rise")
    good = thresholds(**{f"slew_lower_{other}": 10, f"slew_upper_{other}": 90})
    swapped = thresholds(**{f"slew_lower_{edge}": 10, f"slew_upper_{edge}": 90})

    assert _agrees(lambda: delay(t, vin, vout, d, d, good), DELAY_50)
    assert _agrees(lambda: transition(t, vout, d, good), SLEW_2080)

    # Miss with anything swapped
    assert not _agrees(lambda: delay(t, vin, vout, o, d, good), DELAY_50)
    assert not _agrees(lambda: delay(t, vin, vout, d, o, good), DELAY_50)
    assert not _agrees(lambda: delay(t, vin, vout, o, o, good), DELAY_50)
    assert not _agrees(lambda: delay(t, vout, vin, d, d, good), DELAY_50)
    assert not _agrees(lambda: transition(t, vout, o, good), SLEW_2080)
    assert not _agrees(lambda: transition(t, vout, d, swapped), SLEW_2080)
    assert not _agrees(lambda: transition(t, vout, d, thresholds(derate=0.5)), SLEW_2080)


def test_window_integral_hand_case_and_bounds():
    """A triangle of 2 mA peak over 100 ps is 1e-13 C, with the window's ends between samples"""
    from escarp.measure import window_integral
    t = np.array([0.0, 1e-10, 1.5e-10, 2e-10, 4e-10])
    y = np.array([0.0, 0.0, 2e-3, 0.0, 0.0])
    assert window_integral(t, y, 0.5e-10, 3e-10) == pytest.approx(0.5 * 2e-3 * 1e-10, rel=1e-12, abs=0)

    # Stop half-way up the rising side, 1/8 of the triangle
    assert window_integral(t, y, 0.0, 1.25e-10) == pytest.approx(0.125 * 1e-13, rel=1e-12, abs=0)
    for t0, t1 in ((-1e-12, 1e-10), (1e-10, 5e-10), (2e-10, 2e-10)):
        with pytest.raises(MeasureError):
            window_integral(t, y, t0, t1)
