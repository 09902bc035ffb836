import json
from collections import Counter
from pathlib import Path

import pytest

from zapincap.checks import yosys
from zapincap.views import liberty

CASES = Path(__file__).parent / "cases"
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SLEWS = [0.01, 0.03, 0.1, 0.3, 1.0]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]


def rc_tables(rise_kohm, fall_kohm, self_pf):
    # made-up first-order driver: delay 0.69 R C plus a share of the input slew, edge 2.2 R C
    def table(ohms, factor, slew_share):
        return {"index_1": SLEWS, "index_2": LOADS,
                "values": [[factor * ohms * (load + self_pf) + slew_share * slew for load in LOADS] for slew in SLEWS]}
    return {"cell_rise": table(rise_kohm, 0.69, 0.3), "cell_fall": table(fall_kohm, 0.69, 0.25),
            "rise_transition": table(rise_kohm, 2.2, 0.1), "fall_transition": table(fall_kohm, 2.2, 0.1)}


def made_up_cell(name, function, inputs, rise_kohm, fall_kohm, sense="negative_unate"):
    pins = [{"name": pin, "direction": "input", "rise_capacitance": 2.0 + 0.1 * k, "fall_capacitance": 1.9 + 0.1 * k,
             "rise_capacitance_range": [1.8 + 0.1 * k, 2.2 + 0.1 * k],
             "fall_capacitance_range": [1.7 + 0.1 * k, 2.1 + 0.1 * k]} for k, pin in enumerate(inputs)]
    arcs = [{"related_pin": pin, "timing_sense": sense, "timing_type": "combinational", "when": None,
             "tables": rc_tables(rise_kohm, fall_kohm, 0.001)} for pin in inputs]
    return {"name": name, "area": 1.25 * (len(inputs) + 2), "pg_pins": dict(PG_PINS), "pins": pins,
            "outputs": [{"name": "Y", "function": function, "three_state": None, "timing": arcs}]}


def inverter(name="zc_test_inv_1"):
    return made_up_cell(name, "!A", ["A"], 6.0, 3.0)


def nand2():
    return made_up_cell("zc_test_nand2_1", "!(A&B)", ["A", "B"], 6.0, 6.0)


def nor2():
    return made_up_cell("zc_test_nor2_1", "!(A|B)", ["A", "B"], 12.0, 3.0)


def buffer():
    return made_up_cell("zc_test_buf_1", "A", ["A"], 3.0, 2.0, sense="positive_unate")


def write(tmp_path, header, cells, name):
    return liberty.write_library(tmp_path / f"{name}.lib", name, header, cells)


# link

def test_link_every_cell(tmp_path, header):
    path = write(tmp_path, header, [inverter("zc_test_inv_1"), inverter("zc_test_inv_2")], "inverters")
    result = yosys.link_check(path, tmp_path / "link")
    assert result["cells"] == {"zc_test_inv_1": 1, "zc_test_inv_2": 1}
    netlist = (tmp_path / "link" / "netlist.v").read_text()
    assert "zc_test_inv_2 u_zc_test_inv_2 (.A(zc_test_inv_2_A), .Y(zc_test_inv_2_Y));" in netlist
    linked = json.loads((tmp_path / "link" / "linked.json").read_text())
    assert linked["modules"]["zc_test_inv_1"]["attributes"]["blackbox"]


def test_link_fails_on_a_stranger(tmp_path, header, monkeypatch):
    path = write(tmp_path, header, [inverter()], "inverters")
    plain = yosys.link_netlist

    def with_stranger(library):
        return plain(library).replace("endmodule", "  zc_test_other u_other (.A(zc_test_inv_1_A));\nendmodule")
    monkeypatch.setattr(yosys, "link_netlist", with_stranger)
    with pytest.raises(yosys.YosysError, match="zc_test_other"):
        yosys.link_check(path, tmp_path / "link")


def test_link_fails_on_an_unreadable_library(tmp_path, header):
    path = write(tmp_path, header, [inverter()], "inverters")
    # a library that the project's reader takes but yosys refuses
    path.write_text(path.read_text().replace('direction : "output";', 'direction : "sideways";'))
    with pytest.raises(yosys.YosysError, match="invalid direction for pin Y"):
        yosys.link_check(path, tmp_path / "link")


def test_link_needs_yosys(tmp_path, header, monkeypatch):
    path = write(tmp_path, header, [inverter()], "inverters")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(yosys.YosysError, match="not on PATH"):
        yosys.link_check(path, tmp_path / "link")


