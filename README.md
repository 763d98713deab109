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
falling edges of cycles 4 to 15. A second, self-timed mode, chosen by ASYNC while reset is held,
runs the comparisons on a loop inside the core and converts in 10 clocks (800 kS/s); see
[Self-timed mode](#self-timed-mode).
Full scale is ±1.2 V differential (1 LSB = 2.34 mV) around a 0.6 V common mode, with VREF =
1.2 V.

## Results

The full datasheet, with every row at every corner, the ports and timing, the offset and gain
spread, the power split, the areas and the plots, is [doc/datasheet.md](doc/datasheet.md).

Every analog block is drawn, and so is the core that joins them: sar_core is one cell with a LEF
(346.3 × 257.6 µm). The converter, tone, sampler, model and agreement benches simulate the core
extracted whole and flat (capacitance only), with both arrays, both switches, the comparator, the
latch and the kit's buffers and clock gate as drawn in it, so no row carries signoff's "on the
schematic" label and no wiring is estimated any more. That was confirmed in the run folders: the
netlist that the converter simulates holds one flat sar_core with all 2,316 MIM devices of the
drawn cells and no instance of another drawn cell. The figures below come from one whole run of
`.ci/run` on a clean clone of revision 2bc0df7 (every configuration's sign-off at once on 8 cores),
which passed: every configuration PASS except sar_bootstrap's open stress row, all planted faults
caught. Every row's value there is the same as in the run on 46b4ce1, before the controller's clock
gates, except the controller's own (setup slack 2.38 ns then, hold slack 0.14 ns, 56.07 µW from
an assumed activity). The converter and the tone run on transistors with the controller in ngspice's d_cosim
on Icarus. The model takes its parameters from block runs of the same extracted core at the same
corner. Corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C), ss_hot (1.62 V, 125 °C) and ff_hot
(1.98 V, 125 °C).

| Row (limit) | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| dc_codes, worst of six DC inputs after endpoint fit (≤ 2 LSB) | extracted core | 0.40 | 0.40 | 0.40 | 0.002 |
| startup, first conversion after power-up, RST_N released 1.03 µs after the supplies (≤ 2 LSB) | extracted core | 0.13 | 0.29 | 0.29 | 0.02 |
| Gain error, untrimmed (%) | extracted core | +1.87 | +1.67 | +1.67 | +2.28 |
| range_margin, ±95% codes from the ends (≥ 12 LSB) | extracted core | 16 | 17 | 17 | 14 |
| vtop_min, lowest top plate after reset (≥ -0.1 V) | extracted core | 0.021 | 0.0007 | 0.023 | 0.018 |
| tone_tt, worst error against the fitted sine (≤ 2 LSB) | extracted core | 0.34 | | | |
| power_tt, VDD and VREF at 500 kS/s (≤ 150 µW, stretch 80) | extracted core | 17.3 µW | | | |
| sampler_sfdr at 238.3 kHz, -1 dBFS (≥ 66 dB) | extracted core | 102.4 | 106.7 | 105.8 | 93.8 | |
| comparator_noise, worse CM (≤ 0.5 mV) | extracted, .noise estimate | | | 0.165 | 0.191 |
| comparator_offset, sigma of 40 seeds (≤ 5 mV) | extracted | 2.68 mV | | | |
| model_sndr, mean of 40 seeds (≥ 58 dB, stretch 60) | model | 60.72 | 61.01 | 60.87 | 60.51 | |
| model_dnl, worst of 40 seeds (≤ 0.7 LSB) | model | 0.28 | 0.23 | 0.23 | 0.34 | |
| model_missing_codes, sum of 40 seeds (0) | model | 0 | 0 | 0 | 0 | |
| model_weights_dnl, measured weights alone (≤ 0.3 LSB) | model | 0.070 | 0.058 | 0.056 | 0.077 | |
| model_alpha_match, α_p against α_n (≤ 0.1%) | model | 0.0022 | 0.0018 | 0.0015 | 0.0016 | |
| model_top_coupling, top plate to a switching net (≤ 0.2 fF) | extracted core | 0.034 | 0.034 | 0.034 | 0.034 | |
| model_agreement, six DC codes (≤ 2 LSB) | model and extracted core | 0 | 0 | 0 | 0 | |
| logic_bench failures (0), logic_codes (≥ 1024), logic_reset (0) | RTL in Icarus | 0, 1024, 0 | | | |
| flow_routed (0), flow_setup and flow_hold slack (≥ 0 ns) | routed netlist | 0, 1.02, 0.13 | | | |
| controller_power_measured, at 8 MHz from a VCD (≤ 20 µW) | routed netlist | 15.73 µW | | | |
| Whole IP's power: VDD, VREF and the controller | extracted core and routed netlist | 33.07 µW | | | |
| Walden FoM, analog core / whole IP | model SNDR, tone and flow power | 39.1 / 74.5 fJ/step | | | |
| Schreier FoM, analog core / whole IP | model SNDR, tone and flow power | 162.3 / 159.5 dB | | | |

