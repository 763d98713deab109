* comparator_balance: capacitance of the integrating nodes int_p and int_n, and their difference

* The comparator sits in precharge (CLK high), so both nodes are held at VDD through their
* precharge PMOS. A unit AC current is pushed into one node of each copy, and the node's
* capacitance is the imaginary part of its admittance over omega. Every device and wire on
* the node counts, so a layout that loads one side more shows here even when the kit's
* mismatch model, which has no gradient, does not.

VDD vdd 0 {vdd}
VCLK clk_in 0 {vdd}
XCLKBUF clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* inputs at 0.6 V CM through 100 ohm, as in the converter's first comparison
VCM cm_src 0 0.6
RINPP cm_src inp_p 100
RINNP cm_src inn_p 100
RINPN cm_src inp_n 100
RINNN cm_src inn_n 100

XPROBEP vdd 0 clk inp_p inn_p outp_p outn_p sar_comparator
XLATCHP vdd 0 outn_p outp_p q_p qb_p sar_latch
IPROBEP 0 xprobep.int_p DC 0 AC 1

XPROBEN vdd 0 clk inp_n inn_n outp_n outn_n sar_comparator
XLATCHN vdd 0 outn_n outp_n q_n qb_n sar_latch
IPROBEN 0 xproben.int_n DC 0 AC 1

.control
set num_threads=1
ac lin 1 100meg 100meg
let omega = 2*pi*frequency
let cap_p = imag(1/v(xprobep.int_p))/omega
let cap_n = imag(1/v(xproben.int_n))/omega
let int_p_ff = cap_p*1e15
let int_n_ff = cap_n*1e15
let int_diff_ff = int_p_ff - int_n_ff
if int_p_ff < 1 | int_n_ff < 1
  echo "comparator_balance: an integrating node reads under 1 fF, so the probe missed it"
  quit 1
end
echo "int_p_ff = $&int_p_ff"
echo "int_n_ff = $&int_n_ff"
echo "int_diff_ff = $&int_diff_ff"
.endc
.end
