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
     - 1.598 pF
     - ≤ 1.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - fast_hot_low
     - capbank_max
     - 4.548 pF
     - ≥ 4.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - slow_bcs
     - capbank_min
     - 1.592 pF
     - ≤ 1.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - slow_bcs
     - capbank_max
     - 4.548 pF
     - ≥ 4.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - fast_wcs
     - capbank_min
     - 1.92 pF
     - ≤ 1.8
     - not judged, the row holds at tt only
   * - furl_capbank
     - capbank
     - fast_wcs
     - capbank_max
     - 5.493 pF
     - ≥ 4.8
     - not judged, the row holds at tt only
   * - furl_capbank with the hybrid
     - null
     - fast_hot_low
     - null_low
     - 784 MHz
     - ≤ 825
     - met
   * - furl_capbank with the hybrid
     - null
     - fast_hot_low
     - null_high
     - 1253 MHz
     - ≥ 985
     - met
   * - furl_capbank with the hybrid
     - null
     - slow_bcs
     - null_low
     - 784 MHz
     - ≤ 825
     - met
   * - furl_capbank with the hybrid
     - null
     - slow_bcs
     - null_high
     - 1255 MHz
     - ≥ 985
     - met
   * - furl_capbank with the hybrid
     - null
     - fast_wcs
     - null_low
     - 717.2 MHz
     - ≤ 825
     - met
   * - furl_capbank with the hybrid
     - null
     - fast_wcs
     - null_high
     - 1159 MHz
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
     - 216.7 ohm
     - ≤ 258.75
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_wcs
     - tuning_high
     - 604.5 ohm
     - ≥ 431.25
     - met
   * - furl_tuning and furl_dac
     - tuning
     - fast_wcs
     - tuning_step
     - 0.579 %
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
     - 12.08 dB
     - ≥ 10
     - met
   * - furl_rxamp and furl_bias
     - match
     - slow_bcs
     - rx_match
     - 12.66 dB
     - ≥ 10
     - met
   * - furl_rxamp and furl_bias
     - match
     - fast_wcs
     - rx_match
     - 11.41 dB
     - ≥ 10
     - met
   * - furl_detector and furl_hold
     - hold
     - fast_hot_low
     - hold_cap
     - 2.861 pF
     - ≥ 2.5
     - met
   * - furl_detector and furl_hold
     - hold
     - slow_bcs
     - hold_cap
     - 2.872 pF
     - ≥ 2.5
     - met
   * - furl_detector and furl_hold
     - hold
     - fast_wcs
     - hold_cap
     - 3.433 pF
     - ≥ 2.5
     - met
   * - furl_preamp and furl_latch
     - comparator
     - fast_hot_low
     - comparator_noise
     - 75.62 uV rms
     - ≤ 100
     - met
   * - furl_preamp and furl_latch
     - comparator
     - slow_bcs
     - comparator_noise
     - 76.91 uV rms
     - ≤ 100
     - met
   * - furl_preamp and furl_latch
     - comparator
     - fast_wcs
     - comparator_noise
     - 50.9 uV rms
     - ≤ 100
     - met

Figures that the architecture bounds and no row of the specification reads are listed below,
at the crossings and at the four sign-off corners.

.. list-table::
   :header-rows: 1

   * - bench
     - case
     - figure
     - value
     - bound
     - result
   * - hold
     - fast_hot_low
     - one-cycle sample memory, rising step (%)
     - 3.32
     - ≤ 20
     - met
   * - hold
     - fast_hot_low
     - one-cycle sample memory, falling step (%)
     - 5.54
     - ≤ 20
     - met
   * - hold
     - slow_bcs
     - one-cycle sample memory, rising step (%)
     - 4.32
     - ≤ 20
     - met
   * - hold
     - slow_bcs
     - one-cycle sample memory, falling step (%)
     - 6.63
     - ≤ 20
     - met
   * - hold
     - fast_wcs
     - one-cycle sample memory, rising step (%)
     - 1.29
     - ≤ 20
     - met
   * - hold
     - fast_wcs
     - one-cycle sample memory, falling step (%)
     - 2.04
     - ≤ 20
     - met
   * - hold
     - tt
     - one-cycle sample memory, rising step (%)
     - 2.54
     - ≤ 20
     - met
   * - hold
     - tt
     - one-cycle sample memory, falling step (%)
     - 3.89
     - ≤ 20
     - met
   * - hold
     - slow_hot
     - one-cycle sample memory, rising step (%)
     - 7.07
     - ≤ 20
     - met
   * - hold
     - slow_hot
     - one-cycle sample memory, falling step (%)
     - 10.1
     - ≤ 20
     - met
   * - hold
     - slow_cold
     - one-cycle sample memory, rising step (%)
     - 2.97
     - ≤ 20
     - met
   * - hold
     - slow_cold
     - one-cycle sample memory, falling step (%)
     - 3.85
     - ≤ 20
     - met
   * - hold
     - fast_cold
     - one-cycle sample memory, rising step (%)
     - 0.398
     - ≤ 20
     - met
   * - hold
     - fast_cold
     - one-cycle sample memory, falling step (%)
     - 1.09
     - ≤ 20
     - met
