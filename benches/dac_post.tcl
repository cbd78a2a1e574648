#!/usr/bin/env tclsh
# laocalidac whole-DAC measurement

set cells 33
set spare_phase 32
set full_scale_units 31.875
set band_lsb 0.5

proc die {message} {
    puts stderr "dac_post: error: $message"
    exit 1
}

proc is_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

proc read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        die "$what file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [split $text \n]
}

proc numbers {path number fields count} {
    if {[llength $fields] != $count} {
        die "$path line $number: expected $count fields, got [llength $fields]"
    }
    foreach field $fields {
        if {![is_number $field]} {
            die "$path line $number: '$field' is not a number"
        }
    }
    return $fields
}

proc code_value {path number text} {
    if {![regexp {^[0-9]+$} $text] || [scan $text %d] > 255} {
        die "$path line $number: '$text' is not a code from 0 to 255"
    }
    return [scan $text %d]
}

if {$argc != 2} {
    die "usage: tclsh dac_post.tcl POINTS SETTLE"
}
lassign $argv points_path settle_path

# Read the points
set scalars {iref_a period_s t_phase0_s settle_edge_s}
set values [dict create]
set current [dict create]
set taken [dict create]
set number 0
foreach line [read_lines $points_path points] {
    incr number
    set fields [regexp -inline -all {\S+} $line]
    if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
        continue
    }
    set key [lindex $fields 0]
    set rest [lrange $fields 1 end]
    if {$key in $scalars} {
        if {[dict exists $values $key]} {
            die "$points_path line $number: $key given twice"
        }
        dict set values $key [lindex [numbers $points_path $number $rest 1] 0]
    } elseif {$key eq "startup"} {
        if {[dict exists $values startup]} {
            die "$points_path line $number: startup given twice"
        }
        if {[llength $rest] != 3} {
            die "$points_path line $number: expected 3 fields after startup, got [llength $rest]"
        }
        set code [code_value $points_path $number [lindex $rest 1]]
        if {$code != 255} {
            die "$points_path line $number: startup reading is at code $code, not 255"
        }
        numbers $points_path $number [lreplace $rest 1 1] 2
        dict set values startup [lindex $rest 2]
        dict set values startup_s [lindex $rest 0]
    } elseif {$key eq "point"} {
        if {[llength $rest] != 3} {
            die "$points_path line $number: expected 3 fields after point, got [llength $rest]"
        }
        set code [code_value $points_path $number [lindex $rest 1]]
        lassign [numbers $points_path $number [lreplace $rest 1 1] 2] time amps
        # Keep the last reading of a code
        dict set current $code $amps
        dict set taken $code $time
    } else {
        die "$points_path line $number: unknown line '$line'"
    }
}

foreach key [concat $scalars startup] {
    if {![dict exists $values $key]} {
        die "$points_path has no $key line"
    }
}
dict with values {}

# Check that the start-up reading follows one whole calibration cycle
set cycles [expr {($startup_s - $t_phase0_s) / ($period_s * $cells)}]
if {$cycles < 0.999 || abs($cycles - round($cycles)) > 0.01} {
    die "$points_path: the startup reading is [format %.3f $cycles] cycles after phase 0, not at the start of a later cycle"
}

# Check the code list
set wanted {0 1 2 3 4 5 6 7 8}
for {set k 2} {$k <= 31} {incr k} {
    lappend wanted [expr {8 * $k - 1}] [expr {8 * $k}]
}
lappend wanted 255
set missing {}
foreach code $wanted {
    if {![dict exists $current $code]} {
        lappend missing $code
    }
}
if {[llength $missing] > 0} {
    die "$points_path lacks codes [join $missing {, }]"
}
foreach code [lsort -integer [dict keys $current]] {
    if {$code ni $wanted} {
        puts "note: code $code is not in the measured list and is ignored"
    }
}

# Read the settling waveform
set times {}
set amps {}
set number 0
foreach line [read_lines $settle_path settle] {
    incr number
    set fields [regexp -inline -all {\S+} $line]
    if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
        continue
    }
    lassign [numbers $settle_path $number $fields 2] time value
    if {[llength $times] > 0 && $time < [lindex $times end]} {
        die "$settle_path line $number: time goes backwards"
    }
    lappend times $time
    lappend amps $value
}
if {[llength $times] < 10} {
    die "$settle_path holds [llength $times] samples, too few to judge settling"
}
set start [lindex $times 0]
set stop [lindex $times end]
if {$settle_edge_s < $start || $settle_edge_s >= $stop} {
    die "settle_edge_s $settle_edge_s lies outside $settle_path ($start to $stop s)"
}

if {$iref_a <= 0 || $period_s <= 0} {
    die "iref_a and period_s must be positive"
}

