* ------------------------------------------------------------------------------
* furl_canceller.spice  ·  furl-null analog top with its logic drivers
* ------------------------------------------------------------------------------

.subckt furl_canceller T R RFOUT IREF
+ CAP7 CAP6 CAP5 CAP4 CAP3 CAP2 CAP1 CAP0
+ DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ SAMPLE AZ STROBE DOUT VDD VSS

* reference mirrors
Xbias IREF IB_RX IB_DAC IB_DET IB_PRE VDD VSS furl_bias

* balance network
Xbank T R B7 B6 B5 B4 B3 B2 B1 B0 VSS furl_capbank
Xdac  D7 D6 D5 D4 D3 D2 D1 D0 VG IB_DAC VDD VSS furl_dac
Xtune T R VG VSS furl_tuning

* receive path
Xen   EN VDD VSS sg13g2_tiehi
Xrx   R RFOUT EN IB_RX VDD VSS furl_rxamp
Xdet  RFOUT DET IB_DET VDD VSS furl_detector
Xhold DET HELD SMP SMP_B VDD VSS furl_hold
Xpre  DET HELD PRE_P PRE_N AZI AZI_B IB_PRE VDD VSS furl_preamp
Xlat  PRE_P PRE_N STB DQ VDD VSS furl_latch

* cap bank drivers, sized to the switch gates behind 5 kohm
XBC7 B7 CAP7 VDD VSS sg13g2_buf_4
XBC6 B6 CAP6 VDD VSS sg13g2_buf_4
XBC5 B5 CAP5 VDD VSS sg13g2_buf_2
XBC4 B4 CAP4 VDD VSS sg13g2_buf_2
XBC3 B3 CAP3 VDD VSS sg13g2_buf_1
XBC2 B2 CAP2 VDD VSS sg13g2_buf_1
XBC1 B1 CAP1 VDD VSS sg13g2_buf_1
XBC0 B0 CAP0 VDD VSS sg13g2_buf_1

* DAC code drivers
XBD7 D7 DAC7 VDD VSS sg13g2_buf_1
XBD6 D6 DAC6 VDD VSS sg13g2_buf_1
XBD5 D5 DAC5 VDD VSS sg13g2_buf_1
XBD4 D4 DAC4 VDD VSS sg13g2_buf_1
XBD3 D3 DAC3 VDD VSS sg13g2_buf_1
XBD2 D2 DAC2 VDD VSS sg13g2_buf_1
XBD1 D1 DAC1 VDD VSS sg13g2_buf_1
XBD0 D0 DAC0 VDD VSS sg13g2_buf_1

* phase drivers
XBS  SMP   SAMPLE VDD VSS sg13g2_buf_1
XIS  SMP_B SAMPLE VDD VSS sg13g2_inv_1
XBA  AZI   AZ     VDD VSS sg13g2_buf_1
XIA  AZI_B AZ     VDD VSS sg13g2_inv_1
XBT  STB   STROBE VDD VSS sg13g2_buf_2
XBO  DOUT  DQ     VDD VSS sg13g2_buf_1

* wire load estimate
C_t       T     VSS 60f   $ 250 um of Metal5 from the pad to the bank and tuning pair
C_r       R     VSS 60f   $ 250 um of Metal5 from the pad to the bank, tuning pair and amplifier
C_rfout   RFOUT VSS 30f   $ 120 um of Metal4 to the mixer
C_vg      VG    VSS 10f   $ 50 um of Metal2 from the DAC to the tuning gates
C_tune_t  T     VSS 6f    $ 40 um of Metal3 from the tuning resistor to the winding end
C_tune_r  R     VSS 6f    $ 40 um of Metal3 from the tuning resistor to the winding end
C_tune_tr T     R   2f    $ side coupling of the two tuning feeds
C_rxout   RFOUT VSS 25f   $ 100 um of Metal4 from the amplifier to the detector and RFOUT

.ends
