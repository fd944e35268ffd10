"""Unseen waveforms"""
from __future__ import annotations

import functools
import hashlib
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, netlist
from .inputs import refuse_unknown
from .measure import FALL, RISE, MeasureError, edge_time, read_wrdata
from .jobspec import JobSpec, off_dyadic
from .folder import write_atomic

KINDS = {
    "ramp": {"ramp_ps": "time"},
    "rc": {"tau_ps": "time"},
    "clkbuf": {"in_ramp_ps": "time", "c1_ff": "cap", "r_ohm": "res", "c2_ff": "cap"},
    "plateau": {"ramp_ps": "time", "level": "share", "dip": "share", "hold_ps": "time"},
}
LOADS = {"c": ("c_ff",), "pi": ("c1_ff", "r_ohm", "c2_ff")}
EDGES = {"rise": RISE, "fall": FALL}
PREFIX = "wave_"

LEAD_S = 50e-12              # flat start before every edge

# Keep each rc chord within 0.5e-3 of the swing, so that the PWL is within 0.1 % of VDD.
RC_CHORD_SHARE = 0.5e-3
RC_END_SHARE = 1e-4
PWL_TOL_V = 0.5e-3           # a thinned clkbuf edge against its own simulation

KIT = "sky130_fd_sc_hd"
CLKBUF = "sky130_fd_sc_hd__clkbuf_4"
# Fix the clkbuf solver options per corner, so that every option set sees the same case file.
STIM_RELTOL = 1e-4
STIM_METHOD = "gear"
STIM_MAXSTEP_S = 1e-12
# Run window after the ramp
STIM_SETTLE_BASE_S = 1e-9
STIM_SETTLE_PER_F = 25e3     # s/F of C1 + C2
STIM_SETTLE_PER_RC = 10.0    # times R * C2


class WaveformError(Exception):
    """A recipe, a rendered case or a clkbuf run that cannot be used; the message names which."""


# Read recipes

