Control logic
=============

The control logic ``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``,
one module a file. It runs entirely on the falling edge of the buffered
reference (156.25 MHz, 6.4 ns), so the DTC code, the modulus and every
control bit settle half a period before the rising edge that uses them.
Every output is a register. The sequencer's outputs are registered from its
next state, so they change on the edge where the state changes and never
pass through the codes between two states. ``rst_n`` resets every register
at once and is released through a two-stage synchroniser. ``vt_low`` and
``vt_high`` pass through two-flop synchronisers. ``early``, ``late`` and
``sign`` are latched by their blocks soon after the reference edge and are
registered at the next falling edge, and the logic uses only these registers.

========================= ==================================================================
module                    contents
========================= ==================================================================
``pll_ctrl``              top level, synchronisers, flag registers, gain reload, trim rail
``sequencer``             bias wait, preset, band search, FLL control, hand-over, tracking
``lock_detect``           acquisition count, drift and cycle-slip tests
``div_counter``           divider edge counter in the ``div_clk`` domain, Gray-coded crossing
``code_path``             fractional accumulator, DTC code, modulus and its single-count steps
``dtc_cal``               sign-error LMS of the DTC gain
``gain_from_n``           serial calculation of the gain from the channel word
``offset_loop``           slicer offset integrator
``apb_regs``              register block
``reset_sync``            reset synchroniser
``sync_bits``             two-flop synchroniser
``frac_acc``              accumulator alone, for the loop decks that co-simulate it
========================= ==================================================================

Ports
-----

================= ===== ===== =========================================================
port              dir   width meaning
================= ===== ===== =========================================================
clk               in    1     buffered reference, logic on its falling edge
rst_n             in    1     asynchronous reset, synchronised inside
psel, penable,    in    1     APB
pwrite
paddr             in    6     APB word address
pwdata            in    16    APB write data
prdata            out   16    APB read data
pready            out   1     tied high
pslverr           out   1     access to an address outside the map
div_clk           in    1     divider output, counted on its rising edge
early, late       in    1     PFD window flags for the last reference edge
sign              in    1     slicer decision, high when the sample lies late
vt_low, vt_high   in    1     vtmon comparators, asynchronous
bias_en           out   1     bias enable
band              out   5     capacitor bank code, band 0 is the fastest
code              out   10    DTC code
mod               out   6     divider modulus, 29 to 32
div_rst           out   1     divider reset, high holds it
cp_en             out   1     charge pump enable
cp_preset         out   1     connects vtune to 0.6 V
wsel              out   1     PFD window, 0 for +-0.4 T_vco and 1 for +-0.75 T_vco
vt_mode           out   1     vtmon thresholds, 0 accept and 1 tracking
gm_en             out   1     Gm enable
gm_trim           out   2     Gm trim of the current band
slicer_trim       out   6     slicer offset trim, two's complement
lock              out   1     LOCK
================= ===== ===== =========================================================

Sequence
--------

After reset the bias is enabled and the sequencer waits 312 cycles (2 us) for
it. vtune is then preset to 0.6 V and the divider is released, with the
modulus following the channel from the accumulator.

The divider takes its modulus as each count starts, at the reference edge
before the one where the count ends. The modulus output therefore carries
the carry of the next addition, one edge ahead of the code. ``code_path``
runs its accumulator three edges ahead of the code it serves, so that the
residue, its product with the gain and the rounding each have an edge of
their own, and the code, the modulus and the residues for dtc_cal all come
from registers. The gain is registered once more on its way to the product,
so a change of the gain reaches the code four edges after dtc_cal makes
it.
``frac_acc`` keeps its own modulus output, one edge later, for the loop
decks that co-simulate it alone.

The band search is binary and starts from the top bit of the bank. Each
trial band is given 16 cycles to settle, and then the divider edges are
counted against 312 reference cycles. A count of 312 or more means the
oscillator is not slower than the channel, and the trial bit is kept,
because a set bit adds capacitance. Otherwise the bit is cleared. The result
b is the slowest band that is still not slower than the channel. Its slower
neighbour b + 1 is the other candidate, and each of the two gets one count
over 625 cycles (4 us). The band whose count lies nearer 625 is kept, and b
on a tie. If b is 31 the final counts are skipped. The search takes 2929
cycles (18.7 us), and the band register shows each trial band while it is
counted.

