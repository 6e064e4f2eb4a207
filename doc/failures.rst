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

Bandgap held in its dead state
   After a 10 us supply ramp at slow and -40 C the core stayed at 0.167 V with every output at
   5.0 uA. The start-up sensed the core's total current against a constant-gm reference and
   regulated the core at its release level, inside the amplifier's dead zone. The opened loop of
   that block crosses three times (0.514, 0.602 and 0.620 V, bias bench on commit 123a4d6). The
   start-up now senses the PTAT share through a copy of xq1 against a reference taken from en
   alone, and kicks in proportion to the shortfall (bias bench, commit 6f2a073, schematic).

Output mirrors out of saturation at -40 C
   With the cascode diode at l=2u the output mirrors kept 0.14 V at slow and -40 C and lost 11 %
   of their current against design (7.4 % at typical and -40 C). At l=8u they keep 0.37 V and
   every output lies within -2.0 to +0.4 % of design. The currents at typical and 27 C rose by
   2.8 % (bandgap outputs) and 3.2 % (ib_gm), so the loop benches moved with it (bias bench,
   commit 6f2a073, schematic).

Switched kick that relaxed during the ramp
   A sense diode of 2u by 2u with a switched kick stopped the 10 us ramp at slow and -40 C on a
   time step too small, and a wider sense mirror moved the failure to 79 us of the 100 us ramp.
   Near 0.8 to 0.95 V of supply the amplifier's output cannot go below its tail, so the switched
   kick relaxed at a few MHz. The kick is now proportional, with long stacked devices that keep
   its leakage low at 125 C (bias bench development runs, schematic).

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

Oscillator and output buffer
----------------------------

Stack headroom
   The first cross-coupled pairs (12 and 24 um) drew only 0.6 mA, because
   two gate-source drops of about 0.5 V and the tail did not fit in 1.2 V.
   The pairs were widened to 150 and 300 um and the tail to 600 um.

Start from zero
   With ``uic`` every bias node started at zero and nothing oscillated
   within 8 ns. Each run now starts from the operating point.

Uneven coupling charge from an initial condition
   An ``.ic`` on the tank charged the varactor coupling capacitors unevenly,
   and their 30 ns recovery pulled the frequency by about 0.3 % during the
   measurement. The oscillator bench starts the tank with a short current
   kick instead.

Slow tail gate
   The tail gate crept up by 14 mV after start-up with a 100 uA diode and a
   600 fF filter. The diode now carries 200 uA and the filter is gone.

Weak start-up margin
   At the slow corner, -40 C and band 31, the first pairs started only down
   to a coil Q of 6.5. The pairs were widened by 25 % and the fixed tank
   capacitor removed, so the oscillator now starts down to Q = 5.5.

Low Kvco at the fast corner
   Kvco read 94.7 MHz/V at the fast corner and -40 C. The varactor segments
   were made 12 % larger, giving 102 MHz/V.

Overlap formula
   The first overlap figure took the slower band's top minus the faster
   band's bottom, which scored a missing band above 100 %. It now uses the
   intersection of the two bands' ranges.

Varactor model too slow for the loop runs
   The varactor segments first used the kit's RF transistor model (``rfmode=1``), a
   non-quasi-static model whose internal charge nodes held the loop runs at 1.5 ps time steps and
   2.6 times the run time. A channel transit of about 2.5 ps at 0.15 um is small against the 208 ps
   period, so the quasi-static model serves, and the oscillator rows still hold at every corner
   (Kvco at the lock point moved from 102 to 131 MHz/V to 136 to 150 MHz/V).

Shorter measurement window
   To cut the oscillator bench's cost, its frequencies were read over 1.0 to 2.0 ns in place of
   1.25 to 2.5 ns. At 125 C (typical, schematic) every band stayed within 0.04 % and the overlap
   within 0.1 %, but at -40 C the tank was still settling, and fmin moved by -0.11 %, the overlap
   from 66.78 to 67.32 % and Kvco from 149.2 to 144.9 MHz/V. Every shorter window tried (ending at
   2.25 or 2.3 ns) moved the -40 C overlap by 0.4 % or more, so the bench keeps its window.

Top of the range below the channel inside the accept window
   At fast, 1.26 V and 125 C band 0 read 4.9111 GHz at vtmon's own high accept threshold of
   0.819 V, so the FLL would have asked for a band above band 0 without end (accept bench, commit
   3012fce, schematic). The oscillator bench had read that corner about 2 % high, from trap with
   xmu = 0.45 at 4 ps, ideal 20 uA bias inputs and a window 1.25 ns after the kick, so the model's
   cold start had passed. The coil went from 1.1 to 1.07 nH, and band 0 reads 4.9851 GHz there (CI
   run of commit 55b0f86).

Oscillator points that would not settle sooner
   The settled points cost about five times the former ones, so three shortcuts were tried on band
   0 at fast and 125 C. Starting the varactor gates, off bank plates, buffer gates and tail at their
   running means by .ic still left a fall of 0.4 to 0.7 % from 1 to 5 ns, and a PWL that forced 2 ps
   steps only after 4.5 ns added time points. A kick three times larger read band 31 at slow 0.15 %
   low at 2.5 ns (development runs, schematic). The window stays at 4.5 to 6 ns.

Reference path
--------------

Delay that remembered the previous code
   The first ramp ran from a PMOS source mirrored from the bias. Each ramp
   kicked the source's gate by up to 36 mV, so the delay drifted by 20 ps
   over three cycles. The ramp was then charged by a PMOS switch alone,
   which moved by 2.4 to 2.8 ps per mV of VDD and spread 281 to 720 ps in
   full scale over the corners. The servoed DTC below replaced it.

Bank multiplier ignored
   ngspice ignored ``m`` on instances of the bank subcircuit once the
   sign-off netlist placed its definition ahead of the DTC, so the range
   read 2.5 ps. The count is now passed to each capacitor and switch inside
   the bank subcircuit.

Receiver start
   At the operating point the self-biased receiver sits at its trip point,
   and its 120 ns coupling time constant left the first edges offset. The
   benches start the coupling capacitor at the charge it holds on a running
   reference (``.ic v(xrefbuf.receive)=0``). The receiver that compares
   its input with its own mean replaced it (see below).

Ramp source switched at its cascode gate
   Pulling the gate of the 2 mA cascoded ramp source on and off each cycle
   dumped its gate charge into the cascode bias, which rose from 0.37 to
   0.63 V. The source now runs all the time and is steered into the ramp or
   into two NMOS dumps.

Steering gate squeezed the source
   With a small transmission gate and one slow dump, the steering node rose
   to 1.1 V after the trip and the shared control gate moved by 20 mV. A
   16-unit gate, 32 um dumps and steering taken from the comparator's sense
   node keep the source in saturation.

Receiver reference latched at zero current
   With the tail gates and 0.5 pF on the loop node of the Vgs-over-R
   reference, the first edges kicked it into its zero-current state and the
   tail fell to about 40 uA. The tails now hang on a diode copy that
   carries the capacitor.

Operating point with the receiver balanced
   With the reference at its mean at time zero, the servo deck's operating
   point failed at -40 C for servo levels above 0.72 V. Every deck that
   holds the receiver now starts its reference low, with ``.ic`` lines for
   the receiver's coupled node and mean.

Bias resistor on the bank's bottom plates
   A 270 kOhm rhigh on each bottom plate cut the low bits' steps, with DNL
   up to 8 LSB at the carries. It was removed.

Full scale against the receiver's duty cycle (open)
   The servo takes the buffered reference's high phase as half a period, so its full scale follows
   the reference's duty. With the servo settled, the full scale at the hold edge lies -23.6 to
   -17.3 % off its design value at 40 % duty and +15.9 to +24.6 % at 60 % (worst at fast and
   125 C), and at 50 % it spans -4.1 to +4.1 % over VDD -10 mV to +10 mV, against +-2 %. The dtc
   bench runs at the three corners at -40 and 125 C on commit 4873a81 (schematic) hold the figures
   of each condition. A replica timed from one rising edge to the next is the next step.

Supply sensitivity of the timing logic (open)
   With the servo held, the path from the reference pin to the hold edge moves by -0.79 to -2.62 ps
   per mV of VDD with a CMOS reference and -1.08 to -2.76 ps per mV with the 0.4 V sine, worst at
   slow and -40 C, where the plan asks for 0.5 (same dtc bench runs, with the sampler on the hold
   edge). Taken at ref_d before, the same path read 0.51 to 1.67 and 0.76 to 1.82 ps per mV, so the
   pulser adds a share of its own. The gate stages in the start path and the comparator's output
   stages get faster as VDD rises. Fewer gates in the timing path are the next step.

Servo dead zone (open)
   The servo's one-cycle map pumps nothing inside +-2 % of full scale at every corner and
   temperature end, and runs at 1 and 3 % at typical and -40 C put the late edge between 2 and 3 %.
   Integrated from 10 % either side, the map stops at the edges of the zone, and at 125 C a leak of
   about 1 uV a cycle walks the servo across it to -2.29 % at fast (same dtc bench runs). The full
   scale can therefore rest anywhere within about +-2 % of its settled level, the whole of the
   plan's budget. Equal minimum pulses on both sides of the detector are the next step.

Whole-period servo, first build (open)
   A servo that times a replica of twice the capacitance from one rising edge to the next, through
   a reset-delay detector of kit flip-flops, took the duty cycle out of the gain (at most 0.1 % of
   gain over 40 to 60 % duty, dtc bench at typical, commit dd8b52c). Its one-period gain still
   moved from 3147 at -40 C to 3240 at 125 C at typical, 2.9 % where the reset gain needs +-0.5 %,
   its two code-0 edges differed by up to 4.9 ps, and at fast and -40 C the servo did not converge.
   It is not in the product (dtc bench runs of commits 53ba1ed and c9c1b27, schematic).

Replica emptied at its own falling edge
   In that build the period select first toggled on the falling edge, and
   the reset stack stayed on for a flip-flop delay after start_b rose, so
   the replica fell from 0.45 to 0.09 V at typical. The select now toggles
   on the rising edge and the end edge is timed from its window.

Pump offset of the servo
   Pump currents switched at their drains left the 5 um sources in triode
   while off, and their channel charge moved the servo by -3.9 mV a run at
   zero error. Steering each current to a parking node held at the servo's
   level by a follower, with its switches driven make before break, brought
   it to +0.02 mV a run at slow and -0.09 mV at typical.

Replica halted at its trip
   At fast and -40 C a replica stopped at its trip rested a few tens of mV
   above the threshold, its comparator fell back and clocked the detector a
   second time (-15 mV a run at zero error). The replica now ramps on until
   its reset.

Whole-period servo, second build (open)
   The second build has a 4 pF integrator and a 16 um reset stack with its select device on the
   replica. At typical, with the servo settled, duty and VDD move the full scale by at most 0.14 %,
   and both closes stop within 0.006 %. The one-period code still moves from 900 at -40 C to 960 at
   125 C (gain words 3600 and 3840 against a reset gain of 3304), 6.7 % where the reset gain must
   hold within +-0.5 %, and the full scale lies up to -17.0 % off its design value, and it is not
   in the product (dtc bench at typical, commit e8671b7, schematic).

Whole-period servo at the fast and slow corners (open)
   At fast the same build reads a gain per run of 0.13 to 0.20, where the first build reached 1.15,
   but its full scale falls from 224.1 to 208.3 ps between -40 and 125 C (-7.1 %), so at 125 C one
   oscillator period lies beyond code 1023. At slow and 125 C it reads a one-period code of 915,
   -13.1 % of full scale and -2.24 ps/mV at the hold edge, and 10 mV of VDD moves the held servo's
   trip by 3.6 ps/mV (dtc bench at fast on commit e8671b7 and at slow on f33609a, whose block is
   the same, schematic). Slow at -40 C gave no level (Servo search at slow and -40 C).

