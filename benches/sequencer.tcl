#!/usr/bin/env tclsh
# Sequencer benches

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set status 0

# Return the one "NAME = N" line of a log
proc read_count {name output} {
    set counts [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $counts] != 2} {
        return -code error "the testbench printed [expr {[llength $counts] / 2}] $name lines, not one"
    }
    return [lindex $counts 1]
}

# Build the testbench around the model in Verilator
set model_build [file join $folder verilator]
file delete -force $model_build
set sources [list [file join $root rtl laocalidac_seq.sv] [file join $root rtl laocalidac_model.sv] \
                 [file join $root benches sequencer_tb.sv]]
# Loop unrolling is off because the 33-cell loops of the checks, unrolled at
# every inlined call of a task, gave 50 MB of C++. The C++ is compiled at -Og
# as one translation unit without a precompiled header, which costs less CPU
# in a build and its run together than -O0 or -O1.
puts "building the testbench around the model in Verilator"
if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --unroll-count 1 --top-module sequencer_tb {*}$sources \
                -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-Og OPT_SLOW=-Og OPT_GLOBAL=-Og" \
                -Mdir $model_build >& [file join $folder verilator.log]} message]} {
    puts stderr "sequencer: verilator failed, see [file join $folder verilator.log]: $message"
    set status 1
} else {
    puts "running the testbench around the model"
    set params [file join $folder sequencer_params.txt]
    if {[catch {exec [file join $model_build Vsequencer_tb] +params=$params 2>@1} output]} {
        puts $output
        puts stderr "sequencer: the testbench around the model failed"
        set status 1
    } else {
        puts $output
        if {[catch {read_count failures $output} message]} {
            puts stderr "sequencer: $message"
            set status 1
        }
    }

    # Drop the C++ build, which holds about 15 MB of sources and objects
    file delete -force $model_build
}

# Compile and run the reset testbench in Icarus
set image [file join $folder seq_reset.vvp]
puts "compiling the reset testbench"
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl laocalidac_seq.sv] [file join $root tests seq_reset_tb.sv] 2>@1} message]} {
    puts stderr "sequencer: iverilog failed: $message"
    exit 1
}
puts "running the reset testbench"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "sequencer: vvp failed: $output"
    exit 1
}
puts $output
if {[catch {read_count reset_unknowns $output} message]} {
    puts stderr "sequencer: $message"
    exit 1
}

exit $status
