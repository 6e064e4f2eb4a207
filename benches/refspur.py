"""Reference spur of the locked loop, read from the transistor oscillator's own phase."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy
from numpy.polynomial import legendre

import burst
import loop
from sspll import cost, measure
from sspll.raw import read_raw

RATIO = 30.72
LOCK_EDGE = 2               # first sample in lock, after a period clear of the start-up
CYCLES = 9                  # reference cycles in lock
SKIPPED = 1                 # cycles before the window
GM_LEAD = 1e-9              # Gm enable ahead of edge 0, in the trims and in the loop run
SETTLING_ORDER = 3          # highest Legendre order of the slow phase fitted beside the harmonics
TIME_STEP = 8e-12
# The DTC deck and the servo's start run at the settle run's 12 ps, as for the burst at 6 ps.
SERVO_STEP = 12e-12
TRIM_TOLERANCE = 0.3e6      # about 4 ps of static error through the proportional path
TRIM_RUNS = 5
BAND_TRIES = 2
SAMPLE_TOLERANCE = 2e-12    # lock sample from its crossing in the last trim run
HOLD_LAG = 15e-12           # hold edge after the instant that it holds, 14 to 17 ps in the loop at typical
# The loop run takes the next trim's place from 1 MHz, because each of the five placed trims within
# 1.3 MHz in the refspur bench's record at 4bbedb7 (typical, fast, samples 3 to 5) was followed by a
# passing run.
NEAR_ERROR = 1e6
STOP_MARGIN = 0.4e-9        # later trims stop this long after the lock sample's read

# Blocks of the pll top level that the spur does not see: the divider, PFD and pump of the FLL,
# which is off in tracking, and the vtune monitor, with the kit cells that drive them.
LEFT_OUT = {"xmmd", "xpfd", "xcp", "xvtmon", "xbuf_div_rst", "xbuf_cp_en", "xbuf_cp_preset", "xbuf_wsel",
            "xbuf_vt_mode"} \
    | {f"xbuf_mod_{i}" for i in range(6)}
PORTS = (["ref_in", "coil_p", "coil_n", "out_p", "out_n", "bias_en"] + [f"band_{i}" for i in reversed(range(5))]
         + [f"code_{i}" for i in reversed(range(loop.DTC_BITS))]
         + ["trim_1", "trim_0", "gm_en"] + [f"slicer_trim_{i}" for i in reversed(range(6))]
         + ["ref_clk", "ref_clk_n", "sign", "vtune", "vdd", "vddd", "vss"])
# The pump's off leakage (under 1 nA) and the monitor's 1 um gates on vtune are left out, against
# the filter's 106 pF.
STAGE_LOADS = [
    "* next stages of the blocks left out",
    "cpfd_clock ref_d vss 2f ; PFD clock gates on ref_d, estimated",
    "xdivider_clock run run_n ref_d vdd vdd vdd vss sg13g2_dfrbp_1 ; the divider's release flip-flop",
    *(f"xload_{n} ib_{n} ib_{n} vss vss sg13_lv_nmos w=2u l=1u" for n in ("mmd", "cp", "vtmon")),
    "",
]
PROBES = ["coil_p", "coil_n", "vtune", "xpll.hold", "xpll.vs_p", "xpll.vs_n", loop.SERVO]


def spur_top(corner):
    """blocks/pll.spice without the FLL and the monitor, its tank loaded by the divider's input."""
    lines, dropped = [], set()
    for line in loop.PLL_TOP.read_text().splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if words[:2] == [".subckt", "pll"]:
            line = " ".join([".subckt", "spur_pll"] + PORTS)
        elif name.startswith(".ends"):
            lines += STAGE_LOADS + loop.divider_input()
            line = ".ends spur_pll"
        elif name in LEFT_OUT:
            dropped.add(name)
            continue
        elif name in ("cw_div_out", "cw_div_hold"):
            continue
        lines.append(line)
    if dropped != LEFT_OUT:
        raise loop.BenchError(f"blocks/pll.spice has no {', '.join(sorted(LEFT_OUT - dropped))}")
    path = corner.dir / "pll_spur.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# The logic's inputs from the FLL's blocks, which the deck leaves out, are tied low: no divider
# edge, no window flag and vtune inside the monitor's thresholds.
TIED_INPUTS = {name: "0" for name in ("div_clk", "early", "late", "vt_low", "vt_high")}
DRIVEN = [name for name in loop.DIGITAL_INPUTS if name in PORTS]


