#!/usr/bin/env tclsh
# laocalidac linearity from code and current pairs

namespace eval linearity {
    variable usage "usage: tclsh linearity.tcl all POINTS | coarse POINTS | agree MODEL TRANSISTORS"
}

proc linearity::is_number {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# Read "CODE CURRENT" lines into a dict, refusing anything else
proc linearity::read_points {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "points file $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [parse_points $text $path]
}

proc linearity::parse_points {text {source points}} {
    set points [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$source line $number: expected CODE CURRENT, got '$line'"
        }
        lassign $fields code amps
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > 255} {
            error "$source line $number: '$code' is not a code from 0 to 255"
        }
        if {![is_number $amps]} {
            error "$source line $number: '$amps' is not a number"
        }
        set code [scan $code %d]
        if {[dict exists $points $code]} {
            error "$source line $number: code $code given twice"
        }
        dict set points $code [expr {double($amps)}]
    }
    return $points
}

proc linearity::require {points codes source} {
    set missing {}
    foreach code $codes {
        if {![dict exists $points $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "$source lacks codes [join $missing {, }]"
    }
}

# Endpoint LSB, from codes 0 and 255
proc linearity::lsb {points source} {
    require $points {0 255} $source
    set lsb [expr {([dict get $points 255] - [dict get $points 0]) / 255.0}]
    if {$lsb <= 0} {
        error "$source: code 255 sinks no more than code 0, so the LSB is not positive"
    }
    return $lsb
}

proc linearity::coarse_codes {} {
    set codes {}
    for {set k 1} {$k <= 31} {incr k} {
        lappend codes [expr {8 * $k - 1}] [expr {8 * $k}]
    }
    return $codes
}

# DNL of the 31 coarse transitions, as a dict from the upper code
proc linearity::coarse {points {source points}} {
    set lsb [lsb $points $source]
    require $points [coarse_codes] $source
    set result [dict create]
    for {set k 1} {$k <= 31} {incr k} {
        set high [expr {8 * $k}]
        set step [expr {[dict get $points $high] - [dict get $points [expr {$high - 1}]]}]
        dict set result $high [expr {$step / $lsb - 1.0}]
    }
    return $result
}

# Endpoint INL and DNL over all 256 codes
proc linearity::all_codes {points {source points}} {
    set codes {}
    for {set code 0} {$code <= 255} {incr code} {
        lappend codes $code
    }
    require $points $codes $source
    set lsb [lsb $points $source]
    set zero [dict get $points 0]
    set inl {}
    set dnl {}
    for {set code 0} {$code <= 255} {incr code} {
        lappend inl [expr {([dict get $points $code] - $zero) / $lsb - $code}]
        if {$code > 0} {
            set step [expr {[dict get $points $code] - [dict get $points [expr {$code - 1}]]}]
            lappend dnl [expr {$step / $lsb - 1.0}]
        }
    }
    return [dict create lsb $lsb inl $inl dnl $dnl]
}

# Index and value of the largest magnitude in a list
proc linearity::worst {values} {
    set index -1
    set value 0.0
    set position 0
    foreach item $values {
        if {$index < 0 || abs($item) > abs($value)} {
            set index $position
            set value $item
        }
        incr position
    }
    return [list $index $value]
}

proc linearity::main {arguments} {
    variable usage
    set mode [lindex $arguments 0]
    switch -- $mode {
        all {
            if {[llength $arguments] != 2} { error $usage }
            set path [lindex $arguments 1]
            set result [all_codes [read_points $path] $path]
            lassign [worst [dict get $result inl]] inl_code inl
            lassign [worst [dict get $result dnl]] dnl_index dnl
            set dnl_code [expr {$dnl_index + 1}]
            puts [format "worst INL at code %d: %+.4f LSB" $inl_code $inl]
            puts [format "worst DNL at step %d->%d: %+.4f LSB" [expr {$dnl_code - 1}] $dnl_code $dnl]
            puts [format "lsb_a = %.6e" [dict get $result lsb]]
            puts [format "inl_lsb = %.5f" [expr {abs($inl)}]]
            puts [format "dnl_lsb = %.5f" [expr {abs($dnl)}]]
        }
        coarse {
            if {[llength $arguments] != 2} { error $usage }
            set path [lindex $arguments 1]
            set result [coarse [read_points $path] $path]
            dict for {high dnl} $result {
                puts [format "transition %d->%d: dnl %+.4f LSB" [expr {$high - 1}] $high $dnl]
            }
            lassign [worst [dict values $result]] index dnl
            puts [format "dnl_coarse_lsb = %.5f" [expr {abs($dnl)}]]
        }
        agree {
            if {[llength $arguments] != 3} { error $usage }
            lassign [lrange $arguments 1 2] model_path transistor_path
            set model [coarse [read_points $model_path] $model_path]
            set transistors [coarse [read_points $transistor_path] $transistor_path]
            set differences {}
            dict for {high dnl} $model {
                set difference [expr {$dnl - [dict get $transistors $high]}]
                lappend differences $difference
                puts [format "transition %d->%d: model %+.4f LSB, transistors %+.4f LSB, difference %+.4f LSB" \
                          [expr {$high - 1}] $high $dnl [dict get $transistors $high] $difference]
            }
            lassign [worst $differences] index difference
            puts [format "dnl_agree_lsb = %.5f" [expr {abs($difference)}]]
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity: error: $message"
        exit 1
    }
}
