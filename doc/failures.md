# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the design.

## Controller in d_cosim hung at the first time step
The controller's shell first had one 34-bit output vector (sample, both CTRL buses, CODE and VALID). ngspice 45 then spun at 100% CPU without advancing time. A counter with 32 outputs ran and one with 33 hung, so the limit is the width of the output vector. The shell now bridges 24 bits (SAMPLE, CTRLP, CTRLN, VALID) and logs CODE with `$display`, which the post scripts read from the run log.

## Measure of a differential input failed
`.meas tran ... find v(vinp,vinn)` gives "no such vector" in ngspice 45, although the same form works in `.control`. The converter bench now measures `par('v(vinp)-v(vinn)')`.

## Array drivers too weak at ss_cold
With standard pfet_01v8 drivers at 0.025 um a unit, the top plate was still 0.54 LSB away 55 ns after an MSB step at ss_cold. At ss and -40 C a pfet_01v8 gives only about 24 uA/um with the 1.2 V of gate drive that VREF allows. The drivers are now pfet_01v8_lvt at L = 0.35 um and 0.022 um a unit, which settle to 0.011 LSB.

## Step bench printed a figure after a failed measure
A measure window past the end of the run failed, and the deck still printed settle_lsb from older values. Every measure in cdac_step is now preset out of range, and the deck exits non-zero without a figure when one fails.

## Integration time read from the comparator outputs was wrong
The falling clock edge kicks both outputs up to about 1.87 V, so a T_int taken from the outputs came out negative at ff_hot and far too early at ss_cold. T_int is now the time until the integrating nodes sit one latch threshold below the outputs.

## Tail charge hidden by MOS integrating capacitors
With MOS capacitors to VSS on the integrating nodes, their charge returned through the VSS pin, which saw 1.4 uA against 19 uA of device current, so Q_int read low. The integrating capacitors are now cap_mim_m3_1 returned to VDD.

## Offset search read a false 25 mV at 0.6 V CM
With 40 ns of clock-low time the comparator had not decided at 0.6 V CM, and the search settled on a wrong threshold. The offset bench now holds the clock low for 150 ns.

## Noise read 15 mV
ngspice's `inoise_total` is already in V rms, and `inoise_spectrum` in V/sqrt(Hz). Taking a square root of the total gave 15 mV. The bench now uses the values as printed.

## Boot capacitor's bottom plate dipped to -0.66 V at turn-on
At ff_hot the bottom plate was released at the moment the switch gate began to draw charge from the boot capacitor, so the plate floated down and two gate-drive devices saw 2.56 V. The plate is now held at VSS for about 1 ns after SAMPLE rises by a three-inverter delay, its pull-down is 4 um wide and the gate-charge PMOS 2 um, which leaves a dip of -0.08 V.

## Delay stage coupled SAMPLE edges onto the release node
A first delay used a long weak NMOS that drove the release node directly. Its gate capacitance coupled the SAMPLE edges onto that node, which swung from -0.52 V to 2.27 V. The weak device now sits in a middle stage that only drives an inverter.

## Post scripts could not import the measurement package
Run as `python3 benches/NAME_post.py`, Python puts `benches/` on the path and not the project root. The post scripts put the root on `sys.path` first.

## Comparator made no decision at 0.6 V CM at ss_cold
The first comparator (nfet_01v8 pair, long narrow tail) made no decision within 60 ns at 1 or 10 mV of input at 0.6 V CM, ss and -40 C, and took about 50 ns at 100 mV. The pair was deep in subthreshold and the tail starved it. Comparison 1 of every conversion is made at 0.6 V CM with half a clock to resolve. The pair now sits in its own p-well held 0.38 to 0.56 V above VSS by a small bias generator, highest at cold, and the tail is a wide clocked switch above a weak-inversion current source. It decides 1 mV in 19.5 ns there.

## Plain switch tail starved the pair, wide switch tail broke the noise bench
With a plain switch tail (0.5/1 or 0.5/0.5) the pair still took 26 to 41 ns at 0.6 V CM with the body bias, because the switch's drop costs the pair exponentially in weak inversion. A wide switch alone let the current run away at 1.18 V CM and pushed the held pair of the noise bench into triode (gm/I_D read 0.03 to 1.3). The current-limited tail fixes both.

