# furl-null

furl-null is a self-calibrating TX-leakage canceller for the single-antenna front end of a UHF RFID reader, on IHP SG13G2 at 1.2 V. The antenna sits on the centre tap of an off-chip autotransformer between the TX end T and the RX end R. A balance network across the winding (an 8-bit cap bank and a tuning resistor set by an 8-bit DAC) nulls the carrier at R, a common-gate amplifier terminates R and drives the mixer, and a detector, an auto-zeroed comparator and a search state machine trim the two codes at start-up. The specification asks for 40 dB of TX-to-RX rejection at 866 and 915 MHz after calibration.

Only `signoff run` ending in SIGNOFF PASS is signed off. This first cut ends SIGNOFF OPEN, and every item still open is listed in `signoff/pending` with its figure and reason.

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

Each figure below names the bench that made it. All come from the schematic (no block is drawn yet), from `signoff run signoff/furl.toml` over the four corners, and the limits are the specification's. The full table, with the least and greatest value of every row, is written to `build/signoff/furl/spec/table.md` by that run, and `doc/datasheet.rst` gives the same table with the operating conditions.

| row | bench | tt | worst corner | limit | status |
|---|---|---|---|---|---|
| null_low (MHz) | null | 757.3 | 794.8 (fast_cold) | ≤ 825 | met |
| null_high (MHz) | null | 1215 | 1170 (slow_cold) | ≥ 985 | met |
| gain (dB) | gain | 6.136 | 6.066 (fast_cold) | ≥ 4 | met |
| tx_loss (dB) | txloss | 3.064 | 3.098 (fast_cold) | ≤ 4.5 | met |
| linearity (dB) | linearity |  | -5.281 (slow_hot) | ≥ -3 | missed |
| supply_current (mA) | search | 1.23 | 1.23 (tt) | ≤ 2 | met |
| search_fall (mV) | search | 52.93 | 39.96 (fast_cold) | ≥ 1 | met |
| search_steps (steps) | search | 4 | 4 (tt) | ≥ 4 | met |
| cancel_tt (dB) | tune | 59.47 | 59.47 (tt) | ≥ 40 | met |
| cancel (dB) | tune | 59.47 | 55.5 (slow_hot) | ≥ 40 | met |
| capbank_min (pF) | capbank | 1.719 | 1.719 (tt) | ≤ 1.8 | met |
| capbank_max (pF) | capbank | 4.896 | 4.896 (tt) | ≥ 4.8 | met |
| tuning_low (ohm) | tuning | 211.5 | 236.8 (slow_hot) | ≤ 258.75 | met |
| tuning_high (ohm) | tuning | 556.1 | 500.8 (fast_cold) | ≥ 431.25 | met |
| tuning_step (%) | tuning | 0.612 | 0.7116 (slow_cold) | ≤ 1 | met |
| rx_match (dB) | match | 13.49 | 12.07 (fast_cold) | ≥ 10 | met |
| hold_cap (pF) | hold | 3.185 | 2.89 (fast_cold) | ≥ 2.5 | met |
| comparator_noise (uV rms) | comparator | 53.46 | 62.25 (slow_hot) | ≤ 100 | met |
| comparator_offset (uV sigma, 16 samples) | offset | 34.35 | 34.35 (tt) | ≤ 150 | met |
| servo_stability (deg) | servo | 77.4 | 76.26 (fast_cold) | ≥ 45 | met |
| logic_bench (failures) | logic | 0 | 0 (tt) | ≤ 0 | met |
| logic_reset (outputs) | reset | 0 | 0 (tt) | ≤ 0 | met |
| gain_stretch (dB) | gain | 6.136 | 6.066 (fast_cold) | ≥ 7 | missed (stretch) |

The linearity row misses at slow_hot at its first attempt (doc/failures.rst, entry 21, and signoff/pending), and gain_stretch is a stretch row not yet reached. The rows of the calibration model, the logic flow and the drawn core have no bench yet. All of these are listed in `signoff/pending`.

## 3. Drawn core

