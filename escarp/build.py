"""Main build job"""
from __future__ import annotations

import json
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import CODE_VERSION, cells, changes, kit, netlist, waveforms
from .jobs import Outcome, run_all
from .limits import spec_limits
from .jobspec import Setup
from .measure import Thresholds
from .ngspice import ngspice_version
from .nldm import between, clock_to_q, constraints, pins, power, testbench
from .nldm.liberty import CellView, ConstraintGroup, PulseWidthGroup, TimingGroup, write
from .folder import write_atomic

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass
class CellReport:
    cell: str
    transients: int = 0           # run in this build
    cpu_s: float = 0.0
    cost_transients: int = 0      # every job of the cell, run now or cached
    cost_cpu_s: float = 0.0
    jobs: int = 0
    hits: int = 0
    peak_rss_kb: int = 0
    slews: int = 0
    loads: int = 0
    between: list = field(default_factory=list)      # worst centre error by table kind
    constraints: list = field(default_factory=list)  # cost and resolution by search
    pins: dict = field(default_factory=dict)         # capacitance and leakage figures
    refine: list = field(default_factory=list)       # rows and columns added by round
    constraint_between: list = field(default_factory=list)   # worst centre and axes by constraint table

    def add(self, outcomes: list[Outcome]) -> None:
        for o in outcomes:
            self.jobs += 1
            self.hits += o.hit
            if not o.hit:
                self.transients += o.transients
                self.cpu_s += o.cpu_s

            # Count run and cached cost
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


def make_netlist(cell: cells.Cell, build_dir: Path) -> Path:
    out = build_dir / "netlists" / f"{cell.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if cell.netlist == "extracted":
        netlist.extract(cell.kit, cell.name, out, build_dir / "magic" / cell.name)
    else:
        netlist.plain(cell.kit, cell.name, out)
    netlist.check_node(out, cell.name, cell.x)
    return out


def characterise_arc(setup: Setup, header, build_dir: Path, jobs: int | None, report: CellReport):
    """Return the arc's tables, centre errors, grid points, slews and loads after refinement."""
    slews, loads = clock_to_q.axes(setup.cell, header)
    points: dict = {}
    centres: dict = {}
    new_rows, new_cols = list(slews), []
    for refine_round in range(clock_to_q.REFINE_ROUNDS + 1):
        specs = []

        # Run new rows
        for slew in new_rows:
            specs.append(clock_to_q.job(setup, f"row_{clock_to_q.slew_tag(slew)}", slew, loads))

        # Run new columns
        for cl in new_cols:
            old = [s for s in slews if s not in new_rows]
            for slew in old:
                tag = f"col_{clock_to_q.slew_tag(slew)}_c{cl * 1e15:.4g}fF".replace(".", "p")
                specs.append(clock_to_q.job(setup, tag, slew, [cl]))

        # Run new centres
        mid_loads = [(a + b) / 2 for a, b in zip(loads, loads[1:])]
        for a, b in zip(slews, slews[1:]):
            mid_slew = (a + b) / 2
            want = [cl for cl in mid_loads if (mid_slew, cl) not in centres]
            if want:
                specs.append(clock_to_q.job(setup, f"mid_{clock_to_q.slew_tag(mid_slew)}_{refine_round}",
                                            mid_slew, want))
        outcomes = run_all(specs, build_dir, jobs,
                           label=f"{setup.cell.short} {setup.arc.label} round {refine_round}")
        report.add(outcomes)

        # Sort grid points and centres
        got = clock_to_q.collect(specs, [o.measures for o in outcomes])
        for (slew, cl), m in got.items():
            is_grid = slew in slews and cl in loads
            (points if is_grid else centres)[(slew, cl)] = m

        # Check the grid's centres
        tables = clock_to_q.tables(points, slews, loads)
        live = {k: v for k, v in centres.items()
                if k[0] in [(a + b) / 2 for a, b in zip(slews, slews[1:])]
                and k[1] in [(a + b) / 2 for a, b in zip(loads, loads[1:])]}
        errors = clock_to_q.between_errors(tables, live)
        bad = [e for e in errors
               if not clock_to_q.within(e["err"], e["sim"], clock_to_q.REFINE_PCT, clock_to_q.REFINE_PS)]
        if not bad or refine_round == clock_to_q.REFINE_ROUNDS:
            break

        # Split failing cells
        new_rows, new_cols = [], []
        for e in bad:
            axis = clock_to_q.refine_axis(tables[e["kind"]], e["slew"], e["load"])
            if axis == "slew" and e["slew"] not in new_rows:
                new_rows.append(e["slew"])
            elif axis == "load" and e["load"] not in new_cols:
                new_cols.append(e["load"])
        report.refine.append({"round": refine_round + 1,
                              "rows_ps": [round(s * 1e12, 3) for s in sorted(new_rows)],
                              "cols_ff": [round(c * 1e15, 4) for c in sorted(new_cols)], "failing": len(bad)})

        # Grow the grid
        slews = sorted(set(slews) | set(new_rows))
        loads = sorted(set(loads) | set(new_cols))
        for key in list(centres):
            if key[0] in slews and key[1] in loads:
                points[key] = centres.pop(key)

    # Record the worst centre
    report.between.append({"arc": setup.arc.label,
                           "worst": worst_by_kind(errors, clock_to_q.REFINE_PCT, clock_to_q.REFINE_PS),
                           "refine_misses": len(bad)})
    report.slews, report.loads = len(slews), len(loads)
    return tables, errors, {k: v for k, v in points.items() if k[0] in slews and k[1] in loads}, slews, loads


