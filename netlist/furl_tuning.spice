* ------------------------------------------------------------------------------
* furl_tuning.spice  ·  tuning resistor across the winding
* ------------------------------------------------------------------------------

.subckt furl_tuning T R VG VSS

* fixed shunt
XRF   T   R   VSS rppd w=2u   l=4.065u b=0   $ 560 ohm at typical, 2 um wide for the carrier current, length on the 5 nm grid

* triode pair
XM1   T   G1  MID VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u   $ 2.43 mS pair at slow_hot below a 0.85 V gate
XM2   R   G2  MID VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* gate bootstrap
XRG1  VG  G1  VSS rppd w=0.5u l=98.19u b=0   $ 50 kohm, seven times the gate reactance at 915 MHz
XRG2  VG  G2  VSS rppd w=0.5u l=98.19u b=0

* winding DC tie
XRT   R   VSS VSS rppd w=0.5u l=39.11u b=0   $ 20 kohm

.ends
