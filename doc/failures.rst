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
   The varactor segments first used the kit's RF transistor model
   (``rfmode=1``), a non-quasi-static model whose internal charge nodes held
   the loop runs at 1.5 ps time steps and 2.6 times the run time. A channel
   transit of about 2.5 ps at 0.15 um is small against the 208 ps period, so
   the quasi-static model serves, and the oscillator rows still hold at every
   corner (Kvco at the lock point moved from 102 to 131 MHz/V to 136 to
   150 MHz/V).

Shorter measurement window
   To cut the oscillator bench's cost, its frequencies were read over 1.0 to
   2.0 ns in place of 1.25 to 2.5 ns. At 125 C (typical, schematic) every
   band stayed within 0.04 % and the overlap within 0.1 %, but at -40 C the
   tank was still settling: fmin moved by -0.11 %, the overlap from 66.78 to
   67.32 % and Kvco from 149.2 to 144.9 MHz/V. Every shorter window tried
   (ending at 2.25 or 2.3 ns) moved the -40 C overlap by 0.4 % or more, so
   the bench keeps its window.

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
   The servo takes the buffered reference's high phase as half a period, so
   its full scale follows the reference's duty. With the servo settled at
   each condition, the full scale at the hold edge lies -23.6 to -17.3 %
   off its design value at 40 % duty and +15.9 to +24.6 % at 60 %, and at
   50 % it spans -4.1 to +4.1 % over VDD -10 mV to +10 mV, against +-2 %.
   These are dtc bench runs at the three corners at -40 and 125 C on commit
   4873a81, schematic:

   ======= ====== ========== ========== ========== =========== ===========
   corner  temp   40 %       50 %       60 %       VDD -10 mV  VDD +10 mV
   ======= ====== ========== ========== ========== =========== ===========
   typical -40 C  -20.65 %   -1.79 %    +17.19 %   -1.99 %     -1.61 %
   typical 125 C  -22.63 %   -2.70 %    +17.07 %   -3.03 %     -2.42 %
   slow    -40 C  -18.23 %   +0.70 %    +19.46 %   +0.55 %     +0.77 %
   slow    125 C  -23.57 %   -3.83 %    +15.92 %   -4.05 %     -3.56 %
   fast    -40 C  -20.72 %   -1.38 %    +17.87 %   -1.55 %     -0.98 %
   fast    125 C  -17.25 %   +3.74 %    +24.58 %   +3.30 %     +4.09 %
   ======= ====== ========== ========== ========== =========== ===========

   Each duty runs at the servo level that the search's runs give for the
   shifted falling edge, and the trip error left there, at most 50 ps, is
   taken out on the ramp current as its share of the high phase. A replica
   timed from one rising edge to the next is the next step.

Supply sensitivity of the timing logic (open)
   With the servo held, the path from the reference pin to the hold edge
   moves by -0.79 to -2.62 ps per mV of VDD with a CMOS reference and -1.08
   to -2.76 ps per mV with the 0.4 V sine, worst at slow and -40 C, where
   the plan asks for 0.5 (same dtc bench runs, with the sampler on the hold
   edge). Taken at ref_d before, the same path read 0.51 to 1.67 and 0.76
   to 1.82 ps per mV, so the pulser adds a share of its own. The gate
   stages in the start path and the comparator's output stages get faster
   as VDD rises. Fewer gates in the timing path are the next step.

Servo dead zone (open)
   The servo's one-cycle map, measured at the search's levels and at 2 % of
   full scale either side, pumps nothing inside +-2 % at every corner and
   temperature end. Runs at 1 and 3 % at typical and -40 C put the late
   edge between 2 and 3 % (0.41 mV a cycle at 3 %). Integrated from 10 %
   either side, the map stops at +1.96 to +2.00 % from above and -2.05 to
   -1.95 % from below at -40 C, and at 125 C both closes end at the same
   edge, -1.95 % at typical, +1.99 % at slow and -2.29 % at fast, because a
   leak of about 1 uV a cycle walks the servo across the zone (same dtc
   bench runs). The full scale can therefore rest anywhere within about
   +-2 % of its settled level, the whole of the plan's budget. Equal
   minimum pulses on both sides of the detector are the next step.

Whole-period servo, first build (open)
   A servo that times a replica of twice the capacitance from one rising
   edge to the next, on every second period, through a reset-delay detector
   of kit flip-flops and a steered pump, took the duty cycle out of the
   gain: with the servo held, 40 to 60 % duty moved the replica's trip by 3
   to 7 ps, at most 0.1 % of gain (dtc bench at typical, commit dd8b52c).
   Its one-period gain still moved from 3147 at -40 C to 3240 at 125 C at
   typical, 2.9 % where the reset gain must hold within +-0.5 %, and a
   static 10 mV on VDD moved the trip by 26 ps. After the operating point
   the code-0 delay moved 7 to 12 ps over three edges, so its two code-0
   edges differed by 1.97 to 4.9 ps, and at fast and -40 C the servo's gain
   per run reached 1.15 and its closes did not converge. The bench cost
   about 30 CPU minutes a corner. It is not in the product yet (dtc bench
   runs of commits 53ba1ed and c9c1b27, schematic).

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
   The second build times a replica of twice the capacitance over whole
   periods, with a 4 pF integrator in place of 1 pF and a reset stack of 16 um
   devices with its select device on the replica. At typical, with the servo
   settled, the full scale moves by at most 0.12 % over 40 to 60 % duty and
   0.14 % over VDD -10 to +10 mV, both closes from +-10 % stop within 0.006 %
   of the settled level, the gain per run is 0.10 to 0.16, the replica rests at
   3.7 to 4.2 mV at the next run and the hold edge moves -1.32 and -1.23 ps/mV,
   as with the product's servo. The one-period code still moves from 900 at -40 C to 960 at
   125 C (gain words 3600 and 3840 against a reset gain of 3304), 6.7 % where
   the reset gain must hold within +-0.5 %, and the full scale lies -11.5 and
   -17.0 % off its design value, so it is not in the product (dtc bench at
   typical, commit e8671b7, schematic).

Whole-period servo at the fast and slow corners (open)
   At fast the same build reads a gain per run of 0.20 at -40 C and 0.13 at
   125 C, where the first build reached 1.15, and a replica rest of 2.9 to
   3.3 mV. Its full scale falls from 224.1 to 208.3 ps between -40 and 125 C
   (-7.1 %), so at 125 C one oscillator period lies beyond code 1023. At slow
   and 125 C it reads a gain of 0.061, a rest of 5.8 mV, a one-period code of
   915 and -13.1 % of full scale. Duty and VDD move the full scale by at most
   0.05 and 0.12 %, and the hold edge moves -0.91 and -0.74 ps/mV at fast and
   -2.24 ps/mV at slow and 125 C. With the servo held, 10 mV of VDD moves the
   trip by 0.3 to 1.3 ps/mV at typical and fast and 3.6 ps/mV at slow and 125 C
   (dtc bench at fast on commit e8671b7 and at slow on f33609a, whose block is
   the same, schematic). Slow at -40 C gave no level (Servo search at slow and -40 C).

Main ramp that its replica does not follow (open)
   With the servo at each end's settled level at typical, the main ramp's step
   from code 0 to code 800 falls from 185.4 to 173.8 ps (-6.3 %) between -40
   and 125 C, while the replica's run stays at 6.47 ns, so the error lies in
   the main ramp's gain, which the replica does not see. Near its trip the main
   ramp rises 16 to 20 % slower than between 0.1 and 0.2 V at -40 C and the
   replica 3 to 6 %, and the main source's drain rises by 53 to 76 mV during
   the 1 ns ramp. Yet a cascode of twice the length on both sources left
   -6.2 %, and 8 pF on the control gate or 4 pF on the cascode gate took only
   0.4 and 0.5 points with the 2 um stack. (Probe decks made from the dtc
   bench's transfer deck at typical on commit e8671b7 and, for the gate
   capacitors, between 719bbf3 and c6c0aec, schematic.) The cause is still
   open; the bank's off units are next.

Replica floor from its own current
   The replica's source stays on through its reset, so the reset stack carries
   its current. A stack of two 2 um devices left the replica at 106 to 109 mV
   at slow and 20 to 23 mV at fast at the next run, and that floor hid about
   four points of the temperature error: the one-period code then moved 761 to
   786 at slow and 810 to 836 at fast (dtc bench on commit 0b91be0) and 758 to
   780 at typical (with a 16.1 um replica, between commits 719bbf3 and
   c6c0aec), all schematic. The 16 um stack empties it to 3 to 6 mV and
   shortens the full scale by about 13 %, which the replica's side must make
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
   The replica at 0.62 and 0.65 V tripped after the deck's end at slow, so the
   search now raises a start by 30 mV until it trips. It then stopped after
   eight runs 3.6 ps short of a still run at -40 C and 1.4 ps short at 125 C
   (commit e8671b7), because the step against the trip error is not monotonic
   near it (0.36 mV a run at +13 ps, 0.15 mV at +50 ps) and the still point
   lies at -49 ps. A slope from the two runs nearest a still step swung across
   that bump and also failed (commit f33609a), and was reverted. The detector's
   pulses near zero error at slow are still to be looked at.

Bench cost of the whole-period servo
   The dtc bench spent 421 and 445 CPU s at -40 and 125 C at typical on commit
   e8671b7, and 431 and 363 s at fast, against 241 and 223 s at typical for the
   half-period servo on commit 719bbf3, on this shared machine under different
   loads. A single-edge deck of each run side by side took 5.5 and 4.0 s; the
   rest is the four kit flip-flops, the pump and the trip runs that go on to
   the second rising edge. The cost is above the present bench's.

Bank and bias gates that remembered the codes
   In the loop benches' DTC deck at typical, the two edges at code 0, one
   at the start of the table and one at its end, differed by 1.40 to 1.42 ps
   with the servo flat to 0.0001 mV an edge (settle and burst runs of commit
   bf67d99, 1.416 ps in the settle run of commit 3987c75). Probed in that
   deck, every bottom plate of a bit that had just been switched off rested
   at -80 to -280 mV before the next edge. The code changes 300 ps after the
   falling edge, while the reset is still emptying the ramp, so the plate
   kept minus half of what was left on the ramp, and its switch leaked it
   back over many cycles. A clear switch on every bottom plate, closed with
   the ramp reset, held the plates within 5 mV and left 0.35 ps. With the
   cascode gate or the comparators' load gate held by an ideal source on
   top of that, the spread fell to 0.15 and 0.26 ps. The cascode gate sat on
   one weak diode, and each ramp, whose length follows the code, kicked it
   by a different amount. Eight such diodes brought typical to 0.12 ps, but
   fast then read 1.85 ps. There the servo rests at the edge of its dead
   zone (late pulses of up to about 20 ps pump nothing, one of 30 ps pumps
   0.3 mV), and through the load gate that both comparators shared the main
   comparator moved the replica's trip by up to 9 ps with the code, so the
   first long code pumped the servo once. The replica comparator now has
   its own load gate, and each load gate has eight diodes, which hold the
   replica's trip within 2.4 ps over the table at fast. The extra bias
   costs 440 uA. The spread is now 0.105 ps at typical and 0.077 ps at fast
   at the settle deck's 12 ps step (settle runs), and 0.086 and 0.029 ps
   in the same deck run by hand at 4.9 ps, all schematic, on commit 3987c75
   with this change. At 5 ps that deck stops on a time step too small at
   21.1 ns at both corners.

Late pulse at every rising edge
   At slow the loop benches' DTC deck read 1.355 ps between its code-0
   edges before the change above and 0.719 ps after it, with the servo
   climbing 0.005 and 0.019 mV an edge (the same deck at slow, 12 ps, run by
   hand and in a settle run). In every cycle after the first, the replica's
   reset dropped trip about 80 ps before phase rose, so the late gate, a NOR
   of the two, gave a 47 ps pulse at every rising edge. The first cycle after
   the operating point, from which the servo search takes its level, starts
   the replica from the supply and has no such pulse, so the settling run
   started 5 mV short of where the pulses balance, and near its level the
   servo pumps too little to get there in a few cycles. Moving the start by
   the running cycle's trip error on the search's slope still left
   0.41 ps, because the pulse was not a trip error. Taking start into the
   late gate as a third input removed the pulse (0.284 ps at slow), but the
   three-input NOR swallowed late pulses up to a trip error of 3 % of full
   scale (dtc bench at typical and -40 C). Phase is now the OR of delay_6 and
   start, which is high over the reset, and the deck reads 0.152 ps at
   typical, 0.259 ps at slow and 0.130 ps at fast with the servo within
   0.015 mV over the table (settle runs, schematic). The same deck run by
   hand at 4.9 ps reads 0.064, 0.266 and 0.061 ps. In the three-input
   build, an ideal source on the main comparator's load gate left 0.175 ps
   and one on the cascode gate 0.240 ps, so most of what is left at slow
   comes from those two gates.

