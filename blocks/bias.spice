* Bandgap-referenced and constant-gm bias currents
.subckt bias en ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd vss

* enable inverter
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power down
xmoffg vg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoffb vgb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoffc vcas en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmofft nm1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bandgap core mirror
xmpa na vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u ; 10 uA a branch, Vsd margin 0.3 V at 1.14 V and -40 C
xmpb nb vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmpc vbg vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u

* bandgap core
xq1 na na vss vss npn13G2
xq2 ne ne vss vss npn13G2 m=8 ; diode-connected, 1:8 with xq1
xr1 nb ne vss rppd w=1u l=64u ; sets the PTAT share, ratio to R2 trimmed for flat vbg
xr2a na vss vss rppd w=1u l=392u ; CTAT share, sets the 10 uA
xr2b nb vss vss rppd w=1u l=392u
xr3 vbg vss vss rppd w=1u l=225u ; vbg near 0.6 V

* error amplifier
xmt ntail nm1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 5 uA from the constant-gm core, so the tail cannot follow a runaway core current
xmi1 nl nb ntail vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u
xmi2 vg na ntail vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u
xml1 nl nl vdd vdd sg13_lv_pmos w=4u l=4u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u ; a quarter of the core unit at a quarter of its current, balanced at the core current at 27 C
xml2 vg nl vdd vdd sg13_lv_pmos w=4u l=4u ng=2 ad=0.8p as=0.8p pd=5.6u ps=5.6u
xcc vdd vg cap_cmim w=30u l=30u

* bandgap start-up
* The sense is a copy of xq1, so it carries the core's PTAT share and nothing while the core sits
* in its dead state, where xq1 and xq2 are off and na equals nb. Its reference comes from en alone.
* The shortfall of the sense against the reference is mirrored into the kick in proportion, not
* through an inverter, because a switched kick below 0.95 V at slow and -40 C, where the amplifier's
* output cannot reach low enough, relaxed at a few MHz.
xqs nqs na vss vss npn13G2 ; VT ln 8 over R1 in operation, 2.3 uA at slow and -40 C to 4.7 uA at fast and 125 C
xmsd nqs nqs vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; weak inversion, so the collector sits a threshold below vdd and xqs stays out of saturation
xmsp nsense nqs vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xmsn nsense en nsn vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; two long devices in series sink about 0.2 uA, a tenth of the smallest PTAT share
xmsn2 nsn en vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xmsk1 nsense nsense vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; takes the shortfall, off once the sense exceeds the reference
xmsk2 nkg nsense vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsk3 nkg nkg vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, like the kick, for leakage at 125 C
xmsk4 nkg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmkick vg nkg nks vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 16 times the shortfall, about 3 uA in the dead state
xmkick2 nks nkg vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacked for leakage, which still moves vbg by 2 mV at fast and 125 C

* cascode bias
xmcb vcas vcas vdd vdd sg13_lv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long, so the output mirrors keep 0.37 V at slow and -40 C, where l=2u left 0.14 V and lost 11 % of current
xmcn vcas nm1 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* constant-gm core
xmbp1 nm1 vgb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmbp2 vgb vgb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmbn1 nm1 nm1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbn2 vgb nm1 nrs vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u ; K = 4, so gm of the diode is 1/Rs
xrs nrs vss vss rppd w=1u l=35u

* constant-gm start-up
xmbsp nbsense vgb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbsn nbsense en nbsn vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; two long devices in series sink about 0.2 uA, released at a tenth of the core current
xmbsn2 nbsn en vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u
xmbsu1 nbkick nbsense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbsu2 nbstart enb nbkick vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbsu3 nbstart nbsense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbsu4 nbstart enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbkick vgb nbstart vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* output mirrors
xmodtc ndtc vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u ; twice the core unit for 20 uA
xmcdtc ib_dtc vcas ndtc vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmopls npls vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcpls ib_pulser vcas npls vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmovco nvco vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcvco ib_vco vcas nvco vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmoob nob vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcob ib_outbuf vcas nob vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmommd nmmd vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcmmd ib_mmd vcas nmmd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmocp ncp vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmccp ib_cp vcas ncp vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmovtm nvtm vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcvtm ib_vtmon vcas nvtm vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmorr nrr vg vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcrr ib_refreg vcas nrr vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u
xmogm ngm vgb vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=3.2p as=3.2p pd=19.2u ps=19.2u
xmcgm ib_gm vcas ngm vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.6p as=1.6p pd=9.6u ps=9.6u

* wire load
cwvg vg vss 40f
cwvgb vgb vss 20f
cwvcas vcas vss 40f
cwna na vss 5f
cwnb nb vss 5f
cwdtc ib_dtc vss 100f
cwpls ib_pulser vss 100f
cwgm ib_gm vss 100f
cwvco ib_vco vss 100f
cwob ib_outbuf vss 100f
cwmmd ib_mmd vss 100f
cwcp ib_cp vss 100f
cwvtm ib_vtmon vss 100f
cwrr ib_refreg vss 100f
.ends bias
