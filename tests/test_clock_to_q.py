"""Clock-to-Q stimulus and refinement tests"""
from __future__ import annotations

import math
import random
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from escarp import build, decks, jobspec, ngspice
from escarp.cells import CellError, load
from escarp.jobs import Outcome
from escarp.measure import FALL, RISE, MeasureError, Thresholds, ramp_full_time
from escarp.nldm import clock_to_q
from escarp.table import Table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8
MAXSTEP = 10e-12


class StubHeader:
    """What Thresholds.from_header and clock_to_q.axes read from an escarp.kit.Header"""

    def __init__(self, pct: dict[str, float], derate: float):
        self._pct = pct
        self.derate = derate
        self.default_max_transition = 1.5      # in time_unit
        self.time_unit_s = 1e-9

    def pct(self, name: str) -> float:
        return self._pct[name]


def _pct(inputs, outputs, rise, fall):
    return {
        "input_threshold_pct_rise": inputs[0], "input_threshold_pct_fall": inputs[1],
        "output_threshold_pct_rise": outputs[0], "output_threshold_pct_fall": outputs[1],
        "slew_lower_threshold_pct_rise": rise[0], "slew_upper_threshold_pct_rise": rise[1],
        "slew_lower_threshold_pct_fall": fall[0], "slew_upper_threshold_pct_fall": fall[1],
    }


# Skew one header, so that a swapped slew pair, a dropped derate or a factor of 2 misplaces a ramp
HEADERS = {
    "even": StubHeader(_pct((50, 50), (50, 50), (20, 80), (20, 80)), 1.0),
    "skewed": StubHeader(_pct((40, 60), (45, 55), (10, 90), (30, 70)), 0.5),
}


def setup_for(cell_file: Path, header: StubHeader) -> jobspec.Setup:
    cell = load(cell_file)
    ports = tuple(p["name"] for p in cell.pins if p["direction"] != "internal")
    return jobspec.Setup(cell, cell.arcs[0], ports, Path("netlist.spice"), Path("models.lib"), "tt", 27.0,
                         VDD, 1e-3, "trap", MAXSTEP, Thresholds.from_header(header, VDD))


DFXTP = ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml"
DLCLKP = ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml"

_SOURCE = re.compile(r"^V(?P<name>\S+) (?P<node>\S+) 0 pwl\((?P<body>[^()]*)\)$")


def parse_sources(text: str) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    out = {}
    for line in text.splitlines():
        match = _SOURCE.match(line)
        assert match, f"not a PWL source line: {line!r}"
        assert match["name"] == match["node"]
        numbers = [float(x) for x in match["body"].split()]
        assert len(numbers) % 2 == 0
        out[match["node"]] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return out


def pwl_crossings(t, v, level, direction):
    """Times where a PWL crosses `level` going up (+1) or down (-1); a sample on the level counts once."""
    out = []
    for i in range(len(t) - 1):
        a, b = v[i] - level, v[i + 1] - level
        if (direction > 0 and a < 0 <= b) or (direction < 0 and a > 0 >= b):
            out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def ramps(t, v):
    """Each monotone stretch of a PWL between two flat stretches: (times, values)."""
    out, i = [], 0
    while i < len(t) - 1:
        if v[i + 1] == v[i]:
            i += 1
            continue
        sign, j = np.sign(v[i + 1] - v[i]), i
        while j < len(t) - 1 and v[j + 1] != v[j] and np.sign(v[j + 1] - v[j]) == sign:
            j += 1
        out.append((t[i:j + 1], v[i:j + 1]))
        i = j
    return out


def held(source, ta, tb, level) -> bool:
    """The PWL sits at `level` over all of [ta, tb] (a PWL is its points: the ends and those between)."""
    t, v = source
    inside = v[(t > ta) & (t < tb)]
    return bool(np.all(inside == level) and np.all(np.interp([ta, tb], t, v) == level))


def _loads_cases(cell_file, header):
    cell = load(cell_file)
    slews, loads = clock_to_q.axes(cell, header)

    # Take every load, as a row job does, and the lightest alone, which settles soonest
    return [(slew, subset) for slew in slews for subset in (loads, loads[:1])]


