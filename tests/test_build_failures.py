import argparse
import dataclasses
import json

import pytest

from zapincap import build, cli
from zapincap.checks import gates
from zapincap.fit import surrogate
from zapincap.views import liberty


def arc(cell="zc_inv_1", state=()):
    return build.Arc(cell, "A", "fall", tuple(state), "tt")


def test_a_failed_arc_names_cell_pin_edge_state_and_corner(monkeypatch):
    def fail(self):
        raise surrogate.FitError("no start of 18 converged on 10 points")
    monkeypatch.setattr(build.ArcRunner, "__init__", lambda self, *args: None)
    monkeypatch.setattr(build.ArcRunner, "run", fail)
    failure = build._run_arc((None, arc("zc_case_nor2", (("B", 0),)), [], [], {}, {}, {}, False))
    assert failure["failed"] and failure["cell"] == "zc_case_nor2" and failure["corner"] == "tt"
    assert failure["error"] == ("zc_case_nor2 pin A fall (B=0) at tt: FitError: no start of 18 converged on 10 points")


def test_an_error_outside_the_arc_errors_is_not_swallowed(monkeypatch):
    def crash(self):
        raise KeyError("c_edge")
    monkeypatch.setattr(build.ArcRunner, "__init__", lambda self, *args: None)
    monkeypatch.setattr(build.ArcRunner, "run", crash)
    with pytest.raises(KeyError):
        build._run_arc((None, arc(), [], [], {}, {}, {}, False))


def args(**values):
    defaults = dict(library=None, sample="ci", corner=None, cells=None, jobs=1)
    return argparse.Namespace(**dict(defaults, **values))


def test_build_keeps_finished_arcs_and_exits_non_zero(monkeypatch, tmp_path, capsys):
    finished = {"arc": {"cell": "zc_inv_lvtn_1", "pin": "A", "edge": "rise", "state": {}, "corner": "tt"},
                "unseen_points": every_source()}
    failure = {"failed": True, "label": "zc_inv_1.A.fall.none", "cell": "zc_inv_1", "corner": "tt",
               "error": "zc_inv_1 pin A fall (no side inputs) at tt: FitError: no start converged"}
    written = {}
    monkeypatch.setattr(cli.build, "characterise", lambda *a, **k: ([finished], [failure]))
    monkeypatch.setattr(cli.libmod, "write",
                        lambda spec, corner, results, leave_out: written.update(results=results, leave_out=leave_out)
                        or {})
    monkeypatch.setattr(cli.report, "write_all", lambda *a: None)
    monkeypatch.setattr(cli.libmod, "read_results", lambda corner, cells=None: [])
    monkeypatch.setattr(cli.declared, "check", lambda *a: None)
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


def unseen_point(source, error_pct=1.0, slew=0.1, load=0.004, dvn=0.05, dvp=-0.03, measured=2.0):
    predicted = measured * (1 + error_pct / 100)
    usage = abs(predicted - measured) / max(0.05 * measured, 0.05)
    return {"source": source, "slew": slew, "load": load, "dvn": dvn, "dvp": dvp, "predicted": predicted,
            "measured": measured, "error_pct": error_pct, "passed": usage <= 1, "usage": usage}


def every_source():
    return [unseen_point(source) for source in build.UNSEEN_SOURCES]


def stored(cell, digest, edge="rise"):
    return {"arc": {"cell": cell, "pin": "A", "edge": edge, "state": {}, "corner": "tt"}, "netlist_digest": digest,
            "unseen_points": every_source()}


def current_digest(spec, name):
    return build.deckmod.digest(spec.path(spec.cell(name).netlist))


def build_with_stored(monkeypatch, tmp_path, spec, fresh, on_disk, **options):
    written = {}
    monkeypatch.setattr(cli.specmod, "load", lambda library: spec)
    monkeypatch.setattr(cli.build, "characterise", lambda *a, **k: (list(fresh), []))
    monkeypatch.setattr(cli.libmod, "read_results", lambda corner, cells=None: list(on_disk))
    monkeypatch.setattr(cli.declared, "check", lambda *a: None)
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


# unseen-point misses in the build

