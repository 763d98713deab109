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
track during cycles 1 to 3 with the comparator held in reset, and the comparator decides at the
falling edges of cycles 4 to 15.
Full scale is ±1.2 V differential (1 LSB = 2.34 mV) around a 0.6 V common mode, with VREF =
1.2 V.

## Results

The full datasheet, with every row at every corner, the ports and timing, the offset and gain
spread, the power split, the areas and the plots, is [doc/datasheet.md](doc/datasheet.md).

The comparator, the SR latch and the bootstrapped switch are drawn, and every bench simulates
their extracted netlists (capacitance only). The arrays stay schematic, with 0.25 pF of
estimated routing on each top plate, and the kit's buffers and clock gate are simulated from the
kit's own layouts, extracted. signoff labels a row "met on the schematic" whenever its bench holds
an undrawn cell, which for the converter, tone, sampler, step, model and agreement benches is
always the arrays. The figures below come from one whole run of `.ci/run` on a clean clone of
revision 078b2cc (every configuration's sign-off at once, 717 s wall and 73 CPU minutes on 8
cores). The converter and the tone run on transistors with the controller in ngspice's d_cosim on
Icarus. The model takes its parameters from block runs of the same netlists at the same corner.
Corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C), ss_hot (1.62 V, 125 °C) and ff_hot
(1.98 V, 125 °C).

| Row (limit) | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dc_codes, worst of six DC inputs after endpoint fit (≤ 2 LSB) | transistors | 0.40 | 0.60 | 0.60 | 0.40 |
| startup, first conversion after power-up (≤ 2 LSB) | transistors | 0.45 | 0.29 | 0.29 | 0.60 |
| Gain error, untrimmed (%) | transistors | +2.08 | +1.67 | +1.67 | +2.49 |
| tone_tt, worst error against the fitted sine (≤ 2 LSB) | transistors | 0.49 | | | |
| power_tt, VDD and VREF at 500 kS/s (≤ 150 µW, stretch 80) | transistors | 14.4 µW | | | |
| sampler_sfdr at 238.3 kHz, -1 dBFS (≥ 66 dB) | transistors | 106.6 | 105.7 | 108.3 | 96.1 |
| comparator_noise, worse CM (≤ 0.5 mV) | extracted, .noise estimate | | | 0.165 | 0.191 |
| comparator_offset, sigma of 40 seeds (≤ 5 mV) | extracted | 2.67 mV | | | |
| model_sndr, mean of 40 seeds (≥ 58 dB, stretch 60) | model | 60.92 | 61.01 | 60.79 | 60.89 |
| model_dnl, worst of 40 seeds (≤ 0.7 LSB) | model | 0.22 | 0.19 | 0.20 | 0.27 |
| model_missing_codes, sum of 40 seeds (0) | model | 0 | 0 | 0 | 0 |
| model_agreement, six DC codes (≤ 2 LSB) | model and transistors | 0 | 1 | 0 | 1 |
| logic_bench failures (0), logic_codes (≥ 1024), logic_reset (0) | RTL in Icarus | 0, 1024, 0 | | | |
| flow_routed (0), flow_setup and flow_hold slack (≥ 0 ns) | routed netlist | 0, 2.38, 0.14 | | | |
| Controller power at 8 MHz, reported | routed netlist | 56 µW | | | |

The power splits into 8.9 µW from VDD and 5.5 µW from VREF. The gain error is positive because
the DAC steps are scaled by the top-plate attenuation α = C_array/(C_array + C_par) while the
input is not. The model measures α electrically on the top plate (0.976 to 0.983) and prints the
sum of the netlist's capacitors beside it as a cross-check (about 41 fF of device capacitance per
top plate is not in that sum). It also measures every weight of both arrays on its top plate,
one weight at a time from one held input with the comparator in reset, and converts with those
weights in place of the unit counts read from the netlist, which stay as the cross-check. A
coupling from TOP to a switching wire shrinks the weight that switches with it, and only the
measurement sees that. The comparator's project rows (decision time, nominal offsets,
int_p/int_n balance) and the array's settling row are in the datasheet.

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
| sar_cdac (one side) | 29605 | cdac_settle (≤ 0.25 LSB) | 0.037 | 0.140 | 0.115 | 0.064 |

Four planted faults run in every sign-off of the main configuration, each on a patched copy.
comparator_narrow_pair enters the input pair 3.2 µm wide instead of 32 µm and is caught by
comparator_decision with the layout rebuilt; comparator_no_dummies leaves the pair's dummy
fingers out of the layout script and is caught by the test of the drawn pair;
cdac_weight_short enters the array's 148 weight with m=147 and is caught by model_dnl (the
model, which measures the netlist's weights, finds about 4 missing codes a seed); and
ctrl_weight_swapped types the controller's 84 weight as 48 and is caught by the controller's
bench.

