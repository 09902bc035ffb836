import argparse
import gc
import json
import sys
import time

from zapincap import bench, build, jobs, report
from zapincap import library as libmod
from zapincap import spec as specmod
from zapincap.checks import chain, declared, gates, yosys
from zapincap.logic import FunctionError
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
    cells = cells + damaged_cells(spec, args, cells, corners)
    declared.check(spec, cells, corners)

    # cells of the sample that this run does not rebuild keep their stored results, which are checked
    # before anything is simulated
    kept = [name for name in sample_cells(spec, args) if name not in cells]
    stored = [result for corner in corners for result in libmod.read_results(corner, kept)
              if result["arc"]["cell"] in kept and build.stored_result_current(spec, result)]

    # learning curves cost a 20-point session an arc, so the CI sample leaves them to make library
    results, failures = build.characterise(spec, cells, corners, jobs=args.jobs, learning=args.sample == "all")
    fresh = len(results)
    results += stored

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


def damaged_cells(spec, args, cells, corners):
    """Cells of the sample beside cells with a stored result that does not parse, each such result named."""
    found = []
    for corner in corners:
        damaged = libmod.damaged_results(corner, [name for name in sample_cells(spec, args) if name not in cells])
        for error in damaged.values():
            print(f"{error.reason}; this build simulates {error.cell} again")
            if error.cell not in found:
                found.append(error.cell)
    return found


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
    declared.check_kit_files(spec, corners)
    for corner in corners:
        results = [r for r in libmod.read_results(corner, list(spec.cells)) if build.stored_result_current(spec, r)]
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
    kinds = {spec.cell(name).library for name in cells}
    stored_rows = gates.read_rows()
    stored = len(stored_rows)
    rows = [row for row in stored_rows if gates.made_by(row, cells, corners, kinds)]
    declared.check_kit_files(spec, corners)
    leave_out = left_out(spec)
    selected = []
    chains = spec.chains_of(cells)
    for corner in corners:
        results = [r for r in libmod.read_results(corner, cells) if build.stored_result_current(spec, r)]
        if not results:
            raise build.BuildError(f"no arc results under build/arcs/{corner}; run zapincap build")
        selected += results
        rows += gates.playback_rows(spec, corner, results, leave_out)
        if chains:
            rows += chain_rows(corner, args.sample, args.jobs or 1, spec.source, chains)
        for which in sorted(kinds):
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


def chain_rows(corner, sample="all", jobs=1, library=None, names=None):
    """Rows of the rise and fall max and min paths of the named timed chains, every chain by default, and a
    failed row for a chain that did not run."""
    try:
        timed, failed = chain.run_all(corner=corner, library=library, names=names, sample=sample, jobs=jobs), {}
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
    declared.check_kit_files(spec, corners)
    results = []
    for corner in corners:
        found = [r for r in libmod.read_results(corner, list(spec.cells)) if build.stored_result_current(spec, r)]
        if not found:
            raise build.BuildError(f"no arc results under build/arcs/{corner}; run zapincap build")
        results += found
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
# commands that make the build folder when it is missing
MAKERS = ("build", "bench")
COMMANDS = {
    "build": (command_build, "characterise the arcs of the chosen cells with ngspice, fit each arc's surrogate and "
                             "write the Liberty, the reports and the unseen-point gate rows under build/"),
    "write": (command_write, "write the Liberty of every corner again from the stored arc results"),
    "validate": (command_validate, "judge the accuracy gates, the timed chains and the Yosys link and ABC mapping "
                                   "of the written libraries"),
    "report": (command_report, "write the reports under build/reports again from the stored arc results"),
    "verilog": (command_verilog, "write the Verilog model of every own cell from the own library"),
    "probe": (command_probe, "write the probe netlists of own cells, with sense sources in every device leg"),
}
# every command takes the same options, so one command line serves them all, and the help marks those that
# a command leaves unused
IDLE = {"jobs": ("write", "report", "verilog", "probe"), "cells": ("write", "report", "verilog"),
        "sample": ("probe",), "corner": ("probe",)}
UNUSED = " (not used by this command)"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="zapincap", description="Input pin capacitance of CMOS cells from "
                                     "ngspice, fitted against slew, load and threshold, written as Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (function, summary) in COMMANDS.items():
        sub = commands.add_parser(name, help=summary, description=summary)
        sub.add_argument("library", nargs="?", default=None,
                         help="the library.toml to read, whose paths resolve from its own folder (default: "
                              "library.toml of the working folder)")
        sub.add_argument("--sample", choices=("ci", "all"), default="all",
                         help="ci takes the cells and corners of the [ci] table of library.toml, all every cell at "
                              "the corners of [build] (default: all)" + (UNUSED if name in IDLE["sample"] else ""))
        sub.add_argument("--corner", action="append", metavar="NAME",
                         help="a corner of library.toml in place of those of the sample, repeatable"
                              + (UNUSED if name in IDLE["corner"] else ""))
        sub.add_argument("--cells", nargs="+", metavar="NAME",
                         help="these cells of library.toml only; build characterises them again and keeps the "
                              "stored results of the sample's other cells, validate judges only the rows that they "
                              "make, and probe writes their probe netlists"
                              + (UNUSED if name in IDLE["cells"] else ""))
        sub.add_argument("--jobs", type=int, default=None, metavar="N",
                         help="worker processes, each running one ngspice at a time (build: default every core; "
                              "validate: the chains' pin-load searches, default 1)"
                              + (UNUSED if name in IDLE["jobs"] else ""))
        sub.set_defaults(function=function)
    commands.choices["report"].add_argument("--rst", help="write the results document here")
    commands.choices["report"].add_argument("--run", default="zapincap build and validate",
                                            help="the run named in the results document")
    sub = commands.add_parser("bench", help="the cost benchmark of a few arcs against a plain sweep of each arc's "
                                            "timing grid")
    sub.add_argument("library", nargs="?", default=None,
                     help="the library.toml to read (default: library.toml of the working folder)")
    sub.add_argument("--arc", action="append", dest="arcs", help="an arc of the bench by label, repeatable "
                                                                   "(default: every arc)")
    sub.set_defaults(function=lambda args: bench.main(args.library, args.arcs))
    sub = commands.add_parser("devices", help="measure the threshold and vth0 shift gain of each device of the "
                                              "cells at its size (options: zapincap devices --help)")
    sub.add_argument("rest", nargs=argparse.REMAINDER, help="the options of the devices stage")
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
        # a command that only reads a build has nothing to guard where no build folder exists, and makes none
        if args.command not in LOCKED or (args.command not in MAKERS and not build.BUILD.is_dir()):
            return args.function(args)
        with jobs.folder_lock(build.BUILD):
            return args.function(args)
    except (specmod.SpecError, build.BuildError, bench.BenchError, models.ModelError, devices.DeviceError,
            cellmod.NetlistError, liberty.LibertyError, FunctionError) as error:
        print(f"zapincap: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
