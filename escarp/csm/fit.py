"""CSM table fit"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

import clarabel
import numpy as np
import scipy.sparse as sp

BASIS = "quadratic spline S_i(w(vin)) x N_j(vout), w the identity or a C1 warp; + - * / abs uramp; C1"
FIT_KIND = "escarp.csm.fit"
FIT_VERSION = 2
KNOT_TABLE_STEPS = 2         # vout knots two table steps apart: every interval holds three points
SHOULDER_V = 0.01            # the clamp's C1 shoulder is twice this wide
ABSTOL_A = 1e-12             # solve floor abstol + reltol*|I| (ngspice's current tolerances)
RELTOL = 1e-3
CPU_LIMIT_S = 60.0           # a table's fit, set-up and solve
MAX_ITER = 200               # Clarabel's iteration count limit
SOLVER_TOL = 1e-8
BASIS_FLOOR = 1e-10          # a basis value under this is rounding (see _local)
RAIL_HOLD_V = 10e-6          # a zero this close to a rail may be solve noise (see on_rail)
WARP_SMOOTH = 0.25           # a warp bend is smoothed over this share of its shorter step
REFINE = 4                   # the sense is judged on a grid this much finer than the knots
PIVOT_DROP = 1e-12           # an entry under this share of its row's largest is rounding
P_SCALE = 1e6                # V/A of the column nodes P_j (closed_form)
PENALTY = 1e-6               # weight of the third differences along vin (table normalised to 1)
MERGE_V = 10e-3              # zeros of one row closer than this in vout are one (merge_zeros)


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


# Keep each numpy piece below and its text in closed_form() the same, operation for operation.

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
    """One input of the surface, its sweep [lo, hi] (V), clamp and knot intervals. Knots are uniform,
    or at `points` through a C1 warp that maps them to a uniform index."""
    lo: float
    hi: float
    intervals: int
    shoulder: float = SHOULDER_V
    points: tuple = ()

    def __post_init__(self):
        for k in ("lo", "hi", "shoulder"):
            v = getattr(self, k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise FitError(f"axis {k} {v!r} is not a finite number")
        if not self.hi > self.lo:
            raise FitError(f"axis [{self.lo}, {self.hi}]: hi must exceed lo")
        if isinstance(self.intervals, bool) or not isinstance(self.intervals, int) or self.intervals < 1:
            raise FitError(f"axis intervals {self.intervals!r}: a positive int")
        if self.points:
            t = np.array(self.points, dtype=float)
            if (t.size != self.intervals + 1 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0)
                    or t[0] != self.lo or t[-1] != self.hi):
                raise FitError("axis points: intervals + 1 increasing knots from lo to hi")
        if not 0 < self.shoulder < self.min_step:
            raise FitError(f"shoulder {self.shoulder} V must be inside (0, {self.min_step} V), the finest knot step")

    @property
    def h(self) -> float:
        """The knot step of a uniform axis; the index step (1) of a warped one."""
        return (self.hi - self.lo) / self.intervals if not self.points else 1.0

    @property
    def inv_h(self) -> float:
        return 1.0 / self.h

    @property
    def min_step(self) -> float:
        return float(np.min(np.diff(self.points))) if self.points else (self.hi - self.lo) / self.intervals

    @property
    def n_rising(self) -> int:
        return self.intervals + 2

    @property
    def n_bumps(self) -> int:
        return self.intervals + 2

    def knot(self, i: int) -> float:
        """Start of smoothstep i (i = 0 .. n+2) in the coordinate the steps read, lo + (i - 2)*h or the
        index i - 2 of a warped axis."""
        return self.lo + (i - 2) * self.h if not self.points else float(i - 2)

    def knot_v(self, k: int) -> float:
        """Knot k in volts, extended past the ends by the end steps."""
        if not self.points:
            return self.lo + k * self.h
        t = self.points
        n = len(t) - 1
        if k < 0:
            return t[0] + k * (t[1] - t[0])
        if k > n:
            return t[n] + (k - n) * (t[n] - t[n - 1])
        return t[k]

    def support(self, i: int) -> tuple[float, float]:
        """Where smoothstep i rises, in volts."""
        return self.knot_v(i - 2), self.knot_v(i)

    def warp_terms(self) -> list[tuple[float, float, float]]:
        """(knot, slope change, smoothing) of the warp's bends: w = (g - lo)/step_0 + sum of
        change*smax(g - knot, smoothing), smax the C1 max of _smax."""
        if not self.points:
            return []
        t = np.array(self.points)
        slope = 1.0 / np.diff(t)
        out = []
        for k in range(1, t.size - 1):
            change = slope[k] - slope[k - 1]
            if abs(change) > 1e-9 * max(slope[k], slope[k - 1]):
                out.append((float(t[k]), float(change), WARP_SMOOTH * float(min(t[k] - t[k - 1], t[k + 1] - t[k]))))
        return out

    def coord(self, g):
        """The coordinate the smoothsteps read: g itself, or the warped index."""
        if not self.points:
            return g
        w = (g - self.lo) * (1.0 / (self.points[1] - self.points[0]))
        for knot, change, smooth in self.warp_terms():
            w = w + change * _smax(g - knot, smooth)
        return w

    def clamp(self, v):
        d = self.shoulder
        a = self.lo - d
        b = self.hi + d
        low = a + _smax(np.asarray(v, dtype=float) - a, d)
        return b - _smax(b - low, d)

    def step(self, i: int, g):
        return _step((self.coord(g) - self.knot(i)) * self.inv_h)

    def rising(self, v) -> np.ndarray:
        """[len(v), n+2]: the constant 1, then S_1 .. S_{n+1}."""
        g = self.clamp(np.ravel(v))
        return np.stack([np.ones_like(g)] + [self.step(i, g) for i in range(1, self.n_rising)], axis=-1)

    def bumps(self, v) -> np.ndarray:
        """[len(v), n+2]: N_0 .. N_{n+1} = S_j - S_{j+1}."""
        g = self.clamp(np.ravel(v))
        steps = [self.step(j, g) for j in range(self.n_bumps + 1)]
        return np.stack([steps[j] - steps[j + 1] for j in range(self.n_bumps)], axis=-1)

    def fine(self, refine: int) -> np.ndarray:
        """The knots with `refine` points to each interval."""
        t = np.array(self.points) if self.points else np.linspace(self.lo, self.hi, self.intervals + 1)
        inner = [a + (b - a) * np.arange(refine) / refine for a, b in zip(t[:-1], t[1:])]
        return np.concatenate(inner + [t[-1:]])

    def to_dict(self) -> dict:
        return {"lo": self.lo, "hi": self.hi, "intervals": self.intervals, "shoulder_v": self.shoulder,
                "points": [float(x) for x in self.points]}


def monotone_rows(vin: Axis, vout: Axis, span: tuple[float, float], band=()) -> np.ndarray:
    """Rows r, each r . vec(coef) a Bezier ordinate of a spline along vout, whose sense makes the surface
    monotone in vin on span; rows whose support meets a `band` box are lifted."""
    rows, _ = _monotone(vin, vout, span, band)
    return rows.toarray()


def _monotone(vin: Axis, vout: Axis, span, band=()) -> tuple[sp.csr_matrix, int]:
    """The monotone rows kept and the count lifted by the band. Row (i, pair) holds a Bezier ordinate
    of step i's spline along vout on one knot interval."""
    lo, hi = span
    P, Q = vin.n_rising, vout.n_bumps

    # Include the clamp shoulders
    first = -1 if lo <= vout.lo else 0
    last = vout.intervals if hi >= vout.hi else vout.intervals - 1
    pairs: dict[tuple, list] = {}
    for m in range(first, last + 1):
        a, b = vout.lo + m * vout.h, vout.lo + (m + 1) * vout.h
        if not (a < hi and b > lo) and not (m in (-1, vout.intervals)):
            continue
        for j, k in ((m, m + 1), (m + 1, m + 1), (m + 1, m + 2)):
            key = tuple(sorted({x for x in (j, k) if 0 <= x < Q}))
            if key:
                pairs.setdefault(key, []).append((a, b))

    # Drop pairs bounded singly
    singles = {k[0] for k in pairs if len(k) == 1}
    pairs = {k: v for k, v in pairs.items() if len(k) == 1 or not set(k) <= singles}
    ii, jj = [], []
    n, lifted = 0, 0
    for key in sorted(pairs):
        v_lo = min(a for a, _ in pairs[key])
        v_hi = max(b for _, b in pairs[key])
        for i in range(1, P):
            i_lo, i_hi = vin.support(i)
            if any(i_lo < b1 and i_hi > b0 and v_lo < b3 and v_hi > b2 for b0, b1, b2, b3 in band):
                lifted += 1
                continue
            ii += [n] * len(key)
            jj += [i * Q + j for j in key]
            n += 1
    return sp.csr_matrix((np.ones(len(ii)), (ii, jj)), shape=(n, P * Q)), lifted


