import argparse
import gc
import json
import sys
import time

from zapincap import bench, build, jobs, report
from zapincap import library as libmod
from zapincap import spec as specmod
from zapincap.checks import chain, gates, yosys
from zapincap.sim import cells as cellmod
from zapincap.sim import devices, models
from zapincap.spec import left_out
from zapincap.views import liberty
from zapincap.views import verilog


def sample_cells(spec, args):
    return spec.ci["cells"] if args.sample == "ci" else list(spec.cells)


def selection(spec, args):
    cells = sample_cells(spec, args)
    corners = spec.ci["corners"] if args.sample == "ci" else spec.build["corners"]
    if args.corner:
        corners = [spec.corner(name).name for name in args.corner]
    if args.cells:
        cells = [spec.cell(name).name for name in args.cells]
    return cells, corners


def command_build(args):
    spec = specmod.load(args.library)
    cells, corners = selection(spec, args)
    with jobs.stop_signals():
        try:
            return build_selection(spec, args, cells, corners)
        except jobs.Interrupted as interrupt:
            jobs.end_groups()
            kept, total = build.kept_sessions(spec, cells, corners)
            print(f"zapincap: stopped by {interrupt.name}, {kept} of {total} sessions finished and kept; "
                  f"resume with: {jobs.command_line()}", file=sys.stderr)
            # the interpreter's last collection takes about 0.3 s over the numeric libraries, and skips
            # frozen objects
            gc.freeze()
            return 128 + interrupt.number


def build_selection(spec, args, cells, corners):
    start = time.monotonic()
    leave_out = left_out(spec)
    # learning curves cost a 20-point session an arc, so the CI sample leaves them to make library
    results, failures = build.characterise(spec, cells, corners, jobs=args.jobs, learning=args.sample == "all")

    # cells of the sample that this run did not rebuild keep their stored results
    rebuilt = set(cells)
    fresh = len(results)
    for corner in corners:
        results += [result for result in libmod.read_results(corner)
                    if result["arc"]["cell"] in sample_cells(spec, args) and result["arc"]["cell"] not in rebuilt
                    and build.stored_result_current(spec, result)]

    # a cell with a failed arc or an unlisted unseen-point miss is not written, and every finished arc keeps
    # its result and report
    broken = {(failure["cell"], failure["corner"]) for failure in failures}
    finished = [r for r in results if (r["arc"]["cell"], r["arc"]["corner"]) not in broken]
    unlisted, stale = unseen_misses(spec, results)
    missed = {(row["cell"], row["corner"]) for row in unlisted}
    for corner in corners:
        written = libmod.write(spec, corner, [r for r in finished if r["arc"]["corner"] == corner],
                               leave_out | broken | missed)
        for which, path in written.items():
            print(f"wrote {which} library {path}")
    report.write_all(spec, results, corners)
    report_misses(unlisted, stale)
    if failures:
        (gates.REPORTS / "gates.json").unlink(missing_ok=True)
        print(f"{len(failures)} arcs failed:")
        for failure in failures:
            print(f"failed: {failure['error']}")
        return 1
    rows = gates.accuracy_rows(spec, results, corners, sorted({r["arc"]["cell"] for r in results}))
    gates.write_rows(rows)
    kept = f", and wrote {len(results) - fresh} more from stored results" if len(results) > fresh else ""
    print(f"characterised {fresh} arcs in {time.monotonic() - start:.0f} s{kept}")
    return 1 if unlisted or stale else 0


def unseen_misses(spec, results):
    """Unseen-point misses by cells that signoff/pending does not list, and the pending rows of cells
    under which nothing misses. The misses that it lists are printed as left out."""
    rows = gates.gate_rows(spec, results)
    leave_out = left_out(spec)
    for row in rows:
        if not row["passed"] and (row["cell"], row["corner"]) in leave_out:
            print(f"left out by signoff/pending: unseen {row['item']}: {row['value']}")
    return gates.judge(spec, rows)


def report_misses(unlisted, stale):
    for row in unlisted:
        print(f"miss: unseen {row['item']}: {row['value']}")
    for cell, corner in sorted({(row["cell"], row["corner"]) for row in unlisted}):
        print(f"{cell} at {corner} is left out of the written library, and signoff/pending does not list it")
    for cell, corner in stale:
        print(f"pending row for {cell} at {corner} has nothing that misses; remove it")


