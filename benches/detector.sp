Sub-sampling detector, gain, timing and sign over the phase error
.include ../blocks/pulser.spice
.include ../blocks/sampler.spice
.include ../blocks/gm.spice
.include ../blocks/slicer.spice

.param phase=0
.param en_level={vdd}
.param vtune_level=0.6
.param ftank=4.8g
.param itank={0.465/180}
.param ctank=1p
.param ltank={1/((6.2831853*ftank)*(6.2831853*ftank)*(ctank+ctank_load))}
.param ctank_load=115f

* tank estimate, Norton form of the loaded tank at its own resonance
* The inductor resonates the 1 pF with the 115 fF of sampler, dummy and wiring, so the sine sits at 4.8 GHz.
* The drive is 16 % above 0.4 V over 180 ohm because the sampler switches take that much of the
* tank's swing, and the oscillator's own amplitude is 0.8 V differential with them in place.
vcm vcm 0 0.455 ; common mode of the transistor tank
itp vcm tank_p sin(0 {itank} {ftank} 0 0 {phase})
itn vcm tank_n sin(0 {itank} {ftank} 0 0 {phase+180})
rtp tank_p vcm 180
rtn tank_n vcm 180
ctp tank_p 0 {ctank}
ctn tank_n 0 {ctank}
ltp tank_p vcm {ltank}
ltn tank_n vcm {ltank}
cwtp tank_p 0 15f ; wire load
cwtn tank_n 0 15f ; wire load
vtp tank_p tank_ps 0
etd tank_diff 0 tank_p tank_n 1 ; probe
vtn tank_n tank_ns 0

* DTC output estimate
vref ref_src 0 pulse({vdd} 0 3.6n 30p 30p 3.17n 6.4n)
vdd_drive vdd_drive 0 {vdd}
xdrive ref_d ref_src vdd_drive 0 sg13g2_inv_4
cwref ref_d 0 5f ; wire load
cpfd ref_d 0 3f ; PFD clock input estimate

* bias estimate, V/R for the pulser from a kit resistor
vbg bg 0 0.6
xrbg bg bg_r 0 rppd w=1u l=110u
vbg_sense bg_r 0 0
fpulser 0 ib_pulser vbg_sense 1
cwib_p ib_pulser 0 100f ; wire load

* bias estimate, constant-gm current as an ideal 20 uA behind its wire load
igm 0 ib_gm 20u
cwib_g ib_gm 0 100f ; wire load

* block supplies
vdd_p vdd_p 0 {vdd}
vdd_s vdd_s 0 {vdd}
vdd_g vdd_g 0 {vdd}
vdd_k vdd_k 0 {vdd}

* detector
xpulser ref_d hold hold_b pulse pulse_b slk ib_pulser vdd_p vdd_p 0 pulser
xsampler tank_ps tank_ns hold hold_b vs_p vs_n vdd_s 0 sampler
xgm vs_p vs_n pulse pulse_b en trim_1 trim_0 vtune_gm ib_gm vdd_g 0 gm
xslicer vs_p vs_n slk 0 0 0 0 0 0 sign vdd_k 0 slicer
eds vs_diff 0 vs_p vs_n 1 ; probe
cwvsp vs_p 0 2f ; wire load
cwvsn vs_n 0 2f ; wire load
cwh hold 0 3f ; wire load
cwhb hold_b 0 3f ; wire load
cwp pulse 0 2f ; wire load
cwpb pulse_b 0 2f ; wire load
csign sign 0 5f ; logic input and wire estimate

* control inputs, static through a buffer-like source impedance
ven en_src 0 {en_level}
ren en_src en 300
vt1 trim_1_src 0 {vdd}
rt1 trim_1_src trim_1 300
vt0 trim_0_src 0 0
rt0 trim_0_src trim_0 300

* filter estimate, C2 with R1 to the C1 voltage
vq vtune_gm vtune 0
cfilt vtune 0 6p
rfilt vtune c1 2.1k
vc1 c1 0 {vtune_level}

