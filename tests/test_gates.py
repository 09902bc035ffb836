import dataclasses
import re

import pytest

from zapincap import report
from zapincap.checks import gates
from zapincap.sim.measure import miller_share
from zapincap.views import kit

INV_2 = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def shipped(spec):
    path = spec.path(spec.kit["liberty"].format(corner=spec.corner("tt").kit_corner))
    return kit.read_pin_capacitances(path, [(INV_2, "A")])[(INV_2, "A")]


def grid(seed):
    return {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01, 0.1],
            "values": [[seed + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)]}


def result(cell, pin, edge, output_edge, capacitance, state=None):
    point = {"source": "direct", "slew": 0.1, "load": 0.01, "dvn": 0.0, "dvp": 0.0,
             "predicted": capacitance * 1.01, "measured": capacitance, "error_pct": 1.0, "passed": True,
             "usage": 0.2}
    return {"arc": {"cell": cell, "pin": pin, "edge": edge, "state": state or {}, "corner": "tt"},
            "output_edge": output_edge, "delay": grid(1), "transition": grid(2),
            "figures": {"capacitance": capacitance, "range": [0.9 * capacitance, 1.1 * capacitance],
                        "range_points": [[1.0, 0.001], [0.01, 0.1]]},
            "measured_index_mean": capacitance, "unseen_points": [point], "unseen_worst": point}


# kit median gate

@pytest.mark.parametrize("margin, passed", [(-0.01, True), (0.01, False)])
def test_kit_median_gate_at_the_bound(spec, shipped, tmp_path, monkeypatch, margin, passed):
    monkeypatch.setattr(gates, "REPORTS", tmp_path)
    alone = dataclasses.replace(spec, cells={INV_2: spec.cell(INV_2)}, pending=[])
    bound = alone.bounds["capacitance"]["kit_median_pct"]
    assert bound == 25.0
    error = bound + margin
    results = [result(INV_2, "A", "rise", "fall", shipped["rise_capacitance"] * (1 - error / 100)),
               result(INV_2, "A", "fall", "rise", shipped["fall_capacitance"] * (1 + error / 100))]
    rows = gates.accuracy_rows(alone, results, ["tt"])
    median = [row for row in rows if row["gate"] == "kit_median"]
    assert len(median) == 1
    assert median[0]["passed"] is passed
    assert median[0]["worst_pct"] == pytest.approx(error, abs=1e-9)
    text = (tmp_path / "kit_median_tt.txt").read_text()
    assert f"median of absolute errors {error:.2f} %, bound 25.0 %" in text
    assert all(row["passed"] for row in rows if row["gate"] != "kit_median")


# judging against the pending list

def row(cell, corner, passed, gate="unseen"):
    return {"gate": gate, "item": f"{cell}/{corner}/A/rise", "passed": passed, "worst_pct": 1.0,
            "cell": cell, "corner": corner, "value": ""}


def pending_spec(spec, *cells, corner="tt"):
    rows = [(f"own_cells:liberty:{cell}/{corner}/present", "misses its unseen-point bound at 6.10 %")
            for cell in cells]
    rows.append(("zapincap:cell:zc_inv_1 not built yet", "a project row names no liberty presence"))
    return dataclasses.replace(spec, pending=rows)


def test_unlisted_miss_is_returned(spec):
    rows = [row("zc_inv_1", "tt", False), row("zc_inv_lvtn_1", "tt", True)]
    unlisted, stale = gates.judge(pending_spec(spec), rows)
    assert unlisted == [rows[0]]
    assert stale == []


def test_listed_miss_is_not_returned(spec):
    rows = [row("zc_inv_lvtn_1", "tt", False), row("zc_inv_lvtn_1", "tt", True, gate="playback"),
            row("zc_inv_1", "tt", True)]
    unlisted, stale = gates.judge(pending_spec(spec, "zc_inv_lvtn_1"), rows)
    assert unlisted == []
    assert stale == []


def test_listed_cell_at_another_corner_is_returned(spec):
    rows = [row("zc_inv_lvtn_1", "ss", False)]
    unlisted, _ = gates.judge(pending_spec(spec, "zc_inv_lvtn_1"), rows)
    assert unlisted == rows
    rows = [row("zc_inv_lvtn_1", "tt", False)]
    unlisted, _ = gates.judge(pending_spec(spec, "zc_inv_lvtn_1", corner="ss"), rows)
    assert unlisted == rows


def test_listed_cell_without_miss_is_stale(spec):
    rows = [row("zc_inv_lvtn_1", "tt", False), row("zc_inv_lvtp_1", "tt", True),
            row("zc_inv_lvtp_1", "tt", True, gate="playback")]
    unlisted, stale = gates.judge(pending_spec(spec, "zc_inv_lvtn_1", "zc_inv_lvtp_1"), rows)
    assert unlisted == []
    assert stale == [("zc_inv_lvtp_1", "tt")]


