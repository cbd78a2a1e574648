# Analog core layout

set out [lindex $argv end]
source [file join [file dirname [info script]] draw.tcl]

# Read the drawn blocks
foreach block {unit_array steer_row ref_mirror cas_bias splitter} {
    gds read $out/$block.gds
}

# Column pitch, the row's top edge and the select offsets in a column, um
set pitch 18.2
set top_edge 42.4
set bottom_edge -76.0
set select_offsets {out 1.6 ref 5.8 split 10.0}

# Sample feed-throughs run down each column at this offset, clear of the hold capacitor's plate (0.6 to 16.4)
# and of every cell's metal 1, and turn into the next column's sample input below the array.
set feed_offset 16.9
set sample_offset 0.6
set array_bottom -4.4
set y_jog -5.2

# Channel tracks on metal 3 between the left blocks (right edges at -20) and the array, x centre and width
# Signal tracks are 0.5 um, which holds a via2's 0.41 um metal 3 landing; vdd and vss are 0.8 um for their
# 100 um runs to the bottom pins.
array set track {
    bias    {-18.4 0.5}
    vcasp   {-17.3 0.5}
    b2      {-16.6 0.5}
    iref    {-16.0 0.5}
    vss     {-15.0 0.8}
    refline {-13.6 0.5}
    b1      {-12.4 0.5}
    iout    {-11.4 0.5}
    vdd     {-10.0 0.8}
    b0      {-8.2 0.5}
    nsplit  {-7.0 0.5}
    vcasn   {-5.5 0.5}
    en      {-1.3 0.5}
}

# Runs under the array to the steering row's header and en inverter
set y_vdd_run -9.0
set y_en_run -7.0
set x_row_vdd 641.0
set y_row_vdd [expr {23.8 + 8.0}]
set x_row_en 647.6
set x_row_en_gate 649.5
set y_row_en [expr {23.8 + 7.0}]

proc track_x {net} {
    global track
    return [lindex $track($net) 0]
}

