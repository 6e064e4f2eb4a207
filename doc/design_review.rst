Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and worked from the requirements and the plan alone. Each finding
below came with a failing case, and the plan was changed before design began.
The last column names the bench or test that covers the finding, or the part
that will carry it where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The band search kept a trial bit while the oscillator was slow. A set
       bit adds capacitance, so for 4.80 GHz the search ran to band 31 and
       the FLL railed vtune on every channel.
     - serious
     - Keep the trial bit while the oscillator is still fast and clear it
       once it is slow.
     - The presets of the settle, burst and refspur benches take the last
       band still fast at 0.6 V on the transistor oscillator at every
       corner, checked around the model table's guess. Logic bench cases at
       4.68 and 4.92 GHz come with the sequencer.
   * - 2
     - A 5-bit modulus cannot hold 32, which every channel above N = 31
       needs on up to 49 % of cycles.
     - serious
     - mod[5:0] and a chain of five 2/3 cells (16 to 63).
     - The mmd bench at 5.3 GHz at the slow corner (rows mmd_modulus_29 and
       mmd_modulus_32), which the divider does not meet yet. A logic case at
       N = 31.488 comes with the logic bench.
   * - 3
     - A DTC sized at typical spans only 190 to 236 ps at the fast corner,
       under one period at 4.68 GHz, so the code clips and sign-LMS runs to
       its end.
     - serious
     - Size the DTC at the fast corner (at least 260 ps there), clamp the
       code and the gain and flag saturation.
     - The dtc bench at every corner and both temperature ends (dtc_range).
       The accumulator clamps the code and flags saturation. The case where
       calibration cannot succeed comes with dtc_cal.
   * - 4
     - Kvco of 80 to 200 MHz/V spread the loop bandwidth over 3.1 to 8 MHz,
       more than the bandwidth rows allow.
     - serious
     - Gm on a constant-gm bias, Gm pulse timed by a bias current on a MIM
       capacitor, segmented varactor, vtmon, 2-bit Gm trim.
     - The osc bench prints Kvco at the lock point. The bandwidth and phase
       margin rows come with the model.
   * - 5
     - A 0.5 us transistor loop run ends before the lock figure settles, and
       a run long enough to settle takes 45 to 85 minutes a corner.
     - serious
     - Two runs at every corner: a settle run with the behavioural
       oscillator and divider fitted at that corner, and a burst of eleven
       reference cycles on transistors alone (one in lock, then the step
       and ten cycles of correction).
     - The settle and burst benches at every corner (settle_typical,
       settle_corners, lock_typical, lock_corners, power).
   * - 6
     - The FLL had no way out of a railed vtune or a channel change.
     - serious
     - FLL time-out, one-sided PFD count and vtmon flags step the band and
       close the FLL again. A channel write restarts the band search.
     - Logic bench cases vtune_rail (retries, then the flag) and
       channel_write (4.70 to 4.90 GHz while locked).
   * - 7
     - One count of a 2 us band decision is 15 MHz against a 30 MHz band
       step, and a band misread by one was never retried.
     - serious
     - The retry of finding 6, and bands that overlap by about 40 %.
     - The band_overlap row of the osc bench, the logic bench case
       band_misread, and the model's cold start with one forced band retry.
   * - 8
     - The reference spur budget left out the sampler's charge kick, which
       alone gave -42.6 dBc with 80 fF per side.
     - serious
     - Cs = 20 fF per side, and a refspur bench driven by the transistor
       oscillator and its tank.
     - ref_spur, the refspur bench on the transistor oscillator with five
       mismatch samples.
   * - 9
     - The FLL rings with a 3 us period, and a 64-cycle lock count let
       starts hand over with up to 780 ppm left.
     - minor
     - Acquisition window of +-0.4 T with a 512-cycle count, tracking window
       of +-0.75 T.
     - The logic bench's cold start cases and fll_15_periods, and the
       model's cold start.
   * - 10
     - The jitter budget carried fractional spurs as 100 fs, where a -37 dBc
       pair is 0.65 ps rms.
     - minor
     - Budget 0.65 ps for spurs.
     - jitter (the model prints the fractional spurs as their own share).
   * - 11
     - A 1024-code INL sweep in every model run would take 26 minutes.
     - minor
     - About 128 codes including the segment boundaries.
     - The dtc bench measures about 80 codes, every binary carry among them,
       and prints its INL over the whole range and over one period.

