source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 [get_ports clk]

# 5 % on-chip variation on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads as in the converter's own benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n d[*]}]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# the code comes from the chip's own registers on the same edge, with half the period for their delay and wiring
set_input_delay {*}$outside -max 10 [get_ports {d[*]}]
# those registers may change the code right at the edge
set_input_delay {*}$outside -min 0 [get_ports {d[*]}]
# the step settling budget allows 3 ns from the edge to the switch driver inputs
set_output_delay {*}$outside -max 17 [all_outputs]
# the switch drivers hold no state, so an output may change right after the edge
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous and reaches only the synchroniser's reset pins, whose release
# reset_sync retimes, so its assertion keeps a bound of one period and has no removal check
set_max_delay 20 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]