The power splits into 9.39 µW from VDD and 7.95 µW from VREF. The controller runs from a logic
supply of its own, and its power is measured on the routed netlist: Icarus simulates it with the
kit's cell models over 32 conversions of a slow ramp, and OpenROAD reads the VCD into its power
report at tt (4.15 µW sequential, 4.71 µW combinational, 6.86 µW clock network); the kit's
functional models switch their logic in zero time, so glitches inside it are not counted. The same netlist
reports 26.93 µW from an assumed input activity of 0.5, and the controller before its clock gates
measured 40.31 µW from a VCD in the same way (56.07 µW assumed), 13.3 µW of it in a clock tree of
five clkbuf_16. Only its 4-bit frame counter now takes every clock: each CTRL pair sits behind a
kit clock gate that opens at its own decision and at cycle 0, CODE is formed once a frame from
CTRL_N and the last decision and clocked once, and CTS buffers the root clock alone
(doc/failures.md). The figures of merit take the model's mean SNDR at tt (60.72 dB, 9.79 effective
bits) at 500 kS/s: Walden's P/(2^ENOB·fs) and Schreier's SNDR + 10·log10(fs/2/P). The gain error is positive because
the DAC steps are scaled by the top-plate attenuation α = C_array/(C_array + C_par) while the input
is not. The model measures α electrically on each top plate (0.9781 to 0.9844) and prints the sum of the
extracted core's capacitors on TOPP beside it as a cross-check. Measured that way, each top plate
carries 284.8 to 287.4 fF (P) and 287.1 to 288.1 fF (N) at tt besides its array, within the 0.3 pF budget; the gain
error and the range margin moved by about 0.2% and 1 LSB from the estimate of 20 fF of wiring that
the core had before it was drawn.

The model also measures every weight of both arrays on its top plate, one weight at a time from one
held input with the comparator in reset, and converts with those weights in place of the unit
counts read from the netlist, which stay as the cross-check. A coupling from TOP to a switching
wire shrinks the weight that switches with it, and only the measurement sees that. At tt, on the
extracted core (the model bench of the run above, both sides within 0.002 unit of each other):

| Weight (units) | 423 | 256 | 148 | 84 | 48 | 28 | 16 | 9 | 5 | 3 | 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Measured, P side | 422.851 | 256.032 | 147.990 | 84.013 | 48.016 | 28.026 | 16.021 | 9.022 | 5.013 | 3.011 | 2.006 |

The MSB reads 0.15 unit low. It holds every unit beside the dummy ring, and a unit there
extracted with about 0.01 to 0.02 fF less of the TOP mesh beside it than one inside (the unit-cell
extractions made while the array was drawn), which accounts for about 0.1 unit. The measured
weights alone give 0.056 to 0.077 LSB of DNL. The netlist's reader finds at most 0.034 fF from either top
plate to a net that switches during a conversion (sample_buf, at every corner), against 0.2 fF. The comparator's
project rows (decision time, nominal offsets, int_p/int_n balance) are in the datasheet.

The drawn cells and the core have their own configurations (kind analog), each with DRC in the
kit's KLayout deck and in Magic, LVS and the cell's own rows at the four corners, and the core's
with its LEF check (same run):

