* Synthesizer top level: analog blocks and the digital input buffers
.subckt pll ref_in coil_p coil_n out_p out_n bias_en band_4 band_3 band_2 band_1 band_0 code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 div_rst trim_1 trim_0 gm_en cp_en cp_preset wsel vt_mode slicer_trim_5 slicer_trim_4 slicer_trim_3 slicer_trim_2 slicer_trim_1 slicer_trim_0 ref_clk ref_clk_n sign early late vt_low vt_high vtune vdd vddd vss

* reference path first, in the order that every deck holding the DTC repeats
* The kit draws each device's mismatch in netlist order, so a deck that measures the reference
* path on a mismatch sample holds the same draws as the loop only with the same devices before it.
xbias bias_en_a ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd vss bias
xrefreg ib_refreg vdd_ref vdd vss refreg
xrefbuf ref_in ref_clk ref_clk_n vdd_ref vdd vss refbuf
xbuf_code_9 code_9_a code_9 vddd vss sg13g2_buf_2
xbuf_code_8 code_8_a code_8 vddd vss sg13g2_buf_2
xbuf_code_7 code_7_a code_7 vddd vss sg13g2_buf_2
xbuf_code_6 code_6_a code_6 vddd vss sg13g2_buf_2
xbuf_code_5 code_5_a code_5 vddd vss sg13g2_buf_2
xbuf_code_4 code_4_a code_4 vddd vss sg13g2_buf_2
xbuf_code_3 code_3_a code_3 vddd vss sg13g2_buf_2
xbuf_code_2 code_2_a code_2 vddd vss sg13g2_buf_2
xbuf_code_1 code_1_a code_1 vddd vss sg13g2_buf_2
xbuf_code_0 code_0_a code_0 vddd vss sg13g2_buf_2
xdtc ref_clk code_9_a code_8_a code_7_a code_6_a code_5_a code_4_a code_3_a code_2_a code_1_a code_0_a ref_d ib_dtc vdd_ref vdd vss dtc
xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_ref vdd vss pulser

* digital inputs through kit buffers on the logic supply
xbuf_bias_en bias_en_a bias_en vddd vss sg13g2_buf_2
xbuf_band_4 band_4_a band_4 vddd vss sg13g2_buf_2
xbuf_band_3 band_3_a band_3 vddd vss sg13g2_buf_2
xbuf_band_2 band_2_a band_2 vddd vss sg13g2_buf_2
xbuf_band_1 band_1_a band_1 vddd vss sg13g2_buf_2
xbuf_band_0 band_0_a band_0 vddd vss sg13g2_buf_2
xbuf_mod_5 mod_5_a mod_5 vddd vss sg13g2_buf_2
xbuf_mod_4 mod_4_a mod_4 vddd vss sg13g2_buf_2
xbuf_mod_3 mod_3_a mod_3 vddd vss sg13g2_buf_2
xbuf_mod_2 mod_2_a mod_2 vddd vss sg13g2_buf_2
xbuf_mod_1 mod_1_a mod_1 vddd vss sg13g2_buf_2
xbuf_mod_0 mod_0_a mod_0 vddd vss sg13g2_buf_2
xbuf_div_rst div_rst_a div_rst vddd vss sg13g2_buf_2
xbuf_trim_1 trim_1_a trim_1 vddd vss sg13g2_buf_2
xbuf_trim_0 trim_0_a trim_0 vddd vss sg13g2_buf_2
xbuf_gm_en gm_en_a gm_en vddd vss sg13g2_buf_2
xbuf_cp_en cp_en_a cp_en vddd vss sg13g2_buf_2
xbuf_cp_preset cp_preset_a cp_preset vddd vss sg13g2_buf_2
xbuf_wsel wsel_a wsel vddd vss sg13g2_buf_2
xbuf_vt_mode vt_mode_a vt_mode vddd vss sg13g2_buf_2
xbuf_slicer_trim_5 slicer_trim_5_a slicer_trim_5 vddd vss sg13g2_buf_2
xbuf_slicer_trim_4 slicer_trim_4_a slicer_trim_4 vddd vss sg13g2_buf_2
xbuf_slicer_trim_3 slicer_trim_3_a slicer_trim_3 vddd vss sg13g2_buf_2
xbuf_slicer_trim_2 slicer_trim_2_a slicer_trim_2 vddd vss sg13g2_buf_2
xbuf_slicer_trim_1 slicer_trim_1_a slicer_trim_1 vddd vss sg13g2_buf_2
xbuf_slicer_trim_0 slicer_trim_0_a slicer_trim_0 vddd vss sg13g2_buf_2

* sub-sampling detector
xsampler coil_p coil_n hold hold_b vs_p vs_n vdd vss sampler
xgm vs_p vs_n pulse pulse_b gm_en_a trim_1_a trim_0_a vtune ib_gm vdd vss gm
xslicer vs_p vs_n slk slicer_trim_5_a slicer_trim_4_a slicer_trim_3_a slicer_trim_2_a slicer_trim_1_a slicer_trim_0_a sign vdd vss slicer

* filter and monitor
xlpf vtune vss lpf
xvtmon vtune vt_mode_a vt_low vt_high ib_vtmon vdd vss vtmon

* oscillator and buffer
xvco coil_p coil_n vtune band_4_a band_3_a band_2_a band_1_a band_0_a ib_vco vdd vss vco
xoutbuf coil_p coil_n out_p out_n div_p div_n ib_outbuf vdd vss outbuf

* frequency-locked loop
xmmd div_p div_n mod_5_a mod_4_a mod_3_a mod_2_a mod_1_a mod_0_a div_rst_a ref_d div_out div_hold ib_mmd vdd vss mmd
xpfd ref_d div_out div_hold wsel_a up dn early late vdd vss pfd
xcp up dn cp_en_a cp_preset_a vtune ib_cp vdd vss cp

* wire loads, estimated before layout
cw_coil_p coil_p vss 15f ; wire load, tank to sampler and buffer
cw_coil_n coil_n vss 15f ; wire load, tank to sampler and buffer
cw_vtune vtune vss 10f ; wire load, filter to oscillator, Gm and pump
cw_ref_d ref_d vss 5f ; wire load, DTC to pulser, PFD and divider release
cw_ref_clk ref_clk vss 5f ; wire load, receiver to DTC and logic
cw_vs_p vs_p vss 2f ; wire load, sampler to Gm and slicer
cw_vs_n vs_n vss 2f ; wire load, sampler to Gm and slicer
cw_hold hold vss 3f ; wire load, pulser to sampler
cw_hold_b hold_b vss 3f ; wire load, pulser to sampler
cw_pulse pulse vss 2f ; wire load, pulser to Gm
cw_pulse_b pulse_b vss 2f ; wire load, pulser to Gm
cw_div_p div_p vss 5f ; wire load, buffer tap to divider
cw_div_n div_n vss 5f ; wire load, buffer tap to divider
cw_div_out div_out vss 5f ; wire load, divider to PFD
cw_div_hold div_hold vss 3f ; wire load, divider release to PFD
.ends pll
