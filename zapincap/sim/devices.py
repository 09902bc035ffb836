import argparse
import datetime
import json
import math
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from zapincap import jobs
from zapincap import spec as specmod
from zapincap.sim import cells as cellmod
from zapincap.sim import models as modelmod
from zapincap.sim import ngspice

KIT = "sky130A"
PREFIX = "sky130_fd_pr__"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TABLE_FORMAT = 2

CURRENT_PER_SQUARE = 100e-9
DRAIN_BIAS = 0.1
SWEEP_STEP = 0.001
STEP = 0.02

PLAIN_TOLERANCE_V = 1e-5
VALUE_TOLERANCE = 1e-6
CURRENT_TOLERANCE = 0.01
GAIN_FLOOR = 0.1

NAMES = ("threshold_plain", "threshold", "threshold_step", "value", "value_step", "current")
TEMPLATE = Path(__file__).resolve().parents[2] / "decks" / "devices.sp"

_number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_entry = re.compile(r"^\.param\s+(\S+)\s*=\s*(.*?)\s*$")
_corner_form = re.compile(r"^\{\s*(" + _number + r")\s*\+\s*corner_factor\s*\*\s*(" + _number + r")\s*\}$")
_temperature_line = re.compile(r"^Doing analysis at TEMP = (\S+)")

_ff_bins = "the kit's ff model bins of nfet_01v8 0.65/0.15 and pfet_01v8 1.0/0.15 carry this value"
KIT_WARNINGS = (
    (r"^Warning: A2 = 1\.1601 is larger than 1\. A2 is set to 1 and A1 is set to 0\.$",
     _ff_bins + ", and ngspice clamps it as in any simulation of the kit"),
    (r"^Warning: Pdibl1 = -0\.0525025 is negative\.$", _ff_bins),
    (r"^Warning: Pdibl2 = -0\.000642045 is negative\.$", _ff_bins),
    (r"^Warning: Eta0 = -0\.0328129 is negative\.$", _ff_bins),
)


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    cells: tuple = ()

    @property
    def polarity(self):
        return self.model[0]

    @property
    def parameter(self):
        return f"sw_vth0_{PREFIX}{self.model}"

    @property
    def current(self):
        return CURRENT_PER_SQUARE * self.w / self.l


def known_corners():
    """The corners of library.toml."""
    return {name: Corner(entry.name, entry.process, entry.vdd, entry.temp)
            for name, entry in specmod.load().corners.items()}


def working_bounds():
    """The bounds beside library.toml of the working folder, the file that specmod.load and known_corners
    read, so that a pool worker judges a corner by the checkout it runs in."""
    return specmod.read_bounds(Path("library.toml").resolve().parent)


def as_corner(corner):
    if isinstance(corner, str):
        corners = known_corners()
        if corner not in corners:
            raise DeviceError(f"unknown corner {corner}, known are {', '.join(corners)}")
        corner = corners[corner]
    elif not isinstance(corner, Corner):
        fields = {}
        for key in ("name", "process", "vdd", "temp"):
            value = corner.get(key) if isinstance(corner, dict) else getattr(corner, key, None)
            if value is None:
                raise DeviceError(f"corner {corner} gives no {key}")
            fields[key] = value
        corner = Corner(str(fields["name"]), str(fields["process"]), float(fields["vdd"]), float(fields["temp"]))
    if corner.process not in PROCESSES:
        raise DeviceError(f"process section {corner.process} is not one of {', '.join(PROCESSES)}")
    try:
        specmod.check_temperature(corner.temp, working_bounds())
    except specmod.SpecError as error:
        raise DeviceError(str(error)) from None
    if not corner.vdd > 0:
        raise DeviceError(f"supply {corner.vdd} V must be positive")
    return corner


def device_name(device):
    name = device.model if isinstance(device, Device) else str(device)
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def as_size(size):
    """(W, L) in um, rounded to 1e-6 um so that sizes read from different netlists compare equal."""
    try:
        w, l = (float(value) for value in size)
    except (TypeError, ValueError):
        raise DeviceError(f"size {size!r} is not a (W, L) pair in um") from None
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
        raise DeviceError(f"size {size!r} needs a positive W and L in um")
    return round(w, 6), round(l, 6)


