"""CSM output stage cross-checks"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..measure import FALL, RISE, Thresholds, delay, read_wrdata
from ..ngspice import run as ngspice_run
from . import playback

POINTS = 181                 # samples of the output's half swing
STEP_RAMP_S = 1e-12          # the forced x step
STEPS = 1000                 # maximum steps of the run


class CrossCheckError(ValueError):
    pass


def r_eq(f2, vdd: float, edge: str) -> dict:
    """R_eq as the mean of |Vout - target| / |I| over the output's half swing with x at full drive,
    I_DSAT at the start of the swing, and 0.75 VDD / I_DSAT beside it."""
    if edge not in playback.EDGES:
        raise CrossCheckError(f"edge {edge!r}: rise or fall")

    # Drive x fully: low for a rising output, high for a falling one
    x = 0.0 if edge == "rise" else vdd
    start, end, target = (0.0, vdd / 2, vdd) if edge == "rise" else (vdd, vdd / 2, 0.0)
    vout = np.linspace(start, end, POINTS)
    current = np.asarray(f2(np.full_like(vout, x), vout), dtype=float)

    # Check the sense: the stage must pull the output towards its target
    toward = np.sign(target - vout) * current
    if np.any(toward <= 0):
        raise CrossCheckError(f"{edge}: F2 at full drive does not pull the output towards {target:g} V "
                              f"at every point of the half swing")
    i_dsat = abs(float(current[0]))
    return {"r_eq_ohm": float(np.mean(np.abs(target - vout) / np.abs(current))), "i_dsat_a": i_dsat,
            "r_hand_ohm": 0.75 * vdd / i_dsat}


def tp_deck(sp: Path, subckt: str, ports: list[str], model: playback.CsmModel, edge: str, load_f: float,
            tstop_s: float) -> str:
    """The output stage alone: x stepped by a source through the exposed x port, the output into load_f."""
    vdd = model.vdd
    x0, x1 = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    # The side ports stay open: the subcircuit ties each to its ground through a resistor
    nodes = {p: ("0" if p == model.ground else p.lower()) for p in ports}
    lines = [f"* escarp CSM cross-check: {model.cell} output stage, {edge} output into {load_f:.4g} F",
             f".include {sp.resolve()}",
             f"Vx x 0 pwl(0 {x0:g} 10p {x0:g} {10e-12 + STEP_RAMP_S:.6g} {x1:g})",
             f"Vclk {nodes[model.clock]} 0 {vdd:g}",
             f"Cload {nodes[model.output]} 0 {load_f:.6g}",
             f"Xcsm {' '.join(nodes[p] for p in ports)} x {subckt}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran {tstop_s / STEPS:.6g} {tstop_s:.6g} 0 {tstop_s / STEPS:.6g}",
             f"wrdata tp.dat v(x) v({nodes[model.output]})",
              "let n = length(time)", "echo ESCARP_END tp $&n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def played_tp(sp: Path, model: playback.CsmModel, edge: str, load_f: float, work: Path, r_hint_ohm: float) -> float:
    """50 %-to-50 % delay (s) of the written output stage from a step on x into load_f."""
    text = playback.subcircuit(model, edge, name=f"{playback.subckt_name(model, edge)}_x", expose_x=True)
    own = Path(work).resolve() / f"{model.cell}_{edge}_x.sp"
    own.parent.mkdir(parents=True, exist_ok=True)
    own.write_text(text, encoding="utf-8")
    tstop = 10e-12 + 5 * r_hint_ohm * load_f
    deck = tp_deck(own, f"{playback.subckt_name(model, edge)}_x", list(model.ports), model, edge, load_f, tstop)
    run_dir = Path(work) / f"tp_{edge}"
    ngspice_run(deck, run_dir, {"tp": None})
    out = model.output.lower()
    data = read_wrdata(run_dir / "tp.dat", ["time", "v(x)", f"v({out})"])
    # Cross at 50 % whatever the header says, because 0.69 R C is the RC step's 50 % crossing (ln 2)
    thr = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, 0.0, model.vdd)
    x_sense, out_sense = (FALL, RISE) if edge == "rise" else (RISE, FALL)
    return delay(data["time"], data["v(x)"], data[f"v({out})"], x_sense, out_sense, thr, 0.0, tstop,
                 in_name="v(x)", out_name=f"v({out})")


def check(json_path: Path, load_f: float, work: Path) -> dict:
    """Per edge: R_eq, 0.75 VDD / I_DSAT, t_p = 0.69 R_eq C_L and the played-back t_p at load_f."""
    model = playback.load_model(json_path)
    sp = Path(json_path).with_name(Path(json_path).name.removesuffix(".csm.json") + ".csm.sp")
    if not sp.is_file():
        raise CrossCheckError(f"{sp}: playback subcircuit missing")
    out = {}
    for edge in playback.EDGES:
        if edge not in model.edges:
            continue
        figures = r_eq(model.edges[edge].f2, model.vdd, edge)
        figures["load_f"] = load_f
        figures["tp_hand_s"] = 0.69 * figures["r_eq_ohm"] * load_f
        figures["tp_played_s"] = played_tp(sp, model, edge, load_f, work, figures["r_eq_ohm"])
        out[edge] = figures
    return out
