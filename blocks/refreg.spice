* Quiet rail of the reference path, regulated from the bandgap current
.subckt refreg ib vdd_ref vdd vss

* reference
* The bandgap current is a bandgap voltage over an rppd resistor, so the same resistor kind here
* cancels its spread and temperature drift.
xres_reference ib vss vss rppd w=1u l=89u ; 23.5 kohm, 0.46 V at 20 uA
xcap_reference ib vss cap_cmim w=36u l=36u ; 2 pF
* The bandgap loop peaks near 2 MHz with vdd's ripple, so the pair sees the reference through a
* filter that carries no current.
xres_filter ib reference vss rhigh w=0.5u l=110u ; about 300 kohm
xcap_filter reference vss cap_cmim w=36u l=36u m=2 ; 4 pF, a 130 kHz corner

* feedback divider
* The rail sits at twice the reference, near 0.9 V, so the pass device keeps 0.2 V at 1.14 V, six
* thermal voltages at 125 C, and stays saturated where the loop's gain needs it.
xres_top vdd_ref feedback vss rppd w=1u l=95u ; 25 kohm
xres_bottom feedback vss vss rppd w=1u l=95u ; 25 kohm, the reference resistor's kind and width
xcap_feedforward vdd_ref feedback cap_cmim w=8u l=8u ; 0.1 pF puts the divider's pole beyond the loop

* error amplifier
* Every internal node is a diode, so the rail's capacitor sets the one slow pole. The pass gate is
* a diode on vdd and follows its ripple, so the pass current does not. The bypass copies the sense
* side into the gate node, which leaves the pass diode a quarter of the side current and nearly
* doubles the pair's gain into it.
xmn_reference gate reference tail vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u ; wide, so the tail sits near 0.15 V
xmn_sense sense_drain feedback tail vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u
xres_tail tail vss vss rppd w=1u l=13u ; about 3.5 kohm, 40 uA with 0.15 V across it
xmp_sense sense_drain sense_drain vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 m=4 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmp_bypass gate sense_drain vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 m=3 ad=0.76p as=0.76p pd=5.52u ps=5.52u ; three quarters of the sense side
xmp_diode gate gate vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
cwire_gate gate vss 20f ; wire load

* pass device and rail
xmp_pass vdd_ref gate vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 m=24 ad=0.76p as=0.76p pd=5.52u ps=5.52u ; 24 diode copies, 1 mA at the full tail
* The bleed keeps the pass current and the gate pole up when the stages draw little.
xres_bleed vdd_ref vss vss rppd w=1u l=38u ; about 10 kohm, 0.1 mA
xcap_rail vdd_ref vss cap_cmim w=36u l=36u m=20 ; 40 pF holds the edges' charge and sets the dominant pole
.ends refreg
