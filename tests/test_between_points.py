from pathlib import Path

import pytest

from zapincap import spec as specmod
from zapincap.fit import table
from zapincap.sim import cells, deck, devices, models, ngspice
from zapincap.views import liberty

CASES = Path(__file__).parent / "cases"
SAMPLES = Path(__file__).parent.parent / "lib"
SPEC = specmod.load()
TT = SPEC.corner("tt")
LEAD_NS = 0.1
STOP_AFTER_NS = 2.0
MAX_STEP_NS = 0.0005
PCT = 5.0
FLOOR_NS = 0.002
# the direct deck against the written table at its own index points
INDEX_PCT = 1.0

# rise_transition into the lightest load where it bends between the kit's index slews: near 0.08 ns on the
# first two, and near 0.03 ns on zc_inv_lvtp_2, whose output is pushed below ground by the input edge
# before it rises
ROWS = [
    ("zc_nor2_1", "A", {"B": 0}, 0.0791, 0.0005),
    ("zc_a21oi_1", "B1", {"A1": 0, "A2": 1}, 0.0791, 0.0005),
    ("zc_inv_lvtp_2", "A", {}, 0.0306, 0.0005),
]


def row_id(row):
    return f"{row[0]}-{row[1]}-{row[3]}ns"


def written_arc(cell, pin, state):
    which = SPEC.cell(cell).library
    name = SPEC.build["own_library" if which == "own" else "kit_library"]
    library = liberty.read_library(SAMPLES / f"{name}_tt.lib")
    when = liberty.when_of(state) if len(state) > 1 else None
    return library.arc(cell, SPEC.cell(cell).output, pin, when=when)


def bilinear(written, slew, load):
    return table.interpolate(written["index_1"], written["index_2"], written["values"], slew, load)


def direct_timing(cell_name, pin, state, slew, load, fet, folder):
    """Delay and 20-80 percent transition in ns of a falling input on pin, the output rising."""
    cell = SPEC.cell(cell_name)
    netlist = SPEC.path(cell.netlist)
    vdd = TT.vdd
    side_nodes, side_lines = deck.side_sources(state, vdd, "held")
    port_list = cells.ports(cells.read_subckt(netlist, cell.name))
    supplies = {"vgnd": "ground", "vpwr": "supply"}
    nodes = [supplies.get(node, node) for node in cells.connections(port_list, cell, pin, side_nodes).split()]
    ramp = slew / 0.6
    text = deck.render((CASES / "timing_direct.sp").read_text(), {
        "cell": cell.name, "pin": pin, "state": " ".join(f"{k}={v}" for k, v in sorted(state.items())),
        "slew": deck.number(slew), "load": deck.number(load), "models": str(fet), "netlist": str(netlist),
        "temp": deck.number(TT.temp), "vdd": deck.number(vdd), "v_start": deck.number(vdd), "v_end": "0",
        "ramp_end": deck.number((LEAD_NS + ramp) * 1e-9), "side_sources": "\n".join(side_lines),
        "connections": " ".join(nodes), "subckt": cell.name, "load_farad": deck.number(load * 1e-12),
        "stop": deck.number((LEAD_NS + ramp + STOP_AFTER_NS) * 1e-9),
        "max_step": deck.number(MAX_STEP_NS * 1e-9), "sense": "rise", "v_mid": deck.number(0.5 * vdd),
        "v_low": deck.number(0.2 * vdd), "v_high": deck.number(0.8 * vdd),
    })
    session = ngspice.run_session(folder, text, ("t_out_mid", "t_out_low", "t_out_high"),
                                  allowed=devices.KIT_WARNINGS, reuse=False)
    point = session.points[0]
    delay = point["t_out_mid"] * 1e9 - (LEAD_NS + ramp / 2)
    return delay, (point["t_out_high"] - point["t_out_low"]) * 1e9


def bracket(index, value):
    below = max(i for i, x in enumerate(index) if x <= value)
    return index[below], index[below + 1]


@pytest.fixture(scope="module")
def fet(tmp_path_factory):
    return models.write_fet_part(SPEC, TT.process, tmp_path_factory.mktemp("models"))


@pytest.mark.spice
@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_direct_deck_gives_the_written_table_at_the_index_points(row, fet, tmp_path):
    cell, pin, state, slew, load = row
    written = written_arc(cell, pin, state)["rise_transition"]
    assert load in written["index_2"]
    for index_slew in bracket(written["index_1"], slew):
        _, simulated = direct_timing(cell, pin, state, index_slew, load, fet, tmp_path / f"{index_slew}")
        expected = bilinear(written, index_slew, load)
        assert simulated == pytest.approx(expected, rel=INDEX_PCT / 100)


@pytest.mark.spice
@pytest.mark.parametrize("row", ROWS, ids=row_id)
def test_rise_transition_between_index_points_holds_its_bound(row, fet, tmp_path):
    cell, pin, state, slew, load = row
    written = bilinear(written_arc(cell, pin, state)["rise_transition"], slew, load)
    _, simulated = direct_timing(cell, pin, state, slew, load, fet, tmp_path)
    allowed = max(PCT / 100 * simulated, FLOOR_NS)
    assert abs(written - simulated) <= allowed, \
        f"written {written * 1e3:.2f} ps against {simulated * 1e3:.2f} ps, {allowed * 1e3:.2f} ps allowed"
