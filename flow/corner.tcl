# Routed sar_ctrl at one library corner

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 3

# Power at the SDC's 8 MHz clock from an assumed activity, printed beside the measured figure of
# power.tcl: comp brings a new decision every clock, so it toggles in half of them (activity
# 0.5), and rst_n stays high.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0
report_power -digits 4
