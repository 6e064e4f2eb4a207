Verification
============

Every row of the specification is judged by ``signoff run signoff/sspll.toml``,
which CI runs through ``make check`` after the unit tests. Each bench is a plain
ngspice deck or a command script in ``benches/``. One run covers one corner, or
one corner at one temperature end where the row asks for both, in a single
ngspice process with ``set num_threads=1``. Rows of the same bench at the same
point share their run.

The whole sign-off, planted faults and mismatch samples included, must land
within CI's 120 minutes on the slowest machine it runs on. It cannot fit the 200 CPU minutes that a machine
of two cores would need within CI's 120 minutes, because the row-defining
transistor runs alone take about 180 CPU minutes (see ``signoff-cost`` in the
pending list). ``.ci/run`` prints the wall time, the CPU minutes of every
process it started (user plus system), and the CPU time of each bench, the sum
of the ``cpu_s`` that every run prints as it ends (its own and its children's
user and system time). ngspice's ``Total elapsed time`` is wall clock, and on a
loaded machine the same DTC deck read 48, 59 and 111 s in three benches of one
run, so the cost of a bench is taken from its CPU count.

A run of the burst, settle or model bench starts the decks that wait on no
other deck side by side, each a single-threaded ngspice or Icarus process with
its own deck and log (``sspll/parallel.py``): the DTC deck beside the free
oscillator's band and start runs, the burst with its step beside the one
without, and in the model bench the oscillator's chain, the reference path's
chain and the divider's beside one another, with the ten cold starts at once.
A later deck starts when fewer threads are runnable than the run may use cores
(threads counted from their states under /proc, which a container keeps to its own),
or when an earlier deck of the same call has ended, so that on a full machine
the decks run one after another as before and the sign-off's other runs are
not slowed. The decks and their figures are those of the runs one after the other (the
model at fast, the settle run at typical and the burst at fast gave the figures
of the clean-clone CI run of commit 8a08d06 to the last printed digit, in
development runs of the schematic), and the CPU count does not change; the
wall time of a run falls to its longest chain. It matters where the other
benches leave cores free: after the last short runs of the sign-off, when only
the bursts and settle runs are left, and under the planted loop-filter fault,
where the three model runs are the only ones.

Pricing a bench
---------------

The CPU time of a transient run is close to the product of the transistor count,
the time points, the Newton iterations a point (about 2.7) and the time of one
PSP device evaluation in the kit's models (about 11 us). A 450-transistor loop at
50 points per 4.8 GHz cycle therefore costs about 13 ms a point. The kit's
resistors and MIM capacitors are not counted, and their share is carried by the
evaluation time.

The osc, dtc and mmd decks print ngspice's ``rusage`` when their transients are
done, which gives the analysis time, the time points and the iterations. The dtc
bench prints them after every transient, because ``reset`` clears the counters. The estimate was
checked against that accounting on the schematic at typical, from
``signoff sim signoff/sspll.toml BENCH --corner typical``:

======= ======= =========== =========== ========== ========= ============== ===========
bench   temp    transistors time points iterations analysis  evaluation     estimate
                                        a point    (s)       (us)           (s)
======= ======= =========== =========== ========== ========= ============== ===========
osc     -40 C   64          43 307      3.26       116.4     12.9           82
osc     125 C   64          43 300      3.13       103.1     11.9           82
dtc     -40 C   115         40 365      2.30       128.8     12.0           138
dtc     125 C   115         41 312      2.31       132.1     12.0           141
mmd     27 C    715         17 107      2.87       461.1     13.2           363 (former divider)
======= ======= =========== =========== ========== ========= ============== ===========

The evaluation time agrees within 20 %. The oscillator takes 3.1 to 3.3 iterations
a point, so its estimate is about 25 % low. Each process loads the kit in about 1 s.

The dtc bench sets its code sources with ``alter`` in one circuit, with no
``reset``, at a largest step of 10 ps. It steps through 47 codes, every 32nd code
and both sides of every carry between the DTC's segments. The INL of the earlier
78-code runs came out the same when read again at every 16th, 32nd or 64th code,
so the plan's 128 codes are not run.

The mmd bench drives the divider from the output buffer's tap at 5.3 GHz, at 30
points an input period, which counts every period within 0.01 of an input period of
a run at 50 points. A short first deck measures the delay from ref_d to the hold
edge through the pulser and sampler, which gives the DTC edge's phase against the
tank in lock. The bench then releases the divider eight times on real ref_d edges
from a kit buffer, starting at that phase and stepping by an eighth of an input
period, and each release is followed by its own moduli (30/29, 32/31, 31/32, 29/30,
31/31, 32/31, 30/32, 29/31), so that every one of 29 to 32 and every order of 31
and 32 is counted. Every period after a release must equal its modulus, the first
counted from the synchronised release, which is read from the settled grid of the
first divide-by-2's 4th to 11th rises. The bench prints the delay from each
releasing DTC edge to div_out and the divider delay that the model uses. It takes
491 to 571 CPU seconds a corner on about 18 760 points (commit 1ed80c8, schematic,
through ``signoff sim``), against 124 seconds a corner for the three releases
before. The eight releases run in two decks of four side by side, the second
deck's latency held to that of the first release at the loop's own phase. At fast
the run then took 4.8 minutes and 557 CPU seconds where the single deck took 11.0
minutes and 608 seconds in the clean-clone CI run of commit ca08e17, with no count
error either way and the same delays within 5 ps (development run of commit
868238f, schematic).

