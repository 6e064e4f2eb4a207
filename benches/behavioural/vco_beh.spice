* Behavioural LC oscillator core, fitted per corner to the transistor oscillator bench
.subckt vco_beh tank_p tank_n vtune band_4 band_3 band_2 band_1 band_0 ib vdd vss
+ c0=500f c1=0 c2=0 c3=0 imax=1.7m vsat=50m cvt=20f
* tank capacitance against vtune, about the fit point 0.6 V
ctank tank_p tank_n c = 'c0 + c1*(v(vtune)-0.6) + c2*(v(vtune)-0.6)**2 + c3*(v(vtune)-0.6)**3'

* limiting negative conductance
bneg tank_p tank_n i = -imax*tanh(v(tank_p,tank_n)/vsat)

* common mode at half the supply
rcm_p tank_p cm 10k
rcm_n tank_n cm 10k
rtop vdd cm 5k
rbot cm vss 5k

* loads on the bias and tuning pins
rib ib vss 30k
cvt vtune vss {cvt}
rband_4 band_4 vss 1meg
rband_3 band_3 vss 1meg
rband_2 band_2 vss 1meg
rband_1 band_1 vss 1meg
rband_0 band_0 vss 1meg
.ends vco_beh
