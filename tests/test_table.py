import math

import numpy as np
import pytest

from zapincap.fit import table
from zapincap.fit.table import TableError

# 3 by 3, every corner of every cell different
SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.01, 0.05, 0.2]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 11.0, 20.0]]


def lookup(x, y, **options):
    return table.interpolate(SLEWS, LOADS, VALUES, x, y, **options)


def test_off_grid_in_both_axes_first_interval():
    # x at a quarter and y at three quarters of their first intervals
    expected = 1.0 * 0.75 * 0.25 + 2.0 * 0.75 * 0.75 + 3.0 * 0.25 * 0.25 + 5.0 * 0.25 * 0.75
    assert lookup(0.2, 0.04) == pytest.approx(expected)
    assert expected == pytest.approx(2.4375)


def test_last_interval_of_both_axes():
    # x at 0.75 of [0.5, 1.5], y at 0.2 of [0.05, 0.2]
    assert lookup(1.25, 0.08) == pytest.approx(11.05)
    assert lookup(1.25, 0.08) != pytest.approx(9.95)


def test_last_interval_of_one_axis():
    assert lookup(1.0, 0.03) == pytest.approx((3.0 + 5.0 + 6.0 + 11.0) / 4)
    assert lookup(0.3, 0.125) == pytest.approx((2.0 + 4.0 + 5.0 + 9.0) / 4)


@pytest.mark.parametrize("row", range(3))
@pytest.mark.parametrize("column", range(3))
def test_on_grid_points(row, column):
    assert lookup(SLEWS[row], LOADS[column]) == pytest.approx(VALUES[row][column])


def test_log_axes_against_hand_value():
    # geometric midpoints are halfway in the logarithm
    assert lookup(math.sqrt(0.5 * 1.5), math.sqrt(0.05 * 0.2), log_axes=True) == pytest.approx(11.25)
    # x at a quarter of log(0.1) to log(0.5), y at the linear midpoint 0.03 of [0.01, 0.05]
    ty = math.log(3.0) / math.log(5.0)
    expected = (1.0 * 0.75 * (1 - ty) + 2.0 * 0.75 * ty + 3.0 * 0.25 * (1 - ty) + 5.0 * 0.25 * ty)
    assert lookup(0.1 * 5 ** 0.25, 0.03, log_axes=True) == pytest.approx(expected)
    assert lookup(0.1 * 5 ** 0.25, 0.03, log_axes=True) != pytest.approx(lookup(0.1 * 5 ** 0.25, 0.03))


@pytest.mark.parametrize("x, y", [(0.0999, 0.05), (1.5001, 0.05), (0.5, 0.0099), (0.5, 0.2001)])
def test_outside_the_table_fails(x, y):
    with pytest.raises(TableError, match="lies outside index_"):
        lookup(x, y)


def test_extrapolation_allowed():
    # beyond the last slew by one interval, and below the first load by a quarter interval
    assert lookup(2.5, 0.2, extrapolate=True) == pytest.approx(31.0)
    assert lookup(0.0, 0.01, extrapolate=True) == pytest.approx(0.5)
    assert lookup(0.5, 0.0, extrapolate=True) == pytest.approx(3.0 - 0.25 * 2.0)


@pytest.mark.parametrize("index", [[0.1, 0.5, 0.5], [0.1, 0.05, 1.5], [0.1], []])
def test_non_increasing_or_short_index_fails(index):
    values = [[1.0, 2.0, 4.0]] * len(index)
    with pytest.raises(TableError, match="index_1"):
        table.interpolate(index, LOADS, values, 0.1, 0.01)
    with pytest.raises(TableError, match="index_2"):
        table.interpolate(SLEWS, index, [row[:len(index)] for row in VALUES], 0.1, 0.01)


def test_ragged_table_fails():
    with pytest.raises(TableError, match="table row has 2 values for 3 index_2 points"):
        table.interpolate(SLEWS, LOADS, [VALUES[0], VALUES[1][:2], VALUES[2]], 0.3, 0.03)
    with pytest.raises(TableError, match="table has 2 rows for 3 index_1 points"):
        table.interpolate(SLEWS, LOADS, VALUES[:2], 0.3, 0.03)


def test_non_finite_value_fails():
    with pytest.raises(TableError, match="non-finite"):
        table.check(SLEWS, LOADS, [VALUES[0], [3.0, float("nan"), 9.0], VALUES[2]])


