"""NLDM table"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


def _index(values, name: str) -> np.ndarray:
    arr = np.array(values, dtype=float)
    if arr.ndim != 1:
        raise ValueError(f"{name}: not a 1-D list")
    if arr.size < 2:
        raise ValueError(f"{name}: {arr.size} points, need at least 2")
    if not np.isfinite(arr).all():
        raise ValueError(f"{name}: not finite")
    if (np.diff(arr) <= 0).any():
        raise ValueError(f"{name}: not strictly increasing: {arr.tolist()}")
    return arr


def _interval(index: np.ndarray, x: float) -> tuple[int, float]:
    """Return the interval i of x, the edge interval off the grid, and x's position in it."""
    i = int(np.searchsorted(index, x, side="right")) - 1
    i = min(max(i, 0), index.size - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self) -> None:
        self.index_1 = _index(self.index_1, "index_1")
        self.index_2 = _index(self.index_2, "index_2")
        vals = np.array(self.values, dtype=float)
        shape = (self.index_1.size, self.index_2.size)
        if vals.shape != shape:
            raise ValueError(f"values: shape {vals.shape}, index_1 x index_2 is {shape}")
        if not np.isfinite(vals).all():
            raise ValueError("values: not finite")
        self.values = vals

    def lookup(self, x1: float, x2: float) -> float:
        if not (np.isfinite(x1) and np.isfinite(x2)):
            raise ValueError(f"lookup at ({x1!r}, {x2!r}): not finite")
        # Extrapolate linearly as OpenSTA does
        i, s = _interval(self.index_1, float(x1))
        j, u = _interval(self.index_2, float(x2))
        v = self.values
        return float(
            (1 - s) * (1 - u) * v[i, j]
            + s * (1 - u) * v[i + 1, j]
            + (1 - s) * u * v[i, j + 1]
            + s * u * v[i + 1, j + 1]
        )

    def insert_index_1(self, x: float, row) -> None:
        """Add a grid point x on index_1 with its row of len(index_2) values."""
        self.index_1, self.values = _insert(self.index_1, self.values, x, row, "index_1", axis=0)

    def insert_index_2(self, x: float, col) -> None:
        """Add a grid point x on index_2 with its column of len(index_1) values."""
        self.index_2, self.values = _insert(self.index_2, self.values, x, col, "index_2", axis=1)


def _insert(index, values, x, line, name, axis):
    if not np.isfinite(x):
        raise ValueError(f"{name}: new point {x!r} not finite")
    if np.any(index == x):
        raise ValueError(f"{name}: {x} is already a grid point")
    line = np.array(line, dtype=float)
    other = values.shape[1 - axis]
    if line.shape != (other,):
        raise ValueError(f"{name}: {line.shape[0] if line.ndim == 1 else line.shape} values for {x}, need {other}")
    if not np.isfinite(line).all():
        raise ValueError(f"{name}: values for {x} not finite")
    k = int(np.searchsorted(index, x))
    return np.insert(index, k, x), np.insert(values, k, line, axis=axis)
