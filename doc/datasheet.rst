furl-null datasheet
===================

1. Description
--------------

furl-null cancels the transmit carrier that leaks into the receiver of a single-antenna UHF RFID reader, on IHP SG13G2 at 1.2 V. The antenna sits on the centre tap of an off-chip autotransformer between the TX end T and the RX end R. A balance network across the winding (an 8-bit cap bank and a tuning resistor set by an 8-bit DAC) nulls the carrier at R. A common-gate amplifier terminates R and drives the mixer. After START, a search state machine trims the two codes by comparing held and live detector outputs, and raises DONE. The canceller gives 40 dB or more of TX-to-RX rejection at 866 and 915 MHz after calibration, at every corner.

The cap bank, the tuning resistor and the RX amplifier are drawn, and every bench that holds them simulates them extracted. The other analog blocks are simulated from their schematics. The blocks and their connections are shown below.

::

              TX (100 ohm)                         antenna (50 ohm)
                   |                                     |
                   T ------------ autotransformer ------ A ------------ R
                   |            (off chip, 8.5 nH)                       |
                   +--- furl_capbank (8 bit, 1.76 to 5.02 pF) ----------+
                   +--- furl_tuning (rppd shunt + triode pair) ----------+
                   |          ^ VG                                       |
                   |     furl_dac <- replica servo              furl_rxamp (common gate, 1 mA)
                   |          ^ DAC[7:0]                                 | RFOUT -> mixer
                   |          |                                   furl_detector
     CAP[7:0] -----+----------+-------------------------+               |
                   |                                    |         furl_hold (3.0 pF)
              furl_search (SystemVerilog) <-- DOUT --- furl_latch <- furl_preamp (auto-zero)
                   ^ CLK, RST_N, START       SAMPLE, AZ, STROBE ----------^
     furl_bias: 10 uA IREF mirrored to every block

2. Pins
-------

The pins of the canceller are listed below. Analog pins carry the carrier, and digital pins swing between VSS and VDD.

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
     - 0 to VDD
     - reset (low), and a rising edge that starts one calibration
   * - DONE, CAP[7:0], DAC[7:0]
     - digital
     - output
     - 0 to VDD
     - calibration finished, codes for read-back
   * - VDD, VSS
     - supply
     -
     - 1.08 to 1.32 V
     - supply and ground

3. Operating conditions
-----------------------

The canceller is specified from 1.08 to 1.32 V and from -40 to 105 C. Calibration uses a -6 dBm carrier at 866 or 915 MHz from a 100 ohm source, with the antenna port at 50 ohm. The corners of every run are listed below. The calibration rows add 8 mismatch samples at each corner, and the offset row 16 at typical.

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

The supply current at typical is listed below by block. The analog blocks are measured together in the whole transient, and the logic's share comes from the OpenROAD flow's power report at its own slow and fast corners, since the transient runs the logic in d_cosim, which draws no current.

.. list-table::
   :header-rows: 1

   * - part
     - budget (mA)
     - figure (mA)
     - source and run
   * - analog blocks and the kit standard-cell drivers
     - 1.32
     - 1.23
     - whole transient after START, extracted core, tt (bench search)
   * - search logic at 10 MHz
     - 0.03
     - 0.094
     - 124 uW at the fast corner (1.32 V, -40 C), the higher of the flow's two corners, at the timer's default switching activity (bench flow)
   * - total
     - 1.35
     - 1.32
     - against the 2.0 mA of the supply_current row

The logic takes about three times its share of the budget, but the total stays under the row's limit by about a third.

4. Electrical characteristics
-----------------------------

