"""ngspice runs"""
from __future__ import annotations

import ctypes
import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

# Leave "Dynamic gmin stepping failed" alone, because a healthy op may print it.
FAIL_PATTERNS: tuple[str, ...] = (
    "aborted",
    "failed!",
    "Timestep too small",
    "singular",
    "Error",
    "error:",
)

# Set num_threads=1, because this ngspice 45 build runs two threads whatever OMP_NUM_THREADS says.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
DECK_NAME = "deck.sp"
LOG_NAME = "ngspice.log"
SENTINEL = "ESCARP_END"

_SENTINEL_RE = re.compile(rf"^\s*{SENTINEL}\s+(\S+)(?:\s+(\S+))?\s*$")
_ID_RE = re.compile(r"^[A-Za-z0-9_]+$")
_VERSION_RE = re.compile(r"\bngspice-(\S+)")
_LOG_TAIL = 20


class JobError(RuntimeError):
    """A job that did not pass: the deck, what was wrong and the log lines that show it."""

    def __init__(self, deck: Path | None, problems: list[str], lines: list[str] | None = None):
        self.deck = deck
        self.problems = list(problems)
        self.lines = list(lines or [])
        text = f"{deck if deck is not None else '<no deck>'}: " + "; ".join(self.problems)
        if self.lines:
            text += "\n" + "\n".join("    " + ln for ln in self.lines)
        super().__init__(text)


@dataclass(frozen=True)
class RunResult:
    run_dir: Path
    log: str
    cpu_s: float  # user + system
    peak_rss_kb: int  # ru_maxrss
    rows: dict[str, int] = field(default_factory=dict)  # by analysis id


_binary_cache: dict[str, Path] = {}
_version_cache: dict[Path, str] = {}


def ngspice_binary() -> Path:
    """Return the ngspice executable, $NGSPICE (a path or a name on PATH) or else `ngspice`."""
    name = os.environ.get("NGSPICE") or "ngspice"
    if name in _binary_cache:
        return _binary_cache[name]
    found = shutil.which(name)
    if found is None:
        raise JobError(None, [f"ngspice not found (looked for {name!r} on PATH)"])
    path = Path(found).resolve()
    _binary_cache[name] = path
    return path


