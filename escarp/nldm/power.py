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
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import decks
from ..cells import Cell, CellError
from ..jobspec import JobSpec, Setup
from ..measure import MeasureError, Thresholds, ramp_full_time, read_wrdata, window_integral
from . import clock_to_q as c2q
from .logic import Machine, State
from .testbench import SLOT_S, Nets, Probe, circuit, integrator, node, path_sources, supplies, window_charge

GMIN_S = 1e-15               # S, the leakage deck's gmin (ngspice's default 1e-12 S: see above)
ABSTOL_A = 1e-15             # A, the leakage deck's abstol (ngspice's default 1e-12 A is a whole state)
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
        netlist=s.netlist, temp=s.temp, options=decks.option_line(s.reltol, method, gmin=gmin, abstol=abstol),
        params="\n".join(params), circuit=text, nodesets="\n".join(nodesets),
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
        section=s.section, netlist=s.netlist, temp=s.temp, options=decks.option_line(s.reltol, s.method),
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
