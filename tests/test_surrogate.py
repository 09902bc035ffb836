import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from zapincap.fit import surrogate
from zapincap.fit.table import TableError

BOUNDS = {"heldout_pct": 5.0, "heldout_ff": 0.05}
TRUE = {"C_0": 1.84, "c_n": 0.6, "c_p": -0.4, "C_m": 0.31, "u_1": 1.4, "p": 1.3, "C_out": 1.2}
RAMPED = {"C_0": 1.84, "c_n": 0.6, "c_p": -0.4, "C_m": 0.31, "u_0": 0.55, "w": 0.18, "C_out": 1.2}
SHARE = dict(TRUE, C_ch=1.5)
PUSH = dict(TRUE, K_s=0.002)
FACTOR = {"k_n": 1.5, "k_p": -1.2, "a_n": 0.2, "a_p": -0.15}
CHANNEL = ("channel_share_floating",)
SWITCHED = ("channel_share_switched",)
RAMP = ("ramp_step",)
BOX = surrogate.Box((0.01, 1.5), (0.0005, 0.05))


SPANS = surrogate.Spans(0.6, 0.6)


def timing(slew, load):
    return 0.02 + 8.0 * load + 0.1 * slew, 0.015 + 6.0 * load + 0.05 * slew


timing.spans = SPANS


def measure(inputs, parameters=TRUE, factor=FACTOR, noise=0.0, rng=None, holding=None):
    delay, transition = timing(inputs["slew"], inputs["load"])
    dvn, dvp = inputs["dvn"], inputs["dvp"]
    scale = math.exp(factor["k_n"] * dvn + factor["k_p"] * dvp)
    move = (factor["a_n"] * dvn + factor["a_p"] * dvp) * inputs["slew"] / 0.6
    delay, transition = delay * scale + move, transition * scale
    c_edge = float(surrogate.physics_form(parameters, inputs["slew"], inputs["load"], dvn, dvp, delay, transition,
                                          SPANS, holding))
    c_edge_hold = parameters["C_0"] + parameters["c_n"] * dvn + parameters["c_p"] * dvp
    if noise:
        c_edge *= 1 + noise * rng.standard_normal()
        c_edge_hold *= 1 + noise * rng.standard_normal()
    return dict(inputs, c_edge=c_edge, c_edge_hold=c_edge_hold, delay=delay, transition=transition)


def with_share(inputs):
    return measure(inputs, SHARE)


def with_push(inputs):
    return measure(inputs, PUSH)


def with_ramp(inputs):
    return measure(inputs, RAMPED)


def rippled(inputs):
    # a ripple in log slew that no placement of the output edge can follow
    point = measure(inputs)
    point["c_edge"] += 0.3 * math.cos(2 * math.log(inputs["slew"]))
    return point


def training(count=10, make=measure):
    return [make(inputs) for inputs in surrogate.training_design(count, surrogate.TRAIN_SEED, BOX, timing)]


def heldout(make=measure):
    return [make(inputs) for inputs in surrogate.design(12, surrogate.HELDOUT_SEED, BOX)]


def columns(points):
    return [np.array([point[key] for point in points]) for key in surrogate.INPUT_KEYS]


# sampling

def test_latin_hypercube_has_one_point_per_stratum():
    unit = surrogate.latin_hypercube(10, 7)
    assert unit.shape == (10, 4)
    for column in unit.T:
        assert sorted(np.floor(column * 10).astype(int)) == list(range(10))
    assert np.array_equal(unit, surrogate.latin_hypercube(10, 7))
    assert not np.array_equal(unit, surrogate.latin_hypercube(10, 8))


def test_latin_hypercube_refuses_bad_count():
    with pytest.raises(ValueError, match="positive whole count"):
        surrogate.latin_hypercube(0, 1)
    with pytest.raises(ValueError, match="positive whole count"):
        surrogate.latin_hypercube(2.5, 1)


def test_scale_design_log_axes_and_shift_box():
    low, middle, high = surrogate.scale_design([[0, 0, 0, 0], [0.5, 0.5, 0.5, 0.5], [1, 1, 1, 1]], BOX)
    assert low == pytest.approx({"slew": 0.01, "load": 0.0005, "dvn": -0.1, "dvp": -0.1})
    assert high == pytest.approx({"slew": 1.5, "load": 0.05, "dvn": 0.1, "dvp": 0.1})
    assert middle["slew"] == pytest.approx(math.sqrt(0.01 * 1.5))
    assert middle["load"] == pytest.approx(math.sqrt(0.0005 * 0.05))
    assert middle["dvn"] == pytest.approx(0.0, abs=1e-15)


def test_scale_design_refuses_garbled_input():
    with pytest.raises(ValueError, match="4 columns"):
        surrogate.scale_design([[0.1, 0.2, 0.3]], BOX)
    with pytest.raises(ValueError, match="within 0 to 1"):
        surrogate.scale_design([[0.1, 0.2, 0.3, 1.2]], BOX)


def test_box_from_index_and_bad_boxes():
    box = surrogate.Box.from_index([0.01, 0.1, 1.5], [0.0005, 0.005, 0.05], shift=0.1)
    assert box == BOX
    with pytest.raises(ValueError, match="slew"):
        surrogate.Box((0.0, 1.5), (0.0005, 0.05))
    with pytest.raises(ValueError, match="load"):
        surrogate.Box((0.01, 1.5), (0.05, 0.0005))
    with pytest.raises(ValueError, match="dvp"):
        surrogate.Box((0.01, 1.5), (0.0005, 0.05), dvp=(0.1, -0.1))


def test_designs_use_different_seeds_and_share_no_point():
    seeds = {surrogate.TRAIN_SEED, surrogate.HELDOUT_SEED, surrogate.CANDIDATE_SEED}
    assert len(seeds) == 3
    train = surrogate.training_design(10, surrogate.TRAIN_SEED, BOX)
    held = surrogate.design(12, surrogate.HELDOUT_SEED, BOX)
    candidates = surrogate.design(surrogate.CANDIDATE_COUNT, surrogate.CANDIDATE_SEED, BOX)
    slews = [point["slew"] for point in train]
    assert not set(slews) & {point["slew"] for point in held}
    assert not set(slews) & {point["slew"] for point in candidates}


SHIFTED = surrogate.Box((0.01, 1.5), (0.0005, 0.05), dvn=(-0.02, 0.12), dvp=(-0.15, -0.05))


def test_training_design_starts_at_the_box_corners():
    points = surrogate.training_design(10, surrogate.TRAIN_SEED, SHIFTED)
    assert len(points) == 10
    assert [(point["slew"], point["load"]) for point in points[:4]] == [
        (0.01, 0.0005), (0.01, 0.05), (1.5, 0.0005), (1.5, 0.05)]
    assert points[4:] == surrogate.design(6, surrogate.TRAIN_SEED, SHIFTED)


def test_training_design_shifts_inside_the_box():
    points = surrogate.training_design(20, surrogate.TRAIN_SEED, SHIFTED)
    assert len(points) == 20
    for point in points:
        assert set(point) == set(surrogate.INPUT_KEYS)
        for key in surrogate.INPUT_KEYS:
            low, high = getattr(SHIFTED, key)
            assert low <= point[key] <= high, (key, point)
    corners = points[:4]
    assert len({point["dvn"] for point in corners}) == 4
    assert len({point["dvp"] for point in corners}) == 4


