# Routed timing at one corner

# Layout, corner and parasitics
read_db $::env(WTS_ODB)
read_liberty $::env(WTS_LIB)
read_spef $::env(WTS_SPEF)

# Constraints with the built tree
set ::clock_tree_built 1
source $::env(WTS_SDC_FILE)

# Constraint check, between markers for the bench
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Worst paths
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

# Figures for the bench
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
