"""escarp.nldm.power: the cells' states, leakage_power by state, internal energy of input pins.

Without ngspice: the logic (states, paths that reach them from either stored bit, quiet cycles), the
leakage deck, and every measure on written .dat files, each limit just inside and just past.
With ngspice (marked): a stand-in cell of a switch, R and C (tests/cases/rc_switch_dfxtp_1.spice)
against the closed form C x VDD^2; the extracted dfxtp_1's leakage with gmin 1e-12, 1e-15 and
1e-16 S, in both orders of its states, and its op against a 1 ms transient average; a job whose
transient aborts.
"""

from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from escarp import jobspec
from escarp import build, kit, netlist
from escarp.cells import CellError, load
from escarp.jobs import BuildError, run_all
from escarp.measure import MeasureError, Thresholds
from escarp.nldm import clock_to_q as c2q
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


def setup(cell, netlist_path: Path, models: Path, thr: Thresholds = THR) -> jobspec.Setup:
    ports = tuple(netlist.kit_ports(cell.kit, cell.name))
    return jobspec.Setup(cell, cell.arcs[0], ports, netlist_path, models, "tt", 27.0, VDD, 1e-3, "trap",
                     10e-12, thr)


def write_dat(path: Path, cols: dict[str, list]) -> Path:
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): a header of names, rows of numbers."""
    names = list(cols)
    rows = zip(*[cols[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in r) + "\n" for r in rows))
    return path


# ---------------------------------------------------------------------------------------------
# Logic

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
    whens = [s.when for s in Machine(DFXTP).states()]
    assert whens == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                     "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]


def test_states_dlclkp_2():
    """GCLK = CLK & M0, M0 follows GATE while CLK is low: 6 reachable states of the 8 level sets."""
    states = Machine(DLCLKP).states()
    assert [s.when for s in states] == ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK",
                                        "CLK&!GATE&GCLK", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]
    for s in states:
        if not s.levels["CLK"]:
            assert s.stored == s.levels["GATE"]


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
    """A cell whose outputs do not show the stored bit gives two states one `when`."""
    pins = [p if p["name"] != "Q" else {**p, "function": "D"} for p in DFXTP.pins]
    with pytest.raises(CellError, match="cannot tell apart"):
        Machine(replace(DFXTP, pins=pins)).states()


@pytest.mark.parametrize("cell", [DFXTP, DLCLKP], ids=lambda c: c.short)
@pytest.mark.parametrize("start", ["low", "high"])
def test_path_reaches_every_state_from_either_stored_bit(cell, start):
    """Both orders: whatever the stored bit the first op leaves, and from all-low or all-high
    inputs, the path ends in the state asked for."""
    m = Machine(cell)
    first = {p: (0 if start == "low" else 1) for p in m.inputs}
    for target in m.states():
        seq = m.path_to(target, first)
        assert seq[0] == first and seq[-1] == target.levels
        for a, b in zip(seq, seq[1:]):
            assert sum(a[p] != b[p] for p in m.inputs) == 1
        for bit in m.allowed(first):
            for a, b in zip(seq, seq[1:]):
                bit = m.step(a, b, bit)
            assert bit == target.stored, f"{target.when} from {first}, {m.bit}={bit}"


def test_path_captures_on_the_clock_edge_only():
    m = Machine(DFXTP)
    assert m.step({"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, 0) == 1        # rising edge loads D
    assert m.step({"CLK": 1, "D": 1}, {"CLK": 0, "D": 1}, 0) == 0        # falling edge holds
    assert m.step({"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}, 0) == 0        # D moves, no edge


@pytest.mark.parametrize("cell, pin, side, quiet, before, after", [
    (DFXTP, "CLK", {"D": 0}, True, "!CLK&!D&!Q", "CLK&!D&!Q"),
    (DFXTP, "CLK", {"D": 1}, True, "!CLK&D&Q", "CLK&D&Q"),
    (DFXTP, "D", {"CLK": 0}, True, "!CLK&!D&!Q", "!CLK&D&!Q"),
    (DLCLKP, "CLK", {"GATE": 0}, True, "!CLK&!GATE&!GCLK", "CLK&!GATE&!GCLK"),
    (DLCLKP, "CLK", {"GATE": 1}, False, "!CLK&GATE&!GCLK", "CLK&GATE&GCLK"),
    (DLCLKP, "GATE", {"CLK": 0}, True, "!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK"),
])
def test_cycle(cell, pin, side, quiet, before, after):
    s0, s1 = Machine(cell).cycle(pin, side, quiet)
    assert (s0.when, s1.when) == (before, after)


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
    pins = [{**p, "side_state": {"GATE": 1}} if p["name"] == "CLK" else p for p in DLCLKP.pins]
    assert power.side_state(replace(DLCLKP, pins=pins), "CLK") == {"GATE": 1}


def test_cell_nets_dfxtp_1():
    path = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    assert path.is_file(), f"{path} missing: run `escarp build` first"
    nets = testbench.cell_nets(path, DFXTP.name, netlist.kit_ports(DFXTP.kit, DFXTP.name))
    assert len(nets.internal) == 11
    # a_1017_47#, a_561_413#, a_975_413#, a_592_47#, a_381_47#: between devices, no gate
    assert nets.gates == ("a_1059_315#", "a_193_47#", "a_27_47#", "a_466_413#", "a_634_159#", "a_891_413#")


def test_cell_nets_without_transistors_fails():
    with pytest.raises(CellError, match="no MOS"):
        testbench.cell_nets(CASES / "linear_cap_dfxtp_1.spice", DFXTP.name,
                        netlist.kit_ports(DFXTP.kit, DFXTP.name))


# ---------------------------------------------------------------------------------------------
# The leakage deck

def test_leakage_deck():
    s = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    nets = Nets(("a_1#", "b"), ("a_1#",))
    spec = power.leakage_job(s, nets)
    deck = spec.deck
    assert spec.expects == {"tr": None, "op": 1}
    assert re.search(r"^\.option reltol=0\.001 method=trap gmin=1e-15 abstol=1e-15$", deck, re.M)
    states = Machine(DFXTP).states()
    for k, st in enumerate(states):
        tag = f"s{k}"
        assert f".nodeset v(x{tag}.a_1#)={{ns_{tag}_0}} v(x{tag}.b)={{ns_{tag}_1}} v(q_{tag})={{ns_{tag}_q}}" in deck
        for par in (f"ns_{tag}_0", f"ns_{tag}_1", f"ns_{tag}_q"):
            assert f"alterparam {par} = $&lv" in deck
        for pin, lvl in st.inputs:          # the op's inputs: the state's levels
            assert re.search(rf"^V{pin.lower()}_{tag} {pin.lower()}_{tag} 0 dc {lvl * VDD:g} pwl\(", deck, re.M)
    body = deck.split(".control", 1)[1]
    assert body.index("tran ") < body.index("alterparam") < body.index("reset") < body.index("\nop\n")
    assert deck.count("\nX") == len(states)


def test_leakage_deck_gmin_and_hold():
    s = setup(DFXTP, Path("cell.spice"), Path("models.lib"))
    spec = power.leakage_job(s, Nets(("b",), ()), gmin=1e-12, hold_s=1e-3, tag="x")
    assert re.search(r"^\.option reltol=0\.001 method=gear gmin=1e-12 abstol=1e-15$", spec.deck, re.M)
    assert re.search(r"^tran 1p \S+ 0 1\.000000e-06$", spec.deck, re.M)
    with pytest.raises(ValueError):
        power.leakage_job(s, Nets(("b",), ()), hold_s=0.0)


# ---------------------------------------------------------------------------------------------
# measure_leakage on written files

TAGS = ["s0", "s1"]
WHENS = ["!CLK&!D&!Q", "CLK&D&Q"]
OUTS = [{"Q": 0}, {"Q": 1}]
SUP = ["VPB", "VPWR"]
INTERNAL = ["a", "b"]
JUDGED = ["a"]


def leak_files(tmp_path: Path, **change) -> Path:
    """tr.dat and op.dat of two states; `change` sets single values: ('op'|'tr', column) -> value."""
    tr = {"time": [0.0, 1e-9, 2e-9]}
    op = {"vgnd": [0.0]}
    for tag, outs in zip(TAGS, OUTS):
        q = outs["Q"] * VDD
        base = {f"i(vvpb_{tag})": -5e-12, f"i(vvpwr_{tag})": -1e-12, f"v(q_{tag})": q,
                f"v(x{tag}.a)": VDD - q, f"v(x{tag}.b)": 0.7}
        for col, v in base.items():
            tr[col] = [v, v, v]
            op[col] = [v]
    for key, v in change.items():
        which, col = key.split("__")
        (tr if which == "tr" else op)[col][-1] = v
    write_dat(tmp_path / "tr.dat", tr)
    write_dat(tmp_path / "op.dat", op)
    return tmp_path


def measure_leak(run_dir: Path, hold_s=None) -> dict:
    return power.measure_leakage(run_dir, tags=TAGS, whens=WHENS, outputs=OUTS, supplies=SUP,
                                 internal=INTERNAL, judged=JUDGED, vdd=VDD, hold_s=hold_s, gmin=1e-15,
                                 abstol=1e-15)


def test_measure_leakage(tmp_path):
    got = measure_leak(leak_files(tmp_path))
    assert [r["when"] for r in got["states"].values()] == WHENS
    for r in got["states"].values():
        assert r["power_w"] == pytest.approx(VDD * 6e-12, rel=1e-9)
    res = power.leakage(got)
    assert res["cell_leakage_power"] == pytest.approx(VDD * 6e-12, rel=1e-9)
    assert res["gmin_s"] == 1e-15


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
    p = tmp_path / name
    p.write_text(text if text is not None else p.read_text().replace("-5.000000000000e-12", "-5.0e-1x", 1))
    with pytest.raises(MeasureError):
        measure_leak(tmp_path)


def test_measure_leakage_two_op_rows_fails(tmp_path):
    leak_files(tmp_path)
    p = tmp_path / "op.dat"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(MeasureError, match="expected 1"):
        measure_leak(tmp_path)


@pytest.mark.parametrize("share, ok", [(0.0499, True), (0.0501, False)])
@pytest.mark.parametrize("where", ["tr", "op"])
def test_output_rail_limit(tmp_path, share, ok, where):
    """A static output within RAIL_SHARE (5 %) of VDD of its rail, at the transient's end and at the op."""
    assert power.RAIL_SHARE == 0.05
    leak_files(tmp_path, **{f"{where}__v(q_s0)": share * VDD, f"{where}__v(q_s1)": VDD - share * VDD})
    if ok:
        measure_leak(tmp_path)
    else:
        with pytest.raises(MeasureError, match="not within 5% of VDD"):
            measure_leak(tmp_path)