The FLL then starts from a fresh divider release. ``div_rst`` is held for
two edges and falls on a falling clock edge, and the analog side lets the
divider go on the next DTC edge, so the FLL starts with aligned edges. The
preset opens with the release, but the pump waits six edges after
``div_rst`` falls. While the divider
was held, every reference edge left the PFD in its up state, and the
divider's first edge clears it. If that edge comes just ahead of a
reference edge, the PFD stays paired with edges a whole reference period
apart and would pump up for nearly the full period on every cycle, driving
vtune to its rail. The window is therefore set to +-0.75 T_vco for the
third and fourth edges after the release, and a late flag on both reads
releases the divider again, at most three times in a row, eight cycles
apart. The flags are read one edge after the edge they describe, which is
why the pump waits six edges. ``cp_en`` then rises and the FLL is left in
one of four ways:

* lock, after 512 consecutive cycles with both window flags low at
  +-0.4 T_vco and vtune inside the accept thresholds, counted from the first
  cycle after the pump closes (hand-over below),
* the time-out (register, 900 cycles or 5.76 us from the release, the FLL's
  worst settling from a vtune rail with margin plus the 512-cycle count),
* a one-sided PFD, which is 256 cycles with the flag of one side set and
  none of the other in between (cycles with no flag are not counted),
* vtune outside the accept thresholds once the blanking time has passed
  (register, 266 cycles or 1.7 us, about four time constants of the FLL with
  the 0.5 mA pump).

The last three step the band toward the side the loop pushes and start the
FLL again. vtune above the high threshold or a late divider edge means the
oscillator is too slow, and the band steps down (faster). vtune under the
low threshold or an early edge steps it up. With neither comparator set the
side of the last window flag decides. After two retries the third failure
presets vtune again, runs a full search and sets the search-repeated flag.

At lock the charge pump is disabled, the Gm enabled, vtmon switched to its
tracking thresholds and ``lock`` raised. The sub-sampling loop then pulls
the sampling instant onto its equilibrium, which can move the divider edge
by up to T_vco/2, so the divider is released once more 64 cycles after the
hand-over, and never again in tracking (next section). From then on the
slicer offset loop runs, fast for 256 cycles and slow afterwards, and
dtc_cal is enabled once the fast phase is over (320 cycles after the
hand-over).

A write of the upper fraction register or of the restart bit leaves any
state after the bias wait, presets vtune and runs the search again.
Clearing ``bias_en`` returns to the idle state.

===================== ========================================================= =====================
state (status code)   outputs                                                   exit
===================== ========================================================= =====================
idle (0)              div_rst                                                   bias enabled
bias wait (1)         div_rst, cp_preset                                        312 cycles
preset (2)            div_rst, cp_preset                                        64 cycles
search (3)            cp_preset, trial band                                     five decisions
final (4)             cp_preset, band b and b + 1                               two 625-cycle counts
FLL release (5)       div_rst                                                   2 cycles
FLL (6)               cp_en from the sixth cycle, wsel for the pairing check    lock, failure, release
tracking (7)          gm_en, vt_mode, lock, wsel alternating, modulus steps     slip, vtmon, channel
===================== ========================================================= =====================

Tracking and loss of lock
-------------------------

In tracking the divider is outside the main loop. Its edge lies where its
own delay puts it (the divider and pulser delay, 0.5 to 0.6 ns, which
drifts by 100 to 150 ps over temperature) plus a whole number of
oscillator periods. A release snaps the edge onto oscillator edges, so it
moves the edge only by whole periods and cannot follow a drift of the
delay. An edge at +0.5 T_vco is released to +0.5 T_vco again. The divider
is therefore released once, 64 cycles after the hand-over, and after that
the logic moves the edge only by single-count steps of the modulus. A count
of mod - 1 moves every later divider edge one oscillator period earlier, and
mod + 1 one period later. The step is applied to one count only, and only
on an edge where the result stays within 29 to 32 (a step down waits for a
count above 29 and a step up for one below 32). The step is set at the
falling edge before the reference edge where its count starts, so it moves
the divider edge of the reference edge after that one, and its flags reach
the logic two edges later.