Steps at the carries after the bank and bias changes (open)
   In the dtc bench's transfer deck at slow and -40 C, rerun by hand at
   ref_d with the servo at the same level, the original DTC read 0.50 ps of
   INL and 0.01 to 0.03 LSB of DNL at the carries, and the DTC with the
   bottom-plate clear, the split load gates and the later phase reads
   0.69 ps and 0.18 to 0.25 LSB, the same at every carry (schematic). A
   dummy beside every clear switch, so that each unit carries the same
   junction, gave 0.57 ps and 0.13 to 0.25 LSB, so the switches' ratio is
   not the cause. A uniform 0.05 ps on every step of one code at a carry
   looks like the time step's grid rather than the bank, which a run at a
   smaller step would show. At the hold edge the six dtc bench runs read
   0.63 to 0.78 ps of INL and 0.27 to 0.55 LSB of DNL.

Quiet rail, first build (open)
   A regulator from the bandgap current (20 uA into 23.5 kOhm, a filtered
   0.46 V reference, an amplifier of diode-loaded nodes and a PMOS pass
   device of 24 diode copies with 40 pF of MIM) gives a 0.88 to 0.90 V rail,
   0.05 to 0.08 mV per mV of VDD and -31 dB at 50 MHz over the corners, with
   a monotonic load step (reference path bench, commit af7ea6c). Its load
   regulation is 380 to 470 Ohm, and with the receiver's clock drivers and
   the pulser's sample path on it the path to hold still moved -0.56 ps/mV
   at typical and -1.12 at slow, most of it the DTC on VDD, and the receiver
   with the sine reference reached -0.47 ps/mV at slow and +0.42 at fast
   against its 0.3 share after three attempts. It is not in the product
   yet. On the way, an amplifier supplied from the rail itself collapsed the
   rail on a 2 mA step, a mirror-loaded amplifier on VDD driving the pass
   device rejected only 19 dB, a 1.0 V rail left the pass device 0.14 V at
   slow, a NOR sample edge on the rail slowed ref_d to hold from 302 to
   548 ps, and hold_b on the rail raised the NMOS switches' track
   resistance from 140 Ohm to 1.4 kOhm.

Detector
--------

Slow PMOS-input slicer
   At a 0.6 V common mode the PMOS input pair had too little overdrive and
   took about 1 ns to decide, so the slicer was given an NMOS-input
   StrongARM. The 0.6 V was the detector bench's own tank common mode, not
   the oscillator's, and the slicer is PMOS-input again (see the detector at
   the tank's own common mode below).

Slicer that never decided
   The PMOS-input StrongARM stacked tail, input, latch PMOS and latch NMOS,
   and with thresholds near 0.45 V its outputs hung near 0.5 V for the
   whole 1 ns of ``slk``, following the input linearly within +-40 mV
   (ramp bench of the slicer alone, typical). Nothing read the sign yet, so
   no row showed it. The slicer is now a double-tail comparator, whose
   integrating nodes open the feet of a precharged latch, with no more than
   two devices under each latch PMOS.

Slicer hysteresis from its SR latch
   The NAND latch on the latch outputs loaded them differently with each
   stored sign, and the threshold moved by about 5 mV with the previous
   decision (up and down ramps at typical), 7.5 to 10 mV once the trim was
   added. Each output now drives one inverter in front of a NOR latch, and
   the two ramps give the same threshold within the ramp's 0.4 mV steps.

Offset trims that saturated or kicked
   Trim capacitors on the integrating nodes would have needed 0.05 fF
   steps (27 mV per fF). Switched capacitors on the latch feet saturated
   near +-20 mV whatever their size, because the loaded foot slows the
   decision itself, and widened the undecided band at the slow corner to
   14 mV. Long PMOS sources from the tail kicked the integrating nodes to
   -0.7 V with their channel charge at every ``slk`` edge. The trim now
   moves the gates of a half-size pair beside the inputs.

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
   The detector bench drove its tank at a 0.6 V common mode, but the
   transistor tank sits at 0.455 V, and the held samples near its crossing
   at about 0.37 V once the switches' charge is in. There the NMOS pair of
   the Gm left its tails in triode (sources at 20 to 40 mV). In the burst's
   equilibrium run at typical (schematic) a +168 mV sample gave -0.8 fC and
   a -164 mV one +8.1 fC, so the detector characteristic was kinked
   eightfold at its zero and the one lock fault at typical sat inside the
   uncertainty of e0 (CI run of commit c516f1c). On a static bench the NMOS
   slicer decided wrongly at 3 mV below 0.45 V. Both now have PMOS input
   pairs, which hold 95 uS from 0.25 to 0.55 V in a DC sweep of the Gm at
   typical, and the detector bench drives its tank at 0.455 V. On that bench,
   run by hand at typical on commit ade8a24, the charge is linear within
   10 % over plus and minus 6 ps, with a 1.5 fC offset. All schematic.

Gm pulse during the Gm's recovery
   The Gm pulse began 2 ps after the hold edge, while the Gm was still
   recovering from the tank's full swing in track, and lost about a fifth
   of its charge. Two 40 fF loads on the pulser's start chain now hold the
   pulse off for 0.33 ns at typical (0.5 ns at slow), and the hold lasts
   1.58 ns.

Smaller sampler switches and a lower detector gain (open)
   Shorting the sampler's dummy through the track phase left the hold-edge
   kick at about 24 mrad (refspur trim deck at typical), because the kicks
   come from the switches' own channel and overlap charge. With the
   switches cut from 12/24 um to 4/8 um and the hold capacitors from 20 to
   10 fF, the kicks fell to 13.2 mrad at the hold edge and 4.1 mrad at the
   release, about -53 dBc from the kicks alone. The Gm's output mirrors at
   17 of 20 units, its source mirror's output 8 % narrower against the
   mirror drains' offset, and the slicer's trim gates resting near 0.45 V
   with trim_n 30 mV above trim_p went with it, which lowered the
   detector's charge slope to 0.78 of its value (1.66 fC/ps at typical) and
   put the slicer's code-0 threshold within 3 to 6 trim codes of e0. In the
   clean-clone sign-off run of commit 3f58eb4 the model's bandwidth came to
   4.14 to 4.91 MHz at typical and 4.37 to 5.11 MHz at fast, but the
   refspur bench read -43.99 dBc at typical, -44.90 dBc at fast and
   -41.99 dBc on the fourth mismatch sample at typical, because the loop
   wanders 4 to 20 ps from the crossing within the bench's window once the
   Gm turns on, and the model at slow found no pair of detector charges that
   brackets e0 (schematic). The detector stays as it was. With those
   switches the slicer also left 7 code-0 cycles and 168 trim cycles
   unresolved at 0.95 ns at slow, and the Gm gave 67.7 uS at slow and
   102.1 uS at fast, a spread of about 1.5 that no single trim setting
   holds within 77 to 115 uS.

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
   In the full divider the first CML cell's output swing collapses to
   about 0.17 V, and the second cell, clocked by 0.1 V, never divides. The
   OR latches compare one input against a reference, so they are driven by
   half the swing, and a clock bias at the data common mode (0.86 V at the
   slow corner) squeezes the tail and clock pairs to about 0.17 V each. A
   lower clock bias and wider data pairs did not restore division. The
   chain was replaced by the phase-switching divider below, which has no
   gated logic at the input rate.

Single-phase first cell too slow (replaced)
   A lean redesign with a self-biased input amplifier and five true
   single-phase 2/3 cells (251 transistors) gives 29 and 32 at 5.3 GHz at
   the fast corner and at 4.92 GHz at typical, but its first cell drops
   input cycles at 5.3 GHz at typical and does not toggle at the slow
   corner, where an inverter loaded by its like has a gain of about 1.3 at
   5.3 GHz. Its dynamic nodes also leave the operating point undefined once
   the modulus comes through kit buffers. It was dropped for the
   phase-switching divider below.

Counter net on a divider node
   The first run of the phase-switching divider never divided at the
   input. The inverted output of a counter flip-flop had the name of the
   first divide-by-2's slave output, so a kit cell drove a CML node. The
   counter nets were renamed.

No headroom under the second divide-by-2
   A load resistor shared by both outputs cannot take a CML stage's outputs
   below the source of the pair that drives them, and a source follower came
   out at 0.3 to 0.5 V at the slow corner. Either way the clock pairs of the
   second divide-by-2 left its tails with almost no voltage, and it stopped
   dividing at the slow corner. Every clock and select pair is now driven
   through a fixed drop of 20 uA in 11 kohm, bypassed by a MIM capacitor,
   which sets a common mode of 0.63 to 0.79 V over the corners.

Step after its window
   At 5.3 GHz the select changed about 1.15 input periods after the next
   phase rose, past the one input period in which both phases are high, so
   the selector output lost part of a pulse. The level shift on the select
   loaded the retiming latch with 96 fF, and the selector saw its phases no
   later than the next-phase multiplexer did. The retiming latch now runs at
   240 uA with a small set device, and the selector takes its phases one
   buffer later than the next-phase multiplexer.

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
   Starting the counter in state 0 gave a first period of eight selector
   periods for every modulus and took the mod_0 request twice. State 0 now
   stands for state 1 when P = 7, and the count moves on to state 2. The
   selector then started on phase i, whose first rise came about three
   input periods after the release, and starting it on q brought that to
   about one. It now starts on i with its output held low for one kit
   buffer after the release, so its first rise follows the release at once.

First period too long at the slow corner (open)
   The first output period after the release of rst is 1.5 input periods
   longer than its modulus at the slow corner (mmd bench, schematic), where
   one is allowed, so divider_counts reads 1 there. It is 0.6 long at
   typical and 0.1 at fast, and every later period is exact at all three
   corners. The lag is the path from the release through both dividers, the
   selector, the converter and a kit flip-flop, about one input period
   longer at the slow corner, while the counter and the selector's starting
   state move the first edge only in steps of four and of one input period.
   Three starting states were tried: phase i (about three input periods
   late at typical), phase q (1.1, 1.6 and 2.5 late at fast, typical and
   slow) and phase i with the output held low (0.1, 0.6 and 1.5 late).

First period against the release phase (open)
   The bench releases rst as a high half of the divider's input ends at the
   slow corner, where the first divide-by-2 only just starts, and the first
   rise of phase i then comes about one input period late. Runs of three
   moduli (30, 29, 32) with the release moved later by fractions of an input
   period gave these first periods less their modulus (schematic, three
   moduli per run):

   ======== ======= ======= ======= ======= ======= =======
   corner   -0.1    0       0.1     0.25    0.5     0.75
   ======== ======= ======= ======= ======= ======= =======
   slow     +1.62   +1.52   +0.42   +0.27   -0.95   +3.77
   typical          +0.60           -0.65   -0.90   -1.15
   fast             +0.09           -1.16   -1.41   -1.66
   ======== ======= ======= ======= ======= ======= =======

   Away from that phase the first output edge keeps one place on the input
   grid, so the first period is up to 1.4 input periods short at typical and
   1.9 at fast. At slow two counts also go wrong. At 0.5 the toggle
   flip-flop's input settled 0.8 input periods before its clock, its output
   came 1.1 input periods later than usual, and the next toggle missed its
   setup time, so the first period lost a swallow. At 0.75 the first low
   pulse of the selector output was 1.05 input periods wide, and the
   converter merged it into its neighbours, so a counted edge was lost.

   The spread over the corners comes from the output path. From a rising
   edge of the selector output to div_out takes 3.10 input periods at slow,
   2.21 at typical and 1.68 at fast (the converter 1.29, 0.94 and 0.76, the
   counter flip-flop 1.58, 1.11 and 0.82). The first period already spans
   one input period over the release phase, so it can stay within one
   input period of its modulus at every corner only if this path spreads by
   less than one input period. These changes were tried and dropped (slow
   corner unless named, three moduli):

   - A set device four times wider in the first divide-by-2, which holds it
     at full swing through reset. The heavier rst net moved the start to the
     next input half, and the first period read 2.45 long.
   - A PMOS across the outputs of each second divide-by-2 latch during
     reset, to start them near their running swing. The second divide-by-2
     then decayed to almost no swing, and the first period read 38.56.
   - The second divide-by-2 at the first one's 240 uA and 1.4 kohm. It no
     longer divided cleanly, and no output edge came.
   - The selector started on -q, one input period ahead of i. At the bench's
     phase the first period read 30.52, 29.60 and 29.09 at slow, typical and
     fast, but a quarter of an input period later the counter stepped from
     state 4 to state 7 (20.34), and half a period later it read 33.02.

   The fix needs an output path that spreads by less than one input period,
   for example div_out gated from the converted selector output by a flag set
   one selector period ahead instead of taken from a counter flip-flop, a
   first selector pulse of full width, and more setup time at the toggle
   flip-flop. The bench should then release rst at several phases.

