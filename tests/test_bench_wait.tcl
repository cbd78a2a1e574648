#!/usr/bin/env tclsh
# Start-up wait of the wake-up benches

set root [file normalize [file join [file dirname [info script]] ..]]
set rtl [file join $root rtl laocalidac_seq.sv]
set benches [list [file join $root benches cell_wake.spice] [file join $root benches shutdown.spice]]
set twice [file join $root tests cases bench_wait_twice.spice]

source [file join [file dirname [info script]] tally.tcl]

# Read one number from a file by a pattern
# Returns the one match, or an error when there is none or more than one.
proc read_one {path pattern what} {
    if {[catch {open $path} fh]} {
        return -code error "can't read $path"
    }
    set text [read $fh]
    close $fh
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
        return -code error "expected one $what in $path, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

set rtl_pattern {WAIT_CLOCKS\s*=\s*(\d+)}
set bench_pattern {^\.param\s+wait_clocks\s*=\s*(\d+)\s*$}

# Take the wait from the RTL
if {[catch {read_one $rtl $rtl_pattern "WAIT_CLOCKS assignment"} wait_clocks]} {
    fail "start-up wait: $wait_clocks"
    puts "test_bench_wait: $passed passed, $failed failed"
    exit 1
}
pass "start-up wait read from the RTL: $wait_clocks clocks"

# Hold each wake-up bench to it
foreach bench $benches {
    set name [file tail $bench]
    if {[catch {read_one $bench $bench_pattern "wait_clocks parameter"} bench_wait]} {
        fail "$name: $bench_wait"
    } elseif {$bench_wait != $wait_clocks} {
        fail "$name waits $bench_wait clocks, the RTL $wait_clocks"
    } else {
        pass "$name waits the same $bench_wait clocks"
    }
}

# Refuse a bench with two waits and a missing file
if {[catch {read_one $twice $bench_pattern "wait_clocks parameter"} message]} {
    pass "two waits refused: $message"
} else {
    fail "a bench with two waits was read as $message"
}
if {[catch {read_one [file join $root tests cases no_such_bench.spice] $bench_pattern "wait_clocks parameter"} message]} {
    pass "missing bench refused: $message"
} else {
    fail "a missing bench was read as $message"
}

puts "test_bench_wait: $passed passed, $failed failed"
exit [expr {$failed > 0}]
