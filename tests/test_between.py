"""Constraint tables between grid points"""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from escarp import kit
from escarp.cells import load
from escarp.jobs import Outcome
from escarp.measure import MeasureError
from escarp.nldm import between, between_bench, constraints
from escarp.nldm.liberty import CellView, ConstraintGroup, PulseWidthGroup, write
from escarp.table import Table

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
PCT, BOUND_PS = 5.0, 2.0

Search = constraints.Search
SETUP_RISE = Search("D", "CLK", "setup_rising", "rise", "push-out", 150 * PS)
MPW_0 = Search("CLK", "CLK", "min_pulse_width", "rise", "push-out", 150 * PS, "D", 0)
MPW_1 = Search("CLK", "CLK", "min_pulse_width", "rise", "push-out", 150 * PS, "D", 1)
AXIS = [5 * PS, 86.6 * PS, 1500 * PS]
AXIS4 = [5 * PS, 30 * PS, 200 * PS, 1500 * PS]
AXIS5 = [5 * PS, 20 * PS, 86.6 * PS, 360 * PS, 1500 * PS]


def result(value: float, resolution: float = 0.0) -> dict:
    return {"value": value, "resolution": resolution}


def grid_of(function, related=AXIS, constrained=AXIS) -> between.Grid:
    grid = between.Grid(("D", "CLK", "setup_rising", "rise"), [SETUP_RISE], list(related), list(constrained))
    grid.points = [{key: result(function(*key)) for key in grid.grid_keys()}]
    return grid


def setup_like(related: float, constrained: float) -> float:
    """A setup time that bends in both transitions, as dfxtp_1's does"""
    return 70 * PS + 0.25 * related + 40 * PS * math.log(1 + constrained / (20 * PS))


# Place centres and interpolate

def test_centres_are_geometric():
    assert between.centres(AXIS) == pytest.approx([math.sqrt(5 * 86.6) * PS, math.sqrt(86.6 * 1500) * PS],
                                                  rel=1e-12, abs=0)
    assert between.centres([1.0]) == []


def test_interp_1d_off_grid_and_last_interval():
    index, values = [1.0, 2.0, 4.0], [10.0, 30.0, 20.0]
    assert between.interp_1d(index, values, 1.5) == pytest.approx(20.0)
    assert between.interp_1d(index, values, 3.0) == pytest.approx(25.0)     # last interval
    assert between.interp_1d(index, values, 4.0) == pytest.approx(20.0)
    assert between.interp_1d(index, values, 5.0) == pytest.approx(15.0)     # extrapolated from the edge


@pytest.mark.parametrize("index, values", [([1.0], [1.0]), ([1.0, 1.0], [1.0, 2.0]), ([1.0, 2.0], [1.0])])
def test_interp_1d_refuses_a_broken_table(index, values):
    with pytest.raises(ValueError):
        between.interp_1d(index, values, 1.5)


def test_grid_lookup_off_grid_in_both_axes():
    # Give every corner its own value
    grid = grid_of(lambda r, c: 100 * PS + 0.3 * r + 0.05 * c + 1e-4 * r * c / PS)
    table = grid.written()
    r, c = 800 * PS, 300 * PS                       # last interval of both axes
    s, u = (r - AXIS[1]) / (AXIS[2] - AXIS[1]), (c - AXIS[1]) / (AXIS[2] - AXIS[1])
    v = table.values
    by_hand = ((1 - s) * (1 - u) * v[1, 1] + s * (1 - u) * v[2, 1] + (1 - s) * u * v[1, 2] + s * u * v[2, 2])
    assert grid.lookup(table, r, c) == pytest.approx(by_hand, rel=1e-12, abs=0)


# Judge the centres

def test_bracket_takes_the_larger_pulse_either_order():
    first, second = result(200 * PS, 2 * PS), result(190 * PS, 0.5 * PS)
    for results in ([first, second], [second, first]):
        assert between.bracket(results) == (pytest.approx(198 * PS, abs=1e-18), 200 * PS)
    # A lower value with a finer bracket still sets the low end
    assert between.bracket([result(200 * PS, 20 * PS), result(195 * PS, 1 * PS)])[0] == pytest.approx(194 * PS,
                                                                                                      abs=1e-18)