@dataclass(frozen=True)
class Fit:
    vin: Axis
    vout: Axis
    sign: int                          # sense of dI/dvin on the monotone span: +1 or -1
    coef: np.ndarray                   # [vin.n_rising, vout.n_bumps]; row 0 is constant in vin
    zeros: tuple = ()                  # (vin, vout) points held at I = 0
    monotone: tuple = ()               # (lo, hi): vout span where the sense holds; () = vout's span
    report: dict = field(default_factory=dict)   # residual, table reversals
    restore: float = 0.0               # S: pulls vout back beyond its clamp (see fit_table)
    band: tuple = ()                   # (vin_lo, vin_hi, vout_lo, vout_hi) boxes where the table reverses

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
        """The most negative monotone ordinate, sign*(row . coef), in A (<= 0); reported only."""
        g = self.sign * (_monotone(self.vin, self.vout, self.span, self.band)[0] @ self.coef.ravel())
        return min(0.0, float(np.min(g))) if g.size else 0.0

    def reversal_share(self, refine: int = REFINE) -> tuple[float, tuple]:
        """The worst step of I against the sense along vin as a share of its solve floor, on a grid
        `refine` times finer than the knots and outside the lifted rows, and where it lies (vin, vout)."""
        vi = self.vin.fine(refine)
        vo = self.vout.fine(refine)
        vo = vo[(vo >= self.span[0] - 1e-12) & (vo <= self.span[1] + 1e-12)]
        cur = self.grid(vi, vo)
        di = np.diff(cur, axis=0)
        floor = solve_floor(np.maximum(np.abs(cur[:-1]), np.abs(cur[1:])))
        share = np.where(self.sign * di < 0, np.abs(di) / floor, 0.0)
        # Exempt the lifted rows' supports
        ro = 2 * self.vout.h
        for a, b, c, d in self.band:
            lo_i = min(self.vin.support(i)[0] for i in range(1, self.vin.n_rising) if self.vin.support(i)[1] > a)
            hi_i = max(self.vin.support(i)[1] for i in range(1, self.vin.n_rising) if self.vin.support(i)[0] < b)
            share[((vi[:-1] < hi_i) & (vi[1:] > lo_i))[:, None] & ((vo >= c - ro) & (vo <= d + ro))[None, :]] = 0.0
        k = np.unravel_index(int(np.argmax(share)), share.shape)
        return float(share[k]), (float(vi[k[0]]), float(vo[k[1]]))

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
            "band": [[float(x) for x in box] for box in self.band],
            "report": dict(self.report),
        }


