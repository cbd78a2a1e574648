#!/usr/bin/env tclsh
# laocalidac output ripple at constant codes

source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval ripple {
    variable usage "usage: tclsh ripple.tcl measure WINDOWS | table FOLDER"
    variable cells 33
    variable cycles 2
    variable codes {128 255}
    variable late_from 0.70
    variable late_to 0.95
    variable glitch_span 100e-9
    # Line name, cycles of the line in one calibration cycle, label
    variable lines {30k 1 "30.3 kHz" 60k 2 "60.6 kHz" 1m 33 "1 MHz"}
    variable figures {late_pp_lsb average_pp_lsb line_30k_lsb line_60k_lsb line_1m_lsb glitch_mean_lsb_ns glitch_worst_lsb_ns}
}

proc ripple::is_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

proc ripple::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Read the header and the windows, refusing anything else
proc ripple::parse_windows {text source} {
    set header [dict create]
    set windows [dict create]
    set code ""
    set times {}
    set amps {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set key [lindex $fields 0]
        if {[llength $fields] == 2 && [is_number $key] && [is_number [lindex $fields 1]]} {
            if {$code eq ""} {
                error "$source line $number: a sample before any window line"
            }
            lappend times [expr {double($key)}]
            lappend amps [expr {double([lindex $fields 1])}]
        } elseif {$key in {iref_a period_s}} {
            if {[llength $fields] != 2 || ![is_number [lindex $fields 1]]} {
                error "$source line $number: expected '$key NUMBER', got '$line'"
            }
            if {[dict exists $header $key]} {
                error "$source line $number: $key given twice"
            }
            dict set header $key [expr {double([lindex $fields 1])}]
        } elseif {$key eq "window"} {
            if {[llength $fields] != 3 || ![regexp {^[0-9]+$} [lindex $fields 1]] || ![is_number [lindex $fields 2]]} {
                error "$source line $number: expected 'window CODE START', got '$line'"
            }
            if {$code ne ""} {
                dict set windows $code times $times
                dict set windows $code amps $amps
            }
            set code [scan [lindex $fields 1] %d]
            if {[dict exists $windows $code]} {
                error "$source line $number: window $code given twice"
            }
            dict set windows $code start [expr {double([lindex $fields 2])}]
            set times {}
            set amps {}
        } else {
            error "$source line $number: expected 'TIME CURRENT', got '$line'"
        }
    }
    if {$code ne ""} {
        dict set windows $code times $times
        dict set windows $code amps $amps
    }
    foreach key {iref_a period_s} {
        if {![dict exists $header $key]} {
            error "$source has no $key line"
        }
    }
    if {[dict get $header iref_a] <= 0 || [dict get $header period_s] <= 0} {
        error "$source: iref_a and period_s must be positive"
    }
    return [list $header $windows]
}

# Check that a window starts at its edge and holds exactly its clocks on one step
proc ripple::check_grid {window code period source} {
    variable cells
    variable cycles
    set times [dict get $window times]
    set count [llength $times]
    if {$count < 3} {
        error "$source: window $code holds $count samples, too short for two calibration cycles"
    }
    set start [dict get $window start]
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0} {
        error "$source: window $code does not move forward in time"
    }
    set span [expr {$cycles * $cells * $period}]
    set covered [expr {($count - 1) * $step}]
    if {$covered < $span - 0.5 * $step} {
        error [format "%s: window %d spans %.4g clocks, too short for the %d clocks of two calibration cycles" \
                   $source $code [expr {$covered / $period}] [expr {$cycles * $cells}]]
    }
    if {$covered > $span + 0.5 * $step} {
        error [format "%s: window %d spans %.4g clocks, not the %d clocks of two calibration cycles" \
                   $source $code [expr {$covered / $period}] [expr {$cycles * $cells}]]
    }
    set index 0
    foreach time $times {
        if {abs($time - ($start + $index * $step)) > 1e-3 * $step} {
            error [format "%s: window %d sample %d is at %.9g s, off the %.3g s grid from %.9g s" \
                       $source $code $index $time $step $start]
        }
        incr index
    }
    return $step
}

