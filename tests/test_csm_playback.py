"""escarp.csm.playback: the CSM file and the ngspice playback subcircuit (architecture §3, §5; DR11).

ngspice runs here use no device models (seconds each), through escarp.ngspice.run, so every log
rule of DR2 applies (no "singular", no gmin stepping failure, every sentinel and row).

Hand calculation (Lecture 2, §1.1 for the 50% delay and the 20-80% slew): F1 a follower,
Ix = G1*(V(CLK, t - tau) - Vx) with G1 = 10 mS into Cx = 1 fF (x follows CLK tau later, lagging by
Cx/G1 = 0.1 ps); F2 a linear inverter, Iout = G*(VDD - Vx - Vout), into C = 20 fF, so that with
a = VDD/tr and T = C/G, from the start of x's ramp:
    out falling: v(t) = VDD - a t + a T (1 - exp(-t/T)) for t <= tr, then v(tr) exp(-(t - tr)/T)
    out rising:  v(t) = a t - a T (1 - exp(-t/T)),                   then VDD - (VDD - v(tr)) exp(-(t - tr)/T)
and delay = tau + t50 - tr/2, slew = |t80 - t20| (crossings by brentq on these forms).
The rise model has G = 0.1 mS (T = 200 ps), the fall model 0.2 mS (T = 100 ps): a swapped edge
or a factor of 2 in G, C or tau lands far outside 2%.
"""
from __future__ import annotations

import copy
import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from escarp import ngspice
from escarp.csm import fit as F
from escarp.csm import playback as P
from escarp.csm.invariants import Surface, b_sources, surface_of_fit
from escarp.measure import read_wrdata

_spec = importlib.util.spec_from_file_location("csmfit_tables", Path(__file__).parent / "cases" / "csmfit_tables.py")
T = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(T)

VDD = T.VDD
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
CELL = "sky130_fd_sc_hd__dfxtp_1"
G1 = 1e-2
G_EDGE = {"rise": 1e-4, "fall": 2e-4}
C_LOAD = 20e-15
TR = 100e-12
TAU = 30e-12
AGREE_A, AGREE_SHARE = 1e-12, 1e-10
HEAD = "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"


def mesh(a):
    return np.meshgrid(a, a, indexing="ij")


def follower_fit():
    a = T.axis(0.1)
    return F.fit_table(a, a, T.follower(*mesh(a), G1), [(float(v), float(v)) for v in a])


def inverter_fit(g):
    a = T.axis(0.1)
    eq = [(float(v), VDD - float(v)) for v in a if a[0] <= VDD - v <= a[-1]]
    return F.fit_table(a, a, T.inverter(*mesh(a), g), eq, vdd=VDD)


def zero_fit():
    ax = F.Axis(T.LO, T.HI, 4)
    return F.Fit(ax, ax, -1, np.zeros((ax.n_rising, ax.n_bumps)))


CAPS_HAND = {"cin": 0.0, "cm1": 0.0, "cx": 1e-15, "cm2": 0.0, "cout": 0.0}
CAPS_MILLER = {"cin": 0.5e-15, "cm1": 0.3e-15, "cx": 1e-15, "cm2": 2e-15, "cout": 5e-15}


@pytest.fixture(scope="module")
def hand_model():
    f1 = follower_fit()
    edges = {e: P.EdgeModel(TAU, dict(CAPS_HAND), f1, inverter_fit(g)) for e, g in G_EDGE.items()}
    return P.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD, edges, {"run": "tests/test_csm_playback.py"})


