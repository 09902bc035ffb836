import dataclasses

import pytest

from zapincap import build, spec
from zapincap.build import Arc, BuildError
from zapincap.logic import FunctionError, evaluate
from zapincap.sim import deck
from zapincap.sim.deck import DeckError

SPEC = spec.load()

# Y for each row of the inputs, in the order of the cell's inputs
NAND2_TRUTH = {
    (0, 0): 1,
    (0, 1): 1,
    (1, 0): 1,
    (1, 1): 0,
}
NOR2_TRUTH = {
    (0, 0): 1,
    (0, 1): 0,
    (1, 0): 0,
    (1, 1): 0,
}
# Y = A with S low and B with S high
MUX2_TRUTH = {
    (0, 0, 0): 0,
    (0, 0, 1): 0,
    (0, 1, 0): 0,
    (0, 1, 1): 1,
    (1, 0, 0): 1,
    (1, 0, 1): 0,
    (1, 1, 0): 1,
    (1, 1, 1): 1,
}

NAND2_STATES = {"A": [(("B", 1),)], "B": [(("A", 1),)]}
NOR2_STATES = {"A": [(("B", 0),)], "B": [(("A", 0),)]}
MUX2_STATES = {
    "A": [(("B", 0), ("S", 0)), (("B", 1), ("S", 0))],
    "B": [(("A", 0), ("S", 1)), (("A", 1), ("S", 1))],
    "S": [(("A", 0), ("B", 1)), (("A", 1), ("B", 0))],
}

CELLS = [
    ("zc_nand2_1", "!(A&B)", NAND2_TRUTH, NAND2_STATES),
    ("zc_nor2_1", "!(A|B)", NOR2_TRUTH, NOR2_STATES),
    ("sky130_fd_sc_hd__nand2_1", "!(A&B)", NAND2_TRUTH, NAND2_STATES),
]


def case_cell(function, inputs, name="zc_case"):
    return spec.Cell(name=name, library="own", netlist="cells/zc_case.spice", inputs=inputs, output="Y",
                     function=function, index_cell="sky130_fd_sc_hd__nand2_1", nfet="sky130_fd_pr__nfet_01v8",
                     pfet="sky130_fd_pr__pfet_01v8")


def with_cells(*cells):
    return dataclasses.replace(SPEC, cells={cell.name: cell for cell in cells})


def switches(truth, inputs, pin, state):
    """Whether the hand truth table's Y differs between the two rows of pin at state."""
    rows = [tuple(dict(state, **{pin: level})[name] for name in inputs) for level in (0, 1)]
    return truth[rows[0]] != truth[rows[1]]


def test_mux_cell_is_built_from_its_truth_table():
    mux = case_cell("(A&!S)|(B&S)", ["A", "B", "S"])
    for row, out in MUX2_TRUTH.items():
        assert evaluate(mux.function, dict(zip(mux.inputs, row))) == out, row


# the library's two-input cells

@pytest.mark.parametrize("name, function, truth, states", CELLS)
def test_library_function_is_the_hand_truth_table(name, function, truth, states):
    cell = SPEC.cell(name)
    assert (cell.function, cell.inputs, cell.output) == (function, ["A", "B"], "Y")
    for row, out in truth.items():
        assert evaluate(cell.function, dict(zip(cell.inputs, row))) == out, row


@pytest.mark.parametrize("name, function, truth, states", CELLS)
def test_sensitizing_states_of_each_pin(name, function, truth, states):
    cell = SPEC.cell(name)
    for pin in cell.inputs:
        assert build.sensitizing_states(cell, pin) == states[pin]
        for state in states[pin]:
            assert switches(truth, cell.inputs, pin, dict(state))
        other = next(other for other in cell.inputs if other != pin)
        held = 1 - dict(states[pin][0])[other]
        assert not switches(truth, cell.inputs, pin, {other: held})


