"""Constraint tables between grid points"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..cells import CellError
from ..jobs import Outcome, run_all
from ..measure import MeasureError
from ..table import Table
from . import constraints
from .constraints import CSetup, Point, Search

# Search steps of centres and added points
FIRST_CENTRE_HALF_S = 50e-12      # first centre of a row, seeded from the table alone
FIRST_CENTRE_STEPS = 10
CENTRE_HALF_S = 5e-12             # later centres, seeded from the one searched before
CENTRE_STEPS = 7
ADDED_HALF_S = 3e-12              # added grid points, seeded from the centres beside them
ADDED_STEPS = 6
CONFIRM_MARGIN_S = 0.1e-12        # centres seeded from a build's own bracket there
CONFIRM_STEPS = 4

# Narrow every bracket wider than this, because a coarse value reads as a bend between points
RESOLUTION_S = 0.5e-12

# Refine below 0.9 of the bound, so that signoff's run of the same centres, whose header differs,
# keeps a margin.
REFINE_SHARE = 0.9
REFINE_ROUNDS = 5


def centres(axis: list[float]) -> list[float]:
    """Return the geometric centre of every interval of a log-spaced axis."""
    return [math.sqrt(a * b) for a, b in zip(axis, axis[1:])]


def interp_1d(index: list[float], values: list[float], x: float) -> float:
    """Return the linear interpolation of a one-axis table, extrapolated from the edge interval."""
    idx = np.array(index, dtype=float)
    if idx.size < 2 or (np.diff(idx) <= 0).any() or len(values) != idx.size:
        raise ValueError(f"one-axis table: index {index}, {len(values)} values")
    i = min(max(int(np.searchsorted(idx, x, side="right")) - 1, 0), idx.size - 2)
    s = (x - idx[i]) / (idx[i + 1] - idx[i])
    return float((1 - s) * values[i] + s * values[i + 1])


@dataclass
class Grid:
    """One written table and the searches behind it: a setup or hold table, or a pulse's data levels"""
    key: tuple                          # (pin, related_pin, timing_type, edge) or ("mpw", pin, edge)
    searches: list[Search]
    related: list[float]                # index_1 (s)
    constrained: list[float] | None     # index_2 (s), None for a pulse width
    points: list[dict] = field(default_factory=list)     # per search, (related, constrained) -> result
    centres: list[dict] = field(default_factory=list)    # per search, the same at the centres

    def __post_init__(self) -> None:
        self.points = self.points or [{} for _ in self.searches]
        self.centres = self.centres or [{} for _ in self.searches]

    @property
    def pulse(self) -> bool:
        return self.constrained is None

    @property
    def label(self) -> str:
        s = self.searches[0]
        if self.pulse:
            return f"{s.pin} min_pulse_width {'high' if s.edge == 'rise' else 'low'}"
        return s.label

    def grid_keys(self) -> list[tuple[float, float]]:
        if self.pulse:
            return [(r, r) for r in self.related]
        return [(r, c) for r in self.related for c in self.constrained]

    def centre_keys(self) -> list[tuple[float, float]]:
        if self.pulse:
            return [(r, r) for r in centres(self.related)]
        return [(r, c) for r in centres(self.related) for c in centres(self.constrained)]

    def values(self, k: int) -> Table | list[float]:
        """Return search k's own values on the grid."""
        try:
            if self.pulse:
                return [self.points[k][key]["value"] for key in self.grid_keys()]
            return constraints.table(self.points[k], self.related, self.constrained)
        except KeyError as exc:
            raise MeasureError(f"{self.label}: no result at {exc}") from None

    def written(self) -> Table | list[float]:
        """Return the table as written, the largest over a pulse's data levels."""
        if self.pulse:
            return constraints.pulse_width(self.points, self.related)[1]
        return self.values(0)

    def lookup(self, table, related: float, constrained: float) -> float:
        if self.pulse:
            return interp_1d(self.related, table, related)
        return table.lookup(related, constrained)


def bracket(results: list[dict]) -> tuple[float, float]:
    """Return (low, high) of the written value at one point: the largest over a pulse's data levels,
    each search's true value lying above its highest failing offset and at or below its value."""
    return max(m["value"] - m["resolution"] for m in results), max(m["value"] for m in results)


