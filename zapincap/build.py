import itertools
import json
import multiprocessing
import os
import signal
import statistics
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from threadpoolctl import threadpool_limits

from zapincap import grid, training
from zapincap.fit import slopes, surrogate, table
from zapincap.jobs import STOP_SIGNALS, end_groups, groups, set_parent_death_signal
from zapincap.logic import evaluate
from zapincap.progress import Progress
from zapincap.sim import cells as cellmod
from zapincap.sim import deck as deckmod
from zapincap.sim import devices as devmod
from zapincap.sim import direct, equivalent, measure, models, ngspice
from zapincap.spec import BUILD, BuildError, shown
from zapincap.views import kit

REFERENCE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    edge: str
    state: tuple
    corner: str

    @property
    def side(self):
        return dict(self.state)

    @property
    def label(self):
        side = "".join(f"{name}{level}" for name, level in self.state) or "none"
        return f"{self.cell}.{self.pin}.{self.edge}.{side}"


def sensitizing_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = evaluate(cell.function, dict(state, **{pin: 0}))
        high = evaluate(cell.function, dict(state, **{pin: 1}))
        if low != high:
            states.append(tuple(sorted(state.items())))
    if not states:
        raise BuildError(f"{cell.name} pin {pin} never switches {cell.output}")
    return states


def arcs_of(spec, cell_names, corner_names):
    arcs = []
    for corner in corner_names:
        for name in cell_names:
            cell = spec.cell(name)
            for pin in cell.inputs:
                for state in sensitizing_states(cell, pin):
                    for edge in ("rise", "fall"):
                        arcs.append(Arc(name, pin, edge, state, corner))
    return arcs




# indices

def indices(spec, corner, cell_names):
    path = spec.path(spec.kit["liberty"].format(corner=spec.corner(corner).kit_corner))
    header = kit.read_header(path)
    wanted = sorted({spec.cell(name).index_cell for name in cell_names})
    found = kit.read_indices(path, wanted)
    return header, {name: found[spec.cell(name).index_cell]["index_2"] for name in cell_names}


# arcs