## SR latch metastable at time zero
An SR latch left metastable by the operating point resolved during the first integration and kicked the comparator outputs by up to 130 mV, so that decision was wrong. The benches start the latch from a known state and measure after two earlier clock cycles.

## SR latch loaded the comparator unequally
With the input device on top of each NAND stack, the comparator outputs took an asymmetric kick of about 6 mV at the clock edge, and 1 mV decisions at ff_hot came out wrong in an intermediate design. The input device now sits next to VSS, so the load does not depend on the stored state.

## Tail bias kicked by the tail switch
The tail bias jumped 48 mV when the switch closed, so integration began at 1.5 to 2 times the bias-point current and .noise read 1.3 to 1.4 times the charge formula. A 12/12 um PMOS decoupling capacitor on the tail bias brought the ratio to 1.15 to 1.21.

## Bias current counted as integration charge
The comparator's bias generator draws 0.6 to 1.9 uA through VSS all the time, which inflated Q_int. The noise bench subtracts the steady current measured just before the clock edge.

## Narrow-pair fault no longer caught by the noise row
With the lvt pair of 32/0.5 um, the planted slip that enters the pair ten times narrower raised the noise at ff_hot only to 0.357 mV, under the 0.5 mV limit, because the new pair has more noise margin than the old one. The same slip makes the comparator take 50.7 ns to resolve 1 mV at 0.6 V CM at ss_cold, so the fault is now aimed at the comparator_decision row (at most 30 ns).

## Nominal offset runs would have drawn mismatch
The offset deck set `.param mc_mm_switch=1` itself. signoff writes MC_MM_SWITCH (1 for mismatch samples, 0 for nominal runs) before the deck's own lines, so the deck's value would have overridden it and the nominal offset rows of the drawn comparator would have read one mismatch draw. The deck now leaves the switch to signoff, and a nominal run at tt reads 0.01 mV on the schematic, the bisection's resolution.

## Drawn comparator read 0.54 mV of nominal offset
The first drawn comparator passed DRC, LVS, its decision time and its noise, but its nominal offset at both CMs was 0.537 mV against 0.01 mV for the schematic. Editing the extracted netlist showed the cause: the latch outputs coupled unequally to the integrating nodes (OUTN to int_p 0.214 fF, OUTP to int_n 0.281 fF), which alone accounted for 0.35 mV, and clk_n reached int_p with three times the capacitance it had to int_n. The drain tracks of int_p and int_n and the latch's cross wires now swap sides at the cell's axis (one net steps across on metal2, the other bridges it on metal3), and clk_n gets a mirrored dead-end stub, so each coupling of one side has a mirror of equal length. The nominal offset is now within 0.03 mV at every corner. Part of that comes from cancellation: the metal3 bridge on OUTP adds about 0.1 fF to VSS, worth about -0.16 mV, against about +0.14 mV from its coupling to the int_n bridge below it. Metal1 bridges matched every coupling within 0.006 fF but left -0.13 mV.

## Magic's generators and the batch scripts
Setting `units microns` for a whole Magic script makes the kit's device generator read the box wrongly and leave out every source and drain contact, with only a warning ("Mcon width must be at least 0.17um"). The scripts switch units only while they read a bounding box. `magic::gencell` also needs a box set first, and `getcell ... child ll` aligns the generator's fixed bounding box rather than its well, so the scripts place at `child 0 0` and measure.

## MIM spacing and overlap rules
The KLayout deck's capm.10 fails wherever an li, metal1, poly, diffusion or n-well edge lies under a MIM, so no MIM sits over devices. Metal3 next to a MIM keeps 1.2 um from the bottom plate (capm.2b) and 1.34 um from the capm (Magic's capm.11).

## Droop read the solver's noise
With reltol = 1e-4 the switch configuration's held top plate wobbled by 10 to 50 uV, as much as the droop itself, and ss_hot came out as the worst corner. The switch's configuration runs with reltol = 1e-5, which costs about 2 s a corner.

