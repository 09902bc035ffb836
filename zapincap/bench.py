import json
import shutil

from zapincap import build, grid
from zapincap import spec as specmod
from zapincap.sim import devices, measure, models

# an inverter, the input of a NAND2 nearer its output, and a kit cell's input nearer the rail
ARCS = (("zc_inv_1", "A", "rise"), ("zc_nand2_1", "A", "rise"), ("sky130_fd_sc_hd__nand2_1", "B", "rise"))
CORNER = "tt"
RATIO_LIMIT = 1.5
PYTHON_SHARE_LIMIT = 1 / 3
REPEATS = 3


class BenchError(RuntimeError):
    pass


def sweep_points(runner, result):
    """The arc's final timing grid: every index point, added row and column, and every cell centre, with
    the hold pass at the index points of the kit's grid as the grid stage runs it.

    The grid stage also ran the centres that an added row or column split, which this sweep leaves out.
    """
    slews, loads = result["grid"]["slews"], result["grid"]["loads"]
    index = {grid.key(s, l) for s in runner.slews for l in runner.loads}
    points = [runner.point(s, l, hold=grid.key(s, l) in index) for s in slews for l in loads]
    return points + [runner.point(s, l, hold=False) for s in grid.midpoints(slews) for l in grid.midpoints(loads)]


def arc_of(spec, cell_name, pin, edge):
    cell = spec.cell(cell_name)
    states = build.sensitizing_states(cell, pin)
    if len(states) != 1:
        raise BenchError(f"{cell_name} {pin} has {len(states)} sensitizing states, the bench takes one")
    return build.Arc(cell_name, pin, edge, states[0], CORNER)


def measure_once(spec, arc, header, loads, table, folder, sweep_first):
    shutil.rmtree(folder, ignore_errors=True)
    runner = build.ArcRunner(spec, arc, loads, header["slew_index"], table, header["thresholds"], learning=False,
                             folder=folder / "arc")

    def sweep(points):
        with measure.ArcSession(runner.plan([]), folder / "sweep", devices.KIT_WARNINGS, reuse=False) as session:
            session.run(points)
            return session.close()

    # the sweep needs the arc's final grid, so a sweep that runs first takes the grid of the run before
    if sweep_first is not None:
        swept = sweep(sweep_points(runner, sweep_first))
        return runner.run(), swept
    result = runner.run()
    return result, sweep(sweep_points(runner, result))


def measure_arc(spec, arc, header, loads, table, folder, repeats=REPEATS):
    """Cost of every stage of the arc against the plain sweep of its grid, each the least of repeats runs.

    The CPU time of the same sweep moved from 13.3 to 18.5 s over five runs in a row on an idle virtual
    machine, so each side takes the least of its runs.
    """
    runs = []
    for number in range(repeats):
        # every other run times the sweep first, so that a machine that slows or speeds up over the
        # runs weighs on both sides alike
        earlier = runs[-1][0] if number % 2 else None
        runs.append(measure_once(spec, arc, header, loads, table, folder / str(number), earlier))
    grids = {json.dumps(result["grid"]) for result, _ in runs}
    if len(grids) != 1:
        raise BenchError(f"{arc.label}: the runs ended on different timing grids")
    result = min((result for result, _ in runs), key=lambda entry: entry["cpu_seconds"] + entry["python_cpu_seconds"])
    sweep = min((sweep for _, sweep in runs), key=lambda entry: entry["cpu_seconds"])
    arc_seconds = result["cpu_seconds"] + result["python_cpu_seconds"]
    return {"arc": arc.label, "sessions": result["sessions"], "batches": result["batches"],
            "points": result["simulated_points"],
            "ngspice_cpu_seconds": result["cpu_seconds"], "python_cpu_seconds": result["python_cpu_seconds"],
            "arc_core_seconds": round(arc_seconds, 2), "sweep_points": len(sweep["points"]),
            "sweep_ngspice_cpu_seconds": sweep["cpu_seconds"],
            "runs": [{"ngspice_cpu_seconds": entry["cpu_seconds"], "python_cpu_seconds": entry["python_cpu_seconds"],
                      "sweep_ngspice_cpu_seconds": other["cpu_seconds"]} for entry, other in runs],
            "ratio": round(arc_seconds / sweep["cpu_seconds"], 3),
            "python_share": round(result["python_cpu_seconds"] / result["cpu_seconds"], 3)}


def judge(rows):
    """Misses of the ratio and Python-share limits, a line each."""
    misses = []
    for row in rows:
        if not row["ratio"] <= RATIO_LIMIT:
            misses.append(f"{row['arc']}: all stages took {row['ratio']:.2f} times the plain sweep, "
                          f"limit {RATIO_LIMIT}")
        if not row["python_share"] <= PYTHON_SHARE_LIMIT:
            misses.append(f"{row['arc']}: Python took {row['python_share']:.2f} of ngspice's CPU time, "
                          f"limit {PYTHON_SHARE_LIMIT:.3f}")
    return misses


def format_rows(rows):
    lines = [f"{'arc':38} {'points':>6} {'sessions':>8} {'ngspice s':>9} {'Python s':>8} {'sweep pts':>9} {'sweep s':>7} "
             f"{'ratio':>6} {'Py/ng':>6}"]
    for row in rows:
        lines.append(f"{row['arc']:38} {row['points']:6d} {row['sessions']:8d} {row['ngspice_cpu_seconds']:9.2f} "
                     f"{row['python_cpu_seconds']:8.2f} {row['sweep_points']:9d} "
                     f"{row['sweep_ngspice_cpu_seconds']:7.2f} {row['ratio']:6.2f} {row['python_share']:6.2f}")
    return "\n".join(lines)


def main(library=None):
    spec = specmod.load(library)
    build.one_blas_thread()
    arcs = [arc_of(spec, *named) for named in ARCS]
    cells = sorted({arc.cell for arc in arcs})
    header, loads = build.indices(spec, CORNER, cells)
    table = build.device_table(spec, CORNER)
    models.write_fet_part(spec, spec.corner(CORNER).process)
    folder = build.BUILD / "bench"
    rows = []
    for arc in arcs:
        rows.append(measure_arc(spec, arc, header, loads[arc.cell], table, folder / arc.label))
        print(format_rows(rows[-1:]).splitlines()[-1], flush=True)
    text = format_rows(rows)
    misses = judge(rows)
    reports = build.BUILD / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "bench.json").write_text(json.dumps({"rows": rows, "misses": misses}, indent=1))
    (reports / "bench.txt").write_text(text + "\n" + "".join(f"miss: {line}\n" for line in misses))
    print(text)
    for line in misses:
        print(f"miss: {line}")
    print("BENCH FAIL" if misses else "BENCH PASS")
    return 1 if misses else 0
