#!/usr/bin/env tclsh
# laocalidac model bench

set root [pwd]
source [file join $root benches linearity.tcl]
source [file join $root benches ripple.tcl]

set period 1e-6
set first_phase 1e-6
set unit_cells 16
set first_cells 4
set draws 200
set swing 0.25
set cycle_cells 33

proc die {message} {
    puts stderr "model: error: $message"
    exit 1
}

proc note {message} {
    puts "model: $message"
    flush stdout
}

# Tabulate the seeded model runs beside the seeded whole-DAC runs
# This mode runs outside sign-off on the folder that 'make model-compare' fills.
proc compare {sim_dir out} {
    set table "# Model draws against seeded whole-DAC runs\n\n"
    append table "Each model figure is the mean and sigma of the coarse-transition DNL over the draws\n"
    append table "of both seeded model runs at the corner (200 each). The transistor figures are the\n"
    append table "seeded runs of the dac bench, extracted core. All values are in LSB.\n"
    set found 0
    foreach corner {tt slow fast} {
        set draws [dict create]
        foreach path [lsort [glob -nocomplain [file join $sim_dir spec model ${corner}_sample_* model_draws_coarse.txt]]] {
            foreach line [split [read_file $path] \n] {
                set fields [regexp -inline -all {\S+} $line]
                if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
                    continue
                }
                if {[llength $fields] != 32} {
                    die "$path: '$line' holds [llength $fields] fields, not 32"
                }
                for {set k 1} {$k <= 31} {incr k} {
                    dict lappend draws [expr {8 * $k}] [lindex $fields $k]
                }
            }
        }
        set runs {}
        foreach path [lsort [glob -nocomplain [file join $sim_dir spec dac ${corner}_sample_* post.log]]] {
            set run [dict create]
            foreach line [split [read_file $path] \n] {
                if {[regexp {^transition (\d+)->(\d+): dnl ([-+0-9.]+) LSB} $line -> low high dnl]} {
                    dict set run $high $dnl
                }
            }
            if {[dict size $run] != 31} {
                die "$path holds [dict size $run] coarse transitions, not 31"
            }
            lappend runs [list [regsub {.*_sample_} [file tail [file dirname $path]] {}] $run]
        }
        if {[dict size $draws] == 0 && [llength $runs] == 0} {
            continue
        }
        if {[dict size $draws] == 0 || [llength $runs] == 0} {
            die "$corner has [dict size $draws] model transitions and [llength $runs] seeded dac runs"
        }
        incr found
        set count [llength [dict get $draws 8]]
        append table "\n## $corner\n\n"
        set heading "| Transition | Model mean | Model sigma |"
        set rule "|---|---|---|"
        foreach run $runs {
            append heading " dac seed [lindex $run 0] |"
            append rule "---|"
        }
        append table "$heading Largest distance |\n$rule---|\n"
        set outside 0
        dict for {high values} $draws {
            set average [mean $values]
            set spread [sigma $values]
            set row [format "| %d->%d | %+.4f | %.4f |" [expr {$high - 1}] $high $average $spread]
            set distance 0.0
            foreach run $runs {
                set dnl [dict get [lindex $run 1] $high]
                append row [format " %+.4f |" $dnl]
                set distance [expr {max($distance, abs($dnl - $average) / max($spread, 1e-9))}]
            }
            if {$distance > 3} {
                incr outside
            }
            append table "$row [format %.1f $distance] sigma |\n"
        }
        append table "\n$count draws. Transitions where a seeded run lies more than 3 sigma from the model's mean: $outside of 31.\n"
        puts "model compare: $corner, $count draws, [llength $runs] seeded dac runs, $outside transitions beyond 3 sigma"
    }
    if {$found == 0} {
        die "no seeded model or dac runs under $sim_dir"
    }
    file mkdir [file dirname $out]
    write_file $out $table
    puts "model compare: wrote $out"
}

# Sum the CPU seconds of finished children from /proc
proc child_cpu {} {
    set fh [open /proc/self/stat]
    set fields [split [lindex [split [read $fh] )] 1]]
    close $fh
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / 100.0}]
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc read_file {path} {
    if {![file readable $path]} {
        die "$path was not written"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Run one deck in ngspice and check its log
proc ngspice {name} {
    set start [child_cpu]
    set status [catch {exec ngspice -b $name.spice >& $name.log} message]
    set used [expr {[child_cpu] - $start}]
    note [format "%s ran in %.1f CPU s" $name $used]
    set log [read_file $name.log]
    if {$status} {
        die "ngspice failed on $name.spice ($message), see [file join [pwd] $name.log]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {failed} $line]} {
            die "ngspice reported '[string trim $line]' on $name.spice"
        }
    }
    return $used
}

# Read the "name = value" lines that ngspice printed into a results file
proc results {path} {
    set table [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*(\S+) = (\S+)\s*$} $line -> name value] || ![linearity::is_number $value]} {
            die "$path line $number: '$line' is not 'name = number'"
        }
        if {[dict exists $table $name]} {
            die "$path line $number: $name given twice"
        }
        dict set table $name $value
    }
    return $table
}

