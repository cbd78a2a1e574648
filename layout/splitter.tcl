# Fine splitter layout

set out [lindex $argv end]
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]

# Device row, um
# Every device stands on one diffusion bottom, so that the unit gates meet one bar whatever their width.
set row_bottom 1.4
set unit_pitch 9.0
set unit_x0 4.8
set switch_pitch 2.0
set rail_y 0.55
set vsplit_y 1.125

# Metal 2 tracks, bottom to top, um
set track_y0 2.9
set track_pitch 0.6
set nets {nsplit d4 d2 d1 drem iout dump b2 b2_b b1 b1_b b0 b0_b vdd}
foreach net $nets {
    set track($net) [expr {$track_y0 + [lsearch $nets $net] * $track_pitch}]
}
array set reach {}

# Run metal 1 from y0 to a track and drop a via on it
proc link {net x y0} {
    global track reach
    set y $track($net)
    vwire m1 $x [expr {min($y0, $y) - 0.115}] [expr {max($y0, $y) + 0.16}] 0.23
    via1 $x $y
    lappend reach($net) $x
}

puts "drawing splitter"
cellname create splitter
load splitter
box values 0 0 0 0

# Place the units in a common-centroid row, a dummy at each end
# The b2 and b1 units sit symmetric about the centre, and the b0 and remainder units take the two middle places.
set units {
    MDUMMY1 vss
    MU1 d4 MU5 d2 MU2 d4 MU7 d1 MU8 drem MU3 d4 MU6 d2 MU4 d4
    MDUMMY2 vss
}
set unit_width 1.0
set column 0
foreach {name net} $units {
    set x [expr {$unit_x0 + $column * $unit_pitch}]
    incr column
    # 1/8: long for matching, every unit its own instance so that each draws its own mismatch
    device $name nfet_01v8 $x [expr {$row_bottom + $unit_width / 2.0}] w $unit_width l 8 topc 0 botc 1 viagate 0
    set source [expr {$x - 4.145}]
    set drain [expr {$x + 4.145}]
    if {$net eq "vss"} {
        # Tie source, drain and gate to the substrate rail in local interconnect
        rect li [expr {$x - 4.23}] [expr {$row_bottom - 0.36}] [expr {$x - 4.0}] $row_bottom
        rect li [expr {$x + 4.0}] [expr {$row_bottom - 0.36}] [expr {$x + 4.23}] $row_bottom
        rect li [expr {$x - 0.3}] $rail_y [expr {$x + 0.3}] [expr {$row_bottom - 0.19}]
        lappend drops $x
    } else {
        link nsplit $source [expr {$row_bottom + $unit_width / 2.0}]
        link $net $drain [expr {$row_bottom + $unit_width / 2.0}]
        lappend unit_x $x
    }
}

# Join the unit gates and run vsplit out to the left edge
set gate_left [expr {[lindex $unit_x 0] - 4.0}]
set gate_right [expr {[lindex $unit_x end] + 4.0}]
rect li $gate_left [expr {$row_bottom - 0.36}] $gate_right [expr {$row_bottom - 0.19}]
mcon [lindex $unit_x 0] $vsplit_y
hwire m1 0 [expr {[lindex $unit_x 0] + 0.145}] $vsplit_y 0.23

# Place the switches: name, width, source net, drain net, gate net
# Switch width follows branch current, so that every unit sees the same drain voltage.
set switches {
    MO_b2 4 d4 iout b2
    MD_b2 4 d4 dump b2_b
    MO_b1 2 d2 iout b1
    MD_b1 2 d2 dump b1_b
    MO_b0 1 d1 iout b0
    MD_b0 1 d1 dump b0_b
    MR 1 drem dump vdd
}
set x [expr {$unit_x0 + $column * $unit_pitch - 2.3}]
foreach {name width source_net drain_net gate_net} $switches {
    set top [expr {$row_bottom + $width}]
    device $name nfet_01v8 $x [expr {$row_bottom + $width / 2.0}] w $width l 0.5 topc 1 botc 0 viagate 0
    link $source_net [expr {$x - 0.395}] [expr {$top - 0.2}]
    link $drain_net [expr {$x + 0.395}] [expr {$top - 0.2}]

    # Take the gate out to the left of the source column
    rect li [expr {$x - 1.015}] [expr {$top + 0.19}] $x [expr {$top + 0.525}]
    mcon [expr {$x - 0.85}] [expr {$top + 0.36}]
    link $gate_net [expr {$x - 0.85}] [expr {$top + 0.36}]
    set x [expr {$x + $switch_pitch}]
}