class ArcRunner:
    def __init__(self, spec, arc, load_index, slew_index, device_table, thresholds, driver_table, learning=True,
                 folder=None):
        self.spec = spec
        self.driver_table = driver_table
        self.learning = learning
        self.thresholds = dict(thresholds)
        self.arc = arc
        self.cell = spec.cell(arc.cell)
        self.corner = spec.corner(arc.corner)
        self.loads = list(load_index)
        self.slews = list(slew_index)
        self.device_table = device_table
        self.folder = Path(folder) if folder is not None else BUILD / "arcs" / arc.corner / arc.label
        self.netlist = cellmod.netlist_for(spec, self.cell, BUILD / "netlists")
        self.models = models.fet_part_path(self.corner.process)
        self.size_n, self.size_p = devmod.cell_sizes(spec, self.cell)
        self.shift_n = devmod.shift_converter(self.cell.nfet, self.size_n, device_table, self.corner_key())
        self.shift_p = devmod.shift_converter(self.cell.pfet, self.size_p, device_table, self.corner_key())
        self.nominal_n, self.nominal_p = self.shift_n(0.0), self.shift_p(0.0)
        self.sessions = []

    def point(self, slew, load, dvn=0.0, dvp=0.0, hold=True, settle=None):
        nparam = self.shift_n(dvn) if dvn else self.nominal_n
        pparam = self.shift_p(dvp) if dvp else self.nominal_p
        return deckmod.Point(slew, load, nparam, pparam, dvn, dvp, hold, settle)

    def timed_point(self, timing):
        """Points off the index, which settle in a time set by the arc's nominal timing there."""
        def point(slew, load, dvn=0.0, dvp=0.0, hold=True):
            delay, transition = timing(slew, load)
            settle = deckmod.settle_from_timing(load, float(delay), float(transition))
            return self.point(slew, load, dvn, dvp, hold, settle)
        return point

    def corner_key(self):
        return devmod.Corner(self.corner.name, self.corner.process, self.corner.vdd, self.corner.temp)

    def plan(self, points):
        return deckmod.SessionPlan(self.cell, self.arc.pin, self.arc.edge, self.arc.side, self.corner,
                                   self.netlist, self.models, points, self.thresholds)

    def direct(self, points):
        folder = self.folder / "direct"
        records = direct.run_direct(self.plan(points), folder, allowed=devmod.KIT_WARNINGS)
        self.count_session(json.loads((folder / "session.done").read_text()))
        return records

    def equivalent(self, bound_ff):
        """Delay-equivalent loads in fF at the slowest index slew into every index load, and a direct search at
        the two that set the range.

        The kit driver takes the slowest index slew and drives the pin, with the cell's output on each index
        load, and the load follows from the driver's own table. bound_ff bounds the pin's load on the driver,
        which sets how long each run lasts. The two range ends are found again by regula falsi on a linear
        capacitor driven by the same driver in the same session.
        """
        driver = self.spec.build["equivalent_driver"]
        netlist = cellmod.kit_netlist(self.spec, driver, BUILD / "netlists")
        slew = self.slews[-1]
        slews = [slew] * len(self.loads)
        loads = list(self.loads)
        with equivalent.PinSession(self.plan([]), driver, netlist, self.folder / "equivalent",
                                   devmod.KIT_WARNINGS) as session:
            delays = session.delays(slews, loads, True, [bound_ff / 1000] * len(slews))
            values = [1000 * equivalent.equivalent_load(self.driver_table, self.arc.edge, slew, delay)
                      for delay in delays]
            ends = grid.range_ends(values)
            found = session.search([(slew, delays[index], values[index] / 1000) for index in ends])
            closed = session.close()
        self.count_session({"cpu_seconds": closed.cpu_seconds, "wall_seconds": closed.wall_seconds})
        return {
            "driver": driver,
            "row": {"slew": slew, "loads": loads, "values": values, "delays": delays},
            "range": [values[index] for index in ends],
            "range_points": [[slew, loads[index]] for index in ends],
            "range_direct": [{"slew": slew, "load": loads[index], "delay": delays[index],
                              "c_equivalent": 1000 * entry["c_equivalent_pf"], "runs": entry["runs"]}
                             for index, entry in zip(ends, found)],
        }

    def count_session(self, times):
        # a reused session keeps the times of the run that made it
        self.sessions.append({key: times[key] for key in ("cpu_seconds", "wall_seconds")})
        if _reports is not None:
            _reports.put(self.arc.label)

    def run(self):
        python_start = time.process_time()
        session = measure.ArcSession(self.plan([]), self.folder / "session", allowed=devmod.KIT_WARNINGS)
        with session:
            result = self.stages(session)
            closed = session.close()
        self.count_session(closed)
        result["slope_cpu_seconds"] = closed["batch_cpu_seconds"][result.pop("slope_batch")]
        result.update({
            "sessions": len(self.sessions),
            "model_loads": len(self.sessions),
            "batches": closed["batches"],
            "cpu_seconds": round(sum(entry["cpu_seconds"] for entry in self.sessions), 2),
            "wall_seconds": round(sum(entry["wall_seconds"] for entry in self.sessions), 2),
            "python_cpu_seconds": round(time.process_time() - python_start, 2),
        })
        self.folder.mkdir(parents=True, exist_ok=True)
        write_whole(self.folder / "arc.json", json.dumps(result, indent=1))
        return result

    def stages(self, session):
        bounds = self.spec.bounds
        sampling = bounds["sampling"]
        limits = {"heldout_pct": bounds["capacitance"]["heldout_pct"],
                  "heldout_ff": bounds["capacitance"]["heldout_ff"]}
        seeds = self.spec.seeds
        timing_grid = grid.timing_grid(session.run, self.point, self.slews, self.loads, self.spec.build)
        delay_table = grid.grid_table(timing_grid["records"], timing_grid["slews"], timing_grid["loads"], "delay")
        transition_table = grid.grid_table(timing_grid["records"], timing_grid["slews"], timing_grid["loads"],
                                           "transition")
        output_edge = "rise" if deckmod.output_rises(self.cell, self.arc.pin, self.arc.edge, self.arc.side) else "fall"
        spans = (deckmod.slew_window(self.thresholds, self.arc.edge)[0],
                 deckmod.slew_window(self.thresholds, output_edge)[0])
        timing = surrogate.table_timing(delay_table, transition_table, spans)
        holding = surrogate.holding_device(output_edge)

        # one threshold at a time at the slope points, beside their nominal grid points
        timed = self.timed_point(timing)
        slope_batch = len(session.live.scripts)
        slope_runs = session.run([timed(**inputs) for inputs in slopes.slope_plan(self.slews, self.loads)])
        measured_slopes = slopes.measured_slopes(slope_runs, timing_grid["records"],
                                                 slopes.slope_points(self.slews, self.loads))

        # the form proved on the whole grid with each point's measured timing picks the terms
        terms, proofs = surrogate.choose_terms(surrogate.FormProofs(timing_grid["records"], limits, spans),
                                               limits["heldout_pct"])

        box = surrogate.Box.from_index(self.slews, self.loads)
        train, refinements, memory = training.train(session.run, timed, box, timing, terms, holding, sampling,
                                                    seeds, limits)
        physics = frozen_fit(train, timing, terms, holding, memory)
        peer = surrogate.PeerFit.fit(train, seed=seeds["peer"], start=memory.get("peer"))
        loo = surrogate.leave_one_out(train, timing, limits, terms=terms, warm=physics.parameters, holding=holding)

        # the measured free slopes less the frozen form's, carried over the box, at shifted thresholds
        def corrected(fit):
            return slopes.CorrectedFit(fit, slopes.Correction.build(fit, measured_slopes, timing_grid["records"],
                                                                    timing_grid["slews"], timing_grid["loads"]))
        model = corrected(physics)

        # the frozen fit fills the index grid at nominal thresholds, and that grid is written
        index_points = [(s, l) for s in self.slews for l in self.loads]
        filled = [float(value) for value in physics.predict(*(list(axis) for axis in zip(*index_points)), 0.0, 0.0)]

        # the range ends are delay-equivalent loads at the slowest index slew, which is what a timing tool
        # applies on its max and min paths
        # a pin's delay-equivalent load stays within twice its largest C_edge on the arcs built so far
        loads = self.equivalent(2 * max(filled))
        figures = {
            "capacitance": statistics.fmean(filled),
            "range": loads["range"],
            "range_points": loads["range_points"],
            "filled": {"index_1": list(self.slews), "index_2": list(self.loads),
                       "values": [filled[row * len(self.loads):(row + 1) * len(self.loads)]
                                  for row in range(len(self.slews))]},
        }

        # direct runs at the held-out design and at both thresholds' box ends at the gate points
        heldout_design = surrogate.design(sampling["heldout_points"], seeds["heldout"], box)
        corner_design = slopes.threshold_corners(slopes.gate_points(self.slews, self.loads))
        direct_points = [self.point(**p) for p in heldout_design + corner_design]
        records = self.direct(direct_points)
        heldout, corners = records[:len(heldout_design)], records[len(heldout_design):]

        curve, learning = None, []
        if self.learning:
            learning, curve = training.learning(session.run, timed, box, timing, heldout, terms, holding,
                                                sampling, seeds, limits, corrected)

        unseen = {}
        for name, fitted in (("physics", model), ("peer", peer)):
            unseen[name] = {"heldout": unseen_points(fitted, heldout, "direct", limits),
                            "threshold": unseen_points(fitted, corners, "threshold", limits),
                            "grid": unseen_points(fitted, timing_grid["records"], "grid", limits)}
        unseen_rows = [row for part in unseen["physics"].values() for row in part["points"]]
        worst = max(unseen_rows, key=lambda row: row["usage"])

        lookup = {grid.key(r["slew"], r["load"]): r for r in timing_grid["records"]}
        index_records = [lookup[grid.key(s, l)] for s, l in index_points]
        return {
            "arc": {"cell": self.arc.cell, "pin": self.arc.pin, "edge": self.arc.edge,
                    "state": dict(self.arc.state), "corner": self.arc.corner},
            "output_edge": output_edge,
            "grid": {"slews": timing_grid["slews"], "loads": timing_grid["loads"], "added": timing_grid["added"],
                     "misses": timing_grid["misses"], "points": len(timing_grid["records"])},
            "delay": delay_table,
            "transition": transition_table,
            "train_points": len(train),
            "refinements": refinements,
            "leave_one_out_worst_pct": max(abs(e.percent) for e in loo),
            "unseen": {name: {part: {key: value for key, value in entry.items() if key != "points"}
                              for part, entry in parts.items()} for name, parts in unseen.items()},
            "unseen_worst": worst,
            "unseen_points": unseen_rows,
            "form_on_grid": next(proof for proof in proofs if tuple(proof["terms"]) == terms),
            "form_proofs": proofs,
            "terms": list(terms),
            "figures": figures,
            "measured_index_mean": statistics.fmean(r["c_edge"] for r in index_records),
            "range_direct": loads["range_direct"],
            "equivalent": {key: loads[key] for key in ("driver", "row")},
            "c_ramp": statistics.fmean(r["c_ramp"] for r in index_records),
            "c_full": statistics.fmean(r["c_full"] for r in index_records),
            "miller": [{"slew": r["slew"], "load": r["load"], "c_edge": r["c_edge"],
                        "c_edge_hold": r["c_edge_hold"], "share": measure.miller_share(r),
                        "v_out_max": r["v_out_max"], "v_out_min": r["v_out_min"]}
                       for r in index_records],
            "learning_curve": curve,
            "physics": physics.to_dict(),
            "slopes": model.correction.rows,
            "slope_batch": slope_batch,
            "netlist_digest": deckmod.digest(self.netlist),
            "simulated_points": (len(timing_grid["records"]) + len(slope_runs) + len(train) + len(direct_points)
                                 + len(learning)),
        }


