"""Settling of the loop from a 10 ps phase error, behavioural oscillator and divider fitted at the corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy

import loop
from sspll import cost, measure, parallel
from sspll.raw import read_raw

START_ERROR = 10e-12
LONGEST = 0.6e-6
WINDOW = 32                 # reference cycles at the end that the figure covers
LOCK_EDGE = 1               # first sample in lock; the kicked oscillator settles within 4 ns
# The behavioural oscillator integrates its phase, so its frequency holds at any step. The loop
# runs at 12 ps, because at 16 ps the hold edge wandered by 0.9 ps from cycle to cycle against a
# run at 8 ps, and at 12 ps by 0.3 ps. The transistor oscillator that it is fitted to runs at
# 4 ps, because trapezoidal integration lags an LC tank by (2 pi f h)^2 / 12 and the steps cut by
# each switching event change that lag from cycle to cycle.
STEP = 12e-12
FREE_STEP = 4e-12
# The window holds whole reference periods, because the sampler loads the tank differently in
# track and in hold, and a window that ends part way through a period read up to 1 MHz off.
# The run holds two windows, the second for the drift.
FREE_WINDOW = 4 * loop.T_REF
FREE_STOP = 52e-9
# The band steps on runs that are read while the sampler only tracks, between the first edge's
# hold and the lock edge's. They start from the operating point and read up to 2 MHz off the long
# runs (some 13 mV of vtune), which serves to choose the band. Their window ends at 6.4 ns, where
# the band runs of the CI record of commit 4bbedb7 read within 1 MHz of a window to 8.3 ns.
BAND_WINDOW = (4e-9, 6.4e-9)
BAND_STOP = BAND_WINDOW[1] + 0.5e-9
FIT_SPAN = 0.04             # least and most vtune between the channel's and the second fit point
MIRROR_SPAN = 0.2
BAND_TRIES = 4
# The hold edge follows the instant that it holds by 12 ps at fast, 17.5 at typical and 27 to 29
# at slow in this deck, and the held voltage gives the instant within 45 degrees of a crossing.
HOLD_LAG = 17.5e-12
# The first run places the hold edge by the DTC deck's delay, which the loop's hold edge followed
# by 1.3 ps at typical and 1.8 ps at fast. Counted from the DTC deck's edge, the start error of
# 10 ps needed a lag of 16.6 ps at typical, 12.0 at fast and 28.4 at slow (settle bench, commit
# 71bb7cc, slow from the CI record of commit 4bbedb7). With the typical lag that corner aligns in
# one run, fast in two and slow in three.
FIRST_LAG = 16.6e-12
NEAR_CROSSING = 0.7
ALIGN_RUNS = 3
ALIGN_TOLERANCE = 1e-12
FOLLOW = (0.3, 2.0)         # bounds on the instant's move per picosecond of edge
# The two samples of one run lay 5.2 ps apart at typical and 7.4 ps at fast, where the move between
# them took the first correction to within 0.2 and 0.45 ps of the start error (settle bench, commit
# 71bb7cc), and 1.5 ps apart at slow, too close for a slope.
GAIN_SPREAD = 3e-12
# A sample is read READ_DELAY after its hold edge. The DTC deck put the lock edge's hold within
# 3 ps of the loop's (schematic, CI record of commit 4bbedb7), so the alignment runs and the
# settling run end 0.4 ns after the last read.
ALIGN_TAIL = 0.4e-9

# loop filter and detector of the design
R1, C1, C2 = loop.FILTER
GM = 96e-6
# The window begins MODEL_LAG cycles after the model's error has come within two thirds of the
# limit for good, because the transistor loop lags the model. From the settled servo start it came
# within 2 ps for good two cycles before the model at fast (cycle 9 against 11), one after it at
# typical (10 against 9) and six after it at slow (14 against 8), where the window's first cycle
# then reads 2.077 ps (commits fed7890 and 4a74967). At fast the window of cycles 16 to 47
# reads the filter zero's undershoot, 1.773 ps at cycle 18, against 1.575 ps over cycles 22 to 53
# of the run at twice the model's settling (commit 3987c75).
SETTLED = 2e-12
MODEL_LAG = 4


# loop model for the run's length

def step_response(charge_per_second, kvco, f_vco, cycles, start=START_ERROR, substeps=64):
    """Sampling error of each reference cycle after a phase step, from a sampled model of the loop.

    Each sample puts charge_per_second times its error on C2 as one pulse. Between samples C2
    shares its charge with C1 through R1, and the oscillator's frequency follows vtune by kvco,
    which moves the error by the frequency offset over f_vco. The integration is exact enough at
    64 substeps, because R1 C2 is about two reference periods.
    """
    if not (charge_per_second > 0 and kvco > 0 and f_vco > 0 and cycles >= 1):
        raise ValueError("the loop model needs a positive detector gain, Kvco, frequency and length")
    dt = loop.T_REF / substeps
    integral = tune = 0.0
    error = start
    errors = numpy.empty(cycles)
    for k in range(cycles):
        errors[k] = error
        tune -= charge_per_second * error / C2
        for _ in range(substeps):
            current = (tune - integral) / R1
            tune -= current / C2 * dt
            integral += current / C1 * dt
            error += kvco * tune / f_vco * dt
    return errors


def settled_cycle(errors, bound=SETTLED):
    """First cycle from which every later error stays within bound, or the record's length if none."""
    errors = numpy.abs(numpy.asarray(errors, dtype=float))
    outside = numpy.nonzero(errors > bound)[0]
    if outside.size == 0:
        return 0
    return int(outside[-1]) + 1


