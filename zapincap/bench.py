import json
import shutil

from zapincap import build, grid
from zapincap import spec as specmod
from zapincap.sim import devices, measure, models

# an inverter, the input of a NAND2 nearer its output, a kit cell's input nearer the rail, and the two
# fast-rise inverters whose forms carry the most terms
ARCS = (("zc_inv_1", "A", "rise"), ("zc_nand2_1", "A", "rise"), ("sky130_fd_sc_hd__nand2_1", "B", "rise"),
        ("zc_inv_lvtp_1", "A", "rise"), ("zc_inv_lvtp_2", "A", "rise"))
CORNER = "tt"
RATIO_LIMIT = 1.5
PYTHON_SHARE_LIMIT = 1 / 3
REPEATS = 5


class BenchError(RuntimeError):
    pass


def sweep_points(runner, result):
    """The arc's final timing grid: every index point, added row and column, and every cell centre, with
    the hold pass at the index points of the kit's grid as the grid stage runs it.

    The grid stage also ran the middles of the cell edges and the centres that an added row or column split,
    which this sweep leaves out, so they count in the arc's cost.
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


def runner_of(spec, arc, header, loads, tables, folder):
    devices, drivers = tables
    return build.ArcRunner(spec, arc, loads, header["slew_index"], devices, header["thresholds"], drivers,
                           learning=False, folder=folder)


def run_arc(spec, arc, header, loads, tables, folder):
    shutil.rmtree(folder, ignore_errors=True)
    build.one_blas_thread()
    return runner_of(spec, arc, header, loads, tables, folder).run()


def run_sweep(spec, arc, header, loads, tables, folder, grid_result):
    shutil.rmtree(folder, ignore_errors=True)
    runner = runner_of(spec, arc, header, loads, tables, folder / "arc")
    with measure.ArcSession(runner.plan([]), folder / "sweep", devices.KIT_WARNINGS, reuse=False) as session:
        session.run(sweep_points(runner, grid_result))
        return session.close()


def measure_arc(spec, arc, header, loads, tables, folder, repeats=REPEATS):
    """Cost of every stage of the arc against the plain sweep of its grid, as the median of paired runs.

    The CPU time of the same sweep moved from 13.3 to 18.5 s over five runs in a row on an idle virtual
    machine, and by as much again when an arc ran beside it on another core, so each pair runs the arc
    and the sweep one after the other, in turn first, and the figure is the median ratio of the pairs.
    A first run of the arc alone finds the grid that the sweeps take.
    """
    first = run_arc(spec, arc, header, loads, tables, folder / "first")
    pairs = []
    for number in range(repeats):
        steps = [lambda: run_arc(spec, arc, header, loads, tables, folder / f"arc_{number}"),
                 lambda: run_sweep(spec, arc, header, loads, tables, folder / f"sweep_{number}", first)]
        if number % 2:
            sweep, result = steps[1](), steps[0]()
        else:
            result, sweep = steps[0](), steps[1]()
        if result["grid"] != first["grid"]:
            raise BenchError(f"{arc.label}: run {number} ended on another timing grid than the first")
        pairs.append(pair_figures(result, sweep))
    return dict(summary(arc.label, pairs), sessions=first["sessions"], batches=first["batches"],
                points=first["simulated_points"])


def pair_figures(result, sweep):
    """One pair of an arc and its sweep: the arc's core-s over the sweep's and its Python over its ngspice."""
    for name, value in (("arc ngspice", result["cpu_seconds"]), ("arc Python", result["python_cpu_seconds"]),
                        ("sweep", sweep["cpu_seconds"])):
        if not value > 0:
            raise BenchError(f"the {name} CPU time of a pair is {value!r} s")
    core = result["cpu_seconds"] + result["python_cpu_seconds"]
    return {"ngspice_cpu_seconds": result["cpu_seconds"], "python_cpu_seconds": result["python_cpu_seconds"],
            "sweep_ngspice_cpu_seconds": sweep["cpu_seconds"], "sweep_points": len(sweep["points"]),
            "ratio": core / sweep["cpu_seconds"],
            "python_share": result["python_cpu_seconds"] / result["cpu_seconds"]}


def summary(label, pairs):
    """The pair of the median ratio, and the largest Python share of any pair."""
    if not pairs:
        raise BenchError(f"{label}: no pair ran")
    middle = sorted(pairs, key=lambda pair: pair["ratio"])[len(pairs) // 2]
    return {"arc": label, "ngspice_cpu_seconds": middle["ngspice_cpu_seconds"],
            "python_cpu_seconds": middle["python_cpu_seconds"],
            "arc_core_seconds": round(middle["ngspice_cpu_seconds"] + middle["python_cpu_seconds"], 2),
            "sweep_points": middle["sweep_points"], "sweep_ngspice_cpu_seconds": middle["sweep_ngspice_cpu_seconds"],
            "runs": pairs, "ratio": round(middle["ratio"], 3),
            "python_share": round(max(pair["python_share"] for pair in pairs), 3)}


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


def main(library=None, labels=None):
    spec = specmod.load(library)
    build.one_blas_thread()
    arcs = [arc_of(spec, *named) for named in ARCS]
    if labels:
        unknown = sorted(set(labels) - {arc.label for arc in arcs})
        if unknown:
            raise BenchError(f"the bench has no arc {', '.join(unknown)}; its arcs are "
                             f"{', '.join(arc.label for arc in arcs)}")
        arcs = [arc for arc in arcs if arc.label in labels]
    cells = sorted({arc.cell for arc in arcs})
    header, loads = build.indices(spec, CORNER, cells)
    devices = build.device_table(spec, CORNER)
    models.write_fet_part(spec, spec.corner(CORNER).process)
    tables = (devices, build.driver_table(spec, CORNER, header))
    folder = build.BUILD / "bench"
    rows = []
    for arc in arcs:
        rows.append(measure_arc(spec, arc, header, loads[arc.cell], tables, folder / arc.label))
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
