"""Cached job run tests"""

import json
import math

import pytest

from escarp import jobrun, ngspice
from escarp.jobrun import run_cached
from escarp.ngspice import JobError

# Put the RC load's R in an included file, as the playback deck includes the .csm.sp
DECK = """* rc job
.include ../../models/load.spice
V1 in 0 1.8
Xl in out load
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
dc V1 0 1.8 0.6
wrdata dc.dat v(out)
let n = length(v(out))
echo ESCARP_END dc $&n
destroy all
.endc
.end
"""
LOAD = ".subckt load a b\nR1 a b 1k\nR2 b 0 1k\n.ends\n"

# Abort the tran at 250 ps (ABORT_TRAN of test_ngspice.py), then run a clean dc, so that ngspice exits 0
ABORT = """* aborts
V1 in 0 PWL(0 0 1n 1)
R1 in y 1k
B1 x 0 V = v(x) > 0.5 ? 0 : v(y)*2
R2 x 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n
wrdata tr.dat v(x)
let n = length(time)
echo ESCARP_END tr $&n
destroy all
dc V1 0 0.2 0.1
wrdata dc.dat v(x)
let n = length(v(x))
echo ESCARP_END dc $&n
destroy all
.endc
.end
"""


def last_v(run_dir):
    rows = (run_dir / "dc.dat").read_text().split("\n")[1:]
    values = [float(row.split()[1]) for row in rows if row.strip()]
    if len(values) != 4:
        raise ValueError(f"dc.dat: {len(values)} rows")
    return {"v_out_max": values[-1]}


@pytest.fixture
def build(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "load.spice").write_text(LOAD)
    return tmp_path


def entries(build):
    return sorted(path.parent.name for path in (build / "cache").glob("*/measures.json"))


def go(build, deck=DECK, measure=last_v, version="t1", expects=None, **options):
    return run_cached("rc", deck, expects or {"dc": 4}, measure, build, version, **options)


def no_process(monkeypatch):
    def refuse(*a, **k):
        raise AssertionError("a process was started on a hit")
    monkeypatch.setattr(ngspice.subprocess, "Popen", refuse)


def test_miss_then_hit(build, monkeypatch):
    # Run and store
    first = go(build)
    assert not first.hit
    assert first.measures == {"v_out_max": pytest.approx(0.9)}
    assert first.peak_rss_kb > 1000
    assert len(entries(build)) == 1
    meta = json.loads(next((build / "cache").glob("*/meta.json")).read_text())
    assert meta["job"] == "rc" and meta["ngspice_version"] == "45" and meta["peak_rss_kb"] == first.peak_rss_kb

    # Hit without a process
    no_process(monkeypatch)
    second = go(build)
    assert second.hit and second.measures == first.measures
    assert second.cpu_s == 0.0 and second.meta["peak_rss_kb"] == first.peak_rss_kb


def test_byte_in_include_is_a_miss(build):
    go(build)
    (build / "models" / "load.spice").write_text(LOAD.replace("R2 b 0 1k", "R2 b 0 2k"))
    again = go(build)
    assert not again.hit
    assert again.measures["v_out_max"] == pytest.approx(1.2)
    assert len(entries(build)) == 2


def test_code_version_is_a_miss(build):
    go(build, version="t1")
    assert not go(build, version="t2").hit


def test_aborted_run_writes_no_entry(build):
    with pytest.raises(JobError, match="Timestep too small"):
        go(build, deck=ABORT, measure=lambda run_dir: {"x": 1.0}, expects={"tr": None, "dc": 3})
    assert entries(build) == []


def test_failed_measure_writes_no_entry(build):
    def broken(run_dir):
        raise KeyError("cell_rise")
    with pytest.raises(KeyError):
        go(build, measure=broken)
    assert entries(build) == []


@pytest.mark.parametrize("bad", [{}, None, {"a": math.nan}, {"a": math.inf}])
def test_empty_or_non_finite_measure_writes_no_entry(build, bad):
    with pytest.raises((JobError, ValueError)):
        go(build, measure=lambda run_dir: bad)
    assert entries(build) == []


def test_timeout_writes_no_entry(build):
    deck = "* long\nV1 in 0 SIN(0 1 1g)\nR1 in out 1k\nC1 out 0 1p\n.control\nsave v(out)\ntran 1f 1m\n.endc\n.end\n"
    with pytest.raises(JobError, match="time-out"):
        go(build, deck=deck, expects={"tr": None}, timeout_s=1)
    assert entries(build) == []


def test_missing_include_raises_before_running(build, monkeypatch):
    (build / "models" / "load.spice").unlink()
    no_process(monkeypatch)
    with pytest.raises(jobrun.cache.CacheError):
        go(build)
    assert entries(build) == []


@pytest.mark.parametrize("name", ["", "..", "a/b", "../x"])
def test_bad_job_name_rejected(build, name):
    with pytest.raises(ValueError):
        run_cached(name, DECK, {"dc": 4}, last_v, build, "t1")
