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
set cell_bench [file join $root benches cell.spice]

source [file join [file dirname [info script]] tally.tcl]
set sample_groups {"sample only while clk high" "sample pulses once per cycle in its phase"}
set group_count 11
set run_labels {"code 0" "code 127" "code 128" "code 255" "code sweep"}

# Read the start-up wait from the RTL
# Returns the one WAIT_CLOCKS assignment, or an error when there is none or more than one.
proc read_wait {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set found [regexp -all -inline {WAIT_CLOCKS\s*=\s*(\d+)} $text]
    if {[llength $found] != 2} {
        return -code error "expected one WAIT_CLOCKS assignment in $path, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# Read the wait that the cell bench's stimulus assumes
proc read_bench_wait {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set found [regexp -all -inline -line {^\.param\s+wait_clocks\s*=\s*(\d+)\s*$} $text]
    if {[llength $found] != 2} {
        return -code error "expected one wait_clocks parameter in $path"
    }
    return [lindex $found 1]
}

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
    if {[catch {run_logged [file join $::build $name.compile.log] iverilog -g2012 -s seq_tb -P seq_tb.WAIT_CLOCKS=$::wait_clocks {*}$defines -o $image {*}$sources $::bench} message]} {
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
# The deck releases reset before the clock edge at 2.5 us, so phase 0 starts
# WAIT_CLOCKS edges later. Phase 1 takes cell 16 and phase 16 cell 1, in the
# bit-reversed order. The deck shuts the sequencer down at 58.75 us. The
# gated clock first reaches the registers at the second edge, 3.5 us. Each entry: measure, nominal time in s (clock
# source edge), window in s.
proc cosim_expected {wait} {
    set phase0 [expr {(1.5 + $wait) * 1e-6}]
    set edge {1e-9 6e-9}
    return [list \
        bit0_rise     3.5e-6                        $edge \
        out32_rise    3.5e-6                        $edge \
        sample0_fall  [expr {$phase0 + 0.5e-6}]     $edge \
        sample16_rise [expr {$phase0 + 1.0e-6}]     $edge \
        ref16_rise    [expr {$phase0 + 1.0e-6}]     $edge \
        sample16_fall [expr {$phase0 + 1.5e-6}]     $edge \
        sample1_rise  [expr {$phase0 + 16.0e-6}]    $edge \
        split32_rise  [expr {$phase0 + 31.0e-6}]    $edge \
        ref32_rise    [expr {$phase0 + 32.0e-6}]    $edge \
        sample32_rise [expr {$phase0 + 32.0e-6}]    $edge \
        sample16_high 1.62                          {-0.005 0.005} \
        en_sample0_fall  58.75e-6                   $edge \
        en_ref0_fall     58.75e-6                   $edge \
        en_out1_fall     58.75e-6                   $edge \
        en_split31_fall  58.75e-6                   $edge \
        en_bit0_fall     58.75e-6                   $edge]
}

proc cosim {} {
    set folder [file join $::build cosim]
    file mkdir $folder
    set image [file join $folder laocalidac_seq.vvp]
    file delete -force $image
    if {[catch {run_logged [file join $folder compile.log] iverilog -g2012 -s laocalidac_seq_cosim -o $image $::rtl} message]} {
        return -code error "iverilog failed for the co-simulation top: $message"
    }

    # Check that the subcircuit opens the image from the run folder
    set fh [open $::cosim_subckt]; set text [read $fh]; close $fh
    set target {sim_args=["laocalidac_seq.vvp"]}
    if {[string first $target $text] < 0} {
        return -code error "$::cosim_subckt does not load laocalidac_seq.vvp from its run folder"
    }
    file copy -force $::cosim_subckt [file join $folder seq_cosim_sub.spice]
    # Run the deck long enough for the spare's phase after the wait
    set fh [open $::cosim_deck]; set deck [read $fh]; close $fh
    if {![regexp -line {^tran (\S+) (\S+)u$} $deck line step stop]} {
        return -code error "$::cosim_deck has no 'tran STEP STOPu' line"
    }
    set needed [expr {1.5 + $::wait_clocks + 35}]
    if {$stop < $needed} {
        set deck [string map [list $line "tran $step ${needed}u"] $deck]
    }
    set fh [open [file join $folder seq_cosim.cir] w]; puts -nonewline $fh $deck; close $fh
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

    foreach {name nominal window} [cosim_expected $::wait_clocks] {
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

# Take the wait from the RTL, and hold the cell bench to it
set wait_clocks 0
if {[catch {read_wait $rtl} result]} {
    fail "start-up wait: $result"
    set tools_ok 0
} else {
    set wait_clocks $result
    pass "start-up wait read from the RTL: $wait_clocks clocks"
    if {[catch {read_bench_wait $cell_bench} bench_wait]} {
        fail "cell bench: $bench_wait"
    } elseif {$bench_wait != $wait_clocks} {
        fail "cell bench waits $bench_wait clocks, the RTL $wait_clocks"
    } else {
        pass "cell bench waits the same $bench_wait clocks"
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
