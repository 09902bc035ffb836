import hashlib
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from zapincap.sim import cells as cellmod

DECKS = Path(__file__).resolve().parents[2] / "decks"
LEAD_NS = 0.1
MAX_STEP_NS = 0.01
R_OPEN = "1e12"
R_SHORT = "1e-3"
SETTLE_BASE_NS = 3.0
SETTLE_NS_PER_PF = 60.0
# a point whose timing the arc's tables already give settles within this many of its delay and
# transition, and never in less than the floor
SETTLE_EDGES = 6.0
SETTLE_FLOOR_NS = 0.2
SETTLED_FRACTION = 0.005
RAMP_SEGMENTS = 20
SETTLE_POINTS = 14

_placeholder = re.compile(r"\{\{\s*([a-z_]+)\s*\}\}")

APPLIED_NAMES = ("nparam", "pparam", "ramp", "load", "temp")
HOLD_NAMES = ("q_edge_hold", "q_ramp_hold", "q_full_hold")
SESSION_NAMES = APPLIED_NAMES + ("q_edge", "q_ramp", "q_full", "delay", "transition", "v_out_end", "v_out_max",
                                 "v_out_min", "hold")


class DeckError(ValueError):
    pass


def render(template, values):
    return render_all((template,), values)[0]


def render_all(templates, values):
    """Texts of several templates filled from one set of values, each value used by one of them at least."""
    used = set()

    def substitute(match):
        name = match.group(1)
        if name not in values:
            raise DeckError(f"template placeholder {name} has no value")
        used.add(name)
        return str(values[name])

    texts = [_placeholder.sub(substitute, template) for template in templates]
    unused = set(values) - used
    if unused:
        raise DeckError(f"values not used by the template: {', '.join(sorted(unused))}")
    return texts


def number(value):
    return f"{value:.9g}"


def vector(values):
    # compose reads "1 -2" as one difference, so every value is bracketed, and
    # a single value makes a scalar that cannot be indexed, so it is repeated
    values = list(values)
    if len(values) == 1:
        values = values * 2
    return " ".join(f"({number(value)})" for value in values)


APPLIED_FLOORS = {"nparam": 1e-6, "pparam": 1e-6, "temp": 1e-3}


def check_applied(raw, point, span, temp):
    """The values ngspice reports having applied must be the ones asked for.

    echo prints six significant digits, which sets the tolerance.
    """
    wanted = {"nparam": point.nparam, "pparam": point.pparam,
              "ramp": point.slew / span * 1e-9, "load": point.load * 1e-12, "temp": temp}
    for name, value in wanted.items():
        if abs(raw[name] - value) > 1e-5 * abs(value) + APPLIED_FLOORS.get(name, 0.0):
            raise DeckError(f"ngspice applied {name} {raw[name]:.9g}, not {value:.9g}")


def digest(path):
    # a session is reused only when its deck is unchanged, and the deck names the netlist by path
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()[:16]


def parameter_name(device):
    return f"sw_vth0_{device}"


@dataclass
class Point:
    slew: float
    load: float
    nparam: float
    pparam: float
    dvn: float = 0.0
    dvp: float = 0.0
    hold: bool = True
    settle: float = None


@dataclass
class SessionPlan:
    cell: object
    pin: str
    edge: str
    state: dict
    corner: object
    netlist: Path
    models: Path
    points: list = field(default_factory=list)
    thresholds: dict = None

    @property
    def label(self):
        side = "".join(f"{name}{level}" for name, level in sorted(self.state.items())) or "none"
        return f"{self.cell.name}.{self.pin}.{self.edge}.{side}.{self.corner.name}"

    @property
    def window(self):
        return slew_window(self.thresholds, self.edge)


def _fraction(thresholds, name):
    if not thresholds or name not in thresholds:
        raise DeckError(f"the plan has no {name} from the kit header")
    value = float(thresholds[name]) / 100
    if not 0 <= value <= 1:
        raise DeckError(f"{name} {100 * value} is outside 0 to 100 percent")
    return value


def slew_window(thresholds, edge):
    """Span of the slew thresholds and the ramp fractions at which the input crosses them.

    A straight ramp lasts slew / span. A falling input passes the upper threshold first.
    """
    lower = _fraction(thresholds, f"slew_lower_threshold_pct_{edge}")
    upper = _fraction(thresholds, f"slew_upper_threshold_pct_{edge}")
    if not lower < upper:
        raise DeckError(f"slew thresholds of the {edge} edge need lower below upper, got {lower}, {upper}")
    span = upper - lower
    if edge == "rise":
        return span, lower, upper
    return span, 1 - upper, 1 - lower


