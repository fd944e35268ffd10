"""The CSM's DC current tables and their equilibria, and the ngspice job of a cell and corner that
makes them together with the held-node charges (escarp.csm.charge), followed
by a second job that adds F1 rows along VCLK where the first table's rows jump.

Tables (A), from -0.2 V to VDD + 0.2 V:
- F1[edge] = Ix(VCLK, Vx), (N, N), index_1 VCLK, index_2 Vx, step STEP_V: the current the cell
  drives into x (+ charges x), i(Vxs) of x's forcing source, with CLK and x forced, the side inputs
  at the edge's state (dfxtp_1: D = 1 serves Q rise, D = 0 Q fall; dlclkp_2: GATE = 1 serves both
  edges, one sweep), the held net (below) at its level and out forced at its level after the edge.
  out is forced, not free, because the same instance serves F2 and the charge runs; at DC nothing
  leads from out back to x (out meets only the output stage's drains, whose gates are x). In the
  hold-row analyses below out is free.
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

The held net, and the nodesets: ngspice starts every row of a nested sweep afresh (MODEINITJCT),
and dfxtp_1's master latch holds at CLK high whatever that fresh solve picks: with x alone forced,
rows of F1 at VCLK >= 0.85 V switched between x pulled down (-295 uA at Vx = 1.8 V) and no current
at all, row by row (probe run, D = 1). Forcing x breaks the slave latch's loop, not the master's.
A cell therefore names in `csm_held` the net that feeds x's stage from the data side (dfxtp_1: the
master's output at the slave gate; dlclkp_2: the latch output M0 at the NAND), brought out as a
port of the CSM netlist after x. During the F1 sweeps a source behind 1 mOhm (rhd) holds it at its
level at the end of the job's transient, which leaves each instance in the state its edge leads
to (the run ends with the edge repeated); in every other analysis rhd frees it. The level must lie
within RAIL_SHARE of VDD from a rail, else the job fails. No loop is then left in F1.

Every internal net, x and the held net also get a `.nodeset` from the end of the transient, which
ngspice applies while it starts a row; without a held net these decide F1's state. They stay in
place during F1 even with a held net, because ngspice has no command that drops a `.nodeset`, and a
deck with `.if` keeps the kit's unused models, whose undefined params stop the run. The added rows
(below) run without them where a held net is named. The hold-row analyses start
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

Added rows (the second job): where two neighbouring rows of a first F1 differ anywhere by more than
REFINE_SHARE of its max|I|, the interval between them is halved, and its halves in turn, down to a
step of at most REFINE_MIN_V (31 rows in a 25 mV interval), and Vx is swept at each added VCLK.
The rows of one run cannot depend on each other, so a split interval is split all the way. The job
is rendered from the first job's measures (its tables, and the held net's levels or the nets' ends
of the transient as literal `.nodeset`s), so both stay cached. Each split interval is one nested
`dc` whose outer sweep runs over its added rows; their zeros are found as for the uniform rows, and
result() merges the rows into F1's VCLK axis.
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
from ..jobspec import JobSpec, Setup, off_dyadic, pwl
from ..nldm.testbench import integrator
from ..table import Table
from . import charge
from ..folder import write_atomic
from ..jobs import run_all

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
RAIL_SHARE = 0.1             # the held net settles within this share of VDD from a rail
REFINE_SHARE = 0.05          # neighbouring F1 rows further apart than this share of max|I| are split
REFINE_MIN_V = 1e-3          # the finest added step is at most this

_MOS = re.compile(r"fet", re.I)


# --- the netlist with x as a port -------------------------------------------------------------

def csm_name(cell: str) -> str:
    return cell + CSM_SUFFIX


def csm_netlist(src: Path, cell: str, x: str, out: Path | None = None, held: str | None = None) -> Path:
    """A copy of `.subckt <cell>` as `.subckt <cell>_csm <ports> <x> [<held>]` (x and the held net,
    and nothing else, brought out after the ports), written beside the netlist as <cell>.csm.spice
    unless `out` is given."""
    src = Path(src)
    if held == x:
        raise netmod.NetlistError(f"{src}: the held net {held} is x itself")
    added = [x] + ([held] if held else [])
    what = f"its net {x} added as the last port" if not held else f"its nets {x} and {held} added as the last ports"
    out = Path(out) if out is not None else src.with_name(f"{cell}.csm.spice")
    return nets_as_ports(src, cell, added, csm_name(cell), out, what, "escarp.csm.dc.csm_netlist")


def nets_as_ports(src: Path, cell: str, added: list[str], name: str, out: Path, what: str, writer: str) -> Path:
    """`.subckt <cell>` of src copied as `.subckt <name> <ports> <added>` into out."""
    for net in added:
        netmod.check_node(src, cell, net)
    lines = src.read_text(encoding="utf-8").splitlines(keepends=True)
    _, ports, block = netmod._block(lines, cell, src)
    for net in added:
        if net in ports:
            raise netmod.NetlistError(f"{src}: {net} is already a port of .subckt {cell}")
    head_last = block[0][1]
    ends_first = block[-1][0]
    body = lines[head_last + 1:ends_first]
    text = (f"* {name}: .subckt {cell} of {src.name} with {what};\n"
            f"* written by {writer}\n"
            f".subckt {name} {' '.join(ports + added)}\n" + "".join(body)
            + f".ends {name}\n")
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
    held = s.cell.csm_held
    brought_out = [s.cell.x] + ([held] if held else [])
    got = netmod._block(Path(csm_file).read_text(encoding="utf-8").splitlines(keepends=True), name, csm_file)[1]
    if got != ports + brought_out:
        raise CellError(f"{csm_file}: .subckt {name} has ports {' '.join(got)}, the job needs "
                        f"{' '.join(ports + brought_out)} (csm_netlist with held={held!r})")
    nets = internal_nets(csm_file, name, ports + brought_out)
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
            "nets": nets, "held": held, "latch": latch, "edges": edges, "f2": "f2", "f2_tag": edges["rise"]["tag"],
            "tr": "tr", "supplies": {d["tag"]: supplies(s, d["tag"]) for d in edges.values()}}


def _levels(p: dict, e: str) -> charge.Levels:
    lv = p["edges"][e]["levels"]
    return charge.Levels(e, tuple(lv["clk"]), tuple(lv["x"]), tuple(lv["out"]))


# Name the held net's node, source and param
def held_node(tag: str) -> str:
    return f"hd_{tag}"


def held_source(tag: str) -> str:
    return f"vhd_{tag}"


def held_param(tag: str) -> str:
    return f"hdv_{tag}"


def _grounds(s: Setup) -> list[str]:
    return [f"V{n} {n} 0 0" for n in sorted({q["name"].lower() for q in s.cell.pg_pins
                                             if q["pg_type"] in ("primary_ground", "pwell")})]


def _instance(s: Setup, p: dict, arc: Arc, d: dict, pwls: dict | None = None) -> list[str]:
    """One instance with its pins' sources. dc values are the levels after the edge (the state the
    nodesets carry); the pwl, when given, is the charge run."""
    t, after = d["tag"], {k: d["levels"][k][1] for k in charge.NODES}
    conn, side = _port_nodes(s, arc, t, d["state"])
    if p["held"]:
        conn.append(held_node(t))
    lines = [f"Xu_{t} {' '.join(conn)} {csm_name(s.cell.name)}"] + side
    clk, x, out = (charge.node(k, t) for k in charge.NODES)

    def wave(k: str) -> str:
        return f" {pwl(pwls[charge.source(k, t)])}" if pwls else ""

    lines.append(f"{charge.source('clk', t)} {clk} 0 dc {after['clk']:g}{wave('clk')}")
    lines.append(f"{charge.source('x', t)} xs_{t} 0 dc {after['x']:g}{wave('x')}")
    lines.append(f"Rxs_{t} xs_{t} {x} {{rxs}}")
    lines.append(f"{charge.source('out', t)} qs_{t} 0 dc {after['out']:g}{wave('out')}")
    lines.append(f"Rqs_{t} qs_{t} {out} {{rqs}}")
    return lines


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
    lines = _grounds(s)
    params, nodesets = [], []
    for d in p["edges"].values():
        t = d["tag"]
        lines += _instance(s, p, arc, d, pwls)
        for k in charge.NODES:
            lines.append(integrator(charge.integrator_node(k, t), [charge.source(k, t)]))
        carried = _carried(p, t)
        params.append(".param " + " ".join(f"{par}=0" for _, par in carried))
        nodesets.append(".nodeset " + " ".join(f"{vec}={{{par}}}" for vec, par in carried))
        if p["held"]:
            params.append(f".param {held_param(t)}=0")
            lines += _held_source(t, f"{{{held_param(t)}}}", "{rhd}")
    if p["held"]:
        params.insert(0, f"* rhd: the held net's sources sit behind it, {RXS_FREE_OHM:g} ohm (free) but in F1\n"
                         f".param rhd={RXS_FREE_OHM:g}")
    return "\n".join(lines), "\n".join(params), "\n".join(nodesets), windows, tstop


def _held_source(t: str, level: str, r: str) -> list[str]:
    return [f"{held_source(t)} hds_{t} 0 dc {level}", f"Rhd_{t} hds_{t} {held_node(t)} {r}"]


def _carried(p: dict, t: str) -> list[tuple[str, str]]:
    """(vector, param) of every net whose .nodeset is carried between analyses: the internal nets,
    x and the held net."""
    out = [(f"v(xu_{t}.{n})", f"ns_{t}_{i}") for i, n in enumerate(p["nets"])]
    out.append((f"v({charge.node('x', t)})", f"nsx_{t}"))
    if p["held"]:
        out.append((f"v({held_node(t)})", f"nsh_{t}"))
    return out


def _before_edge(p: dict, t_pre: float) -> str:
    """meas of every nodeset net in the transient just before the edge's CLK ramp, kept in const:
    the state the hold-row analyses start from (dlclkp_2's latch holds GATE at CLK high there, and
    a start from the state after the edge, CLK low, let the fresh solve lose it)."""
    out, keep = [], []
    for d in p["edges"].values():
        for i, (vec, _) in enumerate(_carried(p, d["tag"])):
            out.append(f"meas tran nsm_{d['tag']}_{i} find {vec} at={t_pre:.12e}")
            keep.append(f"let nsb_{d['tag']}_{i} = tran1.nsm_{d['tag']}_{i}")
    return "\n".join(out + ["setplot const"] + keep)


def _restore_before_edge(p: dict) -> str:
    return "\n".join(f"alterparam {par} = $&nsb_{d['tag']}_{i}"
                     for d in p["edges"].values() for i, (_, par) in enumerate(_carried(p, d["tag"])))


def _carry(p: dict, last: bool) -> str:
    """alterparam of every nodeset param from the current plot's last (tran) or only (op) point."""
    out = []
    for d in p["edges"].values():
        for vec, par in _carried(p, d["tag"]):
            out += [f"let lv = {vec}[length({vec})-1]" if last else f"let lv = {vec}", f"alterparam {par} = $&lv"]
    return "\n".join(out)


