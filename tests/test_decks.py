"""Deck template and job runner tests"""
from __future__ import annotations

from pathlib import Path

import pytest

from escarp import decks
from escarp.decks import DeckError
from escarp.jobs import BuildError, run_all
from escarp.jobspec import JobSpec


def test_render_text():
    assert decks.render_text("R1 {a} {b} 1k\n", {"a": "in", "b": "out"}) == "R1 in out 1k\n"


def test_missing_placeholder():
    with pytest.raises(DeckError, match=r"missing \['b'\], unused \[\]"):
        decks.render_text("R1 {a} {b} 1k", {"a": "in"})


def test_unused_value():
    with pytest.raises(DeckError, match=r"missing \[\], unused \['c'\]"):
        decks.render_text("R1 {a} out 1k", {"a": "in", "c": "x"})


def test_doubled_braces():
    assert decks.render_text("C1 out 0 {{cl}}\n", {}) == "C1 out 0 {cl}\n"
    assert decks.render_text("B1 x 0 V={{v({n})*2}}", {"n": "y"}) == "B1 x 0 V={v(y)*2}"


def test_value_is_not_rendered_again():
    assert decks.render_text("{a}", {"a": "{b}"}) == "{b}"


def test_unknown_template():
    with pytest.raises(DeckError, match="no deck template nokit_deck.sp"):
        decks.render("nokit_deck")


@pytest.mark.parametrize("name", ["clock_to_q", "clock_to_q_point"])
def test_shipped_templates_load(name):
    assert decks.template(name).strip()


# Run RC decks, no models

CLEAN = """* rc, clean
V1 in 0 PWL(0 0 1n 0 1.1n 1.8)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 10p 3n
wrdata tr.dat v(out)
let n = length(time)
echo ESCARP_END tr $&n
destroy all
.endc
.end
"""

# Make B1 set x from its own value. Past v(y) = 0.25 V ngspice 45 aborts the tran but exits 0.
ABORT = """* tran aborts at 250 ps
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
.endc
.end
"""


def rows(run_dir: Path) -> dict:
    lines = [line for line in (Path(run_dir) / "tr.dat").read_text().splitlines() if line.strip()]
    return {"tr": {"rows": len(lines) - 1}}


def spec(name: str, deck: str) -> JobSpec:
    return JobSpec(name, deck, {"tr": None}, rows, ())


def test_run_all_clean(tmp_path):
    outcomes = run_all([spec("rc_a", CLEAN), spec("rc_b", CLEAN)], tmp_path, jobs=2)
    assert [outcome.name for outcome in outcomes] == ["rc_a", "rc_b"]
    assert all(outcome.measures["tr"]["rows"] > 100 and not outcome.hit for outcome in outcomes)

    # Run again from the cache
    again = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)
    assert again[0].hit and again[0].measures == outcomes[0].measures


def test_run_all_cost_of_a_hit_is_the_recorded_one(tmp_path):
    import json
    first = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    again = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    assert again.hit and again.cpu_s == 0 and again.recorded_cpu_s == pytest.approx(first.cpu_s)

    # Drop the recorded cost
    (meta,) = (tmp_path / "cache").glob("*/meta.json")
    record = json.loads(meta.read_text())
    del record["cpu_s"]
    meta.write_text(json.dumps(record))
    rerun = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    assert not rerun.hit and "without a cpu_s record" in rerun.replaced and meta.parent.name in rerun.replaced
    assert json.loads(meta.read_text())["cpu_s"] == pytest.approx(rerun.cpu_s)


@pytest.mark.parametrize("damage", ["truncated meta", "meta missing", "truncated measures", "cpu_s text"])
def test_run_all_damaged_record_is_rerun_and_named(tmp_path, capsys, damage):
    import json
    run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)

    # Damage the record
    (entry,) = (tmp_path / "cache").glob("*/meta.json")
    entry = entry.parent
    if damage == "truncated meta":
        (entry / "meta.json").write_text((entry / "meta.json").read_text()[:20])
    elif damage == "meta missing":
        (entry / "meta.json").unlink()
    elif damage == "truncated measures":
        (entry / "measures.json").write_text((entry / "measures.json").read_text()[:10])
    else:
        record = json.loads((entry / "meta.json").read_text())
        record["cpu_s"] = "1.5"
        (entry / "meta.json").write_text(json.dumps(record))

    # Rerun, then hit
    rerun = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    assert not rerun.hit and entry.name in rerun.replaced
    assert f"escarp: replaced cache entry {entry.name} of job rc_a" in capsys.readouterr().err
    again = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    assert again.hit and not again.replaced


