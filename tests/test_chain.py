import dataclasses
import re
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

GOOD_LOG = """\
chain: max_ns = 0.192620
chain: max_edge = rise
chain: min_ns = 0.138000
chain: min_edge = fall
"""


def plane(cell, table, slew, load):
    constant, per_slew, per_load = PLANES[cell][table]
    return constant + per_slew * slew + per_load * load


def other(edge):
    return "fall" if edge == "rise" else "rise"


def hand_path(slew, load, edge, side):
    # u1's load is u2's pin at the range end of its side, as OpenSTA takes it
    middle = other(edge)
    low, high = CASE_INV_B_RANGES[middle]
    pin = high if side == "max" else low
    first = plane("case_inv_a", f"cell_{middle}", slew, pin)
    slew_between = plane("case_inv_a", f"{middle}_transition", slew, pin)
    second = plane("case_inv_b", f"cell_{edge}", slew_between, load)
    return first + second


def models():
    project = spec.load()
    return project.path(project.kit["models"])


def timed(max_ns, min_ns, max_edge="rise", min_edge="fall"):
    return {"max_ns": max_ns, "max_edge": max_edge, "min_ns": min_ns, "min_edge": min_edge}


def point(rise=0.2, fall=0.15, before_rise=0.0, before_fall=1.8, end=0.0):
    return {"rise_ns": rise, "fall_ns": fall, "out_before_rise": before_rise,
            "out_before_fall": before_fall, "out_at_end": end}


def read(netlist, name="case", project=None):
    return chain.read_chain(name, netlist, project or spec.load())


def edited(tmp_path, replacements, source=DECK_NETLIST):
    text = source.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# comparison

@pytest.mark.parametrize("spice, slower, faster", [
    ({"rise": 0.20, "fall": 0.15}, "rise", "fall"),
    ({"rise": 0.15, "fall": 0.20}, "fall", "rise"),
])
def test_compare_takes_slower_edge_for_max_and_faster_for_min(spice, slower, faster):
    rows = chain.compare("case", timed(0.20, 0.15, slower, faster), spice, 10.0)
    assert [(row["chain"], row["side"], row["spice_edge"], row["spice_ns"]) for row in rows] == \
        [("case", "max", slower, 0.20), ("case", "min", faster, 0.15)]
    chain.check(rows)


@pytest.mark.parametrize("side", ["max", "min"])
@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_compare_fails_just_past_bound(side, factor):
    spice = {"rise": 0.20, "fall": 0.15}
    figures = timed(0.20, 0.15)
    figures[f"{side}_ns"] *= factor
    rows = chain.compare("gates", figures, spice, 10.0)
    with pytest.raises(ChainError, match=f"chain gates {side} path .* beyond 10") as caught:
        chain.check(rows)
    assert caught.value.rows == rows


@pytest.mark.parametrize("side", ["max", "min"])
@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_compare_passes_just_inside_bound(side, factor):
    spice = {"rise": 0.15, "fall": 0.20}
    figures = timed(0.20, 0.15, "fall", "rise")
    figures[f"{side}_ns"] *= factor
    rows = chain.compare("case", figures, spice, 10.0)
    chain.check(rows)
    assert all(row["passed"] for row in rows)


def test_compare_fails_on_other_edge_when_edges_differ():
    rows = chain.compare("case", timed(0.20, 0.15, "fall", "rise"), {"rise": 0.20, "fall": 0.15}, 10.0)
    with pytest.raises(ChainError, match="starts on the input fall in sta and on the input rise"):
        chain.check(rows)


def test_compare_allows_other_edge_when_edges_lie_within_bound():
    rows = chain.compare("case", timed(0.20, 0.19, "fall", "rise"), {"rise": 0.20, "fall": 0.19}, 10.0)
    chain.check(rows)


