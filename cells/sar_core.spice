* sar_core: both samplers, both arrays, comparator, latch and their buffers, as drawn by
* layout/sar_core.tcl. It includes nothing, so that signoff supplies every cell's netlist.
.subckt sar_core VDD VSS VREF VINP VINN CLK SAMPLE CTRLP10 CTRLP9 CTRLP8 CTRLP7 CTRLP6 CTRLP5 CTRLP4 CTRLP3 CTRLP2 CTRLP1 CTRLP0 CTRLN10 CTRLN9 CTRLN8 CTRLN7 CTRLN6 CTRLN5 CTRLN4 CTRLN3 CTRLN2 CTRLN1 CTRLN0 COMP

* clock and sample buffers
* The comparator's clock is held high while SAMPLE is, so the comparator sits in reset through
* tracking. A comparator that evaluated at cycle 3 and reset at the edge that opens the switches
* left a signal-dependent kick on the held plates (+0.5% of gain with an S-shaped error, about
* -68 dBc of third harmonic). CLK rises before the controller's SAMPLE falls, so CLK_CMP has no
* glitch at that edge.
XBCLK CLK SAMPLE_BUF VSS VSS VDD VDD CLK_CMP sky130_fd_sc_hd__or2_4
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
XBCOMP DECISION VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_2
.ends sar_core
