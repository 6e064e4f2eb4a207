* Complementary LC oscillator core with binary capacitor bank and segmented varactor
.subckt vco tank_p tank_n vtune band_4 band_3 band_2 band_1 band_0 ib vdd vss

* bias mirror
xnd  ib ib vss vss         sg13_lv_nmos w=4u l=1u ng=2 as=0.8p ad=0.8p ps=6u pd=6u        ; long channel for mirror accuracy
xnm  pgate ib vss vss      sg13_lv_nmos w=40u l=1u ng=20 as=8p ad=8p ps=60u pd=60u          ; 10x, 200 uA keeps the tail gate fast after start-up
xpd  pgate pgate vdd vdd   sg13_lv_pmos w=40u l=0.3u ng=8 as=8p ad=8p ps=56u pd=56u         ; PMOS diode, 1/15 of the tail

* tail
xpt  tail pgate vdd vdd    sg13_lv_pmos w=600u l=0.3u ng=120 as=120p ad=120p ps=840u pd=840u  ; 3 mA, wide for a small drop across it

* cross-coupled pairs
xpp  tank_p tank_n tail tail sg13_lv_pmos w=300u l=0.13u ng=100 as=60p ad=60p ps=410u pd=410u ; wide, the stack runs at low overdrive under 1.14 V
xpn  tank_n tank_p tail tail sg13_lv_pmos w=300u l=0.13u ng=100 as=60p ad=60p ps=410u pd=410u
xnp  tank_p tank_n vss vss  sg13_lv_nmos w=150u l=0.13u ng=50 as=30p ad=30p ps=206u pd=206u   ; half the PMOS width for equal gm
xnn  tank_n tank_p vss vss  sg13_lv_nmos w=150u l=0.13u ng=50 as=30p ad=30p ps=206u pd=206u

* varactor segment bias
xrv1 vdd vbias_2 vss rhigh w=0.5u l=3u                                                        ; taps at 0.88 and 0.74 of vdd, 18 uA
xrv2 vbias_2 vbias_3 vss rhigh w=0.5u l=3.5u
xrv3 vbias_3 vss vss rhigh w=0.5u l=18.5u

* varactor segments, tank_p side
xcv1p tank_p gate_1p cap_cmim w=20u l=20u                                                    ; 600 fF, 5x the segment for little loss of tuning
xcv2p tank_p gate_2p cap_cmim w=20u l=20u
xcv3p tank_p gate_3p cap_cmim w=20u l=20u
xrg1p gate_1p vdd vss rhigh w=0.5u l=18u                                                      ; 50 kOhm, little tank loss
xrg2p gate_2p vbias_2 vss rhigh w=0.5u l=18u
xrg3p gate_3p vbias_3 vss rhigh w=0.5u l=18u
xv1p vtune gate_1p vtune vss sg13_lv_nmos w=54u l=0.15u ng=54 rfmode=0 as=10.8p ad=10.8p ps=108u pd=108u ; largest segment, it turns at the top of the vtune window
xv2p vtune gate_2p vtune vss sg13_lv_nmos w=50u l=0.15u ng=50 rfmode=0 as=10p ad=10p ps=100u pd=100u
xv3p vtune gate_3p vtune vss sg13_lv_nmos w=40u l=0.15u ng=40 rfmode=0 as=8p ad=8p ps=80u pd=80u ; short channel for Q, 1 um fingers; quasi-static model, since its 2.5 ps channel transit is small against the 208 ps period