def test_training_design_repeats_by_seed():
    first = surrogate.training_design(10, 7, SHIFTED)
    assert surrogate.training_design(10, 7, SHIFTED) == first
    other = surrogate.training_design(10, 8, SHIFTED)
    assert [(p["slew"], p["load"]) for p in other[:4]] == [(p["slew"], p["load"]) for p in first[:4]]
    assert [(p["dvn"], p["dvp"]) for p in other[:4]] != [(p["dvn"], p["dvp"]) for p in first[:4]]
    assert other[4:] != first[4:]


def test_training_design_count():
    assert len(surrogate.training_design(5, 1, SHIFTED)) == 5
    assert len(surrogate.training_design(5.0, 1, SHIFTED)) == 5
    for count in (4, 3, 0, -1, 4.5, 10.5):
        with pytest.raises(ValueError, match="whole count above 4"):
            surrogate.training_design(count, 1, SHIFTED)


def test_limits_match_the_specification():
    bounds = tomllib.loads((Path(__file__).parents[1] / "spec" / "bounds.toml").read_text())
    assert surrogate.MAX_POINTS == bounds["sampling"]["max_train_points"]
    assert surrogate.LEARNING_SIZES[-1] == bounds["sampling"]["max_train_points"]
    assert surrogate.MINIMUM_POINTS == 9


def test_form_terms_and_their_point_counts():
    assert surrogate.parameter_names() == ("C_0", "c_n", "c_p", "C_m", "u_1", "p", "C_out")
    assert surrogate.parameter_names(RAMP) == ("C_0", "c_n", "c_p", "C_m", "u_0", "w", "C_out")
    assert surrogate.parameter_names(RAMP + SWITCHED) == ("C_0", "c_n", "c_p", "C_m", "u_0", "w", "C_out", "K_s")
    assert surrogate.parameter_names(CHANNEL) == surrogate.parameter_names() + ("C_ch",)
    assert surrogate.parameter_names(SWITCHED) == surrogate.parameter_names() + ("K_s",)
    assert (surrogate.minimum_points(), surrogate.minimum_points(CHANNEL), surrogate.minimum_points(SWITCHED)) == (9, 10, 10)
    with pytest.raises(surrogate.FitError, match="unknown form terms"):
        surrogate.parameter_names(("gate_leak",))

    # the build fits its first design before any refinement
    bounds = tomllib.loads((Path(__file__).parents[1] / "spec" / "bounds.toml").read_text())
    assert bounds["sampling"]["train_points"] >= surrogate.minimum_points(CHANNEL)


# placement by edge position

def position(slew, load):
    delay, transition = timing(slew, load)
    ramp, edge = slew / 0.6, transition / 0.6
    start = ramp / 2 + delay - edge / 2
    return math.asinh((ramp - start) / edge)


def position_range():
    corners = [position(slew, load) for slew in BOX.slew for load in BOX.load]
    return min(corners), max(corners)


@pytest.mark.parametrize("share, load_share", [
    (share, load_share) for share in (0.0, 0.37, 1.0) for load_share in (0.0, 0.5, 1.0)])
def test_place_position_reaches_its_share_of_the_range(share, load_share):
    lowest, highest = position_range()
    slew, load = surrogate.place_position(share, load_share, BOX, timing)
    assert position(slew, load) == pytest.approx(lowest + share * (highest - lowest), abs=1e-9)
    assert BOX.slew[0] <= slew <= BOX.slew[1]
    assert BOX.load[0] <= load <= BOX.load[1]


def test_place_position_ends_and_load_axis():
    # the least u is at the fastest slew into the heaviest load, the greatest the other way round
    assert surrogate.place_position(0.0, 0.5, BOX, timing) == pytest.approx((0.01, 0.05), rel=1e-9)
    assert surrogate.place_position(1.0, 0.5, BOX, timing) == pytest.approx((1.5, 0.0005), rel=1e-9)

    # at share 0.37 both box loads reach the target, so the middle load is their geometric mean
    assert surrogate.place_position(0.37, 0.5, BOX, timing)[1] == pytest.approx(0.005, rel=1e-9)


def grid_timing(slews, loads):
    delay = {"index_1": slews, "index_2": loads,
             "values": [[timing(slew, load)[0] for load in loads] for slew in slews]}
    transition = {"index_1": slews, "index_2": loads,
                  "values": [[timing(slew, load)[1] for load in loads] for slew in slews]}
    return surrogate.table_timing(delay, transition, SPANS)


def test_place_position_on_table_timing_stays_on_the_table():
    slews, loads = [0.01, 0.05, 0.2, 0.6, 1.5], [0.0005, 0.002, 0.01, 0.05]
    box = surrogate.Box.from_index(slews, loads)
    lookup = grid_timing(slews, loads)
    for share in (0.0, 1.0):
        slew, load = surrogate.place_position(share, 0.5, box, lookup)
        assert box.slew[0] <= slew <= box.slew[1] and box.load[0] <= load <= box.load[1]
    assert len(surrogate.training_design(10, surrogate.TRAIN_SEED, box, lookup)) == 10


@pytest.mark.parametrize("share, load_share, message", [
    (-1e-9, 0.5, "position share"),
    (1 + 1e-9, 0.5, "position share"),
    (0.5, -1e-9, "load share"),
    (0.5, 1 + 1e-9, "load share"),
])
def test_place_position_refuses_shares_outside_the_box(share, load_share, message):
    with pytest.raises(ValueError, match=message):
        surrogate.place_position(share, load_share, BOX, timing)


def test_training_design_with_timing_spreads_the_edge_position():
    placed = surrogate.training_design(10, surrogate.TRAIN_SEED, BOX, timing)
    assert surrogate.training_design(10, surrogate.TRAIN_SEED, BOX, timing) == placed
    assert surrogate.training_design(10, surrogate.TRAIN_SEED + 1, BOX, timing)[4:] != placed[4:]

    plain = surrogate.training_design(10, surrogate.TRAIN_SEED, BOX)
    assert [(point["slew"], point["load"]) for point in placed[:4]] == [
        (0.01, 0.0005), (0.01, 0.05), (1.5, 0.0005), (1.5, 0.05)]
    assert placed[:4] == plain[:4]
    assert [(p["dvn"], p["dvp"]) for p in placed[4:]] == [(p["dvn"], p["dvp"]) for p in plain[4:]]
    for point in placed:
        for key in surrogate.INPUT_KEYS:
            low, high = getattr(BOX, key)
            assert low <= point[key] <= high, (key, point)

    # one placed point in each sixth of the asinh(u) range
    lowest, highest = position_range()
    strata = [math.floor(6 * (position(p["slew"], p["load"]) - lowest) / (highest - lowest)) for p in placed[4:]]
    assert sorted(strata) == list(range(6))


# timing

def test_table_timing_off_grid_in_last_interval():
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01, 0.1]
    delay = {"index_1": index_1, "index_2": index_2,
             "values": [[0.01, 0.02, 0.04], [0.03, 0.3, 0.9], [0.06, 0.5, 1.4]]}
    transition = {"index_1": index_1, "index_2": index_2,
                  "values": [[0.02, 0.03, 0.05], [0.04, 0.2, 0.7], [0.07, 0.4, 1.1]]}
    lookup = surrogate.table_timing(delay, transition, SPANS)

    # slew 0.5, load 0.05: weight log(5)/log(10) along both axes of the last cell
    t = math.log(5) / math.log(10)
    expected_delay = 0.3 * (1 - t) ** 2 + 0.9 * (1 - t) * t + 0.5 * t * (1 - t) + 1.4 * t * t
    expected_transition = 0.2 * (1 - t) ** 2 + 0.7 * (1 - t) * t + 0.4 * t * (1 - t) + 1.1 * t * t
    assert expected_delay == pytest.approx(1.00574, abs=1e-5)
    assert lookup(0.5, 0.05) == pytest.approx((expected_delay, expected_transition), rel=1e-12)
    with pytest.raises(TableError):
        lookup(2.0, 0.05)


