* sar_core: both samplers, both arrays, comparator, latch and their buffers, as drawn by
* layout/sar_core.tcl. It includes nothing, so that signoff supplies every cell's netlist.
.subckt sar_core VDD VSS VREF VINP VINN CLK SAMPLE CTRLP10 CTRLP9 CTRLP8 CTRLP7 CTRLP6 CTRLP5 CTRLP4 CTRLP3 CTRLP2 CTRLP1 CTRLP0 CTRLN10 CTRLN9 CTRLN8 CTRLN7 CTRLN6 CTRLN5 CTRLN4 CTRLN3 CTRLN2 CTRLN1 CTRLN0 COMP
+ SELF_TIMED LOOP STEP STROBE

* clock and sample buffers
* The comparator's clock is held high while SAMPLE is, so the comparator sits in reset through
* tracking. A comparator that evaluated at cycle 3 and reset at the edge that opens the switches
* left a signal-dependent kick on the held plates (+0.5% of gain with an S-shaped error, about
* -68 dBc of third harmonic). CLK rises before the controller's SAMPLE falls, so CLK_CMP has no
* glitch at that edge.
XBCLK CLK SAMPLE_BUF VSS VSS VDD VDD CLK_FRAME sky130_fd_sc_hd__or2_1
XCLKSEL CLK_FRAME FIRE_N MODE_BUF VSS VSS VDD VDD CLK_CMP sky130_fd_sc_hd__mux2_4
XBSAMPLE SAMPLE VSS VSS VDD VDD SAMPLE_BUF sky130_fd_sc_hd__buf_4

* samplers
XSP VDD VSS SAMPLE_BUF VINP TOPP sar_bootstrap
XSN VDD VSS SAMPLE_BUF VINN TOPN sar_bootstrap

* control buffers
XBCTRLP10 CTRLP10 VSS VSS VDD VDD CTRLP10_BUF sky130_fd_sc_hd__buf_1
XBCTRLP9 CTRLP9 VSS VSS VDD VDD CTRLP9_BUF sky130_fd_sc_hd__buf_1
XBCTRLP8 CTRLP8 VSS VSS VDD VDD CTRLP8_BUF sky130_fd_sc_hd__buf_1
XBCTRLP7 CTRLP7 VSS VSS VDD VDD CTRLP7_BUF sky130_fd_sc_hd__buf_1
XBCTRLP6 CTRLP6 VSS VSS VDD VDD CTRLP6_BUF sky130_fd_sc_hd__buf_1
XBCTRLP5 CTRLP5 VSS VSS VDD VDD CTRLP5_BUF sky130_fd_sc_hd__buf_1
XBCTRLP4 CTRLP4 VSS VSS VDD VDD CTRLP4_BUF sky130_fd_sc_hd__buf_1
XBCTRLP3 CTRLP3 VSS VSS VDD VDD CTRLP3_BUF sky130_fd_sc_hd__buf_1
XBCTRLP2 CTRLP2 VSS VSS VDD VDD CTRLP2_BUF sky130_fd_sc_hd__buf_1
XBCTRLP1 CTRLP1 VSS VSS VDD VDD CTRLP1_BUF sky130_fd_sc_hd__buf_1
XBCTRLP0 CTRLP0 VSS VSS VDD VDD CTRLP0_BUF sky130_fd_sc_hd__buf_1
XBCTRLN10 CTRLN10 VSS VSS VDD VDD CTRLN10_BUF sky130_fd_sc_hd__buf_1
XBCTRLN9 CTRLN9 VSS VSS VDD VDD CTRLN9_BUF sky130_fd_sc_hd__buf_1
XBCTRLN8 CTRLN8 VSS VSS VDD VDD CTRLN8_BUF sky130_fd_sc_hd__buf_1
XBCTRLN7 CTRLN7 VSS VSS VDD VDD CTRLN7_BUF sky130_fd_sc_hd__buf_1
XBCTRLN6 CTRLN6 VSS VSS VDD VDD CTRLN6_BUF sky130_fd_sc_hd__buf_1
XBCTRLN5 CTRLN5 VSS VSS VDD VDD CTRLN5_BUF sky130_fd_sc_hd__buf_1
XBCTRLN4 CTRLN4 VSS VSS VDD VDD CTRLN4_BUF sky130_fd_sc_hd__buf_1
XBCTRLN3 CTRLN3 VSS VSS VDD VDD CTRLN3_BUF sky130_fd_sc_hd__buf_1
XBCTRLN2 CTRLN2 VSS VSS VDD VDD CTRLN2_BUF sky130_fd_sc_hd__buf_1
XBCTRLN1 CTRLN1 VSS VSS VDD VDD CTRLN1_BUF sky130_fd_sc_hd__buf_1
XBCTRLN0 CTRLN0 VSS VSS VDD VDD CTRLN0_BUF sky130_fd_sc_hd__buf_1

