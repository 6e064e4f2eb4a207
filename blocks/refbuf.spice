* Reference receiver and clock buffer
.subckt refbuf ref_in ref_clk ref_clk_n vdd vss

* input coupling and self-bias
xcap_in ref_in receive cap_cmim w=26u l=26u ; 1 pF, 1.6 % loss into the receiver gate
xres_bias receive stage_1 vss rhigh w=0.5u l=40u ; 120 kohm puts the high-pass corner near 8 MHz with the Miller gain
cwire_in receive vss 3f ; wire load

* receiver
xmn_receive stage_1 receive vss vss sg13_lv_nmos w=1u l=0.25u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; long channel for gain on a 0.4 V sine, 0.1 mA at its trip point
xmp_receive stage_1 receive vdd vdd sg13_lv_pmos w=2.5u l=0.25u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
cwire_1 stage_1 vss 2f ; wire load

* edge sharpening
xmn_stage2 stage_2 stage_1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_stage2 stage_2 stage_1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_stage3 stage_3 stage_2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.38p pd=3.14u ps=3.14u
xmp_stage3 stage_3 stage_2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
cwire_2 stage_2 vss 2f ; wire load
cwire_3 stage_3 vss 2f ; wire load

* output drivers
xmn_clk ref_clk stage_3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u ; 30 ps rise into the DTC and 10 fF of clock tree
xmp_clk ref_clk stage_3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
xmn_clk_n ref_clk_n stage_2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmp_clk_n ref_clk_n stage_2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
cwire_clk ref_clk vss 5f ; wire load
cwire_clk_n ref_clk_n vss 5f ; wire load
.ends refbuf
