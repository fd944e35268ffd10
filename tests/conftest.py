"""Session set-up: the extracted netlists that several ngspice tests simulate.

They are the netlist step's own output (escarp.build.make_netlist: Magic, C only, about 1 s a
cell), made here when a fresh clone has no build yet, so that those tests never depend on the
order of `make` targets. An existing file is left as the build wrote it.
"""
from pathlib import Path

import pytest

from escarp import build, cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def extracted_netlists():
    out = ROOT / "build"
    for cell in cells.load_all(ROOT / "cells"):
        if not (out / "netlists" / f"{cell.name}.spice").is_file():
            build.make_netlist(cell, out)
