import dataclasses
import math
import re
import runpy
import subprocess
import sys
from pathlib import Path

import pytest

from zapincap import spec
from zapincap.checks import chain
from zapincap.checks.chain import ChainError
from zapincap.sim import models as modelmod
from zapincap.sim import ngspice
from zapincap.views import verilog

CASES = Path(__file__).parent / "cases"
CASE_LIBERTY = CASES / "chain_case.lib"
CASE_NETLIST = CASES / "chain_case.v"
DECK_NETLIST = CASES / "chain_deck_case.v"
DECK_EXPECTED = CASES / "chain_deck_case.sp"
CAP_NETLIST = CASES / "chain_cap_case.v"
CAP_CELL = CASES / "chain_cap_case.spice"
FANOUT_NETLIST = CASES / "chain_fanout_case.v"
CASE_FANOUT_NETLIST = CASES / "chain_case_fanout.v"
FANOUT_PF = 0.004
CHAINS = ["inverters", "gates", "miller", "fanout", "miller_long", "a21oi_slow", "a21oi_fast"]

# planes of the made-up tables, as stated in the case Liberty's comment
PLANES = {
    "case_inv_a": {"cell_rise": (0.020, 0.30, 4.0), "cell_fall": (0.015, 0.25, 3.0),
                   "rise_transition": (0.010, 0.50, 8.0), "fall_transition": (0.008, 0.40, 6.0)},
    "case_inv_b": {"cell_rise": (0.030, 0.20, 5.0), "cell_fall": (0.010, 0.35, 2.0),
                   "rise_transition": (0.012, 0.30, 9.0), "fall_transition": (0.006, 0.45, 5.0)},
}
CASE_INV_B_RANGES = {"rise": (0.0025, 0.0036), "fall": (0.0021, 0.0031)}

TT = spec.Corner("tt", "tt_025C_1v80", "tt", 1.8, 25.0)
# the kit header's slew thresholds, 20 and 80 percent on both edges
THRESHOLDS = {f"slew_{end}_threshold_pct_{edge}": value for end, value in (("lower", 20.0), ("upper", 80.0))
              for edge in ("rise", "fall")}
SS = spec.Corner("ss", "ss_100C_1v60", "ss", 1.6, 100.0)
SLEW_NS, LOAD_PF = verilog.reference_point(spec.load())
LABELS = ["u1 zc_inv_1", "u2 zc_nand2_1"]


def plane(cell, table, slew, load):
    constant, per_slew, per_load = PLANES[cell][table]
    return constant + per_slew * slew + per_load * load


def other(edge):
    return "fall" if edge == "rise" else "rise"


def hand_stages(slew, load, edge, side, wire=0.0):
    # u1's load is u2's pin at the range end of its side, as OpenSTA takes it, and the wire beside it
    middle = other(edge)
    low, high = CASE_INV_B_RANGES[middle]
    pin = (high if side == "max" else low) + wire
    first = plane("case_inv_a", f"cell_{middle}", slew, pin)
    slew_between = plane("case_inv_a", f"{middle}_transition", slew, pin)
    second = plane("case_inv_b", f"cell_{edge}", slew_between, load)
    return [first, second]


def hand_path(slew, load, edge, side, wire=0.0):
    return sum(hand_stages(slew, load, edge, side, wire))


def case_stage(number, cell, net_in, net_out):
    return chain.Stage(line=number, instance=f"u{number}", cell=cell, inputs=["A"], output="Y", function="!A",
                       nets={"A": net_in, "Y": net_out}, path_pin="A", ports=[], subcircuit=Path(), inverts=True)


def case_chain(wire=0.0):
    stages = [case_stage(1, "case_inv_a", "in", "n1"), case_stage(2, "case_inv_b", "n1", "out")]
    return chain.Chain(name="case", netlist=CASE_NETLIST, top="chain_case", stages=stages, inverting=False,
                       wire_pf=wire)


def models():
    project = spec.load()
    return project.path(project.kit["models"])


def read(netlist, name="case", project=None, fanout_pf=None):
    return chain.read_chain(name, netlist, project or spec.load(), fanout_pf=fanout_pf)


def read_fanout(netlist=FANOUT_NETLIST):
    return read(netlist, "fanout_case", fanout_pf=FANOUT_PF)


def project_chain(name):
    return chain.chain_of(spec.load(), name)


def edited(tmp_path, replacements, source=DECK_NETLIST):
    text = source.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def path(ns, first=None):
    first = 0.4 * ns if first is None else first
    return {"ns": ns, "stages": [first, ns - first]}


def timed(rise_max, rise_min, fall_max, fall_min):
    return {"rise": {"max": path(rise_max), "min": path(rise_min)},
            "fall": {"max": path(fall_max), "min": path(fall_min)}}


def measured(rise, fall):
    return {"rise": path(rise), "fall": path(fall)}


def log_for(case, arrivals, wires=()):
    """An sta log of a chain whose stage outputs arrive at the given times on each path."""
    lines = [f"chain: wire {net} {side} = {pf:.6f}" for net, side, pf in wires]
    for (edge, side), outputs in arrivals.items():
        lines += [f"chain: path {edge} {side} = {outputs[-1]:.6f}", f"chain: point {edge} {side} in {edge} 0.000000"]
        before = 0.0
        for number, (stage, arrival) in enumerate(zip(case.stages, outputs), 1):
            lines += [f"chain: point {edge} {side} {stage.instance}/{stage.path_pin} "
                      f"{case.edge_after(number - 1, edge)} {before:.6f}",
                      f"chain: point {edge} {side} {stage.instance}/{stage.output} "
                      f"{case.edge_after(number, edge)} {arrival:.6f}"]
            before = arrival
        lines.append(f"chain: point {edge} {side} out {case.edge_after(len(case.stages), edge)} {outputs[-1]:.6f}")
    return "\n".join(lines) + "\n"


CASE_ARRIVALS = {("rise", "max"): [0.0643, 0.21362], ("rise", "min"): [0.0613, 0.20942],
                 ("fall", "max"): [0.0844, 0.17948], ("fall", "min"): [0.08, 0.172]}


def case_log():
    return log_for(case_chain(), CASE_ARRIVALS)


def point(rise=0.2, fall=0.15, before_rise=0.0, before_fall=1.8, end=0.0):
    return {"rise_ns": rise, "fall_ns": fall, "out_before_rise": before_rise,
            "out_before_fall": before_fall, "out_at_end": end}


def staged_point(case, rise_stages, fall_stages, **levels):
    figures = point(rise=sum(rise_stages), fall=sum(fall_stages), **levels)
    for edge, delays in (("rise", rise_stages), ("fall", fall_stages)):
        for number, delay in enumerate(delays, 1):
            figures[chain.stage_name(number, edge)] = delay
    return figures


# comparison of the four paths

def test_four_rows_each_against_its_own_input_edge():
    rows = chain.compare("case", LABELS, timed(0.20, 0.19, 0.16, 0.14), measured(0.20, 0.15), 10.0)
    assert [(row["edge"], row["side"], row["spice_ns"]) for row in rows] == \
        [("rise", "max", 0.20), ("rise", "min", 0.20), ("fall", "max", 0.15), ("fall", "min", 0.15)]
    chain.check(rows)


@pytest.mark.parametrize("edge, side", chain.PATHS)
@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_each_path_fails_just_past_the_bound(edge, side, factor):
    figures = timed(0.20, 0.20, 0.15, 0.15)
    figures[edge][side] = path(figures[edge][side]["ns"] * factor)
    rows = chain.compare("gates", LABELS, figures, measured(0.20, 0.15), 10.0)
    assert [row["passed"] for row in rows] == [(row["edge"], row["side"]) != (edge, side) for row in rows]
    with pytest.raises(ChainError, match=f"chain gates {side} path from an input {edge} .* beyond 10, "
                                         "worst stage") as caught:
        chain.check(rows)
    assert caught.value.rows == rows


@pytest.mark.parametrize("edge, side", chain.PATHS)
@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_each_path_passes_just_inside_the_bound(edge, side, factor):
    figures = timed(0.15, 0.15, 0.20, 0.20)
    figures[edge][side] = path(figures[edge][side]["ns"] * factor)
    rows = chain.compare("case", LABELS, figures, measured(0.15, 0.20), 10.0)
    chain.check(rows)
    assert all(row["passed"] for row in rows)


@pytest.mark.parametrize("rise, fall", [(0.20, 0.15), (0.15, 0.20)])
def test_unequal_edges_in_both_orders_are_held_to_their_own_edge(rise, fall):
    # each path lies within the bound of its own edge and beyond it of the other
    rows = chain.compare("case", LABELS, timed(rise * 1.05, rise * 0.95, fall * 1.05, fall * 0.95),
                         measured(rise, fall), 10.0)
    assert [round(row["error_pct"], 6) for row in rows] == [5.0, -5.0, 5.0, -5.0]
    chain.check(rows)
    swapped = chain.compare("case", LABELS, timed(fall * 1.05, fall * 0.95, rise * 1.05, rise * 0.95),
                            measured(rise, fall), 10.0)
    assert not any(row["passed"] for row in swapped)


@pytest.mark.parametrize("first, worst", [(0.090, "u1 zc_inv_1"), (0.070, "u2 zc_nand2_1")])
def test_worst_stage_in_both_orders(first, worst):
    # ngspice 0.08 and 0.12 per stage; sta 0.09 and 0.12 puts the 0.01 ns on u1, 0.07 and 0.14 twice as much on u2
    spice = {edge: {"ns": 0.20, "stages": [0.08, 0.12]} for edge in chain.EDGES}
    figures = {edge: {side: {"ns": 0.21, "stages": [first, 0.21 - first]} for side in chain.SIDES}
               for edge in chain.EDGES}
    rows = chain.compare("case", LABELS, figures, spice, 10.0)
    assert {row["worst_stage"] for row in rows} == {worst}
    for row in rows:
        assert sum(stage["share_pct"] for stage in row["stages"]) == pytest.approx(row["error_pct"])
        assert row["worst_share_pct"] == pytest.approx(100 * (first - 0.08) / 0.20 if first > 0.08
                                                       else 100 * (0.21 - first - 0.12) / 0.20)


def test_stage_counts_that_disagree_fail():
    figures = timed(0.2, 0.2, 0.15, 0.15)
    figures["fall"]["min"]["stages"].append(0.0)
    with pytest.raises(ChainError, match="the fall min path has 3 in sta and 2 in ngspice"):
        chain.compare("case", LABELS, figures, measured(0.2, 0.15), 10.0)


def test_bound_is_read_from_spec():
    assert chain.chain_bound(spec.load().bounds) == 10.0


