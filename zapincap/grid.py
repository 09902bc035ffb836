from zapincap.fit import table


class GridError(RuntimeError):
    pass


def key(slew, load):
    return round(slew, 12), round(load, 15)


def midpoints(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def grid_table(records, slews, loads, name):
    lookup = {key(r["slew"], r["load"]): r[name] for r in records}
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


def centre_misses(records, slews, loads, names, pct, floor):
    """Cell centres whose linear interpolation misses the simulated value of any name."""
    lookup = {key(r["slew"], r["load"]): r for r in records}
    tables = {}
    for name in names:
        made = grid_table(records, slews, loads, name)
        tables[name] = table.Table(made["index_1"], made["index_2"], made["values"])
    misses = []
    for row, (slew_low, slew_high) in enumerate(zip(slews, slews[1:])):
        for column, (load_low, load_high) in enumerate(zip(loads, loads[1:])):
            slew = (slew_low + slew_high) / 2
            load = (load_low + load_high) / 2
            record = lookup.get(key(slew, load))
            if record is None:
                raise GridError(f"centre at slew {slew} ns, load {load} pF was not simulated")
            for name in names:
                estimate = tables[name](slew, load)
                error = abs(estimate - record[name])
                allowed = max(pct / 100 * abs(record[name]), floor)
                if error > allowed:
                    misses.append({"row": row, "column": column, "key": name, "slew": slew, "load": load,
                                   "simulated": record[name], "interpolated": estimate,
                                   "usage": error / allowed})
    return sorted(misses, key=lambda miss: -miss["usage"])


def range_ends(values):
    """Positions of the least and greatest value, the first one on a tie."""
    if not values:
        raise GridError("no values to take a range from")
    low = min(range(len(values)), key=lambda i: (values[i], i))
    high = max(range(len(values)), key=lambda i: (values[i], -i))
    return low, high


def timing_grid(run, point, slews, loads, bounds):
    """The timing grid with every cell centre, and a slew row and load column added where a centre misses.

    run(points) simulates a batch and returns its records; point(slew, load, hold=...) makes a
    session point at nominal thresholds. The hold pass runs at the index points only, which the
    Miller report reads.
    """
    slews, loads = list(slews), list(loads)
    plan = [point(s, l) for s in slews for l in loads]
    plan += [point(s, l, hold=False) for s in midpoints(slews) for l in midpoints(loads)]
    records = list(run(plan))
    added = {"rows": [], "columns": []}

    def misses():
        return centre_misses(records, slews, loads, ("delay", "transition"), bounds["delay_pct"],
                             bounds["delay_ps"] / 1000)

    while True:
        found = misses()
        if not found:
            break
        worst = found[0]
        add_row = len(added["rows"]) < bounds["max_added_rows"]
        add_column = len(added["columns"]) < bounds["max_added_columns"]
        if not (add_row or add_column):
            break
        if add_row:
            slews = sorted(slews + [worst["slew"]])
            added["rows"].append(worst["slew"])
        if add_column:
            loads = sorted(loads + [worst["load"]])
            added["columns"].append(worst["load"])
        have = {key(r["slew"], r["load"]) for r in records}
        needed = [(s, l) for s in slews for l in loads]
        needed += [(s, l) for s in midpoints(slews) for l in midpoints(loads)]
        needed = [(s, l) for s, l in needed if key(s, l) not in have]
        if needed:
            records += run([point(s, l, hold=False) for s, l in needed])
    return {"slews": slews, "loads": loads, "records": records, "added": added, "misses": misses()}
