"""Behavioural model of the sub-sampling loop, built on block measurements at one corner."""

import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


# parameter file

def _array(section, key, where, ndim=1):
    if key not in section:
        raise ValueError(f"{where}: missing key {key}")
    try:
        value = np.asarray(section[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{where}: {key} is not numeric") from error
    if value.ndim != ndim or value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{where}: {key} must be a finite {ndim}-d array")
    return value


def _number(section, key, where, positive=False):
    value = _array({key: [section.get(key)]} if key in section else {}, key, where)[0]
    if positive and value <= 0:
        raise ValueError(f"{where}: {key} must be positive")
    return float(value)


def _section(data, key, where):
    section = data.get(key)
    if not isinstance(section, dict):
        raise ValueError(f"{where}: missing section {key}")
    return section


def _rising(axis, key, where):
    if axis.size > 1 and np.any(np.diff(axis) <= 0):
        raise ValueError(f"{where}: {key} must be strictly rising")


def _pair(section, key, where):
    value = _array(section, key, where)
    if value.size != 2 or value[0] >= value[1]:
        raise ValueError(f"{where}: {key} must be (low, high)")
    return float(value[0]), float(value[1])


def _monotone_slopes(x, y):
    # Fritsch-Carlson slopes, so a measured tuning curve never overshoots
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if y.size == 2:
        slopes[:] = delta[0]
        return slopes
    for i in range(1, y.size - 1):
        if delta[i - 1] * delta[i] > 0:
            w1 = 2 * h[i] + h[i - 1]
            w2 = h[i] + 2 * h[i - 1]
            slopes[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
    slopes[0] = delta[0]
    slopes[-1] = delta[-1]
    return slopes


def _hermite(x, y, slopes, point):
    point = min(max(point, x[0]), x[-1])
    i = min(max(int(np.searchsorted(x, point)) - 1, 0), x.size - 2)
    h = x[i + 1] - x[i]
    t = (point - x[i]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * y[i] + (t**3 - 2 * t**2 + t) * h * slopes[i]
            + (-2 * t**3 + 3 * t**2) * y[i + 1] + (t**3 - t**2) * h * slopes[i + 1])


class Params:
    """Block figures of one corner, read from a parameter file."""

    def __init__(self, data, where="parameters"):
        if not isinstance(data, dict):
            raise ValueError(f"{where}: not a JSON object")
        corner = data.get("corner")
        if not isinstance(corner, str) or not corner:
            raise ValueError(f"{where}: missing corner")
        self.corner = corner
        # A mismatch sample's file serves the fractional spur alone and leaves out what that row does
        # not read: the oscillator's phase noise, the slicer and the divider.
        self.sample = data.get("sample") is True
        self.f_ref = _number(data, "f_ref_hz", where, positive=True)
        self.temp_c = _number(data, "temp_c", where)

        # oscillator tuning table
        osc = _section(data, "oscillator", where)
        self.osc_temperature = _array(osc, "temperature_c", where)
        self.osc_band = _array(osc, "band", where)
        self.osc_vtune = _array(osc, "vtune_v", where)
        for key, axis in (("temperature_c", self.osc_temperature), ("band", self.osc_band),
                          ("vtune_v", self.osc_vtune)):
            _rising(axis, key, where)
        if self.osc_band.size < 2 or self.osc_vtune.size < 2:
            raise ValueError(f"{where}: the tuning table needs two bands and two vtune points")
        frequency = _array(osc, "frequency_hz", where, ndim=3)
        shape = (self.osc_temperature.size, self.osc_band.size, self.osc_vtune.size)
        if frequency.shape != shape or np.any(frequency <= 0):
            raise ValueError(f"{where}: frequency_hz must be positive with shape {shape}")
        self.osc_frequency = frequency
        self.amplitude = _number(osc, "amplitude_v", where, positive=True)

        # 1/f^2 is linear in bank capacitance, so bands are interpolated in it
        self._inverse_square = 1.0 / frequency**2
        self._vtune_slopes = np.array([[_monotone_slopes(self.osc_vtune, row) for row in plane]
                                       for plane in self._inverse_square])

        dtc = _section(data, "dtc", where)
        self.dtc_code = _array(dtc, "code", where)
        self.dtc_delay_table = _array(dtc, "delay_s", where)
        _rising(self.dtc_code, "code", where)
        if self.dtc_code.size != self.dtc_delay_table.size or self.dtc_code.size < 2:
            raise ValueError(f"{where}: dtc code and delay_s differ in length")

        detector = _section(data, "detector", where)
        self.detector_error = _array(detector, "error_s", where)
        self.detector_charge_table = _array(detector, "charge_c", where)
        _rising(self.detector_error, "error_s", where)
        if self.detector_error.size != self.detector_charge_table.size or self.detector_error.size < 3:
            raise ValueError(f"{where}: detector error_s and charge_c differ in length")
        self.e0 = _number(detector, "e0_s", where)
        self.slicer_offset = (None if self.sample and detector.get("slicer_offset_s") is None
                              else _number(detector, "slicer_offset_s", where))
        self.slicer_trim_step, self.slicer_trim_range = None, None
        if self.slicer_offset is not None:
            self.slicer_trim_step = _number(detector, "slicer_trim_step_s", where, positive=True)
            self.slicer_trim_range = _pair(detector, "slicer_trim_range_s", where)
            if not self.slicer_trim_range[0] < self.slicer_offset < self.slicer_trim_range[1]:
                raise ValueError(f"{where}: slicer_trim_range_s does not hold slicer_offset_s")
        self.pulse_delay = _number(detector, "pulse_delay_s", where, positive=True)
        # files from before the key was written were all measured on the 30-period tank
        self.tank_hz = (_number(detector, "tank_hz", where, positive=True) if "tank_hz" in detector
                        else 30 * self.f_ref)

        # a mismatch sample's file leaves the divider out, and nothing may then read its delay
        if data.get("divider_delay_s", 0) is None and data.get("divider_measured") is False:
            self.divider_delay = None
        else:
            self.divider_delay = _number(data, "divider_delay_s", where)
        # the PFD's reset delay has no default, because the plant's pump overlap comes from it
        if data.get("pfd_reset_delay_s", 0) is None and self.sample:
            self.pfd_reset_delay = None
        else:
            self.pfd_reset_delay = _number(data, "pfd_reset_delay_s", where, positive=True)
        pump = _section(data, "pump", where)
        self.pump_current = _number(pump, "current_a", where, positive=True)
        self.pump_up = _number(pump, "up_a", where, positive=True)
        self.pump_down = _number(pump, "down_a", where, positive=True)
        self.pump_preset = _number(pump, "preset_v", where, positive=True)
        lpf = _section(data, "filter", where)
        self.filter_r1 = _number(lpf, "r1_ohm", where, positive=True)
        self.filter_c1 = _number(lpf, "c1_f", where, positive=True)
        self.filter_c2 = _number(lpf, "c2_f", where, positive=True)
        vtmon = _section(data, "vtmon", where)
        self.vtmon_accept = _pair(vtmon, "accept_v", where)
        self.vtmon_tracking = _pair(vtmon, "tracking_v", where)

        noise = _section(data, "noise", where)
        if self.sample and noise.get("oscillator_dbc_hz") is None:
            self.noise_offset = self.noise_oscillator_dbc = None
        else:
            self.noise_offset = _array(noise, "oscillator_offset_hz", where)
            self.noise_oscillator_dbc = _array(noise, "oscillator_dbc_hz", where)
            _rising(self.noise_offset, "oscillator_offset_hz", where)
            if self.noise_offset.size != self.noise_oscillator_dbc.size or np.any(self.noise_offset <= 0):
                raise ValueError(f"{where}: oscillator noise table is garbled")
        self._noise, self._where = noise, where
        self.noise_sampler = _number(noise, "sampler_kt_c_v2", where)
        self.noise_gm = _number(noise, "gm_current_a2_hz", where)
        self.gm_pulse = _number(noise, "gm_pulse_s", where, positive=True)
        self.temperature_k = 300.15

    # tuning

    def oscillator_frequency(self, band, vtune, temp_c):
        """Oscillator frequency in Hz from the simulated tuning table."""
        temperatures = self.osc_temperature
        # only the two bands and temperatures about the point enter the straight lines
        b = _pair_index(self.osc_band, float(band))
        t_range = range(1) if temperatures.size == 1 else range(*_pair_span(temperatures, float(temp_c)))
        per_temperature = []
        for t in t_range:
            at_bands = [_hermite(self.osc_vtune, self._inverse_square[t, k], self._vtune_slopes[t, k], float(vtune))
                        for k in (b, b + 1)]
            per_temperature.append(_straight(self.osc_band[b], self.osc_band[b + 1], at_bands, float(band)))
        if temperatures.size == 1:
            inverse_square = per_temperature[0]
        else:
            t = t_range.start
            inverse_square = _straight(temperatures[t], temperatures[t + 1], per_temperature, float(temp_c))
        return 1.0 / math.sqrt(inverse_square)

    def kvco(self, band, vtune, temp_c, step=5e-3):
        """Oscillator gain in Hz/V, central difference inside the table."""
        low = max(vtune - step, self.osc_vtune[0])
        high = min(vtune + step, self.osc_vtune[-1])
        return ((self.oscillator_frequency(band, high, temp_c)
                 - self.oscillator_frequency(band, low, temp_c)) / (high - low))

    # detector and DTC

    def dtc_delay(self, code):
        """DTC delay in s at a code, INL included."""
        return float(np.interp(code, self.dtc_code, self.dtc_delay_table))

    def detector_charge(self, error, f_vco=None):
        """Charge into vtune per reference cycle for a sampling error against e0 (s).

        The curve was measured on a tank at tank_hz. At another oscillator frequency the held level
        is the same function of phase, so the error is scaled to the tank's phase.
        """
        scale = 1.0 if f_vco is None else f_vco / self.tank_hz
        return float(np.interp(error * scale, self.detector_error, self.detector_charge_table))

    def charge_slope(self, f_vco=None, span=4e-12):
        """Small-signal charge per second of sampling error about e0, C/s (a positive number), at the
        tank it was measured on or at f_vco."""
        slope = -(self.detector_charge(span) - self.detector_charge(-span)) / (2 * span)
        return slope if f_vco is None else slope * f_vco / self.tank_hz

    def reference_path(self, kind):
        """Timing noise of the reference path's sources with the CMOS or the sine reference:
        {source: (white variance of one edge in s^2, flicker density at 10 kHz in s^2/Hz)}."""
        where = f"{self._where}: noise reference_path"
        sources = _section(_section(self._noise, "reference_path", self._where), kind, where)
        if not sources:
            raise ValueError(f"{where}: {kind} holds no source")
        figures = {}
        for name, value in sources.items():
            pair = _array({name: value}, name, f"{where} {kind}")
            if pair.size != 2 or np.any(pair < 0):
                raise ValueError(f"{where} {kind}: {name} must be (white_s2, flicker_s2_hz), both at least 0")
            figures[name] = (float(pair[0]), float(pair[1]))
        return figures


def _pair_index(axis, point):
    return min(max(int(np.searchsorted(axis, point)) - 1, 0), axis.size - 2)


def _pair_span(axis, point):
    i = _pair_index(axis, point)
    return i, i + 2


def _straight(x0, x1, values, point):
    t = (point - x0) / (x1 - x0)
    return float(values[0] + t * (values[1] - values[0]))


def _linear(axis, values, point):
    # straight line beyond the ends, because band and temperature trends are smooth
    if axis.size == 1:
        return float(values[0])
    i = _pair_index(axis, point)
    return _straight(axis[i], axis[i + 1], values[i:i + 2], point)


def load_params(path):
    """Parameters of one corner; ValueError on a missing or garbled file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    return Params(data, str(path))


# loop equations

def detector_gain(charge_slope, f_ref, f_vco):
    """Detector gain in A per radian of oscillator phase from its charge per second of error."""
    return charge_slope * f_ref / (2 * math.pi * f_vco)


def filter_impedance(f, r1, c1, c2):
    """Impedance of R1 in series with C1, C2 across both, at f (Hz)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def _bisect(function, low, high, iterations=40):
    # geometric bisection, both ends bracket a sign change of function; 40 halvings of five decades
    # leave 1e-11 of the frequency
    f_low = function(low)
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop_gain, low, high):
    """Frequency where the magnitude of loop_gain(f) falls through 1 between low and high."""
    gain = lambda f: abs(loop_gain(f)) - 1
    if gain(low) <= 0 or gain(high) >= 0:
        raise ValueError(f"the open-loop gain does not cross 1 between {low:.3g} and {high:.3g} Hz")
    return _bisect(gain, low, high)


def phase_margin(loop_gain, low, high):
    """Phase margin in degrees at the crossover of loop_gain(f)."""
    fc = crossover(loop_gain, low, high)
    angle = math.degrees(np.angle(loop_gain(fc)))
    # below -180 degrees the angle wraps to positive values
    return 180.0 + (angle - 360 if angle > 0 else angle)


def bandwidth(loop_gain, low, high, points=600):
    """-3 dB frequency of loop_gain / (1 + loop_gain), past any peaking."""
    closed = lambda f: np.abs(loop_gain(f) / (1 + loop_gain(f)))
    grid = np.logspace(math.log10(low), math.log10(high), points)
    below = np.nonzero(closed(grid) >= 1 / math.sqrt(2))[0]
    if below.size == 0 or below[-1] + 1 >= grid.size:
        raise ValueError(f"the closed loop has no -3 dB point between {low:.3g} and {high:.3g} Hz")
    i = below[-1]
    return _bisect(lambda f: closed(f) - 1 / math.sqrt(2), grid[i], grid[i + 1])


# channels and the band search

CHANNELS_MHZ = np.arange(4680, 4921)
SEARCH_BITS = 5
FINAL_COUNT_CYCLES = 625        # 4 us of reference cycles
SEARCH_VTUNE = 0.6
HOLD_TEMPERATURES = (-40.0, 125.0)
TUNE_RETRIES = 2


def search_band(params, f_target, temp_c):
    """Band that the sequencer's search keeps at vtune 0.6 V.

    A trial bit stays while the oscillator is still faster than the channel. The last band and
    its slower neighbour are then counted over 4 us, and the nearer count wins, the faster band
    on a tie.
    """
    band = 0
    for bit in reversed(range(SEARCH_BITS)):
        trial = band | 1 << bit
        if params.oscillator_frequency(trial, SEARCH_VTUNE, temp_c) > f_target:
            band = trial
    ratio = f_target / params.f_ref
    target = FINAL_COUNT_CYCLES
    best, best_distance = band, None
    for candidate in (band, band + 1):
        if candidate > 2**SEARCH_BITS - 1:
            continue
        f = params.oscillator_frequency(candidate, SEARCH_VTUNE, temp_c)
        count = math.floor(f / ratio * FINAL_COUNT_CYCLES / params.f_ref)
        distance = abs(count - target)
        if best_distance is None or distance < best_distance:
            best, best_distance = candidate, distance
    return best


def extended_frequency(params, band, vtune, temp_c):
    """Tuning beyond the measured vtune span, straight on with the end slope."""
    low, high = params.osc_vtune[0], params.osc_vtune[-1]
    if low <= vtune <= high:
        return params.oscillator_frequency(band, vtune, temp_c)
    end = low if vtune < low else high
    step = 0.01 if vtune > high else -0.01
    slope = (params.oscillator_frequency(band, end, temp_c)
             - params.oscillator_frequency(band, end - step, temp_c)) / step
    return params.oscillator_frequency(band, end, temp_c) + slope * (vtune - end)


def tuning_voltage(params, band, f_target, temp_c, low=-0.6, high=1.8):
    """vtune at which a band runs at f_target."""
    function = lambda v: extended_frequency(params, band, v, temp_c) - f_target
    if function(low) > 0 or function(high) < 0:
        raise ValueError(f"band {band} does not reach {f_target / 1e6:.1f} MHz")
    for _ in range(50):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lock_point(params, f_target, temp_c):
    """Band, vtune and Kvco after the search and any band retry that vtmon's accept window asks for."""
    band = search_band(params, f_target, temp_c)
    low, high = params.vtmon_accept
    for _ in range(TUNE_RETRIES + 1):
        vtune = tuning_voltage(params, band, f_target, temp_c)
        if vtune > high and band > 0:
            band -= 1
        elif vtune < low and band < 2**SEARCH_BITS - 1:
            band += 1
        else:
            break
    vtune = tuning_voltage(params, band, f_target, temp_c)
    return band, vtune, params.kvco(band, vtune, temp_c)


def loop_figures(params, f_vco, kvco):
    """Detector gain (A/rad), bandwidth, phase margin and the sampled loop at one lock point."""
    slope = params.charge_slope(f_vco)
    response = LoopResponse(SampledLoop(params, f_vco, kvco), slope)
    return detector_gain(slope, params.f_ref, f_vco), response.bandwidth(), response.phase_margin(), response


def hold_margin(params, channels_mhz=CHANNELS_MHZ):
    """Smallest distance (V) from vtune to the tracking thresholds after a lock at one end of the
    temperature range has drifted to the other, and the channel and lock temperature that set it."""
    low, high = params.vtmon_tracking
    worst = None
    for channel in channels_mhz:
        f = channel * 1e6
        for lock_temp, other in (HOLD_TEMPERATURES, HOLD_TEMPERATURES[::-1]):
            band, _, _ = lock_point(params, f, lock_temp)
            vtune = tuning_voltage(params, band, f, other)
            margin = min(vtune - low, high - vtune)
            if worst is None or margin < worst[0]:
                worst = (margin, int(channel), lock_temp, band, vtune)
    return worst


# sampled loop in the time domain

SUBSTEPS = 128


class SampledLoop:
    """The loop stepped one reference period at a time.

    Each sample's charge enters C2 as a current over the Gm pulse, C2 shares it with C1 through
    R1, and the oscillator's timing moves by kvco times the vtune change over f_vco. The state is
    (vtune, C1 voltage, advance), all as changes from the lock point, where a positive advance
    (a fast oscillator) makes the next sample late of its crossing.
    """

    def __init__(self, params, f_vco, kvco, substeps=SUBSTEPS):
        self.params, self.f_vco, self.kvco = params, f_vco, kvco
        self.dt = 1.0 / params.f_ref / substeps
        start, stop = params.pulse_delay, params.pulse_delay + params.gm_pulse
        self.pulse = [max(0.0, min(stop, (k + 1) * self.dt) - max(start, k * self.dt)) / self.dt
                      for k in range(substeps)]
        if stop >= 1.0 / params.f_ref:
            raise ValueError("the Gm pulse does not fit in one reference period")
        # the substeps are explicit, and diverge on a filter pole shorter than two of them
        if self.dt > 0.5 * params.filter_r1 * params.filter_c2:
            raise ValueError(f"a substep of {self.dt:.3g} s is too long for R1 C2 of "
                             f"{params.filter_r1 * params.filter_c2:.3g} s")

        # one-period maps of the linear loop, for long runs
        self.a = np.column_stack([self.period(state, 0.0) for state in np.eye(3)])
        self.b = self.period(np.zeros(3), 1.0)

    def period(self, state, charge):
        """State one reference period after a sample that delivers charge (C)."""
        p = self.params
        tune, integral, timing = (float(x) for x in state)
        current = charge / p.gm_pulse
        for share in self.pulse:
            flow = (tune - integral) / p.filter_r1
            tune += (current * share - flow) / p.filter_c2 * self.dt
            integral += flow / p.filter_c1 * self.dt
            timing += self.kvco * tune / self.f_vco * self.dt
        return np.array([tune, integral, timing])


class LoopResponse:
    """Frequency response of the sampled loop from its one-period map.

    With the state x after each sample, x' = A x + b q and the charge q = -slope e of the error
    e = reference + timing, the loop gain is L(z) = slope c (zI - A)^-1 b at z = exp(j 2 pi f / f_ref),
    where c takes the timing. The responses repeat every f_ref, so above half the reference they are
    the images of the band below it.
    """

    def __init__(self, loop, slope):
        if not slope > 0:
            raise ValueError(f"the detector's charge slope {slope:.3g} C/s is not positive")
        self.a, self.b, self.slope, self.f_ref = loop.a, loop.b, slope, 1.0 / (loop.dt * len(loop.pulse))

    def open(self, f):
        scalar = np.ndim(f) == 0
        f = np.atleast_1d(np.asarray(f, dtype=float))
        z = np.exp(2j * math.pi * f / self.f_ref)
        system = z[:, None, None] * np.eye(3) - self.a[None, :, :]
        state = np.linalg.solve(system, np.broadcast_to(self.b, (f.size, 3))[..., None])[..., 0]
        gain = self.slope * state[:, 2]
        return complex(gain[0]) if scalar else gain

    def closed(self, f):
        """Output timing against the reference's timing (low pass)."""
        loop = self.open(f)
        return loop / (1 + loop)

    def error(self, f):
        """Output phase against a disturbance at the oscillator (high pass)."""
        return 1 / (1 + self.open(f))

    def crossover(self, low=1e3):
        return crossover(self.open, low, self.f_ref / 2)

    def phase_margin(self, low=1e3):
        return phase_margin(self.open, low, self.f_ref / 2)

    def bandwidth(self, low=1e3):
        return bandwidth(self.open, low, self.f_ref / 2)


def step_response(params, step_s, cycles, f_vco=4.8e9, temp_c=None):
    """Sampling error against e0 of each reference cycle after a step of the reference edge, from
    lock. A later reference edge samples late, so the first error is +step_s, and the detector's
    own curve (not its slope) sets the charge."""
    if cycles < 1:
        raise ValueError("the step response needs at least one cycle")
    temp_c = params.temp_c if temp_c is None else temp_c
    _, _, kvco = lock_point(params, f_vco, temp_c)
    loop = SampledLoop(params, f_vco, kvco)
    state = np.zeros(3)
    errors = np.empty(cycles)
    for k in range(cycles):
        errors[k] = step_s + state[2]
        state = loop.period(state, params.detector_charge(errors[k], f_vco))
    return errors


# fractional residue and the DTC

RESIDUE_BITS = 24
CODE_TOP = 1023


def channel_word(f_vco, f_ref):
    """Integer part and 24-bit fraction of the ratio."""
    ratio = f_vco / f_ref
    n_int = int(math.floor(ratio))
    frac = int(round((ratio - n_int) * 2**RESIDUE_BITS))
    if frac == 2**RESIDUE_BITS:
        n_int, frac = n_int + 1, 0
    return n_int, frac


def residues(frac, cycles):
    """Residue r = 2^24 - acc of reference edges 1 .. cycles."""
    k = np.arange(1, cycles + 1, dtype=np.int64)
    return (1 << RESIDUE_BITS) - (k * frac) % (1 << RESIDUE_BITS)


def dtc_codes(residue, gain):
    """Accumulator's code: (r * gain + 2^25) >> 26, clamped."""
    return np.minimum((np.asarray(residue, dtype=np.int64) * int(gain) + (1 << 25)) >> 26, CODE_TOP)


def dtc_error(params, residue, gain, f_vco):
    """Delay of the DTC less the residue's share of the oscillator period, mean removed (s)."""
    delay = np.interp(dtc_codes(residue, gain), params.dtc_code, params.dtc_delay_table)
    error = delay - np.asarray(residue, dtype=float) / 2**RESIDUE_BITS / f_vco
    return error - error.mean()


def least_squares_gain(params, f_vco, points=4096):
    """Gain register value whose line fits the DTC transfer over one period of residues best."""
    gain = 4.0 / f_vco / ((params.dtc_delay_table[-1] - params.dtc_delay_table[0])
                          / (params.dtc_code[-1] - params.dtc_code[0]))
    residue = np.linspace(1, 2**RESIDUE_BITS, points)
    for _ in range(4):
        codes = np.minimum(residue * gain / 4 / 2**RESIDUE_BITS, CODE_TOP)
        delay = np.interp(codes, params.dtc_code, params.dtc_delay_table)
        slope = np.polyfit(codes, delay, 1)[0]
        gain = 4.0 / f_vco / slope
    return int(round(gain))


def dtc_linearity(params):
    """Worst INL of the DTC table against its end-point line (s) and worst DNL of its neighbouring
    codes (LSB), each with its sign."""
    code, delay = params.dtc_code, params.dtc_delay_table
    lsb = (delay[-1] - delay[0]) / (code[-1] - code[0])
    if not lsb > 0:
        raise ValueError(f"{params.corner}: the DTC table does not rise from its first code to its last")
    neighbours = np.diff(code) == 1
    if not neighbours.any():
        raise ValueError(f"{params.corner}: the DTC table holds no neighbouring codes")
    inl = delay - delay[0] - lsb * (code - code[0])
    dnl = np.diff(delay)[neighbours] / lsb - 1
    return float(inl[np.argmax(np.abs(inl))]), float(dnl[np.argmax(np.abs(dnl))])


def sample_jitter(params, f_vco, kind="cmos"):
    """Random timing of one sample (s rms): the reference path's white jitter and the kT/C noise."""
    reference = sum(white for white, _ in params.reference_path(kind).values())
    sampler = params.noise_sampler / (params.amplitude * 2 * math.pi * f_vco) ** 2
    return math.sqrt(reference + sampler)


def calibrated_gain(params, f_vco, kvco, start_gain, cycles=6000, seed=1):
    """Gain that dtc_cal reaches on the linear sampled loop, and whether it failed.

    The slicer decides against e0, because the offset loop nulls it before dtc_cal runs. Each
    decision carries the sample's random jitter: without it the sign pattern of a near-integer
    channel is fixed, and sign-error LMS walks off the gain that the noisy circuit settles at.
    """
    from sspll.dtc_cal import DtcCal

    n_int, frac = channel_word(f_vco, params.f_ref)
    loop = SampledLoop(params, f_vco, kvco)
    slope = params.charge_slope(f_vco)
    a = loop.a.tolist()
    b = (-slope * loop.b).tolist()
    codes = np.arange(CODE_TOP + 1)
    delay = (np.interp(codes, params.dtc_code, params.dtc_delay_table) - params.dtc_delay_table[0]).tolist()
    residue = residues(frac, cycles + 1).tolist()
    period = 1.0 / f_vco
    noise = (np.random.default_rng(seed).standard_normal(cycles + 1) * sample_jitter(params, f_vco)).tolist()
    cal = DtcCal(int(start_gain))
    (a00, a01, a02), (a10, a11, a12), (a20, a21, a22) = a
    b0, b1, b2 = b
    share = period / 2**RESIDUE_BITS
    tune = integral = timing = 0.0
    for k in range(1, cycles + 1):
        r = residue[k]
        code = min((r * cal.gain + (1 << 25)) >> 26, CODE_TOP)
        error = delay[code] - r * share + timing
        cal.step(r, residue[k - 1], 1 if error + noise[k] > 0 else 0)
        tune, integral, timing = (a00 * tune + a01 * integral + a02 * timing + b0 * error,
                                  a10 * tune + a11 * integral + a12 * timing + b1 * error,
                                  a20 * tune + a21 * integral + a22 * timing + b2 * error)
        if cal.failed:
            break
    return cal.gain, cal.failed


SPUR_RECORD = 2500       # four of the 625-cycle periods that a 1 MHz raster repeats in


def spur_lines(params, f_vco, gain, response, record=SPUR_RECORD):
    """Output phase lines of the DTC error: frequencies (Hz) and peak phase (rad)."""
    _, frac = channel_word(f_vco, params.f_ref)
    error = dtc_error(params, residues(frac, record), gain, f_vco)
    spectrum = np.fft.rfft(error) / record
    bins = np.arange(1, record // 2)
    frequency = bins * params.f_ref / record
    amplitude = 2 * np.abs(spectrum[bins])
    phase = 2 * math.pi * f_vco * amplitude * np.abs(response.closed(frequency))
    return frequency, phase


def spur_dbc(phase_peak):
    """Level of each sideband of a phase modulation of small peak phase (rad)."""
    return 20 * np.log10(np.maximum(np.asarray(phase_peak, dtype=float), 1e-30) / 2)


# noise budget

JITTER_BAND = (1e4, 100e6)
REFERENCE_DBC_HZ = -135.0       # crystal reference at 10 kHz
REFERENCE_FLOOR_DBC_HZ = -160.0
REFERENCE_CORNER_HZ = 1e4


def reference_phase_noise(f):
    """Single-sideband phase noise of the reference (dBc/Hz), falling 20 dB a decade to its floor."""
    f = np.asarray(f, dtype=float)
    density = 10 ** (REFERENCE_DBC_HZ / 10) * (REFERENCE_CORNER_HZ / f) ** 2 + 10 ** (REFERENCE_FLOOR_DBC_HZ / 10)
    return 10 * np.log10(density)


def oscillator_phase_noise(params, f):
    """Free-running oscillator's phase noise (dBc/Hz), straight lines between the table's points on
    log axes, and on beyond its ends with the end slopes."""
    if params.noise_offset is None:
        raise ValueError(f"{params.corner}: a mismatch sample's parameters hold no oscillator phase noise")
    x = np.log10(params.noise_offset)
    y = params.noise_oscillator_dbc
    f = np.log10(np.asarray(f, dtype=float))
    inside = np.interp(f, x, y)
    if x.size > 1:
        low_slope = (y[1] - y[0]) / (x[1] - x[0])
        high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
        inside = np.where(f < x[0], y[0] + low_slope * (f - x[0]), inside)
        inside = np.where(f > x[-1], y[-1] + high_slope * (f - x[-1]), inside)
    return inside


REFERENCE_KINDS = ("cmos", "sine")
FLICKER_HZ = 1e4


def noise_sources(params, f, f_vco, kvco, kind="cmos", response=None):
    """Output phase noise of each source: {name: one-sided S_phi(f) in rad^2/Hz}.

    Each stage of the reference path times one edge a reference period, so its white variance
    sigma^2 is a timing density 2 sigma^2 / f_ref up to half the reference, and its flicker a density
    falling as 1/f. Both reach the output through the sampled loop's low pass, and kind picks the
    reference that the receiver sees. response is the lock point's LoopResponse, if it is at hand.
    """
    f = np.asarray(f, dtype=float)
    slope = params.charge_slope(f_vco)
    response = response or LoopResponse(SampledLoop(params, f_vco, kvco), slope)
    low = np.abs(response.closed(f)) ** 2
    high = np.abs(response.error(f)) ** 2
    omega = 2 * math.pi * f_vco
    ratio = f_vco / params.f_ref
    white = lambda sigma: 2 * sigma**2 / params.f_ref
    sources = {}

    sources["reference"] = ratio**2 * 2 * 10 ** (reference_phase_noise(f) / 10) * low

    for name, (variance, flicker) in params.reference_path(kind).items():
        sources[name] = omega**2 * (2 * variance / params.f_ref + flicker * FLICKER_HZ / f) * low

    sampler = math.sqrt(params.noise_sampler) / (params.amplitude * omega)
    sources["sampler kT/C"] = omega**2 * white(sampler) * low

    gm = math.sqrt(params.noise_gm * params.gm_pulse / 2) / slope
    sources["Gm"] = omega**2 * white(gm) * low

    s = 2j * math.pi * f
    r1, c1, c2 = params.filter_r1, params.filter_c1, params.filter_c2
    divider = (1 / (s * c2)) / (1 / (s * c2) + r1 + 1 / (s * c1))
    kelvin = params.temp_c + 273.15
    sources["filter R1"] = 4 * BOLTZMANN * kelvin * r1 * np.abs(divider) ** 2 * (kvco / f) ** 2 * high

    sources["oscillator"] = 2 * 10 ** (oscillator_phase_noise(params, f) / 10) * high
    return sources


def integrate(f, density):
    """Integral over f of a density, trapezoids on the given grid."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(f)))


def jitter_budget(params, f_vco, kvco, spur_frequency=(), spur_phase=(), kind="cmos", response=None, points=400):
    """rms jitter (s) of each source over 10 kHz to 100 MHz, the fractional spurs as one more, and
    the total. Every figure is an estimate from simulated sensitivities and device noise."""
    f = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), points)
    omega = 2 * math.pi * f_vco
    budget = {name: math.sqrt(integrate(f, density)) / omega
              for name, density in noise_sources(params, f, f_vco, kvco, kind, response).items()}
    spur_frequency = np.asarray(spur_frequency, dtype=float)
    spur_phase = np.asarray(spur_phase, dtype=float)
    inside = (spur_frequency >= JITTER_BAND[0]) & (spur_frequency <= JITTER_BAND[1])
    budget["fractional spurs"] = math.sqrt(float(np.sum(spur_phase[inside] ** 2) / 2)) / omega
    budget["total"] = math.sqrt(sum(value**2 for value in budget.values()))
    return budget
