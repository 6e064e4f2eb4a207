"""Eleven reference cycles on transistors alone, started in lock at the loop's equilibrium, with a 10 ps
step of the reference edge after the first."""

import math
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy

import loop
from sspll import cost, measure, parallel
from sspll.raw import read_raw

RATIO = 30.72
STEP = 10e-12
LOCK_EDGE = 1               # first sample in lock; the kicked oscillator settles within 4 ns
IN_LOCK = 1                 # cycles before the step
CORRECTION = 10             # cycles after it, the last one's sample and Gm pulse ending the run
# 26 points a tank period, the refspur bench's step
TIME_STEP = 8e-12
# The DTC deck runs at the settle run's step. At the fast corner its slope came within 0.05 % of a
# deck at 4.9 ps (gain 3024 against 3022), and a deck at 5 ps stopped on a time step too small.
DTC_STEP = 12e-12
TRIM_TOLERANCE = 0.1e6
# The trim steps along the oscillator bench's Kvco at the start. Near 0.8 V the band tunes at about
# 120 MHz/V against 180 from the table, and three runs left 0.175 MHz (typical, bias of commit
# 6f2a073), so a fourth run is allowed. A trim that converges earlier stops there.
TIMING_RUNS = 4
EARLIEST_EDGE = 0.3e-9      # after the reference source's ramp from its mean
HOLD_LAG = 20e-12           # hold edge after the crossing whose voltage the sampler holds, 14 to 24 ps
TAIL = 2.5e-9               # after the last probe edge: its sample, Gm pulse and the averaging window
END_MARGIN = 0.3e-9         # after the last Gm pulse and its averaging window
HELD_NEAR = 0.7             # share of the amplitude within which a held sample fixes its instant
# Sampling errors that the equilibrium run sets, in this order. The late ones come first, because
# the Gm's net charge at the crossing pushes vtune up and each later sample lands about 2 ps
# earlier than placed (slow corner), and e0 lies late of the crossing at typical and slow.
PROBES = (4e-12, 8e-12, 12e-12, 16e-12, 0.0, -6e-12)
# Track only: edge 0's hold has ended and the lock edge's has not begun.
EARLY = (4e-9, loop.FIRST_EDGE + LOCK_EDGE * loop.T_REF - 0.1e-9)
# free runs of the start: the early window's frequency with the lock edge's hold, or the onset alone
SHORT_STOP = EARLY[1] + 0.5e-9
ONSET_STOP = loop.ONSET[1] + 0.2e-9


def early_frequency(data):
    return measure.phase_frequency(data.time, data["coil_p"], *EARLY, negative=data["coil_n"])


class Start:
    """Coupling node voltages at time zero that leave the free oscillator settled from the kick on,
    and the step of vtune at the onset.

    The varactors' charge under the swing steps vtune by 1 to 2 mV within the first nanosecond,
    and C2 then shares it with C1 through R1 over some 10 ns, which pulled the fast corner's
    frequency down by 0.1 MHz over the burst. The filter's own node therefore starts at vtune
    plus that step, so the two meet at the onset.
    """

    def __init__(self, nodes, tune_step):
        self.nodes, self.tune_step = nodes, tune_step

    def at(self, vtune):
        return {**self.nodes, "xpll.xlpf.nzero": vtune + self.tune_step}


def short_run(corner, name, band, vtune, stop, start=None):
    data, watched = loop.free_run(corner, name, band=band, vtune=vtune, stop=stop, step=TIME_STEP, start=start)
    return loop.onset_state(data, watched, EARLY if stop >= EARLY[1] else loop.ONSET)


def free_start(corner, channel, band, vtune, slope):
    """Band, start and vtune of the free oscillator near the channel on the loop's tank loads, and
    the guide run, which places the drift run's samples.

    Each band is tried by one short run from the operating point. Two more at the vtune that the
    band needs, the first from the operating point and the second from the onset step that it
    showed, give each coupling node's onset against its start, and the secant through them puts
    the onset on the bias. The onset hardly depends on vtune (within 1 mV for 35 mV at the fast
    corner), so the start serves every later run. The guide run starts there, samples at the
    lock's tank phase, measures the frequency of one reference period for the drift run and
    gives the start one more step along the same gain.
    """
    def frequency_at(trial):
        state = short_run(corner, f"burst_band{trial}", trial, vtune, SHORT_STOP)
        return state.frequency, state

    band, tuned, _ = loop.free_band(channel, band, vtune, slope, frequency_at)
    first = short_run(corner, "burst_onset0", band, tuned, ONSET_STOP)
    second = short_run(corner, "burst_onset1", band, tuned, SHORT_STOP, start=loop.coupling_start(first.initial, first))
    nodes, gains = loop.coupling_secant(first.initial, first, second)
    start = Start(nodes, first.tune_step)
    guide = Guide(corner, band, tuned, start, second)
    nodes = {node: value + (first.initial[node] - guide.state.onset[node]) / gains[node]
             for node, value in nodes.items()}
    return band, Start(nodes, first.tune_step), tuned, guide


