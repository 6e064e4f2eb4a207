"""Reference spur read from the zero crossings of a phase-modulated tank."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sspll import measure
from sspll.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import refspur  # noqa: E402

F_VCO = 4.8e9
F_REF = 156.25e6
START = 10e-9
STOP = START + 16 / F_REF


def jittered_time(stop, step, seed=3):
    """Uneven time points, as a simulator writes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tank(deviation, stop=130e-9, drift=0.0):
    """Differential tank voltage whose phase carries deviation(t) in rad and a slow drift."""
    time = jittered_time(stop, 4e-12)
    phase = 2 * np.pi * F_VCO * time + deviation(time) + drift * (time / stop) ** 2
    return time, 0.8 * np.sin(phase)


def spur(time, signal, harmonics=2, known=None):
    result = measure.phase_modulation(time, signal, F_REF, START, STOP, harmonics=harmonics, known=known)
    return result.largest()


# known answers

def test_sinusoidal_modulation_gives_its_sideband():
    beta = 0.02
    time, signal = tank(lambda t: beta * np.cos(2 * np.pi * F_REF * t + 1.1))
    harmonic, dbc = spur(time, signal)
    assert harmonic == 1
    assert dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_twice_the_deviation_is_six_db_more():
    low = spur(*tank(lambda t: 0.005 * np.sin(2 * np.pi * F_REF * t)))[1]
    high = spur(*tank(lambda t: 0.010 * np.sin(2 * np.pi * F_REF * t)))[1]
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_slow_drift_stays_out_of_the_sideband():
    beta = 0.004
    time, signal = tank(lambda t: beta * np.cos(2 * np.pi * F_REF * t), drift=1.0)
    assert spur(time, signal)[1] == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_unmodulated_tank_reads_far_below():
    time, signal = tank(lambda t: 0.0 * t)
    assert spur(time, signal)[1] < -90


@pytest.mark.parametrize("first, second, largest", [(0.004, 0.010, 2), (0.010, 0.004, 1)])
def test_largest_harmonic_in_either_order(first, second, largest):
    time, signal = tank(lambda t: first * np.cos(2 * np.pi * F_REF * t) + second * np.cos(4 * np.pi * F_REF * t))
    harmonic, dbc = spur(time, signal)
    assert harmonic == largest
    assert dbc == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.5)


def test_sign_of_the_deviation():
    ahead = lambda t: 0.01 * np.cos(2 * np.pi * F_REF * t + 0.7)
    result = measure.phase_modulation(*tank(ahead), F_REF, START, STOP)
    assert result.phases[0] == pytest.approx(0.7, abs=0.02)
    behind = measure.phase_modulation(*tank(lambda t: -ahead(t)), F_REF, START, STOP)
    assert abs(abs(behind.phases[0] - 0.7) - math.pi) < 0.02


def test_known_share_is_taken_out():
    kick = lambda t: 0.004 * np.cos(2 * np.pi * F_REF * t)
    ripple = lambda t: 0.006 * np.sin(2 * np.pi * F_REF * t)
    time, signal = tank(lambda t: kick(t) + ripple(t))
    assert spur(time, signal)[1] == pytest.approx(20 * math.log10(math.hypot(0.004, 0.006) / 2), abs=0.3)
    assert spur(time, signal, known=ripple)[1] == pytest.approx(20 * math.log10(0.002), abs=0.3)


def test_mean_period():
    time, signal = tank(lambda t: 0.01 * np.cos(2 * np.pi * F_REF * t))
    result = measure.phase_modulation(time, signal, F_REF, START, STOP)
    assert result.period == pytest.approx(1 / F_VCO, rel=1e-6)


# ripple tone

def test_tone_amplitude_beside_a_carrier_ripple_and_a_ramp():
    time = jittered_time(130e-9, 4e-12)
    vtune = 0.55 + 2e-3 * np.cos(2 * np.pi * F_REF * time - 0.4) + 4e-3 * np.sin(4 * np.pi * F_VCO * time) + 1e3 * time
    amplitude, phase = measure.tone(time, vtune, F_REF, START, STOP)
    assert amplitude == pytest.approx(2e-3, rel=0.02)
    assert phase == pytest.approx(-0.4, abs=0.02)
    doubled, _ = measure.tone(time, 2 * (vtune - 0.55), F_REF, START, STOP)
    assert doubled == pytest.approx(4e-3, rel=0.02)