proc result {table name path} {
    if {![dict exists $table $name]} {
        die "$path has no $name"
    }
    return [dict get $table $name]
}

# Read a current that the cell deck measured in uA above 2 uA
proc current {table name path} {
    return [expr {([result $table $name $path] + 2) * 1e-6}]
}

proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $average) ** 2}] }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc deck_head {title} {
    global header netlist root
    return "* $title\n.include $header\n.include $netlist\n"
}

# Write the deck that calibrates the cells in turn, then holds and reads them
# Every cell is its own instance with its own meter on the output, so each
# draws its own mismatch in a seeded run. Before the first phase every cell
# tracks refline behind the holder, so each calibration starts from a held
# level near I_REF, as it does in a running DAC.
proc cells_deck {} {
    global root period unit_cells read_v swing first_phase
    set window [expr {$period / 2}]
    set tr 1e-9
    set deck [deck_head "laocalidac model bench: cells calibrated in turn, held and read"]
    append deck ".param cells=$unit_cells first_phase=$first_phase read_v=$read_v swing=$swing\n"
    append deck ".include [file join $root benches model_cells.spice]\n"
    append deck ".option method=gear klu\n"
    set saves {i(vref_meter) i(vmirror_meter) i(vres_meter) v(vdd) v(load)}
    set measures ""

    set windows [windows]

    for {set k 0} {$k < $unit_cells} {incr k} {
        set phase [expr {$first_phase + $k * $period}]
        set fall [expr {$phase + $period / 2}]
        set role [expr {$phase + $period}]
        append deck "\n* Cell $k, calibrated in phase $k\n"
        append deck "xcell_$k vdd 0 refline top_$k vcasn sample_$k dm_cell\n"
        append deck "xsteer_$k vdd 0 top_$k refline out_$k dump dump sel_out_$k sel_ref_$k 0 steer_cell\n"
        append deck "vout_${k}_meter load out_$k 0\n"
        append deck "cwire_top_$k top_$k 0 5f\n"
        append deck "rsample_$k sample_${k}_drive sample_$k 1k\n"
        append deck "rsel_ref_$k sel_ref_${k}_drive sel_ref_$k 1k\n"
        append deck "rsel_out_$k sel_out_${k}_drive sel_out_$k 1k\n"
        lappend saves i(vout_${k}_meter)

        # Track refline with the holder, hold, then calibrate in the cell's own phase
        set tracked [expr {$first_phase - 0.75 * $period}]
        append deck [format "vsample_%d sample_%d_drive 0 pwl(0 {vdd} %.9g {vdd} %.9g 0 %.9g 0 %.9g {vdd} %.9g {vdd} %.9g 0)\n" \
                         $k $k $tracked [expr {$tracked + $tr}] $phase [expr {$phase + $tr}] $fall [expr {$fall + $tr}]]
        append deck [format "vsel_ref_%d sel_ref_%d_drive 0 pwl(0 0 %.9g 0 %.9g {vdd} %.9g {vdd} %.9g 0)\n" \
                         $k $k $phase [expr {$phase + $tr}] $role [expr {$role + $tr}]]
        append deck [format "vsel_out_%d sel_out_%d_drive 0 pwl(0 0 %.9g 0 %.9g {vdd})\n" \
                         $k $k $role [expr {$role + $tr}]]

        # Measure the mirror and reference while the cell samples
        append measures [format "meas tran mirror_%d avg mirror_above from=%.9g to=%.9g\n" \
                             $k [expr {$phase + 0.35 * $period}] [expr {$phase + 0.49 * $period}]]
        append measures [format "meas tran iref_%d avg iref_above from=%.9g to=%.9g\n" \
                             $k [expr {$phase + 0.35 * $period}] [expr {$phase + 0.49 * $period}]]

        # Measure the unit early, at the swing and late
        append measures "let out_above_$k = i(vout_${k}_meter) * 1e6 - 2\n"
        append measures [format "meas tran early_%d avg out_above_%d from=%.9g to=%.9g\n" \
                             $k $k [expr {$role + 0.6 * $period}] [expr {$role + 0.95 * $period}]]
        foreach name {late mid low1 high low2} {
            set start [dict get $windows $name]
            append measures [format "meas tran %s_%d avg out_above_%d from=%.9g to=%.9g\n" \
                                 $name $k $k [expr {$start + 0.3 * $period}] [expr {$start + 0.48 * $period}]]
        }
        append measures "print mirror_$k iref_$k early_$k late_$k mid_$k low1_$k high_$k low2_$k >> model_cells.txt\n"
    }

    # Measure the load resistor at read_v
    set start [dict get $windows mid]
    foreach {name vector} {res_current i(vres_meter) supply_level v(vdd) load_level v(load)} {
        append measures [format "meas tran %s avg %s from=%.9g to=%.9g\n" \
                             $name $vector [expr {$start + 0.3 * $period}] [expr {$start + 0.48 * $period}]]
    }
    append measures "print supply_level load_level res_current >> model_cells.txt\n"

    set stop [expr {[dict get $windows late] + $window}]
    append deck "\n.control\nset num_threads=1\nset numdgt=10\n"
    append deck "save [join $saves]\n"
    append deck [format "tran 1n %.9g 0 20n\n" $stop]

    # Measure currents as uA above 2 uA, since a measure keeps only seven digits
    append deck "let mirror_above = i(vmirror_meter) * 1e6 - 2\n"
    append deck "let iref_above = i(vref_meter) * 1e6 - 2\n"
    append deck "echo \"# model bench cell results, currents in uA above 2 uA\" > model_cells.txt\n"
    append deck $measures
    append deck ".endc\n.end\n"
    write_file model_cells.spice $deck
}

