* sar_core as a flat extraction gives it, with few units: both arrays with their drivers, two of each
* side's control buffers, the samplers' switches and bootstrap capacitors, the comparator's input pair
* and loads, edge dummies with both plates on VSS, and plain capacitors on both top plates
.subckt sar_core VDD VSS VREF VINP VINN CLK SAMPLE CTRLP10 CTRLP9 CTRLP8 CTRLP7 CTRLP6 CTRLP5 CTRLP4 CTRLP3
+ CTRLP2 CTRLP1 CTRLP0 CTRLN10 CTRLN9 CTRLN8 CTRLN7 CTRLN6 CTRLN5 CTRLN4 CTRLN3 CTRLN2 CTRLN1 CTRLN0 COMP
X0 topp xdacp_plate7 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X1 topn xdacn_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X2 topp xdacp_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X3 xdacp_plate3 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X4 xdacn_plate10 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X7 xdacp_plate0 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X8 topn xdacn_plate4 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X9 topp xdacp_plate8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X10 xdacn_plate9 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X11 xdacp_plate9 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X12 xdacp_plate8 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X13 topp xdacp_plate5 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X14 topn xdacn_plate9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X15 topn VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X16 VSS topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X17 topn xdacn_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X18 topp xdacp_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X19 topp xdacp_plate4 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X20 xdacp_plate10 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X21 xdacp_plate10 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X22 topp xdacp_plate1 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X23 xdacn_plate6 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X24 xdacn_plate0 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X25 topn xdacn_plate8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X26 topn xdacn_plate7 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X27 topn xdacn_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X28 topn xdacn_plate5 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X29 topp xdacp_plate2 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X30 topp xdacp_plate9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X31 xdacp_plate9 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X32 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X33 topn xdacn_plate6 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X34 VSS topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X35 xdacn_plate3 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X36 topp xdacp_plate8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X37 topp xdacp_plate7 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X38 xdacn_plate9 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X39 topp xdacp_plate6 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X40 topn xdacn_plate2 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X41 topp xdacp_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X42 topn xdacn_plate1 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X43 topp xdacp_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X44 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X45 topn xdacn_plate7 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X46 topn xdacn_plate10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X47 topn xdacn_plate8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X48 topp VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X49 topp xdacp_plate9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X50 topn xdacn_plate9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X51 xdacn_plate8 topn sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X52 xdacp_plate6 topp sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X53 xsp_boot xsp_bottom sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X54 xsn_boot xsn_bottom sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X55 xcmp_int_p VDD sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X56 xcmp_int_n VDD sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X57 xdacp_plate10 ctrlp10_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35
X58 VSS ctrlp10_buf xdacp_plate10 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
X59 xdacp_plate10 ctrlp10_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35
X60 VSS ctrlp10_buf xdacp_plate10 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
X61 xdacp_plate9 ctrlp9_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X62 VSS ctrlp9_buf xdacp_plate9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X63 xdacp_plate8 ctrlp8_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X64 VSS ctrlp8_buf xdacp_plate8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X65 xdacp_plate7 ctrlp7_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X66 VSS ctrlp7_buf xdacp_plate7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X67 xdacp_plate6 ctrlp6_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X68 VSS ctrlp6_buf xdacp_plate6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X69 xdacp_plate5 ctrlp5_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X70 VSS ctrlp5_buf xdacp_plate5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X71 xdacp_plate4 ctrlp4_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X72 VSS ctrlp4_buf xdacp_plate4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X73 xdacp_plate3 ctrlp3_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X74 VSS ctrlp3_buf xdacp_plate3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X75 xdacp_plate2 ctrlp2_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X76 VSS ctrlp2_buf xdacp_plate2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X77 xdacp_plate1 ctrlp1_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X78 VSS ctrlp1_buf xdacp_plate1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X79 xdacp_plate0 ctrlp0_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X80 VSS ctrlp0_buf xdacp_plate0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X81 ctrlp10_buf xbctrlp10_a_27_47 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X82 ctrlp10_buf xbctrlp10_a_27_47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X83 xbctrlp10_a_27_47 CTRLP10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X84 xbctrlp10_a_27_47 CTRLP10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X85 ctrlp3_buf xbctrlp3_a_27_47 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X86 ctrlp3_buf xbctrlp3_a_27_47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X87 xbctrlp3_a_27_47 CTRLP3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X88 xbctrlp3_a_27_47 CTRLP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X89 xdacn_plate10 ctrln10_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35
X90 VSS ctrln10_buf xdacn_plate10 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
X91 xdacn_plate10 ctrln10_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35
X92 VSS ctrln10_buf xdacn_plate10 VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
X93 xdacn_plate9 ctrln9_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X94 VSS ctrln9_buf xdacn_plate9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X95 xdacn_plate8 ctrln8_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X96 VSS ctrln8_buf xdacn_plate8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X97 xdacn_plate7 ctrln7_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X98 VSS ctrln7_buf xdacn_plate7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X99 xdacn_plate6 ctrln6_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X100 VSS ctrln6_buf xdacn_plate6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X101 xdacn_plate5 ctrln5_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X102 VSS ctrln5_buf xdacn_plate5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X103 xdacn_plate4 ctrln4_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X104 VSS ctrln4_buf xdacn_plate4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X105 xdacn_plate3 ctrln3_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X106 VSS ctrln3_buf xdacn_plate3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X107 xdacn_plate2 ctrln2_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X108 VSS ctrln2_buf xdacn_plate2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X109 xdacn_plate1 ctrln1_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X110 VSS ctrln1_buf xdacn_plate1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X111 xdacn_plate0 ctrln0_buf VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X112 VSS ctrln0_buf xdacn_plate0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X113 ctrln10_buf xbctrln10_a_27_47 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X114 ctrln10_buf xbctrln10_a_27_47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X115 xbctrln10_a_27_47 CTRLN10 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X116 xbctrln10_a_27_47 CTRLN10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X117 ctrln3_buf xbctrln3_a_27_47 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X118 ctrln3_buf xbctrln3_a_27_47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X119 xbctrln3_a_27_47 CTRLN3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X120 xbctrln3_a_27_47 CTRLN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X121 topp xsp_gate VINP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X122 xcmp_tail topp xcmp_int_p VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
X123 topn xsn_gate VINN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X124 xcmp_tail topn xcmp_int_n VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5
X125 xcmp_tail clk_cmp VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cw0 topp xdacp_plate10 4.5e-15
Cw1 xdacp_plate9 topp 3.0e-15
Cw2 VSS topp 2.1e-13
Cw3 VDD topp 1.4e-16
Cw4 VINP topp 3.2e-15
Cw5 topp xsp_gate 3.4e-16
Cw6 topp xcmp_int_p 1.2e-15
Cw7 topp xcmp_tail 1.6e-15
Cw8 topn topp 8.4e-16
Cw9 topp ctrlp3_buf 1.3e-16
Cw10 CTRLP9 topp 1.1e-16
Cw11 sample_buf topp 3.4e-17
Cw12 topp xcmp_clk_n 1.4e-17
Cw13 topp xdacn_plate10 2.0e-17
Cw14 xdacp_plate0 ctrlp0_buf 3.1e-16
Cw15 topn xdacn_plate10 4.5e-15
Cw16 VSS topn 2.1e-13
Cw17 VINN topn 3.2e-15
Cw18 topn xsn_gate 3.4e-16
Cw19 topn xcmp_int_n 1.2e-15
Cw20 topn xcmp_tail_bias 3.6e-16
Cw21 sample_buf topn 3.4e-17
Cw22 topn ctrln9_buf 9.0e-17
Cw23 topn xsp_gate 5.0e-17
Cw24 VINP topn 4.0e-17
Cw25 topn clk_cmp 2.0e-18
Cw26 xsn_boot VSS 4.2e-15
.ends sar_core