def test_table_timing_and_predict_over_arrays_match_one_point_at_a_time():
    slews, loads = [0.01, 0.05, 0.2, 0.6, 1.5], [0.0005, 0.002, 0.01, 0.05]
    lookup = grid_timing(slews, loads)
    # off the grid in both axes, in the last interval of each and on the far corner
    xs = np.array([0.03, 1.2, 0.7, 0.015, 1.5])
    ys = np.array([0.001, 0.04, 0.0007, 0.03, 0.05])
    delay, transition = lookup(xs, ys)
    assert delay.shape == transition.shape == (5,)
    for index, (x, y) in enumerate(zip(xs, ys)):
        assert (delay[index], transition[index]) == pytest.approx(lookup(float(x), float(y)), rel=1e-13)
    with pytest.raises(TableError, match="lies outside index_1"):
        lookup(np.array([0.1, 2.0]), np.array([0.001, 0.001]))

    fit = surrogate.PhysicsFit.fit(training(10), lookup)
    dvn, dvp = np.array([0.05, -0.1, 0.0, 0.1, -0.03]), np.array([-0.02, 0.1, 0.0, -0.1, 0.07])
    together = fit.predict(xs, ys, dvn, dvp)
    assert together.tolist() == pytest.approx([fit.predict(*values) for values in zip(xs, ys, dvn, dvp)], rel=1e-13)
    assert isinstance(fit.predict(0.03, 0.001, 0.0, 0.0), float)
    assert fit.predict(xs.reshape(5, 1), ys.reshape(5, 1), 0.0, 0.0).shape == (5, 1)
    with pytest.raises(TableError, match="lies outside index_2"):
        fit.predict(xs, np.array([0.001, 0.04, 0.0007, 0.06, 0.05]), 0.0, 0.0)


def test_shifted_timing_against_hand_calculation():
    # scale exp(1.5 * 0.1 - 1.2 * -0.05) = exp(0.21) = 1.2336781, ramp 0.6 / 0.6 = 1 ns,
    # move (0.2 * 0.1 - 0.15 * -0.05) * 1 = 0.0275 ns
    delay, transition = surrogate.shifted_timing(0.2, 0.1, 0.6, 0.1, -0.05, FACTOR, SPANS)
    assert (delay, transition) == pytest.approx((0.2742356, 0.1233678), abs=1e-7)


def test_threshold_factor_recovered_and_zero_at_nominal():
    assert surrogate.fit_threshold_factor(training(), timing) == pytest.approx(FACTOR, rel=1e-9)
    nominal = [measure(dict(point, dvn=0.0, dvp=0.0)) for point in training()]
    assert surrogate.fit_threshold_factor(nominal, timing) == {"k_n": 0.0, "k_p": 0.0, "a_n": 0.0, "a_p": 0.0}


def test_threshold_factor_needs_two_shifted_points():
    points = [measure(dict(point, dvn=0.0, dvp=0.0)) for point in training()]
    points[2] = measure(dict(points[2], dvn=0.08, dvp=-0.03))
    with pytest.raises(surrogate.FitError, match="1 shifted point"):
        surrogate.fit_threshold_factor(points, timing)
    points[7] = measure(dict(points[7], dvn=-0.05, dvp=0.09))
    assert surrogate.fit_threshold_factor(points, timing) == pytest.approx(FACTOR, rel=1e-9)


def test_threshold_factor_takes_a_delay_of_the_other_sign():
    # a large shift at the slowest ramp into the lightest load pulls the delay below zero,
    # which the linear move of the delay fits like any other point
    points = training()
    points[3] = measure({"slew": 1.5, "load": 0.0005, "dvn": -0.3, "dvp": 0.3})
    assert points[3]["delay"] < 0 < timing(1.5, 0.0005)[0]
    assert surrogate.fit_threshold_factor(points, timing) == pytest.approx(FACTOR, rel=1e-9)
    assert surrogate.PhysicsFit.fit(points, timing).parameters == pytest.approx(TRUE, rel=1e-6)


@pytest.mark.parametrize("transition", [0.0, -0.02, float("nan")])
def test_threshold_factor_refuses_transition_of_no_positive_ratio(transition):
    points = training()
    points[5]["transition"] = transition
    with pytest.raises(surrogate.FitError, match="no positive ratio"):
        surrogate.fit_threshold_factor(points, timing)


# physics form

def test_form_against_hand_calculation():
    # T_in 0.5, T_out 0.2, t_start 0.25 + 0.1 - 0.1 = 0.25, so u = 1.25
    assert surrogate.edge_position(0.3, 0.1, 0.12, SPANS) == pytest.approx(1.25)
    parameters = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_1": 1.5, "p": 1.2, "C_out": 1.7}

    # power step (1.25 / 1.5) ^ 1.2 = 0.8034938, none before u of zero and all of it from u_1 on
    assert surrogate.power_step(1.25, 1.5, 1.2) == pytest.approx(0.8034938, abs=1e-7)
    assert surrogate.power_step(-0.3, 1.5, 1.2) == 0.0
    assert surrogate.power_step(2.0, 1.5, 1.2) == 1.0

    # slew 0.3 over transition 0.12 is r = 2.5, and (1 - exp(-2.5)) / 2.5 = 0.3671660 of the push remains
    assert surrogate.restoring_share(2.5) == pytest.approx(0.3671660, abs=1e-7)

    # load 0.004 pF is 4 fF, overshoot 0.3^2 / (0.3 + 4 + 1.7) = 0.015 fF, times 0.3671660 and 1 - f = 0.1965062
    assert surrogate.overshoot(0.3, 4.0, 1.7) == pytest.approx(0.015, abs=1e-12)
    value = surrogate.physics_form(parameters, 0.3, 0.004, 0.05, 0.02, 0.1, 0.12, SPANS)
    assert value == pytest.approx(1.8 + 0.025 - 0.006 + 0.3 * 0.8034938 - 0.015 * 0.3671660 * 0.1965062, abs=1e-6)
    assert value == pytest.approx(2.0589659, abs=1e-6)

    # a channel share of 0.9 fF makes the floating coupling 1.2 fF: 1.44 / 6.9 = 0.2086957 fF
    value = surrogate.physics_form(dict(parameters, C_ch=0.9), 0.3, 0.004, 0.05, 0.02, 0.1, 0.12, SPANS)
    assert value == pytest.approx(1.819 + 0.3 * 0.8034938 - 0.2086957 * 0.3671660 * 0.1965062, abs=1e-6)
    assert value == pytest.approx(2.0449906, abs=1e-6)

    # a switched-output push of 0.006 fF ns over a 0.3 ns slew is 0.02 fF, times f = 0.0160699 fF
    value = surrogate.physics_form(dict(parameters, K_s=0.006), 0.3, 0.004, 0.05, 0.02, 0.1, 0.12, SPANS)
    assert value == pytest.approx(2.0589659 + 0.0160699, abs=1e-6)

    # the ramp runs from u 0.75 to 1.25, rounded over 0.35 * 0.25 = 0.0875:
    # 0.0875 * (ln(1 + exp(0.5 / 0.0875)) - ln 2) / 0.5 = 0.0875 * (5.7175788 - 0.6931472) / 0.5 = 0.8792755
    assert surrogate.ramp_step(1.25, 1.0, 0.25) == pytest.approx(0.8792755, abs=1e-7)
    assert surrogate.ramp_step(1.0, 1.0, 0.25) == pytest.approx(0.5, abs=1e-12)
    assert surrogate.ramp_step(3.0, 1.0, 0.25) == pytest.approx(1.0, abs=1e-9)
    assert surrogate.ramp_step(-1.0, 1.0, 0.25) == pytest.approx(0.0, abs=1e-9)
    ramped = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_0": 1.0, "w": 0.25, "C_out": 1.7}
    value = surrogate.physics_form(ramped, 0.3, 0.004, 0.05, 0.02, 0.1, 0.12, SPANS)
    assert value == pytest.approx(1.819 + 0.3 * 0.8792755 - 0.015 * 0.3671660 * 0.1207245, abs=1e-6)


