* tuning resistor over all DAC codes at 915 MHz
* ------------------------------------------------------------------------------
* tuning.sp  ·  T-to-R conductance of furl_tuning for every furl_dac code
* ------------------------------------------------------------------------------

.include netlist/furl_dac.spice

* Adjacent codes differ by about 1.5 mV at the gates, so the sweep is solved to
* reltol 1e-5, which keeps each gate voltage within 10 uV.
.option klu reltol=1e-5

* Bit k of a code index, of its Gray code, and of either (m = 1 picks the binary code)
.func bit(x, p)        {floor(x/p + 1e-3) - 2*floor(x/(2*p) + 1e-3)}
.func gray(x, p)       {bit(x, p) + bit(x, 2*p) - 2*bit(x, p)*bit(x, 2*p)}
.func codebit(x, p, m) {m*bit(x, p) + (1 - m)*gray(x, p)}

* supplies and bias
Vdd    vdd   0     {vdd}
Ibias  vdd   ib    10u
Rbias  vdd   ib    10meg   $ output resistance of the furl_bias mirror

* code bits, each from a 1 kohm source
Vindex index 0     0
Vmode  mode  0     0
Bb7    s7    0     v = {vdd}*codebit(v(index), 128, v(mode))
Bb6    s6    0     v = {vdd}*codebit(v(index), 64,  v(mode))
Bb5    s5    0     v = {vdd}*codebit(v(index), 32,  v(mode))
Bb4    s4    0     v = {vdd}*codebit(v(index), 16,  v(mode))
Bb3    s3    0     v = {vdd}*codebit(v(index), 8,   v(mode))
Bb2    s2    0     v = {vdd}*codebit(v(index), 4,   v(mode))
Bb1    s1    0     v = {vdd}*codebit(v(index), 2,   v(mode))
Bb0    s0    0     v = {vdd}*codebit(v(index), 1,   v(mode))
Rb7    s7    d7    1k
Rb6    s6    d6    1k
Rb5    s5    d5    1k
Rb4    s4    d4    1k
Rb3    s3    d3    1k
Rb2    s2    d2    1k
Rb1    s1    d1    1k
Rb0    s0    d0    1k
Bcode  code  0     v = 128*codebit(v(index), 128, v(mode)) + 64*codebit(v(index), 64, v(mode)) + 32*codebit(v(index), 32, v(mode)) + 16*codebit(v(index), 16, v(mode)) + 8*codebit(v(index), 8, v(mode)) + 4*codebit(v(index), 4, v(mode)) + 2*codebit(v(index), 2, v(mode)) + codebit(v(index), 1, v(mode))

* device under test
Xdac   d7 d6 d5 d4 d3 d2 d1 d0 vg ib vdd 0 furl_dac
Xtune  t     r     vg    0     furl_tuning

* ports: T from 50 ohm, R held at ground
Vport  ts    0     dc 100u ac 1
Rport  ts    t     50
Vr     r     0     0

* ------------------------------------------------------------------------------
* Convergence holds
* ------------------------------------------------------------------------------

* Each operating point that ngspice starts from cold takes the servo loop through
* gmin stepping, and from a code step the PSP junctions restart too. No servo node
* depends on the code, so after the first operating point each one is held at its
* own voltage through 1 mohm. The complements are held at the level that their
* inverters drive for the code. Held this way every node stays where the circuit
* puts it, and one code step costs about five Newton iterations.
Rhvtop  xdac.vtop hvtop  1e15
Vhvtop  hvtop  0     0
Rhvbot  xdac.vbot hvbot  1e15
Vhvbot  hvbot  0     0
Rhx     xdac.x    hx     1e15
Vhx     hx     0     0
Rhy     xdac.y    hy     1e15
Vhy     hy     0     0
Rha     xdac.a    ha     1e15
Vha     ha     0     0
Rhb     xdac.b    hb     1e15
Vhb     hb     0     0
Rhtail  xdac.tail htail  1e15
Vhtail  htail  0     0
Rhpb    xdac.pb   hpb    1e15
Vhpb    hpb    0     0
Rhgr    xdac.gr   hgr    1e15
Vhgr    hgr    0     0
Rhn1    xdac.n1   hn1    1e15
Vhn1    hn1    0     0
Rhn2    xdac.n2   hn2    1e15
Vhn2    hn2    0     0
Rhn3    xdac.n3   hn3    1e15
Vhn3    hn3    0     0
Rhn4    xdac.n4   hn4    1e15
Vhn4    hn4    0     0
Rhn5    xdac.n5   hn5    1e15
Vhn5    hn5    0     0
Rhn6    xdac.n6   hn6    1e15
Vhn6    hn6    0     0
Rhn7    xdac.n7   hn7    1e15
Vhn7    hn7    0     0
Rhxc    xdac.xc   hxc    1e15
Vhxc    hxc    0     0

