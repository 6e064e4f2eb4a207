import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from sspll import model

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests/cases/params_example.json"
GARBLED = ROOT / "tests/cases/model_garbled.json"
NOISE = ROOT / "tests/cases/model_noise.json"
STAGE_RAW = ROOT / "tests/cases/model_stage_spectrum.txt"


def example():
    """The example parameters with the reference path's noise by source."""
    data = json.loads(EXAMPLE.read_text())
    data["noise"]["reference_path"] = json.loads(NOISE.read_text())
    return data


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# parameter file

def test_example_loads_with_the_agreed_api():
    p = model.load_params(EXAMPLE)
    assert p.corner == "typical"
    assert p.f_ref == 156.25e6
    assert p.oscillator_frequency(8, 0.6, -40) == pytest.approx(4875.8e6)
    assert p.oscillator_frequency(8, 0.6, 125) == pytest.approx(4855.0e6)
    assert p.dtc_delay(0) == pytest.approx(350e-12)
    assert p.detector_charge(10e-12) < 0 < p.detector_charge(-10e-12)
    assert p.detector_charge(1e-9) == p.detector_charge(60e-12)
    assert (p.filter_r1, p.filter_c1, p.filter_c2) == (2100.0, 100e-12, 6e-12)
    assert p.vtmon_accept == (0.45, 0.75) and p.vtmon_tracking == (0.25, 0.95)
    assert p.pump_preset == 0.6 and p.pump_current == 0.5e-3
    assert (p.pump_up, p.pump_down) == (0.505e-3, 0.495e-3)
    assert p.pfd_reset_delay == 150e-12


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.load_params(tmp_path / "none.json")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="not JSON"):
        model.load_params(GARBLED)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("filter"),
    lambda d: d["oscillator"].pop("frequency_hz"),
    lambda d: d["oscillator"]["frequency_hz"][0].pop(),
    lambda d: d["dtc"]["delay_s"].pop(),
    lambda d: d["detector"].update(e0_s="late"),
    lambda d: d["detector"].update(error_s=d["detector"]["error_s"][::-1]),
    lambda d: d["filter"].update(r1_ohm=-1.0),
    lambda d: d["vtmon"].update(tracking_v=[0.95, 0.25]),
    lambda d: d.pop("corner"),
    lambda d: d.pop("pfd_reset_delay_s"),
    lambda d: d.update(pfd_reset_delay_s=None),
    lambda d: d.update(pfd_reset_delay_s=0.0),
    lambda d: d["pump"].pop("up_a"),
    lambda d: d["pump"].update(down_a="half"),
])
def test_incomplete_parameters_fail(tmp_path, change):
    data = example()
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.load_params(path)


# loop equations against a second-order loop

def second_order(kd=10e-6, kvco=150e6, r1=2e3, c1=100e-12):
    omega_n = math.sqrt(kd * 2 * math.pi * kvco / c1)
    zeta = omega_n * r1 * c1 / 2
    return omega_n, zeta, r1 * c1


def continuous(kd=10e-6, kvco=150e6, r1=2e3, c1=100e-12, delay=0.0):
    def gain(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return kd * (1 + s * r1 * c1) / (s * c1) * 2 * math.pi * kvco / s * np.exp(-s * delay)
    return gain


def closed_forms(omega_n, zeta, tau):
    bandwidth = omega_n * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1)) / (2 * math.pi)
    omega_c = math.sqrt(omega_n**4 * tau**2 / 2 + math.sqrt(omega_n**8 * tau**4 / 4 + omega_n**4))
    return bandwidth, omega_c / (2 * math.pi), math.degrees(math.atan(omega_c * tau))


def test_bandwidth_of_a_second_order_loop():
    bandwidth, _, _ = closed_forms(*second_order())
    assert model.bandwidth(continuous(), 1e3, 1e9) == pytest.approx(bandwidth, rel=2e-3)


def test_phase_margin_of_a_second_order_loop():
    _, crossover, margin = closed_forms(*second_order())
    assert model.crossover(continuous(), 1e3, 1e9) == pytest.approx(crossover, rel=1e-4)
    assert model.phase_margin(continuous(), 1e3, 1e9) == pytest.approx(margin, abs=0.05)


def test_delay_takes_phase_margin_at_the_crossover():
    fc = model.crossover(continuous(), 1e3, 1e9)
    delayed = model.phase_margin(continuous(delay=5e-9), 1e3, 1e9)
    assert delayed == pytest.approx(model.phase_margin(continuous(), 1e3, 1e9) - 360 * fc * 5e-9, abs=0.01)


def test_a_loop_without_a_crossing_fails():
    with pytest.raises(ValueError, match="does not cross"):
        model.crossover(continuous(kd=1e-15), 1e3, 1e6)
    with pytest.raises(ValueError, match="no -3 dB point"):
        model.bandwidth(continuous(kd=1e-15), 1e3, 1e6)


class SlowLoop:
    """Figures of a loop whose bandwidth sits far below the reference, C2 a thousandth of C1."""
    f_ref = 156.25e6
    filter_r1, filter_c1, filter_c2 = 2e3, 1e-9, 1e-12
    pulse_delay, gm_pulse = 1e-9, 0.85e-9


def test_sampled_loop_is_the_second_order_loop_far_below_the_reference():
    # charge slope Q (C/s) of a timing error is a detector gain Q f_ref / omega_vco per radian
    f_vco, kvco, slope = 4.8e9, 20e6, 0.4e-3
    kd = model.detector_gain(slope, SlowLoop.f_ref, f_vco)
    response = model.LoopResponse(model.SampledLoop(SlowLoop, f_vco, kvco), slope)
    omega_n, zeta, tau = second_order(kd, kvco, SlowLoop.filter_r1, SlowLoop.filter_c1 + SlowLoop.filter_c2)
    bandwidth, crossover, margin = closed_forms(omega_n, zeta, tau)
    assert bandwidth < SlowLoop.f_ref / 500
    assert response.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert response.crossover() == pytest.approx(crossover, rel=0.01)
    assert response.phase_margin() == pytest.approx(margin, abs=0.5)
    # twice the charge slope, twice the loop gain
    double = model.LoopResponse(model.SampledLoop(SlowLoop, f_vco, kvco), 2 * slope)
    assert double.open(1e5) == pytest.approx(2 * response.open(1e5), rel=1e-9)


def test_sampled_loop_low_and_high_pass_add_up():
    response = model.LoopResponse(model.SampledLoop(SlowLoop, 4.8e9, 20e6), 0.4e-3)
    f = np.logspace(3, 7.8, 50)
    np.testing.assert_allclose(response.closed(f) + response.error(f), 1.0, atol=1e-9)
    assert abs(response.closed(1e3)) == pytest.approx(1, abs=1e-3)
    assert abs(response.error(1e3)) < 1e-3


def test_sampled_loop_needs_a_positive_slope():
    with pytest.raises(ValueError, match="not positive"):
        model.LoopResponse(model.SampledLoop(SlowLoop, 4.8e9, 20e6), -0.4e-3)


def test_charge_slope_scales_with_the_oscillator_over_the_tank():
    data = example()
    data["detector"]["tank_hz"] = 4.6875e9
    p = model.Params(data)
    assert p.charge_slope(4.92e9) == pytest.approx(p.charge_slope() * 4.92 / 4.6875, rel=1e-12)
    assert p.detector_charge(5e-12, 4.6875e9) == p.detector_charge(5e-12)
    assert p.detector_charge(5e-12 * 4.6875 / 4.92, 4.92e9) == pytest.approx(p.detector_charge(5e-12), rel=1e-12)
    data["detector"]["tank_hz"] = "fast"
    with pytest.raises(ValueError, match="tank_hz"):
        model.Params(data)


def test_filter_impedance_limits():
    r1, c1, c2 = 2.1e3, 100e-12, 6e-12
    low = model.filter_impedance(1e3, r1, c1, c2)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * (c1 + c2)), rel=1e-3)
    assert abs(model.filter_impedance(3e6, r1, c1, c2)) == pytest.approx(r1, rel=0.15)


def test_example_loop_near_its_design():
    p = model.load_params(EXAMPLE)
    band, vtune, kvco = model.lock_point(p, 4.8e9, 27)
    gain, bandwidth, margin, _ = model.loop_figures(p, 4.8e9, kvco)
    assert gain == pytest.approx(9.4e-6 * 4.8 / 4.6875, rel=0.05)
    assert 3e6 < bandwidth < 5e6
    assert 50 < margin < 65


# band search and temperature hold

def every_band_frequency(p, band, vtune, temp_c):
    """The table read through every band and temperature, as the model read it before it took only
    the two about the point."""
    planes = []
    for t in range(p.osc_temperature.size):
        at_bands = np.array([model._hermite(p.osc_vtune, p._inverse_square[t, b], p._vtune_slopes[t, b], vtune)
                             for b in range(p.osc_band.size)])
        planes.append(model._linear(p.osc_band, at_bands, band))
    inverse_square = planes[0] if len(planes) == 1 else model._linear(p.osc_temperature, np.array(planes), temp_c)
    return 1.0 / math.sqrt(inverse_square)


@pytest.mark.parametrize("band, vtune, temp_c", [(0, 0.2, -40), (31, 1.0, 125), (8, 0.55, 27), (23.5, 0.7, 130),
                                                 (-1, 0.1, -50), (16, 0.6, 27), (24, 0.6, 27)])
def test_two_band_reading_equals_the_whole_table(tmp_path, band, vtune, temp_c):
    p = loaded(tmp_path, example())
    assert p.oscillator_frequency(band, vtune, temp_c) == every_band_frequency(p, band, vtune, temp_c)


def test_two_band_reading_of_a_one_temperature_table(tmp_path):
    data = example()
    data["oscillator"]["temperature_c"] = [27.0]
    data["oscillator"]["frequency_hz"] = data["oscillator"]["frequency_hz"][:1]
    p = loaded(tmp_path, data)
    assert p.oscillator_frequency(12, 0.45, 125) == every_band_frequency(p, 12, 0.45, 125)


def test_search_keeps_the_band_nearest_the_channel():
    p = model.load_params(EXAMPLE)
    band = model.search_band(p, 4.8e9, 27)
    distances = {b: abs(p.oscillator_frequency(b, 0.6, 27) - 4.8e9) for b in (band - 1, band, band + 1)}
    assert min(distances, key=distances.get) == band
    assert p.oscillator_frequency(band - 1, 0.6, 27) > 4.8e9 > p.oscillator_frequency(band + 1, 0.6, 27)


def test_tuning_voltage_inverts_the_tuning():
    p = model.load_params(EXAMPLE)
    f = p.oscillator_frequency(12, 0.55, -40)
    assert model.tuning_voltage(p, 12, f, -40) == pytest.approx(0.55, abs=1e-6)


def test_hold_margin_takes_the_worse_temperature_end_in_both_orders(tmp_path):
    # one band, a straight tuning line, and a drift that is larger one way than the other
    def one_band(cold, hot):
        data = example()
        data["oscillator"].update(temperature_c=[-40.0, 125.0], band=[0, 31], vtune_v=[0.0, 1.2])
        line = lambda offset: [[4.8e9 + offset - 70e6, 4.8e9 + offset + 70e6]] * 2
        data["oscillator"]["frequency_hz"] = [line(cold), line(hot)]
        path = tmp_path / f"hold_{cold:+.0f}_{hot:+.0f}.json"
        path.write_text(json.dumps(data))
        return model.load_params(path)

    def vtune_at(offset, f=4.8e9):
        low, high = (4.8e9 + offset - 70e6) ** -2, (4.8e9 + offset + 70e6) ** -2
        return 1.2 * (f**-2 - low) / (high - low)

    # locked where the band is 10 MHz fast, then 30 MHz slow at the other end
    expected = 0.95 - vtune_at(-30e6)
    assert vtune_at(10e6) == pytest.approx(0.52, abs=0.01)
    margin, channel, lock_temp, _, _ = model.hold_margin(one_band(10e6, -30e6), [4800])
    assert lock_temp == -40.0 and channel == 4800 and margin == pytest.approx(expected, abs=1e-4)
    margin, channel, lock_temp, _, _ = model.hold_margin(one_band(-30e6, 10e6), [4800])
    assert lock_temp == 125.0 and margin == pytest.approx(expected, abs=1e-4)


# step response

