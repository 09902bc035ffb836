import bisect
import math


class TableError(ValueError):
    pass


def _check_index(index, name):
    if len(index) < 2:
        raise TableError(f"{name} needs at least two points, got {len(index)}")
    for low, high in zip(index, index[1:]):
        if not high > low:
            raise TableError(f"{name} is not strictly increasing at {low}, {high}")


def _bracket(index, value):
    # the last interval takes the upper end itself and anything beyond it
    position = bisect.bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def check(index_1, index_2, values):
    _check_index(index_1, "index_1")
    _check_index(index_2, "index_2")
    if len(values) != len(index_1):
        raise TableError(f"table has {len(values)} rows for {len(index_1)} index_1 points")
    for row in values:
        if len(row) != len(index_2):
            raise TableError(f"table row has {len(row)} values for {len(index_2)} index_2 points")
        for value in row:
            if not math.isfinite(value):
                raise TableError(f"table holds a non-finite value {value}")


def interpolate(index_1, index_2, values, x, y, log_axes=False, extrapolate=False):
    """Bilinear lookup as OpenSTA does it, linear in the index values.

    With log_axes the weights are taken in the logarithm of both indices,
    which follows delay and capacitance more closely over decades of slew
    and load. Outside the table an error is raised unless extrapolate is set.
    """
    check(index_1, index_2, values)
    if not extrapolate:
        if not index_1[0] <= x <= index_1[-1]:
            raise TableError(f"{x} lies outside index_1 {index_1[0]} to {index_1[-1]}")
        if not index_2[0] <= y <= index_2[-1]:
            raise TableError(f"{y} lies outside index_2 {index_2[0]} to {index_2[-1]}")

    transform = math.log if log_axes else (lambda value: value)
    row = _bracket(index_1, x)
    column = _bracket(index_2, y)
    x0, x1 = transform(index_1[row]), transform(index_1[row + 1])
    y0, y1 = transform(index_2[column]), transform(index_2[column + 1])
    tx = (transform(x) - x0) / (x1 - x0)
    ty = (transform(y) - y0) / (y1 - y0)

    v00 = values[row][column]
    v01 = values[row][column + 1]
    v10 = values[row + 1][column]
    v11 = values[row + 1][column + 1]
    return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty
            + v10 * tx * (1 - ty) + v11 * tx * ty)
