"""Command line message tests"""
import shutil
from pathlib import Path

import pytest

from escarp.cli import main

ROOT = Path(__file__).resolve().parents[1]
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def one_line(capsys) -> str:
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    return err[0]


def test_ngspice_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "nokit" / "ngspice"))
    assert main(["build", "--build", str(tmp_path / "build"), "--cells", DFXTP]) == 1
    assert one_line(capsys) == f"escarp: <no deck>: ngspice not found (looked for '{tmp_path}/nokit/ngspice' on PATH)"


def test_pin_without_direction(tmp_path, capsys):
    # Drop the first input direction
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / f"{DFXTP}.toml").read_text()
    (tmp_path / "cells" / f"{DFXTP}.toml").write_text(text.replace('direction = "input"\n', "", 1))
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")

    # Build and expect one message
    assert main(["build", "--root", str(tmp_path), "--build", str(tmp_path / "build")]) == 1
    assert one_line(capsys) == f"escarp: {tmp_path}/cells/{DFXTP}.toml: [[pin]] number 1 has no direction"


def test_pin_of_unknown_direction(tmp_path, capsys):
    # Misspell the first input direction
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / f"{DFXTP}.toml").read_text()
    (tmp_path / "cells" / f"{DFXTP}.toml").write_text(text.replace('direction = "input"', 'direction = "in"', 1))

    # Extract and expect one message
    assert main(["netlists", "--root", str(tmp_path), "--build", str(tmp_path / "build")]) == 1
    assert "pin CLK: direction 'in' is not one of" in one_line(capsys)


def test_pending_list_not_utf8(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_bytes(b"brief:a:b reason \xff\n")
    assert main(["pending", str(path)]) == 1
    assert one_line(capsys) == f"escarp: {path}: not UTF-8 text (byte 17)"


@pytest.mark.parametrize("jobs", ["-1", "0"])
@pytest.mark.parametrize("command", ["build", "csm"])
def test_jobs_below_one(tmp_path, capsys, command, jobs):
    assert main([command, "-j", jobs, "--build", str(tmp_path / "build")]) == 1
    assert one_line(capsys) == f"escarp: -j {jobs}: the number of parallel jobs must be 1 or more"
    assert not (tmp_path / "build").exists()


def test_jobs_of_one_is_taken(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "nokit" / "ngspice"))
    assert main(["build", "-j", "1", "--build", str(tmp_path / "build"), "--cells", DFXTP]) == 1
    assert "ngspice not found" in one_line(capsys)
