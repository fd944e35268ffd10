"""Build judgement tests"""
import shutil
from pathlib import Path

import pytest

from escarp import build, cells, limits
from escarp.csm import bench, crosscheck, fit, invariants, model, transfer
from escarp.jobs import BuildError
from escarp.nldm import clock_to_q
from escarp.table import Table

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}


def between_error(sim_ps, err_ps, kind="cell_rise"):
    return {"slew": 50e-12, "load": 10e-15, "kind": kind, "sim": sim_ps * 1e-12,
            "interp": (sim_ps + err_ps) * 1e-12, "err": err_ps * 1e-12}


@pytest.mark.parametrize("sim, e, ok", [
    (300, 14.99, True), (300, 15.01, False), (300, -15.01, False),   # 5 % of 300 ps is 15 ps
    (20, 1.99, True), (20, 2.01, False), (20, -2.01, False),         # 2 ps exceeds 5 % of 20 ps
])
def test_misses_just_past_each_limit(sim, e, ok):
    assert (build.misses("CLK->Q", [between_error(sim, e)], LIMITS) == []) is ok


def test_worst_by_kind_both_orders():
    # Give b the larger share
    a, b = between_error(300, 6.0), between_error(20, 1.5)

    for errors in ([a, b], [b, a]):
        worst = build.worst_by_kind(errors, 5.0, 2.0)["cell_rise"]
        assert worst["err_ps"] == pytest.approx(1.5) and worst["share"] == pytest.approx(0.75)


def test_spec_limits_read_from_locked_file(tmp_path):
    assert limits.spec_limits(ROOT) == LIMITS

    # Leave the limits file out
    (tmp_path / "signoff").mkdir()
    with pytest.raises(BuildError):
        limits.spec_limits(tmp_path)

    # Garble the limits file
    (tmp_path / "signoff" / "escarp.limits.toml").write_text("[limits]\narc_error_pct = 'five'\n")
    with pytest.raises(BuildError):
        limits.spec_limits(tmp_path)


def fake_tables():
    table = Table([10e-12, 100e-12], [1e-15, 10e-15], [[300e-12, 310e-12], [320e-12, 335e-12]])
    return {kind: table for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}


