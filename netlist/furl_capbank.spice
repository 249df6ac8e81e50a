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

* fixed part, one each side of the array
XCF1 T R cap_cmim w=16u l=32u     $ the pair sets c_min with the off-state units
XCF2 T R cap_cmim w=16u l=32u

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
* Ron*Cu is 3.0 ps at ss on the 14.4 um fingers (3.3 ps on 3.6 um ones),
* traded against 0.5 pF of junction on R. Bits 5 to 7 are drawn as four-finger
* sections, one under each of their columns. Bits 3 to 6 give their outer
* strips to R and bit 7 keeps them on N, because junction on N raises a bit's
* step.
XM7 R G7 N7 VSS sg13_lv_nmos w=460.8u l=0.13u ng=32 ad=87.55p as=122.11p pd=12.16u ps=247.36u $ eight sections of four 14.4 um fingers
XM6 R G6 N6 VSS sg13_lv_nmos w=230.4u l=0.13u ng=16 ad=61.06p as=43.78p pd=123.68u ps=6.08u   $ four sections of four 14.4 um fingers
XM5 R G5 N5 VSS sg13_lv_nmos w=115.2u l=0.13u ng=8  ad=30.53p as=21.89p pd=61.84u ps=3.04u    $ two sections of four 14.4 um fingers
XM4 R G4 N4 VSS sg13_lv_nmos w=57.6u  l=0.13u ng=4  ad=15.26p as=10.94p pd=30.92u ps=1.52u    $ 14.4 um fingers, four units each
XM3 R G3 N3 VSS sg13_lv_nmos w=28.8u  l=0.13u ng=2  ad=9.79p  as=5.47p  pd=30.16u ps=0.76u    $ 14.4 um fingers, four units each
XM2 R G2 N2 VSS sg13_lv_nmos w=14.4u  l=0.13u ng=1  ad=4.90p  as=4.90p  pd=29.48u ps=29.48u   $ one finger of four units
XM1 R G1 N1 VSS sg13_lv_nmos w=7.2u   l=0.13u ng=1  ad=2.45p  as=2.45p  pd=15.08u ps=15.08u   $ one finger, the whole bit
XM0 R G0 N0 VSS sg13_lv_nmos w=3.6u   l=0.13u ng=1  ad=1.22p  as=1.22p  pd=7.88u  ps=7.88u    $ one finger, the whole bit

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