Main ramp that its replica does not follow (open)
   At typical, the main ramp's step from code 0 to code 800 falls from 185.4 to 173.8 ps (-6.3 %)
   between -40 and 125 C, while the replica's run stays at 6.47 ns, so the error lies in the main
   ramp's gain, which the replica does not see. A cascode of twice the length on both sources left
   -6.2 %, and 8 pF on the control gate or 4 pF on the cascode gate took only 0.4 and 0.5 points
   (probe decks from the dtc bench's transfer deck at typical on commit e8671b7, and between
   719bbf3 and c6c0aec for the gate capacitors, schematic). The bank's off units are next.

Replica floor from its own current
   The replica's source stays on through its reset, so the reset stack carries its current. A stack
   of two 2 um devices left the replica at 106 to 109 mV at slow and 20 to 23 mV at fast at the
   next run, and that floor hid about four points of the temperature error (dtc bench on commit
   0b91be0, and at typical between commits 719bbf3 and c6c0aec, schematic). The 16 um stack empties
   it to 3 to 6 mV and shortens the full scale by about 13 %, which the replica's side must make
   up.

Stretched replica comparator
   A replica comparator with half the input and load width and the sense
   capacitance restored, meant to bring its overshoot to the main ramp's share,
   read a one-period code of 789 at -40 C and 814 at 125 C at typical with the
   first build's reset stack, where the first build read 787 to 810 (dtc bench
   between commits 719bbf3 and c6c0aec, schematic). The plain copy was kept.

Reset kick within the run
   With start_b on top of the replica's reset stack, each edge of start_b
   within the run kicked the replica by 8 to 10 mV through its gate and the
   stack's inner node, about 100 ps of trip (probe deck at typical between
   commits 719bbf3 and c6c0aec). The select device, whose gate holds still over
   the run, now sits on the replica. The temperature error did not change.

Servo search at slow and -40 C
   The replica at 0.62 and 0.65 V tripped after the deck's end at slow, so the search now raises a
   start by 30 mV until it trips. It then stopped after eight runs 3.6 ps short of a still run at
   -40 C and 1.4 ps short at 125 C (commit e8671b7), because the step against the trip error is not
   monotonic near it and the still point lies at -49 ps. A slope from the two runs nearest a still
   step swung across that bump and also failed (commit f33609a), and was reverted. The detector's
   pulses near zero error at slow are still to be looked at.

Bench cost of the whole-period servo
   The dtc bench spent 421 and 445 CPU s at -40 and 125 C at typical on commit
   e8671b7, and 431 and 363 s at fast, against 241 and 223 s at typical for the
   half-period servo on commit 719bbf3, on this shared machine under different
   loads. A single-edge deck of each run side by side took 5.5 and 4.0 s; the
   rest is the four kit flip-flops, the pump and the trip runs that go on to
   the second rising edge. The cost is above the present bench's.

Bank and bias gates that remembered the codes
   In the loop benches' DTC deck at typical the table's two code-0 edges differed by 1.40 to
   1.42 ps (commit bf67d99). The bottom plate of a bit just switched off kept -80 to -280 mV from
   the ramp, which was still resetting, and each ramp kicked the cascode gate, held by one weak
   diode, by an amount that followed the code. A clear switch on every bottom plate, a load gate of
   the replica comparator's own and eight diodes on each load gate (440 uA more) now leave 0.105 ps
   at typical and 0.077 ps at fast (settle runs on commit 3987c75 with this change, schematic).

Late pulse at every rising edge
   At slow the loop benches' DTC deck still read 0.719 ps between its code-0 edges after the change
   above, with the servo climbing 0.019 mV an edge (settle run). After the first cycle the
   replica's reset dropped trip about 80 ps before phase rose, and the late gate, a NOR of the two,
   gave a 47 ps pulse at every rising edge. Start as a third input swallowed late pulses up to 3 %
   of full scale (dtc bench at typical and -40 C). Phase is now the OR of delay_6 and start, and
   the deck reads 0.152, 0.259 and 0.130 ps at typical, slow and fast (settle runs, schematic).

Steps at the carries after the bank and bias changes (open)
   In the dtc bench's transfer deck at slow and -40 C, the original DTC read 0.50 ps of INL and
   0.01 to 0.03 LSB of DNL at the carries, and the DTC with the bottom-plate clear, the split load
   gates and the later phase reads 0.69 ps and 0.18 to 0.25 LSB (schematic). A dummy beside every
   clear switch gave 0.57 ps, so the switches' ratio is not the cause, and a uniform 0.05 ps step
   looks like the time step's grid, which a run at a smaller step would show. At the hold edge the
   six dtc bench runs read up to 0.78 ps of INL and 0.55 LSB of DNL.

Quiet rail, first build (open)
   A regulator from the bandgap current, with a filtered 0.46 V reference and a PMOS pass device on
   40 pF of MIM, gives a 0.88 to 0.90 V rail with 0.05 to 0.08 mV per mV of VDD and -31 dB at
   50 MHz over the corners (reference path bench, commit af7ea6c). Its load regulation is 380 to
   470 Ohm, and with the receiver's clock drivers and the pulser's sample path on it the path to
   hold still moved -1.12 ps/mV at slow, most of it the DTC on VDD, and the receiver with the sine
   reached -0.47 ps/mV against its 0.3 share after three attempts. It is not in the product yet.

Detector
--------

Slow PMOS-input slicer
   At a 0.6 V common mode the PMOS input pair had too little overdrive and
   took about 1 ns to decide, so the slicer was given an NMOS-input
   StrongARM. The 0.6 V was the detector bench's own tank common mode, not
   the oscillator's, and the slicer is PMOS-input again (see the detector at
   the tank's own common mode below).

Slicer that never decided
   The PMOS-input StrongARM stacked tail, input, latch PMOS and latch NMOS, and with thresholds
   near 0.45 V its outputs hung near 0.5 V for the whole 1 ns of ``slk``, following the input
   linearly within +-40 mV (ramp bench of the slicer alone, typical). Nothing read the sign yet, so
   no row showed it. The slicer is now a double-tail comparator, whose integrating nodes open the
   feet of a precharged latch, with no more than two devices under each latch PMOS.

Slicer hysteresis from its SR latch
   The NAND latch on the latch outputs loaded them differently with each
   stored sign, and the threshold moved by about 5 mV with the previous
   decision (up and down ramps at typical), 7.5 to 10 mV once the trim was
   added. Each output now drives one inverter in front of a NOR latch, and
   the two ramps give the same threshold within the ramp's 0.4 mV steps.

Offset trims that saturated or kicked
   Trim capacitors on the integrating nodes would have needed 0.05 fF steps (27 mV per fF).
   Switched capacitors on the latch feet saturated near +-20 mV whatever their size, because the
   loaded foot slows the decision itself, and widened the undecided band at the slow corner to
   14 mV. Long PMOS sources from the tail kicked the integrating nodes to -0.7 V with their channel
   charge at every ``slk`` edge. The trim now moves the gates of a half-size pair beside the
   inputs.

Held sample too small and late
   The first 4 and 8 um transmission gates held only 0.33 V of a 0.7 V tank
   swing, late by a large share of the period. They are now 12 and 24 um.

Slicer kickback during the Gm pulse
   The slicer clock rose during the Gm pulse, and the StrongARM moved the
   20 fF samples by up to 0.2 V while the Gm integrated them. The detector
   gain read six times low with a 16 fC charge offset. The slicer is now
   clocked after the pulse ends.

Pulser without a DC state
   The ramp was started from the slicer clock, which came from the hold
   edge, and the ramp's trip ended the hold. This loop had no operating
   point with the DTC output high, so the closed-loop decks failed at time
   zero. Every pulser edge now runs forward from the DTC output.

Gm mirror imbalance and slow settling
   The Gm's diodes sat in weak inversion at 0.77 V while the outputs sat at
   0.6 V, leaving 3 uA of static imbalance, and 0.4 to 1 um mirrors settled
   in 200 to 400 ps. Strong-inversion diodes near 0.6 V with 0.26 um length
   leave 0.02 uA and settle in about 0.25 ns.

Steering gap
   Both steering switches were open at the crossover and kicked the mirror
   gates. The steering now closes the vtune switch before it opens the dump
   switch.

Detector at the tank's own common mode
   The detector bench drove its tank at a 0.6 V common mode, but the transistor tank sits at
   0.455 V, where the Gm's NMOS pair left its tails in triode. In the burst's equilibrium run at
   typical a +168 mV sample gave -0.8 fC and a -164 mV one +8.1 fC (CI run of commit c516f1c), and
   the NMOS slicer decided wrongly at 3 mV below 0.45 V. Both now have PMOS input pairs, and the
   detector bench drives its tank at 0.455 V, where the charge is linear within 10 % over 6 ps
   either side with a 1.5 fC offset (typical, run by hand on commit ade8a24). All schematic.

Gm pulse during the Gm's recovery
   The Gm pulse began 2 ps after the hold edge, while the Gm was still
   recovering from the tank's full swing in track, and lost about a fifth
   of its charge. Two 40 fF loads on the pulser's start chain now hold the
   pulse off for 0.33 ns at typical (0.5 ns at slow), and the hold lasts
   1.58 ns.

Smaller sampler switches and a lower detector gain (open)
   Switches cut from 12/24 um to 4/8 um and hold capacitors from 20 to 10 fF brought the sampler's
   kicks to 13.2 and 4.1 mrad, about -53 dBc, and with the Gm and slicer adjusted the detector's
   charge slope fell to 0.78 of its value. In the clean-clone sign-off run of commit 3f58eb4 the
   refspur bench still read -41.99 dBc on the fourth mismatch sample at typical, because the loop
   wanders 4 to 20 ps from the crossing once the Gm turns on, and the model at slow found no
   detector charges that bracket e0 (schematic). The detector stays as it was.

Frequency-locked loop
---------------------

First divider cell dividing by 4
   With 180 uA tails and 1.7 kohm loads the gated master latch was too slow
   at 5.3 GHz. 240 uA tails, 1.4 kohm loads and a clock common mode near
   0.8 V fixed it.

Divider cell stuck on its reference
   A double-width reference transistor beat a weak high input of the OR
   latch. The reference is now one input wide, fed from a half-current
   replica of one latch.

Divider chain that never starts (replaced)
   In the full divider the first CML cell's output swing collapses to about 0.17 V, and the second
   cell, clocked by 0.1 V, never divides. The OR latches compare one input against a reference, so
   they are driven by half the swing, and a clock bias at the data common mode (0.86 V at the slow
   corner) squeezes the tail and clock pairs to about 0.17 V each. A lower clock bias and wider
   data pairs did not restore division. The chain was replaced by the phase-switching divider
   below, which has no gated logic at the input rate.

Single-phase first cell too slow (replaced)
   A lean redesign with a self-biased input amplifier and five true single-phase 2/3 cells (251
   transistors) gives 29 and 32 at 5.3 GHz at the fast corner and at 4.92 GHz at typical, but its
   first cell drops input cycles at 5.3 GHz at typical and does not toggle at the slow corner,
   where an inverter loaded by its like has a gain of about 1.3 at 5.3 GHz. Its dynamic nodes also
   leave the operating point undefined once the modulus comes through kit buffers. It was dropped
   for the phase-switching divider below.

Counter net on a divider node
   The first run of the phase-switching divider never divided at the
   input. The inverted output of a counter flip-flop had the name of the
   first divide-by-2's slave output, so a kit cell drove a CML node. The
   counter nets were renamed.

No headroom under the second divide-by-2
   A load resistor shared by both outputs cannot take a CML stage's outputs below the source of the
   pair that drives them, and a source follower came out at 0.3 to 0.5 V at the slow corner. Either
   way the clock pairs of the second divide-by-2 left its tails with almost no voltage, and it
   stopped dividing at the slow corner. Every clock and select pair is now driven through a fixed
   drop of 20 uA in 11 kohm, bypassed by a MIM capacitor, which sets a common mode of 0.63 to
   0.79 V over the corners.

Step after its window
   At 5.3 GHz the select changed about 1.15 input periods after the next phase rose, past the one
   input period in which both phases are high, so the selector output lost part of a pulse. The
   level shift on the select loaded the retiming latch with 96 fF, and the selector saw its phases
   no later than the next-phase multiplexer did. The retiming latch now runs at 240 uA with a small
   set device, and the selector takes its phases one buffer later than the next-phase multiplexer.

