"""CSM surface invariants"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .fit import ABSTOL_A, KNOT_TABLE_STEPS, RELTOL, Fit, closed_form

REFINE = 8                   # fine grid: the table's step / REFINE
ZERO_LIMIT_V = 1e-3          # zero contour to the DC transfer point
BISECT_STEPS = 60
MODEL_REFINE = 4             # a written model is judged on a grid four times finer than its tables


class ExprError(ValueError):
    pass


class InvariantError(AssertionError):
    pass


# Parse closed_form's text only
_TOKEN = re.compile(
    r"\s*(?:(?P<num>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)|(?P<name>[A-Za-z_][A-Za-z0-9_#.:]*)|(?P<op>[-+*/(),]))")


def _tokens(text: str) -> list[tuple[str, str]]:
    out, pos, text = [], 0, text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise ExprError(f"cannot read {text[pos:pos + 20]!r} at {pos}")
        kind = m.lastgroup
        out.append((kind, m.group(kind)))
        pos = m.end()
    return out


class Expr:
    """A parsed expression: call it with {node: voltage array} to get its value."""

    def __init__(self, text: str):
        self.text = text
        self._t = _tokens(text)
        self._i = 0
        self.nodes: set[str] = set()
        self._f = self._sum()
        if self._i != len(self._t):
            raise ExprError(f"trailing {self._t[self._i][1]!r} in {text[:60]!r}")

    def __call__(self, volts: dict):
        return self._f(volts)

    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else (None, None)

    def _take(self, want: str | None = None):
        kind, val = self._peek()
        if kind is None or (want is not None and val != want):
            raise ExprError(f"expected {want or 'more'} in {self.text[:60]!r}")
        self._i += 1
        return kind, val

    def _sum(self):
        f = self._product()
        while self._peek()[1] in ("+", "-"):
            op = self._take()[1]
            g = self._product()
            f = (lambda a, b: lambda e: a(e) + b(e))(f, g) if op == "+" else (lambda a, b: lambda e: a(e) - b(e))(f, g)
        return f

    def _product(self):
        f = self._unary()
        while self._peek()[1] in ("*", "/"):
            op = self._take()[1]
            g = self._unary()
            f = (lambda a, b: lambda e: a(e) * b(e))(f, g) if op == "*" else (lambda a, b: lambda e: a(e) / b(e))(f, g)
        return f

    def _unary(self):
        if self._peek()[1] == "-":
            self._take()
            f = self._unary()
            return lambda e: -f(e)
        if self._peek()[1] == "+":
            self._take()
            return self._unary()
        return self._atom()

    def _atom(self):
        kind, val = self._take()
        if kind == "num":
            x = float(val)
            return lambda e: x
        if val == "(":
            f = self._sum()
            self._take(")")
            return f
        if kind == "name" and val.lower() in ("abs", "uramp"):
            self._take("(")
            f = self._sum()
            self._take(")")
            if val.lower() == "abs":
                return lambda e: np.abs(f(e))
            return lambda e: (lambda y: np.where(y > 0, y, 0.0))(f(e))
        if kind == "name" and val.lower() == "v":
            self._take("(")
            a = self._take()
            if a[0] != "name":
                raise ExprError(f"v() of {a[1]!r}")
            b = None
            if self._peek()[1] == ",":
                self._take()
                b = self._take()
                if b[0] != "name":
                    raise ExprError(f"v(, {b[1]!r})")
            self._take(")")
            na = a[1].lower()
            nb = b[1].lower() if b else None
            self.nodes.update({na} | ({nb} if nb else set()))
            if nb is None:
                return lambda e: e[na]
            return lambda e: e[na] - e[nb]
        raise ExprError(f"{val!r} is not read by this evaluator (numbers, v(), + - * /, abs, uramp only)")


@dataclass(frozen=True)
class BSource:
    name: str
    plus: str
    minus: str
    kind: str                  # V or I
    expr: Expr


_B_LINE = re.compile(r"^\s*(B\S*)\s+(\S+)\s+(\S+)\s+([VI])\s*=\s*(.*)$", re.I | re.S)


def b_sources(netlist: str, prefix: str = "") -> list[BSource]:
    """Every B element of a netlist text whose name starts with `prefix` (any case), continuation
    lines joined as ngspice joins them."""
    lines: list[str] = []
    for raw in netlist.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ExprError("continuation line before any element")
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    out = []
    for ln in lines:
        if not ln.lstrip()[:1] in ("B", "b") or not ln.lstrip().lower().startswith(prefix.lower()):
            continue
        m = _B_LINE.match(ln)
        if not m:
            raise ExprError(f"B element not read: {ln[:80]!r}")
        out.append(BSource(m.group(1), m.group(2).lower(), m.group(3).lower(), m.group(4).upper(), Expr(m.group(5))))
    return out


class Surface:
    """I(vin, vout) (A) into `target` from B-sources, the V sources filling their nodes in order and
    the I sources that touch target adding up; ref is 0."""

    def __init__(self, sources: list[BSource], vin: str, vout: str, ref: str, target: str):
        self.vin, self.vout, self.ref, self.target = vin.lower(), vout.lower(), ref.lower(), target.lower()
        self.currents = [s for s in sources if s.kind == "I" and self.target in (s.plus, s.minus)]
        if not self.currents:
            raise ExprError(f"no current source into {target}")
        for s in self.currents:
            if {s.plus, s.minus} != {self.ref, self.target}:
                raise ExprError(f"{s.name} must lie between {ref} and {target}")

        # Take the needed V sources
        given = {self.vin, self.vout, self.ref}
        by_node = {s.plus: s for s in sources if s.kind == "V"}
        need, todo = set(), set().union(*(s.expr.nodes for s in self.currents)) - given
        while todo:
            n = todo.pop()
            if n not in by_node:
                raise ExprError(f"node {n} is read but neither driven nor defined by a V source")
            need.add(n)
            todo |= by_node[n].expr.nodes - given - need

        # Order them as written
        known = set(given)
        self.steps: list[BSource] = []
        for s in sources:
            if s.kind == "V" and s.plus in need:
                missing = s.expr.nodes - known
                if missing:
                    raise ExprError(f"{s.name} reads {sorted(missing)} before they are defined")
                if s.minus != self.ref:
                    raise ExprError(f"{s.name}: auxiliary sources must be referred to {ref}")
                self.steps.append(s)
                known.add(s.plus)

    def __call__(self, vin, vout) -> np.ndarray:
        vin, vout = np.broadcast_arrays(np.asarray(vin, dtype=float), np.asarray(vout, dtype=float))
        volts = {self.vin: vin, self.vout: vout, self.ref: np.zeros_like(vin)}
        for s in self.steps:
            volts[s.plus] = volts[self.ref] + s.expr(volts) * np.ones_like(vin)
        total = np.zeros_like(vin)
        for s in self.currents:
            value = s.expr(volts) * np.ones_like(vin)
            total = total + (value if s.minus == self.target else -value)
        return total


def surface_of_fit(fit: Fit) -> Surface:
    """The fit's closed form, written as B-source text and read back by the evaluator."""
    text = "\n".join(f"B{s.name} {s.plus} {s.minus} {s.kind}={s.expr}"
                     for s in closed_form(fit, "vin", "vout", "ref", "out", "f_"))
    return Surface(b_sources(text), "vin", "vout", "ref", "out")


