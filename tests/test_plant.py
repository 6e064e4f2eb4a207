import copy
import json
import math

import pytest

from sspll.measure import MeasureError, settled_window
from sspll.model import Params, load_params
from sspll.plant import (BIAS_SETTLE, GM_PULSE_WIDTH, Controls, Plant, detector_charge,
                         reference_jitter)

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


def charge_on(plant):
    return plant.p.filter_c1 * plant.v1 + plant.p.filter_c2 * plant.v2


def test_pfd_is_held_in_reset_with_the_divider(params):
    # with the divider held the DTC edges set no up state, so the enabled pump moves no charge
    plant = quiet_plant(params)
    controls = Controls(band=16, bias_en=1, cp_preset=1)
    powered(plant, controls)
    controls.cp_preset = 0
    controls.cp_en = 1
    run(plant, controls, 20)
    assert plant.pfd_state == 0 and not plant.pfd_up
    assert charge_on(plant) == pytest.approx((params.filter_c1 + params.filter_c2) * params.pump_preset, rel=1e-12)


@pytest.mark.parametrize("band, modulus, first", [(16, 30, "up"), (0, 29, "down")])
@pytest.mark.parametrize("up, down", [(600e-6, 400e-6), (400e-6, 600e-6)])
def test_pump_takes_the_up_and_down_currents_and_the_reset_overlap(params, band, modulus, first, up, down):
    # Band 16 at 0.6 V counts 30 late of the next DTC edge and band 0 counts 29 early of it. The
    # second edge of the pair sets its side too, and both currents flow for the reset delay.
    params.pump_up, params.pump_down = up, down
    plant, controls = released(params, modulus, band=band)
    plant.vtune_hold = None
    plant.step(controls)
    assert not plant.pfd_up and not plant.pfd_down
    controls.cp_en = 1
    before = charge_on(plant)
    period = plant.step(controls)
    assert len(period.divider_edges) == 1
    gap = period.divider_edges[0] - period.sample
    assert (gap > 0) == (first == "up")
    single = up * gap if gap > 0 else down * gap
    expected = single + (up - down) * params.pfd_reset_delay
    assert charge_on(plant) - before == pytest.approx(expected, rel=1e-6)
    assert plant.pfd_state == 0 and not plant.pfd_up and not plant.pfd_down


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


@pytest.mark.parametrize("place", [0.003, -0.003, 0.3, 0.7])
def test_divider_first_edge_one_modulus_after_the_dtc_edge(params, place):
    # The delay runs from the first rising oscillator edge more than half a period after the
    # releasing DTC edge, plus a count. A sample just before or just after a crossing counts from
    # the same edge.
    plant, controls = released(params, 29)
    f = params.oscillator_frequency(16, 0.6, 27.0)
    release_at = plant.time + plant.t_ref / 2 + params.dtc_delay(0)
    plant.phase += place - ((plant.phase + (release_at - plant.time) * f) % 1.0)
    periods = run(plant, controls, 3)
    release = periods[0].sample
    assert (periods[0].error + params.e0) * f == pytest.approx(place if place < 0.5 else place - 1, abs=1e-6)
    first = (periods[0].divider_edges + periods[1].divider_edges)[0]
    start = first - params.divider_delay - 29 / f
    assert release + 0.5 / f < start <= release + 1.5 / f
    expected = {0.003: 1 - 0.003, -0.003: 1 + 0.003, 0.3: 0.7, 0.7: 1.3}[place]
    assert (start - release) * f == pytest.approx(expected, abs=1e-6)


def test_pfd_let_go_after_the_releasing_dtc_edge(params):
    # the releasing DTC edge leaves the PFD idle, and the next one pairs with the first divider edge
    plant, controls = released(params, 30)
    plant.step(controls)
    assert not plant.pfd_held and not plant.pfd_up and not plant.pfd_down
    period = plant.step(controls)
    assert plant.pair == pytest.approx(period.divider_edges[0] - period.sample, abs=1e-15)
    assert period.late == 1 and period.early == 0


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


# slips and divider delay ramps

def edges_after(periods):
    return [t for period in periods for t in period.divider_edges]