| Cell | Area (µm²) | Row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| sar_comparator | 1183 | comparator_decision (≤ 30 ns) | 16.0 | 26.8 | 24.8 | 11.6 |
| | | comparator_noise (≤ 0.5 mV) | | | 0.165 | 0.191 |
| sar_latch | 15.1 | latch_delay (≤ 2 ns) | 0.21 | 0.33 | 0.29 | 0.16 |
| | | latch_hold (≤ 50 mV) | 20.7 | 27.6 | 22.6 | 23.4 |
| sar_bootstrap (one side) | 1444 | bootstrap_ron (≤ 150 Ω) | 52.2 | 59.2 | 88.7 | 58.4 |
| | | bootstrap_droop (≤ 0.5 LSB) | 0.0004 | 0.0004 | 0.0128 | 0.0149 |
| | | bootstrap_stress (≤ 1.98 V) | 1.86 | 1.80 | 1.76 | 2.03, open |
| sar_cdac (one side) | 29605 | cdac_settle (≤ 0.25 LSB) | 0.0067 | 0.042 | 0.030 | 0.0059 |
| sar_core | 89202 | core_held_offset (±0.25 LSB) | 1.6e-5 | 0.9e-5 | 1.3e-5 | 4.6e-5 |
| | | core_alpha_match (≤ 0.1%) | 0.0025 | 0.0021 | 0.0020 | 0.0022 |
| | | core_weight_error (≤ 0.25 LSB) | 0.149 | 0.126 | 0.124 | 0.167 |

bootstrap_stress is the one open row (signoff/pending): at ff_hot the supply itself is 1.98 V, and
switching nodes overshoot their rail by a few tens of millivolts at their input's edge, so
sar_bootstrap's sign-off ends OPEN. The others end PASS. The core's rows compare its two sides:
core_held_offset reads TOPP less TOPN held at zero input before the first comparison, and
core_alpha_match compares the two sides' 423-unit steps from a held vcm with the comparator in
reset, and core_weight_error compares each weight's step on its top plate, raised alone, with the
controller's weight for its CTRL input (the largest is the MSB, 0.12 to 0.17 unit low).

Six planted faults run in every sign-off, each on a patched copy. comparator_narrow_pair enters
the input pair 3.2 µm wide instead of 32 µm and is caught by comparator_decision with the layout
rebuilt; comparator_no_dummies leaves the pair's dummy fingers out of the layout script and is
caught by the test of the drawn pair; core_ctrl_crossed crosses the P array's CTRL6 and CTRL5 at
the core's inputs, in its netlist and in its drawn pin labels alike so that LVS still passes, and is
caught by sar_core's core_weight_error, whose bench raises each CTRL input of the core alone;
cdac_every_gap_strapped draws the array's TOP straps in every column gap instead of every other
one, which keeps LVS clean but makes each weight's coupling follow its track length, and is caught
by core_weight_error with the layout rebuilt; core_wide_topn draws the N side's top-plate channel
in the core 4 µm wide instead of 1 µm, about 20 fF more on TOPN alone, and is caught by sar_core's
own core_alpha_match; and ctrl_weight_swapped types the controller's 84 weight as 48 and is caught
by the controller's bench.

