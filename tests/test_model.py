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


def example():
    return json.loads(EXAMPLE.read_text())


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
    return omega_n, zeta, dict(detector_gain=kd, kvco=kvco, r1=r1, c1=c1, c2=1e-20, f_ref=1e15, delay=0.0)


def test_bandwidth_of_a_second_order_loop():
    omega_n, zeta, args = second_order()
    closed_form = omega_n * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1)) / (2 * math.pi)
    assert model.bandwidth(**args) == pytest.approx(closed_form, rel=2e-3)


def test_phase_margin_of_a_second_order_loop():
    omega_n, zeta, args = second_order()
    tau = args["r1"] * args["c1"]
    omega_c = math.sqrt(omega_n**4 * tau**2 / 2 + math.sqrt(omega_n**8 * tau**4 / 4 + omega_n**4))
    assert model.crossover(**args) == pytest.approx(omega_c / (2 * math.pi), rel=1e-4)
    assert model.phase_margin(**args) == pytest.approx(math.degrees(math.atan(omega_c * tau)), abs=0.05)


def test_delay_takes_phase_margin_at_the_crossover():
    _, _, args = second_order()
    fc = model.crossover(**args)
    delayed = dict(args, delay=5e-9)
    assert model.phase_margin(**delayed) == pytest.approx(model.phase_margin(**args) - 360 * fc * 5e-9, abs=0.01)


def test_hold_carries_half_a_reference_period():
    f = 1e6
    hold = model.zero_order_hold(f, 156.25e6)
    assert abs(hold) == pytest.approx(1, abs=1e-3)
    assert -np.angle(hold) == pytest.approx(2 * math.pi * f / 156.25e6 / 2, rel=1e-6)


def test_filter_impedance_limits():
    r1, c1, c2 = 2.1e3, 100e-12, 6e-12
    low = model.filter_impedance(1e3, r1, c1, c2)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * (c1 + c2)), rel=1e-3)
    assert abs(model.filter_impedance(3e6, r1, c1, c2)) == pytest.approx(r1, rel=0.15)


def test_example_loop_near_its_design():
    p = model.load_params(EXAMPLE)
    band, vtune, kvco = model.lock_point(p, 4.8e9, 27)
    gain, bandwidth, margin, _ = model.loop_figures(p, 4.8e9, kvco)
    assert gain == pytest.approx(9.4e-6, rel=0.05)
    assert 3e6 < bandwidth < 5e6
    assert 50 < margin < 65


# band search and temperature hold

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


def test_sine_inl_gives_its_spur(tmp_path):
    f = 4.688e9
    p = loaded(tmp_path, linear_dtc(example(), f, inl=1e-12))
    _, _, kvco = model.lock_point(p, f, 27)
    _, _, _, args = model.loop_figures(p, f, kvco)
    frequency, phase = model.spur_lines(p, f, 3200, args)
    # residue wraps once in 312.5 cycles, so the INL sine lands at 0.5 MHz
    worst = np.argmax(phase)
    assert frequency[worst] == pytest.approx(0.5e6)
    expected = 20 * math.log10(math.pi * f * 1e-12 * abs(model.closed_loop(0.5e6, *args)))
    assert model.spur_dbc(phase[worst]) == pytest.approx(expected, abs=0.3)


def test_gain_error_is_a_sawtooth_spur(tmp_path):
    f = 4.688e9
    p = loaded(tmp_path, linear_dtc(example(), f))
    _, _, kvco = model.lock_point(p, f, 27)
    _, _, _, args = model.loop_figures(p, f, kvco)
    right = model.spur_dbc(model.spur_lines(p, f, 3200, args)[1].max())
    one = model.spur_dbc(model.spur_lines(p, f, 3232, args)[1].max())
    two = model.spur_dbc(model.spur_lines(p, f, 3264, args)[1].max())
    assert right < -60
    # a sawtooth of 1 % of the period, fundamental 2/pi of its peak-to-peak in peak
    fundamental = 20 * math.log10(2 * math.pi * f * 0.01 / f / math.pi * abs(model.closed_loop(0.5e6, *args)) / 2)
    assert one == pytest.approx(fundamental, abs=0.5)
    assert two - one == pytest.approx(6.0, abs=0.3)


def test_dtc_cal_settles_near_the_fitted_gain(tmp_path):
    f = 4.8e9 + 1e6
    p = loaded(tmp_path, linear_dtc(example(), f, span=780))
    _, _, kvco = model.lock_point(p, f, 27)
    gain, failed = model.calibrated_gain(p, f, kvco, 3150, cycles=8000)
    assert not failed and gain == pytest.approx(3120, abs=4)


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
    p = model.load_params(EXAMPLE)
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
                         reference_path_white_s2_hz=0.0, sampler_kt_c_v2=0.0, gm_current_a2_hz=0.0)
    data["detector"]["charge_c"] = [q * 1e-6 for q in data["detector"]["charge_c"]]
    data["filter"]["r1_ohm"] = 1e-3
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
