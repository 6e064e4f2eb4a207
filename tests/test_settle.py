"""Settle bench: DTC gain fit, loop model for the run's length, alignment and figures."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import settle  # noqa: E402

T_VCO = 1 / 4.8e9
CODES = list(loop.DTC_CODES)


# DTC slope over one period

def test_linear_transfer_gives_its_slope_through_drift_and_order():
    lsb = 0.44e-12
    index = numpy.arange(len(CODES))
    delays = 1.5e-9 + lsb * numpy.array(CODES) + 0.05e-12 * index
    slope, span = loop.period_slope(CODES, delays, T_VCO)
    assert slope == pytest.approx(lsb, rel=1e-9)
    assert span == pytest.approx(T_VCO / lsb, rel=1e-9)


def test_bowed_transfer_gives_the_least_squares_line_of_the_period():
    # Against a dense even fit over the same span, the weighted fit of the sparse codes must
    # agree to 0.2 %, while the end-point slope of codes 0 and 512 is off by about 3 %.
    lsb, bow = 0.44e-12, -2e-16

    def transfer(code):
        return 1.5e-9 + lsb * code + bow * code ** 2

    slope, span = loop.period_slope(CODES, [transfer(c) for c in CODES], T_VCO)
    dense = numpy.linspace(0, span, 2001)
    reference = numpy.polyfit(dense, transfer(dense), 1)[0]
    assert slope == pytest.approx(reference, rel=2e-3)
    ends = (transfer(512) - transfer(0)) / 512
    assert abs(ends / reference - 1) > 0.02


def test_slope_of_reversed_sequence_is_the_same():
    delays = [1.5e-9 + 0.3e-12 * c + 1e-17 * c ** 2 for c in CODES]
    forward = loop.period_slope(CODES, delays, T_VCO)[0]
    backward = loop.period_slope(CODES[::-1], delays[::-1], T_VCO)[0]
    assert backward == pytest.approx(forward, rel=2e-3)


def test_slope_fails_on_bad_transfers():
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.period_slope(CODES, [1e-9 - 0.4e-12 * c for c in CODES], T_VCO)
    with pytest.raises(loop.BenchError, match="above the highest"):
        loop.period_slope(CODES, [1e-9 + 0.2e-12 * c for c in CODES], T_VCO)
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.period_slope(CODES, [float("nan")] * len(CODES), T_VCO)
    with pytest.raises(loop.BenchError, match="at least 4"):
        loop.period_slope([0, 100, 200], [1e-9, 1.04e-9, 1.08e-9], T_VCO)


class Waves:
    def __init__(self, time, **signals):
        self.time = time
        self.signals = signals

    def __getitem__(self, name):
        return self.signals[name]


def square(time, rises, width, vdd=1.2):
    high = numpy.zeros_like(time)
    for rise in rises:
        high[(time >= rise) & (time < rise + width)] = vdd
    return high


def test_delays_from_buffered_edge_to_hold():
    time = numpy.arange(0, 16e-9, 1e-12)
    edges = loop.reference_edges(2)
    clocks = [e + 0.23e-9 for e in edges]
    holds = [clocks[0] + 1.8e-9, clocks[1] + 2.0e-9]
    waves = Waves(time, ref_clk=square(time, clocks, 3e-9), hold=square(time, holds, 1e-9))
    delays = loop.dtc_delays(waves, 1.2, edges)
    assert delays == pytest.approx([1.8e-9, 2.0e-9], abs=2e-12)
    waves = Waves(time, ref_clk=square(time, clocks, 3e-9), hold=square(time, holds[:1], 1e-9))
    with pytest.raises(loop.BenchError, match="hold edge follows reference edge 1"):
        loop.dtc_delays(waves, 1.2, edges)


def test_input_delay_from_the_reference_input_to_ref_d():
    time = numpy.arange(0, 16e-9, 1e-12)
    edges = loop.reference_edges(2)
    inputs = [e + 0.01e-9 for e in edges]
    driven = [inputs[0] + 1.62e-9, inputs[1] + 1.71e-9]
    waves = Waves(time, ref_in=square(time, inputs, 3e-9), ref_d=square(time, driven, 1e-9))
    assert loop.input_delay(waves, 1.2, edges[1]) == pytest.approx(1.71e-9, abs=2e-12)
    assert loop.input_delay(waves, 1.2, edges[0]) == pytest.approx(1.62e-9, abs=2e-12)
    waves = Waves(time, ref_in=square(time, inputs, 3e-9), ref_d=square(time, driven[:1], 1e-9))
    with pytest.raises(loop.BenchError, match="no ref_d edge"):
        loop.input_delay(waves, 1.2, edges[1])
    with pytest.raises(loop.BenchError, match="0 reference input edges"):
        loop.input_delay(waves, 1.2, edges[1] + loop.T_REF / 2)


# loop model

def test_first_cycle_of_the_model_against_the_filter_step():
    charge, kvco = 1.9e-3, 140e6
    errors = settle.step_response(charge, kvco, 4.8e9, 2)
    q = charge * settle.START_ERROR
    total = settle.C1 + settle.C2
    tau = settle.R1 * settle.C1 * settle.C2 / total
    area = q / settle.C2 * (settle.C2 / total * loop.T_REF
                            + settle.C1 / total * tau * (1 - math.exp(-loop.T_REF / tau)))
    assert errors[1] - errors[0] == pytest.approx(-kvco * area / 4.8e9, rel=0.01)


def test_model_is_linear_and_corrects_both_signs():
    up = settle.step_response(1.9e-3, 140e6, 4.8e9, 40)
    down = settle.step_response(1.9e-3, 140e6, 4.8e9, 40, start=-2 * settle.START_ERROR)
    assert down == pytest.approx(-2 * up, rel=1e-9)
    assert abs(up[10]) < 0.5 * settle.START_ERROR


def test_model_rejects_a_missing_gain():
    with pytest.raises(ValueError, match="positive"):
        settle.step_response(0.0, 140e6, 4.8e9, 10)


def test_settled_cycle():
    errors = numpy.array([10, 5, -2.5, 0.5, -1.5, 0.9, 0.2, -0.1]) * 1e-12
    assert settle.settled_cycle(errors) == 3
    assert settle.settled_cycle(errors, bound=1e-12) == 5
    assert settle.settled_cycle(numpy.zeros(4)) == 0
    assert settle.settled_cycle(numpy.array([0.1, 2.5]) * 1e-12) == 2


def test_run_length_adds_the_window_and_stops_at_the_longest():
    cycles, settled = settle.run_cycles(1.9e-3, 140e6, 4.8e9)
    assert cycles == settled + settle.MODEL_LAG + settle.WINDOW
    assert 5 <= settled <= 15
    slow, _ = settle.run_cycles(0.2e-3, 20e6, 4.8e9)
    assert slow == int(settle.LONGEST / loop.T_REF)


# alignment

def tank_wave(time, amplitude=0.8, frequency=4.8e9):
    return amplitude * numpy.sin(2 * math.pi * frequency * time)


def test_held_phase_near_a_rising_and_a_falling_crossing():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    tank = tank_wave(time)
    rising = 10 * T_VCO
    for offset in (7e-12, -12e-12):
        instant = rising + offset
        held = 0.8 * math.sin(2 * math.pi * 4.8e9 * instant)
        assert settle.held_phase(time, tank, held, instant + 30e-12) == pytest.approx(offset, abs=0.05e-12)
    falling = rising + T_VCO / 2 + 5e-12
    held = 0.8 * math.sin(2 * math.pi * 4.8e9 * falling)
    phase = settle.held_phase(time, tank, held, falling + 30e-12)
    assert phase == pytest.approx(5e-12 - T_VCO / 2, abs=0.05e-12)


def test_held_phase_fails_beyond_the_amplitude():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(loop.BenchError, match="never reaches"):
        settle.held_phase(time, tank_wave(time), 0.9, 0.5e-9)


def test_hold_lag_step_lands_the_hold_on_lag_and_target_after_the_nearest_crossing():
    zeros = 1e-9 + T_VCO * numpy.arange(40)
    for hold in (zeros[20] + 5e-12, zeros[20] + 0.45 * T_VCO, zeros[20] + 0.55 * T_VCO, zeros[20] - 0.3 * T_VCO):
        shift = settle.hold_lag_shift(hold, zeros)
        moved = hold + shift
        after = moved - settle.HOLD_LAG - settle.START_ERROR
        assert numpy.min(numpy.abs(zeros - after)) == pytest.approx(0.0, abs=1e-18)
        assert abs(shift) <= T_VCO / 2 + 1e-15
    # a longer lag moves the edge later by the difference
    hold = zeros[10] + 40e-12
    assert settle.hold_lag_shift(hold, zeros, lag=24e-12) - settle.hold_lag_shift(hold, zeros, lag=14e-12) \
        == pytest.approx(10e-12, abs=1e-18)
    with pytest.raises(loop.BenchError, match="no rising tank crossing"):
        settle.hold_lag_shift(hold, [])


def test_dtc_code_follows_the_accumulator():
    channel = loop.Channel(30.72)
    # residue one at edge 0, then 1 - 0.72 of it, times gain / 4
    assert settle.dtc_code(channel, 3271, 0) == 818
    assert settle.dtc_code(channel, 3271, 1) == 229
    assert settle.dtc_code(channel, 3271, 2) == round((1 - (2 * 0.72 - 1)) * 3271 / 4)
    assert settle.dtc_code(channel, 4095, 0) == 1023


def test_hold_delays_from_the_line_through_the_dtc_deck():
    codes = list(loop.DTC_CODES)
    lead = [0] * 8
    edges = loop.reference_edges(len(lead) + len(codes))
    time = numpy.arange(0, edges[-1] + loop.T_REF / 2, 1e-12)
    delay = lambda code: 1.61e-9 + 0.25e-12 * code
    holds = [edge + delay(code) for edge, code in zip(edges, lead + codes)]
    line = settle.hold_delays(Waves(time, hold=square(time, holds, 1.5e-9)), 1.2, codes)
    assert line(229) == pytest.approx(delay(229), abs=1.5e-12)
    assert line(818) == pytest.approx(delay(818), abs=1.5e-12)
    # the lead edges at a longer delay are left out
    holds[:len(lead)] = [edge + delay(0) + 40e-12 for edge in edges[:len(lead)]]
    line = settle.hold_delays(Waves(time, hold=square(time, holds, 1.5e-9)), 1.2, codes)
    assert line(0) == pytest.approx(delay(0), abs=1.5e-12)
    with pytest.raises(loop.BenchError, match="no hold edge follows edge 17"):
        settle.hold_delays(Waves(time, hold=square(time, holds[:-1], 1.5e-9)), 1.2, codes)


def test_first_shift_lands_the_hold_on_lag_and_target_after_a_whole_period():
    f_vco = loop.Channel(30.72).f_vco
    for delay in (1.5353e-9, 1.6715e-9, 1.8776e-9):
        shift = settle.first_shift(delay, f_vco)
        hold = loop.reference_edges(settle.LOCK_EDGE + 1, shift)[settle.LOCK_EDGE] + delay
        instant = (hold - settle.FIRST_LAG - settle.START_ERROR) * f_vco
        assert instant == pytest.approx(round(instant), abs=1e-6)
        assert abs(shift) <= 0.5 / f_vco + 1e-15


class Tank:
    """probe_run stand-in: rising crossings every period and a sampler whose hold edge follows the
    instant that it holds by lag at zero shift, the instant moving by follow per second of edge.
    The first of the two samples lies spread ahead of the lock sample."""

    def __init__(self, hold_at, lag, follow=1.0, spread=0.0):
        self.hold_at, self.lag, self.follow, self.spread, self.labels = hold_at, lag, follow, spread, []
        self.zeros = 20e-9 + T_VCO * numpy.arange(-10, 10)

    def phase(self, shift):
        instant = self.hold_at - self.lag + self.follow * shift
        return instant - self.zeros[numpy.argmin(numpy.abs(self.zeros - instant))]

    def sample(self, shift):
        phase = self.phase(shift)
        share = math.sin(2 * math.pi * phase / T_VCO)
        return settle.Sample(self.hold_at + shift, share, self.zeros,
                             phase if abs(share) < settle.NEAR_CROSSING else None)

    def __call__(self, corner, common, step, label, shift, delay=None):
        self.labels.append(label)
        return [self.sample(shift - self.spread / self.follow), self.sample(shift)], 0.84e-9


def test_align_lands_the_start_error_for_a_lag_either_side_of_the_guess(monkeypatch):
    for lag in (27e-12, 12e-12, settle.HOLD_LAG):
        tank = Tank(20e-9 + lag + settle.START_ERROR, lag)
        monkeypatch.setattr(settle, "probe_run", tank)
        shift, pulse = settle.align(None, {}, 12e-12, -lag + settle.HOLD_LAG)
        assert tank.phase(shift) == pytest.approx(settle.START_ERROR, abs=1e-15)
        assert pulse == pytest.approx(0.84e-9)
        # a guess that is right needs no second correction
        assert tank.labels == (["align0"] if lag == settle.HOLD_LAG else ["align0", "align1"])


def test_align_steps_by_the_hold_lag_when_the_first_sample_misses_the_crossing(monkeypatch):
    tank = Tank(20e-9 + 0.3 * T_VCO, settle.HOLD_LAG)
    monkeypatch.setattr(settle, "probe_run", tank)
    shift, _ = settle.align(None, {}, 12e-12, 0.0)
    assert tank.phase(shift) == pytest.approx(settle.START_ERROR, abs=1e-15)
    assert tank.labels == ["align0", "align1"]


def test_align_follows_an_instant_that_moves_less_or_more_than_the_edge(monkeypatch):
    for follow, lag in ((0.67, 28e-12), (1.36, 12e-12)):
        tank = Tank(20e-9 + 0.3 * T_VCO, lag, follow)
        monkeypatch.setattr(settle, "probe_run", tank)
        shift, _ = settle.align(None, {}, 12e-12, 0.0)
        assert tank.phase(shift) == pytest.approx(settle.START_ERROR, abs=1e-15)
        assert tank.labels[:3] == ["align0", "align1", "align2"]


def test_first_correction_takes_the_move_between_the_two_samples_of_the_run(monkeypatch):
    # 8 ps off at a move of 1.36 per picosecond: one run checks the correction
    tank = Tank(20e-9 + settle.HOLD_LAG + settle.START_ERROR, settle.HOLD_LAG - 8e-12 / 1.36, 1.36, 7e-12)
    monkeypatch.setattr(settle, "probe_run", tank)
    shift, _ = settle.align(None, {}, 12e-12, 0.0)
    assert tank.phase(shift) == pytest.approx(settle.START_ERROR, abs=1e-15)
    assert tank.labels == ["align0", "align1"]


def test_sample_gain_needs_two_samples_apart_near_a_crossing():
    zeros = T_VCO * numpy.arange(10)
    near = lambda offset, phase: settle.Sample(zeros[5] + offset, 0.2, zeros, phase)
    assert settle.sample_gain([near(20e-12, 3e-12), near(27e-12, 12e-12)]) == pytest.approx(9 / 7)
    assert settle.sample_gain([near(20e-12, 3e-12), near(21e-12, 4.4e-12)]) == 1.0
    assert settle.sample_gain([near(20e-12, None), near(27e-12, 12e-12)]) == 1.0
    # a move beyond the bounds is clipped
    assert settle.sample_gain([near(20e-12, 0.0), near(25e-12, -5e-12)]) == settle.FOLLOW[0]


def test_align_fails_when_the_sample_lies_far_from_a_crossing(monkeypatch):
    # a first sample at a peak, and a lag 70 ps off the guess that leaves it near a trough after
    # the hold-lag step
    lag = settle.HOLD_LAG + 70e-12
    monkeypatch.setattr(settle, "probe_run", Tank(20e-9 + T_VCO / 4 + lag, lag))
    with pytest.raises(loop.BenchError, match="too far from a crossing"):
        settle.align(None, {}, 12e-12, 0.0)


# figures

def test_tune_change_over_ripple():
    time = numpy.arange(0, 400e-9, 10e-12)
    vtune = 0.6 + 1e3 * time + 2e-3 * numpy.sin(2 * math.pi * 9.6e9 * time)
    change = settle.tune_change(time, vtune, 100e-9, 300e-9)
    assert change == pytest.approx(0.2e-3, rel=0.02)
    with pytest.raises(Exception, match="not inside"):
        settle.tune_change(time, vtune, 2e-9, 300e-9)


def test_run_statistics_and_a_missing_line():
    text = ("Total analysis time (seconds) = 812.5\nTransient timepoints = 70123\n"
            "Transient iterations = 190000\nTransient iterations for the last time point = 0\n")
    figures = settle.run_statistics(text)
    assert figures == {"Transient timepoints": 70123, "Transient iterations": 190000, "Total analysis time": 812.5}
    with pytest.raises(loop.BenchError, match="Transient timepoints"):
        settle.run_statistics("Total analysis time (seconds) = 1\n")


def test_channel_from_argument_environment_or_default(monkeypatch):
    monkeypatch.delenv(loop.RATIO_VARIABLE, raising=False)
    assert loop.channel_ratio([]) == 30.72
    monkeypatch.setenv(loop.RATIO_VARIABLE, "29.952")
    assert loop.channel_ratio([]) == 29.952
    assert loop.channel_ratio(["--ratio", "31.488"]) == 31.488
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.channel_ratio(["--ratio", "4.8GHz"])
    with pytest.raises(loop.BenchError, match="outside"):
        loop.channel_ratio(["--ratio", "32.5"])
    with pytest.raises(loop.BenchError, match="needs a value"):
        loop.channel_ratio(["--ratio"])


# trim of the behavioural tank

def test_oscillator_fit_recovers_a_known_tuning_curve():
    curve = lambda v: 4.8e9 + 130e6 * (v - 0.6) + 40e6 * (v - 0.6) ** 2
    runs = [(v, curve(v), 1.1 - 0.1 * k, 0.55 + 0.01 * k) for k, v in enumerate((0.42, 0.48, 0.54))]
    fit = loop.oscillator_fit(runs, 4.8e9)
    assert fit["f1"] == pytest.approx(130e6, rel=1e-6)
    assert fit["f2"] == pytest.approx(40e6, rel=1e-6)
    assert fit["amplitude"] == pytest.approx(1.0)
    assert fit["common"] == pytest.approx(0.56)
    tune = loop.fitted_vtune(fit, curve(0.5), 0.42, 0.54)
    assert tune == pytest.approx(0.5, abs=1e-9)
    assert loop.fitted_vtune(loop.oscillator_fit(runs[::-1], 4.8e9), curve(0.5), 0.42, 0.54) == pytest.approx(0.5)


def test_oscillator_fit_fails_on_bad_runs():
    with pytest.raises(loop.BenchError, match="two vtunes"):
        loop.oscillator_fit([(0.5, 4.8e9, 1.0, 0.6)], 4.8e9)
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.oscillator_fit([(0.4, 4.81e9, 1.0, 0.6), (0.5, 4.80e9, 1.0, 0.6)], 4.8e9)
    with pytest.raises(loop.BenchError, match="not all positive"):
        loop.oscillator_fit([(0.4, float("nan"), 1.0, 0.6), (0.5, 4.80e9, 1.0, 0.6)], 4.8e9)
    fit = loop.oscillator_fit([(0.4, 4.79e9, 1.0, 0.6), (0.5, 4.80e9, 1.0, 0.6)], 4.8e9)
    with pytest.raises(loop.BenchError, match="does not reach"):
        loop.fitted_vtune(fit, 4.9e9, 0.4, 0.5)


def test_second_fit_point_mirrors_the_band_run_about_the_channel():
    assert settle.mirrored_vtune(0.475, 0.604) == pytest.approx(0.733)
    assert settle.mirrored_vtune(0.583, 0.488) == pytest.approx(0.393)
    # at least FIT_SPAN from the channel, and at most MIRROR_SPAN
    assert settle.mirrored_vtune(0.60, 0.61) == pytest.approx(0.61 + settle.FIT_SPAN)
    assert settle.mirrored_vtune(0.61, 0.60) == pytest.approx(0.60 - settle.FIT_SPAN)
    assert settle.mirrored_vtune(0.30, 0.80) == pytest.approx(0.80 + settle.MIRROR_SPAN)


def test_mirrored_points_give_the_local_slope_of_a_bowed_curve():
    curve = lambda v: 4.8e9 + 150e6 * (v - 0.6) - 200e6 * (v - 0.6) ** 2
    band_run, target = 0.45, 0.57
    second = settle.mirrored_vtune(band_run, target)
    fit = loop.oscillator_fit([(band_run, curve(band_run), 1.0, 0.5), (second, curve(second), 1.0, 0.5)], 4.8e9)
    assert fit["f1"] == pytest.approx(150e6 - 400e6 * (target - 0.6), rel=1e-9)


class State:
    def __init__(self, nodes):
        self.nodes = nodes


class Folder:
    def __init__(self, path):
        self.dir = path


def test_start_file_holds_the_mean_of_the_free_runs(tmp_path):
    nodes = loop.COUPLING_NODES["outbuf"]
    first = State({node: 0.5 + 0.1 * k for k, node in enumerate(nodes)} | {"xpll.xvco.gate_1p": 0.3})
    second = State({node: 0.7 + 0.1 * k for k, node in enumerate(nodes)})
    text = settle.start_file(Folder(tmp_path), [first, second]).read_text()
    for k, node in enumerate(nodes):
        assert f".ic v({node})={0.6 + 0.1 * k:.6f}" in text
    assert "xvco" not in text
    with pytest.raises(loop.BenchError, match="lacks a coupling node"):
        settle.start_file(Folder(tmp_path), [first, State({nodes[0]: 0.5})])


def test_settle_deck_asks_for_the_transistor_tolerance(tmp_path, monkeypatch):
    asked = {}

    def fake_deck(corner, path, **settings):
        asked.update(settings)
        return path.with_suffix(".raw")

    monkeypatch.setattr(loop, "loop_deck", fake_deck)
    assert settle.settle_deck(None, tmp_path / "loop.sp", step=12e-12) == tmp_path / "loop.raw"
    assert asked == {"transistor_tolerance": True, "step": 12e-12}


def test_free_runs_step_the_band_on_short_runs_and_fit_at_the_last(monkeypatch):
    # band 9 runs 100 MHz slow at 0.6 V, so vtune would need 1.27 V; band 8 is 20 MHz slow
    channel = loop.Channel(30.72)
    frequencies = {9: channel.f_vco - 100e6, 8: channel.f_vco - 20e6}
    calls = []

    def fake_band(corner, band, vtune):
        calls.append(("short", band))
        return frequencies[band] + 3e6

    def fake_point(corner, label, band, vtune):
        calls.append((label, band, round(vtune, 4)))
        frequency = frequencies[band] if label.startswith("band") else channel.f_vco
        return (vtune, frequency, 1.0, 0.45), f"state {label}"

    monkeypatch.setattr(settle, "band_frequency", fake_band)
    monkeypatch.setattr(settle, "free_point", fake_point)
    band, points, states = settle.free_runs(None, channel, 9, 0.6, 150e6)
    assert band == 8
    assert [call[:2] for call in calls] == [("short", 9), ("short", 8), ("band8", 8), ("fit", 8)]
    # the second point mirrors the long run's vtune for the channel, not the short run's
    assert calls[-1][2] == pytest.approx(settle.mirrored_vtune(0.6, 0.6 + 20e6 / 150e6), abs=1e-4)
    assert points[0][1] == pytest.approx(channel.f_vco - 20e6)
    assert states == ["state band8", "state fit"]


def test_free_runs_fail_when_no_band_reaches_the_channel(monkeypatch):
    channel = loop.Channel(30.72)
    monkeypatch.setattr(settle, "band_frequency", lambda corner, band, vtune: channel.f_vco - 500e6)
    with pytest.raises(loop.BenchError, match="after 4 bands"):
        settle.free_runs(None, channel, 9, 0.6, 150e6)
