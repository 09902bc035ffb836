import pytest

from zapincap import grid
from zapincap import spec as specmod
from zapincap.fit import surrogate
from zapincap.sim import cells, deck, measure, models
from zapincap.views import kit

SPEC = specmod.load()
TT = SPEC.corner("tt")
NOR2 = specmod.Cell(name="sky130_fd_sc_hd__nor2_1", library="kit", netlist="kit", inputs=["A", "B"], output="Y",
                    function="!(A|B)", index_cell="sky130_fd_sc_hd__nor2_1", nfet="sky130_fd_pr__nfet_01v8",
                    pfet="sky130_fd_pr__pfet_01v8_hvt")
SLEWS = [0.01, 0.1224745, 1.5]
LOADS = [0.0005, 0.0046, 0.042]


@pytest.mark.spice
def test_fit_converges_on_the_fall_arc_of_a_series_pfet_stack(tmp_path):
    # A falls with B low, so the output rises through the two series pfets
    header = kit.read_header(SPEC.path(SPEC.kit["liberty"].format(corner=TT.kit_corner)))
    netlist = cells.netlist_for(SPEC, NOR2, tmp_path / "netlists")
    include = models.write_fet_part(SPEC, TT.process, folder=tmp_path / "models")

    def run(name, points):
        plan = deck.SessionPlan(NOR2, "A", "fall", {"B": 0}, TT, netlist, include, points, header["thresholds"])
        return measure.run_plan(plan, tmp_path / name)["points"]

    records = run("grid", [deck.Point(s, l, 0.0, 0.0) for s in SLEWS for l in LOADS])
    spans = (deck.slew_window(header["thresholds"], "fall")[0], deck.slew_window(header["thresholds"], "rise")[0])
    timing = surrogate.table_timing(grid.grid_table(records, SLEWS, LOADS, "delay"),
                                    grid.grid_table(records, SLEWS, LOADS, "transition"), spans)
    box = surrogate.Box.from_index(SLEWS, LOADS)
    design = surrogate.training_design(12, SPEC.seeds["train"], box, timing)
    train = run("train", [deck.Point(p["slew"], p["load"], 0.0, 0.0) for p in design])
    for point in train:
        point.update(dvn=0.0, dvp=0.0)

    fit = surrogate.PhysicsFit.fit(train, timing)
    assert fit.diagnostics["failed_starts"] < fit.diagnostics["starts"]
    errors = surrogate.leave_one_out(train, timing, {"heldout_pct": 5.0, "heldout_ff": 0.05})
    assert len(errors) == 12
