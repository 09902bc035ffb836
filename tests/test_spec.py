import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from zapincap import build, spec
from zapincap.spec import SpecError
from zapincap.spec import left_out

ROOT = Path(__file__).resolve().parent.parent

LIBRARY = """\
[kit]
name = "{kit}"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[[corner]]
name = "cold"
kit_corner = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = {cold}

[[corner]]
name = "hot"
kit_corner = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = {hot}

[[cell]]
name = "zc_inv_1"
library = "own"
netlist = "cells/zc_inv_1.spice"
inputs = ["A"]
output = "Y"
function = "!A"
index_cell = "sky130_fd_sc_hd__inv_1"
nfet = "sky130_fd_pr__nfet_01v8"
pfet = "sky130_fd_pr__pfet_01v8"

[build]
corners = ["cold", "hot"]

[seeds]
train = 1
heldout = 2
candidates = 3
peer = 4
learning = 5
"""


def library(tmp_path, kit="sky130", cold=-40.0, hot=125.0, pending=""):
    (tmp_path / "spec").mkdir(exist_ok=True)
    shutil.copy(ROOT / "spec" / "bounds.toml", tmp_path / "spec" / "bounds.toml")
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(pending)
    path = tmp_path / "library.toml"
    path.write_text(LIBRARY.format(kit=kit, cold=cold, hot=hot))
    return path


def test_project_library_loads():
    loaded = spec.load()
    assert loaded.kit["name"] == "sky130"
    assert {"tt", "ss", "ff"} <= set(loaded.corners)
    assert loaded.corner("ss").vdd == 1.6 and loaded.corner("ss").temp == 100.0
    assert loaded.cell("zc_inv_1").function == "!A"
    assert loaded.bounds["range"] == {"temp_min_c": -40.0, "temp_max_c": 125.0}


def test_small_library_at_the_temperature_limits(tmp_path):
    loaded = spec.load(library(tmp_path), root=tmp_path)
    assert loaded.corner("cold").temp == -40.0
    assert loaded.corner("hot").temp == 125.0
    assert loaded.pending == []


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(SpecError, match="unknown kit nokit"):
        spec.load(library(tmp_path, kit="nokit"), root=tmp_path)


@pytest.mark.parametrize("cold, hot, temp", [(-40.1, 125.0, "-40.1"), (-40.0, 125.1, "125.1")])
def test_temperature_just_past_the_limit_is_refused(tmp_path, cold, hot, temp):
    with pytest.raises(SpecError, match=f"temperature {temp} C lies outside the specification's -40.0 to 125.0 C"):
        spec.load(library(tmp_path, cold=cold, hot=hot), root=tmp_path)


@pytest.mark.parametrize("table, key", [("capacitance", "heldout_ff"), ("range", "temp_max_c"),
                                        ("sampling", "heldout_points")])