def test_library_with_a_cell_twice(tmp_path, header):
    path = write(tmp_path, header, [inverter("zc_test_inv_1"), inverter("zc_test_inv_2")], "inverters")
    path.write_text(path.read_text().replace('cell ("zc_test_inv_2")', 'cell ("zc_test_inv_1")'))
    with pytest.raises(liberty.LibertyError, match="zc_test_inv_1 2 times"):
        yosys.link_check(path, tmp_path / "link")


def test_warning_fails_a_link(tmp_path):
    assert yosys._trouble("Warning: Replacing memory \\x with list of registers.\n")
    assert not yosys._trouble("Imported 1 cell types from liberty file.\n")
    combinational = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
    assert not yosys._trouble(combinational, yosys._mapping_allowed)
    assert yosys._trouble(combinational.replace("combinational", "sequential"), yosys._mapping_allowed)
    no_buffer = "ABC: Warnings: genlib library reader cannot detect the buffer gate.\n"
    assert yosys._trouble(no_buffer, yosys._mapping_allowed)
    assert not yosys._trouble(no_buffer, yosys._mapping_allowed + (yosys._no_buffer,))
    assert yosys._trouble(no_buffer.replace("buffer", "invertor"), yosys._mapping_allowed + (yosys._no_buffer,))


# mapping

@pytest.fixture(params=["inherited", "dumb", "unset"])
def terminal(request, monkeypatch):
    """The terminal of the caller's environment, a dumb one and none, under which every mapping must end alike."""
    if request.param == "dumb":
        monkeypatch.setenv("TERM", "dumb")
    elif request.param == "unset":
        monkeypatch.delenv("TERM", raising=False)
    # a hang fails within a minute instead of the build's watchdog
    monkeypatch.setattr(yosys, "WATCHDOG_SECONDS", 60)
    return request.param


def test_abc_runs_on_a_short_scratch_path_and_a_set_terminal(monkeypatch):
    monkeypatch.setenv("TERM", "dumb")
    monkeypatch.setenv("TMPDIR", "/tmp/" + "x" * 80)
    environment = yosys._environment("/tmp/zcabc123")
    assert environment["TERM"] == "xterm" and environment["TMPDIR"] == "/tmp/zcabc123"


def test_two_classes_are_refused_by_abc(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2()], "two")
    with pytest.raises(yosys.YosysError, match="only 2 cell classes cannot be used"):
        yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map")