def centre_errors(grid: Grid, pct: float, ps: float) -> list[dict]:
    """Return the table's interpolation at every centre against the searches there; the error is the
    worse of the bracket's two ends."""
    table = grid.written()
    rows = []
    for key in grid.centre_keys():
        try:
            results = [grid.centres[k][key] for k in range(len(grid.searches))]
        except KeyError:
            raise MeasureError(f"{grid.label}: no centre result at {key[0] * 1e12:.4g} ps, "
                               f"{key[1] * 1e12:.4g} ps") from None
        low, high = bracket(results)
        interp = grid.lookup(table, *key)
        worst = max(abs(interp - high), abs(interp - low))
        rows.append({"table": grid.label, "related": key[0], "constrained": None if grid.pulse else key[1],
                     "interp": interp, "value": high, "low": low, "err": interp - high, "worst": worst,
                     "share": worst / max(abs(high) * pct / 100.0, ps * 1e-12)})
    return rows


def worst(rows: list[dict]) -> dict:
    """Return the row of the largest share; raise on none."""
    if not rows:
        raise MeasureError("no centre to judge")
    return max(rows, key=lambda r: r["share"])


def _chained(keys: list[tuple[float, float]], interp, prefix: str, first_half: float, first_steps: int,
             half: float, steps: int) -> list[Point]:
    """Return points row by row, each seeded from the one before plus the table's change between them."""
    out: list[Point] = []
    for n, key in enumerate(keys):
        if n == 0:
            seed, h, count = f"{interp(key):.6e}", first_half, first_steps
        else:
            # Seed from the point above at a row's start, else from the left
            same_column = [p for p in out if p.constrained == key[1]]
            before = same_column[-1] if key[0] != out[-1].related and same_column else out[-1]
            delta = interp(key) - interp((before.related, before.constrained))
            seed = f"{before.seed_out} {'+' if delta >= 0 else '-'} {abs(delta):.6e}"
            h, count = half, steps
        out.append(Point(f"{prefix}{n}", key[0], key[1], seed, h, count, f"{prefix}v{n}"))
    return out


def centre_points(grid: Grid, k: int, keys: list[tuple[float, float]]) -> list[Point]:
    """Return the search points of centres for search k, seeded from its own table."""
    table = grid.values(k)
    return _chained(sorted(keys), lambda key: grid.lookup(table, *key), "c", FIRST_CENTRE_HALF_S,
                    FIRST_CENTRE_STEPS, CENTRE_HALF_S, CENTRE_STEPS)


def confirm_points(keys: list[tuple[float, float]], seeds: dict[tuple[float, float], tuple[float, float]]) -> list[Point]:
    """Return the search points of centres seeded from the (value, resolution) of a search already
    run there: the bracket is that search's own, widened by CONFIRM_MARGIN_S each side."""
    out = []
    for n, key in enumerate(sorted(keys)):
        value, resolution = seeds[key]
        out.append(Point(f"c{n}", key[0], key[1], f"{value - resolution / 2:.6e}",
                         resolution / 2 + CONFIRM_MARGIN_S, CONFIRM_STEPS, f"cv{n}"))
    return out


def added_points(grid: Grid, k: int, keys: list[tuple[float, float]]) -> list[Point]:
    """Return the search points of added grid points for search k, each seeded from the table and the
    error of the centres searched nearest to it."""
    table = grid.values(k)
    known = grid.centres[k]
    out = []
    for n, key in enumerate(sorted(keys)):
        if key in known:
            seed = known[key]["value"]
        else:
            # Take the centres on either side along the added row or column
            axis = 0 if any(c[0] == key[0] for c in known) else 1
            line = [c for c in known if c[axis] == key[axis]]
            below = [c for c in line if c[1 - axis] < key[1 - axis]]
            above = [c for c in line if c[1 - axis] > key[1 - axis]]
            near = ([max(below, key=lambda c: c[1 - axis])] if below else []) + \
                   ([min(above, key=lambda c: c[1 - axis])] if above else [])
            if not near:
                raise MeasureError(f"{grid.label}: no centre beside the added point at "
                                   f"{key[0] * 1e12:.4g} ps, {key[1] * 1e12:.4g} ps")
            seed = grid.lookup(table, *key) + float(np.mean([known[c]["value"] - grid.lookup(table, *c)
                                                              for c in near]))
        out.append(Point(f"a{n}", key[0], key[1], f"{seed:.6e}", ADDED_HALF_S, ADDED_STEPS, f"av{n}"))
    return out


