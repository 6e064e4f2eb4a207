"""DTC transfer bench: receiver, servoed DTC and its pulser load on transistors."""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dtc_servo  # noqa: E402
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sspll import cost  # noqa: E402

BITS = 10
FULL_SCALE = (1 << BITS) - 1
T_REF = dtc_servo.T_REF
# The square rises soon after time zero, because every run's idle lead costs its points. The sine
# starts at its trough a quarter period before its first rising crossing.
FIRST_EDGE = 0.4e-9
SINE_EDGE = dtc_servo.FIRST_EDGE
MAX_STEP_PS = 10
DESIGN_RANGE_PS = 267.0
OSCILLATOR_PERIOD_PS = 1e12 * T_REF / 30.72
SUPPLY_STEP = 0.01
SINE_AMPLITUDE = 0.2
COUPLING_SIDE = "80u"        # about 10 pF of MIM between the sine source and the pin
CODE_SPACING = 128
SHAPE_TOLERANCE = 0.01      # settled against first-edge range, above which the single edges do not give the shape
STDCELLS = dtc_servo.STDCELLS
END_WINDOW = 3e-9           # source edge to hold at full scale, under 2 ns at typical and more at slow
DUTIES = (0.4, 0.5, 0.6)
STOP_OFF = 0.10             # full-scale error that each close starts from
MAP_SHARES = (0.02, -0.02)  # map runs beside the search's, where the smallest pulses stop pumping
STOP_CYCLES = 20000
TRIP_MARGIN = 1.5e-9        # run past the source's fall, which phase follows by 0.9 to 1.2 ns
# The runs stop this far past the hold edge that they measure. In the CI run of 4bbedb7 the single
# edges lay within 0.8 ps of the line through the ends, the low supply delayed an edge by up to
# 27 ps, and the sine's edge trailed the square's by up to 0.23 ns, at slow 125 C.
STOP_MARGIN = 0.1e-9
SINE_MARGIN = 0.35e-9

# running totals of CPU time, time points and iterations after every tran
USAGE = "rusage trantime tranpoints traniter"


def bench_codes(spacing=CODE_SPACING):
    """Every spacing-th code, both sides of the upper carries, and the ends."""
    codes = set(range(0, FULL_SCALE + 1, spacing))
    for bit in range(4, BITS):
        codes.update({(1 << bit) - 1, 1 << bit})
    codes.add(FULL_SCALE)
    return sorted(codes)


def code_sources(vdd):
    lines = []
    for bit in range(BITS):
        lines.append(f"vcode_{bit} code_source_{bit} 0 dc 0")
        lines.append(f"xbuffer_{bit} code_{bit} code_source_{bit} vdd_bench 0 sg13g2_buf_1")
    return "\n".join(lines)