@pytest.mark.parametrize("miss", ["", "clock_to_q", "constraint"])
def test_cell_that_misses_is_left_out(tmp_path, monkeypatch, capsys, miss):
    # Copy cell and signoff files
    root = tmp_path / "proj"
    (root / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml", root / "cells")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copytree(ROOT / "changes", root / "changes")
    netlist_path = tmp_path / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"

    # Stand in for every simulation
    def fake_netlist(cell, build_dir):
        netlist_path.parent.mkdir(parents=True, exist_ok=True)
        netlist_path.write_text("* stand-in\n")
        return netlist_path

    def fake_arc(setup, header, build_dir, jobs, report):
        report.between.append({"arc": setup.arc.label, "worst": {}, "refine_misses": 0})
        report.slews = report.loads = 2
        return fake_tables(), [between_error(300, 16.0 if miss == "clock_to_q" else 1.0)], {}, [], []

    def fake_side(prepared, change, build_dir, jobs, limits):
        leakage = {"cell_leakage_power": 1e-11, "leakage_power": [{"when": "!CLK", "value": 1e-11}],
                   "gmin_s": 1e-15}
        constraints = {name: {(c["pin"], c["related_pin"], c["timing_type"], edge): fake_tables()["cell_rise"]
                              for c in prep.cell.constraints for edge in ("rise", "fall")}
                       for name, prep in prepared.items()}
        pulse = ([1e-11, 1e-10], [1e-10, 2e-10])
        for name, prep in prepared.items():
            for width in prep.cell.pulse_widths:
                constraints[name][("mpw", width["pin"], "rise")] = pulse
                constraints[name][("mpw", width["pin"], "fall")] = pulse
            # Place one centre just past or within the bound
            share = 1.001 if miss == "constraint" else 0.999
            constraints[name]["errors"] = [{"table": "D/CLK hold_rising fall", "related": 360.4e-12,
                                            "constrained": 20.8e-12, "interp": 11.7e-12, "value": 9.7e-12,
                                            "low": 9.4e-12, "share": share}]
        return constraints, {name: {"leakage": leakage, "capacitance": {}, "input_power": {}} for name in prepared}

    def fake_energy(points, slews, loads, leak_w, vdd):
        return {"rise_power": fake_tables()["cell_rise"], "fall_power": fake_tables()["cell_rise"]}

    monkeypatch.setattr(build, "side_figures", fake_side)
    monkeypatch.setattr(clock_to_q, "energy_tables", fake_energy)
    monkeypatch.setattr(build, "make_netlist", fake_netlist)
    monkeypatch.setattr(build, "characterise_arc", fake_arc)
    monkeypatch.setattr(build, "csm_step", lambda *a, **k: {"kind": "tables", "written": False})

    # Build and find the library
    summary = build.run(root, root / "changes" / "reference.toml", None, tmp_path / "build")
    lib = tmp_path / "build" / "out" / "tt_027C_1v80" / "sky130_fd_sc_hd__dfxtp_1.lib"
    out = capsys.readouterr().out
    assert lib.exists() is (not miss)
    assert summary["cells"]["sky130_fd_sc_hd__dfxtp_1"]["written"] is (not miss)
    if miss == "clock_to_q":
        assert "left out: sky130_fd_sc_hd__dfxtp_1 tt_027C_1v80: CLK->Q cell_rise between points: +16.00 ps" in out
    if miss == "constraint":
        assert ("left out: sky130_fd_sc_hd__dfxtp_1 tt_027C_1v80: D/CLK hold_rising fall between points: table "
                "11.70 ps, search 9.70 ps (resolution 0.30 ps), 1.001 of the bound at 360.4 ps, 20.8 ps") in out


# Run the CSM step

class _Prepared:
    setups = [None]
    net = Path("unused.spice")


def _checks(monotone=0.25, contour_v=0.7e-3):
    """Rows of escarp.csm.transfer.run with the given worst monotone share and zero contour offset"""
    made = [invariants.Check("monotonic", monotone, 1.0, "of the solve floor", ()),
            invariants.Check("zero_contour", contour_v, 1e-3, "V", ()),
            invariants.Check("equilibrium", 1e-3, 1.0, "of the solve floor", ())]
    return [{"edge": "rise", "table": "f2", "check": c, "bands_between_rails": []} for c in made]


def _csm_case(tmp_path, monkeypatch, shares, fit_error=None, checks=None):
    cell = cells.load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
    out = tmp_path / "out"
    out.mkdir()

    # Fake the fit and playback
    def fake_build(cell, setup, net, build_dir, out_dir, jobs, provenance, write=True):
        if fit_error:
            raise fit.FitError(fit_error)
        for suffix in (".csm.json", ".csm.sp"):
            (out_dir / f"{cell.name}{suffix}").write_text("model\n")
        return {"tables": {"points": {}, "held": {"net": "a_643_307#", "level_v": {"rise": 1.8, "fall": 1.8}}},
                "fits": {}}

    rows = [{"case": f"wave_ramp_110ps_rise_light -> rise", "figure": figure, "fast": False, "share": share,
             "err_s": share * 2e-12, "pct": share * 5.0} for figure, share in zip(("delay", "transition"), shares)]
    monkeypatch.setattr(model, "build", fake_build)
    monkeypatch.setattr(bench, "run", lambda *a, **k: (rows, 1.0, 2.0, len(rows) // 2))
    monkeypatch.setattr(transfer, "run", lambda *a, **k: checks if checks is not None else _checks())
    monkeypatch.setattr(crosscheck, "check", lambda *a, **k: {"rise": {"r_eq_ohm": 1.0}})

    # Run the step, list outputs
    got = build.csm_step(cell, _Prepared(), ROOT, ROOT / "changes" / "reference.toml", tmp_path, out, 1)
    return got, [p.name for p in out.iterdir()]


@pytest.mark.parametrize("shares", [(0.99, 0.5), (0.5, 0.99)])
def test_csm_model_within_its_bound_is_written(tmp_path, monkeypatch, shares):
    got, files = _csm_case(tmp_path, monkeypatch, shares)
    assert got["written"] and got["playback"]["worst_share"] == 0.99
    assert sorted(files) == ["sky130_fd_sc_hd__dlclkp_2.csm.json", "sky130_fd_sc_hd__dlclkp_2.csm.sp"]


@pytest.mark.parametrize("shares", [(1.01, 0.5), (0.5, 1.01)])
def test_csm_model_just_past_its_bound_is_left_out(tmp_path, monkeypatch, capsys, shares):
    got, files = _csm_case(tmp_path, monkeypatch, shares)
    assert not got["written"] and got["left_out"] and files == []
    figure = "delay" if shares[0] > 1 else "transition"
    assert f"left out: sky130_fd_sc_hd__dlclkp_2 tt_027C_1v80 CSM: playback {figure}" in capsys.readouterr().out


@pytest.mark.parametrize("monotone, contour_v, written", [(0.99, 0.99e-3, True), (1.01, 0.5e-3, False),
                                                         (0.5, 1.01e-3, False)])
def test_csm_model_past_an_invariant_is_left_out(tmp_path, monkeypatch, capsys, monotone, contour_v, written):
    got, files = _csm_case(tmp_path, monkeypatch, (0.5, 0.5), checks=_checks(monotone, contour_v))
    assert got["written"] is written and (files != []) is written
    assert got["playback"]["invariants"]["csm_monotone"] == monotone
    assert got["playback"]["invariants"]["csm_zero_contour_mv"] == pytest.approx(contour_v * 1e3)
    if not written:
        check = "monotonic" if monotone > 1 else "zero_contour"
        assert f"left out: sky130_fd_sc_hd__dlclkp_2 tt_027C_1v80 CSM: rise f2 {check}" in capsys.readouterr().out


def test_csm_fit_that_fails_leaves_the_model_out(tmp_path, monkeypatch, capsys):
    got, files = _csm_case(tmp_path, monkeypatch, (0.1, 0.1), fit_error="the QP solver stopped")
    assert not got["written"] and got["error"] == "the QP solver stopped" and files == []
    assert "CSM: the QP solver stopped" in capsys.readouterr().out