INV = "zc_inv_1"
LVTN = "zc_inv_lvtn_1"
SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.0005, 0.005, 0.05]
FAST_LIGHT_MISS = dict(slew=0.01, load=0.0005, dvn=-0.1, dvp=0.1)


def timing_table(seed):
    return {"index_1": list(SLEWS), "index_2": list(LOADS),
            "values": [[round(seed + 0.01 * i + 0.001 * j, 6) for j in range(len(LOADS))] for i in range(len(SLEWS))]}


def arc_results(spec, cell, points=None):
    results = []
    for edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        results.append({"arc": {"cell": cell, "pin": "A", "edge": edge, "state": {}, "corner": "tt"},
                        "output_edge": output_edge, "delay": timing_table(0.02), "transition": timing_table(0.03),
                        "figures": {"capacitance": 2.0, "range": [1.8, 2.2]},
                        "netlist_digest": current_digest(spec, cell),
                        "unseen_points": list(points) if points and edge == "rise" else every_source()})
    return results


LISTED = ("own_cells:liberty:zc_inv_lvtn_1/tt/present", "misses its unseen-point bound at 6.00 %")


def build_and_read(monkeypatch, tmp_path, spec, fresh, on_disk, pending=()):
    """Exit code of a build of zc_inv_1 beside a stored zc_inv_lvtn_1, and the cells of the own library."""
    monkeypatch.chdir(tmp_path)
    spec = dataclasses.replace(spec, ci=dict(spec.ci, cells=[INV, LVTN]), pending=list(pending))
    monkeypatch.setattr(cli.specmod, "load", lambda library: spec)
    monkeypatch.setattr(cli.build, "characterise", lambda *a, **k: (list(fresh), []))
    monkeypatch.setattr(cli.libmod, "read_results", lambda corner, cells=None: list(on_disk))
    monkeypatch.setattr(cli.declared, "check", lambda *a: None)
    monkeypatch.setattr(cli.report, "write_all", lambda *a: None)
    monkeypatch.setattr(cli.gates, "accuracy_rows",
                        lambda spec, results, corners, cells: gates.gate_rows(spec, results))
    monkeypatch.setattr(gates, "REPORTS", tmp_path / "reports")
    code = cli.command_build(args(cells=[INV]))
    path, _ = liberty.library_path(spec, "tt", "own")
    return code, liberty.read_library(path).cell_names()


MISS_LINE = ("miss: unseen {cell}/tt/A/rise: fit 2.1200 fF against direct 2.0000 fF at 0.01 ns, 0.5 fF, "
             "dVn -0.100 V, dVp +0.100 V, +6.00 %, 4 points (2 direct, 1 threshold, 1 grid)")


@pytest.mark.parametrize("missing", ["stored", "fresh"])
def test_an_unlisted_miss_leaves_the_cell_out_and_fails(monkeypatch, tmp_path, spec, capsys, missing):
    edited = every_source() + [unseen_point("direct", 6.0, **FAST_LIGHT_MISS)]
    fresh = arc_results(spec, INV, edited if missing == "fresh" else None)
    on_disk = arc_results(spec, LVTN, edited if missing == "stored" else None)
    code, present = build_and_read(monkeypatch, tmp_path, spec, fresh, on_disk)
    missed, kept = (LVTN, INV) if missing == "stored" else (INV, LVTN)
    assert code == 1
    assert present == [kept]
    printed = capsys.readouterr().out
    assert MISS_LINE.format(cell=missed) in printed.splitlines()
    assert f"{missed} at tt is left out of the written library, and signoff/pending does not list it" in printed
    rows = json.loads((tmp_path / "reports" / "gates.json").read_text())
    assert [(row["item"], row["passed"]) for row in rows if not row["passed"]] == [(f"{missed}/tt/A/rise", False)]


def test_a_listed_miss_leaves_the_cell_out_and_passes(monkeypatch, tmp_path, spec, capsys):
    on_disk = arc_results(spec, LVTN, every_source() + [unseen_point("direct", 6.0, **FAST_LIGHT_MISS)])
    code, present = build_and_read(monkeypatch, tmp_path, spec, arc_results(spec, INV), on_disk, [LISTED])
    assert code == 0
    assert present == [INV]
    printed = capsys.readouterr().out
    assert "left out by signoff/pending: unseen zc_inv_lvtn_1/tt/A/rise: fit 2.1200 fF against direct" in printed
    assert "miss:" not in printed