.control
set num_threads=1
option method=trap
let omega = 2*pi*4.8e9
let half = 104.2e-12
let step = 2e-12
let targets = vector(15)
compose targets values 0 0 0 (-40e-12) (-30e-12) (-20e-12) (-10e-12) (-5e-12) (-2e-12) 2e-12 5e-12 10e-12 20e-12 30e-12 40e-12
let offsets = targets*0
let charges = targets*0
let signs = targets*0
let vsamples = targets*0
let supply = vector(4)*0
let capacitance = vector(2)*0
let timing = vector(5)*0
let leak = vector(3)*0
let tank_peak_v = 0
let phase0 = 0
let aperture = 0
let failures = 0
let k = 0

* phase sweep
* The first run finds the phase of the zero crossing at the hold edge. The second and third find
* the aperture delay of the switches, the third with the crossing already near the held instant,
* because the switches open some 40 ps before hold reaches mid supply and a sample taken near the
* tank's peak gives a wrong delay. The rest step the crossing around the real sampling instant.
repeat 15
  if k > 0
    let phase_new = phase0 + (targets[k] - aperture)*omega*180/pi
    alterparam phase = $&phase_new
    reset
  end
  tran $&step 10.213n 0 3p
  let thold = -1
  meas tran thold when v(hold)=0.6 rise=1
  let tfrom = thold - half
  let tzero = -1
  meas tran tzero when v(tank_diff)=0 rise=1 from=$&tfrom
  if (thold < 0) | (tzero < 0)
    let failures = failures + 1
  end
  let tstart = thold - 0.4e-9
  let tstop = tstart + 6.4e-9
  let tread = thold + 5e-9
  let theld = thold + 0.3e-9
  meas tran vheld find v(vs_diff) at=$&theld
  if k = 0
    let phase0 = -(thold - tzero)*omega*180/pi
    meas tran tank_peak max v(tank_diff) from=1n to=3n
    let tank_peak_v = tank_peak
  end
  if (k = 1) | (k = 2)
    let tfrom = thold - 80e-12
    let teff = -1
    meas tran teff when v(tank_diff)=$&vheld rise=1 from=$&tfrom
    if teff < 0
      let failures = failures + 1
    end
    let aperture = teff - thold
  end
  if k = 1
    let tp = -1
    let tholdfall = -1
    let tslk = -1
    let thb = -1
    meas tran tp trig v(pulse) val=0.6 rise=1 targ v(pulse) val=0.6 fall=1
    meas tran tholdfall when v(hold)=0.6 fall=1
    meas tran tslk when v(slk)=0.6 rise=1
    meas tran thb when v(hold_b)=0.6 fall=1
    if (tp < 0) | (tholdfall < 0) | (tslk < 0) | (thb < 0)
      let failures = failures + 1
    end
    meas tran ip avg i(vdd_p) from=$&tstart to=$&tstop
    meas tran is avg i(vdd_s) from=$&tstart to=$&tstop
    meas tran ig avg i(vdd_g) from=$&tstart to=$&tstop
    meas tran ik avg i(vdd_k) from=$&tstart to=$&tstop
    let supply[0] = -ip
    let supply[1] = -is
    let supply[2] = -ig
    let supply[3] = -ik
    let timing[0] = thold
    let timing[1] = tp
    let timing[2] = tholdfall
    let timing[3] = tslk
    let timing[4] = thb

    * tank load in track and in hold
    * The sampler current is regressed on dv/dt over three tank cycles in each state, so the
    * resistive part of the switches drops out and what is left is the capacitance.
    linearize v(tank_p) i(vtp)
    let slope_p = deriv(v(tank_p))
    let ip_tank = i(vtp)
    let i_track0 = floor((timing[0] - 1.0e-9)/step)
    let i_hold0 = floor((timing[0] + 0.35e-9)/step)
    let span = floor(3/(4.8e9*step))
    let sl_t = slope_p[i_track0,i_track0+span]
    let ip_t = ip_tank[i_track0,i_track0+span]
    let sl_h = slope_p[i_hold0,i_hold0+span]
    let ip_h = ip_tank[i_hold0,i_hold0+span]
    let capacitance[0] = mean(sl_t*ip_t)/mean(sl_t*sl_t)
    let capacitance[1] = mean(sl_h*ip_h)/mean(sl_h*sl_h)
    setplot previous
  end
  let tsample = thold + aperture
  let charge = 0
  let signread = -1
  meas tran vsample find v(tank_diff) at=$&tsample
  meas tran charge integ i(vq) from=$&tstart to=$&tstop
  meas tran signread find v(sign) at=$&tread
  if signread < -0.1
    let failures = failures + 1
  end
  let offsets[k] = tsample - tzero
  let charges[k] = charge
  let signs[k] = signread
  let vsamples[k] = vsample
  let k = k + 1
