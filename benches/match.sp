* match.sp  ·  RX amplifier input match against 100 ohm at 915 MHz

.include netlist/furl_bias.spice
.include netlist/furl_detector.spice
.include benches/frontend.inc

* supplies and reference
Vdd  VDD 0 {vdd}
Vss  VSS 0 0
Iref 0 IREF 10u
Rref IREF 0 10Meg
Xbias IREF IB_RX IB_DAC IB_DET IB_PRE VDD VSS furl_bias
Vdac IB_DAC 0 0.5
Vpre IB_PRE 0 0.5

* 100 ohm port into the amplifier, detector and mixer as its load
Vport PS 0 dc 0 ac 1
Rport PS IN 100
Xrx   IN RFOUT VDD IB_RX VDD VSS furl_rxamp
Xdet  RFOUT DET IB_DET VDD VSS furl_detector
Xmix  RFOUT furl_mixer
C_rf  RFOUT VSS 30f
C_out RFOUT VSS 25f   $ 100 um of Metal4 from the amplifier to the detector and RFOUT

.control
set num_threads=1
ac lin 1 915e6 915e6
let zin = v(IN)/((v(PS)-v(IN))/100)
let gamma = (zin-100)/(zin+100)
let return_loss_db = -db(gamma)
let zin_re = real(zin)
let zin_im = imag(zin)
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
echo "return_loss_db = $&return_loss_db"
.endc
.end