def test_step_response_corrects_with_the_right_sign():
    p = model.load_params(EXAMPLE)
    late = model.step_response(p, 5e-12, 40)
    early = model.step_response(p, -5e-12, 40)
    assert late[0] == 5e-12
    assert late[1] < late[0] and np.all(np.abs(late[25:]) < 2e-12)
    np.testing.assert_allclose(early, -late, rtol=0.05, atol=0.05e-12)


def test_sampled_loop_matches_the_step_of_a_long_run():
    p = model.load_params(EXAMPLE)
    _, _, kvco = model.lock_point(p, 4.8e9, p.temp_c)
    loop = model.SampledLoop(p, 4.8e9, kvco)
    state = loop.period(np.zeros(3), -1e-15)
    # charge leaves C2 and C1 with the total over their sum once R1 has shared it
    for _ in range(200):
        state = loop.period(state, 0.0)
    assert state[0] == pytest.approx(-1e-15 / (p.filter_c1 + p.filter_c2), rel=1e-3)
    np.testing.assert_allclose(loop.a @ np.array([1e-3, 0, 0]), loop.period(np.array([1e-3, 0, 0]), 0.0), rtol=1e-9)


# fractional spur from a known INL

def linear_dtc(data, f_vco, span=800, inl=0.0):
    lsb = 1 / f_vco / span
    codes = np.arange(1024)
    data["dtc"] = {"code": codes.tolist(),
                   "delay_s": (100e-12 + codes * lsb + inl * np.sin(2 * np.pi * codes / span)).tolist()}
    return data


