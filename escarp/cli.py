"""Command line"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import build, cells, changes, folder, pending, report
from .cells import CellError
from .changes import ChangeError
from .jobs import BuildError
from .kit import KitError
from .measure import MeasureError
from .netlist import NetlistError
from .ngspice import JobError

ERRORS = (BuildError, CellError, ChangeError, JobError, KitError, MeasureError, NetlistError)
WRITERS = ("build", "netlists", "cases", "csm")      # commands that lock the build folder


def _common(p: argparse.ArgumentParser) -> None:
    p.add_argument("--root", type=Path, default=Path("."), help="project root (cells/, changes/, signoff/)")
    p.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    p.add_argument("--change", type=Path, default=Path("changes/reference.toml"), help="change set")
    p.add_argument("--cells", nargs="*", default=None, help="cell names (default: every cells/*.toml)")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice jobs (default: cores, memory)")


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        print(f"escarp: -j {args.jobs}: the number of parallel jobs must be 1 or more", file=sys.stderr)
        return 1
    # Lock the folder for writers
    try:
        if args.cmd not in WRITERS:
            return _command(args)
        with folder.locked(args.build):
            return _command(args)
    except folder.FolderError as exc:
        print(f"escarp: {exc}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("escarp: stopped by SIGINT; finished jobs are cached", file=sys.stderr)
        return 130


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="escarp", description="NLDM Liberty and the CLK-to-Q current-source model of sky130_fd_sc_hd "
                                   "sequential cells, characterised in ngspice")
    commands = parser.add_subparsers(dest="cmd", required=True)
    _common(commands.add_parser("build", help="netlists, NLDM tables and Liberty of the cells at one change set"))
    _common(commands.add_parser("netlists", help="only the netlist step"))
    pending_parser = commands.add_parser("pending",
                                         help="print signoff/pending; exit 1 if an accuracy gate stands on it")
    pending_parser.add_argument("path", type=Path, nargs="?", default=Path("signoff/pending"))
    pending_parser.add_argument("--root", type=Path, default=None,
                                help="project root whose tests/ strict xfails must each stand on the list")
    report_parser = commands.add_parser("report",
                                        help="write reports/<corner>.md from a build, signoff's output and a CI log")
    report_parser.add_argument("--build", type=Path, default=Path("build"))
    report_parser.add_argument("--corner", default="tt_027C_1v80")
    report_parser.add_argument("--run", required=True, help="the run that made the figures, named in the report")
    report_parser.add_argument("--ci-log", type=Path, default=None, help="output of .ci/run on a clean clone")
    report_parser.add_argument("--ci-run", default=None, help="that CI run, named in the report")
    report_parser.add_argument("--out", type=Path, default=None)
    cases_parser = commands.add_parser("cases", help="render tests/cases/wave_*.toml as PWL at the change set's corner")
    cases_parser.add_argument("--root", type=Path, default=Path("."), help="project root (tests/cases/)")
    cases_parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (clkbuf_4 run, cache)")
    cases_parser.add_argument("--change", type=Path, default=Path("changes/reference.toml"), help="change set")
    _common(commands.add_parser("csm", help="the CLK-to-Q CSM of the cells: tables, fits, tau, .csm.json and .csm.sp"))
    playback_parser = commands.add_parser("playback", help="write <cell>.csm.sp again from its <cell>.csm.json")
    playback_parser.add_argument("model", type=Path)
    medians_parser = commands.add_parser("medians", help="print the kit median per cell from signoff's reference CSV")
    medians_parser.add_argument("--build", type=Path, default=Path("build"))
    medians_parser.add_argument("--corner", default="tt_027C_1v80")
    return parser


def _command(args) -> int:
    # Render the unseen waveforms
    if args.cmd == "cases":
        from . import waveforms
        try:
            change = changes.load(args.change)
            cases_dir = args.root / "tests" / "cases"
            written = waveforms.write_cases(waveforms.load_all(cases_dir), change, cases_dir, args.build)
        except ERRORS + (waveforms.WaveformError,) as exc:
            print(f"escarp: {exc}", file=sys.stderr)
            return 1
        print(f"corner {change.corner}, {change.vdd:.2f} V: {len(written)} cases in {cases_dir / change.corner}")
        for c in written:
            print(f"{c.name:40} {c.sha256}  {c.points:5d} points")
        return 0

    # Build the CSM alone
    if args.cmd == "csm":
        try:
            change = changes.load(args.change)
            csm_cells = [c for c in cells.load_all(args.root / "cells", args.cells) if c.csm != "none"]
            prepared_cells = build.prepare(csm_cells, change, build.models_path(), args.build)
            out_dir = args.build / "out" / change.corner
            out_dir.mkdir(parents=True, exist_ok=True)
            for cell in csm_cells:
                got = build.csm_step(cell, prepared_cells[cell.name], args.root, args.change, args.build, out_dir,
                                     args.jobs)
                print(f"{cell.name}: {json.dumps(got, default=float)}")
        except ERRORS as exc:
            print(f"escarp: {exc}", file=sys.stderr)
            return 1
        return 0

    # Rewrite a playback subcircuit
    if args.cmd == "playback":
        from .csm import model as csm_model, playback as csm_playback
        try:
            print(csm_model.rewrite_playback(args.model))
        except csm_playback.CsmError as exc:
            print(f"escarp: {exc}", file=sys.stderr)
            return 1
        return 0

    # Print the kit medians
    if args.cmd == "medians":
        try:
            medians = report.kit_median_by_cell(
                args.build / "signoff" / "escarp" / "models" / f"reference.{args.corner}.csv")
        except report.ReportError as exc:
            print(f"escarp: {exc}", file=sys.stderr)
            return 1
        for cell, (m, n) in medians.items():
            print(f"kit median {args.corner} {cell}: {m:.2f}% over {n} entries")
        return 0

    # Write the report
    if args.cmd == "report":
        try:
            path = report.write(args.build, args.corner, args.out or Path("reports") / f"{args.corner}.md",
                                args.run, args.ci_log, args.ci_run)
        except report.ReportError as exc:
            print(f"escarp: {exc}", file=sys.stderr)
            return 1
        print(path)
        return 0

    # Check the pending list
    if args.cmd == "pending":
        try:
            text, ok = pending.report(args.path, args.root)
        except pending.PendingError as exc:
            print(f"escarp: {exc}", file=sys.stderr)
            return 1
        print(text)
        return 0 if ok else 1

    # Run the netlists or build
    try:
        if args.cmd == "netlists":
            for cell in cells.load_all(args.root / "cells", args.cells):
                print(build.make_netlist(cell, args.build))
            return 0
        summary = build.run(args.root, args.change, args.cells, args.build, args.jobs)
    except ERRORS as exc:
        print(f"escarp: {exc}", file=sys.stderr)
        return 1

    # Print the build summary
    corner = summary["corner"]
    print(f"corner {corner}, change set {summary['change_set']}, {summary['ngspice']}, wall {summary['wall_s']} s")
    print(f"{'cell':28} {'transients':>10} {'cpu_s':>8} {'jobs':>5} {'hits':>5} {'grid':>6}  written")
    left_out = 0
    for name, c in summary["cells"].items():
        print(f"{name:28} {c['transients']:>10} {c['cpu_s']:>8.1f} {c['jobs']:>5} {c['hits']:>5} "
              f"{c['slews']}x{c['loads']:<4}  {'yes' if c['written'] else 'no: left out'}")
        left_out += not c["written"]
        for b in c["between"]:
            for kind, w in b["worst"].items():
                print(f"  between points {b['arc']} {kind}: worst {w['share']:.2f} of the bound, {w['err_ps']:+.2f} ps ({w['pct']:+.2f}%)"
                      f" at slew {w['slew_ps']:.4g} ps, load {w['load_ff']:.4g} fF")
        for b in c.get("constraint_between", []):
            at = f"{b['related_ps']:.4g} ps" + ("" if b["constrained_ps"] is None else f", {b['constrained_ps']:.4g} ps")
            grid = str(len(b["related_axis_ps"])) + ("" if b["constrained_axis_ps"] is None
                                                     else f"x{len(b['constrained_axis_ps'])}")
            print(f"  between points {b['table']}: worst {b['share']:.2f} of the bound, {b['err_ps']:+.2f} ps at {at}"
                  f" (grid {grid})")
    if left_out:
        print(f"{left_out} cell(s) left out of the written library (see `left out:` above)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
