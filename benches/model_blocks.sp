* model_blocks: held values, top-plate steps and droop of the core, for the model's parameters

* The core runs as in the converter, with its clock and its comparator clocked, but sources
* take the controller's place so that each frame samples a known input and then raises known
* weights. Frame n starts at 1.5 + 2n us with the bottom-plate reset, samples
* in cycles 1 to 3, and raises the 423 weight on the P side at cycle 5, on the N side at cycle
* 7, then the 256 weight on the P side at cycle 9 and on the N side at cycle 11. Cycles 12 to 15
* are left quiet for the droop.
.param tramp=1u
.param vd0=-1.14 vd1=-0.57 vd2=0 vd3=0.57 vd4=1.14

* supplies, the logic supply apart as in the converter
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vdd})
VREFSRC vref_src 0 pwl(0 0 {tramp} {vref})
RREF vref_src vref 10
VSS vss 0 0

* clock through a kit clock buffer, rising edges at multiples of 125 ns
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
XCLKBUF clk_src vss vss vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* inputs through the source impedance, each applied 1 us before its frame
VINPSRC vinp_src 0 pwl(0 {vcm+vd0/2} 2.5u {vcm+vd0/2} 2.52u {vcm+vd1/2} 4.5u {vcm+vd1/2} 4.52u {vcm+vd2/2}
+ 6.5u {vcm+vd2/2} 6.52u {vcm+vd3/2} 8.5u {vcm+vd3/2} 8.52u {vcm+vd4/2})
VINNSRC vinn_src 0 pwl(0 {vcm-vd0/2} 2.5u {vcm-vd0/2} 2.52u {vcm-vd1/2} 4.5u {vcm-vd1/2} 4.52u {vcm-vd2/2}
+ 6.5u {vcm-vd2/2} 6.52u {vcm-vd3/2} 8.5u {vcm-vd3/2} 8.52u {vcm-vd4/2})
RINP vinp_src vinp 100
RINN vinn_src vinn 100

* sample, high in cycles 1 to 3 of each frame, with the controller's 100 ps edges
VSAMPLE sample_a 0 pulse(0 {vdd} 1.625u 100p 100p 375n 2u)

* Each weight's CTRL falls at the rising edge of its cycle and returns at the next frame's reset.
VCTRLP10 ctrlp10_a 0 pulse({vdd} 0 {1.5u + 5*125n} 100p 100p {11*125n - 100p} 2u)
VCTRLN10 ctrln10_a 0 pulse({vdd} 0 {1.5u + 7*125n} 100p 100p {9*125n - 100p} 2u)
VCTRLP9 ctrlp9_a 0 pulse({vdd} 0 {1.5u + 9*125n} 100p 100p {7*125n - 100p} 2u)
VCTRLN9 ctrln9_a 0 pulse({vdd} 0 {1.5u + 11*125n} 100p 100p {5*125n - 100p} 2u)
VHIGH ctrl_high 0 {vdd}

* output cells of the controller, on the logic supply
XBUFSAMPLE sample_a vss vss vddl vddl sample sky130_fd_sc_hd__buf_2
XBUFCTRLP10 ctrlp10_a vss vss vddl vddl ctrlp10 sky130_fd_sc_hd__buf_2
XBUFCTRLP9 ctrlp9_a vss vss vddl vddl ctrlp9 sky130_fd_sc_hd__buf_2
XBUFCTRLN10 ctrln10_a vss vss vddl vddl ctrln10 sky130_fd_sc_hd__buf_2
XBUFCTRLN9 ctrln9_a vss vss vddl vddl ctrln9 sky130_fd_sc_hd__buf_2
XBUFHIGH ctrl_high vss vss vddl vddl ctrl_idle sky130_fd_sc_hd__buf_2

XCORE vdd vss vref vinp vinn clk sample ctrlp10 ctrlp9 ctrl_idle ctrl_idle ctrl_idle ctrl_idle
+ ctrl_idle ctrl_idle ctrl_idle ctrl_idle ctrl_idle ctrln10 ctrln9 ctrl_idle ctrl_idle ctrl_idle
+ ctrl_idle ctrl_idle ctrl_idle ctrl_idle ctrl_idle ctrl_idle comp vss vss vss strobe sar_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.topp) v(xcore.topn) v(vinp_src) v(vinn_src) v(vref)
tran 1n 11.5u
wrdata model_blocks.txt v(xcore.topp) v(xcore.topn) v(vinp_src) v(vinn_src) v(vref)
.endc
.end
