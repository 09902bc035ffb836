import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zapincap import build, cli
from zapincap import library as libmod
from zapincap import logic
from zapincap import spec as specmod
from zapincap.checks import declared, gates
from zapincap.sim import cells as cellmod
from zapincap.sim import models, truth
from zapincap.spec import BUILD
from zapincap.views import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FINISHED = ("arcs", "reports", "lib")
INV = "zc_inv_1"
NAND = "zc_nand2_1"
KIT_INV = "sky130_fd_sc_hd__inv_2"
KIT_NAND = "sky130_fd_sc_hd__nand2_1"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.005, 0.05]


def unseen_point(source, error_pct=1.0):
    measured = 2.0
    predicted = measured * (1 + error_pct / 100)
    usage = abs(predicted - measured) / max(0.05 * measured, 0.05)
    return {"source": source, "slew": 0.1, "load": 0.004, "dvn": 0.0, "dvp": 0.0, "predicted": predicted,
            "measured": measured, "error_pct": error_pct, "passed": usage <= 1, "usage": usage}


def timing_table(seed):
    return {"index_1": list(SLEWS), "index_2": list(LOADS),
            "values": [[round(seed + 0.01 * i + 0.001 * j, 6) for j in range(len(LOADS))] for i in range(len(SLEWS))]}


def results_of(spec, name):
    """A stored result for every arc of a cell at tt, of the cell's present netlist."""
    digest = build.deckmod.digest(cellmod.netlist_for(spec, spec.cell(name), BUILD / "netlists"))
    results = []
    for arc in build.arcs_of(spec, [name], ["tt"]):
        output_edge = "rise" if build.deckmod.output_rises(spec.cell(name), arc.pin, arc.edge, arc.side) else "fall"
        results.append({"arc": {"cell": name, "pin": arc.pin, "edge": arc.edge, "state": dict(arc.state),
                                "corner": "tt"},
                        "output_edge": output_edge, "delay": timing_table(0.02), "transition": timing_table(0.03),
                        "figures": {"capacitance": 2.0, "range": [1.8, 2.2]}, "netlist_digest": digest,
                        "unseen_points": [unseen_point(source) for source in build.UNSEEN_SOURCES]})
    return results


def label(result):
    arc = result["arc"]
    side = "".join(f"{name}{level}" for name, level in sorted(arc["state"].items())) or "none"
    return f"{arc['cell']}.{arc['pin']}.{arc['edge']}.{side}"


def store(result):
    path = BUILD / "arcs" / "tt" / label(result) / "arc.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A working folder with a copy of library.toml and cells beside the project's bounds, pending list and
    chains, and a build folder of finished results of zc_inv_1, zc_nand2_1 and the kit inv_2."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    for name in ("spec", "signoff", "sta"):
        (tmp_path / name).symlink_to(ROOT / name)
    shutil.copy(ROOT / "library.toml", tmp_path / "library.toml")
    monkeypatch.chdir(tmp_path)
    loaded = specmod.load()
    stored = [result for name in (INV, NAND, KIT_INV) for result in results_of(loaded, name)]
    for result in stored:
        store(result)
    rows = gates.gate_rows(loaded, stored) + [{"gate": "kit_median", "item": "tt", "passed": True, "worst_pct": 1.0,
                                               "cell": None, "corner": "tt", "value": "median 1.00 % over 2 values"}]
    gates.write_rows(rows)
    library = BUILD / "lib" / "tt" / "zc_own_tt.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (zc_own_tt) {\n}\n")
    return tmp_path


def finished():
    """Every file of the finished results under the build folder, by path."""
    return {str(path): path.read_bytes() for part in FINISHED for path in sorted((BUILD / part).rglob("*"))
            if path.is_file()}


def set_key(cell, key, value):
    """Set key of a cell of library.toml to a TOML value."""
    path = Path("library.toml")
    blocks = path.read_text().split("[[cell]]")
    found = [index for index, block in enumerate(blocks) if f'name = "{cell}"\n' in block]
    assert len(found) == 1
    block, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", blocks[found[0]], flags=re.M)
    assert count == 1
    blocks[found[0]] = block
    path.write_text("[[cell]]".join(blocks))


def run(capsys, *argv):
    code = cli.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def one_line(err):
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert "Traceback" not in err
    return lines[0]


def refused(capsys, *argv):
    """The one line of a command that stops on bad input, which must leave every finished result as it was."""
    before = finished()
    code, _, err = run(capsys, *argv)
    assert code == 2
    assert finished() == before
    return one_line(err)


# stored results

def truncate(path, length=200):
    path.write_text(path.read_text()[:length])


