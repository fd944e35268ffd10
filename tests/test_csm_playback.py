"""CSM file and playback subcircuit tests"""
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
from escarp.csm import fit as csm_fit
from escarp.csm import playback
from escarp.csm.invariants import Surface, b_sources, surface_of_fit
from escarp.measure import read_wrdata

_spec = importlib.util.spec_from_file_location("csmfit_tables", Path(__file__).parent / "cases" / "csmfit_tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

VDD = tables.VDD
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
CELL = "sky130_fd_sc_hd__dfxtp_1"
G1 = 1e-2

# Give rise G = 0.1 mS (T = 200 ps) and fall 0.2 mS (T = 100 ps), so a swapped edge lands far outside 2 %
G_EDGE = {"rise": 1e-4, "fall": 2e-4}
C_LOAD = 20e-15
TR = 100e-12
TAU = 30e-12
AGREE_A, AGREE_SHARE = 1e-12, 1e-10

# Run without device models
HEAD = "set wr_singlescale\nset wr_vecnames\nset numdgt=15\n"


def mesh(a):
    return np.meshgrid(a, a, indexing="ij")


def follower_fit():
    a = tables.axis(0.1)
    return csm_fit.fit_table(a, a, tables.follower(*mesh(a), G1), [(float(v), float(v)) for v in a])


def inverter_fit(conductance):
    a = tables.axis(0.1)
    equilibria = [(float(v), VDD - float(v)) for v in a if a[0] <= VDD - v <= a[-1]]
    return csm_fit.fit_table(a, a, tables.inverter(*mesh(a), conductance), equilibria, vdd=VDD)


def zero_fit():
    axis = csm_fit.Axis(tables.LO, tables.HI, 4)
    return csm_fit.Fit(axis, axis, -1, np.zeros((axis.n_rising, axis.n_bumps)))


CAPS_HAND = {"cin": 0.0, "cm1": 0.0, "cx": 1e-15, "cm2": 0.0, "cout": 0.0}
CAPS_MILLER = {"cin": 0.5e-15, "cm1": 0.3e-15, "cx": 1e-15, "cm2": 2e-15, "cout": 5e-15}


@pytest.fixture(scope="module")
def hand_model():
    f1 = follower_fit()
    edges = {edge: playback.EdgeModel(TAU, dict(CAPS_HAND), f1, inverter_fit(conductance))
             for edge, conductance in G_EDGE.items()}
    return playback.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD, edges, {"run": "tests/test_csm_playback.py"})


def element_lines(subckt: str) -> list[str]:
    out = []
    for line in subckt.splitlines():
        if line.startswith("+"):
            out[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            out.append(line)
    return out


# Write the subcircuit text

def test_subcircuit_ports_in_cell_order_and_self_contained(hand_model):
    subckt = playback.subcircuit(hand_model, "rise")
    lines = element_lines(subckt)
    assert lines[0] == f".subckt {CELL}__csm_rise {' '.join(PORTS)}"
    assert lines[-1] == f".ends {CELL}__csm_rise"
    assert not re.search(r"^\s*\.(include|lib|inc)\b", subckt, re.I | re.M)
    assert playback.subcircuit(hand_model, "rise", expose_x=True).splitlines()[4].endswith(" Q x")


def test_every_element_refers_to_vgnd_not_node_0(hand_model):
    for line in element_lines(playback.subcircuit(hand_model, "fall"))[1:-1]:
        tokens = line.split()
        if tokens[0][0] in "RCETB":
            nodes = tokens[1:5] if tokens[0][0] in "ET" else tokens[1:3]
            assert "0" not in nodes, line
        assert "v(0" not in line.replace(" ", "") and ",0)" not in line.replace(" ", ""), line


def test_side_ports_tied_through_large_resistors(hand_model):
    lines = element_lines(playback.subcircuit(hand_model, "rise"))
    for port in ("D", "VNB", "VPB", "VPWR"):
        assert f"Rside_{port} {port} VGND 1000000000000.0" in lines
    assert not [line for line in lines if line.split()[0].startswith("Rside_") and line.split()[1] in ("CLK", "Q")]


def test_delay_line_is_matched_and_absent_at_tau_0(hand_model):
    lines = element_lines(playback.subcircuit(hand_model, "rise"))
    assert "Edly dly_s VGND CLK VGND 2" in lines
    assert "Rdly_s dly_s dly_i 1000.0" in lines and "Rdly_l dly_o VGND 1000.0" in lines
    assert f"Tdly dly_i VGND dly_o VGND Z0=1000.0 TD={TAU!r}" in lines
    assert any("v(dly_o,VGND)" in line for line in lines if line.startswith("Bf1_il"))

    # Drop the delay line
    undelayed = playback.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD,
                                  {"rise": playback.EdgeModel(0.0, dict(CAPS_HAND), hand_model.edges["rise"].f1,
                                                              hand_model.edges["rise"].f2)})
    undelayed_lines = element_lines(playback.subcircuit(undelayed, "rise"))
    assert not [line for line in undelayed_lines if line[:4] in ("Tdly", "Edly")]
    assert any("v(CLK,VGND)" in line for line in undelayed_lines if line.startswith("Bf1_il"))


