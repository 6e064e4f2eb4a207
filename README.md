# Fractional-N sub-sampling synthesizer, IHP SG13G2

This IP generates 4.68 to 4.92 GHz from a 156.25 MHz reference for the clock of a data converter, at
ratios of 29.952 to 31.488 and a loop bandwidth near 4 MHz, from the 1.2 V supply of IHP SG13G2. Its
main loop has no divider. A sub-sampling detector samples the LC oscillator's tank directly at the
reference edge, and a 10-bit digital-to-time converter (DTC) delays that edge by the fractional
residue, so the detector sees only the true phase error and its gain is not divided by N. A
frequency-locked helper loop (divider, PFD, charge pump) acquires the channel and hands over.

```
 REF_IN ─► refbuf ─┬─► dtc ─► pulser ─┬─► sampler ─► gm ──┐
 156.25 MHz        │   ▲ code[9:0]    └─► slicer ─► sign  │
                   │   │                                   ▼
                   │   │                           lpf ─► vtune ─► vco ◄── coil (off-cell)
                   │   │        cp ◄── pfd ◄── mmd ◄── outbuf ◄───┘   │
                   │   │                ▲              (CML tap)      ▼
                   ▼   │                │ mod[5:0]                 outbuf ─► OUT_P/N
              logic (SystemVerilog, falling reference edge): fractional accumulator
 bias (bandgap and constant-gm currents) ─► every analog block
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `blocks/`, and
`blocks/pll.spice` wires them. The control logic (`pll_ctrl`: sequencer, lock detector, registers,
fractional accumulator, gain from the channel word, slicer offset loop and `dtc_cal`) is
SystemVerilog in `rtl/`; the loop decks co-simulate its accumulator with ngspice through d_cosim and
Icarus. `sspll/model.py` is the behavioural model of the loop, built on block measurements at each
corner, and `sspll/plant.py` the phase-domain plant around which the logic bench closes the RTL's
loops. The design and its interfaces are described in `doc/blocks.rst` and `doc/logic.rst`, the
review of the plan in `doc/design_review.rst`, the failures met on the way in `doc/failures.rst`,
and the benches and their CPU cost in `doc/verification.rst`.

## Results

The figures below were printed by the named bench of `signoff run signoff/sspll.toml` in the
clean-clone CI run of 2026-12-20 of commit d886050 (51 minutes 25 seconds and 302.0 CPU minutes
on 8 cores), at the corners of the locked limits: typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V,
125 C) and fast (ff, 1.26 V, -40 C). Bench figures come from the schematic (no block is drawn
yet). The model rows come from the Python model on block simulations of the schematic at that
corner, and jitter is an estimate. The osc and dtc benches also run each corner at -40 and 125 C,
and where two values are given they are at those two ends. The ref_spur and frac_spur rows take
five mismatch samples at typical, and their worst sample is given. The ref_spur_corners and
frac_spur_corners rows take the nominal devices at every corner.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.249 / 4.229 | 4.230 / 4.204 | 4.261 / 4.252 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.152 / 5.130 | 5.277 / 5.242 | 5.036 / 5.028 | met |
| band_overlap (%) | osc | at least 20 | 66.8 / 68.4 | 56.6 / 60.6 | 73.0 / 71.8 | met |
| dtc_range, at the hold edge (ps) | dtc | at least 236 | 262.8 / 260.5 | 268.7 / 256.6 | 264.8 / 277.9 | met |
| divider_counts, wrong output periods | mmd | 0 | 0 | 1 | 2 | unmet |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 1.45 | | | met |
| settle_corners (ps) | settle | at most 3 | 1.45 | 2.27 | 1.91 | met |
| lock_typical, lock faults in the burst | burst | 0 | 0 | | | met |
| lock_corners, lock faults in the burst | burst | 0 | 0 | 0 | 0 | met |
| power, analog supply and logic estimate in the burst (mW) | burst | at most 50 | 29.22 | | | met |
| model_agreement, burst against the model (%) | burst | at most 20 | 5.52 | 28.15 | 13.82 | unmet |
| ref_spur (dBc), worst of five samples | refspur | at most -42 | -44.28 | | | met |
| ref_spur_corners (dBc), nominal | refspur | at most -42 | -43.60 | -46.80 | -40.43 | unmet |
| bandwidth_low (MHz) | model | at least 2.5 | 4.29 | 3.41 | 4.08 | met |
| bandwidth_high (MHz) | model | at most 6 | 5.37 | 5.30 | 4.90 | met |
| phase_margin (deg) | model | at least 45 | 62.1 | 61.3 | 60.9 | met |
| jitter, estimate (ps rms) | model | at most 2 | 0.88 | 1.07 | 0.73 | met |
| frac_spur (dBc), worst of five samples at typical | model | at most -35 | -46.0 | | | met |
| frac_spur_corners (dBc), nominal | model | at most -35 | -50.5 | -47.4 | -49.6 | met |
| cold_start (us) | model | at most 40 | 30.9 | 29.9 | 30.2 | met |
| temperature_hold, hold margin (mV) | model | at least 0 | 75.0 | -434.8 | 159.6 | unmet |
| logic_bench, failed cases | logic | 0 | 1 | | | unmet |
| logic_reset, unknown output bits | logic | 0 | 0 | | | met |
| ripple_spur, ripple_reference, flow rows | | | not built | | | open |

The loop benches start the DTC's servo at the level that its search finds, let their DTC deck
settle it over three code-0 edges at typical and slow and eight at fast, and start their loop decks
where that deck ends. They fit the
loop's DTC gain on a table with code 0 at both ends, and fail a run whose servo drifts more than
0.05 mV an edge or whose two code-0 edges differ by more than 0.5 ps. The burst runs at 8 ps and
takes the step's response as the stepped run less an unstepped one from the same start, which
agrees with the model within 5.5 % at typical and 13.8 % at fast. At slow it reads 28.2 %. There the
equilibrium run's probes reached only 5.6 ps above e0 while the step put the sample 6.2 ps from
it, and the model holds the detector's curve flat beyond its last probe. Whether that sets the
difference has not been checked. Each bank bit of the DTC is written as one strip per plate, so
that the kit's MIM mismatch, drawn once an instance, scales with the bit's area, and the
fractional spur on the five mismatch samples reads -46.0 to -49.4 dBc. The reset Gm trim is 1 on
every band, which puts the bandwidth at 3.4 to 5.4 MHz over the corners (up to 6.3 MHz on the
mismatch samples, which no row judges). The jitter estimate takes each stage of the reference path
over its own slope and is worse with the 0.4 V sine reference (0.88 ps at typical) than with a
CMOS one.

The DTC's full scale is measured at the hold edge. Its one-period code reads 3080 to 3320 over the
corners and temperature ends against the reset gain of 3304, 40 and 60 % reference duty move the
full scale by about -20 and +20 %, because the servo still times the high phase, and the reference
path moves by -0.79 to -2.62 ps per mV of VDD with a CMOS reference and -1.08 to -2.76 ps per mV
with the sine. These miss the plan's budgets of +-0.5 %, +-2 % and 0.5 ps/mV and are listed in
`signoff/pending` with the other unmet items and their reasons.

The run's 302 CPU minutes are over the sign-off's budget of 200. By bench, ngspice took 4 478 s
for burst, 3 616 s for refspur (8 runs), 3 233 s for settle, 2 443 s for model (8 runs), 1 206 s
for dtc, 491 s for osc and 373 s for mmd, and the planted faults' reruns took about 25 CPU
minutes more. The verification document gives the cost of each deck.

![Sampling-instant error of the settle run at typical](doc/figures/lock_transient.png)

![Error from e0 and Gm step in the transistor burst at typical](doc/figures/burst.png)

![Output phase noise by source at typical, model estimate](doc/figures/phase_noise.png)

The figures are drawn by `make plots` (doc/plots.py) from the settle, burst and model runs at typical
of the CI run of commit bf57b31.

## Use

Set up once, then run the main job, the typical settling and burst runs of the closed loop:

    make setup
    make main

The tests, which CI runs, are the measurement code's unit tests followed by the whole sign-off:

    make check

The sign-off uses `signoff`, a tool that this project needs and does not contain (it must be on
`PATH`, with ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`). A run is signed
off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the
pending list in `signoff/pending`, which CI prints together with the wall time and the CPU minutes
that the run used.

