import math

import pytest

from zapincap import table
from zapincap.table import TableError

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
