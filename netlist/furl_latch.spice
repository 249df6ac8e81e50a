* ------------------------------------------------------------------------------
* furl_latch.spice  ·  StrongARM latch with return-to-zero output
* ------------------------------------------------------------------------------

.subckt furl_latch INP INN CLK DOUT VDD VSS

* tail and input pair
XMT   TAIL  CLK   VSS   VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1   DA    INP   TAIL  VSS   sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ 5 mV sigma, near 10 uV behind the preamplifier
XM2   DB    INN   TAIL  VSS   sg13_lv_nmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled pair
XM3   ON    OP    DA    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4   OP    ON    DB    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5   ON    OP    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6   OP    ON    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
XP1   ON    CLK   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2   OP    CLK   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3   DA    CLK   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4   DB    CLK   VDD   VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output stage, DOUT high while the strobe holds INP winning
* Return to zero, not a set-reset latch: DOUT falls as the strobe falls. A set-reset
* latch has no defined DC state, and a cross-coupled output sensed by the logic's
* input bridge kept the operating point of the whole canceller from converging. The
* logic takes CMP on the edge that ends the strobe, while the decision still stands.
* The second gate of each NAND is tied high, so ON and OP keep their loads.
XN1   DOUT  ON    NS    VSS   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XN2   NS    VDD   VSS   VSS   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XQ1   DOUT  ON    VDD   VDD   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XQ2   DOUT  VDD   VDD   VDD   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XN3   QB    OP    NR    VSS   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XN4   NR    VDD   VSS   VSS   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XQ3   QB    OP    VDD   VDD   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XQ4   QB    VDD   VDD   VDD   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

.ends
