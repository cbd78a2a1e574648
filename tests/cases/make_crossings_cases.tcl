#!/usr/bin/env tclsh
# Crossings test cases

set cases [file dirname [file normalize [info script]]]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name source text} {
    set channel [open [file join $::cases $name] w]
    puts $channel "Written by make_crossings_cases.tcl from $source"
    puts -nonewline $channel $text
    close $channel
    puts "wrote $name"
}

# Replace one line, refusing a pattern that matches none
proc replace_line {text pattern replacement} {
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern /$pattern/ matched $count lines"
    }
    return $text
}

# Derive the bad summaries from the known one
set summary [read_case crossings_summary.txt]
set droop [lindex [regexp -inline -line {^droop .*$} $summary] 0]
write_case crossings_summary_garbled.txt crossings_summary.txt \
    [replace_line $summary {droop_signed_pct=-0\.0123} {droop_signed_pct=-0.01x3}]
write_case crossings_summary_missing.txt crossings_summary.txt [replace_line $summary {^droop .*\n} {}]
write_case crossings_summary_twice.txt crossings_summary.txt "$summary$droop\n"

# Derive the bad run logs from the known one
set log [read_case crossings_run.log]
write_case crossings_run_missing.log crossings_run.log [replace_line $log {^hold_error_pct = .*\n} {}]
write_case crossings_run_garbled.log crossings_run.log [replace_line $log {^hold_error_pct = .*$} {hold_error_pct = nan}]
write_case crossings_run_twice.log crossings_run.log "${log}hold_error_pct = 1.2e-01\n"