def drift_gates(data, frequency, gate, count, vdd):
    """Hold drivers' gate edges that put every sample of a free run at one tank phase, as the DTC
    does in the loop: each edge on the first crossing after its reference edge of a tank at
    frequency, the lock edge's hold HOLD_LAG after a rising crossing of data, a free run whose
    lock edge's gate rose at gate.
    """
    lock_edge = loop.reference_edges(LOCK_EDGE + 1)[-1]
    delay = hold_edges(data, vdd, [gate])[0] - gate
    zeros = rising_zeros(data)
    base = zeros[zeros + HOLD_LAG - delay >= lock_edge][0] + HOLD_LAG - delay
    return [base + math.ceil((edge - base) * frequency - 1e-6) / frequency for edge in loop.reference_edges(count)]


class Guide:
    """A free run over the lock edge's reference period, sampled at the lock's tank phase.

    The sampler reconnects to the tank when the hold ends, 7.6 tank cycles after the sample, and
    the charge it then shares moves the tank's phase, so the frequency over a period follows the
    sample's phase, by about 0.1 MHz a picosecond near the crossing (fast corner, 1.58 ns hold).
    The gates come from the early window of the second start run.
    """

    def __init__(self, corner, band, vtune, start, second):
        lock_edge = loop.reference_edges(LOCK_EDGE + 1)[-1]
        self.gates = drift_gates(second.data, second.frequency, lock_edge, LOCK_EDGE + 2, corner.vdd)
        data, watched = loop.free_run(corner, "burst_guide", band=band, vtune=vtune, stop=self.gates[-1] + 0.5e-9,
                                      step=TIME_STEP, start=start.at(vtune), gates=self.gates)
        self.state = loop.onset_state(data, watched, loop.ONSET)
        self.holds = hold_edges(data, corner.vdd, self.gates[LOCK_EDGE:])
        self.frequency = measure.phase_frequency(data.time, data["coil_p"], *self.holds, negative=data["coil_n"])
        self.data = data


def period_frequencies(time, tank_p, tank_n, starts):
    """Frequency over each interval between consecutive starts, and the interval's middle."""
    starts = numpy.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < 3:
        raise loop.BenchError(f"{starts.size} period starts, at least 3 needed")
    if numpy.any(numpy.diff(starts) <= 0):
        raise loop.BenchError("the period starts are not in order")
    frequencies = numpy.array([measure.phase_frequency(time, tank_p, a, b, negative=tank_n)
                               for a, b in zip(starts, starts[1:])])
    return (starts[1:] + starts[:-1]) / 2, frequencies


def free_drift(time, tank_p, tank_n, starts):
    """Change of frequency from the first period to the last along the least-squares line through
    every period's own frequency, and the mean frequency."""
    middles, frequencies = period_frequencies(time, tank_p, tank_n, starts)
    slope = numpy.polyfit(middles - middles[0], frequencies, 1)[0]
    return float(slope * (middles[-1] - middles[0])), float(frequencies.mean())


class Drift:
    """The free oscillator over the burst's length with the sampler tracking, its drift over the
    reference periods from the lock edge on, and its frequency in lock.

    A free run that samples at fixed times cannot hold the lock's phase: the sampler's pull on
    the phase (see Guide) grows any walk by about a sixth a period, and a walk of 0.2 ps a period
    at the lock edge became 2 ps by the end and read -1.25 MHz (fast corner). The sampler
    therefore tracks throughout, and the frequency in lock is the mean over the burst plus the
    guide's sampled period less the same period here, both from one start.
    """

    def __init__(self, corner, band, vtune, start, guide, count, t_stop):
        self.data, _ = loop.free_run(corner, "burst_drift", band=band, vtune=vtune, stop=t_stop, step=TIME_STEP,
                                     start=start.at(vtune), gates=[2 * t_stop])
        time, tank_p, tank_n = self.data.time, self.data["coil_p"], self.data["coil_n"]
        self.drift, mean = free_drift(time, tank_p, tank_n, loop.reference_edges(count)[LOCK_EDGE:])
        tracking = measure.phase_frequency(time, tank_p, *guide.holds, negative=tank_n)
        self.frequency = mean + guide.frequency - tracking
        self.early = early_frequency(self.data)


def rising_zeros(data):
    return measure.crossings(data.time, data["coil_p"], 0.0, "rising", negative=data["coil_n"], minimum=2)