def _ids(cases):
    return [f"{slew * 1e12:.4g}ps-{len(subset)}loads" for slew, subset in cases]


# Check the axes

def test_log_axis():
    axis = clock_to_q.log_axis(5e-12, 1.5e-9, 7)
    assert axis[0] == pytest.approx(5e-12, rel=1e-12, abs=0) and axis[-1] == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    ratios = np.diff(np.log(axis))
    assert np.allclose(ratios, ratios[0], rtol=1e-9)
    for bad in ((0, 1, 3), (2, 1, 3), (1, 2, 1)):
        with pytest.raises(ValueError):
            clock_to_q.log_axis(*bad)


def test_axes_top_slew_is_default_max_transition():
    slews, loads = clock_to_q.axes(load(DFXTP), HEADERS["even"])
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(5e-12, rel=1e-6, abs=0) and slews[-1] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert loads[0] == pytest.approx(0.5e-15, rel=1e-6, abs=0) and loads[-1] == pytest.approx(160e-15, rel=1e-6, abs=0)


# Check the stimulus

@pytest.mark.parametrize("header_name", sorted(HEADERS))
@pytest.mark.parametrize("slew, loads", _loads_cases(DFXTP, HEADERS["even"]),
                         ids=_ids(_loads_cases(DFXTP, HEADERS["even"])))
def test_dfxtp_stimulus(header_name, slew, loads):
    # Render the sources
    setup = setup_for(DFXTP, HEADERS[header_name])
    thresholds = setup.thr
    text, windows, tstop = clock_to_q.stimulus(setup, slew, loads)
    sources = parse_sources(text)
    assert set(sources) == {"CLK", "D"}
    for name, (t, _v) in sources.items():
        assert np.all(np.diff(t) > 0), f"{name}: PWL times not increasing"
    assert set(windows) == {"rise", "fall"}
    assert max(w[1] for w in windows.values()) <= tstop

    # Find the CLK edges
    clk_t, clk_v = sources["CLK"]
    rises = pwl_crossings(clk_t, clk_v, thresholds.input_level(RISE), +1)
    falls = pwl_crossings(clk_t, clk_v, thresholds.input_level(FALL), -1)

    # Expect one rise per window
    for name, d_level in (("rise", 1), ("fall", 0)):
        w0, w1 = windows[name]
        inside = [tc for tc in rises if w0 <= tc <= w1]
        assert len(inside) == 1, f"{name} window {w0:.4g}..{w1:.4g} s: CLK rises at {inside}"
        assert not [tc for tc in falls if w0 <= tc <= w1], f"{name} window holds a CLK fall"
        tc = inside[0]

        # Settle D 0.5 ns early
        assert held(sources["D"], tc - 0.5e-9, w1, d_level * VDD), f"{name}: D not at {d_level} from tc-0.5 ns"

        # Capture the opposite level first
        before = [t for t in rises if t < w0]
        assert before, f"{name}: no earlier CLK rise sets Q"
        tp = before[-1]
        assert held(sources["D"], tp - 0.5e-9, tp + 0.5e-9, (1 - d_level) * VDD), \
            f"{name}: the capture at {tp:.4g} s is not of D={1 - d_level}"

    # Time every CLK ramp
    for rt, rv in ramps(clk_t, clk_v):
        direction = RISE if rv[-1] > rv[0] else FALL
        assert {rv[0], rv[-1]} == {0.0, VDD}
        lo, hi = thresholds.slew_levels(direction)
        t_lo = np.interp(lo, rv, rt) if direction == RISE else np.interp(lo, rv[::-1], rt[::-1])
        t_hi = np.interp(hi, rv, rt) if direction == RISE else np.interp(hi, rv[::-1], rt[::-1])

        # PWL times are printed to 12 significant digits, far below the 1e-6 relative tolerance
        assert rt[-1] - rt[0] == pytest.approx(ramp_full_time(slew, direction, thresholds), rel=1e-6, abs=0)
        assert abs(t_hi - t_lo) * thresholds.derate == pytest.approx(slew, rel=1e-6, abs=0)


