"""Quiet rail bench: the regulator's own figures and the reference path's delay to hold against vdd."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dtc_servo  # noqa: E402
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
BLOCKS = ("bias", "refreg", "refbuf", "dtc", "pulser", "sampler")
BITS = 10
CODE = 512
T_REF = dtc_servo.T_REF
FIRST_EDGE = dtc_servo.FIRST_EDGE
SUPPLY_STEP = 0.01
RIPPLE_HZ = 50e6
RIPPLE_EDGES = 9            # edges 3 to 9 carry the fit, after the receiver's first-cycle settling
STATIC_EDGE = 3
SINE_AMPLITUDE = 0.2
COUPLING_SIDE = "80u"
# Near the held samples' 0.37 V. At exactly 0.37 V the operating point at typical failed to converge
# through gmin and source stepping.
SAMPLER_COMMON = 0.4
RAIL = 0.9                  # the rail's design level; ref_clk and hold are timed at half of it
MAX_STEP_PS = 10
LOAD_STEP = 0.5e-3
POWER_UP_STOP = 12e-6
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {OSDI / name}.osdi\n" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
NUMBER = r"([-+0-9.eE]+)"
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed|timestep too small|singular matrix|interrupted|aborted", re.I | re.M)
USAGE = "rusage trantime tranpoints traniter"


class BenchError(RuntimeError):
    pass


class Corner:
    """A corner of the locked limits, with a model header written as the sign-off writes it."""

    def __init__(self, name, folder, limits=ROOT / "signoff/sspll.limits.toml"):
        corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text()).get("corner", [])}
        if name not in corners:
            raise BenchError(f"no corner {name} in {limits}")
        entry = corners[name]
        self.name = name
        self.vdd = float(entry["vdd"])
        self.temp = float(entry["temp"])
        self.dir = Path(folder).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        self.header = self.dir / "header.spice"
        self.header.write_text(header_text(entry))
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text("".join(f".include {ROOT / 'blocks' / name}.spice\n" for name in BLOCKS))


def header_text(entry):
    process = entry["process"]
    sections = {kind: entry.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    lines = [f"* {entry['name']}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{sections['res']}",
             f".lib {MODELS}/cornerCAP.lib cap_{sections['cap']}",
             f".lib {MODELS}/cornerHBT.lib hbt_{sections['hbt']}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             ".option seed=1",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def signoff_corner():
    """The corner that the sign-off set, its cells and the sampler that loads hold."""
    corner = loop.Corner()
    text = corner.netlist.read_text()
    extra = [name for name in BLOCKS if not re.search(rf"^\s*\.subckt\s+{name}\b", text, re.I | re.M)]
    if extra:
        cells = corner.dir / "cells_refreg.spice"
        cells.write_text(f".include {corner.netlist}\n"
                         + "".join(f".include {ROOT / 'blocks' / name}.spice\n" for name in extra))
        corner.netlist = cells
    return corner


# decks

BIAS_LOADS = ("dtc", "pulser", "gm", "vco", "outbuf", "mmd", "cp", "vtmon")


def bias_block(supply, enable):
    """The bias block on the supply under test; only ib_refreg is used, the others go to diodes."""
    outputs = " ".join(f"ib_{name}_unused" if name in ("dtc", "pulser") else f"ib_{name}" for name in BIAS_LOADS)
    loads = "\n".join(f"xload_{name} {net} {net} 0 0 sg13_lv_nmos w=2u l=1u"
                      for name in BIAS_LOADS
                      for net in [f"ib_{name}_unused" if name in ("dtc", "pulser") else f"ib_{name}"])
    return f"xbias {enable} {outputs} ib_refreg {supply} 0 bias\n{loads}\ncw_ib_refreg ib_refreg 0 100f"


def includes(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n.include {dtc_servo.STDCELLS}\n"


def supply_line(vdd, ripple=0.0, phase_deg=0.0):
    if ripple:
        return f"vdd_dut vdd_dut 0 dc {vdd:.4f} sin({vdd:.4f} {ripple:.4g} {RIPPLE_HZ:.6g} 0 0 {phase_deg:.3f})"
    return f"vdd_dut vdd_dut 0 dc {vdd:.4f}"


def reference(kind, vdd, cycles):
    if kind == "cmos":
        return (f"vsrc ref_source 0 pwl({dtc_servo.reference_pwl(vdd, cycles)})\n"
                f"rsrc ref_source ref_in {loop.REF_IMPEDANCE}\n"
                + dtc_servo.receiver_ic("xrefbuf", vdd))
    if kind == "sine":
        start = FIRST_EDGE - T_REF / 4
        return (f"vsrc ref_source 0 sin(0 {SINE_AMPLITUDE} {1 / T_REF:.6g} {start:.6g} 0 -90)\n"
                f"rsrc ref_source ref_coupled {loop.REF_IMPEDANCE}\n"
                f"xcap_coupling ref_coupled ref_in cap_cmim w={COUPLING_SIDE} l={COUPLING_SIDE}\n"
                f".ic v(ref_in)={dtc_servo.COMMON_SHARE * vdd - SINE_AMPLITUDE:.6f}\n"
                + dtc_servo.receiver_ic("xrefbuf", vdd, 2 * SINE_AMPLITUDE))
    raise BenchError(f"unknown reference kind {kind}")


def path_circuit(corner, kind, servo, supply, cycles):
    vdd = corner.vdd
    codes = "\n".join(f"vcode_{bit} code_{bit} 0 {vdd * (CODE >> bit & 1)}" for bit in range(BITS))
    return f"""{includes(corner)}
