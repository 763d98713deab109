* cdac_step bench: bottom-plate step settling of one array

* supplies
VDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 10
VCMS VCMS 0 {vcm}
RCM VCMS VCM 100

* precharge, on until 40 ns and again from 420 ns to 1400 ns
VPRE PRE_IN 0 PWL(0 {vdd} 40n {vdd} 41n 0 420n 0 421n {vdd} 1400n {vdd} 1401n 0)
XBPRE PRE_IN 0 0 VLOGIC VLOGIC PRE sky130_fd_sc_hd__buf_2

* TOP is set to vcm through a long-channel NMOS that is off during every step. It loads TOP
* with its junction only, as the sampling switch does. Its gate sits 0.6 V or more below both
* terminals, and its leakage moves TOP by well under 0.01 LSB over a settle window.
XMPRE VCM PRE TOP 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* steps: MSB at 100 ns and back at 440 ns, then CTRL9, CTRL7 and CTRL5 at 1500, 1800 and 2100 ns
VC10 C10_IN 0 PWL(0 {vdd} 100n {vdd} 101n 0 440n 0 441n {vdd})
VC9 C9_IN 0 PWL(0 {vdd} 1500n {vdd} 1501n 0)
VC7 C7_IN 0 PWL(0 {vdd} 1800n {vdd} 1801n 0)
VC5 C5_IN 0 PWL(0 {vdd} 2100n {vdd} 2101n 0)
VHIGH HIGH_IN 0 {vdd}
XB10 C10_IN 0 0 VLOGIC VLOGIC CTRL10 sky130_fd_sc_hd__buf_2
XB9 C9_IN 0 0 VLOGIC VLOGIC CTRL9 sky130_fd_sc_hd__buf_2
XB8 HIGH_IN 0 0 VLOGIC VLOGIC CTRL8 sky130_fd_sc_hd__buf_2
XB7 C7_IN 0 0 VLOGIC VLOGIC CTRL7 sky130_fd_sc_hd__buf_2
XB6 HIGH_IN 0 0 VLOGIC VLOGIC CTRL6 sky130_fd_sc_hd__buf_2
XB5 C5_IN 0 0 VLOGIC VLOGIC CTRL5 sky130_fd_sc_hd__buf_2
XB4 HIGH_IN 0 0 VLOGIC VLOGIC CTRL4 sky130_fd_sc_hd__buf_2
XB3 HIGH_IN 0 0 VLOGIC VLOGIC CTRL3 sky130_fd_sc_hd__buf_2
XB2 HIGH_IN 0 0 VLOGIC VLOGIC CTRL2 sky130_fd_sc_hd__buf_2
XB1 HIGH_IN 0 0 VLOGIC VLOGIC CTRL1 sky130_fd_sc_hd__buf_2
XB0 HIGH_IN 0 0 VLOGIC VLOGIC CTRL0 sky130_fd_sc_hd__buf_2

* array under test
XDAC VREF 0 TOP CTRL10 CTRL9 CTRL8 CTRL7 CTRL6 CTRL5 CTRL4 CTRL3 CTRL2 CTRL1 CTRL0 sar_cdac

* top-plate routing and comparator, CLK held high (reset)
CROUTE TOP 0 0.25p
XBCLK HIGH_IN 0 0 VLOGIC VLOGIC CLK sky130_fd_sc_hd__clkbuf_4
XCMP VDD 0 CLK TOP VCM OUTP OUTN sar_comparator

* second array for the capacitance, top plate driven at vcm, every bottom plate at VSS
VREFC VREFCS 0 {vref}
RREFC VREFCS VREFC 10
XBCAL HIGH_IN 0 0 VLOGIC VLOGIC CAL sky130_fd_sc_hd__buf_2
VTOPC TOPC 0 DC {vcm} AC 1
XCAL VREFC 0 TOPC CAL CAL CAL CAL CAL CAL CAL CAL CAL CAL CAL sar_cdac

.save v(TOP) v(VREFS) i(VREFS) i(VTOPC)

.control
set num_threads=1

tran 0.1n 2400n 0 0.5n

* Every measure is preset to a value that no run can give, so a measure that fails and
* keeps it stops the run below instead of printing a figure.
foreach name start1 final1 high1 low1 final2 high2 low2 final3 high3 low3 final4 high4 low4 reference charge1
  let $name = 1e9
end

* settling error from 55 ns after each step to the end of its window
meas tran final1 find v(TOP) at=399n
meas tran high1 max v(TOP) from=155n to=399n
meas tran low1 min v(TOP) from=155n to=399n
meas tran start1 find v(TOP) at=99n
meas tran final2 find v(TOP) at=1799n
meas tran high2 max v(TOP) from=1555n to=1799n
meas tran low2 min v(TOP) from=1555n to=1799n
meas tran final3 find v(TOP) at=2099n
meas tran high3 max v(TOP) from=1855n to=2099n
meas tran low3 min v(TOP) from=1855n to=2099n
meas tran final4 find v(TOP) at=2399n
meas tran high4 max v(TOP) from=2155n to=2399n
meas tran low4 min v(TOP) from=2155n to=2399n
meas tran reference find v(VREFS) at=1n
meas tran charge1 integ i(VREFS) from=99n to=399n

let failed = 0
foreach name start1 final1 high1 low1 final2 high2 low2 final3 high3 low3 final4 high4 low4 reference charge1
  if abs($name) > 1e8
    echo "cdac_step: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let worst = 0
let k = 1
while k <= 4
  let above = abs(high{$&k} - final{$&k})
  let below = abs(final{$&k} - low{$&k})
  let error = (above + below + abs(above - below))/2
  let worst = (worst + error + abs(worst - error))/2
  let k = k + 1
end
let settle_lsb = worst/(2*reference/1024)
let msb_step_mv = (final1 - start1)*1e3
let msb_charge_pc = -charge1*1e12
echo "settle_lsb = $&settle_lsb"
echo "msb_step_mv = $&msb_step_mv"
echo "msb_charge_pc = $&msb_charge_pc"

* array capacitance from the top-plate admittance at 100 kHz
ac lin 1 100k 100k
let array_pf = abs(imag(i(VTOPC)))/(2*pi*1e5)*1e12
echo "array_pf = $&array_pf"
.endc
.end