First period at three release phases (open)
   The divider bench now asserts rst again after each run of moduli and
   releases it a quarter and half an input period later in the input's
   phase, with a first period of 30, 32 and 29. With the divider of commit
   99a7dfe (mmd bench, schematic) the first period less its modulus reads
   +0.60, -0.66 and -0.91 at typical, +1.52, +0.28 and +0.05 at slow and
   +0.09, -1.17 and -1.42 at fast, so divider_counts is 0, 1 and 2. Every
   later period is exact. The bench takes 170 to 212 CPU seconds a corner
   on 8413 time points, against 140 to 152 for the single release.

   A divider that starts every stage on the input grid was built and not
   kept. Both latches of the first divide-by-2 were set into one consistent
   state, so that its first edge follows the first input edge after the
   release, and the second divide-by-2 and the selector were set so that
   the selector starts on a phase that is high in reset, whose first counted
   rise is an ordinary one. div_out came from a CML gate on the inverted
   selector output with its own converter, opened by two latches on the
   next phase that hold the counter's state 6. Short runs of the bench's
   deck with a first period of 30 at each phase (schematic) showed three
   effects:

   - The level shifts pass only two thirds of a step at once, because their
     54 fF capacitor works against about 25 fF of clock gates. After a long
     reset the rest came back over about 0.6 ns, the first pulses of the
     second divide-by-2 and of the converter came out short, and the
     converter dropped the first selector pulse. Capacitors of 14 um by
     14 um on the first divider's shift and on the selector output's shift
     removed this.
   - A set device lifts its latch's tail node by about 0.4 V, and after the
     release the node takes about 0.3 input periods to come down, so the
     first transition of the second divide-by-2 lagged by 0.15 to 0.3 input
     periods. Where that transition was the first counted rise, the
     counter's first clock period was 3.1 to 3.7 input periods long at slow,
     and the counter skipped a state or the toggle missed a swallow. The
     first divide-by-2 was therefore released one kit buffer after the rest.
     A 10 kohm RC delay in place of the buffer made the release soft, and
     the first period then read 32.12 for 30 at slow.
     A set device of the second divide-by-2 returned through the clock side
     that is on during reset leaves the tail where it is, and the buffer
     could go. The first divide-by-2 still needs its set on the tail,
     because its input runs during reset, and a release just before its
     input clock fell then left a runt on its output that the second
     divide-by-2 took as an edge (31.83 for 30 at slow, half an input
     period after the bench's first phase). With div_out gated from the
     next phase instead, this variant read -0.02, -0.30 and -0.56 at fast.
   - With every stage on the grid the first period spans exactly one input
     period over the release phase, and the corner moves that span by the
     delay from an input edge to div_out. In the variant with the buffer
     (465 devices, 3.9 mW at slow and 5.7 mW at fast) it read +0.78, +0.52
     and +0.26 at slow and -0.73, -1.02 and -0.28 at fast at the three
     phases, a shift of about 1.1 input periods between the two corners.
     The selector output to div_out alone took 1.43 input periods at slow
     and 0.91 at fast, and the rest lies in the CML chain and the release
     buffer. A kit clock gate on
     the counter clock, enabled by state 7, had taken the counter flip-flop
     off the edge path before, but its converter and gate still took 1.64
     input periods at typical and 2.31 at slow.

   The first period can lie within one input period at every corner and
   phase only if the delay from an input edge to div_out spreads by well
   under one input period, which needs a faster CML to CMOS converter than
   the mirror-loaded stage or a first edge timed without the kit cells.

Dynamic flip-flops in the PFD
   A PFD of 86 transistors, with its own single-phase flip-flops in place
   of the kit's, matched the kit PFD on the pump bench at all three corners
   and cut the loop decks by about a fifth. In the whole loop, though, its
   dynamic nodes left the operating point undefined, and gmin and source
   stepping both failed at typical (schematic, settle deck). The kit
   flip-flop PFD is back. A smaller PFD needs static storage or an
   operating point that the loop decks set.

Flag latch behind its input
   The first static PFD made its windows from inverters of 0.24 to 0.5 um
   length, whose edges took 150 to 200 ps, and fed the flag latch through
   the select gate and the master gate in series. At the clock edge the
   master node was still half-way, the master hold pulled it back, and no
   flag was set below a lag of 240 ps at typical (window sweep,
   schematic). The short tap is now the first inverter after the output,
   so the short window is the latch's own setup time as in the kit PFD,
   and the long tap is one slow stage and a fast inverter further on.

Slave reading the master node
   A slave gate that read the master node itself shared the slave node's
   charge with it as it opened, and flipped a master that had just
   captured. The slave now reads the master inverter, and the flag is the
   slave node, driven by that inverter or by the slave hold at every
   instant.

Static PFD in the loop
   The PFD is now static CMOS of 98 transistors: two arm latches with
   their output gates, a reset gate on the ends of the window chains, and
   two master-slave flag latches with clocked holds. On the pump bench
   (schematic) its pump currents, mismatch and off leakage equal the kit
   PFD's at all three corners, and its reset delay is 425, 582 and 309 ps
   at typical, slow and fast (515, 719 and 377 ps for the kit PFD). The
   bench takes 80, 85 and 81 CPU seconds against 165, 149 and 179, on the
   same 18530 time points. With only ``op`` in place of the transient, the
   settle decks of the CI run of commit c516f1c converge by dynamic gmin
   stepping at every corner, as does the burst deck at typical. The same
   settle deck with the kit PFD at typical converges only after dynamic
   and true gmin stepping have failed twice and source stepping once. The
   first 20 ns of the settle run at typical take 97 CPU seconds against
   119 with the kit PFD, on 2968 and 2964 time points.

Short window at the slow corner (open)
   The pump bench's flag table agrees with the kit PFD's at every corner
   but one entry. At the slow corner the kit PFD's short window lies on the
   bench's 130 ps lag, late set and early not, while the static PFD's lies
   near 139 ps on both sides, so late_lag130_wsel0 reads 0 where the kit
   PFD reads 1. Sweeps of the lag in 10 ps steps, and in 2 ps steps near the
   static PFD's edges and the kit PFD's short one at slow, give the
   smallest lag that sets a flag (schematic).

   ==============  ==========  ==========  ==========
   window, ps      typical     slow        fast
   ==============  ==========  ==========  ==========
   short, kit      90          130, 132    70
   short, static   96          140         68
   long, kit       190, 200    over 260    150
   long, static    194, 192    over 260    140
   ==============  ==========  ==========  ==========

   Where two values are given, late and early differ. A symmetric PFD
   cannot set late and not early at one lag, so matching that entry would
   take a window placed on the lag by chance.

Well leakage of the wider up switch
   At 0.5 mA the up switch must be 24 to 32 um wide to keep the source
   cascode in saturation at vtune 0.75 V and the slow corner. With its well
   on vdd a 32 um switch put 2.7 nA into vtune at 0.25 V (slow, DC sweep).
   In the kit model this leakage comes from the drain edge, about 0.1 nA
   per um and volt of reverse bias at 125 C, so neither a smaller drain, a
   longer channel nor a thick-oxide switch helped. The 24 um switch now sits
   in its own n-well, held about 0.32 V above vtune by a PMOS follower, and
   the pump bench reads 0.79 nA at slow.

Slow well follower
   With 0.6 uA in the well follower, the well lagged each vtune step of the
   pump bench by tens of ns, and the charge it coupled into vtune read as
   6.4 nA of off leakage at typical. The follower now runs at 2.5 uA and the
   bench ramps vtune over 1 ns, and typical reads 0.026 nA.

Gaps at the switch edges
   The aligned edge pair of the pump bench left -40, -61 and -19 fC at
   typical, slow and fast, so the FLL would settle with the divider edge up
   to 122 ps late, outside the lock window of 0.4 T_vco. In each leg one
   edge of a pulse turned both switches off for a moment while the node
   under them charged. The up switch now takes its gate one inverter later,
   so both gaps fall at the start of a pulse, leaving +16, +17 and +24 fC
   (31, 34 and 48 ps with the divider leading).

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

Bias
----

Ideal source in the bandgap core
   A 0 V source from a measurement was left between the collector and base
   of the 8x transistor. It is now a plain diode connection.

Loop benches
------------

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
   The oscillator alone, started from its operating point, ran from 4796.4
   down to 4790.9 MHz over 80 ns (typical, vtune 0.55 V). Started again with
   its varactor, bank plate and buffer coupling nodes at the means of its
   last 20 ns, it drifted just as far. Each of these nodes steps by about
   60 mV within the first nanosecond, as the charge of the nonlinear
   capacitance moves with the swing, and then relaxes to its bias over 30
   to 50 ns, so a node started at its settled mean steps away again. Each
   node now starts at its bias plus the step that the run from the
   operating point showed between 2 and 6 ns, and the oscillator then stays
   within 0.6 MHz over the 87 ns of the burst.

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
   The first equilibrium run aimed its samples at -8 to 8 ps from the
   crossing, and they landed at 11.8 to 14.5 ps with charge of one sign.
   The lock sample that set the placement sat 14 ps late, where the held
   voltage follows the hold edge at about a fifth of the tank's slope, and
   the placement used the trim run's frequency, 2.6 MHz below the
   detector's, which moved each later sample by 3.3 ps. At the slow corner
   the effective instant did not follow the edge at all near the trough:
   hold edges from 45 ps before to 4 ps after the crossing all read -13 to
   -22 ps, because the sampler's track bandwidth delays and shrinks the
   held voltage. The timing runs now move the lock edge by the secant of the
   held voltage towards zero, the probes are placed at the detector's own
   frequency, and the late probes come first, because the net charge at the
   crossing speeds the oscillator up.

Lock sample predicted from the DTC bench
   With its edges set from the DTC bench's delay at the code and the timing
   run's aperture and crossings, the burst's lock sample landed 72 ps late
   of e0 (typical). In the loop the receiver and DTC took 24 ps longer at
   the second reference edge than the bench found at the third, and the
   pulser's hold came 17 ps later after the DTC's slower edge. The held
   sample so far from the crossing made up the rest. The burst now measures
   its hold edge on an 11 ns run of the loop itself and moves it to the
   crossing plus the hold lag of the timing run.

Record end before the last sample
   The burst stopped 2 ns after its last reference edge, but in the loop
   the sample follows its edge by the receiver, DTC and pulser delay, about
   1.9 ns at typical, so the last held sample lay past the run. The run now
   ends 2.5 ns after the reference path's delay at the largest code.

Wrong sign at the equilibrium
   The burst at typical counted one fault. Its eighth cycle lay 2.36 ps late
   of the crossing with a charge of -0.019 mV, early of the bench's e0 of
   4.27 ps and 0.17 ps early of the nearest-pair e0 of 2.53 ps, while the
   burst's own charges change sign between 2.36 and 1.30 ps. The cycle lies
   inside the uncertainty of e0, about 0.5 ps with these probes.

   With the detector on PMOS inputs (commit e2763fc) the typical and slow
   bursts counted none, and the fast one counted one. Its seventh cycle lay
   0.72 ps late of the crossing with a charge of +0.098 mV, 0.28 ps late
   of the bench's e0 of 0.44 ps, while the burst's own charges change sign
   between 0.72 and -5.05 ps. It again lies inside the uncertainty of e0.

Loop slower than the detector deck (open)
   At the slow corner the loop ran 1.13 MHz below the trimmed deck of the
   oscillator and detector, so after the step its error ran from 4.0 ps
   down to -20.0 ps from e0 over the ten cycles, every charge of the right
   sign. The divider's input and the reference path load the tank more than
   the free deck's estimate of them. The loop's own alignment run can give
   vtune its last correction.

Free-running drift over the burst
   Started at bias plus onset step, the free oscillator still moved by
   -0.37 MHz at typical and 0.28 MHz at slow between the first and the last
   two reference periods of the burst's length (CI run of commit c516f1c,
   schematic), above the 0.1 MHz that the plan allows. Three causes made up
   the figure. The free run sampled at the nominal reference edges, so the
   tank phase of each sample moved on by 0.72 of a cycle a period, and the
   frequency over each period moved with it by 0.2 to 0.4 MHz rms, which
   two periods at each end do not average out. The least-squares trend
   through every period was -0.34 MHz at typical and 0.01 MHz at slow. The
   onset means were taken over 4 ns, which is 19.2 tank cycles, while the
   coupling nodes carry the tank's swing, so each read up to 5 mV off, in
   opposite directions on the two sides. At the fast corner the varactor
   gates of one side therefore started 9 mV low and relaxed over the whole
   burst. Last, the onset step grows with the start, since the gates' onset
   moves by only 0.89 to 0.93 of their start, so the single correction
   left 4 to 5 mV.

   The onset means now span whole tank cycles, and a secant through two
   short runs and one more step along its gain set the start. The coupling
   nodes then stay within 0.4 mV of their bias over the burst (fast and
   typical, schematic). A drift run that sampled every period at the
   lock's tank phase, as the DTC does in the loop, still read 0.67 MHz at
   typical, because its gates assumed a frequency 1 MHz off and its samples
   walked by 15 ps (next entry). With its gates at the run's own frequency
   the walk was 4 ps and the drift 0.12 MHz. With the pulser's hold of
   1.58 ns (commit ade8a24) a walk of 0.2 ps a period grew to 2 ps and read
   -1.25 MHz at the fast corner, so the drift run now keeps the sampler
   tracking, and the figure is the least-squares line through the
   reference periods from the lock edge to the last. That read -0.136 MHz
   at fast, because the varactors' charge steps vtune by 1.7 mV at the
   onset and C2 then shares the step with C1 through R1 over some 10 ns.
   The filter's own node now starts at vtune plus that step, and the drift
   was -0.060 MHz at fast, -0.053 MHz at typical and -0.014 MHz at slow
   (schematic, commit e2763fc).

