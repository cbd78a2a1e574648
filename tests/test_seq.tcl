#!/usr/bin/env tclsh
# laocalidac_seq tests

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build logic]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set rtl [file join $root rtl laocalidac_seq.sv]
set bench [file join $root tests seq_tb.sv]
set naive [file join $root tests cases seq_naive_sample.sv]
set cosim_deck [file join $root tests cases seq_cosim.cir]
set cosim_subckt [file join $root spice laocalidac_seq.spice]

source [file join [file dirname [info script]] tally.tcl]
set sample_groups {"sample only while clk high" "sample pulses once per cycle in its phase"}
set group_count 10
set run_labels {"code 0" "code 127" "code 128" "code 255" "code sweep"}

# Run a command, keep its output in a log
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        return -code error $message
    }
}

proc have_tool {name} {
    if {[auto_execok $name] eq ""} {
        fail "$name is not on PATH"
        return 0
    }
    return 1
}

# Read the testbench verdicts
# Returns a dict of "label: group" -> PASS or FAIL, or an error when the
# bench ended early or printed a line it should not have.
proc read_verdicts {text} {
    set verdicts [dict create]
    set done 0
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL) ([^:]+): (.+) \((\d+) checks, (\d+) errors\)$} $line -> verdict label group checks errors]} {
            if {$checks == 0} {
                set verdict FAIL
            }
            dict set verdicts "$label: $group" $verdict
        } elseif {$line eq "testbench done"} {
            set done 1
        }
    }
    if {!$done} {
        return -code error "testbench did not finish"
    }
    if {[dict size $verdicts] != $::group_count * [llength $::run_labels]} {
        return -code error "expected [expr {$::group_count * [llength $::run_labels]}] verdicts, got [dict size $verdicts]"
    }
    return $verdicts
}

# Compile and run the testbench on one design
proc simulate {name sources defines} {
    set image [file join $::build $name.vvp]
    set log [file join $::build $name.log]
    file delete -force $image
    if {[catch {run_logged [file join $::build $name.compile.log] iverilog -g2012 -s seq_tb {*}$defines -o $image {*}$sources $::bench} message]} {
        return -code error "iverilog failed for $name: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        set fh [open $log w]; puts $fh $output; close $fh
        return -code error "vvp failed for $name: [lindex [split $output \n] end]"
    }
    set fh [open $log w]; puts $fh $output; close $fh
    return [read_verdicts $output]
}

# Synthesise a design onto sky130_fd_sc_hd
proc synthesise {name sources top} {
    set netlist [file join $::build $name.v]
    file delete -force $netlist
    set reads {}
    foreach source $sources {
        append reads "read_verilog -sv $source; "
    }
    set script "${reads}synth -top $top; dfflibmap -dont_use *lpflow* -liberty $::liberty; abc -dont_use *lpflow* -liberty $::liberty; opt_clean; write_verilog -noattr $netlist"
    set ::env(TMPDIR) /tmp
    if {[catch {run_logged [file join $::build $name.yosys.log] yosys -p $script} message]} {
        return -code error "yosys failed for $name: see [file join $::build $name.yosys.log]"
    }
    set fh [open $netlist]; set text [read $fh]; close $fh
    if {![regexp {sky130_fd_sc_hd__df} $text]} {
        return -code error "netlist $name holds no sky130_fd_sc_hd flip-flop"
    }
    return $netlist
}

# Run the d_cosim subcircuit in ngspice and time its outputs
# Each entry: measure, nominal time in s (clock source edge), window in s.
set cosim_expected {
    bit0_rise     2.5e-6  {1e-9 6e-9}
    out32_rise    2.5e-6  {1e-9 6e-9}
    sample0_fall  18.0e-6 {1e-9 6e-9}
    sample1_rise  18.5e-6 {1e-9 6e-9}
    ref1_rise     18.5e-6 {1e-9 6e-9}
    sample1_fall  19.0e-6 {1e-9 6e-9}
    split32_rise  48.5e-6 {1e-9 6e-9}
    ref32_rise    49.5e-6 {1e-9 6e-9}
    sample32_rise 49.5e-6 {1e-9 6e-9}
    sample1_high  1.62    {-0.005 0.005}
}

