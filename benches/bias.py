#!/usr/bin/env python3
"""Start-up of the bias block from 0 V, from a held stuck state and from a power-down."""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sspll import cost  # noqa: E402

RAMPS_US = (1, 10, 100)
SETTLE = 2e-6
EN_RELEASE = 0.2e-6
EDGE = 50e-12
COARSE_STEP = 2e-3
FINE_SPAN = 4e-3
FINE_STEP = 20e-6

# Bandgap voltage that R1, R2 and R3 are sized for, and the mirror ratio of every output
BANDGAP_V = 0.600
OUTPUT_RATIO = 2

# Extra starts at the review's stuck corner only
STUCK_CORNER = ("ss", -40.0)

# The stuck state of the earlier start-up (commit 123a4d6, slow, -40 C, 10 us ramp, schematic):
# the core dead with xq1 and xq2 off, the constant-gm core right.
STUCK_NODES = {
    "vg": 0.6204, "na": 0.2901, "nb": 0.2901, "ne": 0.2901, "vbg": 0.1673, "nl": 0.6768,
    "ntail": 0.0101, "nm1": 0.4562, "vgb": 0.5427, "nrs": 0.0702, "vcas": 0.3956,
}

PORTS = ["ib_dtc", "ib_pulser", "ib_gm", "ib_vco", "ib_outbuf", "ib_mmd", "ib_cp", "ib_vtmon", "ib_refreg"]
GM_PORT = "ib_gm"

# Loop breaks: the node, and the ports whose currents the loop sets
LOOPS = {"bandgap": ("vg", [port for port in PORTS if port != GM_PORT]), "gm_core": ("vgb", [GM_PORT])}

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Input networks of the receiving blocks, copied with their sizes. {i} is the block's input,
# {d} the drain of every mirror device, and mirrors of one size are merged by m. The divider's
# tails are summed into one device: 190 um at l=0.5u, 18 CML cells and its clock reference. The
# pump's input is its diode without the cascode above it, because that cascode's gate comes from
# the pump's own bias loop, which has a dead state of its own at slow and -40 C.
LOADS = {
    "ib_dtc": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "x{p}_sinks {d} {i} 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "x{p}_pump {d} {i} 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u",
    ],
    "ib_pulser": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u",
        "x{p}_mirror {d} {i} 0 0 sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u",
    ],
    "ib_gm": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u",
        "x{p}_tail {d} {i} 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u",
        "x{p}_amplifier {d} {i} 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    ],
    "ib_vco": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=6u pd=6u",
        "x{p}_mirror {d} {i} 0 0 sg13_lv_nmos w=40u l=1u ng=20 as=8p ad=8p ps=60u pd=60u",
    ],
    "ib_outbuf": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=2u l=0.26u ng=2 as=0.4p ad=0.4p ps=4.4u pd=4.4u",
        "x{p}_tail1 {d} {i} 0 0 sg13_lv_nmos w=150u l=0.26u ng=30 as=30p ad=30p ps=210u pd=210u",
        "x{p}_tail2 {d} {i} 0 0 sg13_lv_nmos w=450u l=0.26u ng=90 as=90p ad=90p ps=630u pd=630u",
    ],
    "ib_mmd": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "x{p}_tails {d} {i} 0 0 sg13_lv_nmos w=190u l=0.5u ng=38 ad=32.3p as=32.3p pd=215.8u ps=215.8u",
        "x{p}_decoupling {i} 0 cap_cmim w=10u l=10u",
    ],
    "ib_cp": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "x{p}_mirrors {d} {i} 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "x{p}_sink {d} {i} 0 0 sg13_lv_nmos w=100u l=0.5u ng=50 ad=17p as=17p pd=117u ps=117u",
    ],
    "ib_vtmon": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=5u l=1u ng=5 ad=1p as=1p pd=7u ps=7u",
        "x{p}_pd {d} {i} 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "x{p}_tail {d} {i} 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u",
        "x{p}_load {d} {i} 0 0 sg13_lv_nmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u",
    ],
    "ib_refreg": [
        "x{p}_diode {i} {i} 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    ],
}


class BenchError(Exception):
    pass


def setting(name):
    if name not in os.environ:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return os.environ[name]


