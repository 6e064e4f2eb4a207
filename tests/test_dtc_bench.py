"""Checks of the DTC bench's log readers, transfer figures and servo search."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dtc = load("dtc")
servo = load("dtc_servo")

FULL = dtc.FULL_SCALE
USAGE_LINES = """Transient analysis time = 2.34607

Transient timepoints = 719

Transient iterations = 1586
Total elapsed time (seconds) = 188.993
Rejected timepoints = 0
Stack = 0 bytes.
"""


def line_delays(zero_ps=1000.0, lsb_ps=0.26, bow_ps=0.0):
    return {code: zero_ps + lsb_ps * code + bow_ps * math.sin(math.pi * code / FULL) for code in dtc.bench_codes()}


def log_of(delays, period_code, settled_drift_s=0.0, zero_edges=(0.0, 0.2, 0.1)):
    lines = [USAGE_LINES]
    lines += [f"result {code} {delay * 1e-12:.9e}" for code, delay in delays.items()]
    lines.append(f"period {period_code} {(delays[0] + 0.26 * period_code) * 1e-12:.9e}")
    for edge, offset in enumerate(zero_edges, 1):
        lines.append(f"edge 0 {edge} {(delays[0] + offset) * 1e-12 + settled_drift_s:.9e}")
    lines.append(f"edge {FULL} 1 {delays[FULL] * 1e-12 + settled_drift_s:.9e}")
    for code in (0, FULL):
        lines.append(f"settled {code} 0.001 1.199 -3.2e-03")
    return "\n".join(lines) + "\n"


# transfer log reader

def test_reads_every_code_period_and_settled_run():
    delays = line_delays()
    read, period_code, edges, settled = dtc.read_results(log_of(delays, 801), dtc.bench_codes())
    assert read[512] == pytest.approx(1000 + 0.26 * 512, abs=1e-6)
    assert period_code == 801
    assert read[801] == pytest.approx(1000 + 0.26 * 801, abs=1e-6)
    assert edges[0] == pytest.approx({1: 1000.0, 2: 1000.2, 3: 1000.1})
    assert edges[FULL] == pytest.approx({1: 1000 + 0.26 * FULL})
    assert set(settled) == {0, FULL}
    assert settled[FULL][2] == pytest.approx(-3.2e-3)


def test_missing_or_garbled_settled_edge_fails():
    text = log_of(line_delays(), 801)
    with pytest.raises(RuntimeError, match="settled edges"):
        dtc.read_results("\n".join(line for line in text.split("\n") if not line.startswith("edge 0 2")), dtc.bench_codes())
    with pytest.raises(RuntimeError, match="settled edges"):
        dtc.read_results(text.replace(f"edge {FULL} 1 ", f"edge {FULL} 1 nan #"), dtc.bench_codes())


def test_zero_spread_is_the_widest_pair_in_any_order():
    assert dtc.zero_spread({0: {1: 1000.0, 2: 1000.6, 3: 1000.1}}) == pytest.approx(0.6)
    assert dtc.zero_spread({0: {1: 1000.6, 2: 1000.0, 3: 1000.1}}) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        dtc.zero_spread({0: {1: 1000.0}})


def test_missing_code_fails():
    delays = line_delays()
    del delays[256]
    with pytest.raises(RuntimeError, match="256"):
        dtc.read_results(log_of(delays, 801), dtc.bench_codes())


def test_error_line_fails():
    text = "Error: measure edge failed\n" + log_of(line_delays(), 801)
    with pytest.raises(RuntimeError, match="failure"):
        dtc.read_results(text, dtc.bench_codes())


def test_missing_period_and_settled_runs_fail():
    text = log_of(line_delays(), 801)
    with pytest.raises(RuntimeError, match="period"):
        dtc.read_results("\n".join(line for line in text.split("\n") if not line.startswith("period")), dtc.bench_codes())
    with pytest.raises(RuntimeError, match="settled runs"):
        dtc.read_results("\n".join(line for line in text.split("\n") if not line.startswith(f"settled {FULL}")), dtc.bench_codes())


# transfer figures

def test_straight_line():
    delays = line_delays(lsb_ps=0.26)
    delays[801] = 1000 + 0.26 * 801
    figures, inl = dtc.transfer_figures(delays, 801)
    assert figures["range_ps"] == pytest.approx(0.26 * FULL)
    assert figures["lsb_ps"] == pytest.approx(0.26)
    assert figures["inl_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["reversals"] == 0
    assert figures["gain_word"] == 4 * 801


def test_range_error_against_the_design_value():
    # 2 % long and 2 % short of 267 ps
    for share in (1.02, 0.98):
        lsb = dtc.DESIGN_RANGE_PS * share / FULL
        delays = line_delays(lsb_ps=lsb)
        delays[801] = 1000 + lsb * 801
        figures, _ = dtc.transfer_figures(delays, 801)
        assert figures["range_error_pct"] == pytest.approx(100 * (share - 1), abs=1e-9)


def test_bow_gives_its_peak_as_inl():
    delays = line_delays(bow_ps=2.0)
    delays[801] = 1000 + 0.26 * 801 + 2.0 * math.sin(math.pi * 801 / FULL)
    figures, inl = dtc.transfer_figures(delays, 801)
    assert figures["inl_ps"] == pytest.approx(2.0, abs=0.01)
    assert inl[512] == pytest.approx(2.0, abs=0.01)


def test_period_inl_uses_the_period_end_point():
    # a kink at code 801 bends the full-scale line but leaves the period's own line straight
    delays = {code: 1000 + (0.26 * code if code <= 801 else 0.26 * 801 + 0.4 * (code - 801)) for code in dtc.bench_codes()}
    delays[801] = 1000 + 0.26 * 801
    figures, _ = dtc.transfer_figures(delays, 801)
    assert figures["inl_period_ps"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_ps"] > 10


def test_reversal_is_counted():
    delays = line_delays()
    delays[801] = 1000 + 0.26 * 801
    delays[512] = delays[511] - 0.1
    figures, _ = dtc.transfer_figures(delays, 801)
    assert figures["reversals"] == 1
    assert figures["dnl_max_lsb"] == pytest.approx(abs((delays[512] - delays[511]) / figures["lsb_ps"] - 1))


def test_falling_transfer_missing_end_or_period_outside_fails():
    delays = {code: 1000 - 0.26 * code for code in dtc.bench_codes()}
    with pytest.raises(ValueError, match="full-scale"):
        dtc.transfer_figures(delays, 801)
    delays = line_delays()
    del delays[FULL]
    with pytest.raises(ValueError):
        dtc.transfer_figures(delays, 801)
    with pytest.raises(ValueError, match="period"):
        dtc.transfer_figures(line_delays(), 0)
    with pytest.raises(ValueError, match="801"):
        dtc.transfer_figures(line_delays(), 801)


def test_range_is_read_on_the_settled_cycle():
    delays = line_delays()
    delays[801] = 1000 + 0.26 * 801
    figures, _ = dtc.transfer_figures(delays, 801)
    edges = {0: {1: 1002.0, 2: 1002.1, 3: 1002.0}, FULL: {1: 1002.0 + 0.26 * FULL + 1.5}}
    result = dtc.settled_figures(figures, edges, delays)
    assert result["range_ps"] == pytest.approx(0.26 * FULL + 1.5)
    assert result["first_edge_range_ps"] == pytest.approx(0.26 * FULL)
    assert result["first_edge_offset_ps"] == pytest.approx(2.0)
    assert result["range_error_pct"] == pytest.approx(100 * (0.26 * FULL + 1.5 - 267) / 267)


def test_settled_range_far_from_the_single_edges_fails():
    delays = line_delays()
    delays[801] = 1000 + 0.26 * 801
    figures, _ = dtc.transfer_figures(delays, 801)
    edges = {0: {1: 1000.0, 2: 1000.0, 3: 1000.0}, FULL: {1: 1000 + 0.26 * FULL * 1.02}}
    with pytest.raises(ValueError, match="settled range"):
        dtc.settled_figures(figures, edges, delays)


# supply steps

def test_supply_slope_from_the_case_log():
    slopes = dtc.read_supply((CASES / "dtc_supply.log").read_text(), "cmos")
    # 10 mV either side: a 0.6 ps fall over 20 mV at code 801, a 2 ps rise at code 0
    assert slopes[801] == pytest.approx(-0.03, abs=1e-9)
    assert slopes[0] == pytest.approx(0.1, abs=1e-9)
    assert dtc.worst_slope(slopes) == pytest.approx(0.1)


def test_worst_slope_keeps_sign_in_both_orders():
    assert dtc.worst_slope({0: 0.1, 801: -0.3}) == pytest.approx(-0.3)
    assert dtc.worst_slope({801: -0.3, 0: 0.1}) == pytest.approx(-0.3)
    assert dtc.worst_slope({0: 0.3, 801: -0.1}) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        dtc.worst_slope({})


def test_incomplete_or_garbled_supply_steps_fail():
    text = (CASES / "dtc_supply.log").read_text()
    with pytest.raises(RuntimeError, match="incomplete"):
        dtc.read_supply("\n".join(line for line in text.split("\n") if "801 high" not in line), "cmos")
    with pytest.raises(RuntimeError, match="incomplete"):
        dtc.read_supply(text.replace("supply cmos 0 low 1.0990e-09", "supply cmos 0 low nan"), "cmos")
    with pytest.raises(RuntimeError, match="sine"):
        dtc.read_supply(text, "sine")


# deck

def test_codes_hold_both_sides_of_the_upper_carries():
    codes = dtc.bench_codes()
    for bit in range(4, dtc.BITS):
        assert (1 << bit) - 1 in codes and 1 << bit in codes
    assert codes[0] == 0 and codes[-1] == FULL
    assert len(codes) < len(dtc.bench_codes(64))


def test_every_run_prints_its_usage_and_supply_steps_alter_only_the_source():
    lines = dtc.transfer_control(dtc.bench_codes(), 1.2).split("\n")
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert all(lines[index + 1] == dtc.USAGE for index in runs)
    assert len(runs) == len(dtc.bench_codes()) + 1 + 6 + 2 + 3
    assert lines[-3] == "rusage all"
    assert "reset" not in lines and not any(line.startswith("alterparam") for line in lines)
    steps = [line for line in lines if line.startswith("alter vdd_dut")]
    assert steps == ["alter vdd_dut dc=1.1900", "alter vdd_dut dc=1.2100", "alter vdd_dut dc=1.2000"] * 3
    assert sum(line.startswith("meas tran edge when v(hold)") for line in lines) == len(runs) - 2 - 3
    assert not any("v(ref_d)=" in line for line in lines if line.startswith("meas tran edge"))


def test_reference_starts_low_and_rises_at_the_first_edge():
    points = [float(value) for value in servo.reference_pwl(1.2, 2).split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 0
    rising = [t for t, t_next, v, v_next in zip(times, times[1:], levels, levels[1:]) if v == 0 and v_next == 1.2]
    midpoints = [t + servo.loop.REF_EDGE / 0.8 / 2 for t in rising]
    assert midpoints[0] == pytest.approx(servo.FIRST_EDGE)
    assert midpoints[1] - midpoints[0] == pytest.approx(servo.T_REF)


# servo search

def test_servo_run_is_read():
    error, step = servo.parse_run((CASES / "dtc_servo_run.log").read_text())
    assert error == pytest.approx(5.63202e-09 - 5.63314e-09)
    assert step == pytest.approx(0.652444 - 0.652437)


def test_servo_run_without_values_or_with_an_error_fails():
    text = (CASES / "dtc_servo_run.log").read_text()
    with pytest.raises(servo.ServoError, match="printed no"):
        servo.parse_run("\n".join(line for line in text.split("\n") if not line.startswith("servo_run")))
    with pytest.raises(servo.ServoError, match="failed"):
        servo.parse_run(text + "\nError: measure trip failed\n")
    with pytest.raises(servo.ServoError, match="exit 1"):
        servo.parse_run(text, 1)


def test_secant_step_lands_on_a_line_of_the_linearised_error():
    # errors built so that the linearised scale is 3e3 (s^-1/2)/V * (servo - 0.65)
    def error(level):
        return (3e3 * (level - 0.65) + (servo.RUN) ** -0.5) ** -2 - servo.RUN
    points = [(0.70, error(0.70)), (0.74, error(0.74))]
    guess, slope = servo.next_guess(points)
    assert guess == pytest.approx(0.65, abs=1e-9)
    assert slope == pytest.approx((error(0.74) - error(0.70)) / 0.04)
    assert servo.next_guess(points[::-1])[0] == pytest.approx(0.65, abs=1e-9)


def test_linearised_error_is_zero_at_the_edge_and_rises_with_an_early_trip():
    assert servo.linearised(0.0) == 0
    assert servo.linearised(-100e-12) > 0 > servo.linearised(100e-12)
    with pytest.raises(servo.ServoError, match="run time"):
        servo.linearised(-servo.RUN)


def test_secant_refuses_a_flat_or_rising_error():
    with pytest.raises(servo.ServoError, match="does not move"):
        servo.next_guess([(0.70, 1e-10), (0.74, 1e-10)])
    with pytest.raises(servo.ServoError, match="wrong way"):
        servo.next_guess([(0.70, -1e-10), (0.74, 1e-10)])
    with pytest.raises(servo.ServoError, match="does not move"):
        servo.next_guess([(0.70, -1e-10), (0.70, -2e-10)])


def test_settling_from_the_widest_pair_in_both_orders():
    # pump step 2 mV/ns of error and trip slope -15 ns/V give a gain of 0.03 a cycle
    points = [(0.70, -0.5e-9, -1.0e-3), (0.60, 0.5e-9, 1.0e-3), (0.65, 0.01e-9, 0.05e-3)]
    for ordered in (points, points[::-1]):
        gain, settle = servo.settling(ordered, -15e-9)
        assert gain == pytest.approx(0.03)
        assert settle == pytest.approx(math.log(100) / -math.log(0.97) * servo.UPDATE)
    assert servo.settling(points[2:], -15e-9) == (None, None)
    with pytest.raises(servo.ServoError, match="gain"):
        servo.settling(points, 15e-9)


# duty and supply spread

def trips_of(shifts):
    """Trip errors in s: 20 ps at nominal, shifted by the given ps at (duty, offset)."""
    trips = {(duty, offset): 20e-12 for duty in (40, 50, 60) for offset in (0,)}
    trips.update({(50, -10): 20e-12, (50, 10): 20e-12})
    for key, shift in shifts.items():
        trips[key] = 20e-12 + shift * 1e-12
    return trips


def test_trips_are_read_by_duty_and_supply():
    text = "trip 50 -10 2.1e-11\ntrip 50 +10 1.9e-11\ntrip 50 +0 2.0e-11\ntrip 40 +0 2.5e-11\n"
    trips = dtc.read_trips(text)
    assert trips == pytest.approx({(50, -10): 2.1e-11, (50, 10): 1.9e-11, (50, 0): 2.0e-11, (40, 0): 2.5e-11})
    with pytest.raises(RuntimeError, match="no replica trip"):
        dtc.read_trips("trip 50 +0 nan\n")
    with pytest.raises(RuntimeError, match="failure"):
        dtc.read_trips(text + "Error: measure trip failed\n")


def test_late_trip_shortens_the_settled_full_scale():
    # a trip 64 ps late at 40 % duty is 1 % of the run, so the servo shortens the full scale by 1 %
    lsb = {-10: 1.0, 0: 1.0, 10: 1.0}
    figures, errors = dtc.spread_figures(267.0, 0.26, trips_of({(40, 0): 64.0}), lsb)
    assert errors[(40, 0)] == pytest.approx(-100 * 64e-12 / dtc.RUN, rel=1e-9)
    assert errors[(50, 0)] == pytest.approx(0, abs=1e-12)
    assert figures["full_scale_error_pct"] == pytest.approx(100 * (1 - 64e-12 / dtc.RUN) * 1.0 - 100, rel=1e-9)
    # the reset gain lies 3 % above the nominal one-period gain, and the late trip narrows that
    period_code = dtc.OSCILLATOR_PERIOD_PS / 0.26
    assert figures["gain_error_pct"] == pytest.approx(100 * (4 * period_code / dtc.RESET_GAIN - 1), rel=1e-9)
    figures = dtc.spread_figures(267.0, 0.26 * 3205.13 / dtc.RESET_GAIN, trips_of({(40, 0): 64.0}), lsb)[0]
    assert figures["gain_error_pct"] == pytest.approx(
        100 * (4 * dtc.OSCILLATOR_PERIOD_PS / (0.26 * 3205.13 / dtc.RESET_GAIN) / (1 - 64e-12 / dtc.RUN) / dtc.RESET_GAIN - 1),
        rel=1e-9)
    assert figures["gain_error_pct"] > 0.9


def test_supply_and_duty_shifts_add_and_the_worst_keeps_its_sign_in_both_orders():
    lsb = {-10: 1.004, 0: 1.0, 10: 0.996}
    early = dtc.spread_figures(267.0, 0.26, trips_of({(60, 0): -32.0, (50, -10): -32.0}), lsb)[0]
    expected = 100 * (1.004 * (1 + 64e-12 / dtc.RUN) - 1)
    assert early["full_scale_error_pct"] == pytest.approx(expected, rel=1e-9)
    late = dtc.spread_figures(267.0, 0.26, trips_of({(40, 0): 32.0, (50, 10): 32.0}), lsb)[0]
    assert late["full_scale_error_pct"] == pytest.approx(100 * (0.996 * (1 - 64e-12 / dtc.RUN) - 1), rel=1e-9)
    assert dtc.worst_signed([0.1, -0.3, 0.2]) == -0.3
    assert dtc.worst_signed([0.2, -0.3, 0.1][::-1]) == -0.3
    assert dtc.worst_signed([0.4, -0.3]) == 0.4


def test_spread_with_a_missing_duty_or_supply_fails():
    lsb = {-10: 1.0, 0: 1.0, 10: 1.0}
    trips = trips_of({})
    del trips[(60, 0)]
    with pytest.raises(ValueError, match="duties"):
        dtc.spread_figures(267.0, 0.26, trips, lsb)
    with pytest.raises(ValueError, match="held delay"):
        dtc.spread_figures(267.0, 0.26, trips_of({}), {0: 1.0, 10: 1.0})
    trips = trips_of({})
    del trips[(50, 0)]
    with pytest.raises(ValueError, match="50 %"):
        dtc.spread_figures(267.0, 0.26, trips, lsb)


def test_held_delay_per_code_from_the_supply_steps():
    text = (CASES / "dtc_supply.log").read_text()
    lsb = dtc.held_lsb(text, 801)
    assert lsb[0] == 1.0
    assert lsb[-10] == pytest.approx((1.3093 - 1.0990) / (1.3090 - 1.1000))
    assert lsb[10] == pytest.approx((1.3087 - 1.1010) / (1.3090 - 1.1000))
    with pytest.raises(RuntimeError, match="incomplete"):
        dtc.held_lsb(text, 800)
    with pytest.raises(RuntimeError, match="incomplete"):
        dtc.held_lsb("\n".join(line for line in text.split("\n") if "0 high" not in line), 801)


# closes

def test_close_starts_where_the_linearised_line_puts_the_current_off():
    # trip error built so that the linearised scale is 3e3 (s^-1/2)/V * (servo - 0.65)
    def error(level):
        return (3e3 * (level - 0.65) + dtc.RUN ** -0.5) ** -2 - dtc.RUN
    points = [(0.64, error(0.64), 0.0), (0.66, error(0.66), 0.0)]
    for off in (0.1, -0.1):
        level = dtc.close_start(points, off)
        assert error(level) == pytest.approx(dtc.RUN * off, rel=1e-6)
    assert dtc.close_start(points, 0.1) < 0.65 < dtc.close_start(points, -0.1)
    assert dtc.close_start(points[::-1], 0.1) == pytest.approx(dtc.close_start(points, 0.1))
    with pytest.raises(ValueError):
        dtc.close_start([points[0], points[0]], 0.1)


def test_close_stop_in_percent_of_gain_of_either_sign():
    time = numpy.linspace(0, 20e-9, 2001)
    starts = [2e-9 + 2 * k * dtc.T_REF for k in range(3)]
    slope = -30e-9
    for offset in (1e-3, -1e-3):
        servo = numpy.full(time.shape, 0.65 + offset)
        stop = dtc.close_stop(time, servo, starts[:2], 0.65, slope)
        assert stop == pytest.approx(100 * slope * offset / dtc.RUN)
    with pytest.raises(ValueError, match="ends before"):
        dtc.close_stop(time, numpy.full(time.shape, 0.65), starts, 0.65, slope)
    with pytest.raises(ValueError, match="rises"):
        dtc.close_stop(time, numpy.full(time.shape, 0.65), starts[:2], 0.65, -slope)
    with pytest.raises(ValueError, match="not a number"):
        dtc.close_stop(time, numpy.full(time.shape, numpy.nan), starts[:2], 0.65, slope)


def test_duty_sets_the_falling_edge():
    for duty in (0.4, 0.6):
        points = [float(value) for value in servo.reference_pwl(1.2, 2, duty).split()]
        times, levels = points[0::2], points[1::2]
        rising = [t for t, t_next, v, v_next in zip(times, times[1:], levels, levels[1:]) if v == 0 and v_next == 1.2]
        falling = [t for t, t_next, v, v_next in zip(times, times[1:], levels, levels[1:]) if v == 1.2 and v_next == 0]
        assert falling[0] - rising[0] == pytest.approx(duty * servo.T_REF)
        assert rising[1] - rising[0] == pytest.approx(servo.T_REF)


# servo search

def test_pump_offset_from_the_widest_pair_and_the_latest_run():
    # 8 mV a ns of error and -0.4 mV at zero error: still at +50 ps
    points = [(0.70, -500e-12, -4.4e-3), (0.60, 500e-12, 3.6e-3), (0.65, 10e-12, -0.32e-3)]
    assert servo.pump_offset(points) == pytest.approx(50e-12)
    assert servo.pump_offset([points[1], points[0], points[2]]) == pytest.approx(50e-12)
    with pytest.raises(servo.ServoError, match="wrong way"):
        servo.pump_offset([(0.70, -500e-12, 4.4e-3), (0.60, 500e-12, -3.6e-3)])
    with pytest.raises(servo.ServoError, match="spread"):
        servo.pump_offset([(0.70, 1e-12, 0.0), (0.70, 1e-12, 0.0)])


def test_search_stops_where_a_run_leaves_the_integrator_still(monkeypatch):
    # error straight on the linearised scale, integrator step 8 mV a ns of error less 0.4 mV
    def error(level):
        return (3e3 * (level - 0.65) + servo.RUN ** -0.5) ** -2 - servo.RUN

    def run_point(corner, folder, level, bias_block, index):
        return error(level), 8e6 * error(level) - 0.4e-3

    monkeypatch.setattr(servo, "run_point", run_point)
    level, trip, gain, settle, points = servo.find_servo(None, None)
    assert trip == pytest.approx(50e-12, abs=2.5e-12)
    assert abs(points[-1][2]) < servo.STEP_TOLERANCE
    assert 0 < gain < 1 and settle > 0