## Droop read 1000 V/s in the model's block run
The first block run read each plate's droop across a window in which the other side's weight was raised, and found up to 1200 V/s on the lower plate against under 10 V/s in the sampler bench. The lower plate was following the higher one: in the comparator's reset phase the input pair's sources sit one threshold below the higher gate, so a step that lifts the higher plate pulls the other plate along through the lower device's gate capacitance (about 0.07% of the lift at tt). The block run now raises the four weights in cycles 5 to 11 and reads the droop over quiet cycles 12 to 15, and the coupling is its own model parameter, read only from steps that lift the higher plate.

## Held value bends near 0.4 V
The model's first held-value fit was a cubic of the side's input over five frames, and left 0.19 mV of residual at tt. The held error of one plate was flat (-0.7 mV) below about 0.3 V and rose to +4.9 mV at 1.17 V, so the differential error was an S shape (+0.6% gain near zero input, +0.49% at 1.14 V). It set the third harmonic of the model's tone near -68 dBc at tt and kept the model's mean SNDR just under the 60 dB stretch there (59.95 dB). The same block run with the comparator's clock held high (the comparator kept in reset) gave a differential held error within 0.33 mV at +-1.14 V and a plain -0.03% gain, as the sampler bench does, so the bend came from the clocked comparator: it evaluated at cycle 3 and reset at the rising edge that opens the switches. The comparator's clock now passes through a kit OR gate with SAMPLE, so it stays in reset while the switches track. In `signoff sim` runs of the model and converter benches at tt, the fit's residual fell to 0.001 mV, the model's mean SNDR rose to 60.9 dB and the converter's gain error fell from +2.38% to +2.08%.

## Converter run of the agreement bench hung
In one whole CI run the agreement bench's converter at ff_hot stopped after one second of CPU time and never finished. A debugger showed both threads of ngspice 45's Icarus shim (ivlng) waiting on their condition variables, the simulator in `cr_yield_to_sim` and the Verilog side in `run_vvp`, so each waits for the other. It is a start-up race in the shim, not in the deck: the same deck at the other three corners, and in earlier runs, finished. The model's and the agreement's block runs now restart a run that has gained no CPU time for 120 s, at most twice, and print the count as `deadlock_restarts`. The signoff command's own converter and tone runs use the same shim and have no such restart, so a hang there ends at the command's time-out and fails CI.

## Agreement bench found no codes in a clone with capitals in its path
In a clone under a folder with capitals in its name, every corner of the agreement bench failed with "0 codes in the converter's log". ngspice lower-cases the deck it reads, sim_args of the d_cosim model too, so the controller's image was looked for at a path that does not exist, and the converter ran with no controller (the bench failed loud on the missing codes). The decks that the model's block runs write now reach the image through a lower-case link in their run folder, as signoff does for its own decks.

## First measured weight read the comparator's tail
The first weights run stepped the P side's 423 weight first after sampling. Read 50 to 200 ns after each edge, that weight came out 0.35 to 0.4 unit short on P while N read within 0.01 unit, so the sides' alpha differed by 0.06% on two identical schematic arrays. With the comparator held in reset its tail floats one threshold below the higher top plate, and after the first large step from the sampled state it relaxes for about a microsecond, pulling that plate by 144 µV at 50 ns. Later steps start from a tail that has already followed a large step and settle within a few µV. The run now steps both 423 weights once before the measured slots, and with 300 ns slots the two sides agree within 0.0034% at tt, the same at reltol 1e-5 and with 600 ns or 1 µs slots.

## Array units beside the dummy ring came out short
The first drawn array had a TOP strap only in the gaps between active columns, and its row straps stopped 0.3 um before the dummies. A unit in the middle gets about 1.1 fF of extracted coupling from the mesh to its own plate beside the device, and the units next to the ring lost part of it. The MSB, which holds every unit beside the ring, came out 0.77 unit short of its 423. The outer gaps, between the dummy columns and the active ones, now carry a strap like the others, and the active rows run into them.

