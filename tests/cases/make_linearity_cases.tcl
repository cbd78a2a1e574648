#!/usr/bin/env tclsh
# linearity test inputs
# Writes the linearity_*.txt files beside this script. Run it again after any
# change here, and commit the files with it.

set here [file dirname [file normalize [info script]]]

set unit 0.25e-6
set offset 1e-9

# Current of a code on a ramp whose step into a code is 1 + extra LSB
# The extras add up to zero, so the endpoint LSB stays exactly the unit.
proc ramp {code extra} {
    global unit offset
    set lsb_sum $code
    dict for {step added} $extra {
        if {$code >= $step} {
            set lsb_sum [expr {$lsb_sum + $added}]
        }
    }
    return [expr {$offset + $lsb_sum * $unit}]
}

proc all_codes {} {
    set list {}
    for {set code 0} {$code <= 255} {incr code} { lappend list $code }
    return $list
}

proc dac_codes {} {
    set list {0 1 2 3 4 5 6 7 8}
    for {set k 2} {$k <= 31} {incr k} {
        lappend list [expr {8 * $k - 1}] [expr {8 * $k}]
    }
    lappend list 255
    return $list
}

proc write_case {name codes extra {skip {}} {lines {}} {sign 1}} {
    set f [open [file join $::here linearity_$name.txt] w]
    puts $f "# linearity test case $name, written by make_linearity_cases.tcl"
    foreach code $codes {
        if {$code in $skip} { continue }
        puts $f [format "%d %.9e" $code [expr {$sign * [ramp $code $extra]}]]
    }
    foreach line $lines { puts $f $line }
    close $f
    puts "wrote linearity_$name.txt"
}

# Worst step late (order a) and early (order b)
write_case order_a [all_codes] {3 0.1 16 0.25 128 -0.35}
write_case order_b [all_codes] {3 0.1 16 -0.35 128 0.25}

# Transistor readings on the whole-DAC code list, for the agreement
write_case transistors_a [dac_codes] {3 0.25 16 0.05 128 -0.30}
write_case transistors_b [dac_codes] {3 -0.15 16 0.20 128 -0.05}

# Broken inputs
write_case missing_code [all_codes] {} {77}
write_case missing_coarse [dac_codes] {} {128}
write_case repeated [all_codes] {} {} [list [format "%d %.9e" 40 [ramp 40 {}]]]
write_case not_number [all_codes] {} {12} {"12 3.0e-6x"}
write_case three_fields [all_codes] {} {12} {"12 3.0e-6 1"}
write_case bad_code [all_codes] {} {} {"256 6.4e-5"}
write_case swapped_sign [all_codes] {} {} {} -1

# Order a listed from code 255 down, which must read the same
write_case reversed [lreverse [all_codes]] {3 0.1 16 0.25 128 -0.35}
set f [open [file join $here linearity_empty.txt] w]
puts $f "# linearity test case empty, written by make_linearity_cases.tcl"
close $f
puts "wrote linearity_empty.txt"