Sampler pull on the tank's phase (open)
   The sampler reconnects to the tank when its hold ends, and the charge
   it then shares moves the tank's phase by an amount that depends on the
   phase of the sample. Over a reference period the free oscillator's
   frequency rose by 0.03 to 0.05 MHz for each picosecond that the sample
   lay later against the crossing with a hold of 1.3 ns (typical and fast),
   and by about 0.13 MHz with the hold of 1.58 ns (fast), which ends 7.6
   tank cycles after the sample, near a falling crossing. A late sample so
   speeds the tank up and lies later still, which the Gm must overcome
   (0.175 mV of vtune a picosecond at typical, about 0.025 MHz a picosecond
   each cycle). The reconnection should fall where the shared charge does
   not move the phase, near a peak, or the held node should be reset
   before it.

Cost of the burst
   The bench took 2148 CPU seconds at typical and 2019 at slow, against
   about 900. Its main run alone, 23733 time points of a deck of 4367
   equations (1061 transistors in the pll), took 1291 s of analysis at
   typical, and the free-running, timing, equilibrium, alignment and DTC
   runs add about 850 s.

   ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, and the
   main run cut its step on 1024 points. The loop decks now set it back and
   solve with KLU, and the run ends after the tenth correction's Gm pulse
   (80.9 ns against 87.9 ns at typical). With the static PFD (3925
   equations) the main run took 20457 points, none rejected, and 1010 s of
   analysis at typical and 999 s at fast (commit e2763fc). The DTC gain
   comes from one deck at the loop's own step, 88 s against about 200 s at
   2 ps for delays within 0.2 ps of them. The band and start runs last 6 to
   15 ns, and the alignment run ends 0.3 ns after the predicted hold edge.
   The bench took 1724 CPU seconds at typical, 1738 at fast and 1841 at
   slow, about 710 to 810 s of them in the 13 to 15 runs before the main
   run.

   At a 5 ps step every run took 16 to 20 % fewer points, the main run
   16411 points and 864 s, and the bench 1526 CPU seconds at typical. Its
   figures moved little: e0 0.694 against 0.758 ps, the drift -0.048
   against -0.053 MHz, the error of each cycle by at most 0.6 ps, each
   charge by at most 0.2 mV, no lock fault and 17.70 mW at both steps
   (typical, schematic, commit e2763fc). The fast and slow corners were
   not run at 5 ps, so the bench stays at 4 ps.

Lock sample beyond the tank's swing
   At the fast corner the first timing run's nominal edge held -1.08 V,
   more than the tank's swing, so the sample had no effective instant and
   the bench stopped. That instant is now left undefined, the next run
   puts the hold edge 20 ps after a crossing, and the later ones step the
   edge by the effective instant's error once the held voltage is under
   half the tank's amplitude. Three timing runs served at typical and at
   fast and four at slow, where four did before at typical.

Band chosen on the oscillator bench (fixed in the burst)
   At the fast corner the oscillator bench's band 7 and vtune of 0.58 V put
   the free oscillator with the loop's loads at 4729 MHz. The trim moved
   vtune to 1.02 V, where it reached only 4786 MHz, outside the tuning
   points, and the bench stopped. The oscillator bench integrates with
   xmu = 0.45, which reads 36 MHz above the loop's trapezoidal step at
   typical, and its loads are estimates. The burst now steps the band on
   short runs of the free oscillator with the loop's loads until the vtune
   it needs lies inside the tracking window, as the settle run does. At
   the fast corner bands 7, 6 and 5 ran at 4730.8, 4753.4 and 4778.1 MHz
   at 0.579 V (schematic, commit 2fa32cf), and band 5 was kept.

Detector charge offset in the loop (open)
   In the burst, the Gm still charges as though the sample were early when
   the error has fallen to 0.4 ps at typical, and the loop heads for an
   equilibrium some picoseconds off the crossing. On the free oscillator
   with the detector on transistors, the Gm's net charge changes sign
   between sampling errors of -0.27 and 4.73 ps at typical and between 2.19
   and 3.31 ps at the slow corner, later than the 0.2 to 1 ps of the plan.
   The characteristic is kinked, about 0.24 mV of vtune step per picosecond
   on the early side and 0.03 mV on the late side at typical, so the late
   correction is weak. The burst now judges each sign against e0, but the
   line through two pairs each side of the sign change that gives e0
   (4.27 ps at typical, 2.95 ps at slow) is pulled late by the kink, and the
   nearest pair alone gives 2.53 and 2.82 ps. The offset and the weak late
   side stay to be fixed in the detector, and the probes should be denser
   near the sign change.

Alignment from a sample far from the crossing (fixed in the burst)
   The coarse alignment puts the hold edge on the tank crossing, which
   leaves the effective instant about 25 ps early and the held sample near
   -0.74 V. The sampler's aperture depends on the signal there, 22 to 26 ps
   against 30 ps at the crossing, so the fine step is about 10 ps short.
   At typical the settle run therefore starts about 0.4 ps from lock rather
   than 10 ps. The coarse step should place the effective instant, not the
   hold edge, on the crossing, or the fine step should repeat once.
   The burst no longer aligns from the held sample. Its timing runs move
   the lock edge by the secant of the held voltage until the sample lies
   within 2 ps of a crossing (0.27 ps at typical, 0.13 ps at slow), and an
   11 ns run of the loop itself then puts the hold edge at the timing
   run's hold lag (14.2 and 23.7 ps) plus e0. The burst's lock sample
   started 1.14 ps from e0 at typical and -1.30 ps at slow. The settle run
   is covered by the note on a sample near the peak.

DTC gain preset from two codes
   The settle run preset the gain from the delays to ref_d at codes 0 and
   512, and its error over the last 32 cycles was a sawtooth of about
   4 ps peak to peak that followed the residue. Three effects each moved
   the slope that the loop sees by 0.3 to 0.8 %: the bow of the transfer
   over one period, the pulser, whose hold edge follows ref_d by about
   1.7 ps more at code 465 than at code 0, and the time step (the slope
   moved by 0.5 % between steps of 10 and 20 ps). The preset is now the
   weighted least-squares slope of the hold edge over the codes of one
   period, from one deck of 15 codes at the loop's own step, with a term
   for the reference path's slow drift of about 0.08 ps an edge. At
   typical it gives a gain of 1838 against 1849 from the end points.

Free oscillator read over part of a reference period
   The trim's frequency over the last 20 ns swung by up to 1 MHz from one
   capacitance to the next, and 10 ns windows by 1.5 MHz, because the
   sampler loads the tank differently in track and in hold and 20 ns is
   3.1 reference periods. The window is now four whole periods (25.6 ns)
   of a 60 ns run.

Alignment from a sample near the peak
   In a short loop run at typical (schematic), the lock-edge sample of the
   alignment run held 1.03 V of a 1.10 V amplitude. Its neighbour a
   quarter period later, nearer the crossing, set the shift, and the run
   then started 18.2 ps from lock instead of 10 ps. The alignment is now
   repeated once from the shifted start, where the lock-edge sample lies
   near the crossing. At a step of 8 ps the settle run at typical still
   started 18.3 ps from lock, because moving the reference by 4.4 ps moved
   the first sample by 9.2 ps (next entry).

Time step too coarse for the tank's phase (open)
   With the largest step raised from 6 to 8 ps to save time, the settle
   run at typical (schematic, behavioural oscillator) never pulled in. Its
   error stayed between 9 and 30 ps for all 58 cycles while vtune fell by
   15 mV, and lock_error_ps read 30.5 ps. At fast the error slid from
   -10 ps to -56 ps, the end of the detector's characteristic near a
   quarter period, and stayed there with the held sample at -1.23 V, so
   the analysis stopped at edge 28. At slow the run started 35.5 ps from
   lock and slipped a cycle (227 ps). The same two runs of the loop deck
   with the Gm off showed the cause. At 8 ps the tank's phase against the
   reference jumped by 2 to 5 ps from one reference cycle to the next and
   both runs drifted to the same phase (hold edge 45 ps after the
   crossing), while at 4 ps the drift was smooth (15 ps a cycle, from the
   trim made at 8 ps). Trapezoidal integration lags the tank by
   (2 pi f h)^2 / 12, about 1 ps a tank cycle at 8 ps, and the steps cut
   by each switching event change that lag, by an amount that depends on
   the sample's phase. The same effect held the free oscillator at
   4801.7 to 4801.8 MHz at typical and at fast while its capacitance moved
   by 0.6 fF, worth 1.1 MHz. At 4 ps the trim at typical moved as the
   capacitance did and ended 0.33 MHz from the channel after three runs.
   The step is now 4 ps, which roughly doubles the run's cost.

Phase-domain oscillator for the settle run
   Neither step served the LC behavioural tank: 8 ps gave the phase jumps
   above, and 4 ps cost about 90 CPU minutes a corner. The settle run now
   uses a behavioural oscillator that integrates its phase from the fitted
   frequency and drives the tank nodes with the sine of that phase, so it
   has no integration lag at any step and the loop runs at 8 ps. It is fitted
   at each corner to two runs of the transistor oscillator alone with the
   loop's tank loads, either side of the vtune that the channel needs. Those
   runs differ from the oscillator bench by 20 MHz at typical, -16 MHz at
   slow and 72 MHz at fast (schematic), so the band steps there first, as
   the sequencer would. The core's phase node sits in a 1 S hold at the
   operating point, because a node held only by a large resistor left
   gmin stepping without a solution.

