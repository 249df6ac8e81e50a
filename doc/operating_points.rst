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
     - 241
     - 33
     - 569
   * - tt
     - amp
     - 241
     - 34
     - 568
   * - slow_hot
     - AZ
     - 241
     - 27
     - 575
   * - slow_hot
     - amp
     - 241
     - 28
     - 574
   * - slow_cold
     - AZ
     - 241
     - 22
     - 580
   * - slow_cold
     - amp
     - 241
     - 24
     - 578
   * - fast_cold
     - AZ
     - 241
     - 44
     - 558
   * - fast_cold
     - amp
     - 241
     - 34
     - 568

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
   * - xrx.x100
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x102
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x104
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x107
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x108
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x109
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x110
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x115
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x116
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x118
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x12
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x122
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x126
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x129
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x13
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x130
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x131
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x133
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x134
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x135
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x136
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x139
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x14
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x140
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x141
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x146
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x15
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x151
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x152
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x154
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x155
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x158
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x16
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x162
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x163
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x166
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x168
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x169
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x17
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x170
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x172
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x174
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x175
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x176
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x179
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x18
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x182
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x185
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x189
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x19
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x192
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x195
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x198
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x199
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x20
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x200
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x201
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x202
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x204
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x205
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x206
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x207
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x208
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x211
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x24
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x25
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x32
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x34
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x37
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x40
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x43
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x44
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x45
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x46
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x47
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x48
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x50
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x53
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x54
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x58
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x6
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x61
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x67
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x69
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x7
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x70
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x72
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x73
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x75
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x78
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x79
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x82
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x83
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x86
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x92
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x93
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x96
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x97
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x98
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xrx.x99
     - 110
     - 110
     - 61
     - 61
     - 96
     - 96
     - 153
     - 153
   * - xdac.xmp4
     - 234
     - 234
     - 63
     - 63
     - 108
     - 108
     - 391
     - 391
   * - xrx.x114
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x161
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x188
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x28
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x33
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x5
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x57
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
   * - xrx.x87
     - 220
     - 220
     - 73
     - 73
     - 99
     - 99
     - 361
     - 361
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
   * - xrx.x0
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x1
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x10
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x101
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x105
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x106
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x111
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x112
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x120
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x127
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x128
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x132
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x137
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x138
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x142
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x143
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x144
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x148
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x150
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x156
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x159
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x160
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x164
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x165
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x167
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x171
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x173
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x183
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x184
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x190
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x191
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x194
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x196
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x209
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x21
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x210
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x26
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x27
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x29
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x3
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x30
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x31
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x35
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x36
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x38
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x51
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x52
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x55
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x56
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x59
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x63
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x65
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x68
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x76
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x8
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x80
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x81
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x84
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x85
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x88
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x9
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
   * - xrx.x95
     - 183
     - 183
     - 219
     - 219
     - 226
     - 226
     - 148
     - 148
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
   * - xrx.x103
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x124
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x145
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x147
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x149
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x180
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x193
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x197
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x22
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x39
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x41
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x42
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x74
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x77
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x90
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xrx.x91
     - 383
     - 383
     - 202
     - 202
     - 328
     - 328
     - 552
     - 552
   * - xdac.xmt
     - 242
     - 242
     - 225
     - 225
     - 381
     - 381
     - 258
     - 258
   * - xrx.x203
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
   * - xrx.x113
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x186
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x187
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x2
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x60
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x62
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x89
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
   * - xrx.x94
     - 276
     - 276
     - 239
     - 239
     - 374
     - 374
     - 288
     - 288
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
   * - xrx.x64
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
   * - xrx.x157
     - 494
     - 494
     - 337
     - 337
     - 363
     - 363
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
   * - xbias.xmp1
     - 567
     - 567
     - 397
     - 397
     - 402
     - 402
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
   * - xrx.x125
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
   * - xrx.x178
     - 641
     - 641
     - 502
     - 502
     - 481
     - 481
     - 794
     - 794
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
