* Tri-state phase-frequency detector with lock-window flags
.subckt pfd ref_d div_out wsel up dn early late vdd vss

* detector flip-flops
xfu up up_n ref_d vdd rst_b vdd vss sg13g2_dfrbp_1
xfd dn dn_n div_out vdd rst_b vdd vss sg13g2_dfrbp_1

* reset
* The kit flip-flop needs its reset held for about 150 ps to clear reliably, so the AND is delayed.
xra both_b up dn vdd vss sg13g2_nand2_1
xrd rst_b both_b vdd vss sg13g2_dlygate4sd1_1

* window delays
* The clock path carries a buffer and a mux like the data path, so the flag flip-flop's own setup time sets the short window.
xwu1 up_d1 up vdd vss sg13g2_buf_1
xwu2 up_d2 up_d1 vdd vss sg13g2_buf_1
xwu3 up_d3 up_d2 vdd vss sg13g2_buf_1
xwum up_w up_d1 up_d3 wsel vdd vss sg13g2_mux2_1
xwd1 dn_d1 dn vdd vss sg13g2_buf_1
xwd2 dn_d2 dn_d1 vdd vss sg13g2_buf_1
xwd3 dn_d3 dn_d2 vdd vss sg13g2_buf_1
xwdm dn_w dn_d1 dn_d3 wsel vdd vss sg13g2_mux2_1
xcu1 up_c1 up vdd vss sg13g2_buf_1
xcum up_c up_c1 up_c1 wsel vdd vss sg13g2_mux2_1
xcd1 dn_c1 dn vdd vss sg13g2_buf_1
xcdm dn_c dn_c1 dn_c1 wsel vdd vss sg13g2_mux2_1

* window flags, each clocked by the later edge
xfl late late_n dn_c up_w vdd vdd vss sg13g2_dfrbp_1
xfe early early_n up_c dn_w vdd vdd vss sg13g2_dfrbp_1

* wire load
cwu up vss 5f
cwd dn vss 5f
cwr rst_b vss 3f
.ends
