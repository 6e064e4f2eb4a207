"""Helpers of the loop benches: channel word, reference edges, tuning points and figures."""

import json
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import burst  # noqa: E402
import loop  # noqa: E402

POINTS = [(0.3, 4.70e9, 0.9), (0.45, 4.73e9, 0.9), (0.6, 4.77e9, 0.9), (0.75, 4.80e9, 0.9)]


def test_channel_word():
    channel = loop.Channel(30.72)
    assert (channel.n_int, channel.frac) == (30, 12079596)
    assert channel.f_vco == pytest.approx(4.8e9, rel=1e-7)
    assert channel.t_vco == pytest.approx(208.333e-12, rel=1e-5)


def test_reference_edges_and_step():
    edges = loop.reference_edges(5, shift=-3e-12, step_at=3, step=10e-12)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    assert edges[0] == pytest.approx(loop.FIRST_EDGE - 3e-12)
    assert periods[:2] == pytest.approx([loop.T_REF] * 2)
    # the step delays edge 3 and every later edge, not edge 2
    assert periods[2] == pytest.approx(loop.T_REF + 10e-12)
    assert periods[3] == pytest.approx(loop.T_REF)


def test_reference_waveform_is_clipped_and_rises_at_the_edges():
    edges = loop.reference_edges(2)
    text = loop.reference_pwl(edges, edges[-1] + 1e-9, 1.2)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[-1] == pytest.approx(edges[-1] + 1e-9)
    # half way up at each rising edge
    for edge in edges:
        index = max(i for i, t in enumerate(times) if t < edge)
        assert levels[index] == 0 and levels[index + 1] == 1.2


def test_interpolate_and_slope_between_unequal_steps():
    assert loop.interpolate(POINTS, 0.5) == pytest.approx(4.73e9 + 0.05 / 0.15 * 0.04e9)
    assert loop.kvco(POINTS, 0.5) == pytest.approx(0.04e9 / 0.15)
    assert loop.kvco(POINTS, 0.7) == pytest.approx(0.03e9 / 0.15)


def test_outside_the_points_fails():
    with pytest.raises(loop.BenchError, match="outside"):
        loop.kvco(POINTS, 0.9)
    with pytest.raises(loop.BenchError, match="outside"):
        loop.interpolate(POINTS, 0.2)


def test_figures_must_all_be_there():
    text = "noise\ndelay_ps = 12.5\ndelay_ps = 13.5\n"
    assert loop.read_figures(text, ["delay_ps"]) == {"delay_ps": 13.5}
    with pytest.raises(loop.BenchError, match="no value for range_ps"):
        loop.read_figures(text, ["delay_ps", "range_ps"])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(loop.BenchError, match="through signoff"):
        loop.Corner()


