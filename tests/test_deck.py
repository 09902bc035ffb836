import re
from pathlib import Path

import pytest

from zapincap import spec
from zapincap.sim import cells, deck, direct, models, ngspice
from zapincap.sim.cells import NetlistError
from zapincap.sim.deck import DeckError, Point, SessionPlan

ROOT = Path(__file__).resolve().parent.parent
TT = spec.Corner("tt", "tt_025C_1v80", "tt", 1.8, 25.0)
INV = spec.Cell("zc_inv_1", "own", "cells/zc_inv_1.spice", ["A"], "Y", "!A", "sky130_fd_sc_hd__inv_1",
                "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
NOR = spec.Cell("zc_nor2_1", "own", "cells/zc_nor2_1.spice", ["A", "B"], "Y", "!(A|B)", "sky130_fd_sc_hd__nor2_1",
                "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# slews from 1 ps to 18 ns and loads from 0 to 2 pF, well past the kit's index
SLEWS_NS = [0.001 * 10 ** (k / 4) for k in range(18)]
LOADS_PF = [0.0, 0.0005, 0.005, 0.05, 0.5, 2.0]


# the slew, delay and input thresholds of the sky130_fd_sc_hd header, in percent (checked against the kit below)
KIT = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
       "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
       "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
       "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}
# made-up asymmetric thresholds: 10 to 70 percent on both edges, 40 and 60 percent delay levels
SKEWED = dict(KIT, slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
              slew_upper_threshold_pct_rise=70.0, slew_upper_threshold_pct_fall=70.0,
              input_threshold_pct_rise=40.0, input_threshold_pct_fall=60.0,
              output_threshold_pct_rise=40.0, output_threshold_pct_fall=60.0)
# made-up thresholds off the equal ramp segments: window fractions 0.12, 0.67 (rise) and 0.33, 0.88 (fall)
OFF_GRID = dict(KIT, slew_lower_threshold_pct_rise=12.0, slew_lower_threshold_pct_fall=12.0,
                slew_upper_threshold_pct_rise=67.0, slew_upper_threshold_pct_fall=67.0)


def plan(points, edge="rise", thresholds=KIT, cell=INV):
    return SessionPlan(cell, "A", edge, {}, TT, ROOT / "cells" / f"{cell.name}.spice", models.fet_part_path(TT.process),
                       points, thresholds)


def test_kit_thresholds_are_the_header_values(header):
    assert {name: header["thresholds"][name] for name in KIT} == KIT


# rendering

def test_render_fills_every_placeholder():
    assert deck.render("r1 {{a}} {{ b }} {{a}}", {"a": "n1", "b": 2}) == "r1 n1 2 n1"


def test_unknown_placeholder_fails():
    with pytest.raises(DeckError, match="placeholder load has no value"):
        deck.render("c1 out 0 {{load}} {{slew}}", {"slew": 1})


def test_unused_value_fails():
    with pytest.raises(DeckError, match="values not used by the template: temp"):
        deck.render("c1 out 0 {{load}}", {"load": 1, "temp": 25})


def test_session_deck_leaves_no_placeholder():
    text, rising_out = deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0), Point(0.3, 0.05, 0.03, -0.03)]))
    assert not rising_out
    assert "{{" not in text and "}}" not in text
    assert "compose load_list values (5e-15) (5e-14)" in text
    assert "compose pparam_list values (0) (-0.03)" in text
    assert "alterparam sw_vth0_sky130_fd_pr__nfet_01v8 = $&nparam" in text


def test_session_deck_refuses_bad_edge_and_empty_plan():
    with pytest.raises(DeckError, match="edge must be rise or fall"):
        deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge="up"))
    with pytest.raises(DeckError, match="no points"):
        deck.session_deck(plan([]))


# the edge window between the slew thresholds

