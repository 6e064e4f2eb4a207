"""Shared steps of the loop benches: corner presets, deck assembly and the start in lock."""

import json
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 156.25e6
T_REF = 1 / F_REF
FRAC_BITS = 24
REF_EDGE = 100e-12          # 10-90 % edge of the reference source
REF_IMPEDANCE = 50.0
OUT_LOAD = 200e-15          # converter input, each side
LOGIC_INPUT_LOAD = 5e-15    # one standard-cell input and its wire
FILTER = (2.1e3, 100e-12, 6e-12)   # R1, C1 and C2 of the loop filter

class BenchError(RuntimeError):
    """A step of a loop bench could not produce its figure."""


class Channel:
    """Channel word of the accumulator: N = n_int + frac / 2**24."""

    def __init__(self, ratio):
        self.n_int = int(math.floor(ratio))
        self.frac = int(round((ratio - self.n_int) * 2**FRAC_BITS))
        self.ratio = self.n_int + self.frac / 2**FRAC_BITS
        self.f_vco = self.ratio * F_REF
        self.t_vco = 1 / self.f_vco


class Corner:
    """The corner that signoff set for this run."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def ngspice(deck, log):
    """Run one deck in batch mode; any error in its log is a failed run."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    fatal = [line for line in text.splitlines()
             if re.search(r"\berror\b|fatal|aborted|timestep too small|singular matrix", line, re.I)
             and "warning" not in line.lower() and not line.startswith("Circuit:")]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                         + ("; ".join(fatal[:3]) or "see " + str(log)))
    return text


def write_shared(path, lines):
    """Write a netlist that decks running side by side include, and return its path.

    The file is written only when its text changes, and then renamed into place, because a deck
    that reads it while another rewrites it finds it empty and stops on an unknown subcircuit.
    """
    text = "\n".join(lines) + "\n"
    if path.exists() and path.read_text() == text:
        return path
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def read_figures(text, names):
    """Values of `name = number` lines; each name must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"no value for {name}")
        values[name] = float(found[-1])
    return values


# oscillator presets

def oscillator_run(pairs):
    """Frequency and amplitude of the transistor oscillator at each (band, vtune), in one run of the
    oscillator bench."""
    argv = [sys.executable, str(ROOT / "benches/osc.py"), "--points",
            ",".join(f"{band}:{vtune:.4f}" for band, vtune in pairs)]
    result = subprocess.run(argv, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"oscillator bench failed at {pairs}: {result.stderr.strip()[-400:]}")
    points = []
    for line in result.stdout.splitlines():
        match = re.match(r"point band=(\d+) vtune=([-0-9.eE]+) f_ghz=([-0-9.eE]+) amplitude_v=([-0-9.eE]+)", line)
        if match:
            points.append((int(match[1]), float(match[2]), float(match[3]) * 1e9, float(match[4])))
    if [(band, round(vtune, 4)) for band, vtune, _, _ in points] != [(band, round(vtune, 4)) for band, vtune in pairs]:
        raise BenchError(f"oscillator bench gave {len(points)} of {len(pairs)} points")
    return points


def oscillator_points(band, vtunes):
    """Frequency and amplitude of the transistor oscillator at one band, from the oscillator bench."""
    return [(vtune, frequency, amplitude) for _, vtune, frequency, amplitude
            in oscillator_run([(band, vtune) for vtune in vtunes])]


def search_band(f_target, vtune=0.6):
    """Binary search from the top bank bit: keep a trial bit while the oscillator is still fast."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        (_, frequency, _), = oscillator_points(trial, [vtune])
        if frequency > f_target:
            band = trial
    return band


TUNING_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)


def fitted_points(band, points, f_target):
    """The vtune that puts one band's points on the channel."""
    for (v0, f0, _), (v1, f1, _) in zip(points, points[1:]):
        if f1 <= f0:
            raise BenchError(f"band {band}: frequency does not rise with vtune between {v0} and {v1} V")
        if f0 <= f_target <= f1:
            return v0 + (f_target - f0) * (v1 - v0) / (f1 - f0)
    raise BenchError(f"band {band} does not reach {f_target / 1e9:.4f} GHz over vtune {points[0][0]} to "
                     f"{points[-1][0]} V")


def tuning_fit(band, f_target, vtunes=TUNING_POINTS):
    """Points of one band and the vtune that puts the oscillator on the channel."""
    points = oscillator_points(band, list(vtunes))
    return points, fitted_points(band, points, f_target)


def guessed_band(corner, f_target, vtune=0.6):
    """The band that the model's oscillator table for this corner puts the channel in, the last
    band still above it at vtune, or None without a table."""
    import numpy

    path = ROOT / "sspll/params" / f"{corner.name}.json"
    if not path.exists():
        return None
    table = json.loads(path.read_text())["oscillator"]
    temps = numpy.asarray(table["temperature_c"], dtype=float)
    frequencies = numpy.asarray(table["frequency_hz"], dtype=float)
    weight = float(numpy.clip((corner.temp - temps[0]) / (temps[-1] - temps[0]), 0, 1)) if temps.size > 1 else 0.0
    at_temp = frequencies[0] * (1 - weight) + frequencies[-1] * weight
    at_vtune = numpy.array([numpy.interp(vtune, table["vtune_v"], row) for row in at_temp])
    bands = numpy.interp(numpy.arange(32), table["band"], at_vtune)
    above = numpy.nonzero(bands > f_target)[0]
    return int(above[-1]) if above.size else None


def presets(corner, channel):
    """Band, lock vtune and the oscillator's points for the channel at this corner.

    The band is the one that search_band finds, the last band still above the channel at 0.6 V.
    One run checks the model table's guess and its neighbours there, with the guess's tuning
    points, and the binary search runs only when the guess misses.
    """
    band, points = None, None
    guess = guessed_band(corner, channel.f_vco)
    if guess is not None and 1 <= guess <= 30:
        run = oscillator_run([(guess, v) for v in TUNING_POINTS] + [(guess - 1, 0.6), (guess + 1, 0.6)])
        points = [(v, f, a) for _, v, f, a in run[:len(TUNING_POINTS)]]
        at = {guess - 1: run[-2][2], guess: points[TUNING_POINTS.index(0.6)][1], guess + 1: run[-1][2]}
        if at[guess] > channel.f_vco >= at[guess + 1]:
            band = guess
        elif at[guess - 1] > channel.f_vco >= at[guess]:
            band = guess - 1
    if band is None:
        band = search_band(channel.f_vco)
    for candidate in (band, band + 1, band - 1):
        if 0 <= candidate <= 31:
            try:
                if points is not None and candidate == guess:
                    return candidate, fitted_points(candidate, points, channel.f_vco), points
                points_here, vtune = tuning_fit(candidate, channel.f_vco)
                return candidate, vtune, points_here
            except BenchError as miss:
                last = miss
    raise last


def free_band(channel, band, vtune, slope, frequency_at, tries=4):
    """Band at which the free oscillator reaches the channel inside the vtune window, the vtune it
    needs there, and the run that showed it.

    frequency_at(band) runs the oscillator alone on the loop's tank loads at vtune and returns its
    frequency and the run. The oscillator bench's loads differ from the loop's, by 20 to 70 MHz
    over the corners, so the band steps here as the sequencer would once vtune leaves its window.
    """
    for _ in range(tries):
        frequency, run = frequency_at(band)
        target = vtune + (channel.f_vco - frequency) / slope
        if VTUNE_WINDOW[0] <= target <= VTUNE_WINDOW[1]:
            return band, target, run
        band += -1 if target > VTUNE_WINDOW[1] else 1
        if not 0 <= band <= 31:
            raise BenchError("no band of the free oscillator reaches the channel")
    raise BenchError(f"the free oscillator is off the channel after {tries} bands")


