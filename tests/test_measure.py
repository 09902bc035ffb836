import functools
import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from zapincap import spec
from zapincap.fit import surrogate
from zapincap.sim import deck, devices, direct, measure, models, ngspice
from zapincap.sim.deck import Point, SessionPlan
from zapincap.sim.measure import MeasureError
from zapincap.views import kit

CASES = Path(__file__).parent / "cases"
HAND_CELLS = CASES / "hand_cells.spice"
SPEC = spec.load()
TT = SPEC.corner("tt")
SS = SPEC.corner("ss")
INV = SPEC.cell("zc_inv_1")

# elements of the hand cells, in ohm and fF
R_DRIVE = 1e3
C_GATE = 2.0
C_COUPLE = 1.0
# zc_hand_overshoot: coupling C_m, output C_out and the drive resistor Y floats behind
C_M = 3.0
C_OUT = 1.0
R_FLOAT = 100e3

CAP_POINTS = [Point(0.6, 0.02, 0.0, 0.0), Point(0.01, 0.001, 0.0, 0.0)]
MILLER_POINTS = [Point(1.2, 0.001, 0.0, 0.0), Point(0.0072, 0.01, 0.0, 0.0)]
# a 10 ps ramp into 0.5 fF, and a 40 ps one whose droop through R_FLOAT is four times larger
OVERSHOOT_POINTS = [Point(0.006, 0.0005, 0.0, 0.0), Point(0.024, 0.0005, 0.0, 0.0)]
RESET_POINTS = [Point(0.1, 0.005, 0.0, 0.0), Point(0.3, 0.05, 0.03, -0.03)]
SS_SLEW, SS_LOAD = 0.12, 0.013
# a fast light point, a shifted one without its hold pass, and a slow heavy one
KEPT_POINTS = [Point(0.01, 0.0005, 0.0, 0.0), Point(0.1, 0.005, 0.03, -0.03, hold=False), Point(1.5, 0.05, 0.0, 0.0)]


def library():
    return SPEC.path(SPEC.kit["models"])


@functools.cache
def thresholds(corner_name):
    """Slew, delay and input thresholds of the kit header at a corner, as tests/conftest.py reads them."""
    path = SPEC.path(SPEC.kit["liberty"].format(corner=SPEC.corner(corner_name).kit_corner))
    return kit.read_header(path)["thresholds"]


def window(edge, corner_name="tt"):
    return deck.slew_window(thresholds(corner_name), edge)


def hand_cell(name):
    return spec.Cell(name=name, library="own", netlist=str(HAND_CELLS), inputs=["A"], output="Y", function="!A",
                     index_cell="sky130_fd_sc_hd__inv_1", nfet="sky130_fd_pr__nfet_01v8",
                     pfet="sky130_fd_pr__pfet_01v8")


def miller_ramp_ff(point, span=0.6):
    """C_ramp of zc_hand_miller, the charge over the whole ramp.

    Y obeys (C_load + C_couple) dY/dt = (VPWR - A - Y) / R + C_couple dA/dt, so during
    the ramp it trails VPWR - A by R (C_load + 2 C_couple) less a decaying exponential.
    """
    ramp = point.slew / span * 1e-9
    load = point.load * 1e3
    tau = R_DRIVE * (load + C_COUPLE) * 1e-15
    lag = R_DRIVE * (load + 2 * C_COUPLE) * 1e-15
    return C_GATE + C_COUPLE * (2 - lag / ramp * (1 - math.exp(-ramp / tau)))


def hand_ff(point, edge_window, c_gate, c_couple, c_out=0.0, r_drive=R_DRIVE):
    """Input charge of a hand cell between two ramp fractions over the input's swing between them, in fF.

    edge_window is (span, begin, end) as deck.slew_window gives it; the ramp lasts slew / span.
    With C_y = C_load + C_out, Y obeys (C_y + C_m) dY/dt = (VPWR - A - Y) / R + C_m dA/dt. On a
    ramp of slope a from t = 0, the lag e = Y - (VPWR - A) obeys tau de/dt = a lag - e with
    tau = R (C_y + C_m) and lag = R (C_y + 2 C_m), so e = a lag (1 - exp(-t / tau)). The input
    current is C_g a + C_m d(A - Y)/dt = (C_g + 2 C_m) a - C_m de/dt, and its charge from
    t1 to t2 over the swing a (t2 - t1) between them is C_g + C_m (2 - (e(t2) - e(t1)) / (a (t2 - t1))).
    A falling input flips every sign alike.
    """
    span, begin, end = edge_window
    ramp = point.slew / span * 1e-9
    c_y = point.load * 1e3 + c_out
    tau = r_drive * (c_y + c_couple) * 1e-15
    lag = r_drive * (c_y + 2 * c_couple) * 1e-15
    t_1, t_2 = begin * ramp, end * ramp
    return c_gate + c_couple * (2 - lag * (math.exp(-t_1 / tau) - math.exp(-t_2 / tau)) / (t_2 - t_1))


