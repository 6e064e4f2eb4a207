PFD and charge pump: reset delay, pump currents over vtune, off leakage, preset, window flags
.include ../blocks/pfd.spice
.include ../blocks/cp.spice
.include ../blocks/lpf.spice

* reference and divider edges, cycles of 6.4 ns with the offsets of the flag table
* The aligned pair at 1 ns clears whatever state the flip-flops take at the operating point.
vref ref_src 0 pwl(0.000n 0 1.000n 0 1.040n {vdd} 3.000n {vdd} 3.040n 0 5.000n 0 5.040n {vdd} 8.000n {vdd} 8.040n 0 11.400n 0 11.440n {vdd} 14.400n {vdd} 14.440n 0 17.800n 0 17.840n {vdd} 20.800n {vdd} 20.840n 0 24.200n 0 24.240n {vdd} 27.200n {vdd} 27.240n 0 30.600n 0 30.640n {vdd} 33.600n {vdd} 33.640n 0 37.000n 0 37.040n {vdd} 40.000n {vdd} 40.040n 0 43.400n 0 43.440n {vdd} 46.400n {vdd} 46.440n 0 49.800n 0 49.840n {vdd} 52.800n {vdd} 52.840n 0 56.200n 0 56.240n {vdd} 59.200n {vdd} 59.240n 0 62.600n 0 62.640n {vdd} 65.600n {vdd} 65.640n 0 69.000n 0 69.040n {vdd} 72.000n {vdd} 72.040n 0 75.400n 0 75.440n {vdd} 78.400n {vdd} 78.440n 0 81.800n 0 81.840n {vdd} 84.800n {vdd} 84.840n 0 88.200n 0 88.240n {vdd} 91.200n {vdd} 91.240n 0 94.600n 0 94.640n {vdd} 97.600n {vdd} 97.640n 0 101.000n 0 101.040n {vdd} 104.000n {vdd} 104.040n 0 107.400n 0 107.440n {vdd} 110.400n {vdd} 110.440n 0 120.000n 0 120.040n {vdd} 123.000n {vdd} 123.040n 0 331.000n 0 331.040n {vdd} 334.000n {vdd} 334.040n 0)
vdiv div_src 0 pwl(0.000n 0 1.000n 0 1.040n {vdd} 3.000n {vdd} 3.040n 0 5.060n 0 5.100n {vdd} 8.060n {vdd} 8.100n 0 11.500n 0 11.540n {vdd} 14.500n {vdd} 14.540n 0 17.930n 0 17.970n {vdd} 20.930n {vdd} 20.970n 0 24.400n 0 24.440n {vdd} 27.400n {vdd} 27.440n 0 30.540n 0 30.580n {vdd} 33.540n {vdd} 33.580n 0 36.900n 0 36.940n {vdd} 39.900n {vdd} 39.940n 0 43.270n 0 43.310n {vdd} 46.270n {vdd} 46.310n 0 49.600n 0 49.640n {vdd} 52.600n {vdd} 52.640n 0 56.260n 0 56.300n {vdd} 59.260n {vdd} 59.300n 0 62.700n 0 62.740n {vdd} 65.700n {vdd} 65.740n 0 69.130n 0 69.170n {vdd} 72.130n {vdd} 72.170n 0 75.600n 0 75.640n {vdd} 78.600n {vdd} 78.640n 0 81.740n 0 81.780n {vdd} 84.740n {vdd} 84.780n 0 88.100n 0 88.140n {vdd} 91.100n {vdd} 91.140n 0 94.470n 0 94.510n {vdd} 97.470n {vdd} 97.510n 0 100.800n 0 100.840n {vdd} 103.800n {vdd} 103.840n 0 107.400n 0 107.440n {vdd} 110.400n {vdd} 110.440n 0 221.000n 0 221.040n {vdd} 224.000n {vdd} 224.040n 0 230.000n 0 230.040n {vdd} 233.000n {vdd} 233.040n 0)
vsel wsel_src 0 pwl(0 0 55.000n 0 55.040n {vdd})
ven en_src 0 pwl(0 {vdd} 335.000n {vdd} 335.040n 0)
vpre preset_src 0 pwl(0 0 395.000n 0 395.040n {vdd})
* stiff stand-in for the loop filter, stepped through the test levels
vmeas vtune 0 pwl(0.0n 0.6 120.0n 0.6 121.0n 0.3 140.0n 0.3 141.0n 0.45 160.0n 0.45 161.0n 0.6 180.0n 0.6 181.0n 0.75 200.0n 0.75 201.0n 0.9 230.0n 0.9 231.0n 0.3 250.0n 0.3 251.0n 0.45 270.0n 0.45 271.0n 0.6 290.0n 0.6 291.0n 0.75 310.0n 0.75 311.0n 0.9 335.0n 0.9 336.0n 0.3 355.0n 0.3 356.0n 0.6 375.0n 0.6 376.0n 0.9 395.0n 0.9 396.0n 0.5 415.0n 0.5 416.0n 0.7)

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
xpfd ref_d div_out 0 wsel up dn early late vdd_blk 0 pfd
xcp up dn en preset vtune ib vdd_blk 0 cp

* loop filter capacitor and logic inputs on the flags
cfilter vtune 0 100p
cle early 0 5f
cll late 0 5f

