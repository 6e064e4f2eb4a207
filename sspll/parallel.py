"""Independent steps of one bench run side by side, on cores that nothing else is using.

A bench's steps are mostly ngspice or Icarus processes, each single-threaded, that wait on no other
step, so threads that start them overlap their runs. Each step keeps its own deck and log names in
the run's folder. The first step starts at once. Each later one starts when the machine has a core
that no runnable thread holds, or when an earlier step of the same call has ended, whichever comes
first, so that a bench never runs slower than its steps one after another and does not crowd the
other runs of the sign-off off a loaded machine. List the longest step first.

Results come back in the order of the steps, and a failed step raises once every step has ended,
the first failure in that order, so that no process is left behind and the error does not depend
on which run ended first.

Lines that the steps print reach the bench's output whole: each thread's text is held until its
line ends, so that a figure's name and value are never split by another step's line.
"""

import os
import sys
import threading
from pathlib import Path

POLL_S = 5.0        # how often a waiting step looks for a free core (a look reads /proc, about 50 ms)


class _Lines:
    """A stream that writes whole lines, each thread's own, under one lock."""

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.local = threading.local()

    def write(self, text):
        pending = getattr(self.local, "pending", "") + text
        *lines, self.local.pending = pending.split("\n")
        if lines:
            with self.lock:
                self.stream.write("".join(line + "\n" for line in lines))
                self.stream.flush()
        return len(text)

    def close_thread(self):
        """Write what the calling thread left without a line end."""
        pending = getattr(self.local, "pending", "")
        self.local.pending = ""
        if pending:
            self.write(pending + "\n")

    def flush(self):
        with self.lock:
            self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def busy_threads(proc="/proc"):
    """Runnable threads other than the caller among the processes that this one can see, or None
    where they can't be read (the later steps then start at once).

    The threads are counted from each one's state in PROC/PID/task/TID/stat, not from the kernel's
    load line, which in a container may count the host's other work.
    """
    root = Path(proc)
    try:
        stats = list(root.glob("[0-9]*/task/[0-9]*/stat"))
    except OSError:
        return None
    if not stats:
        return None
    running = 0
    for stat in stats:
        try:
            text = stat.read_text()
        except OSError:
            continue        # the thread ended while the others were read
        end = text.rfind(")")
        if end < 0 or len(text) < end + 3:
            return None
        running += text[end + 2] == "R"
    return max(running - 1, 0)


def usable_cores(affinity=None):
    """Cores that this process may run on."""
    try:
        return len(affinity if affinity is not None else os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def free_core(busy=busy_threads, cores=None):
    """Whether some core holds no runnable thread."""
    count = busy()
    return count is None or count < (cores or usable_cores())


def run(*steps, busy=busy_threads, cores=None, poll=POLL_S):
    """Call every step (a function of no arguments), the later ones as cores come free; their
    results, in order."""
    if not steps:
        return []
    if not all(callable(step) for step in steps):
        raise TypeError("every step must be callable")
    streams = {}
    for name in ("stdout", "stderr"):
        stream = getattr(sys, name)
        if not isinstance(stream, _Lines):
            streams[name] = stream
            setattr(sys, name, _Lines(stream))

    results, failures = [None] * len(steps), [None] * len(steps)
    ended = threading.Event()

    def call(index):
        try:
            results[index] = steps[index]()
        except BaseException as failure:  # noqa: BLE001, raised again in the caller's thread
            failures[index] = failure
        finally:
            sys.stdout.close_thread()
            sys.stderr.close_thread()
            ended.set()

    threads = []
    try:
        for index in range(len(steps)):
            if index:
                # wait for a free core, or for an earlier step to end
                while not free_core(busy, cores):
                    if ended.wait(poll):
                        break
                ended.clear()
            thread = threading.Thread(target=call, args=(index,), daemon=True)
            thread.start()
            threads.append(thread)
        for thread in threads:
            thread.join()
    finally:
        for name, stream in streams.items():
            setattr(sys, name, stream)
    for failure in failures:
        if failure is not None:
            raise failure
    return results
