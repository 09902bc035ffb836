import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from zapincap import spec
from zapincap.logic import FunctionError, evaluate
from zapincap.sim import cells as cellmod
from zapincap.sim import deck, ngspice
from zapincap.sim import models as modelmod
from zapincap.sim.cells import SUPPLIES
from zapincap.views import kit, verilog

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "chain.sp"
SCRIPT = ROOT / "sta" / "chain.tcl"
CHAINS = {"inverters": ROOT / "sta" / "chain.v", "gates": ROOT / "sta" / "chain_gates.v"}
RUNS = ROOT / "build" / "chain"
REPORTS = ROOT / "build" / "reports"

STA_SECONDS = 300
SETTLED_SHARE = 0.01

# rounding of the six-decimal SDF delay of each stage and of both printed figures
SDF_TOLERANCE_NS = 1e-5

SPICE_NAMES = ("rise_ns", "fall_ns", "out_before_rise", "out_before_fall", "out_at_end")
STA_NAMES = ("max_ns", "max_edge", "min_ns", "min_edge")
EDGES = ("rise", "fall")

CONSTANTS = {"1'b1": "vpwr", "1'b0": "vgnd"}
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"

_chain_line = re.compile(r"^chain:\s*([a-z_]+)\s*=\s*(\S+)\s*$")
_trouble = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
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

    def spice_line(self):
        nets = [SUPPLIES[port] if port in SUPPLIES else CONSTANTS.get(self.nets[port], self.nets[port])
                for port in self.ports]
        return f"x{self.instance} {' '.join(nets)} {self.cell}"


@dataclass
class Chain:
    name: str
    netlist: Path
    top: str
    stages: list
    inverting: bool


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
    if len(on_nets) > 1:
        raise ChainError(f"{source}:{line}: {instance} has {' and '.join(on_nets)} on nets, but a stage has one "
                         "input on the path and each side input tied to 1'b1 or 1'b0")
    ports = subcircuit_ports(project.path(cell.netlist), cell)
    return Stage(line=line, instance=instance, cell=name, inputs=list(cell.inputs), output=cell.output,
                 function=cell.function, nets=dict(nets), path_pin=on_nets[0], ports=ports,
                 subcircuit=project.path(cell.netlist))


def _path(stages, declared, source):
    """Stages in order from in to out, each net driven once and feeding at most one stage."""
    for stage in stages:
        for pin in stage.inputs + [stage.output]:
            net = stage.nets[pin]
            if net not in CONSTANTS and net not in declared:
                raise ChainError(f"{source}:{stage.line}: net {net} on pin {pin} of {stage.instance} is not declared")

    drivers = {"in": "the input port"}
    for stage in stages:
        net = stage.nets[stage.output]
        if net in drivers:
            raise ChainError(f"{source}:{stage.line}: net {net} is driven twice, by {drivers[net]} "
                             f"and by {stage.instance}")
        drivers[net] = stage.instance
    readers = {}
    for stage in stages:
        net = stage.nets[stage.path_pin]
        if net not in drivers:
            raise ChainError(f"{source}:{stage.line}: net {net} on pin {stage.path_pin} of {stage.instance} "
                             "has no driver")
        if net in readers:
            raise ChainError(f"{source}:{stage.line}: net {net} feeds both {readers[net].instance} and "
                             f"{stage.instance}, a chain stage drives one load")
        readers[net] = stage
    if "out" not in drivers:
        raise ChainError(f"{source}: no stage drives out")
    if "out" in readers:
        raise ChainError(f"{source}: out feeds {readers['out'].instance}, the output port must end the path")

    path = []
    net = "in"
    while net != "out":
        if net not in readers:
            raise ChainError(f"{source}: net {net} feeds no stage, so the path from in ends before out")
        path.append(readers[net])
        net = readers[net].nets[readers[net].output]
    stray = [stage.instance for stage in stages if stage not in path]
    if stray:
        raise ChainError(f"{source}: {', '.join(stray)} not on the path from in to out")
    return path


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


def read_chain(name, netlist, project):
    """The chain of a structural netlist of own cells, with its sense from the cell functions."""
    netlist = Path(netlist)
    source = _relative(netlist)
    if not netlist.is_file():
        raise ChainError(f"no netlist at {source}")
    statements = _statements(netlist.read_text(errors="replace"), source)
    top, declared, instances = _module_statements(statements, source)
    stages = [_stage(*instance, project, source) for instance in instances]
    path = _path(stages, declared, source)
    inverting = False
    for stage in path:
        inverting ^= _inverts(stage, source)
    return Chain(name=name, netlist=netlist, top=top, stages=path, inverting=inverting)


