"""Builds the CLK-to-Q CSM of a cell and corner: the DC tables and charges (one ngspice job,
escarp.csm.dc), the constrained fits (escarp.csm.fit), tau on the training ramps (escarp.csm.training),
then <cell>.csm.json and <cell>.csm.sp under build/out/<corner>/ (architecture §3, §5).

tau: the playback's CLK->Q delay is its delay at tau = 0 plus tau (a matched delay line in front of
F1), so per output edge tau is the mean, over the training ramps, of the transistor delay less the
playback delay at tau = 0. A negative mean is not a transport delay: the build fails and says so.
Cells whose CLK reaches x through one stage (dlclkp_2's NAND) keep tau = 0 (cells/<cell>.toml
`csm_tau = false`).

Cm1 (CLK to x) is kept where it is larger than CM1_FLOOR_F and otherwise set to 0, because below
that the charge runs resolve no coupling; the model file records which it judged.
"""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import numpy as np

from .. import waveforms
from ..jobs import run_all
from ..measure import Thresholds
from ..ngspice import ngspice_version, run as ng_run
from ..nldm import clock_to_q as c2q
from . import bench, dc, fit, playback, training
from ..folder import write_atomic

CM1_FLOOR_F = 0.1e-15


class ModelError(Exception):
    pass


def fits(res: dict, edge: str) -> tuple[fit.Fit, fit.Fit]:
    vdd = res["vdd"]
    g = res["grid_v"]
    z1 = [(float(g[i]), float(v)) for i, row in enumerate(res["transfer"][edge]) for v, _ in row]
    f1 = fit.fit_table(g, g, res["f1"][edge], zeros=z1, vdd=vdd)
    g2 = res["grid_f2_v"]
    z2 = [(float(g2[i]), float(v)) for i, row in enumerate(res["f2_zeros"]) for v, _ in row]
    f2 = fit.fit_table(g2, g2, res["f2"], zeros=z2, vdd=vdd)
    return f1, f2


def caps(res: dict, edge: str) -> tuple[dict, str]:
    c = dict(res["caps"][edge])
    note = "kept"
    if abs(c["cm1"]) < CM1_FLOOR_F:
        note = f"set to 0: measured {c['cm1'] * 1e15:.4f} fF, below {CM1_FLOOR_F * 1e15:g} fF"
        c["cm1"] = 0.0
    for k, v in c.items():
        if v < 0:
            raise ModelError(f"{k} = {v * 1e15:.4f} fF is negative")
    return c, note


def training_delays(setup: c2q.Setup, build_dir: Path, jobs) -> dict[str, list[float]]:
    """Transistor CLK->Q delays at the training transitions into training.LOAD_F (s)."""
    specs = [c2q.job(setup, f"csmtrain_{c2q.slew_tag(s)}", s, [training.LOAD_F]) for s in training.SLEWS_S]
    outs = run_all(specs, build_dir, jobs, label=f"{setup.cell.short} CSM training")
    return {"rise": [o.measures["p0"]["cell_rise"] for o in outs],
            "fall": [o.measures["p0"]["cell_fall"] for o in outs]}


def playback_delays(cell, model: playback.CsmModel, sp: Path, setup: c2q.Setup, work: Path) -> dict:
    """Playback CLK->Q delays at the training ramps (no device models; not cached, DR1)."""
    thr, vdd = setup.thr, setup.vdd
    recipes = [training.ramp_recipe(s, e, thr) for s in training.SLEWS_S for e in ("rise", "fall")]
    pts = {r.name: waveforms.render(r, vdd) for r in recipes}
    insts = bench.instances(cell, recipes, pts)
    fr = bench.frame(insts)
    d = bench.deck(cell, insts, fr, vdd, setup.maxstep_s, transistor=False,
                   header=[f".option reltol={setup.reltol:g} method={setup.method}"],
                   netlist_inc=str(sp.resolve()),
                   subckts={e: playback.subckt_name(model, e) for e in ("rise", "fall")}, ports=list(setup.ports))
    ng_run(d, work, {"bench": None})
    got = bench.measure(work, insts, fr, thr)
    out = {"rise": [], "fall": []}
    for s in training.SLEWS_S:
        for i in insts:
            if i.recipe.name.startswith(f"training_{s * 1e12:g}ps_"):
                out[i.out_edge].append(got[i.k]["delay"])
    return out


