"""What the CSM is fitted on: straight CLK ramps at the training transitions, nothing else.

Only tau (the folded clock path's transport delay, dfxtp_1) is fitted on waveforms; the tables and
capacitances come from forced DC sweeps and held-node charge runs. The bench refuses any test case
whose rendered file's hash is the hash of a training ramp (architecture §2), and the test cases'
ramps are chosen more than 10% away from these transitions (tests/test_waveforms.py).
"""
from __future__ import annotations

from .. import waveforms

# Liberty transitions (20-80% x derate, s) of the training ramps: one fast, one slow, neither on
# the NLDM slew axis nor near a test case's ramp.
SLEWS_S = (40e-12, 250e-12)
# The load on the output while tau is fitted (F).
LOAD_F = 5e-15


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
