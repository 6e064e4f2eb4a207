"""Divider count bench: the mmd on transistors, driven from the output buffer's divider tap and
released on DTC edges at eight phases of its input."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sspll import cost, parallel  # noqa: E402
from sspll.measure import MeasureError, crossings  # noqa: E402
from sspll.raw import RawFileError, read_raw  # noqa: E402

INPUT_HZ = 5.3e9
INPUT_PERIOD = 1 / INPUT_HZ
TANK_PEAK_V = 0.8
TANK_SOURCE_OHM = 200
REFERENCE_PERIOD = 6.4e-9
EDGE = 50e-12
# 30 points an input period give every period within 0.01 of an input period of a run at 50,
# at two thirds of its cost.
POINTS_PER_PERIOD = 30

# reset and DTC edge timing of each release
FIRST_EDGE = 2.0e-9         # earliest releasing DTC edge, after the operating point has settled
HOLD = 0.4e-9               # rst high before it falls
LEAD = 0.5e-9               # rst low before the releasing DTC edge, above the kit flip-flop's recovery
REF_HIGH = 1.6e-9           # high time of each DTC edge's pulse
START = 0.6e-9              # estimate of the DTC edge to the start of the count
TAIL = 1.0e-9               # after the last expected output edge, before rst rises again
# hold edge after the tank crossing whose level it holds, as the loop benches place it in lock
HOLD_LAG = 20e-12
FIRST_TOLERANCE = 0.25
# The first divide-by-2's first edges after a release at slow lie up to 0.3 input periods off its
# later grid, so the grid is read from its fourth to eleventh rises.
SETTLED_RISE = 3
GRID_RISES = 8
GRID_TOLERANCE = 0.05

# Moduli counted after each release, the first at the loop's own phase and each later one an eighth
# of an input period on. Every modulus of 29 to 32 is counted first at two phases and later at
# one at least, and 31 and 32 follow each other as they do at ratios from 31 to 31.5, where 32
# never repeats.
SEQUENCES = [
    [30, 29],
    [32, 31],
    [31, 32],
    [29, 30],
    [31, 31],
    [32, 31],
    [30, 32],
    [29, 31],
]


DECK_RELEASES = 4          # releases of the first of the two decks


class BenchError(RuntimeError):
    """A run whose results cannot be judged."""


def release_phases(loop_phase, count=len(SEQUENCES)):
    """count phases in input periods, evenly spaced from the loop's own, each within 0 to 1."""
    if not np.isfinite(loop_phase):
        raise MeasureError("the loop's release phase is not a number")
    if count < 1:
        raise MeasureError("no release phase")
    return [float((loop_phase + k / count) % 1.0) for k in range(count)]


def loop_phase(hold_delay, period=INPUT_PERIOD, hold_lag=HOLD_LAG):
    """Phase of the DTC edge after a rising tank crossing in lock, in input periods, from the delay
    of the hold edge after the DTC edge: in lock the hold edge comes hold_lag after a crossing."""
    if not np.isfinite(hold_delay) or hold_delay <= 0:
        raise MeasureError(f"the hold edge's delay {hold_delay!r} s is not a positive time")
    return float(((hold_lag - hold_delay) / period) % 1.0)


def expected_edges(start, sequence, period=INPUT_PERIOD):
    """Output edge times of a perfect divider that starts counting at start."""
    return start + period * np.cumsum(sequence)


def schedule(phases, sequences, period=INPUT_PERIOD, first_edge=FIRST_EDGE):
    """(assert, fall, edge, sequence) of each release: rst rises at assert (None for the first, whose
    rst starts high), falls at fall, and the DTC edge at edge releases the divider at its phase of
    the input period. Each rst rises TAIL after the last expected edge of the release before."""
    if not sequences or len(phases) != len(sequences):
        raise MeasureError(f"{len(phases)} phases for {len(sequences)} runs of moduli")
    runs = []
    asserted = None
    earliest = first_edge
    for index, (phase, sequence) in enumerate(zip(phases, sequences)):
        if not sequence:
            raise MeasureError(f"run {index} has no moduli")
        if not 0 <= phase < 1:
            raise MeasureError(f"release phase {phase} is not within one input period")
        edge = (math.ceil(earliest / period - phase) + phase) * period
        runs.append((asserted, edge - LEAD, edge, list(sequence)))
        asserted = expected_edges(edge + START, sequence, period)[-1] + TAIL
        earliest = asserted + HOLD + LEAD
    return runs, asserted


