"""Input waveform tests"""
from __future__ import annotations

import dataclasses
import importlib
import shutil
from pathlib import Path

import numpy as np
import pytest

from escarp import cli, kit, waveforms
from escarp.cells import load_all as load_cells
from escarp.changes import ChangeSet, load as load_change
from escarp.measure import FALL, RISE, Thresholds, ramp_transition, read_wrdata
from escarp.nldm.clock_to_q import axes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REFERENCE = ROOT / "changes" / "reference.toml"
VDD = 1.80
SS = ChangeSet(name="ss_n40", process="ss", temp=-40, vdd=1.60, reltol=1e-3, method="trap", maxstep_ps=10)


def recipes() -> list[waveforms.Recipe]:
    return waveforms.load_all(CASES)


def one(name: str) -> waveforms.Recipe:
    return waveforms.load_recipe(CASES / f"{name}.toml")


def flip(recipe: waveforms.Recipe, edge: str) -> waveforms.Recipe:
    return dataclasses.replace(recipe, edge=edge)


def arrays(points):
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def rails(edge: str, vdd: float) -> tuple[float, float]:
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def monotonic(v: np.ndarray, edge: str) -> bool:
    steps = np.diff(v) if edge == "rise" else -np.diff(v)
    return bool((steps >= 0).all())


# Check the committed recipes

def test_committed_recipes():
    committed = recipes()
    assert len(committed) == 40
    assert {recipe.name for recipe in committed} == {p.stem for p in CASES.glob("wave_*.toml")}
    by_kind: dict[str, set] = {}
    for recipe in committed:
        by_kind.setdefault(recipe.kind, set()).add(tuple(sorted(recipe.params.items())))
    assert set(by_kind) == set(waveforms.KINDS)
    assert all(len(v) >= 2 for v in by_kind.values()), by_kind
    assert len(by_kind["ramp"]) == 4

    # Pair loads and edges
    for recipe in committed:
        loads = {other.load.total_f for other in committed
                 if other.kind == recipe.kind and other.params == recipe.params and other.edge == recipe.edge}
        assert len(loads) == 2 and min(loads) < 5e-15 and max(loads) > 50e-15, recipe.name
        assert flip(recipe, "fall" if recipe.edge == "rise" else "rise") in [
            dataclasses.replace(other, name=recipe.name) for other in committed], recipe.name
    assert {recipe.load.kind for recipe in committed} == {"c", "pi"}


def _near(x: float, axis: list[float], share: float = 0.10) -> list[float]:
    return [a for a in axis if abs(x - a) <= share * a]


def test_ramps_off_the_nldm_slew_axis():
    """No ramp's 0-100 % time nor its Liberty transition lies within 10 % of either cell's NLDM slew axis"""
    # Leave out the ramps at the slowest transition, which the CSM bench takes on purpose
    change = load_change(REFERENCE)
    header = kit.header_for("sky130_fd_sc_hd", change.process, change.vdd, change.temp)
    thresholds = Thresholds.from_header(header, change.vdd)
    slowest = float(header.attrs["default_max_transition"]) * 1e-9 / ramp_transition(1.0, RISE, thresholds)
    ramps = {recipe.params["ramp_ps"] * 1e-12 for recipe in recipes() if recipe.kind == "ramp"}
    assert any(abs(t - slowest) <= 1e-15 for t in ramps)
    ramps = {t for t in ramps if abs(t - slowest) > 1e-15}
    for cell in load_cells(ROOT / "cells", None):
        slews, _ = axes(cell, header)
        full = [slew / (ramp_transition(1.0, RISE, thresholds)) for slew in slews]      # 0-100 % time of each slew
        for direction in (RISE, FALL):
            for t in ramps:
                transition = ramp_transition(t, direction, thresholds)
                for x in (t, transition):
                    assert not _near(x, slews) and not _near(x, full), (cell.name, t, x)


def test_ramps_off_the_training_slews():
    training = importlib.import_module("escarp.csm.training")

    change = load_change(REFERENCE)
    header = kit.header_for("sky130_fd_sc_hd", change.process, change.vdd, change.temp)
    thresholds = Thresholds.from_header(header, change.vdd)
    for recipe in recipes():
        if recipe.kind == "ramp":
            transition = ramp_transition(recipe.params["ramp_ps"] * 1e-12, recipe.direction, thresholds)
            assert not _near(transition, list(training.SLEWS_S)), recipe.name


