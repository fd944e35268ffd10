"""escarp.waveforms: recipe validation, the closed forms (ramp, rc, plateau), the PWL files and their
hashes, `escarp cases`; and (marked `ngspice`) the clkbuf_4 far-end edges from transistor runs at
tt_027C_1v80 and ss_n40C_1v60 (architecture §2 "Waveforms", design review DR7)."""

from __future__ import annotations

import dataclasses
import importlib
import shutil
from pathlib import Path

import numpy as np
import pytest

from escarp import cli, kit, waveforms as wf
from escarp.cells import load_all as load_cells
from escarp.changes import ChangeSet, load as load_change
from escarp.measure import FALL, RISE, Thresholds, ramp_transition, read_wrdata
from escarp.nldm.clock_to_q import axes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REFERENCE = ROOT / "changes" / "reference.toml"
VDD = 1.80
SS = ChangeSet(name="ss_n40", process="ss", temp=-40, vdd=1.60, reltol=1e-3, method="trap", maxstep_ps=10)


def recipes() -> list[wf.Recipe]:
    return wf.load_all(CASES)


def one(name: str) -> wf.Recipe:
    return wf.load_recipe(CASES / f"{name}.toml")


def flip(r: wf.Recipe, edge: str) -> wf.Recipe:
    return dataclasses.replace(r, edge=edge)


def arrays(points):
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def rails(edge: str, vdd: float) -> tuple[float, float]:
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def monotonic(v: np.ndarray, edge: str) -> bool:
    d = np.diff(v) if edge == "rise" else -np.diff(v)
    return bool((d >= 0).all())


# ---------------------------------------------------------------------------------------------
# The committed recipes

def test_committed_recipes():
    rs = recipes()
    assert len(rs) == 40
    assert {r.name for r in rs} == {p.stem for p in CASES.glob("wave_*.toml")}
    by_kind: dict[str, set] = {}
    for r in rs:
        by_kind.setdefault(r.kind, set()).add(tuple(sorted(r.params.items())))
    assert set(by_kind) == set(wf.KINDS)
    assert all(len(v) >= 2 for v in by_kind.values()), by_kind
    assert len(by_kind["ramp"]) == 4
    # every waveform at a light and a heavy load, for both edges
    for r in rs:
        loads = {x.load.total_f for x in rs if x.kind == r.kind and x.params == r.params and x.edge == r.edge}
        assert len(loads) == 2 and min(loads) < 5e-15 and max(loads) > 50e-15, r.name
        assert flip(r, "fall" if r.edge == "rise" else "rise") in [dataclasses.replace(x, name=r.name)
                                                                  for x in rs], r.name
    assert {r.load.kind for r in rs} == {"c", "pi"}


def _near(x: float, axis: list[float], share: float = 0.10) -> list[float]:
    return [a for a in axis if abs(x - a) <= share * a]


def test_ramps_off_the_nldm_slew_axis():
    """No ramp's 0-100 % time nor its Liberty transition lies within 10 % of a point of either
    cell's NLDM slew axis (as a transition or as that transition's 0-100 % ramp time), except the
    ramps at the grid's slowest transition (the header's default_max_transition), which the CSM
    bench takes on purpose."""
    change = load_change(REFERENCE)
    header = kit.header_for("sky130_fd_sc_hd", change.process, change.vdd, change.temp)
    thr = Thresholds.from_header(header, change.vdd)
    slowest = float(header.attrs["default_max_transition"]) * 1e-9 / ramp_transition(1.0, RISE, thr)
    ramps = {r.params["ramp_ps"] * 1e-12 for r in recipes() if r.kind == "ramp"}
    assert any(abs(t - slowest) <= 1e-15 for t in ramps)
    ramps = {t for t in ramps if abs(t - slowest) > 1e-15}
    for cell in load_cells(ROOT / "cells", None):
        slews, _ = axes(cell, header)
        full = [s / (ramp_transition(1.0, RISE, thr)) for s in slews]      # 0-100 % time of each slew
        for d in (RISE, FALL):
            for t in ramps:
                tr = ramp_transition(t, d, thr)
                for x in (t, tr):
                    assert not _near(x, slews) and not _near(x, full), (cell.name, t, x)


