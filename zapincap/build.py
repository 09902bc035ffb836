import itertools
import json
import os
import re
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import deck as deckmod
from . import devices as devmod
from . import direct, kit, measure, models, ngspice, surrogate, table
from .logic import evaluate

BUILD = Path("build")
REFERENCE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class BuildError(RuntimeError):
    pass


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


LIBRARY_PREFIXES = {"own_cells": "own", "kit_cells": "kit"}
_measured = re.compile(r"[0-9](?:\.[0-9]+)?\s*(?:%|percent\b|fF\b)")


def left_out(spec):
    """(cell, corner) pairs that signoff/pending leaves out of the written libraries.

    own_cells:liberty:CELL/CORNER/present leaves out an own cell, kit_cells:liberty:CELL/CORNER/present
    a kit cell, and own_cells:liberty:CORNER/present or kit_cells:liberty:CORNER/present every cell of
    that library at the corner. Each such row must give the measured miss in its reason.
    """
    cells = set()
    for key, reason in spec.pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "liberty":
            continue
        if parts[0] not in LIBRARY_PREFIXES:
            raise BuildError(f"signoff/pending row {key}: a liberty row names own_cells or kit_cells")
        which = LIBRARY_PREFIXES[parts[0]]
        if len(parts) != 3 or not parts[2].endswith("/present"):
            raise BuildError(f"signoff/pending row {key} is not NAME:liberty:CELL/CORNER/present")
        item = parts[2].split("/")[:-1]
        if len(item) not in (1, 2) or not all(item):
            raise BuildError(f"signoff/pending row {key} names no cell and corner")
        corner = item[-1]
        if corner not in spec.corners:
            raise BuildError(f"signoff/pending row {key} names corner {corner}, which library.toml lacks")
        if len(item) == 2:
            name = item[0]
            if name not in spec.cells:
                raise BuildError(f"signoff/pending row {key} names cell {name}, which library.toml lacks")
            if spec.cell(name).library != which:
                raise BuildError(f"signoff/pending row {key} names {name}, which is not a {which} cell")
            chosen = [name]
        else:
            chosen = [name for name, cell in spec.cells.items() if cell.library == which]
        if not _measured.search(reason):
            raise BuildError(f"signoff/pending row {key} gives no measured figure for its miss")
        cells.update((name, corner) for name in chosen)
    return cells


# indices and grids

def indices(spec, corner, cell_names):
    path = spec.path(spec.kit["liberty"].format(corner=spec.corner(corner).kit_corner))
    header = kit.read_header(path)
    wanted = sorted({spec.cell(name).index_cell for name in cell_names})
    found = kit.read_indices(path, wanted)
    return header, {name: found[spec.cell(name).index_cell]["index_2"] for name in cell_names}