def command_write(args):
    spec = specmod.load(args.library)
    _, corners = selection(spec, args)
    leave_out = left_out(spec)
    failed = False
    for corner in corners:
        results = [r for r in libmod.read_results(corner) if build.stored_result_current(spec, r)]
        if not results:
            raise build.BuildError(f"no arc results under build/arcs/{corner}; run zapincap build")
        unlisted, stale = unseen_misses(spec, results)
        missed = {(row["cell"], row["corner"]) for row in unlisted}
        for which, path in libmod.write(spec, corner, results, leave_out | missed).items():
            print(f"wrote {which} library {path}")
        report_misses(unlisted, stale)
        failed = failed or bool(unlisted or stale)
    return 1 if failed else 0


def command_validate(args):
    spec = specmod.load(args.library)
    cells, corners = selection(spec, args)
    rows = gates.read_rows()
    stored = len(rows)
    leave_out = left_out(spec)
    selected = []
    for corner in corners:
        results = [r for r in libmod.read_results(corner) if r["arc"]["cell"] in cells]
        if not results:
            raise build.BuildError(f"no arc results under build/arcs/{corner}; run zapincap build")
        selected += results
        rows += gates.playback_rows(spec, corner, results, leave_out)
        rows += chain_rows(corner, args.sample, args.jobs or 1)
        for which in ("own", "kit"):
            path, _ = liberty.library_path(spec, corner, which)
            try:
                linked = yosys.link_check(path, build.BUILD / "yosys" / corner / which)
                rows.append({"gate": "yosys_link", "item": f"{corner}/{which}", "passed": True,
                             "worst_pct": 0.0, "cell": None, "corner": corner,
                             "value": f"linked {sum(linked['cells'].values())} instances"})
            except (yosys.YosysError, OSError, ValueError) as error:
                rows.append({"gate": "yosys_link", "item": f"{corner}/{which}", "passed": False,
                             "worst_pct": float("nan"), "cell": None, "corner": corner, "value": str(error)})
            rows.append(mapping_row(path, corner, which))
    rows += gates.missing_rows(spec, cells, corners, selected, rows, stored)
    print(gates.format_rows(rows))
    gates.write_rows(rows, "validated")
    unlisted, stale = gates.judge(spec, rows)
    if stale:
        for cell, corner in stale:
            print(f"pending row for {cell} at {corner} has nothing that misses; remove it")
    if unlisted:
        print(f"{len(unlisted)} gate misses by parts not on signoff/pending:")
        for row in unlisted:
            print(f"miss: {row['gate']} {row['item']}: {row['value']}")
    if unlisted or stale:
        print("GATES FAIL")
        return 1
    print("GATES PASS")
    return 0


def chain_rows(corner, sample="all", jobs=1):
    """Rows of the rise and fall max and min paths of every timed chain, and a failed row for a chain
    that did not run."""
    try:
        timed, failed = chain.run_all(corner=corner, sample=sample, jobs=jobs), {}
    except chain.ChainError as error:
        timed, failed = error.rows, dict.fromkeys(error.failed, str(error))
    rows = []
    for row in timed:
        rows.append({"gate": "chain", "item": f"{corner}/{row['chain']}/{row['edge']}/{row['side']}",
                     "passed": row["passed"], "worst_pct": abs(row["error_pct"]), "cell": None, "corner": corner,
                     "paths": {key: row[key] for key in ("sta_ns", "spice_ns", "error_pct", "no_ranges_ns",
                                                         "no_ranges_pct")},
                     "value": f"OpenSTA {row['sta_ns']:.5f} ns against ngspice {row['spice_ns']:.5f} ns "
                              f"from an input {row['edge']}, {row['error_pct']:+.2f} %, bound {row['bound_pct']:g} %, "
                              f"worst stage {row['worst_stage']} {row['worst_share_pct']:+.2f} points, "
                              f"{row['no_ranges_pct']:+.2f} % without capacitance ranges"
                              + (f", {row['loads_left']}" if row["loads_left"] else "")})
    for name, message in failed.items():
        rows.append({"gate": "chain", "item": f"{corner}/{name}", "passed": False, "worst_pct": float("nan"),
                     "cell": None, "corner": corner, "value": message})
    return rows


