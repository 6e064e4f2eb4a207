"""Checks of the divider bench's period counting and its modulus sources."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mmd_bench", ROOT / "benches" / "mmd.py")
mmd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmd)

PERIOD = mmd.INPUT_PERIOD
RELEASE = 2e-9
SEQUENCE = [30, 29, 32, 31, 32, 31, 29, 30]


def edges_for(counts, offset=0.0):
    """Edges of a divider that counts counts, the whole train moved by offset input periods."""
    return RELEASE + PERIOD * (np.cumsum(counts) + offset)


def test_perfect_divider_has_no_errors():
    errors, counts = mmd.count_errors(edges_for(SEQUENCE, 0.3), RELEASE, SEQUENCE)
    assert errors == 0
    assert counts[0] == pytest.approx(SEQUENCE[0] + 0.3)
    assert counts[1:] == pytest.approx(SEQUENCE[1:])


def test_one_period_short_and_one_long_are_both_caught():
    short = list(SEQUENCE)
    short[3] -= 1
    assert mmd.count_errors(edges_for(short), RELEASE, SEQUENCE)[0] == 1
    long = list(SEQUENCE)
    long[5] += 1
    assert mmd.count_errors(edges_for(long), RELEASE, SEQUENCE)[0] == 1
    both = list(SEQUENCE)
    both[2] -= 1
    both[6] += 1
    assert mmd.count_errors(edges_for(both), RELEASE, SEQUENCE)[0] == 2


def test_first_period_within_one_input_period_of_its_modulus():
    for offset in (-0.9, 0.0, 0.9):
        assert mmd.count_errors(edges_for(SEQUENCE, offset), RELEASE, SEQUENCE)[0] == 0
    for offset in (-1.2, 1.2, 4.0):
        assert mmd.count_errors(edges_for(SEQUENCE, offset), RELEASE, SEQUENCE)[0] == 1


def test_missing_and_extra_edges_count():
    edges = edges_for(SEQUENCE)
    assert mmd.count_errors(edges[:-2], RELEASE, SEQUENCE)[0] == 2
    glitch = np.sort(np.append(edges, edges[3] + 3 * PERIOD))
    assert mmd.count_errors(glitch, RELEASE, SEQUENCE)[0] >= 2


def test_edges_before_the_release_are_ignored():
    edges = np.concatenate([[RELEASE - 1e-9], edges_for(SEQUENCE)])
    assert mmd.count_errors(edges, RELEASE, SEQUENCE)[0] == 0


def test_missing_or_garbled_edges_fail():
    with pytest.raises(mmd.MeasureError):
        mmd.count_errors([], RELEASE, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_errors(edges_for(SEQUENCE), RELEASE, [])
    garbled = edges_for(SEQUENCE)
    garbled[4] = np.nan
    with pytest.raises(mmd.MeasureError):
        mmd.count_errors(garbled, RELEASE, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_errors(edges_for(SEQUENCE)[::-1], RELEASE, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_errors(edges_for(SEQUENCE), float("nan"), SEQUENCE)


def test_modulus_changes_half_a_reference_period_after_each_expected_edge():
    changes = mmd.modulus_changes(RELEASE, SEQUENCE)
    assert changes[0] == (0.0, SEQUENCE[0])
    assert changes[1] == (pytest.approx(RELEASE + mmd.REFERENCE_PERIOD / 2), SEQUENCE[1])
    first_edge = RELEASE + SEQUENCE[0] * PERIOD
    assert changes[2][0] == pytest.approx(first_edge + mmd.REFERENCE_PERIOD / 2)
    assert changes[2][1] == SEQUENCE[2]
    assert len(changes) == len(SEQUENCE)


def test_bit_sources_hold_the_moduli():
    changes = [(0.0, 30), (3e-9, 29), (9e-9, 32)]
    lines = mmd.bit_sources(changes, 1.2)
    bit_0 = next(line for line in lines if line.startswith("vmod_0 "))
    bit_5 = next(line for line in lines if line.startswith("vmod_5 "))
    # 30 = 011110, 29 = 011101, 32 = 100000
    assert bit_0.split("pwl(")[1].split()[:2] == ["0", "0.0"]
    assert "3.00000e-09 0.0 3.05000e-09 1.2" in bit_0
    assert "9.00000e-09 0.0 9.05000e-09 1.2" in bit_5


def test_log_without_figures_fails():
    with pytest.raises(mmd.BenchError):
        mmd.read_log("Total analysis time (seconds) = 12.0\n")
    with pytest.raises(mmd.BenchError):
        mmd.read_log("supply -3.2e-03\n")
    with pytest.raises(mmd.BenchError):
        mmd.read_log("supply -3.2e-03\nTotal analysis time (seconds) = 12.0\ntimestep too small\n")
    supply, cpu, points = mmd.read_log("supply -3.2e-03\nTotal analysis time (seconds) = 12.0\nTransient timepoints = 500\n")
    assert (supply, cpu, points) == (pytest.approx(-3.2e-3), pytest.approx(12.0), 500)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(mmd.BenchError):
        mmd.read_edges(tmp_path / "absent.raw", 1.2)


def test_bench_sequence_counts_every_modulus_and_each_order_of_31_and_32():
    later = mmd.SEQUENCE[1:]
    assert set(later) == {29, 30, 31, 32}
    pairs = set(zip(mmd.SEQUENCE, mmd.SEQUENCE[1:]))
    assert {(31, 32), (32, 31), (31, 31)} <= pairs


def test_release_keeps_its_input_phase():
    periods = mmd.RELEASE / mmd.INPUT_PERIOD
    assert periods > 4
    assert (2.05e-9 - mmd.RELEASE) / mmd.INPUT_PERIOD == pytest.approx(round((2.05e-9 - mmd.RELEASE) / mmd.INPUT_PERIOD))