Start frequency in the loop off the free trim (open)
   A loop run of 16 edges at 4 ps at typical (schematic) corrected
   smoothly from 8.2 ps, then settled near -11 ps with vtune rising by
   0.3 mV a cycle. Its first cycles drifted by about -3.7 ps a cycle, so
   the oscillator in the loop ran some 2.5 MHz below the channel, where
   the free trim read -0.33 MHz. The free deck loads the held nodes with
   an estimate of the Gm and slicer gates and drives the hold from its own
   drivers, while the loop has the pulser, Gm and slicer on transistors.
   Trimming with the detector on transistors in the free deck is the fix
   to try.

Start error off 10 ps at the slow and fast corners (fixed in the settle run)
   The settle run started -14.2 ps from the crossing at slow and 6.6 ps at
   fast instead of 10 ps (schematic, commit c7c79d5). Near a trough the held
   voltage follows the hold edge at about a fifth of the tank's slope, and at
   slow even against it, so a secant through the held voltage missed. The
   alignment now places the hold edge 20 ps plus the start error after a
   rising crossing and then corrects from the lock sample of short runs that
   start as the settling run does. From the second of them on, the
   correction is divided by the instant's move per picosecond of edge between
   the last two runs. In this deck the hold edge follows its instant by 12 to
   14 ps at fast, 17.5 ps at typical and 27 to 30 ps at slow, and the
   instant moved 0.67 ps (slow) and 1.3 to 1.6 ps (fast) for each picosecond
   of edge. The runs started 10.07, 10.00 and 9.98 ps from the crossing at
   typical, slow and fast (schematic, blocks of commit 4355e57).

DTC gain of the burst from two codes (fixed)
   In the bursts at typical and fast (commit e2763fc) the sampling error
   stepped by -4.5 to -5.8 ps at each wrap of the residue, because the DTC
   in the loop delays about 3 % more a code than the slope between codes 0
   and 512 that set the burst's gain (1870 at typical, 3070 at fast). The
   burst now takes the settle run's gain, the weighted least-squares slope
   over the codes of one period (1839 at typical, 1169 at slow, 3024 at
   fast). The error after the step then falls by 1.3 to 3.3 ps a cycle at
   fast with no step at the wraps (schematic, blocks of commit 4355e57).

DTC deck at the burst's step
   At the fast corner the DTC deck stopped at a 5 ps step with a time step
   too small at 21.14 ns, where the ramp of a reference edge begins, with
   Sparse and with KLU alike, and it ran through at 4.9 ps. Its slope at
   4.9 ps came within 0.05 % of the deck at 12 ps (gain 3022 against 3024,
   code-0 delay 997.2 against 998.1 ps, schematic), so the burst's DTC deck
   runs at the settle run's 12 ps.

Settle window read from the model alone
   With the window placed right after the model's error had come within
   2 ps (cycle 7), the settle run at slow ended after 39 cycles and read
   3.44 ps at cycle 9, still on the fast part of the step (schematic, blocks
   of commit 4355e57). The transistor loop lagged the model by about four
   cycles there, because the model's detector charge (Gm times pulse width
   times tank amplitude) is higher than the loop's. The window now begins at
   twice the model's settling cycle.

Burst start off e0 after the hold-lag step
   With the gain from the period slope, the bursts started 4.29 ps early of
   e0 at typical and 5.39 ps early at slow, against 0.55 and 1.30 ps before.
   The loop's sampler lags its hold edge by 23.1 ps at typical and 35.9 ps
   at slow when the sample holds about 0.45 of the amplitude, against the
   14.2 and 23.7 ps of the timing runs, so the hold-lag step from the timing
   run lands some 9 to 12 ps off. A second short run of the loop from the
   corrected start now takes the last correction from its own lock sample,
   and the bursts started 1.16, -1.42 and 0.31 ps from e0 at typical, slow
   and fast. The lag falls to 14.5 ps at -0.14 of the amplitude, so a secant
   through the two runs overshot to 2.36 ps at typical and was not kept.

e0 between the bracketing probes
   The line through the two probe pairs each side of the charge's sign
   change put e0 at 0.285 ps at the fast corner, while the probe at
   0.406 ps still pulled vtune up by 0.245 mV, and the burst's fifth cycle
   at 0.529 ps with +0.164 mV counted as a fault. e0 is now interpolated
   between the latest probe that pulls vtune up and the earliest that pulls
   it down (0.927 ps there), so it never contradicts a probe. The line still
   gives the slope.

Loop's own equilibrium later than the detector deck's (open)
   After the step the error crosses e0 smoothly now, and at typical one
   cycle lands within half a picosecond of it in every run. With a single
   alignment run the sixth cycle lay 0.786 ps from the crossing with
   +0.094 mV of vtune, while the detector deck's probe at 0.728 ps pulled
   vtune down by 0.190 mV, and it counted as a fault against either e0
   (0.274 ps between the bracketing probes, 0.694 ps from the line). With the
   secant start the seventh cycle lay 0.440 ps late of e0 with +0.104 mV, a
   fault again. In the runs that are kept the seventh cycle lies 0.000 ps
   early of e0 with +0.269 mV, so lock_typical holds by less than the
   uncertainty of e0. The loop's equilibrium lies later than the deck's by
   up to 0.5 ps, because the deck loads the tank and the held nodes unlike
   the loop (the divider's input, the reference path, the slicer's kick). e0
   should be measured on the loop itself, or the deck's loads brought closer
   to the loop's.

Model against the burst (open)
   The burst now runs the model's sampled loop on its own figures: the
   detector curve of the equilibrium run (C2 times each probe's vtune
   step), the Gm pulse's delay and width, the filter's design values and
   the oscillator bench's Kvco at the preset band. From the burst's own
   start error and start frequency, the largest difference after the step
   is 66 % of the step at typical, 63 % at slow and 123 % at fast. After the
   step the transistor loop's error falls by 1 to 2 ps a cycle more than its
   charges explain, as if the oscillator ran 1 to 1.5 MHz below the channel,
   while its start frequency reads only 0.2 to 0.5 MHz low over the
   track-only window before the lock edge. This is the loop running slower
   than the detector deck (above), and the start must take it out before the
   comparison can hold 20 %.

Cost of the loop benches on the development machine
   The settle and burst benches unchanged (commit 64a66ba) took 761.5 and
   691.2 CPU seconds at typical through signoff sim on the development
   machine, with some ten simulations sharing its eight cores, against 1551
   and 1372 s in the clean-clone CI run of commit 7e0a2b9, and they gave the
   CI run's figures to the last digit. The settle deck cost 15.9 ms a point
   there, which is the estimate for 554 transistors at its 4.05 iterations a
   point, so the 30 ms a point of the CI run came from that machine's load
   and not from the deck. With the accumulator and the divider replaced by
   fixed sources, 40 ns of the typical deck took 3.72 iterations a point,
   so about 0.3 iterations a point come from the XSPICE events, mostly the
   behavioural divider's clock bridge at twice the oscillator frequency.
   The CPU figures of the two benches below come from that machine.

Cost of the settle run (run length)
   The main run lasted the model's settling to 1 ps plus the 32-cycle
   window, 69 cycles at typical and 77 at fast, because the filter zero's
   slow undershoot (1.5 to 1.9 ps in the model) stays above 1 ps for some 30
   cycles. The window now begins at twice the model's settling to 2 ps, so
   the run lasts 48 cycles at typical, 46 at slow and 52 at fast, and the
   undershoot lies in or just before the window. On the record of the
   unchanged bench at typical, whose first 48 cycles a shorter run repeats
   exactly, the figure moves from 1.178 ps (cycles 39 to 70) to 2.113 ps
   (cycles 17 to 48). The band now steps on 8.8 ns runs read over the
   track-only window, and only the kept band and the second fit point run
   for 52 ns, which saved two long runs at fast. The bench took 509.8,
   508.7 and 611.2 CPU seconds at typical, slow and fast, against 761.5 s
   for the unchanged bench at typical on the same machine, and its main run
   made 111 070 iterations at typical against 157 850.

Cost of the burst (DTC deck, cycles before the step, alignment)
   The burst now runs one cycle in lock before the step instead of two, so
   the main run ends after eleven reference cycles (15 035 to 15 358 points
   against 16 411). The DTC deck at 12 ps takes 34 to 38 s against 33 s for
   the two-code deck, and the second alignment run about 45 s. The bench
   took 617.5, 596.8 and 631.4 CPU seconds at typical, slow and fast,
   against 691.2 s for the unchanged bench at typical on the same machine.

Loop benches on the settled servo start
   Started at the servo's settled level and fitted on a DTC table with code
   0 at both ends, the settle run at fast reads 1.585 ps where it read
   4.71 ps with the sawtooth, and the burst at typical, with e0 taken on its
   own deck (0.889 ps) and the step's response taken as the stepped run less
   an unstepped one, reads 10.35 % against the model with no lock fault
   (settle run of commit 94c8fdf, burst run of commit 9aeb790). Every
   typical run fails its code-0 check (1.4 ps, see the reference path), and
   the three loop benches cost about 1.5 CPU hours a corner on the grown
   decks, so they are not in the sign-off yet. With the DTC fix (commit
   4a74967) the typical runs pass the code-0 check and the slow settle run
   fails it (below). With the DTC's second fix all three corners pass it, and these
   benches are in the sign-off from commit bf57b31.

Cost of the loop benches at fast on a machine of the fast kind
   Unchanged (commit 3987c75), the settle bench took 1 097.8 CPU seconds and
   the burst 1 807.3 at fast through signoff sim, with up to six other
   simulations on the eight cores. The settle run's main deck made 29 668
   points at 4.13 iterations a point in 710.7 s, 24 ms a point, of which
   649 s went to device evaluation. Its preparation cost 387 s: 92 s for the
   two fit points of the transistor oscillator, about 100 s for the probe and
   three alignment runs of the loop deck, 106 s for the servo search, the servo
   start and the DTC table, and 25 s for the band runs. The burst's stepped and
   unstepped runs made 15 036 and 15 034 points in 498 and 462 s, its
   equilibrium run 10 121 points in 351 s and its alignment 1 869 points in
   70 s, 31 to 36 ms a point, and its preparation cost about 430 s, 96 s of it
   a second servo start at 5 ps. ngspice's tolerances are no lever here: on
   the settle deck's alignment run, abstol 1e-10, vntol 1e-4 or reltol 3e-3
   changed the iterations by 3 % at most.

   The settle run now ends four cycles after the model's settling plus the
   window (46 cycles at fast, against 52). At fast it then read 1.773 ps, as
   the record of the longer run gives for those cycles, and the bench took 1
   022.1 CPU seconds, its main run 26 360 points and 108 810 iterations in
   625.9 s (commit fed7890). The burst's loop decks share the DTC deck's servo
   start, which saves the run of 96 s, and run at 6 ps (next entry). At fast
   the burst then took 1 491.7 CPU seconds, with 311 991 iterations over all
   its runs against 395 200 (commit f98bc2a with the step at 6 ps). With the
   DTC fix merged the settle bench took 938.4 s at typical and 799.9 s at slow
   (commit 4a74967), and the burst 1 511.1 s at typical (commit 90e1baa). The
   two loop runs of the burst alone cost about 900 s, so neither 14 CPU
   minutes for the burst nor 9 for the settle bench can be had on these decks
   without fewer transistor cycles.

Burst at 6 ps
   At a 6 ps step the burst at fast made a fifth fewer iterations. Against the
   run at 5 ps its e0 moved from 1.043 to 0.972 ps, the step's response by at
   most 0.36 ps a cycle and model_error_pct from 31.21 to 33.01 %, with no lock
   fault and 32.40 mW at both (commit 3987c75 at 5 ps, and commit f98bc2a,
   which shares the servo start, at 6 ps, schematic). At typical it read
   7.35 % against 8.59 % at 5 ps, with the step's response within 0.12 ps a
   cycle, no lock fault and 29.25 mW at both, and 1 511.1 against 1 563.3 CPU
   seconds (commit 90e1baa, and commit 4a74967 at 5 ps).

