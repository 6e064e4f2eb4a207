* Quiet rail of the reference path, regulated from the bandgap current
.subckt refreg ib vdd_ref vdd vss

* reference
* The bandgap current is a bandgap voltage over an rppd resistor, so the same resistor kind here
* cancels its spread and temperature drift.
xres_reference ib vss vss rppd w=1u l=95u ; 25 kohm, 0.5 V at 20 uA, low enough that the driver gate has room above the pair
xcap_reference ib vss cap_cmim w=36u l=36u ; 2 pF, a 3 MHz corner against the bias mirror's ripple

* feedback divider
* The rail sits at 1.0 V, so the pass device keeps 0.14 V at 1.14 V and the stages lose about a
* fifth of their speed.
xres_top vdd_ref feedback vss rppd w=1u l=95u ; 25 kohm
xres_bottom feedback vss vss rppd w=1u l=95u ; 25 kohm, the reference resistor's copy
xcap_feedforward vdd_ref feedback cap_cmim w=8u l=8u ; 0.1 pF puts the divider's pole beyond the loop

* error amplifier
* The amplifier runs from the rail itself, so its output and the driver below it refer to ground
* and the quiet rail, never to vdd. The leak starts it: with the rail at zero it lifts the driver's
* gate through the mirror's drain junction.
xmn_reference mirror ib tail vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u ; wide, so the tail sits near 0.15 V
xmn_sense amplified feedback tail vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u
xres_tail tail vss vss rppd w=1u l=26u ; about 7 kohm, 20 uA with 0.15 V across it
xmp_mirror mirror mirror vdd_ref vdd_ref sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
xmp_mirror_out amplified mirror vdd_ref vdd_ref sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
xmp_leak amplified vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; start-up leak, well under 1 uA
xcap_miller amplified vdd_ref cap_cmim w=45u l=45u ; 3 pF, the dominant pole

* gate driver
* The pass gate is the mirror of a diode on vdd, so it follows vdd's ripple and the pass current
* does not, and the gate pole sits at the diode's conductance far above the crossover.
xmn_driver gate amplified vss vss sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.14p as=1.14p pd=7.14u ps=7.14u ; wide, 15 to 25 uA at a gate well below the rail
xmp_diode gate gate vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.14p as=1.14p pd=7.14u ps=7.14u
cwire_gate gate vss 20f ; wire load

* pass device and rail
xmp_pass vdd_ref gate vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2 m=40 ad=1.14p as=1.14p pd=7.14u ps=7.14u ; 40 diode copies, wide enough to stay near saturation with 0.14 V at 1.14 V
* The bleed sets most of the pass current, so the loop's gain and poles hardly move with what the
* stages draw.
xres_bleed vdd_ref vss vss rppd w=4u l=30u ; about 2 kohm, 0.5 mA
xcap_rail vdd_ref vss cap_cmim w=36u l=36u m=20 ; 40 pF holds the edges' charge
.ends refreg
