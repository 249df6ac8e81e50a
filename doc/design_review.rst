Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added three cases (R1 to R3), the runs of the first circuit a fourth (R4), and the drawn core and the linearity runs two more (R5 and R6). The first circuit was then reviewed as built (C1 to C12, section 5). Each finding is listed with its failing case, its severity, the fix taken and the test or run that covers it. The last column says whether that test or run has been run on the present design, and on what.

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
     - Constant 1.0 mA from IREF. The rppd load carries a fixed 0.25 mA and a PMOS bleed the rest.
     - gain and rx_match rows at slow_hot; operating-point table of every device at four corners
     - rows: extracted core, every corner in CI; table: once, outside CI (section 2)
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
     - logic bench and model rows: run in CI, 8 samples at four corners, 46.8 dB and 967 cycles at worst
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
     - null and capbank: extracted core in CI; agreement: run in CI at four corners, 0.026 dB at most over 12 points a corner
   * - D6
     - Floating cap-to-switch nodes are pumped by the carrier and by charge injection.
     - minor
     - Each node tied to R through 100 kohm of rppd.
     - rejection transient at -6 dBm from reset, codes stepped as the logic does
     - rejection rows in CI, the codes applied with the carrier on and settled for five tie time constants (C10)
   * - D7
     - Trapezoidal integration at 25 ps reads the tank one cap step off, a false ceiling near 49 dB.
     - serious
     - Benches whose figure depends on null depth run trapezoidal at 5 ps or less from the operating point with codes applied.
     - rejection bench at 5 and 2.5 ps, within 0.5 dB
     - rejection bench at tt (design bench rejection_fine, signoff sim, extracted core): 2.5 ps within 0.281 dB of 5 ps at 866 MHz and 0.179 dB at 915 MHz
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
     - extracted in CI (capbank_min 1.785 pF in signoff/furl_capbank.toml)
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
     - The cap bank, the tuning resistor and the RX amplifier are drawn, each with its own configuration of kind analog, and the main configuration simulates all three extracted.
     - gain and cancel rows in the main configuration; rejection rows when the model is built
     - gain, cancel and rejection: extracted core in CI
   * - R3
     - START held high past DONE clears the codes again if START is a level.
     - serious
     - START is a synchronised rising edge. DONE and the codes hold until the next edge or reset.
     - logic bench case with START held past DONE
     - run in CI
   * - R4
     - (restated as E5) The first sample after reset keeps part of the hold's start. From a start above the detector it kept 10 to 24 mV (tt), because the follower pulls its output and the hold down with its 5 uA sink only. From a start below, at slow_cold, the 0.6 um sample switch left 18 to 20 mV, and the first compare read a rise, so the search stopped after one step (doc/failures.rst, entry 32). A later sample in which the detector falls should keep part of the step in the same way (not run yet).
     - serious
     - Open. A 2.4 um switch left 5 mV from a low start and the search took four steps, but it raised comparator_noise at the ff, 1.32 V, -40 C crossing to 115.4 uV rms, so it was not taken. The search rows at slow_cold are listed in signoff/pending.
     - search bench at four corners, whose slow_cold operating point falls back to a transient one and starts the hold at 0.20 V; copies of the search deck with the hold forced low; two runs of the search deck to 1.3 us from two start states of the hold (section 4)
     - closed as E5 (section 6)
   * - R5
     - (restated as E1) The bank's unit wiring (0.2 um Metal3 bit lines and Metal4 column lines) adds series resistance that the capacitance-only extraction leaves out. An estimate from the drawn widths and lengths at 88 mohm a square gives about 0.85 mS at 915 MHz for bit 7 alone, against 0.08 to 0.12 mS for the switches at the null in the conductance budget.
     - major
     - Not changed yet. One run of the bank with Magic's resistance extraction (parasitics "rc", capbank bench, tt) gave 4.16 pF and 8.67 mS at code 255, against 5.02 pF and 0.39 mS with capacitance only. That netlist also holds wire resistors of up to 818 kohm between points of one switch node, which none of its drawn layers can give at its sheet resistance, so the run is not taken as a figure. Wider bit lines, with a resistance extraction that can be trusted on the array, come with the next revision of the bank.
     - capbank bench with the bank's wire resistance; tune bench at four corners
     - closed as E1 (section 6)
   * - R6
     - The DAC output settles through its tap resistance into the tuning gates, and no row checks it, because the whole transient moves only the cap code. A one-code step (135 to 136) keeps 0.3 to 4.4 % of its size at the strobe, 500 ns after the code moves, and the fine search's probe pair (96 to 160) keeps 0.6 to 1.5 %. A pair with more gate, as the linearity fix needs, keeps up to 28 and 25 %.
     - minor
     - Not changed on the present pair. A buffered DAC output must come before a longer tuning pair.
     - dac_step bench at four corners (make dac-step)
     - extracted tuning resistor, outside CI