def test_ngspice_run_and_its_failures(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("RC divider, no error here\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                    ".control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n")
    assert loop.read_figures(loop.ngspice(good, tmp_path / "good.log"), ["half"])["half"] == pytest.approx(0.5)
    bad = tmp_path / "bad.sp"
    bad.write_text("RC divider with a missing model\nv1 a 0 1\nq1 a b 0 nomodel\nr2 b 0 1k\n"
                   ".control\nop\n.endc\n.end\n")
    with pytest.raises(loop.BenchError, match="ngspice failed on bad.sp"):
        loop.ngspice(bad, tmp_path / "bad.log")


def chirp(stop=60e-9, points=60001, f0=4.8e9, slope=0.05e6 / 1e-9, amplitude=0.25):
    time = numpy.linspace(0, stop, points)
    phase = 2 * numpy.pi * (f0 * time + slope * time**2 / 2)
    return time, 0.6 + amplitude * numpy.sin(phase), 0.6 - amplitude * numpy.sin(phase)


def test_settled_state_windows_on_a_known_chirp():
    # 0.05 MHz/ns: 4.8025 GHz mean over 40 to 60 ns, 4.8015 over 20 to 40 ns
    time, tank_p, tank_n = chirp()
    node = 1.2 - 0.02 * numpy.exp(-time / 30e-9)
    state = loop.settled_state(time, tank_p, tank_n, {"xpll.xvco.gate_1p": node}, 60e-9, 20e-9)
    assert state.frequency == pytest.approx(4.8025e9, abs=0.02e6)
    assert state.drift == pytest.approx(1.0e6, abs=0.02e6)
    assert state.amplitude == pytest.approx(0.5, rel=1e-3)
    settled = 1.2 - 0.02 * 30 / 20 * (numpy.exp(-40 / 30) - numpy.exp(-60 / 30))
    assert state.nodes["xpll.xvco.gate_1p"] == pytest.approx(settled, abs=1e-6)


def test_settled_state_falling_frequency_and_swapped_sides():
    time, tank_p, tank_n = chirp(slope=-0.05e6 / 1e-9)
    state = loop.settled_state(time, tank_n, tank_p, {}, 60e-9, 20e-9)
    assert state.drift == pytest.approx(-1.0e6, abs=0.02e6)
    assert state.frequency == pytest.approx(4.7975e9, abs=0.02e6)


def test_settled_state_needs_the_whole_run():
    time, tank_p, tank_n = chirp(stop=50e-9, points=50001)
    with pytest.raises(loop.BenchError, match="ends at 50.000 ns"):
        loop.settled_state(time, tank_p, tank_n, {}, 60e-9, 20e-9)
    with pytest.raises(loop.BenchError, match="do not fit"):
        loop.settled_state(time, tank_p, tank_n, {}, 30e-9, 20e-9)


def test_coupling_ic_lines():
    assert loop.coupling_ic({}) == ""
    text = loop.coupling_ic({"xpll.xvco.gate_1p": 1.18154, "xpll.xoutbuf.gate_p": 0.85})
    assert text.splitlines() == [".ic v(xpll.xoutbuf.gate_p)=0.850000", ".ic v(xpll.xvco.gate_1p)=1.181540"]


def test_coupling_start_moves_each_node_by_its_onset_step():
    # a node biased at 1.2 V that stepped 60 mV down at the onset must start 60 mV above its last start
    first = loop.OscillatorState(4.8e9, 1.0, 0.0, {}, initial={"gate": 1.2, "plate": 0.0},
                                 onset={"gate": 1.14, "plate": 0.01})
    assert loop.coupling_start({"gate": 1.2, "plate": 0.0}, first) == pytest.approx({"gate": 1.26, "plate": -0.01})
    second = loop.OscillatorState(4.8e9, 1.0, 0.0, {}, initial={"gate": 1.26, "plate": -0.01},
                                  onset={"gate": 1.195, "plate": -0.002})
    assert loop.coupling_start({"gate": 1.2, "plate": 0.0}, second) == pytest.approx({"gate": 1.265, "plate": -0.008})
    with pytest.raises(loop.BenchError, match="no start or onset value for plate"):
        loop.coupling_start({"gate": 1.2, "plate": 0.0},
                            loop.OscillatorState(4.8e9, 1.0, 0.0, {}, initial={"gate": 1.2}, onset={"gate": 1.1}))


# band and start of the free oscillator

def test_free_band_steps_towards_the_channel():
    # 30 MHz a band, faster at lower bands, 150 MHz/V: band 7 runs 71 MHz low at 0.58 V
    channel = loop.Channel(30.72)
    runs = []

    def frequency_at(band):
        runs.append(band)
        return channel.f_vco - 71e6 + (7 - band) * 30e6, f"run{band}"

    band, target, run = loop.free_band(channel, 7, 0.58, 150e6, frequency_at)
    assert runs == [7, 6, 5]
    assert (band, run) == (5, "run5")
    assert target == pytest.approx(0.58 + 11e6 / 150e6)


def test_free_band_steps_up_when_fast_and_stops_at_the_tries():
    channel = loop.Channel(30.72)
    band, target, _ = loop.free_band(channel, 9, 0.6, 150e6,
                                     lambda band: (channel.f_vco + 60e6 - (band - 9) * 30e6, None))
    assert band == 10 and target == pytest.approx(0.6 - 30e6 / 150e6)
    with pytest.raises(loop.BenchError, match="after 2 bands"):
        loop.free_band(channel, 9, 0.6, 150e6, lambda band: (channel.f_vco + 1e9, None), tries=2)
    with pytest.raises(loop.BenchError, match="no band"):
        loop.free_band(channel, 31, 0.6, 150e6, lambda band: (channel.f_vco + 1e9, None))


def onset(initial, steps):
    return loop.OscillatorState(4.8e9, 1.0, 0.0, {}, initial=initial,
                                onset={node: initial[node] + steps[node] for node in initial})


def test_coupling_secant_puts_a_growing_step_on_the_bias():
    # the gate's step grows by 0.15 of its start, so the onset moves by 0.85 of it; the plate has
    # relaxed within the onset window and keeps the plain correction
    bias = {"gate": 1.2, "plate": 0.0}
    first = onset(bias, {"gate": -0.058, "plate": -0.011})
    second = onset({"gate": 1.258, "plate": 0.011}, {"gate": -0.058 - 0.15 * 0.058, "plate": -0.020})
    start, gains = loop.coupling_secant(bias, first, second)
    assert gains == pytest.approx({"gate": 0.85, "plate": 1.0})
    # the start whose onset lands on the bias: 1.2 + 0.058 / 0.85
    assert start["gate"] == pytest.approx(1.2 + 0.058 / 0.85, abs=1e-9)
    assert start["plate"] == pytest.approx(0.011 + 0.009, abs=1e-9)
    with pytest.raises(loop.BenchError, match="no start or onset value for plate"):
        loop.coupling_secant(bias, first, onset({"gate": 1.258}, {"gate": -0.06}))


class Record(dict):
    def __init__(self, time, **signals):
        super().__init__(signals)
        self.time = time


def test_drift_gates_hold_one_tank_phase_after_each_edge():
    import burst

    # tank at 4.7987 GHz, its rising crossings at 30 ps plus whole periods; hold 50 ps after each gate
    frequency, delay = 4.7987e9, 50e-12
    time = numpy.arange(0, 16e-9, 1e-12)
    tank = numpy.sin(2 * numpy.pi * frequency * (time - 30e-12))
    hold = numpy.zeros_like(time)
    for edge in loop.reference_edges(3):
        hold[(time >= edge + delay) & (time < edge + delay + 1.3e-9)] = 1.2
    data = Record(time, coil_p=tank / 2, coil_n=-tank / 2, **{"xpll.hold": hold})
    gates = numpy.array(burst.drift_gates(data, frequency, loop.reference_edges(2)[1], 13, 1.2))
    edges = numpy.array(loop.reference_edges(13))
    assert numpy.all(gates >= edges) and numpy.all(gates < edges + 1 / frequency)
    phases = ((gates + delay - 30e-12) * frequency) % 1
    assert numpy.allclose(phases, burst.HOLD_LAG * frequency, atol=3e-3)


def test_free_drift_of_a_known_chirp_in_both_directions():
    import burst

    starts = loop.reference_edges(13)
    for slope in (0.01e6 / 1e-9, -0.01e6 / 1e-9):
        time, tank_p, tank_n = chirp(stop=90e-9, points=400001, slope=slope)
        drift, mean = burst.free_drift(time, tank_p, tank_n, starts)
        span = (starts[-1] + starts[-2]) / 2 - (starts[1] + starts[0]) / 2
        assert drift == pytest.approx(slope * span, rel=0.01)
        middle = (starts[0] + starts[-1]) / 2
        assert mean == pytest.approx(4.8e9 + slope * middle, abs=0.01e6)
    # a mean offset alone is no drift, and the tank's sides may be swapped
    time, tank_p, tank_n = chirp(stop=90e-9, points=400001, slope=0.0)
    assert burst.free_drift(time, tank_n, tank_p, starts)[0] == pytest.approx(0.0, abs=1e3)


def test_free_drift_needs_ordered_periods_inside_the_run():
    import burst

    time, tank_p, tank_n = chirp(stop=90e-9, points=400001)
    with pytest.raises(loop.BenchError, match="at least 3"):
        burst.free_drift(time, tank_p, tank_n, [10e-9, 20e-9])
    with pytest.raises(loop.BenchError, match="not in order"):
        burst.free_drift(time, tank_p, tank_n, [10e-9, 30e-9, 20e-9])
    with pytest.raises(burst.measure.MeasureError, match="not inside"):
        burst.free_drift(time, tank_p, tank_n, [10e-9, 50e-9, 95e-9])


def test_pulse_end_after_each_hold():
    import burst

    time = numpy.arange(0, 20e-9, 1e-12)
    pulse = numpy.zeros_like(time)
    holds = [3e-9, 9.4e-9]
    for hold, width in zip(holds, (0.9e-9, 1.1e-9)):
        pulse[(time >= hold + 0.33e-9) & (time < hold + 0.33e-9 + width)] = 1.2
    data = Record(time, **{"xpll.pulse": pulse})
    # the median of 1.23 and 1.43 ns
    assert burst.pulse_end(data, 1.2, holds) == pytest.approx(1.33e-9, abs=2e-12)
    with pytest.raises(loop.BenchError, match="no whole Gm pulse"):
        burst.pulse_end(data, 1.2, holds + [19.5e-9])


def test_onset_state_means_span_whole_tank_cycles():
    # a gate that carries 0.5 V of the tank's swing on a 30 mV step, and vtune 1.5 mV up from 1 ns
    frequency = 4.8e9
    time = numpy.arange(0, 8e-9, 1e-12)
    tank = numpy.sin(2 * numpy.pi * frequency * time + 0.3)
    gate = 1.2 - 0.03 * (time > 1e-9) + 0.5 * tank
    vtune = 0.6 + 0.0015 * (time > 1e-9)
    data = Record(time, coil_p=tank / 2, coil_n=-tank / 2, vtune=vtune, gate=gate)
    state = loop.onset_state(data, ["gate"], (4e-9, 7.5e-9))
    assert state.initial["gate"] == pytest.approx(1.2 + 0.5 * numpy.sin(0.3))
    assert state.onset["gate"] == pytest.approx(1.17, abs=0.2e-3)
    assert state.tune_step == pytest.approx(0.0015, abs=1e-6)
    assert state.frequency == pytest.approx(frequency, rel=1e-4)
    flat = Record(time, coil_p=0 * time + 0.1, coil_n=0 * time, vtune=vtune, gate=gate)
    with pytest.raises(Exception, match="crossings"):
        loop.onset_state(flat, ["gate"], (4e-9, 7.5e-9))


def test_start_puts_the_filter_node_on_vtune_plus_its_step():
    import burst

    start = burst.Start({"xpll.xvco.gate_1p": 1.239}, 0.0017)
    assert start.at(0.6) == pytest.approx({"xpll.xvco.gate_1p": 1.239, "xpll.xlpf.nzero": 0.6017})
    assert start.at(0.75)["xpll.xlpf.nzero"] == pytest.approx(0.7517)


# model comparison of the burst

def probe_figures(slope=-0.3e-3 / 1e-12, e0=0.7e-12):
    errors = numpy.array([4, 8, 12, 16, 0, -6]) * 1e-12
    return burst.LoopFigures(errors, slope * (errors - e0), e0, 0.33e-9, 0.84e-9)


def test_loop_figures_hold_the_detector_curve_against_e0_as_charge():
    figures = probe_figures()
    assert figures.detector_charge(0.0) == pytest.approx(0.0, abs=1e-20)
    # 0.3 mV of vtune a picosecond on C2 of 6 pF, a late sample pulling vtune down
    assert figures.detector_charge(5e-12) == pytest.approx(-5 * 0.3e-3 * 6e-12, rel=1e-9)
    assert figures.detector_charge(-5e-12) == pytest.approx(5 * 0.3e-3 * 6e-12, rel=1e-9)
    with pytest.raises(loop.BenchError, match="at least 2 pairs"):
        burst.LoopFigures([1e-12], [0.0], 0.0, 0.33e-9, 0.84e-9)
    with pytest.raises(loop.BenchError, match="not a number"):
        burst.LoopFigures([1e-12, float("nan")], [0.0, 1e-3], 0.0, 0.33e-9, 0.84e-9)


def test_model_without_a_detector_holds_the_step_and_the_drift():
    figures = probe_figures(slope=0.0)
    errors = burst.model_errors(figures, 150e6, 4.8e9, 0.5e-12, 0.1e6, 6, 2)
    drift = 0.1e6 / 4.8e9 * loop.T_REF
    expected = 0.5e-12 + drift * numpy.arange(6) + numpy.where(numpy.arange(6) >= 2, burst.STEP, 0.0)
    assert errors == pytest.approx(expected, abs=1e-18)


def test_model_corrects_a_late_and_an_early_step():
    errors = numpy.array([-16, -8, 0, 8, 16]) * 1e-12
    figures = burst.LoopFigures(errors, -0.3e-3 / 1e-12 * errors, 0.0, 0.33e-9, 0.84e-9)
    late = burst.model_errors(figures, 150e6, 4.8e9, 0.0, 0.0, 12, 1)
    early = burst.model_errors(figures, 150e6, 4.8e9, 0.0, 0.0, 12, 1, step=-burst.STEP)
    assert late[1] == pytest.approx(burst.STEP)
    assert numpy.all(numpy.diff(late[1:6]) < 0)
    assert late[-1] < 0.5 * burst.STEP
    assert early[1:] == pytest.approx(-late[1:], rel=1e-6)


def test_model_error_share_of_the_step_in_both_orders():
    measured = numpy.array([10, 8, 5, 3]) * 1e-12
    modelled = numpy.array([10, 7, 6.5, 3]) * 1e-12
    assert burst.model_error_pct(measured, modelled) == pytest.approx(15.0)
    assert burst.model_error_pct(modelled, measured) == pytest.approx(15.0)
    with pytest.raises(loop.BenchError, match="against"):
        burst.model_error_pct(measured, modelled[:3])
    with pytest.raises(loop.BenchError, match="not a number"):
        burst.model_error_pct(measured, numpy.array([10, 7, numpy.nan, 3]) * 1e-12)


def test_sign_change_between_the_bracketing_probes_in_any_order():
    # the fast corner's probes: a line through two pairs each side gave 0.285 ps
    errors = numpy.array([0.406, 2.509, 6.075, 8.738, 10.317, -10.202, -20.203]) * 1e-12
    charges = numpy.array([0.2447, -0.7426, -2.3199, -3.3120, -3.7529, 3.6661, 4.0937]) * 1e-3
    expected = (0.406 + 2.103 * 0.2447 / (0.2447 + 0.7426)) * 1e-12
    assert burst.sign_change(errors, charges) == pytest.approx(expected, rel=1e-9)
    order = numpy.arange(errors.size)[::-1]
    assert burst.sign_change(errors[order], charges[order]) == pytest.approx(expected, rel=1e-9)


def test_sign_change_fails_without_one_clean_bracket():
    errors = numpy.array([-4, 0, 4, 8]) * 1e-12
    with pytest.raises(loop.BenchError, match="do not change sign"):
        burst.sign_change(errors, numpy.array([1, 2, 3, 4]) * 1e-3)
    with pytest.raises(loop.BenchError, match="more than once"):
        burst.sign_change(errors, numpy.array([1, -1, 1, -2]) * 1e-3)
    with pytest.raises(loop.BenchError, match="at least 2 pairs"):
        burst.sign_change(errors[:1], numpy.array([1e-3]))
    with pytest.raises(loop.BenchError, match="not a number"):
        burst.sign_change(errors, numpy.array([1, numpy.nan, -1, -2]) * 1e-3)


class Record:
    def __init__(self, time, **signals):
        self.time, self.signals = time, signals

    def __getitem__(self, name):
        return self.signals[name]


def test_lock_instant_near_a_crossing_and_none_near_a_peak():
    frequency, amplitude = 4.8e9, 0.5
    time = numpy.arange(0, 12e-9, 0.5e-12)
    tank = amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    zero = 40 / frequency
    for offset in (6e-12, -9e-12):
        instant = zero + offset
        held = numpy.full_like(time, amplitude * numpy.sin(2 * numpy.pi * frequency * instant))
        data = Record(time, coil_p=tank / 2, coil_n=-tank / 2, **{"xpll.vs_p": held / 2, "xpll.vs_n": -held / 2})
        assert burst.lock_instant(data, instant + 20e-12, 0.7) == pytest.approx(instant, abs=0.05e-12)
    peak = zero + 0.25 / frequency
    held = numpy.full_like(time, 0.95 * amplitude)
    data = Record(time, coil_p=tank / 2, coil_n=-tank / 2, **{"xpll.vs_p": held / 2, "xpll.vs_n": -held / 2})
    assert burst.lock_instant(data, peak + 20e-12, 0.7) is None
    with pytest.raises(loop.BenchError, match="no tank record"):
        burst.lock_instant(data, 0.5e-12, 0.7)


def test_lock_phase_against_the_nearest_rising_crossing():
    frequency, amplitude = 4.8e9, 0.5
    time = numpy.arange(0, 12e-9, 0.5e-12)
    tank = amplitude * numpy.sin(2 * numpy.pi * frequency * time)
    for offset in (4e-12, -7e-12):
        instant = 40 / frequency + offset
        held = numpy.full_like(time, amplitude * numpy.sin(2 * numpy.pi * frequency * instant))
        data = Record(time, coil_p=tank / 2, coil_n=-tank / 2, **{"xpll.vs_p": held / 2, "xpll.vs_n": -held / 2})
        assert burst.lock_phase(data, instant + 20e-12) == pytest.approx(offset, abs=0.05e-12)


# reference path's drift and the servo

def test_zero_code_spread_of_the_dtc_table():
    codes = [0, 160, 880, 0]
    assert loop.zero_code_spread(codes, [1.0e-9, 1.1e-9, 1.2e-9, 1.0003e-9]) == pytest.approx(0.3e-12)
    assert loop.zero_code_spread(codes[::-1], [1.0003e-9, 1.2e-9, 1.1e-9, 1.0e-9]) == pytest.approx(0.3e-12)


def test_zero_code_spread_fails_on_one_edge_or_garbled_delays():
    with pytest.raises(loop.BenchError, match="1 edges at code 0"):
        loop.zero_code_spread([0, 160, 880], [1.0e-9, 1.1e-9, 1.2e-9])
    with pytest.raises(loop.BenchError, match="not a number"):
        loop.zero_code_spread([0, 160, 0], [1.0e-9, 1.1e-9, float("nan")])
    with pytest.raises(loop.BenchError, match="2 delays for 3 codes"):
        loop.zero_code_spread([0, 160, 0], [1.0e-9, 1.1e-9])


def test_dtc_deck_needs_code_0_at_two_edges(tmp_path):
    assert loop.DTC_CODES.count(0) == 2
    with pytest.raises(loop.BenchError, match="code 0 at two edges"):
        loop.dtc_deck(None, tmp_path / "dtc.sp", (0, 160, 880), 12e-12)


class DeckCorner:
    def __init__(self, folder):
        self.vdd, self.header, self.netlist, self.dir = 1.2, folder / "header.spice", folder / "cells.spice", folder


def test_loop_deck_starts_the_servo_from_its_own_or_the_given_step(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(loop, "reference_start", lambda corner, step: steps.append(step) or f"* start at {step:.3g}")
    monkeypatch.setattr(loop, "cosim_lines", lambda *args, **settings: "")
    (tmp_path / "pll.spice").write_text(".subckt pll ref_in vdd vddd vss\n.ends pll\n")
    settings = dict(title="t", channel=loop.Channel(30.72), band=5, vtune=0.6, gain=3300, edges=loop.reference_edges(3),
                    t_stop=20e-9, gm_on=7e-9, top=tmp_path / "pll.spice")
    loop.loop_deck(DeckCorner(tmp_path), tmp_path / "own.sp", step=6e-12, **settings)
    loop.loop_deck(DeckCorner(tmp_path), tmp_path / "shared.sp", step=6e-12, servo_step=12e-12, **settings)
    assert steps == [6e-12, 12e-12]
    assert "tran 6e-12" in (tmp_path / "shared.sp").read_text()
    assert "* start at 1.2e-11" in (tmp_path / "shared.sp").read_text()


def servo_ramp(per_edge):
    edges = loop.reference_edges(6)
    time = numpy.linspace(0, edges[-1] + 1e-9, 2001)
    return time, 0.7 + per_edge * (time - edges[0]) / loop.T_REF, edges


def test_servo_drift_reports_the_worst_run_in_either_order(capsys):
    for order in ((0.01e-3, -0.03e-3), (-0.03e-3, 0.01e-3)):
        drift = loop.ServoDrift()
        for k, per_edge in enumerate(order):
            assert drift.add(f"run{k}", *servo_ramp(per_edge)) == pytest.approx(per_edge, rel=1e-6)
        assert drift.worst() == pytest.approx(-0.03e-3, rel=1e-6)
        drift.zero_spread = 0.3e-12
        drift.check()
        out = capsys.readouterr().out
        assert "servo_drift_mv = -0.0300" in out and "dtc_zero_spread_ps = 0.300" in out


def test_servo_drift_over_the_limit_or_with_no_run_fails(capsys):
    drift = loop.ServoDrift()
    with pytest.raises(loop.BenchError, match="no run"):
        drift.check()
    drift.add("quiet", *servo_ramp(0.01e-3))
    with pytest.raises(loop.BenchError, match="no DTC table"):
        drift.check()
    drift.zero_spread = 0.7e-12
    with pytest.raises(loop.BenchError, match="differ by 0.70 ps"):
        drift.check()
    drift.zero_spread = 0.3e-12
    drift.add("climbing", *servo_ramp(0.5e-3))
    with pytest.raises(loop.BenchError, match="0.5000 mV an edge in the climbing run"):
        drift.check()
    assert "servo_drift_mv = 0.5000" in capsys.readouterr().out
    time, servo, edges = servo_ramp(0.0)
    servo[500:1500] = float("nan")
    with pytest.raises(loop.BenchError, match="no servo drift from the garbled run"):
        drift.add("garbled", time, servo, edges)
    early = [0.7e-9] + edges
    assert drift.add("early", time, servo_ramp(0.02e-3)[1], early) == pytest.approx(0.02e-3, rel=1e-6)
    with pytest.raises(loop.BenchError, match="no servo drift from the short run"):
        drift.add("short", *servo_ramp(0.0)[:2], edges[:2])


# burst's equilibrium on its own deck and the controller's power

def test_probe_edges_put_each_sample_at_its_probe_error():
    frequency = 4.8e9
    zeros = 3e-9 + numpy.arange(40) / frequency
    hold_delay, lag = 0.9e-9, 20e-12
    code_delay = lambda k: 1e-12 * (37 * k % 200)
    edges = loop.reference_edges(2, 13e-12)
    placed = burst.probe_edges(edges, zeros, frequency, hold_delay, lag, code_delay)
    assert placed[:2] == edges and len(placed) == 2 + len(burst.PROBES)
    for k, offset in enumerate(burst.PROBES, start=2):
        instant = placed[k] + hold_delay + code_delay(k) - lag
        phase = (instant - zeros[0]) * frequency
        assert (phase - round(phase)) / frequency == pytest.approx(offset, abs=1e-15)
        assert abs(placed[k] - edges[1] - (k - 1) * loop.T_REF) < 1 / frequency


def test_controller_power_from_the_synthesis_log(tmp_path):
    log = Path(__file__).resolve().parent / "cases/loop_synthesis.log"
    controller = burst.controller_power(log)
    assert controller.cells == 5913
    assert controller.power == pytest.approx((582 * burst.FLOP_ENERGY + 5331 * burst.GATE_ENERGY) * loop.F_REF)
    with pytest.raises(loop.BenchError, match="make rtl"):
        burst.controller_power(tmp_path / "missing.log")
    (tmp_path / "cut.log").write_text(log.read_text().split("$_MUX_")[0])
    with pytest.raises(burst.measure.MeasureError):
        burst.controller_power(tmp_path / "cut.log")


def test_guessed_band_is_the_last_band_above_the_channel(tmp_path, monkeypatch):
    # bands fall by 10 MHz each from 5.0 GHz at -40 C, 20 MHz lower at 125 C, and rise 100 MHz a volt
    table = {"temperature_c": [-40.0, 125.0], "band": [0, 31], "vtune_v": [0.0, 1.2],
             "frequency_hz": [[[5.0e9 - b * 10e6 + v * 100e6 for v in (0.0, 1.2)] for b in (0, 31)]
                              for shift in (0,)] + [[[4.98e9 - b * 10e6 + v * 100e6 for v in (0.0, 1.2)]
                                                     for b in (0, 31)]]}
    (tmp_path / "sspll/params").mkdir(parents=True)
    (tmp_path / "sspll/params/typical.json").write_text(json.dumps({"oscillator": table}))
    monkeypatch.setattr(loop, "ROOT", tmp_path)

    class Corner:
        name, temp = "typical", -40.0

    # at -40 C and 0.6 V band b runs at 5.06 GHz - b * 10 MHz: 4.955 GHz lies below band 10, above 11
    assert loop.guessed_band(Corner(), 4.955e9) == 10
    Corner.temp = 125.0
    assert loop.guessed_band(Corner(), 4.955e9) == 8
    assert loop.guessed_band(Corner(), 6e9) is None
    Corner.name = "unlisted"
    assert loop.guessed_band(Corner(), 4.955e9) is None


def fake_oscillator(monkeypatch, runs):
    # band b runs at 5.0 GHz - b * 20 MHz + (vtune - 0.6) * 120 MHz
    def run(pairs):
        runs.append(list(pairs))
        return [(b, v, 5.0e9 - b * 20e6 + (v - 0.6) * 120e6, 0.9) for b, v in pairs]

    monkeypatch.setattr(loop, "oscillator_run", run)


@pytest.mark.parametrize("guess", [9, 10, 11, 25, None])
def test_presets_give_the_binary_search_band_with_or_without_a_guess(monkeypatch, guess):
    runs = []
    fake_oscillator(monkeypatch, runs)
    monkeypatch.setattr(loop, "guessed_band", lambda corner, f: guess)
    channel = loop.Channel(30.72)            # 4.80 GHz: band 9 runs at 4.82 GHz at 0.6 V, band 10 at 4.80
    band, vtune, points = loop.presets(object(), channel)
    assert band == 9
    assert vtune == pytest.approx(0.6 - 20e6 / 120e6, abs=1e-6)
    assert [p[0] for p in points] == list(loop.TUNING_POINTS)
    # a right guess, or one band too slow, takes one or two runs, a miss the five-run search as well
    assert len(runs) == {9: 1, 10: 2, 11: 7, 25: 7, None: 6}[guess]



def test_dtc_lead_is_three_edges_where_the_servo_holds_and_eight_elsewhere():
    class Corner:
        def __init__(self, name):
            self.name = name

    assert loop.lead_edges(Corner("typical")) == loop.lead_edges(Corner("slow")) == loop.DTC_SETTLE_EDGES == 3
    assert loop.lead_edges(Corner("fast")) == loop.lead_edges(Corner("skewed")) == loop.DTC_LEAD_EDGES == 8


# pll_ctrl in the loop decks

def logic_table(rows, names=loop.MONITORS):
    header = "\n".join(["**** Results Data ****", "", "Time or Step", *names, "", ""])
    return header + "\n" + "\n".join(f"{time:.9e}    " + "    ".join(values) for time, values in rows) + "\n\n\n"


HELD = [(0.0, ["0s"] * 6), (3.01e-10, ["1s", "0s", "0s", "0s", "0s", "0s"])]


def test_logic_flags_read_the_last_row():
    text = logic_table(HELD + [(40e-9, ["1s", "0s", "0s", "0s", "1s", "1s"])])
    assert loop.logic_flags("Circuit: loop\n" + text + "rusage") == dict(lock=1, slip=0, mod_steps=3, lock_fell=False)


def test_logic_flags_see_a_lock_that_fell_and_came_back():
    rows = HELD + [(20e-9, ["0s", "1s", "0s", "0s", "0s", "0s"]), (90e-9, ["1s", "1s", "1s", "0s", "0s", "0s"])]
    flags = loop.logic_flags(logic_table(rows))
    assert flags == dict(lock=1, slip=1, mod_steps=8, lock_fell=True)
    with pytest.raises(loop.BenchError, match="dropped LOCK in the burst run"):
        loop.check_lock(flags, "burst")
    loop.check_lock(flags, "burst", slipped=True)


def test_logic_flags_pass_a_held_lock_only():
    loop.check_lock(loop.logic_flags(logic_table(HELD)), "settle")
    with pytest.raises(loop.BenchError, match="dropped LOCK"):
        loop.check_lock(loop.logic_flags(logic_table(HELD[:1])), "settle")


@pytest.mark.parametrize("text, message", [
    ("Circuit: loop\nrusage all\n", "no table"),
    (logic_table(HELD, names=loop.MONITORS[:-1]), "no table"),
    (logic_table([(0.0, ["0s"] * 5)]), "5 values for 6 nodes"),
    (logic_table([(0.0, ["0s"] * 5 + ["Uu"])]), "unknown value"),
    (logic_table([(0.0, ["0s"] * 5 + ["2s"])]), "unknown value"),
    (logic_table(HELD).replace("3.010000000e-10", "late"), "no time"),
    (logic_table([]), "no rows"),
])
def test_logic_flags_fail_on_a_missing_or_garbled_table(text, message):
    with pytest.raises(loop.BenchError, match=message):
        loop.logic_flags(text)


def test_bits_that_start_high_leave_inverted_and_are_restored(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.BenchError, match="run `make rtl` first"):
        loop.cosim_lines(loop.Channel(30.72), 3304, 5, 7e-9, 1.2)
    (tmp_path / "build/rtl").mkdir(parents=True)
    (tmp_path / "build/rtl/pll_ctrl_cosim.vvp").write_text("")
    text = loop.cosim_lines(loop.Channel(30.72), 3304, 5, 7e-9, 1.2)
    # band 5 sets band_2 and band_0, and bias_en, trim_0 and vt_mode start high
    expected = {"bias_en", "band_2", "band_0", "trim_0", "vt_mode"}
    inverted = {line.split()[0].removeprefix("xinvert_") for line in text.splitlines() if line.startswith("xinvert_")}
    assert inverted == expected
    mask = int(text.split("+invert=")[1].split('"')[0])
    assert [name for index, name in enumerate(loop.DIGITAL_INPUTS)
            if mask >> (len(loop.DIGITAL_INPUTS) - 1 - index) & 1] == ["bias_en", "band_2", "band_0", "trim_0", "vt_mode"]
    assert "+gm_on_ps=6700" in text
    with pytest.raises(loop.BenchError, match="before the logic's first output"):
        loop.cosim_lines(loop.Channel(30.72), 3304, 5, 0.2e-9, 1.2)


def test_shared_netlist_is_left_alone_when_unchanged_and_replaced_whole(tmp_path):
    path = tmp_path / "top.spice"
    assert loop.write_shared(path, ["* top", ".subckt pll a b"]) == path
    assert path.read_text() == "* top\n.subckt pll a b\n"
    inode = path.stat().st_ino
    loop.write_shared(path, ["* top", ".subckt pll a b"])
    assert path.stat().st_ino == inode
    loop.write_shared(path, ["* top", ".subckt pll a b div_out"])
    assert path.read_text() == "* top\n.subckt pll a b div_out\n"
    assert path.stat().st_ino != inode
    assert [entry.name for entry in tmp_path.iterdir()] == ["top.spice"]


def test_cosim_top_brings_out_the_divider_output(tmp_path):
    top = tmp_path / "pll_top.spice"
    top.write_text("* top\n.subckt pll ref_in vtune vdd vddd vss\nxmmd a b div_out mmd\n.ends pll\n")
    lines = loop.cosim_top(top).read_text().splitlines()
    assert lines[1] == ".subckt pll ref_in vtune div_out vdd vddd vss"
    assert lines[2] == "xmmd a b div_out mmd"
    top.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(loop.BenchError, match="no pll subcircuit"):
        loop.cosim_top(top)


def test_settle_top_brings_the_release_and_the_pfd_hold_out_and_keeps_ref_d(tmp_path):
    lines = loop.settle_top(DeckCorner(tmp_path), dict(fc=4.8e9, f0=4.8e9)).read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt pll "))
    assert header.split()[-7:] == ["beh_clk", "beh_div", "beh_ref", "beh_hold", "vdd", "vddd", "vss"]
    assert "vdivider_release ref_d beh_ref 0" in lines
    assert "vdivider_hold beh_hold div_hold 0" in lines
    assert not any("tielo" in line for line in lines)
