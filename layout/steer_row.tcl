# Steering row layout

set out [lindex $argv end]
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]

# Cell pitch and height, um
set pitch 18.2
set height 18.6
set columns 35

# Rows of the cell, um
set y_switch 1.5
set y_ptap 6.65
set y_n 7.4
set y_join 8.0
set y_p 8.7
set y_ntap 17.5
set nwell_bottom 7.95
set nwell_top 17.9

# Straps along the row, um
array set strap {
    iout     3.2
    refline  3.9
    nsplit   4.6
    dump     5.3
    vss      6.0
    rail     17.5
    vss_top  18.2
}

# Switches, 1/0.5: saturated at 2 uA, a second cascode
# The array's top wire leaves its cells at x_top, where the split switch's source lies.
set switch_length 0.5
set x_top 12.195

# Driver slices (left column x), 4.2 um apart, each switch gate under its driver's output
# Each slice holds the slow-fall buffer of one select beside one input of the NOR3; the dump slice holds the
# buffer after the NOR3.
set slice_pitch 4.2
set x_split [expr {$x_top + $switch_length / 2.0 + 0.145 - 3.12}]
set slices [list out [expr {$x_split - 2 * $slice_pitch}] ref [expr {$x_split - $slice_pitch}] split $x_split]
set x_dump [expr {$x_split + $slice_pitch}]
set x_tie_top 1.6
set x_tie_vss 17.7

# Place a transistor turned a quarter clockwise, diffusion centred at x y
# The long 0.42/8 pfets stand upright this way, so four of them fit beside the short devices.
proc turned {name type x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
    pushstack $cell
    select top cell
    lassign [select bbox] left bottom right top
    box values [expr {$left / 200.0}]um [expr {$bottom / 200.0}]um [expr {$right / 200.0}]um [expr {$top / 200.0}]um
    select clear
    select area pdiff
    lassign [select bbox] left bottom right top
    select clear
    popstack
    set cx [expr {($left + $right) / 2}]
    set cy [expr {($bottom + $top) / 2}]
    set origin [list [expr {round($x * 200) - $cy}] [expr {round($y * 200) + $cx}]]
    getcell $cell 90 child 0 0 parent {*}$origin
    identify $name
    flatten -doinplace $name
}

# Land metal 1 on a strip of li with no li margin, for gate contacts in tight places
proc gate_contact {x y {width 0.23} {height 0.29}} {
    centred $x $y 0.17 0.17
    paint mcon
    centred $x $y $width $height
    paint m1
}

# Drop a vertical metal 1 wire from y0 onto a strap
proc drop {x y0 net} {
    global strap
    set y $strap($net)
    if {$y0 < $y} {
        vwire m1 $x $y0 [expr {$y + 0.16}] 0.23
    } else {
        vwire m1 $x [expr {$y - 0.16}] $y0 0.23
    }
    via1 $x $y
}