* varactor segments, tank_n side
xcv1n tank_n gate_1n cap_cmim w=20u l=20u
xcv2n tank_n gate_2n cap_cmim w=20u l=20u
xcv3n tank_n gate_3n cap_cmim w=20u l=20u
xrg1n gate_1n vdd vss rhigh w=0.5u l=18u
xrg2n gate_2n vbias_2 vss rhigh w=0.5u l=18u
xrg3n gate_3n vbias_3 vss rhigh w=0.5u l=18u
xv1n vtune gate_1n vtune vss sg13_lv_nmos w=54u l=0.15u ng=54 rfmode=0 as=10.8p ad=10.8p ps=108u pd=108u
xv2n vtune gate_2n vtune vss sg13_lv_nmos w=50u l=0.15u ng=50 rfmode=0 as=10p ad=10p ps=100u pd=100u
xv3n vtune gate_3n vtune vss sg13_lv_nmos w=40u l=0.15u ng=40 rfmode=0 as=8p ad=8p ps=80u pd=80u

* bank bit 4
xib4n off_4 band_4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.2p ps=2.4u pd=2.4u ; inverter drives only the plate bias
xib4p off_4 band_4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
xcb4p tank_p plate_4p cap_cmim w=73.92u l=4.2u ; 16 units of 30 fF
xcb4n tank_n plate_4n cap_cmim w=73.92u l=4.2u
xsw4 plate_4p band_4 plate_4n vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16p ad=16p ps=112u pd=112u ; 5 um per unit, on resistance traded against off capacitance
xrb4p plate_4p off_4 vss rhigh w=0.5u l=18u ; 50 kOhm, holds the off plate at vdd
xrb4n plate_4n off_4 vss rhigh w=0.5u l=18u

* bank bit 3
xib3n off_3 band_3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.2p ps=2.4u pd=2.4u
xib3p off_3 band_3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
xcb3p tank_p plate_3p cap_cmim w=36.96u l=4.2u ; 8 units of 30 fF
xcb3n tank_n plate_3n cap_cmim w=36.96u l=4.2u
xsw3 plate_3p band_3 plate_3n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=8p ad=8p ps=56u pd=56u
xrb3p plate_3p off_3 vss rhigh w=0.5u l=18u
xrb3n plate_3n off_3 vss rhigh w=0.5u l=18u

* bank bit 2
xib2n off_2 band_2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.2p ps=2.4u pd=2.4u
xib2p off_2 band_2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
xcb2p tank_p plate_2p cap_cmim w=18.48u l=4.2u ; 4 units of 30 fF
xcb2n tank_n plate_2n cap_cmim w=18.48u l=4.2u
xsw2 plate_2p band_2 plate_2n vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4p ad=4p ps=28u pd=28u
xrb2p plate_2p off_2 vss rhigh w=0.5u l=18u
xrb2n plate_2n off_2 vss rhigh w=0.5u l=18u

* bank bit 1
xib1n off_1 band_1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.2p ps=2.4u pd=2.4u
xib1p off_1 band_1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
xcb1p tank_p plate_1p cap_cmim w=9.24u l=4.2u ; 2 units of 30 fF
xcb1n tank_n plate_1n cap_cmim w=9.24u l=4.2u
xsw1 plate_1p band_1 plate_1n vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2p ad=2p ps=14u pd=14u
xrb1p plate_1p off_1 vss rhigh w=0.5u l=18u
xrb1n plate_1n off_1 vss rhigh w=0.5u l=18u

* bank bit 0
xib0n off_0 band_0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.2p ps=2.4u pd=2.4u
xib0p off_0 band_0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.4p ad=0.4p ps=4.4u pd=4.4u
xcb0p tank_p plate_0p cap_cmim w=4.62u l=4.2u ; 1 unit of 30 fF
xcb0n tank_n plate_0n cap_cmim w=4.62u l=4.2u
xsw0 plate_0p band_0 plate_0n vss sg13_lv_nmos w=5u l=0.13u as=1p ad=1p ps=10.4u pd=10.4u
xrb0p plate_0p off_0 vss rhigh w=0.5u l=18u
xrb0n plate_0n off_0 vss rhigh w=0.5u l=18u

* wire load
cw_tank_p tank_p vss 40f
cw_tank_n tank_n vss 40f
cw_tail tail vss 20f
cw_vtune vtune vss 10f
.ends vco