* supplies
{supply}
vdd_bench vdd_bench 0 {vdd}

* reference
{reference(kind, vdd, cycles)}

* bias currents: the DTC's and the pulser's as in the DTC bench, the rail's from the bias block
iib vdd_bench ib 20u
iib_pulser vdd_bench ib_pulser 20u
{bias_block("vdd_dut", "vdd_bench")}

* reference path, servo started at its settled level
vregulator vdd_dut vdd_regulator 0
xrefreg ib_refreg vdd_regulated vdd_regulator 0 refreg
vrail vdd_regulated vdd_ref 0
xrefbuf ref_in ref_clk ref_clk_n vdd_ref vdd_dut 0 refbuf
{codes}
xdtc ref_clk {" ".join(f"code_{bit}" for bit in reversed(range(BITS)))} ref_d ib vdd_ref vdd_dut 0 dtc
.ic v(xdtc.servo)={servo:.6f}
xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd_dut 0 pulser

* loads: the logic's clock inputs, the PFD's clock flip-flop, the sampler on a biased tank
cw_ref_clk ref_clk 0 5f
cin_ref_clk ref_clk 0 5f
cin_ref_clk_n ref_clk_n 0 5f
cw_ref_d ref_d 0 5f
xpfd_clock up up_n ref_d vdd_dut vdd_dut vdd_dut 0 sg13g2_dfrbp_1
vtank tank 0 {SAMPLER_COMMON}
rtank_p tank tank_p 100
rtank_n tank tank_n 100
xsampler tank_p tank_n hold hold_b vs_p vs_n vdd_dut 0 sampler
cw_hold hold 0 3f
cw_hold_b hold_b 0 3f
cgm_p vs_p 0 10f
cgm_n vs_n 0 10f
cw_pulse pulse 0 2f
cw_pulse_b pulse_b 0 2f
cw_slk slk 0 5f
"""


def edge_lines(tag, kind, vdd, edges):
    """Per rising edge: the source's crossing, ref_clk, ref_d, hold's rise and hold_b's fall, each at a fixed level."""
    source_level = 0 if kind == "sine" else vdd / 2
    lines = []
    for edge in edges:
        td = FIRST_EDGE + (edge - 1) * T_REF - 0.5e-9
        for name, node, level, direction in (("source", "ref_source", source_level, "rise"),
                                             ("clk", "ref_clk", RAIL / 2, "rise"), ("d", "ref_d", vdd / 2, "rise"),
                                             ("hold", "hold", RAIL / 2, "rise"), ("hold_b", "hold_b", vdd / 2, "fall")):
            lines.append(f"meas tran {name}_{edge} when v({node})={level:.6g} {direction}=1 td={td:.6g}")
        lines.append(f'echo "edge {tag} {edge} $&source_{edge} $&clk_{edge} $&d_{edge} $&hold_{edge} $&hold_b_{edge}"')
    return lines