def deck_lines(text):
    return [line.strip() for line in text.splitlines()]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_session_deck_window_at_the_kit_thresholds(edge):
    # a falling input crosses 80 percent at 0.2 of its ramp and 20 percent at 0.8, so both edges read 0.2, 0.8
    text, _ = deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge))
    lines = deck_lines(text)
    assert "let ramp = slew_list[$k] / 0.6" in lines
    assert "let t_window_begin = t_start + 0.2 * ramp" in lines
    assert "let t_window_end = t_start + 0.8 * ramp" in lines
    # both ends of the window are knots of the input ramp
    assert "let ramp_4 = t_start + 0.2 * ramp" in lines
    assert "let ramp_16 = t_start + 0.8 * ramp" in lines
    assert "meas tran q_edge integ i(vam) from=$&t_window_begin to=$&t_window_end" in lines
    assert "meas tran q_edge_hold integ i(vam) from=$&t_window_begin to=$&t_window_end" in lines
    assert "meas tran q_ramp integ i(vam) from=$&t_start to=$&t_end" in lines
    assert "meas tran q_ramp_hold integ i(vam) from=$&t_start to=$&t_end" in lines
    out = "fall" if edge == "rise" else "rise"
    assert f"meas tran delay trig v(pin) val=0.9 {edge}=1 targ v(out) val=0.9 {out}=1" in lines
    first, second = ("1.44", "0.36") if out == "fall" else ("0.36", "1.44")
    assert f"meas tran transition trig v(out) val={first} {out}=1 targ v(out) val={second} {out}=1" in lines


@pytest.mark.parametrize("edge, begin, end", [("rise", "0.1", "0.7"), ("fall", "0.3", "0.9")])
def test_session_deck_window_at_skewed_thresholds(edge, begin, end):
    text, _ = deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=SKEWED))
    lines = deck_lines(text)
    assert "let ramp = slew_list[$k] / 0.6" in lines
    assert f"let t_window_begin = t_start + {begin} * ramp" in lines
    assert f"let t_window_end = t_start + {end} * ramp" in lines
    assert f"let ramp_{round(float(begin) * 20)} = t_start + {begin} * ramp" in lines
    assert f"let ramp_{round(float(end) * 20)} = t_start + {end} * ramp" in lines
    # the delay levels come from the input and output thresholds, the transition from the output's slew ones
    if edge == "rise":
        assert "meas tran delay trig v(pin) val=0.72 rise=1 targ v(out) val=1.08 fall=1" in lines
        assert "meas tran transition trig v(out) val=1.26 fall=1 targ v(out) val=0.18 fall=1" in lines
    else:
        assert "meas tran delay trig v(pin) val=1.08 fall=1 targ v(out) val=0.72 rise=1" in lines
        assert "meas tran transition trig v(out) val=0.18 rise=1 targ v(out) val=1.26 rise=1" in lines


@pytest.mark.parametrize("edge, begin, end", [("rise", "0.12", "0.67"), ("fall", "0.33", "0.88")])
def test_session_deck_adds_knots_at_an_off_grid_window(edge, begin, end):
    text, _ = deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=OFF_GRID))
    lines = deck_lines(text)
    assert "let ramp = slew_list[$k] / 0.55" in lines
    assert f"let t_window_begin = t_start + {begin} * ramp" in lines
    assert f"let t_window_end = t_start + {end} * ramp" in lines
    knots = [line for line in lines if re.fullmatch(r"let ramp_\d+ = t_start \+ \S+ \* ramp", line)]
    assert len(knots) == deck.RAMP_SEGMENTS - 1 + 2
    assert sum(line.endswith(f"+ {begin} * ramp") or line.endswith(f"+ {end} * ramp") for line in knots) == 2


@pytest.mark.parametrize("thresholds, edge, begin, end", [(KIT, "rise", "0.2", "0.8"), (KIT, "fall", "0.2", "0.8"),
                                                        (SKEWED, "rise", "0.1", "0.7"),
                                                        (SKEWED, "fall", "0.3", "0.9")])
def test_direct_deck_window_at_the_thresholds(thresholds, edge, begin, end):
    text = direct.direct_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=thresholds))
    lines = deck_lines(text)
    assert "{{" not in text and "}}" not in text
    assert "let edge_length = table_slew[$index] / 0.6" in lines
    assert f"let lower_cross = edge_begin + {begin} * edge_length" in lines
    assert f"let upper_cross = edge_begin + {end} * edge_length" in lines
    assert "meas tran charge_window integ i(vmeter) from=$&lower_cross to=$&upper_cross" in lines
    assert "meas tran charge_ramp integ i(vmeter) from=$&edge_begin to=$&edge_finish" in lines
    assert 'echo "zc: q_edge = $&charge_window"' in lines
    assert 'echo "zc: q_ramp = $&charge_ramp"' in lines


