#!/usr/bin/env python3
"""Block measurements at one corner, the parameter file they make, and the model's figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

import dtc_servo  # noqa: E402
import loop  # noqa: E402
import mmd  # noqa: E402
import osc  # noqa: E402
import settle  # noqa: E402
from sspll import cost, measure, model, parallel  # noqa: E402
from sspll.dtc_cal import G0_RESET, gain_from_n  # noqa: E402
from sspll.raw import read_raw  # noqa: E402

ROOT = BENCHES.parent
TEMPERATURES = (-40.0, 125.0)
LOCK_HZ = 4.8e9


class Stage:
    """One timing stage of the reference path: its source group, the instance it sits in, the node
    held at its crossing and the one that carries its edge, and how it is read."""

    def __init__(self, name, group, instance, node_in, node_out, kind, held=(), input_start=False):
        self.name, self.group, self.instance = name, group, instance
        self.node_in, self.node_out, self.kind, self.held = node_in, node_out, kind, dict(held)
        self.input_start = input_start


# The reference held low keeps the DTC's ramp in reset, because a ramp charged to its trip and
# steered off floats, and the operating point then takes thousands of gmin steps. A level of None is
# the supply.
RAMP_RESET = {"ref_clk": 0.0}

# The kinds: "balanced" stands at its crossing by its own DC loop and is driven from the pin,
# "held" has its input node held at the level that puts its output at its crossing, "pair" holds
# both inputs and moves the first, and "ramp" reads the ramp's current with the ramp held halfway
# up to the comparator's trip. An input_start stage's input has no nodeset, so its operating points
# start from its hold. Started from the first deck's level at the opposite rail, the pulser's sample
# gate and gate driver took four minutes each against two seconds, and from the ramp's level in
# reset the ramp stage's current came out 0.05 % high at slow.
REFERENCE_STAGES = (
    Stage("receiver pair", "receiver", "xrefbuf", "ref_in", ("xrefbuf.first_p", "xrefbuf.first_n"), "balanced",
          held=RAMP_RESET),
    Stage("receiver second stage", "receiver", "xrefbuf", ("xrefbuf.first_p", "xrefbuf.first_n"), "xrefbuf.second",
          "pair", held=RAMP_RESET),
    Stage("receiver inverter", "receiver", "xrefbuf", "xrefbuf.second", "xrefbuf.stage_1", "held", held=RAMP_RESET),
    Stage("receiver clock driver", "receiver", "xrefbuf", "xrefbuf.stage_1", "ref_clk", "held",
          held={"xdtc.start_b": None}),
    Stage("DTC start", "dtc_start", "xdtc", "ref_clk", "xdtc.start_b", "held"),
    Stage("DTC ramp current", "dtc_ramp", "xdtc", "xdtc.ramp", "xdtc.sense", "ramp", input_start=True),
    Stage("DTC comparator", "dtc_comparator", "xdtc", "xdtc.ramp", "xdtc.sense", "held", held=RAMP_RESET),
    Stage("DTC comparator first inverter", "dtc_comparator", "xdtc", "xdtc.sense", "xdtc.xcompare.tripped", "held",
          held=RAMP_RESET),
    Stage("DTC comparator second inverter", "dtc_comparator", "xdtc", "xdtc.xcompare.tripped",
          "xdtc.xcompare.tripped_b", "held", held=RAMP_RESET),
    Stage("DTC output", "dtc_comparator", "xdtc", "xdtc.xcompare.tripped_b", "ref_d", "held", held=RAMP_RESET),
    Stage("pulser input", "pulser", "xpulser", "ref_d", "xpulser.ref_b", "held", held=RAMP_RESET),
    Stage("pulser sample gate", "pulser", "xpulser", "xpulser.ref_b", "xpulser.gate", "held",
          held={**RAMP_RESET, "xpulser.release": 0.0}, input_start=True),
    Stage("pulser gate driver", "pulser", "xpulser", "xpulser.gate", "xpulser.gate_b", "held", held=RAMP_RESET,
          input_start=True),
    Stage("pulser hold driver", "pulser", "xpulser", "xpulser.gate_b", "hold", "held", held=RAMP_RESET),
)
RAIL_INSTANCE = "xrefreg"
NOISE_GROUPS = ("receiver", "dtc_start", "dtc_ramp", "dtc_comparator", "pulser", "quiet_rail")
SINE_PEAK = 0.2             # the port's 0.4 V peak-to-peak sine
RAMP_SHARE = 0.5            # ramp held at half the comparator's trip for its current
HIGH_BAND = (loop.F_REF / 2, 1e11)
SPOT_HZ = (1e4, 1e7)        # flicker, and the floor below half the reference
NOISE_SWEEP = (1e4, 1e11)
# Half span, step and first window in steps of the two sweeps that find a trip. Each sweep spans its
# window first and its whole span where the window holds no crossing, on the whole span's grid, so
# the trip comes out as before. The coarse crossing lay within 6 steps of the guess and the fine one
# within 1.3 steps of the coarse on every corner and sample of the clean-clone CI run of 2462835,
# but for the comparator, which shares its nodes with the ramp stage and spans PRIOR_WINDOW coarse
# steps about the ramp's trip first.
SEARCH = ((0.3, 0.02, 8), (0.02, 0.001, 5))
PAIR_SEARCH = ((0.03, 0.002, 15), (0.002, 0.0001, 5))    # a pair crosses within millivolts of balance
RAMP_SEARCH = ((0.4, 0.025, 8),) + SEARCH[1:]
PRIOR_WINDOW = 2
HOLD_SIEMENS = 1e6          # a held node moves by 1 nV for each milliampere that drives it

# oscillator tuning
SCOUT_VTUNE = 0.6
TUNING_VTUNES = (0.15, 0.33, 0.51, 0.69, 0.87, 1.05)
BAND_MARGIN = 2
CHANNEL_SPAN_HZ = (4.68e9, 4.92e9)

# impulse sensitivity
KICK_CHARGE = 40e-15
KICK_START = 3.0e-9
KICK_SPACING = 1.4123e-9    # not a whole number of periods, so the kicks land across the cycle
KICKS = 20
KICK_BEFORE = 0.6e-9
KICK_AFTER = (0.9e-9, 1.38e-9)
ISF_STEP = 4e-12
BIAS_POINTS = 12
NOISE_FLICKER_HZ = (1e4, 1e5)

# DTC: both sides of the carries into bits 7 to 9, full scale, and code 0 again last for the drift
# At slow the delay after the top code still reads 0.77 ps short for one edge, so the closing code 0
# follows a low code, where that memory stays near 0.1 ps.
DTC_CODES = (0, 512, 128, 640, 256, 768, 384, 896, 1023, 511, 255, 767, 127, 0)
DTC_STEP = settle.STEP      # the loop decks' own step, because the transfer moves with the step
# Code-0 edges ahead of loop.dtc_deck's own, so that the transfer deck runs eight edges from the
# servo's equilibrium before its measured edges at every corner. From the same servo level at
# typical, the loop benches' lead of three read the table's DNL at 1.54 against 1.46 LSB and the
# model's frac_spur_dbc at -49.83 against -51.24 dB (transfer decks at typical, commits 2775da0 and
# e45d2fd, schematic, and the model on each table).
TRANSFER_LEAD = loop.DTC_LEAD_EDGES - loop.DTC_SETTLE_EDGES
DTC_ZERO_AGREEMENT = 0.5e-12
SINE_CODES = (0, 0)         # the deck needs code 0 at two edges, and only the receiver is read
# The sine run stops after its third edge and reads the second and third. Their slopes lay within
# 0.3 % of the sixth and seventh at fast and typical, the first edge's within 1.5 %. The receiver's
# outputs crossed within 0.52 ns of the reference edge over the corners, so the run ends SINE_REACH
# after its last edge and its crossings are looked for up to there.
SINE_EDGES = (1, 2)
SINE_REACH = 1e-9

# detector
TANK_HZ = 30 * loop.F_REF
TANK_RESISTANCE = 180.0
TANK_CAPACITANCE = 1e-12
TANK_LOAD = 115e-15
SAMPLER_SHARE = 1.16        # the switches take this much of the tank's swing
DETECTOR_ERRORS = (0.0, -45e-12, -5e-12, 5e-12, 45e-12)
DETECTOR_STEP = 8e-12
DETECTOR_VTUNE = 0.6
HOLD_LAG = 20e-12           # hold edge after the crossing whose level it holds
ANCHOR_TOLERANCE = 5e-12
GM_TRIM = 1                 # 17 of the Gm's 23 output units, so the loop's bandwidth sits near 4 MHz
SLICER_RESOLUTION = 0.2e-12
# A run of three edges takes the bracket down fourfold, so three runs reach the same 1/64 of the
# detector's 10 ps bracket, on the same points, as two runs of seven edges, with 12 edges against 16.
SLICER_POINTS = 3
SLICER_RUNS = 5
SIGN_READ = 5e-9            # slicer decision read after the hold edge
# The trim's step comes from a second threshold at the code that the offset loop reaches last on the
# positive side. Its search opens TRIM_WINDOW either side of the trim-0 threshold moved by the
# estimated step, so three runs close it, and a threshold at either end of that window fails.
TRIM_CODE = 31
TRIM_CODES = (-32, 31)
TRIM_STEP_ESTIMATE = 0.125e-12  # 3.4 mV an LSB on the trim gates and at the input, 22 to 44 mV/ps over the corners
TRIM_WINDOW = 2.0e-12
# The hold edge follows the reference edge by 0.3 to 0.5 ns over the corners in the detector decks,
# so those runs end a margin after the last hold edge they read.
ALIGN_TAIL = 1e-9
SLICER_TAIL = 1e-9 + SIGN_READ

# divider and PFD
DIVIDER_MODULUS = 30
PFD_EDGES = (1.0e-9, 7.4e-9)      # aligned edge pairs, the second one read
PFD_RELEASE = 0.5e-9
PFD_STEP = 2e-12

# raster channels of the cold start
COLD_START_MHZ = (4680, 4687, 4688, 4844, 4920)


class BenchError(RuntimeError):
    pass


def header_at(corner, temp):
    """The corner's header with the temperature replaced."""
    text = corner.header.read_text()
    lines = re.findall(r"^\.temp\s+\S+\s*$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"{corner.header} holds {len(lines)} .temp lines, 1 expected")
    path = corner.dir / f"header_{temp:+.0f}.spice"
    path.write_text(re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M))
    return path


def includes(corner, header=None):
    return "\n".join(f".include {p}" for p in [header or corner.header, corner.netlist, loop.STDCELLS])


def run(deck, text):
    deck.write_text(text)
    log = loop.ngspice(deck, deck.with_suffix(".log"))
    return log


def cpu_seconds(log):
    # the figure is a running total, so the last one counts
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    return float(found[-1]) if found else 0.0


# oscillator tuning at both temperature ends

def tuning_points(corner, temp, points, name):
    """Frequency and amplitude at (band, vtune) points from the oscillator bench's own deck."""
    try:
        results = osc.simulate(points, name, header_at(corner, temp))
    except osc.BenchError as error:
        raise BenchError(f"oscillator at {temp:g} C: {error}") from None
    return [(r["f_ghz"] * 1e9, r["amplitude_v"]) for r in results]