def midpoints(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def grid_table(records, slews, loads, key):
    lookup = {(round(r["slew"], 12), round(r["load"], 15)): r[key] for r in records}
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            value = lookup.get((round(slew, 12), round(load, 15)))
            if value is None:
                raise BuildError(f"grid has no {key} at slew {slew} ns, load {load} pF")
            row.append(value)
        rows.append(row)
    return {"index_1": list(slews), "index_2": list(loads), "values": rows}


def centre_misses(records, slews, loads, keys, pct, floor):
    """Cell centres whose linear interpolation misses the simulated value of any key."""
    lookup = {(round(r["slew"], 12), round(r["load"], 15)): r for r in records}
    tables = {key: grid_table(records, slews, loads, key) for key in keys}
    misses = []
    for row, (slew_low, slew_high) in enumerate(zip(slews, slews[1:])):
        for column, (load_low, load_high) in enumerate(zip(loads, loads[1:])):
            slew = (slew_low + slew_high) / 2
            load = (load_low + load_high) / 2
            record = lookup.get((round(slew, 12), round(load, 15)))
            if record is None:
                raise BuildError(f"centre at slew {slew} ns, load {load} pF was not simulated")
            for key in keys:
                grid = tables[key]
                estimate = table.interpolate(grid["index_1"], grid["index_2"], grid["values"], slew, load)
                error = abs(estimate - record[key])
                allowed = max(pct / 100 * abs(record[key]), floor)
                if error > allowed:
                    misses.append({"row": row, "column": column, "key": key, "slew": slew, "load": load,
                                   "simulated": record[key], "interpolated": estimate,
                                   "usage": error / allowed})
    return sorted(misses, key=lambda miss: -miss["usage"])


def range_ends(values):
    """Positions of the least and greatest value, the first one on a tie."""
    if not values:
        raise BuildError("no values to take a range from")
    low = min(range(len(values)), key=lambda i: (values[i], i))
    high = max(range(len(values)), key=lambda i: (values[i], -i))
    return low, high


# sessions

class ArcRunner:
    def __init__(self, spec, arc, load_index, slew_index, device_table, thresholds, learning=True):
        self.spec = spec
        self.learning = learning
        self.thresholds = dict(thresholds)
        self.arc = arc
        self.cell = spec.cell(arc.cell)
        self.corner = spec.corner(arc.corner)
        self.loads = list(load_index)
        self.slews = list(slew_index)
        self.device_table = device_table
        self.folder = BUILD / "arcs" / arc.corner / arc.label
        self.netlist = cellmod.netlist_for(spec, self.cell, BUILD / "netlists")
        self.models = models.fet_part_path(self.corner.process)
        self.size_n, self.size_p = devmod.cell_sizes(spec, self.cell)
        self.nominal_n = devmod.parameter_for_shift(self.cell.nfet, self.size_n, 0.0, device_table, self.corner_key())
        self.nominal_p = devmod.parameter_for_shift(self.cell.pfet, self.size_p, 0.0, device_table, self.corner_key())
        self.sessions = 0
        self.cpu_seconds = 0.0
        self.wall_seconds = 0.0

    def point(self, slew, load, dvn=0.0, dvp=0.0, hold=True):
        nparam = (devmod.parameter_for_shift(self.cell.nfet, self.size_n, dvn, self.device_table, self.corner_key())
                  if dvn else self.nominal_n)
        pparam = (devmod.parameter_for_shift(self.cell.pfet, self.size_p, dvp, self.device_table, self.corner_key())
                  if dvp else self.nominal_p)
        return deckmod.Point(slew, load, nparam, pparam, dvn, dvp, hold)

    def corner_key(self):
        return devmod.Corner(self.corner.name, self.corner.process, self.corner.vdd, self.corner.temp)

    def plan(self, points):
        return deckmod.SessionPlan(self.cell, self.arc.pin, self.arc.edge, self.arc.side, self.corner,
                                   self.netlist, self.models, points, self.thresholds)

    def session(self, name, points):
        result = measure.run_plan(self.plan(points), self.folder / name, allowed=devmod.KIT_WARNINGS)
        self.count_session(name)
        return result

    def direct(self, name, points):
        records = direct.run_direct(self.plan(points), self.folder / name, allowed=devmod.KIT_WARNINGS)
        self.count_session(name)
        return records

    def count_session(self, name):
        # a reused session keeps the times of the run that made it
        times = json.loads((self.folder / name / "session.done").read_text())
        self.sessions += 1
        self.cpu_seconds += times["cpu_seconds"]
        self.wall_seconds += times["wall_seconds"]

    # timing grid with centres, and midpoints where a centre misses
    def grid(self):
        bounds = self.spec.build
        slews, loads = list(self.slews), list(self.loads)
        # the hold pass runs at the index points only, which the Miller report reads
        plan = [self.point(s, l) for s in slews for l in loads]
        plan += [self.point(s, l, hold=False) for s in midpoints(slews) for l in midpoints(loads)]
        records = self.session("grid", plan)["points"]
        added = {"rows": [], "columns": []}
        round_number = 0
        while True:
            misses = centre_misses(records, slews, loads, ("delay", "transition"),
                                   bounds["delay_pct"], bounds["delay_ps"] / 1000)
            if not misses:
                break
            worst = misses[0]
            add_row = len(added["rows"]) < bounds["max_added_rows"]
            add_column = len(added["columns"]) < bounds["max_added_columns"]
            if not (add_row or add_column):
                break
            if add_row:
                slews = sorted(slews + [worst["slew"]])
                added["rows"].append(worst["slew"])
            if add_column:
                loads = sorted(loads + [worst["load"]])
                added["columns"].append(worst["load"])
            have = {(round(r["slew"], 12), round(r["load"], 15)) for r in records}
            needed = [(s, l) for s in slews for l in loads]
            needed += [(s, l) for s in midpoints(slews) for l in midpoints(loads)]
            needed = [(s, l) for s, l in needed if (round(s, 12), round(l, 15)) not in have]
            round_number += 1
            if needed:
                records += self.session(f"grid_{round_number}",
                                        [self.point(s, l, hold=False) for s, l in needed])["points"]
        misses = centre_misses(records, slews, loads, ("delay", "transition"),
                               bounds["delay_pct"], bounds["delay_ps"] / 1000)
        return {"slews": slews, "loads": loads, "records": records, "added": added, "misses": misses}

    def run(self):
        bounds = self.spec.bounds
        sampling = bounds["sampling"]
        limits = {"heldout_pct": bounds["capacitance"]["heldout_pct"],
                  "heldout_ff": bounds["capacitance"]["heldout_ff"]}
        seeds = self.spec.seeds
        grid = self.grid()
        delay_table = grid_table(grid["records"], grid["slews"], grid["loads"], "delay")
        transition_table = grid_table(grid["records"], grid["slews"], grid["loads"], "transition")
        output_edge = "rise" if deckmod.output_rises(self.cell, self.arc.pin, self.arc.edge, self.arc.side) else "fall"
        spans = (deckmod.slew_window(self.thresholds, self.arc.edge)[0],
                 deckmod.slew_window(self.thresholds, output_edge)[0])
        timing = surrogate.table_timing(delay_table, transition_table, spans)

        holding = surrogate.holding_device(output_edge)

        # the form proved on the whole grid with each point's measured timing picks the terms
        terms, proofs = surrogate.choose_terms(lambda terms: form_proof(grid["records"], terms, limits, spans),
                                               limits["heldout_pct"])

        box = surrogate.Box.from_index(self.slews, self.loads)
        design = surrogate.training_design(sampling["train_points"], seeds["train"], box, timing)
        train = self.session("train", [self.point(**p) for p in design])["points"]
        candidates = surrogate.design(surrogate.CANDIDATE_COUNT, seeds["candidates"], box)
        refinement = 0
        while True:
            candidate = surrogate.refine_step(train, timing, candidates, limits,
                                              max_points=sampling["max_train_points"], terms=terms,
                                              peer_seed=seeds["peer"], holding=holding)
            if candidate is None:
                break
            refinement += 1
            train += self.session(f"refine_{refinement}", [self.point(**candidate)])["points"]
        physics = surrogate.PhysicsFit.fit(train, timing, terms=terms, holding=holding)
        peer = surrogate.PeerFit.fit(train, seed=seeds["peer"])
        loo = surrogate.leave_one_out(train, timing, limits, terms=terms, warm=physics.parameters, holding=holding)

        # the frozen fit fills the index grid at nominal thresholds, and that grid is written
        index_points = [(s, l) for s in self.slews for l in self.loads]
        filled = [float(physics.predict(s, l, 0.0, 0.0)) for s, l in index_points]
        low_index, high_index = range_ends(filled)
        figures = {
            "capacitance": statistics.fmean(filled),
            "range": [filled[low_index], filled[high_index]],
            "range_points": [list(index_points[low_index]), list(index_points[high_index])],
            "filled": {"index_1": list(self.slews), "index_2": list(self.loads),
                       "values": [filled[row * len(self.loads):(row + 1) * len(self.loads)]
                                  for row in range(len(self.slews))]},
        }

        # direct runs at the held-out design and at the two grid points that set the range ends
        heldout_design = surrogate.design(sampling["heldout_points"], seeds["heldout"], box)
        direct_points = [self.point(**p) for p in heldout_design]
        direct_points += [self.point(*index_points[low_index]), self.point(*index_points[high_index])]
        measured = self.direct("direct", direct_points)
        heldout = measured[:len(heldout_design)]
        range_direct = measured[len(heldout_design):]

        # learning curves refit a separate design and never change the frozen model
        curve, learning = None, []
        if self.learning:
            learning_design = surrogate.training_design(sampling["max_train_points"], seeds["learning"], box, timing)
            learning = self.session("learning", [self.point(**p) for p in learning_design])["points"]
            curve = surrogate.learning_curve(learning, heldout, timing, limits, terms=terms, holding=holding)

        unseen = {}
        for name, model in (("physics", physics), ("peer", peer)):
            unseen[name] = {"heldout": unseen_points(model, heldout, "direct", limits),
                            "grid": unseen_points(model, grid["records"], "grid", limits)}
        unseen_rows = unseen["physics"]["heldout"]["points"] + unseen["physics"]["grid"]["points"]
        worst = max(unseen_rows, key=lambda row: row["usage"])

        lookup = {(round(r["slew"], 12), round(r["load"], 15)): r for r in grid["records"]}
        index_records = [lookup[(round(s, 12), round(l, 15))] for s, l in index_points]
        result = {
            "arc": {"cell": self.arc.cell, "pin": self.arc.pin, "edge": self.arc.edge,
                    "state": dict(self.arc.state), "corner": self.arc.corner},
            "output_edge": output_edge,
            "grid": {"slews": grid["slews"], "loads": grid["loads"], "added": grid["added"],
                     "misses": grid["misses"], "points": len(grid["records"])},
            "delay": delay_table,
            "transition": transition_table,
            "train_points": len(train),
            "refinements": refinement,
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
            "range_direct": range_direct,
            "c_ramp": statistics.fmean(r["c_ramp"] for r in index_records),
            "c_full": statistics.fmean(r["c_full"] for r in index_records),
            "miller": [{"slew": r["slew"], "load": r["load"], "c_edge": r["c_edge"],
                        "c_edge_hold": r["c_edge_hold"], "share": measure.miller_share(r),
                        "v_out_max": r["v_out_max"], "v_out_min": r["v_out_min"]}
                       for r in index_records],
            "learning_curve": curve,
            "physics": physics.to_dict(),
            "netlist_digest": deckmod.digest(self.netlist),
            "simulated_points": len(grid["records"]) + len(train) + len(direct_points) + len(learning),
            "sessions": self.sessions,
            "model_loads": self.sessions,
            "cpu_seconds": round(self.cpu_seconds, 2),
            "wall_seconds": round(self.wall_seconds, 2),
        }
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "arc.json").write_text(json.dumps(result, indent=1))
        return result


