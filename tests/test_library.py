import dataclasses
import itertools
import re

import pytest

from zapincap import build, library, report
from zapincap import spec as specmod
from zapincap.build import BuildError
from zapincap.checks import gates
from zapincap.logic import evaluate
from zapincap.sim.cells import NetlistError
from zapincap.views import kit

NETLIST = "tests/cases/library_cells.spice"
SLEWS = [0.01, 0.05, 0.2, 0.8]
LOADS = [0.0005, 0.003, 0.02, 0.1]
INV_2 = "sky130_fd_sc_hd__inv_2"
NAND2 = "sky130_fd_sc_hd__nand2_1"


def case_cell(name, inputs, output, function, which="own"):
    return specmod.Cell(name=name, library=which, netlist=NETLIST if which == "own" else "kit", inputs=inputs,
                        output=output, function=function, index_cell="sky130_fd_sc_hd__inv_1",
                        nfet="sky130_fd_pr__nfet_01v8", pfet="sky130_fd_pr__pfet_01v8")


A21OI = case_cell("zc_case_a21oi", ["A1", "A2", "B"], "Y", "!((A1&A2)|B)")
BUF = case_cell("zc_case_buf", ["A"], "X", "A")


@pytest.fixture(scope="module")
def kit_spec(spec):
    nand = case_cell(NAND2, ["A", "B"], "Y", "!(A&B)", which="kit")
    return dataclasses.replace(spec, cells={INV_2: spec.cell(INV_2), NAND2: nand}, pending=[])


@pytest.fixture(scope="module")
def shipped(spec):
    path = spec.path(spec.kit["liberty"].format(corner=spec.corner("tt").kit_corner))
    return kit.read_pin_capacitances(path, [(INV_2, "A"), (NAND2, "A"), (NAND2, "B")])


def table(seed):
    # entries differ within a table and from every table of another whole seed
    return {"index_1": list(SLEWS), "index_2": list(LOADS),
            "values": [[round(seed + 0.01 * i + 0.001 * j, 6) for j in range(len(LOADS))]
                       for i in range(len(SLEWS))]}


def unseen_point(error_pct, slew, measured=2.0, source="direct"):
    predicted = measured * (1 + error_pct / 100)
    usage = abs(predicted - measured) / max(0.05 * measured, 0.05)
    return {"source": source, "slew": slew, "load": 0.004, "dvn": 0.05, "dvp": -0.03, "predicted": predicted,
            "measured": measured, "error_pct": error_pct, "passed": usage <= 1, "usage": usage}


def direct_run(slew, load, c_equivalent):
    return {"slew": slew, "load": load, "delay": 0.05, "c_equivalent": c_equivalent, "runs": 3}


def output_edge(cell, pin, edge, state):
    high = evaluate(cell.function, dict(state, **{pin: 1}))
    return edge if high else ("fall" if edge == "rise" else "rise")


def result(cell, pin, edge, state=(), capacitance=2.0, low=1.8, high=2.2, seed=1, edge_out=None, points=None):
    state = dict(state)
    return {"arc": {"cell": cell.name, "pin": pin, "edge": edge, "state": state, "corner": "tt"},
            "output_edge": edge_out or output_edge(cell, pin, edge, state),
            "delay": table(seed), "transition": table(seed + 0.5),
            "figures": {"capacitance": capacitance, "range": [low, high],
                        "range_points": [[SLEWS[-1], LOADS[0]], [SLEWS[0], LOADS[-1]]]},
            "measured_index_mean": 1.001 * capacitance,
            "range_direct": [direct_run(SLEWS[-1], LOADS[0], 1.001 * low),
                             direct_run(SLEWS[0], LOADS[-1], 1.001 * high)],
            "unseen_points": points or [unseen_point(1.0, 0.1)]}


def all_results(cell, chosen=None):
    """One result per pin, side state and edge; chosen maps (pin, edge, state) to keyword arguments."""
    chosen = chosen or {}
    results = []
    seed = 1
    for pin in cell.inputs:
        for state in build.sensitizing_states(cell, pin):
            for edge in ("rise", "fall"):
                results.append(result(cell, pin, edge, state, seed=seed, **chosen.get((pin, edge, state), {})))
                seed += 1
    return results


