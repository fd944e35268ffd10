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
# 48 distinct values, in s: kind k, slew i, load j -> 300 ps + 1 ps*(12k + 4i + j) (+ 0.1 ps * j^2)
VALUES = {k: [[(300 + 12 * n + 4 * i + j + 0.1 * j * j) * 1e-12 for j in range(4)] for i in range(3)]
          for n, k in enumerate(TABLE_KINDS)}


@pytest.fixture(scope="module")
def header():
    return kit.header_for(KIT, "tt", 1.8, 27)


def view(tables=None) -> CellView:
    cell = load(CELL)
    tables = tables or {k: Table(SLEWS, LOADS, VALUES[k]) for k in TABLE_KINDS}
    v = CellView(cell.name, 20.0192, cell.pins, cell.pg_pins, cell.groups)
    v.timing.append(TimingGroup("CLK", "Q", "rising_edge", "non_unate", "", tables))
    return v


@pytest.fixture(scope="module")
def text(header):
    return write(view(), header, "tt_027C_1v80", "tt", 1.8, 27.0, ["test case of tests/test_liberty.py"])


@pytest.fixture(scope="module")
def lib(text):
    return liberty.parser.parse_liberty(text)


def shipped_header(path: Path):
    """The shipped file's library attributes, parsed here from the text before its first cell."""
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
    # the header's units are what the conversions below assume
    assert str(lib["time_unit"]) == '"1ns"' and header.time_unit_s == 1e-9
    assert str(lib["capacitive_load_unit"]).lower() == '[1.0, "pf"]' and header.cap_unit_f == 1e-12
    t = lib.get_group("cell", "sky130_fd_sc_hd__dfxtp_1").get_group("pin", "Q").get_groups("timing")[0]
    cr = t.get_group("cell_rise")
    assert cr.get_array("values")[0, 0] == pytest.approx(0.3, abs=1e-10)    # 300 ps
    assert cr.get_array("index_2")[0, 2] == pytest.approx(0.02, abs=1e-10)  # 20 fF


def test_tables_not_transposed(lib):
    t = lib.get_group("cell", "sky130_fd_sc_hd__dfxtp_1").get_group("pin", "Q").get_groups("timing")
    assert len(t) == 1
    for k in TABLE_KINDS:
        g = t[0].get_group(k)
        # 10 decimals in the library's units: 1e-10 covers the printing
        assert np.allclose(g.get_array("index_1")[0], np.array(SLEWS) / 1e-9, rtol=0, atol=1e-10), k
        assert np.allclose(g.get_array("index_2")[0], np.array(LOADS) / 1e-12, rtol=0, atol=1e-10), k
        vals = g.get_array("values")
        assert vals.shape == (3, 4), k
        assert np.allclose(vals, np.array(VALUES[k]) / 1e-9, rtol=0, atol=1e-10), k


def test_template_matches_tables(lib):
    tpl = {str(g.args[0]): g for g in lib.get_groups("lu_table_template")}
    assert list(tpl) == ["escarp_delay_3x4"]
    g = tpl["escarp_delay_3x4"]
    assert str(g["variable_1"]).strip('"') == "input_net_transition"
    assert str(g["variable_2"]).strip('"') == "total_output_net_capacitance"
    assert g.get_array("index_1").shape == (1, 3) and g.get_array("index_2").shape == (1, 4)


def test_pins_and_timing_attributes(lib):
    cell = lib.get_group("cell", "sky130_fd_sc_hd__dfxtp_1")
    pg = {str(g.args[0]).strip('"'): str(g["pg_type"]).strip('"') for g in cell.get_groups("pg_pin")}
    assert pg == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
    for name in ("CLK", "D", "Q"):
        p = cell.get_group("pin", name)
        assert str(p["related_power_pin"]).strip('"') == "VPWR", name
        assert str(p["related_ground_pin"]).strip('"') == "VGND", name
    t = cell.get_group("pin", "Q").get_groups("timing")[0]
    assert str(t["related_pin"]).strip('"') == "CLK"
    assert str(t["timing_type"]).strip('"') == "rising_edge"
    assert str(t["timing_sense"]).strip('"') == "non_unate"
    ff = cell.get_groups("ff")
    assert len(ff) == 1 and str(ff[0]["clocked_on"]).strip('"') == "CLK"


@pytest.mark.parametrize("kind", TABLE_KINDS)
def test_missing_table_kind(header, kind):
    tables = {k: Table(SLEWS, LOADS, VALUES[k]) for k in TABLE_KINDS if k != kind}
    with pytest.raises(LibertyError, match=kind):
        write(view(tables), header, "tt_027C_1v80", "tt", 1.8, 27.0, [])


@pytest.mark.built
@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_built_library_parses(cell):
    path = BUILT / f"{cell}.lib"
    assert path.is_file(), f"{path} missing: run `escarp build` first"
    lib = liberty.parser.parse_liberty(path.read_text())
    c = lib.get_group("cell", cell)
    # the delay groups: constraints and pulse widths carry other tables
    timing = [t for p in c.get_groups("pin") for t in p.get_groups("timing")
              if str(t["timing_type"]).strip('"') in ("rising_edge", "combinational")]
    assert timing
    for t in timing:
        for k in TABLE_KINDS:
            g = t.get_group(k)
            vals = g.get_array("values")
            assert vals.shape == (g.get_array("index_1").shape[1], g.get_array("index_2").shape[1])
            assert np.all(vals > 0)