@pytest.mark.parametrize("name, function, truth, states", CELLS)
def test_output_sense_is_inverting(name, function, truth, states):
    cell = SPEC.cell(name)
    for pin in cell.inputs:
        (state,) = states[pin]
        assert deck.output_rises(cell, pin, "rise", dict(state)) is False
        assert deck.output_rises(cell, pin, "fall", dict(state)) is True
        other, level = state[0]
        for edge in ("rise", "fall"):
            with pytest.raises(DeckError, match=f"{pin} does not switch Y"):
                deck.output_rises(cell, pin, edge, {other: 1 - level})


@pytest.mark.parametrize("name, function, truth, states", CELLS)
def test_two_arcs_per_pin(name, function, truth, states):
    expected = [Arc(name, pin, edge, states[pin][0], "tt") for pin in ("A", "B") for edge in ("rise", "fall")]
    assert build.arcs_of(SPEC, [name], ["tt"]) == expected


def test_arcs_of_nand2_written_out():
    assert build.arcs_of(SPEC, ["zc_nand2_1"], ["tt"]) == [
        Arc("zc_nand2_1", "A", "rise", (("B", 1),), "tt"),
        Arc("zc_nand2_1", "A", "fall", (("B", 1),), "tt"),
        Arc("zc_nand2_1", "B", "rise", (("A", 1),), "tt"),
        Arc("zc_nand2_1", "B", "fall", (("A", 1),), "tt"),
    ]
    assert build.arcs_of(SPEC, ["zc_nor2_1"], ["tt"])[0].label == "zc_nor2_1.A.rise.B0"


# a pin with two sensitizing states

def test_mux_pins_have_two_states_each():
    mux = case_cell("(A&!S)|(B&S)", ["A", "B", "S"])
    for pin in mux.inputs:
        assert build.sensitizing_states(mux, pin) == MUX2_STATES[pin]
        for state in MUX2_STATES[pin]:
            assert switches(MUX2_TRUTH, mux.inputs, pin, dict(state))


def test_mux_select_sense_follows_the_state():
    mux = case_cell("(A&!S)|(B&S)", ["A", "B", "S"])
    assert deck.output_rises(mux, "S", "rise", {"A": 0, "B": 1}) is True
    assert deck.output_rises(mux, "S", "rise", {"A": 1, "B": 0}) is False
    assert deck.output_rises(mux, "S", "fall", {"A": 0, "B": 1}) is False
    assert deck.output_rises(mux, "S", "fall", {"A": 1, "B": 0}) is True
    assert deck.output_rises(mux, "A", "rise", {"B": 0, "S": 0}) is True


def test_mux_has_four_arcs_per_pin():
    mux = case_cell("(A&!S)|(B&S)", ["A", "B", "S"])
    arcs = build.arcs_of(with_cells(mux), ["zc_case"], ["tt"])
    assert len(arcs) == 12
    for pin in mux.inputs:
        mine = [(arc.edge, arc.state) for arc in arcs if arc.pin == pin]
        assert mine == [(edge, state) for state in MUX2_STATES[pin] for edge in ("rise", "fall")]
    labels = [arc.label for arc in arcs if arc.pin == "S"]
    assert labels == ["zc_case.S.rise.A0B1", "zc_case.S.fall.A0B1", "zc_case.S.rise.A1B0", "zc_case.S.fall.A1B0"]


# a pin that never switches the output