# Validate recipes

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
    recipe = waveforms.load_recipe(tmp_path / "wave_good.toml")
    assert ((recipe.kind, recipe.edge, recipe.params, recipe.load.kind, recipe.load.values)
            == ("ramp", "rise", {"ramp_ps": 40.0}, "c", {"c_ff": 2.0}))


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_recipe(tmp_path, case):
    text, cause = BAD[case]
    path = tmp_path / f"wave_{case}.toml"
    path.write_text(text)
    with pytest.raises(waveforms.WaveformError) as error:
        waveforms.load_recipe(path)
    assert cause in str(error.value)
    assert str(path) in str(error.value)


def test_recipe_file_name_and_presence(tmp_path):
    (tmp_path / "ramp.toml").write_text(GOOD)
    with pytest.raises(waveforms.WaveformError, match="named wave_<case>.toml"):
        waveforms.load_recipe(tmp_path / "ramp.toml")
    with pytest.raises(waveforms.WaveformError, match="no such recipe"):
        waveforms.load_recipe(tmp_path / "wave_gone.toml")
    with pytest.raises(waveforms.WaveformError, match=r"no wave_\*.toml recipes"):
        waveforms.load_all(tmp_path)


def test_replace_is_validated():
    with pytest.raises(waveforms.WaveformError, match="level = 1.5 is outside 0..1"):
        recipe = one("wave_plateau_p55dip10_rise_light")
        dataclasses.replace(recipe, params={**recipe.params, "level": 1.5})


# Render the closed forms

