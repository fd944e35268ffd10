"""Setup, hold and pulse width searches"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from ..cells import Cell, CellError
from ..measure import FALL, RISE, MeasureError, Thresholds, edge_time, ramp_full_time, read_wrdata
from ..jobspec import JobSpec, Setup
from ..table import Table
from . import clock_to_q

FIRST_STEPS = 10          # first point, row 0 and column 0
FIRST_HALF_S = 100e-12
ROW_HALF_S = 50e-12       # row 0 and column 0
SEEDED_STEPS = 8          # points seeded from their neighbours
SEEDED_HALF_S = 10e-12

# Accept ngspice's verdict this near the limit, because it decides from times printed to 6 digits.
TIE_V = 5e-3
MARGIN_S = 0.2e-9         # clearance of the constrained edge


@dataclass(frozen=True)
class Search:
    pin: str               # constrained pin, or the clock for min_pulse_width
    related_pin: str
    timing_type: str       # setup_rising | hold_rising | min_pulse_width
    edge: str              # rise | fall, or a high | low pulse
    criterion: str         # push-out | glitch | pulse | swing
    guess_s: float
    data_pin: str = ""     # input the pulse captures
    data: int = 0          # level it captures

    @property
    def kind(self) -> str:
        return {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "mpw"}[self.timing_type]

    @property
    def captured(self) -> int:
        """Return the level the related edge must capture, after the edge for setup, before it for hold."""
        if self.kind == "mpw":
            return self.data
        after = 1 if self.edge == "rise" else 0
        return after if self.kind == "setup" else 1 - after

    @property
    def label(self) -> str:
        if self.kind == "mpw":
            return f"{self.pin} min_pulse_width {'high' if self.edge == 'rise' else 'low'} {self.data_pin}={self.data}"
        return f"{self.pin}/{self.related_pin} {self.timing_type} {self.edge}"


def searches(cell: Cell) -> list[Search]:
    out = []
    for c in cell.constraints:
        for edge in ("rise", "fall"):
            out.append(Search(c["pin"], c["related_pin"], c["timing_type"], edge, c[edge],
                              float(c["guess_ps"]) * 1e-12))
    for m in cell.pulse_widths:
        for pulse, edge in (("high", "rise"), ("low", "fall")):
            for data, crit in sorted(m[pulse].items()):
                out.append(Search(m["pin"], m["pin"], "min_pulse_width", edge, crit,
                                  float(m["guess_ps"]) * 1e-12, m["data_pin"], int(data)))
    return out


@dataclass(frozen=True)
class CSetup:
    base: Setup        # its arc is unused
    output: str
    load: float
    degrade_pct: float
    header: str = ""   # signoff's model header, in place of the kit's section
    netlist: str = ""  # signoff's netlist, in place of the build's


def axis(cell: Cell, header) -> list[float]:
    slews, _ = clock_to_q.axes(cell, header)
    return clock_to_q.log_axis(slews[0], slews[-1], int(cell.constraint_setup["slews"]))


def _levels(thr: Thresholds):
    lo_r, hi_r = thr.slew_levels(RISE)
    hi_f, lo_f = thr.slew_levels(FALL)[1], thr.slew_levels(FALL)[0]
    return lo_r, hi_r, lo_f, hi_f


@dataclass(frozen=True)
class Frame:
    """Times of one grid point (s)"""
    h: float
    t_init: float
    t_test: float
    t_end: float
    tstop: float


def frame(cs: CSetup, slews: list[float]) -> Frame:
    """Return the times of one grid point, from its related and constrained transitions."""
    thr = cs.base.thr
    tr = max(ramp_full_time(s, d, thr) for s in slews for d in (RISE, FALL))
    h = 2.5 * tr + clock_to_q.SETTLE_BASE_S + clock_to_q.SETTLE_PER_F * cs.load + 2 * MARGIN_S

    # Keep edges off the lattice
    step = cs.base.maxstep_s
    h = (math.ceil(h / step) + 1 / 3) * step
    t_test = 3 * h
    t_end = t_test + h - MARGIN_S
    return Frame(h, h, t_test, t_end, (math.ceil((t_test + h + tr) / step) + 2 / 3) * step)


def x_range(s: Search, fr: Frame, trc: float, trd: float) -> tuple[float, float]:
    """Return the offsets that keep every PWL point in order and the constrained edge in the window."""
    tc50 = fr.t_test + trc / 2
    if s.kind == "mpw":
        # Keep the pulse's 50 % width x above trc/2, below which two trc ramps no longer cross 50 %.
        xmin = trc / 2 + 1e-12
        if s.edge == "rise":                            # high pulse from 3h, ending in the window
            xmax = fr.t_end - trc - fr.t_test
        else:                                           # low pulse ending at 3h, after the data change
            xmax = fr.t_test - (1.5 * fr.h + trc + MARGIN_S)
        if not xmin < xmax:
            raise CellError(f"{s.label}: no room for the pulse (h {fr.h:.3e} s)")
        return xmin, xmax
    # Let the pin move from 1.5h, when the first capture has settled.
    if s.kind == "setup":
        earliest = 1.5 * fr.h + MARGIN_S
        xmax = tc50 - trd / 2 - earliest
        xmin = tc50 + trd / 2 - fr.t_end
    else:
        earliest = 1.5 * fr.h + trd + MARGIN_S          # after the pre-edge level
        xmin = earliest - tc50 + trd / 2
        xmax = fr.t_end - trd / 2 - tc50
    if not xmin < xmax:
        raise CellError(f"{s.label}: no room for the constrained edge (h {fr.h:.3e} s)")
    return xmin, xmax


def mpw_sources(cs: CSetup, s: Search) -> str:
    """Return the clock, a high pulse from 3h or a low pulse ending at 3h of 50 % width x, and the data
    pin, 1-c at the edge at h and then c."""
    v = cs.base.vdd
    clk, d, c = s.pin, s.data_pin, s.captured
    if s.edge == "rise":
        rel = (f"V{clk} {clk} 0 pwl(0 0 {{h}} 0 {{h+trc}} {v:g} {{2*h}} {v:g} {{2*h+trc}} 0 {{3*h}} 0 "
               f"{{3*h+min(x,trc)}} {{{v:g}*min(x,trc)/trc}} {{3*h+max(x,trc)}} {{{v:g}*min(x,trc)/trc}} "
               f"{{3*h+x+trc}} 0)")
        t_data = "2.5*h"
    else:
        rel = (f"V{clk} {clk} 0 pwl(0 0 {{h}} 0 {{h+trc}} {v:g} {{3*h-x}} {v:g} "
               f"{{3*h-x+min(x,trc)}} {{{v:g}-{v:g}*min(x,trc)/trc}} {{3*h-x+max(x,trc)}} "
               f"{{{v:g}-{v:g}*min(x,trc)/trc}} {{3*h+trc}} {v:g} {{4*h}} {v:g} {{4*h+trc}} 0)")
        t_data = "1.5*h"
    data = (f"V{d} {d} 0 pwl(0 {(1 - c) * v:g} {{{t_data}}} {(1 - c) * v:g} "
            f"{{{t_data}+trc}} {c * v:g})")
    side = [p for p in cs.base.cell.pins if p["direction"] == "input" and p["name"] not in (clk, d)]
    if side:
        raise CellError(f"{cs.base.cell.name}: inputs {[p['name'] for p in side]} need a level for {s.label}")
    return rel + "\n" + data


def sources(cs: CSetup, s: Search) -> str:
    """Return the PWL sources in the params h, trc, trd and x, related edges at h, 2h, 3h (the test
    edge) and 4h."""
    if s.kind == "mpw":
        return mpw_sources(cs, s)
    v = cs.base.vdd
    rel = (f"V{s.related_pin} {s.related_pin} 0 pwl(0 0 {{h}} 0 {{h+trc}} {v:g} {{2*h}} {v:g} "
           f"{{2*h+trc}} 0 {{3*h}} 0 {{3*h+trc}} {v:g} {{4*h}} {v:g} {{4*h+trc}} 0)")
    c = s.captured
    pre = (1 - c) if s.kind == "setup" else c            # level just before the test edge
    post = 1 - pre
    start = "3*h+trc/2-x-trd/2" if s.kind == "setup" else "3*h+trc/2+x-trd/2"
    pts = [f"0 {(1 - c) * v:g}"]
    if s.kind == "hold":                                  # set c early
        pts += [f"{{1.5*h}} {(1 - c) * v:g}", f"{{1.5*h+trd}} {pre * v:g}"]
    pts += [f"{{{start}}} {pre * v:g}", f"{{{start}+trd}} {post * v:g}"]
    side = [p for p in cs.base.cell.pins if p["direction"] == "input" and p["name"] not in (s.pin, s.related_pin)]
    if side:
        raise CellError(f"{cs.base.cell.name}: inputs {[p['name'] for p in side]} need a level for {s.label}")
    return rel + "\n" + f"V{s.pin} {s.pin} 0 pwl(" + " ".join(pts) + ")"


def out_target(cs: CSetup, s: Search) -> int:
    """Return the output's level after a good capture."""
    return s.captured


