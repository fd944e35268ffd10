"""Signoff configuration tests"""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def widened(config: dict) -> list[str]:
    found = []
    models = config.get("models", {})
    for key in ("wider", "differs"):
        if key in models:
            found.append(f"models.{key}")
    return found


def test_configs_exist():
    assert ROOT / "signoff" / "escarp.toml" in CONFIGS


@pytest.mark.parametrize("path", CONFIGS, ids=lambda p: p.name)
def test_no_wider_bound(path):
    assert widened(tomllib.loads(path.read_text())) == []


def test_a_wider_bound_is_caught():
    config = tomllib.loads('[models]\nwider = {slew = {factor = 2, reason = "five-stage clock path"}}\n')
    assert widened(config) == ["models.wider"]
    assert widened(tomllib.loads('[models]\ndiffers = {hold = "x"}\n')) == ["models.differs"]