# ngspice 45 built with OpenMP runs 2 threads unless told (OMP_NUM_THREADS is not read): the second
# one doubled the CPU time and saved no wall time here. The thread count is read when the circuit is
# made, hence the reset.
THREADS = "set num_threads=1\nreset"


def f1_columns(t: str) -> list[str]:
    return [f"v({charge.node('clk', t)})", f"v({charge.node('x', t)})", f"i({charge.source('x', t)})"]


def analyses(s: Setup, p: dict, tstop: float, maxstep: float, t_pre: float) -> tuple[str, dict]:
    """The .control body and the expected rows per analysis id."""
    lo, hi, step, n = p["grid"]
    lo2, hi2, step2, n2 = p["grid_f2"]
    flo, fhi, fstep, nf = p["fine"]
    edges = p["edges"]
    tags = [d["tag"] for d in edges.values()]
    carried = [vec for t in tags for vec, _ in _carried(p, t)]
    blocks, expects = [THREADS], {}

    # Run the charge transient, carry its end state
    cols = charge.columns(tags)
    after = [_carry(p, last=True)]
    if p["held"]:
        after += [f"let lv = v({held_node(t)})[length(v({held_node(t)}))-1]\nalterparam {held_param(t)} = $&lv"
                  for t in tags]
        after.append(f"alterparam rhd = {RXS_OHM:g}")
    after.append(_before_edge(p, t_pre))
    written = cols + [vec for vec in carried if vec not in cols]
    blocks.append(decks.render("csm_tran", saves=" ".join(written), tstep="1p", tstop=f"{tstop:.12e}",
                               maxstep=f"{maxstep:.6e}", id=p["tr"], columns=" ".join(written),
                               after="\n".join(after)))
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
        dc(f"F1 = Ix(VCLK, Vx), side state {d['state']}", d["f1"], charge.source("x", t),
           f" {charge.source('clk', t)} {lo:.12g} {hi:.12g} {step:.12g}",
           f1_columns(t) + [f"i({v})" for v in supplies(s, t)])
    if p["held"]:
        blocks.append(f"alterparam rhd = {RXS_FREE_OHM:g}\nreset")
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
           f"fx_{rail}", ecols + carried, before=alters + "\n" + forced, after=_carry(p, last=False))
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
        models=s.models, section=s.section, netlist=s.netlist, temp=s.temp,
        options=decks.option_line(s.reltol, s.method), rxs=f"{RXS_OHM:g}", rxs_free=f"{RXS_FREE_OHM:g}",
        params=params, circuit=text,
        nodesets=nodesets, analyses=body)
    p["windows"] = windows
    return JobSpec(name, deck, expects, functools.partial(measure_job, plan=p), ())


