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
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(build)], stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline().strip() == "held"
    yield build, process
    process.kill()
    process.wait()


def test_second_build_on_a_locked_folder_fails_and_touches_nothing(holder, capsys):
    build, process = holder
    before = _tree(build)
    t0 = time.monotonic()
    assert main(["build", "--build", str(build), "--cells", "sky130_fd_sc_hd__dfxtp_1"]) == 1
    assert time.monotonic() - t0 < 5
    assert f"build folder {build} in use by pid {process.pid}" in capsys.readouterr().err
    assert _tree(build) == before


@pytest.mark.parametrize("command", [["netlists"], ["cases"], ["csm"]])
def test_other_writers_take_the_lock(holder, capsys, command):
    build, process = holder
    assert main(command + ["--build", str(build)]) == 1
    assert f"in use by pid {process.pid}" in capsys.readouterr().err


def test_lock_is_free_after_its_holder_ends(holder):
    build, process = holder
    process.kill()
    process.wait()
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


# Write atomically

def test_write_atomic_new_and_replaced(tmp_path):
    path = tmp_path / "a.lib"
    folder.write_atomic(path, "one\n")
    assert path.read_text() == "one\n" and oct(path.stat().st_mode & 0o777) == "0o644"
    folder.write_atomic(path, "two\n")
    assert path.read_text() == "two\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["a.lib"]


@pytest.mark.parametrize("step", ["fsync", "replace"])
def test_write_atomic_cut_short_leaves_the_old_file(tmp_path, monkeypatch, step):
    path = tmp_path / "a.lib"
    path.write_text("old\n")

    # Interrupt one write step
    def cut(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(folder.os, step, cut)
    with pytest.raises(KeyboardInterrupt):
        folder.write_atomic(path, "new\n" * 1000)
    assert path.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["a.lib"]


def test_write_atomic_cut_short_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setattr(folder.os, "replace", lambda *a: (_ for _ in ()).throw(OSError("disk full")))
    with pytest.raises(OSError, match="disk full"):
        folder.write_atomic(tmp_path / "a.csm.json", "{}\n")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("module", ["build.py", "netlist.py", "waveforms.py", "jobs.py", "cache.py",
                                    "csm/model.py", "csm/playback.py", "csm/dc.py"])
def test_outputs_are_written_atomically(module):
    """Liberty, summary, CSM, netlist and case files use no plain write_text or open(..., "w")"""
    tree = ast.parse((ROOT / "escarp" / module).read_text())
    plain = [node.lineno for node in ast.walk(tree)
             if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "write_text"]
    opened = [node.lineno for node in ast.walk(tree)
              if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "open"
              and any(isinstance(argument, ast.Constant) and "w" in str(argument.value) for argument in node.args[1:])]
    assert plain == [] and opened == [], f"escarp/{module}: lines {plain + opened}"
