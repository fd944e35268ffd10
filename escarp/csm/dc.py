"""CSM DC tables and equilibria"""
from __future__ import annotations

import functools
import hashlib
import math
import re
from pathlib import Path

import numpy as np

from .. import decks, netlist
from ..cells import Arc, Cell, CellError
from ..measure import MeasureError, read_wrdata
from ..jobspec import JobSpec, Setup, off_dyadic, pwl
from ..nldm.testbench import integrator
from ..table import Table
from . import charge
from ..folder import write_atomic
from ..jobs import run_all

V_MARGIN = 0.2               # V beyond each rail

# F1's 25 mV resolves dfxtp_1's latch slope along Vx, and the added rows its step along VCLK.
STEP_V = 0.025

# Sweep F2 at 25 mV, because at 50 mV the fitted zero contour of dlclkp_2's output stage strayed
# 2.17 mV (input-referred) from the netlist's DC transfer between table points.
STEP_F2_V = 0.025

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


def csm_name(cell: str) -> str:
    return cell + CSM_SUFFIX


def csm_netlist(src: Path, cell: str, x: str, out: Path | None = None, held: str | None = None) -> Path:
    """A copy of `.subckt <cell>` as `.subckt <cell>_csm <ports> <x> [<held>]`, written to out or else
    beside the netlist as <cell>.csm.spice."""
    src = Path(src)
    if held == x:
        raise netlist.NetlistError(f"{src}: the held net {held} is x itself")
    added = [x] + ([held] if held else [])
    what = f"its net {x} added as the last port" if not held else f"its nets {x} and {held} added as the last ports"
    out = Path(out) if out is not None else src.with_name(f"{cell}.csm.spice")
    return nets_as_ports(src, cell, added, csm_name(cell), out, what, "escarp.csm.dc.csm_netlist")


