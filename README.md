# furl-null

furl-null is a self-calibrating TX-leakage canceller for the single-antenna front end of a UHF RFID reader, on IHP SG13G2 at 1.2 V. The antenna sits on the centre tap of an off-chip autotransformer between the TX end T and the RX end R. A balance network across the winding (an 8-bit cap bank and a tuning resistor set by an 8-bit DAC) nulls the carrier at R, a common-gate amplifier terminates R and drives the mixer, and a detector, an auto-zeroed comparator and a search state machine trim the two codes at start-up. The specification asks for 40 dB of TX-to-RX rejection at 866 and 915 MHz after calibration.

Only `signoff run` ending in SIGNOFF PASS is signed off. The project ends SIGNOFF OPEN, and every item still open is listed in `signoff/pending` with its figure and reason.

## 1. Block diagram

The blocks and their connections are shown below. Each analog block is one hand-written SPICE subcircuit in `netlist/`, and `netlist/furl_canceller.spice` joins them with the kit standard-cell drivers that sit between the logic and the analog. The cap bank, the tuning resistor and the RX amplifier are drawn (section 3), and every bench simulates them extracted.

```
            TX (100 ohm)                         antenna (50 ohm)
                 |                                     |
                 T ------------ autotransformer ------ A ------------ R
                 |            (off chip, 8.5 nH)                       |
                 +--- furl_capbank (8 bit, 1.7 to 4.9 pF) -------------+
                 +--- furl_tuning (rppd shunt + triode pair) ----------+
                 |          ^ VG                                       |
                 |     furl_dac <- replica servo              furl_rxamp (common gate, 1 mA)
                 |          ^ DAC[7:0]                                 | RFOUT -> mixer
                 |          |                                   furl_detector
   CAP[7:0] -----+----------+-------------------------+               |
                 |                                    |         furl_hold (2.8 pF)
            furl_search (SystemVerilog) <-- DOUT --- furl_latch <- furl_preamp (auto-zero)
                 ^ CLK, RST_N, START       SAMPLE, AZ, STROBE ----------^
   furl_bias: 10 uA IREF mirrored to every block
```

## 2. Results