def modulus_changes(runs, period=INPUT_PERIOD, delay=REFERENCE_PERIOD / 2):
    """(time, modulus) pairs: each run's first modulus as its rst rises, and each later one half a
    reference period after the expected start of the count before it."""
    changes = []
    for asserted, _, edge, sequence in runs:
        changes.append((0.0 if asserted is None else asserted, sequence[0]))
        starts = np.concatenate([[edge + START], expected_edges(edge + START, sequence, period)])
        for start, modulus in zip(starts, sequence[1:]):
            changes.append((float(start + delay), modulus))
    return changes


def bit_sources(changes, vdd, edge=EDGE):
    """One PWL source line and its kit buffer for each modulus bit."""
    lines = []
    for bit in range(6):
        level = (changes[0][1] >> bit) & 1
        points = [f"0 {vdd * level}"]
        for time, modulus in changes[1:]:
            new = (modulus >> bit) & 1
            if new != level:
                points.append(f"{time:.5e} {vdd * level}")
                points.append(f"{time + edge:.5e} {vdd * new}")
                level = new
        lines.append(f"vmod_{bit} mod_source_{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xmod_{bit} mod_{bit} mod_source_{bit} vdd_logic 0 sg13g2_buf_2")
    return lines


def reset_source(runs, vdd, edge=EDGE):
    """PWL of rst: high from the start, falling LEAD before each releasing edge and rising at each
    assert."""
    points = [f"0 {vdd}"]
    for asserted, fall, _, _ in runs:
        if asserted is not None:
            points += [f"{asserted:.7e} 0", f"{asserted + edge:.7e} {vdd}"]
        points += [f"{fall:.7e} {vdd}", f"{fall + edge:.7e} 0"]
    return f"vrst rst_source 0 pwl({' '.join(points)})"


def reference_edges(runs, stop, reference_period=REFERENCE_PERIOD):
    """Rising DTC edges: each releasing edge and those a reference period apart after it whose
    pulse ends before the next assert, as the DTC keeps running while the divider counts."""
    edges = []
    ends = [asserted for asserted, _, _, _ in runs[1:]] + [stop]
    for (_, _, edge, _), end in zip(runs, ends):
        edges.append(edge)
        while edges[-1] + reference_period + REF_HIGH + EDGE < end:
            edges.append(edges[-1] + reference_period)
    return [float(edge) for edge in edges]


def reference_source(edges, vdd, buffer_delay, edge=EDGE, high=REF_HIGH):
    """PWL of the DTC edge's source, each rise buffer_delay ahead of its edge at the buffer's
    output."""
    points = ["0 0"]
    for time in edges:
        rise = time - buffer_delay - edge / 2
        points += [f"{rise:.7e} 0", f"{rise + edge:.7e} {vdd}",
                   f"{rise + high:.7e} {vdd}", f"{rise + high + edge:.7e} 0"]
    return f"vref ref_source 0 pwl({' '.join(points)})"


def first_after(times, instant):
    later = np.asarray(times, dtype=float)
    later = later[later > instant]
    if later.size == 0:
        raise MeasureError(f"no edge after {instant:.4g} s")
    return float(later[0])


