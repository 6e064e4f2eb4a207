#!/usr/bin/env python3
"""Tuning range and gain of the LC oscillator with its coil and output buffer."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sspll import cost  # noqa: E402

BANDS = 32
BITS = 5
VTUNE_LOW = 0.25
VTUNE_HIGH = 0.95
KVCO_LOW = 0.35
KVCO_HIGH = 0.85
VTUNE_CENTRE = 0.6
LOCK_GHZ = 4.8

# Undamped trap at 2.5 ps reads within 0.03 % of the same point at 1.5 ps. After the kick the
# frequency falls by about 0.7 % over 4 ns as the amplitude grows to its limit, so the window opens
# at 4.5 ns, where four points read within 0.03 % of the last 10 ns of 50 ns runs.
STEP = 2.5e-12
STOP = 6e-9
SETTLE = 4.5e-9
KICK = 8e-3
MIN_CROSSINGS = 5
MIN_AMPLITUDE = 0.1

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BenchError(Exception):
    pass


def setting(name):
    if name not in os.environ:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return os.environ[name]


UNUSED_BIAS = ("dtc", "pulser", "gm", "mmd", "cp", "vtmon", "refreg")


def bias_block(unused):
    """The bias block enabled through a kit buffer, each of the unused outputs into a diode load."""
    return ["vbias_en bias_level 0 {vdd}",
            "xbuf_bias_en bias_en bias_level vddd 0 sg13g2_buf_1",
            "xbias bias_en ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd 0 bias",
            *[f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u" for name in unused]]


def circuit(stdcell_path, header=None):
    """The oscillator deck's circuit, on the corner's header or on header (another temperature)."""
    lines = [
        "Oscillator with coil, output buffer and estimated loads",
        f".include {header or setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        f".include {stdcell_path}",
        "",
        "* supplies",
        "vsup vdd 0 {vdd}",
        "vdig vddd 0 {vdd}",
        "",
        "* bias block, each output that this deck does not use into a diode load",
        *bias_block(UNUSED_BIAS),
        "",
        "* band bits through kit buffers",
    ]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"vbit_{bit} level_{bit} 0 dc 0")
        lines.append(f"xbuf_{bit} band_{bit} level_{bit} vddd 0 sg13g2_buf_1")
    lines += [
        "",
        "* tuning voltage through the loop filter estimate, R1 then C2 at the pin",
        "vtune_source tune_source 0 dc 0.6",
        "rfilter tune_source vtune 2.1k",
        "cfilter vtune 0 6p",
        "",
        "* oscillator, coil and buffer",
        "xvco tank_p tank_n vtune band_4 band_3 band_2 band_1 band_0 ib_vco vdd 0 vco",
        "xcoil tank_p tank_n 0 coil",
        "xbuf tank_p tank_n out_p out_n div_p div_n ib_outbuf vdd 0 outbuf",
        "",
        "* sampler, tracking, with its dummy holding, and the Gm and slicer gates as its load",
        "vhold hold 0 0",
        "vhold_b hold_b 0 {vdd}",
        "xsampler tank_p tank_n hold hold_b vs_p vs_n vdd 0 sampler",
        "cvs_p vs_p 0 10f",
        "cvs_n vs_n 0 10f",
        "",
        "* tank wires to the sampler and buffer, estimated before layout",
        "cwire_p tank_p 0 15f",
        "cwire_n tank_n 0 15f",
        "",
        "* converter load",
        "cout_p out_p 0 200f",
        "cout_n out_n 0 200f",
        "",
        "* divider first CML cell estimate",
        "cdiv_p div_p 0 15f",
        "cdiv_n div_n 0 15f",
        "",
        "* start-up kick",
        "* A short current pulse starts the tank from its natural operating point. An .ic on the tank",
        "* would charge the varactor coupling capacitors unevenly, and their 30 ns recovery pulls the",
        "* frequency during the measurement.",
        f"ikick tank_n tank_p pulse(0 {KICK:g} 10p 20p 20p 60p 1)",
        "",
    ]
    return lines


def control(points, folder, vdd, step=STEP):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap noinit"]
    for index, (band, vtune) in enumerate(points):
        lines.append("")
        lines.append(f"* point {index}, band {band}, vtune {vtune}")
        for bit in range(BITS):
            level = vdd if (band >> bit) & 1 else 0.0
            lines.append(f"alter vbit_{bit} dc={level}")
        lines.append(f"alter vtune_source dc={vtune}")
        lines.append(f"tran {step} {STOP} 0 {step}")
        lines.append(f"wrdata {folder / f'point_{index}.txt'} v(tank_p)-v(tank_n) v(out_p) v(out_n) v(div_p) v(div_n) i(vsup)")
        lines.append("destroy all")
    lines += ["", "rusage all", "quit", ".endc", ".end"]
    return lines


def read_table(path, width=7, stop=STOP):
    """Columns of a wrdata file written with a single time scale and vector names."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    text = path.read_text().split("\n")
    rows = [line.split() for line in text[1:] if line.strip()]
    if len(rows) < 100:
        raise BenchError(f"{path.name} holds {len(rows)} rows")
    if any(len(row) != width for row in rows):
        raise BenchError(f"{path.name} has rows without {width} columns")
    try:
        columns = [[float(value) for value in column] for column in zip(*rows)]
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    if columns[0][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path.name} ends at {columns[0][-1] * 1e9:.3f} ns")
    return columns


