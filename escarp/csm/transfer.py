"""CSM invariants bench"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from .. import build, cells, changes, decks, kit, netlist
from ..jobspec import Setup
from ..measure import MeasureError, read_wrdata
from ..ngspice import JobError, run as ngspice_run
from . import bench, charge, dc, invariants, playback

STEP_V = 0.005               # transfer sweep step, a fifth of the tables' 25 mV
MIN_GAIN = 1.0               # |dVout/dVin| of the transfer points the zero contour is judged on
TABLES = ("f1", "f2")


class TransferError(ValueError):
    pass


def held_levels(summary_path: Path, cell: str) -> dict[str, float] | None:
    """The held net's level per output edge, as the build's tables job found it; None without a held net."""
    try:
        summary = json.loads(Path(summary_path).read_text(encoding="utf-8"))
        held = summary["cells"][cell]["csm"]["tables"]["held"]
    except FileNotFoundError:
        raise TransferError(f"{summary_path}: build summary missing") from None
    except (ValueError, KeyError, TypeError) as exc:
        raise TransferError(f"{summary_path}: no CSM tables of {cell} ({exc!r})") from None
    if held is None:
        return None
    return {edge: float(v) for edge, v in held["level_v"].items()}


def subckt_file(path: Path, cell: str, depth: int = 4) -> Path:
    """The file that holds `.subckt <cell>`: path itself, or one it reaches through `.include` lines
    (signoff's netlist is a file of includes)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise TransferError(f"{path}: netlist missing") from None
    lines = [ln.split() for ln in text.splitlines()]
    if any(len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell for w in lines):
        return path
    if depth > 0:
        for w in lines:
            if len(w) == 2 and w[0].lower() in (".include", ".inc"):
                target = Path(w[1].strip("\"'"))
                target = target if target.is_absolute() else path.parent / target
                try:
                    return subckt_file(target, cell, depth - 1)
                except TransferError:
                    continue
    raise TransferError(f"{path}: no .subckt {cell}, nor in a file it includes")


def plan(cell: cells.Cell, model: playback.CsmModel, held: dict | None, step: float = STEP_V) -> list[dict]:
    """One sweep a table and edge: F1 with the clock swept and x free, F2 with x swept and the output free."""
    arc = dc.csm_arc(cell)
    if bool(cell.csm_held) != (held is not None):
        raise TransferError(f"{cell.name}: csm_held {cell.csm_held!r} but held levels {held!r}")
    sweeps = []
    for edge in playback.EDGES:
        if edge not in model.edges:
            continue
        side = getattr(arc, edge)
        levels = charge.levels(side.related_edge, edge, model.vdd)
        for table in TABLES:
            tag = f"{table}{edge[0]}"
            swept, read = ("clk", "x") if table == "f1" else ("x", "out")
            sweeps.append({"edge": edge, "table": table, "tag": tag, "state": dict(side.state),
                           "swept": swept, "read": read, "clk_v": levels.clk[1],
                           "held_v": held[edge] if held else None, "step": step})
    return sweeps


def circuit(cell: cells.Cell, ports: list[str], vdd: float, sweeps: list[dict]) -> tuple[str, str]:
    """Instance and source lines of every sweep, and the analyses."""
    arc = dc.csm_arc(cell)
    setup = Setup(cell, arc, tuple(ports), Path(), Path(), "", 0.0, vdd, 0.0, "", 0.0, None)
    lines, blocks = dc._grounds(setup), []
    for sw in sweeps:
        tag = sw["tag"]
        connections, sources = dc._port_nodes(setup, arc, tag, sw["state"])

        # Place the instance with its held net
        if sw["held_v"] is not None:
            connections.append(f"hd_{tag}")
            sources.append(f"Vhd_{tag} hd_{tag} 0 dc {sw['held_v']:.12g}")
        lines += [f"X{tag} {' '.join(connections)} {dc.csm_name(cell.name)}"] + sources

        # Force the swept node, the clock at its level after the edge for F2
        swept = charge.node(sw["swept"], tag)
        lines.append(f"Vsw_{tag} {swept} 0 dc 0")
        if sw["swept"] != "clk":
            lines.append(f"Vclk_{tag} {charge.node('clk', tag)} 0 dc {sw['clk_v']:g}")

        # Sweep it
        columns = [f"v({swept})", f"v({charge.node(sw['read'], tag)})"]
        lo, hi = -0.2, vdd + 0.2
        blocks.append(decks.render(
            "csm_dc", what=f"{sw['table']} {sw['edge']}: {sw['swept']} swept, {sw['read']} free",
            saves=" ".join(columns), inner=f"Vsw_{tag}", lo=f"{lo:.12g}", hi=f"{hi:.12g}",
            step=f"{sw['step']:.12g}", outer="", first=columns[0], id=tag, columns=" ".join(columns), after=""))
    return "\n".join(lines), "\n".join(b.rstrip() for b in blocks)


def points_of(run_dir: Path, sweeps: list[dict], vdd: float) -> dict[tuple[str, str], list[tuple[float, float]]]:
    """(swept, read) voltages of each sweep, keyed by (edge, table)."""
    out = {}
    for sw in sweeps:
        tag = sw["tag"]
        n = int(round((vdd + 0.4) / sw["step"])) + 1
        columns = [f"v({charge.node(sw['swept'], tag)})", f"v({charge.node(sw['read'], tag)})"]
        data = read_wrdata(run_dir / f"{tag}.dat", columns, rows=n)
        out[(sw["edge"], sw["table"])] = list(zip(data[columns[0]].tolist(), data[columns[1]].tolist()))
    return out


def steep_points(points: list[tuple[float, float]], vdd: float, min_gain: float = None) -> list[tuple[float, float]]:
    """The transfer points between the rails where |dVout/dVin| reaches min_gain: an input-referred
    offset means nothing where the output hardly moves with the input."""
    min_gain = MIN_GAIN if min_gain is None else min_gain
    vin = np.array([a for a, _ in points], dtype=float)
    vout = np.array([b for _, b in points], dtype=float)
    if vin.size < 3 or np.any(np.diff(vin) <= 0):
        raise TransferError("a transfer sweep needs three or more points of rising input")
    gain = np.abs(np.gradient(vout, vin))
    keep = (gain >= min_gain) & (vin >= 0) & (vin <= vdd) & (vout >= 0) & (vout <= vdd)
    return [(float(a), float(b)) for a, b in zip(vin[keep], vout[keep])]


def judge(json_path: Path, points: dict) -> list[dict]:
    """The model's checks, with the zero contour taken against the steep fresh DC transfer points."""
    steep = {}
    for key, pts in points.items():
        steep[key] = steep_points(pts, playback.load_model(json_path).vdd)
        if not steep[key]:
            raise TransferError(f"{key[0]} {key[1]}: no transfer point between the rails with a gain of "
                                f"{MIN_GAIN:g} or more")
    return invariants.model_checks(json_path, steep)


def run(root: Path, cell_name: str, build_dir: Path, change_file: Path, header_file: str | None,
        netlist_file: str | None, work: Path, held: dict | None = None) -> list[dict]:
    """Sweep the transfer curves on the netlist, then judge the written model of the corner; the held
    net's levels come from the build's summary unless given."""
    cell = cells.load(root / "cells" / f"{cell_name}.toml")
    change = bench.corner_of(changes.load(change_file), os.environ)
    out_dir = build_dir / "out" / change.corner
    json_path = out_dir / f"{cell.name}.csm.json"
    model = playback.load_model(json_path)
    if held is None and cell.csm_held:
        held = held_levels(out_dir / "summary.json", cell.name)

    # Bring x and the held net out of the netlist
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    source = Path(netlist_file) if netlist_file else build_dir / "netlists" / f"{cell.name}.spice"
    source = subckt_file(source, cell.name)
    csm_net = dc.csm_netlist(source, cell.name, cell.x, out=work / f"{cell.name}.csm.spice", held=cell.csm_held)

    # Write and run the deck
    if header_file:
        head = f".include {header_file}"
    else:
        head = f".lib {build.models_path()} {change.process}\n.temp {change.temp:g}"
    sweeps = plan(cell, model, held)
    lines, analyses = circuit(cell, netlist.kit_ports(cell.kit, cell.name), model.vdd, sweeps)
    deck = decks.render("csm_transfer", cell=cell.name, head=head, netlist=f"../{csm_net.name}",
                        options=decks.option_line(change.reltol, change.method), circuit=lines, analyses=analyses)
    n = int(round((model.vdd + 0.4) / STEP_V)) + 1
    ngspice_run(deck, work / "run", {sw["tag"]: n for sw in sweeps})
    return judge(json_path, points_of(work / "run", sweeps, model.vdd))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m escarp.csm.transfer",
                                 description="Judge a written CSM against the netlist's DC transfer")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--root", type=Path, default=Path("."))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--change", type=Path, default=Path("changes/reference.toml"))
    args = ap.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or args.build / "csm_transfer" / args.cell)
    try:
        rows = run(args.root, args.cell, args.build, args.change, os.environ.get("SIGNOFF_HEADER"),
                   os.environ.get("SIGNOFF_NETLIST"), work)
    except (TransferError, bench.BenchError, JobError, MeasureError, playback.CsmError, invariants.ExprError, ValueError,
            cells.CellError, changes.ChangeError, kit.KitError, netlist.NetlistError) as exc:
        print(f"csm transfer: {exc}", file=sys.stderr)
        return 1
    print(invariants.report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