def share(e: dict, pct: float, ps: float) -> float:
    """Return a centre's interpolation error as a share of the bound."""
    return clock_to_q.share(e["err"], e["sim"], pct, ps)


def worst_by_kind(errors: list[dict], pct: float, ps: float) -> dict:
    """Return, by table kind, the centre whose error is the largest share of the bound."""
    worst: dict = {}
    for e in errors:
        current = worst.get(e["kind"])
        if current is None or share(e, pct, ps) > current["share"]:
            worst[e["kind"]] = {"share": share(e, pct, ps), "err_ps": e["err"] * 1e12,
                                "pct": 100.0 * e["err"] / e["sim"] if e["sim"] else float("inf"),
                                "slew_ps": e["slew"] * 1e12, "load_ff": e["load"] * 1e15}
    return worst


def misses(label: str, errors: list[dict], limits: dict) -> list[str]:
    """Return a line for every centre whose error misses the specification's arc bound."""
    out = []
    for e in errors:
        if not clock_to_q.within(e["err"], e["sim"], limits["arc_error_pct"], limits["arc_error_ps"]):
            out.append(f"{label} {e['kind']} between points: {e['err'] * 1e12:+.2f} ps "
                       f"({100.0 * e['err'] / e['sim']:+.2f}%) at slew {e['slew'] * 1e12:.4g} ps, "
                       f"load {e['load'] * 1e15:.4g} fF")
    return out


@dataclass
class Prepared:
    cell: cells.Cell
    header: object
    net: Path
    setups: list
    report: CellReport


