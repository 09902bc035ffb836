from zapincap import logic
from zapincap.sim import cells as cellmod
from zapincap.sim import ngspice
from zapincap.sim.deck import DECKS, digest, include_path, number, render

NAMES = ("v_out",)
# an output within a tenth of the supply of a rail reads as that rail's level, and anything between as none
RAIL_SHARE = 0.1


class TruthError(ValueError):
    pass


def level(volts, vdd):
    """1 or 0 for an output near a rail, None between."""
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    if volts <= RAIL_SHARE * vdd:
        return 0
    return None


def input_node(pin):
    return f"in_{pin.lower()}"


def truth_deck(cell, corner, netlist, models, folder):
    """A deck that takes the DC operating point at every combination of the cell's input levels."""
    port_list = cellmod.ports(cellmod.read_subckt(netlist, cell.name))
    nodes = {pin: input_node(pin) for pin in cell.inputs}
    rows = []
    for index, (levels, _) in enumerate(logic.table(cell.function, cell.inputs)):
        rows += [f"alter v{nodes[pin]} dc = {number(corner.vdd if levels[pin] else 0.0)}" for pin in cell.inputs]
        rows += ["op", "let level = v(out)", f'echo "zc: point = {index}"', 'echo "zc: v_out = $&level"']
    values = {
        "cell": cell.name,
        "corner": corner.name,
        "netlist_digest": digest(netlist),
        "models": include_path(models, folder),
        "netlist": include_path(netlist, folder),
        "temp": number(corner.temp),
        "vdd": number(corner.vdd),
        "input_sources": "\n".join(f"v{node} {node} 0 0" for node in nodes.values()),
        "connections": cellmod.connections(port_list, cell, None, nodes),
        "subckt": cell.name,
        "rows": "\n".join(rows),
    }
    return render((DECKS / "truth.sp").read_text(), values)


def check_truth(cell, corner, netlist, models, folder, allowed=()):
    """Refuse a cell whose netlist, at the corner's supply and temperature and nominal thresholds, does not
    give its declared function at every combination of input levels. A finished run of the same deck is
    read again rather than simulated."""
    session = ngspice.run_session(folder, truth_deck(cell, corner, netlist, models, folder), NAMES, allowed)
    rows = logic.table(cell.function, cell.inputs)
    log = folder / "session.log"
    if len(session.points) != len(rows):
        raise TruthError(f"{log}: {len(session.points)} operating points for {len(rows)} input combinations")
    for (levels, wanted), point in zip(rows, session.points):
        found = level(point["v_out"], corner.vdd)
        if found != wanted:
            inputs = " ".join(f"{pin}={value}" for pin, value in levels.items())
            reading = "neither level" if found is None else f"level {found}"
            raise TruthError(f"function {cell.function!r} gives {cell.output}={wanted} at {inputs}, and the DC "
                             f"operating point of its netlist at {corner.name} puts {cell.output} at "
                             f"{point['v_out']:.4g} V, {reading} (log {log})")
    return rows