def hold_edges(data, vdd, after):
    holds = measure.crossings(data.time, data["xpll.hold"], vdd / 2, "rising", minimum=1)
    found = []
    for edge in after:
        following = holds[(holds > edge) & (holds < edge + loop.T_REF / 2)]
        if following.size == 0:
            raise loop.BenchError(f"no sampling edge follows the reference edge at {edge * 1e9:.3f} ns")
        found.append(following[0])
    return numpy.array(found)


def instants(data, holds):
    return measure.effective_instants(data.time, data["coil_p"], data["coil_n"], data["xpll.vs_p"],
                                      data["xpll.vs_n"], holds, loop.READ_DELAY)


class Timing:
    """The lock edge's sample on the free oscillator with the detector on transistors."""

    def __init__(self, data, edges, vdd):
        self.data, self.edges = data, edges
        source = measure.crossings(data.time, data["ref_in"], vdd / 2, "rising", minimum=LOCK_EDGE + 1)[LOCK_EDGE]
        driven = measure.crossings(data.time, data["ref_d"], vdd / 2, "rising", minimum=LOCK_EDGE + 1)[LOCK_EDGE]
        self.hold = hold_edges(data, vdd, [edges[LOCK_EDGE]])[0]
        # A sample held beyond the tank's swing near a peak has no effective instant.
        try:
            self.instant = instants(data, [self.hold])[0]
        except measure.MeasureError:
            self.instant = numpy.nan
        self.held = float(numpy.interp(self.hold + loop.READ_DELAY, data.time, data["xpll.vs_p"] - data["xpll.vs_n"]))
        self.zeros = rising_zeros(data)
        self.buffer_delay = driven - source
        self.aperture = self.instant - driven
        nearest_to = self.instant if numpy.isfinite(self.instant) else self.hold - HOLD_LAG
        self.crossing = self.zeros[numpy.argmin(numpy.abs(self.zeros - nearest_to))]
        self.early = early_frequency(data)
        tank = (data["coil_p"] - data["coil_n"])[(data.time > EARLY[0]) & (data.time < EARLY[1])]
        self.amplitude = float(tank.max() - tank.min()) / 2


def lock_instant(data, hold, near):
    """Effective instant of the sample held at hold, or None when its held voltage lies beyond near
    times the tank's amplitude, where the instant is ill-conditioned."""
    tank = data["coil_p"] - data["coil_n"]
    recent = tank[(data.time > hold - 2e-9) & (data.time < hold)]
    if recent.size < 2:
        raise loop.BenchError(f"no tank record before the hold edge at {hold * 1e9:.3f} ns")
    held = float(numpy.interp(hold + loop.READ_DELAY, data.time, data["xpll.vs_p"] - data["xpll.vs_n"]))
    if abs(held) >= near * (recent.max() - recent.min()) / 2:
        return None
    return float(instants(data, [hold])[0])


def lock_phase(data, hold, near=HELD_NEAR):
    """The lock sample's instant against the rising tank crossing nearest it, or None away from a
    crossing (see lock_instant)."""
    instant = lock_instant(data, hold, near)
    if instant is None:
        return None
    zeros = rising_zeros(data)
    return float(instant - zeros[numpy.argmin(numpy.abs(zeros - instant))])


def timing_run(corner, name, band, vtune, start, lock_edge):
    """The run up to the lock edge's sample, the Gm enabled 1 ns before it as in the burst."""
    edges = loop.reference_edges(LOCK_EDGE) + [lock_edge]
    data, _ = loop.free_run(corner, name, band=band, vtune=vtune, stop=lock_edge + 3e-9, step=TIME_STEP,
                            start=start.at(vtune), edges=edges, gm_on=lock_edge - 1e-9)
    return Timing(data, edges, corner.vdd)