def test_skewed_header_ramps_differ():
    """The skewed header's 0-100 % times differ by 2x, so the ramp check can tell rise from fall"""
    thresholds = Thresholds.from_header(HEADERS["skewed"], VDD)
    assert (ramp_full_time(100e-12, FALL, thresholds)
            == pytest.approx(2 * ramp_full_time(100e-12, RISE, thresholds), rel=1e-6, abs=0))
    assert ramp_full_time(100e-12, RISE, thresholds) == pytest.approx(100e-12 / 0.5 / 0.8, rel=1e-6, abs=0)


@pytest.mark.parametrize("header_name", sorted(HEADERS))
@pytest.mark.parametrize("slew, loads", _loads_cases(DLCLKP, HEADERS["even"]),
                         ids=_ids(_loads_cases(DLCLKP, HEADERS["even"])))
def test_dlclkp_stimulus(header_name, slew, loads):
    # Render the sources
    setup = setup_for(DLCLKP, HEADERS[header_name])
    thresholds = setup.thr
    text, windows, tstop = clock_to_q.stimulus(setup, slew, loads)
    sources = parse_sources(text)
    assert set(sources) == {"CLK", "GATE"}
    gate_t, gate_v = sources["GATE"]
    assert np.all(gate_v == VDD), "GATE not held at 1"

    # Expect one edge per window
    clk_t, clk_v = sources["CLK"]
    assert np.all(np.diff(clk_t) > 0)
    rises = pwl_crossings(clk_t, clk_v, thresholds.input_level(RISE), +1)
    falls = pwl_crossings(clk_t, clk_v, thresholds.input_level(FALL), -1)
    for name, want, other in (("rise", rises, falls), ("fall", falls, rises)):
        w0, w1 = windows[name]
        assert len([t for t in want if w0 <= t <= w1]) == 1, f"{name} window: not one CLK {name}"
        assert not [t for t in other if w0 <= t <= w1], f"{name} window: CLK moves both ways"
    assert max(w[1] for w in windows.values()) <= tstop

    # Time every CLK ramp
    for rt, rv in ramps(clk_t, clk_v):
        direction = RISE if rv[-1] > rv[0] else FALL
        assert rt[-1] - rt[0] == pytest.approx(ramp_full_time(slew, direction, thresholds), rel=1e-6, abs=0)


def test_input_without_level_fails():
    setup = setup_for(CASES / "cell_no_level.toml", HEADERS["even"])
    with pytest.raises(CellError, match=r"input DE has no level for CLK->Q"):
        clock_to_q.stimulus(setup, 50e-12, [1e-15, 10e-15])


def test_level_in_one_edge_only_fails():
    setup = setup_for(DFXTP, HEADERS["even"])
    bad = replace(setup.arc, rise=replace(setup.arc.rise, state={"D": 1, "CLK": 0}))
    with pytest.raises(CellError, match="pin CLK has a level in one edge's state only"):
        clock_to_q.stimulus(replace(setup, arc=bad), 50e-12, [1e-15])


def test_job_deck_one_tran_per_load():
    setup = setup_for(DFXTP, HEADERS["even"])
    loads = [1e-15, 4e-15, 16e-15]
    deck, expects, windows = clock_to_q.job_deck(setup, "dfxtp_1__CLK-Q__probe", 50e-12, loads)
    assert list(expects) == ["p0", "p1", "p2"]
    assert re.findall(r"^alterparam cl = (\S+)$", deck, re.M) == [f"{cl:.6e}" for cl in loads]
    assert len(re.findall(r"^tran 1p \S+ 0 1\.000000e-11$", deck, re.M)) == 3

    # Leave only {cl} unrendered
    assert re.findall(r"\{[^{}\n]*\}|[{}]", deck) == ["{cl}"]


# Move breakpoints off dyadic gaps

def _gaps(sources):
    times = sorted({t for points in sources.values() for t, _ in points})
    return times, [(b - a) / MAXSTEP for a, b in zip(times, times[1:])]


