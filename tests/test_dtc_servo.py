"""Checks of the servo's settled start and its drift figure."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("dtc_servo", ROOT / "benches" / "dtc_servo.py")
servo = importlib.util.module_from_spec(spec)
spec.loader.exec_module(servo)

T_REF = servo.T_REF
EDGES = [servo.FIRST_EDGE + k * T_REF for k in range(1, 9)]


def staircase(step_v, noise=0.0):
    """Servo node that steps by step_v at each edge's pump, 300 ps after the edge."""
    time = numpy.linspace(0, EDGES[-1] + 1e-9, 20001)
    level = 0.65 + step_v * numpy.searchsorted(numpy.asarray(EDGES) + 0.3e-9, time)
    return time, level + noise * numpy.sin(2 * math.pi * time / (T_REF / 2))


# drift

def test_drift_is_the_step_per_edge_of_either_sign():
    for step in (0.4e-3, -0.4e-3, 0.02e-3):
        time, level = staircase(step)
        assert servo.servo_drift(time, level, EDGES) == pytest.approx(step, rel=1e-6)


def test_drift_reads_each_level_a_lead_before_its_edge():
    # a pump 0.5 ns before edge 3 is read from edge 4 on, one 1.5 ns before it from edge 3 on
    time = numpy.linspace(0, EDGES[-1] + 1e-9, 20001)
    for lead, levels in ((0.5e-9, [0, 0, 0, 0, 1, 1, 1, 1]), (1.5e-9, [0, 0, 0, 1, 1, 1, 1, 1])):
        level = 0.65 + 1e-3 * (time > EDGES[3] - lead)
        expected = numpy.polyfit(numpy.arange(8), 1e-3 * numpy.asarray(levels, dtype=float), 1)[0]
        assert servo.servo_drift(time, level, EDGES) == pytest.approx(expected, rel=1e-6)


def test_drift_of_a_settled_servo_is_zero():
    time, level = staircase(0.0, noise=0.0)
    assert servo.servo_drift(time, level, EDGES) == pytest.approx(0, abs=1e-12)


def test_drift_with_too_few_edges_or_edges_outside_fails():
    time, level = staircase(0.1e-3)
    with pytest.raises(servo.ServoError, match="3 edges"):
        servo.servo_drift(time, level, EDGES[:2])
    with pytest.raises(servo.ServoError, match="outside"):
        servo.servo_drift(time, level, EDGES + [EDGES[-1] + T_REF])
    with pytest.raises(servo.ServoError, match="outside"):
        servo.servo_drift(time[time > EDGES[0] - 0.5e-9], level[time > EDGES[0] - 0.5e-9], EDGES)


def test_garbled_servo_waveform_fails():
    time, level = staircase(0.1e-3)
    broken = level.copy()
    broken[5000] = numpy.nan
    with pytest.raises(servo.ServoError, match="not numbers"):
        servo.servo_drift(time, broken, EDGES)
    with pytest.raises(servo.ServoError, match="points"):
        servo.servo_drift(time, level[:-1], EDGES)
    with pytest.raises(servo.ServoError, match="not numbers"):
        servo.servo_drift(time, level, EDGES[:-1] + [math.inf])


def test_drift_limit_in_both_signs():
    assert servo.check_drift(0.049e-3) == pytest.approx(0.049e-3)
    assert servo.check_drift(-0.049e-3) == pytest.approx(-0.049e-3)
    for drift in (0.051e-3, -0.051e-3):
        with pytest.raises(servo.ServoError, match="drifts"):
            servo.check_drift(drift)
    with pytest.raises(servo.ServoError, match="not a number"):
        servo.check_drift(math.nan)


# settled start

def test_state_is_read_at_its_instant():
    time = numpy.linspace(0, 10e-9, 101)
    waves = {"servo": 0.6 + 0.01 * time / 1e-9, "receive": numpy.full(101, 0.1), "mean": 0.7 - 0.001 * time / 1e-9}
    state = servo.settled_state(time, waves, 5e-9)
    assert state == pytest.approx({"servo": 0.65, "receive": 0.1, "mean": 0.695})
    with pytest.raises(servo.ServoError, match="reach"):
        servo.settled_state(time, waves, 11e-9)
    with pytest.raises(servo.ServoError, match="mean"):
        servo.settled_state(time, {"servo": waves["servo"], "receive": waves["receive"]}, 5e-9)
    waves["receive"] = numpy.full(101, numpy.nan)
    with pytest.raises(servo.ServoError, match="receive"):
        servo.settled_state(time, waves, 5e-9)