def count_release(outputs, edge, synchronised, tank, sequence, period=INPUT_PERIOD):
    """Wrong later periods of one release and the first period's timing.

    Returns (errors, counts, latency, release_delay, divider_delay): counts are the output periods
    in input periods, the first one from the synchronised release, latency is that first period
    less its modulus, release_delay runs from the DTC edge to the first output edge, and
    divider_delay from the first tank edge after the DTC edge plus the first modulus to it. A
    missing period counts as wrong, and so does each edge beyond the sequence.
    """
    outputs = np.asarray(outputs, dtype=float)
    if not sequence:
        raise MeasureError("the sequence of moduli is empty")
    if not (np.isfinite(edge) and np.isfinite(synchronised)) or not np.all(np.isfinite(outputs)):
        raise MeasureError("an edge or release time is not a number")
    if outputs.size and not np.all(np.diff(outputs) > 0):
        raise MeasureError("output edges are not in time order")
    if not edge < synchronised:
        raise MeasureError("the synchronised release does not follow the DTC edge")
    outputs = outputs[outputs > synchronised]
    if outputs.size == 0:
        raise MeasureError("no output edge after the release")
    counts = np.diff(np.concatenate([[synchronised], outputs])) / period
    errors = 0
    for index, modulus in enumerate(sequence[1:], start=1):
        if index >= counts.size:
            errors += 1
        else:
            errors += round(counts[index]) != modulus
    errors += max(counts.size - len(sequence), 0)
    first = outputs[0]
    divider_delay = first - first_after(tank, edge) - sequence[0] * period
    return int(errors), counts, float(counts[0] - sequence[0]), float(first - edge), float(divider_delay)


def grid_start(rises, period=INPUT_PERIOD, first=SETTLED_RISE, count=GRID_RISES):
    """Where the first of rises, the first divide-by-2's rising edges after a release, lies on the
    grid of its settled edges, which come two input periods apart from the first-th on."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < first + count:
        raise MeasureError(f"the first divide-by-2 rises {rises.size} times after the release, "
                           f"{first + count} needed")
    index = np.arange(first, first + count)
    offsets = rises[index] - 2 * period * index
    if np.ptp(offsets) > GRID_TOLERANCE * period:
        raise MeasureError("the first divide-by-2 does not settle on a grid of two input periods")
    return float(np.median(offsets))


def count_runs(outputs, falls, asserts, references, synchronised, tank, sequences, period=INPUT_PERIOD,
               tolerance=FIRST_TOLERANCE, reference=None):
    """Wrong periods over all releases and each release's figures.

    Each release's edges are taken between the fall of its rst and the next assert. Its DTC edge is
    the first after that fall, and its synchronised release the grid place of the first of the
    first divide-by-2's rises, synchronised, after the DTC edge. A first
    period whose latency differs from the first release's, at the loop's own phase, by more than
    tolerance input periods is wrong, because past the synchroniser nothing may depend on the
    phase of the release. A deck that does not start at the loop's phase takes that latency as
    reference.
    """
    falls, asserts = np.asarray(falls, dtype=float), np.asarray(asserts, dtype=float)
    if falls.size != len(sequences):
        raise MeasureError(f"rst falls {falls.size} times, {len(sequences)} expected")
    if asserts.size != len(sequences) - 1:
        raise MeasureError(f"rst rises {asserts.size} times, {len(sequences) - 1} expected")
    if not np.all(np.isfinite(falls)) or not np.all(np.isfinite(asserts)):
        raise MeasureError("a release or assert time is not a number")
    if not np.all(falls[:-1] < asserts) or not np.all(asserts < falls[1:]):
        raise MeasureError("rst does not alternate between release and assert")
    ends = np.append(asserts, np.inf)
    results = []
    for fall, end, sequence in zip(falls, ends, sequences):
        edge = first_after(references, fall)
        rises = np.asarray(synchronised, dtype=float)
        rises = rises[(rises > edge) & (rises < end)]
        if rises.size == 0:
            raise MeasureError(f"the divider is not released between {fall:.4g} and {end:.4g} s")
        release = grid_start(rises, period)
        own = np.asarray(outputs, dtype=float)
        own = own[(own > fall) & (own < end)]
        results.append(count_release(own, edge, release, tank, sequence, period))
    if reference is None:
        reference = results[0][2]
    if not np.isfinite(reference):
        raise MeasureError("the reference latency is not a number")
    total = 0
    for errors, _, latency, _, _ in results:
        total += errors + (abs(latency - reference) > tolerance)
    return total, results


# decks

def stdcells():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def reference_loads(vdd):
    """The DTC edge's driver and its loads as in the pll: pulser and sampler, the PFD's clock
    stand-in, wire, and with the divider present its release flip-flop."""
    return [
        "* DTC output estimate, a kit buffer, and its loads",
        "xref_drive ref_d ref_input vdd_ref_drive 0 sg13g2_buf_4",
        f"vref_drive vdd_ref_drive 0 {vdd}",
        "cw_ref_d ref_d 0 5f",
        "xpfd_clock up up_n ref_d vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
        "ipulser 0 ib_pulser 20u",
        "irefreg 0 ib_refreg 20u",
        "xrefreg ib_refreg vdd_ref vdd_pulser 0 refreg",
        "xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd_pulser 0 pulser",
        f"vdd_pulser vdd_pulser 0 {vdd}",
        f"vtank_dc tank_dc 0 {vdd / 2}",
        "xsampler tank_dc tank_dc hold hold_b vs_p vs_n vdd_pulser 0 sampler",
        "cw_hold hold 0 3f",
        "cw_hold_b hold_b 0 3f",
        "cw_pulse pulse 0 2f",
        "cw_pulse_b pulse_b 0 2f",
        "cslk slk 0 5f",
    ]


def hold_deck(deck, vdd, header=None, netlist=None):
    """The DTC edge's driver and loads alone, one edge, for the delays of the buffer and the hold
    edge; a kit flip-flop stands in for the divider's release."""
    edge = 1.0e-9
    deck.write_text("\n".join([
        "Hold edge after the DTC edge, with the divider bench's loads",
        f".include {header or os.environ['SIGNOFF_HEADER']}",
        f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
        f".include {stdcells()}",
        f"vdd_logic vdd_logic 0 {vdd}",
        f"vref ref_source 0 pwl(0 0 {edge - EDGE / 2:.5e} 0 {edge + EDGE / 2:.5e} {vdd})",
        "rref ref_source ref_input 50",
        *reference_loads(vdd),
        "xrelease_clock run run_n ref_d vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "option method=trap",
        "tran 2p 3n 0 2p",
        f"write {deck.with_suffix('.raw')} v(ref_input) v(ref_d) v(hold)",
        ".endc",
        ".end",
    ]) + "\n")
    return edge