# --- measure -----------------------------------------------------------------------------------

def _table(run_dir: Path, id_: str, cols: list[str], g: np.ndarray, what: str, outer_v: np.ndarray | None = None):
    """(values[outer, inner], the inner node's written voltages[outer, inner], the largest distance
    of a written axis voltage from its grid point). The outer axis is g unless outer_v is given."""
    o = g if outer_v is None else np.asarray(outer_v, dtype=float)
    n, m = o.size, g.size
    w = read_wrdata(Path(run_dir) / f"{id_}.dat", cols, rows=n * m)
    outer, inner, cur = (w[c].reshape(n, m) for c in cols)
    dev = max(float(np.max(np.abs(outer - o[:, None]))), float(np.max(np.abs(inner - g[None, :]))))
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
                 "f1": {}, "f1_id": {}, "f1_zeros": {}, "f1_supply": {}, "hold": {}, "axis_dev_v": 0.0}

    # Read the transient's end state
    tags = [d["tag"] for d in p["edges"].values()]
    carried = [vec for t in tags for vec, _ in _carried(p, t)]
    w = read_wrdata(run_dir / f"{p['tr']}.dat", carried)
    out["end_state"] = {vec: float(w[vec][-1]) for vec in carried}
    out["held"] = None
    if p["held"]:
        out["held"] = {"net": p["held"], "level_v": {
            e: held_level(out["end_state"][f"v({held_node(d['tag'])})"], p["vdd"],
                          f"{p['cell']} {e} edge, held net {p['held']}")
            for e, d in p["edges"].items()}}

    # Read F1 of each side state
    tabs: dict = {}
    zs: dict = {}
    sup: dict = {}
    for e, d in p["edges"].items():
        if d["f1"] not in tabs:
            t = d["f1"].split("_", 1)[1]
            cur, vin, dev = _table(run_dir, d["f1"], f1_columns(t), g, "F1")
            # zeros along the written x (R * I off the grid point), not the grid
            tabs[d["f1"]] = cur
            zs[d["f1"]] = [zeros(v, row) for v, row in zip(vin, cur)]
            sup[d["f1"]] = supply_current(run_dir, d["f1"], supplies_of(p, t), g.size)
            out["axis_dev_v"] = max(out["axis_dev_v"], dev)
        f1 = tabs[d["f1"]]
        out["f1"][e] = f1.tolist()
        out["f1_id"][e] = d["f1"]
        out["f1_zeros"][e] = zs[d["f1"]]
        out["f1_supply"][e] = sup[d["f1"]].tolist()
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


