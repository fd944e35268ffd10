"""CSM training ramps"""
from __future__ import annotations

import math

import numpy as np

from .. import waveforms

# Keep these off the NLDM slew axis and 10 % from every case's ramp (tests/test_waveforms.py).
SLEWS_S = (40e-12, 250e-12)
LOAD_F = 5e-15

# Bound on tau's spread
TAU_SPREAD_PCT = 5.0
TAU_SPREAD_S = 2e-12


class TauError(ValueError):
    pass


def ramp_recipe(slew_s: float, edge: str, thr) -> waveforms.Recipe:
    """A training ramp as a waveform recipe, whose rendered hash compares with a case's."""
    from ..measure import FALL, RISE, ramp_full_time
    full = ramp_full_time(slew_s, RISE if edge == "rise" else FALL, thr)
    return waveforms.recipe_from_dict(f"training_{slew_s * 1e12:g}ps_{edge}",
                                      {"kind": "ramp", "edge": edge, "ramp_ps": full * 1e12,
                                       "load": {"kind": "c", "c_ff": LOAD_F * 1e15}})


def hashes(vdd: float, thr) -> dict[str, str]:
    """{recipe name: sha256 of its rendered PWL} of every training ramp at this supply."""
    out = {}
    for s in SLEWS_S:
        for edge in ("rise", "fall"):
            recipe = ramp_recipe(s, edge, thr)
            out[recipe.name] = waveforms.digest(waveforms.pwl_text(waveforms.render(recipe, vdd)))
    return out


def tau_fit(label: str, transistor_s: list[float], playback_s: list[float], pct: float = TAU_SPREAD_PCT,
            floor_s: float = TAU_SPREAD_S) -> tuple[float, dict]:
    """tau, the mean of transistor less playback delay, and its spread against its bound.
    Raises TauError on a negative tau or a spread past max(pct of the shortest delay, floor_s)."""
    differences = [a - b for a, b in zip(transistor_s, playback_s)]
    if not differences or len(transistor_s) != len(playback_s) or not all(math.isfinite(d) for d in differences):
        raise TauError(f"{label}: training delays {transistor_s} against {playback_s}")
    tau = float(np.mean(differences))
    if not tau >= 0:
        raise TauError(f"{label}: the playback is {-tau * 1e12:.2f} ps slower than the transistors on the "
                       "training ramps at tau = 0: no transport delay fits")
    spread = max(differences) - min(differences)
    bound = max(pct / 100.0 * min(transistor_s), floor_s)
    if spread > bound:
        raise TauError(f"{label}: tau spreads {spread * 1e12:.2f} ps over the training ramps, more than "
                       f"{bound * 1e12:.2f} ps: one transport delay does not fit")
    return tau, {"spread_s": spread, "bound_s": bound}
