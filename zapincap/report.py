import json

from zapincap.checks.gates import histogram
from zapincap.spec import BUILD

REPORTS = BUILD / "reports"
# the four corners of the box and the two index points next to the fastest and lightest corner lead the
# slope points of an arc
SLOPE_ROWS = 6
TERM_NAMES = {"channel_share_floating": "floating share", "channel_share_switched": "switched share",
              "ramp_step": "ramp step"}


def arc_name(result):
    arc = result["arc"]
    side = "".join(f"{name}{level}" for name, level in sorted(arc["state"].items()))
    return f"{arc['cell']} {arc['pin']} {arc['edge']}" + (f" {side}" if side else "")


def arcs_table(results):
    lines = [f"{'arc':34} {'corner':6} {'points':>6} {'train':>5} {'loo %':>6} {'held %':>7} {'thr %':>7} "
             f"{'grid %':>7} {'peer %':>7} {'form %':>6} {'missed':>6} {'C fF':>7} {'range fF':>15} {'C_ramp':>7} "
             f"{'C_full':>7}"]
    for result in results:
        figures = result["figures"]
        physics = result["unseen"]["physics"]
        peer = result["unseen"]["peer"]
        lines.append(
            f"{arc_name(result):34} {result['arc']['corner']:6} {result['simulated_points']:6d} "
            f"{result['train_points']:5d} {result['leave_one_out_worst_pct']:6.2f} "
            f"{physics['heldout']['worst_pct']:7.2f} {physics['threshold']['worst_pct']:7.2f} "
            f"{physics['grid']['worst_pct']:7.2f} "
            f"{max(part['worst_pct'] for part in peer.values()):7.2f} "
            f"{result['form_on_grid']['worst_pct']:6.2f} {len(result['grid']['misses']):6d} "
            f"{figures['capacitance']:7.4f} {figures['range'][0]:7.4f}-{figures['range'][1]:7.4f} "
            f"{result['c_ramp']:7.4f} {result['c_full']:7.4f}")
    return "\n".join(lines)


def middle_point(rows):
    """The row at the middle slew and middle load of the index grid."""
    slews = sorted({row["slew"] for row in rows})
    loads = sorted({row["load"] for row in rows})
    middle = (slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2])
    return middle, next(row for row in rows if (row["slew"], row["load"]) == middle)


def miller_table(results):
    lines = [f"{'arc':34} {'corner':6} {'C_edge fF':>9} {'hold fF':>8} {'Miller fF':>9} {'share %':>7} "
             f"{'max share %':>11} {'min share %':>11}"]
    for result in results:
        rows = result["miller"]
        _, reference = middle_point(rows)
        shares = [100 * row["share"] for row in rows]
        lines.append(
            f"{arc_name(result):34} {result['arc']['corner']:6} {reference['c_edge']:9.4f} "
            f"{reference['c_edge_hold']:8.4f} {reference['c_edge'] - reference['c_edge_hold']:9.4f} "
            f"{100 * reference['share']:7.2f} {max(shares):11.2f} {min(shares):11.2f}")
    return "\n".join(lines)


