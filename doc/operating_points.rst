Operating points
================

This file is written by scripts/operating_report.py from the operating bench (schematic, whole canceller
at cap code 100 and DAC code 128, TX at rest), run once at each corner with 'make operating-points'. Do
not edit it by hand. The bench runs one slot of the logic as a transient: the hold tracks the detector
for two cycles and then holds, the preamplifier auto-zeroes for three cycles and amplifies for one. Each
device is read 10 ns before AZ falls (AZ) and 10 ns before the strobe would rise (amp).

The margin is Vds less the saturation voltage that the PSP model reports (vsat). Devices that carry
less than 1 nA are counted as off, and devices with less than 50 mV across them as switches; both are
left out of the table. The counts at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - phase
     - active
     - switch
     - off
   * - tt
     - AZ
     - 50
     - 32
     - 300
   * - tt
     - amp
     - 50
     - 33
     - 299
   * - slow_hot
     - AZ
     - 50
     - 24
     - 308
   * - slow_hot
     - amp
     - 50
     - 25
     - 307
   * - slow_cold
     - AZ
     - 51
     - 18
     - 313
   * - slow_cold
     - amp
     - 51
     - 20
     - 311
   * - fast_cold
     - AZ
     - 50
     - 34
     - 298
   * - fast_cold
     - amp
     - 50
     - 34
     - 298

The margin of every active device, in mV, is listed below. A negative margin means triode.