def check_text(cs: CSetup, s: Search, fr: Frame) -> str:
    thr = cs.base.thr
    out = cs.output.lower()
    lo_r, hi_r, lo_f, hi_f = _levels(thr)
    target = out_target(cs, s)
    if s.criterion == "push-out":
        v50 = thr.output_level(RISE if target else FALL)
        far = hi_r if target else lo_f
        rel = "gt" if target else "lt"
        return (f"meas tran vq find v({out}) at=$&tlim\n"
                f"meas tran ve find v({out}) at={fr.t_end:.12e}\n"
                f"let okv = (vq {rel} {v50:.6g}) and (ve {rel} {far:.6g})")
    if s.criterion == "glitch":
        if target:                                  # held high
            return (f"meas tran vx min v({out}) from={fr.t_test:.12e} to={fr.t_end:.12e}\n"
                    f"let okv = vx gt {cs.base.vdd - lo_f:.6g}")
        return (f"meas tran vx max v({out}) from={fr.t_test:.12e} to={fr.t_end:.12e}\n"
                f"let okv = vx lt {lo_r:.6g}")
    if s.criterion == "pulse":
        if not target:
            raise CellError(f"{s.label}: a pulse criterion needs an output that goes high")
        v50 = thr.output_level(RISE)
        return (f"meas tran vq find v({out}) at=$&tlim\n"
                f"meas tran vx min v({out}) from=$&tlim to={fr.t_end:.12e}\n"
                f"let okv = (vq gt {v50:.6g}) and (vx gt {v50:.6g})")
    if s.criterion == "swing":
        if not target:
            raise CellError(f"{s.label}: a swing criterion needs an output pulse that goes high")
        return (f"meas tran vx max v({out}) from={fr.t_test:.12e} to={fr.t_end:.12e}\n"
                f"let okv = vx gt {hi_r:.6g}")
    raise CellError(f"{s.label}: unknown criterion {s.criterion}")


