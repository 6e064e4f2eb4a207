Fractional accumulator co-simulated in Icarus, 40 reference cycles at N = 30.72, outputs on kit buffers
* To co-simulate the accumulator elsewhere, build it with `make rtl` and copy these lines. The
* channel is set per run by the plusargs (n_int, frac = round(F * 2^24), gain in quarter codes, en),
* and a missing one stops the run. signoff replaces $ROOT by the project's path, while a deck run
* by hand needs the absolute path. The first node of each vector is its top bit.
*   aclock [ref_clk rst_n] [ref_clk_d rst_n_d] clock_bridge
*   .model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
*   aaccumulator [ref_clk_d rst_n_d] [sat_d mod_5_d .. mod_0_d code_9_d .. code_0_d] accumulator
*   .model accumulator d_cosim simulation="ivlng" delay=300p
*   + sim_args=["$ROOT/build/rtl/frac_acc_cosim.vvp" "+n_int=30" "+frac=12079596" "+gain=2032" "+en=1"]
*   aout [sat_d mod_5_d .. code_0_d] [sat_a mod_5_a .. code_0_a] output_bridge
*   .model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
*   xbuffer_code_0 code_0 code_0_a vddd vss sg13g2_buf_2   (one kit buffer on each bit)

* channel for the comparison, in step with sim_args below
.param t_ref = 6.4n
.csparam n_int = 30
.csparam frac = 12079596
.csparam gain = 2032
.csparam period = {t_ref}
.csparam half = {vdd/2}

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvss vss 0 0

* reference through a 50 ohm source and a kit buffer standing in for the reference buffer
vref ref_source 0 pulse(0 {vdd} 1n 60p 60p {t_ref/2 - 60p} {t_ref})
rref ref_source ref_in 50
xref_buffer ref_clk ref_in vdd vss sg13g2_buf_2
cref_clk ref_clk 0 5f ; wire load

* reset released between a falling and a rising edge
vreset reset_source 0 pwl(0 0 6n 0 6.06n {vdd})
rreset reset_source rst_n 50

