"""Settled state of the DTC's slope servo, for decks that start from an operating point."""

import math
import os
import re
import subprocess
from pathlib import Path

import loop
from loop import REF_IMPEDANCE, T_REF

FIRST_EDGE = 1.6e-9
BITS = 10
START = (0.70, 0.74)
TOLERANCE = 1e-12            # replica trip against the falling edge, 0.03 % of the half period
# The loop benches' DTC deck settles the servo over its own lead edges, so their start takes 2 ps,
# which left the level 0.09 mV from the 1 ps one at typical and saved a run. The dtc bench's ideal
# bias needs its own starts at slow and -40 C, where a replica at 0.60 V trips after its deck has
# ended.
LOOP_TOLERANCE = 2e-12
# The loop benches' search starts at each corner's level and takes a Newton step along the slope of
# the linearised error there, in s^-1/2 a volt, both from the clean-clone CI run of 4bbedb7. The
# nominal corners then landed within 1 ps on the first run, and the five mismatch samples at
# typical, which lie within 5 mV of the level, within 1.7 ps on the second.
LOOP_STARTS = {"typical": (0.6083, 4.33e4), "slow": (0.7302, 2.94e4), "fast": (0.5143, 5.99e4)}
LOOP_START = (0.60, 0.63)    # any other corner: two starts and secant steps
MAX_RUNS = 7
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"([-+0-9.eE]+)"


class ServoError(RuntimeError):
    pass


def reference_pwl(vdd, cycles):
    """Square reference rising at FIRST_EDGE + k T_REF, low at the operating point."""
    edges = [FIRST_EDGE + k * T_REF for k in range(cycles + 1)]
    return loop.reference_pwl(edges, edges[-1] + T_REF, vdd)


COMMON_SHARE = 95 / 158      # the receiver's divider, 100 kohm under 67 kohm


def receiver_ic(instance, vdd, swing=None):
    """The receiver's coupled node and mean start where a running reference leaves them.

    The coupling capacitor then holds the square's mean against the divider level, so the first edge
    is a settled one and the operating point sees the input clearly below the mean. Started at the
    mean, the comparator sits balanced and the operating point of the logic behind it can fail.
    """
    common = COMMON_SHARE * vdd
    half = (swing if swing is not None else vdd) / 2
    return f".ic v({instance}.receive)={common - half:.6f} v({instance}.mean)={common:.6f}"


def reference_prefix(bias_block=True):
    """The reference path's blocks in the order that blocks/pll.spice places them, ahead of every
    other device of a deck.

    The kit draws each device's mismatch in netlist order, so on a mismatch sample a deck measures
    the loop's own reference path only when the same devices come first, in the same order.
    """
    lines = []
    if bias_block:
        lines.append("xbias vdd ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd 0 bias")
    lines += ["xrefreg ib_refreg vdd_ref vdd 0 refreg", "xrefbuf ref_in ref_clk ref_clk_n vdd_ref vdd 0 refbuf"]
    lines += [f"xbuf_code_{bit} code_{bit}_a code_{bit} vdd 0 sg13g2_buf_2" for bit in reversed(range(BITS))]
    lines.append("xdtc ref_clk " + " ".join(f"code_{bit}_a" for bit in reversed(range(BITS)))
                 + " ref_d ib_dtc vdd_ref vdd 0 dtc")
    lines.append("xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd 0 pulser")
    return "\n".join(lines)