When a deck holds XSPICE devices, as every loop deck does for the accumulator's
d_cosim, ngspice lowers trtol from 7 to 1. That held the step below its maximum on a
third to a half of the loop runs' points. The settle and burst decks set trtol back
to 7 (``set xtrtol=7``) and use KLU, which gave the same points and errors at about
15 % less CPU. The settle run's largest step is 12 ps. Its first sampling error
moved by 1.3 ps against an 8 ps run over 12 cycles of the CI run's typical deck of
commit c516f1c, a shift of the hold edge that its alignment run takes out, and
lock_error_ps by 0.18 ps in whole settle runs at typical on commit e2763fc. A 14 ps
step saved no points, because the truncation error then holds the step near 12 ps
(26 123 points for 46 cycles at fast), and it moved the errors by up to 1.14 ps and
the code-0 edges of the DTC table apart by 1.06 ps, which fails the run (development
run at fast on commit fed7890). The burst runs at 8 ps, the refspur bench's step.
At typical it then read 6.17 % against the model where 6 ps read 7.66 %, the
step's error 9.67 against 9.47 ps and the end error -5.82 against -5.65 ps, with
no lock fault and the same power within 2 uW, at 1 492 against 2 028 CPU s on a
loaded machine (commit a74ea26 against 719bbf3). At slow and fast it counted no
fault either (commit 24326ee). All three loop benches take the DTC gain from one
deck at 12 ps, whose slope at the fast corner lay within 0.05 % of a deck at
4.9 ps. All of these are schematic runs through ``signoff sim``.

The settle run lasts the loop model's settling to 2 ps, four cycles for the
transistor loop's lag behind the model, and then the 32 cycles of the window, 46
cycles at fast. The loop came within 2 ps one cycle after the model at typical and
six after it at slow, where the window's first cycle read 2.077 ps (commit 4a74967).
Its deck holds 1 433 transistors and takes 4.1 iterations a point, of which about
0.3 come from the XSPICE events of the behavioural divider's clock. At fast it costs
24 ms a point on a machine of the fast kind, nine tenths of it in the device
evaluations.

The logic in the loop decks
---------------------------

The settle, burst and refspur decks co-simulate ``pll_ctrl`` itself in Icarus
through d_cosim. ``benches/pll_ctrl_cosim.sv`` resets it and then writes the
state that a long lock leaves: the sequencer in tracking with its timer run
out, so the offset loop and dtc_cal run in their slow phases, the deck's gain
in dtc_cal with its clamp limits, and the code path's three-edge pipeline, so
that edge k gets the residue 1 - kF. The lock detector starts from its reset
and takes its first zone from the deck's own divider about 13 edges in. The
Gm enable is gated until the deck closes the loop, and bits that start high
leave inverted and are restored by a kit inverter, because d_cosim holds
every output low at the operating point. The code, modulus, band, trims, Gm
enable and mode bits drive the blocks, the slicer's sign is fed back, and in
the settle and burst decks the PFD's flags, vtmon's comparators and the
divider too (the refspur deck leaves the FLL's blocks out and ties their
inputs low). Each deck prints the logic's LOCK, slip flag and modulus steps
and fails where LOCK fell without a slip. ``tests/test_pll_ctrl_cosim.py``
checks the first 24 codes, moduli and the gain of the started logic against
the accumulator's arithmetic on three channels.

At typical the decks gained about 30 equations and at most 1.1 % of time
points (development runs through ``signoff sim``, schematic). The figures
against the clean-clone CI run of commit ca08e17:

=========================== ================ ================ =====================================
figure                      commit ca08e17   with pll_ctrl    run
=========================== ================ ================ =====================================
settle lock error, typical  2.097 ps         2.505 ps         settle bench, commit cc4dd5b
settle lock error, slow     2.521 ps         2.573 ps         same
settle lock error, fast     2.505 ps         2.530 ps         same
lock_faults, typical        0                0                burst bench, same commit
model_agreement, typical    7.31 %           7.56 %           same
power, typical              31.42 mW         34.11 mW         same
ref_spur_corners, typical   -43.34 dBc       -43.58 dBc       refspur bench, commit b43048a
ref_spur, worst sample      -43.40 dBc       -43.71 dBc       same
=========================== ================ ================ =====================================