def test_edge_position_takes_each_edge_its_own_span():
    # input 20-80 (span 0.6): T_in 0.5; output 10-90 (span 0.8): T_out 0.15;
    # t_start 0.25 + 0.1 - 0.075 = 0.275, so u = (0.5 - 0.275) / 0.15 = 1.5
    assert surrogate.edge_position(0.3, 0.1, 0.12, (0.6, 0.8)) == pytest.approx(1.5)
    assert surrogate.edge_position(0.3, 0.1, 0.12, (0.8, 0.6)) != pytest.approx(1.5)


@pytest.mark.parametrize("spans, message", [(None, "no slew-threshold spans"), ((0.0, 0.6), "input span"),
                                            ((0.6, 1.01), "output span"), ((0.6, "0.6"), "output span")])
def test_spans_refused_when_missing_or_out_of_range(spans, message):
    with pytest.raises(surrogate.FitError, match=message):
        surrogate.edge_position(0.3, 0.1, 0.12, spans)


def test_fit_without_timing_or_spans_fails_and_spans_round_trip():
    points = training()
    with pytest.raises(surrogate.FitError, match="no slew-threshold spans"):
        surrogate.PhysicsFit.fit(points, None)
    data = surrogate.PhysicsFit.fit(points, timing).to_dict()
    assert data["spans"] == [0.6, 0.6]
    del data["spans"]
    with pytest.raises(surrogate.FitError, match="no slew-threshold spans"):
        surrogate.PhysicsFit.from_dict(data, timing)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan")])
def test_restoring_share_refuses_no_positive_ratio(ratio):
    with pytest.raises(surrogate.FitError, match="must be positive"):
        surrogate.restoring_share(ratio)


@pytest.mark.parametrize("load_ff", [-2.0, -2.5, float("nan")])
def test_overshoot_refuses_no_positive_total(load_ff):
    with pytest.raises(surrogate.FitError, match="no positive capacitance"):
        surrogate.overshoot(0.3, load_ff, 1.7)


def test_overshoot_just_above_zero_total():
    assert surrogate.overshoot(0.3, -1.999, 1.7) == pytest.approx(90.0, rel=1e-9)


@pytest.mark.parametrize("make, parameters, terms", [(measure, TRUE, ()), (with_share, SHARE, CHANNEL),
                                                     (with_push, PUSH, SWITCHED), (with_ramp, RAMPED, RAMP)])
@pytest.mark.parametrize("hold", [True, False])
def test_fit_recovers_known_parameters(make, parameters, terms, hold):
    fit = surrogate.PhysicsFit.fit(training(make=make), timing, terms=terms, hold=hold)
    # each run stops at a relative change of 1e-6, which leaves the ramp's two shape parameters up to 7e-4 off
    # without the hold pass
    assert fit.parameters == pytest.approx(parameters, rel=1e-3)
    assert fit.threshold_factor == pytest.approx(FACTOR, rel=1e-9)
    assert fit.diagnostics["hold"] is hold
    point = heldout(make)[0]
    predicted = fit.predict(point["slew"], point["load"], point["dvn"], point["dvp"])
    assert predicted == pytest.approx(point["c_edge"], rel=1e-6)


def test_fit_hold_pass_pins_the_rail_terms():
    points = training()
    for point in points:
        point["c_edge_hold"] += 0.05
    free = surrogate.PhysicsFit.fit(points, timing, hold=False)
    held = surrogate.PhysicsFit.fit(points, timing)
    assert free.parameters["C_0"] == pytest.approx(TRUE["C_0"], rel=1e-6)
    assert held.parameters["C_0"] > TRUE["C_0"] + 0.025

    for point in points:
        del point["c_edge_hold"]
    with pytest.raises(surrogate.FitError, match="lacks c_edge_hold"):
        surrogate.PhysicsFit.fit(points, timing)
    assert surrogate.PhysicsFit.fit(points, timing, hold=False).parameters == pytest.approx(TRUE, rel=1e-6)


def test_fit_with_noise_stays_within_bound():
    rng = np.random.default_rng(11)
    points = [measure(inputs, noise=0.003, rng=rng) for inputs in surrogate.design(20, surrogate.TRAIN_SEED, BOX)]
    fit = surrogate.PhysicsFit.fit(points, timing)
    assert fit.parameters["C_0"] == pytest.approx(TRUE["C_0"], rel=0.01)
    assert fit.parameters["C_m"] == pytest.approx(TRUE["C_m"], rel=0.05)
    assert fit.parameters["u_1"] == pytest.approx(TRUE["u_1"], abs=0.05)
    held = heldout()
    errors = [surrogate.point_error(value, point["c_edge"], 5.0, 0.05)
              for value, point in zip(fit.predict(*columns(held)), held)]
    assert surrogate.summary(errors)["worst_pct"] < 1.0


def test_fit_with_noise_on_the_placed_design_stays_within_bound():
    rng = np.random.default_rng(11)
    points = [measure(inputs, noise=0.003, rng=rng)
              for inputs in surrogate.training_design(20, surrogate.TRAIN_SEED, BOX, timing)]
    fit = surrogate.PhysicsFit.fit(points, timing)
    assert fit.parameters["C_0"] == pytest.approx(TRUE["C_0"], rel=0.01)
    assert fit.parameters["C_m"] == pytest.approx(TRUE["C_m"], rel=0.05)
    assert fit.parameters["u_1"] == pytest.approx(TRUE["u_1"], abs=0.05)
    held = heldout()
    errors = [surrogate.point_error(value, point["c_edge"], 5.0, 0.05)
              for value, point in zip(fit.predict(*columns(held)), held)]
    assert surrogate.summary(errors)["worst_pct"] < 1.0


def test_fit_from_given_start():
    start = {"C_0": 1.7, "C_m": 0.4, "u_1": 1.0, "p": 1.0, "C_out": 3.0}
    fit = surrogate.PhysicsFit.fit(training(), timing, start=start)
    assert fit.parameters == pytest.approx(TRUE, rel=1e-6)
    with pytest.raises(surrogate.FitError, match="unknown parameters"):
        surrogate.PhysicsFit.fit(training(), timing, start={"C_ov": 1.0})
    with pytest.raises(surrogate.FitError, match="unknown parameters"):
        surrogate.PhysicsFit.fit(training(), timing, start={"C_ch": 0.0})


@pytest.mark.parametrize("make, parameters, terms", [(measure, TRUE, ()), (with_share, SHARE, CHANNEL),
                                                     (with_push, PUSH, SWITCHED), (with_ramp, RAMPED, RAMP)])
def test_fit_on_measured_timing_for_dense_grid(make, parameters, terms):
    points = training(14, make)
    fit = surrogate.PhysicsFit.fit(points, None, terms=terms, hold=False, spans=SPANS)
    assert fit.timing_source == "measured"
    assert fit.parameters == pytest.approx(parameters, rel=1e-6)
    assert fit.predict_measured(points[5]) == pytest.approx(points[5]["c_edge"], rel=1e-9)
    with pytest.raises(surrogate.FitError, match="predict_measured"):
        fit.predict(0.1, 0.005, 0.0, 0.0)


