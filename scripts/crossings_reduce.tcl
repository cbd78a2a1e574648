# Corner crossings: reading and reduction

# Tell a finite number from a word, nan or inf, which string is double accepts
proc is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# Read named figures of one nominal run from the summary line that signoff sim prints
# A figure that a deck measures more than once prints as a range, so only the names asked for must be numbers.
# A seeded run prints a second line with "mismatch:", which is read from the run logs instead.
proc summary_figures {text bench corner names} {
    set found 0
    set figures [dict create]
    foreach line [split $text \n] {
        set prefix "$bench $corner: "
        if {[string first $prefix $line] != 0} {
            continue
        }
        if {$found} {
            return -code error "$bench at $corner printed two summary lines"
        }
        set found 1
        foreach item [split [string range $line [string length $prefix] end] ,] {
            set item [string trim $item]
            if {![regexp {^(\w+)=(.*)$} $item -> name value]} {
                return -code error "$bench at $corner: unparsed figure '$item'"
            }
            if {$name ni $names} {
                continue
            }
            if {![is_number $value]} {
                return -code error "$bench at $corner: unparsed figure '$item'"
            }
            dict set figures $name $value
        }
    }
    if {!$found} {
        return -code error "$bench at $corner printed no summary line"
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$bench at $corner printed no $name"
        }
    }
    return $figures
}

# Read named figures from one ngspice run log, each printed once as "name = number"
proc log_figures {text names where} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        set value [string trim $value]
        if {![is_number $value]} {
            return -code error "$where: $name is '$value'"
        }
        if {[dict exists $figures $name]} {
            return -code error "$where: $name is printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$where: no $name"
        }
    }
    return $figures
}

# Reduce a list of seeded values
proc mean {values} {
    if {[llength $values] == 0} {
        return -code error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc sigma {values} {
    if {[llength $values] < 2} {
        return -code error "fewer than two values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Largest magnitude, with its sign, and the index of the value that has it
proc worst {values} {
    if {[llength $values] == 0} {
        return -code error "no values"
    }
    set index 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {abs([lindex $values $k]) > abs([lindex $values $index])} {
            set index $k
        }
    }
    return [list [lindex $values $index] $index]
}

# Judge one figure against a bound on its magnitude: "met" or "missed"
proc judge {value bound} {
    if {![is_number $value] || ![is_number $bound]} {
        return -code error "can't judge '$value' against '$bound'"
    }
    return [expr {abs($value) <= $bound ? "met" : "missed"}]
}

# Lowest of a list of values
proc lowest {values} {
    if {[llength $values] == 0} {
        return -code error "no values"
    }
    foreach value $values {
        if {![is_number $value]} {
            return -code error "can't compare '$value'"
        }
    }
    return [lindex [lsort -real $values] 0]
}

# Judge one shutdown run: the supply without I_REF may not exceed the supply in operation, and code 255
# after the en release must be within 2%. Returns the figures that miss, each with its value.
proc shutdown_misses {figures} {
    set misses {}
    foreach {name sense bound} {noiref_excess_ua max 0 startup_en_error_pct abs 2} {
        if {![dict exists $figures $name]} {
            return -code error "no $name"
        }
        set value [dict get $figures $name]
        if {![is_number $value]} {
            return -code error "can't judge $name '$value'"
        }
        set ok [expr {$sense eq "max" ? $value <= $bound : abs($value) <= $bound}]
        if {!$ok} {
            lappend misses "$name $value"
        }
    }
    return $misses
}