def size_key(size):
    w, l = as_size(size)
    return f"{w!r}/{l!r}"


def cell_sizes(spec, cell):
    """(W, L) in um of the cell's nfet and of its pfet, read from its netlist.

    Every device of one polarity must be the model that library.toml gives and have one size,
    because one shift parameter moves the threshold of each size by a different amount.
    """
    try:
        found = cellmod.devices(cellmod.cell_lines(spec, cell))
    except (cellmod.NetlistError, specmod.SpecError) as error:
        raise DeviceError(f"{cell.name}: {error}") from None

    models = {"n": device_name(cell.nfet), "p": device_name(cell.pfet)}
    sizes = {"n": {}, "p": {}}
    for device in found:
        model = device_name(device["model"])
        polarity = {"nfet": "n", "pfet": "p"}.get(model[:4])
        if polarity is None:
            raise DeviceError(f"{cell.name}: {device['name']} is a {model}, neither an nfet nor a pfet")
        if model != models[polarity]:
            raise DeviceError(f"{cell.name}: {device['name']} is a {model}, but library.toml gives "
                              f"{models[polarity]} as the cell's {polarity}fet")
        try:
            size = as_size((cellmod.spice_number(device["w"]), cellmod.spice_number(device["l"])))
        except (cellmod.NetlistError, DeviceError) as error:
            raise DeviceError(f"{cell.name}: {device['name']} has no readable size "
                              f"(w={device['w']} l={device['l']}): {error}") from None
        sizes[polarity].setdefault(size, []).append(device["name"])

    for polarity, model in models.items():
        if not sizes[polarity]:
            raise DeviceError(f"{cell.name}: the netlist holds no {model}")
        if len(sizes[polarity]) > 1:
            listed = ", ".join(f"{' '.join(names)} at {size_key(size)}" for size, names in sizes[polarity].items())
            raise DeviceError(f"{cell.name}: its {model} devices have {len(sizes[polarity])} sizes ({listed} um), "
                              f"and one shift parameter moves their thresholds by different amounts, "
                              f"so the cell is refused")
    return next(iter(sizes["n"])), next(iter(sizes["p"]))


def library_devices(spec=None):
    """Every device model at every size at which the cells of library.toml use it."""
    spec = spec or specmod.load()
    users = {}
    for cell in spec.cells.values():
        for model, size in zip((cell.nfet, cell.pfet), cell_sizes(spec, cell)):
            users.setdefault((device_name(model), size), []).append(cell.name)
    return tuple(Device(model, w, l, tuple(names)) for (model, (w, l)), names in sorted(users.items()))


def kit_paths(kit=KIT, root=None):
    if kit != KIT:
        raise DeviceError(f"unknown kit {kit}, only {KIT} is supported")
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    combined = Path(root) / kit / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise DeviceError(f"kit model library {library} does not exist")
    return library, combined / "continuous"


def parameters_file(process, kit=KIT, root=None):
    _, continuous = kit_paths(kit, root)
    return continuous / f"parameters_fet_{process}.spice"


def read_corner_values(path, parameters):
    """Value of each parameter at its corner, from the kit's {base+corner_factor*offset} form.

    The combined library sets corner_factor to 1 in the corner sections.
    """
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"parameters file {path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = _entry.match(line.strip())
        if not match or match.group(1) not in parameters:
            continue
        name, expression = match.groups()
        if name in found:
            raise DeviceError(f"{path}:{number}: {name} is defined twice")
        form = _corner_form.match(expression)
        if not form:
            raise DeviceError(f"{path}:{number}: cannot parse {name} = {expression}")
        base, offset = (float(value) for value in form.groups())
        found[name] = base + offset

    missing = [name for name in parameters if name not in found]
    if missing:
        raise DeviceError(f"{path}: no entry for {', '.join(missing)}")
    return {name: found[name] for name in parameters}


