"""Mapped netlist check"""
from __future__ import annotations

import argparse
import json
import sys
from collections import Counter
from pathlib import Path

import liberty.parser
from liberty.types import EscapedString

DEFAULT_TOP = "gated_shift"
# One clock gate driving a 4-bit shift register
DEFAULT_EXPECT = {"sky130_fd_sc_hd__dlclkp_2": 1, "sky130_fd_sc_hd__dfxtp_1": 4}


class CheckError(Exception):
    """An input that cannot be read or judged; the message names the file and the cause."""


def _name(v: object) -> str:
    return v.value if isinstance(v, EscapedString) else str(v)


def liberty_cells(path: Path) -> dict[str, set[str]]:
    """Return {cell name: its input, output and inout pin names} of one Liberty file."""
    if not path.is_file():
        raise CheckError(f"{path}: no such Liberty file")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: cannot read: {e}") from e
    try:
        lib = liberty.parser.parse_liberty(text)
    except Exception as e:  # liberty-parser raises assorted types
        raise CheckError(f"{path}: liberty-parser failed: {e}") from e
    if lib.group_name != "library":
        raise CheckError(f"{path}: top group is {lib.group_name}, not library")

    # Collect each cell's pins
    cells: dict[str, set[str]] = {}
    for cell in lib.get_groups("cell"):
        if len(cell.args) != 1:
            raise CheckError(f"{path}: cell group with arguments {cell.args}, not one name")
        name = _name(cell.args[0])
        if name in cells:
            raise CheckError(f"{path}: cell {name} is given twice")
        pins = set()
        for pin in cell.get_groups("pin"):
            if _name(pin["direction"]) in ("input", "output", "inout"):
                pins.update(_name(a) for a in pin.args)
        cells[name] = pins
    if not cells:
        raise CheckError(f"{path}: no cell group")
    return cells


def read_netlist(path: Path) -> dict:
    """Return the `modules` object of a Yosys write_json file, its shape checked down to cell types."""
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist (Yosys write_json output)")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CheckError(f"{path}: not a JSON netlist: {e}") from e
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise CheckError(f"{path}: no 'modules' object; not Yosys write_json output")
    for mname, mod in modules.items():
        cells = mod.get("cells", {}) if isinstance(mod, dict) else None
        if not isinstance(cells, dict):
            raise CheckError(f"{path}: module {mname}: 'cells' is not an object")
        for cname, cell in cells.items():
            if not (isinstance(cell, dict) and isinstance(cell.get("type"), str)
                    and isinstance(cell.get("connections", {}), dict)):
                raise CheckError(f"{path}: module {mname}, cell {cname}: no type or connections")
    return modules


def _is_blackbox(mod: dict) -> bool:
    """Return whether a module is a read_liberty -lib blackbox (a bit string in write_json)."""
    v = mod.get("attributes", {}).get("blackbox", 0)
    return (v.strip("0") != "") if isinstance(v, str) else bool(v)


def check(modules: dict, lib_cells: dict[str, set[str]], top: str,
          expect: dict[str, int]) -> tuple[list[str], Counter]:
    """Return the failures found (none on a pass) and the count of each cell type in `top`."""
    if top not in modules:
        return [f"top module {top} not in the netlist (modules: {', '.join(sorted(modules))})"], Counter()

    # Check the expected cells exist
    fails = []
    for cell in expect:
        if cell not in lib_cells:
            fails.append(f"expected cell {cell} is in none of the written Liberty files")

    # Check every instance of the top module
    counts: Counter = Counter()
    for cname, cell in modules[top].get("cells", {}).items():
        ctype = cell["type"]
        counts[ctype] += 1
        if ctype in lib_cells:
            extra = sorted(set(cell.get("connections", {})) - lib_cells[ctype])
            if extra:
                fails.append(f"{cname} ({ctype}) connects {', '.join(extra)}, not pins of its Liberty cell")
        elif ctype.startswith("$"):
            fails.append(f"{cname}: Yosys internal cell {ctype} left unmapped")
        elif ctype in modules and not _is_blackbox(modules[ctype]):
            fails.append(f"{cname}: instance of module {ctype}, not flattened to library cells")
        else:
            fails.append(f"{cname}: cell type {ctype} is in none of the written Liberty files")

    # Check the counts
    for cell, n in expect.items():
        if counts[cell] != n:
            fails.append(f"{counts[cell]} x {cell} in {top}, expected {n}")
    return fails, counts


def _expect_arg(text: str) -> tuple[str, int]:
    cell, sep, n = text.partition("=")
    if not sep or not cell or not n.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL=N")
    return cell, int(n)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Yosys write_json output")
    parser.add_argument("--liberty", type=Path, action="append", required=True,
                        help="a Liberty file escarp wrote; give each one")
    parser.add_argument("--top", default=DEFAULT_TOP)
    parser.add_argument("--expect", type=_expect_arg, action="append",
                        help=f"CELL=N, exact count in the top module; default {DEFAULT_EXPECT}")
    args = parser.parse_args(argv)
    expect = dict(args.expect) if args.expect else dict(DEFAULT_EXPECT)

    # Read the Liberty files and the netlist
    try:
        lib_cells: dict[str, set[str]] = {}
        for path in args.liberty:
            for name, pins in liberty_cells(path).items():
                if name in lib_cells:
                    raise CheckError(f"{path}: cell {name} is also in another given Liberty file")
                lib_cells[name] = pins
        modules = read_netlist(args.netlist)
    except CheckError as e:
        print(f"check_mapped: FAIL: {e}", file=sys.stderr)
        return 1

    # Check and report
    fails, counts = check(modules, lib_cells, args.top, expect)
    for f in fails:
        print(f"check_mapped: FAIL: {args.netlist}: {f}", file=sys.stderr)
    if fails:
        return 1
    summary = ", ".join(f"{n} x {c}" for c, n in sorted(counts.items()))
    print(f"check_mapped: {args.top}: {summary}; every cell from {len(args.liberty)} written Liberty files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
