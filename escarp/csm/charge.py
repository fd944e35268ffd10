"""CSM capacitances from transient charge (architecture §5): Cin, Cm1, Cx, Cm2, Cout per output edge.

The transient is part of the CSM job (escarp.csm.dc builds the deck; this module owns its timeline
and its measure). Per output edge one instance of the CSM netlist (x a port) has CLK, x and out
each forced by an ideal source (x's behind rxs = 1 mOhm); the three ramp in turn, the other two held:

| slot    | ramps                       | held                        | gives                          |
|---------|-----------------------------|-----------------------------|--------------------------------|
| prep    | CLK 0 -> its level before   | x, out after the edge       | (only where CLK starts high)   |
| clk     | CLK before -> after         | x, out after the edge       | Cin (CLK's source), Cm1 (x's)  |
| x-      | x after -> before           | CLK, out after              | reverse direction              |
| x       | x before -> after           | CLK, out after              | Cx (x's source), Cm2 (out's)   |
| out-    | out after -> before         | CLK, x after                | reverse direction              |
| out     | out before -> after         | CLK, x after                | Cout (out's source)            |
| clk-    | CLK after -> before         | x, out after                | reverse direction              |
| back    | CLK before -> after         | x, out after                | not measured: ends in the state after the edge |

"before" and "after" are the levels of the arc's edge: Q rise of dfxtp_1 is CLK 0 -> VDD, x VDD -> 0,
Q 0 -> VDD (x drives an inverting output stage). The run starts with CLK low, which opens
dfxtp_1's master and dlclkp_2's latch, so that its initial op has one solution.

Why the held nodes sit at their level after the edge: along dfxtp_1's CLK ramp with x at 0 (Q rise)
or VDD (Q fall) the slave already holds that level, so the static current into x stays near zero;
the current that the clock path drives through its inner stages arrives late (tau, §5) and could
not be taken off with a table of static currents. Where a static current does flow (dlclkp_2's
NAND drives x straight from CLK; the output stage while x ramps), it follows the ramp without delay
and is taken off along the path.

Per window: Q_n = the charge node n's source delivers into the node, -integral(i(V) dt) (its
integrator node, escarp.nldm.testbench.integrator; i(V) is the current the cell drives into the node);
S_n = the static current the cell drives into the node along the same path, F1(V(CLK), V(x)) for
x's source and F2(V(x), V(out)) for out's (0 for CLK), integrated over the run's samples with the
dc tables interpolated bilinearly; Qc_n = Q_n + S_n is the charge that went into the node's
capacitances (i(V) = F - C dV/dt, so Q_n = -S_n + C dV). With the model's Cin (CLK-gnd), Cm1 (CLK-x), Cx (x-gnd),
Cm2 (x-out), Cout (out-gnd) and the ramped node's swing dV:

    clk ramp: Qc_clk = (Cin + Cm1) dV        Qc_x = -Cm1 dV      Qc_out = -Cco dV (CLK-out, reported)
    x ramp:   Qc_x = (Cx + Cm1 + Cm2) dV     Qc_out = -Cm2 dV    Qc_clk = -Cm1 dV (second estimate)
    out ramp: Qc_out = (Cout + Cm2) dV       Qc_x = -Cm2 dV (second estimate)

Cin, Cx and Cout take Cm1 from the CLK ramp and Cm2 from the x ramp. Rise and fall (the output
edges) are compared per capacitance: they differ where |rise - fall| > 10% of their mean.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import MeasureError, read_wrdata
from ..measure import window_integral
from ..nldm.testbench import Q_SCALE

# 0-100% ramp of every node. A linear capacitor's charge does not depend on it (tests); dfxtp_1's Cx
# on its Q rise edge does: x's driver's input (the slave node) is kicked through the driver's own
# gate-drain capacitance and recovers in tens of ps, a second node the one-node model leaves out.
# 40 ps lies near x's own swing in the arc; the fit's correction of Cx (architecture §5) owns the rest.
RAMP_S = 40e-12
PRE_S = 20e-12               # a window opens this long before its ramp
SETTLE_S = 600e-12           # and closes this long after it: dfxtp_1's clock stages settle in ~0.2 ns
START_S = 200e-12            # first slot
TAIL_SHARE = 0.25            # the window's last quarter of its settle is its tail
TAIL_PCT = 1.0               # the ramped node's tail may carry this % of its charge ...
TAIL_C = 2e-18               # ... plus this (C)
DIFFER_PCT = 10.0            # rise and fall kept apart above this (architecture §5)
STEPS_PER_RAMP = 20          # maxstep of the run: RAMP_S / this at most

NODES = ("clk", "x", "out")
SLOTS = (("clk", "edge"), ("x", "reverse"), ("x", "edge"), ("out", "reverse"), ("out", "edge"),
         ("clk", "reverse"), ("clk", "back"))
TAGS = {"rise": "r", "fall": "f"}


@dataclass(frozen=True)
class Levels:
    """Node levels (V) before and after one output edge of the CSM arc."""
    edge: str                       # the output edge: rise | fall
    clk: tuple[float, float]
    x: tuple[float, float]
    out: tuple[float, float]

    def of(self, node: str) -> tuple[float, float]:
        return {"clk": self.clk, "x": self.x, "out": self.out}[node]


def levels(related_edge: str, edge: str, vdd: float) -> Levels:
    """x is the input of an inverting output stage: x's edge is the opposite of out's."""
    if related_edge not in ("rise", "fall") or edge not in ("rise", "fall"):
        raise ValueError(f"edges {related_edge!r}, {edge!r}: rise or fall")
    clk = (0.0, vdd) if related_edge == "rise" else (vdd, 0.0)
    out = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return Levels(edge, clk, (out[1], out[0]), out)


# Node, source and integrator names of one instance; escarp.csm.dc writes the circuit with them.
def node(kind: str, tag: str) -> str:
    return {"clk": f"clk_{tag}", "x": f"x_{tag}", "out": f"q_{tag}"}[kind]


def source(kind: str, tag: str) -> str:
    return {"clk": f"vclk_{tag}", "x": f"vxs_{tag}", "out": f"vq_{tag}"}[kind]


def integrator_node(kind: str, tag: str) -> str:
    return f"q{kind}_{tag}"


def columns(tags: list[str]) -> list[str]:
    """The transient's written columns after time, in order."""
    cols = []
    for t in tags:
        cols += [f"v({node(k, t)})" for k in NODES] + [f"v({integrator_node(k, t)})" for k in NODES]
    return cols


