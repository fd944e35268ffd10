"""Delay and transition measurement"""
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RISE = 1
FALL = -1


class MeasureError(Exception):
    """A measurement or a waveform file that cannot give a number."""


def _edge(direction: int) -> str:
    if direction == RISE:
        return "rise"
    if direction == FALL:
        return "fall"
    raise MeasureError(f"direction {direction!r}: expected +1 (rise) or -1 (fall)")


def _real(x) -> bool:
    return isinstance(x, numbers.Real) and not isinstance(x, bool)


def _window(start: float | None, stop: float | None) -> str:
    lo = "-inf" if start is None else f"{start:.6g} s"
    hi = "+inf" if stop is None else f"{stop:.6g} s"
    return f"[{lo}, {hi}]"


@dataclass(frozen=True)
class Thresholds:
    """The Liberty header's thresholds (percent of the swing) and the swing itself (V)."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    derate: float
    v_low: float
    v_high: float

    _PCT = (
        ("input_rise", "input_threshold_pct_rise"),
        ("input_fall", "input_threshold_pct_fall"),
        ("output_rise", "output_threshold_pct_rise"),
        ("output_fall", "output_threshold_pct_fall"),
        ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
        ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
        ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
        ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
    )

    def __post_init__(self) -> None:
        for field, attr in self._PCT:
            value = getattr(self, field)
            if not _real(value) or not math.isfinite(value):
                raise MeasureError(f"{attr} = {value!r}: not a finite number")
            if not 0.0 < value < 100.0:
                raise MeasureError(f"{attr} = {value}: outside (0, 100) percent")
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_{edge}")
            upper = getattr(self, f"slew_upper_{edge}")
            if not lower < upper:
                raise MeasureError(
                    f"slew_lower_threshold_pct_{edge} = {lower} is not below "
                    f"slew_upper_threshold_pct_{edge} = {upper}"
                )
        if not _real(self.derate) or not (
            math.isfinite(self.derate) and self.derate > 0.0
        ):
            raise MeasureError(f"slew_derate_from_library = {self.derate!r}: not > 0")
        for name in ("v_low", "v_high"):
            value = getattr(self, name)
            if not _real(value) or not math.isfinite(value):
                raise MeasureError(f"{name} = {value!r}: not a finite voltage")
        if not self.v_high > self.v_low:
            raise MeasureError(f"v_high = {self.v_high} V is not above v_low = {self.v_low} V")

    @classmethod
    def from_header(cls, header, vdd: float, v_low: float = 0.0) -> "Thresholds":
        """Return the thresholds of a header that has `pct(attribute_name)` and `derate`."""
        values = {}
        for field, attr in cls._PCT:
            try:
                values[field] = float(header.pct(attr))
            except MeasureError:
                raise
            except Exception as exc:  # the header's own error names the file
                raise MeasureError(f"header has no usable {attr}: {exc}") from exc
        try:
            derate = float(header.derate)
        except Exception as exc:
            raise MeasureError(f"header has no usable slew_derate_from_library: {exc}") from exc
        return cls(**values, derate=derate, v_low=float(v_low), v_high=float(vdd))

    def level(self, pct: float) -> float:
        return self.v_low + pct / 100.0 * (self.v_high - self.v_low)

    def input_level(self, direction: int) -> float:
        return self.level(getattr(self, f"input_{_edge(direction)}"))

    def output_level(self, direction: int) -> float:
        return self.level(getattr(self, f"output_{_edge(direction)}"))

    def slew_pct(self, direction: int) -> tuple[float, float]:
        """Return the (lower, upper) slew thresholds of that edge in percent."""
        edge = _edge(direction)
        return getattr(self, f"slew_lower_{edge}"), getattr(self, f"slew_upper_{edge}")

    def slew_levels(self, direction: int) -> tuple[float, float]:
        lower, upper = self.slew_pct(direction)
        return self.level(lower), self.level(upper)


# Read ngspice wrdata files

def read_wrdata(path, names: list[str], rows: int | None = None) -> dict[str, np.ndarray]:
    """Return the columns `names`, matched without regard to case, of a `wrdata` file written with
    wr_singlescale and wr_vecnames; `rows`, when given, is the exact data row count."""
    path = Path(path)
    if not names:
        raise MeasureError(f"{path}: no column names asked for")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: wrdata file missing") from None
    except OSError as exc:
        raise MeasureError(f"{path}: wrdata file unreadable: {exc}") from exc

    # Drop blank lines
    lines = [(n, ln.split()) for n, ln in enumerate(text.splitlines(), start=1) if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: wrdata file empty")

    # Check the header
    _, header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: line 1 is numbers, not vector names (set wr_vecnames missing)")
    keys = [h.lower() for h in header]
    dup = sorted({k for k in keys if keys.count(k) > 1})
    if dup:
        raise MeasureError(
            f"{path}: header names {', '.join(dup)} more than once (set wr_singlescale missing?)"
        )
    cols = []
    for name in names:
        try:
            cols.append(keys.index(name.lower()))
        except ValueError:
            raise MeasureError(
                f"{path}: signal {name!r} not in header ({' '.join(header)})"
            ) from None

    # Read and check the rows
    data = lines[1:]
    if not data:
        raise MeasureError(f"{path}: header only, no data rows")
    if rows is not None and len(data) != rows:
        raise MeasureError(f"{path}: {len(data)} data rows, expected {rows}")
    width = len(header)
    table = np.empty((len(data), width))
    for i, (lineno, tokens) in enumerate(data):
        if len(tokens) != width:
            raise MeasureError(
                f"{path}: line {lineno} has {len(tokens)} fields, header has {width}"
            )
        try:
            table[i] = [float(tok) for tok in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {lineno} is not numeric: {' '.join(tokens)}") from None
    bad = ~np.isfinite(table)
    if bad.any():
        i, j = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {data[i][0]}: {header[j]} = {table[i, j]} is not finite")
    if keys[0] == "time" and len(data) > 1:
        steps = np.diff(table[:, 0])
        if (steps <= 0).any():
            i = int(np.argmax(steps <= 0)) + 1
            raise MeasureError(
                f"{path}: line {data[i][0]}: time {table[i, 0]:.9g} s does not increase "
                f"(previous {table[i - 1, 0]:.9g} s)"
            )
    return {name: table[:, j].copy() for name, j in zip(names, cols)}


# Find crossings

def _check_wave(t, v, name: str) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{name}: time {t.shape} and value {v.shape} arrays differ in shape")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than 2 samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError(f"{name}: time or value not finite")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{name}: time not strictly increasing")
    return t, v


def crossings(t, v, level: float, *, name: str = "signal") -> list[tuple[float, int]]:
    """Return every crossing of `level` as (time, +1 rising or -1 falling), linear between samples."""
    # Count a run on the level between opposite sides once, at its last sample.
    t, v = _check_wave(t, v, name)
    if not math.isfinite(level):
        raise MeasureError(f"{name}: level {level!r} not finite")
    side = np.sign(v - level)
    off = np.flatnonzero(side)
    if off.size < 2:
        return []
    a, b = off[:-1], off[1:]
    change = side[a] != side[b]
    out = []
    for i, j in zip(a[change], b[change]):
        direction = int(side[j])
        if j == i + 1:
            tc = t[i] + (level - v[i]) * (t[j] - t[i]) / (v[j] - v[i])
            # Clamp rounding into the interval
            tc = min(max(tc, t[i]), t[j])
        else:
            tc = t[j - 1]
        out.append((float(tc), direction))
    return out


def edge_time(
    t, v, level: float, direction: int, start: float | None = None, stop: float | None = None,
    *, name: str = "signal",
) -> float:
    """Return the last crossing of `level` in `direction` within [start, stop]."""
    edge = _edge(direction)
    if start is not None and stop is not None and not start < stop:
        raise MeasureError(f"{name}: window {_window(start, stop)} is empty")
    times = [
        tc for tc, d in crossings(t, v, level, name=name)
        if d == direction and (start is None or tc >= start) and (stop is None or tc <= stop)
    ]
    if not times:
        raise MeasureError(
            f"{name}: no {edge} crossing of {level:.6g} V in window {_window(start, stop)}"
        )
    return times[-1]


def delay(
    t, vin, vout, in_dir: int, out_dir: int, thr: Thresholds,
    start: float | None = None, stop: float | None = None,
    *, in_name: str = "input", out_name: str = "output",
) -> float:
    """Return the output's time at output_threshold_pct less the input's at input_threshold_pct."""
    t_in = edge_time(t, vin, thr.input_level(in_dir), in_dir, start, stop, name=in_name)
    t_out = edge_time(t, vout, thr.output_level(out_dir), out_dir, start, stop, name=out_name)
    if not t_out > t_in:
        raise MeasureError(
            f"{out_name}: last {_edge(out_dir)} crossing at {t_out:.6g} s is not after "
            f"{in_name}'s last {_edge(in_dir)} crossing at {t_in:.6g} s in window "
            f"{_window(start, stop)}"
        )
    return t_out - t_in


def transition(
    t, v, direction: int, thr: Thresholds, start: float | None = None, stop: float | None = None,
    *, name: str = "signal",
) -> float:
    """Return the slew_lower to slew_upper time of that edge, times the derate."""
    lower, upper = thr.slew_levels(direction)
    edge = _edge(direction)
    first, second = (lower, upper) if direction == RISE else (upper, lower)
    t1 = edge_time(t, v, first, direction, start, stop, name=name)
    t2 = edge_time(t, v, second, direction, start, stop, name=name)
    if not t2 > t1:
        raise MeasureError(
            f"{name}: {edge} crossing of {second:.6g} V at {t2:.6g} s is not after the crossing "
            f"of {first:.6g} V at {t1:.6g} s in window {_window(start, stop)}"
        )
    return (t2 - t1) * thr.derate


def window_integral(t, y, t0: float, t1: float, *, name: str = "signal") -> float:
    """Return the trapezoidal integral of samples (t, y) over [t0, t1], the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"{name}: window {t0:.6g}..{t1:.6g} s outside the run {t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def ramp_full_time(index_transition: float, direction: int, thr: Thresholds) -> float:
    """Return the 0-100 % time of a linear ramp whose Liberty transition is `index_transition`."""
    if not (math.isfinite(index_transition) and index_transition > 0):
        raise MeasureError(f"index transition {index_transition!r}: not > 0")
    lower, upper = thr.slew_pct(direction)
    return index_transition / thr.derate / ((upper - lower) / 100.0)


def ramp_transition(full_time: float, direction: int, thr: Thresholds) -> float:
    """Return the Liberty transition of a linear ramp of 0-100 % time `full_time`."""
    if not (math.isfinite(full_time) and full_time > 0):
        raise MeasureError(f"ramp full time {full_time!r}: not > 0")
    lower, upper = thr.slew_pct(direction)
    return full_time * ((upper - lower) / 100.0) * thr.derate