_KEYS = {"kind", "version", "basis", "vin", "vout", "sign", "monotone_vout", "coef", "zeros", "terms",
         "restore_s", "band", "report"}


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

    # Read the axes
    axes = []
    for name in ("vin", "vout"):
        a = d[name]
        if not isinstance(a, dict) or set(a) != {"lo", "hi", "intervals", "shoulder_v", "points"}:
            raise FitError(f"fit: axis {name} must hold lo, hi, intervals, shoulder_v, points")
        if not isinstance(a["points"], list) or not all(_is_num(x) for x in a["points"]):
            raise FitError(f"fit: axis {name} points must be a list of numbers")
        axes.append(Axis(a["lo"], a["hi"], a["intervals"], a["shoulder_v"], tuple(float(x) for x in a["points"])))
    vin, vout = axes

    # Check the fields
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
    band = d["band"]
    if not isinstance(band, list) or not all(isinstance(b, list) and len(b) == 4 and all(_is_num(x) for x in b)
                                             for b in band):
        raise FitError("fit: band must be a list of [vin_lo, vin_hi, vout_lo, vout_hi] boxes")
    fit = Fit(vin, vout, int(d["sign"]), coef, tuple((float(a), float(b)) for a, b in zeros),
              (float(span[0]), float(span[1])), dict(d["report"]), float(d["restore_s"]),
              tuple(tuple(float(x) for x in b) for b in band))

    # Check sense and terms
    share, at = fit.reversal_share()
    if share > 1.0:
        raise FitError(f"fit: not monotone: a step against the sense of {share:.3g} times its solve floor "
                       f"at ({at[0]:.4g}, {at[1]:.4g}) V")
    if d["terms"] != fit.terms:
        raise FitError(f"fit: terms {d['terms']!r} but {fit.terms} non-zero coefficients")
    return fit


