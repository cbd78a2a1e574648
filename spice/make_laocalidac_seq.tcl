#!/usr/bin/env tclsh
# laocalidac_seq co-simulation subcircuit writer
# Writes laocalidac_seq.spice beside this script, or the file named on the
# command line. Run it again after any change here, and commit both files.

set here [file dirname [file normalize [info script]]]
set cells 33

proc series {prefix first last} {
    set names {}
    if {$first <= $last} {
        for {set index $first} {$index <= $last} {incr index} { lappend names $prefix$index }
    } else {
        for {set index $first} {$index >= $last} {incr index -1} { lappend names $prefix$index }
    }
    return $names
}

# Wrap a long node list into continuation lines
proc wrapped {words} {
    set lines {}
    set line "+"
    foreach word $words {
        if {[string length $line] + [string length $word] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines \n]
}

set groups {sample sel_out sel_ref sel_split}
set code_pins [series code 7 0]
set input_pins [concat clk rst_n en slew1 slew0 $code_pins]

set output_pins {}
foreach group $groups {
    set output_pins [concat $output_pins [series $group 0 [expr {$cells - 1}]]]
}
lappend output_pins b2 b1 b0

# Digital vector order follows the Verilog ports, MSB first
set cosim_outputs {}
foreach group $groups {
    set cosim_outputs [concat $cosim_outputs [series $group [expr {$cells - 1}] 0]]
}
set cosim_outputs [concat $cosim_outputs b2 b1 b0]

set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $here laocalidac_seq.spice]}]
set fh [open $output w]
puts $fh "* laocalidac_seq co-simulation subcircuit"
puts $fh "* Written by make_laocalidac_seq.tcl beside this file. Edit that script, not this file."
puts $fh "* The deck must define .param vdd, the supply voltage, and copy"
puts $fh "* build/rtl/laocalidac_seq.vvp (top laocalidac_seq_cosim) into its run folder"
puts $fh "* before the analysis. ngspice lowercases the .model line, quoted strings too,"
puts $fh "* so an absolute path with capitals would not be found."
puts $fh ""
puts $fh ".subckt laocalidac_seq_cosim vdd vss [join $input_pins]"
puts $fh [wrapped $output_pins]
puts $fh ""

puts $fh "* Input bridges"
puts $fh "* One threshold at half the supply, because a band between two thresholds"
puts $fh "* gives x, and a clock passing 0-x-1 makes two rising edges in Verilog."
set analog_in {}
set digital_in {}
foreach pin $input_pins {
    lappend analog_in "%vd($pin vss)"
    lappend digital_in d_$pin
}
puts $fh "ainput"
puts $fh [wrapped [concat "\[" $analog_in "\]"]]
puts $fh [wrapped [concat "\[" $digital_in "\] seq_input"]]
puts $fh ".model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2}"
puts $fh "+ rise_delay=100p fall_delay=100p"
puts $fh ""

puts $fh "* Sequencer in Icarus"
set digital_out {}
foreach pin $cosim_outputs { lappend digital_out d_$pin }
puts $fh "aseq \[ [join $digital_in] \]"
puts $fh [wrapped [concat "\[" $digital_out "\] seq_logic"]]
puts $fh ".model seq_logic d_cosim simulation=\"ivlng\""
puts $fh "+ sim_args=\[\"laocalidac_seq.vvp\"\] delay=1n"
puts $fh ""

puts $fh "* Output bridges"
puts $fh "* Outputs are driven from node 0, because ngspice 45 crashes on a"
puts $fh "* differential dac_bridge output. vss must be node 0 in the deck."
set digital_out {}
foreach pin $cosim_outputs { lappend digital_out d_$pin }
set analog_out $cosim_outputs
puts $fh "aoutput"
puts $fh [wrapped [concat "\[" $digital_out "\]"]]
puts $fh [wrapped [concat "\[" $analog_out "\] seq_output"]]
puts $fh ".model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
puts $fh "+ t_rise=1n t_fall=1n"
puts $fh ".ends laocalidac_seq_cosim"
close $fh
puts "wrote $output"