On the core extracted whole, single-bench runs at tt in this work took 584 s of CPU for the
converter, 1160 s for the tone and 640 s for the sampler at their earlier settings, against about
370, 910 and 170 s with the cells extracted apart. The converter and the tone run at reltol 1e-3
and the sampler's tone without a step limit, which gave the same codes and figures (doc/failures.md).
A whole CI run at that point took 289 CPU minutes, over the 200 that fit CI's 120 minutes on a
2-core machine. Four more changes brought it down, each checked to leave the converter's and the
tone's codes as they were and to move no row's figure by more than a small fraction of its margin
(the tone's power 17.34 against 17.27 µW, core_alpha_match at ff_hot 0.0022 against 0.0024%;
doc/failures.md): the converter harness sets ngspice's xtrtol to 7, since
ngspice otherwise tightens trtol to 1 for the whole circuit around the controller's d_cosim (the
converter at tt took 519 against 725 s of CPU, two runs side by side on this machine); the model and agreement benches share their block
runs at each corner, whichever comes first running them (the agreement bench's log names the four
runs that it copied); the core's hold deck runs with a 1 ns step limit instead of 0.1 ns (32
against 147 s at tt) and its weights deck at reltol 1e-4; and the two planted faults that move
weights are caught by the core's own core_weight_error row, whose bench is the weights deck alone,
instead of by rows of the whole model bench. The CI run on 46b4ce1 took 1224 s of wall time and
148 CPU minutes on 8 cores; a rerun on 5116d12, after refactors that changed no figure (every
row's value the same), took 1539 s and 182 CPU minutes on the same machine, and the run on 2bc0df7,
whose flow bench adds the activity simulation and a second power report (4.8 minutes for the
whole flow bench), 1596 s and 191 CPU minutes; a rerun on a758909, after the controller's benches
came to share one compile-and-run (every row's value the same), took 1279 s and 151 CPU minutes,
its tone at tt the longest single run (985 s). The main configuration's sign-off (converter, tone, sampler, model
and agreement at their corners; its tone bench is the longest single run) is the critical path.

Every block's shortest bench, the core's included, also held its rows at the four crossings of
process, supply, temperature and passives on the drawn core (revision f0aa466, doc/crossings.md,
from `make crossings`). Over 8 mismatch seeds at tt on the drawn core (revision f0aa466) the
converter's untrimmed offset had a standard deviation of 1.00 LSB (mean -0.81 LSB), in line with the
comparator's 2.68 mV offset sigma (doc/mismatch.md, from `make mismatch`). The converter through a
bond wire and an on-chip grid (1 nH and 1.1 Ω, `make supply`, doc/supply.md, revision f0aa466) gave
the same seven codes on the drawn core as with an ideal supply, with the core's VDD between 1.749
and 1.837 V after reset.

## Self-timed mode

With ASYNC high while RST_N is held low, the controller runs a second mode. The clock still frames
each conversion and sets the sampling instant, but the twelve comparisons run on a loop inside the
core, so a frame takes 10 clocks instead of 16 and the converter samples at 800 kS/s from the same
8 MHz clock. The conversion itself must fit the 6 clocks (750 ns) after sampling with 20% margin at
every corner, which is what sets the 10 clocks; 9 would leave 625 ns against the slowest corner's
615 ns at ss_cold.

Each comparison starts when a replica of a DAC step has settled: an lvt PMOS like the array's
drivers charges a 12 × 12 µm MIM from VREF, started by the STEP toggle that leaves the controller
with the raised CTRL bit and passes the same buffer in the core, so the delay follows the drivers
and capacitors rather than VDD and the controller's own delay only lengthens it. Two replicas take
turns, one for each level of STEP, so each starts empty. A NAND of the comparator's outputs, or a
timer (a slower copy of the replica) when no decision comes, sets the arbiter GO, which re-arms
only when the comparator is back in reset with both outputs high. A hold latch after the SR latch
closes one delay after GO, and STROBE rises one delay later, so COMP cannot move under the edge
that registers it. The loop's first comparison of a frame also waits for its replica, never firing
on the edge that opens the switches. The drivers of weights 256 to 9 were widened for their drawn
plate load (R31), and the settling bench finds the MSB's step, which the replica
follows, the worst at both of its corners.

The mode has a configuration of its own, signoff/sar_async.toml, with the four corners and ff_cold
(ff, -40 °C, 1.98 V, slow passives), where the loop's gates are fastest against the DAC. Its
converter deck converts the six DC inputs on the whole extracted core with the controller in
d_cosim, whose output delay is set to the routed netlist's latest arrival at ss_n40C_1v60 (4.2 ns).
The settling deck drives the core's inputs itself with a 1 µs pause after each step and reads the
remaining DAC error at each fire, at ss_cold and ff_cold. The timeout cases and the sampler in the
mode take 30 to 40 minutes of CPU a run, so they stand in signoff/sweeps/self_timed.toml, run by
`make self-timed` outside CI, and signoff/pending lists them as not gated by CI. The timeout bench
measures the weights on the same netlist, places the input within 0.25 LSB of the threshold of
comparison 1, 11 or 12, holds both comparator outputs high with an ideal switch of its own until
0.5 or 1.5 ns after the timeout, and counts the strobes of each frame with a small fixture in
d_cosim. The controller's bench runs both modes (4,100 self-timed conversions among them, 1,353
frames with a late-resolving comparator), and changes ASYNC only while reset is held.

| Row (limit) | Run | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| dc_codes, worst of six DC inputs after endpoint fit (≤ 2 LSB) | CI | 0.40 | 0.40 | 0.40 | 0.002 | 1.40 |
| conversion_slot, longest conversion over the 750 ns slot (≤ 0.83) | CI | 0.500 | 0.820 | 0.794 | 0.398 | 0.414 |
| first_fire, switch gate off to first fire (≥ 1 ns) | CI | 12.9 | 21.5 | 18.1 | 10.3 | 11.5 |
| settling, DAC error at a fire over its tolerance (≤ 0.5) | CI |  | 0.137 |  |  | 0.318 |
| settling_last, DAC error at comparisons 11 and 12 (≤ 0.1 LSB) | CI |  | 0.0088 |  |  | 0.0233 |
| timeout_registrations, frames without exactly twelve strobes (0) | make self-timed | | failed | | 0 | |
| timeout_code, worst case against its ideal code (≤ 1 LSB) | make self-timed | | failed | | 1 | |
| timeout_forced, cases that timed out (12) | make self-timed | | failed | | 12 | |
| sampler_sfdr in the mode at 238.3 kHz, -1 dBFS (≥ 66 dB) | make self-timed | | | | timed out | |