def loaded(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return model.load_params(path)


def test_least_squares_gain_of_a_linear_dtc(tmp_path):
    p = loaded(tmp_path, linear_dtc(example(), 4.688e9))
    assert model.least_squares_gain(p, 4.688e9) == 3200


def binary_dtc(data, codes, bit_errors, lsb=0.25e-12):
    delays = [1.3e-9 + lsb * (code + sum(error for bit, error in bit_errors.items() if code >> bit & 1))
              for code in codes]
    data["dtc"] = {"code": list(codes), "delay_s": delays}
    return data


def test_dtc_linearity_finds_a_long_top_bit(tmp_path):
    codes = (0, 127, 128, 255, 256, 384, 511, 512, 640, 767, 768, 896, 1023)
    _, dnl = model.dtc_linearity(loaded(tmp_path, binary_dtc(example(), codes, {9: 4})))
    assert dnl == pytest.approx(5 * 1023 / 1027 - 1, abs=1e-6)
    _, dnl = model.dtc_linearity(loaded(tmp_path, binary_dtc(example(), codes, {9: -4})))
    assert dnl == pytest.approx(-3 * 1023 / 1019 - 1, abs=1e-6)
    # without code 511 the end-point line leaves its largest error at 512
    inl, _ = model.dtc_linearity(loaded(tmp_path, binary_dtc(example(), (0, 255, 256, 512, 640, 1023), {9: 4})))
    assert inl == pytest.approx(0.25e-12 * (4 - 4 * 512 / 1023), rel=1e-6)
    inl, _ = model.dtc_linearity(loaded(tmp_path, binary_dtc(example(), (0, 255, 256, 512, 640, 1023), {9: -4})))
    assert inl == pytest.approx(-0.25e-12 * (4 - 4 * 512 / 1023), rel=1e-6)


def test_dtc_linearity_refuses_a_table_it_cannot_judge(tmp_path):
    with pytest.raises(ValueError, match="neighbouring"):
        model.dtc_linearity(loaded(tmp_path, binary_dtc(example(), (0, 256, 512, 1023), {9: 4})))
    falling = binary_dtc(example(), (0, 1, 2, 1023), {})
    falling["dtc"]["delay_s"][-1] = falling["dtc"]["delay_s"][0] - 1e-12
    with pytest.raises(ValueError, match="does not rise"):
        model.dtc_linearity(loaded(tmp_path, falling))


def test_sine_inl_gives_its_spur(tmp_path):
    f = 4.688e9
    p = loaded(tmp_path, linear_dtc(example(), f, inl=1e-12))
    _, _, kvco = model.lock_point(p, f, 27)
    _, _, _, response = model.loop_figures(p, f, kvco)
    frequency, phase = model.spur_lines(p, f, 3200, response)
    # residue wraps once in 312.5 cycles, so the INL sine lands at 0.5 MHz
    worst = np.argmax(phase)
    assert frequency[worst] == pytest.approx(0.5e6)
    expected = 20 * math.log10(math.pi * f * 1e-12 * abs(response.closed(0.5e6)))
    assert model.spur_dbc(phase[worst]) == pytest.approx(expected, abs=0.3)


def test_gain_error_is_a_sawtooth_spur(tmp_path):
    f = 4.688e9
    p = loaded(tmp_path, linear_dtc(example(), f))
    _, _, kvco = model.lock_point(p, f, 27)
    _, _, _, response = model.loop_figures(p, f, kvco)
    right = model.spur_dbc(model.spur_lines(p, f, 3200, response)[1].max())
    one = model.spur_dbc(model.spur_lines(p, f, 3232, response)[1].max())
    two = model.spur_dbc(model.spur_lines(p, f, 3264, response)[1].max())
    assert right < -60
    # a sawtooth of 1 % of the period, fundamental 2/pi of its peak-to-peak in peak
    fundamental = 20 * math.log10(2 * math.pi * f * 0.01 / f / math.pi * abs(response.closed(0.5e6)) / 2)
    assert one == pytest.approx(fundamental, abs=0.5)
    assert two - one == pytest.approx(6.0, abs=0.3)


def test_dtc_cal_settles_near_the_fitted_gain(tmp_path):
    f = 4.8e9 + 1e6
    p = loaded(tmp_path, linear_dtc(example(), f, span=780))
    _, _, kvco = model.lock_point(p, f, 27)
    gain, failed = model.calibrated_gain(p, f, kvco, 3150, cycles=8000)
    assert not failed and gain == pytest.approx(3120, abs=4)


def test_calibrated_gain_follows_the_loop_step_by_step(tmp_path):
    from sspll.dtc_cal import DtcCal

    f = 4.8e9 + 1e6
    p = loaded(tmp_path, linear_dtc(example(), f, span=780, inl=0.4e-12))
    _, _, kvco = model.lock_point(p, f, 27)
    cycles = 3000
    n_int, frac = model.channel_word(f, p.f_ref)
    loop = model.SampledLoop(p, f, kvco)
    b = -p.charge_slope(f) * loop.b
    delay = np.interp(np.arange(1024), p.dtc_code, p.dtc_delay_table) - p.dtc_delay_table[0]
    residue = model.residues(frac, cycles + 1).tolist()
    noise = np.random.default_rng(1).standard_normal(cycles + 1) * model.sample_jitter(p, f)
    cal, state = DtcCal(3150), np.zeros(3)
    for k in range(1, cycles + 1):
        code = min((residue[k] * cal.gain + (1 << 25)) >> 26, 1023)
        error = delay[code] - residue[k] / 2**24 / f + state[2]
        cal.step(residue[k], residue[k - 1], 1 if error + noise[k] > 0 else 0)
        state = loop.a @ state + b * error
    assert model.calibrated_gain(p, f, kvco, 3150, cycles=cycles) == (cal.gain, cal.failed)
    assert cal.gain != 3150


def sample_file(data):
    data["sample"] = True
    data["detector"]["slicer_offset_s"] = None
    data["noise"]["oscillator_dbc_hz"] = None
    data["divider_delay_s"] = None
    data["divider_measured"] = False
    data["pfd_reset_delay_s"] = None
    return data


def test_sample_parameters_serve_the_spur_and_refuse_the_phase_noise(tmp_path):
    f = 4.8e9 + 1e6
    p = loaded(tmp_path, sample_file(linear_dtc(example(), f, span=780)))
    _, _, kvco = model.lock_point(p, f, 27)
    assert model.calibrated_gain(p, f, kvco, 3150, cycles=8000) == model.calibrated_gain(
        loaded(tmp_path, linear_dtc(example(), f, span=780), "full.json"), f, kvco, 3150, cycles=8000)
    assert p.slicer_offset is None and p.divider_delay is None and p.pfd_reset_delay is None
    with pytest.raises(ValueError, match="phase noise"):
        model.oscillator_phase_noise(p, [1e6])


def test_pfd_reset_delay_is_read_where_measured(tmp_path):
    data = example()
    data["pfd_reset_delay_s"] = 425e-12
    assert loaded(tmp_path, data).pfd_reset_delay == pytest.approx(425e-12)
    data.pop("pfd_reset_delay_s")
    with pytest.raises(ValueError, match="pfd_reset_delay_s"):
        loaded(tmp_path, data, "older.json")
    sample = sample_file(example())
    sample["pfd_reset_delay_s"] = None
    assert loaded(tmp_path, sample, "sample.json").pfd_reset_delay is None
    for bad in (None, -425e-12, 0.0, "425 ps"):
        data["pfd_reset_delay_s"] = bad
        with pytest.raises(ValueError, match="pfd_reset_delay_s"):
            loaded(tmp_path, data, "bad.json")


@pytest.mark.parametrize("key", ["slicer", "phase_noise"])
def test_a_nominal_file_without_slicer_or_phase_noise_fails(tmp_path, key):
    data = example()
    if key == "slicer":
        data["detector"]["slicer_offset_s"] = None
    else:
        data["noise"]["oscillator_dbc_hz"] = None
    with pytest.raises(ValueError):
        loaded(tmp_path, data)


def test_slicer_trim_is_read_and_a_garbled_trim_fails(tmp_path):
    p = loaded(tmp_path, example())
    assert p.slicer_trim_step == pytest.approx(0.12e-12)
    assert p.slicer_trim_range == (pytest.approx(-3.54e-12), pytest.approx(4.02e-12))
    for key, bad in (("slicer_trim_step_s", None), ("slicer_trim_step_s", -0.12e-12), ("slicer_trim_step_s", 0.0),
                     ("slicer_trim_step_s", "0.12 ps"), ("slicer_trim_range_s", [4.02e-12, -3.54e-12]),
                     ("slicer_trim_range_s", [-3.54e-12]), ("slicer_trim_range_s", None),
                     ("slicer_trim_range_s", [0.4e-12, 4.02e-12]), ("slicer_trim_range_s", [-3.54e-12, 0.2e-12])):
        data = example()
        data["detector"][key] = bad
        with pytest.raises(ValueError, match="slicer_trim"):
            loaded(tmp_path, data, "bad.json")
    for key in ("slicer_trim_step_s", "slicer_trim_range_s"):
        data = example()
        data["detector"].pop(key)
        with pytest.raises(ValueError, match=key):
            loaded(tmp_path, data, "older.json")
    assert loaded(tmp_path, sample_file(example()), "sample.json").slicer_trim_step is None


def test_dtc_cal_out_of_range_fails(tmp_path):
    f = 4.8e9 + 1e6
    p = loaded(tmp_path, linear_dtc(example(), f, span=450))
    _, _, kvco = model.lock_point(p, f, 27)
    gain, failed = model.calibrated_gain(p, f, kvco, 3150, cycles=8000)
    assert failed


# noise

def test_flat_density_integrates_to_its_area():
    f = np.logspace(4, 8, 300)
    assert model.integrate(f, np.full_like(f, 1e-12)) == pytest.approx(1e-12 * (1e8 - 1e4), rel=1e-9)


def test_spur_pair_jitter():
    p = model.Params(example())
    _, _, kvco = model.lock_point(p, 4.8e9, 27)
    budget = model.jitter_budget(p, 4.8e9, kvco, [1e6, 200e6], [0.02, 0.5])
    # the line outside 10 kHz to 100 MHz is left out
    assert budget["fractional spurs"] == pytest.approx(0.02 / math.sqrt(2) / (2 * math.pi * 4.8e9), rel=1e-9)
    others = sum(v**2 for k, v in budget.items() if k not in ("total", "fractional spurs"))
    assert budget["total"] ** 2 == pytest.approx(others + budget["fractional spurs"] ** 2, rel=1e-9)


def test_white_phase_noise_integrates_to_its_jitter(tmp_path):
    # a flat -120 dBc/Hz oscillator far above the loop's reach, every other source silenced
    data = example()
    data["noise"].update(oscillator_offset_hz=[1e3, 1e9], oscillator_dbc_hz=[-120.0, -120.0],
                         sampler_kt_c_v2=0.0, gm_current_a2_hz=0.0)
    data["noise"]["reference_path"]["cmos"] = {"receiver": [0.0, 0.0]}
    data["detector"]["charge_c"] = [q * 1e-6 for q in data["detector"]["charge_c"]]
    # R1's noise goes with its temperature
    data["temp_c"] = -273.15
    p = loaded(tmp_path, data)
    _, _, kvco = model.lock_point(p, 4.8e9, 27)
    f = np.logspace(4, 8, 2000)
    density = model.noise_sources(p, f, 4.8e9, kvco)["oscillator"]
    rms = math.sqrt(model.integrate(f, density)) / (2 * math.pi * 4.8e9)
    assert rms == pytest.approx(math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 4.8e9), rel=0.01)


