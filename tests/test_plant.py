import math

import pytest

from sspll.model import load_params
from sspll.plant import BIAS_SETTLE, GM_PULSE_WIDTH, SLICER_TRIM_STEP, Controls, Plant

PARAMS = "tests/cases/params_example.json"


@pytest.fixture
def params():
    return load_params(PARAMS)


def quiet_plant(params, **settings):
    plant = Plant(params)
    plant.reference_jitter = 0.0
    plant.slicer_noise = 0.0
    for name, value in settings.items():
        setattr(plant, name, value)
    return plant


def run(plant, controls, periods):
    return [plant.step(controls) for _ in range(periods)]


def powered(plant, controls):
    # past the bias settling, so the oscillator runs from the first period kept
    run(plant, controls, int(BIAS_SETTLE * plant.p.f_ref) + 2)


# oscillator

def test_free_oscillator_phase_after_n_periods(params):
    plant = quiet_plant(params, vtune_hold=0.6)
    controls = Controls(band=16, bias_en=1)
    powered(plant, controls)
    periods = run(plant, controls, 101)
    expected = params.oscillator_frequency(16, 0.6, 27.0) * 100 / params.f_ref
    assert periods[-1].phase - periods[0].phase == pytest.approx(expected, abs=1e-6)


def test_oscillator_follows_band_and_temperature(params):
    cycles = {}
    for band, temp in ((0, 27.0), (31, 27.0), (16, -40.0), (16, 125.0)):
        plant = quiet_plant(params, vtune_hold=0.6, temperature=temp)
        controls = Controls(band=band, bias_en=1)
        powered(plant, controls)
        periods = run(plant, controls, 11)
        cycles[band, temp] = periods[-1].phase - periods[0].phase
        expected = params.oscillator_frequency(band, 0.6, temp) * 10 / params.f_ref
        assert cycles[band, temp] == pytest.approx(expected, abs=1e-5)
    assert cycles[0, 27.0] > cycles[31, 27.0]
    assert cycles[16, -40.0] > cycles[16, 125.0]


def test_oscillator_is_off_until_the_bias_settles(params):
    plant = quiet_plant(params, vtune_hold=0.6)
    periods = run(plant, Controls(band=16, bias_en=1), 10)
    assert periods[-1].phase == 0.0


# filter and pump

def test_filter_step_from_a_charge_on_c2(params):
    plant = quiet_plant(params)
    c1, c2, r1 = params.filter_c1, params.filter_c2, params.filter_r1
    charge = 1e-12
    plant._filter(charge / 1e-15, 1e-15)
    assert plant.v2 == pytest.approx(charge / c2, rel=1e-3)
    tau = r1 * c1 * c2 / (c1 + c2)
    plant._filter(0.0, tau)
    final = charge / (c1 + c2)
    assert plant.v2 == pytest.approx(final + (charge / c2 - final) / math.e, rel=1e-3)
    assert c1 * plant.v1 + c2 * plant.v2 == pytest.approx(charge, rel=1e-9)


def test_pump_charge_while_the_divider_is_held(params):
    # a held divider leaves the PFD up from the first DTC edge, so the pump sources throughout
    params.pump_current = 5e-6
    plant = quiet_plant(params)
    controls = Controls(band=16, bias_en=1, cp_preset=1)
    powered(plant, controls)
    controls.cp_preset = 0
    controls.cp_en = 1
    periods = run(plant, controls, 20)
    charge = params.filter_c1 * plant.v1 + params.filter_c2 * plant.v2
    charge_before = (params.filter_c1 + params.filter_c2) * params.pump_preset
    assert plant.pfd_state == 1
    sourced = charge - charge_before
    assert sourced > 0
    # up starts at the first DTC edge if the PFD was idle, or earlier if it was already up
    assert sourced >= params.pump_current * (plant.time - periods[0].sample) * (1 - 1e-9)
    assert sourced <= params.pump_current * (plant.time - periods[0].edge + plant.t_ref)


# divider and PFD

def released(params, modulus, vtune=0.6, band=16):
    plant = quiet_plant(params, vtune_hold=vtune)
    controls = Controls(band=band, bias_en=1, mod=modulus, div_rst=1)
    powered(plant, controls)
    controls.div_rst = 0
    return plant, controls


def test_divider_edges_one_modulus_apart(params):
    plant, controls = released(params, 30)
    periods = run(plant, controls, 40)
    edges = [t for period in periods for t in period.divider_edges]
    f = params.oscillator_frequency(16, 0.6, 27.0)
    gaps = [b - a for a, b in zip(edges, edges[1:])]
    assert len(edges) > 30
    assert all(gap == pytest.approx(30 / f, rel=1e-9) for gap in gaps)


def test_divider_first_edge_one_modulus_after_the_dtc_edge(params):
    plant, controls = released(params, 29)
    periods = run(plant, controls, 3)
    f = params.oscillator_frequency(16, 0.6, 27.0)
    release = periods[0].sample
    first = (periods[0].divider_edges + periods[1].divider_edges)[0]
    start = first - params.divider_delay - 29 / f
    assert release - 1 / f < start <= release


