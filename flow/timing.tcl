# Routed timing at one corner

# Load the routed block with its parasitics
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Apply the constraints with the built tree
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# Report the worst paths and slacks
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