def test_reference_noise_is_its_corner_and_floor():
    assert model.reference_phase_noise(1e4) == pytest.approx(10 * math.log10(10**-13.5 + 1e-16))
    assert model.reference_phase_noise(1e8) == pytest.approx(-160, abs=0.01)


def test_oscillator_table_runs_on_with_its_end_slopes():
    p = model.load_params(EXAMPLE)
    assert model.oscillator_phase_noise(p, 1e6) == pytest.approx(-113.0)
    assert model.oscillator_phase_noise(p, 1e9) == pytest.approx(-152.0 - 18.0)
    assert model.oscillator_phase_noise(p, 1e3) == pytest.approx(-58.0 + 30.0)


# the bench's own arithmetic

def test_filter_fit_returns_the_network():
    module = bench()
    values = (2.1e3, 100e-12, 6e-12)
    figures = {}
    for tag, f in (("low", 1e3), ("high", 1e8)):
        y = module.filter_admittance(f, *values)
        figures[f"filter_{tag}_re"], figures[f"filter_{tag}_im"] = y.real, y.imag
    np.testing.assert_allclose(module.filter_values(figures), values, rtol=1e-6)


def test_filter_fit_refuses_a_non_rc_answer():
    module = bench()
    with pytest.raises(module.BenchError):
        module.filter_values({"filter_low_re": 0, "filter_low_im": -1e-6, "filter_high_re": 1e-3, "filter_high_im": 1e-3})


def test_compression_inverts_the_tanh():
    module = bench()
    assert module.compression(20e-15 * math.tanh(1.5), 30e-15, 1.0) == pytest.approx(20e-15, rel=1e-6)
    assert module.compression(30e-15, 30e-15, 1.0) > 1e-12
    with pytest.raises(module.BenchError):
        module.compression(-1e-15, 30e-15, 1.0)


def test_oscillator_noise_from_a_flat_sensitivity():
    module = bench()
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    gamma = np.full(12, 1e12)
    dbc, white, flicker = module.oscillator_noise(phases, gamma, phases, np.full(12, 1e-24), np.zeros(12), [1e6])
    assert dbc[0] == pytest.approx(10 * math.log10(1e24 * 1e-24 / (2 * (2 * math.pi * 1e6) ** 2)), abs=1e-6)
    # an odd sensitivity against an even noise has no flicker upconversion
    dbc, _, flicker = module.oscillator_noise(phases, np.sin(phases) * 1e12, phases, np.full(12, 1e-24),
                                              np.full(12, 1e-22), [1e6])
    assert flicker == pytest.approx(0, abs=1e-6)


def test_band_of_is_linear_in_inverse_square():
    module = bench()
    f_fast, f_slow = 5.2e9, 4.3e9
    middle = (0.5 * (f_fast**-2 + f_slow**-2)) ** -0.5
    assert module.band_of(middle, f_fast, f_slow) == pytest.approx(15.5)
    assert module.band_of(f_fast, f_fast, f_slow) == pytest.approx(0)


def test_header_needs_one_temperature_line(tmp_path):
    module = bench()

    class Corner:
        dir = tmp_path
        header = tmp_path / "header.spice"

    Corner.header.write_text("* typical\n.lib models tt\n.temp 27\n.param vdd=1.2\n")
    text = module.header_at(Corner, -40).read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text
    Corner.header.write_text("* typical\n.lib models tt\n")
    with pytest.raises(module.BenchError):
        module.header_at(Corner, -40)


# reference path noise and the worse reference

def test_reference_path_reads_both_kinds_and_refuses_garbled_ones():
    p = model.Params(example())
    assert p.reference_path("cmos")["receiver"] == (4.0e-26, 1.0e-33)
    assert p.reference_path("sine")["receiver"] == (1.6e-25, 4.0e-33)
    for change in (lambda n: n.pop("sine"), lambda n: n["cmos"].update(receiver=[1e-26]),
                   lambda n: n["cmos"].update(receiver=[-1e-26, 0.0]), lambda n: n["cmos"].update(receiver="low"),
                   lambda n: n.update(cmos={})):
        data = example()
        change(data["noise"]["reference_path"])
        with pytest.raises(ValueError):
            model.Params(data).reference_path("sine" if "sine" not in data["noise"]["reference_path"] else "cmos")


def test_white_stage_noise_reaches_the_output_through_the_low_pass():
    data = example()
    data["noise"]["reference_path"]["cmos"] = {"receiver": [1e-26, 0.0]}
    p = model.Params(data)
    _, _, kvco = model.lock_point(p, 4.8e9, 27)
    f = np.logspace(3, 4.5, 20)
    density = model.noise_sources(p, f, 4.8e9, kvco)["receiver"]
    # far inside the loop the output follows the edge's timing, 2 sigma^2 / f_ref
    np.testing.assert_allclose(density / (2 * math.pi * 4.8e9) ** 2, 2e-26 / p.f_ref, rtol=0.01)


def test_sine_reference_costs_more_jitter_and_the_worse_one_counts():
    p = model.Params(example())
    _, _, kvco = model.lock_point(p, 4.8e9, 27)
    cmos = model.jitter_budget(p, 4.8e9, kvco, kind="cmos")
    sine = model.jitter_budget(p, 4.8e9, kvco, kind="sine")
    assert sine["receiver"] == pytest.approx(2 * cmos["receiver"], rel=0.05)
    assert sine["dtc_ramp"] == pytest.approx(cmos["dtc_ramp"], rel=1e-9)
    module = bench()
    assert module.worse({"cmos": (None, cmos), "sine": (None, sine)}) == "sine"
    assert module.worse({"sine": (None, cmos), "cmos": (None, sine)}) == "cmos"


