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

All figures below come from the schematic (no cell is drawn yet), from one whole run of
`signoff run signoff/sar_adc.toml` in `.ci/run` on a clean clone. The converter and the tone run
on transistors with the controller in ngspice's d_cosim on Icarus. Corners are tt (1.8 V,
27 °C), ss_cold (1.62 V, -40 °C), ss_hot (1.62 V, 125 °C) and ff_hot (1.98 V, 125 °C).

| Row (limit) | Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dc_codes, worst of six DC inputs after endpoint fit (≤ 2 LSB) | converter | 0.60 | 0.40 | 0.41 | 0.40 |
| startup, first conversion after power-up (≤ 2 LSB) | converter | 0.45 | 0.13 | 0.29 | 0.60 |
| Range margin of the ±95% codes (LSB) | converter | 15 | 16 | 17 | 13 |
| Gain error, untrimmed (%) | converter | +2.08 | +1.87 | +1.67 | +2.49 |
| Offset error, untrimmed (LSB) | converter | 0 | 0 | 0 | 0 |
| Lowest top plate after reset (mV) | converter | -0.5 | +0.5 | +4.3 | -6.7 |
| tone_tt, worst error against the fitted sine (≤ 2 LSB) | tone | 0.49 | | | |
| power_tt, VDD and VREF at 500 kS/s (≤ 150 µW, stretch 80) | tone | 13.6 µW | | | |
| sampler_sfdr at 238.3 kHz, -1 dBFS (≥ 66 dB) | sampler | 109.9 | 108.1 | 102.9 | 100.8 |
| Hold droop over 1.5 µs (LSB) | sampler | 0.028 | 0.021 | 0.016 | 0.023 |
| comparator_noise, worse CM, .noise estimate (≤ 0.5 mV) | comparator_noise | | | 0.232 | 0.275 |
| comparator_offset, sigma of 40 samples at 1.18 V CM (≤ 5 mV) | comparator_offset | 2.38 mV | | | |

The gain error is positive because the DAC steps are scaled by the top-plate attenuation
α = C_array/(C_array + C_par) while the input is not, so the converter gives about 1/α codes
per LSB of input. The offset reads 0 because the endpoint codes are symmetric about mid-scale at
every corner; the comparator's own offset appears only in the mismatch samples. At 0.6 V CM the
comparator's offset sigma is 2.44 mV over the same 40 samples, and its noise 0.210 mV (ss_hot)
and 0.249 mV (ff_hot). The noise figures agree with the charge formula 2·U_T·sqrt(γ·n·q/Q_int)
within 6% (Q_int is 46 fC at ss_hot and 34 fC at ff_hot, 1.18 V CM).

Rows not built yet (the model, the agreement of model and transistors, the controller's bench
and its OpenROAD flow) and the parts not drawn yet stand in `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: sar_bootstrap, sar_cdac, sar_comparator, sar_latch, and the top level sar_core that the benches include |
| `rtl/` | The controller sar_ctrl and its d_cosim shell |
| `benches/` | ngspice decks and their post scripts |
| `sarmeas/` | Measurement code: weighted sum, endpoint fit, sine fit, spectra |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | The sign-off configuration, its copy of the specification's limits, and the open items |
| `doc/` | The design review table and the design failure notes |

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog 13 (both as installed on the
`chip` machines), Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.
Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that all
that failed stands in `signoff/pending`.

```
make converter   # installs the Python packages, builds the controller, converts at typical
make test        # the measurement tests, then signoff run on every configuration in signoff/
```

`make converter` prints the seven codes of the converter bench (a start-up conversion and six DC
inputs) with their errors against the endpoint line. While designing, one bench runs at one
corner with `signoff sim signoff/sar_adc.toml BENCH --corner tt`.