# Draw a channel track from y0 to y1
# A track reaches 0.205 um beyond its last via, or stops at the core's edge.
proc track_run {net y0 y1} {
    global track top_edge bottom_edge
    lassign $track($net) x width
    set half [expr {$width / 2.0}]
    set low [expr {max(min($y0, $y1) - 0.205, $bottom_edge)}]
    set high [expr {min(max($y0, $y1) + 0.205, $top_edge)}]
    rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Run a metal 2 stub at y from x0 onto a track, with its via
proc stub {net x0 y {height 0.36}} {
    set x [track_x $net]
    set half [expr {$height / 2.0}]
    rect m2 [expr {min($x0, $x)}] [expr {$y - $half}] [expr {max($x0, $x)}] [expr {$y + $half}]
    via2_pad $x $y
}

# Land a via2 with pads on both metals
proc via2_pad {x y} {
    centred $x $y 0.45 0.36
    paint m2
    centred $x $y 0.41 0.41
    paint m3
    via2 $x $y
}

# Run a metal 1 stub at y from x0 onto a track, stacking via1 and via2
proc m1_stub {net x0 y} {
    set x [track_x $net]
    rect m1 [expr {min($x0, $x)}] [expr {$y - 0.15}] [expr {max($x0, $x)}] [expr {$y + 0.15}]
    via1 $x $y
    via2_pad $x $y
}

# Place the blocks
puts "placing laocalidac_core"
cellname create laocalidac_core
load laocalidac_core
box values 0 0 0 0
foreach {block name x y} {
    unit_array xarray 0 0
    steer_row xsteer 0 23.8
    ref_mirror xmirror -425.7 -76.8
    cas_bias xbias -103.8 0
    splitter xsplit -131.7 30.6
} {
    getcell $block child 0 0 parent ${x}um ${y}um
    identify $name
}

# Mirror pins, on metal 2 at its right edge
foreach {net y} {vss -56.8 refline -56.0 en -52.0 bias -51.2 iref -50.4 vcasp -48.8 iref -48.0 vdd -47.2} {
    stub $net -20.0 $y
}

# Bias pins
stub vcasp -20.0 12.0
stub vcasn -20.0 13.8
m1_stub vdd -20.7 17.1

# Bias input: metal 3 over the bias onto its pin, joining the leftmost track
rect m3 -100.2 10.85 [track_x bias] 11.35
via2_pad -100.0 11.1

# Bias en: metal 2 across the channel, then metal 3 over the bias onto its pin
stub en -19.4 4.9
via2_pad -19.4 4.9
rect m3 -60.2 4.65 -19.4 5.15
via2_pad -60.0 4.9

# Bias ground: down from the end of its rail, then along metal 2 to the track
rect m1 -54.95 -2.15 -54.65 0.6
via1 -54.8 -2.0
stub vss -54.8 -2.0

# vsplit: up from the bias's pin, round the splitter's left end and onto its pin
via2_pad -97.0 12.9
rect m3 -97.25 12.9 -96.75 22.25
rect m3 -134.25 21.75 -96.75 22.25
rect m3 -134.25 21.75 -133.75 31.73
via2_pad -134.0 31.73
via1 -134.0 31.73
rect m1 -134.0 31.615 -131.0 31.845

# Splitter pins
foreach {net y} {nsplit 33.5 iout 36.5 vdd 37.1 b2 37.7 b1 38.9 b0 40.1 vdd 41.3} {
    stub $net -20.0 $y
}
m1_stub vss -20.2 31.15

# Array pins, on metal 2 at its left edge
foreach {net y height} {vcasn 8.75 0.3 vdd 10.2 0.4 vss 16.5 0.4 refline 18.0 0.2} {
    stub $net 0.1 $y $height
}

# Steering row pins; its dump strap joins vdd here
foreach {net y} {iout 27.0 refline 27.7 nsplit 28.4 vdd 29.1 vss 29.8} {
    stub $net 0.1 $y 0.4
}

# Draw the tracks
track_run bias -51.2 11.1
track_run vcasp -48.8 12.0
track_run iref $bottom_edge -48.0
track_run vss $bottom_edge 31.15
track_run refline -56.0 27.7
track_run iout $bottom_edge 36.5
track_run vdd $bottom_edge 41.3
track_run nsplit 28.4 33.5
track_run vcasn 8.75 13.8
track_run en -52.0 $top_edge
foreach net {b2 b1 b0} y {37.7 38.9 40.1} {
    track_run $net $y $top_edge
}

# Supply run under the array to the steering row's header
stub vdd $x_row_vdd $y_vdd_run 0.8
via1 $x_row_vdd $y_vdd_run
vwire m1 $x_row_vdd $y_vdd_run $y_row_vdd 0.5
via1 $x_row_vdd $y_row_vdd

# en run under the array to the steering row's inverter
set en_x [track_x en]
rect m3 $en_x [expr {$y_en_run - 0.25}] [expr {$x_row_en + 0.205}] [expr {$y_en_run + 0.25}]
via2_pad $x_row_en $y_en_run
via1 $x_row_en $y_en_run
vwire m1 $x_row_en $y_en_run [expr {$y_row_en + 0.115}] 0.23
hwire m1 [expr {$x_row_en - 0.115}] $x_row_en_gate $y_row_en 0.23

# Sample feed-throughs, each down a column and into the sample input of the column to its right
set order [concat dummy [placement] dummy]
for {set column 0} {$column < 33} {incr column} {
    set x_feed [expr {$column * $pitch + $feed_offset}]
    set x_sample [expr {($column + 1) * $pitch + $sample_offset}]
    vwire m1 $x_feed [expr {$y_jog - 0.16}] $top_edge 0.23
    vwire m1 $x_sample [expr {$y_jog - 0.16}] $array_bottom 0.28
    via1 $x_feed $y_jog
    via1 $x_sample $y_jog
    hwire m2 [expr {$x_feed - 0.16}] [expr {$x_sample + 0.16}] $y_jog 0.32
}

# Label the ports in the netlist's order
# Analog pins are on the bottom edge, digital pins on the top edge.
proc edge_pin {name layer x y width} {
    set half [expr {$width / 2.0}]
    if {$y > 0} {
        rect $layer [expr {$x - $half}] [expr {$y - 0.4}] [expr {$x + $half}] $y
        pin $name $layer $x [expr {$y - 0.2}]
    } else {
        rect $layer [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + 0.4}]
        pin $name $layer $x [expr {$y + 0.2}]
    }
}
foreach net {vdd vss iref iout} {
    lassign $track($net) x width
    edge_pin $net m3 $x $bottom_edge $width
}
edge_pin en m3 [track_x en] $top_edge 0.5
for {set unit 0} {$unit <= 32} {incr unit} {
    set column [lsearch $order $unit]
    edge_pin sample$unit m1 [expr {($column - 1) * $pitch + $feed_offset}] $top_edge 0.23
}
foreach {select offset} $select_offsets {
    for {set unit 0} {$unit <= 32} {incr unit} {
        if {($select eq "out" && $unit == 31) || ($select eq "split" && $unit < 31)} {
            continue
        }
        edge_pin sel_$select$unit m1 [expr {[lsearch $order $unit] * $pitch + $offset}] $top_edge 0.23
    }
}
foreach bit {b2 b1 b0} {
    edge_pin $bit m3 [track_x $bit] $top_edge 0.5
}

# Write the layout and its abstract
select top cell
gds write $out/laocalidac_core.gds
puts "wrote $out/laocalidac_core.gds"
lef write $out/laocalidac_core.lef -hide
puts "wrote $out/laocalidac_core.lef"
quit -noprompt
