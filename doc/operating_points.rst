Operating points
================

This file is written by scripts/operating_report.py from the operating bench (whole canceller with the cap
bank, tuning resistor and RX amplifier extracted, cap code 100, DAC code 128, TX at rest), run once at each
corner with 'make operating-points'. Do not edit it by hand. The bench runs one slot of the logic as a
transient: the hold tracks the detector for two cycles and then holds, the preamplifier auto-zeroes for three
cycles and amplifies for one. Each device is read 10 ns before AZ falls (AZ) and 10 ns before the strobe would rise (amp). The drawn blocks appear finger by finger, as their extraction gives them.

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
     - 195
     - 31
     - 379
   * - tt
     - amp
     - 195
     - 32
     - 378
   * - slow_hot
     - AZ
     - 195
     - 25
     - 385
   * - slow_hot
     - amp
     - 195
     - 26
     - 384
   * - slow_cold
     - AZ
     - 195
     - 20
     - 390
   * - slow_cold
     - amp
     - 195
     - 22
     - 388
   * - fast_cold
     - AZ
     - 195
     - 57
     - 353
   * - fast_cold
     - amp
     - 195
     - 57
     - 353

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
   * - xdac.xmp4
     - 234
     - 234
     - 63
     - 63
     - 108
     - 108
     - 391
     - 391
   * - xrx.x103
     - 220
     - 220
     - 73
     - 73
     - 100
     - 100
     - 361
     - 361
   * - xrx.x104
     - 220
     - 220
     - 73
     - 73
     - 100
     - 100
     - 361
     - 361
   * - xrx.x127
     - 220
     - 220
     - 73
     - 73
     - 100
     - 100
     - 361
     - 361
   * - xrx.x129
     - 220
     - 220
     - 73
     - 73
     - 100
     - 100
     - 361
     - 361
   * - xrx.x1
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x10
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x100
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x101
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x102
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x108
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x109
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x11
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x112
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x116
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x118
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x119
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x12
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x120
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x122
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x123
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x124
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x125
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x126
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x13
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x130
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x133
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x134
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x136
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x140
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x141
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x142
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x143
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x144
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x146
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x147
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x149
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x15
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x150
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x155
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x156
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x159
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x161
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x162
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x163
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x18
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x19
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x2
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x21
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x22
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x24
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x25
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x27
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x28
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x31
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x32
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x33
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x35
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x37
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x4
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x40
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x41
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x42
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x43
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x44
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x46
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x47
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x5
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x50
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x51
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x55
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x57
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x58
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x59
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x60
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x61
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x62
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x63
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x64
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x65
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x67
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x69
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x7
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x70
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x71
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x74
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x75
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x76
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x77
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x78
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x79
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x8
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x80
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x81
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x82
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x87
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x91
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x92
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x93
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x94
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x95
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x96
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x97
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x98
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
   * - xrx.x99
     - 123
     - 123
     - 75
     - 75
     - 109
     - 109
     - 166
     - 166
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
   * - xrx.x106
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x110
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x111
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x113
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x114
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x131
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x135
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x137
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x138
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x14
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x151
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x157
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x158
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x16
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x160
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x29
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x30
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x34
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x36
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x38
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x48
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x52
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x53
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x6
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x68
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x72
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x84
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x85
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x88
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x89
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x9
     - 194
     - 194
     - 233
     - 233
     - 240
     - 240
     - 159
     - 159
   * - xrx.x105
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x139
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x145
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x17
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x26
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x54
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x56
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
   * - xrx.x90
     - 356
     - 356
     - 173
     - 173
     - 299
     - 299
     - 527
     - 527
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
   * - xdac.xmt
     - 242
     - 242
     - 225
     - 225
     - 381
     - 381
     - 258
     - 258
   * - xrx.x148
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
   * - xrx.x107
     - 277
     - 277
     - 240
     - 240
     - 375
     - 375
     - 290
     - 290
   * - xrx.x128
     - 277
     - 277
     - 240
     - 240
     - 375
     - 375
     - 290
     - 290
   * - xrx.x132
     - 277
     - 277
     - 240
     - 240
     - 375
     - 375
     - 290
     - 290
   * - xrx.x154
     - 277
     - 277
     - 240
     - 240
     - 375
     - 375
     - 290
     - 290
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
   * - xrx.x117
     - 491
     - 491
     - 334
     - 334
     - 361
     - 361
     - 657
     - 657
   * - xrx.x153
     - 491
     - 491
     - 334
     - 334
     - 361
     - 361
     - 657
     - 657
   * - xrx.x66
     - 354
     - 354
     - 334
     - 334
     - 435
     - 435
     - 354
     - 354
   * - xdac.xmp1
     - 458
     - 458
     - 336
     - 336
     - 342
     - 342
     - 592
     - 592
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
   * - xbias.xmp1
     - 567
     - 567
     - 398
     - 398
     - 406
     - 406
     - 735
     - 735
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
   * - xrx.x45
     - 449
     - 449
     - 450
     - 450
     - 542
     - 542
     - 440
     - 440
   * - xbias.xmp2
     - 614
     - 614
     - 450
     - 450
     - 466
     - 466
     - 778
     - 778
   * - xbias.xmp4
     - 635
     - 635
     - 475
     - 475
     - 493
     - 493
     - 797
     - 797
   * - xrx.x3
     - 639
     - 639
     - 500
     - 500
     - 480
     - 480
     - 792
     - 792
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
