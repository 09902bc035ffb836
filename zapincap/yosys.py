import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from zapincap import liberty

WATCHDOG_SECONDS = 600
TOP = "zc_link_top"

_identifier = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
_error = re.compile(r"\b(ERROR|Error)\b")
_warning = re.compile(r"\bwarning\b", re.IGNORECASE)
_refusal = re.compile(r"cell classes cannot be used")
_abc_status = re.compile(r"ABC failed with status ([0-9A-Fa-f]+)\b")

# warning lines that a mapping run prints for every design
_mapping_allowed = (
    # scorr in the abc script warns when the logic handed to abc holds no flop, as in every run without -dff
    re.compile(r"^ABC: Warning: The network is combinational"),
)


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


def run(folder, script, watchdog=WATCHDOG_SECONDS):
    """Run one Yosys script in folder and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "script.ys").write_text(script)
    # abc keeps scratch files and a shared library cache under TMPDIR, so each run gets its own
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    log = folder / "yosys.log"
    try:
        result = subprocess.run([yosys_binary(), "-s", "script.ys"], cwd=folder, capture_output=True, text=True,
                                timeout=watchdog, env=_environment(scratch))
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
        raise YosysError(f"yosys in {folder} ended with code {result.returncode}: {' | '.join(lines)}")
    return text


def _environment(scratch):
    environment = dict(os.environ)
    environment["TMPDIR"] = str(scratch.resolve())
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


def map_design(library_path, verilog_paths, top, folder, abc_script=None):
    """Map a design with synth, dfflibmap and abc -liberty, and list the cells left unmapped."""
    library_path = Path(library_path).resolve()
    library = liberty.read_library(library_path)
    sources = [Path(path).resolve() for path in ([verilog_paths] if isinstance(verilog_paths, (str, Path))
                                                 else verilog_paths)]
    for source in sources:
        if not source.is_file():
            raise YosysError(f"design source {source} does not exist")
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
    lines += [abc, "opt_clean", f"hierarchy -check -top {top}", "write_json mapped.json"]
    text = run(folder, "\n".join(lines) + "\n")
    trouble = _trouble(text, _mapping_allowed)
    if trouble:
        raise YosysError(f"yosys printed errors or warnings mapping {top} to {library_path.name}: "
                         f"{' | '.join(trouble)}")

    _, types = _module_cells(Path(folder) / "mapped.json", top)
    names = set(library.cell_names())
    cells = Counter(types)
    unmapped = sorted(kind for kind in cells if kind not in names)
    return {"cells": cells, "unmapped": unmapped}