def csm_step(cell: cells.Cell, prepared: Prepared, root: Path, change_file: Path, build_dir: Path,
             out_dir: Path, jobs) -> dict:
    """Return the cell's CSM summary. A model that misses the bound or fails its fit is left out and
    its cause given; a failed run raises."""
    from .csm import bench, crosscheck, fit as csm_fit, invariants, model as csm_model, transfer
    change = changes.load(change_file)
    write_model = cell.csm == "model"
    files = (out_dir / f"{cell.name}.csm.json", out_dir / f"{cell.name}.csm.sp")
    for stale in files:
        stale.unlink(missing_ok=True)

    # Build the tables and fits
    try:
        got = csm_model.build(cell, prepared.setups[0], prepared.net, build_dir, out_dir, jobs,
                              {"corner": change.corner, "change_set": change.name}, write=write_model)
    except (csm_fit.FitError, csm_model.ModelError) as exc:
        print(f"left out: {cell.name} {change.corner} CSM: {exc}")
        return {"kind": cell.csm, "written": False, "error": str(exc)}
    if not write_model:
        return {"kind": cell.csm, "written": False, **got}

    # Play back every case
    rows, cpu_transistor, cpu_playback, _ = bench.run(root, cell.name, build_dir, change_file, None, None, jobs)
    worst = max(rows, key=lambda r: r["share"])
    played = {"worst_share": worst["share"], "worst_case": f"{worst['case']} {worst['figure']}",
              "worst_err_ps": worst["err_s"] * 1e12, "worst_pct": worst["pct"],
              "fast_worst_share": max((r["share"] for r in rows if r["fast"]), default=None),
              "cpu_transistor_s": cpu_transistor, "cpu_playback_s": cpu_playback, "by_kind": bench.by_kind(rows)}

    # Judge the written F1 and F2 against the netlist's DC transfer
    held = (got["tables"]["held"] or {}).get("level_v")
    rows = transfer.run(root, cell.name, build_dir, change_file, None, None,
                        build_dir / "csm_transfer" / cell.name, held=held)
    played["invariants"] = invariants.figures(rows)
    missed = [r for r in rows if not r["check"].ok]

    # Cross-check the output stage at the heaviest load of the cases
    heaviest = max(r.load.total_f for r in waveforms.load_all(root / "tests" / "cases"))
    played["cross_checks"] = crosscheck.check(files[0], heaviest, build_dir / "csm_crosscheck" / cell.name)

    # Drop a model that misses
    if missed:
        for path in files:
            path.unlink(missing_ok=True)
        first = missed[0]
        print(f"left out: {cell.name} {change.corner} CSM: {first['edge']} {first['table']} "
              f"{first['check'].name} {first['check'].worst:.4g} {first['check'].unit}, past {first['check'].limit:g}")
        return {"kind": cell.csm, "written": False, "left_out": True, **got, "playback": played}
    if worst["share"] > 1.0:
        for path in files:
            path.unlink(missing_ok=True)
        print(f"left out: {cell.name} {change.corner} CSM: playback {worst['figure']} off by "
              f"{worst['err_s'] * 1e12:+.2f} ps ({worst['pct']:+.1f} %), {worst['share']:.2f} of the bound, "
              f"on {worst['case']}")
        return {"kind": cell.csm, "written": False, "left_out": True, **got, "playback": played}
    return {"kind": cell.csm, "written": True, **got, "playback": played}


def prepare(all_cells, change, models, build_dir: Path) -> dict[str, Prepared]:
    prepared_cells = {}
    for cell in all_cells:
        header = kit.header_for(cell.kit, change.process, change.vdd, change.temp)
        thresholds = Thresholds.from_header(header, change.vdd)
        net = make_netlist(cell, build_dir)
        ports = tuple(netlist.kit_ports(cell.kit, cell.name))

        # Give the netlist relative to the run folder, so that a copied project's decks hash alike.
        setups = [Setup(cell, arc, ports, Path("../../netlists") / net.name, models, change.process,
                        change.temp, change.vdd, change.reltol, change.method,
                        change.maxstep_ps * 1e-12, thresholds) for arc in cell.arcs]
        prepared_cells[cell.name] = Prepared(cell, header, net, setups, CellReport(cell.name))
    return prepared_cells


