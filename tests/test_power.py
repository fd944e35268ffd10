"""Leakage and internal power tests"""
from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from escarp import build, jobspec, kit, netlist
from escarp.cells import CellError, load
from escarp.jobs import BuildError, run_all
from escarp.measure import MeasureError, Thresholds
from escarp.nldm import power, testbench
from escarp.nldm.logic import Machine, evaluate
from escarp.nldm.power import Table1
from escarp.nldm.testbench import Nets

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DFXTP = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
DLCLKP = load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
VDD = 1.8
THR = Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 1.0, 0.0, VDD)


def setup(cell, netlist_path: Path, models: Path, thresholds: Thresholds = THR) -> jobspec.Setup:
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    return jobspec.Setup(cell, cell.arcs[0], ports, netlist_path, models, "tt", 27.0, VDD, 1e-3, "trap",
                         10e-12, thresholds)


def write_dat(path: Path, columns: dict[str, list]) -> Path:
    """An ngspice wrdata file (wr_singlescale, wr_vecnames), a header of names and rows of numbers"""
    names = list(columns)
    rows = zip(*[columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))
    return path


# Walk the cell's logic

@pytest.mark.parametrize("expr, levels, want", [
    ("(CLK*M0)", {"CLK": 1, "M0": 1}, 1),
    ("(CLK*M0)", {"CLK": 1, "M0": 0}, 0),
    ("A B' + !C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A B' + !C", {"A": 1, "B": 1, "C": 1}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A|B)&1", {"A": 0, "B": 0}, 1),
    ("IQ", {"IQ": 1}, 1),
])
def test_evaluate(expr, levels, want):
    assert evaluate(expr, levels) == want


@pytest.mark.parametrize("expr", ["(A*B", "A*", "A $ B", "C"])
def test_evaluate_refuses(expr):
    with pytest.raises(CellError):
        evaluate(expr, {"A": 1, "B": 0})


def test_states_dfxtp_1():
    whens = [state.when for state in Machine(DFXTP).states()]
    assert whens == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                     "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]


def test_states_dlclkp_2():
    """GCLK = CLK & M0 with M0 following GATE while CLK is low, 6 reachable states of the 8 level sets"""
    states = Machine(DLCLKP).states()
    assert [state.when for state in states] == ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK",
                                                "CLK&!GATE&GCLK", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]
    for state in states:
        if not state.levels["CLK"]:
            assert state.stored == state.levels["GATE"]


@pytest.mark.parametrize("groups, match", [
    ({"statetable": {"inputs": ["CLK", "GATE"], "internal": ["M0"], "table": "L L : - : L,H R : - : N"}},
     "only L H -"),
    ({"statetable": {"inputs": ["CLK", "GATE"], "internal": ["M0"], "table": "L L : L"}}, "not '<2 inputs>"),
    ({"statetable": {"inputs": ["CLK", "GATE"], "internal": ["M0", "M1"], "table": "L L : - : L"}},
     "one is handled"),
])
def test_machine_refuses(groups, match):
    with pytest.raises(CellError, match=match):
        Machine(replace(DLCLKP, groups=groups))


def test_machine_refuses_a_clock_expression():
    with pytest.raises(CellError, match="clocked_on"):
        Machine(replace(DFXTP, groups={"ff": {**DFXTP.groups["ff"], "clocked_on": "CLK&D"}}))


def test_states_a_when_cannot_tell_apart_fails():
    """A cell whose outputs do not show the stored bit gives two states one `when`"""
    pins = [pin if pin["name"] != "Q" else {**pin, "function": "D"} for pin in DFXTP.pins]
    with pytest.raises(CellError, match="cannot tell apart"):
        Machine(replace(DFXTP, pins=pins)).states()


@pytest.mark.parametrize("cell", [DFXTP, DLCLKP], ids=lambda c: c.short)
@pytest.mark.parametrize("start", ["low", "high"])
def test_path_reaches_every_state_from_either_stored_bit(cell, start):
    """The path ends in the state asked for, whatever the stored bit the first op leaves"""
    # Move one input a step
    machine = Machine(cell)
    first = {pin: (0 if start == "low" else 1) for pin in machine.inputs}
    for target in machine.states():
        sequence = machine.path_to(target, first)
        assert sequence[0] == first and sequence[-1] == target.levels
        for a, b in zip(sequence, sequence[1:]):
            assert sum(a[pin] != b[pin] for pin in machine.inputs) == 1

        # Start from either stored bit
        for bit in machine.allowed(first):
            for a, b in zip(sequence, sequence[1:]):
                bit = machine.step(a, b, bit)
            assert bit == target.stored, f"{target.when} from {first}, {machine.bit}={bit}"


