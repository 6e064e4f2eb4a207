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
`doc/blocks.rst`, the review of the plan in `doc/design_review.rst` and the failures met on the way
in `doc/failures.rst`.

## Results

Every figure below comes from the schematic (no block is drawn yet) and was printed by the named bench
of `signoff run signoff/sspll.toml` at the corners of the locked limits: typical (tt, 1.2 V, 27 C),
slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). The osc and dtc benches also run each
corner at -40 and 125 C. Nothing here comes from a model, because the model is not built yet.

| row | bench | limit | typical | slow | fast | status |
|---|---|---|---|---|---|---|
| osc_low, lowest frequency (GHz) | osc | at most 4.68 | 4.249 / 4.229 | 4.230 / 4.204 | 4.261 / 4.252 | met |
| osc_high, highest frequency (GHz) | osc | at least 4.92 | 5.152 / 5.130 | 5.277 / 5.242 | 5.036 / 5.028 | met |
| band_overlap (%) | osc | at least 20 | 66.8 / 68.4 | 56.6 / 60.6 | 73.0 / 71.8 | met |
| dtc_range (ps) | dtc | at least 236 | 446.2 / 471.5 | 719.9 / 724.5 | 281.2 / 302.9 | met |
| settle_typical, lock error over the last 32 cycles (ps) | settle | at most 3 | 4.04 | | | unmet |
| settle_corners (ps) | settle | at most 3 | 4.04 | 2.78 | 44.2 | unmet |
| lock_typical, lock faults in the burst | burst | 0 | 1 | | | unmet |
| lock_corners, lock faults in the burst | burst | 0 | 1 | 2 | 0 | unmet |
| power, analog supply in the burst (mW) | burst | at most 50 | 17.75 | | | met |
| mmd_modulus_29 and mmd_modulus_32 | mmd | 29 and 32 | | no output | | unmet |

Where two values are given, they are at -40 and 125 C. The burst figures were computed by the
committed burst analysis from the raw files of the sign-off run of 2026-12-19, whose own analysis
had lost them at typical and slow and misread the Gm charge; the other figures are as that run
printed them. The DTC's INL over the codes of one oscillator
period is 0.38 to 0.52 ps at every corner and temperature (dtc bench, `inl_period_ps`), and the
oscillator's gain at the lock band is 129 to 152 MHz/V (osc bench, `kvco_mhz_per_v`). The burst
draws 14.2 mW at slow and 21.4 mW at fast.

The lock faults come from the detector's charge offset, which is worth about 1 ps of phase. In the
cycle where the sampling error has fallen to 0.4 ps, the Gm charges as though the sample were early. The DTC gain is preset from two codes of the transistor DTC, and the sampling error
drifts by several picoseconds over the ten cycles after the step, because the loop heads for the
offset's equilibrium. The settling error over the last 32 cycles is a sawtooth of about 4 ps peak to
peak that follows the fractional residue, the signature of a DTC gain about 2 % off. The gain is
preset from codes 0 and 512, and dtc_cal, which trims it, comes with the logic. At the fast corner the
run does start 10 ps from lock and the error is still 44 ps at the end, which is not understood
yet. The typical settle run was meant to start 10 ps from lock, but a bias of its alignment step started it within 1 ps (see
Design failures, Loop benches). The divider does not divide yet (see Design failures,
Frequency-locked loop).


![Sampling-instant error of the settle run at typical](doc/figures/lock_transient.png)

The figure is drawn by `make plots` (doc/plots.py) from the settle run at typical of the sign-off run
named above.

## Use

Set up once, then run the main job, the typical settling and burst runs of the closed loop:

    make setup
    make main

The tests, which CI runs, are the measurement code's unit tests followed by the whole sign-off:

    make check

The sign-off uses `signoff`, a tool that this project needs and does not contain (it must be on
`PATH`, with ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`). A run is signed
off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the
pending list in `signoff/pending`, which CI prints.

One bench at one corner, while designing:

    make sim BENCH=osc CORNER=slow

## Status

Every analog block exists as a first-cut transistor subcircuit, and the fractional accumulator acts
in the loop runs through d_cosim. The settle run closes the loop with a behavioural oscillator and
divider fitted at its corner. The burst run has every block on transistors, the divider included,
although the divider does not divide yet. The logic beyond the accumulator, the Python model, the
refspur and ripple benches and the layout are not built yet. Every item that is not met or not built
is listed with its reason in `signoff/pending`, which CI prints.