def frozen_fit(train, timing, terms, holding, memory):
    """The fit to every training point, from where the last refinement step's fit ended, or from the full
    set of starts where no step ran or that start does not converge."""
    if "physics" in memory:
        try:
            return surrogate.PhysicsFit.fit(train, timing, memory["physics"], terms, holding=holding)
        except surrogate.UnderdeterminedFit:
            raise
        except surrogate.FitError:
            pass
    return surrogate.PhysicsFit.fit(train, timing, terms=terms, holding=holding)


UNSEEN_SOURCES = ("direct", "threshold", "grid")


def stored_result_current(spec, result):
    """A stored arc result may stand in a library only while its cell's netlist is unchanged and it holds
    every set of unseen points."""
    cell = spec.cell(result["arc"]["cell"])
    netlist = cellmod.netlist_for(spec, cell, BUILD / "netlists")
    arc = result["arc"]
    digest = deckmod.digest(netlist)
    if result.get("netlist_digest") != digest:
        raise BuildError(f"the stored result of {arc['cell']} {arc['pin']} {arc['edge']} at {arc['corner']} "
                         f"predates the cell's netlist {shown(netlist)} (netlist_digest {result.get('netlist_digest')} "
                         f"against {digest}); build {cell.name} again")
    sources = {point.get("source") for point in result.get("unseen_points") or []}
    if not set(UNSEEN_SOURCES) <= sources:
        raise BuildError(f"the stored result of {arc['cell']} {arc['pin']} {arc['edge']} at {arc['corner']} "
                         f"has no {' or '.join(sorted(set(UNSEEN_SOURCES) - sources))} unseen points; "
                         f"build {cell.name} again")
    return True