The power rose with the logic's estimate alone, 6.94 mW from 5913 cells to
9.63 mW from 6724, because every output and the pipelined arithmetic are
registers now. The analog supplies are unchanged. The settle run's error
follows the earlier run cycle by cycle within about 0.4 ps and its worst
cycle is the same one (cycle 25), but the largest error at typical rose by
0.41 ps. The decks differ from the earlier ones in ``wsel``, which now
alternates from edge 10, in a modulus one edge earlier (the pll_ctrl timing
that the divider needs, where ``frac_acc`` gave it one edge late), and in one
landing step of the modulus near edge 17, since the lock detector lands the
deck's divider edge as after a release. Each changes the events of the time
step, and the run notes a hold edge that wanders by 0.3 ps a cycle at the
run's 12 ps step, but the share of each has not been isolated. The refspur
figures come from a wrapper written for an earlier pipeline of the logic,
with the same residue sequence. The code bits now leave 300 ps after the
falling reference edge, which moved the settled error from -2.27 to
-1.97 ps.

Settle and burst runs
---------------------

Every loop bench finds the servo's level with the search of ``benches/dtc_servo.py``
(to 2 ps of the replica's trip). The search starts at the corner's level, 0.608,
0.730 and 0.514 V at typical, slow and fast, and takes a Newton step along that
corner's slope, so the corners stop on the first run and a mismatch sample on the
second. The DTC deck starts there, with the receiver's coupled node and mean where
a running reference leaves them, and runs three edges at code 0 at typical and slow
before its measured codes and eight at fast. From the search's level the code-0
delay came within 0.05 ps of its later value from the fourth edge at typical, slow
and the five samples, and from the ninth at fast, where the replica's reset leaves
it 17 mV fuller after the operating point than after a running cycle (the 25 DTC
decks of the clean-clone CI run of commit 4bbedb7). Its loop decks start
from the servo and receiver state that the DTC deck ends with. From the search's
level the servo moved 3 uV over the whole deck and the code-0 delay settled within
0.04 ps after three edges at typical (commit a74ea26), so no separate settling run
is needed. The burst's and the refspur bench's loop decks run at 8 ps and start from
the end of the 12 ps DTC deck. A start made at 5 ps left the servo within 0.030 mV
and the receiver's nodes within 3 uV of the 12 ps one (fast, commit 3987c75). Each
deck saves the servo node, and each bench prints ``servo_drift_mv``, the largest
least-squares drift of the servo, read 1 ns before each edge, over the runs that
measure three edges or more. A drift above 0.05 mV an edge fails the run. The short
alignment runs end at the lock sample and give no drift. The DTC deck that gives the
loop's gain holds code 0 at its first and last measured edges, and a table whose two
edges at code 0 differ by more than 0.5 ps (``dtc_zero_spread_ps``) fails its run.
Both are judged after the bench has printed its figures, so a failed run still shows
them. The table has 10 codes up to 880. Its slope came within 0.02 % of the 17 codes
up to 960 that it replaced, at typical and at fast. The deck runs the table's codes
once before the measured pass. On mismatch sample 5 at typical of the bias block of
commit 6f2a073 the servo rose by 0.22 mV over a single pass, after the first high
code, and the code-0 edges differed by 0.86 ps. With the unmeasured pass ahead they
differed by 0.08 ps and the servo drifted 1.3 uV an edge (refspur, commit 83e16af and
a copy with the pass, schematic). The pass adds nine edges to each loop bench's DTC
deck, about 200 CPU seconds a run.

The burst finds its equilibrium e0 on its own deck, with the receiver, DTC,
pulser and divider on transistors. One run up to the lock sample gives the
hold edge's delay and the sampler's lag in the loop. The equilibrium run then
repeats that start with the hold edge on a crossing and continues with six
probe cycles at -6 to 16 ps from the predicted crossings, each edge moved back
by the DTC's delay at the accumulator's code. Each probe's own error and Gm
charge are measured, e0 lies where the charge changes sign, and the lock
sample's phase in the same run places the start at e0. The stepped and the
unstepped burst both start from that one preparation. ``model_error_pct``
compares the step's response alone, the stepped run's error less the
unstepped run's cycle by cycle, with the model's sampled loop run from the
same start with the step and without it. The difference takes out of the
transistor side a disturbance common to both of its runs. The model's two runs
start from the burst's preparation, not from the unstepped burst's own
trajectory, so a start frequency error that the transistor loop carries and
the model does not still counts against the model.

``power_mw`` is the burst's analog and logic supplies from the Gm's enable to
the end, plus ``logic_power_mw``, an estimate for ``pll_ctrl`` until the flow
reports its power. The estimate takes the cell count of yosys's generic
synthesis (``make rtl``) and the energies below, from the kit's typical
library at 1.20 V and 25 C with the least input slew, at 156.25 MHz.

============= ============= =================================================================
cell          energy a      basis
              cycle (pJ)
============= ============= =================================================================
flip-flop     0.058         clock pin 0.031 (sg13g2_dfrbp_1), its 2.8 fF and 2 fF of clock
                            wire 0.007, output switching a quarter of the cycles at 0.082
gate          0.002         output switching a quarter of the cycles at 0.008, of which
                            0.003 inside the cell and 0.005 in 7 fF of load
============= ============= =================================================================

Its 582 flip-flops and 5 331 gates give 6.94 mW. The generic gates are simpler
than the kit's cells that they would map to, so the count, and the estimate,
lie on the high side.

Oscillator and accept benches
-----------------------------

The oscillator bench's deck wires the oscillator as the top level does. The bias
block feeds ``ib_vco`` and ``ib_outbuf`` and sources its other outputs into diode
loads, the band bits come through kit buffers, vtune comes through the filter's
R1 and C2 estimate, the sampler tracks the tank, and the buffer drives 200 fF a
side with its divider tap loaded. Each point starts from its operating point
and an 8 mA kick, and runs undamped trapezoidal integration at 2.5 ps for 6 ns.
The frequency is read between 4.5 and 6 ns. Over the first 4 ns the frequency
falls by about 0.7 % while the amplitude grows to its limit. At 2 ps, band 0 at
0.82 V at fast and 125 C, band 0 at 0.95 V at typical and 125 C, and band 31 at
0.25 V at slow and -40 C and at 0.45 V at fast and -40 C read within 0.03 % of
the last 10 ns of 50 ns runs. A step of 1.5 ps in place of 2.5 ps moved band 0
at fast by 0.029 % and band 31 at slow by 0.024 % (development runs of commit
3012fce, schematic). A kick three times larger, after which the amplitude settles from
above, read band 31 at slow 0.15 % low 2.5 ns after it, so the window was not
moved earlier. The model bench's tuning table and the loop benches' presets use
the same deck.

The FLL keeps a lock only while vtune lies between vtmon's accept thresholds, so
the ends of the range are judged where vtmon itself switches. The accept bench
first ramps vtune through R1 and C2 at 50 mV a microsecond, from 0.6 V up to
1.0 V and down to 0.2 V, with vtmon in accept mode on the bias block's current
and its flags loaded by kit buffers. The high threshold is the vtune at which
``high`` crosses half the supply on the way up, the low threshold the one at
which ``low`` does on the way down. Half the ramp rate moved them by 0.9 and
0.5 mV at fast and 125 C. Band 0 then runs at the high threshold and band 31 at
the low one on the oscillator bench's deck, and band 0 runs again at half the
step, which must agree within 0.05 % or the bench fails. The rows accept_high
and accept_low hold at every corner and both temperature ends, and
accept_high_low_supply and accept_low_low_supply hold fast transistors at
1.14 V as well, because the varactor's gate biases follow the supply.

In the clean-clone CI run of commit 55b0f86 an oscillator bench run took 310 to 324 CPU s, its 67
points at about 4.6 s each, against about 1 s a point before the step and the window moved, and an
accept bench run took 36 to 42 CPU s, on a machine whose yardstick read 13.89 s (22 to 23 and 2.6
to 3.0 units).

Model bench
-----------

The model bench measures the blocks at its corner and writes the model's
parameter file before it prints a figure: the oscillator's tuning at five
bands and six vtune points at -40 and 125 C, the detector's charge against
the sampling error and its equilibrium e0, the DTC transfer at 14 codes at
the loop decks' 12 ps step, the divider's delay, the pump's currents, the
filter from the kit's devices, and the noise sources at their operating
points (.noise, and a transient of small charge kicks for the oscillator's
impulse sensitivity). The transfer deck starts the DTC's servo at the
equilibrium that the servo search finds and runs eight reference cycles at
code 0 before its measured edges, as the loop benches' DTC deck does. The
sine and noise decks then start from the servo and
receiver state that it reached. A transfer run whose servo drifts by more
than 0.05 mV an edge, or whose two code-0 edges differ by more than 0.5 ps,
fails. The slicer's threshold is bisected against e0 to 0.2 ps, in three runs
of a lead-in edge and three decisions from the detector run's 10 ps bracket.

The reference path's jitter is taken stage by stage. Each stage of the
table at the top of ``benches/model.py`` has its input held at the level
that puts its output at its crossing, and its own output noise there is read
over its output's slope at the crossing in the DTC transfer run, averaged
over the codes of one period. The receiver's pair has a deck of its own, and the
thirteen later stages share one deck, in which every held node has a
transconductance to its level source and each stage's analysis turns on
the holds of its own nodes and leaves the others open at zero gain, so
that the kit is loaded once. The receiver's pair stands at its crossing by
its own mean and is read with its input network. The ramp's current noise
moves the trip by its charge over the ramp, so its spectrum is weighted by
the ramp's window, and the quiet rail's share of every stage, which ngspice
lists by device, adds in amplitude over the stages. A short run with the
0.4 V peak-to-peak sine gives the receiver's slopes for the sine reference.
It starts the receiver's coupled node at the settled mean plus the sine's
value at time zero and reads its second and third edges, whose slopes lay
within 0.3 % of the sixth and seventh at fast and typical. The model prints
the jitter with either reference and takes the worse as ``jitter_ps``.

The Python model (``sspll/model.py``) gives the bandwidth and phase margin
over every channel of the 1 MHz raster from the sampled loop's one-period
map, with the detector's charge slope scaled from the 4.6875 GHz tank that
it was measured on to each channel. It gives the jitter estimate at the
worst fractional channel, the fractional spur of every channel with the
simulated DTC transfer and the gain that the bit-exact copy of ``dtc_cal``
reaches in 100 us, and the hold margin after a lock made at one temperature
end. The cold start runs the RTL in Icarus around the plant on that
parameter file at the corner's own temperature (27, 125 and -40 C), at 4680,
4687, 4688, 4844 and 4920 MHz, each once as it comes and once with a forced
band retry, and the worst of the ten is the figure. The retry is forced by a
misread of the search to the first slower band that cannot reach the channel
inside the accept window. A channel still outside 1 ppm at the end of its 60 us
run counts as 60 us, a lower bound that fails the row. ``make params``
regenerates the committed parameter files of the three corners, which the
logic bench reads at typical.

A mismatch sample is judged on its fractional spur alone, so its run tunes
the oscillator at its own temperature only and leaves out the divider, the
oscillator's phase noise (a short run up to the first kick gives the tank's
swing), the sine run and the slicer. It keeps the CMOS reference path's
noise, because that noise dithers the decisions of the model's ``dtc_cal``.
Its parameter file says ``"sample": true``, and the model refuses a file
without those figures unless it says so.