# Running trapezoid integral over a uniform grid
proc ripple::cumulative {amps step} {
    set sums [list 0.0]
    set total 0.0
    set previous [lindex $amps 0]
    foreach value [lrange $amps 1 end] {
        set total [expr {$total + 0.5 * ($previous + $value) * $step}]
        lappend sums $total
        set previous $value
    }
    return $sums
}

# Integral from the window start to offset, interpolating between samples
proc ripple::area_to {offset amps sums step} {
    set last [expr {[llength $amps] - 1}]
    set position [expr {$offset / $step}]
    if {$position < -1e-6 || $position > $last + 1e-6} {
        error "offset $offset s lies outside the window"
    }
    set index [expr {max(min(int(floor($position)), $last - 1), 0)}]
    set fraction [expr {$position - $index}]
    set here [lindex $amps $index]
    set value [expr {$here + $fraction * ([lindex $amps [expr {$index + 1}]] - $here)}]
    return [expr {[lindex $sums $index] + 0.5 * $fraction * $step * ($here + $value)}]
}

# Peak amplitude of one line, by a Fourier sum over the whole window
# The window holds whole periods of every line, so no window function is applied.
proc ripple::line_amplitude {amps step frequency} {
    set last [expr {[llength $amps] - 1}]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $amps {
        set weight [expr {($index == 0 || $index == $last) ? 0.5 : 1.0}]
        set angle [expr {$omega * $index * $step}]
        set real [expr {$real + $weight * $value * cos($angle)}]
        set imaginary [expr {$imaginary - $weight * $value * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $last}]
}

proc ripple::peak_to_peak {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# Figures of one window, in LSB and LSB ns
proc ripple::measure_window {window code period lsb source} {
    variable cells
    variable cycles
    variable late_from
    variable late_to
    variable glitch_span
    variable lines
    set step [check_grid $window $code $period $source]
    set amps [dict get $window amps]
    set sums [cumulative $amps $step]
    set clocks [expr {$cycles * $cells}]
    set span [expr {$clocks * $period}]

    # Check that the window shows its code
    set mean [expr {[area_to $span $amps $sums $step] / $span / $lsb}]
    if {abs($mean - $code) > 0.05 * $code} {
        error [format "%s: window %d averages %.3f LSB, so it does not hold code %d" $source $code $mean $code]
    }

    # Late level, clock average and glitch of every clock
    set late {}
    set averages {}
    set glitches {}
    for {set clock 0} {$clock < $clocks} {incr clock} {
        set edge [expr {$clock * $period}]
        set from [expr {$edge + $late_from * $period}]
        set to [expr {$edge + $late_to * $period}]
        set level [expr {([area_to $to $amps $sums $step] - [area_to $from $amps $sums $step]) / ($to - $from)}]
        set at_edge [area_to $edge $amps $sums $step]
        set average [expr {([area_to [expr {$edge + $period}] $amps $sums $step] - $at_edge) / $period}]
        set glitch [expr {[area_to [expr {$edge + $glitch_span}] $amps $sums $step] - $at_edge - $level * $glitch_span}]
        lappend late [expr {$level / $lsb}]
        lappend averages [expr {$average / $lsb}]
        lappend glitches [expr {$glitch / $lsb * 1e9}]
    }
    set result [dict create mean_lsb $mean late_pp_lsb [peak_to_peak $late] average_pp_lsb [peak_to_peak $averages]]

    # Lines at the calibration cycle, its second harmonic and the clock
    foreach {name per_cycle label} $lines {
        set frequency [expr {$per_cycle / ($cells * $period)}]
        dict set result line_${name}_lsb [expr {[line_amplitude $amps $step $frequency] / $lsb}]
    }

    set total 0.0
    foreach glitch $glitches {
        set total [expr {$total + $glitch}]
    }
    lassign [linearity::worst $glitches] worst_edge worst_glitch
    dict set result glitch_mean_lsb_ns [expr {$total / $clocks}]
    dict set result glitch_worst_lsb_ns $worst_glitch
    dict set result worst_edge $worst_edge
    return $result
}

proc ripple::measure {path} {
    variable codes
    variable cells
    variable lines
    puts "reading $path"
    lassign [parse_windows [read_text $path windows] $path] header windows
    foreach code $codes {
        if {![dict exists $windows $code]} {
            error "$path has no window at code $code"
        }
    }
    foreach code [dict keys $windows] {
        if {$code ni $codes} {
            error "$path holds a window at code $code, which is not one of $codes"
        }
    }
    set period [dict get $header period_s]
    set lsb [expr {[dict get $header iref_a] / 8.0}]
    set results [dict create]
    foreach code $codes {
        puts "measuring code $code"
        dict set results $code [measure_window [dict get $windows $code] $code $period $lsb $path]
    }

    # Print the figures once both windows have been read
    puts [format "lsb_a = %.6e" $lsb]
    foreach code $codes {
        set result [dict get $results $code]
        dict with result {}
        puts [format "code %d: mean %.3f LSB, late level %.4f LSB p-p, clock averages %.4f LSB p-p" \
                  $code $mean_lsb $late_pp_lsb $average_pp_lsb]
        foreach {name per_cycle label} $lines {
            puts [format "code %d: line at %s %.4f LSB peak" $code $label [dict get $result line_${name}_lsb]]
        }
        puts [format "code %d: glitch mean %+.3f LSB ns, worst %+.3f LSB ns at edge %d (phase %d)" \
                  $code $glitch_mean_lsb_ns $glitch_worst_lsb_ns $worst_edge [expr {$worst_edge % $cells}]]
        foreach name {late_pp_lsb average_pp_lsb line_30k_lsb line_60k_lsb line_1m_lsb} {
            puts [format "ripple_%d_%s = %.5f" $code $name [dict get $result $name]]
        }
        foreach name {glitch_mean_lsb_ns glitch_worst_lsb_ns} {
            puts [format "ripple_%d_%s = %.4f" $code $name [dict get $result $name]]
        }
    }
}

# Table of every run under a bench folder, from each run's post.log
# Nominal runs come first, each group in the order tt, slow, fast.
proc ripple::run_order {name} {
    set corner $name
    set sample 0
    regexp {^(.*)_sample_([0-9]+)$} $name -> corner sample
    set rank [lsearch -exact {tt slow fast} $corner]
    if {$rank < 0} {
        set rank 3
    }
    return [list [expr {$sample > 0}] $rank $corner $sample]
}

proc ripple::compare_runs {first second} {
    foreach a [run_order $first] b [run_order $second] {
        set order [expr {[string is integer -strict $a] && [string is integer -strict $b] ? $a - $b : [string compare $a $b]}]
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

proc ripple::table {folder} {
    variable codes
    variable figures
    set runs [lsort -command ripple::compare_runs \
                  [lmap path [glob -nocomplain -type d [file join $folder *]] {file tail $path}]]
    if {[llength $runs] == 0} {
        error "$folder holds no run folders"
    }
    set values [dict create]
    foreach run $runs {
        set log [file join $folder $run post.log]
        set text [read_text $log "post log of run $run"]
        foreach code $codes {
            foreach name $figures {
                set figure ripple_${code}_$name
                if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![is_number $value]} {
                    error "$log has no figure $figure"
                }
                dict set values $run $code $name [expr {double($value)}]
            }
        }
    }

    puts "| Run | Code | Late p-p (LSB) | Average p-p (LSB) | 30.3 kHz (LSB) | 60.6 kHz (LSB) | 1 MHz (LSB) | Glitch mean (LSB ns) | Glitch worst (LSB ns) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach code $codes {
        foreach run $runs {
            set entries [list [string map {_sample_ " seed "} $run] $code]
            foreach name $figures {
                lappend entries [format [expr {[string match glitch* $name] ? "%+.2f" : "%.4f"}] [dict get $values $run $code $name]]
            }
            puts "| [join $entries { | }] |"
        }

        # Worst over the runs, by magnitude
        set entries [list worst $code]
        foreach name $figures {
            set column [lmap run $runs {dict get $values $run $code $name}]
            lassign [linearity::worst $column] index value
            lappend entries [format [expr {[string match glitch* $name] ? "%+.2f" : "%.4f"}] $value]
        }
        puts "| [join $entries { | }] |"
    }
}

proc ripple::main {arguments} {
    variable usage
    if {[llength $arguments] != 2} {
        error $usage
    }
    lassign $arguments mode path
    switch -- $mode {
        measure { measure $path }
        table { table $path }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr "ripple: error: $message"
        exit 1
    }
}