Rhd0   xdac.d0b hd0   1m
Bhd0   hd0   0     v = {vdd}*(1 - codebit(v(index), 1  , v(mode)))
Rhd1   xdac.d1b hd1   1m
Bhd1   hd1   0     v = {vdd}*(1 - codebit(v(index), 2  , v(mode)))
Rhd2   xdac.d2b hd2   1m
Bhd2   hd2   0     v = {vdd}*(1 - codebit(v(index), 4  , v(mode)))
Rhd3   xdac.d3b hd3   1m
Bhd3   hd3   0     v = {vdd}*(1 - codebit(v(index), 8  , v(mode)))
Rhd4   xdac.d4b hd4   1m
Bhd4   hd4   0     v = {vdd}*(1 - codebit(v(index), 16 , v(mode)))
Rhd5   xdac.d5b hd5   1m
Bhd5   hd5   0     v = {vdd}*(1 - codebit(v(index), 32 , v(mode)))
Rhd6   xdac.d6b hd6   1m
Bhd6   hd6   0     v = {vdd}*(1 - codebit(v(index), 64 , v(mode)))
Rhd7   xdac.d7b hd7   1m
Bhd7   hd7   0     v = {vdd}*(1 - codebit(v(index), 128, v(mode)))

.control
set num_threads=1
save v(t) i(vr) v(vg) v(code) i(vdd) v(xdac.vtop) v(xdac.vbot) v(xdac.x) v(xdac.y) v(xdac.a) v(xdac.b) v(xdac.tail) v(xdac.pb) v(xdac.gr) v(xdac.n1) v(xdac.n2) v(xdac.n3) v(xdac.n4) v(xdac.n5) v(xdac.n6) v(xdac.n7) v(xdac.xc)

* ------------------------------------------------------------------------------
* Operating point at code 0, then the holds
* ------------------------------------------------------------------------------

op
let dac_current = (-i(vdd) - 10u)*1e6
let top = v(xdac.vtop)
let bottom = v(xdac.vbot)
set op_plot = $curplot
foreach node vtop vbot x y a b tail pb gr n1 n2 n3 n4 n5 n6 n7 xc
  let held = v(xdac.$node)
  set held_value = "$&held"
  alter vh$node dc = $held_value
  alter rh$node = 1m
end

* ------------------------------------------------------------------------------
* DC conductance at every code
* ------------------------------------------------------------------------------

* The sweep runs in Gray order, so one bit changes a step.
dc vindex 0 255 1
let g_sweep = i(vr)/v(t)
let code_sweep = floor(v(code) + 0.5)
let vg_sweep = v(vg)
set sweep_plot = $curplot

setplot const
let g_dc = vector(256)
let vg_code = vector(256)
let n = 0
while n < 256
  let c = {$sweep_plot}.code_sweep[n]
  let g_dc[c] = {$sweep_plot}.g_sweep[n]
  let vg_code[c] = {$sweep_plot}.vg_sweep[n]
  let n = n + 1
end

* ------------------------------------------------------------------------------
* 915 MHz anchors
* ------------------------------------------------------------------------------

* Re(-Y21) at 915 MHz is simulated every 32 codes, and its ratio to the DC
* conductance, which moves by a few tenths of a percent over the range, is
* interpolated between the anchors.
let anchor = vector(9)*32
let anchor[8] = 255
let ratio = vector(9)
alter vmode dc = 1
alter vport dc = 0
let j = 0
while j < 9
  let anchor_now = anchor[j]
  set anchor_code = "$&anchor_now"
  alter vindex dc = $anchor_code
  ac lin 1 915e6 915e6
  let const.ratio[const.j] = real(i(vr)/v(t))/const.g_dc[const.anchor[const.j]]
  setplot const
  let j = j + 1
end

let g_code = vector(256)
let n = 0
while n < 256
  let j = floor(n/32)
  if j > 7
    let j = 7
  end
  let w = (n - anchor[j])/(anchor[j + 1] - anchor[j])
  let g_code[n] = g_dc[n]*((1 - w)*ratio[j] + w*ratio[j + 1])
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Table and figures
* ------------------------------------------------------------------------------

setplot new
let code = vector(256)
let conductance = const.g_code
setscale code
wrdata tuning_codes.txt conductance
setplot const

let r_code0 = 1/g_code[0]
let r_code255 = 1/g_code[255]
let span_ms = (g_code[255] - g_code[0])*1e3
let vg_min = vg_code[0]
let vg_max = vg_code[255]
let ratio_min = ratio[0]
let ratio_max = ratio[0]
let j = 1
while j < 9
  if ratio[j] < ratio_min
    let ratio_min = ratio[j]
  end
  if ratio[j] > ratio_max
    let ratio_max = ratio[j]
  end
  let j = j + 1
end
let vtop = {$op_plot}.top
let vbot = {$op_plot}.bottom
let idd_dac = {$op_plot}.dac_current
echo r_code0_ohm = $&r_code0
echo r_code255_ohm = $&r_code255
echo span_ms = $&span_ms
echo vg_min_v = $&vg_min
echo vg_max_v = $&vg_max
echo vtop_v = $&vtop
echo vbot_v = $&vbot
echo dac_supply_ua = $&idd_dac
echo ac_to_dc_min = $&ratio_min
echo ac_to_dc_max = $&ratio_max
.endc

.end