def side_figures(prepared_cells: dict[str, Prepared], change, build_dir: Path, jobs: int | None,
                 limits: dict):
    """Return the constraint tables, their centre errors and the pin figures of every cell, the first
    grids and the pin jobs run in one pool."""
    constraint_specs, constraint_meta, pin_specs = [], [], []
    for name, prepared in prepared_cells.items():
        cell, first_setup = prepared.cell, prepared.setups[0]

        # Queue the constraint searches
        if cell.constraints:
            pct = kit.violation_delay_degrade_pct(cell.kit, change.process, change.vdd, change.temp, name)
            constraint_setup = constraints.CSetup(first_setup, cell.constraint_setup["output"],
                                                  float(cell.constraint_setup["load_ff"]) * 1e-15, pct)
            slews = constraints.axis(cell, prepared.header)
            for search in constraints.searches(cell):
                constraint_specs.append(constraints.job(constraint_setup, search, slews))
                constraint_meta.append((name, search, slews, pct, constraint_setup))

        # Queue pin and power jobs
        nets = testbench.cell_nets(prepared.net, name, first_setup.ports)
        slews, _ = clock_to_q.axes(cell, prepared.header)
        pin_specs += [power.leakage_job(first_setup, nets),
                      pins.cap_job(first_setup, [pins.cap_slew(cell, prepared.header)]),
                      power.energy_job(first_setup, slews)]

    # Run them in one pool
    outcomes = run_all(constraint_specs + pin_specs, build_dir, jobs, label="constraints, pins and power")
    constraint_outs, pin_outs = outcomes[:len(constraint_specs)], outcomes[len(constraint_specs):]

    # Collect the pin figures
    pin_figures: dict[str, dict] = {}
    for k, (name, prepared) in enumerate(prepared_cells.items()):
        leak_out, cap_out, energy_out = pin_outs[3 * k: 3 * k + 3]
        prepared.report.add([leak_out, cap_out, energy_out])
        leakage = power.leakage(leak_out.measures)
        power.check_states(prepared.cell, leakage)
        pin_figures[name] = {"leakage": leakage, "capacitance": pins.capacitances(cap_out.measures),
                             "input_power": power.input_power(energy_out.measures, leakage)}
        prepared.report.pins = {
            "gmin_s": leakage["gmin_s"], "cell_leakage_power_pw": leakage["cell_leakage_power"] * 1e12,
            "leakage_pw": {g["when"]: g["value"] * 1e12 for g in leakage["leakage_power"]},
            "capacitance_ff": {p: {k: v * 1e15 for k, v in c.items() if k.endswith("capacitance")}
                               for p, c in pin_figures[name]["capacitance"].items()},
            "transients": leak_out.transients + cap_out.transients + energy_out.transients,
            "cpu_s": leak_out.recorded_cpu_s + cap_out.recorded_cpu_s + energy_out.recorded_cpu_s}

    # Refine every table between its points
    grids, setups, first_outcomes = [], {}, {}
    for name in prepared_cells:
        meta = [(m, o) for m, o in zip(constraint_meta, constraint_outs) if m[0] == name]
        if not meta:
            continue
        cell_grids = between.grids_of(prepared_cells[name].cell, [m[1] for m, _ in meta],
                                      [o.measures for _, o in meta], meta[0][0][2])
        for g in cell_grids:
            setups[id(g)] = meta[0][0][4]
            first_outcomes[id(g)] = [o for m, o in meta if m[1] in g.searches]
        grids += [(name, g) for g in cell_grids]
    refined = between.refine([g for _, g in grids], setups, build_dir, jobs, limits["arc_error_pct"],
                             limits["arc_error_ps"])

    # Collect the constraint tables
    constraint_tables: dict[str, dict] = {name: {} for name in prepared_cells}
    for (name, g), r in zip(grids, refined):
        report = prepared_cells[name].report
        degrade_pct = next(m[3] for m in constraint_meta if m[0] == name)
        for k, search in enumerate(g.searches):
            first = first_outcomes[id(g)][k]
            report.add([first] + r.costs[k].outcomes)
            points = g.points[k]
            report.constraints.append({
                "label": search.label, "criterion": search.criterion, "degrade_pct": degrade_pct,
                "transients": first.transients + r.costs[k].transients,
                "cpu_s": first.recorded_cpu_s + r.costs[k].cpu_s,
                "hit": first.hit and r.costs[k].hits == r.costs[k].jobs,
                "worst_resolution_ps": max(points[key]["resolution"] for key in g.grid_keys()) * 1e12,
                "grid": f"{len(g.related)}" if g.pulse else f"{len(g.related)} x {len(g.constrained)}",
                "values_ps": {f"{key[0] * 1e12:.4g}/{key[1] * 1e12:.4g}": round(points[key]["value"] * 1e12, 3)
                              for key in g.grid_keys()},
                "centres": [[key[0], key[1], m["value"], m["resolution"]] for key, m in sorted(g.centres[k].items())]})
        w = between.worst(r.errors)
        report.constraint_between.append({
            "table": g.label, "share": w["share"], "err_ps": w["err"] * 1e12, "worst_ps": w["worst"] * 1e12,
            "value_ps": w["value"] * 1e12, "related_ps": w["related"] * 1e12,
            "constrained_ps": None if w["constrained"] is None else w["constrained"] * 1e12,
            "related_axis_ps": [round(x * 1e12, 3) for x in g.related],
            "constrained_axis_ps": None if g.pulse else [round(x * 1e12, 3) for x in g.constrained],
            "rounds": r.rounds})
        if g.pulse:
            constraint_tables[name][g.key] = (list(g.related), g.written())
        else:
            constraint_tables[name][g.key] = g.written()
        constraint_tables[name].setdefault("errors", []).extend(r.errors)
    return constraint_tables, pin_figures


def constraint_misses(errors: list[dict]) -> list[str]:
    """Return a line for every centre of a constraint table past the specification's bound."""
    out = []
    for e in errors:
        if e["share"] > 1.0:
            at = f"{e['related'] * 1e12:.4g} ps" + ("" if e["constrained"] is None
                                                     else f", {e['constrained'] * 1e12:.4g} ps")
            out.append(f"{e['table']} between points: table {e['interp'] * 1e12:.2f} ps, search "
                       f"{e['value'] * 1e12:.2f} ps (resolution {(e['value'] - e['low']) * 1e12:.2f} ps), "
                       f"{e['share']:.3f} of the bound at {at}")
    return out