# free-running oscillator

# The top level that the free-running decks cut down; a bench may point it at its own copy.
PLL_TOP = ROOT / "blocks/pll.spice"

# Blocks of the pll top level kept in the free-running deck: the oscillator, its buffer and the
# sampler, which load the tank, and the bias. The divider gives way to its input network and the
# pulser to its hold drivers, because together with the Gm and slicer they would triple the cost.
FREE_KEEP = {"xbuf_bias_en", "xbias", "xrefreg", "xsampler", "xlpf", "xvco", "xoutbuf"} | {f"xbuf_band_{i}" for i in range(5)}
FREE_WIRES = {"coil_p", "coil_n", "vtune", "vs_p", "vs_n", "hold", "hold_b", "div_p", "div_n"}
# with the detector on transistors, driven from ref_d
DETECTOR_KEEP = ({"xpulser", "xgm", "xslicer", "xbuf_gm_en", "xbuf_trim_1", "xbuf_trim_0"}
                 | {f"xbuf_slicer_trim_{i}" for i in range(6)})
DETECTOR_WIRES = {"ref_d", "pulse", "pulse_b"}
DETECTOR_PROBES = ["ref_in", "ref_d", "xpll.pulse"]
HOLD_WIDTH = 1.58e-9        # hold high in the loop at typical, from the sample edge to the release
ONSET = (2e-9, 6e-9)        # window just after the kick's oscillation has built up
COUPLING_NODES = {
    "vco": [f"xpll.xvco.gate_{s}{side}" for s in (1, 2, 3) for side in "pn"]
           + [f"xpll.xvco.plate_{b}{side}" for b in range(5) for side in "pn"],
    "outbuf": ["xpll.xoutbuf.gate_p", "xpll.xoutbuf.gate_n", "xpll.xoutbuf.gate_bias"],
}

HOLD_DRIVERS = [
    "* hold drivers of the pulser, from a gate edge at each reference edge",
    "xgate gate gate_in vdd vss sg13g2_buf_2",
    "xh1 gate_b gate vdd vss sg13g2_inv_4",
    "xh2 hold gate_b vdd vss sg13g2_inv_8",
    "xtgn gate vdd gate_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    "xtgp gate vss gate_t vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u",
    "xhb hold_b gate_t vdd vss sg13g2_inv_8",
    "xkp hold hold_b vdd vss sg13g2_inv_1",
    "xkn hold_b hold vdd vss sg13g2_inv_1",
    "cwgate gate vss 2f",
    "",
    "* Gm and slicer gates on the held nodes, as the sampler's dummy copies them",
    "xcvs_p vs_p vss cap_cmim w=2.5u l=2.5u",
    "xcvs_n vs_n vss cap_cmim w=2.5u l=2.5u",
    "xload_pulser ib_pulser ib_pulser vss vss sg13_lv_nmos w=2u l=1u",
    "xload_gm ib_gm ib_gm vss vss sg13_lv_nmos w=2u l=1u",
    "",
]
FREE_LOADS = [
    "* bias outputs of the blocks left out, loaded by their diodes",
    *(f"xload_{n} ib_{n} ib_{n} vss vss sg13_lv_nmos w=2u l=1u" for n in ("dtc", "mmd", "cp", "vtmon")),
    "",
    "* divider tap load: the divider's input coupling into the gates of its first cell's six clock",
    "* transistors a side, biased near the divider's clock bias",
    "xcin_p div_p clk0_p cap_cmim w=9u l=9u",
    "xcin_n div_n clk0_n cap_cmim w=9u l=9u",
    "xrb0p clock_bias clk0_p vss rppd w=0.5u l=40u",
    "xrb0n clock_bias clk0_n vss rppd w=0.5u l=40u",
    "xclk0p vss clk0_p vss vss sg13_lv_nmos w=48u l=0.13u ng=12",
    "xclk0n vss clk0_n vss vss sg13_lv_nmos w=48u l=0.13u ng=12",
    "xrcb_top vdd clock_bias vss rhigh w=0.5u l=18u",
    "xrcb_bottom clock_bias vss vss rhigh w=0.5u l=18u",
    "xccb clock_bias vss cap_cmim w=10u l=10u",
]


class OscillatorState:
    """Settled state of the free-running oscillator over the last window of its run."""

    def __init__(self, frequency, amplitude, drift, nodes, data=None, initial=None, onset=None):
        self.frequency = frequency
        self.amplitude = amplitude
        self.drift = drift
        self.nodes = nodes
        self.data = data
        self.initial = initial
        self.onset = onset

    def __repr__(self):
        return (f"OscillatorState(frequency={self.frequency / 1e9:.6f} GHz, amplitude={self.amplitude:.3f} V, "
                f"drift={self.drift / 1e6:.3f} MHz, {len(self.nodes)} nodes)")


def settled_state(time, tank_p, tank_n, nodes, stop, window):
    """Frequency, amplitude and node means over the last window before stop, and the frequency's
    change from the window before it."""
    from sspll import measure

    import numpy

    if not 0 < 2 * window <= stop:
        raise BenchError(f"two windows of {window * 1e9:.1f} ns do not fit in a run of {stop * 1e9:.1f} ns")
    time = numpy.asarray(time, dtype=float)
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    stop = min(stop, float(time[-1]))
    start, middle = stop - window, stop - 2 * window
    last = measure.frequency(time, tank_p, negative=tank_n, start=start, stop=stop)
    before = measure.frequency(time, tank_p, negative=tank_n, start=middle, stop=start)
    differential = numpy.asarray(tank_p, dtype=float) - numpy.asarray(tank_n, dtype=float)
    inside = differential[(time >= start) & (time <= stop)]
    means = {name: measure.window_mean(time, value, start, stop, name) for name, value in nodes.items()}
    return OscillatorState(last, float(inside.max() - inside.min()) / 2, last - before, means)


def coupling_start(bias, state):
    """Coupling node voltages at time zero that put their means on their bias once the tank swings.

    The varactors' and bank plates' charge shifts as the oscillation builds, so each mean steps
    away from its start within the first nanosecond and then relaxes to its bias over 30 to
    50 ns. Started at its settled mean, a node steps away again, so each start is moved by the
    step that this run left, which is linear in the start.
    """
    missing = set(bias) - set(state.initial or {}) | set(bias) - set(state.onset or {})
    if missing:
        raise BenchError(f"no start or onset value for {', '.join(sorted(missing))}")
    return {node: state.initial[node] + bias[node] - state.onset[node] for node in bias}


def coupling_secant(bias, first, second, slow=(0.7, 1.5)):
    """Starts that put each slow coupling node's onset mean on its bias, from two runs that started
    it at different voltages, and each node's onset gain (onset change per volt of start).

    The varactor gates' onset step grows with their start, so the one correction of
    coupling_start leaves a few millivolts, which then relax over 30 to 50 ns. A node whose gain
    lies outside slow has mostly relaxed within the onset window, and keeps that correction
    with a gain of 1.
    """
    missing = set(bias) - (set(first.initial or {}) & set(first.onset or {})
                           & set(second.initial or {}) & set(second.onset or {}))
    if missing:
        raise BenchError(f"no start or onset value for {', '.join(sorted(missing))}")
    start, gains = {}, {}
    for node in bias:
        moved = second.initial[node] - first.initial[node]
        gain = (second.onset[node] - first.onset[node]) / moved if abs(moved) > 1e-4 else 0.0
        if not slow[0] <= gain <= slow[1]:
            gain = 1.0
        start[node] = second.initial[node] + (bias[node] - second.onset[node]) / gain
        gains[node] = gain
    return start, gains