def _number(where: str, name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WaveformError(f"{where}: {name} = {value!r} is not a finite number")
    return float(value)


def _checked(where: str, name: str, unit: str, value: object) -> float:
    x = _number(where, name, value)
    if unit == "share":
        if not 0.0 <= x <= 1.0:
            raise WaveformError(f"{where}: {name} = {x:g} is outside 0..1 (a share of the swing)")
    elif not x > 0.0:
        raise WaveformError(f"{where}: {name} = {x:g} is not > 0")
    return x


def _fields(where: str, raw: dict, wanted: dict[str, str]) -> dict[str, float]:
    missing = [k for k in wanted if k not in raw]
    if missing:
        raise WaveformError(f"{where}: missing field(s) {', '.join(missing)}")
    refuse_unknown(where, raw, wanted, WaveformError)
    return {k: _checked(where, k, unit, raw[k]) for k, unit in wanted.items()}


@dataclass(frozen=True)
class Load:
    """Output load, a capacitor (c_ff) or a pi (c1_ff - r_ohm - c2_ff)"""
    kind: str
    values: dict[str, float]

    def __post_init__(self) -> None:
        if self.kind not in LOADS:
            raise WaveformError(f"load kind {self.kind!r} is not one of {', '.join(LOADS)}")
        _fields(f"load {self.kind}", dict(self.values), {k: "cap" if k != "r_ohm" else "res"
                                                          for k in LOADS[self.kind]})

    @property
    def total_f(self) -> float:
        return sum(v for k, v in self.values.items() if k.endswith("_ff")) * 1e-15


@dataclass(frozen=True)
class Recipe:
    """One case, a waveform kind with its numbers (ps, fF, ohm, shares), an edge and a load"""
    name: str
    kind: str
    edge: str
    params: dict[str, float]
    load: Load
    source: str = field(default="", compare=False)

    def __post_init__(self) -> None:
        where = self.source or self.name
        if self.kind not in KINDS:
            raise WaveformError(f"{where}: unknown kind {self.kind!r}; one of {', '.join(KINDS)}")
        if self.edge not in EDGES:
            raise WaveformError(f"{where}: edge {self.edge!r} is not rise or fall")
        if not isinstance(self.load, Load):
            raise WaveformError(f"{where}: load {self.load!r} is not a Load")
        p = _fields(where, dict(self.params), KINDS[self.kind])
        if self.kind == "plateau":
            if not 0.0 < p["level"] < 1.0:
                raise WaveformError(f"{where}: level = {p['level']:g} leaves no plateau inside 0..1")
            if not p["dip"] <= p["level"]:
                raise WaveformError(f"{where}: dip = {p['dip']:g} takes the plateau below the start "
                                    f"rail (level = {p['level']:g}): outside 0..1")

    @property
    def direction(self) -> int:
        return EDGES[self.edge]


def recipe_from_dict(name: str, raw: dict, where: str = "") -> Recipe:
    where = where or name
    if not isinstance(raw, dict):
        raise WaveformError(f"{where}: not a table")
    for key in ("kind", "edge", "load"):
        if key not in raw:
            raise WaveformError(f"{where}: missing field {key}")
    kind, edge, load = raw["kind"], raw["edge"], raw["load"]
    if not isinstance(kind, str) or kind not in KINDS:
        raise WaveformError(f"{where}: unknown kind {kind!r}; one of {', '.join(KINDS)}")
    refuse_unknown(where, raw, ("kind", "edge", "load", *KINDS[kind]), WaveformError)
    if not isinstance(load, dict) or "kind" not in load:
        raise WaveformError(f"{where}: load = {load!r} is not a table with a kind")
    lk = load["kind"]
    if not isinstance(lk, str) or lk not in LOADS:
        raise WaveformError(f"{where}: load kind {lk!r} is not one of {', '.join(LOADS)}")
    refuse_unknown(f"{where} load", load, ("kind", *LOADS[lk]), WaveformError)
    lvals = {k: v for k, v in load.items() if k != "kind"}
    lf = _fields(f"{where} load", lvals, {k: "cap" if k != "r_ohm" else "res" for k in LOADS[lk]})
    params = {k: v for k, v in raw.items() if k not in ("kind", "edge", "load")}
    params = _fields(where, params, KINDS[kind])
    return Recipe(name=name, kind=kind, edge=edge, params=params, load=Load(lk, lf), source=where)


def load_recipe(path: Path) -> Recipe:
    path = Path(path)
    if not path.name.startswith(PREFIX) or path.suffix != ".toml":
        raise WaveformError(f"{path}: a recipe file is named {PREFIX}<case>.toml")
    try:
        raw = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such recipe") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise WaveformError(f"{path}: not a TOML recipe: {exc}") from exc
    return recipe_from_dict(path.stem, raw, str(path))


def load_all(folder: Path) -> list[Recipe]:
    """Return every tests/cases/wave_*.toml by name; raise WaveformError if there is none."""
    files = sorted(Path(folder).glob(f"{PREFIX}*.toml"))
    if not files:
        raise WaveformError(f"{folder}: no {PREFIX}*.toml recipes")
    return [load_recipe(p) for p in files]


# Render closed forms

def _rails(recipe: Recipe, vdd: float) -> tuple[float, float]:
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"vdd = {vdd!r} is not > 0")
    return (0.0, vdd) if recipe.direction == RISE else (vdd, 0.0)


def _volts(shares: list[tuple[float, float]], v0: float, v1: float) -> list[tuple[float, float]]:
    # Add 0.0, because a -0.0 would print as "-0.000" and change the file's hash.
    return [(t, v0 + s * (v1 - v0) + 0.0) for t, s in shares]


def rc_share(x: float) -> float:
    """Return the share of the swing an RC edge covers x time constants after its step."""
    return -math.expm1(-x)


