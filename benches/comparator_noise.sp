* comparator_noise: input-referred noise of the comparator at 1.18 V and 0.6 V input CM (a .noise estimate)

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise is estimated with .noise on a copy held in the integration phase, integrated up to
* 1/(2*T_int), where T_int comes from a transient of the same comparator at the same corner.

.csparam supply={vdd}

VDD vdd 0 {vdd}

* Transient copies, one for each CM
VCLK clk_in 0 PULSE({vdd} 0 2n 1n 1n 60n 125n)

XCLKBUF_HIGH clk_in 0 0 vdd vdd clk_high sky130_fd_sc_hd__clkbuf_4
CCLK_HIGH clk_high 0 5f
VINP_HIGH inp_high_src 0 1.1805
VINN_HIGH inn_high_src 0 1.1795
RINP_HIGH inp_high_src inp_high 100
RINN_HIGH inn_high_src inn_high 100
XHIGH vdd vss_high clk_high inp_high inn_high outp_high outn_high sar_comparator
VSS_HIGH vss_high 0 0
XLATCH_HIGH vdd 0 outn_high outp_high q_high qb_high sar_latch
CQ_HIGH q_high 0 5f
XQBUF_HIGH q_high 0 0 vdd vdd q_buf_high sky130_fd_sc_hd__buf_2

XCLKBUF_LOW clk_in 0 0 vdd vdd clk_low sky130_fd_sc_hd__clkbuf_4
CCLK_LOW clk_low 0 5f
VINP_LOW inp_low_src 0 0.6005
VINN_LOW inn_low_src 0 0.5995
RINP_LOW inp_low_src inp_low 100
RINN_LOW inn_low_src inn_low 100
XLOW vdd vss_low clk_low inp_low inn_low outp_low outn_low sar_comparator
VSS_LOW vss_low 0 0
XLATCH_LOW vdd 0 outn_low outp_low q_low qb_low sar_latch
CQ_LOW q_low 0 5f
XQBUF_LOW q_low 0 0 vdd vdd q_buf_low sky130_fd_sc_hd__buf_2

* Latch threshold
* A diode-connected copy of the latch NMOS at about 30 nA per square gives the gate-source
* voltage at which the latch takes over from the integration.
XVTH vth vth 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
IVTH vdd vth 200n

* Start both SR latches from a known state, because a latch left metastable by the operating
* point resolves during the first integration and kicks the comparator outputs.
.ic v(q_high)=0 v(q_low)=0

* Noise copies in the integration phase
* CLK is held low, so the tail conducts, and both outputs are held at VDD, so the latch
* NMOS sit as cascodes and the pair's drain current difference is read through the
* holding sources. The source resistors are made noiseless because they stand for the
* bench, not the comparator.
XCLKBUF_NOISE 0 0 0 vdd vdd clk_noise sky130_fd_sc_hd__clkbuf_4

VDIFF_HIGH diff_high 0 0 ac 1
EINP_HIGH np_high_src 0 vol='1.18 + v(diff_high)/2'
EINN_HIGH nn_high_src 0 vol='1.18 - v(diff_high)/2'
RNP_HIGH np_high_src np_high 100 noisy=0
RNN_HIGH nn_high_src nn_high 100 noisy=0
XNOISE_HIGH vdd 0 clk_noise np_high nn_high hold_p_high hold_n_high sar_comparator
VHOLDP_HIGH vdd hold_p_high 0
VHOLDN_HIGH vdd hold_n_high 0
HSENSEN_HIGH sense_high sense_mid_high VHOLDN_HIGH 1
HSENSEP_HIGH sense_mid_high 0 VHOLDP_HIGH -1

VDIFF_LOW diff_low 0 0 ac 1
EINP_LOW np_low_src 0 vol='0.6 + v(diff_low)/2'
EINN_LOW nn_low_src 0 vol='0.6 - v(diff_low)/2'
RNP_LOW np_low_src np_low 100 noisy=0
RNN_LOW nn_low_src nn_low 100 noisy=0
XNOISE_LOW vdd 0 clk_noise np_low nn_low hold_p_low hold_n_low sar_comparator
VHOLDP_LOW vdd hold_p_low 0
VHOLDN_LOW vdd hold_n_low 0
HSENSEN_LOW sense_low sense_mid_low VHOLDN_LOW 1
HSENSEP_LOW sense_mid_low 0 VHOLDP_LOW -1

.control
set num_threads=1

* bias, threshold and gm/ID of one input device
op
let latch_vth = v(vth)
let id_high = i(vholdn_high)
let id_low = i(vholdn_low)
print latch_vth id_high id_low
set threshold = "$&latch_vth"
ac lin 1 1k 1k
let gm_high = mag(v(sense_high))
let gm_low = mag(v(sense_low))
print gm_high gm_low

* integration time and charge
* T_int runs from the CLK edge at the cell until the integrating nodes sit one latch
* threshold below the outputs. Q_int is half the tail charge over that time, after the
* comparator's bias current, taken over the nanosecond before the clock source moves, is removed.
tran 5p 40n
let half = const.supply/2
let gap_high = (v(outp_high) + v(outn_high))/2 - (v(xhigh.int_p) + v(xhigh.int_n))/2
let gap_low = (v(outp_low) + v(outn_low))/2 - (v(xlow.int_p) + v(xlow.int_n))/2
meas tran edge_high when v(clk_high)=$&half fall=1
meas tran edge_low when v(clk_low)=$&half fall=1
meas tran fire_high when gap_high=$threshold rise=1 from=$&edge_high
meas tran fire_low when gap_low=$threshold rise=1 from=$&edge_low
meas tran idle_high avg i(vss_high) from=1n to=2n
meas tran idle_low avg i(vss_low) from=1n to=2n
meas tran tail_charge_high integ i(vss_high) from=$&edge_high to=$&fire_high
meas tran tail_charge_low integ i(vss_low) from=$&edge_low to=$&fire_low
let tint_high = fire_high - edge_high
let tint_low = fire_low - edge_low
let qint_high = (tail_charge_high - idle_high*tint_high)/2
let qint_low = (tail_charge_low - idle_low*tint_low)/2
print tint_high tint_low qint_high qint_low
let fstop_high = 1/(2*tint_high)
let fstop_low = 1/(2*tint_low)
set fstop_high = "$&fstop_high"
set fstop_low = "$&fstop_low"

* input-referred noise up to 1/(2*T_int), and its density at the band edge
noise v(sense_high) vdiff_high dec 20 1k $fstop_high
let noise_rms_high = inoise_total
print noise_rms_high
setplot noise1
let density_high = inoise_spectrum[length(inoise_spectrum) - 1]
print density_high
noise v(sense_low) vdiff_low dec 20 1k $fstop_low
let noise_rms_low = inoise_total
print noise_rms_low
setplot noise3
let density_low = inoise_spectrum[length(inoise_spectrum) - 1]
print density_low
echo "fstop_high = $fstop_high"
echo "fstop_low = $fstop_low"
.endc
.end
