* ------------------------------------------------------------------------------
* furl_capbank.spice  ·  8-bit binary cap bank across the hybrid
* ------------------------------------------------------------------------------

* unit groups, built by doubling so each bit is made of repeated units
.subckt furl_capbank_u1 T N
XC1 T N cap_cmim w=2.89u l=2.89u   $ 13.0 fF unit, 12.5 fF step after the off-state coupling
.ends
.subckt furl_capbank_u2 T N
X1 T N furl_capbank_u1
X2 T N furl_capbank_u1
.ends
.subckt furl_capbank_u4 T N
X1 T N furl_capbank_u2
X2 T N furl_capbank_u2
.ends
.subckt furl_capbank_u8 T N
X1 T N furl_capbank_u4
X2 T N furl_capbank_u4
.ends
.subckt furl_capbank_u16 T N
X1 T N furl_capbank_u8
X2 T N furl_capbank_u8
.ends
.subckt furl_capbank_u32 T N
X1 T N furl_capbank_u16
X2 T N furl_capbank_u16
.ends
.subckt furl_capbank_u64 T N
X1 T N furl_capbank_u32
X2 T N furl_capbank_u32
.ends
.subckt furl_capbank_u128 T N
X1 T N furl_capbank_u64
X2 T N furl_capbank_u64
.ends

.subckt furl_capbank T R B7 B6 B5 B4 B3 B2 B1 B0 VSS

* fixed part
XCF T R cap_cmim w=32.45u l=32.45u   $ sets 1.70 pF at code 0 with the off-state units

* units
XU7 T N7 furl_capbank_u128
XU6 T N6 furl_capbank_u64
XU5 T N5 furl_capbank_u32
XU4 T N4 furl_capbank_u16
XU3 T N3 furl_capbank_u8
XU2 T N2 furl_capbank_u4
XU1 T N1 furl_capbank_u2
XU0 T N0 furl_capbank_u1

* switches, 3.6 um of width per unit
* Ron*Cu is 3 ps at ss, traded against 0.5 pF of junction on R.
* The drain with the shared inner diffusions faces R to keep that node light.
XM7 R G7 N7 VSS sg13_lv_nmos w=460.8u l=0.13u ng=128 ad=87.55p as=88.63p pd=48.64u ps=56.44u
XM6 R G6 N6 VSS sg13_lv_nmos w=230.4u l=0.13u ng=64  ad=43.78p as=44.86p pd=24.32u ps=32.12u
XM5 R G5 N5 VSS sg13_lv_nmos w=115.2u l=0.13u ng=32  ad=21.89p as=22.97p pd=12.16u ps=19.96u
XM4 R G4 N4 VSS sg13_lv_nmos w=57.6u  l=0.13u ng=16  ad=10.94p as=12.02p pd=6.08u  ps=13.88u
XM3 R G3 N3 VSS sg13_lv_nmos w=28.8u  l=0.13u ng=8   ad=5.47p  as=6.55p  pd=3.04u  ps=10.84u
XM2 R G2 N2 VSS sg13_lv_nmos w=14.4u  l=0.13u ng=4   ad=2.74p  as=3.82p  pd=1.52u  ps=9.32u
XM1 R G1 N1 VSS sg13_lv_nmos w=7.2u   l=0.13u ng=2   ad=1.37p  as=2.45p  pd=0.76u  ps=8.56u
XM0 R G0 N0 VSS sg13_lv_nmos w=3.6u   l=0.13u ng=1   ad=1.22p  as=1.22p  pd=7.88u  ps=7.88u

* gate feeds
* 5 kohm lets every gate from bit 4 up ride on the signal, which halves the
* off-state overlap coupling and keeps the gate capacitance off R.
XRG7 B7 G7 VSS rppd w=1u l=19.2u b=0
XRG6 B6 G6 VSS rppd w=1u l=19.2u b=0
XRG5 B5 G5 VSS rppd w=1u l=19.2u b=0
XRG4 B4 G4 VSS rppd w=1u l=19.2u b=0
XRG3 B3 G3 VSS rppd w=1u l=19.2u b=0
XRG2 B2 G2 VSS rppd w=1u l=19.2u b=0
XRG1 B1 G1 VSS rppd w=1u l=19.2u b=0
XRG0 B0 G0 VSS rppd w=1u l=19.2u b=0

* switch-node ties
* 100 kohm holds each node at the DC of R without loading the unit at 915 MHz.
XRT7 N7 R VSS rppd w=0.5u l=192u b=0
XRT6 N6 R VSS rppd w=0.5u l=192u b=0
XRT5 N5 R VSS rppd w=0.5u l=192u b=0
XRT4 N4 R VSS rppd w=0.5u l=192u b=0
XRT3 N3 R VSS rppd w=0.5u l=192u b=0
XRT2 N2 R VSS rppd w=0.5u l=192u b=0
XRT1 N1 R VSS rppd w=0.5u l=192u b=0
XRT0 N0 R VSS rppd w=0.5u l=192u b=0

.ends
