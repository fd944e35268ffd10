"""Job pool"""
from __future__ import annotations

import hashlib
import json
import os
import signal
import sys
import threading
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

import escarp
from .jobrun import run_cached
from .ngspice import die_with_parent, kill_current
from .folder import write_atomic

# Peak assumed before a record
FIRST_PEAK_KB = 200_000


class BuildError(Exception):
    pass


class Stopped(BuildError):
    """SIGTERM or SIGINT reached the build; every worker and ngspice of it has been ended."""


@dataclass
class Outcome:
    name: str
    measures: dict
    hit: bool
    cpu_s: float            # this call's, 0 on a hit
    peak_rss_kb: int
    transients: int
    recorded_cpu_s: float = 0.0   # this call's or the cached run's
    replaced: str = ""            # damaged entry replaced


def _available_kb() -> int:
    with open("/proc/meminfo") as f:
        for line in f:
            if line.startswith("MemAvailable:"):
                return int(line.split()[1])
    raise BuildError("no MemAvailable in /proc/meminfo")


def _rss_record(build_dir: Path) -> Path:
    return build_dir / "cache" / "peak_rss.json"


def default_jobs(build_dir: Path) -> int:
    try:
        peak = int(json.loads(_rss_record(build_dir).read_text())["peak_rss_kb"])
    except (FileNotFoundError, KeyError, ValueError):
        peak = FIRST_PEAK_KB
    cores = os.cpu_count() or 1
    return max(1, min(cores, _available_kb() // max(peak, 1)))


def job_code_version(measure) -> str:
    """Return the code version of the shared measurement code and the job's measure module."""
    func = getattr(measure, "func", measure)
    path = Path(sys.modules[func.__module__].__file__).resolve()
    base = Path(escarp.__file__).resolve().parent
    if path.is_relative_to(base):
        return escarp.code_version(files=escarp.MEASURE_CODE + (path.relative_to(base).as_posix(),))

    # Hash an outside measure file
    return escarp.code_version(files=escarp.MEASURE_CODE) + "+" + hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def _one(spec, build_dir: str) -> Outcome:
    try:
        r = run_cached(spec.name, spec.deck, spec.expects, spec.measure, Path(build_dir),
                       job_code_version(spec.measure))
    except Exception as exc:
        # Send back the message alone
        raise BuildError(f"{type(exc).__name__}: {exc}") from None
    recorded = float(r.meta["cpu_s"]) if r.hit else r.cpu_s
    return Outcome(spec.name, r.measures, r.hit, r.cpu_s, r.peak_rss_kb, len(spec.expects), recorded, r.replaced)


def _worker_init(parent: int) -> None:
    # Ignore SIGINT and end on SIGTERM, so that a worker never goes on to a queued job.
    die_with_parent(signal.SIGTERM)
    if os.getppid() != parent:
        os._exit(1)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _worker_stop)


def _worker_stop(signum, frame):
    kill_current()
    os._exit(128 + signum)


def _raise_stop(signum, frame):
    raise Stopped(signal.Signals(signum).name)


def _end_workers(pool: ProcessPoolExecutor) -> None:
    """Terminate every worker, each killing its ngspice, then reap them."""
    procs = list((getattr(pool, "_processes", None) or {}).values())
    for p in procs:
        if p.is_alive():
            p.terminate()
    for p in procs:
        p.join(5)
        if p.is_alive():
            p.kill()
            p.join(5)
    pool.shutdown(wait=False, cancel_futures=True)


def run_all(specs: list, build_dir: Path, jobs: int | None = None, label: str = "jobs") -> list[Outcome]:
    """Return the outcomes in the order of `specs`; raise BuildError naming every failed job."""
    if not specs:
        return []
    names = [s.name for s in specs]
    if len(set(names)) != len(names):
        raise BuildError("two jobs share a run folder name")
    jobs = default_jobs(build_dir) if jobs is None else jobs
    results: dict[str, Outcome] = {}
    failures: list[str] = []
    if not isinstance(jobs, int) or jobs < 1:
        raise BuildError(f"-j {jobs}: the number of parallel jobs must be 1 or more")

    # Turn SIGTERM into an exception
    main = threading.current_thread() is threading.main_thread()
    old_term = signal.signal(signal.SIGTERM, _raise_stop) if main else None
    pool = ProcessPoolExecutor(max_workers=jobs, initializer=_worker_init, initargs=(os.getpid(),))
    try:
        futs = {pool.submit(_one, s, str(build_dir)): s for s in specs}
        bar = tqdm(as_completed(futs), total=len(futs), desc=label, unit="job", file=sys.stderr, disable=None)
        for fut in bar:
            spec = futs[fut]
            try:
                results[spec.name] = fut.result()
            except Exception as exc:
                failures.append(f"job {spec.name} failed (deck {build_dir / 'runs' / spec.name / 'deck.sp'}):\n{exc}")
                continue
            if results[spec.name].replaced:
                bar.write(f"escarp: replaced {results[spec.name].replaced}", file=sys.stderr)
    except BaseException as exc:
        _end_workers(pool)
        if isinstance(exc, (KeyboardInterrupt, Stopped)):
            how = "SIGINT" if isinstance(exc, KeyboardInterrupt) else exc.args[0]
            raise Stopped(f"stopped by {how}: every worker and ngspice ended, finished jobs cached") from None
        raise
    else:
        pool.shutdown(wait=True)
    finally:
        if main:
            signal.signal(signal.SIGTERM, old_term)
    if failures:
        raise BuildError("\n".join(failures))

    # Report the group
    hits = sum(o.hit for o in results.values())
    print(f"escarp: {label}: {len(results)} jobs, {len(results) - hits} run, {hits} from the cache", file=sys.stderr)

    # Record the peak RSS
    peak = max(o.peak_rss_kb for o in results.values())
    rec = _rss_record(build_dir)
    if peak > 0:
        rec.parent.mkdir(parents=True, exist_ok=True)
        old = 0
        try:
            old = int(json.loads(rec.read_text())["peak_rss_kb"])
        except (FileNotFoundError, KeyError, ValueError):
            pass
        write_atomic(rec, json.dumps({"peak_rss_kb": max(old, peak)}) + "\n")
    return [results[n] for n in names]