Slow polarity latches
   With 40 uA and 8.3 kohm loads the latches that invert the deselected side
   switched 1.7 to 1.9 input periods after a step. The glitch this left on
   the next-phase clock let a new request through at the wrong time, and
   single selector periods came out 4.6 and 5.4 input periods long. The
   latches now run at 120 uA, and each level shift has a capacitor several
   times its load.

Late request at the slow corner
   The swallow request reached the retiming latch 3.1 to 3.6 input periods
   after the selector output rose, near the end of the latch's open window,
   and a period of 30 in the bench sequence counted 29 at the slow corner.
   The CMOS converter, a 60 uA differential stage, took 1.5 input periods
   by itself. It now runs at 160 uA with a second inverter, and the request
   arrives about 2.6 input periods after the selector edge.

Toggle flip-flop missing its setup time
   At the slow corner the swallow request passed a multiplexer and a NOR
   gate after the count, and the toggle flip-flop's input settled 20 ps
   before the clock, so a constant modulus of 30 counted 29. The
   multiplexer became an a22oi cell, and the toggle samples one kit buffer
   after the counter does.

First count after reset
   Starting the counter in state 0 gave a first period of eight selector periods for every modulus
   and took the mod_0 request twice. State 0 now stands for state 1 when P = 7, and the count moves
   on to state 2. The selector then started on phase i, whose first rise came about three input
   periods after the release, and starting it on q brought that to about one. It now starts on i
   with its output held low for one kit buffer after the release, so its first rise follows the
   release at once.

First period too long at the slow corner (open)
   The first output period after the release of rst is 1.5 input periods longer than its modulus at
   the slow corner, where one is allowed, so divider_counts reads 1 there (mmd bench, schematic).
   It is 0.6 long at typical and 0.1 at fast, and every later period is exact. The path from the
   release through both dividers, the selector, the converter and a kit flip-flop is about one
   input period longer at slow, and the starting states tried move the first edge only in whole
   input periods.

First period against the release phase (open)
   The bench releases rst where the first divide-by-2 only just starts at the slow corner. With the
   release moved later by up to 0.75 of an input period, the first period less its modulus ranged
   from -0.95 to +3.77 at slow and down to -1.66 at fast (three moduli per run, schematic), and at
   slow a swallow or a counted edge was lost. The path from the selector to div_out takes 3.10
   input periods at slow and 1.68 at fast, and it must spread by less than one. A wider set device,
   a PMOS across the second divide-by-2 and a start on -q were tried and dropped.

First period at three release phases (replaced)
   The divider bench now releases rst at three phases a quarter of an input period apart, and with
   the divider of commit 99a7dfe (mmd bench, schematic) the first period less its modulus reads
   +0.60, -0.66 and -0.91 at typical, +1.52, +0.28 and +0.05 at slow and +0.09, -1.17 and -1.42 at
   fast, so divider_counts is 0, 1 and 2. A divider with every stage started on the input grid
   still shifted by about 1.1 input periods between slow and fast and was not kept. A faster CML to
   CMOS converter, or a first edge timed without the kit cells, is needed.

Release synchroniser of two latches
   A release retimed on the DTC edge and then by two CML latches on the input clock missed at slow,
   because its output followed the first latch's late resolution. A converter behind kit inverters
   spread 0.35 to 0.8 input periods between slow and fast and released outside the first
   divide-by-2's hold phase, and a 25 fF coupled level shift moved its delay with the reset's
   length. Four latches, a 210 fF shift and a converter with one inverter release it in that phase,
   and divider_counts reads 0 at every corner and eight phases (mmd bench, commit 1ed80c8).

Release read from the divider's first move
   In the first build of the eight-phase bench the release at 0.742 of an input period at slow read
   +0.316 where its neighbours read -0.307, so divider_counts was 1. The bench took the release from
   the first divide-by-2's first move, which comes early when the release lands just inside the
   master's transparent phase, while the output edge stayed on the grid (4.21 periods after the
   first tank edge, against 4.18 and 4.19). The release is now read from the settled grid of the
   4th to 11th rises, and every phase then agrees within 0.05 input periods (mmd bench, slow).

Dynamic flip-flops in the PFD
   A PFD of 86 transistors, with its own single-phase flip-flops in place of the kit's, matched the
   kit PFD on the pump bench at all three corners and cut the loop decks by about a fifth. In the
   whole loop, though, its dynamic nodes left the operating point undefined, and gmin and source
   stepping both failed at typical (schematic, settle deck). The kit flip-flop PFD is back. A
   smaller PFD needs static storage or an operating point that the loop decks set.

Flag latch behind its input
   The first static PFD made its windows from inverters of 0.24 to 0.5 um length, whose edges took
   150 to 200 ps, and fed the flag latch through the select gate and the master gate in series. At
   the clock edge the master node was still half-way, the master hold pulled it back, and no flag
   was set below a lag of 240 ps at typical (window sweep, schematic). The short tap is now the
   first inverter after the output, so the short window is the latch's own setup time as in the kit
   PFD, and the long tap is one slow stage and a fast inverter further on.

Slave reading the master node
   A slave gate that read the master node itself shared the slave node's
   charge with it as it opened, and flipped a master that had just
   captured. The slave now reads the master inverter, and the flag is the
   slave node, driven by that inverter or by the slave hold at every
   instant.

Static PFD in the loop
   The PFD is now static CMOS of 98 transistors, with two arm latches and two master-slave flag
   latches. On the pump bench (schematic) its pump currents, mismatch and off leakage equal the kit
   PFD's at all three corners, its reset delay is 425, 582 and 309 ps at typical, slow and fast
   (515, 719 and 377 ps for the kit PFD), and the bench takes 80 to 85 against 149 to 179 CPU
   seconds. The settle decks of the CI run of commit c516f1c reach their operating point by dynamic
   gmin stepping at every corner, which the kit PFD did not at typical.

Short window at the slow corner (open)
   The pump bench's flag table agrees with the kit PFD's at every corner but one entry. At the slow
   corner the kit PFD's short window lies on the bench's 130 ps lag, late set and early not, while
   the static PFD's lies near 139 ps on both sides, so late_lag130_wsel0 reads 0 where the kit PFD
   reads 1. Lag sweeps (schematic) put the short window at 90 against 96 ps at typical and 70
   against 68 ps at fast. A symmetric PFD cannot set late and not early at one lag, so matching
   that entry would take a window placed on the lag by chance.

Well leakage of the wider up switch
   At 0.5 mA the up switch must be 24 to 32 um wide to keep the source cascode in saturation at
   vtune 0.75 V and the slow corner. With its well on vdd a 32 um switch put 2.7 nA into vtune at
   0.25 V (slow, DC sweep). In the kit model this leakage comes from the drain edge, about 0.1 nA
   per um and volt of reverse bias at 125 C, so neither a smaller drain, a longer channel nor a
   thick-oxide switch helped. The 24 um switch now sits in its own n-well, held about 0.32 V above
   vtune by a PMOS follower, and the pump bench reads 0.79 nA at slow.

Slow well follower
   With 0.6 uA in the well follower, the well lagged each vtune step of the
   pump bench by tens of ns, and the charge it coupled into vtune read as
   6.4 nA of off leakage at typical. The follower now runs at 2.5 uA and the
   bench ramps vtune over 1 ns, and typical reads 0.026 nA.

Gaps at the switch edges
   The aligned edge pair of the pump bench left -40, -61 and -19 fC at typical, slow and fast, so
   the FLL would settle with the divider edge up to 122 ps late, outside the lock window of 0.4
   T_vco. In each leg one edge of a pulse turned both switches off for a moment while the node
   under them charged. The up switch now takes its gate one inverter later, so both gaps fall at
   the start of a pulse, leaving +16, +17 and +24 fC (31, 34 and 48 ps with the divider leading).

Preset at the slow corner
   With 4 kOhm legs and a 4 um by 0.5 um pass device, the filter preset
   from 0.95 and 0.25 V still stood at 0.568 and 0.561 V after 4 us at
   slow, because the NMOS pass device has little overdrive near mid-rail at
   1.14 V. The legs are now 2 kOhm and the pass device 12 um by 0.13 um,
   and the filter settles from 0 V to within 10 mV in 1.24, 1.65 and
   0.94 us at typical, slow and fast.

Pump leakage at 125 C
   The PMOS drains on vtune leaked 1.03 nA from their n-well at the slow
   corner. The PMOS half of the preset switch was removed (an NMOS alone
   passes 0.6 V) and the up switch resized, giving 0.64 nA.

Up current at the top of the range
   At vtune 0.9 V and the slow corner a 4 um by 0.3 um up switch dropped
   0.36 V and pushed the cascode into triode (74 uA). An 8 um by 0.13 um
   switch gives 107 uA.

Pump's cascode bias at zero current (open)
   The pump's cascode gates come from its own loop (xnmpc, xpcn, xncb), which has a state of no
   current. Powered up from 0 V with the bias block, ib_cp read 0.021 uA at typical and 0.003 uA
   at slow 2 us after a 10 us ramp at -40 C, against about 20 uA; it started about 9 us after the
   ramp at typical and not within 32 us at slow (the bias bench's ramp deck with blocks/cp.spice on
   ib_cp, development runs on commit 719325d, schematic). The bias bench loads ib_cp with a diode,
   so bias_startup does not see it. A start-up for that loop is the next step.

Bias
----

Ideal source in the bandgap core
   A 0 V source from a measurement was left between the collector and base
   of the 8x transistor. It is now a plain diode connection.

Loop benches
------------

Burst trim out of runs after the bias fix
   With the bias's output mirrors in saturation the burst's lock point at typical moved from 0.72
   to 0.80 V, where band 9 tunes at about 120 MHz/V against the 180 MHz/V that the trim steps by,
   and three timing runs left the tank 0.175 MHz off the channel, so the bench stopped (burst,
   typical, commit 5c722a4, schematic). A fourth run is allowed, and a trim that converges earlier
   stops where it did. With it the burst read no lock fault, 29.59 mW and 6.34 % (commit 83e16af).

Servo moved by the table's first high codes
   The bias block's new devices changed every later mismatch draw. On the new sample 5 at typical
   the DTC servo rose by 0.22 mV over the table after its first high code, the code-0 edges
   differed by 0.86 ps and the refspur run failed, where samples 1 to 4 held within 0.15 ps.
   Restoring the bias currents of the earlier block left it at 0.96 ps. The table's codes now run
   once unmeasured first, and sample 5 then read 0.08 ps and -45.43 dBc (refspur, schematic).

Loop settling after the bias fix
   The accurate bias currents, up to 11 % higher at -40 C than the earlier block gave, moved the
   settle run's lock_error from 1.45, 2.27 and 1.91 ps to 2.17, 2.39 and 2.65 ps at typical, slow
   and fast, and the typical lock point from 0.60 to 0.68 V (settle on commits fcceb6c and
   83e16af, schematic). Every figure stays inside its 3 ps row, 0.35 ps inside at fast, and the
   pulse at fast is 0.66 ns against the pulser's 0.8 ns +-15 %. Both are left to the later work.

Burst at fast started off its equilibrium (open)
   After the bias fix and the divider's synchroniser the burst at fast read 110.43 % against the
   model, where it read 13.82 %. Its unstepped run moved from 0.29 to -28.0 ps from e0 at 2.3 to
   4 ps a cycle, about 2 MHz below the channel where the start's trim gave -0.32 MHz, so both runs
   sat beyond the detector's linear range and the step's response did not decay. Lock faults stayed
   at 0. The tank's swing is 1.12 V at fast now. The cause is not found yet (burst at fast on
   commit cd30007, schematic), and model_agreement stays on the pending list.

Burst stopped short of its last Gm window
   Once the Gm pulse was held off 0.33 ns after the hold edge, the burst run
   at typical (schematic, commit ade8a24) ended before the averaging window
   of its last Gm pulse and stopped with the window outside the record of
   vtune. The run now ends from the pulse start after the hold edge that
   the equilibrium run measures, not from the pulse width alone.

