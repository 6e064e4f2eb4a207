* StrongARM slicer with an SR latch holding the sign for the cycle
.subckt slicer vs_p vs_n slk sign vdd vss

* tail and input pair
xtail tail slk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xinp x_p vs_p tail vss sg13_lv_nmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.6 um2 for 4.4 mV sigma, narrow for less kickback onto the 20 fF samples
xinn x_n vs_n tail vss sg13_lv_nmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* regenerative latch
xlnp out_p out_n x_p vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 0.6 um2, about 2.4 mV at the input
xlnn out_n out_p x_n vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlpp out_p out_n vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 1 mV at the input
xlpn out_n out_p vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reset while slk is low
xrop out_p slk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xron out_n slk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrxp x_p slk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrxn x_n slk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR latch, set by a falling out_p
* Both latch outputs rest high during reset, so the NAND latch keeps the last sign.
xsr_q q out_p q_b vdd vss sg13g2_nand2_1
xsr_qb q_b out_n q vdd vss sg13g2_nand2_1
xout sign q_b vdd vss sg13g2_inv_1

* wire load
cwtail tail vss 2f
cwop out_p vss 1f
cwon out_n vss 1f
cwsign sign vss 5f
.ends slicer
