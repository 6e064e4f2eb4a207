#!/usr/bin/env python3
"""Ends of the tuning range at vtmon's own accept thresholds."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402
import osc  # noqa: E402
from sspll import cost, measure  # noqa: E402

FASTEST_BAND = 0
SLOWEST_BAND = 31

# vtune ramp for the thresholds
# The comparators run on 2 uA tails, so the ramp is slow. Half the rate moved the thresholds by
# under 1 mV at fast and 125 C.
RAMP_START = 0.6
RAMP_TOP = 1.0
RAMP_BOTTOM = 0.2
RAMP_RATE = 0.05e6          # V/s, 50 mV a microsecond
HOLD = 2e-6                 # at the start, for the bias and the comparators
RAMP_STEP = 2e-9

# The check point runs again at half the step, and the two must agree this closely.
STEP_AGREEMENT_PCT = 0.05


BenchError = osc.BenchError


def ramp_times():
    """Corners of the vtune ramp: hold, up to the top, down to the bottom."""
    up = HOLD + (RAMP_TOP - RAMP_START) / RAMP_RATE
    down = up + (RAMP_TOP - RAMP_BOTTOM) / RAMP_RATE
    return [(0.0, RAMP_START), (HOLD, RAMP_START), (up, RAMP_TOP), (down, RAMP_BOTTOM)]


def monitor_deck(folder, stdcell_path):
    corners = ramp_times()
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in corners)
    stop = corners[-1][0]
    return "\n".join([
        "vtmon accept thresholds on a slow vtune ramp",
        f".include {osc.setting('SIGNOFF_HEADER')}",
        f".include {osc.setting('SIGNOFF_NETLIST')}",
        f".include {stdcell_path}",
        "",
        "* supplies",
        "vsup vdd 0 {vdd}",
        "vdig vddd 0 {vdd}",
        "",
        "* bias block, the outputs that vtmon does not use into diode loads",
        *osc.bias_block(("dtc", "pulser", "gm", "vco", "outbuf", "mmd", "cp", "refreg")),
        "",
        "* accept mode through a kit buffer",
        "vmode mode_level 0 0",
        "xbuf_mode mode mode_level vddd 0 sg13g2_buf_1",
        "",
        "* vtune through the filter's R1",
        f"vramp ramp 0 pwl({pwl})",
        "rfilter ramp vtune 2.1k",
        "cfilter vtune 0 6p",
        "xvtmon vtune mode low high ib_vtmon vdd 0 vtmon",
        "",
        "* the logic's input buffers as the flags' load",
        "xload_low low_in low vddd 0 sg13g2_buf_1",
        "xload_high high_in high vddd 0 sg13g2_buf_1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {RAMP_STEP} {stop:.6e} 0 {RAMP_STEP}",
        f"wrdata {folder / 'monitor.txt'} v(vtune) v(low) v(high)",
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def read_monitor(path):
    """Time, vtune, low and high from the monitor run's table."""
    return osc.read_table(path, width=4, stop=ramp_times()[-1][0])


def first_rise(time, signal, level, start, stop):
    """First time in [start, stop] at which signal rises through level, interpolated, or None."""
    found = [t for t in measure.crossings(time, signal, level, "rising", minimum=0) if start <= t <= stop]
    return found[0] if found else None


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{instant:.4g} s is outside the run")
    return float(np.interp(instant, time, signal))


def thresholds(time, vtune, low, high, vdd):
    """vtune at which high rises on the upward ramp and low rises on the downward ramp.

    Each flag must start the ramp released, so that a flag stuck high or a comparator that never
    trips fails the run rather than reading the ramp's first point.
    """
    (_, _), (hold, _), (top, _), (bottom, _) = ramp_times()
    half = vdd / 2
    for name, flag, start, stop in (("high", high, hold, top), ("low", low, top, bottom)):
        if value_at(time, flag, start) >= half:
            raise BenchError(f"{name} is already asserted at the start of its ramp")
    rise_high = first_rise(time, high, half, hold, top)
    rise_low = first_rise(time, low, half, top, bottom)
    if rise_high is None:
        raise BenchError(f"high never rose on the ramp up to {RAMP_TOP} V")
    if rise_low is None:
        raise BenchError(f"low never rose on the ramp down to {RAMP_BOTTOM} V")
    return value_at(time, vtune, rise_low), value_at(time, vtune, rise_high)


def measure_thresholds(folder, vdd):
    stdcell_path = Path(osc.setting("PDK_ROOT"), osc.STDCELLS)
    deck = folder / "monitor.sp"
    deck.write_text(monitor_deck(folder, stdcell_path))
    log = folder / "monitor.log"
    osc.run_deck(deck, log)
    time, vtune, low, high = read_monitor(folder / "monitor.txt")
    return thresholds(time, vtune, low, high, vdd)


def step_change_pct(coarse, fine):
    """Change of a frequency when the step is halved, in percent of the finer figure."""
    if not (coarse > 0 and fine > 0):
        raise BenchError(f"no step comparison from {coarse!r} and {fine!r}")
    return 100 * abs(coarse - fine) / fine


def main():
    try:
        folder = Path(osc.setting("SIGNOFF_DIR"))
        vdd = float(osc.setting("SIGNOFF_VDD"))
        low, high = measure_thresholds(folder, vdd)
        print(f"vtmon_low_v = {low:.4f}")
        print(f"vtmon_high_v = {high:.4f}")
        ends = osc.simulate([(FASTEST_BAND, high), (SLOWEST_BAND, low)], "ends")
        fine, = osc.simulate([(FASTEST_BAND, high)], "half_step", step=osc.STEP / 2)
        change = step_change_pct(ends[0]["f_ghz"], fine["f_ghz"])
        print(f"step_change_pct = {change:.4f}")
        if change > STEP_AGREEMENT_PCT:
            raise BenchError(f"band {FASTEST_BAND} moved {change:.3f} % when the step was halved, "
                             f"more than {STEP_AGREEMENT_PCT} %")
        print(f"fastest_at_high_ghz = {ends[0]['f_ghz']:.4f}")
        print(f"slowest_at_low_ghz = {ends[1]['f_ghz']:.4f}")
        return 0
    except (BenchError, ValueError) as error:
        print(f"accept bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