Two Icarus runs in one ngspice process
   A behavioural divider in its own d_cosim instance stopped the settling
   run, because one ngspice process can run only one Icarus simulation. The
   behavioural divider now counts inside the accumulator's Icarus image.

Operating point lost at the slow corner
   With the bias enabled at time zero, the operating point of the
   reference path and of the whole loop failed to converge at the slow
   corner, though the bias alone converged. The loop benches give the
   solver a ``.nodeset`` on the bandgap's nodes, a guide that leaves the
   solution to the circuit.

Oscillator frequency against the time step
   Trapezoidal integration lowers an oscillator's frequency by about
   (2 pi f h)^2 / 12, 0.13 % at 50 points a cycle, which is ten loop
   bandwidths at 4.8 GHz. The loop benches trim vtune on the free-running
   oscillator at their own time step before they start in lock, and the
   behavioural tank is calibrated at that step too.

Tank ripple read as Gm charge
   The varactors couple the tank onto vtune, a ripple of several millivolts
   at twice the oscillator frequency, and point readings of vtune turned it
   into Gm charges of either sign. Each reading is now a mean over one
   oscillator period, in windows that lie outside the pulse.

Count taken from the hold edge
   The hold edge lags the effective sampling instant by about 30 ps, so a
   tank crossing fell between the two as the error passed -30 ps and a
   cycle read one count short. The count is now the step between the
   crossings nearest consecutive effective instants.

Record shorter than the figure's window
   At the slow corner the last Gm pulse ended after the run, and at
   typical the supply window ran a rounding past the last time point, so
   the burst's figures were lost. The charges are taken for the ten cycles
   after the step alone, and the power window ends at the last point.

Coupling nodes started at their settled means
   The oscillator alone, started from its operating point, ran from 4796.4 down to 4790.9 MHz over
   80 ns (typical, vtune 0.55 V), and started with its coupling nodes at the means of its last
   20 ns it drifted just as far. Each of these nodes steps by about 60 mV within the first
   nanosecond, as the charge of the nonlinear capacitance moves with the swing, and then relaxes to
   its bias over 30 to 50 ns. Each now starts at its bias plus the step seen between 2 and 6 ns,
   and the oscillator then stays within 0.6 MHz over the 87 ns of the burst.

Time step stall on the hold drivers' gate
   The oscillator-alone run stopped with a time step too small at 48.15 ns,
   at the end of a 50 ps fall of the ideal source on the hold drivers' gate.
   Trapezoidal integration with xmu = 0.45 ran through but raised the
   frequency by 36 MHz, which the loop deck would not share. The gate
   source now drives through 50 ohm.

Estimated detector load on the tank
   With the pulser replaced by its hold drivers and the Gm and slicer gates
   by the copy that the sampler's dummy carries, the oscillator alone ran
   2.6 MHz slower than with the detector on transistors (typical, vtune
   0.627 V). The trim now adds that shift, measured by short runs with the
   detector on transistors over a window in which both decks only track.

Equilibrium probes placed from the effective instant
   The first equilibrium run aimed its samples at -8 to 8 ps from the crossing, and they landed at
   11.8 to 14.5 ps with charge of one sign. The lock sample sat 14 ps late, where the held voltage
   follows the hold edge slowly, and the trim run's frequency, 2.6 MHz low, moved each later sample
   by 3.3 ps. At slow, hold edges from 45 ps before to 4 ps after the crossing all read -13 to
   -22 ps. The timing runs now move the lock edge by the secant of the held voltage, and the probes
   are placed at the detector's frequency, late ones first.

Lock sample predicted from the DTC bench
   With its edges set from the DTC bench's delay at the code and the timing run's aperture and
   crossings, the burst's lock sample landed 72 ps late of e0 (typical). In the loop the receiver
   and DTC took 24 ps longer at the second reference edge than the bench found at the third, and
   the pulser's hold came 17 ps later after the DTC's slower edge. The held sample so far from the
   crossing made up the rest. The burst now measures its hold edge on an 11 ns run of the loop
   itself and moves it to the crossing plus the hold lag of the timing run.

Record end before the last sample
   The burst stopped 2 ns after its last reference edge, but in the loop
   the sample follows its edge by the receiver, DTC and pulser delay, about
   1.9 ns at typical, so the last held sample lay past the run. The run now
   ends 2.5 ns after the reference path's delay at the largest code.

Wrong sign at the equilibrium
   The burst at typical counted one fault. Its eighth cycle lay 2.36 ps late of the crossing with a
   charge of -0.019 mV, 0.17 ps early of the nearest-pair e0 of 2.53 ps and inside the uncertainty
   of e0, about 0.5 ps with these probes. With the detector on PMOS inputs (commit e2763fc) the
   typical and slow bursts counted none, and the fast one counted one. Its seventh cycle lay
   0.72 ps late of the crossing with a charge of +0.098 mV, 0.28 ps late of the bench's e0 of
   0.44 ps, again inside the uncertainty of e0.

Loop slower than the detector deck (open)
   At the slow corner the loop ran 1.13 MHz below the trimmed deck of the
   oscillator and detector, so after the step its error ran from 4.0 ps
   down to -20.0 ps from e0 over the ten cycles, every charge of the right
   sign. The divider's input and the reference path load the tank more than
   the free deck's estimate of them. The loop's own alignment run can give
   vtune its last correction.

Free-running drift over the burst
   The free oscillator moved by -0.37 MHz at typical and 0.28 MHz at slow over the burst (CI run of
   commit c516f1c, schematic), against the plan's 0.1 MHz, because its samples sat at the nominal
   edges and its onset means and start were off. The means now span whole tank cycles, a secant
   sets the start, the filter's node starts at vtune plus the onset step, and the sampler keeps
   tracking, since a walk with the 1.58 ns hold of commit ade8a24 read -1.25 MHz at fast. The drift
   is now -0.060, -0.053 and -0.014 MHz at fast, typical and slow (schematic, commit e2763fc).

Sampler pull on the tank's phase (open)
   The charge that the sampler shares with the tank as its hold ends moves the tank's phase by an
   amount that depends on the sample's phase. The free oscillator's frequency rose by 0.03 to
   0.05 MHz for each picosecond that the sample lay later with a hold of 1.3 ns (typical and fast),
   and by about 0.13 MHz with the 1.58 ns hold (fast), which ends near a falling crossing. A late
   sample thus speeds the tank up and lies later still. The reconnection should fall near a peak,
   where the shared charge does not move the phase, or the held node should be reset before it.

Cost of the burst
   The bench took 2148 CPU seconds at typical and 2019 at slow, against about 900. ngspice lowers
   trtol from 7 to 1 in a deck with XSPICE devices, and the loop decks now set it back and solve
   with KLU, and the run ends after the tenth correction's Gm pulse. With the static PFD the main
   run took 1010 s at typical (commit e2763fc), and the bench 1724, 1738 and 1841 CPU seconds at
   typical, fast and slow. A 5 ps step brought typical to 1526 s with its figures moved little
   (schematic, commit e2763fc), but fast and slow were not run at 5 ps, so the bench stays at 4 ps.

Lock sample beyond the tank's swing
   At the fast corner the first timing run's nominal edge held -1.08 V, more than the tank's swing,
   so the sample had no effective instant and the bench stopped. That instant is now left
   undefined, the next run puts the hold edge 20 ps after a crossing, and the later ones step the
   edge by the effective instant's error once the held voltage is under half the tank's amplitude.
   Three timing runs served at typical and at fast and four at slow, where four did before at
   typical.

Band chosen on the oscillator bench (fixed in the burst)
   At the fast corner the oscillator bench's band 7 at 0.58 V put the free oscillator with the
   loop's loads at 4729 MHz, and the trim reached only 4786 MHz at 1.02 V, outside the tuning
   points, and the bench stopped. The oscillator bench integrates with xmu = 0.45, which reads
   36 MHz above the loop's trapezoidal step at typical, and its loads are estimates. The burst now
   steps the band on short runs of the free oscillator with the loop's loads, as the settle run
   does, and at fast band 5 was kept at 4778.1 MHz and 0.579 V (schematic, commit 2fa32cf).

Detector charge offset in the loop (open)
   In the burst at typical the Gm still charges as though the sample were early at an error of
   0.4 ps. On the free oscillator with the detector on transistors the net charge changes sign
   between -0.27 and 4.73 ps at typical and between 2.19 and 3.31 ps at slow, against 0.2 to 1 ps
   in the plan, and the late side is weak (0.03 against 0.24 mV of vtune a picosecond at typical).
   That kink pulls the fitted e0 late, to 4.27 ps at typical. The offset and the weak late side
   stay to be fixed in the detector.

Alignment from a sample far from the crossing (fixed in the burst)
   The coarse alignment put the hold edge on the tank crossing, which left the effective instant
   about 25 ps early, where the aperture is 22 to 26 ps against 30 ps at the crossing, so the fine
   step fell about 10 ps short and the settle run at typical started about 0.4 ps from lock, not
   10 ps. The burst now moves its lock edge by the secant of the held voltage until the sample lies
   within 2 ps of a crossing, and an 11 ns loop run sets the hold edge from there, which started
   the lock sample 1.14 ps from e0 at typical and -1.30 ps at slow.

DTC gain preset from two codes
   The settle run preset the gain from the delays to ref_d at codes 0 and 512, and its error over
   the last 32 cycles was a sawtooth of about 4 ps peak to peak that followed the residue. The
   transfer's bow, the pulser and the time step each moved the slope that the loop sees by 0.3 to
   0.8 %. The preset is now the weighted least-squares slope of the hold edge over one period's
   codes, from one deck of 15 codes at the loop's own step with a term for the reference path's
   slow drift. At typical it gives a gain of 1838 against 1849 from the end points.

Free oscillator read over part of a reference period
   The trim's frequency over the last 20 ns swung by up to 1 MHz from one
   capacitance to the next, and 10 ns windows by 1.5 MHz, because the
   sampler loads the tank differently in track and in hold and 20 ns is
   3.1 reference periods. The window is now four whole periods (25.6 ns)
   of a 60 ns run.

Alignment from a sample near the peak
   In a short loop run at typical (schematic), the lock-edge sample of the alignment run held
   1.03 V of a 1.10 V amplitude. Its neighbour a quarter period later, nearer the crossing, set the
   shift, and the run then started 18.2 ps from lock instead of 10 ps. The alignment is now
   repeated once from the shifted start, where the lock-edge sample lies near the crossing. At a
   step of 8 ps the settle run at typical still started 18.3 ps from lock, because moving the
   reference by 4.4 ps moved the first sample by 9.2 ps (next entry).

Time step too coarse for the tank's phase (open)
   With the largest step raised from 6 to 8 ps, the settle run at typical (schematic, behavioural
   oscillator) never pulled in, and lock_error_ps read 30.5 ps. At fast the error slid to -56 ps
   and the analysis stopped at edge 28, and at slow the run slipped a cycle. Trapezoidal
   integration lags the tank by (2 pi f h)^2 / 12, about 1 ps a tank cycle at 8 ps, and the steps
   cut at each switching event change that lag with the sample's phase, so the tank's phase jumped
   by 2 to 5 ps a reference cycle. The step is now 4 ps, which roughly doubles the run's cost.

Phase-domain oscillator for the settle run
   The LC behavioural tank jumped at 8 ps and cost about 90 CPU minutes a corner at 4 ps. The
   settle run now uses a behavioural oscillator that integrates its phase from the fitted frequency
   and drives the tank nodes with its sine, so the loop runs at 8 ps with no integration lag. It is
   fitted at each corner to two runs of the transistor oscillator, which differ from the oscillator
   bench by up to 72 MHz at fast (schematic). Its phase node sits in a 1 S hold at the operating
   point, because a large resistor alone left gmin stepping without a solution.

