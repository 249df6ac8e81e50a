* loop phase margin of the DAC servo
* ------------------------------------------------------------------------------
* servo.sp  ·  furl_dac servo loop gain by series injection
* ------------------------------------------------------------------------------

.option klu

* supplies and bias
Vdd    vdd   0     {vdd}
Ibias  vdd   ib    10u
Rbias  vdd   ib    10meg   $ output resistance of the furl_bias mirror

* code bits, each from a 1 kohm source
Vb7    s7    0     0
Vb6    s6    0     0
Vb5    s5    0     0
Vb4    s4    0     0
Vb3    s3    0     0
Vb2    s2    0     0
Vb1    s1    0     0
Vb0    s0    0     0
Rb7    s7    d7    1k
Rb6    s6    d6    1k
Rb5    s5    d5    1k
Rb4    s4    d4    1k
Rb3    s3    d3    1k
Rb2    s2    d2    1k
Rb1    s1    d1    1k
Rb0    s0    d0    1k

* device under test, the tuning resistor as its load
Xdac   d7 d6 d5 d4 d3 d2 d1 d0 vg ib vdd 0 furl_dac
Xtune  t     r     vg    0     furl_tuning
Rt     t     0     50
Vr     r     0     0

* loop break
* A unit current taken from VTOP and given to the replica gate node across the
* 10 kohm gate resistor equals a series source of R x 1 A at the VTOP end of that
* resistor, so the loop gain is -v(vtop)/(v(vtop) + R). R is read at 1 Hz, where
* the gates draw no current.
Iloop  xdac.vtop xdac.gr dc 0 ac 1

.nodeset v(xdac.vtop)=0.8 v(xdac.vbot)=0.4 v(xdac.x)=0.32 v(xdac.y)=0.33
.nodeset v(xdac.a)=0.08 v(xdac.b)=0.08 v(xdac.tail)=0.55 v(xdac.pb)=0.6 v(ib)=0.38

.control
set num_threads=1
save v(xdac.vtop) v(xdac.gr) v(vdd)
op
let vhigh = v(vdd)
set vh = "$&vhigh"

* ------------------------------------------------------------------------------
* Loop gain at codes 0 and 255
* ------------------------------------------------------------------------------

setplot const
let margin = vector(2)
let crossing = vector(2)
let dc_gain = vector(2)
let j = 0
while j < 2
  if j = 0
    set level = 0
  else
    set level = $vh
  end
  foreach bit vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
    alter $bit dc = $level
  end
  ac dec 20 1 10g
  let rgate = real(v(xdac.gr)[0] - v(xdac.vtop)[0])
  let loop = -v(xdac.vtop)/(v(xdac.vtop) + rgate)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let f_unity = -1
  meas ac f_unity when loop_db=0 fall=1
  if f_unity > 0
    meas ac p_unity find loop_deg at=f_unity
    let const.margin[const.j] = 180 + p_unity
    let const.crossing[const.j] = f_unity
  else
    echo servo loop gain never falls through 0 dB
    let const.margin[const.j] = -1000
  end
  let const.dc_gain[const.j] = loop_db[0]
  setplot const
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let worst = margin[0]
if margin[1] < worst
  let worst = margin[1]
end
if worst < -999
  echo servo phase margin not found
  quit 1
end
let f_mhz = crossing[0]/1e6
let g_db = dc_gain[0]
echo phase_margin_deg = $&worst
echo crossover_code0_mhz = $&f_mhz
echo loop_gain_code0_db = $&g_db
let f_mhz = crossing[1]/1e6
let g_db = dc_gain[1]
echo crossover_code255_mhz = $&f_mhz
echo loop_gain_code255_db = $&g_db
.endc

.end
