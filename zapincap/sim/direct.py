
from zapincap.sim import cells as cellmod
from zapincap.sim import ngspice
from zapincap.sim.deck import (APPLIED_NAMES, DECKS, check_applied, number, output_rises, plan_values, render,
                               side_sources, swing_levels, vector)

KNOTS_IN_RAMP = 32
LEAD_NS = 0.2
MAX_STEP_NS = 0.008
# the run ends shortly after the ramp, since the edge and ramp charges stop with it
TAIL_BASE_NS = 0.02
TAIL_SHARE = 0.05
NAMES = APPLIED_NAMES + ("q_edge", "q_ramp")


def tail_ns(slew_ns, span):
    return TAIL_BASE_NS + TAIL_SHARE * slew_ns / span


def knots(v_start, v_end):
    lines = []
    pairs = [f"0 {number(v_start)}", f"$&edge_begin {number(v_start)}"]
    for index in range(1, KNOTS_IN_RAMP):
        share = index / KNOTS_IN_RAMP
        lines.append(f"  let knot_in_{index} = edge_begin + {number(share)} * edge_length")
        pairs.append(f"$&knot_in_{index} {number(v_start + (v_end - v_start) * share)}")
    pairs.append(f"$&edge_finish {number(v_end)}")
    pairs.append(f"$&run_end {number(v_end)}")
    return "\n".join(lines), " ".join(pairs)


def direct_deck(plan, folder=None):
    vdd = plan.corner.vdd
    output_rises(plan.cell, plan.pin, plan.edge, plan.state)
    port_list = cellmod.ports(cellmod.read_subckt(plan.netlist, plan.cell.name))
    supplies = {"vgnd": "ground", "vpwr": "supply"}
    side_nodes, side_lines = side_sources(plan.state, vdd, "held")
    nodes = cellmod.connections(port_list, plan.cell, plan.pin, side_nodes).split()
    nodes = [supplies.get(node, {"pin": "dut_in", "out": "dut_out"}.get(node, node)) for node in nodes]

    v_start, v_end = swing_levels(plan)
    knot_lines, pwl = knots(v_start, v_end)
    span = plan.window[0]
    tails = [tail_ns(point.slew, span) for point in plan.points]
    values = plan_values(plan, folder, side_lines)
    values.update({
        "connections": " ".join(nodes),
        "tails": vector(tail * 1e-9 for tail in tails),
        "t_lead": number(LEAD_NS * 1e-9),
        "knots": knot_lines,
        "pwl": pwl,
        "print_step": number(1e-12),
        "max_step": number(MAX_STEP_NS * 1e-9),
    })
    return render((DECKS / "pin_direct.sp").read_text(), values)


def run_direct(plan, folder, allowed=()):
    """C_edge and C_ramp in fF of each point of plan from the direct template."""
    session = ngspice.run_session(folder, direct_deck(plan, folder=folder), NAMES, allowed)
    if len(session.points) != len(plan.points):
        raise ngspice.SessionError(f"{folder}: {len(session.points)} points for {len(plan.points)} run")
    swing = plan.corner.vdd if plan.edge == "rise" else -plan.corner.vdd
    span = plan.window[0]
    results = []
    for raw, point in zip(session.points, plan.points):
        check_applied(raw, point, span, plan.corner.temp)
        results.append({"slew": point.slew, "load": point.load, "dvn": point.dvn, "dvp": point.dvp,
                        "c_edge": raw["q_edge"] / (span * swing) * 1e15, "c_ramp": raw["q_ramp"] / swing * 1e15})
    return results