@dataclass(frozen=True)
class Check:
    name: str
    worst: float
    limit: float
    unit: str
    where: tuple               # (vin, vout) V of the worst, () if none
    detail: str = ""

    @property
    def ok(self) -> bool:
        return math.isfinite(self.worst) and self.worst <= self.limit

    def line(self) -> str:
        return f"{self.name} = {self.worst:.6g}"


def require(*checks: Check) -> None:
    bad = [c for c in checks if not c.ok]
    if bad:
        raise InvariantError("; ".join(
            f"{c.name} {c.worst:.4g} {c.unit} past {c.limit:g} at {tuple(round(v, 6) for v in c.where)} {c.detail}"
            for c in bad))


def fine_axis(axis, refine: int = REFINE) -> np.ndarray:
    """Every step of a table axis cut into `refine`."""
    a = np.asarray(axis, dtype=float)
    if a.ndim != 1 or a.size < 2 or refine < 1:
        raise ValueError("an axis of at least 2 points and refine >= 1")
    parts = [np.linspace(a[k], a[k + 1], refine + 1)[:-1] for k in range(a.size - 1)]
    return np.concatenate(parts + [a[-1:]])


def _floor(i):
    return ABSTOL_A + RELTOL * np.abs(i)


def monotonic(surface, vin_axis, vout_axis, sign: int, span: tuple[float, float] | None = None,
              refine: int = REFINE, vin_span: tuple[float, float] | None = None, bands=()) -> Check:
    """No step of I against `sign` along vin above its solve floor, on vout within span and vin within
    vin_span, outside the (vin_lo, vin_hi, vout_lo, vout_hi) boxes of `bands`."""
    if sign not in (1, -1):
        raise ValueError("sign: +1 or -1")
    vi = fine_axis(vin_axis, refine)
    vo = fine_axis(vout_axis, refine)
    if span is not None:
        vo = vo[(vo >= span[0] - 1e-12) & (vo <= span[1] + 1e-12)]
    if vin_span is not None:
        vi = vi[(vi >= vin_span[0] - 1e-12) & (vi <= vin_span[1] + 1e-12)]
    VI, VO = np.meshgrid(vi, vo, indexing="ij")
    cur = surface(VI, VO)
    di = np.diff(cur, axis=0)
    floor = _floor(np.maximum(np.abs(cur[:-1]), np.abs(cur[1:])))
    share = np.where(sign * di < 0, np.abs(di) / floor, 0.0)

    # Leave out the steps that touch a recorded band
    for lo, hi, out_lo, out_hi in bands:
        inside = (VI[1:] >= lo) & (VI[:-1] <= hi) & (VO[1:] >= out_lo) & (VO[1:] <= out_hi)
        share = np.where(inside, 0.0, share)
    k = np.unravel_index(int(np.argmax(share)), share.shape)
    worst = float(share[k])
    return Check("monotonic", worst, 1.0, "of the solve floor",
                 (float(vi[k[0]]), float(vo[k[1]])) if worst > 0 else (),
                 f"(step {float(di[k]):.3g} A, {vi.size}x{vo.size} points)")


