"""Settling of the loop from a 10 ps phase error, behavioural oscillator and divider fitted at the corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop
from sspll import measure
from sspll.raw import read_raw

RATIO = 30.72
START_ERROR = 10e-12
SETTLE_TIME = 0.6e-6
WINDOW = 32                 # reference cycles at the end that the figure covers
LOCK_EDGE = 1               # first sample in lock; the kicked oscillator settles within 4 ns
STEP = 6e-12                # largest time step, 35 points a cycle of the behavioural tank


def main():
    corner, channel = loop.Corner(), loop.Channel(RATIO)

    # presets and fits at this corner
    band, vtune, points = loop.presets(corner, channel)
    fit, inductance, parasitic = loop.fit_oscillator(corner, points, step=STEP)
    lsb, _ = loop.dtc_lsb(corner)
    gain = round(4 * channel.t_vco / lsb)
    top = loop.settle_top(corner, fit)
    common = dict(channel=channel, band=band, vtune=vtune, gain=gain, top=top, behavioural=True, step=STEP,
                  extra_includes=[loop.BEHAVIOURAL / "vco_beh.spice"])

    # start in lock on the free oscillator
    # The fit holds the oscillator bench's load estimates, which the loop replaces by the real
    # sampler, buffer and wires, so the fixed tank capacitance is trimmed in the loop itself.
    def retune(settings, error):
        measured = channel.f_vco + error
        total = 1 / ((2 * math.pi * measured) ** 2 * inductance)
        fit["c0"] += total * ((measured / channel.f_vco) ** 2 - 1)
        return {**settings, "top": loop.settle_top(corner, fit)}

    common, shift = loop.start_in_lock(corner, "settle", common, retune, LOCK_EDGE)

    # settling run from the phase error
    cycles = LOCK_EDGE + int(SETTLE_TIME / loop.T_REF) + 1
    edges = loop.reference_edges(cycles, shift + START_ERROR)
    t_stop = edges[-1] + 3e-9
    deck = corner.dir / "settle.sp"
    raw = loop.loop_deck(corner, deck, title="Loop settling from a 10 ps phase step", edges=edges,
                         t_stop=t_stop, gm_on=edges[LOCK_EDGE] - 1e-9, **common)
    loop.ngspice(deck, deck.with_suffix(".log"))
    result = loop.sampling(read_raw(raw), corner, channel, edges, LOCK_EDGE, cycles - 1)

    (corner.dir / "settle_errors.txt").write_text(
        "".join(f"{k + LOCK_EDGE} {count} {e * 1e12:.3f}\n"
                for k, (count, e) in enumerate(zip([0, *result.counts], result.errors))))
    print(f"band = {band}")
    print(f"vtune_preset_v = {common['vtune']:.4f}")
    print(f"dtc_gain = {gain}")
    print(f"start_error_ps = {result.errors[0] * 1e12:.3f}")
    print(f"count_faults = {measure.count_faults(result.counts, result.expected).size}")
    print(f"lock_error_ps = {measure.largest_error(result.errors, last=WINDOW) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError, ValueError, KeyError, IndexError) as failure:
        print(f"settle: {failure}", file=sys.stderr)
        sys.exit(1)
