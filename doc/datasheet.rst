furl-null datasheet
===================

furl-null cancels the transmit carrier that leaks into the receiver of a single-antenna UHF RFID reader. The off-chip autotransformer carries the antenna on its centre tap, and a balance network across its winding (a binary cap bank and a tuning resistor set by a servoed DAC) nulls the carrier at the RX end. A common-gate amplifier terminates the RX end and drives the mixer. After reset, a search state machine trims the cap and DAC codes by comparing held and live detector outputs, and raises DONE.

The cap bank, the tuning resistor and the RX amplifier are drawn, and every bench that holds them simulates them extracted. The calibration model is not written, and the rows that need it are open (section 5).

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

The figures below come from `signoff run signoff/furl.toml` at the four corners of section 2, in the CI run of the README, with the specification's limits. The source column says whether the bench simulates the extracted core (the cap bank, the tuning resistor and the RX amplifier from their layouts, the other blocks from their schematics) or the schematic alone. The typical column is tt, and the worst corner is the one nearest its limit. search_fall has no figure at slow_cold, where the search stopped after one step, so its figures at the other corners are read from the run's logs. No figure comes from the model yet.

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - source
     - typical
     - worst corner
     - limit
     - status
   * - null_low (MHz)
     - null
     - extracted core
     - 748.3
     - 784.4 (fast_cold)
     - ≤ 825
     - met
   * - null_high (MHz)
     - null
     - extracted core
     - 1195
     - 1151 (slow_cold)
     - ≥ 985
     - met
   * - gain (dB)
     - gain
     - extracted core
     - 6.317
     - 6.025 (slow_hot)
     - ≥ 4
     - met
   * - tx_loss (dB)
     - txloss
     - extracted core
     - 3.243
     - 3.297 (slow_cold)
     - ≤ 4.5
     - met
   * - linearity (dB)
     - linearity
     - extracted core
     - 
     - -10.05 (slow_hot)
     - ≥ -3
     - missed
   * - supply_current (mA)
     - search
     - extracted core
     - 1.228
     - 1.228 (tt)
     - ≤ 2
     - met
   * - search_fall (mV)
     - search
     - extracted core
     - 72.67
     - no figure (slow_cold), 54.47 (fast_cold) of the other three
     - ≥ 1
     - missed
   * - search_steps (steps)
     - search
     - extracted core
     - 4
     - 1 (slow_cold)
     - ≥ 4
     - missed
   * - cancel_tt (dB)
     - tune
     - extracted core
     - 71.52
     - 71.52 (tt)
     - ≥ 40
     - met
   * - cancel (dB)
     - tune
     - extracted core
     - 71.52
     - 61.01 (fast_cold)
     - ≥ 40
     - met
   * - capbank_min (pF)
     - capbank
     - extracted core
     - 1.785
     - 1.785 (tt)
     - ≤ 1.8
     - met
   * - capbank_max (pF)
     - capbank
     - extracted core
     - 5.02
     - 5.02 (tt)
     - ≥ 4.8
     - met
   * - tuning_low (ohm)
     - tuning
     - extracted core
     - 209.3
     - 234.4 (slow_hot)
     - ≤ 258.75
     - met
   * - tuning_high (ohm)
     - tuning
     - extracted core
     - 556.1
     - 500.9 (fast_cold)
     - ≥ 431.25
     - met
   * - tuning_step (%)
     - tuning
     - extracted core
     - 0.6179
     - 0.7149 (slow_cold)
     - ≤ 1
     - met
   * - rx_match (dB)
     - match
     - extracted core
     - 12.35
     - 11.56 (fast_cold)
     - ≥ 10
     - met
   * - hold_cap (pF)
     - hold
     - schematic
     - 3.187
     - 2.886 (fast_cold)
     - ≥ 2.5
     - met
   * - comparator_noise (uV rms)
     - comparator
     - schematic
     - 61.41
     - 70.33 (slow_hot)
     - ≤ 100
     - met
   * - comparator_offset (uV sigma, 16 samples)
     - offset
     - schematic
     - 62.18
     - 62.18 (tt)
     - ≤ 150
     - met
   * - servo_stability (deg)
     - servo
     - extracted core
     - 77.13
     - 75.85 (fast_cold)
     - ≥ 45
     - met
   * - logic_bench (failures)
     - logic
     - RTL
     - 0
     - 0 (tt)
     - ≤ 0
     - met
   * - logic_reset (outputs)
     - reset
     - RTL
     - 0
     - 0 (tt)
     - ≤ 0
     - met
   * - gain_stretch (dB)
     - gain
     - extracted core
     - 6.317
     - 6.025 (slow_hot)
     - ≥ 7
     - missed (stretch)


5. Open items
-------------

Every item still open is listed in signoff/pending with its reason. The rejection, calibration and agreement rows wait for the model, and the slack and routing rows for the flow script. The linearity row misses at slow_hot, because the tuning resistor's triode pair moves its conductance with the carrier. At slow_cold the search stops after one step when the hold starts below the detector, because the sample switch leaves the first sample short. The bank's wire resistance, which the capacitance-only extraction leaves out, has not been simulated.
