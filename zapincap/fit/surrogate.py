import collections
import functools
import itertools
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
from threadpoolctl import ThreadpoolController

from zapincap.fit import table

PARAMETER_NAMES = ("C_0", "c_n", "c_p", "C_m", "u_1", "p", "C_out")
RAMP_NAMES = ("u_0", "w")
# the channel share of a conducting device, into a floating output before the edge or pushing the
# switched output off its rail after it
EXTRA_TERMS = {"channel_share_floating": "C_ch", "channel_share_switched": "K_s"}
SHAPE_TERMS = ("ramp_step",)
SHARE_TERMS = (("channel_share_switched",), ("channel_share_floating",))
RAMP_TERMS = (("ramp_step",), ("ramp_step", "channel_share_switched"), ("ramp_step", "channel_share_floating"))
FACTOR_KEYS = ("k_n", "k_p", "a_n", "a_p")
MINIMUM_POINTS = len(PARAMETER_NAMES) + 2
INPUT_KEYS = ("slew", "load", "dvn", "dvp")
HOLDING = {"fall": "p", "rise": "n"}
POINT_KEYS = INPUT_KEYS + ("c_edge", "delay", "transition")

TRAIN_SEED = 101
HELDOUT_SEED = 202
CANDIDATE_SEED = 303
CANDIDATE_COUNT = 64
MAX_POINTS = 20
LEARNING_SIZES = (8, 10, 14, 20)
PEER_SEED = 0

ROUNDING = 0.35
LOAD_STEPS = 201

_LOWER = {"C_0": 0.0, "c_n": -np.inf, "c_p": -np.inf, "C_m": 0.0, "u_1": 1e-3, "p": 1e-3, "u_0": -np.inf,
          "w": 1e-3, "C_out": 0.0, "C_ch": 0.0, "K_s": -np.inf}
# an output capacitance past this leaves the overshoot term at zero anyway
_UPPER = {"C_out": 1e4}
_STEP_STARTS = {"u_1": (0.5, 1.0, 1.5), "p": (0.7, 1.0, 1.5), "u_0": (0.5, 1.0, 1.5), "w": (0.3, 0.6, 1.2)}
_COUT_STARTS = (1.0,)
_COUPLING_STARTS = (0.0, 2.0)
_MAX_EVALUATIONS = 4000
# a relative cost, step or gradient of 1e-6 ends a fit; tighter stops moved no prediction of the 32 arcs of
# the CI sample in its fourth digit and took a fifth more of the fits' time
_TOLERANCE = 1e-6


_THREADS = []


def _one_thread(function):
    """Run function with one BLAS thread.

    OpenBLAS threads cost more than they give on fits this small. With eight of them the Gaussian
    process of one refinement step took 3.1 core-s against 0.4 with one, and the fits of
    zc_inv_lvtp_1 A fall 16.9 core-s against 6.9.
    """
    @functools.wraps(function)
    def wrapped(*args, **kwargs):
        if not _THREADS:
            _THREADS.append(ThreadpoolController())
        with _THREADS[0].limit(limits=1, user_api="blas"):
            return function(*args, **kwargs)
    return wrapped


class FitError(ValueError):
    pass


class Spans(NamedTuple):
    """Shares of the swing between the header's slew thresholds of the input and the output edge.

    A straight edge lasts its slew over its span, slew / 0.6 for the 20 and 80 percent thresholds
    of sky130_fd_sc_hd.
    """
    input: float
    output: float


def checked_spans(spans):
    if spans is None:
        raise FitError("no slew-threshold spans were given, so no edge length can be taken from a slew")
    spans = Spans(*spans)
    for name, value in spans._asdict().items():
        if not (isinstance(value, (int, float)) and 0 < value <= 1):
            raise FitError(f"the {name} span must lie above 0 and at most 1, not {value!r}")
    return spans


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


def training_design(count, seed, box, timing=None):
    """The four slew and load corners of the box at drawn threshold shifts, then a Latin hypercube.

    The Miller term changes fastest at the corners, and a small hypercube can miss the fastest
    slew at the lightest load, so every training design holds them. With the arc's nominal timing,
    the hypercube's slew axis is laid out in the position u of the output edge over the whole box,
    and its load axis over the loads that reach that u, so that the points spread over the Miller
    step and not only over the slew range.
    """
    corners = [(slew, load) for slew in box.slew for load in box.load]
    if int(count) != count or count < len(corners) + 1:
        raise ValueError(f"a training design needs a whole count above {len(corners)}, got {count}")
    rng = np.random.default_rng(seed)
    points = []
    for slew, load in corners:
        dvn, dvp = (float(low + rng.random() * (high - low)) for low, high in (box.dvn, box.dvp))
        points.append({"slew": float(slew), "load": float(load), "dvn": dvn, "dvp": dvp})
    rest = design(int(count) - len(corners), seed, box)
    if timing is not None:
        unit = latin_hypercube(int(count) - len(corners), seed)
        for point, (position_share, load_share) in zip(rest, unit[:, :2]):
            point["slew"], point["load"] = place_position(position_share, load_share, box, timing)
    return points + rest


def _position_at(slew, load, timing):
    delay, transition = timing(slew, load)
    if not transition > 0:
        raise FitError(f"timing gave transition {transition} ns at slew {slew}, load {load}")
    return math.asinh(float(edge_position(slew, delay, transition, timing.spans)))


