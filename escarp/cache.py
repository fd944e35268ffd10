"""The job cache: build/cache/<key>/measures.json, keyed by everything that reaches ngspice (DR1).

key = sha256 over the expanded deck (every `.lib <file> <section>` section, `.include`/`.inc`,
`file=` file and the run folder's .spiceinit, recursively), the ngspice binary and escarp's
CODE_VERSION. Absolute paths of resolved files are not hashed, only the deck's own text and the
bytes reached, so a cache copied to another checkout still hits.
"""

from __future__ import annotations

import hashlib
import json
import os
import re
import time
from pathlib import Path

from escarp.folder import write_atomic
from escarp.ngspice import ngspice_binary


class CacheError(RuntimeError):
    pass


# File bytes memoised by (path, size, mtime_ns). A file modified within _RACY_S of its read is not
# memoised: a same-size rewrite inside one mtime tick would otherwise return stale bytes (the
# "racily clean" case of git's index). The kit's model files are old and memoise; fresh run files re-read.
_RACY_S = 2.0
_bytes_memo: dict[tuple[str, int, int], bytes] = {}
_digest_memo: dict[tuple[str, int, int], str] = {}


def _stat_key(path: Path) -> tuple[tuple[str, int, int], bool]:
    st = path.stat()
    stable = (time.time_ns() - st.st_mtime_ns) > _RACY_S * 1e9
    return (str(path), st.st_size, st.st_mtime_ns), stable


def read_bytes(path: Path) -> bytes:
    """The file's bytes, memoised within the process; a missing file raises CacheError."""
    try:
        k, stable = _stat_key(path)
        if k in _bytes_memo:
            return _bytes_memo[k]
        data = path.read_bytes()
    except OSError as exc:
        raise CacheError(f"cannot read {path}: {exc.strerror or exc}") from exc
    if stable and len(data) == k[1]:
        _bytes_memo[k] = data
    return data


def file_digest(path: Path) -> str:
    """sha256 of a file, memoised like read_bytes (for the ngspice binary)."""
    try:
        k, stable = _stat_key(path)
        if k in _digest_memo:
            return _digest_memo[k]
        h = hashlib.sha256()
        with open(path, "rb") as f:
            for block in iter(lambda: f.read(1 << 20), b""):
                h.update(block)
    except OSError as exc:
        raise CacheError(f"cannot read {path}: {exc.strerror or exc}") from exc
    digest = h.hexdigest()
    if stable:
        _digest_memo[k] = digest
    return digest


_DIRECTIVE_RE = re.compile(rb"^\s*(\.(?:include|inc|lib|endl))(?=\s|$)(.*)$", re.IGNORECASE)
_FILE_RE = re.compile(rb"""\bfile\s*=\s*(?:"([^"]*)"|'([^']*)'|([^\s)]+))""", re.IGNORECASE)
_CONTROL_RE = re.compile(rb"^\s*\.(control|endc)\b", re.IGNORECASE)


def _args(rest: bytes) -> list[str]:
    """Arguments of a .lib/.include line: quoted or bare tokens."""
    out = []
    for m in re.finditer(rb""""([^"]*)"|'([^']*)'|(\S+)""", rest):
        tok = next(g for g in m.groups() if g is not None)
        out.append(tok.decode("utf-8", errors="surrogateescape"))
    return out


def _resolve(name: str, base: Path) -> Path:
    p = Path(os.path.expanduser(os.path.expandvars(name)))
    if "$" in str(p):
        raise CacheError(f"unexpanded variable in {name!r} (seen from {base})")
    return p if p.is_absolute() else base / p


def _section(path: Path, lines: list[bytes], section: str) -> list[bytes]:
    """The lines between `.lib <section>` and its `.endl` in a library file."""
    start = None
    for i, ln in enumerate(lines):
        m = _DIRECTIVE_RE.match(ln)
        if not m:
            continue
        kw = m.group(1).lower()
        args = _args(m.group(2))
        if start is None and kw == b".lib" and len(args) == 1 and args[0].lower() == section.lower():
            start = i + 1
        elif start is not None and kw == b".endl":
            return lines[start:i]
    if start is None:
        raise CacheError(f"{path}: no section .lib {section}")
    raise CacheError(f"{path}: section .lib {section} has no .endl")


# A parsed file (or one section of it): literal text interleaved with references to follow,
# ("lib", name, section), ("inc", name, None) or ("file", name, None). Names are resolved at walk time.
_Plan = list[bytes | tuple[str, str, str | None]]
_plan_memo: dict[tuple[tuple[str, int, int], str | None], _Plan] = {}


def _parse(path: Path, lines: list[bytes]) -> _Plan:
    plan: _Plan = []
    text: list[bytes] = []
    in_def = False  # inside a `.lib name` ... `.endl` definition: followed only when `.lib file name` calls it

    def ref(item: tuple[str, str, str | None]) -> None:
        plan.append(b"".join(text))
        text.clear()
        plan.append(item)

    for ln in lines:
        text.append(ln)
        stripped = ln.lstrip()
        if stripped.startswith(b"*") or _CONTROL_RE.match(ln):
            continue
        if stripped.startswith(b"."):
            m = _DIRECTIVE_RE.match(ln)
            if m:
                kw = m.group(1).lower()
                args = _args(m.group(2))
                if kw == b".endl":
                    in_def = False
                elif kw == b".lib" and len(args) == 1:
                    in_def = True
                elif in_def:
                    pass
                elif kw == b".lib":
                    if len(args) != 2:
                        raise CacheError(f"{path}: cannot read {ln.strip()!r}")
                    ref(("lib", args[0], args[1]))
                else:
                    if len(args) != 1:
                        raise CacheError(f"{path}: cannot read {ln.strip()!r}")
                    ref(("inc", args[0], None))
                continue
        if in_def or b"=" not in ln:
            continue
        for fm in _FILE_RE.finditer(ln):
            name = next(g for g in fm.groups() if g is not None)
            ref(("file", name.decode("utf-8", errors="surrogateescape"), None))
    plan.append(b"".join(text))
    return plan


def _plan(path: Path, section: str | None) -> _Plan:
    try:
        k, stable = _stat_key(path)
    except OSError as exc:
        raise CacheError(f"cannot read {path}: {exc.strerror or exc}") from exc
    memo_key = (k, section.lower() if section else None)
    if memo_key in _plan_memo:
        return _plan_memo[memo_key]
    lines = read_bytes(path).splitlines(keepends=True)
    if section is not None:
        lines = _section(path, lines, section)
    plan = _parse(path, lines)
    if stable:
        _plan_memo[memo_key] = plan
    return plan


class _Expander:
    def __init__(self, run_dir: Path):
        self.run_dir = run_dir
        self.stack: list[tuple[Path, str | None]] = []

    def walk(self, path: Path, section: str | None, out: list[bytes]) -> None:
        ident = (path.resolve(), section.lower() if section else None)
        if ident in self.stack:
            raise CacheError(f"include cycle at {path}" + (f" section {section}" if section else ""))
        self.stack.append(ident)
        base = path.parent
        for item in _plan(path, section):
            if isinstance(item, bytes):
                out.append(item)
                continue
            kind, name, sec = item
            if kind == "file":
                self.data_file(name, base, out)
                continue
            label = f".lib {sec}" if kind == "lib" else ".include"
            out.append(f"\n* escarp-expand {label}\n".encode())
            self.walk(_resolve(name, base), sec, out)
            out.append(f"\n* escarp-expand end {label}\n".encode())
        self.stack.pop()

    def data_file(self, name: str, base: Path, out: list[bytes]) -> None:
        # ngspice opens file= relative to its working folder (the run folder); the brief resolves
        # against the including file. Hash every candidate that exists: more inputs, never a false hit.
        candidates: list[Path] = []
        for folder in (base, self.run_dir):
            p = _resolve(name, folder)
            if p.is_file() and p.resolve() not in [c.resolve() for c in candidates]:
                candidates.append(p)
        if not candidates:
            raise CacheError(f"file={name!r} not found (from {base})")
        for p in candidates:
            data = read_bytes(p)
            out.append(f"\n* escarp-expand file= {len(data)}\n".encode())
            out.append(data)


def expand(deck_path: Path, run_dir: Path) -> bytes:
    """The deck with every .lib section, .include and file= file inlined, plus the run folder's .spiceinit."""
    run_dir = Path(run_dir)
    spiceinit = read_bytes(run_dir / ".spiceinit")
    out: list[bytes] = [f"* escarp-expand .spiceinit {len(spiceinit)}\n".encode(), spiceinit,
                        b"\n* escarp-expand deck\n"]
    _Expander(run_dir).walk(Path(deck_path), None, out)
    return b"".join(out)


def key(deck_path: Path, run_dir: Path, code_version: str) -> str:
    h = hashlib.sha256()
    for part in (
        b"escarp-cache-key 1",
        expand(deck_path, run_dir),
        file_digest(ngspice_binary()).encode(),
        code_version.encode(),
    ):
        h.update(len(part).to_bytes(8, "little"))
        h.update(part)
    return h.hexdigest()


_KEY_RE = re.compile(r"^[0-9a-f]{64}$")


def _reject_constant(name: str):
    raise ValueError(f"non-finite number {name}")


class Cache:
    """`<root>/<key>/measures.json` and `meta.json`; measures.json is written last and marks an entry."""

    def __init__(self, root: Path):
        self.root = Path(root)

    def _dir(self, k: str) -> Path:
        if not _KEY_RE.match(k):
            raise ValueError(f"not a cache key: {k!r}")
        return self.root / k

    def get(self, k: str) -> dict | None:
        path = self._dir(k) / "measures.json"
        try:
            value = json.loads(path.read_text(), parse_constant=_reject_constant)
        except FileNotFoundError:
            return None
        except (OSError, UnicodeDecodeError, ValueError):
            return None  # a corrupt entry is a miss, never a value
        return value if isinstance(value, dict) else None

    def meta(self, k: str) -> dict | None:
        try:
            value = json.loads((self._dir(k) / "meta.json").read_text(), parse_constant=_reject_constant)
        except (OSError, UnicodeDecodeError, ValueError):
            return None
        return value if isinstance(value, dict) else None

    def usable(self, k: str) -> tuple[dict | None, dict | None, str]:
        """(measures, meta, why not) of an entry: a hit needs both records and the meta's cpu_s."""
        if not self._dir(k).is_dir():
            return None, None, ""
        measures, meta = self.get(k), self.meta(k)
        if measures is None:
            return None, None, "measures.json missing or unreadable"
        if meta is None:
            return None, None, "meta.json missing or unreadable"
        cpu = meta.get("cpu_s")
        if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or not cpu >= 0:
            return None, None, f"meta.json without a cpu_s record ({cpu!r})"
        return measures, meta, ""

    def put(self, k: str, measures: dict, meta: dict) -> None:
        if not isinstance(measures, dict):
            raise TypeError("measures must be a dict")
        # allow_nan=False: a NaN or inf measure raises here and is never stored.
        measures_text = json.dumps(measures, indent=1, sort_keys=True, allow_nan=False)
        meta_text = json.dumps(meta, indent=1, sort_keys=True, allow_nan=False)
        d = self._dir(k)
        d.mkdir(parents=True, exist_ok=True)
        write_atomic(d / "meta.json", meta_text)
        write_atomic(d / "measures.json", measures_text)