def test_ramps_off_the_training_slews():
    training = importlib.import_module("escarp.csm.training")

    change = load_change(REFERENCE)
    header = kit.header_for("sky130_fd_sc_hd", change.process, change.vdd, change.temp)
    thr = Thresholds.from_header(header, change.vdd)
    for r in recipes():
        if r.kind == "ramp":
            tr = ramp_transition(r.params["ramp_ps"] * 1e-12, r.direction, thr)
            assert not _near(tr, list(training.SLEWS_S)), r.name


# ---------------------------------------------------------------------------------------------
# Validation

GOOD = 'kind = "ramp"\nedge = "rise"\nramp_ps = 40\nload = {kind = "c", c_ff = 2}\n'

BAD = {
    "missing_field": ('kind = "ramp"\nedge = "rise"\nload = {kind = "c", c_ff = 2}\n', "missing field(s) ramp_ps"),
    "missing_kind": ('edge = "rise"\nramp_ps = 40\nload = {kind = "c", c_ff = 2}\n', "missing field kind"),
    "missing_load": ('kind = "ramp"\nedge = "rise"\nramp_ps = 40\n', "missing field load"),
    "garbled": ('kind = "ramp\nedge = "rise"\n', "not a TOML recipe"),
    "unknown_kind": ('kind = "sine"\nedge = "rise"\nramp_ps = 40\nload = {kind = "c", c_ff = 2}\n',
                     "unknown kind 'sine'"),
    "unknown_field": (GOOD + "tau_ps = 3\n", "unknown key 'tau_ps'; accepted: kind, edge, load, ramp_ps"),
    "unknown_load_field": (GOOD.replace("c_ff = 2}", "c_ff = 2, r_ohm = 100}"),
                           "load: unknown key 'r_ohm'; accepted: kind, c_ff"),
    "edge": (GOOD.replace('"rise"', '"up"'), "edge 'up' is not rise or fall"),
    "text_number": (GOOD.replace("40", '"40"'), "ramp_ps = '40' is not a finite number"),
    "bool_number": (GOOD.replace("40", "true"), "ramp_ps = True is not a finite number"),
    "nan": (GOOD.replace("40", "nan"), "ramp_ps = nan is not a finite number"),
    "negative_time": (GOOD.replace("40", "-40"), "ramp_ps = -40 is not > 0"),
    "level_above_1": ('kind = "plateau"\nedge = "rise"\nramp_ps = 60\nlevel = 1.2\ndip = 0.1\nhold_ps = 100\n'
                      'load = {kind = "c", c_ff = 2}\n', "level = 1.2 is outside 0..1"),
    "dip_below_0": ('kind = "plateau"\nedge = "rise"\nramp_ps = 60\nlevel = 0.5\ndip = -0.1\nhold_ps = 100\n'
                    'load = {kind = "c", c_ff = 2}\n', "dip = -0.1 is outside 0..1"),
    "dip_past_rail": ('kind = "plateau"\nedge = "rise"\nramp_ps = 60\nlevel = 0.3\ndip = 0.4\nhold_ps = 100\n'
                      'load = {kind = "c", c_ff = 2}\n', "below the start rail"),
    "no_plateau": ('kind = "plateau"\nedge = "rise"\nramp_ps = 60\nlevel = 1\ndip = 0\nhold_ps = 100\n'
                   'load = {kind = "c", c_ff = 2}\n', "level = 1 leaves no plateau"),
    "load_kind": (GOOD.replace('kind = "c"', 'kind = "rlc"'), "load kind 'rlc' is not one of c, pi"),
    "load_field": ('kind = "ramp"\nedge = "rise"\nramp_ps = 40\nload = {kind = "pi", c1_ff = 2, c2_ff = 3}\n',
                   "load: missing field(s) r_ohm"),
    "load_zero": (GOOD.replace("c_ff = 2", "c_ff = 0"), "c_ff = 0 is not > 0"),
    "clkbuf_field": ('kind = "clkbuf"\nedge = "rise"\nin_ramp_ps = 50\nc1_ff = 10\nr_ohm = 150\n'
                     'load = {kind = "c", c_ff = 2}\n', "missing field(s) c2_ff"),
}