# Measurement

def value_after(time, values, start, delay=SETTLE):
    """Value delay after start, interpolated between the two nearest points."""
    if len(time) != len(values) or len(time) < 2:
        raise BenchError(f"{len(time)} times against {len(values)} values")
    if not all(math.isfinite(t) and math.isfinite(v) for t, v in zip(time, values)):
        raise BenchError("a waveform point is not a number")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("time does not increase")
    instant = start + delay
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{instant * 1e6:.3f} us lies outside the run, {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    for index in range(1, len(time)):
        if time[index] >= instant:
            fraction = (instant - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise BenchError("no point at the instant")


def identity_crossings(swept, returned):
    """Points where an open loop's returned value crosses the swept one, interpolated."""
    if len(swept) != len(returned) or len(swept) < 3:
        raise BenchError(f"{len(swept)} swept points against {len(returned)} returned")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in zip(swept, returned)):
        raise BenchError("a sweep point is not a number")
    if any(later <= earlier for earlier, later in zip(swept, swept[1:])):
        raise BenchError("the sweep does not increase")
    differences = [y - x for x, y in zip(swept, returned)]
    crossings = []
    last = None
    for index, difference in enumerate(differences):
        if difference == 0:
            continue
        if last is not None and (difference > 0) != (differences[last] > 0):
            fraction = differences[last] / (differences[last] - difference)
            crossings.append(swept[last] + fraction * (swept[index] - swept[last]))
        last = index
    return crossings


def worst_error(measured, reference):
    """Largest relative error in percent over the references' keys, and the key that has it."""
    if not reference:
        raise BenchError("no reference values")
    worst = None
    for key, expected in reference.items():
        if key not in measured:
            raise BenchError(f"{key} was not measured")
        value = measured[key]
        if not math.isfinite(value) or not math.isfinite(expected) or expected == 0:
            raise BenchError(f"{key}: {value} against a reference of {expected}")
        error = 100 * (value / expected - 1)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, key)
    return worst