``wsel`` alternates every cycle. The flags read at a falling edge were
registered one edge after the edge they describe, so each flag belongs to
the window selected one edge before the one it is read with. The latest
narrow look and the latest wide look place the edge in one of five zones,
inside +-0.4 T_vco, between the windows on the early or the late side, or
beyond +-0.75 T_vco on either side. A pair with a wide flag and no narrow
flag of the same side, or with flags on both sides, gives no zone. A zone is
taken once three looks in a row agree, and the logic keeps the zone it last
took as its reference.

* After the release (and 10 cycles of blanking) an edge inside +-0.4 T_vco
  is left there. An edge beyond +-0.4 T_vco is stepped one period toward the
  DTC edge, and again while it stays beyond +-0.4 T_vco on the same side, up
  to six steps, because the divider's delay can exceed a period (352 ps,
  1.7 T_vco at 4.8 GHz, in the typical parameters). The zone taken after the
  last step must be the inside one or the near zone on the other side. The
  edge then lies within -0.6 to +0.6 T_vco.
* A drift past +-0.75 T_vco (from a near zone to the far zone on its side)
  is stepped back by one period toward the DTC edge, to about -+0.25 T_vco,
  and the zone taken after the step must be the inside one.
* A crossing of +-0.4 T_vco (the inside zone to a near zone or back) is
  checked by a step of one period toward the other side. After a drift the
  edge lies at the window's edge, so the step lands it near -+0.6 T_vco, in
  the near zone on the other side. The step is then taken back, and the zone
  after that must again be the inside one or the near zone the drift
  reached.
* Any other change of zone, or a step that lands anywhere else, is a slip.
  ``lock`` falls, the slip flag is set and the FLL takes over again on the
  same band.

Each slip of one period from an edge between -0.75 and +0.75 T_vco changes
the zone, because no zone is a period wide, and the rules above tell every
such change from a drift. For a slip of +1 period (a slip of -1 is the
mirror image):

=========================== ====================== ============================================
edge before the slip        zone change            how it is caught
=========================== ====================== ============================================
-0.75 to -0.6 T             early near to inside   the check step lands beyond +0.75 T
-0.6 to -0.4 T              early near to late     the change skips the inside zone
                            near
-0.4 to -0.25 T             inside to late near    the check step lands inside, not early near
-0.25 to +0.4 T             inside to late far     the change skips the late near zone
+0.4 to +0.75 T             late near to late far  the step back lands in late near, not inside
=========================== ====================== ============================================

A steady drift reads as a slip only when it moves the edge by more than
0.15 T_vco between a step and the look that checks it, about 8 cycles. That
takes about 0.02 T_vco a cycle, far more than temperature gives, and the
tests ramp the delay by up to 0.004 T_vco a cycle. A slip is reported 6 to
14 cycles after it happens in the test plant. The steps and their checks do
not blind the detector, because a slip during a check moves the landing by
a period and fails it.

Some slips are still missed. A slip within about 75 cycles of the
hand-over, before the detector is armed, is not seen, and the release then
lands the edge again. A slip during the landing steps is taken as part of
the landing, which then ends wherever the edge lies. A slip that starts
within the window flags' noise of +-0.4 T_vco, on either side of it, lands
the check step on that window edge, where it can read as the landing a drift
gives. Jumps that are not whole
periods are judged by the same rules, so a jump that leaves the edge in its
zone is not seen (inside +-0.4 T_vco that can be up to 0.8 T_vco), and a
jump of about T_vco/2 to T_vco that ends next to a window edge can pass the
check. While the flags give no zone (flags on both sides) nothing is
judged. Every crossing of +-0.4 T_vco costs two steps, and an edge that
sits on that window edge repeats the check whenever its zone flips for
three looks. vtune outside the tracking thresholds after 16 cycles in
tracking steps the band as in the FLL and closes the FLL again.

Slicer offset loop
------------------

A 13-bit integrator moves up on a high sign and down on a low one, and the
trim is its top 6 bits. In the fast phase each step is 16 LSB (one trim step
in 8 cycles of constant sign), so an offset of 20 trim steps is nulled in
about 160 cycles. In the slow phase each step is 1 LSB (one trim step in 128
cycles), so the trim moves far more slowly while dtc_cal runs. A positive trim must
move the slicer threshold so that a high decision becomes rarer. The trim
is kept over a loss of lock and a new search.