Start frequency in the loop off the free trim (open)
   A loop run of 16 edges at 4 ps at typical (schematic) corrected smoothly from 8.2 ps, then
   settled near -11 ps with vtune rising by 0.3 mV a cycle. Its first cycles drifted by about
   -3.7 ps a cycle, so the oscillator in the loop ran some 2.5 MHz below the channel, where the
   free trim read -0.33 MHz. The free deck loads the held nodes with an estimate of the Gm and
   slicer gates and drives the hold from its own drivers, while the loop has the pulser, Gm and
   slicer on transistors. The fix to try is a free deck with the detector on transistors.

Start error off 10 ps at the slow and fast corners (fixed in the settle run)
   The settle run started -14.2 ps from the crossing at slow and 6.6 ps at fast instead of 10 ps
   (schematic, commit c7c79d5). Near a trough the held voltage follows the hold edge at about a
   fifth of the tank's slope, so a secant through it missed. The alignment now places the hold edge
   20 ps plus the start error after a rising crossing and corrects from the lock sample of short
   runs. The runs then started 10.07, 10.00 and 9.98 ps from the crossing at typical, slow and fast
   (schematic, blocks of commit 4355e57).

DTC gain of the burst from two codes (fixed)
   In the bursts at typical and fast (commit e2763fc) the sampling error stepped by -4.5 to -5.8 ps
   at each wrap of the residue, because the DTC in the loop delays about 3 % more a code than the
   slope between codes 0 and 512 that set the burst's gain (1870 at typical, 3070 at fast). The
   burst now takes the settle run's gain, the weighted least-squares slope over the codes of one
   period (1839 at typical, 1169 at slow, 3024 at fast). The error after the step then falls by 1.3
   to 3.3 ps a cycle at fast with no step at the wraps (schematic, blocks of commit 4355e57).

DTC deck at the burst's step
   At the fast corner the DTC deck stopped at a 5 ps step with a time step
   too small at 21.14 ns, where the ramp of a reference edge begins, with
   Sparse and with KLU alike, and it ran through at 4.9 ps. Its slope at
   4.9 ps came within 0.05 % of the deck at 12 ps (gain 3022 against 3024,
   code-0 delay 997.2 against 998.1 ps, schematic), so the burst's DTC deck
   runs at the settle run's 12 ps.

Settle window read from the model alone
   With the window placed right after the model's error had come within 2 ps (cycle 7), the settle
   run at slow ended after 39 cycles and read 3.44 ps at cycle 9, still on the fast part of the
   step (schematic, blocks of commit 4355e57). The transistor loop lagged the model by about four
   cycles there, because the model's detector charge (Gm times pulse width times tank amplitude) is
   higher than the loop's. The window now begins at twice the model's settling cycle.

Burst start off e0 after the hold-lag step
   With the gain from the period slope, the bursts started 4.29 ps early of e0 at typical and
   5.39 ps early at slow, against 0.55 and 1.30 ps before. In the loop the sampler lags its hold
   edge by 23.1 and 35.9 ps at typical and slow, not the timing runs' 14.2 and 23.7 ps, so the
   hold-lag step lands some 9 to 12 ps off. A second short loop run now takes the last correction
   from its own lock sample, and the bursts started 1.16, -1.42 and 0.31 ps from e0 at typical,
   slow and fast. A secant through the two runs overshot to 2.36 ps at typical and was not kept.

e0 between the bracketing probes
   The line through the two probe pairs each side of the charge's sign change put e0 at 0.285 ps at
   the fast corner, while the probe at 0.406 ps still pulled vtune up by 0.245 mV, and the burst's
   fifth cycle at 0.529 ps with +0.164 mV counted as a fault. e0 is now interpolated between the
   latest probe that pulls vtune up and the earliest that pulls it down (0.927 ps there), so it
   never contradicts a probe. The line still gives the slope.

Loop's own equilibrium later than the detector deck's (open)
   At typical one cycle after the step lands within half a picosecond of e0 in every run. With a
   single alignment run the sixth cycle lay 0.786 ps from the crossing with +0.094 mV, and with the
   secant start the seventh lay 0.440 ps late of e0 with +0.104 mV, both faults. In the kept runs
   the seventh cycle lies 0.000 ps early of e0 with +0.269 mV, so lock_typical holds by less than
   the uncertainty of e0. The loop's equilibrium lies up to 0.5 ps later than the deck's, whose
   loads differ from the loop's.

Model against the burst (open)
   The burst runs the model's sampled loop on its own figures (detector curve, Gm pulse, filter and
   Kvco). From the burst's own start, the largest difference after the step is 66 % of the step at
   typical, 63 % at slow and 123 % at fast. The transistor loop's error falls by 1 to 2 ps a cycle
   more than its charges explain, as if the oscillator ran 1 to 1.5 MHz below the channel, while
   its start frequency reads only 0.2 to 0.5 MHz low. This is the loop running slower than the
   detector deck (above), and the start must take it out before the comparison can hold 20 %.

Cost of the loop benches on the development machine
   The settle and burst benches unchanged (commit 64a66ba) took 761.5 and 691.2 CPU seconds at
   typical through signoff sim on the development machine, with some ten simulations on its eight
   cores, against 1551 and 1372 s in the clean-clone CI run of commit 7e0a2b9, with the same
   figures to the last digit. The settle deck's 15.9 ms a point matches the estimate for 554
   transistors at 4.05 iterations a point, so the CI run's 30 ms a point came from that machine's
   load. The CPU figures of the two benches below come from that machine.

Cost of the settle run (run length)
   The main run lasted the model's settling to 1 ps plus the 32-cycle window, 69 cycles at typical
   and 77 at fast, because the filter zero's slow undershoot stays above 1 ps for some 30 cycles.
   The window now begins at twice the model's settling to 2 ps, so the run lasts 48, 46 and 52
   cycles at typical, slow and fast, and on the unchanged bench's record at typical the figure
   moves from 1.178 to 2.113 ps. The bench took 509.8, 508.7 and 611.2 CPU seconds at typical, slow
   and fast, against 761.5 s for the unchanged bench at typical on the same machine.

Cost of the burst (DTC deck, cycles before the step, alignment)
   The burst now runs one cycle in lock before the step instead of two, so
   the main run ends after eleven reference cycles (15 035 to 15 358 points
   against 16 411). The DTC deck at 12 ps takes 34 to 38 s against 33 s for
   the two-code deck, and the second alignment run about 45 s. The bench
   took 617.5, 596.8 and 631.4 CPU seconds at typical, slow and fast,
   against 691.2 s for the unchanged bench at typical on the same machine.

Loop benches on the settled servo start
   Started at the servo's settled level, the settle run at fast reads 1.585 ps where it read
   4.71 ps with the sawtooth, and the burst at typical reads 10.35 % against the model with no lock
   fault (settle run of commit 94c8fdf, burst run of commit 9aeb790). Every typical run then failed
   its code-0 check (1.4 ps), and the three benches cost about 1.5 CPU hours a corner. With the DTC
   fix (commit 4a74967) the slow settle run still failed it (below). With the second fix all three
   corners pass, and these benches are in the sign-off from commit bf57b31.

Cost of the loop benches at fast on a machine of the fast kind
   Unchanged (commit 3987c75), the settle bench took 1 097.8 CPU seconds and the burst 1 807.3 at
   fast, and ngspice's tolerances moved the iterations by 3 % at most. A shorter settle run took
   1 022.1 s (commit fed7890), and a shared servo start and a 6 ps step brought the burst to
   1 491.7 s (commit f98bc2a). With the DTC fix the settle bench took 938.4 s at typical (commit
   4a74967) and the burst 1 511.1 s (commit 90e1baa). The burst's two loop runs alone cost about
   900 s, and 14 CPU minutes for the burst and 9 for the settle bench need fewer transistor cycles.

Burst at 6 ps
   At a 6 ps step the burst at fast made a fifth fewer iterations. Against the run at 5 ps its e0
   moved from 1.043 to 0.972 ps, the step's response by at most 0.36 ps a cycle and model_error_pct
   from 31.21 to 33.01 %, with no lock fault and 32.40 mW at both (commit 3987c75 at 5 ps, and
   commit f98bc2a, which shares the servo start, at 6 ps, schematic). At typical it read 7.35 %
   against 8.59 % at 5 ps, with no lock fault and 29.25 mW at both, in 1 511.1 against 1 563.3 CPU
   seconds (commit 90e1baa, and commit 4a74967 at 5 ps).

Loop benches at typical and slow with the DTC fix
   With the DTC fix merged (commit 4a74967) the DTC table's code-0 edges differ by 0.105 ps at
   typical, where the settle run reads 1.437 ps. At slow they differ by 0.719 ps, above the check's
   0.5 ps, so the settle run fails, and its window reads 2.077 ps on its first cycle, because at
   slow the loop came within 2 ps six cycles after the model. The burst at slow fails the same
   check and reads 28.68 % against the model with no lock fault and 25.82 mW, at 1 314.0 CPU
   seconds (commit 704522f). The code-0 spread at slow is the DTC's to fix.

Settle run at 14 ps (recorded attempt)
   With its largest step at 14 ps, the settle run at fast made 26 123 points
   for 46 cycles, about what 12 ps gives, because the truncation error then
   sets the step. Its errors moved by up to 1.14 ps against the run at 12 ps,
   the window read 1.949 against 1.773 ps, and the DTC table's edges at code 0
   differed by 1.06 ps, which failed the run (development run of commit
   fed7890 with the step at 14 ps, schematic). The step stays at 12 ps.

Cost of the loop benches' preparation (recorded attempt)
   The servo's level search, its settling run and the DTC deck took 150 to 190 CPU s. The DTC deck
   now starts at the search's level, and the loop decks start from its end state. At typical
   (signoff sim, schematic) the burst took 1 492 CPU s against 2 028 s, the refspur bench 531
   against 689 s and the model bench 479 against 537 s (commit a74ea26 against 719bbf3). With eight
   lead edges (commit 24326ee) the refspur bench at fast read -40.45 dBc against -40.57, and the
   model bench at slow -46.49 dBc (-47.97 dBc in the CI run of commit bf57b31).

Servo search from the loop benches' start on the dtc bench
   With the search's start at 0.60 and 0.63 V for every bench, the dtc
   bench at slow and -40 C stopped on its first run, because with its ideal
   20 uA bias the replica at 0.60 V tripped after the deck had ended
   (clean-clone CI run of commit e3b1c41, stopped). The dtc bench starts at
   0.70 and 0.74 V again, and only the loop benches, whose bias block puts
   the level near 0.61 V, start at 0.60 and 0.63 V.

Model against the burst at fast (open)
   The unchanged burst at fast reads 31.21 % against the model, with no lock fault (commit 3987c75,
   schematic). Its unstepped run walks from 0.17 to -21.0 ps of e0 over the ten cycles, while the
   start's frequency error reads only -0.566 MHz. With a frequency error of -2.07 MHz in the model,
   recomputed from the same run, the comparison reads 17.7 %. The loop in lock therefore runs about
   1.5 MHz slower than the free and timing runs predict, and the bursts should start from the
   loop's frequency in lock, measured on the loop deck.

Mismatch drawn anew in every deck
   On the refspur bench's mismatch samples at typical the DTC table's code-0 edges differed by
   3.16 ps on sample 1, and the servo drifted 0.40 mV an edge in the loop run of sample 2 (signoff
   sim of commit 1da5827, schematic). The kit draws each device's mismatch in netlist order from
   the run's seed, and each deck held another draw of the reference path. Its blocks now come first
   in the top level and in every deck that holds the DTC, and the same samples read a code-0 spread
   of 0.047 to 0.108 ps and the spur -44.32 dBc at worst (commit 1442a09, schematic).

Logic
-----

Modulus one edge late
   The divider takes its modulus as each count starts, but ``frac_acc`` presents the modulus for
   edge k only at the falling edge after edge k - 1, one edge late. In the first closed runs of the
   logic bench the PFD flagged every modulus change, and the FLL never counted 512 clean cycles on
   a fractional channel. ``pll_ctrl`` now drives the modulus from the carry of the next addition.
   ``frac_acc`` keeps its own output for the loop decks, which judge the tank count and not the
   divider.

