import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from zapincap import deck, kit, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "chain.sp"
SCRIPT = ROOT / "sta" / "chain.tcl"
NETLIST = ROOT / "sta" / "chain.v"
TOP = "zc_chain"
RUNS = ROOT / "build" / "chain"
REPORT = ROOT / "build" / "reports" / "chain.txt"
STAGES = ("zc_inv_1", "zc_inv_lvtn_1", "zc_inv_lvtp_1", "zc_inv_1")

SLEW_NS = 0.1224745
LOAD_PF = 0.0095206
STA_SECONDS = 300
SETTLED_SHARE = 0.01

# rounding of four six-decimal SDF delays and of both printed figures
SDF_TOLERANCE_NS = 1e-5

SPICE_NAMES = ("rise_ns", "fall_ns", "out_before_rise", "out_before_fall", "out_at_end")
STA_NAMES = ("max_ns", "max_edge", "min_ns", "min_edge")
EDGES = ("rise", "fall")

_chain_line = re.compile(r"^chain:\s*([a-z_]+)\s*=\s*(\S+)\s*$")
_trouble = re.compile(r"\b(error|warning)\b", re.IGNORECASE)


class ChainError(RuntimeError):
    pass


def chain_bound(bounds):
    try:
        value = bounds["path"]["chain_pct"]
    except (KeyError, TypeError):
        raise ChainError("the bounds have no [path] chain_pct") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 100:
        raise ChainError(f"[path] chain_pct must be a percentage, not {value!r}")
    return float(value)


def check_liberty(files, corner):
    """Each file must exist and state the corner's supply and temperature."""
    if not files:
        raise ChainError("no Liberty file given")
    for file in files:
        path = Path(file)
        if not path.is_file():
            raise ChainError(f"no Liberty file at {path}")
        text = path.read_text(errors="replace")
        for attribute, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            match = re.search(rf"\b{attribute}\s*:\s*([-+0-9.eE]+)\s*;", text)
            if not match:
                raise ChainError(f"{path} has no {attribute}")
            if not math.isclose(float(match.group(1)), wanted, abs_tol=1e-6):
                raise ChainError(f"{path} has {attribute} {match.group(1)}, the run is at {wanted}")


def deck_text(slew, load, corner, models, thresholds, cells=ROOT / "cells"):
    if not slew > 0 or not load > 0:
        raise ChainError(f"slew {slew} ns and load {load} pF must be positive")
    try:
        rise_ramp = slew / deck.slew_window(thresholds, "rise")[0]
        fall_ramp = slew / deck.slew_window(thresholds, "fall")[0]
    except deck.DeckError as error:
        raise ChainError(str(error)) from None
    ramp = max(rise_ramp, fall_ramp)

    # settling allowance in ns, held to account by the output levels measured before each edge
    settle = 2.0 + 2 * ramp + 100.0 * load
    rise_start = 0.1
    rise_end = rise_start + rise_ramp
    fall_start = rise_end + settle
    fall_end = fall_start + fall_ramp
    settled = fall_end + settle
    step = min(0.001, min(rise_ramp, fall_ramp) / 50)

    # a measure at the very end of the run can fall out of interval by rounding
    stop = settled + 10 * step
    values = dict(models=models, process=corner.process, cells=cells, temperature=f"{corner.temp:g}",
                  supply=f"{corner.vdd:g}", half=f"{corner.vdd / 2:g}", load=f"{load:.9g}",
                  rise_start=f"{rise_start:.9g}", rise_end=f"{rise_end:.9g}", fall_start=f"{fall_start:.9g}",
                  fall_end=f"{fall_end:.9g}", settled=f"{settled:.9g}", stop=f"{stop:.9g}", step=f"{step:.9g}")
    return DECK.read_text().format(**values)


def run_spice(slew, load, corner, models, thresholds, folder=RUNS / "spice"):
    text = deck_text(slew, load, corner, models, thresholds)

    # start from an empty folder, because the deck only includes the cell netlists and an
    # earlier log of the same deck text may predate an edit of them
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        session = ngspice.run_session(folder, text, SPICE_NAMES)
    except ngspice.SessionError as error:
        raise ChainError(f"ngspice chain run failed: {error}") from None
    if len(session.points) != 1:
        raise ChainError(f"{folder}: expected one point, got {len(session.points)}")
    return spice_delays(session.points[0], corner.vdd, source=str(folder))


def spice_delays(point, supply, source="ngspice"):
    """Input rise and fall delays of a chain run whose output settled at each rail."""

    # a stage still moving when the next edge starts would shift that edge's delay
    limit = SETTLED_SHARE * supply
    for name, level in (("out_before_rise", 0.0), ("out_before_fall", supply), ("out_at_end", 0.0)):
        if abs(point[name] - level) > limit:
            raise ChainError(f"{source}: {name} is {point[name]:g} V, more than {limit:g} V from {level:g} V")
    for edge in EDGES:
        if not point[f"{edge}_ns"] > 0:
            raise ChainError(f"{source}: {edge} delay {point[f'{edge}_ns']} ns is not positive")
    return {edge: point[f"{edge}_ns"] for edge in EDGES}