def timing_of(model, pin):
    return [arc for arc in model["outputs"][0]["timing"] if arc["related_pin"] == pin]


# capacitance and range over side states

B_STATES = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
B_FIGURES = {
    ("B", "rise", B_STATES[0]): {"capacitance": 2.31, "low": 2.10, "high": 2.60},
    ("B", "rise", B_STATES[1]): {"capacitance": 2.52, "low": 2.05, "high": 2.58},
    ("B", "rise", B_STATES[2]): {"capacitance": 2.44, "low": 2.20, "high": 2.71},
    ("B", "fall", B_STATES[0]): {"capacitance": 2.29, "low": 1.95, "high": 2.40},
    ("B", "fall", B_STATES[1]): {"capacitance": 2.18, "low": 2.01, "high": 2.47},
    ("B", "fall", B_STATES[2]): {"capacitance": 2.36, "low": 1.99, "high": 2.39},
}


def test_b_states_are_the_sensitizing_ones():
    assert build.sensitizing_states(A21OI, "B") == B_STATES


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_largest_state_and_widest_range_in_every_order(spec, order):
    results = all_results(A21OI, B_FIGURES)
    b_results = [r for r in results if r["arc"]["pin"] == "B"]
    others = [r for r in results if r["arc"]["pin"] != "B"]
    ordered = [r for index in order for r in b_results if r["arc"]["state"] == dict(B_STATES[index])]
    model = library.cell_model(spec, A21OI, ordered + others)
    pin = next(p for p in model["pins"] if p["name"] == "B")
    assert pin["rise_capacitance"] == 2.52
    assert pin["fall_capacitance"] == 2.36
    assert pin["rise_capacitance_range"] == [2.05, 2.71]
    assert pin["fall_capacitance_range"] == [1.95, 2.47]


def test_two_states_of_unequal_capacitance_both_orders(spec):
    low_state, high_state = B_STATES[0], B_STATES[1]
    chosen = {("B", "rise", low_state): {"capacitance": 2.10, "low": 1.90, "high": 2.30},
              ("B", "rise", high_state): {"capacitance": 2.40, "low": 2.00, "high": 2.60}}
    kept = [r for r in all_results(A21OI, chosen)
            if r["arc"]["pin"] != "B" or r["arc"]["state"] in (dict(low_state), dict(high_state))]
    for results in (kept, kept[::-1]):
        pin = next(p for p in library.cell_model(spec, A21OI, results)["pins"] if p["name"] == "B")
        assert pin["rise_capacitance"] == 2.40
        assert pin["rise_capacitance_range"] == [1.90, 2.60]


# timing groups

def test_one_group_per_side_state_with_when(spec):
    results = all_results(A21OI)
    model = library.cell_model(spec, A21OI, results)
    groups = timing_of(model, "B")
    assert sorted(arc["when"] for arc in groups) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    for arc in groups:
        state = {part.lstrip("!"): 0 if part.startswith("!") else 1 for part in arc["when"].split("&")}
        rise = next(r for r in results
                    if r["arc"]["pin"] == "B" and r["arc"]["edge"] == "rise" and r["arc"]["state"] == state)
        assert arc["tables"]["cell_fall"] == rise["delay"]
    for pin in ("A1", "A2"):
        groups = timing_of(model, pin)
        assert len(groups) == 1
        assert groups[0]["when"] is None
    assert {arc["timing_sense"] for arc in model["outputs"][0]["timing"]} == {"negative_unate"}


def test_timing_sense_of_inverting_and_following_arcs(spec):
    inverter = library.cell_model(spec, spec.cell("zc_inv_1"), all_results(spec.cell("zc_inv_1")))
    follower = library.cell_model(spec, BUF, all_results(BUF))
    assert [arc["timing_sense"] for arc in inverter["outputs"][0]["timing"]] == ["negative_unate"]
    assert [arc["timing_sense"] for arc in follower["outputs"][0]["timing"]] == ["positive_unate"]
    assert [arc["when"] for arc in follower["outputs"][0]["timing"]] == [None]


