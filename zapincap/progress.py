import os
import sys

from tqdm import tqdm


class Progress:
    """Sessions and arcs done in a build, as a bar under the arc lines on a terminal, and as the arc lines
    with both counts appended elsewhere."""

    def __init__(self, sessions, arcs, stream=None):
        self.stream = stream if stream is not None else sys.stdout
        self.sessions_total = sessions
        self.arcs_total = arcs
        self.sessions_done = 0
        self.arcs_done = 0
        self.bar = None
        if terminal(self.stream):
            self.bar = tqdm(total=sessions, file=self.stream, dynamic_ncols=True, leave=False,
                            postfix=self.arcs_text(),
                            bar_format="{l_bar}{bar}| {n_fmt}/{total_fmt} sessions{postfix} [{elapsed}<{remaining}]")

    def arcs_text(self):
        return f"{self.arcs_done}/{self.arcs_total} arcs"

    def session(self, count=1):
        if count <= 0:
            return
        self.sessions_done += count
        if self.bar is not None:
            self.bar.update(count)

    def arc(self, line):
        self.arcs_done += 1
        if self.bar is None:
            print(f"{line} [{self.sessions_done}/{self.sessions_total} sessions, {self.arcs_text()}]",
                  file=self.stream, flush=True)
            return
        self.bar.write(line, file=self.stream)
        self.bar.set_postfix_str(self.arcs_text())

    def close(self):
        if self.bar is not None:
            self.bar.close()
            self.bar = None


def terminal(stream):
    # a terminal of no width, as some job runners open, draws no bar
    try:
        return stream.isatty() and os.get_terminal_size(stream.fileno()).columns > 0
    except (AttributeError, ValueError, OSError):
        return False
