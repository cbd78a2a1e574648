#!/usr/bin/env tclsh
# Crossings reduction tests

set root [file normalize [file join [file dirname [info script]] ..]]
set procedures [file join $root scripts crossings_reduce.tcl]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]

source [file join [file dirname [info script]] tally.tcl]

if {![file readable $procedures]} {
    fail "missing $procedures"
    puts "$passed passed, $failed failed"
    exit 1
}
source $procedures

proc case {name} {
    set path [file join $::cases $name]
    if {![file readable $path]} {
        fail "missing case $name"
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc expect_value {label got expected} {
    if {![string is double -strict $got] || abs($got - $expected) > 1e-9 * max(1.0, abs($expected))} {
        fail "$label: $got, expected $expected"
    } else {
        pass "$label: $got"
    }
}

proc expect_equal {label got expected} {
    if {$got ne $expected} {
        fail "$label: '$got', expected '$expected'"
    } else {
        pass "$label: $got"
    }
}

# Run a command that must raise an error naming the fragment
proc expect_error {label fragment script} {
    puts "running: $label"
    if {![catch {uplevel 1 $script} message]} {
        fail "$label: returned '$message'"
    } elseif {![string match -nocase *$fragment* $message]} {
        fail "$label: error without '$fragment': $message"
    } else {
        pass "$label: refused ($message)"
    }
}

# Mean and sigma on known values
# A mean that summed twice or forgot a term would read 0.2 or 0.133.
expect_value "mean of 0.1, 0.3, -0.1" [mean {0.1 0.3 -0.1}] 0.1
expect_value "mean of one value" [mean {-0.27}] -0.27
expect_value "sigma of 1 to 4" [sigma {1 2 3 4}] 1.2909944487358056
expect_error "mean of nothing" "no values" {mean {}}
expect_error "sigma of one value" "two" {sigma {0.3}}

# Worst in both orders, with its sign and its index
expect_equal "worst of 0.1, 0.4" [worst {0.1 0.4}] {0.4 1}
expect_equal "worst of 0.4, 0.1" [worst {0.4 0.1}] {0.4 0}
expect_equal "worst of -0.5, 0.3" [worst {-0.5 0.3}] {-0.5 0}
expect_equal "worst of 0.3, -0.5" [worst {0.3 -0.5}] {-0.5 1}
expect_equal "worst of 0.2, -0.45, 0.3" [worst {0.2 -0.45 0.3}] {-0.45 1}
expect_error "worst of nothing" "no values" {worst {}}

# Judging against a bound on the magnitude
expect_equal "0.19 within 0.2" [judge 0.19 0.2] met
expect_equal "-0.21 within 0.2" [judge -0.21 0.2] missed
expect_equal "0.4 within 0.2" [judge 0.4 0.2] missed
expect_equal "-0.5 within 0.5" [judge -0.5 0.5] met
expect_error "judging a word" "judge" {judge nan 0.2}

# Summary lines, the seeded line beside the nominal one
set summary [case crossings_summary.txt]
set figures [summary_figures $summary cell ff_hv_cold {hold_error_pct cal_error_pct}]
expect_value "nominal hold error, not the seeded range" [dict get $figures hold_error_pct] 0.0976
expect_value "nominal cal error" [dict get $figures cal_error_pct] 0.10178
set droop {droop_pct droop_signed_pct}
set figures [summary_figures $summary droop ss_lv_hot $droop]
expect_value "signed droop" [dict get $figures droop_signed_pct] -0.0123
expect_value "droop beside a repeated measure" [dict get $figures droop_pct] 0.0123
expect_error "repeated measure asked for" "unparsed figure 'unit_start" {summary_figures $summary droop ss_lv_hot {unit_start}}
expect_error "figure not printed" "no phase_margin_deg" {summary_figures $summary droop ss_lv_hot {phase_margin_deg}}
expect_error "bench not run" "no summary line" {summary_figures $summary loop ss_lv_hot $droop}
expect_error "corner not run" "no summary line" {summary_figures $summary droop ff_hv_cold $droop}
expect_error "missing droop line" "no summary line" {summary_figures [case crossings_summary_missing.txt] droop ss_lv_hot $droop}
expect_error "garbled droop line" "unparsed" {summary_figures [case crossings_summary_garbled.txt] droop ss_lv_hot $droop}
expect_error "repeated droop line" "two summary lines" {summary_figures [case crossings_summary_twice.txt] droop ss_lv_hot $droop}

# Run logs of single seeds
set names {hold_error_pct cal_error_pct first_cal_error_pct mirror_error_pct}
set figures [log_figures [case crossings_run.log] $names known]
expect_value "seed hold error" [dict get $figures hold_error_pct] -0.06695761344
expect_value "seed cal error" [dict get $figures cal_error_pct] -0.2628801059
expect_value "seed mirror error" [dict get $figures mirror_error_pct] -0.1960537654
expect_error "measure not printed" "no iref_avg" {log_figures [case crossings_run.log] {iref_avg} known}
expect_error "missing hold error" "no hold_error_pct" {log_figures [case crossings_run_missing.log] $names missing}
expect_error "garbled hold error" "hold_error_pct is 'nan'" {log_figures [case crossings_run_garbled.log] $names garbled}
expect_error "repeated hold error" "twice" {log_figures [case crossings_run_twice.log] $names twice}

# Lowest iref pin over the seeds, in both orders
puts "running: lowest value"
expect_value "lowest, falling" [lowest {0.7 0.5 0.9}] 0.5
expect_value "lowest, rising" [lowest {0.5 0.9 0.7}] 0.5
expect_value "lowest, below zero" [lowest {0.2 -0.01}] -0.01
expect_error "lowest of nothing" "no values" {lowest {}}
expect_error "lowest of a word" "compare" {lowest {0.6 low}}

# Shutdown run at a crossing
puts "running: shutdown judgement"
expect_equal "shutdown met" [shutdown_misses {noiref_excess_ua -11.7 startup_en_error_pct 0.07}] {}
expect_equal "supply without I_REF above operation" [shutdown_misses {noiref_excess_ua 0.4 startup_en_error_pct 0.07}] {{noiref_excess_ua 0.4}}
expect_equal "code 255 low after en" [shutdown_misses {noiref_excess_ua -1 startup_en_error_pct -2.5}] {{startup_en_error_pct -2.5}}
expect_equal "code 255 high after en" [shutdown_misses {noiref_excess_ua -1 startup_en_error_pct 2.5}] {{startup_en_error_pct 2.5}}
expect_error "shutdown figure missing" "no startup_en_error_pct" {shutdown_misses {noiref_excess_ua -1}}
expect_error "shutdown figure garbled" "can't judge noiref_excess_ua" {shutdown_misses {noiref_excess_ua nan startup_en_error_pct 0}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
