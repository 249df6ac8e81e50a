Crossings
=========

Each block's shortest bench is run once at the crossings of the ranges that the four sign-off corners
leave out, with 'make crossings' (configuration signoff/crossings/furl_crossings.toml), with the cap bank,
the tuning resistor and the RX amplifier extracted and the other blocks on the schematic.
The ss, 1.08 V, -40 C crossing is the slow_cold corner, which signoff run covers. This file is written by
scripts/crossings_report.py from those runs. Do not edit it by hand.

The cases are listed below.

.. list-table::
   :header-rows: 1

   * - case
     - transistors, supply, temperature, passives
   * - fast_hot_low
     - ff, 1.08 V, 105 C, bcs passives
   * - slow_bcs
     - ss, 1.08 V, 105 C, bcs passives
   * - fast_wcs
     - ff, 1.32 V, -40 C, wcs passives

The figure of every row of these benches at each case is listed below.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - case
     - row
     - figure
     - limit
     - result
   * - furl_capbank
     - capbank
     - fast_hot_low
     - capbank_min
     - 1.621 pF
     - ≤ 1.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - fast_hot_low
     - capbank_max
     - 4.543 pF
     - ≥ 4.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - slow_bcs
     - capbank_min
     - 1.615 pF
     - ≤ 1.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - slow_bcs
     - capbank_max
     - 4.543 pF
     - ≥ 4.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - fast_wcs
     - capbank_min
     - 1.954 pF
     - ≤ 1.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - fast_wcs
     - capbank_max
     - 5.497 pF
     - ≥ 4.8
     - not judged, the row holds at tt only
   * - furl_capbank with the hybrid
     - null
     - fast_hot_low
     - null_low
     - 784.3 MHz
     - ≤ 825
     - met
   * - furl_capbank with the hybrid
     - null
     - fast_hot_low
     - null_high
     - 1245 MHz
     - ≥ 985
     - met
   * - furl_capbank with the hybrid
     - null
     - slow_bcs
     - null_low
     - 784.3 MHz
     - ≤ 825
     - met
   * - furl_capbank with the hybrid
     - null
     - slow_bcs
     - null_high
     - 1247 MHz
     - ≥ 985
     - met
   * - furl_capbank with the hybrid
     - null
     - fast_wcs
     - null_low
     - 716.9 MHz
     - ≤ 825
     - met
   * - furl_capbank with the hybrid
     - null
     - fast_wcs
     - null_high
     - 1150 MHz
     - ≥ 985
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_hot_low
     - tuning_low
     - 198.5 ohm
     - ≤ 258.75
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_hot_low
     - tuning_high
     - 507.1 ohm
     - ≥ 431.25
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_hot_low
     - tuning_step
     - 0.5607 %
     - ≤ 1
     - met
   * - furl_tuning and furl_dac
     - tuning
     - slow_bcs
     - tuning_low
     - 200.7 ohm
     - ≤ 258.75
     - met
   * - furl_tuning and furl_dac
     - tuning
     - slow_bcs
     - tuning_high
     - 508.5 ohm
     - ≥ 431.25
     - met
   * - furl_tuning and furl_dac
     - tuning
     - slow_bcs
     - tuning_step
     - 0.668 %
     - ≤ 1
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_wcs
     - tuning_low
     - 216.8 ohm
     - ≤ 258.75
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_wcs
     - tuning_high
     - 604.6 ohm
     - ≥ 431.25
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_wcs
     - tuning_step
     - 0.5791 %
     - ≤ 1
     - met
   * - furl_dac
     - servo
     - fast_hot_low
     - servo_stability
     - 77.93 deg
     - ≥ 45
     - met
   * - furl_dac
     - servo
     - slow_bcs
     - servo_stability
     - 78.93 deg
     - ≥ 45
     - met
   * - furl_dac
     - servo
     - fast_wcs
     - servo_stability
     - 78.37 deg
     - ≥ 45
     - met
   * - furl_rxamp and furl_bias
     - match
     - fast_hot_low
     - rx_match
     - 12.14 dB
     - ≥ 10
     - met
   * - furl_rxamp and furl_bias
     - match
     - slow_bcs
     - rx_match
     - 12.74 dB
     - ≥ 10
     - met
   * - furl_rxamp and furl_bias
     - match
     - fast_wcs
     - rx_match
     - 11.46 dB
     - ≥ 10
     - met
   * - furl_detector and furl_hold
     - hold
     - fast_hot_low
     - hold_cap
     - 2.862 pF
     - ≥ 2.5
     - met
   * - furl_detector and furl_hold
     - hold
     - slow_bcs
     - hold_cap
     - 2.868 pF
     - ≥ 2.5
     - met
   * - furl_detector and furl_hold
     - hold
     - fast_wcs
     - hold_cap
     - 3.48 pF
     - ≥ 2.5
     - met
   * - furl_preamp and furl_latch
     - comparator
     - fast_hot_low
     - comparator_noise
     - 82.5 uV rms
     - ≤ 100
     - met
   * - furl_preamp and furl_latch
     - comparator
     - slow_bcs
     - comparator_noise
     - 77.25 uV rms
     - ≤ 100
     - met
   * - furl_preamp and furl_latch
     - comparator
     - fast_wcs
     - comparator_noise
     - 66.38 uV rms
     - ≤ 100
     - met
