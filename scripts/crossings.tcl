#!/usr/bin/env tclsh
# Corner crossings of laocalidac

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build crossings]
set config [file join $folder laocalidac_crossings.toml]
set samples 20

# Crossings: name, process, vdd, temp, res and cap
set crossings {
    slow_hv     ss 1.98 -40  high  "slow and cold at 1.98 V"
    fast_lv     ff 1.62 105  low   "fast and hot at 1.62 V"
    slow_rc_low ss 1.62 -40  low   "ss transistors, low res and cap"
    fast_rc_hi  ff 1.98 105  high  "ff transistors, high res and cap"
}

# Benches run at each crossing, seeded or nominal
set bench_runs {
    cell      seeded {slow_hv fast_lv slow_rc_low fast_rc_hi}
    droop     nominal {slow_hv fast_lv slow_rc_low fast_rc_hi}
    loop      nominal {slow_hv fast_lv slow_rc_low fast_rc_hi}
    iref_loop nominal {slow_hv fast_lv slow_rc_low fast_rc_hi}
    dac       nominal {fast_lv}
}

# Figures in the table: bench, figure, how it is reduced over the seeds
set columns {
    cell      cal_error_pct       worst
    cell      first_cal_error_pct worst
    cell      mirror_error_pct    sigma
    droop     droop_pct           value
    loop      phase_margin_deg    value
    iref_loop phase_margin_deg    value
    dac       dnl_coarse_lsb      value
    dac       fullscale_error_pct value
    dac       startup_error_pct   value
    dac       settle_ns           value
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

# Write the configuration, kept out of signoff/ so that CI doesn't run it
file mkdir $folder
set fh [open $config w]
puts $fh "# Corner crossings, written by scripts/crossings.tcl"
puts $fh "include = \"signoff/laocalidac.toml\""
foreach {name process vdd temp passives about} $crossings {
    puts $fh "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    puts $fh "res = \"$passives\"\ncap = \"$passives\""
}
close $fh

# Read one bench line into a dict: nominal values, or lo, hi and sigma of the seeds
proc parse_run {text bench corner} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner mismatch: (.*)\$" $line -> body]} {
            foreach item [regexp -all -inline {[A-Za-z0-9_]+=[^,]+} $body] {
                # A figure equal in every sample prints as one value
                if {[regexp {^(\w+)=([-+0-9.eE]+)$} $item -> name low]} {
                    set high $low
                    set sigma 0
                } elseif {![regexp {^(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)$} $item -> name low high sigma]} {
                    fail "unparsed seeded figure '$item' of $bench at $corner"
                }
                dict set figures $name [list $low $high $sigma]
            }
        } elseif {[regexp "^$bench $corner: (.*)\$" $line -> body]} {
            foreach item [regexp -all -inline {[A-Za-z0-9_]+=[^,]+} $body] {
                if {![regexp {^(\w+)=(\S+)$} $item -> name value]} {
                    fail "unparsed figure '$item' of $bench at $corner"
                }
                if {![dict exists $figures $name]} {
                    dict set figures $name $value
                }
            }
        }
    }
    return $figures
}

# Run every bench at its crossings
set results [dict create]
foreach {bench kind corners} $bench_runs {
    foreach corner $corners {
        set flags [expr {$kind eq "seeded" ? [list --samples $::samples] : [list --samples 0]}]
        puts "running $bench at $corner ($kind)"
        if {[catch {exec signoff sim $config $bench --corner $corner {*}$flags 2>@1} text]} {
            set log [file join $folder $bench.$corner.log]
            set fh [open $log w]; puts $fh $text; close $fh
            fail "$bench at $corner did not run, see $log"
        }
        set fh [open [file join $folder $bench.$corner.log] w]; puts $fh $text; close $fh
        dict set results $bench $corner [parse_run $text $bench $corner]
    }
}

# Reduce one figure: worst is the largest magnitude, signed
proc reduce {entry how} {
    switch $how {
        worst {
            if {[llength $entry] != 3} { return -code error "no seeds" }
            lassign $entry low high
            return [expr {abs($low) > abs($high) ? $low : $high}]
        }
        sigma {
            if {[llength $entry] != 3} { return -code error "no seeds" }
            return [lindex $entry 2]
        }
        value {
            if {[llength $entry] != 1} { return -code error "seeded where one value was expected" }
            return $entry
        }
    }
}

# Print the table
set header "| Case |"
set rule "|---|"
foreach {bench figure how} $columns {
    append header " $bench.$figure ([string map {worst "worst of seeds" sigma "sigma" value "nominal"} $how]) |"
    append rule "---|"
}
set lines [list $header $rule]
foreach {name process vdd temp passives about} $crossings {
    set row "| $about ($process, $vdd V, $temp C, res and cap $passives) |"
    foreach {bench figure how} $columns {
        if {![dict exists $results $bench $name]} {
            append row " not run |"
            continue
        }
        set figures [dict get $results $bench $name]
        if {![dict exists $figures $figure]} {
            fail "$bench at $name printed no $figure"
        }
        if {[catch {reduce [dict get $figures $figure] $how} value]} {
            fail "$bench.$figure at $name: $value"
        }
        append row " [format %.4g $value] |"
    }
    lappend lines $row
}
set fh [open [file join $folder crossings.md] w]
puts $fh [join $lines \n]
close $fh
puts [join $lines \n]
puts "wrote [file join $folder crossings.md]"
