"""Specification limits"""
from __future__ import annotations

import tomllib
from pathlib import Path

from .jobs import BuildError


def spec_limits(root: Path) -> dict:
    """The specification's arc bounds, from the locked limits file (never typed in here)."""
    path = root / "signoff" / "escarp.limits.toml"
    try:
        lim = tomllib.loads(path.read_text())["limits"]
        return {"arc_error_pct": float(lim["arc_error_pct"]), "arc_error_ps": float(lim["arc_error_ps"])}
    except (FileNotFoundError, KeyError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise BuildError(f"{path}: no arc_error_pct / arc_error_ps under [limits] ({exc!r})") from exc