The typical run of ``make params`` on commit 8cff9f0 and the same command
at fast (schematic, through ``signoff sim``, on a machine loaded to about 8
of its 8 cores) gave the figures and costs below. At slow the transfer deck
fails its code-0 check, so ``make params`` stops there and the committed
slow parameter file is the earlier one. The time of a deck is ngspice's
``Total elapsed time`` summed over its runs, and CPU is the bench's
``cpu_s`` (ngspice and Icarus) plus its ``python_s``.

=================================== ======= ========== ==========
deck                                runs    typical    fast
                                            (s)        (s)
=================================== ======= ========== ==========
oscillator tuning, 40 points        4       37.8       38.8
impulse sensitivity, 20 kicks       1       10.6       11.7
servo equilibrium search            5 or 6  29.2       45.4
DTC transfer, 26 edges at 12 ps     1       84.6       100.5
stage noise                         14      37.6       110.0
sine edges, 3 edges                 1       11.6       16.9
detector and alignment              3       20.3       26.4
slicer bisection, 8 edges a run     2       52.1       48.6
divider                             1       15.1       11.5
all decks                                   298.9      409.7
CPU, ngspice and Icarus                     303.4      417.9
CPU, Python                                 25.1       25.2
=================================== ======= ========== ==========

================== ============ ============ ======================
row                typical      fast         figure
================== ============ ============ ======================
jitter             0.884        0.740        ps rms, sine reference
frac_spur_corners  -48.96       -48.46       dBc
cold_start         33.12        30.195       us
bandwidth_low      4.292        4.076        MHz
bandwidth_high     5.367        4.903        MHz
phase_margin       62.13        60.88        deg
temperature_hold   75.01        159.57       mV
================== ============ ============ ======================