def test_corner_miss_without_cell_is_returned(spec):
    rows = [{"gate": "kit_median", "item": "tt", "passed": False, "worst_pct": 26.0, "cell": None,
             "corner": "tt", "value": ""}]
    unlisted, stale = gates.judge(pending_spec(spec, "zc_inv_lvtn_1"), rows)
    assert unlisted == rows
    assert stale == []


def test_left_out_cell_is_stale_on_passing_unseen_rows_alone(spec):
    rows = [row("zc_inv_lvtn_1", "tt", True), row("zc_inv_lvtn_1", "tt", True),
            row("zc_inv_lvtn_1", "tt", False, gate="playback")]
    unlisted, stale = gates.judge(pending_spec(spec, "zc_inv_lvtn_1"), rows)
    assert unlisted == []
    assert stale == [("zc_inv_lvtn_1", "tt")]


def test_left_out_cell_with_a_failing_unseen_row_is_not_stale(spec):
    for ordered in ([True, False], [False, True]):
        rows = [row("zc_inv_lvtn_1", "tt", passed) for passed in ordered]
        rows.append(row("zc_inv_lvtn_1", "tt", True, gate="playback"))
        unlisted, stale = gates.judge(pending_spec(spec, "zc_inv_lvtn_1"), rows)
        assert unlisted == []
        assert stale == []


def mapping(which, passed, corner="tt"):
    return {"gate": "mapping", "item": f"{corner}/{which}", "passed": passed, "worst_pct": 0.0, "cell": None,
            "corner": corner, "value": ""}


def mapping_spec(spec, *libraries):
    rows = [(f"zapincap:mapping:{which}", "ABC refuses a library of two cell classes") for which in libraries]
    return dataclasses.replace(spec, pending=rows)


def test_failed_mapping_is_excused_only_by_its_library_row(spec):
    rows = [mapping("own", True), mapping("kit", False)]
    assert gates.judge(mapping_spec(spec, "kit"), rows) == ([], [])
    assert gates.judge(mapping_spec(spec), rows) == ([rows[1]], [])
    assert gates.judge(mapping_spec(spec, "own"), [mapping("own", False), mapping("kit", False)])[0] == \
        [mapping("kit", False)]


def test_mapping_row_of_a_mapped_library_is_stale(spec):
    unlisted, stale = gates.judge(mapping_spec(spec, "kit"), [mapping("own", True), mapping("kit", True)])
    assert unlisted == []
    assert stale == [("zapincap:mapping:kit", "every corner")]
    for ordered in ([True, False], [False, True]):
        rows = [mapping("kit", passed, corner) for passed, corner in zip(ordered, ("tt", "ss"))]
        assert gates.judge(mapping_spec(spec, "kit"), rows) == ([], [])


def test_mapping_rows_are_needed_for_every_library_built(spec):
    results = [result("zc_inv_1", "A", "rise", "fall", 2.0), result(INV_2, "A", "rise", "fall", 4.0)]
    cells = ["zc_inv_1", INV_2]
    missing = gates.missing_rows(spec, cells, ["tt"], results, [], stored=1)
    items = {(row["item"], row["value"]) for row in missing}
    assert ("tt/own", "no mapping row") in items and ("tt/kit", "no mapping row") in items
    present = [mapping("own", True), mapping("kit", False)]
    missing = gates.missing_rows(spec, cells, ["tt"], results, present, stored=1)
    assert not any(row["value"] == "no mapping row" for row in missing)


# arc and miller reports

def miller_rows(edges, holds):
    slews, loads = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    rows = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            record = {"slew": slew, "load": load, "c_edge": edges[i][j], "c_edge_hold": holds[i][j],
                      "v_out_max": 1.8 + 0.01 * i, "v_out_min": -0.01 * j}
            rows.append(dict(record, share=miller_share(record)))
    return rows


EDGES = [[1.91, 1.93, 1.96], [2.02, 2.14, 2.08], [2.11, 2.12, 2.19]]
HOLDS = [[1.90, 1.88, 1.86], [1.85, 1.83, 1.84], [1.81, 1.80, 1.79]]
HOLDS_NEGATIVE = [[1.93, 1.90, 1.92], [1.95, 2.03, 1.97], [2.05, 2.08, 2.10]]


def summary(worst_pct):
    return {"worst_pct": worst_pct, "median_pct": worst_pct / 2, "passed": worst_pct <= 5.0, "count": 12}