def test_caps_between_the_right_nodes():
    zero = zero_fit()
    csm_model = playback.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD,
                                  {"fall": playback.EdgeModel(0.0, dict(CAPS_MILLER), zero, zero)})
    lines = element_lines(playback.subcircuit(csm_model, "fall"))
    for want in ("Ccin CLK VGND 5e-16", "Ccm1 CLK x 3e-16", "Ccx x VGND 1e-15", "Ccm2 x Q 2e-15",
                 "Ccout Q VGND 5e-15"):
        assert want in lines


def test_subcircuit_text_evaluates_to_the_fits(hand_model):
    sources = b_sources(playback.subcircuit(hand_model, "rise"))
    f2 = Surface(sources, "x", "Q", "VGND", "Q")
    f1 = Surface(sources, "dly_o", "x", "VGND", "x")
    grid = np.linspace(-0.6, 2.6, 33)
    VI, VO = mesh(grid)
    edge_model = hand_model.edges["rise"]
    assert np.abs(f2(VI, VO) - edge_model.f2(VI, VO)).max() <= 1e-12 * 1e-4 * 4
    assert np.abs(f1(VI, VO) - edge_model.f1(VI, VO)).max() <= 1e-12 * G1 * 4


# Compare ngspice's own value

def test_ngspice_value_equals_the_closed_form(tmp_path):
    """ngspice's dc current equals the closed form off the grid and beyond the clamp on both sides"""
    # Fit F2 as the square-law stage on 50 mV (1104 terms) and F1 as the follower
    a, table, equilibria = tables.square_law_table(0.05)
    f2 = csm_fit.fit_table(a, a, table, equilibria, vdd=VDD)
    f1 = follower_fit()
    csm_model = playback.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD,
                                  {"rise": playback.EdgeModel(TAU, dict(CAPS_MILLER), f1, f2)})
    subckt = playback.subcircuit(csm_model, "rise", expose_x=True)

    # Force x (exposed) and Q, with VGND at 0.25 V so that a source referred to node 0 would show
    rows = {}
    analyses = ""
    for k, vclk in enumerate((-0.45, 0.33, 1.27, 2.55)):
        rows[f"dc{k}"] = 34 * 9
        analyses += (f"alter Vclk dc = {vclk}\ndc Vx -0.62 2.68 0.1 Vq -0.61 2.59 0.4\n"
                     f"wrdata dc{k}.dat v(clk,g) v(x,g) v(q,g) i(Vx) i(Vq)\nlet n = length(v(x))\n"
                     f"echo ESCARP_END dc{k} $&n\ndestroy all\n")
    deck = (f"* CSM playback against its closed form\n{subckt}"
            f"Xc clk d g g vpwr vpwr q x {CELL}__csm_rise\n"
            "Vg g 0 0.25\nVpwr vpwr g 1.8\nVd d g 0\nVclk clk g 0\nVx x g 0\nVq q g 0\n"
            f".control\n{HEAD}{analyses}.endc\n.end\n")
    ngspice.run(deck, tmp_path / "run", rows)

    # Take ngspice's i(V) as F - gmin*V. It must agree to ngspice's abstol (1e-12 A) + 1e-10*|I|, as the
    # run that set it showed 6.1e-13 A worst on x's 17 mA and 4.7e-15 A on Q.
    text_f1, text_f2 = surface_of_fit(f1), surface_of_fit(f2)
    for k in range(4):
        data = read_wrdata(tmp_path / "run" / f"dc{k}.dat", ["v(clk,g)", "v(x,g)", "v(q,g)", "i(vx)", "i(vq)"])
        vclk, vx, vq = data["v(clk,g)"], data["v(x,g)"], data["v(q,g)"]
        want_q = text_f2(vx, vq) - playback.GMIN_S * vq
        want_x = text_f1(vclk, vx) - playback.GMIN_S * vx
        assert np.all(np.abs(data["i(vq)"] - want_q) <= AGREE_A + AGREE_SHARE * np.abs(want_q))
        assert np.all(np.abs(data["i(vx)"] - want_x) <= AGREE_A + AGREE_SHARE * np.abs(want_x))
        assert vx.min() < tables.LO - 0.4 and vx.max() > tables.HI + 0.4        # beyond the clamp both ways