def spur_deck(corner, name, *, top, channel, band, vtune, gain, edges, t_stop, gm_on, start, step, servo=None):
    """The loop in tracking with the FLL off: reference through 50 ohm, pll_ctrl in tracking, and
    the coupling nodes and filter at the start that the free oscillator gives."""
    vdd = corner.vdd
    if not 0 < gm_on:
        raise loop.BenchError(f"the Gm enable at {gm_on * 1e9:.3f} ns lies before the run")
    ports = " ".join(p if p != "vss" else "0" for p in PORTS)
    probes = " ".join(f"v({p})" for p in PROBES)
    deck = corner.dir / f"{name}.sp"
    raw = deck.with_suffix(".raw")
    includes = "\n".join(f".include {p}" for p in [corner.header, corner.netlist, loop.STDCELLS, top])
    logic = loop.cosim_lines(channel, gain, band, gm_on, vdd, inputs=TIED_INPUTS, driven=DRIVEN)
    deck.write_text(f"""Reference spur of the locked loop
{includes}

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* The loop decks' operating point starts from gmin stepping, because Newton from the initial
* guess fails at the slow corner.
.option noopiter
.option klu

* reference through its source impedance
vref ref_src 0 pwl({loop.reference_pwl(edges, t_stop, vdd)})
rref ref_src ref_in {loop.REF_IMPEDANCE}

* synthesizer, coil and converter load
xpll {ports} spur_pll
xcoil coil_p coil_n 0 coil
cout_p out_p 0 {loop.OUT_LOAD:.3g}
cout_n out_n 0 {loop.OUT_LOAD:.3g}
cin_ref_clk ref_clk 0 {loop.LOGIC_INPUT_LOAD:.3g}
cin_ref_clk_n ref_clk_n 0 {loop.LOGIC_INPUT_LOAD:.3g}
cin_sign sign 0 {loop.LOGIC_INPUT_LOAD:.3g}
{logic}
* start in lock
.ic v(vtune)={vtune:.5f}
{loop.coupling_ic(start)}
{loop.reference_start(corner, SERVO_STEP)}
* start-up kick, as in the loop decks
ikick coil_n coil_p pulse(0 8m 10p 20p 20p 60p 1)

.control
set num_threads=1
* ngspice lowers trtol to 1 in a deck with XSPICE devices, here only the logic and its bridges,
* which doubled the time points, so the transistor decks' 7 is set back.
set xtrtol=7
save {probes}
tran {step:.3g} {t_stop:.6g} 0 {step:.3g}
write {raw} {probes}
eprint {" ".join(loop.MONITORS)}
rusage all
.endc
.end
""")
    text = loop.ngspice(deck, deck.with_suffix(".log"))
    loop.check_lock(loop.logic_flags(text), name)
    data = read_raw(raw)
    if servo is not None:
        servo.add(name, data.time, data[loop.SERVO], [edge for edge in edges if edge < t_stop])
    return data, text


def lock_sample(data, corner, edges):
    """Hold edges of every edge, and the lock sample's effective instant and its nearest rising
    crossing, or None for both where the held voltage lies beyond the tank's swing."""
    holds = loop.sample_edges(data, corner, edges)
    zeros = measure.crossings(data.time, data["coil_p"], 0.0, "rising", negative=data["coil_n"], minimum=2)
    try:
        instant = measure.effective_instants(data.time, data["coil_p"], data["coil_n"], data["xpll.vs_p"],
                                             data["xpll.vs_n"], holds[LOCK_EDGE:], loop.READ_DELAY)[0]
    except measure.MeasureError:
        return holds, None, None
    crossing = zeros[numpy.argmin(numpy.abs(zeros - instant))]
    return holds, instant, crossing