def _matrix(x, what: str) -> np.ndarray:
    if not isinstance(x, list) or not x or not all(isinstance(r, list) and all(_is_num(v) for v in r) for r in x):
        raise FitError(f"fit: {what} is not a table of finite numbers")
    if len({len(r) for r in x}) != 1:
        raise FitError(f"fit: {what} has rows of different lengths")
    return np.array(x, dtype=float)


def sense(current) -> tuple[int, int, float]:
    """Sign of dI/dvin over a table [vin, vout], the reversals above the solve floor and the worst (A).
    Raises FitError where the reversed steps sum to more than a quarter of the forward ones."""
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
    """The Vds = 0 rail points, where the conducting device has no drain-source voltage and the other
    is off; an inverting stage (dI/dvin < 0) holds VDD at vin = 0 and 0 at vin = VDD."""
    if sign < 0:
        return [(0.0, vdd), (vdd, 0.0)]
    return [(0.0, 0.0), (vdd, vdd)]


def merge_zeros(points, merge_v: float = MERGE_V) -> list[tuple[float, float]]:
    """The points less repeats, keeping the first given of those on one vin within merge_v in vout."""
    # Drop a zero given twice, which would force the row's slope to ~0 at its equilibrium.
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
    """Knot intervals (vin, vout), a knot at every vin point and vout knots KNOT_TABLE_STEPS table steps
    apart, with the voltages in `align` on knots where that spacing allows it."""
    # Put the rails on knots, since a rail inside an interval drags the sense's bounds past it.
    lo, span = float(vout[0]), float(vout[-1] - vout[0])
    top = max(1, vout.size - 2)
    step = KNOT_TABLE_STEPS * float(np.median(np.diff(vout)))
    target = max(1, min(int(round(span / step)), top))
    inner = [v for v in align if lo < v < vout[-1]]

    def aligned(n: int) -> bool:
        return all(abs((v - lo) * n / span - round((v - lo) * n / span)) < 1e-6 for v in inner)

    ok = [n for n in range(1, top + 1) if aligned(n) and span / n >= 0.5 * step]
    n_out = min(ok, key=lambda n: (abs(span / n - step), n)) if ok and inner else target
    return vin.size - 1, n_out


