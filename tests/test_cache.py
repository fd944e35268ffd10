"""Simulation cache tests"""
import json
import os
import re
import shutil
import time
from pathlib import Path

import pytest

from escarp import CODE_VERSION, cache
from escarp.cache import Cache, CacheError, expand, key

LIB = """* fake model library
.lib tt
.param corner=1
.include sub/params.spice
.endl tt
.lib ss
.include sub/params_ss.spice
.endl ss
"""

DECK = """* deck
.lib $ESCARP_FAKE_MODELS/models.lib tt
.include ../net/cell.spice
.model src filesource (file="wave.txt" amploffset=[0])
R1 a 0 1k
.control
wrdata tr.dat v(a)
.endc
.end
"""


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A model library with two sections, a cell netlist and a run folder with its deck"""
    # Write the model library
    models = tmp_path / "models"
    (models / "sub").mkdir(parents=True)
    (models / "models.lib").write_text(LIB)
    (models / "sub" / "params.spice").write_text(".param vth0=0.40\n")
    (models / "sub" / "params_ss.spice").write_text(".param vth0=0.45\n")

    # Write netlist and deck
    (tmp_path / "net").mkdir()
    (tmp_path / "net" / "cell.spice").write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (run / "wave.txt").write_text("0 0\n1e-9 1.8\n")
    (run / "deck.sp").write_text(DECK)
    monkeypatch.setenv("ESCARP_FAKE_MODELS", str(models))
    return tmp_path


def deck_key(tree, version=CODE_VERSION):
    return key(tree / "run" / "deck.sp", tree / "run", version)


def flip(path, old, new):
    # Keep the file size
    text = path.read_text()
    assert old in text and len(old) == len(new)
    path.write_text(text.replace(old, new))


def test_same_files_same_key(tree):
    assert deck_key(tree) == deck_key(tree)


def test_expand_inlines_section_include_and_file(tree):
    text = expand(tree / "run" / "deck.sp", tree / "run").decode()
    assert "vth0=0.40" in text  # .lib, section tt, .include
    assert "vth0=0.45" not in text  # section ss uncalled
    assert ".subckt cell" in text
    assert "1e-9 1.8" in text
    assert "set ng_nomodcheck" in text


def test_byte_in_lib_include_is_a_miss(tree):
    before = deck_key(tree)
    flip(tree / "models" / "sub" / "params.spice", "0.40", "0.41")
    assert deck_key(tree) != before
    flip(tree / "models" / "sub" / "params.spice", "0.41", "0.40")
    assert deck_key(tree) == before


def test_memoised_file_change_is_a_miss(tree):
    # Age the file, as an old file is memoised by (path, size, mtime_ns)
    params = tree / "models" / "sub" / "params.spice"
    os.utime(params, (time.time() - 3600, time.time() - 3600))
    before = deck_key(tree)
    assert deck_key(tree) == before
    flip(params, "0.40", "0.41")
    assert deck_key(tree) != before


def test_uncalled_section_is_not_hashed(tree):
    before = deck_key(tree)
    flip(tree / "models" / "sub" / "params_ss.spice", "0.45", "0.46")
    assert deck_key(tree) == before


@pytest.mark.parametrize("path, old, new", [
    ("run/.spiceinit", "hsa", "hsx"),
    ("run/wave.txt", "1.8", "1.7"),
    ("net/cell.spice", "1k", "2k"),
    ("models/models.lib", "corner=1", "corner=2"),
    ("run/deck.sp", "1k", "2k"),
])
def test_byte_anywhere_is_a_miss(tree, path, old, new):
    before = deck_key(tree)
    flip(tree / path, old, new)
    assert deck_key(tree) != before


def test_code_version_is_a_miss(tree):
    assert deck_key(tree, "0.1.0") != deck_key(tree, "0.1.1")


def test_key_does_not_depend_on_location(tree, tmp_path_factory, monkeypatch):
    # Copy the tree elsewhere
    before = deck_key(tree)
    other = tmp_path_factory.mktemp("copy") / "tree"
    shutil.copytree(tree, other)
    monkeypatch.setenv("ESCARP_FAKE_MODELS", str(other / "models"))
    assert deck_key(other) == before


@pytest.mark.parametrize("path", ["models/sub/params.spice", "net/cell.spice", "run/wave.txt", "run/.spiceinit"])
def test_missing_file_raises(tree, path):
    (tree / path).unlink()
    with pytest.raises(CacheError):
        deck_key(tree)


def test_missing_section_raises(tree):
    flip(tree / "models" / "models.lib", ".lib tt", ".lib tx")
    with pytest.raises(CacheError, match="no section .lib tt"):
        deck_key(tree)


def test_unset_variable_raises(tree, monkeypatch):
    monkeypatch.delenv("ESCARP_FAKE_MODELS")
    with pytest.raises(CacheError, match="unexpanded variable"):
        deck_key(tree)


def test_include_cycle_raises(tree):
    (tree / "net" / "cell.spice").write_text(".include cell.spice\n")
    with pytest.raises(CacheError, match="cycle"):
        deck_key(tree)


def test_file_ref_in_comment_is_not_followed(tree):
    (tree / "run" / "deck.sp").write_text("* see file=nothing.txt\n" + DECK)
    deck_key(tree)


def test_kit_tt_section_keys(monkeypatch, tmp_path):
    # Include the kit through $PDK_ROOT
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = run / "deck.sp"
    deck.write_text(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.end\n")
    text = expand(deck, run)
    assert re.search(rb"\.subckt\s+sky130_fd_pr__nfet_01v8\s", text)

    # Key the deck twice
    assert key(deck, run, CODE_VERSION) == key(deck, run, CODE_VERSION)


KEY = "a" * 64


def test_store_round_trip(tmp_path):
    store = Cache(tmp_path)
    assert store.get(KEY) is None
    store.put(KEY, {"cell_rise": [1.5e-11, 2.0e-11]}, {"job": "j"})
    assert store.get(KEY) == {"cell_rise": [1.5e-11, 2.0e-11]}
    assert store.meta(KEY) == {"job": "j"}
    assert sorted(p.name for p in (tmp_path / KEY).iterdir()) == ["measures.json", "meta.json"]


@pytest.mark.parametrize("text", ['{"a": 1', "", "[1, 2]", '{"a": NaN}', '{"a": Infinity}', "\xff"])
def test_corrupt_entry_is_a_miss(tmp_path, text):
    (tmp_path / KEY).mkdir()
    (tmp_path / KEY / "measures.json").write_text(text, encoding="latin-1")
    assert Cache(tmp_path).get(KEY) is None


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_measure_is_not_stored(tmp_path, value):
    store = Cache(tmp_path)
    with pytest.raises(ValueError):
        store.put(KEY, {"a": value}, {})
    assert store.get(KEY) is None
    assert not (tmp_path / KEY / "measures.json").exists()


@pytest.mark.parametrize("bad", ["", "../x", "A" * 64, "a" * 63])
def test_bad_key_rejected(tmp_path, bad):
    with pytest.raises(ValueError):
        Cache(tmp_path).get(bad)


def test_put_is_atomic_on_failure(tmp_path, monkeypatch):
    store = Cache(tmp_path)
    store.put(KEY, {"a": 1}, {})

    # Fail a second put's rename
    def boom(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(cache.os, "replace", boom)
    with pytest.raises(OSError):
        store.put(KEY, {"a": 2}, {})
    monkeypatch.undo()

    # Find the first entry whole
    assert store.get(KEY) == {"a": 1}
    assert sorted(p.name for p in (tmp_path / KEY).iterdir()) == ["measures.json", "meta.json"]
    assert json.loads((tmp_path / KEY / "measures.json").read_text()) == {"a": 1}


def test_inc_and_quoted_forms(tree):
    deck = tree / "run" / "deck.sp"
    deck.write_text(DECK.replace(".include ../net/cell.spice", '.INC "../net/cell.spice"'))
    assert b".subckt cell" in expand(deck, tree / "run")


def test_file_ref_in_included_file_is_a_miss(tree):
    (tree / "net" / "tab.txt").write_text("0 1\n")
    (tree / "net" / "cell.spice").write_text(".model t table2d (file='tab.txt')\n")
    before = deck_key(tree)
    flip(tree / "net" / "tab.txt", "0 1", "0 2")
    assert deck_key(tree) != before


def test_code_version_follows_measure_code(tmp_path):
    """One byte changed in a measurement module changes the version every cache key holds."""
    import escarp

    # Copy the package
    base = Path(escarp.__file__).resolve().parent
    copy = tmp_path / "escarp"
    shutil.copytree(base, copy, ignore=shutil.ignore_patterns("__pycache__"))
    files = escarp.MEASURE_CODE + ("nldm/constraints.py",)
    base_version = escarp.code_version(copy, files)
    assert base_version == escarp.code_version(base, files)

    # Touch the job's own module
    path = copy / "nldm" / "constraints.py"
    path.write_bytes(path.read_bytes() + b" ")
    assert escarp.code_version(copy, files) != base_version

    # Touch code outside measurement
    path = copy / "cli.py"
    path.write_bytes(path.read_bytes() + b" ")
    shutil.copy(base / "nldm" / "constraints.py", copy / "nldm" / "constraints.py")
    assert escarp.code_version(copy, files) == base_version

    # Touch shared measurement code
    path = copy / "measure.py"
    path.write_bytes(path.read_bytes() + b" ")
    assert escarp.code_version(copy, files) != base_version

    # Remove measure.py
    path.unlink()
    with pytest.raises(FileNotFoundError):
        escarp.code_version(copy, files)


def test_job_code_version_names_the_measure_module():
    import functools
    from escarp import jobs
    from escarp.nldm import clock_to_q, constraints
    clock_to_q_version = jobs.job_code_version(functools.partial(clock_to_q.measure_job, n=1))
    constraints_version = jobs.job_code_version(constraints.measure_job)
    assert (clock_to_q_version != constraints_version and clock_to_q_version.startswith(escarp_release())
            and constraints_version.startswith(escarp_release()))


def escarp_release():
    import escarp
    return escarp.RELEASE + "+"
