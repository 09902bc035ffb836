import json
from dataclasses import replace
from pathlib import Path

from zapincap.sim import deck as deckmod
from zapincap.sim import ngspice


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


class ArcSession:
    """One live ngspice session of a cell, pin, edge, side state and corner, which loads the models once
    and runs every batch of points asked of it."""

    def __init__(self, plan, folder, allowed=(), reuse=True):
        self.plan = plan
        self.folder = Path(folder)
        self.deck_text, self.rising_out = deckmod.live_deck(replace(plan, points=[deckmod.Point(1.0, 1.0, 0.0, 0.0)]),
                                                            self.folder)
        self.live = ngspice.LiveSession(self.folder, self.deck_text, deckmod.SESSION_NAMES, allowed,
                                        optional=deckmod.HOLD_NAMES, reuse=reuse)
        self.records = []

    def run(self, points):
        plan = replace(self.plan, points=list(points))
        text, rising_out = deckmod.live_deck(plan, self.folder)
        if text != self.deck_text or rising_out != self.rising_out:
            raise MeasureError(f"{plan.label}: a batch would change the session's circuit")
        raws = self.live.run(deckmod.points_script(plan, len(self.live.scripts), self.folder))
        records = batch_records(plan, raws, rising_out)
        self.records += records
        return records

    def close(self):
        self.live.close()
        result = {
            "cell": self.plan.cell.name,
            "pin": self.plan.pin,
            "edge": self.plan.edge,
            "state": self.plan.state,
            "corner": self.plan.corner.name,
            "output_edge": "rise" if self.rising_out else "fall",
            "wall_seconds": round(self.live.wall_seconds, 2),
            "cpu_seconds": round(self.live.cpu_seconds, 2),
            "reused": self.live.reused,
            "batches": len(self.live.scripts),
            "batch_cpu_seconds": [round(value, 3) for value in self.live.batch_cpu],
            "points": self.records,
        }
        (self.folder / "points.json").write_text(json.dumps(result, indent=1))
        return result

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.live.kill()
        return False


def batch_records(plan, raws, rising_out):
    if len(raws) != len(plan.points):
        raise MeasureError(f"{plan.label}: {len(raws)} points printed for {len(plan.points)} run")
    vdd = plan.corner.vdd
    swing = vdd if plan.edge == "rise" else -vdd
    span = plan.window[0]
    records = []
    for raw, point in zip(raws, plan.points):
        try:
            records.append(point_record(raw, point, swing, vdd, rising_out, span, plan.corner.temp))
        except (MeasureError, deckmod.DeckError) as error:
            raise MeasureError(f"{plan.label}: {error}") from None
    return records


def run_plan(plan, folder, allowed=()):
    """The plan's points in a session of their own."""
    with ArcSession(plan, folder, allowed) as session:
        session.run(plan.points)
        return session.close()


def miller(record):
    return record["c_edge"] - record["c_edge_hold"]


def miller_share(record):
    return miller(record) / record["c_edge"]
