Vtune monitor thresholds on slow vtune ramps, accept mode then tracking mode
.include ../blocks/bias.spice
.include ../blocks/vtmon.spice

* supplies, the monitor on its own source for its current
vsup vdd 0 dc {vdd}
vsupm vddm 0 dc {vdd}
xbias vdd ib_dtc ib_pulser ib_gm ib_vco ib_outbuf ib_mmd ib_cp ib_vtmon ib_refreg vdd 0 bias

* other bias outputs into their diode loads
xldtc ib_dtc ib_dtc 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlpls ib_pulser ib_pulser 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlgm ib_gm ib_gm 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlob ib_outbuf ib_outbuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlmmd ib_mmd ib_mmd 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlrr ib_refreg ib_refreg 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* vtune from a slow driver through its resistance, behind an ammeter for the leakage
vramp vt_src 0 dc 0.6 pwl(0 0.2 2u 0.2 42u 1.0 44u 1.0 84u 0.2 86u 0.1 126u 1.1 128u 1.1 168u 0.1)
rramp vt_src vt_drv 10k
vmleak vt_drv vtune 0

* mode from a kit buffer, tracking from 85 us
vmode mode_src 0 pwl(0 0 85u 0 85.01u {vdd})
xbm mode mode_src vdd 0 sg13g2_buf_1

xmon vtune mode low high ib_vtmon vddm 0 vtmon

* logic inputs of the sequencer, one kit inverter each
xinvl lowin low vdd 0 sg13g2_inv_1
xinvh highin high vdd 0 sg13g2_inv_1
cwlow lowin 0 5f
cwhigh highin 0 5f

.control
set num_threads=1
option method=trap

* leakage and supply with vtune held at 0.6 V
op
let leakage = abs(i(vmleak))*1e9
let supply = -i(vsupm)*1e6
echo "supply_ua = $&supply"
echo "leakage_na = $&leakage"

* thresholds, each mode's rising and falling ramp
tran 20n 168u
let high_set = v(high) gt 0.6
let low_set = v(low) gt 0.6

* accept mode
let rising = (time gt 2u)*(time lt 43u)
let falling = (time gt 44u)*(time lt 84u)
let count = vector(4)
let count[0] = vecmax(rising*high_set)
let count[1] = vecmax(falling*high_set)
let count[2] = vecmax(rising*low_set)
let count[3] = vecmax(falling*low_set)
if vecmin(count) > 0
  let high_on = vecmin(v(vtune) + 10*(1 - rising*high_set))
  let high_off = vecmin(v(vtune) + 10*(1 - falling*high_set))
  let low_off = vecmax(v(vtune) - 10*(1 - rising*low_set))
  let low_on = vecmax(v(vtune) - 10*(1 - falling*low_set))
  let high_hysteresis = (high_on - high_off)*1e3
  let low_hysteresis = (low_off - low_on)*1e3
  echo "low_threshold_accept_v = $&low_on"
  echo "high_threshold_accept_v = $&high_on"
  echo "low_hysteresis_accept_mv = $&low_hysteresis"
  echo "high_hysteresis_accept_mv = $&high_hysteresis"
else
  echo "accept: a comparator never switched, no threshold figure"
end

* tracking mode
let rising = (time gt 86u)*(time lt 127u)
let falling = (time gt 128u)*(time lt 168u)
let count = vector(4)
let count[0] = vecmax(rising*high_set)
let count[1] = vecmax(falling*high_set)
let count[2] = vecmax(rising*low_set)
let count[3] = vecmax(falling*low_set)
if vecmin(count) > 0
  let high_on = vecmin(v(vtune) + 10*(1 - rising*high_set))
  let high_off = vecmin(v(vtune) + 10*(1 - falling*high_set))
  let low_off = vecmax(v(vtune) - 10*(1 - rising*low_set))
  let low_on = vecmax(v(vtune) - 10*(1 - falling*low_set))
  let high_hysteresis = (high_on - high_off)*1e3
  let low_hysteresis = (low_off - low_on)*1e3
  echo "low_threshold_tracking_v = $&low_on"
  echo "high_threshold_tracking_v = $&high_on"
  echo "low_hysteresis_tracking_mv = $&low_hysteresis"
  echo "high_hysteresis_tracking_mv = $&high_hysteresis"
else
  echo "tracking: a comparator never switched, no threshold figure"
end

let swing = vecmax(v(low)) - vecmin(v(low))
echo "low_swing_v = $&swing"
rusage all
.endc
.end