def rc_samples() -> list[float]:
    """Return the sample points in time constants, the last where RC_END_SHARE of the swing is left."""
    x_end = math.log(1.0 / RC_END_SHARE)
    xs = [0.0]
    while True:
        x = xs[-1] + math.sqrt(8.0 * RC_CHORD_SHARE * math.exp(xs[-1]))
        if x >= x_end:
            break
        xs.append(x)
    xs.append(x_end)
    return xs


def _ramp(p: dict) -> list[tuple[float, float]]:
    return [(0.0, 0.0), (LEAD_S, 0.0), (LEAD_S + p["ramp_ps"] * 1e-12, 1.0)]


def _rc(p: dict) -> list[tuple[float, float]]:
    tau = p["tau_ps"] * 1e-12
    xs = rc_samples()
    pts = [(0.0, 0.0)] + [(LEAD_S + x * tau, rc_share(x)) for x in xs[:-1]]
    return pts + [(LEAD_S + xs[-1] * tau, 1.0)]


def _plateau(p: dict) -> list[tuple[float, float]]:
    full, lv, dip, hold = p["ramp_ps"] * 1e-12, p["level"], p["dip"], p["hold_ps"] * 1e-12
    t1 = LEAD_S + lv * full
    pts = [(0.0, 0.0), (LEAD_S, 0.0), (t1, lv)]
    if dip > 0:
        pts.append((t1 + hold / 2, lv - dip))
    pts.append((t1 + hold, lv))
    return pts + [(t1 + hold + (1.0 - lv) * full, 1.0)]


_CLOSED = {"ramp": _ramp, "rc": _rc, "plateau": _plateau}


@dataclass(frozen=True)
class Edges:
    """Thinned far-end edges of the clkbuf runs of one corner, by clkbuf_key"""
    corner: str
    vdd: float
    waves: dict[str, list[tuple[float, float]]]


def render(recipe: Recipe, vdd: float, edges: Edges | None = None) -> list[tuple[float, float]]:
    """Return the recipe's PWL points (s, V) at vdd; a clkbuf recipe takes its corner's Edges."""
    v0, v1 = _rails(recipe, vdd)
    if recipe.kind in _CLOSED:
        return _volts(_CLOSED[recipe.kind](recipe.params), v0, v1)
    if edges is None:
        raise WaveformError(f"{recipe.name}: a clkbuf edge needs the clkbuf run of its corner")
    if abs(edges.vdd - vdd) > 1e-9:
        raise WaveformError(f"{recipe.name}: clkbuf run at {edges.vdd:g} V ({edges.corner}), "
                            f"case asked for at {vdd:g} V")
    key = clkbuf_key(recipe)
    if key not in edges.waves:
        raise WaveformError(f"{recipe.name}: no clkbuf run {key} at {edges.corner}")
    return [(float(t), float(v)) for t, v in edges.waves[key]]


# Write files and hashes

def pwl_text(points: list[tuple[float, float]]) -> str:
    """Return two columns, time (s) and volts, the bytes whose sha256 names the waveform."""
    if len(points) < 2:
        raise WaveformError(f"a PWL of {len(points)} point(s)")
    lines = [f"{t:.12e} {v + 0.0:.9e}" for t, v in points]
    times = [float(ln.split()[0]) for ln in lines]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise WaveformError("PWL times do not increase once printed")
    if not all(math.isfinite(t) and math.isfinite(v) for t, v in points):
        raise WaveformError("PWL point not finite")
    return "\n".join(lines) + "\n"


def digest(text: str) -> str:
    return hashlib.sha256(text.encode("ascii")).hexdigest()