@pytest.mark.parametrize("make, terms, message", [
    (measure, (), "8 points for 7 parameters"),
    (with_share, CHANNEL, "9 points for 8 parameters"),
    (with_push, SWITCHED, "9 points for 8 parameters"),
])
def test_fit_refuses_underdetermined(make, terms, message):
    needed = surrogate.minimum_points(terms)
    points = training(12, make)
    with pytest.raises(surrogate.UnderdeterminedFit, match=message):
        surrogate.PhysicsFit.fit(points[:needed - 1], timing, terms=terms)
    assert surrogate.PhysicsFit.fit(points[:needed], timing, terms=terms).diagnostics["points"] == needed


@pytest.mark.parametrize("change, message", [
    (lambda point: point.pop("delay"), "lacks delay"),
    (lambda point: point.update(c_edge=float("nan")), "non-finite c_edge"),
    (lambda point: point.update(load="1p"), "non-numeric load"),
    (lambda point: point.update(c_edge=-1.9), "non-positive c_edge"),
    (lambda point: point.update(c_edge_hold=0.0), "non-positive c_edge_hold"),
])
def test_fit_refuses_garbled_point(change, message):
    points = training()
    change(points[2])
    with pytest.raises(surrogate.FitError, match=message):
        surrogate.PhysicsFit.fit(points, timing)


@pytest.mark.parametrize("make, terms", [(measure, ()), (with_share, CHANNEL), (with_push, SWITCHED)])
def test_physics_fit_round_trips_through_json(make, terms):
    fit = surrogate.PhysicsFit.fit(training(make=make), timing, terms=terms)
    data = json.loads(json.dumps(fit.to_dict()))
    assert data["terms"] == list(terms)
    again = surrogate.PhysicsFit.from_dict(data, timing)
    assert again.terms == terms
    assert again.parameters == fit.parameters
    assert again.threshold_factor == fit.threshold_factor
    assert again.predict(0.2, 0.004, 0.03, -0.02) == fit.predict(0.2, 0.004, 0.03, -0.02)
    with pytest.raises(surrogate.FitError, match="not a physics fit"):
        surrogate.PhysicsFit.from_dict({"kind": "peer"})


def test_physics_fit_from_dict_refuses_missing_or_unknown_terms():
    data = surrogate.PhysicsFit.fit(training(make=with_share), timing, terms=CHANNEL).to_dict()
    del data["parameters"]["C_ch"]
    with pytest.raises(surrogate.FitError, match="lacks C_ch"):
        surrogate.PhysicsFit.from_dict(data, timing)
    data["terms"] = ["gate_leak"]
    with pytest.raises(surrogate.FitError, match="unknown form terms"):
        surrogate.PhysicsFit.from_dict(data, timing)


def test_physics_fit_from_dict_refuses_a_stray_parameter_or_missing_factor():
    data = surrogate.PhysicsFit.fit(training(make=with_share), timing, terms=CHANNEL).to_dict()
    stray = json.loads(json.dumps(data))
    stray["terms"] = []
    with pytest.raises(surrogate.FitError, match="holds C_ch"):
        surrogate.PhysicsFit.from_dict(stray, timing)
    for key in surrogate.FACTOR_KEYS:
        short = json.loads(json.dumps(data))
        del short["threshold_factor"][key]
        with pytest.raises(surrogate.FitError, match=f"threshold factor lacks {key}"):
            surrogate.PhysicsFit.from_dict(short, timing)


def test_place_position_refuses_timing_whose_u_falls_with_slew():
    # the delay grows faster than the ramp here, so u falls as the slew grows
    def falling(slew, load):
        return 3.0 * slew + 8.0 * load, 0.05 + 6.0 * load
    falling.spans = SPANS
    with pytest.raises(surrogate.FitError, match="no load of the box reaches"):
        surrogate.place_position(0.5, 0.5, BOX, falling)


def test_place_position_where_u_grows_with_load_at_the_fastest_slew():
    # an output pushed past its rail: at the fastest slew u rises with load, so only light loads
    # reach a negative u, and every placed point must still hit its target
    def pushed(slew, load):
        return 0.02 + 8.0 * load + 0.1 * slew + 0.03 * math.exp(-slew / 0.02) * (0.05 - load) / 0.05, \
            0.015 + 6.0 * load + 0.05 * slew
    pushed.spans = SPANS
    corners = [math.asinh(surrogate.edge_position(s, *pushed(s, l), SPANS)) for s in BOX.slew for l in BOX.load]
    for share in (0.0, 0.2, 0.6, 1.0):
        for load_share in (0.0, 1.0):
            slew, load = surrogate.place_position(share, load_share, BOX, pushed)
            reached = math.asinh(surrogate.edge_position(slew, *pushed(slew, load), SPANS))
            assert reached == pytest.approx(min(corners) + share * (max(corners) - min(corners)), abs=1e-6)


def test_form_cannot_follow_ripple_and_the_bound_catches_it():
    fit = surrogate.PhysicsFit.fit(training(20, rippled), timing)
    held = heldout(rippled)
    errors = [surrogate.point_error(fit.predict(point["slew"], point["load"], point["dvn"], point["dvp"]),
                                    point["c_edge"], 5.0, 0.05) for point in held]
    assert not surrogate.summary(errors)["passed"]
    assert surrogate.summary(errors)["worst_pct"] > 5.0


# peer

@pytest.mark.xfail(strict=True, reason="the peer on 20 placed points misses the bound near the Miller step")
def test_peer_follows_smooth_data():
    held = heldout()
    predicted = surrogate.PeerFit.fit(training(20)).predict(*columns(held))
    errors = [surrogate.point_error(value, point["c_edge"], 5.0, 0.05) for value, point in zip(predicted, held)]
    assert surrogate.summary(errors)["worst_pct"] < 5.0


def test_peer_is_repeatable():
    points = training(20)
    peer = surrogate.PeerFit.fit(points)
    held = heldout()
    assert np.array_equal(surrogate.PeerFit.fit(points).predict(*columns(held)), peer.predict(*columns(held)))
    assert "Matern" in peer.kernel and "WhiteKernel" in peer.kernel


def test_peer_round_trips_through_json():
    peer = surrogate.PeerFit.fit(training())
    again = surrogate.PeerFit.from_dict(json.loads(json.dumps(peer.to_dict())))
    assert again.predict(0.2, 0.004, 0.03, -0.02) == pytest.approx(peer.predict(0.2, 0.004, 0.03, -0.02), rel=1e-9)


def test_peer_refuses_underdetermined_and_garbled():
    with pytest.raises(surrogate.UnderdeterminedFit):
        surrogate.PeerFit.fit(training()[:surrogate.MINIMUM_POINTS - 1])
    points = training()
    del points[0]["dvp"]
    with pytest.raises(surrogate.FitError, match="lacks dvp"):
        surrogate.PeerFit.fit(points)


# peer seed

def scattered_training():
    # five percent scatter on ten points leaves the peer's likelihood with more than one optimum
    rng = np.random.default_rng(3)
    return [dict(point, c_edge=point["c_edge"] * (1 + 0.05 * rng.standard_normal())) for point in training()]