def band_of(frequency, f_fast, f_slow):
    """Band at which 1/f^2, linear in the bank's capacitance, reaches frequency."""
    return (frequency**-2 - f_fast**-2) / (f_slow**-2 - f_fast**-2) * 31


def oscillator_table(corner, temperatures=TEMPERATURES):
    """Tuning table over vtune and the bands around the channels, at -40 and 125 C.

    Bands 0 and 31 are measured at 0.6 V only, and take the vtune shape of the nearest
    measured band in 1/f^2, because the varactor's share of the capacitance is the same in
    every band.
    """
    scouts = {temp: tuning_points(corner, temp, [(0, SCOUT_VTUNE), (31, SCOUT_VTUNE)], f"scout_{temp:+.0f}")
              for temp in temperatures}
    fastest = [band_of(CHANNEL_SPAN_HZ[1], scouts[t][0][0], scouts[t][1][0]) for t in temperatures]
    slowest = [band_of(CHANNEL_SPAN_HZ[0], scouts[t][0][0], scouts[t][1][0]) for t in temperatures]
    low = int(np.clip(math.floor(min(fastest)) - BAND_MARGIN, 0, 31))
    high = int(np.clip(math.ceil(max(slowest)) + BAND_MARGIN, 0, 31))
    measured = sorted({low, (low + high) // 2, high})
    grid = [(band, vtune) for band in measured for vtune in TUNING_VTUNES]
    bands = sorted(set([0, 31] + measured))
    table = np.empty((len(temperatures), len(bands), len(TUNING_VTUNES)))
    amplitude = {}
    for t, temp in enumerate(temperatures):
        results = tuning_points(corner, temp, grid, f"tuning_{temp:+.0f}")
        rows = {band: np.array([results[i * len(TUNING_VTUNES) + j][0] for j in range(len(TUNING_VTUNES))])
                for i, band in enumerate(measured)}
        amplitude[temp] = float(np.mean([a for _, a in results]))
        for band, row in rows.items():
            if np.any(np.diff(row) <= 0):
                raise BenchError(f"band {band} at {temp:g} C does not tune up with vtune: {row / 1e6}")
        for end, scout in ((0, scouts[temp][0][0]), (31, scouts[temp][1][0])):
            if end in rows:
                continue
            nearest = measured[0] if end == 0 else measured[-1]
            inverse = rows[nearest] ** -2.0
            at_scout = np.interp(SCOUT_VTUNE, TUNING_VTUNES, inverse)
            rows[end] = (scout**-2.0 + inverse - at_scout) ** -0.5
        for b, band in enumerate(bands):
            table[t, b] = rows[band]
    return bands, measured, table, amplitude, scouts


# impulse sensitivity and the cycle's noise

def kick_pwl(starts, charge):
    # 5 ps edges and 15 ps flat, so each kick carries its charge within 20 ps
    current = charge / 20e-12
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + 5e-12, current), (start + 20e-12, current), (start + 25e-12, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def impulse_sensitivity(corner, band, vtune, kicks=KICKS):
    """Phase step per kicked charge at each kick's place in the cycle, and the tank's amplitude,
    common mode and period before the kicks. Without kicks the run ends where they would begin."""
    vdd = corner.vdd
    stdcell_path = loop.STDCELLS
    starts = [KICK_START + k * KICK_SPACING for k in range(kicks)]
    stop = (starts[-1] + KICK_AFTER[1] if starts else KICK_START) + 0.05e-9
    lines = osc.circuit(stdcell_path)
    if starts:
        lines += ["* kicks of equal charge into tank_p", f"ikicks tank_n tank_p pwl({kick_pwl(starts, KICK_CHARGE)})",
                  ""]
    raw = corner.dir / "isf.raw"
    bits = "\n".join(f"alter vbit_{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5))
    control = f""".control
set num_threads=1
option method=trap xmu=0.45 noinit
{bits}
alter vtune_source dc={vtune:.5f}
save v(tank_p) v(tank_n)
tran {ISF_STEP} {stop:.6e} 0 {ISF_STEP}
write {raw} v(tank_p) v(tank_n)
rusage all
.endc
.end
"""
    deck = corner.dir / "isf.sp"
    log = run(deck, "\n".join(lines) + "\n" + control)
    data = read_raw(raw)
    time, tank_p, tank_n = data.time, data["tank_p"], data["tank_n"]
    zeros = measure.crossings(time, tank_p, 0.0, "rising", negative=tank_n, minimum=10)
    phases, sensitivity = [], []
    for start in starts:
        centre = start + 12.5e-12
        before = zeros[(zeros > start - KICK_BEFORE) & (zeros < start - 10e-12)]
        after = zeros[(zeros > start + KICK_AFTER[0]) & (zeros < start + KICK_AFTER[1])]
        if before.size < 2 or after.size < 1:
            raise BenchError(f"too few tank crossings about the kick at {start * 1e9:.3f} ns")
        index = np.arange(before.size)
        period, intercept = np.polyfit(index, before, 1)
        cycles = np.round((after - intercept) / period)
        shift = float(np.mean(after - (intercept + cycles * period)))
        phases.append(2 * math.pi * ((centre - before[-1]) / period % 1.0))
        sensitivity.append(-2 * math.pi * shift / period / KICK_CHARGE)
    window = (time > KICK_START - KICK_BEFORE) & (time < KICK_START)
    if not starts:
        before = zeros[(zeros > KICK_START - KICK_BEFORE) & (zeros < KICK_START)]
        if before.size < 2:
            raise BenchError("too few tank crossings before the kicks' start")
        period = np.polyfit(np.arange(before.size), before, 1)[0]
    differential = (tank_p - tank_n)[window]
    common = float(np.mean(((tank_p + tank_n) / 2)[window]))
    amplitude = float(differential.max() - differential.min()) / 2
    return np.array(phases), np.array(sensitivity), amplitude, common, cpu_seconds(log), float(period)


def fourier_fit(phases, values, harmonics=1):
    """Least-squares Fourier series through samples over the cycle."""
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]

    def evaluate(x):
        x = np.asarray(x, dtype=float)
        total = np.full_like(x, coefficients[0])
        for n in range(1, harmonics + 1):
            total += coefficients[2 * n - 1] * np.cos(n * x) + coefficients[2 * n] * np.sin(n * x)
        return total
    return evaluate


def cycle_noise(corner, band, vtune, amplitude, common, f_osc):
    """Differential noise current into the tank at BIAS_POINTS instants of the cycle, with the tank
    nodes held there: white at the oscillation frequency, and the flicker at 10 and 100 kHz."""
    vdd = corner.vdd
    lines = [line for line in osc.circuit(loop.STDCELLS) if not line.startswith("ikick")]
    lines += ["", "* tank held at one instant of the cycle", "vhold_p tank_p 0 dc 0 ac 1", "vhold_n tank_n 0 dc 0",
              "* half the difference of the currents into the two sides, as a voltage",
              "hnoise noise_out 0 poly(2) vhold_p vhold_n 0 0.5 -0.5", ""]
    bits = "\n".join(f"alter vbit_{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5))
    steps = []
    for j in range(BIAS_POINTS):
        x = 2 * math.pi * j / BIAS_POINTS
        difference = amplitude * math.sin(x)
        steps.append(f"alter vhold_p dc={common + difference / 2:.6f}")
        steps.append(f"alter vhold_n dc={common - difference / 2:.6f}")
        for tag, f in (("white", f_osc), ("low", NOISE_FLICKER_HZ[0]), ("high", NOISE_FLICKER_HZ[1])):
            steps.append(f"noise v(noise_out) vhold_p lin 1 {f:.6e} {f:.6e}")
            steps.append("let density = mean(onoise_spectrum)")
            steps.append(f"echo \"noise_{tag}_{j} = $&density\"")
    control = f""".control
set num_threads=1
{bits}
alter vtune_source dc={vtune:.5f}
{chr(10).join(steps)}
.endc
.end
"""
    deck = corner.dir / "cycle_noise.sp"
    log = run(deck, "\n".join(lines) + "\n" + control)
    names = [f"noise_{tag}_{j}" for j in range(BIAS_POINTS) for tag in ("white", "low", "high")]
    values = loop.read_figures(log, names)
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    white = np.array([values[f"noise_white_{j}"] ** 2 for j in range(BIAS_POINTS)])
    low = np.array([values[f"noise_low_{j}"] ** 2 for j in range(BIAS_POINTS)])
    high = np.array([values[f"noise_high_{j}"] ** 2 for j in range(BIAS_POINTS)])
    # flicker at 10 kHz from two points of a 1/f slope on a white floor
    flicker = np.maximum((low - high) / 0.9, 0.0)
    return phases, white, flicker


def oscillator_noise(isf_phases, isf, bias_phases, white, flicker, offsets):
    """Phase noise (dBc/Hz) from the impulse sensitivity and the cycle's noise currents:
    white noise weighted by Gamma squared, flicker by the mean of Gamma times its amplitude."""
    # The tank's sensitivity is close to one sinusoid, and a first harmonic fit keeps the kicks'
    # scatter (drift of the extrapolated phase, about a quarter of the peak) out of it.
    gamma = fourier_fit(isf_phases, isf)(bias_phases)
    white_term = float(np.mean(gamma**2 * white))
    flicker_term = float(np.mean(gamma * np.sqrt(flicker))) ** 2
    omega = 2 * math.pi * np.asarray(offsets, dtype=float)
    density = (white_term + flicker_term * NOISE_FLICKER_HZ[0] / np.asarray(offsets)) / (2 * omega**2)
    return 10 * np.log10(density), white_term, flicker_term


# DTC transfer and the stages' edges

def stage_nodes():
    nodes = []
    for stage in REFERENCE_STAGES:
        for node in (stage.node_out if isinstance(stage.node_out, tuple) else (stage.node_out,)):
            if node not in nodes:
                nodes.append(node)
    return nodes


def probed(text, nodes):
    """The DTC deck with the stages' outputs, the ramp and the servo and receiver state saved and written too."""
    probes = "v(ref_in) v(ref_clk) v(ref_d) v(hold)"
    if text.count(probes) != 2:
        raise BenchError("the DTC deck does not save its probes where expected")
    extra = " ".join(f"v({node})" for node in nodes + ["xdtc.ramp", "xdtc.servo", "xrefbuf.receive", "xrefbuf.mean"]
                     if f"v({node})" not in probes)
    return text.replace(probes, probes + " " + extra)


def edge_slopes(data, vdd, edges, nodes, levels=None, reach=None):
    """Each node's crossing level (the middle of its swing) and its slope (V/s) at its first crossing
    after each reference edge and before the hold edge that the edge makes, or within reach of the
    reference edge where reach is given."""
    time = data.time
    inputs = measure.crossings(time, data["ref_in"], vdd / 2, "rising", minimum=len(edges))
    holds = None if reach else measure.crossings(time, data["hold"], vdd / 2, "rising", minimum=len(edges))
    windows = []
    for edge in edges:
        start = inputs[np.argmin(np.abs(inputs - edge))]
        if reach:
            windows.append((start - 0.2e-9, start + reach))
            continue
        after = holds[holds > start]
        if after.size == 0:
            raise BenchError(f"no hold edge after the reference edge at {edge * 1e9:.3f} ns")
        windows.append((start - 0.2e-9, after[0] + 20e-12))
    levels = dict(levels or {})
    slopes = {}
    for node in nodes:
        pair = node if isinstance(node, tuple) else None
        wave = data[pair[0]] - data[pair[1]] if pair else data[node]
        if node not in levels:
            inside = (time >= windows[0][0]) & (time <= windows[-1][1])
            levels[node] = 0.0 if pair else float(wave[inside].max() + wave[inside].min()) / 2
        derivative = np.gradient(wave, time)
        found = []
        for k, (start, stop) in enumerate(windows):
            cross = np.nonzero(np.diff(np.sign(wave - levels[node])) != 0)[0]
            cross = cross[(time[cross] >= start) & (time[cross] <= stop)]
            if cross.size == 0:
                raise BenchError(f"{node} does not cross {levels[node]:.3f} V after reference edge {k}")
            i = cross[0]
            found.append(abs(float(np.interp(levels[node], sorted(wave[i:i + 2]),
                                             derivative[i:i + 2] if wave[i] < wave[i + 1] else derivative[i:i + 2][::-1]))))
        slopes[node] = np.array(found)
        if not np.all(slopes[node] > 0):
            raise BenchError(f"{node} has a flat crossing")
    return levels, slopes


def equilibrium_start(corner):
    """Start every DTC deck of this bench from the servo's equilibrium and the receiver's square-wave start.

    loop.dtc_deck takes its start from the corner's settled starts, which would cost a settling run
    of its own. The transfer deck settles the servo over its own leading cycles instead, and the
    later decks start from the state that it reaches.
    """
    corner.__dict__.setdefault("settled_starts", {})[DTC_STEP] = dtc_servo.equilibrium_state(corner)


def dtc_transfer(corner):
    """Hold-edge delay after the buffered reference edge at each code, the drift over the run, the
    servo's drift per edge, the stages' crossing levels and slopes on the measured edges, and the
    servo and receiver state where the measured edges begin."""
    deck = corner.dir / "dtc_transfer.sp"
    equilibrium_start(corner)
    edges, sequence = loop.dtc_deck(corner, deck, (0,) * TRANSFER_LEAD + DTC_CODES, DTC_STEP)
    first = loop.DTC_SETTLE_EDGES + TRANSFER_LEAD
    log = run(deck, probed(deck.read_text(), stage_nodes()))
    data = read_raw(deck.with_suffix(".raw"))
    delays = np.array(loop.dtc_delays(data, corner.vdd, edges)[first:])
    codes = np.array(sequence[first:])
    measured = edges[first:]
    servo = dtc_servo.servo_drift(data.time, data["xdtc.servo"], measured)
    print(f"dtc_servo_drift_mv_per_edge = {servo * 1e3:.4f}")
    print(f"dtc_code0_change_ps = {(delays[-1] - delays[0]) * 1e12:.3f}")
    dtc_servo.check_drift(servo)
    table, drift, order = dtc_table(codes, delays)
    waves = {"servo": data["xdtc.servo"], "receive": data["xrefbuf.receive"], "mean": data["xrefbuf.mean"]}
    start = dtc_servo.settled_state(data.time, waves, measured[0] - dtc_servo.DECK_LEAD)

    outputs = list(dict.fromkeys(stage.node_out for stage in REFERENCE_STAGES)) + ["xdtc.ramp"]
    levels, slopes = edge_slopes(data, corner.vdd, measured, outputs)
    return dict(codes=order, table=table, drift=drift, servo_drift=servo, levels=levels, slopes=slopes,
                edge_codes=codes, start=start, cost=cpu_seconds(log))


def dtc_table(codes, delays, agreement=DTC_ZERO_AGREEMENT):
    """Mean delay at each code with the drift over the run taken out linearly in the edge number,
    from the code-0 edges at both ends; the two must agree within agreement."""
    codes, delays = np.asarray(codes), np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise BenchError(f"{delays.size} DTC delays for {codes.size} codes")
    zeros = np.nonzero(codes == 0)[0]
    if zeros.size < 2 or zeros[0] != 0 or zeros[-1] != codes.size - 1:
        raise BenchError("the DTC run does not begin and end at code 0")
    change = delays[zeros[-1]] - delays[zeros[0]]
    if abs(change) > agreement:
        raise BenchError(f"the DTC's code-0 edges differ by {change * 1e12:.2f} ps over the run, more than "
                         f"{agreement * 1e12:.1f} ps: the servo has not settled")
    drift = change / (zeros[-1] - zeros[0])
    corrected = delays - drift * np.arange(codes.size)
    order = np.unique(codes)
    table = np.array([corrected[codes == c].mean() for c in order])
    if not table[-1] > table[0]:
        raise BenchError(f"DTC delay does not rise over the codes: {table * 1e12}")
    return table, drift, order


def sine_slopes(corner, levels, state):
    """Slopes of the receiver's stages with the 0.4 V peak-to-peak sine through the source impedance,
    from the servo and receiver state that the transfer run settled at."""
    deck = corner.dir / "sine_edges.sp"
    edges, _ = loop.dtc_deck(corner, deck, SINE_CODES, DTC_STEP)
    phase = -360.0 * (loop.F_REF * edges[0] % 1.0)
    sine = f"vsrc ref_src 0 sin({corner.vdd / 2:.4f} {SINE_PEAK} {loop.F_REF:.6e} 0 0 {phase:.4f})"
    text, count = re.subn(r"^vsrc ref_src 0 pwl\(.*\)$", sine, deck.read_text(), flags=re.M)

    # The coupled node follows the input about its settled mean, so it starts where the sine starts.
    receive = state["mean"] + SINE_PEAK * math.sin(math.radians(phase))
    start = {**state, "receive": receive}
    text, starts = re.subn(r"^\.ic v\(xdtc\.servo\)=\S+\n\.ic v\(xrefbuf\.receive\)=\S+ v\(xrefbuf\.mean\)=\S+$",
                           lambda match: dtc_servo.state_ic("xdtc", "xrefbuf", start), text, flags=re.M)
    if count != 1 or starts != 1:
        raise BenchError("the DTC deck's reference source or start is not where the sine run expects it")
    measured = [edges[k] for k in SINE_EDGES]
    text, count = re.subn(r"^tran 1p \S+ 0 (\S+)$", rf"tran 1p {measured[-1] + SINE_REACH:.6g} 0 \1", text,
                          flags=re.M)
    if count != 1:
        raise BenchError("the DTC deck's transient is not where the sine run expects it")
    receiver = [stage for stage in REFERENCE_STAGES if stage.group == "receiver"]
    nodes = [stage.node_out for stage in receiver]
    log = run(deck, probed(text, stage_nodes()))
    data = read_raw(deck.with_suffix(".raw"))
    _, slopes = edge_slopes(data, corner.vdd, measured, nodes, levels, SINE_REACH)
    return slopes, cpu_seconds(log)


def reference_path_noise(transfer, noise, sine):
    """Timing variance of each source group with the CMOS and the sine reference, and the rows of
    each stage, from the stages' noise at their crossings and their slopes on the measured edges.

    Each stage's own noise at its output, with its input held at its crossing, is read over its
    output's slope at the crossing in the transient (for a stage of gain g, the same as its input
    noise over its input's slope). A stage's figures are averaged over the measured codes inside one
    period. The rail's share of every stage adds in amplitude, because one rail moves all of them.
    """
    codes = transfer["edge_codes"]
    delays_above = np.interp(codes, transfer["codes"], transfer["table"] - transfer["table"][0])
    inside = delays_above <= 1 / CHANNEL_SPAN_HZ[0]
    if np.count_nonzero(inside) < 4:
        raise BenchError("fewer than four measured DTC edges lie within one period")
    kinds = model.REFERENCE_KINDS if sine is not None else ("cmos",)
    groups = {kind: {group: [0.0, 0.0] for group in NOISE_GROUPS} for kind in kinds}
    rail = {kind: [0.0, 0.0] for kind in kinds}
    rows = []
    for stage in REFERENCE_STAGES:
        sections = noise[stage.name]["sections"]
        high, low, floor = sections["high"], sections[f"spot {SPOT_HZ[0]:.0f}"], sections[f"spot {SPOT_HZ[1]:.0f}"]
        for kind in kinds:
            if stage.kind == "ramp":
                durations = noise["DTC comparator"]["trip"] / transfer["slopes"]["xdtc.ramp"][inside]
                current = noise[stage.name]["current"]
                frequency = sections["spectrum"][0]
                pieces = [np.array([ramp_variance(frequency, sections["spectrum"][1 + share], current, duration)
                                    for duration in durations]).T for share in (0, 1)]
            else:
                slopes = (sine if kind == "sine" and stage.group == "receiver" else transfer["slopes"])[stage.node_out]
                slopes = slopes[inside] if slopes.size == inside.size else slopes
                pieces = [timing_variance((high[share], (low[share], floor[share])), slopes) for share in (0, 1)]
            (own_white, own_flicker), (rail_white, rail_flicker) = [(float(np.mean(w)), float(np.mean(f)))
                                                                     for w, f in pieces]
            groups[kind][stage.group][0] += own_white
            groups[kind][stage.group][1] += own_flicker
            rail[kind][0] += math.sqrt(rail_white)
            rail[kind][1] += math.sqrt(rail_flicker)
            rows.append(dict(stage=stage.name, kind=kind, white_fs=math.sqrt(own_white) * 1e15,
                             rail_fs=math.sqrt(rail_white) * 1e15))
    for kind in kinds:
        groups[kind]["quiet_rail"] = [rail[kind][0] ** 2, rail[kind][1] ** 2]
    return groups, rows


# reference path noise by stage

def path_circuit(corner, deck, level):
    """The DTC deck's circuit at DC: the reference at its mean, code 0, the servo held at level.

    The servo integrates onto a bare capacitor, which an operating point leaves anywhere, so it is
    held at the level that the transfer run settled at.
    """
    loop.dtc_deck(corner, deck, (0, 0, 0, 0), DTC_STEP)
    text = deck.read_text()
    text = re.sub(r"^vsrc ref_src 0 pwl\(.*\)$", f"vsrc ref_src 0 dc {corner.vdd / 2:.4f} ac 1", text, flags=re.M)
    text = re.sub(r"^(vcode_\d+ code_\d+ 0) pwl\(.*\)$", r"\1 0", text, flags=re.M)
    text = re.sub(r"^\.ic v\(xdtc\.servo\)=\S+$", f"vservo xdtc.servo 0 {level:.6f}", text, flags=re.M)
    text = re.sub(r"^\.ic .*\n", "", text, flags=re.M)
    text = text[:text.index(".control")]
    if text.count("vservo") != 1 or "pwl(" in text:
        raise BenchError("the DTC deck's sources are not where the noise decks expect them")
    return text


def spectrum_lines(output, source, raw):
    """Noise of output against source, its spectrum with each device's share written to raw."""
    # the analysis leaves its integrated plot current, and its spectrum, with a vector for each
    # device, just before it
    return [f"noise {output} {source} dec 10 {NOISE_SWEEP[0]:.6e} {NOISE_SWEEP[1]:.6e} 1", "setplot previous",
            f"write {raw}"]


def balanced_deck(corner, stage, servo):
    """Deck of the first stage, which stands at its crossing by its own loop, with the operating point
    printed for the start of the later stages."""
    deck = corner.dir / "stage_noise_0.sp"
    text = path_circuit(corner, deck, servo)
    extra = ["* nodes held for the stage"]
    extra += [f"vheld_{k} {node} 0 dc {corner.vdd if value is None else value:.4f}"
              for k, (node, value) in enumerate(stage.held.items())]
    control = ["set num_threads=1", "set filetype=ascii", "op"]
    for node in stage.node_out:
        control += [f"let stage_level = v({node})", f'echo "op {node} = $&stage_level"']
    control += ['echo "section nodes"', "print all", 'echo "section end"']
    control += spectrum_lines(f"v({stage.node_out[0]},{stage.node_out[1]})", "vsrc", deck.with_suffix(".raw"))
    deck.write_text(text + "\n".join(extra) + "\n\n.control\n" + "\n".join(control + ["rusage all"])
                    + "\n.endc\n.end\n")
    return deck


def forced_nodes(stage):
    """Nodes that a stage holds: its inputs first, then its held nodes, as {node: level or None}."""
    inputs = stage.node_in if isinstance(stage.node_in, tuple) else (stage.node_in,)
    return {**{node: None for node in inputs}, **stage.held}


def sweep_lines(source, centre, half, step, probe):
    return [f"let stage_low = {centre} - {half:.6g}", f"let stage_high = {centre} + {half:.6g}",
            f"dc {source} $&stage_low $&stage_high {step}", f"let stage_probe = {probe}"]


def search_lines(stage, index, vdd, level, guess, source, prior=None):
    """Sweeps of source that find the level putting the stage's output at its crossing, left in
    stage_trip and printed with the stage's index. prior names the variable of an earlier stage's
    trip on the same nodes."""
    spans = {"ramp": RAMP_SEARCH, "pair": PAIR_SEARCH}.get(stage.kind, SEARCH)
    probe = f"v({stage.node_out})"
    centre = f"{vdd / 2 if stage.kind == 'ramp' else guess:.6f}"
    lines = []
    for attempt, (half, step, window) in enumerate(spans):
        name = "stage_coarse" if attempt == 0 else "stage_trip"
        if attempt == 0 and prior:
            # the window keeps to the whole span's grid, so that the fine sweep lands on its points
            lines += [f"let stage_shift = floor(((${prior}) - {centre}) / {step} + 0.5) * {step}"]
            lines += sweep_lines(source, f"{centre} + stage_shift", PRIOR_WINDOW * step, step, probe)
        else:
            lines += sweep_lines(source, centre, window * step, step, probe)
        lines += [f"let stage_span = (vecmax(stage_probe) - {level:.6f}) * (vecmin(stage_probe) - {level:.6f})",
                  "if stage_span >= 0", *sweep_lines(source, centre, half, step, probe), "end",
                  f"meas dc {name} when stage_probe={level:.6f} cross=1", f'echo "{name}_{index} = $&{name}"']
        centre = name
    return lines + [f'set stage_trip_{index} = "$&stage_trip"']


def chain_deck(corner, stages, levels, inputs, servo, nodes):
    """One deck for the stages after the first, each at its crossing in turn with its spectrum in a raw
    file of its own.

    Every node that some stage holds gets a transconductance to a level source, through a meter. A
    stage turns on the holds of its own nodes and leaves the others at zero gain, where they neither
    load nor add noise, so one circuit serves every stage and the kit is loaded once.
    """
    deck = corner.dir / "stage_noise_chain.sp"
    text = path_circuit(corner, deck, servo)
    held = list(dict.fromkeys(node for stage in stages for node in forced_nodes(stage)))
    # From the first deck's solution Newton converges in a few hundred iterations, where gmin and
    # source stepping from nothing took thousands, 20 s a deck. Every sweep and noise analysis starts
    # again from these nodesets, held nodes included: without them on the held nodes the typical
    # stages took 7732 iterations against 6776.
    text = text.replace(".option noopiter\n", "* started from the first deck's operating point\n")
    free = {stage.node_in for stage in stages if stage.input_start}
    extra = [f".nodeset v({node})={value:.9g}" for node, value in nodes.items() if node not in free]
    extra += ["", "* holds on the stages' nodes, open at zero gain"]
    for k, node in enumerate(held):
        extra += [f"vlevel_{k} level_{k} 0 dc 0 ac 1", f"gforce_{k} 0 force_{k} level_{k} force_{k} 0",
                  f"vmeter_{k} force_{k} {node} 0"]
    ramps = [stage for stage in stages if stage.kind == "ramp"]
    if ramps:
        extra += [f"hramp ramp_current 0 vmeter_{held.index(ramps[0].node_in)} 1"]

    control = ["set num_threads=1", "set filetype=ascii"]
    for index, stage in enumerate(stages, 1):
        own = forced_nodes(stage)
        source = f"vlevel_{held.index(next(iter(own)))}"
        control += ["", f"* {stage.name}"]
        control += [f"alter gforce_{k} gain={HOLD_SIEMENS if node in own else 0:g}" for k, node in enumerate(held)]
        if stage.kind == "pair":
            control += [f"alter vlevel_{held.index(node)} dc={inputs[node]:.6f}" for node in stage.node_in]
        control += [f"alter vlevel_{held.index(node)} dc={corner.vdd if value is None else value:.4f}"
                    for node, value in stage.held.items()]
        guess = inputs.get(stage.node_in[1]) if stage.kind == "pair" else levels.get(stage.node_in, corner.vdd / 2)
        earlier = [k for k, other in enumerate(stages[:index - 1], 1)
                   if (other.node_in, other.node_out) == (stage.node_in, stage.node_out)]
        prior = f"stage_trip_{earlier[-1]}" if earlier else None
        control += search_lines(stage, index, corner.vdd, levels[stage.node_out], guess, source, prior)
        if stage.kind == "ramp":
            control += [f"let stage_hold = stage_trip * {RAMP_SHARE}", f"alter {source} $&stage_hold", "op",
                        f"let stage_current = abs(i(vmeter_{held.index(stage.node_in)}))",
                        f'echo "stage_current_{index} = $&stage_current"']
            output = "v(ramp_current)"
        else:
            control += [f"alter {source} $&stage_trip"]
            output = f"v({stage.node_out})"
        control += spectrum_lines(output, source, corner.dir / f"stage_noise_{index}.raw") + ["destroy all"]
    deck.write_text(text + "\n".join(extra) + "\n\n.control\n" + "\n".join(control + ["", "rusage all"])
                    + "\n.endc\n.end\n")
    return deck


def device_totals(values):
    """Device totals among a noise plot's vectors, without the parts that ngspice also lists under a
    device's name and a suffix."""
    names = set(values)
    totals = {}
    for name, value in values.items():
        parts = [i for i, c in enumerate(name) if c == "_" and name[:i] in names]
        if not parts:
            totals[name] = value
    return totals


def band_power(f, density, low, high):
    """Integral of a density over low to high, as a power law between the points."""
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f[0] > low or f[-1] < high:
        raise BenchError(f"the noise spectrum ({f[0]:.3g} to {f[-1]:.3g} Hz) does not span {low:.3g} to {high:.3g} Hz")
    if not np.any(density > 0):
        return 0.0
    grid = np.unique(np.concatenate([[low, high], f[(f > low) & (f < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for (f0, f1), (s0, s1) in zip(zip(grid[:-1], grid[1:]), zip(values[:-1], values[1:])):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        total += (s0 * f0 * ((f1 / f0) ** (slope + 1) - 1) / (slope + 1) if abs(slope + 1) > 1e-9
                  else s0 * f0 * math.log(f1 / f0))
    return total


class Spectrum:
    """Vectors of an ASCII raw file of one real plot, by name."""

    def __init__(self, text, where):
        head, marker, body = text.partition("\nValues:\n")
        counts = [re.search(rf"^No\. {key}: (\d+)$", head, re.M) for key in ("Variables", "Points")]
        if not marker or None in counts or "Flags: real" not in head:
            raise BenchError(f"{where}: not an ASCII raw file of a real plot")
        variables, points = (int(count.group(1)) for count in counts)
        self.names = re.findall(r"^\t\d+\t(.+?)\t[^\t]*$", head.partition("\nVariables:\n")[2], re.M)
        numbers = re.findall(r"[-+]?\d\.\d+e[-+]\d+", body)
        if len(self.names) != variables or len(numbers) != variables * points:
            raise BenchError(f"{where}: {len(numbers)} values for {variables} vectors of {points} points")
        self.values = np.array(numbers, dtype=float).reshape(points, variables)

    def __getitem__(self, name):
        if name not in self.names:
            raise BenchError(f"no vector {name} in the noise spectrum")
        return self.values[:, self.names.index(name)]


def noise_sections(data):
    """Own and rail shares of a stage's noise from its spectrum: the power (V^2) above half the
    reference and the densities (V^2/Hz) at the spot frequencies."""
    frequency = np.asarray(data["frequency"], dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the stage's noise spectrum has no rising frequency axis")
    names = [name for name in data.names if name.lower().startswith("onoise_") and name.lower() != "onoise_spectrum"]
    devices = device_totals({name[7:]: name for name in names})
    total = np.asarray(data["onoise_spectrum"], dtype=float) ** 2
    squares = {device: np.asarray(data[name], dtype=float) ** 2 for device, name in devices.items()}
    if not squares or not np.allclose(sum(squares.values()), total, rtol=0.01, atol=1e-40):
        raise BenchError("the devices' noise spectra do not add up to the stage's total")
    rail = sum((v for name, v in squares.items() if re.search(rf"(^|\.){RAIL_INSTANCE}\.", name)),
               np.zeros_like(total))
    own = total - rail
    result = {"high": tuple(band_power(frequency, part, *HIGH_BAND) for part in (own, rail)),
              "spectrum": (frequency, own, rail)}
    for spot in SPOT_HZ:
        if not frequency[0] <= spot <= frequency[-1]:
            raise BenchError(f"the stage's noise spectrum does not reach {spot:.3g} Hz")
        result[f"spot {spot:.0f}"] = tuple(float(np.exp(np.interp(math.log(spot), np.log(frequency),
                                                                  np.log(np.maximum(part, 1e-300)))))
                                           if np.any(part > 0) else 0.0 for part in (own, rail))
    return result


def stage_noise(corner, levels, servo):
    """Each stage's own and rail noise at its crossing: {stage name: figures}."""
    first, later = REFERENCE_STAGES[0], REFERENCE_STAGES[1:]
    if first.kind != "balanced" or any(stage.kind == "balanced" for stage in later):
        raise BenchError("only the first stage may stand at its crossing by itself, to give the later ones their start")
    deck = balanced_deck(corner, first, servo)
    log = loop.ngspice(deck, deck.with_suffix(".log"))
    values = loop.read_figures(log, [f"op {node}" for node in first.node_out])
    inputs = {node: values[f"op {node}"] for node in first.node_out}
    results = {first.name: {"sections": noise_sections(Spectrum(deck.with_suffix(".raw").read_text(),
                                                                 deck.with_suffix(".raw")))}}

    deck = chain_deck(corner, later, levels, inputs, servo, operating_point(log))
    for index in range(1, len(REFERENCE_STAGES)):
        (corner.dir / f"stage_noise_{index}.raw").unlink(missing_ok=True)
    log = loop.ngspice(deck, deck.with_suffix(".log"))
    for index, stage in enumerate(later, 1):
        raw = corner.dir / f"stage_noise_{index}.raw"
        if not raw.exists():
            raise BenchError(f"the stage deck wrote no spectrum for the {stage.name.lower()}")
        figures = {"sections": noise_sections(Spectrum(raw.read_text(), raw)),
                   "trip": loop.read_figures(log, [f"stage_trip_{index}"])[f"stage_trip_{index}"]}
        if stage.kind == "ramp":
            figures["current"] = loop.read_figures(log, [f"stage_current_{index}"])[f"stage_current_{index}"]
            if not figures["current"] > 0:
                raise BenchError("the DTC's ramp current at half its trip is not positive")
        results[stage.name] = figures
    return results


def operating_point(log):
    """Node voltages that a deck printed between its nodes and end markers."""
    if "section nodes" not in log or "section end" not in log:
        raise BenchError("the first stage deck printed no operating point")
    block = log.split("section nodes", 1)[1].split("section end", 1)[0]
    nodes = {name: float(value) for name, value in re.findall(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)$", block, re.M | re.I)}
    if len(nodes) < 10:
        raise BenchError(f"the first stage deck printed {len(nodes)} node voltages")
    return nodes


def timing_variance(own, slope):
    """White variance (s^2) and flicker density at 10 kHz (s^2/Hz) of an edge from a stage's noise
    at its output: the band above half the reference, the floor below it, and the rise at 10 kHz."""
    high, spots = own
    low, floor = spots
    white = (high + floor * loop.F_REF / 2) / slope**2
    flicker = max(low - floor, 0.0) / slope**2
    return white, flicker


def ramp_variance(frequency, density, current, duration, points=4000):
    """Timing of a ramp whose current carries noise of the given spectrum (A^2/Hz), over the ramp's
    duration: the edge moves by the noise charge of the ramp over its current, whose spectrum is the
    current's weighted by the ramp's window sinc^2(pi f T). The band above half the reference and the
    floor below it are white, and the rise at 10 kHz its flicker."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    scale = (duration / current) ** 2
    if not np.any(density > 0):
        return 0.0, 0.0
    log_density = np.log(np.maximum(density, 1e-300))
    at = lambda f: np.exp(np.interp(np.log(f), np.log(frequency), log_density))
    grid = np.logspace(math.log10(HIGH_BAND[0]), math.log10(HIGH_BAND[1]), points)
    window = np.sinc(grid * duration) ** 2
    high = float(np.sum(np.diff(grid) * (at(grid) * window)[1:] + np.diff(grid) * (at(grid) * window)[:-1]) / 2)
    low, floor = float(at(SPOT_HZ[0])), float(at(SPOT_HZ[1]))
    return scale * (high + floor * loop.F_REF / 2), scale * max(low - floor, 0.0)


# detector

def bias_currents(corner, common):
    """Currents of every bias output into its own diode load, from the bias block's operating point,
    and the sampler and Gm noise, the pump's currents and the filter's admittance."""
    vdd = corner.vdd
    outputs = ("dtc", "pulser", "gm", "vco", "outbuf", "mmd", "cp", "vtmon", "refreg")
    loads = "\n".join(f"vsense_{n} ib_{n} ib_{n}_load 0\nxload_{n} ib_{n}_load ib_{n}_load 0 0 sg13_lv_nmos w=2u l=1u"
                      for n in outputs if n not in ("gm", "cp", "refreg"))
    text = f"""Bias, pump, filter and detector noise at their operating points
{includes(corner)}
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
.option noopiter

* bias, the blocks' diode loads behind sense sources
xbias vdd ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd 0 bias
{loads}

* pump into a held vtune, inputs through kit buffers
vup up_src 0 0
vdn dn_src 0 0
ven en_src 0 {vdd}
vpre pre_src 0 0
xbup up up_src vddd 0 sg13g2_buf_2
xbdn dn dn_src vddd 0 sg13g2_buf_2
xben en en_src vddd 0 sg13g2_buf_2
xbpre pre pre_src vddd 0 sg13g2_buf_2
vsense_cp ib_cp ib_cp_pump 0
xcp up dn en pre pump ib_cp_pump vdd 0 cp
vpump pump 0 0.6

* quiet rail as the bias output's load
vsense_refreg ib_refreg ib_refreg_load 0
xrefreg ib_refreg_load vdd_ref vdd 0 refreg

* sampler tracking a held tank, the Gm in its pulse on the held samples, the slicer's load
vtank tank 0 dc {common:.5f} ac 1
xsampler tank tank hold hold_b vs_p vs_n vdd 0 sampler
vhold hold_src 0 0
vhold_b hold_b_src 0 {vdd}
xbhold hold hold_src vdd 0 sg13g2_buf_2
xbhold_b hold_b hold_b_src vdd 0 sg13g2_buf_2
vsense_gm ib_gm ib_gm_detector 0
vpulse pulse 0 {vdd}
vpulse_b pulse_b 0 0
vgm_en gm_en 0 {vdd}
vtrim_1 trim_1 0 {vdd if GM_TRIM >> 1 & 1 else 0}
vtrim_0 trim_0 0 {vdd if GM_TRIM & 1 else 0}
xgm vs_p vs_n pulse pulse_b gm_en trim_1 trim_0 gm_out ib_gm_detector vdd 0 gm
vgm_out gm_out 0 {DETECTOR_VTUNE}
hgm gm_noise 0 vgm_out 1
xslicer vs_p vs_n slk 0 0 0 0 0 0 sign vdd 0 slicer
vslk slk 0 0

* loop filter alone
vfilter filter 0 dc 0.6 ac 1
xlpf filter 0 lpf

.control
set num_threads=1
op
{chr(10).join(f'let current = i(vsense_{n})' + chr(10) + f'echo "bias_{n} = $&current"' for n in outputs)}
alter vup dc={vdd}
op
let current = i(vpump)
echo "pump_up = $&current"
alter vup dc=0
alter vdn dc={vdd}
op
let current = -i(vpump)
echo "pump_down = $&current"
alter vdn dc=0
alter ven dc=0
op
let current = i(vpump)
echo "pump_off = $&current"
noise v(vs_p,vs_n) vtank dec 10 1e3 1e12
let total = onoise_total
echo "sampler_vrms = $&total"
noise v(gm_noise) vtank lin 1 1e8 1e8
let density = mean(onoise_spectrum)
echo "gm_density = $&density"
ac lin 1 1e3 1e3
let admittance = -i(vfilter)
let real_part = real(admittance)
let imaginary_part = imag(admittance)
echo "filter_low_re = $&real_part"
echo "filter_low_im = $&imaginary_part"
ac lin 1 1e8 1e8
let admittance = -i(vfilter)
let real_part = real(admittance)
let imaginary_part = imag(admittance)
echo "filter_high_re = $&real_part"
echo "filter_high_im = $&imaginary_part"
.endc
.end
"""
    deck = corner.dir / "operating_points.sp"
    log = run(deck, text)
    names = ([f"bias_{n}" for n in outputs] + ["pump_up", "pump_down", "pump_off", "sampler_vrms", "gm_density", "filter_low_re", "filter_low_im", "filter_high_re",
             "filter_high_im"])
    return loop.read_figures(log, names)


def filter_admittance(f, r1, c1, c2):
    s = 2j * math.pi * f
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def filter_values(figures):
    """R1, C1 and C2 from the filter's admittance at 1 kHz and 100 MHz, by Newton's method on the
    imaginary part at 1 kHz and both parts at 100 MHz."""
    low = complex(figures["filter_low_re"], figures["filter_low_im"])
    high = complex(figures["filter_high_re"], figures["filter_high_im"])
    target = np.array([low.imag, high.real, high.imag])
    if not np.all(target > 0):
        raise BenchError(f"the filter's admittance is not that of an RC network: {low}, {high}")
    c2 = high.imag / (2 * math.pi * 1e8)
    x = np.log([1 / high.real, low.imag / (2 * math.pi * 1e3) - c2, c2])

    def residual(x):
        r1, c1, c2 = np.exp(x)
        y_low, y_high = filter_admittance(1e3, r1, c1, c2), filter_admittance(1e8, r1, c1, c2)
        return np.array([y_low.imag, y_high.real, y_high.imag]) / target - 1

    for _ in range(30):
        base = residual(x)
        jacobian = np.column_stack([(residual(x + 1e-6 * np.eye(3)[i]) - base) / 1e-6 for i in range(3)])
        x = x - np.linalg.solve(jacobian, base)
    if np.max(np.abs(residual(x))) > 1e-6:
        raise BenchError("the filter's admittance does not fit R1 in series with C1, C2 across")
    return tuple(float(v) for v in np.exp(x))


def trim_bits(code):
    """The slicer trim's six bits, trim_5 first, of a two's complement code."""
    if not isinstance(code, int) or not TRIM_CODES[0] <= code <= TRIM_CODES[1]:
        raise BenchError(f"slicer trim code {code!r} is not a 6-bit two's complement code")
    return [(code & 63) >> bit & 1 for bit in reversed(range(6))]


def detector_deck(corner, path, edges, stop, tank, currents, trim=0):
    vdd = corner.vdd
    amplitude, common = tank
    inductance = 1 / ((2 * math.pi * TANK_HZ) ** 2 * (TANK_CAPACITANCE + TANK_LOAD))
    drive = amplitude / 2 / TANK_RESISTANCE * SAMPLER_SHARE
    probes = "v(tank_p) v(tank_n) v(vs_p) v(vs_n) v(hold) v(pulse) v(sign) v(ref_d) i(vq)"
    path.write_text(f"""Detector charge against the sampling error
{includes(corner)}
vdd vdd 0 {vdd}
.option noopiter

* tank estimate, Norton form of the loaded tank at its own resonance, amplitude and common mode
* from this corner's oscillator
vcm vcm 0 {common:.5f}
itp vcm tank_p sin(0 {drive:.6e} {TANK_HZ:.6e} 0 0 0)
itn vcm tank_n sin(0 {drive:.6e} {TANK_HZ:.6e} 0 0 180)
rtp tank_p vcm {TANK_RESISTANCE}
rtn tank_n vcm {TANK_RESISTANCE}
ctp tank_p 0 {TANK_CAPACITANCE}
ctn tank_n 0 {TANK_CAPACITANCE}
ltp tank_p vcm {inductance:.6e}
ltn tank_n vcm {inductance:.6e}
cwtp tank_p 0 15f ; wire load
cwtn tank_n 0 15f ; wire load

* DTC output estimate, a kit buffer from the reference edges
vref ref_src 0 pwl({loop.reference_pwl(edges, stop, vdd)})
rref ref_src ref_in {loop.REF_IMPEDANCE}
xdrive ref_d ref_in vdd 0 sg13g2_buf_4
cwref ref_d 0 5f ; wire load
cpfd ref_d 0 3f ; PFD clock input estimate
xdivider_clock run run_n ref_d vdd vdd vdd 0 sg13g2_dfrbp_1

* bias currents of this corner's bias block, from its operating point
ipulser 0 ib_pulser {currents['bias_pulser']:.6e}
igm 0 ib_gm {currents['bias_gm']:.6e}
cwib_p ib_pulser 0 100f ; wire load
irefreg 0 ib_refreg {currents['bias_refreg']:.6e}
cwib_r ib_refreg 0 100f ; wire load
xrefreg ib_refreg vdd_ref vdd 0 refreg
cwib_g ib_gm 0 100f ; wire load

* detector
xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd 0 pulser
xsampler tank_p tank_n hold hold_b vs_p vs_n vdd 0 sampler
xgm vs_p vs_n pulse pulse_b en trim_1 trim_0 vtune_gm ib_gm vdd 0 gm
xslicer vs_p vs_n slk strim_5 strim_4 strim_3 strim_2 strim_1 strim_0 sign vdd 0 slicer
cwvsp vs_p 0 2f ; wire load
cwvsn vs_n 0 2f ; wire load
cwh hold 0 3f ; wire load
cwhb hold_b 0 3f ; wire load
csign sign 0 5f ; logic input and wire estimate
ven en_src 0 {vdd}
xben en en_src vdd 0 sg13g2_buf_2
vt1 trim_1_src 0 {vdd if GM_TRIM >> 1 & 1 else 0}
xbt1 trim_1 trim_1_src vdd 0 sg13g2_buf_2
vt0 trim_0_src 0 {vdd if GM_TRIM & 1 else 0}
xbt0 trim_0 trim_0_src vdd 0 sg13g2_buf_2

* slicer trim code {trim}
{chr(10).join(f'vst{bit} strim_{bit}_src 0 {vdd if level else 0}' + chr(10)
              + f'xbst{bit} strim_{bit} strim_{bit}_src vdd 0 sg13g2_buf_2'
              for bit, level in zip(reversed(range(6)), trim_bits(trim)))}

* filter estimate, C2 with R1 to the C1 voltage
vq vtune_gm vtune 0
cfilt vtune 0 6p
rfilt vtune c1 2.1k
vc1 c1 0 {DETECTOR_VTUNE}

.control
set num_threads=1
option method=trap
save {probes}
tran {DETECTOR_STEP} {stop:.6e} 0 {DETECTOR_STEP}
write {path.with_suffix('.raw')} {probes}
rusage all
.endc
.end
""")
    return path.with_suffix(".raw")


def hold_edges(data, vdd, edges):
    """The first rising hold edge within half a reference period after each reference edge."""
    holds = []
    rises = measure.crossings(data.time, data["hold"], vdd / 2, "rising", minimum=len(edges))
    for edge in edges:
        after = rises[(rises > edge) & (rises < edge + loop.T_REF / 2)]
        if after.size == 0:
            raise BenchError(f"no hold edge after the reference edge at {edge * 1e9:.3f} ns")
        holds.append(after[0])
    return np.array(holds)


def slicer_decisions(data, vdd, holds):
    """Slicer decision SIGN_READ after each hold edge, True where the sample was late."""
    if data.time[-1] < holds[-1] + SIGN_READ:
        raise BenchError("the detector run ends before the last slicer decision")
    return np.interp(holds + SIGN_READ, data.time, data["sign"]) > vdd / 2


def detector_cycles(data, vdd, edges):
    """Per edge: sampling error against the nearest rising tank crossing, net Gm charge over the
    reference period from 1 ns before the hold edge, slicer decision, pulse delay and width."""
    holds = hold_edges(data, vdd, edges)
    instants = measure.effective_instants(data.time, data["tank_p"], data["tank_n"], data["vs_p"], data["vs_n"],
                                          holds, loop.READ_DELAY)
    zeros = measure.crossings(data.time, data["tank_p"], 0.0, "rising", negative=data["tank_n"], minimum=2)
    errors = np.array([t - zeros[np.argmin(np.abs(zeros - t))] for t in instants])
    current = data["i(vq)"]
    charges = []
    for hold in holds:
        window = (data.time >= hold - 1e-9) & (data.time <= hold - 1e-9 + loop.T_REF)
        if data.time[-1] < hold - 1e-9 + loop.T_REF:
            raise BenchError("the detector run ends before the last cycle's window")
        charges.append(float(np.trapezoid(current[window], data.time[window])))
    signs = slicer_decisions(data, vdd, holds)
    pulse_rises = measure.crossings(data.time, data["pulse"], vdd / 2, "rising", minimum=len(edges))
    pulse_falls = measure.crossings(data.time, data["pulse"], vdd / 2, "falling", minimum=len(edges))
    first = pulse_rises[pulse_rises > holds[0]][0]
    width = pulse_falls[pulse_falls > first][0] - first
    return errors, np.array(charges), signs, first - holds[0], width


def detector(corner, tank, currents, slicer=True):
    """Charge curve against the error from e0, e0 itself and, where slicer is set, the slicer's threshold."""
    # The nominal edge's hold goes first HOLD_LAG after a rising crossing, where the held level is
    # small and its crossing unique, and a second run then reads the effective instant there.
    offset, cost = 0.0, 0.0
    for attempt in range(2):
        edges = [loop.reference_edges(1)[0] - offset]
        deck = corner.dir / f"detector_align{attempt}.sp"
        raw = detector_deck(corner, deck, edges, edges[0] + ALIGN_TAIL, tank, currents)
        cost += cpu_seconds(loop.ngspice(deck, deck.with_suffix(".log")))
        data = read_raw(raw)
        hold = measure.crossings(data.time, data["hold"], corner.vdd / 2, "rising", minimum=1)[0]
        if data.time[-1] < hold + loop.READ_DELAY + 1 / TANK_HZ:
            raise BenchError("the alignment run ends before the tank crossings about its hold edge")
        zeros = measure.crossings(data.time, data["tank_p"], 0.0, "rising", negative=data["tank_n"], minimum=2)
        if attempt == 0:
            offset += hold - (zeros[np.argmin(np.abs(zeros - (hold - HOLD_LAG)))] + HOLD_LAG)
        else:
            instant = measure.effective_instants(data.time, data["tank_p"], data["tank_n"], data["vs_p"],
                                                 data["vs_n"], [hold], loop.READ_DELAY)[0]
            offset += instant - zeros[np.argmin(np.abs(zeros - instant))]

    # each later edge moved to its own error
    nominal = loop.reference_edges(len(DETECTOR_ERRORS))
    edges = [edge + error - offset for edge, error in zip(nominal, DETECTOR_ERRORS)]
    stop = edges[-1] + loop.T_REF
    deck = corner.dir / "detector.sp"
    raw = detector_deck(corner, deck, edges, stop, tank, currents)
    log = loop.ngspice(deck, deck.with_suffix(".log"))
    cost += cpu_seconds(log)
    measured, charges, signs, pulse_delay, width = detector_cycles(read_raw(raw), corner.vdd, edges)

    # The tank runs at exactly 30 reference periods, so an edge moved by x samples x later. A held
    # level near a peak has no unique crossing, so the edges near the crossing anchor the rest. Their
    # effective instants move by 0.7 to 1.5 times the edge over the corners, because the held level
    # carries the sampler's tracking error, so they agree with the edges only within a few ps.
    planned = np.array(DETECTOR_ERRORS)
    near = np.abs(planned) < 10e-12
    shift = np.mean(measured[near] - planned[near])
    errors = planned + shift
    if np.max(np.abs(measured[near] - errors[near])) > ANCHOR_TOLERANCE:
        raise BenchError(f"the sampling errors near the crossing ({measured[near] * 1e12} ps) do not follow "
                         f"the edges ({errors[near] * 1e12} ps)")

    # e0 and slope from the two inner edges, the curve's compression from the outer two
    order = np.argsort(errors[1:]) + 1
    errors, charges, signs = errors[order], charges[order], signs[order]
    inner = np.argsort(np.abs(errors))[:2]
    (e_a, q_a), (e_b, q_b) = sorted(zip(errors[inner], charges[inner]))
    if not (q_a > 0 > q_b):
        raise BenchError(f"the inner charges {q_a:.3g} and {q_b:.3g} C do not bracket the equilibrium")
    slope = (q_a - q_b) / (e_b - e_a)
    e0 = e_a + q_a / slope
    omega = 2 * math.pi * TANK_HZ
    outer = (charges[0] - charges[-1]) / 2
    reach = (math.sin(omega * (e0 - errors[0])) + math.sin(omega * (errors[-1] - e0))) / 2
    linear = slope / omega * reach
    saturation = compression(outer, linear, slope / omega)
    grid = np.linspace(-0.25, 0.25, 41) / TANK_HZ
    curve = -saturation * np.tanh(slope / omega / saturation * np.sin(omega * grid))

    # slicer thresholds, bisected from the bracket of this run's decisions, at trim 0 and TRIM_CODE
    def decider(trim, name):
        def decide(points, run):
            nonlocal cost
            planned = np.concatenate([[np.mean(points)], points]) + e0 - shift
            edges = [edge + error - offset for edge, error in zip(loop.reference_edges(planned.size), planned)]
            deck = corner.dir / f"{name}_{run}.sp"
            raw = detector_deck(corner, deck, edges, edges[-1] + SLICER_TAIL, tank, currents, trim)
            cost += cpu_seconds(loop.ngspice(deck, deck.with_suffix(".log")))
            data = read_raw(raw)
            return slicer_decisions(data, corner.vdd, hold_edges(data, corner.vdd, edges))[1:]
        return decide

    bracket = slicer_bracket(errors - e0, signs, (-math.inf, math.inf))
    runs, threshold, trimmed = 0, None, dict(threshold=None, bracket=None, runs=0, step=None, range=None)
    if slicer:
        bracket, runs = bisect_threshold(bracket, decider(0, "slicer"))
        threshold = float(np.mean(bracket))
        estimate = threshold + TRIM_CODE * TRIM_STEP_ESTIMATE
        window, trimmed["runs"] = bisect_threshold((estimate - TRIM_WINDOW, estimate + TRIM_WINDOW),
                                                   decider(TRIM_CODE, "slicer_trim"), closed=False)
        trimmed.update(threshold=float(np.mean(window)), bracket=window)
        trimmed["step"], trimmed["range"] = trim_span(threshold, trimmed["threshold"], TRIM_CODE)
    measured = [[float(e - e0), float(q)] for e, q in zip(errors, charges)]
    return dict(e0=e0, slope=slope, grid=grid, curve=curve, saturation=saturation, threshold=threshold,
                bracket=bracket if slicer else None, slicer_runs=runs, trim=trimmed, measured=measured,
                pulse_delay=pulse_delay, width=width, cost=cost)


def bisect_threshold(bracket, decide, closed=True):
    """Slicer threshold bracketed to SLICER_RESOLUTION and the runs it took, decide(points, run)
    giving the late decisions at those errors. An open bracket's ends are an estimate that no run
    has tried, so a threshold still against one of them lies outside it."""
    start, runs = bracket, 0
    while bracket[1] - bracket[0] > SLICER_RESOLUTION:
        if runs == SLICER_RUNS:
            raise BenchError(f"the slicer's threshold is still {bracket} after {runs} runs")
        points = bracket[0] + (bracket[1] - bracket[0]) * np.arange(1, SLICER_POINTS + 1) / (SLICER_POINTS + 1)
        bracket = slicer_bracket(points, decide(points, runs), bracket)
        runs += 1
    if not closed and (bracket[0] <= start[0] or bracket[1] >= start[1]):
        raise BenchError(f"the slicer's threshold lies outside its estimate, {start[0] * 1e12:+.2f} to "
                         f"{start[1] * 1e12:+.2f} ps")
    return bracket, runs


def trim_span(threshold, trimmed, code):
    """Trim step and the thresholds at the ends of the trim's codes, from the thresholds at code 0 and
    at code. A positive code must raise the threshold, so that a late decision grows rarer."""
    if not (isinstance(code, int) and code != 0 and math.isfinite(threshold) and math.isfinite(trimmed)):
        raise BenchError(f"no trim step from thresholds {threshold!r} and {trimmed!r} at code {code!r}")
    step = (trimmed - threshold) / code
    if step <= 0:
        raise BenchError(f"trim code {code:+d} moves the slicer's threshold by {(trimmed - threshold) * 1e12:+.3f} ps, "
                         "the wrong way")
    return step, (threshold + TRIM_CODES[0] * step, threshold + TRIM_CODES[1] * step)


def slicer_bracket(errors, late, bracket):
    """Tightest (early, late) pair of errors about the slicer's threshold, inside bracket; the
    decisions must split the errors at one threshold."""
    errors, late = np.asarray(errors, dtype=float), np.asarray(late, dtype=bool)
    if errors.shape != late.shape or errors.size == 0:
        raise BenchError(f"{late.size} slicer decisions for {errors.size} errors")
    early_side, late_side = errors[~late], errors[late]
    if early_side.size and late_side.size and early_side.max() >= late_side.min():
        raise BenchError(f"the slicer's decisions do not split the errors at one threshold: {late}")
    low = max([bracket[0]] + early_side.tolist())
    high = min([bracket[1]] + late_side.tolist())
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise BenchError(f"the slicer's decisions leave no threshold between {low} and {high}")
    return float(low), float(high)


def compression(outer, linear, gain):
    """Saturation charge Q_s that makes Q_s tanh(x / Q_s) of the linear outer charge match the
    measured one; a Gm that is not compressed gets a Q_s far above its charges."""
    if outer <= 0:
        raise BenchError("the outer detector charges do not fall with the error")
    if outer >= linear * 0.999:
        return 1e3 * linear
    low, high = outer, 1e3 * linear
    for _ in range(80):
        middle = math.sqrt(low * high)
        if middle * math.tanh(linear / middle) < outer:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# divider

def divider_delay(corner, f_in=LOCK_HZ):
    """Time from the first input edge after the releasing DTC edge plus the first count's modulus to
    div_out's rising edge, the DTC edge at the loop's own phase of the tank, with any whole input
    periods of synchroniser latency inside it. It is negative where the divider's output path is
    shorter than its synchroniser."""
    deck = corner.dir / "divider_hold.sp"
    edge = mmd.hold_deck(deck, corner.vdd, corner.header, corner.netlist)
    _, cost = mmd.ngspice(corner.dir, deck)
    buffer_delay, hold_delay = mmd.read_hold(deck.with_suffix(".raw"), corner.vdd, edge)
    period = 1 / f_in
    phase = mmd.loop_phase(hold_delay, period)
    deck = corner.dir / "divider.sp"
    sequences = [[DIVIDER_MODULUS, DIVIDER_MODULUS]]
    mmd.write_deck(deck, corner.vdd, [phase], buffer_delay, sequences, f_in, corner.header, corner.netlist)
    log, own = mmd.ngspice(corner.dir, deck)
    mmd.read_log(log)
    errors, results = mmd.release_figures(deck, corner.vdd, sequences, period)
    if errors:
        raise BenchError(f"the divider counts {results[0][1]} after its release, not {sequences[0]}")
    return results[0][4], cost + own


def pfd_reset_delay(corner):
    """Width of the overlap of up and dn when the DTC and divider edges arrive together, the PFD
    loaded by the pump and released from its reset input first."""
    vdd = corner.vdd
    stop = PFD_EDGES[-1] + 3e-9
    pulses = " ".join(f"{at - 20e-12:.5e} 0 {at + 20e-12:.5e} {vdd} {at + 2e-9:.5e} {vdd} {at + 2.04e-9:.5e} 0"
                      for at in PFD_EDGES)
    text = f"""PFD reset delay with aligned edges, loaded by the pump
{includes(corner)}
vdd vdd 0 {vdd}

* edges and reset through kit buffers
vref ref_src 0 pwl(0 0 {pulses})
vdiv div_src 0 pwl(0 0 {pulses})
vrst rst_src 0 pwl(0 {vdd} {PFD_RELEASE:.5e} {vdd} {PFD_RELEASE + 50e-12:.5e} 0)
xbr ref_d ref_src vdd 0 sg13g2_buf_2
xbd div_out div_src vdd 0 sg13g2_buf_2
xbrst rst rst_src vdd 0 sg13g2_buf_2
vwsel wsel 0 {vdd}

* PFD and its pump on a stiff vtune
ibias vdd ib 20u
ven en 0 {vdd}
vpreset preset 0 0
vtune vtune 0 0.6
xpfd ref_d div_out rst wsel up dn early late vdd 0 pfd
xcp up dn en preset vtune ib vdd 0 cp
cwu up 0 5f ; wire load
cwd dn 0 5f ; wire load
cle early 0 5f ; logic input and wire estimate
cll late 0 5f ; logic input and wire estimate

.control
set num_threads=1
option method=trap
save v(up) v(dn)
tran {PFD_STEP} {stop:.5e} 0 {PFD_STEP}
write {corner.dir / 'pfd_reset.raw'} v(up) v(dn)
rusage all
.endc
.end
"""
    deck = corner.dir / "pfd_reset.sp"
    log = run(deck, text)
    data = read_raw(corner.dir / "pfd_reset.raw")
    return overlap_width(data.time, data["up"], data["dn"], vdd, PFD_EDGES[-1]), cpu_seconds(log)


def overlap_width(time, up, dn, vdd, after):
    """Time that up and dn are both high in their first pulses after after."""
    rises, falls = [], []
    for wave in (up, dn):
        rise = measure.crossings(time, wave, vdd / 2, "rising")
        rise = rise[rise > after]
        if rise.size == 0:
            raise BenchError("up or dn does not rise after the aligned edges")
        fall = measure.crossings(time, wave, vdd / 2, "falling", minimum=0)
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise BenchError("up or dn does not fall after the aligned edges")
        rises.append(rise[0])
        falls.append(fall[0])
    width = min(falls) - max(rises)
    if width <= 0:
        raise BenchError(f"up and dn do not overlap after the aligned edges ({width * 1e12:.1f} ps)")
    return float(width)


# parameter file and figures

def lock_guess(bands, table, temps, temp):
    """Band nearest 4.8 GHz at 0.6 V at temp, from the table's 1/f^2 in band and temperature."""
    planes = table ** -2.0
    if len(temps) == 1:
        plane = planes[0]
    else:
        weight = (temp - temps[0]) / (temps[1] - temps[0])
        plane = (1 - weight) * planes[0] + weight * planes[1]
    at_centre = np.array([np.interp(SCOUT_VTUNE, TUNING_VTUNES, row) for row in plane])
    return int(round(float(np.interp(LOCK_HZ ** -2.0, at_centre, bands))))


SOURCE_LABELS = {"sampler kT/C": "sampler", "Gm": "gm", "filter R1": "filter_r1",
                 "fractional spurs": "fractional_spurs"}
NOISE_OFFSETS = np.logspace(3, 8, 11)
PLOT_OFFSETS = np.logspace(4, 8, 81)
# dtc_cal runs for 100 us after hand-over. Its gain keeps creeping on near-integer channels (the
# arithmetic shift of a small negative update is -1, of a positive one 0), so a longer run moves it.
CAL_CYCLES = 15625


def measure_blocks(corner, sample):
    """Every block at this corner, as the parameter file's contents.

    A mismatch sample, which only the fractional spur row reads, tunes the oscillator at the corner's
    own temperature and leaves out the divider, the oscillator's phase noise, the sine reference and
    the slicer, none of which that row reads. It keeps the CMOS reference path's noise, which dithers
    dtc_cal's decisions.
    """
    temperatures = (corner.temp,) if sample else TEMPERATURES

    # Three chains of decks that share no node, file or setting run side by side: the reference
    # path's transfer and noise, the longest, first; the oscillator, its bias points and the
    # detector; the divider and the PFD.
    def oscillator_chain():
        bands, measured, table, _, scouts = oscillator_table(corner, temperatures)
        band = lock_guess(bands, table, temperatures, corner.temp)
        isf_phases, isf, amplitude, common, _, period = impulse_sensitivity(corner, band, SCOUT_VTUNE,
                                                                            0 if sample else KICKS)
        phase_noise = None
        if not sample:
            bias_phases, white, flicker = cycle_noise(corner, band, SCOUT_VTUNE, amplitude, common, 1 / period)
            phase_noise, _, _ = oscillator_noise(isf_phases, isf, bias_phases, white, flicker, NOISE_OFFSETS)
        points = bias_currents(corner, common)
        found = detector(corner, (amplitude, common), points, slicer=not sample)
        return bands, measured, table, scouts, isf_phases, isf, amplitude, phase_noise, points, found

    def reference_chain():
        transfer = dtc_transfer(corner)
        # The stage decks and the sine deck both start from the transfer run's state.
        noise, sine = parallel.run(
            lambda: stage_noise(corner, transfer["levels"], transfer["start"]["servo"]),
            lambda: None if sample else sine_slopes(corner, transfer["levels"], transfer["start"])[0])
        return transfer, noise, sine

    def divider_chain():
        if sample:
            return None, None
        return divider_delay(corner)[0], pfd_reset_delay(corner)[0]

    ((transfer, noise, sine), (bands, measured, table, scouts, isf_phases, isf, amplitude, phase_noise, points, found),
     (divider, pfd_reset)) = parallel.run(reference_chain, oscillator_chain, divider_chain)
    r1, c1, c2 = filter_values(points)
    groups, stage_rows = reference_path_noise(transfer, noise, sine)

    pump = (points["pump_up"] + points["pump_down"]) / 2
    if not (points["pump_up"] > 0 and points["pump_down"] > 0):
        raise BenchError(f"the pump sources {points['pump_up']:.3g} A and sinks {points['pump_down']:.3g} A")
    data = {
        "generated": f"by benches/model.py from block simulations of the schematic at the {corner.name} corner; "
                     "regenerate with make params",
        "corner": corner.name,
        "f_ref_hz": loop.F_REF,
        "temp_c": corner.temp,
        "oscillator": {
            "temperature_c": list(temperatures),
            "band": bands,
            "vtune_v": list(TUNING_VTUNES),
            "frequency_hz": table.tolist(),
            "amplitude_v": amplitude,
            "measured_bands": measured,
            "scout_hz": {f"{t:g}": [scouts[t][0][0], scouts[t][1][0]] for t in temperatures},
        },
        "dtc": {"code": transfer["codes"].tolist(), "delay_s": transfer["table"].tolist(),
                "drift_s_per_edge": transfer["drift"], "step_s": DTC_STEP},
        "detector": {
            "error_s": found["grid"].tolist(),
            "charge_c": found["curve"].tolist(),
            "e0_s": found["e0"],
            "slicer_offset_s": found["threshold"],
            "slicer_bracket_s": list(found["bracket"]) if found["bracket"] else None,
            "slicer_runs": found["slicer_runs"],
            "slicer_trim_code": TRIM_CODE if found["trim"]["step"] else None,
            "slicer_trim_offset_s": found["trim"]["threshold"],
            "slicer_trim_bracket_s": list(found["trim"]["bracket"]) if found["trim"]["bracket"] else None,
            "slicer_trim_runs": found["trim"]["runs"],
            "slicer_trim_step_s": found["trim"]["step"],
            "slicer_trim_range_s": list(found["trim"]["range"]) if found["trim"]["range"] else None,
            "tank_hz": TANK_HZ,
            "pulse_delay_s": found["pulse_delay"],
            "saturation_c": found["saturation"],
            "measured": found["measured"],
        },
        "divider_delay_s": divider,
        "pfd_reset_delay_s": pfd_reset,
        "pump": {"current_a": pump, "up_a": points["pump_up"], "down_a": points["pump_down"],
                 "off_a": points["pump_off"], "preset_v": 0.6},
        "filter": {"r1_ohm": r1, "c1_f": c1, "c2_f": c2},
        "vtmon": {"accept_v": [0.45, 0.75], "tracking_v": [0.25, 0.95]},
        "noise": {
            "oscillator_offset_hz": NOISE_OFFSETS.tolist(),
            "oscillator_dbc_hz": None if phase_noise is None else phase_noise.tolist(),
            "isf_phase_rad": isf_phases.tolist(),
            "isf_rad_per_c": isf.tolist(),
            "reference_path": groups,
            "reference_stages": stage_rows,
            "sampler_kt_c_v2": points["sampler_vrms"] ** 2,
            "gm_current_a2_hz": points["gm_density"] ** 2,
            "gm_pulse_s": found["width"],
        },
        "bias_a": {name[5:]: value for name, value in points.items() if name.startswith("bias_")},
    }
    if sample:
        data["divider_measured"] = False
        data["sample"] = True
    return data


def figures(params, sample, noise_path=None):
    """The model's figures over every raster channel, printed as name = value."""
    rows = []
    for channel in model.CHANNELS_MHZ:
        f = channel * 1e6
        band, vtune, kvco = model.lock_point(params, f, params.temp_c)
        _, bandwidth, margin, response = model.loop_figures(params, f, kvco)
        best = model.least_squares_gain(params, f)
        n_int, frac = model.channel_word(f, params.f_ref)
        start = gain_from_n(G0_RESET, n_int, frac)
        gain, failed = model.calibrated_gain(params, f, kvco, start, CAL_CYCLES)
        frequency, phase = model.spur_lines(params, f, gain, response)
        spur = float(model.spur_dbc(phase.max()))
        fitted = float(model.spur_dbc(model.spur_lines(params, f, best, response)[1].max()))
        rows.append(dict(channel=int(channel), band=band, vtune=vtune, kvco=kvco, bandwidth=bandwidth, margin=margin,
                         best=best, gain=gain, failed=failed, spur=spur, fitted=fitted, lines=(frequency, phase),
                         response=response))

    print(f"bandwidth_min_mhz = {min(r['bandwidth'] for r in rows) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(r['bandwidth'] for r in rows) / 1e6:.3f}")
    print(f"phase_margin_deg = {min(r['margin'] for r in rows):.2f}")
    worst_spur = max(rows, key=lambda r: r["spur"])
    print(f"frac_spur_dbc = {worst_spur['spur']:.2f}")
    print(f"frac_spur_channel_mhz = {worst_spur['channel']}")
    print(f"frac_spur_fitted_gain_dbc = {max(r['fitted'] for r in rows):.2f}")
    print(f"dtc_cal_failures = {sum(r['failed'] for r in rows)}")
    print(f"dtc_gain_error_pct = {max(abs(r['gain'] - r['best']) / r['best'] for r in rows) * 100:.3f}")
    print(f"dtc_fitted_gain_min = {min(r['best'] for r in rows)}")
    print(f"dtc_fitted_gain_max = {max(r['best'] for r in rows)}")
    inl, dnl = model.dtc_linearity(params)
    print(f"dtc_table_inl_ps = {inl * 1e12:.3f}")
    print(f"dtc_table_dnl_lsb = {dnl:.2f}")
    print(f"kvco_min_mhz_per_v = {min(r['kvco'] for r in rows) / 1e6:.1f}")
    print(f"kvco_max_mhz_per_v = {max(r['kvco'] for r in rows) / 1e6:.1f}")
    print(f"charge_slope_fc_per_ps = {params.charge_slope() * 1e3:.4f}")
    print(f"e0_ps = {params.e0 * 1e12:.3f}")
    if sample:
        return None
    print(f"slicer_offset_ps = {params.slicer_offset * 1e12:.3f}")
    print(f"slicer_trim_step_ps = {params.slicer_trim_step * 1e12:.4f}")
    print(f"slicer_trim_low_ps = {params.slicer_trim_range[0] * 1e12:.3f}")
    print(f"slicer_trim_high_ps = {params.slicer_trim_range[1] * 1e12:.3f}")

    # the port takes either reference, so the worse one counts
    worst = {}
    for kind in model.REFERENCE_KINDS:
        budgets = [(r, model.jitter_budget(params, r["channel"] * 1e6, r["kvco"], *r["lines"], kind=kind,
                                           response=r["response"])) for r in rows]
        worst[kind] = max(budgets, key=lambda item: item[1]["total"])
        print(f"jitter_{kind}_ps = {worst[kind][1]['total'] * 1e12:.4f}")
        print(f"jitter_{kind}_channel_mhz = {worst[kind][0]['channel']}")
    kind = worse(worst)
    row, budget = worst[kind]
    print(f"jitter_ps = {budget['total'] * 1e12:.4f}")
    print(f"jitter_channel_mhz = {row['channel']}")
    for name in budget:
        if name != "total":
            print(f"noise_{label(name)}_fs = {budget[name] * 1e15:.2f}")
            print(f"noise_{label(name)}_pct = {100 * budget[name] ** 2 / budget['total'] ** 2:.2f}")
    for other in model.REFERENCE_KINDS:
        for name in params.reference_path(other):
            print(f"noise_{label(name)}_{other}_fs = {worst[other][1][name] * 1e15:.2f}")

    margin, channel, lock_temp, band, vtune = model.hold_margin(params)
    print(f"hold_margin_mv = {margin * 1e3:.2f}")
    print(f"hold_channel_mhz = {channel}")
    print(f"hold_lock_temp_c = {lock_temp:g}")

    if noise_path is not None:
        f_vco = row["channel"] * 1e6
        sources = model.noise_sources(params, PLOT_OFFSETS, f_vco, row["kvco"], kind, row["response"])
        names = list(sources)
        total = sum(sources.values())
        with open(noise_path, "w") as handle:
            handle.write("# offset_hz " + " ".join(label(n) for n in names) + " total, dBc/Hz at "
                         f"{row['channel']} MHz with the {kind} reference\n")
            for i, f in enumerate(PLOT_OFFSETS):
                values = [10 * math.log10(sources[n][i] / 2) for n in names] + [10 * math.log10(total[i] / 2)]
                handle.write(f"{f:.6e} " + " ".join(f"{v:.3f}" for v in values) + "\n")
    return row


def worse(worst):
    """Reference kind of the larger total jitter among {kind: (row, budget)}."""
    return max(worst, key=lambda kind: worst[kind][1]["total"])


def label(name):
    """Figure name of a noise source."""
    return SOURCE_LABELS.get(name, name)


def cold_start(params_path, temperature):
    """Worst cold start of the logic bench over its channels, each without and with a forced band
    retry, at the corner's temperature.

    A channel that is still outside 1 ppm at the end of its run counts as the run's length, a lower
    bound that fails the row, and is named. A crash of the bench still raises.
    """
    import logic

    def one(mhz, retry):
        try:
            return logic.cold_start_us(str(params_path), mhz, temperature, retry), None
        except logic.NotReached as error:
            return logic.COLD_START_CYCLE_LIMIT * 1e6, error

    # Every channel's run has its own folder and Icarus process, so they run side by side.
    cases = [(mhz, retry) for mhz in COLD_START_MHZ for retry in (False, True)]
    outcomes = parallel.run(*[lambda mhz=mhz, retry=retry: one(mhz, retry) for mhz, retry in cases])
    times = []
    for (mhz, retry), (time, error) in zip(cases, outcomes):
        if error is not None:
            print(f"cold start: {error}; counted as the run's {logic.COLD_START_CYCLE_LIMIT * 1e6:.0f} us")
            print(f"cold_start_unreached_mhz = {mhz}")
        times.append((time, mhz))
        print(f"cold start at {mhz} MHz{' with a band retry' if retry else ''}, {temperature:g} C: {time:.3f} us")
    worst, channel = max(times)
    print(f"cold_start_channel_mhz = {channel}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-params", metavar="PATH", help="also write the parameter file here")
    options = parser.parse_args(argv)
    corner = loop.Corner()
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())

    data = measure_blocks(corner, sample)
    for row in data["noise"]["reference_stages"]:
        name = row["stage"].lower().replace(" ", "_")
        print(f"stage_{name}_{row['kind']}_fs = {row['white_fs']:.2f}")
    path = corner.dir / "params.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    if options.write_params:
        shutil.copyfile(path, options.write_params)
    params = model.load_params(path)
    figures(params, sample, corner.dir / "model_noise.txt")

    logs = sorted(corner.dir.glob("*.log"))
    analysis = sum(cpu_seconds(log.read_text(errors="replace")) for log in logs if log.name != "command.log")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"ngspice_analysis_s = {analysis:.1f}")
    print(f"python_s = {own.ru_utime + own.ru_stime:.1f}")
    if sample:
        return 0

    # the logic bench's cold start comes last, so every other figure is out if it cannot be made
    try:
        print(f"cold_start_us = {cold_start(path, corner.temp):.3f}")
    except Exception as error:  # noqa: BLE001, any failure of another bench's code is a missing figure
        print(f"model: no cold start figure: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    cost.report_at_exit()
    try:
        sys.exit(main())
    except (BenchError, loop.BenchError, mmd.BenchError, dtc_servo.ServoError, measure.MeasureError, osc.BenchError,
            ValueError, KeyError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
