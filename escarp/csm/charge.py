"""CSM capacitances from transient charge"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import MeasureError, read_wrdata
from ..measure import window_integral
from ..nldm.testbench import Q_SCALE

# Ramp in 40 ps, near x's own swing, since dfxtp_1's Cx on Q rise depends on the ramp.
RAMP_S = 40e-12

# Time the slots
PRE_S = 20e-12               # window opens before its ramp
SETTLE_S = 600e-12           # window closes after it; dfxtp_1's clock stages settle in ~0.2 ns
START_S = 200e-12
STEPS_PER_RAMP = 20          # maxstep of the run is RAMP_S / this at most

# Bound the settled tail
TAIL_SHARE = 0.25            # last quarter of the settle
TAIL_PCT = 1.0               # of the ramped node's charge
TAIL_C = 2e-18               # plus this (C)

# Keep rise and fall apart
DIFFER_PCT = 10.0

# End on a repeated CLK edge, so that the dc sweeps start from each edge's state after it.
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
    """Levels of one output edge; x drives an inverting output stage, so it swings opposite to out."""
    if related_edge not in ("rise", "fall") or edge not in ("rise", "fall"):
        raise ValueError(f"edges {related_edge!r}, {edge!r}: rise or fall")
    clk = (0.0, vdd) if related_edge == "rise" else (vdd, 0.0)
    out = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return Levels(edge, clk, (out[1], out[0]), out)


# Name the instance's nodes
def node(kind: str, tag: str) -> str:
    return {"clk": f"clk_{tag}", "x": f"x_{tag}", "out": f"q_{tag}"}[kind]


def source(kind: str, tag: str) -> str:
    return {"clk": f"vclk_{tag}", "x": f"vxs_{tag}", "out": f"vq_{tag}"}[kind]


def integrator_node(kind: str, tag: str) -> str:
    return f"q{kind}_{tag}"


def columns(tags: list[str]) -> list[str]:
    """The transient's written columns after time, in order."""
    out = []
    for t in tags:
        out += [f"v({node(k, t)})" for k in NODES] + [f"v({integrator_node(k, t)})" for k in NODES]
    return out


def timeline(lv: dict[str, Levels], ramp_s: float = RAMP_S, pre_s: float = PRE_S,
             settle_s: float = SETTLE_S, start_s: float = START_S):
    """PWL points per edge and node ({edge: {node: [(t, v)]}}), the measured windows, the end (s)."""
    slot = pre_s + ramp_s + settle_s

    # Start with CLK low, so that the initial op has one solution. Hold x and out at their levels
    # after the edge, where the static current into x stays near zero along the CLK ramp.
    points = {e: {"clk": [(0.0, 0.0)], "x": [(0.0, edge_levels.x[1])], "out": [(0.0, edge_levels.out[1])]}
              for e, edge_levels in lv.items()}

    # Preset CLK
    t = start_s
    for e, edge_levels in lv.items():
        if edge_levels.clk[0] != 0.0:
            points[e]["clk"] += [(t + pre_s, 0.0), (t + pre_s + ramp_s, edge_levels.clk[0])]
    t += slot

    # Ramp each slot
    windows = []
    for kind, sense in SLOTS:
        r0, r1 = t + pre_s, t + pre_s + ramp_s
        for e, edge_levels in lv.items():
            a, b = edge_levels.of(kind)
            v0, v1 = (b, a) if sense == "reverse" else (a, b)
            points[e][kind] += [(r0, v0), (r1, v1)]
            if sense != "back":
                windows.append({"edge": e, "node": kind, "sense": sense, "t0": t, "t1": r1 + settle_s,
                                "ramp0": r0, "ramp1": r1, "v0": v0, "v1": v1})
        t += slot
    return points, windows, t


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

    # Add the static charge back, since the source delivers Q = -S + C dV.
    out = {}
    for kind in NODES:
        q_fc = data[f"v({integrator_node(kind, tag)})"]
        record = {}
        for part, (a, b) in (("window", (win["t0"], win["t1"])), ("tail", (win["t1"] - tail_s, win["t1"]))):
            q = _charge(t, q_fc, a, b)
            s = window_integral(t, static[kind], a, b)
            record[part] = {"q_c": q, "static_c": s, "qc_c": q + s}
        out[kind] = record
    return out


