# laocalidac build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONFIG   := signoff/laocalidac.toml
CONFIGS  := signoff/unit_array.toml signoff/ref_mirror.toml signoff/cas_bias.toml signoff/splitter.toml \
            signoff/steer_row.toml signoff/laocalidac_core.toml signoff/laocalidac.toml
BLOCKS   := ref_mirror cas_bias splitter

.PHONY: all netlists rtl generated layout layout-png core-caps test test-scripts dac flow plots crossings ramp ripple model-compare signoff clean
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

# Draw the unit cell, the unit array and each block in Magic
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/laocalidac_core.gds

$(BUILD)/layout/unit_array.gds: layout/unit_array.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout $(BUILD)/home
	@rm -f $(BUILD)/layout/dm_cell.gds $@
	HOME=$(abspath $(BUILD)/home) $(MAGIC) $< $(BUILD)/layout </dev/null
	@test -s $(BUILD)/layout/dm_cell.gds && test -s $@ || { echo "error: Magic did not write both layouts"; rm -f $@; exit 1; }

$(BUILD)/layout/steer_row.gds: layout/steer_row.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout $(BUILD)/home
	@rm -f $(BUILD)/layout/steer_cell.gds $@
	HOME=$(abspath $(BUILD)/home) $(MAGIC) $< $(BUILD)/layout </dev/null
	@test -s $(BUILD)/layout/steer_cell.gds && test -s $@ || { echo "error: Magic did not write both layouts"; rm -f $@; exit 1; }

