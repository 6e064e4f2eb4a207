* Multi-modulus divider, 29 to 32: CML divide-by-4, quadrature phase selector, kit counter (N = 4P + S)

* CML latch, transparent while clk_p is high
.subckt mmd_latch d_p d_n clk_p clk_n q_p q_n top nb vss wt=12u wc=8u wd=4u lr=10.8u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u} ; mirror of the 20 uA diode, long for output resistance
xct   st clk_p tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u} ; steers the whole tail at a 0.3 V clock swing
xch   sh clk_n tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xd1   q_n d_p st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u} ; gain about 2 at the tail current
xd2   q_p d_n st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh1   q_n q_p sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh2   q_p q_n sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xrp   top q_p vss rppd w=1u l={lr} ; swing about 0.34 V at the tail current
xrn   top q_n vss rppd w=1u l={lr}
* wire load
cwp q_p vss 2f
cwn q_n vss 2f
.ends

* CML latch that rst forces to q_p high
.subckt mmd_latch_set d_p d_n clk_p clk_n q_p q_n top nb rst vss wt=12u wc=8u wd=4u lr=10.8u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u}
xct   st clk_p tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xch   sh clk_n tail vss sg13_lv_nmos w={wc} l=0.13u ng=2 ad={wc*0.17u} as={wc*0.17u} pd={wc+0.68u} ps={wc+0.68u}
xd1   q_n d_p st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xd2   q_p d_n st vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh1   q_n q_p sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xh2   q_p q_n sh vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xset  q_n rst tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a full-swing gate takes the tail from either clock side
xrp   top q_p vss rppd w=1u l={lr}
xrn   top q_n vss rppd w=1u l={lr}
* wire load
cwp q_p vss 2f
cwn q_n vss 2f
.ends

* CML 2:1 multiplexer, out = b while s_p is high
.subckt mmd_mux a_p a_n b_p b_n s_p s_n out_p out_n top nb vss wt=12u ws=8u wd=4u lr=10.8u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u}
xsa   sa s_n tail vss sg13_lv_nmos w={ws} l=0.13u ng=2 ad={ws*0.17u} as={ws*0.17u} pd={ws+0.68u} ps={ws+0.68u}
xsb   sb s_p tail vss sg13_lv_nmos w={ws} l=0.13u ng=2 ad={ws*0.17u} as={ws*0.17u} pd={ws+0.68u} ps={ws+0.68u}
xa1   out_n a_p sa vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xa2   out_p a_n sa vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xb1   out_n b_p sb vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xb2   out_p b_n sb vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xrp   top out_p vss rppd w=1u l={lr}
xrn   top out_n vss rppd w=1u l={lr}
* wire load
cwp out_p vss 2f
cwn out_n vss 2f
.ends

* CML 2:1 multiplexer that clr forces to out_p low
.subckt mmd_mux_clear a_p a_n b_p b_n s_p s_n out_p out_n top nb clr vss wt=12u ws=8u wd=4u lr=10.8u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u}
xsa   sa s_n tail vss sg13_lv_nmos w={ws} l=0.13u ng=2 ad={ws*0.17u} as={ws*0.17u} pd={ws+0.68u} ps={ws+0.68u}
xsb   sb s_p tail vss sg13_lv_nmos w={ws} l=0.13u ng=2 ad={ws*0.17u} as={ws*0.17u} pd={ws+0.68u} ps={ws+0.68u}
xa1   out_n a_p sa vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xa2   out_p a_n sa vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xb1   out_n b_p sb vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xb2   out_p b_n sb vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xclr  out_p clr tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; takes the tail from either select side
xrp   top out_p vss rppd w=1u l={lr}
xrn   top out_n vss rppd w=1u l={lr}
* wire load
cwp out_p vss 2f
cwn out_n vss 2f
.ends

* CML buffer
.subckt mmd_buf in_p in_n out_p out_n top nb vss wt=12u wd=4u lr=10.8u
xtail tail nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u}
xi1   out_n in_p tail vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xi2   out_p in_n tail vss sg13_lv_nmos w={wd} l=0.13u ng=1 ad={wd*0.34u} as={wd*0.34u} pd={2*wd+0.68u} ps={2*wd+0.68u}
xrp   top out_p vss rppd w=1u l={lr}
xrn   top out_n vss rppd w=1u l={lr}
* wire load
cwp out_p vss 2f
cwn out_n vss 2f
.ends

* level shift of about 0.25 V, bypassed for the signal
* The capacitor holds a constant I R, so the shift carries no memory of the signal's past.
.subckt mmd_shift in_p in_n out_p out_n nb vss lr=22u wc=6u wt=2u
xrp   in_p out_p vss rppd w=0.5u l={lr} ; 11 kohm
xrn   in_n out_n vss rppd w=0.5u l={lr}
xcp   in_p out_p cap_cmim w={wc} l={wc} ; several times the clock-pair gates
xcn   in_n out_n cap_cmim w={wc} l={wc}
xtp   out_p nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u} ; 20 uA
xtn   out_n nb vss vss sg13_lv_nmos w={wt} l=0.5u ng=2 ad={wt*0.17u} as={wt*0.17u} pd={wt+0.68u} ps={wt+0.68u}
.ends

