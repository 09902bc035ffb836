import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zapincap import jobs, spec
from zapincap.logic import FunctionError, evaluate
from zapincap.sim import cells as cellmod
from zapincap.sim import deck, ngspice
from zapincap.sim import models as modelmod
from zapincap.sim.cells import SUPPLIES
from zapincap.views import kit, liberty, verilog

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "chain.sp"
SCRIPT = ROOT / "sta" / "chain.tcl"
RUNS = spec.BUILD / "chain"
REPORTS = spec.BUILD / "reports"

STA_SECONDS = 300
SETTLED_SHARE = 0.01

# rounding of the six-decimal SDF delay of each stage and of both printed figures
SDF_TOLERANCE_NS = 1e-5

# ngspice prints six significant digits of the chain delay and of each stage delay
STAGE_SUM_TOLERANCE_NS = 1e-5

# sta prints the wire capacitance with six decimals in pF
WIRE_TOLERANCE_PF = 1e-6

# settling allowance between the input edges, held to account by the output levels measured before each edge
SETTLE_NS = 2.0
SETTLE_STAGE_NS = 0.25

# search for the delay-equivalent load, counted in ngspice runs
LOAD_FLOOR_PF = 1e-5
LOAD_START_PF = 0.02
LOAD_GROWTH = 4.0
LOAD_STEPS = 6
SEARCH_RUNS = 30
MATCH_NS = 2e-5

SAMPLES = ("ci", "all")
LOADS_LEFT = "delay-equivalent loads left to make library by ci_loads = false"

SPICE_NAMES = ("rise_ns", "fall_ns", "out_before_rise", "out_before_fall", "out_at_end")
EDGES = ("rise", "fall")
SIDES = ("max", "min")
PATHS = tuple((edge, side) for edge in EDGES for side in SIDES)

CONSTANTS = {"1'b1": "vpwr", "1'b0": "vgnd"}
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"

_path_line = re.compile(r"chain: path (rise|fall) (max|min) = (\S+)")
_point_line = re.compile(r"chain: point (rise|fall) (max|min) (\S+) (rise|fall) (\S+)")
_wire_line = re.compile(r"chain: wire (\S+) (max|min) = (\S+)")
_fanout_line = re.compile(r"chain: fanout (\S+) (max|min) = (\S+)")
_trouble = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
_range_attribute = re.compile(r"\s*(rise|fall)_capacitance_range\s*\(")
_identifier = re.compile(IDENTIFIER)
_module = re.compile(rf"module ({IDENTIFIER}) ?\((.*)\)")
_declaration = re.compile(r"(input|output|wire) (.+)")
_instance = re.compile(rf"({IDENTIFIER}) ({IDENTIFIER}) ?\((.*)\)")
_connection = re.compile(rf" ?\.({IDENTIFIER}) ?\( ?([^()]*?) ?\) ?")


class ChainError(RuntimeError):
    """A chain that failed to run, with the rows of those that ran and the names of those that failed."""

    def __init__(self, message, rows=(), failed=()):
        super().__init__(message)
        self.rows = list(rows)
        self.failed = list(failed)


@dataclass
class Stage:
    line: int
    instance: str
    cell: str
    inputs: list
    output: str
    function: str
    nets: dict
    path_pin: str
    ports: list
    subcircuit: Path
    inverts: bool = True

    def spice_line(self):
        nets = [SUPPLIES[port] if port in SUPPLIES else CONSTANTS.get(self.nets[port], self.nets[port])
                for port in self.ports]
        return f"x{self.instance} {' '.join(nets)} {self.cell}"

    def label(self):
        return f"{self.instance} {self.cell}"


@dataclass
class Chain:
    name: str
    netlist: Path
    top: str
    stages: list
    inverting: bool
    wire_pf: float = 0.0
    fanouts: list = field(default_factory=list)
    fanout_pf: float = 0.0

    def nets(self):
        """Nets of the path from in to out."""
        return ["in"] + [stage.nets[stage.output] for stage in self.stages]

    def wires(self):
        """Internal nets, each carrying the chain's wire capacitance."""
        return self.nets()[1:-1]

    def fanout_nets(self):
        """Output nets of the fanout cells, each carrying the chain's fanout capacitance."""
        return [cell.nets[cell.output] for cell in self.fanouts]

    def fanout_count(self, net):
        return sum(cell.nets[cell.path_pin] == net for cell in self.fanouts)

    def edge_after(self, count, edge):
        """Edge of the output of the first count stages after an input edge."""
        flips = sum(stage.inverts for stage in self.stages[:count]) % 2
        return other(edge) if flips else edge


def other(edge):
    return "fall" if edge == "rise" else "rise"


def chain_bound(bounds):
    try:
        value = bounds["path"]["chain_pct"]
    except (KeyError, TypeError):
        raise ChainError("the bounds have no [path] chain_pct") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
        raise ChainError(f"[path] chain_pct must be a percentage, not {value!r}")
    return float(value)


def check_liberty(files, corner):
    """Each file must exist and state the corner's supply and temperature."""
    if not files:
        raise ChainError("no Liberty file given")
    for file in files:
        path = Path(file)
        if not path.is_file():
            raise ChainError(f"no Liberty file at {path}")
        text = path.read_text(errors="replace")
        for attribute, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            match = re.search(rf"\b{attribute}\s*:\s*([-+0-9.eE]+)\s*;", text)
            if not match:
                raise ChainError(f"{path} has no {attribute}")
            if not math.isclose(float(match.group(1)), wanted, abs_tol=1e-6):
                raise ChainError(f"{path} has {attribute} {match.group(1)}, the run is at {wanted}")


