import math
import re
from pathlib import Path

from zapincap.fit import table
from zapincap.spec import BUILD, BuildError

NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
DIRECTIONS = ("input", "output", "inout")

_TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}
_CAPACITANCE_UNITS_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3, "uf": 1e6}
_FF_PER_PF = 1e3

_token = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[{}():;,])
  | (?P<word>[^\s{}():;,"\\]+)
""", re.S | re.X)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args, source, line):
        self.kind = kind
        self.args = args
        self.source = source
        self.line = line
        self.simple = []
        self.complex = []
        self.groups = []

    @property
    def name(self):
        if len(self.args) != 1:
            raise LibertyError(f"{self.where()}: {self.kind} group needs one name, has {self.args}")
        return self.args[0]

    def where(self, line=None):
        return f"{self.source} line {self.line if line is None else line}"

    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def value(self, name):
        found = [(value, line) for key, value, line in self.simple if key == name]
        if not found:
            raise LibertyError(f"{self.where()}: {self.label()} has no {name}")
        if len(found) > 1:
            lines = ", ".join(str(line) for _, line in found)
            raise LibertyError(f"{self.where()}: {self.label()} has {name} {len(found)} times (lines {lines})")
        return found[0][0]

    def optional_value(self, name):
        if any(key == name for key, _, _ in self.simple):
            return self.value(name)
        return None

    def number(self, name):
        text = self.value(name)
        line = next(line for key, _, line in self.simple if key == name)
        return _float(text, f"{self.where(line)}: {name}")

    def complex_args(self, name):
        found = [(args, line) for key, args, line in self.complex if key == name]
        if not found:
            raise LibertyError(f"{self.where()}: {self.label()} has no {name}")
        if len(found) > 1:
            lines = ", ".join(str(line) for _, line in found)
            raise LibertyError(f"{self.where()}: {self.label()} has {name} {len(found)} times (lines {lines})")
        return found[0]

    def all_complex(self, name):
        return [(args, line) for key, args, line in self.complex if key == name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.children(kind) if group.args == [name]]
        if not found:
            raise LibertyError(f"{self.where()}: {self.label()} has no {kind} ({name})")
        if len(found) > 1:
            lines = ", ".join(str(group.line) for group in found)
            raise LibertyError(f"{self.where()}: {self.label()} has {kind} ({name}) {len(found)} times (lines {lines})")
        return found[0]


def _float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{what} value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what} value {text!r} is not finite")
    return value


def _tokens(text, source, first_line):
    line = first_line
    position = 0
    while position < len(text):
        match = _token.match(text, position)
        if not match:
            snippet = text[position:position + 30].split("\n")[0]
            raise LibertyError(f"{source} line {line}: cannot read {snippet!r}")
        kind = match.lastgroup
        lexeme = match.group()
        if kind == "string":
            yield "value", lexeme[1:-1], line
        elif kind == "word":
            yield "value", lexeme, line
        elif kind == "punct":
            yield lexeme, lexeme, line
        line += lexeme.count("\n")
        position = match.end()
    yield "end", "", line


class _Parser:
    def __init__(self, text, source, first_line):
        self.source = source
        self.tokens = list(_tokens(text, source, first_line))
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self, kind, what):
        token = self.tokens[self.position]
        if token[0] != kind:
            shown = token[1] if token[0] != "end" else "end of text"
            raise LibertyError(f"{self.source} line {token[2]}: expected {what}, found {shown!r}")
        self.position += 1
        return token

    def statements(self, group, closing):
        while True:
            kind, _, line = self.peek()
            if kind == closing:
                self.position += 1
                return
            if kind == ";":
                self.position += 1
                continue
            if kind == "end":
                raise LibertyError(f"{self.source} line {line}: {group.label()} from line {group.line} is not closed")
            self.statement(group)

    def statement(self, group):
        _, name, line = self.take("value", "an attribute or group name")
        kind = self.peek()[0]
        if kind == ":":
            self.position += 1
            _, value, value_line = self.take("value", f"a value for {name}")
            self.finish(name, value_line)
            group.simple.append((name, value, line))
        elif kind == "(":
            self.position += 1
            args = self.arguments(name)
            if self.peek()[0] == "{":
                self.position += 1
                child = Group(name, args, self.source, line)
                self.statements(child, "}")
                group.groups.append(child)
            else:
                self.finish(name, self.tokens[self.position - 1][2])
                group.complex.append((name, args, line))
        else:
            self.take(":", f"':' or '(' after {name}")

    def arguments(self, name):
        args = []
        if self.peek()[0] == ")":
            self.position += 1
            return args
        while True:
            _, value, _ = self.take("value", f"an argument of {name}")
            args.append(value)
            kind, shown, line = self.peek()
            self.position += 1
            if kind == ")":
                return args
            if kind != ",":
                raise LibertyError(f"{self.source} line {line}: expected ',' or ')' in {name}, found {shown!r}")

    def finish(self, name, value_line):
        # the semicolon may be left off at the end of a line
        kind, shown, line = self.peek()
        if kind == ";":
            self.position += 1
        elif kind not in ("}", "end") and line == value_line:
            raise LibertyError(f"{self.source} line {line}: expected ';' after {name}, found {shown!r}")


def parse_statements(text, source="<text>", first_line=1):
    root = Group("", [], source, first_line)
    parser = _Parser(text, source, first_line)
    parser.statements(root, "end")
    return root


def parse_library(text, source="<text>"):
    root = parse_statements(text, source)
    libraries = root.children("library")
    if len(libraries) != 1 or root.simple or root.complex or len(root.groups) != 1:
        raise LibertyError(f"{source}: expected one library group and nothing else")
    return libraries[0]


def time_scale(text):
    """Nanoseconds per time unit, from a time_unit value such as 1ns."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*", text)
    if not match or match.group(2).lower() not in _TIME_UNITS_NS:
        raise LibertyError(f"time_unit value {text!r} is not a time unit")
    return float(match.group(1)) * _TIME_UNITS_NS[match.group(2).lower()]


def capacitance_scale(args):
    """Picofarads per capacitance unit, from capacitive_load_unit (number, unit)."""
    if len(args) != 2 or args[1].lower() not in _CAPACITANCE_UNITS_PF:
        raise LibertyError(f"capacitive_load_unit value {args} is not (number, ff|pf|nf|uf)")
    return _float(args[0], "capacitive_load_unit") * _CAPACITANCE_UNITS_PF[args[1].lower()]


def parse_list(text, what):
    parts = [part.strip() for part in text.split(",")]
    return [_float(part, what) for part in parts]


# writer

def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise LibertyError(f"{what} is not finite: {value}")
    return number


def _number(value, what="value"):
    return format(_finite(value, what), ".10g")


def _quoted_list(values, what):
    return '"' + ", ".join(_number(value, what) for value in values) + '"'


def _table_lines(kind, template, index_1, index_2, values, indent, what):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{',
             f"{pad}    index_1 ({_quoted_list(index_1, what)});",
             f"{pad}    index_2 ({_quoted_list(index_2, what)});"]
    rows = [_quoted_list(row, what) for row in values]
    joined = (", \\\n" + pad + "        ").join(rows)
    lines.append(f"{pad}    values ({joined});")
    lines.append(f"{pad}}}")
    return lines


def _template_name(rows, columns):
    return f"delay_template_{rows}x{columns}"


def _require(mapping, key, what):
    if key not in mapping:
        raise LibertyError(f"{what} has no {key}")
    return mapping[key]


def _check_range(low_high, what):
    if len(low_high) != 2:
        raise LibertyError(f"{what} needs two ends, got {low_high}")
    low, high = (_finite(value, what) for value in low_high)
    if low > high:
        raise LibertyError(f"{what} low end {low} is above its high end {high}")
    if low < 0:
        raise LibertyError(f"{what} low end {low} is negative")
    return low, high


def _capacitance_lines(pin, what, to_unit, pad):
    rise = _finite(_require(pin, "rise_capacitance", what), f"{what} rise_capacitance")
    fall = _finite(_require(pin, "fall_capacitance", what), f"{what} fall_capacitance")
    for label, value in (("rise_capacitance", rise), ("fall_capacitance", fall)):
        if value < 0:
            raise LibertyError(f"{what} {label} must be at least 0, got {value}")
    rise_range = _check_range(_require(pin, "rise_capacitance_range", what), f"{what} rise_capacitance_range")
    fall_range = _check_range(_require(pin, "fall_capacitance_range", what), f"{what} fall_capacitance_range")
    return [
        f"{pad}capacitance : {_number((rise + fall) / 2 * to_unit)};",
        f"{pad}rise_capacitance : {_number(rise * to_unit)};",
        f"{pad}fall_capacitance : {_number(fall * to_unit)};",
        f"{pad}rise_capacitance_range ({_number(rise_range[0] * to_unit)}, {_number(rise_range[1] * to_unit)});",
        f"{pad}fall_capacitance_range ({_number(fall_range[0] * to_unit)}, {_number(fall_range[1] * to_unit)});",
    ]


def _header_lines(header):
    units = header["units"]
    thresholds = header["thresholds"]
    nominal = header["nominal"]
    conditions = header["operating_conditions"]
    waveform = header["driver_waveform"]
    template = header["driver_waveform_template"]
    load_unit = units["capacitive_load_unit"]
    lines = [f'    delay_model : "{header["delay_model"]}";']
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f'    {name} : "{units[name]}";')
    lines.append(f'    capacitive_load_unit ({_number(load_unit[0])}, "{load_unit[1]}");')
    for name, value in thresholds.items():
        lines.append(f"    {name} : {_number(value, name)};")
    for name, value in nominal.items():
        lines.append(f"    {name} : {_number(value, name)};")
    for supply, voltage in header["voltage_map"]:
        lines.append(f'    voltage_map ("{supply}", {_number(voltage, "voltage_map")});')
    lines.append(f'    operating_conditions ("{conditions["name"]}") {{')
    for name in ("process", "temperature", "voltage"):
        lines.append(f"        {name} : {_number(conditions[name], name)};")
    if conditions.get("tree_type"):
        lines.append(f'        tree_type : "{conditions["tree_type"]}";')
    lines.append("    }")
    lines.append(f'    default_operating_conditions : "{header["default_operating_conditions"]}";')
    lines.append(f'    lu_table_template ("{template["name"]}") {{')
    lines.append(f'        variable_1 : "{template["variable_1"]}";')
    lines.append(f'        variable_2 : "{template["variable_2"]}";')
    lines.append(f'        index_1 ({_quoted_list(template["index_1"], "driver waveform template")});')
    lines.append(f'        index_2 ({_quoted_list(template["index_2"], "driver waveform template")});')
    lines.append("    }")
    waveform_lines = _table_lines("normalized_driver_waveform", waveform["name"], waveform["index_1"],
                                  waveform["index_2"], waveform["values"], 4, "driver waveform")
    waveform_lines.insert(-1, f'        driver_waveform_name : "{waveform["driver_waveform_name"]}";')
    return lines + waveform_lines


