* Converter harness: ramped supplies, clock, reset, the controller in d_cosim, its bridges
* and buffers on the logic supply, and the core. The including deck sets tramp, trst and the
* inputs vinp_src and vinn_src, and joins the supply vdd to the core's vdd_core, and sets
* xtrtol, which ngspice takes from the first .options line that names it.

* supplies, the logic supply apart so that the controller stays out of the power figure
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vdd})
VREFSRC vref_src 0 pwl(0 0 {tramp} {vref})
RREF vref_src vref 10
VSS vss 0 0

* clock through a kit clock buffer, rising edges at multiples of 125 ns
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
XCLKBUF clk_src vss vss vddl vddl clk sky130_fd_sc_hd__clkbuf_4

* reset, released between clock edges
VRST rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})

* mode pin, static from power-up; the including deck sets self_timed to 0 or 1
VASYNC async 0 pwl(0 0 {tramp} {self_timed*vdd})

* inputs through the source impedance
RINP vinp_src vinp 100
RINN vinn_src vinn 100

* controller
* The controller's outputs leave 4.2 ns after their clock edge, the latest arrival at an output
* of the routed netlist at ss_n40C_1v60 (ctrl_n[7], 4.236 ns, flow bench). It is set for both of
* its clocks, clk and the core's strobe, whose own timing the flow does not report yet.
.model sar_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=4.2n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
ABRIDGEIN [clk rst_n comp async strobe] [clk_d rst_n_d comp_d async_d strobe_d] to_logic
ACTRL [clk_d rst_n_d comp_d async_d strobe_d] [sample_d ctrlp10_d ctrlp9_d ctrlp8_d ctrlp7_d ctrlp6_d ctrlp5_d ctrlp4_d ctrlp3_d ctrlp2_d ctrlp1_d ctrlp0_d ctrln10_d ctrln9_d ctrln8_d ctrln7_d ctrln6_d ctrln5_d ctrln4_d ctrln3_d ctrln2_d ctrln1_d ctrln0_d valid_d self_timed_d loop_d step_d] sar_ctrl_model
ABRIDGEOUT [sample_d ctrlp10_d ctrlp9_d ctrlp8_d ctrlp7_d ctrlp6_d ctrlp5_d ctrlp4_d ctrlp3_d ctrlp2_d ctrlp1_d ctrlp0_d ctrln10_d ctrln9_d ctrln8_d ctrln7_d ctrln6_d ctrln5_d ctrln4_d ctrln3_d ctrln2_d ctrln1_d ctrln0_d self_timed_d loop_d step_d] [sample_a ctrlp10_a ctrlp9_a ctrlp8_a ctrlp7_a ctrlp6_a ctrlp5_a ctrlp4_a ctrlp3_a ctrlp2_a ctrlp1_a ctrlp0_a ctrln10_a ctrln9_a ctrln8_a ctrln7_a ctrln6_a ctrln5_a ctrln4_a ctrln3_a ctrln2_a ctrln1_a ctrln0_a self_timed_a loop_a step_a] to_analog

* output cells of the controller, on the logic supply
XBUFSAMPLE sample_a vss vss vddl vddl sample sky130_fd_sc_hd__buf_2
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
XBUFMODE self_timed_a vss vss vddl vddl self_timed sky130_fd_sc_hd__buf_2
XBUFLOOP loop_a vss vss vddl vddl loop sky130_fd_sc_hd__buf_2
XBUFSTEP step_a vss vss vddl vddl step sky130_fd_sc_hd__buf_2

* the core
XCORE vdd_core vss vref vinp vinn clk sample ctrlp10 ctrlp9 ctrlp8 ctrlp7 ctrlp6 ctrlp5 ctrlp4 ctrlp3 ctrlp2 ctrlp1 ctrlp0 ctrln10 ctrln9 ctrln8 ctrln7 ctrln6 ctrln5 ctrln4 ctrln3 ctrln2 ctrln1 ctrln0 comp
+ self_timed loop step strobe sar_core
