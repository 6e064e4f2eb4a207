Control logic
=============

The control logic ``pll_ctrl`` is synthesisable SystemVerilog in ``rtl/``,
one module a file. It runs entirely on the falling edge of the buffered
reference (156.25 MHz, 6.4 ns), so the DTC code, the modulus and every
control bit settle half a period before the rising edge that uses them.
``rst_n`` resets every register at once and is released through a two-stage
synchroniser. ``vt_low`` and ``vt_high`` pass through two-flop
synchronisers. ``early``, ``late`` and ``sign`` are latched by their blocks
soon after the reference edge and are sampled directly at the falling edge.

========================= ==================================================================
module                    contents
========================= ==================================================================
``pll_ctrl``              top level, synchronisers, gain reload, accumulator phase and modulus
``sequencer``             bias wait, preset, band search, FLL control, hand-over, tracking
``lock_detect``           acquisition count, drift and cycle-slip tests
``div_counter``           divider edge counter in the ``div_clk`` domain, Gray-coded crossing
``frac_acc``              fractional accumulator and DTC code
``dtc_cal``               sign-error LMS of the DTC gain
``gain_from_n``           serial calculation of the gain from the channel word
``offset_loop``           slicer offset integrator
``apb_regs``              register block
``reset_sync``            reset synchroniser
``sync_bits``             two-flop synchroniser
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
the carry of the next addition, one edge ahead of the code. ``frac_acc``
keeps its own modulus output, one edge later, for the loop decks that
co-simulate it alone, and ``pll_ctrl`` keeps a copy of the accumulator
phase for the modulus and for dtc_cal.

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
preset opens with the release, but the pump waits five edges after
``div_rst`` falls. While the divider
was held, every reference edge left the PFD in its up state, and the
divider's first edge clears it. If that edge comes just ahead of a
reference edge, the PFD stays paired with edges a whole reference period
apart and would pump up for nearly the full period on every cycle, driving
vtune to its rail. The window is therefore set to +-0.75 T_vco for the
third and fourth edges after the release, and a late flag on both reads
releases the divider again, at most three times in a row. ``cp_en`` then
rises and the FLL is left in one of four ways:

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
by up to T_vco/2, so the divider is released again 64 cycles after the
hand-over. From then on the slicer offset loop runs, fast for 256 cycles and
slow afterwards, and dtc_cal is enabled once the fast phase is over
(320 cycles after the hand-over).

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
FLL (6)               cp_en from the fifth cycle, wsel for the pairing check    lock, failure, release
tracking (7)          gm_en, vt_mode, lock, wsel alternating                    slip, vtmon, channel
===================== ========================================================= =====================

Tracking and loss of lock
-------------------------

In tracking the divider is outside the main loop. Its edge lies where its
own delay puts it (the divider and pulser delay, 0.5 to 0.6 ns, which
drifts by 100 to 150 ps over temperature) plus a whole number of
oscillator periods that the last release fixed. A release cannot move the
delay, only the whole periods, so the PFD flags alone cannot judge lock.
We use the release as the reference instead.

``wsel`` alternates every cycle, so the flags arriving at a falling edge
belong to the window selected one cycle before. Each pair of a narrow and a
wide look places the edge in one of five zones: inside +-0.4 T_vco, between
the windows on the early or the late side, or beyond +-0.75 T_vco on either
side. A pair with a wide flag and no narrow flag of the same side, or with
flags on both sides, gives no zone.

* After a release (and 10 cycles of blanking) the zone that holds for 8
  pairs becomes the reference.
* A different zone that holds for 3 pairs asks for a release, which is how
  a drift past +-0.4 T_vco, or past any other zone edge, is followed.
* After that release the new reference is compared with the zone seen just
  before it. After a drift they agree, because the release lands the edge
  where the delay has moved it. After a cycle slip the release takes the
  edge back by a whole period, the zones differ, ``lock`` falls, the slip
  flag is set and the FLL takes over again on the same band.

A slip is reported about 35 cycles after it happens. A slow drift never
reads as a slip, whatever the delay. A slip is missed when the edge stays
beyond +-0.75 T_vco on the same side before and after it, or when it comes
while a new reference is being taken (about 26 cycles after each release).
A jump that leaves the edge in its zone is not seen at all, and inside
+-0.4 T_vco that can be up to 0.8 T_vco. vtune outside the tracking thresholds after 16 cycles in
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

DTC gain
--------

