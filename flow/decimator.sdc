# Decimation filter constraints, read by the flow and by flow/run.py
current_design decimator

set period 162.76
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# The neighbouring blocks are registers on the same clock. Their side of each port path takes 30% of the
# period, counted from the mean clock arrival at our registers once the tree is built. The least input delay
# is a neighbour's fastest clock-to-output (0.1 ns), and a neighbour capturing our outputs is taken to have no
# hold time. rst_n is released by a reset synchronizer on the same clock, so it is timed like the other inputs.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
