"""CSM model capacitance tests"""
import pytest

from escarp.csm import model, training


def fit_result(cm1, cx=4e-15):
    caps = {"cin": 2e-15, "cm1": cm1, "cx": cx, "cm2": 0.8e-15, "cout": 0.7e-15}
    return {"caps": {"rise": caps, "fall": dict(caps)}}


@pytest.mark.parametrize("cm1, kept", [
    (0.099e-15, False), (-0.099e-15, False),      # inside the floor
    (0.101e-15, True),                            # just past the floor
])
def test_cm1_floor_just_past_each_side(cm1, kept):
    caps, note = model.caps(fit_result(cm1), "rise")
    assert (caps["cm1"] == cm1) is kept and (caps["cm1"] == 0.0) is (not kept)
    assert note.startswith("kept" if kept else "set to 0")


def test_negative_capacitance_past_the_floor_fails():
    with pytest.raises(model.ModelError):
        model.caps(fit_result(-0.101e-15), "rise")
    with pytest.raises(model.ModelError):
        model.caps(fit_result(0.0, cx=-1e-18), "fall")


def test_other_capacitances_pass_unchanged():
    caps, _ = model.caps(fit_result(0.5e-15), "fall")
    assert caps == fit_result(0.5e-15)["caps"]["fall"]


# Fit tau on training ramps

@pytest.mark.parametrize("order", [1, -1])
def test_tau_is_the_mean_difference_and_its_spread(order):
    t = [100e-12, 150e-12, 300e-12][::order]
    p = [60e-12, 111e-12, 259e-12][::order]
    tau, got = training.tau_fit("c rise", t, p)
    assert tau == pytest.approx(sum(a - b for a, b in zip(t, p)) / 3, rel=1e-6, abs=0)
    assert got["spread_s"] == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert got["bound_s"] == pytest.approx(5e-12, rel=1e-6, abs=0)


# Bound the spread at 5 % of the shortest ramp (5 ps at 100 ps), or at 2 ps where that is more
@pytest.mark.parametrize("shortest_ps, spread_ps, fails", [
    (100, 4.99, False), (100, 5.01, True), (20, 1.99, False), (20, 2.01, True)])
def test_tau_spread_just_past_its_bound(shortest_ps, spread_ps, fails):
    t = [shortest_ps * 1e-12, (shortest_ps + 300) * 1e-12]
    p = [(shortest_ps - 40) * 1e-12, (shortest_ps + 260 - spread_ps) * 1e-12]
    if fails:
        with pytest.raises(training.TauError, match="spreads"):
            training.tau_fit("c", t, p)
    else:
        assert training.tau_fit("c", t, p)[1]["spread_s"] == pytest.approx(spread_ps * 1e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("t, p, says", [
    ([100e-12], [110e-12], "slower"),
    ([], [], "training delays"),
    ([100e-12, float("nan")], [50e-12, 50e-12], "training delays"),
    ([100e-12, 100e-12], [50e-12], "training delays"),
])
def test_tau_without_a_transport_delay_or_garbled_fails(t, p, says):
    with pytest.raises(training.TauError, match=says):
        training.tau_fit("c", t, p)
