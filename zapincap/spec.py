import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from zapincap import logic

KITS = ("sky130",)
SEED_NAMES = ("train", "heldout", "candidates", "peer", "learning")
ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build")


class SpecError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    kit_corner: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    library: str
    netlist: str
    inputs: list
    output: str
    function: str
    index_cell: str
    nfet: str
    pfet: str
    probe: str = ""

    @property
    def pins(self):
        return list(self.inputs)


@dataclass
class Chain:
    name: str
    netlist: str
    wire_pf: float = 0.0
    fanout_pf: float | None = None
    ci_loads: bool = True


@dataclass
class Spec:
    root: Path
    kit: dict
    corners: dict
    cells: dict
    build: dict
    ci: dict
    seeds: dict
    bounds: dict
    pending: list = field(default_factory=list)
    chains: dict = field(default_factory=dict)
    source: Path = Path("library.toml")

    def path(self, text):
        return expand(text, self.root)

    def corner(self, name):
        if name not in self.corners:
            raise SpecError(f"unknown corner {name}; library.toml has {', '.join(self.corners)}")
        return self.corners[name]

    def cell(self, name):
        if name not in self.cells:
            raise SpecError(f"unknown cell {name}")
        return self.cells[name]

    def chains_of(self, cells):
        """Names of the chains that instance at least one of cells."""
        return [name for name, chain in self.chains.items()
                if set(netlist_cells(self.path(chain.netlist).read_text(errors="replace"))) & set(cells)]


def expand(text, root=ROOT):
    def variable(match):
        name = match.group(1)
        if name not in os.environ:
            raise SpecError(f"{text} names ${name}, which is not set")
        return os.environ[name]

    expanded = re.sub(r"\$([A-Za-z_][A-Za-z0-9_]*)", variable, text)
    path = Path(expanded)
    return path if path.is_absolute() else root / path


def shown(path):
    """A path from the working folder where it lies inside it, else as it is."""
    path = Path(path)
    try:
        return Path(os.path.abspath(path)).relative_to(Path.cwd())
    except ValueError:
        return path


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def check_temperature(temp, bounds):
    low = bounds["range"]["temp_min_c"]
    high = bounds["range"]["temp_max_c"]
    if not low <= temp <= high:
        raise SpecError(f"temperature {temp} C lies outside the specification's {low} to {high} C")


def check_kit(name):
    if name not in KITS:
        raise SpecError(f"unknown kit {name}; supported: {', '.join(KITS)}")


def read_bounds(root):
    bounds = read_toml(Path(root) / "spec" / "bounds.toml")
    required = {
        "capacitance": ("heldout_pct", "heldout_ff", "kit_median_pct"),
        "path": ("chain_pct",),
        "sampling": ("train_points", "max_train_points", "heldout_points"),
        "range": ("temp_min_c", "temp_max_c"),
    }
    for table, keys in required.items():
        for key in keys:
            if key not in bounds.get(table, {}):
                raise SpecError(f"spec/bounds.toml lacks [{table}] {key}")
    return bounds


def read_pending(root):
    """Rows of signoff/pending as (key, reason), comments and blank lines dropped."""
    path = Path(root) / "signoff" / "pending"
    if not path.is_file():
        raise SpecError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise SpecError(f"{path}:{number}: a row needs a key and a reason: {stripped}")
        rows.append((parts[0], parts[1]))
    return rows