def fit_table(vin, vout, current, zeros=(), *, vdd: float | None = None,
              monotone_vout: tuple[float, float] | None = None,
              intervals: tuple[int, int] | None = None, shoulder: float = SHOULDER_V,
              cpu_limit_s: float = CPU_LIMIT_S, max_iter: int = MAX_ITER) -> Fit:
    """The fit of I(vin, vout), monotone in vin and exactly 0 at the zeros (best first) and, with vdd,
    at the rail points. Raises FitError where no such fit is found."""
    t0 = time.process_time()
    vin = _axis(vin, "vin")
    vout = _axis(vout, "vout")
    table = np.asarray(current, dtype=float)
    if table.shape != (vin.size, vout.size):
        raise FitError(f"current is {table.shape}, the axes need {(vin.size, vout.size)}")
    if not np.all(np.isfinite(table)):
        raise FitError("current holds non-finite values")

    # Default the monotone span
    if monotone_vout is None:
        monotone_vout = (0.0, float(vdd)) if vdd is not None else (float(vout[0]), float(vout[-1]))
    m_lo, m_hi = (float(v) for v in monotone_vout)
    if not vout[0] <= m_lo < m_hi <= vout[-1]:
        raise FitError(f"monotone span [{m_lo}, {m_hi}] V must lie inside the vout axis")
    inside = (vout >= m_lo) & (vout <= m_hi)
    if not inside.any():
        raise FitError("monotone span holds no table column")
    sign, reversals, worst_reversal = sense(table[:, inside])
    band = reversal_band(vin, vout, table, sign, inside)

    # Collect the zeros
    given = [(float(a), float(b)) for a, b in zeros]
    for a, b in given:
        if not (vin[0] <= a <= vin[-1] and vout[0] <= b <= vout[-1]):
            raise FitError(f"zero point ({a}, {b}) V lies outside the table")
    held = [on_rail(a, b, vin, vout, table, vdd) for a, b in given]
    rails = rail_points(float(vdd), sign) if vdd is not None else []

    # Place the knots
    if intervals is None:
        intervals = default_intervals(vin, vout, (m_lo, m_hi))
    if not _uniform(vout):
        raise FitError("vout axis is not uniform")
    points = () if _uniform(vin) else tuple(float(v) for v in vin)
    if points and int(intervals[0]) != vin.size - 1:
        raise FitError("a non-uniform vin axis takes a knot at every table point")
    axis_in = Axis(float(vin[0]), float(vin[-1]), int(intervals[0]),
                   min(shoulder, 0.25 * float(np.min(np.diff(vin)))) if points else shoulder, points)
    axis_out = Axis(float(vout[0]), float(vout[-1]), int(intervals[1]), shoulder)
    scale = float(np.max(np.abs(table)))
    if scale == 0.0:
        raise FitError("table is all zero")

    def solve_with(points_held):
        merged = merge_zeros(points_held + rails)
        b_coef, info = _qp(axis_in, axis_out, vin, vout, table / scale, merged, sign, (m_lo, m_hi), band,
                           max_iter)
        coef = (_rising_of_bumps(axis_in.n_bumps, axis_out.n_bumps) @ b_coef * scale).reshape(
            axis_in.n_rising, axis_out.n_bumps)

        # Restore vout beyond its clamp, since a flat surface there lets Newton throw the node far out.
        f = Fit(axis_in, axis_out, sign, coef, tuple(merged), (m_lo, m_hi),
                restore=scale / (axis_out.hi - axis_out.lo), band=band)
        return f, info, float(np.max(np.abs(f.grid(vin, vout) - table)))

    def over_budget(what: str) -> None:
        cpu = time.process_time() - t0
        if cpu > cpu_limit_s:
            raise FitError(f"fit took {cpu:.1f} s of CPU {what}, more than its limit of {cpu_limit_s:g} s")

    # Keep costless rail holds
    fit, solve, worst_held = solve_with(held)
    rail_hold = "none near a rail"
    if held != given:
        over_budget("before its second solve (zeros as given)")
        plain, plain_solve, worst_plain = solve_with(given)
        if worst_plain < worst_held:
            rail_hold = f"dropped: {worst_held:.3g} A held against {worst_plain:.3g} A as given"
            fit, solve, held = plain, plain_solve, given
        else:
            rail_hold = f"kept: {worst_held:.3g} A held against {worst_plain:.3g} A as given"
    zeros = list(fit.zeros)
    share, at = fit.reversal_share()
    if share > 1.0:
        raise FitError(f"the solved surface steps against its sense by {share:.3g} times the solve floor "
                       f"at ({at[0]:.4g}, {at[1]:.4g}) V")
    over_budget("in all")
    cpu = time.process_time() - t0

    # Report the residuals
    residual = fit.grid(vin, vout) - table
    in_band = band_mask(vin, vout, band)
    worst = float(np.max(np.abs(residual)))
    at = np.unravel_index(int(np.argmax(np.abs(residual))), residual.shape)
    residual_outside = np.abs(residual[~in_band]) if (~in_band).any() else np.zeros(1)
    report = {
        "max_abs_residual_a": worst,
        "residual_share": worst / scale,
        "worst_at_v": [float(vin[at[0]]), float(vout[at[1]])],
        "rms_residual_a": float(np.sqrt(np.mean(residual ** 2))),
        "max_abs_current_a": scale,
        "max_abs_residual_in_span_a": float(np.max(np.abs(residual[:, inside]))),
        "max_abs_residual_outside_band_a": float(residual_outside.max()),
        "max_abs_residual_in_band_a": float(np.max(np.abs(residual[in_band]))) if in_band.any() else 0.0,
        "table_points": int(table.size),
        "table_reversals": reversals,
        "worst_table_reversal_a": worst_reversal,
        "band_boxes": len(band),
        "band_points": int(in_band.sum()),
        "monotone_rows_lifted": solve["lifted"],
        "zeros": len(zeros),
        "zeros_merged": len(held) + len(rails) - len(zeros),
        "zeros_held_on_rail": sum(1 for g, h in zip(given, held) if g != h),
        "rail_hold": rail_hold,
        "max_abs_current_at_zeros_a": float(np.max(np.abs(fit(*np.array(zeros).T)))) if zeros else 0.0,
        "terms": fit.terms,
        "reversal_share_of_floor": share,
        "sense_margin_a": fit.sense_margin(),
        "solver": solve["status"],
        "solver_iterations": solve["iterations"],
        "fit_cpu_s": cpu,
    }
    return Fit(axis_in, axis_out, sign, fit.coef, tuple(zeros), (m_lo, m_hi), report, fit.restore, band)