def _positions_at(slews, loads, timing):
    """_position_at over arrays of slew and load."""
    delay, transition = _timing_over(timing, slews, loads)
    if not np.all(transition > 0):
        bad = int(np.argmin(transition > 0))
        raise FitError(f"timing gave transition {transition[bad]} ns at slew {slews[bad]}, load {loads[bad]}")
    return np.arcsinh(edge_position(slews, delay, transition, timing.spans))


def _solve(function, low, high, target, steps=60):
    """Log-axis bisection for function(x) = target between low and high, which must bracket it."""
    ends = (low, high)

    def at(log_value):
        # exp(log(x)) can land one unit in the last place outside the table
        return min(max(math.exp(log_value), ends[0]), ends[1])

    low, high = math.log(low), math.log(high)
    rising = function(at(high)) > function(at(low))
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(at(middle)) < target) == rising:
            low = middle
        else:
            high = middle
    return at((low + high) / 2)


def place_position(position_share, load_share, box, timing, steps=LOAD_STEPS):
    """Slew and load of a point whose asinh(u) lies position_share of the way over the box.

    asinh follows u near zero and its logarithm above one, so the spread holds for the negative
    u of an output pushed past its rail as well as for the slow plateau. u grows with slew at every
    load, so a load reaches the target when the target lies between its u at the fastest and at
    the slowest slew. load_share picks among the loads that reach it, on a log axis of steps loads,
    because at the fastest slews u need not fall with load.
    """
    for name, share in (("position", position_share), ("load", load_share)):
        if not 0 <= share <= 1:
            raise ValueError(f"{name} share must lie within 0 to 1, got {share}")
    (slew_low, slew_high), (load_low, load_high) = box.slew, box.load
    corner = [_position_at(s, l, timing) for s in box.slew for l in box.load]
    lowest, highest = min(corner), max(corner)
    target = lowest + position_share * (highest - lowest)

    loads = [min(max(load_low * (load_high / load_low) ** (k / (steps - 1)), load_low), load_high)
             for k in range(steps)]
    margin = 1e-9 * max(1.0, abs(target))
    fastest, slowest = (_positions_at(np.full(len(loads), slew), np.array(loads), timing)
                        for slew in (slew_low, slew_high))
    reach = [load for load, low, high in zip(loads, fastest, slowest) if low - margin <= target <= high + margin]
    if not reach:
        raise FitError(f"no load of the box reaches asinh(u) {target:.6g} between its fastest and slowest slew")
    load = reach[round(load_share * (len(reach) - 1))]

    at_load = lambda slew: _position_at(slew, load, timing)
    if target <= at_load(slew_low):
        slew = slew_low
    elif target >= at_load(slew_high):
        slew = slew_high
    else:
        slew = _solve(at_load, slew_low, slew_high, target)
    if abs(at_load(slew) - target) > 1e-6 * max(1.0, abs(target)):
        raise FitError(f"u does not grow with slew at load {load} pF, so no slew in the box places asinh(u) at "
                       f"{target:.6g}")
    return float(slew), float(load)


# timing

def table_timing(delay_table, transition_table, spans):
    """Delay and transition from the arc's tables on log axes, at one point or over whole arrays.

    Each table is checked once, when the timing is made.
    """
    delay = table.Table(delay_table["index_1"], delay_table["index_2"], delay_table["values"], log_axes=True)
    transition = table.Table(transition_table["index_1"], transition_table["index_2"], transition_table["values"],
                             log_axes=True)

    def timing(slew, load):
        return delay(slew, load), transition(slew, load)
    timing.spans = checked_spans(spans)
    timing.vectorised = True
    return timing


def _timing_over(timing, slew, load):
    """Delay and transition arrays of a timing at arrays of slew and load.

    A timing that says it takes arrays is called once, any other once a point.
    """
    slew, load = np.broadcast_arrays(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))
    if getattr(timing, "vectorised", False):
        delay, transition = timing(slew, load)
        return (np.broadcast_to(np.asarray(delay, dtype=float), slew.shape),
                np.broadcast_to(np.asarray(transition, dtype=float), slew.shape))
    pairs = [timing(one_slew, one_load) for one_slew, one_load in zip(slew.ravel(), load.ravel())]
    delay = np.array([float(pair[0]) for pair in pairs]).reshape(slew.shape)
    transition = np.array([float(pair[1]) for pair in pairs]).reshape(slew.shape)
    return delay, transition


def fit_threshold_factor(points, timing):
    """Timing of shifted points against the tables: a drive scale and a switching-point shift.

    The transition scales by exp(k_n dVn + k_p dVp), since a threshold shift changes the drive.
    The delay scales alike and also moves by the ramp times a_n dVn + a_p dVp, since the input
    crosses the shifted switching point earlier or later. Both fits are linear least squares.
    """
    shifted = [point for point in points if point["dvn"] != 0 or point["dvp"] != 0]
    if not shifted:
        return dict.fromkeys(FACTOR_KEYS, 0.0)
    if len(shifted) < 2:
        raise FitError(f"{len(shifted)} shifted point cannot set two threshold sensitivities")
    shifts = np.array([(point["dvn"], point["dvp"]) for point in shifted])
    nominal_delay, nominal_transition = _timing_over(timing, [point["slew"] for point in shifted],
                                                     [point["load"] for point in shifted])
    with np.errstate(divide="ignore", invalid="ignore"):
        ratios = np.array([point["transition"] for point in shifted]) / nominal_transition
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise FitError("a shifted point has a transition of no positive ratio to the table's")
    k_n, k_p = np.linalg.lstsq(shifts, np.log(ratios), rcond=None)[0]
    scale = np.exp(shifts @ np.array([k_n, k_p]))
    ramps = np.array([point["slew"] for point in shifted]) / checked_spans(timing.spans).input
    moved = np.array([point["delay"] for point in shifted]) - nominal_delay * scale
    a_n, a_p = np.linalg.lstsq(shifts * ramps[:, None], moved, rcond=None)[0]
    return {"k_n": float(k_n), "k_p": float(k_p), "a_n": float(a_n), "a_p": float(a_p)}