## Extracted weights followed their track lengths
With a metal4 strap in every gap between columns, each strap coupled to the metal2 tracks next to it wherever they cross the gaps between rows. A weight then gained coupling with the length of its tracks rather than with its unit count, and the small weights in the middle, whose tracks run down half the array, gained the most. The extracted weights alone gave 0.67 LSB of DNL in the model. Now every other gap has a strap, so each column has exactly one beside it, the tracks are ordered with VSS and the smallest weights on the strap's side, and a metal2 band on VSS runs under every strap. The extracted weights give 0.06 LSB, for about 20 fF more from TOP to VSS.

## Small weights settled slowly once the plates were drawn
The twelve tracks under a column first ran on metal2 alone, 0.21 um apart, and the neighbouring weights' tracks added up to 110 fF from PLATE5 to PLATE6 and 82 fF to PLATE4. PLATE5 then carried 260 fF of wiring beside its 28 units, and the CTRL5 step settled to 0.21 LSB at ss_cold against 0.25. Neighbouring tracks now alternate between metal1 and metal2, which leaves 236 fF on PLATE5 and 0.14 LSB at ss_cold. The metal1 tracks pass under the capm edges. The KLayout deck that signoff runs (sky130A_mr.drc) has no capm.10 rule, and its DRC and Magic's pass.

## Boot capacitor to switch gate at 2.09 V at turn-off
At ff_hot with VIN at 1.2 V, the gate pull-down took GATE to VSS while BOOT still sat at VIN above its charge, because the bottom plate was grounded three gate delays after SAMPLE fell. BOOT to GATE, across XMPC's gate and XMPG's channel, peaked at 2.09 V for 0.1 ns at every turn-off. The bottom plate's pull-down now takes its gate from a NAND of SAMPLE and the delayed release, so it is grounded in the same gate delay as the gate pull-down starts, and its device is 8 um wide. At ff_hot BOOT to GATE now peaks at 1.98 V at turn-off, and at 2.00 V at the turn-on edge, where it is the overshoot described below.

## Gate pull-down cascode at 2.12 V at ss_cold
The stress figure of bootstrap_hold showed the cascode XMNG at 2.12 V drain to source at ss_cold with VIN at 1.2 V. With 1.62 V on its gate and 1.2 V on its drain side, the cascode conducts weakly, so the lower device emptied PULL before GATE came down. The cascode is now an 8 um lvt device over a 2 um lower device, and the figure is 1.79 V there.

## Switch stress row over 1.98 V at ff_hot
bootstrap_stress read 2.07 V at ff_hot, where the supply itself is 1.98 V, with RELEASE lifted to 2.03 V by its wiring beside SAMPLE. SAMPLE now runs on the outer bottom track and the figure is 2.03 V. What is left is the overshoot of switching nodes past their rail at the edge of their input, through gate-drain capacitance: RELEASE and SAMPLE_N reach 2.02 V, HOLD 2.00 V, DELAY dips to -0.04 V, and the bench's own kit buffer takes the SAMPLE pin to 1.996 V. A node that switches always overshoots a little, so the row cannot be met at the corner whose supply equals its limit.

Three attempts are recorded against it, each at ff_hot with VIN at 1.2 V:

| Attempt | Change | Figure |
|---|---|---|
| 1 | Boot capacitor's bottom plate grounded in the same gate delay as the gate pull-down starts (turn-off order, above) | 2.11 to 2.07 V |
| 2 | SAMPLE moved to the outer bottom track, off RELEASE | 2.07 to 2.03 V |
| 3 | XMPX, XMNX and XMPG resized to slow the edges that overshoot | 3 to 5 mV lower, within the figure's rounding |

The row carries these records as `out_of_reach` in signoff/sar_bootstrap.toml and stays printed as unmet in signoff/pending with its best figure, 2.03 V. Its limit is unchanged.

## Supply dips reached the comparator's tail bias
The tail-bias decoupler was a PMOS returned to VDD, so tail_bias followed VDD. A 20 mV, 20 ns VDD dip in precharge moved the next 1 mV decision at ss_cold by 0.39 ns and left 1.4 mV on tail_bias at the clock edge, and the same dip during integration moved the decision by 3.6 ns. The decoupler is now an NMOS of the same size returned to VSS, and the shifts are 0.10 and 0.07 ns with 0.28 mV left on tail_bias.

