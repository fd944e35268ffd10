"""CLK-to-Q tables"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from ..cells import Arc, Cell, CellError
from ..measure import (FALL, RISE, MeasureError, Thresholds, delay, ramp_full_time, read_wrdata, transition,
                       window_integral)
from ..jobspec import JobSpec, Setup, off_dyadic, pwl
from ..table import Table

DIR = {"rise": RISE, "fall": FALL}
SIDE_RAMP_S = 20e-12        # side pins, well away from the related edge

# Settle window after an edge
SETTLE_BASE_S = 1.0e-9
SETTLE_PER_F = 25e3          # 25 ns per pF of load

# Refine at half the bound
REFINE_PCT = 2.5
REFINE_PS = 1.0
REFINE_ROUNDS = 3


def log_axis(lo: float, hi: float, n: int) -> list[float]:
    if not (0 < lo < hi and n >= 2):
        raise ValueError(f"axis {lo}..{hi} with {n} points")
    return [float(x) for x in np.geomspace(lo, hi, int(n))]


def axes(cell: Cell, header) -> tuple[list[float], list[float]]:
    """Return the slews (s) up to the header's default_max_transition and the loads (F)."""
    g = cell.grid
    top = header.default_max_transition * header.time_unit_s
    slews = log_axis(g["slew_min_ps"] * 1e-12, top, g["slews"])
    loads = log_axis(g["load_min_ff"] * 1e-15, g["load_max_ff"] * 1e-15, g["loads"])
    return slews, loads


def stimulus(s: Setup, slew: float, loads: list[float]):
    """Return the related-pin and side-pin PWL sources, the measured windows and tstop."""
    arc = s.arc
    tr = {d: ramp_full_time(slew, DIR[d], s.thr) for d in ("rise", "fall")}
    h = max(tr.values()) * 2.5 + SETTLE_BASE_S + SETTLE_PER_F * max(loads)

    # Set the output, then measure
    wanted = [("init", arc.rise.related_edge, arc.fall.state),
              ("rise", arc.rise.related_edge, arc.rise.state),
              ("fall", arc.fall.related_edge, arc.fall.state)]
    level = 0 if wanted[0][1] == "rise" else 1
    rel = [(0.0, level * s.vdd)]
    sides: dict[str, list[tuple[float, float]]] = {p: [(0.0, v * s.vdd)] for p, v in arc.fall.state.items()}
    windows = {}
    t = h
    for name, edge, state in wanted:
        target = 1 if edge == "rise" else 0
        if level == target:                       # return the related pin first
            back = "fall" if target == 1 else "rise"
            rel += [(t, level * s.vdd), (t + tr[back], (1 - level) * s.vdd)]
            level = 1 - level
            t += h

        # Move side pins mid-window
        for p, v in state.items():
            if p not in sides:
                raise CellError(f"{s.cell.name}: pin {p} has a level in one edge's state only")
            if sides[p][-1][1] != v * s.vdd:
                tc = t - h / 2
                sides[p] += [(tc, sides[p][-1][1]), (tc + SIDE_RAMP_S, v * s.vdd)]
        rel += [(t, level * s.vdd), (t + tr[edge], target * s.vdd)]
        level = target
        if name != "init":
            windows[name] = (t, t + h)
        t += h

    # Require every input's level
    inputs = [p["name"] for p in s.cell.pins if p["direction"] == "input"]
    for p in inputs:
        if p != arc.related_pin and p not in sides:
            raise CellError(f"{s.cell.name}: input {p} has no level for {arc.label}")

    # Move breakpoints off dyadic steps
    tstop = (math.ceil(t / s.maxstep_s) + 1 / 3) * s.maxstep_s
    pwls, tstop = off_dyadic({arc.related_pin: rel, **sides}, tstop, s.maxstep_s)
    src = [f"V{p} {p} 0 {pwl(pts)}" for p, pts in pwls.items()]
    return "\n".join(src), windows, tstop


