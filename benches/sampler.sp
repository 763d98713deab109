* sampler bench: the core's bootstrapped switches on their arrays, SFDR and hold droop

* mode 0 is the droop run, mode 1 the tone
.param mode = 0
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

* bottom plates, P side raised at cycle 5 in the droop run
VCTRLP CTRLP_IN 0 PWL(0 {vdd} 625n {vdd} 626n {vdd*mode})
VCTRLN CTRLN_IN 0 DC {vdd}
XBCTRLP CTRLP_IN 0 0 VLOGIC VLOGIC CTRLP sky130_fd_sc_hd__buf_2
XBCTRLN CTRLN_IN 0 0 VLOGIC VLOGIC CTRLN sky130_fd_sc_hd__buf_2

* The core as drawn. CLK is held high, so its clock gate keeps the comparator in reset, and
* every CTRL of one side takes the same drive through the core's own buffers.
VCLK CLK_IN 0 DC {vdd}
XBCLK CLK_IN 0 0 VLOGIC VLOGIC CLK sky130_fd_sc_hd__clkbuf_4
XCORE VDD 0 VREF VINP VINN CLK SAMPLE CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP CTRLP
+ CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN CTRLN COMP 0 0 0 STROBE sar_core

.save v(xcore.topp) v(xcore.topn)
.options interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* droop: P side samples 0 V, then its plate is raised and held for 1.5 us
tran 5n 2.25u 0 1n
wrdata sampler_droop.txt v(xcore.topp)

* tone: 128 samples, read by the post script at 1 us into each conversion
alterparam mode = 1
reset
* No step limit here: the sine and the sampling edges set the steps. On the drawn core at tt the
* 2 ns limit took 11 minutes for 103.0 dB and none takes 3 minutes for 102.2 dB.
tran 10n 255.1u
wrdata sampler_tone.txt v(xcore.topp) v(xcore.topn)
.endc
.end