def hold_delays(time, reference, hold, vdd, edge):
    """(buffer delay, hold delay): the DTC edge after its source's midpoint at edge, and the hold
    edge after the DTC edge."""
    driven = first_after(crossings(time, reference, vdd / 2, "rising"), edge - 1e-9)
    held = first_after(crossings(time, hold, vdd / 2, "rising"), driven)
    return driven - edge, held - driven


def circuit(vdd, runs, stop, buffer_delay, frequency=INPUT_HZ):
    period = 1 / frequency
    amplitude = TANK_PEAK_V / 2
    common = vdd / 2
    return "\n".join([
        "* supplies",
        f"vdd_dut vdd_dut 0 {vdd}",
        f"vdd_buffer vdd_buffer 0 {vdd}",
        f"vdd_logic vdd_logic 0 {vdd}",
        "",
        "* tank signal through its source impedance",
        f"vtank_p tank_source_p 0 sin({common} {amplitude} {frequency:.6e} 0 0 0)",
        f"vtank_n tank_source_n 0 sin({common} {-amplitude} {frequency:.6e} 0 0 0)",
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
        "* DTC edges through their source impedance",
        reference_source(reference_edges(runs, stop), vdd, buffer_delay),
        "rref ref_source ref_input 50",
        *reference_loads(vdd),
        "",
        "* modulus bits and reset through kit buffers",
        *bit_sources(modulus_changes(runs, period), vdd),
        reset_source(runs, vdd),
        "xrst rst rst_source vdd_logic 0 sg13g2_buf_2",
        "",
        "* divider, the PFD's clock and reset inputs and their wires",
        "iib_dut vdd_logic ib_dut 20u",
        "xdut div_p div_n mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 rst ref_d div_out rst_ref ib_dut vdd_dut 0 mmd",
        "xpfd_divider pfd_q pfd_q_n div_out vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
        "xpfd_reset pfd_rst_n rst_ref vdd_logic 0 sg13g2_inv_1",
        "cwire_out div_out 0 5f",
        "cwire_rst rst_ref 0 3f",
    ])


