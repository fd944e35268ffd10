"""Pending list check"""
from __future__ import annotations

import ast
import re
from dataclasses import dataclass
from pathlib import Path

# Match accuracy gate keys
ACCURACY = (
    re.compile(r":reference(:|$)"),
    re.compile(r":arcs:\S*/(delay|slew)(/|$)"),
    re.compile(r":spec:(csm|path|constraint_between)"),
)

# Match rows naming a gate
GATE_KEY = re.compile(r"(^|[:/_-])(reference|median|kit-median|unseen|csm_playback|playback-errors?|"
                      r"playback-bench|csm_fast_edges|fast-edges|paths|timed-paths?|path-errors?|"
                      r"constraint_between|constraints?-between)([:/_-]|$)", re.I)
# A spec row's name counts, a file name that holds it (tests/test_csm_playback.py) does not
GATE_WORDS = re.compile(r"kit median|median error|unseen (case|point|waveform)s?|playback (error|miss|delay)|"
                        r"(?<![\w/.])(csm_playback|csm_fast_edges|constraint_between_\w+)(?![\w.])|timed paths?|"
                        r"path error|between[- ]points?",
                        re.I)
MEASURED = re.compile(r"\d(\.\d+)?\s*(%|ps\b|ns\b|fs\b)|share of (its |the )?bound|of max\(", re.I)
LEFT_OUT = "brief:left-out:"
XFAIL = "brief:xfail:"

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
        if any(p.search(self.key) for p in ACCURACY):
            return True
        if not self.key.startswith("brief:") or self.key.startswith((LEFT_OUT, XFAIL)):
            return False
        if GATE_KEY.search(self.key.split(":", 2)[-1]):
            return True
        return bool(GATE_WORDS.search(self.reason) and MEASURED.search(self.reason))


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as exc:
        raise PendingError(f"{path}: not UTF-8 text (byte {exc.start})") from None
    rows = []
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _ROW.match(line)
        if not m or ":" not in m.group(1):
            raise PendingError(f"{path}:{n}: not a row `NAME:CHECK[:ITEM] reason`: {raw!r}")
        rows.append(Row(n, m.group(1), m.group(2)))
    return rows


def _param_id(node: ast.Call) -> str | None:
    """Return the pytest id of a pytest.param(...) of constants, or its explicit id=."""
    for kw in node.keywords:
        if kw.arg == "id" and isinstance(kw.value, ast.Constant):
            return str(kw.value.value)
    parts = []
    for arg in node.args:
        if not isinstance(arg, ast.Constant):
            return None
        parts.append(str(arg.value))
    return "-".join(parts)


def _is_strict_xfail(node: ast.AST) -> bool:
    return (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "xfail"
            and any(kw.arg == "strict" and isinstance(kw.value, ast.Constant) and kw.value.value is True
                    for kw in node.keywords))


def strict_xfails(root: Path) -> set[str]:
    """Return the node ids of every strict xfail under root/tests, whole tests and single cases."""
    root = Path(root)
    if not (root / "tests").is_dir():
        raise PendingError(f"no tests folder under {root}")
    found = set()
    for path in sorted((root / "tests").glob("test_*.py")):
        rel = path.relative_to(root).as_posix()
        try:
            tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
        except (SyntaxError, UnicodeDecodeError) as exc:
            raise PendingError(f"{rel}: does not parse: {exc}") from exc
        for fn in ast.walk(tree):
            if not isinstance(fn, ast.FunctionDef) or not fn.name.startswith("test_"):
                continue

            # Take whole-test marks
            if any(_is_strict_xfail(d) for d in fn.decorator_list):
                found.add(f"{rel}::{fn.name}")

            # Take marks on single cases
            for call in (n for d in fn.decorator_list for n in ast.walk(d)):
                if (isinstance(call, ast.Call) and isinstance(call.func, ast.Attribute)
                        and call.func.attr == "param"
                        and any(kw.arg == "marks" and any(_is_strict_xfail(m) for m in ast.walk(kw.value))
                                for kw in call.keywords)):
                    pid = _param_id(call)
                    if pid is None:
                        raise PendingError(f"{rel}::{fn.name}: a strict xfail case without a plain id "
                                           "(give pytest.param an id=)")
                    found.add(f"{rel}::{fn.name}[{pid}]")
    return found


def xfail_mismatch(rows: list[Row], root: Path) -> list[str]:
    """Return the strict xfails missing from the list and the listed ones that no longer exist."""
    tree = strict_xfails(root)
    listed = {r.key[len(XFAIL):] for r in rows if r.key.startswith(XFAIL)}
    out = [f"strict xfail not on the list: {n}" for n in sorted(tree - listed)]
    out += [f"listed xfail not in the tests: {n}" for n in sorted(listed - tree)]
    return out


def report(path: Path, root: Path | None = None) -> tuple[str, bool]:
    """Return the printed list and whether it holds no accuracy gate and every strict xfail."""
    rows = read(path)
    out = [f"signoff/pending: {len(rows)} row(s)"]
    bad = [r for r in rows if r.accuracy]
    for r in rows:
        mark = "ACCURACY GATE ON THE LIST  " if r.accuracy else ""
        out.append(f"  {mark}{r.key}  {r.reason}")
    if bad:
        out.append(f"pending: {len(bad)} accuracy gate(s) stand on the list; they must pass instead: "
                   + ", ".join(r.key for r in bad))
    missing = xfail_mismatch(rows, root) if root is not None else []
    out += [f"pending: {m}" for m in missing]
    return "\n".join(out), not bad and not missing
