"""Liberty writer tests"""
from __future__ import annotations

import re
from pathlib import Path

import liberty.parser
import numpy as np
import pytest

from escarp import kit
from escarp.cells import load
from escarp.nldm.liberty import TABLE_KINDS, CellView, LibertyError, TimingGroup, write
from escarp.table import Table

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_sc_hd"
CELL = ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml"
BUILT = ROOT / "build" / "out" / "tt_027C_1v80"
BUILT_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2")

SLEWS = [10e-12, 100e-12, 1000e-12]                     # s
LOADS = [0.5e-15, 5e-15, 20e-15, 80e-15]                # F

# Give 48 distinct values in s, 300 ps + 1 ps*(12k + 4i + j) + 0.1 ps*j^2 for kind k, slew i and load j
VALUES = {kind: [[(300 + 12 * n + 4 * i + j + 0.1 * j * j) * 1e-12 for j in range(4)] for i in range(3)]
          for n, kind in enumerate(TABLE_KINDS)}


@pytest.fixture(scope="module")
def header():
    return kit.header_for(KIT, "tt", 1.8, 27)


def view(tables=None) -> CellView:
    cell = load(CELL)
    tables = tables or {kind: Table(SLEWS, LOADS, VALUES[kind]) for kind in TABLE_KINDS}
    cell_view = CellView(cell.name, 20.0192, cell.pins, cell.pg_pins, cell.groups)
    cell_view.timing.append(TimingGroup("CLK", "Q", "rising_edge", "non_unate", "", tables))
    return cell_view


@pytest.fixture(scope="module")
def text(header):
    return write(view(), header, "tt_027C_1v80", "tt", 1.8, 27.0, ["test case of tests/test_liberty.py"])


@pytest.fixture(scope="module")
def lib(text):
    return liberty.parser.parse_liberty(text)


def shipped_header(path: Path):
    """The shipped file's library attributes, parsed here from the text before its first cell"""
    head = []
    with path.open() as f:
        for line in f:
            if re.match(r"^\s*cell\s*\(", line):
                break
            head.append(line)
    return liberty.parser.parse_liberty("".join(head) + "}\n")


def test_header_written_back_unchanged(header, lib):
    shipped = shipped_header(header.source)
    assert set(header.attrs) == set(kit.REQUIRED)
    for name in kit.REQUIRED:
        assert str(lib[name]) == str(shipped[name]), name
        if isinstance(shipped[name], float):
            assert lib[name] == shipped[name], name


def test_units_convert(header, lib):
    # Check the assumed units
    assert str(lib["time_unit"]) == '"1ns"' and header.time_unit_s == 1e-9
    assert str(lib["capacitive_load_unit"]).lower() == '[1.0, "pf"]' and header.cap_unit_f == 1e-12

    # Convert a delay and load
    timing = lib.get_group("cell", "sky130_fd_sc_hd__dfxtp_1").get_group("pin", "Q").get_groups("timing")[0]
    cell_rise = timing.get_group("cell_rise")
    assert cell_rise.get_array("values")[0, 0] == pytest.approx(0.3, abs=1e-10)    # 300 ps
    assert cell_rise.get_array("index_2")[0, 2] == pytest.approx(0.02, abs=1e-10)  # 20 fF


def test_tables_not_transposed(lib):
    timing = lib.get_group("cell", "sky130_fd_sc_hd__dfxtp_1").get_group("pin", "Q").get_groups("timing")
    assert len(timing) == 1
    for kind in TABLE_KINDS:
        group = timing[0].get_group(kind)

        # Allow 1e-10 for printing to 10 decimals in the library's units
        assert np.allclose(group.get_array("index_1")[0], np.array(SLEWS) / 1e-9, rtol=0, atol=1e-10), kind
        assert np.allclose(group.get_array("index_2")[0], np.array(LOADS) / 1e-12, rtol=0, atol=1e-10), kind
        values = group.get_array("values")
        assert values.shape == (3, 4), kind
        assert np.allclose(values, np.array(VALUES[kind]) / 1e-9, rtol=0, atol=1e-10), kind


def test_template_matches_tables(lib):
    templates = {str(group.args[0]): group for group in lib.get_groups("lu_table_template")}
    assert list(templates) == ["escarp_delay_3x4"]
    template = templates["escarp_delay_3x4"]
    assert str(template["variable_1"]).strip('"') == "input_net_transition"
    assert str(template["variable_2"]).strip('"') == "total_output_net_capacitance"
    assert template.get_array("index_1").shape == (1, 3) and template.get_array("index_2").shape == (1, 4)


def test_pins_and_timing_attributes(lib):
    cell = lib.get_group("cell", "sky130_fd_sc_hd__dfxtp_1")
    pg_types = {str(group.args[0]).strip('"'): str(group["pg_type"]).strip('"') for group in cell.get_groups("pg_pin")}
    assert pg_types == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    for name in ("CLK", "D", "Q"):
        pin = cell.get_group("pin", name)
        assert str(pin["related_power_pin"]).strip('"') == "VPWR", name
        assert str(pin["related_ground_pin"]).strip('"') == "VGND", name

    # Check arc and ff group
    timing = cell.get_group("pin", "Q").get_groups("timing")[0]
    assert str(timing["related_pin"]).strip('"') == "CLK"
    assert str(timing["timing_type"]).strip('"') == "rising_edge"
    assert str(timing["timing_sense"]).strip('"') == "non_unate"
    ff = cell.get_groups("ff")
    assert len(ff) == 1 and str(ff[0]["clocked_on"]).strip('"') == "CLK"


@pytest.mark.parametrize("kind", TABLE_KINDS)
def test_missing_table_kind(header, kind):
    tables = {other: Table(SLEWS, LOADS, VALUES[other]) for other in TABLE_KINDS if other != kind}
    with pytest.raises(LibertyError, match=kind):
        write(view(tables), header, "tt_027C_1v80", "tt", 1.8, 27.0, [])


@pytest.mark.built
@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_built_library_parses(cell):
    path = BUILT / f"{cell}.lib"
    assert path.is_file(), f"{path} missing: run `escarp build` first"
    lib = liberty.parser.parse_liberty(path.read_text())
    cell_group = lib.get_group("cell", cell)

    # Take delay groups only
    timing = [group for pin in cell_group.get_groups("pin") for group in pin.get_groups("timing")
              if str(group["timing_type"]).strip('"') in ("rising_edge", "combinational")]
    assert timing
    for group in timing:
        for kind in TABLE_KINDS:
            table = group.get_group(kind)
            values = table.get_array("values")
            assert values.shape == (table.get_array("index_1").shape[1], table.get_array("index_2").shape[1])
            assert np.all(values > 0)
