import itertools

import pytest

from zapincap import build, spec
from zapincap.build import BuildError
from zapincap.logic import FunctionError, evaluate

FUNCTIONS = [
    ("!A", ["A"], lambda v: not v["A"]),
    ("A'", ["A"], lambda v: not v["A"]),
    ("!(A&B)", ["A", "B"], lambda v: not (v["A"] and v["B"])),
    ("!(A|B)", ["A", "B"], lambda v: not (v["A"] or v["B"])),
    ("!((A1&A2)|B1)", ["A1", "A2", "B1"], lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    ("(A1 A2)' * !B1", ["A1", "A2", "B1"], lambda v: not (v["A1"] and v["A2"]) and not v["B1"]),
    ("(A&!S)|(B&S)", ["A", "B", "S"], lambda v: (v["A"] and not v["S"]) or (v["B"] and v["S"])),
    ("A^B", ["A", "B"], lambda v: v["A"] != v["B"]),
]


@pytest.mark.parametrize("function, inputs, truth", FUNCTIONS)
def test_truth_tables(function, inputs, truth):
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        assert evaluate(function, state) == int(truth(state)), state


# exclusive-or binds tighter than and

@pytest.mark.parametrize("function, levels, liberty, left_to_right", [
    ("A&B^C", {"A": 0, "B": 0, "C": 1}, 0, 1),
    ("C^A&B", {"A": 0, "B": 0, "C": 1}, 0, 1),
    ("A B^C", {"A": 0, "B": 1, "C": 1}, 0, 1),
    ("C^B*A", {"A": 0, "B": 1, "C": 1}, 0, 1),
])
def test_exclusive_or_precedence(function, levels, liberty, left_to_right):
    assert liberty != left_to_right
    assert evaluate(function, levels) == liberty


@pytest.mark.parametrize("function, truth", [
    ("A&B^C", lambda v: v["A"] and (v["B"] != v["C"])),
    ("C^A&B", lambda v: (v["C"] != v["A"]) and v["B"]),
    ("A^B&C^A", lambda v: (v["A"] != v["B"]) and (v["C"] != v["A"])),
    ("A|B^C", lambda v: v["A"] or (v["B"] != v["C"])),
])
def test_exclusive_or_truth_tables(function, truth):
    for levels in itertools.product((0, 1), repeat=3):
        state = dict(zip("ABC", levels))
        assert evaluate(function, state) == int(truth(state)), state


@pytest.mark.parametrize("function, message", [
    ("", "ends early"),
    ("!(A&B", "unclosed parenthesis"),
    ("(A|B))", "trailing"),
    ("A&", "ends early"),
    ("A&&B", "'&' out of place"),
    ("|A", "'|' out of place"),
    ("'A", "\"'\" out of place"),
    ("A$B", "cannot read function"),
    ("A&B^", "ends early"),
    ("A^&B", "'&' out of place"),
    ("A^^B", "'\\^' out of place"),
    ("!(A|C)", "names C, which has no level"),
])
def test_garbled_functions_fail(function, message):
    with pytest.raises(FunctionError, match=message):
        evaluate(function, {"A": 1, "B": 0})


# side states that let a pin switch the output

def cell(function, inputs):
    return spec.Cell("zc_case", "own", "cells/zc_case.spice", inputs, "Y", function, "sky130_fd_sc_hd__inv_1",
                     "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


NOR = cell("!(A|B)", ["A", "B"])
NAND = cell("!(A&B)", ["A", "B"])
A21OI = cell("!((A1&A2)|B1)", ["A1", "A2", "B1"])


def test_nor_pin_a_only_with_b_low():
    assert build.sensitizing_states(NOR, "A") == [(("B", 0),)]
    assert build.sensitizing_states(NOR, "B") == [(("A", 0),)]


def test_nand_pin_a_only_with_b_high():
    assert build.sensitizing_states(NAND, "A") == [(("B", 1),)]


def test_a21oi_pin_b1_has_three_states():
    assert build.sensitizing_states(A21OI, "B1") == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
                                                      (("A1", 1), ("A2", 0))]


def test_a21oi_pin_a1_has_one_state():
    assert build.sensitizing_states(A21OI, "A1") == [(("A2", 1), ("B1", 0))]


def test_inverter_has_the_empty_state():
    assert build.sensitizing_states(cell("!A", ["A"]), "A") == [()]


def test_pin_that_never_switches_fails():
    with pytest.raises(BuildError, match="zc_case pin B never switches Y"):
        build.sensitizing_states(cell("!A", ["A", "B"]), "B")
