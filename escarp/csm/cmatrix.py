"""CSM capacitance matrix from small-signal AC"""
from __future__ import annotations

import functools
import math
from pathlib import Path

import numpy as np

from .. import decks
from ..measure import MeasureError
from ..jobspec import JobSpec, Setup
from . import charge, dc

# Read at 1 MHz, far above the conductance's rounding, which the quasi-static models allow.
FREQ_HZ = 1e6

STEP_V = 0.05                # divides the span at every corner

# Name nodes, grids and columns
NODES = ("c", "x", "o")
KIND = {"c": "clk", "x": "x", "o": "out"}
GRIDS = {"cx": ("c", "x"), "xo": ("x", "o")}   # rows, cols
NAMES = tuple(f"c_{m}{n}" for n in NODES for m in NODES)


def _tag(edge_tag: str, grid: str, n: str) -> str:
    return f"{edge_tag}{grid}{n}"


def plan(s: Setup, csm_file: Path, held_v: dict[str, float], step: float = STEP_V) -> dict:
    """The tables job's settings with the held net's level per edge and this job's grid."""
    p = dc.plan(s, csm_file)
    if not p["held"]:
        raise MeasureError(f"{s.cell.name}: the capacitance matrix needs a held net (csm_held)")
    g = dc.grid(s.vdd, step)
    p["cm_grid"] = [float(g[0]), float(g[-1]), step, int(g.size)]
    p["held_v"] = {e: float(held_v[e]) for e in p["edges"]}
    return p


def job_id(edge: str, grid: str) -> str:
    return f"cm_{edge}_{grid}"


def deck(s: Setup, p: dict, edge: str, grid: str, name: str) -> str:
    """The deck of one edge and grid, C_mn = dQ_m/dV_n = -Im(i(V_m)) / omega with the ac on node n."""
    arc = dc.csm_arc(s.cell)
    d = p["edges"][edge]
    row_node, column_node = GRIDS[grid]
    g = dc.grid(p["vdd"], p["cm_grid"][2])

    # Place an instance a node
    lines = dc._grounds(s)
    for n in NODES:
        t = _tag(d["tag"], grid, n)
        instance = dc._instance(s, p, arc, dict(d, tag=t))
        source = charge.source(KIND[n], t)
        instance = [line + " ac 1" if line.split()[0] == source else line for line in instance]
        lines += instance + dc._held_source(t, f"{p['held_v'][edge]:.12g}", f"{dc.RXS_OHM:g}")

    # Read C_mn at every point
    ident = job_id(edge, grid)
    omega = 2 * math.pi * FREQ_HZ
    points = []
    for a in g:
        for b in g:
            for n in NODES:
                t = _tag(d["tag"], grid, n)
                points.append(f"alter {charge.source(KIND[row_node], t)} dc={a:.12g}")
                points.append(f"alter {charge.source(KIND[column_node], t)} dc={b:.12g}")
            points.append(f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}")
            values = []
            for n in NODES:                 # the ac node
                t = _tag(d["tag"], grid, n)
                for m in NODES:             # the source read
                    v = f"q{m}{n}"
                    points.append(f"let {v} = -imag(i({charge.source(KIND[m], t)}))/{omega:.15g}")
                    values.append(f"$&{v}")
            points.append(f"echo {a:.12g} {b:.12g} {' '.join(values)} >> {ident}.dat")
            points.append("destroy all")

    header = " ".join([f"v{row_node}", f"v{column_node}"] + list(NAMES))
    return decks.render(
        "csm_cmatrix", cell=s.cell.name, arc=arc.label, edge=edge,
        axes=f"V{KIND[row_node]}, V{KIND[column_node]}", job=name, code=dc._code(), models=s.models,
        section=s.section, netlist=s.netlist, temp=s.temp, options=decks.option_line(s.reltol, s.method),
        rxs=f"{dc.RXS_OHM:g}", circuit="\n".join(lines), header=header, id=ident,
        points="\n".join(points), rows=g.size * g.size)


def jobs(s: Setup, csm_file: Path, held_v: dict[str, float], tag: str = "csm") -> list[JobSpec]:
    """One job an edge and grid, rendered from the tables job's held levels."""
    p = plan(s, csm_file, held_v)
    out = []
    for e in p["edges"]:
        for grid in GRIDS:
            name = f"{s.cell.short}__{tag}_cmatrix_{e}_{grid}"
            n = p["cm_grid"][3]
            out.append(JobSpec(name, deck(s, p, e, grid, name), {job_id(e, grid): n * n},
                               functools.partial(measure_job, plan=p, edge=e, grid=grid), ()))
    return out


def read_grid(path: Path, g: np.ndarray) -> dict[str, np.ndarray]:
    """The echoed lines of one grid as {c_mn: (rows, cols) F}. Raises MeasureError on a line that
    does not hold the grid's next point and nine finite numbers."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: {exc}") from None

    # Check each data line
    lines = text.splitlines()
    n = g.size
    if len(lines) != n * n + 1:
        raise MeasureError(f"{path}: {len(lines) - 1} data lines, want {n * n}")
    data = np.empty((n * n, len(NAMES)))
    for k, line in enumerate(lines[1:]):
        parts = line.split()
        try:
            values = [float(x) for x in parts]
        except ValueError:
            raise MeasureError(f"{path}:{k + 2}: not numbers: {line!r}") from None
        if len(values) != 2 + len(NAMES) or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{k + 2}: want {2 + len(NAMES)} finite numbers: {line!r}")
        a, b = g[k // n], g[k % n]
        if abs(values[0] - a) > 1e-9 or abs(values[1] - b) > 1e-9:
            raise MeasureError(f"{path}:{k + 2}: point ({values[0]:g}, {values[1]:g}), want ({a:g}, {b:g})")
        data[k] = values[2:]
    return {name: data[:, i].reshape(n, n) for i, name in enumerate(NAMES)}


def measure_job(run_dir: Path, *, plan: dict, edge: str, grid: str) -> dict:
    p = plan
    g = dc.grid(p["vdd"], p["cm_grid"][2])
    got = read_grid(Path(run_dir) / f"{job_id(edge, grid)}.dat", g)
    return {"edge": edge, "grid": grid, "grid_v": g.tolist(), **{k: v.tolist() for k, v in got.items()}}


def result(outs: list[dict], levels: dict) -> dict:
    """{edge: {"grid_v", "vclk_ref", "vout_ref", "cx": {c_mn}, "xo": {c_mn}}} from the jobs' measures;
    levels: {edge: {"clk": (before, after), "out": (before, after)}}."""
    by_edge: dict = {}
    for measures in outs:
        e = measures["edge"]
        record = by_edge.setdefault(e, {"grid_v": measures["grid_v"], "vclk_ref": float(levels[e]["clk"][1]),
                                        "vout_ref": float(levels[e]["out"][1])})
        if record["grid_v"] != measures["grid_v"]:
            raise MeasureError(f"{e}: the two grids of the capacitance matrix differ")
        record[measures["grid"]] = {k: measures[k] for k in NAMES}
    for e, record in by_edge.items():
        if set(GRIDS) - set(record):
            raise MeasureError(f"{e}: grids {sorted(set(GRIDS) & set(record))} of the capacitance matrix, need both")
    return by_edge
