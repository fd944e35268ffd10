"""Job spec, corner setup and PWL sources"""
from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import Arc, Cell, CellError
from .measure import Thresholds


@dataclass(frozen=True)
class Setup:
    """What every job of one cell, arc and corner shares."""
    cell: Cell
    arc: Arc
    ports: tuple[str, ...]
    netlist: Path
    models: Path
    section: str
    temp: float
    vdd: float
    reltol: float
    method: str
    maxstep_s: float
    thr: Thresholds


@dataclass(frozen=True)
class JobSpec:
    name: str
    deck: str
    expects: dict
    measure: functools.partial
    points: tuple[tuple[float, float], ...]      # (slew, load) of p0, p1, ...


def pwl(points: list[tuple[float, float]]) -> str:
    # Print 12 decimals, because the gaps that off_dyadic sets must survive printing.
    return "pwl(" + " ".join(f"{t:.12e} {v:.9g}" for t, v in points) + ")"


def _near_dyadic(g: float) -> bool:
    """Return whether g, in maximum steps, lies on k/64 to within float noise."""
    return abs(g * 64 - round(g * 64)) < 1e-6


def off_dyadic(sources: dict[str, list[tuple[float, float]]], tstop: float, maxstep: float):
    """Return the sources and tstop with every breakpoint gap moved off the dyadic maximum steps."""
    # Move breakpoints off dyadic step counts, because ngspice 45 aborts on them ("Timestep too small").
    out = {k: list(v) for k, v in sources.items()}
    for _ in range(4):
        owner = {}
        for name, pts in out.items():
            for t, _v in pts:
                owner.setdefault(t, name)
        times = sorted(owner)
        fixed = True
        for a, b in zip(times, times[1:]):
            if (b - a) / maxstep >= 1 and _near_dyadic((b - a) / maxstep):
                pts = out[owner[b]]
                tm = np.array([t for t, _ in pts])
                vm = np.array([v for _, v in pts])
                t = b - maxstep / 3
                pts.append((t, float(np.interp(t, tm, vm))))
                pts.sort()
                fixed = False
        while _near_dyadic((tstop - times[-1]) / maxstep):
            tstop += maxstep / 3
        if fixed:
            return out, tstop
    raise CellError("breakpoints still a dyadic number of maximum steps apart after 4 passes")
