Multi-modulus divider at 5.3 GHz, above the slow corner's fastest oscillator frequency, moduli 29 and 32
.include ../blocks/mmd.spice

.param fin=5.3e9
.param tin={1/fin}
.param edge=40p
.param swing=0.45
.param vcm=0.9
.param step=25n

* CML tap of the output buffer, 100 ohm per side
vinp srcp 0 pulse({vcm-swing/2} {vcm+swing/2} 0 {edge} {edge} {tin/2-edge} {tin})
vinn srcn 0 pulse({vcm+swing/2} {vcm-swing/2} 0 {edge} {edge} {tin/2-edge} {tin})
rinp srcp div_p 100
rinn srcn div_n 100
* wire load
cwp div_p 0 5f
cwn div_n 0 5f

* bias current from the bandgap block
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib 20u

* modulus 29 (011101), then 32 (100000) from a reference falling edge at step
vdig vddd 0 {vdd}
vm5 m5 0 pwl(0 0 {step} 0 {step+50p} {vdd})
vm4 m4 0 pwl(0 {vdd} {step} {vdd} {step+50p} 0)
vm3 m3 0 pwl(0 {vdd} {step} {vdd} {step+50p} 0)
vm2 m2 0 pwl(0 {vdd} {step} {vdd} {step+50p} 0)
vm1 m1 0 dc 0
vm0 m0 0 pwl(0 {vdd} {step} {vdd} {step+50p} 0)
xb5 mod_5 m5 vddd 0 sg13g2_buf_1
xb4 mod_4 m4 vddd 0 sg13g2_buf_1
xb3 mod_3 m3 vddd 0 sg13g2_buf_1
xb2 mod_2 m2 vddd 0 sg13g2_buf_1
xb1 mod_1 m1 vddd 0 sg13g2_buf_1
xb0 mod_0 m0 vddd 0 sg13g2_buf_1

* divider under test, supplied alone for its current
vmmd vdd_mmd 0 {vdd}
xdut div_p div_n mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 div_out ib vdd_mmd 0 mmd

* PFD clock pin and its wire, the next stage
xpfd pfd_q pfd_q_n div_out vddd vddd vddd 0 sg13g2_dfrbp_1
* wire load
cwo div_out 0 5f

.control
set num_threads=1
option method=trap
* Start from zero state, because the dynamic nodes of the cells leave the operating point undefined.
tran 3.77p 52n 0 3.77p uic
* Print the usage here, because the checks below quit on a failed measurement.
rusage all
let tin = 1/5.3e9

let a29 = 0
let b29 = 0
let a32 = 0
let b32 = 0
let imean = 0
meas tran a29 when v(div_out)=0.6 rise=2 td=1n
meas tran b29 when v(div_out)=0.6 rise=4 td=1n
meas tran a32 when v(div_out)=0.6 rise=2 td=26n
meas tran b32 when v(div_out)=0.6 rise=4 td=26n
meas tran imean avg i(vmmd) from=1n to=52n

* meas checks
let good = (a29 gt 0) and (b29 gt a29) and (b29 lt 25n) and (a32 gt 26n) and (b32 gt a32) and (imean lt 0)
if good
  let r29 = (b29-a29)/2/tin
  let r32 = (b32-a32)/2/tin
  let ima = -imean*1000
  echo "ratio_29 = $&r29"
  echo "ratio_32 = $&r32"
  echo "supply_ma = $&ima"
else
  echo "mmd bench: a measurement failed"
  quit 1
end
.endc
.end
