"""Kit files"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import liberty.parser
from liberty.types import EscapedString, WithUnit

PDK = "sky130A"


class KitError(Exception):
    """A kit file, folder or attribute that escarp cannot use; the message names which."""


# Find kit folders and files

def kit_dir(kit: str) -> Path:
    """Return `$PDK_ROOT/sky130A/libs.ref/<kit>`."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError(f"kit {kit}: $PDK_ROOT is not set; the kit is reached only through it")
    folder = Path(root) / PDK / "libs.ref" / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit}: no such kit, folder {folder} does not exist")
    return folder


_LIB_NAME = re.compile(r"^(?P<kit>.+)__(?P<process>[a-z]+)_(?P<temp>n?\d+)C_(?P<v>\d+)v(?P<mv>\d+)\.lib$")


def _corner_of(name: str, kit: str) -> tuple[str, float, int] | None:
    """Return (process, temperature in C, supply in mV) of a shipped Liberty file name, else None."""
    # Match no `_ccsnoise.lib` file
    m = _LIB_NAME.match(name)
    if not m or m["kit"] != kit:
        return None
    t = m["temp"]
    temp = -float(t[1:]) if t.startswith("n") else float(t)
    mv = int(m["v"]) * 1000 + int(m["mv"].ljust(3, "0")[:3])
    return m["process"], temp, mv


def _nearest(candidates: list[tuple[float, Path]], temp: float) -> Path:
    """Return the candidate nearest to temp, the lower temperature on a tie."""
    return min(candidates, key=lambda c: (abs(c[0] - temp), c[0]))[1]


def shipped_liberty(kit: str, process: str, vdd: float, temp: float) -> Path:
    """Return the shipped Liberty of that process and supply (to 1 mV) at the nearest temperature."""
    lib_dir = kit_dir(kit) / "lib"
    if not lib_dir.is_dir():
        raise KitError(f"kit {kit}: no Liberty folder {lib_dir}")
    files = sorted(p for p in lib_dir.iterdir() if _corner_of(p.name, kit))
    want_mv = vdd * 1000.0
    same = []
    for p in files:
        proc, t, mv = _corner_of(p.name, kit)
        if proc == process and abs(mv - want_mv) < 0.5:
            same.append((t, p))
    if not same:
        have = ", ".join(p.name for p in files) or "none"
        raise KitError(
            f"kit {kit}: no shipped Liberty for process {process} at {vdd:.3f} V in {lib_dir}; "
            f"files there: {have}")
    return _nearest(same, temp)


# Read the Liberty header

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
)
# Require these, never default
REQUIRED = THRESHOLDS + ("slew_derate_from_library",) + UNITS + (
    "capacitive_load_unit", "default_max_transition")

_PREFIX = {"k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_BASE = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
         "leakage_power_unit": "W", "pulling_resistance_unit": "ohm"}
_CAP = {"pf": 1e-12, "ff": 1e-15}


def _is_number(v: object) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _text(v: object) -> str | None:
    """Return the text of a quoted or bare string value from liberty-parser, else None."""
    if isinstance(v, EscapedString):
        return v.value
    if isinstance(v, WithUnit):
        return f"{v.value:g}{v.unit}"
    if isinstance(v, str):
        return v
    return None


def _unit_si(source: Path, name: str, value: object) -> float:
    """Return a unit in SI, '1ns' -> 1e-9 for time_unit; the base unit must be the attribute's own."""
    text = _text(value)
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([kmunpf]?)([A-Za-z]+)\s*", text or "")
    if not m or m[3].lower() != _BASE[name].lower() or float(m[1]) <= 0:
        raise KitError(f"{source}: {name} = {value!r} is not a unit in {_BASE[name]}")
    return float(m[1]) * _PREFIX[m[2]]


def _cap_unit_f(source: Path, value: object) -> float:
    """Return capacitive_load_unit in F, (1, "pf") -> 1e-12."""
    if not isinstance(value, list) or len(value) != 2 or not _is_number(value[0]) or value[0] <= 0:
        raise KitError(f"{source}: capacitive_load_unit = {value!r} is not (number, pf|ff)")
    unit = (_text(value[1]) or "").strip().lower()
    if unit not in _CAP:
        raise KitError(f"{source}: capacitive_load_unit = {value!r} is not (number, pf|ff)")
    return float(value[0]) * _CAP[unit]