def axis_terms(rows: list[dict], related: list[float], constrained: list[float]) -> tuple[dict, dict]:
    """Return the centre errors (s) as a related term by related centre plus a constrained term by
    constrained centre, the bilinear error of a sum f(related) + g(constrained): least squares, with
    the constant that both sides share placed where the terms add up to least."""
    r_keys, c_keys = centres(related), centres(constrained)
    error = np.full((len(r_keys), len(c_keys)), np.nan)
    for row in rows:
        error[r_keys.index(row["related"]), c_keys.index(row["constrained"])] = row["err"]
    if np.isnan(error).any():
        raise MeasureError("axis terms: a centre error is missing")

    # Fit row and column terms
    grand = error.mean()
    a = error.mean(axis=1) - grand
    b = error.mean(axis=0)

    # Move the shared constant to the median, the one nearest zero where two middle values tie
    both = np.sort(np.concatenate((-a, b)))
    low, high = both[(both.size - 1) // 2], both[both.size // 2]
    shift = float(min(max(0.0, low), high))
    return dict(zip(r_keys, a + shift)), dict(zip(c_keys, b - shift))


def polish_points(results: dict[tuple[float, float], dict], keys: list[tuple[float, float]]) -> list[Point]:
    """Return searches that narrow the brackets of the given points past RESOLUTION_S: each starts
    on its own bracket, which it proves again, and halves it down to the width."""
    out = []
    for n, key in enumerate(keys):
        m = results[key]
        width = m["resolution"]
        steps = 2 + math.ceil(math.log2(width / RESOLUTION_S))
        out.append(Point(f"p{n}", key[0], key[1], f"{m['value'] - width / 2:.6e}", width / 2, steps, f"pv{n}"))
    return out


def split(grid: Grid, failing: list[dict], rows: list[dict], share: float) -> tuple[list[float], list[float]]:
    """Return the related and constrained transitions to add at failing centres. A setup or hold
    table splits the axis whose term explains more of the centre's error, and the other too where its
    term exceeds half of `share` of the bound or both terms together leave most of it unexplained."""
    new_related = {row["related"] for row in failing}
    if grid.pulse:
        return sorted(new_related), []
    terms_related, terms_constrained = axis_terms(rows, grid.related, grid.constrained)
    new_related, new_constrained = set(), set()
    for row in failing:
        allowed = share * row["worst"] / row["share"]
        on_related = abs(terms_related[row["related"]])
        on_constrained = abs(terms_constrained[row["constrained"]])
        unexplained = abs(row["err"]) - on_related - on_constrained > allowed / 2
        if on_related >= on_constrained or on_related > allowed / 2 or unexplained:
            new_related.add(row["related"])
        if on_constrained >= on_related or on_constrained > allowed / 2 or unexplained:
            new_constrained.add(row["constrained"])
    return sorted(new_related), sorted(new_constrained)


@dataclass
class Cost:
    transients: int = 0
    cpu_s: float = 0.0
    jobs: int = 0
    hits: int = 0
    outcomes: list = field(default_factory=list)

    def add(self, outcome: Outcome) -> None:
        self.transients += outcome.transients
        self.cpu_s += outcome.recorded_cpu_s
        self.jobs += 1
        self.hits += outcome.hit
        self.outcomes.append(outcome)


@dataclass
class Refined:
    grid: Grid
    errors: list[dict]                  # at the final grid's centres, against the specification's bound
    rounds: list[dict]                  # what each round added
    costs: list[Cost]                   # per search


def _run(work: list[tuple[Grid, int, list[Point], str]], setups: dict, build_dir, jobs, label: str,
         costs: dict, suffix: str) -> list[dict]:
    """Run one job per (grid, search, points) and return their results keyed by point."""
    if not work:
        return []
    specs = [constraints.points_job(setups[id(g)], g.searches[k], points,
                                    f"{constraints.job_name(setups[id(g)], g.searches[k])}__{suffix}{part}")
             for g, k, points, part in work]
    outcomes = run_all(specs, build_dir, jobs, label=label)
    for (g, k, _, _), o in zip(work, outcomes):
        costs[id(g)][k].add(o)
    return [constraints.by_point(o.measures) for o in outcomes]


def by_row(keys: list[tuple[float, float]]) -> list[list[tuple[float, float]]]:
    """Return the keys split by related transition, so that each row is a job of its own."""
    rows: dict[float, list] = {}
    for key in sorted(keys):
        rows.setdefault(key[0], []).append(key)
    return list(rows.values())


def _polish(grids: list[Grid], store: str, setups: dict, build_dir, jobs, label: str, costs: dict,
            suffix: str) -> None:
    """Search again, row by row, every point of the grids' `store` (points or centres) whose bracket
    is wider than RESOLUTION_S, and keep the narrower result."""
    work = []
    for g in grids:
        for k in range(len(g.searches)):
            results = getattr(g, store)[k]
            coarse = [key for key, m in results.items() if m["resolution"] > RESOLUTION_S]
            for n, row in enumerate(by_row(coarse)):
                work.append((g, k, polish_points(results, row), f"{label.replace(' ', '')}_{n}"))
    for (g, k, _, _), got in zip(work, _run(work, setups, build_dir, jobs, f"constraint {label}", costs, suffix)):
        getattr(g, store)[k].update(got)


def refine(grids: list[Grid], setups: dict, build_dir, jobs, pct: float, ps: float,
           refine_share: float = REFINE_SHARE, rounds: int = REFINE_ROUNDS, suffix: str = "",
           seeds: dict | None = None) -> list[Refined]:
    """Search every grid's centres and add the centres' transitions where the table misses
    refine_share of the bound max(pct, ps), for at most `rounds` rounds. Each row of related
    transition is a job of its own, and every bracket is narrowed to RESOLUTION_S.

    setups maps id(grid) to its CSetup; each grid's points hold its first grid's results. seeds
    maps id(grid) to a {centre: (value, resolution)} for each search, and a row whose centres all
    have one starts from them."""
    costs = {id(g): [Cost() for _ in g.searches] for g in grids}
    history: dict[int, list[dict]] = {id(g): [] for g in grids}
    _polish(grids, "points", setups, build_dir, jobs, "grid narrowed", costs, suffix)
    for refine_round in range(rounds + 1):
        # Search the centres not searched yet
        work = []
        for g in grids:
            for k in range(len(g.searches)):
                todo = [key for key in g.centre_keys() if key not in g.centres[k]]
                known = (seeds or {}).get(id(g), [{}] * len(g.searches))[k]
                for n, row in enumerate(by_row(todo)):
                    points = (confirm_points(row, known) if all(key in known for key in row)
                              else centre_points(g, k, row))
                    work.append((g, k, points, f"centres{refine_round}_{n}"))
        for (g, k, _, _), got in zip(work, _run(work, setups, build_dir, jobs,
                                                 f"constraint centres round {refine_round}", costs, suffix)):
            g.centres[k].update(got)
        _polish(grids, "centres", setups, build_dir, jobs, f"centres narrowed {refine_round}", costs, suffix)

        # Find tables that miss
        if refine_round == rounds:
            break
        work = []
        for g in grids:
            rows = centre_errors(g, pct, ps)
            failing = [r for r in rows if r["share"] > refine_share]
            if not failing:
                continue
            new_related, new_constrained = split(g, failing, rows, refine_share)
            history[id(g)].append({"round": refine_round + 1, "failing": len(failing),
                                   "related_ps": [round(x * 1e12, 3) for x in new_related],
                                   "constrained_ps": [round(x * 1e12, 3) for x in new_constrained]})

            # Add the new rows and columns
            related = sorted(set(g.related) | set(new_related))
            if g.pulse:
                keys = [(r, r) for r in new_related]
            else:
                constrained = sorted(set(g.constrained) | set(new_constrained))
                keys = [(r, c) for r in related for c in constrained
                        if r in new_related or c in new_constrained]
            for k in range(len(g.searches)):
                for n, row in enumerate(by_row(keys)):
                    work.append((g, k, added_points(g, k, row), f"added{refine_round + 1}_{n}"))
        if not work:
            break
        for (g, k, _, _), got in zip(work, _run(work, setups, build_dir, jobs,
                                                 f"constraint rows added round {refine_round + 1}", costs, suffix)):
            g.points[k].update(got)
        _polish(grids, "points", setups, build_dir, jobs, f"rows narrowed {refine_round + 1}", costs, suffix)

        # Grow each grid and drop the centres it split
        for g in grids:
            got = set().union(*(p.keys() for p in g.points))
            g.related = sorted({key[0] for key in got})
            if not g.pulse:
                g.constrained = sorted({key[1] for key in got})
            live = set(g.centre_keys())
            for k in range(len(g.searches)):
                g.centres[k] = {key: m for key, m in g.centres[k].items() if key in live}
    return [Refined(g, centre_errors(g, pct, ps), history[id(g)], costs[id(g)]) for g in grids]


def grids_of(cell, searches: list[Search], first: list[dict], slews: list[float]) -> list[Grid]:
    """Return the grids of a cell from its searches and their first grid's results, in search order."""
    grids: dict[tuple, Grid] = {}
    for s, result in zip(searches, first):
        if s.kind == "mpw":
            key = ("mpw", s.pin, s.edge)
            grid = grids.setdefault(key, Grid(key, [], list(slews), None))
        else:
            key = (s.pin, s.related_pin, s.timing_type, s.edge)
            if key in grids:
                raise CellError(f"{cell.name}: two searches of {s.label}")
            grid = grids.setdefault(key, Grid(key, [], list(slews), list(slews)))
        grid.searches.append(s)
        grid.points.append(constraints.by_point(result))
        grid.centres.append({})
    return list(grids.values())
