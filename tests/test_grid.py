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


def records(base=0.1, bends=None):
    """Index points and every point between them, with the delay bent where given."""
    bends = bends or {}
    points = [(s, l) for s in SLEWS for l in LOADS] + grid.between_points(SLEWS, LOADS)
    made = []
    for slew, load in points:
        value = plane(slew, load, base)
        delay = bends[(slew, load)](value) if (slew, load) in bends else value
        made.append({"slew": slew, "load": load, "delay": delay, "transition": 2 * value})
    return made


def misses(made):
    return grid.between_misses(made, SLEWS, LOADS, ("delay", "transition"), PCT, FLOOR)


CENTRE = (0.055, 0.0055)
LIGHTEST_ROW_EDGE = (0.055, 0.001)
LAST_ROW_EDGE = (0.5, 0.0055)


def test_midpoints():
    assert grid.midpoints([0.01, 0.1, 0.5]) == pytest.approx([0.055, 0.3])
    assert grid.midpoints([1.0]) == []


def test_between_points_are_centres_and_edge_middles_to_the_outer_rows():
    assert grid.between_points(SLEWS, LOADS) == [
        (0.055, 0.0055), (0.3, 0.0055),
        (0.01, 0.0055), (0.1, 0.0055), (0.5, 0.0055),
        (0.055, 0.001), (0.055, 0.01), (0.3, 0.001), (0.3, 0.01)]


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


@pytest.mark.parametrize("point", [CENTRE, LIGHTEST_ROW_EDGE, LAST_ROW_EDGE])
def test_just_inside_five_percent_passes(point):
    # simulated s and interpolated e with e - s at 4.99 percent of s
    assert misses(records(bends={point: lambda e: e / 1.0499})) == []


@pytest.mark.parametrize("point, add_slew, add_load", [(CENTRE, True, True), (LIGHTEST_ROW_EDGE, True, False),
                                                       (LAST_ROW_EDGE, False, True)])
def test_just_past_five_percent_fails_and_names_the_axes_to_split(point, add_slew, add_load):
    found = misses(records(bends={point: lambda e: e / 1.0501}))
    assert [((m["slew"], m["load"]), m["key"], m["add_slew"], m["add_load"]) for m in found] == \
        [(point, "delay", add_slew, add_load)]
    assert found[0]["usage"] == pytest.approx(0.0501 / 0.05)


def test_floor_just_inside_and_outside():
    # at 10 ps, 5 percent is 0.5 ps, so the 2 ps floor sets the limit
    small = records(base=0.0)
    edge = next(r for r in small if (r["slew"], r["load"]) == LIGHTEST_ROW_EDGE)
    shift = edge["delay"] - 0.010
    inside = records(base=-shift, bends={LIGHTEST_ROW_EDGE: lambda e: e + 0.00199})
    outside = records(base=-shift, bends={LIGHTEST_ROW_EDGE: lambda e: e + 0.00201})
    assert misses(inside) == []
    found = misses(outside)
    assert [((m["slew"], m["load"]), m["key"]) for m in found] == [(LIGHTEST_ROW_EDGE, "delay")]
    assert found[0]["simulated"] == pytest.approx(0.01201, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(1.08, 1.20, LAST_ROW_EDGE), (1.20, 1.08, CENTRE)])
def test_two_misses_ranked_by_usage(first, second, worst):
    found = misses(records(bends={CENTRE: lambda e: e * first, LAST_ROW_EDGE: lambda e: e * second}))
    assert [(m["slew"], m["load"]) for m in found] == [worst, LAST_ROW_EDGE if worst == CENTRE else CENTRE]
    assert found[0]["usage"] > found[1]["usage"] > 1.0


@pytest.mark.parametrize("point", [CENTRE, LIGHTEST_ROW_EDGE, LAST_ROW_EDGE])
def test_missing_point_between_index_points_fails(point):
    made = [r for r in records() if (r["slew"], r["load"]) != point]
    with pytest.raises(GridError, match=f"point at slew {point[0]} ns, load {point[1]} pF between index points "
                                        "was not simulated"):
        misses(made)


