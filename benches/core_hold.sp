* core_hold bench: held top plates at zero input, then each side's largest weight stepped, on the core as drawn

.csparam lsb={2*vref/1024}

* supplies, the drivers on a logic supply of their own
VDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10

* both inputs at vcm through the source resistance
VCM VCMS 0 {vcm}
RINP VCMS VINP 100
RINN VCMS VINN 100

* Clock as in the converter for six cycles, rising edges at multiples of 125 ns, then held high
* from 750 ns, so that the comparator stays in reset while the arrays are stepped.
VCLK CLK_IN 0 PWL(0 0 1n {vdd} 62.5n {vdd} 63.5n 0 125n 0 126n {vdd} 187.5n {vdd} 188.5n 0
+ 250n 0 251n {vdd} 312.5n {vdd} 313.5n 0 375n 0 376n {vdd} 437.5n {vdd} 438.5n 0
+ 500n 0 501n {vdd} 562.5n {vdd} 563.5n 0 625n 0 626n {vdd} 687.5n {vdd} 688.5n 0 750n 0 751n {vdd})
XBCLK CLK_IN 0 0 VLOGIC VLOGIC CLK sky130_fd_sc_hd__clkbuf_4

* SAMPLE from the rising edge of cycle 1 to that of cycle 4, with the controller's 100 ps edges
VSAMPLE SAMPLE_IN 0 PWL(0 0 125.1n 0 125.2n {vdd} 500.1n {vdd} 500.2n 0)
XBSAMPLE SAMPLE_IN 0 0 VLOGIC VLOGIC SAMPLE sky130_fd_sc_hd__buf_2

* Every CTRL high, so every bottom plate sits at VSS. From 1 us the 423-unit weight of each side
* falls for 300 ns in turn (P, N, P, N), and the second round is measured. The weight alone keeps
* each top plate inside the comparator's input range, as in a conversion, and each side moves
* with the other back at vcm. The first round is there because the comparator's floating tail
* relaxes for about a microsecond after the first large step from the sampled state.
VCP CP_IN 0 PWL(0 {vdd} 1000n {vdd} 1000.1n 0 1300n 0 1300.1n {vdd} 2200n {vdd} 2200.1n 0 2500n 0 2500.1n {vdd})
VCN CN_IN 0 PWL(0 {vdd} 1600n {vdd} 1600.1n 0 1900n 0 1900.1n {vdd} 2800n {vdd} 2800.1n 0 3100n 0 3100.1n {vdd})
VHIGH HIGH_IN 0 {vdd}
XBCP CP_IN 0 0 VLOGIC VLOGIC CP sky130_fd_sc_hd__buf_2
XBCN CN_IN 0 0 VLOGIC VLOGIC CN sky130_fd_sc_hd__buf_2
XBHIGH HIGH_IN 0 0 VLOGIC VLOGIC HIGH sky130_fd_sc_hd__buf_2

XCORE VDD 0 VREF VINP VINN CLK SAMPLE CP HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH
+ CN HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH COMP 0 0 0 STROBE sar_core

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
* A 1 ns step limit (0.1 ns before) gave the same alpha match at tt (0.00247%) and 0.00225
* against 0.00243% at ff_hot, held offsets within 0.01 uLSB, in 32 against 147 s of CPU at tt
* (doc/failures.md); the solver's error control at the configuration's reltol of 1e-5 sets the
* accuracy of the settled values read here.
tran 1n 3.2u
let difference = v(xcore.topp) - v(xcore.topn)
let common = (v(xcore.topp) + v(xcore.topn)) / 2
let held_first = 1e9
let held_second = 1e9
let held_cm = 1e9
let p_before = 1e9
let p_after = 1e9
let n_before = 1e9
let n_after = 1e9
* held values 1 ns before the first comparison (the falling edge of cycle 4) and before the
* second, after the comparator has fired and reset once
meas tran held_first find difference at=561.5n
meas tran held_second find difference at=686.5n
meas tran held_cm find common at=561.5n
* each side's second step, read in reset 1 ns before its CTRL falls and 1 ns before it returns
meas tran p_before find v(xcore.topp) at=2199n
meas tran p_after find v(xcore.topp) at=2499n
meas tran n_before find v(xcore.topn) at=2799n
meas tran n_after find v(xcore.topn) at=3099n
if abs(held_first) > 1e8 or abs(held_second) > 1e8 or abs(held_cm) > 1e8
  echo "core_hold: a held value was not found"
  quit 1
end
if abs(p_before) > 1e8 or abs(p_after) > 1e8 or abs(n_before) > 1e8 or abs(n_after) > 1e8
  echo "core_hold: a step was not found"
  quit 1
end
let offset_first = held_first / lsb
let offset_second = held_second / lsb
let step_p = p_after - p_before
let step_n = n_after - n_before
let alpha_mismatch = abs(step_p / step_n - 1) * 100
echo "offset_lsb = $&offset_first"
echo "offset_after_fire_lsb = $&offset_second"
echo "held_cm_v = $&held_cm"
echo "step_p_v = $&step_p"
echo "step_n_v = $&step_n"
echo "alpha_mismatch_pct = $&alpha_mismatch"
.endc
.end