def timing_lines(tag, vdd, edge):
    """The pulser's timing on one edge, from the hold edge: hold width, Gm pulse, slicer clock."""
    td = FIRST_EDGE + (edge - 1) * T_REF - 0.5e-9
    lines = []
    for name, node, level, direction in (("hold_rise", "hold", RAIL / 2, "rise"), ("hold_fall", "hold", RAIL / 2, "fall"),
                                         ("pulse_rise", "pulse", vdd / 2, "rise"), ("pulse_fall", "pulse", vdd / 2, "fall"),
                                         ("slk_rise", "slk", vdd / 2, "rise"), ("slk_fall", "slk", vdd / 2, "fall"),
                                         ("hold_b_fall", "hold_b", RAIL / 2, "fall")):
        lines.append(f"meas tran {name} when v({node})={level:.6g} {direction}=1 td={td:.6g}")
    lines.append(f"meas tran hold_high max v(hold) from={td:.6g} to={td + T_REF:.6g}")
    lines.append(f"meas tran hold_b_high max v(hold_b) from={td:.6g} to={td + T_REF:.6g}")
    lines.append(f'echo "timing {tag} $&hold_rise $&hold_fall $&pulse_rise $&pulse_fall $&slk_rise $&slk_fall '
                 f'$&hold_b_fall $&hold_high $&hold_b_high"')
    return lines