# Write the deck that calibrates cells in turn from empty hold capacitors
# This is the first calibration after start-up or wake-up. Each hold node
# starts at 0 V, the output stays at read_v, and each cell is read in the
# period after its calibration.
proc first_deck {} {
    global root period first_cells read_v first_phase
    set tr 1e-9
    set deck [deck_head "laocalidac model bench: cells calibrated in turn from empty hold capacitors"]
    append deck ".param cells=$first_cells first_phase=$first_phase read_v=$read_v swing=0\n"
    append deck ".include [file join $root benches model_cells.spice]\n"
    append deck ".option method=gear klu\n"
    set saves {i(vref_meter) i(vmirror_meter)}
    set measures ""

    for {set k 0} {$k < $first_cells} {incr k} {
        set phase [expr {$first_phase + $k * $period}]
        set fall [expr {$phase + $period / 2}]
        set role [expr {$phase + $period}]
        append deck "\n* Cell $k, empty until phase $k\n"
        append deck "xcell_$k vdd 0 refline top_$k vcasn sample_$k dm_cell\n"
        append deck "xsteer_$k vdd 0 top_$k refline out_$k dump dump sel_out_$k sel_ref_$k 0 steer_cell\n"
        append deck "vout_${k}_meter load out_$k 0\n"
        append deck "cwire_top_$k top_$k 0 5f\n"
        append deck "rsample_$k sample_${k}_drive sample_$k 1k\n"
        append deck "rsel_ref_$k sel_ref_${k}_drive sel_ref_$k 1k\n"
        append deck "rsel_out_$k sel_out_${k}_drive sel_out_$k 1k\n"
        append deck ".ic v(xcell_$k.hold)=0\n"
        lappend saves i(vout_${k}_meter)

        append deck [format "vsample_%d sample_%d_drive 0 pwl(0 0 %.9g 0 %.9g {vdd} %.9g {vdd} %.9g 0)\n" \
                         $k $k $phase [expr {$phase + $tr}] $fall [expr {$fall + $tr}]]
        append deck [format "vsel_ref_%d sel_ref_%d_drive 0 pwl(0 0 %.9g 0 %.9g {vdd} %.9g {vdd} %.9g 0)\n" \
                         $k $k $phase [expr {$phase + $tr}] $role [expr {$role + $tr}]]
        append deck [format "vsel_out_%d sel_out_%d_drive 0 pwl(0 0 %.9g 0 %.9g {vdd})\n" \
                         $k $k $role [expr {$role + $tr}]]

        append measures [format "meas tran mirror_%d avg mirror_above from=%.9g to=%.9g\n" \
                             $k [expr {$phase + 0.35 * $period}] [expr {$phase + 0.49 * $period}]]
        append measures [format "meas tran iref_%d avg iref_above from=%.9g to=%.9g\n" \
                             $k [expr {$phase + 0.35 * $period}] [expr {$phase + 0.49 * $period}]]
        append measures "let out_above_$k = i(vout_${k}_meter) * 1e6 - 2\n"
        append measures [format "meas tran early_%d avg out_above_%d from=%.9g to=%.9g\n" \
                             $k $k [expr {$role + 0.6 * $period}] [expr {$role + 0.95 * $period}]]
        append measures "print mirror_$k iref_$k early_$k >> model_first.txt\n"
    }

    set stop [expr {$first_phase + ($first_cells + 1) * $period}]
    append deck "\n.control\nset num_threads=1\nset numdgt=10\n"
    append deck "save [join $saves]\n"
    append deck [format "tran 1n %.9g 0 20n\n" $stop]
    append deck "let mirror_above = i(vmirror_meter) * 1e6 - 2\n"
    append deck "let iref_above = i(vref_meter) * 1e6 - 2\n"
    append deck "echo \"# model bench first-calibration results, currents in uA above 2 uA\" > model_first.txt\n"
    append deck $measures
    append deck ".endc\n.end\n"
    write_file model_first.spice $deck
}

