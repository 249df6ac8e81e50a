furl-null datasheet
===================

furl-null cancels the transmit carrier that leaks into the receiver of a single-antenna UHF RFID reader. The off-chip autotransformer carries the antenna on its centre tap, and a balance network across its winding (a binary cap bank and a tuning resistor set by a servoed DAC) nulls the carrier at the RX end. A common-gate amplifier terminates the RX end and drives the mixer. After reset, a search state machine trims the cap and DAC codes by comparing held and live detector outputs, and raises DONE.

The cap bank, the tuning resistor and the RX amplifier are drawn, and every bench that holds them simulates them extracted. The calibration model and the logic flow are built, but their rows have not been in a CI run, so they stay open (section 6).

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

START (a synchronised rising edge) clears the codes to cap 0 and DAC 128. A coarse cap search steps by 16 until the detector output rises, and a fine cap search then compares the probe pair c-4 and c+4 in both orders. The DAC is searched the same way from 128 with a probe pair of 32, coarse steps of 16 and fine steps of 1, and a last fine cap search follows. The centre moves only when both orders agree, so comparator offset and hold pedestal make a symmetric dead band rather than a bias. Each decision takes 6 cycles after a code change: 3 with the preamplifier in auto-zero, 1 in which it amplifies and 1 to strobe the latch. A sample takes 2 more. SAMPLE always falls a cycle before a code changes. SAMPLE is high in reset and idle, so the hold tracks the detector, and a slot that only samples (the first after START and the first of each phase) keeps it high from its first settling cycle, so only the sample after a strobe lasts one cycle. That sample keeps 10.1 % or less of the step that it replaces at every corner and crossing (hold bench, schematic, doc/crossings.rst). The worst case is 1270 cycles from START to DONE, against the 2048 that the specification allows (logic bench, Icarus).

4. Performance
--------------

The figures below come from `signoff run signoff/furl.toml` at the four corners of section 2, in the CI run of the README, with the specification's limits. The source column says whether the bench simulates the extracted core (the cap bank, the tuning resistor and the RX amplifier from their layouts, the other blocks from their schematics) or the schematic alone. The typical column is tt, and the worst corner is the one nearest its limit. No figure in this table comes from the model, because the model's benches have not been in a CI run.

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
     - 784.1 (fast_cold)
     - ≤ 825
     - met
   * - null_high (MHz)
     - null
     - extracted core
     - 1204
     - 1161 (slow_cold)
     - ≥ 985
     - met
   * - gain (dB)
     - gain
     - extracted core
     - 6.453
     - 5.944 (slow_hot)
     - ≥ 4
     - met
   * - tx_loss (dB)
     - txloss
     - extracted core
     - 3.193
     - 3.209 (slow_hot)
     - ≤ 4.5
     - met
   * - linearity (dB)
     - linearity
     - extracted core
     - 
     - -1.271 (slow_hot)
     - ≥ -3
     - met
   * - supply_current (mA)
     - search
     - extracted core
     - 1.23
     - 1.23 (tt)
     - ≤ 2
     - met
   * - search_fall (mV)
     - search
     - extracted core
     - 62.39
     - 49.45 (fast_cold)
     - ≥ 1
     - met
   * - search_steps (steps)
     - search
     - extracted core
     - 4
     - 4 (tt)
     - ≥ 4
     - met
   * - cancel_tt (dB)
     - tune
     - extracted core
     - 58.41
     - 58.41 (tt)
     - ≥ 40
     - met
   * - cancel (dB)
     - tune
     - extracted core
     - 58.41
     - 57.38 (slow_cold)
     - ≥ 40
     - met
   * - capbank_min (pF)
     - capbank
     - extracted core
     - 1.756
     - 1.756 (tt)
     - ≤ 1.8
     - met
   * - capbank_max (pF)
     - capbank
     - extracted core
     - 5.021
     - 5.021 (tt)
     - ≥ 4.8
     - met
   * - tuning_low (ohm)
     - tuning
     - extracted core
     - 209.3
     - 234.3 (slow_hot)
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
     - 12.29
     - 11.51 (fast_cold)
     - ≥ 10
     - met
   * - hold_cap (pF)
     - hold
     - schematic
     - 3.19
     - 2.869 (fast_cold)
     - ≥ 2.5
     - met
   * - comparator_noise (uV rms)
     - comparator
     - schematic
     - 60.55
     - 69.96 (slow_hot)
     - ≤ 100
     - met
   * - comparator_offset (uV)
     - offset
     - schematic
     - 41.03
     - 41.03 (tt)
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
     - 6.453
     - 5.944 (slow_hot)
     - ≥ 7
     - missed (stretch)


5. Layout
---------

The cap bank, the tuning resistor and the RX amplifier are drawn, and their areas and views are in the README. The bank is drawn without metal fill. Its metal density over its 225 by 205 um outline is 1.2 % on Metal1, 4.7 % on Metal2, 5.9 % on Metal3, 19 % on Metal4, 23 % on Metal5 and 27 % on TopMetal1. Chip fill must be blocked over the whole outline on Metal1 to TopMetal1 at the level above, and the density made up outside it, because fill among the units couples unevenly to the switch nodes and unbalances the binary steps.

6. Open items
-------------

Every item still open is listed in signoff/pending with its reason. The rejection, calibration, agreement, slack and routing rows have benches, and their design-run figures are in signoff/pending until a CI run judges them. The linearity row is met at slow_hot with little margin, because the tuning resistor's triode pair still moves its conductance with the carrier (balance change 61.3 dB at 866 MHz) and the row is met only while the trimmed codes give a null no deeper than about that. The wiring resistance of the drawn core, which the capacitance-only extraction leaves out, is held by the project's own check and is inside its budget.