def test_input_rise_with_output_fall_fills_cell_fall(spec):
    cell = spec.cell("zc_inv_1")
    rising = result(cell, "A", "rise", seed=1)
    falling = result(cell, "A", "fall", seed=3)
    assert rising["output_edge"] == "fall"
    tables = library.cell_model(spec, cell, [rising, falling])["outputs"][0]["timing"][0]["tables"]
    assert tables["cell_fall"] == table(1)
    assert tables["fall_transition"] == table(1.5)
    assert tables["cell_rise"] == table(3)
    assert tables["rise_transition"] == table(3.5)


def test_follower_rise_fills_cell_rise(spec):
    tables = library.cell_model(spec, BUF, [result(BUF, "A", "rise", seed=1),
                                            result(BUF, "A", "fall", seed=3)])["outputs"][0]["timing"][0]["tables"]
    assert tables["cell_rise"] == table(1)
    assert tables["rise_transition"] == table(1.5)
    assert tables["cell_fall"] == table(3)


def test_pin_without_fall_result_fails(spec):
    cell = spec.cell("zc_inv_1")
    with pytest.raises(BuildError, match="pin A has no fall result"):
        library.cell_model(spec, cell, [result(cell, "A", "rise")])


def test_state_with_two_senses_fails(spec):
    cell = spec.cell("zc_inv_1")
    results = [result(cell, "A", "rise"), result(cell, "A", "fall", edge_out="fall")]
    with pytest.raises(BuildError, match="senses"):
        library.cell_model(spec, cell, results)


# area

def test_own_area_from_device_count(spec):
    assert library.own_area(spec, spec.cell("zc_inv_1")) == pytest.approx(3 * 0.46 * 2.72, abs=1e-9)
    assert library.own_area(spec, spec.cell("zc_inv_1")) == pytest.approx(3.7536, abs=1e-9)
    assert library.own_area(spec, A21OI) == pytest.approx(7 * 0.46 * 2.72, abs=1e-9)


def test_own_area_missing_netlist_fails(spec):
    cell = dataclasses.replace(A21OI, netlist="tests/cases/absent_cells.spice")
    with pytest.raises(NetlistError, match="missing"):
        library.own_area(spec, cell)


def test_kit_area_from_lef(spec):
    assert library.kit_area(spec, spec.cell(INV_2)) == pytest.approx(1.38 * 2.72, abs=1e-9)


def test_kit_area_cell_missing_from_lef(spec):
    cell = case_cell("sky130_fd_sc_hd__inv_99", ["A"], "Y", "!A", which="kit")
    with pytest.raises(BuildError, match="no SIZE for sky130_fd_sc_hd__inv_99"):
        library.kit_area(spec, cell)


def test_kit_area_missing_lef(spec, tmp_path):
    moved = dataclasses.replace(spec, kit=dict(spec.kit, spice=str(tmp_path / "spice" / "case.spice")))
    with pytest.raises(BuildError, match="LEF .* is missing"):
        library.kit_area(moved, spec.cell(INV_2))


def test_kit_area_macro_without_size(spec, tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "case.lef").write_text(
        f"MACRO {INV_2}\n  CLASS CORE ;\nEND {INV_2}\nMACRO other\n  SIZE 1.0 BY 2.0 ;\nEND other\n")
    moved = dataclasses.replace(spec, kit=dict(spec.kit, spice=str(tmp_path / "spice" / "case.spice")))
    with pytest.raises(BuildError, match="no SIZE"):
        library.kit_area(moved, spec.cell(INV_2))


# kit median

def kit_results(spec, shipped, errors):
    """Kit cell results whose written capacitance misses the shipped value by the given percent."""
    results = []
    for (cell_name, pin, edge), error in errors.items():
        cell = spec.cell(cell_name)
        value = shipped[(cell_name, pin)][f"{edge}_capacitance"] * (1 + error / 100)
        state = build.sensitizing_states(cell, pin)[0]
        results.append(result(cell, pin, edge, state, capacitance=value, low=0.9 * value, high=1.1 * value))
    return results