def on_rail(a: float, b: float, vin, vout, cur, vdd) -> tuple[float, float]:
    """The zero (a, b), moved onto a rail within RAIL_HOLD_V where the table's current there is within
    the row's solve floor. A zero microvolts inside a knot interval can force the row flat over it."""
    if vdd is None:
        return a, b
    rows = np.flatnonzero(np.abs(vin - a) <= 1e-9)
    if rows.size != 1:
        return a, b
    row = cur[rows[0]]
    floor = ABSTOL_A + RELTOL * float(np.max(np.abs(row)))
    for rail in (0.0, float(vdd)):
        col = np.flatnonzero(np.abs(vout - rail) <= 1e-9)
        if col.size == 1 and b != rail and abs(b - rail) <= RAIL_HOLD_V and abs(row[col[0]]) <= floor:
            return a, rail
    return a, b


def reversal_band(vin, vout, cur, sign: int, inside) -> tuple:
    """Boxes (vin_lo, vin_hi, vout_lo, vout_hi) around each step along vin where the table runs
    against its sense above the solve floor, within the monotone span."""
    di = np.diff(cur, axis=0)
    floor = solve_floor(np.maximum(np.abs(cur[:-1]), np.abs(cur[1:])))
    rev = (sign * di < 0) & (np.abs(di) > floor) & inside[None, :]
    half = np.concatenate([[vout[1] - vout[0]], np.diff(vout)]) * 0.5
    boxes = []
    for i, j in zip(*np.nonzero(rev)):
        boxes.append((float(vin[i]), float(vin[i + 1]), float(vout[j] - half[j]),
                      float(vout[j] + half[min(j + 1, vout.size - 1)])))
    return tuple(boxes)


def band_mask(vin, vout, band) -> np.ndarray:
    """Table points that lie in a band box."""
    mask = np.zeros((len(vin), len(vout)), dtype=bool)
    for a, b, c, d in band:
        mask |= ((vin >= a) & (vin <= b))[:, None] & ((vout >= c) & (vout <= d))[None, :]
    return mask


def _rising_of_bumps(p: int, q: int) -> sp.csr_matrix:
    """vec(c) from vec(b): the step coefficients of a surface given on B-splines along vin
    (c_0 = b_0, c_i = b_i - b_{i-1})."""
    d = sp.diags([np.ones(p), -np.ones(p - 1)], [0, -1], format="csr")
    return sp.kron(d, sp.identity(q), format="csr")


def _local(m: np.ndarray) -> sp.csr_matrix:
    """A basis matrix with the rounding of S_j - S_{j+1} (about 1e-14 where both are 1) dropped."""
    m = np.where(np.abs(m) < BASIS_FLOOR, 0.0, m)
    return sp.csr_matrix(m)


