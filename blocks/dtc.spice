* Constant-slope DTC with a servoed ramp current and a binary MIM load, 10 bits
.subckt dtc ref_clk code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 ref_d ib vdd_ref vdd vss

* bias
xmn_diode ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA at about 0.57 V
* Eight diodes, because with one the gate kept the kicks of earlier ramps, whose length follows
* the code, and the code-0 delay moved by 0.2 ps after other codes.
xmn_cascode_sink cascode_bias ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 160 uA
xmp_cascode_bias cascode_bias cascode_bias vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=8 ad=0.2p as=0.2p pd=1.88u ps=1.88u ; weak diodes put the cascode gate near 0.25 V, leaving room for the steering gate
xcap_cascode cascode_bias vdd cap_cmim w=26u l=26u ; cascode gate rides on vdd
* Each comparator has its own load gate on eight diodes. A gate shared with the main comparator
* moved the replica's trip by up to 9 ps with the code, and a single diode kept the kicks of the
* main comparator's sense node for several cycles.
xmn_load_sink load_bias ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 160 uA
xmp_load_bias load_bias load_bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcap_load load_bias vdd cap_cmim w=18u l=18u ; 0.5 pF
xmn_replica_load_sink replica_load_bias ib vss vss sg13_lv_nmos w=2u l=2u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_replica_load_bias replica_load_bias replica_load_bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcap_replica_load replica_load_bias vdd cap_cmim w=18u l=18u

* start edge
* The ramp starts when one inverter from ref_clk releases the reset and the first dump, because
* every stage in that path is a delay that shortens as vdd rises.
xmn_start_b start_b ref_clk vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.14u ps=7.14u ; drives the ramp reset and the first dump
xmp_start_b start_b ref_clk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.04p as=2.04p pd=16.1u ps=16.1u
xmn_start start start_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.38p pd=3.14u ps=3.14u
xmp_start start start_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
cwire_start start vss 5f ; wire load
cwire_start_b start_b vss 5f ; wire load

* steering after the trip
* The comparator's own sense node turns the transmission gate off and the second dump on, so the
* ramp stops a few tens of picoseconds after it trips and the source never leaves saturation.
xmn_halt halt sense vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.57p as=0.57p pd=4.14u ps=4.14u
xmp_halt halt sense vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.14u ps=7.14u
xmn_halt_b halt_b halt vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.14u ps=7.14u
xmp_halt_b halt_b halt vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.04p as=2.04p pd=16.1u ps=16.1u
cwire_halt halt vss 5f ; wire load
cwire_halt_b halt_b vss 5f ; wire load

* ramp current
* The source runs all the time and is steered to the ramp from the rising edge to the trip and to
* ground otherwise. A source switched at its cascode gate pulled the cascode bias up by 0.25 V.
* Before the edge the gate is already on and the reset holds the ramp at ground.
xmn_control control servo vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u ; long channel, its drain follows vdd
xmp_control control control vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 m=4 ad=1.9p as=1.9p pd=13.8u ps=13.8u ; 200 uA, so the shared gate recovers from the ramp's kick within a nanosecond
xcap_control control vdd cap_cmim w=36u l=36u ; 2 pF rides on vdd, so the sources do not see the ripple
xmp_source source_drain control vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 m={source_count} ad=1.9p as=1.9p pd=13.8u ps=13.8u
xmp_cascode steer cascode_bias source_drain vdd sg13_lv_pmos w=4u l=0.13u ng=2 m={source_count} ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmn_steer ramp halt_b steer vss sg13_lv_nmos w=4u l=0.13u ng=2 m={steer_count} ad=0.76p as=0.76p pd=5.52u ps=5.52u ; transmission gate, the ramp runs from 0 to 0.8 V
xmp_steer ramp halt steer vdd sg13_lv_pmos w=4u l=0.13u ng=2 m={steer_count} ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmn_dump_reset steer start_b vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=42.7u ps=42.7u ; takes the source while the ramp is reset, 50 mV at 2.2 mA
xmn_dump_trip steer halt vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=42.7u ps=42.7u ; and from the trip to the falling edge
cwire_source source_drain vss 20f ; wire load
cwire_steer steer vss 10f ; wire load
.param source_count=46 steer_count=16

