* search.sp  ·  whole canceller with its logic, four search steps

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/furl_canceller.spice
.include benches/frontend.inc
.param fc=915e6 vemf=0.448

* A 1 Tohm shunt on every node. d_cosim holds every logic output low through the
* operating point, whatever the logic's reset drives, so the hold and the offset
* storage nodes float there, and without the shunt the operating point at
* slow_cold fails gmin and source stepping. The logic's reset then raises SAMPLE
* and AZ at the first step.
.option rshunt=1e12

* supplies and reference
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Iref 0 IREF 10u
Rref IREF 0 10Meg

* TX at -6 dBm from 100 ohm, antenna in 50 ohm
Vtx  TXE 0 dc 0 sin(0 {vemf} {fc})
Rtx  TXE T 100
Xxf  T A R furl_xfmr fq={fc}
Rant A 0 50
Xmix RFOUT furl_mixer

* clock, reset and start through 1 kohm, 1 ns edges
* RST_N and START move between clock edges. With the reset synchroniser and the
* START edge detector, the first slot begins at 550 ns and the fourth strobe
* rises near 4.15 us.
Vclk CLKS 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst RSTS 0 pwl(0 0 20n 0 21n {vdd})
Vsta STAS 0 pwl(0 0 280n 0 281n {vdd} 500n {vdd} 501n 0)
Rclk CLKS CLK 1k
Rrst RSTS RSTN 1k
Rsta STAS START 1k
Cclk CLK 0 5f
Crst RSTN 0 5f
Csta START 0 5f

* search logic under d_cosim
* One threshold for each input bridge, because 0 to X to 1 would clock twice.
Ain [DQ START RSTN CLK] [CMP_D START_D RSTN_D CLK_D] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Asearch [CMP_D START_D RSTN_D CLK_D]
+ [STROBE_D AZ_D SAMPLE_D DONE_D D7_D D6_D D5_D D4_D D3_D D2_D D1_D D0_D C7_D C6_D C5_D C4_D C3_D C2_D C1_D C0_D] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/furl_search.vvp"] delay=1n
Abridge [STROBE_D AZ_D SAMPLE_D DONE_D D7_D D6_D D5_D D4_D D3_D D2_D D1_D D0_D C7_D C6_D C5_D C4_D C3_D C2_D C1_D C0_D]
+ [STROBE AZ SAMPLE DONE D7 D6 D5 D4 D3 D2 D1 D0 C7 C6 C5 C4 C3 C2 C1 C0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)

Xfurl T R RFOUT IREF C7 C6 C5 C4 C3 C2 C1 C0 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE AZ STROBE DQ VDD VSS furl_canceller
Cdone DONE 0 5f

.control
set num_threads=1
save v(START) v(SAMPLE) v(STROBE) v(AZ) v(DQ) v(xfurl.DET) v(xfurl.HELD) vdd#branch
save v(C7) v(C6) v(C5) v(C4) v(C3) v(C2) v(C1) v(C0)
* 50 ps steps are enough, because only the detector fall is read here, and the
* step is then limited by truncation error as much as by the maximum. A run at
* 25 ps is the check (make search-step).
tran 50p 4.17u 0 50p

* checked start: reset held, codes at cap 0 and DAC 128
meas tran start_time when v(START)=0.6 rise=1
meas tran first_hold when v(SAMPLE)=0.6 fall=1
meas tran det_first find v(xfurl.DET) at=first_hold
meas tran idd avg i(Vdd) from=start_time to=4.17u
let idd_ma = -idd*1e3
echo "detector_first_v = $&det_first"
echo "idd_ma = $&idd_ma"

* A search that stops early has no fourth strobe, and then prints no fall.
let fourth_strobe = -1
meas tran fourth_strobe when v(STROBE)=0.6 rise=4
let window = 4.17u
if fourth_strobe > 0
  let window = fourth_strobe
  meas tran det_fourth find v(xfurl.DET) at=fourth_strobe
  let detector_fall_mv = (det_first - det_fourth)*1e3
  echo "detector_fourth_v = $&det_fourth"
  echo "detector_fall_mv = $&detector_fall_mv"
end

* steps: rises of the cap code by the coarse step of 16, read once a cycle
let steps = 0
let last = 0
let when = 500n
while when < window
  let code = 0
  let weight = 1
  let bit = 0
  while bit < 8
    meas tran level find v(C{$&bit}) at=$&when
    let code = code + weight * (level gt 0.6)
    let weight = weight * 2
    let bit = bit + 1
  end
  if code - last eq 16
    let steps = steps + 1
  end
  let last = code
  let when = when + 100n
end
echo "steps = $&steps"
.endc
.end