def read_pwl(path: Path) -> list[tuple[float, float]]:
    """Return a .pwl file's points; raise WaveformError unless its .sha256 matches."""
    path = Path(path)
    try:
        data = path.read_bytes()
        side = path.with_suffix(".sha256").read_text().split()
    except OSError as exc:
        raise WaveformError(f"{path}: {exc.strerror or exc}") from exc
    if not side or hashlib.sha256(data).hexdigest() != side[0]:
        raise WaveformError(f"{path}: sha256 does not match {path.with_suffix('.sha256').name}")
    pts = []
    for n, ln in enumerate(data.decode("ascii").splitlines(), start=1):
        tok = ln.split()
        try:
            t, v = (float(x) for x in tok)
        except ValueError:
            raise WaveformError(f"{path} line {n}: not two numbers: {ln[:80]!r}") from None
        pts.append((t, v))
    return pts


@dataclass(frozen=True)
class Case:
    name: str
    path: Path
    sha256: str
    points: int


def write_case(recipe: Recipe, points: list[tuple[float, float]], out_dir: Path) -> Case:
    text = pwl_text(points)
    h = digest(text)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pwl = out_dir / f"{recipe.name}.pwl"
    write_atomic(pwl, text)
    write_atomic(pwl.with_suffix(".sha256"), f"{h}  {pwl.name}\n")
    return Case(recipe.name, pwl, h, len(points))


# Time a rendered edge

def crossing(points, share: float, vdd: float, direction: int) -> float:
    """Return the last crossing (s) of share*vdd in direction."""
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    return edge_time(t, v, share * vdd, direction, name="pwl")


def share_time(points, vdd: float, direction: int, lo: float = 0.2, hi: float = 0.8) -> float:
    """Return the lo-to-hi share time (s) of an edge, 20-80 % by default."""
    first, second = (lo, hi) if direction == RISE else (hi, lo)
    return crossing(points, second, vdd, direction) - crossing(points, first, vdd, direction)


# Thin a simulated edge

def thin(t: np.ndarray, v: np.ndarray, tol: float) -> np.ndarray:
    """Return the indices of samples whose PWL is within tol of v at every sample, and so at every
    time, since both are linear between samples."""
    n = len(t)
    keep = np.zeros(n, dtype=bool)
    keep[0] = keep[-1] = True
    stack = [(0, n - 1)]
    while stack:
        i, j = stack.pop()
        if j - i < 2:
            continue
        chord = v[i] + (v[j] - v[i]) * (t[i + 1:j] - t[i]) / (t[j] - t[i])
        err = np.abs(v[i + 1:j] - chord)
        k = int(np.argmax(err))
        if err[k] > tol:
            m = i + 1 + k
            keep[m] = True
            stack += [(i, m), (m, j)]
    return np.flatnonzero(keep)


def settled(v: np.ndarray, tol: float) -> int:
    """Return the first index after which v stays within tol of its value there."""
    hi = np.maximum.accumulate(v[::-1])[::-1]
    lo = np.minimum.accumulate(v[::-1])[::-1]
    ok = (hi - v <= tol) & (v - lo <= tol)
    # Find the last unsettled index
    bad = np.flatnonzero(~ok)
    return int(bad[-1]) + 1 if bad.size else 0


# Run clkbuf_4

