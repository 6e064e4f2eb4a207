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
clean-clone CI run of 2026-12-20 of commit 7af3909 (SIGNOFF OPEN, 63 minutes 9 seconds and 398.0
CPU minutes on 8 cores), at the corners of the locked limits: typical (tt, 1.2 V, 27 C), slow (ss,
1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). Bench figures come from the schematic (no block is
drawn yet). The model rows come from the Python model on block simulations of the schematic at that
corner, and jitter is an estimate. The osc and dtc benches also run each corner at -40 and 125 C,
and where two values are given they are at those two ends. The ref_spur and frac_spur rows take
five mismatch samples at typical, and their worst sample is given. The ref_spur_corners and
frac_spur_corners rows take the nominal devices at every corner.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.249 / 4.229 | 4.230 / 4.204 | 4.261 / 4.252 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.152 / 5.130 | 5.277 / 5.242 | 5.036 / 5.028 | met |
| band_overlap (%) | osc | at least 20 | 66.8 / 68.4 | 56.6 / 60.6 | 73.0 / 71.8 | met |
| dtc_range (ps) | dtc | at least 236 | 260.3 / 256.6 | 264.9 / 251.3 | 263.1 / 274.7 | met |
| divider_counts, wrong output periods | mmd | 0 | 0 | 1 | 2 | unmet |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 1.63 | | | met |
| settle_corners (ps) | settle | at most 3 | 1.63 | 0.97 | 4.74 | unmet |
| lock_typical, lock faults in the burst | burst | 0 | 0 | | | met |
| lock_corners, lock faults in the burst | burst | 0 | 0 | 0 | 0 | met |
| power, analog and logic supply in the burst (mW) | burst | at most 50 | 21.82 | | | met |
| model_agreement, burst against the model (%) | burst | at most 20 | 77.9 | 113.3 | 345.0 | unmet |
| ref_spur (dBc), worst of five samples | refspur | at most -42 | -44.48 | | | met |
| ref_spur_corners (dBc), nominal | refspur | at most -42 | -44.06 | -46.07 | -40.94 | unmet |
| bandwidth_low (MHz) | model | at least 2.5 | 5.32 | 4.17 | 4.97 | met |
| bandwidth_high (MHz) | model | at most 6 | 6.41 | 6.27 | 5.82 | unmet |
| phase_margin (deg) | model | at least 45 | 57.6 | 56.5 | 58.3 | met |
| jitter, estimate (ps rms) | model | at most 2 | 3.13 | 2.79 | 3.19 | unmet |
| frac_spur (dBc), worst of five samples at typical | model | at most -35 | -31.6 | | | unmet |
| frac_spur_corners (dBc), nominal | model | at most -35 | -41.4 | -35.7 | -24.8 | unmet |
| cold_start (us) | model | at most 40 | 37.1 | 60, not reached | 60, not reached | unmet |
| temperature_hold, hold margin (mV) | model | at least 0 | 75.0 | -434.8 | 159.6 | unmet |
| logic_bench, failed cases | logic | 0 | 1 | | | unmet |
| logic_reset, unknown output bits | logic | 0 | 0 | | | met |
| ripple_spur, ripple_reference, flow rows | | | not built | | | open |

The servoed DTC holds its full scale within -5.9 to +2.9 % of 267 ps over the corners and
temperature ends (the plan asks for +-2 %), its INL over the whole range is 0.45 to 0.61 ps, and
the reference path moves by 0.51 to 1.67 ps per mV of VDD with a CMOS reference and 0.76 to 1.82 ps
per mV with the 0.4 V sine (the plan asks for 0.5). The reset gain is the servoed DTC's one-period
gain at typical, and the typical cold start takes 37.1 us over its worst channel. A cold start
counted as 60 us did not reach 1 ppm by the end of its 60 us run, on the near-integer channels at
slow and on every channel at fast, where the one-period code lies 2 to 6 % off the reset gain. In
the logic bench at typical only cycle_slip of the 17 cases fails. The divider draws 4.0 mW at
typical, 3.2 mW at slow and 4.5 mW at fast, and every period after the first is exact at every
corner. The wrong periods at slow and fast are first periods after a release of its reset.

The settle run starts 9.8 to 10.0 ps from lock at every corner. At fast it settles onto a sawtooth
of about 3 ps over each residue wrap, which the failures document traces to the DTC's servo started
at its first cycle's level. The burst starts within 0.8 ps of the detector's equilibrium e0, which
lies 0.22, 0.83 and 0.92 ps late of the crossing at typical, slow and fast, from an oscillator whose
free-running drift over the burst stays within 0.04 MHz, and every cycle after the step corrects with
the right sign. It draws 18.5 mW at slow and 25.5 mW at fast. The reason for every unmet row is in
`signoff/pending`.

The run's 398 CPU minutes are about twice the 152 to 195 that the same benches took on the machine
of the last landing, while the osc, dtc, mmd, burst and nominal model figures came out equal to those
runs to the last digit and the settle figures within 0.05 ps, so this machine is about twice as slow. On two cores the sign-off would not land within
CI's 120 minutes, and the loop benches must become cheaper before the checks still to come can join
(the verification document prices them).

![Sampling-instant error of the settle run at typical](doc/figures/lock_transient.png)

![Error from e0 and Gm step in the transistor burst at typical](doc/figures/burst.png)

![Output phase noise by source at typical, model estimate](doc/figures/phase_noise.png)

The figures are drawn by `make plots` (doc/plots.py) from the settle, burst and model runs at typical
of the CI run of commit 2ded7b7, whose settle, burst and model figures at typical lie within 0.05 ps and 0.1 dB of this run's.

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

Every analog block exists as a transistor subcircuit. The DTC's ramp current is servoed to the
reference period, the receiver compares its input with its own mean, the pump sources and sinks
about 0.5 mA, the slicer is a double-tail comparator with a 6-bit offset trim, and vtmon switches its
thresholds between acceptance and tracking. The settle run closes the loop with a phase-domain
behavioural oscillator and the behavioural divider, fitted at its corner to the transistor
oscillator on the loop's own tank loads, and the burst run has every block on transistors. The
logic, its cocotb bench and reset test, the model and the refspur bench are built; in the loop decks
the accumulator still stands for the logic. The ripple benches, the OpenROAD flow of the logic and
the layout are not built yet. The quiet rail of the reference path (refreg) is wired into the top
level and every deck, but its rail still follows VDD through a fully-on pass device and no stage is
on it yet. Every item that is not met or not built is listed with its reason in
`signoff/pending`, which CI prints.