# records it cannot use

def test_record_shorter_than_the_window_fails():
    time, signal = tank(lambda t: 0.01 * np.cos(2 * np.pi * F_REF * t), stop=60e-9)
    with pytest.raises(MeasureError, match="not inside"):
        measure.phase_modulation(time, signal, F_REF, START, STOP)


def test_window_under_two_periods_fails():
    time, signal = tank(lambda t: 0.01 * np.cos(2 * np.pi * F_REF * t))
    with pytest.raises(MeasureError, match="periods"):
        measure.phase_modulation(time, signal, F_REF, START, START + 1.5 / F_REF)


def test_missing_cycles_fail():
    time, signal = tank(lambda t: 0.0 * t)
    signal = np.where((time > 40e-9) & (time < 41e-9), 0.5, signal)
    with pytest.raises(MeasureError, match="missing"):
        measure.phase_modulation(time, signal, F_REF, START, STOP)


def test_flat_or_empty_signal_fails():
    time = jittered_time(130e-9, 4e-12)
    with pytest.raises(MeasureError):
        measure.phase_modulation(time, np.zeros_like(time), F_REF, START, STOP)
    with pytest.raises(MeasureError):
        measure.phase_modulation([], [], F_REF, START, STOP)


def test_garbled_values_fail():
    time, signal = tank(lambda t: 0.0 * t)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.phase_modulation(time, signal, F_REF, START, STOP)
    with pytest.raises(MeasureError, match="NaN"):
        measure.tone(time, signal, F_REF, START, STOP)


def test_bad_frequency_or_harmonics_fail():
    time, signal = tank(lambda t: 0.0 * t)
    with pytest.raises(MeasureError):
        measure.phase_modulation(time, signal, 0.0, START, STOP)
    with pytest.raises(MeasureError):
        measure.phase_modulation(time, signal, F_REF, START, STOP, harmonics=0)
    with pytest.raises(MeasureError):
        measure.tone(time, signal, F_REF, STOP, START)


# bench helpers

class Folder:
    def __init__(self, path):
        self.dir = path


def test_spur_top_drops_the_fll_and_keeps_the_detector(tmp_path):
    text = refspur.spur_top(Folder(tmp_path)).read_text()
    instances = {line.split()[0] for line in text.splitlines() if line.startswith("x")}
    assert {"xvco", "xoutbuf", "xsampler", "xgm", "xslicer", "xpulser", "xdtc", "xrefbuf", "xbias", "xlpf"} <= instances
    assert not instances & {"xmmd", "xpfd", "xcp", "xvtmon"}
    assert "xcin_p div_p clk0_p" in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == refspur.PORTS


def test_top_without_a_block_fails(tmp_path, monkeypatch):
    top = tmp_path / "pll.spice"
    top.write_text("\n".join(line for line in loop.PLL_TOP.read_text().splitlines() if not line.startswith("xcp ")))
    monkeypatch.setattr(loop, "PLL_TOP", top)
    with pytest.raises(loop.BenchError, match="xcp"):
        refspur.spur_top(Folder(tmp_path))


def test_harmonics_inside_the_tank_bandwidth():
    channel = loop.Channel(30.72)
    assert refspur.harmonics_in_tank(channel, 11) == 2
    assert refspur.harmonics_in_tank(channel, 10) == 3
    assert refspur.harmonics_in_tank(channel, 40) == 1


def test_spur_deck_ties_the_fll_inputs_and_drives_only_its_own_ports():
    assert set(refspur.DRIVEN) == {name for name in loop.DIGITAL_INPUTS if name in refspur.PORTS}
    assert not {"mod_0", "div_rst", "cp_en", "wsel", "vt_mode"} & set(refspur.DRIVEN)
    assert refspur.TIED_INPUTS == {name: "0" for name in ("div_clk", "early", "late", "vt_low", "vt_high")}