def coupling_ic(nodes):
    """.ic lines that start the coupling capacitors at a settled state's means.

    An .ic rather than a .nodeset, because these nodes sit behind capacitors: the operating point
    would return them to their bias, while the run needs the charge that the oscillation leaves.
    """
    if not nodes:
        return ""
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(nodes.items())) + "\n"


def with_ports(words, ports, where, name="pll"):
    """The .subckt line of the pll top, as subcircuit name, with ports added before its supplies."""
    if words[-3:] != ["vdd", "vddd", "vss"]:
        raise BenchError(f"{where}: the pll ports must end with vdd vddd vss")
    return " ".join([".subckt", name] + words[2:-3] + list(ports) + words[-3:])


def free_top(corner, core="vco", detector=False):
    """blocks/pll.spice cut down to the oscillator and the blocks that load its tank.

    The subcircuit keeps the pll's ports and gains tune_ref, the lpf's vss pin, to which the
    filter's capacitors return, and the input of the sample edge: gate_in, the hold drivers'
    gate, or with the detector ref_d, the pulser's input.
    """
    keep = FREE_KEEP | (DETECTOR_KEEP if detector else set())
    wires = FREE_WIRES | (DETECTOR_WIRES if detector else set())
    lines, kept = [], set()
    for line in PLL_TOP.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        name = words[0].lower()
        if words[:2] == [".subckt", "pll"]:
            line = with_ports(words, ["ref_d" if detector else "gate_in", "tune_ref"], "blocks/pll.spice", "free_pll")
        elif name.startswith(".ends"):
            lines += FREE_LOADS + ([] if detector else HOLD_DRIVERS)
            line = ".ends free_pll"
        elif name.startswith("x"):
            if name not in keep:
                continue
            if name == "xlpf":
                line = "xlpf vtune tune_ref lpf"
            elif name == "xvco":
                if words[-1] != "vco":
                    raise BenchError("blocks/pll.spice: xvco is not a vco instance")
                line = " ".join(words[:-1] + [core])
            kept.add(name)
        elif name.startswith("c") and not set(words[1:3]) <= wires | {"vss"}:
            continue
        lines.append(line)
    if kept != keep:
        raise BenchError(f"blocks/pll.spice has no {', '.join(sorted(keep - kept))}")
    return write_shared(corner.dir / f"pll_free_{core.split()[0]}{'_detector' if detector else ''}.spice", lines)


def free_run(corner, name, *, band, vtune, stop, core="vco", includes=(), step=4e-12, start=None, edges=None,
             gm_on=None, trim=1, gates=None):
    """One run of the oscillator alone with the tank loads of the loop, kicked as the loop deck is.

    start, node voltages at time zero (see coupling_start), sets the coupling capacitors' charge.
    With edges, the run holds the detector on transistors (pulser, Gm and slicer), its reference
    edges at those times into the pulser through a kit buffer as the DTC drives it, and the Gm
    enabled from gm_on. Without them, the hold drivers' gate rises at each time of gates, by
    default the reference edges. Returns the run's data and the coupling nodes it probed.
    """
    from sspll.raw import read_raw

    vdd = corner.vdd
    detector = edges is not None
    top = free_top(corner, core, detector)
    model = core.split()[0]
    watched = COUPLING_NODES["outbuf"] + COUPLING_NODES.get(model, [])

    # ports in the pll's own order, the left-out ones grounded
    levels = {f"band_{i}": band >> i & 1 for i in range(5)}
    levels["bias_en"] = 1
    if detector:
        levels.update(trim_1=trim >> 1 & 1, trim_0=trim & 1)
    header = PLL_TOP.read_text().split(".subckt pll", 1)[1].splitlines()[0].split()
    outputs = ("coil_p", "coil_n", "out_p", "out_n", "vtune") + (("gm_en", "sign") if detector else ())
    ports = [p if p in levels or p in outputs else "0" for p in header[:-3]]
    presets = "\n".join(f"v{port} {port} 0 {level * vdd}" for port, level in levels.items())
    if detector:
        sample = f"""vref ref_src 0 pwl({reference_pwl(edges, stop, vdd)})
rref ref_src ref_in {REF_IMPEDANCE}
xref_drive ref_d ref_in vdd 0 sg13g2_buf_4
vgm_en gm_en 0 pwl({level_pwl([(0, 0), (gm_on if gm_on is not None else 2 * stop, 1)], vdd)})
csign sign 0 {LOGIC_INPUT_LOAD:.3g}"""
    else:
        if gates is None:
            gates = reference_edges(int((stop - FIRST_EDGE) / T_REF) + 1)
        events = [(0.0, 0)]
        for edge in gates:
            events += [(edge, 1), (edge + HOLD_WIDTH, 0)]
        sample = f"vgate gate_src 0 pwl({level_pwl(events, vdd)})\nrgate gate_src gate_in {REF_IMPEDANCE}"
    probes = " ".join(f"v({p})" for p in ["coil_p", "coil_n", "vtune", "xpll.hold", "xpll.vs_p", "xpll.vs_n", *watched,
                                          *(DETECTOR_PROBES if detector else [])])
    raw = corner.dir / f"{name}.raw"
    deck = corner.dir / f"{name}.sp"
    deck.write_text(f"""Free-running oscillator with the tank loads of the loop
{chr(10).join(f".include {p}" for p in [corner.header, corner.netlist, STDCELLS, *includes, top])}

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
.option noopiter

* oscillator and its loads, the sample edge at each reference edge
xpll {" ".join(ports)} {"ref_d" if detector else "gate_in"} tune_ref vdd vddd 0 free_pll
xcoil coil_p coil_n 0 coil
cout_p out_p 0 {OUT_LOAD:.3g}
cout_n out_n 0 {OUT_LOAD:.3g}
{sample}

* presets
{presets}

* vtune through the loop filter's own impedance from a source
* The 10 MOhm path gives the operating point its DC value and leaves the filter unloaded within
* the run (1 ms with C1).
vtune_source tune_ref 0 {vtune:.5f}
rtune_dc tune_ref vtune 10meg
.ic v(vtune)={vtune:.5f}
{coupling_ic(start)}
* start-up kick, as in the loop deck
ikick coil_n coil_p pulse(0 8m 10p 20p 20p 60p 1)

.control
set num_threads=1
save {probes}
tran {step:.3g} {stop:.6g} 0 {step:.3g}
write {raw} {probes}
rusage all
.endc
.end
""")
    ngspice(deck, deck.with_suffix(".log"))
    return read_raw(raw), watched


def onset_state(data, watched, window):
    """Frequency of one free run over window, and its coupling nodes at time zero and over the onset."""
    from sspll import measure

    frequency = measure.phase_frequency(data.time, data["coil_p"], *window, negative=data["coil_n"])
    state = OscillatorState(frequency, 0.0, 0.0, {}, data=data)
    state.initial = {node: float(data[node][0]) for node in watched}
    # The coupling nodes carry the tank's swing, so the onset means span whole tank cycles. The
    # 19.2 cycles of the onset window itself read up to 4 mV off, opposite on the two sides.
    zeros = measure.crossings(data.time, data["coil_p"], 0.0, "rising", negative=data["coil_n"], minimum=2)
    cycles = zeros[(zeros >= ONSET[0]) & (zeros <= ONSET[1])]
    if cycles.size < 2:
        raise BenchError(f"{cycles.size} rising tank crossings in the onset window, 2 needed")
    state.onset = {node: measure.window_mean(data.time, data[node], cycles[0], cycles[-1], node) for node in watched}
    state.tune_step = measure.window_mean(data.time, data["vtune"], cycles[0], cycles[-1], "vtune") - data["vtune"][0]
    return state


