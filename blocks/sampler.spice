* Transmission-gate track and hold with an antiphase dummy
.subckt sampler tank_p tank_n hold hold_b vs_p vs_n vdd vss

* main switches, track while hold is low
* The switches' own channel and overlap charge sets most of the kick on the tank at both edges, so
* they are a third of the width that the settling alone would allow.
xnp tank_p hold_b vs_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.0u ; held node tracks at 0.91 of the tank's swing, 17 ps behind it
xpp tank_p hold vs_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u ; twice the NMOS width for equal charge injection
xnn tank_n hold_b vs_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.0u
xpn tank_n hold vs_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u

* hold capacitors
xcp vs_p vss cap_cmim w=2.6u l=2.6u ; 10 fF, about 30 fF on the node with the Gm and slicer gates, kT/C of 23 fs a sample
xcn vs_n vss cap_cmim w=2.6u l=2.6u

* dummy switches, track while hold is high
xdnp tank_p hold dummy_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.0u ; copy of the main switch
xdpp tank_p hold_b dummy_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u
xdnn tank_n hold dummy_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.02p pd=4.68u ps=7.0u
xdpn tank_n hold_b dummy_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=1.7p pd=9.36u ps=11.7u

* dummy capacitors
* The dummy carries its own 10 fF plus a copy of the Gm and slicer gate load on vs_p and vs_n,
* so the tank sees the same capacitance in track and in hold.
xcdp dummy_p vss cap_cmim w=2.6u l=2.6u
xcdn dummy_n vss cap_cmim w=2.6u l=2.6u
xcdlp dummy_p vss cap_cmim w={load_side} l={load_side}
xcdln dummy_n vss cap_cmim w={load_side} l={load_side}
.param load_side=2.5u

* wire load
cwp vs_p vss 2f
cwn vs_n vss 2f
cwdp dummy_p vss 2f
cwdn dummy_n vss 2f
.ends sampler
