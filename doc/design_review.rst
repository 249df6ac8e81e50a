Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added three cases (R1 to R3). Each finding below is listed with its failing case, its severity, the fix taken and the test or run that covers it. The last column says whether that test or run has been run on the present design, and on what.

1. Findings
-----------

The findings of the review and the second reading are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - run
   * - D1
     - A constant-gm amplifier bias grows the load drop when hot, so at 1.08 V and 105 C the drain falls to 0.3 V and the common-gate device leaves saturation.
     - fatal
     - Constant 1.0 mA from IREF. The rppd load carries a fixed 0.4 mA and a PMOS bleed the rest.
     - gain and rx_match rows at slow_hot; operating-point table of every device at four corners
     - rows: schematic, every corner in CI; table: once, outside CI (section 2)
   * - D2
     - A DAC string tied to VDD gives tuning steps of 1.2 to 2.3 % at fast_cold.
     - serious
     - String ends from a replica of the triode pair, top servoed to a full-scale conductance against an rppd reference, bottom at the replica threshold.
     - tuning_step row at every corner; servo_stability row
     - schematic, every corner in CI
   * - D3
     - With one probe order, offset and pedestal move the fine DAC end point by 14 to 22 codes at slow_hot.
     - serious
     - Every fine probe pair is compared in both orders and the centre moves only when both agree. DAC probe k = 32.
     - cal_rejection and cal_cycles rows; logic bench cases with offsets of either sign
     - logic bench: run in CI; model rows: not built yet
   * - D4
     - Input offset storage on 1 pF gives 91 to 102 uV of sampled noise alone.
     - serious
     - Output offset storage behind a first-stage gain near 10. Both preamplifier inputs sit on like nodes in auto-zero.
     - comparator_noise row at every corner
     - schematic, every corner in CI
   * - D5
     - Cap-bank switch capacitance in series with the units shrinks the span, and with gates at AC ground puts 2.4 to 3 pF on R.
     - serious
     - Bank measured and modelled as a two-port. Gates fed through 5 kohm of rppd so they ride on the signal. R node held near 0.5 pF of junction.
     - null_low, null_high, capbank rows; agreement row
     - null and capbank: schematic in CI; agreement: not built yet
   * - D6
     - Floating cap-to-switch nodes are pumped by the carrier and by charge injection.
     - minor
     - Each node tied to R through 100 kohm of rppd.
     - rejection transient at -6 dBm from reset, codes stepped as the logic does
     - not built yet (needs the model)
   * - D7
     - Trapezoidal integration at 25 ps reads the tank one cap step off, a false ceiling near 49 dB.
     - serious
     - Benches whose figure depends on null depth run trapezoidal at 5 ps or less from the operating point with codes applied.
     - rejection bench at 5 and 2.5 ps, within 0.5 dB
     - linearity bench runs at 5 ps; the recorded pair is not run yet
   * - D8
     - A follower with its bulk on the substrate rectifies 1.35 times weaker than the budget assumed.
     - minor
     - Budget uses 1/(4*n^2*UT).
     - detector transfer curve at each corner, read by the model
     - typical curve run once (section 3)
   * - D9
     - Releasing SAMPLE on the edge of a code change lets bank-switch charge reach the hold.
     - minor
     - SAMPLE falls at least one cycle before any code change.
     - assertion in the logic bench
     - run in CI
   * - D10
     - The four-step transient may take more than its 600 s budget.
     - minor
     - A 100 ns slice is timed first, and the run starts from a settled operating point.
     - slice time recorded in the README
     - run (section 4)
   * - D11
     - The conductance sum and the rppd temperature coefficient were wrong in the budget.
     - minor
     - Budget corrected.
     - none needed
     - not applicable
   * - D12
     - A bank designed at exactly 1.8 and 4.8 pF fails after 10 fF of extracted wiring.
     - minor
     - Bank designed for 1.70 and 4.90 pF.
     - capbank rows on the extracted bank
     - schematic in CI; extracted: not built yet
   * - N1
     - The linearity figure was read as never able to fail.
     - not taken
     - Wording fixed; the lower carrier is taken.
     - known-answer tests of the measurement, both orders
     - run in CI
   * - R1
     - A single-order coarse DAC walk at slow_hot can stop 48 codes from the null, which leaves about 37 dB.
     - serious
     - The coarse DAC phase uses the two-order probe pair (k = 32), still stepping by 16.
     - logic bench case at slow_hot with 3 x 150 uV plus 50 uV favouring the next code
     - run in CI
   * - R2
     - The rejection and gain rows must hold on the extracted core, but no configuration simulates it.
     - serious
     - A configuration of kind analog for the drawn core, with the rejection and gain benches on its extracted netlist.
     - signoff/pending until the core is drawn
     - not built yet
   * - R3
     - START held high past DONE clears the codes again if START is a level.
     - serious
     - START is a synchronised rising edge. DONE and the codes hold until the next edge or reset.
     - logic bench case with START held past DONE
     - run in CI

2. Operating points (D1)
------------------------

The operating bench was run once at each corner on the schematic, outside CI, with `make operating-points`. The whole canceller sits at cap code 100 and DAC code 128 with the preamplifier in auto-zero. The table of every active device is in doc/operating_points.rst. The RX amplifier's own devices keep a positive margin at every corner (the common-gate device, the sink and the bleed), which closes the headroom case of D1. The devices below sit at or below zero margin at one or more corners, and are left open in signoff/pending.

- Preamplifier, held in auto-zero for this run: the stage-1 loads n1a and n1b (down to -146 mV), the stage-1 tail mt1 (-121 mV) and the stage-2 loads n2a, n2b, k2a and k2b (-8 to -16 mV).
- RX amplifier: the PMOS source of the gate-bias replica, mp1 (-62 mV at slow_hot, -21 mV at slow_cold).
- DAC: the string source mp4 (-6 mV at slow_hot).

3. Detector curve (D8)
----------------------

The detector transfer curve was run once at typical on the schematic (bench detector_curve). Its fitted square-law coefficient is 5.0 per volt squared, against the 5.4 that 1/(4*n^2*UT) gives at 27 C, so the budget's weaker figure holds.

4. Whole-transient time (D10)
-----------------------------

A 100 ns slice of the whole transient (bench slice, typical, one thread, 25 ps) first took 150 s of CPU. The DAC was then rebuilt with fewer switches (doc/failures.rst, entry 15), and the slice takes 24 s. The four-step run is about 4.6 us, so it takes near 18 minutes at typical, three times the plan's 600 s.