def shifted_timing(delay, transition, slew, dvn, dvp, factor, spans):
    scale = np.exp(factor["k_n"] * np.asarray(dvn, dtype=float) + factor["k_p"] * np.asarray(dvp, dtype=float))
    move = (factor["a_n"] * np.asarray(dvn, dtype=float) + factor["a_p"] * np.asarray(dvp, dtype=float))
    ramp = np.asarray(slew, dtype=float) / checked_spans(spans).input
    return delay * scale + move * ramp, transition * scale


# physics form

def parameter_names(terms=()):
    unknown = set(terms) - set(EXTRA_TERMS) - set(SHAPE_TERMS)
    if unknown:
        raise FitError(f"unknown form terms {sorted(unknown)}")
    names = PARAMETER_NAMES
    if "ramp_step" in terms:
        names = names[:4] + RAMP_NAMES + names[6:]
    return names + tuple(EXTRA_TERMS[term] for term in EXTRA_TERMS if term in terms)


def choose_terms(prove, bound_pct):
    """Terms of the form that the training points fit, from proofs of the form on the whole grid.

    prove(terms) fits the form to every grid point with its measured timing and returns a record
    with its worst error. The base form stands unless it leaves more than half the bound. Then the
    channel-share terms are proved, and only where none of them brings the form within the bound
    are the ramp-step forms proved too, because the ramp's free start is one more thing that ten
    points can misplace. The form that leaves least is kept, the one of fewer terms on a tie.
    """
    proofs = [prove(())]
    if proofs[0]["worst_pct"] > bound_pct / 2:
        proofs += [prove(terms) for terms in SHARE_TERMS]
        if min(proof["worst_pct"] for proof in proofs) > bound_pct:
            proofs += [prove(terms) for terms in RAMP_TERMS]
    chosen = min(proofs, key=lambda proof: (proof["worst_pct"], len(proof["terms"])))
    return tuple(chosen["terms"]), proofs


def minimum_points(terms=()):
    return len(parameter_names(terms)) + 2


def edge_position(slew, delay, transition, spans):
    spans = checked_spans(spans)
    ramp = np.asarray(slew, dtype=float) / spans.input
    edge = np.asarray(transition, dtype=float) / spans.output
    start = ramp / 2 + np.asarray(delay, dtype=float) - edge / 2
    return (ramp - start) / edge


def overshoot(c_m, load_ff, c_out):
    """Coupling charge over the swing lost while the output floats: the divider C_m^2 / (C_m + C_L + C_out)."""
    total = np.asarray(c_m, dtype=float) + np.asarray(load_ff, dtype=float) + np.asarray(c_out, dtype=float)
    if np.any(~np.isfinite(total)) or np.any(total <= 0):
        raise FitError("the coupling, load and output capacitance add up to no positive capacitance")
    return np.asarray(c_m, dtype=float) ** 2 / total


def power_step(position, end, power):
    """Share of the Miller charge reached at edge position u: none until the output edge starts
    inside the input ramp, (u / end) ** power after that, and all of it from end on.

    The share of the output swing inside the input window grows as the edge moves into it, a little
    faster than in proportion because the switching device's gate-drain capacitance rises as it
    enters its linear region.
    """
    # minimum and maximum clip as np.clip does, at a fraction of its call cost on small arrays
    return np.minimum(np.maximum(np.asarray(position, dtype=float) / end, 0.0), 1.0) ** power


def ramp_step(position, centre, half_width):
    """Share of the Miller charge reached at edge position u: a ramp from centre - half_width to
    centre + half_width, rounded at both ends over ROUNDING of the half-width.

    An output pushed past its rail turns back before its measured edge starts, so the ramp may
    start at a negative u.
    """
    position = np.asarray(position, dtype=float)
    soft = ROUNDING * half_width
    lower = np.logaddexp(0.0, (position - centre + half_width) / soft)
    upper = np.logaddexp(0.0, (position - centre - half_width) / soft)
    return soft * (lower - upper) / (2 * half_width)


def holding_device(output_edge):
    """Polarity of the device that holds the output on its rail before an output edge."""
    if output_edge not in HOLDING:
        raise FitError(f"an output edge is rise or fall, not {output_edge!r}")
    return HOLDING[output_edge]


def restoring_share(ratio):
    """Share of the pushed charge that the device still holding the output has not taken back.

    That device restores the output on the time scale of the output edge itself, so over an input
    ramp of ratio output transitions it keeps (1 - exp(-ratio)) / ratio of the divider charge.
    """
    ratio = np.asarray(ratio, dtype=float)
    if np.any(~np.isfinite(ratio)) or np.any(ratio <= 0):
        raise FitError("the ratio of input slew to output transition must be positive")
    return -np.expm1(-ratio) / ratio


def _form(values, inputs):
    return _form_parts(values, inputs)[0]