def detector_trim(corner, channel, band, vtune, start, free, slope):
    """vtune that puts the oscillator on the channel with the detector's own tank load, and the
    timing run there with the lock edge's sample on a rising crossing.

    The free oscillator's loads stand in for the detector's, which shift the tank by a few
    megahertz, so the short timing runs measure that shift on the early window, where both decks
    only track, and the settled frequency is the free run's plus the shift. The first timing run
    samples wherever the nominal edge falls. The second puts the hold edge HOLD_LAG after a rising
    crossing. The later ones move the edge by the effective instant's error once the held voltage
    is under half the tank's amplitude, and otherwise by the secant of the held voltage
    against the edge, towards zero. The effective instant is no guide away from the crossing: the
    sampler's track bandwidth lags and shrinks the held voltage (at the slow corner the held
    minimum comes with the hold edge 16 ps before the crossing), so near a peak the nearest
    crossing of the held level can lie on the wrong side.
    """
    timing = timing_run(corner, "burst_timing0", band, vtune, start, loop.reference_edges(LOCK_EDGE + 1)[-1])
    for run in range(1, TIMING_RUNS + 2):
        frequency = free.frequency + timing.early - free.early
        error = frequency - channel.f_vco
        if run > 1 and abs(error) <= TRIM_TOLERANCE and abs(timing.instant - timing.crossing) < 2e-12:
            return vtune, timing, frequency
        if run > TIMING_RUNS:
            break
        vtune -= error / slope
        edge = timing.edges[LOCK_EDGE]
        if run == 1:
            # the kick starts both runs alike, so crossings scale with the period
            crossing = timing.zeros[numpy.argmin(numpy.abs(timing.zeros - (timing.hold - HOLD_LAG)))]
            edge += crossing * frequency / channel.f_vco + HOLD_LAG - timing.hold
        elif abs(timing.held) < timing.amplitude / 2:
            edge -= float(numpy.clip(timing.instant - timing.crossing, -HOLD_LAG, HOLD_LAG))
        else:
            slope_held = (timing.held - previous.held) / (edge - previous.edges[LOCK_EDGE])
            if not slope_held > 0:
                raise loop.BenchError(f"the held voltage does not rise with the lock edge ({slope_held * 1e-12:.4f} V/ps)")
            edge -= float(numpy.clip(timing.held / slope_held, -HOLD_LAG, HOLD_LAG))
        previous = timing
        timing = timing_run(corner, f"burst_timing{run}", band, vtune, start, edge)
    raise loop.BenchError(f"the oscillator with the detector is {error / 1e6:.3f} MHz off the channel, or its "
                          f"lock sample {(timing.instant - timing.crossing) * 1e12:.2f} ps off a crossing, "
                          f"after {TIMING_RUNS} timing runs")


def nearest(zeros, frequency, time):
    """Rising tank crossing nearest time, counted on from the last one seen at the frequency."""
    if time <= zeros[-1]:
        return zeros[numpy.argmin(numpy.abs(zeros - time))]
    return zeros[-1] + round((time - zeros[-1]) * frequency) / frequency


class Equilibrium:
    """Gm charge against sampling error on the burst's own deck, and the lock sample's phase.

    The run is the burst up to the lock edge, and its later edges are placed so that the samples
    fall at the PROBES errors from the crossings that the alignment run and the settled frequency
    predict, each edge moved back by the DTC's delay at the accumulator's code. Each cycle's own
    error and charge are measured, so the placement only has to bracket e0. e0 lies where the
    charge changes sign between the two probes that bracket it, and the line through the two pairs
    each side gives the slope.
    """

    def __init__(self, data, edges, vdd, frequency):
        holds = hold_edges(data, vdd, edges[LOCK_EDGE:])
        found = instants(data, holds)
        crossings = rising_zeros(data)
        self.errors = numpy.array([t - crossings[numpy.argmin(numpy.abs(crossings - t))] for t in found])
        self.charges, _ = gm_pulse_charges(data, vdd, found, 1 / frequency)
        order = numpy.argsort(self.errors)
        late, early = order[self.charges[order] < 0], order[self.charges[order] > 0]
        chosen = numpy.concatenate([early[-2:], late[:2]])
        _, self.slope = measure.equilibrium(self.errors[chosen], self.charges[chosen])
        self.e0 = sign_change(self.errors, self.charges)
        self.pulse_after_hold = pulse_end(data, vdd, holds)
        self.lock_phase = lock_phase(data, holds[0])


def probe_edges(edges, zeros, frequency, hold_delay, lag, code_delay):
    """Reference edges after the lock edge that put each sample at one of the PROBES errors.

    code_delay(k) is the DTC's delay at the code of edge k over its delay at code 0, and the
    sample lies lag before the hold edge, hold_delay plus code_delay(k) after its reference edge.
    """
    edges = list(edges)
    for k, offset in enumerate(PROBES, start=len(edges)):
        nominal = edges[LOCK_EDGE] + (k - LOCK_EDGE) * loop.T_REF + hold_delay + code_delay(k) - lag
        crossing = nearest(zeros, frequency, nominal)
        edges.append(crossing + offset + lag - hold_delay - code_delay(k))
    return edges


def sign_change(errors, charges):
    """Sampling error where the Gm's charge changes sign, interpolated between the latest probe that
    pulls vtune up and the earliest that pulls it down.

    The characteristic is kinked at its zero, so a line through two pairs each side lands off
    it. At the fast corner such a line gave 0.285 ps while a probe at 0.406 ps still pulled vtune
    up, and a correct cycle between the two counted as a fault.
    """
    errors, charges = (numpy.asarray(x, dtype=float) for x in (errors, charges))
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise loop.BenchError(f"{errors.size} probe errors against {charges.size} charges, at least 2 pairs needed")
    if not (numpy.all(numpy.isfinite(errors)) and numpy.all(numpy.isfinite(charges))):
        raise loop.BenchError("a probe error or charge is not a number")
    up, down = numpy.nonzero(charges > 0)[0], numpy.nonzero(charges < 0)[0]
    if up.size == 0 or down.size == 0:
        raise loop.BenchError("the probes' charges do not change sign, so they do not bracket e0")
    early, late = up[numpy.argmax(errors[up])], down[numpy.argmin(errors[down])]
    if not errors[early] < errors[late]:
        raise loop.BenchError(f"a probe at {errors[late] * 1e12:.2f} ps pulls vtune down and one at "
                              f"{errors[early] * 1e12:.2f} ps pulls it up, so the charge changes sign more than once")
    share = charges[early] / (charges[early] - charges[late])
    return float(errors[early] + share * (errors[late] - errors[early]))


