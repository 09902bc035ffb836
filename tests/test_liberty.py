import copy
import re
import shutil
import subprocess

import pytest

from zapincap.views import liberty
from zapincap.views.liberty import LibertyError

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def grid(rows, columns, seed):
    # every index and value differs from every other one in the library
    index_1 = [round(0.01 * 1.9 ** i + 0.0001 * seed, 7) for i in range(rows)]
    index_2 = [round(0.0005 * 2.6 ** j + 0.000001 * seed, 9) for j in range(columns)]
    values = [[round(0.1 * seed + 0.013 * i + 0.0017 * j + 0.00011 * i * j, 6) for j in range(columns)]
              for i in range(rows)]
    return {"index_1": index_1, "index_2": index_2, "values": values}


def arc(related_pin, seed, rows=7, columns=7, sense="negative_unate", kind="combinational", when=None):
    return {"related_pin": related_pin, "timing_sense": sense, "timing_type": kind, "when": when,
            "tables": {name: grid(rows, columns, seed + k) for k, name in enumerate(liberty.NLDM_TABLES)}}


def pin(name, rise, fall, rise_range, fall_range):
    return {"name": name, "direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
            "rise_capacitance_range": rise_range, "fall_capacitance_range": fall_range}


def models():
    inverter = {"name": "zc_test_inv", "area": 3.7536, "pg_pins": dict(PG_PINS),
                "pins": [pin("A", 2.03, 1.91, [1.83, 2.15], [1.82, 2.13])],
                "outputs": [{"name": "Y", "function": "!A", "three_state": None, "timing": [arc("A", 1, 8, 9)]}]}
    nand = {"name": "zc_test_nand2", "area": 5.0048, "pg_pins": dict(PG_PINS),
            "pins": [pin("A", 2.31, 2.22, [2.11, 2.41], [2.05, 2.37]),
                     pin("B", 2.48, 2.27, [2.19, 2.52], [2.16, 2.44])],
            "outputs": [{"name": "Y", "function": "!(A&B)", "three_state": None,
                         "timing": [arc("A", 11), arc("B", 21)]}]}
    tristate = {"name": "zc_test_einvp", "area": 6.256, "pg_pins": dict(PG_PINS),
                "pins": [pin("A", 1.16, 1.13, [1.09, 1.21], [1.07, 1.19]),
                         pin("TE", 2.57, 2.53, [2.46, 2.61], [2.43, 2.65])],
                "outputs": [{"name": "Z", "function": "!A", "three_state": "!TE",
                             "rise_capacitance": 1.94, "fall_capacitance": 1.88,
                             "rise_capacitance_range": [1.81, 1.97], "fall_capacitance_range": [1.79, 1.99],
                             "timing": [arc("A", 31),
                                        arc("TE", 41, sense="positive_unate", kind="three_state_enable", when="!A"),
                                        arc("TE", 51, sense="positive_unate", kind="three_state_enable", when="A"),
                                        arc("TE", 61, kind="three_state_disable")]}]}
    return [inverter, nand, tristate]


def write(tmp_path, header, cells=None, name="zc_test"):
    return liberty.write_library(tmp_path / f"{name}.lib", name, header, models() if cells is None else cells)


# round trip