def run_cycles(charge_per_second, kvco, f_vco):
    """Reference cycles from the lock edge to the end, the model's settling, its lag and the window,
    and the model's settling."""
    longest = int(LONGEST / loop.T_REF)
    model = step_response(charge_per_second, kvco, f_vco, 4 * longest)
    settled = settled_cycle(model)
    return min(settled + MODEL_LAG + WINDOW, longest), settled


# oscillator fit

def free_point(corner, label, band, vtune):
    """One run of the transistor oscillator alone with the loop's tank loads:
    (vtune, frequency, amplitude, common mode) and its state."""
    state = loop.free_oscillator(corner, f"settle_free_{label}", band=band, vtune=vtune, step=FREE_STEP,
                                 stop=FREE_STOP, window=FREE_WINDOW)
    common = measure.window_mean(state.data.time, (state.data["coil_p"] + state.data["coil_n"]) / 2,
                                 FREE_STOP - FREE_WINDOW, FREE_STOP, "tank common mode")
    return (vtune, state.frequency, state.amplitude, common), state


def mirrored_vtune(vtune, target, low=FIT_SPAN, high=MIRROR_SPAN):
    """vtune of the second fit point: the band run's mirrored about the channel's, so that the
    chord's slope is the tuning curve's at the channel, between low and high from it."""
    side = 1.0 if target >= vtune else -1.0
    return target + side * min(max(abs(target - vtune), low), high)


def band_frequency(corner, band, vtune):
    """Frequency of the transistor oscillator alone over the track-only window of a short run."""
    data, _ = loop.free_run(corner, f"settle_band{band}", band=band, vtune=vtune, stop=BAND_STOP, step=FREE_STEP)
    return measure.phase_frequency(data.time, data["coil_p"], *BAND_WINDOW, negative=data["coil_n"])


def free_runs(corner, channel, band, vtune, kvco):
    """Band and the transistor oscillator's points about the channel, on the loop's tank loads.

    The band steps on short runs, and two long runs at the band that they chose are the fit
    points, the second on the far side of the vtune that the first asks for.
    """
    band, _, _ = loop.free_band(channel, band, vtune, kvco, lambda trial: (band_frequency(corner, trial, vtune), None),
                                tries=BAND_TRIES)
    first, first_state = free_point(corner, f"band{band}", band, vtune)
    target = vtune + (channel.f_vco - first[1]) / kvco
    second, second_state = free_point(corner, "fit", band, mirrored_vtune(vtune, target))
    return band, [first, second], [first_state, second_state]


def start_file(corner, states):
    """Initial conditions of the loop deck: the buffer's coupling nodes at the mean of the free runs.
    The transistor core's own nodes are left out, because the behavioural core has none."""
    kept = {node: sum(state.nodes[node] for state in states) / len(states)
            for node in loop.COUPLING_NODES["outbuf"] if all(node in state.nodes for state in states)}
    if len(kept) != len(loop.COUPLING_NODES["outbuf"]):
        raise loop.BenchError("a free run lacks a coupling node of the buffer")
    path = corner.dir / "settle_start.spice"
    path.write_text("* settled means of the free-running oscillator\n" + loop.coupling_ic(kept))
    return path


def settle_deck(corner, path, **settings):
    """The loop deck with the truncation tolerance of the transistor-only decks and KLU.

    At the trtol of 1 that ngspice takes with XSPICE devices, the transistors cut the step below its
    maximum on a third of the points at typical and on more than half at fast. KLU gives the same
    points as Sparse 1.3 on this deck in about 15 % less time.
    """
    return loop.loop_deck(corner, path, transistor_tolerance=True, **settings)