def _form_parts(values, inputs, share=None):
    """The form at every point, and the parts of it that its Jacobian takes again.

    share is the restoring share of the inputs' ratio, which a fit takes once for all its runs.
    """
    if "u_1" in values:
        step = power_step(inputs["position"], values["u_1"], values["p"])
    else:
        step = ramp_step(inputs["position"], values["u_0"], values["w"])
    if share is None:
        share = restoring_share(inputs["ratio"])

    # a conducting device hands part of its channel charge to the drain, so the floating output
    # couples to the gate through more than the Miller capacitance alone
    c_m = values["C_m"]
    coupling = c_m + values.get("C_ch", 0.0)
    total = coupling + inputs["load_ff"] + values["C_out"]
    if not (total.min() > 0 and total.max() < np.inf):
        raise FitError("the coupling, load and output capacitance add up to no positive capacitance")
    rest = 1 - step
    floating = coupling ** 2 / total * share
    capacitance = (values["C_0"] + values["c_n"] * inputs["dvn"] + values["c_p"] * inputs["dvp"]
                   + c_m * step - floating * rest)

    # an output pushed past its rail opens the holding device again from its drain, and the channel
    # formed there at the window's end moves with that device's threshold against the channel lost
    # at its start, in the share of the swing that the floating output follows through C_m
    holding = inputs.get("holding")
    held = 0.0
    if holding is not None:
        held = values["c_" + holding] * inputs["dv" + holding]
        capacitance = capacitance - c_m / total * rest * values["c_" + holding] * inputs["dv" + holding]

    # once the output has switched inside the window, the device that pulled it over conducts in its
    # linear region and its channel charge pushes the output off its rail in proportion to the slope
    if "K_s" in values:
        capacitance = capacitance + values["K_s"] * step / inputs["slew"]
    parts = {"step": step, "share": share, "coupling": coupling, "total": total, "rest": rest,
             "floating": floating, "held": held}
    return capacitance, parts


def _hold(values, inputs):
    return values["C_0"] + values["c_n"] * inputs["dvn"] + values["c_p"] * inputs["dvp"]


def _step_derivatives(values, position, step):
    """Derivatives of the Miller step at each position by its own two parameters.

    Past the clip of the power step (u at or below zero, or at or beyond u_1) the step is flat in
    both of its parameters; at a kink the derivative of the flat side is taken.
    """
    if "u_1" in values:
        end, power = values["u_1"], values["p"]
        share = position / end
        inside = (share > 0) & (share < 1)
        # the log of a clipped share is never taken
        by_power = step * np.log(share, out=np.zeros_like(share), where=inside)
        return {"u_1": -power * step / end * inside, "p": by_power}
    centre, half_width = values["u_0"], values["w"]
    soft = ROUNDING * half_width
    # the ramp is a function of (u - u_0) / w alone, whose slope is half the difference of two logistics
    slope = (expit((position - centre + half_width) / soft) - expit((position - centre - half_width) / soft)) / 2
    return {"u_0": -slope / half_width, "w": -slope * (position - centre) / half_width ** 2}


def _form_jacobian(values, inputs, names, parts=None):
    """Derivatives of _form by the parameters in names, one column each, in closed form.

    parts are those of _form_parts at the same values, where the caller has them.
    """
    if parts is None:
        parts = _form_parts(values, inputs)[1]
    step, share, coupling, total, rest, held = (parts[key] for key in ("step", "share", "coupling", "total",
                                                                       "rest", "held"))
    c_m = values["C_m"]
    # the divider k^2 / T with k = C_m + C_ch and T = k + C_L + C_out
    lost = share * rest
    by_coupling = coupling * (2 * total - coupling) / total ** 2
    follows = c_m / total
    follows_by_total = -follows / total * rest
    columns = {}
    for name in names:
        if name == "C_0":
            columns[name] = 1.0
        elif name in ("c_n", "c_p"):
            shift = inputs["dv" + name[-1]]
            columns[name] = shift - follows * rest * shift if inputs.get("holding") == name[-1] else shift
        elif name == "C_m":
            columns[name] = step - lost * by_coupling - held * (rest / total + follows_by_total)
        elif name == "C_ch":
            columns[name] = -lost * by_coupling - held * follows_by_total
        elif name == "C_out":
            columns[name] = lost * (coupling / total) ** 2 - held * follows_by_total
        elif name == "K_s":
            columns[name] = step / inputs["slew"]
    shape_names = [name for name in names if name in ("u_1", "p", "u_0", "w")]
    if shape_names:
        by_step = c_m + parts["floating"] + held * follows
        if "K_s" in values:
            by_step = by_step + values["K_s"] / inputs["slew"]
        for name, derivative in _step_derivatives(values, inputs["position"], step).items():
            columns[name] = by_step * derivative
    jacobian = np.empty((step.size, len(names)))
    for index, name in enumerate(names):
        jacobian[:, index] = columns[name]
    return jacobian


def _hold_jacobian(inputs, names):
    columns = {"C_0": np.ones_like(inputs["dvn"]), "c_n": inputs["dvn"], "c_p": inputs["dvp"]}
    zero = np.zeros_like(inputs["dvn"])
    return np.column_stack([columns.get(name, zero) for name in names])


def form_inputs(slew, load, dvn, dvp, delay, transition, spans, holding=None):
    if holding not in (None, "n", "p"):
        raise FitError(f"the holding device is n or p, not {holding!r}")
    return {"holding": holding, "position": edge_position(slew, delay, transition, spans),
            "ratio": np.asarray(slew, dtype=float) / np.asarray(transition, dtype=float),
            "slew": np.asarray(slew, dtype=float),
            "load_ff": 1000 * np.asarray(load, dtype=float),
            "dvn": np.asarray(dvn, dtype=float), "dvp": np.asarray(dvp, dtype=float)}