def _statements(text, source):
    """Statements of one module as (line, text) with comments out and blanks folded."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    if "/*" in text:
        raise ChainError(f"{source}: a comment is not closed")
    pieces = text.split(";")
    statements = []
    line = 1
    for piece in pieces[:-1]:
        start = line + piece[:len(piece) - len(piece.lstrip())].count("\n")
        line += piece.count("\n")
        words = " ".join(piece.split())
        if not words:
            raise ChainError(f"{source}:{start}: empty statement")
        statements.append((start, words))
    if " ".join(pieces[-1].split()) != "endmodule":
        raise ChainError(f"{source}:{line}: the module must end with endmodule after its last statement")
    if not statements:
        raise ChainError(f"{source}: no module")
    return statements


def _instance_statement(line, text, source):
    match = _instance.fullmatch(text)
    if not match:
        raise ChainError(f"{source}:{line}: cannot parse the instance line: {text}")
    cell, instance, body = match.groups()
    nets = {}
    for part in body.split(",") if body.strip() else ():
        connection = _connection.fullmatch(part)
        if not connection:
            raise ChainError(f"{source}:{line}: cannot parse the connection {part.strip()!r} of {instance}, "
                             "a stage connects its pins by name")
        pin, net = connection.groups()
        if pin in nets:
            raise ChainError(f"{source}:{line}: pin {pin} of {instance} is connected twice")
        if net and net not in CONSTANTS and not _identifier.fullmatch(net):
            raise ChainError(f"{source}:{line}: pin {pin} of {instance} is on {net}, "
                             "which is neither a net name nor 1'b1 or 1'b0")
        nets[pin] = net
    return line, instance, cell, nets


def _module_statements(statements, source):
    line, text = statements[0]
    match = _module.fullmatch(text)
    if not match:
        raise ChainError(f"{source}:{line}: expected module NAME (in, out), found: {text}")
    top = match.group(1)
    ports = [word.strip() for word in match.group(2).split(",")]
    if sorted(ports) != ["in", "out"]:
        raise ChainError(f"{source}:{line}: module {top} has the ports {', '.join(ports)}, a chain has in and out")

    declared = {}
    instances = []
    for line, text in statements[1:]:
        declaration = _declaration.fullmatch(text)
        if not declaration:
            instances.append(_instance_statement(line, text, source))
            continue
        kind, names = declaration.groups()
        for word in (word.strip() for word in names.split(",")):
            if not _identifier.fullmatch(word):
                raise ChainError(f"{source}:{line}: cannot parse the declaration: {text}")
            if word in declared:
                raise ChainError(f"{source}:{line}: {word} is declared twice")
            if word.lower() in ("vpwr", "vgnd"):
                raise ChainError(f"{source}:{line}: net {word} would join a supply of the ngspice deck")
            declared[word] = kind
    for port, kind in (("in", "input"), ("out", "output")):
        if declared.get(port) != kind:
            raise ChainError(f"{source}: {port} must be declared {kind}")
    for word, kind in declared.items():
        if kind != "wire" and word not in ports:
            raise ChainError(f"{source}: {word} is declared {kind} but is no port of module {top}")
    _check_spice_names(list(declared), "nets", source)
    _check_spice_names([instance for _, instance, _, _ in instances], "instances", source)
    return top, declared, instances


def _check_spice_names(names, kind, source):
    # spice folds case, so two verilog names that differ only in case would become one
    seen = {}
    for name in names:
        if name.lower() in seen:
            raise ChainError(f"{source}: {kind} {seen[name.lower()]} and {name} are one name to ngspice")
        seen[name.lower()] = name


def subcircuit_ports(path, cell):
    """Port order of the cell's subcircuit, which must hold its pins and the four supplies."""
    try:
        ports = cellmod.ports(cellmod.read_subckt(path, cell.name))
    except cellmod.NetlistError as error:
        raise ChainError(str(error)) from None
    wanted = list(cell.inputs) + list(SUPPLIES) + [cell.output]
    if sorted(ports) != sorted(wanted):
        raise ChainError(f"{_relative(path)}: subcircuit {cell.name} has the ports {' '.join(ports)}, "
                         f"library.toml and the kit's supplies give {' '.join(wanted)}")
    return ports


def _stage(line, instance, name, nets, project, source):
    cell = project.cells.get(name)
    if cell is None or cell.library != "own":
        raise ChainError(f"{source}:{line}: {instance} is a {name}, which is no own cell of library.toml")
    pins = list(cell.inputs) + [cell.output]
    for pin in nets:
        if pin not in pins:
            raise ChainError(f"{source}:{line}: {name} has no pin {pin} (instance {instance})")
    for pin in pins:
        if not nets.get(pin):
            raise ChainError(f"{source}:{line}: pin {pin} of {instance} ({name}) is unconnected")
    if nets[cell.output] in CONSTANTS:
        raise ChainError(f"{source}:{line}: output {cell.output} of {instance} is tied to {nets[cell.output]}")
    on_nets = [pin for pin in cell.inputs if nets[pin] not in CONSTANTS]
    if not on_nets:
        raise ChainError(f"{source}:{line}: every input of {instance} is tied to a constant, so it is on no path")
    ports = subcircuit_ports(project.path(cell.netlist), cell)
    return Stage(line=line, instance=instance, cell=name, inputs=list(cell.inputs), output=cell.output,
                 function=cell.function, nets=dict(nets), path_pin=on_nets[0], ports=ports,
                 subcircuit=project.path(cell.netlist))


def _on_nets(stage):
    return [pin for pin in stage.inputs if stage.nets[pin] not in CONSTANTS]


def _path(stages, declared, source):
    """Stages in order from in to out, and the fanout cells that read the nets of that path.

    Every net is driven once, so the path is followed back from out through the driver of each
    stage's input. A cell off the path is a fanout cell when its input is on in or an internal net
    of the path.
    """
    for stage in stages:
        for pin in stage.inputs + [stage.output]:
            net = stage.nets[pin]
            if net not in CONSTANTS and net not in declared:
                raise ChainError(f"{source}:{stage.line}: net {net} on pin {pin} of {stage.instance} is not declared")

    drivers = {"in": "the input port"}
    driving = {}
    for stage in stages:
        net = stage.nets[stage.output]
        if net in drivers:
            raise ChainError(f"{source}:{stage.line}: net {net} is driven twice, by {drivers[net]} "
                             f"and by {stage.instance}")
        drivers[net] = stage.instance
        driving[net] = stage
    for stage in stages:
        pins = _on_nets(stage)
        if len(pins) > 1:
            fed = "".join(f", {pin} driven by {driving[stage.nets[pin]].instance}" for pin in pins
                          if stage.nets[pin] in driving)
            raise ChainError(f"{source}:{stage.line}: {stage.instance} has {' and '.join(pins)} on nets{fed}, "
                             "but a stage or fanout cell has one input on a net and each other input tied to "
                             "1'b1 or 1'b0")
    for stage in stages:
        net = stage.nets[stage.path_pin]
        if net not in drivers:
            raise ChainError(f"{source}:{stage.line}: net {net} on pin {stage.path_pin} of {stage.instance} "
                             "has no driver")
    if "out" not in drivers:
        raise ChainError(f"{source}: no stage drives out")
    readers = [stage.instance for stage in stages if stage.nets[stage.path_pin] == "out"]
    if readers:
        raise ChainError(f"{source}: out feeds {', '.join(readers)}, the output port must end the path")

    path = []
    net = "out"
    while net != "in":
        stage = driving[net]
        if stage in path:
            loop = ", ".join(reversed([step.instance for step in path[path.index(stage):]]))
            raise ChainError(f"{source}: the path back from out runs in a loop through {loop}")
        path.append(stage)
        net = stage.nets[stage.path_pin]
    path.reverse()

    # a fanout cell reads in or an internal net, since out carries the output load alone, and whatever
    # reads a fanout output reads no net of the path, so it is stray
    path_nets = ["in"] + [stage.nets[stage.output] for stage in path[:-1]]
    stray = [stage for stage in stages if stage not in path and stage.nets[stage.path_pin] not in path_nets]
    if stray:
        inputs = ", ".join(f"{stage.instance} reads {stage.nets[stage.path_pin]} from "
                           f"{drivers[stage.nets[stage.path_pin]]}" for stage in stray)
        raise ChainError(f"{source}: {', '.join(stage.instance for stage in stray)} not on the path from in to out "
                         f"and reading no net of it ({inputs})")
    fanouts = [stage for stage in stages if stage not in path]
    return path, fanouts