# phase alignment

def held_phase(time, tank, held, hold):
    """Effective instant of one sample against the rising tank crossing nearest it."""
    candidates = numpy.concatenate([measure.crossings(time, tank, held, "rising", minimum=0),
                                    measure.crossings(time, tank, held, "falling", minimum=0)])
    if candidates.size == 0:
        raise loop.BenchError(f"the tank never reaches the held {held:.4f} V")
    instant = candidates[numpy.argmin(numpy.abs(candidates - hold))]
    zeros = measure.crossings(time, tank, 0.0, "rising", minimum=1)
    return instant - zeros[numpy.argmin(numpy.abs(zeros - instant))]


def hold_lag_shift(hold, zeros, lag=HOLD_LAG, target=START_ERROR):
    """Shift of the reference that puts the hold edge lag plus target after the rising crossing
    nearest to where that would need the least move."""
    zeros = numpy.asarray(zeros, dtype=float)
    if zeros.size == 0:
        raise loop.BenchError("no rising tank crossing for the alignment")
    crossing = zeros[numpy.argmin(numpy.abs(zeros - (hold - lag - target)))]
    return crossing + lag + target - hold


def dtc_code(channel, gain, edge):
    """DTC code that the accumulator sets for a reference edge: the residue left after the fraction
    has been added once for each earlier edge, times the gain over 4 and rounded, with residue one
    at edge 0."""
    one = 1 << loop.FRAC_BITS
    residue = one - channel.frac * edge % one if edge > 0 else one
    return min((residue * gain + (one << 1)) >> (loop.FRAC_BITS + 2), 1023)


def hold_delays(raw, vdd, codes):
    """Line of the delay from the reference source's edge to the hold edge against the code, through
    the DTC deck's edges at codes (the last len(codes) of its edges)."""
    edges = loop.reference_edges(int((raw.time[-1] - loop.FIRST_EDGE) / loop.T_REF) + 1)
    holds = measure.crossings(raw.time, raw["hold"], vdd / 2, "rising", minimum=len(codes))
    delays = []
    for k, edge in enumerate(edges):
        after = holds[(holds > edge) & (holds < edge + loop.T_REF / 2)]
        if after.size == 0:
            raise loop.BenchError(f"no hold edge follows edge {k} of the DTC deck")
        delays.append(after[0] - edge)
    if len(delays) < len(codes):
        raise loop.BenchError(f"{len(delays)} hold edges in the DTC deck for {len(codes)} codes")
    return numpy.poly1d(numpy.polyfit(numpy.asarray(codes, dtype=float), delays[-len(codes):], 1))


def first_shift(delay, f_vco, lag=FIRST_LAG):
    """Shift that puts the lock edge's hold lag plus the start error after a rising crossing of
    the behavioural tank, whose crossings fall on whole periods of the channel from time zero
    while the Gm is off, with the hold delay of the DTC deck."""
    hold = loop.reference_edges(LOCK_EDGE + 1)[LOCK_EDGE] + delay
    zeros = numpy.arange(math.floor(hold * f_vco) - 2, math.ceil(hold * f_vco) + 3) / f_vco
    return hold_lag_shift(hold, zeros, lag)


class Sample:
    """One sample's hold edge, its held voltage as a share of the amplitude, the tank's rising
    crossings and, near a crossing, the sample's phase against it."""

    def __init__(self, hold, share, zeros, phase=None):
        self.hold, self.share, self.zeros, self.phase = hold, share, numpy.asarray(zeros, dtype=float), phase

    def offset(self):
        """Hold edge after the nearest rising crossing."""
        return self.hold - self.zeros[numpy.argmin(numpy.abs(self.zeros - self.hold))]