@pytest.mark.parametrize("bounds, message", [
    ({"capacitance": {"heldout_pct": 5.0}}, "no \\[path\\] chain_pct"),
    ({"path": {"chain_pct": "10"}}, "must be a percentage"),
    ({"path": {"chain_pct": 0.0}}, "must be a percentage"),
])
def test_bound_missing_or_garbled_fails(bounds, message):
    with pytest.raises(ChainError, match=message):
        chain.chain_bound(bounds)


# sta log

def test_sta_log_parses():
    figures = chain.parse_sta_log(case_log())
    assert figures["paths"] == {key: outputs[-1] for key, outputs in CASE_ARRIVALS.items()}
    assert figures["points"]["fall", "min"][2] == ("u1/Y", "rise", 0.08)
    assert figures["wires"] == {}


@pytest.mark.parametrize("line", [
    "Warning 1294: chain_case.lib line 67, port B not found.",
    "Error: chain.sdf line 3, instance x9 not found.",
])
def test_sta_log_with_warning_or_error_fails(line):
    with pytest.raises(ChainError, match="sta reported"):
        chain.parse_sta_log(case_log() + line + "\n")


@pytest.mark.parametrize("old, new, message", [
    ("chain: path rise max = 0.213620", "chain: path rise max 0.213620", "garbled chain line"),
    ("chain: path rise max = 0.213620", "chain: path rise max = 0.21 ns", "garbled chain line"),
    ("chain: path rise max = 0.213620", "chain: path rise max = abc", "not a number"),
    ("chain: path rise max = 0.213620", "chain: path rise max = -0.1", "must be a positive figure"),
    ("chain: path rise max = 0.213620", "chain: path rise max = 0.000000", "must be a positive figure"),
    ("chain: path rise max = 0.213620", "chain: path up max = 0.213620", "garbled chain line"),
    ("chain: point fall min u1/Y rise 0.080000", "chain: point fall min u1/Y up 0.080000", "garbled chain line"),
    ("chain: point fall min u1/Y rise 0.080000", "chain: point fall min u1/Y rise nan", "must be a positive"),
    ("chain: point fall min u1/Y rise 0.080000", "chain: slack fall min = 0.1", "garbled chain line"),
])
def test_sta_log_with_garbled_chain_line_fails(old, new, message):
    text = case_log()
    assert old in text
    with pytest.raises(ChainError, match=message):
        chain.parse_sta_log(text.replace(old, new))


def test_sta_log_missing_or_repeated_path_fails():
    text = case_log()
    kept = "".join(line for line in text.splitlines(keepends=True) if " fall min " not in line)
    with pytest.raises(ChainError, match="no path line for fall min"):
        chain.parse_sta_log(kept)
    with pytest.raises(ChainError, match="the rise max path is printed twice"):
        chain.parse_sta_log(text + "chain: path rise max = 0.2\n")
    with pytest.raises(ChainError, match="comes before its path line"):
        chain.parse_sta_log("chain: point rise max in rise 0.000000\n" + text)


@pytest.mark.parametrize("edge", chain.EDGES)
def test_sta_log_with_max_below_min_fails(edge):
    arrivals = {(edge, "max"): [0.06, 0.15], (edge, "min"): [0.06, 0.1500011]}
    with pytest.raises(ChainError, match=f"the {edge} max path 0.15 ns is shorter than its min path"):
        chain.parse_sta_log(log_for(case_chain(), {**CASE_ARRIVALS, **arrivals}))


def test_stage_increments_of_the_case_log():
    found = chain.stage_increments(case_chain(), chain.parse_sta_log(case_log()))
    assert found["rise"]["max"]["ns"] == 0.21362
    assert found["rise"]["max"]["stages"] == pytest.approx([0.0643, 0.21362 - 0.0643], abs=1e-12)
    assert found["fall"]["min"]["stages"] == pytest.approx([0.08, 0.092], abs=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("chain: point rise min u1/Y fall 0.061300", "chain: point rise min u1/Y rise 0.061300",
     "the rise min path has a rise at u1/Y, the chain's stages give a fall"),
    ("chain: point fall max out fall 0.179480", "chain: point fall max out rise 0.179480",
     "a rise at out, the chain's stages give a fall"),
    ("chain: point fall max u2/Y fall 0.179480\n", "", "the fall max path has no point at u2/Y"),
    ("chain: point rise max out rise 0.213620", "chain: point rise max out rise 0.213631",
     "out arrives at 0.213631 ns, the path is 0.213620 ns"),
    ("chain: point rise max in rise 0.000000", "chain: point rise max in rise 0.000011",
     "the rise max path's stage increments add up to 0.213609 ns"),
    ("chain: point rise max u2/A fall 0.064300", "chain: point rise max u1/Y fall 0.064300",
     "the rise max path passes u1/Y twice"),
])
def test_stage_increments_of_a_garbled_path_fail(old, new, message):
    text = case_log()
    assert old in text
    with pytest.raises(ChainError, match=re.escape(message)):
        chain.stage_increments(case_chain(), chain.parse_sta_log(text.replace(old, new)))


def test_stage_increments_just_inside_the_rounding():
    text = case_log().replace("chain: point rise max out rise 0.213620", "chain: point rise max out rise 0.213629")
    chain.stage_increments(case_chain(), chain.parse_sta_log(text))


@pytest.mark.parametrize("held, passes", [(0.002, True), (0.0020009, True), (0.0020011, False), (0.0019989, False)])
def test_wire_held_by_sta_just_inside_and_past(held, passes):
    figures = {"wires": {("n1", side): held for side in chain.SIDES}}
    if passes:
        chain.check_wires(case_chain(0.002), figures)
    else:
        with pytest.raises(ChainError, match="sta holds a max wire capacitance of .* on n1, library.toml gives 0.002"):
            chain.check_wires(case_chain(0.002), figures)


def test_wire_missing_or_on_another_net_fails():
    figures = chain.parse_sta_log(log_for(case_chain(), CASE_ARRIVALS, [("n1", "max", 0.002)]))
    with pytest.raises(ChainError, match="sta printed no min wire capacitance of n1"):
        chain.check_wires(case_chain(0.002), figures)
    figures = chain.parse_sta_log(log_for(case_chain(), CASE_ARRIVALS, [("n1", side, 0.0) for side in chain.SIDES]
                                          + [("n9", "max", 0.0)]))
    with pytest.raises(ChainError, match="wire capacitance of n9, no internal net of chain case"):
        chain.check_wires(case_chain(), figures)
    with pytest.raises(ChainError, match="the max wire capacitance of n1 is printed twice"):
        chain.parse_sta_log(log_for(case_chain(), CASE_ARRIVALS, [("n1", "max", 0.0), ("n1", "max", 0.0)]))


@pytest.mark.parametrize("edge, side", chain.PATHS)
def test_round_trip_limits_on_each_path(edge, side):
    figures = chain.parse_sta_log(case_log())
    inside = chain.parse_sta_log(case_log())
    inside["paths"][edge, side] += 0.99e-5
    chain.check_round_trip(figures, inside)
    past = chain.parse_sta_log(case_log())
    past["paths"][edge, side] -= 1.01e-5
    with pytest.raises(ChainError, match=f"the SDF gives a {edge} {side} path"):
        chain.check_round_trip(figures, past)


# ngspice figures

@pytest.mark.parametrize("inverting, before_rise, before_fall, end", [
    (False, 0.0179, 1.7821, -0.0179),
    (True, 1.7821, 0.0179, 1.8179),
])
def test_spice_delays_settled_just_inside(inverting, before_rise, before_fall, end):
    figures = point(before_rise=before_rise, before_fall=before_fall, end=end)
    assert chain.spice_delays(figures, 1.8, inverting) == {"rise": 0.2, "fall": 0.15}


@pytest.mark.parametrize("inverting, name, value", [
    (False, "before_rise", 0.0181), (False, "before_fall", 1.7819), (False, "end", -0.0181),
    (True, "before_rise", 1.7819), (True, "before_fall", 0.0181), (True, "end", 1.8181),
])
def test_spice_delays_unsettled_just_past_fails(inverting, name, value):
    levels = dict(before_rise=1.8, before_fall=0.0, end=1.8) if inverting else {}
    levels[name] = value
    with pytest.raises(ChainError, match="more than 0.018 V"):
        chain.spice_delays(point(**levels), 1.8, inverting)


def test_spice_delays_of_the_wrong_sense_fail():
    with pytest.raises(ChainError, match="out_before_rise is 0 V, more than 0.018 V from 1.8 V"):
        chain.spice_delays(point(), 1.8, True)


def test_spice_delay_not_positive_fails():
    with pytest.raises(ChainError, match="fall delay"):
        chain.spice_delays(point(fall=-0.01), 1.8, False)


def test_spice_stages_of_a_run():
    case = read(DECK_NETLIST)
    figures = chain.spice_figures(staged_point(case, [0.05, 0.07, 0.03], [0.04, 0.09, 0.02], before_rise=1.8,
                                               before_fall=0.0, end=1.8), case, 1.8)
    assert figures == {"rise": {"ns": pytest.approx(0.15), "stages": [0.05, 0.07, 0.03]},
                       "fall": {"ns": pytest.approx(0.15), "stages": [0.04, 0.09, 0.02]}}


def test_chain_with_a_missing_stage_measure_fails():
    case = read(DECK_NETLIST)
    figures = staged_point(case, [0.05, 0.07, 0.03], [0.04, 0.09, 0.02])
    del figures[chain.stage_name(2, "fall")]
    with pytest.raises(ChainError, match="the run has no delay2_fall_ns, the delay of stage 2 \\(u2 zc_nor2_1\\)"):
        chain.spice_stages(figures, case)
    log = "".join(f"zc: {name} = {value}\n" for name, value in [("point", 0)] + list(figures.items()))
    with pytest.raises(ngspice.SessionError, match="point misses delay2_fall_ns"):
        ngspice.parse_log(log, chain.spice_names(case))
    with pytest.raises(ChainError, match="the run has no out_at_end"):
        chain.spice_delays({key: value for key, value in point().items() if key != "out_at_end"}, 1.8, False)


@pytest.mark.parametrize("shift, passes", [(0.99e-5, True), (1.01e-5, False), (-1.01e-5, False)])
def test_stage_delays_that_do_not_add_up_fail(shift, passes):
    case = read(DECK_NETLIST)
    figures = staged_point(case, [0.05, 0.07, 0.03], [0.04, 0.09, 0.02])
    figures["fall_ns"] += shift
    if passes:
        chain.spice_stages(figures, case)
    else:
        with pytest.raises(ChainError, match="the stage delays after the input fall add up to 0.150000 ns"):
            chain.spice_stages(figures, case)