def test_path_captures_on_the_clock_edge_only():
    machine = Machine(DFXTP)
    assert machine.step({"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, 0) == 1        # rising edge loads D
    assert machine.step({"CLK": 1, "D": 1}, {"CLK": 0, "D": 1}, 0) == 0        # falling edge holds
    assert machine.step({"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}, 0) == 0        # D moves, no edge


@pytest.mark.parametrize("cell, pin, side, quiet, before, after", [
    (DFXTP, "CLK", {"D": 0}, True, "!CLK&!D&!Q", "CLK&!D&!Q"),
    (DFXTP, "CLK", {"D": 1}, True, "!CLK&D&Q", "CLK&D&Q"),
    (DFXTP, "D", {"CLK": 0}, True, "!CLK&!D&!Q", "!CLK&D&!Q"),
    (DLCLKP, "CLK", {"GATE": 0}, True, "!CLK&!GATE&!GCLK", "CLK&!GATE&!GCLK"),
    (DLCLKP, "CLK", {"GATE": 1}, False, "!CLK&GATE&!GCLK", "CLK&GATE&GCLK"),
    (DLCLKP, "GATE", {"CLK": 0}, True, "!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK"),
])
def test_cycle(cell, pin, side, quiet, before, after):
    first, second = Machine(cell).cycle(pin, side, quiet)
    assert (first.when, second.when) == (before, after)


def test_cycle_quiet_refused_where_the_output_follows():
    with pytest.raises(CellError, match="moves an output"):
        Machine(DLCLKP).cycle("CLK", {"GATE": 1}, quiet=True)


@pytest.mark.parametrize("cell, pin, side", [
    (DFXTP, "CLK", {"D": 0}), (DFXTP, "D", {"CLK": 0}),
    (DLCLKP, "CLK", {"GATE": 0}), (DLCLKP, "GATE", {"CLK": 0}),
])
def test_side_state_keeps_outputs_still(cell, pin, side):
    assert power.side_state(cell, pin) == side


def test_side_state_from_the_cell_file():
    pins = [{**pin, "side_state": {"GATE": 1}} if pin["name"] == "CLK" else pin for pin in DLCLKP.pins]
    assert power.side_state(replace(DLCLKP, pins=pins), "CLK") == {"GATE": 1}


def test_cell_nets_dfxtp_1():
    path = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    assert path.is_file(), f"{path} missing: run `escarp build` first"
    nets = testbench.cell_nets(path, DFXTP.name, netlist.kit_ports(DFXTP.kit, DFXTP.name))
    assert len(nets.internal) == 11

    # Leave out a_1017_47#, a_561_413#, a_975_413#, a_592_47# and a_381_47#, between devices and on no gate
    assert nets.gates == ("a_1059_315#", "a_193_47#", "a_27_47#", "a_466_413#", "a_634_159#", "a_891_413#")


def test_cell_nets_without_transistors_fails():
    with pytest.raises(CellError, match="no MOS"):
        testbench.cell_nets(CASES / "linear_cap_dfxtp_1.spice", DFXTP.name,
                            netlist.kit_ports(DFXTP.kit, DFXTP.name))


# Write the leakage deck

def test_leakage_deck():
    job_setup = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    nets = Nets(("a_1#", "b"), ("a_1#",))
    spec = power.leakage_job(job_setup, nets)
    deck = spec.deck
    assert spec.expects == {"tr": None, "op": 1}
    assert re.search(r"^\.option reltol=0\.001 method=trap gmin=1e-15 abstol=1e-15$", deck, re.M)

    # Set nodes and inputs
    states = Machine(DFXTP).states()
    for k, state in enumerate(states):
        tag = f"s{k}"
        assert (f".nodeset v(x{tag}.a_1#)={{ns_{tag}_0}} v(x{tag}.b)={{ns_{tag}_1}} v(q_{tag})={{ns_{tag}_q}}"
                in deck)
        for parameter in (f"ns_{tag}_0", f"ns_{tag}_1", f"ns_{tag}_q"):
            assert f"alterparam {parameter} = $&lv" in deck
        for pin, level in state.inputs:          # the op's inputs at the state's levels
            assert re.search(rf"^V{pin.lower()}_{tag} {pin.lower()}_{tag} 0 dc {level * VDD:g} pwl\(", deck, re.M)

    # Run tran before op
    body = deck.split(".control", 1)[1]
    assert body.index("tran ") < body.index("alterparam") < body.index("reset") < body.index("\nop\n")
    assert deck.count("\nX") == len(states)


def test_leakage_deck_gmin_and_hold():
    job_setup = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    spec = power.leakage_job(job_setup, Nets(("b",), ()), gmin=1e-12, hold_s=1e-3, tag="x")
    assert re.search(r"^\.option reltol=0\.001 method=gear gmin=1e-12 abstol=1e-15$", spec.deck, re.M)
    assert re.search(r"^tran 1p \S+ 0 1\.000000e-06$", spec.deck, re.M)
    with pytest.raises(ValueError):
        power.leakage_job(job_setup, Nets(("b",), ()), hold_s=0.0)


# Measure leakage on written files

TAGS = ["s0", "s1"]
WHENS = ["!CLK&!D&!Q", "CLK&D&Q"]
OUTS = [{"Q": 0}, {"Q": 1}]
SUPPLIES = ["VPB", "VPWR"]
INTERNAL = ["a", "b"]
JUDGED = ["a"]


def leak_files(tmp_path: Path, **change) -> Path:
    """tr.dat and op.dat of two states, where `change` sets single values, 'op__column' or 'tr__column'"""
    tr = {"time": [0.0, 1e-9, 2e-9]}
    op = {"vgnd": [0.0]}
    for tag, outputs in zip(TAGS, OUTS):
        q = outputs["Q"] * VDD
        base = {f"i(vvpb_{tag})": -5e-12, f"i(vvpwr_{tag})": -1e-12, f"v(q_{tag})": q,
                f"v(x{tag}.a)": VDD - q, f"v(x{tag}.b)": 0.7}
        for column, value in base.items():
            tr[column] = [value, value, value]
            op[column] = [value]

    # Change last rows as asked
    for key, value in change.items():
        which, column = key.split("__")
        (tr if which == "tr" else op)[column][-1] = value
    write_dat(tmp_path / "tr.dat", tr)
    write_dat(tmp_path / "op.dat", op)
    return tmp_path


def measure_leak(run_dir: Path, hold_s=None) -> dict:
    return power.measure_leakage(run_dir, tags=TAGS, whens=WHENS, outputs=OUTS, supplies=SUPPLIES,
                                 internal=INTERNAL, judged=JUDGED, vdd=VDD, hold_s=hold_s, gmin=1e-15,
                                 abstol=1e-15)


def test_measure_leakage(tmp_path):
    got = measure_leak(leak_files(tmp_path))
    assert [state["when"] for state in got["states"].values()] == WHENS
    for state in got["states"].values():
        assert state["power_w"] == pytest.approx(VDD * 6e-12, rel=1e-9, abs=0)
    result = power.leakage(got)
    assert result["cell_leakage_power"] == pytest.approx(VDD * 6e-12, rel=1e-9, abs=0)
    assert result["gmin_s"] == 1e-15


@pytest.mark.parametrize("name", ["tr.dat", "op.dat"])
def test_measure_leakage_missing_file(tmp_path, name):
    (leak_files(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_leak(tmp_path)


@pytest.mark.parametrize("name, text", [
    ("op.dat", "vgnd i(vvpb_s0)\n0 -5e-12\n"),                       # columns missing
    ("op.dat", None),                                                # garbled number
    ("tr.dat", "time i(vvpb_s0)\n"),                                 # header only
])
def test_measure_leakage_garbled_file(tmp_path, name, text):
    leak_files(tmp_path)
    path = tmp_path / name
    path.write_text(text if text is not None else path.read_text().replace("-5.000000000000e-12", "-5.0e-1x", 1))
    with pytest.raises(MeasureError):
        measure_leak(tmp_path)


def test_measure_leakage_two_op_rows_fails(tmp_path):
    leak_files(tmp_path)
    path = tmp_path / "op.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(MeasureError, match="expected 1"):
        measure_leak(tmp_path)


@pytest.mark.parametrize("share, ok", [(0.0499, True), (0.0501, False)])
@pytest.mark.parametrize("where", ["tr", "op"])
def test_output_rail_limit(tmp_path, share, ok, where):
    """A static output stays within RAIL_SHARE (5 %) of VDD of its rail, at the transient's end and the op"""
    assert power.RAIL_SHARE == 0.05
    leak_files(tmp_path, **{f"{where}__v(q_s0)": share * VDD, f"{where}__v(q_s1)": VDD - share * VDD})
    if ok:
        measure_leak(tmp_path)
    else:
        with pytest.raises(MeasureError, match="not within 5% of VDD"):
            measure_leak(tmp_path)


@pytest.mark.parametrize("off, ok", [(0.0999, True), (0.1001, False)])
def test_judged_node_crossing_mid_rail(tmp_path, off, ok):
    """A gate net more than UNDECIDED_SHARE (10 %) of VDD off mid-rail must keep its side at the op"""
    # Leave a net closer to mid-rail at the transient's end unjudged
    assert power.UNDECIDED_SHARE == 0.10
    leak_files(tmp_path, **{"tr__v(xs0.a)": VDD / 2 + off * VDD, "op__v(xs0.a)": VDD / 2 - 0.01})
    if ok:
        measure_leak(tmp_path)
    else:
        with pytest.raises(MeasureError, match="another state"):
            measure_leak(tmp_path)


def test_unjudged_node_may_move(tmp_path):
    """b drives no gate (a stack net), so its drift between the transient and the op is only recorded"""
    got = measure_leak(leak_files(tmp_path, **{"tr__v(xs0.b)": 1.6, "op__v(xs0.b)": 0.1}))
    assert got["states"]["s0"]["node_move_v"]["v(xs0.b)"] == pytest.approx(-1.5)


@pytest.mark.parametrize("i_vpwr, ok", [(-1e-24 + 5e-12, True), (1e-24 + 5e-12, False)])
def test_power_must_be_positive(tmp_path, i_vpwr, ok):
    """VPB -5 pA and VPWR +5 pA -/+ 1e-24 A give a static power just above and just below zero"""
    leak_files(tmp_path, **{"op__i(vvpwr_s0)": i_vpwr})
    if ok:
        assert measure_leak(tmp_path)["states"]["s0"]["power_w"] > 0
    else:
        with pytest.raises(MeasureError, match="not > 0"):
            measure_leak(tmp_path)


def test_transient_average(tmp_path):
    """With hold_s, the supply power is averaged over the run's last hold_s / 2"""
    leak_files(tmp_path)
    got = measure_leak(tmp_path, hold_s=2e-9)
    assert got["states"]["s0"]["power_tran_avg_w"] == pytest.approx(VDD * 6e-12, rel=1e-9, abs=0)
    assert got["states"]["s0"]["tran_avg_window_s"] == pytest.approx([1e-9, 2e-9], rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="outside the run"):
        measure_leak(tmp_path, hold_s=5e-9)


def test_leakage_missing_state_fails():
    result = {"leakage_power": [{"when": state.when, "value": 1e-11} for state in Machine(DFXTP).states()[1:]]}
    with pytest.raises(MeasureError, match=r"missing \['!CLK&!D&!Q'\]"):
        power.check_states(DFXTP, result)

    # Add the missing state
    result["leakage_power"].append({"when": "!CLK&!D&!Q", "value": 1e-11})
    power.check_states(DFXTP, result)

    # Add an unknown one
    result["leakage_power"].append({"when": "CLK&D", "value": 1e-11})
    with pytest.raises(MeasureError, match=r"unknown \['CLK&D'\]"):
        power.check_states(DFXTP, result)


@pytest.mark.parametrize("measures, match", [
    ({}, "without states"),
    ({"states": {}}, "no state"),
    ({"states": {"s0": {"when": "A", "power_w": 1e-11}, "s1": {"when": "A", "power_w": 1e-11}}}, "twice"),
    ({"states": {"s0": {"when": "A", "power_w": 0.0}}}, "not > 0"),
    ({"states": {"s0": {"when": "A"}}}, "without states"),
])
def test_leakage_refuses(measures, match):
    with pytest.raises(MeasureError, match=match):
        power.leakage(measures)


# Measure energy on written files

SETTLE = power.ENERGY_SETTLE_S


def energy_files(tmp_path: Path, e_main: float, e_prev: float, e_tail: float, q_out: float = 0.0):
    """One window 0.1 .. 0.2 + SETTLE ns whose integrator (fC) steps by e_main / VDD in the ramp, then
    climbs by e_prev / VDD over the settle's third quarter and e_tail / VDD over its last, with Q's
    largest excursion q_out (V)"""
    # Step the integrator
    t0, r0, r1 = 0.05e-9, 0.1e-9, 0.2e-9
    t1 = r1 + SETTLE
    third_quarter, last_quarter = t1 - 2 * SETTLE / 4, t1 - SETTLE / 4
    t = [0.0, t0, r0, r1, third_quarter, last_quarter, t1, t1 + 1e-9]
    to_fc = 1e15 / VDD
    q = [0, 0, 0, e_main * to_fc, e_main * to_fc, (e_main + e_prev) * to_fc, (e_main + e_prev + e_tail) * to_fc,
         (e_main + e_prev + e_tail) * to_fc]
    vq = [0, 0, 0, q_out, 0, 0, 0, 0]
    write_dat(tmp_path / "e0.dat", {"time": t, "v(qsup_p0)": q, "v(q_p0)": vq, "v(d_p0)": [0] * 8})

    # Describe the window
    window = {"edge": "rise", "slew": 50e-12, "t0": t0, "t1": t1, "ramp0": r0, "ramp1": r1,
              "state_before": "!CLK&!D&!Q", "state_after": "!CLK&D&!Q"}
    return [{"tag": "p0", "pin": "D", "windows": [window], "outputs": {"Q": 0}, "when": "!CLK&!Q"}]


def measure_e(tmp_path, toggles):
    return power.measure_energy(tmp_path, toggles=toggles, supplies=["VPB", "VPWR"], vdd=VDD, thr=THR,
                                settle=SETTLE)


def test_measure_energy(tmp_path):
    got = measure_e(tmp_path, energy_files(tmp_path, 10e-15, 0.01e-15, 0.01e-15))
    (window,) = got["D"]["windows"]
    assert window["energy_j"] == pytest.approx(10.02e-15, rel=1e-6, abs=0)
    assert got["D"]["when"] == "!CLK&!Q"


@pytest.mark.parametrize("delta, ok", [(-1e-22, True), (1e-22, False)])
def test_energy_tail_limit(tmp_path, delta, ok):
    """The last two settle quarters may differ by 1 % of the window's energy plus 1e-17 J"""
    e_main, e_tail = 10e-15, 0.0

    # Solve for e_prev with |e_prev - e_tail| = 1 % (e_main + e_prev) + 1e-17 + delta
    e_prev = (0.01 * e_main + 1e-17 + delta) / 0.99
    toggles = energy_files(tmp_path, e_main, e_prev, e_tail)
    if ok:
        measure_e(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure_e(tmp_path, toggles)


@pytest.mark.parametrize("share, ok", [(0.1999, True), (0.2001, False)])
def test_energy_output_still_limit(tmp_path, share, ok):
    """An output that must not switch stays within the slew_lower threshold (20 %) of its rail"""
    assert power.still_share(THR) == pytest.approx(0.2)
    toggles = energy_files(tmp_path, 10e-15, 0.0, 0.0, q_out=share * VDD)
    if ok:
        measure_e(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="does not hold it"):
            measure_e(tmp_path, toggles)


def test_measure_energy_missing_or_garbled(tmp_path):
    toggles = energy_files(tmp_path, 10e-15, 0.0, 0.0)
    path = tmp_path / "e0.dat"
    text = path.read_text()

    # Rename the integrator
    path.write_text(text.replace("v(qsup_p0)", "v(qsupp0)"))
    with pytest.raises(MeasureError, match="not in header"):
        measure_e(tmp_path, toggles)

    # Write a nan
    path.write_text(text.rsplit("\n", 3)[0] + "\n1.0e-9 nan 0 0\n")
    with pytest.raises(MeasureError):
        measure_e(tmp_path, toggles)

    # Remove the file
    path.unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_e(tmp_path, toggles)


def test_measure_energy_window_outside_run(tmp_path):
    toggles = energy_files(tmp_path, 10e-15, 0.0, 0.0)
    toggles[0]["windows"][0]["t1"] = 1.0
    with pytest.raises(MeasureError, match="outside the run"):
        measure_e(tmp_path, toggles)


def test_input_power_less_leakage():
    window = {"edge": "rise", "slew": 50e-12, "t0": 0.0, "t1": 2e-9, "ramp0": 0.5e-9, "energy_j": 10e-15,
              "state_before": "A", "state_after": "B"}
    measures = {"D": {"when": "!CLK", "windows": [window, {**window, "edge": "fall", "state_before": "B",
                                                           "state_after": "A"}]}}
    leakage = {"leakage_power": [{"when": "A", "value": 1e-6}, {"when": "B", "value": 2e-6}]}
    got = power.input_power(measures, leakage)["D"]

    # Take off 1 uW x 0.5 ns and 2 uW x 1.5 ns from the rise's 10 fJ, 2 uW x 0.5 ns and 1 uW x 1.5 ns
    # from the fall's
    assert got["rise_power"].index_1 == (50e-12,)
    assert got["rise_power"].values[0] == pytest.approx(10e-15 - 0.5e-15 - 3e-15, rel=1e-6, abs=0)
    assert got["fall_power"].values[0] == pytest.approx(10e-15 - 1e-15 - 1.5e-15, rel=1e-6, abs=0)
    assert got["when"] == "!CLK"
    with pytest.raises(MeasureError, match="no leakage for state"):
        power.input_power(measures, {"leakage_power": [{"when": "A", "value": 1e-6}]})


def test_table1_checks():
    with pytest.raises(MeasureError):
        Table1((2e-12, 1e-12), (1.0, 2.0))
    with pytest.raises(MeasureError):
        Table1((1e-12,), (math.nan,))
    with pytest.raises(MeasureError):
        Table1((1e-12, 2e-12), (1.0,))


# Use a switch, R and C

C_RC = 10.000e-15     # tests/cases/rc_switch_dfxtp_1.spice
R_LEAK = 1e6


@pytest.mark.ngspice
def test_energy_against_closed_form(tmp_path):
    """A rise of D draws C x VDD^2 = 32.400 fJ from VPWR and a fall nothing, less the leakage"""
    # Run leakage and energy jobs
    job_setup = setup(DFXTP, CASES / "rc_switch_dfxtp_1.spice", CASES / "no_models.lib")
    machine = Machine(DFXTP)
    states = [state for state in machine.states() if state.when in ("!CLK&!D&!Q", "!CLK&D&!Q")]
    slews = [5e-12, 86.6e-12, 1.5e-9]
    leakage_spec = power.leakage_job(job_setup, Nets(("top", "x"), ()), states, tag="leak_rc")
    energy_spec = power.energy_job(job_setup, slews, pins=["D"])
    leakage_out, energy_out = run_all([leakage_spec, energy_spec], tmp_path, jobs=2)

    # Take off the leakage VDD^2 / Rleak = 3.24 uW over each window, without which figures are ~17 % off
    leakage = power.leakage(leakage_out.measures)
    for group in leakage["leakage_power"]:
        assert group["value"] == pytest.approx(VDD ** 2 / R_LEAK, rel=1e-4)
    got = power.input_power(energy_out.measures, leakage)["D"]
    want = C_RC * VDD ** 2
    print(f"rc_switch: rise {[f'{v * 1e15:.4f}' for v in got['rise_power'].values]} fJ, "
          f"fall {[f'{v * 1e15:.5f}' for v in got['fall_power'].values]} fJ, C VDD^2 = {want * 1e15:.4f} fJ")
    assert got["rise_power"].index_1 == pytest.approx(slews, rel=1e-6, abs=0)
    for value in got["rise_power"].values:
        assert value == pytest.approx(want, rel=0.005, abs=0)
    for value in got["fall_power"].values:
        assert abs(value) < 0.005 * want
    raw = [window["energy_j"] for window in energy_out.measures["D"]["windows"] if window["edge"] == "rise"]
    assert all(energy > 1.1 * want for energy in raw)


@pytest.mark.ngspice
def test_leakage_job_whose_transient_aborts_fails(tmp_path):
    job_setup = setup(DFXTP, CASES / "abort_dfxtp_1.spice", CASES / "no_models.lib")
    spec = power.leakage_job(job_setup, Nets(("x",), ()), Machine(DFXTP).states()[:1], tag="leak_abort")
    with pytest.raises(BuildError, match="aborted|Timestep too small"):
        run_all([spec], tmp_path, jobs=1)
    assert not list((tmp_path / "cache").glob("*/measures.json"))


# Run the extracted dfxtp_1

NETLIST = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"


@pytest.fixture(scope="module")
def dfxtp_runs(tmp_path_factory):
    """Five jobs at tt, 27 C, 1.80 V"""
    assert NETLIST.is_file(), f"{NETLIST} missing: run `escarp build` first"
    header = kit.header_for(DFXTP.kit, "tt", VDD, 27.0)
    job_setup = setup(DFXTP, NETLIST, build.models_path(), Thresholds.from_header(header, VDD))
    nets = testbench.cell_nets(NETLIST, DFXTP.name, job_setup.ports)
    states = Machine(DFXTP).states()
    held = [state for state in states if state.when == "CLK&!D&Q"]

    # Run every state both ways, the first at gmin 1e-12 and 1e-16 S, and CLK&!D&Q held 1 ms (gear)
    specs = [power.leakage_job(job_setup, nets, states, tag="leak_fwd"),
             power.leakage_job(job_setup, nets, states[::-1], tag="leak_rev"),
             power.leakage_job(job_setup, nets, states[:1], gmin=1e-12, tag="leak_gmin12"),
             power.leakage_job(job_setup, nets, states[:1], gmin=1e-16, tag="leak_gmin16"),
             power.leakage_job(job_setup, nets, held, hold_s=1e-3, tag="leak_hold")]
    outcomes = run_all(specs, tmp_path_factory.mktemp("dfxtp_leak"), jobs=2)
    return {spec.name.split("__")[1]: outcome.measures for spec, outcome in zip(specs, outcomes)}


def _by_when(measures):
    return {state["when"]: state["power_w"] for state in measures["states"].values()}


@pytest.mark.ngspice
def test_dfxtp_leakage_every_state_both_orders(dfxtp_runs):
    forward, backward = _by_when(dfxtp_runs["leak_fwd"]), _by_when(dfxtp_runs["leak_rev"])
    result = power.leakage(dfxtp_runs["leak_fwd"])
    power.check_states(DFXTP, result)
    for when in forward:
        print(f"dfxtp_1 {when:12s} {forward[when] * 1e12:8.3f} pW (reversed order {backward[when] * 1e12:8.3f} pW)")
        assert backward[when] == pytest.approx(forward[when], rel=1e-3, abs=0)
    print(f"dfxtp_1 cell_leakage_power {result['cell_leakage_power'] * 1e12:.3f} pW at gmin 1e-15 S")


@pytest.mark.ngspice
def test_dfxtp_leakage_gmin(dfxtp_runs):
    """ngspice's default gmin adds more than the state's own leakage, and 1e-16 S moves it by < 1 %"""
    when = "!CLK&!D&!Q"
    at_1e15 = _by_when(dfxtp_runs["leak_fwd"])[when]
    at_1e12 = _by_when(dfxtp_runs["leak_gmin12"])[when]
    at_1e16 = _by_when(dfxtp_runs["leak_gmin16"])[when]
    print(f"dfxtp_1 {when}: gmin 1e-12 S {at_1e12 * 1e12:.3f} pW, 1e-15 S {at_1e15 * 1e12:.3f} pW, "
          f"1e-16 S {at_1e16 * 1e12:.3f} pW")
    assert at_1e12 - at_1e15 > at_1e15
    assert at_1e16 == pytest.approx(at_1e15, rel=0.01, abs=0)


@pytest.mark.ngspice
def test_dfxtp_leakage_op_against_transient_average(dfxtp_runs):
    """The op agrees with the supply power averaged over the second half of a 1 ms hold"""
    (state,) = dfxtp_runs["leak_hold"]["states"].values()
    op, average = state["power_w"], state["power_tran_avg_w"]
    print(f"dfxtp_1 {state['when']}: op {op * 1e12:.4f} pW, 1 ms transient average {average * 1e12:.4f} pW")
    assert average == pytest.approx(op, rel=0.01, abs=0)
    assert op == pytest.approx(_by_when(dfxtp_runs["leak_fwd"])[state["when"]], rel=1e-3, abs=0)