def element_lines(sub: str) -> list[str]:
    out = []
    for ln in sub.splitlines():
        if ln.startswith("+"):
            out[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            out.append(ln)
    return out


# --- the text -------------------------------------------------------------------------------------

def test_subcircuit_ports_in_cell_order_and_self_contained(hand_model):
    sub = P.subcircuit(hand_model, "rise")
    lines = element_lines(sub)
    assert lines[0] == f".subckt {CELL}__csm_rise {' '.join(PORTS)}"
    assert lines[-1] == f".ends {CELL}__csm_rise"
    assert not re.search(r"^\s*\.(include|lib|inc)\b", sub, re.I | re.M)
    assert P.subcircuit(hand_model, "rise", expose_x=True).splitlines()[4].endswith(" Q x")


def test_every_element_refers_to_vgnd_not_node_0(hand_model):
    for ln in element_lines(P.subcircuit(hand_model, "fall"))[1:-1]:
        tok = ln.split()
        if tok[0][0] in "RCETB":
            nodes = tok[1:5] if tok[0][0] in "ET" else tok[1:3]
            assert "0" not in nodes, ln
        assert "v(0" not in ln.replace(" ", "") and ",0)" not in ln.replace(" ", ""), ln


def test_side_ports_tied_through_large_resistors(hand_model):
    lines = element_lines(P.subcircuit(hand_model, "rise"))
    for p in ("D", "VNB", "VPB", "VPWR"):
        assert f"Rside_{p} {p} VGND 1000000000000.0" in lines
    assert not [ln for ln in lines if ln.split()[0].startswith("Rside_") and ln.split()[1] in ("CLK", "Q")]


def test_delay_line_is_matched_and_absent_at_tau_0(hand_model):
    lines = element_lines(P.subcircuit(hand_model, "rise"))
    assert "Edly dly_s VGND CLK VGND 2" in lines
    assert "Rdly_s dly_s dly_i 1000.0" in lines and "Rdly_l dly_o VGND 1000.0" in lines
    assert f"Tdly dly_i VGND dly_o VGND Z0=1000.0 TD={TAU!r}" in lines
    assert any("v(dly_o,VGND)" in ln for ln in lines if ln.startswith("Bf1_il"))
    m0 = P.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD,
                    {"rise": P.EdgeModel(0.0, dict(CAPS_HAND), hand_model.edges["rise"].f1,
                                         hand_model.edges["rise"].f2)})
    lines0 = element_lines(P.subcircuit(m0, "rise"))
    assert not [ln for ln in lines0 if ln[:4] in ("Tdly", "Edly")]
    assert any("v(CLK,VGND)" in ln for ln in lines0 if ln.startswith("Bf1_il"))


def test_caps_between_the_right_nodes():
    f = zero_fit()
    m = P.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD, {"fall": P.EdgeModel(0.0, dict(CAPS_MILLER), f, f)})
    lines = element_lines(P.subcircuit(m, "fall"))
    for want in ("Ccin CLK VGND 5e-16", "Ccm1 CLK x 3e-16", "Ccx x VGND 1e-15", "Ccm2 x Q 2e-15", "Ccout Q VGND 5e-15"):
        assert want in lines


def test_subcircuit_text_evaluates_to_the_fits(hand_model):
    src = b_sources(P.subcircuit(hand_model, "rise"))
    f2 = Surface(src, "x", "Q", "VGND", "Q")
    f1 = Surface(src, "dly_o", "x", "VGND", "x")
    g = np.linspace(-0.6, 2.6, 33)
    VI, VO = mesh(g)
    em = hand_model.edges["rise"]
    assert np.abs(f2(VI, VO) - em.f2(VI, VO)).max() <= 1e-12 * 1e-4 * 4
    assert np.abs(f1(VI, VO) - em.f1(VI, VO)).max() <= 1e-12 * G1 * 4


# --- ngspice's own value ---------------------------------------------------------------------------

