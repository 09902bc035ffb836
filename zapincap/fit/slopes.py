import math

import numpy as np

from zapincap.fit import surrogate, table

SHIFT = 0.1
AXES = ("n", "p")


class SlopeError(surrogate.FitError):
    pass


# where the slopes are run and where the gate meets them

def slope_points(slews, loads):
    """Index points of the slope runs, as (slew, load) pairs.

    The two index points next to the fastest and lightest corner with every corner of the box first,
    then the fourth slew into the lightest load, the third slew into the second load and the fastest
    slew into the fourth load, which hold the ridge of the Miller step and the overshoot's fall along
    the fastest slew. An arc with one load takes the fastest, second and slowest slew, then the fourth.
    """
    slews, loads = _index(slews, "slew"), _index(loads, "load")
    if len(loads) == 1:
        if len(slews) < 6:
            raise SlopeError(f"slope runs along a slew axis alone need six slews or more, not {len(slews)}")
        return [(slews[k], loads[0]) for k in (0, 1, len(slews) - 1, 3)]
    if len(slews) < 6 or len(loads) < 6:
        raise SlopeError(f"slope runs need an index of six by six or more, not {len(slews)} by {len(loads)}")
    return [(slews[s], loads[l]) for s, l in mesh_nodes(len(slews), len(loads))]


def gate_points(slews, loads):
    """Index points at which the unseen-point gate takes both thresholds at plus and minus SHIFT.

    No slope run uses them: the second slew into the second load, the third slew into the lightest
    load, the fastest slew into the third load and the second slowest slew into the second heaviest
    load, or on a slew axis alone the third and the second slowest slew.
    """
    slews, loads = _index(slews, "slew"), _index(loads, "load")
    if len(loads) == 1:
        return [(slews[2], loads[0]), (slews[-2], loads[0])]
    return [(slews[1], loads[1]), (slews[2], loads[0]), (slews[0], loads[2]), (slews[-2], loads[-2])]


def threshold_corners(points, shift=SHIFT):
    return [{"slew": slew, "load": load, "dvn": dvn, "dvp": dvp}
            for slew, load in points for dvn in (-shift, shift) for dvp in (-shift, shift)]


def _index(values, name):
    values = [float(value) for value in values]
    if not values or any(not (math.isfinite(v) and v > 0) for v in values):
        raise SlopeError(f"the {name} index needs positive finite values, got {values}")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise SlopeError(f"the {name} index is not strictly increasing: {values}")
    return values


def mesh_nodes(slews, loads):
    last_slew, last_load = slews - 1, loads - 1
    return [(0, 0), (1, 0), (0, 1), (last_slew, 0), (0, last_load), (last_slew, last_load), (3, 0), (2, 1), (0, 3)]


# the triangles of the slope points by their positions in mesh_nodes, which cover the box: a fan
# around the third slew into the second load, closed by the three outer corners
_TRIANGLES = ((0, 1, 2), (1, 7, 2), (1, 6, 7), (2, 7, 8), (6, 3, 5), (6, 5, 7), (7, 5, 8), (8, 5, 4))


class Mesh:
    """Piecewise-linear interpolation over the slope points on log slew and log load.

    The triangles are fixed by the points' index positions, so no triangulation is chosen from the
    values. On a slew axis alone the interpolation is linear in log slew between neighbours.
    """

    def __init__(self, nodes, values):
        self.nodes = [(float(slew), float(load)) for slew, load in nodes]
        self.values = np.asarray(values, dtype=float)
        if self.values.shape[0] != len(self.nodes):
            raise SlopeError(f"{len(self.nodes)} slope points for {self.values.shape[0]} values")
        if not np.all(np.isfinite(self.values)):
            raise SlopeError("a slope value is not finite")
        loads = {load for _, load in self.nodes}
        self.one_axis = len(loads) == 1
        if self.one_axis:
            order = np.argsort([slew for slew, _ in self.nodes])
            self.axis = np.log([self.nodes[k][0] for k in order])
            self.ordered = self.values[order]
            if np.any(np.diff(self.axis) <= 0):
                raise SlopeError("two slope points share a slew")
            return
        if len(self.nodes) != len(mesh_nodes(7, 7)):
            raise SlopeError(f"the mesh takes {len(mesh_nodes(7, 7))} slope points, not {len(self.nodes)}")
        slews = sorted({slew for slew, _ in self.nodes})
        loads = sorted(loads)
        self.low = np.log([slews[0], loads[0]])
        self.span = np.log([slews[-1], loads[-1]]) - self.low
        self.points = np.array([self._unit(slew, load) for slew, load in self.nodes])
        area = 0.0
        for triangle in _TRIANGLES:
            signed = self._area(*(self.points[k] for k in triangle))
            if not signed > 0:
                raise SlopeError(f"slope points {[self.nodes[k] for k in triangle]} make no triangle on log axes")
            area += signed
        if not math.isclose(area, 1.0, rel_tol=1e-9):
            raise SlopeError(f"the slope triangles cover {area:.6f} of the box, not all of it")

    def _unit(self, slew, load):
        return (np.log([slew, load]) - self.low) / self.span

    @staticmethod
    def _area(a, b, c):
        return ((b[0] - a[0]) * (c[1] - a[1]) - (c[0] - a[0]) * (b[1] - a[1])) / 2

    def __call__(self, slew, load):
        if self.one_axis:
            position = math.log(float(slew))
            return np.array([np.interp(position, self.axis, self.ordered[:, column])
                             for column in range(self.ordered.shape[1])])
        point = np.clip(self._unit(float(slew), float(load)), 0.0, 1.0)
        best = None
        for triangle in _TRIANGLES:
            a, b, c = (self.points[k] for k in triangle)
            whole = self._area(a, b, c)
            weights = np.array([self._area(point, b, c), self._area(a, point, c), self._area(a, b, point)]) / whole
            # a point on a shared edge belongs to either triangle; the one it lies deepest in is taken
            if best is None or weights.min() > best[0].min():
                best = (weights, triangle)
        weights, triangle = best
        if weights.min() < -1e-9:
            raise SlopeError(f"slew {slew} ns, load {load} pF lies in no slope triangle")
        return weights @ self.values[list(triangle)]


