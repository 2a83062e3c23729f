# Routed trim controller at one Liberty corner

# Load the netlist with its parasitics
read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design trim_ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Report annotation, constraints and slack
report_parasitic_annotation
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
