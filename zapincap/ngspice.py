import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "zc:"
POINT = "point"
WATCHDOG_SECONDS = 900
CPU_OVER_WALL = 1.10

_value_line = re.compile(r"^zc:\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# an aborted transient prints neither word, and its integrals stop at the abort
_trouble = re.compile(r"\b(error|warning|aborted|timestep too small)\b", re.IGNORECASE)

# lines ngspice prints in every batch run that hold one of the words above
_always_allowed = (
    re.compile(r"^Note: No compatibility mode selected!$"),
)


class SessionError(RuntimeError):
    pass


@dataclass
class Session:
    folder: Path
    points: list = field(default_factory=list)
    wall_seconds: float = 0.0
    cpu_seconds: float = 0.0
    reused: bool = False


def ngspice_binary():
    path = shutil.which("ngspice")
    if not path:
        raise SessionError("ngspice is not on PATH")
    return path


def write_spiceinit(folder):
    # ngspice ignores OMP_NUM_THREADS and otherwise runs two threads a process
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run_session(folder, deck_text, expected, allowed=(), watchdog=WATCHDOG_SECONDS, reuse=True, optional=()):
    """Run one ngspice process on deck_text in folder and parse its points.

    expected lists the names every point must print exactly once, optional those it may print once. allowed
    holds (pattern, reason) pairs for warning lines that the deck accepts.
    With reuse, a folder whose finished run had the same deck is parsed again
    without simulating.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "session.sp"
    log = folder / "session.log"
    done = folder / "session.done"
    if reuse and done.is_file() and log.is_file() and deck.is_file() and deck.read_text() == deck_text:
        timing = json.loads(done.read_text())
        session = Session(folder=folder, wall_seconds=timing["wall_seconds"],
                          cpu_seconds=timing["cpu_seconds"], reused=True)
        session.points = parse_log(log.read_text(errors="replace"), expected, allowed, source=str(log),
                                   optional=optional)
        return session
    done.unlink(missing_ok=True)
    write_spiceinit(folder)
    deck.write_text(deck_text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen([ngspice_binary(), "-b", deck.name], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=watchdog)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SessionError(f"{folder}: ngspice hung and was ended after {watchdog} s")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    if code != 0:
        raise SessionError(f"{folder}: ngspice exited with {code}\n{_tail(text)}")
    # a worker runs one session at a time, so the children's usage is this run's
    if cpu > CPU_OVER_WALL * wall:
        raise SessionError(f"{folder}: CPU time {cpu:.1f} s exceeds wall time {wall:.1f} s, "
                           "so ngspice ran more than one thread")
    session = Session(folder=folder, wall_seconds=wall, cpu_seconds=cpu)
    session.points = parse_log(text, expected, allowed, source=str(log), optional=optional)
    done.write_text(json.dumps({"wall_seconds": round(wall, 3), "cpu_seconds": round(cpu, 3)}))
    return session


def _tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def check_trouble(text, allowed=(), source="log"):
    compiled = [(re.compile(pattern), reason) for pattern, reason in allowed]
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith(PREFIX):
            continue
        if not _trouble.search(stripped):
            continue
        if any(pattern.search(stripped) for pattern in _always_allowed):
            continue
        if any(pattern.search(stripped) for pattern, _ in compiled):
            continue
        raise SessionError(f"{source}:{number}: ngspice reported: {stripped}")


def parse_log(text, expected, allowed=(), source="log", optional=()):
    """Points from 'zc: name = value' lines, each opened by 'zc: point = k'."""
    check_trouble(text, allowed, source)
    points = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith(PREFIX):
            continue
        match = _value_line.match(stripped)
        if not match:
            raise SessionError(f"{source}:{number}: garbled measurement line: {stripped}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SessionError(f"{source}:{number}: {name} is not a number: {raw}") from None
        if not math.isfinite(value):
            raise SessionError(f"{source}:{number}: {name} is not finite: {raw}")
        if name == POINT:
            if current is not None:
                _complete(current, expected, source)
            if value != len(points):
                raise SessionError(f"{source}:{number}: point {raw} out of order, expected {len(points)}")
            current = {}
            points.append(current)
            continue
        if current is None:
            raise SessionError(f"{source}:{number}: {name} printed before the first point")
        if name in current:
            raise SessionError(f"{source}:{number}: {name} printed twice for point {len(points) - 1}")
        if name not in expected and name not in optional:
            raise SessionError(f"{source}:{number}: unexpected measurement {name}")
        current[name] = value
    if current is None:
        raise SessionError(f"{source}: no point was printed")
    _complete(current, expected, source)
    return points


def _complete(point, expected, source):
    missing = [name for name in expected if name not in point]
    if missing:
        raise SessionError(f"{source}: point misses {', '.join(missing)}")
