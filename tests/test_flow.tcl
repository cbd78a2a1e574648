#!/usr/bin/env tclsh
# Flow report reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches flow.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

source [file join [file dirname [info script]] tally.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Read reports through the bench, return exit status and all output
proc read_reports {args} {
    return [run_script $::script --read {*}$args]
}

proc expect_figures {label output expected} {
    set values [figures $output]
    if {[lsort [dict keys $values]] ne [lsort [dict keys $expected]]} {
        fail "$label: figures printed are {[dict keys $values]}"
        return
    }
    dict for {name value} $expected {
        set got [dict get $values $name]
        if {![string is double -strict $got] || abs($got - $value) > 1e-9 * max(1.0, abs($value))} {
            fail "$label: $name = $got, expected $value"
        } else {
            pass "$label: $name = $got"
        }
    }
}

proc expect_success {label expected args} {
    puts "running: $label"
    lassign [read_reports {*}$args] status output
    if {$status != 0} {
        fail "$label: exited $status: $output"
        return
    }
    expect_figures $label $output $expected
}

proc expect_failure {label fragment args} {
    puts "running: $label"
    lassign [read_reports {*}$args] status output
    if {$status == 0} {
        fail "$label: exited 0"
    } elseif {![string match -nocase *$fragment* $output] || ![regexp -line {^flow: } $output]} {
        fail "$label: exited $status without '$fragment' in: $output"
    } else {
        regexp -line {^flow: .*$} $output reason
        pass "$label: refused ($reason)"
    }
}

if {![file readable $script]} {
    fail "missing $script"
    puts "$passed passed, $failed failed"
    exit 1
}

set slow [case flow_timing_slow.rpt]
set fast [case flow_timing_fast.rpt]
set power [case flow_power.rpt]
set route [case flow_route.json]

# Known run
# Setup is worst at slow (14.121 ns) and hold at fast (0.206 ns). The power
# report's total of 2.5236e-05 W is 25.24 uW.
set known {setup_slack_ns 14.121 hold_slack_ns 0.206 route_violations 0 area_um2 7088.0 power_uw 25.24}
expect_success "known run" $known $slow $fast $power $route

# Worst slack in both orders
# Report a has the worse setup, report b a negative hold slack.
set worst {setup_slack_ns 3.250 hold_slack_ns -0.125 route_violations 0 area_um2 7088.0 power_uw 25.24}
set first [case flow_timing_a.rpt]
set second [case flow_timing_b.rpt]
expect_success "order a, b" $worst $first $second $power $route
expect_success "order b, a" $worst $second $first $power $route

# Final count, not an iteration's
set three {setup_slack_ns 14.121 hold_slack_ns 0.206 route_violations 3 area_um2 7088.0 power_uw 25.24}
expect_success "three violations" $three $slow $fast $power [case flow_route_three.json]

# Inputs that must be refused
set absent [case flow_absent.rpt]
expect_failure "no reports" usage
expect_failure "missing timing report" missing $slow $absent $power $route
expect_failure "missing power report" missing $slow $fast $absent $route
expect_failure "missing route metrics" missing $slow $fast $power $absent
expect_failure "untimed corner" "not a number" $slow [case flow_timing_inf.rpt] $power $route
expect_failure "cut timing report" "worst hold slack" [case flow_timing_cut.rpt] $fast $power $route
expect_failure "cut power report" "total power" $slow $fast [case flow_power_cut.rpt] $route
expect_failure "power in other units" "watts" $slow $fast [case flow_power_units.rpt] $route
expect_failure "cut route metrics" "not JSON" $slow $fast $power [case flow_route_cut.json]
expect_failure "route metrics without the count" "no detailedroute__route__drc_errors" $slow $fast $power [case flow_route_no_count.json]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