@pytest.mark.parametrize("command", ["write", "validate", "report"])
def test_a_truncated_result_is_refused_by_path(checkout, capsys, command):
    path = BUILD / "arcs" / "tt" / "zc_inv_1.A.rise.none" / "arc.json"
    truncate(path)
    line = refused(capsys, command, "--sample", "ci")
    assert line.startswith(f"zapincap: {path}, the stored result of zc_inv_1.A.rise.none at tt, does not parse (")
    assert line.endswith("); zapincap build --cells zc_inv_1 simulates it again")


def test_a_build_of_another_cell_simulates_a_truncated_result_again(checkout, capsys, monkeypatch):
    path = BUILD / "arcs" / "tt" / "zc_nand2_1.A.fall.B1" / "arc.json"
    truncate(path)
    kept = {name: text for name, text in finished().items() if "/arcs/" in name and name != str(path)}
    asked = []
    monkeypatch.setattr(declared, "check_truth", lambda *a: None)
    monkeypatch.setattr(cli.build, "characterise", lambda spec, cells, corners, **k: asked.append(cells) or ([], []))
    monkeypatch.setattr(cli.libmod, "write", lambda *a: {})
    monkeypatch.setattr(cli.gates, "accuracy_rows", lambda *a: [])
    monkeypatch.setattr(cli.report, "write_all", lambda *a: None)
    code, out, err = run(capsys, "build", "--sample", "ci", "--cells", INV)
    assert code == 0 and not err
    assert asked == [[INV, NAND]]
    named = [line for line in out.splitlines() if line.startswith(f"{path}, the stored result of zc_nand2_1.A.fall.B1 "
                                                                  "at tt, does not parse (")]
    assert len(named) == 1 and named[0].endswith("); this build simulates zc_nand2_1 again")
    assert {name: text for name, text in finished().items() if name in kept} == kept


@pytest.mark.parametrize("text, message", [
    ("[1, 2]", "names no arc"),
    (json.dumps({"arc": {"cell": INV, "pin": "A", "edge": "fall", "state": {}, "corner": "tt"}}),
     "holds arc zc_inv_1.A.fall.none at tt"),
])
def test_a_stored_result_of_no_arc_or_of_another_arc_is_refused(checkout, text, message):
    path = BUILD / "arcs" / "tt" / "zc_inv_1.A.rise.none" / "arc.json"
    path.write_text(text)
    with pytest.raises(libmod.DamagedResult, match=re.escape(f"{path}, the stored result of zc_inv_1.A.rise.none "
                                                             f"at tt, {message}")):
        libmod.read_results("tt")
    assert list(libmod.damaged_results("tt")) == [path]
    assert libmod.damaged_results("tt", [NAND]) == {}


@pytest.mark.parametrize("command", ["write", "validate", "report"])
def test_a_result_of_an_older_netlist_is_refused(checkout, capsys, command):
    netlist = Path("cells") / "zc_inv_1.spice"
    netlist.write_text(netlist.read_text() + "* edited\n")
    line = refused(capsys, command, "--sample", "ci")
    assert line.startswith("zapincap: the stored result of zc_inv_1 A fall at tt predates the cell's netlist "
                           f"{netlist} (netlist_digest ")
    assert line.endswith("); build zc_inv_1 again")


def test_a_build_stops_on_a_result_of_an_older_netlist_before_simulating(checkout, capsys, monkeypatch):
    netlist = Path("cells") / "zc_inv_1.spice"
    netlist.write_text(netlist.read_text() + "* edited\n")
    monkeypatch.setattr(declared, "check_truth", lambda *a: None)

    def characterise(*args, **options):
        raise AssertionError("nothing is simulated")

    monkeypatch.setattr(cli.build, "characterise", characterise)
    line = refused(capsys, "build", "--sample", "ci", "--cells", NAND)
    assert line.startswith("zapincap: the stored result of zc_inv_1 A fall at tt predates the cell's netlist ")


# declarations in library.toml

@pytest.mark.parametrize("command", ["build", "write"])
def test_a_function_that_does_not_parse(checkout, capsys, command):
    set_key(INV, "function", '"!(A&"')
    line = refused(capsys, command, "--sample", "ci", "--cells", INV)
    assert line == "zapincap: library.toml: cell zc_inv_1: function '!(A&' ends early"


def test_a_function_of_a_pin_that_inputs_lacks(checkout, capsys):
    set_key(INV, "inputs", '["Z"]')
    line = refused(capsys, "build", "--sample", "ci", "--cells", INV)
    assert line == "zapincap: library.toml: cell zc_inv_1: function '!A' reads A, which inputs ['Z'] lacks"


