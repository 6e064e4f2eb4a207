"""Twelve reference cycles on transistors alone, started in lock, with a 10 ps step of the reference edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy

import loop
from sspll import measure
from sspll.raw import read_raw

RATIO = 30.72
STEP = 10e-12
LOCK_EDGE = 1               # first sample in lock; the kicked oscillator settles within 4 ns
IN_LOCK = 2                 # cycles before the step
CORRECTION = 10             # cycles after it


def main():
    corner, channel = loop.Corner(), loop.Channel(loop.channel_ratio(sys.argv[1:], RATIO))

    # presets at this corner
    band, vtune, points = loop.presets(corner, channel)
    lsb, _ = loop.dtc_lsb(corner)
    gain = round(4 * channel.t_vco / lsb)
    top = loop.ROOT / "blocks/pll.spice"
    common = dict(channel=channel, band=band, vtune=vtune, gain=gain, top=top)

    # start in lock on the free oscillator
    # The loop's tank carries more wiring than the oscillator bench's, so the offset between
    # the two is measured here, and the band steps as the sequencer would once vtune leaves
    # its window.
    tuning = {"points": points}

    def retune(settings, error):
        vtune, band = settings["vtune"], settings["band"]
        offset = channel.f_vco + error - loop.interpolate(tuning["points"], vtune)
        vtune -= error / loop.kvco(tuning["points"], vtune)
        if not loop.VTUNE_WINDOW[0] <= vtune <= loop.VTUNE_WINDOW[1]:
            band += -1 if vtune > loop.VTUNE_WINDOW[1] else 1
            tuning["points"], vtune = loop.tuning_fit(band, channel.f_vco - offset)
        return {**settings, "vtune": vtune, "band": band}

    common, shift = loop.start_in_lock(corner, "burst", common, retune, LOCK_EDGE)

    # burst: in lock, the step, then the correction
    last = LOCK_EDGE + IN_LOCK + CORRECTION
    edges = loop.reference_edges(last + 1, shift, step_at=LOCK_EDGE + IN_LOCK, step=STEP)
    t_stop = edges[-1] + 3e-9
    gm_on = edges[LOCK_EDGE] - 1e-9
    deck = corner.dir / "burst.sp"
    raw = loop.loop_deck(corner, deck, title="Transistor burst with a 10 ps reference step", edges=edges,
                         t_stop=t_stop, gm_on=gm_on, **common)
    loop.ngspice(deck, deck.with_suffix(".log"))
    data = read_raw(raw)
    result = loop.sampling(data, corner, channel, edges, LOCK_EDGE, last)

    # the ten cycles after the step, each with the Gm pulse that follows its sample
    time = data.time
    rises = measure.crossings(time, data["xpll.pulse"], corner.vdd / 2, "rising", minimum=2)
    falls = measure.crossings(time, data["xpll.pulse"], corner.vdd / 2, "falling", minimum=2)
    after = slice(IN_LOCK, IN_LOCK + CORRECTION)
    arriving = slice(IN_LOCK - 1, IN_LOCK - 1 + CORRECTION)
    pulses = numpy.array([rises[rises > t][0] for t in result.instants[after]])
    width = float(numpy.median([falls[falls > t][0] - t for t in pulses]))
    charges = measure.gm_charges(time, data["vtune"], pulses, width, average=channel.t_vco)
    faults = measure.lock_faults(result.counts[arriving], result.expected[arriving],
                                 result.errors[after], charges)
    power = measure.supply_power(time, data["i(vdd)"], corner.vdd, gm_on, time[-1])

    (corner.dir / "burst_cycles.txt").write_text(
        "".join(f"{k + LOCK_EDGE + IN_LOCK} {e * 1e12:.3f} {q * 1e3:.4f}\n"
                for k, (e, q) in enumerate(zip(result.errors[after], charges))))
    print(f"band = {common['band']}")
    print(f"vtune_preset_v = {common['vtune']:.4f}")
    print(f"dtc_gain = {gain}")
    print(f"pulse_ns = {width * 1e9:.3f}")
    print(f"step_error_ps = {result.errors[IN_LOCK] * 1e12:.3f}")
    print(f"lock_faults = {faults.size}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError, ValueError, KeyError, IndexError) as failure:
        print(f"burst: {failure}", file=sys.stderr)
        sys.exit(1)