$(BLOCKS:%=$(BUILD)/layout/%.gds): $(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout $(BUILD)/home
	@rm -f $@
	HOME=$(abspath $(BUILD)/home) $(MAGIC) $< $(BUILD)/layout </dev/null
	@test -s $@ || { echo "error: Magic did not write $@"; exit 1; }

# Assemble the core from the drawn blocks, with its LEF abstract
$(BUILD)/layout/laocalidac_core.gds: layout/core.tcl layout/draw.tcl $(BUILD)/layout/unit_array.gds \
    $(BUILD)/layout/steer_row.gds $(BLOCKS:%=$(BUILD)/layout/%.gds)
	@rm -f $@ $(BUILD)/layout/laocalidac_core.lef
	HOME=$(abspath $(BUILD)/home) $(MAGIC) $< $(BUILD)/layout </dev/null
	@test -s $@ && test -s $(BUILD)/layout/laocalidac_core.lef || { echo "error: Magic did not write the core and its LEF"; rm -f $@; exit 1; }

# Redraw the pictures of the array and the blocks
layout-png: layout
	klayout -zz -r layout/layout_png.py -rd gds=$(BUILD)/layout/unit_array.gds -rd png=doc/unit_array.png -rd end=1
	klayout -zz -r layout/layout_png.py -rd gds=$(BUILD)/layout/steer_row.gds -rd png=doc/steer_row.png -rd end=1
	klayout -zz -r layout/layout_png.py -rd gds=$(BUILD)/layout/laocalidac_core.gds -rd png=doc/laocalidac_core.png -rd end=1 -rd start=-150
	for block in $(BLOCKS); do \
	  klayout -zz -r layout/layout_png.py -rd gds=$(BUILD)/layout/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

# Extract the core and the blocks in it, and print the wiring capacitance of the nets between blocks
CORE_NETS := refline iout vcasn nsplit vsplit

core-caps: layout
	signoff extract signoff/laocalidac_core.toml laocalidac_core unit_array steer_row ref_mirror cas_bias splitter \
	  --to $(BUILD)/extracted
	@for cell in laocalidac_core unit_array steer_row ref_mirror cas_bias splitter; do \
	  nets=""; for net in $(CORE_NETS); do grep -q -w "$$net" $(BUILD)/extracted/$$cell.spice && nets="$$nets $$net"; done; \
	  echo "== $$cell"; tclsh scripts/net_caps.tcl $(BUILD)/extracted/$$cell.spice $$nets || exit 1; \
	done

# Compile the sequencer for d_cosim
rtl: $(BUILD)/rtl/laocalidac_seq.vvp

$(BUILD)/rtl/laocalidac_seq.vvp: rtl/laocalidac_seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s laocalidac_seq_cosim -o $@ $<

# Check that generated netlists match their scripts
generated:
	@mkdir -p $(BUILD)/generated
	tclsh spice/unit_array.tcl $(BUILD)/generated/unit_array.spice
	tclsh spice/steer_row.tcl $(BUILD)/generated/steer_row.spice
	tclsh benches/dac_stimulus.tcl $(BUILD)/generated/dac_stimulus.spice
	tclsh spice/make_laocalidac_seq.tcl $(BUILD)/generated/laocalidac_seq.spice
	cmp spice/unit_array.spice $(BUILD)/generated/unit_array.spice
	cmp spice/steer_row.spice $(BUILD)/generated/steer_row.spice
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

# Measure the output ripple at codes 128 and 255 at three corners, nominal and
# with two fixed seeds, once, outside CI
# The nine runs take about 13 CPU minutes each. The table is written to build/ripple/table.md.
ripple: all
	signoff sim benches/ripple.toml ripple --corner tt,slow,fast -j 3 --out $(BUILD)/ripple
	tclsh benches/ripple.tcl table $(BUILD)/ripple/spec/ripple > $(BUILD)/ripple/table.md
	cat $(BUILD)/ripple/table.md

# Set the model's mismatch draws beside the seeded whole-DAC runs, once, outside CI
# The table is written even when a row of either bench is unmet.
model-compare: all
	-signoff sim $(CONFIG) dac model --corner tt,slow,fast -j 2 --out $(BUILD)/model_compare/sim
	tclsh benches/model.tcl compare $(BUILD)/model_compare/sim $(BUILD)/model_compare/model_compare.md

# Redraw the datasheet plots from the last 'make dac' and the last sign-off run
plots:
	tclsh scripts/plots.tcl build/signoff/laocalidac.sim.dac/spec/dac/tt doc
	tclsh scripts/model_plots.tcl build/signoff/laocalidac/spec/model doc

# Run the script tests side by side, each with its own log, then print every log
# Each test writes only under its own build folder.
TESTS := $(basename $(notdir $(wildcard tests/test_*.tcl)))

test-scripts: all
	@mkdir -p $(BUILD)/tests && rm -f $(BUILD)/tests/*.status
	@for test in $(TESTS); do \
	  echo "starting $$test"; \
	  ( tclsh tests/$$test.tcl > $(BUILD)/tests/$$test.log 2>&1; echo $$? > $(BUILD)/tests/$$test.status ) & \
	done; wait
	@status=0; for test in $(TESTS); do \
	  echo "== $$test"; cat $(BUILD)/tests/$$test.log; \
	  code=$$(cat $(BUILD)/tests/$$test.status 2>/dev/null || echo missing); \
	  if [ "$$code" != 0 ]; then echo "error: $$test exited with $$code"; status=1; fi; \
	done; exit $$status

# Sign off every configuration in signoff/, each run whole even when another fails
# Whole-DAC runs slow each other down through memory, 6.9 CPU minutes each at
# two side by side against 7.9 at four and 8.5 at eight, and CI's budget is
# counted in CPU minutes, so sign-off takes at most two cores unless JOBS is set.
JOBS ?= $(shell cores=$$(nproc); [ $$cores -gt 2 ] && cores=2; echo $$cores)

signoff: all
	@listed="$(sort $(CONFIGS))"; found="$(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))"; \
	  [ "$$listed" = "$$found" ] || { echo "error: CONFIGS ($$listed) differs from signoff/ ($$found)"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

test: test-scripts signoff

clean:
	rm -rf $(BUILD) spec
