"""CSM clock stage tables"""
from __future__ import annotations

import functools
from pathlib import Path

import numpy as np

from .. import decks, netlist
from ..cells import CellError
from ..measure import MeasureError
from ..jobspec import JobSpec, Setup
from . import dc, fit

STEP_V = 0.05                # one inverter a stage
STAGES_SUFFIX = "_stages"


def stages_name(cell: str) -> str:
    return cell + STAGES_SUFFIX


def stages_netlist(src: Path, cell, out: Path | None = None) -> Path:
    """The cell with its clock stage nets brought out after its ports, as <cell>.stages.spice."""
    if not cell.csm_stages:
        raise CellError(f"{cell.name}: no csm_stages")
    out = Path(out) if out is not None else Path(src).with_name(f"{cell.name}.stages.spice")
    what = f"its clock stage nets {' '.join(cell.csm_stages)} added as the last ports"
    return dc.nets_as_ports(Path(src), cell.name, list(cell.csm_stages), stages_name(cell.name), out, what,
                            "escarp.csm.stages.stages_netlist")


def plan(s: Setup, step: float = STEP_V) -> dict:
    """Per stage k, the current into its node with its input (CLK, else the stage before) and the node
    forced, at the rise edge's side state."""
    arc = dc.csm_arc(s.cell)
    g = dc.grid(s.vdd, step)
    nodes = list(s.cell.csm_stages)
    inputs = [arc.related_pin] + nodes[:-1]
    return {"cell": s.cell.name, "vdd": s.vdd, "grid": [float(g[0]), float(g[-1]), step, int(g.size)],
            "stages": [{"id": f"f0_{k}", "input": i, "node": n} for k, (i, n) in enumerate(zip(inputs, nodes))],
            "state": dict(arc.rise.state)}


def _instance(s: Setup, p: dict, k: int) -> tuple[list[str], str, str]:
    """Lines of stage k's instance, its input's source and its node's source."""
    arc = dc.csm_arc(s.cell)
    tag = f"s{k}"

    # Connect the ports but x
    connections, lines = dc._port_nodes(s, arc, tag, p["state"])
    connections = connections[:-1]
    names = [f"n{j}_s{k}" for j in range(len(p["stages"]))]
    clk = dc.charge.node("clk", tag)
    lines = [f"Xs{k} {' '.join(connections + names)} {stages_name(s.cell.name)}"] + lines

    # Force node and input
    node_source = f"vn_s{k}"
    lines += [f"{node_source} ns_s{k} 0 dc 0", f"Rns_s{k} ns_s{k} {names[k]} {dc.RXS_OHM:g}"]
    if k == 0:
        input_source = f"vclk_s{k}"
        lines.append(f"{input_source} {clk} 0 dc 0")
    else:
        input_source = f"vi_s{k}"
        lines += [f"{input_source} is_s{k} 0 dc 0", f"Ris_s{k} is_s{k} {names[k - 1]} {dc.RXS_OHM:g}",
                  f"vclk_s{k} {clk} 0 dc 0"]
    return lines, input_source, node_source


def columns(p: dict, k: int) -> list[str]:
    names = [f"n{j}_s{k}" for j in range(len(p["stages"]))]
    v_in = f"v({dc.charge.node('clk', f's{k}')})" if k == 0 else f"v({names[k - 1]})"
    return [v_in, f"v({names[k]})", f"i(vn_s{k})"]


def job(s: Setup, stages_file: Path, tag: str = "csm") -> JobSpec:
    """One job of a nested dc sweep a stage. s.netlist is the stages netlist as the deck includes it."""
    got = netlist._block(Path(stages_file).read_text(encoding="utf-8").splitlines(keepends=True),
                         stages_name(s.cell.name), stages_file)[1]
    if got != list(s.ports) + list(s.cell.csm_stages):
        raise CellError(f"{stages_file}: .subckt {stages_name(s.cell.name)} has ports {' '.join(got)}")
    p = plan(s)
    lo, hi, step, n = p["grid"]

    # Sweep each stage
    lines, blocks, expects = dc._grounds(s), [dc.THREADS], {}
    for k, stage in enumerate(p["stages"]):
        instance, input_source, node_source = _instance(s, p, k)
        lines += instance
        saved = columns(p, k)
        blocks.append(decks.render(
            "csm_dc", what=f"F0 of stage {k}: current into {stage['node']} from {stage['input']} and itself",
            saves=" ".join(saved), inner=node_source, lo=f"{lo:.12g}", hi=f"{hi:.12g}", step=f"{step:.12g}",
            outer=f" {input_source} {lo:.12g} {hi:.12g} {step:.12g}", first=saved[0], id=stage["id"],
            columns=" ".join(saved), after=""))
        expects[stage["id"]] = n * n

    # Render the deck
    name = f"{s.cell.short}__{tag}_stages"
    arc = dc.csm_arc(s.cell)
    deck = decks.render(
        "csm_stages", cell=s.cell.name, arc=arc.label, stages=" ".join(s.cell.csm_stages), job=name,
        code=dc._code(), models=s.models, section=s.section, netlist=s.netlist, temp=s.temp,
        options=decks.option_line(s.reltol, s.method), circuit="\n".join(lines),
        analyses="\n".join(b.rstrip() for b in blocks))
    return JobSpec(name, deck, expects, functools.partial(measure_job, plan=p), ())


def measure_job(run_dir: Path, *, plan: dict) -> dict:
    p = plan
    g = dc.grid(p["vdd"], p["grid"][2])
    out = {"cell": p["cell"], "vdd": p["vdd"], "grid_v": g.tolist(), "stages": []}
    for k, stage in enumerate(p["stages"]):
        current, vin, _ = dc._table(run_dir, stage["id"], columns(p, k), g, f"stage {k}")
        out["stages"].append({**stage, "table": current.tolist(),
                              "zeros": [dc.zeros(v, row) for v, row in zip(vin, current)]})
    return out


def fits(measures: dict) -> list[fit.Fit]:
    """Each stage's table fitted as F2 is, its zeros held."""
    g = np.asarray(measures["grid_v"], dtype=float)
    out = []
    for stage in measures["stages"]:
        zeros = [(float(g[i]), float(z["v"])) for i, row in enumerate(stage["zeros"]) for z in row]
        if not zeros:
            raise MeasureError(f"{measures['cell']} stage {stage['node']}: no equilibrium in its table")
        out.append(fit.fit_table(g, g, np.asarray(stage["table"], dtype=float), zeros=zeros, vdd=measures["vdd"]))
    return out