def reference_path(corner, servo, bias_block, cycles, code=0):
    """Reference path as the loop has it, with the servo's integrator started at `servo`."""
    vdd = corner.vdd
    codes = "\n".join(f"vcode_{bit} code_{bit} 0 {vdd * (code >> bit & 1)}" for bit in range(BITS))
    if bias_block:
        bias = "\n".join(f"xload_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=2u l=1u"
                         for name in ("gm", "vco", "outbuf", "mmd", "cp", "vtmon"))
    else:
        bias = "iib_dtc vdd ib_dtc 20u\niib_pulser vdd ib_pulser 20u\niib_refreg vdd ib_refreg 20u"
    return f"""DTC servo start point
.include {corner.header}
.include {corner.netlist}
.include {STDCELLS}
vdd vdd 0 {vdd}
.ic v(xdtc.servo)={servo:.6f}
{receiver_ic("xrefbuf", vdd)}
.option noopiter

* reference through its source impedance, and the DTC at a fixed code
vsrc ref_src 0 pwl({reference_pwl(vdd, cycles)})
rsrc ref_src ref_in {REF_IMPEDANCE}
{codes}

* reference path
{reference_prefix(bias_block)}

* loads
cw_ref_clk ref_clk 0 5f
cin_ref_clk ref_clk 0 5f
cin_ref_clk_n ref_clk_n 0 5f
cw_ref_d ref_d 0 5f
xpfd_clock up up_n ref_d vdd vdd vdd 0 sg13g2_dfrbp_1
xdivider_clock run run_n ref_d vdd vdd vdd 0 sg13g2_dfrbp_1
cw_hold hold 0 3f
cw_hold_b hold_b 0 3f
{bias}
"""


def deck_text(corner, servo, bias_block, code=0):
    """One cycle of the reference path, with the replica's trip against its edge and the servo's step."""
    vdd = corner.vdd
    stop = FIRST_EDGE + T_REF + 0.3e-9
    return reference_path(corner, servo, bias_block, 3, code) + f"""
.control
set num_threads=1
option method=trap reltol=1e-4
tran 2p {stop:.6g} 0 10p
meas tran trip when v(xdtc.trip)={vdd / 2} rise=1 td={FIRST_EDGE + 1e-9:.6g}
meas tran edge when v(xdtc.phase)={vdd / 2} fall=1 td={FIRST_EDGE + 1e-9:.6g}
meas tran before find v(xdtc.servo) at={FIRST_EDGE - 0.2e-9:.6g}
meas tran after find v(xdtc.servo) at={FIRST_EDGE + T_REF - 0.2e-9:.6g}
echo "servo_run $&trip $&edge $&before $&after"
rusage all
.endc
.end
"""


def run_log(corner, folder, servo, bias_block, index):
    """The log of one search run, which is also written beside its deck, and ngspice's exit code."""
    deck = Path(folder) / f"servo_{index}.sp"
    deck.write_text(deck_text(corner, servo, bias_block))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    return log, result.returncode


def run_point(corner, folder, servo, bias_block, index):
    return parse_run(*run_log(corner, folder, servo, bias_block, index))


def parse_run(log, returncode=0):
    """(trip minus edge in s, servo change over the first cycle in V) from one run's log."""
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|fatal|aborted|timestep too small|singular matrix|failed", line, re.I)]
    if returncode != 0 or failed:
        raise ServoError(f"servo run failed (exit {returncode}): " + "; ".join(failed[:3]))
    match = re.search(rf"^servo_run {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*$", log, re.M)
    if not match:
        raise ServoError("servo run printed no trip, edge and servo values")
    trip, edge, before, after = (float(value) for value in match.groups())
    return trip - edge, after - before


def linearised(error):
    """The replica's trip error mapped onto a scale that is close to straight in the servo voltage.

    The run time goes with the inverse of the ramp current, which goes with the square of the
    control device's overdrive, so the inverse square root of the run time is nearly linear.
    """
    run = T_REF / 2 + error
    if run <= 0:
        raise ServoError(f"replica trip error {error * 1e12:.1f} ps leaves no run time")
    return run ** -0.5 - (T_REF / 2) ** -0.5


def next_guess(points):
    """Secant through the last two points of (servo, error) on the linearised scale.

    Returns the next servo level and the slope of the error itself, which falls as the servo rises.
    """
    (s0, e0), (s1, e1) = points[-2], points[-1]
    y0, y1 = linearised(e0), linearised(e1)
    if y1 == y0 or s1 == s0:
        raise ServoError(f"the replica trip does not move between servo {s0:.4f} and {s1:.4f} V")
    slope = (e1 - e0) / (s1 - s0)
    if slope >= 0:
        raise ServoError(f"the replica trip moves the wrong way with the servo ({slope:.3g} s/V)")
    return s1 - y1 * (s1 - s0) / (y1 - y0), slope


