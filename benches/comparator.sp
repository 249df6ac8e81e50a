furl-null comparator input noise, estimate from .noise
* ------------------------------------------------------------------------------
* comparator.sp  ·  comparator input noise from .noise
* ------------------------------------------------------------------------------
*
* ngspice has no periodic noise analysis, so the figure is an estimate from .noise
* at the two static states of the preamplifier, summed in power:
*   amplify phase   output noise of OUTP-OUTN, less the detector and hold devices,
*                   over the low-frequency gain from (DET - HLD) to (OUTP - OUTN)
*   stage-1 storage noise across the two storage capacitors during auto-zero,
*                   (D1A - X2A) - (D1B - X2B), over the stage-1 gain
*   stage-2 storage D2 and OUTP-OUTN noise during auto-zero, added as if
*                   uncorrelated, over the gain up to D2
* The storage terms hold the amplifier noise sampled when AZ falls and the kT/C of
* the reset switches. Every band runs from 100 kHz, because the offset is stored at
* most 200 ns before the strobe and noise below that is cancelled by 18 dB or more.
* Flicker noise is counted in both phases as if uncorrelated, which overstates it.

* ------------------------------------------------------------------------------
* Supplies, bias and RX amplifier drain
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd   VDD  0  {vdd}
vddc  VDDC 0  {vdd}

* The detector and the preamplifier each take their bias from a furl_bias of their
* own, so that the detector's mirror noise is counted with the detector.
irfd  0    IRFD 10u
rrfd  IRFD 0    10Meg
XBID  IRFD NCD1 NCD2 IBD  NCD3 VDD 0 furl_bias
irfp  0    IRFP 10u
rrfp  IRFP 0    10Meg
XBIP  IRFP NCP1 NCP2 NCP3 IBP  VDD 0 furl_bias

vrx   RXS  0    dc 0.7 ac 1
rrx   RXS  RX   1k

* ------------------------------------------------------------------------------
* Decision path
* ------------------------------------------------------------------------------

XDET  RX   DET  IBD  VDD  0  furl_detector
XHOLD DET  HLD  SMP  SMPB VDD 0 furl_hold
XPRE  DET  HLD  OUTP OUTN AZ AZB IBP VDDC 0 furl_preamp
XLAT  OUTP OUTN STB  DOUT VDD 0 furl_latch
XDL   DLOAD DOUT VDD 0 sg13g2_buf_1

* Nodes that float in the amplify phase get anchors, so that .noise has an
* operating point. The anchors are noiseless and above 100 kHz carry no signal.
* The hold follows an ideal copy of the detector output through 1 kH (0.6 Gohm at
* 100 kHz). A 1 Gohm anchor there carried the gate leakage of the input pair and
* the dummy switch, about 25 pA at ff and 1.32 V, and left the hold 19 to 25 mV
* above the detector, which cut the stage-1 gain. A hold refreshed every slot
* never drifts that far.
ecpy  DCPY     0        DET 0 1
lanc  DCPY     HLD      1k
ranc2 xpre.x2a xpre.vb2 1G noisy=0
ranc3 xpre.x2b xpre.vb2 1G noisy=0
ranc4 OUTP     xpre.vb3 1G noisy=0
ranc5 OUTN     xpre.vb3 1G noisy=0

* ------------------------------------------------------------------------------
* Controls through kit cells (static in .noise, levels set by alter)
* ------------------------------------------------------------------------------

vsmp  PS  0 dc 0 pulse(0 {vdd} 0 1n 1n 99n 800n)
rsmp  PS  PSR 1k
XBS1  SMP  PSR VDD 0 sg13g2_buf_1
XBS2  SMPB PSR VDD 0 sg13g2_inv_1

vaz   PA  0 dc 0 pulse(0 {vdd} 200n 1n 1n 399n 800n)
raz   PA  PAR 1k
XBA1  AZ  PAR VDD 0 sg13g2_buf_1
XBA2  AZB PAR VDD 0 sg13g2_inv_1

vstb  PT  0 dc 0 pulse(0 {vdd} 700n 1n 1n 99n 800n)
rstb  PT  PTR 1k
XBT1  STB PTR VDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* rppd noise check: the same cmim charged through rppd and through a plain resistor
* ------------------------------------------------------------------------------

vchk  CHK  0 dc 0.3 ac 1
XRCHK CHK  CHP 0 rppd w=0.5u l=50u b=0
XCCP  CHP  0 cap_cmim w=20u l=20u
rchk  CHK  CHR 25k
XCCR  CHR  0 cap_cmim w=20u l=20u