# Draw one steering cell
# The role sets where the switch drains, selects and supply land: spare (every port, the cell as simulated),
# thermo (units 0 to 30, split switch onto dump and sel_split on vss), split (unit 31, out switch onto dump and
# sel_out on vss) or dummy (every port on vss, well included).
proc draw_cell {name role} {
    global pitch height strap slices x_dump x_tie_top x_tie_vss switch_length x_top
    global y_switch y_ptap y_n y_join y_p y_ntap nwell_bottom nwell_top
    puts "drawing $name"
    cellname create $name
    load $name
    box values 0 0 0 0

    # Choose the landing of each switch drain and each select
    # A dummy's drains go down onto the top bar, which it ties to vss.
    array set drain {out iout ref refline split nsplit dump dump}
    array set tied {out 0 ref 0 split 0}
    set supply rail
    switch $role {
        thermo {
            set drain(split) dump
            set tied(split) 1
        }
        split {
            set drain(out) dump
            set tied(out) 1
        }
        dummy {
            foreach key [array names tied] { set tied($key) 1 }
            set supply vss_top
        }
    }

    # Place the driver slices
    set y_bottom_p [expr {$y_p - 0.42}]
    set y_long [expr {$y_bottom_p + 4.29}]
    set index 0
    set gates {}
    set sources {}
    set long_sources {}
    set short_sources {}
    foreach {select xa} $slices {
        incr index
        set xb [expr {$xa + 1.45}]
        set xc [expr {$xa + 2.9}]
        set column($select) [list $xa $xb $xc]
        # nfets 0.42/0.15: minimum size
        device MN1_$select nfet_01v8 $xa $y_n w 0.42 l 0.15 topc 1 botc 0 viagate 0
        device MN_nor$index nfet_01v8 $xb $y_n w 0.42 l 0.15 topc 1 botc 0 viagate 0
        device MN2_$select nfet_01v8 $xc $y_n w 0.42 l 0.15 topc 1 botc 0 viagate 0
        # Series NOR pfet and second stage 0.84/0.15: fast dump and switch turn-on
        device MP_nor$index pfet_01v8 $xb $y_p w 0.84 l 0.15 topc 0 botc 1 viagate 0
        device MP2_$select pfet_01v8 $xc $y_p w 0.84 l 0.15 topc 0 botc 1 viagate 0
        # 0.42/8: slow rise sets the turn-off delay
        turned MP1_$select pfet_01v8 $xa $y_long w 0.42 l 8 topc 1 botc 0 viagate 0
        lappend gates $select [expr {$xc + 0.22}]
        lappend sources $xa $xb $xc
        lappend long_sources $xa
        lappend short_sources [expr {$xc - 0.22}]
    }
    set xa $x_dump
    set xc [expr {$x_dump + 1.7}]
    set column(dump) [list $xa {} $xc]
    # Dump buffer at the select buffers' sizes
    device MN1_dump nfet_01v8 $xa $y_n w 0.42 l 0.15 topc 1 botc 0 viagate 0
    device MN2_dump nfet_01v8 $xc $y_n w 0.42 l 0.15 topc 1 botc 0 viagate 0
    device MP2_dump pfet_01v8 $xc $y_p w 0.84 l 0.15 topc 0 botc 1 viagate 0
    turned MP1_dump pfet_01v8 $xa $y_long w 0.42 l 8 topc 1 botc 0 viagate 0
    lappend gates dump [expr {$xc + 0.22}]
    lappend sources $xa $xc
    lappend long_sources $xa
    lappend short_sources [expr {$xc - 0.22}] [expr {[lindex $column(out) 1] - 0.22}]

    # Draw the well band, trimming the generator's wells off the n side
    box values 0 0 ${pitch}um ${nwell_bottom}um
    erase nwell
    rect nwell 0.64 $nwell_bottom 16.1 $nwell_top
    ntap 1.0 [expr {$y_ntap - 0.085}] 15.8 [expr {$y_ntap + 0.085}]
    box values 0.8um [expr {$y_ptap - 0.085}]um 16.0um [expr {$y_ptap + 0.085}]um
    sky130::subconn_draw

    # Run the straps through the cell
    foreach net [array names strap] {
        hwire m2 0 $pitch $strap($net) 0.4
    }

    # Join each buffer: select to the long pfet and first nfet, its inverse across to the second stage
    foreach select {out ref split dump} {
        lassign $column($select) xa xb xc
        set x_right [expr {$xb eq "" ? $xa + 0.615 : $xb + 0.165}]
        rect li [expr {$xa - 0.165}] [expr {$y_n + 0.4}] $x_right [expr {$y_n + 0.57}]
        rect li [expr {$xa + 0.445}] [expr {$y_n + 0.4}] [expr {$xa + 0.615}] [expr {$y_bottom_p + 0.4}]
        rect m1 [expr {$xa + 0.105}] [expr {$y_n + 0.1}] [expr {$xa + 0.335}] [expr {$y_bottom_p + 0.26}]
        rect m1 [expr {$xa + 0.105}] [expr {$y_join - 0.115}] [expr {$xc - 0.205}] [expr {$y_join + 0.115}]
        rect li [expr {$xc - 0.52}] [expr {$y_join - 0.085}] [expr {$xc + 0.165}] [expr {$y_join + 0.085}]
        gate_contact [expr {$xc - 0.35}] $y_join 0.17 0.17
        rect m1 [expr {$xc + 0.105}] [expr {$y_n + 0.1}] [expr {$xc + 0.335}] [expr {$y_p - 0.3}]
    }

    # Bring each select down from the top edge onto its long pfet's gate strip, or tie it to vss
    set y_strip [expr {$y_long + 3.73}]
    foreach {select xa} $slices {
        set x [expr {$xa + 0.53}]
        gate_contact $x $y_strip
        if {$tied($select)} {
            vwire m1 $x [expr {$y_strip - 0.145}] [expr {$strap(vss_top) + 0.16}] 0.23
            via1 $x $strap(vss_top)
        } else {
            vwire m1 $x [expr {$y_strip - 0.145}] $height 0.23
        }
    }

    # Collect idle from the three NOR nfets and the last series pfet, and take it up to the dump buffer's gate
    set x_idle [expr {$x_dump + 0.53}]
    set x_first [expr {[lindex $column(out) 1] + 0.22}]
    set x_last [expr {[lindex $column(split) 1] + 0.22}]
    foreach select {out ref split} {
        via1 [expr {[lindex $column($select) 1] + 0.22}] $y_n
    }
    hwire m2 [expr {$x_first - 0.15}] [expr {$x_idle + 0.15}] $y_n 0.3
    via1 $x_last $y_p
    vwire m2 $x_last $y_n $y_p 0.3
    vwire m2 $x_idle $y_n [expr {$y_strip + 0.16}] 0.3
    via1 $x_idle $y_strip
    gate_contact $x_idle $y_strip

    # Chain the series pfets: nor1 at the device row, nor2 above it
    set x_nor1 [expr {[lindex $column(ref) 1] - 0.22}]
    via1 $x_first $y_p
    via1 $x_nor1 $y_p
    hwire m2 [expr {$x_first - 0.15}] [expr {$x_nor1 + 0.15}] $y_p 0.3
    set x_nor2 [expr {[lindex $column(ref) 1] + 0.22}]
    set x_nor3 [expr {[lindex $column(split) 1] - 0.22}]
    set y_nor2 [expr {$y_p + 0.8}]
    foreach x [list $x_nor2 $x_nor3] {
        vwire m1 $x $y_p [expr {$y_nor2 + 0.16}] 0.23
        via1 $x $y_nor2
    }
    hwire m2 [expr {$x_nor2 - 0.15}] [expr {$x_nor3 + 0.15}] $y_nor2 0.3

    # Tie the nfet sources and the substrate tap to vss
    foreach x $sources {
        set x [expr {$x - 0.22}]
        vwire m1 $x [expr {$strap(vss) - 0.16}] $y_n 0.23
        via1 $x $strap(vss)
        mcon $x $y_ptap
    }

    # Tie the pfet sources and the well tap to the switched rail (vss in a dummy)
    set rises {}
    foreach x $long_sources {
        lappend rises $x [expr {$y_long + 4.13}]
    }
    foreach x $short_sources {
        lappend rises $x $y_p
    }
    foreach {x y0} $rises {
        vwire m1 $x $y0 [expr {$strap($supply) + 0.16}] 0.23
        mcon $x $y_ntap
        via1 $x $strap($supply)
    }

    # Place the switches under their drivers: gates up to them, drains onto their straps, sources along the top bar
    # Each drain's via sits 0.055 um out from its contact column to clear the gate wire beside it.
    set y_bar 0.6
    set x_bar [expr {$role eq "dummy" ? $x_tie_top : 1e9}]
    set x_bar_end 0
    foreach {select x} $gates {
        set reach [expr {$switch_length / 2.0 + 0.145}]
        device MS_$select nfet_01v8 $x $y_switch w 1 l $switch_length topc 1 botc 0 viagate 0
        gate_contact $x [expr {$y_switch + 0.775}]
        vwire m1 $x [expr {$y_switch + 0.63}] [expr {$y_n}] 0.23
        set drain_x [expr {$x + $reach}]
        if {$role eq "dummy"} {
            vwire m1 $drain_x [expr {$y_bar - 0.15}] [expr {$y_switch - 0.4}] 0.23
            set x_bar_end [expr {max($x_bar_end, $drain_x)}]
        } else {
            vwire m1 $drain_x [expr {$y_switch + 0.4}] [expr {$strap($drain($select)) + 0.16}] 0.23
            via1 [expr {$drain_x + 0.055}] $strap($drain($select))
        }
        set source [expr {$x - $reach}]
        vwire m1 $source [expr {$y_bar - 0.15}] [expr {$y_switch - 0.4}] 0.23
        set x_bar [expr {min($x_bar, $source)}]
        set x_bar_end [expr {max($x_bar_end, $source)}]
    }
    hwire m1 [expr {$x_bar - 0.115}] [expr {$x_bar_end + 0.115}] $y_bar 0.3
    vwire m1 $x_top 0 $y_bar 0.23
    if {$role eq "dummy"} {
        drop $x_tie_top $y_bar vss
    }

    # Join the two vss straps
    drop $x_tie_vss $strap(vss_top) vss
    via1 $x_tie_vss $strap(vss_top)

    # Label the ports of the cell as simulated
    if {$role eq "spare"} {
        foreach net {iout refline nsplit dump vss} {
            pin $net m2 0.2 $strap($net)
        }
        pin vdd m2 0.2 $strap(rail)
        pin top m1 $x_top 0.1
        foreach {select xa} $slices {
            pin sel_$select m1 [expr {$xa + 0.53}] [expr {$height - 0.1}]
        }
    }
    return
}