def trim(corner, channel, common, slope, step, reach, offset=0.0, shift=0.0, locked=None, points=None):
    """vtune and reference shift that put the oscillator of the spur deck on the channel with the
    lock edge's sample on a rising crossing.

    That period is the second of the run, because the tank runs 0.5 to 1.5 MHz faster from then on
    than over the first, whose sample lies up to 6 ps off the crossing and whose vtune still takes
    the varactors' onset step. Trimmed over the first period, the loop started that far from its
    own equilibrium and was still settling over the window. The Gm is enabled before edge 0, as in
    the loop run. A trim that ends with vtune outside vtmon's window returns after that run, so
    that the band steps at once.

    A short run of the oscillator alone from its operating point gives the coupling nodes' start
    and a first vtune. The frequency is then read over the reference period that ends at the lock
    sample, because the sampler's charge at reconnection moves the tank's phase by about 0.1 MHz a
    picosecond of sampling phase, and the trim only holds once both samples lie near the
    crossing. Each later run moves vtune along the secant of the last two, because the
    oscillator bench's Kvco is taken on other loads, and that secant is returned with the band,
    vtune, start, shift, last frequency error, the number of runs and the loop run where it served
    as the last trim. offset and shift are the vtune beyond the free oscillator's estimate and the
    reference shift that an earlier band's trim needed, so that the band steps on them.

    Once a run has its sample on the crossing and lies within NEAR_ERROR of the channel,
    locked(band, vtune, start, shift) runs the loop deck in place of the next trim, since its
    first three edges are the trim deck's. Its lock sample is judged as a trim's, and a miss makes
    it one more trim run, after which only trim decks follow.
    """
    vtune = common.pop("vtune")

    def onset_at(band):
        data, watched = loop.free_run(corner, f"refspur_onset{band}", band=band, vtune=vtune,
                                      stop=burst.SHORT_STOP, step=step)
        state = loop.onset_state(data, watched, burst.EARLY)
        return state.frequency - offset * slope, state

    # The trapezoidal lag of the tank at the loop's own step moves vtune by up to 0.1 V from the
    # oscillator bench's, so the band steps here as the sequencer would.
    common["band"], vtune, onset = loop.free_band(channel, common["band"], vtune, slope, onset_at)
    estimate = vtune - offset
    start = burst.Start(loop.coupling_start(onset.initial, onset), onset.tune_step)
    history = []
    near, lag = False, None
    for attempt in range(TRIM_RUNS):
        edges = loop.reference_edges(LOCK_EDGE + 1, shift)
        loop_run = None
        if near and locked is not None:
            loop_run = locked(common["band"], vtune, start.at(vtune), shift)
            data, locked = loop_run[0], None
        else:
            # The first run finds the hold edge's lag, and the later runs stop soon after its read.
            t_stop = edges[-1] + (reach if lag is None else lag + loop.READ_DELAY + STOP_MARGIN)
            # Each band keeps its own records, since a band step starts the count again.
            data, _ = spur_deck(corner, f"refspur_band{common['band']}_trim{attempt}", vtune=vtune, edges=edges, t_stop=t_stop,
                                gm_on=edges[0] - GM_LEAD, start=start.at(vtune), step=step, **common)
        holds, instant, crossing = lock_sample(data, corner, edges)
        lag = holds[LOCK_EDGE] - edges[LOCK_EDGE]
        measured = measure.phase_frequency(data.time, data["coil_p"], holds[LOCK_EDGE - 1], holds[LOCK_EDGE],
                                           negative=data["coil_n"])
        error = measured - channel.f_vco
        placed = instant is not None and abs(instant - crossing) < SAMPLE_TOLERANCE
        if placed and abs(error) <= TRIM_TOLERANCE:
            return (common["band"], vtune, start, shift + crossing - instant, error, attempt + 1, slope,
                    vtune - estimate, loop_run)
        history.append((vtune, measured))
        if len(history) > 1:
            (v0, f0), (v1, f1) = history[-2:]
            secant = (f1 - f0) / (v1 - v0) if abs(v1 - v0) > 1e-4 else 0.0
            if points is not None and secant:
                secant *= chord_ratio(points, v0, v1)
            if slope / 3 < secant < 3 * slope:
                slope = secant
        near = placed and abs(error) < NEAR_ERROR

        # vtune goes onto the channel even from inside the tolerance, because the shift that places
        # the sample also moves the frequency (0.14 MHz for 2 ps on mismatch sample 4 at 4bbedb7).
        vtune -= error / slope

        # A sample near a peak gives no instant, so the hold edge goes onto the crossing first.
        # The kick starts every run alike, so the crossings move in proportion to their time from it.
        if instant is None or abs(instant - crossing) > HOLD_LAG:
            instant = holds[LOCK_EDGE] - HOLD_LAG
            zeros = measure.crossings(data.time, data["coil_p"], 0.0, "rising", negative=data["coil_n"])
            crossing = zeros[numpy.argmin(numpy.abs(zeros - instant))]
        shift += crossing * measured / channel.f_vco - instant
        if not loop.VTUNE_WINDOW[0] <= vtune <= loop.VTUNE_WINDOW[1]:
            return common["band"], vtune, start, shift, error, attempt + 1, slope, vtune - estimate, None
    raise loop.BenchError(f"the oscillator is {error / 1e6:.2f} MHz off the channel, or its lock sample off the "
                          f"crossing, after {TRIM_RUNS} runs")


