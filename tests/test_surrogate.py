import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from zapincap import surrogate
from zapincap.table import TableError

BOUNDS = {"heldout_pct": 5.0, "heldout_ff": 0.05}
TRUE = {"C_0": 1.84, "c_n": 0.6, "c_p": -0.4, "C_m": 0.31, "u_0": 0.55, "w": 0.18}
FACTOR = {"k_n": 1.5, "k_p": -1.2}
BOX = surrogate.Box((0.01, 1.5), (0.0005, 0.05))


def timing(slew, load):
    return 0.02 + 8.0 * load + 0.1 * slew, 0.015 + 6.0 * load + 0.05 * slew


def measure(inputs, parameters=TRUE, factor=FACTOR, noise=0.0, rng=None):
    delay, transition = timing(inputs["slew"], inputs["load"])
    scale = math.exp(factor["k_n"] * inputs["dvn"] + factor["k_p"] * inputs["dvp"])
    delay, transition = delay * scale, transition * scale
    c_edge = float(surrogate.physics_form(parameters, inputs["slew"], inputs["dvn"], inputs["dvp"],
                                          delay, transition))
    if noise:
        c_edge *= 1 + noise * rng.standard_normal()
    return dict(inputs, c_edge=c_edge, delay=delay, transition=transition)


def rippled(inputs):
    # a ripple in log slew that no placement of the output edge can follow
    point = measure(inputs)
    point["c_edge"] += 0.3 * math.cos(2 * math.log(inputs["slew"]))
    return point


def training(count=10, make=measure):
    return [make(inputs) for inputs in surrogate.design(count, surrogate.TRAIN_SEED, BOX)]


def heldout(make=measure):
    return [make(inputs) for inputs in surrogate.design(12, surrogate.HELDOUT_SEED, BOX)]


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
    train = surrogate.design(10, surrogate.TRAIN_SEED, BOX)
    held = surrogate.design(12, surrogate.HELDOUT_SEED, BOX)
    candidates = surrogate.design(surrogate.CANDIDATE_COUNT, surrogate.CANDIDATE_SEED, BOX)
    slews = [point["slew"] for point in train]
    assert not set(slews) & {point["slew"] for point in held}
    assert not set(slews) & {point["slew"] for point in candidates}


def test_limits_match_the_specification():
    bounds = tomllib.loads((Path(__file__).parents[1] / "spec" / "bounds.toml").read_text())
    assert surrogate.MAX_POINTS == bounds["sampling"]["max_train_points"]
    assert surrogate.LEARNING_SIZES[-1] == bounds["sampling"]["max_train_points"]
    assert surrogate.MINIMUM_POINTS == 8


# timing

def test_table_timing_off_grid_in_last_interval():
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01, 0.1]
    delay = {"index_1": index_1, "index_2": index_2,
             "values": [[0.01, 0.02, 0.04], [0.03, 0.3, 0.9], [0.06, 0.5, 1.4]]}
    transition = {"index_1": index_1, "index_2": index_2,
                  "values": [[0.02, 0.03, 0.05], [0.04, 0.2, 0.7], [0.07, 0.4, 1.1]]}
    lookup = surrogate.table_timing(delay, transition)

    # slew 0.5, load 0.05: weight log(5)/log(10) along both axes of the last cell
    t = math.log(5) / math.log(10)
    expected_delay = 0.3 * (1 - t) ** 2 + 0.9 * (1 - t) * t + 0.5 * t * (1 - t) + 1.4 * t * t
    expected_transition = 0.2 * (1 - t) ** 2 + 0.7 * (1 - t) * t + 0.4 * t * (1 - t) + 1.1 * t * t
    assert expected_delay == pytest.approx(1.00574, abs=1e-5)
    assert lookup(0.5, 0.05) == pytest.approx((expected_delay, expected_transition), rel=1e-12)
    with pytest.raises(TableError):
        lookup(2.0, 0.05)


def test_threshold_factor_recovered_and_one_at_nominal():
    assert surrogate.fit_threshold_factor(training(), timing) == (pytest.approx(FACTOR), 0)
    nominal = [dict(point, dvn=0.0, dvp=0.0) for point in training()]
    assert surrogate.fit_threshold_factor(nominal, timing) == ({"k_n": 0.0, "k_p": 0.0}, 0)