def newton_guess(servo, error, slope):
    """Level where the linearised error, which rises by slope a volt, crosses zero."""
    if not slope > 0:
        raise ServoError(f"the linearised error's slope {slope:.3g} does not rise with the servo")
    return servo - linearised(error) / slope


def settling(points, slope):
    """Per-cycle loop gain and the time that a 10 % current error takes to fall to 0.1 %.

    The integrator's step per cycle against the trip error comes from the two runs farthest apart
    in error, so a small step's numerical noise does not set the gain.
    """
    ordered = sorted(points, key=lambda point: point[1])
    (e_low, d_low), (e_high, d_high) = ordered[0][1:], ordered[-1][1:]
    if e_high - e_low < 50e-12:
        return None, None
    pump = (d_high - d_low) / (e_high - e_low)
    gain = -pump * slope
    if not 0 < gain < 1:
        raise ServoError(f"servo loop gain {gain:.3g} a cycle lies outside 0 to 1")
    cycles = math.log(100) / -math.log(1 - gain)
    return gain, cycles * T_REF


def find_servo(corner, folder, bias_block=True, tolerance=TOLERANCE, start=START):
    points = []
    for index, servo in enumerate(start):
        error, step = run_point(corner, folder, servo, bias_block, index)
        points.append((servo, error, step))
    slope = None
    for index in range(len(start), MAX_RUNS):
        servo, slope = next_guess([(s, e) for s, e, _ in points])
        error, step = run_point(corner, folder, servo, bias_block, index)
        points.append((servo, error, step))
        if abs(error) < tolerance:
            gain, settle = settling(points, slope)
            return servo, error, gain, settle, points
    raise ServoError(f"no servo level within {tolerance * 1e12:.1f} ps of the edge after {MAX_RUNS} runs: {points}")


# settled start

SETTLE_CYCLES = 12
SAMPLE_LEAD = 1e-9           # the servo is read this long before a rising edge, clear of its pump
DECK_LEAD = loop.FIRST_EDGE  # the decks start this long before their first rising edge
DRIFT_LIMIT = 0.05e-3        # volts an edge
STATE_NODES = ("servo", "receive", "mean")


def state_ic(dtc, refbuf, state):
    """.ic lines of the servo node and the receiver's coupled node and mean."""
    return (f".ic v({dtc}.servo)={state['servo']:.6f}\n"
            f".ic v({refbuf}.receive)={state['receive']:.6f} v({refbuf}.mean)={state['mean']:.6f}")


def find_loop_servo(corner, run=None):
    """Servo level whose replica trips within LOOP_TOLERANCE of its edge on the bias block."""
    run = run or (lambda servo, index: run_log(corner, corner.dir, servo, True, index))
    start, slope = LOOP_STARTS.get(corner.name, (LOOP_START[0], None))
    points, servo = [], start
    for index in range(MAX_RUNS):
        error = parse_run(*run(servo, index))[0]
        points.append((servo, error))
        if abs(error) < LOOP_TOLERANCE:
            return servo
        if len(points) > 1:
            servo = next_guess(points)[0]
        elif slope is not None:
            servo = newton_guess(servo, error, slope)
        else:
            servo = LOOP_START[1]
    raise ServoError(f"no servo level within {LOOP_TOLERANCE * 1e12:.1f} ps of the edge after {MAX_RUNS} runs: {points}")


def equilibrium(corner):
    """The servo level whose replica trips at its edge, found once for the corner."""
    if getattr(corner, "servo_level", None) is None:
        corner.servo_level = find_loop_servo(corner)
    return corner.servo_level


def equilibrium_state(corner):
    """The servo at its equilibrium and the receiver where a running square reference leaves it."""
    common = COMMON_SHARE * corner.vdd
    return {"servo": equilibrium(corner), "receive": common - corner.vdd / 2, "mean": common}


