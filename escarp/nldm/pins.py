"""Input pin capacitance"""
from __future__ import annotations

import functools
import math
from pathlib import Path

import numpy as np

from .. import decks
from ..cells import Cell
from ..measure import MeasureError, read_wrdata
from . import clock_to_q
from ..jobspec import JobSpec, Setup
from .logic import Machine
from .power import toggle
from .testbench import circuit, integrator, node, window_charge

CAP_SETTLE_S = 1e-9          # window after a ramp's end
CAP_TAIL_PCT = 0.5           # most of Q the tail may carry
TAIL_SHARE = 0.25            # tail share of the settle window


def cap_slew(cell: Cell, header) -> float:
    """Return the middle point of the CLK->Q slew axis (s)."""
    # Use the middle slew, because the charge does not depend on the ramp (tests/test_pins.py).
    slews, _ = clock_to_q.axes(cell, header)
    return slews[len(slews) // 2]


def cap_side(cell: Cell, pin: str) -> dict[str, int]:
    """Return the other inputs' levels while `pin` toggles: its side_state where given, else the first
    arc's rise state, the related pin at its level before the edge and every other input low."""
    p = cell.pin(pin)
    if "side_state" in p:
        return {k: int(v) for k, v in p["side_state"].items()}
    arc = cell.arcs[0]
    side = {k: v for k, v in arc.rise.state.items() if k != pin}
    if arc.related_pin != pin and arc.related_pin not in side:
        side[arc.related_pin] = 0 if arc.rise.related_edge == "rise" else 1
    for q in Machine(cell).inputs:
        if q != pin:
            side.setdefault(q, 0)
    return side


def cap_job(s: Setup, slews: list[float], pins: list[str] | None = None, *,
            tag: str = "pin_cap") -> JobSpec:
    """Return one job of one transient, an instance per input pin, each cycling once per slew."""
    m = Machine(s.cell)
    pins = list(pins or m.inputs)
    if not slews or list(slews) != sorted(set(slews)):
        raise ValueError(f"slews {slews}: not a rising list")
    toggles = [toggle(s, m, f"p{k}", pin, cap_side(s.cell, pin), slews, CAP_SETTLE_S, quiet=False)
               for k, pin in enumerate(pins)]
    load = s.cell.grid["load_min_ff"] * 1e-15

    # Integrate each pin's charge
    text, tstop = circuit(s, [tg.probe for tg in toggles], load)
    cols = []
    for tg in toggles:
        n = node(tg.pin, tg.probe.tag)
        text += "\n" + integrator(f"qin_{tg.probe.tag}", [f"v{n}"])
        cols += [f"v(qin_{tg.probe.tag})", f"v({n})"]

    # Render the deck
    name = f"{s.cell.short}__{tag}"
    deck = decks.render(
        "pin_charge", cell=s.cell.name, job=name, pins=" ".join(pins), models=s.models,
        section=s.section, netlist=s.netlist, temp=s.temp, options=decks.option_line(s.reltol, s.method),
        circuit=text, saves=" ".join(cols), tstep="1p", tstop=f"{tstop:.12e}",
        maxstep=f"{s.maxstep_s:.6e}", columns=" ".join(cols))
    meas = functools.partial(
        measure_charge, toggles=[{"tag": tg.probe.tag, "pin": tg.pin, "windows": list(tg.windows),
                                  "state": tg.before.when} for tg in toggles],
        vdd=s.vdd, settle=CAP_SETTLE_S)
    return JobSpec(name, deck, {"q0": None}, meas, tuple((sl, load) for _ in toggles for sl in slews))


def measure_charge(run_dir: Path, *, toggles: list[dict], vdd: float, settle: float) -> dict:
    """Return, by pin and window, the charge into the pin (C) and the capacitance it gives (F)."""
    cols = []
    for tg in toggles:
        cols += [f"v(qin_{tg['tag']})", f"v({node(tg['pin'], tg['tag'])})"]
    w = read_wrdata(Path(run_dir) / "q0.dat", ["time"] + cols)
    t = w["time"]
    out = {}
    for tg in toggles:
        qin = w[f"v(qin_{tg['tag']})"]
        recs = []
        for win in tg["windows"]:
            label = f"{tg['pin']} {win['edge']} at {win['slew'] * 1e12:.4g} ps"
            q = window_charge(t, qin, win["t0"], win["t1"], label)

            # Check sign and settled tail
            sign = 1 if win["edge"] == "rise" else -1
            if not q * sign > 0:
                raise MeasureError(f"{label}: charge {q:.4g} C into the pin has the wrong sign for a {win['edge']}")
            tail0 = win["t1"] - TAIL_SHARE * settle
            q_tail = window_charge(t, qin, tail0, win["t1"], label)
            if abs(q_tail) > CAP_TAIL_PCT / 100.0 * abs(q):
                raise MeasureError(f"{label}: {q_tail:.4g} C in the window's last {win['t1'] - tail0:.3g} s, "
                                   f"more than {CAP_TAIL_PCT:g}% of {q:.4g} C: not settled")
            recs.append({**win, "charge_c": q, "tail_c": q_tail, "cap_f": abs(q) / vdd})
        out[tg["pin"]] = {"state": tg["state"], "windows": recs}
    return out


def capacitances(measures: dict, slew: float | None = None) -> dict[str, dict]:
    """Return, by input pin, rise_capacitance, fall_capacitance and their mean capacitance (F) at
    `slew` (default the job's only slew), and the state the cycle starts from."""
    out = {}
    for pin, got in measures.items():
        try:
            recs = got["windows"]
            slews = sorted({r["slew"] for r in recs})
        except (KeyError, TypeError) as exc:
            raise MeasureError(f"{pin}: charge measures without windows/slew: {exc!r}") from exc
        if slew is None:
            if len(slews) != 1:
                raise MeasureError(f"{pin}: measured at {len(slews)} slews; name the one wanted")
            at = slews[0]
        else:
            near = [x for x in slews if math.isclose(x, slew, rel_tol=1e-9)]
            if not near:
                raise MeasureError(f"{pin}: no window at {slew * 1e12:.4g} ps")
            at = near[0]
        caps = {}
        for edge in ("rise", "fall"):
            got_e = [r["cap_f"] for r in recs if r["edge"] == edge and r["slew"] == at]
            if len(got_e) != 1:
                raise MeasureError(f"{pin}: {len(got_e)} {edge} windows at {at * 1e12:.4g} ps, not 1")
            caps[f"{edge}_capacitance"] = float(got_e[0])
        caps["capacitance"] = float(np.mean([caps["rise_capacitance"], caps["fall_capacitance"]]))
        if not all(math.isfinite(v) and v > 0 for v in caps.values()):
            raise MeasureError(f"{pin}: capacitance not > 0: {caps}")
        out[pin] = {**caps, "slew": at, "state": got.get("state")}
    return out