def _table_sizes(cells):
    sizes = set()
    for cell in cells:
        for output in cell.get("outputs", []):
            for arc in output.get("timing", []):
                for tables in arc.get("tables", {}).values():
                    sizes.add((len(tables["index_1"]), len(tables["index_2"])))
    return sorted(sizes)


def _supply_pin(cell, pg_type):
    names = [name for name, kind in cell["pg_pins"].items() if kind == pg_type]
    if len(names) != 1:
        raise LibertyError(f"cell {cell['name']} needs one {pg_type} pg_pin, has {names}")
    return names[0]


def _timing_lines(cell, output, arc, inputs, time_to_unit, load_to_unit):
    what = f"cell {cell['name']} pin {output['name']} arc from {arc.get('related_pin')}"
    related = _require(arc, "related_pin", what)
    if related not in inputs:
        raise LibertyError(f"{what}: related_pin {related} is not an input of the cell")
    lines = ["            timing () {",
             f'                related_pin : "{related}";',
             f'                timing_sense : "{_require(arc, "timing_sense", what)}";',
             f'                timing_type : "{_require(arc, "timing_type", what)}";']
    if arc.get("when"):
        lines.append(f'                when : "{arc["when"]}";')
    if arc.get("sdf_cond"):
        if not arc.get("when"):
            raise LibertyError(f"{what}: sdf_cond {arc['sdf_cond']!r} without a when")
        lines.append(f'                sdf_cond : "{arc["sdf_cond"]}";')
    tables = _require(arc, "tables", what)
    unknown = sorted(set(tables) - set(NLDM_TABLES))
    if unknown:
        raise LibertyError(f"{what}: unknown tables {unknown}")
    if not tables:
        raise LibertyError(f"{what}: no tables")
    for kind in NLDM_TABLES:
        if kind not in tables:
            continue
        data = tables[kind]
        index_1, index_2, values = data["index_1"], data["index_2"], data["values"]
        try:
            table.check(index_1, index_2, values)
        except table.TableError as error:
            raise LibertyError(f"{what} {kind}: {error}") from None
        lines += _table_lines(kind, _template_name(len(index_1), len(index_2)),
                              [value * time_to_unit for value in index_1],
                              [value * load_to_unit for value in index_2],
                              [[value * time_to_unit for value in row] for row in values],
                              16, f"{what} {kind}")
    lines.append("            }")
    return lines