def zero_contour(surface, points, vin_axis, limit_v: float = ZERO_LIMIT_V, refine: int = REFINE) -> Check:
    """Input-referred offset of the zero of I along vin from each DC transfer point (vin, vout)."""
    pts = np.array([(float(a), float(b)) for a, b in points]).reshape(-1, 2)
    if pts.shape[0] == 0:
        raise ValueError("no transfer points to check")
    vi = fine_axis(vin_axis, refine)

    # Lay one row a point
    grid = np.sort(np.concatenate([np.broadcast_to(vi, (len(pts), vi.size)), pts[:, :1]], axis=1), axis=1)
    vo = np.broadcast_to(pts[:, 1:2], grid.shape)
    current = surface(grid, vo)

    # Count sub-floor points as zeros
    distance = np.abs(grid - pts[:, :1])
    best = np.where(np.abs(current) <= _floor(current), distance, np.inf).min(axis=1)

    # Bisect the promising sign changes
    r, k = np.nonzero(np.sign(current[:, :-1]) * np.sign(current[:, 1:]) < 0)
    a, b, fa = grid[r, k], grid[r, k + 1], current[r, k]
    near = np.where((a <= pts[r, 0]) & (pts[r, 0] <= b), 0.0,
                    np.minimum(np.abs(a - pts[r, 0]), np.abs(b - pts[r, 0])))
    keep = near < best[r]
    r, a, b, fa = r[keep], a[keep], b[keep], fa[keep]
    for _ in range(BISECT_STEPS if r.size else 0):
        m = 0.5 * (a + b)
        fm = surface(m, pts[r, 1])
        left = np.sign(fm) == np.sign(fa)
        a, fa = np.where(left, m, a), np.where(left, fm, fa)
        b = np.where(left, b, m)
    if r.size:
        np.minimum.at(best, r, np.abs(0.5 * (a + b) - pts[r, 0]))
    k = int(np.argmax(best))
    return Check("zero_contour", float(best[k]), limit_v, "V", tuple(float(v) for v in pts[k]),
                 f"({len(pts)} points; inf: no zero along vin)")