def set_code(code, vdd):
    return [f"alter vcode_{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(BITS)]


def square_pwl(vdd, cycles, duty=0.5):
    """Square reference, low at the operating point, rising at FIRST_EDGE + k T_REF and high for
    duty of each period."""
    ramp = loop.REF_EDGE / 0.8
    stop = FIRST_EDGE + (cycles + 1) * T_REF
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = FIRST_EDGE + cycle * T_REF
        fall = rise + duty * T_REF
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


def reference(kind, vdd, duty=0.5):
    """CMOS square starting low through 50 ohm, or a 0.4 V peak-to-peak sine through 50 ohm and a MIM.

    The square's coupled node starts where a running square of that duty leaves it, a duty below
    the pin's level. The sine starts at its trough with the pin held there by an .ic, so the
    receiver's mean starts at the divider's level and the first rising crossing lies at SINE_EDGE.
    """
    if kind == "cmos":
        return (f"vsrc ref_source 0 pwl({square_pwl(vdd, 2, duty)})\n"
                f"rsrc ref_source ref_in {dtc_servo.REF_IMPEDANCE}\n"
                + dtc_servo.receiver_ic("xrefbuf", vdd, 2 * duty * vdd))
    start = SINE_EDGE - T_REF / 4
    return (f"vsrc ref_source 0 sin(0 {SINE_AMPLITUDE} {1 / T_REF:.6g} {start:.6g} 0 -90)\n"
            f"rsrc ref_source ref_coupled {dtc_servo.REF_IMPEDANCE}\n"
            f"xcap_coupling ref_coupled ref_in cap_cmim w={COUPLING_SIDE} l={COUPLING_SIDE}\n"
            f".ic v(ref_in)={dtc_servo.COMMON_SHARE * vdd - SINE_AMPLITUDE:.6f}\n"
            + dtc_servo.receiver_ic("xrefbuf", vdd, 2 * SINE_AMPLITUDE))


def circuit(kind, vdd, servo, duty=0.5):
    return f"""
* supplies
vdd_dut vdd_dut 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* reference
{reference(kind, vdd, duty)}

* bias currents from the bias block
iib vdd_bench ib 20u
iib_pulser vdd_bench ib_pulser 20u
iib_refreg vdd_bench ib_refreg 20u

* code bits through kit buffers
{code_sources(vdd)}

* circuit under test, servo started at its settled level
xrefreg ib_refreg vdd_ref vdd_dut 0 refreg
xrefbuf ref_in ref_clk ref_clk_n vdd_ref vdd_dut 0 refbuf
xdtc ref_clk {" ".join(f"code_{bit}" for bit in reversed(range(BITS)))} ref_d ib vdd_ref vdd_dut 0 dtc
.ic v(xdtc.servo)={servo:.6f}

* receiver loads, the logic's clock inputs and wire
cw_ref_clk ref_clk 0 5f
cin_ref_clk ref_clk 0 5f
cin_ref_clk_n ref_clk_n 0 5f

* the DTC's loads: pulser, the clock flip-flops of the PFD and the divider's release, and wire
cw_ref_d ref_d 0 5f
xpfd_clock up up_n ref_d vdd_dut vdd_dut vdd_dut 0 sg13g2_dfrbp_1
xdivider_clock run run_n ref_d vdd_dut vdd_dut vdd_dut 0 sg13g2_dfrbp_1
xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd_dut 0 pulser
cw_hold hold 0 3f
cw_hold_b hold_b 0 3f
cw_pulse pulse 0 2f
cw_pulse_b pulse_b 0 2f

* the sampler on a still tank, as the loop loads the hold edge
* The held nodes start at the tank, because the operating point fails without them at reltol 1e-4.
vtank tank 0 {vdd / 2}
xsampler tank tank hold hold_b vs_p vs_n vdd_dut 0 sampler
.ic v(vs_p)={vdd / 2} v(vs_n)={vdd / 2} v(xsampler.dummy_p)={vdd / 2} v(xsampler.dummy_n)={vdd / 2}
cw_vs_p vs_p 0 2f
cw_vs_n vs_n 0 2f
"""


def edge_measure(name, vdd, td, kind="cmos", source_vdd=None):
    """The hold edge that the sampler sees against the source's own crossing, which no supply step moves."""
    level = 0 if kind == "sine" else (source_vdd or vdd) / 2
    return (f"meas tran {name} when v(hold)={vdd / 2:.6g} rise=1 td={td:.6g}\n"
            f"meas tran {name}_ref when v(ref_source)={level:.6g} rise=1 td={max(td - 0.5e-9, 0):.6g}")


def transfer_control(codes, vdd):
    """Delay of each code on one edge, the one-period code, the supply steps and the settled cycles."""
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter"]
    edge_td = FIRST_EDGE - 0.3e-9

    # settled cycles at both ends
    # The first edge of each gives the end of the transfer that sets the other runs' stops, the
    # second checks that ref_d returns low each cycle and that the single-edge delay is the settled
    # one, and the first cycle gives the supply current. Full scale runs first, so that code 0's run
    # can stop at full scale's delay.
    start = FIRST_EDGE + T_REF
    for code, stop in ((FULL_SCALE, f"{start + END_WINDOW:.6g}"), (0, f"{start:.6g} + $end_{FULL_SCALE} + {STOP_MARGIN:.3g}")):
        lines += set_code(code, vdd)
        lines.append(f"let stop = {stop}")
        lines.append("set settled_stop = $&stop")
        lines.append(f"tran 1p $settled_stop 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(edge_measure("edge", vdd, edge_td))
        lines.append("let delay = edge - edge_ref")
        lines.append(f'echo "result {code} $&delay"')
        lines.append(f"set end_{code} = $&delay")
        lines.append(edge_measure("settled", vdd, start - 0.3e-9))
        lines.append("let settled_delay = settled - settled_ref")
        lines.append(f"meas tran low_{code} min v(ref_d) from={start - 0.6e-9:.6g} to={start - 0.2e-9:.6g}")
        lines.append(f"meas tran high_{code} max v(ref_d) from={start + 0.5e-9 + (0.3e-9 if code else 0):.6g} to=$settled_stop")
        lines.append(f"meas tran supply_{code} avg i(vdd_dut) from={FIRST_EDGE - 0.2e-9:.6g} to={start - 0.2e-9:.6g}")
        lines.append(f'echo "settled {code} $&settled_delay $&low_{code} $&high_{code} $&supply_{code}"')

    # single edge per code
    # The operating point with the reference low is the state that the ramp and the bank return to
    # every cycle, so one edge gives the settled delay at a fraction of the cost.
    for code in codes:
        if code in (0, FULL_SCALE):
            continue
        lines += set_code(code, vdd)
        lines.append(f"let stop = {FIRST_EDGE:.6g} + $end_0 + ($end_{FULL_SCALE} - $end_0) * {code / FULL_SCALE:.6f} + {STOP_MARGIN:.3g}")
        lines.append(f"tran 1p $&stop 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(edge_measure("edge", vdd, edge_td))
        lines.append("let delay = edge - edge_ref")
        lines.append(f'echo "result {code} $&delay"')

    # one oscillator period at N = 30.72, run on to the replica's trip
    trip_stop = f"{FIRST_EDGE + T_REF / 2 + TRIP_MARGIN:.6g}"
    lines.append(f"let lsb = ($end_{FULL_SCALE} - $end_0) / {FULL_SCALE}")
    lines.append(f"let period_code = min(floor({OSCILLATOR_PERIOD_PS}e-12 / lsb + 0.5), {FULL_SCALE})")
    lines.append("set period_code = $&period_code")
    lines += code_levels("period_code", vdd)
    lines.append(f"tran 1p {trip_stop} 0 {MAX_STEP_PS}p")
    lines.append(USAGE)
    lines.append(edge_measure("edge", vdd, edge_td))
    lines.append("let delay = edge - edge_ref")
    lines.append('echo "period $period_code $&delay"')
    lines += trip_measure(vdd)
    lines.append('echo "trip cmos nominal $&trip_error"')

    # supply steps at the period code and at code 0
    # The servo's integrator keeps its nominal level, as it would through a 50 MHz ripple.
    lines.append(f"let stop = {FIRST_EDGE:.6g} + $end_0 + {STOP_MARGIN:.3g}")
    lines.append("set zero_stop = $&stop")
    lines += supply_steps(vdd, "cmos", [("period_code", trip_stop), ("0", "$zero_stop")], tripped=True)
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def code_levels(name, vdd):
    """Code bits from a control variable or a number."""
    value = name if name[0].isdigit() else f"${name}"
    lines = []
    for bit in range(BITS):
        lines.append(f"let level = {vdd} * (floor({value} / {1 << bit}) % 2)")
        lines.append(f"alter vcode_{bit} dc = $&level")
    return lines


def supply_steps(vdd, kind, steps, tripped=False, edge=FIRST_EDGE):
    """Edges at vdd - 10 mV and vdd + 10 mV for each (code, stop) step, the code a control variable
    or a number.

    The nominal edges come from the runs that give the transfer. Only the source is altered. A
    reset between the steps made the operating point fail at -40 C, and the initial conditions it
    would have moved sit on nodes that the step shifts equally. With tripped, the first code's runs
    go on to the replica's trip against its falling edge.
    """
    lines = []
    for index, (name, stop) in enumerate(steps):
        lines += code_levels(name, vdd)
        value = name if name[0].isdigit() else f"${name}"
        for label, supply in (("low", vdd - SUPPLY_STEP), ("high", vdd + SUPPLY_STEP)):
            lines.append(f"alter vdd_dut dc={supply:.4f}")
            lines.append(f"tran 1p {stop} 0 {MAX_STEP_PS}p")
            lines.append(USAGE)
            lines.append(edge_measure("edge", supply, edge - 0.3e-9, kind, vdd))
            lines.append("let delay = edge - edge_ref")
            lines.append(f'echo "supply {kind} {value} {label} $&delay"')
            if tripped and index == 0:
                lines += trip_measure(supply)
                lines.append(f'echo "trip {kind} {label} $&trip_error"')
    return lines


def trip_measure(supply):
    """The replica's trip against the falling edge that ends its run, in the first cycle."""
    return [f"meas tran trip when v(xdtc.trip)={supply / 2:.6g} rise=1 td={FIRST_EDGE + T_REF / 4:.6g}",
            f"meas tran fall when v(xdtc.phase)={supply / 2:.6g} fall=1 td={FIRST_EDGE + T_REF / 4:.6g}",
            "let trip_error = trip - fall"]


def sine_control(vdd, period_code, delays):
    """Supply steps with the sine at the one-period code and code 0, delays being the square's in s."""
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter"]
    steps = [(str(code), f"{SINE_EDGE + delays[code] + SINE_MARGIN:.6g}") for code in (period_code, 0)]
    lines += supply_steps(vdd, "sine", steps, edge=SINE_EDGE)
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def duty_control(vdd, duty, period_code, zero_stop):
    """Hold edges at code 0 and at the one-period code for a square of one duty, the second run
    going on to the replica's trip."""
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter"]
    for code, stop in ((0, zero_stop), (period_code, FIRST_EDGE + duty * T_REF + TRIP_MARGIN)):
        lines += set_code(code, vdd)
        lines.append(f"tran 1p {stop:.6g} 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(edge_measure("edge", vdd, FIRST_EDGE - 0.3e-9))
        lines.append("let delay = edge - edge_ref")
        lines.append(f'echo "duty {round(100 * duty)} {code} $&delay"')
    lines += trip_measure(vdd)
    lines.append(f'echo "trip {round(100 * duty)} $&trip_error"')
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def write_deck(path, corner, kind, servo, control, duty=0.5):
    path.write_text("\n".join([
        f"DTC delay against code, refbuf and dtc on transistors, {kind} reference",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        circuit(kind, corner.vdd, servo, duty),
        control,
    ]) + "\n")
    return path


NUMBER = r"([-+0-9.eE]+)"
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed|timestep too small|singular matrix|interrupted|aborted", re.I | re.M)


def check_log(log):
    failures = [match.group(0) for match in FAILURE.finditer(log)]
    if failures:
        raise RuntimeError(f"ngspice reported {len(failures)} failure(s), first: {failures[0]}")


def read_results(log, codes):
    check_log(log)
    delays = {}
    for match in re.finditer(rf"^result (\d+) {NUMBER}\s*$", log, re.M):
        delays[int(match.group(1))] = float(match.group(2)) * 1e12
    missing = [code for code in codes if code not in delays]
    if missing:
        raise RuntimeError(f"no delay measured at codes {missing[:8]}")
    period = re.search(rf"^period {NUMBER} {NUMBER}\s*$", log, re.M)
    if not period:
        raise RuntimeError("no delay measured at the code of one oscillator period")
    period_code = round(float(period.group(1)))
    delays[period_code] = float(period.group(2)) * 1e12
    settled = {}
    for match in re.finditer(rf"^settled (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*$", log, re.M):
        settled[int(match.group(1))] = [float(value) for value in match.groups()[1:]]
    if set(settled) != {0, FULL_SCALE}:
        raise RuntimeError("settled runs at the end codes are missing")
    return delays, period_code, settled


def read_supply(log, kind):
    """Delay change per mV of vdd for each code stepped, from the low and high supply edges."""
    check_log(log)
    found = {}
    for match in re.finditer(rf"^supply {kind} {NUMBER} (low|high) {NUMBER}\s*$", log, re.M):
        found.setdefault(round(float(match.group(1))), {})[match.group(2)] = float(match.group(3)) * 1e12
    if not found:
        raise RuntimeError(f"no supply steps measured with the {kind} reference")
    slopes = {}
    for code, edges in found.items():
        if set(edges) != {"low", "high"}:
            raise RuntimeError(f"supply steps at code {code} with the {kind} reference are incomplete")
        slopes[code] = (edges["high"] - edges["low"]) / (2 * SUPPLY_STEP * 1e3)
    return slopes


def read_line(log, pattern, name):
    """The numbers of the one line that fully matches pattern, failing on a garbled or missing line."""
    lines = [line for line in log.splitlines() if line.startswith(pattern.split(" ")[0] + " ")]
    matches = [re.fullmatch(pattern.replace("NUMBER", NUMBER) + r"\s*", line) for line in lines]
    found = [match for match in matches if match]
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} lines of the {name}, 1 needed")
    values = [float(value) for value in found[0].groups()]
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"the {name} is not a number")
    return values


def read_conditions(transfer_log, duty_logs, period_code):
    """Hold-edge delays in ps at code 0 and the one-period code and the replica's trip error in s,
    by duty in % and supply offset in mV.

    The nominal edges are the transfer's own, the supply offsets come from the transfer deck's
    supply steps, the other duties from their own decks.
    """
    check_log(transfer_log)
    conditions = {}
    for label, offset in (("low", -10), ("nominal", 0), ("high", 10)):
        if label == "nominal":
            zero = read_line(transfer_log, "result 0 NUMBER", "code-0 edge at the nominal supply")[0]
            period = read_line(transfer_log, f"period {period_code} NUMBER", "one-period edge at the nominal supply")[0]
        else:
            zero = read_line(transfer_log, f"supply cmos 0 {label} NUMBER", f"code-0 edge at the {label} supply")[0]
            period = read_line(transfer_log, f"supply cmos {period_code} {label} NUMBER",
                               f"one-period edge at the {label} supply")[0]
        trip = read_line(transfer_log, f"trip cmos {label} NUMBER", f"replica trip at the {label} supply")[0]
        conditions[(50, offset)] = (zero * 1e12, period * 1e12, trip)
    for duty, log in duty_logs.items():
        check_log(log)
        zero = read_line(log, f"duty {duty} 0 NUMBER", f"code-0 edge at {duty} % duty")[0]
        period = read_line(log, f"duty {duty} {period_code} NUMBER", f"one-period edge at {duty} % duty")[0]
        trip = read_line(log, f"trip {duty} NUMBER", f"replica trip at {duty} % duty")[0]
        conditions[(duty, 0)] = (zero * 1e12, period * 1e12, trip)
    return conditions


def settled_range(condition, duty, period_code):
    """Full scale in ps with the servo settled, from the edges at code 0 and the one-period code.

    The replica's trip error at the level the condition ran at would move the ramp current by its
    share of the replica's run, which is the high phase.
    """
    zero, period, trip = condition
    if period <= zero:
        raise ValueError(f"the one-period edge at {period:.1f} ps is not later than code 0 at {zero:.1f} ps")
    return (period - zero) * FULL_SCALE / period_code * (1 - trip / (duty * T_REF))


def condition_errors(conditions, period_code):
    """Full-scale error in % of the design value at each condition."""
    return {key: 100 * (settled_range(value, key[0] / 100, period_code) / DESIGN_RANGE_PS - 1)
            for key, value in conditions.items()}


def level_for(points, error):
    """Servo level at which the replica trips error late, on the linearised scale.

    points are (level, trip error, ...) runs. The level is interpolated between the two runs that
    bracket the error, or extrapolated from the two nearest it.
    """
    ordered = sorted((point[0], dtc_servo.linearised(point[1])) for point in points)
    if len(ordered) < 2:
        raise ValueError("a servo level needs at least two runs")
    target = dtc_servo.linearised(error)
    pairs = list(zip(ordered, ordered[1:]))
    inside = [pair for pair in pairs if min(pair[0][1], pair[1][1]) <= target <= max(pair[0][1], pair[1][1])]
    if inside:
        (s0, y0), (s1, y1) = inside[0]
    else:
        (s0, y0), (s1, y1) = pairs[0] if target < ordered[0][1] else pairs[-1]
    if y1 == y0 or s1 == s0:
        raise ValueError(f"the runs at {s0:.4f} and {s1:.4f} V give no slope")
    return s0 + (target - y0) * (s1 - s0) / (y1 - y0)


def map_error(points, level):
    """Trip error at a servo level, interpolated on the linearised scale."""
    import numpy

    ordered = sorted(points)
    levels = numpy.array([point[0] for point in ordered])
    scale = numpy.array([dtc_servo.linearised(point[1]) for point in ordered])
    value = float(numpy.interp(level, levels, scale))
    return (value + (T_REF / 2) ** -0.5) ** -2 - T_REF / 2


def servo_stop(points, start, cycles=STOP_CYCLES):
    """Level where the servo's one-cycle map, integrated from start, comes to rest, and the last step.

    points are (level, trip error, servo step over one cycle) runs. The step between them is
    interpolated, so a map that does not bring the level back inside the runs fails.
    """
    import numpy

    ordered = sorted(points)
    levels = numpy.array([point[0] for point in ordered])
    steps = numpy.array([point[2] for point in ordered])
    if levels.size < 3 or numpy.any(numpy.diff(levels) <= 0):
        raise ValueError("the servo map needs at least three distinct levels")
    if not (numpy.all(numpy.isfinite(levels)) and numpy.all(numpy.isfinite(steps))):
        raise ValueError("the servo map holds values that are not numbers")
    level, step = float(start), 0.0
    for _ in range(cycles):
        if not levels[0] <= level <= levels[-1]:
            raise ValueError(f"the servo leaves the measured map at {level:.4f} V")
        step = float(numpy.interp(level, levels, steps))
        level += step
    if abs(step) > 1e-9:
        raise ValueError(f"the servo still moves {step * 1e3:.4f} mV a cycle after {cycles} cycles")
    return level


def stop_share(points, level):
    """Full-scale error in % at a servo level, against the settled level at 50 % duty."""
    return 100 * map_error(points, level) / (T_REF / 2)


def worst_slope(slopes):
    """The slope of largest magnitude, sign kept."""
    if not slopes:
        raise ValueError("no supply slopes")
    return worst_signed(slopes.values())


def worst_signed(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


def transfer_figures(delays, period_code):
    """End-point gain, INL against the end-point lines of the whole range and of one period, DNL of adjacent measured codes."""
    codes = sorted(delays)
    if len(codes) < 3 or codes[0] != 0 or codes[-1] != FULL_SCALE:
        raise ValueError("the transfer needs code 0, full scale and at least one code between")
    zero = delays[0]
    span = delays[FULL_SCALE] - zero
    if span <= 0:
        raise ValueError(f"full-scale delay is not above the zero-code delay ({span:.3f} ps)")
    if not 0 < period_code <= FULL_SCALE:
        raise ValueError(f"one-period code {period_code} lies outside the code range")
    if period_code not in delays:
        raise ValueError(f"no delay at the one-period code {period_code}")
    lsb = span / FULL_SCALE
    inl = {code: delays[code] - zero - lsb * code for code in codes}
    steps = [(high - low, delays[high] - delays[low]) for low, high in zip(codes, codes[1:])]
    dnl = [delay / (lsb * count) - 1 for count, delay in steps if count == 1]
    period_lsb = (delays[period_code] - zero) / period_code
    inl_period = [delays[code] - zero - period_lsb * code for code in codes if code <= period_code]
    return {
        "range_ps": span,
        "lsb_ps": lsb,
        "range_error_pct": 100 * (span - DESIGN_RANGE_PS) / DESIGN_RANGE_PS,
        "inl_ps": max(abs(value) for value in inl.values()),
        "inl_period_ps": max(abs(value) for value in inl_period),
        "period_code": period_code,
        "gain_word": 4 * period_code,
        "dnl_max_lsb": max(abs(value) for value in dnl) if dnl else None,
        "reversals": sum(1 for _, delay in steps if delay <= 0),
        "delay_zero_ps": zero,
    }, inl


def settled_figures(figures, settled, delays):
    """Range on the second cycle, checked against the single edges that give the transfer's shape.

    The first edge after the operating point runs 0.5 to 4 ps off the second at every code, because
    the receiver's tail gate and the DTC's bias nodes settle over a cycle.
    """
    first_edge_range = figures["range_ps"]
    settled_range = (settled[FULL_SCALE][0] - settled[0][0]) * 1e12
    if abs(settled_range - first_edge_range) > SHAPE_TOLERANCE * abs(settled_range):
        raise ValueError(f"the settled range {settled_range:.3f} ps differs from the first-edge range "
                         f"{first_edge_range:.3f} ps by more than {100 * SHAPE_TOLERANCE:.0f} %")
    return {
        "first_edge_range_ps": first_edge_range,
        "range_ps": settled_range,
        "range_error_pct": 100 * (settled_range - DESIGN_RANGE_PS) / DESIGN_RANGE_PS,
        "first_edge_offset_ps": settled[0][0] * 1e12 - delays[0],
    }


def run(deck, log_path):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    return log


def main():
    corner = loop.Corner()
    folder = corner.dir
    vdd = corner.vdd
    codes = bench_codes()
    try:
        # servo level and its one-cycle map out to the closes' starts
        servo, servo_error, gain, settle, points = dtc_servo.find_servo(corner, folder, bias_block=False)
        servo_map = list(points)
        for index, share in enumerate(MAP_SHARES):
            level = level_for(points, share * T_REF / 2)
            servo_map.append((level, *dtc_servo.run_point(corner, folder, level, False, f"map_{index}")))
        # A start outside the search's runs gets a run of its own.
        starts = {"high": level_for(servo_map, STOP_OFF * T_REF / 2), "low": level_for(servo_map, -STOP_OFF * T_REF / 2)}
        for name, level in starts.items():
            if not min(point[0] for point in servo_map) <= level <= max(point[0] for point in servo_map):
                servo_map.append((level, *dtc_servo.run_point(corner, folder, level, False, f"start_{name}")))
        stops = {name: stop_share(servo_map, servo_stop(servo_map, start)) for name, start in starts.items()}

        # transfer and supply steps
        deck = write_deck(folder / "dtc.sp", corner, "cmos", servo, transfer_control(codes, vdd))
        log = run(deck, folder / "dtc.log")
        delays, period_code, settled = read_results(log, codes)
        figures, inl = transfer_figures(delays, period_code)
        cmos = read_supply(log, "cmos")
        sine_deck = write_deck(folder / "dtc_sine.sp", corner, "sine", servo,
                               sine_control(vdd, period_code, {code: delays[code] * 1e-12 for code in (0, period_code)}))
        sine = read_supply(run(sine_deck, folder / "dtc_sine.log"), "sine")

        # other duties, each at the servo level that settles it
        duty_logs = {}
        zero_stop = FIRST_EDGE + delays[0] * 1e-12 + 0.4e-9
        for duty in DUTIES:
            if duty != 0.5:
                name = f"dtc_duty_{round(100 * duty)}"
                level = level_for(servo_map, (duty - 0.5) * T_REF)
                deck = write_deck(folder / f"{name}.sp", corner, "cmos", level,
                                  duty_control(vdd, duty, period_code, zero_stop), duty)
                duty_logs[round(100 * duty)] = run(deck, folder / f"{name}.log")
        conditions = read_conditions(log, duty_logs, period_code)
        errors = condition_errors(conditions, period_code)
    except (RuntimeError, ValueError, dtc_servo.ServoError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        return 1

    with open(folder / "transfer.csv", "w") as table:
        table.write("code,delay_ps,inl_ps\n")
        for code in sorted(delays):
            table.write(f"{code},{delays[code]:.4f},{inl[code]:.4f}\n")

    # settled-cycle checks
    status = 0
    for code, (delay, low, high, supply) in settled.items():
        if low > 0.1 * vdd or high < 0.9 * vdd:
            print(f"dtc bench: ref_d at code {code} swings only {low:.3f} to {high:.3f} V", file=sys.stderr)
            status = 1
    try:
        figures.update(settled_figures(figures, settled, delays))
    except ValueError as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        status = 1
    if figures["reversals"]:
        print(f"dtc bench: delay falls on {figures['reversals']} code steps", file=sys.stderr)
    if settle is None:
        print("dtc bench: the servo runs lay too close together to give its loop gain", file=sys.stderr)
        status = 1
    figures["ps_per_mv_cmos"] = worst_slope(cmos)
    figures["ps_per_mv_sine"] = worst_slope(sine)
    figures["supply_ma"] = -min(values[3] for values in settled.values()) * 1e3
    figures["servo_level_v"] = servo
    figures["servo_error_ps"] = servo_error * 1e12
    figures["servo_stop_high_pct"] = stops["high"]
    figures["servo_stop_low_pct"] = stops["low"]
    labels = {(40, 0): "duty_40", (50, 0): "duty_50", (60, 0): "duty_60", (50, -10): "vdd_low", (50, 10): "vdd_high"}
    for key, label in labels.items():
        figures[f"range_error_pct_{label}"] = errors[key]
    figures["range_error_worst_pct"] = worst_signed(errors.values())
    figures["condition_trip_ps"] = 1e12 * worst_signed(trip for _, _, trip in conditions.values())
    if settle is not None:
        figures["servo_gain"] = gain
        figures["servo_settle_us"] = settle * 1e6

    for name in ("range_ps", "range_error_pct", *(f"range_error_pct_{label}" for label in labels.values()),
                 "range_error_worst_pct", "condition_trip_ps", "lsb_ps", "inl_ps", "inl_period_ps", "period_code",
                 "gain_word", "dnl_max_lsb", "delay_zero_ps", "first_edge_range_ps", "first_edge_offset_ps",
                 "ps_per_mv_cmos", "ps_per_mv_sine", "supply_ma", "servo_level_v", "servo_error_ps",
                 "servo_stop_high_pct", "servo_stop_low_pct", "servo_gain", "servo_settle_us"):
        if figures.get(name) is not None:
            print(f"{name} = {figures[name]:.4g}")
    return status


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
