import math
import warnings
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares
from scipy.special import expit
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from zapincap import table

PARAMETER_NAMES = ("C_0", "c_n", "c_p", "C_m", "u_0", "w")
MINIMUM_POINTS = len(PARAMETER_NAMES) + 2
INPUT_KEYS = ("slew", "load", "dvn", "dvp")
POINT_KEYS = INPUT_KEYS + ("c_edge", "delay", "transition")

TRAIN_SEED = 101
HELDOUT_SEED = 202
CANDIDATE_SEED = 303
CANDIDATE_COUNT = 64
MAX_POINTS = 20
LEARNING_SIZES = (8, 10, 14, 20)
PEER_SEED = 0

# liberty slew is the 20-80 percent time, so a straight edge lasts slew / 0.6
RAMP_FRACTION = 0.6

_LOWER = {"C_0": 0.0, "c_n": -np.inf, "c_p": -np.inf, "C_m": 0.0, "u_0": -np.inf, "w": 1e-3}
_U0_OFFSETS = (0.0, -0.5, 0.5)
_W_FACTORS = (1.0, 0.5, 2.0)
_MAX_EVALUATIONS = 2000


class FitError(ValueError):
    pass


class UnderdeterminedFit(FitError):
    pass


# sampling

def latin_hypercube(count, seed, dimensions=len(INPUT_KEYS)):
    if int(count) != count or count < 1:
        raise ValueError(f"a Latin hypercube needs a positive whole count, got {count}")
    rng = np.random.default_rng(seed)
    unit = np.empty((int(count), dimensions))
    for column in range(dimensions):
        unit[:, column] = (rng.permutation(int(count)) + rng.random(int(count))) / count
    return unit


@dataclass(frozen=True)
class Box:
    slew: tuple
    load: tuple
    dvn: tuple = (-0.1, 0.1)
    dvp: tuple = (-0.1, 0.1)

    def __post_init__(self):
        for name in ("slew", "load"):
            low, high = getattr(self, name)
            if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
                raise ValueError(f"box {name} needs 0 < low < high, got {low}, {high}")
        for name in ("dvn", "dvp"):
            low, high = getattr(self, name)
            if not (math.isfinite(low) and math.isfinite(high) and low <= high):
                raise ValueError(f"box {name} needs low <= high, got {low}, {high}")

    @classmethod
    def from_index(cls, index_1, index_2, shift=0.1):
        return cls((index_1[0], index_1[-1]), (index_2[0], index_2[-1]), (-shift, shift), (-shift, shift))


def scale_design(unit, box):
    unit = np.asarray(unit, dtype=float)
    if unit.ndim != 2 or unit.shape[1] != len(INPUT_KEYS):
        raise ValueError(f"a design needs {len(INPUT_KEYS)} columns, got shape {unit.shape}")
    if np.any(unit < 0) or np.any(unit > 1):
        raise ValueError("a unit design must lie within 0 to 1")
    points = []
    for row in unit:
        point = {}
        for value, key in zip(row, INPUT_KEYS):
            low, high = getattr(box, key)
            if key in ("slew", "load"):
                point[key] = float(math.exp(math.log(low) + value * (math.log(high) - math.log(low))))
            else:
                point[key] = float(low + value * (high - low))
        points.append(point)
    return points


def design(count, seed, box):
    return scale_design(latin_hypercube(count, seed), box)


# timing

def table_timing(delay_table, transition_table):
    def timing(slew, load):
        delay = table.interpolate(delay_table["index_1"], delay_table["index_2"], delay_table["values"],
                                  slew, load, log_axes=True)
        transition = table.interpolate(transition_table["index_1"], transition_table["index_2"],
                                       transition_table["values"], slew, load, log_axes=True)
        return delay, transition
    return timing


def fit_threshold_factor(points, timing):
    """Fitted k_n and k_p, and the shifted points left out for a delay of the other sign.

    A delay near zero, at a slow ramp into a light load, can change sign with
    the shift and then has no logarithm; such points are left out and counted.
    """
    rows = []
    targets = []
    dropped = 0
    for point in points:
        if point["dvn"] == 0 and point["dvp"] == 0:
            continue
        nominal, _ = timing(point["slew"], point["load"])
        ratio = point["delay"] / nominal if nominal != 0 else math.nan
        if not ratio > 0:
            dropped += 1
            continue
        rows.append((point["dvn"], point["dvp"]))
        targets.append(math.log(ratio))
    if not rows:
        if dropped:
            raise FitError(f"all {dropped} shifted points have a delay of the other sign from the table's")
        return {"k_n": 0.0, "k_p": 0.0}, 0
    solution = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
    return {"k_n": float(solution[0]), "k_p": float(solution[1])}, dropped