def test_good_recipe(tmp_path):
    (tmp_path / "wave_good.toml").write_text(GOOD)
    r = wf.load_recipe(tmp_path / "wave_good.toml")
    assert (r.kind, r.edge, r.params, r.load.kind, r.load.values) == ("ramp", "rise", {"ramp_ps": 40.0}, "c", {"c_ff": 2.0})


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_recipe(tmp_path, case):
    text, cause = BAD[case]
    path = tmp_path / f"wave_{case}.toml"
    path.write_text(text)
    with pytest.raises(wf.WaveformError) as e:
        wf.load_recipe(path)
    assert cause in str(e.value)
    assert str(path) in str(e.value)


def test_recipe_file_name_and_presence(tmp_path):
    (tmp_path / "ramp.toml").write_text(GOOD)
    with pytest.raises(wf.WaveformError, match="named wave_<case>.toml"):
        wf.load_recipe(tmp_path / "ramp.toml")
    with pytest.raises(wf.WaveformError, match="no such recipe"):
        wf.load_recipe(tmp_path / "wave_gone.toml")
    with pytest.raises(wf.WaveformError, match=r"no wave_\*.toml recipes"):
        wf.load_all(tmp_path)


def test_replace_is_validated():
    with pytest.raises(wf.WaveformError, match="level = 1.5 is outside 0..1"):
        r = one("wave_plateau_p55dip10_rise_light")
        dataclasses.replace(r, params={**r.params, "level": 1.5})


# ---------------------------------------------------------------------------------------------
# Closed forms at 1.80 V, rise and fall

