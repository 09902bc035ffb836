import statistics
from pathlib import Path

import pytest

from zapincap import spec
from zapincap.sim import cells, devices, measure, models
from zapincap.sim.deck import Point, SessionPlan

import gate_network

CASES = Path(__file__).parent / "cases"
HAND_CELLS = CASES / "hand_cells.spice"
SPEC = spec.load()
TT = SPEC.corner("tt")
NAND2 = SPEC.cell("zc_nand2_1")
HAND = spec.Cell(name="zc_hand_nand2_stack", library="own", netlist=str(HAND_CELLS), inputs=["A", "B"], output="Y",
                 function="!(A&B)", index_cell="sky130_fd_sc_hd__nand2_1", nfet=NAND2.nfet, pfet=NAND2.pfet)
SIDE = {"B": 1}
STACK = "stack"
POINTS = [(0.6, 0.02), (0.01, 0.001)]
QUANTITIES = ("qg", "cgd", "cgs", "cgb", "cgdo", "cgso", "cgbo")

# node swings per volt of a rising input, with the output free and held
FREE = {"A": 1, "Y": -1, STACK: 0, "VGND": 0, "VNB": 0, "VPB": 0, "VPWR": 0}
HELD = dict(FREE, Y=0)

# the gate capacitances of each device change severalfold between off and on, so their average over the two
# states places the charge to some tens of percent, and 30 percent still turns away half and double
NETWORK_TOLERANCE = 0.30
TERMINAL_TOLERANCE = 0.01


def nominal():
    return gate_network.nominal(SPEC, NAND2, TT)


def driven_devices():
    """Devices of zc_nand2_1 whose gate is A."""
    return gate_network.driven_devices(SPEC, NAND2, "A")


def hand_capacitors():
    """Capacitors of zc_hand_nand2_stack as name: (node, node, fF)."""
    found = {}
    for line in cells.read_subckt(HAND_CELLS, HAND.name)[1:-1]:
        words = line.split()
        if words[0][0].lower() == "c":
            found[words[0].lower()] = (words[1], words[2], cells.spice_number(words[3]) * 1e15)
    return found


def network_ff(capacitors, swings):
    return gate_network.network_ff(capacitors, swings, "A")


def averaged_network(records):
    return gate_network.averaged_network(records, driven_devices(), "A")


def terminal_charge_ff(records, vdd):
    """Input charge per volt of the swing from the two operating points, in fF.

    qg is the intrinsic gate charge without the overlap charges, so the overlap capacitances, averaged over
    the two states, add their charge across the change of each gate-terminal voltage.
    """
    before, after = records

    def levels(record):
        return {"A": record["v_pin"], "Y": record["v_out"], STACK: record["v_stack"], "VGND": 0.0, "VNB": 0.0,
                "VPB": vdd, "VPWR": vdd}

    charge = 0.0
    for key, device in driven_devices().items():
        # ngspice reports a pfet's charges with the sign of an nfet's
        sign = 1 if key == "n" else -1
        charge += sign * (after[f"qg_{key}"] - before[f"qg_{key}"])
        for terminal in "dsb":
            overlap = statistics.fmean(record[f"cg{terminal}o_{key}"] for record in records)
            node = device[terminal]
            change = (after["v_pin"] - levels(after)[node]) - (before["v_pin"] - levels(before)[node])
            charge += overlap * change
    return charge / (after["v_pin"] - before["v_pin"]) * 1e15


def within(value, hand, tolerance):
    return abs(value / hand - 1) <= tolerance


# operating points and sessions

def operating_points(fet, folder):
    return gate_network.operating_points(SPEC, NAND2, "A", SIDE, TT, fet, folder, STACK, QUANTITIES)


def session(cell, netlist, edge, hold, fet, thresholds, folder):
    nparam, pparam = nominal()
    points = [Point(slew, load, nparam, pparam, hold=hold) for slew, load in POINTS]
    plan = SessionPlan(cell, "A", edge, SIDE, TT, netlist, fet, points, thresholds)
    return measure.run_plan(plan, folder, allowed=devices.KIT_WARNINGS)


@pytest.fixture(scope="module")
def fet(tmp_path_factory):
    return models.write_fet_part(SPEC, TT.process, tmp_path_factory.mktemp("models"))


@pytest.fixture(scope="module")
def states(fet, tmp_path_factory):
    return operating_points(fet, tmp_path_factory.mktemp("op"))