def gm_pulse_charges(data, vdd, after, t_vco):
    """vtune step of the Gm pulse that follows each sampling instant, averaged over one tank period."""
    rises = measure.crossings(data.time, data["xpll.pulse"], vdd / 2, "rising", minimum=1)
    falls = measure.crossings(data.time, data["xpll.pulse"], vdd / 2, "falling", minimum=1)
    pulses = []
    for k, instant in enumerate(after):
        following = rises[(rises > instant) & (rises < instant + loop.T_REF / 2)]
        if following.size == 0:
            raise loop.BenchError(f"no Gm pulse follows sample {k} at {instant * 1e9:.3f} ns")
        pulses.append(following[0])
    width = float(numpy.median([falls[falls > t][0] - t for t in pulses]))
    return measure.gm_charges(data.time, data["vtune"], pulses, width, average=t_vco), width


def pulse_end(data, vdd, holds):
    """Time from the hold edge to the end of the Gm pulse that follows it, the median over holds."""
    rises = measure.crossings(data.time, data["xpll.pulse"], vdd / 2, "rising", minimum=1)
    falls = measure.crossings(data.time, data["xpll.pulse"], vdd / 2, "falling", minimum=1)
    ends = []
    for hold in holds:
        rise = rises[(rises > hold - 0.1e-9) & (rises < hold + loop.T_REF / 2)]
        if rise.size == 0 or not numpy.any(falls > rise[0]):
            raise loop.BenchError(f"no whole Gm pulse follows the hold edge at {hold * 1e9:.3f} ns")
        ends.append(falls[falls > rise[0]][0] - hold)
    return float(numpy.median(ends))


def dtc_code(channel, gain, edge):
    """Code that the accumulator sets for reference edge k: residue times gain over 4, rounded."""
    if edge == 0:
        code = (gain + 2) >> 2
    else:
        residue = (1 << loop.FRAC_BITS) - (edge * channel.frac) % (1 << loop.FRAC_BITS)
        code = (residue * gain + (1 << 25)) >> 26
    return min(code, 1023)


class LoopFigures:
    """The figures that the model's sampled loop reads, from this bench's own runs at the corner.

    The equilibrium run gives the detector's curve as vtune steps across the Gm pulse. The charge
    is C2 times that step, because R1 C2 (12.6 ns) leaves nearly all of it on C2 over the pulse
    and its averaging window of about 1 ns. The pulse delay runs from the hold edge to the start of
    the pulse, as in the model's own parameters.
    """

    def __init__(self, errors, steps, e0, pulse_delay, pulse_width):
        errors, steps = numpy.asarray(errors, dtype=float), numpy.asarray(steps, dtype=float)
        if errors.ndim != 1 or errors.shape != steps.shape or errors.size < 2:
            raise loop.BenchError(f"{errors.size} probe errors against {steps.size} charges, at least 2 pairs needed")
        if not (numpy.all(numpy.isfinite(errors)) and numpy.all(numpy.isfinite(steps))):
            raise loop.BenchError("a probe error or charge is not a number")
        order = numpy.argsort(errors)
        self.detector_error = errors[order] - e0
        self.detector_charge_table = loop.FILTER[2] * steps[order]
        self.f_ref = loop.F_REF
        self.pulse_delay, self.gm_pulse = pulse_delay, pulse_width
        self.filter_r1, self.filter_c1, self.filter_c2 = loop.FILTER

    def detector_charge(self, error):
        return float(numpy.interp(error, self.detector_error, self.detector_charge_table))


def model_errors(figures, kvco, f_vco, start, frequency_error, cycles, step_at, step=STEP):
    """Sampling error against e0 of each cycle in the model's sampled loop, from the transistors'
    start error and frequency error, with the reference stepped from cycle step_at on."""
    from sspll import model

    sampled = model.SampledLoop(figures, f_vco, kvco)
    drift = frequency_error / f_vco * loop.T_REF
    state = numpy.array([0.0, 0.0, start])
    errors = numpy.empty(cycles)
    for k in range(cycles):
        errors[k] = state[2] + (step if k >= step_at else 0.0)
        state = sampled.period(state, figures.detector_charge(errors[k]))
        state[2] += drift
    return errors