def unseen_points(model, records, source, limits):
    """Errors of a frozen fit at points it never saw, each with the share of its allowance used."""
    rows = []
    if not records:
        raise BuildError(f"no {source} points to hold the fit to")
    predictions = model.predict(*(np.array([record[key] for record in records], dtype=float)
                                  for key in ("slew", "load", "dvn", "dvp")))
    for record, predicted in zip(records, predictions):
        predicted = float(predicted)
        error = surrogate.point_error(predicted, record["c_edge"], limits["heldout_pct"], limits["heldout_ff"])
        allowed = surrogate.allowance(record["c_edge"], limits["heldout_pct"], limits["heldout_ff"])
        rows.append({"source": source, "slew": record["slew"], "load": record["load"], "dvn": record["dvn"],
                     "dvp": record["dvp"], "predicted": predicted, "measured": record["c_edge"],
                     "error_pct": error.percent, "passed": error.passed,
                     "usage": abs(predicted - record["c_edge"]) / allowed})
    magnitudes = [abs(row["error_pct"]) for row in rows]
    return {"worst_pct": max(magnitudes), "median_pct": statistics.median(magnitudes),
            "passed": all(row["passed"] for row in rows), "count": len(rows), "points": rows}


ARC_ERRORS = (BuildError, grid.GridError, equivalent.EquivalentError, surrogate.FitError, measure.MeasureError, deckmod.DeckError, ngspice.SessionError,
              table.TableError, devmod.DeviceError, cellmod.NetlistError, models.ModelError)