# delay-equivalent load

@pytest.mark.parametrize("curve", [
    lambda load: 0.02 + 3.0 * load,
    lambda load: 0.02 + 3.0 * load + 0.01 * math.sqrt(load),
    lambda load: 0.01 + 1.0 * load + 50.0 * load * load,
])
@pytest.mark.parametrize("known", [0.0004, 0.0089, 0.05])
def test_search_finds_the_load_of_a_known_curve(curve, known):
    # every curve rises by at least 1 ns/pF, so a delay within the match puts the load within match / 1 ns/pF
    load, miss, runs = chain.search_load(curve(known), curve, "case")
    assert abs(miss) <= chain.MATCH_NS
    assert curve(load) - curve(known) == pytest.approx(miss, abs=1e-12)
    assert load == pytest.approx(known, abs=chain.MATCH_NS / 1.0)
    assert runs <= chain.SEARCH_RUNS


def test_search_fails_where_no_load_matches():
    with pytest.raises(ChainError, match="case: the driving stage takes 0.020030 ns into 0.01 fF, more than"):
        chain.search_load(0.02, lambda load: 0.02 + 3.0 * load, "case")
    with pytest.raises(ChainError, match="case: 81920 fF still gives"):
        chain.search_load(1e3, lambda load: 0.02 + 3.0 * load, "case")
    with pytest.raises(ChainError, match="the delay at 20.0000 fF is nan"):
        chain.search_load(0.1, lambda load: 0.02 if load < 0.01 else float("nan"), "case")


def test_search_that_does_not_settle_fails():
    # a step in the delay that no load meets within the match
    with pytest.raises(ChainError, match="no load within 0.02 ps of the target in 30 runs, the bracket is 5.0000 fF "
                                         "at 0.040000 ns to 5.0000 fF at 0.065000 ns"):
        chain.search_load(0.05, lambda load: 0.04 if load < 0.00500001 else 0.06 + load, "case")


@pytest.mark.parametrize("share, passes", [(-0.99, True), (0.99, True), (1.01, False)])
def test_search_at_the_floor_just_inside_and_past_the_match(share, passes):
    target = 0.02 + 3.0 * chain.LOAD_FLOOR_PF - share * chain.MATCH_NS
    if passes:
        load, miss, runs = chain.search_load(target, lambda load: 0.02 + 3.0 * load, "case")
        assert (load, runs) == (chain.LOAD_FLOOR_PF, 1)
    else:
        with pytest.raises(ChainError, match="more than the"):
            chain.search_load(target, lambda load: 0.02 + 3.0 * load, "case")


def test_search_at_the_last_growth_step():
    # the bracket grows from 20 fF by 4 six times, to 81.92 pF
    last = chain.LOAD_START_PF * chain.LOAD_GROWTH ** chain.LOAD_STEPS
    load, miss, runs = chain.search_load(0.02 + 3.0 * last * 0.999, lambda load: 0.02 + 3.0 * load, "case")
    assert load == pytest.approx(last * 0.999, abs=chain.MATCH_NS / 3.0)
    with pytest.raises(ChainError, match="81920 fF still gives"):
        chain.search_load(0.02 + 3.0 * last * 1.001, lambda load: 0.02 + 3.0 * load, "case")


def written_case():
    return {"u1": {"rise_capacitance": 9.0, "fall_capacitance": 9.5, "rise_capacitance_range": [8.0, 10.0],
                   "fall_capacitance_range": [8.5, 10.5]},
            "u2": {"rise_capacitance": 2.0, "fall_capacitance": 3.0, "rise_capacitance_range": [1.5, 2.5],
                   "fall_capacitance_range": [2.6, 3.4]},
            "u3": {"rise_capacitance": 4.0, "fall_capacitance": 5.0, "rise_capacitance_range": [3.5, 4.5],
                   "fall_capacitance_range": [4.6, 5.4]}}


def test_pin_rows_take_the_written_figures_of_the_pin_edge():
    # u1 inverts, so the input rise is a fall at u2/A and u2 inverts again, a rise at u3/A
    case = read(DECK_NETLIST)
    loads = {2: {"rise": {"load_pf": 0.00259, "runs": 5, "miss_ns": 0.0},
                 "fall": {"load_pf": 0.00149, "runs": 6, "miss_ns": 0.0}},
             3: {"rise": {"load_pf": 0.00451, "runs": 7, "miss_ns": 0.0},
                 "fall": {"load_pf": 0.00460, "runs": 4, "miss_ns": 0.0}}}
    rows = chain.pin_rows(case, written_case(), loads)
    assert [(row["pin"], row["edge"], row["pin_edge"], row["written_ff"], row["equivalent_ff"], row["place"])
            for row in rows] == [
        ("u1/A", "rise", "rise", 9.0, None, None), ("u1/A", "fall", "fall", 9.5, None, None),
        ("u2/A", "rise", "fall", 3.0, pytest.approx(2.59), "below"),
        ("u2/A", "fall", "rise", 2.0, pytest.approx(1.49), "below"),
        ("u3/A", "rise", "rise", 4.0, pytest.approx(4.51), "above"),
        ("u3/A", "fall", "fall", 5.0, pytest.approx(4.60), "inside")]
    assert rows[2]["driver"] == "u1 zc_nand2_1" and rows[0]["driver"] == "input source"
    loads[2]["rise"]["load_pf"] = 0.00261
    loads[3]["rise"]["load_pf"] = 0.00449
    rows = chain.pin_rows(case, written_case(), loads)
    assert (rows[2]["place"], rows[4]["place"]) == ("inside", "inside")


def test_written_pins_of_a_chain_need_its_cells_in_one_file(tmp_path):
    with pytest.raises(ChainError, match="0 of the Liberty files hold zc_nand2_1"):
        chain.written_pins(read(DECK_NETLIST), [CASE_LIBERTY])
    with pytest.raises(ChainError, match="does not exist"):
        chain.written_pins(read(DECK_NETLIST), [tmp_path / "none.lib"])


# the chain list of library.toml

def test_chains_of_the_project():
    project = spec.load()
    assert {name: (entry.netlist, entry.wire_pf, entry.fanout_pf, entry.ci_loads)
            for name, entry in project.chains.items()} == {
        "inverters": ("sta/chain.v", 0.0, None, True), "gates": ("sta/chain_gates.v", 0.0, None, True),
        "miller": ("sta/chain_miller.v", 0.002, None, True), "fanout": ("sta/chain_fanout.v", 0.0, 0.004, False),
        "miller_long": ("sta/chain_miller_long.v", 0.002, None, False),
        "a21oi_slow": ("sta/chain_a21oi_slow.v", 0.0, None, True),
        "a21oi_fast": ("sta/chain_a21oi_fast.v", 0.0, None, True)}
    inverters, gates, miller = (project_chain(name) for name in ("inverters", "gates", "miller"))
    assert (inverters.top, gates.top, miller.top) == ("zc_chain", "zc_chain_gates", "zc_chain_miller")
    assert [stage.cell for stage in inverters.stages] == ["zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1", "zc_inv_1"]
    assert [stage.spice_line() for stage in gates.stages] == [
        "xu1 in vgnd vgnd vpwr vpwr n1 zc_inv_1",
        "xu2 n1 vpwr vgnd vgnd vpwr vpwr n2 zc_nand2_1",
        "xu3 n2 vgnd vgnd vgnd vpwr vpwr n3 zc_nor2_1",
        "xu4 n3 vgnd vgnd vpwr vpwr out zc_inv_4",
    ]
    assert [stage.cell for stage in miller.stages] == ["zc_inv_1", "zc_nand2_1", "zc_inv_lvtp_2", "zc_nor2_1",
                                                        "zc_inv_lvtp_2"]
    assert [stage.nets for stage in miller.stages][1:4:2] == [{"A": "n1", "B": "1'b1", "Y": "n2"},
                                                             {"A": "n3", "B": "1'b0", "Y": "n4"}]
    assert (miller.wire_pf, miller.wires()) == (0.002, ["n1", "n2", "n3", "n4"])
    assert not inverters.inverting and not gates.inverting and miller.inverting
    assert not (inverters.fanouts or gates.fanouts or miller.fanouts)
    # B1 of the a21oi with A1 high and A2 low in the slow chain, both low in the fast one
    slow, fast = project_chain("a21oi_slow"), project_chain("a21oi_fast")
    assert [stage.spice_line() for stage in slow.stages][1::2] == [
        "xu2 vpwr vgnd n1 vgnd vgnd vpwr vpwr n2 zc_a21oi_1", "xu4 vpwr vgnd n3 vgnd vgnd vpwr vpwr out zc_a21oi_1"]
    assert [stage.spice_line() for stage in fast.stages][1::2] == [
        "xu2 vgnd vgnd n1 vgnd vgnd vpwr vpwr n2 zc_a21oi_1", "xu4 vgnd vgnd n3 vgnd vgnd vpwr vpwr out zc_a21oi_1"]
    assert not slow.inverting and not fast.inverting


CHAIN_ENTRY = '[[chain]]\nname = "miller"\nnetlist = "sta/chain_miller.v"\nwire_pf = 0.002\n'


def beside_checkout(folder):
    # paths in library.toml resolve from its folder, which needs the project's cells, bounds, pending list
    # and chains
    for name in ("cells", "spec", "signoff", "sta"):
        if not (folder / name).exists():
            (folder / name).symlink_to(chain.ROOT / name)


def library_with(tmp_path, entry):
    text = (chain.ROOT / "library.toml").read_text()
    assert text.count(CHAIN_ENTRY) == 1
    beside_checkout(tmp_path)
    library = tmp_path / "library.toml"
    library.write_text(text.replace(CHAIN_ENTRY, entry))
    return library


@pytest.mark.parametrize("wire", ["0.0", "0.999"])
def test_chain_wire_just_inside(tmp_path, wire):
    project = spec.load(library_with(tmp_path, CHAIN_ENTRY.replace("0.002", wire)))
    assert project.chains["miller"].wire_pf == float(wire)


