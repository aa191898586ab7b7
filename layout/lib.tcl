# shared drawing procedures; units are microns throughout

# transforms of placed devices: inst -> {child x0 y0 mirror}
array set placed {}

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a straight wire between two points on one layer, width w, centred on the points
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    set left [expr {min($x1, $x2) - $h}]
    set right [expr {max($x1, $x2) + $h}]
    set bottom [expr {min($y1, $y2) - $h}]
    set top [expr {max($y1, $y2) + $h}]
    paint_box $layer $left $bottom $right $top
}

# a path through several points, one layer
proc path {layer w args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
    }
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        wire $layer $w {*}[lrange $points $i [expr {$i + 3}]]
    }
}

# via of the given kind centred at x y; 0.36 um squares clear the kit's enclosure rules
proc via {kind x y {size 0.36}} {
    set h [expr {$size / 2.0}]
    paint_box $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stacked vias from metal a to metal b (1..7, 6 and 7 are TopMetal1 and TopMetal2)
proc stack {x y from to} {
    set kinds {via1 via2 via3 via4 via5 via6}
    for {set m $from} {$m < $to} {incr m} {
        via [lindex $kinds [expr {$m - 1}]] $x $y
    }
}

# device from the kit's generator, its centre placed at x y; mirror flips it about its vertical axis
proc device {inst generator x y parameters {mirror 0}} {
    global placed
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $inst {*}$parameters
    set child [instance list celldef $inst]
    select cell $inst
    if {$mirror} {sideways}
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}]
    select clear
    set placed($inst) [list $child $x $y $mirror]
}

# a placed instance of a drawn cell (its own lower left corner at x y)
proc instance_at {inst cell x y {mirror 0}} {
    global placed
    box values $x $y $x $y
    getcell $cell
    set name [lindex [instance list children] end]
    select cell $name
    identify $inst
    if {$mirror} {sideways}
    select cell $inst
    move to $x $y
    select clear
    set placed($inst) [list $cell $x $y $mirror]
}

# where a label of a placed device lies, in the parent's coordinates
proc term {inst label} {
    global placed
    lassign $placed($inst) child x y mirror
    set top [cellname list self]
    load $child
    box values 0 0 0 0
    findlabel $label
    lassign [box values] lx ly
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    load $top
    set cx [expr {($cx1 + $cx2) / 2.0}]
    set cy [expr {($cy1 + $cy2) / 2.0}]
    if {$mirror} {
        return [list [expr {$x - ($lx - $cx)}] [expr {$y + $ly - $cy}]]
    }
    return [list [expr {$x + $lx - $cx}] [expr {$y + $ly - $cy}]]
}

# port label on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# magic's own rule check of the cell in the edit window; returns the count
proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc: $why ([llength $boxes]) first at [lindex $boxes 0]"
    }
    return $count
}