def test_divider_modulus_taken_at_the_start_of_its_count(params):
    plant, controls = released(params, 30)
    run(plant, controls, 5)
    controls.mod = 32
    periods = run(plant, controls, 6)
    edges = [t for period in periods for t in period.divider_edges]
    f = params.oscillator_frequency(16, 0.6, 27.0)
    gaps = [(b - a) * f for a, b in zip(edges, edges[1:])]
    assert gaps[0] == pytest.approx(30, abs=1e-6) or gaps[0] == pytest.approx(32, abs=1e-6)
    assert gaps[-1] == pytest.approx(32, abs=1e-6)


def test_dtc_edge_follows_the_code_and_its_scale(params):
    plant = quiet_plant(params)
    for code in (0, 512, 1023):
        period = plant.step(Controls(code=code))
        assert period.sample - period.edge == pytest.approx(params.dtc_delay(code), abs=1e-16)
    plant.dtc_scale = 0.5
    period = plant.step(Controls(code=1023))
    half = params.dtc_delay(0) + (params.dtc_delay(1023) - params.dtc_delay(0)) / 2
    assert period.sample - period.edge == pytest.approx(half, abs=1e-16)


def test_band_outside_the_bank_fails(params):
    with pytest.raises(ValueError):
        quiet_plant(params).step(Controls(band=32))


def test_divider_rejects_an_undefined_modulus(params):
    plant, controls = released(params, 30)
    run(plant, controls, 3)
    controls.mod = 33
    with pytest.raises(ValueError):
        run(plant, controls, 3)


@pytest.mark.parametrize("modulus, flag, other", [(29, "early", "late"), (31, "late", "early")])
def test_window_flags_by_the_side_of_the_divider_edge(params, modulus, flag, other):
    # Band 16 at 0.6 V runs at N = 29.5, so a count of 29 ends early and one of 31 late. The PFD
    # is left up by the held divider and pairs the first edges one period apart, so we judge the
    # flags after the edges have slipped past each other.
    plant, controls = released(params, modulus)
    periods = run(plant, controls, 80)[-10:]
    assert any(getattr(period, flag) for period in periods)
    assert not any(getattr(period, other) for period in periods)


def test_pump_direction_follows_the_divider(params):
    # the PFD raises up while the DTC edge leads, so a slow oscillator gets current
    plant, controls = released(params, 31)
    plant.vtune_hold = None
    run(plant, controls, 2)
    controls.cp_en = 1
    before = plant.v1 * params.filter_c1 + plant.v2 * params.filter_c2
    run(plant, controls, 3)
    assert plant.v1 * params.filter_c1 + plant.v2 * params.filter_c2 > before


# detector and slicer

def sample_at(params, error, trim=0, gm_en=1):
    plant = quiet_plant(params, vtune_hold=0.6)
    controls = Controls(band=16, bias_en=1, gm_en=gm_en, slicer_trim=trim & 63)
    f = params.oscillator_frequency(16, 0.6, 27.0)
    plant.bias_ready = 0.0
    plant.v1 = plant.v2 = 0.6
    plant.phase = 100.0 + (error + params.e0) * f
    return plant._detector(controls)


def test_detector_late_sample_removes_charge(params):
    error, sign, charge = sample_at(params, 5e-12)
    assert error == pytest.approx(5e-12, abs=1e-16)
    assert sign == 1
    assert charge < 0
    error, sign, charge = sample_at(params, -5e-12)
    assert sign == 0
    assert charge > 0


def test_slicer_threshold_moves_late_with_a_positive_trim(params):
    threshold = params.slicer_offset
    assert sample_at(params, threshold + 0.2e-12)[1] == 1
    assert sample_at(params, threshold + 0.2e-12, trim=10)[1] == 0
    assert sample_at(params, threshold - 0.2e-12, trim=-10)[1] == 1
    assert sample_at(params, threshold - 0.2e-12)[1] == 0
    assert 31 * SLICER_TRIM_STEP == pytest.approx(1.45e-12, rel=0.01)


def test_gm_charge_reaches_vtune_once_a_sample(params):
    plant = quiet_plant(params)
    controls = Controls(band=16, bias_en=1, cp_preset=1)
    powered(plant, controls)
    controls.cp_preset = 0
    controls.gm_en = 1
    before = params.filter_c1 * plant.v1 + params.filter_c2 * plant.v2
    periods = run(plant, controls, 3)
    after = params.filter_c1 * plant.v1 + params.filter_c2 * plant.v2
    expected = sum(params.detector_charge(period.error) for period in periods[:2])
    # the last pulse may straddle the window's end
    last = params.detector_charge(periods[2].error)
    assert after - before == pytest.approx(expected + last, abs=abs(last) + 1e-18)
    assert GM_PULSE_WIDTH < plant.t_ref / 2


# vtmon

