# Unit array layout

set out [lindex $argv end]
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]

# Cell pitch and heights, um
set pitch 18.2
set height 19.4
set strip_height 4.4
set columns 35

# Band centres and device columns, um
set yn 14.6
set yp 11.6
set xi1 1.6
set xi2 3.4
set xa 6.0
set xm1 9.0
set xm2 11.55
set x_sample 0.6
set x_top [expr {$xm2 + 0.645}]
set x_hold [expr {$xa + 0.735}]

# Strap rows (bottom, top), um
# Refline runs above the hold capacitor, clear of its vss bottom plate, to keep the line's capacitance low.
array set strap {
    vcasn   {8.6 8.9}
    vdd     {10.0 10.4}
    vss     {16.3 16.7}
    refline {17.9 18.1}
}

# Draw the unit cell; a dummy ties refline and top to vss and sample to vdd
proc draw_unit {name dummy} {
    global pitch height yn yp xi1 xi2 xa xm1 xm2 x_sample x_top x_hold strap
    puts "drawing $name"
    cellname create $name
    load $name
    box values 0 0 0 0

    # Place the hold capacitor and fill the bottom plate across the cell, so that neighbours join on vss
    device C1 cap_mim_m3_1 8.5 9.1 w 15.8 l 15.8
    rect m3 0 0 $pitch 17.2

    # Place the memory device and the cascode
    device M1 nfet_01v8 $xm1 $yn w 1 l 2 topc 1 botc 0 viagate 0
    device M2 nfet_01v8 $xm2 [expr {$yn - 1.5}] w 4 l 1 topc 0 botc 1 viagate 0

    # Place the sampling switch with each half-size dummy on its hold side
    # A dummy sits 0.075 um further out than a shared contact alone would put it, because its gate must clear the
    # wider diffusion of the switch by the poly to diffusion spacing. Its diffusion is aligned with one edge of the
    # switch's, so that its single gate contact stays off that diffusion.
    device M3 nfet_01v8_lvt $xa $yn w 0.84 l 0.15 topc 0 botc 1 viagate 0
    device M4 nfet_01v8_lvt [expr {$xa + 0.515}] [expr {$yn + 0.21}] w 0.42 l 0.15 topc 1 botc 0 viagate 0
    device M6 pfet_01v8_lvt $xa [expr {$yp + 0.21}] w 0.42 l 0.35 topc 1 botc 0 viagate 0
    device M5 pfet_01v8_lvt [expr {$xa - 0.715}] $yp w 0.84 l 0.35 topc 0 botc 1 viagate 0

    # Place the switch drivers
    device M8 nfet_01v8 $xi1 $yn w 0.42 l 0.15 topc 0 botc 1 viagate 0
    device M7 pfet_01v8 $xi1 $yp w 0.42 l 0.15 topc 1 botc 0 viagate 0
    device M10 nfet_01v8 $xi2 $yn w 0.42 l 0.15 topc 0 botc 1 viagate 0
    device M9 pfet_01v8 $xi2 $yp w 0.42 l 0.15 topc 1 botc 0 viagate 0

    # Draw the well and the taps
    rect nwell 0.9 9.6 7.0 12.9
    box values 1.2um 10.115um 4.6um 10.285um
    paint nsc
    rect nsd 1.08 9.995 4.72 10.405
    rect li 1.12 10.115 4.68 10.285
    box values 0.8um 15.865um 12.6um 16.035um
    sky130::subconn_draw

    # Run the straps through the cell
    foreach net {vdd refline vcasn vss} {
        lassign $strap($net) bottom top
        rect m2 0 $bottom $pitch $top
    }

    # Join the gates across the bands
    rect li 1.515 12.13 1.685 14.115
    rect li 3.315 12.13 3.485 14.115
    rect li 5.915 12.34 6.085 13.905

    # Bring the sample input out at the bottom edge
    rect li 0.45 12.915 1.685 13.085
    mcon $x_sample 13.0
    rect m1 0.46 0 0.74 13.1

    # Wire smp_b to the second driver, M4 and M5
    rect m1 1.705 10.75 1.935 15.5
    rect m1 1.705 13.26 2.75 13.54
    mcon 2.6 13.4
    rect li 2.45 13.315 3.485 13.485
    mcon 1.82 15.345
    rect li 1.7 15.26 6.6 15.43
    mcon 1.82 10.86
    rect li 1.7 10.775 5.5 10.945

    # Wire smp to M3 and M6
    rect m1 3.505 11.39 3.735 14.81
    rect m1 3.505 12.56 4.35 12.84
    mcon 4.2 12.7
    rect li 4.05 12.615 6.085 12.785

    # Wire the hold node to both switch halves, the M1 gate and the top plate
    # The m3 landing for the top plate sits 1.39 um above the capacitor and below the strip's, because metal 3
    # apart from a bottom plate must keep 1.34 um from a MIM (Magic) and 1.2 um from its grown plate (KLayout).
    rect m1 6.105 14.7 6.85 15.02
    rect m1 5.49 11.7 6.85 12.02
    rect m1 6.62 11.7 6.85 18.76
    via1 $x_hold 15.45
    mcon $xm1 15.375
    via1 $xm1 15.375
    rect m2 6.575 15.3 9.16 15.6
    via1 $x_hold 18.6
    via2 $x_hold 18.6
    rect m3 6.5 18.39 7.6 18.81
    via3 7.3 18.6
    rect m4 7.1 16.7 7.5 18.81

    # Connect the refline side of the switch, or tie it to vss in a dummy
    rect m1 5.665 13.09 5.895 14.18
    rect m1 4.85 12.02 5.08 13.31
    rect m1 4.85 13.09 5.895 13.31
    if {$dummy} {
        rect m1 5.665 15.02 5.895 16.5
        via1 5.78 16.5
    } else {
        rect m1 5.665 15.02 5.895 18.0
        via1 5.78 18.0
    }

    # Wire the cascode gate, the mid node and the output
    mcon $xm2 10.825
    rect m1 [expr {$xm2 - 0.115}] 8.6 [expr {$xm2 + 0.115}] 10.825
    via1 $xm2 8.75
    rect m1 10.03 14.5 11.02 14.72
    rect m1 [expr {$x_top - 0.115}] 15.1 [expr {$x_top + 0.115}] $height
    if {$dummy} {
        via1 $x_top 16.5
    }

    # Connect the sources and taps to vss and vdd, and the bottom plate to vss
    foreach {x y0} [list 1.38 14.81 3.18 14.81 7.855 15.1] {
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] 16.6
        mcon $x 15.95
        via1 $x 16.5
    }
    foreach x {1.38 3.18} {
        rect m1 [expr {$x - 0.115}] 10.2 [expr {$x + 0.115}] 11.39
        mcon $x 10.2
        via1 $x 10.2
    }
    foreach x {16.8 17.3} {
        via2 $x 16.5
    }
    if {$dummy} {
        via1 $x_sample 10.2
    }

    # Extend the bottom plate to the strip above
    rect m3 17.2 17.2 $pitch $height

    # Label the ports
    foreach net {vdd vss refline vcasn} {
        lassign $strap($net) bottom top
        pin $net m2 0.2 [expr {($bottom + $top) / 2.0}]
    }
    pin top m1 $x_top [expr {$height - 0.1}]
    pin sample m1 $x_sample 0.1
    return
}

