# sar_ctrl at 8 MHz

create_clock -name clk -period 125 [get_ports clk]

# Drivers and loads in sar_core
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {comp rst_n}]
set_load 0.01 [all_outputs]

# Port budgets count from the edge at the clk port, which the comparator shares, so the
# clock tree's latency is charged to them.

# comp is set by the latch at most 30 ns after the falling edge, the comparator's decision time
set_input_delay -clock clk -clock_fall -max 30 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# ctrl and sample reach the array drivers 5 ns after the edge, leaving the DAC 57.5 ns to settle
set_output_delay -clock clk -max 120 [get_ports {ctrl_p[*] ctrl_n[*] sample}]
set_output_delay -clock clk -min 0 [get_ports {ctrl_p[*] ctrl_n[*] sample}]

# code and valid leave half the period to the wiring and logic that read them
set_output_delay -clock clk -max 62.5 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]

# rst_n has no budget of its own. It is asserted asynchronously and released through the
# two-stage synchroniser, whose second stage absorbs a metastable first stage, so its recovery
# is only bounded to 5 ns and its removal is not checked.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The flow repairs against the same 5% derate as the routed block is timed with
set_timing_derate -late 1.05
set_timing_derate -early 0.95