# Place the half-period windows after the calibrations, as the fixture steps the output
proc windows {} {
    global first_phase unit_cells period
    set windows [dict create]
    foreach name {mid low1 high low2 late} {
        dict set windows $name [expr {$first_phase + $unit_cells * $period + [dict size $windows] * $period / 2}]
    }
    return $windows
}

# Write the deck of DC sets, each a mirror, a sampling cell and a splitter
# Each operating point sets the splitter bits and the output level.
proc mirror_deck {} {
    global root mirror_sets read_v swing vdd
    set deck [deck_head "laocalidac model bench: reference mirrors and splitters at DC"]
    append deck ".include [file join $root benches model_mirror.spice]\n"
    append deck ".option klu\n"
    append deck "vsupply vdd 0 {vdd}\n"
    append deck "vload load_source 0 $read_v\nrload load_source load 10\n"
    foreach bit {2 1 0} {
        append deck "vb$bit b${bit}_drive 0 0\nrb$bit b${bit}_drive b$bit 1k\n"
    }
    for {set k 0} {$k < $mirror_sets} {incr k} {
        append deck "\n* Set $k\n"
        append deck "iref_source_$k iref_ext_$k 0 2u\n"
        append deck "rref_source_$k iref_ext_$k 0 100meg\n"
        append deck "vref_${k}_meter iref_$k iref_ext_$k 0\n"
        append deck "xset_$k vdd iref_$k mirror_out_$k refline_$k split_out_$k split_dump_$k b2 b1 b0 mirror_set\n"
        append deck "vmirror_${k}_meter mirror_out_$k refline_$k 0\n"
        append deck "vsplit_out_${k}_meter load split_out_$k 0\n"
        append deck "vsplit_dump_${k}_meter vdd split_dump_$k 0\n"
    }
    append deck "\n.control\nset num_threads=1\nset numdgt=10\n"
    append deck "echo \"# model bench mirror and splitter results\" > model_mirror.txt\n"
    foreach {name bits level} [list b2 {1 0 0} $read_v b1 {0 1 0} $read_v b0 {0 0 1} $read_v \
                                   low {1 1 1} [expr {$read_v - $swing}] \
                                   high {1 1 1} [expr {$read_v + $swing}]] {
        append deck "\n* Operating point $name\n"
        foreach bit {2 1 0} on $bits {
            append deck "alter vb$bit = [expr {$on ? $vdd : 0}]\n"
        }
        append deck "alter vload = $level\nop\n"
        for {set k 0} {$k < $mirror_sets} {incr k} {
            append deck "let ${name}_out_$k = i(vsplit_out_${k}_meter)\nlet ${name}_dump_$k = i(vsplit_dump_${k}_meter)\n"
            append deck "let ${name}_mirror_$k = i(vmirror_${k}_meter)\nlet ${name}_iref_$k = i(vref_${k}_meter)\n"
            append deck "print ${name}_out_$k ${name}_dump_$k ${name}_mirror_$k ${name}_iref_$k >> model_mirror.txt\n"
        }
    }
    append deck ".endc\n.end\n"
    write_file model_mirror.spice $deck
}

# Average the reference and the mirror's copy error over a run's cells
proc mirror_copy {table path cells label} {
    set irefs {}
    set copies {}
    for {set k 0} {$k < $cells} {incr k} {
        set mirror_a [current $table mirror_$k $path]
        set iref_a [current $table iref_$k $path]
        if {$iref_a <= 0 || abs($mirror_a / $iref_a - 1) > 0.1} {
            die "$label $k: mirror $mirror_a A against reference $iref_a A is not a working copy"
        }
        lappend irefs $iref_a
        lappend copies [expr {$mirror_a / $iref_a - 1}]
    }
    return [list [mean $irefs] [mean $copies]]
}

