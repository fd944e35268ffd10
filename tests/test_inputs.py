"""Cell and change set loader tests"""
from __future__ import annotations

from pathlib import Path

import pytest

from escarp import cells, changes
from escarp.cells import CellError
from escarp.changes import ChangeError, ChangeSet

ROOT = Path(__file__).resolve().parents[1]
DFXTP = ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml"
DLCLKP = ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml"
REFERENCE = ROOT / "changes" / "reference.toml"


def mutate(tmp_path: Path, source: Path, old: str, new: str) -> Path:
    # Copy with one change, keeping the name a cell file needs
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {source.name}"
    out = tmp_path / source.name
    out.write_text(text.replace(old, new))
    return out


# Load cells

def test_committed_cells_load():
    got = cells.load_all(ROOT / "cells")
    assert [cell.short for cell in got] == ["dfxtp_1", "dlclkp_2"]
    dfxtp = cells.load(DFXTP)
    assert dfxtp.x == "a_1059_315#" and dfxtp.netlist == "extracted"
    assert dfxtp.csm_held == "a_634_159#" and cells.load(DLCLKP).csm_held == "a_643_307#"
    arc = dfxtp.arcs[0]
    assert arc.label == "CLK->Q"
    assert arc.rise.related_edge == "rise" and arc.rise.state == {"D": 1}
    assert arc.fall.related_edge == "rise" and arc.fall.state == {"D": 0}


def test_cell_missing_file(tmp_path):
    with pytest.raises(CellError, match="no cell file"):
        cells.load(tmp_path / "sky130_fd_sc_hd__dfxtp_1.toml")


def test_cell_garbled_toml(tmp_path):
    path = mutate(tmp_path, DFXTP, 'csm_clock = "CLK"', 'csm_clock = "CLK')
    with pytest.raises(CellError, match=r"sky130_fd_sc_hd__dfxtp_1\.toml: .*line 7"):
        cells.load(path)


def test_cell_missing_key(tmp_path):
    path = mutate(tmp_path, DFXTP, 'x = "a_1059_315#"', "")
    with pytest.raises(CellError, match="missing 'x'"):
        cells.load(path)


def test_cell_without_csm_held(tmp_path):
    path = mutate(tmp_path, DFXTP, 'csm_held = "a_634_159#"', "")
    assert cells.load(path).csm_held is None


@pytest.mark.parametrize("value", ["1", '""', '["a_634_159#"]'])
def test_cell_csm_held_not_a_net_name(tmp_path, value):
    path = mutate(tmp_path, DFXTP, 'csm_held = "a_634_159#"', f"csm_held = {value}")
    with pytest.raises(CellError, match="csm_held must be a net name"):
        cells.load(path)


def test_cell_state_level_2(tmp_path):
    path = mutate(tmp_path, DFXTP, "state = { D = 1 }", "state = { D = 2 }")
    with pytest.raises(CellError, match="a state level must be 0 or 1"):
        cells.load(path)


def test_cell_related_edge_up(tmp_path):
    path = mutate(tmp_path, DFXTP, '[arc.fall]\nrelated_edge = "rise"', '[arc.fall]\nrelated_edge = "up"')
    with pytest.raises(CellError, match="related_edge must be rise or fall, not 'up'"):
        cells.load(path)


def test_cell_name_differs_from_file(tmp_path):
    path = tmp_path / "sky130_fd_sc_hd__dfxtp_2.toml"
    path.write_text(DFXTP.read_text())
    with pytest.raises(CellError, match="differs from the file name"):
        cells.load(path)


def test_cell_unknown_pin_in_state(tmp_path):
    path = mutate(tmp_path, DFXTP, "state = { D = 1 }", "state = { DE = 1 }")
    with pytest.raises(CellError, match="arc names pin DE, which the cell lacks"):
        cells.load(path)


def test_load_all_unknown_name():
    with pytest.raises(CellError, match="no cell file for nokit_1"):
        cells.load_all(ROOT / "cells", ["dfxtp_1", "nokit_1"])


PIN_KEYS = ("name, direction, function, state_function, internal_node, clock, clock_gate_clock_pin, "
            "clock_gate_enable_pin, clock_gate_out_pin, side_state")
