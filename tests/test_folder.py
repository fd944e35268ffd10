"""Build folder lock and atomic writes"""
import ast
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from escarp import folder
from escarp.cli import main

ROOT = Path(__file__).resolve().parents[1]

HOLDER = """
import sys, time
from escarp import folder
with folder.locked(sys.argv[1]):
    print("held", flush=True)
    time.sleep(60)
"""


def _tree(path: Path) -> dict[str, float]:
    return {str(p.relative_to(path)): p.stat().st_mtime_ns for p in path.rglob("*")}


@pytest.fixture
def holder(tmp_path):
    """Another process that holds tmp_path/build."""
    build = tmp_path / "build"
    proc = subprocess.Popen([sys.executable, "-c", HOLDER, str(build)], stdout=subprocess.PIPE, text=True)
    assert proc.stdout.readline().strip() == "held"
    yield build, proc
    proc.kill()
    proc.wait()


def test_second_build_on_a_locked_folder_fails_and_touches_nothing(holder, capsys):
    build, proc = holder
    before = _tree(build)
    t0 = time.monotonic()
    assert main(["build", "--build", str(build), "--cells", "sky130_fd_sc_hd__dfxtp_1"]) == 1
    assert time.monotonic() - t0 < 5
    assert f"build folder {build} in use by pid {proc.pid}" in capsys.readouterr().err
    assert _tree(build) == before


@pytest.mark.parametrize("command", [["netlists"], ["cases"], ["csm"]])
def test_other_writers_take_the_lock(holder, capsys, command):
    build, proc = holder
    assert main(command + ["--build", str(build)]) == 1
    assert f"in use by pid {proc.pid}" in capsys.readouterr().err


def test_lock_is_free_after_its_holder_ends(holder):
    build, proc = holder
    proc.kill()
    proc.wait()
    with folder.locked(build):
        assert (build / folder.LOCK_NAME).read_text().strip() == str(os.getpid())


def test_lock_is_free_after_the_block(tmp_path):
    with folder.locked(tmp_path / "b"):
        pass
    with folder.locked(tmp_path / "b"):
        pass


def test_two_holders_in_one_process_collide(tmp_path):
    with folder.locked(tmp_path / "b"):
        with pytest.raises(folder.FolderError, match=f"in use by pid {os.getpid()}"):
            with folder.locked(tmp_path / "b"):
                pass


# Atomic writes

def test_write_atomic_new_and_replaced(tmp_path):
    p = tmp_path / "a.lib"
    folder.write_atomic(p, "one\n")
    assert p.read_text() == "one\n" and oct(p.stat().st_mode & 0o777) == "0o644"
    folder.write_atomic(p, "two\n")
    assert p.read_text() == "two\n"
    assert [q.name for q in tmp_path.iterdir()] == ["a.lib"]


@pytest.mark.parametrize("step", ["fsync", "replace"])
def test_write_atomic_cut_short_leaves_the_old_file(tmp_path, monkeypatch, step):
    p = tmp_path / "a.lib"
    p.write_text("old\n")

    def cut(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(folder.os, step, cut)
    with pytest.raises(KeyboardInterrupt):
        folder.write_atomic(p, "new\n" * 1000)
    assert p.read_text() == "old\n"
    assert [q.name for q in tmp_path.iterdir()] == ["a.lib"]


def test_write_atomic_cut_short_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setattr(folder.os, "replace", lambda *a: (_ for _ in ()).throw(OSError("disk full")))
    with pytest.raises(OSError, match="disk full"):
        folder.write_atomic(tmp_path / "a.csm.json", "{}\n")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("module", ["build.py", "netlist.py", "waveforms.py", "jobs.py", "cache.py",
                                    "csm/model.py", "csm/playback.py", "csm/dc.py"])
def test_outputs_are_written_atomically(module):
    """Liberty, summary, CSM, netlist and case files: no plain write_text or open(..., "w")."""
    tree = ast.parse((ROOT / "escarp" / module).read_text())
    plain = [n.lineno for n in ast.walk(tree)
             if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.func.attr == "write_text"]
    opened = [n.lineno for n in ast.walk(tree)
              if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id == "open"
              and any(isinstance(a, ast.Constant) and "w" in str(a.value) for a in n.args[1:])]
    assert plain == [] and opened == [], f"escarp/{module}: lines {plain + opened}"