# spur beside the loop's own settling

LOCK_STOP = START + 8 / F_REF
SETTLING_RAD_PER_PS = 2 * np.pi * F_VCO * 1e-12


def settling_tank(beta, settled_ps, tau, harmonic=1):
    """Tank modulated at a harmonic of the reference while its phase settles exponentially."""
    return tank(lambda t: beta * np.cos(2 * np.pi * harmonic * F_REF * t + 0.4)
                + settled_ps * SETTLING_RAD_PER_PS * np.exp(-(t - START) / tau))


def locked(time, signal, harmonics=2, **options):
    return refspur.locked_modulation(time, signal, F_REF, START, LOCK_STOP, harmonics=harmonics, **options)


def test_known_tone_reads_its_level():
    beta = 0.009
    found, settling = locked(*settling_tank(beta, 0.0, 1.0))
    assert found.largest() == (1, pytest.approx(20 * math.log10(beta / 2), abs=0.05))
    assert settling * 1e12 < 0.01


def test_tone_beside_a_settling_exponential():
    beta = 0.009
    time, signal = settling_tank(beta, 20.0, 20e-9)
    found, settling = locked(time, signal)
    assert found.largest()[1] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert settling * 1e12 > 2.0
    # the line alone reads the same record about a decibel high
    alone = measure.phase_modulation(time, signal, F_REF, START, LOCK_STOP, harmonics=2)
    assert alone.largest()[1] - 20 * math.log10(beta / 2) > 0.5


def test_slow_phase_does_not_take_up_a_tone():
    beta = 0.004
    time, signal = settling_tank(beta, 0.0, 1.0)
    found, _ = locked(time, signal)
    alone = measure.phase_modulation(time, signal, F_REF, START, LOCK_STOP, harmonics=2)
    assert found.amplitudes == pytest.approx(alone.amplitudes, abs=2e-5)
    doubled, _ = locked(*settling_tank(2 * beta, 0.0, 1.0))
    assert doubled.largest()[1] - found.largest()[1] == pytest.approx(6.02, abs=0.05)


def test_settling_excursion_of_a_known_bow():
    # P2 runs from -0.5 to 1 over the window, so a bow of 4 ps in its shape spans 6 ps.
    bow = lambda t: 4.0 * SETTLING_RAD_PER_PS * (1.5 * (2 * (t - START) / (LOCK_STOP - START) - 1) ** 2 - 0.5)
    _, settling = locked(*tank(lambda t: -bow(t)))
    assert settling * 1e12 == pytest.approx(6.0, rel=0.02)


@pytest.mark.parametrize("first, second, largest", [(0.004, 0.010, 2), (0.010, 0.004, 1)])
def test_locked_largest_harmonic_in_either_order(first, second, largest):
    time, signal = tank(lambda t: first * np.cos(2 * np.pi * F_REF * t) + second * np.cos(4 * np.pi * F_REF * t)
                        + 10.0 * SETTLING_RAD_PER_PS * np.exp(-(t - START) / 30e-9))
    harmonic, dbc = locked(time, signal)[0].largest()
    assert harmonic == largest
    assert dbc == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.1)


def test_locked_sign_of_the_deviation():
    ahead = lambda t: 0.01 * np.cos(2 * np.pi * F_REF * t + 0.7)
    assert locked(*tank(ahead))[0].phases[0] == pytest.approx(0.7, abs=0.02)
    behind = locked(*tank(lambda t: -ahead(t)))[0]
    assert abs(abs(behind.phases[0] - 0.7) - math.pi) < 0.02


def test_locked_known_share_is_taken_out():
    kick = lambda t: 0.004 * np.cos(2 * np.pi * F_REF * t)
    ripple = lambda t: 0.006 * np.sin(2 * np.pi * F_REF * t)
    time, signal = tank(lambda t: kick(t) + ripple(t))
    assert locked(time, signal, known=ripple)[0].largest()[1] == pytest.approx(20 * math.log10(0.002), abs=0.1)


