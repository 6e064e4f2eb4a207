"""Independent steps of one bench run side by side.

A bench's steps are mostly ngspice or Icarus processes, each single-threaded, that wait on no other
step, so threads that start them overlap their runs. Each step keeps its own deck and log names in
the run's folder. Results come back in the order of the steps, and a failed step raises once every
step has ended, the first failure in that order, so that no process is left behind and the error
does not depend on which run ended first.

Lines that the steps print reach the bench's output whole: each thread's text is held until its
line ends, so that a figure's name and value are never split by another step's line.
"""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor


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


def run(*steps):
    """Call every step (a function of no arguments) at once; their results, in order."""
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

    def call(step):
        try:
            return step()
        finally:
            sys.stdout.close_thread()
            sys.stderr.close_thread()

    try:
        with ThreadPoolExecutor(max_workers=len(steps)) as pool:
            futures = [pool.submit(call, step) for step in steps]
        failures = [future.exception() for future in futures]
        for failure in failures:
            if failure is not None:
                raise failure
        return [future.result() for future in futures]
    finally:
        for name, stream in streams.items():
            setattr(sys, name, stream)
