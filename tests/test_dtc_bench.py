"""Checks of the DTC bench's log readers, transfer figures and servo search."""

import importlib.util
import math
import sys
from pathlib import Path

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


def log_of(delays, period_code, settled_drift_s=0.0):
    lines = [USAGE_LINES]
    lines += [f"result {code} {delay * 1e-12:.9e}" for code, delay in delays.items()]
    lines.append(f"period {period_code} {(delays[0] + 0.26 * period_code) * 1e-12:.9e}")
    for code in (0, FULL):
        lines.append(f"settled {code} {delays[code] * 1e-12 + settled_drift_s:.9e} 0.001 1.199 -3.2e-03")
    return "\n".join(lines) + "\n"


# transfer log reader

def test_reads_every_code_period_and_settled_run():
    delays = line_delays()
    read, period_code, settled = dtc.read_results(log_of(delays, 801), dtc.bench_codes())
    assert read[512] == pytest.approx(1000 + 0.26 * 512, abs=1e-6)
    assert period_code == 801
    assert read[801] == pytest.approx(1000 + 0.26 * 801, abs=1e-6)
    assert set(settled) == {0, FULL}
    assert settled[FULL][3] == pytest.approx(-3.2e-3)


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
    with pytest.raises(RuntimeError, match="settled"):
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
    settled = {0: [1002.0e-12, 0, 1.2, -3e-3], FULL: [(1002.0 + 0.26 * FULL + 1.5) * 1e-12, 0, 1.2, -3e-3]}
    result = dtc.settled_figures(figures, settled, delays)
    assert result["range_ps"] == pytest.approx(0.26 * FULL + 1.5)
    assert result["first_edge_range_ps"] == pytest.approx(0.26 * FULL)
    assert result["first_edge_offset_ps"] == pytest.approx(2.0)
    assert result["range_error_pct"] == pytest.approx(100 * (0.26 * FULL + 1.5 - 267) / 267)


def test_settled_range_far_from_the_single_edges_fails():
    delays = line_delays()
    delays[801] = 1000 + 0.26 * 801
    figures, _ = dtc.transfer_figures(delays, 801)
    settled = {0: [1000e-12, 0, 1.2, -3e-3], FULL: [(1000 + 0.26 * FULL * 1.02) * 1e-12, 0, 1.2, -3e-3]}
    with pytest.raises(ValueError, match="settled range"):
        dtc.settled_figures(figures, settled, delays)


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
    # the end codes' single edges are the first of their settled runs, the period run gives the nominal supply
    assert len(runs) == len(dtc.bench_codes()) + 1 + 4
    assert lines[-3] == "rusage all"
    assert "reset" not in lines and not any(line.startswith("alterparam") for line in lines)
    steps = [line for line in lines if line.startswith("alter vdd_dut")]
    assert steps == ["alter vdd_dut dc=1.1900", "alter vdd_dut dc=1.2100"] * 2


def test_runs_stop_just_past_the_edges_they_measure():
    lines = dtc.transfer_control(dtc.bench_codes(), 1.2).split("\n")
    stops = [line for line in lines if line.startswith("let stop")]
    start = dtc.FIRST_EDGE + dtc.T_REF
    assert float(stops[0].split("=")[1]) == pytest.approx(start + dtc.END_WINDOW)
    assert stops[1] == f"let stop = {start:.6g} + $end_{FULL} + 1e-10"
    assert stops[2] == f"let stop = {dtc.FIRST_EDGE:.6g} + $end_0 + ($end_{FULL} - $end_0) * {15 / FULL:.6f} + 1e-10"
    assert stops[-1] == f"let stop = {dtc.FIRST_EDGE:.6g} + $end_0 + 1e-10"
    # the first settled run is full scale's, whose delay bounds code 0's second edge
    assert lines.index(f'echo "result {FULL} $&delay"') < lines.index('echo "result 0 $&delay"')
    sine = dtc.sine_control(1.2, 801, {0: 1.6e-9, 801: 1.8e-9}).split("\n")
    sine_stops = [float(line.split()[2]) for line in sine if line.startswith("tran ")]
    assert sine_stops == pytest.approx([dtc.SINE_EDGE + 1.8e-9 + dtc.SINE_MARGIN] * 2
                                       + [dtc.SINE_EDGE + 1.6e-9 + dtc.SINE_MARGIN] * 2, rel=1e-5)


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
        return (3e3 * (level - 0.65) + (servo.T_REF / 2) ** -0.5) ** -2 - servo.T_REF / 2
    points = [(0.70, error(0.70)), (0.74, error(0.74))]
    guess, slope = servo.next_guess(points)
    assert guess == pytest.approx(0.65, abs=1e-9)
    assert slope == pytest.approx((error(0.74) - error(0.70)) / 0.04)
    assert servo.next_guess(points[::-1])[0] == pytest.approx(0.65, abs=1e-9)