* second pump, idle until its preset rises, on the loop filter discharged at power-up
vlow low_src 0 0
vpres preset_s_src 0 pwl(0 0 440.000n 0 440.040n {vdd})
xbl low low_src vddd 0 sg13g2_buf_1
xbps preset_s preset_s_src vddd 0 sg13g2_buf_1
ibias_s vdd_bias ib_s 20u
vsup_s vdd_s 0 {vdd}
xcps low low low preset_s vtune_s ib_s vdd_s 0 cp
xlpfs vtune_s 0 lpf
.ic v(vtune_s)=0 v(xlpfs.nzero)=0

.control
set num_threads=1
option method=trap
tran 5p 435n 0 20p

* reset delay: width of up and dn with the edges aligned
meas tran upw trig v(up) val=0.6 rise=1 td=107n targ v(up) val=0.6 fall=1 td=107n
meas tran dnw trig v(dn) val=0.6 rise=1 td=107n targ v(dn) val=0.6 fall=1 td=107n
let rdel = 1e12 * ((upw lt dnw) ? upw : dnw)
echo "reset_delay_ps = $&rdel"

* net pump charge of the aligned pair, and the phase offset at which the loop cancels it
* The offset is negative when the divider edge must lead.
meas tran qal integ i(vmeas) from=107.2n to=114n

* pump currents, 10 ns after each vtune step
meas tran iu3 avg i(vmeas) from=130n to=140n
meas tran iu45 avg i(vmeas) from=150n to=160n
meas tran iu6 avg i(vmeas) from=170n to=180n
meas tran iu75 avg i(vmeas) from=190n to=200n
meas tran iu9 avg i(vmeas) from=210n to=220n
meas tran id3 avg i(vmeas) from=240n to=250n
meas tran id45 avg i(vmeas) from=260n to=270n
meas tran id6 avg i(vmeas) from=280n to=290n
meas tran id75 avg i(vmeas) from=300n to=310n
meas tran id9 avg i(vmeas) from=320n to=330n
let iup3 = 1e6 * iu3
let iup45 = 1e6 * iu45
let iup6 = 1e6 * iu6
let iup75 = 1e6 * iu75
let iup9 = 1e6 * iu9
let idn3 = -1e6 * id3
let idn45 = -1e6 * id45
let idn6 = -1e6 * id6
let idn75 = -1e6 * id75
let idn9 = -1e6 * id9
let mm3 = 200 * abs(iup3 - idn3) / (iup3 + idn3)
let mm45 = 200 * abs(iup45 - idn45) / (iup45 + idn45)
let mm6 = 200 * abs(iup6 - idn6) / (iup6 + idn6)
let mm75 = 200 * abs(iup75 - idn75) / (iup75 + idn75)
let mm9 = 200 * abs(iup9 - idn9) / (iup9 + idn9)
let mm = (mm45 gt mm6) ? mm45 : mm6
let mm = (mm gt mm75) ? mm : mm75
echo "iup_ua_0v3 = $&iup3"
echo "iup_ua_0v45 = $&iup45"
echo "iup_ua_0v6 = $&iup6"
echo "iup_ua_0v75 = $&iup75"
echo "iup_ua_0v9 = $&iup9"
echo "idn_ua_0v3 = $&idn3"
echo "idn_ua_0v45 = $&idn45"
echo "idn_ua_0v6 = $&idn6"
echo "idn_ua_0v75 = $&idn75"
echo "idn_ua_0v9 = $&idn9"
echo "mismatch_pct = $&mm"
echo "mismatch_pct_0v3 = $&mm3"
echo "mismatch_pct_0v9 = $&mm9"
let qalf = 1e15 * qal
let qoff = -2e12 * qal / (iu6 - id6)
echo "aligned_charge_fc = $&qalf"
echo "aligned_offset_ps = $&qoff"

* off leakage with en low
meas tran il3 avg i(vmeas) from=345n to=355n
meas tran il6 avg i(vmeas) from=365n to=375n
meas tran il9 avg i(vmeas) from=385n to=395n
let lk = abs(il3) gt abs(il6) ? abs(il3) : abs(il6)
let lk = (lk gt abs(il9)) ? lk : abs(il9)
let lkn = 1e9 * lk
echo "off_leak_na = $&lkn"

* preset: resistance seen from vtune between 0.5 and 0.7 V
* The pass device is far from linear over this span, so the final value comes from the settling run.
meas tran ip3 avg i(vmeas) from=405n to=415n
meas tran ip9 avg i(vmeas) from=425n to=435n
let rprek = 0.2 / (ip3 - ip9) / 1000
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

* preset settling into the loop filter from 0 V, within 10 mV of the value 4 us after the preset
* The PFD edges repeat in this run but touch neither the second pump nor its filter.
tran 1n 4.44u 0 2n
meas tran vfin find v(vtune_s) at=4.44u
let vset = vfin - 0.01
meas tran tin when v(vtune_s)=vset rise=last
meas tran vpk max v(vtune_s) from=440n to=4.44u
let tsetn = 1e9 * (tin - 440n)
let ovmv = 1000 * (vpk - vfin)
echo "preset_settle_ns = $&tsetn"
echo "preset_final_v = $&vfin"
echo "preset_overshoot_mv = $&ovmv"
rusage all
.endc
.end