# Draw a strip of dummy MIM capacitors along the top or bottom edge, both plates on vss
# The strips give every hold capacitor the same neighbours above and below. The transistors lie more than 3 um
# from the top and bottom edges of a cell, so the strips carry no dummy transistors and add none to the extracted
# array, which is simulated in every whole-DAC run.
proc draw_strip {name side} {
    global pitch strip_height x_top x_sample
    puts "drawing $name"
    cellname create $name
    load $name
    box values 0 0 0 0
    if {$side eq "top"} {
        device C1 cap_mim_m3_1 8.5 2.3 w 15.8 l 3
        rect m4 16.0 2.0 17.7 2.6
        rect m1 [expr {$x_top - 0.115}] 0 [expr {$x_top + 0.115}] $strip_height
    } else {
        device C1 cap_mim_m3_1 8.5 2.1 w 15.8 l 3
        rect m4 16.0 1.8 17.7 2.4
        rect m1 [expr {$x_sample - 0.14}] 0 [expr {$x_sample + 0.14}] $strip_height
    }
    rect m3 0 0 $pitch $strip_height
    return
}

# Draw the cells
draw_unit dm_cell 0
draw_unit dm_dummy 1
draw_strip dm_strip_top top
draw_strip dm_strip_bottom bottom

# Place the array with a dummy cell at each end
puts "placing unit_array"
cellname create unit_array
load unit_array
box values 0 0 0 0
set order [concat dummy [placement] dummy]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set unit [lindex $order $column]
    set cell [expr {$unit eq "dummy" ? "dm_dummy" : "dm_cell"}]
    getcell $cell child 0 0 parent ${x}um 0
    identify [expr {$unit eq "dummy" ? "dummy$column" : "cell$unit"}]
    getcell dm_strip_top child 0 0 parent ${x}um ${height}um
    identify top_strip$column
    getcell dm_strip_bottom child 0 0 parent ${x}um -${strip_height}um
    identify bottom_strip$column
}

# Label the ports on metal at the array's edges, in the netlist's port order
foreach net {vdd vss refline vcasn} {
    lassign $strap($net) bottom top
    rect m2 0 $bottom 0.4 $top
    pin $net m2 0.2 [expr {($bottom + $top) / 2.0}]
}
set top_edge [expr {$height + $strip_height}]
foreach {prefix offset edge} [list top $x_top [expr {$top_edge - 0.2}] sample $x_sample [expr {0.2 - $strip_height}]] {
    for {set unit 0} {$unit <= 32} {incr unit} {
        set x [expr {[lsearch $order $unit] * $pitch + $offset}]
        rect m1 [expr {$x - 0.115}] [expr {$edge - 0.2}] [expr {$x + 0.115}] [expr {$edge + 0.2}]
        pin $prefix$unit m1 $x $edge
    }
}

# Write both layouts
foreach cell {dm_cell unit_array} {
    load $cell
    select top cell
    gds write $out/$cell.gds
    puts "wrote $out/$cell.gds"
}
quit -noprompt
