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
