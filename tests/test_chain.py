import subprocess
import sys
from pathlib import Path

import pytest

from zapincap import chain, ngspice, spec
from zapincap.chain import ChainError

CASES = Path(__file__).parent / "cases"
CASE_LIBERTY = CASES / "chain_case.lib"
CASE_NETLIST = CASES / "chain_case.v"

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


# comparison

@pytest.mark.parametrize("spice, slower, faster", [
    ({"rise": 0.20, "fall": 0.15}, "rise", "fall"),
    ({"rise": 0.15, "fall": 0.20}, "fall", "rise"),
])
def test_compare_takes_slower_edge_for_max_and_faster_for_min(spice, slower, faster):
    rows = chain.compare(timed(0.20, 0.15, slower, faster), spice, 10.0)
    assert [(row["side"], row["spice_edge"], row["spice_ns"]) for row in rows] == \
        [("max", slower, 0.20), ("min", faster, 0.15)]
    chain.check(rows)


@pytest.mark.parametrize("side", ["max", "min"])
@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_compare_fails_just_past_bound(side, factor):
    spice = {"rise": 0.20, "fall": 0.15}
    figures = timed(0.20, 0.15)
    figures[f"{side}_ns"] *= factor
    rows = chain.compare(figures, spice, 10.0)
    with pytest.raises(ChainError, match=f"{side} path .* beyond 10"):
        chain.check(rows)


@pytest.mark.parametrize("side", ["max", "min"])
@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_compare_passes_just_inside_bound(side, factor):
    spice = {"rise": 0.15, "fall": 0.20}
    figures = timed(0.20, 0.15, "fall", "rise")
    figures[f"{side}_ns"] *= factor
    rows = chain.compare(figures, spice, 10.0)
    chain.check(rows)
    assert all(row["passed"] for row in rows)


def test_compare_fails_on_other_edge_when_edges_differ():
    rows = chain.compare(timed(0.20, 0.15, "fall", "rise"), {"rise": 0.20, "fall": 0.15}, 10.0)
    with pytest.raises(ChainError, match="starts on the input fall in sta and on the input rise"):
        chain.check(rows)


def test_compare_allows_other_edge_when_edges_lie_within_bound():
    rows = chain.compare(timed(0.20, 0.19, "fall", "rise"), {"rise": 0.20, "fall": 0.19}, 10.0)
    chain.check(rows)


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

def test_spice_delays_settled_just_inside():
    assert chain.spice_delays(point(before_rise=0.0179, before_fall=1.7821, end=-0.0179), 1.8) == \
        {"rise": 0.2, "fall": 0.15}


@pytest.mark.parametrize("name, value", [
    ("before_rise", 0.0181), ("before_fall", 1.7819), ("end", -0.0181),
])
def test_spice_delays_unsettled_just_past_fails(name, value):
    with pytest.raises(ChainError, match="more than 0.018 V"):
        chain.spice_delays(point(**{name: value}), 1.8)


def test_spice_delay_not_positive_fails():
    with pytest.raises(ChainError, match="fall delay"):
        chain.spice_delays(point(fall=-0.01), 1.8)


def test_deck_is_filled():
    text = chain.deck_text(chain.SLEW_NS, chain.LOAD_PF, TT, "MODELS", THRESHOLDS)
    first, *rest = text.splitlines()
    assert first.startswith("* ")
    assert ".lib \"MODELS\" tt" in rest
    assert ".temp 25" in rest
    assert "cload out 0 0.0095206p" in rest
    assert "{" not in text and "}" not in text
    ramp = chain.SLEW_NS / 0.6
    source = next(line for line in rest if line.startswith("vin "))
    times = [float(word.rstrip("n")) for word in source.split("(")[1].rstrip(")").split()[0::2]]
    assert times[2] - times[1] == pytest.approx(ramp)
    assert times[4] - times[3] == pytest.approx(ramp)
    assert times == sorted(times)


