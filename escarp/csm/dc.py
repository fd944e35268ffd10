"""The CSM's DC current tables and their equilibria, and the one ngspice job of a cell and corner
that makes them together with the held-node charges (architecture §5, DR9; escarp.csm.charge).

Tables (A), from -0.2 V to VDD + 0.2 V:
- F1[edge] = Ix(VCLK, Vx), (N, N), index_1 VCLK, index_2 Vx, step STEP_V: the current the cell
  drives into x (+ charges x), i(Vxs) of x's forcing source, with CLK and x forced, the side inputs
  at the edge's state (dfxtp_1: D = 1 serves Q rise, D = 0 Q fall; dlclkp_2: GATE = 1 serves both
  edges, one sweep) and out forced at its level after the edge. out is forced, not free, because the
  same instance serves F2 and the charge runs; at DC nothing leads from out back to x (out meets only
  the output stage's drains, whose gates are x). In the hold-row analyses below out is free.
- F2 = Iout(Vx, Vout), (M, M), index_1 Vx, index_2 Vout, step STEP_F2_V: the current the cell drives
  into the output (+ charges the load), x and out forced; one sweep (only the output stage reaches out).
- Each is one nested `dc` (inner Vx resp. Vout, outer VCLK resp. Vx), N x N rows, checked exactly.
  x's and out's sources sit behind 1 mOhm (rxs, rqs), so a node is up to ~0.3 uV off its grid point
  (held to AXIS_TOL_V); zeros are located along the written node voltages.

Steps (probe runs at tt, 27 C, 1.80 V): dfxtp_1's F1 has two features no uniform step resolves,
the latch's metastable slope along Vx (4.5 mA/V: 113 uA a 25 mV step) and a step along VCLK
between 0.800 and 0.825 V (+103 uA to -267 uA at Vx = 1.8 V, the gain of four stages); 25 mV is the
finer end of the brief's range, kept for F1. F2, one stage, gained nothing from it: bilinear
interpolation of every other point of a 25 mV F2 missed the points between by <= 0.46 uA (0.13% of
364 uA), so F2 runs at 50 mV. A point costs ~2.5 ms of one process (two instances in the circuit),
so the two F1 of dfxtp_1 take ~80 s; see escarp.csm.charge for the transient.

Why the sweeps need nodesets, and the transient before them: ngspice starts every row of a nested
sweep afresh (MODEINITJCT), and dfxtp_1's master latch holds at CLK high whatever that fresh solve
picks: without help, rows of F1 at VCLK >= 0.85 V switched between x pulled down (-295 uA at
Vx = 1.8 V) and no current at all, row by row (probe run, D = 1). Every internal net and x
therefore gets a `.nodeset` from the end of the job's transient, which leaves each instance in the
state its edge leads to (the run ends with the edge repeated); ngspice applies nodesets while it
starts a row. Forcing x breaks the slave latch's loop, not the master's. The hold-row analyses start
from the transient's state just before the edge instead (dlclkp_2's latch holds GATE at CLK high;
started from the state after its fall edge, CLK low, the fresh solve lost it).

Equilibria (DR9):
- per row of F1 (per VCLK) every zero of Ix along Vx, by linear interpolation between the table's
  points, with its kind: stable where dIx/dVx < 0, metastable where > 0 (the DC transfer of x from
  CLK); the same along Vout per row of F2;
- at the CLK level before each edge (the hold level: dfxtp_1's slave latch holds x at CLK low): x's
  zeros on a forced sweep in FINE_STEP_V, each refined at the transistor level by `op` with x forced
  (ngspice's meas gives the start, then a point SECANT_DV on and three secant steps); |Ix| there is
  judged against the DC solve floor abstol + reltol * |I|, I the instance's supply current there
  with out free: x's driver, the stage x feeds back through and the output stage's crossover, an
  upper bound of the current through x's driver, whose convergence test the floor stands for.
  x feeding back into the cell (a gate of x whose device touches no output) means a latch: 3 zeros,
  else 1; the table row and the fine sweep must agree on the count and, within a step, the place;
- confirmation: `op` with x free (rxs = 1e15 ohm) and `.nodeset` of x at each rail (every other net
  at the values of an op with x forced at that rail) lands on a zero within AGREE_V;
- F2's Vds = 0 rail points: Iout at (Vx = 0, Vout = VDD) and (Vx = VDD, Vout = 0), where the
  conducting output device has no drain-source voltage and the other is off, and the zero of each
  of these two rows along Vout.
"""
from __future__ import annotations

import functools
import hashlib
import math
import re
from pathlib import Path

import numpy as np

from .. import decks, netlist as netmod
from ..cells import Arc, Cell, CellError
from ..measure import MeasureError, read_wrdata
from ..nldm.clock_to_q import JobSpec, Setup, _pwl, off_dyadic
from ..nldm.power import integrator
from ..table import Table
from . import charge
from ..folder import write_atomic