# the measured slopes

def slope_plan(slews, loads, shift=SHIFT):
    """The runs at each slope point beside its nominal grid point: dVn of +shift, then dVp of +shift."""
    return [{"slew": slew, "load": load, "dvn": dvn, "dvp": dvp}
            for slew, load in slope_points(slews, loads) for dvn, dvp in ((shift, 0.0), (0.0, shift))]


def _key(slew, load):
    return round(float(slew), 12), round(float(load), 15)


def measured_slopes(runs, nominal, points, shift=SHIFT):
    """Free and hold slopes in fF/V at each slope point from its two runs and its nominal grid record.

    A hold slope is given where the runs and the grid record carry the hold pass.
    """
    found = {}
    for record in runs:
        try:
            key = _key(record["slew"], record["load"]) + (round(float(record["dvn"]), 9), round(float(record["dvp"]), 9))
            value = float(record["c_edge"])
        except (KeyError, TypeError, ValueError):
            raise SlopeError(f"a slope run is garbled: {record!r}") from None
        if not math.isfinite(value):
            raise SlopeError(f"the slope run at {key} has a non-finite C_edge {value!r}")
        if key in found:
            raise SlopeError(f"two slope runs at slew {key[0]} ns, load {key[1]} pF, dVn {key[2]}, dVp {key[3]}")
        found[key] = record
    grid = {_key(record["slew"], record["load"]): record for record in nominal
            if record.get("dvn", 0.0) == 0.0 and record.get("dvp", 0.0) == 0.0}
    rows = []
    for slew, load in points:
        base = grid.get(_key(slew, load))
        if base is None:
            raise SlopeError(f"no nominal grid point at slew {slew} ns, load {load} pF for its slopes")
        row = {"slew": slew, "load": load}
        for axis, shifted in zip(AXES, ((shift, 0.0), (0.0, shift))):
            run = found.get(_key(slew, load) + (round(shifted[0], 9), round(shifted[1], 9)))
            if run is None:
                raise SlopeError(f"the slope run of dV{axis} {shift:+g} V at slew {slew} ns, load {load} pF is missing")
            row[f"free_{axis}"] = (run["c_edge"] - base["c_edge"]) / shift
            if "c_edge_hold" in run and "c_edge_hold" in base:
                row[f"hold_{axis}"] = (run["c_edge_hold"] - base["c_edge_hold"]) / shift
        rows.append(row)
    return rows


# the correction

def edge_positions(fit, slew, load, dvn=0.0, dvp=0.0):
    delay, transition = surrogate._timing_over(fit.timing, slew, load)
    delay, transition = surrogate.shifted_timing(delay, transition, np.asarray(slew, dtype=float), dvn, dvp,
                                                 fit.threshold_factor, fit.spans)
    return surrogate.edge_position(slew, delay, transition, fit.spans)


def form_slopes(fit, slew, load, shift=SHIFT):
    base = fit.predict(slew, load, 0.0, 0.0)
    return {axis: (fit.predict(slew, load, *shifted) - base) / shift
            for axis, shifted in zip(AXES, ((shift, 0.0), (0.0, shift)))}


