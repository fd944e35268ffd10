"""signoff/pending: the one list of figures not yet met and parts of the brief not yet built.

A row is `KEY reason`. Keys of signoff's own checks are NAME:CHECK[:ITEM]; the project's own rows
start with `brief:`. An accuracy gate (kit median, delay and slew tables, CSM playback, timed paths)
may never stand here: such a row fails the check, as does a row without a reason.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

ACCURACY = (
    re.compile(r":reference(:|$)"),
    re.compile(r":arcs:\S*/(delay|slew)(/|$)"),
    re.compile(r":spec:(csm|path)"),
)
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str

    @property
    def accuracy(self) -> bool:
        return any(p.search(self.key) for p in ACCURACY)


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for n, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _ROW.match(line)
        if not m or ":" not in m.group(1):
            raise PendingError(f"{path}:{n}: not a row `NAME:CHECK[:ITEM] reason`: {raw!r}")
        rows.append(Row(n, m.group(1), m.group(2)))
    return rows


def report(path: Path) -> tuple[str, bool]:
    """The printed list and whether it is acceptable (no accuracy gate on it)."""
    rows = read(path)
    out = [f"signoff/pending: {len(rows)} row(s)"]
    bad = [r for r in rows if r.accuracy]
    for r in rows:
        mark = "ACCURACY GATE ON THE LIST  " if r.accuracy else ""
        out.append(f"  {mark}{r.key}  {r.reason}")
    if bad:
        out.append(f"pending: {len(bad)} accuracy gate(s) stand on the list; they must pass instead: "
                   + ", ".join(r.key for r in bad))
    return "\n".join(out), not bad
