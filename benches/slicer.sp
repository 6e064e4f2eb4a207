Slicer threshold over its offset trim and resolution on a slow differential ramp
.include ../blocks/slicer.spice

* supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}

* slk from a kit buffer, 1 ns high every 6.4 ns from 3 ns
vck slk_src 0 pulse(0 {vdd} 3n 40p 40p 0.96n 6.4n)
xck slk slk_src vddd 0 sg13g2_buf_2

* windows of the trimmed codes
* Each window is centred on the typical trim of 1.6 mV a code and is wide enough for the
* corners. A threshold outside its window prints no figure.
.param step_mv=1.6 rest_mv=3.7
.param hi_down=8m lo_down=-12m
.param c1=-32 c2=-16 c3=-1 c4=0 c5=1 c6=15 c7=31
.param lo1={(rest_mv + step_mv*c1 - 5 - 0.25*abs(c1))*1m} hi1={(rest_mv + step_mv*c1 + 5 + 0.25*abs(c1))*1m}
.param lo2={(rest_mv + step_mv*c2 - 5 - 0.25*abs(c2))*1m} hi2={(rest_mv + step_mv*c2 + 5 + 0.25*abs(c2))*1m}
.param lo3={(rest_mv + step_mv*c3 - 5 - 0.25*abs(c3))*1m} hi3={(rest_mv + step_mv*c3 + 5 + 0.25*abs(c3))*1m}
.param lo4={(rest_mv + step_mv*c4 - 5 - 0.25*abs(c4))*1m} hi4={(rest_mv + step_mv*c4 + 5 + 0.25*abs(c4))*1m}
.param lo5={(rest_mv + step_mv*c5 - 5 - 0.25*abs(c5))*1m} hi5={(rest_mv + step_mv*c5 + 5 + 0.25*abs(c5))*1m}
.param lo6={(rest_mv + step_mv*c6 - 5 - 0.25*abs(c6))*1m} hi6={(rest_mv + step_mv*c6 + 5 + 0.25*abs(c6))*1m}
.param lo7={(rest_mv + step_mv*c7 - 5 - 0.25*abs(c7))*1m} hi7={(rest_mv + step_mv*c7 + 5 + 0.25*abs(c7))*1m}

* held samples at 0.37 V, each through 2 kohm onto 20 fF
* Code 0 first sees -40 to +40 mV over 64 cycles. Each trimmed code then gets 34 cycles, two at
* -80 mV while the trim gates settle and 32 on a rising ramp across its window. The decision has
* a few mV of hysteresis, so every window must start from low decisions. A last falling ramp at
* code 0 from +80 mV gives the hysteresis.
vd dif 0 pwl(0 -0.04 409.6n 0.04
+ 409.7n -0.08 422.3n -0.08 422.4n {lo1} 627.2n {hi1}
+ 627.3n -0.08 639.9n -0.08 640n {lo2} 844.8n {hi2}
+ 844.9n -0.08 857.5n -0.08 857.6n {lo3} 1062.4n {hi3}
+ 1062.5n -0.08 1075.1n -0.08 1075.2n {lo4} 1280n {hi4}
+ 1280.1n -0.08 1292.7n -0.08 1292.8n {lo5} 1497.6n {hi5}
+ 1497.7n -0.08 1510.3n -0.08 1510.4n {lo6} 1715.2n {hi6}
+ 1715.3n -0.08 1727.9n -0.08 1728n {lo7} 1932.8n {hi7}
+ 1932.9n 0.08 1945.5n 0.08 1945.6n {hi_down} 2150.4n {lo_down})
ecm_p src_p 0 value={0.37 + v(dif)/2}
ecm_n src_n 0 value={0.37 - v(dif)/2}
rp src_p vs_p 2k
rn src_n vs_n 2k
cp vs_p 0 20f
cn vs_n 0 20f