One bench at one corner, while designing:

    make sim BENCH=osc CORNER=slow

The logic bench alone, and the model's parameter files of the three corners from fresh block
simulations (the logic bench reads the typical one):

    make logic
    make params

The datasheet figures are drawn from the last sign-off run by `make plots`, which needs matplotlib
(not installed by `make setup`).

The settle and burst runs at 4.68, 4.80 and 4.92 GHz at typical are a longer sweep outside CI:

    make channels

Its figures go to `build/channels/results.txt`. It has not been run yet.

## Status

Every analog block exists as a transistor subcircuit. The bias block's start-up senses the
bandgap core's PTAT current against a reference taken from its enable alone and leaves every
other state, which the bias bench shows from supply ramps, a held stuck core and an enable release
at every corner and both temperature ends. The divider is held by the logic's div_rst and let go
on the DTC edge through a kit flip-flop and a four-latch synchroniser on its input clock, so its
first count is an ordinary one at any release phase, and the PFD is held in reset with it. The
DTC's ramp current is servoed to the reference period, the receiver compares its input with its
own mean, the pump sources and sinks about 0.5 mA, the slicer is a double-tail comparator with a
6-bit offset trim, and vtmon switches its thresholds between acceptance and tracking. The settle
run closes the loop with a phase-domain behavioural oscillator and the behavioural divider, fitted
at its corner to the transistor oscillator on the loop's own tank loads, and the burst run has
every block on transistors. The logic, its cocotb bench and reset test, the model and the refspur
bench are built. The cold start runs the RTL around a plant that carries the reference path's
noise, the measured pump currents and the PFD's reset delay, at the corner's own temperature. In
the loop decks the accumulator still stands for the logic. The ripple benches, the OpenROAD flow
of the logic and the layout are not built yet. The quiet rail of the reference path (refreg) is
wired into the top level and every deck, but its rail still follows VDD through a fully-on pass
device and no stage is on it yet. Every item that is not met or not built is listed with its
reason in `signoff/pending`, which CI prints.
