"""CSM playback bench tests"""
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from escarp import cells, changes, waveforms
from escarp.csm import bench
from escarp.measure import MeasureError, Thresholds
from escarp.netlist import kit_ports

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
DFX = cells.load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
ICG = cells.load(ROOT / "cells" / "sky130_fd_sc_hd__dlclkp_2.toml")
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}


class Header:
    derate = 1.0

    def pct(self, name):
        return {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}[name]


THR = Thresholds.from_header(Header(), VDD)


def recipe(name, edge, ramp_ps=100.0, c_ff=5.0):
    return waveforms.recipe_from_dict(name, {"kind": "ramp", "edge": edge, "ramp_ps": ramp_ps,
                                             "load": {"kind": "c", "c_ff": c_ff}})


RECIPES = [recipe("wave_a_rise", "rise"), recipe("wave_b_fall", "fall"), recipe("wave_c_rise", "rise", 20.0)]
PWLS = {r.name: waveforms.render(r, VDD) for r in RECIPES}


def test_instances_flop_takes_rising_clock_cases_for_both_output_edges():
    got = [(i.recipe.name, i.out_edge) for i in bench.instances(DFX, RECIPES, PWLS)]
    assert got == [("wave_a_rise", "rise"), ("wave_a_rise", "fall"), ("wave_c_rise", "rise"), ("wave_c_rise", "fall")]


def test_instances_clock_gate_follows_the_clock_edge():
    got = [(i.recipe.name, i.out_edge) for i in bench.instances(ICG, RECIPES, PWLS)]
    assert got == [("wave_a_rise", "rise"), ("wave_b_fall", "fall"), ("wave_c_rise", "rise")]


@pytest.mark.parametrize("cell", [DFX, ICG], ids=["dfxtp_1", "dlclkp_2"])
@pytest.mark.parametrize("init", [True, False])
def test_sources_in_time_order_and_the_case_last(cell, init):
    instances = bench.instances(cell, RECIPES, PWLS)
    frame = bench.frame(instances)
    for instance in instances:
        sources = bench.sources(cell, instance, frame, VDD, init)
        for points in sources.values():
            t = [p[0] for p in points]
            assert all(b > a for a, b in zip(t, t[1:]))
            assert t[-1] <= frame.tstop

        # Append the case from t_case
        tail = [(t - frame.t_case, v) for t, v in sources["rel"] if t >= frame.t_case]
        assert tail == [(pytest.approx(t, rel=1e-6, abs=0), pytest.approx(v)) for t, v in instance.points]


def test_flop_sides_set_the_other_state_first_then_this_one():
    instance = bench.instances(DFX, RECIPES, PWLS)[0]    # Q rise, D = 1 at the case
    frame = bench.frame([instance])
    sources = bench.sources(DFX, instance, frame, VDD, init=True)
    d = sources["side_D"]
    assert d[0][1] == 0.0 and d[-1][1] == pytest.approx(VDD)
    assert frame.h < d[-1][0] < frame.t_case                    # after the first capture, before the case
    assert bench.sources(DFX, instance, frame, VDD, init=False)["side_D"] == [(0.0, VDD)]


@pytest.mark.parametrize("err_ps, ref_ps, want", [
    (14.99, 300, 14.99 / 15), (15.01, 300, 15.01 / 15),   # 5 % of 300 ps is 15 ps
    (1.99, 20, 1.99 / 2), (-2.01, 20, 2.01 / 2),          # 2 ps exceeds 5 % of 20 ps
])
def test_share_just_past_each_limit(err_ps, ref_ps, want):
    assert bench.share(err_ps * 1e-12, ref_ps * 1e-12, 5.0, 2.0) == pytest.approx(want)


def rows(shares, fast):
    return [{"case": f"c{k}", "figure": "delay", "fast": is_fast, "transistor_s": 100e-12, "playback_s": 100e-12,
             "err_s": share * 5e-12, "pct": share * 5.0, "share": share}
            for k, (share, is_fast) in enumerate(zip(shares, fast))]


def test_report_worst_in_both_orders():
    pairs = [(0.4, True), (1.2, False), (0.9, True)]
    for order in (pairs, pairs[::-1]):
        text = bench.report(rows([share for share, _ in order], [fast for _, fast in order]), 10.0, 1.0, len(order))
        assert "csm_playback = 1.2\n" in text + "\n"
        assert "csm_fast_edges = 0.9\n" in text + "\n"