def test_round_trip(tmp_path, header):
    cells = models()
    library = liberty.read_library(write(tmp_path, header, cells))
    assert library.cell_names() == ["zc_test_inv", "zc_test_nand2", "zc_test_einvp"]
    for cell in cells:
        for entry in cell["pins"] + [out for out in cell["outputs"] if "rise_capacitance" in out]:
            read = library.pin_capacitance(cell["name"], entry["name"])
            assert read["rise_capacitance"] == pytest.approx(entry["rise_capacitance"], rel=1e-9)
            assert read["fall_capacitance"] == pytest.approx(entry["fall_capacitance"], rel=1e-9)
            assert read["capacitance"] == pytest.approx(
                (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2, rel=1e-9)
            assert read["rise_capacitance_range"] == pytest.approx(entry["rise_capacitance_range"], rel=1e-9)
            assert read["fall_capacitance_range"] == pytest.approx(entry["fall_capacitance_range"], rel=1e-9)
        for output in cell["outputs"]:
            for timing in output["timing"]:
                tables = library.arc(cell["name"], output["name"], timing["related_pin"],
                                     timing["timing_type"], timing["when"])
                for kind, expected in timing["tables"].items():
                    assert tables[kind]["index_1"] == pytest.approx(expected["index_1"], rel=1e-9)
                    assert tables[kind]["index_2"] == pytest.approx(expected["index_2"], rel=1e-9)
                    for row, expected_row in zip(tables[kind]["values"], expected["values"], strict=True):
                        assert row == pytest.approx(expected_row, rel=1e-9)
    assert library.pins("zc_test_einvp", "input") == ["A", "TE"]
    assert library.pins("zc_test_einvp", "output") == ["Z"]
    assert library.cell("zc_test_einvp").child("pin", "Z").value("three_state") == "!TE"


def test_written_figures_in_pf(tmp_path, header):
    # capacitance is (2.03 + 1.91) / 2 = 1.97 fF, written in pF
    text = write(tmp_path, header).read_text()
    inverter = text[text.index('cell ("zc_test_inv")'):text.index('cell ("zc_test_nand2")')]
    assert "capacitance : 0.00197;" in inverter
    assert "rise_capacitance : 0.00203;" in inverter
    assert "fall_capacitance : 0.00191;" in inverter
    assert "rise_capacitance_range (0.00183, 0.00215);" in inverter
    assert "fall_capacitance_range (0.00182, 0.00213);" in inverter
    assert 'related_power_pin : "VPWR";' in inverter
    assert 'related_ground_pin : "VGND";' in inverter


def test_header_as_read(tmp_path, header):
    library = liberty.read_library(write(tmp_path, header)).group
    assert library.value("time_unit") == "1ns"
    assert library.complex_args("capacitive_load_unit")[0] == ["1", "pf"]
    assert library.value("default_operating_conditions") == "tt_025C_1v80"
    assert library.child("operating_conditions", "tt_025C_1v80").number("voltage") == 1.8
    assert library.number("nom_temperature") == 25.0
    assert library.number("slew_upper_threshold_pct_rise") == 80.0
    assert library.number("slew_derate_from_library") == 1.0
    waveform = library.child("normalized_driver_waveform", "driver_waveform_template")
    slews = liberty.parse_list(waveform.complex_args("index_1")[0][0], "index_1")
    assert slews == pytest.approx(header["slew_index"], rel=1e-9)
    assert [args for args, _ in library.all_complex("voltage_map")] == [
        [name, format(volts, ".10g")] for name, volts in header["voltage_map"]]


def test_templates_for_two_table_sizes(tmp_path, header):
    library = liberty.read_library(write(tmp_path, header)).group
    templates = {group.name: group for group in library.children("lu_table_template")}
    assert set(templates) == {"driver_waveform_template", "delay_template_7x7", "delay_template_8x9"}
    sized = templates["delay_template_8x9"]
    assert sized.value("variable_1") == "input_net_transition"
    assert sized.value("variable_2") == "total_output_net_capacitance"
    assert len(liberty.parse_list(sized.complex_args("index_1")[0][0], "index_1")) == 8
    assert len(liberty.parse_list(sized.complex_args("index_2")[0][0], "index_2")) == 9
    timing = library.child("cell", "zc_test_inv").child("pin", "Y").children("timing")[0]
    assert timing.children("cell_rise")[0].name == "delay_template_8x9"


def test_header_units_are_followed(tmp_path, header):
    # 0.0100 ns is 10 ps, 0.0005 pF is 0.5 fF, 2.03 fF stays 2.03
    other = copy.deepcopy(header)
    other["units"]["time_unit"] = "1ps"
    other["units"]["capacitive_load_unit"] = [1.0, "ff"]
    cells = models()[:1]
    path = write(tmp_path, other, cells)
    text = path.read_text()
    assert "rise_capacitance : 2.03;" in text
    cell_rise = cells[0]["outputs"][0]["timing"][0]["tables"]["cell_rise"]
    assert f'index_1 ("{cell_rise["index_1"][0] * 1000:.10g}, ' in text
    assert f'index_2 ("{cell_rise["index_2"][0] * 1000:.10g}, ' in text
    read = liberty.read_library(path)
    assert read.pin_capacitance("zc_test_inv", "A")["rise_capacitance"] == pytest.approx(2.03, rel=1e-9)
    tables = read.arc("zc_test_inv", "Y", "A")
    assert tables["cell_rise"]["values"][0] == pytest.approx(cell_rise["values"][0], rel=1e-9)
    assert tables["cell_rise"]["index_2"] == pytest.approx(cell_rise["index_2"], rel=1e-9)


def test_numbers_keep_ten_digits(tmp_path, header):
    cells = models()[:1]
    cells[0]["pins"][0]["rise_capacitance"] = 2.0345678912345
    text = write(tmp_path, header, cells).read_text()
    assert "rise_capacitance : 0.002034567891;" in text


# read-back failures

def edited(tmp_path, header, old, new, count=1):
    path = write(tmp_path, header)
    text = path.read_text()
    assert text.count(old) >= count
    path.write_text(text.replace(old, new, count))
    return liberty.read_library(path)


def test_duplicated_attribute(tmp_path, header):
    library = edited(tmp_path, header, "rise_capacitance : 0.00203;",
                     "rise_capacitance : 0.00203;\n            rise_capacitance : 0.00208;")
    with pytest.raises(LibertyError, match="rise_capacitance 2 times"):
        library.pin_capacitance("zc_test_inv", "A")


def test_duplicated_range(tmp_path, header):
    library = edited(tmp_path, header, "fall_capacitance_range (0.00182, 0.00213);",
                     "fall_capacitance_range (0.00182, 0.00213);\n"
                     "            fall_capacitance_range (0.00181, 0.00213);")
    with pytest.raises(LibertyError, match="fall_capacitance_range 2 times"):
        library.pin_capacitance("zc_test_inv", "A")


def test_duplicated_pin(tmp_path, header):
    library = edited(tmp_path, header, 'pin ("B")', 'pin ("A")')
    with pytest.raises(LibertyError, match=r"pin \(A\) 2 times"):
        library.pin_capacitance("zc_test_nand2", "A")


def test_duplicated_arc(tmp_path, header):
    library = edited(tmp_path, header, 'related_pin : "B";', 'related_pin : "A";')
    with pytest.raises(LibertyError, match="appears 2 times"):
        library.arc("zc_test_nand2", "Y", "A")


def test_duplicated_table(tmp_path, header):
    library = edited(tmp_path, header, 'cell_fall ("delay_template_8x9")', 'cell_rise ("delay_template_8x9")')
    with pytest.raises(LibertyError, match="2 cell_rise tables"):
        library.arc("zc_test_inv", "Y", "A")


def test_missing_attribute(tmp_path, header):
    library = edited(tmp_path, header, "fall_capacitance_range (0.00182, 0.00213);", "")
    with pytest.raises(LibertyError, match="has no fall_capacitance_range"):
        library.pin_capacitance("zc_test_inv", "A")


def test_missing_arc(tmp_path, header):
    library = liberty.read_library(write(tmp_path, header))
    with pytest.raises(LibertyError, match="not found"):
        library.arc("zc_test_einvp", "Z", "TE", "three_state_enable", when=None)


def test_garbled_value(tmp_path, header):
    library = edited(tmp_path, header, "rise_capacitance : 0.00203;", "rise_capacitance : 0.0020x3;")
    with pytest.raises(LibertyError, match="rise_capacitance value '0.0020x3' is not a number"):
        library.pin_capacitance("zc_test_inv", "A")


def test_short_table_row(tmp_path, header):
    path = write(tmp_path, header)
    text = path.read_text()
    start = text.index('cell_rise ("delay_template_8x9")')
    row = text.index("values (", start)
    comma = text.index(", ", row)
    path.write_text(text[:comma] + text[text.index(", ", comma + 1):])
    with pytest.raises(LibertyError, match="values for 9 index_2 points"):
        liberty.read_library(path).arc("zc_test_inv", "Y", "A")


def test_unclosed_group(tmp_path, header):
    path = write(tmp_path, header)
    path.write_text(path.read_text().rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match="is not closed"):
        liberty.read_library(path)


def test_missing_semicolon(tmp_path, header):
    with pytest.raises(LibertyError, match="expected ';' after area"):
        edited(tmp_path, header, "area : 3.7536;", "area : 3.7536 3.8;")


def test_missing_library(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        liberty.read_library(tmp_path / "none.lib")


# writer refusals

def refused(tmp_path, header, change, message):
    cells = models()
    change(cells)
    with pytest.raises(LibertyError, match=message):
        write(tmp_path, header, cells)


def test_range_just_inverted(tmp_path, header):
    def change(cells):
        cells[0]["pins"][0]["rise_capacitance_range"] = [2.1500001, 2.15]
    refused(tmp_path, header, change, "low end 2.1500001 is above its high end 2.15")


def test_range_of_one_point_is_written(tmp_path, header):
    cells = models()
    cells[0]["pins"][0]["rise_capacitance_range"] = [2.15, 2.15]
    library = liberty.read_library(write(tmp_path, header, cells))
    assert library.pin_capacitance("zc_test_inv", "A")["rise_capacitance_range"] == pytest.approx([2.15, 2.15])


def test_negative_capacitance(tmp_path, header):
    def change(cells):
        cells[1]["pins"][1]["fall_capacitance"] = -0.001
    refused(tmp_path, header, change, "fall_capacitance must be at least 0")


def test_missing_range(tmp_path, header):
    def change(cells):
        del cells[1]["pins"][0]["fall_capacitance_range"]
    refused(tmp_path, header, change, "has no fall_capacitance_range")


def test_related_pin_not_an_input(tmp_path, header):
    def change(cells):
        cells[1]["outputs"][0]["timing"][1]["related_pin"] = "C"
    refused(tmp_path, header, change, "related_pin C is not an input")


def test_unknown_table(tmp_path, header):
    def change(cells):
        tables = cells[0]["outputs"][0]["timing"][0]["tables"]
        tables["cell_rise_power"] = tables["cell_rise"]
    refused(tmp_path, header, change, "unknown tables")


def test_table_index_must_rise(tmp_path, header):
    def change(cells):
        index = cells[0]["outputs"][0]["timing"][0]["tables"]["cell_fall"]["index_2"]
        index[3] = index[2]
    refused(tmp_path, header, change, "cell_fall: index_2 is not strictly increasing")


def test_supply_without_voltage_map(tmp_path, header):
    def change(cells):
        cells[2]["pg_pins"]["VDDX"] = "primary_power"
    refused(tmp_path, header, change, "VDDX has no voltage_map")


def test_two_arcs_alike(tmp_path, header):
    def change(cells):
        timing = cells[2]["outputs"][0]["timing"]
        timing[2]["when"] = "!A"
    refused(tmp_path, header, change, "two arcs")


def test_cell_listed_twice(tmp_path, header):
    def change(cells):
        cells.append(copy.deepcopy(cells[0]))
    refused(tmp_path, header, change, "lists a cell twice")


# tools

def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_sta(folder, script):
    (folder / "check.tcl").write_text(script + 'puts "zc: done"\n')
    result = subprocess.run([tool("sta"), "-no_init", "-exit", "check.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "zc: done" in text, text
    trouble = [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    assert not trouble, text
    return text


def test_opensta_reads_with_no_warning(tmp_path, header):
    path = write(tmp_path, header)
    text = run_sta(tmp_path, f"read_liberty {path.name}\n"
                             "set_cmd_units -capacitance fF\n"
                             "report_lib_cell zc_test/zc_test_einvp\n")
    assert re.search(r"^\s*TE input 2\.43-2\.65$", text, re.MULTILINE), text
    assert re.search(r"^\s*Z tristate enable=TE function=!A 1\.79-1\.99$", text, re.MULTILINE), text


def test_opensta_loads_with_the_range_ends(tmp_path, header):
    # zc_test_inv A: rise range 1.83 to 2.15 fF, fall range 1.82 to 2.13 fF
    path = write(tmp_path, header)
    (tmp_path / "chain.v").write_text("module chain (in, out);\n  input in;\n  output out;\n  wire mid;\n"
                                      "  zc_test_inv first (.A(in), .Y(mid));\n"
                                      "  zc_test_inv second (.A(mid), .Y(out));\nendmodule\n")
    script = [f"read_liberty {path.name}", "read_verilog chain.v", "link_design chain",
              "set_cmd_units -capacitance fF", "create_clock -name clock -period 10",
              "set_input_delay 0 -clock clock [get_ports in]", "set_output_delay 0 -clock clock [get_ports out]",
              "set_input_transition 0.05 [get_ports in]"]
    for delay in ("max", "min"):
        for edge in ("rise", "fall"):
            script.append(f"report_checks -path_delay {delay} -{edge}_from [get_ports in] -fields {{cap}} -digits 4")
    text = run_sta(tmp_path, "\n".join(script) + "\n")
    loads = re.findall(r"^\s*(\d+\.\d+)\s.*\s([v^]) first/Y", text, re.MULTILINE)
    # in rising makes mid fall, in falling makes mid rise
    assert loads == [("2.1300", "v"), ("2.1500", "^"), ("1.8200", "v"), ("1.8300", "^")], text


def test_yosys_reads(tmp_path, header):
    path = write(tmp_path, header)
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path.name}"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "Imported 3 cell types from liberty file." in text
    assert not re.search(r"\b(warning|error)\b", text, re.IGNORECASE), text