def cost_table(spec, results):
    """Arcs, sessions and CPU seconds of ngspice and Python by cell kind, a kind being a cell function."""
    kinds = {}
    for result in results:
        cell = spec.cell(result["arc"]["cell"])
        entry = kinds.setdefault((cell.library, cell.function), [0, 0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += result["sessions"]
        entry[2] += result["cpu_seconds"]
        entry[3] += result["python_cpu_seconds"]
    lines = [f"{'library':8} {'function':16} {'arcs':>5} {'sessions':>8} {'ngspice s':>10} {'Python s':>9}"]
    for (library, function), (arcs, sessions, ngspice, python) in sorted(kinds.items()):
        lines.append(f"{library:8} {function:16} {arcs:5d} {sessions:8d} {ngspice:10.1f} {python:9.1f}")
    return "\n".join(lines)


def write_all(spec, results, corners):
    REPORTS.mkdir(parents=True, exist_ok=True)
    chosen = [result for result in results if result["arc"]["corner"] in corners]
    (REPORTS / "arcs.txt").write_text(arcs_table(chosen) + "\n")
    (REPORTS / "cost.txt").write_text(cost_table(spec, chosen) + "\n")
    (REPORTS / "miller.txt").write_text(miller_table(chosen) + "\n")
    summary = {arc_name(result) + " " + result["arc"]["corner"]: {
        "simulated_points": result["simulated_points"],
        "sessions": result["sessions"],
        "batches": result["batches"],
        "ngspice_cpu_seconds": result["cpu_seconds"],
        "python_cpu_seconds": result["python_cpu_seconds"],
        "train_points": result["train_points"],
        "slope_cpu_seconds": result["slope_cpu_seconds"],
        "unseen_heldout_worst_pct": result["unseen"]["physics"]["heldout"]["worst_pct"],
        "unseen_threshold_worst_pct": result["unseen"]["physics"]["threshold"]["worst_pct"],
        "unseen_grid_worst_pct": result["unseen"]["physics"]["grid"]["worst_pct"],
        "peer_heldout_worst_pct": result["unseen"]["peer"]["heldout"]["worst_pct"],
        "peer_grid_worst_pct": result["unseen"]["peer"]["grid"]["worst_pct"],
        "form_on_grid_worst_pct": result["form_on_grid"]["worst_pct"],
    } for result in chosen}
    (REPORTS / "arcs.json").write_text(json.dumps(summary, indent=1))


def _rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _point(row):
    return f"{row['slew']:.4g} ns, {row['load'] * 1000:.4g} fF"


def results_rst(results, gate_rows, run, medians=(), left_out=()):
    """The results document, from the arc results and the validated gate rows of one run."""
    lines = ["Results", "=======", "",
             ".. generated by zapincap report --rst from build/arcs and build/reports; do not edit", "",
             f"Every figure below comes from the run ``{run}``.", ""]

    rows = []
    for result in results:
        physics = result["unseen"]["physics"]
        peer = result["unseen"]["peer"]
        worst = result["unseen_worst"]
        rows.append([arc_name(result), result["arc"]["corner"], str(result["simulated_points"]),
                     str(result["train_points"]), f"{physics['heldout']['worst_pct']:.2f}",
                     f"{physics['threshold']['worst_pct']:.2f}", f"{physics['grid']['worst_pct']:.2f}",
                     " / ".join(f"{peer[part]['worst_pct']:.2f}" for part in ("heldout", "threshold", "grid")),
                     f"{result['form_on_grid']['worst_pct']:.2f}",
                     ", ".join(TERM_NAMES[term] for term in result.get("terms", [])) or "base",
                     f"{worst['error_pct']:+.2f} at {_point(worst)} ({worst['source']})"])
    counts = sorted({result["unseen"]["physics"]["heldout"]["count"] for result in results})
    corners = sorted({result["unseen"]["physics"]["threshold"]["count"] for result in results})
    lines += ["Surrogate", "---------", "",
              f"The held-out column is the frozen fit against the direct runs of each arc's held-out design "
              f"({' or '.join(str(count) for count in counts)} points), the threshold column the same fit against "
              f"the direct runs with both thresholds at plus and minus 0.1 V at the four gate points of the index "
              f"({' or '.join(str(count) for count in corners)} points), and the grid column the same fit "
              "against every measured point of the arc's timing grid at nominal thresholds. At shifted thresholds "
              "the fit carries the slope correction of the next section. The peer column gives the "
              "Gaussian-process peer on the same three sets, uncorrected. The form-on-grid column is the physics "
              "form fitted to the whole grid with each point's measured delay and transition, and the form column "
              "names the terms that the whole-grid proof added to the base form.", ""]
    lines += _rst_table("Simulated points and worst errors in percent",
                        ["arc", "corner", "points", "training", "held-out", "threshold", "grid", "peer",
                         "form on grid", "form", "worst unseen point"], rows)
    missed = [result for result in results if not all(part["passed"] for part in result["unseen"]["physics"].values())]
    if missed:
        names = ", ".join(f"{arc_name(result)} ({result['unseen_worst']['error_pct']:+.2f} percent at "
                          f"{_point(result['unseen_worst'])}, {result['unseen_worst']['source']})" for result in missed)
        lines += [f"The frozen fit misses the unseen-point bound on {names}.", ""]
    else:
        lines += ["Every arc's frozen fit meets the unseen-point bound on all three sets.", ""]

    rows = []
    for result in results:
        for row in result["slopes"][:SLOPE_ROWS]:
            rows.append([arc_name(result), _point(row)]
                        + [f"{row[f'{kind}_{axis}']:+.2f}" for axis in ("n", "p") for kind in ("free", "hold", "form")])
    lines += ["Threshold slopes", "----------------", "",
              "Each slope is the change of C_edge for a threshold step of +0.1 V of one device beside the nominal "
              "grid point, in fF/V, with Vtn for n and abs(Vtp) for p. Free and hold are measured in the "
              "characterisation session, and form is the frozen fit's own. The table gives the four corners of the "
              "box and the two index points next to the fastest and lightest corner. The three further slope "
              "points of every arc are in its arc.json.", ""]
    lines += _rst_table("Free, hold and form slopes in fF/V",
                        ["arc", "point", "free n", "hold n", "form n", "free p", "hold p", "form p"], rows)

    rows = []
    for result in results:
        for row in result["learning_curve"] or []:
            if row["underdetermined"]:
                rows.append([arc_name(result), str(row["points"]), "underdetermined", "", ""])
            else:
                rows.append([arc_name(result), str(row["points"]), f"{row['worst_pct']:.2f}",
                             f"{row['median_pct']:.2f}", "pass" if row["passed"] else "miss"])
    lines += ["Learning curves", "---------------", ""]
    skipped = [arc_name(result) for result in results if result["learning_curve"] is None]
    if rows:
        lines += ["Each row refits the physics form on the first points of a separate training design and scores "
                  "it on the arc's held-out direct runs. These fits write nothing.", ""]
        lines += _rst_table("Held-out error of the physics form against training points, in percent",
                            ["arc", "points", "worst", "median", "bound"], rows)
    if skipped:
        lines += ["This run made no learning curves for " + ", ".join(skipped) + ", because a build of the CI "
                  "sample leaves them to ``make library``.", ""]
    misses = [f"{arc_name(result)} at {row['points']} points ({row['worst_pct']:.2f} percent)"
              for result in results for row in result["learning_curve"] or []
              if not row["underdetermined"] and not row["passed"]]
    if misses:
        lines += ["These learning-curve fits miss the bound: " + ", ".join(misses) + ".", ""]

    rows = []
    for result in results:
        figures = result["figures"]
        rows.append([arc_name(result), result["arc"]["corner"], f"{figures['capacitance']:.4f}",
                     f"{result['measured_index_mean']:.4f}",
                     f"{figures['range'][0]:.4f} to {figures['range'][1]:.4f}", f"{result['c_ramp']:.4f}",
                     f"{result['c_full']:.4f}"])
    lines += ["Written capacitance", "-------------------", "",
              "The written mean is the frozen fit's mean over the index grid at nominal thresholds, beside the "
              "measured mean of the same grid. C_ramp and C_full are measured means over the index grid.", ""]
    lines += _rst_table("Mean C_edge written and measured, the written range, C_ramp and C_full, in fF",
                        ["arc", "corner", "written", "measured", "range", "C_ramp", "C_full"], rows)

    rows = []
    for result in results:
        miller = result["miller"]
        middle, reference = middle_point(miller)
        shares = [100 * row["share"] for row in miller]
        rows.append([arc_name(result), f"{middle[0]:.4g} ns, {middle[1] * 1000:.4g} fF",
                     f"{reference['c_edge'] - reference['c_edge_hold']:.4f}", f"{100 * reference['share']:.2f}",
                     f"{min(shares):.2f} to {max(shares):.2f}"])
    lines += ["Miller share", "------------", "",
              "The Miller part is the free C_edge less the hold C_edge. A negative share means that the input "
              "edge pushed the output past its rail before it switched, so the free pass drew less charge than "
              "the hold pass.", ""]
    lines += _rst_table("Miller part at the middle index point and the share over the index grid",
                        ["arc", "point", "Miller fF", "share %", "share range %"], rows)

    rows = [[arc_name(result), str(result["simulated_points"]), str(result["sessions"]), str(result["batches"]),
             f"{result['cpu_seconds']:.1f}", f"{100 * result['slope_cpu_seconds'] / result['cpu_seconds']:.1f}",
             f"{result['python_cpu_seconds']:.1f}",
             f"{result['python_cpu_seconds'] / result['cpu_seconds']:.2f}"] for result in results]
    total = sum(result["cpu_seconds"] for result in results)
    python = sum(result["python_cpu_seconds"] for result in results)
    lines += ["Cost", "----", "",
              "An arc runs one characterisation session, which loads the FET part of the kit's model library once "
              "and takes the timing grid, its added rows and columns, the training design and every refinement "
              "point as batches, one session of the direct template, and one session of the kit driver into the "
              "pin for the delay-equivalent loads. The ngspice column is the CPU time of "
              "those three processes as they first ran, and a session reused from an earlier build counts its "
              "first run. The slope column is the share of it spent in the batch of slope runs, read from the "
              "process's own CPU time before and after that batch. The Python column is the CPU time of the "
              "arc's own process in this run, which holds the fits and the checks, and the share column its "
              "ratio to the ngspice column.", ""]
    lines += _rst_table("Simulated points, sessions, batches and CPU seconds of each arc",
                        ["arc", "points", "sessions", "batches", "ngspice CPU s", "slope runs %", "Python CPU s",
                         "Python share"], rows)
    lines += [f"The {len(results)} arcs took {total:.1f} CPU seconds of ngspice, {total / max(len(results), 1):.1f} "
              f"an arc, and {python:.1f} CPU seconds of Python, {python / max(len(results), 1):.1f} an arc.", ""]

    for median in medians:
        rows = [[entry["cell"], entry["pin"], entry["edge"], f"{entry['written_ff']:.4f}", f"{entry['kit_ff']:.4f}",
                 f"{entry['error_pct']:+.2f}"] for entry in median["entries"]]
        title = f"Kit pin capacitance at {median['corner']}"
        lines += [title, "-" * len(title), "",
                  "Each written rise and fall capacitance of a kit cell against the value that the kit's Liberty "
                  f"ships. The median of the absolute errors is {median['median_pct']:.2f} percent.", ""]
        lines += _rst_table("Written and shipped pin capacitance in fF", ["cell", "pin", "edge", "written", "kit",
                                                                         "error %"], rows)
        lines += ["Signed errors in bins of 5 percent:", "", "::", ""]
        lines += ["   " + line for line in histogram([entry["error_pct"] for entry in median["entries"]]).splitlines()]
        lines += [""]

    lines += _chain_lines(gate_rows)
    lines += _range_lines([r for r in results if (r["arc"]["cell"], r["arc"]["corner"]) not in set(left_out)])

    rows = [[row["gate"], row["item"], "pass" if row["passed"] else "miss", f"{row['worst_pct']:.2f}",
             row["value"]] for row in gate_rows
            if row["gate"] in ("playback", "kit_median", "chain", "yosys_link", "mapping")]
    lines += ["Gates", "-----", "",
              "Playback reads each written library back and compares every pin's rise and fall capacitance with "
              "the measured mean C_edge over the index grid, and each range end with a direct run at the grid "
              "point that sets it.", ""]
    lines += _rst_table("Playback, kit median, timed chains, Yosys link and ABC mapping",
                        ["gate", "item", "result", "percent", "value"], rows)
    return "\n".join(lines)


def _chain_lines(gate_rows):
    """Every chain's four paths against ngspice, with the written ranges and with the ranges removed."""
    rows = []
    for row in gate_rows:
        if row["gate"] != "chain" or "paths" not in row:
            continue
        corner, name, edge, side = row["item"].split("/")
        paths = row["paths"]
        rows.append([name, corner, edge, side, f"{paths['sta_ns']:.5f}", f"{paths['spice_ns']:.5f}",
                     f"{paths['error_pct']:+.2f}", f"{paths['no_ranges_pct']:+.2f}"])
    if not rows:
        return []
    lines = ["Timed chains", "------------", "",
             "Each chain is timed in OpenSTA from a rising and from a falling input, on the max path with the upper "
             "end of every capacitance range and on the min path with the lower end, against the ngspice delay of "
             "the same input edge. The last column times the same path on a copy of the libraries without "
             "capacitance ranges, where both sides take the rise and fall capacitance; it is reported and not "
             "gated.", ""]
    return lines + _rst_table("Chain paths in ns and their errors in percent",
                              ["chain", "corner", "input", "path", "OpenSTA", "ngspice", "error %",
                               "without ranges %"], rows)


def _range_lines(results):
    """Every written rise and fall capacitance that lies outside its own range, by side of the range."""
    above, below = [], []
    edges = sorted({(r["arc"]["cell"], r["arc"]["pin"], r["arc"]["edge"], r["arc"]["corner"]) for r in results})
    for cell, pin, edge, corner in edges:
        # the written value takes the largest side state and the range spans every state, as in the Liberty
        states = [r for r in results if (r["arc"]["cell"], r["arc"]["pin"], r["arc"]["edge"], r["arc"]["corner"])
                  == (cell, pin, edge, corner)]
        value = max(r["figures"]["capacitance"] for r in states)
        low = min(r["figures"]["range"][0] for r in states)
        high = max(r["figures"]["range"][1] for r in states)
        text = f"{cell} {pin} {edge} at {corner} ({value:.4f} fF against {low:.4f} to {high:.4f} fF)"
        if value > high:
            above.append(text)
        elif value < low:
            below.append(text)
    count = len(edges)
    lines = ["Capacitance ranges", "------------------", "",
             "The written rise and fall capacitance is the mean C_edge over the index grid, the charge between the "
             "slew thresholds, while the range ends are the delay-equivalent loads at the slowest index slew, the "
             "charge that a driving stage meets before its own midpoint. "
             f"Of the {count} written values, {len(above) + len(below)} lie outside their own range.", ""]
    if above:
        lines += ["Above the range, because the pin takes part of its charge after the driving stage's midpoint, "
                  "as its own output swings or a large device of its cell turns on late in the edge, and C_edge "
                  "counts it while a driver's delay does not: " + "; ".join(above) + ".", ""]
    if below:
        lines += ["Below the range, because on a slow edge the pin takes more charge before the driving stage's "
                  "midpoint than C_edge averages over the grid, whose fast points see less of its own output's "
                  "swing: " + "; ".join(below) + ".", ""]
    return lines
