#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow

package require json
fconfigure stdout -buffering line

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set design_config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Return the single value that a pattern captures in a report
proc single_match {text pattern what path} {
    set matches [regexp -all -inline -line -- $pattern $text]
    set count [expr {[llength $matches] / 2}]
    if {$count != 1} {
        error "$path holds $count lines of $what, expected one"
    }
    return [lindex $matches 1]
}

# Tcl reads Inf and NaN as doubles, so the form of the number is checked
proc check_number {value what path} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "$what in $path is '$value', not a number"
    }
    return $value
}

# Read the worst setup and hold slack of one corner
# A slack of INF means that no path was timed, which is refused.
proc read_timing {path} {
    set text [read_text $path]
    set setup [single_match $text {^worst slack max (\S+)$} "worst setup slack" $path]
    set hold [single_match $text {^worst slack min (\S+)$} "worst hold slack" $path]
    return [dict create \
        setup [check_number $setup "worst setup slack" $path] \
        hold [check_number $hold "worst hold slack" $path]]
}

# Read cell area and total power at the typical corner
proc read_power {path} {
    set text [read_text $path]
    set area [check_number [single_match $text {^Design area (\S+) um\^2 } "design area" $path] "design area" $path]
    if {$area <= 0} {
        error "design area in $path is $area um^2"
    }
    single_match $text {^\s+Power\s+Power\s+Power\s+(Power) \(Watts\)$} "power units in watts" $path
    set total [single_match $text {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$} "total power" $path]
    set total [check_number $total "total power" $path]
    if {$total <= 0} {
        error "total power in $path is $total W"
    }
    return [dict create area_um2 $area power_uw [expr {$total * 1e6}]]
}

# Read the violations left by detailed routing
proc read_route {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path is not JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$path has no $key"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "$key in $path is '$count'"
    }
    return $count
}

# Print the figures from the reports of a run
proc report_figures {timing_reports power_report route_report} {
    set setup {}
    set hold {}
    foreach path $timing_reports {
        set slacks [read_timing $path]
        puts [format "%s: worst setup slack %.3f ns, worst hold slack %.3f ns" \
            [file tail $path] [dict get $slacks setup] [dict get $slacks hold]]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }
    if {[llength $setup] == 0} {
        error "no timing report"
    }
    set power [read_power $power_report]
    set violations [read_route $route_report]

    puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
    puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
    puts "route_violations = $violations"
    puts [format "area_um2 = %.1f" [dict get $power area_um2]]
    puts [format "power_uw = %.2f" [dict get $power power_uw]]
}

# Run the flow's Makefile from the work folder, its output into a log
# The flow's tools write some scratch files into the current folder, so make
# must not run in FLOW_HOME.
proc run_make {work log args} {
    set here [pwd]
    cd $work
    set failed [catch {exec make -f [file join $::flow_home Makefile] FLOW_HOME=$::flow_home \
        DESIGN_CONFIG=$::design_config WORK_HOME=$work {*}$args >& $log}]
    cd $here
    if {$failed} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-20 end]
        fail "make failed, last lines of $log:\n[join $tail \n]"
    }
}

# Ask the flow for one of its variables
proc flow_variable {name} {
    if {[catch {exec make -s --no-print-directory -f [file join $::flow_home Makefile] FLOW_HOME=$::flow_home \
            DESIGN_CONFIG=$::design_config print-$name 2>@1} output]} {
        fail "cannot read $name from the flow: $output"
    }
    if {![regexp -line "^$name: (.*)$" $output -> value] || [string trim $value] eq ""} {
        fail "the flow prints no $name"
    }
    return [string trim $value]
}

# Time the routed block with one corner's Liberty
proc run_openroad {script liberty results report} {
    set ::env(TIMING_LIBERTY) $liberty
    set ::env(TIMING_RESULTS) $results
    set ::env(TIMING_SDC) $::sdc
    if {[catch {exec openroad -no_init -threads 1 -exit $script >& $report}]} {
        fail "openroad failed on [file tail $script], see $report"
    }
}

# Read the reports of an earlier run
if {[lindex $argv 0] eq "--read"} {
    if {[llength $argv] < 4} {
        fail "usage: flow.tcl --read TIMING_REPORT... POWER_REPORT ROUTE_METRICS"
    }
    if {[catch {report_figures [lrange $argv 1 end-2] [lindex $argv end-1] [lindex $argv end]} message]} {
        fail $message
    }
    exit 0
}
if {[llength $argv] != 0} {
    fail "usage: flow.tcl \[--read TIMING_REPORT... POWER_REPORT ROUTE_METRICS\]"
}

# Check the tools and the flow
foreach tool {make openroad yosys klayout python3} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![file isdirectory [file join $flow_home platforms sky130hd]]} {
    fail "no sky130hd platform under FLOW_HOME ($flow_home)"
}

# Start in an empty work folder
set folder [file normalize [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]]
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

# Keep the flow's screenshots from writing outside the work folder
set ::env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $::env(XDG_RUNTIME_DIR)
file attributes $::env(XDG_RUNTIME_DIR) -permissions 0700

# Run the flow on one core
# The tools are taken from PATH, because the flow looks for its own build
# next to FLOW_HOME.
set start [clock seconds]
puts "running the stock flow in $work"
run_make $work [file join $folder flow.log] NUM_CORES=1 \
    OPENROAD_EXE=[lindex [auto_execok openroad] 0] YOSYS_EXE=[lindex [auto_execok yosys] 0]
puts "flow finished in [expr {[clock seconds] - $start}] s"

set results [file join $work results sky130hd laocalidac_seq base]
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# Time the routed block at each corner alone
set timing_reports {}
foreach corner {slow fast} {
    set liberty [flow_variable [string toupper $corner]_LIB_FILES]
    set report [file join $folder timing_$corner.rpt]
    puts "timing the $corner corner ([file tail $liberty])"
    run_openroad [file join $root flow timing.tcl] $liberty $results $report
    lappend timing_reports $report
}

# Estimate area and power at the typical corner
set power_report [file join $folder power_typical.rpt]
puts "estimating power at the typical corner"
run_openroad [file join $root flow power.tcl] [flow_variable LIB_FILES] $results $power_report

# Print the figures
set route_metrics [file join $work logs sky130hd laocalidac_seq base 5_2_route.json]
if {[catch {report_figures $timing_reports $power_report $route_metrics} message]} {
    fail $message
}
puts "flow bench finished in [expr {[clock seconds] - $start}] s"
