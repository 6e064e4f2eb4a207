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
xncb  vcn vcn vss vss sg13_lv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; leaves about 0.15 V across the sink
xnmc  vcp ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpcb  vcp vcp vdd vdd sg13_lv_pmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; leaves about 0.15 V across the source
xcdn  vcn vss cap_cmim w=10u l=10u
xcdp  vdd vcp cap_cmim w=10u l=10u

* sink, 120 uA
xns   ns ib vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.08p as=4.08p pd=28u ps=28u ; six times the diode
xnsc  nsw vcn ns vss sg13_lv_nmos w=24u l=0.3u ng=12 ad=4.08p as=4.08p pd=28u ps=28u
xnon  vtune dn_t nsw vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnoff vdd dn_b nsw vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; dumps from vdd, so nsw rests near mid-rail

* source, 120 uA
xps   ps pmir vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24 ad=8.16p as=8.16p pd=56u ps=56u ; six times the diode, short for 0.25 V of headroom at vtune 0.9 V and 1.14 V
xpsc  psw vcp ps vdd sg13_lv_pmos w=48u l=0.3u ng=24 ad=8.16p as=8.16p pd=56u ps=56u
xpon  vtune up_b psw vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 0.6 kohm at the slow corner, no wider because its drain junction leaks from the well into vtune at 125 C
xpoff vss up_t psw vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; dumps to vss, so psw rests near mid-rail

* switch drive
xgu1 up_b up en vdd vss sg13g2_nand2_1
xgu2 up_t up_b vdd vss sg13g2_inv_1
xgd1 dn_b dn en vdd vss sg13g2_nand2_1
xgd2 dn_t dn_b vdd vss sg13g2_inv_1

* preset to mid-rail, divider unpowered while preset is low
xgp  preset_b preset vdd vss sg13g2_inv_1
xpt  div_t preset_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; on resistance matched to the NMOS below, 5 % of a leg
xrt  div_t div_m vss rppd w=2u l=30u ; 4 kohm each, settles 100 pF in about 0.3 us
xrb  div_m div_b vss rppd w=2u l=30u
xnb  div_b preset vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn  vtune preset div_m vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; NMOS alone passes 0.6 V, and a PMOS drain here would leak from its well

* wire load
cwv vtune vss 20f
cwn nsw vss 8f
cwp psw vss 8f
.ends
