* Extended-range multi-modulus divider, 16 to 63, CML front cells and CMOS back cells

* CML latch with a differential data pair
.subckt mmd_latch d_p d_n track hold q_p q_n nb vdd vss wt=10u wc=3u wd=1.5u lr=11.7u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u} ; tail mirror, long for output resistance
xct   st track tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xch   sh hold tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xd1   q_n d_p st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xd2   q_p d_n st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh1   q_n q_p sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh2   q_p q_n sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xrp   vdd q_p vss rppd w=1u l={lr} ; swing 0.3 V at the tail current, tracks the V/R bias
xrn   vdd q_n vss rppd w=1u l={lr}
* wire load
cwp q_p vss 3f
cwn q_n vss 3f
.ends

* CML latch whose data input is the OR of single-ended inputs against a mid-swing reference
.subckt mmd_latch_or a b c ref track hold q_p q_n nb vdd vss wt=10u wc=3u wd=1.5u lr=11.7u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u}
xct   st track tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xch   sh hold tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xa    q_n a st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xb    q_n b st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xc    q_n c st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xr    q_p ref st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u} ; as wide as one input, so a high input wins by its full half swing
xh1   q_n q_p sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh2   q_p q_n sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xrp   vdd q_p vss rppd w=1u l={lr}
xrn   vdd q_n vss rppd w=1u l={lr}
* wire load
cwp q_p vss 3f
cwn q_n vss 3f
.ends

* CML 2/3 cell: prescaler flip-flops a and b, end-of-cycle flip-flop m
.subckt mmd_cml_cell clk_p clk_n mod_bar p_bar qa_p qa_n qm_p qm_n ref nb vdd vss wt=10u wc=3u wd=1.5u lr=11.7u
xma qa_p qb_p vss ref clk_n clk_p ma_p ma_n nb vdd vss mmd_latch_or wt={wt} wc={wc} wd={wd} lr={lr}
xsa ma_n ma_p clk_p clk_n qa_p qa_n nb vdd vss mmd_latch wt={wt} wc={wc} wd={wd} lr={lr}
xmb qa_n qm_n p_bar ref clk_n clk_p mb_p mb_n nb vdd vss mmd_latch_or wt={wt} wc={wc} wd={wd} lr={lr}
xsb mb_n mb_p clk_p clk_n qb_p qb_n nb vdd vss mmd_latch wt={wt} wc={wc} wd={wd} lr={lr}
xmm qa_p qb_p mod_bar ref clk_n clk_p mm_p mm_n nb vdd vss mmd_latch_or wt={wt} wc={wc} wd={wd} lr={lr}
xsm mm_n mm_p clk_p clk_n qm_p qm_n nb vdd vss mmd_latch wt={wt} wc={wc} wd={wd} lr={lr}
.ends

* CMOS 2/3 cell from kit cells
.subckt mmd_cmos_cell clk mod p qa qm qm_n da vdd vss
xna da qa qb vdd vss sg13g2_nor2_1
xfa qa qa_n clk da vdd vdd vss sg13g2_dfrbp_1
xgb db qa qm p vdd vss sg13g2_and3_1
xfb qb qb_n clk db vdd vdd vss sg13g2_dfrbp_1
xgm dm mod da vdd vss sg13g2_and2_1
xfm qm qm_n clk dm vdd vdd vss sg13g2_dfrbp_1
.ends

.subckt mmd div_p div_n mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 div_out ib vdd vss

* bias
xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 20 uA reference diode
xmref  iref ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpref  iref iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcdec  ib vss cap_cmim w=10u l=10u ; holds the mirror gate against tail kick-back

* clock bias: one clock-pair Vgs plus 0.22 V, so the tails keep about 0.2 V
xpcb   vcb_r iref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA
xrcb   vcb_r vcb_d vss rppd w=1u l=85u ; 22 kohm, 0.22 V at 10 uA
xncb   vcb_d vcb_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clock-pair current density
xccb   vcb_r vss cap_cmim w=10u l=10u