def test_deck_ramps_follow_each_edge_of_the_header():
    # 10 to 70 percent on the rise, 30 to 80 on the fall: ramps of slew / 0.6 and slew / 0.5
    skewed = dict(THRESHOLDS, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=70.0,
                  slew_lower_threshold_pct_fall=30.0)
    text = chain.deck_text(0.12, chain.LOAD_PF, TT, "MODELS", skewed)
    source = next(line for line in text.splitlines() if line.startswith("vin "))
    times = [float(word.rstrip("n")) for word in source.split("(")[1].rstrip(")").split()[0::2]]
    assert times[2] - times[1] == pytest.approx(0.12 / 0.6)
    assert times[4] - times[3] == pytest.approx(0.12 / 0.5)
    with pytest.raises(ChainError, match="no slew_upper_threshold_pct_rise from the kit header"):
        chain.deck_text(0.12, chain.LOAD_PF, TT, "MODELS", {"slew_lower_threshold_pct_rise": 20.0})


# liberty

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="no Liberty file at"):
        chain.run([tmp_path / "zc_own_tt.lib"], folder=tmp_path / "runs", report=tmp_path / "chain.txt")
    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "chain.txt").exists()


def test_missing_liberty_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zapincap.chain", "--liberty", str(tmp_path / "none.lib"),
                             "--report", str(tmp_path / "chain.txt")],
                            cwd=chain.ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no Liberty file at" in result.stderr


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


def test_sta_warning_fails_end_to_end(tmp_path):
    broken = tmp_path / "chain_case.lib"
    broken.write_text(CASE_LIBERTY.read_text().replace('related_pin : "A";', 'related_pin : "B";', 1))
    with pytest.raises(ChainError, match="sta reported: Warning"):
        chain.run_sta_pair(tmp_path, [broken], CASE_NETLIST, "chain_case", 0.1, 0.02)


def test_sta_error_fails_end_to_end(tmp_path):
    with pytest.raises(ChainError, match="sta reported: Error"):
        chain.run_sta_pair(tmp_path, [CASE_LIBERTY], CASE_NETLIST, "no_such_top", 0.1, 0.02)


# ngspice end to end

def test_spice_chain_against_second_deck(tmp_path):
    delays = chain.run_spice(chain.SLEW_NS, chain.LOAD_PF, TT, models(), THRESHOLDS, tmp_path / "template")
    assert (tmp_path / "template" / ".spiceinit").read_text() == "set num_threads=1\n"

    # same chain from a pulse source, timed from crossing times
    ramp = chain.SLEW_NS / 0.6
    cells = chain.ROOT / "cells"
    lines = ["* second chain deck", f'.lib "{models()}" tt']
    lines += [f'.include "{cells}/{name}.spice"' for name in ("zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1")]
    lines += [".temp 25", "vpwr vpwr 0 1.8", "vgnd vgnd 0 0",
              f"vin in 0 pulse(0 1.8 0.5n {ramp}n {ramp}n 4n 20n)",
              "x1 in vgnd vgnd vpwr vpwr n1 zc_inv_1", "x2 n1 vgnd vgnd vpwr vpwr n2 zc_inv_lvtn_1",
              "x3 n2 vgnd vgnd vpwr vpwr n3 zc_inv_lvtp_1", "x4 n3 vgnd vgnd vpwr vpwr out zc_inv_1",
              f"cload out 0 {chain.LOAD_PF}p", ".control", "tran 0.5p 10n 0 0.5p"]
    for edge in chain.EDGES:
        lines += [f"meas tran in_{edge} when v(in)=0.9 {edge}=1", f"meas tran out_{edge} when v(out)=0.9 {edge}=1",
                  f"let {edge}_ns = (out_{edge} - in_{edge}) * 1e9"]
    lines += ['echo "zc: point = 0"', 'echo "zc: rise_ns = $&rise_ns"', 'echo "zc: fall_ns = $&fall_ns"', ".endc", ".end"]
    second = ngspice.run_session(tmp_path / "second", "\n".join(lines) + "\n", ("rise_ns", "fall_ns")).points[0]

    for edge in chain.EDGES:
        assert delays[edge] == pytest.approx(second[f"{edge}_ns"], rel=0.01)