# physics form

def edge_position(slew, delay, transition):
    ramp = np.asarray(slew, dtype=float) / RAMP_FRACTION
    edge = np.asarray(transition, dtype=float) / RAMP_FRACTION
    start = ramp / 2 + np.asarray(delay, dtype=float) - edge / 2
    return (ramp - start) / edge


def _form(vector, dvn, dvp, position):
    c_0, c_n, c_p, c_m, u_0, w = vector
    return c_0 + c_n * dvn + c_p * dvp + c_m * expit((position - u_0) / w)


def physics_form(parameters, slew, dvn, dvp, delay, transition):
    vector = [parameters[name] for name in PARAMETER_NAMES]
    return _form(vector, np.asarray(dvn, dtype=float), np.asarray(dvp, dtype=float),
                 edge_position(slew, delay, transition))


def _checked_points(points, keys=POINT_KEYS):
    checked = []
    for number, point in enumerate(points):
        missing = [key for key in keys if key not in point]
        if missing:
            raise FitError(f"point {number} lacks {', '.join(missing)}")
        values = {}
        for key in keys:
            try:
                values[key] = float(point[key])
            except (TypeError, ValueError):
                raise FitError(f"point {number} has a non-numeric {key}: {point[key]!r}") from None
            if not math.isfinite(values[key]):
                raise FitError(f"point {number} has a non-finite {key}: {point[key]!r}")
        for key in ("slew", "load", "c_edge", "transition"):
            if key in values and not values[key] > 0:
                raise FitError(f"point {number} has a non-positive {key}: {values[key]}")
        checked.append(values)
    return checked


def _default_start(capacitance):
    return {"C_0": float(np.min(capacitance)), "c_n": 0.0, "c_p": 0.0,
            "C_m": float(np.ptp(capacitance)), "u_0": 0.5, "w": 0.2}


def _start_vector(start, capacitance):
    merged = _default_start(capacitance)
    if start is not None:
        unknown = set(start) - set(PARAMETER_NAMES)
        if unknown:
            raise FitError(f"start holds unknown parameters {sorted(unknown)}")
        for name, value in start.items():
            if not math.isfinite(float(value)):
                raise FitError(f"start {name} is not finite: {value!r}")
            merged[name] = float(value)
    return merged


def _timing_at(points, timing, factor):
    delays = []
    transitions = []
    for point in points:
        delay, transition = timing(point["slew"], point["load"])
        scale = math.exp(factor["k_n"] * point["dvn"] + factor["k_p"] * point["dvp"])
        delays.append(delay * scale)
        transitions.append(transition * scale)
    transitions = np.array(transitions)
    if not np.all(np.isfinite(transitions)) or np.any(transitions <= 0):
        raise FitError("the timing gave a non-positive or non-finite transition")
    return np.array(delays), transitions


