#!/usr/bin/env tclsh
# Wiring capacitance of named nets in an extracted netlist

proc die {message} {
    puts stderr "net_caps: error: $message"
    exit 1
}

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$} $text -> mantissa suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * $scale($suffix)}]
    }
    return $value
}

if {$argc < 2} {
    die "usage: tclsh scripts/net_caps.tcl NETLIST NET ..."
}
set path [lindex $argv 0]
set nets [lrange $argv 1 end]
if {![file readable $path]} {
    die "cannot read $path"
}
set fh [open $path]
set text [read $fh]
close $fh

# Join continuation lines
regsub -all {\n\+} $text " " text

# Sum every capacitor on each net, to ground and to its neighbours
foreach net $nets {
    set total($net) 0.0
    set count($net) 0
}
set in_subckt 0
foreach line [split $text \n] {
    set fields [regexp -inline -all {\S+} $line]
    set name [string tolower [lindex $fields 0]]
    if {$name eq ".subckt"} {
        incr in_subckt
        continue
    }
    if {![string match c* $name] || [string match *=* [lindex $fields 3]]} {
        continue
    }
    if {[llength $fields] < 4} {
        die "capacitor line with too few fields: $line"
    }
    lassign $fields - a b value
    set farad [spice_number $value]
    if {$farad eq ""} {
        die "capacitor value not understood: $line"
    }
    foreach net $nets {
        if {$a eq $net || $b eq $net} {
            set total($net) [expr {$total($net) + $farad}]
            incr count($net)
        }
    }
}
if {!$in_subckt} {
    die "$path holds no .subckt"
}

# Report each net in fF
foreach net $nets {
    if {$count($net) == 0} {
        die "no capacitor on net $net in $path"
    }
    puts "${net}_wiring_ff = [format %.2f [expr {$total($net) * 1e15}]]"
    puts "${net}_capacitors = $count($net)"
}
