import dataclasses

import pytest

from zapincap import cli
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


CHAINS = ("inverters", "gates", "miller", "fanout", "miller_long", "a21oi_slow", "a21oi_fast")


def complete_rows(chains=CHAINS):
    rows = []
    for result in RESULTS:
        item = gates.arc_item(result["arc"])
        rows.append(row("unseen", item, cell=result["arc"]["cell"]))
        rows += [row("playback", f"{item}/{name}", cell=result["arc"]["cell"])
                 for name in ("capacitance", "range_low", "range_high")]
    rows += [row("kit_median", "tt")]
    rows += [row("chain", f"tt/{name}/{edge}/{side}") for name in chains for edge, side in chain.PATHS]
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
    ("chain", "tt/inverters/rise/min"),
    ("chain", "tt/gates/fall/max"),
    ("chain", "tt/miller/fall/min"),
    ("chain", "tt/miller/rise/max"),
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


def test_a_failed_chain_row_stands_for_its_four_paths_only(spec):
    others = [r for r in complete_rows() if not r["item"].startswith("tt/gates/")]
    assert missing(spec, others + [row("chain", "tt/gates", passed=False)]) == []
    found = missing(spec, [r for r in others if r["gate"] != "chain"] + [row("chain", "tt/gates", passed=False)])
    assert [r["item"] for r in found] == [f"tt/{name}/{edge}/{side}"
                                          for name in CHAINS if name != "gates"
                                          for edge, side in chain.PATHS]


def test_every_chain_of_library_toml_is_required(spec):
    assert list(spec.chains) == list(CHAINS)
    found = missing(spec, complete_rows(chains=[name for name in CHAINS if name != "miller"]))
    assert [r["item"] for r in found] == [f"tt/miller/{edge}/{side}" for edge, side in chain.PATHS]
    bare = dataclasses.replace(spec, chains={})
    found = missing(bare, complete_rows(chains=()))
    assert [(r["item"], r["passed"], r["value"]) for r in found] == \
        [("tt/chains", False, "library.toml lists no [[chain]] to time the own cells")]


def path(ns):
    return {"ns": ns, "stages": [0.4 * ns, 0.6 * ns]}


@pytest.mark.parametrize("edge, side", chain.PATHS)
def test_chain_rows_hold_each_path_just_past_and_inside_the_bound(monkeypatch, edge, side):
    spice = {"rise": path(0.2), "fall": path(0.15)}
    for factor, passes in ((1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)):
        timed = {e: {s: path(spice[e]["ns"]) for s in chain.SIDES} for e in chain.EDGES}
        timed[edge][side] = path(spice[edge]["ns"] * factor)
        rows = chain.compare("miller", ["u1 zc_inv_1", "u2 zc_nand2_1"], timed, spice, 10.0)
        for found in rows:
            found.update(loads_left="", no_ranges_ns=found["spice_ns"] * 1.02, no_ranges_pct=2.0)
        monkeypatch.setattr(chain, "run_all", lambda corner, sample, jobs, library=None, names=None, rows=rows: rows)
        found = cli.chain_rows("tt")
        assert [r["item"] for r in found] == [f"tt/miller/{e}/{s}" for e, s in chain.PATHS]
        assert [r["passed"] for r in found] == [passes or (e, s) != (edge, side) for e, s in chain.PATHS]
        assert f"from an input {edge}" in found[chain.PATHS.index((edge, side))]["value"]
        assert all(", +2.00 % without capacitance ranges" in r["value"] for r in found)
        assert all(r["paths"]["no_ranges_pct"] == 2.0 for r in found)


def test_chain_rows_of_a_chain_that_did_not_run(monkeypatch):
    spice = {"rise": path(0.2), "fall": path(0.15)}
    timed = {e: {s: path(spice[e]["ns"]) for s in chain.SIDES} for e in chain.EDGES}
    rows = chain.compare("gates", ["u1 zc_inv_1", "u2 zc_nand2_1"], timed, spice, 10.0)
    for found in rows:
        found.update(loads_left="", no_ranges_ns=found["spice_ns"], no_ranges_pct=0.0)

    def run_all(corner, sample, jobs, library=None, names=None):
        raise chain.ChainError("chain miller: no Liberty file at x", rows, ["miller"])

    monkeypatch.setattr(chain, "run_all", run_all)
    found = cli.chain_rows("tt")
    assert [(r["item"], r["passed"]) for r in found] == \
        [(f"tt/gates/{e}/{s}", True) for e, s in chain.PATHS] + [("tt/miller", False)]
    assert found[-1]["value"] == "chain miller: no Liberty file at x"


@pytest.mark.parametrize("sample", ["ci", "all"])
def test_chain_rows_say_when_the_loads_are_left_to_make_library(monkeypatch, sample):
    spice = {"rise": path(0.2), "fall": path(0.15)}
    timed = {e: {s: path(spice[e]["ns"]) for s in chain.SIDES} for e in chain.EDGES}
    rows = []
    for name, left in (("miller", ""), ("fanout", chain.LOADS_LEFT)):
        rows += [dict(found, loads_left=left, no_ranges_ns=found["spice_ns"], no_ranges_pct=0.0)
                 for found in chain.compare(name, ["u1 zc_inv_1", "u2 zc_nand2_1"], timed, spice, 10.0)]
    asked = {}

    def run_all(corner, sample, jobs, library=None, names=None):
        asked.update(sample=sample, jobs=jobs)
        return rows

    monkeypatch.setattr(chain, "run_all", run_all)
    found = cli.chain_rows("tt", sample, 3)
    assert asked == {"sample": sample, "jobs": 3}
    assert [r["value"].endswith(", delay-equivalent loads left to make library by ci_loads = false")
            for r in found] == [False] * 4 + [True] * 4
