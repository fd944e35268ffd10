"""Test session set-up"""
from pathlib import Path

import pytest

from escarp import build, cells

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def extracted_netlists():
    """The extracted netlists several ngspice tests simulate, so that none depends on the order of `make` targets"""
    # Extract only what a fresh clone lacks (Magic, C only, about 1 s a cell)
    out = ROOT / "build"
    for cell in cells.load_all(ROOT / "cells"):
        if not (out / "netlists" / f"{cell.name}.spice").is_file():
            build.make_netlist(cell, out)
