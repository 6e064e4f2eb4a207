"""DTC transfer bench: receiver, servoed DTC and its pulser load on transistors."""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dtc_servo  # noqa: E402
import loop  # noqa: E402

BITS = 10
FULL_SCALE = (1 << BITS) - 1
T_REF = dtc_servo.T_REF
FIRST_EDGE = dtc_servo.FIRST_EDGE
MAX_STEP_PS = 10
DESIGN_RANGE_PS = 267.0
OSCILLATOR_PERIOD_PS = 1e12 * T_REF / 30.72
SUPPLY_STEP = 0.01
SINE_AMPLITUDE = 0.2
COUPLING_SIDE = "80u"        # about 10 pF of MIM between the sine source and the pin
CODE_SPACING = 128
SHAPE_TOLERANCE = 0.01      # settled against first-edge range, above which the single edges do not give the shape
STDCELLS = dtc_servo.STDCELLS
RUN = dtc_servo.RUN
RESET_GAIN = 3304           # G0 of the logic, four times the one-period code at typical
DUTIES = (0.4, 0.5, 0.6)
ZERO_EDGES = 4              # settled edges at code 0, both phases of the period select twice
ZERO_SPREAD_PS = 0.5        # code-0 edges of one table that differ by more fail it
CLOSE_OFF = 0.10            # gain error that each close starts from
CLOSE_RUNS = 6
CLOSE_STEP = 40e-12
ZERO_RAW = "dtc_zero.raw"
END_WINDOW = 3e-9          # source edge to hold at full scale, 1.9 ns at typical and more at slow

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


def reference(kind, vdd, state, duty=0.5):
    """CMOS square starting low through 50 ohm, or a 0.4 V peak-to-peak sine through 50 ohm and a MIM.

    The square's receiver starts where the settling run left it. The sine starts at its trough with
    the pin held there by an .ic, so the receiver's mean starts at the divider's level and the first
    rising crossing lies at FIRST_EDGE.
    """
    servo = dtc_servo.state_ic("xdtc", "xrefbuf", state, vdd).split("\n")
    if kind == "cmos":
        return (f"vsrc ref_source 0 pwl({dtc_servo.reference_pwl(vdd, 4, duty)})\n"
                f"rsrc ref_source ref_in {dtc_servo.REF_IMPEDANCE}\n" + "\n".join(servo))
    start = FIRST_EDGE - T_REF / 4
    return (f"vsrc ref_source 0 sin(0 {SINE_AMPLITUDE} {1 / T_REF:.6g} {start:.6g} 0 -90)\n"
            f"rsrc ref_source ref_coupled {dtc_servo.REF_IMPEDANCE}\n"
            f"xcap_coupling ref_coupled ref_in cap_cmim w={COUPLING_SIDE} l={COUPLING_SIDE}\n"
            f".ic v(ref_in)={dtc_servo.COMMON_SHARE * vdd - SINE_AMPLITUDE:.6f}\n"
            + "\n".join(servo[:-1]) + "\n"
            + dtc_servo.receiver_ic("xrefbuf", vdd, 2 * SINE_AMPLITUDE))


def circuit(kind, vdd, state, duty=0.5):
    return f"""
* supplies
vdd_dut vdd_dut 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* reference
{reference(kind, vdd, state, duty)}

* bias currents from the bias block
iib vdd_bench ib 20u
iib_pulser vdd_bench ib_pulser 20u
iib_refreg vdd_bench ib_refreg 20u

* code bits through kit buffers
{code_sources(vdd)}

* circuit under test, servo and receiver started where the settling run left them
xrefreg ib_refreg vdd_ref vdd_dut 0 refreg
xrefbuf ref_in ref_clk ref_clk_n vdd_ref vdd_dut 0 refbuf
xdtc ref_clk {" ".join(f"code_{bit}" for bit in reversed(range(BITS)))} ref_d ib vdd_ref vdd_dut 0 dtc

* receiver loads, the logic's clock inputs and wire
cw_ref_clk ref_clk 0 5f
cin_ref_clk ref_clk 0 5f
cin_ref_clk_n ref_clk_n 0 5f

* the DTC's loads: pulser, the PFD's clock flip-flop and wire
cw_ref_d ref_d 0 5f
xpfd_clock up up_n ref_d vdd_dut vdd_dut vdd_dut 0 sg13g2_dfrbp_1
xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd_dut 0 pulser
cw_hold hold 0 3f
cw_hold_b hold_b 0 3f
"""


