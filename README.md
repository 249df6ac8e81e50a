# furl-null

furl-null is a self-calibrating TX-leakage canceller for the single-antenna front end of a UHF RFID reader, on IHP SG13G2 at 1.2 V. The antenna sits on the centre tap of an off-chip autotransformer between the TX end T and the RX end R. A balance network across the winding (an 8-bit cap bank and a tuning resistor set by an 8-bit DAC) nulls the carrier at R, a common-gate amplifier terminates R and drives the mixer, and a detector, an auto-zeroed comparator and a search state machine trim the two codes at start-up. The specification asks for 40 dB of TX-to-RX rejection at 866 and 915 MHz after calibration.

Only `signoff run` ending in SIGNOFF PASS is signed off. Every configuration ends SIGNOFF PASS in the CI run of section 7. The project's own open items, the linearity row's small margin and the CPU time of CI, are listed in `signoff/pending` with their figures and reasons, beside the wiring-resistance check that signoff cannot make.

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

Each figure below names the bench that made it and its source: the extracted core where the bench simulates a drawn block (the cap bank, the tuning resistor and the RX amplifier from Magic's extraction, the other blocks from their schematics), the schematic where it simulates none, the model for the calibration rows, RTL for the logic and the routed logic for the flow. All come from `signoff run signoff/furl.toml` in the CI run of section 7, and the limits are the specification's. The tt column is the typical corner (the median of the 8 tt samples for the calibration rows), and the worst corner is the one nearest its limit. `doc/datasheet.rst` gives the full table, with the least and greatest value of every row, the operating conditions, the calibration sequence and the plots.

| row | bench | source | tt | worst corner | limit | status |
|---|---|---|---|---|---|---|
| rejection_866 (dB) | rejection | extracted core at the model's codes | 52.98 | 52.98 (tt) | ≥ 40 | met |
| rejection_915 (dB) | rejection | extracted core at the model's codes | 51.73 | 51.73 (tt) | ≥ 40 | met |
| null_low (MHz) | null | extracted core | 748.3 | 784.1 (fast_cold) | ≤ 825 | met |
| null_high (MHz) | null | extracted core | 1204 | 1161 (slow_cold) | ≥ 985 | met |
| gain (dB) | gain | extracted core | 6.453 | 5.944 (slow_hot) | ≥ 4 | met |
| tx_loss (dB) | txloss | extracted core | 3.193 | 3.209 (slow_hot) | ≤ 4.5 | met |
| linearity (dB) | linearity | extracted core |  | -1.271 (slow_hot) | ≥ -3 | met |
| cal_rejection (dB) | calibration | model | 53.88 | 46.83 (slow_hot sample 7) | ≥ 40 | met |
| cal_cycles (cycles) | calibration | model | 644.5 | 967 (slow_cold sample 5) | ≤ 2048 | met |
| supply_current (mA) | search | extracted core | 1.23 | 1.23 (tt) | ≤ 2 | met |
| agreement (dB) | agreement | model against extracted core | 0.019 | 0.026 (slow_cold) | ≤ 3 | met |
| search_fall (mV) | search | extracted core | 62.39 | 49.45 (fast_cold) | ≥ 1 | met |
| search_steps (steps) | search | extracted core | 4 | 4 (tt) | ≥ 4 | met |
| cancel_tt (dB) | tune | extracted core | 58.41 | 58.41 (tt) | ≥ 40 | met |
| cancel (dB) | tune | extracted core | 58.41 | 57.38 (slow_cold) | ≥ 40 | met |
| capbank_min (pF) | capbank | extracted core | 1.756 | 1.756 (tt) | ≤ 1.8 | met |
| capbank_max (pF) | capbank | extracted core | 5.021 | 5.021 (tt) | ≥ 4.8 | met |
| tuning_low (ohm) | tuning | extracted core | 209.3 | 234.3 (slow_hot) | ≤ 258.75 | met |
| tuning_high (ohm) | tuning | extracted core | 556.1 | 500.9 (fast_cold) | ≥ 431.25 | met |
| tuning_step (%), largest step between adjacent codes inside 258.75 to 431.25 ohm | tuning | extracted core | 0.6179 | 0.7149 (slow_cold) | ≤ 1 | met |
| rx_match (dB) | match | extracted core | 12.29 | 11.51 (fast_cold) | ≥ 10 | met |
| hold_cap (pF) | hold | schematic | 3.19 | 2.869 (fast_cold) | ≥ 2.5 | met |
| comparator_noise (uV rms) | comparator | schematic | 60.55 | 69.96 (slow_hot) | ≤ 100 | met |
| comparator_offset (uV) | offset | schematic | 41.03 | 41.03 (tt, sigma of 16 samples) | ≤ 150 | met |
| servo_stability (deg) | servo | extracted core | 77.13 | 75.85 (fast_cold) | ≥ 45 | met |
| logic_bench (failures) | logic | RTL | 0 | 0 | ≤ 0 | met |
| logic_reset (outputs) | reset | RTL | 0 | 0 | ≤ 0 | met |
| setup_slow (ns) | flow | flow (routed logic) | 45.06 | 45.06 | ≥ 0 | met |
| hold_slow (ns) | flow | flow (routed logic) | 0.3378 | 0.3378 | ≥ 0 | met |
| setup_fast (ns) | flow | flow (routed logic) | 47.92 | 47.92 | ≥ 0 | met |
| hold_fast (ns) | flow | flow (routed logic) | 0.1089 | 0.1089 | ≥ 0 | met |
| route (violations) | flow | flow (routed logic) | 0 | 0 | ≤ 0 | met |
| rejection_866_stretch (dB) | rejection | extracted core at the model's codes | 52.98 | 52.98 (tt) | ≥ 46 | met (stretch) |
| rejection_915_stretch (dB) | rejection | extracted core at the model's codes | 51.73 | 51.73 (tt) | ≥ 46 | met (stretch) |
| gain_stretch (dB) | gain | extracted core | 6.453 | 5.944 (slow_hot) | ≥ 7 | missed (stretch) |

The rejection rows are read on the extracted core at the codes that the model calibrates to at each corner, with the codes applied and the carrier on for five time constants of the switch-node ties before a 5 ps window (doc/failures.rst, entry 48). They read 51.73 to 60.98 dB over the four corners. The model's own small-signal figure at the same codes differs by up to 3.68 dB (slow_cold, 915 MHz, where both lie above 60 dB). So deep in the null a small absolute difference moves the figure by several dB, and the transient carries the -6 dBm carrier's level dependence (the linearity row) and the 5 ps step, which the model leaves out. The agreement row compares the two at 45 dB or less, where the codes are set. The agreement bench compares the model with the extracted core in AC at 12 points a corner (cap 3 and 5 codes and DAC 24 codes either side of the model's codes at each carrier), all 12 at 45 dB or less, and the largest error is 0.026 dB.

The linearity row is met at -1.27 dB, but with little margin. Its balance change B is 61.3 dB at 866 MHz, about what it was when the row read -13.68 dB, and the row is met because the trimmed codes of the present bank give a null N of 58.6 dB there. A null deeper than about B + 7.7 dB at the trimmed codes would fail the row again, so the design target is B of N + 8 dB or more (doc/failures.rst, entries 36 and 41), and it stays open in `signoff/pending`. gain_stretch is a stretch row and is not reached on the extracted core, although the gain bench reached 7.2 to 7.6 dB on the schematic core (entry 26).

The supply current at typical is listed below. The whole transient runs the logic in d_cosim, which draws no current, so the logic's share comes from the OpenROAD flow's power report.

| part | budget (mA) | figure (mA) | source |
|---|---|---|---|
| analog blocks and the kit standard-cell drivers | 1.32 | 1.23 | whole transient after START, extracted core, tt (bench search) |
| search logic at 10 MHz | 0.03 | 0.094 | 124 uW at the flow's fast corner (1.32 V, -40 C), the higher of its two corners, at the timer's default activity (bench flow) |
| total | 1.35 | 1.32 | against the 2.0 mA of the supply_current row |

The logic takes about three times its share of the architecture's budget, and the total stays a third under the row's limit.

The calibration model (`model/furl_model.py`) computes the hybrid's residual VR = VT*(Yb - Y0)/(YR + Y0 + Yb) for every pair of codes from the bank's per-bit two-port with its pairwise terms, the tuning resistor's conductance table, YR and the gain from R to the amplifier drain, the detector's curve, the hold's pedestal, droop and one-cycle memory, the comparator's offset, and the decision noise as the root sum of squares of the comparator, detector and hold terms. `model/characterise.py` takes every parameter from block simulations of the same corner and mismatch sample, about 30 to 36 s of CPU a sample. The RTL search itself then runs under Icarus against a plant that reads the model's detector output and a seeded noise sequence (`tb/model_plant.sv`). The logic bench also drives the RTL through the model's plant with the parameters of one characterisation at tt, `tests/cases/plant_model.json`, which the design bench calibration_case writes (`signoff sim signoff/furl.toml calibration_case --corner tt`). The flow bench runs the kit's stock OpenROAD flow on `rtl/furl_search.sv` at 10 MHz with its slow and fast corners and a 5 % derate (`scripts/flow.py`, `make flow`).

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

Four planted faults are listed, each a patch in `tests/faults/` that signoff applies to a copy. In the tuning resistor's script the MID via loop starts one row late, which LVS catches. In the DAC the servo's Miller capacitor is drawn 1.6 um wide instead of 16 um, which servo_stability catches. In the search logic a fine pair moves the centre on one order's vote, which the logic bench catches. In the hold the dummy switch is driven by SAMPLE instead of SAMPLE_B, which leaves a pedestal near -1.2 mV; the model reads it, calibrates to worse codes, and rejection_915 catches it at tt. All four were caught in the CI run of section 7.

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

Every bench fails when ngspice falls back to a transient operating point: the deck benches run `scripts/log_check.py` on their log, and the command benches check every ngspice output for the same line. Design runs outside CI have their own targets: `make operating-points` (doc/operating_points.rst), `make crossings` (doc/crossings.rst, with the hold's one-cycle memory at the crossings and the four corners), `make settling` (the preamplifier's settling at the strobe), `make dac-step` (the DAC's code steps into the tuning gates), `make detector-curve`, `make search-step` (the transient's step check), `make layout-plots` (the PNG views in doc/), `make rejection-checks` (the rejection bench without its settle at the four corners, and at 2.5 ps at tt), `make plots` (the datasheet's plots, from a `make signoff` run and a null sweep at three corners) and `make cpu-times`. Two linearity checks run through `signoff sim signoff/furl.toml BENCH --corner slow_hot`: linearity_windows adds the -20 dBm windows beside the AC references, and linearity_fine repeats the bench at a 2.5 ps step.

## 5. Tools

The project needs `signoff` (the project's sign-off command), ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (the version whose runtime ngspice's `ivlng` loads), Python 3 with NumPy, pytest and Matplotlib (for the datasheet's plots), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module in the Python that `$PYTHON_EXE` names, and the IHP SG13G2 PDK under `$PDK_ROOT`. CI installs make, time, NumPy, pytest and Matplotlib, and expects the rest on the machine.

## 6. Contents

The repository is laid out as listed below.

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a block, and the top level `furl_canceller.spice` |
| `layout/` | klayout.db scripts of the drawn blocks, which write `build/gds/` |
| `rtl/` | `furl_search.sv` and its d_cosim wrapper |
| `tb/` | self-checking logic bench with a behavioural plant, and the reset test |
| `model/` | the calibration model, its characterisation of the blocks, and the calibration, rejection and agreement benches |
| `flow/` | the OpenROAD flow's configuration and constraints for the search logic |
| `benches/` | ngspice decks and the bench parts (autotransformer, mixer load) |
| `scripts/` | command benches (trim search, gain, loss, linearity) and measurement code |
| `signoff/` | the configurations, the locked limits, the pending list, and the crossings' configuration in `crossings/` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, operating points, crossings, layout views and plots |

## 7. Run times

`.ci/run` was run on commit 2df5c7e in a fresh clone with an empty HOME, on 8 cores. It took 2530 s of wall time and ended green, with SIGNOFF PASS for the main configuration and for the three drawn blocks, all four planted faults caught, and 264 tests passed. Its table of values is the one in section 2. No bench log of the run holds 'Transient op started'. The commits after 2df5c7e change the README, the datasheet, the design review table, the design failures, the pending list and the plots in doc/, and two readers that CI's figures do not depend on: the results table now takes its corner-free benches from the configuration and names the window of the tuning_step row in that row's cell (its table of the CI run's values is otherwise the same, row for row), and the calibration bench's CPU reader calls furl_front's. `.ci/run` was run again on commit 010c050, the last of them, in a fresh clone with an empty HOME on 8 cores. It ended green with SIGNOFF PASS for all four configurations, all four planted faults caught and 265 tests passed, and no bench log holds 'Transient op started'. Its values give section 2's table row for row. It took 2665 s of wall time and 11627.21 s user and 149.01 s system, 196.3 core-minutes (signoff/furl.toml 194.7 of them). The commits after it change only this paragraph and the place from which the datasheet's tuning plot takes the bounds of its shaded band, which are the same. The CPU time of each `signoff run` in the run on 2df5c7e, children included, is listed below against the 160 core-minutes that the architecture allows the whole of CI.

| configuration | user s | system s | core-minutes |
|---|---|---|---|
| signoff/furl.toml | 10830.92 | 130.75 | 182.7 |
| signoff/furl_capbank.toml | 18.46 | 1.84 | 0.3 |
| signoff/furl_rxamp.toml | 16.77 | 1.47 | 0.3 |
| signoff/furl_tuning.toml | 28.34 | 2.10 | 0.5 |
| all of .ci/run (builds, the four runs and the tests) | 10911.86 | 138.07 | 184.2 |

The whole of CI is over its 160 core-minutes by about 24, and the item stays open in `signoff/pending`. The settled rejection bench takes about 450 s a corner against the 120 s of the architecture's table, because without its settle the figure moved by 0.58 dB at fast_cold and a shorter settle did no better (doc/failures.rst, entry 48). It runs twice in CI, once for the rejection rows and once for the hold fault, which is aimed at rejection_915 (entry 49), so the two take about 62 core-minutes against the 16 of the table.

The CPU time of each bench is listed below, user plus system with children, at typical on one thread, against a corner's budget from the architecture's verification section. The calibration, rejection, agreement and flow rows were run on commit 2df5c7e with `signoff sim` side by side with up to eleven other simulations on 8 cores, and the rest with `make cpu-times` on commit da3bd0c while a CI run used the other cores, so these times are somewhat higher than on a quiet machine. Linearity runs at slow_hot, the only corner of its row, and the offset and calibration benches run their 16 and 8 mismatch samples.

| bench | corner | CPU (s) | budget (s) | commit |
|---|---|---|---|---|
| capbank | tt | 3.6 | 15 | da3bd0c |
| null | tt | 20.3 | 15 | da3bd0c |
| match | tt | 2.8 | 15 | da3bd0c |
| tuning | tt | 6.9 | 15 | da3bd0c |
| servo | tt | 2.6 | 15 | da3bd0c |
| hold | tt | 17.3 | 15 | da3bd0c |
| comparator | tt | 3.2 | 15 | da3bd0c |
| offset | tt | 306.4 | 240 (16 x 15) | da3bd0c |
| tune | tt | 44.7 | 40 | da3bd0c |
| gain | tt | 31.4 | 40 | da3bd0c |
| txloss | tt | 32.7 | 40 | da3bd0c |
| linearity | slow_hot | 524.2 | 450 | da3bd0c |
| search | tt | 1065.8 | 900 | da3bd0c |
| calibration | tt | 326.9 | 320 (8 x 40) | 2df5c7e |
| rejection | tt | 542.4 | 120 | 2df5c7e |
| agreement | tt | 61.8 | 90 | 2df5c7e |
| logic | none | 1.5 | 60 | da3bd0c |
| reset | none | 1.1 | 30 | da3bd0c |
| flow | none | 324.5 | 480 | 2df5c7e |
| slice | tt | 35.8 | none (design run) | da3bd0c |

In the CI run, the rejection bench's runs at tt took 32 s for the model, 74 and 169 s for the settles at 866 and 915 MHz (480 and 960 ns of carrier at a 100 ps step) and 90 and 77 s for the two 5 ps windows, read from the times of its files. The calibration bench took about 41 s a sample, of which the characterisation is 29 to 36 s. The whole transient took 873, 861, 978 and 1049 s at tt, slow_hot, slow_cold and fast_cold when it was run with one other simulation beside it (entries 31 and 37). A 100 ns slice of the whole transient (bench slice) took 35.8 s here, against 27.6 s in the run times of the previous revision and 12.9 s on an earlier machine, so these times move by a factor of two or more between machines and loads.