def null_basis(E: sp.csr_matrix) -> sp.csr_matrix:
    """A sparse N with E N = 0 and c = N z, each equality row solved for one pivot coefficient. Raises
    FitError where no coefficient is left free."""
    E = sp.csr_matrix(E)
    m, n = E.shape
    rows = [dict(zip(E.indices[E.indptr[r]:E.indptr[r + 1]].tolist(), E.data[E.indptr[r]:E.indptr[r + 1]].tolist()))
            for r in range(m)]
    uses: dict[int, int] = {}
    for row in rows:
        for k in row:
            uses[k] = uses.get(k, 0) + 1
    expr: dict[int, dict[int, float]] = {}
    for row in rows:
        for k in row:
            uses[k] -= 1

        # Substitute earlier pivots
        merged: dict[int, float] = {}
        for k, v in row.items():
            if k in expr:
                for f, w in expr[k].items():
                    merged[f] = merged.get(f, 0.0) + v * w
            else:
                merged[k] = merged.get(k, 0.0) + v
        big = max((abs(v) for v in merged.values()), default=0.0)
        merged = {k: v for k, v in merged.items() if abs(v) > PIVOT_DROP * big}
        if not merged:
            continue              # a zero implied by those before it

        # Pick the least-used pivot
        candidates = [k for k, v in merged.items() if abs(v) >= 0.1 * big]
        p = min(candidates, key=lambda k: (uses.get(k, 0), -abs(merged[k]), k))

        # Solve for the pivot
        a = merged.pop(p)
        e = {k: -v / a for k, v in merged.items()}
        for q in expr.values():
            if p in q:
                w = q.pop(p)
                for k, v in e.items():
                    q[k] = q.get(k, 0.0) + w * v
        expr[p] = e
    free = [k for k in range(n) if k not in expr]
    if not free:
        raise FitError("the zero points leave no freedom: every coefficient is fixed")
    col = {k: i for i, k in enumerate(free)}
    ii, jj, vv = list(free), [col[k] for k in free], [1.0] * len(free)
    for p, e in expr.items():
        for k, v in e.items():
            ii.append(p)
            jj.append(col[k])
            vv.append(v)
    return sp.csr_matrix((vv, (ii, jj)), shape=(n, len(free)))


