from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from zapincap import spec
from zapincap.sim import cells, deck, devices, equivalent, models
from zapincap.sim.equivalent import EquivalentError
from zapincap.views import kit

CASES = Path(__file__).parent / "cases"
HAND_CELLS = CASES / "hand_cells.spice"
SPEC = spec.load()
TT = SPEC.corner("tt")
DRIVER = "sky130_fd_sc_hd__inv_1"
C_GATE_PF = 0.002
# a fast and a slow slew of the kit's index
SLEWS = (0.0230506, 0.6507428)


def table(delays):
    return {"slews": [0.1, 0.5], "loads": [0.001, 0.002, 0.004], "rise": delays, "fall": delays}


# inversion of the driver table

def test_equivalent_load_off_the_table_points_and_in_the_last_interval():
    made = table([[0.010, 0.020, 0.040], [0.030, 0.050, 0.090]])
    assert equivalent.equivalent_load(made, "rise", 0.1, 0.015) == pytest.approx(0.0015)
    assert equivalent.equivalent_load(made, "rise", 0.5, 0.080) == pytest.approx(0.0035)
    assert equivalent.equivalent_load(made, "fall", 0.5, 0.090) == pytest.approx(0.004)


@pytest.mark.parametrize("delay", [0.0099999, 0.0400001])
def test_delay_just_outside_the_table_fails(delay):
    with pytest.raises(EquivalentError, match="lies outside the table"):
        equivalent.equivalent_load(table([[0.010, 0.020, 0.040], [0.03, 0.05, 0.09]]), "rise", 0.1, delay)


def test_slew_missing_from_the_table_fails():
    with pytest.raises(EquivalentError, match="no slew 0.2 ns"):
        equivalent.equivalent_load(table([[0.01, 0.02, 0.04], [0.03, 0.05, 0.09]]), "rise", 0.2, 0.02)


@pytest.mark.parametrize("row", [[0.02, 0.02, 0.04], [0.03, 0.02, 0.04]])
def test_delay_that_does_not_grow_with_load_fails(row):
    with pytest.raises(EquivalentError, match="does not grow with load"):
        equivalent.equivalent_load(table([row, [0.03, 0.05, 0.09]]), "rise", 0.1, 0.025)


# search

def test_next_trial_inside_the_closest_bracket():
    runs = [(1.0, 10.0), (2.0, 20.0), (1.5, 14.0), (1.8, 19.0)]
    assert equivalent.next_trial(runs, 16.0) == pytest.approx(1.5 + 2 / 5 * 0.3)


@pytest.mark.parametrize("target, expected", [(5.0, 1.0 * 0.8), (25.0, 2.0 * 1.2)])
def test_next_trial_steps_out_where_the_target_lies_beyond_the_runs(target, expected):
    assert equivalent.next_trial([(2.0, 20.0), (1.0, 10.0)], target) == pytest.approx(expected)


def test_next_trial_refuses_a_delay_that_falls_with_load():
    with pytest.raises(EquivalentError, match="does not grow with load"):
        equivalent.next_trial([(2.0, 10.0), (1.0, 20.0)], 15.0)


def test_driver_with_another_port_fails(tmp_path):
    path = tmp_path / "driver.spice"
    path.write_text(".subckt nokit_inv A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(EquivalentError, match="has a port B"):
        equivalent.driver_ports(path, "nokit_inv")


# hand check: a pin of 2 fF to ground gives its own value back

def hand_cell():
    return spec.Cell(name="zc_hand_cap", library="own", netlist=str(HAND_CELLS), inputs=["A"], output="Y",
                     function="!A", index_cell="sky130_fd_sc_hd__inv_1", nfet="sky130_fd_pr__nfet_01v8",
                     pfet="sky130_fd_pr__pfet_01v8")


def thresholds():
    return kit.read_header(SPEC.path(SPEC.kit["liberty"].format(corner=TT.kit_corner)))["thresholds"]


def hand_loads(folder, edge):
    folder = Path(folder)
    fet = models.write_fet_part(SPEC, TT.process, folder / "build" / "models")
    made = equivalent.driver_table(SPEC, TT, SLEWS, thresholds(), DRIVER, folder / "driver", models=fet)
    plan = deck.SessionPlan(hand_cell(), "A", edge, {}, TT, HAND_CELLS, fet, [], thresholds())
    driver = cells.kit_netlist(SPEC, DRIVER, folder / "netlists")
    with equivalent.PinSession(plan, DRIVER, driver, folder / "pin", devices.KIT_WARNINGS) as session:
        delays = session.delays(list(SLEWS), [0.01, 0.05], True, [2 * C_GATE_PF] * 2)
        inverted = [equivalent.equivalent_load(made, edge, slew, delay) for slew, delay in zip(SLEWS, delays)]
        found = session.search([(slew, delay, load) for slew, delay, load in zip(SLEWS, delays, inverted)])
        session.close()
    return inverted, [entry["c_equivalent_pf"] for entry in found]


@pytest.fixture(scope="module")
def hand_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("equivalent")
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = {edge: pool.submit(hand_loads, folder / edge, edge) for edge in ("rise", "fall")}
        yield {edge: job.result() for edge, job in jobs.items()}


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_pin_gives_its_own_value_back(hand_runs, edge):
    inverted, found = hand_runs[edge]
    for value in inverted + found:
        assert value == pytest.approx(C_GATE_PF, rel=0.01)