def test_map_with_a_buffer(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    result = yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map")
    assert result["unmapped"] == []
    assert set(result["cells"]) <= {"zc_test_inv_1", "zc_test_nand2_1", "zc_test_nor2_1", "zc_test_buf_1"}
    assert sum(result["cells"].values()) > 0


def test_flop_without_a_library_flop_is_unmapped(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    result = yosys.map_design(path, CASES / "map_small_flop.v", "map_small_flop", tmp_path / "map")
    assert result["unmapped"] == ["$_DFF_P_"]
    assert result["cells"]["$_DFF_P_"] == 1


def test_no_buffer_crashes_the_default_abc_script(tmp_path, header, terminal):
    # yosys-abc ends on signal 11 in its &nf step when the library has no buffer
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    with pytest.raises(yosys.YosysError, match="yosys-abc wait status 11"):
        yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map")


def test_no_buffer_maps_with_the_classic_mapper(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    result = yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map",
                              abc_script="+strash;dch,-f;map,-M,1;topo")
    assert result["unmapped"] == []
    assert set(result["cells"]) <= {"zc_test_inv_1", "zc_test_nand2_1", "zc_test_nor2_1"}


def test_missing_design(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    with pytest.raises(yosys.YosysError, match="does not exist"):
        yosys.map_design(path, tmp_path / "none.v", "none", tmp_path / "map")


# mapping check

def mapped_types(folder, top):
    design = json.loads((folder / "yosys" / "mapped.json").read_text())
    return [cell["type"] for cell in design["modules"][top]["cells"].values()]


def test_mapping_check_counts(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    result = yosys.mapping_check(path, tmp_path / "check")
    types = mapped_types(tmp_path / "check", "map_gates")
    assert result["cells"] == Counter(types)
    assert result["instances"] == len(types) > 0
    assert set(result["cells"]) <= {"zc_test_inv_1", "zc_test_nand2_1", "zc_test_nor2_1"}
    log = (tmp_path / "check" / "sta" / "sta.log").read_text()
    assert f"mapping: instances = {len(types)}" in log
    assert "mapping: endpoints = 3" in log
    # a library without a buffer maps with the classic mapper
    assert yosys.CLASSIC_SCRIPT in (tmp_path / "check" / "yosys" / "script.ys").read_text()


def test_mapping_check_one_cell(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    result = yosys.mapping_check(path, tmp_path / "check", CASES / "map_one.v", "map_one")
    assert result == {"cells": Counter({"zc_test_inv_1": 1}), "instances": 1}


def test_mapping_check_fails_without_a_cell(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    with pytest.raises(yosys.YosysError, match="gave no cell"):
        yosys.mapping_check(path, tmp_path / "check", CASES / "map_wire.v", "map_wire")


def test_mapping_check_with_a_buffer_and_an_inverter(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    result = yosys.mapping_check(path, tmp_path / "check")
    assert result["cells"] == Counter(mapped_types(tmp_path / "check", "map_gates"))
    assert "-script" not in (tmp_path / "check" / "yosys" / "script.ys").read_text()


def test_mapping_check_fails_without_an_inverter(tmp_path, header):
    path = write(tmp_path, header, [nand2(), nor2(), buffer()], "noinv")
    with pytest.raises(yosys.YosysError, match="cannot detect the invertor gate"):
        yosys.mapping_check(path, tmp_path / "check")
    assert yosys.CLASSIC_SCRIPT in (tmp_path / "check" / "yosys" / "script.ys").read_text()


def test_mapping_check_fails_on_an_unmapped_flop(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    with pytest.raises(yosys.YosysError, match=r"not in the library: \['\$_DFF_P_'\]"):
        yosys.mapping_check(path, tmp_path / "check", CASES / "map_small_flop.v", "map_small_flop")


def test_mapping_check_refuses_two_classes(tmp_path, header, terminal):
    path = write(tmp_path, header, [inverter(), nand2()], "two")
    with pytest.raises(yosys.YosysError, match="only 2 cell classes, too few for ABC"):
        yosys.mapping_check(path, tmp_path / "check")


def test_mapping_check_missing_design(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    with pytest.raises(yosys.YosysError, match="does not exist"):
        yosys.mapping_check(path, tmp_path / "check", tmp_path / "none.v", "none")


def test_mapping_check_missing_library(tmp_path):
    with pytest.raises(yosys.YosysError, match="none.lib does not exist"):
        yosys.mapping_check(tmp_path / "none.lib", tmp_path / "check")


def test_mapping_check_truncated_library(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    path.write_text(path.read_text()[:len(path.read_text()) // 2])
    with pytest.raises(yosys.YosysError, match="cannot read the library"):
        yosys.mapping_check(path, tmp_path / "check")


def test_mapping_check_library_that_yosys_refuses(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    path.write_text(path.read_text().replace('direction : "output";', 'direction : "sideways";'))
    with pytest.raises(yosys.YosysError, match="invalid direction for pin Y"):
        yosys.mapping_check(path, tmp_path / "check")


def test_mapping_check_fails_when_sta_reads_other_counts(tmp_path, header, monkeypatch):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    plain = yosys.sta_check

    def without_last_instance(library_path, netlist, top, folder):
        # deliberate test bug: sta reads a copy of the mapped netlist with its last instance taken out
        text = Path(netlist).read_text()
        start = text.rindex("  zc_test_")
        copy = tmp_path / "fewer.v"
        copy.write_text(text[:start] + text[text.index(");", start) + 3:])
        return plain(library_path, copy, top, folder)
    monkeypatch.setattr(yosys, "sta_check", without_last_instance)
    with pytest.raises(yosys.YosysError, match="sta read .* yosys mapped"):
        yosys.mapping_check(path, tmp_path / "check")


def test_mapping_check_fails_on_a_missing_endpoint(tmp_path, header, monkeypatch):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    plain = yosys.sta_check

    def one_endpoint_short(*args, **kwargs):
        # deliberate test bug: one endpoint fewer than sta timed
        figures = plain(*args, **kwargs)
        figures["endpoints"] -= 1
        return figures
    monkeypatch.setattr(yosys, "sta_check", one_endpoint_short)
    with pytest.raises(yosys.YosysError, match="2 endpoints of map_gates, which has 3 outputs"):
        yosys.mapping_check(path, tmp_path / "check")


# OpenSTA read-back

def test_sta_fails_on_a_cell_the_library_lacks(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    yosys.mapping_check(path, tmp_path / "check")
    netlist = (tmp_path / "check" / "yosys" / "mapped.v").read_text()
    copy = tmp_path / "stranger.v"
    copy.write_text(netlist.replace("zc_test_nor2_1 ", "zc_test_other ", 1))
    with pytest.raises(yosys.YosysError, match="module zc_test_other not found"):
        yosys.sta_check(path, copy, "map_gates", tmp_path / "sta")


def test_sta_fails_on_a_missing_netlist(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    with pytest.raises(yosys.YosysError, match="mapped netlist .* does not exist"):
        yosys.sta_check(path, tmp_path / "none.v", "map_gates", tmp_path / "sta")


def fake_sta(tmp_path, body):
    binary = tmp_path / "fake_sta"
    binary.write_text("#!/bin/sh\n" + body + "\n")
    binary.chmod(0o755)
    return binary


def test_sta_fails_on_a_nonzero_exit(tmp_path, header):
    path = write(tmp_path, header, [inverter()], "one")
    netlist = CASES / "map_one.v"
    binary = fake_sta(tmp_path, "echo 'mapping: instances = 0'\necho 'mapping: endpoints = 1'\nexit 3")
    with pytest.raises(yosys.YosysError, match="sta exited with 3"):
        yosys.sta_check(path, netlist, "map_one", tmp_path / "sta", binary=binary)


def test_sta_fails_without_mapping_lines(tmp_path, header):
    path = write(tmp_path, header, [inverter()], "one")
    binary = fake_sta(tmp_path, "exit 0")
    with pytest.raises(yosys.YosysError, match="no mapping line for instances, endpoints"):
        yosys.sta_check(path, CASES / "map_one.v", "map_one", tmp_path / "sta", binary=binary)


def test_sta_fails_on_a_hang(tmp_path, header):
    path = write(tmp_path, header, [inverter()], "one")
    binary = fake_sta(tmp_path, "exec sleep 30")
    with pytest.raises(yosys.YosysError, match="did not finish within 1 s"):
        yosys.sta_check(path, CASES / "map_one.v", "map_one", tmp_path / "sta", binary=binary, watchdog=1)


def test_sta_needs_sta(tmp_path, header, monkeypatch):
    path = write(tmp_path, header, [inverter()], "one")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(yosys.YosysError, match="not on PATH"):
        yosys.sta_check(path, CASES / "map_one.v", "map_one", tmp_path / "sta")


def test_sta_log_lines():
    good = "mapping: instances = 3\nmapping: cell a = 1\nmapping: cell b = 2\nmapping: endpoints = 2\n"
    figures = yosys.parse_sta_log(good)
    assert figures == {"instances": 3, "endpoints": 2, "cells": Counter({"a": 1, "b": 2})}
    with pytest.raises(yosys.YosysError, match="sta reported: Warning 198"):
        yosys.parse_sta_log("Warning 198: x.v line 3, module q not found.\n" + good)
    with pytest.raises(yosys.YosysError, match="garbled mapping line"):
        yosys.parse_sta_log(good + "mapping: cells = 3\n")
    with pytest.raises(yosys.YosysError, match="cell a printed twice"):
        yosys.parse_sta_log(good + "mapping: cell a = 1\n")
    with pytest.raises(yosys.YosysError, match="instances printed twice"):
        yosys.parse_sta_log(good + "mapping: instances = 3\n")
    with pytest.raises(yosys.YosysError, match="add up to 3, not to 4 instances"):
        yosys.parse_sta_log(good.replace("instances = 3", "instances = 4"))
    with pytest.raises(yosys.YosysError, match="add up to 3, not to 2 instances"):
        yosys.parse_sta_log(good.replace("instances = 3", "instances = 2"))


def test_buffer_and_inverter_by_function(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), buffer()], "forms")
    text = path.read_text()
    text = text.replace('cell ("zc_test_buf_1")', 'cell ("zc_test_cell_x")').replace('function : "A";', 'function : "( A )";')
    text = text.replace('function : "!A";', 'function : "A\'";')
    assert "( A )" in text and "A'" in text
    path.write_text(text)
    library = liberty.read_library(path)
    assert yosys.buffer_cells(library) == ["zc_test_cell_x"]
    assert yosys.inverter_cells(library) == ["zc_test_inv_1"]

    path.write_text(text.replace('function : "( A )";', 'function : "( A )";\n            three_state : "!A";'))
    assert yosys.buffer_cells(liberty.read_library(path)) == []