set lsb [expr {([dict get $current 255] - [dict get $current 0]) / 255.0}]
if {$lsb <= 0} {
    die "code 255 sinks no more than code 0, so the LSB is not positive"
}

# Average the last tenth of the time span
# The time step of a transient run varies, so the mean is weighted by time.
set window [expr {$stop - 0.1 * ($stop - $start)}]
set area 0.0
set span 0.0
for {set index 1} {$index < [llength $times]} {incr index} {
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    if {$t1 <= $window} {
        continue
    }
    set a0 [lindex $amps [expr {$index - 1}]]
    set a1 [lindex $amps $index]
    if {$t0 < $window} {
        set a0 [expr {$a0 + ($a1 - $a0) * ($window - $t0) / ($t1 - $t0)}]
        set t0 $window
    }
    set area [expr {$area + 0.5 * ($a0 + $a1) * ($t1 - $t0)}]
    set span [expr {$span + $t1 - $t0}]
}
if {$span <= 0} {
    die "$settle_path has no time span in its last tenth"
}
set final [expr {$area / $span}]
set band [expr {$band_lsb * $lsb}]

# Check that the last tenth is flat
# A slow drift can stay inside the band around its own mean, so the tail
# must keep within half the band.
set drift 0.0
foreach time $times value $amps {
    if {$time >= $window} {
        set drift [expr {max($drift, abs($value - $final))}]
    }
}
if {$drift > 0.5 * $band} {
    die [format "%s does not settle: its last tenth strays %.3f LSB from its mean" $settle_path [expr {$drift / $lsb}]]
}

# Find the last exit from the band
set settled $settle_edge_s
for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
    set time [lindex $times $index]
    set error [expr {abs([lindex $amps $index] - $final)}]
    if {$error > $band} {
        if {$index == [llength $times] - 1} {
            die "$settle_path never settles within 0.5 LSB"
        }
        set next_time [lindex $times [expr {$index + 1}]]
        set next_error [expr {abs([lindex $amps [expr {$index + 1}]] - $final)}]
        set crossing [expr {$time + ($next_time - $time) * ($error - $band) / ($error - $next_error)}]
        set settled [expr {max($settle_edge_s, $crossing)}]
        break
    }
    if {$time <= $settle_edge_s} {
        break
    }
}
if {$settled >= $window} {
    die "$settle_path does not settle before its last tenth, which sets the final value"
}
set settle_ns [expr {($settled - $settle_edge_s) * 1e9}]

proc phase_of {time} {
    global t_phase0_s period_s cells
    return [expr {round(($time - $t_phase0_s) / $period_s) % $cells}]
}

# Name the unit that the spare stands in for, in the bit-reversed order of the phases
proc swapped {phase} {
    if {$phase == $::spare_phase} {
        return none
    }
    set unit 0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {$phase & (1 << $bit)} {
            set unit [expr {$unit | (1 << (4 - $bit))}]
        }
    }
    return $unit
}

# Coarse transitions
set worst_coarse -1.0
set worst_label ""
for {set k 1} {$k <= 31} {incr k} {
    set low [expr {8 * $k - 1}]
    set high [expr {8 * $k}]
    set dnl [expr {([dict get $current $high] - [dict get $current $low]) / $lsb - 1.0}]
    set low_phase [phase_of [dict get $taken $low]]
    set high_phase [phase_of [dict get $taken $high]]
    puts [format "transition %d->%d: dnl %+.4f LSB, phases %d/%d, swapped units %s/%s" \
              $low $high $dnl $low_phase $high_phase [swapped $low_phase] [swapped $high_phase]]
    if {abs($dnl) > $worst_coarse} {
        set worst_coarse [expr {abs($dnl)}]
        set worst_label [format "%d->%d at %+.4f LSB" $low $high $dnl]
    }
}
puts "worst coarse transition: $worst_label"

# Fine steps
set worst_fine -1.0
for {set code 1} {$code <= 8} {incr code} {
    set dnl [expr {([dict get $current $code] - [dict get $current [expr {$code - 1}]]) / $lsb - 1.0}]
    puts [format "step %d->%d: dnl %+.4f LSB" [expr {$code - 1}] $code $dnl]
    set worst_fine [expr {max($worst_fine, abs($dnl))}]
}

set ideal [expr {$full_scale_units * $iref_a}]
set fullscale [expr {100.0 * ([dict get $current 255] / $ideal - 1.0)}]
set startup_error [expr {100.0 * ($startup / $ideal - 1.0)}]

puts [format "dnl_coarse_lsb = %.5f" $worst_coarse]
puts [format "dnl_fine_lsb = %.5f" $worst_fine]
puts [format "fullscale_error_pct = %.4f" $fullscale]
puts [format "startup_error_pct = %.4f" $startup_error]
puts [format "settle_ns = %.2f" $settle_ns]
puts [format "lsb_a = %.6e" $lsb]
