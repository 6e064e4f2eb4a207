"""Measurements on transient waveforms of the synthesizer."""

from dataclasses import dataclass

import numpy as np

ACCUMULATOR_SIZE = 1 << 24


class MeasureError(ValueError):
    """A waveform or sequence that a measurement cannot use."""


def _waveform(time, signal, name="signal"):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"{name} has {signal.shape} points against {time.shape} of time")
    if time.size < 2:
        raise MeasureError(f"{name} has fewer than 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"{name} or its time holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, signal


def _difference(time, positive, negative, name):
    if negative is None:
        return _waveform(time, positive, name)
    time, positive = _waveform(time, positive, name)
    _, negative = _waveform(time, negative, name + " (negative side)")
    return time, positive - negative


def _value_at(time, signal, instants, name):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if not np.all(np.isfinite(instants)):
        raise MeasureError(f"an instant for {name} is NaN")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"an instant for {name} lies outside {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, signal)


def crossings(time, signal, level=0.0, edge="rising", negative=None, minimum=1):
    """Times where signal (or signal - negative) crosses level, by linear interpolation."""
    time, value = _difference(time, signal, negative, "signal")
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    before, after = value[:-1] - level, value[1:] - level
    if edge == "rising":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    found = time[index] + fraction * (time[index + 1] - time[index])
    if found.size < minimum:
        raise MeasureError(f"{found.size} {edge} crossings of {level:g}, {minimum} needed")
    return found


def frequency(time, signal, negative=None, level=0.0, start=None, stop=None):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(time, signal, level, "rising", negative, minimum=2)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising crossings in the window, 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_frequency(time, signal, start, stop, negative=None, level=0.0):
    """Mean frequency between start and stop from the cycle count interpolated at both ends.

    Unlike a count between crossings, this takes the whole window, so a frequency that moves
    within each reference period averages out over a window of whole periods.
    """
    edges = crossings(time, signal, level, "rising", negative, minimum=2)
    if not start < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < edges[0] or stop > edges[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the crossings "
                           f"{edges[0]:.4g} to {edges[-1]:.4g} s")
    cycles = np.interp([start, stop], edges, np.arange(edges.size, dtype=float))
    return float((cycles[1] - cycles[0]) / (stop - start))


def settled_window(phases, ratio, counted=None, window=1024, tolerance_ppm=1.0):
    """Centre edge of the first window of `window` reference cycles whose mean frequency lies within
    tolerance_ppm of `ratio` reference frequencies, as does every window after it to the record's
    end, or None when the last window lies outside.

    phases is the oscillator's phase in cycles at successive reference edges. A window that holds
    an edge not marked in counted does not count.
    """
    phases = np.asarray(phases, dtype=float)
    if not (isinstance(window, int) and window >= 2 and window % 2 == 0):
        raise MeasureError(f"window must be an even number of cycles, not {window!r}")
    if phases.ndim != 1 or phases.size < window + 1:
        raise MeasureError(f"{phases.size} edges, at least {window + 1} needed for a {window}-cycle window")
    if not np.all(np.isfinite(phases)):
        raise MeasureError("the phase record holds NaN or infinite values")
    if np.any(np.diff(phases) < 0):
        raise MeasureError("the oscillator's phase runs backward")
    if not ratio > 0:
        raise MeasureError(f"ratio {ratio} is not positive")
    counted = np.ones(phases.size, dtype=bool) if counted is None else np.asarray(counted, dtype=bool)
    if counted.shape != phases.shape:
        raise MeasureError(f"{counted.size} counted marks against {phases.size} edges")

    # window j runs from edge j to edge j + window
    errors = ((phases[window:] - phases[:-window]) / (window * ratio) - 1) * 1e6
    skipped = np.concatenate([[0], np.cumsum(~counted)])
    skipped = skipped[window + 1:] - skipped[:phases.size - window]
    inside = (np.abs(errors) < tolerance_ppm) & (skipped == 0)
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first + window // 2


def expected_counts(n_int, frac, first_edge, edges):
    """Oscillator cycles from sample k - 1 to sample k, from the accumulator's carry."""
    if not 0 <= frac < ACCUMULATOR_SIZE:
        raise MeasureError(f"fraction {frac} outside 0 to 2^24 - 1")
    if edges < 1 or first_edge < 1:
        raise MeasureError("first_edge and edges must be at least 1")
    k = np.arange(first_edge, first_edge + edges, dtype=np.int64)
    carry = (k * frac) // ACCUMULATOR_SIZE - ((k - 1) * frac) // ACCUMULATOR_SIZE
    return int(n_int) + carry


def _instants(time, tank, held, sample_times, read_delay):
    held_values = _value_at(time, held, sample_times + read_delay, "the held sample")
    instants = np.empty(sample_times.size)
    for k, (edge, level) in enumerate(zip(sample_times, held_values)):
        candidates = np.concatenate([
            crossings(time, tank, level, "rising", minimum=0),
            crossings(time, tank, level, "falling", minimum=0),
        ])
        if candidates.size == 0:
            raise MeasureError(f"tank never reaches the held {level:.4g} V of edge {k}")
        instants[k] = candidates[np.argmin(np.abs(candidates - edge))]
    return instants


def effective_instants(time, tank_p, tank_n, held_p, held_n, sample_times, read_delay):
    """Tank crossing of the voltage held read_delay after each sampling edge, nearest that edge."""
    time, tank = _difference(time, tank_p, tank_n, "tank")
    _, held = _difference(time, held_p, held_n, "held sample")
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if sample_times.size == 0:
        raise MeasureError("no sampling edges")
    if read_delay <= 0:
        raise MeasureError("read_delay must be positive")
    return _instants(time, tank, held, sample_times, read_delay)


@dataclass
class SamplingResult:
    """Per sampling edge: effective instant, its error and the counts before it."""

    instants: np.ndarray
    errors: np.ndarray
    counts: np.ndarray
    expected: np.ndarray


def sampling_errors(time, tank_p, tank_n, held_p, held_n, sample_times, expected, read_delay):
    """Error of each effective sampling instant against the tank's rising zero crossing.

    The held differential voltage is read read_delay after each sampling edge. The effective
    instant is the tank crossing of that voltage nearest the edge. The crossing that it is held
    against starts at the rising zero crossing nearest the first instant and then steps by the
    expected count, so a slipped cycle shows as an error of a whole period.
    """
    time, tank = _difference(time, tank_p, tank_n, "tank")
    _, held = _difference(time, held_p, held_n, "held sample")
    sample_times = np.asarray(sample_times, dtype=float)
    expected = np.asarray(expected)
    if sample_times.ndim != 1 or sample_times.size < 2:
        raise MeasureError("at least 2 sampling edges are needed")
    if np.any(np.diff(sample_times) <= 0):
        raise MeasureError("sampling edges are not in order")
    if expected.shape != (sample_times.size - 1,):
        raise MeasureError(f"{expected.size} expected counts for {sample_times.size - 1} intervals")
    if read_delay <= 0:
        raise MeasureError("read_delay must be positive")

    instants = _instants(time, tank, held, sample_times, read_delay)

    # zero crossings numbered by the expected count
    zeros = crossings(time, tank, 0.0, "rising", minimum=2)
    first = int(np.argmin(np.abs(zeros - instants[0])))
    numbers = first + np.concatenate([[0], np.cumsum(expected)])
    if numbers[-1] >= zeros.size:
        raise MeasureError(f"tank has {zeros.size} rising crossings, crossing {numbers[-1]} needed")
    errors = instants - zeros[numbers]

    # counts from the crossing nearest each effective instant, which does not depend on where the
    # hold edge falls against a crossing
    nearest = np.array([int(np.argmin(np.abs(zeros - instant))) for instant in instants])
    counts = np.diff(nearest)
    return SamplingResult(instants, errors, counts, expected)


def largest_error(errors, last=None):
    """Largest sampling-instant error in magnitude, over the last cycles if given."""
    errors = np.asarray(errors, dtype=float)
    if last is not None:
        if last < 1 or last > errors.size:
            raise MeasureError(f"last {last} cycles asked of {errors.size}")
        errors = errors[-last:]
    if errors.size == 0:
        raise MeasureError("no errors")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("errors hold NaN")
    return float(np.max(np.abs(errors)))


def count_faults(counts, expected):
    """Indices where the oscillator count differs from the expected sequence."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.size == 0 or counts.shape != expected.shape:
        raise MeasureError(f"{counts.size} counts against {expected.size} expected")
    return np.nonzero(counts != expected)[0]


def gm_charges(time, vtune, pulse_starts, pulse_width, average=0.0):
    """Step of vtune across each Gm pulse less its step over the window just before.

    With average, each vtune reading is its mean over that long a window, one oscillator period
    to take out the tank's ripple that the varactors couple onto vtune.
    """
    time, vtune = _waveform(time, vtune, "vtune")
    pulse_starts = np.atleast_1d(np.asarray(pulse_starts, dtype=float))
    if pulse_starts.size == 0:
        raise MeasureError("no pulse starts")
    if not pulse_width > 0:
        raise MeasureError("pulse_width must be positive")
    if average < 0:
        raise MeasureError("average must not be negative")

    def reading(instants, side):
        if average == 0:
            return _value_at(time, vtune, instants, "vtune")
        return np.array([_window_mean(time, vtune, *sorted((t, t + side * average)), "vtune") for t in instants])

    # Averaged windows lie outside the pulse, so the step spans pulse_width + average, and so
    # does the drift window before it.
    span = pulse_width + average
    before = reading(pulse_starts - span, -1)
    start = reading(pulse_starts, -1)
    end = reading(pulse_starts + pulse_width, +1)
    return (end - start) - (start - before)


def equilibrium(errors, charges):
    """Sampling error at which the Gm's charge is zero, and the charge per second of error.

    A straight line through the (error, charge) pairs, which must hold charges of both signs
    and fall with the error (a late sample pulls vtune down).
    """
    errors, charges = (np.asarray(x, dtype=float) for x in (errors, charges))
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise MeasureError(f"{errors.size} errors against {charges.size} charges, at least 3 pairs needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("errors or charges hold NaN")
    if not (charges.min() < 0 < charges.max()):
        raise MeasureError("the charges do not change sign, so the errors do not bracket the equilibrium")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope < 0:
        raise MeasureError(f"the charge rises with the error ({slope:.4g} per second)")
    return float(-intercept / slope), float(slope)


def lock_faults(counts, expected, errors, charges, offset=0.0):
    """Cycles with a wrong count, or with Gm charge not opposite to the sampling error from offset.

    offset is the loop's equilibrium e0. Kvco > 0, so a sample late of it (positive error) must
    pull vtune down. A cycle whose charge or error from offset is exactly zero has no correction
    of the right sign and counts as a fault.
    """
    counts, expected, errors, charges = (np.asarray(x) for x in (counts, expected, errors, charges))
    size = counts.size
    if size == 0 or not all(x.shape == (size,) for x in (expected, errors, charges)):
        raise MeasureError("counts, expected, errors and charges must be equal and not empty")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.isfinite(offset)):
        raise MeasureError("errors, charges or the offset hold NaN")
    wrong_count = counts != expected
    wrong_sign = np.sign(charges) * np.sign(errors - offset) >= 0
    return np.nonzero(wrong_count | wrong_sign)[0]


def _blackman_harris(points):
    n = np.arange(points)
    phase = 2 * np.pi * n / points
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def spur_dbc(time, signal, offset, start, stop, negative=None, points=None, carrier=None):
    """Larger sideband at carrier +- offset relative to the carrier, in dBc.

    The waveform is resampled uniformly between start and stop and windowed by a four-term
    Blackman-Harris window. Each tone's power is summed over the window's main lobe, so a tone
    between bins reads the same as one on a bin.
    """
    time, value = _difference(time, signal, negative, "signal")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if points is None:
        points = 1 << int(np.ceil(np.log2(max(inside, 64))))
    if points < 64:
        raise MeasureError("at least 64 points are needed")

    # uniform resampling and window
    uniform = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(uniform, time, value)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * _blackman_harris(points))) ** 2
    resolution = 1.0 / (stop - start)
    lobe = 4

    # carrier
    if carrier is None:
        carrier_bin = lobe + 1 + int(np.argmax(spectrum[lobe + 1:]))
    else:
        carrier_bin = int(round(carrier / resolution))
    if carrier_bin <= lobe or carrier_bin + lobe >= spectrum.size:
        raise MeasureError("carrier lies too near DC or the Nyquist frequency")
    carrier_bin = carrier_bin - lobe + int(np.argmax(spectrum[carrier_bin - lobe:carrier_bin + lobe + 1]))

    def power(center):
        return spectrum[center - lobe:center + lobe + 1].sum()

    # sidebands
    if offset / resolution < 2 * lobe + 1:
        raise MeasureError(f"offset {offset:.4g} Hz is within the window's main lobe at {resolution:.4g} Hz bins")
    offset_bins = int(round(offset / resolution))
    lower, upper = carrier_bin - offset_bins, carrier_bin + offset_bins
    if lower - lobe < 1 or upper + lobe >= spectrum.size:
        raise MeasureError("a sideband lies outside the spectrum")
    carrier_power = power(carrier_bin)
    if carrier_power <= 0:
        raise MeasureError("no carrier")
    sideband = max(power(lower), power(upper))
    if sideband <= 0:
        raise MeasureError("sideband power is zero, below any meaningful floor")
    return 10 * np.log10(sideband / carrier_power)


def window_mean(time, value, start, stop, name="signal"):
    """Time average of a waveform between start and stop, by the trapezoid rule."""
    time, value = _waveform(time, value, name)
    return float(_window_mean(time, value, start, stop, name))


def _window_mean(time, value, start, stop, name):
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record of {name}")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_value = np.concatenate([
        np.interp([start], time, value), value[inside], np.interp([stop], time, value)])
    return np.trapezoid(window_value, window_time) / (stop - start)


def supply_power(time, current, voltage, start, stop):
    """Mean power delivered by a supply, from the ngspice branch current of its source.

    ngspice counts a source's current positive into its positive node, so a source that delivers
    power shows a negative current. A delivered power that is not positive means the current
    was taken with the other sign and raises.
    """
    time, current = _waveform(time, current, "supply current")
    if not np.isfinite(voltage) or voltage <= 0:
        raise MeasureError(f"supply voltage {voltage} is not positive")
    delivered = -voltage * _window_mean(time, current, start, stop, "supply current")
    if delivered <= 0:
        raise MeasureError(f"supply absorbs {-delivered:.4g} W: check the sign of the current")
    return delivered


@dataclass
class PhaseModulation:
    """Phase modulation of an oscillator at harmonics of a modulating frequency."""

    harmonics: np.ndarray       # k
    amplitudes: np.ndarray      # peak phase deviation at k * f_mod, rad
    phases: np.ndarray          # of the deviation's cosine at t = 0, rad
    period: float               # mean oscillator period over the window, s
    crossings: int              # rising crossings used

    def sideband_dbc(self):
        """Each harmonic's sideband relative to the carrier, narrowband (20 log10 of half the deviation)."""
        with np.errstate(divide="ignore"):
            return 20 * np.log10(self.amplitudes / 2)

    def largest(self):
        """The harmonic with the largest sideband and that sideband in dBc."""
        index = int(np.argmax(self.amplitudes))
        return int(self.harmonics[index]), float(self.sideband_dbc()[index])


def phase_modulation(time, signal, f_mod, start, stop, harmonics=1, negative=None, known=None):
    """Phase modulation at k * f_mod, k = 1 .. harmonics, from the rising zero crossings.

    The crossing times between start and stop are fitted by least squares with a straight line
    (the mean period) plus a cosine and sine at each harmonic, so the window must hold whole
    periods of f_mod for the harmonics to stay apart from the line. known(t), a phase deviation in
    rad already accounted for, is taken out of the crossings before the fit.
    """
    if not (np.isfinite(f_mod) and f_mod > 0):
        raise MeasureError(f"modulating frequency {f_mod} is not positive")
    if harmonics < 1:
        raise MeasureError("at least one harmonic is needed")
    edges = crossings(time, signal, 0.0, "rising", negative, minimum=2)
    if not start < stop or start < edges[0] or stop > edges[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the crossings "
                           f"{edges[0]:.4g} to {edges[-1]:.4g} s")
    periods = (stop - start) * f_mod
    if periods < 2 - 1e-6:
        raise MeasureError(f"the window holds {periods:.2f} periods of {f_mod:.4g} Hz, 2 needed")
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = np.arange(edges.size, dtype=float)
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)

    # the crossings that every oscillator cycle needs
    if np.any(np.diff(edges) > 1.5 * mean_period):
        raise MeasureError("a rising crossing is missing from the window")
    if edges.size < 4 * harmonics * periods:
        raise MeasureError(f"{edges.size} crossings are too few for {harmonics} harmonics over {periods:.1f} periods")
    if known is not None:
        edges = edges + np.asarray(known(edges), dtype=float) * mean_period / (2 * np.pi)

    # line plus harmonics
    order = np.arange(1, harmonics + 1)
    angle = 2 * np.pi * f_mod * np.outer(edges, order)
    design = np.column_stack([np.ones_like(cycles), cycles, np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(design, edges, rcond=None)[0]
    period = solution[1]
    cosine, sine = solution[2:2 + harmonics], solution[2 + harmonics:]

    # A crossing that comes late by tau is a phase lag of 2 pi tau / T.
    deviation = -2 * np.pi * (cosine - 1j * sine) / period
    return PhaseModulation(order, np.abs(deviation), np.angle(deviation), float(period), int(edges.size))


def tone(time, signal, frequency, start, stop, points_per_period=64):
    """Peak amplitude and cosine phase of one tone in a waveform, with a straight line taken out.

    The waveform is resampled uniformly over whole periods between start and stop and fitted by
    least squares, so a ripple at other harmonics of the window averages out.
    """
    time, value = _waveform(time, signal)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency} is not positive")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    periods = (stop - start) * frequency
    if periods < 1 - 1e-6:
        raise MeasureError(f"the window holds {periods:.2f} periods of {frequency:.4g} Hz, 1 needed")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(int(np.ceil(periods * points_per_period)), inside)
    uniform = start + (stop - start) * (np.arange(count) + 0.5) / count
    samples = np.interp(uniform, time, value)
    angle = 2 * np.pi * frequency * uniform
    design = np.column_stack([np.ones(count), uniform - start, np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(design, samples, rcond=None)[0]
    amplitude = complex(solution[2], -solution[3])
    return float(abs(amplitude)), float(np.angle(amplitude))


def step_response(stepped, unstepped):
    """Response to a step alone: each cycle's error of the stepped run less the unstepped run's."""
    stepped, unstepped = (np.asarray(x, dtype=float) for x in (stepped, unstepped))
    if stepped.ndim != 1 or stepped.shape != unstepped.shape or stepped.size == 0:
        raise MeasureError(f"{stepped.size} errors with the step against {unstepped.size} without it")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(unstepped))):
        raise MeasureError("an error of the stepped or unstepped run is not a number")
    return stepped - unstepped


def synthesis_cells(text):
    """Cell counts by type from the last statistics block of a yosys log.

    The types must add up to the block's cell total, so a block cut short or garbled fails.
    """
    import re

    blocks = re.split(r"^=== \S+ ===\s*$", text, flags=re.M)
    if len(blocks) < 2:
        raise MeasureError("the synthesis log holds no statistics block")
    block = blocks[-1]
    total = re.search(r"^\s*(\d+)\s+cells\s*$", block, re.M)
    if not total:
        raise MeasureError("the synthesis statistics give no cell total")
    cells = {name: int(count) for count, name in re.findall(r"^\s*(\d+)\s+(\$\w+)\s*$", block, re.M)}
    if not cells or sum(cells.values()) != int(total[1]):
        raise MeasureError(f"the cell types add up to {sum(cells.values())}, not the {total[1]} cells of the total")
    return cells


def logic_power(cells, flop_energy, gate_energy, clock):
    """Supply power of synthesized logic: each flip-flop and each gate takes its energy once a
    clock cycle."""
    if not cells:
        raise MeasureError("no cells")
    if not (flop_energy > 0 and gate_energy > 0 and clock > 0):
        raise MeasureError("the energies and the clock must be positive")
    if any(count < 0 for count in cells.values()):
        raise MeasureError("a cell count is negative")
    flops = sum(count for name, count in cells.items() if "DFF" in name.upper() or "LATCH" in name.upper())
    gates = sum(cells.values()) - flops
    return (flops * flop_energy + gates * gate_energy) * clock