proc cosim {} {
    set folder [file join $::build cosim]
    file mkdir $folder
    set image [file join $folder laocalidac_seq.vvp]
    file delete -force $image
    if {[catch {run_logged [file join $folder compile.log] iverilog -g2012 -s laocalidac_seq_cosim -o $image $::rtl} message]} {
        return -code error "iverilog failed for the co-simulation top: $message"
    }

    # Point the subcircuit at this image
    set fh [open $::cosim_subckt]; set text [read $fh]; close $fh
    set target {$ROOT/build/rtl/laocalidac_seq.vvp}
    if {[string first $target $text] < 0} {
        return -code error "$::cosim_subckt does not load $target"
    }
    set fh [open [file join $folder seq_cosim_sub.spice] w]
    puts -nonewline $fh [string map [list $target $image] $text]
    close $fh
    file copy -force $::cosim_deck [file join $folder seq_cosim.cir]
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $fh

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b seq_cosim.cir 2>@1} output]
    cd $here
    set fh [open [file join $folder seq_cosim.log] w]; puts $fh $output; close $fh
    if {$status} {
        return -code error "ngspice failed, see [file join $folder seq_cosim.log]"
    }

    foreach {name nominal window} $::cosim_expected {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
            fail "co-simulation: no value for $name"
            continue
        }
        lassign $window low high
        set offset [expr {$value - $nominal}]
        if {$offset >= $low && $offset <= $high} {
            pass "co-simulation: $name = $value"
        } else {
            fail "co-simulation: $name = $value, expected $nominal + ($low to $high)"
        }
    }
}

# Judge a correct design: every group of every run passes
proc judge_good {name verdicts} {
    dict for {key verdict} $verdicts {
        if {$verdict eq "PASS"} {
            pass "$name $key"
        } else {
            fail "$name $key"
        }
    }
}

# Judge the hazardous design: every run must show the sample fault and nothing else
proc judge_naive {name verdicts} {
    set missed {}
    set wrong {}
    dict for {key verdict} $verdicts {
        set group [lindex [split $key :] 1]
        set group [string trim $group]
        if {$group eq "sample pulses once per cycle in its phase"} {
            if {$verdict ne "FAIL"} { lappend missed $key }
        } elseif {$group ni $::sample_groups && $verdict ne "PASS"} {
            lappend wrong $key
        }
    }
    if {[llength $missed] == 0 && [llength $wrong] == 0} {
        pass "$name: extra sample pulses reported in every run"
    } else {
        fail "$name: glitch not reported in {$missed}, unrelated failures in {$wrong}"
    }
}

file mkdir $build
puts "building in $build"

set tools_ok 1
foreach tool {iverilog vvp yosys ngspice} {
    if {![have_tool $tool]} { set tools_ok 0 }
}
foreach needed [list $rtl $bench $naive $cosim_deck $cosim_subckt $liberty \
                    [file join $cells verilog primitives.v] [file join $cells verilog sky130_fd_sc_hd.v]] {
    if {![file readable $needed]} {
        fail "missing file $needed"
        set tools_ok 0
    }
}

if {$tools_ok} {
    set gate_models [list [file join $cells verilog primitives.v] [file join $cells verilog sky130_fd_sc_hd.v]]
    set gate_defines {-DFUNCTIONAL -DUNIT_DELAY=#1}

    # RTL
    puts "running: RTL testbench"
    if {[catch {simulate rtl [list $rtl] {}} result]} {
        fail "RTL testbench: $result"
    } else {
        judge_good rtl $result
    }

    puts "running: RTL testbench on the hazardous sample decode"
    if {[catch {simulate rtl_naive [list $rtl $naive] {-DDUT=seq_naive_sample}} result]} {
        fail "RTL hazardous decode: $result"
    } else {
        judge_naive "RTL hazardous decode" $result
    }

    # Gate level
    puts "running: synthesis and gate-level testbench"
    if {[catch {
        set netlist [synthesise gate [list $rtl] laocalidac_seq]
        simulate gate [concat $gate_models [list $netlist]] $gate_defines
    } result]} {
        fail "gate-level testbench: $result"
    } else {
        judge_good gate $result
    }

    puts "running: gate-level testbench on the hazardous sample decode"
    if {[catch {
        set netlist [synthesise gate_naive [list $rtl $naive] seq_naive_sample]
        simulate gate_naive [concat $gate_models [list $netlist]] [concat $gate_defines {-DDUT=seq_naive_sample}]
    } result]} {
        fail "gate-level hazardous decode: $result"
    } else {
        judge_naive "gate-level hazardous decode" $result
    }

    puts "running: d_cosim subcircuit in ngspice"
    if {[catch {cosim} result]} {
        fail "co-simulation: $result"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
