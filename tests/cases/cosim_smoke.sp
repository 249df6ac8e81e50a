furl_search d_cosim smoke test

* ------------------------------------------------------------------------------
* cosim_smoke.sp  ·  search logic under d_cosim, run from the project root
* ------------------------------------------------------------------------------

* stimulus through 1 kohm into a small input load
VCLK   clk_s   0 PULSE(0 1.2 50n 1n 1n 49n 100n)
VRST   rst_s   0 PWL(0 0 330n 0 331n 1.2)
VSTART start_s 0 PWL(0 0 737n 0 738n 1.2 837n 1.2 838n 0)
VCMP   cmp_s   0 DC 0
RCLK   clk_s   clk   1k
RRST   rst_s   rst   1k
RSTART start_s start 1k
RCMP   cmp_s   cmp   1k
CCLK   clk   0 10f
CRST   rst   0 10f
CSTART start 0 10f
CCMP   cmp   0 10f

* to logic, one threshold so that no edge passes through X (0 to X to 1 would clock twice)
ABIN [cmp start rst clk] [cmp_d start_d rst_d clk_d] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* search logic, din = {CMP, START, RST_N, CLK}, dout = {STROBE, AZ, SAMPLE, DONE, DAC, CAP}
ASEARCH [cmp_d start_d rst_d clk_d]
+ [strobe_d az_d sample_d done_d
+  dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  cap7_d cap6_d cap5_d cap4_d cap3_d cap2_d cap1_d cap0_d] search
.model search d_cosim simulation="ivlng" sim_args=["build/cosim/furl_search.vvp"] delay=1n

* back to analog, 0.5 ns edges
ABOUT [strobe_d az_d sample_d done_d
+      dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+      cap7_d cap6_d cap5_d cap4_d cap3_d cap2_d cap1_d cap0_d]
+     [strobe az sample done
+      dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+      cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.5n t_fall=0.5n)

.control
set num_threads=1
tran 1n 3u

* a measure that fails keeps the preset, so every figure starts negative
let az_third_us = -1
let sample_second_us = -1
let strobe_first_us = -1
let cap16_us = -1
let cap32_us = -1
meas tran az_third     when v(az)=0.6 rise=3
meas tran sample_second when v(sample)=0.6 rise=2
meas tran strobe_first when v(strobe)=0.6 rise=1
meas tran cap16        when v(cap4)=0.6 rise=1
meas tran cap32        when v(cap5)=0.6 rise=1
let az_third_us      = az_third * 1e6
let sample_second_us = sample_second * 1e6
let strobe_first_us  = strobe_first * 1e6
let cap16_us         = cap16 * 1e6
let cap32_us         = cap32 * 1e6

let cap_code = 0
let dac_code = 0
let weight = 1
let bit = 0
while bit < 8
  let cap_code = cap_code + weight * (v(cap{$&bit})[length(time) - 1] gt 0.6)
  let dac_code = dac_code + weight * (v(dac{$&bit})[length(time) - 1] gt 0.6)
  let weight = weight * 2
  let bit = bit + 1
end

if az_third_us < 0 or sample_second_us < 0 or strobe_first_us < 0 or cap16_us < 0 or cap32_us < 0
  echo "error: a control line or CAP did not toggle"
  quit 1
end
echo "az_third_us = $&az_third_us"
echo "sample_second_us = $&sample_second_us"
echo "strobe_first_us = $&strobe_first_us"
echo "cap16_us = $&cap16_us"
echo "cap32_us = $&cap32_us"
echo "cap_code = $&cap_code"
echo "dac_code = $&dac_code"
.endc

.end
