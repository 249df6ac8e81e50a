* ------------------------------------------------------------------------------
* frontend.inc  ·  bench parts around the canceller
* ------------------------------------------------------------------------------

* autotransformer, 8.5 nH with ideal coupling, Q of 10, 300 fF
* The loss is a shunt of Q*w*L across the winding, set at the frequency fq.
* It is not taken from hertz, because ngspice then solves the operating
* point again at every AC frequency.
.subckt furl_xfmr T A R fq=915e6
.param lw=8.5n qw=10
L1 T A {lw/4}
L2 A R {lw/4}
K1 L1 L2 1
Cw T R 300f
Rw T R {qw*2*3.14159265358979*lw*fq}
.ends

* mixer load through the DC block
.subckt furl_mixer RFOUT
Cblk RFOUT M 20p
Rmix M 0 1k
Cmix M 0 0.3p
.ends
