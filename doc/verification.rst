Verification
============

Every row of the specification is judged by ``signoff run signoff/sspll.toml``,
which CI runs through ``make check`` after the unit tests. Each bench is a plain
ngspice deck or a command script in ``benches/``. One run covers one corner, or
one corner at one temperature end where the row asks for both, in a single
ngspice process with ``set num_threads=1``. Rows of the same bench at the same
point share their run.

CI must land within 120 minutes on a machine of two cores, so the whole sign-off,
planted faults and mismatch samples included, must stay under 200 CPU minutes.
``.ci/run`` prints the wall time, the CPU minutes of every process it started
(user plus system), and the ngspice time of each bench read from its logs.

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

The mmd bench drives the divider (414 devices, 226 of them in its kit counter)
from the output buffer's tap at 5.3 GHz, at 30 points an input period, which counts
every period within 0.01 of an input period of a run at 50 points. It releases the
divider's reset three times, a quarter input period apart, and each release is
followed by its own moduli, so that every one of 29 to 32 and every order of 31 and
32 is counted (8 413 points).

When a deck holds XSPICE devices, as every loop deck does for the accumulator's
d_cosim, ngspice lowers trtol from 7 to 1. That held the step below its maximum on a
third to a half of the loop runs' points. The settle and burst decks set trtol back
to 7 (``set xtrtol=7``) and use KLU, which gave the same points and errors at about
15 % less CPU. The settle run's largest step is 12 ps. Its first sampling error
moved by 1.3 ps against an 8 ps run over 12 cycles of the CI run's typical deck of
commit c516f1c, a shift of the hold edge that its alignment run takes out, and
lock_error_ps by 0.18 ps in whole settle runs at typical on commit e2763fc. The burst
runs at 5 ps. In runs at typical on commit e2763fc it moved every cycle's error by
less than 0.6 ps against 4 ps, and in runs at slow and fast on commit 9492a0c it
counted the same faults as at 4 ps. Both benches take the DTC gain from one deck at
12 ps, whose slope at the fast corner lay within 0.05 % of a deck at 4.9 ps. All of
these are schematic runs through ``signoff sim``.

The settle run lasts twice the loop model's settling to 2 ps and then the 32 cycles
of the window, 46 to 52 cycles over the corners. Its cost is close to the estimate
(15 to 17 ms a point for 554 transistors at 4.0 iterations a point), and about 0.3
of those iterations come from the XSPICE events of the behavioural divider's clock.

Cost of the sign-off
--------------------

The figures below are from the clean-clone CI run of commit 7e0a2b9 on 8 cores
(schematic, SIGNOFF OPEN), which took 39 minutes 45 seconds and 191.7 CPU minutes,
user plus system of every process that ``.ci/run`` started. The ngspice time of a
bench is the sum of the last ``Total elapsed time`` of each of its logs, as
``.ci/run`` prints it, and the CPU seconds of the settle and burst runs are those
that each bench printed (``cpu_s``, its ngspice runs). The osc and dtc rows hold at
both temperature ends at each of the three corners, so they take six runs. The
planted fault ``tests/faults/bank_bit_weight.patch`` fails ``band_overlap`` and is
rerun in a patched copy. No row of these benches has mismatch samples.

=============== =========== ================== ===== ================= ==========
bench           transistors time points         runs  CPU s a run       CPU min
                            (main run)                (ngspice)         in CI
=============== =========== ================== ===== ================= ==========
osc             64          41 400             6     133 to 151        14.1
dtc             115         about 14 700       6     74 to 95          8.2
mmd             414         8 413              3     180 to 200        9.5
settle          554         35 000 to 43 600   3     1 401 to 1 876    81.4
burst           931         16 300 to 16 700   3     1 332 to 1 378    68.2
fault, tests,                                                          10.2
Python
total                                                                  191.7
=============== =========== ================== ===== ================= ==========

The settle run took 1 551 CPU seconds at typical, 1 401 at slow and 1 876 at fast,
where it runs 77 cycles because the model's settling takes longer there. Its main
run is 1 050 to 1 380 s of analysis at 30 to 32 ms a point, and its fits, DTC gain,
probe and alignment runs take the rest. The burst took 1 372, 1 332 and 1 378 CPU
seconds at typical, slow and fast, about 1 000 s of it the main run of 3 925
equations and the rest its band, onset, drift, timing, equilibrium and alignment
runs. On two cores the sign-off would take about 96 minutes of its 120.

The budget has 8 minutes left for the model, the refspur and ripple benches, the
logic bench and the flow, which are not built yet. The static PFD of 98
transistors (228 in the kit flip-flop PFD) and trtol set back to 7 in the loop
decks gave most of the saving against the 307 CPU minutes of the run before.
