import json
from dataclasses import asdict
from pathlib import Path

import pytest

from zapincap import devices, ngspice
from zapincap.devices import Corner, Device, DeviceError, known_corners

CORNERS = known_corners()

CASES = Path(__file__).parent / "cases"
SS_FILE = CASES / "devices_parameters_ss.spice"
NFET = devices.DEVICES[0]
PFET = devices.DEVICES[2]


def parameter(model):
    return f"sw_vth0_sky130_fd_pr__{model}"


def table_at(corner, entries):
    return {"kit": "sky130A", "corner": asdict(CORNERS[corner]),
            "run": {"command": "zapincap devices --corner " + corner, "date": "2000-01-01"},
            "devices": entries}


def entry(corner_value, gain, w=0.65, l=0.15):
    return {"w_um": w, "l_um": l, "cells": ["zc_inv_1"], "current_a": 1e-7 * w / l,
            "threshold_v": 0.68, "threshold_step_v": None if gain is None else 0.68 + 0.02 * gain,
            "parameter": "p", "corner_value": corner_value, "step": 0.02, "gain_v_per_unit": gain}


def good_point(device, corner_value):
    return {"threshold_plain": 0.680767, "threshold": 0.680767, "threshold_step": 0.741411,
            "value": corner_value, "value_step": corner_value + devices.STEP, "current": device.current}


# corner values from the kit's parameter form

def test_corner_values_at_ss():
    values = devices.read_corner_values(SS_FILE, [parameter("nfet_01v8"), parameter("pfet_01v8")])
    assert values == {parameter("nfet_01v8"): pytest.approx(0.015), parameter("pfet_01v8"): pytest.approx(-0.01)}


def test_missing_entry_fails():
    with pytest.raises(DeviceError, match="no entry for sw_vth0_sky130_fd_pr__pfet_01v8_lvt"):
        devices.read_corner_values(SS_FILE, [parameter("nfet_01v8"), parameter("pfet_01v8_lvt")])