def twin_plants(params, modulus=30):
    # two released plants on the same seed, one to be disturbed
    plants = []
    for _ in range(2):
        plant, controls = released(params, modulus)
        run(plant, controls, 4)
        plants.append(plant)
    return plants, controls


@pytest.mark.parametrize("periods", [1, -1, 2])
def test_slip_moves_the_divider_edge_by_whole_periods_and_the_sample_not_at_all(params, periods):
    (steady, slipped), controls = twin_plants(params)
    slipped.slip(periods)
    before, after = run(steady, controls, 12), run(slipped, controls, 12)
    f = params.oscillator_frequency(16, 0.6, 27.0)
    edges, moved = edges_after(before), edges_after(after)
    assert len(edges) == len(moved) >= 10
    assert all(b - a == pytest.approx(periods / f, abs=1e-15) for a, b in zip(edges, moved))
    # the PFD sees the same jump, and the detector and the DTC edge see nothing
    pairs = [(a.divider_offset, b.divider_offset) for a, b in zip(before, after)
             if a.divider_offset is not None and b.divider_offset is not None]
    assert len(pairs) >= 8
    assert all(b - a == pytest.approx(periods / f, abs=1e-15) for a, b in pairs)
    for a, b in zip(before, after):
        assert b.sample == a.sample
        assert b.error == pytest.approx(a.error, abs=1e-17)
        assert b.phase == pytest.approx(a.phase - periods, abs=1e-9)


@pytest.mark.parametrize("periods", [0, 0.5, 1.0, True, "1", None])
def test_garbled_slip_fails(params, periods):
    with pytest.raises(ValueError):
        quiet_plant(params).slip(periods)


@pytest.mark.parametrize("share", [0.7, -0.7])
def test_divider_delay_ramp_ends_its_change_away_and_moves_the_divider_edge_only(params, share):
    (steady, ramped), controls = twin_plants(params)
    f = params.oscillator_frequency(16, 0.6, 27.0)
    ramped.ramp_divider_delay(share / f, 40)
    before, after = run(steady, controls, 50), run(ramped, controls, 50)
    assert ramped.divider_delay_extra == pytest.approx(share / f, abs=1e-18)
    assert ramped.ramp is None
    shifts = [(b - a) * f for a, b in zip(edges_after(before), edges_after(after))]
    assert len(shifts) >= 45
    assert shifts[-1] == pytest.approx(share, abs=1e-6)
    # halfway, halfway there, and never past the end
    assert shifts[20] == pytest.approx(share * 21 / 40, abs=0.03)
    assert all(abs(shift) <= abs(share) + 1e-6 for shift in shifts)
    offsets = [(b.divider_offset - a.divider_offset) * f for a, b in zip(before, after)
               if a.divider_offset is not None and b.divider_offset is not None]
    assert offsets[-1] == pytest.approx(share, abs=1e-6)
    # the divider edges split the integration steps differently, so only rounding may differ
    for a, b in zip(before, after):
        assert b.sample == a.sample
        assert b.phase == pytest.approx(a.phase, abs=1e-9)
        assert b.error == pytest.approx(a.error, abs=1e-17)


def test_divider_delay_ramp_starts_from_where_the_delay_stands(params):
    plant = quiet_plant(params)
    plant.divider_delay_extra = 30e-12
    plant.ramp_divider_delay(-40e-12, 4)
    extras = []
    for _ in range(6):
        plant.step(Controls())
        extras.append(plant.divider_delay_extra)
    assert extras == pytest.approx([20e-12, 10e-12, 0.0, -10e-12, -10e-12, -10e-12], abs=1e-24)


@pytest.mark.parametrize("change, periods", [(math.nan, 10), (math.inf, 10), ("1e-12", 10), (None, 10),
                                             (1e-12, 0), (1e-12, -5), (1e-12, 2.5), (1e-12, True)])
def test_garbled_divider_delay_ramp_fails(params, change, periods):
    with pytest.raises(ValueError):
        quiet_plant(params).ramp_divider_delay(change, periods)