end

* detector gain from the points within 6 ps
let sxx = 0
let sxy = 0
let sx = 0
let sy = 0
let n = 0
let k = 2
repeat 13
  if abs(offsets[k]) < 6e-12
    let x = offsets[k]*omega
    let sx = sx + x
    let sy = sy + charges[k]
    let sxx = sxx + x*x
    let sxy = sxy + x*charges[k]
    let n = n + 1
  end
  let k = k + 1
end
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let kpd_ua_per_rad = -slope*156.25e6*1e6
let charge_offset_fc = (sy - slope*sx)/n*1e15

* sign checks against the tank voltage at the sampling instant
let sign_errors = 0
let charge_sign_errors = 0
let k = 2
repeat 13
  if (vsamples[k] > 0) & (signs[k] < 0.6)
    let sign_errors = sign_errors + 1
  end
  if (vsamples[k] < 0) & (signs[k] > 0.6)
    let sign_errors = sign_errors + 1
  end
  if (vsamples[k] > 0) & (charges[k] > 0)
    let charge_sign_errors = charge_sign_errors + 1
  end
  if (vsamples[k] < 0) & (charges[k] < 0)
    let charge_sign_errors = charge_sign_errors + 1
  end
  let k = k + 1
end

let load_step_ff = abs(capacitance[0] - capacitance[1])*1e15
let tp_ns = timing[1]*1e9
let aperture_ps = aperture*1e12
let hold_skew_ps = (timing[4] - timing[0])*1e12
let slk_delay_ps = (timing[3] - timing[0])*1e12
let hold_after_pulse_ps = (timing[2] - timing[0] - timing[1])*1e12
let pulser_ua = supply[0]*1e6
let sampler_ua = supply[1]*1e6
let gm_ua = supply[2]*1e6
let slicer_ua = supply[3]*1e6
let supply_ua = pulser_ua + sampler_ua + gm_ua + slicer_ua
print offsets charges vsamples signs
print capacitance
if failures > 0
  echo "Error: $&failures measurements failed"
end
echo "kpd_ua_per_rad = $&kpd_ua_per_rad"
echo "charge_offset_fc = $&charge_offset_fc"
echo "tp_ns = $&tp_ns"
echo "sign_errors = $&sign_errors"
echo "charge_sign_errors = $&charge_sign_errors"
echo "load_step_ff = $&load_step_ff"
echo "tank_peak_v = $&tank_peak_v"
echo "aperture_ps = $&aperture_ps"
echo "hold_skew_ps = $&hold_skew_ps"
echo "slk_delay_ps = $&slk_delay_ps"
echo "hold_after_pulse_ps = $&hold_after_pulse_ps"
echo "pulser_ua = $&pulser_ua"
echo "sampler_ua = $&sampler_ua"
echo "gm_ua = $&gm_ua"
echo "slicer_ua = $&slicer_ua"
echo "supply_ua = $&supply_ua"

* off leakage with en low over the vtune range
alter ven dc=0
alter vc1 dc=0.25
op
let leak[0] = abs(i(vq))
alter vc1 dc=0.6
op
let leak[1] = abs(i(vq))
alter vc1 dc=0.95
op
let leak[2] = abs(i(vq))
let off_leak_na = vecmax(leak)*1e9
echo "off_leak_na = $&off_leak_na"

.endc
.end