The CI rows come from `.ci/run` on a clean clone of revision fc91a93 (sar_async's sign-off PASS, its
planted fault caught), the others from `make self-timed` on a clean clone of the same revision, run
beside it. In that run the timeout bench at ff_hot met its three rows (twelve strobes in every frame,
codes within 1 LSB, all twelve cases timed out, 2683 s of CPU), but at ss_cold ngspice stopped with
"timestep too small" at 3.94 µs, and the sampler run passed its 60-minute limit on the loaded
machine. A single-bench run of the same sampler deck on the working tree before that commit gave
85.69 dB at ff_hot, and the timeout bench on the schematic core met its rows at ss_cold. After that
run the timeout bench dropped its 0.2 ns step limit, which had ended in the too-small time step,
for the configuration's reltol of 1e-4 with trtol 1, and now places the cases at comparisons 11
and 12 after a decision of 1 and of 0, so a forced decision takes each value; that version has
passed its unit tests but has not been run on the extracted core. At ff_cold the +95% input
read 1004 against 1006 at ss_cold, which is the 1.4 LSB of dc_codes there. In the synchronous mode
the same run reproduced every row that it finished within a few hundredths of its earlier value
(the model's SNDR 60.72 dB at tt, sampler_sfdr 93.5 to 106.2 dB, dc_codes 0.40 LSB), but not the
tone, whose run passed its 60-minute limit (see below). The controller's
measured power in the synchronous mode rose from 15.73 to 16.68 µW with the mode's clock
multiplexers. Two planted faults guard the mode: loop_replica_small enters both replicas' MIMs as
7 × 7 µm and is caught by the settling row with the layout rebuilt (3.25 of the tolerance at
ss_cold in a single-bench run on the working tree; the CI run caught it too), and ctrl_strobe_both_edges clocks the controller's loop state on both edges of STROBE and
is caught by the controller's bench. The flow does not time STROBE as a clock yet, and the
integrator's behavioural model is not built; both stand in signoff/pending.

### CI on fc91a93

`.ci/run` on a clean clone of fc91a93 (the self-timed mode) failed. Its sign-off took 4030 s of
wall time and 368 CPU minutes, far over the 200-minute budget, on a machine that also ran
`make self-timed` and a second timeout run beside it (a load average of 20 to 28 on 8 cores). Two
checks failed. The tone at tt passed its 60-minute wall-time limit, and the planted fault
comparator_narrow_pair failed to build, because its shorter comparator left the core's replica
capacitors no room under the kit row. The core's script now keeps the row high enough for them
(the nominal core is unchanged, DRC and LVS pass), and that fault's build passes; the whole CI
has not been rerun since. The mode's five converter runs are the largest new cost, about 15 CPU
minutes each: the loop's arbiter needs ngspice's full time-step control (trtol 1), which about
doubles a converter run against the synchronous deck (doc/failures.md), and bringing the whole
run back under 200 CPU minutes is open.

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
every row and one in every other gap between columns, each over a VSS band on metal2, and leaves
in the middle of the top edge, so every CTRL wire and driver sits below the array, away from TOP,
and metal5 stays free. Neighbouring tracks alternate between metal1 and metal2 to keep the plates'
coupling to each other low. The array measures 166.6 × 177.7 µm. Magic extracts each unit as a 2.5 × 2.5 µm device with about 0.9 fF of wiring to its own plate
beside it, so the unit is the array's extracted total over its 1024 units.
tests/test_cdac_layout.py reads the closed ring, the 1024 units on TOP, each weight's unit count
and each centroid from the GDS.

The core (sar_core, 346.3 × 257.6 µm) is drawn by layout/sar_core.tcl, which reads the four cells'
GDS and the positions of their pins, so it follows them when they are redrawn. The two arrays sit
side by side with their drivers down, the N array the P array mirrored about the comparator's axis,
so every CTRL enters from the bottom edge through a row of the kit's buf_1 cells with a tap beside
each and fill between them. Each array's TOP leaves its top edge on metal4, rises to its switch
above, and runs as a 1 µm metal4 channel to the comparator's input riser on the axis, over a metal3
VSS plane that joins both arrays' rings and beside VSS lines on metal4; the two channels are mirror
images, so TOPP and TOPN have the same length. The switches are mirrored too, with their SAMPLE pins
facing the comparator. The latch sits over the comparator and a kit row over it holds the
clock gate (or2_1 into a mux2_4 that selects the mode's comparator clock), the SAMPLE buffer
(buf_4), the hold latch and COMP buffer (dlxtn_1, buf_2) and the self-timed loop's kit cells. The
loop's two replica capacitors sit right of the comparator and its timer's capacitor above the N
switch, each with its driver below its detector, all in space that was empty, so the core kept its
size. CLK, SAMPLE, COMP, the loop's four pins, VINP and VINN leave the top edge, the CTRL pins the bottom edge, VREF the left edge on metal4, and VDD and
VSS run on metal5 trunks at the right and left edges with straps across the top; metal5 stays off
the arrays. No wire that switches during a conversion comes within Magic's 8 µm coupling halo of
either top plate: the clock and SAMPLE wiring stays above the switches and the CTRL wiring below the
arrays. The comparator's and the switch's own pins reach their cells' edges (the input risers on
metal4 over VSS shields where they pass a clock wire), and the script writes the LEF with Magic's
`lef write -hide`. Its pins, from build/layout/sar_core.lef (coordinates from the comparator's axis):

| Pin | Layer | Edge |
|---|---|---|
| VDD | met5 | right (trunk, x 170 to 173) |
| VSS | met5 | left (trunk, x -173 to -170) |
| VREF | met4 | left (y 16.9 to 18.0) |
| VINP, VINN | met4 | top (x -84.8 and +84.8) |
| CLK, SAMPLE, COMP | met3 | top (x -18.9, -11.5, -1.8) |
| SELF_TIMED, LOOP, STEP, STROBE | met3 | top (x -21.2, +35.0, +33.6, +20.7) |
| CTRLP10 to CTRLP0, CTRLN10 to CTRLN0 | met2 | bottom (x -159.0 to -15.0 and +157.1 to +13.1) |

![sar_core](doc/layout/sar_core.png)

| sar_comparator | sar_latch |
|---|---|
| ![sar_comparator](doc/layout/sar_comparator.png) | ![sar_latch](doc/layout/sar_latch.png) |

| sar_bootstrap | sar_cdac |
|---|---|
| ![sar_bootstrap](doc/layout/sar_bootstrap.png) | ![sar_cdac](doc/layout/sar_cdac.png) |

## Files

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: sar_bootstrap, sar_cdac, sar_comparator, sar_latch, and the core sar_core that joins them as drawn |
| `layout/` | One Magic script a drawn cell, and the renderer of the layout pictures |
| `rtl/` | The controller sar_ctrl and its d_cosim shell |
| `flow/` | The controller's OpenROAD flow settings (sky130_fd_sc_hd, 125 ns, slow and fast corners), its per-corner timing script and its power script, which reads the activity bench's VCD |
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
make layout      # draws the comparator, latch, switch, array and the core (with its LEF) into build/layout/
make test        # the tests, then signoff run on every configuration in signoff/, all at once
make crossings   # outside CI: each block's shortest bench at the crossings (doc/crossings.md)
make mismatch    # outside CI: the converter at tt over 8 mismatch seeds (doc/mismatch.md)
make supply      # outside CI: the converter through a bond wire and grid beside an ideal supply (doc/supply.md)
make logic       # the controller's self-checking bench and reset test in Icarus
make flow        # the controller through OpenROAD, timed at the slow and fast corners, its power from a VCD at tt
make layout-png  # the layout pictures in doc/layout from the built GDS
make datasheet   # after make test: the datasheet's plots and its table of rows
```

Every command works from a fresh clone and builds what it needs, except `make datasheet`, which
reads the main configuration's run folder (build/signoff/sar_adc) that `make test` leaves.
`make logic` needs only Icarus, Python 3 and the kit's cell models under PDK_ROOT, `make flow` those and
OpenROAD-flow-scripts under FLOW_HOME, and the others the whole tool set above. CI runs `make converter` on a fresh clone of its checkout beside
`make test`.

`make converter` prints the converter bench's figures at tt, among them the seven codes (a start-up
conversion and six DC inputs), and its rows. While designing, one bench runs at one
corner with `signoff sim signoff/sar_adc.toml BENCH --corner tt`.