def _one_centre(value: float, resolution: float = 0.0, ends=(100 * PS, 300 * PS)) -> list[dict]:
    grid = between.Grid(("mpw", "CLK", "rise"), [MPW_1], [100 * PS, 400 * PS], None)
    grid.points = [{(100 * PS, 100 * PS): result(ends[0]), (400 * PS, 400 * PS): result(ends[1])}]
    centre = math.sqrt(100 * 400) * PS                  # 200 ps, where the table reads 166.67 ps
    grid.centres = [{(centre, centre): result(value, resolution)}]
    return between.centre_errors(grid, PCT, BOUND_PS)


def test_centre_error_by_hand():
    (row,) = _one_centre(150 * PS)
    interp = 100 * PS + (200 - 100) / (400 - 100) * 200 * PS
    assert row["interp"] == pytest.approx(interp, rel=1e-12, abs=0)
    assert row["err"] == pytest.approx(interp - 150 * PS, rel=1e-12, abs=0)
    assert row["share"] == pytest.approx((interp - 150 * PS) / (0.05 * 150 * PS), rel=1e-12, abs=0)


@pytest.mark.parametrize("offset, passes", [(-0.999, True), (-1.001, False), (0.999, True), (1.001, False)])
def test_centre_just_past_the_bound(offset, passes):
    # Place the search 5 % off the table's 166.67 ps, either side
    interp = (100 + 200 / 3) * PS
    value = interp / (1 - 0.05 * offset) if offset < 0 else interp / (1 + 0.05 * offset)
    (row,) = _one_centre(value)
    assert (row["share"] <= 1.0) is passes, row["share"]


def test_centre_error_counts_the_worse_end_of_the_bracket():
    # The table reads 166.67 ps; the search passes at 160 ps and fails at 150 ps
    (row,) = _one_centre(160 * PS, 10 * PS)
    assert row["worst"] == pytest.approx((100 + 200 / 3 - 150) * PS, rel=1e-12, abs=0)


def test_centre_two_ps_floor():
    # Read 1/3 ps at the centre of a table near zero, where the bound is 2 ps
    (row,) = _one_centre((1 / 3 - 1.9) * PS, ends=(-1 * PS, 3 * PS))
    assert row["interp"] == pytest.approx(PS / 3, rel=1e-9, abs=0)
    assert row["share"] == pytest.approx(0.95, rel=1e-9)


def test_missing_centre_fails():
    grid = grid_of(setup_like)
    with pytest.raises(MeasureError, match="no centre result"):
        between.centre_errors(grid, PCT, BOUND_PS)


def test_worst_either_order():
    low, high = {"share": 0.4}, {"share": 1.2}
    assert between.worst([low, high]) is high
    assert between.worst([high, low]) is high
    with pytest.raises(MeasureError):
        between.worst([])


# Seed the searches

def test_centre_points_chain_their_seeds():
    grid = grid_of(setup_like)
    keys = grid.centre_keys()
    points = between.centre_points(grid, 0, keys)
    table = grid.values(0)
    assert [p.pid for p in points] == ["c0", "c1", "c2", "c3"]
    assert float(points[0].seed) == pytest.approx(table.lookup(*keys[0]), rel=1e-6, abs=0)
    assert points[0].half == between.FIRST_CENTRE_HALF_S and points[0].steps == between.FIRST_CENTRE_STEPS

    # Take the left neighbour in a row, the one above at a row's start
    assert points[1].seed.startswith("cv0 ")
    assert points[2].seed.startswith("cv0 ")
    assert points[3].seed.startswith("cv2 ")
    delta = table.lookup(*keys[3]) - table.lookup(*keys[2])
    sign, magnitude = points[3].seed.split()[1:]
    assert (1 if sign == "+" else -1) * float(magnitude) == pytest.approx(delta, rel=1e-6, abs=0)


def test_added_points_take_the_centres_error():
    grid = grid_of(setup_like)
    centre = grid.centre_keys()[1]                     # (20.8 ps, 360.4 ps)
    grid.centres = [{key: result(setup_like(*key)) for key in grid.centre_keys()}]
    table = grid.values(0)

    # Seed a new row's point from the two centres beside it
    key = (centre[0], AXIS[1])
    (point,) = between.added_points(grid, 0, [key])
    near = [k for k in grid.centre_keys() if k[0] == centre[0]]
    shift = sum(setup_like(*k) - table.lookup(*k) for k in near) / 2
    assert float(point.seed) == pytest.approx(table.lookup(*key) + shift, rel=1e-6, abs=0)

    # Seed a point on a centre from its result
    (point,) = between.added_points(grid, 0, [centre])
    assert float(point.seed) == pytest.approx(setup_like(*centre), rel=1e-6, abs=0)