* trim code, two's complement, through 2 kohm with 50 ps edges
* The top level drives these pins from kit buffers. A buffer's output resistance stands in
* for it here to avoid twelve more transistors at every point.
* codes 0, -32, -16, -1, 0, 1, 15, 31 and 0 from 0, 409.6, 627.2, 844.8, 1062.4, 1280, 1497.6,
* 1715.2 and 1932.8 ns
vb5 bit_5 0 pwl(0 0 409.6n 0 409.65n {vdd} 1062.4n {vdd} 1062.45n 0)
vb4 bit_4 0 pwl(0 0 627.2n 0 627.25n {vdd} 1062.4n {vdd} 1062.45n 0 1715.2n 0 1715.25n {vdd} 1932.8n {vdd} 1932.85n 0)
vb3 bit_3 0 pwl(0 0 844.8n 0 844.85n {vdd} 1062.4n {vdd} 1062.45n 0 1497.6n 0 1497.65n {vdd} 1932.8n {vdd} 1932.85n 0)
vb2 bit_2 0 pwl(0 0 844.8n 0 844.85n {vdd} 1062.4n {vdd} 1062.45n 0 1497.6n 0 1497.65n {vdd} 1932.8n {vdd} 1932.85n 0)
vb1 bit_1 0 pwl(0 0 844.8n 0 844.85n {vdd} 1062.4n {vdd} 1062.45n 0 1497.6n 0 1497.65n {vdd} 1932.8n {vdd} 1932.85n 0)
vb0 bit_0 0 pwl(0 0 844.8n 0 844.85n {vdd} 1062.4n {vdd} 1062.45n 0 1280n 0 1280.05n {vdd} 1932.8n {vdd} 1932.85n 0)
rt5 bit_5 trim_5 2k
rt4 bit_4 trim_4 2k
rt3 bit_3 trim_3 2k
rt2 bit_2 trim_2 2k
rt1 bit_1 trim_1 2k
rt0 bit_0 trim_0 2k

xs vs_p vs_n slk trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 sign vdd 0 slicer

* sign load, one kit flip-flop input
cwsign sign 0 3f

.control
set num_threads=1
option method=trap
* A 25 ps step limit gave the same thresholds as 10 ps at half the points.
tran 10p 2150.4n 0 25p

* code 0 ramp, first high decision and cycles not resolved 0.95 ns after slk
let k = 1
let first_high = -1
let unresolved = 0
let failed = 0
while k < 64
  let s = -1
  let op = -1
  let on = -1
  let t = 6.4e-9*k + 4.9e-9
  meas tran s find v(sign) at=$&t
  let t2 = 6.4e-9*k + 3.95e-9
  meas tran op find v(xs.out_p) at=$&t2
  meas tran on find v(xs.out_n) at=$&t2
  if (s lt -0.5) | (op lt -0.5) | (on lt -0.5)
    let failed = failed + 1
  end
  if abs(op - on) lt 0.6
    let unresolved = unresolved + 1
  end
  if (s gt 0.6) & (first_high lt 0)
    let first_high = k
  end
  let k = k + 1
end
if (first_high gt 1) & (failed eq 0)
  let input = -1
  let t = 6.4e-9*first_high + 3e-9
  meas tran input find v(dif) at=$&t
  if input gt -1
    let threshold_ramp_mv = input*1e3 - 0.625
    echo "threshold_ramp_mv = $&threshold_ramp_mv"
  end
  echo "unresolved_cycles = $&unresolved"
else
  echo "code 0 ramp: no threshold inside -40 to +40 mV, or a failed measurement"
end