A trim at either end of its range (31 or -32) can no longer null the
slicer, and the sign it leaves is biased. While the trim stays there,
dtc_cal holds its gain, and in tracking the trim-railed flag is set.

The model bench measures the slicer's threshold against e0 at trim 0 and at
trim 31 at each corner, and the plant of the logic bench takes the step per
code from the parameter files. With the full-width trim pair of the slicer
the trim reaches these thresholds (model bench, schematic, commit 5509591):

======== ================ ============== ======================= ==================
corner   threshold at 0   step a code    threshold at -32 / +31  reach toward e0
======== ================ ============== ======================= ==================
typical  -0.59 ps         0.095 ps       -3.63 / +2.35 ps        2.94 ps
slow     -1.50 ps         0.143 ps       -6.08 / +2.95 ps        4.44 ps
fast     -1.48 ps         0.083 ps       -4.13 / +1.08 ps        2.57 ps
======== ================ ============== ======================= ==================

The reach is what 31 codes cover on the side that the threshold needs, so
at fast 1.09 ps are left for mismatch of the input pair (about 0.5 ps at
three sigma). The detector_offset case adds 1 ps, which the nominal part at
fast nulls at code 30, so a part with more than about 0.1 ps of mismatch in
the same direction rails the trim there.

DTC gain
--------

The gain is 12 bits with two fraction bits (gain / 4 is the code of one
oscillator period). At reset it is 3304, the one-period gain at N0 = 30.72
that the servoed DTC gives at typical (codes 819 and 833 at -40 and 125 C on
the dtc bench, a full scale near 258 ps), because a reset gain a few percent
off leaves several ppm on near-integer channels until dtc_cal converges. A write of the channel or of G0 starts
``gain_from_n``, which evaluates G0 (2 - N / N0) for N = n_int + F / 2^24 by
shift and add on one 30-bit adder, least significant bit first, and loads
the result into dtc_cal 30 cycles later. The ratio and the final rounding
each take an edge of their own. The arithmetic, with N in 24 fraction bits,
is

.. code-block:: text

   scaled = (N * 34133 + 2^27) >> 28          34133 = round(2^20 * 25 / 768), 1/30.72 = 25/768
   ratio  = 2^17 - scaled                     2 - N / N0 with 16 fraction bits
   gain   = min((G0 * ratio + 2^15) >> 16, 4095)

and the gain differs from G0 (2 - N / 30.72) by at most 0.6 LSB over 29 to 32.

dtc_cal keeps the gain in a 22-bit accumulator (12 gain bits and 10 more
fraction bits). For reference edge k it forms d(k) = r(k) - r(k - 1) from
the residues of the accumulator (2^24 is one period) and updates

.. code-block:: text

   u    = sign(k) ? -d(k) : d(k)
   gacc = gacc + (u < 0 ? -(|u| >> shift) : |u| >> shift)

so that the shift rounds toward zero from either side. A gain that is too small makes the edge early after a positive
d, so the update raises it. The sum of the updates over each block of 512
edges is kept, and every fourth reversal of its sign (a block sum of zero
is skipped) raises the shift by one. A block
is longer than the slowest residue wrap of the 1 MHz raster (312 edges at
4687 and 4688 MHz), so every block carries the large update of a wrap and
the gear is not slowed by the sign noise of the small updates between
wraps. A gain
accumulator that reaches its minimum or maximum register is set to that
value, the calibration-failed flag is set and the gain freezes until the
next reload. An integer channel gives d = 0 on every edge, so the gain
holds.

The update is spread over three edges. ``code_path`` presents the residues
of an edge two edges before its registered sign. The first edge registers
the size and sign of d, the second its shifted magnitude and the clamp
limits moved by that magnitude for either direction, and on the third the
sign only selects among the totals, clamps and block sums formed for both
directions. The magnitude is therefore shifted with the gear that held one
edge before the update, a write of gain_min or gain_max acts one edge later,
and the block sum and gear still move on the edge that clamps. These change
no figure of the calibration, and the model does the same.

================= ======== ==========================================================
constant          value    effect
================= ======== ==========================================================
FRAC              10       fraction bits below the gain
SHIFT_FAST        12       after a reload, about 2 gain LSB for a half-period d
SHIFT_SLOW        18       final gear, about 1/32 LSB for a half-period d
GEAR_BLOCK        512      edges a block
GEAR_ALTERNATIONS 4        block sign reversals for one gear step
gain minimum      2400     register, reset value
gain maximum      4000     register, reset value
================= ======== ==========================================================