def test_added_point_without_a_centre_beside_fails():
    grid = grid_of(setup_like)
    with pytest.raises(MeasureError, match="no centre beside"):
        between.added_points(grid, 0, [(AXIS[0], 20 * PS)])


def test_by_row_splits_on_the_related_transition():
    keys = [(2.0, 1.0), (1.0, 3.0), (2.0, 0.5), (1.0, 1.0)]
    assert between.by_row(keys) == [[(1.0, 1.0), (1.0, 3.0)], [(2.0, 0.5), (2.0, 1.0)]]


def _error_rows(errors, related=AXIS4, constrained=AXIS5, bound=2 * PS):
    """Centre rows with the given signed errors (ps) by related and constrained centre"""
    rows = []
    for i, r in enumerate(between.centres(related)):
        for j, c in enumerate(between.centres(constrained)):
            err = errors[i][j] * PS
            rows.append({"related": r, "constrained": c, "err": err, "worst": abs(err), "share": abs(err) / bound})
    return rows



def test_axis_terms_of_a_sum():
    related_terms, constrained_terms = [0.0, 10.0, 0.0], [0.0, 0.0, -6.0, 0.0]
    rows = _error_rows([[a + b for b in constrained_terms] for a in related_terms])
    got_related, got_constrained = between.axis_terms(rows, AXIS4, AXIS5)
    assert [got_related[r] / PS for r in between.centres(AXIS4)] == pytest.approx(related_terms, abs=1e-9)
    assert [got_constrained[c] / PS for c in between.centres(AXIS5)] == pytest.approx(constrained_terms, abs=1e-9)


def test_axis_terms_missing_centre_fails():
    rows = _error_rows([[1.0] * 4] * 3)[:-1]
    with pytest.raises(MeasureError, match="missing"):
        between.axis_terms(rows, AXIS4, AXIS5)


def _split(errors, failing_at):
    grid = between.Grid(("D", "CLK", "hold_rising", "rise"), [SETUP_RISE], list(AXIS4), list(AXIS5))
    rows = _error_rows(errors)
    failing = [r for r in rows if r["share"] > 0.9]
    assert {(between.centres(AXIS4).index(r["related"]), between.centres(AXIS5).index(r["constrained"]))
            for r in failing} == failing_at
    return between.split(grid, failing, rows, 0.9)


def test_split_takes_the_axis_that_explains_the_error():
    # Bend the related axis in its middle interval only
    related, constrained = _split([[0.0] * 4, [3.0] * 4, [0.0] * 4], {(1, j) for j in range(4)})
    assert related == [between.centres(AXIS4)[1]] and constrained == []

    # Bend the constrained axis in its third interval only
    related, constrained = _split([[0.0, 0.0, -3.0, 0.0]] * 3, {(i, 2) for i in range(3)})
    assert related == [] and constrained == [between.centres(AXIS5)[2]]


def test_split_takes_both_axes_when_both_bend():
    related, constrained = _split([[0.0, 0.0, 1.5, 0.0], [1.5, 1.5, 3.0, 1.5], [0.0, 0.0, 1.5, 0.0]], {(1, 2)})
    assert related == [between.centres(AXIS4)[1]] and constrained == [between.centres(AXIS5)[2]]


def test_split_takes_both_axes_where_the_terms_leave_the_error():
    # Place one lone error that no sum of axis terms explains
    related, constrained = _split([[0.0] * 4, [0.0, 0.0, 0.0, 4.0], [0.0] * 4], {(1, 3)})
    assert related == [between.centres(AXIS4)[1]] and constrained == [between.centres(AXIS5)[3]]


def test_split_of_a_pulse_takes_the_centre():
    pulse = between.Grid(("mpw", "CLK", "rise"), [MPW_0], list(AXIS), None)
    row = {"related": 360 * PS, "constrained": None, "err": 5 * PS, "worst": 5 * PS, "share": 1.2}
    assert between.split(pulse, [row], [row], 0.9) == ([360 * PS], [])


