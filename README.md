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
SystemVerilog in `rtl/`; the loop decks co-simulate `pll_ctrl` itself with ngspice through d_cosim and
Icarus, started in tracking. `sspll/model.py` is the behavioural model of the loop, built on block measurements at each
corner, and `sspll/plant.py` the phase-domain plant around which the logic bench closes the RTL's
loops. The design and its interfaces are described in `doc/blocks.rst` and `doc/logic.rst`, the
review of the plan in `doc/design_review.rst`, the failures met on the way in `doc/failures.rst`,
and the benches and their CPU cost in `doc/verification.rst`.

## Results

The figures below were printed by the named bench of `signoff run signoff/sspll.toml` in the
clean-clone CI run of 2026-12-21 of commit ecbf3b7 (78 minutes 6 seconds and 516.9 CPU minutes on 8 cores),
at the corners of the locked limits: typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast
(ff, 1.26 V, -40 C). Bench figures come from the schematic (no block is drawn yet). The model rows
come from the Python model on block simulations of the schematic at that corner, and jitter is an
estimate. The osc, dtc and bias benches also run each corner at -40 and 125 C, and where two
values are given they are at those two ends. The ref_spur and frac_spur rows take five mismatch
samples at typical, and their worst sample is given. The ref_spur_corners and frac_spur_corners
rows take the nominal devices at every corner.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.249 / 4.229 | 4.230 / 4.204 | 4.261 / 4.252 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.152 / 5.130 | 5.277 / 5.242 | 5.036 / 5.028 | met |
| band_overlap (%) | osc | at least 20 | 66.8 / 68.4 | 56.6 / 60.6 | 73.0 / 71.8 | met |
| dtc_range, at the hold edge (ps) | dtc | at least 236 | 262.8 / 260.4 | 268.7 / 256.6 | 264.8 / 278.0 | met |
| dtc_range_duty, at 45 and 55 % duty (ps) | dtc | at least 236 | not measured | | | open |
| bias_startup, worst output 2 us after a start (%) | bias | at most 5 | 1.70 / 0.19 | 2.59 / 0.50 | 1.31 / 0.44 | met |
| divider_counts, wrong output periods | mmd | 0 | 0 | 0 | 0 | met |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 2.51 | | | met |
| settle_corners (ps) | settle | at most 3 | 2.51 | 2.57 | 2.53 | met |
| lock_typical, lock faults in the burst | burst | 0 | 0 | | | met |
| lock_corners, lock faults in the burst | burst | 0 | 0 | 0 | 0 | met |
| power, analog supply and logic estimate in the burst (mW) | burst | at most 50 | 34.11 | | | met |
| model_agreement, burst against the model (%) | burst | at most 20 | 7.56 | 29.38 | 116.09 | unmet |
| ref_spur (dBc), worst of five samples | refspur | at most -42 | -43.63 | | | met |
| ref_spur_corners (dBc), nominal | refspur | at most -42 | -43.51 | -46.84 | -39.71 | unmet |
| bandwidth_low (MHz) | model | at least 2.5 | 4.16 | 3.27 | 3.93 | met |
| bandwidth_high (MHz) | model | at most 6 | 5.19 | 5.07 | 4.72 | met |
| phase_margin (deg) | model | at least 45 | 62.1 | 61.6 | 60.6 | met |
| jitter, estimate (ps rms) | model | at most 2 | 0.87 | 1.06 | 0.73 | met |
| frac_spur (dBc), worst of five samples at typical | model | at most -35 | -39.4 | | | met |
| frac_spur_corners (dBc), nominal | model | at most -35 | -50.6 | -47.6 | -49.2 | met |
| cold_start (us) | model | at most 40 | 31.7 | 32.4 | 31.0 | met |
| temperature_hold, hold margin (mV) | model | at least 0 | 75.0 | -434.8 | 159.6 | unmet |
| logic_bench, failed cases at the three corners' parameters | logic | 0 | 0 | | | met |
| logic_reset, unknown output bits | logic | 0 | 0 | | | met |
| ripple_spur, ripple_reference, flow rows | | | not built | | | open |

The logic now follows the divider in tracking by single counts of the modulus after one release,
so a slip of one period either way drops LOCK, and every output and its arithmetic are registered,
closing at the kit's slow library with 0.328 ns of setup slack (`make timing` on commit 0ac822a,
mapped netlist without wires). The logic bench (model plant, not transistors) runs its 21 cases on
the typical, slow and fast parameter files and passes all 63 runs in the CI run above, and the
planted dtc_cal sign fault fails 19 of them (development run of commit 322ac0e). The slicer's trim pair is full width, and its step
is measured by the model bench at every corner, because the half-width pair could not reach the
slicer's threshold at fast. The settle, burst and refspur decks run `pll_ctrl` itself. The settle
run's lock error rose from 2.10 to 2.51 ps at typical with it, and the power from 31.42 to
34.11 mW (clean-clone CI runs of commits ca08e17 and ecbf3b7, schematic), all of the power in the
logic's estimate from its larger cell count (doc/verification.rst, The
logic in the loop decks).

The run took 78 minutes 6 seconds, past the 75 minutes that CI must land within on 8 cores, and
516.9 CPU minutes. The spec checks took 3622 s, 80 s less than in the run of commit ca08e17, and the
planted faults 16 minutes where they took 10: with a third fault the sign-off gives each fault two
of the eight slots, so the loop-filter fault's model runs at fast waited for its slow run. By
bench, from the cpu_s that each run prints, it spent 6 403 s in burst, 6 025 s in refspur (8 runs),
4 900 s in model (8 runs), 4 558 s in settle, 1 853 s in dtc, 1 671 s in mmd, 706 s in osc, 480 s
in logic, 156 s in bias and 4 123 s in the planted faults' reruns. The verification document gives
the cost of each deck.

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