CLOSED = ["wave_ramp_016ps_rise_light", "wave_ramp_700ps_rise_light", "wave_rc_tau020ps_rise_light",
          "wave_rc_tau150ps_rise_light", "wave_plateau_p55dip10_rise_light", "wave_plateau_p45dip05_rise_light"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", CLOSED)
def test_closed_form_edges(name, edge):
    r = flip(one(name), edge)
    t, v = arrays(wf.render(r, VDD))
    v0, v1 = rails(edge, VDD)
    assert t[0] == 0.0 and (np.diff(t) > 0).all()
    assert v[0] == v0 and v[-1] == v1                    # end levels exact
    assert v.min() >= 0.0 and v.max() <= VDD             # 0 to vdd
    assert v[t <= wf.LEAD_S].tolist() == [v0] * int((t <= wf.LEAD_S).sum())
    if r.kind == "plateau":
        assert not monotonic(v, edge)
    else:
        assert monotonic(v, edge)


def test_ramp_times():
    for ps in (16, 110, 700):
        pts = wf.render(one(f"wave_ramp_{ps:03d}ps_rise_light"), VDD)
        assert wf.share_time(pts, VDD, RISE) == pytest.approx(0.6 * ps * 1e-12, rel=1e-9)
        assert wf.crossing(pts, 0.5, VDD, RISE) == pytest.approx(wf.LEAD_S + 0.5 * ps * 1e-12, rel=1e-9)


# Last 50 % crossing from the recipe's numbers (times from the start of the edge, LEAD_S):
#   p55dip10: up to 0.55 at 0.55 * 60 = 33 ps, down to 0.45 at 33 + 75 = 108 ps, back up to 0.55 at 183 ps;
#             0.50 is passed on the way back at 108 + 75 * 0.05 / 0.10 = 145.5 ps.
#   p45dip05: up to 0.45 at 0.45 * 300 = 135 ps, hold to 535 ps, then 0.05 of the swing more at the
#             300 ps slope: 535 + 15 = 550 ps.
PLATEAU_T50_PS = {"p55dip10": 145.5, "p45dip05": 550.0}
PLATEAU_CROSSINGS = {"p55dip10": 3, "p45dip05": 1}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tag", sorted(PLATEAU_T50_PS))
def test_plateau_last_crossing(tag, edge):
    r = flip(one(f"wave_plateau_{tag}_rise_heavy"), edge)
    pts = wf.render(r, VDD)
    t, v = arrays(pts)
    assert wf.crossing(pts, 0.5, VDD, r.direction) == pytest.approx(wf.LEAD_S + PLATEAU_T50_PS[tag] * 1e-12,
                                                                    rel=1e-9)
    n = int(np.sum(np.diff(np.sign(v - 0.5 * VDD)) != 0))
    assert n == PLATEAU_CROSSINGS[tag]


def test_rc_against_the_closed_form_value():
    # tau = 20 ps, 30 ps after the step: 1.8 V * (1 - e^-1.5), e^-1.5 = 0.2231301601 -> 1.3983657 V
    pts = wf.render(one("wave_rc_tau020ps_rise_light"), VDD)
    t, v = arrays(pts)
    assert np.interp(wf.LEAD_S + 30e-12, t, v) == pytest.approx(1.3983657, abs=0.001 * VDD)
    assert VDD * wf.rc_share(1.5) == pytest.approx(1.3983657, abs=1e-7)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tau_ps", [20, 150])
def test_rc_pwl_within_0p1pct_of_vdd(tau_ps, edge):
    r = flip(one(f"wave_rc_tau{tau_ps:03d}ps_rise_light"), edge)
    t, v = arrays(wf.render(r, VDD))
    tau = tau_ps * 1e-12
    tt = np.linspace(0, wf.LEAD_S + 15 * tau, 200_001)
    x = np.clip((tt - wf.LEAD_S) / tau, 0, None)
    v0, v1 = rails(edge, VDD)
    exact = v0 + (v1 - v0) * -np.expm1(-x)
    assert np.abs(np.interp(tt, t, v) - exact).max() <= 0.001 * VDD
    assert len(t) < 60


# ---------------------------------------------------------------------------------------------
# Files and hashes (closed forms)

def test_hash_stable_and_moved_by_one_number(tmp_path):
    closed = [r for r in recipes() if r.kind != "clkbuf"]
    a = {r.name: wf.write_case(r, wf.render(r, VDD), tmp_path / "a") for r in closed}
    b = {r.name: wf.write_case(r, wf.render(r, VDD), tmp_path / "b") for r in closed}
    for name in a:
        assert a[name].sha256 == b[name].sha256
        assert a[name].path.read_bytes() == b[name].path.read_bytes()
        side = a[name].path.with_suffix(".sha256").read_text()
        assert side == f"{a[name].sha256}  {name}.pwl\n"
    for name, key, new in (("wave_ramp_016ps_rise_light", "ramp_ps", 17),
                           ("wave_rc_tau150ps_fall_heavy", "tau_ps", 151),
                           ("wave_plateau_p55dip10_rise_light", "level", 0.56),
                           ("wave_plateau_p45dip05_fall_light", "hold_ps", 401)):
        r = one(name)
        moved = dataclasses.replace(r, params={**r.params, key: new})
        c = wf.write_case(moved, wf.render(moved, VDD), tmp_path / "c")
        assert c.sha256 != a[name].sha256, (name, key)


def test_hash_names_the_waveform_alone(tmp_path):
    """Same waveform under another name or load: same hash (so a training ramp cannot hide)."""
    r = one("wave_ramp_110ps_rise_light")
    h1 = wf.write_case(r, wf.render(r, VDD), tmp_path).sha256
    other = dataclasses.replace(r, name="wave_training_like", load=one("wave_ramp_110ps_rise_heavy").load)
    assert wf.write_case(other, wf.render(other, VDD), tmp_path).sha256 == h1
    assert one("wave_ramp_110ps_rise_heavy").load != r.load


def test_pwl_text_and_read_back(tmp_path):
    r = one("wave_ramp_110ps_fall_light")
    c = wf.write_case(r, wf.render(r, VDD), tmp_path)
    assert "-0.0" not in c.path.read_text()
    assert wf.read_pwl(c.path) == wf.render(r, VDD)
    c.path.write_text(c.path.read_text().replace("1.8", "1.7", 1))
    with pytest.raises(wf.WaveformError, match="sha256 does not match"):
        wf.read_pwl(c.path)
    with pytest.raises(wf.WaveformError, match="do not increase"):
        wf.pwl_text([(0.0, 0.0), (1e-9, 1.0), (1e-9 + 1e-25, 1.0)])


def test_thin_bound_on_every_sample():
    t = np.linspace(0, 1e-9, 5001)
    v = 0.9 * (1 + np.tanh((t - 0.4e-9) / 60e-12)) - 0.03 * np.exp(-((t - 0.3e-9) / 40e-12) ** 2)
    keep = wf.thin(t, v, wf.PWL_TOL_V)
    assert keep[0] == 0 and keep[-1] == len(t) - 1 and len(keep) < 200
    assert np.abs(np.interp(t, t[keep], v[keep]) - v).max() <= wf.PWL_TOL_V


def test_render_clkbuf_needs_its_corner():
    r = one("wave_clkbuf_short_rise_light")
    with pytest.raises(wf.WaveformError, match="needs the clkbuf run"):
        wf.render(r, VDD)
    with pytest.raises(wf.WaveformError, match="clkbuf run at 1.6 V"):
        wf.render(r, VDD, wf.Edges("ss_n40C_1v60", 1.6, {}))


def test_cli_cases_without_clkbuf(tmp_path, capsys):
    folder = tmp_path / "tests" / "cases"
    folder.mkdir(parents=True)
    for name in ("wave_ramp_016ps_rise_light", "wave_plateau_p55dip10_fall_heavy"):
        shutil.copy(CASES / f"{name}.toml", folder)
    (folder / "tt_027C_1v80").mkdir()
    (folder / "tt_027C_1v80" / "wave_removed.pwl").write_text("0 0\n")
    assert cli.main(["cases", "--change", str(REFERENCE), "--root", str(tmp_path),
                     "--build", str(tmp_path / "build")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("corner tt_027C_1v80, 1.80 V: 2 cases")
    for line, name in zip(out[1:], ("wave_plateau_p55dip10_fall_heavy", "wave_ramp_016ps_rise_light")):
        tok = line.split()
        assert tok[0] == name
        assert tok[1] == (folder / "tt_027C_1v80" / f"{name}.sha256").read_text().split()[0]
    assert not (folder / "tt_027C_1v80" / "wave_removed.pwl").exists()


def test_cli_cases_bad_recipe(tmp_path, capsys):
    folder = tmp_path / "tests" / "cases"
    folder.mkdir(parents=True)
    (folder / "wave_bad.toml").write_text(BAD["unknown_kind"][0])
    assert cli.main(["cases", "--change", str(REFERENCE), "--root", str(tmp_path),
                     "--build", str(tmp_path / "build")]) == 1
    assert "unknown kind 'sine'" in capsys.readouterr().err


def test_rendered_folder_is_git_ignored():
    import subprocess
    p = subprocess.run(["git", "check-ignore", "-v", "tests/cases/tt_027C_1v80/wave_x.pwl"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and ".gitignore" in p.stdout
    p = subprocess.run(["git", "check-ignore", "tests/cases/wave_ramp_016ps_rise_light.toml"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1                                # recipes are committed


# ---------------------------------------------------------------------------------------------
# clkbuf_4 edges from ngspice

CLKBUF = [r for r in recipes() if r.kind == "clkbuf"]
# One extra recipe: the long net with C2 160 fF instead of 150 fF, for the moved-hash check.
_LONG = next(r for r in CLKBUF if r.name == "wave_clkbuf_long_rise_light")
MOVED = dataclasses.replace(_LONG, name="wave_clkbuf_long_c2_160_rise_light",
                            params={**_LONG.params, "c2_ff": 160.0})


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    build = tmp_path_factory.mktemp("clkbuf_tt")
    change = load_change(REFERENCE)
    edges, meas = wf.clkbuf_edges(CLKBUF, change, build)
    # Read the run's own records now: a later cache hit empties the run folder.
    job = build / "runs" / f"waveforms__clkbuf_{change.corner}"
    keys = sorted({wf.clkbuf_key(r) for r in CLKBUF})
    sims = {key: read_wrdata(job / f"k{i}.dat", ["time", "v(far)"])      # analysis k<i>: i-th setup by key
            for i, key in enumerate(keys)}
    cases = wf.write_cases(recipes(), change, build / "cases", build)
    return change, sims, edges, meas, cases


@pytest.mark.ngspice
def test_clkbuf_edges_at_tt(tt_run):
    change, _, edges, meas, _ = tt_run
    assert change.corner == "tt_027C_1v80" and edges.vdd == VDD
    assert len(edges.waves) == 4                      # 2 nets x 2 edges; loads share a run
    for r in CLKBUF:
        t, v = arrays(wf.render(r, VDD, edges))
        v0, v1 = rails(r.edge, VDD)
        assert abs(v[0] - v0) <= wf.PWL_TOL_V and abs(v[-1] - v1) <= wf.PWL_TOL_V, r.name   # full swing
        # The clkbuf's Miller kick takes the far end past its start rail before the edge; from the
        # kick's extreme on, the edge is monotonic.
        k = int(np.argmin(v)) if r.edge == "rise" else int(np.argmax(v))
        assert monotonic(v[k:], r.edge), r.name
        m = meas[wf.clkbuf_key(r)]
        assert wf.share_time(wf.render(r, VDD, edges), VDD, r.direction) == pytest.approx(m["t2080_s"], rel=0.01)


@pytest.mark.ngspice
def test_clkbuf_thinned_within_half_a_millivolt(tt_run):
    _, sims, edges, meas, _ = tt_run
    assert set(sims) == set(edges.waves)
    for key, w in sims.items():
        t, v = arrays(edges.waves[key])
        sim = w["v(far)"]
        assert t[0] == w["time"][0] and t[-1] == w["time"][-1], key
        assert np.abs(np.interp(w["time"], t, v) - sim).max() <= wf.PWL_TOL_V, key
        assert len(t) < len(sim) / 20, key
        assert meas[key]["settle_s"] < 0.9 * t[-1], key


@pytest.mark.ngspice
def test_clkbuf_2080_against_a_finer_step(tt_run, tmp_path):
    change, _, edges, meas, _ = tt_run
    fine, fmeas = wf.clkbuf_edges(CLKBUF, change, tmp_path, maxstep_s=wf.STIM_MAXSTEP_S / 2)
    for key, m in meas.items():
        assert fmeas[key]["t2080_s"] == pytest.approx(m["t2080_s"], rel=0.01), key
        d = RISE if key.startswith("rise") else FALL
        assert wf.share_time(fine.waves[key], VDD, d) == pytest.approx(
            wf.share_time(edges.waves[key], VDD, d), rel=0.01), key


@pytest.mark.ngspice
def test_clkbuf_hash_stable_and_moved(tt_run, tmp_path):
    """A second render in a fresh build folder (a second ngspice run, no cache) writes the same bytes
    for every case; a clkbuf recipe with one number changed (C2 150 -> 160 fF) hashes differently."""
    change, _, _, _, cases = tt_run
    again = wf.write_cases(recipes() + [MOVED], change, tmp_path / "cases", tmp_path / "build")
    first = {c.name: c for c in cases}
    for c in again:
        if c.name in first:
            assert c.sha256 == first[c.name].sha256, c.name
            assert c.path.read_bytes() == first[c.name].path.read_bytes(), c.name
    moved = next(c for c in again if c.name == MOVED.name)
    assert moved.sha256 != first[_LONG.name].sha256


@pytest.mark.ngspice
def test_same_recipe_differs_at_ss(tt_run, tmp_path):
    """DR7: the clkbuf edge of ss_n40C_1v60 is not the tt edge, nor the tt edge scaled to 1.60 V."""
    _, _, tt_edges, tt_meas, tt_cases = tt_run
    assert SS.corner == "ss_n40C_1v60"
    ss_edges, ss_meas = wf.clkbuf_edges(CLKBUF, SS, tmp_path)
    ss_cases = {c.name: c for c in wf.write_cases(recipes(), SS, tmp_path / "cases", tmp_path)}
    for c in tt_cases:
        assert ss_cases[c.name].sha256 != c.sha256, c.name
        assert ss_cases[c.name].path.parent.name == "ss_n40C_1v60"
    for r in CLKBUF:
        key = wf.clkbuf_key(r)
        t, v = arrays(wf.render(r, SS.vdd, ss_edges))
        assert abs(v[-1] - rails(r.edge, SS.vdd)[1]) <= wf.PWL_TOL_V
        ratio = ss_meas[key]["t2080_s"] / tt_meas[key]["t2080_s"]
        assert abs(ratio - 1) > 0.01, (key, ratio)
