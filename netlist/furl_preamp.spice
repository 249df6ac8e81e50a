* ------------------------------------------------------------------------------
* furl_preamp.spice  ·  auto-zeroed two-stage comparator preamplifier
* ------------------------------------------------------------------------------

.subckt furl_preamp INP INN OUTP OUTN AZ AZ_B IB VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias diode, two 5 uA units
XMB1  IB    IB    VSS   VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ long channel for matching
XMB2  IB    IB    VSS   VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS reference, 10 uA
XMR1  PB    IB    VSS   VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR2  PB    IB    VSS   VSS   sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1  PB    PB    VDD   VDD   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ W/L 10 keeps the tails saturated at 0.15 V
XMP2  PB    PB    VDD   VDD   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tails
XMT1  T1    PB    VDD   VDD   sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u    $ 40 uA
XMT2  T2    PB    VDD   VDD   sg13_lv_pmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u      $ 25 uA

* reset levels, 5 uA through the string
XMT3  VB3   PB    VDD   VDD   sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRB3  VB3   VB2   VSS   rppd w=0.5u l=117u b=0   $ VB3 near 0.65 V, the latch input level
XRB2  VB2   VSS   VSS   rppd w=0.5u l=117u b=0   $ VB2 near 0.33 V, the stage-2 input level
XCB3  VB3   VSS   cap_cmim w=20u l=20u
XCB2  VB2   VSS   cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------

* During AZ the live gate is taken off INP and put on the held input, so both gates
* sit on the hold and no switch ever joins the hold to the live detector. The live
* side is driven by the detector and recovers from its own switch charge. These
* sizes set the systematic offset (hold charge) against the switch noise.
XSP   GP    AZ_B  INP   VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSA   GP    AZ    INN   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Stage 1, gain about 15
* ------------------------------------------------------------------------------

XM1A  D1A   GP    T1    T1    sg13_lv_pmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u   $ weak inversion for gm/Id near 20
XM1B  D1B   INN   T1    T1    sg13_lv_pmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* load: rppd with an NMOS bleed that carries three quarters of the current
* The bleed is three fingers of the bias unit's width. Narrow devices carry less in
* weak inversion here, so a wider finger took 30 % more than its ratio and starved the rppd.
XR1A  D1A   VSS   VSS   rppd w=0.5u l=147u b=0   $ 75 kohm, output level near 0.38 V
XR1B  D1B   VSS   VSS   rppd w=0.5u l=147u b=0
XN1A  D1A   IB    VSS   VSS   sg13_lv_nmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=9.44u pd=9.44u
XN1B  D1B   IB    VSS   VSS   sg13_lv_nmos w=12u l=2u ng=3 as=2.88p ad=2.88p ps=9.44u pd=9.44u
XC1D  D1A   D1B   cap_cmim w=6u l=6u   $ band limit, settles to 1 % in one cycle

* offset storage
XC1A  D1A   X2A   cap_cmim w=30u l=30u   $ 1.35 pF, kT/C over the stage-1 gain
XC1B  D1B   X2B   cap_cmim w=30u l=30u
XS2A  X2A   AZ    VB2   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2B  X2B   AZ    VB2   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Stage 2, gain about 35
* ------------------------------------------------------------------------------

XM2A  D2A   X2A   T2    T2    sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ small gate, little Miller load on the storage caps
XM2B  D2B   X2B   T2    T2    sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* NMOS load, common mode set through the rppd pair
* No cascode: the PMOS pair's own output resistance sets the gain with the rppd,
* and a cascode left the loads short of saturation at 1.08 V.
XN2A  D2A   CM2   VSS   VSS   sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2B  D2B   CM2   VSS   VSS   sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR2A  D2A   CM2   VSS   rppd w=0.5u l=1000u b=0   $ 510 kohm sets the differential gain
XR2B  D2B   CM2   VSS   rppd w=0.5u l=1000u b=0
XC2D  D2A   D2B   cap_cmim w=4u l=4u

* offset storage
XC2A  D2A   OUTP  cap_cmim w=8.2u l=8.2u   $ 100 fF, five times the latch input
XC2B  D2B   OUTN  cap_cmim w=8.2u l=8.2u
XS3A  OUTP  AZ    VB3   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3B  OUTN  AZ    VB3   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3C  OUTP  AZ_B  VB3   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3D  OUTN  AZ_B  VB3   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimate
C_outp OUTP VSS 5f   $ 20 um of Metal2 to the latch
C_outn OUTN VSS 5f

.ends
