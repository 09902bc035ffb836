import math
from pathlib import Path

import numpy as np

from zapincap.sim import cells as cellmod
from zapincap.sim import deck as deckmod
from zapincap.sim import models as modelmod
from zapincap.sim import ngspice
from zapincap.sim.deck import DECKS, number, vector

# a run stops this long after the input has covered RAMP_SHARE of its swing, by when the driver's output
# has crossed its own midpoint, since the kit inverters switch off their midpoint on a slow ramp
RAMP_SHARE = 0.8
TAIL_NS = 0.3
TAIL_NS_PER_PF = 20.0
# the solver's largest step, and its share of a fast ramp, which keeps the crossings of a fast edge fine
MAX_STEP_NS = 0.01
MAX_STEP_SHARE = 0.1
RAMP_SEGMENTS = 20
# 0.3 fF to 106 fF, each 15 percent above the one before
TABLE_LOADS_PF = tuple(0.3e-3 * 1.15 ** k for k in range(43))
SEARCH_PS = 0.02
SEARCH_RUNS = 12
BRACKET = 0.05
NAMES = ("ramp", "load", "delay")


class EquivalentError(RuntimeError):
    pass


def driver_ports(path, driver):
    """Connections of the kit driver: an inverter with input A and output Y."""
    nodes = {}
    for port in cellmod.ports(cellmod.read_subckt(path, driver)):
        if port in cellmod.SUPPLIES:
            nodes[port] = cellmod.SUPPLIES[port]
        elif port in ("A", "Y"):
            nodes[port] = port
        else:
            raise EquivalentError(f"the driver {driver} has a port {port}, where an inverter of A to Y is wanted")
    if set(nodes) & {"A", "Y"} != {"A", "Y"}:
        raise EquivalentError(f"the driver {driver} lacks input A or output Y")
    return list(nodes)


def connect(ports, input_node, output_node):
    named = {"A": input_node, "Y": output_node}
    return " ".join(named.get(port, cellmod.SUPPLIES.get(port)) for port in ports)


def levels(corner, thresholds, edge):
    """Ramp levels, delay levels and senses for a pin edge reached through the inverting driver."""
    drive_edge = "fall" if edge == "rise" else "rise"
    vdd = corner.vdd
    start, end = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    return {"drive_start": number(start), "drive_end": number(end), "drive_sense": drive_edge, "edge": edge,
            "v_input": number(deckmod.input_level(thresholds, drive_edge, vdd)),
            "v_pin": number(deckmod.output_levels(thresholds, edge == "rise", vdd)[0]),
            "slew_span": number(deckmod.slew_window(thresholds, drive_edge)[0])}


def timing_values(corner):
    return {"temp": number(corner.temp), "t_lead": number(deckmod.LEAD_NS * 1e-9), "ramp_segments": RAMP_SEGMENTS,
            "ramp_share": number(RAMP_SHARE)}


def max_step_ns(slew, span):
    return min(MAX_STEP_NS, MAX_STEP_SHARE * slew / span)


def tail_ns(driven_pf):
    return TAIL_NS + TAIL_NS_PER_PF * driven_pf


def point_values(slews, loads, driven, span, actives=None):
    """Values of the points' lists, driven being the capacitance in pF that the driver meets at each."""
    values = {"slews": vector(slew * 1e-9 for slew in slews), "loads": vector(load * 1e-12 for load in loads),
              "tails": vector(tail_ns(load) * 1e-9 for load in driven),
              "steps": vector(max_step_ns(slew, span) * 1e-9 for slew in slews),
              "indices": " ".join(str(index) for index in range(len(slews)))}
    if actives is not None:
        values["actives"] = vector(float(active) for active in actives)
    return values


def checked_delays(raws, slews, loads, source):
    if len(raws) != len(slews):
        raise EquivalentError(f"{source}: {len(raws)} points printed for {len(slews)} run")
    # a slow ramp into a light load can carry the output over its level before the input, so a delay may
    # be negative
    delays = []
    for raw, slew, load in zip(raws, slews, loads):
        if abs(raw["load"] - load * 1e-12) > 1e-5 * load * 1e-12:
            raise EquivalentError(f"{source}: ngspice applied load {raw['load']:.6g} F, not {load * 1e-12:.6g} F")
        delays.append(raw["delay"] * 1e9)
    return delays


