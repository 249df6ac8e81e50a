* ------------------------------------------------------------------------------
* furl_dac.spice  ·  8-bit replica-servoed string DAC for the tuning gates
* ------------------------------------------------------------------------------

.subckt furl_dac D7 D6 D5 D4 D3 D2 D1 D0 VOUT IB VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1  PB   IB   VSS  VSS sg13_lv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 5 uA
XMP0  PB   PB   VDD  VDD sg13_lv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ W/L 8 keeps the string source saturated at slow_hot

* current sources
XMP1  TAIL PB   VDD  VDD sg13_lv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 5 uA tail
XMP2  A    PB   VDD  VDD sg13_lv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 5 uA into the replica
XMP3  B    PB   VDD  VDD sg13_lv_pmos w=4u  l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 5 uA into the reference
XMP4  VTOP PB   VDD  VDD sg13_lv_pmos w=8u  l=0.5u ng=2 as=2.72p ad=1.52p ps=10.72u pd=0.76u   $ 10 uA, string plus stage 2

* ------------------------------------------------------------------------------
* Replica and reference
* ------------------------------------------------------------------------------

* Eight series copies of one 1 um pair finger give 1/40 of the pair conductance.
* Their gates are fed through rppd as the pair's are. The stability bench breaks
* the loop across this resistor, so keep it in series with nothing else.
XRGR  VTOP GR   VSS rppd w=0.5u l=19.42u b=0   $ 10 kohm
XMR1  A    GR   N1   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2  N2   GR   N1   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3  N2   GR   N3   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4  N4   GR   N3   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5  N4   GR   N5   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR6  N6   GR   N5   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR7  N6   GR   N7   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR8  VSS  GR   N7   VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XRREF B    VSS  VSS rppd w=0.5u l=32.06u b=0   $ 16.4 kohm, pair full scale 2.75 mS at typical

* string bottom at the pair threshold
XMT   VBOT VBOT VSS  VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u   $ one pair device

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------

XMA   X    A    TAIL VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMB   Y    B    TAIL VDD sg13_lv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN1  Y    Y    VSS  VSS sg13_lv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2  X    Y    VSS  VSS sg13_lv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3  VTOP X    VSS  VSS sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ two mirror units, drain-induced gain makes up 7.5 uA

* Miller compensation with a series resistor that moves the right-half-plane zero
XCC   VTOP XC   cap_cmim w=16u l=16u   $ 0.38 pF
XRZ   XC   X    VSS rppd w=0.5u l=29.26u b=0   $ 15 kohm

* ------------------------------------------------------------------------------
* String and switch tree
* ------------------------------------------------------------------------------

* complements
XI7P  D7B  D7   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI7N  D7B  D7   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI6P  D6B  D6   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI6N  D6B  D6   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P  D5B  D5   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI5N  D5B  D5   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P  D4B  D4   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N  D4B  D4   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P  D3B  D3   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N  D3B  D3   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P  D2B  D2   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N  D2B  D2   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P  D1B  D1   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N  D1B  D1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI0P  D0B  D0   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0N  D0B  D0   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coarse string, 16 segments of 11.2 kohm
XRC0  VBOT C1   VSS rppd w=0.5u l=21.54u b=0   $ 11.2 kohm, the old 16-unit segment
XRC1  C1   C2   VSS rppd w=0.5u l=21.54u b=0
XRC2  C2   C3   VSS rppd w=0.5u l=21.54u b=0
XRC3  C3   C4   VSS rppd w=0.5u l=21.54u b=0
XRC4  C4   C5   VSS rppd w=0.5u l=21.54u b=0
XRC5  C5   C6   VSS rppd w=0.5u l=21.54u b=0
XRC6  C6   C7   VSS rppd w=0.5u l=21.54u b=0
XRC7  C7   C8   VSS rppd w=0.5u l=21.54u b=0
XRC8  C8   C9   VSS rppd w=0.5u l=21.54u b=0
XRC9  C9   C10  VSS rppd w=0.5u l=21.54u b=0
XRC10 C10  C11  VSS rppd w=0.5u l=21.54u b=0
XRC11 C11  C12  VSS rppd w=0.5u l=21.54u b=0
XRC12 C12  C13  VSS rppd w=0.5u l=21.54u b=0
XRC13 C13  C14  VSS rppd w=0.5u l=21.54u b=0
XRC14 C14  C15  VSS rppd w=0.5u l=21.54u b=0
XRC15 C15  VTOP VSS rppd w=0.5u l=21.54u b=0

* segment select, D7 to D4
* The fine string hangs across the selected segment through these trees. Wide
* gates keep their series drop, which shortens the fine range, near 0.7 %.
XSLO  VBOT C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 FLO
+     D4 D4B D5 D5B D6 D6B D7 D7B VDD VSS furl_dac_tree16 w=2u
XSHI  C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 VTOP FHI
+     D4 D4B D5 D5B D6 D6B D7 D7B VDD VSS furl_dac_tree16 w=2u

