Operating points
================

This file is written by scripts/operating_report.py from the operating bench (schematic, whole canceller
at cap code 100 and DAC code 128, preamplifier in auto-zero, TX at rest), run once at each corner with
'make operating-points'. Do not edit it by hand.

The margin is Vds less the saturation voltage that the PSP model reports (vsat). Devices that carry
less than 1 nA are counted as off, and devices with less than 50 mV across them as switches; both are
left out of the table. The counts at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - active
     - switch
     - off
   * - tt
     - 54
     - 29
     - 303
   * - slow_hot
     - 54
     - 22
     - 310
   * - slow_cold
     - 52
     - 19
     - 315
   * - fast_cold
     - 54
     - 31
     - 301

The margin of every active device, in mV, is listed below. A negative margin means triode.

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - xrx.xmen
     - switch
     - switch
     - 29
     - switch
   * - xpre.xn1a
     - -101
     - -146
     - switch
     - -9
   * - xpre.xn1b
     - -101
     - -146
     - switch
     - -9
   * - xpre.xmt1
     - -92
     - -121
     - switch
     - -39
   * - xrx.xmp1
     - 57
     - -62
     - -21
     - 191
   * - xpre.xn2a
     - -10
     - -13
     - -16
     - -8
   * - xpre.xn2b
     - -10
     - -13
     - -16
     - -8
   * - xpre.xk2a
     - 46
     - -12
     - 169
     - 85
   * - xpre.xk2b
     - 46
     - -12
     - 169
     - 85
   * - xdac.xmp4
     - 169
     - -6
     - 56
     - 329
   * - xdac.xmb
     - 135
     - 92
     - 126
     - 165
   * - xrx.xms
     - 164
     - 93
     - 131
     - 214
   * - xdac.xma
     - 139
     - 102
     - 136
     - 167
   * - xpre.xmt2
     - 254
     - 115
     - 123
     - 401
   * - xdet.xms
     - 237
     - 153
     - 124
     - 321
   * - xdac.xmn2
     - 180
     - 141
     - 273
     - 200
   * - xdac.xmn1
     - 183
     - 150
     - 282
     - 202
   * - xrx.xmbl
     - 169
     - 173
     - 193
     - 156
   * - xdac.xmb0
     - 200
     - 175
     - 296
     - 213
   * - xbias.xmn0
     - 213
     - 194
     - 304
     - 220
   * - xdet.xmb1
     - 215
     - 194
     - 304
     - 224
   * - xdet.xmb2
     - 215
     - 194
     - 304
     - 224
   * - xpre.xmb1
     - 215
     - 194
     - 304
     - 224
   * - xpre.xmb2
     - 215
     - 194
     - 304
     - 224
   * - xrx.xmcg
     - 326
     - 203
     - 312
     - 465
   * - xpre.xmt3
     - 354
     - 210
     - 307
     - 478
   * - xpre.xmc
     - 239
     - 222
     - 319
     - 246
   * - xdac.xmt
     - 242
     - 224
     - 381
     - 258
   * - xrx.xmb0
     - 243
     - 225
     - 346
     - 250
   * - xbias.xmn1
     - 423
     - 232
     - 294
     - 618
   * - xdac.xmp1
     - 397
     - 271
     - 293
     - 533
   * - xbias.xmp1
     - 564
     - 388
     - 274
     - 733
   * - xdac.xmb1
     - 456
     - 287
     - 342
     - 632
   * - xpre.xmp1
     - 314
     - 288
     - 406
     - 319
   * - xpre.xmp2
     - 314
     - 288
     - 406
     - 319
   * - xpre.xm2a
     - 325
     - 294
     - 342
     - 346
   * - xpre.xm2b
     - 325
     - 294
     - 342
     - 346
   * - xrx.xmp0
     - 353
     - 333
     - 434
     - 352
   * - xrx.xmb1
     - 494
     - 337
     - 364
     - 660
   * - xdac.xmp0
     - 365
     - 352
     - 440
     - 358
   * - xbias.xmp0
     - 363
     - 354
     - 443
     - 353
   * - xpre.xmr1
     - 547
     - 386
     - 403
     - 717
   * - xpre.xmr2
     - 547
     - 386
     - 403
     - 717
   * - xbias.xmp3
     - 567
     - 391
     - 434
     - 741
   * - xbias.xmp4
     - 567
     - 391
     - 434
     - 741
   * - xpre.xmt4
     - 580
     - 406
     - 460
     - 750
   * - xbias.xmp2
     - 614
     - 450
     - 466
     - 778
   * - xrx.xmr
     - 466
     - 464
     - 555
     - 455
   * - xdet.xmf1
     - 664
     - 561
     - 720
     - 754
   * - xdet.xmf2
     - 664
     - 561
     - 720
     - 754
   * - xdac.xmn3
     - 666
     - 665
     - 740
     - 672
   * - xdac.xmp2
     - 885
     - 737
     - 825
     - 1024
   * - xdac.xmp3
     - 885
     - 738
     - 825
     - 1024
   * - xpre.xm1a
     - 920
     - 782
     - 980
     - 969
   * - xpre.xm1b
     - 920
     - 782
     - 980
     - 969
