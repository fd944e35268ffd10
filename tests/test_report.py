"""Report writer tests"""
import json

import pytest

from escarp import report


def csv_file(tmp_path, rows):
    path = tmp_path / "reference.tt_027C_1v80.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(
        f"{cell},CLK-Q,rising_edge,cell_rise,0 {i},{own},{kit}\n" for i, (cell, own, kit) in enumerate(rows)))
    return path


def test_kit_median_by_cell_hand_calculation(tmp_path):
    # Give cell a errors of 10, 20 and 50 % (median 20 %) and cell b 5 and 15 % (median 10 %)
    rows = [("a", 110, 100), ("a", 80, 100), ("a", 150, 100), ("b", 105, 100), ("b", 85, 100)]
    for order in (rows, rows[::-1]):
        medians = report.kit_median_by_cell(csv_file(tmp_path, order))
        assert medians["a"] == (pytest.approx(20.0), 3)
        assert medians["b"] == (pytest.approx(10.0), 2)


@pytest.mark.parametrize("rows", [[("a", "x", 100)], [("a", 100, 0)]])
def test_garbled_csv_fails(tmp_path, rows):
    with pytest.raises(report.ReportError):
        report.kit_median_by_cell(csv_file(tmp_path, rows))


def test_missing_or_empty_csv_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.kit_median_by_cell(tmp_path / "none.csv")
    with pytest.raises(report.ReportError):
        report.kit_median_by_cell(csv_file(tmp_path, []))


def test_ci_wall(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("...\nci: make test exited 0 after 412 s on 2 cores\n")
    assert report.ci_wall(log) == (0, 412, 2)

    # Cut the line short
    log.write_text("ci: make test exited\n")
    with pytest.raises(report.ReportError):
        report.ci_wall(log)


def summary():
    cell = {"transients": 100, "cost_cpu_s": 600.0, "cost_transients": 500, "jobs": 20, "hits": 3, "slews": 7,
            "loads": 7,
            "constraints": [{"label": "D/CLK setup_rising rise", "criterion": "push-out", "degrade_pct": 10.0,
                             "transients": 80, "cpu_s": 120.0, "values_ps": {"5/5": 60.0, "1500/1500": 140.0},
                             "worst_resolution_ps": 1.5, "grid": "4 x 5"}],
            "constraint_between": [{"table": "D/CLK setup_rising rise", "share": 0.42, "err_ps": -1.25,
                                    "worst_ps": 1.5, "value_ps": 71.0, "related_ps": 20.81, "constrained_ps": 360.4,
                                    "related_axis_ps": [5.0, 86.6, 1500.0],
                                    "constrained_axis_ps": [5.0, 20.81, 86.6, 360.4, 1500.0],
                                    "rounds": [{"round": 1, "failing": 4, "related_ps": [],
                                                "constrained_ps": [20.81, 360.4]}]}],
            "pins": {"transients": 12, "cpu_s": 30.0, "capacitance_ff": {"D": {"rise_capacitance": 1.7,
                                                                               "fall_capacitance": 1.7}},
                     "cell_leakage_power_pw": 10.0, "gmin_s": 1e-15, "leakage_pw": {"D&Q": 9.0, "!D&!Q": 11.0}},
            "between": [], "refine": [], "misses": []}
    return {"corner": "tt_027C_1v80", "change_set": "reference", "ngspice": "45", "code_version": "abc",
            "wall_s": 100, "cells": {"sky130_fd_sc_hd__dfxtp_1": cell}}


def test_render_whole_summary():
    text = report.render(summary(), {"sky130_fd_sc_hd__dfxtp_1": (6.0, 40)}, "run", "PASS", None, None)
    assert "| sky130_fd_sc_hd__dfxtp_1 | 408 / 450 | 80 / 120 | 12 / 30 | 500 / 600 |" in text


def test_render_leakage_by_state_table():
    figures = summary()
    figures["cells"]["sky130_fd_sc_hd__dfxtp_1"]["pins"]["leakage_pw"]["CLK|D"] = 12.25
    text = report.render(figures, {}, "run", "PASS", None, None)
    section = text.split("## Pin capacitance and leakage")[1].split("\n## ")[0]
    assert ("- sky130_fd_sc_hd__dfxtp_1: D 1.700/1.700 fF (rise/fall); cell_leakage_power 10.00 pW "
            "(op, gmin 1e-15 S)\n") in section
    rows = [line for line in section.splitlines() if line.startswith("|")]
    assert rows == ["| cell | when | leakage pW |", "|---|---|---|",
                    "| sky130_fd_sc_hd__dfxtp_1 | D&Q | 9.00 |",
                    "| sky130_fd_sc_hd__dfxtp_1 | !D&!Q | 11.00 |",
                    "| sky130_fd_sc_hd__dfxtp_1 | CLK\\|D | 12.25 |"]


@pytest.mark.parametrize("path", [("constraints",), ("constraint_between",), ("pins",), ("pins", "transients"), ("pins", "cpu_s")])
def test_render_missing_section_fails(path):
    figures = summary()
    part = figures["cells"]["sky130_fd_sc_hd__dfxtp_1"]
    for key in path[:-1]:
        part = part[key]
    del part[path[-1]]
    with pytest.raises(report.ReportError, match=f"cell sky130_fd_sc_hd__dfxtp_1 has no `{path[-1]}` section"):
        report.render(figures, {}, "run", "PASS", None, None)


def test_write_missing_entry_fails(tmp_path):
    figures = summary()
    del figures["cells"]["sky130_fd_sc_hd__dfxtp_1"]["pins"]["capacitance_ff"]
    out = tmp_path / "build" / "out" / "tt_027C_1v80"
    out.mkdir(parents=True)
    (out / "summary.json").write_text(json.dumps(figures))

    # Write the signoff figures
    signoff_dir = tmp_path / "build" / "signoff" / "escarp"
    (signoff_dir / "models").mkdir(parents=True)
    csv_file(signoff_dir / "models", [("sky130_fd_sc_hd__dfxtp_1", 105, 100)])
    (signoff_dir / "report.json").write_text('{"verdict": "PASS", "figures": '
                                      '{"kit_median_error_tt_027C_1v80_extracted_pct": 5.0}}')
    with pytest.raises(report.ReportError, match="no 'capacitance_ff' entry"):
        report.write(tmp_path / "build", "tt_027C_1v80", tmp_path / "r.md", "run", None, None)


def test_csm_section_of_a_left_out_model():
    # Describe a left-out model
    fit_figures = {"knots": [88, 44], "solver": "Solved", "solver_iterations": 11, "fit_cpu_s": 4.5,
                   "max_abs_residual_a": 3.1e-8, "residual_share": 2.7e-4,
                   "max_abs_residual_outside_band_a": 3.1e-8, "max_abs_residual_in_band_a": 0.0, "band_boxes": 0,
                   "monotone_rows_lifted": 0, "table_reversals": 0, "worst_table_reversal_a": 0.0, "zeros": 89,
                   "zeros_held_on_rail": 0}
    csm = {"kind": "model", "written": False, "left_out": True,
           "tables": {"points": {"f1_rise": 7921, "f2": 2025}, "added_rows": {"rise": 0},
                      "held": {"net": "a_643_307#", "level_v": {"rise": 1.8}}, "dc_cpu_s": 66.1},
           "fits": {"rise": {"f1": fit_figures, "f2": fit_figures}},
           "playback": {"worst_share": 7.65, "worst_case": "wave_clkbuf_long_fall_light -> fall transition",
                        "worst_err_ps": 15.31, "worst_pct": 38.6, "cpu_transistor_s": 131.0, "cpu_playback_s": 228.0,
                        "by_kind": {"clkbuf light transition": 7.65, "ramp heavy delay": 0.2}}}

    # Render its section
    figures = summary()
    figures["cells"]["sky130_fd_sc_hd__dfxtp_1"]["csm"] = csm
    text = report.render(figures, {}, "run", "PASS", None, None)
    assert "| sky130_fd_sc_hd__dfxtp_1 | f1_rise | 7921 | 0 | a_643_307# (rise 1.800) | 66.1 |" in text
    assert "| sky130_fd_sc_hd__dfxtp_1 | rise | F1 | 88 x 44 | Solved (11) | 4.5 |" in text
    assert "left out of the written library" in text and "| clkbuf light transition | 7.65 |" in text

    # Check the speed ratio by hand: 228 s over 131 s
    assert "transistors 131, playback 228, so the playback takes 1.74 times the transistors' CPU" in text
    assert "Invariants" not in text


def test_csm_section_gives_the_invariants_and_refuses_no_transistor_time():
    playback = {"worst_share": 0.44, "worst_case": "ramp -> fall transition", "worst_err_ps": 0.88, "worst_pct": 3.2,
                "cpu_transistor_s": 122.0, "cpu_playback_s": 651.0, "by_kind": {"ramp light transition": 0.44},
                "invariants": {"csm_monotone": 0.25, "csm_zero_contour_mv": 0.71, "csm_equilibrium": 8e-4},
                "cross_checks": {"rise": {"r_eq_ohm": 5444.0, "r_hand_ohm": 5034.0, "i_dsat_a": 2.68e-4,
                                          "load_f": 75e-15, "tp_hand_s": 281.7e-12, "tp_played_s": 291.7e-12}}}
    figures = summary()
    figures["cells"]["sky130_fd_sc_hd__dfxtp_1"]["csm"] = {
        "kind": "model", "written": True, "tables": {"points": {}, "added_rows": {}, "held": None, "dc_cpu_s": 1.0},
        "fits": {}, "playback": playback}
    text = report.render(figures, {}, "run", "PASS", None, None)
    assert "| zero contour to the netlist's DC transfer, input-referred | 0.71 mV | 1 mV |" in text
    assert "so the playback takes 5.34 times" in text
    assert "into the heaviest case load of 75 fF" in text and "| rise | 5444 | 5034 | 281.7 | 291.7 |" in text
    with pytest.raises(ValueError, match="no transistor CPU"):
        report.speed_ratio({"cpu_transistor_s": 0.0, "cpu_playback_s": 651.0})


def test_csm_section_absent_without_csm():
    assert "CSM" not in report.render(summary(), {}, "run", "PASS", None, None)


def test_render_constraint_between_row():
    text = report.render(summary(), {}, "run", "PASS", None, None)
    assert ("| sky130_fd_sc_hd__dfxtp_1 | D/CLK setup_rising rise | 0.42 | 69.75 | 71.00 | 20.81 | 360.4 | "
            "round 1: [] / [20.81, 360.4] | 5, 86.6, 1500 | 5, 20.81, 86.6, 360.4, 1500 |") in text
    assert "| sky130_fd_sc_hd__dfxtp_1 | D/CLK setup_rising rise | push-out | 10 | 4 x 5 | 80 | 120 | 60.0 .. 140.0 |" in text