def test_divider_offset_is_the_paired_divider_edge_against_the_dtc_edge(params):
    plant, controls = released(params, 30)
    periods = run(plant, controls, 6)
    paired = [period for period in periods[1:] if period.divider_offset is not None]
    assert len(paired) >= 4
    for period in paired:
        assert len(period.divider_edges) == 1
        assert period.divider_offset == pytest.approx(period.divider_edges[0] - period.sample, abs=1e-15)
    # the edge counts 30 at N = 29.5 and falls later by half a period each cycle
    f = params.oscillator_frequency(16, 0.6, 27.0)
    gaps = [(b.divider_offset - a.divider_offset) * f for a, b in zip(paired, paired[1:])]
    assert gaps == pytest.approx([30 - 29.4978 * 1.0] * len(gaps), abs=2e-3)


# detector and slicer

def sample_at(params, error, trim=0, gm_en=1):
    plant = quiet_plant(params, vtune_hold=0.6)
    controls = Controls(band=16, bias_en=1, gm_en=gm_en, slicer_trim=trim & 63)
    f = params.oscillator_frequency(16, 0.6, 27.0)
    plant.bias_ready = 0.0
    plant.v1 = plant.v2 = 0.6
    plant.phase = 100.0 + (error + params.e0) * f
    return plant._detector(controls)


def test_detector_scales_with_the_oscillator_and_repeats_every_period(params):
    tank = params.tank_hz
    quarter = 0.25 / tank
    for error in (-40e-12, -5e-12, 3e-12, 50e-12):
        assert detector_charge(params, error, tank) == pytest.approx(params.detector_charge(error), rel=1e-9)
        # twice the frequency reaches the same phase at half the error
        assert detector_charge(params, error / 2, 2 * tank) == pytest.approx(params.detector_charge(error), rel=1e-9)
        # one period on, the same charge
        assert detector_charge(params, error + 1 / tank, tank) == pytest.approx(
            detector_charge(params, error, tank), rel=1e-9, abs=1e-30)
    # mirrored about the quarter period, not flat beyond it
    inside, outside = quarter - 12e-12, quarter + 12e-12
    assert detector_charge(params, outside, tank) == pytest.approx(detector_charge(params, inside, tank), rel=1e-9)
    assert detector_charge(params, outside, tank) > detector_charge(params, quarter, tank)
    assert detector_charge(params, -outside, tank) < detector_charge(params, -quarter, tank)
    # past the falling crossing at half a period the charge turns
    assert detector_charge(params, 0.5 / tank - 5e-12, tank) < 0 < detector_charge(params, 0.5 / tank + 5e-12, tank)
    assert detector_charge(params, 0.5 / tank, tank) == pytest.approx(0.0, abs=1e-20)


def test_detector_curve_short_of_a_quarter_period_fails(params):
    params.detector_error = params.detector_error * 0.5
    with pytest.raises(ValueError, match="quarter period"):
        Plant(params)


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
    assert Plant(params).slicer_trim_step == pytest.approx(0.12e-12)


def test_a_plant_without_a_measured_trim_step_fails(params):
    unmeasured = copy.copy(params)
    unmeasured.slicer_trim_step = None
    with pytest.raises(ValueError):
        Plant(unmeasured)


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


# reference path noise

def noise_params(cmos_receiver, sine_receiver):
    data = json.loads(open(PARAMS).read())
    reference = copy.deepcopy(data["noise"]["reference_path"])
    reference["cmos"]["receiver"][0] = cmos_receiver
    reference["sine"]["receiver"][0] = sine_receiver
    data["noise"]["reference_path"] = reference
    return Params(data), reference


def white_sum(reference, kind):
    return math.sqrt(sum(value[0] for value in reference[kind].values()))


@pytest.mark.parametrize("cmos, sine, worse", [(4e-24, 1e-26, "cmos"), (1e-26, 4e-24, "sine")])
def test_reference_jitter_is_the_worse_reference(cmos, sine, worse):
    params, reference = noise_params(cmos, sine)
    sigma, kind = reference_jitter(params)
    assert kind == worse
    assert sigma == pytest.approx(white_sum(reference, worse), rel=1e-12)
    assert sigma > 1.5e-12