Loop benches at typical and slow with the DTC fix
   With the DTC fix merged (commit 4a74967) the DTC table's edges at code 0
   differ by 0.105 ps at typical, and the settle run reads 1.437 ps there.
   At slow they differ by 0.719 ps, above the 0.5 ps of the check, so the
   settle run fails although its window reads 2.077 ps, the first cycle of
   the window, because at slow the loop came within 2 ps six cycles after the
   model. Cycles 16 to 44 of the same record read 1.636 ps at most. The
   burst at slow fails the same check (0.719 ps) and reads 28.68 % against
   the model with no lock fault and 25.82 mW, at 1 314.0 CPU seconds (commit
   704522f). The code-0 spread at slow is the DTC's to fix.

Settle run at 14 ps (recorded attempt)
   With its largest step at 14 ps, the settle run at fast made 26 123 points
   for 46 cycles, about what 12 ps gives, because the truncation error then
   sets the step. Its errors moved by up to 1.14 ps against the run at 12 ps,
   the window read 1.949 against 1.773 ps, and the DTC table's edges at code 0
   differed by 1.06 ps, which failed the run (development run of commit
   fed7890 with the step at 14 ps, schematic). The step stays at 12 ps.

Cost of the loop benches' preparation (recorded attempt)
   In every run of the settle, burst and refspur benches the servo's level
   search (five one-cycle runs from 0.70 and 0.74 V, where the level at
   typical is 0.608 V), its 12-cycle settling run and the DTC deck took 150
   to 190 CPU s, and the presets six runs of the oscillator bench, five of
   them for the band's binary search. The DTC deck now starts at the
   search's level and settles over eight code-0 edges of its own, and the
   loop decks start from the state that it ends with. From the search's
   level the servo moved 3 uV over the whole deck and the code-0 delay
   settled within 0.04 ps after three edges at typical. The search starts
   at 0.60 and 0.63 V and stops at 2 ps for the loop benches, three or four
   runs. The presets check the model table's band and its two neighbours
   at 0.6 V in one run of the oscillator bench and fall back on the binary
   search when the guess misses. The refspur bench's DTC deck and servo
   start run at 12 ps like the burst's, and the burst runs at 8 ps, the
   refspur bench's step. At typical, on a machine loaded to 5 to 7 of its 8
   cores (signoff sim, schematic), the burst took 1 492 CPU s against
   2 028 s at 6 ps with the old preparation (commit 719bbf3). It read
   6.17 % against the model where it read 7.66 %, a step error of 9.67
   against 9.47 ps, an end error of -5.82 against -5.65 ps and an unstepped
   span of 8.75 against 8.17 ps, with no lock fault and 29.215 against
   29.217 mW, and the DTC gain of 3270 at both. The refspur bench took 531
   against 689 s and the model bench 479 against 537 s, and the settle run
   read 1.621 ps at 1 131 s (commit a74ea26, with twelve lead edges). With
   eight (commit 24326ee) the model bench at slow read a code-0 change of
   -0.097 ps, 61.29 degrees and -46.49 dBc (61.3 degrees and -47.97 dBc in
   the CI run of commit bf57b31), and the refspur bench at fast -40.45 dBc
   against -40.57, with the table's code-0 edges within 0.072 ps and four
   trim runs.

Servo search from the loop benches' start on the dtc bench
   With the search's start at 0.60 and 0.63 V for every bench, the dtc
   bench at slow and -40 C stopped on its first run, because with its ideal
   20 uA bias the replica at 0.60 V tripped after the deck had ended
   (clean-clone CI run of commit e3b1c41, stopped). The dtc bench starts at
   0.70 and 0.74 V again, and only the loop benches, whose bias block puts
   the level near 0.61 V, start at 0.60 and 0.63 V.

Model against the burst at fast (open)
   The unchanged burst at fast reads 31.21 % against the model, with no lock
   fault (commit 3987c75, schematic). Its unstepped run walks from 0.17 to
   -21.0 ps of e0 over the ten cycles, about 2.1 ps a cycle, into the
   detector's flat part below -14 ps (3.35 mV of vtune a cycle), while the
   start's frequency error over the track-only window reads -0.566 MHz, worth
   0.75 ps a cycle. The model, run from that start, stays within 5.4 ps of e0
   and answers the step linearly, while the stepped run's response stalls
   near 6.3 ps. Recomputed from the same run's probes and records with a
   frequency error of -2.07 MHz, the model's unstepped run ends at -21.2 ps
   and the comparison reads 17.7 %. The loop in lock therefore runs about
   1.5 MHz slower than the free and timing runs predict, the loop running
   slower than the detector deck (above) seen now at fast. The bursts should
   start from the loop's own frequency in lock, measured on the loop deck
   before them.

Mismatch drawn anew in every deck
   On the refspur bench's mismatch samples at typical the DTC table's edges
   at code 0 differed by 3.16 ps on sample 1, and the servo drifted 0.40 and
   0.19 mV an edge in the loop runs of samples 2 and 3, while every nominal
   run held (signoff sim of commit 1da5827, schematic). The kit draws each
   device's mismatch in netlist order from the run's seed, so the servo
   search, its settling run, the DTC deck and the loop deck each held
   another draw of the reference path, and a start or a gain taken on one
   did not fit the next. The reference path's blocks (bias, quiet rail,
   receiver, code buffers, DTC, pulser) now come first, in one order, in
   the top level and in every deck that holds the DTC. The same samples then
   read a code-0 spread of 0.047 to 0.108 ps and a servo drift of 0.0001 mV
   an edge, and the spur -44.32 dBc at worst (commit 1442a09, schematic).

Logic
-----

Modulus one edge late
   The divider takes its modulus as each count starts, but ``frac_acc``
   presents the modulus for edge k only at the falling edge after edge
   k - 1, one edge late. In the first closed runs of the logic bench the
   PFD flagged every modulus change, and the FLL never counted 512 clean
   cycles on a fractional channel. ``pll_ctrl`` now drives the modulus from
   the carry of the next addition. ``frac_acc`` keeps its own output for the
   loop decks, which judge the tank count and not the divider.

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
   ``dtc_cal`` shifted its update arithmetically, which gives -1 for every
   small negative step and 0 for a small positive one. On near-integer
   channels most steps are small, and in the model the gain went from 3277
   to 2836 in two million cycles at 4687 MHz, and 1.7 % off in 100 us at
   4844 MHz at the fast corner. The magnitude is now shifted and the sign
   put back, in the RTL and its Python copy together, so a small step
   truncates to zero from either side.

Cycle slip not reported (open)
   On the generated typical parameters, whose divider delay is -90 ps, the
   logic bench's cycle_slip case never saw LOCK fall after the oscillator's
   phase jumped by one period (CI run of commit 2ded7b7). On the
   hand-written example parameters, with a delay of +150 ps, the slip was
   caught after 35 cycles. The five-zone test in the lock detector has to be
   checked against an edge that sits near the +-0.4 T boundary after each
   release.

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
   In the 24-cycle runs of commit 3987c75 the sampling error rose from the
   crossing to 9 ps at fast, 15.7 ps at typical and 8 ps at slow within 6
   to 12 cycles and then fell slowly, and vtune still moved by -1.3, -5.7
   and -4.0 mV over the 18-cycle window, so the figure was that of a loop
   still settling. The trim had read the oscillator over the first
   reference period, and the tank ran 0.5 to 1.5 MHz faster over every
   later one (hold edge to hold edge at typical, 0.10 MHz over the first
   period against 1.61 MHz over the second), with the first sample up to
   6 ps off the crossing. Enabling the Gm before edge 0 in the trims as
   well was a recorded attempt (commit 472ecb6): at fast the error still
   rose to 6 ps and vtune fell by 2.2 mV over the window. Some of the
   settling leaked into the fit: with Legendre terms of order 2 and 3 beside
   the line, the same records read 0.35 dB lower at typical, 0.2 dB at slow
   and 0.1 dB at fast over the bench's window. More of it came from where
   the sample sits, because the kicks depend on it. On six-cycle windows of
   those records the spur rose by 0.15 dB for each picosecond of mean error at
   slow (-47.5 dBc on the first cycles, -46.4 dBc at 7.8 ps), fell by
   0.06 dB a picosecond at typical and rose by 0.02 dB at fast. The trim
   now reads the second period, which ends at the lock sample, and the
   lock edge moves to edge 2. The error then stays within -0.6 to 1.5 ps
   at fast, -0.8 to 0.7 ps at typical and -0.5 to -1.8 ps at slow, vtune
   moves by -0.37, 0.12 and 1.15 mV over the window, and the spur reads
   -40.57, -44.15 and -47.97 dBc (-40.42, -44.24 and -46.37 dBc before).
   The move at slow is the 0.15 dB a picosecond above for samples 9 ps
   earlier (commits b8d41a7 and 7854b09, which differ in a comment,
   schematic). On the five mismatch samples at typical the 24-cycle bench
   left the loop 11 to 17 ps late on samples 1, 2, 4 and 5, with vtune
   falling by 3.4 to 8.9 mV over the window, and on samples 2 and 4 the
   spur fell by 0.22 dB for each picosecond later over six-cycle windows.
   The samples read -45.40, -43.89, -45.62, -47.01 and -44.37 dBc against
   -45.35, -44.71, -45.88, -49.24 and -44.90 dBc before.

Mismatch samples with a code-dependent DTC error
   On mismatch samples 3 to 5 at typical the sampling error steps by up to
   11 ps from one cycle to the next (spread 7.3 to 12.5 ps), and its mean
   still drifts to -2.5 to -6.5 ps while vtune rises by 1.1 to 3.7 mV over
   the window (commit 7854b09, schematic). The trim reads a single period,
   and with errors of that size the sampler's pull at that period's two
   samples sets its reading. The DTC table's code-0 edges differ by 0.48 to
   7.07 ps on those samples. The fitted settling spans 0.3 to 1.25 ps
   there, and the spur reads -45.62, -47.01 and -44.37 dBc. Samples 1 and 2
   stay within 2.9 ps of the crossing with vtune within 0.52 mV and read
   -45.40 and -43.89 dBc.
   The cause was the mismatch that the kit drew anew in every deck (Mismatch
   drawn anew in every deck).

Residual drift after the second-period trim (open)
   With the DTC fix merged (commit 4a4326b) the error still drifts by 3 to
   4 ps over the 9 cycles at fast and typical, from 0.44 to -2.95 ps at
   fast and from 0.0 to -3.7 ps at typical, with vtune rising by 0.85 and
   1.29 mV, while slow stays within 0.2 to 1.5 ps. The trims ended 0.158
   and -0.203 MHz from the channel, of either sign, so the trim's 0.3 MHz
   tolerance alone does not explain a drift of one sign. The loop's own
   zero-charge point may lie that far from the crossing, and it has not
   been measured on this deck. The fitted settling spans 0.15, 0.50 and
   0.68 ps, and the spur reads -40.64, -43.79 and -46.84 dBc at fast,
   typical and slow (cpu_s 504.0, 415.8 and 345.0). The DTC table's code-0
   edges agree within 0.048 and 0.080 ps at fast and typical, but differ
   by 0.76 ps at slow at the bench's 8 ps step, so the bench still fails
   its own check there. The spur at slow moved from -47.97 to -46.84 dBc
   with the DTC fix alone.

Cost of the refspur bench (open)
   The bench took 705.1, 579.1 and 573.8 CPU seconds at fast, typical and
   slow (commit 3987c75). Its main run of 24 cycles took 269 to 356 s, and
   at fast three trim runs went to a band whose vtune lay outside vtmon's
   window. The run now lasts 9 cycles in lock after a period of start-up
   and reads an 8-cycle window, and a trim leaves a band after its first
   run once vtune falls outside the window, but each trim run holds three
   edges. The bench then took 422.7, 466.5 and 375.9 s (commits b8d41a7
   and 7854b09) and 431.8 to 498.3 s on the five mismatch samples, with
   its main run at 9 292 to 10 319 points against 20 749 to 22 974. That
   misses the 3.5 minutes a run. The servo's level search, its settling
   run and the DTC deck take 170 to 190 s of it and the trims 100 to
   150 s.