Every row of the specification is listed below with its limit. The figures come from ``signoff run signoff/furl.toml`` in the CI run of commit 2df5c7e from a fresh clone (README, section 7). Least and greatest are taken over the corners of section 3 that the row is held at, and for the calibration rows over the 8 mismatch samples at each corner as well. Typical is the figure at tt, or the median of the 8 tt samples for the calibration rows. Worst is the figure nearest the limit, with its corner and sample. The source says what the bench simulates: the extracted core (the cap bank, the tuning resistor and the RX amplifier from their extraction, the other blocks from their schematics), the schematic alone, the model, the RTL under Icarus, or the routed logic of the OpenROAD flow. The rejection rows are the extracted core at the codes that the model calibrates to at that corner, and the agreement row compares the model with the extracted core in AC. The table is written by scripts/results_table.py from the run's values.

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - source
     - least
     - typical
     - greatest
     - worst
     - limit
     - status
   * - rejection_866 (dB)
     - rejection
     - extracted core at the model's codes
     - 52.98
     - 52.98
     - 58.57
     - 52.98 (tt)
     - ≥ 40
     - met
   * - rejection_915 (dB)
     - rejection
     - extracted core at the model's codes
     - 51.73
     - 51.73
     - 60.98
     - 51.73 (tt)
     - ≥ 40
     - met
   * - null_low (MHz)
     - null
     - extracted core
     - 717.1
     - 748.3
     - 784.1
     - 784.1 (fast_cold)
     - ≤ 825
     - met
   * - null_high (MHz)
     - null
     - extracted core
     - 1161
     - 1204
     - 1252
     - 1161 (slow_cold)
     - ≥ 985
     - met
   * - gain (dB)
     - gain
     - extracted core
     - 5.944
     - 6.453
     - 6.453
     - 5.944 (slow_hot)
     - ≥ 4
     - met
   * - tx_loss (dB)
     - txloss
     - extracted core
     - 3.16
     - 3.193
     - 3.209
     - 3.209 (slow_hot)
     - ≤ 4.5
     - met
   * - linearity (dB)
     - linearity
     - extracted core
     - -1.271
     - 
     - -1.271
     - -1.271 (slow_hot)
     - ≥ -3
     - met
   * - cal_rejection (dB)
     - calibration
     - model
     - 46.83
     - 53.88
     - 58.81
     - 46.83 (slow_hot sample 7)
     - ≥ 40
     - met
   * - cal_cycles (cycles)
     - calibration
     - model
     - 227
     - 644.5
     - 967
     - 967 (slow_cold sample 5)
     - ≤ 2048
     - met
   * - supply_current (mA)
     - search
     - extracted core
     - 1.23
     - 1.23
     - 1.23
     - 1.23 (tt)
     - ≤ 2
     - met
   * - agreement (dB)
     - agreement
     - model against extracted core
     - 0.018
     - 0.019
     - 0.026
     - 0.026 (slow_cold)
     - ≤ 3
     - met
   * - search_fall (mV)
     - search
     - extracted core
     - 49.45
     - 62.39
     - 78.39
     - 49.45 (fast_cold)
     - ≥ 1
     - met
   * - search_steps (steps)
     - search
     - extracted core
     - 4
     - 4
     - 4
     - 4 (tt)
     - ≥ 4
     - met
   * - cancel_tt (dB)
     - tune
     - extracted core
     - 58.41
     - 58.41
     - 58.41
     - 58.41 (tt)
     - ≥ 40
     - met
   * - cancel (dB)
     - tune
     - extracted core
     - 57.38
     - 58.41
     - 67.15
     - 57.38 (slow_cold)
     - ≥ 40
     - met
   * - capbank_min (pF)
     - capbank
     - extracted core
     - 1.756
     - 1.756
     - 1.756
     - 1.756 (tt)
     - ≤ 1.8
     - met
   * - capbank_max (pF)
     - capbank
     - extracted core
     - 5.021
     - 5.021
     - 5.021
     - 5.021 (tt)
     - ≥ 4.8
     - met
   * - tuning_low (ohm)
     - tuning
     - extracted core
     - 187.7
     - 209.3
     - 234.3
     - 234.3 (slow_hot)
     - ≤ 258.75
     - met
   * - tuning_high (ohm)
     - tuning
     - extracted core
     - 500.9
     - 556.1
     - 614.9
     - 500.9 (fast_cold)
     - ≥ 431.25
     - met
   * - tuning_step (%), largest step between adjacent codes inside 258.75 to 431.25 ohm
     - tuning
     - extracted core
     - 0.5527
     - 0.6179
     - 0.7149
     - 0.7149 (slow_cold)
     - ≤ 1
     - met
   * - rx_match (dB)
     - match
     - extracted core
     - 11.51
     - 12.29
     - 12.74
     - 11.51 (fast_cold)
     - ≥ 10
     - met
   * - hold_cap (pF)
     - hold
     - schematic
     - 2.869
     - 3.19
     - 3.504
     - 2.869 (fast_cold)
     - ≥ 2.5
     - met
   * - comparator_noise (uV rms)
     - comparator
     - schematic
     - 51.11
     - 60.55
     - 69.96
     - 69.96 (slow_hot)
     - ≤ 100
     - met
   * - comparator_offset (uV)
     - offset
     - schematic
     - 41.03
     - 41.03
     - 41.03
     - 41.03 (tt, sigma of 16 samples)
     - ≤ 150
     - met
   * - servo_stability (deg)
     - servo
     - extracted core
     - 75.85
     - 77.13
     - 79.55
     - 75.85 (fast_cold)
     - ≥ 45
     - met
   * - logic_bench (failures)
     - logic
     - RTL
     - 0
     - 0
     - 0
     - 0
     - ≤ 0
     - met
   * - logic_reset (outputs)
     - reset
     - RTL
     - 0
     - 0
     - 0
     - 0
     - ≤ 0
     - met
   * - setup_slow (ns)
     - flow
     - flow (routed logic)
     - 45.06
     - 45.06
     - 45.06
     - 45.06
     - ≥ 0
     - met
   * - hold_slow (ns)
     - flow
     - flow (routed logic)
     - 0.3378
     - 0.3378
     - 0.3378
     - 0.3378
     - ≥ 0
     - met
   * - setup_fast (ns)
     - flow
     - flow (routed logic)
     - 47.92
     - 47.92
     - 47.92
     - 47.92
     - ≥ 0
     - met
   * - hold_fast (ns)
     - flow
     - flow (routed logic)
     - 0.1089
     - 0.1089
     - 0.1089
     - 0.1089
     - ≥ 0
     - met
   * - route (violations)
     - flow
     - flow (routed logic)
     - 0
     - 0
     - 0
     - 0
     - ≤ 0
     - met
   * - rejection_866_stretch (dB)
     - rejection
     - extracted core at the model's codes
     - 52.98
     - 52.98
     - 52.98
     - 52.98 (tt)
     - ≥ 46
     - met (stretch)
   * - rejection_915_stretch (dB)
     - rejection
     - extracted core at the model's codes
     - 51.73
     - 51.73
     - 51.73
     - 51.73 (tt)
     - ≥ 46
     - met (stretch)
   * - gain_stretch (dB)
     - gain
     - extracted core
     - 5.944
     - 6.453
     - 6.453
     - 5.944 (slow_hot)
     - ≥ 7
     - missed (stretch)

