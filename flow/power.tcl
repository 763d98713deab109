# Routed sar_ctrl's power at the typical corner from the switching activity of a simulation of
# the routed netlist (benches/logic/sar_ctrl_activity_tb.sv), read from its VCD

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated
report_power -digits 4
report_power -instances [get_cells *] -digits 4 > power_instances.txt