def physics_form(parameters, slew, load, dvn, dvp, delay, transition, spans, holding=None):
    return _form(parameters, form_inputs(slew, load, dvn, dvp, delay, transition, spans, holding))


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
        for key in ("slew", "load", "c_edge", "c_edge_hold", "transition"):
            if key in values and not values[key] > 0:
                raise FitError(f"point {number} has a non-positive {key}: {values[key]}")
        checked.append(values)
    return checked


def _starts(names, capacitance, hold, start):
    first = {"C_0": float(np.mean(hold)) if hold is not None else float(np.min(capacitance)),
             "c_n": 0.0, "c_p": 0.0, "C_m": float(np.ptp(capacitance)), "C_out": 1.0, "C_ch": 0.0, "K_s": 0.0}
    if start is not None:
        unknown = set(start) - set(names)
        if unknown:
            raise FitError(f"start holds unknown parameters {sorted(unknown)}")
        for name, value in start.items():
            if not math.isfinite(float(value)):
                raise FitError(f"start {name} is not finite: {value!r}")
            first[name] = float(value)

    position, shape = ("u_1", "p") if "u_1" in names else RAMP_NAMES
    grid = {position: _STEP_STARTS[position], shape: _STEP_STARTS[shape], "C_out": _COUT_STARTS}
    if "C_ch" in names:
        grid["C_ch"] = _COUPLING_STARTS
    varied = [name for name in grid if start is None or name not in start]
    for values in itertools.product(*(grid[name] for name in varied)):
        trial = dict(first, **dict(zip(varied, values)))
        yield [trial[name] for name in names]


def start_count(names, start=None):
    return sum(1 for _ in _starts(names, np.ones(2), None, start))


# fits by their inputs, the most recent last
_FITS = collections.OrderedDict()
_FIT_MEMORY = 64


class _Problem:
    """The points of a fit with their form inputs and residuals, set up once for any number of starts.

    The residual is the relative error of the form at every point, and with hold that of the hold
    pass after it; its Jacobian by the fitted parameters is taken in closed form.
    """

    def __init__(self, points, timing, terms=(), hold=True, spans=None, holding=None):
        self.spans = checked_spans(spans if spans is not None else getattr(timing, "spans", None))
        self.terms = tuple(terms)
        self.names = parameter_names(self.terms)
        self.timing, self.hold, self.holding = timing, hold, holding
        required = POINT_KEYS + (("c_edge_hold",) if hold else ())
        points = _checked_points(points, required)
        needed = len(self.names) + 2
        if len(points) < needed:
            raise UnderdeterminedFit(f"{len(points)} points for {len(self.names)} parameters, "
                                     f"at least {needed} are needed")
        self.count = len(points)
        self.key = (tuple(tuple(point[key] for key in required) for point in points), self.terms, bool(hold),
                    self.spans, holding)
        self.factor = (fit_threshold_factor(points, timing) if timing is not None
                       else dict.fromkeys(FACTOR_KEYS, 0.0))
        column = {key: np.array([point[key] for point in points]) for key in required}
        self.inputs = form_inputs(column["slew"], column["load"], column["dvn"], column["dvp"], column["delay"],
                                  column["transition"], self.spans, holding)
        self.measured = column["c_edge"]
        self.held = column["c_edge_hold"] if hold else None

        # points that all sit at nominal thresholds leave c_n and c_p at zero
        self.pinned = {name: 0.0 for name, key in (("c_n", "dvn"), ("c_p", "dvp")) if not np.any(column[key] != 0)}
        self.fitted = [name for name in self.names if name not in self.pinned]
        self.lower = np.array([_LOWER[name] for name in self.fitted])
        self.upper = np.array([_UPPER.get(name, np.inf) for name in self.fitted])
        self.share = restoring_share(self.inputs["ratio"])
        self.scale = 1 / self.measured
        if self.held is not None:
            self.hold_jacobian = _hold_jacobian(self.inputs, self.fitted) * self.scale[:, None]
        # least_squares asks for the Jacobian where it has just taken the residual
        self.last = None

    def values(self, vector):
        return dict(self.pinned, **dict(zip(self.fitted, vector)))

    def residual(self, vector):
        values = self.values(vector)
        capacitance, parts = _form_parts(values, self.inputs, self.share)
        self.last = (np.array(vector, dtype=float), values, parts)
        free = (capacitance - self.measured) / self.measured
        if self.held is None:
            return free
        return np.concatenate([free, (_hold(values, self.inputs) - self.held) / self.measured])

    def jacobian(self, vector):
        if self.last is not None and (self.last[0] == vector).all():
            _, values, parts = self.last
        else:
            values = self.values(vector)
            parts = _form_parts(values, self.inputs, self.share)[1]
        free = _form_jacobian(values, self.inputs, self.fitted, parts) * self.scale[:, None]
        if self.held is None:
            return free
        return np.vstack([free, self.hold_jacobian])

    def starts(self, start=None):
        return _starts(self.names, self.measured, self.held, start)

    def solve(self, trial):
        """One least-squares run from a start that names every parameter in the order of names."""
        x0 = [value for name, value in zip(self.names, trial) if name not in self.pinned]
        return least_squares(self.residual, np.clip(x0, self.lower, self.upper), jac=self.jacobian,
                             bounds=(self.lower, self.upper), x_scale="jac", method="trf",
                             max_nfev=_MAX_EVALUATIONS, ftol=_TOLERANCE, xtol=_TOLERANCE, gtol=_TOLERANCE)

    def fit_from(self, trials, count=None, kind=None):
        """The fit of least cost over the trials, and every converged run, best first."""
        converged, failures = [], []
        for trial in trials:
            result = self.solve(trial)
            (failures if result.status <= 0 else converged).append(result)
        if not converged:
            last = min(failures, key=lambda result: result.cost)
            figures = ", ".join(f"{name} {value:.4g}" for name, value in zip(self.fitted, last.x))
            raise FitError(f"no start of {len(failures)} converged on {self.count} points; the best stopped at "
                           f"a relative cost of {last.cost:.3g} with {figures}: {last.message}")
        # a stable sort keeps the first of equal costs, as a strict comparison over the runs does
        converged.sort(key=lambda result: result.cost)
        best = converged[0]
        errors = 100 * self.residual(best.x)[:self.count]
        diagnostics = {"points": self.count, "cost": float(best.cost),
                       "worst_training_pct": float(np.max(np.abs(errors))), "hold": bool(self.hold),
                       "starts": len(converged) + len(failures) if count is None else count,
                       "failed_starts": len(failures)}
        fit = (kind or PhysicsFit)(self.parameters(best.x), self.factor, self.timing,
                                   "table" if self.timing is not None else "measured", diagnostics, self.terms,
                                   self.spans, self.holding)
        return fit, [self.parameters(result.x) for result in converged]

    def parameters(self, vector):
        return dict(self.pinned, **dict(zip(self.fitted, (float(value) for value in vector))))


