* Behavioural oscillator in the phase domain, fitted per corner to the transistor oscillator
.subckt vco_phase tank_p tank_n vtune band_4 band_3 band_2 band_1 band_0 ib vdd vss
+ fc=4.8g f0=4.8g f1=0 f2=0 amplitude=1 common=0.6 cvt=20f

* phase against fc, in cycles
* The node carries the phase's offset from fc*time, so it stays near zero and the relative
* tolerances act on a small number. Its current is off at the operating point, where a 1 S hold
* pins it at zero, and in the run only 1 nS is left (a time constant of 1 s).
bphase vss phase i = u(time - 1e-13) * 1n * (f0 + f1*(v(vtune) - 0.6) + f2*(v(vtune) - 0.6)**2 - fc)
bhold phase vss i = v(phase) * (1n + 1 - u(time - 1e-13))
cphase phase vss 1n

* tank
* A sine of the integrated phase has no integration lag, so the frequency is the fit at any
* time step. The sources are stiff, so the coil and the sampler's kicks do not pull it.
btank_p tank_p vss v = common + amplitude/2 * sin(6.283185307179586 * (fc*time + v(phase)))
btank_n tank_n vss v = common - amplitude/2 * sin(6.283185307179586 * (fc*time + v(phase)))

* loads on the bias and tuning pins
rib ib vss 30k
cvt vtune vss {cvt}
rband_4 band_4 vss 1meg
rband_3 band_3 vss 1meg
rband_2 band_2 vss 1meg
rband_1 band_1 vss 1meg
rband_0 band_0 vss 1meg
.ends vco_phase