@pytest.mark.parametrize("point", [(0.01, 0.001), CENTRE, LIGHTEST_ROW_EDGE])
@pytest.mark.parametrize("value", [None, float("nan"), "0.05"])
def test_garbled_value_fails(point, value):
    made = records()
    for record in made:
        if (record["slew"], record["load"]) == point:
            record["transition"] = value
    with pytest.raises(GridError, match=f"transition at slew {point[0]} ns, load {point[1]} pF is .*, not a number"):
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


def sweep(bend=None, bounds=BOUNDS):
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

    return grid.timing_grid(run, point, SLEWS, LOADS, bounds), batches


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
    result, batches = sweep(lambda s, l, d: d * 1.5 if (s, l) == CENTRE else d)
    assert result["added"] == {"rows": [0.055], "columns": [0.0055]}
    grown = batches[2]
    assert all(not p["hold"] and p["settle"] is not None for p in grown)
    on_row = next(p for p in grown if (p["slew"], p["load"]) == (0.055, 0.00325))
    delay = log_bilinear(SLEWS[:2], LOADS, lambda s, l: plane(s, l, 0.0), 0.055, 0.00325)
    transition = log_bilinear(SLEWS[:2], LOADS, lambda s, l: 2 * plane(s, l, 0.0), 0.055, 0.00325)
    assert on_row["settle"] == pytest.approx(deck.settle_from_timing(0.00325, delay, transition))


def tent(low, high, peak_at, height):
    """A bend that is zero at both ends of an interval and height at peak_at."""
    def value(x):
        if x <= low or x >= high:
            return 0.0
        return height * ((x - low) / (peak_at - low) if x <= peak_at else (high - x) / (high - peak_at))
    return value


def lightest_row_bend(usage):
    """A bend on the lightest load row whose error peaks 3/8 of the way through the first slew interval, so
    that the middle of the interval sees 4/5 of it, at usage times the 4 percent allowed there."""
    low, high = SLEWS[0], SLEWS[1]
    peak_at = low + 3 / 8 * (high - low)
    share = BOUNDS["delay_pct"] / 100
    middle = plane((low + high) / 2, LOADS[0], 0.0)
    error = usage * share * middle / (1 - usage * share)
    assert error / usage > BOUNDS["delay_ps"] / 1000
    bump = tent(low, high, peak_at, error / 0.8)
    return lambda s, l, d: d + bump(s) if l == LOADS[0] else d


def test_a_bend_on_the_lightest_load_row_adds_its_slew_alone():
    # the middle of zc_nor2_1 A rise_transition's interval saw its bend at 1.05 times the bound
    result, batches = sweep(lightest_row_bend(1.05))
    assert result["added"] == {"rows": [0.055], "columns": []}
    assert result["misses"] == []
    assert (0.0325, LOADS[0]) in [(p["slew"], p["load"]) for p in batches[2]]


def test_a_bend_within_the_target_at_the_middle_adds_nothing():
    result, _ = sweep(lightest_row_bend(0.95))
    assert result["added"] == {"rows": [], "columns": []}


def first_row_bend(s, l, d):
    # a bend in load on the fastest slew row that fades linearly to the next slew, which a column alone splits
    fade = max(0.0, (SLEWS[1] - s) / (SLEWS[1] - SLEWS[0]))
    return d + 0.02 * tent(LOADS[0], LOADS[1], 0.0055, 1.0)(l) * fade


def test_a_bend_on_the_fastest_slew_row_adds_its_load_alone():
    result, _ = sweep(first_row_bend)
    assert result["added"] == {"rows": [], "columns": [0.0055]}
    assert result["misses"] == []


def test_a_miss_with_no_rows_left_gives_way_to_one_that_a_column_splits():
    bounds = dict(BOUNDS, max_added_rows=0)
    bends = [lightest_row_bend(3.0), first_row_bend]

    def both(s, l, d):
        for bend in bends:
            d = bend(s, l, d)
        return d

    result, _ = sweep(both, bounds)
    assert result["added"] == {"rows": [], "columns": [0.0055]}
    assert [((m["slew"], m["load"]), m["add_slew"], m["add_load"]) for m in result["misses"]] == \
        [((0.055, LOADS[0]), True, False)]