Every block's shortest bench also holds its rows at the four crossings of process, supply,
temperature and passives (doc/crossings.md, from `make crossings`). Over 8 mismatch seeds at tt
the converter's untrimmed offset has a standard deviation of 0.89 LSB (mean -0.25 LSB), in line
with the comparator's 2.67 mV offset sigma, and the gain error stays at +2.076% because the
arrays' mismatch moves the ±95% codes by less than a code (doc/mismatch.md, from `make
mismatch`, on the netlists of revision 078b2cc).

## Layout

Each cell is drawn by one Magic script under layout/, which reads its devices' sizes and
finger counts from the cell's schematic and places the kit's own device generators. The
comparator's input pair is one row of six 16 µm fingers in the order dummy, A, B, B, A, dummy,
each on its own diffusion, with the two integrating MIMs either side. The drain tracks of int_p
and int_n and the latch's cross wires swap sides on the cell's axis, so that each side's
coupling has a mirror of equal length. tests/test_comparator_layout.py reads the GDS for the
pair's common centroid, its ABBA order and its dummies. The pictures are made by
`make layout-png`.

The array (sar_cdac) holds 32 × 32 MIM units of 2.5 µm on a 4.8 × 4.4 µm pitch inside a ring of
132 dummies whose two plates are on VSS. The script reads the unit counts from the schematic and
hands out point-symmetric pairs of positions, nearest the centre first, to the weights in rising
order, so the small weights sit in the middle and every centroid lies within 0.71 pitch of the
centre. It writes the pattern to build/layout/sar_cdac_pattern.txt. Every unit has its own metal3
plate, which drops by via2 to its weight's track under the column, and the tracks run down to
one metal3 bus a weight and the row of eleven drivers below. TOP is a metal4 mesh, a strap along
every row and one in every other gap between columns, and leaves in the middle of the top edge.
Magic extracts each unit as a 2.5 × 2.5 µm device with about 0.9 fF of wiring to its own plate
beside it, so the unit is the array's extracted total over its 1024 units.
tests/test_cdac_layout.py reads the closed ring, the 1024 units on TOP, each weight's unit count
and each centroid from the GDS.

| sar_comparator | sar_latch |
|---|---|
| ![sar_comparator](doc/layout/sar_comparator.png) | ![sar_latch](doc/layout/sar_latch.png) |

| sar_bootstrap | sar_cdac |
|---|---|
| ![sar_bootstrap](doc/layout/sar_bootstrap.png) | ![sar_cdac](doc/layout/sar_cdac.png) |

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: sar_bootstrap, sar_cdac, sar_comparator, sar_latch, and the top level sar_core that the benches include |
| `layout/` | One Magic script a drawn cell, and the renderer of the layout pictures |
| `rtl/` | The controller sar_ctrl and its d_cosim shell |
| `flow/` | The controller's OpenROAD flow settings (sky130_fd_sc_hd, 125 ns, slow and fast corners) and its per-corner timing script |
| `benches/` | ngspice decks and their post scripts; the model, agreement, controller (Icarus, under logic/) and flow benches; the datasheet's plot and table generators |
| `sarmeas/` | Measurement code: weighted sum, endpoint fit, sine fit, spectra, and the model's block runs |
| `sarmodel/` | The numpy model: the charge equations of a conversion, and the weights read from the array netlist, the RTL and the kit's MIM mismatch |
| `tests/` | pytest tests of the measurement code, the model, the bench parsers and the drawn comparator's pair and array's placement, and the planted faults |
| `signoff/` | The main configuration with its copy of the specification's limits, one configuration a drawn cell, the crossings sweep (sweeps/) and the open items |
| `doc/` | The datasheet and its plots, the design review table, the design failure notes, the crossings and mismatch records and the layout pictures |

## Running

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen, OpenROAD, Yosys and
OpenROAD-flow-scripts under FLOW_HOME (all as installed on the `chip` machines, with the SKY130 kit
under PDK_ROOT), Python 3 with numpy, pytest and klayout (matplotlib for the plots), and `signoff`,
the project's sign-off command.
Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`.

```
make converter   # installs the Python packages, builds the controller and the layouts, converts at typical
make layout      # draws the comparator, latch, switch and array into build/layout/
make test        # the tests, then signoff run on every configuration in signoff/, all at once
make crossings   # outside CI: each block's shortest bench at the crossings (doc/crossings.md)
make mismatch    # outside CI: the converter at tt over 8 mismatch seeds (doc/mismatch.md)
make supply      # outside CI: the converter through a bond wire and grid beside an ideal supply (doc/supply.md)
make logic       # the controller's self-checking bench and reset test in Icarus
make flow        # the controller through OpenROAD, timed at the slow and fast corners
make layout-png  # the layout pictures in doc/layout from the built GDS
make datasheet   # after make test: the datasheet's plots and its table of rows
```

Every command works from a fresh clone and builds what it needs, except `make datasheet`, which
reads the main configuration's run folder (build/signoff/sar_adc) that `make test` leaves.
`make logic` needs only Icarus, `make flow` only OpenROAD-flow-scripts under FLOW_HOME, and the
others the whole tool set above. CI runs `make converter` on a fresh clone of its checkout beside
`make test`.

`make converter` prints the converter bench's figures at tt, among them the seven codes (a start-up
conversion and six DC inputs), and its rows. While designing, one bench runs at one
corner with `signoff sim signoff/sar_adc.toml BENCH --corner tt`.