# Check a delay by hand

def hand(edge: str, g: float, tau: float = TAU, tr: float = TR, c: float = C_LOAD):
    """Delay (50 % to 50 %) and 20-80 % slew (s) of the follower + linear inverter for an output edge"""
    # Take F1 as a follower, Ix = G1*(V(CLK, t - tau) - Vx), G1 = 10 mS into Cx = 1 fF (0.1 ps lag), and F2
    # as a linear inverter, Iout = G*(VDD - Vx - Vout), into C = 20 fF. With a = VDD/tr and T = C/G:
    #     out falling: v(t) = VDD - a t + a T (1 - exp(-t/T)) for t <= tr, then v(tr) exp(-(t - tr)/T)
    #     out rising:  v(t) = a t - a T (1 - exp(-t/T)), then VDD - (VDD - v(tr)) exp(-(t - tr)/T)
    # The delay is tau + t50 - tr/2 and the slew |t80 - t20|, with the crossings found by brentq.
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
    side = np.sign(v - level)
    found = np.nonzero((side[:-1] < 0) & (side[1:] >= 0) if rising else (side[:-1] > 0) & (side[1:] <= 0))[0]
    assert found.size == 1, f"{found.size} crossings of {level} V"
    i = int(found[0])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def test_hand_figures_differ_by_edge():
    # Keep the edges apart, so that a swapped edge would miss by far more than 2 %
    (delay_rise, slew_rise), (delay_fall, slew_fall) = hand("rise", G_EDGE["rise"]), hand("fall", G_EDGE["fall"])
    assert delay_rise > 1.5 * (delay_fall - TAU) + TAU and slew_rise > 1.8 * slew_fall


@pytest.fixture(scope="module")
def played(hand_model, tmp_path_factory):
    """Both edges in one run, 'rise' driven by a CLK fall (x falls, out rises) and 'fall' by a CLK rise"""
    # Drive both edges together
    t0 = 100e-12
    subckts = playback.subcircuit(hand_model, "rise") + playback.subcircuit(hand_model, "fall")
    deck = (f"* CSM playback: follower + linear inverter, hand calculation\n{subckts}"
            f"Xr clkr d 0 0 vpwr vpwr qr {CELL}__csm_rise\n"
            f"Xf clkf d 0 0 vpwr vpwr qf {CELL}__csm_fall\n"
            "Vpwr vpwr 0 1.8\nVd d 0 1.8\n"
            f"Vclkr clkr 0 PWL(0 1.8 {t0!r} 1.8 {t0 + TR!r} 0)\n"
            f"Vclkf clkf 0 PWL(0 0 {t0!r} 0 {t0 + TR!r} 1.8)\n"
            f"Clr qr 0 {C_LOAD!r}\nClf qf 0 {C_LOAD!r}\n"
            f".control\n{HEAD}tran 1p 1.6n 0 1p\n"
            "wrdata tr.dat v(clkr) v(qr) v(clkf) v(qf)\nlet n = length(time)\necho ESCARP_END tr $&n\n"
            "destroy all\n.endc\n.end\n")

    # Run and read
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
    assert delay == pytest.approx(want_delay, rel=0.02, abs=0)
    assert slew == pytest.approx(want_slew, rel=0.02, abs=0)
    assert (q[-1] > 0.99 * VDD) if rising else (q[-1] < 0.01 * VDD)


# Measure the Miller charge

