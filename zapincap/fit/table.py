import bisect
import math

import numpy as np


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
    return _lookup(index_1, index_2, values, x, y, log_axes, extrapolate)


def _lookup(index_1, index_2, values, x, y, log_axes, extrapolate):
    # the lookup of one point in a checked table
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


class Table:
    """A table checked once, whose bilinear lookup takes whole arrays.

    The lookup is interpolate's, point for point: weights linear in the index values, or in their
    logarithm with log_axes, the last interval taking its upper end and anything beyond it, and an
    error outside the table unless extrapolate is set.
    """

    def __init__(self, index_1, index_2, values, log_axes=False):
        check(index_1, index_2, values)
        self.index_1 = [float(value) for value in index_1]
        self.index_2 = [float(value) for value in index_2]
        self.rows = [[float(value) for value in row] for row in values]
        self.values = np.array(self.rows)
        self.log_axes = bool(log_axes)
        self._index_1, self._index_2 = np.array(self.index_1), np.array(self.index_2)
        self._axis_1, self._axis_2 = self._index_1, self._index_2
        if self.log_axes:
            for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
                if not index[0] > 0:
                    raise TableError(f"{name} starts at {index[0]}, which has no logarithm")
            self._axis_1, self._axis_2 = np.log(self._index_1), np.log(self._index_2)

    def __call__(self, x, y, extrapolate=False):
        if np.ndim(x) == 0 and np.ndim(y) == 0:
            x, y = float(x), float(y)
            if extrapolate and self.log_axes and not (x > 0 and y > 0):
                raise TableError("a lookup on log axes needs positive values")
            return float(_lookup(self.index_1, self.index_2, self.rows, x, y, self.log_axes, extrapolate))
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if x.shape != y.shape:
            x, y = np.broadcast_arrays(x, y)
        if not extrapolate:
            for name, index, value in (("index_1", self.index_1, x), ("index_2", self.index_2, y)):
                inside = (value >= index[0]) & (value <= index[-1])
                if not inside.all():
                    raise TableError(f"{value[~inside].flat[0]} lies outside {name} {index[0]} to {index[-1]}")
        row = _brackets(self._index_1, x)
        column = _brackets(self._index_2, y)
        if self.log_axes:
            if not ((x > 0).all() and (y > 0).all()):
                raise TableError("a lookup on log axes needs positive values")
            x, y = np.log(x), np.log(y)
        x0, x1 = self._axis_1[row], self._axis_1[row + 1]
        y0, y1 = self._axis_2[column], self._axis_2[column + 1]
        tx = (x - x0) / (x1 - x0)
        ty = (y - y0) / (y1 - y0)

        v00 = self.values[row, column]
        v01 = self.values[row, column + 1]
        v10 = self.values[row + 1, column]
        v11 = self.values[row + 1, column + 1]
        return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty
                + v10 * tx * (1 - ty) + v11 * tx * ty)


def _brackets(index, values):
    # bisect_right over arrays, with the last interval taking its upper end and anything beyond it
    position = np.searchsorted(index, values, side="right") - 1
    return np.minimum(np.maximum(position, 0), len(index) - 2)