def timeline(lv: dict[str, Levels], ramp_s: float = RAMP_S, pre_s: float = PRE_S,
             settle_s: float = SETTLE_S, start_s: float = START_S):
    """PWL points per edge and node ({edge: {node: [(t, v)]}}), the measured windows, the end (s)."""
    slot = pre_s + ramp_s + settle_s
    pts = {e: {"clk": [(0.0, 0.0)], "x": [(0.0, l.x[1])], "out": [(0.0, l.out[1])]} for e, l in lv.items()}
    t = start_s
    for e, l in lv.items():                       # prep: CLK to its level before the edge
        if l.clk[0] != 0.0:
            pts[e]["clk"] += [(t + pre_s, 0.0), (t + pre_s + ramp_s, l.clk[0])]
    t += slot
    windows = []
    for kind, sense in SLOTS:
        r0, r1 = t + pre_s, t + pre_s + ramp_s
        for e, l in lv.items():
            a, b = l.of(kind)
            v0, v1 = (b, a) if sense == "reverse" else (a, b)
            pts[e][kind] += [(r0, v0), (r1, v1)]
            if sense != "back":
                windows.append({"edge": e, "node": kind, "sense": sense, "t0": t, "t1": r1 + settle_s,
                                "ramp0": r0, "ramp1": r1, "v0": v0, "v1": v1})
        t += slot
    return pts, windows, t


def tran_maxstep(maxstep_s: float, ramp_s: float = RAMP_S) -> float:
    return min(maxstep_s, ramp_s / STEPS_PER_RAMP)


def _charge(t: np.ndarray, q_fc: np.ndarray, t0: float, t1: float) -> float:
    return float(np.interp(t1, t, q_fc) - np.interp(t0, t, q_fc)) * Q_SCALE


