"""Checks of the crossing, frequency and overlap helpers of the oscillator bench."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("osc", ROOT / "benches" / "osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)


def sine(f, amplitude, stop, step=2e-12, phase=0.3):
    time = [i * step for i in range(int(stop / step) + 1)]
    return time, [amplitude * math.sin(2 * math.pi * f * t + phase) for t in time]


def test_frequency_of_known_sine():
    time, signal = sine(4.8e9, 0.4, 3e-9)
    f, first, last = osc.frequency(time, signal, 1e-9)
    assert f == pytest.approx(4.8e9, rel=1e-4)
    assert osc.peak(osc.window(time, signal, first, last)) == pytest.approx(0.4, rel=1e-3)


def test_only_rising_crossings_count():
    time, signal = sine(5e9, 1.0, 2e-9)
    crossings = osc.rising_crossings(time, signal, 0)
    for t in crossings:
        assert math.cos(2 * math.pi * 5e9 * t + 0.3) > 0.99


def test_too_few_crossings_fail():
    time, signal = sine(1e9, 1.0, 3e-9)
    with pytest.raises(osc.BenchError):
        osc.frequency(time, signal, 1e-9)


def test_overlap_worst_pair_in_both_orders():
    assert osc.overlap([5.00, 4.95, 4.92], [5.10, 5.05, 5.02]) == pytest.approx(50)
    assert osc.overlap([5.00, 4.97, 4.92], [5.10, 5.07, 5.02]) == pytest.approx(50)


def test_overlap_uses_the_narrower_band():
    assert osc.overlap([5.00, 4.96], [5.10, 5.01]) == pytest.approx(100 * 0.01 / 0.05)


def test_bands_out_of_order_give_no_overlap():
    low = [5.0, 5.3]
    high = [5.1, 5.4]
    assert osc.overlap(low, high) < 0


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(osc.BenchError):
        osc.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v\n" + "1e-12 x 0 0 0 0 0\n" * 200)
    with pytest.raises(osc.BenchError):
        osc.read_table(garbled)


def test_short_row_fails(tmp_path):
    table = tmp_path / "short.txt"
    table.write_text("time v\n" + "1e-12 0 0 0 0 0 0\n" * 200 + "2e-12 0 0\n")
    with pytest.raises(osc.BenchError):
        osc.read_table(table)


def test_deck_prints_usage_after_the_last_point(tmp_path):
    lines = osc.control([(0, 0.25), (31, 0.95)], tmp_path, 1.2)
    last_run = max(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.count("rusage all") == 1
    assert last_run < lines.index("rusage all") < lines.index("quit")


def test_listed_points_keep_their_order_and_reject_garbled_pairs():
    assert osc.listed_points("9:0.3,10:0.6,8:0.6") == [(9, 0.3), (10, 0.6), (8, 0.6)]
    for garbled in ("9-0.3", "32:0.6", "x:0.6", "9:"):
        with pytest.raises(osc.BenchError):
            osc.listed_points(garbled)
