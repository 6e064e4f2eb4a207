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
`blocks/pll.spice` wires them. The fractional accumulator is SystemVerilog in `rtl/`, co-simulated
with ngspice through d_cosim and Icarus. The design and its interfaces are described in
`doc/blocks.rst`, the review of the plan in `doc/design_review.rst`, the failures met on the way
in `doc/failures.rst`, and the benches and their CPU cost in `doc/verification.rst`.

## Results

Every figure below comes from the schematic (no block is drawn yet) and was printed by the named bench
of `signoff run signoff/sspll.toml` in the clean-clone CI run of 2026-12-19 (commit 7e0a2b9, SIGNOFF OPEN,
40 minutes and 191.7 CPU minutes on 8 cores), at the corners of the locked limits: typical (tt, 1.2 V,
27 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). The osc and dtc benches also run each
corner at -40 and 125 C, and where two values are given they are at those two ends. Nothing here comes
from a model, because the model is not built yet.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.249 / 4.229 | 4.230 / 4.204 | 4.261 / 4.252 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.152 / 5.130 | 5.277 / 5.242 | 5.036 / 5.028 | met |
| band_overlap (%) | osc | at least 20 | 66.8 / 68.4 | 56.6 / 60.6 | 73.0 / 71.8 | met |
| dtc_range (ps) | dtc | at least 236 | 446.3 / 471.6 | 719.9 / 724.5 | 281.3 / 302.9 | met |
| divider_counts, wrong output periods | mmd | 0 | 0 | 1 | 2 | unmet |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 1.18 | | | met |
| settle_corners (ps) | settle | at most 3 | 1.18 | 3.71 | 1.39 | unmet |
| lock_typical, lock faults in the burst | burst | 0 | 0 | | | met |
| lock_corners, lock faults in the burst | burst | 0 | 0 | 0 | 1 | unmet |
| power, analog and logic supply in the burst (mW) | burst | at most 50 | 17.70 | | | met |

The DTC's INL over the codes of one oscillator period is 0.38 to 0.53 ps at every corner and
temperature (dtc bench, `inl_period_ps`), and the oscillator's gain at the lock band is 129 to
152 MHz/V (osc bench, `kvco_mhz_per_v`). The divider draws 4.0 mW at typical, 3.2 mW at slow and
4.5 mW at fast. Its bench releases the divider's reset three times, a quarter input period apart.
Every period after the first is exact at every corner, in a sequence that counts each of 29 to 32
and every order of 31 and 32. The wrong periods at slow and fast are first periods after a release,
off by 1.52 and by -1.17 and -1.42 input periods, because the delay from an input edge to the
divider's output spreads by about 1.4 input periods over the corners.

The settle run starts 10.2 ps from lock at typical and ends within 1.2 ps of the crossing. At slow
its alignment misses and it starts 15.6 ps early, overshoots to 3.5 to 4.2 ps late and decays
slowly on the filter's zero, so its last 32 cycles reach 3.71 ps. At fast it starts 6.4 ps from
lock and ends within 1.4 ps.

The burst starts from an oscillator whose free-running drift over the burst stays within 0.05 MHz
at every corner, at the detector's equilibrium e0, which lies 0.69, 0.82 and 0.29 ps late of the
crossing at typical, slow and fast. The detector gives 0.34, 0.28 and 0.36 mV of vtune a ps of
error, about alike on both sides of e0. At typical and slow every cycle after the step corrects
with the right sign. At fast one cycle, 0.30 ps late of e0, still charges upwards, inside the
uncertainty of e0. The burst presets its DTC gain from two codes, about 3 % off the loop's own
slope, so the error steps by 3.5 to 5.8 ps at each wrap of the residue. It draws 14.5 mW at slow
and 21.3 mW at fast.

![Sampling-instant error of the settle run at typical](doc/figures/lock_transient.png)

![Error from e0 and Gm step in the transistor burst at typical](doc/figures/burst.png)

Both figures are drawn by `make plots` (doc/plots.py) from the settle and burst runs at typical of the
CI run named above.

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

The settle and burst runs at 4.68, 4.80 and 4.92 GHz at typical are a longer sweep outside CI:

    make channels

Its figures go to `build/channels/results.txt`. It has not been run yet.

## Status

Every analog block exists as a transistor subcircuit, and the fractional accumulator acts in the loop
runs through d_cosim. The divider is a CML phase-switching divider (N = 4P + S) that counts every
modulus of 29 to 32 in any order. The settle run closes the loop with a phase-domain behavioural
oscillator and the behavioural divider, fitted at its corner to the transistor oscillator on the
loop's own tank loads. The burst run has every block on transistors and starts from a settled
oscillator at the detector's equilibrium. The logic beyond the accumulator, the Python model, the
refspur and ripple benches and the layout are not built yet. The sign-off takes 192 of its 200 CPU
minutes. Every item that is not met or not built is listed with its reason in
`signoff/pending`, which CI prints.
