PFD and charge pump on a 100 pF load: reset delay, pump currents, off leakage, window flags
.include ../blocks/pfd.spice
.include ../blocks/cp.spice

* reference and divider edges, cycles of 6.4 ns with the offsets of the flag table
* The aligned pair at 1 ns clears whatever state the flip-flops take at the operating point.
vref ref_src 0 pwl(0.000n 0 1.000n 0 1.040n {vdd} 3.000n {vdd} 3.040n 0 5.000n 0 5.040n {vdd} 8.000n {vdd} 8.040n 0 11.400n 0 11.440n {vdd} 14.400n {vdd} 14.440n 0 17.800n 0 17.840n {vdd} 20.800n {vdd} 20.840n 0 24.200n 0 24.240n {vdd} 27.200n {vdd} 27.240n 0 30.600n 0 30.640n {vdd} 33.600n {vdd} 33.640n 0 37.000n 0 37.040n {vdd} 40.000n {vdd} 40.040n 0 43.400n 0 43.440n {vdd} 46.400n {vdd} 46.440n 0 49.800n 0 49.840n {vdd} 52.800n {vdd} 52.840n 0 56.200n 0 56.240n {vdd} 59.200n {vdd} 59.240n 0 62.600n 0 62.640n {vdd} 65.600n {vdd} 65.640n 0 69.000n 0 69.040n {vdd} 72.000n {vdd} 72.040n 0 75.400n 0 75.440n {vdd} 78.400n {vdd} 78.440n 0 81.800n 0 81.840n {vdd} 84.800n {vdd} 84.840n 0 88.200n 0 88.240n {vdd} 91.200n {vdd} 91.240n 0 94.600n 0 94.640n {vdd} 97.600n {vdd} 97.640n 0 101.000n 0 101.040n {vdd} 104.000n {vdd} 104.040n 0 107.400n 0 107.440n {vdd} 110.400n {vdd} 110.440n 0 120.000n 0 120.040n {vdd} 123.000n {vdd} 123.040n 0 251.000n 0 251.040n {vdd} 254.000n {vdd} 254.040n 0)
vdiv div_src 0 pwl(0.000n 0 1.000n 0 1.040n {vdd} 3.000n {vdd} 3.040n 0 5.060n 0 5.100n {vdd} 8.060n {vdd} 8.100n 0 11.500n 0 11.540n {vdd} 14.500n {vdd} 14.540n 0 17.930n 0 17.970n {vdd} 20.930n {vdd} 20.970n 0 24.400n 0 24.440n {vdd} 27.400n {vdd} 27.440n 0 30.540n 0 30.580n {vdd} 33.540n {vdd} 33.580n 0 36.900n 0 36.940n {vdd} 39.900n {vdd} 39.940n 0 43.270n 0 43.310n {vdd} 46.270n {vdd} 46.310n 0 49.600n 0 49.640n {vdd} 52.600n {vdd} 52.640n 0 56.260n 0 56.300n {vdd} 59.260n {vdd} 59.300n 0 62.700n 0 62.740n {vdd} 65.700n {vdd} 65.740n 0 69.130n 0 69.170n {vdd} 72.130n {vdd} 72.170n 0 75.600n 0 75.640n {vdd} 78.600n {vdd} 78.640n 0 81.740n 0 81.780n {vdd} 84.740n {vdd} 84.780n 0 88.100n 0 88.140n {vdd} 91.100n {vdd} 91.140n 0 94.470n 0 94.510n {vdd} 97.470n {vdd} 97.510n 0 100.800n 0 100.840n {vdd} 103.800n {vdd} 103.840n 0 107.400n 0 107.440n {vdd} 110.400n {vdd} 110.440n 0 181.000n 0 181.040n {vdd} 184.000n {vdd} 184.040n 0 190.000n 0 190.040n {vdd} 193.000n {vdd} 193.040n 0)
vsel wsel_src 0 pwl(0 0 55.000n 0 55.040n {vdd})
ven en_src 0 pwl(0 {vdd} 255.000n {vdd} 255.040n 0)
vpre preset_src 0 pwl(0 0 320.000n 0 320.040n {vdd})
* stiff stand-in for the loop filter, stepped through the three test levels
vmeas vtune 0 pwl(0.0n 0.6 120.0n 0.6 120.1n 0.3 140.0n 0.3 140.1n 0.6 160.0n 0.6 160.1n 0.9 190.0n 0.9 190.1n 0.3 210.0n 0.3 210.1n 0.6 230.0n 0.6 230.1n 0.9 255.0n 0.9 255.1n 0.3 275.0n 0.3 275.1n 0.6 295.0n 0.6 295.1n 0.9 320.0n 0.9 320.1n 0.5 340.0n 0.5 340.1n 0.7)

* kit buffers give the inputs real edges and source impedance
vdig vddd 0 {vdd}
xbr ref_d ref_src vddd 0 sg13g2_buf_2
xbd div_out div_src vddd 0 sg13g2_buf_2
xbs wsel wsel_src vddd 0 sg13g2_buf_1
xbe en en_src vddd 0 sg13g2_buf_1
xbp preset preset_src vddd 0 sg13g2_buf_1

* bias current from the bandgap block
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib 20u

* blocks under test
vsup vdd_blk 0 {vdd}
xpfd ref_d div_out wsel up dn early late vdd_blk 0 pfd
xcp up dn en preset vtune ib vdd_blk 0 cp

