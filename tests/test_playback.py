import dataclasses
import shutil

import pytest

from zapincap import build, library
from zapincap import spec as specmod
from zapincap.checks import gates
from zapincap.logic import evaluate
from zapincap.spec import left_out
from zapincap.views import liberty

SLEWS = [0.01, 0.05, 0.2, 0.8]
LOADS = [0.0005, 0.003, 0.02, 0.1]
INV_2 = "sky130_fd_sc_hd__inv_2"
A21OI = specmod.Cell(name="zc_case_a21oi", library="own", netlist="tests/cases/library_cells.spice",
                     inputs=["A1", "A2", "B"], output="Y", function="!((A1&A2)|B)",
                     index_cell="sky130_fd_sc_hd__inv_1", nfet="sky130_fd_pr__nfet_01v8",
                     pfet="sky130_fd_pr__pfet_01v8")

# written mean, range low and range high in fF, per pin and input edge
FIGURES = {
    ("zc_inv_1", "A", "rise"): (2.40, 2.21, 2.62),
    ("zc_inv_1", "A", "fall"): (1.98, 1.82, 2.11),
    ("zc_case_a21oi", "A1", "rise"): (2.12, 1.97, 2.30),
    ("zc_case_a21oi", "A1", "fall"): (2.05, 1.90, 2.21),
    ("zc_case_a21oi", "A2", "rise"): (2.17, 2.01, 2.33),
    ("zc_case_a21oi", "A2", "fall"): (2.09, 1.93, 2.26),
    ("zc_case_a21oi", "B", "rise"): (2.31, 2.10, 2.60),
    ("zc_case_a21oi", "B", "fall"): (2.29, 1.95, 2.40),
    (INV_2, "A", "rise"): (4.42, 4.08, 4.77),
    (INV_2, "A", "fall"): (4.31, 3.96, 4.69),
}

# measured figures sit this far from the written ones in a clean case
MEASURED_RATIO = 1.01
LOW_RATIO = 0.98
HIGH_RATIO = 1.01
LOW_POINT = (0.8, 0.0005)
HIGH_POINT = (0.01, 0.1)

B_STATES = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


@pytest.fixture
def case_spec(spec):
    cells = {"zc_inv_1": spec.cell("zc_inv_1"), A21OI.name: A21OI, INV_2: spec.cell(INV_2)}
    return dataclasses.replace(spec, cells=cells, pending=[])


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def table(seed):
    return {"index_1": list(SLEWS), "index_2": list(LOADS),
            "values": [[round(seed + 0.01 * i + 0.001 * j, 6) for j in range(len(LOADS))]
                       for i in range(len(SLEWS))]}


def direct_run(point, c_equivalent):
    slew, load = point
    return {"slew": slew, "load": load, "delay": 0.05, "c_equivalent": c_equivalent, "runs": 3}


def arc_result(cell, pin, edge, state, figures, seed, measured=None, direct=None, points=(LOW_POINT, HIGH_POINT)):
    capacitance, low, high = figures
    state = dict(state)
    high_output = evaluate(cell.function, dict(state, **{pin: 1}))
    low_direct, high_direct = direct or (low * LOW_RATIO, high * HIGH_RATIO)
    return {"arc": {"cell": cell.name, "pin": pin, "edge": edge, "state": state, "corner": "tt"},
            "output_edge": edge if high_output else ("fall" if edge == "rise" else "rise"),
            "delay": table(seed), "transition": table(seed + 0.5),
            "figures": {"capacitance": capacitance, "range": [low, high],
                        "range_points": [list(points[0]), list(points[1])]},
            "measured_index_mean": capacitance * MEASURED_RATIO if measured is None else measured,
            "range_direct": [direct_run(points[0], low_direct), direct_run(points[1], high_direct)]}


def case_results(spec, changes=None):
    """One result per pin, side state and edge; changes maps (cell, pin, edge) to new written figures."""
    changes = changes or {}
    results = []
    seed = 1
    for name, cell in spec.cells.items():
        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                figures = changes.get((name, pin, edge), FIGURES[(name, pin, edge)])
                for state in build.sensitizing_states(cell, pin):
                    results.append(arc_result(cell, pin, edge, state, figures, seed))
                    seed += 1
    return results


def write_libraries(spec, header, results, omit=()):
    for which in ("own", "kit"):
        models = []
        for name, cell in spec.cells.items():
            if cell.library == which and name not in omit:
                models.append(library.cell_model(spec, cell, [r for r in results if r["arc"]["cell"] == name]))
        path, library_name = liberty.library_path(spec, "tt", which)
        liberty.write_library(path, library_name, header, models)