class PhysicsFit:
    kind = "physics"

    def __init__(self, parameters, threshold_factor, timing=None, timing_source="table", diagnostics=None,
                 terms=(), spans=None, holding=None):
        self.spans = checked_spans(spans if spans is not None else getattr(timing, "spans", None))
        if holding not in (None, "n", "p"):
            raise FitError(f"the holding device is n or p, not {holding!r}")
        self.holding = holding
        self.terms = tuple(terms)
        self.names = parameter_names(self.terms)
        self.parameters = {name: float(parameters[name]) for name in self.names}
        missing = [key for key in FACTOR_KEYS if key not in threshold_factor]
        if missing:
            raise FitError(f"threshold factor lacks {', '.join(missing)}")
        self.threshold_factor = {key: float(threshold_factor[key]) for key in FACTOR_KEYS}
        self.timing = timing
        self.timing_source = timing_source
        self.diagnostics = dict(diagnostics or {})

    @classmethod
    @_one_thread
    def fit(cls, points, timing, start=None, terms=(), hold=True, spans=None, holding=None):
        """Fit the form on relative error, with each point's own measured delay and transition.

        With timing None the fit is the proof of the form on a dense grid and predicts only through
        predict_measured. With hold, the hold pass of every point pins C_0, c_n and c_p, since the
        output held at its rail leaves only those terms. The slew-threshold spans come with the timing,
        or as spans where there is none. holding names the device that holds the output on its rail
        before the edge, whose threshold term an output pushed past that rail takes back.
        """
        problem = _Problem(points, timing, terms, hold, spans, holding)
        trials = list(problem.starts(start))
        # a refinement step that stops and the build after it fit the same points from the same start,
        # and their leave-one-out fits the same folds, so a fit of equal inputs is taken again
        key = (problem.key, id(timing), tuple(map(tuple, trials)), tuple(problem.lower), tuple(problem.upper),
               _MAX_EVALUATIONS, _TOLERANCE)
        cached = _FITS.get(key)
        if cached is not None and cached[0] is timing:
            _FITS.move_to_end(key)
            _, parameters, factor, diagnostics = cached
            return cls(parameters, factor, timing, "table" if timing is not None else "measured", diagnostics,
                       problem.terms, problem.spans, holding)
        fit = problem.fit_from(trials, len(trials), cls)[0]
        _FITS[key] = (timing, dict(fit.parameters), dict(fit.threshold_factor), dict(fit.diagnostics))
        while len(_FITS) > _FIT_MEMORY:
            _FITS.popitem(last=False)
        return fit

    def timing_at(self, slew, load, dvn, dvp):
        if self.timing is None:
            raise FitError("this fit has no timing, so it predicts only from measured delay and transition")
        delay, transition = self.timing(slew, load)
        delay, transition = shifted_timing(delay, transition, slew, dvn, dvp, self.threshold_factor, self.spans)
        return float(delay), float(transition)

    def predict(self, slew, load, dvn, dvp):
        if self.timing_source != "table":
            raise FitError("this fit placed the edge by measured timing, use predict_measured")
        if self.timing is None:
            raise FitError("this fit has no timing, so it predicts only from measured delay and transition")
        inputs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (slew, load, dvn, dvp)))
        slew, load, dvn, dvp = (array.ravel() for array in inputs)
        delay, transition = _timing_over(self.timing, slew, load)
        delay, transition = shifted_timing(delay, transition, slew, dvn, dvp, self.threshold_factor, self.spans)
        bad = ~(transition > 0)
        if bad.any():
            first = int(np.argmax(bad))
            raise FitError(f"timing gave transition {transition[first]} ns at slew {slew[first]}, load {load[first]}")
        values = physics_form(self.parameters, slew, load, dvn, dvp, delay, transition, self.spans, self.holding)
        if inputs[0].ndim == 0:
            return float(values[0])
        return values.reshape(inputs[0].shape)

    def predict_measured(self, point):
        point = _checked_points([point], INPUT_KEYS + ("delay", "transition"))[0]
        return float(physics_form(self.parameters, point["slew"], point["load"], point["dvn"], point["dvp"],
                                  point["delay"], point["transition"], self.spans, self.holding))

    def to_dict(self):
        return {"kind": self.kind, "terms": list(self.terms), "parameters": dict(self.parameters),
                "threshold_factor": dict(self.threshold_factor), "spans": list(self.spans), "holding": self.holding,
                "timing_source": self.timing_source, "diagnostics": dict(self.diagnostics)}

    @classmethod
    def from_dict(cls, data, timing=None):
        if data.get("kind") != cls.kind:
            raise FitError(f"not a physics fit: kind {data.get('kind')!r}")
        terms = tuple(data.get("terms", ()))
        names = parameter_names(terms)
        missing = [name for name in names if name not in data.get("parameters", {})]
        if missing:
            raise FitError(f"physics fit lacks {', '.join(missing)}")
        extra = sorted(set(data["parameters"]) - set(names))
        if extra:
            raise FitError(f"physics fit holds {', '.join(extra)}, which its terms {list(terms)} do not use")
        if "spans" not in data:
            raise FitError("physics fit holds no slew-threshold spans")
        return cls(data["parameters"], data["threshold_factor"], timing,
                   data.get("timing_source", "table"), data.get("diagnostics"), terms, data["spans"],
                   data.get("holding"))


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
    @_one_thread
    def fit(cls, points, *, theta=None, seed=PEER_SEED, start=None):
        """The peer on points, its kernel fitted from the default with restarts, from start alone, or
        fixed at theta."""
        if theta is not None and start is not None:
            raise FitError("a peer takes a fixed theta or a start, not both")
        if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 <= seed < 2 ** 32:
            raise FitError(f"the peer seed must be a whole number from 0 to 2**32 - 1, not {seed!r}")
        points = _checked_points(points, INPUT_KEYS + ("c_edge",))
        if len(points) < MINIMUM_POINTS:
            raise UnderdeterminedFit(f"{len(points)} points for the peer, at least {MINIMUM_POINTS} are needed")
        kernel = _peer_kernel()
        if theta is None and start is None:
            regressor = GaussianProcessRegressor(kernel, normalize_y=True, random_state=seed,
                                                 n_restarts_optimizer=2)
        elif start is not None:
            regressor = GaussianProcessRegressor(kernel.clone_with_theta(np.asarray(start, dtype=float)),
                                                 normalize_y=True, random_state=seed)
        else:
            regressor = GaussianProcessRegressor(kernel.clone_with_theta(np.asarray(theta, dtype=float)),
                                                 normalize_y=True, random_state=seed, optimizer=None)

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


