import json
import re
from dataclasses import asdict
from pathlib import Path

import pytest

from zapincap import spec as specmod
from zapincap.sim import cells, devices, models, ngspice
from zapincap.sim.devices import Corner, Device, DeviceError, known_corners

CORNERS = known_corners()

CASES = Path(__file__).parent / "cases"
SS_FILE = CASES / "devices_parameters_ss.spice"
CASE_CELLS = "tests/cases/devices_cells.spice"
NFET = Device("nfet_01v8", 0.65, 0.15, ("zc_inv_1",))
PFET = Device("pfet_01v8", 1.0, 0.15, ("zc_inv_1",))
SMALL = (0.42, 0.15)
NOMINAL = (0.65, 0.15)


def parameter(model):
    return f"sw_vth0_sky130_fd_pr__{model}"


def table_at(corner, entries):
    return {"format": devices.TABLE_FORMAT, "kit": "sky130A", "corner": asdict(CORNERS[corner]),
            "run": {"command": "zapincap devices --corner " + corner, "date": "2000-01-01"},
            "devices": entries}


def entry(corner_value, gain, w=0.65, l=0.15):
    return {"w_um": w, "l_um": l, "cells": ["zc_inv_1"], "current_a": 1e-7 * w / l,
            "threshold_v": 0.68, "threshold_step_v": None if gain is None else 0.68 + 0.02 * gain,
            "parameter": "p", "corner_value": corner_value, "step": 0.02, "gain_v_per_unit": gain}


def sized(*entries):
    return {devices.size_key((item["w_um"], item["l_um"])): item for item in entries}


def case_cell(name, nfet="nfet_01v8", pfet="pfet_01v8", library="own"):
    netlist = CASE_CELLS if library == "own" else "kit"
    return specmod.Cell(name=name, library=library, netlist=netlist, inputs=["A"], output="Y", function="!A",
                        index_cell="sky130_fd_sc_hd__inv_1", nfet="sky130_fd_pr__" + nfet,
                        pfet="sky130_fd_pr__" + pfet)


def case_spec(spec, *cell_list):
    return specmod.Spec(root=spec.root, kit=spec.kit, corners=spec.corners, cells={c.name: c for c in cell_list},
                        build={}, ci={}, seeds={}, bounds=spec.bounds)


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
    deck = devices.render_deck(CORNERS["ss"], (NFET, PFET), values, "ss.spice")
    assert "set corner = ( 0.015 -0.01 )" in deck
    assert "let value = $corner[$point] + $step" in deck
    assert "foreach step 0.02 0" in deck
    assert deck.count("option temp=100") == 3
    assert "    reset\n    option temp=100\n" in deck
    assert deck.splitlines()[1] == '.include "ss.spice"'
    assert ".lib" not in deck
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
    table = table_at("ss", {"nfet_01v8": sized(entry(values[NFET.parameter], 3.0)),
                            "pfet_01v8": sized(entry(values[PFET.parameter], -2.8, w=1.0))})
    assert devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.03, table, "ss") == pytest.approx(0.025)
    assert (devices.parameter_for_shift("sky130_fd_pr__pfet_01v8", (1.0, 0.15), 0.03, table, "ss")
            == pytest.approx(-0.01 - 0.03 / 2.8))

    swapped = table_at("ss", {"pfet_01v8": sized(entry(values[PFET.parameter], 2.8, w=1.0))})
    assert (devices.parameter_for_shift("pfet_01v8", (1.0, 0.15), 0.03, swapped, "ss")
            == pytest.approx(-0.01 + 0.03 / 2.8))
    assert (devices.parameter_for_shift("pfet_01v8", (1.0, 0.15), 0.03, swapped, "ss")
            - devices.parameter_for_shift("pfet_01v8", (1.0, 0.15), 0.03, table, "ss")) > 0.02


def test_no_shift_keeps_the_ss_offset():
    values = devices.read_corner_values(SS_FILE, [NFET.parameter])
    table = table_at("ss", {"nfet_01v8": sized(entry(values[NFET.parameter], 3.0))})
    assert devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.0, table, "ss") == pytest.approx(0.015)


@pytest.mark.parametrize("gain", [None, 0.0, float("nan")])
def test_shift_without_gain_fails(gain):
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, gain))})
    with pytest.raises(DeviceError, match="no gain for nfet_01v8 at 0.65/0.15 um"):
        devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.01, table, "tt")


def test_shift_of_unmeasured_device_fails():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    with pytest.raises(DeviceError, match="no entry for pfet_01v8"):
        devices.parameter_for_shift("pfet_01v8", (1.0, 0.15), 0.01, table, "tt")


