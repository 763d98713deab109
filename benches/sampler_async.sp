* sampler bench in the self-timed mode: held samples with the loop's first fire after each sampling phase

.param mode = 1
.param fin = 238.28125k
.param amp = {0.6*pwr(10, -1/20)}
.param period = 2u
.param sample_period = {mode > 0.5 ? period : 4*period}

* supplies
VDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10

* inputs through the source resistance
VINP VINPS 0 SIN({vcm*mode} {amp*mode} {fin})
VINN VINNS 0 SIN({vcm*mode} {-amp*mode} {fin})
RINP VINPS VINP 100
RINN VINNS VINN 100

* sample, high for cycles 1 to 3
VSAMPLE SAMPLE_IN 0 PULSE(0 {vdd} 125n 1n 1n 374n {sample_period})
XBSAMPLE SAMPLE_IN 0 0 VLOGIC VLOGIC SAMPLE sky130_fd_sc_hd__buf_2

* bottom plates at VSS
VCTRLP CTRLP_IN 0 PWL(0 {vdd} 625n {vdd} 626n {vdd*mode})
VCTRLN CTRLN_IN 0 DC {vdd}
XBCTRLP CTRLP_IN 0 0 VLOGIC VLOGIC CTRLP sky130_fd_sc_hd__buf_2
XBCTRLN CTRLN_IN 0 0 VLOGIC VLOGIC CTRLN sky130_fd_sc_hd__buf_2

* The core as drawn, in the self-timed mode. LOOP rises as sampling ends, as the controller
* raises it, so the loop's replica times the first fire, and falls 400 ns later, which puts the
* comparator back in reset before the held plates are read at 1 us. CLK is held high and STEP
* low, and every CTRL of one side takes the same drive through the core's own buffers.
VMODE MODE_IN 0 DC {vdd}
VLOOP LOOP_IN 0 PULSE(0 {vdd} 500n 1n 1n 400n {sample_period})
VSTEP STEP_IN 0 DC 0
XBMODE MODE_IN 0 0 VLOGIC VLOGIC MODE sky130_fd_sc_hd__buf_2
XBLOOP LOOP_IN 0 0 VLOGIC VLOGIC LOOP sky130_fd_sc_hd__buf_2
XBSTEP STEP_IN 0 0 VLOGIC VLOGIC STEP sky130_fd_sc_hd__buf_2
VCLK CLK_IN 0 DC {vdd}
XBCLK CLK_IN 0 0 VLOGIC VLOGIC CLK sky130_fd_sc_hd__clkbuf_4
XCORE VDD 0 VREF VINP VINN CLK SAMPLE CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP
+ CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN COMP MODE LOOP STEP STROBE sar_core

.save v(xcore.topp) v(xcore.topn)
.options interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tone: 128 samples, read by the post script at 1 us into each conversion; no step limit, as in
* the synchronous sampler bench
tran 10n 255.1u
wrdata sampler_tone.txt v(xcore.topp) v(xcore.topn)
.endc
.end
