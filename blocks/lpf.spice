* Second-order passive loop filter on vtune
.subckt lpf vtune vss
xr1 vtune nzero vss rppd w=2u l=15.9u ; 2.1 kohm, zero at 0.76 MHz with C1
xc1 nzero vss cap_cmim w=74.5u l=74.5u m=12 ; 100 pF in twelve plates
xc2 vtune vss cap_cmim w=63.2u l=63.2u ; 6 pF, pole above the loop bandwidth

* wire load
cwvtune vtune vss 20f
cwzero nzero vss 10f
.ends lpf