Stale PFD state at the FLL's start
   After a divider release the PFD still held the up state left by
   reference edges during the hold. A first divider edge just ahead of a
   reference edge paired the PFD a period apart, and the pump railed vtune
   at 4688 MHz (logic bench, example parameters). The pump now waits five
   edges after the release, and a late flag at +-0.75 T on the third and
   fourth edges releases the divider again.

Re-release that cannot re-centre
   A divider release in tracking lands the divider edge at the divider's
   own delay, so releasing it again on drift cannot bring it back to the
   reference edge. The first lock detector released it every 28 cycles and
   took each landing for a cycle slip. The detector now sorts the edge into
   five zones from both PFD windows and compares the zone before and after
   each release.

Gear shift on sign noise
   With 64-edge trend blocks the gear of ``dtc_cal`` slowed on the sign
   noise between residue wraps, and left the gain 1.07 % off after 12 000
   cycles at 4687 and 4688 MHz. Blocks are now 512 edges, longer than the
   slowest wrap (312).

Gain creeping down on near-integer channels
   ``dtc_cal`` shifted its update arithmetically, which gives -1 for every small negative step and
   0 for a small positive one. On near-integer channels most steps are small, and in the model the
   gain went from 3277 to 2836 in two million cycles at 4687 MHz, and 1.7 % off in 100 us at
   4844 MHz at the fast corner. The magnitude is now shifted and the sign put back, in the RTL and
   its Python copy together, so a small step truncates to zero from either side.

Cycle slip not reported (fixed)
   On the generated typical parameters the cycle_slip case never saw LOCK fall after a jump of one
   period (CI run of commit 2ded7b7), because each release landed the edge in the same zone before
   and after. Tracking now releases the divider once and moves its edge only by single counts of
   mod +- 1, and a zone change that the steps do not explain is a slip. Slips of -1 and +1 period
   are caught on the typical, slow and fast parameters (logic bench, model, commit 45c52aa).

One landing step for a delay beyond a period
   With a single landing step after the release in tracking, every case of the logic bench lost
   lock about 24 cycles after the hand-over (commit f6c12de). The parameter files put the released
   edge 2.1 to 3.6 T_vco late (the divider delay plus its synchroniser), so one step left it late
   and the next look read as a slip. The landing now steps up to six times while the edge stays
   beyond +-0.4 T_vco on the same side (commit 7d90f4c).

Released edge moved by one sample's jitter
   The plant counted a release from the first oscillator edge after the DTC edge, so the jitter of
   that one sample (1.8 to 2.5 ps against an e0 of 0.02 to 1.9 ps) moved the landing by a whole
   period in 22 to 50 % of releases, and the landing cases read a different edge from run to run.
   A release now counts from the first oscillator edge more than half a period after the DTC edge,
   so the sample's jitter no longer picks the edge (logic bench, model, commit 7c6e243).

Slicer trim short of its offset
   On the three corners' parameters the logic bench's offset and calibration cases failed at fast
   with the trim railed at 31 (logic bench, commit 45c52aa), because the half-width trim pair moved
   the threshold only 0.056 ps a code, and code 31 reached -0.83 ps against a threshold of -2.56 ps.
   A DAC share 1.9 times larger gave only 1.55 times the step. The trim pair is now full width, and
   code 31 reaches +1.08 ps at fast (model bench, schematic, commit 5509591).

Cold start on a plant quieter than the model
   The cold start was met at 29.9 to 30.9 us on a plant with 150 fs of reference noise an edge,
   judged by a 256-cycle window stamped at its end, at 27 C at every corner. The parameter files
   give 0.85 ps (CMOS) and 2.09 ps (sine) at typical. The plant now takes the worse of the two, the
   window is 1024 cycles stamped at its centre, and the run is at the corner's temperature. The
   worst channel then reads 31.55, 32.35 and 30.50 us at typical, slow and fast, each with a band
   retry (model, cold start of the model bench on commit 3985ff0, provisional PFD reset delay).

FLL time-out shorter than a retry's settling
   With the time-out at 703 cycles (4.5 us) the retry at 4688 MHz at slow was cut off in band 15
   at 704 cycles, locked in band 14 at 0.48 V near the accept window's edge, and took 35.64 us
   against 32.35 us. A retry after vtmon starts from a vtune rail, and the FLL then settled in up
   to 279 cycles (298 with the divider two periods later) before its 512-cycle count. The
   time-out is 900 cycles, 5.76 us (model, uncommitted trial on commit 3985ff0).

Forced retry that did not happen
   The cold start's forced retry misread the search by one band. At fast and -40 C that band still
   reached the channel inside the accept window, so the loop locked without a retry and the run
   stopped with no figure. The misread now goes to the first slower band that cannot reach the
   channel inside the accept window (model, logic bench on commit 3985ff0).

Logic in the loop decks
   Three things stopped the first co-simulations of ``pll_ctrl`` in the loop decks (commit 218c623).
   ngspice read the wrapper's start mask, a hexadecimal word that began with a letter, as an
   expression, so it is passed in decimal. The settle top had turned ``ref_d`` into a port, so its
   probe is now an ammeter tap. The logic's XSPICE devices lowered trtol to 1 and doubled the
   refspur deck's points (19 025 against 9 295), so it sets trtol back to 7 as the other loop decks do.

Logic started with empty clamp limits
   The wrapper that starts ``pll_ctrl`` in tracking wrote dtc_cal's gain but not the clamp limits
   that the pipelined dtc_cal keeps in registers, which reset at 0, so its first enabled edge
   clamped and the gain jumped to 4000 (Icarus run of the wrapper, commit a06b55e). The wrapper now
   writes those limits and the code path's three-edge pipeline, and a test compares its first 24
   codes and moduli with the accumulator's arithmetic.

Reference spur
--------------

Trim read with the samples off the crossing
   The refspur bench's first trim runs held their samples 14 to 16 ps
   early and read the oscillator about 2 MHz slower than in lock, so the
   run held 10 to 13 ps late. The trim now reads a whole period between
   samples placed within 2 ps of the crossing. A 4 to 16 ps offset remains,
   because the Gm is off in the trims (open); 3 ps more of it moved the
   spur by about 0.1 dB at typical.

Effective instant on the falling side
   Once the hold edge lags its crossing by a quarter period, the nearest
   crossing of the held level that the loop benches' instant search finds
   lies on the falling side, and at slow it read 90 ps while the loop was
   locked at 14 ps. The refspur bench judges lock on the held voltage.

Lock point outside the monitor's window
   One mismatch sample trimmed to 0.99 V on band 9. The trim is now redone
   with the band stepped, and band 8 at 0.74 V gave the same -40.0 dBc.

Sampler kicks above the reference spur limit (open)
   Almost all of the reference spur is the sampler and dummy kicks on the
   tank, a phase step of about 26 mrad at the hold edge and 15 mrad at its
   release (typical, folded by reference period), with the vtune ripple at
   the reference 22 to 32 dB below. The fast corner and two of five
   mismatch samples read -40.0 to -41.3 dBc against -42 dBc.

DTC deck short of one period
   With the servoed DTC one period at N = 30.72 needs 778 to 846 codes, and
   the settle and burst runs at typical stopped at once because their DTC
   deck measured codes only up to 800. The deck's codes now run up to 960.

Loop still settling over the spur window
   In the 24-cycle runs of commit 3987c75 the error rose to 15.7 ps at typical and vtune still
   moved by up to -5.7 mV over the window while the loop settled. The trim had read the first
   reference period, and the tank ran 0.5 to 1.5 MHz faster over every later one. The Gm enabled in
   the trims (commit 472ecb6) still let the error rise to 6 ps at fast. The trim now reads the
   second period, the error stays within -1.8 to 1.5 ps, and the spur reads -40.57, -44.15 and
   -47.97 dBc at fast, typical and slow (commits b8d41a7 and 7854b09, schematic).

Mismatch samples with a code-dependent DTC error
   On mismatch samples 3 to 5 at typical the sampling error steps by up to 11 ps from one cycle to
   the next, and its mean still drifts to -2.5 to -6.5 ps while vtune rises by 1.1 to 3.7 mV over
   the window (commit 7854b09, schematic). The trim reads a single period, whose two samples' pull
   then sets its reading. The DTC table's code-0 edges differ by 0.48 to 7.07 ps on those samples,
   which read -45.62, -47.01 and -44.37 dBc. The cause was the mismatch that the kit drew anew in
   every deck (Mismatch drawn anew in every deck).

Residual drift after the second-period trim (open)
   With the DTC fix merged (commit 4a4326b) the error still drifts by 3 to 4 ps over the 9 cycles
   at fast and typical, while slow stays within 0.2 to 1.5 ps. The trims ended 0.158 and -0.203 MHz
   from the channel, so their tolerance alone does not explain a drift of one sign, and the loop's
   own zero-charge point, not yet measured on this deck, may lie that far from the crossing. The
   spur reads -40.64, -43.79 and -46.84 dBc at fast, typical and slow. The code-0 edges differ by
   0.76 ps at slow at the bench's 8 ps step, and the bench fails its check there.

Cost of the refspur bench (open)
   The bench took 705.1, 579.1 and 573.8 CPU seconds at fast, typical and slow (commit 3987c75),
   269 to 356 s of it in the 24-cycle main run. The run now lasts 9 cycles in lock and reads an
   8-cycle window, and a trim leaves a band after its first run once vtune falls outside vtmon's
   window. The bench then took 422.7, 466.5 and 375.9 s (commits b8d41a7 and 7854b09) and up to
   498.3 s on the five mismatch samples, which misses the 3.5 minutes a run. The servo's level
   search, its settling run and the DTC deck take 170 to 190 s of it and the trims 100 to 150 s.

Hold released near a falling crossing (not kept)
   The sampler shares charge with the tank as its held nodes reconnect at the release and as the
   dummy reconnects at the next hold edge. Without the pulser's 20 fF on release_2 the hold ends
   0.43, 0.57 and 0.92 of a tank cycle after the sample at typical, fast and slow, and the refspur
   bench read -48.14, -51.22 and -43.69 dBc against -43.61, -40.57 and -46.73. The model's charge
   slope, though, went from 1.85 to 2.36 fC/ps at typical (bandwidth_high 6.89 MHz, cold start
   60 us) and from 1.55 to 1.29 at slow (commit 03cc4cc, undone by 19ad2bc, schematic).

Dummy's memory in the held sample (open)
   At the same hold phase the model's detector deck at slow read -156 mV on its -9 ps edge with the
   earlier release against -186 mV before. On the low side of the tank the main switch conducts for
   some 50 ps past the hold edge after the dummy has closed, so the voltage that the dummy kept
   from the last release reaches the held sample. The deck's -9 ps edge follows one at -49 ps, so
   it weighs that memory about four times as a locked loop would. The baseline's charge slopes
   carry it too (model bench at slow and typical, commits 719bbf3 and 03cc4cc, schematic).

Dummy equalized through the track phase (not kept)
   With the release of commit 03cc4cc, an NMOS of 2 um on hold_b and a PMOS of 4 um on hold short
   dummy_p to dummy_n while the main switches track, so the dummy keeps no voltage from the
   release. The refspur bench read -49.21, -45.55 and -46.55 dBc at fast, typical and slow. The
   model's charge slope came to 2.11 fC/ps at typical against 1.85, with bandwidth_high at 6.15 MHz
   and the cold start at 60 us, and to 1.39 against 1.55 at slow, whose rows held. The Gm's charge
   would have to be recentred with it (schematic, sampler not committed).

Dummy closed two gate delays after the main switch (not kept)
   With the earlier release, the dummy's gates were driven through an inv_4 and an inv_8, so that
   the dummy closes after the main switch has opened and opens after it has closed again. On a
   free-running oscillator with the Gm off (typical, schematic), the step at the hold edge grew
   from 14.5 to 44 mrad and the largest harmonic of the phase over a reference period rose from
   -52.1 to -46.9 dBc, because the tank misses the sampler's capacitance between the two switches.
   It was not taken to the refspur bench.