@pytest.mark.parametrize("off, ok", [(0.0999, True), (0.1001, False)])
def test_judged_node_crossing_mid_rail(tmp_path, off, ok):
    """A gate net more than UNDECIDED_SHARE (10 %) of VDD off mid-rail at the transient's end must be
    on the same side at the op; closer to mid-rail it is not judged."""
    assert power.UNDECIDED_SHARE == 0.10
    leak_files(tmp_path, **{"tr__v(xs0.a)": VDD / 2 + off * VDD, "op__v(xs0.a)": VDD / 2 - 0.01})
    if ok:
        measure_leak(tmp_path)
    else:
        with pytest.raises(MeasureError, match="another state"):
            measure_leak(tmp_path)


def test_unjudged_node_may_move(tmp_path):
    """b drives no gate (a stack net): its drift between the transient and the op is recorded only."""
    got = measure_leak(leak_files(tmp_path, **{"tr__v(xs0.b)": 1.6, "op__v(xs0.b)": 0.1}))
    assert got["states"]["s0"]["node_move_v"]["v(xs0.b)"] == pytest.approx(-1.5)


@pytest.mark.parametrize("i_vpwr, ok", [(-1e-24 + 5e-12, True), (1e-24 + 5e-12, False)])
def test_power_must_be_positive(tmp_path, i_vpwr, ok):
    """VPB -5 pA and VPWR +5 pA -/+ 1e-24 A: a static power just above and just below zero."""
    leak_files(tmp_path, **{"op__i(vvpwr_s0)": i_vpwr})
    if ok:
        assert measure_leak(tmp_path)["states"]["s0"]["power_w"] > 0
    else:
        with pytest.raises(MeasureError, match="not > 0"):
            measure_leak(tmp_path)


