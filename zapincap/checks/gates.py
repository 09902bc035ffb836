import json

import math
import statistics

from zapincap.checks.chain import EDGES, SIDES
from zapincap.spec import BUILD, BuildError, left_out
from zapincap.views import kit, liberty
from zapincap.views.liberty import library_path, pin_figures, when_of

REPORTS = BUILD / "reports"


def accuracy_rows(spec, results, corners, cells=None):
    rows = gate_rows(spec, results)
    bound = spec.bounds["capacitance"]["kit_median_pct"]
    if cells is None:
        cells = sorted({result["arc"]["cell"] for result in results})
    # the kit median belongs to a run whose cells include kit cells
    if not any(spec.cell(name).library == "kit" for name in cells):
        return rows
    for corner in corners:
        median = kit_median(spec, results, corner, cells)
        rows.append({"gate": "kit_median", "item": corner, "passed": median["median_pct"] <= bound,
                     "worst_pct": median["median_pct"], "cell": None, "corner": corner,
                     "value": f"median {median['median_pct']:.2f} % over {len(median['entries'])} values"})
        write_kit_report(median, bound)
    return rows


def write_kit_report(median, bound):
    REPORTS.mkdir(parents=True, exist_ok=True)
    lines = [f"kit pin capacitance at {median['corner']}, written against shipped",
             "",
             f"{'cell':32} {'pin':4} {'edge':5} {'written fF':>10} {'kit fF':>8} {'error %':>8}"]
    for entry in median["entries"]:
        lines.append(f"{entry['cell']:32} {entry['pin']:4} {entry['edge']:5} {entry['written_ff']:10.4f} "
                     f"{entry['kit_ff']:8.4f} {entry['error_pct']:+8.2f}")
    lines += ["", f"median of absolute errors {median['median_pct']:.2f} %, bound {bound} %", "",
              "histogram of signed errors", histogram([e["error_pct"] for e in median["entries"]])]
    (REPORTS / f"kit_median_{median['corner']}.txt").write_text("\n".join(lines) + "\n")
    (REPORTS / f"kit_median_{median['corner']}.json").write_text(json.dumps(median, indent=1))


MAPPING_KEY = "zapincap:mapping:{which}"


def unmapped_libraries(spec):
    """Libraries whose ABC mapping signoff/pending lists as not met."""
    found = set()
    for key, _ in spec.pending:
        for which in ("own", "kit"):
            if key == MAPPING_KEY.format(which=which):
                found.add(which)
    return found


def judge(spec, rows):
    """Misses by parts not on the pending list, and pending rows under which nothing misses.

    A left-out cell is judged by its unseen-point rows, since nothing of it is written to play back.
    A mapping row is excused by its library's pending row, which stands only while the mapping fails.
    """
    leave_out = left_out(spec)
    unmapped = unmapped_libraries(spec)

    def excused(row):
        if row["gate"] == "mapping":
            return row["item"].split("/")[-1] in unmapped
        return (row["cell"], row["corner"]) in leave_out

    unlisted = [row for row in rows if not row["passed"] and not excused(row)]
    model_rows = [row for row in rows if row["gate"] == "unseen" and row["cell"]]
    missing_cells = {(row["cell"], row["corner"]) for row in model_rows if not row["passed"]}
    judged_cells = {(row["cell"], row["corner"]) for row in model_rows}
    stale = sorted(pair for pair in leave_out if pair in judged_cells and pair not in missing_cells)
    mapping_rows = [row for row in rows if row["gate"] == "mapping"]
    for which in sorted(unmapped):
        mine = [row for row in mapping_rows if row["item"].split("/")[-1] == which]
        if mine and all(row["passed"] for row in mine):
            stale.append((MAPPING_KEY.format(which=which), "every corner"))
    return unlisted, stale


def made_by(row, cells, corners, kinds):
    """Whether a stored gate row belongs to a validation of cells at corners, kinds being their libraries."""
    if row.get("corner") not in corners:
        return False
    if row.get("cell"):
        return row["cell"] in cells
    return row["gate"] != "kit_median" or "kit" in kinds


def _missing(item, corner, what):
    # no pending row can excuse a missing row, so it names no cell for judge
    return {"gate": "complete", "item": item, "passed": False, "worst_pct": float("nan"), "cell": None,
            "corner": corner, "value": f"no {what} row"}


