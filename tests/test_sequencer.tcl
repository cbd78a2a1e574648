#!/usr/bin/env tclsh
# Sequencer bench tests

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build sequencer_test]
set rtl [file join $root rtl laocalidac_seq.sv]
set model [file join $root rtl laocalidac_model.sv]
set bench [file join $root benches sequencer_tb.sv]
set cases [file join $root tests cases]
source [file join [file dirname [info script]] tally.tcl]
file delete -force $build
file mkdir $build

set groups {
    "no unknown output"
    "one role per cell"
    "cell on refline"
    "thermometer and splitter bits"
    "spare stands in"
    "start-up wait"
    "sample only on refline"
    "sample clear of role changes"
    "model current within its INL"
    "shutdown clears every output"
    "clock gated in reset and shutdown"
    "soft start"
    "slewed steps"
}

# Start a command in the background, its output in log and its exit status in log.status
proc start_job {log args} {
    file delete -force $log.status
    set words {}
    foreach word $args {
        lappend words "'[string map {' '\\''} $word]'"
    }
    set quoted "'[string map {' '\\''} $log]'"
    exec sh -c "[join $words] > $quoted 2>&1; echo \$? > $quoted.status" &
}

# Wait for background commands and return their exit statuses
proc wait_jobs {logs} {
    set statuses {}
    foreach log $logs {
        while {![file exists $log.status]} {
            after 500
        }
        set fh [open $log.status]
        set status [string trim [read $fh]]
        close $fh
        while {$status eq ""} {
            after 200
            set fh [open $log.status]
            set status [string trim [read $fh]]
            close $fh
        }
        lappend statuses $status
    }
    return $statuses
}

# Verilator and make options of every bench
# Loop unrolling is off because the 33-cell loops of the checks, unrolled at
# every inlined call of a task, gave 50 MB of C++. The C++ is compiled at -Og
# as one translation unit without a precompiled header, which costs less CPU
# in a build and its run together than -O0 or -O1.
set verilate_options {--cc --exe --main --timing -j 1 -Wno-fatal --unroll-count 1 --top-module sequencer_tb}
set make_options {VM_PARALLEL_BUILDS=0 OPT_FAST=-Og OPT_SLOW=-Og OPT_GLOBAL=-Og}

# Start Verilator on the testbench around the sequencer or a faulty wrapper of it
proc start_verilate {name defines sources {rtl ""}} {
    if {$rtl eq ""} {
        set rtl $::rtl
    }
    set folder [file join $::build $name]
    set log [file join $::build $name.verilator.log]
    start_job $log verilator {*}$::verilate_options {*}$defines $rtl {*}$sources $::model $::bench -Mdir $folder
    return $log
}

# Start make on a verilated bench, with extra make variables
proc start_make {name variables} {
    set log [file join $::build $name.make.log]
    start_job $log make -C [file join $::build $name] -f Vsequencer_tb.mk {*}$::make_options {*}$variables
    return $log
}

# Return the commands that make would run for the given targets of a bench
proc make_plan {name targets} {
    exec make -n --no-print-directory -C [file join $::build $name] -f Vsequencer_tb.mk {*}$::make_options {*}$targets
}

# Wait for one step of every bench and return the benches whose step passed
proc finished {names logs tool} {
    set passed_names {}
    foreach name $names status [wait_jobs $logs] {
        if {$status != 0} {
            fail "$tool failed for $name, see [file join $::build $name.$tool.log]"
        } else {
            lappend passed_names $name
        }
    }
    return $passed_names
}

proc read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Read the group verdicts and the failure count
# Returns a dict with one verdict per group and the key failures, or an error
# when a group or the single count line is missing.
proc read_verdicts {text} {
    set verdicts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL): (.+) \((\d+) checks, (\d+) failed\)$} $line -> verdict group checks errors]} {
            dict set verdicts $group $verdict
        }
    }
    foreach group $::groups {
        if {![dict exists $verdicts $group]} {
            return -code error "no verdict for '$group'"
        }
    }
    set counts [regexp -all -inline -line {^failures = (\d+)$} $text]
    if {[llength $counts] != 2} {
        return -code error "expected one failures line, found [expr {[llength $counts] / 2}]"
    }
    dict set verdicts failures [lindex $counts 1]
    return $verdicts
}

