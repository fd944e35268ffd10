"""leakage_power by state and the internal energy of input pins, from the cell's own ngspice runs.

The states a cell can hold and the input sequences that reach them come from its cells/<cell>.toml
groups (Machine, below). Every run puts one instance of the cell per probe into one circuit, each
with its own VPWR and VPB sources (VGND and VNB shared), so that one transient serves every state or
pin of a job: a job is one ngspice process, one load of the models, one transient (plus one op).

leakage_power (W), a state an instance:
- a transient walks each instance's inputs to its state (Machine.path_to, one pin a slot) and holds;
- every internal node and output of each instance is `.nodeset` to the transient's last value
  (`alterparam` + `reset`), the input sources take their `dc` value (the state's level), and `op`
  gives the static solution; P = VDD * -(I(VPWR) + I(VPB)) at the op.
- The op is taken as the same state as the transient's end only if no node that sat more than
  10% of VDD away from mid-rail at the transient's end lies on the other side of mid-rail at the op,
  and every output sits within RAIL_SHARE of its rail in both.
- gmin: ngspice's default (1e-12 S) sits across every junction of every device, 1.8 pA a junction
  reverse-biased at 1.8 V; it added 43.5 pW to dfxtp_1's 16.6 pW state !CLK&!D&!Q. The leakage deck
  sets GMIN_S (1e-16 S moves that state by 0.2 %) and an abstol (ABSTOL_A) well below a pA
  (tests/test_power.py). The cap, energy and timing decks keep the change set's options: at gmin
  1e-12 S the extra ~45 pW over a 2-4 ns energy window is below 2e-19 J.
- Second method, for one state: the same transient with a long hold, the supply current averaged over
  the hold's second half (leakage_job(..., hold_s=...)); reported beside the op, never in its place.
  Nets between two off devices in series drift for microseconds after the last edge (their charging
  current falls as 1/t): for dfxtp_1's !CLK&!D&!Q, where the op gives 16.58 pW, a 100 ns hold
  averaged 307 pW, a 10 us hold 18.7 pW, a 1 ms hold 16.58 pW (gear; trap rings at such steps).

Input-pin internal power (J per edge): one instance per input pin, side pins held at a state in
which the pin's 0 -> 1 -> 0 cycle leaves every output still (Machine.cycle(quiet=True); the runs
check it). After the state is reached and one conditioning cycle, the pin rises and falls once per
slew of the axis. Per window: E = VDD * -integral(I(VPWR) + I(VPB)) dt (an integrator node in the
circuit, `integrator`), less the leakage power of the state before the edge times the stretch before
the ramp and that of the state after times the rest.
"""
from __future__ import annotations

import functools
import itertools
import math
import re
from collections import deque
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import decks, netlist as netmod
from ..cells import Cell, CellError
from ..measure import MeasureError, Thresholds, ramp_full_time, read_wrdata, window_integral
from . import clock_to_q as c2q
from .clock_to_q import JobSpec, Setup

GMIN_S = 1e-15               # S, the leakage deck's gmin (ngspice's default 1e-12 S: see above)
ABSTOL_A = 1e-15             # A, the leakage deck's abstol (ngspice's default 1e-12 A is a whole state)
SLOT_S = 1e-9                # s between the steps of a state path: every latch settles in ~0.2 ns
STEP_RAMP_S = c2q.SIDE_RAMP_S
HOLD_S = 2e-9                # s after a state path's last step before the transient ends
HOLD_STEPS = 1000            # the second method's long hold: maxstep = hold / HOLD_STEPS
RAIL_SHARE = 0.05            # a static output sits within this share of VDD of its rail
UNDECIDED_SHARE = 0.10       # nodes this close to mid-rail at the transient's end are not judged
EDGE_PRE_S = 50e-12          # a window opens this long before its ramp
ENERGY_SETTLE_S = 1.5e-9     # s after an input ramp's end that its window stays open
TAIL_SHARE = 0.25            # the window's last quarter of its settle time is its tail
ENERGY_TAIL_J = 1e-17        # J: a window's last two settle quarters may differ by 1 % of its energy plus this
ENERGY_TAIL_PCT = 1.0
DIR = c2q.DIR

# --- Boolean expressions of Liberty: ! ' & * | + ^, space as AND, parentheses, 0/1 ------------

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


def _tokens(expr: str) -> list[str]:
    out, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise CellError(f"expression {expr!r}: cannot read at {expr[pos:]!r}")
        out.append(m.group("name") or m.group("const") or m.group("op"))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    return out