def test_threshold_factor_leaves_out_delay_of_other_sign():
    points = training()
    points[3]["delay"] = -points[3]["delay"]
    assert surrogate.fit_threshold_factor(points, timing) == (pytest.approx(FACTOR), 1)
    assert surrogate.PhysicsFit.fit(points, timing).diagnostics["timing_dropped"] == 1
    for point in points:
        point["delay"] = -abs(point["delay"])
    with pytest.raises(surrogate.FitError, match="all 10 shifted points"):
        surrogate.fit_threshold_factor(points, timing)


# physics form

def test_form_against_hand_calculation():
    # T_in 0.5, T_out 0.2, t_start 0.25 + 0.1 - 0.1 = 0.25, u = 1.25, f = 1 / (1 + exp(-3))
    assert surrogate.edge_position(0.3, 0.1, 0.12) == pytest.approx(1.25)
    parameters = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_0": 0.5, "w": 0.25}
    value = surrogate.physics_form(parameters, 0.3, 0.05, 0.02, 0.1, 0.12)
    assert value == pytest.approx(1.8 + 0.025 - 0.006 + 0.3 * 0.9525741, abs=1e-6)
    assert value == pytest.approx(2.104772, abs=1e-6)


def test_fit_recovers_known_parameters():
    fit = surrogate.PhysicsFit.fit(training(), timing)
    assert fit.parameters == pytest.approx(TRUE, rel=1e-6)
    assert fit.threshold_factor == pytest.approx(FACTOR, rel=1e-9)
    point = heldout()[0]
    predicted = fit.predict(point["slew"], point["load"], point["dvn"], point["dvp"])
    assert predicted == pytest.approx(point["c_edge"], rel=1e-9)


def test_fit_with_noise_stays_within_bound():
    rng = np.random.default_rng(11)
    points = [measure(inputs, noise=0.003, rng=rng) for inputs in surrogate.design(20, surrogate.TRAIN_SEED, BOX)]
    fit = surrogate.PhysicsFit.fit(points, timing)
    assert fit.parameters["C_0"] == pytest.approx(TRUE["C_0"], rel=0.01)
    assert fit.parameters["C_m"] == pytest.approx(TRUE["C_m"], rel=0.05)
    assert fit.parameters["u_0"] == pytest.approx(TRUE["u_0"], abs=0.05)
    held = heldout()
    columns = [np.array([point[key] for point in held]) for key in surrogate.INPUT_KEYS]
    errors = [surrogate.point_error(value, point["c_edge"], 5.0, 0.05)
              for value, point in zip(fit.predict(*columns), held)]
    assert surrogate.summary(errors)["worst_pct"] < 1.0


def test_fit_from_given_start():
    start = {"C_0": 1.7, "C_m": 0.4, "u_0": 0.3, "w": 0.3}
    fit = surrogate.PhysicsFit.fit(training(), timing, start=start)
    assert fit.parameters == pytest.approx(TRUE, rel=1e-6)
    with pytest.raises(surrogate.FitError, match="unknown parameters"):
        surrogate.PhysicsFit.fit(training(), timing, start={"C_ov": 1.0})


def test_fit_on_measured_timing_for_dense_grid():
    points = training(14)
    fit = surrogate.PhysicsFit.fit(points, None)
    assert fit.timing_source == "measured"
    assert fit.parameters == pytest.approx(TRUE, rel=1e-6)
    assert fit.predict_measured(points[5]) == pytest.approx(points[5]["c_edge"], rel=1e-9)
    with pytest.raises(surrogate.FitError, match="predict_measured"):
        fit.predict(0.1, 0.005, 0.0, 0.0)


def test_fit_refuses_underdetermined():
    with pytest.raises(surrogate.UnderdeterminedFit, match="7 points for 6 parameters"):
        surrogate.PhysicsFit.fit(training()[:7], timing)
    assert surrogate.PhysicsFit.fit(training()[:8], timing).diagnostics["points"] == 8


