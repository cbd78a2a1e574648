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

# Build the testbench on the sequencer or on a faulty wrapper of it
# The C++ is compiled without optimisation, which halves the time of a build
# and its run together.
proc build_bench {name defines sources {rtl ""}} {
    if {$rtl eq ""} {
        set rtl $::rtl
    }
    set folder [file join $::build $name]
    set log [file join $::build $name.verilator.log]
    if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --top-module sequencer_tb {*}$defines \
                    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
                    $rtl {*}$sources $::model $::bench -Mdir $folder >& $log} message]} {
        return -code error "verilator failed for $name, see $log"
    }
    return [file join $folder Vsequencer_tb]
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

# Run a bench and compare every group with the groups that must fail
proc judge {name binary failing} {
    set params [file join $::build $name.params]
    catch {exec $binary +params=$params 2>@1} output
    set fh [open [file join $::build $name.log] w]; puts $fh $output; close $fh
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

foreach tool {verilator iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
        puts "$passed passed, $failed failed"
        exit 1
    }
}

# Correct sequencer: no failure, and the model matches the bench's own sum
puts "running: testbench on the sequencer"
if {[catch {build_bench clean {} {}} binary]} {
    fail $binary
} else {
    set output [judge clean $binary {}]
    if {[regexp -line {^model: largest difference from the expected current (\S+) LSB$} $output -> difference]
        && [string is double -strict $difference] && $difference < 0.01} {
        pass "clean: model within 0.01 LSB of the expected current ($difference LSB)"
    } else {
        fail "clean: no model difference below 0.01 LSB"
    }

    # A missing parameter path must stop the bench
    if {[catch {exec $binary 2>@1} output] && ![regexp -line {^failures = } $output]} {
        pass "clean: stops without +params"
    } else {
        fail "clean: ran without +params"
    }
    file delete -force [file dirname $binary]
}

# Run the testbench on known bad sequencers
foreach {name what failing} {
    naive_sample "the hazardous sample decode" {"sample only on refline" "sample clear of role changes"
                                                "shutdown clears every output"}
    swapped_bits "swapped splitter bits" {"thermometer and splitter bits" "model current within its INL"
                                          "slewed steps"}
} {
    puts "running: testbench on $what"
    if {[catch {build_bench $name [list +define+DUT=seq_$name +define+DUT_CORE=dut.core] \
                    [list [file join $cases seq_$name.sv]]} binary]} {
        fail $binary
    } else {
        judge $name $binary $failing
        file delete -force [file dirname $binary]
    }
}

# Run the testbench on patched copies of the sequencer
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

foreach {name what failing} {
    slew_two "a slew that steps by 2 LSB" {"thermometer and splitter bits" "spare stands in"
                                           "model current within its INL" "slewed steps"}
    soft_start_early "a soft start that ramps before the valid moment" {"thermometer and splitter bits" "spare stands in"
                                                                       "model current within its INL" "soft start"}
    shutdown_held "outputs not released in shutdown" {"shutdown clears every output"}
    clock_ungated "a clock gate that is bypassed" {"thermometer and splitter bits" "spare stands in"
                                                   "clock gated in reset and shutdown"}
    wake_no_wait "a wake-up without the start-up wait" {"cell on refline" "thermometer and splitter bits" "spare stands in"
                                                        "start-up wait" "sample only on refline" "model current within its INL"
                                                        "clock gated in reset and shutdown" "soft start"}
} {
    puts "running: testbench on $what"
    if {[catch {
        set patched [patched_rtl $name]
        build_bench $name {} {} $patched
    } binary]} {
        fail $binary
    } else {
        judge $name $binary $failing
        file delete -force [file dirname $binary]
    }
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