def missing_rows(spec, cells, corners, results, rows, stored):
    """A failing row for every row that a whole validation must hold and these rows lack.

    Every selected cell needs arc results at every corner, every built arc its unseen-point row,
    every pin and edge of a written cell its three playback rows, and every corner the rise and fall max
    and min rows of every chain that instances a selected cell, the kit median where kit cells are
    selected, and the Yosys link and mapping rows of each library that holds a selected cell.
    """
    missing = [] if stored else [_missing("build/reports/gates.json", None, "stored gate")]
    have = {(row["gate"], row["item"]) for row in rows}
    leave_out = left_out(spec)
    for corner in corners:
        built = [r for r in results if r["arc"]["corner"] == corner and r["arc"]["cell"] in cells]
        for name in cells:
            if not any(r["arc"]["cell"] == name for r in built):
                missing.append(_missing(f"{name}/{corner}", corner, "arc result"))
        for result in built:
            arc = result["arc"]
            if ("unseen", arc_item(arc)) not in have:
                missing.append(_missing(arc_item(arc), corner, "unseen-point"))
            if (arc["cell"], corner) in leave_out:
                continue
            for name in ("capacitance", "range_low", "range_high"):
                item = f"{arc['cell']}/{corner}/{arc['pin']}/{arc['edge']}/{name}"
                if ("playback", item) not in have:
                    missing.append(_missing(item, corner, "playback"))
        kinds = {spec.cell(name).library for name in cells}
        needed = [("kit_median", corner)] if "kit" in kinds else []
        if "own" in kinds:
            needed += [("chain", f"{corner}/{name}/{edge}/{side}")
                       for name in spec.chains_of(cells) for edge in EDGES for side in SIDES]
            if not spec.chains:
                missing.append(dict(_missing(f"{corner}/chains", corner, "chain"),
                                    value="library.toml lists no [[chain]] to time the own cells"))
        needed += [(gate, f"{corner}/{which}") for which in sorted(kinds) for gate in ("yosys_link", "mapping")]
        for gate, item in needed:
            # a chain that failed to run has one failed row in place of its four paths
            failed_chain = gate == "chain" and ("chain", item.rsplit("/", 2)[0]) in have
            if (gate, item) not in have and not failed_chain:
                missing.append(_missing(item, corner, gate))
    return missing


def format_rows(rows):
    lines = []
    for row in rows:
        verdict = "pass" if row["passed"] else "MISS"
        lines.append(f"{verdict:4} {row['gate']:10} {row['item']:48} {row['worst_pct']:7.2f} %  {row['value']}")
    return "\n".join(lines)


def write_rows(rows, name="gates"):
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / f"{name}.json").write_text(json.dumps(rows, indent=1))
    (REPORTS / f"{name}.txt").write_text(format_rows(rows) + "\n")


def read_rows(name="gates"):
    path = REPORTS / f"{name}.json"
    if not path.is_file():
        raise BuildError(f"{path} is missing; run zapincap build first")
    return json.loads(path.read_text())


def arc_item(arc):
    item = f"{arc['cell']}/{arc['corner']}/{arc['pin']}/{arc['edge']}"
    if arc["state"]:
        item += "/" + when_of(arc["state"])
    return item


def gate_rows(spec, results):
    """One unseen-point row per arc: the frozen fit's worst point among held-out and grid points."""
    rows = []
    for result in results:
        arc = result["arc"]
        points = result.get("unseen_points")
        if not points:
            raise BuildError(f"{arc_item(arc)} has no unseen points")
        worst = max(points, key=lambda point: point["usage"])
        sources = {}
        for point in points:
            sources[point["source"]] = sources.get(point["source"], 0) + 1
        counted = ", ".join(f"{count} {source}" for source, count in sources.items())
        rows.append({"gate": "unseen", "item": arc_item(arc), "passed": all(p["passed"] for p in points),
                     "worst_pct": abs(worst["error_pct"]), "cell": arc["cell"], "corner": arc["corner"],
                     "value": f"fit {worst['predicted']:.4f} fF against {worst['source']} {worst['measured']:.4f} fF "
                              f"at {worst['slew']:.4g} ns, {worst['load'] * 1000:.4g} fF, dVn {worst['dvn']:+.3f} V, "
                              f"dVp {worst['dvp']:+.3f} V, {worst['error_pct']:+.2f} %, "
                              f"{len(points)} points ({counted})"})
    return rows


def _playback_row(spec, item, cell, corner, written, reference, what):
    bounds = spec.bounds["capacitance"]
    error = 100 * (written - reference) / reference
    allowed = max(bounds["heldout_pct"] / 100 * abs(reference), bounds["heldout_ff"])
    return {"gate": "playback", "item": item, "passed": abs(written - reference) <= allowed,
            "worst_pct": abs(error), "cell": cell, "corner": corner,
            "value": f"written {written:.4f} fF against {what} {reference:.4f} fF"}