## Core wires one grid step narrow
The first DRC of the drawn core found metal3 wires 0.295 um wide where 0.3 um was drawn, beside each switch's SAMPLE drop. A wire's centre came from a pin's centre at a half step of the 5 nm grid, and the two edges were snapped apart after the half width was added, so floating-point rounding took one edge down and the other up. The shared `wire` helper now snaps the ends first and then adds the half width.

## Full-array steps read the comparator's tail, not the layout
The core's own row first stepped every CTRL of one side at once and compared the two sides' steps. It read 0.045 to 0.058% between the sides, twenty times what the model's weights run finds on the same netlist, and the N side always read low. A 1.17 V step takes the P plate far above the comparator's input range, the floating tail follows it, and the N step that comes next starts from a tail still relaxing. The row now steps only the 423-unit weight of each side, which keeps the plates inside the input range as in a conversion, and measures a second round after a first that lets the tail settle, as the model's weights run does. It reads 0.0025% at tt, and the wide-TOPN fault reads 0.15% at ff_hot.

## Converter-class benches slowed by the whole core
On the core extracted whole, the converter took 584 s of CPU at tt against about 370 s with the cells extracted apart, the tone 1160 s against 910 s and the sampler 640 s against 170 s, which put a whole CI run well over 200 CPU minutes. The converter and the tone decks now run at reltol 1e-3 instead of the main configuration's 1e-4: the converter's seven codes, its rows' figures and its lowest top plate (within 0.05 mV) were the same at all four corners, and the tone's sixteen codes and worst error were the same at tt with its power 17.270 against 17.271 uW, in about two thirds of the time or less. The sampler keeps reltol 1e-4, because at 1e-3 its SFDR moved from 103.0 to 110.9 dB, and its 256 us tone runs without the 2 ns step limit instead, which gave 102.2 dB and the same droop (0.0664 LSB) at tt in 3 minutes against 11.

## CI over its CPU budget with the core extracted whole
The first whole CI run on the drawn core took 289 CPU minutes, against about 200 that fit CI's 120 minutes on a 2-core machine. A run of the main configuration alone (42.9 minutes of wall time, 214 CPU minutes, on 8 cores) showed three causes. ngspice sets trtol to 1 for the whole circuit when it holds XSPICE devices, and the converter harness holds the controller's d_cosim and its bridges, so every converter-class deck took about 40% more time points than the same circuit without them. The agreement bench ran the model's four block decks again at every corner beside the model bench, the same circuits at the same corner. And two planted faults ran the whole model bench, block runs and all, at four corners each. The harness now sets xtrtol=7, ngspice's analog default, which gave the same seven converter codes at all four corners and the same sixteen tone codes at tt, and took the converter at tt from 725 to 519 s of CPU. The model and agreement benches share their block runs: whichever reaches a deck first runs it, and the other copies the result, keyed on the deck's text with its header and netlist read in. core_ctrl_crossed and cdac_every_gap_strapped are now aimed at a row of the core's own configuration, core_weight_error, whose bench is the model's weights deck alone (97 s at tt); the strap fault reads 0.33 LSB there at ff_hot against its 0.25 limit and 0.24 at ss_cold.
The CI run after those changes passed in 1874 s with 228 CPU minutes, still over the budget. Two decks of the core's own configuration, which runs at reltol 1e-5, made most of the rest. core_hold ran with a 0.1 ns step limit: at 1 ns it gives the same alpha match at tt (0.00247%) and 0.00225 against 0.00243% at ff_hot in 32 against 147 s of CPU at tt, and the wide-TOPN fault still reads 0.150% at ff_hot. The weights deck ran at the core's 1e-5: it now sets the main configuration's 1e-4 itself, which gave every weight at tt within 0.001 unit in 25 against 97 s of wall time, and the strap fault still reads 0.334 LSB at ff_hot.

