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
a point, so its estimate is about 25 % low. Note that the analysis time is not the
whole run. Each process loads the kit in about 1 s, and the dtc bench rebuilds its
circuit with ``reset`` for each of its 80 codes, at 0.35 s a reset (measured on
the deck with 30 resets and no analysis). Its run therefore takes about 180 CPU
seconds for 130 s of transient analysis. Setting the code sources with ``alter``
in place of ``alterparam`` and ``reset`` could save about a sixth of that.

The mmd bench drives the divider (414 devices, 226 of them in its kit counter) from
the output buffer's tap at 5.3 GHz through a mixed sequence of 16 moduli. At 30 points
an input period it counts every period as a run at 50 points does, within 0.01 of an
input period, and takes 330 to 370 CPU seconds a corner (26 000 points took about
500 s at 50 points).

Cost of the sign-off
--------------------

The CPU seconds a run are those of ``/usr/bin/time`` around the same
``signoff sim`` at typical (user plus system, the bench's own Python and signoff
included), divided by its runs. The other corners are priced at the typical
figure. The osc and dtc rows hold at both temperature ends at each of the three
corners, so they take six runs. The planted fault ``tests/faults/bank_bit_weight.patch``
fails ``band_overlap``, which is rerun in a patched copy at every corner and
temperature end. The rows of the mmd bench run at every corner (``divider_counts``),
and the modulus rows at slow share the slow run. No row of these benches has
mismatch samples.

=============== =========== ================ ===== =============== ===============
bench           transistors time points      runs  CPU s a run     CPU min in the
                            a run                  (typical)       sign-off
=============== =========== ================ ===== =============== ===============
osc             64          43 300           6     113             11.3
osc, fault      64          43 300           6     113             11.3
dtc             115         40 400 to 41 300 6     179             17.9
mmd             414         15 700           3     342             17.2
settle          684         54 100 to 65 400 3     3 037           166
burst           1 061       23 700           3     2 204           71
total                                                              307
=============== =========== ================ ===== =============== ===============

The settle and burst figures are the CPU seconds that each bench printed (``cpu_s``,
user plus system of its ngspice runs) in the clean-clone CI run of 2026-12-19. The
burst at fast stops in its trim after a few minutes, before its main run, so its
sign-off figure (ngspice's own time over all its runs, as .ci/run prints it) will grow
by about 35 CPU minutes once the trim reaches the channel. The settle run took 3 037 CPU seconds at typical and
2 461 at slow and 4 245 at fast, the longest at 0.49 us. The whole run took 307 CPU
minutes and 84 minutes on 8 cores.

The sign-off does not fit its budget. Most of the burst's cost is its main run of
23 700 points on the whole transistor loop (4 384 equations, about 54 ms a point), and
the settle run's is its main run of 0.4 to 0.5 us at an 8 ps step, some 60 000 points
at about 35 ms. The PFD alone is 228 of the settle deck's transistors, and a smaller
PFD of dynamic flip-flops left the loop without an operating point (see the design
failures). The repairs to try next are a static PFD with fewer devices, the settle
run's length from a model that has been checked against the run, and a burst whose
free-running and alignment runs share one deck.