def deck_text(chain, slew, load, corner, models, thresholds):
    if not slew > 0 or not load > 0:
        raise ChainError(f"slew {slew} ns and load {load} pF must be positive")
    try:
        rise_ramp = slew / deck.slew_window(thresholds, "rise")[0]
        fall_ramp = slew / deck.slew_window(thresholds, "fall")[0]
    except deck.DeckError as error:
        raise ChainError(str(error)) from None
    ramp = max(rise_ramp, fall_ramp)

    # settling allowance in ns, held to account by the output levels measured before each edge
    settle = 2.0 + 2 * ramp + 100.0 * load
    rise_start = 0.1
    rise_end = rise_start + rise_ramp
    fall_start = rise_end + settle
    fall_end = fall_start + fall_ramp
    settled = fall_end + settle
    step = min(0.001, min(rise_ramp, fall_ramp) / 50)

    # a measure at the very end of the run can fall out of interval by rounding
    stop = settled + 10 * step

    subcircuits = list(dict.fromkeys(stage.subcircuit for stage in chain.stages))
    stages = " > ".join(["in"] + [stage.cell for stage in chain.stages] + ["out"])
    values = dict(chain=chain.name, stages=stages, models=models,
                  includes="\n".join(f'.include "{file}"' for file in subcircuits),
                  instances="\n".join(stage.spice_line() for stage in chain.stages),
                  out_after_rise="fall" if chain.inverting else "rise",
                  out_after_fall="rise" if chain.inverting else "fall",
                  temperature=f"{corner.temp:g}", supply=f"{corner.vdd:g}", half=f"{corner.vdd / 2:g}",
                  load=f"{load:.9g}", rise_start=f"{rise_start:.9g}", rise_end=f"{rise_end:.9g}",
                  fall_start=f"{fall_start:.9g}", fall_end=f"{fall_end:.9g}", settled=f"{settled:.9g}",
                  stop=f"{stop:.9g}", step=f"{step:.9g}")
    return DECK.read_text().format(**values)


def run_spice(chain, slew, load, corner, library, thresholds, folder):
    """Delays of the chain with the FET part of the corner's process section of library."""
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
        session = ngspice.run_session(folder, text, SPICE_NAMES)
    except ngspice.SessionError as error:
        raise ChainError(f"ngspice chain run failed: {error}") from None
    if len(session.points) != 1:
        raise ChainError(f"{folder}: expected one point, got {len(session.points)}")
    return spice_delays(session.points[0], corner.vdd, chain.inverting, source=str(folder))


def spice_delays(point, supply, inverting, source="ngspice"):
    """Delays from the input rise and fall of a chain run whose output settled at each rail."""

    # a stage still moving when the next edge starts would shift that edge's delay
    limit = SETTLED_SHARE * supply
    low = supply if inverting else 0.0
    for name, level in (("out_before_rise", low), ("out_before_fall", supply - low), ("out_at_end", low)):
        if abs(point[name] - level) > limit:
            raise ChainError(f"{source}: {name} is {point[name]:g} V, more than {limit:g} V from {level:g} V")
    for edge in EDGES:
        if not point[f"{edge}_ns"] > 0:
            raise ChainError(f"{source}: {edge} delay {point[f'{edge}_ns']} ns is not positive")
    return {edge: point[f"{edge}_ns"] for edge in EDGES}


