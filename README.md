# cicada-sar

cicada-sar is a 10-bit, 500 kS/s differential SAR ADC in SKY130, the housekeeping converter of a
power-management chip. It reads rail voltages, load currents and die temperature, and it is
designed to hold its figures from 1.62 to 1.98 V and from -40 to 125 °C. The input is sampled on
the top plates of two capacitive DACs by bootstrapped switches, twelve comparisons search on
sub-radix-2 integer weights (423 256 148 84 48 28 16 9 5 3 2 1, one dummy unit per side, 1024
units of 14 fF in each array), and the code is the plain weighted sum of the decisions. The
arrays switch monotonically upward, so plain inverters from VREF drive the bottom plates. No
calibration is needed because every weight is at most one more than the sum of the weights
below it, so a wrong early decision is corrected later.

```
            VINP ──► sar_bootstrap ──► TOPP ──┬── sar_cdac (P) ◄── CTRLP[10:0]
                                              │
                                              ├──► sar_comparator ──► sar_latch ──► COMP
                                              │      ▲ CLK (falling edge)               │
            VINN ──► sar_bootstrap ──► TOPN ──┴── sar_cdac (N) ◄── CTRLN[10:0]          │
                         ▲ SAMPLE                                                       ▼
                         └──────────────────── sar_ctrl (SystemVerilog) ◄── CLK, RST_N
                                                  CODE[9:0], VALID
```

A conversion takes 16 clocks of 8 MHz. The bottom plates return to VSS at cycle 0, the switches
track during cycles 1 to 3, and the comparator decides at the falling edges of cycles 4 to 15.
Full scale is ±1.2 V differential (1 LSB = 2.34 mV) around a 0.6 V common mode, with VREF =
1.2 V.

## Results

The comparator, the SR latch and the bootstrapped switch are drawn, and every bench simulates
their extracted netlists (capacitance only). The arrays stay schematic, with 0.25 pF of
estimated routing on each top plate, and the kit's buffers are simulated from the kit's own
layouts, extracted. signoff labels a row "met on the schematic" whenever its bench holds an
undrawn cell, which for the converter, tone, sampler and step benches is always the arrays.
The figures below come from one whole run of `.ci/run` on a clean clone of this revision
(every configuration's sign-off at once, 563 s wall and 44 CPU minutes on 8 cores, bound by the
main configuration's tone). The converter and the tone run on transistors with the controller in ngspice's
d_cosim on Icarus. Corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C), ss_hot (1.62 V,
125 °C) and ff_hot (1.98 V, 125 °C).

| Row (limit) | Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dc_codes, worst of six DC inputs after endpoint fit (≤ 2 LSB) | converter | 0.60 | 0.40 | 0.40 | 0.40 |
| startup, first conversion after power-up (≤ 2 LSB) | converter | 1.31 | 0.45 | 0.44 | 0.27 |
| Range margin of the ±95% codes (LSB) | converter | 13 | 15 | 15 | 11 |
| Gain error, untrimmed (%) | converter | +2.38 | +2.08 | +2.08 | +2.90 |
| Offset error, untrimmed, nominal (LSB) | converter | -0.5 | 0 | 0 | 0 |
| Lowest top plate after reset (mV) | converter | +5.8 | +0.7 | +10.1 | +0.6 |
| tone_tt, worst error against the fitted sine (≤ 2 LSB) | tone | 0.26 | | | |
| power_tt, VDD and VREF at 500 kS/s (≤ 150 µW, stretch 80) | tone | 15.4 µW | | | |
| sampler_sfdr at 238.3 kHz, -1 dBFS (≥ 66 dB) | sampler | 106.6 | 105.7 | 108.3 | 96.1 |
| Hold droop over 1.5 µs (LSB) | sampler | 0.070 | 0.047 | 0.058 | 0.083 |
| comparator_noise, worse CM, .noise estimate (≤ 0.5 mV) | comparator_noise | | | 0.165 | 0.191 |
| comparator_offset, sigma of 40 samples at 1.18 V CM (≤ 5 mV) | comparator_offset | 2.67 mV | | | |
| comparator_decision, 1 mV at 0.6 V CM (≤ 30 ns) | comparator_decision | 15.7 | 25.6 | 24.4 | 11.6 |
| cdac_settle, 55 ns after a step (≤ 0.25 LSB) | cdac_step | 0.038 | 0.038 | 0.061 | 0.069 |
| comparator_balance_high, nominal offset at 1.18 V CM (±0.25 mV) | comparator_offset | -0.01 | +0.01 | -0.01 | +0.03 |
| comparator_balance_low, nominal offset at 0.6 V CM (±0.25 mV) | comparator_offset | -0.01 | +0.01 | -0.01 | +0.03 |
| comparator_int_match, C(int_p) - C(int_n) (±0.25 fF) | comparator_balance | -0.111 | -0.111 | -0.112 | -0.112 |