def _inverts(stage, source):
    levels = {pin: int(net == "1'b1") for pin, net in stage.nets.items() if net in CONSTANTS}
    try:
        low, high = (evaluate(stage.function, {**levels, stage.path_pin: level}) for level in (0, 1))
    except FunctionError as error:
        raise ChainError(f"{source}:{stage.line}: {stage.instance}: {error}") from None
    if low == high:
        ties = ", ".join(f"{pin} tied to {net}" for pin, net in stage.nets.items() if net in CONSTANTS)
        raise ChainError(f"{source}:{stage.line}: {stage.instance} ({stage.cell}) does not switch, "
                         f"its output holds {low} with {ties}")
    return low == 1


def read_chain(name, netlist, project, wire_pf=0.0, fanout_pf=None):
    """The chain of a structural netlist of own cells, with its sense from the cell functions.

    fanout_pf is the capacitor on every fanout output net, None for a chain without fanout cells.
    """
    netlist = Path(netlist)
    source = _relative(netlist)
    if not netlist.is_file():
        raise ChainError(f"no netlist at {source}")
    statements = _statements(netlist.read_text(errors="replace"), source)
    top, declared, instances = _module_statements(statements, source)
    cells = [_stage(*instance, project, source) for instance in instances]
    path, fanouts = _path(cells, declared, source)
    for cell in path + fanouts:
        cell.inverts = _inverts(cell, source)
    if fanout_pf is not None:
        if isinstance(fanout_pf, bool) or not isinstance(fanout_pf, (int, float)) or not 0 < fanout_pf < 1:
            raise ChainError(f"chain {name} has fanout_pf {fanout_pf!r}, not a capacitance above 0 and below 1 pF")
        if not fanouts:
            raise ChainError(f"{source}: chain {name} has fanout_pf {fanout_pf:g} pF, but its netlist has no "
                             "fanout cell")
    elif fanouts:
        raise ChainError(f"{source}: fanout cells {', '.join(cell.instance for cell in fanouts)} would drive "
                         f"unloaded nets, and chain {name} has no fanout_pf")
    inverting = sum(stage.inverts for stage in path) % 2 == 1
    return Chain(name=name, netlist=netlist, top=top, stages=path, inverting=inverting, wire_pf=wire_pf,
                 fanouts=fanouts, fanout_pf=float(fanout_pf or 0.0))


def chain_of(project, name):
    """The chain that library.toml lists under name."""
    if name not in project.chains:
        listed = ", ".join(project.chains) or "none"
        raise ChainError(f"no such chain, library.toml lists {listed}")
    entry = project.chains[name]
    return read_chain(name, project.path(entry.netlist), project, entry.wire_pf, entry.fanout_pf)


def truncated(chain, count):
    """The first count stages of a chain, the output net of the last one renamed out."""
    if not 1 <= count <= len(chain.stages):
        raise ChainError(f"chain {chain.name} has {len(chain.stages)} stages, not {count}")
    stages = [dataclasses.replace(stage, nets=dict(stage.nets)) for stage in chain.stages[:count]]
    last = stages[-1]
    end = last.nets[last.output]
    last.nets[last.output] = "out"

    # the fanout cells of the kept nets stay, those of the renamed net read out
    kept = chain.nets()[:count + 1]
    fanouts = [dataclasses.replace(cell, nets=dict(cell.nets)) for cell in chain.fanouts
               if cell.nets[cell.path_pin] in kept]
    for cell in fanouts:
        if cell.nets[cell.path_pin] == end:
            cell.nets[cell.path_pin] = "out"
    return Chain(name=f"{chain.name} to {last.instance}", netlist=chain.netlist, top=chain.top, stages=stages,
                 inverting=sum(stage.inverts for stage in stages) % 2 == 1, wire_pf=chain.wire_pf,
                 fanouts=fanouts, fanout_pf=chain.fanout_pf)


def stage_name(number, edge):
    return f"delay{number}_{edge}_ns"


def spice_names(chain):
    return SPICE_NAMES + tuple(stage_name(number, edge) for number in range(1, len(chain.stages) + 1)
                               for edge in EDGES)


def _stage_lines(chain, half):
    nets = chain.nets()
    measures = []
    echoes = []
    for number in range(1, len(chain.stages) + 1):
        for edge in EDGES:
            name = f"delay{number}_{edge}"
            measures += [f"meas tran {name} trig v({nets[number - 1]}) val={half} "
                         f"{chain.edge_after(number - 1, edge)}=1 targ v({nets[number]}) val={half} "
                         f"{chain.edge_after(number, edge)}=1",
                         f"let {name}_ns = {name} * 1e9"]
            echoes.append(f'echo "zc: {name}_ns = $&{name}_ns"')
    return "\n".join(measures), "\n".join(echoes)


def deck_text(chain, slew, load, corner, models, thresholds):
    if not slew > 0 or not load > 0:
        raise ChainError(f"slew {slew} ns and load {load} pF must be positive")
    try:
        rise_ramp = slew / deck.slew_window(thresholds, "rise")[0]
        fall_ramp = slew / deck.slew_window(thresholds, "fall")[0]
    except deck.DeckError as error:
        raise ChainError(str(error)) from None
    ramp = max(rise_ramp, fall_ramp)

    settle = max(SETTLE_NS, SETTLE_STAGE_NS * len(chain.stages)) + 2 * ramp + 100.0 * load
    rise_start = 0.1
    rise_end = rise_start + rise_ramp
    fall_start = rise_end + settle
    fall_end = fall_start + fall_ramp
    settled = fall_end + settle
    step = min(0.001, min(rise_ramp, fall_ramp) / 50)

    # a measure at the very end of the run can fall out of interval by rounding
    stop = settled + 10 * step

    half = f"{corner.vdd / 2:g}"
    measures, echoes = _stage_lines(chain, half)
    wires = "".join(f"cwire_{net} {net} 0 {chain.wire_pf:.9g}p\n" for net in chain.wires()) if chain.wire_pf else ""
    wires += "".join(f"cfanout_{net} {net} 0 {chain.fanout_pf:.9g}p\n" for net in chain.fanout_nets())
    cells = chain.stages + chain.fanouts
    try:
        includes = deck.include_lines(cell.subcircuit for cell in cells)
    except (deck.DeckError, cellmod.NetlistError) as error:
        raise ChainError(str(error)) from None
    stages = " > ".join(["in"] + [stage.cell for stage in chain.stages] + ["out"])
    values = dict(chain=chain.name, stages=stages, models=models, includes=includes,
                  instances="\n".join(cell.spice_line() for cell in cells), wires=wires,
                  out_after_rise="fall" if chain.inverting else "rise",
                  out_after_fall="rise" if chain.inverting else "fall",
                  temperature=f"{corner.temp:g}", supply=f"{corner.vdd:g}", half=half,
                  load=f"{load:.9g}", rise_start=f"{rise_start:.9g}", rise_end=f"{rise_end:.9g}",
                  fall_start=f"{fall_start:.9g}", fall_end=f"{fall_end:.9g}", settled=f"{settled:.9g}",
                  stop=f"{stop:.9g}", step=f"{step:.9g}", stage_measures=measures, stage_echoes=echoes)
    return DECK.read_text().format(**values)