def _cell_lines(cell, header, time_to_unit, load_to_unit, capacitance_to_unit):
    name = _require(cell, "name", "cell")
    what = f"cell {name}"
    supplies = {supply for supply, _ in header["voltage_map"]}
    lines = [f'    cell ("{name}") {{', f"        area : {_number(_require(cell, 'area', what), 'area')};"]
    for pg_name, pg_type in _require(cell, "pg_pins", what).items():
        if pg_type not in PG_TYPES:
            raise LibertyError(f"{what} pg_pin {pg_name} has unknown type {pg_type}")
        if pg_name not in supplies:
            raise LibertyError(f"{what} pg_pin {pg_name} has no voltage_map in the header")
        lines += [f'        pg_pin ("{pg_name}") {{',
                  f'            pg_type : "{pg_type}";',
                  f'            voltage_name : "{pg_name}";',
                  "        }"]
    power = _supply_pin(cell, "primary_power")
    ground = _supply_pin(cell, "primary_ground")

    inputs = []
    for pin in _require(cell, "pins", what):
        pin_name = _require(pin, "name", what)
        direction = pin.get("direction", "input")
        if direction != "input":
            raise LibertyError(f"{what} pin {pin_name} is listed with inputs but has direction {direction}")
        inputs.append(pin_name)
        lines.append(f'        pin ("{pin_name}") {{')
        lines.append('            direction : "input";')
        lines += _capacitance_lines(pin, f"{what} pin {pin_name}", capacitance_to_unit, " " * 12)
        lines += [f'            related_power_pin : "{power}";',
                  f'            related_ground_pin : "{ground}";',
                  "        }"]

    outputs = _require(cell, "outputs", what)
    if not outputs:
        raise LibertyError(f"{what} has no output")
    for output in outputs:
        pin_name = _require(output, "name", what)
        if pin_name in inputs:
            raise LibertyError(f"{what} pin {pin_name} is both input and output")
        lines.append(f'        pin ("{pin_name}") {{')
        lines.append('            direction : "output";')
        lines.append(f'            function : "{_require(output, "function", f"{what} pin {pin_name}")}";')
        if output.get("three_state"):
            lines.append(f'            three_state : "{output["three_state"]}";')
        if "rise_capacitance" in output:
            lines += _capacitance_lines(output, f"{what} pin {pin_name}", capacitance_to_unit, " " * 12)
        lines += [f'            related_power_pin : "{power}";',
                  f'            related_ground_pin : "{ground}";']
        arcs = output.get("timing", [])
        keys = [(arc.get("related_pin"), arc.get("timing_type"), arc.get("when")) for arc in arcs]
        if len(set(keys)) != len(keys):
            raise LibertyError(f"{what} pin {pin_name} has two arcs with the same related_pin, timing_type and when")
        for arc in arcs:
            lines += _timing_lines(cell, output, arc, inputs, time_to_unit, load_to_unit)
        lines.append("        }")
    lines.append("    }")
    return lines


