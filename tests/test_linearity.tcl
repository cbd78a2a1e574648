#!/usr/bin/env tclsh
# linearity tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches linearity.tcl]
set bench [file join $root benches model.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

source [file join [file dirname [info script]] tally.tcl]

proc case {name} {
    return [file join $::cases linearity_$name.txt]
}

# Run linearity.tcl, return exit status and all output
proc run {args} {
    return [run_script $::script {*}$args]
}

proc expect_figures {label output wanted} {
    set names [lsort [dict keys [figures $output]]]
    if {$names eq [lsort $wanted]} {
        pass "$label: figures are exactly {$names}"
    } else {
        fail "$label: figures printed are {$names}, expected {[lsort $wanted]}"
    }
}

proc expect_success {label args} {
    lassign [run {*}$args] status output
    if {$status != 0} {
        fail "$label exited $status: $output"
    } else {
        pass "$label runs"
    }
    return $output
}

proc expect_failure {label fragment args} {
    expect_refusal $label $fragment [run {*}$args]
}

if {![file readable $script]} {
    fail "missing $script"
    puts "$passed passed, $failed failed"
    exit 1
}

# All codes, worst step late and early
# Steps into codes 3, 16 and 128 carry +0.1, +0.25 and -0.35 LSB (order a)
# or +0.1, -0.35 and +0.25 LSB (order b), on a 0.25 uA LSB; the extras add
# up to zero, so INL is their running sum.
puts "running: all codes"
set order_a [expect_success "order a" all [case order_a]]
expect_near "order a" $order_a dnl_lsb 0.35 1e-4
expect_near "order a" $order_a inl_lsb 0.35 1e-4
expect_near "order a" $order_a lsb_a 0.25e-6 1e-12
expect_line "order a" $order_a {^worst DNL at step 127->128: -0\.3500 LSB$}
expect_line "order a" $order_a {^worst INL at code \d+: \+0\.3500 LSB$}
expect_figures "order a" $order_a {lsb_a inl_lsb dnl_lsb}

set order_b [expect_success "order b" all [case order_b]]
expect_near "order b" $order_b dnl_lsb 0.35 1e-4
expect_near "order b" $order_b inl_lsb 0.25 1e-4
expect_line "order b" $order_b {^worst DNL at step 15->16: -0\.3500 LSB$}
expect_line "order b" $order_b {^worst INL at code \d+: -0\.2500 LSB$}

set reversed [expect_success "order a listed backwards" all [case reversed]]
expect_near "order a listed backwards" $reversed dnl_lsb 0.35 1e-4
expect_line "order a listed backwards" $reversed {^worst DNL at step 127->128: -0\.3500 LSB$}

# Coarse transitions of the same ramps and of a whole-DAC code list
puts "running: coarse transitions"
set coarse_a [expect_success "coarse, order a" coarse [case order_a]]
expect_near "coarse, order a" $coarse_a dnl_coarse_lsb 0.35 1e-4
expect_line "coarse, order a" $coarse_a {^transition 15->16: dnl \+0\.2500 LSB$}
expect_line "coarse, order a" $coarse_a {^transition 127->128: dnl -0\.3500 LSB$}
expect_line "coarse, order a" $coarse_a {^transition 7->8: dnl [+-]0\.0000 LSB$}
expect_figures "coarse, order a" $coarse_a {dnl_coarse_lsb}
set coarse_b [expect_success "coarse, order b" coarse [case order_b]]
expect_near "coarse, order b" $coarse_b dnl_coarse_lsb 0.35 1e-4
expect_line "coarse, order b" $coarse_b {^transition 15->16: dnl -0\.3500 LSB$}
set transistors [expect_success "coarse, whole-DAC code list" coarse [case transistors_a]]
expect_near "coarse, whole-DAC code list" $transistors dnl_coarse_lsb 0.30 1e-4

# Agreement, largest difference late and early
# Against order a, transistors a differ by +0.20 at 16 and -0.05 at 128,
# transistors b by +0.05 at 16 and -0.30 at 128.
puts "running: agreement"
set agree_a [expect_success "agree a" agree [case order_a] [case transistors_a]]
expect_near "agree a" $agree_a dnl_agree_lsb 0.20 1e-4
expect_line "agree a" $agree_a {^transition 15->16: model \+0\.2500 LSB, transistors \+0\.0500 LSB, difference \+0\.2000 LSB$}
expect_figures "agree a" $agree_a {dnl_agree_lsb}
set agree_b [expect_success "agree b" agree [case order_a] [case transistors_b]]
expect_near "agree b" $agree_b dnl_agree_lsb 0.30 1e-4
expect_line "agree b" $agree_b {^transition 127->128: model -0\.3500 LSB, transistors -0\.0500 LSB, difference -0\.3000 LSB$}

# Inputs that must be refused
puts "running: broken inputs"
expect_failure "no arguments" usage
expect_failure "unknown mode" usage sweep [case order_a]
expect_failure "missing file" missing all [case absent]
expect_failure "empty file" "lacks codes" all [case empty]
expect_failure "missing code 77" "lacks codes 77" all [case missing_code]
expect_failure "missing code 128, coarse" "lacks codes 128" coarse [case missing_coarse]
expect_failure "missing code 128, agreement" "lacks codes 128" agree [case order_a] [case missing_coarse]
expect_failure "only coarse codes for all codes" "lacks codes" all [case transistors_a]
expect_failure "repeated code" "given twice" all [case repeated]
expect_failure "not a number" "not a number" all [case not_number]
expect_failure "three fields" "expected CODE CURRENT" all [case three_fields]
expect_failure "code out of range" "not a code" all [case bad_code]
expect_failure "currents of the wrong sign" "LSB is not positive" all [case swapped_sign]

# Model bench parameters from known block results
# The cases hold 16 units at +0.1% copy error, 0.2% mean hold error with
# +-0.1% alternating, 100 /s droop and 0.2%/V slope, and 8 DC sets with
# weights 0.5, 0.25 and 0.125 (+-0.002, 0.001, 0.0005 alternating), a 0.4%/V
# split slope and +-0.05% on the copy error, on a 10 kOhm load, and four
# cells calibrated from empty at -0.3% with +-0.05% alternating.
proc derive {name parameter_file} {
    set status 0
    if {[catch {exec $::tclsh $::bench derive [file join $::cases linearity_bench_$name] 1.8 8 $parameter_file 2>@1} output options]} {
        set status [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    return [list $status $output]
}

puts "running: model bench parameters"
close [file tempfile parameter_file]
lassign [derive known $parameter_file] status known
if {$status != 0} {
    fail "known block results exited $status: $known"
} else {
    pass "known block results run"
}
set sample_sigma [expr {sqrt(8.0 / 7)}]
foreach {name expected tolerance} [list load_ohm 10000 0.01 iref_ua 2.01 1e-5 read_v 1.45 1e-6 \
        copy_error_pct 0.1 1e-4 copy_sigma_pct [expr {0.05 * $sample_sigma}] 1e-4 \
        hold_error_pct 0.2 1e-4 hold_sigma_pct [expr {0.1 * sqrt(16.0 / 15)}] 1e-4 \
        first_hold_error_pct -0.3 1e-4 first_hold_sigma_pct [expr {0.05 * sqrt(4.0 / 3)}] 1e-4 \
        droop_cycle_pct 0.33 1e-3 droop_cycle_sigma_pct 0 1e-4 \
        unit_slope_pct_per_v 0.2 1e-3 split_slope_pct_per_v 0.4 1e-4 \
        weight_b2 0.5 1e-5 weight_b1 0.25 1e-5 weight_b0 0.125 1e-5 \
        weight_b2_sigma_pct [expr {0.2 * $sample_sigma}] 1e-4 weight_b0_sigma_pct [expr {0.05 * $sample_sigma}] 1e-4] {
    expect_near "known block results" $known $name $expected $tolerance
}

# Parameter file written from the same results
set fh [open $parameter_file]
set text [read $fh]
close $fh
file delete $parameter_file
set counts [dict create]
set written [dict create]
foreach line [split $text \n] {
    set fields [regexp -inline -all {\S+} $line]
    if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
        continue
    }
    dict incr counts [lindex $fields 0]
    dict set written [join [lrange $fields 0 end-1]] [lindex $fields end]
}
foreach {key count} {vdd_v 1 load_ohm 1 i_ref_a 1 copy_error 1 read_v 1 unit_slope_per_v 1 split_slope_per_v 1 \
                         first_hold_error 1 hold_error 33 droop_per_s 33 weight 3} {
    if {![dict exists $counts $key] || [dict get $counts $key] != $count} {
        fail "parameter file: [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}] $key lines, expected $count"
    } else {
        pass "parameter file: $count $key lines"
    }
}
if {[dict size $counts] == 11} {
    pass "parameter file: no other keys"
} else {
    fail "parameter file: keys are {[dict keys $counts]}"
}
foreach {key expected tolerance} {load_ohm 10000 0.01 i_ref_a 2.01e-6 1e-12 copy_error 0.001 1e-7 read_v 1.45 1e-9 \
                                      {hold_error 0} 0.002 1e-7 {hold_error 32} 0.002 1e-7 {droop_per_s 16} 100 0.1 \
                                      first_hold_error -0.003 1e-7 \
                                      {weight 2} 0.5 1e-7 {weight 1} 0.25 1e-7 {weight 0} 0.125 1e-7 \
                                      unit_slope_per_v 0.002 2e-6 split_slope_per_v 0.004 1e-7} {
    if {![dict exists $written $key]} {
        fail "parameter file: no $key"
    } elseif {abs([dict get $written $key] - $expected) > $tolerance} {
        fail "parameter file: $key [dict get $written $key], expected $expected +- $tolerance"
    } else {
        pass "parameter file: $key [dict get $written $key]"
    }
}

# Block results that must be refused
foreach {name fragment} {missing_window "has no late_5" garbled_window "is not 'name = number'"
                         repeated_window "given twice" dead_unit "not near the reference"
                         missing_set "has no b2_out_7" no_mirror "model_mirror.txt was not written"
                         no_first "model_first.txt was not written"} {
    close [file tempfile parameter_file]
    lassign [derive $name $parameter_file] status output
    file delete $parameter_file
    if {$status == 0} {
        fail "block results $name: exited 0"
    } elseif {![string match *$fragment* $output]} {
        fail "block results $name: exited $status without '$fragment' in: $output"
    } else {
        pass "block results $name: refused ([lindex [split [string trim $output] \n] 0])"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