def nets_as_ports(src: Path, cell: str, added: list[str], name: str, out: Path, what: str, writer: str) -> Path:
    """`.subckt <cell>` of src copied as `.subckt <name> <ports> <added>` into out."""
    for net in added:
        netlist.check_node(src, cell, net)
    lines = src.read_text(encoding="utf-8").splitlines(keepends=True)
    _, ports, block = netlist._block(lines, cell, src)
    for net in added:
        if net in ports:
            raise netlist.NetlistError(f"{src}: {net} is already a port of .subckt {cell}")

    # Copy the body
    head_last = block[0][1]
    ends_first = block[-1][0]
    body = lines[head_last + 1:ends_first]
    text = (f"* {name}: .subckt {cell} of {src.name} with {what};\n"
            f"* written by {writer}\n"
            f".subckt {name} {' '.join(ports + added)}\n" + "".join(body)
            + f".ends {name}\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text(encoding="utf-8") != text:
        write_atomic(out, text)
    return out


def internal_nets(path: Path, cell: str, ports) -> list[str]:
    return sorted(netlist.subckt_nodes(Path(path), cell) - set(ports))


def x_feeds_back(path: Path, cell: str, x: str, outputs) -> bool:
    """Whether x drives the gate of a MOS whose drain and source touch no output pin, so that x feeds
    the cell's own logic (dfxtp_1's slave latch) and not only the output stage."""
    _, _, block = netlist._block(Path(path).read_text().splitlines(keepends=True), cell, path)
    for _, _, text in block[1:-1]:
        tok = text.split()
        if not tok or tok[0][0] not in "Xx":
            continue
        pos = [p for p in tok[1:] if "=" not in p]
        if len(pos) == 5 and _MOS.search(pos[4]) and pos[1] == x and not {pos[0], pos[2]} & set(outputs):
            return True
    return False


def grid(vdd: float, step: float = STEP_V) -> np.ndarray:
    """-V_MARGIN .. vdd + V_MARGIN in `step`; the span must be a whole number of steps."""
    lo, hi = -V_MARGIN, vdd + V_MARGIN
    n = (hi - lo) / step
    if not (step > 0 and abs(n - round(n)) < 1e-9 and round(n) >= 2):
        raise ValueError(f"step {step} V does not divide {lo:g} .. {hi:g} V")
    return lo + step * np.arange(int(round(n)) + 1)


class Surface:
    """Vectorised bilinear interpolation over index_1 x index_2, by the formula of
    escarp.table.Table.lookup, which goes on linearly outside the grid."""

    def __init__(self, index_1, index_2, values):
        table = Table(index_1, index_2, values)
        self.index_1, self.index_2, self.values = table.index_1, table.index_2, table.values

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
    """Zeros of the samples i(v) by linear interpolation (0 counts as positive), each 'stable' where
    dI/dV < 0 and the current pushes the node back, else 'metastable'."""
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    pos = i >= 0
    out = []
    for k in np.nonzero(pos[:-1] != pos[1:])[0]:
        a, b = i[k], i[k + 1]
        z = v[k] + (v[k + 1] - v[k]) * a / (a - b)
        slope = (b - a) / (v[k + 1] - v[k])
        out.append({"v": float(z), "slope": float(slope), "kind": "stable" if slope < 0 else "metastable"})
    return out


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
    connections, lines = [], []
    for port in s.ports:
        kind = pg.get(port)
        low = port.lower()
        if kind in ("primary_ground", "pwell"):
            connections.append(low)
        elif kind in ("primary_power", "nwell"):
            connections.append(f"{low}_{tag}")
            lines.append(f"V{low}_{tag} {low}_{tag} 0 {s.vdd:g}")
        elif kind is not None:
            raise CellError(f"{s.cell.name}: pg_pin {port} of type {kind} is not handled")
        elif port == arc.related_pin:
            connections.append(charge.node("clk", tag))
        elif port == arc.pin:
            connections.append(charge.node("out", tag))
        elif port in inputs:
            if port not in state:
                raise CellError(f"{s.cell.name}: input {port} has no level in the state of {arc.label}")
            connections.append(f"{low}_{tag}")
            lines.append(f"V{low}_{tag} {low}_{tag} 0 {state[port] * s.vdd:g}")
        elif port in outputs:
            connections.append(f"{low}_{tag}")            # another output, left free
        else:
            raise CellError(f"{s.cell.name}: port {port} is neither a pin nor a pg_pin")
    connections.append(charge.node("x", tag))
    return connections, lines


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

    # Check the netlist's ports
    held = s.cell.csm_held
    brought_out = [s.cell.x] + ([held] if held else [])
    got = netlist._block(Path(csm_file).read_text(encoding="utf-8").splitlines(keepends=True), name, csm_file)[1]
    if got != ports + brought_out:
        raise CellError(f"{csm_file}: .subckt {name} has ports {' '.join(got)}, the job needs "
                        f"{' '.join(ports + brought_out)} (csm_netlist with held={held!r})")

    # Find nets and latch
    nets = internal_nets(csm_file, name, ports + brought_out)
    latch = x_feeds_back(csm_file, name, s.cell.x, outputs)
    g = grid(s.vdd, step)
    g2 = grid(s.vdd, step_f2)
    fine_grid = grid(s.vdd, fine_step)

    # Describe each edge
    edges, first_of_state = {}, {}
    for e in ("rise", "fall"):
        arc_edge = getattr(arc, e)
        edge_levels = charge.levels(arc_edge.related_edge, e, s.vdd)
        key = tuple(sorted(arc_edge.state.items()))
        owner = first_of_state.setdefault(key, charge.TAGS[e])
        edges[e] = {"tag": charge.TAGS[e], "state": dict(arc_edge.state), "f1": f"f1_{owner}",
                    "levels": {"clk": list(edge_levels.clk), "x": list(edge_levels.x), "out": list(edge_levels.out)},
                    "zeros": LATCH_ZEROS if latch else 1}
    return {"cell": s.cell.name, "arc": arc.label, "vdd": s.vdd, "reltol": s.reltol, "abstol": ABSTOL_A,
            "grid": [float(g[0]), float(g[-1]), step, int(g.size)],
            "grid_f2": [float(g2[0]), float(g2[-1]), step_f2, int(g2.size)], "ramp_s": ramp_s,
            "fine": [float(fine_grid[0]), float(fine_grid[-1]), fine_step, int(fine_grid.size)],
            "nets": nets, "held": held, "latch": latch, "edges": edges, "f2": "f2", "f2_tag": edges["rise"]["tag"],
            "tr": "tr", "supplies": {d["tag"]: supplies(s, d["tag"]) for d in edges.values()}}


def _levels(p: dict, e: str) -> charge.Levels:
    edge_levels = p["edges"][e]["levels"]
    return charge.Levels(e, tuple(edge_levels["clk"]), tuple(edge_levels["x"]), tuple(edge_levels["out"]))


# Name the held net's elements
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
    """One instance with its pins' sources, at dc the levels after the edge and, with pwls, the
    charge run's waveforms."""
    t, after = d["tag"], {k: d["levels"][k][1] for k in charge.NODES}
    connections, side = _port_nodes(s, arc, t, d["state"])
    if p["held"]:
        connections.append(held_node(t))
    lines = [f"Xu_{t} {' '.join(connections)} {csm_name(s.cell.name)}"] + side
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
    edge_levels = {e: _levels(p, e) for e in p["edges"]}
    points, windows, end = charge.timeline(edge_levels, ramp_s=p["ramp_s"])
    tstop = (math.ceil(end / maxstep) + 1 / 3) * maxstep
    named = {}
    for e, d in p["edges"].items():
        for k in charge.NODES:
            named[charge.source(k, d["tag"])] = points[e][k]
    pwls, tstop = off_dyadic(named, tstop, maxstep)
    lines = _grounds(s)
    params, nodesets = [], []
    for d in p["edges"].values():
        t = d["tag"]
        lines += _instance(s, p, arc, d, pwls)
        for k in charge.NODES:
            lines.append(integrator(charge.integrator_node(k, t), [charge.source(k, t)]))

        # Set every nodeset from a param. ngspice cannot drop a .nodeset, and .if would keep the kit's
        # unused models, whose undefined params stop the run.
        carried = _carried(p, t)
        params.append(".param " + " ".join(f"{par}=0" for _, par in carried))
        nodesets.append(".nodeset " + " ".join(f"{vec}={{{par}}}" for vec, par in carried))

        # Hold the data-side net in F1, as each fresh row solve let dfxtp_1's master latch pick a state.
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
    """meas of every nodeset net just before the edge's CLK ramp, kept in const for the hold-row
    analyses. Started from the state after the edge, dlclkp_2's latch lost GATE."""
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


# Run one thread, since a second doubled ngspice's CPU time, and reset so that it applies.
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

    # Run the charge transient
    charge_columns = charge.columns(tags)
    after = [_carry(p, last=True)]
    if p["held"]:
        after += [f"let lv = v({held_node(t)})[length(v({held_node(t)}))-1]\nalterparam {held_param(t)} = $&lv"
                  for t in tags]
        after.append(f"alterparam rhd = {RXS_OHM:g}")
    after.append(_before_edge(p, t_pre))
    written = charge_columns + [vec for vec in carried if vec not in charge_columns]
    blocks.append(decks.render("csm_tran", saves=" ".join(written), tstep="1p", tstop=f"{tstop:.12e}",
                               maxstep=f"{maxstep:.6e}", id=p["tr"], columns=" ".join(written),
                               after="\n".join(after)))
    expects[p["tr"]] = None

    def dc(what, id_, inner, outer, saved, after="", sweep=(lo, hi, step), rows=n * n):
        blocks.append(decks.render("csm_dc", what=what, saves=" ".join(saved), inner=inner,
                                   lo=f"{sweep[0]:.12g}", hi=f"{sweep[1]:.12g}", step=f"{sweep[2]:.12g}",
                                   outer=outer, first=saved[0], id=id_, columns=" ".join(saved), after=after))
        expects[id_] = rows

    def op(what, id_, saved, before="", after=""):
        blocks.append(decks.render("csm_op", what=what, before=before, saves=" ".join(saved), first=saved[0],
                                   id=id_, columns=" ".join(saved), after=after))
        expects[id_] = 1

    # Sweep F1, then F2
    for e, d in edges.items():
        t = d["tag"]
        if d["f1"] != f"f1_{t}":
            continue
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

    # Free out, restore the nodesets
    # A forced out adds 134 uA of output stage to the supply current at a zero of Ix.
    blocks.append(f"alterparam rqs = {RXS_FREE_OHM:g}\n{_restore_before_edge(p)}\nreset")

    # Find the hold-row zeros
    for e, d in edges.items():
        t, (cb, ca), (xb, xa) = d["tag"], d["levels"]["clk"], d["levels"]["x"]
        x_source = charge.source("x", t)
        x = charge.node("x", t)
        zero_columns = [f"v({x})", f"i({x_source})"] + [f"i({v})" for v in supplies(s, t)]
        meas = [f"meas dc zc_{t}_{k} when i({x_source})=0 cross={k}" for k in range(1, d["zeros"] + 1)]
        meas += ["setplot const"] + [f"let zc_{t}_{k} = dc1.zc_{t}_{k}" for k in range(1, d["zeros"] + 1)]
        blocks.append(f"alter {charge.source('clk', t)} dc = {cb:g}")
        dc(f"x's zeros at the hold level CLK = {cb:g} V ({e} edge)", f"z_{t}", x_source, "",
           [f"v({x})", f"i({x_source})"], after="\n".join(meas), sweep=(flo, fhi, fstep), rows=nf)

        # Refine each zero by secant
        for k in range(1, d["zeros"] + 1):
            z = f"{t}_{k}"
            steps = [(f"alter {x_source} dc = zc_{z}", f"i0_{z}"),
                     (f"let z1_{z} = zc_{z} + {SECANT_DV:g}\nalter {x_source} dc = z1_{z}", f"i1_{z}")]
            secant_points = [f"zc_{z}", f"z1_{z}"]
            for j in range(2, SECANT_OPS):
                a, b = secant_points[-2], secant_points[-1]
                ia, ib = f"i{j - 2}_{z}", f"i{j - 1}_{z}"
                new = f"z{j}_{z}"
                steps.append((f"let den_{z} = {ib} - {ia}\n"
                              f"let {new} = {b} - {ib}*({b}-{a})/(den_{z} + (den_{z} eq 0))\n"  # converged: stays
                              f"alter {x_source} dc = {new}", f"i{j}_{z}" if j < SECANT_OPS - 1 else None))
                secant_points.append(new)
            for j, (before, keep) in enumerate(steps):
                after = f"setplot const\nlet {keep} = op1.{x_source}#branch" if keep else ""
                op(f"zero {k} of x at CLK = {cb:g} V, secant step {j}", f"z_{z}_{j}", zero_columns,
                   before="setplot const\n" + before, after=after)
        blocks.append(f"alter {charge.source('clk', t)} dc = {ca:g}\nalter {x_source} dc = {xa:g}")

    # Confirm by nodeset ops
    eq_columns = [c for t in tags for c in (f"v({charge.node('x', t)})", f"i({charge.source('x', t)})")]
    for rail, vx in (("hi", s.vdd), ("lo", 0.0)):
        alters = "\n".join(f"alter {charge.source('clk', d['tag'])} dc = {d['levels']['clk'][0]:g}"
                           for d in edges.values())
        forced = "\n".join(f"alter {charge.source('x', t)} dc = {vx:g}" for t in tags)
        op(f"x forced at {vx:g} V, CLK at each edge's level before it: the other nets' nodesets",
           f"fx_{rail}", eq_columns + carried, before=alters + "\n" + forced, after=_carry(p, last=False))
        blocks.append(f"alterparam rxs = {RXS_FREE_OHM:g}\nreset")
        op(f"x free, .nodeset of x at {vx:g} V", f"eq_{rail}", eq_columns, before=alters)
        blocks.append(f"alterparam rxs = {RXS_OHM:g}\nreset")
    return "\n".join(b.rstrip() for b in blocks), expects


def job(s: Setup, csm_file: Path, *, step: float = STEP_V, step_f2: float = STEP_F2_V,
        fine_step: float = FINE_STEP_V, ramp_s: float = charge.RAMP_S, tag: str = "csm") -> JobSpec:
    """The tables job, from the charge transient to the nodeset ops. s.netlist is the CSM netlist as
    the deck includes it, and csm_file the same file, readable here."""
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
        params=params, circuit=text, nodesets=nodesets, analyses=body)
    p["windows"] = windows
    return JobSpec(name, deck, expects, functools.partial(measure_job, plan=p), ())


