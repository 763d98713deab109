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

RESULTS_TABLE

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