def test_linearised_error_is_zero_at_the_edge_and_rises_with_an_early_trip():
    assert servo.linearised(0.0) == 0
    assert servo.linearised(-100e-12) > 0 > servo.linearised(100e-12)
    with pytest.raises(servo.ServoError, match="run time"):
        servo.linearised(-servo.T_REF)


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
        assert settle == pytest.approx(math.log(100) / -math.log(0.97) * servo.T_REF)
    assert servo.settling(points[2:], -15e-9) == (None, None)
    with pytest.raises(servo.ServoError, match="gain"):
        servo.settling(points, 15e-9)


# duty and supply conditions

def test_square_at_half_duty_is_the_servo_reference_and_falls_at_its_duty():
    edges = [dtc.FIRST_EDGE + k * dtc.T_REF for k in range(3)]
    assert dtc.square_pwl(1.2, 2) == dtc.loop.reference_pwl(edges, edges[-1] + dtc.T_REF, 1.2)
    points = [float(value) for value in dtc.square_pwl(1.2, 2, 0.4).split()]
    times, levels = points[0::2], points[1::2]
    ramp = dtc.loop.REF_EDGE / 0.8
    rises = [t + ramp / 2 for t, t_next, v, v_next in zip(times, times[1:], levels, levels[1:]) if v == 0 and v_next == 1.2]
    falls = [t + ramp / 2 for t, t_next, v, v_next in zip(times, times[1:], levels, levels[1:]) if v == 1.2 and v_next == 0]
    assert rises[0] == pytest.approx(dtc.FIRST_EDGE)
    assert falls[0] - rises[0] == pytest.approx(0.4 * dtc.T_REF)


def test_receiver_starts_a_duty_below_the_pin_level():
    text = dtc.reference("cmos", 1.2, 0.4)
    common = servo.COMMON_SHARE * 1.2
    assert f"v(xrefbuf.receive)={common - 0.48:.6f}" in text


def conditions_of(transfer=None, duty=None):
    transfer = transfer if transfer is not None else (CASES / "dtc_conditions.log").read_text()
    duty = duty if duty is not None else (CASES / "dtc_duty.log").read_text()
    return dtc.read_conditions(transfer, {40: duty}, 801)


def test_conditions_are_read_from_the_case_logs():
    conditions = conditions_of()
    assert set(conditions) == {(50, -10), (50, 0), (50, 10), (40, 0)}
    assert conditions[(50, 10)] == (pytest.approx(1640.0), pytest.approx(1848.3), pytest.approx(-32e-12))
    assert conditions[(50, -10)][:2] == (pytest.approx(1645.0), pytest.approx(1853.3))
    assert conditions[(40, 0)] == (pytest.approx(1642.7), pytest.approx(1850.8), pytest.approx(64e-12))