* ramp
xmn_reset ramp start_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u ; empties 2.3 pF from 0.8 V within 1 ns
cwire_ramp ramp vss 30f ; wire load, ramp bus across the capacitor array
xcap_fixed ramp vss cap_cmim w=22.4u l=22.4u ; 0.75 pF evens the slope over the codes, because the comparator lag goes with its square root

* capacitor bank
* Every unit is a MIM over a second MIM that the switch shorts, which halves the step and the
* ramp current that the range needs. The bottom plates are cleared with the ramp reset, so every
* ramp starts from the same charge whatever the previous codes.
xbit_0 ramp bank_0 gate_0 start_b vss dtc_unit count=1
xbit_1 ramp bank_1 gate_1 start_b vss dtc_unit count=2
xbit_2 ramp bank_2 gate_2 start_b vss dtc_unit count=4
xbit_3 ramp bank_3 gate_3 start_b vss dtc_unit count=8
xbit_4 ramp bank_4 gate_4 start_b vss dtc_unit count=16
xbit_5 ramp bank_5 gate_5 start_b vss dtc_unit count=32
xbit_6 ramp bank_6 gate_6 start_b vss dtc_unit count=64
xbit_7 ramp bank_7 gate_7 start_b vss dtc_unit count=128
xbit_8 ramp bank_8 gate_8 start_b vss dtc_unit count=256
xbit_9 ramp bank_9 gate_9 start_b vss dtc_unit count=512

* code drivers
xdrive_0 code_0 gate_0 vdd vss dtc_driver scale=1
xdrive_1 code_1 gate_1 vdd vss dtc_driver scale=1
xdrive_2 code_2 gate_2 vdd vss dtc_driver scale=1
xdrive_3 code_3 gate_3 vdd vss dtc_driver scale=1
xdrive_4 code_4 gate_4 vdd vss dtc_driver scale=1
xdrive_5 code_5 gate_5 vdd vss dtc_driver scale=2
xdrive_6 code_6 gate_6 vdd vss dtc_driver scale=4
xdrive_7 code_7 gate_7 vdd vss dtc_driver scale=8
xdrive_8 code_8 gate_8 vdd vss dtc_driver scale=16
xdrive_9 code_9 gate_9 vdd vss dtc_driver scale=32

* comparator and output
xcompare ramp ref_d sense load_bias vdd vss dtc_comparator
cwire_out ref_d vss 5f ; wire load

* replica ramp
* The replica runs from one reference edge to the next and is emptied by a short pulse after each
* rising edge, so it never rests in a state that the operating point cannot solve.
xmp_replica replica_drain control vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 ad=1.9p as=1.9p pd=13.8u ps=13.8u ; a 46th of the ramp current
xmp_replica_cascode replica_steer cascode_bias replica_drain vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmn_replica_steer replica vdd replica_steer vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.48p as=0.48p pd=3.48u ps=3.48u ; always on, the ramp's gate at its current density, so both sources lose the same headroom near the trip
xmp_replica_steer replica vss replica_steer vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.48p as=0.48p pd=3.48u ps=3.48u
xcap_replica replica vss cap_cmim w={replica_side} l={replica_side}
xmn_replica_reset replica replica_reset vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
cwire_replica replica vss 5f ; wire load
.param replica_side=11.1u
xcompare_replica replica trip replica_sense replica_load_bias vdd vss dtc_comparator
cwire_trip trip vss 5f ; wire load, as the pulser input on ref_d

* replica timing
* The reset pulse ends five stages after the rising edge, and the phase detector sees the falling
* edge through six, so the replica's run is one stage longer than the high phase at every corner.
xdelay_1 delay_1 start vdd vss sg13g2_inv_1
xdelay_2 delay_2 delay_1 vdd vss sg13g2_inv_1
xdelay_3 delay_3 delay_2 vdd vss sg13g2_inv_1
xdelay_4 delay_4 delay_3 vdd vss sg13g2_inv_1
xdelay_5 delay_5 delay_4 vdd vss sg13g2_inv_1
xdelay_6 delay_6 delay_5 vdd vss sg13g2_inv_1
xcap_delay_2 delay_2 vss cap_cmim w=3.6u l=3.6u ; 20 fF each, long enough a reset to empty the replica
xcap_delay_4 delay_4 vss cap_cmim w=3.6u l=3.6u
xreset replica_reset start delay_5 vdd vss sg13g2_and2_1
* Phase also rises with start, because at slow the reset drops trip about 80 ps before delay_6
* rises, and the late gate then pumped up at every rising edge.
xphase phase delay_6 start vdd vss sg13g2_or2_1
xmask_1 mask_1 delay_6 vdd vss sg13g2_inv_1
xmask_2 mask_2 mask_1 vdd vss sg13g2_inv_1
xcap_mask_1 mask_1 vss cap_cmim w=5u l=5u ; 40 fF each holds the early window shut while the replica comparator recovers
xcap_mask_2 mask_2 vss cap_cmim w=5u l=5u

