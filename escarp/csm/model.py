"""CLK-to-Q CSM build"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import decks, waveforms
from ..jobs import run_all
from ..jobspec import Setup
from ..measure import MeasureError
from ..ngspice import ngspice_version, run as ng_run
from ..nldm import clock_to_q
from . import bench, cmatrix, dc, fit, held, playback, stages, training
from ..folder import write_atomic

# Set Cm1 to 0 below this, where the charge runs resolve no coupling between CLK and x.
CM1_FLOOR_F = 0.1e-15


class ModelError(Exception):
    pass


def fits(res: dict, edge: str) -> tuple[fit.Fit, fit.Fit]:
    vdd = res["vdd"]
    vin, g = res["f1_vin_v"][edge], res["grid_v"]
    zeros_f1 = [(float(vin[i]), float(v)) for i, row in enumerate(res["transfer"][edge]) for v, _ in row]
    f1 = fit.fit_table(vin, g, res["f1"][edge], zeros=zeros_f1, vdd=vdd)
    g2 = res["grid_f2_v"]
    zeros_f2 = [(float(g2[i]), float(v)) for i, row in enumerate(res["f2_zeros"]) for v, _ in row]
    f2 = fit.fit_table(g2, g2, res["f2"], zeros=zeros_f2, vdd=vdd)
    return f1, f2


def fit_figures(f: fit.Fit) -> dict:
    """What the report shows of one table's fit."""
    report = f.report
    keys = ("fit_cpu_s", "solver", "solver_iterations", "max_abs_residual_a", "residual_share",
            "max_abs_residual_outside_band_a", "max_abs_residual_in_band_a", "band_boxes", "band_points",
            "monotone_rows_lifted", "table_reversals", "worst_table_reversal_a", "zeros", "zeros_held_on_rail",
            "rail_hold", "reversal_share_of_floor", "terms")
    return {k: report[k] for k in keys} | {"knots": [f.vin.intervals, f.vout.intervals]}


def stage_tables(cell, setup: Setup, net: Path, build_dir: Path, jobs) -> dict:
    """What the report shows of the clock stages' tables and fits; a fit that fails is recorded with
    its cause."""
    stages_file = stages.stages_netlist(net, cell)
    s = dataclasses.replace(setup, netlist=Path("../../netlists") / stages_file.name)
    (o,) = run_all([stages.job(s, stages_file)], build_dir, jobs, label=f"{cell.short} CSM clock stages")
    rows = []
    for stage in o.measures["stages"]:
        record = {"node": stage["node"], "input": stage["input"],
                  "points": len(stage["table"]) * len(stage["table"][0])}
        try:
            record["fit"] = fit_figures(stages.fits({**o.measures, "stages": [stage]})[0])
        except (fit.FitError, MeasureError) as exc:
            record["error"] = str(exc)
        rows.append(record)
    return {"job": o.name, "dc_cpu_s": o.recorded_cpu_s, "stages": rows}


def caps(res: dict, edge: str) -> tuple[dict, str]:
    """The edge's capacitances with Cm1 judged against CM1_FLOOR_F, and the judgement. Raises
    ModelError on a negative capacitance."""

    # Judge Cm1
    caps_f = dict(res["caps"][edge])
    note = "kept"
    if abs(caps_f["cm1"]) < CM1_FLOOR_F:
        note = f"set to 0: measured {caps_f['cm1'] * 1e15:.4f} fF, below {CM1_FLOOR_F * 1e15:g} fF"
        caps_f["cm1"] = 0.0
    for k, v in caps_f.items():
        if v < 0:
            raise ModelError(f"{k} = {v * 1e15:.4f} fF is negative")
    return caps_f, note


