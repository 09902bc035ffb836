import json

from . import library as libmod
from .build import BUILD, BuildError, left_out

REPORTS = BUILD / "reports"


def accuracy_rows(spec, results, corners):
    rows = libmod.gate_rows(spec, results)
    bound = spec.bounds["capacitance"]["kit_median_pct"]
    leave_out = left_out(spec)
    for corner in corners:
        median = libmod.kit_median(spec, results, corner, leave_out)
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


def judge(spec, rows):
    """Misses by cells not on the pending list, and pending rows whose cell no longer misses.

    A left-out cell is judged by its unseen-point rows, since nothing of it is written to play back.
    """
    leave_out = left_out(spec)
    unlisted = [row for row in rows if not row["passed"] and (row["cell"], row["corner"]) not in leave_out]
    model_rows = [row for row in rows if row["gate"] == "unseen" and row["cell"]]
    missing_cells = {(row["cell"], row["corner"]) for row in model_rows if not row["passed"]}
    judged_cells = {(row["cell"], row["corner"]) for row in model_rows}
    stale = sorted(pair for pair in leave_out if pair in judged_cells and pair not in missing_cells)
    return unlisted, stale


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