def probe_run(corner, common, step, label, shift, delay=None):
    """The loop deck with the Gm off up to just after the lock edge: the samples of its edges and
    the Gm pulse width.

    With the hold delay known, the run ends ALIGN_TAIL after the lock sample's read, where the
    lock edge's pulse has only begun and the first edge's gives the width."""
    edges = loop.reference_edges(LOCK_EDGE + 1, shift)
    t_stop = edges[-1] + (3e-9 if delay is None else delay + loop.READ_DELAY + ALIGN_TAIL)
    deck = corner.dir / f"settle_{label}.sp"
    raw = settle_deck(corner, deck, title=f"settle: free oscillator, {label}", edges=edges, t_stop=t_stop,
                      gm_on=2 * t_stop, step=step, **common)
    loop.check_lock(loop.logic_flags(loop.ngspice(deck, deck.with_suffix(".log"))), label)
    data = read_raw(raw)
    time, tank = data.time, data["coil_p"] - data["coil_n"]
    zeros = measure.crossings(time, tank, 0.0, "rising", minimum=1)
    samples = []
    for hold in loop.sample_edges(data, corner, edges):
        held = float(numpy.interp(hold + loop.READ_DELAY, time, data["xpll.vs_p"] - data["xpll.vs_n"]))
        recent = tank[(time > hold - 2e-9) & (time <= hold)]
        share = held / ((recent.max() - recent.min()) / 2)
        phase = held_phase(time, tank, held, hold) if abs(share) < NEAR_CROSSING else None
        samples.append(Sample(hold, share, zeros, phase))
    rises = measure.crossings(time, data["xpll.pulse"], corner.vdd / 2, "rising", minimum=1)
    falls = measure.crossings(time, data["xpll.pulse"], corner.vdd / 2, "falling", minimum=1)
    widths = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
    if not widths:
        raise loop.BenchError(f"no whole Gm pulse in the {label} run")
    return samples, float(numpy.median(widths))


def sample_gain(samples, spread=GAIN_SPREAD):
    """The instant's move per picosecond of edge between two samples of one run, each near a rising
    crossing, or 1 when they lie within spread of each other."""
    near = [s for s in samples if s.phase is not None and abs(s.phase) < numpy.median(numpy.diff(s.zeros)) / 4]
    if len(near) < 2 or abs(near[-1].offset() - near[0].offset()) < spread:
        return 1.0
    gain = (near[-1].phase - near[0].phase) / (near[-1].offset() - near[0].offset())
    return float(numpy.clip(gain, *FOLLOW))


def align(corner, common, step, shift, delay=None, runs=ALIGN_RUNS, tolerance=ALIGN_TOLERANCE):
    """Shift of the reference for the start error, from short runs of the loop deck with the Gm off,
    and the Gm pulse width.

    The held voltage fixes the sampling instant only near a crossing. Near a trough it follows
    the hold edge at about a fifth of the tank's slope, and at the slow corner even against it,
    so a secant through it misses. The first run therefore places the hold edge at the sampler's
    lag plus the start error after a crossing, from the DTC deck's hold delay, and if its lock
    sample still lies far from a crossing, the run serves as a probe for the same step from its
    own hold edge. Each run starts as the settling run will, because each sample kicks the tank
    by a few picoseconds that depend on its phase, and corrects by its own lock sample's error.
    The first correction is divided by the instant's move per picosecond of edge between the
    run's two samples where they lie apart, and each later one by that move between the last two
    runs, which was 0.67 at the slow corner.
    """
    previous, pulse, measured = None, None, 0
    for run in range(runs + 1):
        samples, width = probe_run(corner, common, step, f"align{run}", shift, delay)
        pulse = pulse or width
        sample = samples[LOCK_EDGE]
        if sample.phase is None:
            if run > 0:
                raise loop.BenchError(f"the lock sample holds {sample.share:.2f} of the amplitude after the "
                                      f"hold-lag step, too far from a crossing to align on")
            shift += hold_lag_shift(sample.hold, sample.zeros)
            continue
        error = START_ERROR - sample.phase
        gain = 1.0
        if previous is None:
            gain = sample_gain(samples)
        elif abs(shift - previous[0]) > 0.1e-12:
            gain = float(numpy.clip((sample.phase - previous[1]) / (shift - previous[0]), *FOLLOW))
        previous = (shift, sample.phase)
        shift += error / gain
        measured += 1
        # a correction within the tolerance is taken without a run to check it
        if abs(error) <= tolerance or measured == runs:
            break
    return shift, pulse


# figures

def tune_change(time, vtune, start, stop):
    """Change of vtune from start to stop, each a mean over the reference period before it."""
    before = measure.window_mean(time, vtune, start - loop.T_REF, start, "vtune")
    after = measure.window_mean(time, vtune, stop - loop.T_REF, stop, "vtune")
    return after - before


def run_statistics(text):
    """Time points and iterations that ngspice's rusage printed."""
    return loop.read_figures(text.replace("(seconds) ", ""), ["Transient timepoints", "Transient iterations",
                                                              "Total analysis time"])