# Draw the cell variants
draw_cell steer_cell spare
draw_cell steer_thermo thermo
draw_cell steer_split split
draw_cell steer_dummy dummy

# Place the row in the array's column order, a dummy at each end
puts "placing steer_row"
cellname create steer_row
load steer_row
box values 0 0 0 0
set order [concat dummy [placement] dummy]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch}]
    set unit [lindex $order $column]
    if {$unit eq "dummy"} {
        set cell steer_dummy
    } elseif {$unit == 32} {
        set cell steer_cell
    } elseif {$unit == 31} {
        set cell steer_split
    } else {
        set cell steer_thermo
    }
    getcell $cell child 0 0 parent ${x}um 0
    identify [expr {$unit eq "dummy" ? "dummy$column" : "steer$unit"}]
}

# End block beyond the right dummy: header, en inverter and the decoupling MIM over them
puts "drawing the end block"
set x0 [expr {$columns * $pitch}]
set x_end [expr {$x0 + 35.0}]
foreach net {vss rail} {
    hwire m2 $x0 $x_end $strap($net) 0.4
}

# Place the header, 20/0.5 as four 5 um fingers to fit under the MIM, drains up to the switched rail
set y_vdd 8.0
set x_header [expr {$x0 + 8.0}]
set y_header 11.8
device MHEADER pfet_01v8 $x_header $y_header w 5 l 0.5 nf 4 topc 1 botc 0 viagate 0
set y_gate [expr {$y_header + 2.82}]
rect li [expr {$x_header - 1.355}] [expr {$y_gate - 0.085}] [expr {$x0 + 13.0}] [expr {$y_gate + 0.085}]
foreach offset {-0.79 0.79} {
    set x [expr {$x_header + $offset}]
    vwire m1 $x [expr {$y_header + 2.4}] [expr {$strap(rail) + 0.16}] 0.23
    via1 $x $strap(rail)
}
foreach offset {-1.58 0 1.58} {
    set x [expr {$x_header + $offset}]
    vwire m1 $x [expr {$y_vdd - 0.16}] [expr {$y_header - 2.4}] 0.23
    via1 $x $y_vdd
}

