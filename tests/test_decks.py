"""escarp.decks (template rendering) and escarp.jobs.run_all (a failed job fails the call by name).
The jobs are RC decks with no device models."""

from __future__ import annotations

from pathlib import Path

import pytest

from escarp import decks
from escarp.decks import DeckError
from escarp.jobs import BuildError, run_all
from escarp.nldm.clock_to_q import JobSpec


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


# ---------------------------------------------------------------------------------------------
# jobs.run_all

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

# B1 sets x from its own value: past v(y) = 0.25 V the loop has no solution and ngspice 45 aborts the
# tran ("Timestep too small", "tran simulation(s) aborted"), writes what it has and exits 0 (DR2).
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
    lines = [ln for ln in (Path(run_dir) / "tr.dat").read_text().splitlines() if ln.strip()]
    return {"tr": {"rows": len(lines) - 1}}


def spec(name: str, deck: str) -> JobSpec:
    return JobSpec(name, deck, {"tr": None}, rows, ())


def test_run_all_clean(tmp_path):
    outs = run_all([spec("rc_a", CLEAN), spec("rc_b", CLEAN)], tmp_path, jobs=2)
    assert [o.name for o in outs] == ["rc_a", "rc_b"]
    assert all(o.measures["tr"]["rows"] > 100 and not o.hit for o in outs)
    again = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)
    assert again[0].hit and again[0].measures == outs[0].measures


def test_run_all_cost_of_a_hit_is_the_recorded_one(tmp_path):
    import json
    first = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    again = run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)[0]
    assert again.hit and again.cpu_s == 0 and again.recorded_cpu_s == pytest.approx(first.cpu_s)
    (meta,) = (tmp_path / "cache").glob("*/meta.json")
    m = json.loads(meta.read_text())
    del m["cpu_s"]
    meta.write_text(json.dumps(m))
    with pytest.raises(BuildError, match="without its cpu_s record"):
        run_all([spec("rc_a", CLEAN)], tmp_path, jobs=1)


def test_run_all_names_the_failed_job(tmp_path):
    with pytest.raises(BuildError) as e:
        run_all([spec("rc_clean", CLEAN), spec("rc_abort", ABORT)], tmp_path, jobs=2)
    msg = str(e.value)
    assert "job rc_abort failed" in msg
    assert str(tmp_path / "runs" / "rc_abort" / "deck.sp") in msg
    assert "Timestep too small" in msg
    assert "rc_clean" not in msg


def test_run_all_two_jobs_of_one_name(tmp_path):
    with pytest.raises(BuildError, match="two jobs share a run folder name"):
        run_all([spec("rc", CLEAN), spec("rc", CLEAN)], tmp_path, jobs=2)
    assert not (tmp_path / "runs").exists()
