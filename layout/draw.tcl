# Drawing procedures shared by the layout scripts

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc centred {x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    box values [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x + $dx}]um [expr {$y + $dy}]um
}

# Place one device of the kit's generator, gate centred at x y, and flatten it
# The generator centres the bounding box, so the gate of a transistor with one gate contact, or a MIM capacitor
# with its bottom plate contact, lies off the origin.
proc device {name type x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
    if {[string match *fet* $type]} {
        set centre [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
    } else {
        set centre mimcap
    }
    pushstack $cell
    select top cell
    lassign [select bbox] left bottom right top
    box values [expr {$left / 200.0}]um [expr {$bottom / 200.0}]um [expr {$right / 200.0}]um [expr {$top / 200.0}]um
    select clear
    select area $centre
    lassign [select bbox] left bottom right top
    select clear
    popstack
    set origin [list [expr {round($x * 200) - ($left + $right) / 2}] [expr {round($y * 200) - ($bottom + $top) / 2}]]
    getcell $cell child 0 0 parent {*}$origin
    identify $name
    flatten -doinplace $name
}

# Contacts from li to m1, m1 to m2 and m2 to m3, with metal pads large enough for the area rules
proc mcon {x y} {
    centred $x $y 0.17 0.17
    paint mcon
    centred $x $y 0.33 0.33
    paint li
    centred $x $y 0.29 0.31
    paint m1
}

proc via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
    centred $x $y 0.32 0.32
    paint m1
    paint m2
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

proc pin {name layer x y} {
    centred $x $y 0.1 0.1
    label $name c $layer
    port make
}

# Draw a wire by its centre line, um
proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Draw an n-tap strip, the contact over the box with tap diffusion 0.12 um and li 0.08 um around it
proc ntap {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint nsc
    rect nsd [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
}

# Draw a tap bar along y with metal 1 over it and a contact every 3 um
proc tap_bar {x0 x1 y} {
    ntap $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    hwire m1 $x0 $x1 $y 0.31
    for {set x [expr {$x0 + 0.5}]} {$x < $x1} {set x [expr {$x + 3.0}]} {
        mcon $x $y
    }
}

# Order of the 33 cells from left to right: the spare in the middle, unit 31 right of it, and the thermometer
# units in pairs about the midpoint of those two, even units to the left and odd units to the right
proc placement {} {
    set slots [lrepeat 33 {}]
    lset slots 16 32
    lset slots 17 31
    for {set unit 0} {$unit <= 30} {incr unit} {
        set k [expr {$unit / 2}]
        lset slots [expr {$unit % 2 ? 18 + $k : 15 - $k}] $unit
    }
    return $slots
}
