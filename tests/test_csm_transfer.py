"""CSM invariants bench tests"""
from __future__ import annotations

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from escarp import decks, netlist
from escarp.cells import load
from escarp.csm import dc, transfer
from escarp.ngspice import run as ngspice_run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
HELD_STANDIN = CASES / "csm_standin_held_dfxtp_1.spice"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
VDD = 1.8

# Match the constants of tests/cases/csm_standin_held_dfxtp_1.spice
G1, K1, G2, K2 = 1e-4, 1e-5, 2e-4, -3e-5


def x_of_clock(vclk: float, d: int) -> float:
    """F1 = 0: Vx = G1 (VDD - Vclk) / (G1 - K1 Vclk) with the held net high, G1 Vclk / (G1 - K1 Vclk) low"""
    return G1 * ((VDD - vclk) if d else vclk) / (G1 - K1 * vclk)


def q_of_x(vx: float) -> float:
    """F2 = 0: Vq = G2 (VDD - Vx) / (G2 - K2 Vx)"""
    return G2 * (VDD - vx) / (G2 - K2 * vx)


# Pick the steep points

def test_steep_points_keep_a_gain_just_past_the_limit():
    # Give the output a gain of 0.99 below 1 V and 1.01 above
    vin = np.linspace(0.0, 1.8, 181)
    vout = np.where(vin < 1.0, 0.99 * vin, 0.99 + 1.01 * (vin - 1.0)) * 0.5
    kept = transfer.steep_points(list(zip(vin, vout)), VDD, min_gain=0.5)
    assert kept and min(a for a, _ in kept) >= 0.995
    assert all(0.0 <= b <= VDD for _, b in kept)


def test_steep_points_leave_out_beyond_the_rails():
    vin = np.linspace(-0.2, 2.0, 221)
    kept = transfer.steep_points(list(zip(vin, 2.0 * vin)), VDD)
    assert min(a for a, _ in kept) >= 0.0 and max(b for _, b in kept) <= VDD


@pytest.mark.parametrize("points", [[(0.0, 0.0), (0.1, 0.5)], [(0.0, 0.0), (0.2, 0.5), (0.1, 0.9)]])
def test_steep_points_refuse_a_short_or_unordered_sweep(points):
    with pytest.raises(transfer.TransferError, match="three or more points"):
        transfer.steep_points(points, VDD)


# Read the held levels

def test_held_levels_from_the_summary(tmp_path):
    path = tmp_path / "summary.json"
    held = {"net": "a_634_159#", "level_v": {"rise": 1.8, "fall": 0.0}}
    path.write_text(json.dumps({"cells": {DFXTP.name: {"csm": {"tables": {"held": held}}}}}))
    assert transfer.held_levels(path, DFXTP.name) == {"rise": 1.8, "fall": 0.0}
    path.write_text(json.dumps({"cells": {DFXTP.name: {"csm": {"tables": {"held": None}}}}}))
    assert transfer.held_levels(path, DFXTP.name) is None


@pytest.mark.parametrize("text, says", [(None, "summary missing"), ("{", "no CSM tables"),
                                        ('{"cells": {}}', "no CSM tables")])
def test_held_levels_missing_or_garbled_fail(tmp_path, text, says):
    path = tmp_path / "summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(transfer.TransferError, match=says):
        transfer.held_levels(path, DFXTP.name)


def test_plan_refuses_held_levels_without_a_held_net():
    model = SimpleNamespace(edges={"rise": None, "fall": None}, vdd=VDD)
    with pytest.raises(transfer.TransferError, match="csm_held"):
        transfer.plan(DFXTP, model, None)


# Sweep the stand-in

@pytest.mark.ngspice
def test_standin_transfer_points_against_the_hand_solution(tmp_path):
    """Each sweep's points sit on the stand-in's closed-form transfer, so a swapped edge, table or
    sense would miss by volts"""
    # Write the CSM netlist and the deck
    csm_net = dc.csm_netlist(HELD_STANDIN, DFXTP.name, DFXTP.x, out=tmp_path / "standin.csm.spice",
                             held=DFXTP.csm_held)
    model = SimpleNamespace(edges={"rise": None, "fall": None}, vdd=VDD)
    sweeps = transfer.plan(DFXTP, model, {"rise": VDD, "fall": 0.0})
    lines, analyses = transfer.circuit(DFXTP, netlist.kit_ports(DFXTP.kit, DFXTP.name), VDD, sweeps)
    deck = decks.render("csm_transfer", cell=DFXTP.name, head="* no device models", netlist=f"../{csm_net.name}",
                        options=decks.option_line(1e-6, "trap"), circuit=lines, analyses=analyses)
    n = int(round((VDD + 0.4) / transfer.STEP_V)) + 1
    ngspice_run(deck, tmp_path / "run", {sw["tag"]: n for sw in sweeps})
    points = transfer.points_of(tmp_path / "run", sweeps, VDD)

    # Compare one point of each sweep with the hand solution, off the middle where both edges agree
    assert set(points) == {(e, t) for e in ("rise", "fall") for t in ("f1", "f2")}
    for (edge, table), pts in points.items():
        vin, vout = pts[int(0.3 * len(pts))]
        want = x_of_clock(vin, 1 if edge == "rise" else 0) if table == "f1" else q_of_x(vin)
        print(f"{edge} {table}: at {vin:.4f} V, {vout:.9f} V against {want:.9f} V by hand")
        assert vout == pytest.approx(want, abs=1e-6)


# Find the cell behind includes

def test_subckt_file_follows_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    cell = tmp_path / "sub" / "cell.spice"
    cell.write_text(".subckt mycell A Y\nR1 A Y 1k\n.ends mycell\n")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* wrapper\n.include "{tmp_path / "missing.spice"}"\n.include "sub/cell.spice"\n')
    assert transfer.subckt_file(cell, "mycell") == cell
    assert transfer.subckt_file(wrapper, "mycell") == tmp_path / "sub" / "cell.spice"


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt othercell A\n.ends\n", '.include "cells.spice"\n'])
def test_subckt_file_missing_cell_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(transfer.TransferError, match="no .subckt mycell"):
        transfer.subckt_file(path, "mycell")
