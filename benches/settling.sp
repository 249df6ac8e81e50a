furl-null preamplifier settling in its amplify cycle
* ------------------------------------------------------------------------------
* settling.sp  ·  preamplifier settling at the strobe
* ------------------------------------------------------------------------------
*
* Each case is one decision slot as the search logic makes it, with the slot of
* the offset bench, for a step of either sign at the RX drain. The strobe is held
* low and the amplify phase runs on for one more cycle. The pair of signs cancels
* the offset. The gain is taken one cycle after the strobe, and the output at the
* strobe edge over that gain, less the input at that edge, is the settling error
* referred to the input. The input still moves at the strobe, because the live gate
* recovers from its switch charge and the detector's coupling decays, so the error
* counts the preamplifier's lag behind both, and at 1 mV also the change of its
* gain with the input over that cycle.

* Gear integration and a 1 Tohm shunt on every node, because the time step
* collapses in some mismatch samples when the latch regenerates. The shunt moves the
* hold by less than 1 uV in a trial.
.option method=gear rshunt=1e12

.param delta = 0

* ------------------------------------------------------------------------------
* Supplies, bias and RX amplifier drain
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd   VDD  0  {vdd}
iref  0    IREF 10u
rref  IREF 0    10Meg
XBIAS IREF NCRX NCDAC IBD IBP VDD 0 furl_bias

* wire load estimate
cibd  IBD  0    50f   $ 200 um of bias line from furl_bias
cibp  IBP  0    50f

vrx   RXB  0    dc 0.7
vstep RXS  RXB  dc 0 pulse(0 {delta} 200n 1n 1n 10u 20u)
rrx   RXS  RX   1k

* ------------------------------------------------------------------------------
* Decision path
* ------------------------------------------------------------------------------

XDET  RX   DET  IBD  VDD  0  furl_detector
XHOLD DET  HLD  SMP  SMPB VDD 0 furl_hold
XPRE  DET  HLD  OUTP OUTN AZ AZB IBP VDD 0 furl_preamp
XLAT  OUTP OUTN STB  DOUT VDD 0 furl_latch
XDL   DLOAD DOUT VDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Controls through kit cells
* ------------------------------------------------------------------------------

* The run starts from an operating point with SAMPLE and AZ both high, so that the
* hold and every storage node are defined. AZ falls after 20 ns, before the sample.
vsmp  PS  0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0)
rsmp  PS  PSR 1k
XBS1  SMP  PSR VDD 0 sg13g2_buf_1
XBS2  SMPB PSR VDD 0 sg13g2_inv_1

vaz   PA  0 dc {vdd} pwl(0 {vdd} 20n {vdd} 21n 0 300n 0 301n {vdd} 600n {vdd} 601n 0)
raz   PA  PAR 1k
XBA1  AZ  PAR VDD 0 sg13g2_buf_1
XBA2  AZB PAR VDD 0 sg13g2_inv_1

vstb  PT  0 dc 0
rstb  PT  PTR 1k
XBT1  STB PTR VDD 0 sg13g2_buf_1

.control
set num_threads=1

set worst = 0
* Drain steps of 175 uV and 1.75 mV give about 100 uV and 1 mV at the preamplifier.
foreach size 175e-6 1.75e-3
  foreach sign 1 -1
    let delta = $sign * $size
    alterparam delta = $&delta
    reset
    tran 1n 800n
    let diff = v(OUTP) - v(OUTN)
    let input = v(DET) - v(HLD)
    meas tran y_strobe find diff at=700n
    meas tran u_strobe find input at=700n
    meas tran y_late find diff at=800n
    meas tran u_late find input at=800n
    let finished = time[length(time) - 1] gt 799e-9
    if finished = 0
      echo "case $size $sign stopped before 800 ns, no figure"
      quit 1
    end
    if $sign = 1
      set yp = "$&y_strobe"
      set up = "$&u_strobe"
      set ypl = "$&y_late"
      set upl = "$&u_late"
    else
      let gain = ($ypl - y_late) / ($upl - u_late)
      let error_uv = 1e6 * (($yp - y_strobe) / gain - ($up - u_strobe)) / 2
      let input_uv = 1e6 * ($up - u_strobe) / 2
      echo "step $size: input $&input_uv uV at the strobe, gain $&gain, settling error $&error_uv uV"
      let larger = abs(error_uv) gt $worst
      if larger
        let magnitude = abs(error_uv)
        set worst = "$&magnitude"
      end
    end
  end
end
echo "settle_error_uv = $worst"
.endc

.end
