* Degenerated PMOS-input transconductor with steered output and a dump node held at vtune
.subckt gm vs_p vs_n pulse pulse_b en trim_1 trim_0 vtune ib vdd vss

* bias
xbd ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; diode of the constant-gm current
xbt tail_g ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; 20 uA into the tail diode
xtd tail_g tail_g vdd vdd sg13_lv_pmos w={tail_w} l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.0u
xtp src_p tail_g vdd vdd sg13_lv_pmos w={tail_w} l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.0u ; tail, 20 uA a side
xtn src_n tail_g vdd vdd sg13_lv_pmos w={tail_w} l=1u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.0u
.param tail_w=16u
xbo ota_n ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 10 uA tail of the NMOS follower amplifier
xbp pb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbpd pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* input pair
* The held samples sit near 0.37 V, the tank's common mode at its crossing less the switches'
* charge, so the pair is PMOS. The split tails with the resistor between the sources set gm near 2/R.
xm1 d_p vs_p src_p vdd sg13_lv_pmos w={pair_w} l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xm2 d_n vs_n src_n vdd sg13_lv_pmos w={pair_w} l=0.2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xrdeg src_p src_n vss rppd w=0.5u l={rdeg_length} ; 96 uS at trim 10 with the pair's own 1/gm in series
.param pair_w=4u rdeg_length=19u

* loads
xl_p d_p d_p vss vss sg13_lv_nmos w={nunit} l={nlength} m=20 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; 20 units of 1 uA
xl_n d_n d_n vss vss sg13_lv_nmos w={nunit} l={nlength} m=20 ad=0.1p as=0.1p pd=1.3u ps=1.3u
.param nunit=0.3u nlength=0.5u

* output mirrors, 14 units plus 3 for trim_0 and 6 for trim_1
* The trim units are switched in their sources, which sit near ground at every vtune.
xo_p mir_p d_p vss vss sg13_lv_nmos w={nunit} l={nlength} m=14 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xo_p0 mir_p d_p t0_p vss sg13_lv_nmos w={nunit} l={nlength} m=3 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xo_p1 mir_p d_p t1_p vss sg13_lv_nmos w={nunit} l={nlength} m=6 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xs_p0 t0_p trim_0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs_p1 t1_p trim_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xo_n n_out d_n vss vss sg13_lv_nmos w={nunit} l={nlength} m=14 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xo_n0 n_out d_n t0_n vss sg13_lv_nmos w={nunit} l={nlength} m=3 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xo_n1 n_out d_n t1_n vss sg13_lv_nmos w={nunit} l={nlength} m=6 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xs_n0 t0_n trim_0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xs_n1 t1_n trim_1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source mirror, the vs_p branch sources into the output
xmd mir_p mir_p vdd vdd sg13_lv_pmos w={punit} l=0.26u ng=2 ad=0.9p as=1.8p pd=5.9u ps=11.8u ; diode near 0.6 V, so the output matches it at mid vtune
xmo p_out mir_p vdd vdd sg13_lv_pmos w={punit} l=0.26u ng=2 ad=0.9p as=1.8p pd=5.9u ps=11.8u
.param punit=5.2u

* steering control
* pulse_b leads pulse by one inverter, so each output sees its vtune switch close before its dump
* switch opens, and the reverse at the end. A gap with both open kicks the mirror gates.
xen en_b en vdd vss sg13g2_inv_1
xstb steer_b pulse en vdd vss sg13g2_nand2_1
xst steer steer_b vdd vss sg13g2_inv_1
xdpb dump_off steer_b pulse_b vdd vss sg13g2_nor2_1
xdp dump_on dump_off vdd vss sg13g2_inv_1

* steering switches
xsp_t p_out steer_b vtune vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u ; small for little gate feedthrough, the drop matches on both sides
xsp_d p_out dump_off dump vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xsn_t n_out steer vtune vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn_d n_out dump_on dump vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dump amplifiers
* Two unity-gain amplifiers with NMOS and PMOS inputs share the dump node, so one of them
* holds it at vtune over the whole 0.25 to 0.95 V range.
xfa1 fa_d vtune ota_n vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfa2 dump dump ota_n vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfa3 fa_d fa_d vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfa4 dump fa_d vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfb0 ota_p pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA tail
xfb1 fb_d vtune ota_p vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfb2 dump dump ota_p vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfb3 fb_d fb_d vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfb4 dump fb_d vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcd dump vss cap_cmim w=25u l=25u ; 0.94 pF takes the cycle's current outside the pulse

* wire load
cwsp src_p vss 3f
cwsn src_n vss 3f
cwpo p_out vss 2f
cwno n_out vss 2f
cwdump dump vss 5f
.ends gm