def test_polish_points_start_on_their_bracket():
    results = {(20 * PS, 360 * PS): result(150 * PS, 12 * PS), (20 * PS, 1500 * PS): result(200 * PS, 0.75 * PS)}
    first, second = between.polish_points(results, sorted(results))
    assert float(first.seed) == pytest.approx(144 * PS, rel=1e-6, abs=0) and first.half == pytest.approx(6 * PS, rel=1e-12, abs=0)
    assert first.steps == 2 + 5                    # 12 ps halved five times is 0.375 ps
    assert float(second.seed) + second.half == pytest.approx(200 * PS, rel=1e-6, abs=0)
    assert second.steps == 2 + 1


def test_refine_narrows_coarse_brackets(monkeypatch, csetup, tmp_path):
    calls = []
    monkeypatch.setattr(between, "run_all", _fake_run(setup_like, calls))
    grid = grid_of(setup_like)
    key = (AXIS[1], AXIS[2])
    grid.points[0][key] = result(setup_like(*key) + 10 * PS, 12 * PS)
    between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS, rounds=0)
    assert calls[0] == ("constraint grid narrowed", 1)
    assert grid.points[0][key]["value"] == pytest.approx(setup_like(*key), rel=1e-12, abs=0)


# Refine on an analytic setup time

def _fake_run(function, calls):
    def run(specs, build_dir, jobs, label=""):
        calls.append((label, len(specs)))
        outs = []
        for spec in specs:
            measures = {}
            for related, constrained in spec.points:
                pid = f"p{len(measures)}"
                measures[pid] = {"value": function(related, constrained), "resolution": 0.1 * PS,
                                 "related": related, "constrained": constrained}
            outs.append(Outcome(spec.name, measures, False, 1.0, 0, len(spec.expects), 1.0))
        return outs
    return run


@pytest.fixture()
def csetup():
    from escarp import jobspec, netlist
    from escarp.measure import Thresholds
    header = kit.header_for("sky130_fd_sc_hd", "tt", 1.8, 27)
    cell = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
    base = jobspec.Setup(cell, cell.arcs[0], tuple(netlist.kit_ports(cell.kit, cell.name)), Path("cell.spice"),
                         Path("models.lib"), "tt", 27, 1.8, 1e-3, "trap", 10e-12,
                         Thresholds.from_header(header, 1.8))
    return constraints.CSetup(base, "Q", 0.5e-15, 10.0)


def test_refine_meets_the_share(monkeypatch, csetup, tmp_path):
    calls = []
    monkeypatch.setattr(between, "run_all", _fake_run(setup_like, calls))
    grid = grid_of(setup_like)
    (refined,) = between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS)
    print(f"related {[round(x / PS, 1) for x in grid.related]}, constrained "
          f"{[round(x / PS, 1) for x in grid.constrained]}, rounds {refined.rounds}")
    assert between.worst(refined.errors)["share"] <= between.REFINE_SHARE
    assert refined.rounds and len(grid.related) + len(grid.constrained) > 6
    assert len(refined.errors) == (len(grid.related) - 1) * (len(grid.constrained) - 1)
    assert refined.costs[0].jobs == sum(count for _, count in calls)


def test_refine_stops_after_its_rounds(monkeypatch, csetup, tmp_path):
    calls = []
    monkeypatch.setattr(between, "run_all", _fake_run(setup_like, calls))
    grid = grid_of(setup_like)
    (refined,) = between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS, rounds=1)
    assert len(refined.rounds) == 1
    assert [label for label, _ in calls] == ["constraint centres round 0", "constraint rows added round 1",
                                             "constraint centres round 1"]
    assert calls[0][1] == 2                      # a job for each row of centres
    assert between.worst(refined.errors)["share"] > between.REFINE_SHARE


def test_refine_pulse_adds_the_centre(monkeypatch, csetup, tmp_path):
    # Bend the pulse width of data level 1 only; level 0 lies below it
    def width(related, _):
        return 120 * PS + 200 * PS * math.sqrt(related / (1500 * PS))

    calls = []
    monkeypatch.setattr(between, "run_all", _fake_run(lambda r, c: width(r, c), calls))
    grid = between.Grid(("mpw", "CLK", "rise"), [MPW_0, MPW_1], list(AXIS), None)
    grid.points = [{(r, r): result(width(r, r) - 30 * PS) for r in AXIS}, {(r, r): result(width(r, r)) for r in AXIS}]
    (refined,) = between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS, rounds=1)
    assert refined.rounds[0]["related_ps"]
    assert set(refined.rounds[0]["related_ps"]) <= {round(x / PS, 3) for x in between.centres(AXIS)}