def _check_devices(devices):
    devices = tuple(devices)
    if not devices:
        raise DeviceError("no device to measure")
    seen = set()
    for device in devices:
        if device.polarity not in "np":
            raise DeviceError(f"device {device.model} is neither an nfet nor a pfet")
        key = (device.model, as_size((device.w, device.l)))
        if key in seen:
            raise DeviceError(f"device {device.model} at {size_key(key[1])} um is listed twice")
        seen.add(key)
    return devices


def _instances(devices):
    lines = []
    for k, device in enumerate(devices, 1):
        size = f"w={device.w:g} l={device.l:g}"
        if device.polarity == "n":
            lines.append(f"vd{k} d{k} 0 {DRAIN_BIAS:g}")
            lines.append(f"x{k} d{k} s 0 0 {PREFIX}{device.model} {size}")
        else:
            lines.append(f"vd{k} vpwr d{k} {DRAIN_BIAS:g}")
            lines.append(f"x{k} d{k} gp vpwr vpwr {PREFIX}{device.model} {size}")
    return "\n".join(lines)


def write_models(library, process, folder):
    """The FET part of the process section of library, written into the run folder beside the deck."""
    try:
        return modelmod.write_library_fet_part(library, process, folder)
    except (modelmod.ModelError, OSError) as error:
        raise DeviceError(f"the FET part of process section {process} cannot be written into {folder}: "
                          f"{error}") from None


def render_deck(corner, devices, corner_values, models, template=TEMPLATE):
    count = len(devices)
    points = range(1, count + 1)
    # the drain current leaves both drain sources at their negative terminal,
    # so ngspice reports it as a negative current
    targets = " ".join(f"{-device.current:.6e}" for device in devices)
    plain_measures = "\n".join(f"meas dc plain{k} when i(vd{k})={-device.current:.6e}"
                               for k, device in zip(points, devices))
    fields = {
        "corner": corner.name,
        "models": models,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "instances": _instances(devices),
        "parameters": " ".join(device.parameter for device in devices),
        "corner_values": " ".join(repr(corner_values[device.parameter]) for device in devices),
        "targets": targets,
        "plain_measures": plain_measures,
        "plain_values": " ".join(f"$&plain{k}" for k in points),
        "points": " ".join(str(k) for k in points),
        "step": f"{STEP:g}",
        "sweep_step": f"{SWEEP_STEP:g}",
    }
    return Path(template).read_text().format_map(fields)


def check_temperatures(text, temp, count, source="log"):
    seen = []
    for line in text.splitlines():
        match = _temperature_line.match(line.strip())
        if match:
            seen.append(float(match.group(1)))
    if len(seen) != count:
        raise DeviceError(f"{source}: {len(seen)} analyses reported their temperature, expected {count}")
    for value in seen:
        if abs(value - temp) > 1e-6:
            raise DeviceError(f"{source}: an analysis ran at {value:g} C instead of {temp:g} C")


def check_point(device, point, corner_value, step=STEP):
    name = f"{device.model} at {size_key((device.w, device.l))} um"
    if abs(point["threshold"] - point["threshold_plain"]) > PLAIN_TOLERANCE_V:
        raise DeviceError(f"{name}: threshold {point['threshold']:.6f} V at the parameter's corner value "
                          f"differs from {point['threshold_plain']:.6f} V of the kit as loaded")
    for key, wanted in (("value", corner_value), ("value_step", corner_value + step)):
        if abs(point[key] - wanted) > VALUE_TOLERANCE:
            raise DeviceError(f"{name}: {device.parameter} was set to {point[key]:g} instead of {wanted:g}")
    if abs(point["current"] / device.current - 1) > CURRENT_TOLERANCE:
        raise DeviceError(f"{name}: drain current {point['current']:.4e} A at the threshold "
                          f"misses the criterion {device.current:.4e} A")
    gain = (point["threshold_step"] - point["threshold"]) / step
    if abs(gain) < GAIN_FLOOR:
        raise DeviceError(f"{name}: a step of {step:g} in {device.parameter} moved the threshold "
                          f"by {gain * step:.6f} V only")
    return gain