# Derive the unit parameters from the cell results
proc cell_parameters {} {
    global unit_cells period swing read_v vdd cycle_cells first_phase
    set path model_cells.txt
    set table [results $path]

    # Average the reference and the copy error
    lassign [mirror_copy $table $path $unit_cells cell] iref copy

    # Take droop between the early and late windows, the hold error at the sample's fall, and the slope
    set late_mid [expr {[dict get [windows] late] + 0.39 * $period}]
    set holds {}
    set droops {}
    set slopes {}
    for {set k 0} {$k < $unit_cells} {incr k} {
        foreach name {early late mid low1 high low2} {
            set $name [current $table ${name}_$k $path]
            if {[set $name] < 0.5 * $iref || [set $name] > 1.5 * $iref} {
                die "unit $k reads [set $name] A in its $name window, not near the reference $iref A"
            }
        }
        set phase [expr {$first_phase + $k * $period}]
        set fall [expr {$phase + $period / 2}]
        set early_mid [expr {$phase + 1.775 * $period}]
        set droop [expr {($early - $late) / $early / ($late_mid - $early_mid)}]
        set at_fall [expr {$early * (1 + $droop * ($early_mid - $fall))}]
        lappend droops $droop
        lappend holds [expr {$at_fall / $iref - 1 - $copy}]
        lappend slopes [expr {($high - 0.5 * ($low1 + $low2)) / (2 * $swing) / $mid}]
    }

    # Take the load resistance at read_v
    set res_current [result $table res_current $path]
    if {$res_current <= 0} {
        die "load resistor carries $res_current A"
    }
    set load_ohm [expr {([result $table supply_level $path] - [result $table load_level $path]) / $res_current}]

    return [dict create \
        vdd_v $vdd load_ohm $load_ohm i_ref_a $iref copy_error $copy read_v $read_v \
        unit_slope_per_v [mean $slopes] hold_mean [mean $holds] hold_sigma [sigma $holds] \
        droop_mean [mean $droops] droop_sigma [sigma $droops] cycle_s [expr {$cycle_cells * $period}]]
}

# Derive the first-calibration error from the cells calibrated from empty
# Droop back to the sample's fall is taken at the mean rate of the held cells.
proc first_parameters {parameters} {
    global first_cells period first_phase
    set path model_first.txt
    set table [results $path]
    lassign [mirror_copy $table $path $first_cells "first calibration of cell"] iref copy

    set droop [dict get $parameters droop_mean]
    set errors {}
    for {set k 0} {$k < $first_cells} {incr k} {
        set early [current $table early_$k $path]
        if {$early < 0.5 * $iref || $early > 1.5 * $iref} {
            die "unit $k reads $early A after its first calibration, not near the reference $iref A"
        }
        set fall [expr {$first_phase + $k * $period + $period / 2}]
        set early_mid [expr {$first_phase + $k * $period + 1.775 * $period}]
        set at_fall [expr {$early * (1 + $droop * ($early_mid - $fall))}]
        lappend errors [expr {$at_fall / $iref - 1 - $copy}]
    }
    dict set parameters first_hold_error [mean $errors]
    dict set parameters first_hold_sigma [sigma $errors]
    return $parameters
}

# Derive the splitter weights and slope and the copy spread from the DC sets
proc static_parameters {parameters} {
    global mirror_sets swing
    set path model_mirror.txt
    set table [results $path]
    set weights [dict create 2 {} 1 {} 0 {}]
    set split_slopes {}
    set copies {}
    for {set k 0} {$k < $mirror_sets} {incr k} {
        foreach bit {2 1 0} {
            set out [result $table b${bit}_out_$k $path]
            set dump [result $table b${bit}_dump_$k $path]
            set total [expr {$out + $dump}]
            if {$out <= 0 || $dump <= 0 || abs($total / 2e-6 - 1) > 0.2} {
                die "splitter $k with b$bit on sends $out A to the output and $dump A to dump, not a split unit"
            }
            dict lappend weights $bit [expr {$out / $total}]
        }
        set low [result $table low_out_$k $path]
        set high [result $table high_out_$k $path]
        if {$low <= 0 || $high <= 0} {
            die "splitter $k sends $low A and $high A to the output with every bit on"
        }
        lappend split_slopes [expr {($high - $low) / $swing / ($high + $low)}]
        set mirror_a [result $table b2_mirror_$k $path]
        set iref_a [result $table b2_iref_$k $path]
        if {$iref_a <= 0 || abs($mirror_a / $iref_a - 1) > 0.1} {
            die "mirror $k: $mirror_a A against $iref_a A is not a working copy"
        }
        lappend copies [expr {$mirror_a / $iref_a - 1}]
    }
    dict set parameters split_slope_per_v [mean $split_slopes]
    dict set parameters copy_sigma [expr {$mirror_sets > 1 ? [sigma $copies] : 0.0}]
    foreach bit {2 1 0} {
        dict set parameters weight_mean_$bit [mean [dict get $weights $bit]]
        dict set parameters weight_sigma_$bit [expr {$mirror_sets > 1 ? [sigma [dict get $weights $bit]] : 0.0}]
    }
    return $parameters
}

