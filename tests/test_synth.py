"""Synthesis mapping tests"""
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "synth" / "check_mapped.py"
BUILT = ROOT / "build" / "out" / "tt_027C_1v80"
CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2"]
CASE_LIBS = [CASES / "synth_dfxtp_1.lib", CASES / "synth_dlclkp_2.lib"]


# Load check_mapped.py in process, sparing liberty-parser's 1 to 2 s grammar build a case
_spec = importlib.util.spec_from_file_location("check_mapped", CHECK)
check_mapped = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(check_mapped)


def run_check(netlist: Path, libs: list[Path], capsys) -> tuple[int, str, str]:
    argv = [str(netlist)]
    for lib in libs:
        argv += ["--liberty", str(lib)]
    rc = check_mapped.main(argv)

    out, err = capsys.readouterr()
    return rc, out, err


def test_good_netlist_passes(capsys):
    rc, out, err = run_check(CASES / "synth_mapped_good.json", CASE_LIBS, capsys)
    assert rc == 0, err
    assert "4 x sky130_fd_sc_hd__dfxtp_1, 1 x sky130_fd_sc_hd__dlclkp_2" in out


@pytest.mark.parametrize("netlist, libs, cause", [
    ("synth_mapped_dff_left.json", CASE_LIBS, "Yosys internal cell $_DFF_P_ left unmapped"),
    ("synth_mapped_foreign_cell.json", CASE_LIBS,
     "cell type sky130_fd_sc_hd__dfxtp_2 is in none of the written Liberty files"),
    ("synth_mapped_three_dff.json", CASE_LIBS, "3 x sky130_fd_sc_hd__dfxtp_1 in gated_shift, expected 4"),
    ("synth_mapped_none.json", CASE_LIBS, "no such netlist"),
    ("synth_mapped_garbled.json", CASE_LIBS, "not a JSON netlist"),
    ("synth_mapped_good.json", [CASES / "synth_dfxtp_1.lib", CASES / "synth_none.lib"], "no such Liberty file"),
    ("synth_mapped_good.json", [CASES / "synth_dfxtp_1.lib", CASES / "synth_garbled.lib"],
     "liberty-parser failed"),
    # Drop the clock gate's library
    ("synth_mapped_good.json", [CASES / "synth_dfxtp_1.lib"],
     "cell type sky130_fd_sc_hd__dlclkp_2 is in none of the written Liberty files"),
])
def test_bad_input_fails_with_cause(netlist, libs, cause, capsys):
    rc, out, err = run_check(CASES / netlist, libs, capsys)
    assert rc == 1, (out, err)
    assert cause in err, err


@pytest.mark.built
def test_yosys_maps_gated_shift_with_built_libraries(tmp_path):
    # Find built Liberty and Yosys
    libs = [BUILT / f"{cell}.lib" for cell in CELLS]
    missing = [str(p) for p in libs if not p.is_file()]
    if missing:
        pytest.fail(f"built Liberty missing: {', '.join(missing)}; `make run` comes first")
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")

    # Map with every warning an error, as `make synth` does (-e '.*')
    mapping = subprocess.run([yosys, "-q", "-e", ".*", "-l", str(tmp_path / "yosys.log"),
                              "-p", f"tcl synth/map.tcl {BUILT} {tmp_path}"],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert mapping.returncode == 0, mapping.stdout + mapping.stderr
    assert (tmp_path / "gated_shift.mapped.v").is_file()

    # Check the mapping in its own process, as `make synth` does
    command = [sys.executable, str(CHECK), str(tmp_path / "gated_shift.mapped.json")]
    for lib in libs:
        command += ["--liberty", str(lib)]
    check = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert check.returncode == 0, check.stdout + check.stderr


def test_missing_top_fails(capsys):
    rc = check_mapped.main([str(CASES / "synth_mapped_good.json"), "--top", "shift4",
                            "--liberty", str(CASE_LIBS[0]), "--liberty", str(CASE_LIBS[1])])
    assert rc == 1
    assert "top module shift4 not in the netlist" in capsys.readouterr().err


def test_pin_not_in_liberty_fails(tmp_path, capsys):
    # Rename the GATE connection
    data = json.loads((CASES / "synth_mapped_good.json").read_text())
    connections = data["modules"]["gated_shift"]["cells"]["icg"]["connections"]
    connections["SCE"] = connections.pop("GATE")
    (tmp_path / "pin.json").write_text(json.dumps(data))

    rc, out, err = run_check(tmp_path / "pin.json", CASE_LIBS, capsys)
    assert rc == 1
    assert "icg (sky130_fd_sc_hd__dlclkp_2) connects SCE, not pins of its Liberty cell" in err