def test_shift_from_another_corner_fails():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    with pytest.raises(DeviceError, match="measured at"):
        devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.01, table, "ss")


def test_garbled_table_fails():
    with pytest.raises(DeviceError, match="misses devices"):
        devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.01,
                                    {"format": devices.TABLE_FORMAT, "corner": asdict(CORNERS["tt"])}, "tt")
    table = table_at("tt", {"nfet_01v8": {"0.42/0.15": entry(0.0, 3.0)}})
    with pytest.raises(DeviceError, match="entry 0.42/0.15 holds W/L 0.65/0.15"):
        devices.check_table(table, "tt")
    table = table_at("tt", {"nfet_01v8": {}})
    with pytest.raises(DeviceError, match="no sizes for nfet_01v8"):
        devices.check_table(table, "tt")


# gains keyed by size

def test_each_size_takes_its_own_gain():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0), entry(0.0, 4.2, w=0.42))})
    assert devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.03, table, "tt") == pytest.approx(0.01)
    assert devices.parameter_for_shift("nfet_01v8", SMALL, 0.03, table, "tt") == pytest.approx(0.03 / 4.2)


def test_missing_size_fails():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    with pytest.raises(DeviceError, match=r"no gain for nfet_01v8 at W/L 0.42/0.15 um, only at 0.65/0.15 um"):
        devices.parameter_for_shift("nfet_01v8", SMALL, 0.01, table, "tt")
    with pytest.raises(DeviceError, match=r"no gain for nfet_01v8 at W/L 0.65/0.18 um"):
        devices.parameter_for_shift("nfet_01v8", (0.65, 0.18), 0.01, table, "tt")


def test_size_rounding_limit():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    assert devices.parameter_for_shift("nfet_01v8", (0.6500004, 0.15), 0.03, table, "tt") == pytest.approx(0.01)
    with pytest.raises(DeviceError, match="no gain for nfet_01v8 at W/L 0.650001/0.15 um"):
        devices.parameter_for_shift("nfet_01v8", (0.650001, 0.15), 0.03, table, "tt")


@pytest.mark.parametrize("size", [(0.0, 0.15), (0.65, -0.15), (0.65,), "0.65/0.15", (float("nan"), 0.15)])
def test_garbled_size_fails(size):
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    with pytest.raises(DeviceError, match="size"):
        devices.parameter_for_shift("nfet_01v8", size, 0.01, table, "tt")


# cached tables

def test_table_before_sizes_is_stale():
    table = table_at("tt", {"nfet_01v8": entry(0.0, 3.0)})
    del table["format"]
    with pytest.raises(DeviceError, match="device table has format None, not 2 .* so it is stale"):
        devices.check_table(table, "tt")
    with pytest.raises(DeviceError, match="stale"):
        devices.parameter_for_shift("nfet_01v8", NOMINAL, 0.01, table, "tt")
    with pytest.raises(DeviceError, match="stale"):
        devices.render_rst(table)
    table["format"] = 1
    with pytest.raises(DeviceError, match="has format 1, not 2"):
        devices.check_table(table, "tt", source="build/devices/tt/devices.json")


def test_table_without_a_wanted_size_fails():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    assert devices.check_table(table, "tt", wanted=[NFET]) is table
    with pytest.raises(DeviceError, match="no gain for nfet_01v8 at W/L 0.42/0.15 um"):
        devices.check_table(table, "tt", wanted=[NFET, Device("nfet_01v8", *SMALL)])
    with pytest.raises(DeviceError, match="no entry for pfet_01v8"):
        devices.check_table(table, "tt", wanted=[PFET, NFET])


# sizes from the cell netlists

@pytest.mark.parametrize("text, value", [("0.65", 0.65), ("650000u", 0.65), ("1e+06u", 1.0), ("150000u", 0.15),
                                         ("2.33", 2.33), (".5", 0.5), ("1meg", 1e6), ("1m", 1e-3)])
def test_spice_numbers(text, value):
    assert cells.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.65x", "{wn}", "", "1e", "u"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(cells.NetlistError, match="cannot read"):
        cells.spice_number(text)


def test_sizes_of_own_and_kit_cells(spec):
    lvtp = specmod.Cell(name="zc_inv_lvtp_1", library="own", netlist="cells/zc_inv_lvtp_1.spice", inputs=["A"],
                        output="Y", function="!A", index_cell="sky130_fd_sc_hd__inv_1",
                        nfet="sky130_fd_pr__nfet_01v8", pfet="sky130_fd_pr__pfet_01v8_lvt")
    assert devices.cell_sizes(spec, lvtp) == ((0.65, 0.15), (2.33, 0.35))
    kit_inv = case_cell("sky130_fd_sc_hd__inv_2", pfet="pfet_01v8_hvt", library="kit")
    assert devices.cell_sizes(spec, kit_inv) == ((0.65, 0.15), (1.0, 0.15))
    kit_small = case_cell("sky130_fd_sc_hd__clkinv_1", pfet="pfet_01v8_hvt", library="kit")
    assert devices.cell_sizes(spec, kit_small) == ((0.42, 0.15), (0.84, 0.15))
    assert devices.cell_sizes(spec, case_cell("zc_case_inv_2")) == ((0.65, 0.15), (1.0, 0.15))


