import ctypes
import errno
import fcntl
import os
import shlex
import signal
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from zapincap.spec import BuildError

PR_SET_PDEATHSIG = 1
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)

# libc is loaded before any fork, because a forked child of a threaded process must not load a library
_libc = ctypes.CDLL(None, use_errno=True)

# tool processes started here and not yet reaped, by pid, each the leader of its own process group
groups = {}


class Interrupted(BaseException):
    """A stop signal, raised in the main thread. It derives from BaseException, as KeyboardInterrupt does,
    so that no handler of tool or parse errors takes it for a failed run."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number

    @property
    def name(self):
        return signal.Signals(self.number).name


def set_parent_death_signal(number):
    if _libc.prctl(PR_SET_PDEATHSIG, int(number), 0, 0, 0) != 0:
        error = ctypes.get_errno()
        raise OSError(error, f"prctl(PR_SET_PDEATHSIG): {os.strerror(error)}")


def parent_death(number=signal.SIGKILL):
    """A preexec_fn that has the child sent number when the thread that started it ends.

    The kernel ties the signal to the starting thread, not the process, so a tool must be started from
    the thread that waits for it. A parent that ended before the call is caught by its pid.
    """
    parent = os.getpid()

    def prepare():
        set_parent_death_signal(number)
        if os.getppid() != parent:
            os.kill(os.getpid(), number)
    return prepare


def start(arguments, **options):
    """A tool process in a process group of its own, which dies with its parent and is listed in groups
    until reaped."""
    process = subprocess.Popen(arguments, start_new_session=True, preexec_fn=parent_death(), **options)
    groups[process.pid] = process
    return process


def reaped(process):
    groups.pop(process.pid, None)


def end_groups():
    """SIGKILL to every process group listed, then reap their leaders."""
    for pid, process in list(groups.items()):
        try:
            os.killpg(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        try:
            process.wait(timeout=5)
        except subprocess.TimeoutExpired:
            pass
        groups.pop(pid, None)


def command_line():
    """This process's command line as typed, from the kernel's record."""
    try:
        words = Path("/proc/self/cmdline").read_bytes().rstrip(b"\0").split(b"\0")
        return shlex.join(os.fsdecode(word) for word in words)
    except OSError:
        return shlex.join([sys.executable] + sys.argv)


def _raise_stop(number, frame):
    # a second signal during the clean-up would cut it short, so the first one ends the handling
    for other in STOP_SIGNALS:
        signal.signal(other, signal.SIG_IGN)
    raise Interrupted(number)


@contextmanager
def stop_signals():
    """SIGINT, SIGTERM and SIGHUP raise Interrupted in the main thread while inside."""
    previous = {number: signal.signal(number, _raise_stop) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


# the build folder

LOCK_NAME = "zapincap.lock"
HOLDER_WAIT_SECONDS = 1.0


class FolderBusy(BuildError):
    pass


@contextmanager
def folder_lock(folder):
    """A POSIX record lock on the folder's lock file while inside, with this process's pid and command line
    written in it.

    A record lock belongs to its process, so forked workers do not hold it, and it goes with the process
    however that ends. It also goes as soon as the process closes any descriptor of the file, so the file is
    opened nowhere else.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / LOCK_NAME
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o644)
    try:
        try:
            fcntl.lockf(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError as error:
            if error.errno not in (errno.EACCES, errno.EAGAIN):
                raise
            raise FolderBusy(f"{folder}/ is in use by {holder(descriptor)}; wait for it to end or stop it, "
                             "and run this again") from None
        os.ftruncate(descriptor, 0)
        command = " ".join(command_line().splitlines())
        os.pwrite(descriptor, f"{os.getpid()}\n{command}\n".encode(), 0)
        try:
            yield path
        finally:
            # emptied before it is let go, so that the next holder is never named by this one's text
            os.ftruncate(descriptor, 0)
    finally:
        os.close(descriptor)


def holder(descriptor):
    # the holder writes its name just after it takes the lock
    deadline = time.monotonic() + HOLDER_WAIT_SECONDS
    while True:
        lines = os.pread(descriptor, 4096, 0).decode(errors="replace").splitlines()
        if len(lines) >= 2 and lines[0].isdigit():
            return f"pid {lines[0]} ({lines[1]})"
        if time.monotonic() > deadline:
            return "a process that has not written its name"
        time.sleep(0.05)
