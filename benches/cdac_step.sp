* cdac_step bench: bottom-plate step settling of one array, read at the comparisons

* supplies
VDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10
VCMS VCMS 0 {vcm}
RCM VCMS VCM 100

* Clock as in the converter, rising edges at multiples of 125 ns. The comparator fires at every
* falling edge through the core's or2_4 with SAMPLE low, so its kick on TOP is in every reading.
VCLK CLK_IN 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
XBCLK CLK_IN 0 0 VLOGIC VLOGIC CLK_BUF sky130_fd_sc_hd__clkbuf_4
XBCMP CLK_BUF 0 0 0 VDD VDD CLK sky130_fd_sc_hd__or2_4

* precharge, on until 150 ns
VPRE PRE_IN 0 PWL(0 {vdd} 150n {vdd} 151n 0)
XBPRE PRE_IN 0 0 VLOGIC VLOGIC PRE sky130_fd_sc_hd__buf_2

* TOP is set to vcm through a long-channel NMOS that is off during every step. It loads TOP
* with its junction only, as the sampling switch does. Its gate sits 0.6 V or more below both
* terminals, and its leakage moves TOP by well under 0.01 LSB over a settle window.
XMPRE VCM PRE TOP 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Steps at the rising edges of 250, 1375, 2500 and 3625 ns: CTRL10, CTRL9, CTRL7, CTRL5. Each
* passes the controller's 100 ps edge, its output buffer and the core's control buffer.
VC10 C10_IN 0 PWL(0 {vdd} 250.1n {vdd} 250.2n 0)
VC9 C9_IN 0 PWL(0 {vdd} 1375.1n {vdd} 1375.2n 0)
VC7 C7_IN 0 PWL(0 {vdd} 2500.1n {vdd} 2500.2n 0)
VC5 C5_IN 0 PWL(0 {vdd} 3625.1n {vdd} 3625.2n 0)
VHIGH HIGH_IN 0 {vdd}
XO10 C10_IN 0 0 VLOGIC VLOGIC D10 sky130_fd_sc_hd__buf_2
XO9 C9_IN 0 0 VLOGIC VLOGIC D9 sky130_fd_sc_hd__buf_2
XO7 C7_IN 0 0 VLOGIC VLOGIC D7 sky130_fd_sc_hd__buf_2
XO5 C5_IN 0 0 VLOGIC VLOGIC D5 sky130_fd_sc_hd__buf_2
XOHIGH HIGH_IN 0 0 VLOGIC VLOGIC DHIGH sky130_fd_sc_hd__buf_2
XB10 D10 0 0 VDD VDD CTRL10 sky130_fd_sc_hd__buf_1
XB9 D9 0 0 VDD VDD CTRL9 sky130_fd_sc_hd__buf_1
XB8 DHIGH 0 0 VDD VDD CTRL8 sky130_fd_sc_hd__buf_1
XB7 D7 0 0 VDD VDD CTRL7 sky130_fd_sc_hd__buf_1
XB6 DHIGH 0 0 VDD VDD CTRL6 sky130_fd_sc_hd__buf_1
XB5 D5 0 0 VDD VDD CTRL5 sky130_fd_sc_hd__buf_1
XB4 DHIGH 0 0 VDD VDD CTRL4 sky130_fd_sc_hd__buf_1
XB3 DHIGH 0 0 VDD VDD CTRL3 sky130_fd_sc_hd__buf_1
XB2 DHIGH 0 0 VDD VDD CTRL2 sky130_fd_sc_hd__buf_1
XB1 DHIGH 0 0 VDD VDD CTRL1 sky130_fd_sc_hd__buf_1
XB0 DHIGH 0 0 VDD VDD CTRL0 sky130_fd_sc_hd__buf_1

* array under test
XDAC VREF 0 TOP CTRL10 CTRL9 CTRL8 CTRL7 CTRL6 CTRL5 CTRL4 CTRL3 CTRL2 CTRL1 CTRL0 sar_cdac

* top-plate wiring of the core and the comparator
CROUTE TOP 0 20f
XCMP VDD 0 CLK TOP VCM OUTP OUTN sar_comparator
XLATCH VDD 0 OUTN OUTP DECISION DECISION_B sar_latch

* second array for the capacitance, top plate driven at vcm, every bottom plate at VSS
VREFC VREFCS 0 {vref}
RREFC VREFCS VREFC 10
XBCAL HIGH_IN 0 0 VLOGIC VLOGIC CAL sky130_fd_sc_hd__buf_2
VTOPC TOPC 0 DC {vcm} AC 1
XCAL VREFC 0 TOPC CAL CAL CAL CAL CAL CAL CAL CAL CAL CAL CAL sar_cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(TOP) v(CLK_IN) v(VREFS) i(VREFS) i(VTOPC)

tran 0.1n 4750n 0 0.5n
wrdata cdac_step.txt v(TOP) v(CLK_IN) v(VREFS)

let charge_start = 1e9
meas tran charge_start integ i(VREFS) from=249n to=1374n
if abs(charge_start) > 1e8
  echo "cdac_step: measure of the MSB charge failed"
  quit 1
end
let msb_charge_pc = -charge_start*1e12
echo "msb_charge_pc = $&msb_charge_pc"

* array capacitance from the top-plate admittance at 100 kHz
ac lin 1 100k 100k
let array_pf = abs(imag(i(VTOPC)))/(2*pi*1e5)*1e12
echo "array_pf = $&array_pf"
.endc
.end