def test_chain_list_errors(tmp_path):
    unknown = tmp_path / "unknown.v"
    unknown.write_text((chain.ROOT / "sta" / "chain_miller.v").read_text().replace("zc_nor2_1 u4", "zc_nor9_1 u4"))
    kit_cell = tmp_path / "kit.v"
    kit_cell.write_text(unknown.read_text().replace("zc_nor9_1 u4", "sky130_fd_sc_hd__nand2_1 u4"))
    cases = [
        (CHAIN_ENTRY.replace("sta/chain_miller.v", str(unknown)),
         "chain miller instances zc_nor9_1, which is no cell of library.toml"),
        (CHAIN_ENTRY.replace("sta/chain_miller.v", str(kit_cell)),
         "chain miller instances sky130_fd_sc_hd__nand2_1, which is a kit cell"),
        (CHAIN_ENTRY.replace("sta/chain_miller.v", "sta/chain_none.v"),
         "chain miller netlist sta/chain_none.v is missing"),
        (CHAIN_ENTRY.replace('"miller"', '"gates"'), "chain gates is listed twice"),
        (CHAIN_ENTRY.replace('"miller"', '"Miller"'), "chain name 'Miller' must be lower-case"),
        (CHAIN_ENTRY.replace('"miller"', '"a/b"'), "chain name 'a/b' must be lower-case"),
        (CHAIN_ENTRY.replace("0.002", "1.0"), "has wire_pf 1.0, not a capacitance from 0 to 1 pF"),
        (CHAIN_ENTRY.replace("0.002", "-0.0001"), "has wire_pf -0.0001"),
        (CHAIN_ENTRY.replace("0.002", '"2"'), "has wire_pf '2'"),
        (CHAIN_ENTRY.replace("0.002", "true"), "has wire_pf True"),
        (CHAIN_ENTRY.replace("0.002", "nan"), "has wire_pf nan"),
        (CHAIN_ENTRY.replace("wire_pf", "wire_ff"), "chain miller: .*unexpected keyword argument 'wire_ff'"),
        (CHAIN_ENTRY.replace('netlist = "sta/chain_miller.v"\n', ""), "chain miller: .*missing 1 required"),
    ]
    for entry, message in cases:
        with pytest.raises(spec.SpecError, match=message):
            spec.load(library_with(tmp_path, entry))
    for value, message in (('"sta/chain.v"', "chain must be a list of \\[\\[chain\\]\\] tables"),
                           ('["sta/chain.v"]', "chain entry 'sta/chain.v' is not a \\[\\[chain\\]\\] table")):
        library = without_chains(tmp_path)
        library.write_text(f"chain = {value}\n" + library.read_text())
        with pytest.raises(spec.SpecError, match=message):
            spec.load(library)


def without_chains(tmp_path):
    library = library_with(tmp_path, "")
    text = re.sub(r"(# .*\n)?\[\[chain\]\]\n(.+\n)+\n", "", library.read_text())
    assert "chain" not in text
    library.write_text(text)
    return library


def test_chain_not_listed_fails(tmp_path):
    with pytest.raises(ChainError, match="chain nochain: no such chain, library.toml lists inverters, gates, miller, "
                                         "fanout, miller_long"):
        chain.run_chain("nochain", runs=tmp_path / "runs", reports=tmp_path / "reports")
    with pytest.raises(ChainError, match="a chain name is lower-case letters"):
        chain.run_chain("../gates", runs=tmp_path / "runs", reports=tmp_path / "reports")
    library = without_chains(tmp_path)
    assert spec.load(library).chains == {}
    with pytest.raises(ChainError, match="library.toml lists no \\[\\[chain\\]\\]"):
        chain.run_all(library=library, runs=tmp_path / "runs", reports=tmp_path / "reports")


# netlist to deck

def test_deck_of_case_netlist_matches_hand_written_deck():
    case = read(DECK_NETLIST, "deck_case")
    assert case.top == "chain_deck_case"
    assert case.inverting
    assert [(stage.instance, stage.path_pin) for stage in case.stages] == [("u1", "A"), ("u2", "A"), ("u3", "A")]
    text = chain.deck_text(case, 0.1224745, 0.0095206, TT, "MODELS", THRESHOLDS)
    assert text.replace(str(chain.ROOT), "ROOT") == DECK_EXPECTED.read_text()


def test_deck_carries_the_wire_of_every_internal_net():
    text = chain.deck_text(project_chain("miller"), SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS)
    assert [line for line in text.splitlines() if line.startswith("cwire_")] == [
        f"cwire_{net} {net} 0 0.002p" for net in ("n1", "n2", "n3", "n4")]
    assert not any(line.startswith("cwire_") for line in
                   chain.deck_text(project_chain("gates"), SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS).splitlines())


def test_truncated_chain_ends_at_the_driving_stage():
    miller = project_chain("miller")
    driven = chain.truncated(miller, 2)
    assert [stage.spice_line() for stage in driven.stages] == ["xu1 in vgnd vgnd vpwr vpwr n1 zc_inv_1",
                                                              "xu2 n1 vpwr vgnd vgnd vpwr vpwr out zc_nand2_1"]
    assert (driven.inverting, driven.wires(), driven.wire_pf) == (False, ["n1"], 0.002)
    assert miller.stages[1].nets["Y"] == "n2"
    assert chain.truncated(miller, 3).inverting
    with pytest.raises(ChainError, match="has 5 stages, not 6"):
        chain.truncated(miller, 6)


@pytest.mark.parametrize("replacements, message", [
    ([("zc_inv_1 u3", "zc_inv_9 u3")], ":12: u3 is a zc_inv_9, which is no own cell"),
    ([("zc_inv_1 u3", "sky130_fd_sc_hd__inv_2 u3")], "no own cell of library.toml"),
    ([(".B(1'b0),", "")], "pin B of u2 \\(zc_nor2_1\\) is unconnected"),
    ([(".B(1'b0)", ".B()")], "pin B of u2 \\(zc_nor2_1\\) is unconnected"),
    ([(".B(1'b0)", ".C(1'b0)")], "zc_nor2_1 has no pin C"),
    ([(".B(1'b1), .A(in)", ".B(1'b1), .A(in), .A(in)")], "pin A of u1 is connected twice"),
    ([(".Y(out)", ".Y(n2)")], "net n2 is driven twice, by u2 and by u3"),
    ([(".Y(n1)", ".Y(in)")], "net in is driven twice, by the input port and by u1"),
    ([("zc_inv_1 u3 (.A(n2), .Y(out))", "zc_inv_1 u3 (n2, out)")], "cannot parse the connection 'n2' of u3"),
    ([("zc_inv_1 u3 (", "zc_inv_1 (")], ":12: cannot parse the instance line"),
    ([("zc_inv_1 u3 (.A(n2), .Y(out));", "zc_inv_1 u3 (.A(n2), .Y(out))")], "must end with endmodule"),
    ([("wire n1, n2;", "wire n1, n2;\n  assign n3 = n2;")],
     "cannot parse the instance line: assign n3 = n2"),
    ([(".B(1'b1)", ".B(n2)")], "u1 has A and B on nets, B driven by u2, but a stage or fanout cell has one input"),
    ([(".B(1'b1)", ".B(1'bx)")], "pin B of u1 is on 1'bx, which is neither a net name nor 1'b1 or 1'b0"),
    ([(".B(1'b1), .A(in)", ".B(1'b1), .A(1'b0)")], "every input of u1 is tied to a constant"),
    ([(".B(1'b1)", ".B(1'b0)")], "u1 \\(zc_nand2_1\\) does not switch, its output holds 1 with B tied to 1'b0"),
    ([(".B(1'b0)", ".B(1'b1)")], "u2 \\(zc_nor2_1\\) does not switch, its output holds 0 with B tied to 1'b1"),
    ([(".Y(out)", ".Y(1'b0)")], "output Y of u3 is tied to 1'b0"),
    ([("wire n1, n2;", "wire n1;")], "net n2 on pin Y of u2 is not declared"),
    ([("wire n1, n2;", "wire n1, n2, n3;"), (".A(n1)", ".A(n3)")], "net n3 on pin A of u2 has no driver"),
    ([(".A(n2), .Y(out)", ".A(n1), .Y(out)")], "fanout cells u2 would drive unloaded nets, and chain case has no "
                                                "fanout_pf"),
    ([(".Y(out)", ".Y(n3)"), ("wire n1, n2;", "wire n1, n2, n3;")], "no stage drives out"),
    ([("n2", "vpwr")], "net vpwr would join a supply"),
    ([("zc_inv_1 u3", "zc_inv_1 U1")], "instances u1 and U1 are one name to ngspice"),
    ([("(out, in)", "(out, in, extra)")], "has the ports out, in, extra, a chain has in and out"),
    ([("input in;", "wire in;")], "in must be declared input"),
    ([("/* side", "side")], "cannot parse"),
    ([("and low at the nor */", "and low at the nor")], "a comment is not closed"),
])
def test_garbled_netlist_fails(tmp_path, replacements, message):
    with pytest.raises(ChainError, match=message):
        read(edited(tmp_path, replacements))


def test_stage_off_the_path_fails(tmp_path):
    loop = "  zc_inv_1 u4 (.A(n3), .Y(n4));\n  zc_inv_1 u5 (.A(n4), .Y(n3));\nendmodule"
    netlist = edited(tmp_path, [("wire n1, n2;", "wire n1, n2, n3, n4;"), ("endmodule", loop)])
    with pytest.raises(ChainError, match="u4, u5 not on the path from in to out"):
        read(netlist)


def test_path_ending_before_out_fails(tmp_path):
    netlist = edited(tmp_path, [("wire n1, n2;", "wire n1, n2, n3;"), (".A(n2), .Y(out)", ".A(n3), .Y(out)")])
    with pytest.raises(ChainError, match="net n3 on pin A of u3 has no driver"):
        read(netlist)
    netlist = edited(tmp_path, [("wire n1, n2;", "wire n1, n2, n3;"), (".A(n2), .Y(out)", ".A(n3), .Y(out)"),
                                ("endmodule", "  zc_inv_1 u4 (.A(out), .Y(n3));\nendmodule")])
    with pytest.raises(ChainError, match="out feeds u4, the output port must end the path"):
        read(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ChainError, match="no netlist at"):
        read(tmp_path / "none.v")


@pytest.mark.parametrize("subcircuit, message", [
    (None, "zc_inv_1.spice is missing"),
    (".subckt zc_inv_1 A VGND VNB VPWR Y\n.ends\n", "has the ports A VGND VNB VPWR Y"),
    (".subckt zc_inv_one A VGND VNB VPB VPWR Y\n.ends\n", "has no subcircuit zc_inv_1"),
    (".subckt zc_inv_1 A VGND VNB VPB VPWR Y\n.ends\n.subckt zc_inv_1 A VGND VNB VPB VPWR Y\n.ends\n",
     "defines zc_inv_1 twice"),
    (".subckt zc_inv_1 A VGND VNB VPB VPWR Y\n", "zc_inv_1 has no .ends"),
])
def test_cell_subcircuit_missing_or_garbled_fails(tmp_path, subcircuit, message):
    project = spec.load()
    file = tmp_path / "zc_inv_1.spice"
    if subcircuit is not None:
        file.write_text(subcircuit)
    cells = dict(project.cells, zc_inv_1=dataclasses.replace(project.cells["zc_inv_1"], netlist=str(file)))
    with pytest.raises(ChainError, match=message):
        read(DECK_NETLIST, project=dataclasses.replace(project, cells=cells))