CLOSED = ["wave_ramp_016ps_rise_light", "wave_ramp_700ps_rise_light", "wave_rc_tau020ps_rise_light",
          "wave_rc_tau150ps_rise_light", "wave_plateau_p55dip10_rise_light", "wave_plateau_p45dip05_rise_light"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", CLOSED)
def test_closed_form_edges(name, edge):
    recipe = flip(one(name), edge)
    t, v = arrays(waveforms.render(recipe, VDD))
    v0, v1 = rails(edge, VDD)
    assert t[0] == 0.0 and (np.diff(t) > 0).all()
    assert v[0] == v0 and v[-1] == v1                    # end levels exact
    assert v.min() >= 0.0 and v.max() <= VDD             # 0 to VDD
    assert v[t <= waveforms.LEAD_S].tolist() == [v0] * int((t <= waveforms.LEAD_S).sum())
    if recipe.kind == "plateau":
        assert not monotonic(v, edge)
    else:
        assert monotonic(v, edge)


def test_ramp_times():
    for ps in (16, 110, 700):
        points = waveforms.render(one(f"wave_ramp_{ps:03d}ps_rise_light"), VDD)
        assert waveforms.share_time(points, VDD, RISE) == pytest.approx(0.6 * ps * 1e-12, rel=1e-9, abs=0)
        assert (waveforms.crossing(points, 0.5, VDD, RISE)
                == pytest.approx(waveforms.LEAD_S + 0.5 * ps * 1e-12, rel=1e-9, abs=0))


# Find the last 50 % crossing by hand, from the start of the edge (LEAD_S)
#   p55dip10: up to 0.55 at 0.55 * 60 = 33 ps, down to 0.45 at 33 + 75 = 108 ps, back up to 0.55 at 183 ps,
#             passing 0.50 on the way back at 108 + 75 * 0.05 / 0.10 = 145.5 ps
#   p45dip05: up to 0.45 at 0.45 * 300 = 135 ps, hold to 535 ps, then 0.05 of the swing more at the
#             300 ps slope, 535 + 15 = 550 ps
PLATEAU_T50_PS = {"p55dip10": 145.5, "p45dip05": 550.0}
PLATEAU_CROSSINGS = {"p55dip10": 3, "p45dip05": 1}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tag", sorted(PLATEAU_T50_PS))
def test_plateau_last_crossing(tag, edge):
    recipe = flip(one(f"wave_plateau_{tag}_rise_heavy"), edge)
    points = waveforms.render(recipe, VDD)
    t, v = arrays(points)
    assert (waveforms.crossing(points, 0.5, VDD, recipe.direction)
            == pytest.approx(waveforms.LEAD_S + PLATEAU_T50_PS[tag] * 1e-12, rel=1e-9, abs=0))
    crossings = int(np.sum(np.diff(np.sign(v - 0.5 * VDD)) != 0))
    assert crossings == PLATEAU_CROSSINGS[tag]


def test_rc_against_the_closed_form_value():
    # Take tau = 20 ps, 30 ps after the step, 1.8 V * (1 - e^-1.5) with e^-1.5 = 0.2231301601, 1.3983657 V
    points = waveforms.render(one("wave_rc_tau020ps_rise_light"), VDD)
    t, v = arrays(points)
    assert np.interp(waveforms.LEAD_S + 30e-12, t, v) == pytest.approx(1.3983657, abs=0.001 * VDD)
    assert VDD * waveforms.rc_share(1.5) == pytest.approx(1.3983657, abs=1e-7)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("tau_ps", [20, 150])
def test_rc_pwl_within_0p1pct_of_vdd(tau_ps, edge):
    recipe = flip(one(f"wave_rc_tau{tau_ps:03d}ps_rise_light"), edge)
    t, v = arrays(waveforms.render(recipe, VDD))
    tau = tau_ps * 1e-12
    dense = np.linspace(0, waveforms.LEAD_S + 15 * tau, 200_001)
    x = np.clip((dense - waveforms.LEAD_S) / tau, 0, None)
    v0, v1 = rails(edge, VDD)
    exact = v0 + (v1 - v0) * -np.expm1(-x)
    assert np.abs(np.interp(dense, t, v) - exact).max() <= 0.001 * VDD
    assert len(t) < 60


# Hash the closed forms

def test_hash_stable_and_moved_by_one_number(tmp_path):
    # Write every closed form twice
    closed = [recipe for recipe in recipes() if recipe.kind != "clkbuf"]
    first = {recipe.name: waveforms.write_case(recipe, waveforms.render(recipe, VDD), tmp_path / "a")
             for recipe in closed}
    second = {recipe.name: waveforms.write_case(recipe, waveforms.render(recipe, VDD), tmp_path / "b")
              for recipe in closed}
    for name in first:
        assert first[name].sha256 == second[name].sha256
        assert first[name].path.read_bytes() == second[name].path.read_bytes()
        side = first[name].path.with_suffix(".sha256").read_text()
        assert side == f"{first[name].sha256}  {name}.pwl\n"

    # Move one number each
    for name, key, new in (("wave_ramp_016ps_rise_light", "ramp_ps", 17),
                           ("wave_rc_tau150ps_fall_heavy", "tau_ps", 151),
                           ("wave_plateau_p55dip10_rise_light", "level", 0.56),
                           ("wave_plateau_p45dip05_fall_light", "hold_ps", 401)):
        recipe = one(name)
        moved = dataclasses.replace(recipe, params={**recipe.params, key: new})
        case = waveforms.write_case(moved, waveforms.render(moved, VDD), tmp_path / "c")
        assert case.sha256 != first[name].sha256, (name, key)


def test_hash_names_the_waveform_alone(tmp_path):
    """The same waveform under another name or load hashes the same, so a training ramp cannot hide"""
    recipe = one("wave_ramp_110ps_rise_light")
    first_hash = waveforms.write_case(recipe, waveforms.render(recipe, VDD), tmp_path).sha256
    other = dataclasses.replace(recipe, name="wave_training_like", load=one("wave_ramp_110ps_rise_heavy").load)
    assert waveforms.write_case(other, waveforms.render(other, VDD), tmp_path).sha256 == first_hash
    assert one("wave_ramp_110ps_rise_heavy").load != recipe.load


def test_pwl_text_and_read_back(tmp_path):
    recipe = one("wave_ramp_110ps_fall_light")
    case = waveforms.write_case(recipe, waveforms.render(recipe, VDD), tmp_path)
    assert "-0.0" not in case.path.read_text()
    assert waveforms.read_pwl(case.path) == waveforms.render(recipe, VDD)

    # Change a hashed value
    case.path.write_text(case.path.read_text().replace("1.8", "1.7", 1))
    with pytest.raises(waveforms.WaveformError, match="sha256 does not match"):
        waveforms.read_pwl(case.path)
    with pytest.raises(waveforms.WaveformError, match="do not increase"):
        waveforms.pwl_text([(0.0, 0.0), (1e-9, 1.0), (1e-9 + 1e-25, 1.0)])


def test_thin_bound_on_every_sample():
    t = np.linspace(0, 1e-9, 5001)
    v = 0.9 * (1 + np.tanh((t - 0.4e-9) / 60e-12)) - 0.03 * np.exp(-((t - 0.3e-9) / 40e-12) ** 2)
    keep = waveforms.thin(t, v, waveforms.PWL_TOL_V)
    assert keep[0] == 0 and keep[-1] == len(t) - 1 and len(keep) < 200
    assert np.abs(np.interp(t, t[keep], v[keep]) - v).max() <= waveforms.PWL_TOL_V


def test_render_clkbuf_needs_its_corner():
    recipe = one("wave_clkbuf_short_rise_light")
    with pytest.raises(waveforms.WaveformError, match="needs the clkbuf run"):
        waveforms.render(recipe, VDD)
    with pytest.raises(waveforms.WaveformError, match="clkbuf run at 1.6 V"):
        waveforms.render(recipe, VDD, waveforms.Edges("ss_n40C_1v60", 1.6, {}))


def test_cli_cases_without_clkbuf(tmp_path, capsys):
    # Copy recipes, leave stale file
    folder = tmp_path / "tests" / "cases"
    folder.mkdir(parents=True)
    for name in ("wave_ramp_016ps_rise_light", "wave_plateau_p55dip10_fall_heavy"):
        shutil.copy(CASES / f"{name}.toml", folder)
    (folder / "tt_027C_1v80").mkdir()
    (folder / "tt_027C_1v80" / "wave_removed.pwl").write_text("0 0\n")

    # Render and list the cases
    assert cli.main(["cases", "--change", str(REFERENCE), "--root", str(tmp_path),
                     "--build", str(tmp_path / "build")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("corner tt_027C_1v80, 1.80 V: 2 cases")
    for line, name in zip(out[1:], ("wave_plateau_p55dip10_fall_heavy", "wave_ramp_016ps_rise_light")):
        tokens = line.split()
        assert tokens[0] == name
        assert tokens[1] == (folder / "tt_027C_1v80" / f"{name}.sha256").read_text().split()[0]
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
    result = subprocess.run(["git", "check-ignore", "-v", "tests/cases/tt_027C_1v80/wave_x.pwl"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and ".gitignore" in result.stdout
    result = subprocess.run(["git", "check-ignore", "tests/cases/wave_ramp_016ps_rise_light.toml"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1                                # recipes are committed


# Run clkbuf_4 edges in ngspice

CLKBUF = [recipe for recipe in recipes() if recipe.kind == "clkbuf"]

# Add the long net with C2 160 fF instead of 150 fF, for the moved-hash check
_LONG = next(recipe for recipe in CLKBUF if recipe.name == "wave_clkbuf_long_rise_light")
MOVED = dataclasses.replace(_LONG, name="wave_clkbuf_long_c2_160_rise_light",
                            params={**_LONG.params, "c2_ff": 160.0})


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    build = tmp_path_factory.mktemp("clkbuf_tt")
    change = load_change(REFERENCE)
    edges, measures = waveforms.clkbuf_edges(CLKBUF, change, build)

    # Read the run's own records now, because a later cache hit empties the run folder
    job = build / "runs" / f"waveforms__clkbuf_{change.corner}"
    keys = sorted({waveforms.clkbuf_key(recipe) for recipe in CLKBUF})
    simulated = {key: read_wrdata(job / f"k{i}.dat", ["time", "v(far)"])      # analysis k<i>, i-th setup by key
                 for i, key in enumerate(keys)}
    cases = waveforms.write_cases(recipes(), change, build / "cases", build)
    return change, simulated, edges, measures, cases


@pytest.mark.ngspice
def test_clkbuf_edges_at_tt(tt_run):
    change, _, edges, measures, _ = tt_run
    assert change.corner == "tt_027C_1v80" and edges.vdd == VDD
    assert len(edges.waves) == 4                      # 2 nets x 2 edges, loads sharing a run
    for recipe in CLKBUF:
        t, v = arrays(waveforms.render(recipe, VDD, edges))
        v0, v1 = rails(recipe.edge, VDD)
        assert abs(v[0] - v0) <= waveforms.PWL_TOL_V and abs(v[-1] - v1) <= waveforms.PWL_TOL_V, recipe.name

        # Start from the Miller kick's extreme, which takes the far end past its start rail
        extreme = int(np.argmin(v)) if recipe.edge == "rise" else int(np.argmax(v))
        assert monotonic(v[extreme:], recipe.edge), recipe.name
        measured = measures[waveforms.clkbuf_key(recipe)]
        assert (waveforms.share_time(waveforms.render(recipe, VDD, edges), VDD, recipe.direction)
                == pytest.approx(measured["t2080_s"], rel=0.01, abs=0))


@pytest.mark.ngspice
def test_clkbuf_thinned_within_half_a_millivolt(tt_run):
    _, simulated, edges, measures, _ = tt_run
    assert set(simulated) == set(edges.waves)
    for key, data in simulated.items():
        t, v = arrays(edges.waves[key])
        sim = data["v(far)"]
        assert t[0] == data["time"][0] and t[-1] == data["time"][-1], key
        assert np.abs(np.interp(data["time"], t, v) - sim).max() <= waveforms.PWL_TOL_V, key
        assert len(t) < len(sim) / 20, key
        assert measures[key]["settle_s"] < 0.9 * t[-1], key


@pytest.mark.ngspice
def test_clkbuf_2080_against_a_finer_step(tt_run, tmp_path):
    change, _, edges, measures, _ = tt_run
    fine, fine_measures = waveforms.clkbuf_edges(CLKBUF, change, tmp_path, maxstep_s=waveforms.STIM_MAXSTEP_S / 2)
    for key, measured in measures.items():
        assert fine_measures[key]["t2080_s"] == pytest.approx(measured["t2080_s"], rel=0.01, abs=0), key
        direction = RISE if key.startswith("rise") else FALL
        assert waveforms.share_time(fine.waves[key], VDD, direction) == pytest.approx(
            waveforms.share_time(edges.waves[key], VDD, direction), rel=0.01, abs=0), key


@pytest.mark.ngspice
def test_clkbuf_hash_stable_and_moved(tt_run, tmp_path):
    """A second ngspice run writes the same bytes, and one number changed (C2 150 -> 160 fF) another hash"""
    # Render again without cache
    change, _, _, _, cases = tt_run
    again = waveforms.write_cases(recipes() + [MOVED], change, tmp_path / "cases", tmp_path / "build")
    first = {case.name: case for case in cases}
    for case in again:
        if case.name in first:
            assert case.sha256 == first[case.name].sha256, case.name
            assert case.path.read_bytes() == first[case.name].path.read_bytes(), case.name
    moved = next(case for case in again if case.name == MOVED.name)
    assert moved.sha256 != first[_LONG.name].sha256


@pytest.mark.ngspice
def test_same_recipe_differs_at_ss(tt_run, tmp_path):
    """The clkbuf edge of ss_n40C_1v60 is not the tt edge, nor the tt edge scaled to 1.60 V"""
    _, _, tt_edges, tt_measures, tt_cases = tt_run
    assert SS.corner == "ss_n40C_1v60"

    # Render at ss
    ss_edges, ss_measures = waveforms.clkbuf_edges(CLKBUF, SS, tmp_path)
    ss_cases = {case.name: case for case in waveforms.write_cases(recipes(), SS, tmp_path / "cases", tmp_path)}
    for case in tt_cases:
        assert ss_cases[case.name].sha256 != case.sha256, case.name
        assert ss_cases[case.name].path.parent.name == "ss_n40C_1v60"

    # Compare the edges with tt
    for recipe in CLKBUF:
        key = waveforms.clkbuf_key(recipe)
        t, v = arrays(waveforms.render(recipe, SS.vdd, ss_edges))
        assert abs(v[-1] - rails(recipe.edge, SS.vdd)[1]) <= waveforms.PWL_TOL_V
        ratio = ss_measures[key]["t2080_s"] / tt_measures[key]["t2080_s"]
        assert abs(ratio - 1) > 0.01, (key, ratio)
