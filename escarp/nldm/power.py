"""Leakage and input pin power"""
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
from . import clock_to_q
from .logic import Machine, State
from .testbench import SLOT_S, Nets, Probe, circuit, integrator, node, path_sources, supplies, window_charge

# Set the leakage deck's gmin to 1e-15 S, because ngspice's default 1e-12 S adds more than a state's
# leakage. tests/test_power.py checks that 1e-16 S moves a state by under 1 %.
GMIN_S = 1e-15
ABSTOL_A = 1e-15             # ngspice's default 1e-12 A is a whole state
HOLD_S = 2e-9                # after a state path's last step
HOLD_STEPS = 1000            # long hold's maxstep = hold / HOLD_STEPS
RAIL_SHARE = 0.05            # static output to its rail
UNDECIDED_SHARE = 0.10       # unjudged band around mid-rail
EDGE_PRE_S = 50e-12          # window start before its ramp
ENERGY_SETTLE_S = 1.5e-9     # window after an input ramp's end
TAIL_SHARE = 0.25            # tail share of the settle window
ENERGY_TAIL_J = 1e-17        # tail step allowed beside ENERGY_TAIL_PCT
ENERGY_TAIL_PCT = 1.0
DIR = clock_to_q.DIR


def _level(v: float, vdd: float, share: float) -> int | None:
    """Return 0 or 1 where v lies within share * vdd of that rail, else None."""
    if abs(v) <= share * vdd:
        return 0
    if abs(v - vdd) <= share * vdd:
        return 1
    return None


def transients(spec: JobSpec) -> int:
    """Return the number of `tran` analyses of a job's deck, where escarp.jobs counts the op too."""
    return len(re.findall(r"^tran ", spec.deck, re.M))


# Measure leakage_power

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
    """Return one job, a transient that walks an instance per state to its state and an op from its
    end; with hold_s, also the supply current averaged over the second half of that longer hold."""
    m = Machine(s.cell)
    states = m.states() if states is None else list(states)
    if not states:
        raise CellError(f"{s.cell.name}: no state to run")
    if hold_s is not None and not hold_s > 0:
        raise ValueError(f"hold_s {hold_s!r}: not > 0")

    # Walk instances to their states
    internal = list(nets.internal)
    probes = []
    for k, st in enumerate(states):
        pts, t = path_sources(m, m.path_to(st), s.vdd)
        probes.append(Probe(f"s{k}", pts, t + HOLD_S + (hold_s or 0.0), dc=dict(st.inputs)))
    load = s.cell.grid["load_min_ff"] * 1e-15
    # Use gear on a long hold, because trap rings at such long steps.
    maxstep = s.maxstep_s if hold_s is None else max(s.maxstep_s, hold_s / HOLD_STEPS)
    method = s.method if hold_s is None else "gear"
    text, tstop = circuit(replace(s, maxstep_s=maxstep), probes, load)
    tags = [pr.tag for pr in probes]
    outs = [p["name"] for p in s.cell.pins if p["direction"] == "output"]

    # Carry last values into nodesets
    params, nodesets, carry = [], [], []
    for pr in probes:
        held = [(f"x{pr.tag}.{n}", f"ns_{pr.tag}_{i}") for i, n in enumerate(internal)]
        held += [(node(p, pr.tag), f"ns_{pr.tag}_{p.lower()}") for p in outs]
        params.append(".param " + " ".join(f"{par}=0" for _, par in held))
        nodesets.append(".nodeset " + " ".join(f"v({n})={{{par}}}" for n, par in held))
        for n, par in held:
            carry += [f"let lv = v({n})[length(time)-1]", f"alterparam {par} = $&lv"]

    # Render the deck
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
    """Return, by state, the op's supply power (W) and currents (A), with hold_s the transient average."""
    cols = []
    for tag, outs in zip(tags, outputs):
        cols += _leak_columns([tag], supplies, list(outs), internal)
    tr = read_wrdata(Path(run_dir) / "tr.dat", ["time"] + cols)
    op = read_wrdata(Path(run_dir) / "op.dat", cols, rows=1)
    t = tr["time"]
    states = {}
    for tag, when, outs in zip(tags, whens, outputs):
        # Check outputs at their rails
        for p, want in outs.items():
            col = f"v({node(p, tag)})"
            for what, v in (("transient's end", tr[col][-1]), ("op", op[col][0])):
                if _level(v, vdd, RAIL_SHARE) != want:
                    raise MeasureError(f"state {when}: {p} = {v:.6g} V at the {what}, not within "
                                       f"{RAIL_SHARE:.0%} of VDD of {'VDD' if want else 'ground'}")

        # Check the op's state
        moved = []
        for n in [f"v({node(p, tag)})" for p in outs] + [f"v(x{tag}.{n})" for n in judged]:
            a, b = tr[n][-1], op[n][0]
            if abs(a - vdd / 2) > UNDECIDED_SHARE * vdd and (a > vdd / 2) != (b > vdd / 2):
                moved.append(f"{n} {a:.4g} V -> {b:.4g} V")
        if moved:
            raise MeasureError(f"state {when}: the op is another state than the transient's end: {'; '.join(moved)}")

        # Take the static supply power
        currents = {p: float(op[f"i(v{node(p, tag)})"][0]) for p in supplies}
        power = -vdd * sum(currents.values())
        if not (math.isfinite(power) and power > 0):
            raise MeasureError(f"state {when}: static supply power {power!r} W is not > 0")
        mine = _leak_columns([tag], [], list(outs), internal)
        rec = {"when": when, "power_w": power, "current_a": currents,
               "node_move_v": {n: float(op[n][0] - tr[n][-1]) for n in mine}}

        # Average the hold's second half
        if hold_s is not None:
            t1 = float(t[-1])
            t0 = t1 - hold_s / 2
            i_sum = sum(tr[f"i(v{node(p, tag)})"] for p in supplies)
            rec["power_tran_avg_w"] = -vdd * window_integral(t, i_sum, t0, t1, name=f"state {when}") / (t1 - t0)
            rec["tran_avg_window_s"] = [t0, t1]
        states[tag] = rec
    return {"states": states, "gmin_s": gmin, "abstol_a": abstol}