@pytest.mark.parametrize("change, message", [
    (lambda point: point.pop("delay"), "lacks delay"),
    (lambda point: point.update(c_edge=float("nan")), "non-finite c_edge"),
    (lambda point: point.update(load="1p"), "non-numeric load"),
    (lambda point: point.update(c_edge=-1.9), "non-positive c_edge"),
])
def test_fit_refuses_garbled_point(change, message):
    points = training()
    change(points[2])
    with pytest.raises(surrogate.FitError, match=message):
        surrogate.PhysicsFit.fit(points, timing)


def test_physics_fit_round_trips_through_json():
    fit = surrogate.PhysicsFit.fit(training(), timing)
    again = surrogate.PhysicsFit.from_dict(json.loads(json.dumps(fit.to_dict())), timing)
    assert again.predict(0.2, 0.004, 0.03, -0.02) == fit.predict(0.2, 0.004, 0.03, -0.02)
    with pytest.raises(surrogate.FitError, match="not a physics fit"):
        surrogate.PhysicsFit.from_dict({"kind": "peer"})


def test_form_cannot_follow_ripple_and_the_bound_catches_it():
    fit = surrogate.PhysicsFit.fit(training(20, rippled), timing)
    held = heldout(rippled)
    errors = [surrogate.point_error(fit.predict(point["slew"], point["load"], point["dvn"], point["dvp"]),
                                    point["c_edge"], 5.0, 0.05) for point in held]
    assert not surrogate.summary(errors)["passed"]
    assert surrogate.summary(errors)["worst_pct"] > 5.0


# peer

def test_peer_follows_smooth_data_and_is_repeatable():
    points = training(20)
    peer = surrogate.PeerFit.fit(points)
    held = heldout()
    columns = [np.array([point[key] for point in held]) for key in surrogate.INPUT_KEYS]
    predicted = peer.predict(*columns)
    errors = [surrogate.point_error(value, point["c_edge"], 5.0, 0.05) for value, point in zip(predicted, held)]
    assert surrogate.summary(errors)["worst_pct"] < 5.0
    assert np.array_equal(surrogate.PeerFit.fit(points).predict(*columns), predicted)
    assert "Matern" in peer.kernel and "WhiteKernel" in peer.kernel


def test_peer_round_trips_through_json():
    peer = surrogate.PeerFit.fit(training())
    again = surrogate.PeerFit.from_dict(json.loads(json.dumps(peer.to_dict())))
    assert again.predict(0.2, 0.004, 0.03, -0.02) == pytest.approx(peer.predict(0.2, 0.004, 0.03, -0.02), rel=1e-9)


def test_peer_refuses_underdetermined_and_garbled():
    with pytest.raises(surrogate.UnderdeterminedFit):
        surrogate.PeerFit.fit(training()[:7])
    points = training()
    del points[0]["dvp"]
    with pytest.raises(surrogate.FitError, match="lacks dvp"):
        surrogate.PeerFit.fit(points)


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
    points = training(8, rippled)
    used = [{key: point[key] for key in surrogate.INPUT_KEYS} for point in points]
    fresh = candidates()[:3]
    assert surrogate.refine_step(points, timing, used + fresh, BOUNDS) in fresh
    with pytest.raises(surrogate.FitError, match="already a training point"):
        surrogate.refine_step(points, timing, used, BOUNDS)
    with pytest.raises(ValueError, match="lack heldout_ff"):
        surrogate.refine_step(points, timing, fresh, {"heldout_pct": 5.0})


def test_learning_curve_marks_underdetermined_and_skips_missing_sizes():
    rows = surrogate.learning_curve(training(12), heldout(), timing, BOUNDS, sizes=(4, 8, 10, 14, 20))
    assert [row["points"] for row in rows] == [4, 8, 10]
    assert rows[0] == {"points": 4, "underdetermined": True, "worst_pct": None, "median_pct": None, "passed": None}
    for row in rows[1:]:
        assert not row["underdetermined"] and row["passed"]
        assert row["worst_pct"] < 1e-6 and row["median_pct"] <= row["worst_pct"]
