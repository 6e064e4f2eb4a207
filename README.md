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
clean-clone CI run of 2026-12-22 of commit 55b0f86 (48 minutes 29 seconds and 311.8 CPU minutes on
8 cores), at the corners of the locked limits: typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C)
and fast (ff, 1.26 V, -40 C). Bench figures come from the schematic (no block is drawn yet). The
model rows come from the Python model on block simulations of the schematic at that corner, and
jitter is an estimate. The osc, accept, dtc and bias benches also run each corner at -40 and 125 C,
and where two values are given they are at those two ends. The ref_spur and frac_spur rows take
five mismatch samples at typical, and their worst sample is given. The ref_spur_corners and
frac_spur_corners rows take the nominal devices at every corner.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.301 / 4.278 | 4.308 / 4.278 | 4.269 / 4.262 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.192 / 5.164 | 5.369 / 5.325 | 5.015 / 5.004 | met |
| band_overlap (%) | osc | at least 20 | 67.3 / 68.5 | 56.0 / 59.9 | 72.2 / 71.3 | met |
| accept_high, band 0 at vtmon's high accept threshold (GHz) | accept | at least 4.92 | 5.171 / 5.143 | 5.351 / 5.307 | 4.994 / 4.985 | met |
| accept_low, band 31 at vtmon's low accept threshold (GHz) | accept | at most 4.68 | 4.326 / 4.300 | 4.335 / 4.305 | 4.289 / 4.278 | met |
| accept_high_low_supply, the same at 1.14 V (GHz) | accept | at least 4.92 | | | 5.080 / 5.050 | met |
| accept_low_low_supply, the same at 1.14 V (GHz) | accept | at most 4.68 | | | 4.337 / 4.314 | met |
| dtc_range, at the hold edge (ps) | dtc | at least 236 | 262.8 / 260.4 | 268.7 / 256.6 | 264.8 / 278.0 | met |
| dtc_range_duty, at 45 and 55 % duty (ps) | dtc | at least 236 | not measured by the bench | | | failing at slow and typical with a 45 % duty reference, because the servo times the reference's high phase |
| bias_startup, worst output 2 us after a start, ib_cp on a diode (%) | bias | at most 5 | 1.70 / 0.19 | 2.59 / 0.50 | 1.31 / 0.44 | failing at typical and slow at -40 C with the pump on ib_cp; the figures hold only for the diode |
| divider_counts, wrong output periods | mmd | 0 | 0 | 0 | 0 | met |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 1.90 | | | met |
| settle_corners (ps) | settle | at most 3 | 1.90 | 2.72 | 1.06 | met |
| lock_typical, lock faults in the burst | burst | 0 | 0 | | | met |
| lock_corners, lock faults in the burst | burst | 0 | 0 | 0 | 0 | met |
| power, analog supply and logic estimate in the burst (mW) | burst | at most 50 | 34.12 | | | met |
| model_agreement, burst against the model (%) | burst | at most 20 | 8.72 | 28.12 | 102.42 | unmet |
| ref_spur (dBc), worst of five samples | refspur | at most -42 | -43.53 | | | met |
| ref_spur_corners (dBc), nominal | refspur | at most -42 | -43.65 | -46.79 | -40.71 | unmet |
| bandwidth_low (MHz) | model | at least 2.5 | 3.95 | 2.97 | 3.63 | met |
| bandwidth_high (MHz) | model | at most 6 | 4.82 | 4.75 | 4.41 | met |
| phase_margin (deg) | model | at least 45 | 62.0 | 61.6 | 59.9 | met |
| jitter, estimate (ps rms) | model | at most 2 | 0.85 | 1.04 | 0.71 | met |
| frac_spur (dBc), worst of five samples at typical | model | at most -35 | -38.0 | | | met |
| frac_spur_corners (dBc), nominal | model | at most -35 | -50.5 | -47.5 | -49.1 | met |
| cold_start (us) | model | at most 40 | 31.9 | 32.5 | 31.1 | met |
| temperature_hold, hold margin (mV) | model | at least 0 | 34.3 | -847.3 | 153.0 | unmet |
| logic_bench, failed cases at the three corners' parameters | logic | 0 | 0, and one listed miss | | | met |
| logic_reset, unknown output bits | logic | 0 | 0 | | | met |
| ripple_spur, ripple_reference, flow rows | | | not built | | | open |

The FLL keeps a lock only while vtune lies between vtmon's accept thresholds, so the accept bench
measures those thresholds on vtmon itself (0.72 to 0.82 V high and 0.43 to 0.49 V low over the
corners, against the design's 0.75 and 0.45 V) and runs band 0 and band 31 there. The oscillator
and accept benches run the oscillator on the bias block's currents with undamped trapezoidal
integration at 2.5 ps, and read each point between 4.5 and 6 ns after its start, where the
frequency has settled to within about 0.03 %. With the 1.07 nH coil band 0 reaches 4920 MHz near
0.35 V at fast and 125 C, about 0.47 V below the high threshold, which leaves room for the pump's
ripple on vtune (fast tuning table of `make params` on commit 3ae434e, schematic). The model's
tuning tables come from the same deck.

The logic bench (model plant, not transistors) runs its 21 cases on the typical, slow and fast
parameter files. In the CI run above 62 of the 63 case runs pass, and `temperature_drift` at slow
fails as a listed miss, counted apart from the failures, because at slow the lock band at 4800 MHz
cannot tune its own drift from -40 to 125 C (the fault that the temperature_hold row shows). The
planted dtc_cal sign fault still fails the bench.
The logic follows the divider in tracking by single counts of the modulus after one release, and
every output and its arithmetic are registered, closing at the kit's slow library with 0.328 ns of
setup slack (`make timing` on commit 0ac822a, mapped netlist without wires). The settle, burst and
refspur decks run `pll_ctrl` itself.

The run took 48 minutes 29 seconds and 311.8 CPU minutes, on a machine whose yardstick read
13.89 s, so about 1 346 units against the 1 200 that the sign-off must stay within (see
`signoff-cost` in the pending list). The spec checks took 1923 s and the planted faults 950 s. By
bench, from the cpu_s that each run prints, it spent 2 988 s in burst, 2 978 s in refspur (8 runs),
2 892 s in model (8 runs), 2 069 s in settle, 1 910 s in osc, 806 s in mmd, 708 s in dtc, 311 s in
accept, 207 s in logic, 62 s in bias and 3 719 s in the planted faults' reruns. The verification
document gives the cost of each deck.

![Band ranges at every corner and both temperature ends, with band 0 and band 31 at vtmon's accept thresholds](doc/figures/tuning.png)

![Sampling-instant error of the settle run at typical](doc/figures/lock_transient.png)

![Error from e0 and Gm step in the transistor burst at typical](doc/figures/burst.png)

![Output phase noise by source at typical, model estimate](doc/figures/phase_noise.png)

The figures are drawn by `make plots` (doc/plots.py) from the osc and accept runs at every corner
and the settle, burst and model runs at typical of the CI run of commit 55b0f86.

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
noise, the measured pump currents and the PFD's reset delay, at the corner's own temperature. The
ripple benches, the OpenROAD flow
of the logic and the layout are not built yet. The quiet rail of the reference path (refreg) is
wired into the top level and every deck, but its rail still follows VDD through a fully-on pass
device and no stage is on it yet. Every item that is not met or not built is listed with its
reason in `signoff/pending`, which CI prints.