Review of the first transistor landing
--------------------------------------

The first landing was read again as a designer would read it (netlists,
decks, logs and the waveforms of its sign-off run), with a few short runs
of single blocks at typical, and the plan was read a second time by
reviewers who had no part in it. The findings below changed the plan. The
ones marked as coming with a part are not covered yet, and their rows are
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - The divider never divides. The first CML cell compares single-ended
       OR inputs against a reference, and at the slow corner its stack
       leaves about 0.17 V each for tail and clock pair, so the swing
       collapses and the second cell is clocked by about 0.12 V.
     - serious
     - No gated logic at the full rate: two CML divide-by-2 stages, a phase
       selector retimed by a CML latch and kit counters (N = 4P + S).
     - divider_counts at every corner.
   * - 13
     - The DTC ramp is charged from VDD through a switch, so its delay moves
       by 2.4 to 2.8 ps/mV. 10 mV of 50 MHz ripple gives about -41 dBc at
       the output, and a 10 mV shift is a 1.6 % gain error.
     - serious
     - A constant-slope DTC with a cascoded source and a threshold that does
       not follow VDD.
     - The dtc bench's ps per mV with a CMOS and a sine reference. The ripple
       bench and ripple_reference are not built yet.
   * - 14
     - The DTC's full scale spreads from 281 to 720 ps over corners, so one
       reset gain is up to 62 % off, and near-integer channels need about
       29 us of calibration.
     - serious
     - Servo the ramp current to the reference period and compute the gain
       from N.
     - The dtc bench's full-scale spread, and cold_start from the logic's
       reset values at every corner.
   * - 15
     - The burst judged the Gm charge against the tank crossing, but the
       Gm's static output puts the loop's equilibrium e0 0.2 to 1 ps off it,
       so a correct cycle between 0 and e0 counted as a fault.
     - serious
     - Find e0 at the corner, start the burst there and judge each sign
       against the error from e0.
     - lock_typical and lock_corners (the burst prints e0_ps).
   * - 16
     - The loop benches trimmed the free oscillator 6 to 11 ns after the
       kick, while coupling nodes with 5 to 120 ns time constants still
       settled, so the settle run could start MHz off.
     - serious
     - Trim on the oscillator alone over the last 20 ns of at least 50 ns,
       print the start frequency error, and run the range ends.
     - settle_typical, settle_corners, and the recorded ``make channels``
       runs at 4.68, 4.80 and 4.92 GHz.
   * - 17
     - The varactor biases are taps of VDD, about -100 to -150 MHz/V of
       pushing against 30 MHz/V.
     - serious
     - Bias them from the bandgap.
     - Comes with the oscillator's supply repair (pushing figure,
       ripple_spur).
   * - 18
     - A self-biased receiver's threshold follows VDD, so a 0.4 V sine
       reference moves by about 25 ps for 10 mV of ripple.
     - serious
     - A receiver that compares the input with its own low-passed copy on a
       bandgap-referenced tail.
     - The dtc bench's ps per mV with the 0.4 V sine. The ripple bench is not
       built yet.
   * - 19
     - The slicer decides against its own threshold while the loop settles
       at e0, so near integer ratios the sign is constant and dtc_cal stops
       near 2.3 % gain error.
     - serious
     - A slicer offset trim and an offset loop that nulls the slicer before
       dtc_cal runs.
     - Logic bench case detector_offset, frac_spur, and the slicer's trim
       bench.
   * - 20
     - In tracking the PFD sees the divider delay drift by 0.5 to 0.7 T over
       temperature, so a lock near the window's edge is declared lost.
     - serious
     - Release the divider again after hand-over and on drift, and declare
       loss of lock only on a jump.
     - Logic bench case divider_drift (0.7 T ramp while locked).
   * - 21
     - The sign-off used 275 CPU minutes, about 140 minutes on two cores,
       before the model, refspur, ripple, logic and layout were added.
     - serious
     - The whole sign-off under 200 CPU minutes, each bench priced from its
       devices and time points, trims on the oscillator alone.
     - The cost table of the verification document, and the CPU minutes that
       CI prints.
   * - 22
     - An extended-range chain alternating 31 and 32 brings back a fifth
       cell whose state depends on the earlier moduli, so a cycle can end
       16 periods early.
     - serious
     - The divider of finding 12 has no range switch.
     - divider_counts, with runs of alternating 31 and 32.
   * - 23
     - dtc_cal weighted by (r - 1/2) raises a gain that is already too high
       at 4688 MHz, and drives the gain to its end at N = 30.
     - serious
     - Correlate the error sign with the change of the residue, which is
       zero at an integer ratio.
     - Logic bench cases dtc_cal_4687, dtc_cal_4688 and dtc_cal_integer, and
       the bit-exact test of dtc_cal against its Python copy.
   * - 24
     - A single reset gain on a slow part slips a cycle at each residue wrap
       at 4688 MHz and returns to the FLL.
     - serious
     - The DTC servo of finding 14.
     - cold_start from the logic's reset values at every corner.
   * - 25
     - The search kept the slowest band still faster than the channel, so
       locks sat on one side of the window and cooling tripped vtmon.
     - serious
     - Keep the nearer band, accept only inside 0.45 to 0.75 V and track
       inside 0.25 to 0.95 V.
     - temperature_hold, and the logic bench case temperature_drift.
   * - 26
     - With 120 uA the FLL has a damping of 0.23 and needs about 11 us from
       15 periods off, longer than its time-out.
     - serious
     - Release the divider on a DTC edge, blank vtmon, about 0.5 mA of pump
       current and a longer time-out.
     - Logic bench case fll_15_periods, and the model's cold start.
   * - 27
     - One count of the 2 us decision is 15 MHz, so the nearer-band choice
       can tie or invert.
     - minor
     - A final 4 us count and the faster band on a tie.
     - Logic bench case band_edge.
   * - 28
     - A selector command from a kit flip-flop lands 2 to 3 input periods
       late at 4.92 GHz.
     - minor
     - Retime it by a CML latch on the four phases.
     - divider_counts at fast.
   * - 29
     - Temperature drift and pushing together use 0.199 V of the 0.20 V gap
       between the accept and tracking thresholds.
     - minor
     - Remove the pushing (finding 17), and a finer bank unit if still
       short.
     - temperature_hold, and the logic bench case temperature_drift.
   * - 30
     - The needed DTC gain changes by 5 % across the range, and a reset gain
       leaves 21 to 26 ps a cycle at slow or fast.
     - minor
     - Compute the gain from N, and preset the settle run with the gain
       that dtc_cal reaches.
     - settle_typical and settle_corners (the settle bench presets the
       gain from the DTC's slope over one period).
   * - 31
     - Smaller points: the power row read the analog supply only, the held
       node carries 40 to 50 fF, the DTC trip is slow, the dtc bench loaded
       the DTC with an estimate, and the divider bench started from uic.
     - minor
     - Count the logic supply, show the real held-node load in refspur, a
       fast trip, real loads and an operating point.
     - power (analog and logic supply), and the refspur and new DTC benches
       when they come.
   * - 32
     - The burst did not start in lock: the varactor coupling nodes were
       still settling and moved the oscillator from 4800.86 to
       4797.22 MHz over 80 ns, so its error ran from +11 to -14 ps.
     - serious
     - Start from the averages that the oscillator alone settles to, and
       print the free-running drift over the burst's length.
     - lock_typical and lock_corners (the burst prints drift_mhz, under
       0.1 MHz).

Review of the logic, model and corners landing
----------------------------------------------

The landing that added the logic, the model, the refspur bench and every
corner was read as a designer would read it (netlists, decks, parameter
files and logs), with short runs of single blocks at one corner at a time
and a synthesis of the logic mapped to the kit's slow library and timed by
OpenSTA. A second reading of the changed plan by a reviewer who had no part
in it gave findings 51 to 55. The rows that a finding names stay on the
pending list until they are met.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 33
     - The DTC servo timed its replica over the reference's high phase, so
       a 45/55 % source moved the full scale by about ±10 %.
     - serious
     - Time the replica over whole periods, rising edge to rising edge.
     - The dtc bench at 40, 50 and 60 % duty (full_scale_error_pct,
       gain_error_pct).
   * - 34
     - The servo's early and late pulses came from kit AND and NOR gates
       into 0.5 µm switches, which swallow pulses of a few tens of
       picoseconds, a dead zone of about ±1.8 % of gain.
     - serious
     - A reset-delay detector with an equal minimum pulse on both sides.
     - The dtc bench closes the servo from +10 % and -10 % and prints
       where it stops (servo_stop_high_pct, servo_stop_low_pct).
   * - 35
     - The replica's reset left 15 to 36 mV on it, about 3 % of gain that
       moves with corner and temperature.
     - serious
     - A reset that empties the replica at every corner.
     - The dtc bench's full-scale spread over corners and temperature
       ends.
   * - 36
     - Every deck started the servo at its first cycle's level, from which
       it climbed 0.5 mV an edge for seven edges and moved the delay by
       about 10 ps (the settle sawtooth at fast, model_agreement 344 %,
       the model's bowed DTC table).
     - serious
     - Start every deck at the level that 10 to 15 cycles at its own step
       reach, print the drift per edge and fail a run above 0.05 mV an
       edge, and fail a DTC table whose two code-0 edges differ by more
       than 0.5 ps.
     - servo_drift_mv printed by the dtc, settle, burst, refspur and model
       benches; settle_corners, model_agreement, frac_spur.
   * - 37
     - The reference path's CMOS stages sat on raw VDD, so the sampling
       instant moved by 1.1 to 1.2 ps/mV against a budget of 0.5.
     - serious
     - The receiver's stages, the DTC's start and output stages and the
       pulser's sample path on a regulated rail (refreg) with local
       decoupling, measured at the hold edge.
     - The dtc bench's ps_per_mv_cmos and ps_per_mv_sine at hold, and
       ripple_reference when the ripple bench comes. The rail is not built
       yet. refreg is a placeholder whose pass device is fully on, and no
       stage sits on vdd_ref (finding 62), so the fix comes with the
       reference-path work.
   * - 38
     - The jitter estimate read the receiver's noise at its first inverter,
       which sits at its own trip point at full gain (about 3 ps of the
       3.13 ps), and left out the DTC ramp, its comparator and the pulser.
     - serious
     - Each stage's input-referred noise over its own slope, the ramp
       current's noise over the ramp, the comparator's noise over the
       ramp's slope and the pulser's sample path, each printed.
     - jitter, with every source printed by the model bench and drawn in
       the phase-noise figure.
   * - 39
     - The bandwidth formula carried a zero-order hold that the 0.85 ns Gm
       pulse does not have (6.41 MHz against 5.91 MHz from the sampled
       loop at 4900 MHz), and the detector's gain per radian came out 5 %
       low at 4.92 GHz.
     - serious
     - Bandwidth and margin from the sampled loop's one-period map, the
       detector slope scaled by f_vco over the tank's measurement
       frequency.
     - bandwidth_low, bandwidth_high, phase_margin, and a unit test against
       a continuous second-order loop.
   * - 40
     - The loop gain was centred high (10.8 to 11.3 µA/rad, Kvco 122 to
       189 MHz/V), not spread.
     - serious
     - Lower the detector's gain by design, keeping the Gm trim for the
       corners.
     - bandwidth_low and bandwidth_high at every corner.
   * - 41
     - At slow no band held every channel from -40 to 125 °C (hold margin
       -435 mV), and the varactor gates sat on taps of VDD.
     - serious
     - Varactor biases from the bandgap and a tuning that holds the lock
       on each side separately.
     - temperature_hold at every corner; comes with the oscillator's
       temperature work.
   * - 42
     - After a divider release in tracking the PFD paired each DTC edge
       with the divider edge a period later, so a slip was never reported.
     - serious
     - Hold the PFD in reset with the divider and let it go after the
       releasing DTC edge.
     - The PFD's rst is driven from the divider's release flip-flop on the
       DTC edge, and the plant of the logic bench holds its PFD the same
       way. In tracking the divider is released once and then moved only by
       single counts of mod ± 1 (doc/logic.rst, Tracking and loss of lock).
       The logic bench's cycle_slip and cycle_slip_late cases (slips of -1
       and +1 period) pass on the typical, slow and fast parameters, and
       tests/test_rtl_pll_ctrl.py catches slips of either sign from 15
       landings between -0.95 and +0.95 T_vco (logic bench, model).
   * - 43
     - The divider's reset was tied low in the top level and released
       asynchronously in the block, so its first period was off at some
       phases.
     - serious
     - Release retimed by a kit flip-flop on the DTC edge and a two-latch
       synchroniser on the divider's input clock. Two latches did not
       settle in time at slow, so the synchroniser has four.
     - divider_counts at eight release phases from the loop's own, every
       corner (mmd bench, commit 1ed80c8, schematic).
   * - 44
     - The logic missed 156.25 MHz at slow by 2.8 to 8 ns.
     - serious
     - Register the flags on the falling edge and split the arithmetic
       over edges.
     - ``make timing`` (yosys mapped to the kit's slow library, OpenSTA
       without wires): worst register-to-register setup slack +0.328 ns
       with the 5 % derate, hold +0.123 ns at the fast library (commit
       0ac822a). flow_setup and flow_hold come with the flow.
   * - 45
     - The slicer's threshold stood 1.5, 3.7 and 3.7 ps from e0, which
       needs 31, 78 and 80 steps of a 31-step trim.
     - serious
     - Bisect the threshold to 0.2 ps, and make the slicer and the Gm agree
       by design within the trim's range.
     - The model bench bisects the slicer's threshold at trim 0 and 31 at
       every corner. With the full-width trim pair the trim reaches 2.94,
       4.44 and 2.57 ps toward e0 against thresholds of -0.59, -1.50 and
       -1.48 ps at typical, slow and fast (schematic, commit 5509591). A
       railed trim sets a flag and holds dtc_cal, and the logic bench
       passes every case on the three corners' parameters, the offset case
       1 ps further from e0 (model, commit d814bcd).
   * - 46
     - Outputs of the logic were decoded from the state register and could
       glitch.
     - serious
     - Register every output.
     - Every output of ``pll_ctrl`` is a flip-flop, which
       tests/test_rtl_pll_ctrl.py checks on the generic netlist (a planted
       decoded ``lock`` fails it), and no output changes off a falling
       clock edge in its runs. logic_reset and logic_bench.
   * - 47
     - pll_ctrl was not in the loop decks.
     - minor
     - Co-simulate pll_ctrl, started in tracking.
     - The settle, burst and refspur decks co-simulate ``pll_ctrl``,
       started in tracking by ``benches/pll_ctrl_cosim.sv``, its code,
       modulus, band, trims, Gm enable and mode bits driving the blocks and
       the slicer's sign fed back (the PFD's flags and vtmon's too in the
       settle and burst decks). Each deck fails where LOCK fell without a
       slip (doc/verification.rst, The logic in the loop decks).
   * - 48
     - The burst's e0 came from a deck with stand-ins for the reference
       path, and its power did not count pll_ctrl.
     - serious
     - e0 on the loop deck itself, and a stated estimate of the logic's
       power until the flow reports it.
     - lock_typical, lock_corners, power.
   * - 49
     - model_agreement counted a disturbance common to both sides against
       the model.
     - serious
     - A second burst from the same start without the step, and the model
       compared with the difference.
     - model_agreement.
   * - 50
     - The PFD's windows were bare gate delays, 0.33 to 0.67 T_vco against
       ±0.4 T.
     - serious
     - Windows from a delay that tracks the oscillator period or the bias.
     - The pfd_cp bench's window widths at every corner. The windows are
       still bare gate delays, and the budget stays on the pending list.
   * - 51
     - Re-releasing the divider on every drift past ±0.4 T never settles,
       because a release moves the edge only by whole periods.
     - serious
     - One release after hand-over with a one-period step if needed, and
       in tracking one count of mod ∓ 1 when the edge passes ±0.75 T.
     - The logic bench's divider_ramp_late and divider_ramp_early cases
       (0.7 T_vco over 2000 cycles) hold lock without a slip on the
       typical, slow and fast parameters (logic bench, model). The divider
       delay of the parameter files puts the released edge 2.1 to 3.6 T_vco
       late, so the landing takes up to four single-count steps, not one.
   * - 52
     - On 4687 and 4688 MHz a DTC gain error ε leaves ε·F/N of frequency
       between the wraps (1 % is 1.07 ppm), and the band search takes
       18 µs, not 14.
     - serious
     - Reset gain within ±0.5 % at every corner, temperature end, supply
       end and duty; cold start budget 27 µs, 35 µs with one retry.
     - The dtc bench's gain_error_pct, and cold_start at every corner.
   * - 53
     - The temperature-hold rule summed over the whole window, so a band
       that flattens above 0.7 V passed while a lock at 0.70 V could not
       follow the drift.
     - serious
     - The rule on each side separately, from the highest and lowest lock
       points the search can leave.
     - temperature_hold; comes with the oscillator's temperature work.
   * - 54
     - The verification table's caps added to about 240 CPU minutes with
       the new checks.
     - serious
     - Price every item and cut the loop benches until the whole is at
       most 200.
     - The cost table in the verification document, and the CPU minutes
       that CI prints.
   * - 55
     - The centre of the loop at ×0.85 rested on arithmetic.
     - minor
     - Show the centre in the bandwidth rows at every corner.
     - bandwidth_low and bandwidth_high.