def output_levels(thresholds, rising_out, vdd):
    """Delay level of the output and its two transition levels in the order the output crosses them."""
    sense = "rise" if rising_out else "fall"
    lower = _fraction(thresholds, f"slew_lower_threshold_pct_{sense}") * vdd
    upper = _fraction(thresholds, f"slew_upper_threshold_pct_{sense}") * vdd
    delay = _fraction(thresholds, f"output_threshold_pct_{sense}") * vdd
    return delay, ((lower, upper) if rising_out else (upper, lower))


def input_level(thresholds, edge, vdd):
    return _fraction(thresholds, f"input_threshold_pct_{edge}") * vdd


def settle_ns(load_pf):
    return SETTLE_BASE_NS + SETTLE_NS_PER_PF * load_pf


def settle_from_timing(load_pf, delay_ns, transition_ns):
    """Settling time of a point of known timing, never longer than that of an unknown point at its load.

    Only the index points report C_full, so a point off the index needs its output settled for the
    check and its crossings, not the slow tail of the full charge. A slow ramp can switch the output
    before the input's midpoint, so a negative delay counts as none. The run stops early, while the
    ramp's knots stay those of the full settling time, so the solver takes the same steps up to the
    stop as at a grid point.
    """
    if not (math.isfinite(delay_ns) and transition_ns > 0 and math.isfinite(transition_ns)):
        raise DeckError(f"a settling time needs a finite delay and a positive transition, not {delay_ns} and "
                        f"{transition_ns} ns")
    return min(settle_ns(load_pf), max(SETTLE_FLOOR_NS, SETTLE_EDGES * (max(delay_ns, 0.0) + transition_ns)))


def ramp_fractions(window=()):
    """Breakpoint fractions of the ramp: equal segments and the two slew threshold crossings."""
    fractions = {round(index / RAMP_SEGMENTS, 12) for index in range(1, RAMP_SEGMENTS)}
    fractions |= {round(value, 12) for value in window if 0 < value < 1}
    return sorted(fractions)


def breakpoints(v_start, v_end, window=()):
    """Control lines and the PWL list of a ramp cut into collinear segments."""
    lines = []
    pairs = [f"0 {number(v_start)}", f"$&t_start {number(v_start)}"]
    for index, fraction in enumerate(ramp_fractions(window), 1):
        lines.append(f"  let ramp_{index} = t_start + {number(fraction)} * ramp")
        level = v_start + (v_end - v_start) * fraction
        pairs.append(f"$&ramp_{index} {number(level)}")
    pairs.append(f"$&t_end {number(v_end)}")
    for index in range(SETTLE_POINTS, 0, -1):
        lines.append(f"  let after_{index} = t_end + {number(2.0 ** -index)} * settle")
        pairs.append(f"$&after_{index} {number(v_end)}")
    pairs.append(f"$&t_far {number(v_end)}")
    return "\n".join(lines), " ".join(pairs)


def output_rises(cell, pin, edge, state):
    """Sense of the output edge from the cell's function with the side inputs at state."""
    from zapincap.logic import evaluate
    low = dict(state, **{pin: 0})
    high = dict(state, **{pin: 1})
    before, after = (low, high) if edge == "rise" else (high, low)
    start = evaluate(cell.function, before)
    end = evaluate(cell.function, after)
    if start == end:
        raise DeckError(f"{cell.name} {pin} does not switch {cell.output} with {state}")
    return end == 1


def include_path(netlist, folder):
    # relative to the run folder, so a copy of the project reuses its finished sessions
    if folder is None:
        return Path(netlist)
    return Path(os.path.relpath(Path(netlist).resolve(), Path(folder).resolve()))


def include_lines(netlists, folder=None):
    """One .include line for each netlist file, however many of its cells a deck instantiates.

    A file named twice is included once, and two files that define one subcircuit fail, since ngspice
    keeps the first definition with only a warning.
    """
    files, owners = [], {}
    for netlist in netlists:
        path = Path(netlist).resolve()
        if path in files:
            continue
        files.append(path)
        for name in cellmod.subckt_names(path):
            key = name.lower()
            if key in owners and owners[key] != path:
                raise DeckError(f"subcircuit {name} is defined in {owners[key]} and in {path}")
            if key in owners:
                raise DeckError(f"{path} defines subcircuit {name} twice")
            owners[key] = path
    return "\n".join(f'.include "{include_path(path, folder)}"' for path in files)


def side_sources(state, vdd, prefix="side"):
    """Nodes of the side inputs and the sources that hold them at their levels."""
    nodes, lines = {}, []
    for name, level in sorted(state.items()):
        node = f"{prefix}_{name.lower()}"
        nodes[name] = node
        lines.append(f"v{node} {node} 0 {number(vdd if level else 0.0)}")
    return nodes, lines


def swing_levels(plan):
    vdd = plan.corner.vdd
    return (0.0, vdd) if plan.edge == "rise" else (vdd, 0.0)


