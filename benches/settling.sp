cicada-sar self-timed loop: DAC settling at each firing instant, with a 1 us pause after each step

* The core's inputs are driven as the controller would drive them, through its kit output
* cells on the logic supply with 100 ps edges, but with a 1 us pause after every step, so that
* each plate's settled value can be read before the next. The steps follow the decisions of a
* +0.7 mV input, which keeps both plates inside the comparator's input range.
.param tramp=1u tfirst=2u tpause=1u

* supplies, the logic supply apart as in the converter
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vdd})
VREFSRC vref_src 0 pwl(0 0 {tramp} {vref})
RREF vref_src vref 10
VSS vss 0 0

* input through the source impedance
VINPSRC vinp_src 0 {vcm + 0.35m}
VINNSRC vinn_src 0 {vcm - 0.35m}
RINP vinp_src vinp 100
RINN vinn_src vinn 100

* self-timed mode, clock held high, one sampling phase from 1.2 to 1.6 us
VMODE mode_a 0 pwl(0 0 {tramp} {vdd})
VCLK clk 0 pwl(0 0 {tramp} {vdd})
VSAMPLE sample_a 0 pwl(0 0 1.2u 0 1.2001u {vdd} 1.6u {vdd} 1.6001u 0)

* LOOP rises as sampling ends, as the controller raises it. After each fire it falls again, so
* the comparator is back in reset when the settled plate is read, as it is at a firing instant,
* and it rises with the next step.
VLOOP loop_a 0 pwl(0 0 1.6u 0 1.6001u {vdd} {tfirst - 300n} {vdd} {tfirst - 300n + 100p} 0
+ {tfirst + 0*tpause} 0 {tfirst + 0*tpause + 100p} {vdd} {tfirst + 0*tpause + 300n} {vdd} {tfirst + 0*tpause + 300n + 100p} 0
+ {tfirst + 1*tpause} 0 {tfirst + 1*tpause + 100p} {vdd} {tfirst + 1*tpause + 300n} {vdd} {tfirst + 1*tpause + 300n + 100p} 0
+ {tfirst + 2*tpause} 0 {tfirst + 2*tpause + 100p} {vdd} {tfirst + 2*tpause + 300n} {vdd} {tfirst + 2*tpause + 300n + 100p} 0
+ {tfirst + 3*tpause} 0 {tfirst + 3*tpause + 100p} {vdd} {tfirst + 3*tpause + 300n} {vdd} {tfirst + 3*tpause + 300n + 100p} 0
+ {tfirst + 4*tpause} 0 {tfirst + 4*tpause + 100p} {vdd} {tfirst + 4*tpause + 300n} {vdd} {tfirst + 4*tpause + 300n + 100p} 0
+ {tfirst + 5*tpause} 0 {tfirst + 5*tpause + 100p} {vdd} {tfirst + 5*tpause + 300n} {vdd} {tfirst + 5*tpause + 300n + 100p} 0
+ {tfirst + 6*tpause} 0 {tfirst + 6*tpause + 100p} {vdd} {tfirst + 6*tpause + 300n} {vdd} {tfirst + 6*tpause + 300n + 100p} 0
+ {tfirst + 7*tpause} 0 {tfirst + 7*tpause + 100p} {vdd} {tfirst + 7*tpause + 300n} {vdd} {tfirst + 7*tpause + 300n + 100p} 0
+ {tfirst + 8*tpause} 0 {tfirst + 8*tpause + 100p} {vdd} {tfirst + 8*tpause + 300n} {vdd} {tfirst + 8*tpause + 300n + 100p} 0
+ {tfirst + 9*tpause} 0 {tfirst + 9*tpause + 100p} {vdd} {tfirst + 9*tpause + 300n} {vdd} {tfirst + 9*tpause + 300n + 100p} 0
+ {tfirst + 10*tpause} 0 {tfirst + 10*tpause + 100p} {vdd} {tfirst + 10*tpause + 300n} {vdd} {tfirst + 10*tpause + 300n + 100p} 0)

* STEP toggles with every raised CTRL
VSTEP step_a 0 pwl(0 0
+ {tfirst + 0*tpause} {0*vdd} {tfirst + 0*tpause + 100p} {1*vdd}
+ {tfirst + 1*tpause} {1*vdd} {tfirst + 1*tpause + 100p} {0*vdd}
+ {tfirst + 2*tpause} {0*vdd} {tfirst + 2*tpause + 100p} {1*vdd}
+ {tfirst + 3*tpause} {1*vdd} {tfirst + 3*tpause + 100p} {0*vdd}
+ {tfirst + 4*tpause} {0*vdd} {tfirst + 4*tpause + 100p} {1*vdd}
+ {tfirst + 5*tpause} {1*vdd} {tfirst + 5*tpause + 100p} {0*vdd}
+ {tfirst + 6*tpause} {0*vdd} {tfirst + 6*tpause + 100p} {1*vdd}
+ {tfirst + 7*tpause} {1*vdd} {tfirst + 7*tpause + 100p} {0*vdd}
+ {tfirst + 8*tpause} {0*vdd} {tfirst + 8*tpause + 100p} {1*vdd}
+ {tfirst + 9*tpause} {1*vdd} {tfirst + 9*tpause + 100p} {0*vdd}
+ {tfirst + 10*tpause} {0*vdd} {tfirst + 10*tpause + 100p} {1*vdd})