def settle_deck(corner, path, servo, step, cycles=SETTLE_CYCLES):
    """The reference path run over cycles reference periods at the deck's time step."""
    edges = [FIRST_EDGE + k * T_REF for k in range(cycles + 1)]
    probes = "v(xdtc.servo) v(xrefbuf.receive) v(xrefbuf.mean)"
    path.write_text(reference_path(corner, servo, True, cycles + 1) + f"""
.control
set num_threads=1
option method=trap reltol=1e-4
save {probes}
tran 1p {edges[-1]:.6g} 0 {step:.3g}
write {path.with_suffix(".raw")} {probes}
rusage all
.endc
.end
""")
    return edges


def run_settle(corner, step, cycles=SETTLE_CYCLES):
    """Servo node and receiver state DECK_LEAD before the last edge of a run from the equilibrium."""
    from sspll.raw import read_raw

    folder = Path(corner.dir)
    deck = folder / f"servo_settle_{round(step * 1e15)}fs.sp"
    edges = settle_deck(corner, deck, equilibrium(corner), step, cycles)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|fatal|aborted|timestep too small|singular matrix", line, re.I)]
    if result.returncode != 0 or failed:
        raise ServoError(f"servo settling run failed (exit {result.returncode}): " + "; ".join(failed[:3]))
    raw = read_raw(deck.with_suffix(".raw"))
    return settled_state(raw.time, {node: raw[f"xdtc.{node}" if node == "servo" else f"xrefbuf.{node}"]
                                    for node in STATE_NODES}, edges[-1] - DECK_LEAD)


def settled_state(time, waves, instant):
    """Each node's value at instant, from its waveform."""
    import numpy

    time = numpy.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= instant <= time[-1]:
        raise ServoError(f"the settling run does not reach {instant * 1e9:.3f} ns")
    state = {}
    for node in STATE_NODES:
        if node not in waves:
            raise ServoError(f"the settling run holds no {node} waveform")
        value = float(numpy.interp(instant, time, numpy.asarray(waves[node], dtype=float)))
        if not math.isfinite(value):
            raise ServoError(f"the settling run's {node} is not a number at {instant * 1e9:.3f} ns")
        state[node] = value
    return state


def settled_start(corner, step, dtc="xpll.xdtc", refbuf="xpll.xrefbuf"):
    """.ic lines of the servo and the receiver where 12 reference cycles at the deck's step leave them.

    An integrator started at the level of the first cycle after the operating point keeps climbing
    for several edges, so every deck starts from a run of its own step. The run is made once per
    step on the corner object.
    """
    starts = corner.__dict__.setdefault("settled_starts", {})
    if step not in starts:
        starts[step] = run_settle(corner, step)
    return state_ic(dtc, refbuf, starts[step])


def servo_drift(time, servo, edges):
    """Least-squares slope in volts an edge of the servo node read SAMPLE_LEAD before each edge."""
    import numpy

    time = numpy.asarray(time, dtype=float)
    servo = numpy.asarray(servo, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ServoError(f"the servo drift needs at least 3 edges, not {edges.size}")
    if time.ndim != 1 or time.shape != servo.shape or time.size < 2:
        raise ServoError(f"servo waveform of {servo.shape} points against {time.shape} of time")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(servo)) and numpy.all(numpy.isfinite(edges))):
        raise ServoError("the servo waveform or its edges hold values that are not numbers")
    if numpy.any(numpy.diff(time) < 0):
        raise ServoError("the servo waveform's time is not monotonic")
    instants = edges - SAMPLE_LEAD
    if instants.min() < time[0] or edges.max() > time[-1]:
        raise ServoError(f"an edge lies outside the servo waveform ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    levels = numpy.interp(instants, time, servo)
    return float(numpy.polyfit(numpy.arange(edges.size, dtype=float), levels, 1)[0])


def check_drift(drift):
    """The drift in volts an edge, which fails above DRIFT_LIMIT in magnitude."""
    if not math.isfinite(drift):
        raise ServoError("the servo drift is not a number")
    if abs(drift) > DRIFT_LIMIT:
        raise ServoError(f"the servo drifts {drift * 1e3:.3f} mV an edge, above {DRIFT_LIMIT * 1e3:.2f} mV")
    return drift
