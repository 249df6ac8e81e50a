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

vdd   VDD  0  {vdd}

* ------------------------------------------------------------------------------
* One DAC into its tuning resistor, stepping from one code to another at 200 ns
* ------------------------------------------------------------------------------

.subckt dac_step_case VG VDD from=0 to=0
ib    VDD  IB  10u
rb    VDD  IB  10meg
vb7   D7  0  pwl(0 {vdd*bit(from, 7)} 200n {vdd*bit(from, 7)} 201n {vdd*bit(to, 7)})
vb6   D6  0  pwl(0 {vdd*bit(from, 6)} 200n {vdd*bit(from, 6)} 201n {vdd*bit(to, 6)})
vb5   D5  0  pwl(0 {vdd*bit(from, 5)} 200n {vdd*bit(from, 5)} 201n {vdd*bit(to, 5)})
vb4   D4  0  pwl(0 {vdd*bit(from, 4)} 200n {vdd*bit(from, 4)} 201n {vdd*bit(to, 4)})
vb3   D3  0  pwl(0 {vdd*bit(from, 3)} 200n {vdd*bit(from, 3)} 201n {vdd*bit(to, 3)})
vb2   D2  0  pwl(0 {vdd*bit(from, 2)} 200n {vdd*bit(from, 2)} 201n {vdd*bit(to, 2)})
vb1   D1  0  pwl(0 {vdd*bit(from, 1)} 200n {vdd*bit(from, 1)} 201n {vdd*bit(to, 1)})
vb0   D0  0  pwl(0 {vdd*bit(from, 0)} 200n {vdd*bit(from, 0)} 201n {vdd*bit(to, 0)})
xdac  D7 D6 D5 D4 D3 D2 D1 D0 VG IB VDD 0 furl_dac
xtune T R VG 0 furl_tuning
cvg   VG  0  10f   $ 50 um of Metal2 from the DAC to the tuning gates
rt    T   0  50
rr    R   0  50
.ends

xone  VGO VDD dac_step_case from=135 to=136
xpair VGP VDD dac_step_case from=96 to=160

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
