* sar_comparator: StrongARM, NMOS input pair, fires on the falling CLK edge
.subckt sar_comparator VDD VSS CLK INP INN OUTP OUTN

* clock inverter
XCLKP clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCLKN clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* tail
* Long and narrow so that it limits the current near 1.18 V CM and keeps the pair in moderate inversion.
XTAIL tail clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* input pair
* 4 um2 each for offset, kept to nfet_01v8 because the kit's lvt device carries no mismatch model.
XINP int_p INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XINN int_n INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* integration capacitance
* MIM capacitors set the integration charge, and with it the noise. They return to VDD,
* so that the tail charge shows in the VSS pin and nothing else does.
XCAPP int_p VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCAPN int_n VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* latch
XLATNN OUTN OUTP int_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLATNP OUTP OUTN int_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLATPN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLATPP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge
XPREON OUTN clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREOP OUTP clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREIP int_p clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREIN int_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends
