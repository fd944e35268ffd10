"""Constrained closed-form fit of one CSM DC table (architecture §5; design review DR9).

A table is I(vin, vout) on a grid: vin the driving voltage (CLK for F1, x for F2), vout the driven
node (x for F1, out for F2), I the current INTO the driven node (A), current[i, j] = I(vin[i], vout[j]).

Surface: a tensor product of uniform quadratic splines (C1, so Newton sees a continuous Jacobian),
written with numbers, v(), + - * /, abs and uramp only (uramp(y) = y for y > 0, else 0: ngspice's own
B-source function), which ngspice and the small evaluator of escarp.csm.invariants read alike:

    I(vin, vout) = sum_j N_j(g(vout)) * (c[0, j] + sum_{i>=1} c[i, j] * S_i(g(vin)))

- S(w) = w*uramp(w)/2 - (w-1)*uramp(w-1) + (w-2)*uramp(w-2)/2: the integral of a quadratic B-spline,
  0 below w = 0, 1 above w = 2, rising in between, right for every w (Newton may carry w anywhere).
  uramp rather than abs: y*uramp(y) is pos(y)^2 with y written twice, where abs needs (y*y + y*|y|)/2,
  three times; on the tests' follower + square-law model `tran 1p 2n` took 6.1 s against 11.9 s
  (wall, one run each, this machine under load).
  S_i(v) = S((v - t_i)/h), t_i = lo + (i - 2)*h, i = 1 .. n+1 (n intervals of h over [lo, hi]).
- N_j(v) = S_j(v) - S_{j+1}(v), j = 0 .. n+1: the quadratic B-splines, >= 0, summing to 1 on [lo, hi].
- Either axis spans the quadratic splines on its knots (n+2 functions), so a surface quadratic in
  each axis (a bilinear one, say) is reproduced to rounding. vin has a knot at every table point (the
  default), so that every row's own zero can be a zero of the fit without bending its neighbours;
  the one coefficient a row has beyond its points alternates from knot to knot and is unseen at
  them, and is settled by the least third differences half-way between points (PENALTY; zero on
  quadratics). vout has knots about KNOT_STEP_V apart, on the rails where it can (default_intervals).
- Monotone in vin by construction: dI/dvin = sum_i S_i'(vin) * R_i(vout), S_i' >= 0, where R_i is
  row i's quadratic spline in vout. R_i >= 0 on a knot interval when its three Bezier ordinates
  (c[i, m] + c[i, m+1])/2, c[i, m+1], (c[i, m+1] + c[i, m+2])/2 have the table's sense: these are
  the inequalities of the least-squares problem, over every interval that meets the monotone span of
  vout. The span is the whole table, or the rails [0, VDD]: beyond a rail the output device conducts
  backwards (out below 0 V: the nMOS's source is out, and more gate drive pushes current INTO out),
  so the physical sense reverses there and a fit held monotone beyond the rails misses it.
- Clamp g(v): the identity on [lo, hi] (the sweep, -0.2 V .. VDD+0.2 V), then a C1 quadratic
  shoulder 2*SHOULDER_V wide to the constant lo - SHOULDER_V (hi + SHOULDER_V): the surface is
  constant in each input below lo - 2*SHOULDER_V and above hi + 2*SHOULDER_V.
- Restore: - restore*(vout - g(vout)), zero on the sweep and its shoulders, C1, and a conductance
  restore = max|I| / (hi - lo) beyond them. A surface that is flat in vout there is a Newton trap:
  ngspice's first iteration starts every auxiliary node at 0, so the driven node's row holds only
  gmin and the first step throws the node far outside, where nothing pulls it back and the op falls
  to gmin stepping. With the restoring slope the next step returns it.

Zero points (the transistor-level equilibria and the Vds = 0 rail points) are equalities, I(p) = 0,
never weights. One equilibrium given twice (a rail point 10 nV from the transistor's own zero) is
held once (merge_zeros): held twice it forces dI/dvout to ~0 there (tests: 1.3e-5 S left of a
1e-4 S stage, and 2.6% residual). Solve: the table's design matrix is the Kronecker product of the two axes' own, so
its QR is the product of theirs (R = R_in x R_out, no dense table-sized matrix). c = N z over an
orthonormal null space N of the equality rows (right-hand sides 0: no particular solution needed);
the inequalities become G N z >= 0; that least-squares problem with linear inequalities (LSI) is
solved through its dual, a non-negative least-squares problem in the multipliers (Lawson and
Hanson, Solving Least Squares Problems, ch. 23: their NNLS, here in nnls()). Polish: the
inequalities at their bound join the equalities and the rest is solved again on their common null
space, repeated until every inequality holds; equalities and active inequalities then hold to
rounding (tests: at most 1.1e-17 A at the zeros of the 0.6 mA square-law table). The dual gets a
ridge (DUAL_RIDGE): its multipliers outnumber the unknowns, so without one its minimum is not
unique and NNLS wanders between supports of equal cost. Nothing is random: no seed to fix.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import qr, solve_triangular

BASIS = "uniform quadratic spline S_i(vin) x N_j(vout); + - * / abs uramp; C1"
FIT_KIND = "escarp.csm.fit"
FIT_VERSION = 1
KNOT_STEP_V = 0.1            # target knot spacing: 22 intervals over -0.2 .. 2.0 V
SHOULDER_V = 0.01            # the clamp's C1 shoulder is twice this wide
ABSTOL_A = 1e-12             # solve floor abstol + reltol*|I| (ngspice's current tolerances)
RELTOL = 1e-3
DUAL_RIDGE = 1e-12           # share of the largest column weight added to the dual (_lsi)
KKT_TOL = 1e-10              # NNLS stops when no gradient of a zero multiplier exceeds this share
ACTIVE_TOL = 1e-9            # an inequality under this share of the largest coefficient is active
P_SCALE = 1e6                # V/A of the column nodes P_j (closed_form)
PENALTY = 1e-6               # weight of the third differences along vin (table normalised to 1)
MERGE_V = 10e-3              # zeros of one row closer than this in vout are one (merge_zeros)
SIGN_TOL = 1e-12             # a loaded fit's inequalities may miss by this share (rounding)


class FitError(ValueError):
    pass


def solve_floor(i) -> np.ndarray:
    """abstol + reltol*|I| (A): what the DC solve resolves at a current I."""
    return ABSTOL_A + RELTOL * np.abs(i)


def num(x: float) -> str:
    """A number as the B-source text holds it: no SPICE scale suffix, reads back bit for bit."""
    x = float(x)
    if not math.isfinite(x):
        raise FitError(f"non-finite number {x!r} in a closed form")
    return "0" if x == 0.0 else repr(x)


# ---------------------------------------------------------------------------------------------
# The 1-D pieces on numpy arrays; each mirrors its text in closed_form() operation for operation.

def _smax(a, d):
    """C1 max(a, 0): 0 below -d, a above d, (a + d)^2/(4d) between."""
    r = d - np.abs(a)
    m = (r + np.abs(r)) * 0.5
    return (a + np.abs(a) + m * m * (0.5 / d)) * 0.5


def _uramp(y):
    return np.where(y > 0, y, 0.0)


def _step(w):
    return 0.5 * w * _uramp(w) - (w - 1) * _uramp(w - 1) + 0.5 * (w - 2) * _uramp(w - 2)


@dataclass(frozen=True)
class Axis:
    """One input of the surface: the sweep [lo, hi] (V), its clamp and its knot intervals."""
    lo: float
    hi: float
    intervals: int
    shoulder: float = SHOULDER_V

    def __post_init__(self):
        for k in ("lo", "hi", "shoulder"):
            v = getattr(self, k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise FitError(f"axis {k} {v!r} is not a finite number")
        if not self.hi > self.lo:
            raise FitError(f"axis [{self.lo}, {self.hi}]: hi must exceed lo")
        if isinstance(self.intervals, bool) or not isinstance(self.intervals, int) or self.intervals < 1:
            raise FitError(f"axis intervals {self.intervals!r}: a positive int")
        if not 0 < self.shoulder < self.h:
            raise FitError(f"shoulder {self.shoulder} V must be inside (0, h = {self.h} V)")

    @property
    def h(self) -> float:
        return (self.hi - self.lo) / self.intervals

    @property
    def inv_h(self) -> float:
        return 1.0 / self.h

    @property
    def n_rising(self) -> int:
        return self.intervals + 2

    @property
    def n_bumps(self) -> int:
        return self.intervals + 2

    def knot(self, i: int) -> float:
        """Start of smoothstep i (i = 0 .. n+2): lo + (i - 2)*h."""
        return self.lo + (i - 2) * self.h

    def clamp(self, v):
        d = self.shoulder
        a = self.lo - d
        b = self.hi + d
        low = a + _smax(np.asarray(v, dtype=float) - a, d)
        return b - _smax(b - low, d)

    def step(self, i: int, g):
        return _step((g - self.knot(i)) * self.inv_h)

    def rising(self, v) -> np.ndarray:
        """[len(v), n+2]: the constant 1, then S_1 .. S_{n+1}."""
        g = self.clamp(np.ravel(v))
        return np.stack([np.ones_like(g)] + [self.step(i, g) for i in range(1, self.n_rising)], axis=-1)

    def bumps(self, v) -> np.ndarray:
        """[len(v), n+2]: N_0 .. N_{n+1} = S_j - S_{j+1}."""
        g = self.clamp(np.ravel(v))
        steps = [self.step(j, g) for j in range(self.n_bumps + 1)]
        return np.stack([steps[j] - steps[j + 1] for j in range(self.n_bumps)], axis=-1)

    def to_dict(self) -> dict:
        return {"lo": self.lo, "hi": self.hi, "intervals": self.intervals, "shoulder_v": self.shoulder}


def monotone_rows(vin: Axis, vout: Axis, span: tuple[float, float]) -> np.ndarray:
    """[k, vin.n_rising*vout.n_bumps]: rows r with r . vec(coef) of the sense for a surface monotone in vin
    on every vout in span (module docstring: the Bezier ordinates of each row's spline). Intervals
    m = -1 and n (the clamp shoulders) count where the span reaches the table's end."""
    lo, hi = span
    P, Q = vin.n_rising, vout.n_bumps
    first = -1 if lo <= vout.lo else 0
    last = vout.intervals if hi >= vout.hi else vout.intervals - 1
    pairs = set()
    for m in range(first, last + 1):
        a, b = vout.lo + m * vout.h, vout.lo + (m + 1) * vout.h
        if not (a < hi and b > lo) and not (m in (-1, vout.intervals)):
            continue
        for j, k in ((m, m + 1), (m + 1, m + 1), (m + 1, m + 2)):
            key = tuple(sorted({x for x in (j, k) if 0 <= x < Q}))
            if key:
                pairs.add(key)
    # a pair whose two coefficients are bounded on their own is implied by them
    singles = {k[0] for k in pairs if len(k) == 1}
    pairs = {k for k in pairs if len(k) == 1 or not set(k) <= singles}
    rows = []
    for key in sorted(pairs):
        for i in range(1, P):
            r = np.zeros(P * Q)
            for j in key:
                r[i * Q + j] = 1.0
            rows.append(r)
    return np.array(rows).reshape(len(rows), P * Q)


@dataclass(frozen=True)
class Fit:
    vin: Axis
    vout: Axis
    sign: int                          # sense of dI/dvin on the monotone span: +1 or -1
    coef: np.ndarray                   # [vin.n_rising, vout.n_bumps]; row 0 is constant in vin
    zeros: tuple = ()                  # (vin, vout) points held at I = 0
    monotone: tuple = ()               # (lo, hi): vout span where the sense holds; () = vout's span
    report: dict = field(default_factory=dict)   # residual, table reversals
    restore: float = 0.0               # S: pulls vout back where its clamp holds (module docstring)

    @property
    def span(self) -> tuple[float, float]:
        return (float(self.monotone[0]), float(self.monotone[1])) if self.monotone else (self.vout.lo, self.vout.hi)

    def __call__(self, vin, vout) -> np.ndarray:
        vin, vout = np.broadcast_arrays(np.asarray(vin, dtype=float), np.asarray(vout, dtype=float))
        a = self.vin.rising(vin)
        b = self.vout.bumps(vout)
        pull = self.restore * (vout.ravel() - self.vout.clamp(vout.ravel()))
        return (np.einsum("ki,ij,kj->k", a, self.coef, b) - pull).reshape(vin.shape)

    def grid(self, vin, vout) -> np.ndarray:
        """I on the grid vin x vout: [len(vin), len(vout)]."""
        vout = np.asarray(vout, dtype=float)
        pull = self.restore * (vout - self.vout.clamp(vout))
        return self.vin.rising(vin) @ self.coef @ self.vout.bumps(vout).T - pull[None, :]

    def sense_margin(self) -> float:
        """The most negative inequality, sign*(row . coef), as a share of the largest coefficient (<= 0)."""
        g = self.sign * monotone_rows(self.vin, self.vout, self.span) @ self.coef.ravel()
        big = float(np.max(np.abs(self.coef))) or 1.0
        return min(0.0, float(np.min(g)) / big) if g.size else 0.0

    @property
    def terms(self) -> int:
        return int(np.count_nonzero(self.coef))

    def to_dict(self) -> dict:
        return {
            "kind": FIT_KIND,
            "version": FIT_VERSION,
            "basis": BASIS,
            "vin": self.vin.to_dict(),
            "vout": self.vout.to_dict(),
            "sign": self.sign,
            "monotone_vout": list(self.span),
            "coef": [[float(c) for c in row] for row in self.coef],
            "zeros": [[float(a), float(b)] for a, b in self.zeros],
            "terms": self.terms,
            "restore_s": self.restore,
            "report": dict(self.report),
        }


_KEYS = {"kind", "version", "basis", "vin", "vout", "sign", "monotone_vout", "coef", "zeros", "terms",
         "restore_s", "report"}


def _is_num(x) -> bool:
    return not isinstance(x, bool) and isinstance(x, (int, float)) and math.isfinite(x)


def fit_from_dict(d) -> Fit:
    """A Fit from its dict. Missing or unknown keys, another kind or basis, a wrong shape, a non-finite
    number or a coefficient against the sense raise FitError."""
    if not isinstance(d, dict):
        raise FitError(f"fit: a dict, not {type(d).__name__}")
    if set(d) != _KEYS:
        raise FitError(f"fit: keys missing {sorted(_KEYS - set(d))}, unknown {sorted(set(d) - _KEYS)}")
    if (d["kind"], d["version"], d["basis"]) != (FIT_KIND, FIT_VERSION, BASIS):
        raise FitError(f"fit: kind/version/basis {d['kind']!r}/{d['version']!r}/{d['basis']!r} are not "
                       f"{FIT_KIND!r}/{FIT_VERSION}/{BASIS!r}")
    axes = []
    for name in ("vin", "vout"):
        a = d[name]
        if not isinstance(a, dict) or set(a) != {"lo", "hi", "intervals", "shoulder_v"}:
            raise FitError(f"fit: axis {name} must hold lo, hi, intervals, shoulder_v")
        axes.append(Axis(a["lo"], a["hi"], a["intervals"], a["shoulder_v"]))
    vin, vout = axes
    if isinstance(d["sign"], bool) or d["sign"] not in (1, -1):
        raise FitError(f"fit: sign {d['sign']!r}: +1 or -1")
    coef = _matrix(d["coef"], "coef")
    if coef.shape != (vin.n_rising, vout.n_bumps):
        raise FitError(f"fit: coef is {coef.shape}, the axes need {(vin.n_rising, vout.n_bumps)}")
    zeros = _matrix(d["zeros"], "zeros") if d["zeros"] != [] else np.zeros((0, 2))
    if zeros.shape[1] != 2:
        raise FitError("fit: zeros must be [vin, vout] pairs")
    span = d["monotone_vout"]
    if (not isinstance(span, list) or len(span) != 2 or not all(_is_num(v) for v in span)
            or not vout.lo <= span[0] < span[1] <= vout.hi):
        raise FitError(f"fit: monotone_vout {span!r}: [lo, hi] inside the vout axis")
    if not isinstance(d["report"], dict):
        raise FitError("fit: report must be a dict")
    if not _is_num(d["restore_s"]) or d["restore_s"] < 0:
        raise FitError(f"fit: restore_s {d['restore_s']!r}: a number >= 0 (S)")
    fit = Fit(vin, vout, int(d["sign"]), coef, tuple((float(a), float(b)) for a, b in zeros),
              (float(span[0]), float(span[1])), dict(d["report"]), float(d["restore_s"]))
    if fit.sense_margin() < -SIGN_TOL:
        raise FitError(f"fit: coefficients against the sense (margin {fit.sense_margin():.3g}): not monotone")
    if d["terms"] != fit.terms:
        raise FitError(f"fit: terms {d['terms']!r} but {fit.terms} non-zero coefficients")
    return fit


def _matrix(x, what: str) -> np.ndarray:
    if not isinstance(x, list) or not x or not all(isinstance(r, list) and all(_is_num(v) for v in r) for r in x):
        raise FitError(f"fit: {what} is not a table of finite numbers")
    if len({len(r) for r in x}) != 1:
        raise FitError(f"fit: {what} has rows of different lengths")
    return np.array(x, dtype=float)


# ---------------------------------------------------------------------------------------------
# The fit.

def sense(current) -> tuple[int, int, float]:
    """Sign of dI/dvin over a table [vin, vout], the reversals above the solve floor, the worst (A).
    A table whose reversed steps sum to more than a quarter of the forward ones has no sense: refused."""
    di = np.diff(current, axis=0)
    fwd_sum = float(np.sum(di))
    if fwd_sum == 0.0 or not math.isfinite(fwd_sum):
        raise FitError("table has no sense: dI/dvin sums to zero")
    s = 1 if fwd_sum > 0 else -1
    floor = solve_floor(np.maximum(np.abs(current[:-1]), np.abs(current[1:])))
    rev = (s * di < 0) & (np.abs(di) > floor)
    worst = float(np.max(np.abs(di[rev]))) if rev.any() else 0.0
    back = float(np.sum(np.abs(di[s * di < 0])))
    fwd = float(np.sum(np.abs(di[s * di > 0])))
    if back > 0.25 * fwd:
        raise FitError(f"table is not single-sense: reversed steps sum to {back:.3g} A against {fwd:.3g} A")
    return s, int(rev.sum()), worst


def rail_points(vdd: float, sign: int) -> list[tuple[float, float]]:
    """The Vds = 0 rail points: the conducting device has Vds = 0 and the other is off. An inverting
    stage (dI/dvin < 0) holds its output at VDD with vin = 0 and at 0 with vin = VDD."""
    if sign < 0:
        return [(0.0, vdd), (vdd, 0.0)]
    return [(0.0, 0.0), (vdd, vdd)]


def merge_zeros(points, merge_v: float = MERGE_V) -> list[tuple[float, float]]:
    """One zero for each equilibrium: a point on the same vin as one kept before it (within 1 nV)
    and within merge_v of it in vout is the same zero given twice (a rail point beside the
    transistor's equilibrium 10 nV off it, a grid row's interpolated zero beside its refined one)
    and is dropped; the first given is kept. Two zeros nanovolts apart would force the row's slope
    to ~0 there and take the stage's conductance out of the model at its own equilibrium."""
    kept: list[tuple[float, float]] = []
    for a, b in points:
        if not any(abs(a - ka) <= 1e-9 and abs(b - kb) <= merge_v for ka, kb in kept):
            kept.append((a, b))
    return kept


def _axis(axis, what: str) -> np.ndarray:
    a = np.asarray(axis, dtype=float)
    if a.ndim != 1 or a.size < 3 or not np.all(np.isfinite(a)) or np.any(np.diff(a) <= 0):
        raise FitError(f"{what} axis: at least 3 finite, strictly increasing values")
    return a


def _uniform(a: np.ndarray) -> bool:
    d = np.diff(a)
    return bool(np.all(np.abs(d - d.mean()) <= 1e-9 * (a[-1] - a[0])))


def default_intervals(vin: np.ndarray, vout: np.ndarray, align=()) -> tuple[int, int]:
    """vin: a knot at every table point (the axis must be uniform). vout: fewer intervals than the
    table's own (n+2 B-splines need n+2 points), knots at least KNOT_STEP_V/2 apart, the voltages in
    `align` (the monotone span's ends, the rails) on knots where some such spacing allows it, else
    about KNOT_STEP_V apart. A rail inside a knot interval drags the sense's bounds past it, where
    the output device conducts backwards: the square-law table of the tests on 0.1 V fitted to 3.08%
    of its largest current with 21 intervals, to 0.062% with 11 aligned ones."""
    if not _uniform(vin):
        raise FitError("vin axis is not uniform: give the knot intervals")
    lo, span = float(vout[0]), float(vout[-1] - vout[0])
    top = max(1, vout.size - 2)
    target = max(1, min(int(math.ceil(span / KNOT_STEP_V - 1e-9)), top))
    inner = [v for v in align if lo < v < vout[-1]]

    def aligned(n: int) -> bool:
        return all(abs((v - lo) * n / span - round((v - lo) * n / span)) < 1e-6 for v in inner)

    ok = [n for n in range(1, top + 1) if aligned(n) and span / n >= 0.5 * KNOT_STEP_V]
    n_out = min(ok, key=lambda n: (abs(span / n - KNOT_STEP_V), n)) if ok and inner else target
    return vin.size - 1, n_out


def fit_table(vin, vout, current, zeros=(), *, vdd: float | None = None,
              monotone_vout: tuple[float, float] | None = None,
              intervals: tuple[int, int] | None = None, shoulder: float = SHOULDER_V) -> Fit:
    """Fit I(vin, vout) (module docstring).

    zeros: (vin, vout) points held at I = 0 exactly (the transistor-level equilibria), best first:
    merge_zeros keeps the first of two given for one equilibrium.
    vdd: when given, the Vds = 0 rail points of the table's sense join the zeros (after them) and the
    monotone span defaults to the rails [0, vdd]; else it defaults to the whole table.
    intervals: knot intervals (vin, vout); default_intervals() when None. The clamp is the table's span.
    """
    vin = _axis(vin, "vin")
    vout = _axis(vout, "vout")
    cur = np.asarray(current, dtype=float)
    if cur.shape != (vin.size, vout.size):
        raise FitError(f"current is {cur.shape}, the axes need {(vin.size, vout.size)}")
    if not np.all(np.isfinite(cur)):
        raise FitError("current holds non-finite values")
    if monotone_vout is None:
        monotone_vout = (0.0, float(vdd)) if vdd is not None else (float(vout[0]), float(vout[-1]))
    m_lo, m_hi = (float(v) for v in monotone_vout)
    if not vout[0] <= m_lo < m_hi <= vout[-1]:
        raise FitError(f"monotone span [{m_lo}, {m_hi}] V must lie inside the vout axis")
    inside = (vout >= m_lo) & (vout <= m_hi)
    if not inside.any():
        raise FitError("monotone span holds no table column")
    sign, reversals, worst_rev = sense(cur[:, inside])
    given = [(float(a), float(b)) for a, b in zeros]
    if vdd is not None:
        given += rail_points(float(vdd), sign)
    for a, b in given:
        if not (vin[0] <= a <= vin[-1] and vout[0] <= b <= vout[-1]):
            raise FitError(f"zero point ({a}, {b}) V lies outside the table")
    zeros = merge_zeros(given)
    if intervals is None:
        intervals = default_intervals(vin, vout, (m_lo, m_hi))
    ax_in = Axis(float(vin[0]), float(vin[-1]), int(intervals[0]), shoulder)
    ax_out = Axis(float(vout[0]), float(vout[-1]), int(intervals[1]), shoulder)

    scale = float(np.max(np.abs(cur)))
    if scale == 0.0:
        raise FitError("table is all zero")
    # |A c - y| with A = A_in (x) A_out equals |R c - f| up to a constant, R = R_in (x) R_out
    # vin: with a knot at every table point a row has one coefficient more than points, and the one
    # left free alternates from knot to knot, unseen at the points: the least third differences of
    # the values half-way between points settle it (zero on quadratics, still reproduced)
    a_in = ax_in.rising(vin)
    pen = math.sqrt(PENALTY) * np.diff(ax_in.rising(0.5 * (vin[1:] + vin[:-1])), 3, axis=0)
    q_in, r_in = qr(np.vstack([a_in, pen]), mode="economic")
    q_out, r_out = qr(ax_out.bumps(vout), mode="economic")
    for r, what in ((r_in, "vin"), (r_out, "vout")):
        d = np.abs(np.diag(r))
        if r.shape[0] < r.shape[1] or d.min() <= 1e-10 * d.max():
            raise FitError(f"{what} axis: too few table points for its knots (rank deficient)")
    R = np.kron(r_in, r_out)
    f = (q_in.T @ np.vstack([cur / scale, np.zeros((pen.shape[0], vout.size))]) @ q_out).ravel()
    n = R.shape[1]
    if zeros:
        za, zb = np.array(zeros).T
        E = np.einsum("ki,kj->kij", ax_in.rising(za), ax_out.bumps(zb)).reshape(len(zeros), n)
    else:
        E = np.zeros((0, n))
    G = sign * monotone_rows(ax_in, ax_out, (m_lo, m_hi))

    c, lam = _lsi(R, f, E, G)
    c = _polish(R, f, E, G, c, lam)
    coef = (c * scale).reshape(ax_in.n_rising, ax_out.n_bumps)
    restore = scale / (ax_out.hi - ax_out.lo)
    fit = Fit(ax_in, ax_out, sign, coef, tuple(zeros), (m_lo, m_hi), restore=restore)
    res = fit.grid(vin, vout) - cur
    worst = float(np.max(np.abs(res)))
    at = np.unravel_index(int(np.argmax(np.abs(res))), res.shape)
    report = {
        "max_abs_residual_a": worst,
        "residual_share": worst / scale,
        "worst_at_v": [float(vin[at[0]]), float(vout[at[1]])],
        "rms_residual_a": float(np.sqrt(np.mean(res ** 2))),
        "max_abs_current_a": scale,
        "max_abs_residual_in_span_a": float(np.max(np.abs(res[:, inside]))),
        "table_points": int(cur.size),
        "table_reversals": reversals,
        "worst_table_reversal_a": worst_rev,
        "zeros": len(zeros),
        "zeros_merged": len(given) - len(zeros),
        "max_abs_current_at_zeros_a": float(np.max(np.abs(fit(*np.array(zeros).T)))) if zeros else 0.0,
        "terms": fit.terms,
    }
    return Fit(ax_in, ax_out, sign, coef, tuple(zeros), (m_lo, m_hi), report, restore)


def _null(M: np.ndarray, n: int) -> np.ndarray:
    """Orthonormal basis of {x: M x = 0} by pivoted QR of M^T."""
    if M.shape[0] == 0:
        return np.eye(n)
    q, r, _ = qr(M.T, mode="full", pivoting=True)
    d = np.abs(np.diag(r))
    rank = int(np.sum(d > 1e-12 * d[0])) if d.size and d[0] > 0 else 0
    return q[:, rank:]


def _lsi(R0, f0, E, G) -> tuple[np.ndarray, np.ndarray]:
    """min |R0 c - f0| with E c = 0 and G c >= 0, by its dual: with c = N z (E N = 0), R from the QR
    of R0 N, f = Q^T f0 and H = G N R^-1, the multipliers solve the non-negative least squares
    min |H^T l + f| over l >= 0, and z = R^-1 (f + H^T l). Returns c and l."""
    n = R0.shape[1]
    N = _null(E, n)                                           # c = N z
    if N.shape[1] == 0:
        raise FitError("the zero points leave no freedom: every coefficient is fixed at 0")
    Qm, R = qr(R0 @ N, mode="economic")
    diag = np.abs(np.diag(R))
    if diag.min() <= 1e-10 * diag.max():
        raise FitError("table too coarse for the knots: the least-squares problem is rank deficient")
    f = Qm.T @ f0
    if G.shape[0] == 0:
        return N @ solve_triangular(R, f), np.zeros(0)
    H = solve_triangular(R, (G @ N).T, trans="T").T
    # The multipliers outnumber the unknowns and many inequalities are dependent (a row held at 0 by
    # its zeros, say), so the dual has no unique minimum and NNLS wanders between equal-cost
    # supports: a ridge of DUAL_RIDGE of the largest column's weight makes it unique. The primal so
    # found misses its bounds by ~the ridge; _polish then holds the active ones exactly.
    ridge = math.sqrt(DUAL_RIDGE * float(np.max(np.sum(H * H, axis=1))))
    a = np.vstack([H.T, ridge * np.eye(H.shape[0])])
    lam = nnls(a, np.concatenate([-f, np.zeros(H.shape[0])]))
    return N @ solve_triangular(R, f + H.T @ lam), lam


def nnls(A: np.ndarray, b: np.ndarray, max_iter: int | None = None) -> np.ndarray:
    """min |A x - b| over x >= 0 (Lawson and Hanson, ch. 23, algorithm NNLS), run to its KKT point:
    no gradient component of a zero x above KKT_TOL of the largest at the start. Why not scipy's:
    scipy.optimize.nnls returned short of that point on the least-distance form of an earlier
    version (a gradient of -0.024 left), and lsq_linear(method="bvls") on this dual stopped after 4
    iterations on "relative change of the cost below tol" with the primal bounds still broken by
    1.8e-6 of the largest coefficient (latch table of the tests on 25 mV)."""
    m, n = A.shape
    x = np.zeros(n)
    passive = np.zeros(n, dtype=bool)
    barred = np.zeros(n, dtype=bool)          # added and at once dropped: rounding, not a descent
    w = A.T @ b
    tol = KKT_TOL * max(float(np.max(np.abs(w))), 1e-300)
    for _ in range(max_iter or 10 * n):
        cand = np.where(passive | barred, -np.inf, w)
        j = int(np.argmax(cand))
        if cand[j] <= tol:
            return x
        passive[j] = True
        while True:
            s = np.zeros(n)
            s[passive] = np.linalg.lstsq(A[:, passive], b, rcond=None)[0]
            if np.all(s[passive] > 0):
                x = s
                barred[:] = False
                break
            neg = passive & (s <= 0)
            alpha = float(np.min(x[neg] / (x[neg] - s[neg])))
            x = x + alpha * (s - x)
            passive &= x > 0
            x[~passive] = 0.0
            if not passive[j]:
                barred[j] = True
            if not passive.any():
                break
        w = A.T @ (b - A @ x)
    raise FitError("NNLS of the fit's dual did not reach its KKT point")


def _polish(R0, f0, E, G, c, lam) -> np.ndarray:
    """Hold the inequalities with a positive multiplier (or at their bound) at equality and solve
    again on the null space of [E; active]; add any inequality that then fails, until none does."""
    if G.shape[0] == 0:
        return c
    big = float(np.max(np.abs(c))) or 1.0
    active = (lam > 0) | (G @ c <= ACTIVE_TOL * big)
    for _ in range(G.shape[0] + 1):
        N = _null(np.vstack([E, G[active]]), R0.shape[1])
        if N.shape[1] == 0:
            return np.zeros(R0.shape[1])
        q, r = qr(R0 @ N, mode="economic")
        out = N @ solve_triangular(r, q.T @ f0)
        bad = ~active & (G @ out < 0)
        if not bad.any():
            return out
        active |= bad
    raise FitError("active-set polish did not settle")


# ---------------------------------------------------------------------------------------------
# The closed form as B-source statements.

@dataclass(frozen=True)
class Source:
    """One B-source: `B<name> <plus> <minus> <kind>=<expr>`; kind V (aux node) or I (the current)."""
    name: str
    plus: str
    minus: str
    kind: str
    expr: str


def _smax_text(x: str, d: float) -> str:
    r = f"({num(d)}-abs({x}))"
    m = f"({r}+abs{r})*0.5"
    return f"(({x})+abs({x})+({m})*({m})*{num(0.5 / d)})*0.5"


def _minus(x: float) -> str:
    """'- x' as text without a double sign: g - (-0.2) is written g+0.2 (the same IEEE operation)."""
    return f"+{num(-x)}" if x < 0 else f"-{num(x)}"


def _step_text(g: str, knot: float, inv_h: float) -> str:
    w = f"(({g}{_minus(knot)})*{num(inv_h)})"
    return f"0.5*{w}*uramp({w})-({w}-1)*uramp({w}-1)+0.5*({w}-2)*uramp({w}-2)"


def closed_form(fit: Fit, vin: str, vout: str, ref: str, target: str, prefix: str) -> list[Source]:
    """The surface as B-sources, each node defined before it is read: the clamp of vin and of vout
    (two nodes each), the smoothsteps S_i(vin) and S_j(vout), one node a vout column holding
    P_j = c[0, j] + sum_i c[i, j] S_i in P_SCALE V/A, then the current
    sum_j (S_j - S_{j+1})(vout) * P_j / P_SCALE - restore*(vout - g(vout)) from ref into target.
    Node voltages are referred to ref (VGND); names start with prefix; zero coefficients are left out.

    Why this shape: ngspice differentiates every B-source's text symbolically and reloads each one
    every Newton iteration, so one expression of the whole sum (or S written with its clip repeated)
    costs several times more per iteration; an auxiliary node must be right for ANY value of its
    inputs, since a Newton step moves them linearly (a clip node feeding a square node gave garbage
    outside [0, 2] and the op fell to gmin stepping); P_j in uA-as-V puts ngspice's vntol of 1 uV
    at 1 pA, its abstol."""
    def v(node: str) -> str:
        return f"v({node},{ref})"

    out: list[Source] = []
    g = {}
    for axis, node, tag in ((fit.vin, vin, "i"), (fit.vout, vout, "o")):
        d = axis.shoulder
        a, b = axis.lo - d, axis.hi + d
        lo_node, g_node = f"{prefix}{tag}l", f"{prefix}{tag}g"
        out.append(Source(lo_node, lo_node, ref, "V", f"{num(a)}+{_smax_text(f'{v(node)}{_minus(a)}', d)}"))
        out.append(Source(g_node, g_node, ref, "V", f"{num(b)}-{_smax_text(f'{num(b)}-{v(lo_node)}', d)}"))
        g[tag] = g_node
    rows = [i for i in range(1, fit.vin.n_rising) if np.any(fit.coef[i] != 0)]
    cols = [j for j in range(fit.vout.n_bumps) if np.any(fit.coef[:, j] != 0)]
    s_in = {i: f"{prefix}a{i}" for i in rows}
    s_out = {k: f"{prefix}b{k}" for k in sorted({k for j in cols for k in (j, j + 1)})}
    for axis, tag, nodes in ((fit.vin, "i", s_in), (fit.vout, "o", s_out)):
        for k, node in nodes.items():
            out.append(Source(node, node, ref, "V", _step_text(v(g[tag]), axis.knot(k), axis.inv_h)))
    terms = []
    for j in cols:
        parts = [num(fit.coef[0, j] * P_SCALE)] if fit.coef[0, j] != 0 else []
        for i in rows:
            c = float(fit.coef[i, j] * P_SCALE)
            if c != 0:
                lead = ("" if c > 0 else "-") if not parts else ("+" if c > 0 else "-")
                parts.append(f"{lead}{num(abs(c))}*{v(s_in[i])}")
        node = f"{prefix}p{j}"
        out.append(Source(node, node, ref, "V", " ".join(parts)))
        terms.append(f"({v(s_out[j])}-{v(s_out[j + 1])})*{v(node)}")
    expr = f"({' + '.join(terms)})*{num(1 / P_SCALE)}" if terms else "0"
    if fit.restore:
        expr += f" - {num(fit.restore)}*({v(vout)}-{v(g['o'])})"
    out.append(Source(f"{prefix}cur", ref, target, "I", expr))
    return out
