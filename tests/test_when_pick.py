import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zapincap import build, library
from zapincap.checks import chain
from zapincap.views import liberty

from test_library import A21OI, LOADS, SLEWS, result, table

CASES = Path(__file__).parent / "cases"
SCRIPT = CASES / "when_pick.tcl"
FREE = (CASES / "when_pick.v", "when_pick")
TIED = (CASES / "when_pick_tied.v", "when_pick_tied")
STA_SECONDS = 120

# an index point of the tables, so no interpolation enters the figure
SLEW, LOAD = 1, 2

B_STATES = build.sensitizing_states(A21OI, "B")
WHEN = {state: liberty.when_of(dict(state)) for state in B_STATES}
TIED_STATE = (("A1", 1), ("A2", 0))

# delay table seeds of the B states from fastest to slowest, taken in the other order on the fall edge
SEEDS = (1.0, 2.0, 3.0)
FALL_SHIFT = 0.25


def b_seeds(order):
    """Delay table seed of each B state and input edge, the state order[k] taking SEEDS[k] on the rise."""
    seeds = {}
    for rank, index in enumerate(order):
        seeds[(B_STATES[index], "rise")] = SEEDS[rank]
        seeds[(B_STATES[index], "fall")] = SEEDS[len(SEEDS) - 1 - rank] + FALL_SHIFT
    return seeds


def cell_results(seeds):
    results = []
    other = 10.0
    for pin in A21OI.inputs:
        for state in build.sensitizing_states(A21OI, pin):
            for edge in ("rise", "fall"):
                if pin == "B":
                    results.append(result(A21OI, pin, edge, state, seed=seeds[(state, edge)]))
                else:
                    results.append(result(A21OI, pin, edge, state, seed=other))
                    other += 1.0
    return results


def at_point(seed):
    return table(seed)["values"][SLEW][LOAD]


def sta_cond(when):
    return when.replace("&", "*")


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


def parse(text):
    figures = {}
    patterns = (r"when_pick: (path) (rise|fall) (max|min) = (-?\d+\.\d{6})",
                r"when_pick: (taken) (rise|fall) (max|min) = (\S*)",
                r"when_pick: (arc) (rise|fall) (max|min) (\S+) disabled ([01]) = (-?\d+\.\d{6})",
                r"when_pick: (done)")
    for line in text.splitlines():
        if not line.startswith("when_pick:"):
            continue
        match = next(filter(None, (re.fullmatch(pattern, line) for pattern in patterns)), None)
        assert match, f"unparsed line: {line}"
        kind = match.group(1)
        if kind == "path":
            key, value = match.groups()[:3], float(match.group(4))
        elif kind == "taken":
            key, value = match.groups()[:3], match.group(4).split(",") if match.group(4) else []
        elif kind == "arc":
            key, value = match.groups()[:4], (match.group(5) == "1", float(match.group(6)))
        else:
            key, value = "done", True
        assert key not in figures, f"line printed twice: {line}"
        figures[key] = value
    return figures


def picks(figures):
    """Arrival at Y and the conditions of the arcs that give it, by input edge and path side."""
    found = {}
    for edge in ("rise", "fall"):
        for side in ("max", "min"):
            for kind in ("path", "taken"):
                if (kind, edge, side) not in figures:
                    pytest.fail(f"sta printed no {kind} line for a {edge} at B, {side}")
            found[(edge, side)] = (figures[("path", edge, side)], figures[("taken", edge, side)])
    if not figures.get("done"):
        pytest.fail("sta did not reach the end of when_pick.tcl")
    return found


def arcs(figures):
    """Disabled flag and delay of every arc from B to Y, by input edge, path side and condition."""
    found = {key[1:]: value for key, value in figures.items() if key[0] == "arc"}
    expected = {(edge, side, sta_cond(WHEN[state])) for edge in ("rise", "fall") for side in ("max", "min")
                for state in B_STATES}
    if set(found) != expected:
        pytest.fail(f"sta printed the arcs {sorted(found)}, expected {sorted(expected)}")
    return found


