* comparator_offset: input offset at 1.18 V and 0.6 V input CM, of one mismatch sample or of the nominal cell

.param vin=0 cm=1.18
.csparam supply={vdd}

VDD vdd 0 {vdd}

* clock, 1 ns edges through a kit clock buffer
VCLK clk_in 0 PULSE({vdd} 0 2n 1n 1n 200n 400n)
XCLKBUF clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
CCLK clk 0 5f

* inputs, 100 ohm per side
VINP inp_src 0 {cm+vin/2}
VINN inn_src 0 {cm-vin/2}
RINP inp_src inp 100
RINN inn_src inn 100

XCOMP vdd 0 clk inp inn outp outn sar_comparator
XLATCH vdd 0 outn outp q qb sar_latch
CQ q 0 5f
XQBUF q 0 0 vdd vdd q_buf sky130_fd_sc_hd__buf_2

* Start the SR latch from a known state, because a latch left metastable by the operating
* point resolves during the decision and kicks the comparator outputs.
.ic v(q)=0

* Bisect the input for each CM with one decision a transient. Every transient starts
* from a fresh operating point, so no decision carries over into the next. The clock
* stays low for 150 ns because near the flip point the decision is slow at 0.6 V CM,
* and an unfinished one would bias the search.
.control
set num_threads=1
let cms = vector(2)
let cms[0] = 1.18
let cms[1] = 0.6
let offsets = vector(2)
let half = supply/2
let k = 0
while k < 2
  let low = -0.04
  let high = 0.04
  let step = 0
  while step < 12
    let mid = (low + high)/2
    let plus = cms[k] + mid/2
    let minus = cms[k] - mid/2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 0.1n 150n
    let qend = v(q)[length(v(q)) - 1]
    setplot const
    if tran1.qend > half
      let high = mid
    else
      let low = mid
    end
    destroy tran1
    let step = step + 1
  end
  let offsets[k] = (low + high)/2
  let k = k + 1
end
let offset_mv = offsets[0]*1000
let offset_low_cm_mv = offsets[1]*1000
print offset_mv
print offset_low_cm_mv
.endc
.end