def report_result(cell, pin, edge, state, rows, figures):
    return {"arc": {"cell": cell, "pin": pin, "edge": edge, "state": state, "corner": "tt"},
            "simulated_points": figures[0], "train_points": figures[1], "leave_one_out_worst_pct": figures[2],
            "unseen": {"physics": {"heldout": summary(figures[3]), "threshold": summary(figures[14]),
                                   "grid": summary(figures[4])},
                       "peer": {"heldout": summary(figures[5]), "threshold": summary(figures[15]),
                                "grid": summary(figures[6])}},
            "form_on_grid": dict(summary(figures[7]), parameters={}),
            "figures": {"capacitance": figures[8], "range": [figures[9], figures[10]]},
            "c_ramp": figures[11], "c_full": figures[12],
            "grid": {"misses": [{}] * figures[13]}, "miller": rows}


def reports():
    # the peer column takes the larger of its held-out and grid figures, held-out in one arc, grid in the other
    first = report_result("zc_inv_1", "A", "rise", {}, miller_rows(EDGES, HOLDS),
                          (262, 10, 1.68, 1.27, 1.37, 5.17, 4.02, 1.10, 2.0039, 1.8313, 2.1423, 1.9821, 2.1403,
                           0, 2.21, 1.00))
    second = report_result("zc_case_a21oi", "B", "fall", {"A1": 0, "A2": 1},
                           miller_rows(EDGES, HOLDS_NEGATIVE),
                           (176, 12, 1.66, 0.56, 2.48, 3.03, 3.88, 1.14, 1.9615, 1.8128, 2.1413, 1.9377, 2.1404,
                            2, 0.93, 1.20))
    return [first, second]


def fields(line):
    return re.sub(r"(\d)-", r"\1 ", line[35:]).split()


def test_arcs_table_columns():
    lines = report.arcs_table(reports()).splitlines()
    assert len(lines) == 3
    assert lines[0].split() == ["arc", "corner", "points", "train", "loo", "%", "held", "%", "thr", "%", "grid",
                                "%", "peer", "%", "form", "%", "missed", "C", "fF", "range", "fF", "C_ramp",
                                "C_full"]
    assert lines[1].startswith("zc_inv_1 A rise ")
    assert lines[2].startswith("zc_case_a21oi B fall A10A21 ")
    assert fields(lines[1]) == ["tt", "262", "10", "1.68", "1.27", "2.21", "1.37", "5.17", "1.10", "0",
                                "2.0039", "1.8313", "2.1423", "1.9821", "2.1403"]
    assert fields(lines[2]) == ["tt", "176", "12", "1.66", "0.56", "0.93", "2.48", "3.88", "1.14", "2",
                                "1.9615", "1.8128", "2.1413", "1.9377", "2.1404"]


def test_arcs_table_peer_column_both_orders():
    results = reports()
    forward = report.arcs_table(results).splitlines()
    for result in results:
        peer = result["unseen"]["peer"]
        peer["heldout"], peer["grid"] = peer["grid"], peer["heldout"]
    assert report.arcs_table(results).splitlines() == forward
    for result in results:
        peer = result["unseen"]["peer"]
        peer["threshold"], peer["grid"] = peer["grid"], peer["threshold"]
    assert report.arcs_table(results).splitlines() == forward


def test_miller_part_and_share_at_the_middle_point():
    lines = report.miller_table(reports()).splitlines()
    # middle point of zc_inv_1: 2.14 fF free, 1.83 fF held, 0.31 fF Miller, 0.31 / 2.14 = 14.486 percent
    assert fields(lines[1])[:5] == ["tt", "2.1400", "1.8300", "0.3100", "14.49"]
    # largest share 0.40 / 2.19 = 18.265 percent, least 0.01 / 1.91 = 0.524 percent
    assert fields(lines[1])[5:] == ["18.26", "0.52"]


def test_miller_extremes_in_both_orders():
    results = reports()
    forward = report.miller_table(results).splitlines()
    for result in results:
        result["miller"] = result["miller"][::-1]
    assert report.miller_table(results).splitlines() == forward
    # second arc: middle 0.11 / 2.14, largest 0.11 / 2.08, least -0.02 / 1.91
    assert fields(forward[2]) == ["tt", "2.1400", "2.0300", "0.1100", "5.14", "5.29", "-1.05"]


# results document

