#!/usr/bin/env tclsh
# Sequencer reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set image [file join $folder seq_reset.vvp]

# Compile and run the reset testbench
puts "compiling the reset testbench"
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl laocalidac_seq.sv] [file join $root tests seq_reset_tb.sv] 2>@1} message]} {
    puts stderr "sequencer: iverilog failed: $message"
    exit 1
}
puts "running the reset testbench"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "sequencer: vvp failed: $output"
    exit 1
}
puts $output

# Require exactly one count line
set counts [regexp -all -inline -line {^reset_unknowns = (\d+)$} $output]
if {[llength $counts] != 2} {
    puts stderr "sequencer: the testbench printed no single reset_unknowns line"
    exit 1
}