def grid_order(slews: list[float]) -> list[tuple[int, int]]:
    """Return the grid points row by row from the fastest related transition."""
    return [(i, j) for i in range(len(slews)) for j in range(len(slews))]


def gid(i: int, j: int) -> str:
    return f"g{i}{j}"


@dataclass(frozen=True)
class Point:
    """One searched point of a job"""
    pid: str               # a letter and digits
    related: float         # related pin transition (s)
    constrained: float     # constrained pin transition (s), the related one for a pulse width
    seed: str              # ngspice expression of the bracket's centre
    half: float            # half bracket (s)
    steps: int
    seed_out: str          # vector that keeps the result for later seeds


def point_seed(i: int, j: int) -> tuple[str, float, int]:
    """Return (seed expression, half bracket s, steps) of a grid point's search."""
    # Seed from the neighbours
    if i == 0 and j == 0:
        return "guess", FIRST_HALF_S, FIRST_STEPS
    if i == 0:
        return f"r0c{j - 1}", ROW_HALF_S, FIRST_STEPS
    if j == 0:
        return f"r{i - 1}c0", ROW_HALF_S, FIRST_STEPS
    return f"r{i}c{j - 1} + r{i - 1}c{j} - r{i - 1}c{j - 1}", SEEDED_HALF_S, SEEDED_STEPS


def watched(s: Search) -> str:
    """Return the input saved beside the related pin, the constrained pin or a pulse's data pin."""
    return s.data_pin if s.kind == "mpw" else s.pin


def points_of(s: Search, slews: list[float]) -> list[tuple[int, int]]:
    """Return the grid points, one axis for a pulse width and two for setup and hold."""
    if s.kind == "mpw":
        return [(i, 0) for i in range(len(slews))]
    return grid_order(slews)


def grid_points(s: Search, slews: list[float]) -> list[Point]:
    """Return the first grid's points, each seeded from its searched neighbours."""
    out = []
    for i, j in points_of(s, slews):
        seed, half, steps = point_seed(i, j)
        constrained = slews[i] if s.kind == "mpw" else slews[j]
        out.append(Point(gid(i, j), slews[i], constrained, seed, half, steps, f"r{i}c{j}"))
    return out