def _dyadic(g):
    return abs(g * 64 - round(g * 64)) < 1e-6


def _case(g1, g2, b_ramp=2.0):
    """A: a 25.3 ps ramp from 1.0013 ns, then a fall g2 steps after B's last point.
    B: a b_ramp-step ramp starting g1 steps after A's ramp end. No other gap is dyadic."""
    a_end = 1.0013e-9 + 25.3e-12
    b0 = a_end + g1 * MAXSTEP
    b1 = b0 + b_ramp * MAXSTEP
    a2 = b1 + g2 * MAXSTEP
    return {"A": [(0.0, 0.0), (1.0013e-9, 0.0), (a_end, VDD), (a2, VDD), (a2 + 25.3e-12, 0.0)],
            "B": [(0.0, 0.0), (b0, 0.0), (b1, VDD)]}, a2


def _same_waveform(before, after, tstop):
    ts = np.linspace(0.0, tstop, 1000)
    for name in before:
        t0, v0 = zip(*before[name])
        t1, v1 = zip(*after[name])
        assert np.allclose(np.interp(ts, t0, v0), np.interp(ts, t1, v1), rtol=0, atol=1e-12), name


def test_off_dyadic_splits_874p5_and_560p5():
    sources, a2 = _case(874.5, 560.5)
    assert [g for g in _gaps(sources)[1] if g >= 1 and _dyadic(g)] == pytest.approx([874.5, 2.0, 560.5])

    # Split the gaps
    tstop = a2 + 25.3e-12 + 100.3 * MAXSTEP
    out, tstop2 = jobspec.off_dyadic(sources, tstop, MAXSTEP)
    b0 = sources["B"][1][0]
    added_b = sorted(set(out["B"]) - set(sources["B"]))
    added_a = sorted(set(out["A"]) - set(sources["A"]))

    # Expect B to own the breakpoint 874.5 steps after A's ramp end, and A the one 560.5 steps after B's
    assert added_b[0][0] == pytest.approx(b0 - MAXSTEP / 3, rel=1e-12, abs=0)
    assert added_b[0][1] == 0.0
    assert added_a == [pytest.approx((a2 - MAXSTEP / 3, VDD), rel=1e-12, abs=0)]

    # Split B's 2-step ramp too
    assert added_b[1][0] == pytest.approx(b0 + 20e-12 - MAXSTEP / 3, rel=1e-12, abs=0)
    assert added_b[1][1] == pytest.approx(VDD * (20 - 10 / 3) / 20, rel=1e-12)

    # Keep tstop, 100.3 steps late
    assert tstop2 == tstop

    # Check waveforms and gaps
    _same_waveform(sources, out, tstop)
    times, gaps = _gaps(out)
    assert not [g for g in gaps if g >= 1 and _dyadic(g)]
    assert not _dyadic((tstop2 - times[-1]) / MAXSTEP)


def test_off_dyadic_leaves_560p51_alone():
    sources, a2 = _case(874.3, 560.51, b_ramp=2.1)
    tstop = a2 + 25.3e-12 + 100.3 * MAXSTEP
    out, tstop2 = jobspec.off_dyadic(sources, tstop, MAXSTEP)
    assert out == sources and tstop2 == tstop


def test_off_dyadic_moves_tstop():
    sources, a2 = _case(874.3, 560.51, b_ramp=2.1)
    last = a2 + 25.3e-12
    for steps in (100.0, 100.5, 64.25):
        out, tstop = jobspec.off_dyadic(sources, last + steps * MAXSTEP, MAXSTEP)
        assert tstop == pytest.approx(last + (steps + 1 / 3) * MAXSTEP, rel=1e-12, abs=0)
        assert not _dyadic((tstop - last) / MAXSTEP)