Cheaper refspur trims (not kept)
   The trims of the refspur bench (commits 1bc9832 to 8ebc14f) added a sampler-pull term, stopped
   the later trims early, ran the loop deck in place of the last trim and passed a band's reference
   shift on to the next band. Beside the unchanged bench under the same load the bench took 19.9 %
   less CPU at fast and 11.9 % less at typical, with the spur within 0.08 dB, but 12 % more on the
   first mismatch sample. It saves about 5 of the sign-off's CPU minutes and is not in the product
   yet. The entries below give the details (refspur bench, schematic).

Sampler pull taken too far at typical
   The trim's vtune step now adds 0.04 MHz for each picosecond that the lock sample lies after its
   crossing, fitted at fast (commit 24326ee). At typical it sent the second trim to -0.755 MHz
   against -0.395 MHz without it, at no cost in runs (commit 1bc9832). On mismatch sample 1 at
   typical it cost one trim more, 569.1 CPU s against 506.6 s, and on sample 2 it saved one,
   499.8 s against 549.2 s (commit fd74610 against f95d03b). All are refspur bench runs, schematic.
   The pull stays for now, though its slope differs over the corners and samples.

Loop run after an unplaced trim
   The loop deck ran in place of the next trim once a trim came within 1 MHz, since its first three
   edges are the trim deck's. At fast it followed a trim whose sample lay 8.2 ps off the crossing,
   missed its own lock sample although its frequency was 0.065 MHz off, and was run again after one
   more trim, 857.7 CPU s against 833.5 s (refspur bench, commit 1bc9832, fast, schematic). The
   cause was not found, because the second loop run overwrote the first one's record. The loop run
   now waits for a trim whose sample lies within 2 ps of its crossing (commit fd74610).

Band step restarted the reference shift
   At fast the band-5 trims leave vtune's window, and the band-4 trims
   used to start again from no reference shift. Their first sample lay
   50 ps off the crossing and pulled vtune by 7 mV over the measured
   period, so band 4 took four trims (commit 24326ee). The band-5 shift
   is now passed on, the first band-4 sample lands 11 ps off, and band 4
   needs two trims (refspur bench, commit fd74610, fast, schematic).

Saving at typical measured side by side
   Run alone after the reference runs, the bench at typical took 449.5 CPU
   s against 531.0 s. Run beside the unchanged bench under the same load,
   it took 518.4 s against 588.7 s, a saving of 11.9 %. The trims alone
   therefore miss the 15 % aimed at for typical. The spur read -43.62
   and -43.59 dBc (refspur bench, commits fd74610 and f95d03b, typical,
   schematic).

Settle run at fast with the servoed DTC
   With the servoed DTC the settle run at fast (schematic, signoff sim of the integration tree)
   settled onto a sawtooth of about 3 ps that followed the residue, and its last 32 cycles read
   4.71 ps against 1.44 ps with the earlier DTC. The loop's DTC acts as if about 1.7 % off the gain
   of the settle run's DTC deck, and the servo, with a loop gain of 0.02 to 0.06 a cycle, drifts
   from a start off the loop's equilibrium. On the settled servo start the run at fast reads
   1.70 ps, typical 1.64 ps and slow 2.28 ps (clean-clone CI run of commit bf57b31).

Cold start against the servoed DTC's spread
   The reset gain first assumed a 267 ps full scale (G0 of 3192), while the servoed DTC gives 256.6
   to 260.3 ps at typical, and the model's cold start stayed outside 1 ppm after 60 us at 4687,
   4688 and 4844 MHz (CI run of commit 8659a77). The reset G0 is now 3304, the servoed DTC's
   one-period gain at typical, and the code still spreads -6 to +2 % about it (model, development
   runs). With settled decks and the reset Gm trim at 1, the cold start takes 31.4, 29.9 and
   30.2 us at typical, slow and fast (model, clean-clone CI run of commit bf57b31).

Model
-----

Receiver noise read at the earlier receiver's node
   The jitter budget read the receiver's noise at its first inverter with the input at its mean,
   but the receiver that compares its input with its own mean sits balanced there, away from that
   inverter's trip point. The refbuf and DTC share came out near 3 ps of the 3.13 ps at typical (CI
   run of commit 2ded7b7, model). The jitter is now taken stage by stage at each crossing
   (Sampled-loop bandwidth and jitter by stage) and reads 0.88, 1.07 and 0.73 ps at typical, slow
   and fast with the sine reference (model, clean-clone CI run of commit bf57b31).

Loop bandwidth above 6 MHz
   Kvco at the lock points reaches 180 MHz/V at typical and 189 MHz/V at slow, where the plan
   counted on 100 to 150 MHz/V, and with 2.13 and 1.78 fC/ps of detector charge the model's
   bandwidth reaches 6.41 and 6.27 MHz (CI run of commit 2ded7b7). The per-band Gm trim table or a
   flatter varactor has to take it down. The trim table now resets to trim 1 on every band, 0.85 of
   the charge of trim 2, and the sampled loop's bandwidth reads 4.29 to 5.37 MHz at typical, 3.41
   to 5.30 at slow and 4.08 to 4.90 at fast (model, clean-clone CI run of commit bf57b31).

Slicer trim window after the coil change
   With the 1.07 nH coil the trim's step at slow rose to 0.156 ps a code, and the model bench's
   search at code 31, which opened 1.5 ps either side of 31 estimated steps of 0.11 ps, found its
   threshold beyond that window and stopped (make params at slow, schematic). The estimate is now
   0.125 ps and the window 2.0 ps, which spans 0.06 to 0.19 ps a code in three runs.

Temperature drift case at slow on the corrected tables
   With the slow table of the corrected oscillator bench the logic bench's temperature_drift case
   lost LOCK 1444 cycles into its heating ramp on the 1.1 nH coil and 1968 cycles on the 1.07 nH
   coil (development runs, model plant). At slow the lock band at 4800 MHz drifts by 38 MHz from
   -40 to 125 C and tunes less than that above its lock point. The former tables had hidden it. The
   case is now a listed miss of the logic bench until the temperature hold is mended.

Sample 1 reproduced offline
   The model bench at typical with two mismatch samples (signoff sim of commit 719bbf3, schematic)
   gave -32.69 dBc at 4845 MHz on sample 1 and -36.79 dBc on sample 2, as in the clean-clone CI run
   of bf57b31. The model run offline on sample 1's parameters gives the same -32.69 dBc, with
   dtc_cal at 3205 against a fitted one-period gain of 3172, and still -35.03 dBc at the fitted
   gain. From the reset gain of 3273 dtc_cal falls to 3187 by 24 us and then wanders between 3192
   and 3207 up to 100 us.

Servo settling and the code-0 edges ruled out
   On sample 1's DTC deck the lead edges at code 0 settle within 0.01 ps by
   the eighth edge, and the table's two code-0 edges differ by 0.027 ps.
   The drift term is 2.1 fs an edge and the servo drifts 0.0001 mV an edge,
   each far below the table's error (model bench, commit 719bbf3, typical
   sample 1, schematic).

Slicer offset ruled out
   A constant offset of -1, +1 and +2 ps in dtc_cal's decisions moves the
   gain at 4845 MHz from 3205 to 3201, 3204 and 3216 (model, offline, sample
   1's parameters). The residue change sums to zero over each wrap, so a
   constant bias of the sign cancels to first order.

dtc_cal settles on the wrap step, not on the fitted line
   At 4845 MHz the loop tracks the slow residue ramp and dtc_cal learns almost only at the wraps,
   so it settles where the delay step across a wrap equals the residue step. On sample 1's table
   that end-point gain is 3195 against a fitted 3172, and dtc_cal lands at 3194 to 3205 over four
   dither seeds (-32.69 to -33.58 dBc). On the three nominal tables the two gains agree within 2
   (model, offline). This costs about 2 dB on a table with large INL and nothing on a straight one,
   so it is left as it is.

Bank mismatch drawn once for each bit
   Sample 1's table jumps by -1.51, +3.14 and -1.41 ps beyond one LSB at codes 256, 512 and 768, an
   end-point INL of +2.43 ps with 12.2 LSB of DNL at 512 (model bench, commit 719bbf3, typical
   sample 1, schematic). The kit's cap_cmim draws its spread once for each instance and m copies
   that draw onto every unit, while its MOS models divide theirs by the square root of m. Each DTC
   bit was one cap_cmim with m at its count, so bit 9 carried 23 times the spread of 512 separate
   units. The draws in the deck's netlist predict jumps of -1.54, +2.71 and -1.54 ps.

DTC units split into their own capacitors
   With every unit its own pair of cap_cmim, sample 1's table keeps within 0.92 ps of its end-point
   line with 0.82 LSB of DNL, and the model bench gives -39.94 dBc at worst on the five samples and
   -49.73 dBc nominal (signoff sim of commit 719bbf3 with the units split, typical, schematic). A
   sample's model run then costs 446 s of ngspice analysis against 305 s, most of it in the DTC
   deck and the stage noise decks, so the product takes the strips (DTC bank plates drawn as
   strips), at the present netlist's cost.

Gear shifted before the gain arrived on 4844 MHz (open)
   On sample 4 with split units the spur is -39.94 dBc at 4844 MHz, -45.39 dBc at the fitted gain.
   The reset gain lies 3 % above the fitted 3175, and the residue wraps only every 625 edges, so
   many 512-edge gear blocks hold no wrap, their trend follows the dither, and dtc_cal ends at
   3202. A gear block that closes only once it holds a wrap ends at 3187 and -44.15 dBc, and moves
   none of the ten parameter files the wrong way (model, offline). The RTL's dtc_cal needs the
   change first, because the model follows it bit for bit.

DTC bank plates drawn as strips
   Each plate of a bit is now one strip of the bit's units' area and perimeter (0.57 um wide,
   2.28 um a unit long, less the two extra ends), whose mismatch draw scales with that area as the
   units' sum does, at the cost of the present netlist. On sample 1's DTC deck the steps across the
   carries into bits 8 and 9 fell from -4.88 and +13.20 to +0.89 and +2.67 LSB and the end-point
   INL from 2.43 to 1.08 ps, while the nominal deck at typical moved by -0.015 to -0.024 ps at
   every code (development decks of the model and burst benches rerun with the strips, schematic).

Temperature hold at the slow corner (open)
   Locked at -40 C at 4685 MHz in band 16 at 0.674 V, the oscillator at
   125 C and 1.14 V reaches only 4676 MHz in that band, because its tuning
   flattens above about 0.7 V, so the hold margin is -435 mV (model on the
   oscillator's simulated tuning, CI run of commit 2ded7b7).

Sampled-loop bandwidth and jitter by stage
   With the bandwidth and phase margin taken from the sampled loop's one-period map and the noise
   read stage by stage, the model gave 0.59 ps of jitter with a CMOS reference and 0.93 ps with the
   sine at typical, frac_spur -49.3 dBc at typical and -47.7 dBc at fast, and bandwidth 4.95 to
   6.21 MHz before the detector's gain was lowered (development runs of commit d1f492b, model). The
   bench then failed its code-0 check at typical (1.118 ps) and took 16 minutes at fast, past its
   10-minute time-out, and it is not in the sign-off yet.

Sine run after the settled servo start
   On the integration tree (commit 3987c75) the bench stopped at every corner before its first
   figure, because the DTC deck now refuses a table without two edges at code 0 and the sine run
   asked for codes 384 and 384. Behind that, the sine run looked for the receiver's start line of
   the earlier decks, which the settled start had replaced. The sine run now holds code 0 and
   starts the receiver's coupled node at the settled mean plus the sine's value at time zero.

Code-0 edges of the transfer deck at slow (open)
   With its servo settled, the transfer deck's two code-0 edges still differed by 1.28, 1.25 and
   0.97 ps at fast, typical and slow (development runs of commit ddb070a, schematic). At slow they
   read -1.426 ps after the DTC's first fix (commit 1971f5c) and -0.771 ps after the second (commit
   8cff9f0), and a mismatch sample at typical failed at -0.627 ps (commit 9d93ea1). Later code-0
   edges read -0.038 and -0.008 ps, so the DTC remembers the top code for one edge. The table now
   closes on code 127, which leaves -0.099 ps at slow (clean-clone CI run of commit bf57b31).

Cost of the model bench (open)
   The bench is to cost at most 3 CPU minutes a run, and on commit 3987c75 it spent about 9 minutes
   at fast. The servo's settling now reuses the transfer deck's first 12 cycles and the sine run
   stops after its third edge, after which the fractional spur moved from -48.31 to -49.02 dBc with
   the code-0 change and the other figures little (commit ddb070a). The run still cost 7.1 and
   8.1 CPU minutes at typical and fast on commit 1971f5c, and 5.5 and 7.4 on commit 8cff9f0. Trip
   searches by sweep or bisection took more iterations and were not kept.

Sign-off cost, second round
---------------------------

The entries below were measured against the clean-clone CI run of commit
4bbedb7 (332.4 CPU minutes on a machine of the slower kind), on a machine
loaded by five other benches, so CPU seconds carry about 10 % of load noise
and the transient iterations are the firmer measure. Every figure is from
the schematic.

Sign-off past 75 minutes (fixed)
   The clean-clone CI run of commit 8a08d06 took 79 minutes 50 seconds on 8 cores: the bursts and
   settle runs, dispatched after about 60 shorter runs, ran their decks one after another on cores
   left idle, and the planted fault's three model runs took 16 minutes on three cores. Their
   independent decks now run side by side (sspll/parallel.py) with unchanged figures: 66 minutes
   33 seconds for commit 11e77af, and 72 minutes 0 seconds for e2b2693 on a slower machine.

Sign-off past 75 minutes with a third fault (open)
   The clean-clone CI run of commit ecbf3b7 took 78 minutes 6 seconds on 8 cores. Its spec checks
   took 3622 s, 80 s less than for ca08e17, but the planted faults took about 16.5 minutes where two
   took 10. With the logic fault the sign-off gives each fault two of the eight slots, so the
   loop-filter fault's model run at fast (9.7 minutes on its own) started only when its slow run
   ended. The model bench's reference chain, the longest, is where a repair has to shorten it.

Bench time-outs under three times their run (fixed)
   The time-outs set from the run of commit 8a08d06 and from development runs fell below three
   times the runs of commit e2b2693, on a slower machine: mmd 24 minutes against 11.6, model 45
   against 17.1 with its decks one after another on a full machine, refspur 35 against 14.0. None
   timed out there. Each is now at least three times that run's longest (commit ca08e17), taken
   from the slowest clean-clone run rather than from the fastest.

Loop benches' servo search from each corner's level (kept)
   The search started at 0.60 and 0.63 V at every corner and took 3 runs at typical and 5 at slow
   and fast, 97 runs and 1142 s over the sign-off. It now starts at each corner's level with a
   Newton step along that corner's slope of the linearised error. Typical, slow and fast stop on
   the first run at -0.80, -0.50 and -0.99 ps and the five samples on the second, which makes 35
   runs (search alone, commit 0ce172f). The dtc bench's own search keeps its starts and its 1 ps
   tolerance.

Loop benches' DTC deck with three lead edges at typical and slow (kept)
   In the 25 DTC decks of the CI run the code-0 delay came within 0.05 ps of its later value from
   the fourth edge at typical, slow and the five samples, and from the ninth at fast. The deck now
   leads with three edges at typical and slow and keeps eight at fast. With the search above, the
   refspur bench's search and DTC deck took 24 576 iterations against 38 429 and printed dtc_gain
   3271, dtc_zero_spread_ps 0.135 (0.164) and spur_dbc -43.60 (-43.59). The settle bench read
   1.457 ps (1.472) and the burst 5.52 % (5.48) at typical (commits 84297fd and 3860ad3).

Model's transfer deck with the short lead (not kept)
   Three lead edges read the model's table with DNL 1.54 against 1.46 LSB,
   and the model printed frac_spur_dbc -49.83 against -51.24 dB from the
   same servo level at typical (commit e45d2fd). The model's deck keeps
   eight lead edges, which leaves about 290 s of the sign-off unsaved.

Fewer codes in the DTC decks (not kept)
   Offline on the 25 records, only two 9-code subsets and one 8-code subset
   of the loop benches' 10 codes kept dtc_gain within one count at every
   corner and sample. Dropping 384 and 896 from the model's 14 codes kept
   the INL within 0.022 ps but moved frac_spur_dbc from -50.65 to -52.76 dB
   at typical. Both code sets stay.

The gain register follows where the search stops (open)
   The servo barely pumps for a one-cycle error between about -66 and +47 ps at fast, and at
   typical and slow it stays within 3 uV of the search's level over the DTC deck. The register
   therefore moves by about one count for every picosecond of the search's final error, two counts
   either way within its 2 ps. Sample 2 read 3337 where the old search's stop gave 3339 (DTC deck,
   commit 84297fd). The servo's band of no correction belongs with the whole-period servo.

