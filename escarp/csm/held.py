"""Held data-side net in a CLK-to-Q transient"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import netlist
from ..cells import CellError
from ..folder import write_atomic
from ..jobs import run_all
from ..jobspec import Setup
from ..nldm import clock_to_q
from . import dc, training

# The shift is judged over two loads, because only a shift constant over both folds into tau.
LOADS_F = (training.LOAD_F, 50e-15)


def held_netlist(csm_file: Path, cell, out: Path) -> Path:
    """`.subckt <cell>` with the kit's ports, wrapping the CSM netlist with the held net driven from D."""
    if not cell.csm_held:
        raise CellError(f"{cell.name}: no csm_held")
    ports = netlist._block(Path(csm_file).read_text(encoding="utf-8").splitlines(keepends=True),
                           dc.csm_name(cell.name), csm_file)[1]
    outer = ports[:-2]
    data = [p["name"] for p in cell.pins if p["direction"] == "input" and p["name"] != cell.csm_clock]
    if len(data) != 1:
        raise CellError(f"{cell.name}: the held net follows one data pin, the cell has {data}")
    ground = next(p["name"] for p in cell.pg_pins if p["pg_type"] == "primary_ground")

    # Drive the held net from D, the master as F1 sees it, with no kick from the clock edge.
    text = (f"* {cell.name} with {cell.csm_held} driven from {data[0]}; written by escarp.csm.held\n"
            + Path(csm_file).read_text(encoding="utf-8")
            + f".subckt {cell.name} {' '.join(outer)}\n"
            f"Xfree {' '.join(outer)} x held {dc.csm_name(cell.name)}\n"
            f"Ehd hds {ground} {data[0]} {ground} 1\n"
            f"Rhd hds held {dc.RXS_OHM:g}\n"
            f".ends {cell.name}\n")
    if not out.exists() or out.read_text(encoding="utf-8") != text:
        write_atomic(out, text)
    return out


def shift(cell, setup: Setup, csm_file: Path, build_dir: Path, jobs) -> dict:
    """Free less held CLK-to-Q delay per edge over the training ramps and LOADS_F, and whether its
    spread fits one tau (the bound of escarp.csm.training.tau_fit)."""
    held_file = held_netlist(csm_file, cell, csm_file.with_name(f"{cell.name}.held.spice"))
    held_setup = dataclasses.replace(setup, netlist=Path("../../netlists") / held_file.name)

    # Run free and held cells
    specs, keys = [], []
    for s in training.SLEWS_S:
        for which, which_setup in (("free", setup), ("held", held_setup)):
            specs.append(clock_to_q.job(which_setup, f"csm{which}_{clock_to_q.slew_tag(s)}", s, list(LOADS_F)))
            keys.append((which, s))
    outs = run_all(specs, build_dir, jobs, label=f"{cell.short} held-net transients")
    got = {k: o.measures for k, o in zip(keys, outs)}

    # Fit one shift per edge
    out = {}
    for e, figure in (("rise", "cell_rise"), ("fall", "cell_fall")):
        free = [got[("free", s)][clock_to_q.point_id(i)][figure]
                for s in training.SLEWS_S for i in range(len(LOADS_F))]
        hold = [got[("held", s)][clock_to_q.point_id(i)][figure]
                for s in training.SLEWS_S for i in range(len(LOADS_F))]
        record = {"free_s": free, "held_s": hold}
        try:
            tau, spread = training.tau_fit(f"{cell.name} {e} held against free", free, hold)
            record.update(shift_s=tau, **spread, fits=True)
        except training.TauError as exc:
            record.update(fits=False, error=str(exc))
        out[e] = record
    return out