def test_fast_edges_by_the_header_slew_thresholds():
    """A 100 ps 0-100 % ramp is 60 ps at 20-80 % (slow) but 20 ps at 40-60 % (fast)"""
    class Narrow(Header):
        def pct(self, name):
            return {"slew_lower_threshold_pct_rise": 40, "slew_upper_threshold_pct_rise": 60,
                    "slew_lower_threshold_pct_fall": 40,
                    "slew_upper_threshold_pct_fall": 60}.get(name, super().pct(name))

    # Compare both headers
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    results = {0: {"delay": 100e-12, "transition": 50e-12}}
    wide = bench.compare(instances, results, results, VDD, LIMITS, THR)
    narrow = bench.compare(instances, results, results, VDD, LIMITS, Thresholds.from_header(Narrow(), VDD))
    assert [r["fast"] for r in wide] == [False, False] and [r["fast"] for r in narrow] == [True, True]


@pytest.mark.parametrize("share, fast", [(0.998, True), (1.002, False)])
def test_fast_edge_limit_just_past(share, fast):
    """A 0-100 % ramp whose 20-80 % time is 49.9 ps is fast, 50.1 ps is not"""
    ramp_ps = share * bench.FAST_S / 0.6 * 1e12
    edge = recipe("wave_edge_rise", "rise", ramp_ps)
    instances = bench.instances(ICG, [edge], {edge.name: waveforms.render(edge, VDD)})
    results = {0: {"delay": 100e-12, "transition": 50e-12}}
    assert [row["fast"] for row in bench.compare(instances, results, results, VDD, LIMITS, THR)] == [fast, fast]


def test_report_without_fast_cases_has_no_fast_figure():
    assert "csm_fast_edges" not in bench.report(rows([0.5], [False]), 1.0, 1.0, 1)


def write_dat(path, t, columns):
    with open(path, "w") as f:
        f.write(" time " + " ".join(columns) + "\n")
        for k in range(len(t)):
            f.write(" ".join(f"{x:.12e}" for x in [t[k]] + [columns[name][k] for name in columns]) + "\n")


def test_measure_hand_case(tmp_path):
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)      # CLK rise to GCLK rise
    frame = bench.frame(instances)

    # Write hand-timed edges
    t = np.linspace(0, frame.tstop, 20001)
    t0 = frame.t_case + 200e-12
    vin = np.interp(t, [0, t0, t0 + 100e-12], [0, 0, VDD])             # 50 % at t0 + 50 ps
    vout = np.interp(t, [0, t0 + 300e-12, t0 + 400e-12], [0, 0, VDD])  # 50 % at t0 + 350 ps, 20-80 % 60 ps
    write_dat(tmp_path / "bench.dat", t, {"v(r0)": vin, "v(o0)": vout})
    got = bench.measure(tmp_path, instances, frame, THR)[0]
    assert got["delay"] == pytest.approx(300e-12, abs=0.05e-12)
    assert got["transition"] == pytest.approx(60e-12, abs=0.05e-12)


def test_measure_missing_or_garbled_file_fails(tmp_path):
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    frame = bench.frame(instances)
    with pytest.raises(MeasureError):
        bench.measure(tmp_path, instances, frame, THR)

    # Garble the file
    (tmp_path / "bench.dat").write_text(" time v(r0) v(o0)\n 0 0 x\n")
    with pytest.raises(MeasureError):
        bench.measure(tmp_path, instances, frame, THR)


def test_playback_deck_starts_x_and_the_output_at_their_pre_edge_levels():
    instances = bench.instances(DFX, RECIPES[:1], PWLS)
    frame = bench.frame(instances)
    ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text = bench.deck(DFX, instances, frame, VDD, 10e-12, transistor=False, header=[], netlist_inc="pb.sp",
                      subckts={"rise": "csm_r", "fall": "csm_f"}, ports=ports)
    assert ".nodeset v(o0)=0 v(x0.x)=1.8 v(o1)=1.8 v(x1.x)=0" in text
    assert "X0 r0 s0_D VGND VNB VPB VPWR o0 csm_r" in text and "X1 r1 s1_D VGND VNB VPB VPWR o1 csm_f" in text
    with pytest.raises(bench.BenchError):
        bench.deck(DFX, instances, frame, VDD, 10e-12, transistor=True, header=[], netlist_inc="n.sp",
                   subckts={}, ports=ports + ["EXTRA"])


