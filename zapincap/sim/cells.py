import re
from pathlib import Path

SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_number = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def read_subckt(path, name):
    """The lines of one subcircuit, from .subckt to .ends, continuations joined."""
    return [text for _, text in numbered_subckt(path, name)]


def numbered_subckt(path, name):
    """The lines of one subcircuit as (line number, text), each continuation joined to the line it continues."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    inside = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and inside and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
            continue
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if lines:
                raise NetlistError(f"{path} defines {name} twice")
            inside = True
        if inside:
            lines.append((number, raw.strip()))
            if words[0].lower() == ".ends":
                inside = False
    if not lines:
        raise NetlistError(f"{path} has no subcircuit {name}")
    if inside:
        raise NetlistError(f"{path}: {name} has no .ends")
    return lines


def subckt_ports(path):
    """Port count of every subcircuit that a netlist file defines."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    found = {}
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1].lower()] = len(ports([raw]))
    return found


# two-terminal kinds take a value or model after their nodes, unless a parameter gives it
TERMINALS = {"m": 4, "j": 3, "e": 4, "g": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2,
             "h": 2}
TAKES_VALUE = "rcld"


def positional(line):
    """The words of a device line after its name and before its first parameter."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    taken = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        taken.append(word)
    return taken, len(taken) < len(words) - 1


def check_nodes(path, name, subcircuits):
    """Refuse a device line of subcircuit name in path whose node count is not that of its kind.

    subcircuits maps a lower-case subcircuit name to its port count, for the X lines.
    """
    path = Path(path)
    for number, line in numbered_subckt(path, name)[1:-1]:
        if line[0] in "*.":
            continue
        device = line.split()[0]
        kind = device[0].lower()
        words, has_parameters = positional(line)
        where = f"{path} line {number}: {name} device {device}"
        if kind == "x":
            if not words:
                raise NetlistError(f"{where} names no subcircuit")
            model, nodes = words[-1], len(words) - 1
            if model.lower() not in subcircuits:
                raise NetlistError(f"{where} names subcircuit {model}, which neither {path.name} nor the kit's "
                                   "FET models define")
            wanted = subcircuits[model.lower()]
            if nodes != wanted:
                raise NetlistError(f"{where} has {nodes} nodes, and subcircuit {model} has {wanted} ports")
        elif kind == "m":
            if len(words) != 5:
                raise NetlistError(f"{where} has {len(words) - 1} nodes before its model, and a MOSFET has 4")
        elif kind in TERMINALS:
            wanted = TERMINALS[kind]
            least = wanted + (1 if kind in TAKES_VALUE and not has_parameters else 0)
            if len(words) < least:
                raise NetlistError(f"{where} has {len(words)} positional fields, and a {kind.upper()} line takes "
                                   f"{wanted} nodes" + (" and a value or model" if least > wanted else ""))
        else:
            raise NetlistError(f"{where} is of kind {kind.upper()}, which a cell netlist may not hold")


def subckt_names(path):
    """Names of the subcircuits that a netlist file defines, in their order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    names = []
    for raw in path.read_text().splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.append(words[1])
    return names


def ports(lines):
    words = lines[0].split()
    return [word for word in words[2:] if "=" not in word]


def devices(lines):
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].upper() not in "XM":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise NetlistError(f"device line names no sky130_fd_pr model: {line}")
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        found.append({"name": words[0], "model": model, "w": sizes.get("w"), "l": sizes.get("l")})
    return found


def spice_number(text):
    """Value of a SPICE number with its scale suffix (650000u is 0.65)."""
    match = _number.match(str(text).strip())
    if not match:
        raise NetlistError(f"cannot read {text} as a number")
    value, scale = match.groups()
    return float(value) * (SCALES[scale.lower()] if scale else 1.0)


def cell_lines(spec, cell):
    """The cell's subcircuit, from its own netlist or from the kit's SPICE."""
    path = spec.path(cell.netlist) if cell.library == "own" else spec.path(spec.kit["spice"])
    return read_subckt(path, cell.name)


def netlist_for(spec, cell, folder):
    """Path of a file holding the cell's subcircuit, extracted from the kit where needed."""
    if cell.library == "own":
        path = spec.path(cell.netlist)
        read_subckt(path, cell.name)
        return path
    return kit_netlist(spec, cell.name, folder)


def kit_netlist(spec, name, folder):
    """Path of a file holding the subcircuit of the kit cell name, extracted from the kit's netlist."""
    lines = read_subckt(spec.path(spec.kit["spice"]), name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    text = "* extracted from the kit's SPICE netlist by zapincap.sim.cells\n" + "\n".join(lines) + "\n"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def connections(port_list, cell, pin, side_nodes):
    nodes = []
    for port in port_list:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port == pin:
            nodes.append("pin")
        elif port == cell.output:
            nodes.append("out")
        elif port in side_nodes:
            nodes.append(side_nodes[port])
        else:
            raise NetlistError(f"{cell.name}: port {port} has no connection")
    return " ".join(nodes)


def probe_lines(lines, name):
    """The subcircuit with 0 V sense sources in the gate, drain and source legs of every device."""
    body = [f".subckt {name}_probe " + " ".join(lines[0].split()[2:])]
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].upper() not in "XM":
            body.append(line)
            continue
        if len(words) < 6:
            raise NetlistError(f"{name}: device line has no drain, gate, source and body: {line}")
        leg = re.sub(r"^x?m", "", words[0].lower()) or words[0].lower()
        drain, gate, source = words[1:4]
        body += [f"vg{leg} {gate} g{leg} 0", f"vd{leg} {drain} d{leg} 0", f"vs{leg} s{leg} {source} 0"]
        body.append(" ".join([words[0], f"d{leg}", f"g{leg}", f"s{leg}"] + words[4:]))
    body.append(".ends")
    return body


def write_probe(spec, cell):
    path = spec.path(cell.probe)
    text = (f"* generated by zapincap probe from {cell.netlist}\n"
            + "\n".join(probe_lines(read_subckt(spec.path(cell.netlist), cell.name), cell.name)) + "\n")
    path.write_text(text)
    return path
