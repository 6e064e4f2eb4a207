"""Divider count bench: the mmd on transistors, driven from the output buffer's divider tap."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sspll.measure import MeasureError, crossings  # noqa: E402
from sspll.raw import RawFileError, read_raw  # noqa: E402

INPUT_HZ = 5.3e9
INPUT_PERIOD = 1 / INPUT_HZ
TANK_PEAK_V = 0.8
TANK_SOURCE_OHM = 200
REFERENCE_PERIOD = 6.4e-9
# rst falls first about six input periods in, as a high half of the divider's input clock ends at
# the slow corner. After each run of moduli it is asserted again and falls a quarter and then half
# an input period later in the input's phase, because the first period depends on this phase (see
# the design failures).
RELEASE = 2.05e-9 - 5 * INPUT_PERIOD
HOLD = 0.6e-9
EDGE = 50e-12
# 30 points an input period give every period within 0.01 of an input period of a run at 50,
# at two thirds of its cost.
POINTS_PER_PERIOD = 30
TAIL = 1.2e-9
FIRST_TOLERANCE = 1.0

# Release phase in input periods and the moduli counted after it. Past the first of each run,
# every modulus of 29 to 32 is counted, and 31 and 32 follow each other as they do at ratios from
# 31 to 31.5, where 32 never repeats.
SEGMENTS = [
    (0.0, [30, 29]),
    (0.25, [32, 31, 31, 32]),
    (0.5, [29, 30]),
]


class BenchError(RuntimeError):
    """A run whose results cannot be judged."""


def expected_edges(release, sequence, period=INPUT_PERIOD):
    """Output edge times of a perfect divider released at release."""
    return release + period * np.cumsum(sequence)


def modulus_changes(release, sequence, period=INPUT_PERIOD, delay=REFERENCE_PERIOD / 2):
    """(time, modulus) pairs: the first modulus at the start, then each later one half a reference
    period after the expected edge that precedes the period before it."""
    edges = expected_edges(release, sequence, period)
    changes = [(0.0, sequence[0])]
    if len(sequence) > 1:
        changes.append((release + delay, sequence[1]))
    for index, modulus in enumerate(sequence[2:]):
        changes.append((edges[index] + delay, modulus))
    return changes


def bit_sources(changes, vdd, edge=EDGE):
    """One PWL source line for each modulus bit."""
    lines = []
    for bit in range(6):
        points = []
        level = (changes[0][1] >> bit) & 1
        points.append(f"0 {vdd * level}")
        for time, modulus in changes[1:]:
            new = (modulus >> bit) & 1
            if new != level:
                points.append(f"{time:.5e} {vdd * level}")
                points.append(f"{time + edge:.5e} {vdd * new}")
                level = new
        lines.append(f"vmod_{bit} mod_source_{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xmod_{bit} mod_{bit} mod_source_{bit} vdd_logic 0 sg13g2_buf_2")
    return lines


def count_errors(edges, release, sequence, period=INPUT_PERIOD, first_tolerance=FIRST_TOLERANCE):
    """Output periods of the wrong length, the first one measured from the release.

    A later period is wrong when it does not round to its modulus in input periods. The first one
    may lie within first_tolerance input periods of its modulus, because the release is not
    synchronous with the input. A missing period counts as wrong, and so does each edge beyond
    the sequence.
    """
    edges = np.asarray(edges, dtype=float)
    if not sequence:
        raise MeasureError("the sequence of moduli is empty")
    if not np.isfinite(release) or not np.all(np.isfinite(edges)):
        raise MeasureError("an edge or the release time is not a number")
    if edges.size and not np.all(np.diff(edges) > 0):
        raise MeasureError("output edges are not in time order")
    edges = edges[edges > release]
    if edges.size == 0:
        raise MeasureError("no output edge after the release")
    counts = np.diff(np.concatenate([[release], edges])) / period
    errors = 0
    for index, modulus in enumerate(sequence):
        if index >= counts.size:
            errors += 1
        elif index == 0:
            errors += abs(counts[0] - modulus) > first_tolerance
        else:
            errors += round(counts[index]) != modulus
    errors += max(counts.size - len(sequence), 0)
    return int(errors), counts


def schedule(segments, first_release=RELEASE, period=INPUT_PERIOD, hold=HOLD, tail=TAIL):
    """(assert, release, sequence) of each run, assert None for the first, whose rst starts high.

    Each later rst is asserted tail after the last expected edge of the run before and held for
    at least hold, and it falls at its own phase of the input after the first release.
    """
    if not segments:
        raise MeasureError("no release is scheduled")
    runs = []
    start = None
    for index, (phase, sequence) in enumerate(segments):
        if not sequence:
            raise MeasureError(f"run {index} has no moduli")
        if not 0 <= phase < 1:
            raise MeasureError(f"release phase {phase} is not within one input period")
        if index == 0:
            release = first_release + phase * period
        else:
            periods = np.ceil((start + hold - first_release) / period - phase)
            release = first_release + (periods + phase) * period
        runs.append((start, release, list(sequence)))
        start = expected_edges(release, sequence, period)[-1] + tail
    return runs, start


def run_changes(runs, delay=REFERENCE_PERIOD / 2, period=INPUT_PERIOD):
    """(time, modulus) pairs of every run, its first modulus set as its rst is asserted."""
    changes = []
    for start, release, sequence in runs:
        own = modulus_changes(release, sequence, period, delay)
        if start is not None:
            own[0] = (start, sequence[0])
        changes.extend(own)
    return changes


def reset_source(runs, vdd, edge=EDGE):
    """PWL of rst: high from the start, falling at each release and rising at each assert."""
    points = [f"0 {vdd}"]
    for start, release, _ in runs:
        if start is not None:
            points += [f"{start:.7e} 0", f"{start + edge:.7e} {vdd}"]
        points += [f"{release:.7e} {vdd}", f"{release + edge:.7e} 0"]
    return f"vrst rst_source 0 pwl({' '.join(points)})"


def count_runs(edges, releases, asserts, segments, period=INPUT_PERIOD):
    """Wrong periods over all runs and each run's periods, its edges taken between its release and
    the next assert of rst."""
    releases = np.asarray(releases, dtype=float)
    asserts = np.asarray(asserts, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if releases.size != len(segments):
        raise MeasureError(f"rst falls {releases.size} times, {len(segments)} expected")
    if asserts.size != len(segments) - 1:
        raise MeasureError(f"rst rises {asserts.size} times, {len(segments) - 1} expected")
    if not np.all(np.isfinite(releases)) or not np.all(np.isfinite(asserts)):
        raise MeasureError("a release or assert time is not a number")
    if not np.all(releases[:-1] < asserts) or not np.all(asserts < releases[1:]):
        raise MeasureError("rst does not alternate between release and assert")
    if edges.size and not np.all(np.diff(edges) > 0):
        raise MeasureError("output edges are not in time order")
    ends = np.append(asserts, np.inf)
    total = 0
    periods = []
    for release, end, (_, sequence) in zip(releases, ends, segments):
        own = edges[(edges > release) & (edges < end)]
        if own.size == 0:
            raise MeasureError(f"no output edge after the release at {release:.4g} s")
        errors, counts = count_errors(own, release, sequence, period)
        total += errors
        periods.append(counts)
    return total, periods


def circuit(vdd, changes, runs):
    amplitude = TANK_PEAK_V / 2
    common = vdd / 2
    lines = [
        "* supplies",
        f"vdd_dut vdd_dut 0 {vdd}",
        f"vdd_buffer vdd_buffer 0 {vdd}",
        f"vdd_logic vdd_logic 0 {vdd}",
        "",
        "* tank signal through its source impedance",
        f"vtank_p tank_source_p 0 sin({common} {amplitude} {INPUT_HZ} 0 0 0)",
        f"vtank_n tank_source_n 0 sin({common} {-amplitude} {INPUT_HZ} 0 0 0)",
        f"rtank_p tank_source_p tank_p {TANK_SOURCE_OHM}",
        f"rtank_n tank_source_n tank_n {TANK_SOURCE_OHM}",
        "ctank_p tank_p 0 15f",
        "ctank_n tank_n 0 15f",
        "",
        "* output buffer with its converter load",
        "iib_buffer vdd_buffer ib_buffer 20u",
        "xbuffer tank_p tank_n out_p out_n div_p div_n ib_buffer vdd_buffer 0 outbuf",
        "cout_p out_p 0 200f",
        "cout_n out_n 0 200f",
        "cwire_p div_p 0 5f",
        "cwire_n div_n 0 5f",
        "",
        "* modulus bits and reset through kit buffers",
        *bit_sources(changes, vdd),
        reset_source(runs, vdd),
        "xrst rst rst_source vdd_logic 0 sg13g2_buf_2",
        "",
        "* divider, the PFD clock pin and its wire",
        "iib_dut vdd_logic ib_dut 20u",
        "xdut div_p div_n mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 rst div_out ib_dut vdd_dut 0 mmd",
        "xpfd pfd_q pfd_q_n div_out vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
        "cwire_out div_out 0 5f",
    ]
    return "\n".join(lines)


def control(stop, folder):
    step = INPUT_PERIOD / POINTS_PER_PERIOD
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "option method=trap",
        f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
        f"meas tran supply_a avg i(vdd_dut) from={RELEASE:.5e} to={stop:.5e}",
        "echo \"supply $&supply_a\"",
        f"write {folder / 'mmd.raw'} v(div_out) v(rst)",
        "rusage all",
        ".endc",
        ".end",
    ])


def write_deck(folder, vdd, segments=SEGMENTS):
    runs, stop = schedule(segments)
    changes = run_changes(runs)
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    deck = folder / "mmd.sp"
    deck.write_text("\n".join([
        "Divider counts from the buffer tap, moduli 29 to 32",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {stdcells}",
        circuit(vdd, changes, runs),
        control(stop, folder),
    ]) + "\n")
    return deck


NUMBER = r"([-+0-9.eE]+)"
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed|timestep too small|singular matrix|interrupted|aborted", re.I | re.M)


def read_log(log):
    """Supply current (A, from the supply, so negative) and CPU seconds of a run."""
    failures = [match.group(0) for match in FAILURE.finditer(log)]
    if failures:
        raise BenchError(f"ngspice reported {len(failures)} failure(s), first: {failures[0]}")
    supply = re.search(rf"^supply {NUMBER}\s*$", log, re.M)
    if not supply:
        raise BenchError("no supply current was measured")
    cpu = re.search(rf"^Total analysis time \(seconds\) = {NUMBER}", log, re.M)
    if not cpu:
        raise BenchError("rusage printed no analysis time")
    points = re.search(r"^Transient timepoints = (\d+)", log, re.M)
    return float(supply.group(1)), float(cpu.group(1)), int(points.group(1)) if points else None


def read_edges(path, vdd):
    """Rising output edges and the falling and rising times of rst from the run's raw file."""
    try:
        data = read_raw(path)
        time = data.time
        output = data["v(div_out)"]
        reset = data["v(rst)"]
    except (RawFileError, KeyError) as error:
        raise BenchError(f"raw file: {error}") from error
    releases = crossings(time, reset, vdd / 2, "falling")
    asserts = crossings(time, reset, vdd / 2, "rising", minimum=0)
    edges = crossings(time, output, vdd / 2, "rising", minimum=0)
    return edges, releases, asserts


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = write_deck(folder, vdd)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "mmd.log").write_text(log)
    if run.returncode != 0:
        print(f"ngspice exited with {run.returncode}, see {folder / 'mmd.log'}", file=sys.stderr)
        return 1
    try:
        supply, cpu, points = read_log(log)
        edges, releases, asserts = read_edges(folder / "mmd.raw", vdd)
        errors, periods = count_runs(edges, releases, asserts, SEGMENTS)
    except (BenchError, MeasureError) as error:
        print(f"mmd bench: {error}", file=sys.stderr)
        return 1
    if supply >= 0:
        print(f"mmd bench: the divider draws no current ({supply:.4g} A)", file=sys.stderr)
        return 1

    for (phase, _), counts in zip(SEGMENTS, periods):
        print(f"output periods in input periods, release phase {phase:.2f}: "
              + " ".join(f"{count:.2f}" for count in counts))
    print(f"count_errors = {errors}")
    print(f"power_mw = {-supply * vdd * 1e3:.3f}")
    print(f"supply_ma = {-supply * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    if points is not None:
        print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