def expected_items(spec, cells=None):
    items = set()
    for name, cell in spec.cells.items():
        if cells is None or name in cells:
            for pin in cell.inputs:
                for edge in ("rise", "fall"):
                    items |= {f"{name}/tt/{pin}/{edge}/{end}" for end in ("capacitance", "range_low", "range_high")}
    return items


def verdicts(rows):
    found = {}
    for row in rows:
        assert row["item"] not in found, row["item"]
        found[row["item"]] = row["passed"]
    return found


def by_item(rows, item):
    return next(row for row in rows if row["item"] == item)


def exchanged(text, cell, pin):
    """Rise and fall capacitance and their ranges of one pin, exchanged by name."""
    start = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    end = text.index("}", start)
    swapped = (text[start:end].replace("rise_capacitance", "@").replace("fall_capacitance", "rise_capacitance")
               .replace("@", "fall_capacitance"))
    return text[:start] + swapped + text[end:]


# clean libraries

def test_clean_libraries_pass_every_row(case_spec, header, folder):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    rows = gates.playback_rows(case_spec, "tt", results, set())
    assert set(verdicts(rows)) == expected_items(case_spec)
    assert len(rows) == 30
    assert all(row["passed"] for row in rows), [row for row in rows if not row["passed"]]
    assert {(row["gate"], row["corner"]) for row in rows} == {("playback", "tt")}
    assert {row["cell"] for row in rows} == {"zc_inv_1", "zc_case_a21oi", INV_2}


def test_playback_figures_against_hand_calculation(case_spec, header, folder):
    # zc_inv_1 A rise: 2.40 written against 2.424 measured is -0.990 %,
    # 2.21 against a direct 2.1658 is +2.041 %, 2.62 against a direct 2.6462 is -0.990 %
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    rows = gates.playback_rows(case_spec, "tt", results, set())
    scalar = by_item(rows, "zc_inv_1/tt/A/rise/capacitance")
    low = by_item(rows, "zc_inv_1/tt/A/rise/range_low")
    high = by_item(rows, "zc_inv_1/tt/A/rise/range_high")
    assert scalar["worst_pct"] == pytest.approx(0.990099, abs=1e-5)
    assert low["worst_pct"] == pytest.approx(2.040816, abs=1e-5)
    assert high["worst_pct"] == pytest.approx(0.990099, abs=1e-5)
    assert scalar["value"] == ("written 2.4000 fF against mean measured C_edge over the index grid of "
                               "zc_inv_1/tt/A/rise 2.4240 fF")
    assert low["value"] == "written 2.2100 fF against delay-equivalent load searched at 0.8 ns, 0.5 fF 2.1658 fF"
    assert high["value"] == "written 2.6200 fF against delay-equivalent load searched at 0.01 ns, 100 fF 2.6462 fF"


# faults in a copy of the written file

def test_exchanged_rise_and_fall_fail_on_that_pin_only(case_spec, header, folder, tmp_path, monkeypatch):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    clean = gates.playback_rows(case_spec, "tt", results, set())
    assert all(row["passed"] for row in clean)

    faulty = tmp_path / "faulty"
    shutil.copytree(folder, faulty)
    monkeypatch.setattr(liberty, "BUILD", faulty)
    path, _ = liberty.library_path(case_spec, "tt", "own")
    path.write_text("/* deliberate test bug: rise and fall capacitance of zc_inv_1 pin A exchanged */\n"
                    + exchanged(path.read_text(), "zc_inv_1", "A"))
    read = liberty.read_library(path).pin_capacitance("zc_inv_1", "A")
    assert read["rise_capacitance"] == pytest.approx(1.98, abs=1e-9)
    assert read["fall_capacitance_range"] == pytest.approx([2.21, 2.62], abs=1e-9)

    rows = gates.playback_rows(case_spec, "tt", results, set())
    failed = {row["item"] for row in rows if not row["passed"]}
    assert failed == expected_items(case_spec, cells=["zc_inv_1"])
    assert set(verdicts(rows)) == expected_items(case_spec)
    # rise written 1.98 against 2.424 measured
    assert by_item(rows, "zc_inv_1/tt/A/rise/capacitance")["worst_pct"] == pytest.approx(
        100 * (2.424 - 1.98) / 2.424, abs=1e-6)


