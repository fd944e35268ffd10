"""CSM output stage cross-check tests"""
from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from escarp.csm import crosscheck, model as csm_model, playback
from escarp.csm import fit as csm_fit

_spec = importlib.util.spec_from_file_location("csmfit_tables", Path(__file__).parent / "cases" / "csmfit_tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

VDD = tables.VDD
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

# Give the pull-up 0.1 mS and the pull-down 0.3 mS, so a swapped edge is off by a factor of 3
G_UP, G_DOWN = 1e-4, 3e-4
LOAD_F = 20e-15


def stage(vx, vout):
    """Linear output stage: the pull-up conducts G_UP (VDD - Vout) at x = 0, the pull-down G_DOWN Vout at x = VDD"""
    vx, vout = np.asarray(vx, float), np.asarray(vout, float)
    return G_UP * (VDD - vout) * (1 - vx / VDD) - G_DOWN * vout * (vx / VDD)


@pytest.fixture(scope="module")
def stage_fit():
    a = tables.axis(0.1)
    grid_in, grid_out = np.meshgrid(a, a, indexing="ij")
    return csm_fit.fit_table(a, a, stage(grid_in, grid_out))


def test_r_eq_of_a_linear_stage_by_hand(stage_fit):
    # Take R_eq = 1/G exactly, and I_DSAT = G VDD, so 0.75 VDD / I_DSAT = 0.75/G
    for edge, g in (("rise", G_UP), ("fall", G_DOWN)):
        got = crosscheck.r_eq(stage_fit, VDD, edge)
        assert got["r_eq_ohm"] == pytest.approx(1 / g, rel=1e-3)
        assert got["i_dsat_a"] == pytest.approx(g * VDD, rel=1e-3)
        assert got["r_hand_ohm"] == pytest.approx(0.75 / g, rel=1e-3)


def test_r_eq_refuses_a_stage_of_the_wrong_sense(stage_fit):
    with pytest.raises(crosscheck.CrossCheckError, match="does not pull"):
        crosscheck.r_eq(lambda vx, vout: -stage(vx, vout), VDD, "fall")
    with pytest.raises(crosscheck.CrossCheckError, match="rise or fall"):
        crosscheck.r_eq(stage_fit, VDD, "up")


@pytest.mark.ngspice
def test_played_tp_of_a_linear_stage_by_hand(stage_fit, tmp_path):
    """The written stage into 20 fF crosses 50 % ln 2 R C after the x step, as an RC discharge does"""
    # Write a model with no capacitance but the load, so the output is a plain RC
    a = tables.axis(0.1)
    grid_in, grid_out = np.meshgrid(a, a, indexing="ij")
    f1 = csm_fit.fit_table(a, a, tables.follower(grid_in, grid_out, 1e-2), [(float(v), float(v)) for v in a])
    caps = {"cin": 0.0, "cm1": 0.0, "cx": 1e-15, "cm2": 0.0, "cout": 0.0}
    edges = {edge: playback.EdgeModel(0.0, dict(caps), f1, stage_fit) for edge in ("rise", "fall")}
    model = playback.CsmModel("handcell", PORTS, "CLK", "Q", "VGND", VDD, edges, {"run": "tests/test_csm_crosscheck.py"})
    json_path = playback.save_model(model, tmp_path / "handcell.csm.json")
    (tmp_path / "handcell.csm.sp").write_text(csm_model.playback_file_text(model, json_path.name))

    # Compare with ln 2 R C, the step of x taking 1 ps
    got = crosscheck.check(json_path, LOAD_F, tmp_path / "work")
    for edge, g in (("rise", G_UP), ("fall", G_DOWN)):
        want = math.log(2) * LOAD_F / g
        print(f"{edge}: played {got[edge]['tp_played_s'] * 1e12:.3f} ps, ln 2 R C {want * 1e12:.3f} ps, "
              f"0.69 R_eq C {got[edge]['tp_hand_s'] * 1e12:.3f} ps")
        assert got[edge]["tp_played_s"] == pytest.approx(want, abs=1e-12)
        assert got[edge]["tp_hand_s"] == pytest.approx(0.69 * LOAD_F / g, rel=1e-3, abs=0)


def test_check_refuses_a_model_without_its_subcircuit(tmp_path):
    with pytest.raises(playback.CsmError, match="missing"):
        crosscheck.check(tmp_path / "none.csm.json", LOAD_F, tmp_path)
