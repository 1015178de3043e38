source /opt/signoff/sdc.tcl

set reference_period 20.0
set fin_period 2.1

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name fin -period $fin_period [get_ports fin]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The gate reaches the fin domain through a two-flop synchroniser and ready
# returns through another, so no path between the two clocks is timed.
# fin_clear and fin_freeze reset the fin flops asynchronously from clk flops.
# They are released one clk cycle before the gate opens, while every fin flop
# already holds its reset value on D, so their recovery and removal against
# fin are cut by the same groups.
set_clock_groups -asynchronous -group clk -group fin

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n start gate_cycles[*]}]
set outputs [get_ports {count[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $reference_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $reference_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is asserted asynchronously and released through reset_meta and reset_clk_n
set_false_path -from [get_ports rst_n]