def test_a_pending_row_whose_cell_passes_fails_the_build(monkeypatch, tmp_path, spec, capsys):
    code, present = build_and_read(monkeypatch, tmp_path, spec, arc_results(spec, INV), arc_results(spec, LVTN),
                                   [LISTED])
    assert code == 1
    assert present == [INV]
    assert "pending row for zc_inv_lvtn_1 at tt has nothing that misses; remove it" in capsys.readouterr().out


@pytest.mark.parametrize("error_pct, code", [(4.9999, 0), (5.0001, 1), (-4.9999, 0), (-5.0001, 1)])
def test_a_miss_just_past_the_bound_fails_and_one_just_inside_passes(monkeypatch, tmp_path, spec, error_pct, code):
    on_disk = arc_results(spec, LVTN, every_source() + [unseen_point("direct", error_pct, **FAST_LIGHT_MISS)])
    built, present = build_and_read(monkeypatch, tmp_path, spec, arc_results(spec, INV), on_disk)
    assert built == code
    assert present == ([INV, LVTN] if code == 0 else [INV])


def test_the_miss_names_the_worst_point_in_both_orders(monkeypatch, tmp_path, spec, capsys):
    # 6 % at a direct point against 7 % on the grid, both past the bound
    direct = unseen_point("direct", 6.0, **FAST_LIGHT_MISS)
    grid = unseen_point("grid", -7.0, slew=1.5, load=0.05, dvn=0.0, dvp=0.0)
    for points in ([direct, grid], [grid, direct]):
        on_disk = arc_results(spec, LVTN, every_source() + points)
        code, _ = build_and_read(monkeypatch, tmp_path, spec, arc_results(spec, INV), on_disk)
        printed = capsys.readouterr().out
        assert code == 1
        assert ("miss: unseen zc_inv_lvtn_1/tt/A/rise: fit 1.8600 fF against grid 2.0000 fF at 1.5 ns, 50 fF, "
                "dVn +0.000 V, dVp +0.000 V, -7.00 %") in printed


def test_a_result_without_unseen_points_stops_the_build_before_writing(monkeypatch, tmp_path, spec):
    fresh = arc_results(spec, INV)
    del fresh[1]["unseen_points"]
    with pytest.raises(build.BuildError, match="zc_inv_1/tt/A/fall has no unseen points"):
        build_and_read(monkeypatch, tmp_path, spec, fresh, arc_results(spec, LVTN))
    assert not (tmp_path / "build" / "lib").exists()


@pytest.mark.parametrize("source", build.UNSEEN_SOURCES)
def test_a_stored_result_without_a_set_of_unseen_points_is_refused(spec, source):
    result = stored(INV, current_digest(spec, INV))
    result["unseen_points"] = [point for point in result["unseen_points"] if point["source"] != source]
    with pytest.raises(build.BuildError, match=f"zc_inv_1 A rise at tt has no {source} unseen points"):
        build.stored_result_current(spec, result)
    del result["unseen_points"]
    with pytest.raises(build.BuildError, match="has no direct or grid or threshold unseen points"):
        build.stored_result_current(spec, result)


def progress_of(points):
    result = {"simulated_points": 240, "sessions": 2, "cpu_seconds": 12.0, "python_cpu_seconds": 3.0,
              "unseen_points": points, "unseen_worst": max(points, key=lambda point: point["usage"])}
    return build.progress_line("tt", arc(), result)


def test_progress_line_marks_a_miss():
    inside = unseen_point("direct", 4.9999, **FAST_LIGHT_MISS)
    past = unseen_point("direct", 5.0001, **FAST_LIGHT_MISS)
    assert progress_of(every_source() + [inside]) == (
        "tt zc_inv_1.A.fall.none: 240 points in 2 sessions, 12.0 s ngspice and 3.0 s Python, "
        "unseen worst +5.00 % (direct) pass")
    assert progress_of(every_source() + [past]).endswith("unseen worst +5.00 % (direct) MISS")
    grid = unseen_point("grid", -7.0)
    for points in ([past, grid], [grid, past]):
        assert progress_of(points).endswith("unseen worst -7.00 % (grid) MISS")
