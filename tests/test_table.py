"""Two-dimensional table tests"""
import numpy as np
import pytest

from escarp.table import Table

# Use values = a + b*x1 + c*x2 + d*x1*x2, which bilinear lookup reproduces exactly, inside and outside
A, B, C, D = 3.0, 5.0, 7.0, 11.0
I1 = [0.01, 0.05, 0.2, 0.6]  # e.g. input transition, ns
I2 = [0.001, 0.004, 0.02]  # e.g. load, pF


def f(x1, x2):
    return A + B * x1 + C * x2 + D * x1 * x2


@pytest.fixture
def table():
    return Table(I1, I2, [[f(x1, x2) for x2 in I2] for x1 in I1])


def test_corners_all_differ(table):
    corners = [table.values[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4


def test_on_grid_exact(table):
    for i, x1 in enumerate(I1):
        for j, x2 in enumerate(I2):
            assert table.lookup(x1, x2) == table.values[i, j]


@pytest.mark.parametrize(
    "x1, x2",
    [
        (0.03, 0.002),  # first interval of both axes
        (0.5, 0.015),  # last interval of both axes
        (0.03, 0.015),  # first of index_1, last of index_2
        (0.5, 0.002),  # last of index_1, first of index_2
        (0.1, 0.01),  # inner
    ],
)
def test_off_grid_both_axes_closed_form(table, x1, x2):
    assert table.lookup(x1, x2) == pytest.approx(f(x1, x2), rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "x1, x2",
    [
        (0.001, 0.01),  # below index_1
        (1.5, 0.01),  # above index_1
        (0.1, 0.0001),  # below index_2
        (0.1, 0.1),  # above index_2
        (0.001, 0.0001),  # below both
        (1.5, 0.1),  # above both
        (0.001, 0.1),
        (1.5, 0.0001),
    ],
)
def test_extrapolation_each_side(table, x1, x2):
    assert table.lookup(x1, x2) == pytest.approx(f(x1, x2), rel=1e-12, abs=0)


# Use values = x1^2 * x2, not bilinear, on index_1 = [1, 2, 4] and index_2 = [10, 20, 40]
SQ = Table([1, 2, 4], [10, 20, 40], [[10, 20, 40], [40, 80, 160], [160, 320, 640]])


def test_not_bilinear_inside():
    # Look up (3, 30) at s = u = 0.5 in the last cell, the mean 300, where x1^2 * x2 itself is 270
    assert SQ.lookup(3, 30) == pytest.approx(300.0)

    # Look up (1.5, 15) in the first interval of both, s = u = 0.5, the mean of 10, 20, 40 and 80
    assert SQ.lookup(1.5, 15) == pytest.approx(37.5)

    # Look up (1.5, 30) at s = 0.5 in [1, 2] and u = 0.5 in [20, 40], the mean of 20, 80, 40 and 160
    assert SQ.lookup(1.5, 30) == pytest.approx(75.0)


def test_not_bilinear_outside():
    # Look up (5, 50) at s = (5-2)/2 = 1.5 and u = (50-20)/20 = 1.5 on the last cell (80, 320, 160, 640),
    # 0.25*80 - 0.75*320 - 0.75*160 + 2.25*640 = 20 - 240 - 120 + 1440 = 1100
    assert SQ.lookup(5, 50) == pytest.approx(1100.0)

    # Look up (0.5, 5) at s = -0.5 and u = -0.5 on the first cell (10, 40, 20, 80),
    # 2.25*10 - 0.75*40 - 0.75*20 + 0.25*80 = 22.5 - 30 - 15 + 20 = -2.5
    assert SQ.lookup(0.5, 5) == pytest.approx(-2.5)


@pytest.mark.parametrize(
    "i1, i2, vals, message",
    [
        ([0.1, 0.05], [1, 2], [[0, 0], [0, 0]], "index_1: not strictly increasing"),
        ([0.1, 0.1], [1, 2], [[0, 0], [0, 0]], "index_1: not strictly increasing"),
        ([0.1, 0.2], [2, 1], [[0, 0], [0, 0]], "index_2: not strictly increasing"),
        ([0.1], [1, 2], [[0, 0]], "index_1: 1 points"),
        ([0.1, 0.2], [1], [[0], [0]], "index_2: 1 points"),
        ([0.1, 0.2], [1, 2], [[0, 0, 0], [0, 0, 0]], "shape"),
        ([0.1, 0.2], [1, 2], [[0, 0]], "shape"),
        ([0.1, float("nan")], [1, 2], [[0, 0], [0, 0]], "index_1: not finite"),
        ([0.1, 0.2], [1, 2], [[0, float("inf")], [0, 0]], "values: not finite"),
    ],
)
def test_bad_table_fails(i1, i2, vals, message):
    with pytest.raises(ValueError, match=message):
        Table(i1, i2, vals)


def test_lookup_not_finite_fails(table):
    with pytest.raises(ValueError):
        table.lookup(float("nan"), 0.01)


@pytest.mark.parametrize("x", [0.001, 0.03, 0.1, 0.4, 1.0])  # before, between, after
def test_insert_index_1_keeps_order(table, x):
    table.insert_index_1(x, [f(x, x2) for x2 in I2])
    assert list(table.index_1) == sorted(I1 + [x])
    assert table.values.shape == (5, 3)
    for i, x1 in enumerate(table.index_1):
        for j, x2 in enumerate(table.index_2):
            assert table.values[i, j] == pytest.approx(f(x1, x2))
    assert table.lookup(x, 0.002) == pytest.approx(f(x, 0.002))


@pytest.mark.parametrize("x", [0.0005, 0.002, 0.01, 0.05])
def test_insert_index_2_keeps_order(table, x):
    table.insert_index_2(x, [f(x1, x) for x1 in I1])
    assert list(table.index_2) == sorted(I2 + [x])
    assert table.values.shape == (4, 4)
    for i, x1 in enumerate(table.index_1):
        for j, x2 in enumerate(table.index_2):
            assert table.values[i, j] == pytest.approx(f(x1, x2))


def test_insert_changes_lookup_between_points():
    table = Table([1, 2, 4], [10, 20, 40], SQ.values.copy())
    table.insert_index_1(3, [90, 180, 360])  # x1^2 * x2 at x1 = 3
    assert table.lookup(3, 30) == pytest.approx(270.0)


def test_insert_bad_fails(table):
    with pytest.raises(ValueError, match="already a grid point"):
        table.insert_index_1(0.05, [0, 0, 0])
    with pytest.raises(ValueError, match="need 3"):
        table.insert_index_1(0.1, [0, 0])
    with pytest.raises(ValueError, match="need 4"):
        table.insert_index_2(0.01, [0, 0, 0])
    with pytest.raises(ValueError, match="not finite"):
        table.insert_index_2(0.01, [0, 0, float("nan"), 0])

    # Leave the table unchanged
    assert list(table.index_1) == I1 and list(table.index_2) == I2
    assert np.all(np.isfinite(table.values))
