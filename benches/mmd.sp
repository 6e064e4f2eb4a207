Multi-modulus divider at 5.3 GHz, the typical band-0 top, moduli 29 to 32
.include ../blocks/mmd.spice

.param fin=5.3e9
.param tin={1/fin}
.param edge=40p
.param vcm={vdd-0.25}
.param seg=26n

* CML tap of the output buffer, 100 ohm per side
vinp srcp 0 pulse({vcm-0.15} {vcm+0.15} 0 {edge} {edge} {tin/2-edge} {tin})
vinn srcn 0 pulse({vcm+0.15} {vcm-0.15} 0 {edge} {edge} {tin/2-edge} {tin})
rinp srcp div_p 100
rinn srcn div_n 100

* bias current from the bandgap block
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib 20u

* modulus bits, 29 then 30, 31, 32, one segment of 26 ns each
vdig vddd 0 {vdd}
vm5 m5 0 pwl(0 0 {3*seg} 0 {3*seg+50p} {vdd})
vm4 m4 0 pwl(0 {vdd} {3*seg} {vdd} {3*seg+50p} 0)
vm3 m3 0 pwl(0 {vdd} {3*seg} {vdd} {3*seg+50p} 0)
vm2 m2 0 pwl(0 {vdd} {3*seg} {vdd} {3*seg+50p} 0)
vm1 m1 0 pwl(0 0 {seg} 0 {seg+50p} {vdd} {3*seg} {vdd} {3*seg+50p} 0)
vm0 m0 0 pwl(0 {vdd} {seg} {vdd} {seg+50p} 0 {2*seg} 0 {2*seg+50p} {vdd} {3*seg} {vdd} {3*seg+50p} 0)
xb5 mod_5 m5 vddd 0 sg13g2_buf_1
xb4 mod_4 m4 vddd 0 sg13g2_buf_1
xb3 mod_3 m3 vddd 0 sg13g2_buf_1
xb2 mod_2 m2 vddd 0 sg13g2_buf_1
xb1 mod_1 m1 vddd 0 sg13g2_buf_1
xb0 mod_0 m0 vddd 0 sg13g2_buf_1

* divider under test, supplied alone for its current
vmmd vdd_mmd 0 {vdd}
xdut div_p div_n mod_5 mod_4 mod_3 mod_2 mod_1 mod_0 div_out ib vdd_mmd 0 mmd

* PFD clock input and its wire, the next stage
cload div_out 0 5f

.control
set num_threads=1
option method=trap
tran 3.77p 106n 0 3.77p
let tin = 1/5.3e9
meas tran a29 when v(div_out)=0.6 rise=1 td=9n
meas tran b29 when v(div_out)=0.6 rise=3 td=9n
meas tran a30 when v(div_out)=0.6 rise=1 td=35n
meas tran b30 when v(div_out)=0.6 rise=3 td=35n
meas tran a31 when v(div_out)=0.6 rise=1 td=61n
meas tran b31 when v(div_out)=0.6 rise=3 td=61n
meas tran a32 when v(div_out)=0.6 rise=1 td=87n
meas tran b32 when v(div_out)=0.6 rise=3 td=87n
meas tran imean avg i(vmmd) from=9n to=106n
let r29 = (b29-a29)/2/tin
let r30 = (b30-a30)/2/tin
let r31 = (b31-a31)/2/tin
let r32 = (b32-a32)/2/tin
let ima = -imean*1000
echo "ratio_29 = $&r29"
echo "ratio_30 = $&r30"
echo "ratio_31 = $&r31"
echo "ratio_32 = $&r32"
echo "supply_ma = $&ima"
.endc
.end
