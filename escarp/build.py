"""The main job: netlists, NLDM clock-to-Q tables and one Liberty a cell, for one change set."""
from __future__ import annotations

import json
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import CODE_VERSION, cells as cellmod, changes as changemod, kit, netlist
from .jobs import BuildError, Outcome, run_all
from .limits import spec_limits
from .jobspec import Setup
from .measure import Thresholds
from .ngspice import ngspice_version
from .nldm import clock_to_q as c2q
from .nldm import constraints as cons, pins as pinmod, power, testbench
from .nldm.liberty import CellView, ConstraintGroup, PulseWidthGroup, TimingGroup, write
from .folder import write_atomic

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass
class CellReport:
    cell: str
    transients: int = 0           # run in this build
    cpu_s: float = 0.0
    cost_transients: int = 0      # all the cell's jobs, run now or earlier (cache meta)
    cost_cpu_s: float = 0.0
    jobs: int = 0
    hits: int = 0
    peak_rss_kb: int = 0
    slews: int = 0
    loads: int = 0
    between: list = field(default_factory=list)   # worst between-point error per table kind
    constraints: list = field(default_factory=list)  # each search: transients, CPU s, resolution
    pins: dict = field(default_factory=dict)         # capacitance, leakage by state, their CPU s
    refine: list = field(default_factory=list)    # what each refinement round added

    def add(self, outs: list[Outcome]) -> None:
        for o in outs:
            self.jobs += 1
            self.hits += o.hit
            if not o.hit:
                self.transients += o.transients
                self.cpu_s += o.cpu_s
            # The cell's own cost, whether this build ran a job or found it cached.
            self.cost_transients += o.transients
            self.cost_cpu_s += o.recorded_cpu_s
            self.peak_rss_kb = max(self.peak_rss_kb, o.peak_rss_kb)


def models_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise kit.KitError("PDK_ROOT is not set")
    p = Path(root) / MODELS
    if not p.is_file():
        raise kit.KitError(f"no device models at {p}")
    return p


def make_netlist(cell: cellmod.Cell, build_dir: Path) -> Path:
    out = build_dir / "netlists" / f"{cell.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if cell.netlist == "extracted":
        netlist.extract(cell.kit, cell.name, out, build_dir / "magic" / cell.name)
    else:
        netlist.plain(cell.kit, cell.name, out)
    netlist.check_node(out, cell.name, cell.x)
    return out


def characterise_arc(setup: Setup, header, build_dir: Path, jobs: int | None, rep: CellReport):
    """Grid rows and centres, then up to REFINE_ROUNDS rounds of added rows or columns."""
    slews, loads = c2q.axes(setup.cell, header)
    points: dict = {}
    centres: dict = {}
    new_rows, new_cols = list(slews), []
    for rnd in range(c2q.REFINE_ROUNDS + 1):
        specs = []
        for sl in new_rows:                        # a new row: every load
            specs.append(c2q.job(setup, f"row_{c2q.slew_tag(sl)}", sl, loads))
        for cl in new_cols:                        # a new column: every old slew (new rows have it)
            old = [s for s in slews if s not in new_rows]
            for sl in old:
                specs.append(c2q.job(setup, f"col_{c2q.slew_tag(sl)}_c{cl * 1e15:.4g}fF".replace(".", "p"), sl, [cl]))
        mids_l = [(a + b) / 2 for a, b in zip(loads, loads[1:])]
        for a, b in zip(slews, slews[1:]):
            sm = (a + b) / 2
            want = [cl for cl in mids_l if (sm, cl) not in centres]
            if want:
                specs.append(c2q.job(setup, f"mid_{c2q.slew_tag(sm)}_{rnd}", sm, want))
        outs = run_all(specs, build_dir, jobs, label=f"{setup.cell.short} {setup.arc.label} round {rnd}")
        rep.add(outs)
        got = c2q.collect(specs, [o.measures for o in outs])
        for (sl, cl), m in got.items():
            is_grid = sl in slews and cl in loads
            (points if is_grid else centres)[(sl, cl)] = m
        tabs = c2q.tables(points, slews, loads)
        live = {k: v for k, v in centres.items()
                if k[0] in [(a + b) / 2 for a, b in zip(slews, slews[1:])]
                and k[1] in [(a + b) / 2 for a, b in zip(loads, loads[1:])]}
        errs = c2q.between_errors(tabs, live)
        bad = [e for e in errs if not c2q.within(e["err"], e["sim"], c2q.REFINE_PCT, c2q.REFINE_PS)]
        if not bad or rnd == c2q.REFINE_ROUNDS:
            break
        new_rows, new_cols = [], []
        for e in bad:
            axis = c2q.refine_axis(tabs[e["kind"]], e["slew"], e["load"])
            if axis == "slew" and e["slew"] not in new_rows:
                new_rows.append(e["slew"])
            elif axis == "load" and e["load"] not in new_cols:
                new_cols.append(e["load"])
        rep.refine.append({"round": rnd + 1, "rows_ps": [round(s * 1e12, 3) for s in sorted(new_rows)],
                           "cols_ff": [round(c * 1e15, 4) for c in sorted(new_cols)], "failing": len(bad)})
        # A centre that falls on the new grid (both its axes added) becomes a grid point.
        slews = sorted(set(slews) | set(new_rows))
        loads = sorted(set(loads) | set(new_cols))
        for key in list(centres):
            if key[0] in slews and key[1] in loads:
                points[key] = centres.pop(key)
    rep.between.append({"arc": setup.arc.label, "worst": worst_by_kind(errs, c2q.REFINE_PCT, c2q.REFINE_PS),
                        "refine_misses": len(bad)})
    rep.slews, rep.loads = len(slews), len(loads)
    return tabs, errs, {k: v for k, v in points.items() if k[0] in slews and k[1] in loads}, slews, loads