* trimmed windows
compose codes values -32 -16 -1 0 1 15 31
let threshold = vector(7)
let found = 0*vector(7)
let unresolved_trim = 0
let reversals = 0
let j = 0
while j < 7
  let start = 409.6e-9 + 217.6e-9*j + 12.8e-9
  let first_high = -1
  let last_sign = -1
  let m = 0
  while m < 32
    let s = -1
    let op = -1
    let on = -1
    let t = start + 6.4e-9*m + 4.9e-9
    meas tran s find v(sign) at=$&t
    let t2 = start + 6.4e-9*m + 3.95e-9
    meas tran op find v(xs.out_p) at=$&t2
    meas tran on find v(xs.out_n) at=$&t2
    if (s lt -0.5) | (op lt -0.5) | (on lt -0.5)
      let failed = failed + 1
    end
    if abs(op - on) lt 0.6
      let unresolved_trim = unresolved_trim + 1
    end
    if (s gt 0.6) & (first_high lt 0)
      let first_high = m
    end
    if (s lt 0.6) & (first_high ge 0)
      let reversals = reversals + 1
    end
    let last_sign = s
    let m = m + 1
  end
  if (first_high gt 0) & (last_sign gt 0.6)
    let low = -1
    let high = -1
    let t = start + 6.4e-9*(first_high - 1) + 3e-9
    meas tran low find v(dif) at=$&t
    let t = start + 6.4e-9*first_high + 3e-9
    meas tran high find v(dif) at=$&t
    if (low gt -1) & (high gt -1)
      let threshold[j] = (low + high)*500
      let found[j] = 1
    end
  end
  let j = j + 1
end

* falling window at code 0
let start = 1932.8e-9 + 12.8e-9
let first_low = -1
let m = 0
while m < 32
  let s = -1
  let t = start + 6.4e-9*m + 4.9e-9
  meas tran s find v(sign) at=$&t
  if s lt -0.5
    let failed = failed + 1
  end
  if (s lt 0.6) & (first_low lt 0)
    let first_low = m
  end
  let m = m + 1
end
let found_down = 0
if (first_low gt 0) & (s lt 0.6)
  let low = -1
  let high = -1
  let t = start + 6.4e-9*(first_low - 1) + 3e-9
  meas tran high find v(dif) at=$&t
  let t = start + 6.4e-9*first_low + 3e-9
  meas tran low find v(dif) at=$&t
  if (low gt -1) & (high gt -1)
    let threshold_down_mv = (low + high)*500
    let found_down = 1
  end
end

* figures
let threshold_m32_mv = threshold[0]
let threshold_m16_mv = threshold[1]
let threshold_m1_mv = threshold[2]
let threshold_0_mv = threshold[3]
let threshold_1_mv = threshold[4]
let threshold_15_mv = threshold[5]
let threshold_31_mv = threshold[6]
if found[0] gt 0
  echo "threshold_m32_mv = $&threshold_m32_mv"
end
if found[1] gt 0
  echo "threshold_m16_mv = $&threshold_m16_mv"
end
if found[2] gt 0
  echo "threshold_m1_mv = $&threshold_m1_mv"
end
if found[3] gt 0
  echo "threshold_0_mv = $&threshold_0_mv"
end
if found[4] gt 0
  echo "threshold_1_mv = $&threshold_1_mv"
end
if found[5] gt 0
  echo "threshold_15_mv = $&threshold_15_mv"
end
if found[6] gt 0
  echo "threshold_31_mv = $&threshold_31_mv"
end
if (mean(found) eq 1) & (failed eq 0)
  let rises = 0
  let j = 1
  while j < 7
    if threshold[j] gt threshold[j - 1]
      let rises = rises + 1
    end
    let j = j + 1
  end
  let monotonic = rises eq 6
  let range_low_mv = threshold[0] - threshold[3]
  let range_high_mv = threshold[6] - threshold[3]
  echo "monotonic = $&monotonic"
  echo "range_low_mv = $&range_low_mv"
  echo "range_high_mv = $&range_high_mv"
  echo "unresolved_trim_cycles = $&unresolved_trim"
  if found_down gt 0
    let hysteresis_mv = threshold[3] - threshold_down_mv
    echo "hysteresis_mv = $&hysteresis_mv"
  else
    echo "code 0 falling ramp: no threshold inside its window"
  end
  echo "reversals = $&reversals"
else
  echo "trimmed windows incomplete: $&failed failed measurements"
end
rusage all
.endc
.end