def rising_crossings(time, signal, start):
    """Times where the signal rises through zero after start, interpolated."""
    crossings = []
    for i in range(1, len(time)):
        if time[i - 1] < start:
            continue
        if signal[i - 1] < 0 <= signal[i]:
            fraction = -signal[i - 1] / (signal[i] - signal[i - 1])
            crossings.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return crossings


def frequency(time, signal, start):
    crossings = rising_crossings(time, signal, start)
    if len(crossings) < MIN_CROSSINGS:
        raise BenchError(f"{len(crossings)} rising crossings after {start * 1e9:.1f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]), crossings[0], crossings[-1]


def window(time, signal, first, last):
    return [value for t, value in zip(time, signal) if first <= t <= last]


def peak(values):
    return (max(values) - min(values)) / 2


def average(time, signal, first, last):
    """Time average by the trapezoid rule between two crossings."""
    area = 0.0
    for i in range(1, len(time)):
        if time[i - 1] >= first and time[i] <= last:
            area += (signal[i] + signal[i - 1]) / 2 * (time[i] - time[i - 1])
    return area / (last - first)


def measure(path):
    time, differential, out_p, out_n, div_p, div_n, current = read_table(path)
    f, first, last = frequency(time, differential, SETTLE)
    amplitude = peak(window(time, differential, first, last))
    if amplitude < MIN_AMPLITUDE:
        raise BenchError(f"{path.name}: amplitude {amplitude:.3f} V, no oscillation")
    return {
        "f_ghz": f / 1e9,
        "amplitude_v": amplitude,
        "supply_ma": -average(time, current, first, last) * 1e3,
        "out_swing_v": 2 * min(peak(window(time, out_p, first, last)), peak(window(time, out_n, first, last))),
        "div_swing_v": 2 * min(peak(window(time, div_p, first, last)), peak(window(time, div_n, first, last))),
        "div_common_v": (average(time, div_p, first, last) + average(time, div_n, first, last)) / 2,
    }


def simulate(points, name, header=None, step=STEP):
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    stdcell_path = Path(setting("PDK_ROOT"), STDCELLS)
    if not stdcell_path.exists():
        raise BenchError(f"{stdcell_path} is missing")
    for old in folder.glob("point_*.txt"):
        old.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(circuit(stdcell_path, header) + control(points, folder, vdd, step)) + "\n")
    run_deck(deck, folder / f"{name}.log")
    return [measure(folder / f"point_{index}.txt") for index in range(len(points))]


