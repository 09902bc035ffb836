import math

from zapincap.fit import table
from zapincap.sim import deck


class GridError(RuntimeError):
    pass


def key(slew, load):
    return round(slew, 12), round(load, 15)


def midpoints(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def measured(record, name):
    value = record.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GridError(f"{name} at slew {record['slew']} ns, load {record['load']} pF is {value!r}, not a number")
    return value


def grid_table(records, slews, loads, name):
    lookup = {key(r["slew"], r["load"]): measured(r, name) for r in records}
    rows = []
    for slew in slews:
        row = []
        for load in loads:
            value = lookup.get(key(slew, load))
            if value is None:
                raise GridError(f"grid has no {name} at slew {slew} ns, load {load} pF")
            row.append(value)
        rows.append(row)
    return {"index_1": list(slews), "index_2": list(loads), "values": rows}


def between_points(slews, loads):
    """The points between index points that the grid judges: every cell centre and the middle of every cell
    edge, the first and last row and column among them."""
    slew_middles, load_middles = midpoints(slews), midpoints(loads)
    return ([(s, l) for s in slew_middles for l in load_middles] + [(s, l) for s in slews for l in load_middles]
            + [(s, l) for s in slew_middles for l in loads])


def between_misses(records, slews, loads, names, pct, floor):
    """Points between index points whose bilinear interpolation misses the simulated value of any name.

    A miss names the slew row and the load column that would split its interval: both at a cell centre, the
    load alone on an edge along a slew row and the slew alone on an edge along a load column.
    """
    lookup = {key(r["slew"], r["load"]): r for r in records}
    tables = {}
    for name in names:
        made = grid_table(records, slews, loads, name)
        tables[name] = table.Table(made["index_1"], made["index_2"], made["values"])
    on_row = {key(s, 0.0)[0] for s in slews}
    on_column = {key(0.0, l)[1] for l in loads}
    misses = []
    for slew, load in between_points(slews, loads):
        record = lookup.get(key(slew, load))
        if record is None:
            raise GridError(f"point at slew {slew} ns, load {load} pF between index points was not simulated")
        slew_key, load_key = key(slew, load)
        for name in names:
            value = measured(record, name)
            estimate = tables[name](slew, load)
            error = abs(estimate - value)
            allowed = max(pct / 100 * abs(value), floor)
            if error > allowed:
                misses.append({"key": name, "slew": slew, "load": load,
                               "add_slew": slew_key not in on_row, "add_load": load_key not in on_column,
                               "simulated": value, "interpolated": estimate, "usage": error / allowed})
    return sorted(misses, key=lambda miss: -miss["usage"])


def range_ends(values):
    """Positions of the least and greatest value, the first one on a tie."""
    if not values:
        raise GridError("no values to take a range from")
    low = min(range(len(values)), key=lambda i: (values[i], i))
    high = max(range(len(values)), key=lambda i: (values[i], -i))
    return low, high


def timing_grid(run, point, slews, loads, bounds):
    """The timing grid with every point between index points that between_misses judges, and a slew row or
    load column added where one of them misses.

    run(points) simulates a batch and returns its records; point(slew, load, hold=..., settle=...)
    makes a session point at nominal thresholds. The hold pass runs at the index points only, which
    the Miller report reads. Only the index points report C_full, so every later point settles in
    a time set by the delay and transition that the grid simulated so far gives it.
    """
    slews, loads = list(slews), list(loads)
    records = list(run([point(s, l) for s in slews for l in loads]))
    added = {"rows": [], "columns": []}

    def timed(wanted):
        tables = [table.Table(slews, loads, grid_table(records, slews, loads, name)["values"], log_axes=True)
                  for name in ("delay", "transition")]
        return [point(s, l, hold=False, settle=deck.settle_from_timing(l, float(tables[0](s, l)),
                                                                       float(tables[1](s, l))))
                for s, l in wanted]

    records += run(timed(between_points(slews, loads)))

    def misses():
        return between_misses(records, slews, loads, ("delay", "transition"), bounds["delay_pct"],
                              bounds["delay_ps"] / 1000)

    while True:
        rows_left = len(added["rows"]) < bounds["max_added_rows"]
        columns_left = len(added["columns"]) < bounds["max_added_columns"]
        splittable = [miss for miss in misses()
                      if (miss["add_slew"] and rows_left) or (miss["add_load"] and columns_left)]
        if not splittable:
            break
        worst = splittable[0]
        add_row = worst["add_slew"] and rows_left
        add_column = worst["add_load"] and columns_left
        grown_slews = sorted(slews + [worst["slew"]]) if add_row else slews
        grown_loads = sorted(loads + [worst["load"]]) if add_column else loads
        if add_row:
            added["rows"].append(worst["slew"])
        if add_column:
            added["columns"].append(worst["load"])
        have = {key(r["slew"], r["load"]) for r in records}
        needed = [(s, l) for s in grown_slews for l in grown_loads] + between_points(grown_slews, grown_loads)
        needed = [(s, l) for s, l in needed if key(s, l) not in have]
        # the new points lie inside the grid before it grew, whose tables time them
        batch = timed(needed) if needed else []
        slews, loads = grown_slews, grown_loads
        if batch:
            records += run(batch)
    return {"slews": slews, "loads": loads, "records": records, "added": added, "misses": misses()}
