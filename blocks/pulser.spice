* Sample edge, slicer clock and bias-timed Gm pulse
.subckt pulser ref_d hold hold_b pulse pulse_b slk ib vdd_ref vdd vss

* ramp current
xbd ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; diode of the V/R bias
xbm pgate ib vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 40 uA
xpd pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xps src pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; ramp source, 40 uA

* pulse start
* The whole chain runs forward from ref_d, so every node has one DC state with ref_d high or low.
* A ramp started from hold would close a loop through the ramp that has no DC solution.
xrb ref_b ref_d vdd vss sg13g2_inv_2
xd1 start_1 ref_b vdd vss sg13g2_inv_1
xd2 start_2 start_1 vdd vss sg13g2_inv_1
xd3 start_3 start_2 vdd vss sg13g2_inv_1
xd4 start_b start_3 vdd vss sg13g2_inv_1
xd5 start start_b vdd vss sg13g2_inv_1
xcs1 start_1 vss cap_cmim w=5u l=5u ; 40 fF each on two inner nodes hold the pulse off until the Gm has settled on the held sample
xcs3 start_3 vss cap_cmim w=5u l=5u

* ramp steering and reset
* The ramp charges for as long as ref_d is high and rests at vdd, so it needs no latch.
xpr src start_b ramp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpx src start vss vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrs ramp start_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xct ramp vss cap_cmim w={ramp_side} l={ramp_side}
.param ramp_side=5.4u

* threshold
xthp late_b ramp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak PMOS puts the trip near the NMOS threshold
xthn late_b ramp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlate late late_b vdd vss sg13g2_inv_1

* pulse
xpg pulse_h start_b late vdd vss sg13g2_nor2_1
xpb pulse_b pulse_h vdd vss sg13g2_inv_2
xpo pulse pulse_b vdd vss sg13g2_inv_2

* slicer clock
* Six stages put slk about 80 ps behind the fall of pulse, after the Gm steering has opened.
xk1 slk_1 late vdd vss sg13g2_inv_1
xk2 slk_2 slk_1 vdd vss sg13g2_inv_1
xk3 slk_3 slk_2 vdd vss sg13g2_inv_1
xk4 slk_4 slk_3 vdd vss sg13g2_inv_1
xk5 slk_m slk_4 vdd vss sg13g2_inv_2
xk6 slk slk_m vdd vss sg13g2_inv_4

* hold release
* The slicer gets about 0.35 ns to resolve before the sampler tracks again.
xr1 release_1 slk vdd vss sg13g2_inv_1
xr2 release_2 release_1 vdd vss sg13g2_inv_1
xr3 release_3 release_2 vdd vss sg13g2_inv_1
xr4 release release_3 vdd vss sg13g2_inv_1
xcr release_2 vss cap_cmim w=3.6u l=3.6u ; 20 fF stretches the release without more stages

* sample edge
xg gate ref_b release vdd vss sg13g2_nor2_2
xh1 gate_b gate vdd vss sg13g2_inv_4
xh2 hold gate_b vdd vss sg13g2_inv_8
xtgn gate vdd gate_t vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; always on, matches the first inverter delay
xtgp gate vss gate_t vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xhb hold_b gate_t vdd vss sg13g2_inv_8
xkp hold hold_b vdd vss sg13g2_inv_1
xkn hold_b hold vdd vss sg13g2_inv_1

* wire load
cwramp ramp vss 1f
cwgate gate vss 2f
cwslk slk vss 3f
.ends pulser
