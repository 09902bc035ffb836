import dataclasses

import pytest

from zapincap.checks import chain, gates

OWN = "zc_inv_1"
KIT = "sky130_fd_sc_hd__inv_2"
LEFT_OUT = ("own_cells:liberty:zc_inv_1/tt/present", "misses its unseen-point bound at 6.10 %")


def arc(cell, edge, corner="tt"):
    return {"arc": {"cell": cell, "pin": "A", "edge": edge, "state": {}, "corner": corner}}


RESULTS = [arc(OWN, "rise"), arc(OWN, "fall"), arc(KIT, "rise"), arc(KIT, "fall")]


def row(gate, item, passed=True, cell=None):
    return {"gate": gate, "item": item, "passed": passed, "worst_pct": 1.0, "cell": cell, "corner": "tt",
            "value": ""}


def complete_rows():
    rows = []
    for result in RESULTS:
        item = gates.arc_item(result["arc"])
        rows.append(row("unseen", item, cell=result["arc"]["cell"]))
        rows += [row("playback", f"{item}/{name}", cell=result["arc"]["cell"])
                 for name in ("capacitance", "range_low", "range_high")]
    rows += [row("kit_median", "tt")]
    rows += [row("chain", f"tt/{name}/{side}") for name in chain.CHAINS for side in ("max", "min")]
    rows += [row(gate, f"tt/{which}") for gate in ("yosys_link", "mapping") for which in ("own", "kit")]
    return rows


def missing(spec, rows, stored=True, pending=()):
    checked = dataclasses.replace(spec, pending=list(pending))
    return gates.missing_rows(checked, [OWN, KIT], ["tt"], RESULTS, rows, stored)


def test_complete_rows_miss_nothing(spec):
    assert missing(spec, complete_rows()) == []


def test_empty_stored_rows_fail(spec):
    rows = missing(spec, complete_rows(), stored=False)
    assert [(r["item"], r["value"]) for r in rows] == [("build/reports/gates.json", "no stored gate row")]


@pytest.mark.parametrize("gate, item", [
    ("unseen", "zc_inv_1/tt/A/fall"),
    ("playback", "sky130_fd_sc_hd__inv_2/tt/A/rise/range_high"),
    ("kit_median", "tt"),
    ("chain", "tt/inverters/min"),
    ("chain", "tt/gates/max"),
    ("yosys_link", "tt/kit"),
    ("mapping", "tt/own"),
])
def test_each_missing_row_fails_and_no_pending_row_excuses_it(spec, gate, item):
    rows = [r for r in complete_rows() if (r["gate"], r["item"]) != (gate, item)]
    found = missing(spec, rows, pending=[LEFT_OUT])
    if gate == "playback" and item.startswith(OWN):
        assert found == []
        return
    assert [(r["gate"], r["item"], r["passed"], r["cell"]) for r in found] == [("complete", item, False, None)]
    unlisted, _ = gates.judge(dataclasses.replace(spec, pending=[LEFT_OUT]), rows + found)
    assert found[0] in unlisted


def test_left_out_cell_needs_its_unseen_rows_but_no_playback(spec):
    rows = [r for r in complete_rows() if not (r["gate"] == "playback" and r["item"].startswith(OWN))]
    assert missing(spec, rows, pending=[LEFT_OUT]) == []
    assert len(missing(spec, rows)) == 6
    rows = [r for r in rows if r["item"] != "zc_inv_1/tt/A/rise"]
    assert [r["item"] for r in missing(spec, rows, pending=[LEFT_OUT])] == ["zc_inv_1/tt/A/rise"]


def test_a_cell_without_arc_results_fails_even_when_left_out(spec):
    checked = dataclasses.replace(spec, pending=[LEFT_OUT])
    rows = [r for r in complete_rows() if not r["item"].startswith(OWN)]
    found = gates.missing_rows(checked, [OWN, KIT], ["tt"], RESULTS[2:], rows, True)
    assert [(r["item"], r["value"], r["cell"]) for r in found] == [("zc_inv_1/tt", "no arc result row", None)]


def test_a_failed_chain_row_stands_for_both_its_paths_only(spec):
    others = [r for r in complete_rows() if not r["item"].startswith("tt/gates/")]
    assert missing(spec, others + [row("chain", "tt/gates", passed=False)]) == []
    found = missing(spec, [r for r in others if r["gate"] != "chain"] + [row("chain", "tt/gates", passed=False)])
    assert [r["item"] for r in found] == ["tt/inverters/max", "tt/inverters/min"]


def test_chain_rows_carry_their_own_comparison_just_past_the_bound():
    spice = {"rise": 0.2, "fall": 0.15}
    inside = {"max_ns": 0.2 * 1.0999, "max_edge": "rise", "min_ns": 0.15 * 0.9001, "min_edge": "fall"}
    past = {"max_ns": 0.2 * 1.1001, "max_edge": "rise", "min_ns": 0.15 * 0.8999, "min_edge": "fall"}
    assert [r["passed"] for r in chain.compare("inverters", inside, spice, 10.0)] == [True, True]
    assert [r["passed"] for r in chain.compare("inverters", past, spice, 10.0)] == [False, False]
