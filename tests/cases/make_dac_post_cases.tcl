#!/usr/bin/env tclsh
# dac_post test inputs
# Writes the dac_post_*.txt files beside this script. Run it again after any
# change here, and commit the files with it.

set here [file dirname [file normalize [info script]]]

set unit 0.25e-6
set offset 1e-9
set period 1e-6
set t_phase0 19e-6
set first_point 53e-6
set settle_edge 81e-6

proc codes {} {
    set list {0 1 2 3 4 5 6 7 8}
    for {set k 2} {$k <= 31} {incr k} {
        lappend list [expr {8 * $k - 1}] [expr {8 * $k}]
    }
    lappend list 255
    return $list
}

# Current of a code on a ramp with steps added at chosen codes
# extra is a dict of code -> added current in LSB, applied from that code up.
proc ramp {code extra} {
    global unit offset
    set amps [expr {$offset + $code * $unit}]
    dict for {from lsb} $extra {
        if {$code >= $from} {
            set amps [expr {$amps + $lsb * $unit}]
        }
    }
    return $amps
}

proc write_file {name lines} {
    set fh [open [file join $::here $name] w]
    puts $fh "# Written by make_dac_post_cases.tcl, do not edit."
    if {[llength $lines] > 0} {
        puts $fh [join $lines \n]
    }
    close $fh
    puts "wrote $name"
}

# Build a points file
proc points {iref extra startup {reverse 0}} {
    global period t_phase0 first_point settle_edge
    set lines [list "iref_a $iref" "period_s $period" "t_phase0_s $t_phase0" "settle_edge_s $settle_edge"]
    lappend lines [format "startup %.6e 255 %.6e" [expr {$first_point - $period}] $startup]
    set body {}
    set time $first_point
    foreach code [codes] {
        lappend body [format "point %.6e %d %.9e" $time $code [ramp $code $extra]]
        set time [expr {$time + $period}]
    }
    if {$reverse} {
        set body [lreverse $body]
    }
    return [concat $lines $body]
}

# Known ramp: +0.3 LSB at 127->128, +0.1 LSB on code 5 only
set known [points 1.98e-6 {128 0.3 5 0.1 6 -0.1} 62.5e-6]
write_file dac_post_known.txt $known

# Two unequal transitions, both orders, the second file listed backwards
write_file dac_post_order_a.txt [points 2e-6 {64 0.2 192 -0.35} 63.75e-6]
write_file dac_post_order_b.txt [points 2e-6 {64 -0.35 192 0.2} 63.75e-6 1]

# Settling: flat, 20 ns delay, then an exponential with 26 ns time constant
# from 20 LSB below the final value, sampled every 0.1 ns
set lines {}
set final 32e-6
for {set step -500} {$step <= 10000} {incr step} {
    set time [expr {$settle_edge + $step * 1e-10}]
    set after [expr {$step * 1e-10 - 20e-9}]
    if {$step < 0} {
        set amps [expr {$final - 0.25e-6}]
    } elseif {$after < 0} {
        set amps [expr {$final - 20 * $unit}]
    } else {
        set amps [expr {$final - 20 * $unit * exp(-$after / 26e-9)}]
    }
    lappend lines [format "%.10e %.10e" $time $amps]
}
write_file dac_post_settle.txt $lines

# Settling file that keeps ramping to its end
set lines {}
for {set step -100} {$step <= 2000} {incr step} {
    set time [expr {$settle_edge + $step * 1e-9}]
    lappend lines [format "%.10e %.10e" $time [expr {$final + $step * 1e-9}]]
}
write_file dac_post_no_settle.txt $lines

# Broken points files
set broken [lsearch -all -inline -not $known "point * 128 *"]
write_file dac_post_missing_code.txt $broken
write_file dac_post_missing_key.txt [lsearch -all -inline -not $known "period_s *"]
write_file dac_post_garbled.txt [lreplace $known 20 20 "point 6.9e-05 16"]
write_file dac_post_not_number.txt [lreplace $known 0 0 "iref_a 1.98e-6x"]
write_file dac_post_unknown_key.txt [linsert $known 3 "vdd_v 1.8"]
write_file dac_post_bad_code.txt [lreplace $known 20 20 "point 6.9e-05 300 4.0e-06"]
write_file dac_post_startup_code.txt [lreplace $known 4 4 "startup 5.2e-05 254 6.39e-05"]
write_file dac_post_startup_early.txt [lreplace $known 4 4 "startup 5.1e-05 255 6.39e-05"]
write_file dac_post_swapped_sign.txt [lmap line $known {
    if {[regexp {^point (\S+) (\d+) (\S+)$} $line -> time code amps]} {
        format "point %s %s %.9e" $time $code [expr {-$amps}]
    } else {
        set line
    }
}]

# Broken settling files
write_file dac_post_settle_garbled.txt [list "8.1e-05 3.2e-05" "8.11e-05 3.2e-05 1" "8.12e-05 x"]
write_file dac_post_settle_empty.txt {}
