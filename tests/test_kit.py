"""Kit Liberty and LEF tests"""
from __future__ import annotations

import os
import re
from pathlib import Path

import liberty.parser
import pytest

from escarp.kit import (REQUIRED, THRESHOLDS, Header, KitError, _nearest, cell_area_um2,
                        header_for, kit_dir, read_header, shipped_liberty)

KIT = "sky130_fd_sc_hd"
CASES = Path(__file__).parent / "cases" / "kit"


# Choose the shipped Liberty

def test_kit_dir_nokit():
    with pytest.raises(KitError, match=r"nokit.*libs\.ref/nokit"):
        kit_dir("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_dir(KIT)


def test_shipped_liberty_nokit():
    with pytest.raises(KitError, match="nokit"):
        shipped_liberty("nokit", "tt", 1.80, 27)


@pytest.mark.parametrize("process, vdd, temp, name", [
    ("tt", 1.80, 27, "tt_025C_1v80"),
    ("ss", 1.60, 125, "ss_100C_1v60"),
    ("ff", 1.95, -40, "ff_n40C_1v95"),    # ff_n40C_1v95_ccsnoise.lib skipped
])
def test_shipped_liberty_examples(process, vdd, temp, name):
    assert shipped_liberty(KIT, process, vdd, temp).name == f"{KIT}__{name}.lib"


@pytest.mark.parametrize("process, vdd, temp, name", [
    ("tt", 1.80, 62.0, "tt_025C_1v80"),    # 37 C from 25, 38 C from 100
    ("tt", 1.80, 63.0, "tt_100C_1v80"),    # 38 C from 25, 37 C from 100
    ("tt", 1.80, 62.5, "tt_025C_1v80"),    # tie, the lower
    ("ss", 1.60, 29.0, "ss_n40C_1v60"),
    ("ss", 1.60, 31.0, "ss_100C_1v60"),
    ("ss", 1.60, 30.0, "ss_n40C_1v60"),    # tie, the lower
])
def test_nearest_temperature(process, vdd, temp, name):
    assert shipped_liberty(KIT, process, vdd, temp).name == f"{KIT}__{name}.lib"


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_list_order(order):
    lo, hi = Path("lo.lib"), Path("hi.lib")
    candidates = [(25.0, lo), (100.0, hi)][::order]
    assert _nearest(candidates, 62.0) == lo
    assert _nearest(candidates, 63.0) == hi
    assert _nearest(candidates, 62.5) == lo


@pytest.mark.parametrize("vdd", [1.23, 1.801, 1.799])
def test_no_file_for_supply(vdd):
    with pytest.raises(KitError) as error:
        shipped_liberty(KIT, "tt", vdd, 27)
    assert "tt_025C_1v80.lib" in str(error.value)      # lists what exists


@pytest.mark.parametrize("vdd", [1.8004, 1.7996])
def test_supply_within_1mv(vdd):
    assert shipped_liberty(KIT, "tt", vdd, 27).name == f"{KIT}__tt_025C_1v80.lib"


# Read the real file's header

def _head(path: Path) -> str:
    """Text before the first cell group, the library group closed (the test's own reading)"""
    out = []
    for line in path.read_text(encoding="utf-8").splitlines(keepends=True):
        if re.match(r"\s*cell\s*\(", line):
            break
        out.append(line)
    return "".join(out)


@pytest.fixture(scope="module")
def tt_path() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / KIT / "lib" / f"{KIT}__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def tt_head(tt_path) -> str:
    return _head(tt_path)


def test_real_header_values(tt_path, tt_head):
    lib = liberty.parser.parse_liberty(tt_head + "}\n")
    header = header_for(KIT, "tt", 1.80, 27)
    assert header.source == tt_path
    assert header.library == lib.args[0].value
    for name in THRESHOLDS:
        assert header.pct(name) == float(lib[name])
    assert header.derate == float(lib["slew_derate_from_library"])
    assert header.default_max_transition == float(lib["default_max_transition"])
    assert list(header.attrs) == [attribute.name for attribute in lib.attributes if attribute.name in REQUIRED]
    for name in REQUIRED:
        assert str(header.attrs[name]) == str(lib[name])


def test_liberty_lines_round_trip(tt_head):
    header = header_for(KIT, "tt", 1.80, 27)
    lines = header.liberty_lines()
    assert all(line.endswith(" ;") for line in lines)
    assert any(re.fullmatch(r'capacitive_load_unit \([0-9.]+, "pf"\) ;', line) for line in lines)

    # Parse the lines back
    back = liberty.parser.parse_liberty("library (x) {\n" + "\n".join(lines) + "\n}\n")
    assert [attribute.name for attribute in back.attributes] == list(header.attrs)
    for name, value in header.attrs.items():
        assert str(back[name]) == str(value)


@pytest.mark.parametrize("name, prop, text, si", [
    ("time_unit", "time_unit_s", "1ns", 1e-9),
    ("time_unit", "time_unit_s", "1ps", 1e-12),
    ("time_unit", "time_unit_s", "10ps", 1e-11),
    ("voltage_unit", "voltage_unit_v", "1V", 1.0),
    ("voltage_unit", "voltage_unit_v", "1mV", 1e-3),
    ("current_unit", "current_unit_a", "1mA", 1e-3),
    ("current_unit", "current_unit_a", "1uA", 1e-6),
    ("leakage_power_unit", "leakage_power_unit_w", "1nW", 1e-9),
    ("leakage_power_unit", "leakage_power_unit_w", "1pW", 1e-12),
    ("pulling_resistance_unit", "pulling_resistance_unit_ohm", "1kohm", 1e3),
    ("pulling_resistance_unit", "pulling_resistance_unit_ohm", "1ohm", 1.0),
])
def test_units(tt_head, name, prop, text, si):
    header = read_header(_case(f"unit_{name}_{text}", _set(tt_head, name, f'"{text}"')))
    assert getattr(header, prop) == pytest.approx(si, rel=1e-12, abs=0)


def test_pct_rejects_other_names():
    header = header_for(KIT, "tt", 1.80, 27)
    with pytest.raises(KitError, match="time_unit"):
        header.pct("time_unit")


# Refuse garbled headers

def _case(name: str, text: str) -> Path:
    # Write under tests/cases/kit/ from the real header only, copying no shipped Liberty
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / f"{name}.lib"
    partial = path.with_suffix(".lib.tmp")
    partial.write_text(text, encoding="utf-8")
    os.replace(partial, path)
    return path


def _set(head: str, name: str, value: str) -> str:
    """The header with attribute `name` given `value` (text after the colon), closed"""
    new, count = re.subn(rf"^(\s*{name}\s*:)[^;\n]*;", rf"\g<1> {value};", head, count=1, flags=re.M)
    assert count == 1, name
    return new + "}\n"


def _drop(head: str, name: str) -> str:
    new, count = re.subn(rf"^\s*{name}\s*[:(][^;\n]*;\s*\n", "", head, count=1, flags=re.M)
    assert count == 1, name
    return new + "}\n"


def test_header_only_copy_reads(tt_head):
    header = read_header(_case("header_only", tt_head + "}\n"))
    assert header.attrs.keys() == header_for(KIT, "tt", 1.80, 27).attrs.keys()


def test_threshold_abc(tt_head):
    path = _case("threshold_abc", _set(tt_head, "input_threshold_pct_rise", "abc"))
    with pytest.raises(KitError, match=rf"{re.escape(str(path))}.*input_threshold_pct_rise.*not a number"):
        read_header(path)


@pytest.mark.parametrize("name", REQUIRED)
def test_attribute_deleted(tt_head, name):
    path = _case(f"missing_{name}", _drop(tt_head, name))
    with pytest.raises(KitError, match=rf"{re.escape(str(path))}.*{name} is missing"):
        read_header(path)


def test_truncated_mid_group(tt_head):
    cut = tt_head.index("temperature", tt_head.index("operating_conditions ("))
    path = _case("truncated", tt_head[:cut])
    with pytest.raises(KitError, match=rf"{re.escape(str(path))}.*liberty-parser failed"):
        read_header(path)


def test_attribute_twice(tt_head):
    doubled = tt_head + "    output_threshold_pct_rise : 50.0;\n}\n"
    path = _case("twice", doubled)
    with pytest.raises(KitError, match="output_threshold_pct_rise is given twice"):
        read_header(path)


def test_missing_file(tmp_path):
    with pytest.raises(KitError, match="no such Liberty file"):
        read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("name, value, ok", [
    ("input_threshold_pct_rise", "100.0", True),
    ("input_threshold_pct_rise", "100.0001", False),
    ("output_threshold_pct_fall", "0.0", True),
    ("output_threshold_pct_fall", "-0.0001", False),
    ("slew_derate_from_library", "0.0001", True),
    ("slew_derate_from_library", "0.0", False),
    ("default_max_transition", "0.0001", True),
    ("default_max_transition", "0.0", False),
    ("time_unit", '"1nV"', False),
    ("time_unit", '"1xs"', False),
    ("current_unit", '"1uW"', False),
    ("pulling_resistance_unit", '"1kV"', False),
])
def test_limits(tt_head, name, value, ok):
    path = _case(re.sub(r"[^\w.-]", "", f"limit_{name}_{value}"), _set(tt_head, name, value))
    if ok:
        read_header(path)
    else:
        with pytest.raises(KitError, match=name):
            read_header(path)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("moved, delta, ok", [
    ("lower", -1e-4, True), ("lower", 0.0, False),                        # lower set to upper + delta
    ("upper", +1e-4, True), ("upper", 0.0, False), ("upper", -1e-4, False),  # upper set to lower + delta
])
def test_slew_lower_below_upper(tt_head, edge, moved, delta, ok):
    # Move a threshold by delta
    lib = liberty.parser.parse_liberty(tt_head + "}\n")
    lower, upper = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
    name, other = (lower, upper) if moved == "lower" else (upper, lower)
    value = float(lib[other]) + delta
    path = _case(f"slew_{edge}_{moved}_{delta:+g}", _set(tt_head, name, f"{value:.6f}"))
    if ok:
        read_header(path)
    else:
        with pytest.raises(KitError, match=rf"{lower} = .* is not below {upper}"):
            read_header(path)


@pytest.mark.parametrize("value, ok", [('(1.0000000000, "ff")', True), ('(1.0000000000, "xf")', False),
                                       ('(0.0, "pf")', False), ('("pf")', False)])
def test_capacitive_load_unit(tt_head, value, ok):
    text = re.sub(r"capacitive_load_unit\s*\([^)]*\)", f"capacitive_load_unit {value}", tt_head, count=1)
    path = _case(re.sub(r"[^\w.]", "", f"cap_unit_{value}"), text + "}\n")
    if ok:
        assert read_header(path).cap_unit_f == pytest.approx(1e-15, rel=1e-12, abs=0)
    else:
        with pytest.raises(KitError, match="capacitive_load_unit"):
            read_header(path)


def test_header_constructed_directly_is_checked():
    with pytest.raises(KitError, match="is missing"):
        Header(source=Path("x.lib"), library="x", attrs={"time_unit": "1ns"})


# Read LEF areas

def test_area_dfxtp_1():
    # 7.360 x 2.720 um, MACRO SIZE in the kit's LEF
    assert cell_area_um2(KIT, f"{KIT}__dfxtp_1") == pytest.approx(20.0192, abs=1e-9)


def test_area_missing_macro():
    # Ask for a mere prefix
    with pytest.raises(KitError, match=f"no MACRO {KIT}__dfxtp"):
        cell_area_um2(KIT, f"{KIT}__dfxtp")


def test_area_nokit():
    with pytest.raises(KitError, match="nokit"):
        cell_area_um2("nokit", "nokit__inv_1")


def _fake_root(tmp_path, monkeypatch, files: dict[str, str]) -> None:
    lef = tmp_path / "sky130A" / "libs.ref" / KIT / "lef"
    lef.mkdir(parents=True)
    for name, text in files.items():
        (lef / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_area_per_cell_lef(tmp_path, monkeypatch):
    cell = f"{KIT}__dfxtp_1"
    _fake_root(tmp_path, monkeypatch, {f"{cell}.lef": (
        f"MACRO {cell}\n  CLASS CORE ;\n  SIZE 1.23 BY 2.72 ;\nEND {cell}\nEND LIBRARY\n")})
    assert cell_area_um2(KIT, cell) == pytest.approx(3.3456, abs=1e-9)


def test_area_no_size(tmp_path, monkeypatch):
    cell = f"{KIT}__dfxtp_1"
    _fake_root(tmp_path, monkeypatch, {f"{cell}.lef": f"MACRO {cell}\n  CLASS CORE ;\nEND {cell}\n"})
    with pytest.raises(KitError, match="no SIZE"):
        cell_area_um2(KIT, cell)


def test_area_no_lef(tmp_path, monkeypatch):
    _fake_root(tmp_path, monkeypatch, {})
    with pytest.raises(KitError, match="neither"):
        cell_area_um2(KIT, f"{KIT}__dfxtp_1")