def _fmt(v: object) -> str:
    """Return a value as Liberty text, floats with the kit's 10 decimals where that is exact."""
    if isinstance(v, EscapedString):
        return f'"{v.value}"'
    if isinstance(v, float):
        s = f"{v:.10f}"
        return s if float(s) == v else repr(v)
    return str(v)


@dataclass(frozen=True)
class Header:
    """Required library attributes of a shipped Liberty, exactly REQUIRED in file order, checked
    when constructed."""

    source: Path
    library: str
    attrs: dict[str, object]

    def __post_init__(self) -> None:
        src, a = self.source, self.attrs
        for name in REQUIRED:
            if name not in a:
                raise KitError(f"{src}: required attribute {name} is missing")
        extra = sorted(set(a) - set(REQUIRED))
        if extra:
            raise KitError(f"{src}: attributes outside the header set: {', '.join(extra)}")
        for name in THRESHOLDS + ("slew_derate_from_library", "default_max_transition"):
            if not _is_number(a[name]):
                raise KitError(f"{src}: {name} = {a[name]!r} is not a number")
        for name in THRESHOLDS:
            if not 0.0 <= a[name] <= 100.0:
                raise KitError(f"{src}: {name} = {a[name]} is outside 0..100")
        for edge in ("rise", "fall"):
            lo = a[f"slew_lower_threshold_pct_{edge}"]
            hi = a[f"slew_upper_threshold_pct_{edge}"]
            if not lo < hi:
                raise KitError(f"{src}: slew_lower_threshold_pct_{edge} = {lo} is not below "
                               f"slew_upper_threshold_pct_{edge} = {hi}")
        if not a["slew_derate_from_library"] > 0:
            raise KitError(f"{src}: slew_derate_from_library = {a['slew_derate_from_library']} "
                           "is not > 0")
        if not a["default_max_transition"] > 0:
            raise KitError(f"{src}: default_max_transition = {a['default_max_transition']} "
                           "is not > 0")
        for name in UNITS:
            _unit_si(src, name, a[name])
        _cap_unit_f(src, a["capacitive_load_unit"])

    def pct(self, name: str) -> float:
        """Return a threshold attribute in percent of the swing."""
        if name not in THRESHOLDS:
            raise KitError(f"{self.source}: {name} is not a threshold attribute")
        return float(self.attrs[name])

    @property
    def derate(self) -> float:
        return float(self.attrs["slew_derate_from_library"])

    @property
    def time_unit_s(self) -> float:
        return _unit_si(self.source, "time_unit", self.attrs["time_unit"])

    @property
    def voltage_unit_v(self) -> float:
        return _unit_si(self.source, "voltage_unit", self.attrs["voltage_unit"])

    @property
    def current_unit_a(self) -> float:
        return _unit_si(self.source, "current_unit", self.attrs["current_unit"])

    @property
    def leakage_power_unit_w(self) -> float:
        return _unit_si(self.source, "leakage_power_unit", self.attrs["leakage_power_unit"])

    @property
    def pulling_resistance_unit_ohm(self) -> float:
        return _unit_si(self.source, "pulling_resistance_unit",
                        self.attrs["pulling_resistance_unit"])

    @property
    def cap_unit_f(self) -> float:
        return _cap_unit_f(self.source, self.attrs["capacitive_load_unit"])

    @property
    def default_max_transition(self) -> float:
        """In time_unit."""
        return float(self.attrs["default_max_transition"])

    def liberty_lines(self) -> list[str]:
        """Return the attributes as Liberty text, in file order, values unchanged."""
        lines = []
        for name, v in self.attrs.items():
            if isinstance(v, list):
                lines.append(f"{name} ({', '.join(_fmt(x) for x in v)}) ;")
            else:
                lines.append(f"{name} : {_fmt(v)} ;")
        return lines


_CELL_GROUP = re.compile(r"^\s*cell\s*\(")