# driver table

def driver_table(spec, corner, slews, thresholds, driver, folder, models=None):
    """The driver's 50 percent delay into each table load at each slew, for a rising and a falling output."""
    folder = Path(folder)
    netlist = cellmod.kit_netlist(spec, driver, folder / "netlists")
    ports = driver_ports(netlist, driver)
    models = models if models is not None else modelmod.fet_part_path(corner.process)
    circuit = {"driver": driver, "corner": corner.name, "models": deckmod.include_path(models, folder),
               "driver_netlist": deckmod.include_path(netlist, folder), "temp": number(corner.temp),
               "vdd": number(corner.vdd), "cap_driver": connect(ports, "cap_input", "cap")}
    deck = deckmod.render((DECKS / "driver_load.sp").read_text(), circuit)
    grid_slews = [slew for slew in slews for _ in TABLE_LOADS_PF]
    grid_loads = [load for _ in slews for load in TABLE_LOADS_PF]
    table = {"driver": driver, "slews": list(slews), "loads": list(TABLE_LOADS_PF)}
    with ngspice.LiveSession(folder, deck, NAMES) as session:
        for batch, edge in enumerate(("rise", "fall")):
            edge_levels = levels(corner, thresholds, edge)
            values = dict(point_values(grid_slews, grid_loads, grid_loads, float(edge_levels["slew_span"])),
                          **timing_values(corner), **edge_levels)
            control = deckmod.render((DECKS / "driver_load_points.sp").read_text(), values)
            raws = session.run(deckmod.batch_script(control, batch, f"driver table {driver} {edge}"))
            delays = checked_delays(raws, grid_slews, grid_loads, f"{folder} {edge}")
            table[edge] = [delays[row * len(TABLE_LOADS_PF):(row + 1) * len(TABLE_LOADS_PF)]
                           for row in range(len(slews))]
        session.close()
    return table


def equivalent_load(table, edge, slew, delay):
    """The table load in pF that gives the driver delay at slew, interpolated linearly between table loads,
    since the driver's delay is close to linear in its load."""
    matches = [row for row, value in enumerate(table["slews"]) if math.isclose(value, slew, rel_tol=1e-9)]
    if not matches:
        raise EquivalentError(f"the driver table has no slew {slew} ns")
    delays = np.asarray(table[edge][matches[0]], dtype=float)
    if not np.all(np.diff(delays) > 0):
        raise EquivalentError(f"the driver delay does not grow with load at slew {slew} ns ({edge})")
    if not delays[0] <= delay <= delays[-1]:
        raise EquivalentError(f"a driver delay of {delay:.6g} ns at slew {slew} ns ({edge}) lies outside the "
                              f"table's {delays[0]:.6g} to {delays[-1]:.6g} ns")
    return float(np.interp(delay, delays, table["loads"]))


def next_trial(runs, target):
    """The next load of a search whose delay grows with load: regula falsi inside the closest bracket,
    or a step out of the loads run so far where the target lies beyond them."""
    below = [run for run in runs if run[1] < target]
    above = [run for run in runs if run[1] > target]
    if not below:
        return min(load for load, _ in runs) * (1 - 4 * BRACKET)
    if not above:
        return max(load for load, _ in runs) * (1 + 4 * BRACKET)
    low = max(below, key=lambda run: run[0])
    high = min(above, key=lambda run: run[0])
    if not low[0] < high[0]:
        raise EquivalentError(f"the driver delay does not grow with load between {low[0]} and {high[0]} pF")
    return low[0] + (target - low[1]) / (high[1] - low[1]) * (high[0] - low[0])


# the pin of an arc

