furl-null detector transfer curve at 915 MHz
* ------------------------------------------------------------------------------
* detector_curve.sp  ·  detector output against carrier amplitude
* ------------------------------------------------------------------------------
*
* A design run outside CI. Each amplitude is one transient of 200 ns at 15 ps,
* and the output is averaged over the last 40 ns. The coefficient is the least-
* squares fit of rise = k * amplitude^2 over the points up to 20 mV, the range
* met near the null, where the follower is square-law.

.param amp = 0

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies, bias and RX amplifier drain
* ------------------------------------------------------------------------------

vdd   VDD  0  {vdd}

* bias from IREF through the mirrors
iref  0    IREF 10u
rref  IREF 0    10Meg
XBIAS IREF NCRX NCDAC IBD IBP VDD 0 furl_bias

vrx   RXS  0    dc 0.7 sin(0.7 {amp} 915e6)
rrx   RXS  RX   1k

* ------------------------------------------------------------------------------
* Detector with the hold and preamplifier as its load
* ------------------------------------------------------------------------------

XDET  RX   DET  IBD  VDD  0  furl_detector
XHOLD DET  HLD  LOW  HIGH VDD 0 furl_hold
XPRE  DET  HLD  OUTP OUTN LOW HIGH IBP VDD 0 furl_preamp
XLAT  OUTP OUTN LOW  DOUT VDD 0 furl_latch
XDL   DLOAD DOUT VDD 0 sg13g2_buf_1

* the held node floats with SAMPLE low, so it gets a noiseless anchor
ranc  HLD  DET  1G noisy=0

vlow  PL   0 dc 0
rlow  PL   PLR 1k
XBL1  LOW  PLR VDD 0 sg13g2_buf_1
XBL2  HIGH PLR VDD 0 sg13g2_inv_1

.control
set num_threads=1

set base = 0
set sum_xy = 0
set sum_xx = 0
foreach amplitude 0 0.005 0.01 0.02 0.1 0.2
  alterparam amp = $amplitude
  reset
  tran 15p 200n 0 15p
  meas tran level avg v(DET) from=160n to=200n
  if $amplitude = 0
    set base = "$&level"
  end
  let rise_mv = 1e3 * (level - $base)
  echo "amplitude $amplitude V: rise $&rise_mv mV"
  if $amplitude > 0 and $amplitude < 0.025
    let sum_xy = $sum_xy + (level - $base) * $amplitude^2
    let sum_xx = $sum_xx + $amplitude^4
    set sum_xy = "$&sum_xy"
    set sum_xx = "$&sum_xx"
  end
end
let coefficient = $sum_xy / $sum_xx
echo "coefficient_per_v2 = $&coefficient"
.endc

.end
