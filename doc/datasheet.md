# cicada-sar datasheet

cicada-sar is a 10-bit, 500 kS/s differential SAR ADC in SKY130 for the housekeeping path of a
power-management chip. It samples the input on the top plates of two capacitive DACs through
bootstrapped switches and resolves it in twelve comparisons on sub-radix-2 integer weights (423 256
148 84 48 28 16 9 5 3 2 1). CODE is the plain weighted sum of the decisions, so no calibration is
needed, and a wrong decision at any of the first ten comparisons is corrected by the later ones. The
IP is specified from 1.62 to 1.98 V and from -40 to 125 °C.

The IP is delivered as SPICE subcircuits (cells/), the analog core drawn as one cell with its LEF
(sar_core, built with its four drawn cells by `make layout` into build/layout/sar_core.gds and
build/layout/sar_core.lef) and the synthesisable controller rtl/sar_ctrl.sv, which is placed beside
the core and drives its CTRL, SAMPLE and CLK pins. The converter rows below run on the core
extracted whole.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference; it feeds only the bottom-plate drivers and must be held within 10 Ω |
| VINP, VINN | input | Differential input, 0 to 1.2 V each around a 0.6 V common mode; full scale ±1.2 V differential, 1 LSB = 2.34 mV |
| CLK | input | 8 MHz, 50% duty |
| RST_N | input | Asynchronous assertion, synchronous release through a two-stage synchroniser. Hold low for at least 1 µs after VDD and VREF have reached their levels (see Timing) |
| ASYNC | input | Mode, static: high for the self-timed mode. Read only while RST_N is low |
| CODE[9:0] | output | Offset binary, 0 at negative full scale |
| VALID | output | High for one clock when a new CODE is registered |

The controller runs on a logic supply of its own, so its power is not in the converter's figure.

The core's own pins are listed in its LEF (Magic's `lef write -hide`, so every other shape is under
one obstruction a layer). Coordinates are in µm from the core's origin, which lies on the comparator's
axis; the cell spans -173.2 to 173.1 in x and -3.65 to 253.9 in y (346.3 × 257.6 µm, 89,202 µm²).

| Pin | Layer | Edge | Where (x) | Function |
|---|---|---|---|---|
| VDD | met5 | right | 170.0 to 173.0, trunk from y = 3.3 to the top edge | Supply of the switches, comparator, latch and buffers |
| VSS | met5 | left | -173.0 to -170.0; the trunk runs the full height, and the LEF's pin covers it from y = 187 to the top edge | Ground |
| VREF | met4 | left | strap at y = 16.9 to 18.0 | Reference of the bottom-plate drivers |
| VINP, VINN | met4 | top | -84.8 and +84.8, 1 µm wide | Inputs, straight above each switch |
| CLK, SAMPLE | met3 | top | -18.9, -11.5 | Clock and the controller's SAMPLE, into the core's clock gate and sample buffer |
| COMP | met3 | top | -1.8 | Decision, from the core's hold latch and output buffer |
| SELF_TIMED | met3 | top | -21.2 | The controller's registered mode; selects the comparator's clock |
| LOOP, STEP | met3 | top | +35.0, +33.6 | The controller's self-timed loop enable and step toggle, into the core's loop |
| STROBE | met3 | top | +20.7 | One rising edge per comparison in the self-timed mode, after COMP has settled |
| CTRLP10 to CTRLP0 | met2 | bottom | -159.0 to -15.0, 14.3 µm apart | P array's controls, into the core's buffers |
| CTRLN10 to CTRLN0 | met2 | bottom | +157.1 to +13.1 | N array's controls, mirrored |

The pins carry no DIRECTION or USE in the LEF; the table above gives them.


## Timing

A conversion takes 16 clocks (2 µs). Every transition of the controller is on the rising clock edge
and the comparator decides on the falling edge.

| Clock cycle | Sampling switches | Bottom plates | Comparator |
|---|---|---|---|
| 0 | off | return to VSS | decides, ignored; the previous conversion's CODE and VALID are registered |
| 1 to 3 | track the input (375 ns) | at VSS | held in reset |
| 4 | open at the rising edge, which is the sampling instant | unchanged | comparison 1 |
| 5 to 15 | off | one weight raised at each rising edge | comparisons 2 to 12 |

The input must have settled through its 100 Ω source by the end of cycle 3. CODE and VALID are
registered 12 clocks (1.5 µs) after the sampling instant. RST_N holds the switches off and the bottom
plates at VSS; two clocks after its release the first frame begins.