def miller_run(folder: Path, f2) -> tuple[dict, list]:
    f1 = zero_fit()
    csm_model = playback.CsmModel(CELL, PORTS, "CLK", "Q", "VGND", VDD,
                                  {"fall": playback.EdgeModel(0.0, dict(CAPS_MILLER), f1, f2)})

    # Force complementary x and Q
    ramps = [(100e-12, 200e-12), (500e-12, 600e-12)]
    x_source = f"PWL(0 0 {ramps[0][0]!r} 0 {ramps[0][1]!r} 1.8 {ramps[1][0]!r} 1.8 {ramps[1][1]!r} 0)"
    q_source = f"PWL(0 1.8 {ramps[0][0]!r} 1.8 {ramps[0][1]!r} 0 {ramps[1][0]!r} 0 {ramps[1][1]!r} 1.8)"
    deck = (f"* CSM playback: forced complementary ramps of x and Q\n"
            f"{playback.subcircuit(csm_model, 'fall', expose_x=True)}"
            f"Xc clk d 0 0 vpwr vpwr q x {CELL}__csm_fall\n"
            f"Vpwr vpwr 0 1.8\nVd d 0 0\nVclk clk 0 0\nVx x 0 {x_source}\nVq q 0 {q_source}\n"
            f".control\n{HEAD}tran 0.5p 900p 0 0.5p\n"
            "wrdata tr.dat v(x) v(q) i(Vq)\nlet n = length(time)\necho ESCARP_END tr $&n\ndestroy all\n"
            ".endc\n.end\n")
    ngspice.run(deck, folder / "run", {"tr": None})
    return read_wrdata(folder / "run" / "tr.dat", ["time", "v(x)", "v(q)", "i(vq)"]), ramps


def _window(data, lo, hi, y):
    inside = (data["time"] >= lo) & (data["time"] <= hi)
    return float(np.trapezoid(y[inside], data["time"][inside]))


@pytest.mark.parametrize("with_stage", [False, True], ids=["caps only", "square-law F2"])
def test_miller_charge_is_twice_cm2_vdd(tmp_path, with_stage):
    """Q_M = Cm2*(dVout - dVx) = -+2*Cm2*VDD, within 1 %"""
    if with_stage:
        a, table, equilibria = tables.square_law_table(0.1)
        f2 = csm_fit.fit_table(a, a, table, equilibria, vdd=VDD)
    else:
        f2 = zero_fit()
    data, ramps = miller_run(tmp_path, f2)

    # Take the charge the out source puts into out, less the static F2 charge along the path, less Cout*dVout
    into_q = -data["i(vq)"]
    static = surface_of_fit(f2)(data["v(x)"], data["v(q)"]) - playback.GMIN_S * data["v(q)"]
    want = 2 * CAPS_MILLER["cm2"] * VDD
    for (r0, r1), sign in zip(ramps, (-1, 1)):
        lo, hi = r0 - 50e-12, r1 + 150e-12
        dvout = sign * VDD
        qm = _window(data, lo, hi, into_q) + _window(data, lo, hi, static) - CAPS_MILLER["cout"] * dvout
        assert qm == pytest.approx(sign * want, rel=0.01, abs=0)
        if with_stage:
            # Check the subtraction matters, as the static charge is 22 % of Q_M (1.58 fC)
            assert abs(_window(data, lo, hi, static)) > 0.1 * want


# Round-trip the CSM file

def test_csm_file_round_trip(hand_model, tmp_path):
    path = playback.save_model(hand_model, tmp_path / "cell.csm.json")
    back = playback.load_model(path)
    assert playback.subcircuit(back, "rise") == playback.subcircuit(hand_model, "rise")
    assert playback.subcircuit(back, "fall") == playback.subcircuit(hand_model, "fall")
    assert back.provenance == hand_model.provenance


def _bad(data: dict, how: str):
    data = copy.deepcopy(data)
    if how == "wrong kind":
        data["kind"] = "escarp.nldm"
    elif how == "missing edge key":
        del data["edges"]["rise"]["tau_s"]
    elif how == "unknown edge":
        data["edges"]["both"] = data["edges"].pop("rise")
    elif how == "negative cap":
        data["edges"]["rise"]["caps_f"]["cm2"] = -1e-15
    elif how == "missing cap":
        del data["edges"]["fall"]["caps_f"]["cout"]
    elif how == "clock not a port":
        data["clock"] = "CK"
    elif how == "ports twice":
        data["ports"] = data["ports"] + ["D"]
    elif how == "fit against sense":
        coef = data["edges"]["rise"]["f2"]["coef"]
        coef[4][6] = -data["edges"]["rise"]["f2"]["sign"] * (abs(coef[4][6]) + 1e-6)
        data["edges"]["rise"]["f2"]["terms"] = int(np.count_nonzero(np.array(coef)))
    elif how == "fit missing":
        del data["edges"]["fall"]["f1"]
    elif how == "vdd":
        data["vdd"] = 0
    elif how == "tau string":
        data["edges"]["rise"]["tau_s"] = "30p"
    return data