def playback_rows(spec, corner, results, leave_out):
    """Each written pin figure, read back from the .lib, against the measured grid and direct runs.

    The scalars meet the mean measured C_edge of their edge over the index grid in the side state
    that sets them, and the range ends meet the direct runs at the grid points that set them.
    """
    rows = []
    for which in ("own", "kit"):
        names = [name for name, cell in spec.cells.items()
                 if cell.library == which and any(r["arc"]["cell"] == name for r in results)]
        if not names:
            continue
        path, _ = library_path(spec, corner, which)
        try:
            written_library = liberty.read_library(path)
            present = written_library.cell_names()
        except liberty.LibertyError as error:
            rows += [{"gate": "playback", "item": f"{name}/{corner}", "passed": False, "worst_pct": float("nan"),
                      "cell": name, "corner": corner, "value": str(error)} for name in names]
            continue
        for name in names:
            cell = spec.cell(name)
            if (name, corner) in leave_out:
                if name in present:
                    rows.append({"gate": "playback", "item": f"{name}/{corner}", "passed": False,
                                 "worst_pct": float("nan"), "cell": None, "corner": corner,
                                 "value": f"signoff/pending leaves {name} out, yet {path} holds it"})
                continue
            if name not in present:
                rows.append({"gate": "playback", "item": f"{name}/{corner}", "passed": False,
                             "worst_pct": float("nan"), "cell": name, "corner": corner,
                             "value": f"{path} has no cell {name}"})
                continue
            mine = [r for r in results if r["arc"]["cell"] == name]
            for pin in cell.inputs:
                try:
                    written = written_library.pin_capacitance(name, pin)
                except liberty.LibertyError as error:
                    rows.append({"gate": "playback", "item": f"{name}/{corner}/{pin}", "passed": False,
                                 "worst_pct": float("nan"), "cell": name, "corner": corner, "value": str(error)})
                    continue
                for edge in ("rise", "fall"):
                    arcs = [r for r in mine if r["arc"]["pin"] == pin and r["arc"]["edge"] == edge]
                    if not arcs:
                        raise BuildError(f"{name} pin {pin} has no {edge} result at {corner}")
                    item = f"{name}/{corner}/{pin}/{edge}"
                    largest = max(arcs, key=lambda r: r["figures"]["capacitance"])
                    lowest = min(arcs, key=lambda r: r["figures"]["range"][0])
                    highest = max(arcs, key=lambda r: r["figures"]["range"][1])
                    low_point, high_point = lowest["range_direct"][0], highest["range_direct"][1]
                    rows.append(_playback_row(spec, f"{item}/capacitance", name, corner,
                                              written[f"{edge}_capacitance"], largest["measured_index_mean"],
                                              f"mean measured C_edge over the index grid of {arc_item(largest['arc'])}"))
                    rows.append(_playback_row(spec, f"{item}/range_low", name, corner,
                                              written[f"{edge}_capacitance_range"][0],
                                              low_point["c_equivalent"],
                                              f"delay-equivalent load searched at {low_point['slew']:.4g} ns, "
                                              f"{low_point['load'] * 1000:.4g} fF"))
                    rows.append(_playback_row(spec, f"{item}/range_high", name, corner,
                                              written[f"{edge}_capacitance_range"][1],
                                              high_point["c_equivalent"],
                                              f"delay-equivalent load searched at {high_point['slew']:.4g} ns, "
                                              f"{high_point['load'] * 1000:.4g} fF"))
    return rows


def kit_median(spec, results, corner, cells):
    """Median error of the rise and fall capacitance of the kit cells among cells against the shipped values.

    Every kit cell of the build counts, left out of the written library or not, so that no pending
    row can take a cell out of the median, and each must have its arc results.
    """
    path = spec.path(spec.kit["liberty"].format(corner=spec.corner(corner).kit_corner))
    pins = []
    for name in cells:
        cell = spec.cell(name)
        if cell.library != "kit":
            continue
        if not any(r["arc"]["cell"] == name and r["arc"]["corner"] == corner for r in results):
            raise BuildError(f"kit cell {name} of the build has no arc results at {corner} for the kit median")
        pins += [(name, pin) for pin in cell.inputs]
    if not pins:
        raise BuildError(f"no kit cell was built at {corner}, so the kit median cannot be taken")
    shipped = kit.read_pin_capacitances(path, pins)
    entries = []
    for cell_name, pin in pins:
        written = pin_figures(cell_name, pin, [r for r in results
                                               if r["arc"]["cell"] == cell_name and r["arc"]["corner"] == corner])
        for edge in ("rise", "fall"):
            ours = written[f"{edge}_capacitance"]
            theirs = shipped[(cell_name, pin)][f"{edge}_capacitance"]
            entries.append({"cell": cell_name, "pin": pin, "edge": edge, "written_ff": ours,
                            "kit_ff": theirs, "error_pct": 100 * (ours - theirs) / theirs})
    median = statistics.median(abs(e["error_pct"]) for e in entries)
    return {"corner": corner, "median_pct": median, "entries": entries}


def histogram(values, width=5.0):
    """Text histogram of signed percent errors in bins of width percent."""
    if not values:
        raise BuildError("no values for a histogram")
    first = math.floor(min(values) / width)
    last = math.floor(max(values) / width)
    lines = []
    for step in range(first, last + 1):
        low, high = step * width, (step + 1) * width
        count = sum(1 for value in values if math.floor(value / width) == step)
        lines.append(f"{low:+7.1f} to {high:+6.1f} %  {'#' * count} {count}")
    return "\n".join(lines)