def test_non_inverting_chain_pairs_by_input_edge():
    # in the non-inverting gates chain the input rise ends in an output rise, and both tools name it rise
    gates = read(chain.CHAINS["gates"], "gates")
    assert not gates.inverting
    text = chain.deck_text(gates, SLEW_NS, LOAD_PF, TT, "MODELS", THRESHOLDS)
    assert "meas tran rise_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1" in text
    assert "meas tran fall_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 fall=1" in text
    spice = chain.spice_delays(point(rise=0.15, fall=0.25), 1.8, gates.inverting)
    rows = chain.compare("gates", timed(0.26, 0.14, "fall", "rise"), spice, 10.0)
    assert [(row["side"], row["sta_edge"], row["spice_edge"]) for row in rows] == \
        [("max", "fall", "fall"), ("min", "rise", "rise")]
    chain.check(rows)
    with pytest.raises(ChainError, match="starts on the input rise in sta and on the input fall"):
        chain.check(chain.compare("gates", timed(0.26, 0.14, "rise", "fall"), spice, 10.0))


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
    assert chain.parse_sta_log(GOOD_LOG) == timed(0.19262, 0.138)


@pytest.mark.parametrize("line", [
    "Warning 1294: chain_case.lib line 67, port B not found.",
    "Error: chain.sdf line 3, instance x9 not found.",
])
def test_sta_log_with_warning_or_error_fails(line):
    with pytest.raises(ChainError, match="sta reported"):
        chain.parse_sta_log(GOOD_LOG + line + "\n")


@pytest.mark.parametrize("line, message", [
    ("chain: max_ns 0.192620", "garbled chain line"),
    ("chain: max_ns = 0.19 ns", "garbled chain line"),
    ("chain: max_ns = abc", "not a number"),
    ("chain: max_ns = -0.1", "positive delay"),
    ("chain: max_edge = up", "rise or fall"),
    ("chain: slack_ns = 0.1", "unexpected chain figure"),
])
def test_sta_log_with_garbled_chain_line_fails(line, message):
    name = line.split()[1]
    kept = [row for row in GOOD_LOG.splitlines() if row.split()[1] != name]
    with pytest.raises(ChainError, match=message):
        chain.parse_sta_log("\n".join(kept + [line]) + "\n")


def test_sta_log_missing_or_repeated_figure_fails():
    with pytest.raises(ChainError, match="no chain line for min_edge"):
        chain.parse_sta_log(GOOD_LOG.replace("chain: min_edge = fall\n", ""))
    with pytest.raises(ChainError, match="printed twice"):
        chain.parse_sta_log(GOOD_LOG + "chain: max_ns = 0.2\n")


def test_sta_log_with_max_below_min_fails():
    with pytest.raises(ChainError, match="shorter than min path"):
        chain.parse_sta_log(GOOD_LOG.replace("0.192620", "0.137999"))


def test_round_trip_limits():
    chain.check_round_trip(timed(0.2, 0.1), timed(0.2 + 0.99e-5, 0.1 - 0.99e-5))
    with pytest.raises(ChainError, match="SDF gives a max path"):
        chain.check_round_trip(timed(0.2, 0.1), timed(0.2 + 1.01e-5, 0.1))
    with pytest.raises(ChainError, match="SDF gives a min path"):
        chain.check_round_trip(timed(0.2, 0.1), timed(0.2, 0.1, min_edge="rise"))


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


# netlist to deck

def test_deck_of_case_netlist_matches_hand_written_deck():
    case = read(DECK_NETLIST, "deck_case")
    assert case.top == "chain_deck_case"
    assert case.inverting
    assert [(stage.instance, stage.path_pin) for stage in case.stages] == [("u1", "A"), ("u2", "A"), ("u3", "A")]
    text = chain.deck_text(case, 0.1224745, 0.0095206, TT, "MODELS", THRESHOLDS)
    assert text.replace(str(chain.ROOT), "ROOT") == DECK_EXPECTED.read_text()


