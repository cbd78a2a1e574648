# Reference mirror layout

set out [lindex $argv end]
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]

# Give each net below the array a metal 2 channel track, um
array set channel {
    vdd 29.6 iref 28.8 vcasp 28.0 pgate 27.2 iref_sense 26.4 bias 25.6 en 24.8
    en_n 24.0 en_on 23.2 det 22.4 det_source 21.6 refline 20.8 vss 20.0
}

# Drop a terminal onto its channel track in metal 1
proc drop {x y_end net} {
    global channel
    set y $channel($net)
    if {$y_end > $y} {
        vwire m1 $x [expr {$y - 0.2}] $y_end 0.23
    } else {
        vwire m1 $x $y_end [expr {$y + 0.2}] 0.23
    }
    via1 $x $y
}

puts "drawing ref_mirror"
cellname create ref_mirror
load ref_mirror
box values 0 0 0 0

# Set out the pair array: six columns of single 40/20 devices in two rows, dummies in the outer columns
# The centre falls in the gap between the second and third MIM squares, where pgate comes down.
set pitch 22.0
set x_first 11.0
set y_bottom 55.0
set y_top 97.5
set x_centre [expr {$x_first + 2.5 * $pitch}]
proc column {index} {
    global pitch x_first
    return [expr {$x_first + $index * $pitch}]
}
set strips {-10.145 10.145}

# Assign each row's devices: name, column, net of the left strip, net of the right strip
# The rows read MIN1 MOUT1 MOUT2 MIN2 over MOUT3 MIN3 MIN4 MOUT4, so both sides share one centroid and each
# stack position has its input and output devices side by side. Sources face outwards, so the two halves mirror.
set row_devices(top) {
    MIN1 1 vdd in1
    MOUT1 2 vdd out1
    MOUT2 3 out2 out1
    MIN2 4 in2 in1
}
set row_devices(bottom) {
    MOUT3 1 out2 out3
    MIN3 2 in2 in3
    MIN4 3 src_in in3
    MOUT4 4 src_out out3
}
set row_y(top) $y_top
set row_y(bottom) $y_bottom

# Give each net a metal 2 track over each row, as an offset from the row centre
array set track {
    top,vdd 3.6 top,in1 2.4 top,out1 1.2 top,out2 0 top,in2 -1.2
    bottom,vdd 3.6 bottom,out2 2.4 bottom,in2 1.2 bottom,out3 0 bottom,in3 -1.2
    bottom,src_in -2.4 bottom,src_out -3.6
}

# Place the pair and its dummies
puts "placing the pair"
set dummy 0
foreach row {top bottom} {
    set y $row_y($row)
    foreach {name index left_net right_net} $row_devices($row) {
        device $name pfet_01v8 [column $index] $y w 40 l 20 topc 1 botc 0
    }
    foreach index {0 5} {
        device MDUMMY[incr dummy] pfet_01v8 [column $index] $y w 40 l 20 topc 1 botc 0
    }
}

# Connect each strip to its net's track, and record how far each track must reach
foreach row {top bottom} {
    set y $row_y($row)
    foreach {name index left_net right_net} $row_devices($row) {
        set x [column $index]
        foreach offset $strips net [list $left_net $right_net] {
            via1 [expr {$x + $offset}] [expr {$y + $track($row,$net)}]
            lappend reach($row,$net) [expr {$x + $offset}]
        }
    }
    foreach index {0 5} {
        set x [column $index]
        foreach offset $strips {
            via1 [expr {$x + $offset}] [expr {$y + $track($row,vdd)}]
        }
    }
}

# Draw the gate bars, on pgate across the pair in each row and on vdd over each dummy
foreach row {top bottom} {
    set y [expr {$row_y($row) + 20.32}]
    hwire m1 [expr {[column 1] - 9.9}] [expr {[column 4] + 9.9}] $y 0.23
    foreach index {0 5} {
        hwire m1 [expr {[column $index] - 9.9}] [expr {[column $index] + 9.9}] $y 0.23
    }
}

# Tie the two pgate bars through the gap at the centre, and run down to the channel
vwire m1 $x_centre [expr {$channel(pgate) - 0.2}] [expr {$y_top + 20.435}] 0.3
via1 $x_centre $channel(pgate)

# Join out2 and in2 between the rows on metal 3
foreach {net index} {out2 2 in2 3} {
    set x [column $index]
    set upper [expr {$y_top + $track(top,$net)}]
    set lower [expr {$y_bottom + $track(bottom,$net)}]
    via2 $x $upper
    via2 $x $lower
    vwire m3 $x $lower $upper 0.4
    lappend reach(top,$net) $x
    lappend reach(bottom,$net) $x
}