# the bench's stage noise, DTC table and slicer bisection

def test_stage_spectrum_splits_own_and_rail():
    module = bench()
    sections = module.noise_sections(module.Spectrum(STAGE_RAW.read_text(), STAGE_RAW))
    # 4e-16 V^2/Hz of the stage's own devices and 1e-16 of the rail, flat
    band = 1e11 - module.loop.F_REF / 2
    assert sections["high"] == (pytest.approx(4e-16 * band, rel=1e-9), pytest.approx(1e-16 * band, rel=1e-9))
    for spot in ("spot 10000", "spot 10000000"):
        assert sections[spot] == (pytest.approx(4e-16, rel=1e-9), pytest.approx(1e-16, rel=1e-9))


def test_stage_spectrum_that_does_not_add_up_or_is_cut_fails():
    module = bench()
    text = STAGE_RAW.read_text()
    lines = text.splitlines()
    garbled = "\n".join(lines[:-1] + ["\t3.000000000000000e-08"]) + "\n"
    with pytest.raises(module.BenchError, match="add up"):
        module.noise_sections(module.Spectrum(garbled, "garbled"))
    with pytest.raises(module.BenchError, match="values for"):
        module.Spectrum("\n".join(lines[:-3]) + "\n", "cut")
    with pytest.raises(module.BenchError, match="not an ASCII raw"):
        module.Spectrum(text.replace("Values:", "Binary:"), "binary")
    with pytest.raises(module.BenchError, match="no vector"):
        module.noise_sections(module.Spectrum(text.replace("onoise_spectrum", "onoise_sum"), "renamed"))


def test_band_power_of_a_power_law():
    module = bench()
    f = np.logspace(4, 11, 71)
    assert module.band_power(f, 1e-16 * np.ones_like(f), 1e8, 1e10) == pytest.approx(1e-16 * (1e10 - 1e8), rel=1e-9)
    # 1/f integrates to its density times the decades in e-folds
    assert module.band_power(f, 1e-12 / f, 1e5, 1e7) == pytest.approx(1e-12 * math.log(100), rel=1e-9)
    assert module.band_power(f, np.zeros_like(f), 1e5, 1e7) == 0.0
    with pytest.raises(module.BenchError, match="does not span"):
        module.band_power(f, 1e-16 * np.ones_like(f), 1e3, 1e7)


def test_device_totals_leave_out_the_parts():
    module = bench()
    totals = module.device_totals({"rref": 1.0, "rref_thermal": 0.9, "rref_1overf": 0.1, "n.x.m_a.n": 2.0,
                                   "n.x.m_a.n_idid": 1.5, "r_top": 3.0})
    assert totals == {"rref": 1.0, "n.x.m_a.n": 2.0, "r_top": 3.0}


def test_timing_variance_of_a_stage():
    module = bench()
    slope = 10e-3 / 1e-12
    white, flicker = module.timing_variance((1e-6, (4e-14, 1e-16)), slope)
    assert white == pytest.approx((1e-6 + 1e-16 * module.loop.F_REF / 2) / slope**2)
    assert flicker == pytest.approx((4e-14 - 1e-16) / slope**2)
    # a faster edge, less jitter
    assert module.timing_variance((1e-6, (4e-14, 1e-16)), 2 * slope)[0] == pytest.approx(white / 4)


def test_ramp_variance_of_a_white_current():
    module = bench()
    f = np.logspace(4, 11, 71)
    white, flicker = module.ramp_variance(f, np.full_like(f, 1e-22), 1e-3, 200e-12)
    # sigma_q^2 = S_I / 2 * T over I^2, less the window's tail beyond 100 GHz
    assert white == pytest.approx(1e-22 / 2 * 200e-12 / 1e-6, rel=0.05)
    assert white < 1e-22 / 2 * 200e-12 / 1e-6
    assert flicker == 0
    # a current noise that ends at 100 MHz moves the whole ramp, T^2 S_I B over I^2
    narrow = np.where(f < 1e8, 1e-22, 1e-40)
    assert module.ramp_variance(f, narrow, 1e-3, 200e-12)[0] == pytest.approx(
        (200e-12 / 1e-3) ** 2 * 1e-22 * 1e8, rel=0.1)
    flicker = module.ramp_variance(f, 1e-22 * (1 + 1e5 / f), 1e-3, 200e-12)[1]
    assert flicker == pytest.approx((200e-12 / 1e-3) ** 2 * 1e-22 * (10 - 0.01), rel=0.01)


class Waves:
    def __init__(self, time, **waves):
        self.time, self.waves = time, waves

    def __getitem__(self, name):
        return self.waves[name]


def ramp_waves(rise=2e-3 / 1e-12):
    time = np.arange(0, 20e-9, 1e-12)
    edges = [2e-9, 8.4e-9]
    ref_in = np.where(((time - 2e-9) % 6.4e-9) < 3.2e-9, 1.2, 0.0) * (time > 1.9e-9)
    hold = np.zeros_like(time)
    node = np.zeros_like(time)
    for edge in edges:
        hold[(time > edge + 0.6e-9) & (time < edge + 2e-9)] = 1.2
        window = (time > edge) & (time < edge + 0.5e-9)
        node[window] = np.minimum((time[window] - edge) * rise, 1.0)
    return Waves(time, ref_in=ref_in, hold=hold, ramp=node), edges


def test_edge_slopes_of_a_known_ramp():
    module = bench()
    data, edges = ramp_waves()
    levels, slopes = module.edge_slopes(data, 1.2, edges, ["ramp"])
    assert levels["ramp"] == pytest.approx(0.5, abs=2e-3)
    np.testing.assert_allclose(slopes["ramp"], 2e9, rtol=1e-6)
    levels, slopes = module.edge_slopes(data, 1.2, edges, ["ramp"], {"ramp": 0.2})
    np.testing.assert_allclose(slopes["ramp"], 2e9, rtol=1e-6)
    with pytest.raises(module.BenchError, match="does not cross"):
        module.edge_slopes(data, 1.2, edges, ["ramp"], {"ramp": 1.1})
    # within a reach of the reference edge the hold edges are not needed
    data.waves["hold"] = np.zeros_like(data.time)
    np.testing.assert_allclose(module.edge_slopes(data, 1.2, edges, ["ramp"], {"ramp": 0.2}, 1e-9)[1]["ramp"], 2e9,
                               rtol=1e-6)
    with pytest.raises(module.BenchError, match="does not cross"):
        module.edge_slopes(data, 1.2, edges, ["ramp"], {"ramp": 0.8}, 0.3e-9)