def equilibrium(surface, points, ref_current=None) -> Check:
    """|I| at each equilibrium against abstol + reltol*|I_ref|; I_ref (A, one a point) is the current
    through the node's drivers where the caller has it (the instance's supply current), else |I|."""
    pts = np.array([(float(a), float(b)) for a, b in points])
    if pts.size == 0:
        raise ValueError("no equilibria to check")
    pts = pts.reshape(-1, 2)
    cur = np.abs(surface(pts[:, 0], pts[:, 1]))
    ref = cur if ref_current is None else np.abs(np.asarray(ref_current, dtype=float))
    share = cur / _floor(ref)
    k = int(np.argmax(share))
    return Check("equilibrium", float(share[k]), 1.0, "of the solve floor", tuple(pts[k]),
                 f"(|I| {cur[k]:.3g} A, {len(pts)} points)")


def check_fit(fit: Fit, vin_axis, vout_axis, transfer, equilibria=None, surface=None) -> list[Check]:
    """The three checks of a fit on its closed form: transfer points for the zero contour,
    equilibria (default: the transfer points) for the current."""
    surface = surface if surface is not None else surface_of_fit(fit)
    eq = transfer if equilibria is None else equilibria
    return [monotonic(surface, vin_axis, vout_axis, fit.sign, fit.span),
            zero_contour(surface, transfer, vin_axis),
            equilibrium(surface, eq)]


def latch_equilibria(surface, points, vout_axis, refine: int = REFINE) -> Check:
    """Every zero that a row of the table holds along vout is also a zero of the surface there: the
    count of missing ones, over the rows that hold three or more (a latch holding its node)."""
    rows: dict[float, list[float]] = {}
    for a, b in points:
        rows.setdefault(float(a), []).append(float(b))
    latch = {v: sorted(z) for v, z in rows.items() if len(z) >= 3}
    if not latch:
        raise ValueError("no row holds three zeros: no latch to check")
    vo = fine_axis(vout_axis, refine)
    worst, where = 0, ()
    for v, zeros in sorted(latch.items()):
        current = surface(np.full_like(vo, v), vo)
        crossings = vo[:-1][np.sign(current[:-1]) * np.sign(current[1:]) < 0]
        flat = vo[np.abs(current) <= _floor(current)]
        found = np.concatenate([crossings, flat])
        step = float(np.max(np.diff(vo)))
        missing = sum(1 for z in zeros if found.size == 0 or np.min(np.abs(found - z)) > step)
        if missing > worst:
            worst, where = missing, (v, zeros[0])
    return Check("latch_equilibria", float(worst), 0.0, "missing", where, f"({len(latch)} rows)")


def table_axes(fit: Fit) -> tuple[np.ndarray, np.ndarray]:
    """The table axes a fit was made on: a knot at every vin point, KNOT_TABLE_STEPS points a vout knot."""
    return fit.vin.fine(1), fit.vout.fine(KNOT_TABLE_STEPS)


def written_surfaces(json_path) -> list[tuple[str, str, Fit, Surface, float]]:
    """(edge, table, fit, surface, vdd) of each edge's F1 and F2 as written in the <cell>.csm.sp
    beside the CSM file."""
    from . import playback

    json_path = Path(json_path)
    model = playback.load_model(json_path)
    sp = json_path.with_name(json_path.name.removesuffix(".csm.json") + ".csm.sp")
    try:
        text = sp.read_text(encoding="utf-8")
    except (FileNotFoundError, UnicodeDecodeError) as exc:
        raise playback.CsmError(f"{sp}: playback subcircuit missing or unreadable ({exc})") from None
    out = []
    for edge in playback.EDGES:
        if edge not in model.edges:
            continue
        block = _subckt_block(text, playback.subckt_name(model, edge), sp)
        m = model.edges[edge]
        f1_in = "dly_o" if m.tau_s > 0 else model.clock
        for tag, fit, vin, vout in (("f1", m.f1, f1_in, playback.X_NODE),
                                    ("f2", m.f2, playback.X_NODE, model.output)):
            surface = Surface(b_sources(block, f"b{tag}_"), vin, vout, model.ground, vout)
            out.append((edge, tag, fit, surface, float(model.vdd)))
    if not out:
        raise playback.CsmError(f"{json_path}: no edge to judge")
    return out


