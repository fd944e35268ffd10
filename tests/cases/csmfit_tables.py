"""Analytic CSM test tables"""
from __future__ import annotations

import numpy as np
from scipy.optimize import brentq

# Tables are I(vin, vout) in A into the driven node, analytic, never from a simulator
VDD = 1.8
LO, HI = -0.2, VDD + 0.2


def axis(step: float) -> np.ndarray:
    n = int(round((HI - LO) / step))
    return LO + step * np.arange(n + 1)


def biquadratic(vin, vout):
    """Quadratic in each axis, falling in vin, corners all different: the fit's basis holds it exactly"""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    return 1e-4 * (1.0 - 0.9 * vin - 0.5 * vout + 0.1 * vin * vout - 0.05 * vin ** 2
                   + 0.07 * vout ** 2 + 0.02 * vin * vout ** 2)


def _mos(vg, vd, k, vt, lam=0.1):
    """Drain current (A) of a square-law device with its source at 0 V; backwards below vd = 0."""
    vg, vd = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float))

    def fwd(vgs, vds):
        vov = np.maximum(vgs - vt, 0.0)
        return k * np.where(vds < vov, vov * vds - 0.5 * vds ** 2, 0.5 * vov ** 2) * (1 + lam * vds)

    return np.where(vd >= 0, fwd(vg, np.maximum(vd, 0.0)), -fwd(vg - vd, np.maximum(-vd, 0.0)))


def square_law(vin, vout):
    """Inverter output stage of square-law devices (k_n 400 uA/V^2, V_tn 0.45 V, k_p 300 uA/V^2,
    |V_tp| 0.5 V, lambda 0.1 /V), conducting backwards beyond the rails"""
    return _mos(VDD - np.asarray(vin, float), VDD - np.asarray(vout, float), 3e-4, 0.5) \
        - _mos(vin, vout, 4e-4, 0.45)


def square_law_table(step: float = 0.05):
    a = axis(step)
    vi, vo = np.meshgrid(a, a, indexing="ij")
    eq = []
    for v in a:
        f = lambda x: float(square_law(v, x))
        if f(LO) * f(HI) < 0:
            eq.append((float(v), brentq(f, LO, HI, xtol=1e-15)))
    return a, square_law(vi, vo), eq


LATCH_A = 1e-4               # A/V^3
LATCH_G = 1.62 * LATCH_A     # A/V: H + G*vx = a*vx^2*(2.7 - vx) >= 0, so I falls in vclk


def latch(vclk, vx):
    """(1 - w) H(vx) - w G vx, w rising linearly, H a cubic with zeros at 0, 0.9 and 1.8 V: three zeros a row
    up to vclk = 0.044 V, one above, falling in vclk everywhere"""
    vclk, vx = np.asarray(vclk, float), np.asarray(vx, float)
    w = (vclk - LO) / (HI - LO)
    h = LATCH_A * vx * (vx - 0.9) * (1.8 - vx)
    return (1 - w) * h - w * LATCH_G * vx


def latch_zeros(vclk: float) -> list[float]:
    w = (vclk - LO) / (HI - LO)
    out = [0.0]
    if w >= 1:
        return out
    # vx^2 - 2.7 vx + 1.62 + w G / ((1 - w) a) = 0
    c = 1.62 + w * LATCH_G / ((1 - w) * LATCH_A)
    disc = 2.7 ** 2 - 4 * c
    if disc >= 0:
        out += [(2.7 - disc ** 0.5) / 2, (2.7 + disc ** 0.5) / 2]
    return [x for x in out if LO <= x <= HI]


def latch_table(step: float = 0.1):
    a = axis(step)
    vi, vo = np.meshgrid(a, a, indexing="ij")
    eq = [(float(v), z) for v in a for z in latch_zeros(float(v))]
    return a, latch(vi, vo), eq


def follower(vin, vout, g):
    return g * (np.asarray(vin, float) - np.asarray(vout, float))


def inverter(vin, vout, g):
    return g * (VDD - np.asarray(vin, float) - np.asarray(vout, float))


# A clock stage that switches within a few millivolts: an inverter into x whose drive hands over
# from pull-up to pull-down over STEP_WIDTH_V about STEP_AT_V, on a 25 mV axis refined to 1 mV there.
STEP_AT_V = 0.8105
STEP_WIDTH_V = 0.002
STEP_G = 2e-4                # S


def clock_step(vclk, vx):
    vclk, vx = np.asarray(vclk, float), np.asarray(vx, float)
    s = 0.5 * (1 + np.tanh((vclk - STEP_AT_V) / STEP_WIDTH_V))
    return STEP_G * ((1 - s) * (VDD - vx) - s * vx)


def clock_step_axis() -> np.ndarray:
    """25 mV, with 1 mV rows from 0.775 to 0.850 V."""
    fine = 0.775 + 0.001 * np.arange(76)
    return np.unique(np.round(np.concatenate([axis(0.025), fine]), 12))


def clock_step_table():
    a = clock_step_axis()
    g = axis(0.025)
    vi, vo = np.meshgrid(a, g, indexing="ij")
    eq = []
    for v in a:
        s = 0.5 * (1 + np.tanh((v - STEP_AT_V) / STEP_WIDTH_V))
        eq.append((float(v), float(VDD * (1 - s))))
    return a, g, clock_step(vi, vo), eq


# A latch whose middle equilibrium moves against the sense: I = A vx (vx - m) (1.8 - vx) - B vclk vx (2 - vx)
# falls in vclk, but m(vclk) drops from 0.95 to 0.85 V as vclk goes from 0.60 to 0.65 V, and there
# the table rises in vclk by about 2 uA a 25 mV step, above the solve floor. Every row keeps three
# zeros (0 V, the middle one and one near the upper rail).
MOVING_A = 1e-4              # A/V^3
MOVING_B = 3e-5              # A/V^3


def moving_middle_zero(vclk):
    vclk = np.asarray(vclk, float)
    return 0.95 - 0.1 * np.clip((vclk - 0.60) / 0.05, 0.0, 1.0)


def moving_middle(vclk, vx):
    vclk, vx = np.asarray(vclk, float), np.asarray(vx, float)
    return (MOVING_A * vx * (vx - moving_middle_zero(vclk)) * (1.8 - vx)
            - MOVING_B * (vclk - LO) * vx * (2.0 - vx))


def moving_middle_table(step: float = 0.025):
    """The table and its zeros: 0 V on every row, the middle and upper ones where they exist."""
    a = axis(step)
    vi, vo = np.meshgrid(a, a, indexing="ij")
    eq = []
    for v in a:
        row = lambda x: float(moving_middle(v, x))
        eq.append((float(v), 0.0))
        xs = np.linspace(0.01, HI, 2000)
        ys = np.array([row(x) for x in xs])
        for k in np.flatnonzero(np.sign(ys[:-1]) != np.sign(ys[1:])):
            eq.append((float(v), float(brentq(row, xs[k], xs[k + 1], xtol=1e-15))))
    return a, moving_middle(vi, vo), eq