# Take the corner whole

CHANGE = changes.load(ROOT / "changes" / "reference.toml")
SS = {"SIGNOFF_CORNER": "ss_n40C_1v60", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.6", "SIGNOFF_TEMP": "-40"}


def test_corner_of_change_set_without_signoff():
    assert bench.corner_of(CHANGE, {}) == CHANGE


def test_corner_of_signoff_takes_every_part_and_the_second_corners_header():
    corner = bench.corner_of(CHANGE, SS)
    assert (corner.process, corner.vdd, corner.temp, corner.corner) == ("ss", 1.6, -40.0, "ss_n40C_1v60")
    assert (corner.reltol, corner.method, corner.maxstep_ps) == (CHANGE.reltol, CHANGE.method, CHANGE.maxstep_ps)

    # Read the second corner's header
    header, thresholds = bench.header_of(ICG, corner)
    assert header.source.name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert thresholds.v_high == pytest.approx(1.6) and thresholds.input_level(1) == pytest.approx(0.8)
    tt_header, _ = bench.header_of(ICG, CHANGE)
    assert tt_header.source.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.mark.parametrize("drop", bench.CORNER_VARS)
def test_corner_of_incomplete_signoff_corner_fails(drop):
    env = {name: value for name, value in SS.items() if name != drop}
    with pytest.raises(bench.BenchError, match=f"{drop} unset"):
        bench.corner_of(CHANGE, env)


@pytest.mark.parametrize("key, value, says", [
    ("SIGNOFF_VDD", "1v6", "could not convert"),
    ("SIGNOFF_PROCESS", "nokit", "is not one of"),
    ("SIGNOFF_CORNER", "tt_027C_1v80", "does not name"),
])
def test_corner_of_garbled_signoff_corner_fails(key, value, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.corner_of(CHANGE, {**SS, key: value})


# Refuse models without training hashes

@pytest.mark.parametrize("provenance, says", [
    ({"run": "x"}, "no training_hashes"),
    ({"training_hashes": {}}, "no training_hashes"),
    ({"training_hashes": {"ramp_40ps_rise": "ab"}}, "no playback subcircuit"),
])
def test_bench_needs_training_hashes(tmp_path, monkeypatch, provenance, says):
    from types import SimpleNamespace
    monkeypatch.setattr(bench.playback, "load_model", lambda path: SimpleNamespace(provenance=provenance))
    for name in bench.CORNER_VARS:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match=says):
        bench.run(ROOT, ICG.name, tmp_path, ROOT / "changes" / "reference.toml", None, None)


# Score a missed output edge

def stimulus(instance, frame, t):
    """The instance's own input on t, and its 50 % crossing read off its points (a ramp from 0 V)"""
    ts = np.array([a for a, _ in instance.points]) + frame.t_case
    vs = np.array([b for _, b in instance.points])
    start = ts[np.nonzero(vs > 0)[0][0] - 1]
    full = ts[np.nonzero(vs >= VDD)[0][0]] - start
    return np.interp(t, ts, vs), start + 0.5 * full


def test_missed_edge_is_the_rest_of_the_window(tmp_path):
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    frame = bench.playback_frame(instances[0])
    t = np.linspace(0, frame.tstop, 20001)
    vin, t_in = stimulus(instances[0], frame, t)
    write_dat(tmp_path / "bench.dat", t, {"v(r0)": vin, "v(o0)": np.zeros_like(t)})
    got = bench.measure_missed(tmp_path, instances, frame, THR)[0]
    assert got["delay"] == pytest.approx(frame.tstop - t_in, abs=0.05e-12)
    assert got["transition"] == got["delay"] and "o0" in got["missed"]

    # Compare with a transistor run
    compared = bench.compare(instances, {0: {"delay": 300e-12, "transition": 60e-12}}, {0: got}, VDD, LIMITS, THR)
    assert min(r["share"] for r in compared) > 1 and all(r["missed"] for r in compared)


def test_missed_edge_keeps_a_good_one(tmp_path):
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    frame = bench.playback_frame(instances[0])
    t = np.linspace(0, frame.tstop, 20001)
    vin, t_in = stimulus(instances[0], frame, t)
    vout = np.interp(t, [0, t_in + 250e-12, t_in + 350e-12], [0, 0, VDD])
    write_dat(tmp_path / "bench.dat", t, {"v(r0)": vin, "v(o0)": vout})
    got = bench.measure_missed(tmp_path, instances, frame, THR)[0]
    assert got["delay"] == pytest.approx(300e-12, abs=0.05e-12) and got["missed"] == ""


def test_run_stopped_at_its_point_limit_is_a_missed_edge(tmp_path):
    """A run that ends before its window, here right after a good output edge, is still a miss"""
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    frame = bench.playback_frame(instances[0])
    t = np.linspace(0, frame.tstop, 20001)
    vin, t_in = stimulus(instances[0], frame, t)
    vout = np.interp(t, [0, t_in + 250e-12, t_in + 350e-12], [0, 0, VDD])

    # Cut the run short
    cut = t <= t_in + 400e-12
    write_dat(tmp_path / "bench.dat", t[cut], {"v(r0)": vin[cut], "v(o0)": vout[cut]})
    got = bench.measure_missed(tmp_path, instances, frame, THR)[0]
    assert got["delay"] == pytest.approx(frame.tstop - t_in, abs=0.05e-12) and "point limit" in got["missed"]


def test_missed_edge_of_a_stimulus_without_an_edge_fails(tmp_path):
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    flat = dataclasses.replace(instances[0], points=((0.0, 0.0), (1e-9, 0.0)))
    frame = bench.playback_frame(instances[0])
    t = np.linspace(0, frame.tstop, 2001)
    write_dat(tmp_path / "bench.dat", t, {"v(r0)": np.zeros_like(t), "v(o0)": np.zeros_like(t)})
    with pytest.raises(MeasureError):
        bench.measure_missed(tmp_path, [flat], frame, THR)


@pytest.mark.parametrize("transistor, limited", [(False, True), (True, False)])
def test_only_the_playback_deck_has_a_point_limit(transistor, limited):
    instances = bench.instances(ICG, [RECIPES[0]], PWLS)
    frame = bench.playback_frame(instances[0])
    deck = bench.deck(ICG, instances, frame, VDD, 5e-12, transistor=transistor, header=[], netlist_inc="x.sp",
                      subckts={"rise": "m_rise", "fall": "m_fall"}, ports=list(kit_ports(ICG.kit, ICG.name)))
    tstop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    want = f"stop after {math.ceil(bench.PLAYBACK_POINTS_PER_STEP * tstop / 5e-12)}"
    assert (want in deck.splitlines()) == limited and (("stop after" in deck) == limited)


def test_playback_frame_is_the_instance_own():
    instances = bench.instances(ICG, RECIPES, PWLS)
    whole = bench.frame(instances)
    for instance in instances:
        frame = bench.playback_frame(instance)
        assert (frame.t_case == bench.PLAYBACK_LEAD_S
                and frame.tstop == pytest.approx(frame.t_case + bench.frame([instance]).h, rel=1e-6, abs=0))
        assert frame.tstop < whole.tstop


def test_by_kind_takes_the_worst_in_either_order():
    rows = [{"case": "wave_ramp_110ps_rise_light -> rise", "figure": "delay", "share": 0.2},
            {"case": "wave_ramp_700ps_fall_light -> fall", "figure": "delay", "share": 0.7},
            {"case": "wave_rc_tau020ps_rise_heavy -> rise", "figure": "transition", "share": 0.4}]
    for order in (rows, rows[::-1]):
        got = bench.by_kind(order)
        assert got == {"ramp light delay": 0.7, "rc heavy transition": 0.4}


# Play back against transistors

@pytest.mark.built
@pytest.mark.ngspice
def test_played_back_delay_against_the_transistors(tmp_path):
    """dlclkp_2's written model stays within max(5 %, 2 ps) of the transistors on both output edges"""
    from escarp import build, netlist, ngspice
    from escarp.csm import playback

    # Load the written model
    change = changes.load(ROOT / "changes" / "reference.toml")
    written = ROOT / "build" / "out" / change.corner
    subckt_path = written / f"{ICG.name}.csm.sp"
    model = playback.load_model(written / f"{ICG.name}.csm.json")
    assert subckt_path.is_file(), f"{subckt_path}: `make run` wrote no playback subcircuit"
    build_dir = tmp_path / "build"
    build_dir.mkdir()
    _, thresholds = bench.header_of(ICG, change)

    # Take a 110 ps ramp into 75 fF, rising and falling, whose two delays lie far apart
    recipes = [r for r in waveforms.load_all(ROOT / "tests" / "cases")
               if r.name in ("wave_ramp_110ps_rise_heavy", "wave_ramp_110ps_fall_heavy")]
    pwls = {r.name: waveforms.render(r, change.vdd) for r in recipes}
    instances = bench.instances(ICG, recipes, pwls)
    frame = bench.frame(instances)
    ports = netlist.kit_ports(ICG.kit, ICG.name)

    # Run transistors and playback
    header = [f".lib {build.models_path()} {change.process}", f".temp {change.temp:g}",
              f".option reltol={change.reltol:g} method={change.method}"]
    net = ROOT / "build" / "netlists" / f"{ICG.name}.spice"
    deck = bench.deck(ICG, instances, frame, change.vdd, 10e-12, transistor=True, header=header,
                      netlist_inc=str(net.resolve()), subckts={}, ports=ports)
    ngspice.run(deck, tmp_path / "transistor", {"bench": None})
    transistor = bench.measure(tmp_path / "transistor", instances, frame, thresholds)
    played, _, _ = bench.run_playback(ICG, instances, change.vdd, 10e-12, change, subckt_path,
                                      {edge: playback.subckt_name(model, edge) for edge in ("rise", "fall")},
                                      ports, thresholds, build_dir, 2)

    # Keep the edges twice the bound apart, so that a factor of 2 or a swapped edge fails
    for instance in instances:
        t, p = transistor[instance.k]["delay"], played[instance.k]["delay"]
        print(f"\n{instance.label}: transistor {t * 1e12:.2f} ps, playback {p * 1e12:.2f} ps")
        assert abs(p - t) <= max(0.05 * t, 2e-12)
    bound = max(max(0.05 * transistor[instance.k]["delay"], 2e-12) for instance in instances)
    assert abs(transistor[0]["delay"] - transistor[1]["delay"]) > 2 * bound

    # Remeasure the fall by meas
    fall = next(instance for instance in instances if instance.out_edge == "fall")
    vin = " ".join(f"{t:.12e} {v:.9g}" for t, v in fall.points)
    mid = 0.5 * change.vdd
    lines = ["* second simulation of one played-back delay", f".include {subckt_path.resolve()}",
             f".option reltol={change.reltol:g} method={change.method}",
             f"Vvpwr VPWR 0 {change.vdd:g}", "Vvgnd VGND 0 0", f"Vvpb VPB 0 {change.vdd:g}", "Vvnb VNB 0 0",
             f"Vclk clk 0 pwl({vin})", f"Vgate gate 0 {change.vdd:g}",
             f"X1 {' '.join({'CLK': 'clk', 'GATE': 'gate', 'GCLK': 'q'}.get(port, port) for port in ports)} "
             f"{playback.subckt_name(model, 'fall')}",
             "Cl q 0 75f", f".nodeset v(q)={change.vdd:g} v(x1.x)=0",
             f".tran 1p {fall.points[-1][0] + 2e-9:.6e} 0 5p",
             f".meas tran d trig v(clk) val={mid:g} fall=1 targ v(q) val={mid:g} fall=1", ".end"]
    (tmp_path / "own").mkdir()
    (tmp_path / "own" / "deck.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path / "own", capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    got = re.search(r"^d\s*=\s*(\S+)", out.stdout, re.M)
    assert got, out.stdout[-2000:]
    print(f"fall: bench {played[fall.k]['delay'] * 1e12:.2f} ps, own deck {float(got.group(1)) * 1e12:.2f} ps")
    assert float(got.group(1)) == pytest.approx(played[fall.k]["delay"], abs=0.5e-12)