def test_off_dyadic_random_breakpoints():
    """Random breakpoints end with no dyadic gap of 1 step or more, tstop's included, and no waveform moved"""
    generator = random.Random(0)
    for _ in range(200):
        # Draw sources from seed 0
        sources = {}
        t = 0.0
        for name in ("A", "B", "C"):
            points, v = [(0.0, 0.0)], 0.0
            for _k in range(4):
                on_grid = generator.randint(1, 900) + generator.randint(0, 64) / 64
                t += generator.choice([on_grid, generator.uniform(1, 900)]) * MAXSTEP
                points.append((t, v))
                v = VDD - v
                t += generator.choice([0.5, 1, 2, 2.5, 1.7]) * MAXSTEP
                points.append((t, v))
            sources[name] = points
        tstop = t + generator.choice([100, 100.5, 37.3]) * MAXSTEP

        # Split and check every gap
        out, tstop2 = jobspec.off_dyadic(sources, tstop, MAXSTEP)
        _same_waveform(sources, out, tstop)
        times, gaps = _gaps(out)
        assert not [g for g in gaps if g >= 1 and _dyadic(g)]
        assert not _dyadic((tstop2 - times[-1]) / MAXSTEP)
        for points in out.values():
            assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def _dyadic_case():
    raw = tomllib.loads((CASES / "timestep_dyadic_dfxtp_1.toml").read_text())
    sources = {name: [tuple(p) for p in points] for name, points in raw["sources"].items()}
    return raw, sources


def _deck(raw, sources, tstop):
    netlist = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    assert netlist.is_file(), f"{netlist} missing: run `escarp build` first"
    source_lines = "\n".join(f"V{p} {p} 0 {jobspec.pwl(points)}" for p, points in sources.items())
    return decks.render_text((CASES / "timestep_dyadic_dfxtp_1.sp").read_text(), {
        "models": build.models_path(), "netlist": netlist, "sources": source_lines, "cl": f"{raw['load_f']:.6e}",
        "tstop": f"{tstop:.12e}", "maxstep": f"{raw['maxstep_s']:.6e}"}, "timestep_dyadic_dfxtp_1")


def test_dyadic_case_has_the_gap():
    raw, sources = _dyadic_case()
    gap = (sources["CLK"][9][0] - sources["D"][4][0]) / raw["maxstep_s"]
    assert gap == pytest.approx(560.5, abs=1e-9)
    out, _ = jobspec.off_dyadic(sources, raw["tstop_s"], raw["maxstep_s"])
    assert out != sources


@pytest.mark.ngspice
def test_dyadic_gap_aborts_ngspice_and_off_dyadic_fixes_it(tmp_path):
    # Abort on the dyadic gap
    raw, sources = _dyadic_case()
    with pytest.raises(ngspice.JobError) as error:
        ngspice.run(_deck(raw, sources, raw["tstop_s"]), tmp_path / "before", {"p0": None})
    too_small = [line for line in error.value.lines if "Timestep too small" in line]
    assert too_small and "time = 5.625e-08" in too_small[0]

    # Rerun off the gap
    fixed, tstop = jobspec.off_dyadic(sources, raw["tstop_s"], raw["maxstep_s"])
    result = ngspice.run(_deck(raw, fixed, tstop), tmp_path / "after", {"p0": None})
    t = np.loadtxt(tmp_path / "after" / "p0.dat", skiprows=1)[:, 0]
    assert result.rows["p0"] == len(t) and t[-1] == pytest.approx(tstop, rel=1e-9, abs=0)


# Judge errors between grid points

@pytest.mark.parametrize("ref, bound", [
    (1e-9, 50e-12),        # 5 % of 1 ns is 50 ps, above 2 ps
    (10e-12, 2e-12),       # 5 % of 10 ps is 0.5 ps, below 2 ps
])
@pytest.mark.parametrize("sign", [1, -1])
def test_within(ref, bound, sign):
    assert clock_to_q.within(sign * bound * 0.999, ref, 5, 2)
    assert not clock_to_q.within(sign * bound * 1.001, ref, 5, 2)
    assert clock_to_q.within(sign * bound * 0.999, -ref, 5, 2)      # negative reference, by size
    assert not clock_to_q.within(sign * bound * 1.001, -ref, 5, 2)


def test_within_takes_the_larger_bound():
    assert clock_to_q.within(3e-12, 1e-9, 5, 2)        # past 2 ps, inside 5 % of 1 ns
    assert clock_to_q.within(1.5e-12, 10e-12, 5, 2)    # past 5 % of 10 ps, inside 2 ps