def test_ngspice_value_equals_the_closed_form(tmp_path):
    """dc with x (exposed) and Q forced, VGND at 0.25 V so that a source referred to node 0 would
    show; F2 is the square-law stage fitted on 50 mV (1104 terms), F1 the follower. Off the grid,
    beyond the clamp on both sides. ngspice's i(V) is F - gmin*V; they agree to ngspice's abstol
    (1e-12 A) + 1e-10*|I| (the run that set it: 6.1e-13 A worst on x's 17 mA, 4.7e-15 A on Q)."""
    a, tab, eq = T.square_law_table(0.05)
    f2 = F.fit_table(a, a, tab, eq, vdd=VDD)
    f1 = follower_fit()
    m = P.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD, {"rise": P.EdgeModel(TAU, dict(CAPS_MILLER), f1, f2)})
    sub = P.subcircuit(m, "rise", expose_x=True)
    rows = {}
    analyses = ""
    for k, vclk in enumerate((-0.45, 0.33, 1.27, 2.55)):
        rows[f"dc{k}"] = 34 * 9
        analyses += (f"alter Vclk dc = {vclk}\ndc Vx -0.62 2.68 0.1 Vq -0.61 2.59 0.4\n"
                     f"wrdata dc{k}.dat v(clk,g) v(x,g) v(q,g) i(Vx) i(Vq)\nlet n = length(v(x))\n"
                     f"echo ESCARP_END dc{k} $&n\ndestroy all\n")
    deck = (f"* CSM playback against its closed form\n{sub}"
            f"Xc clk d g g vpwr vpwr q x {CELL}__csm_rise\n"
            "Vg g 0 0.25\nVpwr vpwr g 1.8\nVd d g 0\nVclk clk g 0\nVx x g 0\nVq q g 0\n"
            f".control\n{HEAD}{analyses}.endc\n.end\n")
    ngspice.run(deck, tmp_path / "run", rows)
    s1, s2 = surface_of_fit(f1), surface_of_fit(f2)
    for k in range(4):
        d = read_wrdata(tmp_path / "run" / f"dc{k}.dat", ["v(clk,g)", "v(x,g)", "v(q,g)", "i(vx)", "i(vq)"])
        vclk, vx, vq = d["v(clk,g)"], d["v(x,g)"], d["v(q,g)"]
        want_q = s2(vx, vq) - P.GMIN_S * vq
        want_x = s1(vclk, vx) - P.GMIN_S * vx
        assert np.all(np.abs(d["i(vq)"] - want_q) <= AGREE_A + AGREE_SHARE * np.abs(want_q))
        assert np.all(np.abs(d["i(vx)"] - want_x) <= AGREE_A + AGREE_SHARE * np.abs(want_x))
        assert vx.min() < T.LO - 0.4 and vx.max() > T.HI + 0.4        # beyond the clamp both ways


# --- one playback delay against the hand calculation ------------------------------------------------

def hand(edge: str, g: float, tau: float = TAU, tr: float = TR, c: float = C_LOAD):
    """Delay (50% to 50%) and 20-80% slew (s) of the follower + linear inverter for an output edge."""
    a, tc = VDD / tr, c / g
    if edge == "fall":
        def v(t):
            return VDD - a * t + a * tc * (1 - math.exp(-t / tc)) if t <= tr else v(tr) * math.exp(-(t - tr) / tc)
    else:
        def v(t):
            return a * t - a * tc * (1 - math.exp(-t / tc)) if t <= tr else VDD - (VDD - v(tr)) * math.exp(-(t - tr) / tc)

    def cross(level):
        return brentq(lambda t: v(t) - level, 0.0, tr + 40 * tc, xtol=1e-18)

    t20, t50, t80 = (cross(p * VDD) for p in (0.2, 0.5, 0.8))
    return tau + t50 - tr / 2, abs(t80 - t20)


def crossing(t, v, level, rising):
    s = np.sign(v - level)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    assert k.size == 1, f"{k.size} crossings of {level} V"
    i = int(k[0])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def test_hand_figures_differ_by_edge():
    (dr, sr), (df, sf) = hand("rise", G_EDGE["rise"]), hand("fall", G_EDGE["fall"])
    assert dr > 1.5 * (df - TAU) + TAU and sr > 1.8 * sf   # a swapped edge would miss by far more than 2%