2. Operating points (D1)
------------------------

The operating bench was run once at each corner, outside CI, with `make operating-points`, on the whole canceller with the three drawn blocks extracted. It runs one slot of the logic at cap code 100 and DAC code 128, and reads every device at the end of auto-zero and at the end of the amplify cycle. The table of every active device is in doc/operating_points.rst. Every device meant to be saturated keeps 50 mV or more of Vds margin at all four corners in both phases, which closes D1's headroom case and finding C4. The first circuit's table had the preamplifier's stage-1 loads and tail, its stage-2 loads, the RX gate-bias replica source and the DAC string source at or below zero. The repairs are in doc/failures.rst, entries 23 and 26.

3. Detector curve (D8)
----------------------

The detector transfer curve was run once at typical on the schematic (bench detector_curve). Its fitted square-law coefficient is 5.0 per volt squared, against the 5.4 that 1/(4*n^2*UT) gives at 27 C, so the budget's weaker figure holds. With the bias taken from IREF through furl_bias and the 2.4 um sample switch of doc/failures.rst, entry 39, the same bench gives 4.71 per volt squared (detector_curve, tt, schematic), 13 % under 5.4. The decision budget of the architecture rests on 5.4, so its margins shrink by that much at typical, and the model reads the curve at each corner rather than the budget's constant.

4. Whole-transient time (D10)
-----------------------------

A 100 ns slice of the whole transient (bench slice, typical, one thread) first took 150 s of CPU at 25 ps. The DAC was then rebuilt with fewer switches (doc/failures.rst, entry 15), and the slice took 24 s. The search bench now runs at 50 ps over 4.17 us (doc/failures.rst, entry 18). ngspice's own accounting of a slice gives 85 % of the time to device evaluation and about 3.1 Newton iterations a time point. Of the 452 compact-model instances, 252 are in the DAC.

The step was checked by running the same deck at 25 ps (make search-step, bench search_fine, typical, schematic). The first four runs below were made on an earlier machine with four to seven other simulations beside them and without the 1 Tohm shunt of doc/failures.rst, entry 19. The last two are the present deck, on the machine that made the README's run times: the 50 ps run alone (make cpu-times), the 25 ps run beside it.

.. list-table::
   :header-rows: 1

   * - run
     - step
     - detector fall
     - CPU
   * - search, START at 380 ns, 4.3 us
     - 50 ps
     - 61.1 mV
     - 491 s
   * - search_fine, same deck
     - 25 ps
     - 59.7 mV
     - 905 s
   * - search, START at 280 ns, 4.17 us
     - 60 ps
     - 60.4 mV
     - 621 s
   * - search, START at 280 ns, 4.17 us
     - 50 ps
     - 60.3 mV
     - 648 s
   * - search, present deck with the shunt
     - 50 ps
     - 52.9 mV
     - 1067 s
   * - search_fine, same deck
     - 25 ps
     - 51.6 mV
     - 2025 s

The falls at 50 and 25 ps agree within 2.6 % on the present deck and 2.4 % on the earlier one, inside the 10 % that the plan allows. The 60 ps run was slower than the 50 ps one, because truncation error already holds the step near 48 ps and the larger maximum only added rejected steps (613 in 100 ns against 74). The same slice takes 12.9 s on the earlier machine and 28.3 s on the present one, so the CPU time of a run changes by a factor of two between machines of this kind and by up to a third with the load of one machine. The whole transient keeps to its 600 s budget on neither machine under load, and on the present one not even alone (section 5, C2).

The shunt lowered the fall at tt from 60.3 to 52.9 mV. Two runs to 1.3 us with and without it (typical, schematic, outside CI) show why. The detector output is 509.8 mV before the first sample in both. The hold, which floats while RST_N is low, starts at 566.7 mV with the shunt and 622.4 mV without. The first sample shares its charge with the detector's output capacitor, and the follower pulls both down with its 5 uA sink only, so at the end of the sample the hold still reads 520.0 and 534.2 mV, and the detector 516.3 and 523.7 mV. The fall is taken from that first reading, so it moves by the 7.4 mV difference. The same slow pull-down should leave part of any downward step of the detector in a later sample as well; no run has measured that yet (section 1, R4).