PROBES = "v(div_out) v(rst) v(ref_d) v(tank_p) v(tank_n) v(xdut.m1_p) v(xdut.m1_n)"


def control(stop, raw, start, period=INPUT_PERIOD):
    step = period / POINTS_PER_PERIOD
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "option method=trap",
        f"save {PROBES} i(vdd_dut)",
        f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
        f"meas tran supply_a avg i(vdd_dut) from={start:.5e} to={stop:.5e}",
        "echo \"supply $&supply_a\"",
        f"write {raw} {PROBES}",
        "rusage all",
        ".endc",
        ".end",
    ])


def write_deck(deck, vdd, phases, buffer_delay, sequences=SEQUENCES, frequency=INPUT_HZ, header=None,
               netlist=None):
    runs, stop = schedule(phases, sequences, 1 / frequency)
    deck.write_text("\n".join([
        "Divider counts from the buffer tap, moduli 29 to 32, released on DTC edges",
        f".include {header or os.environ['SIGNOFF_HEADER']}",
        f".include {netlist or os.environ['SIGNOFF_NETLIST']}",
        f".include {stdcells()}",
        circuit(vdd, runs, stop, buffer_delay, frequency),
        control(stop, deck.with_suffix(".raw"), runs[0][2], 1 / frequency),
    ]) + "\n")
    return runs


NUMBER = r"([-+0-9.eE]+)"
# The operating point may pass through failed gmin stepping to source stepping, which is no failure.
FAILURE = re.compile(r"^\s*(error|fatal)\b|(?<!gmin stepping )failed|timestep too small|singular matrix|interrupted"
                     r"|aborted", re.I | re.M)


def read_log(log):
    """Supply current (A, from the supply, so negative) and time points of a run."""
    failures = [match.group(0) for match in FAILURE.finditer(log)]
    if failures:
        raise BenchError(f"ngspice reported {len(failures)} failure(s), first: {failures[0]}")
    supply = re.search(rf"^supply {NUMBER}\s*$", log, re.M)
    if not supply:
        raise BenchError("no supply current was measured")
    points = re.search(r"^Transient timepoints = (\d+)", log, re.M)
    if not points:
        raise BenchError("rusage printed no time points")
    return float(supply.group(1)), int(points.group(1))


def read_edges(path, vdd):
    """Rising output, DTC and tank edges, the falls and rises of rst, and the rises of the first
    divide-by-2's output from the run's raw file."""
    try:
        data = read_raw(path)
        time = data.time
        waves = {name: data[f"v({name})"] for name in ("div_out", "rst", "ref_d", "tank_p", "tank_n",
                                                      "xdut.m1_p", "xdut.m1_n")}
    except (RawFileError, KeyError) as error:
        raise BenchError(f"raw file: {error}") from error
    return dict(
        outputs=crossings(time, waves["div_out"], vdd / 2, "rising", minimum=0),
        falls=crossings(time, waves["rst"], vdd / 2, "falling"),
        asserts=crossings(time, waves["rst"], vdd / 2, "rising", minimum=0),
        references=crossings(time, waves["ref_d"], vdd / 2, "rising"),
        synchronised=crossings(time, waves["xdut.m1_p"], 0.0, "rising", negative=waves["xdut.m1_n"]),
        tank=crossings(time, waves["tank_p"], 0.0, "rising", negative=waves["tank_n"], minimum=2),
    )