# Place the en inverter, 1/0.5 as it drives only the header's gate, output up to the header
set x_inverter [expr {$x0 + 12.5}]
set y_inverter_p 11.3
set y_inverter_n 4.4
device MENP pfet_01v8 $x_inverter $y_inverter_p w 1 l 0.5 topc 0 botc 1 viagate 0
device MENN nfet_01v8 $x_inverter $y_inverter_n w 1 l 0.5 topc 1 botc 0 viagate 0
set x_en_n [expr {$x_inverter + 0.395}]
vwire m1 $x_en_n $y_inverter_n [expr {$y_gate + 0.145}] 0.23
gate_contact $x_en_n $y_gate
gate_contact $x_inverter [expr {$y_inverter_p - 0.775}]
gate_contact $x_inverter [expr {$y_inverter_n + 0.775}]
vwire m1 $x_inverter [expr {$y_inverter_n + 0.63}] [expr {$y_inverter_p - 0.63}] 0.23
set x_source [expr {$x_inverter - 0.395}]
set x_source_via [expr {$x_source - 0.055}]
vwire m1 $x_source [expr {$y_vdd - 0.16}] $y_inverter_p 0.23
via1 $x_source_via $y_vdd
vwire m1 $x_source $y_inverter_n [expr {$strap(vss) + 0.16}] 0.23
via1 $x_source_via $strap(vss)