def test_pin_outside_the_function_fails():
    cell = case_cell("!(A&B)", ["A", "B", "C"])
    assert build.sensitizing_states(cell, "A") == [(("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    with pytest.raises(BuildError, match="zc_case pin C never switches Y"):
        build.sensitizing_states(cell, "C")
    with pytest.raises(BuildError, match="zc_case pin C never switches Y"):
        build.arcs_of(with_cells(cell), ["zc_case"], ["tt"])
    with pytest.raises(DeckError, match="C does not switch Y"):
        deck.output_rises(cell, "C", "rise", {"A": 1, "B": 1})


def test_pin_masked_by_a_constant_function_fails():
    cell = case_cell("A|!A|B", ["A", "B"])
    for pin in ("A", "B"):
        with pytest.raises(BuildError, match=f"zc_case pin {pin} never switches Y"):
            build.sensitizing_states(cell, pin)


# garbled functions

@pytest.mark.parametrize("function, message", [
    ("!(A&B", "unclosed parenthesis"),
    ("!(A&&B)", "'&' out of place"),
    ("!(A|B))", "trailing"),
    ("!(A#B)", "cannot read function"),
    ("!(A&C)", "names C, which has no level"),
    ("", "ends early"),
])
def test_garbled_function_fails(function, message):
    cell = case_cell(function, ["A", "B"])
    with pytest.raises(FunctionError, match=message):
        build.sensitizing_states(cell, "A")
    with pytest.raises(FunctionError, match=message):
        build.arcs_of(with_cells(cell), ["zc_case"], ["tt"])
    with pytest.raises(FunctionError, match=message):
        deck.output_rises(cell, "A", "rise", {"B": 1})


# the AOI21 of the library, Y = !((A1&A2)|B1), rows in the order A1, A2, B1

A21OI_TRUTH = {
    (0, 0, 0): 1,
    (0, 0, 1): 0,
    (0, 1, 0): 1,
    (0, 1, 1): 0,
    (1, 0, 0): 1,
    (1, 0, 1): 0,
    (1, 1, 0): 0,
    (1, 1, 1): 0,
}
A21OI_STATES = {
    "A1": [(("A2", 1), ("B1", 0))],
    "A2": [(("A1", 1), ("B1", 0))],
    "B1": [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))],
}
A21OI_CELLS = ["zc_a21oi_1", "sky130_fd_sc_hd__a21oi_1"]


def hand_states(truth, inputs, pin):
    """Every assignment of the other inputs under which the hand truth table's Y follows pin."""
    others = [name for name in inputs if name != pin]
    found = []
    for row in sorted(truth):
        state = dict(zip(inputs, row))
        if state[pin] == 0:
            side = {name: state[name] for name in others}
            if switches(truth, inputs, pin, side):
                found.append(tuple(sorted(side.items())))
    return found


@pytest.mark.parametrize("name", A21OI_CELLS)
def test_a21oi_function_is_the_hand_truth_table(name):
    cell = SPEC.cell(name)
    assert (cell.inputs, cell.output) == (["A1", "A2", "B1"], "Y")
    for row, out in A21OI_TRUTH.items():
        assert evaluate(cell.function, dict(zip(cell.inputs, row))) == out, row


@pytest.mark.parametrize("name", A21OI_CELLS)
def test_a21oi_states_are_those_of_the_hand_truth_table(name):
    cell = SPEC.cell(name)
    for pin in cell.inputs:
        assert hand_states(A21OI_TRUTH, cell.inputs, pin) == A21OI_STATES[pin]
        assert build.sensitizing_states(cell, pin) == A21OI_STATES[pin]
    # B1 does not switch Y with both A inputs high
    assert not switches(A21OI_TRUTH, cell.inputs, "B1", {"A1": 1, "A2": 1})


@pytest.mark.parametrize("name", A21OI_CELLS)
def test_a21oi_arcs_are_one_per_state_and_edge(name):
    arcs = build.arcs_of(SPEC, [name], ["tt"])
    expected = [Arc(name, pin, edge, state, "tt") for pin in ("A1", "A2", "B1") for state in A21OI_STATES[pin]
                for edge in ("rise", "fall")]
    assert arcs == expected
    assert len(arcs) == 10
    for arc in arcs:
        assert deck.output_rises(SPEC.cell(name), arc.pin, arc.edge, dict(arc.state)) is (arc.edge == "fall")