def share(e: dict, pct: float, ps: float) -> float:
    """A centre's interpolation error as a share of the bound (clock_to_q.share)."""
    return c2q.share(e["err"], e["sim"], pct, ps)


def worst_by_kind(errs: list[dict], pct: float, ps: float) -> dict:
    """Per table kind, the centre whose error is the largest share of the bound."""
    worst: dict = {}
    for e in errs:
        cur = worst.get(e["kind"])
        if cur is None or share(e, pct, ps) > cur["share"]:
            worst[e["kind"]] = {"share": share(e, pct, ps), "err_ps": e["err"] * 1e12,
                                "pct": 100.0 * e["err"] / e["sim"] if e["sim"] else float("inf"),
                                "slew_ps": e["slew"] * 1e12, "load_ff": e["load"] * 1e15}
    return worst


def misses(label: str, errs: list[dict], limits: dict) -> list[str]:
    """Every centre whose interpolation error misses the specification's arc bound."""
    out = []
    for e in errs:
        if not c2q.within(e["err"], e["sim"], limits["arc_error_pct"], limits["arc_error_ps"]):
            out.append(f"{label} {e['kind']} between points: {e['err'] * 1e12:+.2f} ps "
                       f"({100.0 * e['err'] / e['sim']:+.2f}%) at slew {e['slew'] * 1e12:.4g} ps, "
                       f"load {e['load'] * 1e15:.4g} fF")
    return out


@dataclass
class Prepared:
    cell: cellmod.Cell
    header: object
    net: Path
    setups: list
    rep: CellReport


def csm_step(cell: cellmod.Cell, pp: Prepared, root: Path, change_file: Path, build_dir: Path, out_dir: Path,
             jobs) -> dict:
    """The cell's CSM tables and fits; where the cell file asks for its model, the model and playback
    subcircuit, played back against the transistors on every case. A model that misses the bound on
    any case, or whose fit fails, is left out and named with its measured error or cause; a failed
    run fails the build."""
    from .csm import bench, fit as csmfit, model as csmmodel
    change = changemod.load(change_file)
    write = cell.csm == "model"
    files = (out_dir / f"{cell.name}.csm.json", out_dir / f"{cell.name}.csm.sp")
    for stale in files:
        stale.unlink(missing_ok=True)
    try:
        got = csmmodel.build(cell, pp.setups[0], pp.net, build_dir, out_dir, jobs,
                             {"corner": change.corner, "change_set": change.name}, write=write)
    except (csmfit.FitError, csmmodel.ModelError) as exc:
        print(f"left out: {cell.name} {change.corner} CSM: {exc}")
        return {"kind": cell.csm, "written": False, "error": str(exc)}
    if not write:
        return {"kind": cell.csm, "written": False, **got}

    # Play the model back on every case; a miss leaves it out
    rows, cpu_t, cpu_p, _ = bench.run(root, cell.name, build_dir, change_file, None, None, jobs)
    worst = max(rows, key=lambda r: r["share"])
    played = {"worst_share": worst["share"], "worst_case": f"{worst['case']} {worst['figure']}",
              "worst_err_ps": worst["err_s"] * 1e12, "worst_pct": worst["pct"],
              "fast_worst_share": max((r["share"] for r in rows if r["fast"]), default=None),
              "cpu_transistor_s": cpu_t, "cpu_playback_s": cpu_p, "by_kind": bench.by_kind(rows)}
    if worst["share"] > 1.0:
        for f in files:
            f.unlink(missing_ok=True)
        print(f"left out: {cell.name} {change.corner} CSM: playback {worst['figure']} off by "
              f"{worst['err_s'] * 1e12:+.2f} ps ({worst['pct']:+.1f} %), {worst['share']:.2f} of the bound, "
              f"on {worst['case']}")
        return {"kind": cell.csm, "written": False, "left_out": True, **got, "playback": played}
    return {"kind": cell.csm, "written": True, **got, "playback": played}


