"""escarp.csm.model: the Cm1 floor and the capacitances the model takes."""
import pytest

from escarp.csm import model


def res(cm1, cx=4e-15):
    c = {"cin": 2e-15, "cm1": cm1, "cx": cx, "cm2": 0.8e-15, "cout": 0.7e-15}
    return {"caps": {"rise": c, "fall": dict(c)}}


@pytest.mark.parametrize("cm1, kept", [
    (0.099e-15, False), (-0.099e-15, False),      # inside the floor: no coupling measured
    (0.101e-15, True),                            # just past it: kept
])
def test_cm1_floor_just_past_each_side(cm1, kept):
    c, note = model.caps(res(cm1), "rise")
    assert (c["cm1"] == cm1) is kept and (c["cm1"] == 0.0) is (not kept)
    assert note.startswith("kept" if kept else "set to 0")


def test_negative_capacitance_past_the_floor_fails():
    with pytest.raises(model.ModelError):
        model.caps(res(-0.101e-15), "rise")
    with pytest.raises(model.ModelError):
        model.caps(res(0.0, cx=-1e-18), "fall")


def test_other_capacitances_pass_unchanged():
    c, _ = model.caps(res(0.5e-15), "fall")
    assert c == res(0.5e-15)["caps"]["fall"]