def transitions(cs: CSetup, s: Search, p: Point) -> tuple[float, float]:
    """Return the 0-100 % ramps (s) of the related and constrained edges of a point."""
    thr = cs.base.thr
    trc = ramp_full_time(p.related, RISE, thr)
    if s.kind == "mpw":
        return trc, trc
    return trc, ramp_full_time(p.constrained, RISE if s.edge == "rise" else FALL, thr)


def job(cs: CSetup, s: Search, slews: list[float]) -> JobSpec:
    """Return the search over the first grid, the same axis on both transitions."""
    return points_job(cs, s, grid_points(s, slews), job_name(cs, s))


def job_name(cs: CSetup, s: Search) -> str:
    name = f"{cs.base.cell.short}__{s.pin}-{s.related_pin}__{s.timing_type}_{s.edge}"
    if s.kind == "mpw":
        name += f"_{s.data_pin}{s.data}"
    return name


def library_lines(cs: CSetup) -> str:
    """Return the deck's model lines: the kit's section and temperature, or signoff's header."""
    b = cs.base
    if cs.header:
        return f".include {cs.header}"
    return f".lib {b.models} {b.section}\n.temp {b.temp}"


def points_job(cs: CSetup, s: Search, points: list[Point], name: str) -> JobSpec:
    """Return one ngspice job that searches the points in order, with a reference capture each time
    the related transition changes."""
    thr, b = cs.base.thr, cs.base
    if not points:
        raise CellError(f"{s.label}: a search job needs a point")
    if len({p.pid for p in points}) != len(points) or not all(re.fullmatch(r"[a-z]\d+", p.pid) for p in points):
        raise CellError(f"{s.label}: point ids {[p.pid for p in points]} are not unique letters and digits")
    saves = f"v({s.related_pin.lower()}) v({watched(s).lower()}) v({cs.output.lower()})"
    needs_ref = s.criterion in ("push-out", "pulse")
    target = out_target(cs, s)
    out_edge = "rise" if target else "fall"
    v50 = thr.output_level(RISE if target else FALL)
    expects: dict[str, int | None] = {}
    blocks = []
    frames = {}
    floors = {}
    steps_of = {}
    last_related = None
    push = 1 + cs.degrade_pct / 100.0

    # Render each point
    for p in points:
        trc, trd = transitions(cs, s, p)
        fr = frame(cs, [p.related, p.constrained])
        xmin, xmax = x_range(s, fr, trc, trd)
        tc50 = fr.t_test + trc / 2
        frames[p.pid] = fr
        if s.kind == "mpw":
            floors[p.pid] = float(f"{xmin:.6e}")
        timing = dict(tstep="1p", tstop=f"{fr.tstop:.12e}", maxstep=f"{b.maxstep_s:.6e}", saves=saves)
        ref = ""
        if needs_ref and p.related != last_related:       # one reference a related transition
            rid = f"{p.pid}ref"
            expects[rid] = None
            ref = decks.render("constraint_ref", xref=f"{xmax:.6e}", id=rid, output=cs.output.lower(),
                               v50=f"{v50:.6g}", out_edge=out_edge, t_test=f"{fr.t_test:.12e}",
                               tc50=f"{tc50:.12e}", **timing).rstrip()
        last_related = p.related
        steps_of[p.pid] = p.steps
        steps = []
        for k in range(p.steps):
            sid = f"{p.pid}s{k}"
            expects[sid] = None
            steps.append(decks.render("constraint_step", id=sid, tc50=f"{tc50:.12e}", push=f"{push:.6g}",
                                      check=check_text(cs, s, fr), **timing).rstrip())
        blocks.append(decks.render("constraint_point", gid=p.pid, trc_ps=f"{trc * 1e12:.4g}",
                                   trd_ps=f"{trd * 1e12:.4g}", h=f"{fr.h:.12e}", trc=f"{trc:.6e}",
                                   trd=f"{trd:.6e}", xmin=f"{xmin:.6e}", xmax=f"{xmax:.6e}", d0=f"{p.half:.6e}",
                                   seed=p.seed, seed_out=p.seed_out, ref=ref, steps="\n".join(steps)).rstrip())

    # Render the deck
    first = points[0]
    fr0 = frames[first.pid]
    trc0, _ = transitions(cs, s, first)
    deck = decks.render(
        "constraint", cell=b.cell.name, pin=s.pin, timing_type=s.timing_type, edge=s.edge,
        criterion=s.criterion, job=name, library=library_lines(cs), netlist=cs.netlist or b.netlist,
        options=decks.option_line(b.reltol, b.method), h0=f"{fr0.h:.12e}", trc0=f"{trc0:.6e}",
        trd0=f"{trc0:.6e}", x0=f"{s.guess_s:.6e}", vdd=f"{b.vdd:g}", sources=sources(cs, s),
        ports=" ".join(b.ports), output=cs.output, load=f"{cs.load:.6e}", saves=saves,
        seed=f"{s.guess_s:.6e}", points="\n".join(blocks))
    m = functools.partial(measure_job, search=s, frames=frames, thr=thr, vdd=b.vdd, output=cs.output,
                          push=push, related=s.related_pin, order=tuple(p.pid for p in points), floors=floors,
                          steps_of=steps_of, refs=tuple(k for k in expects if k.endswith("ref")),
                          coords={p.pid: (p.related, p.constrained) for p in points})
    return JobSpec(name, deck, expects, m, tuple((p.related, p.constrained) for p in points))


