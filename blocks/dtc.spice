* Constant-current ramp DTC with a binary MIM load, 10 bits
.subckt dtc ref_clk code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 ref_d ib vdd vss

* bias termination
* The ramp runs from its switch alone. A mirrored PMOS source fed from ib was tried and its gate
* carried a 36 mV kick from one ramp into the next, so the delay depended on the previous code.
xmn_diode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u ; 20 uA at about 0.5 V, the bias block's load

* start edge
xmn_start1 start_1 ref_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_start1 start_1 ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_start2 start_2 start_1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=0.57p pd=4.14u ps=4.14u
xmp_start2 start_2 start_1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=1.14p pd=7.14u ps=7.14u
xmn_start3 start_b start_2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u ; drives the ramp switch and reset gates
xmp_start3 start_b start_2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u
cwire_start start_b vss 5f ; wire load

* ramp
xmp_charge ramp start_b vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=3 ad=1.03p as=1.03p pd=7.56u ps=7.56u ; sets the slope, 281 ps of range at the fast corner and -40 C
xmn_reset ramp start_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u ; empties 3.3 pF within 1.5 ns
cwire_ramp ramp vss 30f ; wire load, ramp bus across the capacitor array

* fixed ramp load
* The comparator delay does not follow the inverse of the ramp slope exactly, and a slope that halved
* across the codes bowed the transfer by 1.7 ps over one oscillator period. A fixed 1 pF holds the
* slope change to 1.4 times and the bow under 0.5 ps, for 0.2 mW more supply.
xcap_fixed ramp vss cap_cmim w=26u l=26u ; 1 pF, about half the full-scale bank

* capacitor bank
xbit_0 ramp bank_0 gate_0 vss dtc_half
xbit_1 ramp bank_1 gate_1 vss dtc_unit
xbit_2 ramp bank_2 gate_2 vss dtc_unit count=2
xbit_3 ramp bank_3 gate_3 vss dtc_unit count=4
xbit_4 ramp bank_4 gate_4 vss dtc_unit count=8
xbit_5 ramp bank_5 gate_5 vss dtc_unit count=16
xbit_6 ramp bank_6 gate_6 vss dtc_unit count=32
xbit_7 ramp bank_7 gate_7 vss dtc_unit count=64
xbit_8 ramp bank_8 gate_8 vss dtc_unit count=128
xbit_9 ramp bank_9 gate_9 vss dtc_unit count=256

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
xmn_compare compare ramp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small gate, a nonlinear share of the ramp load kept small beside the fixed 1 pF
xmp_compare compare ramp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_out ref_d compare vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.38p pd=3.14u ps=3.14u ; 30 ps edge into the pulser input
xmp_out ref_d compare vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
cwire_compare compare vss 2f ; wire load
cwire_out ref_d vss 5f ; wire load
.ends dtc

* Bank bit, minimum-size MIM units switched at their bottom plates
* The count goes to each device, because ngspice ignores m on an instance of a subcircuit
* that is defined ahead of its caller, as the sign-off netlist orders them.
.subckt dtc_unit ramp bank gate vss count=1
xcap ramp bank cap_cmim w=1.14u l=1.14u m={count} ; 2.1 fF, the smallest MIM
xmn_switch bank gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={count} ad=0.34p as=0.34p pd=2.68u ps=2.68u ; RC near 4 ps per unit
cwire_bank bank vss {0.2f*count} ; wire load
.ends dtc_unit

* Half unit: a second MIM on the bottom plate halves the step
.subckt dtc_half ramp bank gate vss
xcap ramp bank cap_cmim w=1.14u l=1.14u
xcap_bottom bank vss cap_cmim w=1.14u l=1.14u
xmn_switch bank gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwire_bank bank vss 0.2f ; wire load
.ends dtc_half

* Two-inverter gate driver, scaled with the bit's switch width
.subckt dtc_driver code gate vdd vss scale=1
xmn_first code_b code vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_first code_b code vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_second gate code_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} ad=0.34p as=0.34p pd=2.68u ps=2.68u ; scaled with the switch gates of its bit
xmp_second gate code_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={scale} ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwire_gate gate vss {1f*scale} ; wire load
.ends dtc_driver
