Fractional-N sub-sampling synthesizer
=====================================

The synthesizer generates 4.68 to 4.92 GHz from a 156.25 MHz reference in
IHP SG13G2 at 1.2 V, for the sampling clock of a data converter. The main
loop samples the oscillator's tank directly at a reference edge that a
digital-to-time converter delays by the fractional residue, so it has no
divider and its detector gain is not divided by N. A frequency-locked loop
with a divider, a PFD and a charge pump acquires the channel first.

Pins
----

=============================== ========= ==============================================
pin                             direction description
=============================== ========= ==============================================
VDD, VSS                        supply    1.2 V +-5 %, shared with the digital neighbours
REF_IN                          input     156.25 MHz, CMOS square of 50 % duty or AC-coupled
                                          sine of 0.4 V p-p or more; the DTC's range follows
                                          the duty and fails dtc_range_duty at 45 %
OUT_P, OUT_N                    output    CML clock, 200 fF load per side
COIL_P, COIL_N                  analog    to the coil outside the block (about 1.07 nH, Q 10 to 12)
RESET_N                         input     asynchronous reset, synchronised inside
PSEL PENABLE PWRITE PADDR[5:0]  APB       register port in the reference clock domain
PWDATA[15:0] PRDATA[15:0]
PREADY
LOCK                            output    lock status
=============================== ========= ==============================================

The register port, the sequencer and the lock output come with the logic,
which is not built yet. In this release the band, the tuning preset, the DTC
gain and the mode are preset inputs of the top level ``blocks/pll.spice``.

Operating conditions
--------------------

======================== ======================================
condition                range
======================== ======================================
supply                   1.14 to 1.26 V
junction temperature     -40 to 125 C
reference                156.25 MHz
output                   4.68 to 4.92 GHz, N = 29.952 to 31.488
======================== ======================================

Operation
---------

In tracking, the DTC delays reference edge k by (1 - frac(k F)) T_vco, with
F the 24-bit fractional word, so that the sample falls on the same rising
zero crossing of the tank on every edge. The accumulator updates on the
falling reference edge and sets both the DTC code (residue times gain,
clamped to 1023) and the divider modulus (N_int or N_int + 1). The
sampler holds the tank voltage at the delayed edge, and the Gm turns the
held voltage into a charge on the loop filter for 0.8 ns. A sample taken
late holds a positive voltage and pulls vtune down, which slows the
oscillator.

Results
-------

The results are those of the sign-off run, listed in the README.