@pytest.mark.parametrize("jobs", [0, -1])
def test_run_all_refuses_jobs_below_one(tmp_path, jobs):
    with pytest.raises(BuildError, match=f"-j {jobs}: the number of parallel jobs must be 1 or more"):
        run_all([spec("rc_a", CLEAN)], tmp_path, jobs=jobs)
    assert not (tmp_path / "runs").exists()


def test_run_all_names_the_failed_job(tmp_path):
    with pytest.raises(BuildError) as error:
        run_all([spec("rc_clean", CLEAN), spec("rc_abort", ABORT)], tmp_path, jobs=2)
    message = str(error.value)
    assert "job rc_abort failed" in message
    assert str(tmp_path / "runs" / "rc_abort" / "deck.sp") in message
    assert "Timestep too small" in message
    assert "rc_clean" not in message


def test_run_all_two_jobs_of_one_name(tmp_path):
    with pytest.raises(BuildError, match="two jobs share a run folder name"):
        run_all([spec("rc", CLEAN), spec("rc", CLEAN)], tmp_path, jobs=2)
    assert not (tmp_path / "runs").exists()


# Stop a build by signal

SLOW = """* rc, about 5 s of repeated dc sweeps
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
set wr_singlescale
set wr_vecnames
repeat 10
dc V1 0 1 1e-5
destroy all
end
tran 1p 20p
wrdata tr.dat v(out)
let n = length(time)
echo ESCARP_END tr $&n
destroy all
.endc
.end
"""

KILLED = """
import sys
from pathlib import Path
from escarp.jobs import run_all
from escarp.jobspec import JobSpec

def rows(run_dir):
    lines = [line for line in (Path(run_dir) / "tr.dat").read_text().splitlines() if line.strip()]
    return {"tr": {"rows": len(lines) - 1}}

clean, slow = sys.argv[2], sys.argv[3]
specs = [JobSpec("rc_a", clean, {"tr": None}, rows, ()), JobSpec("rc_b", clean.replace("rc, clean", "rc, clean b"),
         {"tr": None}, rows, ()), JobSpec("rc_slow", slow, {"tr": None}, rows, ())]
outcomes = run_all(specs, Path(sys.argv[1]), 1)
print("hits", sum(outcome.hit for outcome in outcomes), flush=True)
"""


def _descendants(pid: int) -> set[int]:
    """Every process below pid, read from /proc"""
    # Map each process to its parent
    parent = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                parent[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                pass

    # Walk down from pid
    out, todo = set(), [pid]
    while todo:
        above = todo.pop()
        children = [child for child, its_parent in parent.items() if its_parent == above]
        out.update(children)
        todo += children
    return out


def _alive(pid: int) -> bool:
    try:
        state = (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


@pytest.mark.parametrize("sig", ["SIGTERM", "SIGINT"])
def test_stopped_build_leaves_no_process_and_keeps_finished_jobs(tmp_path, sig):
    import signal
    import subprocess
    import sys
    import time

    # Restore SIGINT's default, which a test run in a shell's background inherits ignored
    build = tmp_path / "build"
    script = tmp_path / "stopped_build.py"
    script.write_text(KILLED)
    command = [sys.executable, str(script), str(build), CLEAN, SLOW]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # Wait for the third ngspice
    deadline = time.monotonic() + 60
    below: set[int] = set()
    while time.monotonic() < deadline:
        below = _descendants(process.pid)
        done = len(list((build / "cache").glob("*/measures.json"))) if (build / "cache").is_dir() else 0
        running = any((build / "runs" / "rc_slow" / "deck.sp").is_file() and
                      (Path("/proc") / str(pid) / "comm").read_text().strip() == "ngspice"
                      for pid in below if (Path("/proc") / str(pid)).exists())
        if done == 2 and running:
            break
        time.sleep(0.05)
    else:
        process.kill()
        pytest.fail("the build never reached two finished jobs and a running third")
    below = _descendants(process.pid)
    print(f"\n{sig} to the build (pid {process.pid}) with processes below it: {sorted(below)}")

    # Stop and expect no processes
    process.send_signal(getattr(signal, sig))
    out, err = process.communicate(timeout=30)
    time.sleep(0.5)
    left = [pid for pid in below if _alive(pid)]
    assert left == [], f"left running: {left}"
    assert process.returncode != 0 and f"stopped by {sig}" in err, err
    assert not (build / "cache").is_dir() or len(list((build / "cache").glob("*/measures.json"))) == 2

    # Rerun, hitting both jobs
    again = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert again.returncode == 0, again.stderr
    assert "hits 2" in again.stdout


def test_option_line_matches_the_old_template_text():
    assert decks.option_line(1e-3, "gear") == ".option reltol=0.001 method=gear"
    assert (decks.option_line(1e-4, "trap", gmin=1e-15, abstol=1e-15)
            == ".option reltol=0.0001 method=trap gmin=1e-15 abstol=1e-15")
