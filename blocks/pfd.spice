* Tri-state phase-frequency detector with lock-window flags, on static gates and latches of its own rather than sg13g2_dfrbp_1, because four kit flip-flops made it 228 transistors and it now has 102
.subckt pfd ref_d div_out rst wsel up dn early late vdd vss

* reference side
* arm_u rises while ref_d is low and falls once up_x does, so up is set by a rising edge only,
* and an edge that comes while clear is high is lost, as in a flip-flop held in reset.
xuap arm_u ref_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; arm latch, minimum width because it settles within half a reference period
xuaq arm_u arm_un vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, arm latch
xuan arm_u ref_d ua_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, arm latch
xuam ua_s arm_un vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, arm latch
xubp arm_un arm_u vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, arm latch
xubq arm_un up_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, clears the arm once up_x falls
xubn arm_un arm_u ub_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, arm latch
xubm ub_s up_x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, arm latch
* up_x = not(ref_d and arm_u or up), up = not(clear or up_x)
xuxc up_x ref_d ux_s vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; set stack at the kit nand width, sets the clock-to-output delay
xuxa ux_s arm_u vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; as the clock device
xuxh up_x up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, holds up_x low until the reset
xuph ux_p up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pull-up pair of two, 0.5 um to release up_x within the reset pulse
xupc up_x ref_d ux_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as the hold device above it
xupa up_x arm_u ux_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as the hold device above it
xuor up clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears up, as wide as the set device
xuox up up_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the pump gates, the chain and 5 fF of wire
xuqx uo_p up_x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; two in series, three times the NMOS
xuqr up clear uo_p vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as the other series device

* divider side
xdap arm_d div_out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xuap
xdaq arm_d arm_dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xuaq
xdan arm_d div_out da_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xuan
xdam da_s arm_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xuam
xdbp arm_dn arm_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xubp
xdbq arm_dn dn_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xubq
xdbn arm_dn arm_d db_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xubn
xdbm db_s dn_x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xubm
xdxc dn_x div_out dx_s vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; as xuxc
xdxa dx_s arm_d vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; as the clock device
xdxh dn_x dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xuxh
xdph dx_p dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xuph
xdpc dn_x div_out dx_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as the hold device above it
xdpa dn_x arm_d dx_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as the hold device above it
xdor dn clear vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xuor
xdox dn dn_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xuox
xdqx do_p dn_x vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as xuqx
xdqr dn clear do_p vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as the other series device

* reset once both delayed outputs are high, or while rst holds it
xrpa r_p up_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two in series, 1 um to drive the four output gates
xrpb clear dn_l r_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the other series device
xrna clear up_l r_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, releases clear
xrnb clear dn_l r_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, releases clear
xrne r_n rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three times the pair, so the release keeps its pace
xrpe clear rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, a static hold that leaves the reset delay to the pair above
xrin rst_n rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, a static input
xrip rst_n rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; minimum, 1.5 times the NMOS

* window chains
* up_c clocks the early flag. up_n1 and up_l, the short and long taps for the late flag, are inverted.
* The short window is the flag latch setup time, as in a flip-flop clocked through paths of equal delay.
xc1n up_n1 up vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; drives the clock stage, the slow stage, a select gate and the early flag gates
xc1p up_n1 up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; twice the NMOS
xc2n up_c up_n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; half size and loaded by four gates only, so the two clock phases overlap little
xc2p up_c up_n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS
xc3n up_a up_n1 vss vss sg13_lv_nmos w=0.3u l=0.16u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long window less the short one, length sets it
xc3p up_a up_n1 vdd vdd sg13_lv_pmos w=0.6u l=0.16u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as the NMOS
xc4n up_l up_a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; restores a sharp edge for the flag latch and the reset
xc4p up_l up_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; twice the NMOS
xd1n dn_n1 dn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; as xc1n
xd1p dn_n1 dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xc1p
xd2n dn_c dn_n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xc2n
xd2p dn_c dn_n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xc2p
xd3n dn_a dn_n1 vss vss sg13_lv_nmos w=0.3u l=0.16u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xc3n
xd3p dn_a dn_n1 vdd vdd sg13_lv_pmos w=0.6u l=0.16u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as the NMOS
xd4n dn_l dn_a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; as xc4n
xd4p dn_l dn_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xc4p

* window select
xsln wsel_b wsel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, drives four select gates
xslp wsel_b wsel vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; minimum, 1.5 times the NMOS
xtusn up_w wsel_b up_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; select gates 1 um, wide enough that the latch input follows the tap
xtusp up_w wsel up_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the NMOS
xtuln up_w wsel up_l vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the short tap gate
xtulp up_w wsel_b up_l vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the short tap gate
xtdsn dn_w wsel_b dn_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xtusn
xtdsp dn_w wsel dn_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the NMOS
xtdln dn_w wsel dn_l vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the short tap gate
xtdlp dn_w wsel_b dn_l vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the short tap gate

* late flag, clocked by dn_c with dn_n1 as its inverse
* Both phases come from the chain, dn_n1 one light inverter ahead of dn_c. Every latch node is held by
* a clocked inverter while its gate is closed. The data taps are inverted, so the flag is taken from
* the slave node, which the master inverter or the slave hold always drives.
xlmn up_w dn_n1 l_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; master gate 1 um, as the select gate in series with it
xlmp up_w dn_c l_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the NMOS
xlin l_mb l_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; master inverter, also drives the slave and the flag
xlip l_mb l_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 1.5 times the NMOS
xlf1 l_f1 l_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; master hold, minimum so that a late input still wins
xlf2 l_m dn_n1 l_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, master hold
xlf3 l_m dn_c l_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, master hold
xlf4 l_f2 l_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, master hold
xlsn l_mb dn_c late vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; slave gate 0.5 um, passes the master to the flag output
xlsp l_mb dn_n1 late vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as the NMOS
xlon l_sb late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, feeds the slave hold only
xlop l_sb late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, feeds the slave hold only
xlh1 l_h1 l_sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; slave hold 0.45 um, drives the flag and its logic input while dn_c is low
xlh2 late dn_c l_h1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as the device above
xlh3 late dn_n1 l_h2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, slave hold
xlh4 l_h2 l_sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, slave hold

* early flag, clocked by up_c with up_n1 as its inverse
xemn dn_w up_n1 e_m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xlmn
xemp dn_w up_c e_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as the NMOS
xein e_mb e_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xlin
xeip e_mb e_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; as xlip
xef1 e_f1 e_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlf1
xef2 e_m up_n1 e_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlf2
xef3 e_m up_c e_f2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlf3
xef4 e_f2 e_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlf4
xesn e_mb up_c early vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xlsn
xesp e_mb up_n1 early vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as the NMOS
xeon e_sb early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlon
xeop e_sb early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlop
xeh1 e_h1 e_sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as xlh1
xeh2 early up_c e_h1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as the device above
xeh3 early up_n1 e_h2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlh3
xeh4 e_h2 e_sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xlh4

* estimated wire loads
cwu up vss 5f
cwd dn vss 5f
cwr clear vss 3f
.ends