def run_deck(deck, log):
    """ngspice on deck, failing on a non-zero exit, an error line or a stalled step."""
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.split("\n")
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")


def overlap(low, high):
    """Smallest overlap of adjacent bands as a share of the narrower band, in percent."""
    worst = None
    for band in range(len(low) - 1):
        faster = sorted((low[band], high[band]))
        slower = sorted((low[band + 1], high[band + 1]))
        shared = min(faster[1], slower[1]) - max(faster[0], slower[0])
        narrower = min(faster[1] - faster[0], slower[1] - slower[0])
        if narrower <= 0:
            raise BenchError(f"band {band} or {band + 1} does not tune")
        share = 100 * shared / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def coverage():
    sweep = [(band, vtune) for band in range(BANDS) for vtune in (VTUNE_LOW, VTUNE_HIGH)]
    results = simulate(sweep, "coverage")
    low = [results[2 * band]["f_ghz"] for band in range(BANDS)]
    high = [results[2 * band + 1]["f_ghz"] for band in range(BANDS)]
    for band in range(BANDS):
        print(f"# band {band:2d}: {low[band]:.4f} to {high[band]:.4f} GHz", file=sys.stderr)

    centres = [(low[band] + high[band]) / 2 for band in range(BANDS)]
    lock_band = min(range(BANDS), key=lambda band: abs(centres[band] - LOCK_GHZ))
    gain = simulate([(lock_band, KVCO_LOW), (lock_band, VTUNE_CENTRE), (lock_band, KVCO_HIGH)], "gain")
    kvco = (gain[2]["f_ghz"] - gain[0]["f_ghz"]) * 1e3 / (KVCO_HIGH - KVCO_LOW)
    lock = gain[1]

    print(f"# lock band {lock_band}, {lock['f_ghz']:.4f} GHz at vtune {VTUNE_CENTRE}", file=sys.stderr)
    print(f"fmin_ghz = {low[BANDS - 1]:.4f}")
    print(f"fmax_ghz = {high[0]:.4f}")
    print(f"overlap_pct = {overlap(low, high):.2f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"amplitude_v = {lock['amplitude_v']:.3f}")
    print(f"supply_ma = {lock['supply_ma']:.3f}")
    print(f"out_swing_v = {lock['out_swing_v']:.3f}")
    print(f"div_swing_v = {lock['div_swing_v']:.3f}")
    print(f"div_common_v = {lock['div_common_v']:.3f}")


def points(band, vtunes):
    results = simulate([(band, vtune) for vtune in vtunes], "points")
    for vtune, result in zip(vtunes, results):
        print(f"point band={band} vtune={vtune} f_ghz={result['f_ghz']:.4f} amplitude_v={result['amplitude_v']:.3f}")


def listed_points(text):
    """(band, vtune) pairs from "band:vtune,band:vtune"."""
    pairs = []
    for item in text.split(","):
        band, _, vtune = item.partition(":")
        if not band.strip().isdigit() or not 0 <= int(band) < BANDS or not vtune:
            raise BenchError(f"point {item!r} is not band:vtune with a band from 0 to {BANDS - 1}")
        pairs.append((int(band), float(vtune)))
    return pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="one band only, printing a point line for each vtune")
    parser.add_argument("--vtune", help="comma-separated tuning voltages for --band")
    parser.add_argument("--points", help="band:vtune pairs with commas between them, in one run")
    options = parser.parse_args()
    try:
        if options.points:
            pairs = listed_points(options.points)
            for (band, vtune), result in zip(pairs, simulate(pairs, "points")):
                print(f"point band={band} vtune={vtune} f_ghz={result['f_ghz']:.4f} "
                      f"amplitude_v={result['amplitude_v']:.3f}")
            return 0
        if options.band is None:
            coverage()
            return 0
        if not 0 <= options.band < BANDS or not options.vtune:
            raise BenchError("--band needs a band from 0 to 31 and --vtune a list")
        points(options.band, [float(value) for value in options.vtune.split(",")])
        return 0
    except (BenchError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