A run therefore costs 5.5 CPU minutes at typical and 7.4 at fast, against
the aim of 3. Of two mismatch samples at typical through ``signoff sim``
on commit 9d93ea1, the second read -45.86 dBc of fractional spur for 3.7
CPU minutes, and the first failed its code-0 check (see Design failures).
With the code-0 agreement set to 2 ps in a copy of commit 1971f5c, before
the DTC's second fix, the slow corner read 3.413 to 5.304 MHz
of bandwidth, 61.29 deg of phase margin, 1.073 ps of jitter, -47.54 dBc of
fractional spur, 43.0 us of cold start and -434.84 mV of hold margin. These
are not settled measurements and judge nothing.

Every row is judged at the Gm's reset trim 1. The planted fault
``tests/faults/lpf_r1_half.patch``, applied to a copy of commit 1971f5c,
gave a phase margin of 45.61 deg at typical and 40.89 deg at fast through
``signoff sim``, so the row fails at fast only. At slow, with the code-0
agreement at 2 ps and that corner's decks reused with the filter's
operating point run again, it read 45.24 deg, and through ``signoff sim``
on commit 8cff9f0 it stopped on the code-0 check. At trim 1 the fault is
therefore caught at one corner, by 4 deg.

Logic bench
-----------

The logic bench runs ``pll_ctrl`` in Icarus through cocotb and closes its
loops around a phase-domain plant of the analog side (``sspll/plant.py``),
stepped once a reference period with the logic's outputs held. The plant
integrates the oscillator phase from the model's tuning, charges R1, C1 and
C2 with the Gm charge of each sample and with the pump current while the
tri-state PFD is up or down, and delays the reference edge by the corner's
DTC transfer. The divider takes its modulus as each count starts and is
released on a DTC edge, its first count starting on the first oscillator
edge after that DTC edge, and the PFD is held in reset with it until that
edge has passed. The detector's charge is scaled to the channel's frequency
and repeats every oscillator period, the pump takes the block's measured up
and down currents, and both overlap for the PFD's reset delay on every
cycle. The sampling instant carries the reference path's noise from the
parameter file, the worse of the CMOS and sine figures (2.09 ps rms an edge
with the sine at typical), and the slicer 0.17 ps rms, both seeded, because
a noiseless slicer gives the offset loop nothing to average. Each of the 21
cases passes or fails on its own, and a failed case is counted in
``failures`` rather than stopping the bench. A case that fails for a cause
outside the logic stays in and is listed in ``LISTED_MISSES`` of
``benches/logic.py`` with that cause. It is printed as a listed miss and counted
in ``listed_misses`` instead, and a listed case that passes counts as a failure.
The one listed miss is ``temperature_drift`` at slow, where the lock band at
4800 MHz cannot tune its own drift from -40 to 125 C (temperature_hold). The cold start ends at the
first window of 1024 reference cycles (6.55 us) within 1 ppm of the channel
that stays there to the end of the run, and is stamped at the window's
centre, the instant its mean frequency describes. By arithmetic a 256-cycle
window scatters by 0.76 ppm rms from the sine's noise alone. The
reset test holds ``rst_n`` low with every input driven and counts the
output bits that are x or z during and after the synchroniser's cycles.