def _qp(ax_in: Axis, ax_out: Axis, vin, vout, cur, zeros, sign, span, band, max_iter: int):
    """The B-spline coefficients of min |A b - y|^2 + the vin penalty, with the zeros held exactly
    (b = N z) and the surface monotone in vin, as a sparse QP for Clarabel."""
    p, q = ax_in.n_bumps, ax_out.n_bumps

    # Check the rank
    mid = 0.5 * (vin[1:] + vin[:-1])
    held_in = np.vstack([ax_in.bumps(vin), np.diff(ax_in.bumps(mid), 3, axis=0)])   # penalty rows included
    for axis, m, what in ((ax_in, held_in, "vin"), (ax_out, ax_out.bumps(vout), "vout")):
        if np.linalg.matrix_rank(m) < axis.n_bumps:
            raise FitError(f"{what} axis: too few table points for its {axis.intervals} knot intervals "
                           "(rank deficient)")

    # Build the least-squares terms
    b_in = _local(ax_in.bumps(vin))
    pen = _local(math.sqrt(PENALTY) * np.diff(ax_in.bumps(0.5 * (vin[1:] + vin[:-1])), 3, axis=0))
    b_out = _local(ax_out.bumps(vout))
    h = sp.kron((b_in.T @ b_in + pen.T @ pen).tocsr(), (b_out.T @ b_out).tocsr(), format="csc")
    lin = -(b_in.T @ sp.csr_matrix(cur) @ b_out).toarray().ravel()

    # Substitute the zeros out
    if zeros:
        za, zb = np.array(zeros).T
        rows_in, rows_out = _local(ax_in.bumps(za)).toarray(), _local(ax_out.bumps(zb)).toarray()
        E = sp.csr_matrix(np.einsum("ki,kj->kij", rows_in, rows_out).reshape(len(zeros), p * q))
        N = null_basis(E)
    else:
        N = sp.identity(p * q, format="csr")
    hz = (N.T @ h @ N).tocsc()
    lz = N.T @ lin

    # Keep every monotone row nonnegative
    G, lifted = _monotone(ax_in, ax_out, span, band)
    Gz = ((sign * G) @ _rising_of_bumps(p, q) @ N).tocsr()
    keep = np.asarray(abs(Gz).sum(axis=1)).ravel() > PIVOT_DROP
    Gz = Gz[keep]

    # Solve in Clarabel
    settings = clarabel.DefaultSettings()
    settings.verbose = False
    settings.max_iter = max_iter
    # Run one thread, since Clarabel's default doubled dfxtp_1's fit CPU for 10 % less wall time.
    settings.max_threads = 1
    settings.tol_feas = SOLVER_TOL
    settings.tol_gap_abs = SOLVER_TOL
    settings.tol_gap_rel = SOLVER_TOL
    solver = clarabel.DefaultSolver(sp.triu(hz, format="csc"), lz, (-Gz).tocsc(), np.zeros(Gz.shape[0]),
                                    [clarabel.NonnegativeConeT(Gz.shape[0])], settings)
    sol = solver.solve()
    status = str(sol.status)
    if status != "Solved":
        raise FitError(f"the QP solver stopped with status {status} after {sol.iterations} iterations")
    return N @ np.asarray(sol.x), {"status": status, "iterations": int(sol.iterations), "lifted": lifted}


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
    """The surface as B-sources named from prefix, each node defined before it is read and referred to
    ref, ending in the current from ref into target; zero coefficients are left out."""
    def v(node: str) -> str:
        return f"v({node},{ref})"

    # Write a node a step, since ngspice reloads each B-source's derivative every Newton iteration.
    # Each node must be right for any value of its inputs, because a Newton step moves them linearly.

    # Clamp and warp the inputs
    out: list[Source] = []
    g = {}
    for axis, node, tag in ((fit.vin, vin, "i"), (fit.vout, vout, "o")):
        d = axis.shoulder
        a, b = axis.lo - d, axis.hi + d
        lo_node, g_node = f"{prefix}{tag}l", f"{prefix}{tag}g"
        out.append(Source(lo_node, lo_node, ref, "V", f"{num(a)}+{_smax_text(f'{v(node)}{_minus(a)}', d)}"))
        out.append(Source(g_node, g_node, ref, "V", f"{num(b)}-{_smax_text(f'{num(b)}-{v(lo_node)}', d)}"))
        g[tag] = g_node
        if axis.points:
            w_node = f"{prefix}{tag}w"
            parts = [f"({v(g_node)}{_minus(axis.lo)})*{num(1.0 / (axis.points[1] - axis.points[0]))}"]
            for knot, change, smooth in axis.warp_terms():
                parts.append(f"{num(change)}*{_smax_text(f'{v(g_node)}{_minus(knot)}', smooth)}")
            out.append(Source(w_node, w_node, ref, "V", "+".join(parts)))
            g[tag] = w_node

    # Write the smoothsteps
    rows = [i for i in range(1, fit.vin.n_rising) if np.any(fit.coef[i] != 0)]
    columns = [j for j in range(fit.vout.n_bumps) if np.any(fit.coef[:, j] != 0)]
    s_in = {i: f"{prefix}a{i}" for i in rows}
    s_out = {k: f"{prefix}b{k}" for k in sorted({k for j in columns for k in (j, j + 1)})}
    for axis, tag, nodes in ((fit.vin, "i", s_in), (fit.vout, "o", s_out)):
        for k, node in nodes.items():
            out.append(Source(node, node, ref, "V", _step_text(v(g[tag]), axis.knot(k), axis.inv_h)))

    # Hold each column P_j in uA as V, which puts ngspice's vntol of 1 uV at 1 pA, its abstol.
    terms = []
    for j in columns:
        parts = [num(fit.coef[0, j] * P_SCALE)] if fit.coef[0, j] != 0 else []
        for i in rows:
            c = float(fit.coef[i, j] * P_SCALE)
            if c != 0:
                lead = ("" if c > 0 else "-") if not parts else ("+" if c > 0 else "-")
                parts.append(f"{lead}{num(abs(c))}*{v(s_in[i])}")
        node = f"{prefix}p{j}"
        out.append(Source(node, node, ref, "V", " ".join(parts)))
        terms.append(f"({v(s_out[j])}-{v(s_out[j + 1])})*{v(node)}")

    # Sum the columns
    expr = f"({' + '.join(terms)})*{num(1 / P_SCALE)}" if terms else "0"
    if fit.restore:
        expr += f" - {num(fit.restore)}*({v(vout)}-{v(g['o'])})"
    out.append(Source(f"{prefix}cur", ref, target, "I", expr))
    return out