* clock and reset into the logic
aclock [ref_clk rst_n] [ref_clk_d rst_n_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* accumulator
* The output delay is a kit flip-flop's clock-to-output at typical. The default of d_cosim is 1 ns.
aaccumulator [ref_clk_d rst_n_d]
+ [sat_d mod_5_d mod_4_d mod_3_d mod_2_d mod_1_d mod_0_d
+  code_9_d code_8_d code_7_d code_6_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d]
+ accumulator
.model accumulator d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/frac_acc_cosim.vvp" "+n_int=30" "+frac=12079596" "+gain=2032" "+en=1"]

* output bridges with real edges
aout
+ [sat_d mod_5_d mod_4_d mod_3_d mod_2_d mod_1_d mod_0_d
+  code_9_d code_8_d code_7_d code_6_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d]
+ [sat_a mod_5_a mod_4_a mod_3_a mod_2_a mod_1_a mod_0_a
+  code_9_a code_8_a code_7_a code_6_a code_5_a code_4_a code_3_a code_2_a code_1_a code_0_a]
+ output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* kit buffers on the digital supply
xbuffer_sat sat sat_a vddd vss sg13g2_buf_2
xbuffer_mod_5 mod_5 mod_5_a vddd vss sg13g2_buf_2
xbuffer_mod_4 mod_4 mod_4_a vddd vss sg13g2_buf_2
xbuffer_mod_3 mod_3 mod_3_a vddd vss sg13g2_buf_2
xbuffer_mod_2 mod_2 mod_2_a vddd vss sg13g2_buf_2
xbuffer_mod_1 mod_1 mod_1_a vddd vss sg13g2_buf_2
xbuffer_mod_0 mod_0 mod_0_a vddd vss sg13g2_buf_2
xbuffer_code_9 code_9 code_9_a vddd vss sg13g2_buf_2
xbuffer_code_8 code_8 code_8_a vddd vss sg13g2_buf_2
xbuffer_code_7 code_7 code_7_a vddd vss sg13g2_buf_2
xbuffer_code_6 code_6 code_6_a vddd vss sg13g2_buf_2
xbuffer_code_5 code_5 code_5_a vddd vss sg13g2_buf_2
xbuffer_code_4 code_4 code_4_a vddd vss sg13g2_buf_2
xbuffer_code_3 code_3 code_3_a vddd vss sg13g2_buf_2
xbuffer_code_2 code_2 code_2_a vddd vss sg13g2_buf_2
xbuffer_code_1 code_1 code_1_a vddd vss sg13g2_buf_2
xbuffer_code_0 code_0 code_0_a vddd vss sg13g2_buf_2

* wire load and next-stage input, estimated
csat sat 0 5f
cmod_5 mod_5 0 5f
cmod_4 mod_4 0 5f
cmod_3 mod_3 0 5f
cmod_2 mod_2 0 5f
cmod_1 mod_1 0 5f
cmod_0 mod_0 0 5f
ccode_9 code_9 0 5f
ccode_8 code_8 0 5f
ccode_7 code_7 0 5f
ccode_6 code_6 0 5f
ccode_5 code_5 0 5f
ccode_4 code_4 0 5f
ccode_3 code_3 0 5f
ccode_2 code_2 0 5f
ccode_1 code_1 0 5f
ccode_0 code_0 0 5f

.control
set num_threads=1
option method=trap
tran 10p 264n
write cosim_acc.raw v(ref_clk) v(rst_n) v(sat) v(mod_5) v(mod_4) v(mod_3) v(mod_2) v(mod_1) v(mod_0) v(code_9) v(code_8) v(code_7) v(code_6) v(code_5) v(code_4) v(code_3) v(code_2) v(code_1) v(code_0) i(vvddd)

* words on the buffer pins
let mod_word = 32*(v(mod_5) gt half) + 16*(v(mod_4) gt half) + 8*(v(mod_3) gt half) + 4*(v(mod_2) gt half) + 2*(v(mod_1) gt half) + (v(mod_0) gt half)
let code_word = 512*(v(code_9) gt half) + 256*(v(code_8) gt half) + 128*(v(code_7) gt half) + 64*(v(code_6) gt half) + 32*(v(code_5) gt half) + 16*(v(code_4) gt half) + 8*(v(code_3) gt half) + 4*(v(code_2) gt half) + 2*(v(code_1) gt half) + (v(code_0) gt half)
let sat_bit = v(sat) gt half
linearize mod_word code_word sat_bit

* compare each reference edge with the accumulator equations
* Each word is read just before the buffered rising edge. Edge 0 is the first after reset and
* still carries the reset values (residue 1).
let step = 10p
let first_edge = 7.4n
let mismatches = 0
let cycles = 0
let k = 0
while k < 40
  let index = floor((first_edge + k * period) / step + 0.5)
  let total = k * frac
  let acc = total - 16777216 * floor(total / 16777216)
  let carry = floor(total / 16777216) - floor((total - frac) / 16777216)
  if k eq 0
    let carry = 0
  end
  let expected_code = floor(((16777216 - acc) * gain + 33554432) / 67108864)
  let expected_sat = expected_code gt 1023
  if expected_sat
    let expected_code = 1023
  end
  * The linearized words carry a residue near 1e-10, so they are rounded before the compare.
  let found_mod = floor(mod_word[index] + 0.5)
  let found_code = floor(code_word[index] + 0.5)
  let found_sat = floor(sat_bit[index] + 0.5)
  let expected_mod = n_int + carry
  let mismatches = mismatches + (found_mod ne expected_mod) + (found_code ne expected_code) + (found_sat ne expected_sat)
  let cycles = cycles + 1
  let k = k + 1
end
echo "cosim_cycles = $&cycles"
echo "cosim_mismatches = $&mismatches"
.endc
.end
