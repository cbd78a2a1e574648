# Area and power at the typical corner

# Load the routed block with its parasitics
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Apply the constraints with the built tree
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# Set the input activity
# Every code bit toggles every other clock on average, as a new random code
# each clock would, so the figure is an upper estimate. rst_n stays high.
set_power_activity -input -activity 0.5
set_power_activity -input_ports rst_n -activity 0

# Report cell area and power
report_cell_usage
report_design_area
report_power -digits 4
