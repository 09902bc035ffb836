import json
import math
import os
import re
import resource
import select
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from zapincap import jobs

PREFIX = "zc:"
POINT = "point"
END = "end"
BATCH = "batch"
WATCHDOG_SECONDS = 900
CPU_OVER_WALL = 1.10

_value_line = re.compile(r"^zc:\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_end_line = re.compile(r"^zc:\s*end\s*=\s*(\S*)\s*$")
_batch_line = re.compile(r"^zc:\s*batch\s*=\s*(\S*)\s*$")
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
        try:
            body = finished_body(log.read_text(errors="replace"), str(log))
            points = parse_log(body.text, expected, allowed, source=str(log), optional=optional)
            checked_count(body, points, str(log))
            timing = json.loads(done.read_text())
            return Session(folder=folder, points=points, wall_seconds=timing["wall_seconds"],
                           cpu_seconds=timing["cpu_seconds"], reused=True)
        except (SessionError, ValueError, KeyError, TypeError):
            # a log cut short or damaged by another run is simulated again
            pass
    done.unlink(missing_ok=True)
    write_spiceinit(folder)
    deck.write_text(deck_text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        process = jobs.start([ngspice_binary(), "-b", deck.name], cwd=folder, stdout=out,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            code = process.wait(timeout=watchdog)
        except subprocess.TimeoutExpired:
            _end(process)
            raise SessionError(f"{folder}: ngspice hung and was ended after {watchdog} s")
        except BaseException:
            _end(process)
            raise
        jobs.reaped(process)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    if code != 0:
        raise SessionError(f"{folder}: ngspice exited with {code}\n{_tail(text)}")
    # a worker runs one session at a time, so the children's usage is this run's
    check_threads(cpu, wall, folder)
    session = Session(folder=folder, wall_seconds=wall, cpu_seconds=cpu)
    session.points = parse_log(text, expected, allowed, source=str(log), optional=optional)
    with open(log, "a") as out:
        out.write(end_line(len(session.points)))
    done.write_text(json.dumps({"wall_seconds": round(wall, 3), "cpu_seconds": round(cpu, 3)}))
    return session


def check_threads(cpu, wall, folder):
    if cpu > CPU_OVER_WALL * wall:
        raise SessionError(f"{folder}: CPU time {cpu:.1f} s exceeds wall time {wall:.1f} s, "
                           "so ngspice ran more than one thread")


def end_line(count):
    return f"{PREFIX} {END} = {count}\n"


@dataclass
class Finished:
    text: str
    count: int


def finished_body(text, source="log"):
    """The log up to its end line, which a run writes last with the number of points it printed.

    A log cut inside its last number still parses, with a wrong value, so a log without a whole
    end line is no finished run.
    """
    lines = text.rstrip("\n").split("\n")
    match = _end_line.match(lines[-1].strip())
    if not match:
        raise SessionError(f"{source}: the log does not end with its point count, so the run did not finish")
    raw = match.group(1)
    if not raw.isdigit():
        raise SessionError(f"{source}: the end line carries no whole point count: {raw!r}")
    return Finished("\n".join(lines[:-1]) + "\n", int(raw))


def checked_count(body, points, source="log"):
    if body.count != len(points):
        raise SessionError(f"{source}: the end line counts {body.count} points, the log holds {len(points)}")


class LiveSession:
    """One ngspice process in pipe mode that loads a deck once and runs point scripts on request.

    Every script is a file of the folder and session.cmd holds the commands sent, so
    `ngspice -p session.sp < session.cmd` runs the session again. A finished session of the same
    deck is replayed from its log while the scripts asked for are the stored ones. At the first
    script that differs the process is started and the stored scripts before it run again, so
    that the new log is the record of one process.
    """

    def __init__(self, folder, deck_text, expected, allowed=(), optional=(), watchdog=WATCHDOG_SECONDS,
                 reuse=True):
        self.folder = Path(folder)
        self.deck_text = deck_text
        self.expected = tuple(expected)
        self.optional = tuple(optional)
        self.allowed = tuple(allowed)
        self.watchdog = watchdog
        self.deck = self.folder / "session.sp"
        self.log = self.folder / "session.log"
        self.done = self.folder / "session.done"
        self.commands = self.folder / "session.cmd"
        self.scripts = []
        self.batches = []
        self.process = None
        self.output = None
        self.pending = b""
        self.busy = 0.0
        self.started = None
        self.cpu_seconds = 0.0
        self.wall_seconds = 0.0
        self.batch_cpu = []
        self.sampled = 0.0
        self.reused = False
        self.closed = False
        self.stored = self._stored() if reuse else None

    def script_path(self, batch):
        return self.folder / f"points_{batch}.sp"

    @property
    def points(self):
        return [point for batch in self.batches for point in batch]

    def _stored(self):
        if not (self.done.is_file() and self.log.is_file() and self.deck.is_file()):
            return None
        if self.deck.read_text() != self.deck_text:
            return None
        try:
            body = finished_body(self.log.read_text(errors="replace"), str(self.log))
            batches = split_batches(body.text, self.expected, self.allowed, self.optional, str(self.log))
            checked_count(body, [point for batch in batches for point in batch], str(self.log))
            scripts = [self.script_path(k).read_text() for k in range(len(batches))]
            timing = json.loads(self.done.read_text())
            batch_cpu = [float(value) for value in timing["batch_cpu_seconds"]]
            if len(batch_cpu) != len(batches):
                raise SessionError(f"{self.done}: {len(batch_cpu)} batch times for {len(batches)} batches")
            return {"scripts": scripts, "batches": batches, "wall_seconds": float(timing["wall_seconds"]),
                    "cpu_seconds": float(timing["cpu_seconds"]), "batch_cpu": batch_cpu}
        except (SessionError, OSError, ValueError, KeyError, TypeError):
            # a log cut short or damaged by another run is simulated again
            return None

    def run(self, script_text):
        """Points of one script, each a dict of the names it printed."""
        if self.closed:
            raise SessionError(f"{self.folder}: the session is closed")
        batch = len(self.scripts)
        self.scripts.append(script_text)
        stored = self.stored
        if (self.process is None and stored is not None and batch < len(stored["scripts"])
                and stored["scripts"][batch] == script_text):
            points = stored["batches"][batch]
            self.batch_cpu.append(stored["batch_cpu"][batch])
        else:
            if self.process is None:
                self._start(batch)
            points = self._source(batch)
        self.batches.append(points)
        return points

    def close(self):
        """End the process, check its CPU time against the time it was busy, and mark the folder finished."""
        if self.closed:
            return self
        if not self.scripts:
            raise SessionError(f"{self.folder}: a session ran no script")
        stored = self.stored
        if self.process is None and stored is not None and len(self.scripts) == len(stored["scripts"]):
            self.reused = True
            self.wall_seconds = stored["wall_seconds"]
            self.cpu_seconds = stored["cpu_seconds"]
            self.batch_cpu = list(stored["batch_cpu"])
            self.closed = True
            return self
        if self.process is None:
            # fewer scripts than the stored run: the log must be this run's alone
            self._start(len(self.scripts))
        self._send("quit")
        start = time.monotonic()
        while self._read_line(start) is not None:
            pass
        # ngspice frees its plots after it closes its output, so the busy time runs until it exits
        _, status, usage = os.wait4(self.process.pid, 0)
        self.busy += time.monotonic() - start
        self.process.returncode = os.waitstatus_to_exitcode(status)
        jobs.reaped(self.process)
        self.output.close()
        code = self.process.returncode
        self.process = None
        if code != 0:
            raise SessionError(f"{self.folder}: ngspice exited with {code}\n{_tail(self.log.read_text())}")
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        self.wall_seconds = self.busy
        check_threads(self.cpu_seconds, self.wall_seconds, self.folder)
        # what the process spent after its last script, in quitting, goes to that script
        self.batch_cpu[-1] += max(self.cpu_seconds - self.sampled, 0.0)
        with open(self.log, "a") as out:
            out.write(end_line(len(self.points)))
        self.done.write_text(json.dumps({"wall_seconds": round(self.wall_seconds, 3),
                                         "cpu_seconds": round(self.cpu_seconds, 3),
                                         "batch_cpu_seconds": [round(value, 3) for value in self.batch_cpu]}))
        self.closed = True
        return self

    def kill(self):
        if self.process is not None:
            _end(self.process)
            self.process = None
        if self.output is not None and not self.output.closed:
            self.output.close()
        self.closed = True

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.kill()
        return False

    def _start(self, replay):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.done.unlink(missing_ok=True)
        self.stored = None
        write_spiceinit(self.folder)
        self.deck.write_text(self.deck_text)
        self.commands.write_text("")
        self.output = open(self.log, "w")
        self.batch_cpu = []
        self.sampled = 0.0
        # the process starts its work as it is made, so its busy time starts before it
        self.started = time.monotonic()
        self.process = jobs.start([ngspice_binary(), "-p", self.deck.name], cwd=self.folder,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.busy = 0.0
        for batch in range(replay):
            self._source(batch)

    def _send(self, command):
        with open(self.commands, "a") as out:
            out.write(command + "\n")
        try:
            self.process.stdin.write((command + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            # what it printed before it ended holds the cause
            start = time.monotonic()
            while self._read_line(start) is not None:
                pass
            self.kill()
            raise SessionError(f"{self.folder}: ngspice ended before it took {command!r}\n"
                               f"{_tail(self.log.read_text(errors='replace'))}") from None

    def _source(self, batch):
        path = self.script_path(batch)
        if not path.is_file() or path.read_text() != self.scripts[batch]:
            path.write_text(self.scripts[batch])
        self._send(f"source {path.name}")
        # the first script of a process also waits for the deck to load
        start = self.started if self.started is not None else time.monotonic()
        self.started = None
        lines = []
        while True:
            line = self._read_line(start)
            if line is None:
                self.kill()
                raise SessionError(f"{self.folder}: ngspice ended inside {path.name}\n"
                                   f"{_tail(self.log.read_text(errors='replace'))}")
            match = _batch_line.match(line.strip())
            if match:
                if match.group(1) != str(batch):
                    self.kill()
                    raise SessionError(f"{self.log}: batch {match.group(1)} ended where batch {batch} ran")
                break
            lines.append(line)
        self.busy += time.monotonic() - start
        used = process_cpu_seconds(self.process.pid)
        self.batch_cpu.append(max(used - self.sampled, 0.0))
        self.sampled = used
        try:
            return parse_log("\n".join(lines), self.expected, self.allowed, source=f"{self.log} ({path.name})",
                             optional=self.optional)
        except SessionError:
            self.kill()
            raise

    def _read_line(self, start):
        """The next line of output, or None at its end; a process silent past the watchdog is ended."""
        while b"\n" not in self.pending:
            left = self.watchdog - (time.monotonic() - start)
            ready = select.select([self.process.stdout], [], [], max(left, 0.0))[0] if left > 0 else []
            if not ready:
                self.kill()
                raise SessionError(f"{self.folder}: ngspice hung and was ended after {self.watchdog} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                if self.pending:
                    line, self.pending = self.pending, b""
                    return self._keep(line)
                return None
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return self._keep(line)

    def _keep(self, raw):
        line = raw.decode(errors="replace")
        self.output.write(line + "\n")
        self.output.flush()
        return line


def _end(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()
    jobs.reaped(process)


def process_cpu_seconds(pid):
    """User and system CPU time of a live process, from its stat record."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    # utime and stime are the 14th and 15th fields, the 12th and 13th after the command name
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def split_batches(text, expected, allowed=(), optional=(), source="log"):
    """Points of each script in a session log, cut at the lines that close each script."""
    batches, lines = [], []
    for line in text.split("\n"):
        match = _batch_line.match(line.strip())
        if not match:
            lines.append(line)
            continue
        if match.group(1) != str(len(batches)):
            raise SessionError(f"{source}: batch {match.group(1)} ended where batch {len(batches)} ran")
        batches.append(parse_log("\n".join(lines), expected, allowed, source=source, optional=optional))
        lines = []
    check_trouble("\n".join(lines), allowed, source)
    if not batches:
        raise SessionError(f"{source}: no script finished")
    return batches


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
