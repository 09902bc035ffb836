import math
from dataclasses import replace

import numpy as np
import pytest

from zapincap import build
from zapincap import spec as specmod
from zapincap.fit import slopes, surrogate
from zapincap.fit.slopes import SlopeError
from zapincap.sim import deck, devices, direct, measure, models
from zapincap.sim.deck import Point, SessionPlan
from zapincap.views import kit

SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5]
LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]


# where the runs go

def test_slope_points_of_the_kit_index():
    assert slopes.slope_points(SLEWS, LOADS) == [
        (0.01, 0.0005), (0.0230506, 0.0005), (0.01, 0.00133517), (1.5, 0.0005), (0.01, 0.181284),
        (1.5, 0.181284), (0.1224745, 0.0005), (0.0531329, 0.00133517), (0.01, 0.00952062)]


def test_gate_points_are_no_slope_points():
    gate = slopes.gate_points(SLEWS, LOADS)
    assert gate == [(0.0230506, 0.00133517), (0.0531329, 0.0005), (0.01, 0.00356533), (0.6507428, 0.0678883)]
    assert not set(gate) & set(slopes.slope_points(SLEWS, LOADS))


def test_sixteen_threshold_corners():
    corners = slopes.threshold_corners(slopes.gate_points(SLEWS, LOADS))
    assert len(corners) == 16
    assert {(c["dvn"], c["dvp"]) for c in corners} == {(-0.1, -0.1), (-0.1, 0.1), (0.1, -0.1), (0.1, 0.1)}


def test_slew_axis_alone():
    points = slopes.slope_points(SLEWS, [0.002])
    assert points == [(0.01, 0.002), (0.0230506, 0.002), (1.5, 0.002), (0.1224745, 0.002)]
    gate = slopes.gate_points(SLEWS, [0.002])
    assert gate == [(0.0531329, 0.002), (0.6507428, 0.002)]
    assert not set(gate) & set(points)


@pytest.mark.parametrize("slews, loads", [(SLEWS[:5], LOADS), (SLEWS, LOADS[:5]), (SLEWS[:5], [0.002])])
def test_index_too_short_for_the_runs(slews, loads):
    with pytest.raises(SlopeError, match="six"):
        slopes.slope_points(slews, loads)


@pytest.mark.parametrize("slews", [[0.01, 0.01, 0.1, 0.2, 0.3, 0.4], [0.01, -0.1, 0.2, 0.3, 0.4, 0.5]])
def test_garbled_index_fails(slews):
    with pytest.raises(SlopeError, match="slew index"):
        slopes.slope_points(slews, LOADS)


def test_plan_runs_each_threshold_alone():
    plan = slopes.slope_plan(SLEWS, LOADS)
    assert len(plan) == 18
    assert {(p["dvn"], p["dvp"]) for p in plan} == {(0.1, 0.0), (0.0, 0.1)}


# the mesh

def unit(slew, load):
    return ((math.log(slew) - math.log(SLEWS[0])) / (math.log(SLEWS[-1]) - math.log(SLEWS[0])),
            (math.log(load) - math.log(LOADS[0])) / (math.log(LOADS[-1]) - math.log(LOADS[0])))


def test_mesh_gives_its_nodes_back():
    nodes = slopes.slope_points(SLEWS, LOADS)
    values = [[k * 1.5 - 2, k ** 2] for k in range(len(nodes))]
    mesh = slopes.Mesh(nodes, values)
    for node, value in zip(nodes, values):
        assert mesh(*node) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.03, 0.0009), (0.2, 0.002), (1.0, 0.1), (0.012, 0.05), (1.2, 0.0007)])
def test_mesh_holds_a_plane_off_the_nodes(slew, load):
    # a piecewise-linear rule reproduces a plane exactly, in every triangle and in the last interval
    nodes = slopes.slope_points(SLEWS, LOADS)
    plane = lambda s, l: 0.7 - 1.3 * unit(s, l)[0] + 2.9 * unit(s, l)[1]
    mesh = slopes.Mesh(nodes, [[plane(*node)] for node in nodes])
    assert mesh(slew, load)[0] == pytest.approx(plane(slew, load))


