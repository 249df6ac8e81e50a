furl-null sample-and-hold capacitance, pedestal and droop
* ------------------------------------------------------------------------------
* hold.sp  ·  hold capacitance, pedestal and droop
* ------------------------------------------------------------------------------
*
* Two copies of the detector, hold and preamplifier share the supply. Copy A has
* its switch open and an AC current into the held node, copy B samples once and
* holds for 2 us. Both preamplifiers are in the amplify phase, as in a decision.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies and controls through kit cells
* ------------------------------------------------------------------------------

vdd   VDD  0  {vdd}

vsmp  PS   0 dc {vdd} pwl(0 {vdd} 300n {vdd} 301n 0)
rsmp  PS   PSR 1k
XBS1  SMP  PSR VDD 0 sg13g2_buf_1
XBS2  SMPB PSR VDD 0 sg13g2_inv_1

vlow  PL   0 dc 0
rlow  PL   PLR 1k
XBL1  LOW  PLR VDD 0 sg13g2_buf_1
XBL2  HIGH PLR VDD 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Copy A: admittance of the held node, switch open
* ------------------------------------------------------------------------------

ibda  VDD  IBDA 10u
ibpa  VDD  IBPA 10u
vrxa  RXSA 0    dc 0.7
rrxa  RXSA RXA  1k
XDETA RXA  DETA IBDA VDD 0 furl_detector
XHLDA DETA HLDA LOW  HIGH VDD 0 furl_hold
XPREA DETA HLDA OUTPA OUTNA LOW HIGH IBPA VDD 0 furl_preamp
XLATA OUTPA OUTNA LOW DOUTA VDD 0 furl_latch
XDLA  DLA  DOUTA VDD 0 sg13g2_buf_1

* The held node floats in DC, so a noiseless 1 Gohm anchor to the detector output
* gives the operating point. It adds 0.2 fF at 1 MHz.
ranc  HLDA DETA 1G noisy=0
iac   0    HLDA dc 0 ac 1

* ------------------------------------------------------------------------------
* Copy B: one sample, then 2 us of hold
* ------------------------------------------------------------------------------

ibdb  VDD  IBDB 10u
ibpb  VDD  IBPB 10u
vrxb  RXSB 0    dc 0.7
rrxb  RXSB RXB  1k
XDETB RXB  DETB IBDB VDD 0 furl_detector
XHLDB DETB HLDB SMP  SMPB VDD 0 furl_hold
XPREB DETB HLDB OUTPB OUTNB LOW HIGH IBPB VDD 0 furl_preamp
XLATB OUTPB OUTNB LOW DOUTB VDD 0 furl_latch
XDLB  DLB  DOUTB VDD 0 sg13g2_buf_1

.control
set num_threads=1

* detector output over the RX drain range, at this corner
op
set det_nominal = "$&v(DETA)"
alter vrxa dc = 0.63
op
set det_low = "$&v(DETA)"
alter vrxa dc = 0.85
op
set det_high = "$&v(DETA)"
alter vrxa dc = 0.7
echo "detector_out_063_v = $det_low"
echo "detector_out_070_v = $det_nominal"
echo "detector_out_085_v = $det_high"

* capacitance from the admittance at 1 MHz
ac lin 1 1e6 1e6
let c_hold = imag(1 / v(HLDA)) / (2 * pi * 1e6) * 1e12
echo "c_hold_pf = $&c_hold"

* pedestal after the dummy, and droop over the next 2 us
* The sample edge is a breakpoint of its PWL, so 4 ns steps only pace the droop.
tran 1n 2.4u 0 4n
meas tran tracked find v(HLDB) at=295n
meas tran held find v(HLDB) at=350n
meas tran late find v(HLDB) at=2350n
let pedestal_uv = 1e6 * (held - tracked)
let droop_uv = 1e6 * (late - held)
echo "pedestal_uv = $&pedestal_uv"
echo "droop_2us_uv = $&droop_uv"
.endc

.end
