# Timing repair after the clock tree

# Reload the constraints with the tree propagated
# SDC_FILE is unset by this stage, so the path comes as SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
