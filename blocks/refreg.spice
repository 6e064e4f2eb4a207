* Supply of the reference path's timing stages
.subckt refreg ib vdd_ref vdd vss
xmn_sink ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bias input, unused until the rail is regulated
xmp_pass vdd_ref vss vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 ad=6.8p as=6.8p pd=87u ps=87u ; the rail follows vdd through the fully-on pass device
xcap_rail vdd_ref vss cap_cmim w=36u l=36u m=4 ; 8 pF local decoupling
.ends refreg
