import fcntl
import io
import os
import shlex
import shutil
import signal
import struct
import subprocess
import sys
import termios
import time
from pathlib import Path

import pytest

from zapincap import jobs
from zapincap.progress import Progress

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sky130_fd_sc_hd__inv_2"]
BUILD_COMMAND = [sys.executable, "-m", "zapincap.cli", "build", "--sample", "ci", "--cells", *CELLS, "--jobs", "2"]
LIBRARIES = ("zc_kit_tt.lib",)
# two sessions a corner and three an arc, of two arcs a cell
SESSIONS = 2 + 3 * 2 * len(CELLS)
WATCHDOG_SECONDS = 600


def project_copy(folder):
    """The project without its build folder, so that ROOT and the working folder are both the copy's."""
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache",
                                                                 "tests"))
    return folder


def environment(project):
    return dict(os.environ, PYTHONPATH=str(project))


def start_build(project):
    return subprocess.Popen(BUILD_COMMAND, cwd=project, env=environment(project), stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True)


def processes_of(project, group=None):
    """Processes working in the project copy or in the process group, by pid and command line."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
            pgid = os.getpgid(int(entry.name))
        except OSError:
            continue
        if cwd.startswith(str(project)) or pgid == group:
            found[int(entry.name)] = command
    return found


def wait_for_ngspice(project, under, process):
    """Wait until an ngspice process runs in a folder under the project's build folder."""
    folder = str(project / "build" / under)
    deadline = time.monotonic() + 120
    while time.monotonic() < deadline:
        assert process.poll() is None, f"the build ended first: {process.communicate()}"
        for pid, command in processes_of(project).items():
            try:
                if "ngspice" in command and os.readlink(f"/proc/{pid}/cwd").startswith(folder):
                    return pid
            except OSError:
                continue
        time.sleep(0.02)
    pytest.fail(f"no ngspice started under {folder}")


def assert_none_left(project, group):
    # the kernel delivers a parent-death signal as the parent ends, so a short wait is enough
    deadline = time.monotonic() + 10
    while processes_of(project, group) and time.monotonic() < deadline:
        time.sleep(0.05)
    left = processes_of(project, group)
    for pid in left:
        os.kill(pid, signal.SIGKILL)
    assert left == {}


def library_texts(project):
    return {name: (project / "build" / "lib" / "tt" / name).read_text() for name in LIBRARIES}


@pytest.fixture(scope="module")
def two_builds(tmp_path_factory):
    """A build of the cells, and a second build in the same folder started while the first runs."""
    project = project_copy(tmp_path_factory.mktemp("interrupt") / "reference")
    first = start_build(project)
    lock = project / "build" / jobs.LOCK_NAME
    deadline = time.monotonic() + 60
    while not (lock.is_file() and lock.read_text().startswith(f"{first.pid}\n")):
        assert first.poll() is None and time.monotonic() < deadline, first.communicate()
        time.sleep(0.02)
    second = subprocess.run(BUILD_COMMAND, cwd=project, env=environment(project), capture_output=True, text=True,
                            timeout=120)
    first_running = first.poll() is None
    out, err = first.communicate(timeout=WATCHDOG_SECONDS)
    return {"project": project, "first": first, "first_out": out, "first_err": err, "second": second,
            "first_running": first_running, "libraries": library_texts(project)}


@pytest.mark.spice
def test_a_second_build_in_the_folder_stops_and_names_the_first(two_builds):
    second = two_builds["second"]
    assert two_builds["first_running"], "the first build ended before the second was refused"
    assert second.returncode != 0
    lines = second.stderr.strip().splitlines()
    assert len(lines) == 1 and second.stdout == ""
    assert f"build/ is in use by pid {two_builds['first'].pid} ({shlex.join(BUILD_COMMAND)})" in lines[0]

    # the first finishes as if alone
    assert two_builds["first"].returncode == 0, two_builds["first_err"]
    assert "Traceback" not in two_builds["first_err"]


def interrupted(project, number, to_group, under):
    build = start_build(project)
    wait_for_ngspice(project, under, build)
    time.sleep(0.3)
    if to_group:
        os.killpg(build.pid, number)
    else:
        os.kill(build.pid, number)
    out, err = build.communicate(timeout=60)
    return build, out, err