def test_port_order_is_read_from_the_subcircuit(tmp_path):
    project = spec.load()
    file = tmp_path / "zc_inv_1.spice"
    file.write_text(".subckt zc_inv_1 VGND VNB A VPB VPWR\n+ Y\n.ends\n")
    cells = dict(project.cells, zc_inv_1=dataclasses.replace(project.cells["zc_inv_1"], netlist=str(file)))
    case = read(DECK_NETLIST, project=dataclasses.replace(project, cells=cells))
    assert case.stages[-1].spice_line() == "xu3 vgnd vgnd n2 vpwr vpwr out zc_inv_1"


def test_deck_is_filled():
    inverters = project_chain("inverters")
    text = chain.deck_text(inverters, SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS)
    first, *rest = text.splitlines()
    assert first.startswith("* zapincap timed chain inverters")
    assert rest[0] == '.include "MODELS"'
    assert not any(line.startswith(".lib") for line in rest)
    assert ".temp 25" in rest
    assert "cload out 0 0.0095206p" in rest
    assert "{" not in text and "}" not in text
    ramp = SLEW_NS / 0.6
    source = next(line for line in rest if line.startswith("vin "))
    times = [float(word.rstrip("n")) for word in source.split("(")[1].rstrip(")").split()[0::2]]
    assert times[2] - times[1] == pytest.approx(ramp)
    assert times[4] - times[3] == pytest.approx(ramp)
    assert times == sorted(times)


def test_deck_ramps_follow_each_edge_of_the_header():
    # 10 to 70 percent on the rise, 30 to 80 on the fall: ramps of slew / 0.6 and slew / 0.5
    case = read(DECK_NETLIST)
    skewed = dict(THRESHOLDS, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=70.0,
                  slew_lower_threshold_pct_fall=30.0)
    text = chain.deck_text(case, 0.12, LOAD_PF, TT, "MODELS", skewed)
    source = next(line for line in text.splitlines() if line.startswith("vin "))
    times = [float(word.rstrip("n")) for word in source.split("(")[1].rstrip(")").split()[0::2]]
    assert times[2] - times[1] == pytest.approx(0.12 / 0.6)
    assert times[4] - times[3] == pytest.approx(0.12 / 0.5)
    with pytest.raises(ChainError, match="no slew_upper_threshold_pct_rise from the kit header"):
        chain.deck_text(case, 0.12, LOAD_PF, TT, "MODELS", {"slew_lower_threshold_pct_rise": 20.0})


def test_non_inverting_chain_names_each_delay_by_its_input_edge():
    # in the non-inverting gates chain the input rise ends in an output rise, and both tools name it rise
    gates = project_chain("gates")
    assert not gates.inverting
    text = chain.deck_text(gates, SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS)
    assert "meas tran rise_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1" in text
    assert "meas tran fall_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1" in text
    assert "meas tran delay4_rise trig v(n3) val=0.9 fall=1 targ v(out) val=0.9 rise=1" in text
    assert "meas tran delay2_fall trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 fall=1" in text


# runs that stop before any tool starts

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="chain inverters: no Liberty file at") as caught:
        chain.run_chain("inverters", liberty=[tmp_path / "zc_own_tt.lib"], runs=tmp_path / "runs",
                        reports=tmp_path / "reports")
    assert caught.value.rows == []
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "reports").exists()


def test_run_all_names_every_chain_that_fails(tmp_path):
    with pytest.raises(ChainError) as caught:
        chain.run_all(liberty=[tmp_path / "zc_own_tt.lib"], runs=tmp_path / "runs", reports=tmp_path / "reports")
    message = str(caught.value)
    for name in CHAINS:
        assert f"chain {name}: no Liberty file at" in message
    assert caught.value.rows == []
    assert caught.value.failed == CHAINS
    with pytest.raises(ChainError, match="chain nochain: no such chain"):
        chain.run_all(names=["nochain"], runs=tmp_path / "runs", reports=tmp_path / "reports")


@pytest.mark.parametrize("key", ["verilog_slew_ns", "verilog_load_pf"])
def test_point_is_read_from_library_toml(tmp_path, key):
    beside_checkout(tmp_path)
    library = tmp_path / "library.toml"
    lines = (chain.ROOT / "library.toml").read_text().splitlines()
    assert any(line.startswith(f"{key} =") for line in lines)
    library.write_text("\n".join(line for line in lines if not line.startswith(f"{key} =")) + "\n")
    with pytest.raises(ChainError, match=f"chain gates: library.toml \\[build\\] lacks {key}"):
        chain.run_chain("gates", library=library, liberty=[CASE_LIBERTY], runs=tmp_path / "runs",
                        reports=tmp_path / "reports")


def test_missing_liberty_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zapincap.checks.chain", "--chain", "gates",
                             "--liberty", str(tmp_path / "none.lib"), "--reports", str(tmp_path / "reports")],
                            cwd=chain.ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "chain gates: no Liberty file at" in result.stderr
    assert not (tmp_path / "reports").exists()


def test_liberty_of_other_corner_fails(tmp_path):
    with pytest.raises(ChainError, match="nom_voltage 1.8, the run is at 1.6"):
        chain.check_liberty([CASE_LIBERTY], SS)
    bare = tmp_path / "bare.lib"
    bare.write_text(CASE_LIBERTY.read_text().replace("nom_temperature : 25.0;", ""))
    with pytest.raises(ChainError, match="has no nom_temperature"):
        chain.check_liberty([bare], TT)


# sta end to end on the case library

@pytest.mark.parametrize("slew, load, wire", [(0.1, 0.02, 0.0), (1.0, 0.001, 0.005)])
def test_sta_chain_and_sdf_round_trip(tmp_path, slew, load, wire):
    case = case_chain(wire)
    figures, annotated = chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_NETLIST, "chain_case", slew, load,
                                            case.wires(), wire)
    chain.check_wires(case, figures)
    assert figures["wires"] == {("n1", side): wire for side in chain.SIDES}
    found = chain.stage_increments(case, figures)
    for edge, side in chain.PATHS:
        hand = hand_stages(slew, load, edge, side, wire)
        assert found[edge][side]["stages"] == pytest.approx(hand, abs=2e-6)
        assert figures["paths"][edge, side] == pytest.approx(sum(hand), abs=2e-6)
        assert annotated["paths"][edge, side] == pytest.approx(sum(hand), abs=2e-6)
    annotated_stages = chain.stage_increments(case, annotated)
    for edge, side in chain.PATHS:
        assert annotated_stages[edge][side]["stages"] == pytest.approx(found[edge][side]["stages"], abs=2e-6)
    sdf = (tmp_path / "chain.sdf").read_text()
    assert sdf.count("(IOPATH A Y") == 2


def test_sta_wire_changes_the_first_stage_only(tmp_path):
    bare, _ = chain.run_sta_pair(tmp_path / "bare", [CASE_LIBERTY], CASE_NETLIST, "chain_case", 0.1, 0.02, ["n1"], 0.0)
    wired, _ = chain.run_sta_pair(tmp_path / "wired", [CASE_LIBERTY], CASE_NETLIST, "chain_case", 0.1, 0.02, ["n1"],
                                  0.005)
    # cell_fall of case_inv_a takes 3.0 ns/pF, so 5 fF more on n1 adds 0.015 ns to u1 on the input rise
    first = chain.stage_increments(case_chain(), bare)["rise"]["max"]["stages"][0]
    assert chain.stage_increments(case_chain(0.005), wired)["rise"]["max"]["stages"][0] - first == \
        pytest.approx(0.015, abs=2e-6)


def test_sta_takes_a_side_input_tied_high(tmp_path):
    # case_inv_b given a B input and the function !(A&B), with B tied to 1'b1 in the netlist
    text = CASE_LIBERTY.read_text()
    start = text.index('cell ("case_inv_b")')
    pin = ('        pin ("B") {\n            direction : "input";\n            capacitance : 0.0028;\n'
           '            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n        }\n')
    cell = text[start:].replace('cell ("case_inv_b")', 'cell ("case_nand_b")', 1)
    cell = cell.replace('        pin ("Y") {', pin + '        pin ("Y") {', 1).replace('"(!A)"', '"(!(A&B))"', 1)
    library = tmp_path / "chain_case_const.lib"
    library.write_text(text[:start] + cell)
    figures, annotated = chain.run_sta_pair(tmp_path, [library], CASES / "chain_case_const.v", "chain_case_const",
                                            0.1, 0.02)
    for found in (figures, annotated):
        for edge, side in chain.PATHS:
            assert found["paths"][edge, side] == pytest.approx(hand_path(0.1, 0.02, edge, side), abs=2e-6)


def test_sta_warning_fails_end_to_end(tmp_path):
    broken = tmp_path / "chain_case.lib"
    broken.write_text(CASE_LIBERTY.read_text().replace('related_pin : "A";', 'related_pin : "B";', 1))
    with pytest.raises(ChainError, match="sta reported: Warning"):
        chain.run_sta_pair(tmp_path, [broken], CASE_NETLIST, "chain_case", 0.1, 0.02)


def test_sta_error_fails_end_to_end(tmp_path):
    with pytest.raises(ChainError, match="sta reported: Error"):
        chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_NETLIST, "no_such_top", 0.1, 0.02)
    with pytest.raises(ChainError, match="sta reported: Warning .* net 'n9' not found"):
        chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_NETLIST, "chain_case", 0.1, 0.02, ["n9"], 0.002)


@pytest.mark.parametrize("absent", ["continuous/models_fet.spice", "continuous/parameters_fet_tt.spice"])
def test_missing_kit_file_fails_before_the_run(tmp_path, absent):
    combined = tmp_path / "combined"
    names = [pattern.format(process="tt") for pattern in modelmod.FET_INCLUDES]
    for name in names:
        if name != absent:
            (combined / name).parent.mkdir(parents=True, exist_ok=True)
            (combined / name).write_text("* stand-in\n")
    section = "\n".join(f".include {name}" for name in names)
    (combined / "sky130.lib.spice").write_text(f".lib tt\n.param corner_factor=1\n{section}\n.endl tt\n")
    folder = tmp_path / "spice"
    with pytest.raises(ChainError, match=f"the FET part of process section tt cannot be written into {re.escape(str(folder))}: "
                                         f".*{absent}, included by section tt of .* is missing$"):
        chain.run_spice(read(DECK_NETLIST), SLEW_NS, LOAD_PF, TT, combined / "sky130.lib.spice", THRESHOLDS, folder)
    assert not (folder / "session.sp").exists()