class PhysicsFit:
    kind = "physics"

    def __init__(self, parameters, threshold_factor, timing=None, timing_source="table", diagnostics=None):
        self.parameters = {name: float(parameters[name]) for name in PARAMETER_NAMES}
        self.threshold_factor = {"k_n": float(threshold_factor["k_n"]), "k_p": float(threshold_factor["k_p"])}
        self.timing = timing
        self.timing_source = timing_source
        self.diagnostics = dict(diagnostics or {})

    @classmethod
    def fit(cls, points, timing, start=None):
        """Fit the six capacitance parameters on relative error.

        With timing None each point's own measured delay and transition place
        the output edge, which is how the form is proven on a dense grid; such a
        fit predicts only through predict_measured.
        """
        points = _checked_points(points)
        if len(points) < MINIMUM_POINTS:
            raise UnderdeterminedFit(f"{len(points)} points for {len(PARAMETER_NAMES)} parameters, "
                                     f"at least {MINIMUM_POINTS} are needed")

        if timing is None:
            factor, dropped = {"k_n": 0.0, "k_p": 0.0}, 0
            delay = np.array([point["delay"] for point in points])
            transition = np.array([point["transition"] for point in points])
            source = "measured"
        else:
            factor, dropped = fit_threshold_factor(points, timing)
            delay, transition = _timing_at(points, timing, factor)
            source = "table"

        slew = np.array([point["slew"] for point in points])
        dvn = np.array([point["dvn"] for point in points])
        dvp = np.array([point["dvp"] for point in points])
        measured = np.array([point["c_edge"] for point in points])
        position = edge_position(slew, delay, transition)

        def residual(vector):
            return (_form(vector, dvn, dvp, position) - measured) / measured

        def jacobian(vector):
            _, _, _, c_m, u_0, w = vector
            step = expit((position - u_0) / w)
            slope = c_m * step * (1 - step) / w
            columns = (np.ones_like(position), dvn, dvp, step, -slope, -slope * (position - u_0) / w)
            return np.column_stack(columns) / measured[:, None]

        first = _start_vector(start, measured)
        lower = np.array([_LOWER[name] for name in PARAMETER_NAMES])
        upper = np.full(len(PARAMETER_NAMES), np.inf)
        best = None
        failures = []
        for offset in _U0_OFFSETS:
            for factor_w in _W_FACTORS:
                trial = dict(first, u_0=first["u_0"] + offset, w=first["w"] * factor_w)
                x0 = np.clip([trial[name] for name in PARAMETER_NAMES], lower, upper)
                result = least_squares(residual, x0, jac=jacobian, bounds=(lower, upper), x_scale="jac",
                                       method="trf", max_nfev=_MAX_EVALUATIONS)
                if result.status <= 0:
                    failures.append(result.message)
                    continue
                if best is None or result.cost < best.cost:
                    best = result
        if best is None:
            raise FitError(f"no start converged: {failures[0]}")

        errors = 100 * residual(best.x)
        diagnostics = {"points": len(points), "cost": float(best.cost),
                       "worst_training_pct": float(np.max(np.abs(errors))), "timing_dropped": dropped,
                       "starts": len(_U0_OFFSETS) * len(_W_FACTORS), "failed_starts": len(failures)}
        parameters = dict(zip(PARAMETER_NAMES, (float(value) for value in best.x)))
        return cls(parameters, factor, timing, source, diagnostics)

    def timing_at(self, slew, load, dvn, dvp):
        if self.timing is None:
            raise FitError("this fit has no timing, so it predicts only from measured delay and transition")
        delay, transition = self.timing(slew, load)
        scale = math.exp(self.threshold_factor["k_n"] * dvn + self.threshold_factor["k_p"] * dvp)
        return delay * scale, transition * scale

    def predict(self, slew, load, dvn, dvp):
        if self.timing_source != "table":
            raise FitError("this fit placed the edge by measured timing, use predict_measured")
        inputs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (slew, load, dvn, dvp)))
        flat = [array.ravel() for array in inputs]
        values = np.empty(flat[0].size)
        for i in range(values.size):
            delay, transition = self.timing_at(flat[0][i], flat[1][i], flat[2][i], flat[3][i])
            if not transition > 0:
                raise FitError(f"timing gave transition {transition} ns at slew {flat[0][i]}, load {flat[1][i]}")
            values[i] = physics_form(self.parameters, flat[0][i], flat[2][i], flat[3][i], delay, transition)
        if inputs[0].ndim == 0:
            return float(values[0])
        return values.reshape(inputs[0].shape)

    def predict_measured(self, point):
        point = _checked_points([point], INPUT_KEYS + ("delay", "transition"))[0]
        return float(physics_form(self.parameters, point["slew"], point["dvn"], point["dvp"],
                                  point["delay"], point["transition"]))

    def to_dict(self):
        return {"kind": self.kind, "parameters": dict(self.parameters),
                "threshold_factor": dict(self.threshold_factor),
                "timing_source": self.timing_source, "diagnostics": dict(self.diagnostics)}

    @classmethod
    def from_dict(cls, data, timing=None):
        if data.get("kind") != cls.kind:
            raise FitError(f"not a physics fit: kind {data.get('kind')!r}")
        missing = [name for name in PARAMETER_NAMES if name not in data.get("parameters", {})]
        if missing:
            raise FitError(f"physics fit lacks {', '.join(missing)}")
        return cls(data["parameters"], data["threshold_factor"], timing,
                   data.get("timing_source", "table"), data.get("diagnostics"))


# peer

def _peer_inputs(points):
    return np.array([[math.log(point["slew"]), math.log(point["load"]), point["dvn"], point["dvp"]]
                     for point in points])


def _peer_kernel():
    return (ConstantKernel(1.0, (1e-3, 1e3))
            * Matern(length_scale=np.ones(len(INPUT_KEYS)), length_scale_bounds=(1e-2, 1e3), nu=2.5)
            + WhiteKernel(1e-4, (1e-10, 1e-1)))


