#!/usr/bin/env tclsh
# Flow report test cases

package require json

set cases [file dirname [file normalize [info script]]]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    set channel [open [file join $::cases $name] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $name"
}

# Replace one line of a report, refusing a pattern that matches none
proc replace_line {text pattern replacement} {
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern /$pattern/ matched $count lines"
    }
    return $text
}

proc note {source} {
    return "Written by make_flow_cases.tcl from $source\n"
}

# Edit the timing excerpts
set slow [read_case flow_timing_slow.rpt]
set fast [read_case flow_timing_fast.rpt]
set body [join [lrange [split $slow \n] 1 end] \n]
set text [replace_line $body {^worst slack max 14\.121$} "worst slack max 3.250"]
write_case flow_timing_a.rpt [note flow_timing_slow.rpt][replace_line $text {^worst slack min 0\.689$} "worst slack min 0.900"]
set body [join [lrange [split $fast \n] 1 end] \n]
set text [replace_line $body {^worst slack max 18\.021$} "worst slack max 8.500"]
write_case flow_timing_b.rpt [note flow_timing_fast.rpt][replace_line $text {^worst slack min 0\.206$} "worst slack min -0.125"]
write_case flow_timing_inf.rpt [note flow_timing_fast.rpt][replace_line $body {^worst slack max 18\.021$} "worst slack max INF"]
set body [join [lrange [split $slow \n] 1 end] \n]
write_case flow_timing_cut.rpt [note flow_timing_slow.rpt][replace_line $body {^worst slack min 0\.689\n} ""]

# Edit the power excerpt
set power [join [lrange [split [read_case flow_power.rpt] \n] 1 end] \n]
write_case flow_power_units.rpt [note flow_power.rpt][replace_line $power {Power \(Watts\)$} "Power (mW)"]
set cut [replace_line $power {^(Total\s+\S+\s+\S+)\s.*$} {\1}]
write_case flow_power_cut.rpt [note flow_power.rpt][replace_line $cut {^\s+49\.1%.*\n} ""]

# Edit the route metrics
set route [read_case flow_route.json]
set text [replace_line $route {^(  "detailedroute__route__drc_errors"): 0,$} {\1: 3,}]
write_case flow_route_three.json $text
write_case flow_route_no_count.json [replace_line $route {^  "detailedroute__route__drc_errors": 0,\n} ""]
write_case flow_route_cut.json [string range $route 0 [expr {[string length $route] / 2}]]\n