.control
set num_threads=1

* rppd noise present
noise v(CHP) vchk dec 10 1e3 1e10
set noise_rppd = "$&onoise_total"
noise v(CHR) vchk dec 10 1e3 1e10
let rppd_ratio = $noise_rppd / onoise_total
set rppd_ratio = "$&rppd_ratio"
echo "rppd_kt_over_c_ratio = $rppd_ratio"

* amplify phase: gains
op
let idd_preamp = -1e6 * i(vddc)
set preamp_ua = "$&idd_preamp"
set supply = "$&v(VDD)"
ac lin 1 1e5 1e5
let input_diff = v(DET) - v(HLD)
let gain_out = mag((v(OUTP) - v(OUTN)) / input_diff)
let gain_d1  = mag((v(xpre.d1a) - v(xpre.d1b)) / input_diff)
let gain_d2  = mag((v(xpre.d2a) - v(xpre.d2b)) / input_diff)
set gain_out = "$&gain_out"
set gain_d1 = "$&gain_d1"
set gain_d2 = "$&gain_d2"

* amplify phase: noise, less detector, its bias, hold and RX source
noise v(OUTP,OUTN) vrx dec 20 1e5 1e10 1
let out_source = onoise_total_rrx^2 + onoise_total_rrfd^2
foreach dev xdet.xmf1 xdet.xmf2 xdet.xms xdet.xmb1 xdet.xmb2 xhold.xms xhold.xmd xbid.xmn0 xbid.xmn1
  foreach part idid flicker igig igs igd ibs ibd rgate
    let out_source = out_source + onoise_total_n.{$dev}.nsg13_lv_nmos_{$part}^2
  end
end
foreach dev xbid.xmp0 xbid.xmp3
  foreach part idid flicker igig igs igd ibs ibd rgate
    let out_source = out_source + onoise_total_n.{$dev}.nsg13_lv_pmos_{$part}^2
  end
end
let amplify_in = (onoise_total^2 - out_source) / $gain_out^2
let source_in = out_source / $gain_out^2
set amplify_in = "$&amplify_in"
set source_in = "$&source_in"

* auto-zero phase
alter vaz dc = $supply
noise v(xpre.d1a,xpre.x2a) vrx dec 20 1e5 1e10
set n_ab = "$&onoise_total"
noise v(xpre.d1b,xpre.x2b) vrx dec 20 1e5 1e10
set n_cd = "$&onoise_total"
noise v(xpre.d1a,xpre.x2b) vrx dec 20 1e5 1e10
set n_ad = "$&onoise_total"
noise v(xpre.x2a,xpre.d1b) vrx dec 20 1e5 1e10
set n_bc = "$&onoise_total"
noise v(xpre.d1a,xpre.d1b) vrx dec 20 1e5 1e10
set n_ac = "$&onoise_total"
noise v(xpre.x2a,xpre.x2b) vrx dec 20 1e5 1e10
let store1_in = ($n_ab^2 + $n_cd^2 - $n_ad^2 - $n_bc^2 + $n_ac^2 + onoise_total^2) / $gain_d1^2
set store1_in = "$&store1_in"
noise v(xpre.d2a,xpre.d2b) vrx dec 20 1e5 1e10
set n_d2 = "$&onoise_total"
noise v(OUTP,OUTN) vrx dec 20 1e5 1e10
let store2_in = ($n_d2^2 + onoise_total^2) / $gain_d2^2

* figures
let amplify_uv = 1e6 * sqrt($amplify_in)
let store1_uv  = 1e6 * sqrt($store1_in)
let store2_uv  = 1e6 * sqrt(store2_in)
let source_uv  = 1e6 * sqrt($source_in)
let total_uv   = 1e6 * sqrt($amplify_in + $store1_in + store2_in)
echo "gain_out = $gain_out"
echo "gain_stage1 = $gain_d1"
echo "amplify_uv = $&amplify_uv"
echo "storage1_uv = $&store1_uv"
echo "storage2_uv = $&store2_uv"
echo "detector_hold_uv = $&source_uv"
echo "preamp_supply_ua = $preamp_ua"
if $rppd_ratio > 0.8 and $rppd_ratio < 1.25 and $gain_out > 100
  echo "noise_uv = $&total_uv"
else
  echo "rppd noise missing or gain too low, no figure"
end
.endc

.end