def stored_result_current(spec, result):
    """A stored arc result may stand in a library only while its cell's netlist is unchanged."""
    cell = spec.cell(result["arc"]["cell"])
    netlist = cellmod.netlist_for(spec, cell, BUILD / "netlists")
    if result.get("netlist_digest") != deckmod.digest(netlist):
        arc = result["arc"]
        raise BuildError(f"the stored result of {arc['cell']} {arc['pin']} {arc['edge']} at {arc['corner']} "
                         f"predates the cell's netlist; build {cell.name} again")
    return True


def form_proof(records, terms, limits, spans):
    """The form fitted to every grid point with each point's measured timing, and its errors there."""
    fit = surrogate.PhysicsFit.fit(records, None, terms=terms, hold=False, spans=spans)
    errors = [surrogate.point_error(fit.predict_measured(r), r["c_edge"], limits["heldout_pct"], limits["heldout_ff"])
              for r in records]
    worst = max(range(len(records)), key=lambda i: abs(errors[i].percent))
    return dict(surrogate.summary(errors), terms=list(terms), parameters=fit.parameters,
                worst_point={"slew": records[worst]["slew"], "load": records[worst]["load"],
                             "error_pct": errors[worst].percent})


def unseen_points(model, records, source, limits):
    """Errors of a frozen fit at points it never saw, each with the share of its allowance used."""
    rows = []
    for record in records:
        predicted = float(model.predict(record["slew"], record["load"], record["dvn"], record["dvp"]))
        error = surrogate.point_error(predicted, record["c_edge"], limits["heldout_pct"], limits["heldout_ff"])
        allowed = surrogate.allowance(record["c_edge"], limits["heldout_pct"], limits["heldout_ff"])
        rows.append({"source": source, "slew": record["slew"], "load": record["load"], "dvn": record["dvn"],
                     "dvp": record["dvp"], "predicted": predicted, "measured": record["c_edge"],
                     "error_pct": error.percent, "passed": error.passed,
                     "usage": abs(predicted - record["c_edge"]) / allowed})
    if not rows:
        raise BuildError(f"no {source} points to hold the fit to")
    magnitudes = [abs(row["error_pct"]) for row in rows]
    return {"worst_pct": max(magnitudes), "median_pct": statistics.median(magnitudes),
            "passed": all(row["passed"] for row in rows), "count": len(rows), "points": rows}