def test_garbled_pin_fails_that_pin_only(case_spec, header, folder):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    path, _ = liberty.library_path(case_spec, "tt", "own")
    text = path.read_text()
    start = text.index('pin ("A2")', text.index('cell ("zc_case_a21oi")'))
    end = text.index("}", start)
    assert text.count("rise_capacitance : ", start, end) == 1
    path.write_text(text[:start] + text[start:end].replace("rise_capacitance : 0.", "rise_capacitance : 0.x")
                    + text[end:])
    rows = gates.playback_rows(case_spec, "tt", results, set())
    failed = [row for row in rows if not row["passed"]]
    assert [row["item"] for row in failed] == ["zc_case_a21oi/tt/A2"]
    assert "is not a number" in failed[0]["value"]
    assert failed[0]["cell"] == "zc_case_a21oi"
    assert len(rows) == 30 - 6 + 1


# bound on the scalar

@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("regime, written, side", [("percent", 2.40, "above"), ("percent", 2.40, "below"),
                                                   ("floor", 0.62, "above"), ("floor", 0.62, "below")])
def test_scalar_at_the_bound(case_spec, header, folder, regime, written, side, past):
    bounds = case_spec.bounds["capacitance"]
    assert (bounds["heldout_pct"], bounds["heldout_ff"]) == (5.0, 0.05)
    # the reference on the bound: 5 % of it above 1 fF, 0.05 fF below
    if regime == "percent":
        reference = written / 1.05 if side == "above" else written / 0.95
        assert 0.05 * reference > 0.05
    else:
        reference = written - 0.05 if side == "above" else written + 0.05
        assert 0.05 * reference < 0.05
    step = 1e-6 if past else -1e-6
    reference += -step if side == "above" else step

    changes = {("zc_inv_1", "A", "rise"): (written, 0.95 * written, 1.05 * written)}
    results = case_results(case_spec, changes)
    write_libraries(case_spec, header, results)
    for result in results:
        if result["arc"]["cell"] == "zc_inv_1" and result["arc"]["edge"] == "rise":
            result["measured_index_mean"] = reference
    rows = gates.playback_rows(case_spec, "tt", results, set())
    failed = [row["item"] for row in rows if not row["passed"]]
    assert failed == (["zc_inv_1/tt/A/rise/capacitance"] if past else [])
    assert len(rows) == 30


# picks over side states

def b_rise(first, second, order):
    """B rise arcs in two side states, the other B rise state left out, in the given order."""
    arcs = [arc_result(A21OI, "B", "rise", B_STATES[0], seed=101, **first),
            arc_result(A21OI, "B", "rise", B_STATES[1], seed=102, **second)]
    return arcs if order == "forward" else arcs[::-1]


def with_b_rise(spec, arcs):
    others = [r for r in case_results(spec)
              if not (r["arc"]["cell"] == A21OI.name and r["arc"]["pin"] == "B" and r["arc"]["edge"] == "rise")]
    return others + arcs


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("larger", [0, 1])
def test_scalar_from_the_largest_side_state_both_orders(case_spec, header, folder, larger, order):
    # the smaller state's measured mean is 12 % off the written 2.52 fF, so comparing with it fails
    large = {"figures": (2.52, 2.10, 2.60), "measured": 2.53}
    small = {"figures": (2.31, 2.10, 2.60), "measured": 2.25}
    first, second = (large, small) if larger == 0 else (small, large)
    arcs = b_rise(first, second, order)
    results = with_b_rise(case_spec, arcs)
    write_libraries(case_spec, header, results)
    rows = gates.playback_rows(case_spec, "tt", results, set())
    assert all(row["passed"] for row in rows), [row for row in rows if not row["passed"]]
    when = liberty.when_of(dict(B_STATES[larger]))
    assert by_item(rows, "zc_case_a21oi/tt/B/rise/capacitance")["value"] == (
        f"written 2.5200 fF against mean measured C_edge over the index grid of zc_case_a21oi/tt/B/rise/{when} "
        "2.5300 fF")


@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("sets_low", [0, 1])
def test_range_ends_from_the_state_that_sets_them_both_orders(case_spec, header, folder, sets_low, order):
    # each state's direct run at the end it does not set is 10 % or more off the written end
    low_setter = {"figures": (2.40, 2.05, 2.58), "direct": (2.06, 2.30), "points": ((0.8, 0.0005), (0.2, 0.1))}
    high_setter = {"figures": (2.40, 2.12, 2.71), "direct": (2.34, 2.72), "points": ((0.05, 0.003), (0.01, 0.02))}
    first, second = (low_setter, high_setter) if sets_low == 0 else (high_setter, low_setter)
    arcs = b_rise(first, second, order)
    results = with_b_rise(case_spec, arcs)
    write_libraries(case_spec, header, results)
    rows = gates.playback_rows(case_spec, "tt", results, set())
    assert all(row["passed"] for row in rows), [row for row in rows if not row["passed"]]
    assert by_item(rows, "zc_case_a21oi/tt/B/rise/range_low")["value"] == (
        "written 2.0500 fF against delay-equivalent load searched at 0.8 ns, 0.5 fF 2.0600 fF")
    assert by_item(rows, "zc_case_a21oi/tt/B/rise/range_high")["value"] == (
        "written 2.7100 fF against delay-equivalent load searched at 0.01 ns, 20 fF 2.7200 fF")


