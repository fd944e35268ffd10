"""What the CSM is fitted on: straight CLK ramps at the training transitions, nothing else.

Only tau (the folded clock path's transport delay, dfxtp_1) is fitted on waveforms; the tables and
capacitances come from forced DC sweeps and held-node charge runs. The bench refuses any test case
whose rendered file's hash is the hash of a training ramp (architecture §2), and the test cases'
ramps are chosen more than 10% away from these transitions (tests/test_waveforms.py).
"""
from __future__ import annotations

import math

import numpy as np

from .. import waveforms

# Liberty transitions (20-80% x derate, s) of the training ramps: one fast, one slow, neither on
# the NLDM slew axis nor near a test case's ramp.
SLEWS_S = (40e-12, 250e-12)
# The load on the output while tau is fitted (F).
LOAD_F = 5e-15
TAU_SPREAD_PCT = 5.0         # tau's spread over the training ramps may be this share of the shortest delay,
TAU_SPREAD_S = 2e-12         # or this, whichever is greater


class TauError(ValueError):
    pass


def ramp_recipe(slew_s: float, edge: str, thr) -> waveforms.Recipe:
    """A training ramp as a waveform recipe, so that its rendered hash is comparable with a case's."""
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
            r = ramp_recipe(s, edge, thr)
            out[r.name] = waveforms.digest(waveforms.pwl_text(waveforms.render(r, vdd)))
    return out


def tau_fit(label: str, transistor_s: list[float], playback_s: list[float], pct: float = TAU_SPREAD_PCT,
            floor_s: float = TAU_SPREAD_S) -> tuple[float, dict]:
    """tau, the mean of transistor less playback delay over the training ramps, and its spread
    (greatest less least difference) against max(pct of the shortest transistor delay, floor_s);
    a spread past that bound, or a negative tau, fails."""
    diffs = [a - b for a, b in zip(transistor_s, playback_s)]
    if not diffs or len(transistor_s) != len(playback_s) or not all(math.isfinite(d) for d in diffs):
        raise TauError(f"{label}: training delays {transistor_s} against {playback_s}")
    tau = float(np.mean(diffs))
    if not tau >= 0:
        raise TauError(f"{label}: the playback is {-tau * 1e12:.2f} ps slower than the transistors on the "
                         "training ramps at tau = 0: no transport delay fits")
    spread = max(diffs) - min(diffs)
    bound = max(pct / 100.0 * min(transistor_s), floor_s)
    if spread > bound:
        raise TauError(f"{label}: tau spreads {spread * 1e12:.2f} ps over the training ramps, more than "
                         f"{bound * 1e12:.2f} ps: one transport delay does not fit")
    return tau, {"spread_s": spread, "bound_s": bound}
