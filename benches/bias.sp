Bias currents into their diode loads, power-up ramp and enable settling
.include ../blocks/bias.spice

* supply, ramped from zero for the power-up check
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* enable from a CMOS driver, following the supply, then off at 5 us and on again at 8 us
ven en_src 0 dc {vdd} pwl(0 0 1u {vdd} 5u {vdd} 5.0001u 0 8u 0 8.0001u {vdd})
ren en_src en 1k
cen en 0 5f

xbias en ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd 0 bias

* receiving diodes, one per block, behind zero-volt ammeters
vmdtc ib_dtc ld_dtc 0
xldtc ld_dtc ld_dtc 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmpls ib_pulser ld_pls 0
xlpls ld_pls ld_pls 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmgm ib_gm ld_gm 0
xlgm ld_gm ld_gm 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmvco ib_vco ld_vco 0
xlvco ld_vco ld_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmob ib_outbuf ld_ob 0
xlob ld_ob ld_ob 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmmmd ib_mmd ld_mmd 0
xlmmd ld_mmd ld_mmd 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmcp ib_cp ld_cp 0
xlcp ld_cp ld_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlrr ib_refreg ib_refreg 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vmvtm ib_vtmon ld_vtm 0
xlvtm ld_vtm ld_vtm 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* rppd of the pulser's kind, for the current-resistance product
vmr rtest_top 0 0.5
xrtest rtest_top rtest_mid 0 rppd w=1u l=40u
vmrb rtest_mid 0 0

.control
set num_threads=1
option method=trap

* operating point, with the supply and enable at their end values
op
let iout = vector(8)
let iout[0] = i(vmdtc)
let iout[1] = i(vmpls)
let iout[2] = i(vmgm)
let iout[3] = i(vmvco)
let iout[4] = i(vmob)
let iout[5] = i(vmmmd)
let iout[6] = i(vmcp)
let iout[7] = i(vmvtm)
let ib_min = vecmin(iout)*1e6
let ib_max = vecmax(iout)*1e6
let vbg = v(xbias.vbg)
let supply = -i(vsup)*1e6
let resistor = 0.5/i(vmrb)
let vr_product = i(vmpls)*resistor
let op_pulser = i(vmpls)
let op_gm = i(vmgm)
echo "ib_min_ua = $&ib_min"
echo "ib_max_ua = $&ib_max"
let ib_gm = i(vmgm)*1e6
let ib_pulser = i(vmpls)*1e6
echo "ib_gm_ua = $&ib_gm"
echo "ib_pulser_ua = $&ib_pulser"
echo "vbg_v = $&vbg"
echo "supply_ua = $&supply"
echo "vr_product_v = $&vr_product"

* power-up, power-down and enable
tran 2n 11u
let before_off = (time gt 4.8u)*(time lt 4.9u)
let before_on = (time gt 7.8u)*(time lt 7.9u)
let ramp_pulser = mean(i(vmpls)*before_off)/mean(before_off)
let ramp_gm = mean(i(vmgm)*before_off)/mean(before_off)
let off_pulser = mean(i(vmpls)*before_on)/mean(before_on)
let off_gm = mean(i(vmgm)*before_on)/mean(before_on)
let error_pulser = abs(ramp_pulser/op1.op_pulser-1)
let error_gm = abs(ramp_gm/op1.op_gm-1)
let ramp_error = 50*(error_pulser+error_gm+abs(error_pulser-error_gm))
let off_current = 1e9*(abs(off_pulser)+abs(off_gm))

* settling, last time any output is outside 2 % of its final value
let late = time gt 8u
let outside = 0*time
let k = 0
while k < 8
  let wave = i(vmdtc)
  if k = 1
    let wave = i(vmpls)
  end
  if k = 2
    let wave = i(vmgm)
  end
  if k = 3
    let wave = i(vmvco)
  end
  if k = 4
    let wave = i(vmob)
  end
  if k = 5
    let wave = i(vmmmd)
  end
  if k = 6
    let wave = i(vmcp)
  end
  if k = 7
    let wave = i(vmvtm)
  end
  let final = wave[length(wave)-1]
  let outside = outside + (abs(wave/final-1) gt 0.02)
  let k = k + 1
end
let settle = (vecmax(time*late*(outside gt 0)) - 8u)*1e6
echo "settle_us = $&settle"
echo "ramp_error_pct = $&ramp_error"
echo "off_na = $&off_current"
.endc
.end
