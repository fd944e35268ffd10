"""escarp-bench: current-source models and NLDM Liberty of sky130_fd_sc_hd sequential cells, from ngspice."""
from __future__ import annotations

import hashlib
from pathlib import Path

RELEASE = "0.1.0"

# The code that turns a job's ngspice output into measures. Its bytes are part of every cache key
# (DR1): a changed measurement must never be served a result that the old one computed. Each job
# adds the module of its own measure function (escarp.jobs.job_code_version).
MEASURE_CODE = ("measure.py", "table.py", "ngspice.py", "jobrun.py")


def code_version(base: Path | None = None, files: tuple[str, ...] = MEASURE_CODE) -> str:
    base = Path(base) if base else Path(__file__).resolve().parent
    h = hashlib.sha256()
    for rel in files:
        h.update(rel.encode() + b"\0" + (base / rel).read_bytes() + b"\0")
    return f"{RELEASE}+{h.hexdigest()[:16]}"


CODE_VERSION = code_version(files=MEASURE_CODE + ("jobspec.py", "nldm/clock_to_q.py", "nldm/constraints.py",
                                                  "nldm/pins.py", "nldm/power.py", "nldm/logic.py", "nldm/testbench.py"))