def read_hold(path, vdd, edge):
    try:
        data = read_raw(path)
        waves = data.time, data["v(ref_d)"], data["v(hold)"]
    except (RawFileError, KeyError) as error:
        raise BenchError(f"raw file: {error}") from error
    return hold_delays(*waves, vdd, edge)


def release_figures(deck, vdd, sequences, period=INPUT_PERIOD, reference=None):
    """count_runs on a finished run of write_deck's deck."""
    found = read_edges(deck.with_suffix(".raw"), vdd)
    return count_runs(found["outputs"], found["falls"], found["asserts"], found["references"],
                      found["synchronised"], found["tank"], sequences, period, reference=reference)


def mean_supply(parts):
    """Supply current over decks [(current, start, stop), ...], weighted by their measured spans."""
    spans = [stop - start for _, start, stop in parts]
    if not parts or min(spans) <= 0:
        raise BenchError("a deck has no measured span of supply current")
    return sum(current * span for (current, _, _), span in zip(parts, spans)) / sum(spans)


def ngspice(folder, deck):
    """Runs one deck; returns its log and the CPU seconds of the ngspice child."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    deck.with_suffix(".log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}, see {deck.with_suffix('.log')}")
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        deck = folder / "mmd_hold.sp"
        edge = hold_deck(deck, vdd)
        ngspice(folder, deck)
        buffer_delay, hold_delay = read_hold(deck.with_suffix(".raw"), vdd, edge)
        phases = release_phases(loop_phase(hold_delay))

        # The releases are split over two decks that run side by side, the first starting at the
        # loop's own phase, whose latency the second deck's releases are held to.
        halves = [slice(0, DECK_RELEASES), slice(DECK_RELEASES, None)]
        decks, spans = [folder / "mmd_first.sp", folder / "mmd_second.sp"], []
        for deck, half in zip(decks, halves):
            runs, stop = schedule(phases[half], SEQUENCES[half])
            write_deck(deck, vdd, phases[half], buffer_delay, SEQUENCES[half])
            spans.append((runs[0][2], stop))
        logs = parallel.run(*(lambda deck=deck: ngspice(folder, deck)[0] for deck in decks))
        read = [read_log(log) for log in logs]
        supply = mean_supply([(current, *span) for (current, _), span in zip(read, spans)])
        points = sum(count for _, count in read)
        errors, results = release_figures(decks[0], vdd, SEQUENCES[halves[0]])
        more, later = release_figures(decks[1], vdd, SEQUENCES[halves[1]], reference=results[0][2])
        errors, results = errors + more, results + later
    except (BenchError, MeasureError) as error:
        print(f"mmd bench: {error}", file=sys.stderr)
        return 1
    if supply >= 0:
        print(f"mmd bench: the divider draws no current ({supply:.4g} A)", file=sys.stderr)
        return 1

    for phase, sequence, (_, counts, latency, delay, _) in zip(phases, SEQUENCES, results):
        print(f"release phase {phase:.3f}, moduli {' '.join(map(str, sequence))}: periods "
              + " ".join(f"{count:.2f}" for count in counts)
              + f", first less its modulus {latency:+.3f}, DTC edge to output {delay * 1e9:.4f} ns")
    delays = [result[3] for result in results]
    print(f"count_errors = {errors}")
    print(f"hold_delay_ps = {hold_delay * 1e12:.1f}")
    print(f"loop_phase = {phases[0]:.3f}")
    print(f"release_latency = {results[0][2]:.3f}")
    print(f"release_delay_ns_min = {min(delays) * 1e9:.4f}")
    print(f"release_delay_ns_max = {max(delays) * 1e9:.4f}")
    print(f"divider_delay_ps = {results[0][4] * 1e12:.1f}")
    print(f"power_mw = {-supply * vdd * 1e3:.3f}")
    print(f"supply_ma = {-supply * 1e3:.3f}")
    print(f"time_points = {points}")
    return 0


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