def document_result(result, worst_pct, passed, terms):
    worst = {"source": "grid", "slew": 0.01, "load": 0.0005, "error_pct": worst_pct}
    slope = {"slew": 0.01, "load": 0.0005, "free_n": -0.91, "hold_n": -0.27, "form_n": -0.49, "free_p": -0.46,
             "hold_p": -0.64, "form_p": -0.45}
    result = dict(result, terms=terms, unseen_worst=worst, measured_index_mean=2.0, sessions=2, model_loads=2,
                  batches=5, cpu_seconds=12.25, python_cpu_seconds=2.5, slope_cpu_seconds=0.98,
                  slopes=[slope] * 9,
                  learning_curve=[{"points": 8, "underdetermined": True},
                                  {"points": 10, "underdetermined": False, "worst_pct": 6.2, "median_pct": 1.1,
                                   "passed": False}])
    result["unseen"] = {"physics": {"heldout": dict(result["unseen"]["physics"]["heldout"], count=12),
                                    "threshold": dict(result["unseen"]["physics"]["threshold"], count=16),
                                    "grid": dict(result["unseen"]["physics"]["grid"], passed=passed)},
                        "peer": result["unseen"]["peer"]}
    return result


def test_results_document_names_terms_and_every_miss():
    first, second = reports()
    results = [document_result(first, -1.02, True, []),
               document_result(second, 5.4, False, ["ramp_step", "channel_share_floating"])]
    text = report.results_rst(results, [], "a test run")
    assert "Every figure below comes from the run ``a test run``." in text
    assert "     - ramp step, floating share\n" in text
    assert "     - base\n" in text
    assert "The frozen fit misses the unseen-point bound on zc_case_a21oi B fall A10A21 (+5.40 percent" in text
    assert "Every arc's frozen fit meets" not in text
    assert "zc_case_a21oi B fall A10A21 at 10 points (6.20 percent)" in text

    text = report.results_rst(results[:1], [], "a test run")
    assert "Every arc's frozen fit meets the unseen-point bound on all three sets." in text
    # six slope rows an arc, with the free, hold and form slopes of each threshold
    assert text.count("   * - zc_inv_1 A rise\n     - 0.01 ns, 0.5 fF\n     - -0.91\n     - -0.27\n     - -0.49\n"
                      "     - -0.46\n     - -0.64\n     - -0.45\n") == 6
    # 0.98 of 12.25 s in the slope runs and 2.5 s of Python
    assert "     - 12.2\n     - 8.0\n     - 2.5\n     - 0.20\n" in text
    assert ("The 1 arcs took 12.2 CPU seconds of ngspice, 12.2 an arc, and 2.5 CPU seconds of Python, 2.5 an arc."
            in text)


def test_results_document_names_arcs_without_learning_curves():
    first, second = reports()
    with_curve = document_result(first, -1.02, True, [])
    without = dict(document_result(second, 2.0, True, []), learning_curve=None)
    text = report.results_rst([with_curve, without], [], "a test run")
    assert "This run made no learning curves for zc_case_a21oi B fall A10A21, because" in text
    assert "zc_inv_1 A rise at 10 points (6.20 percent)" in text
    text = report.results_rst([without], [], "a test run")
    assert "Held-out error of the physics form against training points" not in text


def test_results_document_carries_the_kit_median_and_its_histogram():
    first, _ = reports()
    entries = [{"cell": INV_2, "pin": "A", "edge": "rise", "written_ff": 4.06, "kit_ff": 4.64, "error_pct": -12.47},
               {"cell": INV_2, "pin": "A", "edge": "fall", "written_ff": 3.81, "kit_ff": 4.28, "error_pct": -10.94},
               {"cell": "sky130_fd_sc_hd__nand2_1", "pin": "B", "edge": "rise", "written_ff": 2.05,
                "kit_ff": 2.43, "error_pct": -15.73}]
    median = {"corner": "tt", "median_pct": 12.47, "entries": entries}
    text = report.results_rst([document_result(first, -1.02, True, [])], [], "a test run", [median])
    assert "The median of the absolute errors is 12.47 percent." in text
    assert "   * - sky130_fd_sc_hd__nand2_1\n     - B\n     - rise\n     - 2.0500\n     - 2.4300\n     - -15.73\n" in text
    assert "    -20.0 to  -15.0 %  # 1\n" in text
    assert "    -15.0 to  -10.0 %  ## 2\n" in text


def test_cost_by_cell_kind_adds_up_each_function(spec):
    def costed(cell, edge, sessions, ngspice, python):
        return {"arc": {"cell": cell, "pin": "A", "edge": edge, "state": {}, "corner": "tt"},
                "sessions": sessions, "cpu_seconds": ngspice, "python_cpu_seconds": python}
    results = [costed("zc_inv_1", "rise", 3, 10.0, 1.0), costed("zc_inv_2", "fall", 3, 20.0, 2.5),
               costed("zc_nor2_1", "rise", 3, 12.0, 1.5)]
    lines = report.cost_table(spec, results).splitlines()
    assert lines[1].split() == ["own", "!(A|B)", "1", "3", "12.0", "1.5"]
    assert lines[2].split() == ["own", "!A", "2", "6", "30.0", "3.5"]
    assert len(lines) == 3