def edge_measure(name, vdd, td, kind="cmos", source_vdd=None):
    """The hold edge that the sampler sees against the source's own crossing, which no supply step moves."""
    level = 0 if kind == "sine" else (source_vdd or vdd) / 2
    return (f"meas tran {name} when v(hold)={vdd / 2:.6g} rise=1 td={td:.6g}\n"
            f"meas tran {name}_ref when v(ref_source)={level:.6g} rise=1 td={td - 0.5e-9:.6g}")


def transfer_control(codes, vdd):
    """Delay of each code on one edge, the one-period code, the supply steps and the settled cycles."""
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter"]
    edge_td = FIRST_EDGE - 0.3e-9
    stop_margin = 0.4e-9

    # single edge per code
    # The operating point with the reference low is the state that the ramp and the bank return to
    # every cycle, so one edge gives the settled delay at a fraction of the cost.
    ends = [0, FULL_SCALE]
    for code in ends + [code for code in codes if code not in ends]:
        lines += set_code(code, vdd)
        if code in ends:
            lines.append(f"tran 1p {FIRST_EDGE + END_WINDOW:.6g} 0 {MAX_STEP_PS}p")
        else:
            lines.append(f"let stop = {FIRST_EDGE:.6g} + $end_0 + ($end_{FULL_SCALE} - $end_0) * {code / FULL_SCALE:.6f} + {stop_margin:.3g}")
            lines.append(f"tran 1p $&stop 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(edge_measure("edge", vdd, edge_td))
        lines.append("let delay = edge - edge_ref")
        lines.append(f'echo "result {code} $&delay"')
        if code in ends:
            lines.append(f"set end_{code} = $&delay")

    # one oscillator period at N = 30.72
    lines.append(f"let lsb = ($end_{FULL_SCALE} - $end_0) / {FULL_SCALE}")
    lines.append(f"let period_code = min(floor({OSCILLATOR_PERIOD_PS}e-12 / lsb + 0.5), {FULL_SCALE})")
    for bit in range(BITS):
        lines.append(f"let level = {vdd} * (floor(period_code / {1 << bit}) % 2)")
        lines.append(f"alter vcode_{bit} dc = $&level")
    lines.append(f"let stop = {FIRST_EDGE:.6g} + $end_0 + period_code * lsb + {stop_margin:.3g}")
    lines.append("set period_stop = $&stop")
    lines.append("set period_code = $&period_code")
    lines.append(f"tran 1p $period_stop 0 {MAX_STEP_PS}p")
    lines.append(USAGE)
    lines.append(edge_measure("edge", vdd, edge_td))
    lines.append("let delay = edge - edge_ref")
    lines.append('echo "period $period_code $&delay"')

    # supply steps at the period code and at code 0
    # The servo's integrator keeps its nominal level, as it would through a 50 MHz ripple.
    lines += supply_steps(vdd, "cmos", ["period_code", "0"], "$period_stop")

    # settled cycles at both ends
    # Running cycles check that the single-edge delay is the settled one, that both phases of the
    # period select give one delay, that ref_d returns low each cycle and that the servo stays
    # still, and give the supply current over the second cycle.
    for code, count in ((0, ZERO_EDGES), (FULL_SCALE, 2)):
        lines += set_code(code, vdd)
        lines.append(f"tran 1p {FIRST_EDGE + (count - 1) * T_REF + T_REF / 2:.6g} 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        if code == 0:
            lines.append(f"write {ZERO_RAW} v(xdtc.servo)")
        for edge in range(1, count):
            start = FIRST_EDGE + edge * T_REF
            lines.append(edge_measure("settled", vdd, start - 0.3e-9))
            lines.append("let settled_delay = settled - settled_ref")
            lines.append(f'echo "edge {code} {edge} $&settled_delay"')
        start = FIRST_EDGE + T_REF
        lines.append(f"meas tran low_{code} min v(ref_d) from={start - 0.6e-9:.6g} to={start - 0.2e-9:.6g}")
        lines.append(f"meas tran high_{code} max v(ref_d) from={start + 0.5e-9 + (0.3e-9 if code else 0):.6g} to={start + T_REF / 2 - 0.2e-9:.6g}")
        lines.append(f"meas tran supply_{code} avg i(vdd_dut) from={start - 0.2e-9:.6g} to={start + T_REF - 0.2e-9:.6g}")
        lines.append(f'echo "settled {code} $&low_{code} $&high_{code} $&supply_{code}"')

    # replica trip at the supply steps
    lines += trip_runs(vdd, 0.5, (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP, vdd))
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def supply_steps(vdd, kind, code_names, stop):
    """Edges at vdd - 10 mV, vdd + 10 mV and vdd for each code named (a control variable or a number).

    Only the source is altered. A reset between the steps made the operating point fail at -40 C,
    and the initial conditions it would have moved sit on nodes that the step shifts equally.
    """
    lines = []
    for name in code_names:
        value = name if name[0].isdigit() else f"${name}"
        for bit in range(BITS):
            lines.append(f"let level = {vdd} * (floor({value} / {1 << bit}) % 2)")
            lines.append(f"alter vcode_{bit} dc = $&level")
        for label, supply in (("low", vdd - SUPPLY_STEP), ("high", vdd + SUPPLY_STEP), ("nominal", vdd)):
            lines.append(f"alter vdd_dut dc={supply:.4f}")
            lines.append(f"tran 1p {stop} 0 {MAX_STEP_PS}p")
            lines.append(USAGE)
            lines.append(edge_measure("edge", supply, FIRST_EDGE - 0.3e-9, kind, vdd))
            lines.append("let delay = edge - edge_ref")
            lines.append(f'echo "supply {kind} {value} {label} $&delay"')
    return lines


def trip_runs(vdd, duty, supplies):
    """The replica's trip against the edge that ends its run, with the servo held, at each supply."""
    lines = []
    stop = FIRST_EDGE + 1.5 * RUN
    for supply in supplies:
        lines.append(f"alter vdd_dut dc={supply:.4f}")
        lines.append(f"tran 1p {stop:.6g} 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(f"meas tran trip when v(xdtc.trip)={supply / 2:.6g} rise=1 td={FIRST_EDGE + 1e-9:.6g}")
        lines.append(f"meas tran end when v(xdtc.period_end)={supply / 2:.6g} rise=1 td={FIRST_EDGE + 1e-9:.6g}")
        lines.append("let trip_error = trip - end")
        lines.append(f'echo "trip {100 * duty:.0f} {1e3 * (supply - vdd):+.0f} $&trip_error"')
    return lines


def duty_control(vdd, duty):
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter"]
    lines += trip_runs(vdd, duty, (vdd,))
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def sine_control(vdd, period_code, delay_period_s):
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter"]
    stop = FIRST_EDGE + delay_period_s + 0.6e-9
    lines += supply_steps(vdd, "sine", [str(period_code), "0"], f"{stop:.6g}")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def write_deck(path, corner, kind, state, control, duty=0.5):
    path.write_text("\n".join([
        f"DTC delay against code, refbuf and dtc on transistors, {kind} reference",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        circuit(kind, corner.vdd, state, duty),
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
    """Single-edge delays, the one-period code, the settled edges and the settled cycles' levels."""
    check_log(log)
    delays = {}
    for match in re.finditer(rf"^result (\d+) {NUMBER}\s*$", log, re.M):
        delays[int(match.group(1))] = finite(match.group(2), f"delay at code {match.group(1)}") * 1e12
    missing = [code for code in codes if code not in delays]
    if missing:
        raise RuntimeError(f"no delay measured at codes {missing[:8]}")
    period = re.search(rf"^period {NUMBER} {NUMBER}\s*$", log, re.M)
    if not period:
        raise RuntimeError("no delay measured at the code of one oscillator period")
    period_code = round(finite(period.group(1), "one-period code"))
    delays[period_code] = finite(period.group(2), "one-period delay") * 1e12
    edges = {}
    for match in re.finditer(rf"^edge (\d+) (\d+) {NUMBER}\s*$", log, re.M):
        edges.setdefault(int(match.group(1)), {})[int(match.group(2))] = finite(match.group(3), "settled delay") * 1e12
    if set(edges.get(0, {})) != set(range(1, ZERO_EDGES)) or set(edges.get(FULL_SCALE, {})) != {1}:
        raise RuntimeError("settled edges at the end codes are missing")
    settled = {}
    for match in re.finditer(rf"^settled (\d+) {NUMBER} {NUMBER} {NUMBER}\s*$", log, re.M):
        settled[int(match.group(1))] = [finite(value, "settled level") for value in match.groups()[1:]]
    if set(settled) != {0, FULL_SCALE}:
        raise RuntimeError("settled runs at the end codes are missing")
    return delays, period_code, edges, settled


def finite(text, name):
    value = float(text)
    if not math.isfinite(value):
        raise RuntimeError(f"the {name} is not a number")
    return value


def read_trips(log):
    """Replica trip error in s against the edge that ends its run, by duty in % and supply offset in mV."""
    check_log(log)
    trips = {}
    for match in re.finditer(rf"^trip (\d+) ([-+]\d+) {NUMBER}\s*$", log, re.M):
        trips[(int(match.group(1)), int(match.group(2)))] = finite(match.group(3), "replica trip error")
    if not trips:
        raise RuntimeError("no replica trip measured")
    return trips


def zero_spread(edges):
    """Largest difference between the settled code-0 edges, in ps."""
    values = list(edges[0].values())
    if len(values) < 2:
        raise ValueError("fewer than two settled code-0 edges")
    return max(values) - min(values)


def read_supply(log, kind):
    """Delay change per mV of vdd for each code stepped, from the low and high supply edges."""
    check_log(log)
    found = {}
    for match in re.finditer(rf"^supply {kind} {NUMBER} (low|high|nominal) {NUMBER}\s*$", log, re.M):
        found.setdefault(round(float(match.group(1))), {})[match.group(2)] = float(match.group(3)) * 1e12
    if not found:
        raise RuntimeError(f"no supply steps measured with the {kind} reference")
    slopes = {}
    for code, edges in found.items():
        if set(edges) != {"low", "high", "nominal"}:
            raise RuntimeError(f"supply steps at code {code} with the {kind} reference are incomplete")
        slopes[code] = (edges["high"] - edges["low"]) / (2 * SUPPLY_STEP * 1e3)
    return slopes


def worst_slope(slopes):
    """The slope of largest magnitude, sign kept."""
    if not slopes:
        raise ValueError("no supply slopes")
    return max(slopes.values(), key=abs)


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


def settled_figures(figures, edges, delays):
    """Range on the second cycle, checked against the single edges that give the transfer's shape.

    The first edge after the operating point runs 0.5 to 4 ps off the second at every code, because
    the receiver's tail gate and the DTC's bias nodes settle over a cycle.
    """
    first_edge_range = figures["range_ps"]
    settled_range = edges[FULL_SCALE][1] - edges[0][1]
    if abs(settled_range - first_edge_range) > SHAPE_TOLERANCE * abs(settled_range):
        raise ValueError(f"the settled range {settled_range:.3f} ps differs from the first-edge range "
                         f"{first_edge_range:.3f} ps by more than {100 * SHAPE_TOLERANCE:.0f} %")
    return {
        "first_edge_range_ps": first_edge_range,
        "range_ps": settled_range,
        "range_error_pct": 100 * (settled_range - DESIGN_RANGE_PS) / DESIGN_RANGE_PS,
        "first_edge_offset_ps": edges[0][1] - delays[0],
    }


def spread_figures(range_ps, period_lsb_ps, trips, supply_lsb):
    """Full scale against its design value and the one-period code against the reset gain, over
    duty and supply, with the servo settled at each.

    Held at its level, the servo sees a replica trip that moves by the trip error's shift, and it
    then moves the ramp current, and so the full scale, by that shift's share of the run. A duty and
    a supply offset add their shifts. supply_lsb maps each supply offset in mV to the delay per code
    at the held level against the nominal one.
    """
    nominal = trips.get((50, 0))
    if nominal is None:
        raise ValueError("no replica trip at 50 % duty and the nominal supply")
    duties = sorted({duty for duty, offset in trips if offset == 0})
    offsets = sorted({offset for duty, offset in trips if duty == 50})
    if set(duties) != {round(100 * duty) for duty in DUTIES} or set(offsets) != {-10, 0, 10}:
        raise ValueError(f"replica trips at duties {duties} and supply offsets {offsets} do not cover the bench's")
    if set(supply_lsb) != set(offsets):
        raise ValueError("the held delay per code is missing at a supply offset")
    errors, gains = {}, {}
    for duty in duties:
        for offset in offsets:
            shift = trips[(duty, 0)] + trips[(50, offset)] - 2 * nominal
            scale = supply_lsb[offset] * (1 - shift / RUN)
            errors[(duty, offset)] = 100 * (range_ps * scale / DESIGN_RANGE_PS - 1)
            gains[(duty, offset)] = 100 * (4 * OSCILLATOR_PERIOD_PS / (period_lsb_ps * scale) / RESET_GAIN - 1)
    return {"full_scale_error_pct": worst_signed(errors.values()), "gain_error_pct": worst_signed(gains.values())}, errors


def worst_signed(values):
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values, key=abs)


def held_lsb(log, period_code):
    """Delay per code over one period at each supply offset with the servo held, against nominal."""
    check_log(log)
    found = {}
    for match in re.finditer(rf"^supply cmos {NUMBER} (low|high|nominal) {NUMBER}\s*$", log, re.M):
        found.setdefault(round(float(match.group(1))), {})[match.group(2)] = finite(match.group(3), "supply-step delay")
    if set(found) != {0, period_code} or any(set(edges) != {"low", "high", "nominal"} for edges in found.values()):
        raise RuntimeError("supply steps at code 0 and at the one-period code are incomplete")
    lsb = {label: found[period_code][label] - found[0][label] for label in ("low", "high", "nominal")}
    if not lsb["nominal"] > 0:
        raise RuntimeError("the one-period code's delay is not above code 0's at the nominal supply")
    return {-10: lsb["low"] / lsb["nominal"], 10: lsb["high"] / lsb["nominal"], 0: 1.0}


# servo closes

def close_start(points, off):
    """The servo level at which the DTC's gain is off by the share off, from the search's last two runs.

    On the linearised scale the trip error is straight in the servo level, and a gain off by a
    share lengthens the replica's run by that share.
    """
    (s0, e0, _), (s1, e1, _) = points[-2], points[-1]
    y0, y1 = dtc_servo.linearised(e0), dtc_servo.linearised(e1)
    if y1 == y0:
        raise ValueError("the search's last two runs give no slope to start the closes from")
    target = dtc_servo.linearised(RUN * off)
    return s1 + (target - y1) * (s1 - s0) / (y1 - y0)


def close_deck(corner, path, servo, raw):
    cycles = 2 * CLOSE_RUNS
    path.write_text(dtc_servo.reference_path(corner, servo, False, cycles) + f"""
.control
set num_threads=1
option method=trap reltol=1e-4
save v(xdtc.servo)
tran 1p {FIRST_EDGE + cycles * T_REF:.6g} 0 {CLOSE_STEP:.3g}
write {raw} v(xdtc.servo)
rusage all
.endc
.end
""")
    return [FIRST_EDGE + 2 * k * T_REF for k in range(CLOSE_RUNS + 1)]


def close_stop(time, servo, starts, settled, slope):
    """Gain error in % of the settled level where the servo stands before the last run's start.

    slope is the trip error's change in s per V of the servo at the settled level, and a trip error
    is that share of the run in gain.
    """
    import numpy

    time = numpy.asarray(time, dtype=float)
    servo = numpy.asarray(servo, dtype=float)
    if time.size < 2 or time.shape != servo.shape or not numpy.all(numpy.isfinite(servo)):
        raise ValueError("the close's servo waveform is missing or not a number")
    instant = starts[-1] - dtc_servo.SAMPLE_LEAD
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"the close's waveform ends before {instant * 1e9:.3f} ns")
    if not slope < 0:
        raise ValueError(f"the trip error rises with the servo level ({slope:.3g} s/V)")
    level = float(numpy.interp(instant, time, servo))
    return 100 * slope * (level - settled) / RUN


def run(deck, log_path):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    return log


def main():
    from sspll.raw import read_raw

    corner = loop.Corner()
    folder = corner.dir
    vdd = corner.vdd
    codes = bench_codes()
    try:
        # servo level, settled start and closes
        servo, servo_error, gain, settle, points = dtc_servo.find_servo(corner, folder, bias_block=False)
        corner.servo_levels = {False: (servo, servo_error, gain, settle, points)}
        state = dtc_servo.settled_levels(corner, MAX_STEP_PS * 1e-12, bias_block=False)
        slope = dtc_servo.next_guess([(level, error) for level, error, _ in points])[1]
        stops = {}
        for name, off in (("high", CLOSE_OFF), ("low", -CLOSE_OFF)):
            deck = folder / f"dtc_close_{name}.sp"
            starts = close_deck(corner, deck, close_start(points, off), f"dtc_close_{name}.raw")
            run(deck, deck.with_suffix(".log"))
            close = read_raw(deck.with_suffix(".raw"))
            stops[name] = close_stop(close.time, close["xdtc.servo"], starts, state["servo"], slope)

        # transfer, supply steps and trips at 50 % duty
        deck = write_deck(folder / "dtc.sp", corner, "cmos", state, transfer_control(codes, vdd))
        log = run(deck, folder / "dtc.log")
        delays, period_code, edges, settled = read_results(log, codes)
        figures, inl = transfer_figures(delays, period_code)
        cmos = read_supply(log, "cmos")
        supply_lsb = held_lsb(log, period_code)
        trips = read_trips(log)
        zero = read_raw(folder / ZERO_RAW)
        drift = dtc_servo.servo_drift(zero.time, zero["xdtc.servo"],
                                      [FIRST_EDGE + k * T_REF for k in range(ZERO_EDGES)])

        # trips at the other duties
        for duty in DUTIES:
            if duty != 0.5:
                name = f"dtc_duty_{round(100 * duty)}"
                deck = write_deck(folder / f"{name}.sp", corner, "cmos", state, duty_control(vdd, duty), duty)
                trips.update(read_trips(run(deck, folder / f"{name}.log")))

        # sine reference
        sine_deck = write_deck(folder / "dtc_sine.sp", corner, "sine", state,
                               sine_control(vdd, period_code, delays[period_code] * 1e-12))
        sine = read_supply(run(sine_deck, folder / "dtc_sine.log"), "sine")
    except (RuntimeError, ValueError, dtc_servo.ServoError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        return 1

    with open(folder / "transfer.csv", "w") as table:
        table.write("code,delay_ps,inl_ps\n")
        for code in sorted(delays):
            table.write(f"{code},{delays[code]:.4f},{inl[code]:.4f}\n")

    # settled-cycle checks
    status = 0
    for code, (low, high, supply) in settled.items():
        if low > 0.1 * vdd or high < 0.9 * vdd:
            print(f"dtc bench: ref_d at code {code} swings only {low:.3f} to {high:.3f} V", file=sys.stderr)
            status = 1
    try:
        figures.update(settled_figures(figures, edges, delays))
        period_lsb = (delays[period_code] - delays[0]) / period_code * figures["range_ps"] / figures["first_edge_range_ps"]
        spread, _ = spread_figures(figures["range_ps"], period_lsb, trips, supply_lsb)
        figures.update(spread)
        figures["period_gain"] = 4 * OSCILLATOR_PERIOD_PS / period_lsb
        figures["zero_spread_ps"] = zero_spread(edges)
        figures["servo_drift_mv"] = drift * 1e3
        dtc_servo.check_drift(drift)
    except (ValueError, dtc_servo.ServoError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        status = 1
    if figures.get("zero_spread_ps", 0) > ZERO_SPREAD_PS:
        print(f"dtc bench: the settled code-0 edges differ by {figures['zero_spread_ps']:.3f} ps", file=sys.stderr)
        status = 1
    if figures["reversals"]:
        print(f"dtc bench: delay falls on {figures['reversals']} code steps", file=sys.stderr)
    if settle is None:
        print("dtc bench: the servo runs lay too close together to give its loop gain", file=sys.stderr)
        status = 1
    figures["ps_per_mv_cmos"] = worst_slope(cmos)
    figures["ps_per_mv_sine"] = worst_slope(sine)
    figures["supply_ma"] = -min(values[2] for values in settled.values()) * 1e3
    figures["servo_level_v"] = servo
    figures["servo_error_ps"] = servo_error * 1e12
    figures["servo_stop_high_pct"] = stops["high"]
    figures["servo_stop_low_pct"] = stops["low"]
    for (duty, offset), error in sorted(trips.items()):
        figures[f"trip_{duty}_{offset + 10}"] = error * 1e12
    if settle is not None:
        figures["servo_gain"] = gain
        figures["servo_settle_us"] = settle * 1e6

    for name in ("range_ps", "range_error_pct", "full_scale_error_pct", "gain_error_pct", "period_gain",
                 "lsb_ps", "inl_ps", "inl_period_ps", "period_code", "gain_word",
                 "dnl_max_lsb", "delay_zero_ps", "first_edge_range_ps", "first_edge_offset_ps", "zero_spread_ps",
                 "ps_per_mv_cmos", "ps_per_mv_sine", "supply_ma",
                 "servo_level_v", "servo_error_ps", "servo_gain", "servo_settle_us", "servo_drift_mv",
                 "servo_stop_high_pct", "servo_stop_low_pct"):
        if figures.get(name) is not None:
            print(f"{name} = {figures[name]:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