def ngspice_version() -> str:
    """Return the version that ngspice -v prints, e.g. '45'."""
    binary = ngspice_binary()
    if binary in _version_cache:
        return _version_cache[binary]
    try:
        proc = subprocess.run(
            [str(binary), "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL
        )
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise JobError(None, [f"{binary} -v did not run: {exc}"]) from exc
    m = _VERSION_RE.search(proc.stdout + proc.stderr)
    if proc.returncode != 0 or m is None:
        raise JobError(None, [f"{binary} -v gave no version (status {proc.returncode})"],
                       (proc.stdout + proc.stderr).splitlines()[-_LOG_TAIL:])
    _version_cache[binary] = m.group(1)
    return m.group(1)


def check_expects(expects: dict[str, int | None]) -> None:
    if not expects:
        raise ValueError("a job must expect at least one analysis id")
    for ident, rows in expects.items():
        if not isinstance(ident, str) or not _ID_RE.match(ident):
            raise ValueError(f"analysis id {ident!r}: letters, digits and _ only")
        if rows is not None and (isinstance(rows, bool) or not isinstance(rows, int) or rows < 1):
            raise ValueError(f"analysis {ident}: expected rows must be a positive int or None, not {rows!r}")


def prepare(deck_text: str, run_dir: Path) -> Path:
    """Empty run_dir and write deck.sp and .spiceinit into it; return the deck's path."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        if not run_dir.is_dir():
            raise JobError(run_dir / DECK_NAME, [f"run folder {run_dir} is not a folder"])
        entries = list(run_dir.iterdir())
        # Empty only a run folder
        if entries and not (run_dir / DECK_NAME).is_file():
            raise JobError(run_dir / DECK_NAME, [f"refusing to empty {run_dir}: it holds no {DECK_NAME}"])
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / DECK_NAME
    deck.write_text(deck_text)
    return deck


def _env() -> dict[str, str]:
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    # Set LC_ALL=C, because a decimal comma from printf would garble every .dat file.
    env["LC_ALL"] = "C"
    return env


def _wait(pid: int, deadline: float) -> tuple[int, object] | None:
    """Return wait4's status and usage of pid, or None if the deadline passes first."""
    delay = 0.002
    while True:
        wpid, status, ru = os.wait4(pid, os.WNOHANG)
        if wpid == pid:
            return status, ru
        now = time.monotonic()
        if now >= deadline:
            return None
        time.sleep(min(delay, deadline - now))
        delay = min(delay * 2, 0.05)


_current: subprocess.Popen | None = None     # the ngspice running now


def die_with_parent(sig: int = signal.SIGKILL) -> None:
    """Have Linux send sig to this process when its parent ends (prctl PR_SET_PDEATHSIG)."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(1, int(sig), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def kill_current() -> None:
    """Kill the ngspice that this process runs now, if any."""
    proc = _current
    if proc is not None and proc.returncode is None:
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def _kill_and_reap(proc: subprocess.Popen) -> tuple[int, object]:
    try:
        os.killpg(proc.pid, signal.SIGKILL)  # the child's own session
    except ProcessLookupError:
        pass
    _, status, ru = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return status, ru


def run(
    deck_text: str,
    run_dir: Path,
    expects: dict[str, int | None],
    timeout_s: float = 1800,
) -> RunResult:
    """Run one deck in its own run folder; raise JobError unless check_run passes it."""
    global _current
    check_expects(expects)
    run_dir = Path(run_dir).resolve()
    deck = prepare(deck_text, run_dir)
    binary = ngspice_binary()
    log_path = run_dir / LOG_NAME

    # Run ngspice in its session
    with open(log_path, "wb") as log_file:
        try:
            proc = subprocess.Popen(
                [str(binary), "-b", DECK_NAME],
                cwd=run_dir,
                env=_env(),
                stdin=subprocess.DEVNULL,
                stdout=log_file,
                stderr=subprocess.STDOUT,
                start_new_session=True,
                preexec_fn=die_with_parent,
            )
        except OSError as exc:
            raise JobError(deck, [f"ngspice did not start: {exc}"]) from exc
        _current = proc
        timed_out = False
        try:
            reaped = _wait(proc.pid, time.monotonic() + timeout_s)
            if reaped is None:
                timed_out = True
                status, ru = _kill_and_reap(proc)
            else:
                status, ru = reaped
                proc.returncode = os.waitstatus_to_exitcode(status)
        except BaseException:
            if proc.returncode is None:
                _kill_and_reap(proc)
            raise
        finally:
            _current = None

    # Judge the run
    log = log_path.read_bytes().decode("utf-8", errors="replace")
    cpu_s = ru.ru_utime + ru.ru_stime
    if timed_out:
        raise JobError(deck, [f"time-out after {timeout_s:g} s (killed; cpu {cpu_s:.2f} s)"],
                       log.splitlines()[-_LOG_TAIL:])
    rows = check_run(deck, log, proc.returncode, expects)
    return RunResult(run_dir=run_dir, log=log, cpu_s=cpu_s, peak_rss_kb=int(ru.ru_maxrss), rows=rows)


def dat_rows(path: Path) -> int:
    """Return the data lines of a wrdata file; raise ValueError unless they are finite numbers."""
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path.name}: empty")
    if _numbers(lines[0]) is not None:
        raise ValueError(f"{path.name}: no header line (set wr_vecnames)")
    width = len(lines[0].split())
    for n, ln in enumerate(lines[1:], start=2):
        values = _numbers(ln)
        if values is None or len(values) != width:
            raise ValueError(f"{path.name} line {n}: not {width} numbers: {ln.strip()[:80]!r}")
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path.name} line {n}: non-finite value: {ln.strip()[:80]!r}")
    return len(lines) - 1


def _numbers(line: str) -> list[float] | None:
    try:
        return [float(tok) for tok in line.split()]
    except ValueError:
        return None


def _exact_int(token: str | None) -> int | None:
    # Take no count beyond 999999 rows, because ngspice prints $&n with %G and rounds it.
    if token is None or not re.fullmatch(r"\d+", token):
        return None
    return int(token)


def check_run(deck: Path, log: str, returncode: int, expects: dict[str, int | None]) -> dict[str, int]:
    """Return the rows by analysis id; raise JobError unless the run passes."""
    # Judge the log too, because ngspice 45 exits 0 after an aborted analysis.
    problems: list[str] = []
    shown: list[str] = []
    log_lines = log.splitlines()
    if returncode != 0:
        problems.append(f"ngspice exited with status {returncode}")
    bad = [ln for ln in log_lines if any(p in ln for p in FAIL_PATTERNS)]
    if bad:
        problems.append(f"{len(bad)} failure line(s) in the log")
        shown.extend(bad)

    # Collect the sentinels
    seen: dict[str, list[str | None]] = {}
    for ln in log_lines:
        m = _SENTINEL_RE.match(ln)
        if m:
            seen.setdefault(m.group(1), []).append(m.group(2))
        elif SENTINEL in ln:
            problems.append("garbled sentinel line")
            shown.append(ln)

    # Check each analysis
    rows: dict[str, int] = {}
    for ident in sorted(set(seen) - set(expects)):
        problems.append(f"sentinel for unexpected analysis {ident!r}")
    for ident, expected in expects.items():
        tokens = seen.get(ident, [])
        if not tokens:
            problems.append(f"no sentinel for analysis {ident!r}")
            continue
        if len(tokens) > 1:
            problems.append(f"sentinel for {ident!r} printed {len(tokens)} times")
            continue
        n = _exact_int(tokens[0])
        if n is None:
            problems.append(f"analysis {ident!r}: sentinel rows {tokens[0]!r} are not an exact count")
            continue
        if n < 1:
            problems.append(f"analysis {ident!r}: sentinel says {n} rows")
            continue
        if expected is not None and n != expected:
            problems.append(f"analysis {ident!r}: {n} rows, expected {expected}")
        dat = deck.parent / f"{ident}.dat"
        if not dat.is_file():
            problems.append(f"analysis {ident!r}: {dat.name} missing")
        else:
            try:
                in_file = dat_rows(dat)
            except (OSError, ValueError) as exc:
                problems.append(f"analysis {ident!r}: {exc}")
            else:
                if in_file != n:
                    problems.append(f"analysis {ident!r}: {dat.name} holds {in_file} rows, sentinel says {n}")
        rows[ident] = n

    if problems:
        if not shown:
            shown = log_lines[-_LOG_TAIL:]
        raise JobError(deck, problems, shown)
    return rows
