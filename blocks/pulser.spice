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
xcs1 start_1 vss cap_cmim w=5.6u l=5.6u ; 48 fF each on two inner nodes hold the pulse off until the Gm has settled on the held sample
xcs3 start_3 vss cap_cmim w=5.6u l=5.6u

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
* The slicer gets about 0.35 ns to resolve before the sampler tracks again. The inverter runs on
* the rail, because a gate held at vdd in the NAND's series stack sets its pull-down strength.
xr1 release_b slk vdd_ref vss sg13g2_inv_1

* sample edge
* From ref_d to hold on the quiet rail, so the sampling instant does not follow vdd. A NAND of ref_d
* and the inverted release, then an inverter, is the NOR of ref_b and release with its series
* devices on the rising edge's pull-down, which stays fast at the rail's level.
xsample sample_b ref_d release_b vdd_ref vss sg13g2_nand2_2
xgate gate sample_b vdd_ref vss sg13g2_inv_8 ; drives both final stages
xh1 gate_b gate vdd_ref vss sg13g2_inv_8
xh2 hold gate_b vdd_ref vss sg13g2_inv_16 ; twice the size that vdd needed, so the edge at the rail's level is as sharp

* hold_b driver
* The held samples sit near 0.37 V, where the NMOS switches carry the track: at the rail's level
* their gates give 1.4 kohm against 140 ohm at vdd, so hold_b swings to vdd. It falls one stage
* after gate and leads hold by about that stage, which the nearly-off PMOS switches do not see.
* No keeper ties hold to hold_b, because the one on hold_b fought the whole of its fall with a
* strength that follows vdd.
xhb hold_b gate vdd vss sg13g2_inv_16 ; its gate swings only to the rail, so twice the size that vdd needed

* wire load
cwramp ramp vss 1f
cwgate gate vss 2f
cwslk slk vss 3f
.ends pulser
