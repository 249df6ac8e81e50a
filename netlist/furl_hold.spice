* ------------------------------------------------------------------------------
* furl_hold.spice  ·  detector sample-and-hold with dummy switch
* ------------------------------------------------------------------------------

.subckt furl_hold IN OUT SAMPLE SAMPLE_B VDD VSS

* sample switch
XMS  IN  SAMPLE   OUT VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u   $ a one-cycle sample then misses 10 % of a step or less at slow_hot

* dummy, half width, shorted on the hold side
XMD  OUT SAMPLE_B OUT VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* hold capacitor
XCH  OUT VSS cap_cmim w=45u l=45u   $ 3.0 pF, 2.7 pF at the low cap corner

* wire load estimate
C_out OUT VSS 10f   $ 40 um of Metal2 to the preamplifier

.ends
