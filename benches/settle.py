"""Settling of the loop from a 10 ps phase error, behavioural oscillator and divider fitted at the corner."""

import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy

import loop
from sspll import measure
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
CONTROL_START = ".control\n"
CONTROL_LINE = "set num_threads=1\n"
TRTOL = 7
FIT_SPAN = 0.04             # least and most vtune between the channel's and the second fit point
MIRROR_SPAN = 0.2
BAND_TRIES = 4

# loop filter and detector of the design
R1, C1, C2 = 2.1e3, 100e-12, 6e-12
GM = 96e-6
# The run ends when the transient left is under a tenth of the start error, a third of the limit,
# so that the figure measures the lock and not the step.
SETTLED = 1e-12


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
    """Reference cycles from the lock edge to the end: the model's settling, then the window."""
    longest = int(LONGEST / loop.T_REF)
    model = step_response(charge_per_second, kvco, f_vco, 4 * longest)
    settled = settled_cycle(model)
    return min(settled + WINDOW, longest), settled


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


def free_runs(corner, channel, band, vtune, kvco):
    """Band and the transistor oscillator's points about the channel, on the loop's tank loads.

    The last band run is one fit point, and the other lies on the far side of the vtune that it
    asks for.
    """
    def frequency_at(trial):
        point = free_point(corner, f"band{trial}", trial, vtune)
        return point[0][1], point

    band, target, (first, first_state) = loop.free_band(channel, band, vtune, kvco, frequency_at, tries=BAND_TRIES)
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
    """The loop deck, with the truncation tolerance of the transistor-only decks and KLU.

    ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, here only the logic and
    its bridges. Set it back, because at 1 the transistors cut the step below its maximum on a
    third of the points at typical and on more than half at fast. KLU gives the same points as
    Sparse 1.3 on this deck in about 15 % less time.
    """
    raw = loop.loop_deck(corner, path, **settings)
    text = path.read_text()
    for line in (CONTROL_LINE, CONTROL_START):
        if text.count(line) != 1:
            raise loop.BenchError(f"{path.name} has no single {line.strip()!r} line")
    text = text.replace(CONTROL_START, ".option klu\n" + CONTROL_START)
    path.write_text(text.replace(CONTROL_LINE, CONTROL_LINE + f"set xtrtol={TRTOL}\n"))
    return raw


# phase alignment

def held_phase(time, tank, held, hold):
    """Effective instant of one sample, against the rising tank crossing nearest it, and its held
    voltage as a share of the tank's amplitude."""
    candidates = numpy.concatenate([measure.crossings(time, tank, held, "rising", minimum=0),
                                    measure.crossings(time, tank, held, "falling", minimum=0)])
    if candidates.size == 0:
        raise loop.BenchError(f"the tank never reaches the held {held:.4f} V")
    instant = candidates[numpy.argmin(numpy.abs(candidates - hold))]
    zeros = measure.crossings(time, tank, 0.0, "rising", minimum=1)
    return instant - zeros[numpy.argmin(numpy.abs(zeros - instant))]


def alignment(probes, t_vco, target=START_ERROR):
    """Shift of the reference that puts the lock edge's sample target after a rising crossing.

    probes holds (offset, phase, share) of samples taken with their edges moved by offset. The
    held voltage fixes the effective instant well only near a crossing, so the probe with the
    smallest share of the amplitude is used.
    """
    if not probes:
        raise loop.BenchError("no alignment probes")
    offset, phase, _ = min(probes, key=lambda probe: abs(probe[2]))
    error = (phase - offset + t_vco / 2) % t_vco - t_vco / 2
    return target - error


