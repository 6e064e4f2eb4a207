* Window comparators on vtune with bandgap-referenced thresholds, switched between accept and tracking
.subckt vtmon vtune mode low high ib vdd vss

* bias current input
xmib ib ib vss vss sg13_lv_nmos w=5u l=1u ng=5 ad=1p as=1p pd=7u ps=7u ; 4 uA a finger from the 20 uA input
xmnp npd ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd npd npd vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.6p as=1.6p pd=9.6u ps=9.6u ; low overdrive keeps the 0.85 V reference mirror saturated at 1.14 V

* threshold references
* Each string carries a 0.20 V segment at its foot, where an NMOS switch sees a low source voltage.
* mode low (accept) gives 0.45 and 0.75 V, mode high (tracking) 0.25 and 0.95 V.
xmrl nrefl npd vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xrl nrefl nsl vss rppd w=1u l=222u ; 0.25 V at the input with 4.3 uA and the comparator offset
xrsl nsl nhl vss rppd w=1u l=178u ; 0.20 V segment, shorted in tracking
xmsgl nsl mode_a nhl vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u
xrhl nhl vss vss rppd w=1u l=9.5u ; 10 mV of hysteresis, shorted while low is released
xmhl nhl lowb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u
xmrh nrefh npd vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xrh nrefh nsh vss rppd w=1u l=663u ; 0.75 V at the input with 4.3 uA and the comparator offset
xrsh nsh nhh vss rppd w=1u l=192u ; 0.20 V segment, shorted in accept
xmsgh nsh mode_b nhh vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u
xrhh nhh vss vss rppd w=1u l=9.5u ; 10 mV of hysteresis, shorted while high is asserted
xmhh nhh high vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u

* mode inverters
xmmbp mode_b mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmmbn mode_b mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmap mode_a mode_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmman mode_a mode_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* low comparator, PMOS pair for the 0.25 to 0.45 V input
xmtl ntl npd vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmil1 nll nrefl ntl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small gate keeps leakage into vtune low
xmil2 o1l vtune ntl vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmll1 nll nll vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmll2 o1l nll vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsl lowb o1l vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsll lowb npd vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.5 uA load
xmol low lowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoln low lowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* high comparator, NMOS pair for the 0.75 to 0.95 V input
xmth nth ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 2 uA tail
xmih1 nlh vtune nth vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small gate keeps leakage into vtune low
xmih2 o1h nrefh nth vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlh1 nlh nlh vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlh2 o1h nlh vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsh highb o1h vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmshl highb ib vss vss sg13_lv_nmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u ; 0.5 uA load
xmoh high highb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmohn high highb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire load
cwvtune vtune vss 10f
cwrefl nrefl vss 5f
cwrefh nrefh vss 5f
cwlow low vss 20f
cwhigh high vss 20f
.ends vtmon
