# laocalidac_seq constraints

# Clock
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Input edges
# The inputs come from the regulator's logic or from 1 kOhm sources in the
# testbenches, and 1 ns covers both.
set_input_transition 1.0 [all_inputs]

# Code and slew
# code and slew change after the falling edge of clk and are registered on
# the rising edge. Up to 100 ns is left to their source.
set_input_delay -clock clk -clock_fall -max 100 [get_ports {code[*] slew[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {code[*] slew[*]}]

# Reset and shutdown
# rst_n and en are asynchronous and are synchronised inside. en also clears
# every output through an AND gate without a clock, and that path is
# asynchronous by design, so it is not timed either.
set_input_delay -clock clk 0 [get_ports {rst_n en}]
set_false_path -from [get_ports {rst_n en}]

# Output load
# Each select drives a steering cell's delay inverter (pfet 0.42/8, about
# 30 fF of gate) and runs up to the array's length of 637 um at about
# 0.15 fF/um, so 0.15 pF bounds every output.
set_load 0.15 [all_outputs]

# Output budget
# Every output must settle within 20 ns of the clock edge that moves it, a
# small part of the DAC's 250 ns settling time. The selects and bits move at
# the rising edge. The sample pulses end at the falling edge, so their budget
# is counted from it, which leaves their rising edge (the clock through one
# gate) 520 ns.
set_output_delay -clock clk -max 980 [get_ports {sel_out[*] sel_ref[*] sel_split[*] bits[*]}]
set_output_delay -clock clk -max 480 [get_ports {sample[*]}]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