def test_peer_seed_reaches_the_regressor():
    points = training()
    assert surrogate.PeerFit.fit(points).regressor.random_state == surrogate.PEER_SEED
    assert surrogate.PeerFit.fit(points, seed=4409).regressor.random_state == 4409
    assert surrogate.PeerFit.fit(points, seed=2 ** 32 - 1).regressor.random_state == 2 ** 32 - 1
    theta = surrogate.PeerFit.fit(points).to_dict()["theta"]
    assert surrogate.PeerFit.fit(points, theta=theta, seed=4409).regressor.random_state == 4409


def test_peer_seed_sets_the_optimizer_restarts():
    points = scattered_training()
    held = columns(heldout())
    first, second = (surrogate.PeerFit.fit(points, seed=seed) for seed in (surrogate.PEER_SEED, 4409))
    assert np.array_equal(surrogate.PeerFit.fit(points, seed=4409).predict(*held), second.predict(*held))
    likelihoods = [fit.regressor.log_marginal_likelihood_value_ for fit in (first, second)]
    assert abs(likelihoods[0] - likelihoods[1]) > 0.5
    assert np.max(np.abs(first.predict(*held) - second.predict(*held))) > 0.05


@pytest.mark.parametrize("seed", [-1, 2 ** 32, None, 1.5, True, "4409"])
def test_peer_refuses_garbled_seed(seed):
    with pytest.raises(surrogate.FitError, match="peer seed must be a whole number"):
        surrogate.PeerFit.fit(training(), seed=seed)


def test_refine_fits_the_peer_with_its_seed(monkeypatch):
    seeds = []
    fit = surrogate.PeerFit.fit

    def recording(points, **options):
        seeds.append(options.get("seed"))
        return fit(points, **options)

    monkeypatch.setattr(surrogate.PeerFit, "fit", recording)
    points = training(10, rippled)
    surrogate.refine_step(points, timing, candidates(), BOUNDS)
    surrogate.refine_step(points, timing, candidates(), BOUNDS, peer_seed=4409)
    assert seeds == [surrogate.PEER_SEED, 4409]


# error and bound

def test_point_error_percent_limit():
    assert surrogate.point_error(2.0 * 1.0499, 2.0, 5.0, 0.05) == (pytest.approx(4.99), True)
    assert surrogate.point_error(2.0 * 1.0501, 2.0, 5.0, 0.05) == (pytest.approx(5.01), False)
    assert surrogate.point_error(2.0 * 0.9501, 2.0, 5.0, 0.05).passed
    assert not surrogate.point_error(2.0 * 0.9499, 2.0, 5.0, 0.05).passed


def test_point_error_floor_limit():
    # at 0.5 fF five percent is 0.025 fF, so the 0.05 fF floor sets the limit
    assert surrogate.point_error(0.5499, 0.5, 5.0, 0.05) == (pytest.approx(9.98), True)
    assert surrogate.point_error(0.5501, 0.5, 5.0, 0.05) == (pytest.approx(10.02), False)
    assert surrogate.point_error(0.4501, 0.5, 5.0, 0.05).passed
    assert not surrogate.point_error(0.4499, 0.5, 5.0, 0.05).passed


def test_point_error_refuses_garbled_input():
    with pytest.raises(ValueError, match="non-finite"):
        surrogate.point_error(float("nan"), 2.0, 5.0, 0.05)
    with pytest.raises(ValueError, match="zero"):
        surrogate.point_error(0.1, 0.0, 5.0, 0.05)
    with pytest.raises(ValueError, match="non-negative"):
        surrogate.point_error(2.0, 2.0, -5.0, 0.05)


def test_worst_point_both_orders():
    assert surrogate.worst_point([2.06, 2.09], [2.0, 2.0], 5.0, 0.05)[0] == 1
    assert surrogate.worst_point([2.09, 2.06], [2.0, 2.0], 5.0, 0.05)[0] == 0


def test_worst_point_weighs_the_floor():
    # 8 percent of 0.5 fF uses 0.8 of the floor, 4.5 percent of 2 fF uses 0.9 of its limit
    predicted, measured = [0.54, 2.09], [0.5, 2.0]
    index, error = surrogate.worst_point(predicted, measured, 5.0, 0.05)
    assert (index, error.percent) == (1, pytest.approx(4.5))
    index, error = surrogate.worst_point(predicted[::-1], measured[::-1], 5.0, 0.05)
    assert (index, error.percent) == (0, pytest.approx(4.5))


def test_summary_takes_worst_and_median():
    errors = [surrogate.PointError(-3.0, True), surrogate.PointError(1.0, True), surrogate.PointError(6.0, False)]
    assert surrogate.summary(errors) == {"worst_pct": 6.0, "median_pct": 3.0, "passed": False, "count": 3}
    assert surrogate.summary(errors[::-1])["worst_pct"] == 6.0
    with pytest.raises(ValueError):
        surrogate.summary([])


# refinement

def candidates():
    return surrogate.design(surrogate.CANDIDATE_COUNT, surrogate.CANDIDATE_SEED, BOX)


def test_pick_candidate_both_orders():
    assert surrogate.pick_candidate([2.0, 2.0], [2.02, 2.1]) == 1
    assert surrogate.pick_candidate([2.0, 2.0], [2.1, 2.02]) == 0
    with pytest.raises(ValueError):
        surrogate.pick_candidate([2.0], [2.0, 2.1])


def test_refine_stops_when_leave_one_out_meets_bound():
    points = training()
    errors = surrogate.leave_one_out(points, timing, BOUNDS)
    assert len(errors) == 10 and all(error.passed for error in errors)
    assert surrogate.refine_step(points, timing, candidates(), BOUNDS) is None


def test_refine_adds_unused_candidate_on_miss():
    points = training(10, rippled)
    assert not all(error.passed for error in surrogate.leave_one_out(points, timing, BOUNDS))
    pool = candidates()
    chosen = surrogate.refine_step(points, timing, pool, BOUNDS)
    assert chosen in pool
    assert surrogate.refine_step(points, timing, pool, BOUNDS, max_points=10) is None


def test_refine_skips_used_candidates_and_refuses_garbled_bounds():
    points = training(surrogate.MINIMUM_POINTS, rippled)
    used = [{key: point[key] for key in surrogate.INPUT_KEYS} for point in points]
    fresh = candidates()[:3]
    assert surrogate.refine_step(points, timing, used + fresh, BOUNDS) in fresh
    with pytest.raises(surrogate.FitError, match="already a training point"):
        surrogate.refine_step(points, timing, used, BOUNDS)
    with pytest.raises(ValueError, match="lack heldout_ff"):
        surrogate.refine_step(points, timing, fresh, {"heldout_pct": 5.0})


def counted(function, calls):
    def wrapped(*args, **options):
        calls.append(1)
        return function(*args, **options)
    return wrapped


@pytest.mark.parametrize("miss_pct, adds", [(5.05, True), (4.95, False)])
def test_refine_step_either_side_of_the_leave_one_out_bound(miss_pct, adds):
    # the form itself at ten points, with the first, a box corner, raised by a known share: the fit to the
    # other nine meets the form exactly, so its leave-one-out error is that share of the raised value
    raised = miss_pct / 100 / (1 - miss_pct / 100)
    points = training()
    points[0] = dict(points[0], c_edge=points[0]["c_edge"] * (1 + raised))
    full = surrogate.PhysicsFit.fit(points, timing)
    errors = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters)
    assert errors[0].percent == pytest.approx(-miss_pct, abs=1e-4)
    assert max(abs(error.percent) for error in errors[1:]) < 2.0
    # the percent sets the allowance here, not the floor
    assert BOUNDS["heldout_pct"] / 100 * points[0]["c_edge"] > BOUNDS["heldout_ff"]

    pool = candidates()
    chosen = surrogate.refine_step(points, timing, pool, BOUNDS)
    if adds:
        assert chosen in pool
        assert not any(all(chosen[key] == point[key] for key in surrogate.INPUT_KEYS) for point in points)
    else:
        assert chosen is None