def test_chains_of_the_project():
    project = spec.load()
    inverters = read(chain.CHAINS["inverters"], "inverters", project)
    gates = read(chain.CHAINS["gates"], "gates", project)
    assert (inverters.top, gates.top) == ("zc_chain", "zc_chain_gates")
    assert [stage.cell for stage in inverters.stages] == ["zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1", "zc_inv_1"]
    assert [stage.spice_line() for stage in gates.stages] == [
        "xu1 in vgnd vgnd vpwr vpwr n1 zc_inv_1",
        "xu2 n1 vpwr vgnd vgnd vpwr vpwr n2 zc_nand2_1",
        "xu3 n2 vgnd vgnd vgnd vpwr vpwr n3 zc_nor2_1",
        "xu4 n3 vgnd vgnd vpwr vpwr out zc_inv_4",
    ]
    assert not inverters.inverting and not gates.inverting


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
    ([(".B(1'b1)", ".B(n2)")], "u1 has A and B on nets, but a stage has one input on the path"),
    ([(".B(1'b1)", ".B(1'bx)")], "pin B of u1 is on 1'bx, which is neither a net name nor 1'b1 or 1'b0"),
    ([(".B(1'b1), .A(in)", ".B(1'b1), .A(1'b0)")], "every input of u1 is tied to a constant"),
    ([(".B(1'b1)", ".B(1'b0)")], "u1 \\(zc_nand2_1\\) does not switch, its output holds 1 with B tied to 1'b0"),
    ([(".B(1'b0)", ".B(1'b1)")], "u2 \\(zc_nor2_1\\) does not switch, its output holds 0 with B tied to 1'b1"),
    ([(".Y(out)", ".Y(1'b0)")], "output Y of u3 is tied to 1'b0"),
    ([("wire n1, n2;", "wire n1;")], "net n2 on pin Y of u2 is not declared"),
    ([("wire n1, n2;", "wire n1, n2, n3;"), (".A(n1)", ".A(n3)")], "net n3 on pin A of u2 has no driver"),
    ([(".A(n2), .Y(out)", ".A(n1), .Y(out)")], "net n1 feeds both u2 and u3"),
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
    inverters = read(chain.CHAINS["inverters"], "inverters")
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
    assert "chain inverters: no Liberty file at" in message
    assert "chain gates: no Liberty file at" in message
    assert caught.value.rows == []
    assert caught.value.failed == ["inverters", "gates"]
    with pytest.raises(ChainError, match="chain nochain: no such chain"):
        chain.run_all(names=["nochain"], runs=tmp_path / "runs", reports=tmp_path / "reports")


@pytest.mark.parametrize("key", ["verilog_slew_ns", "verilog_load_pf"])
def test_point_is_read_from_library_toml(tmp_path, key):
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

@pytest.mark.parametrize("slew, load, max_edge, min_edge", [
    (0.1, 0.02, "rise", "fall"),
    (1.0, 0.001, "fall", "rise"),
])
def test_sta_chain_and_sdf_round_trip(tmp_path, slew, load, max_edge, min_edge):
    timed_figures, annotated = chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_NETLIST, "chain_case", slew, load)
    paths = {side: {edge: hand_path(slew, load, edge, side) for edge in chain.EDGES} for side in ("max", "min")}
    assert paths["max"][max_edge] > paths["max"][other(max_edge)]
    assert paths["min"][min_edge] < paths["min"][other(min_edge)]
    for figures in (timed_figures, annotated):
        assert figures["max_edge"] == max_edge
        assert figures["min_edge"] == min_edge
        assert figures["max_ns"] == pytest.approx(paths["max"][max_edge], abs=2e-6)
        assert figures["min_ns"] == pytest.approx(paths["min"][min_edge], abs=2e-6)
    sdf = (tmp_path / "chain.sdf").read_text()
    assert sdf.count("(IOPATH A Y") == 2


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
        assert found["max_ns"] == pytest.approx(hand_path(0.1, 0.02, "rise", "max"), abs=2e-6)
        assert found["min_ns"] == pytest.approx(hand_path(0.1, 0.02, "fall", "min"), abs=2e-6)


