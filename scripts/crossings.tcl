#!/usr/bin/env tclsh
# Corner crossings of laocalidac

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts crossings_reduce.tcl]
set folder [file join $root build crossings]
set config [file join $folder laocalidac_crossings.toml]
set samples 20
set cores 3
if {[info exists env(CROSSINGS_CORES)]} {
    set cores $env(CROSSINGS_CORES)
}

# Crossings: name, process, vdd, temp, res and cap
# Every case takes res and cap low, because a smaller MIM hold capacitor turns the same switch charge into a
# larger step on the hold node and droops faster. sky130 sets res and cap together.
set crossings {
    ss_lv_cold ss 1.62 -40 low
    ss_lv_hot  ss 1.62 105 low
    ss_hv_cold ss 1.98 -40 low
    ss_hv_hot  ss 1.98 105 low
    ff_lv_cold ff 1.62 -40 low
    ff_lv_hot  ff 1.62 105 low
    ff_hv_cold ff 1.98 -40 low
    ff_hv_hot  ff 1.98 105 low
}

# Benches, the crossings that they run at and the nominal figures read
set bench_runs {
    cell      seeded  all       {iref_pin_v}
    droop     nominal all       {droop_pct}
    loop      nominal all       {phase_margin_deg}
    iref_loop nominal all       {phase_margin_deg}
    dac       nominal ff_lv_hot {dnl_coarse_lsb fullscale_error_pct startup_error_pct settle_ns}
    shutdown  nominal all       {noiref_supply_ua op_supply_ua noiref_excess_ua stop_time_us off_supply_ua startup_en_error_pct}
}

# Targets at every crossing: hold error mean and cal error on every seed, in percent
set hold_target 0.2
set cal_target 0.5

# Lowest iref pin voltage on any seed, V: a stopped reference lets your sink pull the pin to its floor
set pin_floor 0.5

# Bounds of the other figures, from their rows
set bounds {
    droop.droop_pct            {max 0.5}
    loop.phase_margin_deg      {min 45}
    iref_loop.phase_margin_deg {min 45}
    dac.dnl_coarse_lsb         {max 0.5}
    dac.fullscale_error_pct    {abs 2}
    dac.startup_error_pct      {abs 2}
    dac.settle_ns              {max 250}
}