def free_oscillator(corner, name, *, band, vtune, core="vco", includes=(), step=4e-12, stop=60e-9,
                    window=20e-9, start=None):
    """Settled state of the oscillator alone with the tank loads of the loop (see free_run).

    The returned state keeps the run's data, its nodes' values at time zero and their means just
    after the oscillation has built up.
    """
    from sspll import measure

    if stop < 50e-9 or window < 20e-9:
        raise BenchError("the free-running oscillator needs at least 50 ns and a 20 ns window")
    data, watched = free_run(corner, name, band=band, vtune=vtune, stop=stop, core=core, includes=includes,
                             step=step, start=start)
    state = settled_state(data.time, data["coil_p"], data["coil_n"], {node: data[node] for node in watched},
                          stop, window)
    state.data = data
    state.initial = {node: float(data[node][0]) for node in watched}
    state.onset = {node: measure.window_mean(data.time, data[node], *ONSET, node) for node in watched}
    return state

# DTC gain preset

DTC_BITS = 10
# The servo holds one period at 780 to 870 codes over the corners and the range, so the codes run
# up to 880, in an order that keeps the code apart from the slow drift of the bias and the receiver
# over the run. These 10 codes gave the slope of the 17 that ran from 0 to 960 within 0.02 % at
# typical and fast.
DTC_CODES = (0, 880, 320, 560, 80, 640, 240, 720, 400, 0)
# From the servo's equilibrium the code-0 delay read 2.3 and 0.65 ps short at the first two edges
# at typical, and it lay within 0.05 ps of its later value from the fourth edge on at typical, slow
# and the five samples in the clean-clone CI run of 4bbedb7, so three edges at the first code go
# unmeasured.
DTC_SETTLE_EDGES = 3
# The table's codes run once unmeasured after the lead, because on a mismatch sample the servo moved
# with the first high codes, 0.22 mV over the table and 0.86 ps between its code-0 edges (refspur,
# sample 5 at typical, commit 83e16af). After one pass it held within 1.3 uV an edge, 0.08 ps.
# The loop benches' DTC deck starts at the servo's equilibrium and settles over its own first edges
# at code 0, and the loop decks start where it ends. At typical and slow the servo held within 3 uV
# of its equilibrium over the whole deck in the same run, so those corners lead with the edges of
# dtc_deck alone. At fast the replica's reset leaves it 17 mV higher after the operating point than
# after a running cycle, so the first cycle's equilibrium lies 3.2 mV below where the running servo
# stops. The servo then climbs 0.6 mV an edge and the code-0 delay settles within 0.05 ps after
# eight edges, which any other corner gets as well. A lead that is too short fails the code-0 gate.
DTC_LEAD_EDGES = 8
DTC_LEADS = {"typical": DTC_SETTLE_EDGES, "slow": DTC_SETTLE_EDGES}
# Two edges at code 0 show whether the reference path held still over the run.
ZERO_CODE_SPREAD = 0.5e-12
DTC_SERVO = "xdtc.servo"


def dtc_deck(corner, path, codes, step, state=False):
    """Reference path on transistors, one code an edge, loaded as in the loop.

    Each code reaches the DTC through the kit buffers 300 ps after the falling reference edge, as
    the logic sets it, and the DTC drives the pulser, the PFD's clock flip-flop and the wire.
    """
    if list(codes).count(0) < 2:
        raise BenchError("the DTC deck needs code 0 at two edges to show its drift")
    vdd = corner.vdd
    sequence = [codes[0]] * DTC_SETTLE_EDGES + list(codes)
    edges = reference_edges(len(sequence))
    t_stop = edges[-1] + T_REF / 2
    sources = []
    for bit in range(DTC_BITS):
        events = [(0.0, sequence[0] >> bit & 1)]
        events += [(edge - T_REF / 2 + 300e-12, code >> bit & 1) for edge, code in zip(edges[1:], sequence[1:])]
        sources.append(f"vcode_{bit} code_{bit} 0 pwl({level_pwl(events, vdd)})")
    probes = f"v(ref_in) v(ref_clk) v(ref_d) v(hold) v({DTC_SERVO})"
    if state:
        probes += " v(xrefbuf.receive) v(xrefbuf.mean)"
    path.write_text(f"""DTC delay against code over one oscillator period
.include {corner.header}
.include {corner.netlist}
.include {STDCELLS}
vdd vdd 0 {vdd}
* Newton from the initial guess fails here at the slow corner, so the operating point starts from
* gmin stepping.
.option noopiter

* reference through its source impedance, and the codes
vsrc ref_src 0 pwl({reference_pwl(edges, t_stop, vdd)})
rsrc ref_src ref_in {REF_IMPEDANCE}
{chr(10).join(sources)}

* reference path, ahead of every other device as in the loop
{reference_prefix()}
{reference_start(corner, step, "xdtc", "xrefbuf")}

* loads
cw_ref_clk ref_clk 0 5f
cin_ref_clk ref_clk 0 {LOGIC_INPUT_LOAD:.3g}
cin_ref_clk_n ref_clk_n 0 {LOGIC_INPUT_LOAD:.3g}
cw_ref_d ref_d 0 5f
xpfd_clock up up_n ref_d vdd vdd vdd 0 sg13g2_dfrbp_1
xdivider_clock run run_n ref_d vdd vdd vdd 0 sg13g2_dfrbp_1
cw_hold hold 0 3f
cw_hold_b hold_b 0 3f
cw_pulse pulse 0 2f
cw_pulse_b pulse_b 0 2f
vtank tank 0 {vdd / 2}
xsampler tank tank hold hold_b vs_p vs_n vdd 0 sampler
cw_vs_p vs_p 0 2f
cw_vs_n vs_n 0 2f

* bias outputs that the deck does not use, loaded by diodes
{chr(10).join(f"xload_{n} ib_{n} ib_{n} 0 0 sg13_lv_nmos w=2u l=1u" for n in ("gm", "vco", "outbuf", "mmd", "cp", "vtmon"))}

.control
set num_threads=1
save {probes}
tran 1p {t_stop:.6g} 0 {step:.3g}
write {path.with_suffix(".raw")} {probes}
rusage all
.endc
.end
""")
    return edges, sequence


def reference_prefix():
    """The reference path's blocks as blocks/pll.spice places them first (benches/dtc_servo.py)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dtc_servo

    return dtc_servo.reference_prefix()


def lead_edges(corner):
    """Edges at code 0 from the servo's equilibrium to the DTC table's first measured edge."""
    return DTC_LEADS.get(corner.name, DTC_LEAD_EDGES)


def reference_start(corner, step, dtc="xpll.xdtc", refbuf="xpll.xrefbuf"):
    """.ic lines that start the DTC's slope servo and the receiver where 12 reference cycles at the
    deck's largest step leave them (benches/dtc_servo.py), found once a step for the corner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dtc_servo

    return dtc_servo.settled_start(corner, step, dtc=dtc, refbuf=refbuf)