The gain is 12 bits with two fraction bits (gain / 4 is the code of one
oscillator period). At reset it is 3304, the one-period gain at N0 = 30.72
that the servoed DTC gives at typical (codes 819 and 833 at -40 and 125 C on
the dtc bench, a full scale near 258 ps), because a reset gain a few percent
off leaves several ppm on near-integer channels until dtc_cal converges. A write of the channel or of G0 starts
``gain_from_n``, which evaluates G0 (2 - N / N0) for N = n_int + F / 2^24 by
shift and add on one adder, and loads the result into dtc_cal 28 cycles
later. The arithmetic, with N in 24 fraction bits, is

.. code-block:: text

   scaled = (N * 34133 + 2^27) >> 28          34133 = round(2^20 * 25 / 768), 1/30.72 = 25/768
   ratio  = 2^17 - scaled                     2 - N / N0 with 16 fraction bits
   gain   = min((G0 * ratio + 2^15) >> 16, 4095)

and the gain differs from G0 (2 - N / 30.72) by at most 0.6 LSB over 29 to 32.

dtc_cal keeps the gain in a 22-bit accumulator (12 gain bits and 10 more
fraction bits). For reference edge k it forms d(k) = r(k) - r(k - 1) from
the residues of the accumulator (2^24 is one period) and updates

.. code-block:: text

   gacc = gacc + ((sign(k) ? -d(k) : d(k)) >>> shift)

where ``>>>`` rounds toward minus infinity. A gain that is too small makes
the edge early after a positive d, so the update raises it. The sum of the
updates over each block of 64 edges is kept, and every fourth reversal of
its sign (a block sum of zero is skipped) raises the shift by one. A block
is longer than the slowest residue wrap of the 1 MHz raster (312 edges at
4687 and 4688 MHz), so every block carries the large update of a wrap and
the gear is not slowed by the sign noise of the small updates between
wraps. A gain
accumulator that reaches its minimum or maximum register is set to that
value, the calibration-failed flag is set and the gain freezes until the
next reload. An integer channel gives d = 0 on every edge, so the gain
holds.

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
``step``, ``gain``, ``shift``, ``failed``) and ``gain_from_n``, and both are
compared with the RTL on every edge by ``tests/test_dtc_cal.py``.

Registers
---------

Every register is 16 bits at its own word address, and unused bits read 0.
An access to an address above 0x12 completes with ``pslverr``. The integer
and lower fraction writes are held until the upper fraction register is
written, and then the channel changes as one word. Flags are set by the
logic and cleared by writing ones.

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
0x06    band             4:0    16         r      current band
0x07    gain             11:0   3304       r      DTC gain in use
0x08    g0               11:0   3304       rw     one-period gain at N0, a write reloads the gain
0x09    gain_min         11:0   2400       rw     dtc_cal lower clamp
0x0a    gain_max         11:0   4000       rw     dtc_cal upper clamp
0x0b    cal_failed       0      0          r      the gain reached a clamp and froze
0x0b    cal_running      1      0          r      dtc_cal is updating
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

Verification
------------

``make rtl`` compiles the RTL with Icarus and synthesises ``pll_ctrl`` with
yosys, and fails on any error, failed check or latch. The generic synthesis
gives about 5900 cells, 2000 of them in the accumulator's code multiplier.

``tests/test_rtl_pll_ctrl.py`` runs the RTL in Icarus around a behavioural
plant of its own (a banded oscillator at a preset vtune, a divider edge at
its delay plus a kick, set patterns of window flags, vtmon levels and a
slicer with an offset). It checks the search at 4.68, 4.78, 4.79, 4.80 and
4.92 GHz and its trial bits, every FLL exit and its timing, the PFD pairing
check, the hand-over, the modulus timing, drift and slips with the release
landing inside and outside +-0.4 T_vco, the offset loop, the gain reload and
the registers. ``tests/test_dtc_cal.py`` compares ``rtl/dtc_cal.sv`` and
``rtl/gain_from_n.sv`` with ``sspll/dtc_cal.py`` on every edge of seeded
random and closed-loop sequences that reach both clamps and the slow gear.
``benches/logic_reset.py`` counts the output bits that are x or z from the
third falling edge in reset to the eighth after its release.

In the logic bench with the hand-written example parameters (the
behavioural phase-domain plant, not a transistor run), every one of its 17
cases passes, the reset test counts no unknown bit, and the cold start from
reset takes 26.8 us at 4800 MHz, 27.3 us at 4680 MHz and 28.0 us at
4920 MHz. The band search alone takes 2929 cycles (18.7 us), against
14 us in the plan's budget, because the last band and its neighbour get a
4 us count each.
