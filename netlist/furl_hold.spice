* ------------------------------------------------------------------------------
* furl_hold.spice  ·  detector sample-and-hold with dummy switch
* ------------------------------------------------------------------------------

.subckt furl_hold IN OUT SAMPLE SAMPLE_B VDD VSS

* sample switch
XMS  IN  SAMPLE   OUT VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ 3 kohm settles 5 pF in one cycle

* dummy, half width, shorted on the hold side
XMD  OUT SAMPLE_B OUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold capacitor
XCH  OUT VSS cap_cmim w=45u l=45u   $ 3.0 pF, 2.7 pF at the low cap corner

* wire load estimate
C_out OUT VSS 10f   $ 40 um of Metal2 to the preamplifier

.ends