Reference spur
--------------

The refspur bench runs the loop in tracking on transistors at N = 30.72, with
the FLL and the vtune monitor left out and their loads estimated, and the DTC's
servo started as in the settle and burst runs. The Gm is enabled before the
first reference edge, and the loop is judged in lock from edge 2 for 9
reference cycles. The trim puts the spur deck on the channel over the second
reference period, the one that ends at the lock sample, with that sample
within 2 ps of a crossing. The first period is not used, because the tank runs
0.5 to 1.5 MHz faster over every later period than over it, and a loop trimmed
there was still settling 5 to 16 ps from the crossing over the window. A trim
that puts vtune outside vtmon's window steps the band after that one run.

The spur is read from the rising zero crossings over the 8 cycles after the
lock edge's own. A least-squares fit of a line, Legendre terms of order 2 and
3 in the window's time and each harmonic of the reference within f/Q gives
the peak deviation beta, and the sideband is 20 log10(beta/2). The Legendre
terms take up the loop's slow settling, which can otherwise leak into the
first harmonic (in the bench's unit tests a tone beside a 20 ps exponential of
20 ns reads 1.2 dB high with the line alone), and they cannot take up a tone
at the reference because the fit is joint over whole periods. ``settling_ps``
is the span of that fitted settling over the window, and the sampling errors,
their spread and the vtune drift over the window show whether the loop stood
still. The vtune tone at the reference, converted through Kvco, is printed as
its own share.

The window holds 8 cycles because on the 24-cycle records of commit 3987c75
every 8-cycle window read within 0.25 dB of the 18-cycle window at fast, where
the figure hardly depends on the sample's phase. The largest step is 8 ps,
because steps of 4, 5 and 8 ps gave figures within 0.16 dB at typical
(schematic, blocks before the servoed DTC). The DTC gain is the loop's own,
the least-squares slope over one period from the DTC deck at the bench's
step, as in the settle and burst runs. The slope between codes 0 and 512
that it replaced lay about 3 % off. Signoff runs the bench at every corner
and for five mismatch samples at typical.

The bench's cost by part is below, in seconds of ngspice's ``Total elapsed
time`` summed over each part's logs, with ``cpu_s`` as the bench printed it.
The runs are schematic runs through ``signoff sim`` on a machine loaded to
6 or 7 on its 8 cores, the 24-cycle bench on commit 3987c75 and the
9-cycle bench on commits b8d41a7 (fast, slow) and 7854b09 (typical). A trim
run now holds three reference edges instead of two. The fast corner's
24-cycle run spent about 160 s on six trim runs, three of them on a band
that it then left, and only the last three runs' logs were kept.

