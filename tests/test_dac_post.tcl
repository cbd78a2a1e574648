#!/usr/bin/env tclsh
# dac_post tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches dac_post.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

source [file join [file dirname [info script]] tally.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# Run dac_post, return exit status and all output
proc post {args} {
    return [run_script $::script {*}$args]
}

proc expect_failure {label fragment args} {
    expect_refusal $label $fragment [post {*}$args]
}

if {![file readable $script]} {
    fail "missing $script"
    puts "$passed passed, $failed failed"
    exit 1
}

# Known ramp
# Expected figures, worked by hand from the generator's ramp:
# LSB = 255.3 x 0.25 uA / 255, +0.3 LSB at 127->128, +0.1 LSB on code 5,
# full scale 63.826 uA against 31.875 x 1.98 uA, startup 62.5 uA,
# settling 20 ns + 26 ns x ln(5 uA / 0.5 LSB).
puts "running: known ramp"
lassign [post [case dac_post_known.txt] [case dac_post_settle.txt]] status known
if {$status != 0} {
    fail "known ramp exited $status: $known"
} else {
    pass "known ramp runs"
}
set lsb [expr {255.3 * 0.25e-6 / 255}]
expect_near "known ramp" $known dnl_coarse_lsb [expr {1.3 * 255 / 255.3 - 1}] 1e-4
expect_near "known ramp" $known dnl_fine_lsb [expr {1 - 0.9 * 255 / 255.3}] 1e-4
expect_near "known ramp" $known fullscale_error_pct [expr {100 * (63.826 / (31.875 * 1.98) - 1)}] 1e-3
expect_near "known ramp" $known startup_error_pct [expr {100 * (62.5 / (31.875 * 1.98) - 1)}] 1e-3
expect_near "known ramp" $known settle_ns [expr {20 + 26 * log(5e-6 / (0.5 * $lsb))}] 0.2
expect_near "known ramp" $known lsb_a $lsb 1e-12
expect_line "known ramp" $known {^transition 127->128: dnl \+0\.298\d LSB, phases 5/6, swapped units 20/12$}
expect_line "known ramp" $known {^transition 103->104: dnl -0\.001\d LSB, phases 32/0, swapped units none/0$}
expect_line "known ramp" $known {^transition 231->232: dnl -0\.001\d LSB, phases 31/32, swapped units 31/none$}

# Only the six figures may have the form name = number
set names [lsort [dict keys [figures $known]]]
set wanted [lsort {dnl_coarse_lsb dnl_fine_lsb fullscale_error_pct startup_error_pct settle_ns lsb_a}]
if {$names eq $wanted} {
    pass "known ramp: exactly the six figures are printed as name = number"
} else {
    fail "known ramp: figures printed are {$names}"
}

# Worst transition in both orders
# 63->64 and 191->192 carry +0.2 and -0.35 LSB, then the reverse, and the
# second file lists its points backwards.
set scale [expr {255 / 254.85}]
set large [expr {0.65 * $scale - 1}]
set small [expr {1.2 * $scale - 1}]
foreach {name low high} {dac_post_order_a.txt 191 63 dac_post_order_b.txt 63 191} {
    puts "running: $name"
    lassign [post [case $name] [case dac_post_settle.txt]] status output
    if {$status != 0} {
        fail "$name exited $status: $output"
        continue
    }
    expect_near $name $output dnl_coarse_lsb [expr {abs($large)}] 1e-4
    expect_line $name $output "^worst coarse transition: $low->[expr {$low + 1}] at -0\\.349\\d LSB\$"
    expect_line $name $output "^transition $low->[expr {$low + 1}]: dnl -0\\.349\\d LSB"
    expect_line $name $output "^transition $high->[expr {$high + 1}]: dnl \\+0\\.200\\d LSB"
}

# Inputs that must be refused
puts "running: broken inputs"
set settle [case dac_post_settle.txt]
set known_points [case dac_post_known.txt]
expect_failure "no arguments" usage
expect_failure "missing points file" missing [case dac_post_absent.txt] $settle
expect_failure "missing settle file" missing $known_points [case dac_post_absent.txt]
expect_failure "missing code 128" "lacks codes 128" [case dac_post_missing_code.txt] $settle
expect_failure "missing period_s" "no period_s" [case dac_post_missing_key.txt] $settle
expect_failure "short point line" "expected 3 fields" [case dac_post_garbled.txt] $settle
expect_failure "not a number" "not a number" [case dac_post_not_number.txt] $settle
expect_failure "unknown key" "unknown line" [case dac_post_unknown_key.txt] $settle
expect_failure "code out of range" "not a code" [case dac_post_bad_code.txt] $settle
expect_failure "startup not at 255" "not 255" [case dac_post_startup_code.txt] $settle
expect_failure "startup before a whole cycle" "cycles after phase 0" [case dac_post_startup_early.txt] $settle
expect_failure "currents of the wrong sign" "LSB is not positive" [case dac_post_swapped_sign.txt] $settle
expect_failure "never settles" "does not settle" $known_points [case dac_post_no_settle.txt]
expect_failure "garbled settle file" "expected 2 fields" $known_points [case dac_post_settle_garbled.txt]
expect_failure "empty settle file" "too few" $known_points [case dac_post_settle_empty.txt]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