def run(root: Path, change_file: Path, cell_names: list[str] | None, build_dir: Path,
        jobs: int | None = None) -> dict:
    t0 = time.time()
    change = changes.load(change_file)
    all_cells = cells.load_all(root / "cells", cell_names)
    corner = change.corner
    models = models_path()
    limits = spec_limits(root)
    out_dir = build_dir / "out" / corner
    out_dir.mkdir(parents=True, exist_ok=True)
    summary = {"corner": corner, "change_set": change.name, "ngspice": ngspice_version(),
               "code_version": CODE_VERSION, "cells": {}}
    prepared_cells = prepare(all_cells, change, models, build_dir)
    constraint_tables, pin_figures = side_figures(prepared_cells, change, build_dir, jobs, limits)
    for cell in all_cells:
        prepared = prepared_cells[cell.name]
        header, net, report = prepared.header, prepared.net, prepared.report
        figures = pin_figures[cell.name]
        view = CellView(cell.name, kit.cell_area_um2(cell.kit, cell.name), cell.pins, cell.pg_pins,
                        cell.groups, capacitance=figures["capacitance"], leakage=figures["leakage"],
                        input_power={p: {k: v for k, v in d.items() if k.endswith("_power")}
                                     for p, d in figures["input_power"].items()})

        # Add constraints and pulse widths
        cell_tables = constraint_tables[cell.name]
        for c in cell.constraints:
            key = (c["pin"], c["related_pin"], c["timing_type"])
            view.constraints.append(ConstraintGroup(c["pin"], c["related_pin"], c["timing_type"],
                                                    cell_tables[key + ("rise",)], cell_tables[key + ("fall",)]))
        for pulse in cell.pulse_widths:
            view.pulse_widths.append(PulseWidthGroup(pulse["pin"], cell_tables[("mpw", pulse["pin"], "rise")],
                                                     cell_tables[("mpw", pulse["pin"], "fall")]))

        # Characterise every arc
        missed = constraint_misses(cell_tables.get("errors", []))
        for setup in prepared.setups:
            arc = setup.arc
            tables, errors, points, slews, loads = characterise_arc(setup, header, build_dir, jobs, report)
            view.output_power.append((arc.pin, arc.related_pin, clock_to_q.energy_tables(
                points, slews, loads, figures["leakage"]["cell_leakage_power"], change.vdd)))
            missed += misses(arc.label, errors, limits)

            # Judge against the specification's bound
            report.between[-1]["worst"] = worst_by_kind(errors, limits["arc_error_pct"], limits["arc_error_ps"])
            view.timing.append(TimingGroup(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense,
                                           arc.when, tables))

        # Write the Liberty file
        provenance = [
            f"{cell.name} at {corner}: NLDM from escarp's own ngspice runs (change set {change.name}).",
            f"Generated by escarp.build (escarp {CODE_VERSION}, ngspice {ngspice_version()}); do not edit.",
            f"Netlist: {cell.netlist} (build/netlists/{net.name}).",
            f"Header thresholds, slew_derate_from_library and units as read from {header.source.name}.",
            f"leakage_power: op at gmin {figures['leakage']['gmin_s']:g} S; internal_power of inputs with the "
            f"other inputs at " + "; ".join(f"{p}: {d['when']}" for p, d in figures["input_power"].items()) + "."]
        lib = out_dir / f"{cell.name}.lib"
        if missed:
            lib.unlink(missing_ok=True)
            for m in missed:
                print(f"left out: {cell.name} {corner}: {m}")
        else:
            write_atomic(lib, write(view, header, corner, change.process, change.vdd, change.temp, provenance))
        summary["cells"][cell.name] = report.__dict__ | {"misses": missed, "written": not missed}

        # Build the CSM where asked
        if cell.csm != "none":
            summary["cells"][cell.name]["csm"] = csm_step(cell, prepared, root, change_file, build_dir,
                                                          out_dir, jobs)
    summary["wall_s"] = round(time.time() - t0, 1)
    write_atomic(out_dir / "summary.json", json.dumps(summary, indent=1, default=float) + "\n")
    return summary