def parse_sta_log(text, source="sta log"):
    """Figures from 'chain: name = value' lines of a log with no error or warning."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _trouble.search(stripped):
            raise ChainError(f"{source}:{number}: sta reported: {stripped}")
        if not stripped.startswith("chain:"):
            continue
        match = _chain_line.match(stripped)
        if not match:
            raise ChainError(f"{source}:{number}: garbled chain line: {stripped}")
        name, raw = match.groups()
        if name not in STA_NAMES:
            raise ChainError(f"{source}:{number}: unexpected chain figure {name}")
        if name in figures:
            raise ChainError(f"{source}:{number}: {name} printed twice")
        if name.endswith("_edge"):
            if raw not in EDGES:
                raise ChainError(f"{source}:{number}: {name} must be rise or fall, not {raw}")
            figures[name] = raw
            continue
        try:
            value = float(raw)
        except ValueError:
            raise ChainError(f"{source}:{number}: {name} is not a number: {raw}") from None
        if not math.isfinite(value) or value <= 0:
            raise ChainError(f"{source}:{number}: {name} must be a positive delay, not {raw}")
        figures[name] = value
    missing = [name for name in STA_NAMES if name not in figures]
    if missing:
        raise ChainError(f"{source}: no chain line for {', '.join(missing)}")
    if figures["max_ns"] < figures["min_ns"]:
        raise ChainError(f"{source}: max path {figures['max_ns']} ns is shorter than min path {figures['min_ns']} ns")
    return figures


def _tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        raise ChainError(f"path {text} holds a character that the sta script cannot take")
    return text


def run_sta(step, folder, liberty, netlist, top, sdf, slew=None, load=None, binary=None):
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
        lines += [f"set chain_slew_ns {slew:.9g}", f"set chain_load_pf {load:.9g}"]
    lines.append(f"source {_tcl_word(SCRIPT)}")
    script = folder / "run.tcl"
    script.write_text("\n".join(lines) + "\n")

    log = folder / "sta.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run([binary, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                                  stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=STA_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise ChainError(f"{folder}: sta did not finish in {STA_SECONDS} s") from None
    text = log.read_text(errors="replace")
    figures = parse_sta_log(text, source=str(log))
    if code != 0:
        raise ChainError(f"{folder}: sta exited with {code}")
    return figures


def run_sta_pair(folder, liberty, netlist, top, slew, load):
    """Time the chain, write its SDF, and time it again from the SDF alone in a fresh sta."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "chain.sdf"
    sdf.unlink(missing_ok=True)
    timed = run_sta("time", folder / "sta_time", liberty, netlist, top, sdf, slew, load)
    if not sdf.is_file():
        raise ChainError(f"sta wrote no SDF at {sdf}")
    annotated = run_sta("sdf", folder / "sta_sdf", liberty, netlist, top, sdf)
    check_round_trip(timed, annotated)
    return timed, annotated


def check_round_trip(timed, annotated):
    for side in ("max", "min"):
        if annotated[f"{side}_edge"] != timed[f"{side}_edge"] or \
                abs(annotated[f"{side}_ns"] - timed[f"{side}_ns"]) > SDF_TOLERANCE_NS:
            raise ChainError(f"the SDF gives a {side} path of {annotated[f'{side}_ns']} ns ({annotated[f'{side}_edge']}), "
                             f"timing gave {timed[f'{side}_ns']} ns ({timed[f'{side}_edge']})")


def compare(name, timed, spice, bound_pct):
    """Rows for the max and min path, max against the slower ngspice input edge and min against the faster.

    Both tools name a delay by its input edge, so the pairing holds for an inverting and a
    non-inverting chain alike.
    """
    slower = max(EDGES, key=lambda edge: spice[edge])
    faster = min(EDGES, key=lambda edge: spice[edge])

    # sta may pick the other edge only where the two ngspice edges lie within the bound of each other,
    # because an edge taken from the wrong table can otherwise pass on magnitude alone
    spread = 100.0 * (spice[slower] - spice[faster]) / spice[slower]
    rows = []
    for side, edge in (("max", slower), ("min", faster)):
        reference = spice[edge]
        error = 100.0 * (timed[f"{side}_ns"] - reference) / reference
        edge_agrees = timed[f"{side}_edge"] == edge or spread <= bound_pct
        rows.append(dict(chain=name, side=side, sta_ns=timed[f"{side}_ns"], sta_edge=timed[f"{side}_edge"],
                         spice_ns=reference, spice_edge=edge, error_pct=error, bound_pct=bound_pct,
                         edge_agrees=edge_agrees, passed=abs(error) <= bound_pct and edge_agrees))
    return rows


def check(rows):
    misses = [row for row in rows if not row["passed"]]
    if misses:
        raise ChainError("; ".join(describe_miss(row) for row in misses), rows)


def describe_miss(row):
    if abs(row["error_pct"]) > row["bound_pct"]:
        return (f"chain {row['chain']} {row['side']} path {row['sta_ns']:.6f} ns against ngspice "
                f"{row['spice_ns']:.6f} ns is {row['error_pct']:+.2f} percent, beyond {row['bound_pct']:g}")
    return (f"chain {row['chain']} {row['side']} path starts on the input {row['sta_edge']} in sta and on the "
            f"input {row['spice_edge']} in ngspice, whose edges differ by more than {row['bound_pct']:g} percent")