def path_deck(corner, kind, servo, tag, supply, edges):
    stop = FIRST_EDGE + (max(edges) - 1) * T_REF + 2.5e-9
    cycles = max(edges) + 1
    lines = [f"Reference path to hold on the quiet rail, {kind} reference, {tag}",
             path_circuit(corner, kind, servo, supply, cycles),
             ".control", "set num_threads=1", "set noaskquit", "option method=trap reltol=1e-4 noopiter",
             f"tran 1p {stop:.6g} 0 {MAX_STEP_PS}p", USAGE]
    lines += edge_lines(tag, kind, corner.vdd, edges)
    if len(edges) > 1:
        lines += timing_lines(tag, corner.vdd, STATIC_EDGE)
    lines += [f"meas tran rail_{tag} avg v(vdd_ref) from={stop - T_REF:.6g} to={stop:.6g}",
              f"meas tran supply_{tag} avg i(vdd_dut) from={stop - T_REF:.6g} to={stop:.6g}",
              f"meas tran load_{tag} avg i(vrail) from={stop - T_REF:.6g} to={stop:.6g}",
              f"meas tran regulator_{tag} avg i(vregulator) from={stop - T_REF:.6g} to={stop:.6g}",
              f'echo "rail {tag} $&rail_{tag} $&supply_{tag} $&load_{tag} $&regulator_{tag}"',
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def regulator_deck(corner, load_ma):
    """The regulator alone on a resistor that draws the path's mean current, plus the load step."""
    vdd = corner.vdd
    load_ohm = 1.0 / (load_ma * 1e-3)
    return f"""Quiet rail regulator, line, ripple rejection and load step
{includes(corner)}
vdd_dut vdd_dut 0 dc {vdd:.4f} ac 1
vdd_bench vdd_bench 0 {vdd:.4f}
{bias_block("vdd_dut", "vdd_bench")}
xrefreg ib_refreg vdd_ref vdd_dut 0 refreg
rload vdd_ref 0 {load_ohm:.1f}
iload vdd_ref 0 dc 0 pulse(0 {LOAD_STEP:.4g} 100n 100p 100p 200n 1)

.control
set num_threads=1
set noaskquit
option method=trap reltol=1e-4
op
echo "operating $&v(vdd_ref) $&i(vdd_dut) $&v(xrefreg.gate)"
alter vdd_dut dc={vdd - SUPPLY_STEP:.4f}
op
echo "line_low $&v(vdd_ref)"
alter vdd_dut dc={vdd + SUPPLY_STEP:.4f}
op
echo "line_high $&v(vdd_ref)"
alter vdd_dut dc={vdd:.4f}
ac dec 40 1k 1g
meas ac rejection find vdb(vdd_ref) at={RIPPLE_HZ:.6g}
meas ac rejection_dc find vdb(vdd_ref) at=1e3
meas ac peak max vdb(vdd_ref)
echo "rejection $&rejection $&rejection_dc $&peak"
tran 0.1n 500n 0 0.5n
meas tran before avg v(vdd_ref) from=80n to=100n
meas tran dip min v(vdd_ref) from=100n to=150n
meas tran loaded avg v(vdd_ref) from=280n to=300n
meas tran overshoot max v(vdd_ref) from=300n to=480n
meas tran unloaded avg v(vdd_ref) from=480n to=500n
meas tran late_high max v(vdd_ref) from=200n to=300n
meas tran late_low min v(vdd_ref) from=200n to=300n
echo "step $&before $&dip $&loaded $&overshoot $&unloaded $&late_high $&late_low"
.endc
.end
"""


def power_up_deck(corner, load_ma):
    """Rail from a supply ramp of 1 us with the bias block, the way the chip powers up.

    The settling time is where the rail first reaches 99 % of its final level.
    """
    vdd = corner.vdd
    return f"""Quiet rail power-up
{includes(corner)}
vdd_dut vdd_dut 0 pwl(0 0 1u {vdd:.4f})
{bias_block("vdd_dut", "vdd_dut")}
xrefreg ib_refreg vdd_ref vdd_dut 0 refreg
rload vdd_ref 0 {1.0 / (load_ma * 1e-3):.1f}
.control
set num_threads=1
set noaskquit
option method=trap reltol=1e-4
tran 2n {POWER_UP_STOP:.6g} 0 10n uic
meas tran final avg v(vdd_ref) from={POWER_UP_STOP - 0.5e-6:.6g} to={POWER_UP_STOP:.6g}
meas tran peak max v(vdd_ref) from=0 to={POWER_UP_STOP:.6g}
let target = 0.99 * final
meas tran settled when v(vdd_ref)=$&target cross=1
echo "power_up $&final $&peak $&settled"
.endc
.end
"""


# logs

def check_log(log):
    failures = [match.group(0) for match in FAILURE.finditer(log)]
    if failures:
        raise BenchError(f"ngspice reported {len(failures)} failure(s), first: {failures[0]}")


def read_edges(log, tag):
    """{edge: (source, clk, d, hold, hold_b)} in seconds for one run."""
    check_log(log)
    found = {}
    for match in re.finditer(rf"^edge {tag} (\d+)" + rf" {NUMBER}" * 5 + r"\s*$", log, re.M):
        found[int(match.group(1))] = tuple(float(value) for value in match.groups()[1:])
    if not found:
        raise BenchError(f"no edges measured in run {tag}")
    for edge, times in found.items():
        source, clk, d, hold, hold_b = times
        if not source < clk < d < min(hold, hold_b):
            raise BenchError(f"edge {edge} of run {tag} is out of order: {times}")
    return found


def read_line(log, name, count):
    check_log(log)
    match = re.search(rf"^{name}" + rf" {NUMBER}" * count + r"\s*$", log, re.M)
    if not match:
        raise BenchError(f"no {name} line in the log")
    return [float(value) for value in match.groups()]


def pulser_timing(log, tag):
    """Hold width, Gm pulse start and width, slicer clock and hold_b edge, in ps from the hold edge."""
    values = read_line(log, f"timing {tag}", 9)
    hold_rise, hold_fall, pulse_rise, pulse_fall, slk_rise, slk_fall, hold_b_fall, hold_high, hold_b_high = values
    if not hold_rise < pulse_rise < pulse_fall < hold_fall or not hold_rise < slk_rise:
        raise BenchError(f"pulser edges of run {tag} are out of order: {values}")
    return {"hold_rise_s": hold_rise,
            "hold_width_ps": (hold_fall - hold_rise) * 1e12,
            "pulse_start_ps": (pulse_rise - hold_rise) * 1e12,
            "pulse_width_ps": (pulse_fall - pulse_rise) * 1e12,
            "slk_ps": (slk_rise - hold_rise) * 1e12,
            "hold_b_skew_ps": (hold_b_fall - hold_rise) * 1e12,
            "hold_high_v": hold_high,
            "hold_b_high_v": hold_b_high}


def stage_delays(times):
    """Receiver, DTC and pulser shares and the whole path to hold and to hold_b, in ps."""
    source, clk, d, hold, hold_b = times
    return {"refbuf": (clk - source) * 1e12, "dtc": (d - clk) * 1e12,
            "pulser": (hold - d) * 1e12, "path": (hold - source) * 1e12,
            "pulser_hold_b": (hold_b - d) * 1e12, "path_hold_b": (hold_b - source) * 1e12}


def static_slopes(low, high):
    """ps per mV of vdd for each share, from the edges at vdd - 10 mV and vdd + 10 mV."""
    low_delays, high_delays = stage_delays(low), stage_delays(high)
    return {name: (high_delays[name] - low_delays[name]) / (2 * SUPPLY_STEP * 1e3) for name in low_delays}


def ripple_slopes(quiet, ripple, phase_deg):
    """ps per mV of ripple amplitude for each share.

    Each edge's delay with the ripple, less the same edge without it, is fitted to a sine and a
    cosine of the ripple's phase at the source's crossing, with a constant for what is left of the
    settling.
    """
    edges = sorted(set(quiet) & set(ripple))
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} edges to fit the ripple response")
    phases = [2 * math.pi * RIPPLE_HZ * ripple[edge][0] + math.radians(phase_deg) for edge in edges]
    slopes = {}
    for name in ("refbuf", "dtc", "pulser", "path", "pulser_hold_b", "path_hold_b"):
        shifts = [stage_delays(ripple[edge])[name] - stage_delays(quiet[edge])[name] for edge in edges]
        slopes[name] = sine_amplitude(phases, shifts) / (SUPPLY_STEP * 1e3)
    return slopes


