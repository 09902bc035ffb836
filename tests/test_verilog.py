import re
from pathlib import Path

import pytest

from zapincap import liberty, verilog
from zapincap.liberty import LibertyError
from zapincap.logic import FunctionError

ROOT = Path(__file__).resolve().parent.parent
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SLEWS = [0.01, 0.023, 0.053, 0.122, 0.282, 0.65]
LOADS = [0.0005, 0.0013, 0.0036, 0.0095, 0.0254, 0.068]
SPECIFY = re.compile(r"\s*\((\w+) => (\w+)\) = \(([-\d.]+), ([-\d.]+)\);")


def table(base, slews=SLEWS, loads=LOADS):
    # rows step by 0.0211 ns and columns by 0.0037 ns, so no two printed entries agree
    return {"index_1": list(slews), "index_2": list(loads),
            "values": [[round(base + 0.0211 * i + 0.0037 * j + 0.0003 * i * j, 6) for j in range(len(loads))]
                       for i in range(len(slews))]}


def inverter_model(tables):
    return {"name": "zc_inv_1", "area": 3.7536, "pg_pins": dict(PG_PINS),
            "pins": [{"name": "A", "direction": "input", "rise_capacitance": 2.1, "fall_capacitance": 2.0,
                      "rise_capacitance_range": [1.8, 2.2], "fall_capacitance_range": [1.8, 2.1]}],
            "outputs": [{"name": "Y", "function": "!A", "three_state": None,
                         "timing": [{"related_pin": "A", "timing_sense": "negative_unate",
                                     "timing_type": "combinational", "when": None, "tables": tables}]}]}


def specify_lines(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = SPECIFY.fullmatch(line)
        if match:
            found[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)))
    return found


# expressions and module text

def test_expression_operators():
    assert verilog.expression("!A") == "~A"
    assert verilog.expression("A&B") == "A&B"
    assert verilog.expression("A|B") == "A|B"
    assert verilog.expression("!((A1&A2)|B)") == "~((A1&A2)|B)"
    assert verilog.expression("!(A*B)+C") == "~(A&B)|C"


def test_expression_postfix_negation_fails():
    with pytest.raises(FunctionError, match="postfix negation"):
        verilog.expression("A'")


def test_module_text_specify_line_per_input():
    delays = {"A": (0.1234, 0.0567, 0.122, 0.0095), "B": (0.1432, 0.0765, 0.122, 0.0095)}
    text = verilog.module_text("zc_case_nand2", ["A", "B"], "Y", "!(A&B)", delays, "case.lib")
    lines = text.splitlines()
    assert "module zc_case_nand2 (Y, A, B);" in lines
    assert "  assign Y = ~(A&B);" in lines
    assert [line.strip() for line in lines if "=>" in line] == ["(A => Y) = (0.1234, 0.0567);",
                                                                "(B => Y) = (0.1432, 0.0765);"]


# written from a library

def test_write_takes_rise_and_fall_at_the_reference_index(spec, header, tmp_path):
    tables = {"cell_rise": table(0.05), "cell_fall": table(0.31),
              "rise_transition": table(0.57), "fall_transition": table(0.83)}
    path = liberty.write_library(tmp_path / "case.lib", "case", header, [inverter_model(tables)])
    written = verilog.write(spec, path, tmp_path, ["zc_inv_1"])
    assert written == [tmp_path / "zc_inv_1.v"]
    row, column = verilog.REFERENCE_INDEX
    rise = tables["cell_rise"]["values"][row][column]
    fall = tables["cell_fall"]["values"][row][column]
    output, printed_rise, printed_fall = specify_lines(written[0])["A"]
    assert output == "Y"
    assert printed_rise == pytest.approx(rise, abs=0.00005)
    assert printed_fall == pytest.approx(fall, abs=0.00005)


def test_write_takes_rise_and_fall_at_one_slew_and_load(spec, header, tmp_path):
    slews = sorted(SLEWS + [0.038])
    loads = sorted(LOADS + [0.0025])
    tables = {"cell_rise": table(0.05), "cell_fall": table(0.31, slews, loads),
              "rise_transition": table(0.57), "fall_transition": table(0.83, slews, loads)}
    path = liberty.write_library(tmp_path / "case.lib", "case", header, [inverter_model(tables)])
    written = verilog.write(spec, path, tmp_path, ["zc_inv_1"])
    row, column = verilog.REFERENCE_INDEX
    slew, load = SLEWS[row], LOADS[column]
    fall = tables["cell_fall"]["values"][slews.index(slew)][loads.index(load)]
    assert specify_lines(written[0])["A"][2] == pytest.approx(fall, abs=0.00005)


def test_write_without_cell_fall_fails(spec, header, tmp_path):
    tables = {"cell_rise": table(0.05), "rise_transition": table(0.57)}
    path = liberty.write_library(tmp_path / "case.lib", "case", header, [inverter_model(tables)])
    with pytest.raises((LibertyError, verilog.VerilogError), match="cell_fall"):
        verilog.write(spec, path, tmp_path, ["zc_inv_1"])


def test_write_from_missing_library_fails(spec, tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        verilog.write(spec, tmp_path / "absent.lib", tmp_path, ["zc_inv_1"])


# committed models

def test_committed_models_match_committed_library():
    library = liberty.read_library(ROOT / "lib" / "zc_own_tt.lib")
    models = sorted((ROOT / "cells").glob("zc_inv_*.v"))
    assert [path.stem for path in models] == ["zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1"]
    for path in models:
        lines = specify_lines(path)
        assert list(lines) == ["A"], path
        output, rise, fall = lines["A"]
        expected_rise, expected_fall, slew, load = verilog.reference_delays(library, path.stem, output, "A")
        assert rise == pytest.approx(expected_rise, abs=0.00005), path
        assert fall == pytest.approx(expected_fall, abs=0.00005), path
        assert f"slew {slew:.7g} ns and load {load:.7g} pF" in path.read_text(), path