def report_text(chain, rows, spice, annotated, slew, load, corner, liberty):
    sense = "inverting" if chain.inverting else "non-inverting"
    out_after = {"rise": "fall" if chain.inverting else "rise", "fall": "rise" if chain.inverting else "fall"}
    stages = " > ".join(["in"] + [f"{stage.instance} {stage.cell}" for stage in chain.stages] + ["out"])
    lines = [f"chain {chain.name} ({_relative(chain.netlist)}, {sense}), corner {corner.name} ({corner.kit_corner})",
             stages,
             f"input slew {slew:g} ns, output load {load:g} pF",
             "liberty " + ", ".join(_relative(file) for file in liberty),
             f"ngspice delay from the input rise to the output {out_after['rise']} {spice['rise']:.6f} ns, "
             f"from the input fall to the output {out_after['fall']} {spice['fall']:.6f} ns",
             "",
             f"{'path':<6}{'sta ns':>11}  {'edge':<6}{'ngspice ns':>11}  {'edge':<6}{'error %':>9}{'bound %':>9}  result"]
    for row in rows:
        lines.append(f"{row['side']:<6}{row['sta_ns']:>11.6f}  {row['sta_edge']:<6}{row['spice_ns']:>11.6f}  "
                     f"{row['spice_edge']:<6}{row['error_pct']:>+9.2f}{row['bound_pct']:>9.1f}  "
                     f"{'pass' if row['passed'] else 'miss'}")
    lines += ["",
              "edges are input edges in both tools",
              f"SDF read back in a fresh sta with no slew or load set: max {annotated['max_ns']:.6f} ns "
              f"({annotated['max_edge']}), min {annotated['min_ns']:.6f} ns ({annotated['min_edge']}), "
              "no error or warning in either log"]
    return "\n".join(lines) + "\n"


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_chain(name, corner="tt", library=None, liberty=None, runs=RUNS, reports=REPORTS):
    """Rows of one chain, its report written, and ChainError naming the chain when it fails to run."""
    report = Path(reports) / f"chain_{name}.txt"
    report.unlink(missing_ok=True)
    try:
        return _run_chain(name, corner, library, liberty, Path(runs) / name, report)
    except ChainError as error:
        raise ChainError(f"chain {name}: {error}") from None


def _run_chain(name, corner, library, liberty, folder, report):
    if name not in CHAINS:
        raise ChainError(f"no such chain, the chains are {', '.join(CHAINS)}")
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
    chain = read_chain(name, CHAINS[name], project)
    own = project.build["own_library"]
    liberty = [Path(file) for file in (liberty or [ROOT / "build" / "lib" / point.name / f"{own}_{point.name}.lib"])]
    check_liberty(liberty, point)
    if not shutil.which("sta"):
        raise ChainError("sta (OpenSTA) is not on PATH")
    try:
        ngspice.ngspice_binary()
    except ngspice.SessionError as error:
        raise ChainError(str(error)) from None

    timed, annotated = run_sta_pair(folder, liberty, chain.netlist, chain.top, slew, load)
    try:
        thresholds = kit.read_header(project.path(project.kit["liberty"].format(corner=point.kit_corner)))["thresholds"]
    except kit.KitError as error:
        raise ChainError(str(error)) from None
    spice = run_spice(chain, slew, load, point, models, thresholds, folder / "spice")
    rows = compare(name, timed, spice, bound)

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(chain, rows, spice, annotated, slew, load, point, liberty))
    return rows


def run_all(corner="tt", library=None, names=None, liberty=None, runs=RUNS, reports=REPORTS):
    """Rows of every chain, max then min of each; a chain that fails to run raises after the rest have run."""
    rows = []
    failures = {}
    for name in names or CHAINS:
        try:
            rows += run_chain(name, corner, library, liberty, runs, reports)
        except ChainError as error:
            failures[name] = str(error)
    if failures:
        raise ChainError("; ".join(failures.values()), rows, list(failures))
    return rows


def _print_rows(rows):
    for row in rows:
        print(f"chain {row['chain']} {row['side']} path {row['sta_ns']:.6f} ns ({row['sta_edge']}) against "
              f"{row['spice_ns']:.6f} ns ({row['spice_edge']}), {row['error_pct']:+.2f} percent, "
              f"{'pass' if row['passed'] else 'miss'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zapincap.checks.chain",
                                     description="Time the own-cell chains in OpenSTA against ngspice.")
    parser.add_argument("--chain", action="append", choices=list(CHAINS),
                        help="chain to run, repeatable (default: every chain)")
    parser.add_argument("--liberty", action="append",
                        help="Liberty file, repeatable (default: the own library of the corner under build/lib)")
    parser.add_argument("--corner", default="tt", help="corner of library.toml")
    parser.add_argument("--reports", default=str(REPORTS), help="folder of the chain reports")
    args = parser.parse_args(argv)
    try:
        rows = run_all(args.corner, names=args.chain, liberty=args.liberty, reports=args.reports)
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
