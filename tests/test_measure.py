import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from zapincap import deck, devices, direct, measure, ngspice, spec
from zapincap.deck import Point, SessionPlan
from zapincap.measure import MeasureError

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

CAP_POINTS = [Point(0.6, 0.02, 0.0, 0.0), Point(0.01, 0.001, 0.0, 0.0)]
MILLER_POINTS = [Point(1.2, 0.001, 0.0, 0.0), Point(0.0072, 0.01, 0.0, 0.0)]
RESET_POINTS = [Point(0.1, 0.005, 0.0, 0.0), Point(0.3, 0.05, 0.03, -0.03)]
SS_SLEW, SS_LOAD = 0.12, 0.013


def models():
    return SPEC.path(SPEC.kit["models"])


def hand_cell(name):
    return spec.Cell(name=name, library="own", netlist=str(HAND_CELLS), inputs=["A"], output="Y", function="!A",
                     index_cell="sky130_fd_sc_hd__inv_1", nfet="sky130_fd_pr__nfet_01v8",
                     pfet="sky130_fd_pr__pfet_01v8")


def miller_edge_ff(point):
    """C_edge of zc_hand_miller over the ramp.

    Y obeys (C_load + C_couple) dY/dt = (VPWR - A - Y) / R + C_couple dA/dt, so during
    the ramp it trails VPWR - A by R (C_load + 2 C_couple) less a decaying exponential.
    """
    ramp = point.slew / 0.6 * 1e-9
    load = point.load * 1e3
    tau = R_DRIVE * (load + C_COUPLE) * 1e-15
    lag = R_DRIVE * (load + 2 * C_COUPLE) * 1e-15
    return C_GATE + C_COUPLE * (2 - lag / ramp * (1 - math.exp(-ramp / tau)))


def ss_nominal():
    names = [deck.parameter_name(INV.nfet), deck.parameter_name(INV.pfet)]
    values = devices.read_corner_values(devices.parameters_file("ss"), names)
    return values[names[0]], values[names[1]]


# jobs, each one ngspice session

def hand_session(name, edge, points, folder):
    plan = SessionPlan(hand_cell(name), "A", edge, {}, TT, HAND_CELLS, models(), points)
    return measure.run_plan(plan, folder)


def hand_direct(name, edge, points, folder):
    plan = SessionPlan(hand_cell(name), "A", edge, {}, TT, HAND_CELLS, models(), points)
    return direct.run_direct(plan, folder)


def inverter_session(corner, points, folder):
    plan = SessionPlan(INV, "A", "rise", {}, corner, SPEC.path(INV.netlist), models(), points)
    return measure.run_plan(plan, folder, allowed=devices.KIT_WARNINGS)


def unaltered_ss(slew, load, folder):
    # same knots and time step as the session, so that the runs differ in alterparam and reset alone
    vdd = SS.vdd
    t_start = deck.LEAD_NS * 1e-9
    ramp = slew / 0.6 * 1e-9
    settle = deck.settle_ns(load) * 1e-9
    t_end = t_start + ramp
    t_stop = t_end + settle
    knots = [(0.0, 0.0), (t_start, 0.0)]
    knots += [(t_start + k / deck.RAMP_SEGMENTS * ramp, vdd * k / deck.RAMP_SEGMENTS)
              for k in range(1, deck.RAMP_SEGMENTS)]
    knots += [(t_end, vdd)]
    knots += [(t_end + 2.0 ** -k * settle, vdd) for k in range(deck.SETTLE_POINTS, 0, -1)]
    knots += [(t_stop, vdd)]
    values = {"models": models(), "netlist": SPEC.path(INV.netlist), "temp": deck.number(SS.temp),
              "vdd": deck.number(vdd), "pwl": " ".join(f"{deck.number(t)} {deck.number(v)}" for t, v in knots),
              "load": deck.number(load * 1e-12), "t_step": deck.number(ramp / deck.RAMP_SEGMENTS),
              "t_stop": deck.number(t_stop), "max_step": deck.number(deck.MAX_STEP_NS * 1e-9),
              "v_half": deck.number(0.5 * vdd), "v_high": deck.number(0.8 * vdd), "v_low": deck.number(0.2 * vdd)}
    text = deck.render((CASES / "ss_unaltered.sp").read_text(), values)
    session = ngspice.run_session(folder, text, ("delay", "transition"), devices.KIT_WARNINGS)
    return [{"delay": p["delay"] * 1e9, "transition": p["transition"] * 1e9} for p in session.points]