def probe_run(corner, common, step, label, edges):
    """The loop deck with the Gm off up to just after the last edge: held phases and Gm pulse width."""
    t_stop = edges[-1] + 3e-9
    deck = corner.dir / f"settle_{label}.sp"
    raw = settle_deck(corner, deck, title=f"settle: free oscillator, {label}", edges=edges, t_stop=t_stop,
                      gm_on=2 * t_stop, step=step, **common)
    loop.ngspice(deck, deck.with_suffix(".log"))
    data = read_raw(raw)
    time, tank = data.time, data["coil_p"] - data["coil_n"]
    holds = loop.sample_edges(data, corner, edges)
    held = numpy.interp(numpy.array(holds) + loop.READ_DELAY, time, data["xpll.vs_p"] - data["xpll.vs_n"])
    recent = tank[time > holds[LOCK_EDGE] - 2e-9]
    amplitude = (recent.max() - recent.min()) / 2
    phases = [(held_phase(time, tank, held[k], holds[k]), held[k] / amplitude) for k in range(LOCK_EDGE, len(edges))]
    rises = measure.crossings(time, data["xpll.pulse"], corner.vdd / 2, "rising", minimum=1)
    falls = measure.crossings(time, data["xpll.pulse"], corner.vdd / 2, "falling", minimum=1)
    widths = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
    if not widths:
        raise loop.BenchError(f"no whole Gm pulse in the {label} run")
    return phases, float(numpy.median(widths))


def align(corner, common, step):
    """Shift of the reference for the start error, from two runs of the loop deck with the Gm off.

    The first samples the lock edge and the next one a quarter period later, so that one of them
    lies near a crossing. The second starts as the settling run will, because each sample kicks
    the tank by a few picoseconds that depend on its phase, and its lock-edge sample lies near
    the crossing, where it fixes the instant well.
    """
    t_vco = common["channel"].t_vco
    probe = t_vco / 4
    edges = loop.reference_edges(LOCK_EDGE + 2, step_at=LOCK_EDGE + 1, step=probe)
    phases, pulse = probe_run(corner, common, step, "probe", edges)
    shift = alignment([(0.0, *phases[0]), (probe, *phases[1])], t_vco)
    phases, _ = probe_run(corner, common, step, "align", loop.reference_edges(LOCK_EDGE + 1, shift))
    return shift + alignment([(0.0, *phases[0])], t_vco), pulse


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
    gain, lsb, _ = loop.dtc_gain(corner, channel, STEP)
    band, runs, states = free_runs(corner, channel, band, preset, loop.kvco(points, preset))
    fit = loop.oscillator_fit(runs, channel.f_vco)
    low, high = min(run[0] for run in runs) - FIT_SPAN, max(run[0] for run in runs) + FIT_SPAN
    vtune = loop.fitted_vtune(fit, channel.f_vco, low, high)
    kvco = fit["f1"] + 2 * fit["f2"] * (vtune - 0.6)
    fit_error = max(abs(loop.fitted_frequency(fit, tune) - frequency) for tune, frequency, _, _ in runs)

    # the loop deck, started from the buffer's settled nodes
    top = loop.settle_top(corner, fit)
    common = dict(channel=channel, band=band, vtune=vtune, gain=gain, top=top, behavioural=True,
                  extra_includes=[loop.BEHAVIOURAL / "vco_phase.spice", start_file(corner, states)])
    shift, pulse = align(corner, common, STEP)

    # length from the loop model, with the detector charge of the measured amplitude and pulse
    charge_per_second = GM * pulse * fit["amplitude"] * 2 * math.pi * channel.f_vco
    cycles, settled = run_cycles(charge_per_second, kvco, channel.f_vco)

    # settling run from the phase error
    last = LOCK_EDGE + cycles
    edges = loop.reference_edges(last + 1, shift)
    deck = corner.dir / "settle.sp"
    raw = settle_deck(corner, deck, title="Loop settling from a 10 ps phase step", edges=edges,
                      t_stop=edges[-1] + 3e-9, gm_on=edges[LOCK_EDGE] - 1e-9, step=STEP, **common)
    statistics = run_statistics(loop.ngspice(deck, deck.with_suffix(".log")))
    data = read_raw(raw)
    result = loop.sampling(data, corner, channel, edges, LOCK_EDGE, last)
    drift = tune_change(data.time, data["vtune"], edges[last - WINDOW + 1], edges[last])

    (corner.dir / "settle_errors.txt").write_text(
        "".join(f"{k + LOCK_EDGE} {count} {e * 1e12:.3f}\n"
                for k, (count, e) in enumerate(zip([0, *result.counts], result.errors))))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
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
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError, ValueError, KeyError, IndexError) as failure:
        print(f"settle: {failure}", file=sys.stderr)
        sys.exit(1)
