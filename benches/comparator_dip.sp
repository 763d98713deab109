* comparator_dip: a 20 mV, 20 ns VDD dip after a clock edge, against a copy on a clean supply

.param dip=20m
.csparam supply={vdd}

* supplies: the copy under test sees the dip 1 ns after the rising edge at 250 ns (precharge)
* and 1 ns after the falling edge at 437.5 ns (integration)
VDD vdd 0 {vdd}
VDIP vdd_dip 0 PWL(0 {vdd} 251n {vdd} 252n {vdd-dip} 271n {vdd-dip} 272n {vdd}
+ 438.5n {vdd} 439.5n {vdd-dip} 458.5n {vdd-dip} 459.5n {vdd})

* clock, falling edges at 62.5 + 125n ns, each copy through its own buffer on its own supply
VCLK clk_in 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)

* +-1 mV around 0.6 V, the sign turned in every precharge
VINP inp_src 0 PWL(0 0.6005 125n 0.6005 126n 0.5995 250n 0.5995 251n 0.6005 375n 0.6005 376n 0.5995)
VINN inn_src 0 PWL(0 0.5995 125n 0.5995 126n 0.6005 250n 0.6005 251n 0.5995 375n 0.5995 376n 0.6005)
RINP inp_src inp 100
RINN inn_src inn 100

* clean copy
XCLKBUF_CLEAN clk_in 0 0 vdd vdd clk_clean sky130_fd_sc_hd__clkbuf_4
CCLK_CLEAN clk_clean 0 5f
XCLEAN vdd 0 clk_clean inp inn outp_clean outn_clean sar_comparator
CWOUTP_CLEAN outp_clean 0 5f
CWOUTN_CLEAN outn_clean 0 5f
XLATCH_CLEAN vdd 0 outn_clean outp_clean q_clean qb_clean sar_latch
XQBUF_CLEAN q_clean 0 0 vdd vdd q_buf_clean sky130_fd_sc_hd__buf_2

* copy on the dipping supply
XCLKBUF_DIP clk_in 0 0 vdd_dip vdd_dip clk_dip sky130_fd_sc_hd__clkbuf_4
CCLK_DIP clk_dip 0 5f
XDIP vdd_dip 0 clk_dip inp inn outp_dip outn_dip sar_comparator
CWOUTP_DIP outp_dip 0 5f
CWOUTN_DIP outn_dip 0 5f
XLATCH_DIP vdd_dip 0 outn_dip outp_dip q_dip qb_dip sar_latch
XQBUF_DIP q_dip 0 0 vdd_dip vdd_dip q_buf_dip sky130_fd_sc_hd__buf_2

.ic v(q_clean)=0 v(q_dip)=0
.save v(clk_clean) v(clk_dip) v(q_clean) v(q_dip) v(xclean.tail_bias) v(xdip.tail_bias)

.control
set num_threads=1
tran 20p 500n

foreach name fall_clean2 fall_clean3 fall_dip2 fall_dip3 done_clean2 done_clean3 done_dip2 done_dip3 bias_at_edge bias_before bias_high bias_low
  let $name = 1e9
end
let half = supply/2

* decision 2 follows the dip in precharge, decision 3 takes the dip while it integrates
meas tran fall_clean2 when v(clk_clean)=$&half fall=3
meas tran fall_clean3 when v(clk_clean)=$&half fall=4
meas tran fall_dip2 when v(clk_dip)=$&half fall=3
meas tran fall_dip3 when v(clk_dip)=$&half fall=4
meas tran done_clean2 when v(q_clean)=$&half rise=1 from=$&fall_clean2
meas tran done_clean3 when v(q_clean)=$&half fall=1 from=$&fall_clean3
meas tran done_dip2 when v(q_dip)=$&half rise=1 from=$&fall_dip2
meas tran done_dip3 when v(q_dip)=$&half fall=1 from=$&fall_dip3
let failed = 0
foreach name fall_clean2 fall_clean3 fall_dip2 fall_dip3 done_clean2 done_clean3 done_dip2 done_dip3
  if abs($name) > 1e8
    echo "comparator_dip: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* Both times run from the clean clock's edge, so a slower clock buffer on the low supply counts.
let clean_ns = (done_clean2 - fall_clean2)*1e9
let shift_precharge_ns = (done_dip2 - done_clean2)*1e9
let shift_integration_ns = (done_dip3 - done_clean3)*1e9
let bias_change = v(xdip.tail_bias) - v(xclean.tail_bias)
meas tran bias_at_edge find bias_change at=$&fall_clean2
let bias_at_edge_mv = bias_at_edge*1e3
let bias_peak_mv = vecmax(abs(bias_change))*1e3

* kick of the tail switch on the clean copy's bias, over the first 20 ns of integration
let before_edge = fall_clean2 - 1n
let after_edge = fall_clean2 + 20n
meas tran bias_before find v(xclean.tail_bias) at=$&before_edge
meas tran bias_high max v(xclean.tail_bias) from=$&fall_clean2 to=$&after_edge
meas tran bias_low min v(xclean.tail_bias) from=$&fall_clean2 to=$&after_edge
foreach name bias_at_edge bias_before bias_high bias_low
  if abs($name) > 1e8
    echo "comparator_dip: measure $name failed"
    quit 1
  end
end
let rise = bias_high - bias_before
let fall = bias_before - bias_low
let kick_mv = (rise + fall + abs(rise - fall))/2*1e3
let bias_mv = bias_before*1e3
echo "decision_ns = $&clean_ns"
echo "shift_precharge_ns = $&shift_precharge_ns"
echo "shift_integration_ns = $&shift_integration_ns"
echo "tail_bias_at_edge_mv = $&bias_at_edge_mv"
echo "tail_bias_peak_mv = $&bias_peak_mv"
echo "tail_bias_mv = $&bias_mv"
echo "tail_kick_mv = $&kick_mv"
.endc
.end