def test_a_repeated_fit_is_taken_from_memory(monkeypatch):
    points = training()
    first = surrogate.PhysicsFit.fit(points, timing)
    calls = []
    original = surrogate.least_squares
    monkeypatch.setattr(surrogate, "least_squares", counted(original, calls))
    again = surrogate.PhysicsFit.fit([dict(point) for point in points], timing)
    assert calls == [] and again is not first
    assert again.parameters == first.parameters and again.diagnostics == first.diagnostics
    again.parameters["C_0"] = 0.0
    assert surrogate.PhysicsFit.fit(points, timing).parameters == first.parameters

    # another start, other points or another timing is fitted again
    surrogate.PhysicsFit.fit(points, timing, start=first.parameters)
    assert len(calls) == 1
    moved = [dict(point) for point in points]
    moved[3]["c_edge"] *= 1.001
    surrogate.PhysicsFit.fit(moved, timing)
    assert len(calls) == 1 + first.diagnostics["starts"]

    def other(slew, load):
        return timing(slew, load)
    other.spans = SPANS
    surrogate.PhysicsFit.fit(points, other)
    assert len(calls) == 1 + 2 * first.diagnostics["starts"]


def test_warm_leave_one_out_against_the_full_starts():
    points = training()
    full = surrogate.PhysicsFit.fit(points, timing)
    cold = surrogate.leave_one_out(points, timing, BOUNDS)
    warm = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters)
    assert [error.percent for error in warm] == pytest.approx([error.percent for error in cold], abs=0.05)

    # where the form does not fit the points the folds can settle in other minima, and only the verdict agrees
    points = training(10, rippled)
    full = surrogate.PhysicsFit.fit(points, timing)
    cold = surrogate.leave_one_out(points, timing, BOUNDS)
    warm = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters)
    assert not all(error.passed for error in cold) and not all(error.passed for error in warm)


def test_warm_leave_one_out_takes_the_full_starts_where_the_warm_start_fails(monkeypatch):
    points = training()
    full = surrogate.PhysicsFit.fit(points, timing)
    original = surrogate.PhysicsFit.fit.__func__
    starts = []

    def fit(cls, rest, timing_, start=None, terms=(), **options):
        starts.append(start)
        if start is not None:
            raise surrogate.FitError("no start of 1 converged")
        return original(cls, rest, timing_, start, terms, **options)

    monkeypatch.setattr(surrogate.PhysicsFit, "fit", classmethod(fit))
    errors = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters)
    assert len(errors) == 10 and all(error.passed for error in errors)
    assert starts == [full.parameters, None] * 10


def test_leave_one_out_with_channel_share():
    points = training(11, with_share)
    errors = surrogate.leave_one_out(points, timing, BOUNDS, terms=CHANNEL)
    assert len(errors) == 11 and all(error.passed for error in errors)
    assert max(abs(error.percent) for error in errors) < 1e-6
    with pytest.raises(surrogate.UnderdeterminedFit, match="fits 9, at least 10"):
        surrogate.leave_one_out(points[:10], timing, BOUNDS, terms=CHANNEL)


def test_refine_with_channel_share():
    pool = candidates()
    assert surrogate.refine_step(training(11, with_share), timing, pool, BOUNDS, terms=CHANNEL) is None

    # ten points fit the form but leave too few for leave-one-out, which counts as a miss
    assert surrogate.refine_step(training(10, with_share), timing, pool, BOUNDS, terms=CHANNEL) in pool

    rippled_points = training(11, rippled)
    assert surrogate.refine_step(rippled_points, timing, pool, BOUNDS, terms=CHANNEL) in pool


def test_learning_curve_marks_underdetermined_and_skips_missing_sizes():
    rows = surrogate.learning_curve(training(12), heldout(), timing, BOUNDS, sizes=(4, 8, 9, 10, 14, 20))
    assert [row["points"] for row in rows] == [4, 8, 9, 10]
    for row in rows[:2]:
        assert row == {"points": row["points"], "underdetermined": True, "worst_pct": None, "median_pct": None,
                       "passed": None}
    for row in rows[2:]:
        assert not row["underdetermined"] and row["passed"]
        assert row["worst_pct"] < 1e-6 and row["median_pct"] <= row["worst_pct"]


def test_learning_curve_with_channel_share():
    rows = surrogate.learning_curve(training(12, with_share), heldout(with_share), timing, BOUNDS,
                                    sizes=(9, 10, 12, 14), terms=CHANNEL)
    assert [row["points"] for row in rows] == [9, 10, 12]
    assert rows[0] == {"points": 9, "underdetermined": True, "worst_pct": None, "median_pct": None, "passed": None}
    for row in rows[1:]:
        assert not row["underdetermined"] and row["passed"]
        assert row["worst_pct"] < 1e-6 and row["median_pct"] <= row["worst_pct"]


# choice of terms from the whole-grid proof

def prover(figures):
    calls = []

    def prove(terms):
        calls.append(tuple(terms))
        return {"terms": list(terms), "worst_pct": figures[tuple(terms)]}
    return prove, calls


ALL_TERMS = [()] + list(surrogate.SHARE_TERMS) + list(surrogate.RAMP_TERMS)


def test_base_form_within_half_the_bound_stands_alone():
    prove, calls = prover({(): 2.5})
    terms, proofs = surrogate.choose_terms(prove, 5.0)
    assert terms == () and calls == [()] and len(proofs) == 1


def test_share_terms_just_past_half_the_bound():
    figures = dict.fromkeys(ALL_TERMS, 9.0)
    figures.update({(): 2.51, SWITCHED: 2.2, CHANNEL: 2.4})
    prove, calls = prover(figures)
    assert surrogate.choose_terms(prove, 5.0)[0] == SWITCHED
    assert calls == [(), SWITCHED, CHANNEL]

    figures.update({SWITCHED: 2.4, CHANNEL: 2.2})
    prove, _ = prover(figures)
    assert surrogate.choose_terms(prove, 5.0)[0] == CHANNEL


def test_share_term_that_does_not_help_leaves_the_base_form():
    figures = dict.fromkeys(ALL_TERMS, 9.0)
    figures.update({(): 3.0, SWITCHED: 3.0, CHANNEL: 3.1})
    prove, _ = prover(figures)
    assert surrogate.choose_terms(prove, 5.0)[0] == ()


def test_ramp_step_only_where_no_share_term_meets_the_bound():
    figures = {(): 7.6, SWITCHED: 5.0, CHANNEL: 6.0, RAMP: 3.0, RAMP + SWITCHED: 2.0, RAMP + CHANNEL: 4.0}
    prove, calls = prover(figures)
    assert surrogate.choose_terms(prove, 5.0)[0] == SWITCHED
    assert calls == [(), SWITCHED, CHANNEL]

    figures[SWITCHED] = 5.01
    prove, calls = prover(figures)
    assert surrogate.choose_terms(prove, 5.0)[0] == RAMP + SWITCHED
    assert calls == ALL_TERMS

    figures.update({RAMP + SWITCHED: 4.0, RAMP + CHANNEL: 2.0})
    prove, _ = prover(figures)
    assert surrogate.choose_terms(prove, 5.0)[0] == RAMP + CHANNEL


def grid_records(parameters):
    return [measure({"slew": slew, "load": load, "dvn": 0.0, "dvp": 0.0}, parameters)
            for slew in (0.01, 0.03, 0.1, 0.3, 1.0, 1.5) for load in (0.0005, 0.0015, 0.005, 0.015, 0.05)]


