import re
from pathlib import Path

from zapincap.fit import table
from zapincap.views.liberty import (LibertyError, capacitance_scale, parse_list, parse_statements,
                              time_scale)

UNIT_NAMES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLD_NAMES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NOMINAL_NAMES = ("nom_process", "nom_temperature", "nom_voltage")

_cell_start = re.compile(r'\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
_strings_and_comments = re.compile(r'"[^"\n]*"|/\*.*?\*/')


class KitError(LibertyError):
    pass


def _open(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty file {path} does not exist")
    return path


def _brace_delta(line, in_comment, source, number):
    # strings never span lines in the kit files, so one that does is refused rather than guessed at
    if in_comment:
        end = line.find("*/")
        if end < 0:
            return 0, True
        line = line[end + 2:]
        in_comment = False
    line = _strings_and_comments.sub("", line)
    if '"' in line:
        raise KitError(f"{source} line {number}: a string is not closed on its line")
    opened = line.find("/*")
    if opened >= 0:
        line = line[:opened]
        in_comment = True
    return line.count("{") - line.count("}"), in_comment


def _scan(path, wanted, strict=True):
    """Header text and the text of each wanted cell, reading no further than needed.

    Without strict, a wanted cell that the file lacks is left out rather than refused.
    """
    path = _open(path)
    source = str(path)
    wanted = set(wanted)
    header = []
    header_done = False
    cells = {}
    current = None
    depth = 0
    in_comment = False
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            if depth == 1 and current is None and not in_comment and "cell" in line:
                match = _cell_start.match(line)
                if match:
                    header_done = True
                    name = match.group(1)
                    if not wanted - set(cells):
                        break
                    if name in wanted:
                        if name in cells:
                            raise KitError(f"{source} line {number}: cell {name} appears twice")
                        current = [name, number, [], False]
            if not header_done:
                header.append(line)
            delta, in_comment = _brace_delta(line, in_comment, source, number)
            depth += delta
            if depth < 0:
                raise KitError(f"{source} line {number}: unbalanced '}}'")
            if current is not None:
                current[2].append(line)
                current[3] = current[3] or depth > 1
                if current[3] and depth == 1:
                    name, start, lines, _ = current
                    cells[name] = (start, "".join(lines))
                    current = None
    if current is not None:
        raise KitError(f"{source}: cell {current[0]} from line {current[1]} is not closed")
    missing = sorted(wanted - set(cells))
    if missing and strict:
        raise KitError(f"{source}: no cell {', '.join(missing)}")

    text = "".join(header)
    if header_done:
        text += "}\n"
    root = parse_statements(text, source)
    libraries = root.children("library")
    if len(libraries) != 1:
        raise KitError(f"{source}: expected one library group, found {len(libraries)}")
    groups = {}
    for name, (start, cell_text) in cells.items():
        cell_root = parse_statements(cell_text, source, start)
        groups[name] = cell_root.child("cell", name)
    return libraries[0], groups


def _pct(library, name):
    value = library.number(name)
    if not 0 <= value <= 100:
        raise KitError(f"{library.source}: {name} is {value}, outside 0 to 100 percent")
    return value


def _checked_table(group, what):
    index_1 = parse_list(group.complex_args("index_1")[0][0], f"{what} index_1")
    index_2 = parse_list(group.complex_args("index_2")[0][0], f"{what} index_2")
    values = [parse_list(row, f"{what} values") for row in group.complex_args("values")[0]]
    try:
        table.check(index_1, index_2, values)
    except table.TableError as error:
        raise KitError(f"{what}: {error}") from None
    return index_1, index_2, values


def _header(library):
    source = library.source
    units = {name: library.value(name) for name in UNIT_NAMES}
    load_unit, _ = library.complex_args("capacitive_load_unit")
    ns_per_unit = time_scale(units["time_unit"])
    pf_per_unit = capacitance_scale(load_unit)
    units["capacitive_load_unit"] = [parse_list(load_unit[0], f"{source}: capacitive_load_unit")[0], load_unit[1]]

    thresholds = {name: _pct(library, name) for name in THRESHOLD_NAMES}
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            raise KitError(f"{source}: slew_lower_threshold_pct_{edge} {lower} is not below the upper {upper}")
    thresholds["slew_derate_from_library"] = library.number("slew_derate_from_library")
    if not 0 < thresholds["slew_derate_from_library"] <= 1:
        raise KitError(f"{source}: slew_derate_from_library {thresholds['slew_derate_from_library']} "
                       "is outside 0 to 1")

    nominal = {name: library.number(name) for name in NOMINAL_NAMES}

    default = library.value("default_operating_conditions")
    group = library.child("operating_conditions", default)
    conditions = {"name": default}
    for name in ("process", "temperature", "voltage"):
        conditions[name] = group.number(name)
    conditions["tree_type"] = group.optional_value("tree_type")

    voltage_map = []
    for args, line in library.all_complex("voltage_map"):
        if len(args) != 2:
            raise KitError(f"{source} line {line}: voltage_map needs a name and a voltage, has {args}")
        if args[0] in (name for name, _ in voltage_map):
            raise KitError(f"{source} line {line}: voltage_map {args[0]} appears twice")
        voltage_map.append([args[0], parse_list(args[1], f"{source} line {line}: voltage_map {args[0]}")[0]])
    if not voltage_map:
        raise KitError(f"{source}: no voltage_map")

    waveforms = library.children("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise KitError(f"{source}: expected one normalized_driver_waveform group, found {len(waveforms)}")
    waveform_group = waveforms[0]
    what = f"{waveform_group.where()} normalized_driver_waveform"
    index_1, index_2, values = _checked_table(waveform_group, what)
    waveform = {"name": waveform_group.name, "driver_waveform_name": waveform_group.value("driver_waveform_name"),
                "index_1": index_1, "index_2": index_2, "values": values}
    template_group = library.child("lu_table_template", waveform_group.name)
    template = {"name": template_group.name}
    for name in ("variable_1", "variable_2"):
        template[name] = template_group.value(name)
    for name in ("index_1", "index_2"):
        template[name] = parse_list(template_group.complex_args(name)[0][0], f"{template_group.where()} {name}")

    return {
        "library": library.name,
        "delay_model": library.value("delay_model"),
        "units": units,
        "thresholds": thresholds,
        "nominal": nominal,
        "operating_conditions": conditions,
        "default_operating_conditions": default,
        "voltage_map": voltage_map,
        "driver_waveform_template": template,
        "driver_waveform": waveform,
        "slew_index": [value * ns_per_unit for value in index_1],
        "ns_per_time_unit": ns_per_unit,
        "pf_per_capacitance_unit": pf_per_unit,
    }


def read_header(path):
    """Units, thresholds, conditions and driver waveform of a kit Liberty file."""
    library, _ = _scan(path, [])
    return _header(library)


def _load_index(cell, header, pin=None, related_pin=None):
    found = []
    for pin_group in cell.children("pin"):
        if pin is not None and pin_group.name != pin:
            continue
        for timing in pin_group.children("timing"):
            if related_pin is not None and timing.value("related_pin") != related_pin:
                continue
            for group in timing.children("cell_rise"):
                what = f"{group.where()} cell {cell.name} cell_rise"
                index_1 = parse_list(group.complex_args("index_1")[0][0], f"{what} index_1")
                index_2 = parse_list(group.complex_args("index_2")[0][0], f"{what} index_2")
                found.append((group.line, index_1, index_2))
    if not found:
        raise KitError(f"{cell.source}: cell {cell.name} has no cell_rise table"
                       + (f" on pin {pin}" if pin else "") + (f" from {related_pin}" if related_pin else ""))
    first = found[0]
    for line, index_1, index_2 in found[1:]:
        if (index_1, index_2) != (first[1], first[2]):
            raise KitError(f"{cell.source}: cell {cell.name} cell_rise index at line {line} differs from "
                           f"the one at line {first[0]}; name the pin and related pin")
    return {"index_1": [value * header["ns_per_time_unit"] for value in first[1]],
            "index_2": [value * header["pf_per_capacitance_unit"] for value in first[2]]}


def read_indices(path, cells):
    """Slew index (ns) and load index (pF) of each named cell's cell_rise tables, in one pass."""
    library, groups = _scan(path, cells)
    header = _header(library)
    return {name: _load_index(groups[name], header) for name in cells}


def read_index(path, cell, pin=None, related_pin=None):
    library, groups = _scan(path, [cell])
    return _load_index(groups[cell], _header(library), pin, related_pin)


def read_pin_capacitances(path, pins):
    """Shipped capacitance, rise and fall capacitance (fF) of each (cell, pin), for the kit comparison."""
    pins = list(pins)
    library, groups = _scan(path, {cell for cell, _ in pins})
    header = _header(library)
    to_ff = header["pf_per_capacitance_unit"] * 1e3
    result = {}
    for cell, pin in pins:
        group = groups[cell].child("pin", pin)
        result[(cell, pin)] = {name: group.number(name) * to_ff
                               for name in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return result


def read_pins(path, cells):
    """Input pins, output pins and output functions of each named cell that the file holds, and the names
    of those it lacks."""
    _, groups = _scan(path, cells, strict=False)
    found = {}
    for name, group in groups.items():
        pins = {"input": [], "output": {}}
        for pin in group.children("pin"):
            direction = pin.value("direction")
            if direction == "input":
                pins["input"].append(pin.name)
            elif direction == "output":
                pins["output"][pin.name] = pin.optional_value("function")
        found[name] = pins
    return found, sorted(set(cells) - set(found))