proc die {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        die "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# With the argument reduce, read the logs and runs of the last run instead of simulating again
set reduce_only [expr {[lindex $argv 0] eq "reduce"}]

# Write the configuration, kept in build/ so that CI never runs it
file mkdir $folder
set names {}
set text "# Corner crossings, written by scripts/crossings.tcl\ninclude = \"signoff/laocalidac.toml\"\n"
foreach {name process vdd temp passives} $crossings {
    lappend names $name
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    append text "res = \"$passives\"\ncap = \"$passives\"\n"
}
write_text $config $text

# Run each bench at all its crossings in one command
set results [dict create]
set started [clock seconds]
foreach {bench kind corners wanted} $bench_runs {
    if {$corners eq "all"} {
        set corners $names
    }
    set count [expr {$kind eq "seeded" ? $samples : 0}]
    set out [file join $folder $bench]
    set log [file join $folder $bench.log]
    if {$reduce_only} {
        puts "reading $bench from $log"
        set text [read_text $log]
    } else {
        puts "running $bench at [join $corners {, }] ($kind)"
        flush stdout

        # A missed row of the main configuration exits non-zero and is judged here; a run that gave no
        # figures leaves no summary line, which the reading below refuses.
        catch {
            exec signoff sim $config $bench --corner [join $corners ,] --samples $count -j $cores --out $out 2>@1
        } text
        write_text $log $text
    }
    foreach corner $corners {
        if {[catch {summary_figures $text $bench $corner $wanted} figures]} {
            die "$figures, see $log"
        }
        dict set results $bench $corner nominal $figures
        if {$kind ne "seeded"} {
            continue
        }
        set runs [glob -nocomplain -directory [file join $out spec $bench] ${corner}_sample_*]
        if {[llength $runs] != $samples} {
            die "$bench at $corner left [llength $runs] seeded runs, not $samples"
        }
        set seeds [dict create]
        foreach run $runs {
            set seed [regsub {.*_sample_} [file tail $run] {}]
            set path [file join $run run.log]
            set names_read {hold_error_pct cal_error_pct first_cal_error_pct mirror_error_pct iref_pin_min_v}
            if {[catch {log_figures [read_text $path] $names_read $path} figures]} {
                die $figures
            }
            dict set seeds $seed $figures
        }
        dict set results $bench $corner seeds $seeds
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# Gather one figure over the seeds, in seed order
proc seeded {results corner name} {
    set values {}
    set order {}
    dict for {seed figures} [dict get $results cell $corner seeds] {
        lappend order $seed
    }
    set order [lsort -integer $order]
    foreach seed $order {
        lappend values [dict get $results cell $corner seeds $seed $name]
    }
    return [list $values $order]
}

proc percent {value} {
    return [format %+.3f%% $value]
}

# Build the table
set lines {}
lappend lines "| Case | Hold error, mean of $samples seeds | Hold error, worst seed | Cal error, worst seed | First cal, worst seed | Mirror sigma | iref pin | iref pin, lowest seed | Droop | Sampling loop margin | iref loop margin |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
set missed {}
foreach {name process vdd temp passives} $crossings {
    set row "| $process, $vdd V, $temp C, res and cap $passives |"

    # Judge the hold error's mean and the cal error's worst seed
    lassign [seeded $results $name hold_error_pct] values order
    set average [mean $values]
    lassign [worst $values] value index
    set mark [judge $average $hold_target]
    append row " [percent $average][expr {$mark eq "met" ? "" : ", **missed**"}] | [percent $value] (seed [lindex $order $index]) |"
    if {$mark ne "met"} {
        lappend missed "$name: hold error mean [percent $average]"
    }
    lassign [seeded $results $name cal_error_pct] values order
    lassign [worst $values] value index
    set mark [judge $value $cal_target]
    append row " [percent $value] (seed [lindex $order $index])[expr {$mark eq "met" ? "" : ", **missed**"}] |"
    if {$mark ne "met"} {
        lappend missed "$name: cal error [percent $value] at seed [lindex $order $index]"
    }
    lassign [seeded $results $name first_cal_error_pct] values order
    lassign [worst $values] value index
    append row " [percent $value] (seed [lindex $order $index]) |"
    lassign [seeded $results $name mirror_error_pct] values order
    append row " [format %.3f%% [sigma $values]] |"
    set figures [dict get $results cell $name nominal]
    if {![dict exists $figures iref_pin_v]} {
        die "cell at $name printed no iref_pin_v"
    }
    append row " [format %.3f [dict get $figures iref_pin_v]] V |"
    lassign [seeded $results $name iref_pin_min_v] values order
    set lowest [lowest $values]
    set ok [expr {$lowest >= $pin_floor}]
    append row " [format %.3f $lowest] V[expr {$ok ? "" : ", **missed**"}] |"
    if {!$ok} {
        lappend missed "$name: iref pin fell to $lowest V"
    }

    # Print the nominal benches against their rows
    foreach {bench figure form} {droop droop_pct %.3f%% loop phase_margin_deg "%.1f deg" iref_loop phase_margin_deg "%.1f deg"} {
        set figures [dict get $results $bench $name nominal]
        if {![dict exists $figures $figure]} {
            die "$bench at $name printed no $figure"
        }
        set value [dict get $figures $figure]
        lassign [dict get $bounds $bench.$figure] sense bound
        set ok [expr {$sense eq "max" ? $value <= $bound : $value >= $bound}]
        append row " [format $form $value][expr {$ok ? "" : ", **missed**"}] |"
        if {!$ok} {
            lappend missed "$name: $bench.$figure $value"
        }
    }
    lappend lines $row
}

# Add the shutdown bench at every crossing
set shutdown_lines {}
lappend shutdown_lines "| Case | Supply, en high without I_REF | Supply in operation | Excess | Supply in shutdown | Time to shutdown current | Code 255 after en |"
lappend shutdown_lines "|---|---|---|---|---|---|---|"
foreach {name process vdd temp passives} $crossings {
    set figures [dict get $results shutdown $name nominal]
    foreach figure {noiref_supply_ua op_supply_ua noiref_excess_ua stop_time_us off_supply_ua startup_en_error_pct} {
        if {![dict exists $figures $figure]} {
            die "shutdown at $name printed no $figure"
        }
    }
    set excess [dict get $figures noiref_excess_ua]
    set start [dict get $figures startup_en_error_pct]
    set misses [shutdown_misses $figures]
    set excess_ok [expr {[lsearch -glob $misses noiref_excess_ua*] < 0}]
    set start_ok [expr {[lsearch -glob $misses startup_en_error_pct*] < 0}]
    foreach miss $misses {
        lappend missed "$name: shutdown.$miss"
    }
    lappend shutdown_lines [format "| %s, %s V, %s C, res and cap %s | %.2f uA | %.2f uA | %+.2f uA%s | %.3f uA | %.2f us | %+.3f%%%s |" \
        $process $vdd $temp $passives [dict get $figures noiref_supply_ua] [dict get $figures op_supply_ua] \
        $excess [expr {$excess_ok ? "" : ", **missed**"}] [dict get $figures off_supply_ua] \
        [dict get $figures stop_time_us] $start [expr {$start_ok ? "" : ", **missed**"}]]
}

# Add the whole DAC at its crossing
set dac_lines {}
dict for {corner run} [dict get $results dac] {
    set figures [dict get $run nominal]
    set parts {}
    dict for {figure limit} $bounds {
        if {![string match dac.* $figure]} {
            continue
        }
        lassign $limit sense bound
        set name [string range $figure 4 end]
        if {![dict exists $figures $name]} {
            die "dac at $corner printed no $name"
        }
        set value [dict get $figures $name]
        switch $sense {
            max { set ok [expr {$value <= $bound}] }
            abs { set ok [expr {abs($value) <= $bound}] }
        }
        lappend parts "$name [format %.4g $value][expr {$ok ? "" : " (**missed**)"}]"
        if {!$ok} {
            lappend missed "$corner: dac.$name $value"
        }
    }
    set index [lsearch -exact $crossings $corner]
    lassign [lrange $crossings $index+1 $index+4] process vdd temp passives
    lappend dac_lines "Whole DAC at $process, $vdd V, $temp C, res and cap $passives, nominal devices: [join $parts {, }]."
}

set text "# Corner crossings\n\n"
append text "Written by scripts/crossings.tcl (make crossings) on [clock format $started -format %Y-%m-%d -gmt 1], "
if {$reduce_only} {
    append text "read from the logs and runs of the last run. "
} else {
    append text "[format %.1f $minutes] minutes wall. "
}
append text "The cell bench ran with $samples seeds at each case, "
append text "the other benches and the iref pin level with nominal devices. Targets: hold error mean within $hold_target%, "
append text "cal error within $cal_target% on every seed.\n\n"
append text "[join $lines \n]\n\n[join $dac_lines \n]\n\n"
append text "Shutdown bench, nominal devices (time to shutdown current: from en falling one period after the valid moment "
append text "until the analog supply is within 0.1 uA of its shutdown level):\n\n[join $shutdown_lines \n]\n\n"
if {[llength $missed]} {
    append text "Missed:\n\n"
    foreach item $missed {
        append text "- $item\n"
    }
} else {
    append text "Every case meets its targets.\n"
}
write_text [file join $folder crossings.md] $text
puts $text
puts "wrote [file join $folder crossings.md]"
exit [expr {[llength $missed] ? 2 : 0}]