class PeerFit:
    kind = "peer"

    def __init__(self, regressor, points, notes=()):
        self.regressor = regressor
        self.points = points
        self.notes = list(notes)

    @classmethod
    def fit(cls, points, *, theta=None):
        points = _checked_points(points, INPUT_KEYS + ("c_edge",))
        if len(points) < MINIMUM_POINTS:
            raise UnderdeterminedFit(f"{len(points)} points for the peer, at least {MINIMUM_POINTS} are needed")
        kernel = _peer_kernel()
        if theta is None:
            regressor = GaussianProcessRegressor(kernel, normalize_y=True, random_state=PEER_SEED,
                                                 n_restarts_optimizer=2)
        else:
            regressor = GaussianProcessRegressor(kernel.clone_with_theta(np.asarray(theta, dtype=float)),
                                                 normalize_y=True, random_state=PEER_SEED, optimizer=None)

        # a length scale on its bound is kept as a note, since a design at
        # nominal thresholds leaves the shift inputs constant
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always", ConvergenceWarning)
            regressor.fit(_peer_inputs(points), np.array([point["c_edge"] for point in points]))
        notes = []
        for caught_warning in caught:
            if issubclass(caught_warning.category, ConvergenceWarning):
                notes.append(str(caught_warning.message))
            else:
                warnings.warn_explicit(caught_warning.message, caught_warning.category,
                                       caught_warning.filename, caught_warning.lineno)
        return cls(regressor, points, notes)

    def predict(self, slew, load, dvn, dvp, return_std=False):
        inputs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (slew, load, dvn, dvp)))
        if np.any(inputs[0] <= 0) or np.any(inputs[1] <= 0):
            raise FitError("the peer needs positive slew and load")
        features = np.column_stack([np.log(inputs[0].ravel()), np.log(inputs[1].ravel()),
                                    inputs[2].ravel(), inputs[3].ravel()])
        mean, std = self.regressor.predict(features, return_std=True)
        if inputs[0].ndim == 0:
            mean, std = float(mean[0]), float(std[0])
        else:
            mean, std = mean.reshape(inputs[0].shape), std.reshape(inputs[0].shape)
        return (mean, std) if return_std else mean

    @property
    def kernel(self):
        return str(self.regressor.kernel_)

    def to_dict(self):
        return {"kind": self.kind, "kernel": self.kernel,
                "theta": [float(value) for value in self.regressor.kernel_.theta],
                "points": [{key: point[key] for key in INPUT_KEYS + ("c_edge",)} for point in self.points],
                "notes": list(self.notes)}

    @classmethod
    def from_dict(cls, data):
        if data.get("kind") != cls.kind:
            raise FitError(f"not a peer fit: kind {data.get('kind')!r}")
        return cls.fit(data["points"], theta=data["theta"])


# error and bound

class PointError(NamedTuple):
    percent: float
    passed: bool


def _checked_bound(pct, floor_ff):
    if not (math.isfinite(pct) and pct >= 0 and math.isfinite(floor_ff) and floor_ff >= 0):
        raise ValueError(f"bound needs non-negative finite percent and floor, got {pct}, {floor_ff}")


def allowance(measured, pct, floor_ff):
    return max(pct / 100 * abs(measured), floor_ff)


def point_error(predicted, measured, pct, floor_ff):
    _checked_bound(pct, floor_ff)
    if not (math.isfinite(predicted) and math.isfinite(measured)):
        raise ValueError(f"non-finite capacitance: predicted {predicted}, measured {measured}")
    if measured == 0:
        raise ValueError("a measured capacitance of zero has no relative error")
    delta = float(predicted) - float(measured)
    return PointError(100 * delta / abs(measured), bool(abs(delta) <= allowance(measured, pct, floor_ff)))


def worst_point(predicted, measured, pct, floor_ff):
    """Index and error of the point that uses the most of its allowance."""
    if len(predicted) != len(measured) or not len(predicted):
        raise ValueError(f"need equal, non-empty lists, got {len(predicted)} and {len(measured)}")
    worst = None
    for index, (value, reference) in enumerate(zip(predicted, measured)):
        error = point_error(value, reference, pct, floor_ff)
        allowed = allowance(reference, pct, floor_ff)
        delta = abs(value - reference)
        usage = delta / allowed if allowed > 0 else (math.inf if delta else 0.0)
        if worst is None or usage > worst[0]:
            worst = (usage, index, error)
    return worst[1], worst[2]