5. Review of the first circuit
------------------------------

The findings of the review of the first circuit are listed below. C6, C8, C9, C10 and C12 were closed with the calibration model and the rejection, agreement and logic benches around it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - run
   * - C1
     - AZ fell on the strobe edge, so at 1.2 V and above the latch fired on equal preamplifier outputs and the search stopped after one step.
     - serious
     - AZ in cycles 1 to 3 of a slot, cycle 4 to amplify, STROBE in cycle 5 (doc/failures.rst, entry 17).
     - search_fall and search_steps at four corners; logic bench assertion on the phase order; offset bench with the same phase timing
     - search at four corners and logic bench: run in CI, the search met at three corners and missed at slow_cold through R4; settling bench (make settling) at four corners, schematic: for 100 uV at the preamplifier the output at the strobe is within 0.2 to 1.9 uV of its settled value, against 51 to 70 uV rms of comparator noise; for 1 mV within 3.8 to 19 uV (1.8 % of the input at slow_hot), part of it the gain's change with the input
   * - C2
     - The whole transient took 18 to 37 minutes of CPU a corner, and CI would pass 120 minutes on a 2-core machine.
     - serious
     - Search bench at 50 ps over 4.17 us, reset and START earlier (doc/failures.rst, entry 18). The trim benches keep one ngspice session and hold the code-independent nodes (entry 20), and predict the null from three points of the complex residual (entry 24), which brought tune from 112 to 34 s at tt. The hold bench runs its droop on 4 ns steps. The drawn blocks were redrawn with fewer and wider fingers, which brought the whole transient on the extracted core from more than 1700 s to 913 s at tt (entries 29 and 31). Still over their own budgets: the whole transient (step held near 48 ps by truncation error, entry 25) and the linearity bench (825 s, most of it in its settling runs).
     - CPU time of each bench at typical in the README (make cpu-times); core-minutes of CI
     - CI run in a fresh clone: 86.4 core-minutes, inside the 160 (README, section 7); two runs over their own budgets, open in signoff/pending
   * - C3
     - Rejection falls 5.3 dB from -20 to -6 dBm at slow_hot.
     - serious
     - With the DAC's sources saturated (C4) and the windows settled (C10), the row reads -0.71 dB at slow_hot on the schematic and -10.05 dB on the extracted core. Settled diagnostic runs found the tuning resistor's triode pair as the element that moves with the carrier, since an ideal conductance in its place gives +0.06 dB. A 0.5 um pair gave -3.14 dB but slowed the DAC's steps, so it was not taken (doc/failures.rst, entry 21).
     - linearity row at slow_hot
     - run in CI on the extracted core: missed after four recorded runs, met at -1.27 dB with the bank of doc/failures.rst, entry 33, and the measurement of E2 (section 6)
   * - C4
     - Preamplifier loads and tail, the RX gate-bias replica source and the DAC string source below 50 mV of margin.
     - moderate
     - The operating bench runs one slot of the logic. The stage-1 bleeds are fingers of the bias unit, the stage-2 cascode is removed, the DAC's PMOS sources run at a quarter of their current density, and the RX replica source has its own low-overdrive reference (doc/failures.rst, entries 23 and 26).
     - operating-point table at four corners, both preamplifier phases
     - run outside CI on the extracted core: every saturated device keeps 50 mV or more
   * - C5
     - One offset sample stopped with 'timestep too small', so the offset row had no sigma.
     - moderate
     - With the phase timing of C1 all 16 samples ran to a figure at tt (34.3 uV sigma). After the preamplifier changes of C4 two samples stopped at the strobe, and the bench's bias sources got the mirror's output resistance (doc/failures.rst, entry 30). All 16 run, 62.2 uV sigma.
     - comparator_offset row, 16 samples
     - schematic, run
   * - C6
     - The decision noise is the comparator's plus the detector's and the hold's.
     - minor
     - The model's decision noise is the root sum of squares of the comparator's input noise, the detector's counted once on the held and once on the live side, and the hold's, split by block from one .noise run of the same corner and sample (82 uV at tt).
     - calibration rows
     - run in CI, 8 samples at four corners
   * - C7
     - The replica was to be interdigitated with a pair in a block that is not drawn.
     - minor
     - The pair devices are interdigitated about a common centre; the replica rests on the servo's margin.
     - tuning rows on the extracted tuning resistor
     - run in CI, signoff/furl_tuning.toml and the main configuration
   * - C8
     - The model-moving fault cannot be caught by agreement or cal_cycles.
     - serious
     - The hold's dummy switch driven by SAMPLE instead of SAMPLE_B, a pedestal near -1.2 mV that the model reads, so it calibrates to worse codes. A detector fault was tried first and stopped the characterisation instead, and aimed at cal_rejection this fault left one sample without a figure (doc/failures.rst, entry 49).
     - the fault's entry, aimed at rejection_915
     - caught in the CI run of commit 2df5c7e: with the fault, rejection_915 reads 36.9 dB at tt (41.7 to 50.8 dB at the other corners), and rejection_866 38.3 dB at tt and 38.5 dB at slow_hot
   * - C9
     - Agreement codes fixed in the bench miss the null at other corners.
     - serious
     - Fixed offsets from the bench's own model codes, at least six points at 45 dB or less.
     - agreement row
     - run in CI at four corners: 12 points a corner, all at 36 to 44 dB, 0.018 to 0.026 dB of largest error
   * - C10
     - Rejection and linearity windows close before the switch-node ties settle.
     - serious
     - The linearity bench runs the carrier for five time constants of the slowest off tie at a 100 ps step, then starts its 5 ps window from the slow nodes' settled DC. The rejection bench uses the same windows, because without the settle its figure moved by 0.58 dB at fast_cold, over the 0.2 dB that would allow a shorter one (doc/failures.rst, entry 48).
     - linearity and rejection rows; one long 5 ps run as the check
     - linearity and rejection rows run in CI; the comparison without settle at four corners is design bench rejection_unsettled; the long run is in doc/failures.rst, entry 21
   * - C11
     - Rows were held at more corners than the lock names.
     - minor
     - Every row runs at the corners of its locked entry, and the bank rows at tt only.
     - the configuration
     - run in CI
   * - C12
     - The logic bench's plant, reset in mid-calibration and START high at reset release need stated ends.
     - minor
     - Reset in mid-run returns the logic to idle, and START held high through reset starts nothing. Each has a logic bench case with that stated end. The model's plant takes its parameters from tests/cases/plant_model.json, one characterisation at tt, and the model characterises YR and the gain from R to the drain.
     - logic bench cases
     - run in CI: every case, the model case ending at 117/141 in 492 cycles