``sspll/dtc_cal.py`` holds the same arithmetic in ``DtcCal`` (``reset``,
``step`` for an enabled edge, ``hold`` for a disabled one, ``gain``,
``shift``, ``failed``) and ``gain_from_n``, and both are compared with the
RTL on every edge by ``tests/test_dtc_cal.py``.

Registers
---------

Every register is 16 bits at its own word address, and unused bits read 0.
An access to an address above 0x12 completes with ``pslverr``. The integer
and lower fraction writes are held until the upper fraction register is
written, and then the channel changes as one word. Flags are set by the
logic and cleared by writing ones. Read data and ``pslverr`` are registered
on every edge with ``psel`` high, so they stand from the setup phase on and
show the register as it was one edge before the access edge.

======= ================ ====== ========== ====== ===========================================
address field            bits   reset      access meaning
======= ================ ====== ========== ====== ===========================================
0x00    bias_en          0      1          rw     bias enable
0x00    frac_en          1      1          rw     fractional accumulator enable
0x00    cal_en           2      1          rw     dtc_cal enable in tracking
0x00    offset_en        3      1          rw     slicer offset loop enable in tracking
0x00    restart          4      0          w      writing 1 restarts the band search
0x01    n_int            5:0    30         rw     integer part of N (staged)
0x02    frac             15:0   0x51ec     rw     lower fraction bits (staged)
0x03    frac             7:0    0xb8       rw     upper fraction bits, a write applies the channel
0x04    state            3:0    0          r      sequencer state
0x04    lock             4      0          r      LOCK
0x04    retries          6:5    0          r      band retries of the current FLL attempt
0x05    search_repeated  0      0          rw1c   a full search followed two failed retries
0x05    slip             1      0          rw1c   a cycle slip ended a lock
0x05    code_saturated   2      0          rw1c   the DTC code clamped while locked
0x05    trim_railed      3      0          rw1c   the slicer trim stood at either end in tracking
0x06    band             4:0    16         r      current band
0x07    gain             11:0   3304       r      DTC gain in use
0x08    g0               11:0   3304       rw     one-period gain at N0, a write reloads the gain
0x09    gain_min         11:0   2400       rw     dtc_cal lower clamp
0x0a    gain_max         11:0   4000       rw     dtc_cal upper clamp
0x0b    cal_failed       0      0          r      the gain reached a clamp and froze
0x0b    cal_running      1      0          r      dtc_cal is updating (not failed, trim not railed)
0x0b    shift            6:2    12         r      dtc_cal gear
0x0c    gm_trim          15:0   0x5555     rw     bands 0 to 7, two bits each from bit 0
0x0d    gm_trim          15:0   0x5555     rw     bands 8 to 15
0x0e    gm_trim          15:0   0x5555     rw     bands 16 to 23
0x0f    gm_trim          15:0   0x5555     rw     bands 24 to 31
0x10    blanking         11:0   266        rw     vtmon blanking after the FLL closes, cycles
0x11    timeout          11:0   900        rw     FLL time-out, cycles
0x12    slicer_trim      5:0    0          r      slicer offset trim
======= ================ ====== ========== ====== ===========================================

The reset channel is N = 30.72 (4800 MHz). The reset Gm trim is 1 on every
band, 17 of the Gm's 23 output units. At trim 2, where the Gm is sized for
96 uS, the oscillator's gain at the lock points (180 to 189 MHz/V) put the
loop's bandwidth above 6 MHz, so the reset trim takes 0.85 of that charge.

Timing
------

``make timing`` maps ``pll_ctrl`` to the kit's slow library
(``sg13g2_stdcell_slow_1p08V_125C``) with yosys, with parallel-prefix adders
(Han-Carlson) and abc given a drive and a load at the edges of each cone,
because without them abc keeps the ripple carry of yosys's default adders.
OpenROAD then buffers the nets that exceed the library's fanout, slew or
capacitance limits over a rough placement, which the reset net and the
other wide nets need, and resizes nothing for timing. OpenSTA times the
buffered netlist without wires, with a 6.4 ns clock, the 5 % late derate at
the slow library and no derate at the fast library
(``sg13g2_stdcell_fast_1p32V_m40C``). ``div_clk`` is a 5.4 ns clock of its
own, asynchronous to the reference. The log ``build/rtl/timing.log`` holds
both reports and no netlist is kept.