def measure_devices(corner, devices=None, folder=None, kit=KIT, root=None, command=None):
    corner = as_corner(corner)
    devices = _check_devices(library_devices() if devices is None else devices)
    library, _ = kit_paths(kit, root)
    corner_values = read_corner_values(parameters_file(corner.process, kit, root),
                                       [device.parameter for device in devices])
    folder = Path(folder) if folder else Path("build") / "devices" / corner.name

    # the deck includes the FET part by its name in the run folder, because the build
    # writes its own copy under build/models only after the devices are measured
    models = write_models(library, corner.process, folder)
    deck = render_deck(corner, devices, corner_values, models.name)

    # the runner may parse an earlier log of the same deck, so the run is dated by its log
    session = ngspice.run_session(folder, deck, NAMES, KIT_WARNINGS)
    log = folder / "session.log"
    if len(session.points) != len(devices):
        raise DeviceError(f"{log}: {len(session.points)} points for {len(devices)} devices")
    check_temperatures(log.read_text(errors="replace"), corner.temp, 3 * len(devices) + 1, str(log))

    entries = {}
    for device, point in zip(devices, session.points):
        value = corner_values[device.parameter]
        gain = check_point(device, point, value)
        w, l = as_size((device.w, device.l))
        entries.setdefault(device.model, {})[size_key((w, l))] = {
            "w_um": w,
            "l_um": l,
            "cells": list(device.cells),
            "current_a": device.current,
            "threshold_v": point["threshold"],
            "threshold_step_v": point["threshold_step"],
            "parameter": device.parameter,
            "corner_value": value,
            "step": STEP,
            "gain_v_per_unit": gain,
        }
    return {
        "format": TABLE_FORMAT,
        "kit": kit,
        "corner": asdict(corner),
        "run": {
            "command": command or "zapincap.sim.devices.measure_devices",
            "date": datetime.date.fromtimestamp(log.stat().st_mtime).isoformat(),
            "wall_seconds": round(session.wall_seconds, 2),
        },
        "devices": entries,
    }


def _field(mapping, key, what):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DeviceError(f"device table misses {key} in {what}")
    return mapping[key]


def _check_format(table, source, corner_name):
    if not isinstance(table, dict):
        raise DeviceError(f"{source} is not a mapping")
    if table.get("format") != TABLE_FORMAT:
        raise DeviceError(f"{source} has format {table.get('format')}, not {TABLE_FORMAT} with gains keyed by "
                          f"model and size, so it is stale; run zapincap devices --corner {corner_name} again")


def check_table(table, corner, wanted=(), source="device table"):
    """Refuse a table of another corner, one written before gains were keyed by size, or one lacking a wanted device."""
    corner = as_corner(corner)
    _check_format(table, source, corner.name)
    measured = _field(table, "corner", source)
    if measured != asdict(corner):
        raise DeviceError(f"{source} was measured at {measured}, not at {asdict(corner)}")
    for model, sizes in _field(table, "devices", source).items():
        if not isinstance(sizes, dict) or not sizes:
            raise DeviceError(f"{source} holds no sizes for {model}")
        for key, entry in sizes.items():
            size = (_field(entry, "w_um", f"{model} {key}"), _field(entry, "l_um", f"{model} {key}"))
            if size_key(size) != key:
                raise DeviceError(f"{source}: {model} entry {key} holds W/L {size_key(size)}")
    for device in wanted:
        table_entry(table, device.model, (device.w, device.l), source)
    return table


def table_entry(table, device, size, source="device table"):
    name = device_name(device)
    key = size_key(size)
    sizes = _field(table, "devices", source).get(name)
    if sizes is None:
        raise DeviceError(f"{source} holds no entry for {name}")
    if key not in sizes:
        raise DeviceError(f"{source} holds no gain for {name} at W/L {key} um, only at {', '.join(sizes)} um")
    return sizes[key]


