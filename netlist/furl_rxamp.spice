* ------------------------------------------------------------------------------
* furl_rxamp.spice  ·  common-gate RX amplifier, 1 mA from IREF
* ------------------------------------------------------------------------------

.subckt furl_rxamp IN OUT EN IB VDD VSS

* enable
XMEN IB EN BN VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p ps=8.68u pd=8.68u    $ opens the only reference path, so every current stops

* current sink, 100 x the reference
XMB0 BN BN VSS VSS sg13_lv_nmos w=2u   l=0.5u ng=1   ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS  S  BN VSS VSS sg13_lv_nmos w=200u l=0.5u ng=100 ad=38p as=38.6p pd=38u ps=42.6u   $ 2 um fingers as in the reference, 1 mA under a 0.25 V source

* PMOS reference leg
XMB1 BP BN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP0 BP BP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bleed, 56 x the reference
* The bleed takes 0.6 mA so that the load carries a fixed 0.4 mA whatever
* the common-gate current does with temperature.
XMBL OUT BP VDD VDD sg13_lv_pmos w=224u l=0.5u ng=56 ad=42.6p as=43.8p pd=21.3u ps=29.9u   $ 56 rather than 60 because its Vsd sits below the reference

* load
XRL VDD OUT VSS rppd w=4u l=15.4u b=0   $ 1 kohm, 0.4 V drop keeps the drain at 0.63 V or more at 1.08 V and 105 C

* gate bias replica, 1/100 of the common-gate device
XMP1 VCG BP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR  VCG VCG X VSS sg13_lv_nmos w=0.48u l=0.13u ng=1 ad=0.16p as=0.16p pd=1.64u ps=1.64u
XRX  X VSS VSS rppd w=1u l=96u b=0    $ 25 kohm at 10 uA puts the source, and the sink drain, at 0.25 V
XCG  VCG VSS cap_cmim w=36u l=36u     $ 2 pF holds the gate at RF ground

* common-gate device
XMCG OUT VCG S VSS sg13_lv_nmos w=48u l=0.13u ng=12 ad=9.12p as=10.3p pd=4.56u ps=13.2u   $ gm near 10 mS at 1 mA for a 100 ohm input, least Cgs

* input coupling
XCC IN S cap_cmim w=81u l=81u   $ 9.8 pF, 18 ohm in series at 915 MHz

* wire load estimate
C_s   S   VSS 15f   $ 50 um of Metal3 from the coupling cap
C_out OUT VSS 25f   $ 100 um of Metal4 to the detector and RFOUT

.ends