def parse_sta_log(text, source="sta log"):
    """Figures from 'chain: name = value' lines of a log with no error or warning."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _trouble.search(stripped):
            raise ChainError(f"{source}:{number}: sta reported: {stripped}")
        if not stripped.startswith("chain:"):
            continue
        match = _chain_line.match(stripped)
        if not match:
            raise ChainError(f"{source}:{number}: garbled chain line: {stripped}")
        name, raw = match.groups()
        if name not in STA_NAMES:
            raise ChainError(f"{source}:{number}: unexpected chain figure {name}")
        if name in figures:
            raise ChainError(f"{source}:{number}: {name} printed twice")
        if name.endswith("_edge"):
            if raw not in EDGES:
                raise ChainError(f"{source}:{number}: {name} must be rise or fall, not {raw}")
            figures[name] = raw
            continue
        try:
            value = float(raw)
        except ValueError:
            raise ChainError(f"{source}:{number}: {name} is not a number: {raw}") from None
        if not math.isfinite(value) or value <= 0:
            raise ChainError(f"{source}:{number}: {name} must be a positive delay, not {raw}")
        figures[name] = value
    missing = [name for name in STA_NAMES if name not in figures]
    if missing:
        raise ChainError(f"{source}: no chain line for {', '.join(missing)}")
    if figures["max_ns"] < figures["min_ns"]:
        raise ChainError(f"{source}: max path {figures['max_ns']} ns is shorter than min path {figures['min_ns']} ns")
    return figures


def _tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\\[\]$\";]", text):
        raise ChainError(f"path {text} holds a character that the sta script cannot take")
    return text


def run_sta(step, folder, liberty, netlist, top, sdf, slew=None, load=None, binary=None):
    binary = binary or shutil.which("sta")
    if not binary:
        raise ChainError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set chain_step {step}",
             "set chain_liberty [list " + " ".join(_tcl_word(Path(file).resolve()) for file in liberty) + "]",
             f"set chain_netlist {_tcl_word(Path(netlist).resolve())}",
             f"set chain_top {_tcl_word(top)}",
             f"set chain_sdf {_tcl_word(Path(sdf).resolve())}"]
    if step == "time":
        lines += [f"set chain_slew_ns {slew:.9g}", f"set chain_load_pf {load:.9g}"]
    lines.append(f"source {_tcl_word(SCRIPT)}")
    script = folder / "run.tcl"
    script.write_text("\n".join(lines) + "\n")

    log = folder / "sta.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run([binary, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                                  stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=STA_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise ChainError(f"{folder}: sta did not finish in {STA_SECONDS} s") from None
    text = log.read_text(errors="replace")
    figures = parse_sta_log(text, source=str(log))
    if code != 0:
        raise ChainError(f"{folder}: sta exited with {code}")
    return figures


def run_sta_pair(folder, liberty, netlist, top, slew, load):
    """Time the chain, write its SDF, and time it again from the SDF alone in a fresh sta."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "chain.sdf"
    sdf.unlink(missing_ok=True)
    timed = run_sta("time", folder / "sta_time", liberty, netlist, top, sdf, slew, load)
    if not sdf.is_file():
        raise ChainError(f"sta wrote no SDF at {sdf}")
    annotated = run_sta("sdf", folder / "sta_sdf", liberty, netlist, top, sdf)
    check_round_trip(timed, annotated)
    return timed, annotated


def check_round_trip(timed, annotated):
    for side in ("max", "min"):
        if annotated[f"{side}_edge"] != timed[f"{side}_edge"] or \
                abs(annotated[f"{side}_ns"] - timed[f"{side}_ns"]) > SDF_TOLERANCE_NS:
            raise ChainError(f"the SDF gives a {side} path of {annotated[f'{side}_ns']} ns ({annotated[f'{side}_edge']}), "
                             f"timing gave {timed[f'{side}_ns']} ns ({timed[f'{side}_edge']})")