proc print_parameters {parameters} {
    dict with parameters {}
    puts [format "load_ohm = %.2f" $load_ohm]
    puts [format "iref_ua = %.5f" [expr {$i_ref_a * 1e6}]]
    puts [format "read_v = %.3f" $read_v]
    puts [format "copy_error_pct = %.4f" [expr {100 * $copy_error}]]
    puts [format "copy_sigma_pct = %.4f" [expr {100 * $copy_sigma}]]
    puts [format "hold_error_pct = %.4f" [expr {100 * $hold_mean}]]
    puts [format "hold_sigma_pct = %.4f" [expr {100 * $hold_sigma}]]
    puts [format "first_hold_error_pct = %.4f" [expr {100 * $first_hold_error}]]
    puts [format "first_hold_sigma_pct = %.4f" [expr {100 * $first_hold_sigma}]]
    puts [format "droop_cycle_pct = %.4f" [expr {100 * $droop_mean * $cycle_s}]]
    puts [format "droop_cycle_sigma_pct = %.4f" [expr {100 * $droop_sigma * $cycle_s}]]
    puts [format "unit_slope_pct_per_v = %.4f" [expr {100 * $unit_slope_per_v}]]
    puts [format "split_slope_pct_per_v = %.4f" [expr {100 * $split_slope_per_v}]]
    foreach bit {2 1 0} {
        puts [format "weight_b${bit} = %.5f" [set weight_mean_$bit]]
        puts [format "weight_b${bit}_sigma_pct = %.4f" [expr {100 * [set weight_sigma_$bit]}]]
    }
}

# Write a model parameter file
# cell_holds and cell_droops hold one value a cell, and weights holds bits 2, 1 and 0 in that order.
proc write_parameters {path parameters copy cell_holds cell_droops weights} {
    set text "# laocalidac model parameters, written by benches/model.tcl from the block runs\n"
    foreach key {vdd_v load_ohm i_ref_a} {
        append text [format "%s %.9g\n" $key [dict get $parameters $key]]
    }
    append text [format "copy_error %.9g\n" $copy]
    foreach key {read_v unit_slope_per_v split_slope_per_v first_hold_error} {
        append text [format "%s %.9g\n" $key [dict get $parameters $key]]
    }
    set cell 0
    foreach value $cell_holds {
        append text [format "hold_error %d %.9g\n" $cell $value]
        incr cell
    }
    set cell 0
    foreach value $cell_droops {
        append text [format "droop_per_s %d %.9g\n" $cell $value]
        incr cell
    }
    foreach bit {2 1 0} value $weights {
        append text [format "weight %d %.9g\n" $bit $value]
    }
    write_file $path $text
}

proc nominal_parameters {path parameters} {
    global cycle_cells
    set holds [lrepeat $cycle_cells [dict get $parameters hold_mean]]
    set droops [lrepeat $cycle_cells [dict get $parameters droop_mean]]
    set weights {}
    foreach bit {2 1 0} { lappend weights [dict get $parameters weight_mean_$bit] }
    write_parameters $path $parameters [dict get $parameters copy_error] $holds $droops $weights
}

# Draw a standard normal value from Tcl's seeded generator
proc gauss {} {
    set u [expr {rand()}]
    while {$u <= 0} { set u [expr {rand()}] }
    return [expr {sqrt(-2 * log($u)) * cos(6.283185307179586 * rand())}]
}

proc drawn_parameters {path parameters draw_seed} {
    global cycle_cells
    expr {srand($draw_seed)}
    dict with parameters {}
    set holds {}
    set droops {}
    for {set cell 0} {$cell < $cycle_cells} {incr cell} {
        lappend holds [expr {$hold_mean + $hold_sigma * [gauss]}]
        lappend droops [expr {$droop_mean + $droop_sigma * [gauss]}]
    }
    set weights {}
    foreach bit {2 1 0} {
        lappend weights [expr {[set weight_mean_$bit] + [set weight_sigma_$bit] * [gauss]}]
    }
    set copy [expr {$copy_error + $copy_sigma * [gauss]}]
    write_parameters $path $parameters $copy $holds $droops $weights
}

# Build the model and its testbench with Verilator
proc build_model {} {
    global root
    set sources [list [file join $root rtl laocalidac_seq.sv] [file join $root rtl laocalidac_model.sv] \
                     [file join $root benches model_tb.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            die "$source is missing"
        }
    }
    set start [child_cpu]
    if {[catch {exec verilator --binary --timing -j 1 -Wno-fatal --top-module model_tb {*}$sources \
                    -Mdir model_obj >& verilator.log} message]} {
        die "verilator failed ($message), see [file join [pwd] verilator.log]"
    }
    note [format "model built in %.1f CPU s" [expr {[child_cpu] - $start}]]
    if {![file executable model_obj/Vmodel_tb]} {
        die "verilator wrote no model_obj/Vmodel_tb"
    }
}

# Run the model on a code list and return each code's current
proc run_model {params codes name} {
    set points [dict create]
    foreach code $codes amps [run_model_list $params $codes $name] {
        dict set points $code $amps
    }
    return $points
}

