cicada-sar self-timed mode: the comparator held undecided until its timeout, one case a frame

* Full time-step control, at the configuration's reltol of 1e-4 and trtol 1 around the XSPICE
* devices. With the converter deck's reltol of 1e-3 and the harness's xtrtol=7 the solver took
* steps of 1 to 2.6 ns through a decision, so GO could rise before DONE or TIMEOUT and the hold
* latch could close before the new decision reached COMP (one input gave codes 600 and 717 in
* two runs at ss_cold). A 0.2 ns step limit instead ended in a too-small time step at ff_hot.
* ngspice keeps the first xtrtol it reads, so this line comes before the harness, and
* benches/timeout.py checks the run's log for trtol 1.
.options xtrtol=1
.include harness.sp

* benches/timeout.py adds the core's OUTP, OUTN, TIMEOUT and CLK_CMP to XCORE, runs the fixture
* in the controller's own d_cosim image, and appends the release paths, the inputs, the run and
* the measures. The fixture arms one path per case, and HOLD falls a set delay after TIMEOUT
* through that path's XSPICE buffer. The image answers only after the harness's d_cosim delay,
* too late for a release within half a nanosecond.

* the core straight on the supply
VCORE vdd vdd_core 0

.param tramp=1u trst=2.03u self_timed=1

* fixture's inputs, sensed with short delays to time the release
.model fixture_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ABRIDGEFIXTURE [loop clk_cmp timeout hold] [loop_seen_d clk_cmp_d timeout_d hold_seen_d] fixture_logic

* hold switches, closed while HOLD is high
.model hold_gate d_and rise_delay=1p fall_delay=1p
.model hold_join d_or rise_delay=1p fall_delay=1p
.model hold_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
ABRIDGEHOLD [hold_d] [hold] hold_analog
.model hold_switch sw vt={vdd/2} vh=0.05 ron=10 roff=1e12
SHOLDP outp vdd_core hold 0 hold_switch
SHOLDN outn vdd_core hold 0 hold_switch

.end
