"""Constraint tables against fresh searches between their points"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

import liberty.parser
import numpy as np

from .. import cells, changes, kit, netlist
from ..build import models_path
from ..csm.bench import BenchError, corner_of
from ..jobs import BuildError
from ..jobspec import Setup
from ..limits import spec_limits
from ..measure import MeasureError, Thresholds
from ..ngspice import JobError
from ..table import Table
from . import between, constraints


def _strip(value) -> str:
    return str(value).strip().strip('"')


def read_tables(lib: Path, cell: cells.Cell) -> dict[tuple, tuple]:
    """Return the written constraint and pulse-width tables of a cell (s), keyed as between.Grid's
    keys: (index_1, index_2, values) of a setup or hold table, (index_1, None, values) of a pulse."""
    header = kit.read_header(lib)
    unit = header.time_unit_s
    text = kit._cell_text(lib, cell.name)
    try:
        group = liberty.parser.parse_liberty(text).get_group("cell", cell.name)
    except Exception as exc:  # liberty-parser raises assorted types
        raise BenchError(f"{lib}: liberty-parser failed on cell {cell.name}: {exc}") from exc
    out: dict[tuple, tuple] = {}
    for pin in group.get_groups("pin"):
        pin_name = _strip(pin.args[0])
        for timing in pin.get_groups("timing"):
            timing_type = _strip(timing["timing_type"])
            if timing_type not in ("setup_rising", "hold_rising", "min_pulse_width"):
                continue
            for kind, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                tables = timing.get_groups(kind)
                if len(tables) != 1:
                    raise BenchError(f"{lib}: {pin_name} {timing_type} has {len(tables)} {kind} groups")
                t = tables[0]
                index_1 = [float(x) * unit for x in t.get_array("index_1")[0]]
                values = np.array(t.get_array("values"), dtype=float) * unit
                if timing_type == "min_pulse_width":
                    if values.size != len(index_1):
                        raise BenchError(f"{lib}: {pin_name} {kind}: {values.size} values for "
                                         f"{len(index_1)} transitions")
                    out[("mpw", pin_name, edge)] = (index_1, None, [float(v) for v in values.reshape(-1)])
                else:
                    index_2 = [float(x) * unit for x in t.get_array("index_2")[0]]
                    table = Table(index_1, index_2, values)
                    out[(pin_name, _strip(timing["related_pin"]), timing_type, edge)] = (
                        index_1, index_2, table.values.tolist())
    return out


def grids_of(cell: cells.Cell, written: dict[tuple, tuple]) -> list[between.Grid]:
    """Return a grid for every table the cell file asks for, each search seeded from the written values."""
    grids: dict[tuple, between.Grid] = {}
    for s in constraints.searches(cell):
        key = ("mpw", s.pin, s.edge) if s.kind == "mpw" else (s.pin, s.related_pin, s.timing_type, s.edge)
        if key not in written:
            raise BenchError(f"{cell.name}: no {s.label} table in the written Liberty")
        related, constrained, values = written[key]
        grid = grids.setdefault(key, between.Grid(key, [], list(related), None if constrained is None
                                                  else list(constrained)))
        grid.searches.append(s)
        points = {}
        for n, key_point in enumerate(grid.grid_keys()):
            value = values[n] if grid.pulse else values[n // len(constrained)][n % len(constrained)]
            points[key_point] = {"value": value, "resolution": 0.0}
        grid.points.append(points)
        grid.centres.append({})
    return list(grids.values())


def build_seeds(summary: Path, cell_name: str, grids: list[between.Grid]) -> dict:
    """Return the build's own centre values and resolutions as seeds, matched to the grids' centres
    within 1e-6; a build without them gives none, and the searches then start from the tables."""
    if not summary.is_file():
        return {}
    try:
        cell = json.loads(summary.read_text())["cells"][cell_name]
        by_label = {c["label"]: c["centres"] for c in cell["constraints"]}
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise BenchError(f"{summary}: no constraint centres for {cell_name} ({exc})") from None
    seeds = {}
    for g in grids:
        per_search = []
        for s in g.searches:
            found = {}
            for related, constrained, value, resolution in by_label.get(s.label, []):
                for key in g.centre_keys():
                    if math.isclose(key[0], related, rel_tol=1e-6) and math.isclose(key[1], constrained, rel_tol=1e-6):
                        found[key] = (value, resolution)
            per_search.append(found)
        seeds[id(g)] = per_search
    return seeds


def run(root: Path, cell_name: str, build_dir: Path, change_file: Path, header_file: str | None,
        netlist_file: str | None, jobs: int | None) -> list[dict]:
    """Return the centre rows of every constraint and pulse-width table of the cell's written Liberty."""
    cell = cells.load(root / "cells" / f"{cell_name}.toml")
    if not cell.constraints and not cell.pulse_widths:
        raise BenchError(f"{cell.name}: the cell file asks for no constraint")
    change = corner_of(changes.load(change_file), os.environ)
    header = kit.header_for(cell.kit, change.process, change.vdd, change.temp)
    thr = Thresholds.from_header(header, change.vdd)
    limits = spec_limits(root)
    lib = build_dir / "out" / change.corner / f"{cell.name}.lib"
    if not lib.is_file():
        raise BenchError(f"no written Liberty {lib}")

    # Set up the searches as the build does
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    net = netlist_file or str((build_dir / "netlists" / f"{cell.name}.spice").resolve())
    base = Setup(cell, cell.arcs[0], ports, Path(net), models_path(), change.process, change.temp, change.vdd,
                 change.reltol, change.method, change.maxstep_ps * 1e-12, thr)
    pct = kit.violation_delay_degrade_pct(cell.kit, change.process, change.vdd, change.temp, cell.name)
    csetup = constraints.CSetup(base, cell.constraint_setup["output"],
                                float(cell.constraint_setup["load_ff"]) * 1e-15, pct,
                                header=header_file or "", netlist=net)

    # Search every centre once
    grids = grids_of(cell, read_tables(lib, cell))
    setups = {id(g): csetup for g in grids}
    seeds = build_seeds(build_dir / "out" / change.corner / "summary.json", cell.name, grids)
    refined = between.refine(grids, setups, build_dir, jobs, limits["arc_error_pct"],
                             limits["arc_error_ps"], rounds=0, suffix="bench", seeds=seeds)
    return [row for r in refined for row in r.errors]


