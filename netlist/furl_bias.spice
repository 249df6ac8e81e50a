* ------------------------------------------------------------------------------
* furl_bias.spice  ·  10 uA reference mirrors for every block
* ------------------------------------------------------------------------------

.subckt furl_bias IREF IB_RX IB_DAC IB_DET IB_PRE VDD VSS

* reference input
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=0.76u ps=6.72u   $ long channel for matching, Vgs near 0.55 V
XMN1 PG   IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=0.76u ps=6.72u

* PMOS reference
XMP0 PG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=0.76u ps=10.72u     $ 0.35 V of overdrive leaves headroom at 1.08 V

* outputs, one 10 uA source each
XMP1 IB_RX  PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=0.76u ps=10.72u
XMP2 IB_DAC PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=0.76u ps=10.72u
XMP3 IB_DET PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=0.76u ps=10.72u
XMP4 IB_PRE PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=0.76u ps=10.72u

.ends