def held_level(v: float, vdd: float, label: str) -> float:
    """The held net's settled level, which must lie within RAIL_SHARE of VDD from a rail."""
    off = min(abs(v), abs(v - vdd))
    if not off <= RAIL_SHARE * vdd:
        raise MeasureError(f"{label}: settles at {v:.6g} V after the edge, {off:.4g} V from the nearest rail, "
                           f"more than {RAIL_SHARE * 100:g} % of VDD = {vdd:g} V; a net off the rails holds "
                           f"no logic level, so it cannot be held for F1")
    return v


def supply_current(run_dir: Path, id_: str, sources: list[str], n: int) -> np.ndarray:
    """Sum of |i| of the instance's supplies over a written F1 sweep, (n, n) A."""
    cols = [f"i({v})" for v in sources]
    w = read_wrdata(Path(run_dir) / f"{id_}.dat", cols, rows=n * n)
    return sum(np.abs(w[c]) for c in cols).reshape(n, n)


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


# --- the refined driving axis -------------------------------------------------------------------

def split_rows(vin, table, share: float = REFINE_SHARE) -> list[int]:
    """Index i of every interval vin[i] .. vin[i + 1] whose two rows differ anywhere by more than
    share * max|I| of the table."""
    v, t = np.asarray(vin, dtype=float), np.asarray(table, dtype=float)
    if v.ndim != 1 or v.size < 2 or t.shape != (v.size, t.shape[-1]) or not np.all(np.diff(v) > 0):
        raise ValueError(f"a table of {t.shape} on an axis of {v.shape}: rows along a rising axis needed")
    top = float(np.max(np.abs(t)))
    jump = np.max(np.abs(np.diff(t, axis=0)), axis=1)
    return [int(i) for i in np.nonzero(jump > share * top)[0]]