* first cell: 240 uA tails, the least that divides by 3 at 5.3 GHz at the slow corner
xcin_p div_p clk0_p cap_cmim w=9u l=9u ; 120 fF coupling, the clock pair needs a lower common mode
xcin_n div_n clk0_n cap_cmim w=9u l=9u
xrb0p  vcb_r clk0_p vss rppd w=0.5u l=40u
xrb0n  vcb_r clk0_n vss rppd w=0.5u l=40u
xc0 clk0_p clk0_n qm1_n p0_n qa0_p qa0_n qm0_p qm0_n ref0 nb0 vdd vss mmd_cml_cell wt=24u wc=8u wd=3u lr=5.5u
xmirror0 nb0 nb0 vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpn0   nb0 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA, tails 12x
* The OR inputs are judged against half the swing, so the reference is a half-current replica of one latch,
* its tail at the same drain voltage as a clocked tail. A fixed reference 30 mV off stops the cell at the slow corner.
xrr0   vdd ref0 vss rppd w=1u l=6.6u ; 0.6 of the swing, so a weak high still wins
xrc0   ref0 vcb_r rt0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrt0   rt0 nb0 vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcr0   ref0 vss cap_cmim w=15u l=15u
* wire load
cw0a qa0_p vss 4f
cw0b qa0_n vss 4f

* second cell: 120 uA tails for 2.65 GHz
xc1p qa0_p clk1_p cap_cmim w=7u l=7u ; 75 fF coupling
xc1n qa0_n clk1_n cap_cmim w=7u l=7u
xrb1p  vcb_r clk1_p vss rppd w=0.5u l=40u
xrb1n  vcb_r clk1_n vss rppd w=0.5u l=40u
xc1 clk1_p clk1_n qm2_n p1_n qa1_p qa1_n qm1_p qm1_n ref1 nb1 vdd vss mmd_cml_cell wt=12u wc=4u wd=3u lr=9.75u
xmirror1 nb1 nb1 vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpn1   nb1 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrr1   vdd ref1 vss rppd w=1u l=11.7u
xrc1   ref1 vcb_r rt1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrt1   rt1 nb1 vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcr1   ref1 vss cap_cmim w=15u l=15u

* CML to CMOS: AC-coupled self-biased inverter
xcc  qa1_p conv_in cap_cmim w=7u l=7u
xnc  conv_out conv_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpc  conv_out conv_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrfb conv_in conv_out vss rhigh w=0.5u l=20u ; about 50 kohm sets the trip point bias
xic1 clk2_n conv_out vdd vss sg13g2_inv_2
xic2 clk2 clk2_n vdd vss sg13g2_inv_2
* wire load
cwc clk2 vss 5f

* CMOS cells
xc2 clk2 qm3 p2 qa2 qm2 qm2_n da2 vdd vss mmd_cmos_cell
xc3 qa2 mod3 p3 qa3 qm3 qm3_n da3 vdd vss mmd_cmos_cell

* last cell frozen in its first state while mod_5 is low, so the chain is four cells long
xor4 or4 qa4 qb4 vdd vss sg13g2_or2_1
xna4 da4 p5 or4 vdd vss sg13g2_nand2_1
xfa4 qa4 qa4_n qa3 da4 vdd vdd vss sg13g2_dfrbp_1
xgb4 db4 qa4 p4 p5 vdd vss sg13g2_and3_1
xfb4 qb4 qb4_n qa3 db4 vdd vdd vss sg13g2_dfrbp_1
xbm3 mod3 qa4 vdd vss sg13g2_buf_1

* modulus register
* The bits are captured as cell 3 enters its last state, eight input periods before the
* rising edge of div_out, and set the count from that edge to the next.
xcap load da3 vdd vss sg13g2_buf_4
xr5 p5 p5_n load mod_5 vdd vdd vss sg13g2_dfrbp_1
xr4 p4 p4_n load mod_4 vdd vdd vss sg13g2_dfrbp_1
xr3 p3 p3_n load mod_3 vdd vdd vss sg13g2_dfrbp_1
xr2 p2 p2_n load mod_2 vdd vdd vss sg13g2_dfrbp_1
xr1 p1 p1_n load mod_1 vdd vdd vss sg13g2_dfrbp_1
xr0 p0 p0_n load mod_0 vdd vdd vss sg13g2_dfrbp_1

* output
xo1 div_out qm3 vdd vss sg13g2_buf_2
* wire load
cwo div_out vss 10f
cwl load vss 15f
.ends