def report(rows: list[dict]) -> str:
    worst = between.worst(rows)
    lines = [f"constraint_between = {worst['share']:.6g}",
             f"constraint_between_ps = {worst['worst'] * 1e12:.6g}"]
    by_table: dict[str, dict] = {}
    for r in rows:
        if r["table"] not in by_table or r["share"] > by_table[r["table"]]["share"]:
            by_table[r["table"]] = r
    for name, r in by_table.items():
        at = f"{r['related'] * 1e12:.4g} ps" + ("" if r["constrained"] is None
                                                 else f", {r['constrained'] * 1e12:.4g} ps")
        lines.append(f"* {name}: {r['share']:.3f} of the bound at {at}: table {r['interp'] * 1e12:.2f} ps, "
                     f"search {r['value'] * 1e12:.2f} ps (resolution {(r['value'] - r['low']) * 1e12:.2f} ps)")
    lines.append(f"* centres searched: {len(rows)}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m escarp.nldm.between_bench", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--root", type=Path, default=Path("."))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--change", type=Path, default=Path("changes/reference.toml"))
    ap.add_argument("-j", type=int, default=None, dest="jobs")
    args = ap.parse_args(argv)
    try:
        rows = run(args.root, args.cell, args.build, args.change, os.environ.get("SIGNOFF_HEADER"),
                   os.environ.get("SIGNOFF_NETLIST"), args.jobs)
    except (BenchError, BuildError, JobError, MeasureError, cells.CellError, changes.ChangeError,
            kit.KitError, ValueError) as exc:
        print(f"constraint bench: {exc}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
