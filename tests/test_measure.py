"""Waveform measurements on signals of known answer."""

import math
from pathlib import Path

import numpy as np
import pytest

from sspll import measure
from sspll.measure import MeasureError

F_VCO = 4.8e9
T_VCO = 1 / F_VCO
FRAC_30_72 = round(0.72 * (1 << 24))


def jittered_time(stop, step, seed=1):
    """Uneven time points, as a simulator writes them."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# crossings and frequency

def test_rising_and_falling_crossings():
    phase = 0.3
    time = np.linspace(0, 5e-9, 5001)
    signal = np.sin(2 * np.pi * 1e9 * time - phase)
    rising = measure.crossings(time, signal, level=0.5)
    falling = measure.crossings(time, signal, level=0.5, edge="falling")
    first_rising = (math.asin(0.5) + phase) / (2 * np.pi * 1e9)
    first_falling = (math.pi - math.asin(0.5) + phase) / (2 * np.pi * 1e9)
    assert rising[:3] == pytest.approx(first_rising + np.arange(3) * 1e-9, abs=1e-14)
    assert falling[:3] == pytest.approx(first_falling + np.arange(3) * 1e-9, abs=1e-14)


def test_differential_crossings():
    time = np.linspace(0, 2e-9, 2001)
    difference = np.sin(2 * np.pi * 1e9 * time - 0.3)
    positive, negative = 0.6 + difference / 2, 0.6 - difference / 2
    rising = measure.crossings(time, positive, negative=negative)
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi * 1e9), abs=1e-14)


def test_crossings_refuse_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="crossings"):
        measure.crossings(time, np.zeros(11))
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings(time, np.where(time > 5e-10, np.nan, 0.0))
    with pytest.raises(MeasureError, match="points"):
        measure.crossings(time, np.zeros(10))
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(time, np.sin(time * 1e10), edge="up")


def test_frequency_of_tank():
    time = jittered_time(20 * T_VCO, T_VCO / 50)
    tank = 0.8 * np.sin(2 * np.pi * F_VCO * time + 1.0)
    assert measure.frequency(time, tank) == pytest.approx(F_VCO, rel=1e-5)
    assert measure.frequency(time, tank / 2, -tank / 2) == pytest.approx(F_VCO, rel=1e-5)


def test_frequency_needs_two_crossings():
    time = np.linspace(0, 0.8 * T_VCO, 100)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.sin(2 * np.pi * F_VCO * time))


# expected counts

def test_expected_counts_at_30_72():
    counts = measure.expected_counts(30, FRAC_30_72, first_edge=1, edges=5)
    assert list(counts) == [30, 31, 31, 30, 31]
    assert measure.expected_counts(30, FRAC_30_72, 1, 10000).mean() == pytest.approx(30.72, abs=1e-3)


def test_expected_counts_at_31_488_reach_32():
    counts = measure.expected_counts(31, round(0.488 * (1 << 24)), 1, 1000)
    assert set(counts) == {31, 32}
    assert counts.mean() == pytest.approx(31.488, abs=2e-3)


def test_expected_counts_refuse_wide_fraction():
    with pytest.raises(MeasureError):
        measure.expected_counts(30, 1 << 24, 1, 4)


# sampling errors

def sampled_tank(errors, slip_at=None, aperture=10e-12):
    """Tank, held sample and hold edges with chosen sampling errors at N = 30.72."""
    edges = len(errors)
    counts = measure.expected_counts(30, FRAC_30_72, 1, edges - 1)
    start = 3.25 * T_VCO
    numbers = 2 + np.concatenate([[0], np.cumsum(counts)])
    if slip_at is not None:
        numbers[slip_at] += 1
    zeros = start + numbers * T_VCO
    instants = zeros + np.asarray(errors)
    hold_edges = instants - aperture

    time = np.arange(0, instants[-1] + 2e-9, T_VCO / 100)
    amplitude = 0.8
    tank = amplitude * np.sin(2 * np.pi * F_VCO * (time - start))
    held = tank.copy()
    for edge, instant in zip(hold_edges, instants):
        holding = (time >= edge) & (time < edge + 1e-9)
        held[holding] = amplitude * np.sin(2 * np.pi * F_VCO * (instant - start))
    return time, tank, held, hold_edges, counts


def test_sampling_errors_signed():
    errors = np.array([2e-12, -3e-12, 5e-12, -1e-12, 0.5e-12, -7e-12, 4e-12])
    time, tank, held, edges, counts = sampled_tank(errors)
    result = measure.sampling_errors(
        time, tank / 2, -tank / 2, held / 2, -held / 2, edges, counts, read_delay=0.3e-9)
    assert result.errors == pytest.approx(errors, abs=0.05e-12)
    assert list(result.counts) == list(counts)
    assert len(measure.count_faults(result.counts, counts)) == 0


def test_sampling_slip_shows_count_and_period():
    errors = np.array([2e-12, -3e-12, 5e-12, -1e-12, 0.5e-12])
    time, tank, held, edges, counts = sampled_tank(errors, slip_at=2)
    result = measure.sampling_errors(time, tank, 0 * tank, held, 0 * held, edges, counts, read_delay=0.3e-9)
    assert result.errors[2] == pytest.approx(errors[2] + T_VCO, abs=0.05e-12)
    assert result.errors[3] == pytest.approx(errors[3], abs=0.05e-12)
    assert list(measure.count_faults(result.counts, counts)) == [1, 2]
    assert result.counts[1] == counts[1] + 1 and result.counts[2] == counts[2] - 1


def test_counts_hold_when_the_hold_edge_passes_a_crossing():
    # the hold edge lags the effective instant by 30 ps, so it falls on either side of a crossing
    errors = np.array([-20e-12, -25e-12, -35e-12, -25e-12, -40e-12])
    time, tank, held, edges, counts = sampled_tank(errors, aperture=-30e-12)
    result = measure.sampling_errors(time, tank, 0 * tank, held, 0 * held, edges, counts, read_delay=0.3e-9)
    assert result.errors == pytest.approx(errors, abs=0.05e-12)
    assert len(measure.count_faults(result.counts, counts)) == 0


def test_sampling_errors_refuse_short_count_list():
    errors = np.array([2e-12, -3e-12, 5e-12])
    time, tank, held, edges, counts = sampled_tank(errors)
    with pytest.raises(MeasureError, match="expected counts"):
        measure.sampling_errors(time, tank, 0 * tank, held, 0 * held, edges, counts[:1], read_delay=0.3e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.sampling_errors(time, tank, 0 * tank, held, 0 * held, edges, counts, read_delay=5e-9)


@pytest.mark.parametrize("errors", [[1e-12, -3e-12, 2e-12], [-3e-12, 1e-12, 2e-12], [2e-12, 1e-12, 3e-12]])
def test_largest_error_in_either_order(errors):
    assert measure.largest_error(errors) == pytest.approx(3e-12)


def test_largest_error_of_last_cycles():
    assert measure.largest_error([9e-12, 1e-12, -2e-12], last=2) == pytest.approx(2e-12)
    with pytest.raises(MeasureError):
        measure.largest_error([1e-12, np.nan])
    with pytest.raises(MeasureError):
        measure.largest_error([1e-12], last=2)


# Gm charge and lock faults

def test_gm_charge_removes_drift():
    width = 0.8e-9
    starts = np.array([10e-9, 16.4e-9, 22.8e-9, 29.2e-9])
    charges = np.array([0.5e-3, -0.3e-3, 0.2e-3, -0.6e-3])
    drift = 2e-3 / width
    time = jittered_time(35e-9, 5e-12)
    vtune = 0.6 + drift * time
    for start, charge in zip(starts, charges):
        vtune += charge * np.clip((time - start) / width, 0, 1)
    assert measure.gm_charges(time, vtune, starts, width) == pytest.approx(charges, abs=1e-5)


def test_gm_charge_averages_out_the_tank_ripple():
    width, period = 0.8e-9, 1 / 4.8e9
    starts = np.array([10e-9, 16.4e-9, 22.8e-9])
    charges = np.array([0.5e-3, -0.3e-3, 0.2e-3])
    time = jittered_time(30e-9, 2e-12)
    vtune = 0.6 + 1e-3 / width * time + 5e-3 * np.sin(2 * np.pi * 2 / period * time + 0.4)
    for start, charge in zip(starts, charges):
        vtune += charge * np.clip((time - start) / width, 0, 1)
    assert measure.gm_charges(time, vtune, starts, width, average=period) == pytest.approx(charges, abs=2e-5)
    # point readings take the ripple for charge
    assert np.max(np.abs(measure.gm_charges(time, vtune, starts, width) - charges)) > 1e-3
    with pytest.raises(MeasureError, match="negative"):
        measure.gm_charges(time, vtune, starts, width, average=-period)


def test_gm_charge_refuses_window_outside():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="outside"):
        measure.gm_charges(time, np.full(1001, 0.6), [0.5e-9], 0.8e-9)


def test_lock_faults():
    expected = np.array([30, 31, 31, 30, 31])
    counts = np.array([31, 31, 31, 30, 31])
    errors = np.array([1e-12, 2e-12, -1e-12, 3e-12, -2e-12])
    charges = np.array([-1e-3, -1e-3, -1e-3, 0.0, 1e-3])
    assert list(measure.lock_faults(counts, expected, errors, charges)) == [0, 2, 3]
    assert list(measure.lock_faults(expected, expected, errors, -np.sign(errors))) == []
    with pytest.raises(MeasureError):
        measure.lock_faults(counts, expected[:3], errors, charges)


# spur

def tone_record(lower_dbc, upper_dbc, offset=156.25e6):
    time = jittered_time(200e-9, T_VCO / 40, seed=3)
    carrier = 1.003 * F_VCO
    signal = (np.cos(2 * np.pi * carrier * time)
              + 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (carrier - offset) * time)
              + 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (carrier + offset) * time))
    return time, signal


@pytest.mark.parametrize("lower, upper", [(-40, -50), (-50, -40)])
def test_spur_takes_larger_sideband(lower, upper):
    time, signal = tone_record(lower, upper)
    spur = measure.spur_dbc(time, signal, 156.25e6, start=time[0], stop=time[-1])
    assert spur == pytest.approx(-40, abs=0.3)


def test_spur_of_differential_pair():
    time, signal = tone_record(-46, -60)
    spur = measure.spur_dbc(time, 0.6 + signal / 4, 156.25e6, time[0], time[-1], negative=0.6 - signal / 4)
    assert spur == pytest.approx(-46, abs=0.3)


def test_spur_refuses_unresolved_offset():
    time, signal = tone_record(-40, -40)
    with pytest.raises(MeasureError, match="main lobe"):
        measure.spur_dbc(time, signal, 20e6, time[0], time[-1])
    with pytest.raises(MeasureError, match="window"):
        measure.spur_dbc(time, signal, 156.25e6, time[0], time[-1] + 1e-9)


# supply power

def test_supply_power():
    time = jittered_time(100e-9, 10e-12)
    current = -(1e-3 + 0.2e-3 * np.sin(2 * np.pi * 156.25e6 * time)) - 2e-3 * (time > 50e-9)
    assert measure.supply_power(time, current, 1.2, 12.8e-9, 44.8e-9) == pytest.approx(1.2e-3, rel=1e-3)
    # 11.6 ns at 1 mA and 7.6 ns at 3 mA, three whole ripple periods
    mean_current = (11.6 * 1e-3 + 7.6 * 3e-3) / 19.2
    assert measure.supply_power(time, current, 1.2, 38.4e-9, 57.6e-9) == pytest.approx(1.2 * mean_current, rel=2e-3)


def test_supply_power_refuses_wrong_sign_and_window():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="sign"):
        measure.supply_power(time, np.full(101, 1e-3), 1.2, 1e-9, 9e-9)
    with pytest.raises(MeasureError, match="window"):
        measure.supply_power(time, np.full(101, -1e-3), 1.2, 1e-9, 11e-9)
    with pytest.raises(MeasureError, match="NaN"):
        measure.supply_power(time, np.full(101, np.nan), 1.2, 1e-9, 9e-9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    ramp = 0.1 * time / 1e-9
    assert measure.window_mean(time, ramp, 2e-9, 6e-9) == pytest.approx(0.4)
    assert measure.window_mean(time, ramp, 2.05e-9, 6.05e-9) == pytest.approx(0.405)
    with pytest.raises(MeasureError, match="not inside"):
        measure.window_mean(time, ramp, 8e-9, 12e-9)
    with pytest.raises(MeasureError, match="NaN"):
        measure.window_mean(time, np.where(time > 5e-9, np.nan, ramp), 2e-9, 6e-9)


def test_phase_frequency_over_whole_periods_of_a_modulation():
    # 4.8 GHz whose frequency steps up by 2 MHz for a fifth of each 6.4 ns period
    time = np.arange(0, 40e-9, 1e-12)
    period = 6.4e-9
    boost = np.where((time % period) < period / 5, 2e6, 0.0)
    phase = 2 * np.pi * np.cumsum(4.8e9 + boost) * 1e-12
    tank = np.sin(phase)
    mean = 4.8e9 + 2e6 / 5
    assert measure.phase_frequency(time, tank, 3.2e-9, 3.2e-9 + 4 * period) == pytest.approx(mean, abs=2e3)
    assert measure.phase_frequency(time, tank, period, 1.2 * period) == pytest.approx(4.802e9, abs=0.2e6)
    with pytest.raises(MeasureError, match="not inside"):
        measure.phase_frequency(time, tank, 1e-9, 41e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.phase_frequency(time, tank, 5e-9, 5e-9)


# equilibrium and faults against it

GM_SLOPE = -2e-3 / 10e-12       # 2 mV of vtune step for 10 ps


@pytest.mark.parametrize("e0", [0.8e-12, -0.6e-12])
def test_equilibrium_of_a_known_charge_line(e0):
    errors = np.array([-6e-12, -3e-12, 0.0, 3e-12, 6e-12])
    charges = GM_SLOPE * (errors - e0)
    found, slope = measure.equilibrium(errors, charges)
    assert found == pytest.approx(e0, abs=1e-15)
    assert slope == pytest.approx(GM_SLOPE)
    # unequal pairs in either order
    order = [3, 0, 4, 1, 2]
    assert measure.equilibrium(errors[order], charges[order])[0] == pytest.approx(e0, abs=1e-15)
    assert measure.equilibrium(errors[::-1], charges[::-1])[0] == pytest.approx(e0, abs=1e-15)


def test_equilibrium_refuses_one_sided_rising_or_short_input():
    errors = np.array([2e-12, 4e-12, 6e-12])
    with pytest.raises(MeasureError, match="do not change sign"):
        measure.equilibrium(errors, GM_SLOPE * errors)
    with pytest.raises(MeasureError, match="rises with the error"):
        measure.equilibrium(errors - 4e-12, -GM_SLOPE * (errors - 4e-12))
    # a missing Gm pulse leaves one charge short
    with pytest.raises(MeasureError, match="3 errors against 2 charges"):
        measure.equilibrium(errors, GM_SLOPE * errors[:2])


@pytest.mark.parametrize("e0, faults", [(0.8e-12, [2]), (-0.8e-12, [3])])
def test_lock_faults_from_the_equilibrium(e0, faults):
    # The charges follow the line through e0, except cycle 2 (at 0.4 ps) that a crossing-based
    # judge calls wrong for e0 = 0.8 ps and cycle 3 (at -0.4 ps) for e0 = -0.8 ps.
    expected = np.full(5, 31)
    errors = np.array([10e-12, 5e-12, 0.4e-12, -0.4e-12, -5e-12])
    charges = GM_SLOPE * (errors - e0)
    assert list(measure.lock_faults(expected, expected, errors, charges, offset=e0)) == []
    assert list(measure.lock_faults(expected, expected, errors, charges)) == faults
    # a charge of the wrong sign at the equilibrium's side is a fault against it
    wrong = charges.copy()
    wrong[1] = -wrong[1]
    assert list(measure.lock_faults(expected, expected, errors, wrong, offset=e0)) == [1]
    assert list(measure.lock_faults(expected, expected, errors[::-1], wrong[::-1], offset=e0)) == [3]


def test_lock_faults_refuse_a_missing_pulse():
    expected = np.full(5, 31)
    errors = np.linspace(10e-12, 2e-12, 5)
    with pytest.raises(MeasureError, match="must be equal"):
        measure.lock_faults(expected, expected, errors, GM_SLOPE * errors[:4], offset=0.5e-12)
    with pytest.raises(MeasureError, match="NaN"):
        measure.lock_faults(expected, expected, errors, GM_SLOPE * errors, offset=np.nan)


def test_effective_instant_of_a_held_level():
    # tank 0.5 sin(2 pi f t); a sample held at 0.25 V was taken 1/12 period after a rising crossing
    time = np.arange(0, 2e-9, 0.5e-12)
    tank = 0.5 * np.sin(2 * np.pi * F_VCO * time)
    held = np.where(time > 3.1 * T_VCO, 0.25, 0.0)
    found = measure.effective_instants(time, tank, 0 * tank, held, 0 * held, [3.1 * T_VCO], 20e-12)
    assert found[0] == pytest.approx(3 * T_VCO + T_VCO / 12, abs=0.05e-12)
    with pytest.raises(MeasureError, match="no sampling edges"):
        measure.effective_instants(time, tank, 0 * tank, held, 0 * held, [], 20e-12)


# step response and the controller's power

def test_step_response_is_the_stepped_run_less_the_unstepped():
    stepped = np.array([0.2, 10.4, 7.1, 4.0]) * 1e-12
    unstepped = np.array([0.2, 0.5, 0.9, 1.0]) * 1e-12
    assert measure.step_response(stepped, unstepped) == pytest.approx(np.array([0.0, 9.9, 6.2, 3.0]) * 1e-12)
    assert measure.step_response(unstepped, stepped) == pytest.approx(np.array([0.0, -9.9, -6.2, -3.0]) * 1e-12)


def test_step_response_of_unequal_or_garbled_runs_fails():
    with pytest.raises(MeasureError, match="without it"):
        measure.step_response([1e-12, 2e-12], [1e-12])
    with pytest.raises(MeasureError, match="without it"):
        measure.step_response([], [])
    with pytest.raises(MeasureError, match="not a number"):
        measure.step_response([1e-12, np.nan], [1e-12, 2e-12])


CASES = Path(__file__).resolve().parent / "cases"


def test_synthesis_cells_are_read_from_the_last_statistics_block():
    text = (CASES / "loop_synthesis.log").read_text()
    cells = measure.synthesis_cells("=== old ===\n 3 cells\n 3 $_AND_\n" + text)
    assert sum(cells.values()) == 5913
    assert cells["$_DFFE_NN0P_"] == 315 and cells["$_NAND_"] == 1925


def test_synthesis_cells_of_a_cut_or_garbled_log_fail():
    text = (CASES / "loop_synthesis.log").read_text()
    with pytest.raises(MeasureError, match="no statistics"):
        measure.synthesis_cells("End of script.\n")
    with pytest.raises(MeasureError, match="add up"):
        measure.synthesis_cells(text.replace("     1925   $_NAND_\n", ""))
    with pytest.raises(MeasureError, match="no cell total"):
        measure.synthesis_cells(text.replace("5913 cells", "5913 cels"))


def test_logic_power_counts_flops_and_gates_at_their_own_energy():
    cells = {"$_DFF_NN0_": 10, "$_DFFE_PN0P_": 30, "$_NAND_": 200, "$_XOR_": 100}
    assert measure.logic_power(cells, 50e-15, 2e-15, 100e6) == pytest.approx((40 * 50e-15 + 300 * 2e-15) * 100e6)
    assert measure.logic_power(cells, 2e-15, 50e-15, 100e6) == pytest.approx((40 * 2e-15 + 300 * 50e-15) * 100e6)


def test_logic_power_of_no_cells_or_a_bad_figure_fails():
    with pytest.raises(MeasureError, match="no cells"):
        measure.logic_power({}, 50e-15, 2e-15, 100e6)
    with pytest.raises(MeasureError, match="positive"):
        measure.logic_power({"$_NAND_": 1}, 50e-15, 0.0, 100e6)
    with pytest.raises(MeasureError, match="negative"):
        measure.logic_power({"$_NAND_": -1}, 50e-15, 2e-15, 100e6)
