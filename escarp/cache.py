"""Job cache"""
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


# Memoise no file modified within _RACY_S, because a same-size rewrite in one mtime tick looks unchanged.
_RACY_S = 2.0
_bytes_memo: dict[tuple[str, int, int], bytes] = {}
_digest_memo: dict[tuple[str, int, int], str] = {}


def _stat_key(path: Path) -> tuple[tuple[str, int, int], bool]:
    st = path.stat()
    stable = (time.time_ns() - st.st_mtime_ns) > _RACY_S * 1e9
    return (str(path), st.st_size, st.st_mtime_ns), stable


def read_bytes(path: Path) -> bytes:
    """Return the file's bytes, memoised within the process; raise CacheError if it cannot be read."""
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
    """Return the sha256 of a file, memoised like read_bytes."""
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
    """Return the quoted or bare arguments of a .lib or .include line."""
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
    """Return the lines between `.lib <section>` and its `.endl` in a library file."""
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


# Parsed text and references
_Plan = list[bytes | tuple[str, str, str | None]]
_plan_memo: dict[tuple[tuple[str, int, int], str | None], _Plan] = {}


def _parse(path: Path, lines: list[bytes]) -> _Plan:
    parsed: _Plan = []
    text: list[bytes] = []

    # Follow called .lib sections only
    in_def = False

    def ref(item: tuple[str, str, str | None]) -> None:
        parsed.append(b"".join(text))
        text.clear()
        parsed.append(item)

    for ln in lines:
        text.append(ln)

        # Skip comments, .control and .endc
        stripped = ln.lstrip()
        if stripped.startswith(b"*") or _CONTROL_RE.match(ln):
            continue

        # Follow .lib and .include lines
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

        # Follow file= arguments
        if in_def or b"=" not in ln:
            continue
        for fm in _FILE_RE.finditer(ln):
            name = next(g for g in fm.groups() if g is not None)
            ref(("file", name.decode("utf-8", errors="surrogateescape"), None))
    parsed.append(b"".join(text))
    return parsed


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
    parsed = _parse(path, lines)
    if stable:
        _plan_memo[memo_key] = parsed
    return parsed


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
        # Hash every existing candidate, because ngspice opens file= relative to the run folder.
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
    """Return the deck with every .lib section, .include and file= inlined, after the run folder's .spiceinit."""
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
    """Entries `<root>/<key>/measures.json` and `meta.json`"""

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
            return None
        return value if isinstance(value, dict) else None

    def meta(self, k: str) -> dict | None:
        try:
            value = json.loads((self._dir(k) / "meta.json").read_text(), parse_constant=_reject_constant)
        except (OSError, UnicodeDecodeError, ValueError):
            return None
        return value if isinstance(value, dict) else None

    def usable(self, k: str) -> tuple[dict | None, dict | None, str]:
        """Return (measures, meta, why not) of an entry; a hit needs both records and the meta's cpu_s."""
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
        measures_text = json.dumps(measures, indent=1, sort_keys=True, allow_nan=False)
        meta_text = json.dumps(meta, indent=1, sort_keys=True, allow_nan=False)
        d = self._dir(k)
        d.mkdir(parents=True, exist_ok=True)

        # Write the marker measures.json last
        write_atomic(d / "meta.json", meta_text)
        write_atomic(d / "measures.json", measures_text)