def test_mesh_inside_the_last_interval_by_hand():
    # the slowest and heaviest corner and its two neighbours on the mesh: the fourth slew into the
    # lightest load and the fastest slew into the heaviest load, with corners that all differ
    nodes = slopes.slope_points(SLEWS, LOADS)
    values = [[0.1], [-0.4], [0.9], [1.7], [-1.1], [2.3], [0.6], [-0.8], [3.1]]
    mesh = slopes.Mesh(nodes, values)
    slew, load = 1.17, 0.08
    point = np.array(unit(slew, load))
    # that point lies in the triangle of the slowest and lightest, the slowest and heaviest, and
    # the fourth slew into the lightest load
    a, b, c = (np.array(unit(*nodes[k])) for k in (6, 3, 5))
    area = lambda p, q, r: ((q[0] - p[0]) * (r[1] - p[1]) - (r[0] - p[0]) * (q[1] - p[1])) / 2
    whole = area(a, b, c)
    weights = [area(point, b, c) / whole, area(a, point, c) / whole, area(a, b, point) / whole]
    assert min(weights) >= 0
    hand = weights[0] * 0.6 + weights[1] * 1.7 + weights[2] * 2.3
    assert mesh(slew, load)[0] == pytest.approx(hand)


def test_mesh_on_a_slew_axis_alone():
    nodes = slopes.slope_points(SLEWS, [0.002])
    mesh = slopes.Mesh(nodes, [[1.0], [2.0], [4.0], [-1.0]])
    share = (math.log(0.3) - math.log(0.1224745)) / (math.log(1.5) - math.log(0.1224745))
    assert mesh(0.3, 0.002)[0] == pytest.approx(-1.0 + 5.0 * share)
    assert mesh(1.5, 0.002)[0] == pytest.approx(4.0)


def test_mesh_needs_a_value_a_node():
    with pytest.raises(SlopeError, match="9 slope points for 8 values"):
        slopes.Mesh(slopes.slope_points(SLEWS, LOADS), [[0.0]] * 8)


def test_mesh_refuses_a_non_finite_value():
    values = [[0.0]] * 9
    values[4] = [float("nan")]
    with pytest.raises(SlopeError, match="not finite"):
        slopes.Mesh(slopes.slope_points(SLEWS, LOADS), values)


# the measured slopes

def grid_records(value=lambda s, l: 2.0, hold=lambda s, l: 1.8):
    return [{"slew": s, "load": l, "dvn": 0.0, "dvp": 0.0, "c_edge": value(s, l), "c_edge_hold": hold(s, l)}
            for s in SLEWS for l in LOADS]


def slope_runs(free_n=-0.9, free_p=-0.4, hold_n=-0.3, hold_p=-0.6):
    runs = []
    for p in slopes.slope_plan(SLEWS, LOADS):
        axis_n = p["dvn"] > 0
        runs.append(dict(p, c_edge=2.0 + 0.1 * (free_n if axis_n else free_p),
                         c_edge_hold=1.8 + 0.1 * (hold_n if axis_n else hold_p)))
    return runs


def test_measured_slopes_free_and_hold():
    rows = slopes.measured_slopes(slope_runs(), grid_records(), slopes.slope_points(SLEWS, LOADS))
    assert len(rows) == 9
    for row in rows:
        assert row["free_n"] == pytest.approx(-0.9)
        assert row["free_p"] == pytest.approx(-0.4)
        assert row["hold_n"] == pytest.approx(-0.3)
        assert row["hold_p"] == pytest.approx(-0.6)


def test_a_missing_slope_run_fails_by_name():
    runs = slope_runs()
    del runs[5]
    with pytest.raises(SlopeError, match=r"the slope run of dVp \+0.1 V at slew 0.01 ns, load 0.00133517 pF "
                                         "is missing"):
        slopes.measured_slopes(runs, grid_records(), slopes.slope_points(SLEWS, LOADS))


@pytest.mark.parametrize("damage", [lambda r: r.pop("c_edge"), lambda r: r.update(c_edge="2.1x"),
                                    lambda r: r.update(c_edge=float("nan"))])
def test_a_garbled_slope_run_fails(damage):
    runs = slope_runs()
    damage(runs[3])
    with pytest.raises(SlopeError, match="slope run"):
        slopes.measured_slopes(runs, grid_records(), slopes.slope_points(SLEWS, LOADS))


def test_a_slope_run_twice_fails():
    runs = slope_runs()
    runs.append(dict(runs[0]))
    with pytest.raises(SlopeError, match="two slope runs"):
        slopes.measured_slopes(runs, grid_records(), slopes.slope_points(SLEWS, LOADS))