Each figure below names the bench that made it and its source: the extracted core where the bench simulates a drawn block (the cap bank, the tuning resistor and the RX amplifier from Magic's extraction, the other blocks from their schematics), the schematic where it simulates none, and RTL for the logic. All come from `signoff run signoff/furl.toml` over the four corners in the CI run of section 7, and the limits are the specification's. The calibration model, its rejection and agreement benches and the logic flow are built, but they have not been in a CI run, so their figures are given in `signoff/pending` with the design runs that made them (signoff sim, the model for the calibration rows, the extracted core at the model's codes for the rejection rows). The full table, with the least and greatest value of every row, is written to `build/signoff/furl/spec/table.md` by that run, and `doc/datasheet.rst` gives the same table with the operating conditions.

| row | bench | source | tt | worst corner | limit | status |
|---|---|---|---|---|---|---|
| null_low (MHz) | null | extracted core | 748.3 | 784.1 (fast_cold) | ≤ 825 | met |
| null_high (MHz) | null | extracted core | 1204 | 1161 (slow_cold) | ≥ 985 | met |
| gain (dB) | gain | extracted core | 6.453 | 5.944 (slow_hot) | ≥ 4 | met |
| tx_loss (dB) | txloss | extracted core | 3.193 | 3.209 (slow_hot) | ≤ 4.5 | met |
| linearity (dB) | linearity | extracted core |  | -1.271 (slow_hot) | ≥ -3 | met |
| supply_current (mA) | search | extracted core | 1.23 | 1.23 (tt) | ≤ 2 | met |
| search_fall (mV) | search | extracted core | 62.39 | 49.45 (fast_cold) | ≥ 1 | met |
| search_steps (steps) | search | extracted core | 4 | 4 (tt) | ≥ 4 | met |
| cancel_tt (dB) | tune | extracted core | 58.41 | 58.41 (tt) | ≥ 40 | met |
| cancel (dB) | tune | extracted core | 58.41 | 57.38 (slow_cold) | ≥ 40 | met |
| capbank_min (pF) | capbank | extracted core | 1.756 | 1.756 (tt) | ≤ 1.8 | met |
| capbank_max (pF) | capbank | extracted core | 5.021 | 5.021 (tt) | ≥ 4.8 | met |
| tuning_low (ohm) | tuning | extracted core | 209.3 | 234.3 (slow_hot) | ≤ 258.75 | met |
| tuning_high (ohm) | tuning | extracted core | 556.1 | 500.9 (fast_cold) | ≥ 431.25 | met |
| tuning_step (%) | tuning | extracted core | 0.6179 | 0.7149 (slow_cold) | ≤ 1 | met |
| rx_match (dB) | match | extracted core | 12.29 | 11.51 (fast_cold) | ≥ 10 | met |
| hold_cap (pF) | hold | schematic | 3.19 | 2.869 (fast_cold) | ≥ 2.5 | met |
| comparator_noise (uV rms) | comparator | schematic | 60.55 | 69.96 (slow_hot) | ≤ 100 | met |
| comparator_offset (uV sigma, 16 samples) | offset | schematic | 41.03 | 41.03 (tt) | ≤ 150 | met |
| servo_stability (deg) | servo | extracted core | 77.13 | 75.85 (fast_cold) | ≥ 45 | met |
| logic_bench (failures) | logic | RTL | 0 | 0 (tt) | ≤ 0 | met |
| logic_reset (outputs) | reset | RTL | 0 | 0 (tt) | ≤ 0 | met |
| gain_stretch (dB) | gain | extracted core | 6.453 | 5.944 (slow_hot) | ≥ 7 | missed (stretch) |

The search takes four steps at every corner, now that the hold tracks the detector in reset, idle and every sample-only slot and the latch's return-to-zero output gives the whole transient a converged operating point at every corner (doc/failures.rst, entries 37 to 39). The linearity row is met at -1.27 dB, but with little margin. Its balance change B is 61.3 dB at 866 MHz, about what it was when the row read -13.68 dB, and the row is met because the trimmed codes of the present bank give a null N of 58.6 dB there. A null deeper than about B + 7.7 dB at the trimmed codes would fail the row again, so the design target is B of N + 8 dB or more (doc/failures.rst, entries 36 and 41). gain_stretch is a stretch row and is not reached on the extracted core, although the gain bench reached 7.2 to 7.6 dB on the schematic core (entry 26). The rows of the calibration model and the logic flow have benches now, but no CI run has judged them. All of these are listed in `signoff/pending`.

## 3. Drawn core

The cap bank, the tuning resistor and the RX amplifier are drawn by short klayout.db scripts in `layout/`, which place the kit's PCells one at a time and draw their own wiring (`make layout`, GDS in `build/gds/`). Each drawn block has a configuration of kind analog in `signoff/` that runs the kit's DRC, LVS, extraction and its one row on the extracted layout, and the main configuration simulates all three extracted in every bench. The blocks are listed below with the `signoff run` of their own configurations in the CI run of section 7.

| block | layout | area (um2) | row on the extracted layout | worst corner | limit | verdict |
|---|---|---|---|---|---|---|
| furl_capbank | 16 by 16 common-centroid array of 2.89 um MIM units with a dummy ring on VSS, a switch section under each column of bits 5 to 7, T and R on wide straps pinned at the centre, the fixed part as two MIMs beside the array | 46119 | capbank_min 1.756 pF | tt (its only corner) | ≤ 1.8 | SIGNOFF PASS |
| furl_tuning | fixed rppd, triode pair interdigitated about a common centre on one diffusion with a dummy finger at each end and each gate bar under its own device, gate resistors and DC tie | 1342 | tuning_step 0.715 % | slow_cold | ≤ 1 | SIGNOFF PASS |
| furl_rxamp | common-gate device with every source row on one plate, sink with its reference fingers inside its diffusion and dummies, 3 um VSS bus pinned at the centre, bleed, load, replica, decoupling and coupling MIMs | 20425 | rx_match 11.51 dB | fast_cold | ≥ 10 | SIGNOFF PASS |

Signoff's extraction is capacitance only, so the wiring resistance of the drawn core is held by the project's own check, `scripts/wire_resistance.py`, which `make test` runs on the built GDS. It extracts each net with KLayout's square counting and the kit's typical Magic values, solves for the resistance that the net's own currents see, and fails when a net is over its budget (architecture, budgets section) or cannot be extracted. Its figures on the present GDS are listed below, with the shunt conductance each adds at 915 MHz.

| block | net | R (ohm) | budget (ohm) | shunt at 915 MHz (mS) |
|---|---|---|---|---|
| furl_capbank | bit 7 switch node | 0.406 | 1.803 | 0.037 |
| furl_capbank | bit 6 switch node | 1.002 | 3.607 | 0.023 |
| furl_capbank | bit 5 switch node | 2.004 | 7.214 | 0.011 |
| furl_capbank | bit 4 switch node | 11.25 | 14.43 | 0.016 |
| furl_capbank | bits 3 to 0 switch nodes | 21.3 to 57.8 | 28.9 to 231 | 0.008 or less |
| furl_capbank | T at code 255 | 0.086 | 0.25 | 0.067 |
| furl_capbank | R at codes 255 and 128 | 0.120 and 0.153 | 0.25 | 0.094 and 0.052 |
| furl_rxamp | S | 0.707 | 1.0 | 0.071 |
| furl_rxamp | VSS | 0.161 | 0.63 | 0.041 |

The bank is drawn without metal fill, because the kit's fill-blocking layers broke its extraction (doc/failures.rst, entry 33). The datasheet gives the fill rule for the integrator.

Two planted faults come with these parts, each a patch in `tests/faults/` that signoff applies to a copy. In the tuning resistor's script the MID via loop starts one row late, which LVS catches. In the DAC the servo's Miller capacitor is drawn 1.6 um wide instead of 16 um, which servo_stability catches at every corner. Both were caught in the CI run.

The views below are made from the GDS by `scripts/layout_plot.py` (`make layout-plots`).

![furl_capbank](doc/layout_furl_capbank.png)
![furl_tuning](doc/layout_furl_tuning.png)
![furl_rxamp](doc/layout_furl_rxamp.png)

## 4. Use

The main job runs the whole canceller with its logic at the typical corner, through reset, START and four search steps at 915 MHz and -6 dBm:

    make search

The project's own tests (measurement code, the log check, the logic benches under Icarus, the d_cosim smoke deck) and the wiring resistance check of the drawn core run with:

    make test

Both commands build what they need, the logic image for d_cosim and the drawn core's GDS, so they run in a fresh clone. `make signoff` runs the whole sign-off, as CI does. `.ci/run` installs what the project uses, builds the logic image for d_cosim and the drawn core's GDS from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

Every bench fails when ngspice falls back to a transient operating point: the deck benches run `scripts/log_check.py` on their log, and the command benches check every ngspice output for the same line. Design runs outside CI have their own targets: `make operating-points` (doc/operating_points.rst), `make crossings` (doc/crossings.rst, with the hold's one-cycle memory at the crossings and the four corners), `make settling` (the preamplifier's settling at the strobe), `make dac-step` (the DAC's code steps into the tuning gates), `make detector-curve`, `make search-step` (the transient's step check), `make layout-plots` (the PNG views in doc/) and `make cpu-times`. Two linearity checks run through `signoff sim signoff/furl.toml BENCH --corner slow_hot`: linearity_windows adds the -20 dBm windows beside the AC references, and linearity_fine repeats the bench at a 2.5 ps step.

## 5. Tools

The project needs `signoff` (the project's sign-off command), ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (the version whose runtime ngspice's `ivlng` loads), Python 3 with NumPy and pytest, KLayout's Python module in the Python that `$PYTHON_EXE` names, and the IHP SG13G2 PDK under `$PDK_ROOT`. CI installs make, NumPy and pytest, and expects the rest on the machine.

## 6. Contents

The repository is laid out as listed below.

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a block, and the top level `furl_canceller.spice` |
| `layout/` | klayout.db scripts of the drawn blocks, which write `build/gds/` |
| `rtl/` | `furl_search.sv` and its d_cosim wrapper |
| `tb/` | self-checking logic bench with a behavioural plant, and the reset test |
| `benches/` | ngspice decks and the bench parts (autotransformer, mixer load) |
| `scripts/` | command benches (trim search, gain, loss, linearity) and measurement code |
| `signoff/` | the configurations, the locked limits, the pending list, and the crossings' configuration in `crossings/` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, operating points, crossings, layout views |

## 7. Run times

`.ci/run` was run on commit da3bd0c in a fresh clone with an empty HOME, on 8 cores. It took 1256 s of wall time and ended green, with SIGNOFF OPEN for the main configuration and SIGNOFF PASS for the three drawn blocks, and 111 tests passed. Its table of values is the one in section 2 and is the same, value for value, as that of a signoff run of the main configuration on 4 cores on the commit before it. No bench log of the run holds 'Transient op started'. The commits after da3bd0c change the README, the datasheet and the pending list, and the linearity bench's reading of its --step option, which CI does not use. The CPU time of each `signoff run`, children included, is listed below against the 160 core-minutes that the architecture allows the whole of CI.

| configuration | user s | system s | core-minutes |
|---|---|---|---|
| signoff/furl.toml | 5692.51 | 44.93 | 95.6 |
| signoff/furl_capbank.toml | 15.06 | 1.52 | 0.3 |
| signoff/furl_rxamp.toml | 16.49 | 1.58 | 0.3 |
| signoff/furl_tuning.toml | 28.65 | 2.25 | 0.5 |
| all of .ci/run (builds, the four runs and the tests) | 5765.86 | 52.00 | 97.0 |

The CPU time of each bench is listed below (`make cpu-times` on commit da3bd0c, user plus system with children, each bench alone on one thread while the CI run above used the other cores, so these times are somewhat higher than on a quiet machine). The budgets are a corner's, from the architecture's verification section. Linearity runs at slow_hot, the only corner of its row, and the offset bench runs its 16 mismatch samples.

| bench | corner | CPU (s) | budget (s) |
|---|---|---|---|
| capbank | tt | 3.6 | 15 |
| null | tt | 20.3 | 15 |
| match | tt | 2.8 | 15 |
| tuning | tt | 6.9 | 15 |
| servo | tt | 2.6 | 15 |
| hold | tt | 17.3 | 15 |
| comparator | tt | 3.2 | 15 |
| offset | tt | 306.4 | 240 (16 x 15) |
| tune | tt | 44.7 | 40 |
| gain | tt | 31.4 | 40 |
| txloss | tt | 32.7 | 40 |
| linearity | slow_hot | 524.2 | 450 |
| search | tt | 1065.8 | 900 |
| logic | none | 1.5 | 60 |
| reset | none | 1.1 | 30 |
| slice | tt | 35.8 | none (design run) |

The whole transient took 873, 861, 978 and 1049 s at tt, slow_hot, slow_cold and fast_cold when it was run with one other simulation beside it (search bench, extracted core with the drawn blocks of doc/failures.rst, entry 31, and the logic and latch of entry 37). A settled rejection window, the codes applied with the carrier on, settled for five tie time constants and then read in a 5 ps window, took 155.5 s at 866 MHz and 257.2 s at 915 MHz at tt (bench linearity at tt, its -6 dBm windows, entry 36), 413 s for both carriers against the 120 s a corner that the architecture allows the rejection rows. The whole of CI keeps to its 160 core-minutes, but the runs named above are over their own budgets, and the item stays open in `signoff/pending`. A 100 ns slice of the whole transient (bench slice) took 35.8 s here, against 27.6 s in the run times of the previous revision and 12.9 s on an earlier machine, so these times move by a factor of two or more between machines and loads.