After power-up, RST_N must stay low for at least 1 µs once VDD and VREF have reached their levels,
so that the comparator's bias has settled before the first sampling instant. The startup row is
measured with RST_N released 1.03 µs after a 1 µs ramp of the supplies. An earlier release fails at
ss_cold. In converter runs on the extracted core outside sign-off, a release 50 ns after the
supplies gave a wrong first code in the synchronous mode, and a release 0.3 µs after them gave a
wrong first code in the self-timed mode.

### Self-timed mode

With ASYNC high while RST_N is low, a frame takes 10 clocks (1.25 µs, 800 kS/s at 8 MHz). Cycles 0
to 3 are the same as in the synchronous mode, and the sampling instant is again the rising edge that
ends cycle 3. The twelve comparisons then run on a loop inside the core. The controller raises LOOP
at that edge, and each comparison starts when a replica of a DAC step, charged from VREF and started
by the STEP toggle that leaves the controller with the raised CTRL bit, has crossed its detector, so
the first comparison also waits for it. The comparator's decision or, failing one, a timeout sets the
core's arbiter, a hold latch freezes COMP and STROBE rises, and the controller registers the decision
on that edge, raises the next weight and toggles STEP, which resets the comparator. After the twelfth
decision LOOP falls and the comparator stays in reset until the next frame. CODE and VALID are
registered at the edge into the next cycle 0, 6 clocks (750 ns) after the sampling instant. The frame
is sized from the slowest corner's conversion with 20% margin (the conversion_slot row).

## Performance

Every row of the specification and of the project at each corner, from one whole sign-off run
(`make test` in `.ci/run` on a clean clone of revision 2bc0df7; the table is rewritten by
`make datasheet` from such a run). Corners: tt (1.8 V,
27 °C), ss_cold (1.62 V, -40 °C), ss_hot (1.62 V, 125 °C) and ff_hot (1.98 V, 125 °C), with VREF =
1.2 V and a 0.6 V common mode. "Extracted core" means sar_core extracted whole and flat from its
layout (capacitance only), with both arrays, both switches, the comparator, the latch and the kit's
buffers and clock gate as drawn in it; the controller runs in ngspice's d_cosim on Icarus. The model
takes its parameters from block runs of the same extracted core at the same corner. Comparator noise is a .noise estimate, because ngspice has no periodic noise
analysis. The controller's bench and its flow know no corner, so their rows sit under tt, and the
comparator's offset is the sigma of 40 mismatch seeds at tt.

