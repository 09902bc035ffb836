import re
from pathlib import Path

import pytest

from zapincap import cells, deck, direct, ngspice, spec
from zapincap.cells import NetlistError
from zapincap.deck import DeckError, Point, SessionPlan

ROOT = Path(__file__).resolve().parent.parent
TT = spec.Corner("tt", "tt_025C_1v80", "tt", 1.8, 25.0)
INV = spec.Cell("zc_inv_1", "own", "cells/zc_inv_1.spice", ["A"], "Y", "!A", "sky130_fd_sc_hd__inv_1",
                "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
NOR = spec.Cell("zc_nor2_1", "own", "cells/zc_nor2_1.spice", ["A", "B"], "Y", "!(A|B)", "sky130_fd_sc_hd__nor2_1",
                "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")

# slews from 1 ps to 18 ns and loads from 0 to 2 pF, well past the kit's index
SLEWS_NS = [0.001 * 10 ** (k / 4) for k in range(18)]
LOADS_PF = [0.0, 0.0005, 0.005, 0.05, 0.5, 2.0]


def plan(points, edge="rise"):
    return SessionPlan(INV, "A", edge, {}, TT, ROOT / "cells" / "zc_inv_1.spice", Path("sky130.lib.spice"), points)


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
APPLIED = {"nparam": 0.03, "pparam": -0.03, "ramp": 0.5e-9, "load": 5e-14}


def tolerance(name):
    value = APPLIED[name]
    return 1e-5 * abs(value) + (1e-6 if name.endswith("param") else 0)


@pytest.mark.parametrize("name", deck.APPLIED_NAMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_applied_within_tolerance_passes(name, sign):
    deck.check_applied(dict(APPLIED, **{name: APPLIED[name] + sign * 0.99 * tolerance(name)}), WANTED)


@pytest.mark.parametrize("name", deck.APPLIED_NAMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_applied_just_outside_tolerance_fails(name, sign):
    with pytest.raises(DeckError, match=f"ngspice applied {name}"):
        deck.check_applied(dict(APPLIED, **{name: APPLIED[name] + sign * 1.01 * tolerance(name)}), WANTED)


def test_applied_nominal_parameter_zero():
    point = Point(0.3, 0.05, 0.0, 0.0)
    deck.check_applied(dict(APPLIED, nparam=0.99e-6, pparam=-0.99e-6), point)
    with pytest.raises(DeckError, match="ngspice applied pparam"):
        deck.check_applied(dict(APPLIED, nparam=0.0, pparam=-1.01e-6), point)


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


@pytest.mark.parametrize("edge", [(0.0, 1.8), (1.6, 0.0)])
def test_session_breakpoints_strictly_increasing(edge):
    lines, pwl = deck.breakpoints(*edge)
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            ramp = slew / 0.6 * 1e-9
            settle = deck.settle_ns(load) * 1e-9
            t_start = deck.LEAD_NS * 1e-9
            known = {"t_start": t_start, "ramp": ramp, "settle": settle,
                     "t_end": t_start + ramp, "t_stop": t_start + ramp + settle}
            times = knot_times(lines, pwl, known)
            assert len(times) == deck.RAMP_SEGMENTS + deck.SETTLE_POINTS + 3
            assert strictly_increasing(times), (slew, load, times)


def test_session_breakpoints_levels_follow_the_ramp():
    _, pwl = deck.breakpoints(1.8, 0.0)
    levels = [float(word) for word in pwl.split()[1::2]]
    assert levels[:2] == [1.8, 1.8]
    assert levels[2:deck.RAMP_SEGMENTS + 1] == pytest.approx([1.8 * (1 - k / deck.RAMP_SEGMENTS)
                                                              for k in range(1, deck.RAMP_SEGMENTS)])
    assert set(levels[deck.RAMP_SEGMENTS + 1:]) == {0.0}


def test_direct_knots_strictly_increasing():
    lines, pwl = direct.knots(0.0, 1.8)
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            ramp = slew / 0.6 * 1e-9
            tail = direct.tail_ns(load) * 1e-9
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
