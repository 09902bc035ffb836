import pytest

from zapincap import grid
from zapincap.sim import deck
from zapincap.grid import GridError

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01]
PCT = 5.0
FLOOR = 0.002


def plane(slew, load, base):
    # bilinear, so interpolation is exact at every centre
    return base + 0.8 * slew + 12.0 * load + 30.0 * slew * load


def records(base=0.1, centres=None):
    """Grid points and centres, with the centres' delay set where given."""
    centres = centres or {}
    points = [(s, l) for s in SLEWS for l in LOADS]
    points += [(s, l) for s in grid.midpoints(SLEWS) for l in grid.midpoints(LOADS)]
    made = []
    for slew, load in points:
        value = plane(slew, load, base)
        made.append({"slew": slew, "load": load, "delay": value, "transition": 2 * value})
    for record in made:
        row = grid.midpoints(SLEWS).index(record["slew"]) if record["slew"] in grid.midpoints(SLEWS) else None
        if row is not None and row in centres:
            record["delay"] = centres[row](record["delay"])
    return made


def misses(made):
    return grid.centre_misses(made, SLEWS, LOADS, ("delay", "transition"), PCT, FLOOR)


def test_midpoints():
    assert grid.midpoints([0.01, 0.1, 0.5]) == pytest.approx([0.055, 0.3])
    assert grid.midpoints([1.0]) == []


def test_grid_table_in_index_order():
    made = records()
    table = grid.grid_table(made, SLEWS, LOADS, "delay")
    assert table["index_1"] == SLEWS and table["index_2"] == LOADS
    assert table["values"] == [[pytest.approx(plane(s, l, 0.1)) for l in LOADS] for s in SLEWS]


def test_grid_table_missing_point_fails():
    made = [r for r in records() if not (r["slew"] == 0.5 and r["load"] == 0.01)]
    with pytest.raises(GridError, match="grid has no delay at slew 0.5 ns, load 0.01 pF"):
        grid.grid_table(made, SLEWS, LOADS, "delay")


def test_exact_plane_has_no_miss():
    assert misses(records()) == []


def test_centre_just_inside_five_percent_passes():
    # simulated s and interpolated e with e - s at 4.99 percent of s
    assert misses(records(centres={0: lambda e: e / 1.0499})) == []


def test_centre_just_past_five_percent_fails():
    found = misses(records(centres={0: lambda e: e / 1.0501}))
    assert [(m["row"], m["column"], m["key"]) for m in found] == [(0, 0, "delay")]
    assert found[0]["usage"] == pytest.approx(0.0501 / 0.05)


def test_floor_just_inside_and_outside():
    # at 10 ps, 5 percent is 0.5 ps, so the 2 ps floor sets the limit
    small = records(base=0.0)
    centre = next(r for r in small if r["slew"] == 0.055)
    shift = centre["delay"] - 0.010
    inside = records(base=-shift, centres={0: lambda e: e + 0.00199})
    outside = records(base=-shift, centres={0: lambda e: e + 0.00201})
    assert misses(inside) == []
    found = misses(outside)
    assert [(m["row"], m["key"]) for m in found] == [(0, "delay")]
    assert found[0]["simulated"] == pytest.approx(0.01201, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(1.08, 1.20, 1), (1.20, 1.08, 0)])
def test_two_misses_ranked_by_usage(first, second, worst):
    found = misses(records(centres={0: lambda e: e * first, 1: lambda e: e * second}))
    assert [m["row"] for m in found] == [worst, 1 - worst]
    assert found[0]["usage"] > found[1]["usage"] > 1.0


def test_missing_centre_fails():
    made = [r for r in records() if r["slew"] != 0.3]
    with pytest.raises(GridError, match="centre at slew 0.3 ns, load 0.0055 pF was not simulated"):
        misses(made)


def test_range_ends_pick_least_and_greatest_in_both_orders():
    values = [2.10, 1.83, 2.14, 1.95]
    assert grid.range_ends(values) == (1, 2)
    reverse = values[::-1]
    assert grid.range_ends(reverse) == (2, 1)


def test_range_ends_take_the_first_of_equal_values():
    assert grid.range_ends([1.9, 1.8, 1.8, 2.0, 2.0]) == (1, 3)


def test_range_ends_of_nothing_fail():
    with pytest.raises(GridError):
        grid.range_ends([])


# settling of the points after the index

BOUNDS = {"delay_pct": 4.0, "delay_ps": 2.0, "max_added_rows": 1, "max_added_columns": 1}


def sweep(bend=None):
    """A timing grid over SLEWS and LOADS whose simulator keeps every batch it ran, the plane's timing at
    every point, and a bend in the delay where given."""
    batches = []

    def point(slew, load, hold=True, settle=None):
        return {"slew": slew, "load": load, "hold": hold, "settle": settle}

    def run(points):
        batches.append(points)
        made = []
        for p in points:
            delay = plane(p["slew"], p["load"], 0.0)
            if bend:
                delay = bend(p["slew"], p["load"], delay)
            made.append(dict(p, delay=delay, transition=2 * plane(p["slew"], p["load"], 0.0)))
        return made

    return grid.timing_grid(run, point, SLEWS, LOADS, BOUNDS), batches


def log_bilinear(slews, loads, value, slew, load):
    import math
    tx = (math.log(slew) - math.log(slews[0])) / (math.log(slews[1]) - math.log(slews[0]))
    ty = (math.log(load) - math.log(loads[0])) / (math.log(loads[1]) - math.log(loads[0]))
    return (value(slews[0], loads[0]) * (1 - tx) * (1 - ty) + value(slews[0], loads[1]) * (1 - tx) * ty
            + value(slews[1], loads[0]) * tx * (1 - ty) + value(slews[1], loads[1]) * tx * ty)


def test_index_points_settle_in_full_with_their_hold_pass():
    _, batches = sweep()
    assert [(p["slew"], p["load"]) for p in batches[0]] == [(s, l) for s in SLEWS for l in LOADS]
    assert all(p["hold"] and p["settle"] is None for p in batches[0])


def test_centres_settle_on_the_timing_of_the_index_around_them():
    _, batches = sweep()
    centres = batches[1]
    assert all(not p["hold"] for p in centres)
    centre = next(p for p in centres if p["slew"] == 0.055)
    delay = log_bilinear(SLEWS[:2], LOADS, lambda s, l: plane(s, l, 0.0), 0.055, 0.0055)
    transition = log_bilinear(SLEWS[:2], LOADS, lambda s, l: 2 * plane(s, l, 0.0), 0.055, 0.0055)
    assert centre["settle"] == pytest.approx(deck.settle_from_timing(0.0055, delay, transition))
    assert centre["settle"] < deck.settle_ns(0.0055)


def test_an_added_row_settles_on_the_grid_before_it_grew():
    # a centre of the first slew interval bends away from the plane, so that row and its load column grow
    result, batches = sweep(lambda s, l, d: d * 1.5 if (s, l) == (0.055, 0.0055) else d)
    assert result["added"] == {"rows": [0.055], "columns": [0.0055]}
    grown = batches[2]
    assert all(not p["hold"] and p["settle"] is not None for p in grown)
    on_row = next(p for p in grown if (p["slew"], p["load"]) == (0.055, 0.001))
    delay = log_bilinear(SLEWS[:2], LOADS, lambda s, l: plane(s, l, 0.0), 0.055, 0.001)
    transition = log_bilinear(SLEWS[:2], LOADS, lambda s, l: 2 * plane(s, l, 0.0), 0.055, 0.001)
    assert on_row["settle"] == pytest.approx(deck.settle_from_timing(0.001, delay, transition))