def _g(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m").replace("+", "")


def clkbuf_key(r: Recipe) -> str:
    p = r.params
    return f"{r.edge}_in{_g(p['in_ramp_ps'])}ps_c{_g(p['c1_ff'])}_r{_g(p['r_ohm'])}_c{_g(p['c2_ff'])}"


def _input_ramp(r: Recipe, vdd: float, step: float) -> list[tuple[float, float]]:
    """Return the clkbuf's input, five points, two of them collinear a third of a step before a corner."""
    v0, v1 = _rails(r, vdd)
    tr = r.params["in_ramp_ps"] * 1e-12
    if not tr > step:
        raise WaveformError(f"{r.name}: in_ramp_ps = {tr * 1e12:g} is not longer than the run's "
                            f"maximum step {step * 1e12:g} ps")
    vm = v0 + (v1 - v0) * (1.0 - step / 3 / tr)
    return [(0.0, v0), (LEAD_S - step / 3, v0), (LEAD_S, v0), (LEAD_S + tr - step / 3, vm),
            (LEAD_S + tr, v1)]


def clkbuf_job(recipes: list[Recipe], change, build_dir: Path,
               maxstep_s: float = STIM_MAXSTEP_S) -> JobSpec | None:
    """Return one job, a tran for each distinct clkbuf setup of the recipes, or None if there is no
    clkbuf recipe."""
    from .build import models_path

    # Collect the distinct setups
    setups: dict[str, Recipe] = {}
    for r in recipes:
        if r.kind == "clkbuf":
            setups.setdefault(clkbuf_key(r), r)
    if not setups:
        return None

    # Copy clkbuf_4, map its ports
    build_dir = Path(build_dir)
    net = netlist.plain(KIT, CLKBUF, build_dir / "netlists" / f"{CLKBUF}.spice")
    ports = netlist.kit_ports(KIT, CLKBUF)
    pins = {"A": "a", "X": "near", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
    if sorted(ports) != sorted(pins):
        raise WaveformError(f"{CLKBUF}: kit ports {' '.join(ports)}, expected {' '.join(pins)}")

    # Render one analysis a setup
    vdd = change.vdd
    keys = sorted(setups)
    ids = {k: f"k{i}" for i, k in enumerate(keys)}
    saves = "v(far) v(a)"
    values, points, tstops = {}, [], {}
    for k in keys:
        r = setups[k]
        p = r.params
        src = _input_ramp(r, vdd, maxstep_s)
        settle = (STIM_SETTLE_BASE_S + STIM_SETTLE_PER_F * (p["c1_ff"] + p["c2_ff"]) * 1e-15
                  + STIM_SETTLE_PER_RC * p["r_ohm"] * p["c2_ff"] * 1e-15)
        tstop = (math.ceil((src[-1][0] + settle) / maxstep_s) + 1 / 3) * maxstep_s
        fixed, tstop = off_dyadic({"a": src}, tstop, maxstep_s)
        if fixed["a"] != src:
            raise WaveformError(f"{r.name}: input ramp corners a dyadic number of {maxstep_s * 1e12:g} ps "
                                f"steps apart even with the third-step points; choose another in_ramp_ps")
        tstops[k] = tstop
        (_, v0), _, _, (t3, vm), (t4, v1) = src
        values[k] = dict(v0=f"{v0:.9g}", v1=f"{v1:.9g}", vm=f"{vm:.12g}", t1=f"{src[1][0]:.12e}",
                         t2=f"{src[2][0]:.12e}", t3=f"{t3:.12e}", t4=f"{t4:.12e}",
                         c1=f"{p['c1_ff'] * 1e-15:.9e}", r=f"{p['r_ohm']:.9g}", c2=f"{p['c2_ff'] * 1e-15:.9e}")
        points.append(decks.render(
            "clkbuf_edge_point", id=ids[k], edge=r.edge, in_ramp_ps=f"{p['in_ramp_ps']:g}",
            c1_ff=f"{p['c1_ff']:g}", r_ohm=f"{p['r_ohm']:g}", c2_ff=f"{p['c2_ff']:g}", tstep="1p",
            tstop=f"{tstop:.12e}", maxstep=f"{maxstep_s:.6e}", saves=saves, **values[k]).rstrip())

    # Render the deck
    tag = "" if maxstep_s == STIM_MAXSTEP_S else f"_ms{_g(maxstep_s * 1e12)}ps"
    name = f"waveforms__clkbuf_{change.corner}{tag}"
    deck = decks.render(
        "clkbuf_edge", cell=CLKBUF, job=name, models=models_path(), section=change.process,
        netlist=Path("../../netlists") / net.name, temp=f"{change.temp:g}",
        options=decks.option_line(STIM_RELTOL, STIM_METHOD),
        vdd=f"{vdd:g}", ports=" ".join(pins[x] for x in ports),
        saves=saves, points="\n".join(points), **values[keys[0]])
    m = functools.partial(measure_clkbuf, ids=ids, edges={k: setups[k].edge for k in keys},
                          vdd=vdd, tstops=tstops)
    return JobSpec(name, deck, {ids[k]: None for k in keys}, m, ())


def measure_clkbuf(run_dir: Path, *, ids: dict[str, str], edges: dict[str, str], vdd: float,
                   tstops: dict[str, float]) -> dict:
    """Return each far end thinned to PWL_TOL_V, with its 20-80 % time; check rails and settling."""
    out = {}
    for key, ident in ids.items():
        w = read_wrdata(Path(run_dir) / f"{ident}.dat", ["time", "v(far)"])
        t, v = w["time"], w["v(far)"]
        tstop = tstops[key]
        direction = EDGES[edges[key]]

        # Check rails and settling
        v0, v1 = (0.0, vdd) if direction == RISE else (vdd, 0.0)
        if abs(v[0] - v0) > PWL_TOL_V:
            raise MeasureError(f"{key}: far end starts at {v[0]:.6g} V, not within "
                               f"{PWL_TOL_V * 1e3:g} mV of {v0:g} V")
        if abs(v[-1] - v1) > PWL_TOL_V:
            raise MeasureError(f"{key}: far end ends at {v[-1]:.6g} V, not within "
                               f"{PWL_TOL_V * 1e3:g} mV of {v1:g} V by {tstop:.4g} s")
        c = settled(v, PWL_TOL_V)
        if t[c] > 0.9 * tstop:
            raise MeasureError(f"{key}: far end settles at {t[c]:.4g} s, past 90 % of the run "
                               f"({tstop:.4g} s): the window is too short")

        # Thin the whole record
        keep = thin(t, v, PWL_TOL_V)
        sim = list(zip(t.tolist(), v.tolist()))
        out[key] = {
            "points": [[float(t[i]), float(v[i])] for i in keep],
            "sim_rows": int(len(t)),
            "settle_s": float(t[c]),
            "t2080_s": share_time(sim, vdd, direction),
            "t50_s": crossing(sim, 0.5, vdd, direction),
            "min_v": float(v.min()),
            "max_v": float(v.max()),
        }
    return out


def clkbuf_edges(recipes: list[Recipe], change, build_dir: Path, jobs: int | None = 1,
                 maxstep_s: float = STIM_MAXSTEP_S) -> tuple[Edges, dict]:
    """Return the Edges and raw measures of the corner's clkbuf job, run or cached."""
    from .jobs import run_all

    spec = clkbuf_job(recipes, change, build_dir, maxstep_s)
    if spec is None:
        return Edges(change.corner, change.vdd, {}), {}
    out = run_all([spec], Path(build_dir), jobs or 1, label=f"clkbuf_4 edges {change.corner}")[0]
    waves = {k: [(a, b) for a, b in m["points"]] for k, m in out.measures.items()}
    return Edges(change.corner, change.vdd, waves), out.measures


def render_all(recipes: list[Recipe], change, build_dir: Path, jobs: int | None = 1,
               maxstep_s: float = STIM_MAXSTEP_S) -> dict[str, list[tuple[float, float]]]:
    edges, _ = clkbuf_edges(recipes, change, build_dir, jobs, maxstep_s)
    return {r.name: render(r, change.vdd, edges) for r in recipes}


def write_cases(recipes: list[Recipe], change, cases_dir: Path, build_dir: Path,
                jobs: int | None = 1) -> list[Case]:
    """Render every recipe into <cases_dir>/<corner>/ and remove case files without a recipe."""
    out_dir = Path(cases_dir) / change.corner
    rendered = render_all(recipes, change, build_dir, jobs)
    names = {r.name for r in recipes}
    if out_dir.is_dir():
        for p in list(out_dir.glob(f"{PREFIX}*.pwl")) + list(out_dir.glob(f"{PREFIX}*.sha256")):
            if p.stem not in names:
                p.unlink()
    return [write_case(r, rendered[r.name], out_dir) for r in recipes]
