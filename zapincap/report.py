import json

from .build import BUILD

REPORTS = BUILD / "reports"


def arc_name(result):
    arc = result["arc"]
    side = "".join(f"{name}{level}" for name, level in sorted(arc["state"].items()))
    return f"{arc['cell']} {arc['pin']} {arc['edge']}" + (f" {side}" if side else "")


def arcs_table(results):
    lines = [f"{'arc':34} {'corner':6} {'points':>6} {'train':>5} {'loo %':>6} {'phys %':>7} {'peer %':>7} "
             f"{'dense %':>7} {'form %':>6} {'C fF':>7} {'range fF':>15} {'C_full':>7}"]
    for result in results:
        figures = result["figures"]
        lines.append(
            f"{arc_name(result):34} {result['arc']['corner']:6} {result['simulated_points']:6d} "
            f"{result['train_points']:5d} {result['leave_one_out_worst_pct']:6.2f} "
            f"{result['heldout']['physics']['worst_pct']:7.2f} {result['heldout']['peer']['worst_pct']:7.2f} "
            f"{result['dense_grid']['worst_pct']:7.2f} {result['dense_form']['worst_pct']:6.2f} "
            f"{figures['capacitance']:7.4f} "
            f"{figures['range'][0]:7.4f}-{figures['range'][1]:7.4f} {result['c_full']:7.4f}")
    return "\n".join(lines)


def miller_table(results):
    lines = [f"{'arc':34} {'corner':6} {'C_edge fF':>9} {'hold fF':>8} {'Miller fF':>9} {'share %':>7} "
             f"{'max share %':>11} {'min share %':>11}"]
    for result in results:
        rows = result["miller"]
        slews = sorted({row["slew"] for row in rows})
        loads = sorted({row["load"] for row in rows})
        middle = (slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2])
        reference = next(row for row in rows if (row["slew"], row["load"]) == middle)
        shares = [100 * row["share"] for row in rows]
        lines.append(
            f"{arc_name(result):34} {result['arc']['corner']:6} {reference['c_edge']:9.4f} "
            f"{reference['c_edge_hold']:8.4f} {reference['c_edge'] - reference['c_edge_hold']:9.4f} "
            f"{100 * reference['share']:7.2f} {max(shares):11.2f} {min(shares):11.2f}")
    return "\n".join(lines)


def write_all(spec, results, corners):
    REPORTS.mkdir(parents=True, exist_ok=True)
    chosen = [result for result in results if result["arc"]["corner"] in corners]
    (REPORTS / "arcs.txt").write_text(arcs_table(chosen) + "\n")
    (REPORTS / "miller.txt").write_text(miller_table(chosen) + "\n")
    summary = {arc_name(result) + " " + result["arc"]["corner"]: {
        "simulated_points": result["simulated_points"],
        "sessions": result["sessions"],
        "train_points": result["train_points"],
        "heldout_physics_worst_pct": result["heldout"]["physics"]["worst_pct"],
        "heldout_peer_worst_pct": result["heldout"]["peer"]["worst_pct"],
        "dense_grid_worst_pct": result["dense_grid"]["worst_pct"],
        "dense_form_worst_pct": result["dense_form"]["worst_pct"],
    } for result in chosen}
    (REPORTS / "arcs.json").write_text(json.dumps(summary, indent=1))