def spice_point(chain, slew, load, corner, library, thresholds, folder):
    """The one point of a chain run with the FET part of the corner's process section of library."""
    folder = Path(folder)
    models = modelmod.fet_part_path(corner.process, folder)
    text = deck_text(chain, slew, load, corner, models.name, thresholds)

    # start from an empty folder, because the deck only includes the cell netlists and an
    # earlier log of the same deck text may predate an edit of them
    if folder.exists():
        shutil.rmtree(folder)
    try:
        modelmod.write_library_fet_part(library, corner.process, folder)
    except (modelmod.ModelError, OSError) as error:
        raise ChainError(f"the FET part of process section {corner.process} cannot be written into {folder}: "
                         f"{error}") from None
    try:
        session = ngspice.run_session(folder, text, spice_names(chain))
    except ngspice.SessionError as error:
        raise ChainError(f"ngspice chain run failed: {error}") from None
    if len(session.points) != 1:
        raise ChainError(f"{folder}: expected one point, got {len(session.points)}")
    return session.points[0]


def run_spice(chain, slew, load, corner, library, thresholds, folder):
    """Delays of the chain with the FET part of the corner's process section of library."""
    point = spice_point(chain, slew, load, corner, library, thresholds, folder)
    return spice_delays(point, corner.vdd, chain.inverting, source=str(folder))


def spice_delays(point, supply, inverting, source="ngspice"):
    """Delays from the input rise and fall of a chain run whose output settled at each rail."""

    # a stage still moving when the next edge starts would shift that edge's delay
    limit = SETTLED_SHARE * supply
    low = supply if inverting else 0.0
    for name, level in (("out_before_rise", low), ("out_before_fall", supply - low), ("out_at_end", low)):
        if name not in point:
            raise ChainError(f"{source}: the run has no {name}")
        if abs(point[name] - level) > limit:
            raise ChainError(f"{source}: {name} is {point[name]:g} V, more than {limit:g} V from {level:g} V")
    for edge in EDGES:
        if f"{edge}_ns" not in point:
            raise ChainError(f"{source}: the run has no {edge}_ns")
        if not point[f"{edge}_ns"] > 0:
            raise ChainError(f"{source}: {edge} delay {point[f'{edge}_ns']} ns is not positive")
    return {edge: point[f"{edge}_ns"] for edge in EDGES}


def spice_stages(point, chain, source="ngspice"):
    """Stage delays after each input edge, which must add up to the chain's delay of that edge."""
    stages = {}
    for edge in EDGES:
        delays = []
        for number in range(1, len(chain.stages) + 1):
            name = stage_name(number, edge)
            if name not in point:
                raise ChainError(f"{source}: the run has no {name}, the delay of stage {number} "
                                 f"({chain.stages[number - 1].label()})")
            if not math.isfinite(point[name]):
                raise ChainError(f"{source}: {name} is {point[name]}")
            delays.append(point[name])
        if f"{edge}_ns" not in point:
            raise ChainError(f"{source}: the run has no {edge}_ns")
        if abs(sum(delays) - point[f"{edge}_ns"]) > STAGE_SUM_TOLERANCE_NS:
            raise ChainError(f"{source}: the stage delays after the input {edge} add up to {sum(delays):.6f} ns, "
                             f"the chain delay is {point[f'{edge}_ns']:.6f} ns")
        stages[edge] = delays
    return stages


def spice_figures(point, chain, supply, source="ngspice"):
    """Chain delay and stage delays of each input edge."""
    delays = spice_delays(point, supply, chain.inverting, source)
    stages = spice_stages(point, chain, source)
    return {edge: {"ns": delays[edge], "stages": stages[edge]} for edge in EDGES}