# Place the cascodes right of the array, each in its own well with its tap on the inner side
# Each gate is taken out on the outer side. Each source faces its tap and meets the pair's source track, which runs
# on from the array.
puts "placing the cascodes"
set y_cascode 51.0
foreach {name x side d_net s_net} {MCIN 240.0 1 iref src_in MCOUT 255.0 -1 refline src_out} {
    device $name pfet_01v8_lvt $x $y_cascode w 40 l 2 topc 1 botc 0
    set y_gate [expr {$y_cascode + 20.32}]
    set x_gate [expr {$x - $side * 2.2}]
    hwire m1 [expr {min($x_gate, $x - 0.9) - 0.115}] [expr {max($x_gate, $x + 0.9) + 0.115}] $y_gate 0.23
    drop $x_gate [expr {$y_gate + 0.115}] vcasp
    drop [expr {$x - $side * 1.145}] [expr {$y_cascode - 20.0}] $d_net
    set y_source [expr {$y_bottom + $track(bottom,$s_net)}]
    set x_source [expr {$x + $side * 1.145}]
    set x_tap [expr {$x + $side * 2.3}]
    via1 $x_source $y_source
    ntap [expr {$x_tap - 0.085}] [expr {$y_cascode - 19.0}] [expr {$x_tap + 0.085}] [expr {$y_cascode + 19.0}]
    mcon $x_tap $y_source
    via1 $x_tap $y_source
    lappend reach(bottom,$s_net) $x_source $x_tap
    rect nwell [expr {min($x_tap - 0.4, $x - 1.8)}] [expr {$y_cascode - 20.5}] [expr {max($x_tap + 0.4, $x + 1.8)}] [expr {$y_cascode + 20.5}]
}

# Draw the tracks over the rows, vdd from end to end
foreach row {top bottom} {
    foreach name [array names track $row,*] {
        set net [lindex [split $name ,] 1]
        set y [expr {$row_y($row) + $track($name)}]
        if {$net eq "vdd"} {
            hwire m2 0.0 132.0 $y 0.4
        } else {
            set xs [lsort -real $reach($name)]
            hwire m2 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $y 0.4
        }
    }
}

# Draw the array's well with taps around it and between the columns
# Every point of a 40 um diffusion must lie within 15 um of an n-tap (LU.3), which the taps along the top and
# bottom alone miss. The column taps carry no metal, so the gate bars and pgate cross them in metal 1.
rect nwell -0.4 [expr {$y_bottom - 21.2}] 132.4 [expr {$y_top + 21.7}]
set y_array_tap [expr {$y_top + 21.185}]
set y_lower_tap [expr {$y_bottom - 20.8}]
for {set index 0} {$index < 7} {incr index} {
    set x [expr {[column $index] - $pitch / 2.0}]
    ntap [expr {$x - 0.085}] [expr {$y_lower_tap - 0.085}] [expr {$x + 0.085}] [expr {$y_array_tap + 0.085}]
}

# Run metal 1 over the top and bottom taps
# The bottom one is split at the centre, where pgate comes down.
ntap -0.085 [expr {$y_array_tap - 0.085}] 132.085 [expr {$y_array_tap + 0.085}]
hwire m1 0.0 132.0 $y_array_tap 0.31
for {set x 2.0} {$x < 132.0} {set x [expr {$x + 4.0}]} {
    mcon $x $y_array_tap
}
foreach {x0 x1} [list -0.085 [expr {$x_centre - 1.0}] [expr {$x_centre + 1.0}] 132.085] {
    ntap $x0 [expr {$y_lower_tap - 0.085}] $x1 [expr {$y_lower_tap + 0.085}]
    hwire m1 [expr {max($x0, 0.0)}] [expr {min($x1, 132.0)}] $y_lower_tap 0.31
}
for {set x 2.0} {$x < 132.0} {set x [expr {$x + 4.0}]} {
    if {abs($x - $x_centre) > 1.5} {
        mcon $x $y_lower_tap
    }
}

# Tie the tap to the top row's vdd track, and the dummies' gates to vdd
set y_top_vdd [expr {$y_top + $track(top,vdd)}]
set y_bottom_vdd [expr {$y_bottom + $track(bottom,vdd)}]
for {set index 0} {$index < 6} {incr index} {
    set x [column $index]
    via1 $x $y_array_tap
    vwire m2 $x [expr {$y_top_vdd - 0.2}] [expr {$y_array_tap + 0.16}] 0.4
}
foreach index {0 5} {
    set x [column $index]
    vwire m1 $x [expr {$y_top + 20.3}] $y_array_tap 1.0
    via1 $x [expr {$y_bottom + 20.32}]
    vwire m2 $x [expr {$y_bottom_vdd - 0.2}] [expr {$y_bottom + 20.48}] 0.4
}