def load(path=None, root=None):
    """The library of path, library.toml of the working folder by default, with its paths, bounds and
    pending list read from the folder of that file unless root names another."""
    path = Path(path) if path else Path("library.toml")
    root = Path(root) if root else path.resolve().parent
    if not path.is_file():
        raise SpecError(f"{path.absolute()} is missing; run in the folder of library.toml or name the file")
    data = read_toml(path)
    for key in ("kit", "corner", "cell", "build"):
        if key not in data:
            raise SpecError(f"{path} lacks [{key}]")
    check_kit(data["kit"].get("name", ""))
    bounds = read_bounds(root)

    corners = {}
    for entry in data["corner"]:
        try:
            corner = Corner(**entry)
        except TypeError as error:
            raise SpecError(f"{path}: corner {entry.get('name')}: {error}") from None
        check_temperature(corner.temp, bounds)
        corners[corner.name] = corner

    cells = {}
    for entry in data["cell"]:
        try:
            cell = Cell(**entry)
        except TypeError as error:
            raise SpecError(f"{path}: cell {entry.get('name')}: {error}") from None
        if cell.library not in ("own", "kit"):
            raise SpecError(f"{path}: cell {cell.name} has library {cell.library}, not own or kit")
        if cell.name in cells:
            raise SpecError(f"{path}: cell {cell.name} is listed twice")
        check_pins(cell, path)
        cells[cell.name] = cell

    for name in data["build"].get("corners", []):
        if name not in corners:
            raise SpecError(f"{path}: build corner {name} is not defined")
    missing = [name for name in SEED_NAMES if not isinstance(data.get("seeds", {}).get(name), int)]
    if missing:
        raise SpecError(f"{path}: [seeds] lacks a whole-number {', '.join(missing)}")
    for name in data.get("ci", {}).get("cells", []):
        if name not in cells:
            raise SpecError(f"{path}: CI cell {name} is not defined")

    return Spec(root=root, kit=data["kit"], corners=corners, cells=cells, build=data["build"],
                ci=data.get("ci", {}), seeds=data.get("seeds", {}), bounds=bounds,
                pending=read_pending(root), chains=read_chains(data.get("chain", []), cells, root, path),
                source=path)


def check_pins(cell, path):
    """The declared inputs, output and function of a cell agree with one another."""
    where = f"{path}: cell {cell.name}"
    if (not isinstance(cell.inputs, list) or not cell.inputs
            or not all(isinstance(name, str) and PIN_NAME.fullmatch(name) for name in cell.inputs)):
        raise SpecError(f"{where}: inputs {cell.inputs!r} is not a list of pin names")
    twice = sorted({name for name in cell.inputs if cell.inputs.count(name) > 1})
    if twice:
        raise SpecError(f"{where}: inputs lists {', '.join(twice)} twice")
    if not isinstance(cell.output, str) or not PIN_NAME.fullmatch(cell.output):
        raise SpecError(f"{where}: output {cell.output!r} is not a pin name")
    if cell.output in cell.inputs:
        raise SpecError(f"{where}: output {cell.output} is also one of its inputs")
    if not isinstance(cell.function, str):
        raise SpecError(f"{where}: function {cell.function!r} is not a Liberty function string")
    try:
        used = logic.names(cell.function)
    except logic.FunctionError as error:
        raise SpecError(f"{where}: {error}") from None
    unknown = [name for name in used if name not in cell.inputs]
    if unknown:
        raise SpecError(f"{where}: function {cell.function!r} reads {', '.join(unknown)}, which inputs "
                        f"{cell.inputs} lacks")
    unused = [name for name in cell.inputs if name not in used]
    if unused:
        raise SpecError(f"{where}: inputs lists {', '.join(unused)}, which function {cell.function!r} never reads")


PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CHAIN_NAME = re.compile(r"[a-z][a-z0-9_]*")
VERILOG_KEYWORDS = ("module", "input", "output", "wire", "endmodule")