def write_whole(path, text):
    # a build stopped inside the write leaves the old file or none, never a part
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


# workers

def one_blas_thread():
    # a worker runs beside others on every core, and BLAS threads cost more than they give on these small
    # arrays
    threadpool_limits(limits=1, user_api="blas")


ARC_SESSIONS = ("session", "equivalent", "direct")
POLL_SECONDS = 0.2
WORKER_END_SECONDS = 3.0

# the queue on which a worker names the arc of each session it finishes
_reports = None


def start_worker(reports, parent):
    """Initializer of a pool worker, which starts with the stop signals blocked."""
    global _reports
    _reports = reports
    # the parent's list of tool processes came with the fork, and none of them is this worker's
    groups.clear()

    one_blas_thread()

    # the parent alone answers a stop signal from the terminal, and ends its workers with SIGTERM, which the
    # kernel also sends if the parent dies first
    # a handler that does nothing stands for SIG_IGN, which ngspice would inherit through exec
    for number in (signal.SIGINT, signal.SIGHUP):
        signal.signal(number, lambda *_: None)
    signal.signal(signal.SIGTERM, end_worker)
    set_parent_death_signal(signal.SIGTERM)
    if os.getppid() != parent:
        end_worker()
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)


def end_worker(number=signal.SIGTERM, frame=None):
    end_groups()
    os._exit(128 + number)


def stop_pool(pool):
    """Cancel the queued arcs, and end the workers and the ngspice process groups that they started."""
    signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    pool.shutdown(wait=False, cancel_futures=True)
    workers = multiprocessing.active_children()
    for worker in workers:
        worker.terminate()
    deadline = time.monotonic() + WORKER_END_SECONDS
    for worker in workers:
        worker.join(max(deadline - time.monotonic(), 0.0))
        if worker.is_alive():
            # its ngspice ends by its parent-death signal
            worker.kill()
            worker.join()
    pool.shutdown(wait=True)


def _run_arc(job):
    """The arc's result, or a failure that names the arc, so that one arc cannot stop the others."""
    spec, arc, loads, slews, device_table, thresholds, driver_table, learning = job
    try:
        return ArcRunner(spec, arc, loads, slews, device_table, thresholds, driver_table, learning).run()
    except ARC_ERRORS as error:
        side = ", ".join(f"{name}={level}" for name, level in arc.state) or "no side inputs"
        return {"failed": True, "label": arc.label, "cell": arc.cell, "corner": arc.corner,
                "error": f"{arc.cell} pin {arc.pin} {arc.edge} ({side}) at {arc.corner}: "
                         f"{type(error).__name__}: {error}"}


def device_table(spec, corner):
    """The corner's device table, measured once and then read back after the checks that it still fits."""
    path = devmod.table_path(corner, BUILD)
    wanted = devmod.library_devices(spec)
    if path.is_file():
        try:
            return devmod.check_table(json.loads(path.read_text()), corner, wanted, source=str(path))
        except (devmod.DeviceError, json.JSONDecodeError) as error:
            print(f"measuring the devices again: {error}")
    table_data = devmod.measure_devices(corner, devices=wanted, folder=BUILD / "devices" / corner,
                                        command=f"zapincap devices --corner {corner}")
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, json.dumps(table_data, indent=1))
    return table_data