The power splits into 9.9 µW from VDD and 5.5 µW from VREF. The gain error is positive because
the DAC steps are scaled by the top-plate attenuation α = C_array/(C_array + C_par) while the
input is not. The nominal offset error is a single code at one endpoint (-1.14 V converts to 13
at tt and to 14 at the other corners), and the start-up error at tt is the same code seen through
the endpoint line. The untrimmed offset over mismatch is in doc/mismatch.md. At 0.6 V CM the
comparator's offset sigma is 2.64 mV over the same 40 samples, and its noise 0.151 mV (ss_hot)
and 0.176 mV (ff_hot). The noise agrees with the charge formula 2·U_T·sqrt(γ·n·q/Q_int) within
10%. The nominal offsets of the drawn comparator sit at the offset search's resolution (0.02 mV).

The drawn cells have their own configurations (kind analog), each with DRC in the kit's KLayout
deck and in Magic, LVS and the cell's own rows at the four corners:

| Cell | Area (µm²) | Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| sar_comparator | 1186 | comparator_decision (≤ 30 ns) | 15.7 | 25.6 | 24.4 | 11.6 |
| | | comparator_noise (≤ 0.5 mV) | | | 0.165 | 0.191 |
| sar_latch | 15.1 | latch_delay (≤ 2 ns) | 0.21 | 0.33 | 0.29 | 0.16 |
| | | latch_hold (≤ 50 mV) | 20.7 | 27.6 | 22.6 | 23.4 |
| sar_bootstrap (one side) | 1313 | bootstrap_ron (≤ 150 Ω) | 50.7 | 56.8 | 85.9 | 57.2 |
| | | bootstrap_droop (≤ 0.5 LSB) | 0.0004 | 0.0021 | 0.0128 | 0.0154 |

Two planted faults run in every sign-off of the main configuration, each on a patched copy with
its layout rebuilt. comparator_narrow_pair enters the input pair 3.2 µm wide instead of 32 µm and
is caught by comparator_decision (56.3 ns at ss_cold), and comparator_no_dummies leaves the
pair's dummy fingers out of the layout script and is caught by the test of the drawn pair.

Every block's shortest bench also holds its rows at the four crossings of process, supply,
temperature and passives (doc/crossings.md, from `make crossings`). Over 8 mismatch seeds at tt
the converter's untrimmed offset has a standard deviation of 1.07 LSB (2.5 mV, worst +2.5 LSB),
in line with the comparator's 2.67 mV offset sigma, and the gain error stays at +2.385% because
the arrays' mismatch moves the ±95% codes by less than a code (doc/mismatch.md, from
`make mismatch`, on the same netlists as the table above). Rows not built yet (the model, the agreement
of model and transistors, the controller's bench and its OpenROAD flow) stand in
`signoff/pending`.

## Layout

Each cell is drawn by one Magic script under layout/, which reads its devices' sizes and
finger counts from the cell's schematic and places the kit's own device generators. The
comparator's input pair is one row of six 16 µm fingers in the order dummy, A, B, B, A, dummy,
each on its own diffusion, with the two integrating MIMs either side. The drain tracks of int_p
and int_n and the latch's cross wires swap sides on the cell's axis, so that each side's
coupling has a mirror of equal length. tests/test_comparator_layout.py reads the GDS for the
pair's common centroid, its ABBA order and its dummies. The pictures are made by
`make layout-png`.

| sar_comparator | sar_latch |
|---|---|
| ![sar_comparator](doc/layout/sar_comparator.png) | ![sar_latch](doc/layout/sar_latch.png) |

![sar_bootstrap](doc/layout/sar_bootstrap.png)

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: sar_bootstrap, sar_cdac, sar_comparator, sar_latch, and the top level sar_core that the benches include |
| `layout/` | One Magic script a drawn cell, and the renderer of the layout pictures |
| `rtl/` | The controller sar_ctrl and its d_cosim shell |
| `benches/` | ngspice decks and their post scripts |
| `sarmeas/` | Measurement code: weighted sum, endpoint fit, sine fit, spectra |
| `tests/` | pytest tests of the measurement code and of the drawn comparator's pair, and the planted faults |
| `signoff/` | The main configuration with its copy of the specification's limits, one configuration a drawn cell, the crossings sweep (sweeps/) and the open items |
| `doc/` | The design review table, the design failure notes, the crossings and mismatch records and the layout pictures |

## Running

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic and netgen (all as installed
on the `chip` machines, with the SKY130 kit under PDK_ROOT), Python 3 with numpy, pytest and
klayout, and `signoff`, the project's sign-off command.
Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`.

```
make converter   # installs the Python packages, builds the controller, converts at typical
make layout      # draws the comparator, latch and switch into build/layout/
make test        # the tests, then signoff run on every configuration in signoff/, all at once
make crossings   # outside CI: each block's shortest bench at the crossings (doc/crossings.md)
make mismatch    # outside CI: the converter at tt over 8 mismatch seeds (doc/mismatch.md)
```

`make converter` prints the seven codes of the converter bench (a start-up conversion and six DC
inputs) with their errors against the endpoint line. While designing, one bench runs at one
corner with `signoff sim signoff/sar_adc.toml BENCH --corner tt`.