# Compare every group of a bench's output with the groups that must fail
proc judge {name output failing} {
    if {[catch {read_verdicts $output} verdicts]} {
        fail "$name: $verdicts"
        return ""
    }
    foreach group $::groups {
        set expected [expr {$group in $failing ? "FAIL" : "PASS"}]
        set got [dict get $verdicts $group]
        if {$got eq $expected} {
            pass "$name: $group, $got as expected"
        } else {
            fail "$name: $group, $got where $expected was expected"
        }
    }
    set count [dict get $verdicts failures]
    if {($count == 0) == ([llength $failing] == 0)} {
        pass "$name: failures = $count"
    } else {
        fail "$name: failures = $count"
    }
    return $output
}

foreach tool {verilator make iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
        puts "$passed passed, $failed failed"
        exit 1
    }
}

# Copy the sequencer with each patch applied
# Each patch in tests/cases is a deliberate test bug in rtl/laocalidac_seq.sv.
proc patched_rtl {name} {
    set folder [file join $::build $name.rtl]
    file mkdir [file join $folder rtl]
    file copy -force $::rtl [file join $folder rtl]
    if {[catch {
        exec git -C $folder init -q
        exec git -C $folder apply [file join $::cases seq_$name.patch]
    } message]} {
        return -code error "seq_$name.patch does not apply to the sequencer: $message"
    }
    return [file join $folder rtl laocalidac_seq.sv]
}

# Benches: the sequencer, known bad sequencers, and patched copies of the sequencer
set cases_run {
    clean "the sequencer" {} wrapper
    naive_sample "the hazardous sample decode" {"sample only on refline" "sample clear of role changes"
                                                "shutdown clears every output"} wrapper
    swapped_bits "swapped splitter bits" {"thermometer and splitter bits" "model current within its INL"
                                          "slewed steps"} wrapper
    slew_two "a slew that steps by 2 LSB" {"thermometer and splitter bits" "spare stands in"
                                           "model current within its INL" "slewed steps"} patch
    soft_start_early "a soft start that ramps before the valid moment" {"thermometer and splitter bits" "spare stands in"
                                                                       "model current within its INL" "soft start"} patch
    shutdown_held "outputs not released in shutdown" {"shutdown clears every output"} patch
    clock_ungated "a clock gate that is bypassed" {"thermometer and splitter bits" "spare stands in"
                                                   "clock gated in reset and shutdown"} patch
    wake_no_wait "a wake-up without the start-up wait" {"cell on refline" "thermometer and splitter bits" "spare stands in"
                                                        "start-up wait" "sample only on refline" "model current within its INL"
                                                        "clock gated in reset and shutdown" "soft start"} patch
}

# Verilate every bench side by side
set builds {}
set verilate_logs {}
foreach {name what failing kind} $cases_run {
    if {$name eq "clean"} {
        set log [start_verilate clean {} {}]
    } elseif {$kind eq "wrapper"} {
        set log [start_verilate $name [list +define+DUT=seq_$name +define+DUT_CORE=dut.core] \
                     [list [file join $cases seq_$name.sv]]]
    } elseif {[catch {patched_rtl $name} patched]} {
        fail $patched
        continue
    } else {
        set log [start_verilate $name {} {} $patched]
    }
    lappend builds $name
    lappend verilate_logs $log
}
puts "verilating [llength $builds] benches"
flush stdout
set verilated [finished $builds $verilate_logs verilator]