def run_sta(folder, spec, header, seeds, netlist):
    model = library.cell_model(spec, A21OI, cell_results(seeds))
    path = liberty.write_library(folder / "when_pick.lib", "zc_when_pick", header, [model])
    lines = [f"set when_liberty {path.resolve()}", f"set when_netlist {netlist[0].resolve()}",
             f"set when_top {netlist[1]}", f"set when_slew_ns {SLEWS[SLEW]}", f"set when_load_pf {LOADS[LOAD]}",
             f"source {SCRIPT.resolve()}"]
    (folder / "run.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=STA_SECONDS)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    trouble = [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    assert not trouble, text
    return parse(text)


# the side states of B

def test_b_has_three_side_states_with_when():
    assert [WHEN[state] for state in B_STATES] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert TIED_STATE in B_STATES


def test_seeds_order_the_states_oppositely_on_the_two_edges():
    seeds = b_seeds((2, 0, 1))
    rise = sorted(B_STATES, key=lambda state: seeds[(state, "rise")])
    fall = sorted(B_STATES, key=lambda state: seeds[(state, "fall")])
    assert rise == [B_STATES[2], B_STATES[0], B_STATES[1]]
    assert fall == rise[::-1]
    values = [at_point(seed) for seed in seeds.values()]
    assert len(set(values)) == len(values)


# free side inputs

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=lambda order: "".join(map(str, order)))
def test_free_side_inputs_take_the_slowest_state_for_max_and_the_fastest_for_min(tmp_path, spec, header, order):
    seeds = b_seeds(order)
    figures = run_sta(tmp_path, spec, header, seeds, FREE)
    found = picks(figures)
    for (edge, side, cond), (disabled, delay) in arcs(figures).items():
        state = next(state for state in B_STATES if sta_cond(WHEN[state]) == cond)
        assert not disabled, (edge, side, cond)
        assert delay == pytest.approx(at_point(seeds[(state, edge)]), abs=1e-6), (edge, side, cond)
    for edge in ("rise", "fall"):
        ranked = sorted(B_STATES, key=lambda state: seeds[(state, edge)])
        fastest, slowest = ranked[0], ranked[-1]
        assert found[(edge, "max")][0] == pytest.approx(at_point(seeds[(slowest, edge)]), abs=1e-6)
        assert found[(edge, "min")][0] == pytest.approx(at_point(seeds[(fastest, edge)]), abs=1e-6)
        assert found[(edge, "max")][1] == [sta_cond(WHEN[slowest])]
        assert found[(edge, "min")][1] == [sta_cond(WHEN[fastest])]


# tied side inputs

@pytest.mark.parametrize("order", [(0, 2, 1), (1, 2, 0)])
def test_tied_side_inputs_take_the_one_sensitized_state(tmp_path, spec, header, order):
    # the tied state sits between the other two, so a pick over every state would miss it on both sides
    seeds = b_seeds(order)
    figures = run_sta(tmp_path, spec, header, seeds, TIED)
    found = picks(figures)
    tied = sta_cond(WHEN[TIED_STATE])
    for (edge, side, cond), (disabled, delay) in arcs(figures).items():
        assert disabled is (cond != tied), (edge, side, cond)
    for edge in ("rise", "fall"):
        expected = at_point(seeds[(TIED_STATE, edge)])
        for side in ("max", "min"):
            assert found[(edge, side)] == (pytest.approx(expected, abs=1e-6), [tied])


# the log

def log_lines(drop=None):
    lines = []
    for edge in ("rise", "fall"):
        for side in ("max", "min"):
            lines += [f"when_pick: path {edge} {side} = 1.012000", f"when_pick: taken {edge} {side} = !A1*!A2"]
    lines.append("when_pick: done")
    return [line for line in lines if line != drop]


def test_log_with_every_line_gives_four_picks():
    found = picks(parse("\n".join(log_lines())))
    assert found[("fall", "min")] == (1.012, ["!A1*!A2"])
    assert len(found) == 4


@pytest.mark.parametrize("drop", ["when_pick: path fall max = 1.012000", "when_pick: taken rise min = !A1*!A2",
                                  "when_pick: done"])