def training_delays(setup: Setup, build_dir: Path, jobs) -> dict[str, list[float]]:
    """Transistor CLK->Q delays at the training transitions into training.LOAD_F (s)."""
    specs = [clock_to_q.job(setup, f"csmtrain_{clock_to_q.slew_tag(s)}", s, [training.LOAD_F])
             for s in training.SLEWS_S]
    outs = run_all(specs, build_dir, jobs, label=f"{setup.cell.short} CSM training")
    return {"rise": [o.measures["p0"]["cell_rise"] for o in outs],
            "fall": [o.measures["p0"]["cell_fall"] for o in outs]}


def playback_delays(cell, model: playback.CsmModel, sp: Path, setup: Setup, work: Path) -> dict:
    """Playback CLK->Q delays at the training ramps, from one uncached run without device models."""
    thr, vdd = setup.thr, setup.vdd
    recipes = [training.ramp_recipe(s, e, thr) for s in training.SLEWS_S for e in ("rise", "fall")]
    points = {recipe.name: waveforms.render(recipe, vdd) for recipe in recipes}
    instances = bench.instances(cell, recipes, points)
    frame = bench.frame(instances)
    deck = bench.deck(cell, instances, frame, vdd, setup.maxstep_s, transistor=False,
                      header=[decks.option_line(setup.reltol, setup.method)],
                      netlist_inc=str(sp.resolve()),
                      subckts={e: playback.subckt_name(model, e) for e in ("rise", "fall")},
                      ports=list(setup.ports))
    ng_run(deck, work, {"bench": None})
    got = bench.measure(work, instances, frame, thr)
    out = {"rise": [], "fall": []}
    for s in training.SLEWS_S:
        for i in instances:
            if i.recipe.name.startswith(f"training_{s * 1e12:g}ps_"):
                out[i.out_edge].append(got[i.k]["delay"])
    return out


def playback_file_text(model: playback.CsmModel, json_name: str) -> str:
    text = [f"* {model.cell} CLK-to-Q CSM playback, written by escarp.csm.model from {json_name}; do not edit"]
    text += [playback.subcircuit(model, e) for e in sorted(model.edges)]
    return "\n".join(text) + "\n"


def write_model(cell, model: playback.CsmModel, out_dir: Path) -> tuple[Path, Path]:
    json_path = playback.save_model(model, out_dir / f"{cell.name}.csm.json")
    sp = out_dir / f"{cell.name}.csm.sp"
    write_atomic(sp, playback_file_text(model, json_path.name))
    return json_path, sp


def rewrite_playback(json_path: Path) -> Path:
    """<cell>.csm.sp again from <cell>.csm.json beside it, by the current writer."""
    json_path = Path(json_path)
    if not json_path.name.endswith(".csm.json"):
        raise playback.CsmError(f"{json_path}: not a <cell>.csm.json")
    model = playback.load_model(json_path)
    sp = json_path.with_name(json_path.name[:-len(".csm.json")] + ".csm.sp")
    write_atomic(sp, playback_file_text(model, json_path.name))
    return sp