def leakage(measures: dict) -> dict:
    """Return cell_leakage_power (W, the mean over the states) and the leakage_power groups."""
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
    """Raise MeasureError unless every state the cell can hold has its leakage_power group, and no other."""
    want = {st.when for st in Machine(cell).states()}
    have = {g["when"] for g in result["leakage_power"]}
    if want != have:
        raise MeasureError(f"{cell.name}: leakage states missing {sorted(want - have)}, unknown {sorted(have - want)}")


# Measure input pin energy

def side_state(cell: Cell, pin: str) -> dict[str, int]:
    """Return the other inputs' levels while `pin` toggles: its `side_state` where given, else the
    first in binary order whose cycle is quiet."""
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
    """An input pin's 0 -> 1 -> 0 cycles at the given slews, after its state is reached"""
    probe: Probe
    pin: str
    before: State
    after: State
    windows: tuple          # one dict a measured edge


def toggle(s: Setup, m: Machine, tag: str, pin: str, side: dict[str, int], slews: list[float],
           settle: float, quiet: bool) -> Toggle:
    """Return the pin's Toggle, a conditioning cycle at slews[0] and then a measured rise and fall at
    every slew, each window from EDGE_PRE_S before the ramp to `settle` after it."""
    # Reach the cycle's first state
    before, after = m.cycle(pin, side, quiet)
    pts, t = path_sources(m, m.path_to(before), s.vdd)
    t += SLOT_S

    # Condition, then cycle each slew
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
    """Return one job of one transient, an instance per input pin rising and falling once per slew
    with its side pins at side_state."""
    m = Machine(s.cell)
    pins = list(pins or m.inputs)
    if not slews or list(slews) != sorted(set(slews)):
        raise ValueError(f"slews {slews}: not a rising list")
    toggles = [toggle(s, m, f"p{k}", pin, side_state(s.cell, pin), slews, ENERGY_SETTLE_S, quiet=True)
               for k, pin in enumerate(pins)]
    load = s.cell.grid["load_min_ff"] * 1e-15

    # Integrate each instance's supply charge
    text, tstop = circuit(s, [tg.probe for tg in toggles], load)
    outs = [p["name"] for p in s.cell.pins if p["direction"] == "output"]
    cols = []
    for tg in toggles:
        k = tg.probe.tag
        text += "\n" + integrator(f"qsup_{k}", [f"v{node(p, k)}" for p in supplies(s.cell)])
        cols += [f"v(qsup_{k})"] + [f"v({node(p, k)})" for p in outs + [tg.pin]]

    # Render the deck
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
    """Return the `when` of an input pin's internal_power, the side inputs and the still outputs."""
    lv = [(n, v) for n, v in tg.before.inputs if n != tg.pin] + list(tg.before.outputs)
    return "&".join(n if v else f"!{n}" for n, v in lv)


def still_share(thr: Thresholds) -> float:
    """Return the share of VDD within which an output that must not switch stays at its rail."""
    return min(thr.slew_lower_rise, 100.0 - thr.slew_upper_fall) / 100.0


def measure_energy(run_dir: Path, *, toggles: list[dict], supplies: list[str], vdd: float,
                   thr: Thresholds, settle: float) -> dict:
    """Return, by pin and window, the energy drawn from the supplies (J) and its tail."""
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

            # Check the outputs stay still
            inside = (t >= t0) & (t <= t1)
            for p, lvl in tg["outputs"].items():
                v = w[f"v({node(p, tg['tag'])})"][inside]
                dev = float(np.max(np.abs(v - lvl * vdd)))
                if dev > share * vdd:
                    raise MeasureError(f"{label}: output {p} moves {dev:.4g} V off its rail, more than "
                                       f"{share:.0%} of VDD: the side state does not hold it")

            # Check the tail is static
            e = vdd * window_charge(t, q, t0, t1, label)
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
    """1-D Liberty table, index_1 (input transition, s) and values (J)"""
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
    """Return, by input pin, rise_power and fall_power (Table1, J) less the leakage of the window's
    states, and the `when` of the side state; `leak` is what leakage() returns."""
    by_when = {g["when"]: g["value"] for g in leak["leakage_power"]}
    out = {}
    for pin, got in measures.items():
        try:
            recs, when = got["windows"], got["when"]
        except (KeyError, TypeError) as exc:
            raise MeasureError(f"{pin}: energy measures without windows/when: {exc!r}") from exc
        tables = {}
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
            tables[f"{edge}_power"] = Table1(tuple(r["slew"] for r in rows), tuple(vals))
        out[pin] = {**tables, "when": when}
    return out