# Join the rows' vdd tracks and the lower tap at both ends
foreach x [list [expr {[column 0] - 4.0}] [expr {[column 5] + 4.0}]] {
    via2 $x $y_top_vdd
    via2 $x $y_bottom_vdd
    via1 $x $y_lower_tap
    via2 $x $y_lower_tap
    vwire m3 $x $y_lower_tap $y_top_vdd 0.4
}

# Feed the channel's vdd from the lower tap, between the third and fourth MIM squares
drop 99.0 $y_lower_tap vdd

# Run the channel tracks
foreach {net y} [array get channel] {
    set start [expr {$net in {vdd iref} ? 35.0 : $net eq "vss" ? 30.0 : $net eq "pgate" ? $x_centre - 0.3 : 200.0}]
    hwire m2 $start 405.7 $y 0.3
}

# Place a device in the row above the channel, gate contact on top, and wire it down
# The gate contact runs out to the right and down beside the drain strip, so that every terminal reaches its
# track in metal 1.
proc place_upper {name type x w l s_net d_net g_net} {
    set y [expr {31.0 + $w / 2.0}]
    device $name $type $x $y w $w l $l topc 1 botc 0
    set offset [expr {$l / 2.0 + 0.145}]
    drop [expr {$x - $offset}] 31.0 $s_net
    drop [expr {$x + $offset}] 31.0 $d_net
    set y_gate [expr {31.0 + $w + 0.32}]
    set x_gate [expr {$x + $offset + 1.055}]
    hwire m1 [expr {$x - $l / 2.0 + 0.02}] [expr {$x_gate + 0.115}] $y_gate 0.23
    drop $x_gate [expr {$y_gate + 0.115}] $g_net
}

# Place a device in the row below the channel, gate contact underneath
proc place_lower {name type x w l s_net d_net g_net} {
    set y [expr {19.0 - $w / 2.0}]
    device $name $type $x $y w $w l $l topc 0 botc 1
    set offset [expr {$l / 2.0 + 0.145}]
    drop [expr {$x - $offset}] 19.0 $s_net
    drop [expr {$x + $offset}] 19.0 $d_net
    set y_gate [expr {19.0 - $w - 0.275}]
    set x_gate [expr {$x + $offset + 1.055}]
    hwire m1 [expr {$x - $l / 2.0 + 0.02}] [expr {$x_gate + 0.115}] $y_gate 0.23
    drop $x_gate [expr {$y_gate - 0.115}] $g_net
}

# Place the sense devices in a well on det_source
puts "placing the detector and the switches"
place_upper MSENSE pfet_01v8 275.0 4 20 det_source det pgate
place_upper MDET pfet_01v8 292.0 0.42 8 det_source det iref_sense
set y_det_tap 36.2
rect nwell 262.6 30.6 297.0 36.7
tap_bar 263.0 296.5 $y_det_tap
drop 263.2 $y_det_tap det_source

# Place the switches, the inverters' pfets and the bias copy in a well on vdd
place_upper MDETEN pfet_01v8 302.0 1 0.5 vdd det_source en_n
place_upper MPGATE pfet_01v8 306.0 1 0.5 vdd pgate en_on
place_upper MENP1 pfet_01v8 310.0 1 0.5 vdd en_n en
place_upper MENP2 pfet_01v8 314.0 1 0.5 vdd en_on en_n
place_upper MBIAS pfet_01v8 327.0 0.71 20 vdd bias pgate
set y_vdd_tap 33.685
rect nwell 300.0 30.6 346.5 34.2
tap_bar 300.5 346.0 $y_vdd_tap

# Tie the well's tap to the channel's vdd
set x_vdd 345.0
via1 $x_vdd $y_vdd_tap
via2 $x_vdd $y_vdd_tap
via2 $x_vdd $channel(vdd)
vwire m3 $x_vdd $channel(vdd) $y_vdd_tap 0.4

# Place the follower above the channel, sources on pgate and drain on vdd, with its gate taken out on the right
# Its 40 um fingers and the tail's 20 um one are too tall for the row below the channel, so both sit above it,
# right of the well on vdd.
set x_follower 352.0
set x_tail 357.0
device MFOL nfet_01v8_lvt $x_follower 51.0 w 40 l 0.5 nf 2 topc 1 botc 0
foreach offset {-0.79 0 0.79} net {pgate vdd pgate} {
    drop [expr {$x_follower + $offset}] 31.0 $net
}
set y_gate 71.275
set x_gate [expr {$x_follower + 1.845}]
hwire m1 [expr {$x_follower - 0.5}] [expr {$x_gate + 0.115}] $y_gate 0.23
drop $x_gate [expr {$y_gate + 0.115}] iref_sense