def test_form_proofs_share_the_starts_of_the_forms_they_extend(monkeypatch):
    records = grid_records(PUSH)
    calls = []
    original = surrogate.least_squares
    monkeypatch.setattr(surrogate, "least_squares", counted(original, calls))
    full = {terms: surrogate.form_proof(records, terms, BOUNDS, SPANS) for terms in ALL_TERMS}
    assert len(calls) == 9 + 9 + 18 + 9 + 9 + 18

    calls.clear()
    prove = surrogate.FormProofs(records, BOUNDS, SPANS)
    terms, proofs = surrogate.choose_terms(prove, 0.01)
    # the base form cannot follow the switched share, which its proof from two starts finds exactly
    assert terms == SWITCHED and [tuple(proof["terms"]) for proof in proofs] == [(), SWITCHED, CHANNEL]
    assert len(calls) <= 9 + 2 + 4
    for proof in proofs:
        reference = full[tuple(proof["terms"])]
        assert set(proof) == set(reference)
        assert proof["worst_pct"] == pytest.approx(reference["worst_pct"], abs=0.05)
        assert proof["count"] == len(records)
    assert proofs[1]["worst_pct"] < 1e-4 < proofs[0]["worst_pct"]
    assert proofs[1]["parameters"] == pytest.approx(dict(PUSH, c_n=0.0, c_p=0.0), rel=1e-5)

    # a form with a share term never ends at a cost above that of the form it extends
    def cost(proof):
        predicted = [surrogate.physics_form(proof["parameters"], r["slew"], r["load"], 0.0, 0.0, r["delay"],
                                            r["transition"], SPANS) for r in records]
        return sum(((value - r["c_edge"]) / r["c_edge"]) ** 2 for value, r in zip(predicted, records))

    rippled_records = [rippled(record) for record in records]
    prove = surrogate.FormProofs(rippled_records, BOUNDS, SPANS)
    records = rippled_records
    for extended, terms in [((), SWITCHED), ((), CHANNEL), (RAMP, RAMP + SWITCHED), (RAMP, RAMP + CHANNEL)]:
        base = prove(extended)
        calls.clear()
        proof = prove(terms)
        assert len(calls) <= (4 if "channel_share_floating" in terms else 2)
        assert cost(proof) <= cost(base) * (1 + 1e-9)
        # on this rippled grid the full set of starts of the ramp form with C_ch stops in a poorer minimum
        # than the one the shared starts reach, so the shared proof is held to be no worse
        assert proof["worst_pct"] <= surrogate.form_proof(records, terms, BOUNDS, SPANS)["worst_pct"] + 0.05


def test_form_proof_record_matches_the_fit_on_measured_timing():
    records = grid_records(SHARE)
    proof = surrogate.form_proof(records, CHANNEL, BOUNDS, SPANS)
    fit = surrogate.PhysicsFit.fit(records, None, terms=CHANNEL, hold=False, spans=SPANS)
    errors = [surrogate.point_error(fit.predict_measured(record), record["c_edge"], 5.0, 0.05) for record in records]
    worst = max(range(len(records)), key=lambda i: abs(errors[i].percent))
    assert proof == dict(surrogate.summary(errors), terms=list(CHANNEL), parameters=fit.parameters,
                         worst_point={"slew": records[worst]["slew"], "load": records[worst]["load"],
                                      "error_pct": errors[worst].percent})


def test_garbled_proof_fails():
    with pytest.raises(KeyError):
        surrogate.choose_terms(lambda terms: {"terms": list(terms)}, 5.0)


def test_points_at_nominal_thresholds_pin_the_threshold_terms():
    points = [dict(point, dvn=0.0, dvp=0.0) for point in training(14)]
    for point in points:
        point["c_edge"] = float(surrogate.physics_form(TRUE, point["slew"], point["load"], 0.0, 0.0,
                                                       point["delay"], point["transition"], SPANS))
    fit = surrogate.PhysicsFit.fit(points, None, hold=False, spans=SPANS)
    assert (fit.parameters["c_n"], fit.parameters["c_p"]) == (0.0, 0.0)
    assert fit.parameters["C_0"] == pytest.approx(TRUE["C_0"], rel=1e-6)


@pytest.mark.parametrize("miss_pct, folds", [(5.05, 1), (4.95, 10)])
def test_leave_one_out_until_miss_ends_at_the_first_miss(miss_pct, folds):
    raised = miss_pct / 100 / (1 - miss_pct / 100)
    points = training()
    points[0] = dict(points[0], c_edge=points[0]["c_edge"] * (1 + raised))
    full = surrogate.PhysicsFit.fit(points, timing)
    every = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters)
    until = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters, until_miss=True)
    assert len(until) == folds and until == every[:folds]


def test_leave_one_out_from_the_fold_that_missed_before():
    points = training()
    points[6] = dict(points[6], c_edge=points[6]["c_edge"] * 1.08)
    full = surrogate.PhysicsFit.fit(points, timing)
    every = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters)
    plain = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters, until_miss=True)
    assert len(plain) == 7 and surrogate.missed_fold(plain, len(points)) == 6
    early = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters, until_miss=True, first=6)
    assert early == [every[6]] and surrogate.missed_fold(early, len(points), 6) == 6
    # a first fold that passes leaves the others in their order after it
    late = surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters, until_miss=True, first=8)
    assert late == [every[8]] + every[:7] and surrogate.missed_fold(late, len(points), 8) == 6
    with pytest.raises(surrogate.FitError, match="no fold 10 among 10 points"):
        surrogate.leave_one_out(points, timing, BOUNDS, warm=full.parameters, first=10)


def test_missed_fold_of_passing_folds_is_none():
    passed = [surrogate.PointError(1.0, True), surrogate.PointError(-2.0, True)]
    assert surrogate.missed_fold(passed, 5) is None
    assert surrogate.missed_fold([], 5) is None


def test_refinement_memory_carries_the_fits_from_step_to_step(monkeypatch):
    points = training()
    points[0] = dict(points[0], c_edge=points[0]["c_edge"] * 1.08)
    pool = candidates()
    memory = {}
    first = surrogate.refine_step(points, timing, pool, BOUNDS, memory=memory)
    assert first in pool and set(memory) == {"physics", "peer", "missed"}
    assert memory["missed"] == 0
    kernel = list(memory["peer"])

    # the next step starts its physics fit and the peer's kernel from the memory alone
    fits = []
    original = surrogate.PhysicsFit.fit.__func__
    monkeypatch.setattr(surrogate.PhysicsFit, "fit",
                        classmethod(lambda cls, *args, **kwargs: fits.append(args[2]) or original(cls, *args, **kwargs)))
    peers = []
    peer_fit = surrogate.PeerFit.fit.__func__
    monkeypatch.setattr(surrogate.PeerFit, "fit",
                        classmethod(lambda cls, *args, **kwargs: peers.append(kwargs) or peer_fit(cls, *args, **kwargs)))
    grown = points + [dict(first, c_edge=points[5]["c_edge"], c_edge_hold=points[5]["c_edge_hold"],
                           delay=timing(first["slew"], first["load"])[0],
                           transition=timing(first["slew"], first["load"])[1])]
    surrogate.refine_step(grown, timing, pool, BOUNDS, memory=memory)
    assert fits[0] is not None and set(fits[0]) == set(memory["physics"])
    assert peers and all(call["start"] == kernel for call in peers)
    assert len(memory["peer"]) == len(kernel)