def model_checks(json_path, transfer: dict | None = None) -> list[dict]:
    """The checks of each written F1 and F2 between the rails, on a grid MODEL_REFINE times finer than
    the tables: one row a table and check. The zero contour is taken against transfer[(edge, table)]
    where given (every table must then have its points), else against the fit's own zeros."""
    rows = []
    for edge, tag, fit, surface, vdd in written_surfaces(json_path):
        rails = (0.0, vdd)
        vin_axis, vout_axis = table_axes(fit)
        inside = [b for b in fit.band if b[0] < rails[1] and b[1] > rails[0] and b[2] < rails[1] and b[3] > rails[0]]
        if transfer is None:
            contour = zero_contour(surface, fit.zeros, vin_axis, refine=MODEL_REFINE)
        elif (edge, tag) not in transfer or not transfer[(edge, tag)]:
            raise ValueError(f"{edge} {tag}: no DC transfer point to judge the zero contour on")
        else:
            contour = zero_contour(surface, transfer[(edge, tag)], vin_axis, refine=MODEL_REFINE)
        checks = [monotonic(surface, vin_axis, vout_axis, fit.sign, rails, MODEL_REFINE, rails, fit.band),
                  contour, equilibrium(surface, fit.zeros)]
        try:
            checks.append(latch_equilibria(surface, fit.zeros, vout_axis, MODEL_REFINE))
        except ValueError:
            pass
        rows += [{"edge": edge, "table": tag, "check": c, "bands_between_rails": inside} for c in checks]
    return rows


def _subckt_block(text: str, name: str, path: Path) -> str:
    lines = text.splitlines()
    start = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ExprError(f"{path}: .subckt {name} found {len(start)} times")
    for k in range(start[0] + 1, len(lines)):
        if lines[k].split()[:1] == [".ends"]:
            return "\n".join(lines[start[0] + 1:k])
    raise ExprError(f"{path}: .subckt {name} has no .ends")


FIGURES = {"monotonic": "csm_monotone", "zero_contour": "csm_zero_contour_mv", "equilibrium": "csm_equilibrium",
           "latch_equilibria": "csm_latch_missing"}


def figures(rows: list[dict]) -> dict[str, float]:
    """The worst of each check by its figure name, the zero contour in mV."""
    out = {}
    for check, figure in FIGURES.items():
        mine = [r["check"].worst for r in rows if r["check"].name == check]
        if mine:
            out[figure] = max(mine) * (1e3 if check == "zero_contour" else 1.0)
    return out


def report(rows: list[dict]) -> str:
    """The worst of each check as `name = number` (the zero contour in mV), then a line a table."""
    worst = figures(rows)
    lines = [f"{figure} = {worst[figure]:.6g}" if figure in worst else f"* {check}: no table to judge"
             for check, figure in FIGURES.items()]
    for r in rows:
        c = r["check"]
        where = ", ".join(f"{v:.4f}" for v in c.where)
        lines.append(f"* {r['edge']} {r['table']} {c.name}: {c.worst:.4g} {c.unit} (limit {c.limit:g})"
                     f"{' at (' + where + ') V' if where else ''} {c.detail}")
    for r in rows:
        for b in r["bands_between_rails"] if r["check"].name == "monotonic" else ():
            lines.append(f"* exception: {r['edge']} {r['table']} band vin {b[0]:.4f}..{b[1]:.4f} V, "
                         f"vout {b[2]:.4f}..{b[3]:.4f} V, where the cell's own table reverses")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m escarp.csm.invariants",
                                 description="Judge a written CSM's F1 and F2 on their B-source text")
    ap.add_argument("model", type=Path, help="<cell>.csm.json, with its .csm.sp beside it")
    args = ap.parse_args(argv)
    from .playback import CsmError
    try:
        rows = model_checks(args.model)
    except (CsmError, ExprError, ValueError) as exc:
        print(f"csm invariants: {exc}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