def write(cell, model: playback.CsmModel, out_dir: Path) -> tuple[Path, Path]:
    js = playback.save_model(model, out_dir / f"{cell.name}.csm.json")
    text = [f"* {cell.name} CLK-to-Q CSM playback, written by escarp.csm.model from {js.name}; do not edit"]
    text += [playback.subcircuit(model, e) for e in sorted(model.edges)]
    sp = out_dir / f"{cell.name}.csm.sp"
    write_atomic(sp, "\n".join(text) + "\n")
    return js, sp


def build(cell, setup: c2q.Setup, net: Path, build_dir: Path, out_dir: Path, jobs, provenance: dict) -> dict:
    csm_net = dc.csm_netlist(net, cell.name, cell.x)
    # The deck names the CSM netlist relative to its run folder (DR1); csm_file is read here.
    spec = dc.job(dataclasses.replace(setup, netlist=Path("../../netlists") / csm_net.name), csm_net)
    (o,) = run_all([spec], build_dir, jobs, label=f"{cell.short} CSM tables")
    res = dc.result(o.measures)
    edges, judged, resid = {}, {}, {}
    for e in ("rise", "fall"):
        f1, f2 = fits(res, e)
        c, judged[e] = caps(res, e)
        edges[e] = playback.EdgeModel(0.0, c, f1, f2)
        resid[e] = {"f1": dict(f1.report), "f2": dict(f2.report)}
    ports = tuple(setup.ports)
    arc = cell.arcs[0]
    ground = next(p["name"] for p in cell.pg_pins if p["pg_type"] == "primary_ground")
    prov = dict(provenance, cm1=judged, ngspice=ngspice_version(), tables_job=spec.name,
                training_slews_s=list(training.SLEWS_S),
                training_hashes=training.hashes(setup.vdd, setup.thr))
    model = playback.CsmModel(cell.name, ports, arc.related_pin, arc.pin, ground, setup.vdd, edges, prov)
    tau = {"rise": 0.0, "fall": 0.0}
    if cell.csm_tau:
        _, sp0 = write(cell, model, out_dir)
        d_t = training_delays(setup, build_dir, jobs)
        d_p = playback_delays(cell, model, sp0, setup, build_dir / "csm_tau" / cell.short)
        for e in ("rise", "fall"):
            diffs = [a - b for a, b in zip(d_t[e], d_p[e])]
            if len(diffs) != len(training.SLEWS_S):
                raise ModelError(f"{cell.name} {e}: {len(diffs)} training delays, want {len(training.SLEWS_S)}")
            tau[e] = float(np.mean(diffs))
            if not tau[e] >= 0:
                raise ModelError(f"{cell.name} {e}: the playback is {-tau[e] * 1e12:.2f} ps slower than the "
                                 "transistors on the training ramps at tau = 0: no transport delay fits")
        prov["tau_fit"] = {e: {"transistor_s": d_t[e], "playback_tau0_s": d_p[e], "tau_s": tau[e]} for e in tau}
    edges = {e: playback.EdgeModel(tau[e], m.caps_f, m.f1, m.f2) for e, m in edges.items()}
    model = playback.CsmModel(cell.name, ports, arc.related_pin, arc.pin, ground, setup.vdd, edges, prov)
    js, sp = write(cell, model, out_dir)
    return {"json": str(js), "sp": str(sp), "tau_ps": {e: t * 1e12 for e, t in tau.items()},
            "cpu_s": o.recorded_cpu_s, "caps_ff": {e: {k: v * 1e15 for k, v in m.caps_f.items()}
                                                   for e, m in edges.items()},
            "cm1": judged, "fit_report": resid}