def _positive(raw, what, source, number, allow_zero=False):
    try:
        value = float(raw)
    except ValueError:
        raise ChainError(f"{source}:{number}: {what} is not a number: {raw}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ChainError(f"{source}:{number}: {what} must be a positive figure, not {raw}")
    return value


def parse_sta_log(text, source="sta log"):
    """Paths, path points, wire and fanout capacitances from the 'chain:' lines of a log with no error or warning."""
    paths = {}
    points = {}
    wires = {}
    fanouts = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _trouble.search(stripped):
            raise ChainError(f"{source}:{number}: sta reported: {stripped}")
        if not stripped.startswith("chain:"):
            continue
        path = _path_line.fullmatch(stripped)
        point = _point_line.fullmatch(stripped)
        wire = _wire_line.fullmatch(stripped)
        fanout = _fanout_line.fullmatch(stripped)
        if path:
            edge, side, raw = path.groups()
            if (edge, side) in paths:
                raise ChainError(f"{source}:{number}: the {edge} {side} path is printed twice")
            paths[edge, side] = _positive(raw, f"the {edge} {side} path", source, number)
            points[edge, side] = []
        elif point:
            edge, side, pin, pin_edge, raw = point.groups()
            if (edge, side) not in points:
                raise ChainError(f"{source}:{number}: a point of the {edge} {side} path comes before its path line")
            arrival = _positive(raw, f"the arrival at {pin}", source, number, allow_zero=True)
            points[edge, side].append((pin, pin_edge, arrival))
        elif wire:
            net, side, raw = wire.groups()
            if (net, side) in wires:
                raise ChainError(f"{source}:{number}: the {side} wire capacitance of {net} is printed twice")
            wires[net, side] = _positive(raw, f"the wire capacitance of {net}", source, number, allow_zero=True)
        elif fanout:
            net, side, raw = fanout.groups()
            if (net, side) in fanouts:
                raise ChainError(f"{source}:{number}: the {side} fanout capacitance of {net} is printed twice")
            fanouts[net, side] = _positive(raw, f"the fanout capacitance of {net}", source, number, allow_zero=True)
        else:
            raise ChainError(f"{source}:{number}: garbled chain line: {stripped}")
    missing = [f"{edge} {side}" for edge, side in PATHS if (edge, side) not in paths]
    if missing:
        raise ChainError(f"{source}: no path line for {', '.join(missing)}")
    for edge in EDGES:
        if paths[edge, "max"] < paths[edge, "min"]:
            raise ChainError(f"{source}: the {edge} max path {paths[edge, 'max']} ns is shorter than its min path "
                             f"{paths[edge, 'min']} ns")
    return {"paths": paths, "points": points, "wires": wires, "fanouts": fanouts}


def stage_increments(chain, figures, source="sta log"):
    """OpenSTA's arrival increment of each stage on each path, from output net to output net."""
    timed = {edge: {} for edge in EDGES}
    for edge, side in PATHS:
        arrivals = {}
        for pin, pin_edge, arrival in figures["points"][edge, side]:
            if pin in arrivals:
                raise ChainError(f"{source}: the {edge} {side} path passes {pin} twice")
            arrivals[pin] = (pin_edge, arrival)
        wanted = [("in", edge)] + [(f"{stage.instance}/{stage.output}", chain.edge_after(number, edge))
                                   for number, stage in enumerate(chain.stages, 1)]
        for pin, pin_edge in wanted + [("out", chain.edge_after(len(chain.stages), edge))]:
            if pin not in arrivals:
                raise ChainError(f"{source}: the {edge} {side} path has no point at {pin}")
            if arrivals[pin][0] != pin_edge:
                raise ChainError(f"{source}: the {edge} {side} path has a {arrivals[pin][0]} at {pin}, "
                                 f"the chain's stages give a {pin_edge}")
        steps = [arrivals[pin][1] for pin, _ in wanted]
        increments = [after - before for before, after in zip(steps, steps[1:])]
        total = figures["paths"][edge, side]
        if abs(sum(increments) - total) > SDF_TOLERANCE_NS or abs(arrivals["out"][1] - total) > SDF_TOLERANCE_NS:
            raise ChainError(f"{source}: the {edge} {side} path's stage increments add up to "
                             f"{sum(increments):.6f} ns and out arrives at {arrivals['out'][1]:.6f} ns, "
                             f"the path is {total:.6f} ns")
        timed[edge][side] = {"ns": total, "stages": increments}
    return timed


def check_wires(chain, figures, source="sta log"):
    """OpenSTA must hold the chain's wire capacitance on every internal net, and on no other."""
    for net in chain.wires():
        for side in SIDES:
            if (net, side) not in figures["wires"]:
                raise ChainError(f"{source}: sta printed no {side} wire capacitance of {net}")
            held = figures["wires"][net, side]
            if abs(held - chain.wire_pf) > WIRE_TOLERANCE_PF:
                raise ChainError(f"{source}: sta holds a {side} wire capacitance of {held:g} pF on {net}, "
                                 f"library.toml gives {chain.wire_pf:g} pF")
    stray = sorted({net for net, _ in figures["wires"]} - set(chain.wires()))
    if stray:
        raise ChainError(f"{source}: sta printed a wire capacitance of {', '.join(stray)}, no internal net of "
                         f"chain {chain.name}")


def check_fanouts(chain, figures, source="sta log"):
    """OpenSTA must hold the chain's fanout capacitance on every fanout output net, and on no other."""
    nets = chain.fanout_nets()
    for net in nets:
        for side in SIDES:
            if (net, side) not in figures["fanouts"]:
                raise ChainError(f"{source}: sta printed no {side} fanout capacitance of {net}")
            held = figures["fanouts"][net, side]
            if abs(held - chain.fanout_pf) > WIRE_TOLERANCE_PF:
                raise ChainError(f"{source}: sta holds a {side} capacitance of {held:g} pF on fanout output {net}, "
                                 f"library.toml gives {chain.fanout_pf:g} pF")
    stray = sorted({net for net, _ in figures["fanouts"]} - set(nets))
    if stray:
        raise ChainError(f"{source}: sta printed a fanout capacitance of {', '.join(stray)}, no fanout output of "
                         f"chain {chain.name}")


def _tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        raise ChainError(f"path {text} holds a character that the sta script cannot take")
    return text


def run_sta(step, folder, liberty, netlist, top, sdf, slew=None, load=None, wires=(), wire_pf=0.0, binary=None,
            fanouts=(), fanout_pf=0.0):
    binary = binary or shutil.which("sta")
    if not binary:
        raise ChainError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set chain_step {step}",
             "set chain_liberty [list " + " ".join(_tcl_word(Path(file).resolve()) for file in liberty) + "]",
             f"set chain_netlist {_tcl_word(Path(netlist).resolve())}",
             f"set chain_top {_tcl_word(top)}",
             f"set chain_sdf {_tcl_word(Path(sdf).resolve())}"]
    if step == "time":
        lines += [f"set chain_slew_ns {slew:.9g}", f"set chain_load_pf {load:.9g}",
                  "set chain_wire_nets [list " + " ".join(_tcl_word(net) for net in wires) + "]",
                  f"set chain_wire_pf {wire_pf:.9g}",
                  "set chain_fanout_nets [list " + " ".join(_tcl_word(net) for net in fanouts) + "]",
                  f"set chain_fanout_pf {fanout_pf:.9g}"]
    lines.append(f"source {_tcl_word(SCRIPT)}")
    script = folder / "run.tcl"
    script.write_text("\n".join(lines) + "\n")

    log = folder / "sta.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run([binary, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                                  stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  preexec_fn=jobs.parent_death(), timeout=STA_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise ChainError(f"{folder}: sta did not finish in {STA_SECONDS} s") from None
    text = log.read_text(errors="replace")
    figures = parse_sta_log(text, source=str(log))
    if code != 0:
        raise ChainError(f"{folder}: sta exited with {code}")
    return figures