<!-- rows: generated by make datasheet (benches/datasheet_table.py); do not edit by hand -->

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| dc_codes | ≤ 2 | LSB | 0.4 | 0.4 | 0.4001 | 0.0022 | extracted core |
| startup | ≤ 2 | LSB | 0.1316 | 0.2894 | 0.2893 | 0.0249 | extracted core |
| offset_error | reported | LSB | 0 | 0 | 0 | -0.0002 | extracted core |
| gain_error | reported | % | 1.871 | 1.665 | 1.665 | 2.284 | extracted core |
| tone_tt | ≤ 2 | LSB | 0.3422 |  |  |  | extracted core |
| power_tt | ≤ 150 | uW | 17.34 |  |  |  | extracted core |
| power_stretch | ≤ 80 (stretch) | uW | 17.34 |  |  |  | extracted core |
| comparator_noise | ≤ 0.5 | mV rms |  |  | 0.1655 | 0.1915 | extracted, .noise estimate |
| comparator_offset | ≤ 5 | mV | 2.682 (σ of 40) |  |  |  | extracted |
| sampler_sfdr | ≥ 66 | dB | 102.4 | 106.7 | 105.8 | 93.82 | extracted core |
| model_sndr | ≥ 58 | dB | 60.72 | 61.01 | 60.87 | 60.51 | model |
| model_sndr_stretch | ≥ 60 (stretch) | dB | 60.72 | 61.01 | 60.87 | 60.51 | model |
| model_dnl | ≤ 0.7 | LSB | 0.2768 | 0.232 | 0.2267 | 0.3448 | model |
| model_missing_codes | ≤ 0 | codes | 0 | 0 | 0 | 0 | model |
| model_agreement | ≤ 2 | LSB | 0 | 0 | 0 | 0 | model and extracted core |
| logic_bench | ≤ 0 | failures | 0 |  |  |  | RTL in Icarus |
| logic_codes | ≥ 1024 | codes | 1024 |  |  |  | RTL in Icarus |
| logic_reset | ≤ 0 | outputs | 0 |  |  |  | RTL in Icarus |
| flow_routed | ≤ 0 | violations | 0 |  |  |  | routed netlist |
| flow_setup | ≥ 0 | ns | 1.024 |  |  |  | routed netlist |
| flow_hold | ≥ 0 | ns | 0.1313 |  |  |  | routed netlist |
| controller_power | reported | uW | 15.73 |  |  |  | routed netlist |
| comparator_decision | ≤ 30 | ns | 16 | 26.85 | 24.81 | 11.63 | extracted |
| range_margin | ≥ 12 | LSB | 16 | 17 | 17 | 14 | extracted core |
| vtop_min | ≥ -0.1 | V | 0.02066 | 0.0007453 | 0.023 | 0.01794 | extracted core |
| comparator_balance_high | ±0.25 | mV | 0.009766 | 0.009766 | 0.0293 | 0.06836 | extracted |
| comparator_balance_low | ±0.25 | mV | 0.009766 | 0.009766 | 0.009766 | 0.06836 | extracted |
| comparator_int_match | ±0.25 | fF | -0.1193 | -0.1193 | -0.1199 | -0.1198 | extracted |
| model_weights | ≤ 0 | weights | 0 | 0 | 0 | 0 | model |
| model_alpha_match | ≤ 0.1 | % | 0.002234 | 0.001832 | 0.001523 | 0.001592 | model |
| model_weights_dnl | ≤ 0.3 | LSB | 0.07016 | 0.05758 | 0.05605 | 0.07709 | model |
| model_top_coupling | ≤ 0.2 | fF | 0.0339 | 0.0339 | 0.0339 | 0.0339 | model |
| controller_power_measured | ≤ 20 | uW | 15.73 |  |  |  | routed netlist |

<!-- end of rows -->

## Offset and gain error

Offset and gain error are not trimmed. The nominal converter is symmetric, so its offset row reads
within one code of zero and says nothing about a real part. Its spread comes from two sources.

The comparator's offset dominates the offset error. Its sigma is 2.67 mV (1.14 LSB) over 40 fixed
mismatch seeds of the extracted comparator at tt. The converter itself, run over 8 mismatch seeds at
tt on revision 078b2cc, when the arrays were still schematic (`make mismatch`, doc/mismatch.md), gave
an offset of -0.25 LSB mean with a standard deviation of 0.89 LSB. The arrays add little. Over the
model's 40 seeds of kit capacitor mismatch on the measured weights of the drawn arrays, the endpoint
line through the transitions near ±95% gives an offset standard deviation of 0.022 to 0.024 LSB at
the four corners.

The gain error is positive, because the DAC steps are scaled by the top-plate attenuation
α = C_array/(C_array + C_par) while the input is not. The model's block run measures α on each top
plate of the extracted core, and C_par follows as 1024 mean units times (1/α - 1). About 210 fF of
it is the array's own TOP mesh to VSS, the rest the switch, the comparator's input and the core's
1 µm metal4 channel between them over its VSS plane. A full-scale input therefore reads slightly
beyond full scale, and the ±95% inputs still sit 14 to 17 codes inside the range.

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|
| Gain error, nominal (%) | +1.87 | +1.67 | +1.67 | +2.28 | extracted core, converter bench |
| α_p measured on the top plate | 0.98165 | 0.98444 | 0.98441 | 0.97829 | model's block run |
| α_n measured on the top plate | 0.98157 | 0.98437 | 0.98437 | 0.97812 | model's block run |
| α_p against α_n from the weights' total step (%) | 0.0022 | 0.0018 | 0.0015 | 0.0016 | model's weights run |
| Top-plate parasitic, P side (fF) | 286.3 | 286.8 | 287.4 | 284.8 | model's block run |
| Top-plate parasitic, N side (fF) | 287.6 | 288.1 | 288.1 | 287.1 | model's block run, 1024 mean units × (1/α_n - 1) |

All figures in this section come from the run named under Performance, except the 8-seed converter
record.

## Capacitor arrays