The linearity row is held at slow_hot only, the supply current, bank range and cancel_tt rows at tt only, and the flow rows at the flow's own slow and fast corners, so they have one figure and no typical where tt is not among them. gain_stretch is a stretch row and is missed on the extracted core (5.94 to 6.45 dB against 7 dB), although the gain bench reached 7.2 to 7.6 dB on the schematic core (doc/failures.rst, entry 26). The two rejection stretch rows are met at tt.

5. Calibration sequence
-----------------------

The supply must be up for 2 us before START, with the carrier on at -6 dBm and CLK running. A rising edge of START, synchronised to CLK, loads cap 0 and DAC 128 and starts the search. DONE rises when the codes are final and stays high, with the codes held, until the next START edge. A START while a search runs is ignored, a START held high past DONE starts nothing more, and RST_N low at any time returns the logic to idle with DONE low. A new carrier or antenna needs a new START.

The search runs in five phases. A coarse cap search steps by 16 until the detector output rises, and a fine cap search then compares the probe pair c-4 and c+4 in both orders. The DAC is searched the same way from 128 with a probe pair of 32, coarse steps of 16 and fine steps of 1, and a last fine cap search follows. The centre moves only when both orders agree, so comparator offset and hold pedestal make a symmetric dead band rather than a bias. Each decision takes 6 cycles after a code change: 3 with the preamplifier in auto-zero, 1 in which it amplifies and 1 to strobe the latch. A sample takes 2 more. SAMPLE is high in reset and idle, so the hold tracks the detector, and a slot that only samples (the first after START and the first of each phase) keeps it high from its first settling cycle. The one-cycle sample after a strobe keeps 10.1 % or less of the step that it replaces at every corner and crossing (hold bench, schematic, doc/crossings.rst).

