furl-null datasheet
===================

furl-null cancels the transmit carrier that leaks into the receiver of a single-antenna UHF RFID reader. The off-chip autotransformer carries the antenna on its centre tap, and a balance network across its winding (a binary cap bank and a tuning resistor set by a servoed DAC) nulls the carrier at the RX end. A common-gate amplifier terminates the RX end and drives the mixer. After reset, a search state machine trims the cap and DAC codes by comparing held and live detector outputs, and raises DONE.

This first release is judged on the schematic only. No block is drawn yet, the calibration model is not written, and the rows that need them are open (section 5).

1. Pins
-------

The pins of the canceller are listed below. Analog pins carry the carrier; digital pins swing between VSS and VDD.

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - direction
     - range
     - function
   * - TX (T)
     - analog
     - inout
     - 0 V DC, up to 0.45 V peak
     - TX end of the winding, fed from 100 ohm
   * - RX (R)
     - analog
     - inout
     - 0 V DC
     - RX end of the winding, amplifier input
   * - RFOUT
     - analog
     - output
     - 0.63 to 1.0 V DC
     - amplifier drain, to 1 kohm parallel 0.3 pF through a DC block
   * - IREF
     - analog
     - input
     - 10 uA into the pin
     - bias reference
   * - CLK
     - digital
     - input
     - 10 MHz
     - search clock
   * - RST_N, START
     - digital
     - input
     -
     - reset (low), rising edge starts one calibration
   * - DONE, CAP[7:0], DAC[7:0]
     - digital
     - output
     -
     - calibration finished, codes for read-back
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V
     - supply and ground

2. Operating conditions
-----------------------

The canceller is specified from 1.08 to 1.32 V and from -40 to 105 C. Calibration uses a -6 dBm carrier at 866 or 915 MHz. The corners of every run are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 105 C
     - wcs
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

3. Calibration
--------------

START (a synchronised rising edge) clears the codes to cap 0 and DAC 128. A coarse cap search steps by 16 until the detector output rises, and a fine cap search then compares the probe pair c-4 and c+4 in both orders. The DAC is searched the same way from 128 with a probe pair of 32, coarse steps of 16 and fine steps of 1, and a last fine cap search follows. The centre moves only when both orders agree, so comparator offset and hold pedestal make a symmetric dead band rather than a bias. Each decision takes 6 cycles after a code change: 3 with the preamplifier in auto-zero, 1 in which it amplifies and 1 to strobe the latch. A sample takes 2 more. SAMPLE always falls a cycle before a code changes. The worst case is 1270 cycles from START to DONE, against the 2048 that the specification allows (logic bench, Icarus).

4. Performance
--------------

The figures below come from `signoff run signoff/furl.toml` on the schematic at the four corners of section 2, with the specification's limits. The typical column is tt, and the worst corner is the one nearest its limit. No figure comes from an extracted layout or from the model yet.

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - typical
     - worst corner
     - limit
     - status
   * - null_low (MHz)
     - null
     - 757.3
     - 794.8 (fast_cold)
     - ≤ 825
     - met
   * - null_high (MHz)
     - null
     - 1215
     - 1170 (slow_cold)
     - ≥ 985
     - met
   * - gain (dB)
     - gain
     - 6.136
     - 6.066 (fast_cold)
     - ≥ 4
     - met
   * - tx_loss (dB)
     - txloss
     - 3.064
     - 3.098 (fast_cold)
     - ≤ 4.5
     - met
   * - linearity (dB)
     - linearity
     -
     - -5.281 (slow_hot)
     - ≥ -3
     - missed
   * - supply_current (mA)
     - search
     - 1.23
     - 1.23 (tt)
     - ≤ 2
     - met
   * - search_fall (mV)
     - search
     - 52.93
     - 39.96 (fast_cold)
     - ≥ 1
     - met
   * - search_steps (steps)
     - search
     - 4
     - 4 (tt)
     - ≥ 4
     - met
   * - cancel_tt (dB)
     - tune
     - 59.47
     - 59.47 (tt)
     - ≥ 40
     - met
   * - cancel (dB)
     - tune
     - 59.47
     - 55.5 (slow_hot)
     - ≥ 40
     - met
   * - capbank_min (pF)
     - capbank
     - 1.719
     - 1.719 (tt)
     - ≤ 1.8
     - met
   * - capbank_max (pF)
     - capbank
     - 4.896
     - 4.896 (tt)
     - ≥ 4.8
     - met
   * - tuning_low (ohm)
     - tuning
     - 211.5
     - 236.8 (slow_hot)
     - ≤ 258.75
     - met
   * - tuning_high (ohm)
     - tuning
     - 556.1
     - 500.8 (fast_cold)
     - ≥ 431.25
     - met
   * - tuning_step (%)
     - tuning
     - 0.612
     - 0.7116 (slow_cold)
     - ≤ 1
     - met
   * - rx_match (dB)
     - match
     - 13.49
     - 12.07 (fast_cold)
     - ≥ 10
     - met
   * - hold_cap (pF)
     - hold
     - 3.185
     - 2.89 (fast_cold)
     - ≥ 2.5
     - met
   * - comparator_noise (uV rms)
     - comparator
     - 53.46
     - 62.25 (slow_hot)
     - ≤ 100
     - met
   * - comparator_offset (uV sigma, 16 samples)
     - offset
     - 34.35
     - 34.35 (tt)
     - ≤ 150
     - met
   * - servo_stability (deg)
     - servo
     - 77.4
     - 76.26 (fast_cold)
     - ≥ 45
     - met
   * - logic_bench (failures)
     - logic
     - 0
     - 0 (tt)
     - ≤ 0
     - met
   * - logic_reset (outputs)
     - reset
     - 0
     - 0 (tt)
     - ≤ 0
     - met
   * - gain_stretch (dB)
     - gain
     - 6.136
     - 6.066 (fast_cold)
     - ≥ 7
     - missed (stretch)

5. Open items
-------------

Every item still open is listed in signoff/pending with its reason. The rejection, calibration and agreement rows wait for the model, the slack and routing rows for the flow script, and the extracted rows for the drawn core.