def test_transient_average(tmp_path):
    """With hold_s: the supply power averaged over the run's last hold_s / 2."""
    leak_files(tmp_path)
    got = measure_leak(tmp_path, hold_s=2e-9)
    assert got["states"]["s0"]["power_tran_avg_w"] == pytest.approx(VDD * 6e-12, rel=1e-9)
    assert got["states"]["s0"]["tran_avg_window_s"] == pytest.approx([1e-9, 2e-9])
    with pytest.raises(MeasureError, match="outside the run"):
        measure_leak(tmp_path, hold_s=5e-9)


def test_leakage_missing_state_fails():
    res = {"leakage_power": [{"when": s.when, "value": 1e-11} for s in Machine(DFXTP).states()[1:]]}
    with pytest.raises(MeasureError, match=r"missing \['!CLK&!D&!Q'\]"):
        power.check_states(DFXTP, res)
    res["leakage_power"].append({"when": "!CLK&!D&!Q", "value": 1e-11})
    power.check_states(DFXTP, res)
    res["leakage_power"].append({"when": "CLK&D", "value": 1e-11})
    with pytest.raises(MeasureError, match=r"unknown \['CLK&D'\]"):
        power.check_states(DFXTP, res)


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


# ---------------------------------------------------------------------------------------------
# measure_energy on written files

