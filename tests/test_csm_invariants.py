"""escarp.csm.invariants: the evaluator of the B-source text and the three checks (architecture §5, §6;
DR9), each just inside and just past its limit, on hand-written closed forms whose figures follow
from the text; and on fitted surfaces (tests/cases/csmfit_tables.py).

Solve floor: abstol 1e-12 A + reltol 1e-3 * |I|.
"""
from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from escarp.csm import fit as F
from escarp.csm import invariants as V

_spec = importlib.util.spec_from_file_location("csmfit_tables", Path(__file__).parent / "cases" / "csmfit_tables.py")
T = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(T)

ABSTOL, RELTOL = 1e-12, 1e-3
JUST = (0.99, 1.01)          # just inside, just past


def surface(expr: str) -> V.Surface:
    """A one-source closed form: current `expr` from ref into out, with vin and vout driven."""
    return V.Surface(V.b_sources(f"Bcur ref out I={expr}\n"), "vin", "vout", "ref", "out")


# --- the evaluator ---------------------------------------------------------------------------------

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
    assert V.Expr(text)({"a": 0.7, "b": 0.3}) == pytest.approx(want, rel=1e-15)


@pytest.mark.parametrize("text", ["exp(1)", "v(a)^2", "v(a) ? 1 : 0", "1+", "(1", "abs 1", "pwl(v(a),0,0,1,1)", "1k"])
def test_evaluator_refuses_what_it_does_not_read(text):
    with pytest.raises(V.ExprError):
        V.Expr(text)


def test_sources_join_continuation_lines_and_need_their_nodes_defined():
    text = "* a comment\nBg g ref\n+ V=2*v(vin,ref)\nBcur ref out I=1e-3*\n+ v(g,ref)*v(vout,ref)\n"
    s = V.Surface(V.b_sources(text), "vin", "vout", "ref", "out")
    assert float(s(np.array(0.5), np.array(2.0))) == pytest.approx(2e-3, rel=1e-15)
    with pytest.raises(V.ExprError, match="before they are defined"):
        V.Surface(V.b_sources("Bh h ref V=v(g,ref)\nBg g ref V=v(vin,ref)\nBcur ref out I=v(h,ref)\n"),
                  "vin", "vout", "ref", "out")


def test_current_direction_follows_the_source_nodes():
    a = surface("1e-3")
    b = V.Surface(V.b_sources("Bcur out ref I=1e-3\n"), "vin", "vout", "ref", "out")
    assert float(a(0.0, 0.0)) == 1e-3 and float(b(0.0, 0.0)) == -1e-3


# --- monotonic ---------------------------------------------------------------------------------------
# I = k*|vin - 1| on vin 0, 0.5 .. 2 (refine 1): falling to vin = 1, then rising: against sign -1 the
# steps above 1 V reverse, each by 0.5*k; the worst share is the pair (1.0, 1.5) V, whose floor is
# abstol + reltol*0.5*k. k is set so that 0.5*k / floor = rho.

@pytest.mark.parametrize("rho", JUST)
def test_monotonic_just_either_side(rho):
    k = rho * ABSTOL / (0.5 - RELTOL * 0.5 * rho)
    s = surface(f"{F.num(k)}*abs(v(vin,ref)-1)")
    c = V.monotonic(s, np.arange(0.0, 2.01, 0.5), np.array([0.0, 1.0]), -1, refine=1)
    assert c.worst == pytest.approx(rho, rel=1e-9)
    assert c.where[0] == 1.0
    assert c.ok == (rho <= 1)


def test_monotonic_span_leaves_out_beyond_the_rails():
    # rising in vin only where vout > 1.8 V: outside the span, not judged
    s = surface("-1e-3*v(vin,ref)+2e-3*v(vin,ref)*uramp(v(vout,ref)-1.8)*10")
    ax = np.linspace(-0.2, 2.0, 12)
    assert V.monotonic(s, ax, ax, -1, span=(0.0, 1.8)).ok
    assert not V.monotonic(s, ax, ax, -1).ok


def test_monotonic_sign_must_be_given():
    with pytest.raises(ValueError):
        V.monotonic(surface("1e-3*v(vin,ref)"), [0, 1], [0, 1], 0)


# --- zero contour ------------------------------------------------------------------------------------
# I = g*(vin + vout - 1): its zero along vin at a given vout is 1 - vout, so a transfer point moved
# by d in vin is d from the contour.

@pytest.mark.parametrize("rho", JUST)
@pytest.mark.parametrize("sign", [1, -1])
def test_zero_contour_just_either_side(rho, sign):
    s = surface("1e-3*(v(vin,ref)+v(vout,ref)-1)")
    d = sign * rho * V.ZERO_LIMIT_V
    pts = [(1 - 0.3 + d, 0.3), (1 - 1.2, 1.2), (1 - 0.95, 0.95)]
    c = V.zero_contour(s, pts, T.axis(0.1))
    assert c.worst == pytest.approx(abs(d), abs=1e-12)
    assert c.where == pytest.approx(pts[0])
    assert c.ok == (rho <= 1)


def test_zero_contour_without_a_zero_fails():
    s = surface("1e-3*(v(vin,ref)+v(vout,ref)+5)")      # no zero anywhere on the sweep
    c = V.zero_contour(s, [(0.5, 0.5)], T.axis(0.1))
    assert math.isinf(c.worst) and not c.ok


def test_zero_contour_counts_a_flat_zero_below_the_floor():
    # I = 1e-3 * uramp(vin - 1): zero (exactly) for vin <= 1, so a point at 0.2 V sits on the contour
    s = surface("1e-3*uramp(v(vin,ref)-1)*(1+0*v(vout,ref))")
    assert V.zero_contour(s, [(0.2, 0.7)], T.axis(0.1)).worst == 0.0


# --- equilibrium -------------------------------------------------------------------------------------
# I = g*(vin - vout): at (vout + e/g, vout) the current is e; e / (abstol + reltol*e) = rho.

@pytest.mark.parametrize("rho", JUST)
def test_equilibrium_just_either_side(rho):
    g = 1e-3
    e = rho * ABSTOL / (1 - RELTOL * rho)
    s = surface(f"{F.num(g)}*(v(vin,ref)-v(vout,ref))")
    pts = [(0.4, 0.4), (0.9 + e / g, 0.9)]
    c = V.equilibrium(s, pts)
    assert c.worst == pytest.approx(rho, rel=1e-6)
    assert c.where == pytest.approx(pts[1])
    assert c.ok == (rho <= 1)


def test_equilibrium_against_a_given_supply_current():
    s = surface("1e-3*(v(vin,ref)-v(vout,ref))")
    # 2e-9 A at the point: past abstol alone, inside abstol + reltol * 5 uA
    pt = [(0.5 + 2e-6, 0.5)]
    assert not V.equilibrium(s, pt).ok
    assert V.equilibrium(s, pt, ref_current=[5e-6]).ok


def test_require_names_the_failing_check():
    good = V.Check("monotonic", 0.5, 1.0, "of the solve floor", (0.1, 0.2))
    bad = V.Check("zero_contour", 2e-3, 1e-3, "V", (0.4, 1.1))
    V.require(good)
    with pytest.raises(V.InvariantError, match="zero_contour 0.002 V past 0.001"):
        V.require(good, bad)


# --- fitted surfaces -------------------------------------------------------------------------------

def test_fitted_surfaces_pass_all_three():
    a, tab, eq = T.square_law_table(0.1)
    f2 = F.fit_table(a, a, tab, eq, vdd=T.VDD)
    checks = V.check_fit(f2, a, a, eq)
    V.require(*checks)
    assert [c.name for c in checks] == ["monotonic", "zero_contour", "equilibrium"]
    a, tab, eq = T.latch_table(0.1)
    f1 = F.fit_table(a, a, tab, eq)
    V.require(*V.check_fit(f1, a, a, eq))


def test_text_and_fit_agree():
    a, tab, eq = T.square_law_table(0.1)
    f = F.fit_table(a, a, tab, eq, vdd=T.VDD)
    g = np.linspace(-0.6, 2.6, 97)
    VI, VO = np.meshgrid(g, g, indexing="ij")
    assert np.abs(V.surface_of_fit(f)(VI, VO) - f(VI, VO)).max() <= 1e-12 * np.abs(tab).max()
