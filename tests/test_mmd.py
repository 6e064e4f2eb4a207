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
    later = [modulus for _, sequence in mmd.SEGMENTS for modulus in sequence[1:]]
    assert set(later) == {29, 30, 31, 32}
    pairs = {pair for _, sequence in mmd.SEGMENTS for pair in zip(sequence, sequence[1:])}
    assert {(31, 32), (32, 31), (31, 31)} <= pairs
    assert (32, 32) not in pairs


def test_bench_releases_a_quarter_and_a_half_input_period_later():
    assert [phase for phase, _ in mmd.SEGMENTS] == [0.0, 0.25, 0.5]


SEGMENTS = [(0.0, [30, 29]), (0.25, [32, 31]), (0.5, [31, 30])]


def test_schedule_places_each_release_at_its_phase_after_a_hold():
    runs, stop = mmd.schedule(SEGMENTS, RELEASE)
    assert runs[0][0] is None and runs[0][1] == pytest.approx(RELEASE)
    for (phase, sequence), (start, release, counted) in zip(SEGMENTS, runs):
        assert counted == sequence
        offset = (release - RELEASE) / PERIOD
        assert offset - np.floor(offset + 1e-6) == pytest.approx(phase, abs=1e-6)
    for (_, release, sequence), (start, later, _) in zip(runs, runs[1:]):
        assert start == pytest.approx(release + sum(sequence) * PERIOD + mmd.TAIL)
        assert mmd.HOLD <= later - start < mmd.HOLD + PERIOD
    last_release, last_sequence = runs[-1][1], runs[-1][2]
    assert stop == pytest.approx(last_release + sum(last_sequence) * PERIOD + mmd.TAIL)


def test_schedule_refuses_bad_runs():
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([], RELEASE)
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([(0.0, [30]), (0.25, [])], RELEASE)
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([(0.0, [30]), (1.25, [30])], RELEASE)


def test_each_run_sets_its_first_modulus_as_rst_rises():
    runs, _ = mmd.schedule(SEGMENTS, RELEASE)
    changes = mmd.run_changes(runs)
    assert changes[0] == (0.0, 30)
    assert changes[2] == (pytest.approx(runs[1][0]), 32)
    assert changes[3] == (pytest.approx(runs[1][1] + mmd.REFERENCE_PERIOD / 2), 31)
    assert changes[4] == (pytest.approx(runs[2][0]), 31)
    assert [time for time, _ in changes] == sorted(time for time, _ in changes)


def test_reset_source_falls_at_each_release_and_rises_at_each_assert():
    runs, _ = mmd.schedule(SEGMENTS, RELEASE)
    points = mmd.reset_source(runs, 1.2).split("pwl(")[1].rstrip(")").split()
    times, levels = [float(x) for x in points[::2]], [float(x) for x in points[1::2]]
    assert times == sorted(times)
    falls = [times[k + 1] for k in range(len(times) - 1) if levels[k] > levels[k + 1]]
    rises = [times[k] for k in range(len(times) - 1) if levels[k] < levels[k + 1]]
    assert falls == pytest.approx([release + mmd.EDGE for _, release, _ in runs], abs=1e-14)
    assert rises == pytest.approx([start for start, _, _ in runs[1:]], abs=1e-14)
    assert levels[0] == 1.2 and levels[-1] == 0


def run_edges(offsets, counts=None):
    """Edges, releases and asserts of the runs of SEGMENTS, each first period off by offsets."""
    runs, _ = mmd.schedule(SEGMENTS, RELEASE)
    edges = []
    for (_, release, sequence), offset, own in zip(runs, offsets, counts or [None] * len(runs)):
        edges.extend(release + PERIOD * (np.cumsum(own or sequence) + offset))
    releases = [release for _, release, _ in runs]
    asserts = [start for start, _, _ in runs[1:]]
    return np.array(edges), releases, asserts


def test_runs_counted_each_from_its_own_release():
    edges, releases, asserts = run_edges([0.4, -0.6, 0.9])
    errors, periods = mmd.count_runs(edges, releases, asserts, SEGMENTS)
    assert errors == 0
    assert [counts[0] for counts in periods] == pytest.approx([30.4, 31.4, 31.9])
    assert [list(counts[1:]) for counts in periods] == [pytest.approx([29]), pytest.approx([31]), pytest.approx([30])]


def test_a_late_first_period_is_caught_in_the_first_run_and_in_the_last():
    for offsets in ([1.3, 0.0, 0.0], [0.0, 0.0, -1.3]):
        edges, releases, asserts = run_edges(offsets)
        assert mmd.count_runs(edges, releases, asserts, SEGMENTS)[0] == 1


def test_a_wrong_later_period_is_caught_in_any_run():
    edges, releases, asserts = run_edges([0, 0, 0], [None, [32, 30], None])
    assert mmd.count_runs(edges, releases, asserts, SEGMENTS)[0] == 1
    edges, releases, asserts = run_edges([0, 0, 0], [[30, 28], None, [31, 31]])
    assert mmd.count_runs(edges, releases, asserts, SEGMENTS)[0] == 2


def test_edges_while_rst_is_high_are_ignored_and_a_stray_one_after_a_run_counts():
    edges, releases, asserts = run_edges([0, 0, 0])
    during_reset = (asserts[0] + releases[1]) / 2
    errors = mmd.count_runs(np.sort(np.append(edges, during_reset)), releases, asserts, SEGMENTS)[0]
    assert errors == 0
    stray = asserts[0] - 0.5 * mmd.TAIL
    errors = mmd.count_runs(np.sort(np.append(edges, stray)), releases, asserts, SEGMENTS)[0]
    assert errors == 1


def test_a_run_without_edges_or_a_garbled_reset_fails():
    edges, releases, asserts = run_edges([0, 0, 0])
    silent = edges[(edges < asserts[0]) | (edges > releases[2])]
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(silent, releases, asserts, SEGMENTS)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(edges, releases[:2], asserts, SEGMENTS)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(edges, releases, asserts[:1], SEGMENTS)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(edges, releases, asserts[::-1], SEGMENTS)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(edges, [releases[0], np.nan, releases[2]], asserts, SEGMENTS)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(edges[::-1], releases, asserts, SEGMENTS)


def test_release_keeps_its_input_phase():
    periods = mmd.RELEASE / mmd.INPUT_PERIOD
    assert periods > 4
    assert (2.05e-9 - mmd.RELEASE) / mmd.INPUT_PERIOD == pytest.approx(round((2.05e-9 - mmd.RELEASE) / mmd.INPUT_PERIOD))