The logic bench (RTL under Icarus, behavioural plants and the model's plant with the tt case of tests/cases/plant_model.json) takes 1270 cycles from START to DONE in its worst case, against the 2048 that the specification allows. The model's replay at every corner and mismatch sample, and the rejection that the extracted core gives at the codes of the nominal replay, are listed below (CI run of section 4). The model column is the model's own rejection at those codes, and the agreement column is the largest model-to-transistor error over the 12 AC points of that corner.

.. list-table::
   :header-rows: 1

   * - corner
     - cal_rejection, 8 samples (dB)
     - cal_cycles, 8 samples
     - codes at 866 MHz (cap/DAC)
     - model at 866 MHz (dB)
     - extracted at 866 MHz (dB)
     - codes at 915 MHz (cap/DAC)
     - model at 915 MHz (dB)
     - extracted at 915 MHz (dB)
     - agreement (dB)
   * - tt
     - 49.9 to 58.0
     - 492 to 844
     - 150/128
     - 51.89
     - 52.98
     - 117/141
     - 54.90
     - 51.73
     - 0.019
   * - slow_hot
     - 46.8 to 58.8
     - 227 to 694
     - 125/144
     - 57.31
     - 58.57
     - 95/160
     - 53.80
     - 52.93
     - 0.023
   * - slow_cold
     - 55.4 to 57.7
     - 568 to 967
     - 125/143
     - 56.22
     - 56.85
     - 95/155
     - 64.66
     - 60.98
     - 0.026
   * - fast_cold
     - 52.0 to 55.6
     - 461 to 797
     - 179/102
     - 55.38
     - 58.29
     - 143/114
     - 58.47
     - 58.41
     - 0.018

6. Layout
---------

The cap bank, the tuning resistor and the RX amplifier are drawn by klayout.db scripts from the kit's PCells. Each passes the kit's DRC and LVS in its own sign-off configuration, and its one row on the extracted layout. Their areas are listed below.

.. list-table::
   :header-rows: 1

   * - block
     - outline
     - area (um2)
     - drawn as
   * - furl_capbank
     - 225.2 by 204.8 um
     - 46119
     - 16 by 16 common-centroid array of MIM units with a dummy ring on VSS, switches under the columns of bits 5 to 7, T and R on wide straps pinned at the centre
   * - furl_tuning
     - 100.0 by 13.4 um
     - 1342
     - fixed rppd, triode pair interdigitated about a common centre with a dummy finger at each end, gate resistors and DC tie
   * - furl_rxamp
     - 268.4 by 76.1 um
     - 20425
     - common-gate device, current sink with its reference fingers inside its diffusion, 3 um VSS bus pinned at the centre, load, bleed, replica and MIMs

The capacitance-only extraction leaves wiring resistance out, so the project's own check (scripts/wire_resistance.py, run by make test) extracts the bank's switch-node, T and R nets and the amplifier's S and VSS nets from the GDS and holds them to the architecture's budget. Every net is inside it (README, section 3).

The bank is drawn without metal fill. Its metal density over its outline is 1.2 % on Metal1, 4.7 % on Metal2, 5.9 % on Metal3, 19 % on Metal4, 23 % on Metal5 and 27 % on TopMetal1. Chip fill must be blocked over the whole outline on Metal1 to TopMetal1 at the level above, and the density made up outside it, because fill among the units couples unevenly to the switch nodes and unbalances the binary steps.

The drawn blocks are shown below, made from the GDS by scripts/layout_plot.py.

.. image:: layout_furl_capbank.png
.. image:: layout_furl_tuning.png
.. image:: layout_furl_rxamp.png

7. Plots
--------

The plots below are made by scripts/datasheet_plots.py (make plots) from the CI run of section 4 and from the design bench null_sweep, run once at three corners with signoff sim on commit 49038bd, whose netlists and layout are those of the CI run.

The null centre against the cap code, DAC at 128, extracted core (null_sweep at tt, slow_hot and fast_cold). The shaded band is 825 to 985 MHz, which the bank must cover, and the dashed lines are the two carriers.

.. image:: plot_null.png

The tuning resistance against the DAC code, extracted tuning resistor driven by the DAC (bench tuning, four corners). The shaded band is 345 ohm ±25 %, and the tuning_step row holds only the steps between adjacent codes that both lie inside it. The steps outside the band are not held to the row, and at slow_cold they are larger at the DAC's coarse-segment edges, every 16 codes: the largest is 1.08 % of the lower code's conductance, from code 63 to 64 (543.9 to 538.1 ohm), against 0.715 % inside the band. That figure is read from the bench's table of every code in one run of ``signoff sim signoff/furl.toml tuning --corner slow_cold`` on commit 5c365be, whose netlists and layout are those of the CI run.

.. image:: plot_tuning.png

The detector's rise against the amplifier drain's carrier amplitude, schematic detector, as the model reads it (bench calibration, sample 1 of each corner).

.. image:: plot_detector.png

The codes and the model's rejection at 915 MHz against cycles from START in one replayed calibration (bench calibration, tt, sample 1). The trace holds every code that the search visits, the probe pairs included, so the rejection swings between the two codes of each pair. The dashed line is the 40 dB of the cal_rejection row.

.. image:: plot_calibration.png

8. Open items
-------------

Every item still open is listed in signoff/pending with its reason. The linearity row is met at -1.27 dB with little margin, because the tuning resistor's triode pair still moves its conductance with the carrier (balance change 61.3 dB at 866 MHz), and the row holds only while the trimmed codes give a null no deeper than about that. The whole of CI takes 184 core-minutes against the 160 that the architecture allows, most of the excess in the settled rejection bench (README, section 7). The wiring resistance of the drawn core, which the capacitance-only extraction leaves out, is held by the project's own check and is inside its budget.
