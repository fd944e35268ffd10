"""Cached job run"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from escarp import cache, ngspice


@dataclass(frozen=True)
class JobResult:
    measures: dict
    hit: bool
    cpu_s: float  # this call's ngspice, 0.0 on a hit
    peak_rss_kb: int  # this call's ngspice, 0 on a hit
    meta: dict = field(default_factory=dict)  # the entry's meta.json
    replaced: str = ""  # damaged entry replaced, and why


_JOB_RE = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")


def run_cached(
    job_name: str,
    deck_text: str,
    expects: dict[str, int | None],
    measure: Callable[[Path], dict],
    build_dir: Path,
    code_version: str,
    timeout_s: float = 1800,
) -> JobResult:
    if not _JOB_RE.match(job_name):
        raise ValueError(f"job name {job_name!r}: letters, digits, _ . - only")
    ngspice.check_expects(expects)

    # Look up the deck's key
    build_dir = Path(build_dir)
    run_dir = build_dir / "runs" / job_name
    deck = ngspice.prepare(deck_text, run_dir)
    k = cache.key(deck, run_dir, code_version)
    store = cache.Cache(build_dir / "cache")
    cached, cached_meta, damage = store.usable(k)
    if cached is not None:
        return JobResult(measures=cached, hit=True, cpu_s=0.0, peak_rss_kb=0, meta=cached_meta)
    replaced = f"cache entry {k} of job {job_name}: {damage}" if damage else ""

    # Run and measure
    result = ngspice.run(deck_text, run_dir, expects, timeout_s=timeout_s)
    measures = measure(result.run_dir)
    if not isinstance(measures, dict) or not measures:
        raise ngspice.JobError(deck, [f"measure returned {type(measures).__name__} {measures!r:.80}, not a non-empty dict"])

    # Cache nothing if an input changed during the run, because its measures would be misfiled.
    if cache.key(deck, run_dir, code_version) != k:
        raise ngspice.JobError(deck, ["an input file changed during the run; nothing cached"])

    # Store the entry
    meta = {
        "job": job_name,
        "cpu_s": result.cpu_s,
        "peak_rss_kb": result.peak_rss_kb,
        "ngspice_version": ngspice.ngspice_version(),
        "code_version": code_version,
        "rows": result.rows,
    }
    store.put(k, measures, meta)
    return JobResult(measures=measures, hit=False, cpu_s=result.cpu_s, peak_rss_kb=result.peak_rss_kb, meta=meta,
                     replaced=replaced)