SETTLE = power.ENERGY_SETTLE_S


def energy_files(tmp_path: Path, e_main: float, e_prev: float, e_tail: float, q_out: float = 0.0):
    """One window 0.1 .. 0.2 + SETTLE ns: the integrator (fC) steps by e_main / VDD in the ramp, then
    climbs by e_prev / VDD over the settle's third quarter and e_tail / VDD over its last; Q's
    largest excursion is q_out (V)."""
    t0, r0, r1 = 0.05e-9, 0.1e-9, 0.2e-9
    t1 = r1 + SETTLE
    qa, qb = t1 - 2 * SETTLE / 4, t1 - SETTLE / 4
    t = [0.0, t0, r0, r1, qa, qb, t1, t1 + 1e-9]
    fc = 1e15 / VDD
    q = [0, 0, 0, e_main * fc, e_main * fc, (e_main + e_prev) * fc, (e_main + e_prev + e_tail) * fc,
         (e_main + e_prev + e_tail) * fc]
    vq = [0, 0, 0, q_out, 0, 0, 0, 0]
    write_dat(tmp_path / "e0.dat", {"time": t, "v(qsup_p0)": q, "v(q_p0)": vq, "v(d_p0)": [0] * 8})
    win = {"edge": "rise", "slew": 50e-12, "t0": t0, "t1": t1, "ramp0": r0, "ramp1": r1,
           "state_before": "!CLK&!D&!Q", "state_after": "!CLK&D&!Q"}
    return [{"tag": "p0", "pin": "D", "windows": [win], "outputs": {"Q": 0}, "when": "!CLK&!Q"}]


def measure_e(tmp_path, toggles):
    return power.measure_energy(tmp_path, toggles=toggles, supplies=["VPB", "VPWR"], vdd=VDD, thr=THR,
                                settle=SETTLE)


def test_measure_energy(tmp_path):
    got = measure_e(tmp_path, energy_files(tmp_path, 10e-15, 0.01e-15, 0.01e-15))
    (w,) = got["D"]["windows"]
    assert w["energy_j"] == pytest.approx(10.02e-15, rel=1e-6)
    assert got["D"]["when"] == "!CLK&!Q"