def main():
    corner, channel = loop.Corner(), loop.Channel(loop.channel_ratio(sys.argv[1:]))

    # presets and fits at this corner
    band, preset, points = loop.presets(corner, channel)
    # The DTC deck and the free oscillator's runs share no node or file, so they run side by side.
    servo = loop.ServoDrift()
    (gain, lsb, _), (band, runs, states) = parallel.run(
        lambda: loop.dtc_gain(corner, channel, STEP, servo),
        lambda: free_runs(corner, channel, band, preset, loop.kvco(points, preset)))
    fit = loop.oscillator_fit(runs, channel.f_vco)
    low, high = min(run[0] for run in runs) - FIT_SPAN, max(run[0] for run in runs) + FIT_SPAN
    vtune = loop.fitted_vtune(fit, channel.f_vco, low, high)
    kvco = fit["f1"] + 2 * fit["f2"] * (vtune - 0.6)
    fit_error = max(abs(loop.fitted_frequency(fit, tune) - frequency) for tune, frequency, _, _ in runs)

    # the loop deck, started from the buffer's settled nodes
    top = loop.settle_top(corner, fit)
    common = dict(channel=channel, band=band, vtune=vtune, gain=gain, top=top, behavioural=True,
                  extra_includes=[loop.BEHAVIOURAL / "vco_phase.spice", start_file(corner, states)])

    # first shift from the DTC deck's hold edges
    delays = hold_delays(read_raw(corner.dir / "dtc_gain.raw"), corner.vdd, loop.DTC_CODES)
    delay = float(delays(dtc_code(channel, gain, LOCK_EDGE)))
    shift, pulse = align(corner, common, STEP, first_shift(delay, channel.f_vco), delay)

    # length from the loop model, with the detector charge of the measured amplitude and pulse
    charge_per_second = GM * pulse * fit["amplitude"] * 2 * math.pi * channel.f_vco
    cycles, settled = run_cycles(charge_per_second, kvco, channel.f_vco)

    # settling run from the phase error
    last = LOCK_EDGE + cycles
    edges = loop.reference_edges(last + 1, shift)
    deck = corner.dir / "settle.sp"
    raw = settle_deck(corner, deck, title="Loop settling from a 10 ps phase step", edges=edges,
                      t_stop=edges[-1] + float(delays(dtc_code(channel, gain, last))) + loop.READ_DELAY + ALIGN_TAIL,
                      gm_on=edges[LOCK_EDGE] - 1e-9, step=STEP, **common)
    text = loop.ngspice(deck, deck.with_suffix(".log"))
    statistics = run_statistics(text)
    flags = loop.logic_flags(text)
    data = read_raw(raw)
    servo.add("settle", data.time, data[loop.SERVO], edges)
    result = loop.sampling(data, corner, channel, edges, LOCK_EDGE, last)
    drift = tune_change(data.time, data["vtune"], edges[last - WINDOW + 1], edges[last])
    loop.print_flags(flags)
    loop.check_lock(flags, "settle", measure.count_faults(result.counts, result.expected).size > 0)

    (corner.dir / "settle_errors.txt").write_text(
        "".join(f"{k + LOCK_EDGE} {count} {e * 1e12:.3f}\n"
                for k, (count, e) in enumerate(zip([0, *result.counts], result.errors))))
    print(f"ratio = {channel.ratio:.6f}")
    print(f"band = {band}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"dtc_gain = {gain}")
    print(f"dtc_lsb_fs = {lsb * 1e15:.2f}")
    print(f"start_frequency_error_mhz = {(loop.fitted_frequency(fit, vtune) - channel.f_vco) / 1e6:.4f}")
    print(f"fit_error_mhz = {fit_error / 1e6:.4f}")
    print(f"free_drift_mhz = {max((state.drift for state in states), key=abs) / 1e6:.4f}")
    print(f"amplitude_v = {fit['amplitude']:.3f}")
    print(f"pulse_ns = {pulse * 1e9:.3f}")
    print(f"model_settled_cycles = {settled}")
    print(f"run_cycles = {cycles}")
    print(f"main_timepoints = {statistics['Transient timepoints']:.0f}")
    print(f"main_iterations = {statistics['Transient iterations']:.0f}")
    print(f"main_analysis_s = {statistics['Total analysis time']:.1f}")
    print(f"start_error_ps = {result.errors[0] * 1e12:.3f}")
    print(f"count_faults = {measure.count_faults(result.counts, result.expected).size}")
    print(f"vtune_drift_mv = {drift * 1e3:.3f}")
    print(f"lock_error_ps = {measure.largest_error(result.errors, last=WINDOW) * 1e12:.3f}")
    servo.check()


if __name__ == "__main__":
    cost.report_at_exit()
    try:
        main()
    except (loop.BenchError, measure.MeasureError, ValueError, KeyError, IndexError) as failure:
        print(f"settle: {failure}", file=sys.stderr)
        sys.exit(1)
