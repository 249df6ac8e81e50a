* null_sweep.sp  ·  null centre against cap code, DAC at 128

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/furl_canceller.spice
.include benches/frontend.inc
.param cap=255 floss=900e6

* supplies and reference
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Iref 0 IREF 10u
Rref IREF 0 10Meg

* TX from 100 ohm, antenna in 50 ohm
Vtx  TXE 0 dc 0 ac 1
Rtx  TXE T 100
Xxf  T A R furl_xfmr fq={floss}
Rant A 0 50
Xmix RFOUT furl_mixer

* codes, DAC at 128, logic idle
Vc7 C7 0 {vdd*floor(cap/128)}
Vc6 C6 0 {vdd*(floor(cap/64)-2*floor(cap/128))}
Vc5 C5 0 {vdd*(floor(cap/32)-2*floor(cap/64))}
Vc4 C4 0 {vdd*(floor(cap/16)-2*floor(cap/32))}
Vc3 C3 0 {vdd*(floor(cap/8)-2*floor(cap/16))}
Vc2 C2 0 {vdd*(floor(cap/4)-2*floor(cap/8))}
Vc1 C1 0 {vdd*(floor(cap/2)-2*floor(cap/4))}
Vc0 C0 0 {vdd*(cap-2*floor(cap/2))}
Vd7 D7 0 {vdd}
Vlo DL 0 0
Vsa SA 0 0
Vaz AZ 0 {vdd}
Vst ST 0 0

Xfurl T R RFOUT IREF C7 C6 C5 C4 C3 C2 C1 C0 D7 DL DL DL DL DL DL DL SA AZ ST DOUT VDD VSS furl_canceller

.control
set num_threads=1

* coarse sweep with the loss at 900 MHz, then a fine one with the loss set at the null
foreach code 0 32 64 96 128 160 192 224 255
  alterparam cap=$code
  alterparam floss=900e6
  reset
  ac lin 201 600e6 1400e6
  let ratio = mag(v(R)/v(T))
  meas ac grid min_at ratio
  let start = grid - 20e6
  let stop = grid + 20e6
  set centre = "$&grid"
  set start = "$&start"
  set stop = "$&stop"
  alterparam floss=$centre
  reset
  ac lin 161 $start $stop
  let ratio = mag(v(R)/v(T))
  meas ac fine min_at ratio
  let fine_mhz = fine/1e6
  echo "null_code_{$code}_mhz = $&fine_mhz"
  destroy all
end
.endc
.end