def read_table(path, columns):
    """Named columns of a wrdata file written with one scale and vector names."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds {len(lines)} lines")
    names = [name.lower() for name in lines[0]]
    rows = lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path.name} has rows without {len(names)} columns")
    try:
        table = {name: [float(value) for value in column] for name, column in zip(names, zip(*rows))}
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    missing = [column for column in columns if column.lower() not in table]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return [table[column.lower()] for column in columns]


# Decks

def meter(port):
    return f"vm_{port}"


def loads(drain):
    lines = ["* receiving blocks' input mirrors behind ammeters"]
    for port in PORTS:
        block_input = f"in_{port}"
        lines.append(f"{meter(port)} {port} {block_input} 0")
        lines += [line.format(p=f"l_{port}", i=block_input, d=drain) for line in LOADS[port]]
    return lines


def currents():
    return " ".join(f"i({meter(port)})" for port in PORTS)


def bias_subcircuit(netlist):
    """Lines of the bias subcircuit from the sign-off netlist."""
    lines = netlist.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "bias"]]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} bias subcircuits in {netlist}")
    for index in range(starts[0], len(lines)):
        if lines[index].lower().startswith(".ends"):
            body = lines[starts[0]:index + 1]
            if any(line.startswith("+") for line in body):
                raise BenchError("the bias subcircuit has continuation lines")
            return body
    raise BenchError("the bias subcircuit has no .ends")


def opened(body, node):
    """The subcircuit with every MOS gate on node moved to a new last port node_in."""
    name = f"bias_open_{node}"
    header = body[0].split()
    result = [" ".join([header[0], name] + header[2:] + [f"{node}_in"])]
    moved = 0
    for line in body[1:-1]:
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos") and fields[2] == node:
            fields[2] = f"{node}_in"
            moved += 1
            line = " ".join(fields)
        result.append(line)
    if moved == 0:
        raise BenchError(f"no gate on {node} in the bias subcircuit")
    return result + [f".ends {name}"], moved


def header(title, stdcells=False):
    lines = [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}"]
    if stdcells:
        path = Path(setting("PDK_ROOT"), STDCELLS)
        if not path.exists():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    return lines


def control(analysis, table, vectors, options=""):
    return [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"option method=trap {options}".strip(), analysis,
        f"wrdata {table} {vectors}", "rusage all", "quit", ".endc", ".end",
    ]


def loop_deck(folder, node, vdd, start, stop, step, name):
    body, _ = opened(bias_subcircuit(Path(setting("SIGNOFF_NETLIST"))), node)
    lines = header(f"Bias loop opened at {node}, swept at DC") + [""] + body + [
        "",
        "* supplies and enable",
        "vsup vdd 0 {vdd}",
        "vload vload 0 {vdd}",
        "ven en 0 {vdd}",
        "vsweep sweep 0 0",
        "",
        "xbias en " + " ".join(PORTS) + f" vdd 0 sweep bias_open_{node}",
        "",
        *loads("vload"),
        "",
        "* kit resistor of R3's size at the bandgap voltage",
        f"vdesign design 0 {BANDGAP_V}",
        "xdesign design 0 0 rppd w=1u l=225u",
        "",
    ]
    lines += control(f"dc vsweep {start:.6f} {stop:.6f} {step:.6f}", folder / f"{name}.txt",
                     f"v(sweep) v(xbias.{node}) {currents()} i(vdesign)")
    return lines


def start_deck(folder, vdd, kind, ramp=None):
    """Power-up by a supply ramp, a start with the core held stuck, or an enable release."""
    lines = header(f"Bias start-up, {kind}", stdcells=True) + [""]
    if kind == "ramp":
        supply = f"pwl(0 0 {ramp:.4e} {vdd})"
        lines += ["* supply ramp, en tied high through a kit buffer on the same supply",
                  f"vsup vdd 0 {supply}", f"vload vload 0 {supply}", "ren vdd en_in 1k"]
        start, stop, step = ramp, ramp + SETTLE * 1.1, min(ramp / 200, 20e-9)
    elif kind == "stuck":
        lines += ["* full supply from the start, en tied high through a kit buffer",
                  "vsup vdd 0 {vdd}", "vload vload 0 {vdd}", "ren vdd en_in 1k"]
        start, stop, step = 0.0, SETTLE * 1.1, 10e-9
    elif kind == "enable":
        lines += ["* full supply, en released after a power-down through a kit buffer",
                  "vsup vdd 0 {vdd}", "vload vload 0 {vdd}",
                  f"ven en_source 0 pwl(0 0 {EN_RELEASE:.4e} 0 {EN_RELEASE + EDGE:.4e} {vdd})",
                  "ren en_source en_in 1k"]
        start, stop, step = EN_RELEASE, EN_RELEASE + SETTLE * 1.1, 10e-9
    else:
        raise BenchError(f"unknown start {kind}")
    lines += [
        "cen en_in 0 5f",
        "xen en en_in vdd 0 sg13g2_buf_2",
        "",
        "xbias en " + " ".join(PORTS) + " vdd 0 bias",
        "",
        *loads("vload"),
        "",
    ]
    if kind == "stuck":
        held = " ".join(f"v(xbias.{node})={value}" for node, value in STUCK_NODES.items())
        lines += ["* core held at the stuck state", f".ic {held} v(en)={vdd} v(en_in)={vdd} v(xbias.enb)=0", ""]
    uic = " uic" if kind in ("ramp", "stuck") else ""
    lines += control(f"tran {step / 4:.4e} {stop:.4e} 0 {step:.4e}{uic}", folder / f"{kind}{'' if ramp is None else f'_{ramp * 1e6:g}us'}.txt",
                     f"{currents()} v(xbias.vbg) i(vsup)")
    return lines, start


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line
           or "aborted" in line or "doAnalyses" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}): {'; '.join(bad[:3])}; see {log}")


# Runs

def sweep_loop(folder, loop, vdd):
    """Crossing count of one loop and its output currents at the crossing."""
    node, ports = LOOPS[loop]
    columns = ["v(sweep)", f"v(xbias.{node})"] + [f"i({meter(port)})" for port in ports] + ["i(vdesign)"]
    simulate(folder, f"loop_{loop}", loop_deck(folder, node, vdd, 0.0, vdd, COARSE_STEP, f"loop_{loop}"))
    swept, returned, *rest = read_table(folder / f"loop_{loop}.txt", columns)
    crossings = identity_crossings(swept, returned)
    if len(crossings) != 1:
        return crossings, None, -rest[-1][0]
    centre = crossings[0]
    simulate(folder, f"fine_{loop}", loop_deck(folder, node, vdd, max(centre - FINE_SPAN, 0.0),
                                               min(centre + FINE_SPAN, vdd), FINE_STEP, f"fine_{loop}"))
    swept, returned, *rest = read_table(folder / f"fine_{loop}.txt", columns)
    fine = identity_crossings(swept, returned)
    if len(fine) != 1:
        raise BenchError(f"the fine sweep of the {loop} loop crosses {len(fine)} times")
    index = next(i for i in range(1, len(swept)) if swept[i] >= fine[0])
    fraction = (fine[0] - swept[index - 1]) / (swept[index] - swept[index - 1])
    state = {port: column[index - 1] + fraction * (column[index] - column[index - 1])
             for port, column in zip(ports, rest[:-1])}
    return crossings, state, -rest[-1][0]


def start_currents(folder, vdd, kind, ramp=None):
    lines, start = start_deck(folder, vdd, kind, ramp)
    name = kind if ramp is None else f"{kind}_{ramp * 1e6:g}us"
    simulate(folder, name, lines)
    columns = ["time"] + [f"i({meter(port)})" for port in PORTS] + ["v(xbias.vbg)"]
    time, *waves = read_table(folder / f"{name}.txt", columns)
    values = [value_after(time, wave, start) for wave in waves]
    measured = dict(zip(PORTS, values[:-1]))
    return name, measured, values[-1]


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        vdd = float(setting("SIGNOFF_VDD"))
        process = setting("SIGNOFF_PROCESS")
        temperature = float(setting("SIGNOFF_TEMP"))

        # design values and the correct state of each loop
        design_core = None
        correct = {}
        counts = {}
        for loop in LOOPS:
            crossings, state, resistor = sweep_loop(folder, loop, vdd)
            counts[loop] = len(crossings)
            print(f"# {loop} loop crosses the identity {len(crossings)} times at "
                  + ", ".join(f"{value:.4f} V" for value in crossings), file=sys.stderr)
            design_core = resistor
            if state is not None:
                correct.update(state)
        design = {port: OUTPUT_RATIO * design_core for port in PORTS if port != GM_PORT}
        for loop, count in counts.items():
            print(f"{loop}_crossings = {count}")
        if any(count != 1 for count in counts.values()):
            raise BenchError("a loop has more than one operating point, or none: "
                             + ", ".join(f"{loop} {count}" for loop, count in counts.items()))
        design[GM_PORT] = correct[GM_PORT]
        for port in PORTS:
            print(f"# {port}: design {design[port] * 1e6:.3f} uA, correct state {correct[port] * 1e6:.3f} uA",
                  file=sys.stderr)

        # starts
        starts = [("ramp", ramp * 1e-6) for ramp in RAMPS_US]
        reported = RAMPS_US.index(10)
        if (process, temperature) == STUCK_CORNER and abs(vdd - 1.14) < 1e-6:
            starts += [("stuck", None), ("enable", None)]
        worst_design = None
        worst_state = None
        vbg = None
        for index, (kind, ramp) in enumerate(starts):
            name, measured, bandgap = start_currents(folder, vdd, kind, ramp)
            error, port = worst_error(measured, design)
            state_error, state_port = worst_error(measured, correct)
            print(f"# {name}: vbg {bandgap:.4f} V, worst {port} {error:+.2f} % from design, "
                  f"{state_port} {state_error:+.2f} % from the correct state", file=sys.stderr)
            print(f"{name}_error_pct = {abs(error):.3f}")
            if worst_design is None or abs(error) > worst_design:
                worst_design = abs(error)
            if worst_state is None or abs(state_error) > worst_state:
                worst_state = abs(state_error)
            if index == reported:
                vbg = bandgap

        print(f"startup_error_pct = {worst_design:.3f}")
        print(f"startup_state_error_pct = {worst_state:.3f}")
        print(f"vbg_v = {vbg:.4f}")
        return 0
    except BenchError as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    cost.report_at_exit()
    sys.exit(main())