======================= ============== ============== ============== ==============
part                    fast           fast           typical        typical
                        (24 cycles)    (9 cycles)     (24 cycles)    (9 cycles)
======================= ============== ============== ============== ==============
servo level search      40             32             34             42
servo settling run      63             58             65             70
DTC deck                80             76             107            78
free onset runs         20             21             7              6
trim runs               about 160 (6)  about 110 (3)  88 (3)         128 (3)
main run                356            109            269            133
main run points         22 974         10 319         20 757         9 303
cpu_s                   705.1          422.7          579.1          466.5
======================= ============== ============== ============== ==============

At slow the bench took 573.8 s (main run 298 s, four trim runs 101 s) and
then 375.9 s (main run 114 s, three trim runs 104 s). The servo, its
settling run and the DTC deck, about 170 to 190 s, are the same deck in
every loop bench and are now 40 to 45 % of the run.

Cost of the loop benches
------------------------

The whole pll holds 2 085 transistors, among them the divider's 625, the
pulser's 323 and the DTC's 289. The runs below are schematic runs at fast
through ``signoff sim`` on a machine of the fast kind (the osc bench takes 56 s
a run), shared with up to six other simulations on its 8 cores. The seconds are
each deck's ngspice ``Total elapsed time``, and ``cpu_s`` is the bench's own
count of its children's CPU time. CPU seconds on a shared machine move by up to
20 % from run to run, so the points and iterations are the firmer measure. The
servo and DTC rows are the settle bench's, and the burst runs them again.

=============================== =========== =========== ========== ===== ==============
deck                            transistors time points iterations runs  seconds
                                                        a point          (all runs)
=============================== =========== =========== ========== ===== ==============
servo level search              764         about 1 000 3.0        5     40
servo start, 12 cycles at 12 ps 764         8 798       3.26       1     51
DTC gain, 14 edges at 12 ps     852         7 603       3.05       1     57
settle band runs, 8.8 ns        205         2 236       3.35       3     27
settle fit points, 52 ns        205         13 301      3.34       2     93
settle probe and alignment      1 433       about 1 005 4.1        4     109
settle run, 52 cycles           1 433       29 668      4.13       1     713
burst free runs                 205         1 273 to    3.5        7     113
                                            15 389
burst timing runs               782         about 2 330 3.53       3     54
servo start, 12 cycles at 5 ps  764         15 857      2.78       1     96
burst alignment                 2 085       1 869       3.64       1     70
burst equilibrium, 7 samples    2 085       10 121      3.66       1     351
burst, stepped and unstepped    2 085       15 036      3.66       2     960
=============================== =========== =========== ========== ===== ==============

Unchanged (commit 3987c75) the settle bench took 1 097.8 CPU seconds and the
burst 1 807.3 at fast. Nine tenths of every loop deck's time is device
evaluation, and ngspice's tolerances hardly move the iterations (3 % at most
for abstol 1e-10, vntol 1e-4 or reltol 3e-3 on the settle alignment run), so
the cost follows the points of the transistor cycles. The settle run now lasts
six cycles less at fast (26 360 points), the bench took 1 022.1 CPU seconds
there (commit fed7890) and 938.4 at typical, where its run of 44 cycles made
25 194 points (commit 4a74967). The burst's loop decks no longer need the
servo start at 5 ps, and they run at 6 ps, which made a fifth fewer iterations
at fast. The burst took 1 491.7 CPU seconds at fast (commit f98bc2a at 6 ps) and
1 511.1 at typical (commit 90e1baa). Its two loop runs alone cost about 900 s,
so a burst within 14 CPU minutes, or a settle bench within 9, needs fewer
transistor cycles than these benches run.

Cost of the sign-off
--------------------

The clean-clone CI run of commit ca08e17 on 8 cores (schematic), which raised
the time-outs alone, took 72 minutes 38 seconds and 506.8 CPU minutes, with the
specification's runs in 62 minutes and the planted faults' reruns in 10, and
printed the same figures. By bench: burst 6 548 s, refspur 6 020 s, model
5 055 s, settle 4 605 s, faults 3 447 s, dtc 1 816 s, mmd 1 708 s, osc 808 s,
bias 164 s and logic 151 s.

The clean-clone CI run of commit e2b2693 on 8 cores (schematic) took 72 minutes
0 seconds and 498.7 CPU minutes, with the specification's runs in 61 minutes
and the planted faults' reruns in 10, on a machine that ran the unchanged osc,
dtc and mmd benches 37, 24 and 17 % slower in CPU time than in the run of
commit 11e77af. By bench: burst 6 571 s, refspur 5 899 s, model 4 679 s, settle
4 627 s, faults 3 394 s, dtc 1 864 s, mmd 1 797 s, osc 696 s, logic 162 s and
bias 147 s. Its side-by-side decks start only on a free core, so the model
bench ran its chains one after another while the sign-off held every core, and
took no more CPU time than before on the slower machine.

