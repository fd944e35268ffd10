"""Netlist step"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from escarp.kit import PDK, kit_dir
from .folder import write_atomic


class NetlistError(Exception):
    """A netlist that cannot be made or used; the message names cell, file and cause."""


def _kit_spice(kit: str) -> Path:
    return kit_dir(kit) / "spice" / f"{kit}.spice"


def _pdk_rel(path: Path) -> str:
    """Return a kit path as `$PDK_ROOT/...`, because the netlist is hashed into every cache key."""
    root = Path(os.environ["PDK_ROOT"])
    try:
        return "$PDK_ROOT/" + path.relative_to(root).as_posix()
    except ValueError:
        return path.as_posix()


def _logical(lines: list[str]) -> list[tuple[int, int, str]]:
    """Return (first, last physical line index, joined text) of each SPICE line with its `+` lines."""
    out: list[tuple[int, int, str]] = []
    for i, raw in enumerate(lines):
        s = raw.rstrip("\n")
        if s.startswith("+") and out:
            first, _, text = out[-1]
            out[-1] = (first, i, text + " " + s[1:].strip())
        else:
            out.append((i, i, s.strip()))
    return out


def _block(lines: list[str], cell: str, where: Path | str):
    """Return (logical index of .subckt, its ports, logical lines up to .ends) of `cell`."""
    log = _logical(lines)
    for k, (_, _, text) in enumerate(log):
        tok = text.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            if any("=" in p for p in ports):
                raise NetlistError(f"{where}: .subckt {cell} has parameters; not handled: {text}")
            for j in range(k + 1, len(log)):
                t = log[j][2].split()
                if t and t[0].lower() == ".ends":
                    return k, ports, log[k:j + 1]
                if t and t[0].lower() == ".subckt":
                    break
            raise NetlistError(f"{where}: .subckt {cell} has no .ends")
    raise NetlistError(f"{where}: no .subckt {cell}")


def _read_lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text(encoding="utf-8").splitlines(keepends=True)
    except OSError as e:
        raise NetlistError(f"{path}: cannot read: {e}") from e


def kit_ports(kit: str, cell: str) -> list[str]:
    """Return the port order of the kit's `.subckt <cell>` in libs.ref/<kit>/spice/<kit>.spice."""
    path = _kit_spice(kit)
    return _block(_read_lines(path), cell, path)[1]


def plain(kit: str, cell: str, out: Path) -> Path:
    """Write the kit's subcircuit of `cell` alone to `out`."""
    src = _kit_spice(kit)
    lines = _read_lines(src)
    _, _, block = _block(lines, cell, src)
    first, last = block[0][0], block[-1][1]
    text = (f"* {cell}: the subcircuit of {_pdk_rel(src)}, copied alone; "
            f"written by escarp.netlist.plain\n"
            + "".join(l if l.endswith("\n") else l + "\n" for l in lines[first:last + 1]))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(out, text)
    return out


# Rewrite netlists

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(s: str) -> float:
    """Return a SPICE number with its scale suffix, '0.0769f' -> 7.69e-17."""
    m = _NUM.fullmatch(s)
    if not m:
        raise NetlistError(f"{s!r} is not a SPICE number")
    return float(m[1]) * _SCALE.get((m[2] or "").lower(), 1.0)


def set_port_order(text: str, cell: str, ports: list[str], where: str = "netlist") -> str:
    """Return `text` with the `.subckt <cell>` ports put in `ports` order (same set of names)."""
    lines = text.splitlines(keepends=True)
    _, have, block = _block(lines, cell, where)
    missing = [p for p in ports if p not in have]
    extra = [p for p in have if p not in ports]
    if missing or extra or len(set(have)) != len(have) or len(have) != len(ports):
        raise NetlistError(
            f"{where}: ports of .subckt {cell} are {' '.join(have)}; the kit's are "
            f"{' '.join(ports)} (missing: {' '.join(missing) or '-'}; extra: {' '.join(extra) or '-'})")
    first, last, _ = block[0]
    head = lines[:first]
    tail = lines[last + 1:]
    return "".join(head) + f".subckt {cell} {' '.join(ports)}\n" + "".join(tail)


def tidy_caps(text: str, cell: str, where: str = "netlist") -> tuple[str, int]:
    """Return the text, with the capacitors of value 0 dropped and the rest sorted and renumbered,
    and the number dropped."""
    # Sort them, because Magic's order and names change from run to run.
    lines = text.splitlines(keepends=True)
    _, _, block = _block(lines, cell, where)
    first, last = block[0][0], block[-1][1]
    body = block[1:-1]
    caps, others, dropped = [], [], 0
    for a, b, t in body:
        tok = t.split()
        if tok and tok[0][0] in "cC":
            if len(tok) != 4:
                raise NetlistError(f"{where}: capacitor line not of the form C n1 n2 value: {t}")
            try:
                value = spice_number(tok[3])
            except NetlistError as e:
                raise NetlistError(f"{where}: {e} in capacitor line: {t}") from e
            if value == 0.0:
                dropped += 1
                continue
            caps.append(tok[1:])
        else:
            others.append("".join(lines[a:b + 1]))
    caps.sort()
    out = ["".join(lines[first:block[0][1] + 1])] + others
    out += [f"C{i} {n1} {n2} {v}\n" for i, (n1, n2, v) in enumerate(caps)]
    out += [lines[last] if lines[last].endswith("\n") else lines[last] + "\n"]
    return "".join(lines[:first] + out + lines[last + 1:]), dropped


# Find the nodes

_TWO = "CRLDVIBFH"   # n+ n-
_FOUR = "MEG"        # d g s b, or n+ n- nc+ nc-


def subckt_nodes(path: Path, cell: str) -> set[str]:
    """Return every net of `.subckt <cell>` in `path`, its ports and every element's nodes."""
    _, ports, block = _block(_read_lines(path), cell, path)
    nodes = set(ports)
    for _, _, t in block[1:-1]:
        tok = t.split()
        if not tok or tok[0].startswith("*"):
            continue
        kind = tok[0][0].upper()
        if kind == "X":
            pos = [x for x in tok[1:] if "=" not in x]
            if len(pos) < 2:
                raise NetlistError(f"{path}: .subckt {cell}: unparsed instance line: {t}")
            nodes.update(pos[:-1])
        elif kind in _TWO and len(tok) >= 3:
            nodes.update(tok[1:3])
        elif kind in _FOUR and len(tok) >= 5:
            nodes.update(tok[1:5])
        else:
            raise NetlistError(f"{path}: .subckt {cell}: unparsed line: {t}")
    return nodes


def check_node(path: Path, cell: str, node: str) -> None:
    """Raise NetlistError unless `node` (the CSM's node x) is a net of `.subckt <cell>` in `path`."""
    if node not in subckt_nodes(path, cell):
        raise NetlistError(f"{path}: node {node} is not a net of .subckt {cell}")


# Extract with Magic

_MAGIC_SCRIPT = """\
load {cell} -dereference
extract path {{{workdir}}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice -o {{{raw}}}
quit -noprompt
"""


def _tail(path: Path, n: int = 30) -> str:
    try:
        return "".join(path.read_text(encoding="utf-8", errors="replace").splitlines(True)[-n:])
    except OSError:
        return "(no log)"


def _magic_version(magic: str) -> str:
    try:
        r = subprocess.run([magic, "--version"], stdin=subprocess.DEVNULL, capture_output=True,
                           text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise NetlistError(f"{magic} --version failed: {e}") from e
    version = r.stdout.strip()
    if r.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise NetlistError(f"{magic} --version: exit {r.returncode}, output {r.stdout!r}{r.stderr!r}")
    return version


def extract(kit: str, cell: str, out: Path, workdir: Path) -> Path:
    """Write the Magic C-only extraction of `cell`, ports in the kit's order, to `out`."""
    # Find Magic and its inputs
    magic = shutil.which("magic")
    if magic is None:
        raise NetlistError(f"{cell}: Magic (magic) is not on PATH")
    mag = kit_dir(kit) / "mag" / f"{cell}.mag"
    if not mag.is_file():
        raise NetlistError(f"{cell}: no layout {mag}")
    rc = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"
    if not rc.is_file():
        raise NetlistError(f"{cell}: no Magic startup file {rc}")
    ports = kit_ports(kit, cell)
    version = _magic_version(magic)

    # Write the script
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    raw = workdir / f"{cell}.magic.spice"
    log = workdir / "magic.log"
    raw.unlink(missing_ok=True)  # never take an earlier run's output
    script = workdir / "extract.tcl"
    write_atomic(script, _MAGIC_SCRIPT.format(cell=cell, workdir=workdir, raw=raw))
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name]

    # Run in workdir, because ext2spice reads the .ext from there and elsewhere writes nothing.
    try:
        with log.open("w", encoding="utf-8") as f:
            r = subprocess.run(cmd, cwd=workdir, stdin=subprocess.DEVNULL, stdout=f,
                               stderr=subprocess.STDOUT, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise NetlistError(f"{cell}: Magic failed to run: {e}\n{_tail(log)}") from e
    if r.returncode != 0:
        raise NetlistError(f"{cell}: Magic exited {r.returncode}; log {log}:\n{_tail(log)}")
    if not raw.is_file():
        raise NetlistError(f"{cell}: Magic wrote no {raw.name}; log {log}:\n{_tail(log)}")

    # Order ports, tidy capacitors
    text = raw.read_text(encoding="utf-8")
    try:
        text = set_port_order(text, cell, ports, where=str(raw))
        text, dropped = tidy_caps(text, cell, where=str(raw))
    except NetlistError as e:
        raise NetlistError(f"{e}\nMagic log {log}:\n{_tail(log)}") from e

    # Write the netlist, paths relative
    steps = "; ".join(_MAGIC_SCRIPT.format(cell=cell, workdir="<workdir>",
                                           raw=f"<workdir>/{raw.name}").splitlines())
    header = (
        f"* {cell}: Magic C-only extraction of {_pdk_rel(mag)}\n"
        f"* generator: escarp.netlist.extract; Magic {version}\n"
        f"* command: magic -dnull -noconsole -rcfile {_pdk_rel(rc)} extract.tcl < /dev/null\n"
        f"* extract.tcl: {steps}\n"
        f"* ports: put in the order of the kit's .subckt ({_pdk_rel(_kit_spice(kit))})\n"
        f"* capacitors: {dropped} of value 0 dropped; the rest sorted by node pair and renumbered\n"
    )
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(out, header + text)
    return out