def test_every_cell_of_the_library_has_one_size_a_polarity(spec):
    found = devices.library_devices(spec)
    for cell in spec.cells.values():
        nfet, pfet = devices.cell_sizes(spec, cell)
        for model, size in ((cell.nfet, nfet), (cell.pfet, pfet)):
            users = [d.cells for d in found if d.model == devices.device_name(model) and (d.w, d.l) == size]
            assert len(users) == 1 and cell.name in users[0]


def test_two_sizes_of_one_model_give_two_devices(spec):
    library = case_spec(spec, case_cell("zc_case_inv_1"), case_cell("zc_case_inv_2"),
                        case_cell("sky130_fd_sc_hd__clkinv_1", pfet="pfet_01v8_hvt", library="kit"))
    assert devices.library_devices(library) == (
        Device("nfet_01v8", 0.42, 0.15, ("sky130_fd_sc_hd__clkinv_1",)),
        Device("nfet_01v8", 0.65, 0.15, ("zc_case_inv_1", "zc_case_inv_2")),
        Device("pfet_01v8", 1.0, 0.15, ("zc_case_inv_1", "zc_case_inv_2")),
        Device("pfet_01v8_hvt", 0.84, 0.15, ("sky130_fd_sc_hd__clkinv_1",)),
    )


@pytest.mark.parametrize("name, message", [
    ("zc_case_inv_two_n", r"zc_case_inv_two_n: its nfet_01v8 devices have 2 sizes \(XMN0 at 0.65/0.15, "
                          r"XMN1 at 0.42/0.15 um\).* so the cell is refused"),
    ("zc_case_inv_two_p", r"zc_case_inv_two_p: its pfet_01v8 devices have 2 sizes \(XMP0 at 1.0/0.18, "
                          r"XMP1 at 1.0/0.15 um\)"),
])
def test_cell_with_two_sizes_of_one_polarity_is_refused(spec, name, message):
    with pytest.raises(DeviceError, match=message):
        devices.cell_sizes(spec, case_cell(name))
    library = case_spec(spec, case_cell("zc_case_inv_1"), case_cell(name))
    with pytest.raises(DeviceError, match=name + ": its"):
        devices.library_devices(library)


def test_cell_of_another_model_size_or_device_fails(spec):
    with pytest.raises(DeviceError, match="XMN is a nfet_01v8_lvt, but library.toml gives nfet_01v8"):
        devices.cell_sizes(spec, case_cell("zc_case_inv_lvt"))
    with pytest.raises(DeviceError, match=r"XMN has no readable size \(w=\{wn\} l=0.15\)"):
        devices.cell_sizes(spec, case_cell("zc_case_inv_sized"))
    with pytest.raises(DeviceError, match="zc_case_inv_nmos: the netlist holds no pfet_01v8"):
        devices.cell_sizes(spec, case_cell("zc_case_inv_nmos"))
    with pytest.raises(DeviceError, match="has no subcircuit zc_case_inv_9"):
        devices.cell_sizes(spec, case_cell("zc_case_inv_9"))


# corners and kit

def test_temperature_bounds_come_from_the_working_folder(tmp_path, monkeypatch):
    # a checkout whose spec allows no more than 100 C refuses 125 C there, while the package's own spec
    # allows it, so a worker that read the package's file would let the corner through
    (tmp_path / "spec").mkdir()
    text = (specmod.ROOT / "spec" / "bounds.toml").read_text()
    assert "temp_max_c = 125.0" in text
    (tmp_path / "spec" / "bounds.toml").write_text(text.replace("temp_max_c = 125.0", "temp_max_c = 100.0"))
    (tmp_path / "library.toml").write_text("")
    monkeypatch.chdir(tmp_path)
    assert devices.as_corner(Corner("hot", "ss", 1.6, 100.0)).temp == 100.0
    with pytest.raises(DeviceError, match="125"):
        devices.as_corner(Corner("hot", "ss", 1.6, 125.0))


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