.. list-table::
   :header-rows: 1

   * - device
     - tt AZ
     - tt amp
     - slow_hot AZ
     - slow_hot amp
     - slow_cold AZ
     - slow_cold amp
     - fast_cold AZ
     - fast_cold amp
   * - xrx.xmen
     - switch
     - switch
     - switch
     - switch
     - 29
     - 29
     - switch
     - switch
   * - xrx.xmp1
     - 57
     - 57
     - -62
     - -62
     - -21
     - -21
     - 191
     - 191
   * - xdac.xmp4
     - 234
     - 234
     - 63
     - 63
     - 108
     - 108
     - 391
     - 391
   * - xrx.xms
     - 164
     - 164
     - 93
     - 93
     - 131
     - 131
     - 214
     - 214
   * - xdac.xmb
     - 139
     - 139
     - 96
     - 96
     - 131
     - 131
     - 171
     - 171
   * - xpre.xmt2
     - 233
     - 233
     - 97
     - 97
     - 110
     - 110
     - 375
     - 375
   * - xdac.xma
     - 139
     - 139
     - 99
     - 99
     - 139
     - 139
     - 169
     - 169
   * - xpre.xn2b
     - 163
     - 126
     - 129
     - 99
     - 249
     - 214
     - 184
     - 136
   * - xpre.xmt1
     - 196
     - 196
     - 103
     - 103
     - 186
     - 186
     - 293
     - 293
   * - xdet.xms
     - 237
     - 237
     - 153
     - 153
     - 124
     - 124
     - 321
     - 321
   * - xpre.xn2a
     - 163
     - 201
     - 129
     - 158
     - 249
     - 284
     - 184
     - 231
   * - xpre.xmb1
     - 179
     - 179
     - 148
     - 148
     - 271
     - 271
     - 196
     - 196
   * - xpre.xmb2
     - 179
     - 179
     - 148
     - 148
     - 271
     - 271
     - 196
     - 196
   * - xdac.xmn2
     - 186
     - 186
     - 150
     - 150
     - 276
     - 276
     - 206
     - 206
   * - xdac.xmn1
     - 186
     - 186
     - 153
     - 153
     - 284
     - 284
     - 204
     - 204
   * - xrx.xmbl
     - 169
     - 169
     - 173
     - 173
     - 193
     - 193
     - 156
     - 156
   * - xdac.xmb0
     - 200
     - 200
     - 175
     - 175
     - 296
     - 296
     - 213
     - 213
   * - xpre.xm1b
     - 210
     - 208
     - 182
     - 180
     - 249
     - 247
     - 208
     - 206
   * - xpre.xmt3
     - 318
     - 318
     - 180
     - 180
     - 284
     - 285
     - 435
     - 435
   * - xpre.xm1a
     - 210
     - 212
     - 182
     - 183
     - 249
     - 251
     - 208
     - 211
   * - xbias.xmn0
     - 213
     - 213
     - 194
     - 194
     - 304
     - 304
     - 220
     - 220
   * - xdet.xmb1
     - 215
     - 215
     - 194
     - 194
     - 304
     - 304
     - 224
     - 224
   * - xdet.xmb2
     - 215
     - 215
     - 194
     - 194
     - 304
     - 304
     - 224
     - 224
   * - xrx.xmcg
     - 326
     - 326
     - 203
     - 203
     - 312
     - 312
     - 465
     - 465
   * - xdac.xmt
     - 242
     - 242
     - 225
     - 225
     - 381
     - 381
     - 258
     - 258
   * - xrx.xmb0
     - 243
     - 243
     - 225
     - 225
     - 346
     - 346
     - 250
     - 250
   * - xbias.xmn1
     - 423
     - 423
     - 232
     - 232
     - 294
     - 294
     - 618
     - 618
   * - xpre.xn1a
     - 352
     - 350
     - 269
     - 267
     - 294
     - 292
     - 446
     - 443
   * - xpre.xn1b
     - 352
     - 354
     - 269
     - 270
     - 294
     - 296
     - 446
     - 448
   * - xbias.xmp1
     - 564
     - 564
     - 388
     - 388
     - 274
     - 274
     - 733
     - 733
   * - xpre.xm2a
     - 346
     - 308
     - 313
     - 283
     - 361
     - 325
     - 372
     - 322
   * - xpre.xmp1
     - 317
     - 317
     - 290
     - 290
     - 407
     - 407
     - 321
     - 321
   * - xpre.xmp2
     - 317
     - 317
     - 290
     - 290
     - 407
     - 407
     - 321
     - 321
   * - xdac.xmp0
     - 320
     - 320
     - 294
     - 294
     - 407
     - 407
     - 324
     - 324
   * - xpre.xm2b
     - 346
     - 384
     - 313
     - 343
     - 361
     - 396
     - 372
     - 420
   * - xrx.xmp0
     - 353
     - 353
     - 333
     - 333
     - 434
     - 434
     - 352
     - 352
   * - xdac.xmp1
     - 458
     - 458
     - 336
     - 336
     - 342
     - 342
     - 592
     - 592
   * - xrx.xmb1
     - 494
     - 494
     - 337
     - 337
     - 364
     - 364
     - 660
     - 660
   * - xbias.xmp0
     - 363
     - 363
     - 354
     - 354
     - 443
     - 443
     - 353
     - 353
   * - xbias.xmp3
     - 567
     - 567
     - 391
     - 391
     - 434
     - 434
     - 741
     - 741
   * - xdac.xmb1
     - 571
     - 571
     - 418
     - 418
     - 431
     - 431
     - 734
     - 734
   * - xpre.xmr1
     - 575
     - 575
     - 420
     - 420
     - 427
     - 427
     - 739
     - 739
   * - xpre.xmr2
     - 575
     - 575
     - 420
     - 420
     - 427
     - 427
     - 739
     - 739
   * - xbias.xmp2
     - 614
     - 614
     - 450
     - 450
     - 466
     - 466
     - 778
     - 778
   * - xrx.xmr
     - 466
     - 466
     - 464
     - 464
     - 555
     - 555
     - 455
     - 455
   * - xbias.xmp4
     - 635
     - 635
     - 475
     - 475
     - 493
     - 493
     - 797
     - 797
   * - xdet.xmf1
     - 664
     - 664
     - 561
     - 561
     - 720
     - 720
     - 754
     - 754
   * - xdet.xmf2
     - 664
     - 664
     - 561
     - 561
     - 720
     - 720
     - 754
     - 754
   * - xdac.xmn3
     - 668
     - 668
     - 666
     - 666
     - 742
     - 742
     - 674
     - 674
   * - xdac.xmp2
     - 948
     - 948
     - 804
     - 804
     - 874
     - 874
     - 1084
     - 1084
   * - xdac.xmp3
     - 948
     - 948
     - 804
     - 804
     - 875
     - 875
     - 1084
     - 1084
