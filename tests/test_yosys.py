import json
from pathlib import Path

import pytest

from zapincap import liberty, yosys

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


# mapping

def test_two_classes_are_refused_by_abc(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2()], "two")
    with pytest.raises(yosys.YosysError, match="only 2 cell classes cannot be used"):
        yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map")


def test_map_with_a_buffer(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    result = yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map")
    assert result["unmapped"] == []
    assert set(result["cells"]) <= {"zc_test_inv_1", "zc_test_nand2_1", "zc_test_nor2_1", "zc_test_buf_1"}
    assert sum(result["cells"].values()) > 0


def test_flop_without_a_library_flop_is_unmapped(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    result = yosys.map_design(path, CASES / "map_small_flop.v", "map_small_flop", tmp_path / "map")
    assert result["unmapped"] == ["$_DFF_P_"]
    assert result["cells"]["$_DFF_P_"] == 1


def test_no_buffer_crashes_the_default_abc_script(tmp_path, header):
    # yosys-abc ends on signal 11 in its &nf step when the library has no buffer
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    with pytest.raises(yosys.YosysError, match="yosys-abc wait status 11"):
        yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map")


def test_no_buffer_maps_with_the_classic_mapper(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2()], "three")
    result = yosys.map_design(path, CASES / "map_small.v", "map_small", tmp_path / "map",
                              abc_script="+strash;dch,-f;map,-M,1;topo")
    assert result["unmapped"] == []
    assert set(result["cells"]) <= {"zc_test_inv_1", "zc_test_nand2_1", "zc_test_nor2_1"}


def test_missing_design(tmp_path, header):
    path = write(tmp_path, header, [inverter(), nand2(), nor2(), buffer()], "four")
    with pytest.raises(yosys.YosysError, match="does not exist"):
        yosys.map_design(path, tmp_path / "none.v", "none", tmp_path / "map")
