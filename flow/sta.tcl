# one corner of the routed counter, from the variables that run.tcl sets
read_liberty $::env(COUNTER_LIBERTY)
read_verilog $::env(COUNTER_NETLIST)
link_design vfc_counter
read_spef $::env(COUNTER_SPEF)

set ::clock_tree_built 1
source $::env(COUNTER_SDC)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