def mapping_row(path, corner, which):
    row = {"gate": "mapping", "item": f"{corner}/{which}", "cell": None, "corner": corner}
    try:
        mapped = yosys.mapping_check(path, build.BUILD / "yosys" / corner / which / "mapping")
    except (yosys.YosysError, OSError, ValueError) as error:
        return dict(row, passed=False, worst_pct=float("nan"), value=str(error))
    cells = ", ".join(f"{count} {name}" for name, count in sorted(mapped["cells"].items()))
    return dict(row, passed=True, worst_pct=0.0,
                value=f"mapped {yosys.MAPPING_TOP} to {mapped['instances']} instances ({cells}), "
                      "read back in OpenSTA with no error or warning")


def command_verilog(args):
    spec = specmod.load(args.library)
    _, corners = selection(spec, args)
    path, _ = liberty.library_path(spec, corners[0], "own")
    leave_out = left_out(spec)
    cells = [name for name, cell in spec.cells.items()
             if cell.library == "own" and (name, corners[0]) not in leave_out]
    for written in verilog.write(spec, path, spec.root / "cells", cells):
        print(f"wrote {written}")
    return 0


def command_probe(args):
    spec = specmod.load(args.library)
    names = args.cells or [name for name, cell in spec.cells.items() if cell.library == "own"]
    for name in names:
        cell = spec.cell(name)
        if cell.library != "own" or not cell.probe:
            raise specmod.SpecError(f"{name} is not an own cell with a probe netlist in library.toml")
        print(f"wrote {cellmod.write_probe(spec, cell)}")
    return 0


def command_report(args):
    spec = specmod.load(args.library)
    _, corners = selection(spec, args)
    results = []
    for corner in corners:
        results += libmod.read_results(corner)
    report.write_all(spec, results, corners)
    if args.rst:
        medians = []
        for corner in corners:
            path = gates.REPORTS / f"kit_median_{corner}.json"
            if any(spec.cell(r["arc"]["cell"]).library == "kit" for r in results if r["arc"]["corner"] == corner):
                if not path.is_file():
                    raise build.BuildError(f"{path} is missing; run zapincap build")
                medians.append(json.loads(path.read_text()))
        text = report.results_rst(results, gates.read_rows("validated"), args.run, medians, left_out(spec))
        with open(args.rst, "w") as out:
            out.write(text)
        print(f"wrote {args.rst}")
    print((build.BUILD / "reports" / "arcs.txt").read_text())
    return 0


# commands that read or write under build/, each of which holds the build folder's lock
LOCKED = ("build", "write", "validate", "report", "bench", "verilog")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zapincap")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("build", command_build), ("write", command_write),
                           ("validate", command_validate), ("report", command_report),
                           ("verilog", command_verilog), ("probe", command_probe)):
        sub = commands.add_parser(name)
        sub.add_argument("library", nargs="?", default=None, help="library.toml")
        sub.add_argument("--sample", choices=("ci", "all"), default="all")
        sub.add_argument("--corner", action="append")
        sub.add_argument("--cells", nargs="+", metavar="NAME", help="these cells of library.toml only")
        sub.add_argument("--jobs", type=int, default=None)
        sub.set_defaults(function=function)
    commands.choices["report"].add_argument("--rst", help="write the results document here")
    commands.choices["report"].add_argument("--run", default="zapincap build and validate",
                                            help="the run named in the results document")
    sub = commands.add_parser("bench")
    sub.add_argument("library", nargs="?", default=None, help="library.toml")
    sub.add_argument("--arc", action="append", dest="arcs", help="an arc of the bench by label, repeatable "
                                                                   "(default: every arc)")
    sub.set_defaults(function=lambda args: bench.main(args.library, args.arcs))
    sub = commands.add_parser("devices")
    sub.add_argument("rest", nargs=argparse.REMAINDER)
    sub.set_defaults(function=lambda args: devices.main(args.rest))
    # the devices stage keeps options of its own, which a subparser's remainder would refuse
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["devices"]:
        try:
            return devices.main(argv[1:])
        except (specmod.SpecError, devices.DeviceError, jobs.FolderBusy) as error:
            print(f"zapincap: {error}", file=sys.stderr)
            return 2
    args = parser.parse_args(argv)
    try:
        if args.command not in LOCKED:
            return args.function(args)
        with jobs.folder_lock(build.BUILD):
            return args.function(args)
    except (specmod.SpecError, build.BuildError, bench.BenchError, models.ModelError, devices.DeviceError,
            cellmod.NetlistError) as error:
        print(f"zapincap: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