def prepare(all_cells, change, models, build_dir: Path) -> dict[str, Prepared]:
    prep = {}
    for cell in all_cells:
        header = kit.header_for(cell.kit, change.process, change.vdd, change.temp)
        thr = Thresholds.from_header(header, change.vdd)
        net = make_netlist(cell, build_dir)
        ports = tuple(netlist.kit_ports(cell.kit, cell.name))
        # Relative to the run folder build/runs/<job>/, so that a copied project's decks hash alike (DR1).
        setups = [Setup(cell, arc, ports, Path("../../netlists") / net.name, models, change.process,
                            change.temp, change.vdd, change.reltol, change.method,
                            change.maxstep_ps * 1e-12, thr) for arc in cell.arcs]
        prep[cell.name] = Prepared(cell, header, net, setups, CellReport(cell.name))
    return prep


def side_figures(prep: dict[str, Prepared], change, build_dir: Path, jobs: int | None):
    """Constraint searches, pin capacitance, leakage and input energy of every cell, in one pool
    (they are few and long). Returns constraint tables and pin figures per cell."""
    cspecs, cmeta, pspecs = [], [], []
    for name, pp in prep.items():
        cell, s0 = pp.cell, pp.setups[0]
        if cell.constraints:
            pct = kit.violation_delay_degrade_pct(cell.kit, change.process, change.vdd, change.temp, name)
            cs = cons.CSetup(s0, cell.constraint_setup["output"],
                             float(cell.constraint_setup["load_ff"]) * 1e-15, pct)
            slews = cons.axis(cell, pp.header)
            for srch in cons.searches(cell):
                cspecs.append(cons.job(cs, srch, slews))
                cmeta.append((name, srch, slews, pct))
        nets = testbench.cell_nets(pp.net, name, s0.ports)
        slews, _ = c2q.axes(cell, pp.header)
        pspecs += [power.leakage_job(s0, nets), pinmod.cap_job(s0, [pinmod.cap_slew(cell, pp.header)]),
                   power.energy_job(s0, slews)]
    allouts = run_all(cspecs + pspecs, build_dir, jobs, label="constraints, pins and power")
    couts, pouts = allouts[:len(cspecs)], allouts[len(cspecs):]
    pinfig: dict[str, dict] = {}
    for k, (name, pp) in enumerate(prep.items()):
        lo, co, eo = pouts[3 * k: 3 * k + 3]
        pp.rep.add([lo, co, eo])
        leak = power.leakage(lo.measures)
        power.check_states(pp.cell, leak)
        pinfig[name] = {"leakage": leak, "capacitance": pinmod.capacitances(co.measures),
                        "input_power": power.input_power(eo.measures, leak)}
        pp.rep.pins = {
            "gmin_s": leak["gmin_s"], "cell_leakage_power_pw": leak["cell_leakage_power"] * 1e12,
            "leakage_pw": {g["when"]: g["value"] * 1e12 for g in leak["leakage_power"]},
            "capacitance_ff": {p: {k: v * 1e15 for k, v in c.items() if k.endswith("capacitance")}
                               for p, c in pinfig[name]["capacitance"].items()},
            "transients": lo.transients + co.transients + eo.transients,
            "cpu_s": lo.recorded_cpu_s + co.recorded_cpu_s + eo.recorded_cpu_s}
    ctables: dict[str, dict] = {name: {} for name in prep}
    for (name, srch, slews, pct), o in zip(cmeta, couts):
        rep = prep[name].rep
        rep.add([o])
        rep.constraints.append({"label": srch.label, "criterion": srch.criterion, "degrade_pct": pct,
                                "transients": o.transients, "cpu_s": o.recorded_cpu_s, "hit": o.hit,
                                "worst_resolution_ps": max(v["resolution"] for v in o.measures.values()) * 1e12,
                                "values_ps": {g: round(v["value"] * 1e12, 3) for g, v in o.measures.items()}})
        if srch.kind == "mpw":
            ctables[name].setdefault(("mpw", srch.pin, srch.edge), []).append(o.measures)
        else:
            ctables[name][(srch.pin, srch.related_pin, srch.timing_type, srch.edge)] = cons.table(o.measures, slews)
        ctables[name].setdefault("slews", slews)
    return ctables, pinfig