def run_sta_pair(folder, liberty, netlist, top, slew, load, wires=(), wire_pf=0.0, fanouts=(), fanout_pf=0.0):
    """Time the chain, write its SDF, and time it again from the SDF alone in a fresh sta."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "chain.sdf"
    sdf.unlink(missing_ok=True)
    timed = run_sta("time", folder / "sta_time", liberty, netlist, top, sdf, slew, load, wires, wire_pf,
                    fanouts=fanouts, fanout_pf=fanout_pf)
    if not sdf.is_file():
        raise ChainError(f"sta wrote no SDF at {sdf}")
    annotated = run_sta("sdf", folder / "sta_sdf", liberty, netlist, top, sdf)
    check_round_trip(timed, annotated)
    return timed, annotated


def check_round_trip(timed, annotated):
    for edge, side in PATHS:
        if abs(annotated["paths"][edge, side] - timed["paths"][edge, side]) > SDF_TOLERANCE_NS:
            raise ChainError(f"the SDF gives a {edge} {side} path of {annotated['paths'][edge, side]} ns, "
                             f"timing gave {timed['paths'][edge, side]} ns")


def compare(name, labels, timed, spice, bound_pct):
    """A row for each input edge and path side, held against ngspice's delay for the same input edge.

    Each stage's share is its increment less its ngspice delay, in percent of the path's ngspice delay,
    so the shares add up to the path error and the worst share names the stage that makes a miss.
    """
    rows = []
    for edge, side in PATHS:
        path = timed[edge][side]
        reference = spice[edge]["ns"]
        if len(path["stages"]) != len(labels) or len(spice[edge]["stages"]) != len(labels):
            raise ChainError(f"chain {name} has {len(labels)} stages, the {edge} {side} path has "
                             f"{len(path['stages'])} in sta and {len(spice[edge]['stages'])} in ngspice")
        error = 100.0 * (path["ns"] - reference) / reference
        stages = []
        for number, (label, increment, delay) in enumerate(zip(labels, path["stages"], spice[edge]["stages"]), 1):
            stages.append(dict(stage=number, label=label, sta_ns=increment, spice_ns=delay,
                               share_pct=100.0 * (increment - delay) / reference))
        worst = max(stages, key=lambda stage: abs(stage["share_pct"]))
        rows.append(dict(chain=name, edge=edge, side=side, sta_ns=path["ns"], spice_ns=reference,
                         error_pct=error, bound_pct=bound_pct, passed=abs(error) <= bound_pct, stages=stages,
                         worst_stage=worst["label"], worst_share_pct=worst["share_pct"]))
    return rows


def check(rows):
    misses = [row for row in rows if not row["passed"]]
    if misses:
        raise ChainError("; ".join(describe_miss(row) for row in misses), rows)


def describe_miss(row):
    return (f"chain {row['chain']} {row['side']} path from an input {row['edge']} {row['sta_ns']:.6f} ns against "
            f"ngspice {row['spice_ns']:.6f} ns is {row['error_pct']:+.2f} percent, beyond {row['bound_pct']:g}, "
            f"worst stage {row['worst_stage']} at {row['worst_share_pct']:+.2f} points")


def search_load(target, delay, what):
    """The load at which delay(load) meets target, by regula falsi with the Illinois step.

    Returns the load in pF, its delay less the target in ns, and the number of delays taken.
    """
    taken = []

    def measured(load):
        value = delay(load)
        if not math.isfinite(value):
            raise ChainError(f"{what}: the delay at {load * 1e3:.4f} fF is {value}")
        taken.append(load)
        return value - target

    low, high = LOAD_FLOOR_PF, LOAD_START_PF
    miss_low = measured(low)
    if miss_low > MATCH_NS:
        raise ChainError(f"{what}: the driving stage takes {miss_low + target:.6f} ns into {low * 1e3:g} fF, "
                         f"more than the {target:.6f} ns it takes into the pin")
    if abs(miss_low) <= MATCH_NS:
        return low, miss_low, len(taken)
    miss_high = measured(high)
    steps = 0
    while miss_high < -MATCH_NS:
        steps += 1
        if steps > LOAD_STEPS:
            raise ChainError(f"{what}: {high * 1e3:g} fF still gives {miss_high + target:.6f} ns, less than the "
                             f"{target:.6f} ns the driving stage takes into the pin")
        low, miss_low = high, miss_high
        high *= LOAD_GROWTH
        miss_high = measured(high)
    if abs(miss_high) <= MATCH_NS:
        return high, miss_high, len(taken)

    # an end that stays while the other moves twice has its miss halved, so that it cannot stick
    scaled_low, scaled_high = miss_low, miss_high
    moved = None
    while len(taken) < SEARCH_RUNS:
        load = (low * scaled_high - high * scaled_low) / (scaled_high - scaled_low)
        miss = measured(load)
        if abs(miss) <= MATCH_NS:
            return load, miss, len(taken)
        if miss > 0:
            high, miss_high, scaled_high = load, miss, miss
            if moved == "high":
                scaled_low /= 2
            moved = "high"
        else:
            low, miss_low, scaled_low = load, miss, miss
            if moved == "low":
                scaled_high /= 2
            moved = "low"
    raise ChainError(f"{what}: no load within {MATCH_NS * 1e3:g} ps of the target in {SEARCH_RUNS} runs, "
                     f"the bracket is {low * 1e3:.4f} fF at {miss_low + target:.6f} ns to {high * 1e3:.4f} fF "
                     f"at {miss_high + target:.6f} ns")


def written_pins(chain, files):
    """Written capacitance and ranges in fF of the path pin of every stage, from the Liberty holding its cell."""
    try:
        libraries = [liberty.read_library(file) for file in files]
        figures = {}
        for stage in chain.stages:
            holding = [library for library in libraries if stage.cell in library.cell_names()]
            if len(holding) != 1:
                raise ChainError(f"{len(holding)} of the Liberty files hold {stage.cell}, the chain needs one")
            figures[stage.instance] = holding[0].pin_capacitance(stage.cell, stage.path_pin)
    except liberty.LibertyError as error:
        raise ChainError(str(error)) from None
    return figures


def pin_load(chain, number, spice, slew, corner, library, thresholds, folder):
    """Delay-equivalent load of the path pin of one stage after each input edge.

    The chain up to the pin's driving stage runs with the pin replaced by a linear capacitor beside
    the wire capacitance, and the capacitor is searched until the driving stage's 50 percent delay
    meets its delay in the chain run.
    """
    stage = chain.stages[number - 1]
    driven = truncated(chain, number - 1)
    base = Path(folder) / f"{stage.instance}_{stage.path_pin}"
    measured = {}

    def delays(load):
        if load not in measured:
            run = base / f"run{len(measured) + 1:02d}"
            point = spice_point(driven, slew, chain.wire_pf + load, corner, library, thresholds, run)
            measured[load] = spice_figures(point, driven, corner.vdd, source=str(run))
        return measured[load]

    found = {}
    for edge in EDGES:
        target = spice[edge]["stages"][number - 2]
        what = f"pin {stage.instance}/{stage.path_pin} after an input {edge}"
        load, miss, count = search_load(target, lambda load: delays(load)[edge]["stages"][-1], what)
        found[edge] = dict(load_pf=load, miss_ns=miss, runs=count, target_ns=target)
    return number, found


def pin_loads(chain, spice, slew, corner, library, thresholds, folder, jobs=1):
    """Delay-equivalent load of the path pin of every stage after the first, by stage number."""
    numbers = list(range(2, len(chain.stages) + 1))
    arguments = [(chain, number, spice, slew, corner, library, thresholds, folder) for number in numbers]
    if jobs <= 1:
        return dict(pin_load(*values) for values in arguments)

    # one process a pin, because the thread check of each ngspice run reads its process's children
    with ProcessPoolExecutor(max_workers=min(jobs, len(numbers))) as pool:
        return dict(pool.map(pin_load, *zip(*arguments)))


def pin_rows(chain, written, loads):
    """Written figures of every chain pin beside its delay-equivalent load, by input edge."""
    rows = []
    for number, stage in enumerate(chain.stages, 1):
        for edge in EDGES:
            pin_edge = chain.edge_after(number - 1, edge)
            low, high = written[stage.instance][f"{pin_edge}_capacitance_range"]
            row = dict(pin=f"{stage.instance}/{stage.path_pin}", cell=stage.cell, edge=edge, pin_edge=pin_edge,
                       written_ff=written[stage.instance][f"{pin_edge}_capacitance"], low_ff=low, high_ff=high,
                       driver=chain.stages[number - 2].label() if number > 1 else "input source",
                       equivalent_ff=None, place=None, runs=None, miss_ns=None)
            if number in loads:
                found = loads[number][edge]
                equivalent = found["load_pf"] * 1e3
                place = "below" if equivalent < low else "above" if equivalent > high else "inside"
                row.update(equivalent_ff=equivalent, place=place, runs=found["runs"], miss_ns=found["miss_ns"])
            rows.append(row)
    return rows


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def report_text(chain, rows, pins, annotated, slew, load, corner, files, trouble=None, skipped=False):
    sense = "inverting" if chain.inverting else "non-inverting"
    stages = " > ".join(["in"] + [stage.label() for stage in chain.stages] + ["out"])
    wires = (f"wire {chain.wire_pf:g} pF on {', '.join(chain.wires())} in both tools" if chain.wire_pf
             else "no wire capacitance")
    lines = [f"chain {chain.name} ({_relative(chain.netlist)}, {sense}), corner {corner.name} ({corner.kit_corner})",
             stages,
             f"input slew {slew:g} ns, output load {load:g} pF, {wires}"]
    if chain.fanouts:
        loaded = {cell.nets[cell.path_pin] for cell in chain.fanouts}
        lines.append(f"{len(chain.fanouts)} fanout cells on {len(loaded)} nets of the path, {chain.fanout_pf:g} pF "
                     "on each fanout output in both tools")
    lines += ["liberty " + ", ".join(_relative(file) for file in files),
              "",
              "paths, each against the ngspice delay of the same input edge, and the same path timed on a copy of "
              "the libraries without capacitance ranges, which is reported and not gated",
              f"{'input':<7}{'path':<6}{'sta ns':>10}{'ngspice ns':>12}{'error %':>9}{'bound %':>9}  "
              f"{'worst stage':<22}{'share %':>8}  {'result':<8}{'no ranges ns':>12}{'error %':>9}"]
    for row in rows:
        lines.append(f"{row['edge']:<7}{row['side']:<6}{row['sta_ns']:>10.6f}{row['spice_ns']:>12.6f}"
                     f"{row['error_pct']:>+9.2f}{row['bound_pct']:>9.1f}  {row['worst_stage']:<22}"
                     f"{row['worst_share_pct']:>+8.2f}  {'pass' if row['passed'] else 'miss':<8}"
                     f"{row['no_ranges_ns']:>12.6f}{row['no_ranges_pct']:>+9.2f}")

    lines += ["", "stages, the OpenSTA arrival increment and the ngspice 50 percent delay from the stage's input net "
              "to its output net, the share in percent of the path's ngspice delay"]
    for row in rows:
        lines += ["", f"input {row['edge']}, {row['side']} path",
                  f"{'stage':<7}{'instance':<10}{'cell':<16}{'out':<6}{'sta ns':>10}{'ngspice ns':>12}"
                  f"{'diff ns':>11}{'share %':>9}"]
        for stage, entry in zip(chain.stages, row["stages"]):
            out_edge = chain.edge_after(entry["stage"], row["edge"])
            lines.append(f"{entry['stage']:<7}{stage.instance:<10}{stage.cell:<16}{out_edge:<6}"
                         f"{entry['sta_ns']:>10.6f}{entry['spice_ns']:>12.6f}"
                         f"{entry['sta_ns'] - entry['spice_ns']:>+11.6f}{entry['share_pct']:>+9.2f}")

    lines += ["", "delay-equivalent loads: the linear capacitor that, beside the net's wire capacitance, gives the "
              "driving stage the same 50 percent delay in ngspice as the pin does in the chain run, found by "
              f"regula falsi until the delay matches within {MATCH_NS * 1e3:g} ps, with the "
              "stages before the pin driven by the chain's input ramp",
              f"{'pin':<8}{'cell':<16}{'driver':<22}{'input':<7}{'at pin':<7}{'written fF':>10}{'range fF':>18}"
              f"{'equiv fF':>10}  {'place':<8}{'runs':>5}"]
    for pin in pins:
        written = (f"{pin['pin']:<8}{pin['cell']:<16}{pin['driver']:<22}{pin['edge']:<7}{pin['pin_edge']:<7}"
                   f"{pin['written_ff']:>10.4f}{pin['low_ff']:>9.4f}{pin['high_ff']:>9.4f}")
        if pin["driver"] == "input source":
            lines.append(written + "      none  the ideal input source has no delay to match")
        elif skipped:
            lines.append(written + "      none  not searched")
        elif pin["equivalent_ff"] is None:
            lines.append(written + "    failed")
        else:
            lines.append(written + f"{pin['equivalent_ff']:>10.4f}  {pin['place']:<8}{pin['runs']:>5}")
    if trouble:
        lines += ["", f"delay-equivalent loads failed: {trouble}"]
    if skipped:
        lines += ["", "delay-equivalent loads not searched in the ci sample: library.toml sets ci_loads = false "
                  "for this chain, so only make library (zapincap validate --sample all) searches them"]

    if annotated is not None:
        figures = ", ".join(f"{edge} {side} {annotated['paths'][edge, side]:.6f} ns" for edge, side in PATHS)
        lines += ["", "edges are input edges in both tools",
                  f"SDF read back in a fresh sta with no slew or load set: {figures}, no error or warning in "
                  "either log"]
    return "\n".join(lines) + "\n"


def run_chain(name, corner="tt", library=None, liberty=None, runs=RUNS, reports=REPORTS, jobs=1, sample="all"):
    """Rows of one chain, its report written, and ChainError naming the chain when it fails to run.

    The ci sample leaves out the delay-equivalent loads of a chain whose table sets ci_loads = false.
    """
    if not spec.CHAIN_NAME.fullmatch(name):
        raise ChainError(f"chain {name!r}: no such chain, a chain name is lower-case letters, digits and _")
    if sample not in SAMPLES:
        raise ChainError(f"chain {name}: sample {sample!r} is neither ci nor all")
    report = Path(reports) / f"chain_{name}.txt"
    report.unlink(missing_ok=True)
    try:
        return _run_chain(name, corner, library, liberty, Path(runs) / name, report, jobs, sample)
    except ChainError as error:
        raise ChainError(f"chain {name}: {error}", error.rows) from None


def _run_chain(name, corner, library, files, folder, report, jobs, sample):
    try:
        project = spec.load(library)
        point = project.corner(corner)
        models = project.path(project.kit["models"])
        slew, load = verilog.reference_point(project)
    except (spec.SpecError, verilog.VerilogError) as error:
        raise ChainError(str(error)) from None
    if not models.is_file():
        raise ChainError(f"no model library at {models}")
    bound = chain_bound(project.bounds)
    chain = chain_of(project, name)
    searched = sample == "all" or project.chains[name].ci_loads
    own = project.build["own_library"]
    files = [Path(file) for file in (files or [spec.BUILD / "lib" / point.name / f"{own}_{point.name}.lib"])]
    check_liberty(files, point)
    written = written_pins(chain, files)
    if not shutil.which("sta"):
        raise ChainError("sta (OpenSTA) is not on PATH")
    try:
        ngspice.ngspice_binary()
    except ngspice.SessionError as error:
        raise ChainError(str(error)) from None

    timed_figures, annotated = run_sta_pair(folder, files, chain.netlist, chain.top, slew, load,
                                            chain.wires(), chain.wire_pf, chain.fanout_nets(), chain.fanout_pf)
    log = str(folder / "sta_time" / "sta.log")
    check_wires(chain, timed_figures, source=log)
    check_fanouts(chain, timed_figures, source=log)
    timed = stage_increments(chain, timed_figures, source=log)
    try:
        thresholds = kit.read_header(project.path(project.kit["liberty"].format(corner=point.kit_corner)))["thresholds"]
    except kit.KitError as error:
        raise ChainError(str(error)) from None
    spice_run = folder / "spice"
    measured = spice_point(chain, slew, load, point, models, thresholds, spice_run)
    spice = spice_figures(measured, chain, point.vdd, source=str(spice_run))
    rows = compare(name, [stage.label() for stage in chain.stages], timed, spice, bound)
    plain = {(row["edge"], row["side"]): row
             for row in time_without_ranges(chain, files, folder / "no_ranges", slew, load, spice, bound)}
    for row in rows:
        row["loads_left"] = "" if searched else LOADS_LEFT
        row["no_ranges_ns"] = plain[row["edge"], row["side"]]["sta_ns"]
        row["no_ranges_pct"] = plain[row["edge"], row["side"]]["error_pct"]

    # the rows stand when the loads fail, and the chain still fails
    report.parent.mkdir(parents=True, exist_ok=True)
    if not searched:
        report.write_text(report_text(chain, rows, pin_rows(chain, written, {}), annotated, slew, load, point,
                                      files, skipped=True))
        return rows
    try:
        loads = pin_loads(chain, spice, slew, point, models, thresholds, folder / "loads", jobs)
    except ChainError as error:
        report.write_text(report_text(chain, rows, pin_rows(chain, written, {}), annotated, slew, load, point,
                                      files, trouble=str(error)))
        raise ChainError(f"delay-equivalent loads: {error}", rows) from None
    report.write_text(report_text(chain, rows, pin_rows(chain, written, loads), annotated, slew, load, point,
                                  files))
    return rows


def without_ranges(files, folder):
    """Copies of the Liberty files with every capacitance range left out, so that OpenSTA times both path
    sides with the rise and fall capacitance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for file in files:
        lines = Path(file).read_text().splitlines(keepends=True)
        copy = folder / Path(file).name
        if copy in copies:
            raise ChainError(f"two Liberty files are named {copy.name}")
        copy.write_text("".join(line for line in lines if not _range_attribute.match(line)))
        copies.append(copy)
    return copies


