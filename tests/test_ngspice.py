"""ngspice job pass rule tests"""

import os
import time

import pytest

from escarp import ngspice
from escarp.ngspice import FAIL_PATTERNS, JobError, check_run, dat_rows, run

HEAD = "set wr_singlescale\nset wr_vecnames\n"

# Read the tran rows, which depend on the timestep control (dc V1 0 1.8 0.1 gives 19)
RC = """* rc, clean
V1 in 0 PWL(0 0 1n 0 1.1n 1.8)
R1 in out 1k
C1 out 0 1p
.control
{head}save v(in) v(out)
tran 10p 5n
wrdata tr.dat v(in) v(out)
let n = length(time)
echo ESCARP_END tr $&n
destroy all
dc V1 0 1.8 0.1
wrdata dc.dat v(out)
let n = length(v(out))
echo ESCARP_END dc {dc_rows}
destroy all
.endc
.end
"""


def rc(dc_rows="$&n"):
    return RC.format(head=HEAD, dc_rows=dc_rows)


# Abort mid-tran, B1 setting x from its own value. ngspice 45 reports "Timestep too small", writes the
# 288 rows it has, runs the clean dc and exits 0.
ABORT_TRAN = """* tran aborts at 250 ps, then a clean dc
V1 in 0 PWL(0 0 1n 1)
R1 in y 1k
B1 x 0 V = v(x) > 0.5 ? 0 : v(y)*2
R2 x 0 1k
.control
{head}tran 1p 2n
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
""".format(head=HEAD)

# Abort the nested dc (11 x 3 points, 33 rows) at V1 = 0.6, V2 = 0 with 6 rows written. reset and op
# then succeed and ngspice exits 0.
ABORT_SWEEP = """* nested dc aborts at V1 = 0.6 V, then a clean op
V1 in 0 0
V2 b 0 0
R1 in y 1k
R3 b y 1k
B1 x 0 V = v(x) > 0.5 ? 0 : v(y)*2
R2 x 0 1k
.control
{head}dc V1 0 1 0.1 V2 0 1 0.5
wrdata dc.dat v(x)
let n = length(v(x))
echo ESCARP_END dc $&n
destroy all
reset
op
wrdata op.dat v(x)
echo ESCARP_END op 1
destroy all
.endc
.end
""".format(head=HEAD)


def test_clean_rc_passes(tmp_path):
    result = run(rc(), tmp_path / "run", {"tr": None, "dc": 19})
    assert result.rows["dc"] == 19
    assert result.rows["tr"] == dat_rows(tmp_path / "run" / "tr.dat") > 100
    assert result.peak_rss_kb > 1000
    assert result.cpu_s > 0
    assert ((tmp_path / "run" / ".spiceinit").read_text()
            == "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    assert "ESCARP_END dc 19" in result.log


def test_run_folder_is_emptied(tmp_path):
    folder = tmp_path / "run"
    run(rc(), folder, {"tr": None, "dc": 19})
    (folder / "stale.dat").write_text("x\n")
    run(rc(), folder, {"tr": None, "dc": 19})
    assert not (folder / "stale.dat").exists()


def test_refuses_to_empty_a_folder_that_is_not_a_run_folder(tmp_path):
    (tmp_path / "keep.txt").write_text("x")
    with pytest.raises(JobError, match="refusing"):
        run(rc(), tmp_path, {"tr": None, "dc": 19})
    assert (tmp_path / "keep.txt").exists()


def test_aborted_tran_exits_0_and_fails(tmp_path):
    with pytest.raises(JobError) as error:
        run(ABORT_TRAN, tmp_path / "run", {"tr": None, "dc": 3})

    # Fail on the log alone, as every sentinel is there, its rows match the .dat and the exit status is 0
    assert error.value.problems == ["2 failure line(s) in the log"]
    assert any("Timestep too small" in line for line in error.value.lines)
    assert any("tran simulation(s) aborted" in line for line in error.value.lines)
    assert str(tmp_path / "run" / "deck.sp") in str(error.value)


def test_aborted_sweep_exits_0_and_fails(tmp_path):
    with pytest.raises(JobError) as error:
        run(ABORT_SWEEP, tmp_path / "run", {"dc": 3 * 11, "op": 1})
    assert "analysis 'dc': 6 rows, expected 33" in error.value.problems
    assert not any("exited" in problem for problem in error.value.problems)
    assert any("dc simulation(s) aborted" in line for line in error.value.lines)


def test_nonzero_exit_fails(tmp_path):
    # Make the aborting tran the last analysis, after which ngspice 45 exits 1
    deck = ABORT_TRAN.split("dc V1")[0] + ".endc\n.end\n"
    with pytest.raises(JobError) as error:
        run(deck, tmp_path / "run", {"tr": None})
    assert "ngspice exited with status 1" in error.value.problems


@pytest.mark.parametrize("expected", [18, 20])
def test_row_count_one_off_fails(tmp_path, expected):
    with pytest.raises(JobError, match=f"19 rows, expected {expected}"):
        run(rc(), tmp_path / "run", {"tr": None, "dc": expected})


def test_missing_sentinel_fails(tmp_path):
    deck = rc().replace("echo ESCARP_END dc $&n\n", "")
    with pytest.raises(JobError, match="no sentinel for analysis 'dc'"):
        run(deck, tmp_path / "run", {"tr": None, "dc": 19})


def test_unexpected_sentinel_fails(tmp_path):
    with pytest.raises(JobError, match="unexpected analysis 'dc'"):
        run(rc(), tmp_path / "run", {"tr": None})


def test_duplicate_sentinel_fails(tmp_path):
    deck = rc().replace("echo ESCARP_END dc $&n\n", "echo ESCARP_END dc $&n\necho ESCARP_END dc $&n\n")
    with pytest.raises(JobError, match="printed 2 times"):
        run(deck, tmp_path / "run", {"tr": None, "dc": 19})


@pytest.mark.parametrize("said", [18, 20])
def test_dat_rows_differ_from_sentinel_fails(tmp_path, said):
    with pytest.raises(JobError, match=f"dc.dat holds 19 rows, sentinel says {said}"):
        run(rc(dc_rows=str(said)), tmp_path / "run", {"tr": None, "dc": said})


def test_missing_dat_fails(tmp_path):
    deck = rc().replace("wrdata dc.dat v(out)\n", "")
    with pytest.raises(JobError, match="dc.dat missing"):
        run(deck, tmp_path / "run", {"tr": None, "dc": 19})


def test_timeout_fails_and_kills(tmp_path):
    deck = "* long\nV1 in 0 SIN(0 1 1g)\nR1 in out 1k\nC1 out 0 1p\n.control\nsave v(out)\ntran 1f 1m\n.endc\n.end\n"
    t0 = time.monotonic()
    with pytest.raises(JobError, match="time-out after 1 s"):
        run(deck, tmp_path / "run", {"tr": None}, timeout_s=1)
    assert time.monotonic() - t0 < 3


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "nokit" / "ngspice"))
    with pytest.raises(JobError, match="ngspice not found"):
        run(rc(), tmp_path / "run", {"tr": None, "dc": 19})