def _header_text(path: Path) -> str:
    """Return the library header of a Liberty file as a complete library group."""
    # Read up to the first `cell (`, because liberty-parser takes tens of seconds on a whole file.
    lines = []
    with path.open(encoding="utf-8", errors="strict") as f:
        for line in f:
            if _CELL_GROUP.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def read_header(path: Path) -> Header:
    """Return the required header attributes of a Liberty file, read with liberty-parser."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such Liberty file")
    try:
        text = _header_text(path)
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"{path}: cannot read: {e}") from e
    try:
        lib = liberty.parser.parse_liberty(text)
    except Exception as e:  # liberty-parser raises assorted types
        raise KitError(f"{path}: liberty-parser failed on the library header: {e}") from e
    if lib.group_name != "library" or len(lib.args) != 1:
        raise KitError(f"{path}: top group is {lib.group_name} {lib.args}, not library (name)")

    # Keep the required attributes
    attrs: dict[str, object] = {}
    for a in lib.attributes:
        if a.name in REQUIRED:
            if a.name in attrs:
                raise KitError(f"{path}: attribute {a.name} is given twice")
            attrs[a.name] = a.value
    library = _text(lib.args[0])
    if not library:
        raise KitError(f"{path}: library name {lib.args[0]!r} is not a name")
    return Header(source=path, library=library, attrs=attrs)


def header_for(kit: str, process: str, vdd: float, temp: float) -> Header:
    return read_header(shipped_liberty(kit, process, vdd, temp))


def _cell_text(path: Path, cell: str) -> str:
    """Return one cell's group of a shipped Liberty, wrapped in a library group."""
    head = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)')
    lines: list[str] = []
    depth = 0
    with path.open(encoding="utf-8") as f:
        for line in f:
            if not lines and not head.match(line):
                continue
            lines.append(line)
            depth += line.count("{") - line.count("}")
            if depth <= 0 and "}" in line:
                break
    if not lines:
        raise KitError(f"{path}: no cell ({cell}) group")
    if depth != 0:
        raise KitError(f"{path}: cell ({cell}) group is not closed")
    return "library (cell_of_kit) {\n" + "".join(lines) + "}\n"


def violation_delay_degrade_pct(kit: str, process: str, vdd: float, temp: float, cell: str) -> float:
    """Return the violation_delay_degrade_pct that every setup_rising and hold_rising group of the
    shipped cell gives; raise KitError unless they agree."""
    path = shipped_liberty(kit, process, vdd, temp)
    try:
        lib = liberty.parser.parse_liberty(_cell_text(path, cell))
    except KitError:
        raise
    except Exception as e:  # liberty-parser raises assorted types
        raise KitError(f"{path}: liberty-parser failed on cell ({cell}): {e}") from e

    # Collect every group's value
    values = set()
    for g in lib.get_groups("cell")[0].get_groups("pin"):
        for t in g.get_groups("timing"):
            if str(t["timing_type"]).strip('"') in ("setup_rising", "hold_rising"):
                v = t["violation_delay_degrade_pct"]
                if v is None:
                    raise KitError(f"{path}: cell {cell} pin {g.args[0]}: a constraint group without "
                                   "violation_delay_degrade_pct")
                try:
                    values.add(float(str(v).strip('"')))
                except ValueError as e:
                    raise KitError(f"{path}: cell {cell}: violation_delay_degrade_pct {v!r} is not a number") from e

    # Require one value within 0..100
    if not values:
        raise KitError(f"{path}: cell {cell} has no setup_rising/hold_rising group")
    if len(values) > 1:
        raise KitError(f"{path}: cell {cell} gives violation_delay_degrade_pct {sorted(values)}")
    pct = values.pop()
    if not 0 < pct < 100:
        raise KitError(f"{path}: cell {cell}: violation_delay_degrade_pct {pct} is not within 0..100")
    return pct


# Read the LEF

def _lef_file(kit: str, cell: str) -> Path:
    lef = kit_dir(kit) / "lef"
    for p in (lef / f"{kit}.lef", lef / f"{cell}.lef"):
        if p.is_file():
            return p
    raise KitError(f"kit {kit}: neither {kit}.lef nor {cell}.lef in {lef}")


def cell_area_um2(kit: str, cell: str) -> float:
    """Return w*h of the cell's MACRO SIZE in the kit's LEF, in um^2, rounded to 1e-4."""
    path = _lef_file(kit, cell)
    text = path.read_text(encoding="utf-8")
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m[1], re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE w BY h")
    try:
        w, h = float(size[1]), float(size[2])
    except ValueError as e:
        raise KitError(f"{path}: MACRO {cell} SIZE {size[1]} BY {size[2]} is not numeric") from e
    if not (w > 0 and h > 0):
        raise KitError(f"{path}: MACRO {cell} SIZE {w} BY {h} is not positive")
    return round(w * h, 4)
