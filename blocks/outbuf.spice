* Two-stage CML output buffer with divider tap
.subckt outbuf tank_p tank_n out_p out_n div_p div_n ib vdd vss

* tail mirror
xnd  ib ib vss vss          sg13_lv_nmos w=2u l=0.26u ng=2 as=0.4p ad=0.4p ps=4.4u pd=4.4u       ; 20 uA diode
xnt1 tail_1 ib vss vss      sg13_lv_nmos w=150u l=0.26u ng=30 as=30p ad=30p ps=210u pd=210u        ; 75x, 1.5 mA
xnt2 tail_2 ib vss vss      sg13_lv_nmos w=450u l=0.26u ng=90 as=90p ad=90p ps=630u pd=630u        ; 225x, 4.5 mA

* input coupling and gate bias
xrbt vdd gate_bias vss rhigh w=0.5u l=5u                                                            ; 0.85 V, above the tank common mode
xrbb gate_bias vss vss rhigh w=0.5u l=12.5u
xcbf gate_bias vss cap_cmim w=10u l=10u
xcip tank_p gate_p cap_cmim w=8u l=8u                                                               ; 100 fF, three times the pair gate load
xcin tank_n gate_n cap_cmim w=8u l=8u
xrgp gate_p gate_bias vss rhigh w=0.5u l=18u                                                        ; 50 kOhm, corner below 50 MHz
xrgn gate_n gate_bias vss rhigh w=0.5u l=18u

* first stage, drives the divider tap
xn1p div_n gate_p tail_1 vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4p ad=4p ps=28u pd=28u             ; steers the whole tail at the tank amplitude
xn1n div_p gate_n tail_1 vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4p ad=4p ps=28u pd=28u
xr1p vdd div_p vss rppd w=4u l=5u                                                                    ; 340 Ohm, common mode vdd - 0.25 V
xr1n vdd div_n vss rppd w=4u l=5u

* second stage, drives the converter
xn2p out_n div_p tail_2 vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=12p ps=84u pd=84u             ; 3x the first stage for its 3x current
xn2n out_p div_n tail_2 vss sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=12p ps=84u pd=84u
xr2p vdd out_p vss rppd w=10u l=4u                                                                   ; 110 Ohm, pole near 5 GHz with 200 fF
xr2n vdd out_n vss rppd w=10u l=4u

* wire load
cw_gate_p gate_p vss 5f
cw_gate_n gate_n vss 5f
cw_div_p div_p vss 10f
cw_div_n div_n vss 10f
cw_out_p out_p vss 20f
cw_out_n out_n vss 20f
.ends outbuf