# Run the model on a code list and return the current read in each period, in order
proc run_model_list {params codes name} {
    write_file $name.codes "[join $codes \n]\n"
    file delete $name.out
    if {[catch {exec ./model_obj/Vmodel_tb +params=$params +codes=$name.codes +out=$name.out >& $name.log} message]} {
        die "model run $name failed ($message), see [file join [pwd] $name.log]"
    }
    set currents {}
    set count 0
    foreach line [split [read_file $name.out] \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 5 || [lindex $fields 0] ne "point"} {
            die "$name.out: unexpected line '$line'"
        }
        lassign $fields - time code ref_cell amps
        if {![linearity::is_number $amps] || ![string is integer -strict $code] || $code != [lindex $codes $count]} {
            die "$name.out: line '$line' does not read code [lindex $codes $count]"
        }
        lappend currents $amps
        incr count
    }
    if {$count != [llength $codes]} {
        die "$name.out holds $count points for [llength $codes] codes"
    }
    return $currents
}

# Print the model's ripple at codes 128 and 255
# Each code is held for two calibration cycles from the start of a cycle and
# read once a period, late in it, so the readings carry the droop of the
# on-units but no edge glitch. The sequence closes on the first reading of
# the next cycle, as the Fourier sum of the ripple script expects.
proc model_ripple {params i_ref_a} {
    global cycle_cells period
    set span [expr {2 * $cycle_cells}]
    set settle [expr {$cycle_cells - 1}]
    set codes [concat [lrepeat [expr {$span + 1}] 128] [lrepeat [expr {$settle + $span + 1}] 255]]
    set currents [run_model_list $params $codes model_ripple]
    set lsb [expr {$i_ref_a / 8.0}]
    foreach code {128 255} first [list 0 [expr {$span + 1 + $settle}]] {
        set window [lrange $currents $first [expr {$first + $span}]]
        if {[llength $window] != $span + 1} {
            die "model ripple window of code $code holds [llength $window] readings"
        }
        set levels [lmap amps $window {expr {$amps / $lsb}}]
        puts [format "ripple_${code}_late_pp_lsb = %.5f" [ripple::peak_to_peak [lrange $levels 0 end-1]]]
        foreach {name cycles label} {30k 1 30.3 60k 2 60.6} {
            set frequency [expr {$cycles / ($cycle_cells * $period)}]
            puts [format "ripple_${code}_line_${name}_lsb = %.5f" [ripple::line_amplitude $levels $period $frequency]]
        }
    }
}

proc write_points {path points} {
    set text ""
    dict for {code amps} $points {
        append text "$code $amps\n"
    }
    write_file $path $text
}

# Inline a netlist's includes, leaving out each file whose subcircuit the extracted netlist defines
proc resolve_includes {path netlist} {
    set folder [file dirname $path]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name]} {
            set cell [file rootname [file tail $name]]
            if {![regexp -line "^\\.subckt $cell\\s" $netlist]} {
                lappend lines [resolve_includes [file join $folder $name] $netlist]
            }
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Run the whole DAC on transistors from the dac bench's own deck and stimulus
proc dac_run {} {
    global root header netlist
    # Resolve the top level's includes: a cell that the netlist defines, as extracted, is dropped, and every
    # other file is copied here with its own includes resolved the same way
    set top [resolve_includes [file join $root spice laocalidac.spice] [read_file $netlist]]
    if {![regexp -line {^\.subckt laocalidac_seq_cosim\s} $top]} {
        die "spice/laocalidac.spice no longer includes the sequencer's subcircuit"
    }
    write_file model_top.spice $top

    set bench [read_file [file join $root benches dac.spice]]
    set lines [split $bench \n]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^\.include \.\./spice/laocalidac\.spice\s*$} $body ".include [file join [pwd] model_top.spice]" body]
        || ![regsub -line {^\.include dac_stimulus\.spice\s*$} $body ".include [file join $root benches dac_stimulus.spice]" body]} {
        die "benches/dac.spice no longer includes its top level and stimulus as expected"
    }
    # Copy the sequencer here, since d_cosim opens it from the run folder
    regsub -line {^shell cp \$ROOT/build/rtl/laocalidac_seq\.vvp laocalidac_seq\.vvp\s*$} $body "" body
    set vvp [file join $root build rtl laocalidac_seq.vvp]
    if {![file readable $vvp]} {
        die "$vvp is missing, run make rtl first"
    }
    file copy -force $vvp laocalidac_seq.vvp
    file delete dac_points.txt dac_settle.txt
    write_file model_dac.spice "[deck_head {laocalidac model bench: whole DAC on transistors}]$body"
    ngspice model_dac

    # Print the transistors' own coarse transitions
    if {[catch {exec tclsh [file join $root benches dac_post.tcl] dac_points.txt dac_settle.txt 2>@1} post]} {
        die "dac_post failed on the whole-DAC run: $post"
    }
    foreach line [split $post \n] {
        if {![string match *=* $line]} {
            puts "transistors: $line"
        }
    }

    # Keep the last reading of each code
    set points [dict create]
    set codes {}
    foreach line [split [read_file dac_points.txt] \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[lindex $fields 0] in {point startup}} {
            lassign $fields - time code amps
            dict set points $code $amps
            lappend codes $code
        }
    }
    return [list $codes $points]
}