# Compile the Verilator runtime once, in the first bench's folder
# A bench links these objects only when make would compile its own runtime
# with exactly the same commands, and otherwise compiles its own.
set shared {}
set plans [dict create]
if {[llength $verilated] > 0} {
    set host [lindex $verilated 0]
    if {[catch {exec make -s --no-print-directory -C [file join $build $host] -f Vsequencer_tb.mk \
                    --eval {runtime_objects: ; @echo $(VK_GLOBAL_OBJS)} runtime_objects} runtime]} {
        fail "make did not list the Verilator runtime of $host: $runtime"
        set runtime {}
    } elseif {[llength $runtime] == 0} {
        fail "make lists no Verilator runtime for $host"
    }
    if {[llength $runtime] > 0} {
        foreach name $verilated {
            if {![catch {make_plan $name $runtime} plan]} {
                dict set plans $name $plan
            }
        }
        puts "compiling the Verilator runtime ($runtime) in $host"
        flush stdout
        set runtime_log [file join $build runtime.make.log]
        start_job $runtime_log make -C [file join $build $host] -f Vsequencer_tb.mk {*}$make_options {*}$runtime
        if {[wait_jobs [list $runtime_log]] != 0} {
            fail "the Verilator runtime did not compile, see $runtime_log"
        } else {
            set objects {}
            foreach object $runtime {
                lappend objects [file join $build $host $object]
            }
            # Empty the runtime lists so that make compiles nothing of the runtime,
            # and link the shared objects ahead of the model, where make puts its own.
            set shared [list VM_GLOBAL_FAST= VM_GLOBAL_SLOW= "USER_LDFLAGS=[join $objects]"]
        }
    }
}

# Build every bench side by side
set make_logs {}
foreach name $verilated {
    set variables {}
    if {[llength $shared] > 0} {
        if {[dict exists $plans $name] && [dict exists $plans $host]
            && [dict get $plans $name] eq [dict get $plans $host]} {
            set variables $shared
        } else {
            puts "note: $name compiles its own Verilator runtime, because its commands differ"
        }
    }
    lappend make_logs [start_make $name $variables]
}
puts "building [llength $verilated] benches"
flush stdout
set built [finished $verilated $make_logs make]

# Run every built bench side by side, and the clean one once more without its parameter path
set run_logs {}
foreach name $built {
    set log [file join $build $name.log]
    start_job $log [file join $build $name Vsequencer_tb] +params=[file join $build $name.params]
    lappend run_logs $log
}
if {"clean" in $built} {
    set bare_log [file join $build clean_bare.log]
    start_job $bare_log [file join $build clean Vsequencer_tb]
    lappend run_logs $bare_log
}
puts "running [llength $run_logs] benches"
flush stdout
wait_jobs $run_logs

# Judge each bench against the groups that must fail
foreach {name what failing kind} $cases_run {
    if {$name ni $built} {
        continue
    }
    puts "running: testbench on $what"
    set output [read_text [file join $build $name.log]]
    judge $name $output $failing
    if {$name eq "clean"} {

        # The model must match the bench's own sum
        if {[regexp -line {^model: largest difference from the expected current (\S+) LSB$} $output -> difference]
            && [string is double -strict $difference] && $difference < 0.01} {
            pass "clean: model within 0.01 LSB of the expected current ($difference LSB)"
        } else {
            fail "clean: no model difference below 0.01 LSB"
        }

        # A missing parameter path must stop the bench
        set bare [read_text $bare_log]
        set bare_status [string trim [read_text $bare_log.status]]
        if {$bare_status != 0 && ![regexp -line {^failures = } $bare]} {
            pass "clean: stops without +params"
        } else {
            fail "clean: ran without +params"
        }
    }
    file delete -force [file join $build $name]
}

# The command bench must fail when the model is missing
puts "running: command bench without the model"
set tree [file join $build tree]
foreach path {benches/sequencer.tcl benches/sequencer_tb.sv rtl/laocalidac_seq.sv tests/seq_reset_tb.sv} {
    file mkdir [file join $tree [file dirname $path]]
    file copy [file join $root $path] [file join $tree $path]
}
set env(SIGNOFF_DIR) [file join $build tree_run]
if {[catch {exec tclsh [file join $tree benches sequencer.tcl] 2>@1} output]} {
    pass "command bench fails without rtl/laocalidac_model.sv"
} else {
    fail "command bench passed without rtl/laocalidac_model.sv"
}
unset env(SIGNOFF_DIR)

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