# Read the written tables

def _written(tmp_path: Path) -> Path:
    cell = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
    header = kit.header_for(cell.kit, "tt", 1.8, 27)
    related, constrained = [5 * PS, 86.6 * PS, 1500 * PS], [5 * PS, 20 * PS, 86.6 * PS, 1500 * PS]

    def table(offset):
        return Table(related, constrained, [[(offset + 10 * i + j) * PS for j in range(4)] for i in range(3)])

    view = CellView(cell.name, 20.0192, cell.pins, cell.pg_pins, cell.groups)
    view.constraints += [ConstraintGroup("D", "CLK", "setup_rising", table(100), table(200)),
                         ConstraintGroup("D", "CLK", "hold_rising", table(-50), table(-80))]
    view.pulse_widths.append(PulseWidthGroup("CLK", (related, [100 * PS, 150 * PS, 900 * PS]),
                                             (related, [110 * PS, 160 * PS, 950 * PS])))
    path = tmp_path / f"{cell.name}.lib"
    path.write_text(write(view, header, "tt_027C_1v80", "tt", 1.8, 27.0, ["test case of tests/test_between.py"]))
    return path


def test_read_tables_round_trip(tmp_path):
    cell = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
    got = between_bench.read_tables(_written(tmp_path), cell)
    index_1, index_2, values = got[("D", "CLK", "setup_rising", "fall")]
    assert index_1 == pytest.approx([5 * PS, 86.6 * PS, 1500 * PS], rel=1e-9, abs=0)
    assert index_2 == pytest.approx([5 * PS, 20 * PS, 86.6 * PS, 1500 * PS], rel=1e-9, abs=0)
    assert values[2][1] == pytest.approx(221 * PS, rel=1e-9, abs=0)
    assert got[("D", "CLK", "hold_rising", "rise")][2][1][3] == pytest.approx(-37 * PS, rel=1e-9, abs=0)
    assert got[("mpw", "CLK", "fall")][2] == pytest.approx([110 * PS, 160 * PS, 950 * PS], rel=1e-9, abs=0)

    # Seed every search of the cell file from them
    grids = between_bench.grids_of(cell, got)
    assert [len(g.searches) for g in grids] == [1, 1, 1, 1, 2, 2]
    assert grids[0].values(0).values[1][2] == pytest.approx(112 * PS, rel=1e-9, abs=0)


def test_read_tables_garbled_fails(tmp_path):
    path = _written(tmp_path)
    path.write_text(path.read_text().replace("rise_constraint", "rise_constraint {", 1))
    cell = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
    with pytest.raises((between_bench.BenchError, kit.KitError)):
        between_bench.read_tables(path, cell)


def test_missing_table_fails(tmp_path):
    cell = load(ROOT / "cells" / "sky130_fd_sc_hd__dfxtp_1.toml")
    got = between_bench.read_tables(_written(tmp_path), cell)
    del got[("D", "CLK", "hold_rising", "fall")]
    with pytest.raises(between_bench.BenchError, match="hold_rising fall"):
        between_bench.grids_of(cell, got)


def test_bench_report_names_the_worst():
    rows = [{"table": "D/CLK setup_rising rise", "share": 0.4, "worst": 1e-12, "related": 2e-11, "constrained": 3e-10,
             "interp": 1.3e-10, "value": 1.29e-10, "low": 1.285e-10},
            {"table": "CLK min_pulse_width high", "share": 1.3, "worst": 5e-12, "related": 3.6e-10,
             "constrained": None, "interp": 4.1e-10, "value": 4.05e-10, "low": 4.04e-10}]
    for order in (rows, rows[::-1]):
        text = between_bench.report(order)
        assert text.splitlines()[0] == "constraint_between = 1.3"
        assert "constraint_between_ps = 5" in text


def test_axis_terms_keep_a_straight_axis_at_zero():
    # Give the constrained axis all the error, with two middle terms that tie about zero
    rows = _error_rows([[2.0, -3.0, 0.0], [2.0, -3.0, 0.0]], related=[5 * PS, 30 * PS, 200 * PS],
                       constrained=AXIS4)
    got_related, got_constrained = between.axis_terms(rows, [5 * PS, 30 * PS, 200 * PS], AXIS4)
    assert list(got_related.values()) == pytest.approx([0.0, 0.0], abs=1e-21)
    assert [got_constrained[c] / PS for c in between.centres(AXIS4)] == pytest.approx([2.0, -3.0, 0.0], abs=1e-9)


