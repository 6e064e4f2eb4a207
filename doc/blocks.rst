Block interfaces
================

Every analog block is one subcircuit in ``blocks/``, named as its file, with
its supplies last (``vdd vss``). Bus bits are separate nodes named
``NAME_BIT`` (``band_4`` is the top bit of the band code). The top level
``blocks/pll.spice`` wires the blocks and puts a kit standard-cell buffer
(``sg13g2_buf_2`` on the digital supply ``vddd``) on every digital input,
so each block sees real edges from a real source impedance.

Bias currents
-------------

The bias block sources each current into an NMOS diode that sits in the
receiving block, so a pin reads about 0.4 to 0.7 V and the receiving block
chooses its own mirror ratio. Every output is 20 uA nominal.

========== ================================ =================================
pin        kind                             used by
========== ================================ =================================
ib_dtc     bandgap over rppd (V/R)          dtc
ib_pulser  bandgap over rppd (V/R)          pulser (pulse width)
ib_gm      constant-gm                      gm
ib_vco     bandgap over rppd (V/R)          vco tail
ib_outbuf  bandgap over rppd (V/R)          outbuf tails
ib_mmd     bandgap over rppd (V/R)          mmd CML cells
ib_cp      bandgap over rppd (V/R)          cp
ib_vtmon   bandgap over rppd (V/R)          vtmon thresholds
========== ================================ =================================

Port order
----------

========== ==========================================================================
block      ports
========== ==========================================================================
bias       en ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd vss
refreg     ib vdd_ref vdd vss
refbuf     ref_in ref_clk ref_clk_n vdd_ref vdd vss
dtc        ref_clk code_9 .. code_0 ref_d ib vdd_ref vdd vss
pulser     ref_d hold hold_b pulse pulse_b slk ib vdd_ref vdd vss
sampler    tank_p tank_n hold hold_b vs_p vs_n vdd vss
gm         vs_p vs_n pulse pulse_b en trim_1 trim_0 vtune ib vdd vss
slicer     vs_p vs_n slk trim_5 .. trim_0 sign vdd vss
lpf        vtune vss
vtmon      vtune mode low high ib vdd vss
vco        tank_p tank_n vtune band_4 .. band_0 ib vdd vss
coil       tank_p tank_n vss
outbuf     tank_p tank_n out_p out_n div_p div_n ib vdd vss
mmd        div_p div_n mod_5 .. mod_0 rst ref_d div_out rst_ref ib vdd vss
pfd        ref_d div_out rst wsel up dn early late vdd vss
cp         up dn en preset vtune ib vdd vss
========== ==========================================================================

Signs and timing
----------------

The oscillator frequency rises with ``vtune`` (Kvco > 0), and band code b
adds b units of bank capacitance, so band 0 is the fastest.

The sampling instant is the rising edge of ``hold``: the sampler tracks the
tank while ``hold`` is low and holds once it rises. ``pulse`` rises about 0.33 ns later, once the Gm has
settled on the held sample, and lasts Tp = 0.8 ns. ``slk`` rises after the pulse has ended and clocks the slicer,
because the slicer's kickback would otherwise move the 20 fF samples
while the Gm integrates them. ``hold`` falls after ``slk``, well before the
next reference edge.
A sample taken after the rising zero crossing of ``tank_p - tank_n`` holds
``vs_p > vs_n``, so the oscillator is early. The Gm then sinks charge from
``vtune`` during the pulse, which slows the oscillator. ``sign`` is high
when ``vs_p > vs_n``. The held samples sit near 0.37 V, so the Gm and the
slicer take them on PMOS pairs.

The slicer is a double-tail comparator. Its PMOS pair integrates onto two
nodes that open the feet of a precharged latch, and an SR latch behind two
inverters holds the sign for the cycle. The offset trim (two's complement,
``trim_5`` the sign bit) moves the gates of a half-size PMOS pair beside
the inputs through a resistor DAC, so nothing new loads the held nodes. A
positive code raises the threshold on ``vs_p - vs_n``, about 1.6 to 2.2 mV
a code near zero and -49 to +56 mV over the codes at typical (slicer bench,
schematic).

``vtmon`` compares ``vtune`` with 0.45 and 0.75 V while ``mode`` is low
(acceptance) and with 0.25 and 0.95 V while it is high (tracking).

The PFD raises ``up`` while ``ref_d`` leads ``div_out``, and the pump then
sources current into ``vtune`` (about 0.5 mA each way). ``preset``
connects ``vtune`` to about mid-rail (0.58 to 0.64 V over the corners).