class ServoDrift:
    """Worst drift of the DTC's servo over the measured edges of a bench's runs, in volts an edge,
    and the spread of the DTC table's edges at code 0.

    A drift needs three edges, so the short alignment runs up to the lock sample give none. Both
    are judged once the bench has printed its figures, so that a failed run still shows them.
    """

    def __init__(self):
        self.runs = {}
        self.zero_spread = None

    def add(self, label, time, servo, edges):
        sys.path.insert(0, str(ROOT / "benches"))
        import dtc_servo

        # The servo is read SAMPLE_LEAD before each edge, so an edge that early in the run has no reading.
        edges = [edge for edge in edges if time[0] + dtc_servo.SAMPLE_LEAD <= edge <= time[-1]]
        try:
            drift = float(dtc_servo.servo_drift(time, servo, edges))
        except dtc_servo.ServoError as failure:
            raise BenchError(f"no servo drift from the {label} run: {failure}") from None
        if not math.isfinite(drift):
            raise BenchError(f"the servo drift of the {label} run is not a number")
        self.runs[label] = drift
        return drift

    def worst(self):
        if not self.runs:
            raise BenchError("no run gave a servo drift")
        return max(self.runs.values(), key=abs)

    def check(self):
        """Print servo_drift_mv and the table's spread at code 0, then fail the run if the worst
        drift is over the servo's limit or the spread over ZERO_CODE_SPREAD."""
        sys.path.insert(0, str(ROOT / "benches"))
        import dtc_servo

        worst = self.worst()
        label = max(self.runs, key=lambda name: abs(self.runs[name]))
        print(f"servo_drift_mv = {worst * 1e3:.4f}")
        print(f"servo drift: worst in the {label} run")
        if self.zero_spread is None:
            raise BenchError("no DTC table gave its spread at code 0")
        print(f"dtc_zero_spread_ps = {self.zero_spread * 1e12:.3f}")
        try:
            dtc_servo.check_drift(worst)
        except Exception as failure:
            raise BenchError(f"the DTC's servo drifts {worst * 1e3:.4f} mV an edge in the {label} run: {failure}") \
                from None
        if self.zero_spread > ZERO_CODE_SPREAD:
            raise BenchError(f"the DTC table's edges at code 0 differ by {self.zero_spread * 1e12:.2f} ps, more than "
                             f"{ZERO_CODE_SPREAD * 1e12:.1f} ps: the reference path moved over the DTC deck")


def dtc_delays(raw, vdd, edges):
    """Delay from each buffered reference edge to the hold edge that follows it."""
    from sspll import measure

    clocks = measure.crossings(raw.time, raw["ref_clk"], vdd / 2, "rising", minimum=len(edges))
    holds = measure.crossings(raw.time, raw["hold"], vdd / 2, "rising", minimum=1)
    delays = []
    for k, edge in enumerate(edges):
        clock = clocks[(clocks > edge - 1e-9) & (clocks < edge + T_REF / 2)]
        if clock.size != 1:
            raise BenchError(f"{clock.size} buffered reference edges near reference edge {k}")
        hold = holds[(holds > clock[0]) & (holds < clock[0] + T_REF / 2)]
        if hold.size == 0:
            raise BenchError(f"no hold edge follows reference edge {k}")
        delays.append(hold[0] - clock[0])
    return delays