Review of the DTC and model repairs
-----------------------------------

The landing with the DTC's bit-weighted bank, the settled servo start and the
unstepped burst was read on a clean clone of its main, where CI ran green in
53 minutes and 273 CPU minutes on 8 cores. Four readers took the reference
path, the model and loop benches, the sign-off's cost, and a set of cases that
no bench ran. A fresh reader of the specification and the changed plan then
gave findings 68 to 72. Where the last column says that a finding comes with
a later part of the work, the part is named as in the plan's order of the
remaining work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 56
     - At slow, 1.14 V and -40 °C a 10 µs supply ramp left the bandgap core
       at 0.167 V and every output at 5.0 µA, still so after 100 µs, where
       the operating point gives 0.595 V and 16.9 µA.
     - critical
     - A start-up that stays on until the core current is established and
       is off in operation.
     - bias_startup, from the bias bench's supply ramps of 1, 10 and 100 µs
       at every corner and both temperature ends.
   * - 57
     - The cold start was met on a plant with 150 fs of reference-path
       noise an edge, where the parameter files give 0.85 ps (CMOS) and
       2.09 ps (sine) at typical, and the slow and fast runs were made at
       27 °C.
     - serious
     - The plant takes the worse reference kind's noise from the parameter
       file, and the cold start runs at the corner's own temperature.
     - cold_start at every corner.
   * - 58
     - The DTC's range follows the reference's duty. At 40 % duty one period
       needs a gain word of 4226, above the calibration's ceiling of 4000.
     - serious
     - A time base that does not see the duty, or more range with a lower
       gain floor.
     - dtc_range_duty at 45 and 55 % duty. Comes with the reference-path
       work, and stays on the pending list until then.
   * - 59
     - model_agreement held the burst against a model with the nominal
       filter (7.2 % at slow from that alone) and a detector curve held
       flat beyond its last probe.
     - serious
     - The filter from an AC run at the corner, the probed curve extended
       by the model bench's fit, the model run on the burst's unstepped
       trajectory.
     - model_agreement. Comes with the model work.
   * - 60
     - The model's DTC table of 13 codes interpolates straight over most
       carries, where a binary bank's mismatch shows.
     - serious
     - Both sides of every bit's carry in the transfer deck.
     - frac_spur and frac_spur_corners. Comes with the model work.
   * - 61
     - The sampler's dummy returns the charge that it held at release at
       the next sampling crossing, a net kick of 14 to 18 mrad at typical.
     - serious
     - Release on a tank crossing or a dummy equalised through the track
       phase, with the Gm recentred.
     - ref_spur_corners and the bandwidth rows. Comes with the
       reference-path work.
   * - 62
     - The quiet rail feeds nothing. Its pass device is fully on, no stage
       sits on vdd_ref, and this document named the rail as the fix in
       place.
     - serious
     - The first build of the rail, with the pulser's sample path, the
       comparator's output and halt stages and the receiver's drivers on
       it.
     - ripple_reference. Finding 37's entry above now says that the rail
       is not built. Comes with the reference-path work.
   * - 63
     - The DTC's bottom-plate clears are sized max(1, count/8), so bits 0
       to 2 inject about 0.19 LSB at every carry.
     - moderate
     - Clears in proportion to the weight.
     - The dtc bench's INL and DNL. Comes with the reference-path work.
   * - 64
     - The oscillator's modelled phase noise lies 11 dB above Leeson's
       figure for the tank, and the output buffer, the Gm's flicker and
       the tail's bias noise are not counted.
     - moderate
     - Check the oscillator's held-bias average and count the missing
       sources.
     - jitter. Comes with the model work.
   * - 65
     - The 200 CPU-minute budget is out of reach under the sign-off's
       rules, and ngspice's Total elapsed time, which the cost table used,
       is wall clock.
     - moderate
     - CI lands within 75 minutes on 8 cores, and each check is priced
       from its bench's own CPU count.
     - Every bench prints cpu_s as it ends, and CI adds them up by bench.
       signoff-cost stays on the pending list with the analysis.
   * - 66
     - The plant's detector was not scaled to the channel's frequency and
       was flat beyond ±53 ps, its pump was symmetric, and its PFD had no
       reset delay.
     - minor
     - A periodic detector scaled to the channel, the pump's measured up
       and down currents, the PFD's reset delay.
     - cold_start, and the plant's unit tests.
   * - 67
     - Documents claimed what no run showed, among them the 150 fs of the
       plant and cold starts at 125 and -40 °C that ran at 27 °C.
     - minor
     - The texts follow the runs.
     - The verification document and the README, read again against the
       clean-clone run that they name.
   * - 68
     - A 1024-cycle window stamped at its end adds 6.55 µs to the cold
       start, and a retry's 8 µs time-out takes the retry case to 41.8 µs.
     - serious
     - Stamp the window at its centre, and size the retry's time-out to
       the FLL's settling plus the lock count. The estimate of 4.5 µs cut
       off a retry that starts from a vtune rail, whose FLL settled in up
       to 298 cycles, so the time-out is 900 cycles (5.76 µs).
     - cold_start, with the forced retry kept in the row.
   * - 69
     - A fixed release delay lands on a tank crossing at one channel only,
       and near a crossing the kick depends on the phase error.
     - serious
     - Retime the release from the tank a whole number of periods after
       the sample, or equalise the dummy, and set the Gm only after runs at
       four channels.
     - ref_spur_corners, bandwidth_low and a recorded make target over
       four channels. Comes with the reference-path work.
   * - 70
     - Codes 2^k - 1 and 2^k measure only 9 of the 511 carries, and a table
       interpolated over code smooths a bit's weight error away.
     - serious
     - Compose all 1024 codes from the measured bit weights, and check two
       unused carries in the same deck.
     - frac_spur and frac_spur_corners. Comes with the model work.
   * - 71
     - The order of the work reopened closed rows. The quiet rail came
       after the pulser was drawn, and the cold start was closed before
       the DTC's reset gain and the band search changed.
     - moderate
     - The quiet rail moves into the reference-path step before layout,
       with the hold drivers kept on VDD, and every met row stays met
       because CI fails it when missed.
     - The order of the work. Met rows are judged in every CI run.
   * - 72
     - One power-up trajectory per ramp cannot show that the stuck state is
       gone, and an operating point used as the reference can converge to
       the same stuck state.
     - moderate
     - At slow, 1.14 V and -40 °C the bias bench also starts with the core
       held at the stuck level, releases en at full supply, and sweeps the
       start-up loop at DC for a single crossing, against design values.
     - bias_startup.

