import argparse
import dataclasses
import json

import pytest

from zapincap import build, cli
from zapincap.checks import gates
from zapincap.fit import surrogate


def arc(cell="zc_inv_1", state=()):
    return build.Arc(cell, "A", "fall", tuple(state), "tt")


def test_a_failed_arc_names_cell_pin_edge_state_and_corner(monkeypatch):
    def fail(self):
        raise surrogate.FitError("no start of 18 converged on 10 points")
    monkeypatch.setattr(build.ArcRunner, "__init__", lambda self, *args: None)
    monkeypatch.setattr(build.ArcRunner, "run", fail)
    failure = build._run_arc((None, arc("zc_case_nor2", (("B", 0),)), [], [], {}, {}, False))
    assert failure["failed"] and failure["cell"] == "zc_case_nor2" and failure["corner"] == "tt"
    assert failure["error"] == ("zc_case_nor2 pin A fall (B=0) at tt: FitError: no start of 18 converged on 10 points")


def test_an_error_outside_the_arc_errors_is_not_swallowed(monkeypatch):
    def crash(self):
        raise KeyError("c_edge")
    monkeypatch.setattr(build.ArcRunner, "__init__", lambda self, *args: None)
    monkeypatch.setattr(build.ArcRunner, "run", crash)
    with pytest.raises(KeyError):
        build._run_arc((None, arc(), [], [], {}, {}, False))


def args(**values):
    defaults = dict(library=None, sample="ci", corner=None, cells=None, jobs=1)
    return argparse.Namespace(**dict(defaults, **values))


def test_build_keeps_finished_arcs_and_exits_non_zero(monkeypatch, tmp_path, capsys):
    finished = {"arc": {"cell": "zc_inv_lvtn_1", "pin": "A", "edge": "rise", "state": {}, "corner": "tt"}}
    failure = {"failed": True, "label": "zc_inv_1.A.fall.none", "cell": "zc_inv_1", "corner": "tt",
               "error": "zc_inv_1 pin A fall (no side inputs) at tt: FitError: no start converged"}
    written = {}
    monkeypatch.setattr(cli.build, "characterise", lambda *a, **k: ([finished], [failure]))
    monkeypatch.setattr(cli.libmod, "write",
                        lambda spec, corner, results, leave_out: written.update(results=results, leave_out=leave_out)
                        or {})
    monkeypatch.setattr(cli.report, "write_all", lambda *a: None)
    monkeypatch.setattr(cli.libmod, "read_results", lambda corner: [])
    monkeypatch.setattr(gates, "REPORTS", tmp_path)
    (tmp_path / "gates.json").write_text(json.dumps([{"gate": "unseen"}]))

    assert cli.command_build(args()) == 1
    assert written["results"] == [finished]
    assert ("zc_inv_1", "tt") in written["leave_out"]
    assert not (tmp_path / "gates.json").exists()
    printed = capsys.readouterr().out
    assert "1 arcs failed:" in printed
    assert "failed: zc_inv_1 pin A fall (no side inputs) at tt: FitError: no start converged" in printed


def test_cells_option_picks_and_checks_cells(spec):
    assert cli.selection(spec, args(cells=["zc_inv_1"])) == (["zc_inv_1"], ["tt"])
    with pytest.raises(cli.specmod.SpecError, match="unknown cell zc_inv_9"):
        cli.selection(spec, args(cells=["zc_inv_9"]))


def stored(cell, digest, edge="rise"):
    return {"arc": {"cell": cell, "pin": "A", "edge": edge, "state": {}, "corner": "tt"}, "netlist_digest": digest}


def current_digest(spec, name):
    return build.deckmod.digest(spec.path(spec.cell(name).netlist))


def build_with_stored(monkeypatch, tmp_path, spec, fresh, on_disk, **options):
    written = {}
    monkeypatch.setattr(cli.specmod, "load", lambda library: spec)
    monkeypatch.setattr(cli.build, "characterise", lambda *a, **k: (list(fresh), []))
    monkeypatch.setattr(cli.libmod, "read_results", lambda corner: list(on_disk))
    monkeypatch.setattr(cli.libmod, "write",
                        lambda spec, corner, results, leave_out: written.update(results=results) or {})
    monkeypatch.setattr(cli.report, "write_all", lambda *a: None)
    monkeypatch.setattr(cli.gates, "accuracy_rows",
                        lambda spec, results, corners, cells: written.update(gated=cells) or [])
    monkeypatch.setattr(gates, "REPORTS", tmp_path)
    code = cli.command_build(args(**options))
    return code, written


def test_cells_option_keeps_the_stored_results_of_the_sample(monkeypatch, tmp_path, spec):
    fresh = stored("zc_inv_1", current_digest(spec, "zc_inv_1"))
    kept = stored("zc_inv_lvtn_1", current_digest(spec, "zc_inv_lvtn_1"))
    outside = stored("zc_inv_2", current_digest(spec, "zc_inv_2"))
    spec = dataclasses.replace(spec, ci=dict(spec.ci, cells=["zc_inv_1", "zc_inv_lvtn_1"]))
    code, written = build_with_stored(monkeypatch, tmp_path, spec, [fresh], [fresh, kept, outside],
                                      cells=["zc_inv_1"])
    assert code == 0
    assert written["results"] == [fresh, kept]
    assert written["gated"] == ["zc_inv_1", "zc_inv_lvtn_1"]


def test_a_stored_result_of_an_edited_netlist_is_refused(monkeypatch, tmp_path, spec):
    fresh = stored("zc_inv_1", current_digest(spec, "zc_inv_1"))
    spec = dataclasses.replace(spec, ci=dict(spec.ci, cells=["zc_inv_1", "zc_inv_lvtn_1"]))
    for digest in ("0" * 16, None):
        on_disk = [fresh, stored("zc_inv_lvtn_1", digest)]
        with pytest.raises(build.BuildError, match="zc_inv_lvtn_1 A rise at tt predates the cell's netlist"):
            build_with_stored(monkeypatch, tmp_path, spec, [fresh], on_disk, cells=["zc_inv_1"])


def test_a_fit_that_never_converges_gives_its_last_figures(monkeypatch):
    monkeypatch.setattr(surrogate, "_MAX_EVALUATIONS", 1)
    points = []
    for index in range(10):
        slew, load = 0.01 * 2 ** index, 0.001 * (1 + index)
        points.append({"slew": slew, "load": load, "dvn": 0.0, "dvp": 0.0, "c_edge": 2.0 + 0.01 * index,
                       "delay": 0.02 + slew / 10, "transition": 0.02 + load * 5})
    with pytest.raises(surrogate.FitError, match=r"no start of \d+ converged on 10 points; the best stopped at "
                                                 r"a relative cost of .* with C_0 .*, u_1 .*"):
        surrogate.PhysicsFit.fit(points, None, hold=False, spans=(0.6, 0.6))