def chord_ratio(points, start, end):
    """The oscillator bench's tuning curve: its slope at end over its chord from start.

    A secant over a long step of vtune takes the curve's mean slope, while the next step needs its
    slope at end. The curve flattens above 0.75 V, where a secant from 0.61 to 0.81 V overshot the
    next by 41 % on mismatch sample 2 at 4bbedb7, and that chord's ratio took it within 2 %.
    """
    if not abs(end - start) > 0:
        raise loop.BenchError("a chord of the tuning curve needs two vtunes")
    volts = numpy.array([v for v, _, _ in points], dtype=float)
    frequencies = numpy.array([f for _, f, _ in points], dtype=float)
    if not (numpy.all(numpy.diff(volts) > 0) and numpy.all(numpy.diff(frequencies) > 0)):
        raise loop.BenchError("the tuning curve does not rise with vtune")
    chord = (numpy.interp(end, volts, frequencies) - numpy.interp(start, volts, frequencies)) / (end - start)
    return loop.kvco(points, end) / chord


def locked_modulation(time, signal, f_mod, start, stop, harmonics=1, negative=None, known=None,
                      order=SETTLING_ORDER):
    """Phase modulation at k * f_mod from the rising zero crossings, fitted beside the loop's own
    slow settling, and that settling's excursion over the window in seconds.

    The crossing times are fitted by least squares with a line, Legendre terms of order 2 to order
    in the window's time and a cosine and sine at each harmonic. The Legendre terms take up a
    settling phase whose time constant is not far below the window, which would otherwise leak
    into the first harmonic. They cannot take up a tone, because the window holds whole periods
    of f_mod and the fit is joint. known(t), a phase deviation in rad already accounted for, is
    taken out of the crossings before the fit.
    """
    if not (numpy.isfinite(f_mod) and f_mod > 0):
        raise measure.MeasureError(f"modulating frequency {f_mod} is not positive")
    if harmonics < 1:
        raise measure.MeasureError("at least one harmonic is needed")
    if order < 1:
        raise measure.MeasureError("the slow phase needs at least the line")
    edges = measure.crossings(time, signal, 0.0, "rising", negative, minimum=2)
    if not start < stop or start < edges[0] or stop > edges[-1]:
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the crossings "
                                   f"{edges[0]:.4g} to {edges[-1]:.4g} s")
    periods = (stop - start) * f_mod
    if periods < 2 - 1e-6:
        raise measure.MeasureError(f"the window holds {periods:.2f} periods of {f_mod:.4g} Hz, 2 needed")
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = numpy.arange(edges.size, dtype=float)
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    if numpy.any(numpy.diff(edges) > 1.5 * mean_period):
        raise measure.MeasureError("a rising crossing is missing from the window")
    if edges.size < 4 * (harmonics + order) * periods:
        raise measure.MeasureError(f"{edges.size} crossings are too few for {harmonics} harmonics and the "
                                   f"slow phase over {periods:.1f} periods")
    if known is not None:
        edges = edges + numpy.asarray(known(edges), dtype=float) * mean_period / (2 * numpy.pi)

    # line, slow phase and harmonics
    slow = legendre.legvander(2 * (edges - start) / (stop - start) - 1, order)[:, 2:]
    angle = 2 * numpy.pi * f_mod * numpy.outer(edges, numpy.arange(1, harmonics + 1))
    design = numpy.column_stack([numpy.ones_like(cycles), cycles, slow, numpy.cos(angle), numpy.sin(angle)])
    solution = numpy.linalg.lstsq(design, edges, rcond=None)[0]
    period = solution[1]
    settling = slow @ solution[2:order + 1]
    cosine = solution[order + 1:order + 1 + harmonics]
    sine = solution[order + 1 + harmonics:]

    # A crossing that comes late by tau is a phase lag of 2 pi tau / T.
    deviation = -2 * numpy.pi * (cosine - 1j * sine) / period
    found = measure.PhaseModulation(numpy.arange(1, harmonics + 1), numpy.abs(deviation), numpy.angle(deviation),
                                    float(period), int(edges.size))
    return found, float(settling.max() - settling.min()) if settling.size else 0.0