@pytest.fixture(scope="module")
def measured(fet, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nand2")
    return {edge: session(NAND2, SPEC.path(NAND2.netlist), edge, False, fet, header["thresholds"], folder / edge)
            for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def hand_measured(fet, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    return {edge: session(HAND, HAND_CELLS, edge, True, fet, header["thresholds"], folder / edge)
            for edge in ("rise", "fall")}


# topology

def test_a_drives_one_nfet_at_the_output_and_one_pfet():
    assert driven_devices() == {
        "n": {"name": "XMNA", "model": "sky130_fd_pr__nfet_01v8", "d": "Y", "s": STACK, "b": "VNB"},
        "p": {"name": "XMPA", "model": "sky130_fd_pr__pfet_01v8", "d": "Y", "s": "VPWR", "b": "VPB"},
    }


def test_hand_cell_has_the_topology_of_the_cell():
    capacitors = hand_capacitors()
    expected = {f"cg{terminal}_{key}": ("A", device[terminal])
                for key, device in driven_devices().items() for terminal in "dsb"}
    assert {name: nodes[:2] for name, nodes in capacitors.items()} == expected
    lines = [line.split() for line in cells.read_subckt(HAND_CELLS, HAND.name)]
    assert ["vstack", STACK, "VGND", "0"] in lines


def test_hand_network_sums():
    # A-Y capacitors see twice the swing while Y moves against A, and once with Y held
    capacitors = {"cgd_n": ("A", "Y", 1.0), "cgs_n": ("A", STACK, 10.0), "cgb_n": ("A", "VNB", 100.0),
                  "cgd_p": ("A", "Y", 1000.0), "cgs_p": ("A", "VPWR", 1e4), "cgb_p": ("A", "VPB", 1e5)}
    assert network_ff(capacitors, FREE) == pytest.approx(2 * 1001 + 110110)
    assert network_ff(capacitors, HELD) == pytest.approx(1001 + 110110)
    falling = {node: -swing for node, swing in FREE.items()}
    assert network_ff(capacitors, falling) == pytest.approx(2 * 1001 + 110110)


# the operating points

@pytest.mark.spice
def test_operating_points_sit_on_the_rails(states):
    vdd = TT.vdd
    before, after = states
    for record in states:
        assert record["temp"] == pytest.approx(TT.temp, abs=1e-3)
        assert abs(record["v_stack"]) < 1e-3
    assert (before["v_pin"], after["v_pin"]) == (pytest.approx(0.0, abs=1e-9), pytest.approx(vdd, abs=1e-9))
    assert before["v_out"] == pytest.approx(vdd, abs=1e-3)
    assert after["v_out"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.spice
def test_hand_cell_carries_the_averaged_capacitances(states):
    network = averaged_network(states)
    capacitors = hand_capacitors()
    assert set(capacitors) == set(network)
    for name, (first, second, value) in network.items():
        assert capacitors[name] == (first, second, pytest.approx(value, rel=1e-3)), name


# the hand cell through the session

@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_session_measures_the_hand_network(hand_measured, edge, output_edge):
    result = hand_measured[edge]
    assert result["output_edge"] == output_edge
    capacitors = hand_capacitors()
    for record in result["points"]:
        assert record["c_full"] == pytest.approx(network_ff(capacitors, FREE), rel=0.01)
        assert record["c_full_hold"] == pytest.approx(network_ff(capacitors, HELD), rel=0.01)


# the cell against the hand values

@pytest.mark.spice
@pytest.mark.parametrize("edge, output_edge", [("rise", "fall"), ("fall", "rise")])
def test_full_charge_against_the_hand_network(measured, states, edge, output_edge):
    result = measured[edge]
    assert result["output_edge"] == output_edge
    hand = network_ff(averaged_network(states), FREE)
    for record in result["points"]:
        value = record["c_full"]
        assert within(value, hand, NETWORK_TOLERANCE), (value, hand)
        assert not within(value / 2, hand, NETWORK_TOLERANCE)
        assert not within(2 * value, hand, NETWORK_TOLERANCE)
    assert not within(hand / 2, hand, NETWORK_TOLERANCE)
    assert not within(2 * hand, hand, NETWORK_TOLERANCE)


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_full_charge_against_the_terminal_charges(measured, states, edge):
    hand = terminal_charge_ff(states, TT.vdd)
    for record in measured[edge]["points"]:
        assert within(record["c_full"], hand, TERMINAL_TOLERANCE), (record["c_full"], hand)