def window_charges(data: dict, win: dict, f1, f2, tag: str, tail_s: float) -> dict:
    """Q (delivered by the source), S (static) and Qc = Q + S of the three sources over a window
    and over its tail (C)."""
    t = data["time"]
    vc, vx, vo = (data[f"v({node(k, tag)})"] for k in NODES)
    static = {"clk": np.zeros_like(t), "x": f1(vc, vx), "out": f2(vx, vo)}
    out = {}
    for kind in NODES:
        q_fc = data[f"v({integrator_node(kind, tag)})"]
        rec = {}
        for part, (a, b) in (("window", (win["t0"], win["t1"])), ("tail", (win["t1"] - tail_s, win["t1"]))):
            q = _charge(t, q_fc, a, b)
            s = window_integral(t, static[kind], a, b)
            rec[part] = {"q_c": q, "static_c": s, "qc_c": q + s}
        out[kind] = rec
    return out


def caps_of(charges: dict[str, dict], swing: dict[str, float]) -> dict:
    """The capacitances (F) of one edge and sense from its three windows' charges (module docstring)."""
    qc = {node_: {k: charges[node_][k]["window"]["qc_c"] for k in NODES} for node_ in NODES}
    cm1 = -qc["clk"]["x"] / swing["clk"]
    cm2 = -qc["x"]["out"] / swing["x"]
    return {
        "cin": qc["clk"]["clk"] / swing["clk"] - cm1,
        "cm1": cm1,
        "cx": qc["x"]["x"] / swing["x"] - cm1 - cm2,
        "cm2": cm2,
        "cout": qc["out"]["out"] / swing["out"] - cm2,
        # second estimates and the CLK-out coupling, which the model leaves out
        "cm1_from_x_ramp": -qc["x"]["clk"] / swing["x"],
        "cm2_from_out_ramp": -qc["out"]["x"] / swing["out"],
        "c_clk_out": -qc["clk"]["out"] / swing["clk"],
    }


CAPS = ("cin", "cm1", "cx", "cm2", "cout")


def capacitances(run_dir: Path, tr_id: str, windows: list[dict], f1: dict, f2, tags: dict[str, str],
                 settle_s: float = SETTLE_S) -> dict:
    """Per output edge: `edge` (ramps in the edge's own directions) and `reverse` capacitances (F),
    every window's charges (C), and the rise/fall comparison. f1: {edge: F1(vclk, vx)} and f2:
    F2(vx, vout), vectorised callables (A)."""
    cols = columns([tags[e] for e in tags])
    data = read_wrdata(Path(run_dir) / f"{tr_id}.dat", ["time"] + cols)
    tail_s = TAIL_SHARE * settle_s
    out: dict = {}
    for e, tag in tags.items():
        rec: dict = {"windows": []}
        for sense in ("edge", "reverse"):
            charges, swing = {}, {}
            for w in windows:
                if w["edge"] != e or w["sense"] != sense:
                    continue
                ch = window_charges(data, w, f1[e], f2, tag, tail_s)
                dv = w["v1"] - w["v0"]
                if not abs(dv) > 0:
                    raise MeasureError(f"{e} {w['node']} {sense}: the window has no swing")
                qc, tail = ch[w["node"]]["window"]["qc_c"], ch[w["node"]]["tail"]["qc_c"]
                label = f"{e} edge, {w['node']} ramp ({sense}) {w['v0']:g} -> {w['v1']:g} V"
                if not math.isfinite(qc) or abs(tail) > TAIL_PCT / 100.0 * abs(qc) + TAIL_C:
                    raise MeasureError(f"{label}: {tail:.4g} C in the window's last {tail_s:.3g} s, more than "
                                       f"{TAIL_PCT:g}% of {qc:.4g} C + {TAIL_C:g} C: not settled, or the static "
                                       f"current is not the table's")
                charges[w["node"]], swing[w["node"]] = ch, dv
                rec["windows"].append({**w, "charges": ch})
            if set(charges) != set(NODES):
                raise MeasureError(f"{e} {sense}: windows for {sorted(charges)}, need {list(NODES)}")
            rec[sense] = caps_of(charges, swing)
        out[e] = rec
    if {"rise", "fall"} <= out.keys():
        out["differ"] = {k: differ(out["rise"]["edge"][k], out["fall"]["edge"][k]) for k in CAPS}
    return out


def differ(a: float, b: float) -> dict:
    """Rise against fall: the difference (F) and as % of their mean magnitude, and whether it passes
    DIFFER_PCT (a capacitance near zero, as dfxtp_1's Cm1, differs by a large % of a few aF)."""
    mean = (abs(a) + abs(b)) / 2
    pct = 100.0 * abs(a - b) / mean if mean > 0 else 0.0
    return {"diff_f": a - b, "pct": pct, "apart": pct > DIFFER_PCT}
