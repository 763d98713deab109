* sar_comparator: StrongARM, NMOS input pair, fires on the falling CLK edge
.subckt sar_comparator VDD VSS CLK INP INN OUTP OUTN

* clock inverter
XCLKP clk_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCLKN clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bias
* A long PMOS feeds a diode with 0.3 to 0.9 uA, which sets the tail source's gate.
XREFTP tail_bias VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFTN tail_bias tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* bias decoupling
* The tail bias must hold within a few mV when the tail switch closes, otherwise the tail current
* at the start of integration differs from the bias point that the noise bench uses. It returns
* to VSS, the reference of the tail source. A decoupler on VDD carried every supply dip onto
* tail_bias, and a 20 mV dip in precharge moved the next decision by 0.4 ns at ss_cold. The bias
* sits at 0.60 to 0.70 V, so the NMOS is inverted and gives its full gate capacitance.
XDECT VSS tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=12 as=3.48 ad=3.48 ps=24.58 pd=24.58

* tail
* A switch above a current source. The source runs in weak inversion, so at 0.6 V CM it costs the
* pair little headroom, and it limits the current near 1.18 V CM, where it keeps the pair out of
* strong inversion.
XSWITCH tail clk_n sink VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XTAIL sink tail_bias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* input pair
* Low-Vt devices in the common p-well, so that 1 mV resolves within about 22 ns at 0.6 V CM at ss
* and -40 C without a biased well. 32 x 0.5 um each for offset, since the kit's lvt mismatch
* (5.456 mV um) is 1.6 times that of nfet_01v8. Two fingers each, drawn as ABBA with a dummy at
* each end, every finger on its own diffusion.
XINP int_p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 as=9.28 ad=9.28 ps=65.16 pd=65.16
XINN int_n INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 as=9.28 ad=9.28 ps=65.16 pd=65.16

* integration capacitance
* MIM capacitors set the integration charge, and with it the noise. They return to VDD, so that
* apart from the steady bias current only the tail charge shows in the VSS pin. A supply dip
* reaches both alike: with the decoupler on VSS, a 20 mV dip during integration moved the
* decision at ss_cold by 0.02 ns with them on VDD or on VSS (schematic, comparator_dip).
XCAPP int_p VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAPN int_n VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch
XLATNN OUTN OUTP int_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLATNP OUTP OUTN int_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLATPN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLATPP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge
XPREON OUTN clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREOP OUTP clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREIP int_p clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREIN int_n clk_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends
