"""Netlist extraction tests"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from escarp.kit import KitError
from escarp.netlist import (NetlistError, check_node, extract, kit_ports, plain, set_port_order,
                            spice_number, subckt_nodes, tidy_caps)

KIT = "sky130_fd_sc_hd"
DFF = f"{KIT}__dfxtp_1"
ICG = f"{KIT}__dlclkp_2"
X_DFF = "a_1059_315#"
X_ICG = "a_957_369#"
CASES = Path(__file__).parent / "cases"


def _subckt_line(path: Path, cell: str) -> list[str]:
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            return tokens[2:]
    raise AssertionError(f"no .subckt {cell} in {path}")


def _caps(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line[:1] in ("C", "c")]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory) -> tuple[Path, Path]:
    folder = tmp_path_factory.mktemp("extract")
    out = extract(KIT, DFF, folder / f"{DFF}.spice", folder / "work")
    return out, folder / "work"


# Read the kit's subcircuit

def test_kit_ports_continuation():
    # Read sdfbbn_1, whose .subckt line continues on a `+` line holding Q Q_N
    ports = kit_ports(KIT, f"{KIT}__sdfbbn_1")
    assert ports[-2:] == ["Q", "Q_N"] and "VPWR" in ports


def test_kit_ports_no_cell():
    with pytest.raises(NetlistError, match=f"no .subckt {KIT}__nocell"):
        kit_ports(KIT, f"{KIT}__nocell")


def test_kit_ports_nokit():
    with pytest.raises(KitError, match="nokit"):
        kit_ports("nokit", DFF)


def test_plain(tmp_path):
    out = plain(KIT, DFF, tmp_path / "sub" / f"{DFF}.spice")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("*") and "escarp.netlist.plain" in lines[0]
    assert f"$PDK_ROOT/sky130A/libs.ref/{KIT}/spice/{KIT}.spice" in lines[0]
    assert os.environ["PDK_ROOT"] not in out.read_text()
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1
    assert lines[-1].lower() == ".ends"
    assert _subckt_line(out, DFF) == kit_ports(KIT, DFF)
    check_node(out, DFF, X_DFF)


# Extract with Magic

def test_extract_port_order(extracted):
    out, _ = extracted
    assert _subckt_line(out, DFF) == kit_ports(KIT, DFF)


def test_extract_x_node(extracted):
    check_node(extracted[0], DFF, X_DFF)


def test_extract_header(extracted):
    out, _ = extracted
    head = [line for line in out.read_text().splitlines()[:8] if line.startswith("*")]
    text = "\n".join(head)
    assert "escarp.netlist.extract" in text
    assert re.search(r"Magic \d+\.\d+\.\d+", text)
    assert "magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" in text
    assert "ext2spice cthresh 0" in text and "quit -noprompt" in text
    assert os.environ["PDK_ROOT"] not in out.read_text()


def test_extract_zero_caps_dropped(extracted):
    out, work = extracted
    raw = _caps((work / f"{DFF}.magic.spice").read_text())
    kept = _caps(out.read_text())
    zero = [cap for cap in raw if spice_number(cap[3]) == 0.0]
    assert all(spice_number(cap[3]) > 0 for cap in kept)
    assert len(kept) + len(zero) == len(raw)
    assert sorted(cap[1:] for cap in kept) == sorted(cap[1:] for cap in raw if spice_number(cap[3]) != 0.0)
    match = re.search(r"capacitors: (\d+) of value 0 dropped", out.read_text())
    assert match and int(match[1]) == len(zero)


def test_extract_same_bytes(extracted, tmp_path):
    # Extract again, as Magic orders and names capacitors differently run to run
    again = extract(KIT, DFF, tmp_path / "again.spice", tmp_path / "work")
    assert again.read_bytes() == extracted[0].read_bytes()


def test_extract_dlclkp_2(tmp_path):
    out = extract(KIT, ICG, tmp_path / f"{ICG}.spice", tmp_path / "work")
    assert _subckt_line(out, ICG) == kit_ports(KIT, ICG)
    check_node(out, ICG, X_ICG)


def test_extract_no_layout(tmp_path):
    with pytest.raises(NetlistError, match="no layout"):
        extract(KIT, f"{KIT}__nocell", tmp_path / "x.spice", tmp_path / "work")


def test_extract_nokit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        extract("nokit", DFF, tmp_path / "x.spice", tmp_path / "work")


def test_extract_magic_missing(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(NetlistError, match="not on PATH"):
        extract(KIT, DFF, tmp_path / "x.spice", tmp_path / "work")


def _fake_magic(tmp_path, monkeypatch, body: str) -> None:
    """A `magic` on PATH that answers --version and otherwise runs `body` (sh)"""
    folder = tmp_path / "bin"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text('#!/bin/sh\nif [ "$1" = "--version" ]; then echo 8.3.629; exit 0; fi\n' + body + "\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_extract_magic_nonzero_exit(tmp_path, monkeypatch):
    _fake_magic(tmp_path, monkeypatch, "echo 'tech file not found'; exit 3")
    with pytest.raises(NetlistError, match=r"(?s)exited 3.*tech file not found"):
        extract(KIT, DFF, tmp_path / "x.spice", tmp_path / "work")


def test_extract_magic_no_output(tmp_path, monkeypatch):
    _fake_magic(tmp_path, monkeypatch, "echo 'exttospice finished.'; exit 0")
    with pytest.raises(NetlistError, match=r"(?s)wrote no .*exttospice finished"):
        extract(KIT, DFF, tmp_path / "x.spice", tmp_path / "work")


def test_extract_port_mismatch(tmp_path, monkeypatch):
    # Leave VNB out of Magic's output, a port mismatch reported with Magic's log tail
    case = CASES / "netlist_ports_missing.spice"
    _fake_magic(tmp_path, monkeypatch,
                f"echo 'exttospice finished.'; cp {case} {DFF}.magic.spice; exit 0")
    with pytest.raises(NetlistError, match=r"(?s)missing: VNB.*exttospice finished"):
        extract(KIT, DFF, tmp_path / "x.spice", tmp_path / "work")


# Order ports, tidy capacitors

def test_port_order_rewrite():
    case = CASES / "netlist_ports_shuffled.spice"
    text = case.read_text()
    new = set_port_order(text, DFF, kit_ports(KIT, DFF), where=str(case))
    assert f".subckt {DFF} {' '.join(kit_ports(KIT, DFF))}\n" in new
    assert "\n+" not in new
    body = lambda netlist: [line for line in netlist.splitlines() if line[:1] in ("X", "C") or line == ".ends"]
    assert body(new) == body(text)


def test_port_order_missing_port():
    case = CASES / "netlist_ports_missing.spice"
    with pytest.raises(NetlistError, match=r"missing: VNB; extra: -"):
        set_port_order(case.read_text(), DFF, kit_ports(KIT, DFF), where=str(case))


def test_port_order_extra_port():
    text = f".subckt {DFF} CLK D VGND VNB VPB VPWR Q Q_N\n.ends\n"
    with pytest.raises(NetlistError, match=r"missing: -; extra: Q_N"):
        set_port_order(text, DFF, kit_ports(KIT, DFF))


def test_port_order_duplicate_port():
    text = f".subckt {DFF} CLK D VGND VNB VPB VPWR Q Q\n.ends\n"
    with pytest.raises(NetlistError, match="ports of"):
        set_port_order(text, DFF, kit_ports(KIT, DFF))


@pytest.mark.parametrize("order", [1, -1])
def test_tidy_caps(order):
    caps = ["C0 b VGND 0.05f", "C1 a VGND 0", "C2 a b 1e-3p", "C3 a VGND 0f", "C4 a VGND 2f"][::order]
    text = ".subckt c a b VGND\nX0 a b VGND VGND n w=1 l=0.15\n" + "\n".join(caps) + "\n.ends\n"
    new, dropped = tidy_caps(text, "c")
    assert dropped == 2
    assert new == (".subckt c a b VGND\nX0 a b VGND VGND n w=1 l=0.15\n"
                   "C0 a VGND 2f\nC1 a b 1e-3p\nC2 b VGND 0.05f\n.ends\n")


def test_tidy_caps_keeps_continued_subckt_line():
    text = ".subckt c a\n+ b VGND\nC1 b VGND 1f\nC0 a VGND 0\n.ends\n"
    assert tidy_caps(text, "c") == (".subckt c a\n+ b VGND\nC0 b VGND 1f\n.ends\n", 1)


@pytest.mark.parametrize("line", ["C9 a b abc", "C9 a b", "C9 a b 1f m=2"])
def test_tidy_caps_garbled(line):
    with pytest.raises(NetlistError, match="C9"):
        tidy_caps(f".subckt c a b\n{line}\n.ends\n", "c")


@pytest.mark.parametrize("s, v", [("0.0769f", 7.69e-17), ("0", 0.0), ("1meg", 1e6), ("1M", 1e-3),
                                  ("2.5e-3p", 2.5e-15), ("420000u", 0.42)])
def test_spice_number(s, v):
    assert spice_number(s) == pytest.approx(v, rel=1e-12, abs=0)


def test_spice_number_garbled():
    with pytest.raises(NetlistError):
        spice_number("f1")


# Check nodes

def test_wrong_node(extracted):
    out, _ = extracted
    with pytest.raises(NetlistError) as error:
        check_node(out, DFF, "a_1059_316#")
    assert "a_1059_316#" in str(error.value) and DFF in str(error.value) and str(out) in str(error.value)


def test_node_of_other_cell(extracted):
    # Ask for dlclkp_2's node
    with pytest.raises(NetlistError, match=re.escape(X_ICG)):
        check_node(extracted[0], DFF, X_ICG)


def test_nodes_cell_not_in_file(extracted):
    with pytest.raises(NetlistError, match=f"no .subckt {ICG}"):
        subckt_nodes(extracted[0], ICG)


def test_nodes_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        subckt_nodes(tmp_path / "absent.spice", DFF)


def test_nodes_unparsed_line(tmp_path):
    path = tmp_path / "q.spice"
    path.write_text(".subckt c a b\nQ1 a b 0 npn\n.ends\n")
    with pytest.raises(NetlistError, match="unparsed line: Q1"):
        subckt_nodes(path, "c")


def test_nodes_include_ports_and_internal(extracted):
    nodes = subckt_nodes(extracted[0], DFF)
    assert set(kit_ports(KIT, DFF)) <= nodes and X_DFF in nodes


# Smoke-test ngspice (about 11 s)

_DECK = """\
* escarp smoke: the extracted {cell} captures D=1 on a CLK rise
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
Vvpwr VPWR 0 {vdd}
Vvgnd VGND 0 0
* D=0 is captured at the first CLK rise (Q low), D=1 at the second (Q rises)
Vd D 0 PWL(0 0 2.4n 0 2.45n {vdd})
Vclk CLK 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3.5n 0 3.55n {vdd})
Xdut CLK D VGND VGND VPWR VPWR Q {cell}
Cl Q 0 5f
.control
tran 2p 4.5n
meas tran qlow FIND v(q) AT=3.5n
meas tran tq WHEN v(q)={half} RISE=1 TD=3.5n
meas tran qend FIND v(q) AT=4.4n
.endc
.end
"""


@pytest.mark.ngspice
def test_ngspice_smoke(extracted, tmp_path):
    # Write the deck
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    vdd = 1.8
    (run / "deck.sp").write_text(_DECK.format(cell=DFF, pdk=os.environ["PDK_ROOT"],
                                              netlist=extracted[0], vdd=vdd, half=vdd / 2))

    # Run and read the log
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    bad = re.findall(r"(?im)^.*(?:error|aborted|failed!|timestep too small|singular).*$", log)
    assert not bad, bad

    # Check Q captures D
    measures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    assert {"qlow", "tq", "qend"} <= measures.keys(), log[-3000:]
    assert measures["qlow"] < 0.1 * vdd
    assert 3.525e-9 < measures["tq"] < 3.525e-9 + 1e-9      # within 1 ns of CLK's 50 % point
    assert measures["qend"] > 0.9 * vdd