def test_a_slope_point_off_the_grid_fails():
    records = [r for r in grid_records() if (r["slew"], r["load"]) != (1.5, 0.0005)]
    with pytest.raises(SlopeError, match="no nominal grid point at slew 1.5 ns, load 0.0005 pF"):
        slopes.measured_slopes(slope_runs(), records, slopes.slope_points(SLEWS, LOADS))


def test_slope_errors_fail_the_arc_and_not_the_build():
    assert issubclass(SlopeError, build.ARC_ERRORS)


# the correction on a made-up fit

DELAYS = [[0.02 + 0.05 * s + 2.0 * l for l in LOADS] for s in SLEWS]
TRANSITIONS = [[0.01 + 0.2 * s + 4.0 * l for l in LOADS] for s in SLEWS]
PARAMETERS = {"C_0": 1.8, "c_n": -0.3, "c_p": -0.6, "C_m": 0.3, "u_1": 1.0, "p": 1.0, "C_out": 1.0}
FACTOR = {"k_n": 1.2, "k_p": -0.8, "a_n": 0.4, "a_p": -0.2}


def made_fit():
    timing = surrogate.table_timing({"index_1": SLEWS, "index_2": LOADS, "values": DELAYS},
                                    {"index_1": SLEWS, "index_2": LOADS, "values": TRANSITIONS}, (0.6, 0.6))
    return surrogate.PhysicsFit(PARAMETERS, FACTOR, timing, spans=(0.6, 0.6))


def hand_position(slew, delay, transition):
    ramp, edge = slew / 0.6, transition / 0.6
    return (ramp - (ramp / 2 + delay - edge / 2)) / edge


def test_gradient_of_an_error_linear_in_the_edge_position():
    fit = made_fit()
    slope = 0.05
    measured = lambda s, l: fit.predict(s, l, 0.0, 0.0) + slope * float(slopes.edge_positions(fit, s, l))
    gradient = slopes.gradient_table(fit, grid_records(measured), SLEWS, LOADS)
    for s, l in [(SLEWS[2], LOADS[3]), (SLEWS[0], LOADS[0]), (SLEWS[-1], LOADS[-1])]:
        row, column = SLEWS.index(s), LOADS.index(l)
        delay, transition = DELAYS[row][column], TRANSITIONS[row][column]
        # a step of dVn scales delay and transition by exp(k_n dVn) and moves the delay by a_n dVn ramp
        scale = math.exp(FACTOR["k_n"] * 0.1)
        moved = hand_position(s, delay * scale + FACTOR["a_n"] * 0.1 * s / 0.6, transition * scale)
        hand = slope * (moved - hand_position(s, delay, transition)) / 0.1
        assert float(gradient["n"](s, l)) == pytest.approx(hand, rel=1e-6)


def test_gradient_off_the_grid_in_both_axes_and_the_last_interval():
    fit = made_fit()
    # an error that differs at every corner
    measured = lambda s, l: fit.predict(s, l, 0.0, 0.0) + 0.01 * math.log(s) * (1 + 3 * l) + 0.2 * l
    gradient = slopes.gradient_table(fit, grid_records(measured), SLEWS, LOADS)
    corners = [float(gradient["p"](s, l)) for s in (SLEWS[-2], SLEWS[-1]) for l in (LOADS[-2], LOADS[-1])]
    assert len(set(round(value, 9) for value in corners)) == 4
    slew, load = 1.0, 0.12
    tx = (math.log(slew) - math.log(SLEWS[-2])) / (math.log(SLEWS[-1]) - math.log(SLEWS[-2]))
    ty = (math.log(load) - math.log(LOADS[-2])) / (math.log(LOADS[-1]) - math.log(LOADS[-2]))
    hand = (corners[0] * (1 - tx) * (1 - ty) + corners[1] * (1 - tx) * ty + corners[2] * tx * (1 - ty)
            + corners[3] * tx * ty)
    assert float(gradient["p"](slew, load)) == pytest.approx(hand)


def test_gradient_needs_the_whole_grid():
    fit = made_fit()
    records = [r for r in grid_records() if (r["slew"], r["load"]) != (SLEWS[3], LOADS[2])]
    with pytest.raises(SlopeError, match="no nominal C_edge at slew 0.1224745 ns, load 0.00356533 pF"):
        slopes.gradient_table(fit, records, SLEWS, LOADS)