def sine_amplitude(phases, values):
    """Amplitude of a·sin + b·cos + c fitted by least squares."""
    rows = [(math.sin(p), math.cos(p), 1.0) for p in phases]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * v for r, v in zip(rows, values)) for i in range(3)]
    a, b, _ = solve3(normal, right)
    return math.hypot(a, b)


def solve3(matrix, right):
    m = [row[:] + [value] for row, value in zip(matrix, right)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda row: abs(m[row][col]))
        if abs(m[pivot][col]) < 1e-12:
            raise BenchError("the ripple phases do not spread enough to fit a sine")
        m[col], m[pivot] = m[pivot], m[col]
        for row in range(3):
            if row != col:
                factor = m[row][col] / m[col][col]
                m[row] = [x - factor * y for x, y in zip(m[row], m[col])]
    return [m[i][3] / m[i][i] for i in range(3)]


def regulator_figures(log):
    rail, supply, gate = read_line(log, "operating", 3)
    low = read_line(log, "line_low", 1)[0]
    high = read_line(log, "line_high", 1)[0]
    rejection, rejection_dc, peak = read_line(log, "rejection", 3)
    before, dip, loaded, overshoot, unloaded, late_high, late_low = read_line(log, "step", 7)
    return {
        "rail_v": rail,
        "gate_v": gate,
        "line_mv_per_mv": (high - low) / (2 * SUPPLY_STEP),
        "rejection_50mhz_db": rejection,
        "rejection_dc_db": rejection_dc,
        "rejection_peak_db": peak,
        "ripple_50mhz_mv": 10.0 * 10 ** (rejection / 20),
        "step_dip_mv": (before - dip) * 1e3,
        "step_drop_mv": (before - loaded) * 1e3,
        "step_overshoot_mv": (overshoot - unloaded) * 1e3,
        "step_return_mv": (unloaded - before) * 1e3,
        "step_ringing_mv": (late_high - late_low) * 1e3,
    }


