from pathlib import Path

import pytest

from escarp import pending
from escarp.cli import main

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return p


def test_project_list_reads_and_holds_no_accuracy_gate():
    text, ok = pending.report(ROOT / "signoff" / "pending")
    assert ok, text


@pytest.mark.parametrize("key", [
    "escarp:reference",
    "escarp:reference:tt_027C_1v80/extracted",
    "escarp:arcs:sky130_fd_sc_hd__dfxtp_1/tt_027C_1v80/delay/CLK-Q/fall",
    "escarp:arcs:sky130_fd_sc_hd__dfxtp_1/tt_027C_1v80/slew/CLK-Q/rise/between",
    "escarp:spec:csm_playback",
    "escarp:spec:csm_fast_edges",
    "escarp:spec:paths",
])
def test_accuracy_gate_fails(tmp_path, key):
    text, ok = pending.report(write(tmp_path, f"brief:cell:x not built\n{key} 7% off\n"))
    assert not ok and key in text


@pytest.mark.parametrize("key", [
    "escarp:arcs:sky130_fd_sc_hd__dfxtp_1/tt_027C_1v80/setup/CLK-D/rise",   # not an accuracy gate
    "escarp:liberty:sky130_fd_sc_hd__dfxtp_1/tt_027C_1v80/present",         # a left-out cell
    "brief:csm:playback-subcircuit",                                          # a part not built
])
def test_other_rows_pass(tmp_path, key):
    text, ok = pending.report(write(tmp_path, f"# comment\n\n{key} reason here\n"))
    assert ok and key in text


@pytest.mark.parametrize("text", ["brief:cell:x\n", "no-colon-key reason\n", "   brief:x:y\n"])
def test_garbled_row_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))


def test_missing_list_fails(tmp_path, capsys):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "nope")
    assert main(["pending", str(tmp_path / "nope")]) == 1


def test_cli_exit_codes(tmp_path, capsys):
    assert main(["pending", str(write(tmp_path, "brief:a:b reason\n"))]) == 0
    assert main(["pending", str(write(tmp_path, "x:reference median 12%\n"))]) == 1
    assert "ACCURACY GATE" in capsys.readouterr().out