Hold released near a falling crossing (not kept)
   The sampler shares charge with the tank as its held nodes reconnect at
   the release and as the dummy, which keeps the tank's voltage of the
   release, reconnects at the next hold edge. Without the pulser's 20 fF on
   release_2 the hold ends 0.43, 0.57 and 0.92 of a tank cycle after the
   sample at typical, fast and slow, against 0.85 and 0.83 at typical and
   fast. The refspur bench read -48.14, -51.22 and -43.69 dBc (cpu_s 648.5,
   868.4, 749.7) against -43.61, -40.57 and -46.73, but the model's charge
   slope went from 1.85 to 2.36 fC/ps at typical (bandwidth_high 6.89 MHz,
   cold start 60 us) and from 1.55 to 1.29 at slow (commit 03cc4cc,
   undone by 19ad2bc, schematic).

Dummy's memory in the held sample (open)
   At the same hold phase the model's detector deck at slow read -156 mV on
   its -9 ps edge with the earlier release against -186 mV before. On the
   low side of the tank the main switch conducts for some 50 ps past the
   hold edge while the dummy has already closed, so the voltage that the
   dummy kept from the last release reaches the held sample. The deck's
   -9 ps edge follows one at -49 ps, so it weighs that memory about four
   times as a locked loop would, and the memory's sign follows the tank's
   slope at the release. The baseline's charge slopes carry it too (model
   bench at slow and typical, commits 719bbf3 and 03cc4cc, schematic).

Dummy equalized through the track phase (not kept)
   With the release of commit 03cc4cc, an NMOS of 2 um on hold_b and a
   PMOS of 4 um on hold short dummy_p to dummy_n while the main switches
   track, so the dummy keeps no voltage from the release. The refspur bench
   read -49.21, -45.55 and -46.55 dBc at fast, typical and slow (cpu_s
   805.3, 609.2, 679.1). The model's charge slope came to 2.11 fC/ps at
   typical against 1.85, with bandwidth_high at 6.15 MHz and the cold start
   at 60 us (cpu_s 470.7), and to 1.39 against 1.55 at slow, whose rows held
   (3.07 to 4.75 MHz, 61.8 deg, cpu_s 544.9). The Gm's charge would have to
   be recentred with it (schematic, sampler not committed).

Dummy closed two gate delays after the main switch (not kept)
   With the earlier release, the dummy's gates were driven through an inv_4
   and an inv_8 of the sampler's own, so that the dummy closes after the
   main switch has opened and opens after it has closed again. On a
   free-running oscillator with the detector on transistors and the Gm off
   (typical, schematic), the step at the hold edge grew from 14.5 to
   44 mrad while the one at the release fell from 26.5 to -6 mrad, and the
   largest harmonic of the phase over a reference period rose from -52.1 to
   -46.9 dBc: the tank misses the sampler's capacitance between the two
   switches. Not taken to the refspur bench.

Cheaper refspur trims (not kept)
   The trims of the refspur bench (commits 1bc9832 to 8ebc14f) added a
   sampler-pull term to the vtune step, stopped the later trims 0.4 ns after
   the lock sample, ran the loop deck in place of the last trim once a trim
   came within 1 MHz with its sample within 2 ps, and passed a band's
   reference shift on to the next band. The bench took 19.9 % less CPU at
   fast and 11.9 % less at typical beside the unchanged bench under the same
   load, with the spur within 0.08 dB, but 12 % more on the first mismatch
   sample, where the pull cost a trim. It saves about 5 of the sign-off's
   CPU minutes, so it is not in the product yet; the entries below give the
   details (refspur bench, schematic).

Sampler pull taken too far at typical
   The trim's vtune step now adds 0.04 MHz for every picosecond that the
   lock sample lies after its crossing, a slope fitted on three trim runs
   at fast (commit 24326ee). At typical the first trim's sample lay 13 ps
   late, and the second trim landed at -0.755 MHz against -0.395 MHz
   without the pull (refspur bench, commit 1bc9832, typical, schematic).
   It cost no run there, because the next run was near enough either way.
   At fast the pull put the second trim of band 4 at 0.118 MHz and 0.2 ps,
   so that run passed (commit fd74610). On mismatch sample 1 at typical a
   sample 11.7 ps late sent the third trim to -0.353 MHz and 2.6 ps, where
   the unchanged bench passed at 0.154 MHz, so that sample took one trim
   more and 569.1 CPU s against 506.6 s. On sample 2 the pull let the
   loop run follow the third trim and saved a trim, 499.8 s against
   549.2 s (refspur bench, commit fd74610 against f95d03b, typical samples
   1 and 2, schematic). The pull stays in the bench for now. Its slope is
   not the same over the corners and samples, and a run with it set to
   zero was stopped unfinished.

Loop run after an unplaced trim
   The loop deck ran in place of the next trim once a trim came within
   1 MHz, since its first three edges are the trim deck's. At fast it
   followed a trim whose sample lay 8.2 ps off the crossing, missed its
   own lock sample although its frequency was 0.065 MHz off, and was run
   again after one more trim. The bench took 857.7 CPU s against 833.5 s
   (refspur bench, commit 1bc9832, fast, schematic). The cause of the miss
   was not found, because the second loop run overwrote the first one's
   record. The loop run now waits for a trim whose sample lies within 2 ps
   of its crossing (commit fd74610).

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
   With the servoed DTC the settle run at fast (schematic, signoff sim of
   the integration tree) settled onto a sawtooth of about 3 ps that rises
   over each wrap of the residue, and its last 32 cycles read 4.71 ps,
   against 1.44 ps with the earlier DTC. The loop's DTC acts as if about
   1.7 % off the gain that the settle run measured on its DTC deck, and the
   model's spur at fast with the fitted gain (-28.9 dBc) points the same
   way. The servo starts at the level found on its own deck and has a loop
   gain of only 0.02 to 0.06 a cycle, so a start off the loop's own
   equilibrium would still drift over the run. Typical and slow read 1.67
   and 0.96 ps. On the settled servo start the run at fast reads 1.70 ps,
   typical 1.64 ps and slow 2.28 ps (clean-clone CI run of commit bf57b31).

Cold start against the servoed DTC's spread
   The gain from the channel word first assumed a 267 ps full scale (reset
   G0 of 3192), while the servoed DTC gives 256.6 to 260.3 ps at typical, so
   the reset gain was about 3 % off. On near-integer channels the residue
   ramps slowly, a gain error of that size leaves several ppm until dtc_cal
   converges, and the model's cold start stayed outside 1 ppm at the end of
   its 60 us run at 4687, 4688 and 4844 MHz (CI run of commit 8659a77). The
   reset G0 is now 3304, the servoed DTC's one-period gain at typical, and
   the typical cold start takes 37.1 us. The one-period code still spreads
   -6 to +2 % about it over the corners and temperature ends, and at slow
   the near-integer channels and at fast every channel stay outside 1 ppm
   (model, development runs). With the model measured on settled decks and the reset
   Gm trim at 1, the cold start takes 31.4, 29.9 and 30.2 us at typical,
   slow and fast (model, clean-clone CI run of commit bf57b31).

Model
-----

Receiver noise read at the earlier receiver's node
   The jitter budget reads the receiver's noise by .noise at its first
   inverter with the input at its mean, as the self-biased receiver had it.
   The receiver that compares its input with its own mean sits balanced
   there, away from that inverter's trip point, and the refbuf and DTC share
   came out near 3 ps of the 3.13 ps at typical (CI run of commit 2ded7b7,
   model). The noise must be taken at the comparator's own output with its
   slope, before the jitter row means anything. The jitter is now taken stage by stage
   at each crossing (Sampled-loop bandwidth and jitter by stage) and reads
   0.88, 1.07 and 0.73 ps at typical, slow and fast with the sine reference
   (model, clean-clone CI run of commit bf57b31).

Loop bandwidth above 6 MHz
   Kvco at the lock points reaches 180 MHz/V at typical and 189 MHz/V at
   slow, where the plan counted on 100 to 150 MHz/V, and with 2.13 and
   1.78 fC/ps of detector charge the model's bandwidth reaches 6.41 and
   6.27 MHz (CI run of commit 2ded7b7). The per-band Gm trim table or a
   flatter varactor has to take it down. The trim table now resets to trim 1 on
   every band, 0.85 of the charge of trim 2, and the sampled loop's
   bandwidth reads 4.29 to 5.37 MHz at typical, 3.41 to 5.30 at slow and
   4.08 to 4.90 at fast (model, clean-clone CI run of commit bf57b31).

Sample 1 reproduced offline
   The model bench at typical with two mismatch samples (signoff sim of
   commit 719bbf3, schematic) gave -32.69 dBc at 4845 MHz on sample 1 and
   -36.79 dBc on sample 2, as in the clean-clone CI run of bf57b31. The
   model run offline on sample 1's parameters gives the same -32.69 dBc,
   with dtc_cal at 3205 against a fitted one-period gain of 3172, and still
   -35.03 dBc at the fitted gain. From the reset gain of 3273 dtc_cal falls
   to 3187 by 24 us and then wanders between 3192 and 3207 up to 100 us.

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
   At 4845 MHz the loop tracks the slow residue ramp and dtc_cal learns
   almost only at the wraps, so it settles where the delay step across a
   wrap equals the residue step. On sample 1's table that end-point gain is
   3195 against a fitted 3172, and dtc_cal lands at 3194 to 3205 over four
   dither seeds (-32.69 to -33.58 dBc). On the three nominal tables the two
   gains agree within 2 (model, offline). This costs about 2 dB on a table
   with large INL and nothing on a straight one, so it is left as it is.

Bank mismatch drawn once for each bit
   Sample 1's table jumps by -1.51, +3.14 and -1.41 ps beyond one LSB at
   codes 256, 512 and 768, an end-point INL of +2.43 ps with 12.2 LSB of DNL
   at 512 (model bench, commit 719bbf3, typical sample 1, schematic). The
   kit's cap_cmim draws its spread once for each instance, and m copies that
   draw onto every unit, while its MOS models divide theirs by the square
   root of m. Each DTC bit was one cap_cmim with m at its count, so bit 9
   carried 23 times the spread of 512 separate units. The draws in the
   deck's expanded netlist (bit 9 +0.92 and -0.81 %, bit 8 -0.71 and
   +0.74 % on its two plates) predict jumps of -1.54, +2.71 and -1.54 ps.

DTC units split into their own capacitors
   With every unit its own pair of cap_cmim, sample 1's table keeps within 0.92
   ps of its end-point line with 0.82 LSB of DNL. The model bench then gives
   -49.60, -48.98, -49.18, -39.94 and -47.60 dBc on the five samples, and
   -49.73 dBc nominal with the nominal table unchanged within 0.04 fs (signoff
   sim of commit 719bbf3 with the units split, typical, schematic). A sample's
   model run costs 446 s of ngspice analysis against 305 s, most of it in the
   DTC deck (216 against 162 s) and the stage noise decks, so the product takes
   the strips (DTC bank plates drawn as strips), at the present netlist's cost.

Gear shifted before the gain arrived on 4844 MHz (open)
   On sample 4 with split units the spur is -39.94 dBc at 4844 MHz, -45.39
   dBc at the fitted gain. The reset gain lies 3 % above the fitted 3175,
   and the residue wraps only every 625 edges, so many 512-edge gear blocks
   hold no wrap and their trend follows the dither. The shift reaches 13 at
   44 us with the gain still 1.7 % high, and dtc_cal ends at 3202. A gear
   block that closes only once it holds a wrap ends at 3187 and -44.15 dBc,
   and moves none of the ten parameter files the wrong way (model, offline).
   The RTL's dtc_cal needs the change first, because the model follows it
   bit for bit.

DTC bank plates drawn as strips
   Each plate of a bit is now one strip of the bit's units' area and
   perimeter (0.57 um wide, 2.28 um a unit long, less the two extra ends),
   whose mismatch draw scales with that area as the units' sum does, at the
   cost of the present netlist. On sample 1's DTC deck the steps across the
   carries into bits 8 and 9 fell from -4.88 and +13.20 to +0.89 and
   +2.67 LSB and the end-point INL from 2.43 to 1.08 ps, while the nominal
   deck at typical moved by -0.015 to -0.024 ps at every code (development
   decks of the model and burst benches rerun with the strips, schematic).