def compare(timed, spice, bound_pct):
    """Rows for the max and min path, max against the slower ngspice edge and min against the faster."""
    slower = max(EDGES, key=lambda edge: spice[edge])
    faster = min(EDGES, key=lambda edge: spice[edge])

    # sta may pick the other edge only where the two ngspice edges lie within the bound of each other,
    # because an edge taken from the wrong table can otherwise pass on magnitude alone
    spread = 100.0 * (spice[slower] - spice[faster]) / spice[slower]
    rows = []
    for side, edge in (("max", slower), ("min", faster)):
        reference = spice[edge]
        error = 100.0 * (timed[f"{side}_ns"] - reference) / reference
        edge_agrees = timed[f"{side}_edge"] == edge or spread <= bound_pct
        rows.append(dict(side=side, sta_ns=timed[f"{side}_ns"], sta_edge=timed[f"{side}_edge"], spice_ns=reference,
                         spice_edge=edge, error_pct=error, bound_pct=bound_pct, edge_agrees=edge_agrees,
                         passed=abs(error) <= bound_pct and edge_agrees))
    return rows


def check(rows):
    misses = [row for row in rows if not row["passed"]]
    if misses:
        raise ChainError("; ".join(describe_miss(row) for row in misses))


def describe_miss(row):
    if abs(row["error_pct"]) > row["bound_pct"]:
        return (f"{row['side']} path {row['sta_ns']:.6f} ns against ngspice {row['spice_ns']:.6f} ns "
                f"is {row['error_pct']:+.2f} percent, beyond {row['bound_pct']:g}")
    return (f"{row['side']} path starts on the input {row['sta_edge']} in sta and on the input "
            f"{row['spice_edge']} in ngspice, whose edges differ by more than {row['bound_pct']:g} percent")


def report_text(rows, spice, annotated, slew, load, corner, liberty):
    lines = [f"chain {' > '.join(STAGES)}, corner {corner.name} ({corner.kit_corner})",
             f"input slew {slew:g} ns, output load {load:g} pF",
             "liberty " + ", ".join(_relative(file) for file in liberty),
             f"ngspice delay rise {spice['rise']:.6f} ns, fall {spice['fall']:.6f} ns (input edge)",
             "",
             f"{'path':<6}{'sta ns':>11}  {'edge':<6}{'ngspice ns':>11}  {'edge':<6}{'error %':>9}{'bound %':>9}  result"]
    for row in rows:
        lines.append(f"{row['side']:<6}{row['sta_ns']:>11.6f}  {row['sta_edge']:<6}{row['spice_ns']:>11.6f}  "
                     f"{row['spice_edge']:<6}{row['error_pct']:>+9.2f}{row['bound_pct']:>9.1f}  "
                     f"{'pass' if row['passed'] else 'miss'}")
    lines += ["",
              f"SDF read back in a fresh sta with no slew or load set: max {annotated['max_ns']:.6f} ns "
              f"({annotated['max_edge']}), min {annotated['min_ns']:.6f} ns ({annotated['min_edge']}), "
              "no error or warning in either log"]
    return "\n".join(lines) + "\n"


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run(liberty=None, slew=SLEW_NS, load=LOAD_PF, corner="tt", folder=RUNS, report=REPORT, library=None):
    report = Path(report)
    report.unlink(missing_ok=True)
    try:
        project = spec.load(library)
        point = project.corner(corner)
        models = project.path(project.kit["models"])
    except spec.SpecError as error:
        raise ChainError(str(error)) from None
    if not models.is_file():
        raise ChainError(f"no model library at {models}")
    bound = chain_bound(project.bounds)
    name = project.build["own_library"]
    liberty = [Path(file) for file in (liberty or [ROOT / "build" / "lib" / point.name / f"{name}_{point.name}.lib"])]
    check_liberty(liberty, point)
    if not shutil.which("sta"):
        raise ChainError("sta (OpenSTA) is not on PATH")
    try:
        ngspice.ngspice_binary()
    except ngspice.SessionError as error:
        raise ChainError(str(error)) from None

    folder = Path(folder)
    timed, annotated = run_sta_pair(folder, liberty, NETLIST, TOP, slew, load)
    try:
        thresholds = kit.read_header(project.path(project.kit["liberty"].format(corner=point.kit_corner)))["thresholds"]
    except kit.KitError as error:
        raise ChainError(str(error)) from None
    spice = run_spice(slew, load, point, models, thresholds, folder / "spice")
    rows = compare(timed, spice, bound)

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(rows, spice, annotated, slew, load, point, liberty))
    check(rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zapincap.chain",
                                     description="Time the own-cell chain in OpenSTA against ngspice.")
    parser.add_argument("--liberty", action="append",
                        help="Liberty file, repeatable (default: the own library of the corner under build/lib)")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help="input 20-80 percent slew in ns")
    parser.add_argument("--load", type=float, default=LOAD_PF, help="output load in pF")
    parser.add_argument("--corner", default="tt", help="corner of library.toml")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        rows = run(args.liberty, args.slew, args.load, args.corner, report=args.report)
    except ChainError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"chain {row['side']} path {row['sta_ns']:.6f} ns against {row['spice_ns']:.6f} ns, "
              f"{row['error_pct']:+.2f} percent")
    return 0


if __name__ == "__main__":
    sys.exit(main())