def model_error_pct(measured, modelled, step=STEP):
    """Largest difference of two error sequences as a share of the step, in percent."""
    measured, modelled = numpy.asarray(measured, dtype=float), numpy.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size == 0:
        raise loop.BenchError(f"{measured.size} measured errors against {modelled.size} modelled")
    if not (numpy.all(numpy.isfinite(measured)) and numpy.all(numpy.isfinite(modelled))):
        raise loop.BenchError("an error of the comparison is not a number")
    return float(100 * numpy.max(numpy.abs(measured - modelled)) / abs(step))


# pll_ctrl's power until the flow reports it
# Energies a reference cycle from the kit's typical library (1.20 V, 25 C, least input slew): a
# flip-flop's clock pin takes 0.031 pJ (sg13g2_dfrbp_1), its 2.8 fF pin and 2 fF of clock wire
# 0.007 pJ, and its output switches a quarter of the cycles at 0.082 pJ (0.077 pJ inside and
# 7 fF of load). A gate's output switches a quarter of the cycles at 0.008 pJ, 0.003 pJ inside
# (NAND2 0.002, XOR2 0.005, MUX2 0.009 pJ, weighted by yosys's mix) and 7 fF of load.
SYNTHESIS_LOG = loop.ROOT / "build/rtl/pll_ctrl_synth.log"
FLOP_ENERGY = 0.058e-12
GATE_ENERGY = 0.002e-12


class ControllerPower:
    def __init__(self, cells, power):
        self.cells, self.power = cells, power


def controller_power(log=SYNTHESIS_LOG):
    """Estimated supply power of pll_ctrl at the reference rate, from yosys's cell count of its
    synthesis (make rtl) and the per-cell energies above."""
    if not Path(log).exists():
        raise loop.BenchError(f"{log} is missing: run `make rtl` first")
    cells = measure.synthesis_cells(Path(log).read_text())
    power = measure.logic_power(cells, FLOP_ENERGY, GATE_ENERGY, loop.F_REF)
    return ControllerPower(sum(cells.values()), power)