def test_an_input_that_the_function_never_reads(checkout, capsys):
    set_key(NAND, "function", '"!A"')
    line = refused(capsys, "build", "--sample", "ci", "--cells", NAND)
    assert line == "zapincap: library.toml: cell zc_nand2_1: inputs lists B, which function '!A' never reads"


@pytest.mark.parametrize("key, value, message", [
    ("inputs", '["A", "A"]', "inputs lists A twice"),
    ("inputs", "[]", "inputs [] is not a list of pin names"),
    ("inputs", '["A-1"]', "inputs ['A-1'] is not a list of pin names"),
    ("output", '"A"', "output A is also one of its inputs"),
    ("output", "1", "output 1 is not a pin name"),
    ("function", "1", "function 1 is not a Liberty function string"),
])
def test_a_declaration_at_odds_with_itself(checkout, key, value, message):
    set_key(INV, key, value)
    with pytest.raises(specmod.SpecError, match=re.escape(f"library.toml: cell zc_inv_1: {message}")):
        specmod.load()


def test_an_input_that_the_subcircuit_lacks(checkout, capsys):
    set_key(INV, "inputs", '["Z"]')
    set_key(INV, "function", '"!Z"')
    line = refused(capsys, "build", "--sample", "ci", "--cells", INV)
    assert line == ("zapincap: library.toml: cell zc_inv_1: inputs names Z, which is no port of subcircuit "
                    "zc_inv_1 in cells/zc_inv_1.spice (ports A VGND VNB VPB VPWR Y)")


def test_a_port_that_is_neither_input_output_nor_supply(checkout, capsys):
    set_key(NAND, "inputs", '["A"]')
    set_key(NAND, "function", '"!A"')
    line = refused(capsys, "build", "--sample", "ci", "--cells", NAND)
    assert line == ("zapincap: library.toml: cell zc_nand2_1: port B of subcircuit zc_nand2_1 in "
                    "cells/zc_nand2_1.spice is neither in inputs, the output nor a supply (VGND VNB VPB VPWR)")


@pytest.mark.parametrize("change, message", [
    ({"inputs": ["A", "C"], "function": "!(A&C)"}, "inputs ['A', 'C'] are not the kit Liberty's input pins ['A', 'B']"),
    ({"output": "X"}, "output X is no output pin of the kit Liberty's cell, which has Y"),
    ({"function": "!A|!B|A&B"}, "function '!A|!B|A&B' gives Y=1 at A=1 B=1, and the kit Liberty's '(!A) | (!B)' "
                                 "gives 0"),
])
def test_a_kit_cell_at_odds_with_the_kit_liberty(change, message):
    spec = specmod.load(ROOT / "library.toml")
    cell = dataclasses.replace(spec.cell(KIT_NAND), **change)
    pins = {"input": ["A", "B"], "output": {"Y": "(!A) | (!B)"}}
    with pytest.raises(specmod.SpecError, match=re.escape(f"cell {KIT_NAND}: {message} (kit.lib)")):
        declared.check_kit_pins(cell, pins, f"cell {KIT_NAND}", "kit.lib")


def test_an_index_cell_that_the_kit_lacks(checkout, capsys):
    set_key(KIT_INV, "index_cell", '"sky130_fd_sc_hd__inv_9"')
    line = refused(capsys, "build", "--sample", "ci", "--cells", KIT_INV)
    assert line == (f"zapincap: library.toml: cell {KIT_INV}: index_cell sky130_fd_sc_hd__inv_9 is no cell of the "
                    f"kit Liberty {os.environ['PDK_ROOT']}/{KIT_LIBERTY}")


def test_a_kit_cell_with_the_function_of_another_cell(checkout, capsys):
    set_key(KIT_NAND, "function", '"!(A|B)"')
    line = refused(capsys, "build", "--sample", "ci", "--cells", KIT_NAND)
    assert line == (f"zapincap: library.toml: cell {KIT_NAND}: function '!(A|B)' gives Y=0 at A=0 B=1, and the kit "
                    f"Liberty's '(!A) | (!B)' gives 1 ({os.environ['PDK_ROOT']}/{KIT_LIBERTY})")


@pytest.mark.parametrize("command", ["build", "write", "validate", "report"])
def test_pdk_root_at_an_empty_folder(checkout, capsys, monkeypatch, command):
    empty = checkout / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    line = refused(capsys, command, "--sample", "ci")
    assert line == (f"zapincap: library.toml: [kit] models {empty}/sky130A/libs.tech/combined/sky130.lib.spice "
                    f"is missing, PDK_ROOT is {empty}")