# Seed the bench from the build's centres

def test_build_seeds_match_the_centres(tmp_path):
    grid = grid_of(setup_like)
    keys = grid.centre_keys()
    summary = tmp_path / "summary.json"
    centres = [[key[0] * (1 + 1e-9), key[1] * (1 - 1e-9), setup_like(*key), 0.3 * PS] for key in keys[:3]]
    summary.write_text(json.dumps({"cells": {"c": {"constraints": [{"label": SETUP_RISE.label, "centres": centres}]}}}))
    (got,) = between_bench.build_seeds(summary, "c", [grid]).values()
    assert got == [{key: (pytest.approx(setup_like(*key), rel=1e-12), pytest.approx(0.3 * PS, rel=1e-12, abs=0))
                    for key in keys[:3]}]
    assert between_bench.build_seeds(tmp_path / "none.json", "c", [grid]) == {}


def test_build_seeds_garbled_summary_fails(tmp_path):
    summary = tmp_path / "summary.json"
    summary.write_text('{"cells": {"c": {"constraints": [{"label": "x"}]}}}')
    with pytest.raises(between_bench.BenchError, match="no constraint centres"):
        between_bench.build_seeds(summary, "c", [grid_of(setup_like)])


def test_confirm_points_start_on_the_build_bracket():
    (point,) = between.confirm_points([(20 * PS, 360 * PS)], {(20 * PS, 360 * PS): (150 * PS, 0.4 * PS)})
    assert float(point.seed) == pytest.approx(149.8 * PS, rel=1e-6, abs=0)
    assert point.half == pytest.approx(0.2 * PS + between.CONFIRM_MARGIN_S, rel=1e-12, abs=0)
    assert point.steps == between.CONFIRM_STEPS


def test_refine_confirms_seeded_rows(monkeypatch, csetup, tmp_path):
    calls = []
    seen = []
    fake = _fake_run(setup_like, calls)

    def run(specs, build_dir, jobs, label=""):
        seen.extend(spec.deck.count("* search step ") for spec in specs)
        return fake(specs, build_dir, jobs, label)

    monkeypatch.setattr(between, "run_all", run)
    grid = grid_of(setup_like)
    seeds = {id(grid): [{key: (setup_like(*key), 0.4 * PS) for key in grid.centre_keys()}]}
    between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS, rounds=0, seeds=seeds)
    assert seen == [2 * between.CONFIRM_STEPS, 2 * between.CONFIRM_STEPS]


# Take the limits just past and just short

@pytest.mark.parametrize("share, refined", [(0.89, False), (0.91, True)])
def test_refine_share_just_past(monkeypatch, csetup, tmp_path, share, refined):
    # Give the centre a measured error of the chosen share of 0.05 x 166.67 ps
    grid = between.Grid(("mpw", "CLK", "rise"), [MPW_1], [100 * PS, 400 * PS, 1600 * PS], None)
    grid.points = [{(r, r): result(v) for r, v in ((100 * PS, 100 * PS), (400 * PS, 300 * PS),
                                                    (1600 * PS, 400 * PS))}]
    low, high = between.centres(grid.related)
    interp = (100 + 200 / 3) * PS
    grid.centres = [{(low, low): result(interp / (1 + 0.05 * share)), (high, high): result(between.interp_1d(
        grid.related, [100 * PS, 300 * PS, 400 * PS], high))}]
    calls = []
    monkeypatch.setattr(between, "run_all", _fake_run(lambda r, c: 0.0, calls))
    (got,) = between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS, rounds=1)
    assert bool(got.rounds) is refined


@pytest.mark.parametrize("resolution, narrowed", [(0.49 * PS, False), (0.51 * PS, True)])
def test_resolution_just_past(monkeypatch, csetup, tmp_path, resolution, narrowed):
    calls = []
    monkeypatch.setattr(between, "run_all", _fake_run(setup_like, calls))
    grid = grid_of(setup_like)
    grid.points[0][(AXIS[1], AXIS[1])]["resolution"] = resolution
    between.refine([grid], {id(grid): csetup}, tmp_path, 1, PCT, BOUND_PS, rounds=0)
    assert (calls[0][0] == "constraint grid narrowed") is narrowed