def caps_of(charges: dict[str, dict], swing: dict[str, float]) -> dict:
    """The capacitances (F) of one edge and sense from its three windows' charges."""
    # The CLK ramp gives Cin + Cm1 on CLK and -Cm1 on x, the x ramp Cx + Cm1 + Cm2 on x and -Cm2 on
    # out, the out ramp Cout + Cm2 on out, each times the ramped node's swing.
    qc = {ramped: {k: charges[ramped][k]["window"]["qc_c"] for k in NODES} for ramped in NODES}
    cm1 = -qc["clk"]["x"] / swing["clk"]
    cm2 = -qc["x"]["out"] / swing["x"]
    return {
        "cin": qc["clk"]["clk"] / swing["clk"] - cm1,
        "cm1": cm1,
        "cx": qc["x"]["x"] / swing["x"] - cm1 - cm2,
        "cm2": cm2,
        "cout": qc["out"]["out"] / swing["out"] - cm2,
        # Report the cross-checks
        "cm1_from_x_ramp": -qc["x"]["clk"] / swing["x"],
        "cm2_from_out_ramp": -qc["out"]["x"] / swing["out"],
        "c_clk_out": -qc["clk"]["out"] / swing["clk"],
    }


CAPS = ("cin", "cm1", "cx", "cm2", "cout")


def capacitances(run_dir: Path, tr_id: str, windows: list[dict], f1: dict, f2, tags: dict[str, str],
                 settle_s: float = SETTLE_S) -> dict:
    """Per output edge, the `edge` and `reverse` capacitances (F) with every window's charges (C),
    and the rise/fall comparison; f1 is {edge: F1(vclk, vx)} and f2 is F2(vx, vout)."""
    written = columns([tags[e] for e in tags])
    data = read_wrdata(Path(run_dir) / f"{tr_id}.dat", ["time"] + written)
    tail_s = TAIL_SHARE * settle_s
    out: dict = {}
    for e, tag in tags.items():
        record: dict = {"windows": []}
        for sense in ("edge", "reverse"):
            charges, swing = {}, {}
            for w in windows:
                if w["edge"] != e or w["sense"] != sense:
                    continue
                got = window_charges(data, w, f1[e], f2, tag, tail_s)
                dv = w["v1"] - w["v0"]
                if not abs(dv) > 0:
                    raise MeasureError(f"{e} {w['node']} {sense}: the window has no swing")

                # Refuse an unsettled window
                qc, tail = got[w["node"]]["window"]["qc_c"], got[w["node"]]["tail"]["qc_c"]
                label = f"{e} edge, {w['node']} ramp ({sense}) {w['v0']:g} -> {w['v1']:g} V"
                if not math.isfinite(qc) or abs(tail) > TAIL_PCT / 100.0 * abs(qc) + TAIL_C:
                    raise MeasureError(f"{label}: {tail:.4g} C in the window's last {tail_s:.3g} s, more than "
                                       f"{TAIL_PCT:g}% of {qc:.4g} C + {TAIL_C:g} C: not settled, or the static "
                                       f"current is not the table's")
                charges[w["node"]], swing[w["node"]] = got, dv
                record["windows"].append({**w, "charges": got})
            if set(charges) != set(NODES):
                raise MeasureError(f"{e} {sense}: windows for {sorted(charges)}, need {list(NODES)}")
            record[sense] = caps_of(charges, swing)
        out[e] = record
    if {"rise", "fall"} <= out.keys():
        out["differ"] = {k: differ(out["rise"]["edge"][k], out["fall"]["edge"][k]) for k in CAPS}
    return out


def differ(a: float, b: float) -> dict:
    """Rise against fall, the difference (F) and its % of their mean magnitude, and whether it passes
    DIFFER_PCT. A capacitance near zero (dfxtp_1's Cm1) differs by a large % of a few aF."""
    mean = (abs(a) + abs(b)) / 2
    pct = 100.0 * abs(a - b) / mean if mean > 0 else 0.0
    return {"diff_f": a - b, "pct": pct, "apart": pct > DIFFER_PCT}
