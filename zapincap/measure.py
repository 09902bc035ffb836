import json
from pathlib import Path

from . import deck as deckmod
from . import ngspice


class MeasureError(RuntimeError):
    pass


def capacitance_ff(charge, swing):
    """Charge in coulomb over a signed swing in volt, as fF."""
    if swing == 0:
        raise MeasureError("zero swing")
    return charge / swing * 1e15


def point_record(raw, point, swing, vdd, rising_out, span, temp):
    """One point in package units. swing is the signed input swing; the edge window spans span of it."""
    deckmod.check_applied(raw, point, span, temp)
    end_level = vdd if rising_out else 0.0
    if abs(raw["v_out_end"] - end_level) > deckmod.SETTLED_FRACTION * vdd:
        raise MeasureError(f"output ended at {raw['v_out_end']:.4f} V, not settled at {end_level} V "
                           f"(slew {point.slew} ns, load {point.load} pF)")
    if raw["transition"] <= 0:
        raise MeasureError(f"non-positive output transition {raw['transition']}")
    record = {
        "slew": point.slew,
        "load": point.load,
        "dvn": point.dvn,
        "dvp": point.dvp,
        "c_edge": capacitance_ff(raw["q_edge"], span * swing),
        "c_ramp": capacitance_ff(raw["q_ramp"], swing),
        "c_full": capacitance_ff(raw["q_full"], swing),
        "delay": raw["delay"] * 1e9,
        "transition": raw["transition"] * 1e9,
        "v_out_max": raw["v_out_max"],
        "v_out_min": raw["v_out_min"],
    }
    held = [name for name in deckmod.HOLD_NAMES if name in raw]
    if raw["hold"] != (1.0 if point.hold else 0.0):
        raise MeasureError(f"ngspice ran the hold pass flag {raw['hold']}, the point asked for {point.hold}")
    if point.hold and len(held) != len(deckmod.HOLD_NAMES):
        raise MeasureError(f"the hold pass printed only {', '.join(held) or 'nothing'}")
    if not point.hold and held:
        raise MeasureError(f"a point without a hold pass printed {', '.join(held)}")
    if point.hold:
        record.update(c_edge_hold=capacitance_ff(raw["q_edge_hold"], span * swing),
                      c_ramp_hold=capacitance_ff(raw["q_ramp_hold"], swing),
                      c_full_hold=capacitance_ff(raw["q_full_hold"], swing))
    return record


def run_plan(plan, folder, allowed=()):
    text, rising_out = deckmod.session_deck(plan, folder)
    session = ngspice.run_session(folder, text, deckmod.SESSION_NAMES, allowed, optional=deckmod.HOLD_NAMES)
    if len(session.points) != len(plan.points):
        raise MeasureError(f"{plan.label}: {len(session.points)} points printed for {len(plan.points)} run")
    vdd = plan.corner.vdd
    swing = vdd if plan.edge == "rise" else -vdd
    span = plan.window[0]
    records = []
    for raw, point in zip(session.points, plan.points):
        try:
            records.append(point_record(raw, point, swing, vdd, rising_out, span, plan.corner.temp))
        except (MeasureError, deckmod.DeckError) as error:
            raise MeasureError(f"{plan.label}: {error}") from None
    result = {
        "cell": plan.cell.name,
        "pin": plan.pin,
        "edge": plan.edge,
        "state": plan.state,
        "corner": plan.corner.name,
        "output_edge": "rise" if rising_out else "fall",
        "wall_seconds": round(session.wall_seconds, 2),
        "cpu_seconds": round(session.cpu_seconds, 2),
        "points": records,
    }
    (Path(folder) / "points.json").write_text(json.dumps(result, indent=1))
    return result


def miller(record):
    return record["c_edge"] - record["c_edge_hold"]


def miller_share(record):
    return miller(record) / record["c_edge"]