@pytest.mark.parametrize("delta, ok", [(-1e-22, True), (1e-22, False)])
def test_energy_tail_limit(tmp_path, delta, ok):
    """The last two settle quarters may differ by 1 % of the window's energy plus 1e-17 J."""
    e_main, e_tail = 10e-15, 0.0
    # e_prev such that |e_prev - e_tail| = 1 % (e_main + e_prev) + 1e-17 + delta
    e_prev = (0.01 * e_main + 1e-17 + delta) / 0.99
    toggles = energy_files(tmp_path, e_main, e_prev, e_tail)
    if ok:
        measure_e(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure_e(tmp_path, toggles)


@pytest.mark.parametrize("share, ok", [(0.1999, True), (0.2001, False)])
def test_energy_output_still_limit(tmp_path, share, ok):
    """An output that must not switch stays within the slew_lower threshold (20 %) of its rail."""
    assert power.still_share(THR) == pytest.approx(0.2)
    toggles = energy_files(tmp_path, 10e-15, 0.0, 0.0, q_out=share * VDD)
    if ok:
        measure_e(tmp_path, toggles)
    else:
        with pytest.raises(MeasureError, match="does not hold it"):
            measure_e(tmp_path, toggles)


def test_measure_energy_missing_or_garbled(tmp_path):
    toggles = energy_files(tmp_path, 10e-15, 0.0, 0.0)
    p = tmp_path / "e0.dat"
    text = p.read_text()
    p.write_text(text.replace("v(qsup_p0)", "v(qsupp0)"))
    with pytest.raises(MeasureError, match="not in header"):
        measure_e(tmp_path, toggles)
    p.write_text(text.rsplit("\n", 3)[0] + "\n1.0e-9 nan 0 0\n")
    with pytest.raises(MeasureError):
        measure_e(tmp_path, toggles)
    p.unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure_e(tmp_path, toggles)


def test_measure_energy_window_outside_run(tmp_path):
    toggles = energy_files(tmp_path, 10e-15, 0.0, 0.0)
    toggles[0]["windows"][0]["t1"] = 1.0
    with pytest.raises(MeasureError, match="outside the run"):
        measure_e(tmp_path, toggles)


def test_input_power_less_leakage():
    win = {"edge": "rise", "slew": 50e-12, "t0": 0.0, "t1": 2e-9, "ramp0": 0.5e-9, "energy_j": 10e-15,
           "state_before": "A", "state_after": "B"}
    measures = {"D": {"when": "!CLK", "windows": [win, {**win, "edge": "fall", "state_before": "B",
                                                        "state_after": "A"}]}}
    leak = {"leakage_power": [{"when": "A", "value": 1e-6}, {"when": "B", "value": 2e-6}]}
    got = power.input_power(measures, leak)["D"]
    # rise: 10 fJ - 1 uW x 0.5 ns - 2 uW x 1.5 ns; fall: 10 fJ - 2 uW x 0.5 ns - 1 uW x 1.5 ns
    assert got["rise_power"].index_1 == (50e-12,)
    assert got["rise_power"].values[0] == pytest.approx(10e-15 - 0.5e-15 - 3e-15)
    assert got["fall_power"].values[0] == pytest.approx(10e-15 - 1e-15 - 1.5e-15)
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


# ---------------------------------------------------------------------------------------------
# With ngspice: a switch, R and C in place of the cell

C_RC = 10.000e-15     # tests/cases/rc_switch_dfxtp_1.spice
R_LEAK = 1e6


@pytest.mark.ngspice
def test_energy_against_closed_form(tmp_path):
    """A rise of D draws C x VDD^2 = 32.400 fJ from VPWR, a fall nothing, once the leakage
    VDD^2 / Rleak = 3.24 uW times each window is taken off; without that the figures are ~17 % off."""
    s = setup(DFXTP, CASES / "rc_switch_dfxtp_1.spice", CASES / "no_models.lib")
    m = Machine(DFXTP)
    states = [st for st in m.states() if st.when in ("!CLK&!D&!Q", "!CLK&D&!Q")]
    slews = [5e-12, 86.6e-12, 1.5e-9]
    lspec = power.leakage_job(s, Nets(("top", "x"), ()), states, tag="leak_rc")
    espec = power.energy_job(s, slews, pins=["D"])
    lo, eo = run_all([lspec, espec], tmp_path, jobs=2)
    leak = power.leakage(lo.measures)
    for g in leak["leakage_power"]:
        assert g["value"] == pytest.approx(VDD ** 2 / R_LEAK, rel=1e-4)
    got = power.input_power(eo.measures, leak)["D"]
    want = C_RC * VDD ** 2
    print(f"rc_switch: rise {[f'{v * 1e15:.4f}' for v in got['rise_power'].values]} fJ, "
          f"fall {[f'{v * 1e15:.5f}' for v in got['fall_power'].values]} fJ, C VDD^2 = {want * 1e15:.4f} fJ")
    assert got["rise_power"].index_1 == pytest.approx(slews)
    for v in got["rise_power"].values:
        assert v == pytest.approx(want, rel=0.005)
    for v in got["fall_power"].values:
        assert abs(v) < 0.005 * want
    raw = [w["energy_j"] for w in eo.measures["D"]["windows"] if w["edge"] == "rise"]
    assert all(r > 1.1 * want for r in raw)


@pytest.mark.ngspice
def test_leakage_job_whose_transient_aborts_fails(tmp_path):
    s = setup(DFXTP, CASES / "abort_dfxtp_1.spice", CASES / "no_models.lib")
    spec = power.leakage_job(s, Nets(("x",), ()), Machine(DFXTP).states()[:1], tag="leak_abort")
    with pytest.raises(BuildError, match="aborted|Timestep too small"):
        run_all([spec], tmp_path, jobs=1)
    assert not list((tmp_path / "cache").glob("*/measures.json"))


# ---------------------------------------------------------------------------------------------
# With ngspice: the extracted dfxtp_1

NETLIST = ROOT / "build" / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"


@pytest.fixture(scope="module")
def dfxtp_runs(tmp_path_factory):
    """Five jobs at tt, 27 C, 1.80 V: every state forward and reversed (gmin 1e-15 S); the first
    state at gmin 1e-12 and 1e-16 S; state CLK&!D&Q held 1 ms (gear) for the transient average."""
    assert NETLIST.is_file(), f"{NETLIST} missing: run `escarp build` first"
    header = kit.header_for(DFXTP.kit, "tt", VDD, 27.0)
    s = setup(DFXTP, NETLIST, build.models_path(), Thresholds.from_header(header, VDD))
    nets = testbench.cell_nets(NETLIST, DFXTP.name, s.ports)
    states = Machine(DFXTP).states()
    held = [st for st in states if st.when == "CLK&!D&Q"]
    specs = [power.leakage_job(s, nets, states, tag="leak_fwd"),
             power.leakage_job(s, nets, states[::-1], tag="leak_rev"),
             power.leakage_job(s, nets, states[:1], gmin=1e-12, tag="leak_gmin12"),
             power.leakage_job(s, nets, states[:1], gmin=1e-16, tag="leak_gmin16"),
             power.leakage_job(s, nets, held, hold_s=1e-3, tag="leak_hold")]
    outs = run_all(specs, tmp_path_factory.mktemp("dfxtp_leak"), jobs=2)
    return {spec.name.split("__")[1]: o.measures for spec, o in zip(specs, outs)}


def _by_when(measures):
    return {r["when"]: r["power_w"] for r in measures["states"].values()}


@pytest.mark.ngspice
def test_dfxtp_leakage_every_state_both_orders(dfxtp_runs):
    fwd, rev = _by_when(dfxtp_runs["leak_fwd"]), _by_when(dfxtp_runs["leak_rev"])
    res = power.leakage(dfxtp_runs["leak_fwd"])
    power.check_states(DFXTP, res)
    for w in fwd:
        print(f"dfxtp_1 {w:12s} {fwd[w] * 1e12:8.3f} pW (reversed order {rev[w] * 1e12:8.3f} pW)")
        assert rev[w] == pytest.approx(fwd[w], rel=1e-3)
    print(f"dfxtp_1 cell_leakage_power {res['cell_leakage_power'] * 1e12:.3f} pW at gmin 1e-15 S")


@pytest.mark.ngspice
def test_dfxtp_leakage_gmin(dfxtp_runs):
    """ngspice's default gmin adds more than the state's own leakage; 1e-16 S moves it by < 1 %."""
    w = "!CLK&!D&!Q"
    p15 = _by_when(dfxtp_runs["leak_fwd"])[w]
    p12 = _by_when(dfxtp_runs["leak_gmin12"])[w]
    p16 = _by_when(dfxtp_runs["leak_gmin16"])[w]
    print(f"dfxtp_1 {w}: gmin 1e-12 S {p12 * 1e12:.3f} pW, 1e-15 S {p15 * 1e12:.3f} pW, 1e-16 S {p16 * 1e12:.3f} pW")
    assert p12 - p15 > p15
    assert p16 == pytest.approx(p15, rel=0.01)


@pytest.mark.ngspice
def test_dfxtp_leakage_op_against_transient_average(dfxtp_runs):
    """The second method: the supply power averaged over the second half of a 1 ms hold."""
    (r,) = dfxtp_runs["leak_hold"]["states"].values()
    op, avg = r["power_w"], r["power_tran_avg_w"]
    print(f"dfxtp_1 {r['when']}: op {op * 1e12:.4f} pW, 1 ms transient average {avg * 1e12:.4f} pW")
    assert avg == pytest.approx(op, rel=0.01)
    assert op == pytest.approx(_by_when(dfxtp_runs["leak_fwd"])[r["when"]], rel=1e-3)