def miller_edge_ff(point, edge_window):
    """C_edge of zc_hand_miller, between the slew thresholds of edge_window."""
    return hand_ff(point, edge_window, C_GATE, C_COUPLE)


def overshoot_free_ff(point, edge_window):
    """Free-pass C_edge of zc_hand_overshoot, with the droop through R_FLOAT during the window."""
    return hand_ff(point, edge_window, 0.0, C_M, C_OUT, R_FLOAT)


def overshoot_tau(point):
    return R_FLOAT * (point.load * 1e3 + C_OUT + C_M) * 1e-15


def overshoot_peak(point, span, swing):
    """How far the free Y of zc_hand_overshoot passes its starting rail, at the end of the ramp.

    Y - Y(0) = -a t + e(t) in the notation of hand_ff; at the end T of the ramp that is
    swing (lag / T (1 - exp(-T / tau)) - 1), which tends to swing C_m / (C_m + C_L + C_out) as R
    grows. Y rises until tau ln(lag / tau), which is past T, so the peak is at T.
    """
    ramp = point.slew / span * 1e-9
    tau = overshoot_tau(point)
    lag = R_FLOAT * (point.load * 1e3 + C_OUT + 2 * C_M) * 1e-15
    assert tau * math.log(lag / tau) > ramp
    return swing * (lag / ramp * (1 - math.exp(-ramp / tau)) - 1)


def mirror_delay_ns(lag_ns, point, edge, corner_name="tt"):
    """Delay of a Y that copies VPWR - A late by lag_ns, from the input's to the output's delay level."""
    levels = thresholds(corner_name)
    out = "fall" if edge == "rise" else "rise"
    x_in = levels[f"input_threshold_pct_{edge}"] / 100
    x_out = levels[f"output_threshold_pct_{out}"] / 100
    ramp = point.slew / window(edge, corner_name)[0]
    return lag_ns + ((1 - x_in - x_out) if edge == "rise" else (x_in + x_out - 1)) * ramp


def mirror_transition_ns(point, edge, corner_name="tt"):
    """Output transition of a Y with the input's slope, between the output's own slew thresholds."""
    out = "fall" if edge == "rise" else "rise"
    return point.slew * window(out, corner_name)[0] / window(edge, corner_name)[0]


def ss_nominal():
    names = [deck.parameter_name(INV.nfet), deck.parameter_name(INV.pfet)]
    values = devices.read_corner_values(devices.parameters_file("ss"), names)
    return values[names[0]], values[names[1]]


# jobs, each one ngspice session

def hand_session(name, edge, points, fet, folder):
    plan = SessionPlan(hand_cell(name), "A", edge, {}, TT, HAND_CELLS, fet, points, thresholds(TT.name))
    return measure.run_plan(plan, folder)


def hand_direct(name, edge, points, fet, folder):
    plan = SessionPlan(hand_cell(name), "A", edge, {}, TT, HAND_CELLS, fet, points, thresholds(TT.name))
    return direct.run_direct(plan, folder)


def inverter_session(corner, points, fet, folder):
    plan = SessionPlan(INV, "A", "rise", {}, corner, SPEC.path(INV.netlist), fet, points,
                       thresholds(corner.name))
    return measure.run_plan(plan, folder, allowed=devices.KIT_WARNINGS)


def inverter_plan(points, fet):
    return SessionPlan(INV, "A", "rise", {}, TT, SPEC.path(INV.netlist), fet, points, thresholds(TT.name))


def kept_alive(points, fet, folder):
    # one process, a batch a point, as an arc's refinement runs
    with measure.ArcSession(inverter_plan([], fet), folder, devices.KIT_WARNINGS) as session:
        for point in points:
            session.run([point])
        session.close()
    return session.live.points


