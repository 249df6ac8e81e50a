furl-null sample-and-hold capacitance, pedestal, droop and one-cycle memory
* ------------------------------------------------------------------------------
* hold.sp  ·  hold capacitance, pedestal, droop and sample memory
* ------------------------------------------------------------------------------
*
* The detector, hold and preamplifier run the search logic's slots on a carrier at
* the RX drain, whose level steps by about one probe pair as each code changes. A
* second detector keeps its hold closed throughout and gives the level that a sample
* without memory would reach. The memory is the part of the step that the hold
* still misses as the one-cycle sample after a strobe ends, read with the switch
* still closed so that the pedestal is not counted. The latch is left out, because
* its strobe reaches the hold only through both preamplifier stages and only while
* the switch is open.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/frontend.inc

.param fc=915e6

* carrier at the RX drain source, peak
.param level_low=100m level_high=150m

vdd   VDD  0  {vdd}

* ------------------------------------------------------------------------------
* Bias from IREF
* ------------------------------------------------------------------------------

iref  0    IREF 10u
rref  IREF 0    10Meg
XBIAS IREF IBDD NCDAC IBDC IBPC VDD 0 furl_bias

* ------------------------------------------------------------------------------
* Controls through kit cells
* ------------------------------------------------------------------------------

* Slots as the logic runs them, 100 ns cycles, each code change at a slot's start.
* The run starts in the last cycles of a sample-only slot, with SAMPLE and AZ high
* since idle.
*   0            low level, AZ to 0.1 us, SAMPLE to 0.3 us
*   0.4 us       strobe and sample slot, high level, strobe 0.9 us, sample 1.0 to 1.1 us
*   1.2 us       strobe and sample slot, low level, strobe 1.7 us, sample 1.8 to 1.9 us
* The DC values (switches open) serve the operating points and the AC run.
vsmc  PSC  0 dc 0 pwl(0 {vdd} 300n {vdd} 301n 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0
+                     1800n 0 1801n {vdd} 1900n {vdd} 1901n 0)
rsmc  PSC  PSCR 1k
XBS1  SMP  PSCR VDD 0 sg13g2_buf_1
XBS2  SMPB PSCR VDD 0 sg13g2_inv_1

vazc  PAC  0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 500n 0 501n {vdd} 800n {vdd} 801n 0
+                     1300n 0 1301n {vdd} 1600n {vdd} 1601n 0)
razc  PAC  PACR 1k
XBA1  AZ   PACR VDD 0 sg13g2_buf_1
XBA2  AZB  PACR VDD 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* RX drain
* ------------------------------------------------------------------------------

* the carrier through the amplifier's load resistor, with the mixer load and the
* drain's wiring, one path for each detector
venv  ENV  0 dc 0 pwl(0 {level_low} 400n {level_low} 401n {level_high} 1200n {level_high} 1201n {level_low})
vrfon RFON 0 dc 1
vrx   RXDC 0 dc 0.7
brf   DRN  RXDC v = v(RFON) * v(ENV) * sin(6.283185307179586 * {fc} * time)

rdrc  DRN  RXC  1.5k
Xmixc RXC  furl_mixer
cdrc  RXC  0    55f

rdrd  DRN  RXD  1.5k
Xmixd RXD  furl_mixer
cdrd  RXD  0    55f

* ------------------------------------------------------------------------------
* Decision path
* ------------------------------------------------------------------------------

XDETC RXC  DETC IBDC VDD 0 furl_detector
XHLDC DETC HLDC SMP  SMPB VDD 0 furl_hold
XPREC DETC HLDC OUTP OUTN AZ AZB IBPC VDD 0 furl_preamp

* The held node floats in DC with the switch open, so a noiseless 1 Gohm anchor to
* the detector output gives the operating point. It adds 0.2 fF at 1 MHz.
ranc  HLDC DETC 1G noisy=0
iac   0    HLDC dc 0 ac 1

* ------------------------------------------------------------------------------
* Reference: detector with its hold always closed
* ------------------------------------------------------------------------------

XDETD RXD  DETD IBDD VDD 0 furl_detector
XHLDD DETD HLDD VDD  0    VDD 0 furl_hold

.control
set num_threads=1

* detector output over the RX drain range, carrier off
alter vrfon dc = 0
op
set det_nominal = "$&v(DETC)"
set supply = "$&v(VDD)"
alter vrx dc = 0.63
op
set det_low = "$&v(DETC)"
alter vrx dc = 0.85
op
set det_high = "$&v(DETC)"
alter vrx dc = 0.7
echo "detector_out_063_v = $det_low"
echo "detector_out_070_v = $det_nominal"
echo "detector_out_085_v = $det_high"

* capacitance from the admittance at 1 MHz
ac lin 1 1e6 1e6
let c_hold = imag(1 / v(HLDC)) / (2 * pi * 1e6) * 1e12
echo "c_hold_pf = $&c_hold"

* memory, carrier on
* A 200 ps step gave the memory within 0.1 points of a 50 ps step at tt and
* slow_hot, while the detector steps moved by 6 %, so the step is set by CPU time.
alter vrfon dc = 1
tran 0.1n 1.9u 0 200p
let finished = time[length(time) - 1] gt 1.89e-6
if finished = 0
  echo "memory run stopped before 1.9 us, no figure"
  quit 1
end
meas tran rise_before find v(HLDC) at=999n
meas tran rise_end find v(HLDC) at=1099n
meas tran rise_target find v(HLDD) at=1099n
meas tran fall_before find v(HLDC) at=1799n
meas tran fall_end find v(HLDC) at=1899n
meas tran fall_target find v(HLDD) at=1899n
let step_rise = rise_target - rise_before
let step_fall = fall_before - fall_target
let memory_rise = 100 * (rise_target - rise_end) / step_rise
let memory_fall = 100 * (fall_end - fall_target) / step_fall
let step_rise_mv = 1e3 * step_rise
let step_fall_mv = 1e3 * step_fall
echo "memory_step_rise_mv = $&step_rise_mv"
echo "memory_step_fall_mv = $&step_fall_mv"
if step_rise gt 1e-3 and step_fall gt 1e-3
  echo "memory_rise_pct = $&memory_rise"
  echo "memory_fall_pct = $&memory_fall"
else
  echo "detector step under 1 mV, no memory figure"
  quit 1
end

* pedestal after the dummy, and droop over the next 2 us, carrier off and the
* preamplifier amplifying, as in a decision
alter vrfon dc = 0
alter @vsmc[pwl] = [ 0 $supply 300n $supply 301n 0 ]
alter @vazc[pwl] = [ 0 0 1n 0 ]
tran 1n 2.4u 0 4n
meas tran tracked find v(HLDC) at=295n
meas tran held find v(HLDC) at=350n
meas tran late find v(HLDC) at=2350n
let pedestal_uv = 1e6 * (held - tracked)
let droop_uv = 1e6 * (late - held)
echo "pedestal_uv = $&pedestal_uv"
echo "droop_2us_uv = $&droop_uv"
.endc

.end
