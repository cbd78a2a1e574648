#!/usr/bin/env tclsh
# ripple tests

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches ripple.tcl]
set cases [file join $root tests cases]
set build [file join $root build ripple_test]
set tclsh [info nameofexecutable]

source [file join [file dirname [info script]] tally.tcl]

set iref 2e-6
set lsb [expr {$iref / 8}]
set period 1e-6
set step 2e-9
set span [expr {66 * $period}]
set pi [expr {acos(-1)}]

proc case {name} {
    return [file join $::cases ripple_$name.txt]
}

proc run {args} {
    return [run_script $::script {*}$args]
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

# Write a windows file as the bench does, from one current in LSB per code
# Each shape is a lambda of the time from the window start and the clock index.
proc write_windows {name shapes {samples 33001} {shift_sample -1}} {
    set path [file join $::build $name.txt]
    set fh [open $path w]
    puts $fh "# synthetic ripple windows"
    puts $fh "iref_a $::iref"
    puts $fh "period_s $::period"
    set start 59e-6
    foreach {code shape} $shapes {
        puts $fh "window $code $start"
        for {set index 0} {$index < $samples} {incr index} {
            set offset [expr {$index * $::step}]
            set clock [expr {int(floor($offset / $::period + 1e-9))}]
            set level [apply $shape [expr {$offset - $clock * $::period}] $clock $offset]
            set time [expr {$start + $offset + ($index == $shift_sample ? 0.5e-9 : 0)}]
            puts $fh [format " %.12e  %.12e " $time [expr {$level * $::lsb}]]
        }
        set start [expr {$start + 99e-6}]
    }
    close $fh
    return $path
}

# Rectangle of samples from 2 ns to 20 ns after each edge: area 20 ns x height
set pulse {{height into} {expr {$into > 1e-9 && $into < 21e-9 ? $height : 0.0}}}

# Peak of the 1 MHz line of that rectangle, summed over its ten samples
proc pulse_line {height samples} {
    set half [expr {$::pi * $::step / $::period}]
    return [expr {2 * abs($height) * $::step / $::period * abs(sin($samples * $half) / sin($half))}]
}

if {![file readable $script]} {
    fail "missing $script"
    puts "$passed passed, $failed failed"
    exit 1
}
file mkdir $build

# Pure lines at 30.3 kHz and 60.6 kHz
# Code 128 carries 0.3 LSB at 30.3 kHz, code 255 carries 0.1 LSB at 60.6 kHz.
puts "running: pure lines"
set omega [expr {2 * $pi / (33 * $period)}]
set sine [write_windows sine [list \
    128 [list {into clock offset} "expr {128 + 0.3 * sin($omega * \$offset + 0.4)}"] \
    255 [list {into clock offset} "expr {255 + 0.1 * cos(2 * $omega * \$offset)}"]]]
set output [expect_success "pure lines" measure $sine]
expect_near "pure lines" $output ripple_128_line_30k_lsb 0.3 1e-4
expect_near "pure lines" $output ripple_128_line_60k_lsb 0 1e-4
expect_near "pure lines" $output ripple_128_line_1m_lsb 0 1e-4
expect_near "pure lines" $output ripple_255_line_30k_lsb 0 1e-4
expect_near "pure lines" $output ripple_255_line_60k_lsb 0.1 1e-4
expect_near "pure lines" $output ripple_255_line_1m_lsb 0 1e-4
expect_near "pure lines" $output lsb_a $lsb 1e-12

# Late read and clock averages of the sine, worked in closed form
set late {}
set averages {}
for {set clock 0} {$clock < 66} {incr clock} {
    set edge [expr {$clock * $period}]
    foreach {from to list} [list [expr {$edge + 0.7e-6}] [expr {$edge + 0.95e-6}] late $edge [expr {$edge + $period}] averages] {
        lappend $list [expr {128 + 0.3 * (cos($omega * $from + 0.4) - cos($omega * $to + 0.4)) / ($omega * ($to - $from))}]
    }
}
set late_pp [expr {[tcl::mathfunc::max {*}$late] - [tcl::mathfunc::min {*}$late]}]
set average_pp [expr {[tcl::mathfunc::max {*}$averages] - [tcl::mathfunc::min {*}$averages]}]
expect_near "pure lines" $output ripple_128_late_pp_lsb $late_pp 1e-4
expect_near "pure lines" $output ripple_128_average_pp_lsb $average_pp 1e-4

# Clock-periodic glitch
# Code 128 gets +5 LSB for 20 ns (100 LSB ns), code 255 -3 LSB for 20 ns.
puts "running: clock-periodic glitch"
set glitch [write_windows glitch [list \
    128 [list {into clock offset} "expr {128 + \[apply [list $pulse] 5.0 \$into\]}"] \
    255 [list {into clock offset} "expr {255 + \[apply [list $pulse] -3.0 \$into\]}"]]]
set output [expect_success "glitch" measure $glitch]
expect_near "glitch" $output ripple_128_glitch_mean_lsb_ns 100 1e-3
expect_near "glitch" $output ripple_128_glitch_worst_lsb_ns 100 1e-3
expect_near "glitch" $output ripple_255_glitch_mean_lsb_ns -60 1e-3
expect_near "glitch" $output ripple_255_glitch_worst_lsb_ns -60 1e-3
expect_near "glitch" $output ripple_128_line_1m_lsb [pulse_line 5 10] 1e-4
expect_near "glitch" $output ripple_255_line_1m_lsb [pulse_line 3 10] 1e-4
expect_near "glitch" $output ripple_128_line_30k_lsb 0 1e-4
expect_near "glitch" $output ripple_128_late_pp_lsb 0 1e-6
expect_near "glitch" $output ripple_128_average_pp_lsb 0 1e-6

# Step pattern over the calibration cycle
# Phases 0 to 15 read 0.1 LSB high late in the clock; phase 20 adds 0.5 LSB
# from 200 ns to 600 ns, 0.201 LSB on its clock average with the two
# half-step ramps of the grid. Code 255 is flat.
puts "running: step pattern"
set steps [write_windows steps [list \
    128 {{into clock offset} {expr {128 + ($clock % 33 < 16 ? 0.1 : 0.0) + ($clock % 33 == 20 && $into > 199e-9 && $into < 601e-9 ? 0.5 : 0.0)}}} \
    255 {{into clock offset} {expr {255.0}}}]]
set output [expect_success "step pattern" measure $steps]
expect_near "step pattern" $output ripple_128_late_pp_lsb 0.1 1e-4
expect_near "step pattern" $output ripple_128_average_pp_lsb 0.201 3e-4
expect_near "step pattern" $output ripple_128_glitch_mean_lsb_ns 0 1e-3
expect_near "step pattern" $output ripple_255_late_pp_lsb 0 1e-6
expect_near "step pattern" $output ripple_255_average_pp_lsb 0 1e-6
expect_near "step pattern" $output ripple_255_line_30k_lsb 0 1e-6
expect_near "step pattern" $output ripple_255_glitch_worst_lsb_ns 0 1e-6
expect_line "step pattern" $output {^code 128: mean 128\.055 LSB}

# Worst glitch, late and early in the window
# Edges 3 and 40 carry +40 and -60 LSB ns (order a) or -60 and +40 (order b),
# every other edge +10 LSB ns.
puts "running: worst glitch in both orders"
foreach {order early late_edge} {a 2.0 -3.0 b -3.0 2.0} {
    set shape [list {into clock offset} "expr {128 + \[apply [list $pulse] \[expr {\$clock == 3 ? $early : \$clock == 40 ? $late_edge : 0.5}\] \$into\]}"]
    set path [write_windows order_$order [list 128 $shape 255 {{into clock offset} {expr {255.0}}}]]
    set output [expect_success "order $order" measure $path]
    expect_near "order $order" $output ripple_128_glitch_worst_lsb_ns -60 1e-3
    expect_near "order $order" $output ripple_128_glitch_mean_lsb_ns [expr {(64 * 10 + 40 - 60) / 66.0}] 1e-3
    set edge [expr {$order eq "a" ? 40 : 3}]
    expect_line "order $order" $output "^code 128: glitch mean \\+9\\.394 LSB ns, worst -60\\.000 LSB ns at edge $edge \\(phase [expr {$edge % 33}]\\)$"
}

# Table of runs, worst by magnitude in both orders
puts "running: table"
proc write_log {folder run late glitch} {
    file mkdir [file join $folder $run]
    set fh [open [file join $folder $run post.log] w]
    puts $fh "measuring code 128"
    foreach code {128 255} {
        foreach name {late_pp_lsb average_pp_lsb line_30k_lsb line_60k_lsb line_1m_lsb} {
            puts $fh "ripple_${code}_$name = $late"
        }
        puts $fh "ripple_${code}_glitch_mean_lsb_ns = $glitch"
        puts $fh "ripple_${code}_glitch_worst_lsb_ns = $glitch"
    }
    close $fh
}
foreach {order first second} {a {0.1 5} {0.2 -8} b {0.2 -8} {0.1 5}} {
    set folder [file join $build table_$order]
    file delete -force $folder
    write_log $folder fast {*}$first
    write_log $folder tt_sample_1 {*}$second
    write_log $folder tt {*}$first
    set output [expect_success "table $order" table $folder]
    expect_line "table $order" $output {^\| worst \| 128 \| 0\.2000 \| 0\.2000 \| 0\.2000 \| 0\.2000 \| 0\.2000 \| -8\.00 \| -8\.00 \|$}
    set runs [regexp -all -inline -line {^\| (tt|fast|tt seed 1) \| 255 } $output]
    if {[lmap {line run} $runs {set run}] eq {tt fast {tt seed 1}}} {
        pass "table $order: runs in corner order"
    } else {
        fail "table $order: runs listed as {[lmap {line run} $runs {set run}]}"
    }
}
set folder [file join $build table_missing]
file delete -force $folder
write_log $folder tt 0.1 5
file mkdir [file join $folder slow]
expect_failure "table, run without a log" "missing" table $folder
set fh [open [file join $folder slow post.log] w]
puts $fh "ripple_128_late_pp_lsb = 0.1"
close $fh
expect_failure "table, log without every figure" "has no figure ripple_128_average_pp_lsb" table $folder
file mkdir [file join $build table_empty]
expect_failure "table, no runs" "no run folders" table [file join $build table_empty]

# Inputs that must be refused
puts "running: broken inputs"
set flat {{into clock offset} {expr {128.0}}}
set full {{into clock offset} {expr {255.0}}}
expect_failure "no arguments" usage
expect_failure "unknown mode" usage sweep $sine
expect_failure "missing file" missing measure [case absent]
expect_failure "garbled sample" "expected 'TIME CURRENT'" measure [case garbled]
expect_failure "sample of one field" "expected 'TIME CURRENT'" measure [case short_line]
expect_failure "no iref line" "has no iref_a line" measure [case no_iref]
expect_failure "no window at code 255" "has no window at code 255" measure [case no_window]
expect_failure "window of a few samples" "too short" measure [case short]
expect_failure "window of 65 clocks" "too short" measure [write_windows short_clock [list 128 $flat 255 $full] 32501]
expect_failure "window of 67 clocks" "not the 66 clocks" measure [write_windows long_clock [list 128 $flat 255 $full] 33501]
expect_failure "sample off the grid" "off the" measure [write_windows off_grid [list 128 $flat 255 $full] 33001 1200]
expect_failure "currents of the wrong sign" "does not hold code 128" measure \
    [write_windows swapped_sign [list 128 {{into clock offset} {expr {-128.0}}} 255 $full]]
expect_failure "windows swapped" "does not hold code 128" measure [write_windows swapped_codes [list 128 $full 255 $flat]]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
