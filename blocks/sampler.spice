* Transmission-gate track and hold with an antiphase dummy
.subckt sampler tank_p tank_n hold hold_b vs_p vs_n vdd vss

* main switches, track while hold is low
xnp tank_p hold_b vs_p vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.38p pd=14.0u ps=16.4u ; with the PMOS near 150 ohm at a 0.6 V common mode, 8 ps with the 50 fF on vs_p
xpp tank_p hold vs_p vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.08p as=4.42p pd=28.0u ps=32.4u ; twice the NMOS width for equal charge injection
xnn tank_n hold_b vs_n vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.38p pd=14.0u ps=16.4u
xpn tank_n hold vs_n vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.08p as=4.42p pd=28.0u ps=32.4u

* hold capacitors
xcp vs_p vss cap_cmim w=3.6u l=3.6u ; 20 fF, kT/C of 27 fs a sample
xcn vs_n vss cap_cmim w=3.6u l=3.6u

* dummy switches, track while hold is high
xdnp tank_p hold dummy_p vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.38p pd=14.0u ps=16.4u ; copy of the main switch
xdpp tank_p hold_b dummy_p vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.08p as=4.42p pd=28.0u ps=32.4u
xdnn tank_n hold dummy_n vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.38p pd=14.0u ps=16.4u
xdpn tank_n hold_b dummy_n vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.08p as=4.42p pd=28.0u ps=32.4u

* dummy capacitors
* The dummy carries its own 20 fF plus a copy of the Gm and slicer gate load on vs_p and vs_n,
* so the tank sees the same capacitance in track and in hold.
xcdp dummy_p vss cap_cmim w=3.6u l=3.6u
xcdn dummy_n vss cap_cmim w=3.6u l=3.6u
xcdlp dummy_p vss cap_cmim w={load_side} l={load_side}
xcdln dummy_n vss cap_cmim w={load_side} l={load_side}
.param load_side=2.5u

* wire load
cwp vs_p vss 2f
cwn vs_n vss 2f
cwdp dummy_p vss 2f
cwdn dummy_n vss 2f
.ends sampler