def evaluate(expr: str, levels: dict[str, int]) -> int:
    """The value (0/1) of a Liberty Boolean expression; every name must have a level."""
    toks = _tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary() -> int:
        t = peek()
        if t is None:
            raise CellError(f"expression {expr!r}: ends early")
        take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = disj()
            if peek() != ")":
                raise CellError(f"expression {expr!r}: unbalanced parentheses")
            take()
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in levels:
                raise CellError(f"expression {expr!r}: no level for {t}")
            v = int(levels[t])
        else:
            raise CellError(f"expression {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conj() -> int:
        v = primary()
        while peek() is not None and (peek() in ("&", "*") or peek() == "!" or peek() == "("
                                      or re.fullmatch(r"[A-Za-z_]\w*|[01]", peek())):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xor() -> int:
        v = conj()
        while peek() == "^":
            take()
            v ^= conj()
        return v

    def disj() -> int:
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    v = disj()
    if pos != len(toks):
        raise CellError(f"expression {expr!r}: unexpected {toks[pos]!r}")
    return v


# --- the cell's state machine ------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    inputs: tuple[tuple[str, int], ...]     # input pins in cell order
    stored: int                              # the stored bit
    outputs: tuple[tuple[str, int], ...]    # output pins in cell order
    when: str

    @property
    def levels(self) -> dict[str, int]:
        return dict(self.inputs)


class Machine:
    """Inputs, the stored bit and the transition rule of one cell."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.inputs = [p["name"] for p in cell.pins if p["direction"] == "input"]
        self.outputs = [p for p in cell.pins if p["direction"] == "output"]
        g = cell.groups
        kinds = [k for k in ("ff", "latch", "statetable") if k in g]
        if len(kinds) != 1:
            raise CellError(f"{cell.name}: needs exactly one of ff, latch, statetable (has {kinds})")
        self.kind = kinds[0]
        grp = g[self.kind]
        if self.kind in ("ff", "latch"):
            names = list(grp["names"])
            self.bit, self.bit_n = names[0], names[1]
        else:
            internal = list(grp["internal"])
            if len(internal) != 1:
                raise CellError(f"{cell.name}: statetable with {len(internal)} internal nodes; one is handled")
            self.bit, self.bit_n = internal[0], None
            if list(grp["inputs"]) != [p for p in grp["inputs"] if p in self.inputs]:
                raise CellError(f"{cell.name}: statetable inputs {grp['inputs']} are not all input pins")
            self.rows = self._rows(grp["table"], len(grp["inputs"]))
        if self.kind == "ff":
            clk = grp["clocked_on"].strip()
            m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)\s*('?)", clk)
            if not m or m[2] not in self.inputs:
                raise CellError(f"{cell.name}: clocked_on {clk!r}: a single input pin (or its complement) is handled")
            self.clock = m[2]
            self.active = 0 if (m[1] or m[3]) else 1       # the level the clock edge goes to
        self.grp = grp

    def _rows(self, table: str, n_in: int) -> list[tuple[list[str], str, str]]:
        rows = []
        for raw in table.split(","):
            parts = [p.split() for p in raw.split(":")]
            row = f"{self.cell.name}: statetable row {raw.strip()!r}"
            if len(parts) != 3 or len(parts[0]) != n_in or len(parts[1]) != 1 or len(parts[2]) != 1:
                raise CellError(f"{row}: not '<{n_in} inputs> : <cur> : <next>'")
            ins, (cur,), (nxt,) = parts
            if any(t not in ("L", "H", "-") for t in ins + [cur]) or nxt not in ("L", "H", "N"):
                raise CellError(f"{row}: only L H - and next L H N are handled")
            rows.append((ins, cur, nxt))
        return rows

    def _env(self, combo: dict[str, int], bit: int) -> dict[str, int]:
        env = dict(combo)
        env[self.bit] = bit
        if self.bit_n:
            env[self.bit_n] = 1 - bit
        return env

    def _level_next(self, combo: dict[str, int], bit: int) -> int:
        """The stored bit after the inputs settle at `combo` (no edge)."""
        if self.kind == "statetable":
            want = [combo[p] for p in self.grp["inputs"]]
            for ins, cur, nxt in self.rows:
                if all(t == "-" or (t == "H") == bool(v) for t, v in zip(ins, want)) and \
                        (cur == "-" or (cur == "H") == bool(bit)):
                    return bit if nxt == "N" else int(nxt == "H")
            raise CellError(f"{self.cell.name}: no statetable row for {combo}, {self.bit}={bit}")
        env = self._env(combo, bit)
        if self.kind == "latch":
            if evaluate(self.grp["enable"], env):
                return evaluate(self.grp["data_in"], env)
            return bit
        # ff: asynchronous clear/preset only
        clear = self.grp.get("clear")
        preset = self.grp.get("preset")
        if clear and evaluate(clear, env):
            return 0
        if preset and evaluate(preset, env):
            return 1
        return bit

    def step(self, before: dict[str, int], after: dict[str, int], bit: int) -> int:
        """The stored bit after the inputs move from `before` to `after` (one pin changes)."""
        if self.kind == "ff" and before[self.clock] != self.active and after[self.clock] == self.active:
            bit = evaluate(self.grp["next_state"], self._env(after, bit))
        return self._level_next(after, bit)

    def allowed(self, combo: dict[str, int]) -> list[int]:
        """Stored bits that can stand at `combo` (those the inputs do not force)."""
        return sorted({self._level_next(combo, b) for b in (0, 1)})

    def outputs_at(self, combo: dict[str, int], bit: int) -> tuple[tuple[str, int], ...]:
        env = self._env(combo, bit)
        out = []
        for p in self.outputs:
            f = p.get("function") or p.get("state_function")
            if not f:
                raise CellError(f"{self.cell.name}: output {p['name']} has no function")
            out.append((p["name"], evaluate(f, env)))
        return tuple(out)

    def state(self, combo: dict[str, int], bit: int) -> State:
        if set(combo) != set(self.inputs):
            raise CellError(f"{self.cell.name}: levels {combo} are not every input {self.inputs}")
        if bit not in self.allowed(combo):
            raise CellError(f"{self.cell.name}: {self.bit}={bit} cannot stand at {combo}")
        outs = self.outputs_at(combo, bit)
        ins = tuple((p, int(combo[p])) for p in self.inputs)
        when = "&".join(n if v else f"!{n}" for n, v in ins + outs)
        return State(ins, bit, outs, when)

    def states(self) -> list[State]:
        """Every state the cell can hold, inputs in binary order, then the stored bit."""
        out = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            combo = dict(zip(self.inputs, levels))
            for b in self.allowed(combo):
                out.append(self.state(combo, b))
        whens = [s.when for s in out]
        dup = sorted({w for w in whens if whens.count(w) > 1})
        if dup:
            raise CellError(f"{self.cell.name}: states that the pins cannot tell apart: {dup}")
        return out

    def path_to(self, target: State, start: dict[str, int] | None = None) -> list[dict[str, int]]:
        """Input levels from `start` (default every input 0, stored bit unknown) to `target`,
        one pin changing a step; the shortest such sequence. The first entry is `start`."""
        start = dict(start or {p: 0 for p in self.inputs})
        key = lambda combo: tuple(combo[p] for p in self.inputs)
        first = (key(start), frozenset(self.allowed(start)))
        goal = (key(dict(target.inputs)), frozenset({target.stored}))
        prev = {first: None}
        todo = deque([first])
        while todo:
            node = todo.popleft()
            if node == goal:
                seq = []
                while node is not None:
                    seq.append(dict(zip(self.inputs, node[0])))
                    node = prev[node]
                return seq[::-1]
            combo = dict(zip(self.inputs, node[0]))
            for p in self.inputs:
                nxt = dict(combo)
                nxt[p] = 1 - nxt[p]
                bits = frozenset(self.step(combo, nxt, b) for b in node[1])
                n2 = (key(nxt), bits)
                if n2 not in prev:
                    prev[n2] = node
                    todo.append(n2)
        raise CellError(f"{self.cell.name}: state {target.when} cannot be reached from {start}")

    def cycle(self, pin: str, side: dict[str, int], quiet: bool) -> tuple[State, State]:
        """The states before and after a rise of `pin` (side pins held) in a 0 -> 1 -> 0 cycle that
        repeats itself. quiet: the outputs must not move. Prefers a quiet cycle, then stored bit 0."""
        if pin not in self.inputs:
            raise CellError(f"{self.cell.name}: {pin} is not an input")
        missing = [p for p in self.inputs if p != pin and p not in side]
        if missing or pin in side:
            raise CellError(f"{self.cell.name}: side state {side} for {pin}: give every other input, not {pin}")
        lo = {**{p: int(side[p]) for p in self.inputs if p != pin}, pin: 0}
        hi = {**lo, pin: 1}
        found = []
        for b0 in self.allowed(lo):
            b1 = self.step(lo, hi, b0)
            if self.step(hi, lo, b1) != b0:
                continue
            s0, s1 = self.state(lo, b0), self.state(hi, b1)
            found.append((s0.outputs != s1.outputs, b0, s0, s1))
        if not found:
            raise CellError(f"{self.cell.name}: no repeating {pin} cycle at {side}")
        found.sort(key=lambda f: (f[0], f[1]))
        if quiet and found[0][0]:
            raise CellError(f"{self.cell.name}: every {pin} cycle at {side} moves an output")
        return found[0][2], found[0][3]


# --- probes: one instance of the cell each ----------------------------------------------------

def node(pin: str, tag: str) -> str:
    """The net of `pin` of instance `tag` (lower case: ngspice's own vector names)."""
    return f"{pin.lower()}_{tag}"


@dataclass(frozen=True)
class Nets:
    """The internal nets of a cell's netlist: all of them (each gets a `.nodeset`), and those that
    drive a transistor gate (the nets whose levels are the state; a net between two devices in series
    with both off drifts for microseconds and is not judged)."""
    internal: tuple[str, ...]
    gates: tuple[str, ...]


_MOS = re.compile(r"fet", re.I)


def cell_nets(path: Path, cell: str, ports) -> Nets:
    """Nets of `.subckt <cell>` in `path` that are not ports; gates from its MOS instance lines
    (X<name> d g s b <model with 'fet' in its name> ...)."""
    path = Path(path)
    internal = sorted(netmod.subckt_nodes(path, cell) - set(ports))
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
    """The pg pins an instance gets its own source for: primary_power and nwell (VPWR, VPB)."""
    out = [p["name"] for p in cell.pg_pins if p["pg_type"] in ("primary_power", "nwell")]
    if not out:
        raise CellError(f"{cell.name}: no primary_power pg_pin")
    return out


@dataclass(frozen=True)
class Probe:
    """One instance: its input waveforms, when they end and, for an op, the inputs' dc levels."""
    tag: str
    sources: dict                  # input pin -> [(t s, v V)]
    end: float                     # s, the last time the probe needs
    dc: dict | None = None         # input pin -> level 0/1 (op); None: no dc value


def path_sources(m: Machine, seq: list[dict[str, int]], vdd: float, t0: float = 0.0):
    """PWL points of the inputs for a Machine.path_to sequence: one pin a slot; its end time."""
    pts = {p: [(0.0, seq[0][p] * vdd)] for p in m.inputs}
    t = t0
    for a, b in zip(seq, seq[1:]):
        t += SLOT_S
        (p,) = [q for q in m.inputs if a[q] != b[q]]
        pts[p] += [(t, a[p] * vdd), (t + STEP_RAMP_S, b[p] * vdd)]
    return pts, t + STEP_RAMP_S


def circuit(s: Setup, probes: list[Probe], load_f: float) -> tuple[str, float]:
    """Instance, supply, load and input-source lines of every probe, and tstop (after off_dyadic)."""
    pg = {p["name"]: p["pg_type"] for p in s.cell.pg_pins}
    outputs = {p["name"] for p in s.cell.pins if p["direction"] == "output"}
    inputs = [p["name"] for p in s.cell.pins if p["direction"] == "input"]
    lines = [f"V{port.lower()} {port.lower()} 0 0" for port, kind in pg.items()
             if kind in ("primary_ground", "pwell")]
    pwl: dict[str, list] = {}
    dc: dict[str, float | None] = {}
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
                pwl[n] = pr.sources[port]
                dc[n] = None if pr.dc is None else pr.dc[port] * s.vdd
            else:
                raise CellError(f"{s.cell.name}: port {port} is neither a pin nor a pg_pin")
        lines.append(f"X{pr.tag} {' '.join(conn)} {s.cell.name}")
        lines += body
    end = max(pr.end for pr in probes)
    tstop = (math.ceil(end / s.maxstep_s) + 1 / 3) * s.maxstep_s
    pwl, tstop = c2q.off_dyadic(pwl, tstop, s.maxstep_s)
    for n, pts in pwl.items():
        lvl = "" if dc[n] is None else f"dc {dc[n]:g} "
        lines.append(f"V{n} {n} 0 {lvl}{c2q._pwl(pts)}")
    return "\n".join(lines), tstop


Q_SCALE = 1e-15              # C per volt of an integrator node: it reads in fC


def integrator(name: str, currents: list[str]) -> str:
    """A node whose voltage is the charge (in fC) that the voltage sources `currents` deliver into
    the circuit since t = 0: a B-source into Q_SCALE farad, integrated by ngspice with the very steps
    and integration order of the run, so that a linear capacitor's charge comes out as C x dV to the
    printed digits (a trapezoid over the written samples missed 2.5 fF by +0.25 % at a 86.6 ps ramp:
    ngspice takes backward-Euler steps at breakpoints). Zero at the op; 1e18 ohm gives it a DC path."""
    expr = " + ".join(f"i({c})" for c in currents)
    return (f"B{name} {name} 0 I = time > 0 ? {expr} : 0\n"
            f"C{name} {name} 0 {Q_SCALE:g}\n"
            f"R{name} {name} 0 1e18")


def window_charge(t: np.ndarray, q: np.ndarray, t0: float, t1: float, name: str) -> float:
    """Charge (C) between t0 and t1 from an integrator node's samples (fC), the ends interpolated."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"{name}: window {t0:.6g}..{t1:.6g} s outside the run {t[0]:.6g}..{t[-1]:.6g} s")
    return float(np.interp(t1, t, q) - np.interp(t0, t, q)) * Q_SCALE


def _level(v: float, vdd: float, share: float) -> int | None:
    """0 or 1 where v lies within share * vdd of that rail, else None."""
    if abs(v) <= share * vdd:
        return 0
    if abs(v - vdd) <= share * vdd:
        return 1
    return None


def transients(spec: JobSpec) -> int:
    """The `tran` analyses of a job's deck (escarp.jobs counts every analysis: the op as well)."""
    return len(re.findall(r"^tran ", spec.deck, re.M))


# --- leakage_power ------------------------------------------------------------------------------

def _leak_columns(tags: list[str], sup: list[str], outs: list[str], internal) -> list[str]:
    cols = []
    for tag in tags:
        cols += [f"i(v{node(p, tag)})" for p in sup]
        cols += [f"v({node(p, tag)})" for p in outs]
        cols += [f"v(x{tag}.{n})" for n in internal]
    return cols


def leakage_job(s: Setup, nets: Nets, states: list[State] | None = None, *,
                gmin: float = GMIN_S, abstol: float = ABSTOL_A, hold_s: float | None = None,
                tag: str = "leakage") -> JobSpec:
    """One job: a transient that walks an instance per state to its state, then one op with every
    node `.nodeset` from the transient's end. `nets`: cell_nets() of the netlist.
    hold_s: hold each state that much longer and average the supply current over the hold's second
    half too (the second method). Transients: 1."""
    m = Machine(s.cell)
    states = m.states() if states is None else list(states)
    if not states:
        raise CellError(f"{s.cell.name}: no state to run")
    if hold_s is not None and not hold_s > 0:
        raise ValueError(f"hold_s {hold_s!r}: not > 0")
    internal = list(nets.internal)
    probes = []
    for k, st in enumerate(states):
        pts, t = path_sources(m, m.path_to(st), s.vdd)
        probes.append(Probe(f"s{k}", pts, t + HOLD_S + (hold_s or 0.0), dc=dict(st.inputs)))
    load = s.cell.grid["load_min_ff"] * 1e-15
    # A long hold may take long steps: the states are set by then and only the drift remains. At such
    # steps trap rings (the supply current of a cell at rest alternated +-0.8 uA at 1 us steps): gear.
    maxstep = s.maxstep_s if hold_s is None else max(s.maxstep_s, hold_s / HOLD_STEPS)
    method = s.method if hold_s is None else "gear"
    text, tstop = circuit(replace(s, maxstep_s=maxstep), probes, load)
    tags = [pr.tag for pr in probes]
    outs = [p["name"] for p in s.cell.pins if p["direction"] == "output"]
    params, nodesets, carry = [], [], []
    for pr in probes:
        held = [(f"x{pr.tag}.{n}", f"ns_{pr.tag}_{i}") for i, n in enumerate(internal)]
        held += [(node(p, pr.tag), f"ns_{pr.tag}_{p.lower()}") for p in outs]
        params.append(".param " + " ".join(f"{par}=0" for _, par in held))
        nodesets.append(".nodeset " + " ".join(f"v({n})={{{par}}}" for n, par in held))
        for n, par in held:
            carry += [f"let lv = v({n})[length(time)-1]", f"alterparam {par} = $&lv"]
    cols = _leak_columns(tags, supplies(s.cell), outs, internal)
    name = f"{s.cell.short}__{tag}"
    deck = decks.render(
        "leakage", cell=s.cell.name, job=name, states=len(states), models=s.models, section=s.section,
        netlist=s.netlist, temp=s.temp, reltol=f"{s.reltol:g}", method=method, gmin=f"{gmin:g}",
        abstol=f"{abstol:g}", params="\n".join(params), circuit=text, nodesets="\n".join(nodesets),
        saves=" ".join(cols), tstep="1p", tstop=f"{tstop:.12e}", maxstep=f"{maxstep:.6e}",
        columns=" ".join(cols), carry="\n".join(carry), first=cols[0])
    meas = functools.partial(
        measure_leakage, tags=tags, whens=[st.when for st in states],
        outputs=[dict(st.outputs) for st in states], supplies=supplies(s.cell), internal=internal,
        judged=list(nets.gates), vdd=s.vdd, hold_s=hold_s, gmin=gmin, abstol=abstol)
    return JobSpec(name, deck, {"tr": None, "op": 1}, meas, ())


def measure_leakage(run_dir: Path, *, tags: list[str], whens: list[str], outputs: list[dict],
                    supplies: list[str], internal: list[str], judged: list[str], vdd: float,
                    hold_s: float | None, gmin: float, abstol: float) -> dict:
    """Per state: the op's supply power (W) and currents (A); with hold_s, the transient average."""
    cols = []
    for tag, outs in zip(tags, outputs):
        cols += _leak_columns([tag], supplies, list(outs), internal)
    tr = read_wrdata(Path(run_dir) / "tr.dat", ["time"] + cols)
    op = read_wrdata(Path(run_dir) / "op.dat", cols, rows=1)
    t = tr["time"]
    states = {}
    for tag, when, outs in zip(tags, whens, outputs):
        for p, want in outs.items():
            col = f"v({node(p, tag)})"
            for what, v in (("transient's end", tr[col][-1]), ("op", op[col][0])):
                if _level(v, vdd, RAIL_SHARE) != want:
                    raise MeasureError(f"state {when}: {p} = {v:.6g} V at the {what}, not within "
                                       f"{RAIL_SHARE:.0%} of VDD of {'VDD' if want else 'ground'}")
        moved = []
        for n in [f"v({node(p, tag)})" for p in outs] + [f"v(x{tag}.{n})" for n in judged]:
            a, b = tr[n][-1], op[n][0]
            if abs(a - vdd / 2) > UNDECIDED_SHARE * vdd and (a > vdd / 2) != (b > vdd / 2):
                moved.append(f"{n} {a:.4g} V -> {b:.4g} V")
        if moved:
            raise MeasureError(f"state {when}: the op is another state than the transient's end: {'; '.join(moved)}")
        currents = {p: float(op[f"i(v{node(p, tag)})"][0]) for p in supplies}
        power = -vdd * sum(currents.values())
        if not (math.isfinite(power) and power > 0):
            raise MeasureError(f"state {when}: static supply power {power!r} W is not > 0")
        mine = _leak_columns([tag], [], list(outs), internal)
        rec = {"when": when, "power_w": power, "current_a": currents,
               "node_move_v": {n: float(op[n][0] - tr[n][-1]) for n in mine}}
        if hold_s is not None:
            t1 = float(t[-1])
            t0 = t1 - hold_s / 2
            i_sum = sum(tr[f"i(v{node(p, tag)})"] for p in supplies)
            rec["power_tran_avg_w"] = -vdd * window_integral(t, i_sum, t0, t1, name=f"state {when}") / (t1 - t0)
            rec["tran_avg_window_s"] = [t0, t1]
        states[tag] = rec
    return {"states": states, "gmin_s": gmin, "abstol_a": abstol}


def leakage(measures: dict) -> dict:
    """cell_leakage_power (W, mean over the states) and the leakage_power groups (when, value W)."""
    try:
        recs = list(measures["states"].values())
        groups = [{"when": r["when"], "value": float(r["power_w"])} for r in recs]
    except (KeyError, TypeError, AttributeError) as exc:
        raise MeasureError(f"leakage measures without states/when/power_w: {exc!r}") from exc
    if not groups:
        raise MeasureError("leakage measures hold no state")
    whens = [g["when"] for g in groups]
    if len(set(whens)) != len(whens):
        raise MeasureError(f"leakage measures name a state twice: {whens}")
    for g in groups:
        if not (math.isfinite(g["value"]) and g["value"] > 0):
            raise MeasureError(f"leakage of {g['when']}: {g['value']!r} W is not > 0")
    return {"cell_leakage_power": float(np.mean([g["value"] for g in groups])), "leakage_power": groups,
            "gmin_s": measures.get("gmin_s"), "abstol_a": measures.get("abstol_a")}


def check_states(cell: Cell, result: dict) -> None:
    """Every state the cell can hold has its leakage_power group, and no other."""
    want = {st.when for st in Machine(cell).states()}
    have = {g["when"] for g in result["leakage_power"]}
    if want != have:
        raise MeasureError(f"{cell.name}: leakage states missing {sorted(want - have)}, unknown {sorted(have - want)}")


# --- internal energy of input pins ------------------------------------------------------------

def side_state(cell: Cell, pin: str) -> dict[str, int]:
    """Levels of the other inputs while `pin` toggles: the pin's `side_state` in cells/<cell>.toml
    where given; else the first, in binary order from all low, whose cycle is quiet."""
    p = cell.pin(pin)
    if "side_state" in p:
        return {k: int(v) for k, v in p["side_state"].items()}
    m = Machine(cell)
    others = [q for q in m.inputs if q != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        try:
            m.cycle(pin, side, quiet=True)
        except CellError:
            continue
        return side
    raise CellError(f"{cell.name}: no side state keeps the outputs still while {pin} toggles")


@dataclass(frozen=True)
class Toggle:
    """An input pin's 0 -> 1 -> 0 cycles at the given slews, after its state is reached."""
    probe: Probe
    pin: str
    before: State
    after: State
    windows: tuple          # dicts: edge, slew, t0, t1, ramp0, ramp1, state_before, state_after


def toggle(s: Setup, m: Machine, tag: str, pin: str, side: dict[str, int], slews: list[float],
           settle: float, quiet: bool) -> Toggle:
    """Reach the cycle's first state, one conditioning cycle at slews[0], then a measured rise and
    fall at every slew; each window runs from EDGE_PRE_S before the ramp to `settle` after it."""
    before, after = m.cycle(pin, side, quiet)
    pts, t = path_sources(m, m.path_to(before), s.vdd)
    t += SLOT_S
    windows = []
    for k, sl in enumerate([slews[0]] + list(slews)):
        for edge, lvl, st0, st1 in (("rise", 1, before, after), ("fall", 0, after, before)):
            tr = ramp_full_time(sl, DIR[edge], s.thr)
            pts[pin] += [(t, (1 - lvl) * s.vdd), (t + tr, lvl * s.vdd)]
            if k > 0:
                windows.append({"edge": edge, "slew": sl, "t0": t - EDGE_PRE_S, "t1": t + tr + settle,
                                "ramp0": t, "ramp1": t + tr, "state_before": st0.when, "state_after": st1.when})
            t += tr + settle + EDGE_PRE_S
    return Toggle(Probe(tag, pts, t), pin, before, after, tuple(windows))


def energy_job(s: Setup, slews: list[float], pins: list[str] | None = None, *,
               tag: str = "input_energy") -> JobSpec:
    """One job: an instance per input pin, side pins at side_state(quiet), the pin rising and
    falling once per slew. Transients: 1."""
    m = Machine(s.cell)
    pins = list(pins or m.inputs)
    if not slews or list(slews) != sorted(set(slews)):
        raise ValueError(f"slews {slews}: not a rising list")
    toggles = [toggle(s, m, f"p{k}", pin, side_state(s.cell, pin), slews, ENERGY_SETTLE_S, quiet=True)
               for k, pin in enumerate(pins)]
    load = s.cell.grid["load_min_ff"] * 1e-15
    text, tstop = circuit(s, [tg.probe for tg in toggles], load)
    outs = [p["name"] for p in s.cell.pins if p["direction"] == "output"]
    cols = []
    for tg in toggles:
        k = tg.probe.tag
        text += "\n" + integrator(f"qsup_{k}", [f"v{node(p, k)}" for p in supplies(s.cell)])
        cols += [f"v(qsup_{k})"] + [f"v({node(p, k)})" for p in outs + [tg.pin]]
    name = f"{s.cell.short}__{tag}"
    deck = decks.render(
        "input_energy", cell=s.cell.name, job=name, pins=" ".join(pins), models=s.models,
        section=s.section, netlist=s.netlist, temp=s.temp, reltol=f"{s.reltol:g}", method=s.method,
        circuit=text, saves=" ".join(cols), tstep="1p", tstop=f"{tstop:.12e}",
        maxstep=f"{s.maxstep_s:.6e}", columns=" ".join(cols))
    meas = functools.partial(
        measure_energy, toggles=[{"tag": tg.probe.tag, "pin": tg.pin, "windows": list(tg.windows),
                                  "outputs": dict(tg.before.outputs), "when": side_when(tg)}
                                 for tg in toggles],
        supplies=supplies(s.cell), vdd=s.vdd, thr=s.thr, settle=ENERGY_SETTLE_S)
    return JobSpec(name, deck, {"e0": None}, meas, tuple((sl, load) for _ in toggles for sl in slews))


def side_when(tg: Toggle) -> str:
    """`when` of an input pin's internal_power: the side inputs and the outputs, which stay still."""
    lv = [(n, v) for n, v in tg.before.inputs if n != tg.pin] + list(tg.before.outputs)
    return "&".join(n if v else f"!{n}" for n, v in lv)


def still_share(thr: Thresholds) -> float:
    """An output that must not switch stays within the slew_lower threshold of its rail (§7)."""
    return min(thr.slew_lower_rise, 100.0 - thr.slew_upper_fall) / 100.0


def measure_energy(run_dir: Path, *, toggles: list[dict], supplies: list[str], vdd: float,
                   thr: Thresholds, settle: float) -> dict:
    """Per pin and window: the energy drawn from the supplies (J), the window (s), the tail."""
    cols = []
    for tg in toggles:
        cols += [f"v(qsup_{tg['tag']})"] + [f"v({node(p, tg['tag'])})" for p in list(tg["outputs"]) + [tg["pin"]]]
    w = read_wrdata(Path(run_dir) / "e0.dat", ["time"] + cols)
    t = w["time"]
    share = still_share(thr)
    out = {}
    for tg in toggles:
        q = w[f"v(qsup_{tg['tag']})"]
        recs = []
        for win in tg["windows"]:
            label = f"{tg['pin']} {win['edge']} at {win['slew'] * 1e12:.4g} ps"
            t0, t1 = win["t0"], win["t1"]
            inside = (t >= t0) & (t <= t1)
            for p, lvl in tg["outputs"].items():
                v = w[f"v({node(p, tg['tag'])})"][inside]
                dev = float(np.max(np.abs(v - lvl * vdd)))
                if dev > share * vdd:
                    raise MeasureError(f"{label}: output {p} moves {dev:.4g} V off its rail, more than "
                                       f"{share:.0%} of VDD: the side state does not hold it")
            e = vdd * window_charge(t, q, t0, t1, label)
            # Settled: the window's last two quarters of its settle time draw alike (static current).
            quarter = TAIL_SHARE * settle
            e_tail = vdd * window_charge(t, q, t1 - quarter, t1, label)
            e_prev = vdd * window_charge(t, q, t1 - 2 * quarter, t1 - quarter, label)
            if abs(e_prev - e_tail) > ENERGY_TAIL_PCT / 100.0 * abs(e) + ENERGY_TAIL_J:
                raise MeasureError(f"{label}: the window's last two {quarter:.3g} s draw {e_prev:.4g} J and "
                                   f"{e_tail:.4g} J, apart by more than {ENERGY_TAIL_PCT:g}% of {e:.4g} J + "
                                   f"{ENERGY_TAIL_J:g} J: not settled")
            recs.append({**win, "energy_j": e, "tail_j": e_tail, "tail_prev_j": e_prev})
        out[tg["pin"]] = {"when": tg["when"], "windows": recs}
    return out


@dataclass(frozen=True)
class Table1:
    """A 1-D Liberty table: index_1 (input transition, s) and values (J)."""
    index_1: tuple[float, ...]
    values: tuple[float, ...]

    def __post_init__(self):
        if len(self.index_1) != len(self.values) or len(self.index_1) < 1:
            raise MeasureError(f"table of {len(self.index_1)} indices and {len(self.values)} values")
        if any(b <= a for a, b in zip(self.index_1, self.index_1[1:])):
            raise MeasureError(f"index_1 {self.index_1}: not rising")
        if not all(math.isfinite(v) for v in self.index_1 + self.values):
            raise MeasureError("table holds a number that is not finite")


def input_power(measures: dict, leak: dict) -> dict[str, dict]:
    """Per input pin: rise_power and fall_power (Table1, J) less the leakage of the window's states,
    and the `when` of the side state (side_when). `leak`: what leakage() returns."""
    by_when = {g["when"]: g["value"] for g in leak["leakage_power"]}
    out = {}
    for pin, got in measures.items():
        try:
            recs, when = got["windows"], got["when"]
        except (KeyError, TypeError) as exc:
            raise MeasureError(f"{pin}: energy measures without windows/when: {exc!r}") from exc
        tabs = {}
        for edge in ("rise", "fall"):
            rows = sorted((r for r in recs if r["edge"] == edge), key=lambda r: r["slew"])
            if not rows:
                raise MeasureError(f"{pin}: no {edge} window")
            vals = []
            for r in rows:
                try:
                    p0, p1 = by_when[r["state_before"]], by_when[r["state_after"]]
                except KeyError as exc:
                    raise MeasureError(f"{pin} {edge}: no leakage for state {exc}") from exc
                vals.append(r["energy_j"] - p0 * (r["ramp0"] - r["t0"]) - p1 * (r["t1"] - r["ramp0"]))
            tabs[f"{edge}_power"] = Table1(tuple(r["slew"] for r in rows), tuple(vals))
        out[pin] = {**tabs, "when": when}
    return out
