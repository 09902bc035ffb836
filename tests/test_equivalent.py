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


# the range ends of an arc: the slowest slew into every index load

class FakeSession:
    """Driver delays that follow the load order of values, and a search that returns the inverted loads."""

    def __init__(self, values):
        self.values = values
        self.asked = []

    def __call__(self, *args):
        return self

    def delays(self, slews, loads, active, driven):
        self.asked.append((list(slews), list(loads)))
        return list(self.values)

    def search(self, targets):
        return [{"c_equivalent_pf": start * 1.001, "runs": 3} for _, _, start in targets]

    def close(self):
        return type("Closed", (), {"cpu_seconds": 0.5, "wall_seconds": 0.6})()

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False


def arc_runner(monkeypatch, delays):
    from zapincap import build
    session = FakeSession(delays)
    monkeypatch.setattr(build.equivalent, "PinSession", session)
    monkeypatch.setattr(build.equivalent, "equivalent_load", lambda table, edge, slew, delay: delay / 10)
    monkeypatch.setattr(build.cellmod, "kit_netlist", lambda *args: Path("driver.spice"))
    runner = build.ArcRunner.__new__(build.ArcRunner)
    runner.spec, runner.slews, runner.loads = SPEC, [0.01, 0.1, 1.5], [0.0005, 0.002, 0.008, 0.03]
    runner.arc = type("Arc", (), {"edge": "fall"})()
    runner.driver_table, runner.folder, runner.sessions = None, Path("arc"), []
    runner.plan = lambda points: None
    return runner, session


@pytest.mark.parametrize("delays, low, high", [([0.019, 0.018, 0.021, 0.020], 1, 2),
                                               ([0.020, 0.021, 0.018, 0.019], 2, 1)])
def test_range_ends_come_from_the_slowest_slew_in_both_orders(monkeypatch, delays, low, high):
    runner, session = arc_runner(monkeypatch, delays)
    found = runner.equivalent(0.01)
    assert session.asked[0] == ([1.5] * 4, [0.0005, 0.002, 0.008, 0.03])
    assert found["range"] == [pytest.approx(delays[low] * 100), pytest.approx(delays[high] * 100)]
    assert found["range_points"] == [[1.5, runner.loads[low]], [1.5, runner.loads[high]]]
    assert [entry["load"] for entry in found["range_direct"]] == [runner.loads[low], runner.loads[high]]


# hand check: a range end as a linear capacitor in a deck written apart from the project's

def driver_into_capacitor_ns(folder, load_pf, slew_ns, edge):
    """The kit inv_1's 50 percent delay into a linear capacitor, its input a straight ramp of slew over 0.6
    of the swing, the capacitor's edge being edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fet = models.write_fet_part(SPEC, TT.process, folder / "models")
    driver = cells.kit_netlist(SPEC, DRIVER, folder / "netlists")
    ramp = slew_ns / 0.6
    start, end = (1.8, 0.0) if edge == "fall" else (0.0, 1.8)
    start, end = end, start
    into = "rise" if edge == "fall" else "fall"
    text = "\n".join([
        "* inv_1 into a capacitor", f'.include "{fet}"', f'.include "{driver}"', ".temp 25",
        "vp vpwr 0 1.8", "vg vgnd 0 0", f"vi a 0 pwl(0 {start} 0.1n {start} {0.1 + ramp}n {end} 50n {end})",
        f"x1 a vgnd vgnd vpwr vpwr y {DRIVER}", f"c1 y 0 {load_pf}p", ".control",
        f"tran 1p {0.1 + ramp + 3}n 0 2p",
        f"meas tran d trig v(a) val=0.9 {into}=1 targ v(y) val=0.9 {edge}=1",
        'echo "zc: point = 0"', 'echo "zc: delay = $&d"', "quit", ".endc", ".end"]) + "\n"
    from zapincap.sim import ngspice
    return ngspice.run_session(folder, text, ("delay",)).points[0]["delay"] * 1e9


@pytest.mark.spice
def test_range_end_as_a_capacitor_gives_the_driver_its_delay(tmp_path):
    # zc_nand2_1 A rising at the slowest index slew into 0.5 fF, where the kit inv_1 takes about 0.34 ns,
    # so that one percent of its delay is a fraction of a femtofarad; a falling pin's delay from a rising
    # driver input is close to zero at that slew
    cell = SPEC.cell("zc_nand2_1")
    fet = models.write_fet_part(SPEC, TT.process, tmp_path / "build" / "models")
    made = equivalent.driver_table(SPEC, TT, (1.5,), thresholds(), DRIVER, tmp_path / "driver", models=fet)
    plan = deck.SessionPlan(cell, "A", "rise", {"B": 1}, TT, SPEC.path(cell.netlist), fet, [], thresholds())
    driver = cells.kit_netlist(SPEC, DRIVER, tmp_path / "netlists")
    with equivalent.PinSession(plan, DRIVER, driver, tmp_path / "pin", devices.KIT_WARNINGS) as session:
        delay = session.delays([1.5], [0.0005], True, [0.005])[0]
        start = equivalent.equivalent_load(made, "rise", 1.5, delay)
        end = session.search([(1.5, delay, start)])[0]["c_equivalent_pf"]
        session.close()
    assert 0.0018 < end < 0.0023 and delay > 0.3
    assert driver_into_capacitor_ns(tmp_path / "hand", end, 1.5, "rise") == pytest.approx(delay, rel=0.01)


# the kit's inv_1 as the cell under test and as its own driver

def kit_inv_1():
    return spec.Cell(name=DRIVER, library="kit", netlist="kit", inputs=["A"], output="Y", function="!A",
                     index_cell=DRIVER, nfet="sky130_fd_pr__nfet_01v8", pfet="sky130_fd_pr__pfet_01v8_hvt")


@pytest.mark.spice
def test_inv_1_drives_its_own_pin_from_one_definition(tmp_path):
    fet = models.write_fet_part(SPEC, TT.process, tmp_path / "build" / "models")
    cell = kit_inv_1()
    netlist = cells.netlist_for(SPEC, cell, tmp_path / "netlists")
    driver = cells.kit_netlist(SPEC, DRIVER, tmp_path / "netlists")
    plan = deck.SessionPlan(cell, "A", "rise", {}, TT, netlist, fet, [], thresholds())
    with equivalent.PinSession(plan, DRIVER, driver, tmp_path / "pin", devices.KIT_WARNINGS) as session:
        delays = session.delays([0.1224745], [0.002], True, [0.005])
        session.close()
    text = (tmp_path / "pin" / "session.sp").read_text()
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert len(includes) == 2 and sum(DRIVER in line for line in includes) == 1
    defined = sum(cells.subckt_names(tmp_path / "pin" / line.split('"')[1]).count(DRIVER) for line in includes
                  if DRIVER in line)
    assert defined == 1
    assert delays[0] > 0