def test_slew_window_of_the_kit():
    assert deck.slew_window(KIT, "rise") == pytest.approx((0.6, 0.2, 0.8))
    assert deck.slew_window(KIT, "fall") == pytest.approx((0.6, 0.2, 0.8))


def test_slew_window_of_skewed_thresholds():
    # a falling input passes 70 percent at 0.3 of its ramp and 10 percent at 0.9
    assert deck.slew_window(SKEWED, "rise") == pytest.approx((0.6, 0.1, 0.7))
    assert deck.slew_window(SKEWED, "fall") == pytest.approx((0.6, 0.3, 0.9))
    # each edge reads its own thresholds
    mixed = dict(KIT, slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=90.0,
                 slew_upper_threshold_pct_rise=90.0)
    assert deck.slew_window(mixed, "rise") == pytest.approx((0.7, 0.2, 0.9))
    assert deck.slew_window(mixed, "fall") == pytest.approx((0.6, 0.1, 0.7))


def test_plan_window_follows_its_edge():
    assert plan([], edge="rise", thresholds=SKEWED).window == pytest.approx((0.6, 0.1, 0.7))
    assert plan([], edge="fall", thresholds=SKEWED).window == pytest.approx((0.6, 0.3, 0.9))


def test_output_and_input_levels():
    # a rising output crosses its lower slew threshold first, a falling one its upper
    delay, levels = deck.output_levels(SKEWED, True, 1.8)
    assert (delay, *levels) == pytest.approx((0.72, 0.18, 1.26))
    delay, levels = deck.output_levels(SKEWED, False, 1.8)
    assert (delay, *levels) == pytest.approx((1.08, 1.26, 0.18))
    assert deck.input_level(SKEWED, "rise", 1.8) == pytest.approx(0.72)
    assert deck.input_level(SKEWED, "fall", 1.8) == pytest.approx(1.08)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_plan_without_thresholds_fails(edge):
    bare = SessionPlan(INV, "A", edge, {}, TT, ROOT / "cells" / "zc_inv_1.spice", models.fet_part_path(TT.process),
                       [Point(0.1, 0.005, 0.0, 0.0)])
    for make in (deck.session_deck, direct.direct_deck):
        with pytest.raises(DeckError, match="from the kit header"):
            make(bare)
    with pytest.raises(DeckError, match="from the kit header"):
        bare.window
    # thresholds of one edge do not stand in for the other's
    rise_only = {name: value for name, value in KIT.items() if name.endswith("rise")}
    partial = plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=rise_only)
    with pytest.raises(DeckError, match="from the kit header"):
        deck.session_deck(partial)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(20.0, 100.5), (-0.5, 80.0), (20.0, 120.0)])
def test_threshold_outside_percent_fails(edge, lower, upper):
    thresholds = dict(KIT, **{f"slew_lower_threshold_pct_{edge}": lower, f"slew_upper_threshold_pct_{edge}": upper})
    with pytest.raises(DeckError, match="outside 0 to 100 percent"):
        deck.slew_window(thresholds, edge)
    with pytest.raises(DeckError, match="outside 0 to 100 percent"):
        deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=thresholds))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(50.0, 50.0), (80.0, 20.0)])
def test_lower_threshold_not_below_upper_fails(edge, lower, upper):
    thresholds = dict(KIT, **{f"slew_lower_threshold_pct_{edge}": lower, f"slew_upper_threshold_pct_{edge}": upper})
    with pytest.raises(DeckError, match=f"slew thresholds of the {edge} edge need lower below upper"):
        deck.slew_window(thresholds, edge)
    for make in (lambda p: deck.session_deck(p), direct.direct_deck):
        with pytest.raises(DeckError, match="need lower below upper"):
            make(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=thresholds))


