* null.sp  ·  null centre at cap codes 255 and 0, DAC at 128

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/furl_canceller.spice
.include benches/frontend.inc
.param cap=255 floss=800e6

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
set wr_singlescale
option numdgt=10

* code 255: coarse sweep, then a fine one with the loss set at the null
alterparam cap=255
alterparam floss=800e6
reset
ac lin 201 600e6 1400e6
let ratio = mag(v(R)/v(T))
meas ac grid_low min_at ratio
let grid_low_mhz = grid_low/1e6
echo "grid_low_mhz = $&grid_low_mhz"
let start = grid_low - 20e6
let stop = grid_low + 20e6
set centre = "$&grid_low"
set start = "$&start"
set stop = "$&stop"
alterparam floss=$centre
reset
ac lin 161 $start $stop
let ratio = mag(v(R)/v(T))
wrdata null_low.txt ratio

* code 0
alterparam cap=0
alterparam floss=1150e6
reset
ac lin 201 600e6 1400e6
let ratio = mag(v(R)/v(T))
meas ac grid_high min_at ratio
let grid_high_mhz = grid_high/1e6
echo "grid_high_mhz = $&grid_high_mhz"
let start = grid_high - 20e6
let stop = grid_high + 20e6
set centre = "$&grid_high"
set start = "$&start"
set stop = "$&stop"
alterparam floss=$centre
reset
ac lin 161 $start $stop
let ratio = mag(v(R)/v(T))
wrdata null_high.txt ratio
.endc
.end
