* Cascoded current-steering charge pump with enable and vtune preset
.subckt cp up dn en preset vtune ib vdd vss

* bias
xndc  ib vcn nd_s vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches the sink, cascode and all
xnd   nd_s ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA reference, Vov near 0.1 V
xnmp  pmir_s ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnmpc pmir vcn pmir_s vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpd   pd_s pmir vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xpdc  pmir vcp pd_s vdd sg13_lv_pmos w=8u l=0.3u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; low-voltage cascode mirror, matches the source

* cascode gates, each a diode at several times the cascode current density
xpcn  vcn pmir vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xncb  vcn vcn vss vss sg13_lv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leaves 0.12 to 0.19 V across the sink
xnmc  vcp ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpcb  vcp vcp vdd vdd sg13_lv_pmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; leaves 0.21 to 0.22 V across the source
xcdn  vcn vss cap_cmim w=10u l=10u
xcdp  vdd vcp cap_cmim w=10u l=10u

* sink, 500 uA
xns   ns ib vss vss sg13_lv_nmos w=100u l=0.5u ng=50 ad=17p as=17p pd=117u ps=117u ; 25 times the diode
xnsc  nsw vcn ns vss sg13_lv_nmos w=100u l=0.3u ng=50 ad=17p as=17p pd=117u ps=117u
xnon  vtune dn_t nsw vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=37.44u ps=37.44u ; NMOS junctions hardly leak, so wide for the drop at vtune 0.3 V
xnoff vdd dn_b nsw vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=37.44u ps=37.44u ; dumps from vdd, so nsw rests near mid-rail

* source, 500 uA
xps   ps pmir vdd vdd sg13_lv_pmos w=200u l=0.5u ng=100 ad=34p as=34p pd=234u ps=234u ; 25 times the diode
xpsc  psw vcp ps vdd sg13_lv_pmos w=200u l=0.3u ng=100 ad=34p as=34p pd=234u ps=234u
xpon  vtune up_bb psw nw sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.08p as=4.08p pd=28.08u ps=28.08u ; drops 0.11 V at vtune 0.75 V and the slow corner, no wider because its drain edge leaks into vtune
xpoff vss up_t psw vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.08p as=4.08p pd=28.08u ps=28.08u ; dumps to vss, so psw rests near mid-rail

* own n-well of the up switch, one gate-source drop above vtune
* In the kit model at the slow corner the drain edge of a PMOS leaks about 0.1 nA per um and volt
* of reverse bias, whatever its length or drain area. With the well on vdd the switch alone would
* leak 2 nA at vtune 0.25 V, so the follower holds the well about 0.32 V above vtune instead.
* With vtune near 0.25 V the dumped psw sits up to 0.17 V above the well, and that junction then
* conducts slightly into the follower, not into vtune.
xwf   vss vtune nw nw sg13_lv_pmos w=16u l=0.3u ng=8 ad=2.72p as=2.72p pd=18.72u ps=18.72u ; weak inversion for a low drop, in the same well
xws   nw pmir vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2.5 uA, slews the well within a few ns of a vtune step

* switch drive
* Each pump leg leaves a gap with both of its switches off at one edge of a pulse, while the node
* under them charges. xpon takes its gate one stage after xpoff, so that the up gap, like the down
* gap, falls at the start of a pulse and the two largely cancel.
xgu1 up_b up en vdd vss sg13g2_nand2_2 ; two-finger cells for the wider switch gates
xgu2 up_t up_b vdd vss sg13g2_inv_2
xgu3 up_bb up_t vdd vss sg13g2_inv_2
xgd1 dn_b dn en vdd vss sg13g2_nand2_2
xgd2 dn_t dn_b vdd vss sg13g2_inv_2

* preset to mid-rail, divider unpowered while preset is low
xgp  preset_b preset vdd vss sg13g2_inv_1
xpt  div_t preset_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=18.72u ps=18.72u ; twice the NMOS below, which puts the output within 10 mV of 0.6 V at typical
xrt  div_t div_m vss rppd w=2u l=15u ; 2 kohm each, behind R1 the filter settles within 10 mV in 1.6 us at slow
xrb  div_m div_b vss rppd w=2u l=15u
xnb  div_b preset vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn  vtune preset div_m vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.04p pd=14.04u ps=14.04u ; NMOS alone passes mid-rail, wide because its overdrive there is small at slow

* estimated wire loads
cwv vtune vss 20f
cwn nsw vss 15f ; longer with the 100 um sink
cwp psw vss 15f ; longer with the 200 um source
.ends