def test_kit_median_of_two_unequal_values_both_orders(kit_spec, shipped):
    spec = dataclasses.replace(kit_spec, cells={INV_2: kit_spec.cell(INV_2)})
    for rise, fall in ((-10.0, 30.0), (30.0, -10.0)):
        results = kit_results(spec, shipped, {(INV_2, "A", "rise"): rise, (INV_2, "A", "fall"): fall})
        for ordered in (results, results[::-1]):
            median = gates.kit_median(spec, ordered, "tt", [INV_2])
            assert median["median_pct"] == pytest.approx(20.0, abs=1e-9)
            signed = {e["edge"]: e["error_pct"] for e in median["entries"]}
            assert signed == pytest.approx({"rise": rise, "fall": fall}, abs=1e-9)


def test_kit_median_of_six_values_both_orders(kit_spec, shipped):
    keys = [(INV_2, "A", "rise"), (INV_2, "A", "fall"), (NAND2, "A", "rise"), (NAND2, "A", "fall"),
            (NAND2, "B", "rise"), (NAND2, "B", "fall")]
    errors = [-5.0, 40.0, 12.0, -30.0, 33.0, -8.0]
    for shift in (0, 3):
        assigned = dict(zip(keys, errors[shift:] + errors[:shift]))
        results = kit_results(kit_spec, shipped, assigned)
        for ordered in (results, results[::-1]):
            median = gates.kit_median(kit_spec, ordered, "tt", [INV_2, NAND2])
            assert len(median["entries"]) == 6
            assert median["median_pct"] == pytest.approx((12.0 + 30.0) / 2, abs=1e-9)


def test_kit_median_counts_a_kit_cell_that_pending_leaves_out(kit_spec, shipped):
    # the median no longer looks at pending rows, so a left-out cell keeps its two values
    results = kit_results(kit_spec, shipped, {(INV_2, "A", "rise"): 1.0, (INV_2, "A", "fall"): 1.0})
    left = dataclasses.replace(kit_spec, pending=[(f"kit_cells:liberty:{INV_2}/tt/present",
                                                   "misses its unseen-point bound at 6.10 %")])
    median = gates.kit_median(left, [r for r in results if r["arc"]["cell"] == INV_2], "tt", [INV_2])
    assert [entry["cell"] for entry in median["entries"]] == [INV_2, INV_2]


def test_kit_median_of_a_kit_cell_without_results_or_of_no_kit_cell_fails(kit_spec, shipped):
    results = kit_results(kit_spec, shipped, {(INV_2, "A", "rise"): 1.0, (INV_2, "A", "fall"): 1.0})
    only_inverter = [r for r in results if r["arc"]["cell"] == INV_2]
    with pytest.raises(BuildError, match=f"kit cell {NAND2} of the build has no arc results at tt"):
        gates.kit_median(kit_spec, only_inverter, "tt", [INV_2, NAND2])
    with pytest.raises(BuildError, match="no kit cell was built at tt"):
        gates.kit_median(kit_spec, [], "tt", [])


def test_kit_median_of_cell_absent_from_kit_fails(spec):
    absent = case_cell("sky130_fd_sc_hd__inv_99", ["A"], "Y", "!A", which="kit")
    alone = dataclasses.replace(spec, cells={absent.name: absent}, pending=[])
    results = [result(absent, "A", "rise"), result(absent, "A", "fall")]
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__inv_99"):
        gates.kit_median(alone, results, "tt", [absent.name])


# histogram

def bins(text):
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([+-]\d+\.\d) to\s+([+-]\d+\.\d) %\s+#*\s*(\d+)", line)
        assert match, line
        counts[round(float(match.group(1)))] = int(match.group(3))
    return counts


def test_histogram_counts_each_value_once():
    values = [-12.0, -10.0, -3.0, 0.0, 4.99, 5.0, 17.5]
    counts = bins(gates.histogram(values))
    assert counts == {-15: 1, -10: 1, -5: 1, 0: 2, 5: 1, 10: 0, 15: 1}
    assert bins(gates.histogram(values[::-1])) == counts


def test_histogram_fractional_width_counts_each_value_once():
    text = gates.histogram([3.0, 7.4], width=2.5)
    assert sum(int(line.split()[-1]) for line in text.splitlines()) == 2


