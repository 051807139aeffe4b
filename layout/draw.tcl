# Drawing procedures of the cells' Magic scripts (layout/lna_core.tcl, layout/esd_clamp.tcl)

# Paint one rectangle.
proc R {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# A via stack from metal level lo to hi (1..6; 6 is TopMetal1) over the box, each metal
# reaching grow um past the cut area so that every enclosure rule holds.
proc stack {lo hi x0 y0 x1 y1} {
    set vias {- via1 via2 via3 via4 via5}
    set metals {- m1 m2 m3 m4 m5 m6}
    for {set level $lo} {$level <= $hi} {incr level} {
        set g [expr {$level == 6 ? 0.45 : ($level == 5 ? 0.12 : 0.07)}]
        R [lindex $metals $level] [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]
        if {$level < $hi} { R [lindex $vias $level] $x0 $y0 $x1 $y1 }
    }
}

# A label on a layer at a point.
proc L {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# Place a cell so that its own origin lands at (x, y); give the instance its name.
# Returns the instance's bounding box.
proc place {cell name x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $name
    return [box values]
}