The divider counts N = 4P + S input cycles (P is 7 or 8 from ``mod_5``, S
from ``mod_1`` and ``mod_0``), so only the moduli 29 to 32 are defined. It
takes the modulus bits at the start of its cycle, before the logic changes
them. The logic's ``div_rst`` holds the divider in reset. A kit flip-flop
clocked by ``ref_d`` lets it go on the DTC edge after ``div_rst`` falls,
and four CML latches on the input clock then release the first
divide-by-2 in its master's hold phase, while every later stage, the
counter in its load state included, is let go while its clock is still.
The first count is therefore an ordinary one at any release phase. The
flip-flop's inverted output (``rst_ref``) holds the PFD in reset with the
divider, so the first DTC edge that the PFD sees is paired with the
divider's first edge. From the first oscillator edge after the releasing
DTC edge to ``div_out`` takes one modulus plus the divider's delay, 387 ps
at typical, 781 ps at slow and 269 ps at fast (mmd bench, commit 1ed80c8,
schematic), which the model and the logic bench's plant take from the
model bench's own divider deck.

The logic updates the DTC code and the modulus on the falling edge of the
buffered reference, half a period before the rising edge that uses them.
Because the divider takes the modulus as its count starts, ``pll_ctrl``
drives the modulus from the carry of the next addition. ``frac_acc`` alone,
as the loop decks co-simulate it, presents each modulus one edge later,
which those decks do not see because they judge the tank count.

The DTC's ramp current is servoed to the reference period. A replica ramp
is restarted after each rising reference edge and must trip exactly at the
falling edge, and an early-late detector pumps the shared control gate of
both ramp sources. The one-period code is then nearly a constant share of
T_ref, and the logic computes the gain from the channel word. The servo
integrates onto a bare capacitor, so every deck that holds the DTC starts
it at the level that ``benches/dtc_servo.py`` finds for the corner, and
starts its reference low. The loop benches' DTC deck then settles it over
three edges at code 0 at typical and slow and eight at fast, and their loop
decks start where that deck ends.

The gain at reset comes from the servo alone, with no foreground
measurement before hand-over. It does not hold the plan's budgets yet. The
one-period code reads 3080 to 3320 over the corners and temperature ends
against the reset gain of 3304, and because the servo times the reference's
high phase, 40 and 60 % duty move the full scale by about -20 and +20 %
(dtc bench runs of commit 4873a81, schematic). The bang-bang detector
leaves a dead zone of about 2 % of gain, so the servo stops near +2 % from
above and -2 % from below. A servo over whole periods with a reset-delay
detector took duty, supply and the dead zone out in its second build, but
its one-period code still moved 6.7 % from -40 to 125 C at typical, so it is
not in the product (the failures document, DTC).

Each plate of a bank bit is written as one strip of the bit's units' area
and perimeter rather than as a unit with ``m`` at its count. The kit's MIM
draws one mismatch value for each instance and ``m`` copies it onto every
unit, which gave bit 9 about 23 times the spread of 512 separate units and
a 13 LSB step at the carry into it on a mismatch sample. The strip's own
draw scales with its area as the sum of the units does.

The delay must depend on the present code alone. The bank's bottom plates
are therefore cleared with the ramp reset, the replica comparator has a load
gate of its own, and the cascode and load gates sit on diodes stiff enough
to forget the previous ramp within a cycle. The detector's phase is held
high from the rising edge, so the replica's reset never reads as a late
trip. In the loop benches' DTC deck the two edges at code 0, before and
after eight other codes, then agree within 0.15 ps at typical and fast and
0.26 ps at slow (settle runs, schematic).

Rules for the sequencer and calibration
---------------------------------------

The design review (findings 23 to 27) fixes the rules that the sequencer,
the lock detector and ``dtc_cal`` follow (the control logic document
describes them), and
each comes with a logic bench case:

========================================  ==========================================
rule                                      case
========================================  ==========================================
``dtc_cal`` correlates the slicer sign     channels at 4687 and 4688 MHz, and N = 30
with the change of the residue since the
previous edge, which is zero at an
integer ratio
the DTC gain starts from the channel       cold start from the reset gain at every
word, because the servo holds the          corner
one-period code nearly constant
the band search keeps the band nearest     a channel 2 MHz from a band edge
the channel, with a final 4 us count and
the faster band on a tie
a lock is accepted only with vtune         lock at 125 C held while the die cools
inside 0.45 to 0.75 V, and tracking
holds inside 0.25 to 0.95 V
the divider is released on a DTC edge,     FLL start 15 periods off
``vtmon`` is ignored until the FLL's
ring has decayed, and the time-out lies
above the FLL's settling and lock count
========================================  ==========================================