@pytest.mark.spice
def test_an_interrupt_ends_every_process_and_a_rerun_gives_the_same_liberty(two_builds, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(two_builds["project"], project)
    session = project / "build" / "arcs" / "tt" / f"{CELLS[0]}.A.fall.none" / "session"
    (session / "session.done").unlink()

    # SIGINT to the process group, as a terminal sends it, while an arc's session runs
    build, out, err = interrupted(project, signal.SIGINT, True, session.relative_to(project / "build"))
    assert build.returncode == 128 + signal.SIGINT
    assert_none_left(project, build.pid)
    assert "Traceback" not in out + err
    assert err.splitlines() == [f"zapincap: stopped by SIGINT, {SESSIONS - 1} of {SESSIONS} sessions finished "
                                f"and kept; resume with: {shlex.join(BUILD_COMMAND)}"]

    # SIGTERM to the build alone while the devices are measured
    (project / "build" / "devices" / "tt" / "session.done").unlink()
    (project / "build" / "devices" / "tt" / "devices.json").unlink()
    build, out, err = interrupted(project, signal.SIGTERM, False, "devices/tt")
    assert build.returncode == 128 + signal.SIGTERM
    assert_none_left(project, build.pid)
    assert "Traceback" not in out + err
    assert err.splitlines() == [f"zapincap: stopped by SIGTERM, {SESSIONS - 2} of {SESSIONS} sessions finished "
                                f"and kept; resume with: {shlex.join(BUILD_COMMAND)}"]

    # the same command finishes the build
    rerun = subprocess.run(BUILD_COMMAND, cwd=project, env=environment(project), capture_output=True, text=True,
                           timeout=WATCHDOG_SECONDS)
    assert rerun.returncode == 0, rerun.stderr
    assert library_texts(project) == two_builds["libraries"]


@pytest.mark.spice
def test_a_killed_build_leaves_no_process_and_its_lock_is_taken_over(two_builds, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(two_builds["project"], project)
    session = project / "build" / "arcs" / "tt" / f"{CELLS[0]}.A.fall.none" / "session"
    (session / "session.done").unlink()
    build = start_build(project)
    wait_for_ngspice(project, session.relative_to(project / "build"), build)
    os.kill(build.pid, signal.SIGKILL)
    build.wait(timeout=60)
    assert_none_left(project, build.pid)
    with jobs.folder_lock(project / "build"):
        assert f"in use by pid {os.getpid()} (" in take(project / "build").stderr


# the lock

TAKER = """
import sys
from zapincap import jobs
with jobs.folder_lock(sys.argv[1]):
    pass
"""


def take(folder):
    """Take the folder's lock in a process of its own, and let it go."""
    return subprocess.run([sys.executable, "-c", TAKER, str(folder)], cwd=ROOT, env=environment(ROOT),
                          capture_output=True, text=True, timeout=60)


HOLDER = """
import sys, time
from zapincap import jobs
with jobs.folder_lock(sys.argv[1]):
    print("held", flush=True)
    time.sleep(600)
"""


def test_a_held_lock_names_its_holder_and_a_dead_holder_s_lock_is_taken_over(tmp_path):
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(tmp_path)], cwd=ROOT, env=environment(ROOT),
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        with pytest.raises(jobs.FolderBusy, match=rf"in use by pid {holder.pid} \(.*-c .*folder_lock"):
            with jobs.folder_lock(tmp_path):
                pass
    finally:
        holder.kill()
        holder.wait()
    # the killed holder's text is still in the file, and its lock went with it
    assert (tmp_path / jobs.LOCK_NAME).read_text().startswith(f"{holder.pid}\n")
    with jobs.folder_lock(tmp_path):
        assert f"in use by pid {os.getpid()} (" in take(tmp_path).stderr
    assert (tmp_path / jobs.LOCK_NAME).read_text() == ""


def test_a_forked_child_does_not_keep_the_lock(tmp_path):
    with jobs.folder_lock(tmp_path):
        child = os.fork()
        if child == 0:
            time.sleep(60)
            os._exit(0)
    try:
        # the parent has let go, and its child runs on with the descriptor that it inherited
        taker = take(tmp_path)
        assert taker.returncode == 0, taker.stderr
    finally:
        os.kill(child, signal.SIGKILL)
        os.waitpid(child, 0)


# the parent-death signal

STARTER = """
import os, subprocess, sys, time
from zapincap import jobs
start = jobs.start if sys.argv[1] == "jobs" else subprocess.Popen
process = start(["ngspice", "-p"], stdin=0, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
print(process.pid, flush=True)
time.sleep(600)
"""


@pytest.mark.spice
@pytest.mark.parametrize("starter,ends", [("jobs", True), ("plain", False)])
def test_an_ngspice_ends_with_its_killed_parent(starter, ends):
    # the test holds the pipe that ngspice reads, so that only a signal can end it
    read, write = os.pipe()
    parent = subprocess.Popen([sys.executable, "-c", STARTER, starter], cwd=ROOT, env=environment(ROOT),
                              stdin=read, stdout=subprocess.PIPE, text=True)
    os.close(read)
    ngspice = int(parent.stdout.readline())
    try:
        parent.kill()
        parent.wait()
        deadline = time.monotonic() + 2
        while alive(ngspice) and time.monotonic() < deadline:
            time.sleep(0.05)
        assert alive(ngspice) != ends
    finally:
        if alive(ngspice):
            os.kill(ngspice, signal.SIGKILL)
        os.close(write)


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


# progress

def test_progress_falls_back_to_plain_lines_off_a_terminal():
    stream = io.StringIO()
    progress = Progress(8, 2, stream)
    progress.session(2)
    progress.session()
    progress.arc("tt zc_inv_1.A.rise.none: pass")
    progress.session(0)
    progress.close()
    assert progress.bar is None
    assert stream.getvalue() == "tt zc_inv_1.A.rise.none: pass [3/8 sessions, 1/2 arcs]\n"


def test_progress_draws_a_bar_on_a_terminal():
    main, side = os.openpty()
    fcntl.ioctl(side, termios.TIOCSWINSZ, struct.pack("HHHH", 24, 120, 0, 0))
    with open(side, "w") as stream:
        progress = Progress(8, 2, stream)
        assert progress.bar is not None
        progress.session(3)
        progress.arc("tt zc_inv_1.A.rise.none: pass")
        progress.close()
    chunks = []
    while True:
        try:
            chunk = os.read(main, 65536)
        except OSError:
            # EIO once the closed side is drained
            break
        if not chunk:
            break
        chunks.append(chunk)
    os.close(main)
    text = b"".join(chunks).decode(errors="replace")
    assert "tt zc_inv_1.A.rise.none: pass" in text and "[3/8 sessions" not in text
    assert "3/8 sessions, 1/2 arcs" in text


def test_progress_falls_back_to_plain_lines_on_a_terminal_of_no_width():
    main, side = os.openpty()
    with open(side, "w") as stream:
        progress = Progress(8, 2, stream)
        assert progress.bar is None
    os.close(main)