def plan_values(plan, folder, side_lines):
    """Template values that every deck of a plan takes alike."""
    v_start, v_end = swing_levels(plan)
    span, begin, end = plan.window
    return {
        "cell": plan.cell.name,
        "pin": plan.pin,
        "edge": plan.edge,
        "state": " ".join(f"{k}={v}" for k, v in sorted(plan.state.items())) or "no side inputs",
        "corner": plan.corner.name,
        "models": include_path(plan.models, folder),
        "netlist": include_path(plan.netlist, folder),
        "netlist_digest": digest(plan.netlist),
        "temp": number(plan.corner.temp),
        "vdd": number(plan.corner.vdd),
        "v_start": number(v_start),
        "v_end": number(v_end),
        "side_sources": "\n".join(side_lines),
        "subckt": plan.cell.name,
        "slews": vector(point.slew * 1e-9 for point in plan.points),
        "loads": vector(point.load * 1e-12 for point in plan.points),
        "nparams": vector(point.nparam for point in plan.points),
        "pparams": vector(point.pparam for point in plan.points),
        "indices": " ".join(str(index) for index in range(len(plan.points))),
        "nparam_name": parameter_name(plan.cell.nfet),
        "pparam_name": parameter_name(plan.cell.pfet),
        "slew_span": number(span),
        "window_begin": number(begin),
        "window_end": number(end),
    }


def session_parts(plan, folder=None):
    """The circuit deck of a session, the control lines that run the plan's points, and the output sense."""
    if plan.edge not in ("rise", "fall"):
        raise DeckError(f"edge must be rise or fall, not {plan.edge}")
    if not plan.points:
        raise DeckError(f"{plan.label}: no points")
    vdd = plan.corner.vdd
    rising_out = output_rises(plan.cell, plan.pin, plan.edge, plan.state)
    port_list = cellmod.ports(cellmod.read_subckt(plan.netlist, plan.cell.name))
    side_nodes, side_lines = side_sources(plan.state, vdd)

    v_start, v_end = swing_levels(plan)
    out_delay, (out_first, out_second) = output_levels(plan.thresholds, rising_out, vdd)
    ramp_lines, pwl = breakpoints(v_start, v_end, plan.window[1:])
    values = plan_values(plan, folder, side_lines)
    values.update({
        "connections": cellmod.connections(port_list, plan.cell, plan.pin, side_nodes),
        "r_open": R_OPEN,
        "r_short": R_SHORT,
        "v_hold": number(0.0 if rising_out else vdd),
        "settles": vector(settle_ns(point.load) * 1e-9 for point in plan.points),
        "stops": vector((settle_ns(point.load) if point.settle is None else point.settle) * 1e-9
                        for point in plan.points),
        "holds": vector(1 if point.hold else 0 for point in plan.points),
        "t_lead": number(LEAD_NS * 1e-9),
        "max_step": number(MAX_STEP_NS * 1e-9),
        "ramp_segments": RAMP_SEGMENTS,
        "breakpoints": ramp_lines,
        "pwl": pwl,
        "v_in_delay": number(input_level(plan.thresholds, plan.edge, vdd)),
        "v_out_delay": number(out_delay),
        "in_sense": plan.edge,
        "out_sense": "rise" if rising_out else "fall",
        "v_out_first": number(out_first),
        "v_out_second": number(out_second),
        "control": "{{control}}",
    })
    deck, control = render_all(((DECKS / "session.sp").read_text(), (DECKS / "session_points.sp").read_text()),
                               values)
    return deck, control, rising_out


def with_control(deck, control):
    if deck.count("{{control}}") != 1:
        raise DeckError("the session deck has no single place for its control lines")
    return deck.replace("{{control}}", control.rstrip("\n"))


def session_deck(plan, folder=None):
    """The whole session as one deck for a batch run of ngspice."""
    deck, control, rising_out = session_parts(plan, folder)
    return with_control(deck, control + "quit\n"), rising_out


def live_deck(plan, folder=None):
    """The circuit deck that a live session loads once, with no point of its own."""
    deck, _, rising_out = session_parts(plan, folder)
    return with_control(deck, ""), rising_out


def batch_script(control, batch, label):
    """A script that a live session sources to run control lines, closed by its batch line."""
    # the vectors of an earlier script stay in the constant plot and shadow new ones made in a later
    # transient's plot, so every script starts from the constant plot with the transients dropped
    return (f"*ng_script\n* zapincap {label} batch {batch}\n.control\ndestroy all\nsetplot const\n{control}"
            f'echo "zc: batch = {batch}"\n.endc\n')


def points_script(plan, batch, folder=None):
    """A script that a live session sources to run the plan's points."""
    _, control, _ = session_parts(plan, folder)
    return batch_script(control, batch, f"points {plan.label}")