# Place the inverters, each pfet over its nfet on one poly gate
set inverter_x0 $x
set n_top [expr {$row_bottom + 0.42}]
set p_bottom 2.7
set p_top [expr {$p_bottom + 0.42}]
set input_y [expr {$n_top + 0.38}]
set tap_y 3.605
foreach bit {b2 b1 b0} {
    # Minimum inverter
    device MN_$bit nfet_01v8 $x [expr {$row_bottom + 0.21}] w 0.42 l 0.15 topc 1 botc 0 viagate 0
    device MP_$bit pfet_01v8 $x [expr {$p_bottom + 0.21}] w 0.42 l 0.15 topc 0 botc 0 viagate 0
    rect poly [expr {$x - 0.075}] [expr {$n_top + 0.3}] [expr {$x + 0.075}] [expr {$p_bottom + 0.05}]

    # Take the input out to the left, on the gate contact
    rect li [expr {$x - 0.915}] [expr {$input_y - 0.165}] $x [expr {$input_y + 0.165}]
    mcon [expr {$x - 0.75}] $input_y
    link $bit [expr {$x - 0.75}] $input_y

    # Join the drains and run the output up
    vwire m1 [expr {$x + 0.22}] $row_bottom $p_top 0.23
    link ${bit}_b [expr {$x + 0.22}] $p_top

    # Tie the nfet source to the rail and the pfet source to the tap and vdd
    rect li [expr {$x - 0.305}] $rail_y [expr {$x - 0.135}] $row_bottom
    lappend drops [expr {$x - 0.22}]
    mcon [expr {$x - 0.22}] $tap_y
    link vdd [expr {$x - 0.22}] [expr {$p_bottom + 0.2}]
    set x [expr {$x + $switch_pitch}]
}
set width [expr {$x - $switch_pitch + 1.2}]

# Draw the inverters' well and tap
set well_x0 [expr {$inverter_x0 - 0.7}]
set well_x1 [expr {$x - $switch_pitch + 0.7}]
rect nwell $well_x0 2.3 $well_x1 4.1
ntap [expr {$inverter_x0 - 0.3}] [expr {$tap_y - 0.085}] [expr {$x - $switch_pitch + 0.3}] [expr {$tap_y + 0.085}]

# Draw the substrate rail along the bottom
# Contacts keep clear of the local interconnect drops, which would leave notches narrower than the li spacing.
box values 0.3um [expr {$rail_y - 0.085}]um [expr {$width - 0.3}]um [expr {$rail_y + 0.085}]um
sky130::subconn_draw
hwire m1 0 $width $rail_y 0.32
for {set x 0.8} {$x < $width - 0.5} {set x [expr {$x + 1.5}]} {
    set clear 1
    foreach drop $drops {
        if {abs($drop - $x) < 0.8} {
            set clear 0
        }
    }
    if {$clear} {
        mcon $x $rail_y
    }
}

# Draw the tracks, running the ports to the right edge
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {[lindex $xs end] + 0.25}]
    if {$net in {nsplit iout dump b2 b1 b0 vdd}} {
        set x1 $width
    }
    hwire m2 $x0 $x1 $track($net) 0.3
}

# Label the ports in the netlist's order
pin vdd m2 [expr {$width - 0.1}] $track(vdd)
pin vss m1 0.1 $rail_y
pin nsplit m2 [expr {$width - 0.1}] $track(nsplit)
pin vsplit m1 0.1 $vsplit_y
foreach net {iout dump b2 b1 b0} {
    pin $net m2 [expr {$width - 0.1}] $track($net)
}

# Write the layout
select top cell
gds write $out/splitter.gds
puts "wrote $out/splitter.gds"
quit -noprompt