def harmonics_in_tank(channel, coil_q):
    """Harmonics of the reference inside the tank's bandwidth f / Q, at least the first."""
    return max(1, int(channel.f_vco / coil_q // loop.F_REF))


def spur_figures(data, corner, channel, edges, window, slope):
    """Lock check, sampling errors, vtune ripple and the tank's phase modulation over the window."""
    # lock over every cycle
    # The held voltage judges the lock, because the effective instant is the nearest crossing of the
    # held level, which jumps to the falling side once the hold edge lags the crossing by a
    # quarter period (about 52 ps after 24 ps of hold lag at the slow corner).
    result = loop.sampling(data, corner, channel, edges, LOCK_EDGE, LOCK_EDGE + CYCLES - 1)
    holds = numpy.asarray(loop.sample_edges(data, corner, edges[LOCK_EDGE:LOCK_EDGE + CYCLES]))
    tank = (data["coil_p"] - data["coil_n"])[(data.time >= window[0]) & (data.time <= window[1])]
    amplitude = (tank.max() - tank.min()) / 2
    held = numpy.interp(holds + loop.READ_DELAY, data.time, data["xpll.vs_p"] - data["xpll.vs_n"])
    errors = numpy.arcsin(numpy.clip(held / amplitude, -1, 1)) / (2 * numpy.pi * channel.f_vco)
    slips = measure.count_faults(result.counts, result.expected)
    if slips.size or numpy.max(numpy.abs(held)) > amplitude * numpy.sin(numpy.pi / 4):
        raise loop.BenchError(f"the loop left lock: {slips.size} wrong counts, held samples "
                              f"{held.min():.3f} to {held.max():.3f} V of a {amplitude:.3f} V swing")
    settled = errors[SKIPPED:]

    # vtune ripple at the reference and the tank's phase modulation
    ripple, ripple_phase = measure.tone(data.time, data["vtune"], loop.F_REF, *window)
    deviation = slope * ripple / loop.F_REF
    tuned = lambda t: deviation * numpy.sin(2 * numpy.pi * loop.F_REF * t + ripple_phase)
    harmonics = harmonics_in_tank(channel, float(corner_parameter("COIL_Q")))
    total, settling = locked_modulation(data.time, data["coil_p"], loop.F_REF, *window, harmonics=harmonics,
                                        negative=data["coil_n"])
    kicks, _ = locked_modulation(data.time, data["coil_p"], loop.F_REF, *window, harmonics=harmonics,
                                 negative=data["coil_n"], known=tuned)
    harmonic, spur = total.largest()
    return dict(errors=errors, settled=settled, total=total, kicks=kicks, ripple=ripple, deviation=deviation,
                harmonic=harmonic, spur=spur, settling=settling)


def time_step(argv):
    """The run's largest step, from a --step argument (in seconds) or the bench's own."""
    if "--step" not in argv:
        return TIME_STEP
    index = argv.index("--step")
    if index + 1 >= len(argv):
        raise loop.BenchError("--step needs a value")
    step = float(argv[index + 1])
    if not 1e-12 <= step <= 12e-12:
        raise loop.BenchError(f"a step of {step:g} s lies outside 1 to 12 ps")
    return step


def main():
    corner, channel = loop.Corner(), loop.Channel(RATIO)
    step = time_step(sys.argv[1:])
    top_copy = corner.dir / "pll_top.spice"
    top_copy.write_text(loop.PLL_TOP.read_text())
    loop.PLL_TOP = top_copy
    top = spur_top(corner)

    # presets: band, Kvco and DTC gain at this corner
    band, vtune, points = loop.presets(corner, channel)
    slope = loop.kvco(points, vtune)
    servo = loop.ServoDrift()
    gain, _, delay_0, _ = loop.dtc_transfer(corner, channel, SERVO_STEP, servo)
    # the lock sample follows its edge by the reference path at up to one period's code and the pulser
    reach = delay_0 + channel.t_vco + 1.5e-9

    # free oscillator on the channel, lock sample on a crossing
    # The spur deck runs some megahertz off the free oscillator with estimated detector loads, so a
    # trim that ends outside vtmon's window is made again with the band stepped on that offset.
    common = dict(top=top, channel=channel, band=band, vtune=vtune, gain=gain)

    def locked(band, tuned, start, shift):
        # A loop run that missed its lock sample keeps its record beside the one that follows.
        for old in corner.dir.glob("refspur.*"):
            old.replace(old.with_name(f"refspur_missed{old.suffix}"))
        edges = loop.reference_edges(LOCK_EDGE + CYCLES + 1, shift)
        window = edges[LOCK_EDGE + SKIPPED], edges[LOCK_EDGE + CYCLES]
        data, text = spur_deck(corner, "refspur", edges=edges[:LOCK_EDGE + CYCLES], t_stop=window[1] + 0.2e-9,
                               gm_on=edges[0] - GM_LEAD, start=start, step=step,
                               **{**common, "band": band, "vtune": tuned})
        return data, text, edges, window

    offset, shift = 0.0, 0.0
    for _ in range(BAND_TRIES):
        band, vtune, start, shift, trim_error, trim_runs, kvco, offset, loop_run = trim(
            corner, channel, {**common, "band": band}, slope, step, reach, offset, shift, locked=locked,
            points=points)
        if loop.VTUNE_WINDOW[0] <= vtune <= loop.VTUNE_WINDOW[1]:
            break
    else:
        raise loop.BenchError(f"the spur deck needs vtune {vtune:.3f} V, outside {loop.VTUNE_WINDOW}, "
                              f"after {BAND_TRIES} trims")
    slope = kvco

    # the loop in lock
    if loop_run is None:
        loop_run = locked(band, vtune, start.at(vtune), shift)
    data, text, edges, window = loop_run
    t_stop = window[1] + 0.2e-9
    servo.add("refspur", data.time, data[loop.SERVO], [edge for edge in edges[:LOCK_EDGE + CYCLES] if edge < t_stop])
    usage = loop.read_figures(text, ["Transient timepoints", "Circuit Equations"])
    flags = loop.logic_flags(text)

    found = spur_figures(data, corner, channel, edges, window, slope)

    errors, settled, total, kicks = found["errors"], found["settled"], found["total"], found["kicks"]
    ripple, deviation, harmonic, spur = found["ripple"], found["deviation"], found["harmonic"], found["spur"]
    (corner.dir / "refspur_cycles.txt").write_text(
        "".join(f"{k + LOCK_EDGE} {e * 1e12:.3f}\n" for k, e in enumerate(errors)))
    print(f"band = {band}")
    print(f"vtune_lock_v = {vtune:.4f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"dtc_gain = {gain}")
    print(f"trim_error_mhz = {trim_error / 1e6:.3f}")
    print(f"trim_runs = {trim_runs}")
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"settled_error_ps = {settled.mean() * 1e12:.3f}")
    print(f"error_spread_ps = {(settled.max() - settled.min()) * 1e12:.3f}")
    vtune_start = measure.window_mean(data.time, data["vtune"], window[0], window[0] + loop.T_REF, "vtune")
    vtune_end = measure.window_mean(data.time, data["vtune"], window[1] - loop.T_REF, window[1], "vtune")
    print(f"vtune_drift_mv = {(vtune_end - vtune_start) * 1e3:.3f}")
    print(f"settling_ps = {found['settling'] * 1e12:.3f}")
    for k, dbc in zip(total.harmonics, total.sideband_dbc()):
        print(f"spur_h{k}_dbc = {dbc:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"kick_dbc = {kicks.sideband_dbc()[harmonic - 1]:.2f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"ripple_dbc = {20 * numpy.log10(deviation / 2):.2f}")
    print(f"main_points = {usage['Transient timepoints']:.0f}")
    print(f"main_equations = {usage['Circuit Equations']:.0f}")
    loop.print_flags(flags)
    servo.check()


def corner_parameter(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise loop.BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


if __name__ == "__main__":
    cost.report_at_exit()
    try:
        main()
    except (loop.BenchError, measure.MeasureError, ValueError, KeyError, IndexError) as failure:
        print(f"refspur: {failure}", file=sys.stderr)
        sys.exit(1)