# proofs of the form on the whole grid

# a form with a share term holds the form without it, with K_s or C_ch at zero
_EXTENDS = {("channel_share_switched",): (), ("channel_share_floating",): (),
            ("ramp_step", "channel_share_switched"): ("ramp_step",),
            ("ramp_step", "channel_share_floating"): ("ramp_step",)}
SHARED_STARTS = 2


def _distinct(fits, count):
    """The first count fits of the list that are not one minimum reached twice."""
    kept = []
    for fit in fits:
        if all(any(abs(fit[name] - other[name]) > 1e-4 * max(abs(fit[name]), abs(other[name])) + 1e-12
                   for name in fit) for other in kept):
            kept.append(fit)
        if len(kept) == count:
            break
    return kept


class FormProofs:
    """Proofs of the form on the whole grid for choose_terms, sharing one set of starts.

    The base and ramp-step forms start from the full grid. A form with a share term equals the form
    it extends at K_s or C_ch zero, so its proof starts from the best SHARED_STARTS distinct minima
    of that form's proof, and for C_ch also from the grid's starts at C_ch 2. It cannot end at a
    higher cost than the form it extends. On the 32 arcs of the CI sample every proof came within
    0.06 percentage points of the full grid's worst error, and chose the same terms.
    """

    def __init__(self, records, limits, spans, shared=SHARED_STARTS):
        self.records = list(records)
        self.limits = limits
        self.spans = checked_spans(spans)
        self.shared = shared
        self.minima = {}

    @_one_thread
    def __call__(self, terms):
        terms = tuple(terms)
        problem = _Problem(self.records, None, terms, hold=False, spans=self.spans)
        extended = _EXTENDS.get(terms)
        if extended in self.minima:
            trials = [trial for start in _distinct(self.minima[extended], self.shared)
                      for trial in problem.starts(start)]
        else:
            trials = list(problem.starts())
        fit, self.minima[terms] = problem.fit_from(trials)
        return _proof_record(problem, fit, self.records, self.limits)


def _proof_record(problem, fit, records, limits):
    predicted = _form(fit.parameters, problem.inputs)
    errors = [point_error(float(value), record["c_edge"], limits["heldout_pct"], limits["heldout_ff"])
              for value, record in zip(predicted, records)]
    worst = max(range(len(records)), key=lambda i: abs(errors[i].percent))
    return dict(summary(errors), terms=list(fit.terms), parameters=fit.parameters,
                worst_point={"slew": records[worst]["slew"], "load": records[worst]["load"],
                             "error_pct": errors[worst].percent})


@_one_thread
def form_proof(records, terms, limits, spans):
    """The form fitted to every grid point from the full start grid, and its errors there."""
    problem = _Problem(records, None, terms, hold=False, spans=spans)
    fit, _ = problem.fit_from(problem.starts())
    return _proof_record(problem, fit, list(records), limits)


# refinement