def test_dtc_table_takes_out_the_drift_and_checks_code_0():
    module = bench()
    codes = [0, 512, 256, 1023, 0]
    drift = 0.1e-12
    delays = [100e-12 + c * 0.25e-12 + k * drift for k, c in enumerate(codes)]
    table, found, order = module.dtc_table(codes, delays)
    assert found == pytest.approx(drift)
    np.testing.assert_allclose(table, 100e-12 + order * 0.25e-12, rtol=1e-12)
    assert order.tolist() == [0, 256, 512, 1023]
    with pytest.raises(module.BenchError, match="code-0 edges differ by 0.60 ps"):
        module.dtc_table(codes, [d + (0.6e-12 if k == 4 else 0) - k * drift for k, d in enumerate(delays)])
    with pytest.raises(module.BenchError, match="code-0 edges differ by -0.60 ps"):
        module.dtc_table(codes, [d - (0.6e-12 if k == 4 else 0) - k * drift for k, d in enumerate(delays)])
    with pytest.raises(module.BenchError):
        module.dtc_table(codes, delays[:-1])
    with pytest.raises(module.BenchError, match="begin and end"):
        module.dtc_table([512, 0, 0], [1e-10, 1e-10, 1e-10])


def test_slicer_bracket_closes_on_the_threshold_in_both_orders():
    module = bench()
    errors = np.array([-3e-12, -1e-12, 1e-12, 3e-12])
    assert module.slicer_bracket(errors, errors > 0.5e-12, (-5e-12, 5e-12)) == (pytest.approx(-1e-12), pytest.approx(1e-12))
    assert module.slicer_bracket(errors[::-1], errors[::-1] > -2e-12, (-5e-12, 5e-12)) == (
        pytest.approx(-3e-12), pytest.approx(-1e-12))
    # every decision on one side keeps that end of the bracket
    assert module.slicer_bracket(errors, np.ones(4, bool), (-5e-12, 5e-12)) == (pytest.approx(-5e-12),
                                                                                pytest.approx(-3e-12))
    with pytest.raises(module.BenchError, match="one threshold"):
        module.slicer_bracket(errors, np.array([True, False, True, True]), (-5e-12, 5e-12))
    with pytest.raises(module.BenchError):
        module.slicer_bracket(errors, np.ones(3, bool), (-5e-12, 5e-12))
    with pytest.raises(module.BenchError, match="no threshold"):
        module.slicer_bracket(errors, np.ones(4, bool), (-math.inf, math.inf))


def test_trim_bits_are_twos_complement():
    module = bench()
    assert module.trim_bits(31) == [0, 1, 1, 1, 1, 1]
    assert module.trim_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert module.trim_bits(-1) == [1] * 6
    assert module.trim_bits(6) == [0, 0, 0, 1, 1, 0]
    for bad in (32, -33, 1.0, "3"):
        with pytest.raises(module.BenchError, match="trim code"):
            module.trim_bits(bad)


def fake_slicer(threshold, calls):
    def decide(points, run):
        calls.append(run)
        return np.asarray(points) > threshold
    return decide


def test_threshold_bisection_closes_on_a_known_threshold():
    module = bench()
    calls = []
    bracket, runs = module.bisect_threshold((-5e-12, 5e-12), fake_slicer(1.37e-12, calls))
    assert bracket[0] < 1.37e-12 < bracket[1] and bracket[1] - bracket[0] <= module.SLICER_RESOLUTION
    assert runs == 3 and calls == [0, 1, 2]
    bracket, runs = module.bisect_threshold((1.0e-12, 4.0e-12), fake_slicer(3.1e-12, []), closed=False)
    assert bracket[0] < 3.1e-12 < bracket[1] and runs == 2


@pytest.mark.parametrize("threshold", [0.9e-12, 4.2e-12, 1.05e-12])
def test_threshold_outside_an_open_bracket_fails(threshold):
    module = bench()
    with pytest.raises(module.BenchError, match="outside"):
        module.bisect_threshold((1.0e-12, 4.0e-12), fake_slicer(threshold, []), closed=False)


def test_threshold_bisection_fails_on_decisions_that_do_not_split():
    module = bench()
    with pytest.raises(module.BenchError, match="one threshold"):
        module.bisect_threshold((-5e-12, 5e-12), lambda points, run: np.array([True, False, True]))


def test_trim_span_from_two_thresholds():
    module = bench()
    step, (low, high) = module.trim_span(-2.56e-12, 1.16e-12, 31)
    assert step == pytest.approx(0.12e-12)
    assert (low, high) == (pytest.approx(-2.56e-12 - 32 * 0.12e-12), pytest.approx(1.16e-12))
    assert module.trim_span(-2.56e-12, -2.56e-12 - 24 * 0.12e-12, -24)[0] == pytest.approx(0.12e-12)
    # a trim that makes a late decision more likely
    with pytest.raises(module.BenchError, match="wrong way"):
        module.trim_span(1.16e-12, -2.56e-12, 31)
    with pytest.raises(module.BenchError, match="wrong way"):
        module.trim_span(-2.56e-12, -2.56e-12 + 24 * 0.12e-12, -24)
    for bad in ((math.nan, 1e-12, 31), (-2e-12, math.inf, 31), (-2e-12, 1e-12, 0), (-2e-12, 1e-12, 31.0)):
        with pytest.raises(module.BenchError, match="no trim step"):
            module.trim_span(*bad)


def slicer_waves(late):
    """Hold edges 0.4 ns after reference edges 6.4 ns apart, and the slicer's sign settled high 1 ns
    after each late sample."""
    time = np.arange(0, 22e-9, 10e-12)
    edges = [2e-9 + k * 6.4e-9 for k in range(len(late))]
    hold = np.zeros_like(time)
    sign = np.zeros_like(time)
    for edge, is_late in zip(edges, late):
        hold[(time > edge + 0.4e-9) & (time < edge + 1.4e-9)] = 1.2
        sign[(time > edge + 1.4e-9) & (time < edge + 6.0e-9)] = 1.2 * is_late
    return Waves(time, hold=hold, sign=sign), edges