Each array holds 32 × 32 units of 2.5 × 2.5 µm cap_mim_m3_1 on a 4.8 × 4.4 µm pitch inside a ring
of 132 dummy units whose plates are both on VSS. The units of each weight are spread point
symmetrically about the centre, the small weights in the middle. The map below is written by
layout/sar_cdac.tcl (A is the 423-unit weight, 9 to 0 the weights of CTRL9 to CTRL0, u and d the unit
weight and the dummy, # the ring); every weight's centroid lies within 0.71 pitch of the centre.

```
##################################
#AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA#
#AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA#
#AAAAAAAAAAAAA999999AAAAAAAAAAAAA#
#AAAAAAAAAA999999999999AAAAAAAAAA#
#AAAAAAAAA999999999999999AAAAAAAA#
#AAAAAAA999999998899999999AAAAAAA#
#AAAAAA99999888888888899999AAAAAA#
#AAAAA9999988888888888899999AAAAA#
#AAAAA99998888877778888899999AAAA#
#AAAA999988887777777778889999AAAA#
#AAA99998887777666677778889999AAA#
#AAA99988887766655666777888999AAA#
#AAA99988877665554556677888999AAA#
#AAA999888776554A34456677889999AA#
#AA9999887766543223456677889999AA#
#AA99998877665420d1345677888999AA#
#AA9998887765431u02456677889999AA#
#AA9999887766543123456677889999AA#
#AA999988776654433455677888999AAA#
#AAA99988877665545556677888999AAA#
#AAA99988877766655666778888999AAA#
#AAA99998887777666677778889999AAA#
#AAAA999988877777777788889999AAAA#
#AAAA99999888887777888889999AAAAA#
#AAAAA9999988888888888899999AAAAA#
#AAAAAA99999888888888899999AAAAAA#
#AAAAAAA999999998899999999AAAAAAA#
#AAAAAAAA999999999999999AAAAAAAAA#
#AAAAAAAAAA999999999999AAAAAAAAAA#
#AAAAAAAAAAAAA999999AAAAAAAAAAAAA#
#AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA#
#AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA#
##################################
```

Magic extracts each unit as its 2.5 × 2.5 µm device plus about 0.9 fF of the TOP mesh to the unit's
own plate, so a unit is 14.96 fF at tt. The model steps every CTRL of both arrays on the core with
the comparator in reset and reads each weight from its step on TOP. At tt (the run named under
Performance):

| Weight (units) | 423 | 256 | 148 | 84 | 48 | 28 | 16 | 9 | 5 | 3 | 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Measured, P side | 422.851 | 256.032 | 147.990 | 84.013 | 48.016 | 28.026 | 16.021 | 9.022 | 5.013 | 3.011 | 2.006 |

At the other corners every weight lies within 0.03 unit of its tt value, and the N side's within
0.002 unit of the P side's. The measured weights alone, with no mismatch, give a worst DNL of 0.070
LSB at tt and 0.056 to 0.077 LSB over the corners. The netlist's reader finds at most 0.034 fF from
either top plate of the extracted core to a net that switches during a conversion (sample_buf, at
every corner), against 0.2 fF. The array's settling at the comparison after a step, against its
value 1 µs later with the comparator clocked, is 0.0067, 0.042, 0.030 and 0.0059 LSB at tt,
ss_cold, ss_hot and ff_hot (sar_cdac's own configuration, same run). The core's own rows in the same
run: TOPP less TOPN held at zero input reads 0.9e-5 to 4.6e-5 LSB (core_held_offset, ±0.25 LSB), and
the two sides' 423-unit steps differ by 0.0020 to 0.0025% (core_alpha_match, at most 0.1%), and
no weight's step, raised alone and scaled to the controller's total, lies more than 0.124 to 0.167
unit from the controller's weight (core_weight_error, at most 0.25 LSB).

## Power

The supply and reference power at 500 kS/s, controller excluded, is 17.3 µW at tt from the tone bench
on the extracted core: 9.4 µW from VDD (samplers, comparator, latch and the core's buffers) and 7.9 µW
from VREF (the arrays' units and the wiring of their plates). The controller, routed in
sky130_fd_sc_hd and run from its own logic supply, draws 15.73 µW at tt at 8 MHz: 4.15 µW in its
flip-flops, 4.71 µW in its logic and port buffers and 6.86 µW in its clock network, the 14 clock
gates and the three buffers of the root clock (row controller_power_measured, at most 20 µW). The
flow bench measures it on the routed netlist: Icarus simulates the netlist with the kit's cell models
over 32 conversions of a slow ramp from -95% to +95% of full scale, with the decisions of the
behavioural analog model, and OpenROAD reads the VCD of the controller into its power report at tt,
every pin annotated. The kit's functional models switch their logic in zero time and their
flip-flops after 1 ns, so glitches inside the logic are not in the figure. The same netlist with
an assumed activity of 0.5 on every input reports 26.93 µW, which the bench prints beside the
measured figure. Only the frame counter takes every
clock; each CTRL pair is clocked at its own decision and at cycle 0, CODE once a frame.

The figures of merit at tt, from the rows of the CI run on revision 2bc0df7; the whole IP's power is
the supplies, the reference and the controller:

<!-- figures of merit: generated by make datasheet (benches/datasheet_table.py); do not edit by hand -->

SNDR 60.72 dB (row model_sndr, the model's mean of 40 seeds at tt), ENOB 9.79 bits, fs = 500 kS/s.

| Power at tt | µW | Walden FoM (fJ/conversion-step) | Schreier FoM (dB) | From |
|---|---|---|---|---|
| Analog core: VDD and VREF | 17.34 | 39.1 | 162.3 | row power_tt, tone bench on the extracted core |
| Whole IP: VDD, VREF and the controller | 33.07 | 74.5 | 159.5 | rows power_tt and controller_power_measured, the second from the flow bench on the routed netlist with its VCD |

<!-- end of figures of merit -->

## Area

| Cell | Area (µm²) | Notes |
|---|---|---|
| sar_comparator | 1183 | StrongARM with its clock inverter and integrating MIMs, ABBA input pair with dummies |
| sar_latch | 15.1 | NAND SR latch |
| sar_bootstrap | 1444 | One side; the converter has two |
| sar_cdac | 29605 | One side (166.6 × 177.7 µm) with its eleven drivers; the converter has two |
| sar_core | 89202 | 346.3 × 257.6 µm: both arrays, both switches, the comparator, the latch and 25 kit buffers in two rows with their taps and fill |
| sar_ctrl | 7502 | Die of 86.6 × 86.6 µm with 3343 µm² of cells, routed in sky130_fd_sc_hd by the stock OpenROAD flow |

## Operating conditions and caveats

- At VDD = 1.98 V the inverters, the comparator and the latch see 30 mV more than the 1.95 V that
  the kit states for its 1.8 V devices. The converter meets its rows at 1.98 V in simulation (ff_hot),
  but the kit gives no lifetime figure for that supply.
- The bootstrapped switch's largest voltage across any two terminals of a device is 1.86 V at tt and
  2.03 V at ff_hot (bulk terminals left out, since the switch's gate sits VIN + VDD above the common
  p-well while it tracks). At ff_hot the excess over 1.98 V is the overshoot of switching nodes past
  their rail for a fraction of a nanosecond at their input's edge; the kit buffer that drives SAMPLE
  in the bench reaches 1.996 V by itself. The row stands open in signoff/pending.
- The comparator's noise is an estimate from .noise in the integration phase, up to 1/(2 T_int),
  cross-checked against 2·U_T·sqrt(γ·n·q/Q_int) with the extracted integration charge.
- The crossings record (doc/crossings.md), the 8-seed mismatch record (doc/mismatch.md) and the
  supply record (doc/supply.md) were run on the drawn core, all three on revision f0aa466.

## Plots

The plots are made by `make plots` (benches/datasheet_plots.py) from a sign-off run; those below
come from the CI run on revision 46b4ce1, on the core extracted whole. The spectrum is the model's
lowest-SNDR seed at ff_hot (seed 18, 59.59 dB), the linearity its worst-DNL seed there (seed 0,
0.345 LSB DNL, 0.359 LSB INL), the tone the transistor run at tt (worst residual 0.342 LSB), and the
noise the comparator's .noise estimate at the four corners.

![Model spectrum](plots/model_spectrum.png)

![Model DNL and INL](plots/model_linearity.png)

![Transistor tone](plots/tone_transistors.png)

![Comparator noise against common mode](plots/comparator_noise.png)

| sar_comparator | sar_latch |
|---|---|
| ![sar_comparator](layout/sar_comparator.png) | ![sar_latch](layout/sar_latch.png) |

| sar_bootstrap | sar_cdac |
|---|---|
| ![sar_bootstrap](layout/sar_bootstrap.png) | ![sar_cdac](layout/sar_cdac.png) |

![sar_core](layout/sar_core.png)