def test_a_device_line_with_a_missing_node(checkout, capsys):
    netlist = CASES / "missing_node.spice"
    set_key(INV, "netlist", f'"{netlist}"')
    line = refused(capsys, "build", "--sample", "ci", "--cells", INV)
    assert line == (f"zapincap: library.toml: cell zc_inv_1: netlist: {netlist} line 3: zc_inv_1 device XMN has 3 "
                    "nodes, and subcircuit sky130_fd_pr__nfet_01v8 has 4 ports")


@pytest.mark.spice
def test_a_netlist_that_does_not_give_its_function(checkout, capsys):
    with open("library.toml", "a") as out:
        out.write(f'\n[[cell]]\nname = "zc_case_nand2"\nlibrary = "own"\nnetlist = "{CASES / "nor2_as_nand2.spice"}"\n'
                  'inputs = ["A", "B"]\noutput = "Y"\nfunction = "!(A&B)"\nindex_cell = "sky130_fd_sc_hd__nand2_1"\n'
                  'nfet = "sky130_fd_pr__nfet_01v8"\npfet = "sky130_fd_pr__pfet_01v8"\n')
    line = refused(capsys, "build", "--sample", "ci", "--cells", "zc_case_nand2")
    assert re.fullmatch(r"zapincap: library.toml: cell zc_case_nand2: function '!\(A&B\)' gives Y=1 at A=0 B=1, "
                        r"and the DC operating point of its netlist at tt puts Y at [0-9.e+-]+ V, level 0 "
                        r"\(log build/truth/tt/zc_case_nand2/session.log\)", line), line
    declared.check_truth(specmod.load(), specmod.load().cell(NAND), "tt")


@pytest.mark.parametrize("volts, found", [(0.17999, 0), (0.18001, None), (1.61999, None), (1.62001, 1)])
def test_an_output_level_just_past_each_rail_share(volts, found):
    assert truth.level(volts, 1.8) == found


# the netlist reader

def fet_subcircuits():
    spec = specmod.load(ROOT / "library.toml")
    return models.fet_subcircuits(str(spec.path(spec.kit["models"])), "tt")


def check_case(name):
    path = CASES / "device_nodes.spice"
    cellmod.check_nodes(path, name, dict(cellmod.subckt_ports(path), **fet_subcircuits()))


def test_device_lines_of_every_kind_with_their_node_counts_pass():
    check_case("case_right")


@pytest.mark.parametrize("name, message", [
    ("case_x_short", "device XMN has 3 nodes, and subcircuit sky130_fd_pr__nfet_01v8 has 4 ports"),
    ("case_x_long", "device XMN has 5 nodes, and subcircuit sky130_fd_pr__nfet_01v8 has 4 ports"),
    ("case_m_short", "device M1 has 3 nodes before its model, and a MOSFET has 4"),
    ("case_m_long", "device M1 has 5 nodes before its model, and a MOSFET has 4"),
    ("case_r_short", "device R1 has 2 positional fields, and a R line takes 2 nodes and a value or model"),
    ("case_c_parameter", "device C1 has 1 positional fields, and a C line takes 2 nodes"),
    ("case_unknown_subckt", "device XU names subcircuit case_none, which neither device_nodes.spice nor the "
                            "kit's FET models define"),
    ("case_unknown_kind", "device K1 is of kind K, which a cell netlist may not hold"),
])
def test_a_device_line_off_its_node_count_is_refused(name, message):
    with pytest.raises(cellmod.NetlistError, match=re.escape(message)):
        check_case(name)


# the kit median and validate --cells

def test_own_cells_alone_write_the_own_library_and_exit_zero(checkout, capsys, monkeypatch):
    shutil.rmtree(BUILD)
    spec = specmod.load()
    fresh = results_of(spec, INV)
    monkeypatch.setattr(declared, "check_truth", lambda *a: None)
    monkeypatch.setattr(cli.build, "characterise", lambda *a, **k: (fresh, []))
    monkeypatch.setattr(cli.report, "write_all", lambda *a: None)
    code, out, err = run(capsys, "build", "--sample", "ci", "--cells", INV)
    assert code == 0 and not err
    assert "wrote own library build/lib/tt/zc_own_tt.lib" in out.splitlines()
    assert "kit library" not in out
    assert liberty.read_library(BUILD / "lib" / "tt" / "zc_own_tt.lib").cell_names() == [INV]
    rows = json.loads((BUILD / "reports" / "gates.json").read_text())
    assert sorted(row["gate"] for row in rows) == ["unseen", "unseen"]