# a table checked once, looked up over arrays

def test_table_object_off_grid_in_both_axes_and_last_interval():
    grid = table.Table(SLEWS, LOADS, VALUES)
    # first cell off grid in both axes, last interval of both, last of one, and the far corner itself
    xs = [0.2, 1.25, 1.0, 0.3, 1.5]
    ys = [0.04, 0.08, 0.03, 0.125, 0.2]
    looked = grid(xs, ys)
    assert isinstance(looked, np.ndarray) and looked.shape == (5,)
    assert looked == pytest.approx([2.4375, 11.05, (3.0 + 5.0 + 6.0 + 11.0) / 4, (2.0 + 4.0 + 5.0 + 9.0) / 4, 20.0])
    assert looked.tolist() == pytest.approx([lookup(x, y) for x, y in zip(xs, ys)], rel=1e-15)
    # one point at a time gives a float, equal to interpolate's
    assert grid(1.25, 0.08) == lookup(1.25, 0.08) and isinstance(grid(1.25, 0.08), float)


def test_table_object_on_log_axes_over_a_two_dimensional_array():
    grid = table.Table(SLEWS, LOADS, VALUES, log_axes=True)
    xs = np.array([[0.1 * 5 ** 0.25, math.sqrt(0.5 * 1.5)], [0.1, 1.4]])
    ys = np.array([[0.03, math.sqrt(0.05 * 0.2)], [0.2, 0.011]])
    looked = grid(xs, ys)
    assert looked.shape == (2, 2)
    assert looked[0, 1] == pytest.approx(11.25)
    for index in np.ndindex(xs.shape):
        assert looked[index] == pytest.approx(lookup(xs[index], ys[index], log_axes=True), rel=1e-13)
    # a load broadcast against several slews
    assert grid([0.2, 0.9], 0.07).tolist() == pytest.approx([lookup(0.2, 0.07, log_axes=True),
                                                             lookup(0.9, 0.07, log_axes=True)], rel=1e-13)


@pytest.mark.parametrize("x, y, axis", [(0.0999, 0.05, "index_1"), (1.5001, 0.05, "index_1"), (0.5, 0.0099, "index_2"),
                                        (0.5, 0.2001, "index_2"), (float("nan"), 0.05, "index_1")])
def test_table_object_outside_the_table_fails(x, y, axis):
    grid = table.Table(SLEWS, LOADS, VALUES, log_axes=True)
    with pytest.raises(TableError, match=f"lies outside {axis}"):
        grid([0.5, x, 1.0], [0.05, y, 0.1])
    with pytest.raises(TableError, match=f"lies outside {axis}"):
        grid(x, y)


def test_table_object_extrapolates_only_when_asked():
    grid = table.Table(SLEWS, LOADS, VALUES)
    assert grid([2.5, 0.0, 0.5], [0.2, 0.01, 0.0], extrapolate=True) == pytest.approx([31.0, 0.5, 2.5])
    with pytest.raises(TableError, match="log axes needs positive"):
        table.Table(SLEWS, LOADS, VALUES, log_axes=True)([0.5, 0.0], [0.05, 0.05], extrapolate=True)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    (SLEWS, LOADS, [VALUES[0], [3.0, float("nan"), 9.0], VALUES[2]], "non-finite"),
    (SLEWS, LOADS, [VALUES[0], [3.0, float("inf"), 9.0], VALUES[2]], "non-finite"),
    ([0.1, 0.5, 0.5], LOADS, VALUES, "index_1 is not strictly increasing"),
    (SLEWS, [0.01, 0.2, 0.05], VALUES, "index_2 is not strictly increasing"),
    ([0.1, float("nan"), 1.5], LOADS, VALUES, "index_1 is not strictly increasing"),
    (SLEWS, LOADS, [VALUES[0], VALUES[1][:2], VALUES[2]], "table row has 2 values"),
    (SLEWS, LOADS, VALUES[:2], "table has 2 rows"),
])
def test_table_object_refuses_a_garbled_table_when_made(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        table.Table(index_1, index_2, values)


def test_table_object_refuses_log_axes_from_zero():
    with pytest.raises(TableError, match="no logarithm"):
        table.Table([0.0, 0.5, 1.5], LOADS, VALUES, log_axes=True)
    assert table.Table([0.0, 0.5, 1.5], LOADS, VALUES)(0.25, 0.01) == pytest.approx(2.0)
