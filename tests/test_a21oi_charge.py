import pytest

from zapincap import build, spec
from zapincap.sim import devices, measure, models
from zapincap.sim.deck import Point, SessionPlan

import gate_network
from test_stack_charge import NETWORK_TOLERANCE, POINTS, within

SPEC = spec.load()
TT = SPEC.corner("tt")
A21OI = SPEC.cell("zc_a21oi_1")
PIN = "B1"
PULL = "pull"
STATES = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
QUANTITIES = ("cgd", "cgs", "cgb", "cgdo", "cgso", "cgbo")

# node swings per volt of a rising B1 with the output free, pull held at VPWR by an on pfet of A1 or A2
FREE = {PIN: 1, "Y": -1, PULL: 0, "VGND": 0, "VNB": 0, "VPB": 0, "VPWR": 0}
PULL_TOLERANCE = 1e-3


def label(state):
    return "".join(f"{name}{level}" for name, level in sorted(state.items()))


def nominal():
    return gate_network.nominal(SPEC, A21OI, TT)


def driven_devices():
    """Devices of zc_a21oi_1 whose gate is B1."""
    return gate_network.driven_devices(SPEC, A21OI, PIN)


def network_ff(capacitors, swings):
    return gate_network.network_ff(capacitors, swings, PIN)


def averaged_network(records):
    """Over B1 low and high."""
    return gate_network.averaged_network(records, driven_devices(), PIN)


# operating points and sessions

def operating_points(fet, folder, state):
    return gate_network.operating_points(SPEC, A21OI, PIN, state, TT, fet, folder, PULL, QUANTITIES)


def session(edge, state, fet, thresholds, folder):
    nparam, pparam = nominal()
    points = [Point(slew, load, nparam, pparam, hold=False) for slew, load in POINTS]
    plan = SessionPlan(A21OI, PIN, edge, state, TT, SPEC.path(A21OI.netlist), fet, points, thresholds)
    return measure.run_plan(plan, folder, allowed=devices.KIT_WARNINGS)


@pytest.fixture(scope="module")
def fet(tmp_path_factory):
    return models.write_fet_part(SPEC, TT.process, tmp_path_factory.mktemp("models"))


@pytest.fixture(scope="module")
def states(fet, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return {label(state): operating_points(fet, folder / label(state), state) for state in STATES}


@pytest.fixture(scope="module")
def measured(fet, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("a21oi")
    return {(label(state), edge): session(edge, state, fet, header["thresholds"], folder / f"{label(state)}_{edge}")
            for state in STATES for edge in ("rise", "fall")}


# topology

def test_b1_states_are_the_sensitizing_ones():
    assert [dict(state) for state in build.sensitizing_states(A21OI, PIN)] == STATES


def test_b1_drives_one_nfet_to_ground_and_one_pfet_under_pull():
    assert driven_devices() == {
        "n": {"name": "XMNB1", "model": "sky130_fd_pr__nfet_01v8", "d": "Y", "s": "VGND", "b": "VNB"},
        "p": {"name": "XMPB1", "model": "sky130_fd_pr__pfet_01v8", "d": "Y", "s": PULL, "b": "VPB"},
    }


def test_hand_network_sums():
    # B1-Y capacitors see twice the swing while Y moves against B1, the rest once
    capacitors = {"cgd_n": (PIN, "Y", 1.0), "cgs_n": (PIN, "VGND", 10.0), "cgb_n": (PIN, "VNB", 100.0),
                  "cgd_p": (PIN, "Y", 1000.0), "cgs_p": (PIN, PULL, 1e4), "cgb_p": (PIN, "VPB", 1e5)}
    assert network_ff(capacitors, FREE) == pytest.approx(2 * 1001 + 110110)
    falling = {node: -swing for node, swing in FREE.items()}
    assert network_ff(capacitors, falling) == pytest.approx(2 * 1001 + 110110)
    # pull following Y would take the pfet source term to twice as well
    assert network_ff(capacitors, dict(FREE, pull=-1)) == pytest.approx(2 * 1001 + 2e4 + 100110)


# the operating points

@pytest.mark.spice
@pytest.mark.parametrize("state", STATES, ids=label)
def test_operating_points_sit_on_the_rails(states, state):
    vdd = TT.vdd
    before, after = states[label(state)]
    for record in (before, after):
        assert record["temp"] == pytest.approx(TT.temp, abs=1e-3)
        assert record["v_stack"] == pytest.approx(vdd, abs=PULL_TOLERANCE)
    assert (before["v_pin"], after["v_pin"]) == (pytest.approx(0.0, abs=1e-9), pytest.approx(vdd, abs=1e-9))
    assert before["v_out"] == pytest.approx(vdd, abs=1e-3)
    assert after["v_out"] == pytest.approx(0.0, abs=1e-3)


# the cell against the hand values

@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
@pytest.mark.parametrize("state", STATES, ids=label)
def test_full_charge_against_the_hand_network(measured, states, state, edge, output_edge):
    result = measured[(label(state), edge)]
    assert result["output_edge"] == output_edge
    assert len(result["points"]) == len(POINTS)
    hand = network_ff(averaged_network(states[label(state)]), FREE)
    for record in result["points"]:
        value = record["c_full"]
        assert within(value, hand, NETWORK_TOLERANCE), (value, hand)
        assert not within(value / 2, hand, NETWORK_TOLERANCE)
        assert not within(2 * value, hand, NETWORK_TOLERANCE)
    assert not within(hand / 2, hand, NETWORK_TOLERANCE)
    assert not within(2 * hand, hand, NETWORK_TOLERANCE)