ARC_ERRORS = (BuildError, surrogate.FitError, measure.MeasureError, deckmod.DeckError, ngspice.SessionError,
              table.TableError, devmod.DeviceError, cellmod.NetlistError, models.ModelError)


def _run_arc(job):
    """The arc's result, or a failure that names the arc, so that one arc cannot stop the others."""
    spec, arc, loads, slews, device_table, thresholds, learning = job
    try:
        return ArcRunner(spec, arc, loads, slews, device_table, thresholds, learning).run()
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
    path.write_text(json.dumps(table_data, indent=1))
    return table_data


def characterise(spec, cell_names, corner_names, jobs=None, progress=print, learning=True):
    """Results of the arcs that finished and the failures of those that did not."""
    jobs = jobs or os.cpu_count() or 1
    results = []
    failures = []
    for corner in corner_names:
        header, load_indices = indices(spec, corner, cell_names)
        devices = device_table(spec, corner)
        models.write_fet_part(spec, spec.corner(corner).process)
        arcs = arcs_of(spec, cell_names, [corner])
        work = [(spec, arc, load_indices[arc.cell], header["slew_index"], devices, header["thresholds"], learning)
                for arc in arcs]
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            for arc, result in zip(arcs, pool.map(_run_arc, work)):
                if result.get("failed"):
                    progress(f"{corner} {arc.label}: FAILED {result['error']}")
                    failures.append(result)
                    continue
                progress(f"{corner} {arc.label}: {result['simulated_points']} points in "
                         f"{result['sessions']} sessions, unseen worst "
                         f"{result['unseen_worst']['error_pct']:+.2f} % ({result['unseen_worst']['source']})")
                results.append(result)
    return results, failures
