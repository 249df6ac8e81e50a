* ------------------------------------------------------------------------------
* furl_rxamp.spice  ·  common-gate RX amplifier, 1 mA from IREF
* ------------------------------------------------------------------------------

.subckt furl_rxamp IN OUT EN IB VDD VSS

* enable, which opens the only reference path, so every current stops
XMEN IB EN BN VSS sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=0.76u ps=17.36u   $ 16 um keeps it a switch at ss and -40 C

* current sink, 100 x the reference
XMB0 BN BN VSS VSS sg13_lv_nmos w=2u   l=0.5u ng=1   ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS  S  BN VSS VSS sg13_lv_nmos w=200u l=0.5u ng=100 ad=38p as=39.2p pd=38u ps=47.2u   $ 2 um fingers as in the reference, 1 mA under a 0.25 V source
XCN  BN VSS cap_cmim w=36u l=36u   $ 2 pF, the sink's Cgd would otherwise move its own gate and add conductance at S

* off dummies that part the BN and BR rows from VSS inside the sink's diffusion
XMDN BN  VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.38p as=0.38p pd=0.38u ps=0.38u
XMDR BR  VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.38p as=0.38p pd=0.38u ps=0.38u

* PMOS reference leg, 2 x the reference
XMB1 BP BN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=0.76u ps=5.36u
XMP0 BP BP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   $ one bleed finger at 20 uA, the bleed's current density
XCP  BP VDD cap_cmim w=36u l=36u   $ 2 pF, the bleed's Cgd would otherwise move its own gate and load OUT

* bleed, 31 x the leg, so 62 x the reference
* The bleed takes 0.75 mA so that the load carries a fixed 0.25 mA whatever
* the common-gate current does with temperature. The leg runs at twice the
* reference, so that 62 needs only 31 fingers of the leg's own width.
XMBL OUT BP VDD VDD sg13_lv_pmos w=248u l=0.5u ng=31 ad=48.32p as=48.32p pd=20.08u ps=20.08u   $ 62 rather than 75 because its Vsd sits below the reference

* load
XRL VDD OUT VSS rppd w=4u l=23.1u b=0   $ 1.5 kohm, 0.37 V drop keeps the drain at 0.63 V or more at 1.08 V and 105 C

* gate bias replica, 1/100 of the common-gate device
* The replica source has its own wide reference so that it stays saturated
* under the gate bias at 1.08 V. The bleed's reference has too much overdrive.
XMB2 BR  BN  VSS VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 BR  BR  VDD VDD sg13_lv_pmos w=32u  l=0.5u ng=4 ad=6.08p as=8.48p pd=1.52u ps=18.12u   $ 32 um puts its Vdsat near 0.15 V at 105 C
XMP1 VCG BR  VDD VDD sg13_lv_pmos w=32u  l=0.5u ng=4 ad=6.08p as=8.48p pd=1.52u ps=18.12u
XMR  VCG VCG X   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=0.22p as=0.22p pd=1.96u ps=1.96u
XRX  X   VSS VSS rppd w=1u l=66u b=0   $ 21 kohm at 12 uA puts the source, and the sink drain, near 0.27 V
XCG  VCG VSS cap_cmim w=36u l=36u      $ 2 pF holds the gate at RF ground

* common-gate device
XMCG OUT VCG S VSS sg13_lv_nmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=3.04u ps=19.64u   $ 64 um lowers Vgs, which the replica source needs at 1.08 V

* input coupling, 15 pF in two halves under the kit's largest MIM
* The Metal5 plates sit on IN, which keeps their substrate capacitance off S.
XCCA S IN cap_cmim w=70.7u l=70.7u
XCCB S IN cap_cmim w=70.7u l=70.7u

.ends
