# Cascode bias layout

set out [lindex $argv end]
file mkdir $out
source [file join [file dirname [info script]] draw.tcl]

# Block width and PMOS row, um
set width 83.8
set row_y 11.4
set row_x0 3.0
set row_pitch 4.85

# Straps over the PMOS row and local tracks below it, um
# The vcasn strap sits at 13.8, so that it lines up with the array's vcasn strap when the block is placed 5.05 um
# below the array's origin.
array set strap {
    vdd    15.6
    pmir   14.7
    vcasn  13.8
    vsplit 12.9
    vcasp  12.0
    bias   11.1
    en     4.9
    en_n   4.1
    en_on  3.3
}
array set reach {}

# Run a wire up from y0 to a strap and drop a via on it
# A wire that reaches the PMOS row must pass between its source and drain columns.
proc riser {net x y0} {
    global strap reach row_y row_x0 row_pitch
    set y $strap($net)
    if {$y > $row_y - 5.2} {
        set offset [expr {fmod($x - $row_x0 + $row_pitch / 2.0, $row_pitch) - $row_pitch / 2.0}]
        if {abs($offset) > 1.71} {
            error "riser for $net at x = $x meets a column of the PMOS row"
        }
    }
    vwire m1 $x $y0 [expr {$y + 0.16}] 0.23
    via1 $x $y
    lappend reach($net) $x
}

# Run a source down to the bottom rail
proc drop {x y1} {
    vwire m1 $x 0.39 $y1 0.23
}

# Place the PMOS row: MPMIR in the middle, MPCASN and MPSPLIT copies alternating outwards
puts "drawing cas_bias"
cellname create cas_bias
load cas_bias
box values 0 0 0 0
set casn 0
set split 0
for {set k 0} {$k < 17} {incr k} {
    set x [expr {$row_x0 + $k * $row_pitch}]
    set distance [expr {abs($k - 8)}]
    if {$distance == 0} {
        set name MPMIR
        set net pmir
    } elseif {$distance % 2} {
        set name MPCASN[incr casn]
        set net vcasn
    } else {
        set name MPSPLIT[incr split]
        set net vsplit
    }
    device $name pfet_01v8 $x $row_y w 10 l 4 topc 0 botc 1 viagate 0
    set source [expr {$x - 2.145}]
    set drain [expr {$x + 2.145}]
    vwire m1 $source 16.3 17.19 0.23
    via1 $source $strap(vdd)
    lappend reach(vdd) $source
    via1 $drain $strap($net)
    lappend reach($net) $drain
    mcon $source 17.035
}

# Join the row's gates and tie MPMIR as a diode
set gate_y0 [expr {$row_y - 5.405}]
set gate_y1 [expr {$row_y - 5.235}]
rect li [expr {$row_x0 - 2.0}] $gate_y0 [expr {$row_x0 + 16 * $row_pitch + 2.0}] $gate_y1
set mir_drain [expr {$row_x0 + 8 * $row_pitch + 2.145}]
rect li [expr {$mir_drain - 0.145}] $gate_y0 [expr {$mir_drain + 0.085}] [expr {$row_y - 5.0}]

# Draw the well and the tap along the top
rect nwell 0.4 5.9 83.4 17.45
rect nwell 50.45 0.1 83.4 5.9
box values 0.9um 16.95um 82.9um 17.12um
paint nsc
rect nsd 0.78 16.83 83.02 17.24
rect li 0.9 16.95 82.9 17.12
rect m1 0.2 16.88 83.3 17.19

# Draw the bottom rails: vss over a substrate tap, vdd over a well tap
box values 0.6um 0.465um 49.9um 0.635um
sky130::subconn_draw
rect m1 0.2 0.39 49.4 0.71
box values 50.9um 0.465um 82.9um 0.635um
paint nsc
rect nsd 50.78 0.345 83.02 0.755
rect li 50.9 0.465 82.9 0.635
rect m1 50.6 0.39 83.3 0.71
for {set x 0.9} {$x < 49.4} {set x [expr {$x + 1.5}]} {
    mcon $x 0.55
}
for {set x 51.2} {$x < 83.0} {set x [expr {$x + 1.5}]} {
    mcon $x 0.55
}

# Place the bias mirror, MNREF in the middle
device MNCASP nfet_01v8 4.4 2.5 w 2 l 4 topc 0 botc 1 viagate 0
device MNREF nfet_01v8 9.25 2.5 w 2 l 4 topc 0 botc 1 viagate 0
device MNMIR nfet_01v8 14.1 2.5 w 2 l 4 topc 0 botc 1 viagate 0
rect li 2.4 1.14 16.1 1.31
rect li 11.25 1.14 11.48 1.5
foreach x {2.255 7.105 11.955} {
    drop $x 1.6
}
riser vcasp 6.545 3.4
riser bias 11.395 3.4
riser pmir 16.245 3.4