.subckt mmd div_p div_n mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 rst ref_d div_out rst_ref ib vdd vss

* release on the DTC edge
* rst sets every stage at once. Its release waits for the next DTC edge in xrel, which also lets the
* PFD go, and then for the input clock in the synchroniser, which alone holds the first
* divide-by-2. The later stages are let go on the DTC edge, while the held first divide-by-2 keeps
* their clocks still, so the count starts on an input edge at any release phase.
xrn   rst_n rst vdd vss sg13g2_inv_1
xrel  run_ref rst_ref ref_d vdd rst_n vdd vss sg13g2_dfrbp_1 ; D high, so Q rises on the first DTC edge after rst falls
xrh   rst_later rst_ref vdd vss sg13g2_buf_2 ; set gates of the later stages and the counter reset

* bias
xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 20 uA reference, every tail mirrors it at 10 uA per um
xcdec  ib vss cap_cmim w=10u l=10u ; holds the mirror gate against tail kick-back
xmref  iref ib vss vss sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 20 uA for the clock bias
xpref  iref iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half the density of its 10 uA mirror
* The input clock pairs sit one clock-pair Vgs plus 0.22 V up, so their tails keep about 0.2 V.
xpcb   vcb iref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA
xrcb   vcb vcbd vss rppd w=1u l=85u ; 22 kohm
xncb   vcbd vcbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clock-pair current density
xccb   vcb vss cap_cmim w=10u l=10u ; filters the bias against the input coupling

* input coupling from the buffer tap
xcin_p div_p clk_p cap_cmim w=11u l=11u ; 180 fF, four times the clock-pair gates of the divider and the synchroniser
xcin_n div_n clk_n cap_cmim w=11u l=11u
xrin_p vcb clk_p vss rppd w=0.5u l=40u ; 20 kohm, 2.4 ns with the coupling
xrin_n vcb clk_n vss rppd w=0.5u l=40u

* synchroniser on the input clock
* Two flip-flops of CML latches, set by the DTC-retimed reset. The second one takes the first's
* output only after it has had half an input period to resolve, so the release leaves the last
* latch at one phase of the input, as clk_p rises. Its converter and a single inverter then let
* the first divide-by-2's master go in its hold phase, which starts as clk_p falls, at every
* corner. Kit inverters on this path spread too far over the corners to stay in that phase.
xsa   vss vdd clk_n clk_p sa_p sa_n vdd ib rst_ref vss mmd_latch_set wt=24u wc=4u wd=4u lr=5.5u ; 240 uA and 1.4 kohm as the first divide-by-2, each latch settles in about a quarter input period
xsb   sa_p sa_n clk_p clk_n sb_p sb_n vdd ib rst_ref vss mmd_latch_set wt=24u wc=4u wd=4u lr=5.5u
xsc   sb_p sb_n clk_n clk_p sc_p sc_n vdd ib rst_ref vss mmd_latch_set wt=24u wc=4u wd=4u lr=5.5u
xsd   sc_p sc_n clk_p clk_n sd_p sd_n vdd ib rst_ref vss mmd_latch_set wt=24u wc=4u wd=4u lr=5.5u
xls   sd_p sd_n sdl_p sdl_n ib vss mmd_shift wc=12u ; 210 fF, twenty times the converter gates, so a step after a long reset passes whole
xst   ts ib vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=5.44p pd=34.72u ps=34.72u ; 320 uA, twice the output converter's, for a short delay
xs1   scm sdl_n ts vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xs2   so sdl_p ts vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xspm  scm scm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xspo  so scm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xsi   rst_first so vdd vss sg13g2_inv_2 ; one set gate and its wire

* first divide-by-2 at the input rate, 240 uA tails for the slow corner
xd1m s1_n s1_p clk_p clk_n m1_p m1_n vdd ib rst_first vss mmd_latch_set wt=24u wc=8u wd=4u lr=5.5u ; 1.4 kohm loads for 5.3 GHz
xd1s m1_p m1_n clk_n clk_p s1_p s1_n vdd ib vss mmd_latch wt=24u wc=8u wd=4u lr=5.5u
xl1  m1_p m1_n c2_p c2_n ib vss mmd_shift ; clock common mode 0.63 to 0.79 V over the corners

* second divide-by-2: four phases one input period apart (i, q, -i, -q)
xd2m q_n q_p c2_p c2_n i_p i_n vdd ib rst_later vss mmd_latch_set ; 120 uA, 2.8 kohm: 1.3 GHz needs no more
xd2s i_n i_p c2_n c2_p q_n q_p vdd ib rst_later vss mmd_latch_set

