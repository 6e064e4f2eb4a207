* PMOS-input StrongARM slicer with an SR latch holding the sign for the cycle
.subckt slicer vs_p vs_n slk sign vdd vss

* clock
xck slk_b slk vdd vss sg13g2_inv_2

* tail and input pair
* The held samples sit near 0.37 V, where an NMOS pair barely conducts, so the pair is PMOS.
xtail tail slk_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.0u
xinp x_p vs_p tail vdd sg13_lv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.6 um2 for about 4 mV sigma, narrow for less kickback onto the 20 fF samples
xinn x_n vs_n tail vdd sg13_lv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* regenerative latch
xlpp out_p out_n x_p vdd sg13_lv_pmos w=6u l=0.2u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u ; 1.2 um2, about 2 mV at the input
xlpn out_n out_p x_n vdd sg13_lv_pmos w=6u l=0.2u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
xlnp out_p out_n vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlnn out_n out_p vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset while slk is low
xrop out_p slk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xron out_n slk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrxp x_p slk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrxn x_n slk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR latch, set by a rising out_n
* Both latch outputs rest low during reset, so the NOR latch keeps the last sign.
xsr_q q out_n q_b vdd vss sg13g2_nor2_1
xsr_qb q_b out_p q vdd vss sg13g2_nor2_1
xout sign q vdd vss sg13g2_inv_1

* wire load
cwtail tail vss 2f
cwop out_p vss 1f
cwon out_n vss 1f
cwsign sign vss 5f
.ends slicer