def added_rows(lo: float, hi: float, min_step: float = REFINE_MIN_V) -> np.ndarray:
    """The rows inside lo .. hi once the interval is halved, and its halves in turn, until the step
    is at most min_step."""
    if not (hi > lo and min_step > 0):
        raise ValueError(f"interval {lo:g} .. {hi:g} V with a finest step of {min_step:g} V")
    # Compare with a little slack, so that a step equal to min_step but for rounding (0.025 V / 2
    # against 12.5 mV) is not split again.
    parts = 1
    while (hi - lo) / parts > min_step * (1 + 1e-9):
        parts *= 2
    return lo + (hi - lo) * np.arange(1, parts) / parts


def refine_rows(vin, table, share: float = REFINE_SHARE, min_step: float = REFINE_MIN_V) -> np.ndarray:
    """VCLK of every row added to a table, in order. The added rows are swept in one run after the
    table's own, so none of them can decide about another: a split interval is split all the way."""
    v = np.asarray(vin, dtype=float)
    rows = [added_rows(v[i], v[i + 1], min_step) for i in split_rows(v, table, share)]
    return np.concatenate(rows) if rows else np.empty(0)


def merged_axis(vin, added) -> np.ndarray:
    axis = np.sort(np.concatenate([np.asarray(vin, dtype=float), np.asarray(added, dtype=float)]))
    if not np.all(np.diff(axis) > 0):
        raise MeasureError("the added F1 rows fall on a row of the table: the merged VCLK axis does not rise strictly")
    return axis


def refine_plan(s: Setup, csm_file: Path, first: dict, share: float, min_step: float) -> dict:
    """The first job's plan, its grid read back from its measures, and per F1 sweep the split
    intervals with their added rows."""
    g = np.asarray(first["grid_v"], dtype=float)
    step = float(np.round(g[1] - g[0], 12))
    p = plan(s, csm_file, step)
    if first["cell"] != s.cell.name or first["vdd"] != s.vdd or g.size != p["grid"][3] \
            or not np.allclose(g, grid(s.vdd, step), rtol=0, atol=1e-12):
        raise MeasureError(f"{s.cell.name}: the tables job's measures are of {first['cell']} at {first['vdd']} V "
                           f"on {g.size} points, not of this cell and corner")
    sweeps = {}
    for e, sid in first["f1_id"].items():
        if sid in sweeps:
            continue
        rows = [{"id": f"{sid}_{i}", "below": i, "vclk": added_rows(g[i], g[i + 1], min_step).tolist()}
                for i in split_rows(g, first["f1"][e], share)]
        sweeps[sid] = rows
    p["refine"] = {sid: rows for sid, rows in sweeps.items() if rows}
    p["share"], p["min_step"] = share, min_step
    return p