@pytest.fixture(scope="module")
def played(hand_model, tmp_path_factory):
    """Both edges in one run: 'rise' driven by a CLK fall (x falls, out rises), 'fall' by a CLK rise."""
    t0 = 100e-12
    subs = P.subcircuit(hand_model, "rise") + P.subcircuit(hand_model, "fall")
    deck = (f"* CSM playback: follower + linear inverter, hand calculation\n{subs}"
            f"Xr clkr d 0 0 vpwr vpwr qr {CELL}__csm_rise\n"
            f"Xf clkf d 0 0 vpwr vpwr qf {CELL}__csm_fall\n"
            "Vpwr vpwr 0 1.8\nVd d 0 1.8\n"
            f"Vclkr clkr 0 PWL(0 1.8 {t0!r} 1.8 {t0 + TR!r} 0)\n"
            f"Vclkf clkf 0 PWL(0 0 {t0!r} 0 {t0 + TR!r} 1.8)\n"
            f"Clr qr 0 {C_LOAD!r}\nClf qf 0 {C_LOAD!r}\n"
            f".control\n{HEAD}tran 1p 1.6n 0 1p\n"
            "wrdata tr.dat v(clkr) v(qr) v(clkf) v(qf)\nlet n = length(time)\necho ESCARP_END tr $&n\n"
            "destroy all\n.endc\n.end\n")
    run = tmp_path_factory.mktemp("hand") / "run"
    ngspice.run(deck, run, {"tr": None})
    return read_wrdata(run / "tr.dat", ["time", "v(clkr)", "v(qr)", "v(clkf)", "v(qf)"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_playback_delay_and_slew_against_hand_calculation(played, edge):
    t = played["time"]
    clk, q = (played["v(clkr)"], played["v(qr)"]) if edge == "rise" else (played["v(clkf)"], played["v(qf)"])
    rising = edge == "rise"
    delay = crossing(t, q, 0.5 * VDD, rising) - crossing(t, clk, 0.5 * VDD, not rising)
    slew = abs(crossing(t, q, 0.8 * VDD, rising) - crossing(t, q, 0.2 * VDD, rising))
    want_delay, want_slew = hand(edge, G_EDGE[edge])
    assert delay == pytest.approx(want_delay, rel=0.02)
    assert slew == pytest.approx(want_slew, rel=0.02)
    assert (q[-1] > 0.99 * VDD) if rising else (q[-1] < 0.01 * VDD)


# --- Miller charge on a linear-capacitor circuit (Lecture 2, §3.1; DR11) ----------------------------

def miller_run(tmp: Path, f2) -> tuple[dict, list]:
    f1 = zero_fit()
    m = P.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD, {"fall": P.EdgeModel(0.0, dict(CAPS_MILLER), f1, f2)})
    ramps = [(100e-12, 200e-12), (500e-12, 600e-12)]
    xs = f"PWL(0 0 {ramps[0][0]!r} 0 {ramps[0][1]!r} 1.8 {ramps[1][0]!r} 1.8 {ramps[1][1]!r} 0)"
    qs = f"PWL(0 1.8 {ramps[0][0]!r} 1.8 {ramps[0][1]!r} 0 {ramps[1][0]!r} 0 {ramps[1][1]!r} 1.8)"
    deck = (f"* CSM playback: forced complementary ramps of x and Q\n{P.subcircuit(m, 'fall', expose_x=True)}"
            f"Xc clk d 0 0 vpwr vpwr q x {CELL}__csm_fall\n"
            f"Vpwr vpwr 0 1.8\nVd d 0 0\nVclk clk 0 0\nVx x 0 {xs}\nVq q 0 {qs}\n"
            f".control\n{HEAD}tran 0.5p 900p 0 0.5p\n"
            "wrdata tr.dat v(x) v(q) i(Vq)\nlet n = length(time)\necho ESCARP_END tr $&n\ndestroy all\n"
            ".endc\n.end\n")
    ngspice.run(deck, tmp / "run", {"tr": None})
    return read_wrdata(tmp / "run" / "tr.dat", ["time", "v(x)", "v(q)", "i(vq)"]), ramps


def _window(d, lo, hi, y):
    k = (d["time"] >= lo) & (d["time"] <= hi)
    return float(np.trapezoid(y[k], d["time"][k]))


@pytest.mark.parametrize("with_stage", [False, True], ids=["caps only", "square-law F2"])
def test_miller_charge_is_twice_cm2_vdd(tmp_path, with_stage):
    """Q_M = charge the out source puts into out, less the static F2 charge along the path, less
    Cout*dVout = Cm2*(dVout - dVx) = -+2*Cm2*VDD, within 1%."""
    if with_stage:
        a, tab, eq = T.square_law_table(0.1)
        f2 = F.fit_table(a, a, tab, eq, vdd=VDD)
    else:
        f2 = zero_fit()
    d, ramps = miller_run(tmp_path, f2)
    into_q = -d["i(vq)"]
    static = surface_of_fit(f2)(d["v(x)"], d["v(q)"]) - P.GMIN_S * d["v(q)"]
    want = 2 * CAPS_MILLER["cm2"] * VDD
    for (r0, r1), sign in zip(ramps, (-1, 1)):
        lo, hi = r0 - 50e-12, r1 + 150e-12
        dvout = sign * VDD
        qm = _window(d, lo, hi, into_q) + _window(d, lo, hi, static) - CAPS_MILLER["cout"] * dvout
        assert qm == pytest.approx(sign * want, rel=0.01)
        if with_stage:
            # the static charge is 22% of Q_M here (1.58 fC): the 1% mark needs the subtraction
            assert abs(_window(d, lo, hi, static)) > 0.1 * want


# --- the CSM file ----------------------------------------------------------------------------------

def test_csm_file_round_trip(hand_model, tmp_path):
    path = P.save_model(hand_model, tmp_path / "cell.csm.json")
    back = P.load_model(path)
    assert P.subcircuit(back, "rise") == P.subcircuit(hand_model, "rise")
    assert P.subcircuit(back, "fall") == P.subcircuit(hand_model, "fall")
    assert back.provenance == hand_model.provenance


def _bad(d: dict, how: str):
    d = copy.deepcopy(d)
    if how == "wrong kind":
        d["kind"] = "escarp.nldm"
    elif how == "missing edge key":
        del d["edges"]["rise"]["tau_s"]
    elif how == "unknown edge":
        d["edges"]["both"] = d["edges"].pop("rise")
    elif how == "negative cap":
        d["edges"]["rise"]["caps_f"]["cm2"] = -1e-15
    elif how == "missing cap":
        del d["edges"]["fall"]["caps_f"]["cout"]
    elif how == "clock not a port":
        d["clock"] = "CK"
    elif how == "ports twice":
        d["ports"] = d["ports"] + ["D"]
    elif how == "fit against sense":
        c = d["edges"]["rise"]["f2"]["coef"]
        c[4][6] = -d["edges"]["rise"]["f2"]["sign"] * (abs(c[4][6]) + 1e-6)
        d["edges"]["rise"]["f2"]["terms"] = int(np.count_nonzero(np.array(c)))
    elif how == "fit missing":
        del d["edges"]["fall"]["f1"]
    elif how == "vdd":
        d["vdd"] = 0
    elif how == "tau string":
        d["edges"]["rise"]["tau_s"] = "30p"
    return d


@pytest.mark.parametrize("how", ["wrong kind", "missing edge key", "unknown edge", "negative cap", "missing cap",
                                 "clock not a port", "ports twice", "fit against sense", "fit missing", "vdd",
                                 "tau string"])
def test_garbled_csm_file_fails_on_load(hand_model, tmp_path, how):
    path = tmp_path / "cell.csm.json"
    path.write_text(json.dumps(_bad(hand_model.to_dict(), how)))
    with pytest.raises(P.CsmError, match=re.escape(str(path))):
        P.load_model(path)


FIT_ACCEPTED = "kind, version, basis, vin, vout, sign, monotone_vout, coef, zeros, terms, restore_s, band, report"
UNKNOWN_IN_CSM = {
    "top": ((), "cell_name", "",
            "kind, version, cell, ports, clock, output, ground, vdd, edges, provenance"),
    "edges": (("edges",), "both", "edges: ", "rise, fall"),
    "edge": (("edges", "rise"), "tau_ps", "edge 'rise': ", "tau_s, caps_f, f1, f2, cmatrix"),
    "caps_f": (("edges", "rise", "caps_f"), "cgnd", "edge 'rise' caps_f: ", "cin, cm1, cx, cm2, cout"),
    "fit": (("edges", "fall", "f2"), "knots", "edge 'fall' f2: ", FIT_ACCEPTED),
    "axis": (("edges", "fall", "f1", "vin"), "step", "edge 'fall' f1 vin: ", "lo, hi, intervals, shoulder_v, points"),
}


@pytest.mark.parametrize("case", list(UNKNOWN_IN_CSM))
def test_unknown_key_in_csm_file_fails_on_load(hand_model, tmp_path, case):
    inside, key, label, accepted = UNKNOWN_IN_CSM[case]
    d = copy.deepcopy(hand_model.to_dict())
    table = d
    for k in inside:
        table = table[k]
    table[key] = copy.deepcopy(table["rise"]) if case == "edges" else 1
    path = tmp_path / "cell.csm.json"
    path.write_text(json.dumps(d))
    with pytest.raises(P.CsmError) as e:
        P.load_model(path)
    assert str(e.value) == f"{path}: {label}unknown key {key!r}; accepted: {accepted}"


def test_csm_keys_are_those_save_model_writes(hand_model):
    d = hand_model.to_dict()
    edge = d["edges"]["rise"]
    assert tuple(d) == P.TOP_KEYS and tuple(edge) == P.EDGE_NEEDS and tuple(edge["caps_f"]) == P.CAPS
    assert P.EDGE_KEYS == P.EDGE_NEEDS + ("cmatrix",)
    assert tuple(edge["f1"]) == P.FIT_KEYS and tuple(edge["f1"]["vin"]) == P.AXIS_KEYS


@pytest.mark.parametrize("text", ["", "{", '{"kind": "escarp.csm"', "[1, 2]", "null"])
def test_unreadable_csm_file_fails_on_load(tmp_path, text):
    path = tmp_path / "cell.csm.json"
    path.write_text(text)
    with pytest.raises(P.CsmError):
        P.load_model(path)


def test_nan_in_csm_file_fails_on_load(hand_model, tmp_path):
    text = json.dumps(hand_model.to_dict()).replace('"tau_s": 3e-11', '"tau_s": NaN', 1)
    assert "NaN" in text
    path = tmp_path / "cell.csm.json"
    path.write_text(text)
    with pytest.raises(P.CsmError, match="NaN"):
        P.load_model(path)


def test_missing_csm_file_fails_on_load(tmp_path):
    with pytest.raises(P.CsmError, match="missing"):
        P.load_model(tmp_path / "nokit__nocell.csm.json")


def test_playback_file_holds_every_edge(hand_model, tmp_path):
    path = P.write_playback(hand_model, tmp_path / f"{CELL}.csm.sp")
    text = path.read_text()
    assert text.count(".subckt ") == 2 and text.count(".ends ") == 2
    assert f".subckt {CELL}__csm_rise " in text and f".subckt {CELL}__csm_fall " in text
    assert text == P.playback_text(hand_model)


# --- `escarp playback`: the subcircuits again from the CSM file -----------------------------------

def test_rewrite_playback_writes_what_the_build_writes(hand_model, tmp_path):
    from types import SimpleNamespace
    from escarp.csm import model
    js, sp = model.write_model(SimpleNamespace(name=CELL), hand_model, tmp_path)
    first = sp.read_text()
    sp.write_text("* stale\n")
    assert model.rewrite_playback(js) == sp
    assert sp.read_text() == first


@pytest.mark.parametrize("name, says", [("cell.csm.json", "CSM file missing"), ("cell.json", "not a <cell>.csm.json")])
def test_rewrite_playback_without_its_csm_file_fails(tmp_path, name, says):
    from escarp.csm import model
    with pytest.raises(P.CsmError, match=says):
        model.rewrite_playback(tmp_path / name)


def test_playback_command_fails_on_a_garbled_csm_file(tmp_path, capsys):
    from escarp import cli
    path = tmp_path / "cell.csm.json"
    path.write_text("{")
    assert cli.main(["playback", str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err
