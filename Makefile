# laocalidac build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIG   := signoff/laocalidac.toml
CONFIGS  := signoff/unit_array.toml signoff/laocalidac.toml

.PHONY: all netlists rtl generated layout layout-png test test-scripts dac flow plots crossings ramp model-compare signoff clean
all: netlists rtl generated layout

netlists: $(NETLISTS)

# Netlist each leaf cell as a .subckt
# xschem needs a .xschem folder in HOME, and runs started together need undo in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# Draw the unit cell and the unit array in Magic
layout: $(BUILD)/layout/unit_array.gds

$(BUILD)/layout/unit_array.gds: layout/unit_array.tcl
	@mkdir -p $(BUILD)/layout $(BUILD)/home
	@rm -f $(BUILD)/layout/dm_cell.gds $@
	HOME=$(abspath $(BUILD)/home) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< $(BUILD)/layout </dev/null
	@test -s $(BUILD)/layout/dm_cell.gds && test -s $@ || { echo "error: Magic did not write both layouts"; rm -f $@; exit 1; }

# Redraw the picture of the array
layout-png: $(BUILD)/layout/unit_array.gds
	klayout -zz -r layout/unit_array_png.py -rd gds=$< -rd png=doc/unit_array.png

# Compile the sequencer for d_cosim
rtl: $(BUILD)/rtl/laocalidac_seq.vvp

$(BUILD)/rtl/laocalidac_seq.vvp: rtl/laocalidac_seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s laocalidac_seq_cosim -o $@ $<

# Check that generated netlists match their scripts
generated:
	@mkdir -p $(BUILD)/generated
	tclsh spice/unit_array.tcl $(BUILD)/generated/unit_array.spice
	tclsh benches/dac_stimulus.tcl $(BUILD)/generated/dac_stimulus.spice
	tclsh spice/make_laocalidac_seq.tcl $(BUILD)/generated/laocalidac_seq.spice
	cmp spice/unit_array.spice $(BUILD)/generated/unit_array.spice
	cmp benches/dac_stimulus.spice $(BUILD)/generated/dac_stimulus.spice
	cmp spice/laocalidac_seq.spice $(BUILD)/generated/laocalidac_seq.spice

# Whole DAC at the typical corner, with its figures
dac: all
	signoff sim $(CONFIG) dac --corner tt

# Sequencer through the stock OpenROAD flow, in build/flow
flow:
	tclsh benches/flow.tcl

# Run the cell, droop and loop benches at the eight corner crossings, once, outside CI
crossings: all
	tclsh scripts/crossings.tcl

# Ramp the whole DAC through every code at three corners, once, outside CI
# Each corner takes about 15 CPU minutes. The figures are in build/ramp/spec,
# and doc/ramp_dnl.png is redrawn from them.
ramp: all
	signoff sim benches/ramp.toml ramp --corner tt,slow,fast --samples 0 -j 3 --out $(BUILD)/ramp
	tclsh scripts/ramp_plots.tcl $(BUILD)/ramp/spec/ramp doc

# Set the model's mismatch draws beside the seeded whole-DAC runs, once, outside CI
# The table is written even when a row of either bench is unmet.
model-compare: all
	-signoff sim $(CONFIG) dac model --corner tt,slow,fast -j 2 --out $(BUILD)/model_compare/sim
	tclsh benches/model.tcl compare $(BUILD)/model_compare/sim $(BUILD)/model_compare/model_compare.md

# Redraw the datasheet plots from the last 'make dac' and the last sign-off run
plots:
	tclsh scripts/plots.tcl build/signoff/laocalidac.sim.dac/spec/dac/tt doc
	tclsh scripts/model_plots.tcl build/signoff/laocalidac/spec/model doc

test-scripts: all
	tclsh tests/test_dac_post.tcl
	tclsh tests/test_linearity.tcl
	tclsh tests/test_seq.tcl
	tclsh tests/test_bench_wait.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_flow.tcl
	tclsh tests/test_sequencer.tcl
	tclsh tests/test_crossings.tcl

# Sign off every configuration in signoff/, each run whole even when another fails
signoff: all
	@listed="$(sort $(CONFIGS))"; found="$(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))"; \
	  [ "$$listed" = "$$found" ] || { echo "error: CONFIGS ($$listed) differs from signoff/ ($$found)"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: test-scripts signoff

clean:
	rm -rf $(BUILD) spec
