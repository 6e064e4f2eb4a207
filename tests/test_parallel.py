"""Checks of the helper that runs a bench's independent steps side by side."""

import io
import sys
import threading
import time

import pytest

from sspll import parallel


def test_results_come_back_in_the_order_of_the_steps():
    # the first step ends last, so an order by completion would swap them
    slow = lambda: (time.sleep(0.2), "first")[1]
    fast = lambda: "second"
    assert parallel.run(slow, fast) == ["first", "second"]


IDLE = lambda: 0            # no other runnable thread on the machine
FULL = lambda: 64           # every core taken


def test_steps_overlap_on_an_idle_machine():
    # each step waits for the other at a barrier: run one after the other, the barrier breaks
    barrier = threading.Barrier(2, timeout=5)
    assert parallel.run(barrier.wait, barrier.wait, busy=IDLE, cores=8) is not None


def test_steps_follow_one_another_on_a_full_machine():
    spans = {}

    def step(name):
        def timed():
            start = time.monotonic()
            time.sleep(0.2)
            spans[name] = (start, time.monotonic())
        return timed

    parallel.run(step("a"), step("b"), step("c"), busy=FULL, cores=8, poll=0.05)
    assert spans["a"][1] <= spans["b"][0] and spans["b"][1] <= spans["c"][0]


def test_a_step_starts_once_a_core_comes_free():
    counts = iter([64, 64, 64, 7] + [64] * 1000)
    barrier = threading.Barrier(2, timeout=5)
    # the first step waits for the second, which can only start on the fourth look at the machine
    assert parallel.run(barrier.wait, barrier.wait, busy=lambda: next(counts), cores=8, poll=0.01) is not None


def fake_proc(root, states):
    """A /proc of one process whose threads are in the given states (R runnable, S sleeping)."""
    for tid, state in enumerate(states, 100):
        task = root / "42" / "task" / str(tid)
        task.mkdir(parents=True)
        (task / "stat").write_text(f"{tid} (ng spice) {state} 1 42 42 0 -1 4194560\n")
    (root / "loadavg").write_text("90.00 90.00 90.00 95/812 4242\n")    # a host's count, not read
    return root


def test_busy_threads_counts_runnable_threads_but_the_caller(tmp_path):
    proc = fake_proc(tmp_path, "RRRSRSR")
    assert parallel.busy_threads(proc) == 4
    assert not parallel.free_core(lambda: parallel.busy_threads(proc), cores=4)
    assert parallel.free_core(lambda: parallel.busy_threads(proc), cores=5)


def test_busy_threads_reads_the_state_after_a_name_with_brackets(tmp_path):
    task = tmp_path / "7" / "task" / "7"
    task.mkdir(parents=True)
    (task / "stat").write_text("7 (a) R (b)) S 1 7 7\n")
    assert parallel.busy_threads(tmp_path) == 0      # the caller's own S, not the R in the name
    (task / "stat").write_text("7 (a) R (b)) R 1 7 7\n")
    assert parallel.busy_threads(tmp_path) == 0      # the caller itself


def test_an_unreadable_count_starts_every_step(tmp_path):
    assert parallel.busy_threads(tmp_path / "missing") is None
    garbled = tmp_path / "garbled" / "9" / "task" / "9"
    garbled.mkdir(parents=True)
    (garbled / "stat").write_text("9 (no end")
    assert parallel.busy_threads(tmp_path / "garbled") is None
    assert parallel.free_core(lambda: None, cores=1)


def test_usable_cores():
    assert parallel.usable_cores({0, 3, 5}) == 3
    assert parallel.usable_cores() >= 1


def test_first_failure_in_order_is_raised_after_every_step_has_ended():
    ended = []

    def late_failure():
        time.sleep(0.2)
        ended.append("late")
        raise ValueError("late")

    def early_failure():
        raise KeyError("early")

    def slow_success():
        time.sleep(0.3)
        ended.append("slow")
        return 1

    with pytest.raises(ValueError, match="late"):
        parallel.run(late_failure, early_failure, slow_success)
    assert sorted(ended) == ["late", "slow"]
    with pytest.raises(KeyError, match="early"):
        parallel.run(early_failure, late_failure)


def test_printed_lines_stay_whole(monkeypatch):
    out = io.StringIO()
    monkeypatch.setattr(sys, "stdout", out)
    barrier = threading.Barrier(2, timeout=5)

    def step(name, value):
        def write():
            print(f"{name} = ", end="")
            barrier.wait()          # the other step writes while this line is open
            print(value)
            print("tail without end", end="")
        return write

    parallel.run(step("alpha", 1), step("beta", 2), busy=IDLE, cores=8)
    lines = out.getvalue().splitlines()
    assert sorted(lines) == ["alpha = 1", "beta = 2", "tail without end", "tail without end"]
    assert sys.stdout is out


def test_stream_is_restored_after_a_failure(monkeypatch):
    out = io.StringIO()
    monkeypatch.setattr(sys, "stdout", out)
    with pytest.raises(RuntimeError):
        parallel.run(lambda: (_ for _ in ()).throw(RuntimeError("x")))
    assert sys.stdout is out


def test_nested_runs():
    inner = lambda: parallel.run(lambda: 1, lambda: 2)
    assert parallel.run(inner, lambda: 3) == [[1, 2], 3]


def test_no_steps_and_garbled_steps():
    assert parallel.run() == []
    with pytest.raises(TypeError):
        parallel.run(lambda: 1, "not a step")