def test_locked_record_shorter_than_the_window_fails():
    time, signal = tank(lambda t: 0.01 * np.cos(2 * np.pi * F_REF * t), stop=50e-9)
    with pytest.raises(MeasureError, match="not inside"):
        locked(time, signal)


def test_locked_missing_cycles_fail():
    time, signal = tank(lambda t: 0.0 * t)
    signal = np.where((time > 40e-9) & (time < 41e-9), 0.5, signal)
    with pytest.raises(MeasureError, match="missing"):
        locked(time, signal)


def test_locked_garbled_or_empty_records_fail():
    time, signal = tank(lambda t: 0.0 * t)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        locked(time, signal)
    with pytest.raises(MeasureError):
        locked([], [])
    with pytest.raises(MeasureError):
        locked(time[:50], np.zeros(60))


def test_locked_bad_window_or_terms_fail():
    time, signal = tank(lambda t: 0.0 * t)
    with pytest.raises(MeasureError, match="periods"):
        refspur.locked_modulation(time, signal, F_REF, START, START + 1.5 / F_REF)
    with pytest.raises(MeasureError, match="too few"):
        locked(time, signal, harmonics=40)
    with pytest.raises(MeasureError):
        locked(time, signal, order=0)
    with pytest.raises(MeasureError):
        locked(time, signal, harmonics=0)


# trim sequence

class Run:
    """A run's record as the trim reads it: the lock period's frequency in place of the tank."""

    time = None

    def __init__(self, frequency):
        self.frequency = frequency

    def __getitem__(self, name):
        return self.frequency


class Onset:
    initial = {}
    tune_step = 0.0


def tuned_oscillator(monkeypatch, frequency_at, placed_from=0):
    """Trim decks and loop runs whose lock period runs at frequency_at(vtune, run), with the lock
    sample on its crossing from run placed_from on."""
    runs = []

    def deck(corner, name, *, vtune, edges, t_stop, **_):
        runs.append(("trim", vtune, t_stop - edges[-1]))
        return Run(frequency_at(vtune, len(runs) - 1)), ""

    def locked(band, vtune, start, shift):
        runs.append(("loop", vtune, None))
        return Run(frequency_at(vtune, len(runs) - 1)), "", [], (0.0, 1.0)

    def sample(data, corner, edges):
        lag = 0.0 if len(runs) - 1 >= placed_from else 5e-12
        return [edge + 1.7e-9 for edge in edges], 10e-9 + lag, 10e-9

    monkeypatch.setattr(refspur, "spur_deck", deck)
    monkeypatch.setattr(refspur, "lock_sample", sample)
    monkeypatch.setattr(refspur.measure, "phase_frequency", lambda time, signal, *_, **__: signal)
    monkeypatch.setattr(loop, "free_band", lambda channel, band, vtune, slope, at: (band, vtune, Onset()))
    monkeypatch.setattr(loop, "coupling_start", lambda initial, state: {})
    return runs, locked


def trimmed(channel, locked, vtune=0.6, slope=170e6, points=None):
    common = dict(top=None, channel=channel, band=9, vtune=vtune, gain=3270)
    return refspur.trim(None, channel, common, slope, 8e-12, 3e-9, locked=locked, points=points)


def kinds(runs):
    return [kind for kind, _, _ in runs]


def test_near_trim_hands_over_to_the_loop_run(monkeypatch):
    channel = loop.Channel(30.72)
    runs, locked = tuned_oscillator(monkeypatch, lambda v, k: channel.f_vco + 160e6 * (v - 0.65))
    band, vtune, *_, runs_used, _, _, loop_run = trimmed(channel, locked)
    assert kinds(runs) == ["trim", "trim", "loop"]
    assert loop_run is not None and runs_used == 3
    assert abs(160e6 * (vtune - 0.65)) <= refspur.TRIM_TOLERANCE


def test_far_first_trim_runs_no_loop_deck(monkeypatch):
    channel = loop.Channel(30.72)
    runs, locked = tuned_oscillator(monkeypatch, lambda v, k: channel.f_vco + 170e6 * (v - 0.65))
    *_, runs_used, _, _, loop_run = trimmed(channel, locked)
    assert kinds(runs) == ["trim", "trim"]
    assert loop_run is None and runs_used == 2