def main():
    corner, channel = loop.Corner(), loop.Channel(RATIO)

    # The top level is copied with the netlist that signoff made at the start, so that every deck
    # of the run sees the same blocks.
    top = corner.dir / "pll_top.spice"
    shutil.copyfile(loop.ROOT / "blocks/pll.spice", top)
    loop.PLL_TOP = top

    # presets at this corner
    band, vtune, points = loop.presets(corner, channel)
    slope = loop.kvco(points, vtune)
    # The gain is the one that dtc_cal reaches, the DTC's least-squares slope over one period. The
    # slope between codes 0 and 512 was about 3 % off it, and the error stepped by 3.5 to 5.8 ps
    # at each wrap of the residue.
    # The DTC deck and the free oscillator's band and start runs share no node or file, so they run
    # side by side.
    servo = loop.ServoDrift()
    (gain, lsb, delay_0, _), (band, start, vtune, guide) = parallel.run(
        lambda: loop.dtc_transfer(corner, channel, DTC_STEP, servo),
        lambda: free_start(corner, channel, band, vtune, slope))
    last = LOCK_EDGE + IN_LOCK + CORRECTION - 1
    # the last sample follows its edge by the reference path's delay at up to one period's code
    reach = delay_0 + channel.t_vco + 0.5e-9
    t_stop = loop.reference_edges(last + 1, step_at=LOCK_EDGE + IN_LOCK, step=STEP)[-1] + reach + TAIL

    # free oscillator: drift over the burst's length
    free = Drift(corner, band, vtune, start, guide, last + 1, t_stop)

    # detector's tank load and lock sample at this corner
    vtune, timing, f_free = detector_trim(corner, channel, band, vtune, start, free, slope)

    # first edges: the lock edge's sample on a rising crossing
    # The loop's reference reaches ref_d through the receiver and the DTC at the accumulator's
    # code, the delay that the DTC bench measured.
    code_delay = lambda k: lsb * dtc_code(channel, gain, k)
    nominal = loop.reference_edges(LOCK_EDGE + 1)[-1] + delay_0 + code_delay(LOCK_EDGE) + timing.aperture
    shift = timing.crossing - nominal
    # The loop's samples then fall where the timing run's did, with the same kicks on the tank.
    # An edge 0 before the reference source's first ramp is moved on by whole tank periods.
    while loop.FIRST_EDGE + shift < EARLIEST_EDGE:
        shift += 1 / f_free

    # lock edge on the loop itself, the burst's own deck up to the lock sample
    # The loop's receiver, DTC and pulser put its hold edge some 40 ps from where the DTC bench and
    # the timing run predict (typical), so one short run of the loop measures it. Its hold edge is
    # then moved to the crossing plus the hold lag that the timing run saw, which does not rest on
    # a held sample far from the crossing.
    # The loop decks start from the DTC deck's servo run at its 12 ps step. The same 12 cycles at
    # 5 ps left the servo 0.030 mV and the receiver's coupled node and mean within 3 uV of it at
    # the fast corner (commit 3987c75), and saved a run of 95 s.
    common = dict(channel=channel, band=band, vtune=vtune, gain=gain, top=top, step=TIME_STEP,
                  servo_step=DTC_STEP, start=start.at(vtune), transistor_tolerance=True)
    flags = {}

    def loop_run(label, title, edges, t_stop, drift=True):
        deck = corner.dir / f"{label}.sp"
        raw = loop.loop_deck(corner, deck, title=title, edges=edges, t_stop=t_stop,
                             gm_on=edges[LOCK_EDGE] - 1e-9, **common)
        text = loop.ngspice(deck, deck.with_suffix(".log"))
        data = read_raw(raw)
        flags[label] = loop.logic_flags(text)
        if drift:
            servo.add(label, data.time, data[loop.SERVO], [edge for edge in edges if edge < t_stop])
        return data, text

    edges = loop.reference_edges(LOCK_EDGE + 1, shift)
    predicted = edges[-1] + delay_0 + code_delay(LOCK_EDGE) + timing.hold - timing.instant + timing.aperture
    align, _ = loop_run("burst_align", "Transistor loop up to the lock sample", edges, predicted + 0.3e-9,
                        drift=False)
    hold = hold_edges(align, corner.vdd, [edges[LOCK_EDGE]])[0]
    hold_delay = hold - edges[LOCK_EDGE] - code_delay(LOCK_EDGE)
    zeros = rising_zeros(align)
    # The loop's sampler lags its hold edge by more than the timing run's (23 against 14 ps at
    # typical), so the loop's own lag serves once its sample lies near a crossing.
    lag = timing.hold - timing.crossing
    instant = lock_instant(align, hold, HELD_NEAR)
    if instant is not None:
        lag = hold - instant
    shift += zeros[numpy.argmin(numpy.abs(zeros - (hold - lag)))] + lag - hold
    if loop.FIRST_EDGE + shift < EARLIEST_EDGE:
        shift += 1 / f_free

    # equilibrium on the burst's own deck: the lock sample, then the probes
    # The tank's crossings do not move with the reference until its first sample.
    edges = loop.reference_edges(LOCK_EDGE + 1, shift)
    edges = probe_edges(edges, zeros, f_free, hold_delay, lag, code_delay)
    data, _ = loop_run("burst_equilibrium", "Transistor loop: detector charge against sampling error", edges,
                       edges[-1] + hold_delay + code_delay(len(edges) - 1) + TAIL)
    equilibrium = Equilibrium(data, edges, corner.vdd, f_free)
    e0 = equilibrium.e0
    (corner.dir / "burst_equilibrium.txt").write_text(
        "".join(f"{e * 1e12:.3f} {q * 1e3:.4f}\n" for e, q in zip(equilibrium.errors, equilibrium.charges)))
    if equilibrium.lock_phase is None:
        raise loop.BenchError("the lock sample of the equilibrium run lies too far from a crossing to place e0")
    shift += e0 - equilibrium.lock_phase
    if loop.FIRST_EDGE + shift < EARLIEST_EDGE:
        shift += 1 / f_free

    # burst with the step and without it, from the same start, up to the end of the last Gm
    # pulse's window; the two runs are independent and run side by side
    stepped = loop.reference_edges(last + 1, shift, step_at=LOCK_EDGE + IN_LOCK, step=STEP)
    unstepped = loop.reference_edges(last + 1, shift)
    t_stop = (stepped[-1] + hold_delay + code_delay(last) + equilibrium.pulse_after_hold + channel.t_vco
              + END_MARGIN)
    gm_on = stepped[LOCK_EDGE] - 1e-9
    (data, text), (quiet, _) = parallel.run(
        lambda: loop_run("burst", "Transistor burst with a 10 ps reference step", stepped, t_stop),
        lambda: loop_run("burst_unstepped", "Transistor burst without the step", unstepped, t_stop - STEP))
    usage = loop.read_figures(text, ["Transient timepoints", "Circuit Equations"])
    result = loop.sampling(data, corner, channel, stepped, LOCK_EDGE, last)
    reference = loop.sampling(quiet, corner, channel, unstepped, LOCK_EDGE, last)
    loop.print_flags(flags["burst"])
    for label, found in flags.items():
        counts = {"burst": result, "burst_unstepped": reference}.get(label)
        slipped = counts is not None and measure.count_faults(counts.counts, counts.expected).size > 0
        loop.check_lock(found, label, slipped)

    # the loop's own start frequency against the timing run's over the same window
    start_error = early_frequency(data) - timing.early + f_free - channel.f_vco

    # the ten cycles after the step, each with the Gm pulse that follows its sample
    after = slice(IN_LOCK, IN_LOCK + CORRECTION)
    arriving = slice(IN_LOCK - 1, IN_LOCK - 1 + CORRECTION)
    charges, width = gm_pulse_charges(data, corner.vdd, result.instants[after], channel.t_vco)
    faults = measure.lock_faults(result.counts[arriving], result.expected[arriving], result.errors[after], charges,
                                 offset=e0)

    # the model's sampled loop on this corner's detector curve, Kvco and filter, from the same start
    # Both sides compare the step's response alone, the stepped run less the unstepped one cycle by
    # cycle, so that a disturbance common to both transistor runs drops out. The model's two runs
    # start from the preparation's error and frequency, not from the unstepped run's trajectory. Kvco is
    # the oscillator bench's slope at the preset band, held inside its tuning points. A comparison
    # that can't be made leaves model_error_pct out, so that its row fails while the lock figures
    # still print.
    kvco = loop.kvco(points, min(max(vtune, points[0][0]), points[-1][0]))
    response = measure.step_response(result.errors, reference.errors)
    try:
        figures = LoopFigures(equilibrium.errors, equilibrium.charges, e0,
                              equilibrium.pulse_after_hold - width, width)
        start_at = reference.errors[0] - e0
        modelled = (model_errors(figures, kvco, channel.f_vco, start_at, start_error, IN_LOCK + CORRECTION, IN_LOCK)
                    - model_errors(figures, kvco, channel.f_vco, start_at, start_error, IN_LOCK + CORRECTION, IN_LOCK,
                                   step=0.0))
        model_error = model_error_pct(response[after], modelled[after])
    except (ImportError, AttributeError, ValueError, loop.BenchError) as failure:
        print(f"burst: no model comparison: {failure}", file=sys.stderr)
        modelled, model_error = [], None

    analog = measure.supply_power(data.time, data["i(vdd)"], corner.vdd, gm_on, data.time[-1])
    logic = measure.supply_power(data.time, data["i(vddd)"], corner.vdd, gm_on, data.time[-1])
    controller = controller_power()

    (corner.dir / "burst_cycles.txt").write_text(
        "".join(f"{k + LOCK_EDGE} {e * 1e12:.3f} {(e - e0) * 1e12:.3f}\n" for k, e in enumerate(result.errors))
        + "".join(f"charge {k + LOCK_EDGE + IN_LOCK} {q * 1e3:.4f}\n" for k, q in enumerate(charges)))
    (corner.dir / "burst_model.txt").write_text(
        "".join(f"{k + LOCK_EDGE} {(r - e0) * 1e12:.3f} {s * 1e12:.3f} {m * 1e12:.3f}\n"
                for k, (r, s, m) in enumerate(zip(reference.errors, response, modelled))))
    print(f"band = {band}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"dtc_gain = {gain}")
    print(f"free_mhz = {f_free / 1e6:.3f}")
    print(f"drift_mhz = {free.drift / 1e6:.3f}")
    print(f"start_error_mhz = {start_error / 1e6:.3f}")
    print(f"e0_ps = {e0 * 1e12:.3f}")
    print(f"gm_slope_mv_per_ps = {equilibrium.slope * 1e-9:.4f}")
    print(f"probe_span_ps = {equilibrium.errors.min() * 1e12:.2f} to {equilibrium.errors.max() * 1e12:.2f}")
    print(f"start_error_ps = {(result.errors[0] - e0) * 1e12:.3f}")
    print(f"step_error_ps = {(result.errors[IN_LOCK] - e0) * 1e12:.3f}")
    print(f"end_error_ps = {(result.errors[-1] - e0) * 1e12:.3f}")
    print(f"unstepped_span_ps = {(reference.errors.max() - reference.errors.min()) * 1e12:.3f}")
    print(f"pulse_ns = {width * 1e9:.3f}")
    print(f"lock_faults = {faults.size}")
    print(f"model_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    if model_error is not None:
        print(f"model_error_pct = {model_error:.2f}")
    print(f"analog_mw = {analog * 1e3:.3f}")
    print(f"logic_mw = {logic * 1e3:.3f}")
    print(f"logic_cells = {controller.cells}")
    print(f"logic_power_mw = {controller.power * 1e3:.3f}")
    print("logic_power_mw: an estimate from yosys's cell count and the kit library's energies")
    print(f"power_mw = {(analog + logic + controller.power) * 1e3:.3f}")
    print(f"main_points = {usage['Transient timepoints']:.0f}")
    print(f"main_equations = {usage['Circuit Equations']:.0f}")
    servo.check()


if __name__ == "__main__":
    cost.report_at_exit()
    try:
        main()
    except (loop.BenchError, measure.MeasureError, ValueError, KeyError, IndexError) as failure:
        print(f"burst: {failure}", file=sys.stderr)
        sys.exit(1)
