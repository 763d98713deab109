* model_weights: every weight of both arrays stepped alone on the core, for the model's weights

* Both top plates sample vcm once. CLK is held high, so the comparator stays in reset for the
* whole run and its clock never disturbs a plate. Then each CTRL of each side falls on its own
* for one slot and returns for the next (P10, N10, P9, N9, ... P0, N0), so that every weight is
* read from the same held state.
.param tramp=1u
.param tslot=300n
.param tfirst=1.8u

* supplies, the logic supply apart as in the converter
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vdd})
VREFSRC vref_src 0 pwl(0 0 {tramp} {vref})
RREF vref_src vref 10
VSS vss 0 0

* inputs at the common mode through the source impedance
VINPSRC vinp_src 0 {vcm}
VINNSRC vinn_src 0 {vcm}
RINP vinp_src vinp 100
RINN vinn_src vinn 100

* sample once, 1.2 to 1.6 us, with the controller's 100 ps edges
VSAMPLE sample_a 0 pwl(0 0 1.2u 0 1.2001u {vdd} 1.6u {vdd} 1.6001u 0)
XBUFSAMPLE sample_a vss vss vddl vddl sample sky130_fd_sc_hd__buf_2

* Slot i starts at tfirst + 2*i*tslot: its CTRL falls there and returns one tslot later.
* sarmeas/blocks.py reads the plates 1 ns before each edge and holds the same slot times.
* The 423 weights are stepped once more in slots 0 and 1, before the measured slots 2 to 23,
* because the comparator's floating tail relaxes for about a microsecond after the first large
* step from the sampled state, and the first measured step would otherwise see it alone.
VCP10 cp10_a 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst + 100p} 0 {tfirst + tslot} 0 {tfirst + tslot + 100p} {vdd}
+ {tfirst + 4*tslot} {vdd} {tfirst + 4*tslot + 100p} 0 {tfirst + 5*tslot} 0 {tfirst + 5*tslot + 100p} {vdd})
VCN10 cn10_a 0 pwl(0 {vdd} {tfirst + 2*tslot} {vdd} {tfirst + 2*tslot + 100p} 0 {tfirst + 3*tslot} 0
+ {tfirst + 3*tslot + 100p} {vdd} {tfirst + 6*tslot} {vdd} {tfirst + 6*tslot + 100p} 0 {tfirst + 7*tslot} 0
+ {tfirst + 7*tslot + 100p} {vdd})
VCP9 cp9_a 0 pulse({vdd} 0 {tfirst + 8*tslot} 100p 100p {tslot - 100p} 1)
VCN9 cn9_a 0 pulse({vdd} 0 {tfirst + 10*tslot} 100p 100p {tslot - 100p} 1)
VCP8 cp8_a 0 pulse({vdd} 0 {tfirst + 12*tslot} 100p 100p {tslot - 100p} 1)
VCN8 cn8_a 0 pulse({vdd} 0 {tfirst + 14*tslot} 100p 100p {tslot - 100p} 1)
VCP7 cp7_a 0 pulse({vdd} 0 {tfirst + 16*tslot} 100p 100p {tslot - 100p} 1)
VCN7 cn7_a 0 pulse({vdd} 0 {tfirst + 18*tslot} 100p 100p {tslot - 100p} 1)
VCP6 cp6_a 0 pulse({vdd} 0 {tfirst + 20*tslot} 100p 100p {tslot - 100p} 1)
VCN6 cn6_a 0 pulse({vdd} 0 {tfirst + 22*tslot} 100p 100p {tslot - 100p} 1)
VCP5 cp5_a 0 pulse({vdd} 0 {tfirst + 24*tslot} 100p 100p {tslot - 100p} 1)
VCN5 cn5_a 0 pulse({vdd} 0 {tfirst + 26*tslot} 100p 100p {tslot - 100p} 1)
VCP4 cp4_a 0 pulse({vdd} 0 {tfirst + 28*tslot} 100p 100p {tslot - 100p} 1)
VCN4 cn4_a 0 pulse({vdd} 0 {tfirst + 30*tslot} 100p 100p {tslot - 100p} 1)
VCP3 cp3_a 0 pulse({vdd} 0 {tfirst + 32*tslot} 100p 100p {tslot - 100p} 1)
VCN3 cn3_a 0 pulse({vdd} 0 {tfirst + 34*tslot} 100p 100p {tslot - 100p} 1)
VCP2 cp2_a 0 pulse({vdd} 0 {tfirst + 36*tslot} 100p 100p {tslot - 100p} 1)
VCN2 cn2_a 0 pulse({vdd} 0 {tfirst + 38*tslot} 100p 100p {tslot - 100p} 1)
VCP1 cp1_a 0 pulse({vdd} 0 {tfirst + 40*tslot} 100p 100p {tslot - 100p} 1)
VCN1 cn1_a 0 pulse({vdd} 0 {tfirst + 42*tslot} 100p 100p {tslot - 100p} 1)
VCP0 cp0_a 0 pulse({vdd} 0 {tfirst + 44*tslot} 100p 100p {tslot - 100p} 1)
VCN0 cn0_a 0 pulse({vdd} 0 {tfirst + 46*tslot} 100p 100p {tslot - 100p} 1)