Review of the bias, divider and cold-start changes
--------------------------------------------------

The changes made with the bias start-up, the divider's release and the cold
start on the realistic plant depart from the plan in four points: the FLL
time-out of 900 cycles instead of about 4.5 µs, a synchroniser of four CML
latches instead of two, bias currents 3 to 11 % higher than the earlier block
delivered, and an unmeasured pass of the codes in the loop benches' DTC deck.
A fresh reader of the specification and the plan, given a description of
those changes, worked cases through them by reading and arithmetic. One of
its five findings is refuted by the netlist and kept here with the reason.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 73
     - A release held through a series capacitor decays within about
       160 cycles, before the FLL settles.
     - refuted
     - None needed. The synchroniser's level shift (mmd_shift) has an
       11 kΩ rppd from input to output with the capacitor across it, so
       the released level has a DC path and the capacitor only speeds the
       step.
     - Reading of blocks/mmd.spice. A release held for a whole FLL attempt
       is run by the logic bench's plant, not on transistors.
   * - 74
     - The Gm pulse at fast is 0.66 ns against 0.8 ns ±15 % (0.68 to
       0.92 ns), because the pulser's timing current rose with the bias,
       which lowers the detector's gain there.
     - moderate
     - Re-centre the pulser's timing capacitor, checking slow and 125 °C.
     - bandwidth_low at fast reads 3.93 MHz on the regenerated
       parameters (model bench at fast, schematic). The pulse width stays
       on the pending list as pulser-width.
   * - 75
     - With the codes run once before the measured pass, a servo shift
       driven by the codes that lasts less than one pass appears at both
       code-0 edges alike, so the check no longer sees it, and the pass was
       measured after it was built rather than priced before.
     - moderate
     - Find the path from the main ramp into the servo and remove it, or
       model it.
     - The model bench's own transfer deck has no such pass and keeps its
       code-0 check, which held on the five samples with frac_spur at
       -39.41 dBc worst (model bench at typical, schematic). The path stays
       on the pending list under dtc-memory and comes with the
       reference-path work.
   * - 76
     - The cold start's forced retry fires on the one-sided PFD or on
       vtmon, never on the time-out. A retry by the time-out adds about
       4.1 µs (35.1 to 36.4 µs), and two of them about 41 µs.
     - minor
     - A cold-start case with the retry forced by the time-out, and one
       with two.
     - Not covered yet. The logic step added no such case, and it stays
       on the pending list as cold-start-timeout.
   * - 77
     - Released at an arbitrary phase, as in acquisition, the synchroniser
       catches the first or the second oscillator edge after the DTC edge,
       so the divider's delay takes two values a period apart, while the
       model carries one, taken at the loop's own phase.
     - minor
     - Carry the delay at each release phase in the parameter file.
     - The mmd bench prints the delay from each releasing DTC edge. In
       tracking the DTC edge stands at one phase of the tank, where the
       model's figure is taken. The two-valued delay is not carried yet.