# ngspice end to end

# second decks from a pulse source with the instance and wire lines written out, timed from the first and
# second crossing of every net, so that neither the port order, the wires nor the chain's sense comes from
# chain.py
SECOND_DECKS = {
    "inverters": ("inverters", ("zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1"), False,
                  ["x1 in vgnd vgnd vpwr vpwr n1 zc_inv_1", "x2 n1 vgnd vgnd vpwr vpwr n2 zc_inv_lvtn_1",
                   "x3 n2 vgnd vgnd vpwr vpwr n3 zc_inv_lvtp_1", "x4 n3 vgnd vgnd vpwr vpwr out zc_inv_1"]),
    "deck_case": (DECK_NETLIST, ("zc_nand2_1", "zc_nor2_1", "zc_inv_1"), True,
                  ["x1 in vpwr vgnd vgnd vpwr vpwr n1 zc_nand2_1", "x2 n1 vgnd vgnd vgnd vpwr vpwr n2 zc_nor2_1",
                   "x3 n2 vgnd vgnd vpwr vpwr out zc_inv_1"]),
    "fanout_case": (FANOUT_NETLIST, ("zc_inv_1", "zc_nor2_1", "zc_nand2_1"), True,
                    ["x1 in vgnd vgnd vpwr vpwr n1 zc_inv_1", "x2 vgnd n1 vgnd vgnd vpwr vpwr n2 zc_nor2_1",
                     "x3 n2 vpwr vgnd vgnd vpwr vpwr out zc_nand2_1", "xf0 in vpwr vgnd vgnd vpwr vpwr y0 zc_nand2_1",
                     "xf1a vpwr n1 vgnd vgnd vpwr vpwr y1a zc_nand2_1",
                     "xf1b n1 vgnd vgnd vgnd vpwr vpwr y1b zc_nor2_1", "xf2 n2 vgnd vgnd vpwr vpwr y2 zc_inv_1",
                     "cf0 y0 0 4f", "cf1a y1a 0 4f", "cf1b y1b 0 4f", "cf2 y2 0 4f"]),
    "miller": ("miller", ("zc_inv_1", "zc_nand2_1", "zc_inv_lvtp_2", "zc_nor2_1"), True,
               ["x1 in vgnd vgnd vpwr vpwr n1 zc_inv_1", "x2 n1 vpwr vgnd vgnd vpwr vpwr n2 zc_nand2_1",
                "x3 n2 vgnd vgnd vpwr vpwr n3 zc_inv_lvtp_2", "x4 n3 vgnd vgnd vgnd vpwr vpwr n4 zc_nor2_1",
                "x5 n4 vgnd vgnd vpwr vpwr out zc_inv_lvtp_2", "cw1 n1 0 2f", "cw2 n2 0 2f", "cw3 n3 0 2f",
                "cw4 n4 0 2f"]),
}


@pytest.mark.spice
@pytest.mark.parametrize("name", list(SECOND_DECKS))
def test_spice_chain_against_second_deck(tmp_path, name):
    source, cells, inverting, instances = SECOND_DECKS[name]
    if isinstance(source, Path):
        case = read(source, name, fanout_pf=FANOUT_PF if source == FANOUT_NETLIST else None)
    else:
        case = project_chain(source)
    assert case.inverting == inverting
    run = chain.spice_point(case, SLEW_NS, LOAD_PF, TT, models(), THRESHOLDS, tmp_path / "template")
    delays = chain.spice_delays(run, TT.vdd, case.inverting)
    stages = chain.spice_stages(run, case)
    assert (tmp_path / "template" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "template" / "tt.spice").read_text() == modelmod.fet_part(models(), "tt")
    assert (tmp_path / "template" / "session.sp").read_text().splitlines()[1] == '.include "tt.spice"'

    ramp = SLEW_NS / 0.6
    folder = chain.ROOT / "cells"
    nets = ["in"] + [f"n{number}" for number in range(1, len(case.stages))] + ["out"]
    lines = ["* second chain deck", f'.lib "{models()}" tt']
    lines += [f'.include "{folder}/{cell}.spice"' for cell in cells]
    lines += [".temp 25", "vpwr vpwr 0 1.8", "vgnd vgnd 0 0",
              f"vin in 0 pulse(0 1.8 0.5n {ramp}n {ramp}n 4n 20n)"] + instances
    lines += [f"cload out 0 {LOAD_PF}p", ".control", "tran 0.5p 10n 0 0.5p"]
    for net in nets:
        lines += [f"meas tran {net}_first when v({net})=0.9 cross=1",
                  f"meas tran {net}_second when v({net})=0.9 cross=2"]
    lines += ["meas tran out_start find v(out) at=0.4n", 'echo "zc: point = 0"', 'echo "zc: out_start = $&out_start"']
    names = ["out_start"]
    for net in nets:
        for crossing in ("first", "second"):
            lines += [f"let {net}_{crossing}_ns = {net}_{crossing} * 1e9",
                      f'echo "zc: {net}_{crossing}_ns = $&{net}_{crossing}_ns"']
            names.append(f"{net}_{crossing}_ns")
    lines += [".endc", ".end"]
    second = ngspice.run_session(tmp_path / "second", "\n".join(lines) + "\n", tuple(names)).points[0]

    assert second["out_start"] == pytest.approx(1.8 if inverting else 0.0, abs=0.01)
    for edge, crossing in (("rise", "first"), ("fall", "second")):
        assert delays[edge] == pytest.approx(second[f"out_{crossing}_ns"] - second[f"in_{crossing}_ns"], rel=0.01)
        for number, delay in enumerate(stages[edge], 1):
            hand = second[f"{nets[number]}_{crossing}_ns"] - second[f"{nets[number - 1]}_{crossing}_ns"]
            assert delay == pytest.approx(hand, abs=0.01 * delays[edge])


@pytest.mark.spice
def test_a_linear_pin_gives_its_own_value_back(tmp_path):
    # u2's pin is 9 fF to ground beside the 2 fF wire, so its delay-equivalent load is 9 fF on both edges
    project = spec.load()
    cell = dataclasses.replace(project.cells["zc_inv_1"], name="zc_case_cap", netlist=str(CAP_CELL))
    project = dataclasses.replace(project, cells=dict(project.cells, zc_case_cap=cell))
    case = chain.read_chain("cap_case", CAP_NETLIST, project, wire_pf=0.002)
    assert case.wires() == ["n1"]
    run = chain.spice_point(case, SLEW_NS, LOAD_PF, TT, models(), THRESHOLDS, tmp_path / "chain")
    spice = chain.spice_figures(run, case, TT.vdd)
    loads = chain.pin_loads(case, spice, SLEW_NS, TT, models(), THRESHOLDS, tmp_path / "loads")
    assert list(loads) == [2]
    for edge in chain.EDGES:
        assert loads[2][edge]["load_pf"] * 1e3 == pytest.approx(9.0, rel=0.01)
    bench = (tmp_path / "loads" / "u2_A" / "run01" / "session.sp").read_text()
    assert "cwire" not in bench
    assert f"cload out 0 {0.002 + chain.LOAD_FLOOR_PF:.9g}p" in bench


# fanout cells

def test_fanout_case_reads():
    case = read_fanout()
    assert [(stage.instance, stage.path_pin) for stage in case.stages] == [("u1", "A"), ("u2", "B"), ("u3", "A")]
    assert [(cell.instance, cell.path_pin, cell.nets[cell.path_pin]) for cell in case.fanouts] == [
        ("f0", "A", "in"), ("f1a", "B", "n1"), ("f1b", "A", "n1"), ("f2", "A", "n2")]
    assert case.fanout_nets() == ["y0", "y1a", "y1b", "y2"]
    assert [case.fanout_count(net) for net in case.nets()] == [1, 2, 1, 0]
    assert (case.wires(), case.fanout_pf, case.inverting) == (["n1", "n2"], FANOUT_PF, True)


@pytest.mark.parametrize("replacements, message", [
    ([("Y(y1a)", "Y(n2)")], ":10: net n2 is driven twice, by u2 and by f1a"),
    ([("Y(y0)", "Y(n1)")], ":8: net n1 is driven twice, by u1 and by f0"),
    ([("u3 (.A(n2), .B(1'b1)", "u3 (.A(n2), .B(y1a)")],
     ":13: u3 has A and B on nets, A driven by u2, B driven by f1a, but a stage or fanout cell has one input on a net"),
    ([("f1b (.A(n1), .B(1'b0)", "f1b (.A(n1), .B(n2)")],
     ":11: f1b has A and B on nets, A driven by u1, B driven by u2, but a stage or fanout cell has one input on a net"),
    ([("f0 (.A(in), .B(1'b1)", "f0 (.A(in), .B(in)")],
     ":8: f0 has A and B on nets, but a stage or fanout cell has one input on a net"),
    ([("f2 (.A(n2)", "f2 (.A(y1b)")], ": f2 not on the path from in to out and reading no net of it "
                                      "\\(f2 reads y1b from f1b\\)"),
    ([("wire n1, n2, y0, y1a, y1b, y2;", "wire n1, n2, y0, y1a, y1b, y2, z1, z2;"),
      ("endmodule", "  zc_inv_1 s1 (.A(y2), .Y(z1));\n  zc_inv_1 s2 (.A(z2), .Y(z1));\nendmodule")],
     "net z1 is driven twice, by s1 and by s2"),
    ([("wire n1, n2, y0, y1a, y1b, y2;", "wire n1, n2, y0, y1a, y1b, y2, z1;"),
      ("endmodule", "  zc_inv_1 s1 (.A(y2), .Y(z1));\nendmodule")],
     ": s1 not on the path from in to out and reading no net of it \\(s1 reads y2 from f2\\)"),
    ([("f2 (.A(n2)", "f2 (.A(out)")], "out feeds f2, the output port must end the path"),
    ([("f1a (.A(1'b1)", "f1a (.A(1'b0)")], ":10: f1a \\(zc_nand2_1\\) does not switch, its output holds 1"),
    ([("f1b (.A(n1), .B(1'b0), .Y(y1b))", "f1b (.A(n1), .B(1'b0))")], "pin Y of f1b \\(zc_nor2_1\\) is unconnected"),
])
def test_fanout_refusals_name_the_instance(tmp_path, replacements, message):
    with pytest.raises(ChainError, match=message):
        read_fanout(edited(tmp_path, replacements, FANOUT_NETLIST))