def _table(run_dir: Path, id_: str, cols: list[str], g: np.ndarray, what: str, outer_v: np.ndarray | None = None):
    """(values[outer, inner], the inner node's written voltages, the largest distance of a written
    axis voltage from its grid point); the outer axis is g unless outer_v is given."""
    outer_axis = g if outer_v is None else np.asarray(outer_v, dtype=float)
    n, m = outer_axis.size, g.size
    w = read_wrdata(Path(run_dir) / f"{id_}.dat", cols, rows=n * m)
    outer, inner, current = (w[c].reshape(n, m) for c in cols)
    deviation = max(float(np.max(np.abs(outer - outer_axis[:, None]))), float(np.max(np.abs(inner - g[None, :]))))
    if not deviation <= AXIS_TOL_V:
        raise MeasureError(f"{id_}.dat ({what}): a node sits {deviation:.3g} V off its grid point, "
                           f"more than {AXIS_TOL_V:g} V")
    return current, inner, deviation


def measure_job(run_dir: Path, *, plan: dict) -> dict:
    p = plan
    run_dir = Path(run_dir)
    g, g2 = grid(p["vdd"], p["grid"][2]), grid(p["vdd"], p["grid_f2"][2])
    if (g.size, g2.size) != (p["grid"][3], p["grid_f2"][3]):
        raise MeasureError(f"grids of {g.size} and {g2.size} points, the job expects {p['grid'][3]} and "
                           f"{p['grid_f2'][3]}")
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

    # Read each F1
    f1_tables: dict = {}
    f1_zeros: dict = {}
    f1_supply: dict = {}
    for e, d in p["edges"].items():
        if d["f1"] not in f1_tables:
            t = d["f1"].split("_", 1)[1]
            current, vin, deviation = _table(run_dir, d["f1"], f1_columns(t), g, "F1")
            f1_tables[d["f1"]] = current
            f1_zeros[d["f1"]] = [zeros(v, row) for v, row in zip(vin, current)]   # along the written x
            f1_supply[d["f1"]] = supply_current(run_dir, d["f1"], supplies_of(p, t), g.size)
            out["axis_dev_v"] = max(out["axis_dev_v"], deviation)
        out["f1"][e] = f1_tables[d["f1"]].tolist()
        out["f1_id"][e] = d["f1"]
        out["f1_zeros"][e] = f1_zeros[d["f1"]]
        out["f1_supply"][e] = f1_supply[d["f1"]].tolist()

    # Read F2
    t2 = p["f2_tag"]
    f2_columns = [f"v({charge.node('x', t2)})", f"v({charge.node('out', t2)})", f"i({charge.source('out', t2)})"]
    f2, vout, deviation = _table(run_dir, p["f2"], f2_columns, g2, "F2")
    out["axis_dev_v"] = max(out["axis_dev_v"], deviation)
    out["f2"] = f2.tolist()
    out["f2_zeros"] = [zeros(v, row) for v, row in zip(vout, f2)]
    out["f2_rail_points"] = rail_points(g2, f2, vout, p["vdd"])

    # Check the hold rows
    x_columns = [f"v({charge.node('x', d['tag'])})" for d in p["edges"].values()]
    eq = {rail: read_wrdata(run_dir / f"eq_{rail}.dat", x_columns, rows=1) for rail in ("hi", "lo")}
    for e, d in p["edges"].items():
        out["hold"][e] = hold(run_dir, p, e, d, g, f1_tables[d["f1"]],
                              {r: float(eq[r][f"v({charge.node('x', d['tag'])})"][0]) for r in eq})

    # Take the capacitances
    surfaces_f1 = {e: Surface(g, g, np.array(out["f1"][e])) for e in p["edges"]}
    surface_f2 = Surface(g2, g2, f2)
    out["caps"] = charge.capacitances(run_dir, p["tr"], p["windows"], surfaces_f1, surface_f2,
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
    columns = [f"i({v})" for v in sources]
    w = read_wrdata(Path(run_dir) / f"{id_}.dat", columns, rows=n * n)
    return sum(np.abs(w[c]) for c in columns).reshape(n, n)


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
    """x's zeros at the CLK level before the edge on the table row, the fine sweep and refined by op,
    each refined zero's |Ix| against the solve floor, and the two nodeset ops."""
    t, cb = d["tag"], d["levels"]["clk"][0]
    x, x_source = charge.node("x", t), charge.source("x", t)
    i_row = int(np.argmin(np.abs(g - cb)))
    if abs(g[i_row] - cb) > 1e-9:
        raise MeasureError(f"{e}: CLK level {cb:g} V is not on the grid")

    # Count the zeros
    coarse = zeros(g, f1[i_row])
    w = read_wrdata(run_dir / f"z_{t}.dat", [f"v({x})", f"i({x_source})"], rows=p["fine"][3])
    fine = zeros(w[f"v({x})"], w[f"i({x_source})"])
    want = d["zeros"]
    label = f"{p['cell']} {e} edge, CLK = {cb:g} V"
    for what, found in (("table row", coarse), ("fine sweep", fine)):
        if len(found) != want:
            raise MeasureError(f"{label}: {len(found)} zeros of Ix along Vx on the {what}, expected {want} "
                               f"({'a latch holds x' if want > 1 else 'x does not feed back'})")

    # Match the table's zeros
    for a, b in zip(coarse, fine):
        if abs(a["v"] - b["v"]) > p["grid"][2]:
            raise MeasureError(f"{label}: a zero at {b['v']:.6g} V on the fine sweep, {a['v']:.6g} V in the "
                               f"table: more than a table step apart")

    # Judge each zero by the supply current, which bounds the current through x's driver.
    supply_columns = [f"i({v})" for v in supplies_of(p, t)]
    refined = []
    for k in range(1, want + 1):
        a = read_wrdata(run_dir / f"z_{t}_{k}_0.dat", [f"v({x})", f"i({x_source})"], rows=1)
        b = read_wrdata(run_dir / f"z_{t}_{k}_1.dat", [f"v({x})", f"i({x_source})"], rows=1)
        f = read_wrdata(run_dir / f"z_{t}_{k}_{SECANT_OPS - 1}.dat", [f"v({x})", f"i({x_source})"] + supply_columns,
                        rows=1)
        vz, iz = float(f[f"v({x})"][0]), float(f[f"i({x_source})"][0])
        i_supply = sum(abs(float(f[c][0])) for c in supply_columns)
        floor = p["abstol"] + p["reltol"] * i_supply
        slope = float((b[f"i({x_source})"][0] - a[f"i({x_source})"][0]) / (b[f"v({x})"][0] - a[f"v({x})"][0]))
        refined.append({"vx": vz, "ix": iz, "i_supply": i_supply, "floor": floor, "below_floor": abs(iz) <= floor,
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

    # Compare with slack, so that 0.025 V / 2 against 12.5 mV is not split again.
    parts = 1
    while (hi - lo) / parts > min_step * (1 + 1e-9):
        parts *= 2
    return lo + (hi - lo) * np.arange(1, parts) / parts


def refine_rows(vin, table, share: float = REFINE_SHARE, min_step: float = REFINE_MIN_V) -> np.ndarray:
    """VCLK of every row added to a table, in order. The added rows run together after the table's
    own, so none can decide about another, and a split interval is split all the way."""
    v = np.asarray(vin, dtype=float)
    rows = [added_rows(v[i], v[i + 1], min_step) for i in split_rows(v, table, share)]
    return np.concatenate(rows) if rows else np.empty(0)


def merged_axis(vin, added) -> np.ndarray:
    axis = np.sort(np.concatenate([np.asarray(vin, dtype=float), np.asarray(added, dtype=float)]))
    if not np.all(np.diff(axis) > 0):
        raise MeasureError("the added F1 rows fall on a row of the table: the merged VCLK axis does not rise strictly")
    return axis


def refine_plan(s: Setup, csm_file: Path, first: dict, share: float, min_step: float) -> dict:
    """The first job's settings, its grid read back from its measures, and per F1 sweep the split
    intervals with their added rows."""
    g = np.asarray(first["grid_v"], dtype=float)
    step = float(np.round(g[1] - g[0], 12))

    # Check the measures
    p = plan(s, csm_file, step)
    if first["cell"] != s.cell.name or first["vdd"] != s.vdd or g.size != p["grid"][3] \
            or not np.allclose(g, grid(s.vdd, step), rtol=0, atol=1e-12):
        raise MeasureError(f"{s.cell.name}: the tables job's measures are of {first['cell']} at {first['vdd']} V "
                           f"on {g.size} points, not of this cell and corner")

    # Split each F1 sweep in the plan's edge order, because a cached job's measures come back with
    # their keys sorted and the deck must not depend on where they came from
    sweeps = {}
    for e in p["edges"]:
        sid = first["f1_id"][e]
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

        # Hold the net or nodesets
        if p["held"]:
            lines += _held_source(t, f"{float(first['held']['level_v'][e]):.12g}", f"{RXS_OHM:g}")
        else:
            try:
                values = [(vec, float(first["end_state"][vec])) for vec, _ in _carried(p, t)]
            except KeyError as exc:
                raise MeasureError(f"{s.cell.name}: the tables job's measures lack the net {exc} at the end "
                                   f"of the transient") from None
            nodesets.append(".nodeset " + " ".join(f"{vec}={v:.12g}" for vec, v in values))

        # Sweep the added rows
        saved = f1_columns(t)
        for r in rows:
            v = r["vclk"]
            pitch = (v[-1] - v[0]) / (len(v) - 1) if len(v) > 1 else 1.0
            blocks.append(decks.render(
                "csm_dc", what=f"F1 rows {v[0]:.6g} .. {v[-1]:.6g} V, side state {d['state']}", saves=" ".join(saved),
                inner=charge.source("x", t), lo=f"{lo:.12g}", hi=f"{hi:.12g}", step=f"{step:.12g}",
                outer=f" {charge.source('clk', t)} {v[0]:.12g} {v[-1]:.12g} {pitch:.12g}", first=saved[0],
                id=r["id"], columns=" ".join(saved), after=""))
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
            current, vin, deviation = _table(run_dir, r["id"], f1_columns(t), g, "F1, added rows",
                                             outer_v=r["vclk"])
            got["vclk"] += r["vclk"]
            got["f1"] += current.tolist()
            got["zeros"] += [zeros(v, row) for v, row in zip(vin, current)]
            got["below"].append(r["below"])
            out["axis_dev_v"] = max(out["axis_dev_v"], deviation)
        out["rows"][sid] = got
    return out


def result(measures: dict, refined: dict | None = None) -> dict:
    """The tables job's measures as arrays, with the refinement job's rows merged into F1's VCLK axis."""
    g = np.array(measures["grid_v"])
    rows = {}
    if refined is not None:
        if refined["cell"] != measures["cell"] or refined["grid_v"] != measures["grid_v"]:
            raise MeasureError(f"added F1 rows of {refined['cell']} do not belong to the tables of {measures['cell']}")
        rows = refined["rows"]
    vin, f1, transfer, added = {}, {}, {}, {}
    for e, sid in measures["f1_id"].items():
        axis, table, row_zeros = g, np.array(measures["f1"][e]), list(measures["f1_zeros"][e])
        r = rows.get(sid)
        if r and r["vclk"]:
            axis = np.concatenate([g, np.asarray(r["vclk"], dtype=float)])
            order = np.argsort(axis, kind="stable")
            table = np.vstack([table, np.asarray(r["f1"], dtype=float).reshape(len(r["vclk"]), g.size)])[order]
            row_zeros = [(row_zeros + r["zeros"])[k] for k in order]
            axis = axis[order]
            if not np.all(np.diff(axis) > 0):
                raise MeasureError(f"{measures['cell']} {e}: an added F1 row falls on another, the merged VCLK "
                                   f"axis does not rise strictly")
        vin[e], f1[e], added[e] = axis, table, axis.size - g.size
        transfer[e] = [[(z["v"], z["kind"]) for z in row] for row in row_zeros]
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
    """The merged result of the tables job and the refinement job, and the jobs' names and recorded CPU
    seconds. setup.netlist is the CSM netlist as the decks include it, csm_file the same file."""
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
