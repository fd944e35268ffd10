"""Second simulations of reported figures"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from escarp import build, cells, changes, decks, jobs, jobspec, kit, netlist, ngspice
from escarp.measure import FALL, RISE, Thresholds, ramp_full_time
from escarp.nldm import clock_to_q, constraints, power, testbench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NAME = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12
FJ = 1e-15

# Place the stimulus times off the 10 ps step lattice. CLK rises at T1 (first capture), is high at TH,
# falls at T2, is low at TD and rises again at T3 (the test edge).
T1, TH, T2, TD, T3 = (t * PS for t in (503.7123, 1011.5871, 1517.3911, 2041.2377, 3012.4567))
TSTOP = 4531.1 * PS


@dataclass(frozen=True)
class Bench:
    cell: cells.Cell
    header: object
    thresholds: Thresholds
    change: changes.ChangeSet
    degrade_pct: float
    net: Path

    @property
    def vdd(self) -> float:
        return self.change.vdd


@pytest.fixture(scope="module")
def bench() -> Bench:
    cell = cells.load(ROOT / "cells" / f"{NAME}.toml")
    change = changes.load(ROOT / "changes" / "reference.toml")
    header = kit.header_for(cell.kit, change.process, change.vdd, change.temp)
    net = ROOT / "build" / "netlists" / f"{NAME}.spice"
    assert net.is_file(), f"{net} missing: run `escarp build` first"
    assert re.search(rf"^\.subckt {NAME} CLK D VGND VNB VPB VPWR Q\s*$", net.read_text(), re.M | re.I)
    pct = kit.violation_delay_degrade_pct(cell.kit, change.process, change.vdd, change.temp, NAME)
    return Bench(cell, header, Thresholds.from_header(header, change.vdd), change, pct, net)


def product_setup(bench: Bench, tmp_path: Path) -> tuple[jobspec.Setup, Path]:
    """The product's setup of the reference change set, with a build folder of its own."""
    build_dir = tmp_path / "build"
    build_dir.mkdir()
    (build_dir / "netlists").symlink_to(bench.net.parent)
    change = bench.change
    setup = jobspec.Setup(bench.cell, bench.cell.arcs[0], tuple(netlist.kit_ports(bench.cell.kit, NAME)),
                          Path("../../netlists") / bench.net.name, build.models_path(), change.process,
                          change.temp, change.vdd, change.reltol, change.method, change.maxstep_ps * PS,
                          bench.thresholds)
    return setup, build_dir


def own_run(bench: Bench, tmp_path: Path, template: str, values: dict, columns: list[str]):
    """Render a deck of tests/cases, run it, and read its wrdata columns"""
    change = bench.change
    text = decks.render_text((CASES / template).read_text(), {
        "models": build.models_path(), "section": change.process, "netlist": bench.net,
        "temp": f"{change.temp:g}", "reltol": f"{change.reltol:g}", "method": change.method,
        "vdd": f"{change.vdd:g}", "maxstep": f"{change.maxstep_ps * PS:.6e}", "columns": " ".join(columns),
        **values}, template)
    run = ngspice.run(text, tmp_path / "own", {"own": None})
    data = np.loadtxt(run.run_dir / "own.dat", skiprows=1).T
    return dict(zip(["time"] + columns, data)), run.cpu_s


def pwl(points) -> str:
    return " ".join(f"{t:.12e} {v:.6g}" for t, v in points)