class PinSession:
    """The kit driver into the arc's pin, and into a linear capacitor, in one live session."""

    def __init__(self, plan, driver, driver_netlist, folder, allowed=()):
        self.plan = plan
        self.folder = Path(folder)
        ports = driver_ports(driver_netlist, driver)
        port_list = cellmod.ports(cellmod.read_subckt(plan.netlist, plan.cell.name))
        side_nodes, side_lines = deckmod.side_sources(plan.state, plan.corner.vdd)
        deckmod.output_rises(plan.cell, plan.pin, plan.edge, plan.state)
        self.levels = levels(plan.corner, plan.thresholds, plan.edge)
        circuit = {
            "cell": plan.cell.name, "pin": plan.pin, "edge": plan.edge, "corner": plan.corner.name,
            "state": " ".join(f"{k}={v}" for k, v in sorted(plan.state.items())) or "no side inputs",
            "driver": driver, "netlist_digest": deckmod.digest(plan.netlist),
            "models": deckmod.include_path(plan.models, self.folder),
            "netlists": deckmod.include_lines((plan.netlist, driver_netlist), self.folder),
            "temp": number(plan.corner.temp), "vdd": number(plan.corner.vdd), "side_sources": "\n".join(side_lines),
            "drive_start": self.levels["drive_start"], "pin_driver": connect(ports, "pin_input", "pin"),
            "connections": cellmod.connections(port_list, plan.cell, plan.pin, side_nodes),
            "subckt": plan.cell.name, "cap_driver": connect(ports, "cap_input", "cap"),
        }
        deck = deckmod.render((DECKS / "pin_equivalent.sp").read_text(), circuit)
        self.session = ngspice.LiveSession(self.folder, deck, NAMES + ("active",), allowed)

    def delays(self, slews, loads, active, driven):
        """Driver delays in ns into the pin (active) or into the capacitors loads, driven being the
        capacitance in pF that the driver meets at each point, or a bound of it."""
        values = dict(point_values(slews, loads, driven, float(self.levels["slew_span"]), [active] * len(slews)),
                      **timing_values(self.plan.corner), **self.levels)
        control = deckmod.render((DECKS / "pin_equivalent_points.sp").read_text(), values)
        batch = len(self.session.scripts)
        raws = self.session.run(deckmod.batch_script(control, batch, f"delay-equivalent load {self.plan.label}"))
        for raw in raws:
            if raw["active"] != float(active):
                raise EquivalentError(f"{self.folder}: ngspice drove the {'pin' if raw['active'] else 'capacitor'} "
                                      f"where the {'pin' if active else 'capacitor'} was asked for")
        return checked_delays(raws, slews, loads, str(self.folder))

    def search(self, targets):
        """Capacitances in pF whose driver delay meets each target, by regula falsi from a bracket
        around each start.

        targets holds (slew, delay in ns, start in pF). A target not met within SEARCH_PS
        after SEARCH_RUNS runs fails.
        """
        entries = [{"slew": slew, "target": delay, "runs": [], "found": None} for slew, delay, _ in targets]
        trials = [(entry, start * factor) for entry, (_, _, start) in zip(entries, targets)
                  for factor in (1 - BRACKET, 1 + BRACKET)]
        while trials:
            loads = [load for _, load in trials]
            measured = self.delays([entry["slew"] for entry, _ in trials], loads, False, loads)
            for (entry, load), delay in zip(trials, measured):
                entry["runs"].append((load, delay))
            trials = []
            for entry in entries:
                if entry["found"] is not None:
                    continue
                met = [load for load, delay in entry["runs"] if abs(delay - entry["target"]) <= SEARCH_PS / 1000]
                if met:
                    entry["found"] = met[-1]
                    continue
                if len(entry["runs"]) >= SEARCH_RUNS:
                    raise EquivalentError(f"{self.folder}: no capacitance met the driver delay {entry['target']:.6g} ns "
                                          f"at slew {entry['slew']} ns in {len(entry['runs'])} runs")
                trials.append((entry, next_trial(entry["runs"], entry["target"])))
        return [{"c_equivalent_pf": entry["found"], "runs": len(entry["runs"])} for entry in entries]

    def close(self):
        return self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.session.kill()
        return False