* fine string, 16 x 179 kohm across one segment
* At 256 times the segment it shortens the selected segment by 0.4 %, so the
* step at a segment edge stays within 1.25 LSB.
XRF0  FLO  F1   VSS rppd w=0.5u l=344.6u b=0   $ 179 kohm
XRF1  F1   F2   VSS rppd w=0.5u l=344.6u b=0
XRF2  F2   F3   VSS rppd w=0.5u l=344.6u b=0
XRF3  F3   F4   VSS rppd w=0.5u l=344.6u b=0
XRF4  F4   F5   VSS rppd w=0.5u l=344.6u b=0
XRF5  F5   F6   VSS rppd w=0.5u l=344.6u b=0
XRF6  F6   F7   VSS rppd w=0.5u l=344.6u b=0
XRF7  F7   F8   VSS rppd w=0.5u l=344.6u b=0
XRF8  F8   F9   VSS rppd w=0.5u l=344.6u b=0
XRF9  F9   F10  VSS rppd w=0.5u l=344.6u b=0
XRF10 F10  F11  VSS rppd w=0.5u l=344.6u b=0
XRF11 F11  F12  VSS rppd w=0.5u l=344.6u b=0
XRF12 F12  F13  VSS rppd w=0.5u l=344.6u b=0
XRF13 F13  F14  VSS rppd w=0.5u l=344.6u b=0
XRF14 F14  F15  VSS rppd w=0.5u l=344.6u b=0
XRF15 F15  FHI  VSS rppd w=0.5u l=344.6u b=0

* tap select, D3 to D0
XSOUT FLO F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 VOUT
+     D0 D0B D1 D1B D2 D2B D3 D3B VDD VSS furl_dac_tree16 w=0.5u

* wire load estimate
C_top  VTOP VSS 10f   $ replica gates and string top
C_out  VOUT VSS 30f   $ 300 um of Metal2 to the tuning resistor

.ends

* ------------------------------------------------------------------------------
* Tree cells (transmission gates, on while ON is high)
* ------------------------------------------------------------------------------

* Transmission gates throughout, because with a 1.08 V drive neither lv polarity
* passes 0.55 V at slow_cold, and a tree of single devices fails to converge
* from a cold operating point.
.subckt furl_dac_pass IN OUT ON ONB VDD VSS w=0.5u
XMN   IN   ON   OUT  VSS sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u}
XMP   IN   ONB  OUT  VDD sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u}
.ends

.subckt furl_dac_tree16 I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 OUT
+ S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS w=0.5u
XA0  I0  A0  S0B S0 VDD VSS furl_dac_pass w={w}
XA1  I1  A0  S0  S0B VDD VSS furl_dac_pass w={w}
XA2  I2  A1  S0B S0 VDD VSS furl_dac_pass w={w}
XA3  I3  A1  S0  S0B VDD VSS furl_dac_pass w={w}
XA4  I4  A2  S0B S0 VDD VSS furl_dac_pass w={w}
XA5  I5  A2  S0  S0B VDD VSS furl_dac_pass w={w}
XA6  I6  A3  S0B S0 VDD VSS furl_dac_pass w={w}
XA7  I7  A3  S0  S0B VDD VSS furl_dac_pass w={w}
XA8  I8  A4  S0B S0 VDD VSS furl_dac_pass w={w}
XA9  I9  A4  S0  S0B VDD VSS furl_dac_pass w={w}
XA10 I10 A5  S0B S0 VDD VSS furl_dac_pass w={w}
XA11 I11 A5  S0  S0B VDD VSS furl_dac_pass w={w}
XA12 I12 A6  S0B S0 VDD VSS furl_dac_pass w={w}
XA13 I13 A6  S0  S0B VDD VSS furl_dac_pass w={w}
XA14 I14 A7  S0B S0 VDD VSS furl_dac_pass w={w}
XA15 I15 A7  S0  S0B VDD VSS furl_dac_pass w={w}
XB0  A0  B0  S1B S1 VDD VSS furl_dac_pass w={w}
XB1  A1  B0  S1  S1B VDD VSS furl_dac_pass w={w}
XB2  A2  B1  S1B S1 VDD VSS furl_dac_pass w={w}
XB3  A3  B1  S1  S1B VDD VSS furl_dac_pass w={w}
XB4  A4  B2  S1B S1 VDD VSS furl_dac_pass w={w}
XB5  A5  B2  S1  S1B VDD VSS furl_dac_pass w={w}
XB6  A6  B3  S1B S1 VDD VSS furl_dac_pass w={w}
XB7  A7  B3  S1  S1B VDD VSS furl_dac_pass w={w}
XC0  B0  C0  S2B S2 VDD VSS furl_dac_pass w={w}
XC1  B1  C0  S2  S2B VDD VSS furl_dac_pass w={w}
XC2  B2  C1  S2B S2 VDD VSS furl_dac_pass w={w}
XC3  B3  C1  S2  S2B VDD VSS furl_dac_pass w={w}
XD0  C0  OUT S3B S3 VDD VSS furl_dac_pass w={w}
XD1  C1  OUT S3  S3B VDD VSS furl_dac_pass w={w}
.ends