def run(root: Path, change_file: Path, cell_names: list[str] | None, build_dir: Path,
        jobs: int | None = None) -> dict:
    t0 = time.time()
    change = changemod.load(change_file)
    all_cells = cellmod.load_all(root / "cells", cell_names)
    corner = change.corner
    models = models_path()
    limits = spec_limits(root)
    out_dir = build_dir / "out" / corner
    out_dir.mkdir(parents=True, exist_ok=True)
    summary = {"corner": corner, "change_set": change.name, "ngspice": ngspice_version(),
               "code_version": CODE_VERSION, "cells": {}}
    prep = prepare(all_cells, change, models, build_dir)
    ctables, pinfig = side_figures(prep, change, build_dir, jobs)
    for cell in all_cells:
        pp = prep[cell.name]
        header, net, rep = pp.header, pp.net, pp.rep
        pf = pinfig[cell.name]
        view = CellView(cell.name, kit.cell_area_um2(cell.kit, cell.name), cell.pins, cell.pg_pins,
                        cell.groups, capacitance=pf["capacitance"], leakage=pf["leakage"],
                        input_power={p: {k: v for k, v in d.items() if k.endswith("_power")}
                                     for p, d in pf["input_power"].items()})
        for c in cell.constraints:
            key = (c["pin"], c["related_pin"], c["timing_type"])
            t = ctables[cell.name]
            view.constraints.append(ConstraintGroup(c["pin"], c["related_pin"], c["timing_type"],
                                                    t[key + ("rise",)], t[key + ("fall",)]))
        for m in cell.pulse_widths:
            t = ctables[cell.name]
            view.pulse_widths.append(PulseWidthGroup(
                m["pin"], cons.pulse_width(t[("mpw", m["pin"], "rise")], t["slews"]),
                cons.pulse_width(t[("mpw", m["pin"], "fall")], t["slews"])))
        missed: list[str] = []
        for setup in pp.setups:
            arc = setup.arc
            tabs, errs, pts, slews, loads = characterise_arc(setup, header, build_dir, jobs, rep)
            view.output_power.append((arc.pin, arc.related_pin, c2q.energy_tables(
                pts, slews, loads, pf["leakage"]["cell_leakage_power"], change.vdd)))
            missed += misses(arc.label, errs, limits)
            # Reported as a share of the specification's bound, which is what signoff holds it to.
            rep.between[-1]["worst"] = worst_by_kind(errs, limits["arc_error_pct"], limits["arc_error_ps"])
            view.timing.append(TimingGroup(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense,
                                           arc.when, tabs))
        prov = [f"{cell.name} at {corner}: NLDM from escarp's own ngspice runs (change set {change.name}).",
                f"Generated by escarp.build (escarp {CODE_VERSION}, ngspice {ngspice_version()}); do not edit.",
                f"Netlist: {cell.netlist} (build/netlists/{net.name}).",
                f"Header thresholds, slew_derate_from_library and units as read from {header.source.name}.",
                f"leakage_power: op at gmin {pf['leakage']['gmin_s']:g} S; internal_power of inputs with the "
                f"other inputs at " + "; ".join(f"{p}: {d['when']}" for p, d in pf["input_power"].items()) + "."]
        lib = out_dir / f"{cell.name}.lib"
        if missed:
            # A cell whose model misses the specification's bound is left out of the written library.
            lib.unlink(missing_ok=True)
            for m in missed:
                print(f"left out: {cell.name} {corner}: {m}")
        else:
            write_atomic(lib, write(view, header, corner, change.process, change.vdd, change.temp, prov))
        summary["cells"][cell.name] = rep.__dict__ | {"misses": missed, "written": not missed}
        if cell.csm != "none":
            summary["cells"][cell.name]["csm"] = csm_step(cell, pp, root, change_file, build_dir, out_dir, jobs)
    summary["wall_s"] = round(time.time() - t0, 1)
    write_atomic(out_dir / "summary.json", json.dumps(summary, indent=1, default=float) + "\n")
    return summary
