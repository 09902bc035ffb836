import json

from . import library as libmod
from .build import BUILD, BuildError, left_out
from .chain import CHAINS

REPORTS = BUILD / "reports"


def accuracy_rows(spec, results, corners, cells=None):
    rows = libmod.gate_rows(spec, results)
    bound = spec.bounds["capacitance"]["kit_median_pct"]
    if cells is None:
        cells = sorted({result["arc"]["cell"] for result in results})
    for corner in corners:
        median = libmod.kit_median(spec, results, corner, cells)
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
              "histogram of signed errors", libmod.histogram([e["error_pct"] for e in median["entries"]])]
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


def _missing(item, corner, what):
    # no pending row can excuse a missing row, so it names no cell for judge
    return {"gate": "complete", "item": item, "passed": False, "worst_pct": float("nan"), "cell": None,
            "corner": corner, "value": f"no {what} row"}


def missing_rows(spec, cells, corners, results, rows, stored):
    """A failing row for every row that a whole validation must hold and these rows lack.

    Every selected cell needs arc results at every corner, every built arc its unseen-point row,
    every pin and edge of a written cell its three playback rows, and every corner its kit median,
    max and min rows of every chain and own and kit Yosys link and mapping rows.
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
            if ("unseen", libmod.arc_item(arc)) not in have:
                missing.append(_missing(libmod.arc_item(arc), corner, "unseen-point"))
            if (arc["cell"], corner) in leave_out:
                continue
            for name in ("capacitance", "range_low", "range_high"):
                item = f"{arc['cell']}/{corner}/{arc['pin']}/{arc['edge']}/{name}"
                if ("playback", item) not in have:
                    missing.append(_missing(item, corner, "playback"))
        kinds = {spec.cell(name).library for name in cells}
        needed = [("kit_median", corner)] if "kit" in kinds else []
        if "own" in kinds:
            needed += [("chain", f"{corner}/{name}/{side}") for name in CHAINS for side in ("max", "min")]
        needed += [(gate, f"{corner}/{which}") for which in sorted(kinds) for gate in ("yosys_link", "mapping")]
        for gate, item in needed:
            # a chain that failed to run has one failed row in place of its two paths
            failed_chain = gate == "chain" and ("chain", item.rsplit("/", 1)[0]) in have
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