@pytest.mark.parametrize("end", ["range_low", "range_high"])
def test_missed_range_end_fails_that_row_only(case_spec, header, folder, end):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    index = 0 if end == "range_low" else 1
    for result in results:
        if result["arc"]["cell"] == "zc_inv_1" and result["arc"]["edge"] == "fall":
            result["range_direct"][index]["c_equivalent"] = 1.08 * result["figures"]["range"][index]
    rows = gates.playback_rows(case_spec, "tt", results, set())
    assert [row["item"] for row in rows if not row["passed"]] == [f"zc_inv_1/tt/A/fall/{end}"]


# missing and garbled inputs

def test_missing_library_fails_each_of_its_cells(case_spec, header, folder):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    path, _ = liberty.library_path(case_spec, "tt", "own")
    path.unlink()
    rows = gates.playback_rows(case_spec, "tt", results, set())
    failed = [row for row in rows if not row["passed"]]
    assert [row["item"] for row in failed] == ["zc_inv_1/tt", "zc_case_a21oi/tt"]
    assert all("does not exist" in row["value"] for row in failed)
    assert [row["cell"] for row in failed] == ["zc_inv_1", "zc_case_a21oi"]
    assert {row["item"] for row in rows if row["passed"]} == expected_items(case_spec, cells=[INV_2])


def test_unreadable_library_fails_each_of_its_cells(case_spec, header, folder):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    path, _ = liberty.library_path(case_spec, "tt", "kit")
    path.write_text(path.read_text().rstrip().removesuffix("}"))
    rows = gates.playback_rows(case_spec, "tt", results, set())
    failed = [row for row in rows if not row["passed"]]
    assert [row["item"] for row in failed] == [f"{INV_2}/tt"]
    assert "is not closed" in failed[0]["value"]
    assert {row["item"] for row in rows if row["passed"]} == expected_items(case_spec,
                                                                            cells=["zc_inv_1", "zc_case_a21oi"])


def test_cell_missing_from_library_fails(case_spec, header, folder):
    results = case_results(case_spec)
    write_libraries(case_spec, header, results, omit=["zc_case_a21oi"])
    rows = gates.playback_rows(case_spec, "tt", results, set())
    failed = [row for row in rows if not row["passed"]]
    assert [row["item"] for row in failed] == ["zc_case_a21oi/tt"]
    assert failed[0]["value"].endswith("has no cell zc_case_a21oi")
    assert failed[0]["cell"] == "zc_case_a21oi"
    assert len(rows) == 12 + 1


def pending_leaves_out(spec, name):
    pending = [(f"own_cells:liberty:{name}/tt/present", "misses its unseen-point bound at 6.10 %")]
    return dataclasses.replace(spec, pending=pending)


def test_left_out_cell_in_the_file_fails_and_is_not_excused(case_spec, header, folder):
    listed = pending_leaves_out(case_spec, "zc_inv_1")
    leave_out = left_out(listed)
    assert leave_out == {("zc_inv_1", "tt")}
    results = case_results(case_spec)
    write_libraries(case_spec, header, results)
    rows = gates.playback_rows(listed, "tt", results, leave_out)
    failed = [row for row in rows if not row["passed"]]
    assert [row["item"] for row in failed] == ["zc_inv_1/tt"]
    assert "leaves zc_inv_1 out" in failed[0]["value"]
    assert set(verdicts(rows)) == expected_items(case_spec, cells=["zc_case_a21oi", INV_2]) | {"zc_inv_1/tt"}
    unlisted, _ = gates.judge(listed, rows)
    assert unlisted == failed


def test_left_out_cell_absent_from_the_file_gives_no_row(case_spec, header, folder):
    listed = pending_leaves_out(case_spec, "zc_inv_1")
    results = case_results(case_spec)
    write_libraries(case_spec, header, results, omit=["zc_inv_1"])
    rows = gates.playback_rows(listed, "tt", results, left_out(listed))
    assert set(verdicts(rows)) == expected_items(case_spec, cells=["zc_case_a21oi", INV_2])
    assert all(row["passed"] for row in rows)
