"""escarp-bench package"""
from __future__ import annotations

import hashlib
from pathlib import Path

RELEASE = "0.1.0"

# Hash into every cache key
MEASURE_CODE = ("measure.py", "table.py", "ngspice.py", "jobrun.py")


def code_version(base: Path | None = None, files: tuple[str, ...] = MEASURE_CODE) -> str:
    base = Path(base) if base else Path(__file__).resolve().parent
    h = hashlib.sha256()
    for rel in files:
        h.update(rel.encode() + b"\0" + (base / rel).read_bytes() + b"\0")
    return f"{RELEASE}+{h.hexdigest()[:16]}"


CODE_VERSION = code_version(files=MEASURE_CODE + ("jobspec.py", "nldm/clock_to_q.py", "nldm/constraints.py",
                                                  "nldm/pins.py", "nldm/power.py", "nldm/logic.py", "nldm/testbench.py"))
