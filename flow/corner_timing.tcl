# One corner's timing of the routed nco, in a session of its own

read_liberty $::env(NCO_LIBERTY)
read_db $::env(NCO_RESULTS)/6_final.odb
read_spef $::env(NCO_RESULTS)/6_final.spef

# The SDC measures the built tree, and its loads count only once the SPEF is read again
set ::clock_tree_built 1
source $::env(NCO_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(NCO_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -to [get_ports {code[*]}] -path_delay max -group_path_count 8 \
  -endpoint_path_count 1 -format full_clock_expanded -digits 4