def test_path_that_loops_fails(tmp_path):
    netlist = edited(tmp_path, [("u1 (.A(in)", "u1 (.A(n2)"), ("f0 (.A(in)", "f0 (.A(n1)")], FANOUT_NETLIST)
    with pytest.raises(ChainError, match="the path back from out runs in a loop through u1, u2"):
        read_fanout(netlist)


def test_fanout_output_left_unloaded_fails():
    with pytest.raises(ChainError, match="fanout cells f0, f1a, f1b, f2 would drive unloaded nets, and chain "
                                         "fanout_case has no fanout_pf"):
        read(FANOUT_NETLIST, "fanout_case")


@pytest.mark.parametrize("value, passes", [(1e-6, True), (0.999, True), (0.0, False), (1.0, False), (-0.004, False),
                                           (True, False), ("0.004", False), (math.nan, False)])
def test_fanout_pf_just_inside_and_past(value, passes):
    if passes:
        assert read(FANOUT_NETLIST, fanout_pf=value).fanout_pf == value
    else:
        with pytest.raises(ChainError, match="not a capacitance above 0 and below 1 pF"):
            read(FANOUT_NETLIST, fanout_pf=value)


def test_fanout_pf_without_fanout_cells_fails(tmp_path):
    with pytest.raises(ChainError, match="chain case has fanout_pf 0.004 pF, but its netlist has no fanout cell"):
        read(DECK_NETLIST, fanout_pf=FANOUT_PF)
    library = library_with(tmp_path, CHAIN_ENTRY + "fanout_pf = 0.004\n")
    with pytest.raises(ChainError, match="chain miller has fanout_pf 0.004 pF, but its netlist has no fanout cell"):
        chain.chain_of(spec.load(library), "miller")


def test_deck_carries_the_fanout_cells_and_their_capacitors():
    text = chain.deck_text(read_fanout(), SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS)
    lines = text.splitlines()
    assert lines[0] == ("* zapincap timed chain fanout_case, in > zc_inv_1 > zc_nor2_1 > zc_nand2_1 > out, into a "
                        "load capacitor")
    start = lines.index("xu1 in vgnd vgnd vpwr vpwr n1 zc_inv_1")
    assert lines[start:start + 12] == [
        "xu1 in vgnd vgnd vpwr vpwr n1 zc_inv_1", "xu2 vgnd n1 vgnd vgnd vpwr vpwr n2 zc_nor2_1",
        "xu3 n2 vpwr vgnd vgnd vpwr vpwr out zc_nand2_1", "xf0 in vpwr vgnd vgnd vpwr vpwr y0 zc_nand2_1",
        "xf1a vpwr n1 vgnd vgnd vpwr vpwr y1a zc_nand2_1", "xf1b n1 vgnd vgnd vgnd vpwr vpwr y1b zc_nor2_1",
        "xf2 n2 vgnd vgnd vpwr vpwr y2 zc_inv_1", "cfanout_y0 y0 0 0.004p", "cfanout_y1a y1a 0 0.004p",
        "cfanout_y1b y1b 0 0.004p", "cfanout_y2 y2 0 0.004p", f"cload out 0 {LOAD_PF:.9g}p"]
    assert [line for line in lines if line.startswith(".include")][1:] == [
        f'.include "{chain.ROOT}/cells/{cell}.spice"' for cell in ("zc_inv_1", "zc_nor2_1", "zc_nand2_1")]
    assert [line.split()[2] for line in lines if line.startswith("meas tran delay")] == [
        f"delay{number}_{edge}" for number in (1, 2, 3) for edge in chain.EDGES]


def test_deck_carries_wires_beside_fanout_capacitors():
    case = dataclasses.replace(read_fanout(), wire_pf=0.002)
    lines = chain.deck_text(case, SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS).splitlines()
    assert [line for line in lines if line.startswith("c")] == [
        "cwire_n1 n1 0 0.002p", "cwire_n2 n2 0 0.002p", "cfanout_y0 y0 0 0.004p", "cfanout_y1a y1a 0 0.004p",
        "cfanout_y1b y1b 0 0.004p", "cfanout_y2 y2 0 0.004p", f"cload out 0 {LOAD_PF:.9g}p"]


def pwl_times(text):
    source = next(line for line in text.splitlines() if line.startswith("vin "))
    return [float(word.rstrip("n")) for word in source.split("(")[1].rstrip(")").split()[0::2]]


@pytest.mark.parametrize("name, settle", [("miller", 2.0), ("miller_long", 3.25), ("fanout", 9.25)])
def test_settling_time_grows_with_the_stage_count(name, settle):
    # 5 stages keep the fixed 2 ns, 13 and 37 stages take a quarter ns each
    times = pwl_times(chain.deck_text(project_chain(name), SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS))
    ramp = SLEW_NS / 0.6
    assert times[3] - times[2] == pytest.approx(settle + 2 * ramp + 100.0 * LOAD_PF)


def test_truncated_chain_keeps_the_fanout_cells_of_its_nets():
    case = read_fanout()
    driven = chain.truncated(case, 1)
    assert [(cell.instance, cell.nets[cell.path_pin]) for cell in driven.fanouts] == [
        ("f0", "in"), ("f1a", "out"), ("f1b", "out")]
    assert (driven.fanout_pf, driven.wires(), driven.fanout_nets()) == (FANOUT_PF, [], ["y0", "y1a", "y1b"])
    driven = chain.truncated(case, 2)
    assert [(cell.instance, cell.nets[cell.path_pin]) for cell in driven.fanouts] == [
        ("f0", "in"), ("f1a", "n1"), ("f1b", "n1"), ("f2", "out")]
    assert case.fanouts[3].nets["A"] == "n2"
    lines = chain.deck_text(driven, SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS).splitlines()
    assert "xf2 out vgnd vgnd vpwr vpwr y2 zc_inv_1" in lines
    assert "cfanout_y2 y2 0 0.004p" in lines


def fanout_figures(held, nets=("y1",)):
    return {"fanouts": {(net, side): held for net in nets for side in chain.SIDES}}


def case_fanout_chain(fanout_pf=FANOUT_PF):
    case = case_chain()
    cell = case_stage(3, "case_inv_b", "n1", "y1")
    cell.instance = "f1"
    return dataclasses.replace(case, fanouts=[cell], fanout_pf=fanout_pf)


@pytest.mark.parametrize("held, passes", [(0.004, True), (0.0040009, True), (0.0039991, True), (0.0040011, False),
                                          (0.0039989, False)])
def test_fanout_load_held_by_sta_just_inside_and_past(held, passes):
    if passes:
        chain.check_fanouts(case_fanout_chain(), fanout_figures(held))
    else:
        with pytest.raises(ChainError, match="sta holds a max capacitance of .* pF on fanout output y1, "
                                             "library.toml gives 0.004 pF"):
            chain.check_fanouts(case_fanout_chain(), fanout_figures(held))


def test_fanout_load_missing_or_on_another_net_fails():
    lines = log_for(case_chain(), CASE_ARRIVALS) + "chain: fanout y1 max = 0.004000\n"
    figures = chain.parse_sta_log(lines)
    assert figures["fanouts"] == {("y1", "max"): 0.004}
    with pytest.raises(ChainError, match="sta printed no min fanout capacitance of y1"):
        chain.check_fanouts(case_fanout_chain(), figures)
    with pytest.raises(ChainError, match="sta printed no max fanout capacitance of y1"):
        chain.check_fanouts(case_fanout_chain(), {"fanouts": {}})
    with pytest.raises(ChainError, match="sta printed a fanout capacitance of n1, y9, no fanout output of chain case"):
        chain.check_fanouts(case_fanout_chain(), fanout_figures(0.004, ("y1", "y9", "n1")))
    with pytest.raises(ChainError, match="sta printed a fanout capacitance of y1, no fanout output"):
        chain.check_fanouts(case_chain(), fanout_figures(0.004))


@pytest.mark.parametrize("line, message", [
    ("chain: fanout y1 max = 0.004000\nchain: fanout y1 max = 0.004000",
     "max fanout capacitance of y1 is printed twice"),
    ("chain: fanout y1 max = abc", "not a number"),
    ("chain: fanout y1 max = -0.004", "must be a positive figure"),
    ("chain: fanout y1 max 0.004", "garbled chain line"),
    ("chain: fanout y1 typ = 0.004", "garbled chain line"),
])
def test_fanout_line_garbled_fails(line, message):
    with pytest.raises(ChainError, match=message):
        chain.parse_sta_log(case_log() + line + "\n")


@pytest.mark.parametrize("wire", [0.0, 0.002])
def test_sta_fanout_cell_loads_the_first_stage(tmp_path, wire):
    # u1 drives the pins of u2 and f1, both case_inv_b at the same edge and range end, and the fanout
    # capacitor on y1 reaches f1's delay alone
    case = case_fanout_chain()
    figures, annotated = chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_FANOUT_NETLIST, "chain_case_fanout", 0.1,
                                            0.02, ["n1"], wire, ["y1"], FANOUT_PF)
    chain.check_fanouts(case, figures)
    chain.check_wires(dataclasses.replace(case, wire_pf=wire), figures)
    found = chain.stage_increments(case, figures)
    for edge, side in chain.PATHS:
        middle = other(edge)
        low, high = CASE_INV_B_RANGES[middle]
        pin = high if side == "max" else low
        hand = hand_stages(0.1, 0.02, edge, side, wire + pin)
        assert found[edge][side]["stages"] == pytest.approx(hand, abs=2e-6)
        assert annotated["paths"][edge, side] == pytest.approx(sum(hand), abs=2e-6)
    sdf = (tmp_path / "chain.sdf").read_text()
    assert sdf.count("(IOPATH A Y") == 3


# the long chains