def test_histogram_of_nothing_fails():
    with pytest.raises(BuildError, match="no values"):
        gates.histogram([])


# gate rows

def test_gate_rows_pass_and_miss_from_results(spec):
    cell = spec.cell("zc_inv_1")
    clean = result(cell, "A", "rise")
    missed = result(cell, "A", "fall", points=[unseen_point(6.1, 0.2, 2.1), unseen_point(-1.0, 0.4),
                                               unseen_point(2.0, 0.01, source="grid"),
                                               unseen_point(1.0, 0.6, source="grid")])
    rows = gates.gate_rows(spec, [clean, missed])
    verdicts = {(row["gate"], row["item"]): row["passed"] for row in rows}
    assert verdicts == {("unseen", "zc_inv_1/tt/A/rise"): True, ("unseen", "zc_inv_1/tt/A/fall"): False}
    assert len(rows) == 2
    unseen_row = next(row for row in rows if row["item"] == "zc_inv_1/tt/A/fall")
    assert unseen_row["worst_pct"] == pytest.approx(6.1)
    assert (unseen_row["cell"], unseen_row["corner"]) == ("zc_inv_1", "tt")
    assert unseen_row["value"] == ("fit 2.2281 fF against direct 2.1000 fF at 0.2 ns, 4 fF, dVn +0.050 V, "
                                   "dVp -0.030 V, +6.10 %, 4 points (2 direct, 2 grid)")


@pytest.mark.parametrize("larger", [-6.1, 6.1])
def test_worst_unseen_point_is_largest_magnitude_both_orders(spec, larger):
    cell = spec.cell("zc_inv_1")
    smaller = -5.2 if larger > 0 else 5.2
    points = [unseen_point(smaller, 0.3), unseen_point(larger, 0.7)]
    for ordered in (points, points[::-1]):
        row = gates.gate_rows(spec, [result(cell, "A", "rise", points=ordered)])[0]
        predicted = 2.0 * (1 + larger / 100)
        assert row["value"].startswith(f"fit {predicted:.4f} fF against direct 2.0000 fF at 0.7 ns")
        assert row["worst_pct"] == pytest.approx(6.1)


class FixedFit:
    """Answers a set value for each slew, as a frozen fit would for its point."""

    def __init__(self, values):
        self.values = values

    def predict(self, slew, load, dvn, dvp):
        return [self.values[value] for value in slew]


def record(slew, c_edge):
    return {"slew": slew, "load": 0.004, "dvn": 0.02, "dvp": -0.01, "c_edge": c_edge}


def limits_of(spec):
    limits = {key: spec.bounds["capacitance"][key] for key in ("heldout_pct", "heldout_ff")}
    assert limits == {"heldout_pct": 5.0, "heldout_ff": 0.05}
    return limits


@pytest.mark.parametrize("heavier", ["direct", "grid"])
def test_worst_unseen_point_by_usage_both_orders(spec, heavier):
    # +10 % of 0.4 fF is 0.04 fF, 0.8 of its 0.05 fF floor; +4.5 % of 2.0 fF is 0.09 fF, 0.9 of 0.1 fF
    cell = spec.cell("zc_inv_1")
    lighter = "grid" if heavier == "direct" else "direct"
    light = build.unseen_points(FixedFit({0.3: 0.44}), [record(0.3, 0.4)], lighter, limits_of(spec))["points"]
    heavy = build.unseen_points(FixedFit({0.7: 2.09}), [record(0.7, 2.0)], heavier, limits_of(spec))["points"]
    points = light + heavy
    assert [point["usage"] for point in points] == pytest.approx([0.8, 0.9])
    for ordered in (points, points[::-1]):
        row = gates.gate_rows(spec, [result(cell, "A", "rise", points=ordered)])[0]
        assert row["passed"] is True
        assert row["worst_pct"] == pytest.approx(4.5)
        assert row["value"].startswith(f"fit 2.0900 fF against {heavier} 2.0000 fF at 0.7 ns")


