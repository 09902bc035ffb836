import os
from pathlib import Path

import pytest

from zapincap.views import kit
from zapincap.views.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "kit_small.lib"


def kit_lib(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"


def header_text(corner="tt_025C_1v80"):
    lines = []
    with kit_lib(corner).open() as handle:
        for line in handle:
            if line.lstrip().startswith("cell ("):
                break
            lines.append(line)
    return "".join(lines) + "}\n"


# shipped header

def test_tt_header():
    header = kit.read_header(kit_lib("tt_025C_1v80"))
    assert header["library"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["delay_model"] == "table_lookup"
    assert header["units"]["time_unit"] == "1ns"
    assert header["units"]["capacitive_load_unit"] == [1.0, "pf"]
    assert header["units"]["pulling_resistance_unit"] == "1kohm"
    assert header["thresholds"]["slew_lower_threshold_pct_rise"] == 20.0
    assert header["thresholds"]["slew_upper_threshold_pct_fall"] == 80.0
    assert header["thresholds"]["input_threshold_pct_rise"] == 50.0
    assert header["thresholds"]["slew_derate_from_library"] == 1.0
    assert header["nominal"] == {"nom_process": 1.0, "nom_temperature": 25.0, "nom_voltage": 1.8}
    assert header["operating_conditions"] == {"name": "tt_025C_1v80", "process": 1.0, "temperature": 25.0,
                                              "voltage": 1.8, "tree_type": "balanced_tree"}
    assert dict(header["voltage_map"])["VPWR"] == 1.8
    assert dict(header["voltage_map"])["VGND"] == 0.0
    slews = header["slew_index"]
    assert len(slews) == 8
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert header["driver_waveform"]["driver_waveform_name"] == "ramp"
    assert header["driver_waveform_template"]["variable_2"] == "normalized_voltage"


def test_ss_header_follows_its_corner():
    header = kit.read_header(kit_lib("ss_100C_1v60"))
    assert header["nominal"]["nom_voltage"] == 1.6
    assert header["operating_conditions"]["temperature"] == 100.0
    assert dict(header["voltage_map"])["VPWR"] == 1.6


def test_inv_1_load_index():
    index = kit.read_index(kit_lib("tt_025C_1v80"), "sky130_fd_sc_hd__inv_1")
    assert len(index["index_2"]) == 7
    assert index["index_2"][0] == pytest.approx(0.0005)
    assert index["index_2"][-1] == pytest.approx(0.181284)
    assert index["index_1"][0] == pytest.approx(0.01) and index["index_1"][-1] == pytest.approx(1.5)


def test_indices_of_several_cells_in_one_pass():
    names = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_2"]
    indices = kit.read_indices(kit_lib("tt_025C_1v80"), names)
    assert set(indices) == set(names)
    assert indices["sky130_fd_sc_hd__inv_2"]["index_2"] != indices["sky130_fd_sc_hd__nand2_1"]["index_2"]


def test_shipped_pin_capacitance_in_ff():
    # the kit file gives 0.002528 and 0.002278 pF for einvp_1 A
    figures = kit.read_pin_capacitances(kit_lib("tt_025C_1v80"), [("sky130_fd_sc_hd__einvp_1", "A")])
    pin = figures[("sky130_fd_sc_hd__einvp_1", "A")]
    assert pin["rise_capacitance"] == pytest.approx(2.528)
    assert pin["fall_capacitance"] == pytest.approx(2.278)
    assert pin["capacitance"] == pytest.approx(2.403)


# made-up file in ps and fF

def test_units_are_converted_to_ns_and_pf():
    header = kit.read_header(SMALL)
    assert header["slew_index"] == pytest.approx([0.01, 0.1, 1.0])
    assert header["operating_conditions"]["name"] == "tt_025C_1v80"
    assert header["thresholds"]["slew_lower_threshold_pct_rise"] == 30.0
    index = kit.read_index(SMALL, "small_inv")
    assert index["index_1"] == pytest.approx([0.01, 0.1])
    assert index["index_2"] == pytest.approx([0.0005, 0.005, 0.05])
    pin = kit.read_pin_capacitances(SMALL, [("small_inv", "A")])[("small_inv", "A")]
    assert pin == pytest.approx({"capacitance": 2.5, "rise_capacitance": 2.6, "fall_capacitance": 2.4})


def test_reading_stops_before_later_cells():
    # small_garbled follows small_inv and cannot be parsed
    assert kit.read_index(SMALL, "small_inv")["index_2"][1] == pytest.approx(0.005)
    with pytest.raises(LibertyError, match="line 115"):
        kit.read_index(SMALL, "small_garbled")


def test_cell_with_two_load_indices_needs_its_arc():
    with pytest.raises(kit.KitError, match="differs"):
        kit.read_index(SMALL, "small_split")
    index = kit.read_index(SMALL, "small_split", pin="Y", related_pin="B")
    assert index["index_2"] == pytest.approx([0.0007, 0.007])
    index = kit.read_index(SMALL, "small_split", pin="Y", related_pin="A")
    assert index["index_2"] == pytest.approx([0.0005, 0.005])


# failures

def test_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.read_header(tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def test_missing_cell():
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__inv_99"):
        kit.read_index(kit_lib("tt_025C_1v80"), "sky130_fd_sc_hd__inv_99")


def test_missing_pin():
    with pytest.raises(LibertyError, match=r"no pin \(Q\)"):
        kit.read_pin_capacitances(SMALL, [("small_inv", "Q")])


def test_missing_cell_rise_on_named_pin():
    with pytest.raises(kit.KitError, match="no cell_rise"):
        kit.read_index(SMALL, "small_inv", pin="A")


def write_header(tmp_path, old, new):
    text = header_text()
    assert old in text
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_garbled_number(tmp_path):
    path = write_header(tmp_path, "nom_voltage : 1.8000000000;", "nom_voltage : 1.8x;")
    with pytest.raises(LibertyError, match="nom_voltage value '1.8x' is not a number"):
        kit.read_header(path)


def test_garbled_time_unit(tmp_path):
    path = write_header(tmp_path, 'time_unit : "1ns";', 'time_unit : "1nz";')
    with pytest.raises(LibertyError, match="time_unit"):
        kit.read_header(path)


def test_garbled_load_unit(tmp_path):
    path = write_header(tmp_path, 'capacitive_load_unit(1.0000000000, "pf");',
                        'capacitive_load_unit(1.0000000000, "pk");')
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        kit.read_header(path)


def test_missing_threshold(tmp_path):
    path = write_header(tmp_path, "slew_lower_threshold_pct_rise : 20.000000000;", "")
    with pytest.raises(LibertyError, match="has no slew_lower_threshold_pct_rise"):
        kit.read_header(path)


def test_duplicated_threshold(tmp_path):
    path = write_header(tmp_path, "output_threshold_pct_rise : 50.000000000;",
                        "output_threshold_pct_rise : 50.000000000;\n    output_threshold_pct_rise : 40.0;")
    with pytest.raises(LibertyError, match="output_threshold_pct_rise 2 times"):
        kit.read_header(path)


def test_string_left_open(tmp_path):
    path = write_header(tmp_path, 'delay_model : "table_lookup";', 'delay_model : "table_lookup;')
    with pytest.raises(LibertyError, match="not closed"):
        kit.read_header(path)


def test_default_conditions_must_exist(tmp_path):
    path = write_header(tmp_path, 'default_operating_conditions : "tt_025C_1v80";',
                        'default_operating_conditions : "tt_025C_1v81";')
    with pytest.raises(LibertyError, match=r"no operating_conditions \(tt_025C_1v81\)"):
        kit.read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : 100.5;", "outside 0 to 100"),
    ("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : -0.5;", "outside 0 to 100"),
    ("slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_fall : 80.0;", "not below"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.001;", "outside 0 to 1"),
    ("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0;", "outside 0 to 1"),
])
def test_threshold_just_past_its_limit(tmp_path, old, new, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_header(write_header(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("input_threshold_pct_fall : 50.000000000;", "input_threshold_pct_fall : 100;"),
    ("slew_lower_threshold_pct_fall : 20.000000000;", "slew_lower_threshold_pct_fall : 79.99;"),
])
def test_threshold_at_its_limit(tmp_path, old, new):
    kit.read_header(write_header(tmp_path, old, new))


def test_driver_waveform_index_must_rise(tmp_path):
    path = write_header(tmp_path, "0.0531329000, 0.1224745000", "0.1224745000, 0.0531329000")
    with pytest.raises(kit.KitError, match="not strictly increasing"):
        kit.read_header(path)


@pytest.mark.parametrize("corner, count, last", [
    ("tt_025C_1v80", 8, 1.5),
    ("ss_100C_1v60", 8, 5.0),
    # this file's driver waveform merges the tt and ss indices, with pairs 0.5 ps apart
    ("ff_n40C_1v95", 20, 5.0),
])
def test_slew_index_of_each_planned_corner(corner, count, last):
    slews = kit.read_header(kit_lib(corner))["slew_index"]
    assert len(slews) == count
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(last)
