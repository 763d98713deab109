* sar_latch: NAND SR latch that holds the comparator decision through precharge
.subckt sar_latch VDD VSS S_N R_N Q QB

* set side
* The inputs drive the NMOS next to VSS, so their gate capacitance does not depend on the held
* state. With the input device on top, the comparator outputs took a state-dependent kick at the
* clock edge, and 1 mV decisions at ff_hot depended on the previous state.
XSETP1 Q S_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSETP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSETN1 Q QB set_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSETN2 set_mid S_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* reset side
XRSTP1 QB R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XRSTP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XRSTN1 QB Q reset_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XRSTN2 reset_mid R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends
