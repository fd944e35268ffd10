"""Runs independent ngspice jobs over a process pool (architecture §4, DR3, DR6).

-j defaults to min(cores, available memory / the peak RSS last recorded for a job); each job is one
ngspice process in its own run folder, cached by the key of its expanded deck.
"""
from __future__ import annotations

import hashlib
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

import escarp
from .jobrun import run_cached

# Until a job has been measured here: one dfxtp_1 process with one transient peaks at ~80 MB
# (architecture §9); the record below replaces it after the first run.
FIRST_PEAK_KB = 200_000


class BuildError(Exception):
    pass


@dataclass
class Outcome:
    name: str
    measures: dict
    hit: bool
    cpu_s: float            # of this call's process; 0 on a cache hit
    peak_rss_kb: int
    transients: int
    recorded_cpu_s: float = 0.0   # the job's own cost: this call's, or the cached run's (its meta.json)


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
    """The shared measurement code plus the module that holds this job's measure function."""
    func = getattr(measure, "func", measure)
    path = Path(sys.modules[func.__module__].__file__).resolve()
    base = Path(escarp.__file__).resolve().parent
    if path.is_relative_to(base):
        return escarp.code_version(files=escarp.MEASURE_CODE + (path.relative_to(base).as_posix(),))
    # A measure function from outside the package (a test's): its own file's bytes stand in.
    return escarp.code_version(files=escarp.MEASURE_CODE) + "+" + hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def _one(spec, build_dir: str) -> Outcome:
    try:
        r = run_cached(spec.name, spec.deck, spec.expects, spec.measure, Path(build_dir),
                       job_code_version(spec.measure))
    except Exception as exc:
        # The pool pickles exceptions back to the parent; the message is what matters.
        raise BuildError(f"{type(exc).__name__}: {exc}") from None
    try:
        recorded = r.cpu_s if not r.hit else float(r.meta["cpu_s"])
    except (KeyError, TypeError, ValueError):
        raise BuildError(f"{spec.name}: cached entry without its cpu_s record") from None
    return Outcome(spec.name, r.measures, r.hit, r.cpu_s, r.peak_rss_kb, len(spec.expects), recorded)


def run_all(specs: list, build_dir: Path, jobs: int | None = None, label: str = "jobs") -> list[Outcome]:
    """Outcomes in the order of `specs`; any failed job fails the whole call, naming every failure."""
    if not specs:
        return []
    names = [s.name for s in specs]
    if len(set(names)) != len(names):
        raise BuildError("two jobs share a run folder name")
    jobs = jobs or default_jobs(build_dir)
    results: dict[str, Outcome] = {}
    failures: list[str] = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_one, s, str(build_dir)): s for s in specs}
        for fut in tqdm(as_completed(futs), total=len(futs), desc=label, unit="job",
                        file=sys.stderr, disable=None):
            spec = futs[fut]
            try:
                results[spec.name] = fut.result()
            except Exception as exc:  # every failure is reported, none becomes a number
                failures.append(f"job {spec.name} failed (deck {build_dir / 'runs' / spec.name / 'deck.sp'}):\n{exc}")
    if failures:
        raise BuildError("\n".join(failures))
    peak = max(o.peak_rss_kb for o in results.values())
    rec = _rss_record(build_dir)
    if peak > 0:
        rec.parent.mkdir(parents=True, exist_ok=True)
        old = 0
        try:
            old = int(json.loads(rec.read_text())["peak_rss_kb"])
        except (FileNotFoundError, KeyError, ValueError):
            pass
        rec.write_text(json.dumps({"peak_rss_kb": max(old, peak)}) + "\n")
    return [results[n] for n in names]