_STEP = re.compile(r"^ESCARP_STEP ([a-z]\d+s\d+) (\S+) (\S+)\s*$", re.M)


def verdict(search: Search, t, vrel, vpin, vout, fr: Frame, thr: Thresholds, vdd: float,
            push: float, dref: float | None) -> tuple[float, float]:
    """Return the offset realised in the waveforms and the criterion's margin (V, > 0 passes) of a step."""
    tc50 = edge_time(t, vrel, thr.input_level(RISE), RISE, fr.t_test, fr.t_end, name="related")
    if search.kind == "mpw":
        if search.edge == "rise":       # high pulse
            x = edge_time(t, vrel, thr.input_level(FALL), FALL, fr.t_test, fr.t_end, name="related") - tc50
        else:                           # low pulse
            x = tc50 - edge_time(t, vrel, thr.input_level(FALL), FALL, 1.5 * fr.h, fr.t_test + 1e-15,
                                 name="related")
    else:
        pdir = RISE if search.edge == "rise" else FALL
        # Time the pin from 1.5h
        tp50 = edge_time(t, vpin, thr.input_level(pdir), pdir, 1.5 * fr.h, fr.t_end, name=search.pin)
        x = tc50 - tp50 if search.kind == "setup" else tp50 - tc50
    return x, margin(search, t, vout, fr, thr, vdd, tc50 + push * dref if dref is not None else None)


def margin(search: Search, t, vout, fr: Frame, thr: Thresholds, vdd: float, tlim: float | None) -> float:
    """Return how far (V) the step is from its criterion's limit, > 0 passing."""
    lo_r, hi_r, lo_f, hi_f = _levels(thr)
    target = search.captured
    # Start the window after t_test as printed in the deck, as ngspice's `meas ... from=` does,
    # because an output still falling from the last pulse crosses the limit there within a few ps.
    window = (t > float(f"{fr.t_test:.12e}")) & (t <= fr.t_end)
    if search.criterion == "swing":
        return float(np.max(vout[window])) - hi_r
    if search.criterion == "glitch":
        if target:
            return float(np.min(vout[window])) - (vdd - lo_f)
        return lo_r - float(np.max(vout[window]))
    if tlim is None:
        raise MeasureError(f"{search.label}: no reference delay for a {search.criterion} verdict")
    if search.criterion == "push-out":
        v50 = thr.output_level(RISE if target else FALL)
        vq = float(np.interp(tlim, t, vout))
        ve = float(np.interp(fr.t_end, t, vout))
        if target:
            return min(vq - v50, ve - hi_r)
        return min(v50 - vq, lo_f - ve)
    if search.criterion == "pulse":
        w = (t >= tlim) & (t <= fr.t_end)
        return float(np.min(np.concatenate(([np.interp(tlim, t, vout)], vout[w])))) - thr.output_level(RISE)
    raise MeasureError(f"{search.label}: unknown criterion {search.criterion}")