SL = [10e-12, 40e-12, 160e-12]
CL = [1e-15, 3e-15, 9e-15, 27e-15]


def bilinear(sl, cl):
    return 20e-12 + 0.3 * sl + 4e3 * cl + 1e15 * sl * cl


def table_of(f, sl=SL, cl=CL):
    return Table(sl, cl, [[f(a, b) for b in cl] for a in sl])


def test_between_errors():
    tables = {"cell_rise": table_of(bilinear), "cell_fall": table_of(lambda a, b: 2 * bilinear(a, b))}
    centre = (25e-12, 6e-15)
    centres = {centre: {"cell_rise": bilinear(*centre) + 1e-12, "cell_fall": 2 * bilinear(*centre) - 3e-12}}
    rows = clock_to_q.between_errors(tables, centres)
    assert len(rows) == 2
    by_kind = {r["kind"]: r for r in rows}
    assert by_kind["cell_rise"]["err"] == pytest.approx(-1e-12, abs=1e-18)    # interp - sim
    assert by_kind["cell_fall"]["err"] == pytest.approx(3e-12, abs=1e-18)
    assert by_kind["cell_rise"]["interp"] == pytest.approx(bilinear(*centre), rel=1e-12, abs=0)
    assert (by_kind["cell_rise"]["slew"], by_kind["cell_rise"]["load"]) == centre


def bend_slew(size):
    # Bend along slew by `size` a grid step, a second difference of 0.6 x size
    return lambda sl, cl: bilinear(sl, cl) + size * math.log(sl / SL[0]) / math.log(4)


def bend_load(size):
    # Bend along load (ratio 3) by `size` a grid step, a second difference of 0.5 x size
    return lambda sl, cl: bilinear(sl, cl) + size * math.log(cl / CL[0]) / math.log(3)


@pytest.mark.parametrize("centre", [(25e-12, 2e-15), (100e-12, 18e-15), (25e-12, 18e-15), (100e-12, 6e-15)])
def test_refine_axis(centre):
    assert clock_to_q.refine_axis(table_of(bend_slew(50e-12)), *centre) == "slew"
    assert clock_to_q.refine_axis(table_of(bend_load(50e-12)), *centre) == "load"

    # Bend along both, slew 30 ps against load 5 ps, then 6 ps against 25 ps
    both_slew = lambda a, b: bend_slew(50e-12)(a, b) + bend_load(10e-12)(a, b) - bilinear(a, b)
    both_load = lambda a, b: bend_slew(10e-12)(a, b) + bend_load(50e-12)(a, b) - bilinear(a, b)
    assert clock_to_q.refine_axis(table_of(both_slew), *centre) == "slew"
    assert clock_to_q.refine_axis(table_of(both_load), *centre) == "load"


# Collect points into tables

KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def measures(sl, cl, scale=1.0):
    return {kind: scale * (i + 1) * bilinear(sl, cl) for i, kind in enumerate(KINDS)}


def test_collect_maps_points_in_order():
    specs = [jobspec.JobSpec("a", "", {}, None, ((SL[0], CL[0]), (SL[0], CL[1]))),
             jobspec.JobSpec("b", "", {}, None, ((SL[1], CL[2]),))]
    results = [{"p0": measures(SL[0], CL[0]), "p1": measures(SL[0], CL[1])}, {"p0": measures(SL[1], CL[2])}]
    got = clock_to_q.collect(specs, results)
    assert got == {(SL[0], CL[0]): results[0]["p0"], (SL[0], CL[1]): results[0]["p1"],
                   (SL[1], CL[2]): results[1]["p0"]}