V_MARGIN = 0.2               # V beyond each rail (architecture §5)
STEP_V = 0.025               # F1's step: 89 x 89 points at 1.80 V (module docstring: why)
STEP_F2_V = 0.05             # F2's step: 45 x 45 points at 1.80 V
FINE_STEP_V = 0.005          # the hold row's own sweep, where the zeros are bracketed
RXS_OHM = 1e-3               # x's and out's sources behind this: at 0.3 mA, 0.3 uV off the grid
RXS_FREE_OHM = 1e15          # the node free: out in the hold-row analyses, x in the nodeset ops
ABSTOL_A = 1e-12             # ngspice's default abstol; the change sets leave it alone
SECANT_DV = 1e-6             # V: the secant's second point
SECANT_OPS = 5               # ops per zero: the meas value, a point SECANT_DV on, three secant steps
AGREE_V = 1e-3               # a nodeset op agrees with a zero within this
AXIS_TOL_V = 1e-6            # a written node voltage may sit this far from its grid point
LATCH_ZEROS = 3
CSM_SUFFIX = "_csm"

_MOS = re.compile(r"fet", re.I)


# --- the netlist with x as a port -------------------------------------------------------------

def csm_name(cell: str) -> str:
    return cell + CSM_SUFFIX


def csm_netlist(src: Path, cell: str, x: str, out: Path | None = None) -> Path:
    """A copy of `.subckt <cell>` as `.subckt <cell>_csm <ports> <x>` (x, and nothing else, brought
    out as the last port), written beside the netlist as <cell>.csm.spice unless `out` is given."""
    src = Path(src)
    netmod.check_node(src, cell, x)
    lines = src.read_text(encoding="utf-8").splitlines(keepends=True)
    _, ports, block = netmod._block(lines, cell, src)
    if x in ports:
        raise netmod.NetlistError(f"{src}: {x} is already a port of .subckt {cell}")
    head_last = block[0][1]
    ends_first = block[-1][0]
    body = lines[head_last + 1:ends_first]
    text = (f"* {csm_name(cell)}: .subckt {cell} of {src.name} with its net {x} added as the last port;\n"
            f"* written by escarp.csm.dc.csm_netlist\n"
            f".subckt {csm_name(cell)} {' '.join(ports)} {x}\n" + "".join(body)
            + f".ends {csm_name(cell)}\n")
    out = Path(out) if out is not None else src.with_name(f"{cell}.csm.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text(encoding="utf-8") != text:   # same bytes, same cache key (DR1)
        write_atomic(out, text)
    return out


def internal_nets(path: Path, cell: str, ports) -> list[str]:
    return sorted(netmod.subckt_nodes(Path(path), cell) - set(ports))


def x_feeds_back(path: Path, cell: str, x: str, outputs) -> bool:
    """x drives the gate of a MOS whose drain and source touch no output pin: x feeds the cell's
    own logic (dfxtp_1's slave latch), not only the output stage."""
    _, _, block = netmod._block(Path(path).read_text().splitlines(keepends=True), cell, path)
    for _, _, text in block[1:-1]:
        tok = text.split()
        if not tok or tok[0][0] not in "Xx":
            continue
        pos = [p for p in tok[1:] if "=" not in p]
        if len(pos) == 5 and _MOS.search(pos[4]) and pos[1] == x and not {pos[0], pos[2]} & set(outputs):
            return True
    return False


# --- grid and interpolation -------------------------------------------------------------------

def grid(vdd: float, step: float = STEP_V) -> np.ndarray:
    """-V_MARGIN .. vdd + V_MARGIN in `step`; the span must be a whole number of steps."""
    lo, hi = -V_MARGIN, vdd + V_MARGIN
    n = (hi - lo) / step
    if not (step > 0 and abs(n - round(n)) < 1e-9 and round(n) >= 2):
        raise ValueError(f"step {step} V does not divide {lo:g} .. {hi:g} V")
    return lo + step * np.arange(int(round(n)) + 1)


class Surface:
    """Bilinear interpolation of values over index_1 x index_2, vectorised; outside the grid the
    edge interval's bilinear form goes on linearly, the formula of escarp.table.Table.lookup."""

    def __init__(self, index_1, index_2, values):
        t = Table(index_1, index_2, values)          # its checks: rising, finite, shape
        self.index_1, self.index_2, self.values = t.index_1, t.index_2, t.values

    @staticmethod
    def _interval(index: np.ndarray, x: np.ndarray):
        i = np.clip(np.searchsorted(index, x, side="right") - 1, 0, index.size - 2)
        return i, (x - index[i]) / (index[i + 1] - index[i])

    def __call__(self, x1, x2):
        x1, x2 = np.broadcast_arrays(np.asarray(x1, dtype=float), np.asarray(x2, dtype=float))
        if not (np.isfinite(x1).all() and np.isfinite(x2).all()):
            raise ValueError("lookup at a value that is not finite")
        i, s = self._interval(self.index_1, x1)
        j, u = self._interval(self.index_2, x2)
        v = self.values
        return ((1 - s) * (1 - u) * v[i, j] + s * (1 - u) * v[i + 1, j]
                + (1 - s) * u * v[i, j + 1] + s * u * v[i + 1, j + 1])


def zeros(v, i) -> list[dict]:
    """Zeros of the samples i(v) by linear interpolation (0 counts as positive), with dI/dV's sign:
    kind 'stable' where the current pushes the node back (dI/dV < 0), else 'metastable'."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    pos = i >= 0
    out = []
    for k in np.nonzero(pos[:-1] != pos[1:])[0]:
        a, b = i[k], i[k + 1]
        z = v[k] + (v[k + 1] - v[k]) * a / (a - b)
        slope = (b - a) / (v[k + 1] - v[k])
        out.append({"v": float(z), "slope": float(slope), "kind": "stable" if slope < 0 else "metastable"})
    return out


# --- the job ------------------------------------------------------------------------------------

def csm_arc(cell: Cell) -> Arc:
    arcs = [a for a in cell.arcs if a.related_pin == cell.csm_clock]
    if len(arcs) != 1:
        raise CellError(f"{cell.name}: {len(arcs)} arcs from csm_clock {cell.csm_clock}; the CSM needs one")
    return arcs[0]


def _port_nodes(s: Setup, arc: Arc, tag: str, state: dict[str, int]) -> tuple[list[str], list[str]]:
    """Node of each port of the CSM instance (kit order, then x) and the sources its pins need."""
    pg = {p["name"]: p["pg_type"] for p in s.cell.pg_pins}
    inputs = [p["name"] for p in s.cell.pins if p["direction"] == "input"]
    outputs = [p["name"] for p in s.cell.pins if p["direction"] == "output"]
    conn, lines = [], []
    for port in s.ports:
        kind = pg.get(port)
        low = port.lower()
        if kind in ("primary_ground", "pwell"):
            conn.append(low)
        elif kind in ("primary_power", "nwell"):
            conn.append(f"{low}_{tag}")
            lines.append(f"V{low}_{tag} {low}_{tag} 0 {s.vdd:g}")
        elif kind is not None:
            raise CellError(f"{s.cell.name}: pg_pin {port} of type {kind} is not handled")
        elif port == arc.related_pin:
            conn.append(charge.node("clk", tag))
        elif port == arc.pin:
            conn.append(charge.node("out", tag))
        elif port in inputs:
            if port not in state:
                raise CellError(f"{s.cell.name}: input {port} has no level in the state of {arc.label}")
            conn.append(f"{low}_{tag}")
            lines.append(f"V{low}_{tag} {low}_{tag} 0 {state[port] * s.vdd:g}")
        elif port in outputs:
            conn.append(f"{low}_{tag}")                    # another output: free
        else:
            raise CellError(f"{s.cell.name}: port {port} is neither a pin nor a pg_pin")
    conn.append(charge.node("x", tag))
    return conn, lines


def supplies(s: Setup, tag: str) -> list[str]:
    return [f"v{p['name'].lower()}_{tag}" for p in s.cell.pg_pins if p["pg_type"] in ("primary_power", "nwell")]


def _code() -> str:
    h = hashlib.sha256()
    for mod in ("dc.py", "charge.py"):
        h.update((Path(__file__).parent / mod).read_bytes())
    return h.hexdigest()[:16]


def plan(s: Setup, csm_file: Path, step: float = STEP_V, step_f2: float = STEP_F2_V,
         fine_step: float = FINE_STEP_V, ramp_s: float = charge.RAMP_S) -> dict:
    """Everything the deck and the measure share, as plain data."""
    arc = csm_arc(s.cell)
    ports = list(s.ports)
    name = csm_name(s.cell.name)
    outputs = [p["name"] for p in s.cell.pins if p["direction"] == "output"]
    nets = internal_nets(csm_file, name, ports + [s.cell.x])
    latch = x_feeds_back(csm_file, name, s.cell.x, outputs)
    g = grid(s.vdd, step)
    g2 = grid(s.vdd, step_f2)
    fg = grid(s.vdd, fine_step)
    edges, first_of_state = {}, {}
    for e in ("rise", "fall"):
        ed = getattr(arc, e)
        lv = charge.levels(ed.related_edge, e, s.vdd)
        key = tuple(sorted(ed.state.items()))
        owner = first_of_state.setdefault(key, charge.TAGS[e])
        edges[e] = {"tag": charge.TAGS[e], "state": dict(ed.state), "f1": f"f1_{owner}",
                    "levels": {"clk": list(lv.clk), "x": list(lv.x), "out": list(lv.out)},
                    "zeros": LATCH_ZEROS if latch else 1}
    return {"cell": s.cell.name, "arc": arc.label, "vdd": s.vdd, "reltol": s.reltol, "abstol": ABSTOL_A,
            "grid": [float(g[0]), float(g[-1]), step, int(g.size)],
            "grid_f2": [float(g2[0]), float(g2[-1]), step_f2, int(g2.size)], "ramp_s": ramp_s,
            "fine": [float(fg[0]), float(fg[-1]), fine_step, int(fg.size)],
            "nets": nets, "latch": latch, "edges": edges, "f2": "f2", "f2_tag": edges["rise"]["tag"],
            "tr": "tr", "supplies": {d["tag"]: supplies(s, d["tag"]) for d in edges.values()}}


def _levels(p: dict, e: str) -> charge.Levels:
    lv = p["edges"][e]["levels"]
    return charge.Levels(e, tuple(lv["clk"]), tuple(lv["x"]), tuple(lv["out"]))


def circuit(s: Setup, p: dict, arc: Arc, maxstep: float):
    """Instances, sources, integrators, nodeset lines and params; the windows and tstop of the run."""
    lv = {e: _levels(p, e) for e in p["edges"]}
    pts, windows, end = charge.timeline(lv, ramp_s=p["ramp_s"])
    tstop = (math.ceil(end / maxstep) + 1 / 3) * maxstep
    named = {}
    for e, d in p["edges"].items():
        for k in charge.NODES:
            named[charge.source(k, d["tag"])] = pts[e][k]
    pwls, tstop = off_dyadic(named, tstop, maxstep)
    lines = [f"V{n} {n} 0 0" for n in sorted({q["name"].lower() for q in s.cell.pg_pins
                                              if q["pg_type"] in ("primary_ground", "pwell")})]
    params, nodesets = [], []
    for e, d in p["edges"].items():
        t, after = d["tag"], {k: d["levels"][k][1] for k in charge.NODES}
        conn, side = _port_nodes(s, arc, t, d["state"])
        lines.append(f"Xu_{t} {' '.join(conn)} {csm_name(s.cell.name)}")
        lines += side
        clk, x, out = (charge.node(k, t) for k in charge.NODES)
        # dc values: the levels after the edge (the state the nodesets carry); pwl: the charge run
        lines.append(f"{charge.source('clk', t)} {clk} 0 dc {after['clk']:g} {_pwl(pwls[charge.source('clk', t)])}")
        lines.append(f"{charge.source('x', t)} xs_{t} 0 dc {after['x']:g} {_pwl(pwls[charge.source('x', t)])}")
        lines.append(f"Rxs_{t} xs_{t} {x} {{rxs}}")
        lines.append(f"{charge.source('out', t)} qs_{t} 0 dc {after['out']:g} {_pwl(pwls[charge.source('out', t)])}")
        lines.append(f"Rqs_{t} qs_{t} {out} {{rqs}}")
        for k in charge.NODES:
            lines.append(integrator(charge.integrator_node(k, t), [charge.source(k, t)]))
        held = [(f"xu_{t}.{n}", f"ns_{t}_{i}") for i, n in enumerate(p["nets"])] + [(x, f"nsx_{t}")]
        params.append(".param " + " ".join(f"{par}=0" for _, par in held))
        nodesets.append(".nodeset " + " ".join(f"v({n})={{{par}}}" for n, par in held))
    return "\n".join(lines), "\n".join(params), "\n".join(nodesets), windows, tstop


def _held(p: dict, t: str) -> list[tuple[str, str]]:
    return [(f"v(xu_{t}.{n})", f"ns_{t}_{i}") for i, n in enumerate(p["nets"])] + \
           [(f"v({charge.node('x', t)})", f"nsx_{t}")]


def _before_edge(p: dict, t_pre: float) -> str:
    """meas of every nodeset net in the transient just before the edge's CLK ramp, kept in const:
    the state the hold-row analyses start from (dlclkp_2's latch holds GATE at CLK high there, and
    a start from the state after the edge, CLK low, let the fresh solve lose it)."""
    out, keep = [], []
    for d in p["edges"].values():
        for i, (vec, _) in enumerate(_held(p, d["tag"])):
            out.append(f"meas tran nsm_{d['tag']}_{i} find {vec} at={t_pre:.12e}")
            keep.append(f"let nsb_{d['tag']}_{i} = tran1.nsm_{d['tag']}_{i}")
    return "\n".join(out + ["setplot const"] + keep)


def _restore_before_edge(p: dict) -> str:
    return "\n".join(f"alterparam {par} = $&nsb_{d['tag']}_{i}"
                     for d in p["edges"].values() for i, (_, par) in enumerate(_held(p, d["tag"])))


def _carry(p: dict, last: bool) -> str:
    """alterparam of every nodeset param from the current plot's last (tran) or only (op) point."""
    out = []
    for d in p["edges"].values():
        for vec, par in _held(p, d["tag"]):
            out += [f"let lv = {vec}[length({vec})-1]" if last else f"let lv = {vec}", f"alterparam {par} = $&lv"]
    return "\n".join(out)


def analyses(s: Setup, p: dict, tstop: float, maxstep: float, t_pre: float) -> tuple[str, dict]:
    """The .control body and the expected rows per analysis id."""
    lo, hi, step, n = p["grid"]
    lo2, hi2, step2, n2 = p["grid_f2"]
    flo, fhi, fstep, nf = p["fine"]
    edges = p["edges"]
    tags = [d["tag"] for d in edges.values()]
    held = [vec for t in tags for vec, _ in _held(p, t)]
    # ngspice 45 built with OpenMP runs 2 threads unless told (OMP_NUM_THREADS is not read): the
    # second one doubled the CPU time and saved no wall time here. The thread count is read when the
    # circuit is made, hence the reset.
    blocks, expects = ["set num_threads=1\nreset"], {}
    cols = charge.columns(tags)
    blocks.append(decks.render("csm_tran", saves=" ".join(cols + held), tstep="1p", tstop=f"{tstop:.12e}",
                               maxstep=f"{maxstep:.6e}", id=p["tr"], columns=" ".join(cols),
                               after=_carry(p, last=True) + "\n" + _before_edge(p, t_pre)))
    expects[p["tr"]] = None

    def dc(what, id_, inner, outer, cols_, after="", sweep=(lo, hi, step), rows=n * n):
        blocks.append(decks.render("csm_dc", what=what, saves=" ".join(cols_), inner=inner,
                                   lo=f"{sweep[0]:.12g}", hi=f"{sweep[1]:.12g}", step=f"{sweep[2]:.12g}",
                                   outer=outer, first=cols_[0], id=id_, columns=" ".join(cols_), after=after))
        expects[id_] = rows

    def op(what, id_, cols_, before="", after=""):
        blocks.append(decks.render("csm_op", what=what, before=before, saves=" ".join(cols_), first=cols_[0],
                                   id=id_, columns=" ".join(cols_), after=after))
        expects[id_] = 1

    for e, d in edges.items():
        t = d["tag"]
        if d["f1"] != f"f1_{t}":
            continue                                   # the same side state: one sweep serves both edges
        clk, x = charge.node("clk", t), charge.node("x", t)
        dc(f"F1 = Ix(VCLK, Vx), side state {d['state']}", d["f1"], charge.source("x", t),
           f" {charge.source('clk', t)} {lo:.12g} {hi:.12g} {step:.12g}",
           [f"v({clk})", f"v({x})", f"i({charge.source('x', t)})"])
    t2 = p["f2_tag"]
    dc("F2 = Iout(Vx, Vout)", p["f2"], charge.source("out", t2),
       f" {charge.source('x', t2)} {lo2:.12g} {hi2:.12g} {step2:.12g}",
       [f"v({charge.node('x', t2)})", f"v({charge.node('out', t2)})", f"i({charge.source('out', t2)})"],
       sweep=(lo2, hi2, step2), rows=n2 * n2)
    # out free from here on, so that at a zero of Ix the instance's supply current holds no output
    # stage working against a forced out (134 uA in dfxtp_1's D = 0 instance at x = 0); nodesets
    # from before the edge
    blocks.append(f"alterparam rqs = {RXS_FREE_OHM:g}\n{_restore_before_edge(p)}\nreset")

    for e, d in edges.items():
        t, (cb, ca), (xb, xa) = d["tag"], d["levels"]["clk"], d["levels"]["x"]
        src = charge.source("x", t)
        x = charge.node("x", t)
        zcols = [f"v({x})", f"i({src})"] + [f"i({v})" for v in supplies(s, t)]
        meas = [f"meas dc zc_{t}_{k} when i({src})=0 cross={k}" for k in range(1, d["zeros"] + 1)]
        meas += ["setplot const"] + [f"let zc_{t}_{k} = dc1.zc_{t}_{k}" for k in range(1, d["zeros"] + 1)]
        blocks.append(f"alter {charge.source('clk', t)} dc = {cb:g}")
        dc(f"x's zeros at the hold level CLK = {cb:g} V ({e} edge)", f"z_{t}", src, "", [f"v({x})", f"i({src})"],
           after="\n".join(meas), sweep=(flo, fhi, fstep), rows=nf)
        for k in range(1, d["zeros"] + 1):
            z = f"{t}_{k}"
            # each step through the last two points; a zero difference (converged) leaves the point
            steps = [(f"alter {src} dc = zc_{z}", f"i0_{z}"),
                     (f"let z1_{z} = zc_{z} + {SECANT_DV:g}\nalter {src} dc = z1_{z}", f"i1_{z}")]
            pts = [f"zc_{z}", f"z1_{z}"]
            for j in range(2, SECANT_OPS):
                a, b = pts[-2], pts[-1]
                ia, ib = f"i{j - 2}_{z}", f"i{j - 1}_{z}"
                new = f"z{j}_{z}"
                steps.append((f"let den_{z} = {ib} - {ia}\n"
                              f"let {new} = {b} - {ib}*({b}-{a})/(den_{z} + (den_{z} eq 0))\n"
                              f"alter {src} dc = {new}", f"i{j}_{z}" if j < SECANT_OPS - 1 else None))
                pts.append(new)
            for j, (before, keep) in enumerate(steps):
                after = f"setplot const\nlet {keep} = op1.{src}#branch" if keep else ""
                op(f"zero {k} of x at CLK = {cb:g} V, secant step {j}", f"z_{z}_{j}", zcols,
                   before="setplot const\n" + before, after=after)
        blocks.append(f"alter {charge.source('clk', t)} dc = {ca:g}\nalter {src} dc = {xa:g}")

    ecols = [c for t in tags for c in (f"v({charge.node('x', t)})", f"i({charge.source('x', t)})")]
    for rail, vx in (("hi", s.vdd), ("lo", 0.0)):
        alters = "\n".join(f"alter {charge.source('clk', d['tag'])} dc = {d['levels']['clk'][0]:g}"
                           for d in edges.values())
        forced = "\n".join(f"alter {charge.source('x', t)} dc = {vx:g}" for t in tags)
        op(f"x forced at {vx:g} V, CLK at each edge's level before it: the other nets' nodesets",
           f"fx_{rail}", ecols + held, before=alters + "\n" + forced, after=_carry(p, last=False))
        blocks.append(f"alterparam rxs = {RXS_FREE_OHM:g}\nreset")
        op(f"x free, .nodeset of x at {vx:g} V", f"eq_{rail}", ecols, before=alters)
        blocks.append(f"alterparam rxs = {RXS_OHM:g}\nreset")
    return "\n".join(b.rstrip() for b in blocks), expects


def job(s: Setup, csm_file: Path, *, step: float = STEP_V, step_f2: float = STEP_F2_V,
        fine_step: float = FINE_STEP_V, ramp_s: float = charge.RAMP_S, tag: str = "csm") -> JobSpec:
    """One job: the charge transient, F1 per side state, F2, the hold-row zeros and the nodeset ops.
    s.netlist is the CSM netlist as the deck includes it; csm_file the same file, readable here."""
    arc = csm_arc(s.cell)
    p = plan(s, csm_file, step, step_f2, fine_step, ramp_s)
    maxstep = charge.tran_maxstep(s.maxstep_s, ramp_s)
    text, params, nodesets, windows, tstop = circuit(s, p, arc, maxstep)
    clk_edge = next(w for w in windows if w["node"] == "clk" and w["sense"] == "edge")
    body, expects = analyses(s, p, tstop, maxstep, clk_edge["ramp0"] - charge.PRE_S / 2)
    name = f"{s.cell.short}__{tag}"
    deck = decks.render(
        "csm_tables", cell=s.cell.name, arc=arc.label, edges=", ".join(p["edges"]), job=name, code=_code(),
        models=s.models, section=s.section, netlist=s.netlist, temp=s.temp, reltol=f"{s.reltol:g}",
        method=s.method, rxs=f"{RXS_OHM:g}", rxs_free=f"{RXS_FREE_OHM:g}", params=params, circuit=text,
        nodesets=nodesets, analyses=body)
    p["windows"] = windows
    return JobSpec(name, deck, expects, functools.partial(measure_job, plan=p), ())


# --- measure -----------------------------------------------------------------------------------

def _table(run_dir: Path, id_: str, cols: list[str], g: np.ndarray, what: str):
    """(values[outer, inner], the inner node's written voltages[outer, inner], the largest distance
    of a written axis voltage from its grid point)."""
    n = g.size
    w = read_wrdata(Path(run_dir) / f"{id_}.dat", cols, rows=n * n)
    outer, inner, cur = (w[c].reshape(n, n) for c in cols)
    dev = max(float(np.max(np.abs(outer - g[:, None]))), float(np.max(np.abs(inner - g[None, :]))))
    if not dev <= AXIS_TOL_V:
        raise MeasureError(f"{id_}.dat ({what}): a node sits {dev:.3g} V off its grid point, more than {AXIS_TOL_V:g} V")
    return cur, inner, dev


def measure_job(run_dir: Path, *, plan: dict) -> dict:
    p = plan
    run_dir = Path(run_dir)
    g, g2 = grid(p["vdd"], p["grid"][2]), grid(p["vdd"], p["grid_f2"][2])
    if (g.size, g2.size) != (p["grid"][3], p["grid_f2"][3]):
        raise MeasureError(f"grids of {g.size} and {g2.size} points, the plan says {p['grid'][3]} and {p['grid_f2'][3]}")
    out: dict = {"cell": p["cell"], "arc": p["arc"], "vdd": p["vdd"], "grid_v": g.tolist(),
                 "grid_f2_v": g2.tolist(), "ramp_s": p["ramp_s"],
                 "f1": {}, "f1_id": {}, "f1_zeros": {}, "hold": {}, "axis_dev_v": 0.0}
    tabs: dict = {}
    zs: dict = {}
    for e, d in p["edges"].items():
        if d["f1"] not in tabs:
            t = d["f1"].split("_", 1)[1]
            cols = [f"v({charge.node('clk', t)})", f"v({charge.node('x', t)})", f"i({charge.source('x', t)})"]
            cur, vin, dev = _table(run_dir, d["f1"], cols, g, "F1")
            # zeros along the written x (R * I off the grid point), not the grid
            tabs[d["f1"]] = cur
            zs[d["f1"]] = [zeros(v, row) for v, row in zip(vin, cur)]
            out["axis_dev_v"] = max(out["axis_dev_v"], dev)
        f1 = tabs[d["f1"]]
        out["f1"][e] = f1.tolist()
        out["f1_id"][e] = d["f1"]
        out["f1_zeros"][e] = zs[d["f1"]]
    t2 = p["f2_tag"]
    cols = [f"v({charge.node('x', t2)})", f"v({charge.node('out', t2)})", f"i({charge.source('out', t2)})"]
    f2, vout, dev = _table(run_dir, p["f2"], cols, g2, "F2")
    out["axis_dev_v"] = max(out["axis_dev_v"], dev)
    out["f2"] = f2.tolist()
    out["f2_zeros"] = [zeros(v, row) for v, row in zip(vout, f2)]
    out["f2_rail_points"] = rail_points(g2, f2, vout, p["vdd"])

    eq = {rail: read_wrdata(run_dir / f"eq_{rail}.dat", [f"v({charge.node('x', d['tag'])})" for d in p["edges"].values()], rows=1)
          for rail in ("hi", "lo")}
    for e, d in p["edges"].items():
        out["hold"][e] = hold(run_dir, p, e, d, g, tabs[d["f1"]],
                              {r: float(eq[r][f"v({charge.node('x', d['tag'])})"][0]) for r in eq})

    surf1 = {e: Surface(g, g, np.array(out["f1"][e])) for e in p["edges"]}
    surf2 = Surface(g2, g2, f2)
    out["caps"] = charge.capacitances(run_dir, p["tr"], p["windows"], surf1, surf2,
                                      {e: d["tag"] for e, d in p["edges"].items()})
    return out


def rail_points(g: np.ndarray, f2: np.ndarray, vout: np.ndarray, vdd: float) -> dict:
    """Iout at the two Vds = 0 corners and the zero of each of those rows along Vout."""
    out = {}
    for name, vx, vo in (("x_low_out_vdd", 0.0, vdd), ("x_high_out_0", vdd, 0.0)):
        i, j = int(np.argmin(np.abs(g - vx))), int(np.argmin(np.abs(g - vo)))
        if abs(g[i] - vx) > 1e-9 or abs(g[j] - vo) > 1e-9:
            raise MeasureError(f"rail point ({vx:g}, {vo:g}) V is not on the grid")
        out[name] = {"vx": vx, "vout": vo, "iout": float(f2[i, j]), "row_zeros": zeros(vout[i], f2[i])}
    return out


def hold(run_dir: Path, p: dict, e: str, d: dict, g: np.ndarray, f1: np.ndarray, eq: dict) -> dict:
    """x's zeros at the CLK level before the edge: coarse (table row), fine sweep, refined (op),
    each refined zero's |Ix| against the solve floor, and the two nodeset ops."""
    t, cb = d["tag"], d["levels"]["clk"][0]
    x, src = charge.node("x", t), charge.source("x", t)
    i_row = int(np.argmin(np.abs(g - cb)))
    if abs(g[i_row] - cb) > 1e-9:
        raise MeasureError(f"{e}: CLK level {cb:g} V is not on the grid")
    coarse = zeros(g, f1[i_row])           # on the grid: a cross-check of the fine sweep only
    w = read_wrdata(run_dir / f"z_{t}.dat", [f"v({x})", f"i({src})"], rows=p["fine"][3])
    fine = zeros(w[f"v({x})"], w[f"i({src})"])
    want = d["zeros"]
    label = f"{p['cell']} {e} edge, CLK = {cb:g} V"
    for what, zs in (("table row", coarse), ("fine sweep", fine)):
        if len(zs) != want:
            raise MeasureError(f"{label}: {len(zs)} zeros of Ix along Vx on the {what}, expected {want} "
                               f"({'a latch holds x' if want > 1 else 'x does not feed back'})")
    for a, b in zip(coarse, fine):      # the same state as the table's (a latch that flipped moves a zero far)
        if abs(a["v"] - b["v"]) > p["grid"][2]:
            raise MeasureError(f"{label}: a zero at {b['v']:.6g} V on the fine sweep, {a['v']:.6g} V in the "
                               f"table: more than a table step apart")
    sup = [f"i({v})" for v in supplies_of(p, t)]
    refined = []
    for k in range(1, want + 1):
        a = read_wrdata(run_dir / f"z_{t}_{k}_0.dat", [f"v({x})", f"i({src})"], rows=1)
        b = read_wrdata(run_dir / f"z_{t}_{k}_1.dat", [f"v({x})", f"i({src})"], rows=1)
        f = read_wrdata(run_dir / f"z_{t}_{k}_{SECANT_OPS - 1}.dat", [f"v({x})", f"i({src})"] + sup, rows=1)
        vz, iz = float(f[f"v({x})"][0]), float(f[f"i({src})"][0])
        i_sup = sum(abs(float(f[c][0])) for c in sup)
        floor = p["abstol"] + p["reltol"] * i_sup
        slope = float((b[f"i({src})"][0] - a[f"i({src})"][0]) / (b[f"v({x})"][0] - a[f"v({x})"][0]))
        refined.append({"vx": vz, "ix": iz, "i_supply": i_sup, "floor": floor, "below_floor": abs(iz) <= floor,
                        "slope": slope, "kind": "stable" if slope < 0 else "metastable",
                        "coarse_vx": coarse[k - 1]["v"], "fine_vx": fine[k - 1]["v"]})
    return {"vclk": cb, "coarse": coarse, "fine": fine, "refined": refined,
            "nodeset": nodeset_agreement(refined, eq, label)}


def nodeset_agreement(refined: list[dict], eq: dict[str, float], label: str) -> dict:
    """Each nodeset op's x against the nearest refined zero, within AGREE_V."""
    nodeset = {}
    for rail, v in eq.items():
        near = min(refined, key=lambda r: abs(r["vx"] - v))
        if not abs(near["vx"] - v) <= AGREE_V:
            raise MeasureError(f"{label}: the op with x's nodeset at the {rail} rail lands at {v:.6g} V, "
                               f"{abs(near['vx'] - v) * 1e3:.3g} mV from the nearest zero {near['vx']:.6g} V")
        nodeset[rail] = {"vx": v, "zero_vx": near["vx"], "off_v": v - near["vx"]}
    return nodeset


def supplies_of(p: dict, t: str) -> list[str]:
    return p["supplies"][t]


# --- for the fitter -----------------------------------------------------------------------------

def result(measures: dict) -> dict:
    """The job's measures as arrays: grid_v (N,) V, F1's axes; f1[edge] (N, N) A over (VCLK, Vx);
    grid_f2_v (M,) V; f2 (M, M) A over (Vx, Vout); transfer[edge]: per VCLK of grid_v, x's zeros
    [(V, kind)]; f2_zeros: per Vx of grid_f2_v, out's zeros; hold[edge]: the refined zeros and the
    nodeset ops; rail_points: F2 at Vds = 0; caps[edge]: cin, cm1, cx, cm2, cout (F); caps_differ."""
    return {
        "vdd": measures["vdd"],
        "grid_v": np.array(measures["grid_v"]),
        "grid_f2_v": np.array(measures["grid_f2_v"]),
        "f1": {e: np.array(v) for e, v in measures["f1"].items()},
        "f2": np.array(measures["f2"]),
        "transfer": {e: [[(z["v"], z["kind"]) for z in row] for row in rows]
                     for e, rows in measures["f1_zeros"].items()},
        "f2_zeros": [[(z["v"], z["kind"]) for z in row] for row in measures["f2_zeros"]],
        "hold": measures["hold"],
        "rail_points": measures["f2_rail_points"],
        "caps": {e: {k: measures["caps"][e]["edge"][k] for k in charge.CAPS}
                 for e in measures["f1"]},
        "caps_differ": measures["caps"].get("differ", {}),
    }
