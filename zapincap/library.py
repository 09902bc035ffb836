import json
import statistics
from pathlib import Path

from . import cells as cellmod
from . import kit, liberty
from .build import BUILD, REFERENCE_TABLES, BuildError

PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def own_area(spec, cell):
    """Placement sites from the device count, as no layout exists: one site a device plus one."""
    lines = cellmod.read_subckt(spec.path(cell.netlist), cell.name)
    sites = len(cellmod.devices(lines)) + 1
    return round(sites * spec.kit["site_width_um"] * spec.kit["site_height_um"], 6)


def kit_area(spec, cell):
    lef = Path(str(spec.path(spec.kit["spice"])).replace("/spice/", "/lef/").replace(".spice", ".lef"))
    if not lef.is_file():
        raise BuildError(f"kit LEF {lef} is missing")
    inside = False
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell.name]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            return round(float(words[1]) * float(words[3]), 6)
        elif inside and words[:1] == ["END"] and words[1:2] == [cell.name]:
            break
    raise BuildError(f"{lef} gives no SIZE for {cell.name}")


def when_of(state):
    if not state:
        return None
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def cell_model(spec, cell, results):
    """Liberty cell model from the arc results of one cell at one corner."""
    pins = []
    arcs = []
    for pin in cell.inputs:
        entry = {"name": pin, "direction": "input"}
        for edge in ("rise", "fall"):
            mine = [r for r in results if r["arc"]["pin"] == pin and r["arc"]["edge"] == edge]
            if not mine:
                raise BuildError(f"{cell.name} pin {pin} has no {edge} result")
            # the largest side state is written, and the range covers every state
            entry[f"{edge}_capacitance"] = max(r["figures"]["capacitance"] for r in mine)
            entry[f"{edge}_capacitance_range"] = [min(r["figures"]["range"][0] for r in mine),
                                                  max(r["figures"]["range"][1] for r in mine)]
        pins.append(entry)

        states = []
        for result in results:
            if result["arc"]["pin"] == pin and result["arc"]["state"] not in states:
                states.append(result["arc"]["state"])
        for state in states:
            tables = {}
            senses = set()
            for result in results:
                if result["arc"]["pin"] != pin or result["arc"]["state"] != state:
                    continue
                delay_name, transition_name = REFERENCE_TABLES[result["output_edge"]]
                tables[delay_name] = result["delay"]
                tables[transition_name] = result["transition"]
                senses.add("negative_unate" if result["arc"]["edge"] != result["output_edge"]
                           else "positive_unate")
            if len(senses) != 1:
                raise BuildError(f"{cell.name} pin {pin} state {state} has senses {senses}")
            arcs.append({"related_pin": pin, "timing_sense": senses.pop(), "timing_type": "combinational",
                         "when": when_of(state) if len(states) > 1 else None, "tables": tables})

    area = own_area(spec, cell) if cell.library == "own" else kit_area(spec, cell)
    return {"name": cell.name, "area": area, "pg_pins": dict(PG_PINS), "pins": pins,
            "outputs": [{"name": cell.output, "function": cell.function, "three_state": None,
                         "timing": arcs}]}


def library_path(spec, corner, which):
    name = spec.build["own_library" if which == "own" else "kit_library"]
    return BUILD / "lib" / corner / f"{name}_{corner}.lib", f"{name}_{corner}"


def write(spec, corner, results, leave_out):
    header = kit.read_header(spec.path(spec.kit["liberty"].format(corner=spec.corner(corner).kit_corner)))
    written = {}
    for which in ("own", "kit"):
        models = []
        for name, cell in spec.cells.items():
            if cell.library != which or (name, corner) in leave_out:
                continue
            mine = [r for r in results if r["arc"]["cell"] == name and r["arc"]["corner"] == corner]
            if not mine:
                continue
            models.append(cell_model(spec, cell, mine))
        if not models:
            continue
        path, library_name = library_path(spec, corner, which)
        liberty.write_library(path, library_name, header, models)
        written[which] = str(path)
    return written


def gate_rows(spec, results):
    """One row per arc for the held-out and playback gates."""
    rows = []
    for result in results:
        arc = result["arc"]
        base = f"{arc['cell']}/{arc['corner']}/{arc['pin']}/{arc['edge']}"
        if arc["state"]:
            base += "/" + when_of(arc["state"])
        heldout = result["heldout"]["physics"]
        worst = max(heldout["points"], key=lambda p: abs(p["error_pct"]))
        rows.append({"gate": "heldout", "item": base, "passed": heldout["passed"],
                     "worst_pct": heldout["worst_pct"], "cell": arc["cell"], "corner": arc["corner"],
                     "value": f"fit {worst['predicted']:.4f} fF against direct {worst['measured']:.4f} fF "
                              f"at {worst['slew']:.4g} ns, {worst['load']:.4g} pF, dVn {worst['dvn']:+.3f} V, "
                              f"dVp {worst['dvp']:+.3f} V"})
        for name, entry in result["playback"].items():
            rows.append({"gate": "playback", "item": f"{base}/{name}", "passed": entry["passed"],
                         "worst_pct": abs(entry["error_pct"]), "cell": arc["cell"], "corner": arc["corner"],
                         "value": f"written {entry['written']:.4f} fF against direct {entry['direct']:.4f} fF"})
    return rows


def kit_median(spec, results, corner, leave_out):
    """Median error of written rise and fall capacitance of kit cells against the shipped values."""
    path = spec.path(spec.kit["liberty"].format(corner=spec.corner(corner).kit_corner))
    pins = []
    for name, cell in spec.cells.items():
        if cell.library == "kit" and (name, corner) not in leave_out:
            if any(r["arc"]["cell"] == name and r["arc"]["corner"] == corner for r in results):
                pins += [(name, pin) for pin in cell.inputs]
    if not pins:
        raise BuildError(f"no kit cell was built at {corner}, so the kit median cannot be taken")
    shipped = kit.read_pin_capacitances(path, pins)
    entries = []
    for cell_name, pin in pins:
        model = cell_model(spec, spec.cell(cell_name),
                           [r for r in results if r["arc"]["cell"] == cell_name and r["arc"]["corner"] == corner])
        written = next(p for p in model["pins"] if p["name"] == pin)
        for edge in ("rise", "fall"):
            ours = written[f"{edge}_capacitance"]
            theirs = shipped[(cell_name, pin)][f"{edge}_capacitance"]
            entries.append({"cell": cell_name, "pin": pin, "edge": edge, "written_ff": ours,
                            "kit_ff": theirs, "error_pct": 100 * (ours - theirs) / theirs})
    median = statistics.median(abs(e["error_pct"]) for e in entries)
    return {"corner": corner, "median_pct": median, "entries": entries}


def histogram(values, width=5.0):
    """Text histogram of signed percent errors in bins of width percent."""
    if not values:
        raise BuildError("no values for a histogram")
    low = int((min(values) // width) * width)
    high = int((max(values) // width) * width)
    lines = []
    edge = low
    while edge <= high:
        count = sum(1 for value in values if edge <= value < edge + width)
        lines.append(f"{edge:+6.0f} to {edge + width:+4.0f} %  {'#' * count} {count}")
        edge += width
    return "\n".join(lines)


def read_results(corner):
    results = []
    folder = BUILD / "arcs" / corner
    for path in sorted(folder.glob("*/arc.json")):
        results.append(json.loads(path.read_text()))
    return results