def test_missing_bounds_key_fails(tmp_path, table, key):
    path = library(tmp_path)
    bounds = tmp_path / "spec" / "bounds.toml"
    lines = bounds.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{key} =")]
    assert len(kept) == len(lines) - 1
    bounds.write_text("\n".join(kept) + "\n")
    with pytest.raises(SpecError, match=rf"spec/bounds.toml lacks \[{table}\] {key}"):
        spec.load(path, root=tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(SpecError, match="library.toml is missing"):
        spec.load(tmp_path / "library.toml", root=tmp_path)
    path = library(tmp_path)
    (tmp_path / "signoff" / "pending").unlink()
    with pytest.raises(SpecError, match="pending is missing"):
        spec.load(path, root=tmp_path)


def test_garbled_library_fails(tmp_path):
    path = library(tmp_path)
    path.write_text(path.read_text().replace('name = "cold"', 'name = cold'))
    with pytest.raises(SpecError, match="library.toml"):
        spec.load(path, root=tmp_path)


def test_undefined_build_corner_fails(tmp_path):
    path = library(tmp_path)
    path.write_text(path.read_text().replace('corners = ["cold", "hot"]', 'corners = ["cold", "tt"]'))
    with pytest.raises(SpecError, match="build corner tt is not defined"):
        spec.load(path, root=tmp_path)


# pending rows

PENDING = """\
# unmet figures, a row each

own_cells:liberty:zc_inv_lvtp_1/tt/present fall delay 6.2 % over the arcs bound
own_cells:liberty:zc_inv_1/ss/present  unseen points 5.30 % at the fast, light corner
own_cells:mapping   one cell class only
"""


@pytest.mark.parametrize("seed, text", [("peer", 'peer = "4"'), ("learning", "learning = 5.5"), ("train", "")])
def test_missing_or_garbled_seed_fails(tmp_path, seed, text):
    path = library(tmp_path)
    body = path.read_text()
    body = "\n".join(line for line in body.splitlines() if not line.startswith(f"{seed} ="))
    path.write_text(body + "\n" + text + "\n")
    with pytest.raises(SpecError, match=f"lacks a whole-number {seed}"):
        spec.load(path, root=tmp_path)


def test_pending_rows_parse(tmp_path):
    loaded = spec.load(library(tmp_path, pending=PENDING), root=tmp_path)
    assert loaded.pending == [
        ("own_cells:liberty:zc_inv_lvtp_1/tt/present", "fall delay 6.2 % over the arcs bound"),
        ("own_cells:liberty:zc_inv_1/ss/present", "unseen points 5.30 % at the fast, light corner"),
        ("own_cells:mapping", "one cell class only"),
    ]


@pytest.mark.parametrize("row", ["own_cells:liberty:zc_inv_lvtp_1/tt/present", "own_cells:mapping   ",
                                 "zc_inv_lvtp_1 fall delay over the bound"])
def test_pending_row_without_key_or_reason_fails(tmp_path, row):
    library(tmp_path, pending=PENDING + row + "\n")
    with pytest.raises(SpecError, match="a row needs a key and a reason"):
        spec.read_pending(tmp_path)


def test_left_out_reads_present_rows(spec, tmp_path):
    rows = dataclasses.replace(spec, pending=[
        ("own_cells:liberty:zc_inv_lvtp_1/tt/present", "fall delay 6.2 % over the arcs bound"),
        ("own_cells:liberty:zc_inv_1/ss/present", "unseen points 5.30 % at the fast, light corner")])
    assert left_out(rows) == {("zc_inv_lvtp_1", "tt"), ("zc_inv_1", "ss")}


def test_left_out_ignores_rows_of_other_checks(tmp_path):
    rows = ("own_cells:arcs:zc_inv_1/tt/present reason\n"
            "own_cells:mapping reason\n"
            "zapincap:cell:zc_nor2_1 not built yet\n")
    loaded = spec.load(library(tmp_path, pending=rows), root=tmp_path)
    assert left_out(loaded) == set()


KIT_CELL = "sky130_fd_sc_hd__inv_2"


def with_pending(spec_, *rows):
    return dataclasses.replace(spec_, pending=list(rows))


def test_left_out_honours_the_library_prefix(spec):
    figure = "misses its unseen-point bound at 6.10 %"
    own = with_pending(spec, ("own_cells:liberty:tt/present", figure))
    kit = with_pending(spec, ("kit_cells:liberty:tt/present", figure))
    own_cells = {name for name, cell in spec.cells.items() if cell.library == "own"}
    kit_cells = {name for name, cell in spec.cells.items() if cell.library == "kit"}
    assert own_cells and kit_cells
    assert left_out(own) == {(name, "tt") for name in own_cells}
    assert left_out(kit) == {(name, "tt") for name in kit_cells}
    one = with_pending(spec, (f"kit_cells:liberty:{KIT_CELL}/ss/present", "0.08 fF over the floor"))
    assert left_out(one) == {(KIT_CELL, "ss")}


@pytest.mark.parametrize("key, reason, message", [
    ("signoff:liberty:zc_inv_1/tt/present", "6.1 %", "names own_cells or kit_cells"),
    ("own_cells:liberty:zc_inv_1/tt/timing", "6.1 %", "is not NAME:liberty:CELL/CORNER/present"),
    ("own_cells:liberty:zc_inv_1/tt/present:extra", "6.1 %", "is not NAME:liberty:CELL/CORNER/present"),
    ("own_cells:liberty:a/zc_inv_1/tt/present", "6.1 %", "names no cell and corner"),
    ("own_cells:liberty:/tt/present", "6.1 %", "names no cell and corner"),
    ("own_cells:liberty:zc_inv_9/tt/present", "6.1 %", "names cell zc_inv_9, which library.toml lacks"),
    ("own_cells:liberty:zc_inv_1/nokit/present", "6.1 %", "names corner nokit, which library.toml lacks"),
    ("own_cells:liberty:sky130_fd_sc_hd__inv_2/tt/present", "6.1 %", "is not a own cell"),
    ("kit_cells:liberty:zc_inv_1/tt/present", "6.1 %", "is not a kit cell"),
    ("own_cells:liberty:zc_inv_1/tt/present", "misses its bound", "gives no measured figure"),
    ("own_cells:liberty:zc_inv_1/tt/present", "misses its bound by 6 points", "gives no measured figure"),
])
def test_left_out_refuses_a_malformed_or_unmeasured_row(spec, key, reason, message):
    with pytest.raises(build.BuildError, match=re.escape(message)):
        left_out(with_pending(spec, (key, reason)))


@pytest.mark.parametrize("reason", ["6.10 %", "at 6 percent", "0.06 fF over", "5.3% over"])
def test_left_out_takes_a_measured_figure_in_each_unit(spec, reason):
    assert left_out(with_pending(spec, ("own_cells:liberty:zc_inv_1/tt/present", reason))) == {
        ("zc_inv_1", "tt")}