Temperature hold at the slow corner (open)
   Locked at -40 C at 4685 MHz in band 16 at 0.674 V, the oscillator at
   125 C and 1.14 V reaches only 4676 MHz in that band, because its tuning
   flattens above about 0.7 V, so the hold margin is -435 mV (model on the
   oscillator's simulated tuning, CI run of commit 2ded7b7).

Sampled-loop bandwidth and jitter by stage
   With the bandwidth and phase margin taken from the sampled loop's
   one-period map and the detector's slope scaled to each channel, and the
   reference path's noise read stage by stage at each crossing, the model
   gave 0.59 ps of jitter with a CMOS reference and 0.93 ps with the sine
   at typical, frac_spur -49.3 dBc at typical and -47.7 dBc at fast, and
   bandwidth 4.95 to 6.21 MHz on the detector before its gain was lowered
   (development runs of commit d1f492b, model). The bench then failed its
   code-0 check at typical (1.118 ps) and took 16 minutes at fast, past its
   10-minute time-out, so it is not in the sign-off yet. On the way, the
   ramp current's noise counted as white gave 874 fs an edge, 399 fs once
   weighted by the ramp's window, and a +-0.3 V search of the receiver's
   second stage lost the bias block's operating point at slow.

Sine run after the settled servo start
   On the integration tree (commit 3987c75) the bench stopped at every
   corner before its first figure, because the DTC deck now refuses a table
   without two edges at code 0 and the sine run asked for codes 384 and 384.
   Behind that, the sine run looked for the receiver's start line of the
   earlier decks, which the settled start had replaced. The sine run now
   holds code 0 and starts the receiver's coupled node at the settled mean
   plus the sine's value at time zero.

Code-0 edges of the transfer deck at slow (open)
   With the servo settled in the transfer deck itself (0.0000 and -0.0001 mV
   an edge at fast and typical), the two edges at code 0 still differed by
   1.28, 1.25 and 0.97 ps at fast, typical and slow, so the bench failed
   every corner (development runs of commit ddb070a, schematic). The second
   of them follows code 1023. With the DTC's bottom plates cleared at the
   ramp reset and its gates on stiffer diodes (the DTC entry "Bank and bias
   gates that remembered the codes") the change is -0.298 ps at typical and
   -0.134 ps at fast, but -1.426 ps at slow, where the servo still drifts
   0.0178 mV an edge (make params and its command at fast on commit
   1971f5c, schematic). With
   16 cycles ahead of the table in place of 12 the slow deck read -1.405 ps
   and 0.0176 mV an edge (development run), so the longer start does not
   settle it. With the servo detector's phase held high from the rising
   edge (the DTC's second fix) slow reads -0.771 ps with the servo flat to
   0.0000 mV an edge, typical -0.347 ps and fast -0.085 ps (make params and
   its command at fast on commit 8cff9f0), so the bench still fails at
   slow. Of two mismatch samples at
   typical the first read -0.627 ps with the servo at 0.0039 mV an edge and
   failed, and the second -0.179 ps (signoff sim, commit 9d93ea1).

   The first of those edges follows code 1023, and three more code-0 edges
   after the table read -0.771, -0.038 and -0.008 ps at slow, so the DTC
   keeps a memory of the top code for one edge. The table now closes on
   code 127, after which the slow deck reads -0.099 ps, and the memory
   stays open on the pending list (clean-clone CI run of commit bf57b31).

Cost of the model bench (open)
   The bench is to cost at most 3 CPU minutes a run, because the sign-off
   runs it 11 times. On commit 3987c75 with the sine run repaired and the
   code-0 agreement set to 2 ps in a copy, at fast and on a machine loaded
   to about 6 of its 8 cores, it spent about 9 minutes: 40 s on the
   oscillator's tuning (40 points), 50 s on the servo's equilibrium search
   (5 runs), 75 s on the servo's settling run, 82 s on the DTC transfer,
   107 s on the 14 stage-noise decks, 23 s on the sine run, 72 s on the
   detector and the slicer's two bisection runs, 13 s on the divider, 36 s
   in the Python model and 25 s in the six cold starts.

   The settling run is now the transfer deck's first 12 cycles, and the
   sine run stops after its third edge. Against the run above, bandwidth,
   phase margin and hold margin came out equal, jitter 0.7564 against
   0.7557 ps and cold start 30.214 against 30.208 us, while the fractional
   spur moved from -48.31 to -49.02 dBc with the code-0 change, which the
   table's drift term takes out, from 0.53 to 1.28 ps (commit ddb070a, same
   copy, before the DTC fix). The model reads its tuning table from the two
   bands about each point and steps dtc_cal's loop without rebuilding its
   state, which left every printed figure equal to the last digit. The
   figures then took 18.3 to 18.9 s of Python on those runs' parameter
   files, where the run above spent about 30 s between writing its
   parameter file and its noise table.

   This attempt still misses. The run cost 7.0 CPU minutes at fast on
   commit ddb070a, 7.1 at typical and 8.1 at fast on commit 1971f5c with
   the DTC's first fix, on a machine loaded to about 8 of its 8 cores, and
   5.5 and 7.4 on commit 8cff9f0 with its second. The
   transfer deck, the slicer, the equilibrium search, the tuning table and
   the stage-noise decks take about 40 to 120 s each. A stage's trip
   searched from the rail that the first deck's operating point holds, with
   a 50 mV sweep and two finer ones, took 4 357 Newton iterations against
   the present 3 230 for search and noise, and a bisection by repeated
   operating points took 6 754 for the search alone, because only a DC
   sweep starts each point from the one before.

Sign-off cost, second round
---------------------------

The entries below were measured against the clean-clone CI run of commit
4bbedb7 (332.4 CPU minutes on a machine of the slower kind), on a machine
loaded by five other benches, so CPU seconds carry about 10 % of load noise
and the transient iterations are the firmer measure. Every figure is from
the schematic.

Loop benches' servo search from each corner's level (kept)
   The search started at 0.60 and 0.63 V at every corner and took 3 runs at
   typical and 5 at slow and fast, 97 runs and 1142 s over the sign-off. It
   now starts at each corner's level with a Newton step along that corner's
   slope of the linearised error. Typical, slow and fast stop on the first
   run at -0.80, -0.50 and -0.99 ps and the five samples on the second,
   which makes 35 runs (search alone, commit 0ce172f). The dtc bench's own
   search keeps its starts and its 1 ps tolerance.

Loop benches' DTC deck with three lead edges at typical and slow (kept)
   In the 25 DTC decks of the CI run the code-0 delay came within 0.05 ps
   of its later value from the fourth edge at typical, slow and the five
   samples, and from the ninth at fast. The deck now leads with three edges
   at typical and slow and keeps eight at fast. With the search above, the
   refspur bench's search and DTC deck took 24 576 iterations against
   38 429 (90.0 s against 144.0 s of ngspice) and printed dtc_gain 3271,
   dtc_zero_spread_ps 0.135 (0.164) and spur_dbc -43.60 (-43.59). The
   settle bench read 1.457 ps (1.472) and the burst 5.52 % (5.48) at
   typical (commits 84297fd and 3860ad3).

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
   The servo barely pumps for a one-cycle error between about -66 and
   +47 ps at fast, and at typical and slow it stays within 3 uV of the
   search's level over the DTC deck. The register therefore moves by about
   one count for every picosecond of the search's final error, two counts
   either way within its 2 ps. Sample 2 read 3337 where the old search's
   stop gave 3339 (DTC deck, commit 84297fd). The servo's band of no
   correction belongs with the whole-period servo.

Replica reset at fast (open)
   At fast the replica's reset leaves 35.6 mV on it after the operating
   point and 18.9 mV after a running cycle, so the first cycle trips about
   118 ps early and the search's level lies 3.2 mV below where the running
   servo stops. The DTC deck then climbs 0.6 mV an edge for six edges,
   which is why fast keeps eight lead edges (servo deck of four cycles,
   commit aff2576). The reset is too short to empty the replica at fast.

Refspur trims (kept in part)
   Once a trim has its sample within 2 ps of its crossing and lies within
   1 MHz, the loop deck runs in place of the next trim. Later trims stop
   0.4 ns after the lock read, vtune always steps onto the channel, and a
   band step keeps the reference shift (commit a204e33). The secant is
   scaled by the oscillator bench's slope at its end over its chord, which
   saved the fourth trim on sample 2, where the second trim crossed the
   curve's flattening above 0.75 V (commit 1f39931). With both, the bench
   took 403.3 s at typical, 567.0 s at fast and 456.7 and 446.1 s on
   samples 1 and 2 against 451.2, 720.3, 486.5 and 526.2 s in the CI run,
   with the spur within 0.04 dB. A third rule, a loop run after a steady
   secant within 3 MHz (commit d5c7954), rests on two cases and is not
   taken. The settled error and ripple_dbc, which no row reads, moved by up
   to 0.44 ps and 2.3 dB, because the loop run starts from another point
   inside the same trim tolerances.

Mismatch draws differ between decks of one sample (open)
   The kit draws its mismatch per instance with agauss in netlist order
   under the sample's seed, so the free oscillator run, the oscillator
   bench and the DTC deck, whose decks hold other instances, see another
   mismatch than the loop deck of the same sample. On samples 1 and 2 the
   free estimate put the first refspur trim 9.3 and -32.7 MHz off, against
   -8.0 MHz at typical (refspur bench, CI run of 4bbedb7). The trims close
   on the loop deck itself, so the spur is read on one consistent draw,
   but a gain or a start measured on another deck of a sample is that of a
   different draw.

Model bench's own decks (kept)
   The receiver's pair keeps its stage-noise deck, and the thirteen later
   stages share one deck that loads the kit once, with a switched hold on
   each held node. The slicer is bisected in three runs of three edges in
   place of two of seven, to the same bracket, and the alignment, slicer,
   detector, sine and divider runs end after the last edge that they read.
   Beside the unchanged bench the own decks took 217.7 s against 274.5 s at
   typical and 88.4 and 86.2 s against 125.7 and 111.5 s on samples 1 and
   2 (commit 76221db), and every printed figure at typical and fast equals
   the CI run's (commit 359b814). Starting every stage input from its hold,
   dropping the nodesets on the held nodes, or dropping the slicer's
   lead-in edge cost more iterations or changed what the first edge holds,
   and were not kept. The tuning decks stay as they are, because their
   last crossing still moves the frequency by up to 0.39 MHz.

Dtc bench's repeated runs (kept)
   The end codes' single edges come from the first edge of their two-cycle
   runs, the one-period run gives the nominal supply step, and each run
   stops 0.1 ns past its edge (the sine's 0.35 ns). Every printed figure
   and the transfer table stayed the same at all six corners, and the
   bench took 9.3 to 10.3 % fewer iterations, 371.6 CPU s against 416.7 s
   beside the unchanged bench at typical (commit 4931165). A sine started
   at -45 degrees saved 15 % of its deck but moved ps_per_mv_sine from
   -1.436 to -1.413, and was not kept.

Oscillator coverage deck (not changed)
   On the lock band the period still shortens by 0.12 to 0.19 ps a cycle
   across the 1.25 to 2.5 ns window, so a shorter run would move the band
   edges by megahertz, and gmin stepping alone for the operating points
   saved only 4.4 % of the deck.

Burst's preparation (not changed)
   Ending the timing, drift and equilibrium runs after their last measured
   instant saved 1.1 to 1.2 % with every figure the same (commit 1963c46),
   too little to carry. Probes closer than a reference period let the
   servo climb 0.26 to 0.49 mV an edge and moved the hold edge 2.5 to 3.9 ps
   early. The detector curve taken on the free oscillator's cheaper deck
   put e0 at -0.02 ps against 0.806 ps on the loop deck at typical. The
   stepped and unstepped runs, which define model_agreement, take 860 of
   the bench's 1550 s a corner, and the equilibrium's six probes need a
   reference cycle each.

Settle bench's alignment (kept)
   The probe run is gone. The first alignment run takes the hold delay at
   the lock edge's code from the line through the DTC deck's edges and aims
   at the typical lag of 16.6 ps behind it, against the behavioural tank's
   crossings, which fall on whole periods of the channel while the Gm is
   off. The first correction takes the slope between the run's two
   samples where they lie 3 ps apart or more, the alignment runs end 0.4 ns
   after the lock sample's read, and the band steps read over 4 to 6.4 ns.
   Typical now aligns in one run, fast in two and slow in three, against
   three, four and four with the probe. At typical and slow every figure
   but the cost ones matches the CI run's, and the bench took 6.8 and 3.7 %
   fewer iterations at their cost there (commit ed9e5c8).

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