* CTRL inputs: each raised weight's input falls at its step
VCTRLP10 ctrlp10_a 0 pwl(0 0 {tramp} {vdd})
VCTRLP9 ctrlp9_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 1*tpause} {vdd} {tfirst + 1*tpause + 100p} 0)
VCTRLP8 ctrlp8_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 2*tpause} {vdd} {tfirst + 2*tpause + 100p} 0)
VCTRLP7 ctrlp7_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 3*tpause} {vdd} {tfirst + 3*tpause + 100p} 0)
VCTRLP6 ctrlp6_a 0 pwl(0 0 {tramp} {vdd})
VCTRLP5 ctrlp5_a 0 pwl(0 0 {tramp} {vdd})
VCTRLP4 ctrlp4_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 6*tpause} {vdd} {tfirst + 6*tpause + 100p} 0)
VCTRLP3 ctrlp3_a 0 pwl(0 0 {tramp} {vdd})
VCTRLP2 ctrlp2_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 8*tpause} {vdd} {tfirst + 8*tpause + 100p} 0)
VCTRLP1 ctrlp1_a 0 pwl(0 0 {tramp} {vdd})
VCTRLP0 ctrlp0_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 10*tpause} {vdd} {tfirst + 10*tpause + 100p} 0)
VCTRLN10 ctrln10_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 0*tpause} {vdd} {tfirst + 0*tpause + 100p} 0)
VCTRLN9 ctrln9_a 0 pwl(0 0 {tramp} {vdd})
VCTRLN8 ctrln8_a 0 pwl(0 0 {tramp} {vdd})
VCTRLN7 ctrln7_a 0 pwl(0 0 {tramp} {vdd})
VCTRLN6 ctrln6_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 4*tpause} {vdd} {tfirst + 4*tpause + 100p} 0)
VCTRLN5 ctrln5_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 5*tpause} {vdd} {tfirst + 5*tpause + 100p} 0)
VCTRLN4 ctrln4_a 0 pwl(0 0 {tramp} {vdd})
VCTRLN3 ctrln3_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 7*tpause} {vdd} {tfirst + 7*tpause + 100p} 0)
VCTRLN2 ctrln2_a 0 pwl(0 0 {tramp} {vdd})
VCTRLN1 ctrln1_a 0 pwl(0 0 {tramp} {vdd} {tfirst + 9*tpause} {vdd} {tfirst + 9*tpause + 100p} 0)
VCTRLN0 ctrln0_a 0 pwl(0 0 {tramp} {vdd})

* the controller's output cells
XBUFMODE mode_a vss vss vddl vddl mode sky130_fd_sc_hd__buf_2
XBUFSAMPLE sample_a vss vss vddl vddl sample sky130_fd_sc_hd__buf_2
XBUFLOOP loop_a vss vss vddl vddl loop sky130_fd_sc_hd__buf_2
XBUFSTEP step_a vss vss vddl vddl step sky130_fd_sc_hd__buf_2
XBUFCTRLP10 ctrlp10_a vss vss vddl vddl ctrlp10 sky130_fd_sc_hd__buf_2
XBUFCTRLP9 ctrlp9_a vss vss vddl vddl ctrlp9 sky130_fd_sc_hd__buf_2
XBUFCTRLP8 ctrlp8_a vss vss vddl vddl ctrlp8 sky130_fd_sc_hd__buf_2
XBUFCTRLP7 ctrlp7_a vss vss vddl vddl ctrlp7 sky130_fd_sc_hd__buf_2
XBUFCTRLP6 ctrlp6_a vss vss vddl vddl ctrlp6 sky130_fd_sc_hd__buf_2
XBUFCTRLP5 ctrlp5_a vss vss vddl vddl ctrlp5 sky130_fd_sc_hd__buf_2
XBUFCTRLP4 ctrlp4_a vss vss vddl vddl ctrlp4 sky130_fd_sc_hd__buf_2
XBUFCTRLP3 ctrlp3_a vss vss vddl vddl ctrlp3 sky130_fd_sc_hd__buf_2
XBUFCTRLP2 ctrlp2_a vss vss vddl vddl ctrlp2 sky130_fd_sc_hd__buf_2
XBUFCTRLP1 ctrlp1_a vss vss vddl vddl ctrlp1 sky130_fd_sc_hd__buf_2
XBUFCTRLP0 ctrlp0_a vss vss vddl vddl ctrlp0 sky130_fd_sc_hd__buf_2
XBUFCTRLN10 ctrln10_a vss vss vddl vddl ctrln10 sky130_fd_sc_hd__buf_2
XBUFCTRLN9 ctrln9_a vss vss vddl vddl ctrln9 sky130_fd_sc_hd__buf_2
XBUFCTRLN8 ctrln8_a vss vss vddl vddl ctrln8 sky130_fd_sc_hd__buf_2
XBUFCTRLN7 ctrln7_a vss vss vddl vddl ctrln7 sky130_fd_sc_hd__buf_2
XBUFCTRLN6 ctrln6_a vss vss vddl vddl ctrln6 sky130_fd_sc_hd__buf_2
XBUFCTRLN5 ctrln5_a vss vss vddl vddl ctrln5 sky130_fd_sc_hd__buf_2
XBUFCTRLN4 ctrln4_a vss vss vddl vddl ctrln4 sky130_fd_sc_hd__buf_2
XBUFCTRLN3 ctrln3_a vss vss vddl vddl ctrln3 sky130_fd_sc_hd__buf_2
XBUFCTRLN2 ctrln2_a vss vss vddl vddl ctrln2 sky130_fd_sc_hd__buf_2
XBUFCTRLN1 ctrln1_a vss vss vddl vddl ctrln1 sky130_fd_sc_hd__buf_2
XBUFCTRLN0 ctrln0_a vss vss vddl vddl ctrln0 sky130_fd_sc_hd__buf_2