def one_session_a_point(points, fet, folder):
    printed = []
    for number, point in enumerate(points):
        with measure.ArcSession(inverter_plan([], fet), folder / str(number), devices.KIT_WARNINGS) as session:
            session.run([point])
            session.close()
        printed += session.live.points
    return printed


def batch_mode(points, fet, folder):
    text, _ = deck.session_deck(inverter_plan(points, fet), folder)
    return ngspice.run_session(folder, text, deck.SESSION_NAMES, devices.KIT_WARNINGS,
                               optional=deck.HOLD_NAMES).points


def unaltered_ss(slew, load, folder):
    # same knots and time step as the session, so that the runs differ in alterparam and reset alone
    vdd = SS.vdd
    levels = thresholds(SS.name)
    span, begin, end = deck.slew_window(levels, "rise")
    v_half = deck.input_level(levels, "rise", vdd)
    out_delay, (v_high, v_low) = deck.output_levels(levels, False, vdd)
    # the case deck has one delay level for input and output
    assert out_delay == v_half
    t_start = deck.LEAD_NS * 1e-9
    ramp = slew / span * 1e-9
    settle = deck.settle_ns(load) * 1e-9
    t_end = t_start + ramp
    t_stop = t_end + settle
    knots = [(0.0, 0.0), (t_start, 0.0)]
    knots += [(t_start + fraction * ramp, vdd * fraction) for fraction in deck.ramp_fractions((begin, end))]
    knots += [(t_end, vdd)]
    knots += [(t_end + 2.0 ** -k * settle, vdd) for k in range(deck.SETTLE_POINTS, 0, -1)]
    knots += [(t_stop, vdd)]
    values = {"models": library(), "netlist": SPEC.path(INV.netlist), "temp": deck.number(SS.temp),
              "vdd": deck.number(vdd), "pwl": " ".join(f"{deck.number(t)} {deck.number(v)}" for t, v in knots),
              "load": deck.number(load * 1e-12), "t_step": deck.number(ramp / deck.RAMP_SEGMENTS),
              "t_stop": deck.number(t_stop), "max_step": deck.number(deck.MAX_STEP_NS * 1e-9),
              "v_half": deck.number(v_half), "v_high": deck.number(v_high), "v_low": deck.number(v_low)}
    text = deck.render((CASES / "ss_unaltered.sp").read_text(), values)
    session = ngspice.run_session(folder, text, ("delay", "transition"), devices.KIT_WARNINGS)
    return [{"delay": p["delay"] * 1e9, "transition": p["transition"] * 1e9} for p in session.points]