def stand_in_kit(root, absent):
    combined = root / "sky130A" / "libs.tech" / "combined"
    names = [pattern.format(process="tt") for pattern in models.FET_INCLUDES]
    for name in names:
        if name != absent:
            (combined / name).parent.mkdir(parents=True, exist_ok=True)
            (combined / name).write_text("* stand-in\n")
    (combined / names[0]).write_text(SS_FILE.read_text())
    section = "\n".join(f".include {name}" for name in names)
    (combined / "sky130.lib.spice").write_text(f".lib tt\n.param corner_factor=1\n{section}\n.endl tt\n")
    return root


@pytest.mark.parametrize("absent", ["continuous/models_fet.spice", "continuous/models_global.spice"])
def test_missing_kit_file_fails_before_any_run(tmp_path, absent):
    root = stand_in_kit(tmp_path / "pdk", absent)
    folder = tmp_path / "tt"
    with pytest.raises(DeviceError, match=f"the FET part of process section tt cannot be written into {re.escape(str(folder))}: "
                                          f".*{absent}, included by section tt of .* is missing$"):
        devices.measure_devices("tt", (NFET, PFET), folder=folder, root=root)
    assert not (folder / "session.sp").exists()


def test_repeated_device_fails():
    with pytest.raises(DeviceError, match="nfet_01v8 at 0.65/0.15 um is listed twice"):
        devices.measure_devices("tt", (NFET, Device("nfet_01v8", 1.3, 0.15), Device("nfet_01v8", 0.65, 0.15)))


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

def test_rst_names_the_run_and_every_device_and_size():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0322), entry(0.0, 4.187, w=0.42)),
                            "pfet_01v8": sized(entry(0.0, -2.806, w=1.0))})
    text = devices.render_rst(table)
    assert "``zapincap devices --corner tt`` on 2000-01-01 at corner tt" in text
    assert ".. list-table::" in text
    assert "   * - pfet_01v8\n     - 1.00/0.15\n" in text
    assert "   * - nfet_01v8\n     - 0.65/0.15\n" in text and "   * - nfet_01v8\n     - 0.42/0.15\n" in text
    assert "     - +3.032\n" in text and "     - +4.187\n" in text and "     - -2.806\n" in text


def test_rst_of_garbled_table_fails():
    table = table_at("tt", {"nfet_01v8": sized(entry(0.0, 3.0))})
    del table["devices"]["nfet_01v8"]["0.65/0.15"]["threshold_v"]
    with pytest.raises(DeviceError, match="misses threshold_v in nfet_01v8 0.65/0.15"):
        devices.render_rst(table)


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "devices" / "tt" / "devices.json"
    path.parent.mkdir(parents=True)
    path.write_text("{\"corner\": ")
    with pytest.raises(DeviceError, match="not valid JSON"):
        devices.load_table("tt", build=tmp_path)


# one ngspice run

def size_factor(w, l):
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


@pytest.mark.spice
def test_two_nfet_sizes_at_tt(tmp_path):
    small = Device("nfet_01v8", *SMALL, ("sky130_fd_sc_hd__clkinv_1",))
    table = devices.measure_devices("tt", (NFET, small), folder=tmp_path / "tt")
    library, _ = devices.kit_paths()
    assert (tmp_path / "tt" / "tt.spice").read_text() == models.fet_part(library, "tt")
    assert '.include "tt.spice"' in (tmp_path / "tt" / "session.sp").read_text().splitlines()
    assert json.loads(json.dumps(table)) == table
    assert list(table["devices"]) == ["nfet_01v8"]
    measured = table["devices"]["nfet_01v8"]
    assert sorted(measured) == ["0.42/0.15", "0.65/0.15"]
    assert measured["0.42/0.15"]["cells"] == ["sky130_fd_sc_hd__clkinv_1"]
    devices.check_table(table, "tt", wanted=[NFET, small])

    # the kit's nfet_01v8 model adds the parameter to delvto scaled by this size factor
    assert size_factor(*NOMINAL) == pytest.approx(2.995, abs=0.001)
    assert size_factor(*SMALL) == pytest.approx(4.147, abs=0.001)
    for key, size in (("0.65/0.15", NOMINAL), ("0.42/0.15", SMALL)):
        assert 0.4 < measured[key]["threshold_v"] < 0.9
        assert measured[key]["gain_v_per_unit"] == pytest.approx(size_factor(*size), rel=0.05)
    assert measured["0.42/0.15"]["gain_v_per_unit"] > 1.3 * measured["0.65/0.15"]["gain_v_per_unit"]

    for key, size in (("0.65/0.15", NOMINAL), ("0.42/0.15", SMALL)):
        shifted = devices.parameter_for_shift("nfet_01v8", size, 0.03, table, "tt")
        assert shifted == pytest.approx(0.03 / measured[key]["gain_v_per_unit"])