* polarity of the deselected side
* After each step the side just left is inverted, so it presents the phase after next.
xpi pq_p pq_n xl_p xl_n pi_n pi_p vdd ib rst_later vss mmd_latch_set
xpq pi_n pi_p xl_n xl_p pq_n pq_p vdd ib rst_later vss mmd_latch_set
xlpi pi_p pi_n pil_p pil_n ib vss mmd_shift wc=5u ; 40 fF against 10 fF of select gates
xlpq pq_p pq_n pql_p pql_n ib vss mmd_shift wc=5u
xsi i_p i_n i_n i_p pil_p pil_n si_p si_n vdd ib vss mmd_mux ; i or -i
xsq q_p q_n q_n q_p pql_p pql_n sq_p sq_n vdd ib vss mmd_mux ; q or -q

* phase selector and the next phase
* The selector sees both phases one gate later than the next-phase mux does, which places the
* select change inside the input period in which the two phases agree.
xbi si_p si_n sib_p sib_n vdd ib vss mmd_buf wt=6u lr=21.6u ; 60 uA for about 0.3 input periods of delay
xbq sq_p sq_n sqb_p sqb_n vdd ib vss mmd_buf wt=6u lr=21.6u
xmo sib_p sib_n sqb_p sqb_n xl_p xl_n o_p o_n vdd ib rst_late vss mmd_mux_clear
* The output is held low a buffer longer than the rest, so its first rise, on phase i, follows the
* release at once and comes after the counter's reset has let go.
xrl  rst_late rst_later vdd vss sg13g2_buf_1
xmn sq_p sq_n si_p si_n xl_p xl_n n_p n_n vdd ib vss mmd_mux wt=24u lr=5.4u ; fast, it starts the step
xlo o_p o_n ol_p ol_n ib vss mmd_shift
xln n_p n_n nl_p nl_n ib vss mmd_shift wc=8u ; 100 fF against two latch clocks

* step command
* The request is taken while the output is low and moved to the select on the next phase's
* rising edge, which starts the input period in which both phases are high.
xa   t_n t ol_n ol_p a_n a_p vdd ib rst_later vss mmd_latch_set wt=6u wc=4u wd=2u lr=21.6u ; 60 uA, it has a whole selector period
xxm  a_p a_n nl_n nl_p xm_p xm_n vdd ib vss mmd_latch wt=24u wc=8u wd=4u lr=5.4u ; 240 uA, the step must land within one input period
xxs  xm_n xm_p nl_p nl_n x_n x_p vdd ib rst_later vss mmd_latch_set wt=24u wc=8u wd=4u lr=5.4u
xlx  x_p x_n xl_p xl_n ib vss mmd_shift wc=10u ; 150 fF against two selects and two latch clocks

* output to CMOS
xct  tc ib vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u ; 160 uA, the kit clock must land within 1.5 input periods at the slow corner
xc1  cm ol_p tc vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; steers the tail at the 0.25 V swing
xc2  co ol_n tc vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpm  cm cm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short mirror for speed, its offset is of no concern
xpo  co cm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xic1 co_n co vdd vss sg13g2_inv_1 ; gain for the first, shorter pulse after reset
xic2 clk co_n vdd vss sg13g2_inv_2 ; four flip-flop clocks

* counter: states 1 to 7 for P = 7, 0 to 7 for P = 8, the load at state 7
* After reset the count starts in state 0, which stands for state 1 when P = 7 and is left for state 2.
xir  rst_b rst_later vdd vss sg13g2_inv_1
xl0  lo mod_5 k1 k2 vdd vss sg13g2_nand3b_1
xz   z k2 k1 mod_5 vdd vss sg13g2_nor3_1
xn0  e0 k0 lo z vdd vss sg13g2_a21oi_1
xf0  k0 k0_n clk e0 rst_b vdd vss sg13g2_dfrbp_1
xg1  d1 k1 k0 vdd vss sg13g2_xor2_1
xs1  e1 d1 z vdd vss sg13g2_or2_1
xf1  k1 k1_n clk e1 rst_b vdd vss sg13g2_dfrbp_1
xc12 c12 k1 k0 vdd vss sg13g2_nand2_1
xg2  d2 k2 c12 vdd vss sg13g2_xnor2_1
xf2  k2 k2_n clk d2 rst_b vdd vss sg13g2_dfrbp_1

* swallow request: mod_0 in state 1, mod_1 in states 2 and 3
xw   w_n k1 mod_1 k1_n mod_0 vdd vss sg13g2_a22oi_1
xen  en k2 w_n vdd vss sg13g2_nor2_1
xgt  dt t en vdd vss sg13g2_xor2_1
* The toggle samples a buffer later, because its request comes through two gates after the count.
xct2 clk_t clk vdd vss sg13g2_buf_1
xft  t t_n clk_t dt rst_b vdd vss sg13g2_dfrbp_1

* output, rising at the load
xo   div_out k2_n vdd vss sg13g2_buf_2 ; PFD clock pin and its wire

* wire load
cwo  o_p vss 3f
cwon o_n vss 3f
cwck clk vss 8f
cwt  t vss 3f
cwtn t_n vss 3f
cwd  div_out vss 10f
cwr  rst_ref vss 5f
cwf  rst_first vss 3f
.ends