def jobs():
    n_ss, p_ss = ss_nominal()
    return {
        "cap_rise": (hand_session, "zc_hand_cap", "rise", CAP_POINTS),
        "cap_fall": (hand_session, "zc_hand_cap", "fall", CAP_POINTS),
        "miller_rise": (hand_session, "zc_hand_miller", "rise", MILLER_POINTS),
        "miller_fall": (hand_session, "zc_hand_miller", "fall", MILLER_POINTS),
        "miller_direct_fall": (hand_direct, "zc_hand_miller", "fall", MILLER_POINTS),
        "reset_forward": (inverter_session, TT, RESET_POINTS),
        "reset_reverse": (inverter_session, TT, RESET_POINTS[::-1]),
        "reset_single": (inverter_session, TT, RESET_POINTS[1:]),
        "ss_session": (inverter_session, SS, [Point(SS_SLEW, SS_LOAD, n_ss, p_ss), Point(SS_SLEW, SS_LOAD, 0.0, 0.0)]),
        "ss_unaltered": (unaltered_ss, SS_SLEW, SS_LOAD),
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # every session of this module starts at once, a process each so that each
    # worker's child CPU time is its own session's, and each test waits for its own
    folder = tmp_path_factory.mktemp("sessions")
    work = jobs()
    with ProcessPoolExecutor(max_workers=min(len(work), os.cpu_count() or 1)) as pool:
        yield {name: pool.submit(job, *args, folder / name) for name, (job, *args) in work.items()}


# charge of a linear capacitor

@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_linear_capacitor(runs, edge, output_edge):
    result = runs[f"cap_{edge}"].result()
    assert result["output_edge"] == output_edge
    for record in result["points"]:
        for key in ("c_edge", "c_full", "c_edge_hold", "c_full_hold"):
            assert record[key] == pytest.approx(C_GATE, rel=0.01), (key, record)

    # a slow ramp through R_DRIVE into the load lags by R C and keeps its 20-80 time
    slow = result["points"][0]
    assert slow["delay"] == pytest.approx(R_DRIVE * CAP_POINTS[0].load * 1e-3, rel=0.01)
    assert slow["transition"] == pytest.approx(CAP_POINTS[0].slew, rel=0.01)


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
    assert slow["delay"] == pytest.approx(R_DRIVE * (MILLER_POINTS[0].load * 1e3 + 2 * C_COUPLE) * 1e-6, rel=0.01)

    # a ramp as short as the output's lag ends before the output has moved far
    assert fast["c_edge"] == pytest.approx(miller_edge_ff(MILLER_POINTS[1]), rel=0.01)
    assert fast["c_edge"] < 0.9 * slow["c_edge"]
    for record in (slow, fast):
        assert record["c_full"] == pytest.approx(C_GATE + 2 * C_COUPLE, rel=0.01)
        assert record["c_full_hold"] == pytest.approx(C_GATE + C_COUPLE, rel=0.01)
        assert record["c_edge_hold"] == pytest.approx(C_GATE + C_COUPLE, rel=0.01)


@pytest.mark.spice
def test_miller_charge_direct(runs):
    records = runs["miller_direct_fall"].result()
    for point, record in zip(MILLER_POINTS, records):
        assert record["c_edge"] == pytest.approx(miller_edge_ff(point), rel=0.01)
        assert record["c_full"] == pytest.approx(C_GATE + 2 * C_COUPLE, rel=0.01)


def test_miller_hand_values():
    assert miller_edge_ff(MILLER_POINTS[0]) == pytest.approx(3.9985, abs=1e-4)
    assert miller_edge_ff(MILLER_POINTS[1]) == pytest.approx(3.3359, abs=1e-4)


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

RAW = {"nparam": 0.0, "pparam": 0.0, "ramp": 0.5e-9, "load": 5e-14, "q_edge": 3.6e-15, "q_full": 3.96e-15,
       "delay": 5e-11, "transition": 4e-11, "v_out_end": 0.0, "q_edge_hold": 3.24e-15, "q_full_hold": 3.42e-15}
POINT = Point(0.3, 0.05, 0.0, 0.0, dvn=0.01, dvp=-0.02)


def test_record_in_package_units():
    record = measure.point_record(RAW, POINT, 1.8, 1.8, False)
    assert record == {"slew": 0.3, "load": 0.05, "dvn": 0.01, "dvp": -0.02,
                      "c_edge": pytest.approx(2.0), "c_full": pytest.approx(2.2),
                      "c_edge_hold": pytest.approx(1.8), "c_full_hold": pytest.approx(1.9),
                      "delay": pytest.approx(0.05), "transition": pytest.approx(0.04)}
    falling = {key: -RAW[key] if key.startswith("q_") else RAW[key] for key in RAW}
    record = measure.point_record(dict(falling, v_out_end=1.8), POINT, -1.8, 1.8, True)
    assert record["c_edge"] == pytest.approx(2.0)
    assert record["c_full_hold"] == pytest.approx(1.9)


@pytest.mark.parametrize("rising_out, end", [(False, 0.0089), (True, 1.8 - 0.0089), (True, 1.8 + 0.0089)])
def test_output_settled_just_inside(rising_out, end):
    measure.point_record(dict(RAW, v_out_end=end), POINT, 1.8, 1.8, rising_out)


@pytest.mark.parametrize("rising_out, end", [(False, 0.0091), (False, -0.0091), (True, 1.8 - 0.0091),
                                             (True, 1.8 + 0.0091), (True, 0.0)])
def test_output_not_settled_fails(rising_out, end):
    with pytest.raises(MeasureError, match="not settled"):
        measure.point_record(dict(RAW, v_out_end=end), POINT, 1.8, 1.8, rising_out)


@pytest.mark.parametrize("transition", [0.0, -4e-11])
def test_non_positive_transition_fails(transition):
    with pytest.raises(MeasureError, match="non-positive output transition"):
        measure.point_record(dict(RAW, transition=transition), POINT, 1.8, 1.8, False)


def test_applied_values_are_checked():
    with pytest.raises(deck.DeckError, match="ngspice applied load"):
        measure.point_record(dict(RAW, load=5e-13), POINT, 1.8, 1.8, False)


def test_zero_swing_fails():
    with pytest.raises(MeasureError, match="zero swing"):
        measure.capacitance_ff(1e-15, 0.0)


def test_miller_part_and_share():
    record = {"c_edge": 2.142, "c_edge_hold": 1.828}
    assert measure.miller(record) == pytest.approx(0.314)
    assert measure.miller_share(record) == pytest.approx(0.314 / 2.142)
    swapped = {"c_edge": 1.828, "c_edge_hold": 2.142}
    assert measure.miller(swapped) == pytest.approx(-0.314)


def fake_session(points):
    def run_session(folder, text, expected, allowed=()):
        return ngspice.Session(folder=Path(folder), points=points)
    return run_session


def test_fewer_points_than_planned_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(measure.ngspice, "run_session", fake_session([dict(RAW, v_out_end=0.0)]))
    plan = SessionPlan(INV, "A", "rise", {}, TT, SPEC.path(INV.netlist), Path("sky130.lib.spice"),
                       [POINT, Point(0.1, 0.005, 0.0, 0.0)])
    with pytest.raises(MeasureError, match="1 points printed for 2 run"):
        measure.run_plan(plan, tmp_path)


def test_point_error_names_the_session(tmp_path, monkeypatch):
    monkeypatch.setattr(measure.ngspice, "run_session", fake_session([dict(RAW, v_out_end=0.9)]))
    plan = SessionPlan(INV, "A", "rise", {}, TT, SPEC.path(INV.netlist), Path("sky130.lib.spice"), [POINT])
    with pytest.raises(MeasureError, match=r"zc_inv_1\.A\.rise\.none\.tt: output ended at 0\.9000 V"):
        measure.run_plan(plan, tmp_path)