def test_missed_loop_run_falls_back_to_trim_decks(monkeypatch):
    channel = loop.Channel(30.72)
    # the loop run lands 0.5 MHz off the line that the trims follow
    runs, locked = tuned_oscillator(
        monkeypatch, lambda v, k: channel.f_vco + 160e6 * (v - 0.65) + (0.5e6 if k == 2 else 0.0))
    *_, loop_run = trimmed(channel, locked)
    assert kinds(runs) == ["trim", "trim", "loop", "trim"]
    assert loop_run is None


def test_loop_run_waits_for_a_placed_sample(monkeypatch):
    channel = loop.Channel(30.72)
    runs, locked = tuned_oscillator(monkeypatch, lambda v, k: channel.f_vco + 160e6 * (v - 0.65), placed_from=2)
    *_, loop_run = trimmed(channel, locked)
    assert kinds(runs) == ["trim", "trim", "trim"]
    assert loop_run is None


def test_vtune_steps_onto_the_channel_inside_the_tolerance(monkeypatch):
    channel = loop.Channel(30.72)
    runs, locked = tuned_oscillator(monkeypatch, lambda v, k: channel.f_vco + 170e6 * (v - 0.65), placed_from=1)
    _, vtune, _, _, error, *_ = trimmed(channel, locked, vtune=0.65 + 0.2e6 / 170e6)
    assert runs[1][1] == pytest.approx(0.65, abs=1e-6)
    assert abs(error) < 1e3


def test_later_trims_stop_after_the_lock_read(monkeypatch):
    channel = loop.Channel(30.72)
    runs, _ = tuned_oscillator(monkeypatch, lambda v, k: channel.f_vco + 160e6 * (v - 0.65))
    trimmed(channel, None)
    assert runs[0][2] == pytest.approx(3e-9)
    assert runs[1][2] == pytest.approx(1.7e-9 + loop.READ_DELAY + refspur.STOP_MARGIN)


# tuning curve's shape

CURVE = [(0.45, 4.70e9, 0.8), (0.6, 4.724e9, 0.8), (0.75, 4.748e9, 0.8), (0.9, 4.763e9, 0.8)]


def test_chord_ratio_across_the_flattening():
    # 160 MHz/V up to 0.75 V and 100 MHz/V above: a chord of 145 MHz/V from 0.6 to 0.8 V
    assert refspur.chord_ratio(CURVE, 0.6, 0.8) == pytest.approx(100 / 145, rel=1e-3)
    assert refspur.chord_ratio(CURVE, 0.8, 0.6) == pytest.approx(160 / 145, rel=1e-3)


def test_chord_ratio_inside_one_segment_is_one():
    assert refspur.chord_ratio(CURVE, 0.62, 0.70) == pytest.approx(1.0)


def test_chord_ratio_bad_curve_or_chord_fails():
    with pytest.raises(loop.BenchError):
        refspur.chord_ratio(CURVE, 0.7, 0.7)
    with pytest.raises(loop.BenchError):
        refspur.chord_ratio(list(reversed(CURVE)), 0.6, 0.8)
    with pytest.raises(loop.BenchError):
        refspur.chord_ratio(CURVE, 0.6, 0.95)


def test_secant_over_the_flattening_takes_the_local_slope(monkeypatch):
    channel = loop.Channel(30.72)
    volts, frequencies = zip(*[(v, f) for v, f, _ in CURVE])
    offset = channel.f_vco - np.interp(0.8, volts, frequencies)
    runs, _ = tuned_oscillator(monkeypatch, lambda v, k: np.interp(v, volts, frequencies) + offset)
    _, vtune, *_, slope, _, _ = trimmed(channel, None, slope=160e6, points=CURVE)
    assert len(runs) == 3
    assert vtune == pytest.approx(0.8, abs=1e-6)
    assert slope == pytest.approx(100e6, rel=1e-3)
