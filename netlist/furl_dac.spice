* ------------------------------------------------------------------------------
* furl_dac.spice  ·  8-bit replica-servoed string DAC for the tuning gates
* ------------------------------------------------------------------------------

.subckt furl_dac D7 D6 D5 D4 D3 D2 D1 D0 VOUT IB VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB0  IB   IB   VSS  VSS sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1  PB   IB   VSS  VSS sg13_lv_nmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 5 uA
XMP0  PB   PB   VDD  VDD sg13_lv_pmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* current sources
XMP1  TAIL PB   VDD  VDD sg13_lv_pmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 5 uA tail
XMP2  A    PB   VDD  VDD sg13_lv_pmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 5 uA into the replica
XMP3  B    PB   VDD  VDD sg13_lv_pmos w=2u  l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 5 uA into the reference
XMP4  VTOP PB   VDD  VDD sg13_lv_pmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 10 uA, string plus stage 2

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

* Transmission gates throughout, because with a 1.08 V drive neither lv polarity
* passes 0.55 V at slow_cold, and a tree of single devices fails to converge
* from a cold operating point.
XTREE VBOT VTOP VOUT D0 D0B D1 D1B D2 D2B D3 D3B D4 D4B D5 D5B D6 D6B D7 D7B VDD VSS furl_dac_seg256

* wire load estimate
C_top  VTOP VSS 10f   $ replica gates and string top
C_out  VOUT VSS 30f   $ 300 um of Metal2 to the tuning resistor

.ends

* ------------------------------------------------------------------------------
* Tree cells (transmission gates, on while ON is high)
* ------------------------------------------------------------------------------

.subckt furl_dac_pass IN OUT ON ONB VDD VSS
XMN   IN   ON   OUT  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP   IN   ONB  OUT  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt furl_dac_seg2 LO HI OUT S0 S0B VDD VSS
XR0   LO   MID  VSS rppd w=0.5u l=1.103u b=0   $ 700 ohm
XR1   MID  HI   VSS rppd w=0.5u l=1.103u b=0
XP0   LO   OUT  S0B  S0   VDD VSS furl_dac_pass
XP1   MID  OUT  S0   S0B  VDD VSS furl_dac_pass
.ends

.subckt furl_dac_seg4 LO HI OUT S0 S0B S1 S1B VDD VSS
XL    LO   MID  N0   S0 S0B VDD VSS furl_dac_seg2
XH    MID  HI   N1   S0 S0B VDD VSS furl_dac_seg2
XP0   N0   OUT  S1B  S1   VDD VSS furl_dac_pass
XP1   N1   OUT  S1   S1B  VDD VSS furl_dac_pass
.ends

.subckt furl_dac_seg8 LO HI OUT S0 S0B S1 S1B S2 S2B VDD VSS
XL    LO   MID  N0   S0 S0B S1 S1B VDD VSS furl_dac_seg4
XH    MID  HI   N1   S0 S0B S1 S1B VDD VSS furl_dac_seg4
XP0   N0   OUT  S2B  S2   VDD VSS furl_dac_pass
XP1   N1   OUT  S2   S2B  VDD VSS furl_dac_pass
.ends

.subckt furl_dac_seg16 LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS
XL    LO   MID  N0   S0 S0B S1 S1B S2 S2B VDD VSS furl_dac_seg8
XH    MID  HI   N1   S0 S0B S1 S1B S2 S2B VDD VSS furl_dac_seg8
XP0   N0   OUT  S3B  S3   VDD VSS furl_dac_pass
XP1   N1   OUT  S3   S3B  VDD VSS furl_dac_pass
.ends

.subckt furl_dac_seg32 LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B VDD VSS
XL    LO   MID  N0   S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS furl_dac_seg16
XH    MID  HI   N1   S0 S0B S1 S1B S2 S2B S3 S3B VDD VSS furl_dac_seg16
XP0   N0   OUT  S4B  S4   VDD VSS furl_dac_pass
XP1   N1   OUT  S4   S4B  VDD VSS furl_dac_pass
.ends

.subckt furl_dac_seg64 LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B VDD VSS
XL    LO   MID  N0   S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B VDD VSS furl_dac_seg32
XH    MID  HI   N1   S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B VDD VSS furl_dac_seg32
XP0   N0   OUT  S5B  S5   VDD VSS furl_dac_pass
XP1   N1   OUT  S5   S5B  VDD VSS furl_dac_pass
.ends

.subckt furl_dac_seg128 LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B S6 S6B VDD VSS
XL    LO   MID  N0   S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B VDD VSS furl_dac_seg64
XH    MID  HI   N1   S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B VDD VSS furl_dac_seg64
XP0   N0   OUT  S6B  S6   VDD VSS furl_dac_pass
XP1   N1   OUT  S6   S6B  VDD VSS furl_dac_pass
.ends

* The last tap is one segment below HI, so code 255 sits one LSB below the replica gate.
.subckt furl_dac_seg256 LO HI OUT S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B S6 S6B S7 S7B VDD VSS
XL    LO   MID  N0   S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B S6 S6B VDD VSS furl_dac_seg128
XH    MID  HI   N1   S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B S5 S5B S6 S6B VDD VSS furl_dac_seg128
XP0   N0   OUT  S7B  S7   VDD VSS furl_dac_pass
XP1   N1   OUT  S7   S7B  VDD VSS furl_dac_pass
.ends
