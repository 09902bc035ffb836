import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from zapincap import jobs
from zapincap.views import liberty

ROOT = Path(__file__).resolve().parents[2]
WATCHDOG_SECONDS = 600
SCRATCH_ROOT = "/tmp"
ABC_TERMINAL = "xterm"
TOP = "zc_link_top"
MAPPING_DESIGN = ROOT / "tests" / "cases" / "map_gates.v"
MAPPING_TOP = "map_gates"
MAPPING_SCRIPT = ROOT / "sta" / "mapping.tcl"
CLASSIC_SCRIPT = "+strash;dch,-f;map,-M,1;topo"

_identifier = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
_error = re.compile(r"\b(ERROR|Error)\b")
_warning = re.compile(r"\bwarnings?\b", re.IGNORECASE)
_refusal = re.compile(r"Library with only (\d+) cell classes cannot be used")
_abc_status = re.compile(r"ABC failed with status ([0-9A-Fa-f]+)\b")

# warning lines that a mapping run prints for every design
_mapping_allowed = (
    # scorr in the abc script warns when the logic handed to abc holds no flop, as in every run without -dff
    re.compile(r"^ABC: Warning: The network is combinational"),
)

# abc says so for every library without a buffer cell, and map_design allows it only for such a library
_no_buffer = re.compile(r"^ABC: Warnings: genlib library reader cannot detect the buffer gate\.$")

_sta_trouble = re.compile(r"\b(error|warnings?)\b", re.IGNORECASE)
_sta_count = re.compile(r"^mapping:\s*(instances|endpoints)\s*=\s*(\d+)$")
_sta_cell = re.compile(r"^mapping:\s*cell\s+(\S+)\s*=\s*(\d+)$")


class YosysError(RuntimeError):
    pass


def yosys_binary():
    path = shutil.which("yosys")
    if not path:
        raise YosysError("yosys is not on PATH")
    return path


def _name(text):
    return text if _identifier.fullmatch(text) else f"\\{text} "


