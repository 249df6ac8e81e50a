furl-null DAC step into the tuning gates
* ------------------------------------------------------------------------------
* dac_step.sp  ·  DAC settling after a code change
* ------------------------------------------------------------------------------
*
* Two DACs, each driving its own tuning resistor with T and R at their DC, take a
* code step at 200 ns: one code (135 to 136, a segment of the fine string) and the
* fine search's probe pair (96 to 160). The residual is what is left of each step
* at the end of auto-zero (300 ns after the code moves) and at the strobe (500 ns).

.option method=gear reltol=1e-4

.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.param one_from = 135  one_to = 136
.param pair_from = 96  pair_to = 160

vdd   VDD  0  {vdd}

* ------------------------------------------------------------------------------
* One-code step
* ------------------------------------------------------------------------------

ibo   VDD  IBO  10u
rbo   VDD  IBO  10meg
vo7   O7  0  pwl(0 {vdd*bit(one_from, 7)} 200n {vdd*bit(one_from, 7)} 201n {vdd*bit(one_to, 7)})
vo6   O6  0  pwl(0 {vdd*bit(one_from, 6)} 200n {vdd*bit(one_from, 6)} 201n {vdd*bit(one_to, 6)})
vo5   O5  0  pwl(0 {vdd*bit(one_from, 5)} 200n {vdd*bit(one_from, 5)} 201n {vdd*bit(one_to, 5)})
vo4   O4  0  pwl(0 {vdd*bit(one_from, 4)} 200n {vdd*bit(one_from, 4)} 201n {vdd*bit(one_to, 4)})
vo3   O3  0  pwl(0 {vdd*bit(one_from, 3)} 200n {vdd*bit(one_from, 3)} 201n {vdd*bit(one_to, 3)})
vo2   O2  0  pwl(0 {vdd*bit(one_from, 2)} 200n {vdd*bit(one_from, 2)} 201n {vdd*bit(one_to, 2)})
vo1   O1  0  pwl(0 {vdd*bit(one_from, 1)} 200n {vdd*bit(one_from, 1)} 201n {vdd*bit(one_to, 1)})
vo0   O0  0  pwl(0 {vdd*bit(one_from, 0)} 200n {vdd*bit(one_from, 0)} 201n {vdd*bit(one_to, 0)})
xdaco O7 O6 O5 O4 O3 O2 O1 O0 VGO IBO VDD 0 furl_dac
xtuno TO RO VGO 0 furl_tuning
cvgo  VGO  0  10f   $ 50 um of Metal2 from the DAC to the tuning gates
rto   TO   0  50
rro   RO   0  50

* ------------------------------------------------------------------------------
* Probe-pair step
* ------------------------------------------------------------------------------

ibp   VDD  IBP  10u
rbp   VDD  IBP  10meg
vp7   P7  0  pwl(0 {vdd*bit(pair_from, 7)} 200n {vdd*bit(pair_from, 7)} 201n {vdd*bit(pair_to, 7)})
vp6   P6  0  pwl(0 {vdd*bit(pair_from, 6)} 200n {vdd*bit(pair_from, 6)} 201n {vdd*bit(pair_to, 6)})
vp5   P5  0  pwl(0 {vdd*bit(pair_from, 5)} 200n {vdd*bit(pair_from, 5)} 201n {vdd*bit(pair_to, 5)})
vp4   P4  0  pwl(0 {vdd*bit(pair_from, 4)} 200n {vdd*bit(pair_from, 4)} 201n {vdd*bit(pair_to, 4)})
vp3   P3  0  pwl(0 {vdd*bit(pair_from, 3)} 200n {vdd*bit(pair_from, 3)} 201n {vdd*bit(pair_to, 3)})
vp2   P2  0  pwl(0 {vdd*bit(pair_from, 2)} 200n {vdd*bit(pair_from, 2)} 201n {vdd*bit(pair_to, 2)})
vp1   P1  0  pwl(0 {vdd*bit(pair_from, 1)} 200n {vdd*bit(pair_from, 1)} 201n {vdd*bit(pair_to, 1)})
vp0   P0  0  pwl(0 {vdd*bit(pair_from, 0)} 200n {vdd*bit(pair_from, 0)} 201n {vdd*bit(pair_to, 0)})
xdacp P7 P6 P5 P4 P3 P2 P1 P0 VGP IBP VDD 0 furl_dac
xtunp TP RP VGP 0 furl_tuning
cvgp  VGP  0  10f
rtp   TP   0  50
rrp   RP   0  50

.control
set num_threads=1
save v(VGO) v(VGP)
tran 1n 6u

foreach case o p
  meas tran before_$case find v(VG{$case}) at=199n
  meas tran after_$case find v(VG{$case}) at=5.9u
  meas tran az_$case find v(VG{$case}) at=500n
  meas tran strobe_$case find v(VG{$case}) at=700n
end

* residual of each step in percent, at the end of auto-zero and at the strobe
let one_step_mv = (after_o - before_o) * 1e3
let one_az_pct = (az_o - after_o) / (after_o - before_o) * 100
let one_strobe_pct = (strobe_o - after_o) / (after_o - before_o) * 100
let pair_step_mv = (after_p - before_p) * 1e3
let pair_az_pct = (az_p - after_p) / (after_p - before_p) * 100
let pair_strobe_pct = (strobe_p - after_p) / (after_p - before_p) * 100
echo "one_step_mv = $&one_step_mv"
echo "one_az_pct = $&one_az_pct"
echo "one_strobe_pct = $&one_strobe_pct"
echo "pair_step_mv = $&pair_step_mv"
echo "pair_az_pct = $&pair_az_pct"
echo "pair_strobe_pct = $&pair_strobe_pct"
.endc
.end
