"""Checks of the threshold and step readings of the accept-window bench."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("accept", ROOT / "benches" / "accept.py")
accept = importlib.util.module_from_spec(spec)
spec.loader.exec_module(accept)

VDD = 1.2


def ramp_run(low_at, high_at, step=1e-9):
    """The bench's vtune ramp, with ideal flags that switch at the given vtune levels."""
    corners = accept.ramp_times()
    time, vtune = [], []
    t = 0.0
    while t <= corners[-1][0]:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                vtune.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        time.append(t)
        t += step
    top = corners[2][0]
    high = [VDD if (ti <= top and v >= high_at) or (ti > top and v >= high_at - 0.01) else 0.0
            for ti, v in zip(time, vtune)]
    low = [VDD if ti > top and v <= low_at else 0.0 for ti, v in zip(time, vtune)]
    return time, vtune, low, high


def test_thresholds_of_known_flags():
    low, high = accept.thresholds(*ramp_run(0.45, 0.75), VDD)
    assert low == pytest.approx(0.45, abs=2e-4)
    assert high == pytest.approx(0.75, abs=2e-4)


def test_thresholds_keep_their_sides():
    low, high = accept.thresholds(*ramp_run(0.52, 0.81), VDD)
    assert (low, high) == (pytest.approx(0.52, abs=2e-4), pytest.approx(0.81, abs=2e-4))
    low, high = accept.thresholds(*ramp_run(0.40, 0.70), VDD)
    assert (low, high) == (pytest.approx(0.40, abs=2e-4), pytest.approx(0.70, abs=2e-4))


def test_a_flag_that_never_trips_fails():
    time, vtune, low, high = ramp_run(0.45, 0.75)
    with pytest.raises(accept.BenchError):
        accept.thresholds(time, vtune, low, [0.0] * len(high), VDD)
    with pytest.raises(accept.BenchError):
        accept.thresholds(time, vtune, [0.0] * len(low), high, VDD)


def test_a_flag_stuck_high_fails():
    time, vtune, low, high = ramp_run(0.45, 0.75)
    with pytest.raises(accept.BenchError):
        accept.thresholds(time, vtune, low, [VDD] * len(high), VDD)


def test_step_change_in_percent_of_the_finer_figure():
    assert accept.step_change_pct(4.9120, 4.9100) == pytest.approx(100 * 0.002 / 4.91)
    assert accept.step_change_pct(4.9100, 4.9120) == pytest.approx(100 * 0.002 / 4.912)
    with pytest.raises(accept.BenchError):
        accept.step_change_pct(float("nan"), 4.91)
    with pytest.raises(accept.BenchError):
        accept.step_change_pct(4.91, 0.0)


def test_missing_or_garbled_monitor_table_fails(tmp_path):
    with pytest.raises(accept.BenchError):
        accept.read_monitor(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vtune) v(low) v(high)\n" + "1e-9 0.6 x 0\n" * 200)
    with pytest.raises(accept.BenchError):
        accept.read_monitor(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(vtune) v(low) v(high)\n" + "1e-9 0.6 0 0\n" * 200 + "2e-9 0.6\n")
    with pytest.raises(accept.BenchError):
        accept.read_monitor(short)