The clean-clone CI run of commit 11e77af on 8 cores (schematic) took 66 minutes
33 seconds and 457.6 CPU minutes, against 79 minutes 50 seconds and 452.8 CPU
minutes for commit 8a08d06, with the same figures: its burst, settle and model
benches ran their independent decks side by side, every deck at once. The specification's runs took
56 minutes (63 before), the last of them the settle run at fast, and the planted
faults' reruns 10 minutes (16 before), where the model bench at fast under the
loop-filter fault is the longest, its reference path's transfer and stage noise
decks in turn. By bench, from the ``cpu_s`` of every run: burst 6 265 s,
refspur 5 322 s, model 4 714 s, settle 4 322 s, faults 2 932 s, mmd 1 534 s,
dtc 1 504 s, osc 509 s, bias 145 s and logic 143 s. The model bench's
mismatch samples and the mmd runs took 10 to 22 % more CPU time than before,
on a machine that the side-by-side decks kept busier than its 8 cores. Each bench's ``minutes`` is at least three
times the longest wall time of one of its runs on a loaded machine (the
configuration gives the times it rests on).

The clean-clone CI run of commit d886050 on 8 cores (schematic) took 51 minutes
25 seconds and 302.0 CPU minutes, user plus system of every process that
``.ci/run`` started, against 55 minutes 20 seconds and 332.4 CPU minutes for
commit 4bbedb7 on the same machine. The run of commit bf57b31 took 289.0 CPU
minutes on a faster machine, where the osc and mmd benches, whose decks have not
changed since, took 0.82 of their time here, so the sign-off would take about
247 CPU minutes there, above the 200 allowed and the 150 aimed at. The ngspice
time of a bench is the sum of the last ``Total elapsed time`` of each of its
logs, as ``.ci/run`` printed it. The planted faults' reruns took 1 496 s of
ngspice more, and the rest went to the logic bench, the unit tests and Python.
The refspur and model benches run five mismatch samples at typical for their
rows with samples, and the model bench runs again at every corner under the
planted loop-filter fault, as the osc bench does under the planted bank fault.

=============== ============ ============ ============ ===============================
bench           ngspice s,   ngspice s,   ngspice s,   change from 4bbedb7
                bf57b31      4bbedb7      d886050
=============== ============ ============ ============ ===============================
osc             400          495          491          none
dtc             991          1 359        1 206        repeated runs merged
mmd             306          345          373          none
settle          2 924        3 431        3 233        search, DTC lead, alignment
burst           4 483        4 657        4 478        search, DTC lead
refspur         3 648        4 065        3 616        search, DTC lead, trims
model           2 327        2 996        2 443        search, stage noise, slicer
=============== ============ ============ ============ ===============================

The loop benches' servo search now starts at each corner's level and stops on
its first run at the corners and its second on a mismatch sample, and their DTC
deck leads with three code-0 edges at typical and slow. The refspur bench runs
its loop deck in place of the last trim, the model bench takes its later stages'
noise in one deck and bisects the slicer in shorter runs, and the settle bench
aims its first alignment run from its DTC deck (the failures document, Sign-off
cost, second round). Of the 289 ngspice minutes of the run, the row-defining
transistor runs take 122: the stepped and unstepped bursts and the equilibrium
run at every corner (3 495 s), the settle run's 46 to 48 cycles at every corner
(2 293 s) and the eight refspur runs of eleven cycles (1 559 s). The rest is
preparation, of which the DTC decks take 2 667 s, the refspur trims 1 160 s and
the servo searches 667 s, and the planted faults' reruns. The budget therefore
needs the preparation halved, or fewer transistor cycles than these rows are
defined on.

Checks still to come
--------------------

The sign-off must hold the checks below as well, within the same 200 CPU
minutes. The first column is the estimate from the plan's pricing, and the
second what development runs of the parts built so far have measured
(schematic, through ``signoff sim`` on a machine loaded by other runs to 5
to 13 on its 8 cores, so up to about twice an idle machine's time).

=============================================== ============ ==================================
check                                           estimate     measured so far
                                                (CPU min)
=============================================== ============ ==================================
DRC, LVS and extraction of sampler, Gm, pulser  12
OpenROAD flow of pll_ctrl and OpenSTA           10
ripple benches, oscillator and reference path   24
pfd_cp and vtmon benches at every corner        6
logic bench on three corners' parameters        3
two more planted faults                         5
whole-period DTC servo in the dtc bench         12           about 30 a corner (commit
                                                             dd8b52c)
mmd bench at eight release phases               (with dtc)
=============================================== ============ ==================================

The dtc bench's duty and supply runs, the refspur run at typical nominal, the
unstepped burst, the settled servo start and the model's jitter by stage are
in the sign-off now (Cost of the sign-off), which is already about 100 CPU
minutes over its budget on this machine before any of these.
