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
     - The presets of the settle and burst benches search the band this way
       on the transistor oscillator at every corner. Logic bench cases at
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
       oscillator and divider fitted at that corner, and a burst of twelve
       reference cycles on transistors alone.
     - The settle and burst benches at every corner (settle_typical,
       settle_corners, lock_typical, lock_corners, power).
   * - 6
     - The FLL had no way out of a railed vtune or a channel change.
     - serious
     - FLL time-out, one-sided PFD count and vtmon flags step the band and
       close the FLL again. A channel write restarts the band search.
     - Comes with the sequencer and its logic bench cases. The vtmon block
       that raises the flags is built and runs in the loop benches.
   * - 7
     - One count of a 2 us band decision is 15 MHz against a 30 MHz band
       step, and a band misread by one was never retried.
     - serious
     - The retry of finding 6, and bands that overlap by about 40 %.
     - The band_overlap row of the osc bench. The misread case comes with the
       logic bench and the model.
   * - 8
     - The reference spur budget left out the sampler's charge kick, which
       alone gave -42.6 dBc with 80 fF per side.
     - serious
     - Cs = 20 fF per side, and a refspur bench driven by the transistor
       oscillator and its tank.
     - The sampler is built with 20 fF per side and a dummy. The refspur
       bench and the ref_spur row are not built yet.
   * - 9
     - The FLL rings with a 3 us period, and a 64-cycle lock count let
       starts hand over with up to 780 ppm left.
     - minor
     - Acquisition window of +-0.4 T with a 512-cycle count, tracking window
       of +-0.75 T.
     - The PFD carries both windows. The count and the cold-start cases come
       with the lock detector and the model.
   * - 10
     - The jitter budget carried fractional spurs as 100 fs, where a -37 dBc
       pair is 0.65 ps rms.
     - minor
     - Budget 0.65 ps for spurs.
     - Comes with the model's jitter row.
   * - 11
     - A 1024-code INL sweep in every model run would take 26 minutes.
     - minor
     - About 128 codes including the segment boundaries.
     - The dtc bench measures about 80 codes, every binary carry among them,
       and prints its INL over the whole range and over one period.