def netlist_cells(text):
    """Cell names of the instance statements of a structural Verilog module."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    cells = []
    for statement in text.split(";"):
        words = statement.split()
        if words and words[0] not in VERILOG_KEYWORDS:
            cells.append(words[0])
    return cells


def read_chains(entries, cells, root, path):
    """Timed chains of library.toml, each a structural netlist of own cells."""
    if not isinstance(entries, list):
        raise SpecError(f"{path}: chain must be a list of [[chain]] tables")
    chains = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: chain entry {entry!r} is not a [[chain]] table")
        try:
            chain = Chain(**entry)
        except TypeError as error:
            raise SpecError(f"{path}: chain {entry.get('name')}: {error}") from None
        if not isinstance(chain.name, str) or not CHAIN_NAME.fullmatch(chain.name):
            raise SpecError(f"{path}: chain name {chain.name!r} must be lower-case letters, digits and _")
        if chain.name in chains:
            raise SpecError(f"{path}: chain {chain.name} is listed twice")
        wire = chain.wire_pf
        if isinstance(wire, bool) or not isinstance(wire, (int, float)) or not 0 <= wire < 1:
            raise SpecError(f"{path}: chain {chain.name} has wire_pf {wire!r}, not a capacitance from 0 to 1 pF")
        chain.wire_pf = float(wire)
        fanout = chain.fanout_pf
        if fanout is not None:
            if isinstance(fanout, bool) or not isinstance(fanout, (int, float)) or not 0 < fanout < 1:
                raise SpecError(f"{path}: chain {chain.name} has fanout_pf {fanout!r}, not a capacitance "
                                "above 0 and below 1 pF")
            chain.fanout_pf = float(fanout)
        if not isinstance(chain.ci_loads, bool):
            raise SpecError(f"{path}: chain {chain.name} has ci_loads {chain.ci_loads!r}, not true or false")
        if not isinstance(chain.netlist, str):
            raise SpecError(f"{path}: chain {chain.name} has netlist {chain.netlist!r}, not a path")
        netlist = expand(chain.netlist, root)
        if not netlist.is_file():
            raise SpecError(f"{path}: chain {chain.name} netlist {chain.netlist} is missing")
        for name in netlist_cells(netlist.read_text(errors="replace")):
            if name not in cells:
                raise SpecError(f"{path}: chain {chain.name} instances {name}, which is no cell of library.toml")
            if cells[name].library != "own":
                raise SpecError(f"{path}: chain {chain.name} instances {name}, which is a kit cell, "
                                "and a chain times own cells")
        chains[chain.name] = chain
    return chains


class BuildError(RuntimeError):
    pass


LIBRARY_PREFIXES = {"own_cells": "own", "kit_cells": "kit"}
_measured = re.compile(r"[0-9](?:\.[0-9]+)?\s*(?:%|percent\b|fF\b)")


def left_out(spec):
    """(cell, corner) pairs that signoff/pending leaves out of the written libraries.

    own_cells:liberty:CELL/CORNER/present leaves out an own cell, kit_cells:liberty:CELL/CORNER/present
    a kit cell, and own_cells:liberty:CORNER/present or kit_cells:liberty:CORNER/present every cell of
    that library at the corner. Each such row must give the measured miss in its reason.
    """
    cells = set()
    for key, reason in spec.pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "liberty":
            continue
        if parts[0] not in LIBRARY_PREFIXES:
            raise BuildError(f"signoff/pending row {key}: a liberty row names own_cells or kit_cells")
        which = LIBRARY_PREFIXES[parts[0]]
        if len(parts) != 3 or not parts[2].endswith("/present"):
            raise BuildError(f"signoff/pending row {key} is not NAME:liberty:CELL/CORNER/present")
        item = parts[2].split("/")[:-1]
        if len(item) not in (1, 2) or not all(item):
            raise BuildError(f"signoff/pending row {key} names no cell and corner")
        corner = item[-1]
        if corner not in spec.corners:
            raise BuildError(f"signoff/pending row {key} names corner {corner}, which library.toml lacks")
        if len(item) == 2:
            name = item[0]
            if name not in spec.cells:
                raise BuildError(f"signoff/pending row {key} names cell {name}, which library.toml lacks")
            if spec.cell(name).library != which:
                raise BuildError(f"signoff/pending row {key} names {name}, which is not a {which} cell")
            chosen = [name]
        else:
            chosen = [name for name, cell in spec.cells.items() if cell.library == which]
        if not _measured.search(reason):
            raise BuildError(f"signoff/pending row {key} gives no measured figure for its miss")
        cells.update((name, corner) for name in chosen)
    return cells