def format_library(name, header, cells):
    """Liberty text of a library; cell values in ns, pF and fF, written in the header's units."""
    time_to_unit = 1.0 / time_scale(header["units"]["time_unit"])
    load_to_unit = 1.0 / capacitance_scale([str(part) for part in header["units"]["capacitive_load_unit"]])
    capacitance_to_unit = load_to_unit / _FF_PER_PF

    names = [_require(cell, "name", "cell") for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"library {name} lists a cell twice: {names}")

    lines = [f'library ("{name}") {{']
    lines += _header_lines(header)
    for rows, columns in _table_sizes(cells):
        lines += [f'    lu_table_template ("{_template_name(rows, columns)}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1 ({_quoted_list(range(1, rows + 1), "template")});',
                  f'        index_2 ({_quoted_list(range(1, columns + 1), "template")});',
                  "    }"]
    for cell in cells:
        lines += _cell_lines(cell, header, time_to_unit, load_to_unit, capacitance_to_unit)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, name, header, cells, comment=None):
    text = format_library(name, header, cells)
    if comment:
        text = f"/* {comment} */\n" + text
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# read-back

class Library:
    def __init__(self, group):
        self.group = group
        self.name = group.name
        self.time_scale = time_scale(group.value("time_unit"))
        args, _ = group.complex_args("capacitive_load_unit")
        self.capacitance_scale = capacitance_scale(args)

    def cell_names(self):
        names = [cell.name for cell in self.group.children("cell")]
        for name in names:
            if names.count(name) > 1:
                raise LibertyError(f"{self.group.source}: library {self.name} has cell {name} {names.count(name)} times")
        return names

    def cell(self, name):
        return self.group.child("cell", name)

    def pin(self, cell, pin):
        return self.cell(cell).child("pin", pin)

    def pins(self, cell, direction):
        if direction not in DIRECTIONS:
            raise LibertyError(f"unknown pin direction {direction}")
        return [pin.name for pin in self.cell(cell).children("pin") if pin.value("direction") == direction]

    def pin_capacitance(self, cell, pin):
        """Capacitance, rise and fall capacitance and both range ends of a pin, in fF."""
        group = self.pin(cell, pin)
        to_ff = self.capacitance_scale * _FF_PER_PF
        figures = {name: group.number(name) * to_ff
                   for name in ("capacitance", "rise_capacitance", "fall_capacitance")}
        for name in ("rise_capacitance_range", "fall_capacitance_range"):
            args, line = group.complex_args(name)
            if len(args) != 2:
                raise LibertyError(f"{group.where(line)}: {name} needs two values, has {args}")
            figures[name] = [_float(arg, f"{group.where(line)}: {name}") * to_ff for arg in args]
        return figures

    def arc(self, cell, pin, related_pin, timing_type="combinational", when=None, tables=NLDM_TABLES):
        """NLDM tables of one arc, index_1 and values in ns, index_2 in pF."""
        group = self.pin(cell, pin)
        found = []
        for timing in group.children("timing"):
            if (timing.value("related_pin") == related_pin
                    and (timing.optional_value("timing_type") or "combinational") == timing_type
                    and timing.optional_value("when") == when):
                found.append(timing)
        what = f"{group.source}: cell {cell} pin {pin} arc from {related_pin} ({timing_type}, when {when})"
        if not found:
            raise LibertyError(f"{what} not found")
        if len(found) > 1:
            raise LibertyError(f"{what} appears {len(found)} times (lines {', '.join(str(t.line) for t in found)})")
        timing = found[0]
        result = {}
        for kind in tables:
            groups = timing.children(kind)
            if len(groups) != 1:
                raise LibertyError(f"{what} has {len(groups)} {kind} tables")
            result[kind] = self._table(groups[0])
        return result

    def _table(self, group):
        what = f"{group.where()} {group.kind}"
        index_1 = [value * self.time_scale
                   for value in parse_list(group.complex_args("index_1")[0][0], f"{what} index_1")]
        index_2 = [value * self.capacitance_scale
                   for value in parse_list(group.complex_args("index_2")[0][0], f"{what} index_2")]
        rows = group.complex_args("values")[0]
        values = [[value * self.time_scale for value in parse_list(row, f"{what} values")] for row in rows]
        try:
            table.check(index_1, index_2, values)
        except table.TableError as error:
            raise LibertyError(f"{what}: {error}") from None
        return {"index_1": index_1, "index_2": index_2, "values": values}


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")
    return Library(parse_library(path.read_text(), str(path)))


