* latch_hold: SR latch delay and hold through precharge, flipped by every decision

.csparam supply={vdd}

VDD vdd 0 {vdd}

* Comparator outputs: both high in precharge, one falls at each decision and returns 62.5 ns
* later, as with the converter's 125 ns bit cycle. Sets at 20 and 270 ns, resets at 145 and 395 ns.
VSET set_in 0 PWL(0 0 20n 0 20.3n {vdd} 82.5n {vdd} 82.8n 0 270n 0 270.3n {vdd} 332.5n {vdd} 332.8n 0)
VRESET reset_in 0 PWL(0 0 145n 0 145.3n {vdd} 207.5n {vdd} 207.8n 0 395n 0 395.3n {vdd} 457.5n {vdd} 457.8n 0)
XSETDRV set_in 0 0 vdd vdd s_n sky130_fd_sc_hd__inv_2
XRESETDRV reset_in 0 0 vdd vdd r_n sky130_fd_sc_hd__inv_2

XLATCH vdd 0 s_n r_n q qb sar_latch
CQ q 0 5f
CQB qb 0 5f
XQBUF q 0 0 vdd vdd q_buf sky130_fd_sc_hd__buf_2

.ic v(q)=0

.save v(s_n) v(r_n) v(q) v(qb)

.control
set num_threads=1
tran 10p 520n 0 50p

* Every measure is preset to a value that no run can give, so one that fails stops the run.
foreach name in1 in2 in3 in4 q1 q2 q3 q4 qb1 qb2 qb3 qb4
  let $name = 1e9
end
foreach name qhigh1 qhigh2 qhigh3 qhigh4 qlow1 qlow2 qlow3 qlow4 qbhigh1 qbhigh2 qbhigh3 qbhigh4 qblow1 qblow2 qblow3 qblow4
  let $name = 1e9
end
let half = supply/2

* input and output crossings of each decision
meas tran in1 when v(s_n)=$&half fall=1 from=19n
meas tran in2 when v(r_n)=$&half fall=1 from=144n
meas tran in3 when v(s_n)=$&half fall=1 from=269n
meas tran in4 when v(r_n)=$&half fall=1 from=394n
meas tran q1 when v(q)=$&half rise=1 from=19n
meas tran qb1 when v(qb)=$&half fall=1 from=19n
meas tran q2 when v(q)=$&half fall=1 from=144n
meas tran qb2 when v(qb)=$&half rise=1 from=144n
meas tran q3 when v(q)=$&half rise=1 from=269n
meas tran qb3 when v(qb)=$&half fall=1 from=269n
meas tran q4 when v(q)=$&half fall=1 from=394n
meas tran qb4 when v(qb)=$&half rise=1 from=394n

* outputs over each precharge, from the returning input edge to the next decision
meas tran qhigh1 max v(q) from=82.5n to=144.9n
meas tran qlow1 min v(q) from=82.5n to=144.9n
meas tran qbhigh1 max v(qb) from=82.5n to=144.9n
meas tran qblow1 min v(qb) from=82.5n to=144.9n
meas tran qhigh2 max v(q) from=207.5n to=269.9n
meas tran qlow2 min v(q) from=207.5n to=269.9n
meas tran qbhigh2 max v(qb) from=207.5n to=269.9n
meas tran qblow2 min v(qb) from=207.5n to=269.9n
meas tran qhigh3 max v(q) from=332.5n to=394.9n
meas tran qlow3 min v(q) from=332.5n to=394.9n
meas tran qbhigh3 max v(qb) from=332.5n to=394.9n
meas tran qblow3 min v(qb) from=332.5n to=394.9n
meas tran qhigh4 max v(q) from=457.5n to=519.9n
meas tran qlow4 min v(q) from=457.5n to=519.9n
meas tran qbhigh4 max v(qb) from=457.5n to=519.9n
meas tran qblow4 min v(qb) from=457.5n to=519.9n

let failed = 0
foreach name in1 in2 in3 in4 q1 q2 q3 q4 qb1 qb2 qb3 qb4
  if abs($name) > 1e8
    echo "latch_hold: measure $name failed"
    let failed = failed + 1
  end
end
foreach name qhigh1 qhigh2 qhigh3 qhigh4 qlow1 qlow2 qlow3 qlow4 qbhigh1 qbhigh2 qbhigh3 qbhigh4 qblow1 qblow2 qblow3 qblow4
  if abs($name) > 1e8
    echo "latch_hold: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* max(a, b) is written (a + b + abs(a - b))/2, since ngspice has no scalar max
let worst_delay = 0
let worst_loss = 0
let k = 1
while k <= 4
  let later = (q{$&k} + qb{$&k} + abs(q{$&k} - qb{$&k}))/2
  let delay = later - in{$&k}
  let worst_delay = (worst_delay + delay + abs(worst_delay - delay))/2

  * Q is high after a set (odd k) and QB after a reset
  if k % 2 = 1
    let high_max = qhigh{$&k}
    let high_min = qlow{$&k}
    let low_max = qbhigh{$&k}
    let low_min = qblow{$&k}
  else
    let high_max = qbhigh{$&k}
    let high_min = qblow{$&k}
    let low_max = qhigh{$&k}
    let low_min = qlow{$&k}
  end
  let droop = supply - high_min
  let rise = high_max - supply
  let high_loss = (droop + rise + abs(droop - rise))/2
  let low_loss = (low_max - low_min + abs(low_max + low_min))/2
  let loss = (high_loss + low_loss + abs(high_loss - low_loss))/2
  let worst_loss = (worst_loss + loss + abs(worst_loss - loss))/2
  let k = k + 1
end

let latch_delay_ns = worst_delay*1e9
let hold_loss_mv = worst_loss*1e3
echo "latch_delay_ns = $&latch_delay_ns"
echo "hold_loss_mv = $&hold_loss_mv"
.endc
.end