UNKNOWN_IN_CELL = {
    "top": (DFXTP, 'x = "a_1059_315#"', 'x = "a_1059_315#"\nnode_x = "a_1059_315#"', "", "node_x",
            "name, kit, netlist, x, csm, csm_clock, csm_tau, csm_held, csm_stages, clock_gating_integrated_cell, "
            "grid, ff, latch, statetable, pin, pg_pin, arc, constraints, constraint, min_pulse_width"),
    "grid": (DFXTP, "loads = 7", "loads = 7\nload_max_pf = 0.16", " [grid]", "load_max_pf",
             "slew_min_ps, slews, load_min_ff, load_max_ff, loads"),
    "ff": (DFXTP, 'next_state = "D"', 'next_state = "D"\nreset = "!RESET_B"', " [ff]", "reset",
           "names, clocked_on, next_state, clear, preset"),
    "latch": (DFXTP, 'low = { "0" = "push-out", "1" = "push-out" }\n',
              'low = { "0" = "push-out", "1" = "push-out" }\n\n[latch]\nnames = ["IQ", "IQ_N"]\n'
              'enable = "CLK"\ndata_in = "D"\nclear = "D"\n', " [latch]", "clear", "names, enable, data_in"),
    "statetable": (DLCLKP, 'internal = ["M0"]', 'internal = ["M0"]\noutputs = ["GCLK"]', " [statetable]",
                   "outputs", "inputs, internal, table"),
    "pin": (DFXTP, 'name = "D"\ndirection = "input"', 'name = "D"\ndirection = "input"\ncap_ff = 1.7',
            " [[pin]] 2", "cap_ff", PIN_KEYS),
    "side_state": (DLCLKP, "clock_gate_clock_pin = true",
                   "clock_gate_clock_pin = true\nside_state = { GATE = 1, D = 0 }", " [[pin]] 1 side_state", "D",
                   "GATE"),
    "pg_pin": (DFXTP, 'pg_type = "primary_ground"', 'pg_type = "primary_ground"\nvoltage = 0', " [[pg_pin]] 1",
               "voltage", "name, pg_type"),
    "arc": (DFXTP, 'timing_sense = "non_unate"', 'timing_sense = "non_unate"\nsense = "non_unate"', " [[arc]] 1",
            "sense", "related_pin, pin, timing_type, timing_sense, when, rise, fall"),
    "arc.rise": (DFXTP, "state = { D = 1 }", "state = { D = 1 }\nedge = \"rise\"", " [[arc]] 1 [arc.rise]", "edge",
                 "related_edge, state"),
    "constraints": (DFXTP, 'output = "Q"', 'output = "Q"\nrelated_pin = "CLK"', " [constraints]", "related_pin",
                    "output, load_ff, slews"),
    "constraint": (DFXTP, 'timing_type = "hold_rising"', 'timing_type = "hold_rising"\ncriterion = "push-out"',
                   " [[constraint]] 2", "criterion", "pin, related_pin, timing_type, guess_ps, rise, fall"),
    "min_pulse_width": (DFXTP, 'data_pin = "D"', 'data_pin = "D"\nguess = 150', " [[min_pulse_width]] 1", "guess",
                        "pin, data_pin, guess_ps, high, low"),
}


@pytest.mark.parametrize("case", list(UNKNOWN_IN_CELL))
def test_cell_unknown_key(tmp_path, case):
    source, old, new, table, key, accepted = UNKNOWN_IN_CELL[case]
    path = mutate(tmp_path, source, old, new)
    with pytest.raises(CellError) as error:
        cells.load(path)
    assert str(error.value) == f"{path}{table}: unknown key {key!r}; accepted: {accepted}"


def test_cell_side_state_of_other_inputs(tmp_path):
    path = mutate(tmp_path, DLCLKP, "clock_gate_clock_pin = true",
               "clock_gate_clock_pin = true\nside_state = { GATE = 1 }")
    assert cells.load(path).pin("CLK")["side_state"] == {"GATE": 1}


def test_cell_clock_gate_not_a_table(tmp_path):
    path = mutate(tmp_path, DLCLKP, 'clock_gating_integrated_cell = "latch_posedge"',
               'clock_gating_integrated_cell = { kind = "latch_posedge" }')
    with pytest.raises(CellError, match="clock_gating_integrated_cell must be a string"):
        cells.load(path)


# Load change sets

def test_reference_change_set():
    change = changes.load(REFERENCE)
    assert ((change.process, change.temp, change.vdd, change.reltol, change.method, change.maxstep_ps)
            == ("tt", 27.0, 1.8, 1e-3, "trap", 10.0))
    assert change.corner == "tt_027C_1v80"


def test_change_missing_file(tmp_path):
    with pytest.raises(ChangeError, match="no change set"):
        changes.load(tmp_path / "reference.toml")


def test_change_garbled_toml(tmp_path):
    path = mutate(tmp_path, REFERENCE, 'method = "trap"', 'method = "trap')
    with pytest.raises(ChangeError, match="TOMLDecodeError"):
        changes.load(path)


def test_change_missing_key(tmp_path):
    path = mutate(tmp_path, REFERENCE, "\nreltol = 1e-3\n", "\n")
    with pytest.raises(ChangeError, match="KeyError\\('reltol'\\)"):
        changes.load(path)


def test_change_unknown_process(tmp_path):
    path = mutate(tmp_path, REFERENCE, 'process = "tt"', 'process = "xx"')
    with pytest.raises(ChangeError, match="process 'xx' is not one of"):
        changes.load(path)


def test_change_unknown_method(tmp_path):
    path = mutate(tmp_path, REFERENCE, 'method = "trap"', 'method = "euler"')
    with pytest.raises(ChangeError, match="method 'euler' is not one of"):
        changes.load(path)


def test_change_unknown_key():
    path = ROOT / "tests" / "cases" / "change_unknown_key.toml"
    with pytest.raises(ChangeError) as error:
        changes.load(path)
    assert str(error.value) == (f"{path}: unknown key 'temperature'; "
                            "accepted: name, process, temp, vdd, reltol, method, maxstep_ps")


@pytest.mark.parametrize("old, new", [("\nreltol = 1e-3", "\nreltol = 0.1"), ("maxstep_ps = 10", "maxstep_ps = 0"),
                                      ("vdd = 1.80", "vdd = -1.8")])
def test_change_out_of_range(tmp_path, old, new):
    with pytest.raises(ChangeError, match="must be positive"):
        changes.load(mutate(tmp_path, REFERENCE, old, new))


@pytest.mark.parametrize("process, temp, vdd, corner", [
    ("tt", 27, 1.8, "tt_027C_1v80"),
    ("ss", -40, 1.6, "ss_n40C_1v60"),
    ("ff", 125, 1.95, "ff_125C_1v95"),
])
def test_corner_spelling(process, temp, vdd, corner):
    assert ChangeSet("c", process, float(temp), vdd, 1e-3, "trap", 10.0).corner == corner