def test_missing_or_garbled_conditions_fail():
    text = (CASES / "dtc_conditions.log").read_text()
    with pytest.raises(RuntimeError, match="high supply"):
        conditions_of("\n".join(line for line in text.split("\n") if not line.startswith("trip cmos high")))
    with pytest.raises(RuntimeError, match="0 lines"):
        conditions_of(text.replace("result 0 1.642700e-09", "result 0 nan"))
    with pytest.raises(RuntimeError, match="not a number"):
        conditions_of(text.replace("trip cmos low 2.000000e-12", "trip cmos low 1e999"))
    with pytest.raises(RuntimeError, match="2 lines"):
        conditions_of(text + "trip cmos low 3e-12\n")
    with pytest.raises(RuntimeError, match="40 % duty"):
        conditions_of(duty="\n".join(line for line in (CASES / "dtc_duty.log").read_text().split("\n")
                                      if not line.startswith("duty 40 801")))
    with pytest.raises(RuntimeError, match="failure"):
        conditions_of(duty=(CASES / "dtc_duty.log").read_text() + "Error: measure trip failed\n")


def test_settled_range_takes_out_the_trip_left():
    # 208.1 ps over 801 codes is 265.76 ps of full scale held, and a replica 32 ps early of a
    # 3.2 ns high phase settles 1 % slower
    held = 208.1 * FULL / 801
    assert dtc.settled_range((1642.7, 1850.8, 0.0), 0.5, 801) == pytest.approx(held)
    early = dtc.settled_range((1642.7, 1850.8, -32e-12), 0.5, 801)
    late = dtc.settled_range((1642.7, 1850.8, 32e-12), 0.5, 801)
    assert early == pytest.approx(held * (1 + 32e-12 / (0.5 * dtc.T_REF)))
    assert late < held < early
    # the high phase of a 40 % square is the run
    assert dtc.settled_range((1642.7, 1850.8, 32e-12), 0.4, 801) == pytest.approx(held * (1 - 32e-12 / (0.4 * dtc.T_REF)))
    with pytest.raises(ValueError, match="not later"):
        dtc.settled_range((1850.8, 1642.7, 0.0), 0.5, 801)


def test_condition_errors_against_the_design_value():
    errors = dtc.condition_errors(conditions_of(), 801)
    held = 208.1 * FULL / 801
    assert errors[(50, 0)] == pytest.approx(100 * (held / dtc.DESIGN_RANGE_PS - 1))
    high = 208.3 * FULL / 801
    assert errors[(50, 10)] == pytest.approx(100 * (high * (1 + 32e-12 / (0.5 * dtc.T_REF)) / dtc.DESIGN_RANGE_PS - 1))
    assert errors[(40, 0)] == pytest.approx(100 * (held * (1 - 64e-12 / (0.4 * dtc.T_REF)) / dtc.DESIGN_RANGE_PS - 1))
    assert dtc.worst_signed(errors.values()) == pytest.approx(errors[(40, 0)])


def test_worst_signed_in_both_orders():
    assert dtc.worst_signed([0.5, -1.2]) == -1.2
    assert dtc.worst_signed([-1.2, 0.5]) == -1.2
    assert dtc.worst_signed([1.2, -0.5]) == 1.2
    with pytest.raises(ValueError):
        dtc.worst_signed([])


def test_duty_deck_measures_both_hold_edges_and_the_trip():
    lines = dtc.duty_control(1.2, 0.6, 801, 3.6e-9).split("\n")
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2 and all(lines[index + 1] == dtc.USAGE for index in runs)
    assert float(lines[runs[0]].split()[2]) == pytest.approx(3.6e-9)
    assert float(lines[runs[1]].split()[2]) == pytest.approx(dtc.FIRST_EDGE + 0.6 * dtc.T_REF + dtc.TRIP_MARGIN, rel=1e-5)
    assert sum("v(hold)" in line for line in lines) == 2 and sum("v(xdtc.trip)=0.6 " in line for line in lines) == 1
    echoes = [line for line in lines if line.startswith("echo")]
    assert echoes == ['echo "duty 60 0 $&delay"', 'echo "duty 60 801 $&delay"', 'echo "trip 60 $&trip_error"']


