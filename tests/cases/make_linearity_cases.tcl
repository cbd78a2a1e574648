#!/usr/bin/env tclsh
# linearity test inputs
# Writes the linearity_*.txt files and the linearity_bench_* folders beside
# this script. Run it again after any change here, and commit the files with it.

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

# Block results of the model bench, for its parameter derivation
# Sixteen units and eight DC sets, with the bench's own timing: cells
# calibrated one a microsecond from 1 us, the late window from 19 us.
proc cell_results {} {
    set iref 2.01e-6
    set copy 0.001
    set droop 100.0
    set slope 0.002
    set swing 0.25
    set lines [list]
    for {set k 0} {$k < 16} {incr k} {
        set hold [expr {0.002 + ($k % 2 ? 0.001 : -0.001)}]
        set phase [expr {1e-6 + $k * 1e-6}]
        set fall [expr {$phase + 0.5e-6}]
        set held [expr {$iref * (1 + $copy + $hold)}]
        set times [dict create early [expr {$phase + 1.775e-6}] mid 17.39e-6 low1 17.89e-6 \
                       high 18.39e-6 low2 18.89e-6 late 19.39e-6]
        set gains [dict create early 1 mid 1 low1 [expr {1 - $slope * $swing}] \
                       high [expr {1 + $slope * $swing}] low2 [expr {1 - $slope * $swing}] late 1]
        lappend lines [format "mirror_%d = %.10e" $k [expr {($iref * (1 + $copy)) * 1e6 - 2}]]
        lappend lines [format "iref_%d = %.10e" $k [expr {$iref * 1e6 - 2}]]
        foreach window {early late mid low1 high low2} {
            set amps [expr {$held * (1 - $droop * ([dict get $times $window] - $fall)) * [dict get $gains $window]}]
            lappend lines [format "%s_%d = %.10e" $window $k [expr {$amps * 1e6 - 2}]]
        }
    }
    lappend lines "supply_level = 1.8" "load_level = 1.45" "res_current = 3.5e-05"
    return $lines
}

# Four cells calibrated from empty hold capacitors, at -0.3% with +-0.05% alternating
proc first_results {} {
    set iref 2.01e-6
    set copy 0.001
    set droop 100.0
    set lines [list]
    for {set k 0} {$k < 4} {incr k} {
        set first [expr {-0.003 + ($k % 2 ? 0.0005 : -0.0005)}]
        set phase [expr {1e-6 + $k * 1e-6}]
        set held [expr {$iref * (1 + $copy + $first)}]
        set early [expr {$held * (1 - $droop * 1.275e-6)}]
        lappend lines [format "mirror_%d = %.10e" $k [expr {($iref * (1 + $copy)) * 1e6 - 2}]]
        lappend lines [format "iref_%d = %.10e" $k [expr {$iref * 1e6 - 2}]]
        lappend lines [format "early_%d = %.10e" $k [expr {$early * 1e6 - 2}]]
    }
    return $lines
}

proc mirror_results {} {
    set total 2.0e-6
    set lines [list]
    for {set k 0} {$k < 8} {incr k} {
        set sign [expr {$k % 2 ? 1 : -1}]
        foreach bit {2 1 0} nominal {0.5 0.25 0.125} spread {0.002 0.001 0.0005} {
            set weight [expr {$nominal + $sign * $spread}]
            lappend lines [format "b%d_out_%d = %.10e" $bit $k [expr {$weight * $total}]]
            lappend lines [format "b%d_dump_%d = %.10e" $bit $k [expr {(1 - $weight) * $total}]]
            lappend lines [format "b%d_mirror_%d = %.10e" $bit $k [expr {$total * (1.001 + $sign * 0.0005)}]]
            lappend lines [format "b%d_iref_%d = %.10e" $bit $k $total]
        }
        set all [expr {0.875 * $total}]
        lappend lines [format "low_out_%d = %.10e" $k [expr {$all * (1 - 0.004 * 0.25)}]]
        lappend lines [format "high_out_%d = %.10e" $k [expr {$all * (1 + 0.004 * 0.25)}]]
    }
    return $lines
}

# Known results in one folder each, as the bench leaves them
foreach {name cells mirror} [list \
        known [cell_results] [mirror_results] \
        missing_window [lsearch -all -inline -not [cell_results] {late_5 = *}] [mirror_results] \
        garbled_window [lreplace [cell_results] 2 2 "early_0 = 1.0e-2x"] [mirror_results] \
        repeated_window [concat [cell_results] [list [lindex [cell_results] 3]]] [mirror_results] \
        dead_unit [lreplace [cell_results] 3 3 "late_0 = -2"] [mirror_results] \
        missing_set [cell_results] [lsearch -all -inline -not [mirror_results] {*_7 = *}]] {
    file mkdir [file join $here linearity_bench_$name]
    set f [open [file join $here linearity_bench_$name model_cells.txt] w]
    puts $f "# model bench test case $name, written by make_linearity_cases.tcl"
    puts $f [join $cells \n]
    close $f
    set f [open [file join $here linearity_bench_$name model_mirror.txt] w]
    puts $f "# model bench test case $name, written by make_linearity_cases.tcl"
    puts $f [join $mirror \n]
    close $f
    set f [open [file join $here linearity_bench_$name model_first.txt] w]
    puts $f "# model bench test case $name, written by make_linearity_cases.tcl"
    puts $f [join [first_results] \n]
    close $f
    puts "wrote linearity_bench_$name"
}
file mkdir [file join $here linearity_bench_no_mirror]
foreach name {model_cells.txt model_first.txt} {
    file copy -force [file join $here linearity_bench_known $name] [file join $here linearity_bench_no_mirror]
}
puts "wrote linearity_bench_no_mirror"
file mkdir [file join $here linearity_bench_no_first]
foreach name {model_cells.txt model_mirror.txt} {
    file copy -force [file join $here linearity_bench_known $name] [file join $here linearity_bench_no_first]
}
puts "wrote linearity_bench_no_first"
