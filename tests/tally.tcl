# Test tally shared by the test scripts

set passed 0
set failed 0

proc pass {what} {
    incr ::passed
    puts "pass: $what"
}

proc fail {what} {
    incr ::failed
    puts "FAIL: $what"
}

# Run a Tcl script, return its exit status and all output
proc run_script {script args} {
    set status 0
    if {[catch {exec $::tclsh $script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc expect_near {label output name expected tolerance} {
    set values [figures $output]
    if {![dict exists $values $name]} {
        fail "$label: no $name line"
    } elseif {![string is double -strict [dict get $values $name]]} {
        fail "$label: $name is [dict get $values $name]"
    } elseif {abs([dict get $values $name] - $expected) > $tolerance} {
        fail "$label: $name = [dict get $values $name], expected $expected +- $tolerance"
    } else {
        pass "$label: $name = [dict get $values $name]"
    }
}

proc expect_line {label output pattern} {
    if {[regexp -line -- $pattern $output]} {
        pass "$label: prints /$pattern/"
    } else {
        fail "$label: no line matching /$pattern/"
    }
}

# Judge a run that must be refused, from its {status output}
proc expect_refusal {label fragment result} {
    lassign $result status output
    if {$status == 0} {
        fail "$label: exited 0"
    } elseif {![string match -nocase *$fragment* $output]} {
        fail "$label: exited $status without '$fragment' in: $output"
    } else {
        pass "$label: refused ([lindex [split [string trim $output] \n] 0])"
    }
}
