# ONE CORNER
read_liberty $::env(CORNER_LIB)
read_verilog $::env(ROUTED_NETLIST)
link_design demwake_seq
read_sdc $::env(DEMWAKE_SDC)
read_spef $::env(ROUTED_SPEF)
set_propagated_clock [all_clocks]

# ANNOTATION AND CONSTRAINTS
report_parasitic_annotation -report_unannotated
check_setup -verbose

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -from [get_ports {en rst_n}] -digits 4

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
