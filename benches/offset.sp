furl-null residual comparator offset after auto-zero, by bisection
* ------------------------------------------------------------------------------
* offset.sp  ·  residual comparator offset by bisection
* ------------------------------------------------------------------------------
*
* Each trial is one decision as the search logic makes it. The hold samples the
* detector, the RX drain steps by delta one cycle later, the preamplifier
* auto-zeroes for the next three cycles, amplifies for one, and the latch strobes
* in the cycle after that.
* The input is V(DET) just before the strobe less V(HLD) just after SAMPLE falls,
* so the comparator's own disturbance of the hold counts as offset. The offset is
* that input at the decision threshold (positive when DOUT needs live > held).

* Gear integration at a tighter relative tolerance and a 1 Tohm shunt on every
* node, because the time step collapses in some mismatch samples when the latch
* regenerates from an input near its threshold, which the bisection seeks out. The
* shunt moves the hold by less than 1 uV in a trial.
.option method=gear reltol=1e-4 rshunt=1e12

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
ciref IREF 0    50f   $ 200 um of reference line from the pin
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

vstb  PT  0 dc 0 pwl(0 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
rstb  PT  PTR 1k
XBT1  STB PTR VDD 0 sg13g2_buf_1

.control
set num_threads=1

* trials 0 and 1 check that the range brackets the threshold with the right sign,
* the other twelve halve it
set low = -2e-3
set high = 2e-3
set bracket = 1
set trial = 0
repeat 14
  if $trial = 0
    set delta = $high
  else
    if $trial = 1
      set delta = $low
    else
      let middle = ($low + $high) / 2
      set delta = "$&middle"
    end
  end

  alterparam delta = $delta
  reset
  tran 1n 810n
  meas tran held find v(HLD) at=150n
  meas tran live find v(DET) at=695n
  * DOUT is read before the strobe falls, because the latch output returns to zero with it.
  meas tran dout find v(DOUT) at=795n
  meas tran supply find v(VDD) at=805n
  let input = live - held
  let win = dout gt (supply / 2)
  let finished = time[length(time) - 1] gt 800e-9
  if finished = 0
    set bracket = 0
  end

  if $trial = 0
    if win = 0
      set bracket = 0
    end
    set input_high = "$&input"
  else
    if $trial = 1
      if win = 1
        set bracket = 0
      end
      set input_low = "$&input"
    else
      if win = 1
        set high = $delta
        set input_high = "$&input"
      else
        set low = $delta
        set input_low = "$&input"
      end
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end

let offset_uv = 1e6 * ($input_high + $input_low) / 2
let step_uv = 1e6 * ($input_high - $input_low)
if $bracket = 1
  echo "offset_resolution_uv = $&step_uv"
  echo "offset_uv = $&offset_uv"
else
  echo "threshold outside the search range or DOUT inverted, no figure"
end
.endc

.end