@pytest.mark.parametrize("name, edge", [("input_threshold_pct_rise", "rise"),
                                        ("output_threshold_pct_rise", "fall"),
                                        ("slew_upper_threshold_pct_rise", "fall")])
def test_delay_or_output_threshold_past_100_fails(name, edge):
    # a falling input reads the rising output's delay and transition thresholds
    with pytest.raises(DeckError, match=f"{name} 101.0 is outside 0 to 100 percent"):
        deck.session_deck(plan([Point(0.1, 0.005, 0.0, 0.0)], edge=edge, thresholds=dict(KIT, **{name: 101.0})))


# vectors for compose

def test_vector_brackets_every_value():
    assert deck.vector([1.0, -2.0, 3e-12, -4.5e-15]) == "(1) (-2) (3e-12) (-4.5e-15)"


def compose_deck(values, take="mean(list)"):
    return (f"* compose\nr1 a 0 1\n.control\ncompose list values {values}\nlet count = length(list)\n"
            f"let taken = {take}\necho \"zc: point = 0\"\necho \"zc: count = $&count\"\n"
            "echo \"zc: taken = $&taken\"\nquit\n.endc\n.end\n")


@pytest.mark.spice
def test_ngspice_composes_a_bare_list_into_one_difference(tmp_path):
    session = ngspice.run_session(tmp_path, compose_deck("1 -2"), ("count", "taken"))
    assert session.points == [{"count": 1.0, "taken": -1.0}]


@pytest.mark.spice
def test_ngspice_composes_a_bracketed_list_value_by_value(tmp_path):
    session = ngspice.run_session(tmp_path, compose_deck(deck.vector([1.0, -2.0])), ("count", "taken"))
    assert session.points == [{"count": 2.0, "taken": -0.5}]


@pytest.mark.spice
def test_ngspice_indexes_a_one_value_list(tmp_path):
    session = ngspice.run_session(tmp_path, compose_deck(deck.vector([2e-10]), "list[0]"), ("count", "taken"))
    assert session.points[0]["taken"] == 2e-10


# values ngspice reports having applied

WANTED = Point(slew=0.3, load=0.05, nparam=0.03, pparam=-0.03)
SPAN = 0.6
APPLIED = {"nparam": 0.03, "pparam": -0.03, "ramp": 0.5e-9, "load": 5e-14, "temp": 25.0}
TEMP = 25.0


def tolerance(name):
    value = APPLIED[name]
    return 1e-5 * abs(value) + deck.APPLIED_FLOORS.get(name, 0.0)