def test_garbled_entry_fails():
    with pytest.raises(DeviceError, match="cannot parse sw_vth0_sky130_fd_pr__nfet_01v8"):
        devices.read_corner_values(CASES / "devices_parameters_garbled.spice", [parameter("nfet_01v8")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="does not exist"):
        devices.read_corner_values(tmp_path / "parameters_fet_ss.spice", [parameter("nfet_01v8")])


def test_deck_sets_the_ss_offset_plus_step():
    values = devices.read_corner_values(SS_FILE, [NFET.parameter, PFET.parameter])
    deck = devices.render_deck(CORNERS["ss"], (NFET, PFET), values, "sky130.lib.spice")
    assert "set corner = ( 0.015 -0.01 )" in deck
    assert "let value = $corner[$point] + $step" in deck
    assert "foreach step 0.02 0" in deck
    assert deck.count("option temp=100") == 3
    assert "    reset\n    option temp=100\n" in deck
    assert ".lib sky130.lib.spice ss" in deck
    assert deck.count("dc vsweep 0 1.6 0.001") == 2


def test_ff_model_warnings_are_listed_exactly():
    lines = ("Warning: A2 = 1.1601 is larger than 1. A2 is set to 1 and A1 is set to 0.\n"
             "Warning: Pdibl1 = -0.0525025 is negative.\n"
             "Warning: Pdibl2 = -0.000642045 is negative.\n"
             "Warning: Eta0 = -0.0328129 is negative.\n")
    ngspice.check_trouble(lines, devices.KIT_WARNINGS)
    with pytest.raises(ngspice.SessionError, match="Eta0 = -0.04"):
        ngspice.check_trouble(lines + "Warning: Eta0 = -0.04 is negative.\n", devices.KIT_WARNINGS)


# shift to parameter

def test_shift_with_positive_and_negative_gain():
    values = devices.read_corner_values(SS_FILE, [NFET.parameter, PFET.parameter])
    table = table_at("ss", {"nfet_01v8": entry(values[NFET.parameter], 3.0),
                            "pfet_01v8": entry(values[PFET.parameter], -2.8, w=1.0)})
    assert devices.parameter_for_shift("nfet_01v8", 0.03, table, "ss") == pytest.approx(0.025)
    assert devices.parameter_for_shift("sky130_fd_pr__pfet_01v8", 0.03, table, "ss") == pytest.approx(-0.01 - 0.03 / 2.8)

    swapped = table_at("ss", {"pfet_01v8": entry(values[PFET.parameter], 2.8, w=1.0)})
    assert devices.parameter_for_shift("pfet_01v8", 0.03, swapped, "ss") == pytest.approx(-0.01 + 0.03 / 2.8)
    assert (devices.parameter_for_shift("pfet_01v8", 0.03, swapped, "ss")
            - devices.parameter_for_shift("pfet_01v8", 0.03, table, "ss")) > 0.02


def test_no_shift_keeps_the_ss_offset():
    values = devices.read_corner_values(SS_FILE, [NFET.parameter])
    table = table_at("ss", {"nfet_01v8": entry(values[NFET.parameter], 3.0)})
    assert devices.parameter_for_shift("nfet_01v8", 0.0, table, "ss") == pytest.approx(0.015)


@pytest.mark.parametrize("gain", [None, 0.0, float("nan")])
def test_shift_without_gain_fails(gain):
    table = table_at("tt", {"nfet_01v8": entry(0.0, gain)})
    with pytest.raises(DeviceError, match="no gain for nfet_01v8"):
        devices.parameter_for_shift("nfet_01v8", 0.01, table, "tt")


def test_shift_of_unmeasured_device_fails():
    table = table_at("tt", {"nfet_01v8": entry(0.0, 3.0)})
    with pytest.raises(DeviceError, match="no entry for pfet_01v8"):
        devices.parameter_for_shift("pfet_01v8", 0.01, table, "tt")


def test_shift_from_another_corner_fails():
    table = table_at("tt", {"nfet_01v8": entry(0.0, 3.0)})
    with pytest.raises(DeviceError, match="measured at"):
        devices.parameter_for_shift("nfet_01v8", 0.01, table, "ss")


def test_garbled_table_fails():
    with pytest.raises(DeviceError, match="misses devices"):
        devices.parameter_for_shift("nfet_01v8", 0.01, {"corner": asdict(CORNERS["tt"])}, "tt")


# corners and kit

def test_temperature_limits():
    assert devices.as_corner(Corner("hot", "ss", 1.6, 125.0)).temp == 125.0
    assert devices.as_corner(Corner("cold", "ff", 1.95, -40.0)).temp == -40.0
    with pytest.raises(DeviceError, match="outside the specification.s -40.0 to 125.0 C"):
        devices.as_corner(Corner("hot", "ss", 1.6, 125.1))
    with pytest.raises(DeviceError, match="outside the specification.s -40.0 to 125.0 C"):
        devices.as_corner(Corner("cold", "ff", 1.95, -40.1))


def test_corner_from_library_entry():
    entry = {"name": "ss", "kit_corner": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
    assert devices.as_corner(entry) == CORNERS["ss"]
    del entry["temp"]
    with pytest.raises(DeviceError, match="gives no temp"):
        devices.as_corner(entry)


def test_unknown_corner_kit_and_process_fail():
    with pytest.raises(DeviceError, match="unknown corner"):
        devices.as_corner("xx")
    with pytest.raises(DeviceError, match="unknown kit nokit"):
        devices.kit_paths("nokit")
    with pytest.raises(DeviceError, match="process section"):
        devices.as_corner(Corner("odd", "mc", 1.8, 25.0))


def test_repeated_device_fails():
    with pytest.raises(DeviceError, match="listed twice"):
        devices.measure_devices("tt", (NFET, Device("nfet_01v8", 1.3, 0.15)))


# checks on a measured point

def test_good_point_gives_gain():
    assert devices.check_point(NFET, good_point(NFET, 0.0), 0.0) == pytest.approx(3.0322)


def test_plain_threshold_limit():
    point = good_point(NFET, 0.015)
    point["threshold_plain"] = point["threshold"] + 0.9e-5
    devices.check_point(NFET, point, 0.015)
    point["threshold_plain"] = point["threshold"] + 1.1e-5
    with pytest.raises(DeviceError, match="kit as loaded"):
        devices.check_point(NFET, point, 0.015)


def test_value_set_off_the_corner_fails():
    point = good_point(NFET, 0.0)
    with pytest.raises(DeviceError, match="set to 0 instead of 0.015"):
        devices.check_point(NFET, point, 0.015)


def test_current_limit():
    point = good_point(NFET, 0.0)
    point["current"] = NFET.current * 1.009
    devices.check_point(NFET, point, 0.0)
    point["current"] = NFET.current * 1.011
    with pytest.raises(DeviceError, match="misses the criterion"):
        devices.check_point(NFET, point, 0.0)
    point["current"] = NFET.current * 0.989
    with pytest.raises(DeviceError, match="misses the criterion"):
        devices.check_point(NFET, point, 0.0)


def test_gain_floor():
    point = good_point(NFET, 0.0)
    point["threshold_step"] = point["threshold"] - 0.0021
    assert devices.check_point(NFET, point, 0.0) == pytest.approx(-0.105)
    point["threshold_step"] = point["threshold"] + 0.0019
    with pytest.raises(DeviceError, match="moved the threshold"):
        devices.check_point(NFET, point, 0.0)


def test_temperature_lines():
    text = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" * 4
    devices.check_temperatures(text, 25.0, 4)
    with pytest.raises(DeviceError, match="expected 5"):
        devices.check_temperatures(text, 25.0, 5)
    reset = text + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(DeviceError, match="ran at 27 C instead of 25 C"):
        devices.check_temperatures(reset, 25.0, 5)


# table as reStructuredText

def test_rst_names_the_run_and_every_device():
    table = table_at("tt", {"nfet_01v8": entry(0.0, 3.0322), "pfet_01v8": entry(0.0, -2.806, w=1.0)})
    text = devices.render_rst(table)
    assert "``zapincap devices --corner tt`` on 2000-01-01 at corner tt" in text
    assert ".. list-table::" in text
    assert "   * - pfet_01v8\n     - 1.00/0.15\n" in text
    assert "     - +3.032\n" in text and "     - -2.806\n" in text


def test_rst_of_garbled_table_fails():
    table = table_at("tt", {"nfet_01v8": entry(0.0, 3.0)})
    del table["devices"]["nfet_01v8"]["threshold_v"]
    with pytest.raises(DeviceError, match="misses threshold_v in nfet_01v8"):
        devices.render_rst(table)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "devices" / "tt" / "devices.json"
    path.parent.mkdir(parents=True)
    path.write_text("{\"corner\": ")
    with pytest.raises(DeviceError, match="not valid JSON"):
        devices.load_table("tt", build=tmp_path)


# one ngspice run

def test_nfet_at_tt(tmp_path):
    table = devices.measure_devices("tt", (NFET,), folder=tmp_path / "tt")
    measured = table["devices"]["nfet_01v8"]
    assert 0.4 < measured["threshold_v"] < 0.9
    assert measured["gain_v_per_unit"] > 0
    assert json.loads(json.dumps(table)) == table

    # the kit's nfet_01v8 model adds the parameter to delvto scaled by this size factor
    w, l = NFET.w, NFET.l
    factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    assert factor == pytest.approx(2.995, abs=0.001)
    assert measured["gain_v_per_unit"] == pytest.approx(factor, rel=0.05)
