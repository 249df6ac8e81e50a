# furl-null

furl-null is a self-calibrating TX-leakage canceller for the single-antenna front end of a UHF RFID reader, on IHP SG13G2 at 1.2 V. The antenna sits on the centre tap of an off-chip autotransformer between the TX end T and the RX end R. A balance network across the winding (an 8-bit cap bank and a tuning resistor set by an 8-bit DAC) nulls the carrier at R, a common-gate amplifier terminates R and drives the mixer, and a detector, an auto-zeroed comparator and a search state machine trim the two codes at start-up. The specification asks for 40 dB of TX-to-RX rejection at 866 and 915 MHz after calibration.

Only `signoff run` ending in SIGNOFF PASS is signed off. This first cut ends SIGNOFF OPEN, and every item still open is listed in `signoff/pending` with its figure and reason.

## 1. Block diagram

The blocks and their connections are shown below. Each analog block is one hand-written SPICE subcircuit in `netlist/`, and `netlist/furl_canceller.spice` joins them with the kit standard-cell drivers that sit between the logic and the analog.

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
| search_steps (steps) | search | 1 | 1 (tt) | ≥ 4 | missed |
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
| servo_stability (deg) | servo | 77.4 | 76.26 (fast_cold) | ≥ 45 | met |
| logic_bench (failures) | logic | 0 | 0 (tt) | ≤ 0 | met |
| logic_reset (outputs) | reset | 0 | 0 (tt) | ≤ 0 | met |
| gain_stretch (dB) | gain | 6.136 | 6.066 (fast_cold) | ≥ 7 | missed (stretch) |
| search_fall (mV) | search | none | none (tt, slow_cold, fast_cold); 67.6 at slow_hot | ≥ 1 | missed |
| comparator_offset (uV sigma) | offset | none | sample 8 of 16 did not converge | ≤ 150 | not measured |

The search rows miss because the logic drops AZ on the clock edge that raises the latch strobe, so the latch fires before the preamplifier has amplified (doc/failures.rst, entry 17). The rows of the calibration model, the logic flow and the drawn core have no bench yet. All of these are listed in `signoff/pending`.

## 3. Use

The main job runs the whole canceller with its logic at the typical corner, through reset, START and four search steps at 915 MHz and -6 dBm:

    make search

The project's own tests (measurement code, the logic benches under Icarus and the d_cosim smoke deck) run with:

    make test

`make signoff` runs the whole sign-off, as CI does. `.ci/run` installs what the project uses, builds the logic image for d_cosim from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## 4. Tools

The project needs `signoff` (the project's sign-off command), ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (the version whose runtime ngspice's `ivlng` loads), Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. CI installs make, NumPy and pytest, and expects the rest on the machine.

## 5. Contents

The repository is laid out as listed below.

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a block, and the top level `furl_canceller.spice` |
| `rtl/` | `furl_search.sv` and its d_cosim wrapper |
| `tb/` | self-checking logic bench with a behavioural plant, and the reset test |
| `benches/` | ngspice decks and the bench parts (autotransformer, mixer load) |
| `scripts/` | command benches (trim search, gain, loss, linearity) and measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design failures |

## 6. Run times

`.ci/run` took 1934 s of wall time on 8 cores in a fresh clone with an empty HOME, most of it the four whole transients, which run side by side. A 100 ns slice of the whole transient (bench slice, typical, one thread, 25 ps steps) takes 24 s of CPU, so the four-step run of about 4.6 us takes near 20 minutes at each corner.