def made_correction(fit=None):
    fit = fit or made_fit()
    measured = lambda s, l: fit.predict(s, l, 0.0, 0.0) * (1 + 0.02 * math.sin(7 * s + 300 * l))
    records = grid_records(measured)
    runs = []
    for p in slopes.slope_plan(SLEWS, LOADS):
        shifted = fit.predict(p["slew"], p["load"], p["dvn"], p["dvp"])
        runs.append(dict(p, c_edge=measured(p["slew"], p["load"]) + shifted - fit.predict(p["slew"], p["load"], 0, 0)
                         - 0.03 * p["slew"] - 0.02))
    rows = slopes.measured_slopes(runs, records, slopes.slope_points(SLEWS, LOADS))
    return slopes.Correction.build(fit, rows, records, SLEWS, LOADS)


def test_correction_is_zero_at_nominal_thresholds_at_every_grid_point():
    fit = made_fit()
    model = slopes.CorrectedFit(fit, made_correction(fit))
    for s in SLEWS:
        for l in LOADS:
            assert model.predict(s, l, 0.0, 0.0) == fit.predict(s, l, 0.0, 0.0)


def test_correction_gives_the_measured_slope_back_at_each_slope_point():
    fit = made_fit()
    correction = made_correction(fit)
    model = slopes.CorrectedFit(fit, correction)
    for row in correction.rows:
        for axis, shifted in (("n", (0.1, 0.0)), ("p", (0.0, 0.1))):
            slope = (model.predict(row["slew"], row["load"], *shifted) - model.predict(row["slew"], row["load"], 0, 0)) / 0.1
            assert slope == pytest.approx(row[f"free_{axis}"], abs=1e-9)


def test_corrected_fit_takes_arrays_and_scalars_alike():
    fit = made_fit()
    model = slopes.CorrectedFit(fit, made_correction(fit))
    slews, loads = np.array([0.03, 0.4]), np.array([0.001, 0.05])
    together = model.predict(slews, loads, np.array([0.1, -0.05]), np.array([-0.1, 0.07]))
    one_by_one = [model.predict(0.03, 0.001, 0.1, -0.1), model.predict(0.4, 0.05, -0.05, 0.07)]
    assert list(together) == pytest.approx(one_by_one)


# one slope against a second simulation

@pytest.mark.spice
def test_session_slope_meets_a_pair_of_direct_runs(tmp_path):
    # the Vtn slope of zc_inv_1 A rise at the fastest slew into the lightest load, from the session's run
    # at +0.1 V beside its nominal point, against direct runs at -0.1 and +0.1 V
    spec = specmod.load()
    corner = spec.corner("tt")
    cell = spec.cell("zc_inv_1")
    thresholds = kit.read_header(spec.path(spec.kit["liberty"].format(corner=corner.kit_corner)))["thresholds"]
    fet = models.write_fet_part(spec, corner.process, tmp_path / "models")
    size_n, size_p = devices.cell_sizes(spec, cell)
    wanted = (devices.Device(devices.device_name(cell.nfet), *size_n, ("zc_inv_1",)),
              devices.Device(devices.device_name(cell.pfet), *size_p, ("zc_inv_1",)))
    table = devices.measure_devices("tt", wanted, folder=tmp_path / "devices")
    key = devices.Corner(corner.name, corner.process, corner.vdd, corner.temp)

    def point(dvn, dvp=0.0, hold=True):
        return Point(0.01, 0.0005, devices.parameter_for_shift(cell.nfet, size_n, dvn, table, key),
                     devices.parameter_for_shift(cell.pfet, size_p, dvp, table, key), dvn, dvp, hold)

    plan = SessionPlan(cell, "A", "rise", {}, corner, spec.path(cell.netlist), fet, [], thresholds)
    session = measure.run_plan(replace(plan, points=[point(0.0), point(0.1), point(0.0, 0.1)]), tmp_path / "session")
    rows = slopes.measured_slopes(session["points"][1:], session["points"][:1], [(0.01, 0.0005)])
    pair = direct.run_direct(replace(plan, points=[point(-0.1, hold=False), point(0.1, hold=False)]), tmp_path / "direct",
                             allowed=devices.KIT_WARNINGS)
    central = (pair[1]["c_edge"] - pair[0]["c_edge"]) / 0.2
    assert central < 0
    assert rows[0]["free_n"] == pytest.approx(central, rel=0.1)