The cap bank, the tuning resistor and the RX amplifier are drawn by short klayout.db scripts in `layout/`, which place the kit's PCells one at a time and draw their own wiring (`make layout`, GDS in `build/gds/`). Each drawn block has a configuration of kind analog in `signoff/` that runs the kit's DRC, LVS, extraction and its one row on the extracted layout, and the main configuration simulates all three extracted in every bench. The blocks are listed below with the last `signoff run` of their own configurations.

| block | layout | area (um2) | row on the extracted layout | worst corner | limit | verdict |
|---|---|---|---|---|---|---|
| furl_capbank | 16 by 16 common-centroid array of 2.89 um MIM units with a dummy ring, fixed part beside it, switches, gate resistors and ties below | 36836 | capbank_min 1.786 pF | tt (its only corner) | ≤ 1.8 | SIGNOFF PASS |
| furl_tuning | fixed rppd, triode pair interdigitated about a common centre on one diffusion, gate resistors and DC tie | 1150 | tuning_step 0.715 % | slow_cold | ≤ 1 | SIGNOFF PASS |
| furl_rxamp | common-gate device, sink with its reference finger at the centre and dummies at the ends, bleed, load, replica, decoupling and coupling MIMs | 19735 | rx_match 11.75 dB | fast_cold | ≥ 10 | SIGNOFF PASS |

The views below are made from the GDS by `scripts/layout_plot.py` (`make layout-plots`).

![furl_capbank](doc/layout_furl_capbank.png)
![furl_tuning](doc/layout_furl_tuning.png)
![furl_rxamp](doc/layout_furl_rxamp.png)

## 4. Use

The main job runs the whole canceller with its logic at the typical corner, through reset, START and four search steps at 915 MHz and -6 dBm:

    make search

The project's own tests (measurement code, the logic benches under Icarus and the d_cosim smoke deck) run with:

    make test

`make signoff` runs the whole sign-off, as CI does. `.ci/run` installs what the project uses, builds the logic image for d_cosim and the drawn core's GDS from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

Design runs outside CI have their own targets: `make operating-points` (doc/operating_points.rst), `make crossings` (doc/crossings.rst), `make settling` (the preamplifier's settling at the strobe), `make search-step` (the transient's step check), `make layout-plots` (the PNG views in doc/) and `make cpu-times`.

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

`.ci/run` took 1429 s of wall time on 8 cores in a fresh clone with an empty HOME, and ended green with SIGNOFF OPEN. Its `signoff run` took 7696 s of user and 74 s of system CPU, 129.5 core-minutes in all, against the 160 that the architecture allows the whole of CI. A run of the same benches just before it took 1333 s and 115.8 core-minutes. The four whole transients run side by side and take most of the wall time.

The CPU time of each bench at typical, run alone and one at a time on one thread (`make cpu-times`, user plus system, children included), is listed below with its budget a corner. Linearity runs at slow_hot, the only corner of its row. The offset bench runs its 16 mismatch samples.

| bench | corner | CPU (s) | budget (s) |
|---|---|---|---|
| capbank | tt | 2.4 | 15 |
| null | tt | 12.2 | 15 |
| match | tt | 2.0 | 15 |
| tuning | tt | 9.0 | 15 |
| servo | tt | 3.0 | 15 |
| hold | tt | 17.0 | 15 |
| comparator | tt | 4.8 | 15 |
| offset | tt | 385.9 | 480 (16 x 30) |
| tune | tt | 111.7 | 90 |
| gain | tt | 61.7 | 90 |
| txloss | tt | 71.8 | 90 |
| linearity | slow_hot | 410.7 | 90 |
| search | tt | 1066.9 | 600 |
| logic | none | 2.5 | 60 |
| reset | none | 2.2 | 30 |
| slice | tt | 30.9 | none (design run) |

The whole transient, tune, linearity and the hold bench are over their budgets on this machine, and the item stays open in `signoff/pending`. A 100 ns slice of the whole transient (bench slice, typical, one thread, 50 ps steps as the search bench) takes 28.3 s of CPU by the bench's own count. The same slice took 12.9 s on an earlier machine of the same kind, so these times change by a factor of two from one machine to another.
