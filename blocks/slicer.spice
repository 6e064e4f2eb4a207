* Double-tail PMOS-input slicer with a 6-bit offset trim and an SR latch holding the sign for the cycle
.subckt slicer vs_p vs_n slk trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 sign vdd vss

* clock
xck slk_b slk vdd vss sg13g2_inv_2

* integrating stage
* The held samples sit near 0.37 V, where an NMOS pair barely conducts, so the pair is PMOS.
xtail tail slk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.0u
xinp di_p vs_p tail vdd sg13_lv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.6 um2 for about 4 mV sigma, narrow for less kickback onto the 20 fF samples
xinn di_n vs_n tail vdd sg13_lv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrdp di_p slk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdn di_n slk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* offset trim pair
* Copies of the input devices steer current into di_p and di_n. They are full width, because
* half-width copies took the threshold only 1.73 ps up from code 0 to code 31 at fast, where it
* stood 2.56 ps below e0 (model bench, schematic, fast, commit d587655). Full width gives 0.083 to
* 0.143 ps a code over the corners and reaches 1.08 ps above e0 at fast (model bench, schematic,
* commit 5509591). A larger DAC share would swing the trim gates further, where the pair compresses.
xtp di_p trim_p tail vdd sg13_lv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn di_n trim_n tail vdd sg13_lv_pmos w=2u l=0.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* trim gate bias and DAC
* Both gates rest at 0.31 vdd (0.37 V) through 18 kohm, like the held samples. Bits 4 to 0 raise
* trim_n by 3.4 mV an LSB through an R-2R ladder and a 1/11 divider, and bit 5 raises trim_p by
* 32 LSB, so the two's complement code c sets trim_n - trim_p to c x 3.4 mV.
xrhn vdd trim_n vss rhigh w=0.5u l=17.94u ; 58.4 kohm
xrln trim_n vss vss rhigh w=0.5u l=9.15u ; 30 kohm
xrhp vdd trim_p vss rhigh w=0.5u l=17.94u
xrlp trim_p vss vss rhigh w=0.5u l=9.15u
xra ladder_4 trim_n vss rhigh w=0.5u l=48.7u ; 158 kohm, with the ladder's 40 kohm a 1/11 share of trim_n
xr5 trim_5 trim_p vss rhigh w=0.5u l=61.05u ; 198 kohm, the same share on trim_p
xb4 trim_4 ladder_4 vss rhigh w=0.5u l=24.6u ; 2R = 80 kohm
xb3 trim_3 ladder_3 vss rhigh w=0.5u l=24.6u
xb2 trim_2 ladder_2 vss rhigh w=0.5u l=24.6u
xb1 trim_1 ladder_1 vss rhigh w=0.5u l=24.6u
xb0 trim_0 ladder_0 vss rhigh w=0.5u l=24.6u
xs43 ladder_4 ladder_3 vss rhigh w=0.5u l=12.26u ; R = 40 kohm
xs32 ladder_3 ladder_2 vss rhigh w=0.5u l=12.26u
xs21 ladder_2 ladder_1 vss rhigh w=0.5u l=12.26u
xs10 ladder_1 ladder_0 vss rhigh w=0.5u l=12.26u
xbt ladder_0 vss vss rhigh w=0.5u l=24.6u
* The tail step kicks both gates alike. 100 fF holds them and recovers in 1.7 ns, well inside a cycle.
xctn trim_n vss cap_cmim w=8u l=8u
xctp trim_p vss cap_cmim w=8u l=8u

* latch, each side's foot opened by its own integrator node
* A StrongARM stacks tail, input, PMOS and NMOS latch devices, and at 1.14 V with thresholds near
* 0.45 V its outputs hung at mid-rail for the whole slk pulse. Here no more than two devices stack
* under the latch PMOS.
xlpp out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlpn out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlnp out_p out_n foot_p vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlnn out_n out_p foot_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfp foot_p di_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfn foot_n di_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; vs_p above vs_n raises di_n first and pulls out_n low

* precharge high while slk is low
xpcp out_p slk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpcn out_n slk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR latch behind inverters
* Each latch output drives one inverter, so its load does not depend on the sign held. With the
* NAND latch on out_p and out_n directly, the decision moved by about 5 mV with the previous sign.
xbp out_p_b out_p vdd vss sg13g2_inv_1
xbn out_n_b out_n vdd vss sg13g2_inv_1
xsr_qb q_b out_n_b q vdd vss sg13g2_nor2_1
xsr_q q out_p_b q_b vdd vss sg13g2_nor2_1
xout sign q_b vdd vss sg13g2_inv_1

* wire load
cwtail tail vss 2f
cwdp di_p vss 1f
cwdn di_n vss 1f
cwop out_p vss 1f
cwon out_n vss 1f
cwsign sign vss 5f
.ends slicer