# the written view of the arc results

def when_of(state):
    if not state:
        return None
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def sdf_cond_of(state):
    """The SDF condition of a side state, which OpenSTA writes as the COND of the arc's IOPATH and matches
    on reading an SDF back; without it every IOPATH of a pin lands on all of the pin's arcs."""
    if not state:
        return None
    return " && ".join(f"{name} == 1'b{1 if level else 0}" for name, level in sorted(state.items()))


def pin_figures(cell_name, pin, results):
    """Rise and fall capacitance and ranges of a pin as written: the largest side state, and the range
    over every state."""
    figures = {}
    for edge in ("rise", "fall"):
        mine = [r for r in results if r["arc"]["pin"] == pin and r["arc"]["edge"] == edge]
        if not mine:
            raise BuildError(f"{cell_name} pin {pin} has no {edge} result")
        figures[f"{edge}_capacitance"] = max(r["figures"]["capacitance"] for r in mine)
        figures[f"{edge}_capacitance_range"] = [min(r["figures"]["range"][0] for r in mine),
                                                max(r["figures"]["range"][1] for r in mine)]
    return figures


def library_path(spec, corner, which):
    name = spec.build["own_library" if which == "own" else "kit_library"]
    return BUILD / "lib" / corner / f"{name}_{corner}.lib", f"{name}_{corner}"