@pytest.mark.parametrize("how", ["wrong kind", "missing edge key", "unknown edge", "negative cap", "missing cap",
                                 "clock not a port", "ports twice", "fit against sense", "fit missing", "vdd",
                                 "tau string"])
def test_garbled_csm_file_fails_on_load(hand_model, tmp_path, how):
    path = tmp_path / "cell.csm.json"
    path.write_text(json.dumps(_bad(hand_model.to_dict(), how)))
    with pytest.raises(playback.CsmError, match=re.escape(str(path))):
        playback.load_model(path)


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
    # Add the unknown key
    inside, key, label, accepted = UNKNOWN_IN_CSM[case]
    data = copy.deepcopy(hand_model.to_dict())
    table = data
    for part in inside:
        table = table[part]
    table[key] = copy.deepcopy(table["rise"]) if case == "edges" else 1
    path = tmp_path / "cell.csm.json"
    path.write_text(json.dumps(data))

    # Expect the accepted keys named
    with pytest.raises(playback.CsmError) as error:
        playback.load_model(path)
    assert str(error.value) == f"{path}: {label}unknown key {key!r}; accepted: {accepted}"


def test_csm_keys_are_those_save_model_writes(hand_model):
    data = hand_model.to_dict()
    edge = data["edges"]["rise"]
    assert (tuple(data) == playback.TOP_KEYS and tuple(edge) == playback.EDGE_NEEDS
            and tuple(edge["caps_f"]) == playback.CAPS)
    assert playback.EDGE_KEYS == playback.EDGE_NEEDS + ("cmatrix",)
    assert tuple(edge["f1"]) == playback.FIT_KEYS and tuple(edge["f1"]["vin"]) == playback.AXIS_KEYS


@pytest.mark.parametrize("text", ["", "{", '{"kind": "escarp.csm"', "[1, 2]", "null"])
def test_unreadable_csm_file_fails_on_load(tmp_path, text):
    path = tmp_path / "cell.csm.json"
    path.write_text(text)
    with pytest.raises(playback.CsmError):
        playback.load_model(path)


def test_nan_in_csm_file_fails_on_load(hand_model, tmp_path):
    text = json.dumps(hand_model.to_dict()).replace('"tau_s": 3e-11', '"tau_s": NaN', 1)
    assert "NaN" in text
    path = tmp_path / "cell.csm.json"
    path.write_text(text)
    with pytest.raises(playback.CsmError, match="NaN"):
        playback.load_model(path)


def test_missing_csm_file_fails_on_load(tmp_path):
    with pytest.raises(playback.CsmError, match="missing"):
        playback.load_model(tmp_path / "nokit__nocell.csm.json")


def test_playback_file_holds_every_edge(hand_model, tmp_path):
    path = playback.write_playback(hand_model, tmp_path / f"{CELL}.csm.sp")
    text = path.read_text()
    assert text.count(".subckt ") == 2 and text.count(".ends ") == 2
    assert f".subckt {CELL}__csm_rise " in text and f".subckt {CELL}__csm_fall " in text
    assert text == playback.playback_text(hand_model)


# Rewrite the playback subcircuits

def test_rewrite_playback_writes_what_the_build_writes(hand_model, tmp_path):
    from types import SimpleNamespace
    from escarp.csm import model
    json_path, subckt_path = model.write_model(SimpleNamespace(name=CELL), hand_model, tmp_path)
    first = subckt_path.read_text()
    subckt_path.write_text("* stale\n")
    assert model.rewrite_playback(json_path) == subckt_path
    assert subckt_path.read_text() == first


@pytest.mark.parametrize("name, says", [("cell.csm.json", "CSM file missing"),
                                        ("cell.json", "not a <cell>.csm.json")])
def test_rewrite_playback_without_its_csm_file_fails(tmp_path, name, says):
    from escarp.csm import model
    with pytest.raises(playback.CsmError, match=says):
        model.rewrite_playback(tmp_path / name)


def test_playback_command_fails_on_a_garbled_csm_file(tmp_path, capsys):
    from escarp import cli
    path = tmp_path / "cell.csm.json"
    path.write_text("{")
    assert cli.main(["playback", str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err
