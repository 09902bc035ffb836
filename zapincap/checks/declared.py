import os

from zapincap.sim import cells as cellmod
from zapincap.sim import devices as devmod
from zapincap.sim import models, ngspice, truth
from zapincap.spec import BUILD, SpecError, shown
from zapincap import logic
from zapincap.views import kit

KIT_FILES = ("models", "spice", "liberty")


def kit_liberty(spec, corner):
    return spec.path(spec.kit["liberty"].format(corner=spec.corner(corner).kit_corner))


def check_kit_files(spec, corner_names):
    """Every kit file that the corners read is present."""
    for key in KIT_FILES:
        texts = ([spec.kit[key].format(corner=spec.corner(name).kit_corner) for name in corner_names]
                 if key == "liberty" else [spec.kit[key]])
        for text in texts:
            path = spec.path(text)
            if not path.is_file():
                variables = "".join(f", {name} is {os.environ[name]}" for name in ("PDK_ROOT",)
                                    if f"${name}" in text and name in os.environ)
                raise SpecError(f"{spec.source}: [kit] {key} {path} is missing{variables}")


def check(spec, cell_names, corner_names, truth_tables=True):
    """Refuse the first named cell whose declaration disagrees with the kit or with its netlist.

    A kit cell's inputs, output and function must be those of the kit Liberty, every cell's index_cell a
    cell of it, every device line of a netlist must have the node count of its kind, and every netlist
    must give its declared function in a DC run of each combination of input levels at each corner.
    """
    check_kit_files(spec, corner_names)
    driver = spec.build.get("equivalent_driver")
    for corner in corner_names:
        path = kit_liberty(spec, corner)
        wanted = {spec.cell(name).index_cell for name in cell_names}
        wanted |= {name for name in cell_names if spec.cell(name).library == "kit"}
        if driver:
            wanted.add(driver)
        found, _ = kit.read_pins(path, sorted(wanted))
        if driver and driver not in found:
            raise SpecError(f"{spec.source}: [build] equivalent_driver {driver} is no cell of the kit Liberty {path}")
        for name in cell_names:
            cell = spec.cell(name)
            where = f"{spec.source}: cell {name}"
            if cell.index_cell not in found:
                raise SpecError(f"{where}: index_cell {cell.index_cell} is no cell of the kit Liberty {path}")
            if cell.library == "kit":
                if name not in found:
                    raise SpecError(f"{where}: library kit names a cell that the kit Liberty {path} lacks")
                check_kit_pins(cell, found[name], where, path)

    for name in cell_names:
        check_netlist(spec, spec.cell(name), corner_names)

    if truth_tables:
        for corner in corner_names:
            for name in cell_names:
                check_truth(spec, spec.cell(name), corner)


def check_kit_pins(cell, pins, where, path):
    if sorted(pins["input"]) != sorted(cell.inputs):
        raise SpecError(f"{where}: inputs {cell.inputs} are not the kit Liberty's input pins {pins['input']} "
                        f"({path})")
    if cell.output not in pins["output"]:
        raise SpecError(f"{where}: output {cell.output} is no output pin of the kit Liberty's cell, which has "
                        f"{', '.join(pins['output']) or 'none'} ({path})")
    shipped = pins["output"][cell.output]
    if shipped is None:
        raise SpecError(f"{where}: the kit Liberty gives output {cell.output} no function ({path})")
    try:
        rows = zip(logic.table(cell.function, cell.inputs), logic.table(shipped, cell.inputs))
        for (levels, declared), (_, theirs) in rows:
            if declared != theirs:
                inputs = " ".join(f"{pin}={value}" for pin, value in levels.items())
                raise SpecError(f"{where}: function {cell.function!r} gives {cell.output}={declared} at {inputs}, "
                                f"and the kit Liberty's {shipped!r} gives {theirs} ({path})")
    except logic.FunctionError as error:
        raise SpecError(f"{where}: the kit Liberty's function: {error} ({path})") from None


def check_netlist(spec, cell, corner_names):
    """The subcircuit has a port for every input and the output, no port besides them and the supplies,
    and the node count of its kind on every device line."""
    where = f"{spec.source}: cell {cell.name}"
    path = shown(spec.path(cell.netlist) if cell.library == "own" else spec.path(spec.kit["spice"]))
    key = "netlist" if cell.library == "own" else "[kit] spice"
    try:
        port_list = cellmod.ports(cellmod.read_subckt(path, cell.name))
        for pin in cell.inputs + [cell.output]:
            if pin not in port_list:
                which = "output" if pin == cell.output else "inputs"
                raise SpecError(f"{where}: {which} names {pin}, which is no port of subcircuit {cell.name} in "
                                f"{path} (ports {' '.join(port_list)})")
        for port in port_list:
            if port not in cell.inputs and port != cell.output and port not in cellmod.SUPPLIES:
                raise SpecError(f"{where}: port {port} of subcircuit {cell.name} in {path} is neither in inputs, "
                                f"the output nor a supply ({' '.join(cellmod.SUPPLIES)})")
        subcircuits = dict(cellmod.subckt_ports(path))
        for corner in corner_names:
            library = spec.path(spec.kit["models"])
            subcircuits.update(models.fet_subcircuits(str(library), spec.corner(corner).process))
        cellmod.check_nodes(path, cell.name, subcircuits)
    except (cellmod.NetlistError, models.ModelError) as error:
        raise SpecError(f"{where}: {key}: {error}") from None


def check_truth(spec, cell, corner_name):
    corner = spec.corner(corner_name)
    where = f"{spec.source}: cell {cell.name}"
    try:
        netlist = cellmod.netlist_for(spec, cell, BUILD / "netlists")
        library = models.write_fet_part(spec, corner.process)
        truth.check_truth(cell, corner, netlist, library, BUILD / "truth" / corner.name / cell.name,
                          devmod.KIT_WARNINGS)
    except (truth.TruthError, ngspice.SessionError, cellmod.NetlistError, models.ModelError) as error:
        # ngspice's own lines follow the first in a session error, and its log keeps them
        raise SpecError(f"{where}: {str(error).splitlines()[0]}") from None
