"""Checks of the divider bench's release schedule, its period counting and its sources."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mmd_bench", ROOT / "benches" / "mmd.py")
mmd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mmd)

PERIOD = mmd.INPUT_PERIOD
EDGE = 2e-9
LATENCY = 3 * PERIOD + 40e-12       # synchronised release after the DTC edge
SEQUENCE = [30, 29, 32, 31, 32, 31, 29, 30]
TANK = np.arange(0, 400) * PERIOD + 7e-12


def outputs_for(counts, synchronised, lag=2.3):
    """Edges of a divider that counts counts from synchronised, lag input periods behind."""
    return synchronised + PERIOD * (np.cumsum(counts) + lag)


def test_perfect_divider_has_no_errors_and_its_delays_are_read():
    synchronised = EDGE + LATENCY
    outputs = outputs_for(SEQUENCE, synchronised)
    errors, counts, latency, release, divider = mmd.count_release(outputs, EDGE, synchronised, TANK, SEQUENCE)
    assert errors == 0
    assert latency == pytest.approx(2.3)
    assert counts[1:] == pytest.approx(SEQUENCE[1:])
    assert release == pytest.approx(outputs[0] - EDGE)
    first_tank = TANK[TANK > EDGE][0]
    assert divider == pytest.approx(outputs[0] - first_tank - 30 * PERIOD)
    # 2 ns lies 0.6 periods past a tank edge, so the first one after it is 0.4 periods later
    assert first_tank - EDGE == pytest.approx(((-EDGE + 7e-12) / PERIOD) % 1 * PERIOD)


def test_one_period_short_and_one_long_are_both_caught():
    synchronised = EDGE + LATENCY
    for index, change in ((3, -1), (5, +1)):
        counts = list(SEQUENCE)
        counts[index] += change
        assert mmd.count_release(outputs_for(counts, synchronised), EDGE, synchronised, TANK, SEQUENCE)[0] == 1
    counts = list(SEQUENCE)
    counts[2] -= 1
    counts[6] += 1
    assert mmd.count_release(outputs_for(counts, synchronised), EDGE, synchronised, TANK, SEQUENCE)[0] == 2


def test_missing_and_extra_edges_count():
    synchronised = EDGE + LATENCY
    outputs = outputs_for(SEQUENCE, synchronised)
    assert mmd.count_release(outputs[:-2], EDGE, synchronised, TANK, SEQUENCE)[0] == 2
    glitch = np.sort(np.append(outputs, outputs[3] + 3 * PERIOD))
    assert mmd.count_release(glitch, EDGE, synchronised, TANK, SEQUENCE)[0] >= 2


def test_missing_or_garbled_edges_fail():
    synchronised = EDGE + LATENCY
    outputs = outputs_for(SEQUENCE, synchronised)
    with pytest.raises(mmd.MeasureError):
        mmd.count_release([], EDGE, synchronised, TANK, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_release(outputs, EDGE, synchronised, TANK, [])
    garbled = outputs.copy()
    garbled[4] = np.nan
    with pytest.raises(mmd.MeasureError):
        mmd.count_release(garbled, EDGE, synchronised, TANK, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_release(outputs[::-1], EDGE, synchronised, TANK, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_release(outputs, EDGE, float("nan"), TANK, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_release(outputs, synchronised + 1e-12, synchronised, TANK, SEQUENCE)
    with pytest.raises(mmd.MeasureError):
        mmd.count_release(outputs, EDGE, synchronised, TANK[TANK < EDGE], SEQUENCE)


def test_loop_phase_from_the_hold_delay():
    # a hold edge 330 ps after the DTC edge lands 20 ps after a crossing when the DTC edge comes
    # 310 ps, 1.643 periods, before it, so 0.357 of a period after the crossing before that
    assert mmd.loop_phase(330e-12, hold_lag=20e-12) == pytest.approx(1 - (310e-12 / PERIOD) % 1)
    assert mmd.loop_phase(10e-12, hold_lag=20e-12) == pytest.approx(10e-12 / PERIOD)
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(mmd.MeasureError):
            mmd.loop_phase(bad)


def test_eight_phases_start_at_the_loop_phase_an_eighth_apart():
    phases = mmd.release_phases(0.9)
    assert phases[0] == pytest.approx(0.9)
    assert phases[1] == pytest.approx(0.025)
    assert len(phases) == 8 == len(mmd.SEQUENCES)
    steps = np.diff(np.unwrap(np.array(phases) * 2 * np.pi)) / (2 * np.pi)
    assert steps == pytest.approx([0.125] * 7)
    with pytest.raises(mmd.MeasureError):
        mmd.release_phases(float("nan"))


def test_bench_sequences_count_every_modulus_and_each_order_of_31_and_32():
    firsts = [sequence[0] for sequence in mmd.SEQUENCES]
    assert sorted(firsts) == [29, 29, 30, 30, 31, 31, 32, 32]
    later = [modulus for sequence in mmd.SEQUENCES for modulus in sequence[1:]]
    assert set(later) == {29, 30, 31, 32}
    pairs = {pair for sequence in mmd.SEQUENCES for pair in zip(sequence, sequence[1:])}
    assert {(31, 32), (32, 31), (31, 31)} <= pairs
    assert (32, 32) not in pairs


PHASES = [0.3, 0.55, 0.8]
SEQUENCES = [[30, 29], [32, 31], [31, 30]]


def test_schedule_places_each_dtc_edge_at_its_phase_after_the_reset():
    runs, stop = mmd.schedule(PHASES, SEQUENCES)
    assert runs[0][0] is None
    for phase, sequence, (asserted, fall, edge, counted) in zip(PHASES, SEQUENCES, runs):
        assert counted == sequence
        assert (edge / PERIOD) % 1 == pytest.approx(phase, abs=1e-6)
        assert edge - fall == pytest.approx(mmd.LEAD)
        if asserted is not None:
            assert mmd.HOLD <= fall - asserted < mmd.HOLD + PERIOD
    for (_, _, edge, sequence), (later, _, _, _) in zip(runs, runs[1:]):
        assert later == pytest.approx(edge + mmd.START + sum(sequence) * PERIOD + mmd.TAIL)
    assert stop == pytest.approx(runs[-1][2] + mmd.START + sum(SEQUENCES[-1]) * PERIOD + mmd.TAIL)


def test_schedule_refuses_bad_runs():
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([], [])
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([0.0, 0.25], [[30], []])
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([0.0, 1.25], [[30], [30]])
    with pytest.raises(mmd.MeasureError):
        mmd.schedule([0.0], [[30], [31]])


def test_moduli_change_as_rst_rises_and_half_a_reference_period_into_each_count():
    runs, _ = mmd.schedule(PHASES, SEQUENCES)
    changes = mmd.modulus_changes(runs)
    assert changes[0] == (0.0, 30)
    assert changes[1] == (pytest.approx(runs[0][2] + mmd.START + mmd.REFERENCE_PERIOD / 2), 29)
    assert changes[2] == (pytest.approx(runs[1][0]), 32)
    assert changes[4] == (pytest.approx(runs[2][0]), 31)
    assert [time for time, _ in changes] == sorted(time for time, _ in changes)


def test_bit_sources_hold_the_moduli():
    lines = mmd.bit_sources([(0.0, 30), (3e-9, 29), (9e-9, 32)], 1.2)
    bit_0 = next(line for line in lines if line.startswith("vmod_0 "))
    bit_5 = next(line for line in lines if line.startswith("vmod_5 "))
    # 30 = 011110, 29 = 011101, 32 = 100000
    assert bit_0.split("pwl(")[1].split()[:2] == ["0", "0.0"]
    assert "3.00000e-09 0.0 3.05000e-09 1.2" in bit_0
    assert "9.00000e-09 0.0 9.05000e-09 1.2" in bit_5


def pwl_times(line):
    points = line.split("pwl(")[1].rstrip(")").split()
    return [float(x) for x in points[::2]], [float(x) for x in points[1::2]]


def test_reset_falls_before_each_dtc_edge_and_rises_at_each_assert():
    runs, _ = mmd.schedule(PHASES, SEQUENCES)
    times, levels = pwl_times(mmd.reset_source(runs, 1.2))
    assert times == sorted(times)
    falls = [times[k + 1] for k in range(len(times) - 1) if levels[k] > levels[k + 1]]
    rises = [times[k] for k in range(len(times) - 1) if levels[k] < levels[k + 1]]
    assert falls == pytest.approx([fall + mmd.EDGE for _, fall, _, _ in runs], abs=1e-14)
    assert rises == pytest.approx([asserted for asserted, _, _, _ in runs[1:]], abs=1e-14)
    assert levels[0] == 1.2 and levels[-1] == 0


def test_dtc_edges_repeat_each_reference_period_until_the_next_assert():
    runs, stop = mmd.schedule(PHASES, SEQUENCES)
    edges = mmd.reference_edges(runs, stop)
    for (_, _, edge, _), end in zip(runs, [run[0] for run in runs[1:]] + [stop]):
        own = [time for time in edges if edge <= time < end]
        assert own[0] == pytest.approx(edge)
        assert np.diff(own) == pytest.approx([mmd.REFERENCE_PERIOD] * (len(own) - 1))
        assert own[-1] + mmd.REF_HIGH + mmd.EDGE < end <= own[-1] + mmd.REFERENCE_PERIOD + mmd.REF_HIGH + mmd.EDGE
    times, levels = pwl_times(mmd.reference_source(edges, 1.2, 40e-12))
    rises = [times[k + 1] for k in range(len(times) - 1) if levels[k] < levels[k + 1]]
    assert rises == pytest.approx([edge - 40e-12 + mmd.EDGE / 2 for edge in edges], abs=1e-14)


def divider_rises(release, early=0.0):
    """Rises of the first divide-by-2 from release on, the first early input periods off its grid."""
    rises = release + 2 * PERIOD * np.arange(40)
    rises[0] -= early * PERIOD
    rises[1] += 0.5 * early * PERIOD
    return rises


def run_waves(lags, counts=None, latency=LATENCY, early=0.0):
    """Waves of the runs of SEQUENCES, each counting from its synchronised release with its own lag."""
    runs, _ = mmd.schedule(PHASES, SEQUENCES)
    outputs, synchronised = [], []
    for (_, _, edge, sequence), lag, own in zip(runs, lags, counts or [None] * len(runs)):
        release = edge + latency
        synchronised.extend(divider_rises(release, early)[divider_rises(release) < edge + sum(sequence) * PERIOD])
        outputs.extend(outputs_for(own or sequence, release, lag))
    falls = [fall for _, fall, _, _ in runs]
    asserts = [asserted for asserted, _, _, _ in runs[1:]]
    references = [edge for _, _, edge, _ in runs]
    tank = np.arange(0, 2000) * PERIOD
    return np.array(outputs), falls, asserts, references, synchronised, tank


def test_runs_counted_each_from_its_own_synchronised_release():
    waves = run_waves([2.3, 2.3, 2.3])
    errors, results = mmd.count_runs(*waves, SEQUENCES)
    assert errors == 0
    assert [result[2] for result in results] == pytest.approx([2.3, 2.3, 2.3])
    assert [list(result[1][1:]) for result in results] == [pytest.approx([29]), pytest.approx([31]),
                                                           pytest.approx([30])]


def test_first_divide_by_2_edges_off_the_grid_do_not_move_the_release():
    waves = run_waves([2.3, 2.3, 2.3], early=0.6)
    errors, results = mmd.count_runs(*waves, SEQUENCES)
    assert errors == 0
    assert [result[2] for result in results] == pytest.approx([2.3, 2.3, 2.3])


def test_grid_start_reads_the_settled_edges():
    release = 3e-9
    assert mmd.grid_start(divider_rises(release, early=0.6)) == pytest.approx(release)
    assert mmd.grid_start(divider_rises(release) + 0.4 * PERIOD) == pytest.approx(release + 0.4 * PERIOD)
    with pytest.raises(mmd.MeasureError):
        mmd.grid_start(divider_rises(release)[:mmd.SETTLED_RISE + mmd.GRID_RISES - 1])
    wandering = divider_rises(release)
    wandering[mmd.SETTLED_RISE + 4:] += 0.5 * PERIOD
    with pytest.raises(mmd.MeasureError):
        mmd.grid_start(wandering)


def test_a_first_period_off_the_loop_phase_is_caught_either_way():
    for lags in ([2.3, 3.3, 2.3], [2.3, 2.3, 1.3], [3.3, 2.3, 2.3]):
        waves = run_waves(lags)
        assert mmd.count_runs(*waves, SEQUENCES)[0] in (1, 2)
    assert mmd.count_runs(*run_waves([2.3, 2.5, 2.1]), SEQUENCES)[0] == 0
    assert mmd.count_runs(*run_waves([2.3, 2.6, 2.0]), SEQUENCES)[0] == 2


def test_a_wrong_later_period_is_caught_in_any_run():
    waves = run_waves([2.3] * 3, [None, [32, 30], None])
    assert mmd.count_runs(*waves, SEQUENCES)[0] == 1
    waves = run_waves([2.3] * 3, [[30, 28], None, [31, 31]])
    assert mmd.count_runs(*waves, SEQUENCES)[0] == 2


def test_edges_while_rst_is_high_are_ignored():
    outputs, falls, asserts, references, synchronised, tank = run_waves([2.3] * 3)
    during_reset = (asserts[0] + falls[1]) / 2
    errors = mmd.count_runs(np.sort(np.append(outputs, during_reset)), falls, asserts, references,
                            synchronised, tank, SEQUENCES)[0]
    assert errors == 0


def test_a_run_without_release_or_edges_or_a_garbled_reset_fails():
    outputs, falls, asserts, references, synchronised, tank = run_waves([2.3] * 3)
    silent = outputs[(outputs < asserts[0]) | (outputs > falls[2])]
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(silent, falls, asserts, references, synchronised, tank, SEQUENCES)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(outputs, falls, asserts, references, synchronised[:20], tank, SEQUENCES)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(outputs, falls[:2], asserts, references, synchronised, tank, SEQUENCES)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(outputs, falls, asserts[:1], references, synchronised, tank, SEQUENCES)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(outputs, falls, asserts[::-1], references, synchronised, tank, SEQUENCES)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(outputs, [falls[0], np.nan, falls[2]], asserts, references, synchronised, tank, SEQUENCES)
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(outputs[::-1], falls, asserts, references, synchronised, tank, SEQUENCES)


def test_log_without_figures_fails():
    with pytest.raises(mmd.BenchError):
        mmd.read_log("Transient timepoints = 500\n")
    with pytest.raises(mmd.BenchError):
        mmd.read_log("supply -3.2e-03\n")
    with pytest.raises(mmd.BenchError):
        mmd.read_log("supply -3.2e-03\nTransient timepoints = 500\ntimestep too small\n")
    assert mmd.read_log("supply -3.2e-03\nTransient timepoints = 500\n") == (pytest.approx(-3.2e-3), 500)
    stepped = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
    assert mmd.read_log(stepped + "supply -3.2e-03\nTransient timepoints = 500\n")[1] == 500
    with pytest.raises(mmd.BenchError):
        mmd.read_log("Warning: source stepping failed\nsupply -3.2e-03\nTransient timepoints = 500\n")


def ramp(time, at, width=20e-12):
    return 1.2 * np.clip((time - at) / width + 0.5, 0, 1)


def test_hold_delays_from_known_edges():
    time = np.linspace(0, 3e-9, 3001)
    buffer_delay, hold_delay = mmd.hold_delays(time, ramp(time, 1.08e-9), ramp(time, 1.39e-9), 1.2, 1e-9)
    assert buffer_delay == pytest.approx(80e-12, abs=0.5e-12)
    assert hold_delay == pytest.approx(310e-12, abs=0.5e-12)
    with pytest.raises(mmd.MeasureError):
        mmd.hold_delays(time, ramp(time, 1.39e-9), ramp(time, 1.08e-9), 1.2, 1e-9)
    with pytest.raises(mmd.MeasureError):
        mmd.hold_delays(time, ramp(time, 1.08e-9), np.zeros_like(time), 1.2, 1e-9)


def test_missing_raw_files_fail(tmp_path):
    with pytest.raises(mmd.BenchError):
        mmd.read_edges(tmp_path / "absent.raw", 1.2)
    with pytest.raises(mmd.BenchError):
        mmd.read_hold(tmp_path / "absent.raw", 1.2, 1e-9)


def test_a_second_deck_is_held_to_the_first_decks_latency():
    waves = run_waves([3.3, 3.3, 3.3])
    assert mmd.count_runs(*waves, SEQUENCES)[0] == 0
    assert mmd.count_runs(*waves, SEQUENCES, reference=2.3)[0] == 3
    assert mmd.count_runs(*waves, SEQUENCES, reference=3.3)[0] == 0
    with pytest.raises(mmd.MeasureError):
        mmd.count_runs(*waves, SEQUENCES, reference=float("nan"))


def test_supply_of_two_decks_weighted_by_their_spans():
    assert mmd.mean_supply([(-4e-3, 0.0, 30e-9), (-6e-3, 0.0, 10e-9)]) == pytest.approx(-4.5e-3)
    assert mmd.mean_supply([(-6e-3, 0.0, 10e-9), (-4e-3, 0.0, 30e-9)]) == pytest.approx(-4.5e-3)
    assert mmd.mean_supply([(-5e-3, 2e-9, 12e-9)]) == pytest.approx(-5e-3)
    for garbled in ([], [(-5e-3, 12e-9, 2e-9)], [(-5e-3, 1e-9, 30e-9), (-4e-3, 3e-9, 3e-9)]):
        with pytest.raises(mmd.BenchError):
            mmd.mean_supply(garbled)