def time_without_ranges(chain, files, folder, slew, load, spice, bound):
    """The rows of the chain timed on copies of its libraries without capacitance ranges, against the same
    ngspice run."""
    copies = without_ranges(files, Path(folder) / "liberty")
    figures = run_sta("time", Path(folder) / "sta_time", copies, chain.netlist, chain.top, Path(folder) / "chain.sdf",
                      slew, load, chain.wires(), chain.wire_pf, fanouts=chain.fanout_nets(),
                      fanout_pf=chain.fanout_pf)
    log = str(Path(folder) / "sta_time" / "sta.log")
    check_wires(chain, figures, source=log)
    check_fanouts(chain, figures, source=log)
    timed = stage_increments(chain, figures, source=log)
    return compare(chain.name, [stage.label() for stage in chain.stages], timed, spice, bound)


def chain_names(library=None):
    try:
        names = list(spec.load(library).chains)
    except spec.SpecError as error:
        raise ChainError(str(error)) from None
    if not names:
        raise ChainError("library.toml lists no [[chain]]")
    return names


def run_all(corner="tt", library=None, names=None, liberty=None, runs=RUNS, reports=REPORTS, jobs=1, sample="all"):
    """Rows of every chain, four of each; a chain that fails to run raises after the rest have run."""
    rows = []
    failures = {}
    for name in names or chain_names(library):
        try:
            rows += run_chain(name, corner, library, liberty, runs, reports, jobs, sample)
        except ChainError as error:
            rows += error.rows
            failures[name] = str(error)
    if failures:
        raise ChainError("; ".join(failures.values()), rows, list(failures))
    return rows