def jobs(fet):
    n_ss, p_ss = ss_nominal()
    tt, ss = fet[TT.name], fet[SS.name]
    return {
        "cap_rise": (hand_session, "zc_hand_cap", "rise", CAP_POINTS, tt),
        "cap_mixed_hold": (hand_session, "zc_hand_cap", "rise",
                           [Point(0.6, 0.02, 0.0, 0.0, hold=False), Point(0.01, 0.001, 0.0, 0.0)], tt),
        "cap_fall": (hand_session, "zc_hand_cap", "fall", CAP_POINTS, tt),
        "miller_rise": (hand_session, "zc_hand_miller", "rise", MILLER_POINTS, tt),
        "miller_fall": (hand_session, "zc_hand_miller", "fall", MILLER_POINTS, tt),
        "miller_direct_fall": (hand_direct, "zc_hand_miller", "fall", MILLER_POINTS, tt),
        "cap_direct_rise": (hand_direct, "zc_hand_cap", "rise", CAP_POINTS, tt),
        "cap_direct_fall": (hand_direct, "zc_hand_cap", "fall", CAP_POINTS, tt),
        "overshoot_rise": (hand_session, "zc_hand_overshoot", "rise", OVERSHOOT_POINTS, tt),
        "overshoot_fall": (hand_session, "zc_hand_overshoot", "fall", OVERSHOOT_POINTS, tt),
        "reset_forward": (inverter_session, TT, RESET_POINTS, tt),
        "reset_reverse": (inverter_session, TT, RESET_POINTS[::-1], tt),
        "reset_single": (inverter_session, TT, RESET_POINTS[1:], tt),
        "ss_session": (inverter_session, SS, [Point(SS_SLEW, SS_LOAD, n_ss, p_ss), Point(SS_SLEW, SS_LOAD, 0.0, 0.0)],
                       ss),
        "ss_unaltered": (unaltered_ss, SS_SLEW, SS_LOAD),
        "kept_alive": (kept_alive, KEPT_POINTS, tt),
        "one_session_a_point": (one_session_a_point, KEPT_POINTS, tt),
        "batch_mode": (batch_mode, KEPT_POINTS, tt),
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # every session of this module starts at once, a process each so that each
    # worker's child CPU time is its own session's, and each test waits for its own
    folder = tmp_path_factory.mktemp("sessions")
    work = jobs({corner.name: models.write_fet_part(SPEC, corner.process, folder / "models") for corner in (TT, SS)})
    with ProcessPoolExecutor(max_workers=min(len(work), os.cpu_count() or 1)) as pool:
        yield {name: pool.submit(job, *args, folder / name) for name, (job, *args) in work.items()}


# charge of a linear capacitor

@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_linear_capacitor(runs, edge, output_edge):
    # a linear capacitor draws C times the swing between any two times of the ramp, the window's included
    result = runs[f"cap_{edge}"].result()
    assert result["output_edge"] == output_edge
    for record in result["points"]:
        for key in ("c_edge", "c_ramp", "c_full", "c_edge_hold", "c_ramp_hold", "c_full_hold"):
            assert record[key] == pytest.approx(C_GATE, rel=0.01), (key, record)

    # a slow ramp through R_DRIVE into the load lags by R C and keeps its 20-80 time
    slow = result["points"][0]
    lag_ns = R_DRIVE * CAP_POINTS[0].load * 1e-3
    assert slow["delay"] == pytest.approx(mirror_delay_ns(lag_ns, CAP_POINTS[0], edge), rel=0.01)
    assert slow["transition"] == pytest.approx(mirror_transition_ns(CAP_POINTS[0], edge), rel=0.01)
    # the kit's delay levels are both 50 percent and its slew thresholds alike on both edges
    assert slow["delay"] == pytest.approx(lag_ns, rel=0.01)
    assert slow["transition"] == pytest.approx(CAP_POINTS[0].slew, rel=0.01)


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_capacitor_direct(runs, edge):
    records = runs[f"cap_direct_{edge}"].result()
    assert [record["slew"] for record in records] == [point.slew for point in CAP_POINTS]
    for record in records:
        assert "c_full" not in record
        for key in ("c_edge", "c_ramp"):
            assert record[key] == pytest.approx(C_GATE, rel=0.01), (key, record)


# Miller charge of a known coupling capacitor

@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_miller_charge(runs, edge, output_edge):
    result = runs[f"miller_{edge}"].result()
    assert result["output_edge"] == output_edge
    slow, fast = result["points"]

    # the output swings by the input's swing, so the coupling capacitor counts twice
    assert slow["c_edge"] == pytest.approx(C_GATE + 2 * C_COUPLE, rel=0.01)
    assert slow["c_edge_hold"] == pytest.approx(C_GATE + C_COUPLE, rel=0.01)
    assert measure.miller(slow) == pytest.approx(C_COUPLE, rel=0.01)
    assert measure.miller_share(slow) == pytest.approx(C_COUPLE / (C_GATE + 2 * C_COUPLE), rel=0.01)
    lag_ns = R_DRIVE * (MILLER_POINTS[0].load * 1e3 + 2 * C_COUPLE) * 1e-6
    assert slow["delay"] == pytest.approx(mirror_delay_ns(lag_ns, MILLER_POINTS[0], edge), rel=0.01)
    assert slow["delay"] == pytest.approx(lag_ns, rel=0.01)

    # a ramp as short as the output's lag ends before the output has moved far
    assert fast["c_edge"] == pytest.approx(miller_edge_ff(MILLER_POINTS[1], window(edge)), rel=0.01)
    assert fast["c_edge"] < 0.9 * slow["c_edge"]
    for point, record in zip(MILLER_POINTS, (slow, fast)):
        assert record["c_ramp"] == pytest.approx(miller_ramp_ff(point, window(edge)[0]), rel=0.01)
        assert record["c_full"] == pytest.approx(C_GATE + 2 * C_COUPLE, rel=0.01)
        assert record["c_full_hold"] == pytest.approx(C_GATE + C_COUPLE, rel=0.01)
        assert record["c_edge_hold"] == pytest.approx(C_GATE + C_COUPLE, rel=0.01)
        assert record["c_ramp_hold"] == pytest.approx(C_GATE + C_COUPLE, rel=0.01)


@pytest.mark.spice
def test_miller_charge_direct(runs):
    records = runs["miller_direct_fall"].result()
    for point, record in zip(MILLER_POINTS, records):
        assert record["c_edge"] == pytest.approx(miller_edge_ff(point, window("fall")), rel=0.01)
        assert record["c_ramp"] == pytest.approx(miller_ramp_ff(point, window("fall")[0]), rel=0.01)


def test_miller_hand_values():
    # the kit's 20 and 80 percent crossings are at 0.2 and 0.8 of a ramp of slew / 0.6 on both edges
    for edge in ("rise", "fall"):
        assert window(edge) == pytest.approx((0.6, 0.2, 0.8))
    kit_window = window("rise")
    # slow: ramp 2 ns, tau 2 ps, lag 3 ps. The window opens 200 tau in, where Y trails by a steady
    # lag, so C_edge is C_gate + 2 C_couple = 4; over the whole ramp 2 + (2 - 3 / 2000) = 3.9985
    assert miller_edge_ff(MILLER_POINTS[0], kit_window) == pytest.approx(4.0000, abs=1e-4)
    assert miller_ramp_ff(MILLER_POINTS[0]) == pytest.approx(3.9985, abs=1e-4)
    # fast: ramp 12 ps, tau 11 ps, lag 12 ps, window 2.4 to 9.6 ps:
    # 2 + 2 - 12 / 7.2 (exp(-2.4 / 11) - exp(-9.6 / 11)) = 4 - 1.66667 (0.80398 - 0.41783) = 3.3564,
    # and over the ramp 2 + 2 - 12 / 12 (1 - exp(-12 / 11)) = 3.3359
    assert miller_edge_ff(MILLER_POINTS[1], kit_window) == pytest.approx(3.3564, abs=1e-4)
    assert miller_ramp_ff(MILLER_POINTS[1]) == pytest.approx(3.3359, abs=1e-4)
    # the window formula over the whole ramp is the ramp formula
    for point in MILLER_POINTS:
        assert miller_edge_ff(point, (0.6, 0.0, 1.0)) == pytest.approx(miller_ramp_ff(point), rel=1e-12)


# charge lost while the output floats

def test_overshoot_hand_values():
    # C_m^2 / (C_m + C_L + C_out) of the overshoot cell: 9 / (3 + 0.5 + 1) = 2 fF
    load_ff = OVERSHOOT_POINTS[0].load * 1e3
    assert surrogate.overshoot(C_M, load_ff, C_OUT) == pytest.approx(2.0)
    assert surrogate.overshoot(2.0, 1.0, 1.0) == pytest.approx(1.0)
    assert surrogate.overshoot([3.0, 1.0, 0.0], [0.5, 2.0, 1.0], 1.0) == pytest.approx([2.0, 0.25, 0.0])
    for c_m, load_ff, c_out in [(1.0, -1.0, 0.0), (0.0, 0.0, 0.0), (1.0, -3.0, 0.5), ([3.0, 1.0], [0.5, -2.0], 1.0)]:
        with pytest.raises(surrogate.FitError, match="no positive capacitance"):
            surrogate.overshoot(c_m, load_ff, c_out)


def test_overshoot_cell_floats_through_the_ramp_and_settles():
    vdd = TT.vdd
    for edge in ("rise", "fall"):
        span, begin, end = window(edge)
        for point in OVERSHOOT_POINTS:
            ramp = point.slew / span * 1e-9
            tau = overshoot_tau(point)
            overshoot = surrogate.overshoot(C_M, point.load * 1e3, C_OUT)
            exact = overshoot_free_ff(point, (span, begin, end)) - C_M
            # to first order the current through R_FLOAT, a t (1 + C_m / C_tot) / R at time t, moves Y
            # back by a (1 + C_m / C_tot)(t2^2 - t1^2) / (2 R C_tot) in the window, which takes back
            # (t1 + t2) / (2 tau) (C_tot + C_m) / C_m = 1.25 T / tau of the overshoot
            droop = (begin + end) / 2 * ramp / tau * (C_M + point.load * 1e3 + C_OUT + C_M) / C_M
            assert -exact / overshoot == pytest.approx(1 - droop, abs=0.005)
            peak = overshoot_peak(point, span, vdd)
            assert peak / (vdd * C_M / (C_M + point.load * 1e3 + C_OUT)) == pytest.approx(1 - droop, abs=0.005)
            # from the end of the ramp Y decays from vdd + peak to its rail with tau; at the session's
            # last sample it is within half the settled fraction of it
            t_last = deck.settle_ns(point.load) * 1e-9 - ramp / deck.RAMP_SEGMENTS
            assert (vdd + peak) * math.exp(-t_last / tau) < 0.5 * deck.SETTLED_FRACTION * vdd
        # the 10 ps ramp is 1/45 of tau = 100 kohm times 4.5 fF, so its droop is 2.8 percent of the
        # overshoot; -overshoot then stands for the free C_edge less the held one within 5 percent
        fast = OVERSHOOT_POINTS[0]
        assert (fast.slew / span * 1e-9, overshoot_tau(fast)) == pytest.approx((10e-12, 450e-12))
        exact = overshoot_free_ff(fast, (span, begin, end)) - C_M
        assert exact == pytest.approx(-surrogate.overshoot(C_M, fast.load * 1e3, C_OUT), rel=0.03)


@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_overshoot_of_a_floating_output(runs, edge, output_edge):
    result = runs[f"overshoot_{edge}"].result()
    assert result["output_edge"] == output_edge
    vdd = TT.vdd
    span = window(edge)[0]
    fast, slow = result["points"]
    load_ff = OVERSHOOT_POINTS[0].load * 1e3

    # the floating output gives back C_m^2 / (C_m + C_L + C_out) of the coupling charge
    assert measure.miller(fast) == pytest.approx(-surrogate.overshoot(C_M, load_ff, C_OUT), rel=0.05)
    # as it passes its starting rail by the swing times C_m / (C_m + C_L + C_out)
    past = fast["v_out_max"] - vdd if edge == "rise" else -fast["v_out_min"]
    assert past == pytest.approx(vdd * C_M / (C_M + load_ff + C_OUT), rel=0.05)

    for point, record in zip(OVERSHOOT_POINTS, (fast, slow)):
        # with the droop through R_FLOAT counted
        assert record["c_edge"] == pytest.approx(overshoot_free_ff(point, window(edge)), rel=0.01)
        assert measure.miller(record) == pytest.approx(overshoot_free_ff(point, window(edge)) - C_M, rel=0.01)
        past = record["v_out_max"] - vdd if edge == "rise" else -record["v_out_min"]
        assert past == pytest.approx(overshoot_peak(point, span, vdd), rel=0.01)
        # the held output keeps the whole coupling charge
        assert record["c_edge_hold"] == pytest.approx(C_M, rel=0.01)
        assert record["c_ramp_hold"] == pytest.approx(C_M, rel=0.01)
        assert record["c_full_hold"] == pytest.approx(C_M, rel=0.01)
        # and the free one, once settled on its rail, has swung by the input's swing
        assert record["c_full"] == pytest.approx(2 * C_M, rel=0.01)
    assert measure.miller(slow) > measure.miller(fast)


# values applied again after reset

@pytest.mark.spice
def test_two_point_session_gives_two_transitions(runs):
    first, second = runs["reset_forward"].result()["points"]
    assert second["transition"] > 1.5 * first["transition"]
    assert second["delay"] > 1.5 * first["delay"]


@pytest.mark.spice
def test_point_after_reset_matches_a_session_of_its_own(runs):
    forward = runs["reset_forward"].result()["points"]
    reverse = runs["reset_reverse"].result()["points"][::-1]
    single = runs["reset_single"].result()["points"]
    for key in ("transition", "delay"):
        assert forward[1][key] == pytest.approx(single[0][key], rel=0.005)
        assert forward[1][key] == pytest.approx(reverse[1][key], rel=0.005)
        assert forward[0][key] == pytest.approx(reverse[0][key], rel=0.005)


# corner offset kept at ss

@pytest.mark.spice
def test_ss_nominal_matches_an_unaltered_run(runs):
    nominal, _ = runs["ss_session"].result()["points"]
    (plain,) = runs["ss_unaltered"].result()
    assert nominal["delay"] == pytest.approx(plain["delay"], rel=0.001)
    assert nominal["transition"] == pytest.approx(plain["transition"], rel=0.001)


@pytest.mark.spice
def test_ss_parameter_zero_moves_the_delay(runs):
    nominal, zero = runs["ss_session"].result()["points"]
    assert abs(zero["delay"] / nominal["delay"] - 1) > 0.01


def test_ss_nominal_values_are_the_kit_offsets():
    assert ss_nominal() == (pytest.approx(0.015), pytest.approx(-0.01))


# point records

# the edge charges over 0.6 of the 1.8 V swing, the ramp and full ones over all of it
RAW = {"nparam": 0.0, "pparam": 0.0, "ramp": 0.5e-9, "load": 5e-14, "q_edge": 2.16e-15, "q_ramp": 3.78e-15,
       "q_full": 3.96e-15, "delay": 5e-11, "transition": 4e-11, "v_out_end": 0.0, "v_out_max": 1.85,
       "v_out_min": -0.01, "temp": 25.0, "hold": 1.0, "q_edge_hold": 1.944e-15, "q_ramp_hold": 3.33e-15, "q_full_hold": 3.42e-15}
POINT = Point(0.3, 0.05, 0.0, 0.0, dvn=0.01, dvp=-0.02)
SPAN = 0.6


def test_record_in_package_units():
    record = measure.point_record(RAW, POINT, 1.8, 1.8, False, SPAN, 25.0)
    assert record == {"slew": 0.3, "load": 0.05, "dvn": 0.01, "dvp": -0.02,
                      "c_edge": pytest.approx(2.0), "c_ramp": pytest.approx(2.1), "c_full": pytest.approx(2.2),
                      "c_edge_hold": pytest.approx(1.8), "c_ramp_hold": pytest.approx(1.85),
                      "c_full_hold": pytest.approx(1.9), "delay": pytest.approx(0.05),
                      "transition": pytest.approx(0.04), "v_out_max": 1.85, "v_out_min": -0.01}
    falling = {key: -RAW[key] if key.startswith("q_") else RAW[key] for key in RAW}
    record = measure.point_record(dict(falling, v_out_end=1.8), POINT, -1.8, 1.8, True, SPAN, 25.0)
    assert record["c_edge"] == pytest.approx(2.0)
    assert record["c_ramp"] == pytest.approx(2.1)
    assert record["c_full_hold"] == pytest.approx(1.9)


def test_record_edge_charge_over_the_span():
    # 10-90 percent thresholds: the same window charge over 0.8 of the swing, and a ramp of slew / 0.8
    record = measure.point_record(dict(RAW, ramp=0.375e-9), POINT, 1.8, 1.8, False, 0.8, 25.0)
    assert record["c_edge"] == pytest.approx(1.5)
    assert record["c_edge_hold"] == pytest.approx(1.35)
    assert record["c_ramp"] == pytest.approx(2.1)
    assert record["c_full"] == pytest.approx(2.2)
    with pytest.raises(deck.DeckError, match="ngspice applied ramp"):
        measure.point_record(RAW, POINT, 1.8, 1.8, False, 0.8, 25.0)


@pytest.mark.parametrize("rising_out, end", [(False, 0.0089), (True, 1.8 - 0.0089), (True, 1.8 + 0.0089)])
def test_output_settled_just_inside(rising_out, end):
    measure.point_record(dict(RAW, v_out_end=end), POINT, 1.8, 1.8, rising_out, SPAN, 25.0)


@pytest.mark.parametrize("rising_out, end", [(False, 0.0091), (False, -0.0091), (True, 1.8 - 0.0091),
                                             (True, 1.8 + 0.0091), (True, 0.0)])
def test_output_not_settled_fails(rising_out, end):
    with pytest.raises(MeasureError, match="not settled"):
        measure.point_record(dict(RAW, v_out_end=end), POINT, 1.8, 1.8, rising_out, SPAN, 25.0)


@pytest.mark.parametrize("transition", [0.0, -4e-11])
def test_non_positive_transition_fails(transition):
    with pytest.raises(MeasureError, match="non-positive output transition"):
        measure.point_record(dict(RAW, transition=transition), POINT, 1.8, 1.8, False, SPAN, 25.0)


def test_applied_values_are_checked():
    with pytest.raises(deck.DeckError, match="ngspice applied load"):
        measure.point_record(dict(RAW, load=5e-13), POINT, 1.8, 1.8, False, SPAN, 25.0)


def test_zero_swing_fails():
    with pytest.raises(MeasureError, match="zero swing"):
        measure.capacitance_ff(1e-15, 0.0)


def test_miller_part_and_share():
    record = {"c_edge": 2.142, "c_edge_hold": 1.828}
    assert measure.miller(record) == pytest.approx(0.314)
    assert measure.miller_share(record) == pytest.approx(0.314 / 2.142)
    swapped = {"c_edge": 1.828, "c_edge_hold": 2.142}
    assert measure.miller(swapped) == pytest.approx(-0.314)


# a point without its hold pass

@pytest.mark.spice
def test_session_runs_the_hold_pass_only_where_asked(runs):
    without, held = runs["cap_mixed_hold"].result()["points"]
    assert "c_edge_hold" not in without and without["c_edge"] == pytest.approx(C_GATE, rel=0.01)
    assert held["c_edge_hold"] == pytest.approx(C_GATE, rel=0.01)


FREE_ONLY = {key: value for key, value in RAW.items() if not key.endswith("_hold")}


def test_record_without_hold_pass_has_no_hold_figures():
    record = measure.point_record(dict(FREE_ONLY, hold=0.0), Point(0.3, 0.05, 0.0, 0.0, hold=False),
                                  1.8, 1.8, False, SPAN, 25.0)
    assert "c_edge_hold" not in record and record["c_edge"] == pytest.approx(2.0)


@pytest.mark.parametrize("raw, hold, message", [
    (dict(FREE_ONLY, hold=0.0), True, "flag 0.0, the point asked for True"),
    (dict(RAW, hold=1.0), False, "flag 1.0, the point asked for False"),
    (dict(FREE_ONLY, hold=1.0, q_edge_hold=1e-15), True, "printed only q_edge_hold"),
    (dict(FREE_ONLY, hold=0.0, q_full_hold=1e-15), False, "without a hold pass printed q_full_hold"),
])
def test_hold_pass_must_match_the_point(raw, hold, message):
    with pytest.raises(MeasureError, match=message):
        measure.point_record(raw, Point(0.3, 0.05, 0.0, 0.0, hold=hold), 1.8, 1.8, False, SPAN, 25.0)


def fake_session(points):
    class Printed:
        def __init__(self, folder, deck_text, expected, allowed=(), optional=(), reuse=True):
            self.scripts = []

        def run(self, script):
            self.scripts.append(script)
            return points

        def kill(self):
            pass
    return Printed


def test_fewer_points_than_planned_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(measure.ngspice, "LiveSession", fake_session([dict(RAW, v_out_end=0.0)]))
    plan = SessionPlan(INV, "A", "rise", {}, TT, SPEC.path(INV.netlist), models.fet_part_path(TT.process),
                       [POINT, Point(0.1, 0.005, 0.0, 0.0)], thresholds(TT.name))
    with pytest.raises(MeasureError, match="1 points printed for 2 run"):
        measure.run_plan(plan, tmp_path)


def test_point_error_names_the_session(tmp_path, monkeypatch):
    monkeypatch.setattr(measure.ngspice, "LiveSession", fake_session([dict(RAW, v_out_end=0.9)]))
    plan = SessionPlan(INV, "A", "rise", {}, TT, SPEC.path(INV.netlist), models.fet_part_path(TT.process), [POINT],
                       thresholds(TT.name))
    with pytest.raises(MeasureError, match=r"zc_inv_1\.A\.rise\.none\.tt: output ended at 0\.9000 V"):
        measure.run_plan(plan, tmp_path)


# a live session against one process a batch

@pytest.mark.spice
@pytest.mark.parametrize("other", ["one_session_a_point", "batch_mode"])
def test_kept_alive_session_prints_the_same_digits(runs, other):
    kept = runs["kept_alive"].result()
    assert len(kept) == 3 and "q_edge_hold" not in kept[1] and "q_edge_hold" in kept[2]
    assert kept == runs[other].result()
