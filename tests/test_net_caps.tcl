#!/usr/bin/env tclsh
# net_caps tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts net_caps.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

source [file join [file dirname [info script]] tally.tcl]

proc case {name} {
    return [file join $::cases net_caps_$name.spice]
}

# Known answer, both nets in either order
foreach order {{refline iout} {iout refline}} {
    puts "known netlist, nets $order"
    lassign [run_script $script [case known] {*}$order] status output
    if {$status != 0} {
        fail "known netlist exited $status: $output"
        continue
    }
    expect_near "known $order" $output refline_wiring_ff 13.0 0.01
    expect_near "known $order" $output iout_wiring_ff 22.5 0.01
    expect_near "known $order" $output refline_capacitors 3 0
}

# Refusals
puts "refusals"
expect_refusal "missing file" "cannot read" [run_script $script [file join $cases net_caps_none.spice] refline]
expect_refusal "garbled value" "not understood" [run_script $script [case garbled] refline]
expect_refusal "absent net" "no capacitor on net" [run_script $script [case known] vcasn]
expect_refusal "no net named" "usage" [run_script $script [case known]]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