* output cells of the controller, on the logic supply
XBCP10 cp10_a vss vss vddl vddl cp10 sky130_fd_sc_hd__buf_2
XBCN10 cn10_a vss vss vddl vddl cn10 sky130_fd_sc_hd__buf_2
XBCP9 cp9_a vss vss vddl vddl cp9 sky130_fd_sc_hd__buf_2
XBCN9 cn9_a vss vss vddl vddl cn9 sky130_fd_sc_hd__buf_2
XBCP8 cp8_a vss vss vddl vddl cp8 sky130_fd_sc_hd__buf_2
XBCN8 cn8_a vss vss vddl vddl cn8 sky130_fd_sc_hd__buf_2
XBCP7 cp7_a vss vss vddl vddl cp7 sky130_fd_sc_hd__buf_2
XBCN7 cn7_a vss vss vddl vddl cn7 sky130_fd_sc_hd__buf_2
XBCP6 cp6_a vss vss vddl vddl cp6 sky130_fd_sc_hd__buf_2
XBCN6 cn6_a vss vss vddl vddl cn6 sky130_fd_sc_hd__buf_2
XBCP5 cp5_a vss vss vddl vddl cp5 sky130_fd_sc_hd__buf_2
XBCN5 cn5_a vss vss vddl vddl cn5 sky130_fd_sc_hd__buf_2
XBCP4 cp4_a vss vss vddl vddl cp4 sky130_fd_sc_hd__buf_2
XBCN4 cn4_a vss vss vddl vddl cn4 sky130_fd_sc_hd__buf_2
XBCP3 cp3_a vss vss vddl vddl cp3 sky130_fd_sc_hd__buf_2
XBCN3 cn3_a vss vss vddl vddl cn3 sky130_fd_sc_hd__buf_2
XBCP2 cp2_a vss vss vddl vddl cp2 sky130_fd_sc_hd__buf_2
XBCN2 cn2_a vss vss vddl vddl cn2 sky130_fd_sc_hd__buf_2
XBCP1 cp1_a vss vss vddl vddl cp1 sky130_fd_sc_hd__buf_2
XBCN1 cn1_a vss vss vddl vddl cn1 sky130_fd_sc_hd__buf_2
XBCP0 cp0_a vss vss vddl vddl cp0 sky130_fd_sc_hd__buf_2
XBCN0 cn0_a vss vss vddl vddl cn0 sky130_fd_sc_hd__buf_2

XCORE vdd vss vref vinp vinn vddl sample cp10 cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0
+ cn10 cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 comp vss vss vss strobe sar_core

* The main configuration's reltol of 1e-4 holds for this deck in the core's configuration too:
* there, at 1e-5, every weight at tt came out within 0.001 unit of the model's run at 1e-4.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xcore.topp) v(xcore.topn) v(vref)
tran 10n 16.2u
wrdata model_weights.txt v(xcore.topp) v(xcore.topn) v(vref)
.endc
.end