============================================== ========= ==================================
check                                          slack     worst path
============================================== ========= ==================================
setup, register to register, slow, derate 1.05 0.328 ns  residue times gain in code_path
hold, register to register, fast               0.123 ns  register copies with no gate between
flag inputs from the rising reference edge     3.013 ns  early, late, sign into a register
============================================== ========= ==================================

These figures are from commit 0ac822a (``make timing``, yosys 0.69,
OpenROAD's repair, OpenSTA 3.1.0, netlist without wires). dtc_cal's update
follows at 0.330 ns. The flag row is the time a block may take from the
rising reference edge to its flag. The mapped netlist has 911 flip-flops and
no latch, which ``make timing`` checks. The paths that failed before (dtc_cal's update, the code product,
gain_from_n and the slicer sign into dtc_cal) are split as described above:
the residue change, its shifted magnitude and the moved clamp limits each
have an edge, the sign only selects among totals formed for both
directions, the product and its rounding have edges of their own,
gain_from_n adds on a 30-bit adder with its ratio and rounding on edges of
their own, and the divider count is registered after its Gray decode.

Verification
------------

``make rtl`` compiles the RTL with Icarus and synthesises ``pll_ctrl`` with
yosys, and fails on any error, failed check or latch. The generic synthesis
gives about 6700 cells.

``tests/test_rtl_pll_ctrl.py`` runs the RTL in Icarus around a behavioural
plant of its own (a banded oscillator at a preset vtune, a divider edge at
its delay plus a kick and the logic's own modulus steps, set patterns of
window flags, vtmon levels and a slicer with an offset). It checks the
search at 4.68, 4.78, 4.79, 4.80 and 4.92 GHz and its trial bits, every FLL
exit and its timing, the PFD pairing check, the hand-over, the modulus
timing, the one release in tracking and its landing steps (up to three
periods, the modulus kept within 29 to 32 at 4.68 and 4.913 GHz), a drift
past +-0.75 T_vco stepped back, ramps of the divider delay of 0.7 T_vco in
both directions at two rates, slips of one period either way from 15
landings between -0.95 and +0.95 T_vco and after a drift, jumps of
0.8 T_vco, the offset loop, the railed trim holding dtc_cal, the gain
reload and the registers. It also checks that no output changes off a
falling clock edge, and that every output bit of the generic netlist is a
flip-flop or a constant, which a planted decoded ``lock`` fails.
``tests/test_dtc_cal.py`` compares ``rtl/dtc_cal.sv`` and
``rtl/gain_from_n.sv`` with ``sspll/dtc_cal.py`` on every edge of seeded
random and closed-loop sequences that reach both clamps and the slow gear.
``benches/logic_reset.py`` counts the output bits that are x or z from the
third falling edge in reset to the eighth after its release.

The logic bench, ``benches/logic.py``, runs 21 cases of ``pll_ctrl`` in
Icarus through cocotb, each closed around the phase-domain plant of
``sspll/plant.py``, on the typical, slow and fast parameter files at their
own temperatures (27, 125 and -40 C), one Icarus process a corner side by
side. Besides the cold starts, calibration, search, FLL and register cases,
it slips the oscillator by one period either way, ramps the divider delay by
0.7 T_vco either way across the +-0.75 T_vco window, and puts the slicer
threshold 3 ps beyond the trim's reach. In the run of commit d814bcd (model,
not a transistor run, 471 CPU seconds and 174 s of wall time) every one of
the 63 case runs passes and the reset test counts no unknown bit. The band
search alone takes 2929 cycles (18.7 us), against 14 us in the plan's
budget, because the last band and its neighbour get a 4 us count each. The
divider delay of the parameter files lands the release in tracking 2.1 to
3.6 T_vco late, so the landing takes up to four steps. With the planted
dtc_cal sign fault (tests/faults/dtc_cal_sign.patch) the same bench fails
19 case runs, among them dtc_cal at 4687 and 4688 MHz at every corner
(gain 7 to 9 % off its target), dtc_short and the cold starts at 4680 and
4920 MHz.