@pytest.mark.parametrize("mode, vtune, low, high", [
    (0, 0.40, 1, 0), (0, 0.60, 0, 0), (0, 0.80, 0, 1),
    (1, 0.40, 0, 0), (1, 0.80, 0, 0), (1, 0.20, 1, 0), (1, 1.00, 0, 1)])
def test_vtmon_thresholds_by_mode(params, mode, vtune, low, high):
    plant = quiet_plant(params, vtune_hold=vtune)
    controls = Controls(band=16, bias_en=1, vt_mode=mode)
    powered(plant, controls)
    period = plant.step(controls)
    assert (period.vt_low, period.vt_high) == (low, high)


def test_garbled_parameters_fail():
    with pytest.raises(ValueError):
        load_params("tests/cases/plant_missing.json")
    with pytest.raises(ValueError):
        load_params("tests/cases/plant_garbled.json")


# measurements of the logic bench

from benches.logic import CASES, summarise  # noqa: E402
from benches.logic_cases import FRAC_BITS, Edge, Harness, channel_word, ideal_gain  # noqa: E402


def test_channel_word_of_the_reset_channel_and_an_integer_ratio():
    assert channel_word(156.25e6, 4800e6) == (30, 0xb851ec)
    assert channel_word(156.25e6, 30 * 156.25e6) == (30, 0)
    assert channel_word(156.25e6, 4687e6) == (29, round(0.9968 * 2**FRAC_BITS))
    # a fraction that rounds up to one carries into the integer
    assert channel_word(156.25e6, (31 - 1e-9) * 156.25e6) == (31, 0)


def harness_with_phases(params, ratio, errors_ppm, preset=()):
    h = Harness(None, params)
    h.ratio = ratio
    h.channel_hz = ratio * params.f_ref
    h.release_cycle = 0
    phase = 0.0
    for k, error in enumerate(errors_ppm):
        phase += ratio * (1 + error * 1e-6)
        h.history.append(Edge(phase, 10, 1, 0.0, 0.6, 1, 0, int(k in preset), 0))
        h._follow_channel()
    return h


def test_ppm_of_a_known_frequency_error(params):
    assert harness_with_phases(params, 30.72, [2.0] * 300).ppm() == pytest.approx(2.0, rel=1e-6)
    assert harness_with_phases(params, 29.952, [-0.5] * 300).ppm() == pytest.approx(-0.5, rel=1e-6)
    assert harness_with_phases(params, 30.72, [0.0] * 100).ppm() == math.inf


def test_channel_reached_only_once_the_average_holds(params):
    errors = [50.0] * 400 + [0.2] * 600
    h = harness_with_phases(params, 30.72, errors)
    # the 256-cycle average falls under 1 ppm once at most 4 of its cycles lie in the 50 ppm stretch
    assert h.reached == 400 + 255 - 4
    assert h.held_for() == len(errors) - 1 - h.reached
    assert h.reached_time() == pytest.approx(h.reached * h.plant.t_ref)

    h = harness_with_phases(params, 30.72, [0.2] * 600 + [30.0] * 20)
    assert h.reached is None and h.held_for() == 0

    # on the channel while vtune is still preset does not count
    h = harness_with_phases(params, 30.72, [0.0] * 800, preset=range(700))
    assert h.reached == 700


def test_nearest_bands_by_distance_at_the_preset(params):
    h = Harness(None, params)
    frequency = [h.plant.tuning.frequency(b, 0.6, 27.0) for b in range(32)]
    h.channel_hz = frequency[10]
    assert h.nearest_bands() == [10]
    middle = (frequency[10] + frequency[11]) / 2
    h.channel_hz = middle + 1e6
    assert h.nearest_bands() == [10, 11]
    h.channel_hz = middle - 1e6
    assert h.nearest_bands() == [11, 10]


def test_ideal_gain_from_the_dtc_slope(params):
    h = Harness(None, params)
    h.channel_hz = 4800e6
    slope = (params.dtc_delay(1023) - params.dtc_delay(0)) / 1023
    assert ideal_gain(h) == pytest.approx(4 / (4800e6 * slope), rel=0.01)
    h.plant.dtc_scale = 0.5
    assert ideal_gain(h) == pytest.approx(8 / (4800e6 * slope), rel=0.01)


def test_summary_counts_misses_and_cases_that_never_ran():
    recorded = {CASES[0]: {"case": CASES[0], "verdict": "pass", "reason": "", "figures": {}},
                CASES[1]: {"case": CASES[1], "verdict": "fail", "reason": "late", "figures": {"band": 3}}}
    outcome = {name: "ran" for name in CASES[:2]}
    outcome[CASES[2]] = "crash"
    lines, failures, crashed = summarise(outcome, recorded, "sim.log")
    assert lines[0] == f"case {CASES[0]}: pass"
    assert lines[1] == f"case {CASES[1]}: FAIL late (band 3)"
    assert failures == len(CASES) - 1
    assert crashed == CASES[2:]