def run(deck, text):
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the locked limits, when not run by the sign-off")
    parser.add_argument("--out", default="build/refreg", help="run folder for --corner")
    parser.add_argument("--servo", type=float, help="start the DTC's servo here instead of searching its level")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args.corner, Path(args.out) / args.corner) if args.corner else signoff_corner()
        folder = corner.dir
        vdd = corner.vdd

        servo = args.servo if args.servo is not None else dtc_servo.find_servo(corner, folder, bias_block=False)[0]

        figures = {}
        results = {}
        for kind in ("cmos", "sine"):
            edges = list(range(1, RIPPLE_EDGES + 1))
            quiet = run(folder / f"path_{kind}.sp", path_deck(corner, kind, servo, "quiet", supply_line(vdd), edges))
            if kind == "cmos":
                rail, supply, load, regulator = read_line(quiet, "rail quiet", 4)
                figures["rail_loaded_v"] = rail
                figures["path_supply_ma"] = -supply * 1e3
                figures["rail_load_ma"] = load * 1e3
                figures["refreg_supply_ma"] = regulator * 1e3
                figures["refreg_own_ma"] = (regulator - load) * 1e3
            quiet_edges = read_edges(quiet, "quiet")
            steps = {}
            for label, level in (("low", vdd - SUPPLY_STEP), ("high", vdd + SUPPLY_STEP)):
                log = run(folder / f"path_{kind}_{label}.sp",
                          path_deck(corner, kind, servo, label, supply_line(level), [STATIC_EDGE]))
                steps[label] = read_edges(log, label)[STATIC_EDGE]
            ripple_log = run(folder / f"path_{kind}_ripple.sp",
                             path_deck(corner, kind, servo, "ripple", supply_line(vdd, SUPPLY_STEP), edges))
            ripple = read_edges(ripple_log, "ripple")
            fitted = {edge: quiet_edges[edge] for edge in quiet_edges if edge >= STATIC_EDGE}
            if kind == "cmos":
                figures.update({name: value for name, value in pulser_timing(quiet, "quiet").items()
                                if not name.endswith("_s")})
            results[kind] = {
                "static": static_slopes(steps["low"], steps["high"]),
                "ripple": ripple_slopes(fitted, {e: ripple[e] for e in fitted if e in ripple}, 0.0),
                "delay": stage_delays(quiet_edges[STATIC_EDGE]),
            }

        load_ma = figures["rail_load_ma"]
        regulator = regulator_figures(run(folder / "regulator.sp", regulator_deck(corner, load_ma)))
        final, peak, settled = read_line(run(folder / "power_up.sp", power_up_deck(corner, load_ma)), "power_up", 3)
    except (BenchError, dtc_servo.ServoError, loop.BenchError) as error:
        print(f"refreg bench: {error}", file=sys.stderr)
        return 1

    figures.update(regulator)
    figures["power_up_rail_v"] = final
    figures["power_up_peak_v"] = peak
    figures["power_up_settled_us"] = settled * 1e6
    figures["servo_level_v"] = servo
    for kind, sets in results.items():
        for name, value in sets["delay"].items():
            figures[f"delay_{name}_{kind}_ps"] = value
        for mode in ("static", "ripple"):
            for name, value in sets[mode].items():
                figures[f"{mode}_{name}_{kind}_ps_per_mv"] = value
    print(f"corner = {corner.name}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
