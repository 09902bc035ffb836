"""The devices that an input pin drives and their gate capacitances as a network of linear capacitors, shared
by the hand calculations of tests/test_stack_charge.py and tests/test_a21oi_charge.py."""
import statistics
from pathlib import Path

from zapincap.sim import cells, deck, devices, ngspice

CASES = Path(__file__).parent / "cases"


def nominal(spec, cell, corner):
    """The kit's threshold parameters of the cell's two models at the corner."""
    names = [deck.parameter_name(cell.nfet), deck.parameter_name(cell.pfet)]
    values = devices.read_corner_values(devices.parameters_file(corner.process), names)
    return values[names[0]], values[names[1]]


def driven_devices(spec, cell, pin):
    """Devices of the cell whose gate is pin, by polarity, with the nodes of their drain, source and body."""
    found = {}
    for line in cells.read_subckt(spec.path(cell.netlist), cell.name)[1:-1]:
        words = line.split()
        drain, gate, source, body, model = words[1:6]
        if gate == pin:
            key = "n" if "nfet" in model else "p"
            assert key not in found, line
            found[key] = {"name": words[0], "model": model, "d": drain, "s": source, "b": body}
    return found


def network_ff(capacitors, swings, pin):
    """Charge drawn by linear capacitors from pin per volt of pin's swing, in fF."""
    total = 0.0
    for first, second, value in capacitors.values():
        assert first == pin, (first, second)
        total += value * (swings[first] - swings[second])
    return total / swings[pin]


def averaged_network(records, driven, pin):
    """Gate capacitance of each driven device towards its drain, source and body in fF, averaged over two states.

    ngspice's cgd, cgs and cgb of a BSIM4 device are derivatives of its intrinsic gate charge, so each
    capacitance is their negative, and cgdo, cgso and cgbo give the overlap capacitances beside them.
    """
    network = {}
    for key, device in driven.items():
        for terminal in "dsb":
            values = [(record[f"cg{terminal}o_{key}"] - record[f"cg{terminal}_{key}"]) * 1e15 for record in records]
            network[f"cg{terminal}_{key}"] = (pin, device[terminal], statistics.fmean(values))
    return network


def operating_points(spec, cell, pin, state, corner, fet, folder, stack, quantities):
    """Operating points of the cell with pin low and then high at the side state, from tests/cases/stack_op.sp,
    with the voltage of the internal node stack and the quantities of each device that pin drives."""
    netlist = spec.path(cell.netlist)
    nparam, pparam = nominal(spec, cell, corner)
    port_list = cells.ports(cells.read_subckt(netlist, cell.name))
    side_nodes, side_lines = deck.side_sources(state, corner.vdd)
    lets, echoes = [], []
    for key, device in driven_devices(spec, cell, pin).items():
        path = f"m.xdut.{device['name'].lower()}.m{device['model']}"
        for quantity in quantities:
            lets.append(f"  let {quantity}_{key} = @{path}[{quantity}]")
            echoes.append(f'  echo "zc: {quantity}_{key} = $&{quantity}_{key}"')
    values = {
        "cell": cell.name, "pin": pin, "state": " ".join(f"{name}={level}" for name, level in sorted(state.items())),
        "corner": corner.name, "models": Path(fet).resolve(), "netlist": netlist, "temp": deck.number(corner.temp),
        "vdd": deck.number(corner.vdd), "side_sources": "\n".join(side_lines),
        "connections": cells.connections(port_list, cell, pin, side_nodes), "subckt": cell.name,
        "nparam_name": deck.parameter_name(cell.nfet), "nparam": deck.number(nparam),
        "pparam_name": deck.parameter_name(cell.pfet), "pparam": deck.number(pparam),
        "stack": stack, "lets": "\n".join(lets), "echoes": "\n".join(echoes),
    }
    text = deck.render((CASES / "stack_op.sp").read_text(), values)
    names = ("temp", "v_pin", "v_out", "v_stack") + tuple(f"{quantity}_{key}" for quantity in quantities
                                                         for key in ("n", "p"))
    return ngspice.run_session(folder, text, names, devices.KIT_WARNINGS).points
