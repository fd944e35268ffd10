"""Multi-instance testbench"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import netlist
from ..cells import Cell, CellError
from ..jobspec import Setup, off_dyadic, pwl
from ..measure import MeasureError
from .clock_to_q import SIDE_RAMP_S
from .logic import Machine

SLOT_S = 1e-9                # between the steps of a state path (a latch settles in ~0.2 ns)
STEP_RAMP_S = SIDE_RAMP_S


# Build one-instance probes

def node(pin: str, tag: str) -> str:
    """Return the net of `pin` of instance `tag`, in lower case as ngspice names vectors."""
    return f"{pin.lower()}_{tag}"


@dataclass(frozen=True)
class Nets:
    """Internal nets of a cell's netlist, all of them and those that drive a gate"""
    # Judge only gate nets, because a net between two off devices drifts for microseconds.
    internal: tuple[str, ...]
    gates: tuple[str, ...]


_MOS = re.compile(r"fet", re.I)


def cell_nets(path: Path, cell: str, ports) -> Nets:
    """Return the nets of `.subckt <cell>` that are not ports, and those on the gate of an X line
    whose model has 'fet' in its name."""
    path = Path(path)
    internal = sorted(netlist.subckt_nodes(path, cell) - set(ports))
    gates, inside = set(), False
    for raw in path.read_text().splitlines():
        tok = raw.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "Xx":
            pos = [x for x in tok[1:] if "=" not in x]
            if len(pos) == 5 and _MOS.search(pos[4]):
                gates.add(pos[1])
    if not gates:
        raise CellError(f"{path}: .subckt {cell}: no MOS instance found")
    return Nets(tuple(internal), tuple(n for n in internal if n in gates))


def supplies(cell: Cell) -> list[str]:
    """Return the pg pins that get a source per instance, primary_power and nwell."""
    out = [p["name"] for p in cell.pg_pins if p["pg_type"] in ("primary_power", "nwell")]
    if not out:
        raise CellError(f"{cell.name}: no primary_power pg_pin")
    return out


@dataclass(frozen=True)
class Probe:
    """One instance, its input waveforms, when they end and the inputs' dc levels for an op"""
    tag: str
    sources: dict                  # input pin -> [(t s, v V)]
    end: float                     # last time needed (s)
    dc: dict | None = None         # input pin -> level 0/1


def path_sources(m: Machine, seq: list[dict[str, int]], vdd: float, t0: float = 0.0):
    """Return the inputs' PWL points for a Machine.path_to sequence, one pin a slot, and the end time."""
    pts = {p: [(0.0, seq[0][p] * vdd)] for p in m.inputs}
    t = t0
    for a, b in zip(seq, seq[1:]):
        t += SLOT_S
        (p,) = [q for q in m.inputs if a[q] != b[q]]
        pts[p] += [(t, a[p] * vdd), (t + STEP_RAMP_S, b[p] * vdd)]
    return pts, t + STEP_RAMP_S


def circuit(s: Setup, probes: list[Probe], load_f: float) -> tuple[str, float]:
    """Return the instance, supply, load and input-source lines of every probe, and tstop."""
    pg = {p["name"]: p["pg_type"] for p in s.cell.pg_pins}
    outputs = {p["name"] for p in s.cell.pins if p["direction"] == "output"}
    inputs = [p["name"] for p in s.cell.pins if p["direction"] == "input"]

    # Share ground and pwell sources
    lines = [f"V{port.lower()} {port.lower()} 0 0" for port, kind in pg.items()
             if kind in ("primary_ground", "pwell")]
    sources: dict[str, list] = {}
    dc: dict[str, float | None] = {}

    # Connect each instance
    for pr in probes:
        if set(pr.sources) != set(inputs):
            raise CellError(f"{s.cell.name} probe {pr.tag}: waveforms for {sorted(pr.sources)}, inputs are {inputs}")
        conn = []
        body = []
        for port in s.ports:
            kind = pg.get(port)
            if kind in ("primary_ground", "pwell"):
                conn.append(port.lower())
                continue
            n = node(port, pr.tag)
            conn.append(n)
            if kind in ("primary_power", "nwell"):
                body.append(f"V{n} {n} 0 {s.vdd:g}")
            elif kind is not None:
                raise CellError(f"{s.cell.name}: pg_pin {port} of type {kind} is not handled")
            elif port in outputs:
                body.append(f"Cl_{n} {n} 0 {load_f:.6e}")
            elif port in inputs:
                sources[n] = pr.sources[port]
                dc[n] = None if pr.dc is None else pr.dc[port] * s.vdd
            else:
                raise CellError(f"{s.cell.name}: port {port} is neither a pin nor a pg_pin")
        lines.append(f"X{pr.tag} {' '.join(conn)} {s.cell.name}")
        lines += body

    # Write sources off dyadic steps
    end = max(pr.end for pr in probes)
    tstop = (math.ceil(end / s.maxstep_s) + 1 / 3) * s.maxstep_s
    sources, tstop = off_dyadic(sources, tstop, s.maxstep_s)
    for n, pts in sources.items():
        lvl = "" if dc[n] is None else f"dc {dc[n]:g} "
        lines.append(f"V{n} {n} 0 {lvl}{pwl(pts)}")
    return "\n".join(lines), tstop


Q_SCALE = 1e-15              # C per volt of an integrator node (reads in fC)


def integrator(name: str, currents: list[str]) -> str:
    """Return a node whose voltage is the charge (fC) that the sources `currents` deliver since t = 0."""
    # Integrate in ngspice, because a trapezoid over the written samples misses its backward-Euler steps.
    expr = " + ".join(f"i({c})" for c in currents)
    return (f"B{name} {name} 0 I = time > 0 ? {expr} : 0\n"
            f"C{name} {name} 0 {Q_SCALE:g}\n"
            f"R{name} {name} 0 1e18")


def window_charge(t: np.ndarray, q: np.ndarray, t0: float, t1: float, name: str) -> float:
    """Return the charge (C) between t0 and t1 from an integrator node's samples (fC)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"{name}: window {t0:.6g}..{t1:.6g} s outside the run {t[0]:.6g}..{t[-1]:.6g} s")
    return float(np.interp(t1, t, q) - np.interp(t0, t, q)) * Q_SCALE
