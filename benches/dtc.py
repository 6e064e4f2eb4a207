"""DTC transfer bench: reference buffer and DTC on transistors, delay against code."""

import os
import re
import subprocess
import sys
from pathlib import Path

BITS = 10
FULL_SCALE = (1 << BITS) - 1
PERIOD_NS = 6.4
EDGE_NS = 0.3
SETTLE_CYCLES = 2
MAX_STEP_PS = 10
OSCILLATOR_PERIOD_PS = 208.3

CODE_SPACING = 32

# running totals of CPU time, time points and iterations after every tran
USAGE = "rusage trantime tranpoints traniter"


def bench_codes(spacing=CODE_SPACING):
    """Every spacing-th code, the binary carries on both sides, and the ends."""
    codes = set(range(0, FULL_SCALE + 1, spacing))
    for bit in range(BITS + 1):
        codes.update({(1 << bit) - 1, min(1 << bit, FULL_SCALE)})
    codes.add(FULL_SCALE)
    return sorted(codes)


def circuit(vdd):
    return f"""
* supplies
vdd_dut vdd_dut 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* reference source, 156.25 MHz CMOS through 50 ohm
* The receiver input starts half a swing under its trip point, which is the charge the coupling
* capacitor settles to, so the first edge is a settled one and the ramp starts reset.
vref ref_source 0 pwl(0 0 {reference_edges(vdd)}) r=0
.ic v(xrefbuf.receive)=0
rref ref_source ref_in 50

* bias current from the bias block
iib vdd_bench ib 20u

* code bits through kit buffers
{code_sources()}

* circuit under test
xrefbuf ref_in ref_clk ref_clk_n vdd_dut 0 refbuf
xdtc ref_clk {" ".join(f"code_{bit}" for bit in reversed(range(BITS)))} ref_d ib vdd_dut 0 dtc

* logic clock loads, estimate of the standard-cell clock inputs
cclock ref_clk 0 10f
cclock_n ref_clk_n 0 10f

* pulser input, estimate until that block exists
xpulser_input pulser_b ref_d vdd_bench 0 sg13g2_inv_2
cpulser_wire ref_d 0 5f
cpulser_out pulser_b 0 2f
"""


def reference_edges(vdd):
    low = EDGE_NS - 0.05
    high = low + PERIOD_NS / 2
    points = [(low, 0), (low + 0.1, vdd), (high, vdd), (high + 0.1, 0), (PERIOD_NS, 0)]
    return " ".join(f"{time:.3f}n {level}" for time, level in points)


def code_sources():
    lines = []
    for bit in range(BITS):
        lines.append(f"vcode_{bit} code_source_{bit} 0 dc 0")
        lines.append(f"xbuffer_{bit} code_{bit} code_source_{bit} vdd_bench 0 sg13g2_buf_1")
    return "\n".join(lines)