## The controller's clock tree drew half its power
Measured from a VCD of the routed netlist, the first gated controller drew 27.2 uW at tt, and 14.3 uW of it was clock buffers: CTS had built a three-buffer tree of clkbuf_4 behind each of the 14 clock gates, even where a gate drives two flip-flops, and balanced the trees against the frame counter's with five delay buffers and a bufinv_16 load. The controller before the change, with no gates, had spent 13.3 uW in five clkbuf_16. CTS now buffers only the root clock (`-clk_nets clk`), from clkbuf_1 and clkbuf_2, with no dummy load and no insertion-delay buffers, so each gate drives its flip-flops directly and hold is repaired in the data paths. The three root buffers draw 3.0 uW, and the controller 15.73 uW; the setup slack at ss_n40C_1v60 is 1.02 ns and the hold slack at ff_n40C_1v95 0.13 ns.

## Clock-gate enables of a generate loop were unknown in Icarus
Written as `.GATE(to_zero || cycle == 4'd4 + k)` in a generate loop over the CTRL pairs, every pair's enable was X in Icarus 13 although cycle and to_zero were known, so the CTRL bits stayed X and the controller's bench failed every conversion. Each loop iteration now names its decision cycle and CTRL bit as localparams and its enable as a wire, and the bench passes.

## CODE read one frame late from the routed netlist
The activity bench first read CODE at the rising edge of VALID. In the routed netlist with the kit's unit-delay flip-flops both change 1 ns after the clock edge in the same time step, and the bench read the previous frame's CODE, so the codes stood one frame behind the ramp and one pair came out of order. The bench now reads CODE 10 ns after VALID rises. For the same reason the d_cosim shell, whose CODE and VALID now sit behind different clock gates, logs CODE with `$strobe`, at the end of the time step; the converter's seven codes at tt are the same as before.

## Middle weights settled slowest on the drawn arrays
On the drawn arrays at ss_cold, the step of weight 28 still had 4.9 mV left 30 ns after its CTRL edge, against the 5.9 mV that comparison 7 tolerates, while the MSB had 4.1 mV left against 104 mV. The drivers had been sized at about 0.022 um of PMOS a unit, but the tracks that reach the units near the array's centre add 240 fF to a 400 fF weight, so the middle weights carried the most load per micron. Harmless in a 62.5 ns half clock, it would have set the self-timed loop's delay. The PMOS of weights 256 to 9 are now sized for their drawn plate load, and every step reaches half its comparison's tolerance 13.8 to 14.3 ns after its CTRL edge at ss_cold, with the MSB at 15.5 ns the slowest (drawn array, extracted, comparator held in reset).

## A timeout charged from VDD followed the supply
The first timeout was a long PMOS charging a MIM from VDD. It ran 39.8 ns at ss_cold but 13.0 ns at ff_hot, where a 1 mV decision takes 11.6 ns, so ordinary small residues would have been forced there. The timer is now a slower copy of the settling replica, an lvt PMOS charging a MIM from VREF, and ends 21 to 48 ns after the fire across the four corners, 9 to 22 ns past the 1 mV decision time (the loop's cells alone, from the schematic).

## A false strobe from a 1 ns time step
The self-timed converter at tt read 763 for the start-up input, against 720 in the synchronous mode, although the comparator's decisions in a finer run summed to 720. With reltol 1e-3 and the harness's xtrtol of 7, ngspice carried the fire, the arbiter's a21o (whose output feeds its own input) and the SR latch through their edges in one 1 ns step. GO landed at 1.0 V with no decision, resolved back to 0, and the half-level had already gone through the delay cells as a strobe. The same frame with xtrtol 1, or with reltol 1e-4, took the decisions of a 0.1 ns step limit. The self-timed converter deck sets xtrtol to 1, which cost less CPU than reltol 1e-4 (230 against 264 s for the first frame).

## A shorter comparator left the replicas no room
The planted fault comparator_narrow_pair draws the comparator with a 3.2 um input pair, which makes the cell shorter, and the kit row over the latch moves down with it. The core's script hangs the two replica MIMs below that row and stops when they would come within 8.5 um of the TOP channels, so the fault's layout build failed in CI and the fault counted as not caught. The row now sits at least as high as the replicas' stack needs above the channels, which leaves the nominal core as it was (346.30 x 257.58 um, DRC and LVS clean), and the fault's layout builds again.