def gradient_table(fit, records, slews, loads, shift=SHIFT):
    """The slope that the form's error along the edge position adds when a threshold moves the edge.

    At every point of the measured grid the nominal error of the form, measured less predicted, is
    differenced along slew against the edge position u, and multiplied by the shift of u that a
    threshold step gives through the fit's threshold factor. A slew axis alone gives a table of one
    load, which is repeated so that the lookup stays bilinear.
    """
    lookup = {_key(r["slew"], r["load"]): r["c_edge"] for r in records
              if r.get("dvn", 0.0) == 0.0 and r.get("dvp", 0.0) == 0.0}
    slews, loads = list(slews), list(loads)
    if len(slews) < 2:
        raise SlopeError("the grid needs two slews or more for the edge-position gradient")
    columns = {axis: [] for axis in AXES}
    for load in loads:
        measured = []
        for slew in slews:
            value = lookup.get(_key(slew, load))
            if value is None:
                raise SlopeError(f"the grid has no nominal C_edge at slew {slew} ns, load {load} pF")
            measured.append(value)
        at_slews = np.array(slews)
        at_loads = np.full(len(slews), load)
        error = np.array(measured) - np.asarray(fit.predict(at_slews, at_loads, 0.0, 0.0), dtype=float)
        position = np.asarray(edge_positions(fit, at_slews, at_loads), dtype=float)
        steps = np.diff(position)
        if np.any(~(steps > 0)):
            bad = int(np.argmax(~(steps > 0)))
            raise SlopeError(f"the edge position does not grow from slew {slews[bad]} to {slews[bad + 1]} ns at "
                             f"load {load} pF")
        low = np.maximum(np.arange(len(slews)) - 1, 0)
        high = np.minimum(np.arange(len(slews)) + 1, len(slews) - 1)
        by_position = (error[high] - error[low]) / (position[high] - position[low])
        for axis, shifted in zip(AXES, ((shift, 0.0), (0.0, shift))):
            moved = (np.asarray(edge_positions(fit, at_slews, at_loads, *shifted), dtype=float) - position) / shift
            columns[axis].append(by_position * moved)
    if len(loads) == 1:
        loads = [loads[0], loads[0] * 2]
        columns = {axis: values * 2 for axis, values in columns.items()}
    return {axis: table.Table(slews, loads, np.array(columns[axis]).T.tolist(), log_axes=True) for axis in AXES}


class Correction:
    """The measured less the form's free slope at each slope point, carried over the box.

    The carried slope is the gradient part at the point plus the rest at the slope points,
    interpolated on the mesh. It multiplies the threshold shifts, so it is zero at nominal
    thresholds and leaves every fitted parameter as it is.
    """

    def __init__(self, rows, gradient):
        self.rows = rows
        self.gradient = gradient
        nodes = [(row["slew"], row["load"]) for row in rows]
        self.mesh = Mesh(nodes, [[row[f"rest_{axis}"] for axis in AXES] for row in rows])

    @classmethod
    def build(cls, fit, slopes, records, slews, loads, shift=SHIFT):
        gradient = gradient_table(fit, records, slews, loads, shift)
        rows = []
        for slope in slopes:
            row = dict(slope)
            form = form_slopes(fit, slope["slew"], slope["load"], shift)
            for axis in AXES:
                along = float(gradient[axis](slope["slew"], slope["load"]))
                row[f"form_{axis}"] = float(form[axis])
                row[f"gradient_{axis}"] = along
                row[f"rest_{axis}"] = slope[f"free_{axis}"] - row[f"form_{axis}"] - along
            rows.append(row)
        return cls(rows, gradient)

    def slopes(self, slew, load):
        slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))
        out = np.empty(slew.shape + (len(AXES),))
        for index in np.ndindex(slew.shape):
            rest = self.mesh(slew[index], load[index])
            for column, axis in enumerate(AXES):
                out[index + (column,)] = rest[column] + float(self.gradient[axis](slew[index], load[index]))
        return out

    def __call__(self, slew, load, dvn, dvp):
        slopes = self.slopes(slew, load)
        return slopes[..., 0] * np.asarray(dvn, dtype=float) + slopes[..., 1] * np.asarray(dvp, dtype=float)

    def to_dict(self):
        return {"rows": self.rows}


class CorrectedFit:
    """The frozen physics fit with the carried slope correction added at shifted thresholds."""

    kind = "corrected"

    def __init__(self, physics, correction):
        self.physics = physics
        self.correction = correction

    def predict(self, slew, load, dvn, dvp):
        base = self.physics.predict(slew, load, dvn, dvp)
        added = self.correction(slew, load, dvn, dvp)
        if np.ndim(base) == 0:
            return float(base + np.asarray(added).reshape(-1)[0])
        return base + added.reshape(np.shape(base))