def test_reference_jitter_without_a_kind_fails():
    data = json.loads(open(PARAMS).read())
    del data["noise"]["reference_path"]["sine"]
    with pytest.raises(ValueError):
        reference_jitter(Params(data))


def test_dtc_edges_carry_the_seeded_reference_jitter(params):
    def samples(seed):
        plant = Plant(params, seed=seed)
        plant.slicer_noise = 0.0
        return [period.sample - period.edge for period in run(plant, Controls(code=0), 4000)]

    first = samples(3)
    assert samples(3) == first
    assert samples(4) != first
    mean = sum(first) / len(first)
    spread = math.sqrt(sum((x - mean) ** 2 for x in first) / (len(first) - 1))
    sigma, _ = reference_jitter(params)
    assert spread == pytest.approx(sigma, rel=0.05)
    assert mean == pytest.approx(params.dtc_delay(0), abs=4 * sigma / math.sqrt(len(first)))


def test_garbled_parameters_fail():
    with pytest.raises(ValueError):
        load_params("tests/cases/plant_missing.json")
    with pytest.raises(ValueError):
        load_params("tests/cases/plant_garbled.json")


# measurements of the logic bench

from benches.logic import CASES, summarise  # noqa: E402
from benches.logic_cases import (FRAC_BITS, CaseFailed, Edge, Harness, channel_word, divider_steps,  # noqa: E402
                                 handover, ideal_gain, mean_offset, ramp_start_delay, retry_bands,
                                 tracking_releases)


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
    assert harness_with_phases(params, 30.72, [2.0] * 1100).ppm() == pytest.approx(2.0, rel=1e-6)
    assert harness_with_phases(params, 29.952, [-0.5] * 1100).ppm() == pytest.approx(-0.5, rel=1e-6)
    assert harness_with_phases(params, 30.72, [0.0] * 1000).ppm() == math.inf


def phase_record(ratio, errors_ppm):
    phases, phase = [0.0], 0.0
    for error in errors_ppm:
        phase += ratio * (1 + error * 1e-6)
        phases.append(phase)
    return phases


def test_settled_window_stamps_the_centre_of_the_first_window_that_holds():
    # 40 ppm for 2000 cycles, then 0.1 ppm: a 1024-cycle window ending at edge k is under 1 ppm once
    # at most 23 of its cycles lie in the 40 ppm stretch (23 x 40 / 1024 = 0.90 ppm, 24 gives 0.94,
    # 25 gives 0.98 with the 0.1 ppm of the rest), so the first good window starts at edge 1975
    ratio = 30.72
    errors = [40.0] * 2000 + [0.1] * 3000
    centre = settled_window(phase_record(ratio, errors), ratio)
    inside = [j for j in range(0, len(errors) - 1024 + 1)
              if abs(sum(errors[j:j + 1024]) / 1024) < 1.0]
    assert centre == inside[0] + 512
    assert 1970 <= inside[0] <= 1980
    # a negative error of the same size gives the same stamp
    assert settled_window(phase_record(ratio, [-e for e in errors]), ratio) == centre


def test_settled_window_only_counts_a_window_that_stays():
    ratio = 29.952
    # An excursion of 300 cycles at 5 ppm spoils every window that holds 205 of them or more, the
    # last being the one from edge 3095, so the first that stays starts at 3096.
    record = phase_record(ratio, [0.0] * 3000 + [5.0] * 300 + [0.0] * 3000)
    assert settled_window(record, ratio) == 3096 + 512
    assert settled_window(phase_record(ratio, [0.0] * 3000 + [5.0] * 600), ratio) is None
    # the windows that hold a marked edge do not count
    marks = [k > 1500 for k in range(3001)]
    assert settled_window(phase_record(ratio, [0.0] * 3000), ratio, marks) == 1501 + 512