# Place the unit and splitter replicas with their triode resistors
device MRCASN nfet_01v8 24.0 4.31 w 0.42 l 13.5 topc 0 botc 1 viagate 0
device MRSPLIT1 nfet_01v8 26.0 3.01 w 0.42 l 9.5 topc 0 botc 1 viagate 0
device MRSPLIT2 nfet_01v8 26.0 1.71 w 0.42 l 9.5 topc 0 botc 1 viagate 0
device MCASN nfet_01v8 32.0 4.32 w 1 l 0.5 topc 0 botc 1 viagate 0
device MSPLIT nfet_01v8 37.3 3.5 w 4 l 8 topc 0 botc 1 viagate 0

# Tie the resistor gates to vdd
foreach y {1.225 2.525 3.825} {
    mcon 27.25 $y
}
riser vdd 27.25 1.07

# Wire the resistors: MRCASN to MCASN, MRSPLIT1 to MSPLIT, and the two MRSPLIT halves in series
drop 17.105 4.2
drop 30.895 1.8
rect li 30.81 4.225 31.69 4.395
rect m1 30.78 2.895 33.27 3.125
rect m1 20.99 1.5 21.22 3.22

# Tie MCASN and MSPLIT as diodes
rect li 32.25 3.46 32.48 3.84
riser vcasn 32.395 4.7
rect li 41.3 1.14 41.53 1.52
riser vsplit 41.445 5.4

# Place the shutdown pulls and the local inverters, n side
device MOFFSPLIT nfet_01v8 44.4 1.71 w 0.42 l 1 topc 0 botc 1 viagate 0
device MOFFCASN nfet_01v8 46.25 1.71 w 0.42 l 1 topc 0 botc 1 viagate 0
device MENN2 nfet_01v8 47.85 2.0 w 1 l 0.5 topc 0 botc 1 viagate 0
device MENN1 nfet_01v8 49.55 2.0 w 1 l 0.5 topc 0 botc 1 viagate 0
foreach x {43.755 45.605 47.455 49.155} {
    drop $x 1.6
}

# Wire the n-side gates and drains
rect li 43.135 1.14 48.1 1.31
mcon 43.3 1.225
riser en_n 43.3 1.07
riser vsplit 45.045 1.8
riser vcasn 46.895 1.8
riser en_on 48.245 2.4
rect li 48.535 1.14 49.3 1.31
mcon 48.7 1.225
riser en 48.7 1.07
riser en_n 49.945 2.4

# Place the local inverters and the shutdown pulls, p side
device MENP1 pfet_01v8 51.25 2.0 w 1 l 0.5 topc 0 botc 1 viagate 0
device MENP2 pfet_01v8 52.95 2.0 w 1 l 0.5 topc 0 botc 1 viagate 0
device MOFFMIR pfet_01v8 54.9 1.71 w 0.42 l 1 topc 0 botc 1 viagate 0
device MOFFCASP pfet_01v8 56.8 1.71 w 0.42 l 1 topc 0 botc 1 viagate 0
device MPCASP pfet_01v8_lvt 68.9 1.85 w 0.7 l 20 topc 0 botc 1 viagate 0
foreach x {50.855 52.555 54.255 56.155 58.755} {
    drop $x 1.6
}

# Wire the p-side gates and drains
# Each pair of en_n and en_on vias sits closer than the m1 spacing, so a bridge joins their pads.
rect li 50.235 1.095 51.0 1.265
mcon 50.4 1.18
riser en 50.4 1.03
riser en_n 51.645 2.4
rect li 51.935 1.095 52.7 1.265
mcon 52.1 1.18
riser en_n 52.1 1.03
rect m1 51.465 3.92 52.28 4.28
riser en_on 53.345 2.4
rect li 53.635 1.095 57.3 1.265
mcon 53.8 1.18
riser en_on 53.8 1.03
rect m1 53.165 3.12 53.98 3.48
riser pmir 55.545 1.8
riser vcasp 57.445 1.8

# Tie MPCASP as a diode
rect li 78.9 1.095 79.13 1.52
riser vcasp 79.045 2.1

# Feed the bottom vdd rail from the strap
riser vdd 80.6 0.6

# Draw the straps, running the three outputs to the right edge
foreach net [array names strap] {
    set xs [lsort -real $reach($net)]
    set x0 [expr {[lindex $xs 0] - 0.3}]
    set x1 [expr {[lindex $xs end] + 0.3}]
    if {$net in {vcasn vsplit vcasp}} {
        set x1 $width
    } elseif {$net in {bias en}} {
        set x0 0
    }
    rect m2 $x0 [expr {$strap($net) - 0.2}] $x1 [expr {$strap($net) + 0.2}]
}

# Label the ports in the netlist's order
pin vdd m1 0.4 17.035
pin vss m1 0.4 0.55
pin bias m2 0.2 $strap(bias)
foreach net {vcasp vcasn vsplit} {
    pin $net m2 [expr {$width - 0.2}] $strap($net)
}
pin en m2 0.2 $strap(en)

# Write the layout
select top cell
gds write $out/cas_bias.gds
puts "wrote $out/cas_bias.gds"
quit -noprompt