* arrays
XDACP VREF VSS TOPP CTRLP10_BUF CTRLP9_BUF CTRLP8_BUF CTRLP7_BUF CTRLP6_BUF CTRLP5_BUF CTRLP4_BUF CTRLP3_BUF CTRLP2_BUF CTRLP1_BUF CTRLP0_BUF sar_cdac
XDACN VREF VSS TOPN CTRLN10_BUF CTRLN9_BUF CTRLN8_BUF CTRLN7_BUF CTRLN6_BUF CTRLN5_BUF CTRLN4_BUF CTRLN3_BUF CTRLN2_BUF CTRLN1_BUF CTRLN0_BUF sar_cdac

* comparator and latch
XCMP VDD VSS CLK_CMP TOPP TOPN OUTP OUTN sar_comparator
XLATCH VDD VSS OUTN OUTP DECISION DECISION_B sar_latch
XHOLD DECISION GO_LATE VSS VSS VDD VDD DECISION_HELD sky130_fd_sc_hd__dlxtn_1
XBCOMP DECISION_HELD VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_2

* self-timed loop
* In the self-timed mode the comparator fires when the settling replica of the current step has
* charged, and is reset when the next STEP edge arrives with its CTRL edge. LOOP and STEP pass
* the same buf_1 as every CTRL, so the replica starts when the raised weight starts to move.
XBMODE SELF_TIMED VSS VSS VDD VDD MODE_BUF sky130_fd_sc_hd__buf_1
XBLOOP LOOP VSS VSS VDD VDD LOOP_BUF sky130_fd_sc_hd__buf_1
XBSTEP STEP VSS VSS VDD VDD STEP_BUF sky130_fd_sc_hd__buf_1

* settling replicas
* Two replicas take turns, one per level of STEP, so each starts fully discharged: the one that
* is not selected is emptied through its NMOS for a whole step. Each is one DAC driver charging
* a MIM from VREF, so it follows the drivers and capacitors rather than VDD. Its detector trips
* near VDD/2, which is later against VREF at high VDD, the corner where gates outrun the DAC.
XCHARGEA LOOP_BUF STEP_BUF VSS VSS VDD VDD CHARGE_A_N sky130_fd_sc_hd__nand2_1
XCHARGEB STEP_BUF LOOP_BUF VSS VSS VDD VDD CHARGE_B_N sky130_fd_sc_hd__nand2b_1
XMPRA REPLICA_A CHARGE_A_N VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNRA REPLICA_A CHARGE_A_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCRA REPLICA_A VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
XMPRB REPLICA_B CHARGE_B_N VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNRB REPLICA_B CHARGE_B_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCRB REPLICA_B VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1
XDETA REPLICA_A VSS VSS VDD VDD SETTLED_A sky130_fd_sc_hd__buf_1
XDETB REPLICA_B VSS VSS VDD VDD SETTLED_B sky130_fd_sc_hd__buf_1
XREADY SETTLED_B SETTLED_A STEP_BUF VSS VSS VDD VDD READY sky130_fd_sc_hd__mux2_1
XFIRE READY LOOP_BUF VSS VSS VDD VDD FIRE_N sky130_fd_sc_hd__nand2_1

* timeout
* A slower copy of the replica, charged from VREF while the comparator evaluates. A timer from
* VDD followed the supply too closely (13 ns at ff_hot against a 1 mV decision in 11.6 ns); this
* one ends 9 to 22 ns past the 1 mV decision at the four corners (21 to 48 ns after the fire).
XMPT TIMER FIRE_N VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMNT TIMER FIRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCT TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 mult=1
XDETT TIMER VSS VSS VDD VDD TIMEOUT sky130_fd_sc_hd__buf_1

* arbiter
* GO is set by a decision or the timeout, whichever comes first, and holds until the comparator
* is back in reset with both outputs high and the timer empty. A decision that resolves after its
* timeout therefore finds GO already set and makes no second strobe. The hold latch closes one
* delay after GO, once the SR latch has settled, so COMP cannot move under the strobe; a late
* decision that lands as it closes leaves it a further delay to resolve before STROBE rises.
XDONE OUTP OUTN VSS VSS VDD VDD DONE sky130_fd_sc_hd__nand2_1
XSET DONE TIMEOUT LOOP_BUF VSS VSS VDD VDD GO_SET sky130_fd_sc_hd__o21a_1
XKEEP DONE TIMEOUT FIRE_N VSS VSS VDD VDD GO_KEEP sky130_fd_sc_hd__or3b_1
XGO GO GO_KEEP GO_SET VSS VSS VDD VDD GO sky130_fd_sc_hd__a21o_1
XGOLATE GO VSS VSS VDD VDD GO_LATE sky130_fd_sc_hd__dlygate4sd3_1
XSTROBED GO_LATE VSS VSS VDD VDD STROBE_LATE sky130_fd_sc_hd__dlygate4sd3_1
XBSTROBE STROBE_LATE VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
.ends sar_core