@pytest.mark.parametrize("name", deck.APPLIED_NAMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_applied_within_tolerance_passes(name, sign):
    deck.check_applied(dict(APPLIED, **{name: APPLIED[name] + sign * 0.99 * tolerance(name)}), WANTED, SPAN, TEMP)


@pytest.mark.parametrize("name", deck.APPLIED_NAMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_applied_just_outside_tolerance_fails(name, sign):
    with pytest.raises(DeckError, match=f"ngspice applied {name}"):
        deck.check_applied(dict(APPLIED, **{name: APPLIED[name] + sign * 1.01 * tolerance(name)}), WANTED, SPAN, TEMP)


def test_applied_nominal_parameter_zero():
    point = Point(0.3, 0.05, 0.0, 0.0)
    deck.check_applied(dict(APPLIED, nparam=0.99e-6, pparam=-0.99e-6), point, SPAN, TEMP)
    with pytest.raises(DeckError, match="ngspice applied pparam"):
        deck.check_applied(dict(APPLIED, nparam=0.0, pparam=-1.01e-6), point, SPAN, TEMP)


def test_applied_ramp_follows_the_span():
    # a 10-90 percent slew of 0.3 ns is a ramp of 0.375 ns, not the 20-80 percent one's 0.5 ns
    deck.check_applied(dict(APPLIED, ramp=0.375e-9), WANTED, 0.8, TEMP)
    with pytest.raises(DeckError, match="ngspice applied ramp 5e-10, not 3.75e-10"):
        deck.check_applied(APPLIED, WANTED, 0.8, TEMP)


# breakpoints

def knot_times(lines, pwl, known):
    """Times of a PWL list as ngspice reads them after substituting the let values."""
    values = dict(known)
    for line in lines.splitlines():
        match = re.fullmatch(r"\s*let (\w+) = (\w+) \+ (\S+) \* (\w+)(\[\$index\])?", line)
        assert match, line
        target, base, factor, scale = match.group(1, 2, 3, 4)
        values[target] = values[base] + float(factor) * values[scale]
    times = []
    for word in pwl.split()[0::2]:
        value = values[word[2:]] if word.startswith("$&") else float(word)
        # ngspice substitutes $& values with six significant digits
        times.append(float(f"{value:.5e}"))
    return times


@pytest.mark.spice
def test_ngspice_substitutes_six_significant_digits(tmp_path):
    text = ("* digits\nr1 a 0 1\n.control\nlet t = 1.23456789e-9\necho \"zc: point = 0\"\n"
            "echo \"zc: t = $&t\"\nquit\n.endc\n.end\n")
    assert ngspice.run_session(tmp_path, text, ("t",)).points == [{"t": 1.23457e-9}]


def strictly_increasing(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


def session_knot_times(lines, pwl, slew, load, span):
    ramp = slew / span * 1e-9
    settle = deck.settle_ns(load) * 1e-9
    t_start = deck.LEAD_NS * 1e-9
    known = {"t_start": t_start, "ramp": ramp, "settle": settle,
             "t_end": t_start + ramp, "t_far": t_start + ramp + settle}
    return knot_times(lines, pwl, known)


@pytest.mark.parametrize("edge", [(0.0, 1.8), (1.6, 0.0)])
def test_session_breakpoints_strictly_increasing(edge):
    lines, pwl = deck.breakpoints(*edge)
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            times = session_knot_times(lines, pwl, slew, load, 0.6)
            assert len(times) == deck.RAMP_SEGMENTS + deck.SETTLE_POINTS + 3
            assert strictly_increasing(times), (slew, load, times)


@pytest.mark.parametrize("thresholds, edge, added", [(KIT, "rise", 0), (KIT, "fall", 0), (SKEWED, "rise", 0),
                                                     (SKEWED, "fall", 0), (OFF_GRID, "rise", 2),
                                                     (OFF_GRID, "fall", 2)])
def test_session_breakpoints_with_window_strictly_increasing(thresholds, edge, added):
    # window fractions on the equal segments add no knot, others add one each
    span, begin, end = deck.slew_window(thresholds, edge)
    levels = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    lines, pwl = deck.breakpoints(*levels, (begin, end))
    assert deck.ramp_fractions((begin, end)) == sorted(deck.ramp_fractions((begin, end)))
    assert {round(begin, 12), round(end, 12)} <= set(deck.ramp_fractions((begin, end)))
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            times = session_knot_times(lines, pwl, slew, load, span)
            assert len(times) == deck.RAMP_SEGMENTS + deck.SETTLE_POINTS + 3 + added
            assert strictly_increasing(times), (slew, load, times)
            # the window ends fall on knots, as ngspice places them
            t_start = deck.LEAD_NS * 1e-9
            ramp = slew / span * 1e-9
            for fraction in (begin, end):
                assert float(f"{t_start + fraction * ramp:.5e}") in times


def test_ramp_fractions_drop_window_ends_at_the_ramp_ends():
    assert deck.ramp_fractions((0.0, 1.0)) == deck.ramp_fractions()
    assert deck.ramp_fractions((0.2, 0.8)) == deck.ramp_fractions()
    assert len(deck.ramp_fractions((1 - 0.7, 1 - 0.1))) == deck.RAMP_SEGMENTS - 1
    assert deck.ramp_fractions((0.12, 0.67)) == sorted(deck.ramp_fractions() + [0.12, 0.67])


def test_session_breakpoints_levels_follow_the_ramp():
    _, pwl = deck.breakpoints(1.8, 0.0)
    levels = [float(word) for word in pwl.split()[1::2]]
    assert levels[:2] == [1.8, 1.8]
    assert levels[2:deck.RAMP_SEGMENTS + 1] == pytest.approx([1.8 * (1 - k / deck.RAMP_SEGMENTS)
                                                              for k in range(1, deck.RAMP_SEGMENTS)])
    assert set(levels[deck.RAMP_SEGMENTS + 1:]) == {0.0}


def test_session_breakpoints_levels_at_an_off_grid_window():
    span, begin, end = deck.slew_window(OFF_GRID, "fall")
    _, pwl = deck.breakpoints(1.8, 0.0, (begin, end))
    fractions = deck.ramp_fractions((begin, end))
    levels = [float(word) for word in pwl.split()[1::2]]
    assert levels[:2] == [1.8, 1.8]
    assert levels[2:len(fractions) + 2] == pytest.approx([1.8 * (1 - f) for f in fractions])
    # the falling input is at the upper threshold at the window's start and at the lower one at its end
    assert levels[2 + fractions.index(round(begin, 12))] == pytest.approx(1.8 * 0.67)
    assert levels[2 + fractions.index(round(end, 12))] == pytest.approx(1.8 * 0.12)
    assert set(levels[len(fractions) + 2:]) == {0.0}


@pytest.mark.parametrize("span", [0.6, 0.8])
def test_direct_knots_strictly_increasing(span):
    lines, pwl = direct.knots(0.0, 1.8)
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            ramp = slew / span * 1e-9
            tail = direct.tail_ns(slew, span) * 1e-9
            begin = direct.LEAD_NS * 1e-9
            known = {"edge_begin": begin, "edge_length": ramp, "table_tail": tail,
                     "edge_finish": begin + ramp, "run_end": begin + ramp + tail}
            assert strictly_increasing(knot_times(lines, pwl, known)), (slew, load)


def test_settle_window_grows_with_load():
    assert deck.settle_ns(0.0) == 3.0
    assert deck.settle_ns(0.1) == pytest.approx(9.0)


# output sense

@pytest.mark.parametrize("edge, rises", [("rise", False), ("fall", True)])
def test_inverter_output_sense(edge, rises):
    assert deck.output_rises(INV, "A", edge, {}) is rises


@pytest.mark.parametrize("pin, side", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("edge, rises", [("rise", False), ("fall", True)])
def test_nor_output_sense_with_side_input_low(pin, side, edge, rises):
    assert deck.output_rises(NOR, pin, edge, {side: 0}) is rises


@pytest.mark.parametrize("pin, side", [("A", "B"), ("B", "A")])
def test_nor_with_side_input_high_does_not_switch(pin, side):
    with pytest.raises(DeckError, match=f"zc_nor2_1 {pin} does not switch Y"):
        deck.output_rises(NOR, pin, "rise", {side: 1})


# netlists

SUBCKT = """\
* two cells
.subckt zc_case_inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.SUBCKT zc_case_other A VGND VNB VPB VPWR Y
R1 A Y 1k
.ENDS
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_subckt_with_continuation(tmp_path):
    lines = cells.read_subckt(write(tmp_path, SUBCKT), "zc_case_inv")
    assert lines[0] == ".subckt zc_case_inv A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert cells.ports(lines) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cells.devices(lines) == [
        {"name": "XMN", "model": "sky130_fd_pr__nfet_01v8", "w": "0.65", "l": "0.15"},
        {"name": "XMP", "model": "sky130_fd_pr__pfet_01v8", "w": "1.0", "l": "0.15"}]


def test_subckt_missing_twice_or_open_fails(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        cells.read_subckt(tmp_path / "none.spice", "zc_case_inv")
    with pytest.raises(NetlistError, match="has no subcircuit zc_case_nand"):
        cells.read_subckt(write(tmp_path, SUBCKT), "zc_case_nand")
    with pytest.raises(NetlistError, match="defines zc_case_inv twice"):
        cells.read_subckt(write(tmp_path, SUBCKT + SUBCKT.split("\n", 1)[1]), "zc_case_inv")
    with pytest.raises(NetlistError, match="zc_case_inv has no .ends"):
        cells.read_subckt(write(tmp_path, SUBCKT.split(".ends")[0]), "zc_case_inv")


def test_device_without_kit_model_fails(tmp_path):
    lines = cells.read_subckt(write(tmp_path, SUBCKT.replace("sky130_fd_pr__pfet_01v8", "pmos")), "zc_case_inv")
    with pytest.raises(NetlistError, match="names no sky130_fd_pr model"):
        cells.devices(lines)


def test_connections_in_port_order():
    port_list = ["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cells.connections(port_list, NOR, "A", {"B": "side_b"}) == "side_b pin vgnd vgnd vpwr vpwr out"
    with pytest.raises(NetlistError, match="port B has no connection"):
        cells.connections(port_list, NOR, "A", {})


def test_own_inverter_netlist():
    lines = cells.read_subckt(ROOT / "cells" / "zc_inv_1.spice", "zc_inv_1")
    assert cells.ports(lines) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(d["model"], d["w"], d["l"]) for d in cells.devices(lines)] == [
        ("sky130_fd_pr__nfet_01v8", "0.65", "0.15"), ("sky130_fd_pr__pfet_01v8", "1.0", "0.15")]


# settling of points of known timing

def test_known_timing_settles_in_six_edges():
    assert deck.settle_from_timing(0.01, 0.1, 0.2) == pytest.approx(6 * 0.3)


def test_known_timing_never_settles_longer_than_an_unknown_point():
    # 3.6 ns of unknown settling at 0.01 pF, just under and just over six edges of 0.6 ns
    assert deck.settle_from_timing(0.01, 0.3, 0.2999) == pytest.approx(6 * 0.5999)
    assert deck.settle_from_timing(0.01, 0.3, 0.3001) == pytest.approx(deck.settle_ns(0.01))


def test_known_timing_settles_at_least_the_floor():
    floor = deck.SETTLE_FLOOR_NS
    assert deck.settle_from_timing(0.0005, 0.0, floor / 6 * 0.99) == pytest.approx(floor)
    assert deck.settle_from_timing(0.0005, 0.0, floor / 6 * 1.01) == pytest.approx(floor * 1.01)


def test_negative_delay_counts_as_none():
    assert deck.settle_from_timing(0.01, -0.05, 0.1) == pytest.approx(deck.settle_from_timing(0.01, 0.0, 0.1))


@pytest.mark.parametrize("delay, transition", [(0.1, 0.0), (0.1, -0.02), (float("nan"), 0.1), (0.1, float("inf"))])
def test_garbled_timing_has_no_settling_time(delay, transition):
    with pytest.raises(DeckError, match="settling time"):
        deck.settle_from_timing(0.01, delay, transition)


def test_stop_of_a_point_is_its_own_while_its_knots_keep_the_load_rule():
    points = [Point(0.1, 0.005, 0.0, 0.0), Point(0.1, 0.005, 0.0, 0.0, settle=0.25)]
    text, _ = deck.session_deck(plan(points))
    settles = re.search(r"compose settle_list values (.*)", text).group(1)
    stops = re.search(r"compose stop_list values (.*)", text).group(1)
    full = deck.number(deck.settle_ns(0.005) * 1e-9)
    assert settles == f"({full}) ({full})"
    assert stops == f"({full}) ({deck.number(0.25e-9)})"


# netlist includes

def test_a_netlist_named_twice_is_included_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt zc_a A Y\n.ends\n.subckt zc_b A Y\n.ends\n")
    lines = deck.include_lines([netlist, tmp_path / "." / "cells.spice", netlist], tmp_path / "run")
    assert lines == '.include "../cells.spice"'


def test_two_netlists_that_define_one_subcircuit_fail_by_name(tmp_path):
    first, second = tmp_path / "one.spice", tmp_path / "two.spice"
    first.write_text(".subckt zc_a A Y\n.ends\n")
    second.write_text(".SUBCKT ZC_A A Y\n.ends\n.subckt zc_b A Y\n.ends\n")
    with pytest.raises(DeckError, match=f"subcircuit ZC_A is defined in {first} and in {second}"):
        deck.include_lines([first, second])


def test_a_netlist_that_defines_a_subcircuit_twice_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt zc_a A Y\n.ends\n.subckt zc_a A Y\n.ends\n")
    with pytest.raises(DeckError, match="defines subcircuit zc_a twice"):
        deck.include_lines([netlist])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(cells.NetlistError, match="missing"):
        deck.include_lines([tmp_path / "none.spice"])