def link_netlist(library):
    """Structural Verilog with one instance of every cell of the library."""
    ports = []
    body = []
    for cell in library.cell_names():
        connections = []
        for direction in ("input", "inout", "output"):
            for pin in library.pins(cell, direction):
                net = f"{cell}_{pin}"
                ports.append((direction, net))
                connections.append(f".{_name(pin)}({_name(net)})")
        if not connections:
            raise YosysError(f"cell {cell} of {library.name} has no signal pin")
        body.append(f"  {_name(cell)} {_name('u_' + cell)} ({', '.join(connections)});")
    if not body:
        raise YosysError(f"library {library.name} has no cell")
    lines = [f"module {TOP} ({', '.join(_name(net) for _, net in ports)});"]
    lines += [f"  {direction} {_name(net)};" for direction, net in ports]
    lines += body
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run(folder, script, watchdog=None):
    """Run one Yosys script in folder and return its log text."""
    watchdog = WATCHDOG_SECONDS if watchdog is None else watchdog
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "script.ys").write_text(script)
    log = folder / "yosys.log"
    # abc keeps scratch files and a shared library cache under TMPDIR, so each run gets its own
    with tempfile.TemporaryDirectory(prefix="zc", dir=SCRATCH_ROOT) as scratch:
        try:
            result = subprocess.run([yosys_binary(), "-s", "script.ys"], cwd=folder, capture_output=True,
                                    text=True, timeout=watchdog, env=_environment(scratch),
                                    stdin=subprocess.DEVNULL, preexec_fn=jobs.parent_death())
        except subprocess.TimeoutExpired:
            raise YosysError(f"yosys in {folder} did not finish within {watchdog} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if _error.search(line) or _refusal.search(line)]
        lines = lines or text.splitlines()[-3:]
        # yosys prints the exit status of yosys-abc in hex, so B is a crash on signal 11
        for match in _abc_status.finditer(text):
            lines.append(f"yosys-abc wait status {int(match.group(1), 16)}")
        message = f"yosys in {folder} ended with code {result.returncode}: {' | '.join(lines)}"
        refusal = _refusal.search(text)
        if refusal:
            message = f"the library has only {refusal.group(1)} cell classes, too few for ABC, and {message}"
        raise YosysError(message)
    return text


def _environment(scratch):
    environment = dict(os.environ)
    environment["TMPDIR"] = str(scratch)
    # yosys-abc reads its commands through readline, which on a dumb or unset terminal waits for ever on a
    # command line longer than the screen, so the scratch folder's path is kept short and the terminal is
    # one that readline drives
    environment["TERM"] = ABC_TERMINAL
    return environment


def _trouble(text, allowed=()):
    found = []
    for line in text.splitlines():
        if _error.search(line) or (_warning.search(line) and not any(pattern.search(line) for pattern in allowed)):
            found.append(line.strip())
    return found


def _module_cells(json_path, module):
    design = json.loads(Path(json_path).read_text())
    modules = design.get("modules", {})
    if module not in modules:
        raise YosysError(f"{json_path} holds no module {module}")
    return modules, [cell["type"] for cell in modules[module]["cells"].values()]


def link_check(library_path, folder):
    """Link a netlist of every cell of a library in Yosys, failing on any error or warning line."""
    library_path = Path(library_path).resolve()
    library = liberty.read_library(library_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.v").write_text(link_netlist(library))
    script = (f'read_liberty -lib "{library_path}"\n'
              "read_verilog netlist.v\n"
              f"hierarchy -check -top {TOP}\n"
              "write_json linked.json\n")
    text = run(folder, script)
    trouble = _trouble(text)
    if trouble:
        raise YosysError(f"yosys printed errors or warnings linking {library_path.name}: {' | '.join(trouble)}")

    modules, types = _module_cells(folder / "linked.json", TOP)
    names = set(library.cell_names())
    strangers = sorted({kind for kind in types if kind not in names})
    if strangers:
        raise YosysError(f"linked netlist holds cells that are not in {library_path.name}: {strangers}")
    missing = sorted(names - set(types))
    if missing:
        raise YosysError(f"linked netlist lacks cells of {library_path.name}: {missing}")
    for name in names:
        if "blackbox" not in modules.get(name, {}).get("attributes", {}):
            raise YosysError(f"yosys did not read {name} from {library_path.name} as a library cell")
    return {"cells": Counter(types)}


def _has_sequential(library):
    return any(cell.children("ff") or cell.children("latch") for cell in library.group.children("cell"))


def _bare(function):
    text = re.sub(r"\s+", "", function)
    while text.startswith("(") and text.endswith(")") and _balanced(text[1:-1]):
        text = text[1:-1]
    return text


def _balanced(text):
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


def _single_input_cells(library, forms):
    found = []
    for name in library.cell_names():
        cell = library.cell(name)
        inputs = library.pins(name, "input")
        outputs = [pin for pin in cell.children("pin") if pin.value("direction") == "output"]
        if len(inputs) != 1 or len(outputs) != 1 or library.pins(name, "inout"):
            continue
        function = outputs[0].optional_value("function")
        if (function is not None and _bare(function) in {form.format(pin=inputs[0]) for form in forms}
                and outputs[0].optional_value("three_state") is None
                and (cell.optional_value("dont_use") or "false").lower() != "true"):
            found.append(name)
    return found


def buffer_cells(library):
    """Cells with one input and one output whose function is that input, neither tri-state nor dont_use."""
    return _single_input_cells(library, ("{pin}",))


def inverter_cells(library):
    """Cells with one input and one output whose function is that input inverted, neither tri-state nor dont_use."""
    return _single_input_cells(library, ("!{pin}", "{pin}'", "!({pin})", "({pin})'"))


def map_design(library_path, verilog_paths, top, folder, abc_script=None):
    """Map a design with synth, dfflibmap and abc -liberty, and list the cells left unmapped."""
    library_path = Path(library_path).resolve()
    library = liberty.read_library(library_path)
    sources = [Path(path).resolve() for path in ([verilog_paths] if isinstance(verilog_paths, (str, Path))
                                                 else verilog_paths)]
    for source in sources:
        if not source.is_file():
            raise YosysError(f"design source {source} does not exist")
    folder = Path(folder)
    for name in ("mapped.json", "mapped.v"):
        (folder / name).unlink(missing_ok=True)

    lines = [f'read_liberty -lib "{library_path}"']
    lines += [f'read_verilog "{source}"' for source in sources]
    lines.append(f"synth -top {top}")
    # dfflibmap stops with an error on a design flop that the library cannot hold, so it runs only for a
    # library with flops, and a flop left over is reported as unmapped
    if _has_sequential(library):
        lines.append(f'dfflibmap -liberty "{library_path}"')
    abc = f'abc -liberty "{library_path}"'
    if abc_script:
        abc += f' -script "{abc_script}"'
    lines += [abc, "opt_clean", "check -assert", f"hierarchy -check -top {top}", "write_json mapped.json",
              "write_verilog -noattr -noexpr mapped.v"]
    try:
        text = run(folder, "\n".join(lines) + "\n")
    except YosysError as error:
        raise YosysError(f"mapping {top} to {library_path.name}: {error}") from None
    allowed = _mapping_allowed if buffer_cells(library) else _mapping_allowed + (_no_buffer,)
    trouble = _trouble(text, allowed)
    if trouble:
        raise YosysError(f"yosys printed errors or warnings mapping {top} to {library_path.name}: "
                         f"{' | '.join(trouble)}")

    _, types = _module_cells(folder / "mapped.json", top)
    names = set(library.cell_names())
    cells = Counter(types)
    unmapped = sorted(kind for kind in cells if kind not in names)
    return {"cells": cells, "unmapped": unmapped}


def _output_bits(json_path, module):
    modules, _ = _module_cells(json_path, module)
    return sum(len(port["bits"]) for port in modules[module].get("ports", {}).values()
               if port.get("direction") == "output")


def _tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        raise YosysError(f"path {text} holds a character that the sta script cannot take")
    return text


def parse_sta_log(text, source="sta log"):
    """Counts from the 'mapping:' lines of a log with no error or warning."""
    figures = {"cells": Counter()}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _sta_trouble.search(stripped):
            raise YosysError(f"{source}:{number}: sta reported: {stripped}")
        if not stripped.startswith("mapping:"):
            continue
        count = _sta_count.match(stripped)
        cell = _sta_cell.match(stripped)
        if count:
            name, value = count.group(1), int(count.group(2))
            if name in figures:
                raise YosysError(f"{source}:{number}: {name} printed twice")
            figures[name] = value
        elif cell:
            name, value = cell.group(1), int(cell.group(2))
            if name in figures["cells"]:
                raise YosysError(f"{source}:{number}: cell {name} printed twice")
            figures["cells"][name] = value
        else:
            raise YosysError(f"{source}:{number}: garbled mapping line: {stripped}")
    missing = [name for name in ("instances", "endpoints") if name not in figures]
    if missing:
        raise YosysError(f"{source}: no mapping line for {', '.join(missing)}")
    if sum(figures["cells"].values()) != figures["instances"]:
        raise YosysError(f"{source}: cell counts add up to {sum(figures['cells'].values())}, "
                         f"not to {figures['instances']} instances")
    return figures


def sta_check(library_path, netlist, top, folder, binary=None, watchdog=WATCHDOG_SECONDS):
    """Read a mapped netlist in OpenSTA against one library and time it, failing on any error or warning."""
    binary = binary or shutil.which("sta")
    if not binary:
        raise YosysError("sta (OpenSTA) is not on PATH")
    for path, what in ((library_path, "Liberty file"), (netlist, "mapped netlist")):
        if not Path(path).is_file():
            raise YosysError(f"{what} {path} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text(f"set mapping_liberty {_tcl_word(Path(library_path).resolve())}\n"
                      f"set mapping_netlist {_tcl_word(Path(netlist).resolve())}\n"
                      f"set mapping_top {_tcl_word(top)}\n"
                      f"source {_tcl_word(MAPPING_SCRIPT)}\n")

    log = folder / "sta.log"
    log.unlink(missing_ok=True)
    try:
        with open(log, "w") as out:
            code = subprocess.run([binary, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                                  stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  preexec_fn=jobs.parent_death(), timeout=watchdog).returncode
    except subprocess.TimeoutExpired:
        raise YosysError(f"{folder}: sta did not finish within {watchdog} s") from None
    if not log.is_file():
        raise YosysError(f"{folder}: sta left no log")
    figures = parse_sta_log(log.read_text(errors="replace"), source=str(log))
    if code != 0:
        raise YosysError(f"{folder}: sta exited with {code}")
    return figures


def mapping_check(library_path, folder, design=MAPPING_DESIGN, top=MAPPING_TOP):
    """Map a design to one library in Yosys and ABC and read the mapped netlist back in OpenSTA."""
    library_path = Path(library_path).resolve()
    try:
        library = liberty.read_library(library_path)
        classic = not (buffer_cells(library) and inverter_cells(library))
    except liberty.LibertyError as error:
        raise YosysError(f"cannot read the library: {error}") from None
    folder = Path(folder)

    # the default abc script crashes yosys-abc (signal 11 in &nf) on a library without a buffer or
    # without an inverter cell, so such a library maps with the classic mapper
    mapped = map_design(library_path, design, top, folder / "yosys", CLASSIC_SCRIPT if classic else None)
    cells = mapped["cells"]
    if mapped["unmapped"]:
        raise YosysError(f"mapping {top} to {library_path.name} left cells that are not in the library: "
                         f"{mapped['unmapped']}")
    if not cells:
        raise YosysError(f"mapping {top} to {library_path.name} gave no cell")

    netlist = folder / "yosys" / "mapped.v"
    if not netlist.is_file():
        raise YosysError(f"yosys wrote no mapped netlist at {netlist}")
    timed = sta_check(library_path, netlist, top, folder / "sta")
    if timed["cells"] != cells:
        raise YosysError(f"sta read {dict(sorted(timed['cells'].items()))} from {netlist}, "
                         f"yosys mapped {dict(sorted(cells.items()))}")
    outputs = _output_bits(folder / "yosys" / "mapped.json", top)
    if timed["endpoints"] != outputs:
        raise YosysError(f"sta timed paths to {timed['endpoints']} endpoints of {top}, which has {outputs} outputs")
    return {"cells": cells, "instances": sum(cells.values())}