def point_id(i: int) -> str:
    return f"p{i}"


def job_deck(s: Setup, job: str, slew: float, loads: list[float]) -> tuple[str, dict, dict]:
    sources, windows, tstop = stimulus(s, slew, loads)
    rel, pin = s.arc.related_pin.lower(), s.arc.pin.lower()
    saves = f"v({rel}) v({pin}) i(vvpwr) i(vvpb)"
    points = []
    for i, cl in enumerate(loads):
        points.append(decks.render("clock_to_q_point", cl=f"{cl:.6e}", tstep="1p",
                                   tstop=f"{tstop:.12e}", maxstep=f"{s.maxstep_s:.6e}",
                                   id=point_id(i), saves=saves).rstrip())
    deck = decks.render(
        "clock_to_q", cell=s.cell.name, related=s.arc.related_pin, pin=s.arc.pin, job=job,
        models=s.models, section=s.section, netlist=s.netlist, temp=s.temp,
        options=decks.option_line(s.reltol, s.method), cl0=f"{loads[0]:.6e}", vdd=f"{s.vdd:g}",
        sources=sources, ports=" ".join(s.ports), saves=saves, points="\n".join(points))
    expects = {point_id(i): None for i in range(len(loads))}
    return deck, expects, windows


def measure_job(run_dir: Path, *, related: str, pin: str, n: int, windows: dict,
                rise_in: str, fall_in: str, thr: Thresholds, vdd: float) -> dict:
    """Return cell_rise, rise_transition, cell_fall and fall_transition (s) of each point of a job."""
    out = {}
    rel, q = f"v({related.lower()})", f"v({pin.lower()})"
    for i in range(n):
        pid = point_id(i)
        w = read_wrdata(run_dir / f"{pid}.dat", ["time", rel, q, "i(vvpwr)", "i(vvpb)"])
        t, vin, vout = w["time"], w[rel], w[q]
        supply = -(w["i(vvpwr)"] + w["i(vvpb)"])       # delivered by the supplies
        r0, r1 = windows["rise"]
        f0, f1 = windows["fall"]
        out[pid] = {
            # Take each window's supply energy
            "rise_energy": vdd * window_integral(t, supply, r0, r1, name=f"{pid} supply"),
            "fall_energy": vdd * window_integral(t, supply, f0, f1, name=f"{pid} supply"),
            "rise_window": r1 - r0,
            "fall_window": f1 - f0,
            "rise_swing": float(np.interp(r1, t, vout) - np.interp(r0, t, vout)),
            "cell_rise": delay(t, vin, vout, DIR[rise_in], RISE, thr, r0, r1, in_name=rel, out_name=q),
            "rise_transition": transition(t, vout, RISE, thr, r0, r1, name=q),
            "cell_fall": delay(t, vin, vout, DIR[fall_in], FALL, thr, f0, f1, in_name=rel, out_name=q),
            "fall_transition": transition(t, vout, FALL, thr, f0, f1, name=q),
        }
    return out


def job(s: Setup, tag: str, slew: float, loads: list[float]) -> JobSpec:
    name = f"{s.cell.short}__{s.arc.related_pin}-{s.arc.pin}__{tag}"
    deck, expects, windows = job_deck(s, name, slew, loads)
    m = functools.partial(measure_job, related=s.arc.related_pin, pin=s.arc.pin, n=len(loads),
                          windows=windows, rise_in=s.arc.rise.related_edge,
                          fall_in=s.arc.fall.related_edge, thr=s.thr, vdd=s.vdd)
    return JobSpec(name, deck, expects, m, tuple((slew, cl) for cl in loads))


def slew_tag(slew: float) -> str:
    return f"s{slew * 1e12:.4g}ps".replace(".", "p")


def row_jobs(s: Setup, slews: list[float], loads: list[float]) -> list[JobSpec]:
    return [job(s, f"row_{slew_tag(sl)}", sl, loads) for sl in slews]


