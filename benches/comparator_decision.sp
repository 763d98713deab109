* comparator_decision: time to resolve 1 mV at 0.6 V input CM, from the falling clock at the comparator

.csparam supply={vdd}

VDD vdd 0 {vdd}

* clock through the core's clock buffer, falling edges at 62.5 + 125n ns
VCLK clk_in 0 PULSE(0 {vdd} 0 1n 1n 61.5n 125n)
XCLKBUF clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
CCLK clk 0 5f

* +-1 mV around 0.6 V, the sign turned in every precharge, so that each decision must flip
* the latch against its previous state
VINP inp_src 0 PWL(0 0.6005 125n 0.6005 126n 0.5995 250n 0.5995 251n 0.6005 375n 0.6005 376n 0.5995)
VINN inn_src 0 PWL(0 0.5995 125n 0.5995 126n 0.6005 250n 0.6005 251n 0.5995 375n 0.5995 376n 0.6005)
RINP inp_src inp 100
RINN inn_src inn 100

XCOMP vdd 0 clk inp inn outp outn sar_comparator
CWOUTP outp 0 5f
CWOUTN outn 0 5f
XLATCH vdd 0 outn outp q qb sar_latch
XQBUF q 0 0 vdd vdd q_buf sky130_fd_sc_hd__buf_2

.ic v(q)=0

.control
set num_threads=1
tran 20p 500n

* Every measure is preset to a value that no run can give, so one that fails stops the run.
foreach name fall1 fall2 fall3 done1 done2 done3
  let $name = 1e9
end
let half = supply/2
meas tran fall1 when v(clk)=$&half fall=2
meas tran fall2 when v(clk)=$&half fall=3
meas tran fall3 when v(clk)=$&half fall=4
meas tran done1 when v(q)=$&half fall=1 from=$&fall1
meas tran done2 when v(q)=$&half rise=1 from=$&fall2
meas tran done3 when v(q)=$&half fall=1 from=$&fall3
let failed = 0
foreach name fall1 fall2 fall3 done1 done2 done3
  if abs($name) > 1e8
    echo "comparator_decision: measure $name failed, so a decision did not resolve"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let delay1 = done1 - fall1
let delay2 = done2 - fall2
let delay3 = done3 - fall3
let worst = (delay1 + delay2 + abs(delay1 - delay2))/2
let worst = (worst + delay3 + abs(worst - delay3))/2
let decision_ns = worst*1e9
print delay1 delay2 delay3
echo "decision_ns = $&decision_ns"
.endc
.end