def refine_job(s: Setup, csm_file: Path, first: dict, *, share: float = REFINE_SHARE,
               min_step: float = REFINE_MIN_V, tag: str = "csm") -> JobSpec | None:
    """F1 at the rows added along VCLK, rendered from the first job's measures (its tables, the held
    net's levels or the nets' states at the end of its transient); None where no row is added."""
    arc = csm_arc(s.cell)
    p = refine_plan(s, csm_file, first, share, min_step)
    if not p["refine"]:
        return None
    lo, hi, step, n = p["grid"]
    owners = {d["f1"]: (e, d) for e, d in p["edges"].items() if d["f1"] == f"f1_{d['tag']}"}
    lines, nodesets = _grounds(s), []
    blocks, expects = [THREADS], {}
    for sid, rows in p["refine"].items():
        e, d = owners[sid]
        t = d["tag"]
        lines += _instance(s, p, arc, d)

        # Hold the net at the first job's level, else set nodesets from its transient
        if p["held"]:
            lines += _held_source(t, f"{float(first['held']['level_v'][e]):.12g}", f"{RXS_OHM:g}")
        else:
            try:
                values = [(vec, float(first["end_state"][vec])) for vec, _ in _carried(p, t)]
            except KeyError as exc:
                raise MeasureError(f"{s.cell.name}: the tables job's measures lack the net {exc} at the end "
                                   f"of the transient") from None
            nodesets.append(".nodeset " + " ".join(f"{vec}={v:.12g}" for vec, v in values))

        cols = f1_columns(t)
        for r in rows:
            v = r["vclk"]
            pitch = (v[-1] - v[0]) / (len(v) - 1) if len(v) > 1 else 1.0
            blocks.append(decks.render(
                "csm_dc", what=f"F1 rows {v[0]:.6g} .. {v[-1]:.6g} V, side state {d['state']}", saves=" ".join(cols),
                inner=charge.source("x", t), lo=f"{lo:.12g}", hi=f"{hi:.12g}", step=f"{step:.12g}",
                outer=f" {charge.source('clk', t)} {v[0]:.12g} {v[-1]:.12g} {pitch:.12g}", first=cols[0],
                id=r["id"], columns=" ".join(cols), after=""))
            expects[r["id"]] = len(v) * n
    name = f"{s.cell.short}__{tag}_refine"
    deck = decks.render(
        "csm_refine", cell=s.cell.name, arc=arc.label, job=name, code=_code(), share=f"{share:g}",
        min_step=f"{min_step:g}", models=s.models, section=s.section, netlist=s.netlist, temp=s.temp,
        options=decks.option_line(s.reltol, s.method), rxs=f"{RXS_OHM:g}", circuit="\n".join(lines),
        nodesets="\n".join(nodesets), analyses="\n".join(b.rstrip() for b in blocks))
    return JobSpec(name, deck, expects, functools.partial(measure_refine, plan=p), ())


def measure_refine(run_dir: Path, *, plan: dict) -> dict:
    p = plan
    g = grid(p["vdd"], p["grid"][2])
    out: dict = {"cell": p["cell"], "arc": p["arc"], "vdd": p["vdd"], "grid_v": g.tolist(), "rows": {},
                 "axis_dev_v": 0.0}
    for sid, rows in p["refine"].items():
        t = sid.split("_", 1)[1]
        got: dict = {"vclk": [], "f1": [], "zeros": [], "below": []}
        for r in rows:
            cur, vin, dev = _table(run_dir, r["id"], f1_columns(t), g, "F1, added rows", outer_v=r["vclk"])
            got["vclk"] += r["vclk"]
            got["f1"] += cur.tolist()
            got["zeros"] += [zeros(v, row) for v, row in zip(vin, cur)]
            got["below"].append(r["below"])
            out["axis_dev_v"] = max(out["axis_dev_v"], dev)
        out["rows"][sid] = got
    return out


# --- for the fitter -----------------------------------------------------------------------------

def result(measures: dict, refined: dict | None = None) -> dict:
    """The tables job's measures, with the refinement job's rows merged in, as arrays.

    | key              | value                                                                  |
    |------------------|------------------------------------------------------------------------|
    | grid_v           | (N,) V, the uniform axis: F1's Vx axis and F2's base                   |
    | f1_vin_v[edge]   | (K,) V, F1's VCLK axis, the grid with the added rows, strictly rising  |
    | f1[edge]         | (K, N) A over (VCLK, Vx)                                               |
    | transfer[edge]   | per row of f1_vin_v, x's zeros [(V, kind)]                             |
    | grid_f2_v, f2    | (M,) V; (M, M) A over (Vx, Vout)                                       |
    | f2_zeros         | per Vx of grid_f2_v, out's zeros                                       |
    | hold[edge]       | the refined zeros at the hold level and the nodeset ops                |
    | rail_points      | F2 at Vds = 0                                                          |
    | caps[edge]       | cin, cm1, cx, cm2, cout (F); caps_differ: rise against fall             |
    | held             | the held net and its level per edge (V), or None                       |
    | added_rows[edge] | rows added along VCLK                                                  |
    | points           | points per table (points())                                            |
    """
    g = np.array(measures["grid_v"])
    rows = {}
    if refined is not None:
        if refined["cell"] != measures["cell"] or refined["grid_v"] != measures["grid_v"]:
            raise MeasureError(f"added F1 rows of {refined['cell']} do not belong to the tables of {measures['cell']}")
        rows = refined["rows"]
    vin, f1, transfer, added = {}, {}, {}, {}
    for e, sid in measures["f1_id"].items():
        axis, table, zs = g, np.array(measures["f1"][e]), list(measures["f1_zeros"][e])
        r = rows.get(sid)
        if r and r["vclk"]:
            axis = np.concatenate([g, np.asarray(r["vclk"], dtype=float)])
            order = np.argsort(axis, kind="stable")
            table = np.vstack([table, np.asarray(r["f1"], dtype=float).reshape(len(r["vclk"]), g.size)])[order]
            zs = [(zs + r["zeros"])[k] for k in order]
            axis = axis[order]
            if not np.all(np.diff(axis) > 0):
                raise MeasureError(f"{measures['cell']} {e}: an added F1 row falls on another, the merged VCLK "
                                   f"axis does not rise strictly")
        vin[e], f1[e], added[e] = axis, table, axis.size - g.size
        transfer[e] = [[(z["v"], z["kind"]) for z in row] for row in zs]
    f2 = np.array(measures["f2"])
    return {
        "vdd": measures["vdd"],
        "grid_v": g,
        "grid_f2_v": np.array(measures["grid_f2_v"]),
        "f1_vin_v": vin,
        "f1": f1,
        "f2": f2,
        "transfer": transfer,
        "f2_zeros": [[(z["v"], z["kind"]) for z in row] for row in measures["f2_zeros"]],
        "hold": measures["hold"],
        "rail_points": measures["f2_rail_points"],
        "caps": {e: {k: measures["caps"][e]["edge"][k] for k in charge.CAPS}
                 for e in measures["f1"]},
        "caps_differ": measures["caps"].get("differ", {}),
        "held": measures.get("held"),
        "added_rows": added,
        "points": points({"f1": f1, "f2": f2}),
    }


def points(res: dict) -> dict[str, int]:
    """Points per table: f1_<edge> and f2."""
    return {**{f"f1_{e}": int(np.asarray(t).size) for e, t in res["f1"].items()}, "f2": int(np.asarray(res["f2"]).size)}


def tables(setup: Setup, csm_file: Path, build_dir: Path, jobs: int | None, *, tag: str = "csm",
           share: float = REFINE_SHARE, min_step: float = REFINE_MIN_V) -> tuple[dict, dict]:
    """The tables job, then the refinement job rendered from its measures: the merged result and the
    jobs' names and CPU seconds (from their cache records). setup.netlist is the CSM netlist as the
    decks include it, csm_file the same file, readable here."""
    (first,) = run_all([job(setup, csm_file, tag=tag)], build_dir, jobs, label=f"{setup.cell.short} CSM tables")
    outs, refined = [first], None
    spec = refine_job(setup, csm_file, first.measures, share=share, min_step=min_step, tag=tag)
    if spec is not None:
        (second,) = run_all([spec], build_dir, jobs, label=f"{setup.cell.short} CSM rows added")
        outs.append(second)
        refined = second.measures
    cost = {"jobs": [o.name for o in outs], "cpu_s": sum(o.recorded_cpu_s for o in outs),
            "cpu_s_by_job": {o.name: o.recorded_cpu_s for o in outs}, "hit": {o.name: o.hit for o in outs}}
    return result(first.measures, refined), cost
