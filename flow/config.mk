# laocalidac_seq on sky130hd

export DESIGN_NAME = laocalidac_seq
export DESIGN_NICKNAME = laocalidac_seq
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/laocalidac_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# Cells
# The lpflow cells belong to power domains that this block does not have.
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# Corners
# slow matches the DAC's slow corner (ss, -40 C) at the next supply below
# 1.62 V, and fast is the fastest library within the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# The SDC period is in ns, and ABC takes ps.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Timing repair
# Repair after the tree is left to POST_CTS_TCL, which times the ports with
# the built tree.
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
