# calibration engine at 50 MHz
source /opt/signoff/sdc.tcl

set period 20.0
set input_share 0.3
set output_share 0.3

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# Port budgets count from the registers' mean clock arrival once the tree is built,
# and from the clock port before it.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period * $input_share}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$period * $output_share}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