Review of the logic changes
---------------------------

The logic departs from the plan in three points: the landing after the one
release in tracking repeats its one-count step up to six times and every
crossing of ±0.4 T_vco is checked by a step and a step back, every output
and the arithmetic are pipelined (a new gain reaches the code four edges
after dtc_cal makes it), and the slicer's trim pair is full width with a
railed trim holding dtc_cal. A fresh reader of the specification and the
plan, given the logic document's sections on tracking and on the offset
loop, worked cases through them by reading and arithmetic. It found no
fault in the landing's reach (at most four steps from 2.1 to 3.6 T_vco),
the modulus limits at 29.952 and 31.488, the slip table at nominal windows,
the pump's six-edge wait, or the stability of dtc_cal with its added
latency, for which the gear's steps would need a case of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 78
     - At fast 31 codes of trim reach 2.57 ps toward e0 from a threshold
       of -1.48 ps. A part whose input pair adds more than 0.09 ps to the
       detector_offset case's extra 1 ps (0.55 sigma) rails the trim, and
       since the trim is kept over a loss of lock, dtc_cal would then stay
       held at its reset gain. The -32 side is never used.
     - serious
     - Build an offset of about +1 ps into the slicer so that the trim
       reaches at least 2 ps either way at every corner, and hold dtc_cal
       only while the integrator pushes well past the rail.
     - Not covered yet. The nominal parts leave 0.48 ps beyond 0.6 ps of
       mismatch at fast (model bench, schematic, commit 5509591), and a
       fixed-seed mismatch run of the offset loop at fast comes with the
       reference-path work. Pending as slicer-trim.
   * - 79
     - The tracking rules hold only for windows near ±0.4 and ±0.75 T_vco
       (narrow under 0.5 T, the two adding to more than 1 T). At slow the
       narrow window is a gate delay of 0.67 T, so a drift's check step
       lands at -0.33 T, inside the window, and reads as a slip on every
       crossing.
     - serious
     - PFD windows of 0.35 to 0.45 T and 0.70 to 0.80 T at every corner,
       both temperature ends and over 4.68 to 4.92 GHz, or windows timed
       from oscillator periods.
     - The logic bench's plant has windows of exactly ±0.4 and
       ±0.75 T_vco. The windows stay on the pending list as pfd-windows,
       and cases at the windows' tolerance ends come with them.
   * - 80
     - An edge that rests on ±0.4 T_vco flips its zone every 4 to 8 edges
       on the flags' noise and is checked about every 10 edges for as long
       as the temperature holds. While it sits there a slip of -1 from
       inside, or of +1 from the late near zone, is missed about half the
       time (starts at +0.405 and +0.415 T_vco, which the logic document's
       list of misses did not name).
     - moderate
     - Leave the edge where the check step puts it (near ∓0.6 T_vco),
       so that each crossing costs one step and no edge rests on a window.
     - Not covered yet. Pending as tracking-window-edge. The logic
       document names the misses.
   * - 81
     - The release in tracking moves the edge by two to four whole
       periods, which the landing steps then take back, and arms the
       detector at 110 to 125 cycles instead of about 75.
     - minor
     - Land from the edge's place at hand-over, without the release.
     - Kept as the plan has it. The logic bench's hand-over cases land in
       up to four steps on the three corners' parameters (model, commit
       d814bcd).