def test_settled_window_refuses_a_short_or_garbled_record():
    ratio = 30.72
    with pytest.raises(MeasureError):
        settled_window(phase_record(ratio, [0.0] * 1023), ratio)
    record = phase_record(ratio, [0.0] * 2000)
    with pytest.raises(MeasureError):
        settled_window(record[:1000] + [math.nan] + record[1001:], ratio)
    with pytest.raises(MeasureError):
        settled_window(record[:1000] + [record[999] - 1.0] + record[1001:], ratio)
    with pytest.raises(MeasureError):
        settled_window(record, ratio, [True] * 100)
    with pytest.raises(MeasureError):
        settled_window(record, 0.0)
    with pytest.raises(MeasureError):
        settled_window(record, ratio, window=1023)


def test_channel_reached_only_once_the_average_holds(params):
    errors = [50.0] * 1500 + [0.2] * 2000
    h = harness_with_phases(params, 30.72, errors)
    # the 1024-cycle average falls under 1 ppm once at most 16 of its cycles lie in the 50 ppm stretch
    assert h.reached == 1500 + 1023 - 16
    assert h.held_for() == len(errors) - 1 - h.reached
    assert h.reached_centre() == h.reached - 512
    assert h.reached_time() == pytest.approx((h.reached - 512) * h.plant.t_ref)

    h = harness_with_phases(params, 30.72, [0.2] * 2000 + [30.0] * 40)
    assert h.reached is None and h.held_for() == 0

    # on the channel while vtune is still preset does not count
    h = harness_with_phases(params, 30.72, [0.0] * 2500, preset=range(700))
    assert h.reached == 699 + 1025
    assert h.reached_centre() == h.reached - 512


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


def test_retry_lands_on_the_first_band_that_holds_the_channel_inside_the_accept_window(params):
    h = Harness(None, params)
    low, high = params.vtmon_accept
    top = h.plant.tuning.frequency(11, high, 27.0)
    assert h.plant.tuning.frequency(10, low, 27.0) < top - 1e6
    # just inside band 11's reach from band 13 it stops there, just outside it goes on to band 10
    h.channel_hz = top - 1e6
    assert retry_bands(h, 13) == [11]
    h.channel_hz = top + 1e6
    assert retry_bands(h, 13) == [10]
    assert retry_bands(h, 11) == [10]
    # no band faster than band 0
    h.channel_hz = h.plant.tuning.frequency(0, high, 27.0) + 50e6
    assert retry_bands(h, 3) == []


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
    lines, failures, crashed, listed = summarise("slow", outcome, recorded, "sim.log", listed={})
    assert lines[0] == f"case {CASES[0]}, slow: pass"
    assert lines[1] == f"case {CASES[1]}, slow: FAIL late (band 3)"
    assert lines[2].startswith(f"case {CASES[2]}, slow: FAIL did not run")
    assert failures == len(CASES) - 1
    assert crashed == CASES[2:]
    assert listed == 0


def ran_all(verdicts):
    recorded = {name: {"case": name, "verdict": verdicts.get(name, "pass"), "reason": "late", "figures": {}}
                for name in CASES}
    return {name: "ran" for name in CASES}, recorded


def test_a_listed_miss_is_counted_apart_at_its_own_corner_only():
    listed = {(CASES[1], "slow"): "the plant cannot"}
    outcome, recorded = ran_all({CASES[1]: "fail"})
    lines, failures, crashed, misses = summarise("slow", outcome, recorded, "sim.log", listed=listed)
    assert (failures, crashed, misses) == (0, [], 1)
    assert lines[1] == f"case {CASES[1]}, slow: listed miss, late, because the plant cannot"
    lines, failures, crashed, misses = summarise("fast", outcome, recorded, "sim.log", listed=listed)
    assert (failures, misses) == (1, 0)


def test_a_listed_case_that_passes_or_never_ends_is_a_failure():
    listed = {(CASES[1], "slow"): "the plant cannot"}
    outcome, recorded = ran_all({})
    lines, failures, crashed, misses = summarise("slow", outcome, recorded, "sim.log", listed=listed)
    assert (failures, misses) == (1, 0)
    assert "listed as a miss" in lines[1]
    outcome[CASES[1]] = "crash"
    lines, failures, crashed, misses = summarise("slow", outcome, recorded, "sim.log", listed=listed)
    assert (failures, crashed, misses) == (1, [CASES[1]], 0)