6. Review of the drawn core
---------------------------

The drawn core and the corner repairs were reviewed as built, and the plan was revised after it (E1 to E12). R4 and R5 of section 1 are restated there as E5 and E1. The findings are listed below with the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - run
   * - E1
     - The bank's wiring, which the capacitance-only extraction leaves out, adds about 3.3 mS of shunt conductance near the trimmed codes at 915 MHz (bit 7's switch node 22.5 ohm, R 5.24 ohm at code 255), more than the tuning resistor can take back.
     - fatal
     - Each column of bits 5 to 7 has its own switch section under it, fed from both ends through via arrays. T and R are wide straps pinned at the centre, the fixed part is two MIMs on full-width straps, and the fixed part is 41 fF smaller for the wiring's added N-to-R and T-to-R capacitance (doc/failures.rst, entry 33).
     - the wiring check of the built GDS (make test), the 'tool:' row in signoff/pending, the capbank and null rows on the same GDS, the tune bench with the extracted resistances added at slow_hot, fast_cold and slow_bcs
     - wiring check: run in CI; capbank and null: extracted, in CI; tune with the resistances: once, outside CI, every null above 60 dB with the DAC 89 to 148
   * - E2
     - The linearity figure is set by the time step and by how deep the null happens to be, and the tuning gates are not carried into the window.
     - serious
     - r from AC, d from the -6 dBm window less AC at the warped frequency, each phasor against its own source, VG, G1 and G2 carried into the window, N and B printed (entry 36). Known-answer tests carry phase in both orders.
     - linearity row at slow_hot; one run with the -20 dBm windows; one run at 2.5 ps
     - all three run on the extracted core (entry 36); the row is met in CI at -1.27 dB, with B still 61.3 dB at 866 MHz, so its margin rests on the null's depth (entry 41)
   * - E3
     - Each tuning gate bar runs under the far device's risers, about 2 % of its capacitance to the wrong end, and the finger row has no end dummies.
     - serious
     - Each gate bar under its own risers, 1 um from the buses, a dummy finger at each end (entry 35).
     - tuning rows on the extracted tuning resistor, linearity row
     - tuning: extracted, in CI; linearity: in CI, missed
   * - E4
     - A failed operating point passes silently, since no bench catches ngspice's fall-back to a transient one.
     - serious
     - Every deck bench runs scripts/log_check.py on its log, and the command benches check every ngspice output, so a run with 'Transient op started' fails. A test feeds that line to both.
     - every bench at its corners; test_log_check
     - run in CI
   * - E5
     - The hold floats in reset, and a one-cycle sample at slow_cold leaves about 11 % of its step, so a START after DONE finds the hold at the detector's floor and the first compare reads a rise.
     - serious
     - SAMPLE and AZ high in reset and idle, every sample-only slot samples from its first settling cycle, a START in idle enters that slot at once. The sample switch is 2.4 um with a 1.2 um dummy (doc/failures.rst, entries 37 to 39). The latch output returns to zero, so the operating point converges at every corner. AZ and SAMPLE are now high together in reset, idle and the sample-only slots, where both preamplifier inputs sit on the tracking hold. STROBE never overlaps either, which the logic bench asserts.
     - search rows at four corners; logic bench phase checks and its case of START after DONE at the floor; the hold bench's memory at every corner and crossing
     - search and logic bench: run in CI; memory at the crossings: doc/crossings.rst
   * - E6
     - The amplifier's 1 mA runs in one 0.5 um riser, the sink returns through 42 ohm of ptap Metal1, and the reference finger is an island.
     - serious
     - Every source row joined on one plate through via arrays, a 3 um Metal1 and Metal2 VSS bus pinned at the centre, the reference fingers inside the sink's diffusion with dummies, current densities to the kit's rule (SG13G2 Process Specification, section 2.15) (entry 34).
     - LVS, the wiring check of S and VSS, the gain and rx_match rows
     - run in CI, extracted
   * - E7
     - Bare 10 uA sources feed the comparator and hold benches, so the noise leaves out the mirrors and no source has a finite output resistance.
     - moderate
     - The hold, comparator, offset and settling benches take their bias through furl_bias from IREF with its 10 Mohm (entry 38).
     - comparator_noise and hold rows
     - run in CI
   * - E8
     - The linearity change and the gain's division by Vemf/2 have no known-answer test.
     - moderate
     - Both are functions with tests: 60 against 70 dB reads -10 dB, 0.5 V against a Vemf/2 of 0.5 V reads 0 dB, and the phase cases of E2.
     - tests/test_rejection.py
     - run in CI
   * - E9
     - The README and the failures log gave different runs for the linearity figure, and the failures log claimed both-end feeds that the drawing did not have.
     - minor
     - Each figure names its run. Entry 31 now says what its drawing had, and the bank of entry 33 feeds both ends through via arrays.
     - reading the README and doc/failures.rst
     - done in this revision
   * - E10
     - Metal density in the bank is 0.7 to 18.7 % against the kit's minimum, and the dummy ring is tied to T.
     - minor
     - The ring is on VSS. Fill-blocking layers broke Magic's extraction (entry 33), so the fill rule is stated in the datasheet for the integrator.
     - datasheet, layout section
     - stated
   * - E11
     - The CPU table no longer fits the measured runs.
     - serious
     - The table is re-priced (architecture, verification section). The linearity bench needs only its -6 dBm windows and AC references. A settled rejection window was timed at tt before the model's work.
     - CPU times in the README, core-minutes of CI
     - CI run on commit 2df5c7e: 184.2 core-minutes, over the 160; the settled rejection bench, run for its rows and for the hold fault, takes about 62 core-minutes against 16, and the whole transient, linearity, offset, tune, null and hold are over their own allocations, open in signoff/pending
   * - E12
     - `make search` in a fresh clone stops with no GDS.
     - moderate
     - make search, make test and every design run build the GDS that they read.
     - the two commands in a fresh clone with an empty HOME
     - both run in fresh clones of commit aa75646 with an empty HOME: make test passed 112 tests and the wiring check, make search took 963 s of CPU and four steps (62.4 mV fall)
