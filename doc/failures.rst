Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause
and the fix. The figures named come from the schematic.

Bias
----

Latched operating point
   The operating point settled in a high-current state (93 uA outputs,
   0.95 mA supply). The error amplifier's tail followed the core current and
   its quarter-size load could not carry it, so the input device went into
   triode and pulled the gates further down. The tail now comes from the
   constant-gm core and the load is matched.

Start-up that never released
   The constant-gm start-up's pull-down (about 1.4 uA) was stronger than its
   sense current, so it kept injecting and ib_gm read 33 uA. It is now two
   20 um devices in series (about 0.2 uA), and the bandgap start-up releases
   against 1.25 uA from the constant-gm core.

Cascode bias out of saturation
   The cascode diode was sized from the square law and came out far too
   weak for 5 uA, so the cascode gate either collapsed to 0.03 V or left the
   mirrors in triode (14 uA outputs). It was resized from a simulated Vsg
   sweep to w=1u l=2u, and the cascode gate now sits at 0.30 to 0.46 V.

Bandgap drift
   The reference rose by about 0.6 mV/K with R2/R1 = 11.6, too much PTAT.
   With R2/R1 = 6.1 it holds within 0.5 % over corners and temperature.

Vtune monitor
-------------

Inverter pins swapped in the bench
   The kit inverter was wired as if its input came first. Kit cells take the
   output first (sg13g2_inv_1 Y A VDD VSS), and the bench now does too.

Accumulator and co-simulation
-----------------------------

Reset from time zero
   A reset declared low at time zero never made a falling edge in Icarus, so
   every output stayed unknown. The testbench lowers the reset after time
   zero.

Overflow of the reset code
   The rounded reset code overflowed at gain 4095 and gave 0. The sum is now
   13 bits wide, and the clamp tests cover the case.

Update edge not caught
   Reading the outputs at the rising edge could not tell a rising-edge
   design from a falling-edge one. The testbench now reads mid-way through
   the high phase, where a rising-edge copy of the RTL fails.

Rounding against the clamp
   A truncated code could never reach the clamp, so the saturation flag could
   never fire. The code is rounded to nearest, and a gain of 4094 or 4095 at
   residue 1 is clamped to 1023 with the flag set.