def test_start_names_the_instances_and_is_run_once_per_step(monkeypatch):
    calls = []

    def run(corner, step, cycles=servo.SETTLE_CYCLES):
        calls.append(step)
        return {"servo": 0.6 + step * 1e9, "receive": 0.41, "mean": 0.72}

    class Corner:
        pass

    monkeypatch.setattr(servo, "run_settle", run)
    corner = Corner()
    text = servo.settled_start(corner, 10e-12)
    assert text == ".ic v(xpll.xdtc.servo)=0.610000\n.ic v(xpll.xrefbuf.receive)=0.410000 v(xpll.xrefbuf.mean)=0.720000"
    assert servo.settled_start(corner, 10e-12, "xdtc", "xrefbuf").startswith(".ic v(xdtc.servo)=0.610000\n.ic v(xrefbuf.receive)")
    assert servo.settled_start(corner, 4e-12, "xdtc", "xrefbuf").startswith(".ic v(xdtc.servo)=0.604000")
    assert calls == [10e-12, 4e-12]
    assert servo.settled_start(Corner(), 10e-12) and calls == [10e-12, 4e-12, 10e-12]


def test_settling_deck_runs_at_the_deck_step_and_saves_the_state(tmp_path):
    class Corner:
        vdd = 1.2
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    deck = tmp_path / "settle.sp"
    edges = servo.settle_deck(Corner(), deck, 0.65, 12e-12)
    text = deck.read_text()
    assert len(edges) == servo.SETTLE_CYCLES + 1
    assert edges[-1] - edges[0] == pytest.approx(servo.SETTLE_CYCLES * T_REF)
    assert f"tran 1p {edges[-1]:.6g} 0 1.2e-11" in text
    assert ".ic v(xdtc.servo)=0.650000" in text
    assert "save v(xdtc.servo) v(xrefbuf.receive) v(xrefbuf.mean)" in text
    assert "rusage all" in text



# loop benches' search

def trip_error(level, zero=0.61, slope=4.3e4):
    """Replica trip error whose linearised scale is slope (s^-1/2)/V * (level - zero)."""
    return (slope * (level - zero) + (T_REF / 2) ** -0.5) ** -2 - T_REF / 2


def search_log(level, zero=0.61):
    return f"servo_run {5.6e-9 + trip_error(level, zero):.9e} 5.6e-09 0.6 0.6\n"


class SearchCorner:
    def __init__(self, name):
        self.name = name


def test_newton_step_lands_on_the_zero_of_a_straight_linearised_error():
    for start in (0.60, 0.62):
        assert servo.newton_guess(start, trip_error(start), 4.3e4) == pytest.approx(0.61, abs=1e-9)
    assert servo.newton_guess(0.60, trip_error(0.60), 8.6e4) == pytest.approx(0.605, abs=1e-9)
    with pytest.raises(servo.ServoError, match="does not rise"):
        servo.newton_guess(0.60, trip_error(0.60), -4.3e4)


def test_loop_search_takes_one_run_at_the_level_and_two_beside_it():
    levels = []

    def run(level, index, zero=0.61):
        levels.append(level)
        return search_log(level, zero), 0

    corner = SearchCorner("typical")
    level = servo.find_loop_servo(corner, run)
    assert len(levels) == 2 and levels[0] == servo.LOOP_STARTS["typical"][0]
    assert abs(trip_error(level)) < servo.LOOP_TOLERANCE

    levels.clear()
    start = servo.LOOP_STARTS["typical"][0]
    assert servo.find_loop_servo(corner, lambda value, index: run(value, index, zero=start)) == start
    assert levels == [start]


def test_loop_search_elsewhere_starts_from_two_levels():
    levels = []

    def run(level, index):
        levels.append(level)
        return search_log(level), 0

    level = servo.find_loop_servo(SearchCorner("skewed"), run)
    assert levels[:2] == list(servo.LOOP_START) and len(levels) == 3
    assert level == pytest.approx(0.61, abs=1e-6)


def test_loop_search_fails_on_a_failed_run_or_no_level():
    with pytest.raises(servo.ServoError, match="exit 1"):
        servo.find_loop_servo(SearchCorner("typical"), lambda level, index: (search_log(level), 1))
    with pytest.raises(servo.ServoError, match="does not move"):
        servo.find_loop_servo(SearchCorner("skewed"), lambda level, index: (search_log(0.61 + 1e-3), 0))