def set_code(code, vdd):
    return [f"alter vcode_{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(BITS)]


def control(codes, vdd):
    half = vdd / 2
    lines = [".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7"]

    # single edge per code
    # The operating point with the reference low is the state that the ramp and the floating bottom
    # plates return to every cycle, so one edge gives the settled delay at a fraction of the cost.
    # Each run stops just after ref_d crosses, at a time interpolated from the two end codes.
    ends = [0, FULL_SCALE]
    for code in ends + [code for code in codes if code not in ends]:
        lines += set_code(code, vdd)
        if code in ends:
            lines.append(f"tran 1p {EDGE_NS + PERIOD_NS / 2:.3f}n 0 {MAX_STEP_PS}p")
        else:
            lines.append(f"let stop = $end_0 + ($end_{FULL_SCALE} - $end_0) * {code / FULL_SCALE:.6f} + {EDGE_NS + 0.4}e-9")
            lines.append(f"tran 1p $&stop 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(f"meas tran delay_{code} trig v(ref_clk) val={half} rise=1 targ v(ref_d) val={half} rise=1")
        lines.append(f"echo \"result {code} $&delay_{code}\"")
        if code in ends:
            lines.append(f"set end_{code} = $&delay_{code}")

    # one oscillator period
    # The loop uses codes 0 to one period at 4.8 GHz, and its gain comes from their end points, so
    # the code of one period is found from the end codes and measured itself.
    lines.append(f"let lsb = ($end_{FULL_SCALE} - $end_0) / {FULL_SCALE}")
    lines.append(f"let period_code = min(floor({OSCILLATOR_PERIOD_PS}e-12 / lsb + 0.5), {FULL_SCALE})")
    for bit in range(BITS):
        lines.append(f"let level = {vdd} * (floor(period_code / {1 << bit}) % 2)")
        lines.append(f"alter vcode_{bit} dc = $&level")
    lines.append(f"let stop = $end_0 + period_code * lsb + {EDGE_NS + 0.4}e-9")
    lines.append("set period_code = $&period_code")
    lines.append("set period_stop = $&stop")
    lines.append(f"tran 1p $period_stop 0 {MAX_STEP_PS}p")
    lines.append(USAGE)
    lines.append(f"meas tran delay_period trig v(ref_clk) val={half} rise=1 targ v(ref_d) val={half} rise=1")
    lines.append("echo \"period $period_code $&delay_period\"")

    # settled cycles at both ends
    # Two cycles check that ref_d returns low each cycle and that the single-edge delay is the
    # settled one, and give the supply current over the last cycle.
    start = EDGE_NS + (SETTLE_CYCLES - 1) * PERIOD_NS
    for code in (0, FULL_SCALE):
        lines += set_code(code, vdd)
        lines.append(f"tran 1p {start + PERIOD_NS:.3f}n 0 {MAX_STEP_PS}p")
        lines.append(USAGE)
        lines.append(f"meas tran settled_{code} trig v(ref_clk) val={half} rise={SETTLE_CYCLES} "
                     f"targ v(ref_d) val={half} rise={SETTLE_CYCLES}")
        lines.append(f"meas tran low_{code} min v(ref_d) from={start + PERIOD_NS / 2 + 0.8:.3f}n to={start + PERIOD_NS:.3f}n")
        lines.append(f"meas tran high_{code} max v(ref_d) from={start + 1.0:.3f}n to={start + PERIOD_NS / 2:.3f}n")
        lines.append(f"meas tran supply_{code} avg i(vdd_dut) from={start:.3f}n to={start + PERIOD_NS:.3f}n")
        lines.append(f"echo \"settled {code} $&settled_{code} $&low_{code} $&high_{code} $&supply_{code}\"")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def write_deck(folder, codes, vdd):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    deck = folder / "dtc.sp"
    deck.write_text("\n".join([
        "DTC delay against code, refbuf and dtc on transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        circuit(vdd),
        control(codes, vdd),
    ]) + "\n")
    return deck


NUMBER = r"([-+0-9.eE]+)"
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed|timestep too small|singular matrix|interrupted|aborted", re.I | re.M)


def read_results(log, codes):
    failures = [match.group(0) for match in FAILURE.finditer(log)]
    if failures:
        raise RuntimeError(f"ngspice reported {len(failures)} failure(s), first: {failures[0]}")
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


def transfer_figures(delays, period_code):
    """End-point gain, INL against the end-point lines of the whole range and of one period, DNL of adjacent measured codes."""
    codes = sorted(delays)
    if len(codes) < 3 or codes[0] != 0 or codes[-1] != FULL_SCALE:
        raise ValueError("the transfer needs code 0, full scale and at least one code between")
    zero = delays[0]
    span = delays[FULL_SCALE] - zero
    if span <= 0:
        raise ValueError(f"full-scale delay is not above the zero-code delay ({span:.3f} ps)")
    lsb = span / FULL_SCALE
    inl = {code: delays[code] - zero - lsb * code for code in codes}
    steps = [(high - low, delays[high] - delays[low]) for low, high in zip(codes, codes[1:])]
    dnl = [delay / (lsb * count) - 1 for count, delay in steps if count == 1]
    period_lsb = (delays[period_code] - zero) / period_code
    inl_period = [delays[code] - zero - period_lsb * code for code in codes if code <= period_code]
    return {
        "range_ps": span,
        "lsb_ps": lsb,
        "inl_ps": max(abs(value) for value in inl.values()),
        "inl_period_ps": max(abs(value) for value in inl_period),
        "period_code": period_code,
        "dnl_max_lsb": max(abs(value) for value in dnl) if dnl else None,
        "reversals": sum(1 for _, delay in steps if delay <= 0),
        "delay_zero_ps": zero,
    }, inl


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = bench_codes()
    deck = write_deck(folder, codes, vdd)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "dtc.log").write_text(log)
    if run.returncode != 0:
        print(f"ngspice exited with {run.returncode}, see {folder / 'dtc.log'}", file=sys.stderr)
        return 1
    try:
        delays, period_code, settled = read_results(log, codes)
        figures, inl = transfer_figures(delays, period_code)
    except (RuntimeError, ValueError) as error:
        print(f"dtc bench: {error}", file=sys.stderr)
        return 1

    with open(folder / "transfer.csv", "w") as table:
        table.write("code,delay_ps,inl_ps\n")
        for code in sorted(delays):
            table.write(f"{code},{delays[code]:.4f},{inl[code]:.4f}\n")

    # settled-cycle checks
    status = 0
    for code, (delay, low, high, supply) in settled.items():
        drift = delay * 1e12 - delays[code]
        if abs(drift) > 0.5:
            print(f"dtc bench: settled delay at code {code} differs by {drift:.3f} ps from the first edge", file=sys.stderr)
            status = 1
        if low > 0.1 * vdd or high < 0.9 * vdd:
            print(f"dtc bench: ref_d at code {code} swings only {low:.3f} to {high:.3f} V", file=sys.stderr)
            status = 1
    if figures["reversals"]:
        print(f"dtc bench: delay falls on {figures['reversals']} code steps", file=sys.stderr)
    supply_ma = -min(values[3] for values in settled.values()) * 1e3

    for name in ("range_ps", "lsb_ps", "inl_ps", "inl_period_ps", "period_code", "dnl_max_lsb", "delay_zero_ps"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.4g}")
    print(f"supply_ma = {supply_ma:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