def parameter_for_shift(device, size, shift_v, table, corner):
    """Parameter value that moves the measured threshold of the device at size (W, L) by shift_v.

    A positive shift raises the threshold magnitude, abs(Vtp) for a pfet.
    """
    check_table(table, corner)
    name = f"{device_name(device)} at {size_key(size)} um"
    entry = table_entry(table, device, size)
    gain = entry.get("gain_v_per_unit")
    if gain is None or not math.isfinite(gain) or gain == 0:
        raise DeviceError(f"device table holds no gain for {name}, so a shift of {shift_v} V cannot be converted")
    return _field(entry, "corner_value", name) + shift_v / gain


def shift_converter(device, size, table, corner):
    """parameter_for_shift for one device and size, with the table checked once for every shift after."""
    parameter_for_shift(device, size, 0.0, table, corner)
    entry = table_entry(table, device, size)
    gain, base = entry["gain_v_per_unit"], entry["corner_value"]
    return lambda shift_v: base + shift_v / gain


def table_path(corner, build="build"):
    return Path(build) / "devices" / as_corner(corner).name / "devices.json"


def load_table(corner, build="build"):
    path = table_path(corner, build)
    if not path.is_file():
        raise DeviceError(f"{path} does not exist, run zapincap devices --corner {as_corner(corner).name}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DeviceError(f"{path} is not valid JSON: {error}") from None


def render_rst(table):
    corner = _field(table, "corner", "the table")
    run = _field(table, "run", "the table")
    for key in ("name", "process", "vdd", "temp"):
        _field(corner, key, "its corner")
    for key in ("command", "date"):
        _field(run, key, "its run")
    _check_format(table, "the table", corner["name"])
    lines = [
        f"Measured by ``{run['command']}`` on {run['date']} at corner {corner['name']} "
        f"(process section {corner['process']}, {corner['vdd']:.2f} V, {corner['temp']:g} C).",
        f"Each threshold is the gate voltage at a drain current of {CURRENT_PER_SQUARE * 1e9:g} nA times W/L "
        f"with {DRAIN_BIAS:g} V across the device, given as abs(Vtp) for the pfets.",
        "The gain is the change of that threshold per unit of the device's sw_vth0 parameter "
        "above its corner value.",
        "",
        ".. list-table:: Device thresholds and the gain of the vth0 shift parameter",
        "   :header-rows: 1",
        "",
        "   * - device",
        "     - W/L (um)",
        "     - cells",
        "     - threshold (V)",
        "     - parameter at corner",
        "     - gain (V per unit)",
    ]
    for name, sizes in _field(table, "devices", "the table").items():
        if not isinstance(sizes, dict) or not sizes:
            raise DeviceError(f"device table holds no sizes for {name}")
        for size, entry in sizes.items():
            for key in ("w_um", "l_um", "cells", "threshold_v", "corner_value", "gain_v_per_unit"):
                _field(entry, key, f"{name} {size}")
            lines += [
                f"   * - {name}",
                f"     - {entry['w_um']:.2f}/{entry['l_um']:.2f}",
                f"     - {', '.join(entry['cells']) or '-'}",
                f"     - {entry['threshold_v']:.4f}",
                f"     - {entry['corner_value']:+g}",
                f"     - {entry['gain_v_per_unit']:+.3f}",
            ]
    return "\n".join(lines) + "\n"


def main(args=None):
    parser = argparse.ArgumentParser(prog="zapincap devices",
                                     description="Measure the threshold and vth0 shift gain of each device of the "
                                                 "cells of library.toml at its size, and print them as a table.")
    parser.add_argument("--corner", default="tt", choices=sorted(known_corners()),
                        help="the kit corner to measure at (default: tt)")
    parser.add_argument("--build", default="build", help="the build folder that takes the table (default: build)")
    options = parser.parse_args(args)

    command = f"zapincap devices --corner {options.corner}"
    folder = Path(options.build) / "devices" / options.corner
    with jobs.folder_lock(options.build):
        table = measure_devices(options.corner, folder=folder, command=command)
        path = table_path(options.corner, options.build)
        path.write_text(json.dumps(table, indent=2) + "\n")
    print(render_rst(table), end="")
    return 0