def _print_rows(rows):
    for row in rows:
        print(f"chain {row['chain']} {row['edge']} {row['side']} path {row['sta_ns']:.6f} ns against "
              f"{row['spice_ns']:.6f} ns, {row['error_pct']:+.2f} percent, worst stage {row['worst_stage']} "
              f"{row['worst_share_pct']:+.2f} points, {'pass' if row['passed'] else 'miss'}"
              + (f", {row['loads_left']}" if row["loads_left"] else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zapincap.checks.chain",
                                     description="Time the own-cell chains of library.toml in OpenSTA against ngspice.")
    parser.add_argument("--chain", action="append", help="chain to run, repeatable (default: every chain)")
    parser.add_argument("--liberty", action="append",
                        help="Liberty file, repeatable (default: the own library of the corner under build/lib)")
    parser.add_argument("--corner", default="tt", help="corner of library.toml")
    parser.add_argument("--reports", default=str(REPORTS), help="folder of the chain reports")
    parser.add_argument("--jobs", type=int, default=1, help="pins whose delay-equivalent loads run at once")
    parser.add_argument("--sample", choices=SAMPLES, default="ci",
                        help="all searches the loads of every chain, ci skips those of chains with ci_loads = false")
    args = parser.parse_args(argv)
    try:
        rows = run_all(args.corner, names=args.chain, liberty=args.liberty, reports=args.reports, jobs=args.jobs,
                       sample=args.sample)
    except ChainError as error:
        _print_rows(error.rows)
        print(f"chain: {error}", file=sys.stderr)
        return 1
    _print_rows(rows)
    try:
        check(rows)
    except ChainError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
