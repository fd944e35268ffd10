"""Corner report"""
from __future__ import annotations

import csv
import json
import re
import statistics
from pathlib import Path

# Cost target per cell
TARGET_TRANSIENTS = 300
TARGET_CPU_MIN = 5.0

# Escape a `when`'s OR bar
BAR = r"\|"


class ReportError(Exception):
    pass


def kit_median_by_cell(csv_path: Path) -> dict[str, tuple[float, int]]:
    """Return {cell: (median of |own - kit| / kit in %, entries)} from signoff's reference CSV."""
    if not Path(csv_path).is_file():
        raise ReportError(f"no signoff reference CSV at {csv_path} (run signoff first)")
    errors: dict[str, list[float]] = {}
    with open(csv_path, newline="") as f:
        for n, row in enumerate(csv.DictReader(f), start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                cell = row["cell"]
            except (KeyError, TypeError, ValueError) as exc:
                raise ReportError(f"{csv_path}:{n}: unreadable row {row!r}") from exc
            if kit == 0:
                raise ReportError(f"{csv_path}:{n}: kit value 0")
            errors.setdefault(cell, []).append(abs(own - kit) / abs(kit) * 100.0)
    if not errors:
        raise ReportError(f"{csv_path}: no entries")
    return {c: (statistics.median(v), len(v)) for c, v in sorted(errors.items())}


_CI = re.compile(r"^ci: make test exited (\d+) after (\d+) s on (\d+) cores$", re.M)


def ci_wall(log: Path) -> tuple[int, int, int]:
    """Return (exit status, wall s, cores) from the last line that .ci/run prints."""
    m = list(_CI.finditer(Path(log).read_text()))
    if not m:
        raise ReportError(f"{log}: no line `ci: make test exited N after S s on C cores`")
    return tuple(int(x) for x in m[-1].groups())


def _need(cell: dict, name: str, key: str):
    """Return a section of one cell's summary; raise ReportError naming the cell if it is missing."""
    if key not in cell:
        raise ReportError(f"summary.json: cell {name} has no `{key}` section")
    return cell[key]


def _fit_row(cell: str, edge: str, table: str, r: dict) -> str:
    return (f"| {cell} | {edge} | {table} | {r['knots'][0]} x {r['knots'][1]} | "
            f"{r['solver']} ({r['solver_iterations']}) | {r['fit_cpu_s']:.1f} | "
            f"{r['max_abs_residual_a']:.3g} ({100 * r['residual_share']:.3f} %) | "
            f"{r['max_abs_residual_outside_band_a']:.3g} / {r['max_abs_residual_in_band_a']:.3g} | "
            f"{r['band_boxes']} ({r['monotone_rows_lifted']}) | {r['table_reversals']} "
            f"({r['worst_table_reversal_a']:.3g}) | {r['zeros']} ({r['zeros_held_on_rail']}) |")


def csm_section(summary: dict) -> list[str]:
    """Return the lines on the tables, fits and playback of the cells whose file asks for a CSM."""
    cells = {n: c["csm"] for n, c in summary["cells"].items() if "csm" in c}
    if not cells:
        return []

    # Add the tables
    out = ["", "## CLK-to-Q CSM: tables and fits", "",
           "| cell | table | points | rows added | held net (V after the edge) | DC CPU s (all tables) |",
           "|---|---|---|---|---|---|"]
    for name, c in cells.items():
        if "tables" not in c:
            out.append(f"| {name} | not built: {c.get('error', 'no tables')} | | | | |")
            continue
        t = c["tables"]
        held = t.get("held") or {}
        held_text = (f"{held.get('net')} ({', '.join(f'{e} {v:.3f}' for e, v in held.get('level_v', {}).items())})"
                     if held else "none")
        for table, n in t["points"].items():
            edge = table.split("_")[-1]
            added = t["added_rows"].get(edge, "") if table.startswith("f1") else ""
            out.append(f"| {name} | {table} | {n} | {added} | {held_text} | {t['dc_cpu_s']:.1f} |")
        stages = c.get("stages")
        for k, r in enumerate(stages["stages"] if stages else []):
            out.append(f"| {name} | f0_{k}: {r['node']} from {r['input']} | {r['points']} | | none | "
                       f"{stages['dc_cpu_s']:.1f} (stages job) |")

    # Add the fits
    out += ["", "| cell | edge | table | knots | solver (iterations) | fit CPU s | worst residual A (share) | "
            "outside / inside band A | band boxes (rows lifted) | table reversals (worst A) | zeros (held on rail) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, c in cells.items():
        for edge, f in c.get("fits", {}).items():
            if "error" in f:
                out.append(f"| {name} | {edge} | | | failed: {f['error']} | | | | | | |")
                continue
            for table in ("f1", "f2"):
                out.append(_fit_row(name, edge, table.upper(), f[table]))
    for name, c in cells.items():
        for k, r in enumerate((c.get("stages") or {}).get("stages", [])):
            if "error" in r:
                out.append(f"| {name} | both | F0_{k} | | failed: {r['error']} | | | | | | |")
                continue
            out.append(_fit_row(name, "both", f"F0_{k} ({r['node']})", r["fit"]))

    # Add the held-net shift
    shifts = {n: c["held_shift"] for n, c in cells.items() if c.get("held_shift")}
    if shifts:
        out += ["", "CLK-to-Q delay of the free cell less that of the cell with its held net driven from its data pin, "
                "over the training ramps and two loads: one tau must absorb it.", "",
                "| cell | edge | shift ps | spread ps | bound ps | one tau fits |", "|---|---|---|---|---|---|"]
        for n, sh in shifts.items():
            for e, r in sh.items():
                if r["fits"]:
                    out.append(f"| {n} | {e} | {r['shift_s'] * 1e12:.2f} | {r['spread_s'] * 1e12:.2f} | "
                               f"{r['bound_s'] * 1e12:.2f} | yes |")
                else:
                    out.append(f"| {n} | {e} | | | | no: {r['error']} |")

    # Add the playback
    for name, c in cells.items():
        p = c.get("playback")
        if not p:
            continue
        verdict = "written" if c["written"] else "left out of the written library"
        cmatrix = c.get("cmatrix")
        cmatrix_text = ([f"Capacitance matrix: "
                         f"{', '.join(f'{e} {n} points a grid' for e, n in cmatrix['points'].items())}, "
                         f"two grids an edge, {cmatrix['cpu_s']:.0f} CPU s.", ""] if cmatrix else [])
        out += ["", f"### {name}: playback against the transistor netlist ({verdict})", ""] + cmatrix_text + [
                f"Worst share of max(5 %, 2 ps): {p['worst_share']:.2f}, {p['worst_case']} "
                f"({p['worst_err_ps']:+.2f} ps, {p['worst_pct']:+.1f} %).", "",
                f"CPU s over every case: transistors {p['cpu_transistor_s']:.0f}, playback "
                f"{p['cpu_playback_s']:.0f}, so the playback takes {speed_ratio(p):.2f} times the transistors' CPU.",
                "", "| case kind, load, figure | worst share |", "|---|---|"]
        out += [f"| {k} | {v:.2f} |" for k, v in p["by_kind"].items()]

        # Add the invariants
        figures = p.get("invariants")
        if figures:
            out += ["", "Invariants of the written F1 and F2 (escarp.csm.transfer), worst over both edges:", "",
                    "| check | worst | limit |", "|---|---|---|"]
            out += [f"| {INVARIANT_ROWS[k][0]} | {v:.4g} {INVARIANT_ROWS[k][1]} | {INVARIANT_ROWS[k][2]} |"
                    for k, v in figures.items()]

        # Add the cross-checks
        checks = p.get("cross_checks")
        if checks:
            load_ff = next(iter(checks.values()))["load_f"] * 1e15
            out += ["", f"Cross-checks of the written output stage (escarp.csm.crosscheck), x at full drive, "
                        f"into the heaviest case load of {load_ff:.4g} fF:", "",
                    "| output edge | R_eq ohm | 0.75 VDD / I_DSAT ohm | 0.69 R_eq C_L ps | played-back t_p ps |",
                    "|---|---|---|---|---|"]
            out += [f"| {e} | {c['r_eq_ohm']:.0f} | {c['r_hand_ohm']:.0f} | {c['tp_hand_s'] * 1e12:.1f} | "
                    f"{c['tp_played_s'] * 1e12:.1f} |" for e, c in checks.items()]
    return out


INVARIANT_ROWS = {
    "csm_monotone": ("step against the sense, outside recorded bands", "of the solve floor", "1"),
    "csm_zero_contour_mv": ("zero contour to the netlist's DC transfer, input-referred", "mV", "1 mV"),
    "csm_equilibrium": ("current at the transistor-level equilibria", "of the solve floor", "1"),
    "csm_latch_missing": ("latch equilibria not found", "", "0"),
}


def speed_ratio(playback: dict) -> float:
    """Playback CPU over transistor CPU for the same cases."""
    if not playback["cpu_transistor_s"] > 0:
        raise ValueError("no transistor CPU time to compare the playback with")
    return playback["cpu_playback_s"] / playback["cpu_transistor_s"]


def render(summary: dict, medians: dict, run_name: str, signoff_line: str,
           ci: tuple[int, int, int] | None, ci_run: str | None) -> str:
    corner = summary["corner"]

    # Add the cost per cell
    out = [f"# {corner}: NLDM Liberty of the first-release cells",
           "",
           f"Generated by `escarp report` (escarp/report.py) from {run_name}; regenerate it rather than edit it.",
           f"Change set `{summary['change_set']}`, ngspice {summary['ngspice']}, escarp {summary['code_version']}; "
           f"the build that wrote the summary took {summary['wall_s']} s wall, running "
           f"{sum(c['transients'] for c in summary['cells'].values())} transients (the rest came from its cache).",
           "",
           "## Cost per cell and corner (every job of the cell: run in this build, or its cached run's own figure)",
           "",
           "| cell | transients | CPU s | CPU min | jobs | of them cache hits in this build | grid (slews x loads) | against the target (<= 300 transients, <= 5 CPU-min) |",
           "|---|---|---|---|---|---|---|---|"]
    for name, c in summary["cells"].items():
        cpu_min = c["cost_cpu_s"] / 60.0
        verdict = ("within" if c["cost_transients"] <= TARGET_TRANSIENTS and cpu_min <= TARGET_CPU_MIN
                   else "over")
        out.append(f"| {name} | {c['cost_transients']} | {c['cost_cpu_s']:.0f} | {cpu_min:.1f} | {c['jobs']} | "
                   f"{c['hits']} | {c['slews']} x {c['loads']} | {verdict} |")

    # Add the cost by part
    out += ["", "## Cost by part (transients / CPU s)", "",
            "| cell | CLK->Q tables | constraints and pulse widths | pins and power | all |",
            "|---|---|---|---|---|"]
    for name, c in summary["cells"].items():
        constraints, pins = _need(c, name, "constraints"), _need(c, name, "pins")
        constraint_transients = sum(x["transients"] for x in constraints)
        constraint_cpu = sum(x["cpu_s"] for x in constraints)
        pin_transients, pin_cpu = _need(pins, name, "transients"), _need(pins, name, "cpu_s")
        out.append(f"| {name} | {c['cost_transients'] - constraint_transients - pin_transients} / "
                   f"{c['cost_cpu_s'] - constraint_cpu - pin_cpu:.0f} | "
                   f"{constraint_transients} / {constraint_cpu:.0f} | {pin_transients} / {pin_cpu:.0f} | "
                   f"{c['cost_transients']} / {c['cost_cpu_s']:.0f} |")

    # Add the constraint searches
    out += ["", "## Constraint searches (value at the fastest and slowest transitions; worst resolution reached)", "",
            "| cell | search | criterion | push-out % | grid | transients | CPU s | values ps (first .. last) | worst resolution ps |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name, c in summary["cells"].items():
        for x in _need(c, name, "constraints"):
            vals = list(x["values_ps"].values())
            out.append(f"| {name} | {x['label']} | {x['criterion']} | {x['degrade_pct']:g} | {x['grid']} | "
                       f"{x['transients']} | {x['cpu_s']:.0f} | {vals[0]:.1f} .. {vals[-1]:.1f} | "
                       f"{x['worst_resolution_ps']:.2f} |")

    # Add the constraint tables between their points
    out += ["", "## Constraint tables between points (own check: the search at every interval's geometric centre "
            "against the bilinear table there, the worse end of its bracket)", "",
            "| cell | table | worst share of max(5%, 2 ps) | table ps | search ps | at related ps | at constrained ps "
            "| points added (related / constrained ps) | related axis ps | constrained axis ps |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, c in summary["cells"].items():
        for b in _need(c, name, "constraint_between"):
            added = "; ".join(f"round {r['round']}: {r['related_ps']} / {r['constrained_ps']}" for r in b["rounds"])
            at = "" if b["constrained_ps"] is None else f"{b['constrained_ps']:.4g}"
            axis = "" if b["constrained_axis_ps"] is None else ", ".join(f"{x:.4g}" for x in b["constrained_axis_ps"])
            out.append(f"| {name} | {b['table']} | {b['share']:.2f} | {b['value_ps'] + b['err_ps']:.2f} | "
                       f"{b['value_ps']:.2f} | {b['related_ps']:.4g} | {at} | {added or 'none'} | "
                       f"{', '.join(f'{x:.4g}' for x in b['related_axis_ps'])} | {axis} |")

    # Add pin capacitance and leakage
    out += ["", "## Pin capacitance and leakage", ""]
    states = []
    for name, c in summary["cells"].items():
        pins = _need(c, name, "pins")
        caps = ", ".join(f"{p} {v['rise_capacitance']:.3f}/{v['fall_capacitance']:.3f} fF (rise/fall)"
                         for p, v in pins["capacitance_ff"].items())
        out.append(f"- {name}: {caps}; cell_leakage_power {pins['cell_leakage_power_pw']:.2f} pW (op, gmin "
                   f"{pins['gmin_s']:g} S)")
        for when, pw in pins["leakage_pw"].items():
            states.append(f"| {name} | {when.replace('|', BAR)} | {pw:.2f} |")

    # Add leakage by state
    out += ["", "| cell | when | leakage pW |", "|---|---|---|"] + states

    # Add the between-point errors
    out += ["", "## Between-point error (own check: bilinear interpolation at every grid cell's centre against ngspice there)",
            "",
            "| cell | arc | table | worst share of max(5%, 2 ps) | error ps | error % | at slew ps | at load fF |",
            "|---|---|---|---|---|---|---|---|"]
    for name, c in summary["cells"].items():
        for b in c["between"]:
            for kind, w in b["worst"].items():
                out.append(f"| {name} | {b['arc']} | {kind} | {w['share']:.2f} | {w['err_ps']:+.2f} | "
                           f"{w['pct']:+.2f} | {w['slew_ps']:.4g} | {w['load_ff']:.4g} |")
        for r in c["refine"]:
            out.append(f"| {name} | refinement round {r['round']} | {r['failing']} centres over half the bound | "
                       f"added slews {r['rows_ps']} ps | added loads {r['cols_ff']} fF | | | |")

    # Add medians, CSM, signoff, CI
    out += ["", "## Kit median (signoff `reference`: delays and slews against the kit's tables of tt_025C_1v80)", "",
            "| cell | median error % | entries |", "|---|---|---|"]
    for cell, (median, n) in medians.items():
        out.append(f"| {cell} | {median:.2f} | {n} |")
    out += csm_section(summary)
    out += ["", f"signoff: `{signoff_line}`"]
    if ci:
        status, wall, cores = ci
        out += ["", "## CI", "",
                f"`.ci/run` on a clean clone ({ci_run}): exit {status}, {wall} s wall on {cores} cores."]

    # List what was left out
    left = [m for c in summary["cells"].values() for m in c["misses"]]
    out += ["", "## Left out", ""] + ([f"- {m}" for m in left] if left else ["Liberty: none, every cell met max(5%, 2 ps) between points."])
    for name, c in summary["cells"].items():
        csm = c.get("csm", {})
        if csm.get("kind") == "model" and not csm.get("written"):
            why = (f"playback {csm['playback']['worst_case']} at {csm['playback']['worst_share']:.2f} of the bound"
                   if "playback" in csm else csm.get("error", "not written"))
            out.append(f"- {name}: the CLK-to-Q CSM ({why})")
    return "\n".join(out) + "\n"


def write(build_dir: Path, corner: str, out: Path, run_name: str, ci_log: Path | None, ci_run: str | None) -> Path:
    summary_path = build_dir / "out" / corner / "summary.json"
    try:
        summary = json.loads(summary_path.read_text())
    except (FileNotFoundError, json.JSONDecodeError) as exc:
        raise ReportError(f"{summary_path}: {exc}") from exc
    signoff_dir = build_dir / "signoff" / "escarp"
    medians = kit_median_by_cell(signoff_dir / "models" / f"reference.{corner}.csv")
    try:
        signoff_report = json.loads((signoff_dir / "report.json").read_text())
        line = f"{signoff_report['verdict']}; kit_median_error_{corner}_extracted_pct = " \
               f"{signoff_report['figures'][f'kit_median_error_{corner}_extracted_pct']:.4g}"
    except (FileNotFoundError, KeyError, json.JSONDecodeError) as exc:
        raise ReportError(f"{signoff_dir / 'report.json'}: no verdict or kit median ({exc!r})") from exc
    ci = ci_wall(ci_log) if ci_log else None
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        text = render(summary, medians, run_name, line, ci, ci_run)
    except KeyError as exc:
        raise ReportError(f"{summary_path}: no {exc} entry") from exc
    out.write_text(text)
    return out