def driver_table(spec, corner, header):
    """The delay of the kit driver of the delay-equivalent loads into each table load at each index slew."""
    return equivalent.driver_table(spec, spec.corner(corner), header["slew_index"], header["thresholds"],
                                   spec.build["equivalent_driver"], BUILD / "devices" / corner / "driver")


def progress_line(corner, arc, result):
    worst = result["unseen_worst"]
    verdict = "pass" if all(point["passed"] for point in result["unseen_points"]) else "MISS"
    return (f"{corner} {arc.label}: {result['simulated_points']} points in {result['sessions']} sessions, "
            f"{result['cpu_seconds']:.1f} s ngspice and {result['python_cpu_seconds']:.1f} s Python, unseen worst "
            f"{worst['error_pct']:+.2f} % ({worst['source']}) {verdict}")


def session_folders(arcs, corner_names):
    """The folder of every session of a build, two a corner and three an arc."""
    folders = []
    for corner in corner_names:
        folders += [BUILD / "devices" / corner, BUILD / "devices" / corner / "driver"]
    for arc in arcs:
        folders += [BUILD / "arcs" / arc.corner / arc.label / name for name in ARC_SESSIONS]
    return folders


def kept_sessions(spec, cell_names, corner_names):
    """Sessions of the build finished on disk, and all of its sessions."""
    folders = session_folders(arcs_of(spec, cell_names, corner_names), corner_names)
    return sum((folder / "session.done").is_file() for folder in folders), len(folders)


def characterise(spec, cell_names, corner_names, jobs=None, progress=None, learning=True):
    """Results of the arcs that finished and the failures of those that did not."""
    jobs = jobs or os.cpu_count() or 1
    every_arc = arcs_of(spec, cell_names, corner_names)
    progress = progress or Progress(len(session_folders(every_arc, corner_names)), len(every_arc))
    results = []
    failures = []
    try:
        for corner in corner_names:
            header, load_indices = indices(spec, corner, cell_names)
            devices = device_table(spec, corner)
            progress.session()
            models.write_fet_part(spec, spec.corner(corner).process)
            drivers = driver_table(spec, corner, header)
            progress.session()
            arcs = arcs_of(spec, cell_names, [corner])
            work = [(spec, arc, load_indices[arc.cell], header["slew_index"], devices, header["thresholds"],
                     drivers, learning) for arc in arcs]
            finished = run_pool(work, jobs, progress)
            for arc in arcs:
                result = finished[arc.label]
                (failures if result.get("failed") else results).append(result)
    finally:
        progress.close()
    return results, failures


def run_pool(work, jobs, progress):
    """Results of the arcs of work by label, each reported as it ends."""
    reports = multiprocessing.get_context("fork").SimpleQueue()
    reported = {}
    finished = {}

    def take_reports():
        while not reports.empty():
            label = reports.get()
            reported[label] = reported.get(label, 0) + 1
            progress.session()

    # workers are forked with the stop signals blocked, so that none is taken before their handlers are set
    pool = None
    signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        pool = ProcessPoolExecutor(max_workers=min(jobs, len(work)), mp_context=multiprocessing.get_context("fork"),
                                   initializer=start_worker, initargs=(reports, os.getpid()))
        futures = {pool.submit(_run_arc, job): job[1] for job in work}
        signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)
        pending = set(futures)
        while pending:
            done, pending = wait(pending, timeout=POLL_SECONDS, return_when=FIRST_COMPLETED)
            take_reports()
            for future in done:
                arc = futures[future]
                result = future.result()
                # a failed arc's unstarted sessions count as done
                progress.session(max(len(ARC_SESSIONS) - reported.get(arc.label, 0), 0))
                if result.get("failed"):
                    progress.arc(f"{arc.corner} {arc.label}: FAILED {result['error']}")
                else:
                    progress.arc(progress_line(arc.corner, arc, result))
                finished[arc.label] = result
    except BaseException:
        if pool is not None:
            stop_pool(pool)
        raise
    finally:
        signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)
    pool.shutdown()
    return finished