def test_ngspice_from_a_second_path(tmp_path, monkeypatch):
    """$NGSPICE names the simulator, and a symlink to the same ngspice resolves to the same binary"""
    # Link the default binary
    default = ngspice.ngspice_binary()
    link = tmp_path / "bin" / "ngspice-second"
    link.parent.mkdir()
    link.symlink_to(default)
    monkeypatch.setenv("NGSPICE", str(link))
    assert ngspice.ngspice_binary() == default
    assert ngspice.ngspice_version() == "45"
    result = run(rc(), tmp_path / "run", {"tr": None, "dc": 19})
    assert result.rows["dc"] == 19

    # Name it on PATH
    monkeypatch.setenv("PATH", f"{link.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("NGSPICE", "ngspice-second")
    assert ngspice.ngspice_binary() == default


def test_ngspice_second_path_that_is_not_ngspice_fails(tmp_path, monkeypatch):
    fake = tmp_path / "nokit-ngspice"
    fake.write_text("#!/bin/sh\necho not a simulator\n")
    fake.chmod(0o755)
    monkeypatch.setenv("NGSPICE", str(fake))
    with pytest.raises(JobError, match="gave no version"):
        ngspice.ngspice_version()


def test_version():
    assert ngspice.ngspice_version() == "45"
    assert ngspice.ngspice_binary().is_file()


@pytest.mark.parametrize("expects", [{}, {"dc": 0}, {"dc": -1}, {"dc": True}, {"d c": None}, {"dc": 1.0}])
def test_bad_expects_rejected(tmp_path, expects):
    with pytest.raises(ValueError):
        run(rc(), tmp_path / "run", expects)


# Check logs without a process

def _job(tmp_path, log_extra="", dat="h v\n1 2\n2 3\n", sentinel="ESCARP_END a 2"):
    (tmp_path / "a.dat").write_text(dat)
    return tmp_path / "deck.sp", f"Circuit: x\n{log_extra}\n{sentinel}\n"


def test_check_run_clean(tmp_path):
    deck, log = _job(tmp_path)
    assert check_run(deck, log, 0, {"a": 2}) == {"a": 2}


@pytest.mark.parametrize("line", [
    "tran simulation(s) aborted",
    " meas tran tx when v(out)=5 failed!",
    'doAnalyses: TRAN:  Timestep too small; time = 2.5e-10, timestep = 1.25e-24: trouble with node "x"',
    "singular matrix:  check node x",
    "Error: no such vector v(q)",
    "parse error: unexpected token",
])
def test_check_run_failure_line(tmp_path, line):
    assert any(pattern in line for pattern in FAIL_PATTERNS)
    deck, log = _job(tmp_path, log_extra=line)
    with pytest.raises(JobError) as error:
        check_run(deck, log, 0, {"a": 2})
    assert error.value.lines == [line]


@pytest.mark.parametrize("sentinel", [
    "ESCARP_END a 1.23457E+06",  # ngspice's %G of a count above 999999, not exact
    "ESCARP_END a",
    "ESCARP_END a 2 extra",
    "ESCARP_END a 0",
])
def test_check_run_garbled_sentinel(tmp_path, sentinel):
    deck, log = _job(tmp_path, sentinel=sentinel)
    with pytest.raises(JobError):
        check_run(deck, log, 0, {"a": None})


@pytest.mark.parametrize("dat", [
    "",
    "1 2\n2 3\n",  # no header
    "h v\n1 2\n2\n",  # short line
    "h v\n1 2\n2 nan\n",
    "h v\n1 2\n2 inf\n",
    "h v\n1 2\n2 3,5\n",
])
def test_dat_garbled_fails(tmp_path, dat):
    (tmp_path / "a.dat").write_text(dat)
    with pytest.raises(ValueError):
        dat_rows(tmp_path / "a.dat")
    deck, log = _job(tmp_path, dat=dat)
    with pytest.raises(JobError):
        check_run(deck, log, 0, {"a": None})