def test_sta_warning_fails_end_to_end(tmp_path):
    broken = tmp_path / "chain_case.lib"
    broken.write_text(CASE_LIBERTY.read_text().replace('related_pin : "A";', 'related_pin : "B";', 1))
    with pytest.raises(ChainError, match="sta reported: Warning"):
        chain.run_sta_pair(tmp_path, [broken], CASE_NETLIST, "chain_case", 0.1, 0.02)


def test_sta_error_fails_end_to_end(tmp_path):
    with pytest.raises(ChainError, match="sta reported: Error"):
        chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_NETLIST, "no_such_top", 0.1, 0.02)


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

# second decks from a pulse source with the instance lines written out, timed from the first and second
# output crossing of either sense, so that neither the port order nor the chain's sense comes from chain.py
SECOND_DECKS = {
    "inverters": (chain.CHAINS["inverters"], ("zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1"), False,
                  ["x1 in vgnd vgnd vpwr vpwr n1 zc_inv_1", "x2 n1 vgnd vgnd vpwr vpwr n2 zc_inv_lvtn_1",
                   "x3 n2 vgnd vgnd vpwr vpwr n3 zc_inv_lvtp_1", "x4 n3 vgnd vgnd vpwr vpwr out zc_inv_1"]),
    "deck_case": (DECK_NETLIST, ("zc_nand2_1", "zc_nor2_1", "zc_inv_1"), True,
                  ["x1 in vpwr vgnd vgnd vpwr vpwr n1 zc_nand2_1", "x2 n1 vgnd vgnd vgnd vpwr vpwr n2 zc_nor2_1",
                   "x3 n2 vgnd vgnd vpwr vpwr out zc_inv_1"]),
}


@pytest.mark.parametrize("name", list(SECOND_DECKS))
def test_spice_chain_against_second_deck(tmp_path, name):
    netlist, cells, inverting, instances = SECOND_DECKS[name]
    case = read(netlist, name)
    assert case.inverting == inverting
    delays = chain.run_spice(case, SLEW_NS, LOAD_PF, TT, models(), THRESHOLDS, tmp_path / "template")
    assert (tmp_path / "template" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "template" / "tt.spice").read_text() == modelmod.fet_part(models(), "tt")
    assert (tmp_path / "template" / "session.sp").read_text().splitlines()[1] == '.include "tt.spice"'

    ramp = SLEW_NS / 0.6
    folder = chain.ROOT / "cells"
    lines = ["* second chain deck", f'.lib "{models()}" tt']
    lines += [f'.include "{folder}/{cell}.spice"' for cell in cells]
    lines += [".temp 25", "vpwr vpwr 0 1.8", "vgnd vgnd 0 0",
              f"vin in 0 pulse(0 1.8 0.5n {ramp}n {ramp}n 4n 20n)"] + instances
    lines += [f"cload out 0 {LOAD_PF}p", ".control", "tran 0.5p 10n 0 0.5p",
              "meas tran in_rise when v(in)=0.9 rise=1", "meas tran in_fall when v(in)=0.9 fall=1",
              "meas tran out_first when v(out)=0.9 cross=1", "meas tran out_second when v(out)=0.9 cross=2",
              "meas tran out_start find v(out) at=0.4n",
              "let rise_ns = (out_first - in_rise) * 1e9", "let fall_ns = (out_second - in_fall) * 1e9",
              'echo "zc: point = 0"', 'echo "zc: rise_ns = $&rise_ns"', 'echo "zc: fall_ns = $&fall_ns"',
              'echo "zc: out_start = $&out_start"', ".endc", ".end"]
    second = ngspice.run_session(tmp_path / "second", "\n".join(lines) + "\n",
                                 ("rise_ns", "fall_ns", "out_start")).points[0]

    assert second["out_start"] == pytest.approx(1.8 if inverting else 0.0, abs=0.01)
    for edge in chain.EDGES:
        assert delays[edge] == pytest.approx(second[f"{edge}_ns"], rel=0.01)
