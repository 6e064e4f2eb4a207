* Reference receiver that compares its input with its own mean, and the clock drivers
.subckt refbuf ref_in ref_clk ref_clk_n vdd_ref vdd vss

* input coupling, bias and mean
* The pin is coupled onto a divider level near 0.6 vdd, where the NMOS pair keeps its tail in
* saturation, and the pair compares that node with its own low-passed copy, so the crossing stays
* at the input's mean for a CMOS square and for an AC-coupled sine alike.
xcap_in ref_in receive cap_cmim w=26u l=26u ; 1 pF, 3 % loss into the pair's gate
xres_top vdd common vss rppd w=0.5u l=63u ; 67 kohm over 100 kohm, 7 uA
xres_bottom common vss vss rppd w=0.5u l=95u
xcap_common common vss cap_cmim w=26u l=26u ; 1 pF
xres_bias common receive vss rhigh w=0.5u l=40u ; about 50 kohm, a 3 MHz corner with the coupling
xres_mean receive mean vss rhigh w=0.5u l=80u ; about 100 kohm and 2 pF, a 200 ns mean
xcap_mean mean vss cap_cmim w=36u l=36u
xres_pin common ref_in vss rhigh w=0.5u l=160u ; about 200 kohm gives an AC-coupled pin its DC level
cwire_in ref_in vss 5f ; wire load, pad to receiver
cwire_receive receive vss 2f ; wire load

* tail reference
* Vgs of the reference device over a resistor, so the tail does not follow vdd. The leak keeps the
* loop out of its zero-current state.
xmn_reference sense_gate reference_source vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_follow mirror_gate sense_gate reference_source vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u ; wide, so the loop fits under 1.14 V
xres_reference reference_source vss vss rhigh w=0.5u l=8u ; about 20 uA at a Vgs near 0.45 V
xmp_diode mirror_gate mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
xmp_copy sense_gate mirror_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
xmp_leak sense_gate vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u ; start-up leak, well under 1 uA
xmp_tail_copy tail_bias mirror_gate vdd vdd sg13_lv_pmos w=24u l=1u ng=12 ad=4.08p as=4.08p pd=32.1u ps=32.1u ; 60 uA, a stiff tail gate, because its kicks made the first edges drift by 3 ps
xmn_tail_diode tail_bias tail_bias vss vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u
xcap_tail tail_bias vss cap_cmim w=18u l=18u ; 0.5 pF on a copy, because a kick on the reference loop itself latched it at zero current

* first stage
xmn_tail_1 tail_1 tail_bias vss vss sg13_lv_nmos w=20u l=1u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u ; 200 uA
xmn_pair_p first_n receive tail_1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u
xmn_pair_n first_p mean tail_1 vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.04p pd=19.8u ps=19.8u
xres_load_p vdd first_n vss rppd w=1u l=19u ; 5 kohm, 0.5 V drop at balance, so the second tail has room to pull its output low
xres_load_n vdd first_p vss rppd w=1u l=19u
cwire_first_p first_p vss 2f ; wire load
cwire_first_n first_n vss 2f ; wire load

* second stage
* Its mirror runs on the rail, so the edge that the clock drivers see swings to the rail's level and
* slews on the tail current alone.
xmn_tail_2 tail_2 tail_bias vss vss sg13_lv_nmos w=10u l=1u ng=5 ad=1.9p as=1.9p pd=13.8u ps=13.8u ; 100 uA
xmn_second_p mirror first_p tail_2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmn_second_n second first_n tail_2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmp_mirror mirror mirror vdd_ref vdd_ref sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmp_mirror_out second mirror vdd_ref vdd_ref sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
cwire_second second vss 2f ; wire load

* clock drivers
* On the quiet rail, so their delay and threshold do not follow vdd.
xmn_stage1 stage_1 second vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the slow second-stage edge
xmp_stage1 stage_1 second vdd_ref vdd_ref sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_stage2 stage_2 stage_1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_stage2 stage_2 stage_1 vdd_ref vdd_ref sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_clk ref_clk stage_1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u ; 30 ps rise into the DTC and 10 fF of clock tree
xmp_clk ref_clk stage_1 vdd_ref vdd_ref sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
xmn_clk_n ref_clk_n stage_2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=0.76p pd=5.52u ps=5.52u
xmp_clk_n ref_clk_n stage_2 vdd_ref vdd_ref sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=1.52p pd=10.8u ps=10.8u
cwire_1 stage_1 vss 2f ; wire load
cwire_2 stage_2 vss 2f ; wire load
cwire_clk ref_clk vss 5f ; wire load
cwire_clk_n ref_clk_n vss 5f ; wire load
.ends refbuf