* loop filter capacitor and logic inputs on the flags
cfilter vtune 0 100p
cle early 0 5f
cll late 0 5f

.control
set num_threads=1
option method=trap
tran 5p 360n 0 20p

* reset delay: width of up and dn with the edges aligned
meas tran upw trig v(up) val=0.6 rise=1 td=107n targ v(up) val=0.6 fall=1 td=107n
meas tran dnw trig v(dn) val=0.6 rise=1 td=107n targ v(dn) val=0.6 fall=1 td=107n
let rdel = 1e12 * ((upw lt dnw) ? upw : dnw)
echo "reset_delay_ps = $&rdel"

* pump currents
meas tran iu3 avg i(vmeas) from=130n to=140n
meas tran iu6 avg i(vmeas) from=150n to=160n
meas tran iu9 avg i(vmeas) from=170n to=180n
meas tran id3 avg i(vmeas) from=200n to=210n
meas tran id6 avg i(vmeas) from=220n to=230n
meas tran id9 avg i(vmeas) from=240n to=250n
let iup3 = 1e6 * iu3
let iup6 = 1e6 * iu6
let iup9 = 1e6 * iu9
let idn3 = -1e6 * id3
let idn6 = -1e6 * id6
let idn9 = -1e6 * id9
let mm3 = 200 * abs(iup3 - idn3) / (iup3 + idn3)
let mm6 = 200 * abs(iup6 - idn6) / (iup6 + idn6)
let mm9 = 200 * abs(iup9 - idn9) / (iup9 + idn9)
let mm = (mm3 gt mm6) ? mm3 : mm6
let mm = (mm gt mm9) ? mm : mm9
echo "iup_ua_0v3 = $&iup3"
echo "iup_ua_0v6 = $&iup6"
echo "iup_ua_0v9 = $&iup9"
echo "idn_ua_0v3 = $&idn3"
echo "idn_ua_0v6 = $&idn6"
echo "idn_ua_0v9 = $&idn9"
echo "mismatch_pct = $&mm"

* off leakage with en low
meas tran il3 avg i(vmeas) from=265n to=275n
meas tran il6 avg i(vmeas) from=285n to=295n
meas tran il9 avg i(vmeas) from=305n to=315n
let lk = abs(il3) gt abs(il6) ? abs(il3) : abs(il6)
let lk = (lk gt abs(il9)) ? lk : abs(il9)
let lkn = 1e9 * lk
echo "off_leak_na = $&lkn"

* preset: Thevenin voltage and resistance from vtune at 0.5 and 0.7 V
meas tran ip3 avg i(vmeas) from=330n to=340n
meas tran ip9 avg i(vmeas) from=350n to=360n
let rpre = 0.2 / (ip3 - ip9)
let vpre = 0.5 + ip3 * rpre
let rprek = rpre / 1000
echo "preset_v = $&vpre"
echo "preset_kohm = $&rprek"

* window flags, sampled 3 ns after each edge pair
meas tran f0 find v(late) at=8.0n
meas tran f1 find v(late) at=14.4n
meas tran f2 find v(late) at=20.8n
meas tran f3 find v(late) at=27.2n
meas tran f4 find v(early) at=33.6n
meas tran f5 find v(early) at=40.0n
meas tran f6 find v(early) at=46.4n
meas tran f7 find v(early) at=52.8n
meas tran f8 find v(late) at=59.2n
meas tran f9 find v(late) at=65.6n
meas tran f10 find v(late) at=72.0n
meas tran f11 find v(late) at=78.4n
meas tran f12 find v(early) at=84.8n
meas tran f13 find v(early) at=91.2n
meas tran f14 find v(early) at=97.6n
meas tran f15 find v(early) at=104.0n
let f0b = f0 gt 0.6
echo "late_lag60_wsel0 = $&f0b"
let f1b = f1 gt 0.6
echo "late_lag100_wsel0 = $&f1b"
let f2b = f2 gt 0.6
echo "late_lag130_wsel0 = $&f2b"
let f3b = f3 gt 0.6
echo "late_lag200_wsel0 = $&f3b"
let f4b = f4 gt 0.6
echo "early_lead60_wsel0 = $&f4b"
let f5b = f5 gt 0.6
echo "early_lead100_wsel0 = $&f5b"
let f6b = f6 gt 0.6
echo "early_lead130_wsel0 = $&f6b"
let f7b = f7 gt 0.6
echo "early_lead200_wsel0 = $&f7b"
let f8b = f8 gt 0.6
echo "late_lag60_wsel1 = $&f8b"
let f9b = f9 gt 0.6
echo "late_lag100_wsel1 = $&f9b"
let f10b = f10 gt 0.6
echo "late_lag130_wsel1 = $&f10b"
let f11b = f11 gt 0.6
echo "late_lag200_wsel1 = $&f11b"
let f12b = f12 gt 0.6
echo "early_lead60_wsel1 = $&f12b"
let f13b = f13 gt 0.6
echo "early_lead100_wsel1 = $&f13b"
let f14b = f14 gt 0.6
echo "early_lead130_wsel1 = $&f14b"
let f15b = f15 gt 0.6
echo "early_lead200_wsel1 = $&f15b"
meas tran isup avg i(vsup) from=5n to=107n
let isma = -1000 * isup
echo "supply_ma = $&isma"
rusage all
.endc
.end