def summary(errors):
    if not errors:
        raise ValueError("no errors to summarize")
    magnitudes = [abs(error.percent) for error in errors]
    return {"worst_pct": max(magnitudes), "median_pct": float(np.median(magnitudes)),
            "passed": all(error.passed for error in errors), "count": len(errors)}


def _bound_values(bounds):
    missing = [key for key in ("heldout_pct", "heldout_ff") if key not in bounds]
    if missing:
        raise ValueError(f"bounds lack {', '.join(missing)}")
    pct, floor_ff = float(bounds["heldout_pct"]), float(bounds["heldout_ff"])
    _checked_bound(pct, floor_ff)
    return pct, floor_ff


# refinement

def leave_one_out(points, timing, bounds, start=None):
    pct, floor_ff = _bound_values(bounds)
    if len(points) - 1 < MINIMUM_POINTS:
        raise UnderdeterminedFit(f"leave-one-out of {len(points)} points fits {len(points) - 1}, "
                                 f"at least {MINIMUM_POINTS} are needed")
    errors = []
    for index, point in enumerate(points):
        rest = points[:index] + points[index + 1:]
        fit = PhysicsFit.fit(rest, timing, start)
        if timing is None:
            predicted = fit.predict_measured(point)
        else:
            predicted = fit.predict(point["slew"], point["load"], point["dvn"], point["dvp"])
        errors.append(point_error(predicted, point["c_edge"], pct, floor_ff))
    return errors


def pick_candidate(physics_values, peer_values):
    """Index of the candidate where the two fits disagree most, relative to the physics value."""
    if len(physics_values) != len(peer_values) or not len(physics_values):
        raise ValueError(f"need equal, non-empty lists, got {len(physics_values)} and {len(peer_values)}")
    chosen = None
    for index, (physics, peer) in enumerate(zip(physics_values, peer_values)):
        if not (math.isfinite(physics) and math.isfinite(peer)) or physics <= 0:
            raise ValueError(f"candidate {index} has physics {physics} fF and peer {peer} fF")
        disagreement = abs(physics - peer) / physics
        if chosen is None or disagreement > chosen[0]:
            chosen = (disagreement, index)
    return chosen[1]


def _same_inputs(first, second):
    return all(math.isclose(first[key], second[key], rel_tol=1e-9, abs_tol=1e-12) for key in INPUT_KEYS)


def refine_step(points, timing, candidates, bounds, max_points=MAX_POINTS, start=None):
    """Next candidate to simulate, or None once leave-one-out meets the bound or max_points are used.

    The stop rule sees only the training points. With too few points for
    leave-one-out the rule cannot be checked, which counts as a miss.
    """
    if timing is None:
        raise FitError("refinement needs the arc's timing to place candidates")
    _bound_values(bounds)
    if len(points) >= max_points:
        return None
    if len(points) - 1 >= MINIMUM_POINTS:
        if all(error.passed for error in leave_one_out(points, timing, bounds, start)):
            return None

    unused = [candidate for candidate in candidates
              if not any(_same_inputs(candidate, point) for point in points)]
    if not unused:
        raise FitError("every candidate is already a training point")
    unused_checked = _checked_points(unused, INPUT_KEYS)
    physics = PhysicsFit.fit(points, timing, start)
    peer = PeerFit.fit(points)
    columns = [np.array([candidate[key] for candidate in unused_checked]) for key in INPUT_KEYS]
    index = pick_candidate(list(physics.predict(*columns)), list(peer.predict(*columns)))
    return dict(unused[index])


def learning_curve(points, heldout, timing, bounds, sizes=LEARNING_SIZES, start=None):
    pct, floor_ff = _bound_values(bounds)
    heldout = _checked_points(heldout, INPUT_KEYS + ("c_edge",))
    if not heldout:
        raise ValueError("a learning curve needs held-out points")
    rows = []
    for size in sizes:
        if size > len(points):
            continue
        row = {"points": size, "underdetermined": size < MINIMUM_POINTS,
               "worst_pct": None, "median_pct": None, "passed": None}
        if not row["underdetermined"]:
            fit = PhysicsFit.fit(points[:size], timing, start)
            predicted = fit.predict(*(np.array([point[key] for point in heldout]) for key in INPUT_KEYS))
            errors = [point_error(value, point["c_edge"], pct, floor_ff)
                      for value, point in zip(predicted, heldout)]
            row.update({key: value for key, value in summary(errors).items() if key != "count"})
        rows.append(row)
    return rows