XCORE vdd vss vref vinp vinn clk sample ctrlp10 ctrlp9 ctrlp8 ctrlp7 ctrlp6 ctrlp5 ctrlp4 ctrlp3 ctrlp2 ctrlp1 ctrlp0
+ ctrln10 ctrln9 ctrln8 ctrln7 ctrln6 ctrln5 ctrln4 ctrln3 ctrln2 ctrln1 ctrln0 comp mode loop step strobe sar_core

.tran 1n {tfirst + 11*tpause}

* at each step: the first fire after it, the plates there, and the plates settled 1 us later
.meas tran fire2 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 0*tpause}
.meas tran fired2 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 0*tpause}
.meas tran settled2 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 0*tpause + tpause - 2n}
.meas tran step2 param='tfirst + 0*tpause'
.meas tran fire3 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 1*tpause}
.meas tran fired3 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 1*tpause}
.meas tran settled3 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 1*tpause + tpause - 2n}
.meas tran step3 param='tfirst + 1*tpause'
.meas tran fire4 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 2*tpause}
.meas tran fired4 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 2*tpause}
.meas tran settled4 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 2*tpause + tpause - 2n}
.meas tran step4 param='tfirst + 2*tpause'
.meas tran fire5 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 3*tpause}
.meas tran fired5 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 3*tpause}
.meas tran settled5 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 3*tpause + tpause - 2n}
.meas tran step5 param='tfirst + 3*tpause'
.meas tran fire6 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 4*tpause}
.meas tran fired6 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 4*tpause}
.meas tran settled6 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 4*tpause + tpause - 2n}
.meas tran step6 param='tfirst + 4*tpause'
.meas tran fire7 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 5*tpause}
.meas tran fired7 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 5*tpause}
.meas tran settled7 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 5*tpause + tpause - 2n}
.meas tran step7 param='tfirst + 5*tpause'
.meas tran fire8 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 6*tpause}
.meas tran fired8 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 6*tpause}
.meas tran settled8 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 6*tpause + tpause - 2n}
.meas tran step8 param='tfirst + 6*tpause'
.meas tran fire9 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 7*tpause}
.meas tran fired9 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 7*tpause}
.meas tran settled9 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 7*tpause + tpause - 2n}
.meas tran step9 param='tfirst + 7*tpause'
.meas tran fire10 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 8*tpause}
.meas tran fired10 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 8*tpause}
.meas tran settled10 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 8*tpause + tpause - 2n}
.meas tran step10 param='tfirst + 8*tpause'
.meas tran fire11 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 9*tpause}
.meas tran fired11 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 9*tpause}
.meas tran settled11 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 9*tpause + tpause - 2n}
.meas tran step11 param='tfirst + 9*tpause'
.meas tran fire12 when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 10*tpause}
.meas tran fired12 find par('v(xcore.topp)-v(xcore.topn)') when v(xcore.clk_cmp)={vdd/2} fall=1 td={tfirst + 10*tpause}
.meas tran settled12 find par('v(xcore.topp)-v(xcore.topn)') at={tfirst + 10*tpause + tpause - 2n}
.meas tran step12 param='tfirst + 10*tpause'
.end