def settle(steps: list[tuple[float, bool]], label: str, floor: float | None = None) -> tuple[float, float]:
    """Return (constraint, resolution), the smallest passing offset with every tested offset below it
    failing; a passing `floor`, the narrowest pulse that can be formed, is the value with resolution 0."""
    passing = [x for x, ok in steps if ok]
    failing = [x for x, ok in steps if not ok]
    if floor is not None and passing and not failing and min(passing) <= floor + 1e-12:
        return min(passing), 0.0
    if not passing or not failing:
        raise MeasureError(f"{label}: no bracket after {len(steps)} steps "
                           f"({len(passing)} passing, {len(failing)} failing)")
    hi = min(passing)
    below = [x for x in failing if x < hi]
    if not below:
        raise MeasureError(f"{label}: no failing offset below the smallest passing one {hi:.4e} s")
    lo = max(below)
    above = [x for x in failing if x > hi]
    if above:
        raise MeasureError(f"{label}: offset {min(above):.4e} s fails above the passing {hi:.4e} s "
                           "(the criterion is not monotonic here)")
    return hi, hi - lo


def measure_job(run_dir: Path, *, search: Search, frames: dict, thr: Thresholds, vdd: float,
                output: str, push: float, related: str, order: tuple, floors: dict,
                steps_of: dict, refs: tuple, coords: dict) -> dict:
    log = (Path(run_dir) / "ngspice.log").read_text(errors="replace")
    ng_steps = {m[1]: (float(m[2]), int(float(m[3]))) for m in _STEP.finditer(log)}
    names = ["time", f"v({related.lower()})", f"v({watched(search).lower()})", f"v({output.lower()})"]
    out = {}
    dref = None
    for pid in order:
        # Measure the row's reference delay
        fr = frames[pid]
        rid = f"{pid}ref"
        if rid in refs:
            w = read_wrdata(Path(run_dir) / f"{rid}.dat", names)
            tc50 = edge_time(w["time"], w[names[1]], thr.input_level(RISE), RISE, fr.t_test, fr.t_end,
                             name="related")
            odir = RISE if search.captured else FALL
            tq = edge_time(w["time"], w[names[3]], thr.output_level(odir), odir, fr.t_test, fr.t_end,
                           name=output)
            dref = tq - tc50

        # Measure every step again
        steps = []
        for k in range(steps_of[pid]):
            sid = f"{pid}s{k}"
            w = read_wrdata(Path(run_dir) / f"{sid}.dat", names)
            x, mv = verdict(search, w["time"], w[names[1]], w[names[2]], w[names[3]], fr, thr, vdd, push, dref)
            ok = mv > 0
            if sid not in ng_steps:
                raise MeasureError(f"{sid}: no ESCARP_STEP line in the log")
            x_ng, ok_ng = ng_steps[sid]
            if abs(x - x_ng) > 0.5e-12:
                raise MeasureError(f"{sid}: realised offset {x:.5e} s, ngspice set {x_ng:.5e} s")
            if ok != bool(ok_ng) and abs(mv) > TIE_V:
                raise MeasureError(f"{sid}: Python's verdict {ok} (margin {mv * 1e3:+.2f} mV) differs from "
                                   f"ngspice's {bool(ok_ng)} at x = {x:.5e} s")
            # Keep ngspice's verdict on a tie, because it steered the bracket; Python's alone can leave
            # the search with no passing offset.
            steps.append((x, bool(ok_ng)))
        value, res = settle(steps, f"{search.label} {pid}", floors.get(pid))
        related_s, constrained_s = coords[pid]
        out[pid] = {"value": value, "resolution": res, "steps": len(steps), "dref": dref,
                    "at_floor": pid in floors and res == 0.0, "related": related_s, "constrained": constrained_s}
    return out


def by_point(result: dict) -> dict[tuple[float, float], dict]:
    """Return a job's results keyed by (related, constrained) transition (s)."""
    return {(m["related"], m["constrained"]): m for m in result.values()}


def pulse_width(results: list[dict], slews: list[float]) -> tuple[list[float], list[float]]:
    """Return min_pulse_width (s) per clock transition, the largest over the data levels searched."""
    if not results:
        raise MeasureError("no min_pulse_width search to take a value from")
    vals = []
    for slew in slews:
        try:
            vals.append(max(r[(slew, slew)]["value"] for r in results))
        except KeyError:
            raise MeasureError(f"min_pulse_width: no result at {slew * 1e12:.4g} ps") from None
    return list(slews), vals


def table(result: dict, related: list[float], constrained: list[float]) -> Table:
    """Return the constraint table (s) over related and constrained pin transitions."""
    try:
        vals = [[result[(r, c)]["value"] for c in constrained] for r in related]
    except KeyError as exc:
        raise MeasureError(f"constraint table: no result at {exc}") from None
    return Table(related, constrained, vals)
