current_design papwake_cal

set clock_period 250.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % on every cell and net delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# cmp changes only after strobe has risen, so it is stable for most of the
# strobe clock. en and rst_n are asynchronous: en has its own synchroniser,
# and a release of rst_n near an edge is harmless because every register but
# the first synchroniser stage reloads its reset value. They keep a bound on
# their on-chip delay and lose only their hold check.
set_input_delay -clock clk -max [expr {0.5 * $clock_period}] [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]
set_input_delay -clock clk 0.0 [get_ports {en rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# OUTPUTS
# Every output goes to a level shifter with no clock of its own.
set_output_delay -clock clk -max [expr {0.2 * $clock_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