@_one_thread
def leave_one_out(points, timing, bounds, start=None, terms=(), spans=None, warm=None, holding=None,
                  until_miss=False, first=None):
    """Errors at each point of a fit to the others, in the order of the points or from first on.

    With warm, the parameters of the fit to every point, each fit starts there alone and takes the
    full set of starts only where that one does not converge. With until_miss the errors end at the
    first point that misses the bound, which is all that a stop rule of every point passing needs, and
    first names the fold to take before the others, such as the one that missed at the step before.
    """
    pct, floor_ff = _bound_values(bounds)
    needed = minimum_points(terms)
    if len(points) - 1 < needed:
        raise UnderdeterminedFit(f"leave-one-out of {len(points)} points fits {len(points) - 1}, "
                                 f"at least {needed} are needed")
    order = list(range(len(points)))
    if first is not None:
        if not 0 <= first < len(points):
            raise FitError(f"leave-one-out has no fold {first} among {len(points)} points")
        order = [first] + [index for index in order if index != first]
    errors = []
    for index in order:
        point = points[index]
        rest = points[:index] + points[index + 1:]
        fit = None
        if warm is not None:
            try:
                fit = PhysicsFit.fit(rest, timing, warm, terms, spans=spans, holding=holding)
            except UnderdeterminedFit:
                raise
            except FitError:
                fit = None
        if fit is None:
            fit = PhysicsFit.fit(rest, timing, start, terms, spans=spans, holding=holding)
        if timing is None:
            predicted = fit.predict_measured(point)
        else:
            predicted = fit.predict(point["slew"], point["load"], point["dvn"], point["dvp"])
        errors.append(point_error(predicted, point["c_edge"], pct, floor_ff))
        if until_miss and not errors[-1].passed:
            break
    return errors


def missed_fold(errors, count, first=None):
    """Index of the fold that ended a leave-one-out run until its first miss, or None if none missed."""
    if not errors or errors[-1].passed:
        return None
    order = list(range(count)) if first is None else [first] + [index for index in range(count) if index != first]
    return order[len(errors) - 1]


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


@_one_thread
def refine_step(points, timing, candidates, bounds, max_points=MAX_POINTS, start=None, terms=(),
                peer_seed=PEER_SEED, holding=None, memory=None):
    """Next candidate to simulate, or None once leave-one-out meets the bound or max_points are used.

    The stop rule sees only the training points. With too few points for
    leave-one-out the rule cannot be checked, which counts as a miss. A memory dict carried from
    one step to the next holds the fits of the step before: the physics fit then starts from the
    parameters it reached, and takes the full set of starts only where that one does not converge,
    and the peer's kernel starts from the one it reached, without restarts.
    """
    if timing is None:
        raise FitError("refinement needs the arc's timing to place candidates")
    _bound_values(bounds)
    if len(points) >= max_points:
        return None

    # the leave-one-out fits start from the fit to every point, about twenty times faster than from the
    # full set of starts, which on the arcs of one build moved the stop decision at one of about fifty
    # training sets
    physics = None
    if memory is not None and "physics" in memory and start is None:
        try:
            physics = PhysicsFit.fit(points, timing, memory["physics"], terms, holding=holding)
        except UnderdeterminedFit:
            raise
        except FitError:
            physics = None
    if physics is None:
        physics = PhysicsFit.fit(points, timing, start, terms, holding=holding)
    if memory is not None:
        memory["physics"] = dict(physics.parameters)
    if len(points) - 1 >= minimum_points(terms):
        # the fold that missed at the step before most likely misses again, so it is taken first
        first = memory.get("missed") if memory is not None else None
        errors = leave_one_out(points, timing, bounds, start, terms, warm=physics.parameters, holding=holding,
                               until_miss=True, first=first)
        if all(error.passed for error in errors):
            return None
        if memory is not None:
            memory["missed"] = missed_fold(errors, len(points), first)

    unused = [candidate for candidate in candidates
              if not any(_same_inputs(candidate, point) for point in points)]
    if not unused:
        raise FitError("every candidate is already a training point")
    unused_checked = _checked_points(unused, INPUT_KEYS)
    peer = PeerFit.fit(points, seed=peer_seed, start=memory.get("peer") if memory is not None else None)
    if memory is not None:
        memory["peer"] = [float(value) for value in peer.regressor.kernel_.theta]
    columns = [np.array([candidate[key] for candidate in unused_checked]) for key in INPUT_KEYS]
    index = pick_candidate(list(physics.predict(*columns)), list(peer.predict(*columns)))
    return dict(unused[index])


@_one_thread
def learning_curve(points, heldout, timing, bounds, sizes=LEARNING_SIZES, start=None, terms=(), holding=None,
                   corrected=None):
    pct, floor_ff = _bound_values(bounds)
    heldout = _checked_points(heldout, INPUT_KEYS + ("c_edge",))
    if not heldout:
        raise ValueError("a learning curve needs held-out points")
    rows = []
    for size in sizes:
        if size > len(points):
            continue
        row = {"points": size, "underdetermined": size < minimum_points(terms),
               "worst_pct": None, "median_pct": None, "passed": None}
        if not row["underdetermined"]:
            fit = PhysicsFit.fit(points[:size], timing, start, terms, holding=holding)
            if corrected is not None:
                fit = corrected(fit)
            predicted = fit.predict(*(np.array([point[key] for point in heldout]) for key in INPUT_KEYS))
            errors = [point_error(value, point["c_edge"], pct, floor_ff)
                      for value, point in zip(predicted, heldout)]
            row.update({key: value for key, value in summary(errors).items() if key != "count"})
        rows.append(row)
    return rows
