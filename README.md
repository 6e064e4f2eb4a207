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
of `signoff run signoff/sspll.toml` in the clean-clone CI run of 2026-12-19 (commit c516f1c, SIGNOFF OPEN, 84 minutes and 307 CPU minutes on 8 cores), at the
corners of the locked limits: typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast (ff,
1.26 V, -40 C). The osc and dtc benches also run each corner at -40 and 125 C, and where two values
are given they are at those two ends. Nothing here comes from a model, because the model is not built
yet.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.249 / 4.229 | 4.230 / 4.204 | 4.261 / 4.252 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.152 / 5.130 | 5.277 / 5.242 | 5.036 / 5.028 | met |
| band_overlap (%) | osc | at least 20 | 66.8 / 68.4 | 56.6 / 60.6 | 73.0 / 71.8 | met |
| dtc_range (ps) | dtc | at least 236 | 446.2 / 471.5 | 719.9 / 724.5 | 281.2 / 302.9 | met |
| divider_counts, wrong output periods | mmd | 0 | 0 | 1 | 0 | unmet |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 1.37 | | | met |
| settle_corners (ps) | settle | at most 3 | 1.37 | 11.97 | 1.40 | unmet |
| lock_typical, lock faults in the burst | burst | 0 | 1 | | | unmet |
| lock_corners, lock faults in the burst | burst | 0 | 1 | 0 | no figure | unmet |
| power, analog and logic supply in the burst (mW) | burst | at most 50 | 17.66 | | | met |

The DTC's INL over the codes of one oscillator period is 0.38 to 0.52 ps at every corner and
temperature (dtc bench, `inl_period_ps`), and the oscillator's gain at the lock band is 129 to
152 MHz/V (osc bench, `kvco_mhz_per_v`). The divider draws 4.0 mW at typical, 3.2 mW at slow and
4.6 mW at fast. Its one wrong period at the slow corner is the first after the release of its
reset, 1.5 input periods longer than its modulus; every later period of the mixed sequence of 29 to
32 is exact at every corner.

The settle run starts 9.9 ps from lock at typical and settles to within 1.4 ps of the crossing in
about 30 cycles, with a residual offset near 0.8 ps from the detector. At slow it starts 14.9 ps
early, crosses zero after 18 cycles and then drifts late to 12 ps, where the late side of the
detector characteristic is too weak to hold it. At fast it starts 7.2 ps from lock and ends within 1.4 ps.

In the burst at typical, one cycle of the ten after the step charges with the wrong sign. It lies
2.36 ps late of the crossing, inside the roughly 0.5 ps uncertainty of the equilibrium e0, which the
bench puts at 4.27 ps. The detector's charge against the sampling error is kinked, about eight times
steeper on the early side than on the late one, so the correction of a late sample is weak. At slow
the burst counts no fault, but its loop runs 1.13 MHz below the trimmed oscillator-alone deck and the
error runs to -20 ps. At fast the bench stops in its trim, because the band that the oscillator bench
chooses runs 71 MHz low on the loop's tank loads. The free-running drift over the burst is -0.37 MHz
at typical and 0.28 MHz at slow, against the 0.1 MHz of the plan. The burst draws 14.4 mW at slow.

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
refspur and ripple benches and the layout are not built yet. The sign-off takes more than its budget
of 200 CPU minutes. Every item that is not met or not built is listed with its reason in
`signoff/pending`, which CI prints.
