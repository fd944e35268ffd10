"""Pending list tests"""
from pathlib import Path

import pytest

from escarp import pending
from escarp.cli import main

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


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
    "escarp:spec:constraint_between_dfxtp_1",
    "escarp:spec:constraint_between_dlclkp_2",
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


@pytest.mark.parametrize("row", [
    "brief:csm:playback-error 7.3 % over its bound on ramp_700ps",
    "brief:csm:playback-bench not built yet",
    "brief:kit-median 12 %",
    "brief:sta:timed-paths path error 14 %",
    "brief:csm:dlclkp_2-model the playback error reaches 1.4 share of its bound on the RC edge",
    "brief:csm:fit the kit median moved to 11.2 % after the refit",
    "brief:arcs:dfxtp_1 between-point slew off by 6.1 % at the last interval",
    "brief:csm:dlclkp_2 csm_playback at 1.2 of max(5 %, 2 ps) on the RC edge",
    "brief:csm:dlclkp_2 spec csm_fast_edges 1.1 share of its bound",
    "brief:constraints:constraint_between hold_rising fall 14.7 share of its bound",
    "brief:constraints:refine spec constraint_between_dfxtp_1 at 1.3 of max(5 %, 2 ps)",
])
def test_brief_row_of_a_gate_fails(tmp_path, row):
    text, ok = pending.report(write(tmp_path, row + "\n"))
    assert not ok and "ACCURACY GATE" in text


@pytest.mark.parametrize("row", [
    "brief:csm:bench-entry not built yet: needs the written models",
    "brief:csm:speed-ratio not built yet: CPU seconds of the playback against the transistor run",
    "brief:csm:fit the F2 fit misses its table by 6.0 % outside the rails",          # no gate named
    "brief:sta:path-netlist not built yet: the netlist, SPEF and SDC",
    "brief:left-out:sky130_fd_sc_hd__dlclkp_2 playback error 1.4 share of its bound on the RC edge",
    "brief:xfail:tests/test_a.py::test_b[c] misses by 7 % against 5 %",
    "brief:csm:miller-mark tested in tests/test_csm_playback.py only; 100 ps ramps miss by 0.23 fC",
])
def test_brief_row_of_a_part_passes(tmp_path, row):
    text, ok = pending.report(write(tmp_path, row + "\n"))
    assert ok, text


# Match xfails to the list

XFAILS = '''import pytest


@pytest.mark.xfail(strict=True, reason="miss")
def test_whole():
    assert False


@pytest.mark.xfail(reason="not strict")
def test_loose():
    assert False


@pytest.mark.parametrize("a, b", [
    (1, 2),
    pytest.param("rise", 3, marks=pytest.mark.xfail(strict=True, reason="miss")),
    pytest.param("fall", 4, id="named", marks=[pytest.mark.xfail(strict=True, reason="miss")]),
])
def test_cases(a, b):
    assert a != b
'''


@pytest.fixture
def project(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text(XFAILS)
    return tmp_path


def test_strict_xfails_found(project):
    assert pending.strict_xfails(project) == {
        "tests/test_x.py::test_whole", "tests/test_x.py::test_cases[rise-3]", "tests/test_x.py::test_cases[named]"}


def test_project_xfails_all_listed():
    text, ok = pending.report(ROOT / "signoff" / "pending", ROOT)
    assert ok, text


def _listed(names):
    return "".join(f"brief:xfail:tests/test_x.py::{name} measured miss\n" for name in names)


def test_every_xfail_listed_passes(project):
    text, ok = pending.report(write(project, _listed(["test_whole", "test_cases[rise-3]", "test_cases[named]"])),
                              project)
    assert ok, text


def test_unlisted_xfail_fails(project):
    text, ok = pending.report(write(project, _listed(["test_whole", "test_cases[rise-3]"])), project)
    assert not ok and "strict xfail not on the list: tests/test_x.py::test_cases[named]" in text


def test_listed_xfail_that_is_gone_fails(project):
    names = ["test_whole", "test_cases[rise-3]", "test_cases[named]", "test_gone"]
    text, ok = pending.report(write(project, _listed(names)), project)
    assert not ok and "listed xfail not in the tests: tests/test_x.py::test_gone" in text


def test_xfail_scan_without_tests_folder_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no tests folder"):
        pending.strict_xfails(tmp_path)


def test_xfail_scan_of_garbled_test_file_fails(project):
    (project / "tests" / "test_y.py").write_text("def test_(:\n")
    with pytest.raises(pending.PendingError, match="does not parse"):
        pending.strict_xfails(project)


def test_xfail_case_without_plain_id_fails(project):
    (project / "tests" / "test_y.py").write_text(
        "import pytest\nV = 1\n\n\n"
        "@pytest.mark.parametrize('a', [pytest.param(V, marks=pytest.mark.xfail(strict=True))])\n"
        "def test_v(a):\n    assert a\n")
    with pytest.raises(pending.PendingError, match="without a plain id"):
        pending.strict_xfails(project)


def test_cli_checks_xfails_with_root(project, capsys):
    path = write(project, _listed(["test_whole"]))
    assert main(["pending", str(path)]) == 0

    # Check xfails under root
    assert main(["pending", str(path), "--root", str(project)]) == 1
    assert "strict xfail not on the list" in capsys.readouterr().out