def test_fanout_chain_of_the_project():
    fanout = project_chain("fanout")
    assert fanout.top == "zc_chain_fanout"
    assert len(fanout.stages) == 37 and len(fanout.fanouts) == 90
    assert fanout.stages[0].cell == "zc_inv_1"
    assert {stage.cell for stage in fanout.stages[1:]} == {"zc_nand2_1", "zc_nor2_1"}
    assert {(stage.cell, stage.path_pin) for stage in fanout.stages[1:]} == {
        (cell, pin) for cell in ("zc_nand2_1", "zc_nor2_1") for pin in ("A", "B")}
    assert {(cell.cell, cell.path_pin) for cell in fanout.fanouts} == {
        (cell, pin) for cell in ("zc_nand2_1", "zc_nor2_1") for pin in ("A", "B")}
    assert [fanout.fanout_count(net) for net in fanout.wires()] == [3, 2] * 18
    assert fanout.fanout_count("in") == fanout.fanout_count("out") == 0
    level = {"zc_nand2_1": "1'b1", "zc_nor2_1": "1'b0"}
    for cell in fanout.stages[1:] + fanout.fanouts:
        side = "B" if cell.path_pin == "A" else "A"
        assert cell.nets[side] == level[cell.cell], cell.instance
    assert (fanout.wire_pf, fanout.fanout_pf, fanout.inverting) == (0.0, 0.004, True)


def test_fanout_netlist_is_its_generator_output():
    script = chain.ROOT / "sta" / "write_chain_fanout.py"
    namespace = runpy.run_path(str(script))
    assert namespace["text"]() == (chain.ROOT / "sta" / "chain_fanout.v").read_text()
    assert (chain.ROOT / "sta" / "chain_fanout.v").read_text().startswith(
        "// generated by sta/write_chain_fanout.py")


def test_miller_long_chain_of_the_project():
    long = project_chain("miller_long")
    assert long.top == "zc_chain_miller_long"
    assert [stage.cell for stage in long.stages] == ["zc_inv_1"] + ["zc_nand2_1", "zc_inv_lvtp_2"] * 6
    assert all(stage.nets["B"] == "1'b1" for stage in long.stages[1::2])
    assert (long.wire_pf, long.wires(), long.fanouts, long.inverting) == (
        0.002, [f"n{number}" for number in range(1, 13)], [], True)


@pytest.mark.parametrize("entry, message", [
    ("fanout_pf = 0.0\n", "has fanout_pf 0.0, not a capacitance above 0 and below 1 pF"),
    ("fanout_pf = 1.0\n", "has fanout_pf 1.0"),
    ("fanout_pf = -0.004\n", "has fanout_pf -0.004"),
    ("fanout_pf = \"0.004\"\n", "has fanout_pf '0.004'"),
    ("fanout_pf = true\n", "has fanout_pf True"),
    ("fanout_pf = nan\n", "has fanout_pf nan"),
    ("ci_loads = \"no\"\n", "has ci_loads 'no', not true or false"),
    ("ci_loads = 0\n", "has ci_loads 0, not true or false"),
])
def test_chain_table_fanout_pf_and_ci_loads_refused(tmp_path, entry, message):
    with pytest.raises(spec.SpecError, match=f"chain miller {message}"):
        spec.load(library_with(tmp_path, CHAIN_ENTRY + entry))


@pytest.mark.parametrize("entry, value", [("fanout_pf = 0.999\n", 0.999), ("fanout_pf = 1e-6\n", 1e-6)])
def test_chain_table_fanout_pf_just_inside(tmp_path, entry, value):
    assert spec.load(library_with(tmp_path, CHAIN_ENTRY + entry)).chains["miller"].fanout_pf == value


# samples and the ngspice run of a chain, with the written Liberty sample in lib/

OWN_SAMPLE = chain.ROOT / "lib" / "zc_own_tt.lib"


def canned_log(case):
    # every stage 0.06 ns on both edges, the output settled at the rails of the chain's sense
    high = 1.8 if case.inverting else 0.0
    total = 0.06 * len(case.stages)
    figures = dict(rise_ns=total, fall_ns=total, out_before_rise=high, out_before_fall=1.8 - high, out_at_end=high)
    figures.update({chain.stage_name(number, edge): 0.06 for number in range(1, len(case.stages) + 1)
                    for edge in chain.EDGES})
    return "zc: point = 0\n" + "".join(f"zc: {name} = {value:.6g}\n" for name, value in figures.items())


def canned_sessions(monkeypatch, logs):
    """ngspice runs that parse a given log in place of simulating, by the chain's first stage count."""
    def run_session(folder, deck_text, expected, **options):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "session.sp").write_text(deck_text)
        text = logs[len(expected)]
        return ngspice.Session(folder=folder, points=ngspice.parse_log(text, expected, source=str(folder)))
    monkeypatch.setattr(ngspice, "run_session", run_session)


@pytest.mark.parametrize("old, new, message", [
    ("zc: delay17_fall_ns = 0.06\n", "", "point misses delay17_fall_ns"),
    ("zc: delay17_fall_ns = 0.06", "zc: delay17_fall_ns = 0.06 ns", "garbled measurement line"),
    ("zc: delay17_fall_ns = 0.06", "zc: delay17_fall_ns = nan", "delay17_fall_ns is not finite"),
    ("zc: out_at_end = 1.8", "zc: out_at_end = 0.9", "out_at_end is 0.9 V"),
    ("zc: delay17_fall_ns = 0.06", "zc: delay17_fall_ns = 0.07", "the stage delays after the input fall add up to"),
])
def test_missing_or_garbled_measurement_fails_the_chain_by_name(tmp_path, monkeypatch, old, new, message):
    fanout, miller = project_chain("fanout"), project_chain("miller")
    logs = {len(chain.spice_names(case)): canned_log(case) for case in (fanout, miller)}
    key = len(chain.spice_names(fanout))
    assert old in logs[key]
    logs[key] = logs[key].replace(old, new)
    canned_sessions(monkeypatch, logs)
    monkeypatch.setattr(chain, "pin_loads", lambda *arguments: {})
    with pytest.raises(ChainError) as caught:
        chain.run_all(names=["miller", "fanout"], liberty=[OWN_SAMPLE], runs=tmp_path / "runs",
                      reports=tmp_path / "reports", sample="ci")
    assert caught.value.failed == ["fanout"]
    assert re.match(f"chain fanout: .*{message}", str(caught.value))
    assert {row["chain"] for row in caught.value.rows} == {"miller"}
    assert not (tmp_path / "reports" / "chain_fanout.txt").exists()


@pytest.mark.parametrize("sample", ["ci", "all"])
def test_ci_sample_leaves_the_loads_of_the_long_chains(tmp_path, monkeypatch, sample):
    fanout, miller = project_chain("fanout"), project_chain("miller")
    canned_sessions(monkeypatch, {len(chain.spice_names(case)): canned_log(case) for case in (fanout, miller)})
    searched = []

    def pin_loads(case, *arguments):
        searched.append(case.name)
        raise ChainError("searches stop here")

    monkeypatch.setattr(chain, "pin_loads", pin_loads)
    with pytest.raises(ChainError) as caught:
        chain.run_all(names=["fanout", "miller"], liberty=[OWN_SAMPLE], runs=tmp_path / "runs",
                      reports=tmp_path / "reports", sample=sample)
    assert searched == (["fanout", "miller"] if sample == "all" else ["miller"])
    assert caught.value.failed == searched
    rows = caught.value.rows
    assert [(row["chain"], row["edge"], row["side"]) for row in rows] == [
        (name, edge, side) for name in ("fanout", "miller") for edge, side in chain.PATHS]
    assert [row["loads_left"] for row in rows] == [chain.LOADS_LEFT if sample == "ci" else ""] * 4 + [""] * 4
    report = (tmp_path / "reports" / "chain_fanout.txt").read_text()
    assert "90 fanout cells on 36 nets of the path, 0.004 pF on each fanout output in both tools" in report
    if sample == "ci":
        assert report.count("none  not searched") == 72
        assert "delay-equivalent loads not searched in the ci sample: library.toml sets ci_loads = false" in report
    else:
        assert "not searched" not in report
        assert "delay-equivalent loads failed: searches stop here" in report


def test_unknown_sample_fails(tmp_path):
    with pytest.raises(ChainError, match="chain fanout: sample 'some' is neither ci nor all"):
        chain.run_chain("fanout", sample="some", runs=tmp_path / "runs", reports=tmp_path / "reports")


@pytest.mark.spice
def test_a_linear_pin_beside_a_fanout_pin_gives_its_own_value_back(tmp_path):
    # f1's 9 fF stays on n1 in every search run, so u2's pin is 9 fF again and not the 18 fF of both pins
    project = spec.load()
    cell = dataclasses.replace(project.cells["zc_inv_1"], name="zc_case_cap", netlist=str(CAP_CELL))
    project = dataclasses.replace(project, cells=dict(project.cells, zc_case_cap=cell))
    case = chain.read_chain("cap_fanout_case", CASES / "chain_cap_fanout_case.v", project, wire_pf=0.002,
                            fanout_pf=FANOUT_PF)
    assert [cell.instance for cell in case.fanouts] == ["f1"]
    run = chain.spice_point(case, SLEW_NS, LOAD_PF, TT, models(), THRESHOLDS, tmp_path / "chain")
    spice = chain.spice_figures(run, case, TT.vdd)
    loads = chain.pin_loads(case, spice, SLEW_NS, TT, models(), THRESHOLDS, tmp_path / "loads")
    for edge in chain.EDGES:
        assert loads[2][edge]["load_pf"] * 1e3 == pytest.approx(9.0, rel=0.01)
    bench = (tmp_path / "loads" / "u2_A" / "run01" / "session.sp").read_text().splitlines()
    assert "xf1 out vgnd vgnd vpwr vpwr y1 zc_case_cap" in bench
    assert "cfanout_y1 y1 0 0.004p" in bench


# libraries without capacitance ranges

def test_copies_without_ranges_keep_every_other_line(tmp_path):
    written = tmp_path / "written"
    written.mkdir()
    source = written / "zc_case.lib"
    source.write_text('library (x) {\n  pin ("A") {\n    capacitance : 0.002;\n    rise_capacitance : 0.0021;\n'
                      '    rise_capacitance_range (0.0018, 0.0022);\n    fall_capacitance_range(0.0017, 0.0019);\n'
                      '  }\n}\n')
    copies = chain.without_ranges([source], tmp_path / "plain")
    assert copies == [tmp_path / "plain" / "zc_case.lib"]
    assert copies[0].read_text() == ('library (x) {\n  pin ("A") {\n    capacitance : 0.002;\n'
                                     '    rise_capacitance : 0.0021;\n  }\n}\n')
    assert "range" in source.read_text()


def test_copies_without_ranges_need_the_written_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        chain.without_ranges([tmp_path / "missing.lib"], tmp_path / "plain")


def test_two_libraries_of_one_name_fail(tmp_path):
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "zc.lib").write_text("library (x) {\n}\n")
    with pytest.raises(ChainError, match="two Liberty files are named zc.lib"):
        chain.without_ranges([tmp_path / "one" / "zc.lib", tmp_path / "two" / "zc.lib"], tmp_path / "plain")
