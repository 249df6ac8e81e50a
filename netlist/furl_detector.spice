* ------------------------------------------------------------------------------
* furl_detector.spice  ·  weak-inversion source-follower envelope detector
* ------------------------------------------------------------------------------

.subckt furl_detector IN OUT IB VDD VSS

* bias diode, two units
XMB1 IB  IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long channel for matching
XMB2 IB  IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* follower sink, one unit, 5 uA
XMS  OUT IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate bias, AC coupled from the drain
* The drain sits 0.4 V under the supply, which put the follower output above the
* preamplifier's input range at 1.2 V and over. The gate now sits at 0.56 VDD.
XCC  IN   G    cap_cmim w=58u l=58u         $ 5 pF, holds kT/C of the gate feed near 29 uV
XRB  BIAS G    VSS rppd w=0.5u l=384u b=0   $ 200 kohm
XRT  VDD  BIAS VSS rppd w=0.5u l=423u b=0   $ 220 kohm
XRD  BIAS VSS  VSS rppd w=0.5u l=538u b=0   $ 280 kohm, 2.4 uA divider
XCB  BIAS VSS  cap_cmim w=30u l=30u         $ 1.35 pF

* follower, bulk on the substrate
XMF1 VDD G OUT VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ W/L 40 in all keeps 5 uA in weak inversion
XMF2 VDD G OUT VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output capacitor
XCO  OUT VSS cap_cmim w=37u l=37u   $ 2.05 pF

* wire load estimate
C_out OUT VSS 15f   $ 60 um of Metal2 to the hold and preamplifier

.ends
