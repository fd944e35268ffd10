"""CSM invariant check tests"""
from __future__ import annotations

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from escarp.csm import fit as csm_fit
from escarp.csm import invariants

_spec = importlib.util.spec_from_file_location("csmfit_tables", Path(__file__).parent / "cases" / "csmfit_tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

# Take the solve floor as abstol + reltol * |I|
ABSTOL, RELTOL = 1e-12, 1e-3
JUST = (0.99, 1.01)          # just inside, just past


def closed_form(expr: str) -> invariants.Surface:
    """A one-source closed form, current `expr` from ref into out, with vin and vout driven"""
    return invariants.Surface(invariants.b_sources(f"Bcur ref out I={expr}\n"), "vin", "vout", "ref", "out")


# Evaluate the B-source text

@pytest.mark.parametrize("text, want", [
    ("1+2*3", 7.0),
    ("-2*3+1", -5.0),
    ("2-3-4", -5.0),
    ("8/2/2", 2.0),
    ("-(1-3)*abs(-2.5)", 5.0),
    ("uramp(-1.5)+uramp(2.5)", 2.5),
    ("1e-3*v(a)-v(a,b)", 1e-3 * 0.7 - 0.4),
    ("v(a)+0.2", 0.9),
    ("v(a)--0.2", 0.9),
    ("1.5e+2*.5", 75.0),
])
def test_evaluator_arithmetic(text, want):
    assert invariants.Expr(text)({"a": 0.7, "b": 0.3}) == pytest.approx(want, rel=1e-15, abs=0)


@pytest.mark.parametrize("text", ["exp(1)", "v(a)^2", "v(a) ? 1 : 0", "1+", "(1", "abs 1", "pwl(v(a),0,0,1,1)", "1k"])
def test_evaluator_refuses_what_it_does_not_read(text):
    with pytest.raises(invariants.ExprError):
        invariants.Expr(text)


def test_sources_join_continuation_lines_and_need_their_nodes_defined():
    text = "* a comment\nBg g ref\n+ V=2*v(vin,ref)\nBcur ref out I=1e-3*\n+ v(g,ref)*v(vout,ref)\n"
    surface = invariants.Surface(invariants.b_sources(text), "vin", "vout", "ref", "out")
    assert float(surface(np.array(0.5), np.array(2.0))) == pytest.approx(2e-3, rel=1e-15, abs=0)
    with pytest.raises(invariants.ExprError, match="before they are defined"):
        invariants.Surface(invariants.b_sources("Bh h ref V=v(g,ref)\nBg g ref V=v(vin,ref)\n"
                                                "Bcur ref out I=v(h,ref)\n"),
                           "vin", "vout", "ref", "out")


def test_current_direction_follows_the_source_nodes():
    a = closed_form("1e-3")
    b = invariants.Surface(invariants.b_sources("Bcur out ref I=1e-3\n"), "vin", "vout", "ref", "out")
    assert float(a(0.0, 0.0)) == 1e-3 and float(b(0.0, 0.0)) == -1e-3


# Check monotonic

# Use I = k*|vin - 1| on vin 0, 0.5 .. 2 (refine 1). Against sign -1 the steps above 1 V reverse by 0.5*k,
# worst at (1.0, 1.5) V with floor abstol + reltol*0.5*k, and k sets 0.5*k / floor = rho.

@pytest.mark.parametrize("rho", JUST)
def test_monotonic_just_either_side(rho):
    k = rho * ABSTOL / (0.5 - RELTOL * 0.5 * rho)
    surface = closed_form(f"{csm_fit.num(k)}*abs(v(vin,ref)-1)")
    check = invariants.monotonic(surface, np.arange(0.0, 2.01, 0.5), np.array([0.0, 1.0]), -1, refine=1)
    assert check.worst == pytest.approx(rho, rel=1e-9)
    assert check.where[0] == 1.0
    assert check.ok == (rho <= 1)


def test_monotonic_span_leaves_out_beyond_the_rails():
    # Rise in vin only where vout > 1.8 V, outside the span
    surface = closed_form("-1e-3*v(vin,ref)+2e-3*v(vin,ref)*uramp(v(vout,ref)-1.8)*10")
    axis = np.linspace(-0.2, 2.0, 12)
    assert invariants.monotonic(surface, axis, axis, -1, span=(0.0, 1.8)).ok
    assert not invariants.monotonic(surface, axis, axis, -1).ok


def test_monotonic_sign_must_be_given():
    with pytest.raises(ValueError):
        invariants.monotonic(closed_form("1e-3*v(vin,ref)"), [0, 1], [0, 1], 0)


# Check the zero contour

# Use I = g*(vin + vout - 1), zero at vin = 1 - vout, so a point moved by d in vin is d off the contour

@pytest.mark.parametrize("rho", JUST)
@pytest.mark.parametrize("sign", [1, -1])
def test_zero_contour_just_either_side(rho, sign):
    surface = closed_form("1e-3*(v(vin,ref)+v(vout,ref)-1)")
    d = sign * rho * invariants.ZERO_LIMIT_V
    points = [(1 - 0.3 + d, 0.3), (1 - 1.2, 1.2), (1 - 0.95, 0.95)]
    check = invariants.zero_contour(surface, points, tables.axis(0.1))
    assert check.worst == pytest.approx(abs(d), abs=1e-12)
    assert check.where == pytest.approx(points[0])
    assert check.ok == (rho <= 1)


def test_zero_contour_without_a_zero_fails():
    surface = closed_form("1e-3*(v(vin,ref)+v(vout,ref)+5)")      # no zero on the sweep
    check = invariants.zero_contour(surface, [(0.5, 0.5)], tables.axis(0.1))
    assert math.isinf(check.worst) and not check.ok


def test_zero_contour_counts_a_flat_zero_below_the_floor():
    # Use I = 1e-3 * uramp(vin - 1), exactly zero for vin <= 1, to put a point at 0.2 V on the contour
    surface = closed_form("1e-3*uramp(v(vin,ref)-1)*(1+0*v(vout,ref))")
    assert invariants.zero_contour(surface, [(0.2, 0.7)], tables.axis(0.1)).worst == 0.0


# Check the equilibrium

# Use I = g*(vin - vout). At (vout + e/g, vout) the current is e, and e / (abstol + reltol*e) = rho.

@pytest.mark.parametrize("rho", JUST)
def test_equilibrium_just_either_side(rho):
    g = 1e-3
    e = rho * ABSTOL / (1 - RELTOL * rho)
    surface = closed_form(f"{csm_fit.num(g)}*(v(vin,ref)-v(vout,ref))")
    points = [(0.4, 0.4), (0.9 + e / g, 0.9)]
    check = invariants.equilibrium(surface, points)
    assert check.worst == pytest.approx(rho, rel=1e-6)
    assert check.where == pytest.approx(points[1])
    assert check.ok == (rho <= 1)


def test_equilibrium_against_a_given_supply_current():
    surface = closed_form("1e-3*(v(vin,ref)-v(vout,ref))")

    # Draw 2e-9 A at the point, past abstol alone but inside abstol + reltol * 5 uA
    point = [(0.5 + 2e-6, 0.5)]
    assert not invariants.equilibrium(surface, point).ok
    assert invariants.equilibrium(surface, point, ref_current=[5e-6]).ok


def test_require_names_the_failing_check():
    good = invariants.Check("monotonic", 0.5, 1.0, "of the solve floor", (0.1, 0.2))
    bad = invariants.Check("zero_contour", 2e-3, 1e-3, "V", (0.4, 1.1))
    invariants.require(good)
    with pytest.raises(invariants.InvariantError, match="zero_contour 0.002 V past 0.001"):
        invariants.require(good, bad)


# Check fitted surfaces

def test_fitted_surfaces_pass_all_three():
    a, table, equilibria = tables.square_law_table(0.1)
    f2 = csm_fit.fit_table(a, a, table, equilibria, vdd=tables.VDD)
    checks = invariants.check_fit(f2, a, a, equilibria)
    invariants.require(*checks)
    assert [check.name for check in checks] == ["monotonic", "zero_contour", "equilibrium"]

    # Fit the latch
    a, table, equilibria = tables.latch_table(0.1)
    f1 = csm_fit.fit_table(a, a, table, equilibria)
    invariants.require(*invariants.check_fit(f1, a, a, equilibria))


def test_text_and_fit_agree():
    a, table, equilibria = tables.square_law_table(0.1)
    fit = csm_fit.fit_table(a, a, table, equilibria, vdd=tables.VDD)
    grid = np.linspace(-0.6, 2.6, 97)
    VI, VO = np.meshgrid(grid, grid, indexing="ij")
    assert np.abs(invariants.surface_of_fit(fit)(VI, VO) - fit(VI, VO)).max() <= 1e-12 * np.abs(table).max()


# Judge a written model

VDD = tables.VDD
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


@pytest.fixture(scope="module")
def written_model(tmp_path_factory):
    """A follower F1 and a square-law inverter F2, written as <cell>.csm.json and .csm.sp"""
    from escarp.csm import model as csm_model, playback

    # Fit the two tables
    a = tables.axis(0.1)
    grid_in, grid_out = np.meshgrid(a, a, indexing="ij")
    f1 = csm_fit.fit_table(a, a, tables.follower(grid_in, grid_out, 1e-2), [(float(v), float(v)) for v in a])
    a2, table, equilibria = tables.square_law_table(0.1)
    f2 = csm_fit.fit_table(a2, a2, table, equilibria, vdd=VDD)

    # Write both files
    caps = {"cin": 0.0, "cm1": 0.0, "cx": 1e-15, "cm2": 0.0, "cout": 0.0}
    edges = {edge: playback.EdgeModel(0.0, dict(caps), f1, f2) for edge in ("rise", "fall")}
    model = playback.CsmModel("handcell", PORTS, "CLK", "Q", "VGND", VDD, edges, {"run": "tests/test_csm_invariants.py"})
    folder = tmp_path_factory.mktemp("written")
    json_path = playback.save_model(model, folder / "handcell.csm.json")
    (folder / "handcell.csm.sp").write_text(csm_model.playback_file_text(model, json_path.name))
    return json_path


def copy_model(json_path: Path, folder: Path, edit=None) -> Path:
    """The model's two files copied into folder, the .csm.sp text passed through edit"""
    sp = json_path.with_name("handcell.csm.sp").read_text()
    (folder / "handcell.csm.json").write_text(json_path.read_text())
    (folder / "handcell.csm.sp").write_text(edit(sp) if edit else sp)
    return folder / "handcell.csm.json"


def test_written_model_passes_and_prints_its_figures(written_model, capsys):
    rows = invariants.model_checks(written_model)
    assert {(r["edge"], r["table"]) for r in rows} == {(e, t) for e in ("rise", "fall") for t in ("f1", "f2")}
    assert all(r["check"].ok for r in rows)
    assert invariants.main([str(written_model)]) == 0
    out = capsys.readouterr().out
    for figure in ("csm_monotone", "csm_zero_contour_mv", "csm_equilibrium"):
        assert re.search(rf"^{figure} = \S+$", out, re.M), figure
    assert "* latch_equilibria: no table to judge" in out


def test_written_model_with_f2_reversed_fails(written_model, tmp_path):
    # Swap the nodes of F2's output source: the current runs the other way
    json_path = copy_model(written_model, tmp_path, lambda sp: sp.replace("Bf2_cur VGND Q ", "Bf2_cur Q VGND "))
    rows = invariants.model_checks(json_path)
    bad = {r["check"].name for r in rows if r["table"] == "f2" and not r["check"].ok}
    assert "monotonic" in bad


@pytest.mark.parametrize("damage, says", [
    ("no_sp", "playback subcircuit missing"),
    ("no_json", "CSM file missing"),
    ("garbled_json", "not JSON"),
    ("garbled_sp", "not read"),
])
def test_missing_or_garbled_model_fails(written_model, tmp_path, capsys, damage, says):
    json_path = copy_model(written_model, tmp_path)
    if damage == "no_sp":
        json_path.with_name("handcell.csm.sp").unlink()
    elif damage == "no_json":
        json_path.unlink()
    elif damage == "garbled_json":
        json_path.write_text(json_path.read_text()[:-200])
    else:
        sp = json_path.with_name("handcell.csm.sp")
        sp.write_text(sp.read_text().replace("Bf2_cur VGND Q I=", "Bf2_cur VGND Q I=exp(1)+", 1))
    assert invariants.main([str(json_path)]) == 1
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("inside", [True, False])
def test_monotonic_leaves_out_a_recorded_band_only(inside):
    # Reverse the surface by 0.1 mA a volt in vin 0.5..0.6 V, vout 0.9..1.0 V
    def surface(vin, vout):
        vin, vout = np.broadcast_arrays(np.asarray(vin, float), np.asarray(vout, float))
        bump = np.where((vin > 0.5) & (vin < 0.6) & (vout >= 0.9) & (vout <= 1.0), 2e-4 * (vin - 0.5), 0.0)
        return -1e-4 * vin + bump + 0.0 * vout
    a = tables.axis(0.1)
    band = (0.45, 0.65, 0.85, 1.05) if inside else (0.45, 0.65, 1.05, 1.25)
    check = invariants.monotonic(surface, a, a, -1, (0.0, VDD), 4, (0.0, VDD), [band])
    assert check.ok == inside


def test_monotonic_vin_span_leaves_out_beyond_the_rails():
    # Reverse the surface above vin = 1.9 V only
    def surface(vin, vout):
        vin = np.asarray(vin, float)
        return np.where(vin > 1.9, 1e-4 * vin, -1e-4 * vin) + 0.0 * np.asarray(vout, float)
    a = tables.axis(0.1)
    assert invariants.monotonic(surface, a, a, -1, (0.0, VDD), 4, (0.0, VDD)).ok
    assert not invariants.monotonic(surface, a, a, -1, (0.0, VDD), 4, None).ok


def test_latch_equilibria_found_and_one_missing():
    # Take a CLK-low row of the analytic latch, whose three zeros lie at 0, 0.9 and 1.8 V
    a = tables.axis(0.1)
    vclk = float(a[0])
    zeros = [(vclk, z) for z in tables.latch_zeros(vclk)]
    assert len(zeros) == 3
    check = invariants.latch_equilibria(tables.latch, zeros, a, 4)
    assert check.ok and check.worst == 0

    # Move the middle zero where the surface has none
    moved = [zeros[0], (vclk, 0.5), zeros[2]]
    check = invariants.latch_equilibria(tables.latch, moved, a, 4)
    assert not check.ok and check.worst == 1


def test_latch_equilibria_needs_a_latch_row():
    with pytest.raises(ValueError, match="no latch"):
        invariants.latch_equilibria(tables.latch, [(0.0, 0.0), (0.0, 1.8)], tables.axis(0.1))


def _row(check: str, worst: float) -> dict:
    return {"edge": "rise", "table": "f1", "check": invariants.Check(check, worst, 1.0, "", ()),
            "bands_between_rails": []}


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_figures_take_the_worst_in_either_order(order):
    rows = [_row("monotonic", v) for v in order] + [_row("zero_contour", v * 1e-3) for v in order]
    got = invariants.figures(rows)
    assert got == {"csm_monotone": 0.7, "csm_zero_contour_mv": pytest.approx(0.7)}
    assert "csm_monotone = 0.7\n" in invariants.report(rows) + "\n"
    assert "* equilibrium: no table to judge" in invariants.report(rows)


def test_zero_contour_against_given_transfer_points(written_model):
    # Take the fit's own zeros as the transfer, then move F2's by 1.01 mV along vin
    from escarp.csm import playback
    model = playback.load_model(written_model)
    transfer = {(edge, tag): list(getattr(model.edges[edge], tag).zeros) for edge in ("rise", "fall")
                for tag in ("f1", "f2")}
    rows = invariants.model_checks(written_model, transfer)
    assert all(r["check"].ok for r in rows)

    # Shift one steep F2 point off its zero
    steep = [(a, b) for a, b in transfer[("rise", "f2")] if 0.6 < a < 1.2 and 0.2 < b < 1.6]
    moved = dict(transfer)
    moved[("rise", "f2")] = [(steep[0][0] + 1.01e-3, steep[0][1])]
    rows = invariants.model_checks(written_model, moved)
    bad = [r for r in rows if not r["check"].ok]
    assert [(r["edge"], r["table"], r["check"].name) for r in bad] == [("rise", "f2", "zero_contour")]


def test_zero_contour_without_transfer_points_of_a_table_fails(written_model):
    with pytest.raises(ValueError, match="fall f2: no DC transfer point"):
        invariants.model_checks(written_model, {("rise", "f1"): [(0.5, 0.5)], ("rise", "f2"): [(0.5, 1.0)],
                                                ("fall", "f1"): [(0.5, 0.5)]})