def centre_jobs(s: Setup, slews: list[float], loads: list[float]) -> list[JobSpec]:
    """Return one job per slew interval, its mid slew at every mid load."""
    mids = [(a + b) / 2 for a, b in zip(loads, loads[1:])]
    return [job(s, f"mid_{slew_tag((a + b) / 2)}", (a + b) / 2, mids) for a, b in zip(slews, slews[1:])]


def collect(specs: list[JobSpec], results: list[dict]) -> dict[tuple[float, float], dict]:
    pts = {}
    for spec, res in zip(specs, results):
        for i, pt in enumerate(spec.points):
            pts[pt] = res[point_id(i)]
    return pts


def tables(points: dict, slews: list[float], loads: list[float]) -> dict[str, Table]:
    out = {}
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        try:
            vals = [[points[(sl, cl)][kind] for cl in loads] for sl in slews]
        except KeyError as exc:
            raise MeasureError(f"no measured point {exc} for {kind}") from exc
        out[kind] = Table(slews, loads, vals)
    return out


def energy_tables(points: dict, slews: list[float], loads: list[float], leak_w: float,
                  vdd: float) -> dict[str, Table]:
    """Return rise_power and fall_power (J), the supply energy of each window less leakage and, on the
    rise, less the VDD * C * (output swing within the window) that the supply delivered to the load."""
    out = {}
    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        vals = []
        for sl in slews:
            row = []
            for cl in loads:
                m = points[(sl, cl)]
                e = m[f"{edge}_energy"] - leak_w * m[f"{edge}_window"]

                # Take out only the swing that the window saw, because at the heaviest loads the
                # window closes before the output reaches VDD
                if edge == "rise":
                    e -= vdd * cl * m["rise_swing"]
                row.append(e)
            vals.append(row)
        out[kind] = Table(slews, loads, vals)
    return out


def share(err_s: float, ref_s: float, pct: float, ps: float) -> float:
    """Return |error| as a share of the bound max(pct of the reference, ps); 1 is on the bound."""
    return abs(err_s) / max(abs(ref_s) * pct / 100.0, ps * 1e-12)


def within(err_s: float, ref_s: float, pct: float, ps: float) -> bool:
    """Return whether |error| is within max(pct of the reference, ps)."""
    return abs(err_s) <= max(abs(ref_s) * pct / 100.0, ps * 1e-12)


def between_errors(kind_tables: dict[str, Table], centres: dict) -> list[dict]:
    """Return the bilinear interpolation at each simulated centre against the simulation there."""
    rows = []
    for (sl, cl), meas in sorted(centres.items()):
        for kind, t in kind_tables.items():
            interp = t.lookup(sl, cl)
            rows.append({"slew": sl, "load": cl, "kind": kind, "sim": meas[kind], "interp": interp,
                         "err": interp - meas[kind]})
    return rows


def refine_axis(t: Table, sl: float, cl: float) -> str:
    """Return the axis to split at a failing centre, the one with the larger bend (second
    difference) around the cell."""
    i = int(np.searchsorted(t.index_1, sl)) - 1
    j = int(np.searchsorted(t.index_2, cl)) - 1
    v = t.values

    def bend(vals: np.ndarray, x: np.ndarray, k: int) -> float:
        best = 0.0
        for a in (k - 1, k):
            if 0 <= a and a + 2 < len(x):
                lin = vals[a] + (vals[a + 2] - vals[a]) * (x[a + 1] - x[a]) / (x[a + 2] - x[a])
                best = max(best, abs(vals[a + 1] - lin))
        return best

    b1 = max(bend(v[:, jj], t.index_1, i) for jj in (j, j + 1))
    b2 = max(bend(v[ii, :], t.index_2, j) for ii in (i, i + 1))
    return "slew" if b1 >= b2 else "load"