def test_tables_slew_on_index_1():
    points = {(a, b): measures(a, b) for a in SL for b in CL}
    tables = clock_to_q.tables(points, SL, CL)
    assert set(tables) == set(KINDS)
    corners = [tables["cell_rise"].values[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4
    for i, kind in enumerate(KINDS):
        table = tables[kind]
        assert list(table.index_1) == SL and list(table.index_2) == CL
        f = lambda a, b: (i + 1) * bilinear(a, b)

        # Look up beyond and inside
        for sl, cl in ((300e-12, 50e-15), (5e-12, 0.5e-15), (100e-12, 18e-15)):
            assert table.lookup(sl, cl) == pytest.approx(f(sl, cl), rel=1e-12, abs=0)


def test_tables_missing_point_named():
    points = {(a, b): measures(a, b) for a in SL for b in CL}
    del points[(SL[1], CL[2])]
    with pytest.raises(MeasureError, match=re.escape(f"({SL[1]!r}, {CL[2]!r})")):
        clock_to_q.tables(points, SL, CL)


# Measure a written waveform

def test_measure_job(tmp_path):
    thresholds = Thresholds.from_header(HEADERS["skewed"], VDD)

    # Rise CLK at 1 ns and 5 ns (0-100 % in 100 ps), Q after the first and fall Q after the second
    t = np.arange(0, 8e-9 + 1e-15, 1e-12)
    clk = np.interp(t, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 5e-9, 5.1e-9], [0, 0, VDD, VDD, 0, 0, VDD])
    q = np.interp(t, [0, 1.2e-9, 1.4e-9, 5.3e-9, 5.7e-9], [0, 0, VDD, VDD, 0])

    # Draw 1 and 2 mA triangles over 100 ps from VPWR (negative current), 1 uA steady from VPB
    ipwr = np.interp(t, [0, 1.0e-9, 1.05e-9, 1.1e-9, 5.0e-9, 5.05e-9, 5.1e-9], [0, 0, -1e-3, 0, 0, -2e-3, 0])
    ipb = np.full_like(t, -1e-6)
    with open(tmp_path / "p0.dat", "w") as f:
        f.write(" time v(clk) v(q) i(vvpwr) i(vvpb)\n")
        for row in zip(t, clk, q, ipwr, ipb):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")

    # Measure both windows
    got = clock_to_q.measure_job(tmp_path, related="CLK", pin="Q", n=1,
                                 windows={"rise": (0.9e-9, 2.9e-9), "fall": (4.9e-9, 7e-9)},
                                 rise_in="rise", fall_in="rise", thr=thresholds, vdd=VDD)["p0"]

    # Energy by hand is VDD x (triangle charge + 1 uA x window)
    assert got["rise_energy"] == pytest.approx(VDD * (0.5 * 1e-3 * 0.1e-9 + 1e-6 * 2.0e-9), rel=1e-6, abs=0)
    assert got["fall_energy"] == pytest.approx(VDD * (0.5 * 2e-3 * 0.1e-9 + 1e-6 * 2.1e-9), rel=1e-6, abs=0)
    assert (got["rise_window"], got["fall_window"]) == (pytest.approx(2.0e-9, rel=1e-6, abs=0),
                                                         pytest.approx(2.1e-9, rel=1e-6, abs=0))
    assert got["rise_swing"] == pytest.approx(VDD, abs=1e-12)

    # Take the input at 40 % of its ramp, the output at 45 % rising and 55 % falling, derate 0.5
    assert got["cell_rise"] == pytest.approx((1.2e-9 + 0.45 * 0.2e-9) - (1e-9 + 0.4 * 0.1e-9), abs=1e-15)
    assert got["cell_fall"] == pytest.approx((5.3e-9 + 0.45 * 0.4e-9) - (5e-9 + 0.4 * 0.1e-9), abs=1e-15)
    assert got["rise_transition"] == pytest.approx(0.8 * 0.2e-9 * 0.5, abs=1e-15)
    assert got["fall_transition"] == pytest.approx(0.4 * 0.4e-9 * 0.5, abs=1e-15)


def test_energy_tables_hand_calculation():
    """rise_power is supply energy less leakage over the window less VDD * C * (Q's swing in the window),
    fall_power less leakage"""
    sl, cl = [10e-12, 100e-12], [1e-15, 10e-15]

    # Close the rise window 10 mV short of VDD at the heavier load
    swing = {1e-15: VDD, 10e-15: VDD - 0.01}
    points = {(a, b): {"rise_energy": 50e-15 + 1e3 * a + b * VDD * swing[b], "fall_energy": 30e-15 + 2e3 * a + 1e-3 * b,
                       "rise_window": 2e-9, "fall_window": 3e-9, "rise_swing": swing[b]} for a in sl for b in cl}
    tables = clock_to_q.energy_tables(points, sl, cl, leak_w=1e-6, vdd=VDD)
    assert tables["rise_power"].lookup(10e-12, 10e-15) == pytest.approx(50e-15 + 1e3 * 10e-12 - 2e-15, rel=1e-9, abs=0)
    assert tables["rise_power"].lookup(10e-12, 1e-15) == pytest.approx(50e-15 + 1e3 * 10e-12 - 2e-15, rel=1e-9, abs=0)
    assert tables["fall_power"].lookup(100e-12, 1e-15) == pytest.approx(30e-15 + 2e3 * 100e-12 + 1e-18 - 3e-15,
                                                                        rel=1e-9, abs=0)
    with pytest.raises(KeyError):
        clock_to_q.energy_tables({}, sl, cl, 0.0, VDD)


# Refine on analytic measures

def _fake_run_all(f, log):
    def run_all(specs, build_dir, jobs=None, label="jobs"):
        log.append([spec.name for spec in specs])
        return [Outcome(spec.name, {clock_to_q.point_id(i): f(sl, cl) for i, (sl, cl) in enumerate(spec.points)},
                        False, 0.0, 0, len(spec.points)) for spec in specs]
    return run_all


def _kinds(g):
    return lambda sl, cl: {kind: (i + 1) * g(sl, cl) for i, kind in enumerate(KINDS)}


@pytest.mark.parametrize("bend, added", [
    (lambda sl, cl: 20e-12 + 0.3 * sl + 4e3 * cl, None),                        # bilinear: no round
    (lambda sl, cl: 20e-12 + 30e-12 * math.log(sl / 1e-12) + 4e3 * cl, "rows"),
    (lambda sl, cl: 20e-12 + 0.3 * sl + 30e-12 * math.log(cl / 1e-16), "cols"),
])
def test_characterise_arc_refines(monkeypatch, tmp_path, bend, added):
    # Characterise on stand-in jobs
    f = _kinds(bend)
    log = []
    monkeypatch.setattr(build, "run_all", _fake_run_all(f, log))
    setup = setup_for(DFXTP, HEADERS["even"])
    report = build.CellReport(setup.cell.name)
    tables, errors, points, slews, loads = build.characterise_arc(setup, HEADERS["even"], tmp_path, 1, report)
    assert errors

    # Return exactly the final grid
    assert set(points) == {(a, b) for a in slews for b in loads}
    assert list(tables["cell_rise"].index_1) == slews and list(tables["cell_rise"].index_2) == loads

    # Meet the refinement bound
    worst = max(errors, key=lambda e: abs(e["err"]) / max(abs(e["sim"]) * clock_to_q.REFINE_PCT / 100,
                                                          clock_to_q.REFINE_PS * 1e-12))
    assert clock_to_q.within(worst["err"], worst["sim"], clock_to_q.REFINE_PCT, clock_to_q.REFINE_PS), worst

    # Refine along the bent axis
    table = tables["cell_rise"]
    n1, n2 = len(table.index_1), len(table.index_2)
    if added is None:
        assert (n1, n2) == (7, 7) and report.refine == [] and len(log) == 1
    elif added == "rows":
        assert n1 > 7 and n2 == 7 and all(r["cols_ff"] == [] for r in report.refine)
    else:
        assert n2 > 7 and n1 == 7 and all(r["rows_ps"] == [] for r in report.refine)

    # File values at their points
    for i, kind in enumerate(KINDS):
        values = tables[kind].values
        for a, sl in enumerate(tables[kind].index_1):
            for b, cl in enumerate(tables[kind].index_2):
                assert values[a, b] == f(sl, cl)[kind]

    # Run no job twice
    names = [name for round_names in log for name in round_names]
    assert len(names) == len(set(names))