def test_log_missing_a_line_fails(drop):
    with pytest.raises(pytest.fail.Exception):
        picks(parse("\n".join(log_lines(drop))))


def test_log_with_a_garbled_line_fails():
    lines = log_lines()
    lines[0] = "when_pick: path rise max = 1.01e+00"
    with pytest.raises(AssertionError, match="unparsed line"):
        parse("\n".join(lines))


def test_log_with_a_path_twice_fails():
    lines = log_lines()
    lines.insert(1, "when_pick: path rise max = 2.012000")
    with pytest.raises(AssertionError, match="line printed twice"):
        parse("\n".join(lines))


def test_log_without_an_arc_fails():
    text = "\n".join(f"when_pick: arc {edge} {side} {sta_cond(WHEN[state])} disabled 0 = 1.000000"
                     for edge in ("rise", "fall") for side in ("max", "min") for state in B_STATES[:2])
    with pytest.raises(pytest.fail.Exception, match="sta printed the arcs"):
        arcs(parse(text))


# the SDF round trip of the chain check

CHAIN = CASES / "when_pick_chain.v"


def chain_library(folder, spec, header, seeds, sdf_cond=True):
    model = library.cell_model(spec, A21OI, cell_results(seeds))
    if not sdf_cond:
        for arc in model["outputs"][0]["timing"]:
            arc["sdf_cond"] = None
    return liberty.write_library(folder / "when_pick.lib", "zc_when_pick", header, [model])


def test_each_b_state_carries_its_sdf_cond(spec):
    model = library.cell_model(spec, A21OI, cell_results(b_seeds((0, 1, 2))))
    conds = {arc["when"]: arc["sdf_cond"] for arc in model["outputs"][0]["timing"] if arc["related_pin"] == "B"}
    assert conds == {"!A1&!A2": "A1 == 1'b0 && A2 == 1'b0", "!A1&A2": "A1 == 1'b0 && A2 == 1'b1",
                     "A1&!A2": "A1 == 1'b1 && A2 == 1'b0"}
    others = [arc for arc in model["outputs"][0]["timing"] if arc["related_pin"] != "B"]
    assert others and all(arc["sdf_cond"] is None and arc["when"] is None for arc in others)


@pytest.mark.parametrize("order", [(0, 2, 1), (1, 2, 0)])
def test_sdf_keeps_the_tied_state_of_each_arc(tmp_path, spec, header, order):
    # the tied state sits between the other two, so an SDF that put one IOPATH on every arc would move it
    seeds = b_seeds(order)
    path = chain_library(tmp_path, spec, header, seeds)
    timed, annotated = chain.run_sta_pair(tmp_path / "pair", [path], CHAIN, "when_pick_chain", SLEWS[SLEW],
                                          LOADS[LOAD])
    sdf = (tmp_path / "pair" / "chain.sdf").read_text()
    assert sdf.count("(COND") == 3
    for edge in ("rise", "fall"):
        for side in ("max", "min"):
            expected = at_point(seeds[(TIED_STATE, edge)])
            assert timed["paths"][(edge, side)] == pytest.approx(expected, abs=1e-6)
            assert annotated["paths"][(edge, side)] == pytest.approx(expected, abs=1e-6)


def test_sdf_without_conditions_fails_the_round_trip(tmp_path, spec, header):
    path = chain_library(tmp_path, spec, header, b_seeds((0, 2, 1)), sdf_cond=False)
    with pytest.raises(chain.ChainError, match="the SDF gives"):
        chain.run_sta_pair(tmp_path / "pair", [path], CHAIN, "when_pick_chain", SLEWS[SLEW], LOADS[LOAD])


def test_sdf_cond_without_when_is_refused(tmp_path, spec, header):
    model = library.cell_model(spec, A21OI, cell_results(b_seeds((0, 1, 2))))
    arc = next(arc for arc in model["outputs"][0]["timing"] if arc["related_pin"] == "B")
    arc["when"] = None
    with pytest.raises(liberty.LibertyError, match="sdf_cond .* without a when"):
        liberty.write_library(tmp_path / "when_pick.lib", "zc_when_pick", header, [model])
