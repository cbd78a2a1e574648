#!/usr/bin/env tclsh
# Real-number model tests

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build model_test]
set cases [file join $root tests cases]
source [file join [file dirname [info script]] tally.tcl]
file mkdir $build

# Compile the model with the sequencer and the harness
puts "compiling the model harness"
if {[auto_execok verilator] eq ""} { fail "verilator is not on PATH"; exit 1 }
if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal \
        --top-module model_tb -Mdir [file join $build obj] \
        [file join $root rtl laocalidac_seq.sv] [file join $root rtl laocalidac_model.sv] \
        [file join $root benches model_tb.sv] >& [file join $build verilator.log]} message]} {
    fail "verilator: $message"
    exit 1
}
set harness [file join $build obj Vmodel_tb]

# Write a parameter file from the ideal one with some lines replaced or dropped
proc variant {name changes {drop {}}} {
    set fh [open [file join $::cases model_ideal.txt]]; set lines [split [string trimright [read $fh]] \n]; close $fh
    set out {}
    foreach line $lines {
        set key [join [lrange $line 0 end-1]]
        if {$key in $drop} { continue }
        if {[dict exists $changes $key]} { set line "$key [dict get $changes $key]" }
        lappend out $line
    }
    set path [file join $::build $name.txt]
    set fh [open $path w]; puts $fh [join $out \n]; close $fh
    return $path
}

proc write_codes {name codes} {
    set path [file join $::build $name.codes]
    set fh [open $path w]; puts $fh [join $codes \n]; close $fh
    return $path
}

# Run the harness, return a list of {code ref_cell current}
proc run_model {params codes args} {
    set out [file join $::build out.txt]
    file delete $out
    exec $::harness +params=$params +codes=$codes +out=$out {*}$args >& [file join $::build run.log]
    set fh [open $out]; set text [read $fh]; close $fh
    set points {}
    foreach line [split [string trim $text] \n] {
        lassign $line tag time code ref_cell current
        lappend points [list $code $ref_cell $current]
    }
    return $points
}

proc near {what value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        pass "$what: [format %.6e $value]"
    } else {
        fail "$what: [format %.6e $value], expected [format %.6e $expected]"
    }
}

set all_codes {}
for {set code 0} {$code < 256} {incr code} { lappend all_codes $code }
set all [write_codes all $all_codes]

# Ideal parameters give code x I_REF / 8
puts "ideal parameters"
set points [run_model [file join $cases model_ideal.txt] $all]
if {[llength $points] != 256} { fail "ideal run gave [llength $points] points" }
set worst 0.0
foreach point $points {
    lassign $point code ref_cell current
    set worst [expr {max($worst, abs($current - $code * 0.25e-6))}]
}
near "ideal transfer, worst error from code x 250 nA" $worst 0.0 1e-15
near "ideal code 255" [lindex $points 255 2] 63.75e-6 1e-15
near "ideal code 4, splitter MSB" [lindex $points 4 2] 1e-6 1e-15

# Output slope against the load line
puts "output slope"
set params [variant slope {unit_slope_per_v 0.01 split_slope_per_v 0.01}]
set points [run_model $params $all]
set sum 63.75e-6
near "slope code 255 on the load line" [lindex $points 255 2] \
    [expr {$sum * (1 + 0.01 * (1.8 - 1.2)) / (1 + 10000 * $sum * 0.01)}] 1e-14

# One cell's hold error, with its sign
# Cell 8 calibrates in phase 2, in the bit-reversed order. Point 3 is read in
# phase 3 of the second cycle, after cell 8 has calibrated a second time, and
# cell 8 carries its unit at code 248.
puts "hold error of one cell"
set params [variant hold {{hold_error 8} 0.01}]
set codes [write_codes hold {0 0 0 248}]
set points [run_model $params $codes]
near "cell 8 at +1% adds 20 nA at code 248" [lindex $points 3 2] [expr {31 * 2e-6 + 0.01 * 2e-6}] 1e-14
set params [variant hold_low {{hold_error 8} -0.01}]
set points [run_model $params $codes]
near "cell 8 at -1% takes 20 nA at code 248" [lindex $points 3 2] [expr {31 * 2e-6 - 0.01 * 2e-6}] 1e-14

# Droop of one cell since its sample fell
# Cell 5 samples in phase 20 and its sample falls half a period in; code 48
# is read 0.825 us into phase 15 of the next cycle, 28.325 us later, while
# cell 30 is on refline.
puts "droop of one cell"
set params [variant droop {{droop_per_s 5} 1000}]
set points [run_model $params $all]
lassign [lindex $points 48] code ref_cell current
if {$ref_cell != 30} { fail "code 48 read with cell $ref_cell on refline, not cell 30" }
near "cell 5 drooped 28.325 us at 1000/s" $current [expr {12e-6 - 2e-6 * 1000 * 28.325e-6}] 1e-14

# Splitter weights by bit
puts "splitter weights"
set params [variant weights {{weight 2} 0.25 {weight 0} 0.5}]
set points [run_model $params $all]
near "code 1 takes the bit-0 weight" [lindex $points 1 2] 1e-6 1e-15
near "code 4 takes the bit-2 weight" [lindex $points 4 2] 0.5e-6 1e-15

# Read the start-up wait from the RTL
set fh [open [file join $root rtl laocalidac_seq.sv]]; set text [read $fh]; close $fh
set found [regexp -all -inline {WAIT_CLOCKS\s*=\s*(\d+)} $text]
if {[llength $found] != 2} {
    fail "expected one WAIT_CLOCKS assignment in the RTL"
    exit 1
}
set wait_clocks [lindex $found 1]
puts "start-up wait of the RTL: $wait_clocks clocks"

# Shutdown
# en falls in the period of point 40 and rises before the edge of point 100.
puts "shutdown"
set points [run_model [file join $cases model_ideal.txt] $all +sleep=40 +wake=100]
set worst 0.0
foreach point [lrange $points 40 99] {
    set worst [expr {max($worst, abs([lindex $point 2]))}]
}
near "largest current in shutdown, points 40 to 99" $worst 0.0 0.0
near "code 39 before shutdown" [lindex $points 39 2] [expr {39 * 0.25e-6}] 1e-15
near "code 100 right after wake-up, no cell calibrated" [lindex $points 100 2] 0.0 0.0

# First calibration after start-up and after wake-up, with its sign
# Point 0 and the point that the edge WAIT_CLOCKS + 33 after the last edge in
# shutdown registers fall in phase 0 of the second cycle, so cell 0 is on
# refline and the other 31 cells on the output hold their first calibration.
# 31 phases later every one of them has calibrated again.
puts "first calibration"
set wake 60
set valid [expr {$wake - 1 + $wait_clocks + 33}]
set codes [write_codes first [lrepeat [expr {$valid + 40}] 248]]
foreach {name error} {high 0.01 low -0.01} {
    set points [run_model [variant first_$name [list first_hold_error $error]] $codes +sleep=20 +wake=$wake]
    set first [expr {31 * 2e-6 * (1 + $error)}]
    near "first calibration at $error, code 248 after start-up" [lindex $points 0 2] $first 1e-14
    near "first calibration at $error, code 248 after wake-up" [lindex $points $valid 2] $first 1e-14
    if {[lindex $points $valid 1] != 0} {
        fail "point $valid read with cell [lindex $points $valid 1] on refline, not cell 0"
    }
    near "first calibration at $error, code 248 after the second calibration" \
        [lindex $points [expr {$valid + 31}] 2] 62e-6 1e-14
}

# Slewed ramp toward code 255 from the valid moment
# Point 0 is read after the valid edge. A step lands on an edge whose count
# after the last edge in reset, less the two synchroniser clocks, is a
# multiple of 1, 4 or 16.
puts "slewed ramp"
set ramp_codes [write_codes ramp [lrepeat 300 255]]
foreach {slew divider} {1 1 2 4 3 16} {
    set points [run_model [file join $cases model_ideal.txt] $ramp_codes +slew=$slew]
    set worst 0.0
    set steps 0
    set worst_index 0
    for {set index 0} {$index < 300} {incr index} {
        if {$index > 0 && ($wait_clocks + 33 + $index - 2) % $divider == 0 && $steps < 255} {
            incr steps
        }
        set error [expr {abs([lindex $points $index 2] - $steps * 0.25e-6)}]
        if {$error > $worst} {
            set worst $error
            set worst_index $index
        }
    }
    near "slew $slew, worst error from the ramp of one LSB every $divider clocks (point $worst_index)" $worst 0.0 1e-15
    near "slew $slew, point 0 at the valid moment reads code 0" [lindex $points 0 2] 0.0 0.0
}

# Bad parameter files and code lists must stop the run
puts "bad inputs"
set fh [open [file join $cases model_ideal.txt]]; set text [read $fh]; close $fh
set repeated_first [file join $build repeated_first.txt]
set fh [open $repeated_first w]; puts -nonewline $fh "${text}first_hold_error 0.001\n"; close $fh
foreach {name path} [list \
        "missing weight" [variant missing {} {{weight 1}}] \
        "missing hold error" [variant missing_hold {} {{hold_error 32}}] \
        "missing first-calibration error" [variant missing_first {} {first_hold_error}] \
        "garbled first-calibration error" [variant garbled_first {first_hold_error 0.0l}] \
        "repeated first-calibration error" $repeated_first \
        "garbled value" [variant garbled {load_ohm 1o000}] \
        "unknown key" [file join $cases model_unknown_key.txt] \
        "repeated key" [file join $cases model_repeated_key.txt] \
        "no file" [file join $build absent.txt]] {
    if {[catch {run_model $path $all}]} {
        pass "$name stops the model"
    } else {
        fail "$name did not stop the model"
    }
}
if {[catch {run_model [file join $cases model_ideal.txt] [write_codes bad {0 7 x8}]}]} {
    pass "a garbled code stops the harness"
} else {
    fail "a garbled code did not stop the harness"
}
if {[catch {run_model [file join $cases model_ideal.txt] [write_codes high {0 256}]}]} {
    pass "code 256 stops the harness"
} else {
    fail "code 256 did not stop the harness"
}

puts "test_model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