Replica reset at fast (open)
   At fast the replica's reset leaves 35.6 mV on it after the operating
   point and 18.9 mV after a running cycle, so the first cycle trips about
   118 ps early and the search's level lies 3.2 mV below where the running
   servo stops. The DTC deck then climbs 0.6 mV an edge for six edges,
   which is why fast keeps eight lead edges (servo deck of four cycles,
   commit aff2576). The reset is too short to empty the replica at fast.

Refspur trims (kept in part)
   Once a trim lies within 1 MHz with its sample within 2 ps, the loop deck runs in place of the
   next trim, later trims stop 0.4 ns after the lock read, and a band step keeps the reference
   shift (commit a204e33). The secant is scaled by the oscillator bench's end slope over its chord,
   which saved the fourth trim on sample 2 (commit 1f39931). With both, the bench took 403.3 s at
   typical and 567.0 s at fast against 451.2 and 720.3 s in the CI run, with the spur within
   0.04 dB. A loop run after a steady secant (commit d5c7954) rests on two cases and is not taken.

Mismatch draws differ between decks of one sample (open)
   The kit draws its mismatch per instance with agauss in netlist order under the sample's seed, so
   the free oscillator run, the oscillator bench and the DTC deck, whose decks hold other
   instances, see another mismatch than the loop deck of the same sample. On samples 1 and 2 the
   free estimate put the first refspur trim 9.3 and -32.7 MHz off, against -8.0 MHz at typical
   (refspur bench, CI run of 4bbedb7). The spur is read on the loop deck's own draw, but a gain or
   a start measured on another deck of a sample belongs to a different draw.

Model bench's own decks (kept)
   The receiver's pair keeps its stage-noise deck, and the thirteen later stages share one deck
   that loads the kit once. The slicer is bisected in three runs of three edges in place of two of
   seven, and the alignment, slicer, detector, sine and divider runs end after their last edge.
   Beside the unchanged bench the own decks took 217.7 s against 274.5 s at typical (commit
   76221db), and every printed figure at typical and fast equals the CI run's (commit 359b814). The
   tuning decks stay, because their last crossing still moves the frequency by up to 0.39 MHz.

Dtc bench's repeated runs (kept)
   The end codes' single edges come from the first edge of their two-cycle runs, the one-period run
   gives the nominal supply step, and each run stops 0.1 ns past its edge (the sine's 0.35 ns).
   Every printed figure and the transfer table stayed the same at all six corners, and the bench
   took 9.3 to 10.3 % fewer iterations, 371.6 CPU s against 416.7 s beside the unchanged bench at
   typical (commit 4931165). A sine started at -45 degrees saved 15 % of its deck but moved
   ps_per_mv_sine from -1.436 to -1.413, and was not kept.

Oscillator coverage deck (not changed)
   On the lock band the period still shortens by 0.12 to 0.19 ps a cycle
   across the 1.25 to 2.5 ns window, so a shorter run would move the band
   edges by megahertz, and gmin stepping alone for the operating points
   saved only 4.4 % of the deck.

Shared top level rewritten under a running deck
   In one clean-clone CI run the burst at slow stopped on an unknown subcircuit xpll, because its
   stepped and unstepped decks run side by side and each rewrote pll_top_cosim.spice as the other's
   ngspice read it (commit 455d945). The decks' shared netlists are now written only when their
   text changes, and then renamed into place.

Burst's preparation (not changed)
   Ending the timing, drift and equilibrium runs after their last measured instant saved 1.1 to
   1.2 % with every figure the same (commit 1963c46), too little to carry. Probes closer than a
   reference period moved the hold edge 2.5 to 3.9 ps early, and the free oscillator's cheaper deck
   put e0 at -0.02 ps against 0.806 ps on the loop deck at typical. The stepped and unstepped runs,
   which define model_agreement, take 860 of the bench's 1550 s a corner, and the equilibrium's six
   probes need a reference cycle each.

Settle bench's alignment (kept)
   The probe run is gone. The first alignment run takes the hold delay at the lock edge's code from
   the line through the DTC deck's edges and aims at the typical lag of 16.6 ps behind it, and the
   first correction takes the slope between the run's two samples where they lie 3 ps apart or
   more. Typical now aligns in one run, fast in two and slow in three, against three, four and four
   with the probe. At typical and slow every figure but the cost ones matches the CI run's, and the
   bench took 6.8 and 3.7 % fewer iterations there (commit ed9e5c8).

Settle bench's second fit point from two short runs (not kept)
   Two short runs at both vtunes, started where the long run at the band
   settled, gave the second fit point's frequency within 0.04 MHz of the
   long runs' at typical and 0.09 MHz at fast, but 0.69 MHz off at slow,
   where kvco_mhz_per_v read 177.7 against 174.3 and lock_error_ps 2.198
   against 2.378 (commits 71bb7cc and 9bdb194). The two long runs stay.

Rows still open
---------------

Each item below is on the pending list with its best figure from the
clean-clone CI run of commit d886050 (schematic, the model rows from the
model). The entries above that record the attempts on it are named.

* ref_spur_corners, -40.43 to -40.57 dBc at fast: three recorded attempts
  on the kicks, "Smaller sampler switches and a lower detector gain
  (open)", "Hold released near a falling crossing (not kept)" and "Dummy
  equalized through the track phase (not kept)". The last two reach -49.2
  to -51.2 dBc at fast and -45.6 to -48.1 dBc at typical, but move the
  detector's charge slope at typical by +14 and +28 %, which puts
  bandwidth_high at 6.15 and 6.89 MHz and the cold start at 60 us, so the
  Gm would have to be recentred with them. "Loop still settling over the
  spur window" made the bench read a locked loop, which moved the figure by
  0.15 dB.
* model_agreement, 28.15 % at slow (5.52 % at typical and 13.82 % at fast):
  "Model against the burst (open)", "Loop benches on the settled servo start
  (open)" and "Model against the burst at fast (open)". The last one names the
  loop's frequency in lock as a cause. At slow the equilibrium run's probes
  reach only 5.6 ps above e0 while the step puts the sample 6.2 ps from it, so
  the model reads the step on a curve held flat beyond its last probe.
* The DTC's gain at reset and its full scale over duty: "Whole-period
  servo, first build (open)" with "Pump offset of the servo", and "Whole-period
  servo, second build (open)", which took duty and supply out of the gain
  but left its one-period code moving 6.7 % from -40 to 125 C at typical,
  because the main ramp's gain moves with temperature where its replica's
  does not. The servo in the product still times the high phase.
* The reference path's supply sensitivity, -2.62 ps/mV at slow: "Supply
  sensitivity of the timing logic (open)" and "Quiet rail, first build
  (open)", with three attempts on the receiver with the sine reference.
* The sign-off's cost, 302.0 CPU minutes in the clean-clone CI run of
  commit d886050, about 247 scaled to the machine of the run of commit
  bf57b31 by the unchanged osc and mmd benches:
  "Cost of the loop benches on the development machine", "Cost of the settle
  run (run length)", "Cost of the burst (DTC deck, cycles before the step,
  alignment)", "Settle run at 14 ps (recorded attempt)", "Cost of the refspur
  bench (open)", "Cheaper refspur trims (not kept)", "Cost of the loop
  benches' preparation (recorded attempt)", the model bench's cost entry and
  "Sign-off cost, second round".