@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("measured, allowed", [(2.0, 0.1), (0.5, 0.05)])
def test_unseen_point_at_the_bound(spec, measured, allowed, sign, past):
    # 5 % of 2.0 fF is 0.1 fF; 5 % of 0.5 fF is 0.025 fF, under the 0.05 fF floor
    offset = allowed + (1e-6 if past else -1e-6)
    fit = FixedFit({0.1: measured + sign * offset, 0.4: 2.01})
    points = build.unseen_points(fit, [record(0.1, measured), record(0.4, 2.0)], "grid", limits_of(spec))["points"]
    cell = spec.cell("zc_inv_1")
    for ordered in (points, points[::-1]):
        row = gates.gate_rows(spec, [result(cell, "A", "rise", points=ordered)])[0]
        assert row["passed"] is (not past)
        assert row["worst_pct"] == pytest.approx(100 * offset / measured)
        assert row["value"].startswith(f"fit {measured + sign * offset:.4f} fF against grid {measured:.4f} fF")


def test_worst_of_a_grid_and_a_held_out_point_both_orders(spec):
    # -5.6 % at a grid point of 0.6 fF is 0.0336 fF, 0.672 of its floor; +4.0 % of 2.0 fF is 0.8 of 0.1 fF
    cell = spec.cell("zc_inv_1")
    light = unseen_point(-5.6, 0.01, 0.6, source="grid")
    held = unseen_point(4.0, 0.3)
    for points in ([light, held], [held, light]):
        row = gates.gate_rows(spec, [result(cell, "A", "rise", points=points)])[0]
        assert row["passed"] is True
        assert row["value"].startswith("fit 2.0800 fF against direct 2.0000 fF at 0.3 ns")
        assert row["value"].endswith("+4.00 %, 2 points (1 grid, 1 direct)" if points[0] is light
                                     else "+4.00 %, 2 points (1 direct, 1 grid)")


def report_result(grid_passed):
    part = {"worst_pct": 2.0, "median_pct": 1.0, "passed": True, "count": 12}
    grid = dict(part, worst_pct=5.3, passed=grid_passed, count=49)
    worst = {"source": "grid", "slew": 0.01, "load": 0.0005, "error_pct": -5.3}
    miller = [{"slew": 0.01, "load": 0.0005, "c_edge": 2.0, "c_edge_hold": 1.9, "share": 0.05}]
    return {"arc": {"cell": "zc_inv_1", "pin": "A", "edge": "rise", "state": {}, "corner": "tt"},
            "unseen": {"physics": {"heldout": part, "threshold": dict(part, count=16), "grid": grid},
                       "peer": {"heldout": part, "threshold": dict(part, count=16), "grid": part}},
            "unseen_worst": worst, "simulated_points": 240, "train_points": 10, "terms": [],
            "form_on_grid": {"worst_pct": 1.0}, "learning_curve": None,
            "figures": {"capacitance": 2.0, "range": [1.8, 2.2]}, "measured_index_mean": 2.0, "c_ramp": 1.9,
            "c_full": 2.1, "miller": miller, "sessions": 2, "batches": 3, "cpu_seconds": 10.0,
            "python_cpu_seconds": 1.0, "slope_cpu_seconds": 0.5, "slopes": []}


def test_results_document_names_a_miss_on_the_grid_alone():
    text = report.results_rst([report_result(False)], [], "a test run")
    assert ("The frozen fit misses the unseen-point bound on zc_inv_1 A rise (-5.30 percent at 0.01 ns, 0.5 fF, "
            "grid)") in text
    assert "The frozen fit misses" not in report.results_rst([report_result(True)], [], "a test run")


def test_result_without_unseen_points_fails(spec):
    cell = spec.cell("zc_inv_1")
    empty = result(cell, "A", "rise")
    empty["unseen_points"] = []
    absent = result(cell, "A", "fall")
    del absent["unseen_points"]
    for broken in (empty, absent):
        with pytest.raises(BuildError, match="has no unseen points"):
            gates.gate_rows(spec, [result(cell, "A", "rise"), broken])


def test_gate_row_names_the_side_state(spec):
    rows = gates.gate_rows(spec, [result(A21OI, "B", "rise", B_STATES[1])])
    assert [row["item"] for row in rows] == ["zc_case_a21oi/tt/B/rise/!A1&A2"]
