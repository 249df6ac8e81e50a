* capbank.sp  ·  cap-bank two-port capacitance at codes 0 and 255

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=0

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* two-port at 915 MHz, R held at AC ground
Vt T 0 dc 0 ac 1
Vr R 0 dc 0

* bit drivers as in the canceller
Vb7 D7 0 {vdd*floor(code/128)}
Vb6 D6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vb5 D5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 D4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 D3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 D2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 D1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 D0 0 {vdd*(code-2*floor(code/2))}
XD7 B7 D7 VDD VSS sg13g2_buf_4
XD6 B6 D6 VDD VSS sg13g2_buf_4
XD5 B5 D5 VDD VSS sg13g2_buf_2
XD4 B4 D4 VDD VSS sg13g2_buf_2
XD3 B3 D3 VDD VSS sg13g2_buf_1
XD2 B2 D2 VDD VSS sg13g2_buf_1
XD1 B1 D1 VDD VSS sg13g2_buf_1
XD0 B0 D0 VDD VSS sg13g2_buf_1

Xbank T R B7 B6 B5 B4 B3 B2 B1 B0 VSS furl_capbank

.control
set num_threads=1
alterparam code=0
reset
ac lin 1 915e6 915e6
let c_min_pf = imag(i(Vr))/(2*pi*915e6)*1e12
let t_shunt_pf = imag(-i(Vt))/(2*pi*915e6)*1e12 - c_min_pf
echo "c_min_pf = $&c_min_pf"
echo "t_shunt_min_pf = $&t_shunt_pf"
alterparam code=255
reset
ac lin 1 915e6 915e6
let c_max_pf = imag(i(Vr))/(2*pi*915e6)*1e12
let g_sw_us = real(i(Vr))*1e6
echo "c_max_pf = $&c_max_pf"
echo "g_sw_max_us = $&g_sw_us"
.endc
.end