def test_supply_steps_at_the_period_code_run_on_to_the_trip():
    lines = dtc.transfer_control(dtc.bench_codes(), 1.2).split("\n")
    trips = [line for line in lines if line.startswith('echo "trip cmos')]
    assert trips == ['echo "trip cmos nominal $&trip_error"', 'echo "trip cmos low $&trip_error"',
                     'echo "trip cmos high $&trip_error"']
    period = lines.index('echo "period $period_code $&delay"')
    assert lines[period + 1].startswith("meas tran trip when")
    sine = dtc.sine_control(1.2, 801, {0: 1.6e-9, 801: 1.8e-9})
    assert "trip" not in sine and sine.count("tran 1p") == 4
    assert "alter vdd_dut dc=1.2000" not in sine


def test_every_delay_is_taken_at_the_hold_edge():
    assert "v(hold)" in dtc.edge_measure("edge", 1.2, 1e-9) and "v(ref_d)" not in dtc.edge_measure("edge", 1.2, 1e-9)
    assert "xsampler tank tank hold hold_b" in dtc.circuit("cmos", 1.2, 0.6)


# servo map and its closes

def linear_error(level):
    """Trip error whose linearised scale is 3e3 (s^-1/2)/V * (level - 0.65), so a low level trips late."""
    return (3e3 * (level - 0.65) + (servo.T_REF / 2) ** -0.5) ** -2 - servo.T_REF / 2


def linear_map(levels, equilibrium=0.65, gain=0.03):
    return [(level, linear_error(level), -gain * (level - equilibrium)) for level in levels]


def test_level_for_a_share_of_full_scale_and_back():
    points = linear_map([0.60, 0.64, 0.66])
    target = 0.1 * dtc.T_REF / 2
    level = dtc.level_for(points, target)
    assert linear_error(level) == pytest.approx(target, rel=1e-6)
    assert dtc.stop_share(points + [(level, linear_error(level), 0.0)], level) == pytest.approx(10.0, rel=1e-4)
    assert dtc.level_for(points, 0.0) == pytest.approx(0.65, abs=1e-9)
    assert dtc.level_for(points[::-1], -0.2 * dtc.T_REF) == pytest.approx(dtc.level_for(points, -0.2 * dtc.T_REF))
    assert linear_error(dtc.level_for(points, -0.2 * dtc.T_REF)) == pytest.approx(-0.2 * dtc.T_REF, rel=1e-6)
    with pytest.raises(ValueError, match="two runs"):
        dtc.level_for(points[:1], 0.0)


def test_a_straight_map_stops_at_its_equilibrium_from_both_sides():
    points = linear_map([0.55, 0.62, 0.649, 0.70, 0.75])
    for ordered in (points, points[::-1]):
        assert dtc.servo_stop(ordered, 0.55) == pytest.approx(0.65, abs=1e-8)
        assert dtc.servo_stop(ordered, 0.75) == pytest.approx(0.65, abs=1e-8)


def test_a_dead_zone_stops_each_close_at_its_own_edge():
    # no step at all between 0.64 and 0.66
    points = [(0.55, linear_error(0.55), 2.7e-3), (0.64, linear_error(0.64), 0.0),
              (0.66, linear_error(0.66), 0.0), (0.75, linear_error(0.75), -2.7e-3)]
    low, high = dtc.servo_stop(points, 0.55), dtc.servo_stop(points[::-1], 0.75)
    assert 0.639 < low <= 0.64 and 0.66 <= high < 0.661
    assert dtc.stop_share(points, low) > 0 > dtc.stop_share(points, high)


def test_a_map_that_runs_away_or_is_garbled_fails():
    away = [(level, error, -step) for level, error, step in linear_map([0.55, 0.65, 0.75])]
    with pytest.raises(ValueError, match="leaves"):
        dtc.servo_stop(away, 0.56)
    with pytest.raises(ValueError, match="three"):
        dtc.servo_stop(linear_map([0.55, 0.75]), 0.6)
    garbled = linear_map([0.55, 0.65, 0.75])
    garbled[1] = (0.65, garbled[1][1], float("nan"))
    with pytest.raises(ValueError, match="not numbers"):
        dtc.servo_stop(garbled, 0.6)