def test_slicer_decisions_read_each_hold_edge():
    module = bench()
    data, edges = slicer_waves([False, True, False])
    holds = module.hold_edges(data, 1.2, edges)
    np.testing.assert_allclose(holds, np.array(edges) + 0.405e-9, atol=6e-12)
    assert module.slicer_decisions(data, 1.2, holds).tolist() == [False, True, False]
    with pytest.raises(module.BenchError, match="ends before the last slicer decision"):
        module.slicer_decisions(data, 1.2, holds + 2e-9)
    with pytest.raises(module.BenchError, match="no hold edge"):
        module.hold_edges(data, 1.2, [edges[0], edges[1], edges[1] + 1e-9])


def test_trip_search_keeps_to_the_grid_of_its_whole_span():
    module = bench()
    stage = module.REFERENCE_STAGES[2]
    lines = module.search_lines(stage, 2, 1.2, 0.61, 0.604832, "vlevel_3")
    sweeps = [line.split() for line in lines if line.startswith("dc ")]
    lows = [line for line in lines if line.startswith("let stage_low")]
    (half, step, window), (fine_half, fine_step, fine_window) = module.SEARCH
    # window first, whole span where it holds no crossing, for the coarse and then the fine sweep
    assert [float(sweep[-1]) for sweep in sweeps] == [step, step, fine_step, fine_step]
    assert lows[0] == f"let stage_low = 0.604832 - {window * step:.6g}"
    assert lows[1] == f"let stage_low = 0.604832 - {half:.6g}"
    assert lows[2] == f"let stage_low = stage_coarse - {fine_window * fine_step:.6g}"
    assert (half / step) % 1 == 0 and (fine_half / fine_step) % 1 == 0
    assert sum(line == "if stage_span >= 0" for line in lines) == 2
    assert 'echo "stage_trip_2 = $&stage_trip"' in lines
    prior = module.search_lines(module.REFERENCE_STAGES[6], 6, 1.2, 0.6, 0.361108, "vlevel_6", "stage_trip_5")
    assert prior[0] == f"let stage_shift = floor((($stage_trip_5) - 0.361108) / {step} + 0.5) * {step}"
    assert prior[1] == f"let stage_low = 0.361108 + stage_shift - {module.PRIOR_WINDOW * step:.6g}"


def synthetic_path(module, rail=0.0):
    codes = np.array([0, 512, 128, 1023, 0])
    table_codes = np.array([0, 128, 512, 1023])
    transfer = dict(codes=table_codes, table=table_codes * 0.25e-12, edge_codes=codes,
                    slopes={stage.node_out: np.full(codes.size, 1e10) for stage in module.REFERENCE_STAGES})
    transfer["slopes"]["xdtc.ramp"] = np.full(codes.size, 2e9)
    noise = {}
    for stage in module.REFERENCE_STAGES:
        sections = {"high": (1e-6, rail), "spot 10000": (0.0, 0.0), "spot 10000000": (0.0, 0.0)}
        if stage.kind == "ramp":
            f = np.logspace(4, 11, 71)
            sections = {"high": (0.0, 0.0), "spot 10000": (1e-22, 0.0), "spot 10000000": (1e-22, 0.0),
                        "spectrum": (f, np.full_like(f, 1e-22), np.zeros_like(f))}
        noise[stage.name] = {"sections": sections, "trip": 0.5, "current": 1e-3}
    sine = {stage.node_out: np.full(codes.size, 2.5e9) for stage in module.REFERENCE_STAGES if stage.group == "receiver"}
    return transfer, noise, sine


def test_reference_path_noise_adds_stages_in_power_and_the_rail_in_amplitude():
    module = bench()
    transfer, noise, sine = synthetic_path(module, rail=1e-8)
    groups, rows = module.reference_path_noise(transfer, noise, sine)
    count = {group: sum(stage.group == group for stage in module.REFERENCE_STAGES) for group in module.NOISE_GROUPS}
    assert groups["cmos"]["receiver"][0] == pytest.approx(count["receiver"] * 1e-6 / 1e20, rel=1e-9)
    # the sine's four times slower edges give sixteen times the variance
    assert groups["sine"]["receiver"][0] == pytest.approx(16 * groups["cmos"]["receiver"][0], rel=1e-9)
    assert groups["cmos"]["pulser"][0] == pytest.approx(count["pulser"] * 1e-6 / 1e20, rel=1e-9)
    # the ramp runs 0.5 V at 2 V/ns, 250 ps, on 1 mA
    assert groups["cmos"]["dtc_ramp"][0] == pytest.approx(1e-22 * 250e-12 / 2 / 1e-6, rel=0.05)
    stages = len(module.REFERENCE_STAGES) - 1
    assert groups["cmos"]["quiet_rail"][0] == pytest.approx((stages * math.sqrt(1e-8) / 1e10) ** 2, rel=1e-9)
    assert len(rows) == 2 * len(module.REFERENCE_STAGES)


def test_reference_path_noise_needs_codes_inside_a_period():
    module = bench()
    transfer, noise, sine = synthetic_path(module)
    transfer["table"] = transfer["codes"] * 1e-12
    with pytest.raises(module.BenchError, match="within one period"):
        module.reference_path_noise(transfer, noise, sine)


def test_operating_point_of_the_first_deck():
    module = bench()
    names = "\n".join(f"xrefbuf.node_{k} = {0.1 * k:.6e}" for k in range(12))
    log = f"op xrefbuf.first_p = 0.797\nsection nodes\n{names}\nvdd#branch = -1.0e-03\nsection end\n"
    nodes = module.operating_point(log)
    assert nodes["xrefbuf.node_3"] == pytest.approx(0.3) and len(nodes) == 12
    with pytest.raises(module.BenchError, match="no operating point"):
        module.operating_point(log.replace("section end", ""))
    with pytest.raises(module.BenchError, match="2 node voltages"):
        module.operating_point("section nodes\na = 1\nb = 2\nsection end\n")