def test_a_validation_of_kit_cells_judges_their_rows_alone(checkout, capsys, monkeypatch):
    rows = gates.read_rows()
    for row in rows:
        if row["cell"] in (INV, NAND):
            row["passed"] = False
    gates.write_rows(rows)

    def playback(spec, corner, results, leave_out):
        return [{"gate": "playback", "item": f"{gates.arc_item(r['arc'])}/{name}", "passed": True,
                 "worst_pct": 0.0, "cell": r["arc"]["cell"], "corner": corner, "value": "written"}
                for r in results for name in ("capacitance", "range_low", "range_high")]

    def chains(*args):
        raise AssertionError("a validation of kit cells times no chain")

    monkeypatch.setattr(gates, "playback_rows", playback)
    monkeypatch.setattr(gates, "missing_rows", lambda *a: [])
    monkeypatch.setattr(cli, "chain_rows", chains)
    monkeypatch.setattr(cli.yosys, "link_check", lambda path, folder: {"cells": {KIT_INV: 1}})
    # signoff/pending lists the kit library's mapping as unmet, so its row misses as it does in a build
    monkeypatch.setattr(cli, "mapping_row", lambda path, corner, which: {
        "gate": "mapping", "item": f"{corner}/{which}", "cell": None, "corner": corner, "passed": False,
        "worst_pct": float("nan"), "value": "the library has too few cell classes for ABC"})
    code, out, _ = run(capsys, "validate", "--sample", "ci", "--cells", KIT_INV)
    assert code == 0 and out.endswith("GATES PASS\n"), out
    judged = json.loads((BUILD / "reports" / "validated.json").read_text())
    assert {row["cell"] for row in judged} == {KIT_INV, None}
    assert sorted((row["gate"], row["item"]) for row in judged if row["cell"] is None) == [
        ("kit_median", "tt"), ("mapping", "tt/kit"), ("yosys_link", "tt/kit")]


def test_the_rows_a_validation_needs_follow_its_cells(checkout):
    spec = specmod.load()
    for name, library in ((KIT_INV, "kit"), (INV, "own")):
        missing = gates.missing_rows(spec, [name], ["tt"], results_of(spec, name), [], 1)
        needed = {(row["item"], row["value"]) for row in missing}
        assert (("tt", "no kit_median row") in needed) == (library == "kit")
        assert {item for item, value in needed if value in ("no yosys_link row", "no mapping row")} == {f"tt/{library}"}
        chains = {item.split("/")[1] for item, value in needed if value == "no chain row"}
        assert chains == set(spec.chains_of([name]))
    assert spec.chains_of([KIT_INV]) == []
    for name in (INV, NAND, "zc_nor2_1"):
        chosen = spec.chains_of([name])
        for chain_name, chain in spec.chains.items():
            instanced = specmod.netlist_cells(spec.path(chain.netlist).read_text())
            assert (chain_name in chosen) == (name in instanced)
    assert spec.chains_of([name for name, cell in spec.cells.items() if cell.library == "own"]) == list(spec.chains)


# the working folder

def test_paths_resolve_from_the_folder_of_library_toml(checkout, monkeypatch):
    text = Path("library.toml").read_text()
    Path("library.toml").write_text(text.replace('own_library = "zc_own"', 'own_library = "zc_other"'))
    spec = specmod.load()
    assert spec.root == checkout.resolve()
    assert spec.path(spec.cell(INV).netlist) == checkout.resolve() / "cells" / "zc_inv_1.spice"
    assert liberty.library_path(spec, "tt", "own") == (Path("build/lib/tt/zc_other_tt.lib"), "zc_other_tt")
    monkeypatch.chdir(ROOT)
    assert specmod.load(checkout / "library.toml").root == checkout.resolve()


def test_report_with_no_build_in_another_folder(checkout):
    shutil.rmtree(BUILD)
    done = subprocess.run([sys.executable, "-m", "zapincap.cli", "report", "--sample", "ci"], cwd=checkout,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert done.returncode == 2
    assert one_line(done.stderr) == "zapincap: no arc results under build/arcs/tt; run zapincap build"
    assert not done.stdout
    assert not BUILD.exists()


def test_a_folder_without_library_toml(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = run(capsys, "write")
    assert code == 2
    assert one_line(err) == (f"zapincap: {tmp_path}/library.toml is missing; run in the folder of library.toml "
                             "or name the file")


def test_function_names_and_table():
    assert logic.names("!(B&A) | B") == ["B", "A"]
    assert [value for _, value in logic.table("!(A&B)", ["A", "B"])] == [1, 1, 1, 0]
    assert [levels for levels, _ in logic.table("A^B", ["A", "B"])][1] == {"A": 0, "B": 1}
