"""Change sets"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .inputs import refuse_unknown

PROCESSES = ("tt", "ss", "ff")
METHODS = ("trap", "gear")


class ChangeError(Exception):
    pass


@dataclass(frozen=True)
class ChangeSet:
    name: str
    process: str
    temp: float
    vdd: float
    reltol: float
    method: str
    maxstep_ps: float

    @property
    def corner(self) -> str:
        """The kit's spelling: tt_027C_1v80, ss_n40C_1v60."""
        t = int(round(self.temp))
        ts = f"n{abs(t):02d}" if t < 0 else f"{t:03d}"
        mv = int(round(self.vdd * 100))
        return f"{self.process}_{ts}C_{mv // 100}v{mv % 100:02d}"


KEYS = tuple(f.name for f in fields(ChangeSet))


def load(path: Path) -> ChangeSet:
    path = Path(path)
    if not path.is_file():
        raise ChangeError(f"no change set {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ChangeError(f"{path}: {exc!r}") from exc

    # Refuse unknown keys
    refuse_unknown(str(path), raw, KEYS, ChangeError)

    try:
        cs = ChangeSet(name=raw["name"], process=raw["process"], temp=float(raw["temp"]),
                       vdd=float(raw["vdd"]), reltol=float(raw["reltol"]), method=raw["method"],
                       maxstep_ps=float(raw["maxstep_ps"]))
    except (KeyError, ValueError, TypeError) as exc:
        raise ChangeError(f"{path}: {exc!r}") from exc
    if cs.process not in PROCESSES:
        raise ChangeError(f"{path}: process {cs.process!r} is not one of {PROCESSES}")
    if cs.method not in METHODS:
        raise ChangeError(f"{path}: method {cs.method!r} is not one of {METHODS}")
    if not (0 < cs.reltol < 0.1 and cs.maxstep_ps > 0 and cs.vdd > 0):
        raise ChangeError(f"{path}: reltol, maxstep_ps and vdd must be positive (reltol < 0.1)")
    return cs