# Derive the parameters from result files already written, for the tests
if {[lindex $argv 0] eq "derive"} {
    if {$argc != 5} {
        die "usage: tclsh benches/model.tcl derive RESULT_FOLDER VDD SETS PARAMETER_FILE"
    }
    lassign [lrange $argv 1 end] folder vdd mirror_sets params
    set read_v [expr {$vdd - 0.35}]
    set params [file normalize $params]
    cd $folder
    set parameters [static_parameters [first_parameters [cell_parameters]]]
    print_parameters $parameters
    nominal_parameters $params $parameters
    exit 0
}

if {[lindex $argv 0] eq "compare"} {
    if {$argc != 3} {
        die "usage: tclsh benches/model.tcl compare SIM_FOLDER TABLE"
    }
    compare [file normalize [lindex $argv 1]] [file normalize [lindex $argv 2]]
    exit 0
}

# Leave out the whole-DAC run with "model_only", for rows that read the model alone
set model_only [expr {[lindex $argv 0] eq "model_only"}]
if {$argc > 1 || ($argc == 1 && !$model_only)} {
    die "usage: tclsh benches/model.tcl \[model_only\]"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        die "$name is not set"
    }
}
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed ne "" && ![string is integer -strict $seed]} {
    die "SIGNOFF_SEED '$seed' is not an integer"
}
set read_v [expr {$vdd - 0.35}]

# Use one DC set with nominal devices and eight for a spread
set mirror_sets [expr {$seed eq "" ? 1 : 8}]
cd $run_dir

set cpu_start [child_cpu]
set sweep {}
for {set code 0} {$code <= 255} {incr code} {
    lappend sweep $code
}

# Run the blocks and derive the parameters
note "corner $env(SIGNOFF_CORNER), [expr {$seed eq {} ? {nominal devices} : "seed $seed"}][expr {$model_only ? {, model only} : {}}]"
cells_deck
ngspice model_cells
set parameters [cell_parameters]
first_deck
ngspice model_first
set parameters [first_parameters $parameters]
mirror_deck
ngspice model_mirror
set parameters [static_parameters $parameters]
print_parameters $parameters
nominal_parameters model_params.txt $parameters

build_model

if {$seed eq ""} {
    # Compare the model with the whole DAC on transistors
    if {!$model_only} {
        lassign [dac_run] dac_codes transistor_points
        write_points transistor_points.txt $transistor_points
        write_points model_dac_points.txt [run_model model_params.txt $dac_codes model_dac_codes]
        if {[catch {linearity::main [list agree model_dac_points.txt transistor_points.txt]} message]} {
            die "agreement: $message"
        }
    }

    # Sweep every code on the model
    write_points model_all_points.txt [run_model model_params.txt $sweep model_all_codes]
    model_ripple model_params.txt [dict get $parameters i_ref_a]
    if {[catch {linearity::main [list all model_all_points.txt]} message]} {
        die "all codes: $message"
    }
} else {
    # Run the mismatch draws over every code
    set worst -1.0
    set coarse_table "# draw, then the DNL of each coarse transition 7->8 to 247->248 in LSB\n"
    for {set draw 0} {$draw < $draws} {incr draw} {
        drawn_parameters model_draw.txt $parameters [expr {1000 * $seed + $draw}]
        set points [run_model model_draw.txt $sweep model_draw]
        if {[catch {
            set result [linearity::all_codes $points "draw $draw"]
            set coarse [linearity::coarse $points "draw $draw"]
        } message]} {
            die $message
        }
        append coarse_table "$draw [dict values $coarse]\n"
        lassign [linearity::worst [dict get $result dnl]] index dnl
        if {abs($dnl) > $worst} {
            set worst [expr {abs($dnl)}]
            set worst_draw $draw
            set worst_step [expr {$index + 1}]
            set worst_signed $dnl
            file copy -force model_draw.txt model_worst_draw.txt
        }
    }
    write_file model_draws_coarse.txt $coarse_table
    note [format "worst draw %d of %d: DNL %+.4f LSB at step %d->%d, its parameters in model_worst_draw.txt" \
              $worst_draw $draws $worst_signed [expr {$worst_step - 1}] $worst_step]
    puts [format "mc_dnl_lsb = %.5f" $worst]
}

note [format "children used %.1f CPU s in all" [expr {[child_cpu] - $cpu_start}]]