def build(cell, setup: Setup, net: Path, build_dir: Path, out_dir: Path, jobs, provenance: dict,
          write: bool = True) -> dict:
    """Tables, fits and, with write, tau, <cell>.csm.json and <cell>.csm.sp. Without write a fit that
    fails is recorded with its cause and the rest goes on."""
    csm_net = dc.csm_netlist(net, cell.name, cell.x, held=cell.csm_held)

    # Run the tables
    s = dataclasses.replace(setup, netlist=Path("../../netlists") / csm_net.name)
    res, cost = dc.tables(s, csm_net, build_dir, jobs)
    tables = {"points": res["points"], "added_rows": res["added_rows"], "held": res["held"],
              "dc_cpu_s": cost["cpu_s"], "jobs": cost["jobs"]}

    # Fit each edge
    edges, judged, figures = {}, {}, {}
    for e in ("rise", "fall"):
        try:
            f1, f2 = fits(res, e)
        except fit.FitError as exc:
            if write:
                raise
            figures[e] = {"error": str(exc)}
            continue
        figures[e] = {"f1": fit_figures(f1), "f2": fit_figures(f2)}
        caps_f, judged[e] = caps(res, e)
        edges[e] = playback.EdgeModel(0.0, caps_f, f1, f2)
    out = {"tables": tables, "fits": figures}
    if cell.csm_stages:
        out["stages"] = stage_tables(cell, setup, net, build_dir, jobs)
    if cell.csm_tau and cell.csm_held:
        out["held_shift"] = held.shift(cell, setup, csm_net, build_dir, jobs)
    if not write:
        return out

    # Run the capacitance matrix
    specs = cmatrix.jobs(s, csm_net, res["held"]["level_v"])
    cm_outs = run_all(specs, build_dir, jobs, label=f"{cell.short} CSM capacitance matrix")
    p = dc.plan(s, csm_net)
    cm = cmatrix.result([o.measures for o in cm_outs], {e: d["levels"] for e, d in p["edges"].items()})
    out["cmatrix"] = {"jobs": [o.name for o in cm_outs], "cpu_s": sum(o.recorded_cpu_s for o in cm_outs),
                      "points": {e: len(r["grid_v"]) ** 2 for e, r in cm.items()}}
    edges = {e: dataclasses.replace(m, cmatrix=cm[e]) for e, m in edges.items()}

    # Assemble at tau = 0
    ports = tuple(setup.ports)
    arc = cell.arcs[0]
    ground = next(p["name"] for p in cell.pg_pins if p["pg_type"] == "primary_ground")
    prov = dict(provenance, cm1=judged, ngspice=ngspice_version(), tables_jobs=cost["jobs"],
                training_slews_s=list(training.SLEWS_S),
                training_hashes=training.hashes(setup.vdd, setup.thr))
    model = playback.CsmModel(cell.name, ports, arc.related_pin, arc.pin, ground, setup.vdd, edges, prov)

    # Fit tau
    tau = {"rise": 0.0, "fall": 0.0}
    if cell.csm_tau:
        _, sp_tau0 = write_model(cell, model, out_dir)
        transistor_s = training_delays(setup, build_dir, jobs)
        playback_s = playback_delays(cell, model, sp_tau0, setup, build_dir / "csm_tau" / cell.short)
        spread = {}
        for e in ("rise", "fall"):
            if len(transistor_s[e]) != len(training.SLEWS_S) or len(playback_s[e]) != len(training.SLEWS_S):
                raise ModelError(f"{cell.name} {e}: {len(transistor_s[e])} and {len(playback_s[e])} training "
                                 f"delays, want {len(training.SLEWS_S)}")
            try:
                tau[e], spread[e] = training.tau_fit(f"{cell.name} {e}", transistor_s[e], playback_s[e])
            except training.TauError as exc:
                raise ModelError(str(exc)) from exc
            print(f"{cell.name} {e}: tau {tau[e] * 1e12:.2f} ps, spread {spread[e]['spread_s'] * 1e12:.2f} ps "
                  f"over the training ramps against {spread[e]['bound_s'] * 1e12:.2f} ps")
        prov["tau_fit"] = {e: {"transistor_s": transistor_s[e], "playback_tau0_s": playback_s[e],
                               "tau_s": tau[e], **spread[e]} for e in tau}

    # Write the model with tau
    edges = {e: dataclasses.replace(m, tau_s=tau[e]) for e, m in edges.items()}
    model = playback.CsmModel(cell.name, ports, arc.related_pin, arc.pin, ground, setup.vdd, edges, prov)
    json_path, sp = write_model(cell, model, out_dir)
    return out | {"json": str(json_path), "sp": str(sp), "tau_ps": {e: t * 1e12 for e, t in tau.items()},
                  "caps_ff": {e: {k: v * 1e15 for k, v in m.caps_f.items()} for e, m in edges.items()},
                  "cm1": judged}