def last_cross(t, v, level: float, rising: bool, t0: float) -> float | None:
    """The last crossing of `level` in that direction after t0, linear between samples"""
    above = v - level
    indices = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0) if rising else (above[:-1] > 0) & (above[1:] <= 0))
    indices = indices[t[indices] >= t0]
    if not indices.size:
        return None
    i = indices[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


class Stimulus:
    """Plain linear ramps at one Liberty transition, placed by the header's input thresholds"""

    def __init__(self, bench: Bench, slew: float):
        self.bench = bench
        self.ramp = {1: ramp_full_time(slew, RISE, bench.thresholds), 0: ramp_full_time(slew, FALL, bench.thresholds)}

    def lead(self, level: int) -> float:
        """Time from the start of a ramp towards `level` to its input threshold crossing"""
        thresholds = self.bench.thresholds
        swing = thresholds.v_high - thresholds.v_low
        share = (thresholds.input_level(RISE if level else FALL) - thresholds.v_low) / swing
        return self.ramp[level] * (share if level else 1 - share)

    def wave(self, start: int, *moves: tuple[float, int]) -> list[tuple[float, float]]:
        """PWL points from level `start`, with a ramp to each new level from its start time"""
        vdd = self.bench.vdd
        points = [(0.0, start * vdd)]
        for t0, level in moves:
            points += [(t0, (1 - level) * vdd), (t0 + self.ramp[level], level * vdd)]
        return points

    @property
    def tc(self) -> float:
        """Input threshold crossing of the test edge"""
        return T3 + self.lead(1)


# Check constraints at g00

TAGS = ("ref", "at", "fail", "oref", "other")


@dataclass
class Copy:
    """One copy of the cell in the second deck, its CLK and D, and the level the test edge captures"""
    clk: list
    d: list
    captured: int


def dq_copy(stimulus: Stimulus, kind: str, edge: str, x: float | None) -> Copy:
    """Setup or hold of D at offset x, as the product defines it, with None putting D's edge far from CLK's"""
    post = int(edge == "rise")
    pre = 1 - post
    captured = post if kind == "setup" else pre
    moves = []

    # Set the hold's pre-edge level while CLK is high, after the first capture of the other level.
    if 1 - captured != pre:
        moves.append((TH, pre))
    if x is not None:
        t50 = stimulus.tc - x if kind == "setup" else stimulus.tc + x
        moves.append((t50 - stimulus.lead(post), post))
    elif kind == "setup":
        moves.append((TD, post))
    return Copy(stimulus.wave(0, (T1, 1), (T2, 0), (T3, 1)), stimulus.wave(1 - captured, *moves), captured)


def pulse_copy(stimulus: Stimulus, edge: str, data: int, x: float | None) -> Copy:
    """A high pulse from T3 (rise) or a low pulse ending at T3 (fall) of width x between the input
    thresholds, or a far wider pulse for None"""
    # Move D to `data` while CLK is low before a high pulse and high before a low one
    if edge == "rise":
        moves = [(T1, 1), (T2, 0), (T3, 1)]
        if x is not None:
            moves.append((stimulus.tc + x - stimulus.lead(0), 0))
        return Copy(stimulus.wave(0, *moves), stimulus.wave(1 - data, (TD, data)), data)
    fall = T2 if x is None else stimulus.tc - x - stimulus.lead(0)
    return Copy(stimulus.wave(0, (T1, 1), (fall, 0), (T3, 1)), stimulus.wave(1 - data, (TH, data)), data)


def offset(waves: dict, tag: str, stimulus: Stimulus, kind: str, edge: str) -> float:
    """The offset that a copy realised, measured as the product defines it"""
    thresholds, t = stimulus.bench.thresholds, waves["time"]
    clk, d = waves[f"v(clk_{tag})"], waves[f"v(d_{tag})"]
    tc = last_cross(t, clk, thresholds.input_level(RISE), True, T3)
    if kind == "mpw":
        tf = last_cross(t, clk, thresholds.input_level(FALL), False, T2)
        return tf - tc if edge == "rise" else tc - tf
    rising = edge == "rise"
    td = last_cross(t, d, thresholds.input_level(RISE if rising else FALL), rising, T2)
    return tc - td if kind == "setup" else td - tc


def clk_to_q(waves: dict, tag: str, stimulus: Stimulus, captured: int) -> float | None:
    thresholds, t = stimulus.bench.thresholds, waves["time"]
    tc = last_cross(t, waves[f"v(clk_{tag})"], thresholds.input_level(RISE), True, T3)
    tq = last_cross(t, waves[f"v(q_{tag})"], thresholds.output_level(RISE if captured else FALL), bool(captured), T3)
    return None if tq is None else tq - tc


def meets(waves: dict, tag: str, stimulus: Stimulus, captured: int, dref: float) -> bool:
    """push-out, with Q crossing its output threshold within (1 + p/100) x dref of CLK's crossing and
    standing past the far slew threshold at the end of the run"""
    thresholds = stimulus.bench.thresholds
    dq = clk_to_q(waves, tag, stimulus, captured)
    end = waves[f"v(q_{tag})"][-1]
    end_ok = end > thresholds.slew_levels(RISE)[1] if captured else end < thresholds.slew_levels(FALL)[0]
    return dq is not None and dq <= (1 + stimulus.bench.degrade_pct / 100) * dref and end_ok


def failing_step(resolution: float) -> float:
    # Take 2 ps, or the search's resolution where that is coarser, because the search saw a failure there
    return max(2 * PS, resolution)


def first_point(bench: Bench, tmp_path: Path, wanted: list[constraints.Search]):
    """The g00 results, the transition and the ngspice CPU time of the product's searches at the
    grid's first point only, with the frame, seed and steps of the full job"""
    print(f"\nsearch at g00: {', '.join(search.label for search in wanted)}")
    setup, build_dir = product_setup(bench, tmp_path)
    csetup = constraints.CSetup(setup, bench.cell.constraint_setup["output"],
                         bench.cell.constraint_setup["load_ff"] * FJ, bench.degrade_pct)
    slews = constraints.axis(bench.cell, bench.header)
    outcomes = jobs.run_all([constraints.job(csetup, search, slews[:1]) for search in wanted], build_dir,
                            min(3, len(wanted)))
    return [outcome.measures["g00"] for outcome in outcomes], slews[0], sum(outcome.cpu_s for outcome in outcomes)


def check_copies(bench: Bench, tmp_path: Path, stimulus: Stimulus, kind: str, edge: str, value: float,
                 step: float, copies: dict[str, Copy], other_x: float, other_ok: bool, dref_search: float,
                 label: str, cpu_search: float) -> None:
    """Run the five copies and hold them to the product's value"""
    load_ff = bench.cell.constraint_setup["load_ff"]
    columns = [f"v({signal}_{tag})" for tag in TAGS for signal in ("clk", "d", "q")]
    values = {f"{signal}_{tag}": pwl(getattr(copies[tag], signal)) for tag in TAGS for signal in ("clk", "d")}
    waves, cpu_own = own_run(bench, tmp_path, "constraint_copies_dfxtp_1.sp", values | {
        "other_ps": f"{other_x / PS:.3f}", "cl": f"{load_ff * FJ:.6e}", "tstop": f"{TSTOP:.12e}"}, columns)
    other_edge = "fall" if edge == "rise" else "rise"

    # Check the realised offsets
    for tag, want, copy_edge in (("at", value, edge), ("fail", value - step, edge), ("other", other_x, other_edge)):
        assert offset(waves, tag, stimulus, kind, copy_edge) == pytest.approx(want, abs=0.5 * PS), tag

    # Take delays and verdicts
    dref = clk_to_q(waves, "ref", stimulus, copies["ref"].captured)
    other_dref = clk_to_q(waves, "oref", stimulus, copies["oref"].captured)
    assert dref is not None and other_dref is not None
    push = 1 + bench.degrade_pct / 100
    ok = {tag: meets(waves, tag, stimulus, copies[tag].captured, other_dref if tag == "other" else dref)
          for tag in ("at", "fail", "other")}

    def delay(tag):
        dq = clk_to_q(waves, tag, stimulus, copies[tag].captured)
        return "none" if dq is None else f"{dq / PS:.2f} ps"

    print(f"{label} g00 (ramps {stimulus.ramp[1] / PS:.3g} ps 0-100 %, Q {load_ff:g} fF): product "
          f"{value / PS:.3f} ps, dref {dref_search / PS:.2f} ps; second run: dref {dref / PS:.2f} ps, limit "
          f"{push * dref / PS:.2f} ps, CLK->Q at {value / PS:.3f} ps {delay('at')} ({'pass' if ok['at'] else 'fail'}), "
          f"at {(value - step) / PS:.3f} ps {delay('fail')} ({'pass' if ok['fail'] else 'fail'}); "
          f"other edge: dref {other_dref / PS:.2f} ps, limit {push * other_dref / PS:.2f} ps, CLK->Q at "
          f"{other_x / PS:.3f} ps {delay('other')} ({'pass' if ok['other'] else 'fail'}); "
          f"CPU search {cpu_search:.1f} s, own run {cpu_own:.1f} s")

    # Pass at x, fail below
    assert dref == pytest.approx(dref_search, abs=1 * PS)
    assert ok["at"]
    assert not ok["fail"]
    assert ok["other"] == other_ok


# Give where the other edge goes and its verdict. At g00 the two hold values lie within a few ps, so
# the fall edge passes at both offsets and a swap still fails hold rise's copy at the value.
DQ_CASES = [
    ("setup_rising", "fall", "fail", True),
    ("hold_rising", "rise", "at", True),
    ("hold_rising", "fall", "at", False),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("timing_type, edge, other_at, other_ok", DQ_CASES)
def test_dq_constraint_second_simulation(bench, tmp_path, timing_type, edge, other_at, other_ok):
    # Search g00
    search = next(candidate for candidate in constraints.searches(bench.cell)
                  if candidate.timing_type == timing_type and candidate.edge == edge)
    (g00,), slew, cpu = first_point(bench, tmp_path, [search])

    # Place the five copies

    stimulus = Stimulus(bench, slew)
    x, step = g00["value"], failing_step(g00["resolution"])
    other_x = x if other_at == "at" else x - step
    other_edge = "fall" if edge == "rise" else "rise"
    copies = {"ref": dq_copy(stimulus, search.kind, edge, None), "at": dq_copy(stimulus, search.kind, edge, x),
              "fail": dq_copy(stimulus, search.kind, edge, x - step),
              "oref": dq_copy(stimulus, search.kind, other_edge, None),
              "other": dq_copy(stimulus, search.kind, other_edge, other_x)}
    print(f"resolution {g00['resolution'] / PS:.3f} ps, failing step {step / PS:.3f} ps")
    check_copies(bench, tmp_path, stimulus, search.kind, edge, x, step, copies, other_x, other_ok, g00["dref"],
                 search.label, cpu)


# Put the other pulse at the same D. At g00 the low limits lie far above the high ones, so a low pulse
# as wide as the high limit fails and a high pulse one step below the low limit passes.
PULSE_CASES = [("rise", "at", False), ("fall", "fail", True)]


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, other_at, other_ok", PULSE_CASES)
def test_pulse_width_second_simulation(bench, tmp_path, edge, other_at, other_ok):
    # Search g00
    wanted = [candidate for candidate in constraints.searches(bench.cell)
              if candidate.timing_type == "min_pulse_width" and candidate.edge == edge]
    points, slew, cpu = first_point(bench, tmp_path, wanted)

    # Test the written data level
    _, (written,) = constraints.pulse_width([constraints.by_point({"g00": point}) for point in points], [slew])
    index = [point["value"] for point in points].index(written)
    search, g00 = wanted[index], points[index]
    assert not g00["at_floor"]

    # Place the five copies
    stimulus = Stimulus(bench, slew)
    x, step = g00["value"], failing_step(g00["resolution"])
    other_x = x if other_at == "at" else x - step
    other_edge = "fall" if edge == "rise" else "rise"
    copies = {"ref": pulse_copy(stimulus, edge, search.data, None), "at": pulse_copy(stimulus, edge, search.data, x),
              "fail": pulse_copy(stimulus, edge, search.data, x - step),
              "oref": pulse_copy(stimulus, other_edge, search.data, None),
              "other": pulse_copy(stimulus, other_edge, search.data, other_x)}
    print(", ".join(f"{candidate.label} {point['value'] / PS:.3f} ps (resolution {point['resolution'] / PS:.3f} ps)"
                    for candidate, point in zip(wanted, points))
          + f"; written D={search.data}, failing step {step / PS:.3f} ps")
    check_copies(bench, tmp_path, stimulus, "mpw", edge, x, step, copies, other_x, other_ok, g00["dref"],
                 search.label, cpu)


# Check Q's internal_power at the fastest CLK


def output_energy(bench: Bench, tmp_path: Path, column: int, later: float, span: float) -> None:
    """Hold the product's rise_power and fall_power at the fastest CLK and the first (0) or last (-1)
    load to a second run whose test edge comes `later` and whose integral runs `span` past its ramp"""
    setup, build_dir = product_setup(bench, tmp_path)
    slews, loads = clock_to_q.axes(bench.cell, bench.header)
    pair = loads[:2] if column == 0 else loads[-2:]
    slew, load = slews[0], pair[column]
    vdd = bench.vdd

    # Run the grid's first two rows and the two loads at that end (a table needs two of each) and the
    # leakage. The job's window follows its heaviest load, so the last two loads keep the build's window.
    print(f"\nCLK->Q rows at {slews[0] / PS:.3g} and {slews[1] / PS:.3g} ps, loads "
          f"{pair[0] / FJ:.3g} and {pair[1] / FJ:.3g} fF, leakage")
    nets = testbench.cell_nets(bench.net, NAME, setup.ports)
    specs = clock_to_q.row_jobs(setup, slews[:2], pair)
    outcomes = jobs.run_all(specs + [power.leakage_job(setup, nets)], build_dir, 3)
    leak_w = power.leakage(outcomes[-1].measures)["cell_leakage_power"]
    points = clock_to_q.collect(specs, [outcome.measures for outcome in outcomes[:-1]])
    tables = clock_to_q.energy_tables(points, slews[:2], pair, leak_w, vdd)
    product = {edge: tables[f"{edge}_power"].values[0][column] for edge in ("rise", "fall")}
    window = points[(slew, load)]["rise_window"]
    cpu_product = sum(outcome.cpu_s for outcome in outcomes)

    # Integrate from 250 ps before the test edge's CLK ramp to `span` after it
    stimulus = Stimulus(bench, slew)
    test_edge, data_edge = T3 + later, TD + later
    t0, t1 = test_edge - 250 * PS, test_edge + span
    columns = ["v(clk)", "v(q_r)", "v(q_f)"] + [f"i({v}_{c})" for c in "rf" for v in ("vpwr", "vpb", "vload")]
    waves, cpu_own = own_run(bench, tmp_path, "internal_power_dfxtp_1.sp", {
        "clk": pwl(stimulus.wave(0, (T1, 1), (T2, 0), (test_edge, 1))), "d_r": pwl(stimulus.wave(0, (data_edge, 1))),
        "d_f": pwl(stimulus.wave(1, (data_edge, 0))), "cl": f"{load:.6e}", "tstop": f"{t1 + 100 * PS:.12e}"}, columns)
    t = waves["time"]
    inside = (t >= t0) & (t <= t1)
    thresholds = bench.thresholds
    assert last_cross(t, waves["v(q_r)"], thresholds.output_level(RISE), True, test_edge) is not None
    assert last_cross(t, waves["v(q_f)"], thresholds.output_level(FALL), False, test_edge) is not None

    def integral(y):
        return float(np.trapezoid(y[inside], t[inside]))

    # Take off the load's charge (drawn from VPWR on the rise only) and the leakage over the window
    own, parts = {}, {}
    for edge, suffix in (("rise", "r"), ("fall", "f")):
        supply = vdd * -integral(waves[f"i(vpwr_{suffix})"] + waves[f"i(vpb_{suffix})"])
        to_load = vdd * integral(waves[f"i(vload_{suffix})"]) if edge == "rise" else 0.0
        leakage = leak_w * (t[inside][-1] - t[inside][0])
        own[edge] = supply - to_load - leakage
        parts[edge] = (supply, to_load, leakage)

    print(f"Q internal_power (CLK {slew / PS:.3g} ps, Q {load / FJ:.3g} fF): product window "
          f"{window / PS:.1f} ps, leakage {leak_w * 1e12:.2f} pW, rise {product['rise'] / FJ:.4f} fJ, fall "
          f"{product['fall'] / FJ:.4f} fJ; second run over {(t1 - t0) / PS:.0f} ps, Q (r) short of VDD by "
          f"{(vdd - np.interp(test_edge + window, t, waves['v(q_r)'])) * 1e3:.2f} mV at the product's window length "
          f"and {(vdd - waves['v(q_r)'][inside][-1]) * 1e3:.4f} mV at the end, Q (f) at "
          f"{waves['v(q_f)'][inside][-1] * 1e3:.4f} mV: " + "; ".join(
              f"{edge} {own[edge] / FJ:.4f} fJ ({(product[edge] / own[edge] - 1) * 100:+.2f} %; supplies "
              f"{parts[edge][0] / FJ:.4f} fJ, load {parts[edge][1] / FJ:.4f} fJ, leakage {parts[edge][2] / FJ:.2e} fJ)"
              for edge in ("rise", "fall"))
          + f"; CPU product {cpu_product:.1f} s, own run {cpu_own:.1f} s")

    # Compare edges within 1 %
    for edge in ("rise", "fall"):
        assert own[edge] == pytest.approx(product[edge], rel=0.01, abs=0)

    # Hold the two edges further apart than twice the bound, so that a swap fails above
    assert abs(product["rise"] - product["fall"]) > 0.02 * max(abs(product["rise"]), abs(product["fall"]))


@pytest.mark.ngspice
def test_output_energy_second_simulation(bench, tmp_path):
    output_energy(bench, tmp_path, 0, 0.0, 2400 * PS)


# Move the test edge 12 ns later, so that the first capture's swing into 160 fF has settled before the
# integral opens, and let the integral run 12 ns, so that it sees Q settle.
@pytest.mark.ngspice
def test_output_energy_heaviest_load_second_simulation(bench, tmp_path):
    output_energy(bench, tmp_path, -1, 12000 * PS, 12000 * PS)