def test_the_new_cases_are_listed():
    for name in ("cycle_slip", "cycle_slip_late", "divider_ramp_late", "divider_ramp_early",
                 "slicer_trim_rail", "divider_drift", "detector_offset", "band_edge"):
        assert name in CASES
    assert len(set(CASES)) == len(CASES)


# divider edge measurements of the logic bench

T_VCO = 1 / 4.8e9


def test_divider_steps_find_whole_period_jumps_with_their_sign():
    offsets = [0.70 * T_VCO, 0.72 * T_VCO, -0.26 * T_VCO, -0.25 * T_VCO, None, 0.9 * T_VCO,
               0.3 * T_VCO, 1.31 * T_VCO, 1.30 * T_VCO]
    assert divider_steps(offsets, T_VCO) == [(2, -1), (6, -1), (7, 1)]
    # the same walk backwards turns every sign
    backwards = offsets[::-1]
    assert divider_steps(backwards, T_VCO) == [(2, -1), (3, 1), (7, 1)]
    # a drift of 0.4 T a period is no step, two periods are
    assert divider_steps([0.0, 0.4 * T_VCO, 0.8 * T_VCO], T_VCO) == []
    assert divider_steps([0.0, 2.1 * T_VCO], T_VCO) == [(1, 2)]


@pytest.mark.parametrize("offsets, t_vco", [([None, None], T_VCO), ([], T_VCO), ([0.0, math.nan, 0.0], T_VCO),
                                            ([0.0, 1e-12], 0.0), ([0.0, 1e-12], -T_VCO)])
def test_divider_steps_refuse_a_garbled_record(offsets, t_vco):
    with pytest.raises(ValueError):
        divider_steps(offsets, t_vco)


def tracked(gm_en, div_rst, offsets=None):
    offsets = offsets or [None] * len(gm_en)
    return [Edge(0.0, 10, g, 0.0, 0.6, g, 0, 0, 0, r, 30, o) for g, r, o in zip(gm_en, div_rst, offsets)]


def test_tracking_releases_count_rising_resets_with_the_gm_on():
    gm_en = [0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0]
    div_rst = [1, 0, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0]
    history = tracked(gm_en, div_rst)
    assert tracking_releases(history) == [4, 8]
    assert tracking_releases(history, since=6) == [8]
    assert tracking_releases(history, since=9) == []
    assert handover(tracked([0, 1, 1, 0, 0, 1, 1, 1], [0] * 8)) == 5
    with pytest.raises(CaseFailed):
        handover(tracked([1, 1, 0], [0] * 3))


def test_mean_offset_of_the_last_paired_edges():
    offsets = [0.9 * T_VCO] * 10 + [None] * 3 + [-0.2 * T_VCO, -0.4 * T_VCO] * 32
    history = tracked([1] * len(offsets), [0] * len(offsets), offsets)
    assert mean_offset(history, T_VCO) == pytest.approx(-0.3, abs=1e-9)
    assert mean_offset(history, T_VCO, count=66) == pytest.approx((2 * 0.9 - 0.3 * 64) / 66, abs=1e-9)
    with pytest.raises(CaseFailed):
        mean_offset(history, T_VCO, count=100)


@pytest.mark.parametrize("start", [0.25, -0.25, 0.45])
def test_ramp_start_delay_places_the_released_divider_edge(params, start):
    # A divider released on a DTC edge that samples `error` after e0 counts from the next rising
    # crossing, a period less e0 and the error later, so the delay found here lands it at start.
    f = params.oscillator_frequency(16, 0.6, 27.0)
    extra = ramp_start_delay(params, f, start)
    assert 1 / f + params.divider_delay + extra == pytest.approx(start / f + params.e0, abs=1e-18)
    plant, controls = released(params, 30)
    plant.divider_delay_extra = extra
    periods = run(plant, controls, 3)
    first = (periods[0].divider_edges + periods[1].divider_edges)[0]
    # In lock the count of 30 ends on the paired DTC edge, so the edge lies `start` from it.
    place = (first - periods[0].sample - 30 / f + periods[0].error) * f
    assert place == pytest.approx(start, abs=1e-6)