# Place the tail, source on vss
place_upper MTAIL nfet_01v8 $x_tail 20 1 vss pgate det

# Tap the substrate beside the two and tie it to vss
set x_substrate 361.0
box values [expr {$x_substrate - 0.085}]um 32.0um [expr {$x_substrate + 0.085}]um 70.0um
sky130::subconn_draw
vwire m1 $x_substrate 32.0 70.0 0.29
for {set y 33.0} {$y < 70.0} {set y [expr {$y + 3.0}]} {
    mcon $x_substrate $y
}
drop $x_substrate 32.0 vss

# Place the diode, the shutdown switches and the inverters' nfets
place_lower MTD nfet_01v8 375.0 2 1 vss det det
place_lower MDETOFF nfet_01v8 380.0 1 0.5 vss det en_n
place_lower MCLAMP nfet_01v8 388.0 1 8 vss iref en_n
place_lower MENN1 nfet_01v8 397.0 1 0.5 vss en_n en
place_lower MENN2 nfet_01v8 401.0 1 0.5 vss en_on en_n

# Tap the substrate under the lower row and tie it to vss
set y_substrate 7.385
box values 354.0um [expr {$y_substrate - 0.085}]um 405.0um [expr {$y_substrate + 0.085}]um
sky130::subconn_draw
hwire m1 353.35 405.0 $y_substrate 0.31
for {set x 355.0} {$x < 405.0} {set x [expr {$x + 3.0}]} {
    mcon $x $y_substrate
}
drop 353.5 [expr {$y_substrate - 0.155}] vss

# Place the pin capacitors in a row, bottom plates filled together and tied to vss
puts "placing the capacitors"
set y_cap 16.0
for {set index 0} {$index < 6} {incr index} {
    device CPIN[expr {$index + 1}] cap_mim_m3_1 [expr {16.5 + 33.0 * $index}] $y_cap w 30 l 30
}
rect m3 1.3 0.8 198.16 31.2
for {set index 1} {$index < 6} {incr index} {
    via2 [expr {33.0 * $index + 0.8}] $channel(vss)
}

# Join the top plates above the row and bring them down to the iref track
# The metal 3 landing stands 2.6 um right of the last capacitor, because metal 3 apart from a bottom plate must
# keep 1.34 um from a MIM.
for {set index 0} {$index < 6} {incr index} {
    set x [expr {16.5 + 33.0 * $index}]
    rect m4 [expr {$x - 2.0}] 30.0 [expr {$x + 2.0}] 32.5
}
rect m4 14.5 31.7 199.8 32.5
rect m4 199.2 28.3 199.8 32.5
rect m3 199.1 28.5 199.9 31.5
via3 199.5 31.0
via2 199.5 $channel(iref)

# Split the gate capacitor into four 20/20 parts, one under each of the middle four MIM squares
# Each part with its well and taps lies wholly inside its square, so nothing from the well up to metal 1 crosses a
# MIM edge. The top tap's li runs under the iref drop, and only its left end has a contact.
for {set index 1} {$index < 5} {incr index} {
    set x [expr {16.5 + 33.0 * $index}]
    device MCAP$index pfet_01v8 $x 14.5 w 20 l 20 topc 1 botc 0
    rect m1 [expr {$x - 10.85}] 3.3 [expr {$x + 10.26}] 4.6
    ntap [expr {$x - 9.0}] 3.415 [expr {$x + 9.0}] 3.585
    for {set offset -8.0} {$offset <= 8.0} {set offset [expr {$offset + 4.0}]} {
        mcon [expr {$x + $offset}] 3.5
    }
    ntap [expr {$x - 10.0}] 25.515 [expr {$x + 9.0}] 25.685
    mcon [expr {$x - 9.7}] 25.6
    rect m1 [expr {$x - 10.815}] 25.45 [expr {$x - 9.555}] 25.75
    rect nwell [expr {$x - 11.0}] 3.0 [expr {$x + 10.5}] 26.1
    drop [expr {$x - 10.7}] 3.3 vdd
    drop $x 24.82 iref
}

# Label the ports on the channel tracks at the right edge, in the netlist's order
foreach net {vdd vss iref iref_sense refline bias vcasp en} {
    pin $net m2 405.4 $channel($net)
}

# Write the layout
select top cell
gds write $out/ref_mirror.gds
puts "wrote $out/ref_mirror.gds"
quit -noprompt
