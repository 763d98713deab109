cicada-sar converter, self-timed mode: power-up, reset and six DC inputs

* trtol stays at ngspice's XSPICE value of 1 here, not the converter deck's 7. The loop's gates
* switch within a few hundred ps of each other, and with 7 one 1 ns step carried the fire, the
* arbiter's feedback gate and the SR latch through their edges together, left GO at mid-level and
* made a false strobe (doc/failures.md). With 1 the first frame at tt took the same decisions as
* with a 0.1 ns step limit, in 230 s of CPU against 264 s with reltol 1e-4 and trtol 7.
.options xtrtol=1
.include harness.sp

* the core straight on the supply
VCORE vdd vdd_core 0

* The mode has no start-up row, so the deck converts the six DC inputs alone, after a shorter
* power-up than the converter deck's. The controller's self-timed frame is FRAME_ASYNC clocks
* (rtl/sar_ctrl.sv), and cycles must equal it; the post script checks that against the code
* log. Frame n samples from 1.375 us + n*frame to 1.75 us + n*frame, its code is registered
* one frame after its sampling started, and the next input is applied at 2 us + n*frame.
.param tramp=0.5u trst=1.03u self_timed=1 cycles=10 frame={cycles*125n}
.param vd1=1.14 vd2=-1.14 vd3=0.684 vd4=-0.684 vd5=0.228 vd6=-0.228

VINPSRC vinp_src 0 pwl(0 {vcm+vd1/2} {2u+0*frame} {vcm+vd1/2} {2.02u+0*frame} {vcm+vd2/2}
+ {2u+1*frame} {vcm+vd2/2} {2.02u+1*frame} {vcm+vd3/2}
+ {2u+2*frame} {vcm+vd3/2} {2.02u+2*frame} {vcm+vd4/2}
+ {2u+3*frame} {vcm+vd4/2} {2.02u+3*frame} {vcm+vd5/2}
+ {2u+4*frame} {vcm+vd5/2} {2.02u+4*frame} {vcm+vd6/2})
VINNSRC vinn_src 0 pwl(0 {vcm-vd1/2} {2u+0*frame} {vcm-vd1/2} {2.02u+0*frame} {vcm-vd2/2}
+ {2u+1*frame} {vcm-vd2/2} {2.02u+1*frame} {vcm-vd3/2}
+ {2u+2*frame} {vcm-vd3/2} {2.02u+2*frame} {vcm-vd4/2}
+ {2u+3*frame} {vcm-vd4/2} {2.02u+3*frame} {vcm-vd5/2}
+ {2u+4*frame} {vcm-vd5/2} {2.02u+4*frame} {vcm-vd6/2})

* Six codes, the last registered at 1.25 us + 6 frames. The converter deck's looser reltol holds
* here too.
.options reltol=1e-3
.tran 1n {1.35u + 6*frame}

* held inputs at the end of each sampling phase
.meas tran vin_s1 find par('v(vinp)-v(vinn)') at={1.74u+0*frame}
.meas tran vin_s2 find par('v(vinp)-v(vinn)') at={1.74u+1*frame}
.meas tran vin_s3 find par('v(vinp)-v(vinn)') at={1.74u+2*frame}
.meas tran vin_s4 find par('v(vinp)-v(vinn)') at={1.74u+3*frame}
.meas tran vin_s5 find par('v(vinp)-v(vinn)') at={1.74u+4*frame}
.meas tran vin_s6 find par('v(vinp)-v(vinn)') at={1.74u+5*frame}

* lowest top plate after reset
.meas tran vtop_min_p min v(xcore.topp) from={trst} to={1.35u + 6*frame}
.meas tran vtop_min_n min v(xcore.topn) from={trst} to={1.35u + 6*frame}
.meas tran vtop_min_v param='min(vtop_min_p, vtop_min_n)'

* Conversion time: from the edge that ends sampling to the registration of the twelfth
* decision, which takes LOOP down.
.meas tran conversion0 trig v(sample) val={vdd/2} fall=1 td={1.7u+0*frame} targ v(loop) val={vdd/2} fall=1 td={1.7u+0*frame}
.meas tran conversion1 trig v(sample) val={vdd/2} fall=1 td={1.7u+1*frame} targ v(loop) val={vdd/2} fall=1 td={1.7u+1*frame}
.meas tran conversion2 trig v(sample) val={vdd/2} fall=1 td={1.7u+2*frame} targ v(loop) val={vdd/2} fall=1 td={1.7u+2*frame}
.meas tran conversion3 trig v(sample) val={vdd/2} fall=1 td={1.7u+3*frame} targ v(loop) val={vdd/2} fall=1 td={1.7u+3*frame}
.meas tran conversion4 trig v(sample) val={vdd/2} fall=1 td={1.7u+4*frame} targ v(loop) val={vdd/2} fall=1 td={1.7u+4*frame}
.meas tran conversion5 trig v(sample) val={vdd/2} fall=1 td={1.7u+5*frame} targ v(loop) val={vdd/2} fall=1 td={1.7u+5*frame}
.meas tran conversion_ns param='max(max(max(conversion0, conversion1), max(conversion2, conversion3)), max(conversion4, conversion5))*1e9'
.meas tran slot_ns param='(cycles - 4)*125'
.meas tran slot_fraction param='conversion_ns/slot_ns'

* First fire: from the later switch gate falling through 0.2 V, where both switches are off for
* every input, to the comparator's clock falling.
.meas tran fire0p trig v(xcore.xsp_gate) val=0.2 fall=1 td={1.7u+0*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+0*frame}
.meas tran fire0n trig v(xcore.xsn_gate) val=0.2 fall=1 td={1.7u+0*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+0*frame}
.meas tran fire1p trig v(xcore.xsp_gate) val=0.2 fall=1 td={1.7u+1*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+1*frame}
.meas tran fire1n trig v(xcore.xsn_gate) val=0.2 fall=1 td={1.7u+1*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+1*frame}
.meas tran fire2p trig v(xcore.xsp_gate) val=0.2 fall=1 td={1.7u+2*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+2*frame}
.meas tran fire2n trig v(xcore.xsn_gate) val=0.2 fall=1 td={1.7u+2*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+2*frame}
.meas tran fire3p trig v(xcore.xsp_gate) val=0.2 fall=1 td={1.7u+3*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+3*frame}
.meas tran fire3n trig v(xcore.xsn_gate) val=0.2 fall=1 td={1.7u+3*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+3*frame}
.meas tran fire4p trig v(xcore.xsp_gate) val=0.2 fall=1 td={1.7u+4*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+4*frame}
.meas tran fire4n trig v(xcore.xsn_gate) val=0.2 fall=1 td={1.7u+4*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+4*frame}
.meas tran fire5p trig v(xcore.xsp_gate) val=0.2 fall=1 td={1.7u+5*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+5*frame}
.meas tran fire5n trig v(xcore.xsn_gate) val=0.2 fall=1 td={1.7u+5*frame} targ v(xcore.clk_cmp) val={vdd/2} fall=1 td={1.7u+5*frame}
.meas tran first_fire_ns param='min(min(min(min(min(min(fire0p, fire0n), min(fire1p, fire1n)), min(fire2p, fire2n)), min(fire3p, fire3n)), min(fire4p, fire4n)), min(fire5p, fire5n))*1e9'
.end
