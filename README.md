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

Each figure below names the bench that made it. All come from the schematic (no block is drawn yet), from `signoff run signoff/furl.toml` over the four corners, and the limits are the specification's. The full table, with the least and greatest value of every row, is written to `build/signoff/furl/spec/table.md` by that run, and `doc/datasheet.rst` gives every corner.

| row | bench | tt | worst corner | limit | status |
|---|---|---|---|---|---|
RESULT_ROWS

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

RUN_TIMES