# Draw the header's well with its tap on vdd, and a substrate tap under the inverter's nfet
rect nwell [expr {$x0 + 4.6}] 8.5 [expr {$x0 + 14.0}] 15.2
ntap [expr {$x0 + 5.5}] 9.3 [expr {$x0 + 5.67}] 14.3
mcon [expr {$x0 + 5.585}] 9.5
vwire m1 [expr {$x0 + 5.585}] [expr {$y_vdd - 0.16}] 9.6 0.23
via1 [expr {$x0 + 5.585}] $y_vdd
hwire m2 [expr {$x0 + 3.5}] [expr {$x0 + 13.0}] $y_vdd 0.4
box values [expr {$x_inverter - 1.0}]um 3.015um [expr {$x_inverter + 1.0}]um 3.185um
sky130::subconn_draw
vwire m1 $x_source 3.0 $y_inverter_n 0.23
mcon $x_source 3.1

# Place the decoupling MIM, 30 by 16.1 um for 1 pF within the row's height
# Its bottom plate goes down to vss and its top plate through a landing to the switched rail.
# The bottom plate drops to vss beyond the MIM's right edge, because no via2 may lie under the MIM. The landing
# sits 1.5 um left of the MIM, because metal 3 apart from a bottom plate must keep 1.34 um from a MIM (Magic)
# and 1.2 um from its grown plate (KLayout).
set x_cap [expr {$x0 + 18.0}]
set y_cap 9.3
device CDECAP cap_mim_m3_1 $x_cap $y_cap w 30 l 16.1
set x_plate [expr {$x0 + 33.6}]
vwire m2 $x_plate 1.5 17.0 0.4
for {set y 1.7} {$y < 17.0} {set y [expr {$y + 0.8}]} {
    via2 $x_plate $y
}
rect m2 [expr {$x0 + 0.4}] 16.3 [expr {$x0 + 1.5}] $strap(rail)
rect m3 [expr {$x0 + 0.4}] 16.3 [expr {$x0 + 1.5}] 17.1
via2 [expr {$x0 + 0.7}] 16.7
via3 [expr {$x0 + 1.15}] 16.7
rect m4 [expr {$x0 + 0.4}] 16.3 [expr {$x0 + 3.6}] 17.1

# Label the ports on metal at the row's edges, in the netlist's port order
set x_ports [expr {$x0 + 4.0}]
pin vdd m2 $x_ports $y_vdd
foreach net {vss refline iout dump nsplit} {
    rect m2 0 [expr {$strap($net) - 0.2}] 0.4 [expr {$strap($net) + 0.2}]
    pin $net m2 0.2 $strap($net)
}
pin en m1 $x_inverter [expr {($y_inverter_n + $y_inverter_p) / 2.0}]
for {set unit 0} {$unit <= 32} {incr unit} {
    set x [expr {[lsearch $order $unit] * $pitch}]
    rect m1 [expr {$x + $x_top - 0.115}] 0 [expr {$x + $x_top + 0.115}] 0.4
    pin top$unit m1 [expr {$x + $x_top}] 0.2
}
set selects {}
foreach {select xa} $slices {
    lappend selects $select [expr {$xa + 0.53}]
}
foreach {select offset} $selects {
    for {set unit 0} {$unit <= 32} {incr unit} {
        if {($select eq "out" && $unit == 31) || ($select eq "split" && $unit < 31)} {
            continue
        }
        set x [expr {[lsearch $order $unit] * $pitch + $offset}]
        rect m1 [expr {$x - 0.115}] [expr {$height - 0.4}] [expr {$x + 0.115}] $height
        pin sel_$select$unit m1 $x [expr {$height - 0.2}]
    }
}

# Label the switched rail in the row, not as a port, so that a bench can read it under a layout fault
centred [expr {$x0 + 20.0}] $strap(rail) 0.1 0.1
label vdd_steer c m2

# Write both layouts
foreach cell {steer_cell steer_row} {
    load $cell
    select top cell
    gds write $out/$cell.gds
    puts "wrote $out/$cell.gds"
}
quit -noprompt