def period_slope(codes, delays, t_vco, iterations=4):
    """Least-squares delay per code over the codes of one oscillator period, and that span in codes.

    The codes stand in for the residues of the loop, which fill the period evenly, so each code
    is weighted by the share of the period nearest to it. A term in the edge number takes out
    the slow drift of the reference path over the run.
    """
    import numpy

    codes = numpy.asarray(codes, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 4:
        raise BenchError(f"{delays.size} delays for {codes.size} codes, at least 4 of each needed")
    if not numpy.all(numpy.isfinite(delays)):
        raise BenchError("a DTC delay is not a number")
    index = numpy.arange(codes.size, dtype=float)
    low, high = codes.argmin(), codes.argmax()
    slope = (delays[high] - delays[low]) / (codes[high] - codes[low])
    for _ in range(iterations):
        if not slope > 0:
            raise BenchError(f"DTC delay does not rise with the code ({slope * 1e15:.1f} fs a code)")
        span = t_vco / slope
        if span > codes.max():
            raise BenchError(f"one oscillator period needs {span:.0f} codes, above the highest measured")
        inside = numpy.nonzero(codes <= span)[0]
        if inside.size < 4:
            raise BenchError(f"{inside.size} measured codes within the period of {span:.0f} codes")
        inside = inside[numpy.argsort(codes[inside])]
        sorted_codes = codes[inside]
        bounds = numpy.concatenate([[sorted_codes[0]], (sorted_codes[1:] + sorted_codes[:-1]) / 2, [span]])
        weights = numpy.sqrt(numpy.diff(bounds))
        design = numpy.column_stack([numpy.ones(inside.size), sorted_codes, index[inside]])
        solution = numpy.linalg.lstsq(design * weights[:, None], delays[inside] * weights, rcond=None)[0]
        slope = solution[1]
    return slope, t_vco / slope


def zero_code_spread(codes, delays):
    """Largest difference between the delays of the edges at code 0, of which there must be two."""
    import numpy

    codes, delays = numpy.asarray(codes), numpy.asarray(delays, dtype=float)
    if codes.shape != delays.shape:
        raise BenchError(f"{delays.size} delays for {codes.size} codes")
    zeros = delays[codes == 0]
    if zeros.size < 2:
        raise BenchError(f"{zeros.size} edges at code 0, 2 needed")
    if not numpy.all(numpy.isfinite(zeros)):
        raise BenchError("a delay at code 0 is not a number")
    return float(zeros.max() - zeros.min())


def dtc_gain(corner, channel, step, drift=None):
    """Gain register value that dtc_cal reaches at this corner, and the delay per code it stands for.

    dtc_cal moves the gain until the slicer's error sign no longer correlates with the change of
    the residue, so it takes out the part of the error that is linear in the residue. Across the
    codes of one period that part is the least-squares line of the DTC's transfer, whose INL there
    is 0.4 to 0.5 ps. The deck runs at the loop's own step, because the transfer that the loop
    sees moves by about 0.5 % between steps of 10 and 20 ps. The register carries two fraction
    bits, and the code is residue times gain over 4.
    """
    gain, slope, _, text = dtc_transfer(corner, channel, step, drift)
    return gain, slope, text


def dtc_transfer(corner, channel, step, drift=None):
    """dtc_gain, and the delay from the reference input to ref_d at code 0 from the same deck.

    The deck starts from the servo's equilibrium and settles over lead_edges edges at code 0, and
    the servo and receiver state that it ends with becomes the start of the corner's later
    decks at this step (reference_start).
    """
    from sspll.raw import read_raw

    sys.path.insert(0, str(ROOT / "benches"))
    import dtc_servo

    deck = corner.dir / "dtc_gain.sp"
    starts = corner.__dict__.setdefault("settled_starts", {})
    starts[step] = dtc_servo.equilibrium_state(corner)
    first = lead_edges(corner) + len(DTC_CODES) - 1
    lead = (0,) * (lead_edges(corner) - DTC_SETTLE_EDGES) + DTC_CODES[:-1]
    edges, sequence = dtc_deck(corner, deck, lead + DTC_CODES, step, state=True)
    del starts[step]
    text = ngspice(deck, deck.with_suffix(".log"))
    raw = read_raw(deck.with_suffix(".raw"))
    delays = dtc_delays(raw, corner.vdd, edges)[first:]
    codes = sequence[first:]
    spread = zero_code_spread(codes, delays)
    if drift is not None:
        drift.add("dtc_gain", raw.time, raw[DTC_SERVO], edges[first:])
        drift.zero_spread = spread
    elif spread > ZERO_CODE_SPREAD:
        raise BenchError(f"the edges at code 0 differ by {spread * 1e12:.2f} ps, more than "
                         f"{ZERO_CODE_SPREAD * 1e12:.1f} ps: the reference path moved over the DTC deck")
    slope, span = period_slope(codes, delays, channel.t_vco)
    gain = round(4 * channel.t_vco / slope)
    if not 0 < gain < 1 << 12:
        raise BenchError(f"DTC gain {gain} does not fit the 12-bit register")
    if 0 not in codes:
        raise BenchError("the DTC deck holds no edge at code 0")
    waves = {"servo": raw[DTC_SERVO], "receive": raw["xrefbuf.receive"], "mean": raw["xrefbuf.mean"]}
    starts[step] = dtc_servo.settled_state(raw.time, waves, edges[-1] - dtc_servo.DECK_LEAD)
    return gain, slope, input_delay(raw, corner.vdd, edges[sequence.index(0, first)]), text


def input_delay(raw, vdd, edge):
    """Delay from the reference input's rising edge near edge to the ref_d edge that follows it."""
    from sspll import measure

    inputs = measure.crossings(raw.time, raw["ref_in"], vdd / 2, "rising", minimum=1)
    outputs = measure.crossings(raw.time, raw["ref_d"], vdd / 2, "rising", minimum=1)
    source = inputs[(inputs > edge - T_REF / 4) & (inputs < edge + T_REF / 4)]
    if source.size != 1:
        raise BenchError(f"{source.size} reference input edges near {edge * 1e9:.3f} ns")
    driven = outputs[(outputs > source[0]) & (outputs < source[0] + T_REF / 2)]
    if driven.size == 0:
        raise BenchError(f"no ref_d edge follows the reference edge at {edge * 1e9:.3f} ns")
    return float(driven[0] - source[0])


# loop deck

DIGITAL_INPUTS = (["bias_en"] + [f"band_{i}" for i in reversed(range(5))]
                  + [f"code_{i}" for i in reversed(range(10))] + [f"mod_{i}" for i in reversed(range(6))]
                  + ["div_rst", "trim_1", "trim_0", "gm_en", "cp_en", "cp_preset", "wsel", "vt_mode"]
                  + [f"slicer_trim_{i}" for i in reversed(range(6))])
LOGIC_OUTPUTS = ["ref_clk", "ref_clk_n", "sign", "early", "late", "vt_low", "vt_high"]
SERVO = "xpll.xdtc.servo"
PROBES = ["ref_in", "coil_p", "coil_n", "vtune", "xpll.ref_d", "xpll.hold", "xpll.vs_p", "xpll.vs_n", "xpll.pulse", SERVO]


def reference_pwl(edges, t_stop, vdd):
    """Square wave through its rising edges; each falls half a period later.

    It starts low, and the receiver's coupled node and mean start where a running reference leaves
    them (reference_start).
    """
    ramp = REF_EDGE / 0.8
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + T_REF / 2
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    points = [p for p in points if p[0] < t_stop]
    points.append((t_stop, points[-1][1]))
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


def level_pwl(events, vdd):
    """A digital preset that changes at the given times: [(time, level), ...], 50 ps edges."""
    points, state = [(0.0, events[0][1] * vdd)], events[0][1]
    for time, level in events[1:]:
        points += [(time, state * vdd), (time + 50e-12, level * vdd)]
        state = level
    return " ".join(f"{t:.15g} {v:.6g}" for t, v in points)


# pll_ctrl co-simulated

# Inputs of the logic, in the order of the wrapper's control vector, and its outputs after the
# drive bits: LOCK, the slip flag and the count of modulus steps.
LOGIC_INPUTS = ["ref_clk", "div_clk", "early", "late", "sign", "vt_low", "vt_high"]
MONITORS = ["logic_lock", "logic_slip"] + [f"logic_steps_{i}" for i in reversed(range(4))]
LOGIC_DELAY = 300e-12       # a kit flip-flop's clock-to-output at typical
GM_TRIM = 1                 # the Gm trim of every band at the logic's reset


def start_levels(band):
    """Drive bits of the logic as its start in tracking sets them, the code and modulus aside."""
    levels = {name: 0 for name in DIGITAL_INPUTS}
    levels.update({f"band_{i}": band >> i & 1 for i in range(5)})
    levels.update(bias_en=1, trim_1=GM_TRIM >> 1 & 1, trim_0=GM_TRIM & 1, vt_mode=1)
    return levels


def cosim_lines(channel, gain, band, gm_on, vdd, divider=False, inputs=None, driven=DIGITAL_INPUTS):
    """pll_ctrl in Icarus, started in tracking and clocked by the buffered reference.

    inputs maps the logic's inputs onto deck nodes (by default the nodes of the same name, the
    divider output on div_out). Only the drive bits in driven reach the deck. d_cosim holds its
    outputs low at the operating point, so each bit that starts high leaves the image inverted
    and a kit inverter restores it. The code and the modulus still start from zero at the
    operating point, as with the accumulator alone. With divider, the same image also holds the
    behavioural divider of the settling run, fed by the oscillator comparator on beh_clk and
    driving beh_div, because one ngspice process runs one Icarus. That divider is released on the
    first DTC edge, beh_ref, and holds the PFD through beh_hold until then.
    """
    image = ROOT / "build/rtl" / ("settle_logic.vvp" if divider else "pll_ctrl_cosim.vvp")
    if not image.exists():
        raise BenchError(f"{image} is missing: run `make rtl` first")
    if gm_on < LOGIC_DELAY:
        raise BenchError(f"the Gm enable at {gm_on * 1e12:.0f} ps comes before the logic's first output")
    nodes = {name: name for name in LOGIC_INPUTS}
    nodes["div_clk"] = "div_out"
    nodes.update(inputs or {})
    sources = [nodes[name] for name in LOGIC_INPUTS]
    if divider:
        sources[1:2] = ["beh_clk", "beh_ref"]
    high = {name for name, level in start_levels(band).items() if level}
    invert = sum(1 << (len(DIGITAL_INPUTS) - 1 - index) for index, name in enumerate(DIGITAL_INPUTS) if name in high)
    digital = [f"{name}_d" for name in DIGITAL_INPUTS] + MONITORS + (["beh_div_d", "beh_released_d"] if divider else [])
    bridged = [name for name in DIGITAL_INPUTS if name in driven]
    analog = [f"{name}_n" if name in high else name for name in bridged]
    inverters = [f"xinvert_{name} {name} {name}_n vddd 0 sg13g2_inv_1" for name in bridged if name in high]
    divider_lines = ""
    if divider:
        # The PFD is held with the divider until its release, as in the transistor divider.
        inverters.append("xinvert_beh_hold beh_hold beh_released vddd 0 sg13g2_inv_1")
        divider_lines = "aout_divider [beh_div_d beh_released_d] [beh_div beh_released] output_bridge\n"
    inputs_digital = [f"{name}_d" for name in LOGIC_INPUTS] if not divider else \
        ["ref_clk_d", "beh_clk_d", "beh_ref_d"] + [f"{name}_d" for name in LOGIC_INPUTS[2:]]
    inverted = "\n".join(inverters)
    return f"""
* pll_ctrl{" and the behavioural divider" if divider else ""}, started in tracking
ainputs [{" ".join(sources)}] [{" ".join(inputs_digital)}] input_bridge
.model input_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
alogic [{" ".join(inputs_digital)}] [{" ".join(digital)}] logic
.model logic d_cosim simulation="ivlng" delay={LOGIC_DELAY * 1e12:.0f}p
+ sim_args=["{image}" "+n_int={channel.n_int}" "+frac={channel.frac}" "+gain={gain}" "+band={band}"
+ "+gm_on_ps={max(1, round((gm_on - LOGIC_DELAY) * 1e12))}" "+invert={invert}"]
aout [{" ".join(f"{name}_d" for name in bridged)}] [{" ".join(analog)}] output_bridge
{divider_lines}.model output_bridge dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=50p t_fall=50p)
* bits that start high, restored
{inverted}
"""


LOGIC_VALUE = re.compile(r"^([01])[srzu]$")


def logic_flags(text, names=MONITORS):
    """LOCK, the slip flag and the modulus steps at the end of a deck, from its eprint table.

    Each row of the table holds a time and one value for each node, and the last row holds the
    values at the end. A missing table or node, a garbled row or an unknown value fails.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() != "Time or Step":
            continue
        header = []
        for below in lines[index + 1:]:
            if not below.strip():
                break
            header.append(below.strip())
        if header != list(names):
            continue
        rows = []
        for below in lines[index + 1 + len(header):]:
            if not below.strip():
                if rows:
                    break
                continue
            words = below.split()
            if len(words) != len(names) + 1:
                raise BenchError(f"a row of the logic's table has {len(words) - 1} values for {len(names)} nodes: "
                                 f"{below.strip()!r}")
            try:
                float(words[0])
            except ValueError:
                raise BenchError(f"a row of the logic's table has no time: {below.strip()!r}") from None
            values = [LOGIC_VALUE.match(word) for word in words[1:]]
            if not all(values):
                raise BenchError(f"the logic's table holds an unknown value: {below.strip()!r}")
            rows.append([int(value[1]) for value in values])
        if not rows:
            raise BenchError("the logic's table has no rows")
        last = dict(zip(names, rows[-1]))
        steps = sum(last[f"logic_steps_{i}"] << i for i in range(4))
        return {"lock": last["logic_lock"], "slip": last["logic_slip"], "mod_steps": steps,
                "lock_fell": any(row[0] == 0 for row in rows[1:])}
    raise BenchError("the deck printed no table of the logic's LOCK, slip flag and modulus steps")


def check_lock(flags, label, slipped=False):
    """Fail a deck where pll_ctrl's LOCK fell without a slip of the loop itself."""
    if (flags["lock_fell"] or not flags["lock"]) and not slipped:
        raise BenchError(f"pll_ctrl dropped LOCK in the {label} run while the loop held its counts")


def print_flags(flags):
    print(f"logic_lock = {flags['lock']}")
    print(f"logic_slip = {flags['slip']}")
    print(f"logic_mod_steps = {flags['mod_steps']}")


def cosim_top(top):
    """A copy of a pll top level whose subcircuit also brings out div_out, the divider's output that
    the logic counts."""
    lines, found = [], False
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pll"]:
            line = with_ports(words, ["div_out"], top)
            found = True
        lines.append(line)
    if not found:
        raise BenchError(f"{top} holds no pll subcircuit")
    return write_shared(Path(top).with_name(Path(top).stem + "_cosim.spice"), lines)


def loop_deck(corner, path, *, title, channel, band, vtune, gain, edges, t_stop, gm_on, top,
              extra_includes=(), step=4e-12, behavioural=False, start=None, transistor_tolerance=False,
              servo_step=None):
    """One closed-loop run: the pll top, its coil and loads, pll_ctrl in tracking and the probes.

    The DTC's servo and the receiver start where a run of the reference path at servo_step leaves
    them, by default the deck's own step.

    ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, here only the logic and its
    bridges, and the transistors then cut the step below its maximum on many points. With
    transistor_tolerance the deck sets it back to the 7 of the transistor-only decks and solves
    with KLU.
    """
    vdd = corner.vdd
    solver = ".option klu\n" if transistor_tolerance else ""
    tolerance = "set xtrtol=7\n" if transistor_tolerance else ""
    if not behavioural:
        top = cosim_top(top)
    includes = "\n".join(f".include {p}" for p in [corner.header, corner.netlist, STDCELLS, *extra_includes, top])
    pll_ports = ("ref_in coil_p coil_n out_p out_n " + " ".join(DIGITAL_INPUTS) + " "
                 + " ".join(LOGIC_OUTPUTS) + " vtune" + (" beh_clk beh_div beh_ref beh_hold" if behavioural else " div_out")
                 + " vdd vddd 0")
    loads = "\n".join(f"cin_{n} {n} 0 {LOGIC_INPUT_LOAD:.3g}" for n in LOGIC_OUTPUTS + ([] if behavioural else ["div_out"]))
    probes = " ".join(f"v({p})" for p in PROBES)
    path.write_text(f"""{title}
{includes}

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* Newton from the initial guess fails on the whole loop at the slow corner, so the operating
* point starts from gmin stepping.
.option noopiter
{solver}
* reference through its source impedance
vref ref_src 0 pwl({reference_pwl(edges, t_stop, vdd)})
rref ref_src ref_in {REF_IMPEDANCE}

* synthesizer, coil and converter load
xpll {pll_ports} pll
xcoil coil_p coil_n 0 coil
cout_p out_p 0 {OUT_LOAD:.3g}
cout_n out_n 0 {OUT_LOAD:.3g}
{loads}
{cosim_lines(channel, gain, band, gm_on, vdd, divider=behavioural)}
* start: tuning voltage preset and the coupling nodes where the free oscillator left them
.ic v(vtune)={vtune:.5f}
{coupling_ic(start)}
{reference_start(corner, servo_step or step)}
* start-up kick
* A short current pulse starts the tank from its own operating point. An .ic on the tank would
* charge the varactor coupling capacitors unevenly, and their 30 ns recovery pulls the frequency.
ikick coil_n coil_p pulse(0 8m 10p 20p 20p 60p 1)

.control
set num_threads=1
{tolerance}save {probes} i(vdd) i(vddd)
tran {step:.3g} {t_stop:.6g} 0 {step:.3g}
write {path.with_suffix(".raw")} {probes} i(vdd) i(vddd)
eprint {" ".join(MONITORS)}
rusage all
.endc
.end
""")
    return path.with_suffix(".raw")


# behavioural oscillator and divider of the settling run

BEHAVIOURAL = ROOT / "benches/behavioural"


def oscillator_fit(runs, f_channel):
    """Phase-domain fit of the transistor oscillator from free runs [(vtune, frequency, amplitude,
    common mode), ...]: frequency against vtune about 0.6 V, and the tank's mean amplitude and
    common mode, with fc the channel's frequency."""
    import numpy

    if len(runs) < 2:
        raise BenchError("the oscillator fit needs free runs at two vtunes at least")
    vtunes, frequencies, amplitudes, commons = (numpy.array(column, dtype=float) for column in zip(*runs))
    if not numpy.all(numpy.isfinite(frequencies)) or numpy.any(frequencies <= 0):
        raise BenchError(f"free-running frequencies are not all positive: {frequencies}")
    if numpy.any(numpy.diff(frequencies[numpy.argsort(vtunes)]) <= 0):
        raise BenchError("the free-running frequency does not rise with vtune")
    coefficients = numpy.polyfit(vtunes - 0.6, frequencies, min(2, len(runs) - 1))[::-1]
    fit = {"fc": f_channel, "f0": 0.0, "f1": 0.0, "f2": 0.0}
    fit.update({f"f{i}": float(c) for i, c in enumerate(coefficients)})
    fit["amplitude"] = float(amplitudes.mean())
    fit["common"] = float(commons.mean())
    return fit


def fitted_frequency(fit, vtune):
    offset = vtune - 0.6
    return fit["f0"] + fit["f1"] * offset + fit["f2"] * offset ** 2


def fitted_vtune(fit, f_target, low, high):
    """vtune inside low .. high at which the fitted oscillator runs at f_target."""
    if not fitted_frequency(fit, low) <= f_target <= fitted_frequency(fit, high):
        raise BenchError(f"the fitted oscillator does not reach {f_target / 1e9:.6f} GHz between {low} and {high} V")
    for _ in range(60):
        middle = (low + high) / 2
        if fitted_frequency(fit, middle) < f_target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def divider_input():
    """The divider's input network on the buffer tap, as the free-running deck loads it, so that the
    trimmed tank sees the same tap load in the loop."""
    for index, line in enumerate(FREE_LOADS):
        if line.startswith("* divider tap load"):
            return FREE_LOADS[index:]
    raise BenchError("the free-running loads hold no divider tap load")


def settle_top(corner, fit):
    """blocks/pll.spice with the oscillator core and the divider swapped for their behavioural fits.

    The behavioural divider counts in the logic's Icarus image, so the top level gains four ports:
    beh_clk, the oscillator through a comparator on the divider tap, beh_div, its output, the DTC
    edge that releases it, and the PFD's hold, which follows that release.
    """
    text = (ROOT / "blocks/pll.spice").read_text()
    params = " ".join(f"{k}={v:.6g}" for k, v in fit.items())
    lines, swapped = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pll"]:
            line = with_ports(words, ["beh_clk", "beh_div", "beh_ref", "beh_hold"], "blocks/pll.spice")
        elif words and words[0].lower() == "xvco" and words[-1] == "vco":
            line = " ".join(words[:-1] + ["vco_phase", params])
            swapped += 1
        elif words and words[0].lower() == "xmmd" and words[-1] == "mmd":
            line = ("* behavioural divider: comparator on the tap, counter in the logic image\n"
                    "* A gain of 10 per volt keeps the edges some 10 ps wide, which the time step\n"
                    "* follows cheaply, and leaves each edge at the tap's crossing.\n"
                    "bdivider_sense beh_clk vss v = {vdd}*(0.5 + 0.5*tanh(10*(v(div_p) - v(div_n))))\n"
                    "rdivider_out beh_div div_out 100\n"
                    "rdivider_ib ib_mmd vss 30k\n"
                    "* the DTC edge out to the release, and the PFD's hold in, through ammeters that keep\n"
                    "* the nodes' own names for the probes\n"
                    "vdivider_release ref_d beh_ref 0\n"
                    "vdivider_hold beh_hold div_hold 0\n"
                    "* the release's clock load\n"
                    "xdivider_release run run_n ref_d vdd vdd vdd vss sg13g2_dfrbp_1\n" + "\n".join(divider_input()))
            swapped += 1
        lines.append(line)
    if swapped != 2:
        raise BenchError("blocks/pll.spice has no single xvco and xmmd instance to swap")
    return write_shared(corner.dir / "pll_settle.spice", lines)



# channel of a loop run

RATIO_RANGE = (29.952, 31.488)      # 4.68 to 4.92 GHz
RATIO_VARIABLE = "SSPLL_RATIO"


def channel_ratio(argv=(), default=30.72):
    """Division ratio from a --ratio argument, else from SSPLL_RATIO, else the default."""
    argv = list(argv)
    text = os.environ.get(RATIO_VARIABLE) or None
    if "--ratio" in argv:
        index = argv.index("--ratio")
        if index + 1 >= len(argv):
            raise BenchError("--ratio needs a value")
        text = argv[index + 1]
    if text is None:
        return default
    try:
        ratio = float(text)
    except ValueError:
        raise BenchError(f"the ratio {text!r} is not a number") from None
    if not RATIO_RANGE[0] - 1e-9 <= ratio <= RATIO_RANGE[1] + 1e-9:
        raise BenchError(f"the ratio {ratio} lies outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    return ratio

# start in lock and the figures of a run

FIRST_EDGE = 2e-9           # first rising reference edge; the accumulator leaves reset at 0.5 ns
READ_DELAY = 100e-12        # held sample read after the hold edge, before the Gm pulse


def reference_edges(count, shift=0.0, step_at=None, step=0.0):
    """Rising reference edges k = 0 .. count - 1, delayed by step from edge step_at on."""
    return [FIRST_EDGE + k * T_REF + shift + (step if step_at is not None and k >= step_at else 0.0)
            for k in range(count)]


def sample_edges(raw, corner, edges):
    """The rising hold edge that follows each reference edge, within one reference period."""
    from sspll import measure

    holds = measure.crossings(raw.time, raw["xpll.hold"], corner.vdd / 2, "rising", minimum=1)
    found = []
    for k, edge in enumerate(edges):
        after = holds[(holds > edge) & (holds < edge + T_REF / 2)]
        if after.size == 0:
            raise BenchError(f"no sampling edge follows reference edge {k} at {edge * 1e9:.3f} ns")
        found.append(after[0])
    return found


def sampling(raw, corner, channel, edges, first, last):
    """Sampling errors and counts of reference edges first .. last, against the accumulator's counts."""
    from sspll import measure

    samples = sample_edges(raw, corner, edges[first:last + 1])
    expected = measure.expected_counts(channel.n_int, channel.frac, first + 1, last - first)
    return measure.sampling_errors(raw.time, raw["coil_p"], raw["coil_n"], raw["xpll.vs_p"], raw["xpll.vs_n"],
                                   samples, expected, READ_DELAY)


def free_frequency(raw, after):
    """Mean frequency of the free oscillator over the run's last cycles."""
    from sspll import measure

    return measure.frequency(raw.time, raw["coil_p"], negative=raw["coil_n"], start=after)


VTUNE_WINDOW = (0.35, 0.85)   # vtmon's thresholds


def interpolate(points, vtune):
    """Frequency of the oscillator bench's points at vtune."""
    for (v0, f0, _), (v1, f1, _) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)
    raise BenchError(f"vtune {vtune:.3f} V lies outside the fitted points")


def kvco(points, vtune):
    """Slope of the tuning curve at vtune, from the oscillator bench's points."""
    for (v0, f0, _), (v1, f1, _) in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            return (f1 - f0) / (v1 - v0)
    raise BenchError(f"vtune {vtune:.3f} V lies outside the fitted points")


def alignment_shift(raw, corner, channel, edges, edge, coarse=False):
    """Shift of the reference that puts the sample of one edge on a rising tank crossing.

    A sample far from the crossing holds a voltage near the tank's peak, where the effective instant
    is ill-conditioned, so a coarse shift moves the hold edge itself onto the crossing first.
    """
    from sspll import measure

    zeros = measure.crossings(raw.time, raw["coil_p"], 0.0, "rising", negative=raw["coil_n"], minimum=2)
    if coarse:
        hold = sample_edges(raw, corner, edges)[edge]
        return zeros[abs(zeros - hold).argmin()] - hold
    result = sampling(raw, corner, channel, edges, edge - 1, edge)
    instant = result.instants[-1]
    return -(instant - zeros[abs(zeros - instant).argmin()])


def start_in_lock(corner, name, common, retune, lock_edge, tolerance=0.3e6, tries=4):
    """Trim the oscillator onto the channel while it runs free, then shift the reference so that the
    sample of the lock edge falls on a rising crossing. The Gm stays off in these runs.

    retune(common, error) returns the run settings that take a frequency error of error hertz out.
    """
    from sspll.raw import read_raw

    channel = common["channel"]
    t_stop = FIRST_EDGE + lock_edge * T_REF + 3e-9

    def free_run(label, shift):
        edges = reference_edges(lock_edge + 1, shift)
        deck = corner.dir / f"{name}_{label}.sp"
        raw = loop_deck(corner, deck, title=f"{name}: free oscillator, {label}", edges=edges,
                        t_stop=t_stop, gm_on=2 * t_stop, **common)
        ngspice(deck, deck.with_suffix(".log"))
        return read_raw(raw), edges

    # frequency trim with a coarse phase: the hold edge onto the crossing, which moves in
    # proportion to its time from the kick when the frequency is trimmed
    shift = 0.0
    for attempt in range(tries):
        data, edges = free_run(f"trim{attempt}", shift)
        measured = free_frequency(data, after=6e-9)
        error = measured - channel.f_vco
        if attempt > 0 and abs(error) <= tolerance:
            break
        hold = sample_edges(data, corner, edges)[lock_edge]
        coarse = alignment_shift(data, corner, channel, edges, lock_edge, coarse=True)
        if abs(error) > tolerance:
            common = retune(common, error)
            shift += (hold + coarse) * measured / channel.f_vco - hold
        else:
            shift += coarse
    else:
        raise BenchError(f"the free oscillator is still {error / 1e6:.2f} MHz off the channel after {tries} runs")

    # fine phase from the held sample
    return common, shift + alignment_shift(data, corner, channel, edges, lock_edge)
