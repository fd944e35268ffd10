"""CSM clock stage tables"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from escarp import jobspec
from escarp.cells import CellError, load
from escarp.csm import dc, stages
from escarp.jobs import run_all
from escarp.measure import Thresholds
from escarp.netlist import NetlistError, kit_ports

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "csm_stages_standin_dfxtp_1.spice"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
VDD = 1.8
THR = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, 0.0, VDD)


def f0(k, vin, vn):
    if k == 0:
        return 1e-4 * (VDD - vin - vn)
    return 2e-4 * (VDD - vin - vn) + 1e-5 * vin * vn


@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    # Write netlist and empty library
    base = tmp_path_factory.mktemp("stages")
    (base / "netlists").mkdir()
    (base / "runs").mkdir()
    netlist_path = stages.stages_netlist(STANDIN, DFXTP, base / "netlists" / "sky130_fd_sc_hd__dfxtp_1.stages.spice")
    models = base / "no_models.lib"
    models.write_text(".lib tt\n.endl tt\n")

    # Run the stages job
    ports = tuple(kit_ports(DFXTP.kit, DFXTP.name))
    setup = jobspec.Setup(DFXTP, dc.csm_arc(DFXTP), ports, Path("../../netlists") / netlist_path.name, models, "tt",
                          27.0, VDD, 1e-3, "trap", 10e-12, THR)
    (outcome,) = run_all([stages.job(setup, netlist_path)], base, 1, label="stand-in stages")
    return outcome.measures


@pytest.mark.ngspice
@pytest.mark.parametrize("k", [0, 1])
def test_stage_table_is_the_closed_form(stage_run, k):
    grid = np.asarray(stage_run["grid_v"])
    table = np.asarray(stage_run["stages"][k]["table"])
    want = f0(k, grid[:, None], grid[None, :])
    print(f"stage {k}: worst {np.max(np.abs(table - want)):.3g} A")
    assert np.max(np.abs(table - want)) < 1e-9


@pytest.mark.ngspice
def test_stage_zeros_at_the_hand_solution(stage_run):
    grid = np.asarray(stage_run["grid_v"])
    for vin, row in zip(grid, stage_run["stages"][0]["zeros"]):
        want = VDD - vin
        inside = grid[0] < want < grid[-1]
        assert len(row) == (1 if inside else 0)
        if inside:
            assert row[0]["v"] == pytest.approx(want, abs=1e-6) and row[0]["kind"] == "stable"


@pytest.mark.ngspice
def test_stage_fits_hold_their_zeros(stage_run):
    fits = stages.fits(stage_run)
    assert [fit.report["solver"] for fit in fits] == ["Solved", "Solved"]
    for fit in fits:
        print(f"residual {fit.report['max_abs_residual_a']:.3g} A, zeros {fit.report['zeros']}")
        assert fit.report["zeros"] > 0


def test_stages_netlist_brings_out_the_stage_nets(tmp_path):
    netlist_path = stages.stages_netlist(STANDIN, DFXTP, tmp_path / "s.spice")
    head = next(line for line in netlist_path.read_text().splitlines() if line.startswith(".subckt"))
    assert head.split()[1:] == ["sky130_fd_sc_hd__dfxtp_1_stages", "CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q",
                                "a_27_47#", "a_193_47#"]


def test_stages_netlist_with_a_missing_net_fails(tmp_path):
    cell = dataclasses.replace(DFXTP, csm_stages=("a_27_47#", "nosuchnet"))
    with pytest.raises(NetlistError, match="nosuchnet"):
        stages.stages_netlist(STANDIN, cell, tmp_path / "s.spice")


def test_stages_netlist_of_a_cell_without_stages_fails(tmp_path):
    with pytest.raises(CellError, match="no csm_stages"):
        stages.stages_netlist(STANDIN, dataclasses.replace(DFXTP, csm_stages=()), tmp_path / "s.spice")


def test_a_table_without_an_equilibrium_fails():
    grid = dc.grid(VDD, stages.STEP_V)
    measures = {"cell": "c", "vdd": VDD, "grid_v": grid.tolist(),
                "stages": [{"node": "n", "table": np.full((grid.size, grid.size), 1e-5).tolist(),
                            "zeros": [[] for _ in grid]}]}
    with pytest.raises(stages.MeasureError, match="no equilibrium"):
        stages.fits(measures)


@pytest.mark.parametrize("value, says", [
    ("'a_27_47#'", "must list"),
    ('["a_27_47#", "a_27_47#"]', "distinct"),
    ('["a_1059_315#"]', "other than x"),
    ('["a_634_159#"]', "csm_held"),
    ('["a_27_47#", 3]', "must list"),
])
def test_garbled_csm_stages_fails(tmp_path, value, says):
    # Replace the cell file's csm_stages
    text = (ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml").read_text()
    start = text.index("csm_stages = ")
    end = text.index("\n", start)
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_1.toml"
    path.write_text(text[:start] + f"csm_stages = {value}" + text[end:])
    with pytest.raises(CellError, match=says):
        load(path)


# Drive held nets from D

HELD_STANDIN = CASES / "csm_standin_held_dfxtp_1.spice"


def test_held_netlist_wraps_the_csm_netlist_with_the_kit_ports(tmp_path):
    from escarp.csm import held
    csm = dc.csm_netlist(HELD_STANDIN, DFXTP.name, DFXTP.x, out=tmp_path / "c.spice", held=DFXTP.csm_held)
    text = held.held_netlist(csm, DFXTP, tmp_path / "h.spice").read_text()
    subckts = [line.split()[1:] for line in text.splitlines() if line.startswith(".subckt")]
    assert subckts[-1] == [DFXTP.name] + list(kit_ports(DFXTP.kit, DFXTP.name))
    assert "Ehd hds VGND D VGND 1" in text and "x held sky130_fd_sc_hd__dfxtp_1_csm" in text


def test_held_netlist_of_a_cell_without_a_held_net_fails(tmp_path):
    from escarp.csm import held
    with pytest.raises(CellError, match="no csm_held"):
        held.held_netlist(HELD_STANDIN, dataclasses.replace(DFXTP, csm_held=None), tmp_path / "h.spice")


@pytest.mark.ngspice
def test_held_netlist_runs_and_follows_d(tmp_path):
    """The wrapper's held net takes D's level at an op, outweighing the stand-in's own 10 kOhm path"""
    import subprocess
    from escarp.csm import held

    # Wrap the CSM netlist
    csm = dc.csm_netlist(HELD_STANDIN, DFXTP.name, DFXTP.x, out=tmp_path / "c.spice", held=DFXTP.csm_held)
    wrapper = held.held_netlist(csm, DFXTP, tmp_path / "h.spice")

    # Hold D at 1.3 V
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* held wrapper\n.include {wrapper}\nVd d 0 1.3\nVp vpwr 0 1.8\nVc clk 0 0\n"
                    f"X1 clk d 0 0 vpwr vpwr q {DFXTP.name}\n.control\nop\nprint v(x1.held)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    got = float(out.split("v(x1.held) =")[1].split()[0])
    print(f"held net {got:.6f} V")
    assert got == pytest.approx(1.3, abs=1e-6)