* phase detector
* The replica should trip exactly at the falling edge. A trip before it pumps down until the edge,
* and a trip after it pumps up from the edge.
xearly early phase mask_2 trip vdd vss sg13g2_and3_1
xlate late phase trip vdd vss sg13g2_nor2_1
xlate_b late_b late vdd vss sg13g2_inv_1

* charge pump and integrator
xmn_pump_sink pump_bias ib vss vss sg13_lv_nmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 2 uA
xmp_pump_diode pump_bias pump_bias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_pump_up pump_up pump_bias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_up_switch servo late_b pump_up vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_down_switch servo early pump_down vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_pump_down pump_down ib vss vss sg13_lv_nmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcap_servo servo vss cap_cmim w=36u l=36u ; 2 pF, a loop gain of 0.02 to 0.05 a cycle
.ends dtc

* Current comparator: the ramp trips it where its NMOS sinks more than the fixed load current
* The threshold is a gate voltage at a current from the bias block, so it does not follow vdd, and
* the servo takes out its spread because the replica has its own copy.
.subckt dtc_comparator input output sense load_bias vdd vss
xmn_input sense input vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u ; trips near 0.5 V, below the ramp source's headroom
xmp_load sense load_bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u ; 200 uA, drawn only from the trip to the reset
xmn_out_1 tripped sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small gate keeps the sense node fast
xmp_out_1 tripped sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_out_2 tripped_b tripped vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.38p pd=3.14u ps=3.14u
xmp_out_2 tripped_b tripped vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmn_out_3 output tripped_b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.14p as=1.14p pd=7.14u ps=7.14u ; 20 ps edge into the pulser and the PFD
xmp_out_3 output tripped_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.04p as=2.04p pd=16.1u ps=16.1u
cwire_sense sense vss 1f ; wire load
cwire_tripped tripped vss 1f ; wire load
cwire_tripped_b tripped_b vss 1f ; wire load
.ends dtc_comparator

* Bank bit of half-step units, the count passed to every device
* ngspice ignores m on an instance of a subcircuit that is defined ahead of its caller, as the
* sign-off netlist orders them.
.subckt dtc_unit ramp bank gate clear vss count=1
* The kit's MIM draws one mismatch value an instance and m copies it onto every unit, which gave
* bit 9 some 23 times the spread of 512 separate units. Each plate of the bit is therefore one strip
* of the units' area and perimeter, 0.57 um wide, whose own draw scales with that area as the units'
* sum does. The 0.049 um less length takes out the strip's two extra ends, so every bit holds
* count times the 2.1 fF of a 1.14 um unit, the smallest MIM, as the layout's units will.
xcap ramp bank cap_cmim w=0.57u l={2.28u*count-0.0488u}
xcap_bottom bank vss cap_cmim w=0.57u l={2.28u*count-0.0488u}
xmn_switch bank gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={count} ad=0.34p as=0.34p pd=2.68u ps=2.68u ; RC near 4 ps per unit
xmn_clear bank clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={max(1, count/8)} ad=0.05p as=0.05p pd=0.98u ps=0.98u ; a plate switched off while the ramp still falls keeps down to -0.28 V, which its switch leaks back over many cycles
cwire_bank bank vss {0.2f*count} ; wire load
.ends dtc_unit

* Two-inverter gate driver, scaled with the bit's switch width
.subckt dtc_driver code gate vdd vss scale=1
xmn_first code_b code vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_first code_b code vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_second gate code_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} ad=0.34p as=0.34p pd=2.68u ps=2.68u ; scaled with the switch gates of its bit
xmp_second gate code_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={scale} ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwire_gate gate vss {1f*scale} ; wire load
.ends dtc_driver
