# units are microns throughout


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

# places a generated transistor so that its diffusion is centred on xd yd
proc boot_device {inst generator xd yd parameters {mirror 0}} {
    global placed
    device $inst $generator $xd $yd $parameters $mirror
    set fingers [dict get $parameters nf]
    set label [expr {$fingers == 1 ? "D" : "D0"}]
    lassign [term $inst $label] lx ly
    set side [expr {$mirror ? -1 : 1}]
    set dx [expr {$xd - ($lx + $side * 0.255 * $fingers)}]
    set dy [expr {$yd - $ly}]
    select cell $inst
    lassign [box values] x1 y1
    move to [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    select clear
    lassign $placed($inst) child x y mirror
    set placed($inst) [list $child [expr {$x + $dx}] [expr {$y + $dy}] $mirror]
}

# via with its own landing pads: magic wants metal 45 nm past the cut region on one side,
# which a bare 0.36 um via at the end of a wire does not give
proc boot_via {kind x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $kind] {
        paint_box $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    paint_box $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc boot_stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        boot_via via$m $x $y
    }
}

# tap diffusion with its contact and metal1, centred on x y
proc boot_tap {kind x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    paint_box ${kind}diff [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    paint_box ${kind}diffcont [expr {$x - $hw + 0.07}] [expr {$y - $hh + 0.07}] \
        [expr {$x + $hw - 0.07}] [expr {$y + $hh - 0.07}]
}

# a second call finds the cell already drawn and leaves it alone
proc draw_bootsw {} {
    set caller [cellname list self]
    if {"bootsw" in [cellname list allcells]} return
    load bootsw
    box values 0 0 0 0

    # rails and ports
    pin vss metal2 0 0 14 0.6
    pin vddd metal2 0 11.4 14 12
    foreach {name x y} {a 0.7 6.0 y 13.3 6.0 ctl 5.0 1.2 ctlb 9.0 1.2} {
        pin $name metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        boot_via via2 $x $y
    }

    # substrate tie under vss
    boot_tap psub 7.0 0.3 13.4 0.3
    paint_box metal1 0.3 0.12 13.7 0.48
    for {set x 0.6} {$x < 13.5} {set x [expr {$x + 1.0}]} {
        boot_via via1 $x 0.3
    }

    # switch, follower and gate cascode along the gate line
    set nmos {l 0.13 nf 1 viagate 0}
    boot_device xsw sg13_lv_nmos 8.6 7.305 {w 2 l 0.13 nf 4 botc 0 conn_gates 1 viagate 0 viasrc 0}
    boot_device xfollow sg13_lv_nmos 6.6 7.805 [list w 1 {*}$nmos botc 0 viadrn 0]
    boot_device xcascode sg13_lv_nmos 5.7 9.4 [list w 1 {*}$nmos botc 0 viadrn 0 viasrc 0] 1

    # inverter driving x, its nmos returned to cbb
    boot_device xxdown sg13_lv_nmos 1.9 9.335 [list w 0.5 {*}$nmos topc 0 viadrn 0] 1
    boot_device xxup sg13_lv_pmos 3.4 9.335 [list w 0.5 {*}$nmos topc 0 viadrn 0]

    # top plate switch and precharge in the cbt well
    boot_device xtop sg13_lv_pmos 10.35 10.0 [list w 2 {*}$nmos botc 0 viadrn 0 viasrc 0]
    boot_device xcharge sg13_lv_pmos 11.4 9.8 [list w 1 {*}$nmos topc 0 viadrn 0]

    # gate pull-down and bottom plate discharge
    boot_device xgateoff sg13_lv_nmos 5.7 2.8 [list w 1 {*}$nmos topc 0 viadrn 0]
    boot_device xdischarge sg13_lv_nmos 10.4 2.8 [list w 1 {*}$nmos topc 0]

    # boost capacitor over the devices
    device xcb cap_cmim 7.0 6.8 {w 8 l 8}

    # wells: cbt for xtop and xcharge, vddd for xxup, 1.8 um apart as wells of different nets
    paint_box nwell 9.6 8.69 13.04 11.4
    boot_tap nsub 12.55 10.3 0.4 0.4
    paint_box nwell 2.685 8.7 4.74 10.0
    boot_tap nsub 4.3 9.335 0.4 0.5
    boot_via via1 4.3 9.335
    wire metal2 0.36 4.3 9.335 4.3 11.5

    # a: pad to the drain bars of xsw and the source of xfollow
    paint_box metal2 0.55 5.85 9.72 6.15
    foreach dx {-1.02 0 1.02} {
        wire metal2 0.2 [expr {8.6 + $dx}] 6.0 [expr {8.6 + $dx}] 6.8
    }
    wire metal2 0.2 6.855 6.0 6.855 7.6

    # y: source bars of xsw to the pad
    foreach dx {-0.51 0.51} {
        wire metal1 0.26 [expr {8.6 + $dx}] 6.0 [expr {8.6 + $dx}] 6.6
    }
    wire metal1 0.3 7.96 6.0 10.15 6.0
    boot_via via1 10.15 6.0
    wire metal2 0.3 10.15 6.0 13.3 6.0

    # g: gate line from xcascode to xcharge
    paint_box metal1 5.805 8.445 11.53 8.605
    paint_box metal1 5.805 8.445 6.105 9.0
    paint_box metal1 9.945 8.445 10.245 9.5
    paint_box metal1 11.27 8.445 11.53 9.16

    # gn: cascode source down to xgateoff
    wire metal1 0.3 5.445 2.8 5.445 9.0

    # vddd to the cascode gate
    paint_box metal1 5.57 10.04 5.83 10.73
    boot_via via1 5.7 10.55
    wire metal2 0.36 5.7 10.55 5.7 11.5

    # ctl: pad round the left edge to the inverter gates
    wire metal2 0.3 1.0 1.2 5.0 1.2
    boot_via via1 1.0 1.2
    wire metal1 0.2 1.0 1.2 1.0 8.865
    paint_box metal1 0.9 8.785 3.53 8.945

    # x: inverter output to the gate of xtop
    wire metal1 0.26 2.155 9.3 2.155 11.22
    wire metal1 0.26 3.145 9.3 3.145 11.22
    wire metal1 0.16 2.025 11.22 10.48 11.22

    # vddd to xxup and xcharge sources
    wire metal2 0.2 3.655 9.3 3.655 11.5
    wire metal2 0.2 11.655 9.8 11.655 11.5

    # cbt: xtop source, xcharge drain, well tap and the stack
    wire metal1 0.3 10.605 9.9 11.145 9.9
    wire metal1 0.26 11.145 9.8 11.145 10.9
    wire metal1 0.2 11.145 10.9 12.55 10.9
    wire metal1 0.36 12.55 9.72 12.55 10.9
    boot_stack 12.55 9.72 1 5
    # topvia1 needs a 0.62 um region to get its 0.42 um cut
    via via5 12.55 9.72 0.62
    paint_box metal6 10.5 8.9 13.18 10.54

    # cbb: bottom plate stack down to the line under the switch
    # via4 must keep 0.81 um from the mim, so the plate reaches out on a tab
    paint_box metal5 11.5 7.3 12.2 7.9
    boot_stack 12.0 7.6 1 5
    wire metal1 0.3 12.0 5.0 12.0 7.6
    boot_via via1 12.0 5.0
    wire metal2 0.3 1.645 5.0 12.0 5.0
    wire metal2 0.2 10.145 2.8 10.145 5.0
    wire metal1 0.3 6.345 5.0 6.345 7.805
    boot_via via1 6.345 5.0
    wire metal2 0.2 1.645 7.3 1.645 9.335
    boot_via via1 1.645 7.3
    wire metal1 0.3 1.645 5.0 1.645 7.3
    boot_via via1 1.645 5.0

    # ctlb: gate line of xgateoff and xdischarge
    paint_box metal1 5.57 2.0 10.53 2.16
    boot_via via1 9.0 2.08
    wire metal2 0.3 9.0 1.2 9.0 2.08

    # vss to the pull-down sources
    wire metal2 0.2 5.955 0.3 5.955 2.8
    wire metal2 0.2 10.655 0.3 10.655 2.8

    select clear
    if {$caller ne "(UNNAMED)"} {
        load $caller
    }
}

array set ota_unit {}

# row devices keep only metal1 on their strips, the taps adding a via1 where a strap crosses;
# each row shares one body ring drawn clear of the gate contacts instead of a ring per device.
# Contacts cover the middle half of a strip unless a strap crosses further out: that is plenty
# for these currents and shortens the metal1 beside the gates.
proc ota_bare {{cover 50}} {
    return [list guard 0 viasrc 0 viadrn 0 diffcov $cover]
}

# gate contacts only on the side the gate line runs
proc ota_gated {side {cover 50}} {
    return [concat [ota_bare $cover] [expr {$side > 0 ? {botc 0} : {topc 0}}]]
}

proc ota_mos {inst generator x y w l nf {mirror 0} {extra {guard 1}}} {
    global ota_unit
    if {$nf == 1} {
        set parameters [list w $w l $l nf 1 {*}$extra]
    } else {
        set parameters [list w $w l $l nf $nf conn_gates 1 {*}$extra]
    }
    device $inst $generator $x $y $parameters $mirror
    set ota_unit($inst) [list $x $y $w $l $nf $mirror]

    # one row of gate contacts leaves the device off centre: bring its strips back onto y
    if {$nf > 1} {
        set shift [expr {$y - [lindex [term $inst S1] 1]}]
        if {abs($shift) > 0.001} {
            select cell $inst
            move by 0 $shift
            select clear
            lset ::placed($inst) 2 [expr {[lindex $::placed($inst) 2] + $shift}]
        }
    }
}

proc ota_res {inst x y w l} {
    global ota_unit
    device $inst rppd $x $y [list w $w l $l bar 0]
    set ota_unit($inst) [list $x $y $w $l 1 0]
}

proc ota_cap {inst x y size} {
    device $inst cap_cmim $x $y [list w $size l $size]
}

# x of source/drain column i, counted from the device's own left
proc ota_col {inst i} {
    global ota_unit
    lassign $ota_unit($inst) x y w l nf mirror
    set sign [expr {$mirror ? -1 : 1}]
    return [expr {$x + $sign * ($i - $nf / 2.0) * ($l + 0.38)}]
}

# drains take the odd columns of an even finger count, so they sit inside
# with sources on both outer strips; otherwise the even columns
proc ota_cols {inst kind} {
    global ota_unit
    set nf [lindex $ota_unit($inst) 4]
    set first [expr {($kind eq "D") == ($nf % 2 == 0) ? 1 : 0}]
    set columns {}
    for {set i $first} {$i <= $nf} {incr i 2} {
        lappend columns [ota_col $inst $i]
    }
    return $columns
}

# extent of the tap columns over several devices
proc ota_reach {insts kind} {
    set columns {}
    foreach inst $insts {
        lappend columns {*}[ota_cols $inst $kind]
    }
    set columns [lsort -real $columns]
    return [list [lindex $columns 0] [lindex $columns end]]
}

proc ota_tap {inst kind y} {
    foreach x [ota_cols $inst $kind] {
        ota_via via1 $x $y
        ota_via via2 $x $y
        paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc ota_gate_y {inst side} {
    global ota_unit
    lassign $ota_unit($inst) x y w
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

# gate bar carried sideways past the last column onto metal3
proc ota_gate {inst side} {
    global ota_unit
    lassign $ota_unit($inst) x y w l nf mirror
    set sign [expr {$mirror ? -1 : 1}]
    set gy [ota_gate_y $inst $side]
    set gx [expr {$x + $sign * ($nf * ($l + 0.38) / 2.0 + 0.5)}]
    if {$nf == 1} {
        wire metal2 0.2 [expr {$x - $sign * 0.4}] $gy $gx $gy
    } else {
        wire metal2 0.2 $x $gy $gx $gy
    }
    ota_via via2 $gx $gy
    return $gx
}

# single-finger gate contacts are too small for metal2 on their own
proc ota_cover {inst} {
    global ota_unit
    set x [lindex $ota_unit($inst) 0]
    foreach side {1 -1} {
        set gy [ota_gate_y $inst $side]
        wire metal2 0.2 [expr {$x - 0.4}] $gy [expr {$x + 0.4}] $gy
    }
}

# tap ring on the centre lines of a box, 0.4 um wide; an nsub ring gets its well.
# open top leaves the top side out
proc ota_body_ring {kind x1 y1 x2 y2 {open {}}} {
    set sides [list $x1 $y1 $x2 $y1 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2]
    if {$open ne "top"} {
        lappend sides $x1 $y2 $x2 $y2
    }
    foreach {a b c d} $sides {
        paint_box ${kind}diff [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        paint_box metal1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} $sides {
        paint_box ${kind}diffcont [expr {$a - 0.13}] [expr {$b - 0.13}] [expr {$c + 0.13}] [expr {$d + 0.13}]
    }
    if {$kind eq "nsub"} {
        paint_box nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
}

# via with its own pads: the kit wants 0.05 um of both metals around every cut
proc ota_via {kind x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set m [string index $kind end]
    foreach layer [lrange $metals [expr {$m - 1}] $m] {
        paint_box $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    via $kind $x $y 0.2
}

# stacked vias; the metals between get a larger pad for their minimum area
proc ota_stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    for {set m [expr {$from + 1}]} {$m < $to} {incr m} {
        set h [expr {$m == 5 ? 0.31 : 0.3}]
        paint_box [lindex $metals [expr {$m - 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    if {$to == 6} {
        paint_box metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        if {$from == 5} {
            paint_box metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
    for {set m $from} {$m < $to} {incr m} {
        if {$m == 5} {
            via via5 $x $y 0.62
        } else {
            ota_via via$m $x $y
        }
    }
}

# box on one half, given by distances from the axis
proc ota_box {layer s u1 y1 u2 y2} {
    set x1 [expr {$s * $u1}]
    set x2 [expr {$s * $u2}]
    paint_box $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# plate tab on one side of the axis with its via stack
proc ota_plate_tab {layer s box x y from to} {
    ota_box $layer $s {*}$box
    ota_stack [expr {$s * $x}] $y $from $to
}

proc ota_hline {layer y x1 x2 {w 0.2}} {
    wire $layer $w $x1 $y $x2 $y
}

proc ota_vline {layer x y1 y2 {w 0.2}} {
    wire $layer $w $x $y1 $x $y2
}

# ring to a rail: metal1 stub, then vias up to metal3
proc ota_tie {x y1 y2} {
    wire metal1 0.16 $x $y1 $x $y2
    ota_stack $x $y2 1 3
}

# output sources, A3 B4 A4 B3
proc ota_sources {} {
    set y 71.2
    ota_mos xmsrcp_1 sg13_lv_pmos -6.375 $y 5 0.25 3 0 [ota_gated 1]
    ota_mos xmsrcn_1 sg13_lv_pmos -2.23 $y 5 0.25 4 0 [ota_gated 1]
    ota_mos xmsrcp_2 sg13_lv_pmos 2.23 $y 5 0.25 4 1 [ota_gated 1]
    ota_mos xmsrcn_2 sg13_lv_pmos 6.375 $y 5 0.25 3 1 [ota_gated 1]
    set units {xmsrcp_1 xmsrcn_1 xmsrcp_2 xmsrcn_2}

    # outp, vdda, outn straps
    foreach inst $units {
        ota_tap $inst S $y
    }
    ota_hline metal3 $y {*}[ota_reach $units S]
    foreach inst {xmsrcp_1 xmsrcp_2} {
        ota_tap $inst D 72.4
    }
    ota_hline metal3 72.4 -14.5 [lindex [ota_reach {xmsrcp_1 xmsrcp_2} D] 1]
    foreach inst {xmsrcn_1 xmsrcn_2} {
        ota_tap $inst D 70.0
    }
    ota_hline metal3 70.0 [lindex [ota_reach {xmsrcn_1 xmsrcn_2} D] 0] 14.5

    # cmfb on the top gate bars
    set gy [ota_gate_y xmsrcp_1 1]
    ota_hline metal2 $gy -9.0 9.0 0.2
    foreach x {-9.0 9.0} {
        ota_via via2 $x $gy
    }
    foreach side {-1 1} {
        ota_hline metal3 $gy [expr {$side * 9.0}] [expr {$side * 18.5}]
    }

    # well ring, its lower side shared with the bias row and tied to the vdda jumper on the
    # axis; open and short of the gate line, which would otherwise run along its top side
    ota_body_ring nsub -8.5 67.2 8.5 72.4 top
    paint_box nwell -8.95 66.75 8.95 75.2
    ota_stack 0 67.2 1 4
}

# tail halves either side of the bias diode
proc ota_bias {} {
    ota_mos xmtail_1 sg13_lv_pmos -3.515 63.0 5.5 0.25 3 0 [ota_gated 1]
    ota_mos xmbias sg13_lv_pmos 0 63.25 5 0.25 2 0 [ota_gated 1 60]
    ota_mos xmtail_2 sg13_lv_pmos 3.515 63.0 5.5 0.25 3 1 [ota_gated 1]

    foreach inst {xmtail_1 xmbias xmtail_2} {
        ota_tap $inst S 64.2
    }
    ota_hline metal3 64.2 {*}[ota_reach {xmtail_1 xmbias xmtail_2} S]

    # source straps up to the vdda rail on the axis
    ota_vline metal4 0 64.2 76.1
    foreach y {64.2 71.2 76.1} {
        ota_via via3 0 $y
    }
    foreach inst {xmtail_1 xmtail_2} {
        ota_tap $inst D 63.0
    }
    ota_hline metal3 63.0 [ota_col xmtail_1 0] [ota_col xmtail_2 0]
    ota_tap xmbias D 61.8
    ota_hline metal3 61.8 -17.7 17.7
    pin ib metal3 -14.4 61.65 -13.8 61.95

    # diode: gate bars joined and tied to the drain strap
    set gy [ota_gate_y xmbias 1]
    ota_hline metal2 $gy -6.2 6.2 0.2
    foreach x {-6.2 6.2} {
        ota_stack $x $gy 2 4
        ota_stack $x 61.8 3 4
        ota_vline metal4 $x 61.8 $gy
    }

    # tail down to the input pair
    foreach x {-2.0 2.0} {
        ota_stack $x 63.0 3 4
        ota_stack $x 53.5 3 4
        ota_vline metal4 $x 53.5 63.0
    }

    # well ring under the sources' ring
    ota_body_ring nsub -5.6 59.4 5.6 67.2
}

# input pair, ABBA, in its own well on tail
proc ota_input {} {
    set y 53.5
    set order {p n n p}
    set index [dict create p 0 n 0]
    set x -7.95
    foreach side $order {
        dict incr index $side
        set inst xmin${side}_[dict get $index $side]
        ota_mos $inst sg13_lv_pmos $x $y 5 0.18 6 [expr {$x > 0}] [ota_gated [expr {$side eq "p" ? 1 : -1}]]
        lappend units($side) $inst
        set x [expr {$x + 5.3}]
    }

    foreach inst [concat $units(p) $units(n)] {
        ota_tap $inst S $y
    }
    ota_hline metal3 $y {*}[ota_reach [concat $units(p) $units(n)] S]
    foreach inst $units(p) {
        ota_tap $inst D 54.7
    }
    ota_hline metal3 54.7 -16.1 [lindex [ota_reach $units(p) D] 1]
    foreach inst $units(n) {
        ota_tap $inst D 52.3
    }
    ota_hline metal3 52.3 [lindex [ota_reach $units(n) D] 0] 16.1

    # inp on the top bars, inn on the bottom ones
    set xs {}
    foreach inst $units(p) {
        lappend xs [ota_gate $inst 1]
    }
    set gy [ota_gate_y xminp_1 1]
    ota_hline metal3 $gy -11.0 [lindex $xs end]
    pin inp metal3 -11.0 [expr {$gy - 0.15}] -10.4 [expr {$gy + 0.15}]
    set xs {}
    foreach inst $units(n) {
        lappend xs [ota_gate $inst -1]
    }
    set gy [ota_gate_y xminn_1 -1]
    ota_hline metal3 $gy [lindex $xs 0] 11.0
    pin inn metal3 10.4 [expr {$gy - 0.15}] 11.0 [expr {$gy + 0.15}]

    # well ring on tail, tied below the gap between the centre units
    ota_body_ring nsub -10.8 49.9 10.8 56.95
    ota_stack 0 49.9 1 4
    ota_stack 0 $y 3 4
    ota_vline metal4 0 49.9 $y
}

# output devices A2 B3 | loads ABBA | A3 B2
proc ota_loads {} {
    set y 45.0
    set yo 44.7
    set loads_strips [ota_bare 80]
    ota_mos xmoutp_1 sg13_lv_nmos -10.15 $yo 3.4 0.18 2 0 [ota_gated 1]
    ota_mos xmoutn_1 sg13_lv_nmos -6.81 $yo 3.4 0.18 3 0 [ota_gated -1]
    ota_mos xmloadp_1 sg13_lv_nmos -3.75 $y 4 0.18 1 0 $loads_strips
    ota_mos xmloadn_1 sg13_lv_nmos -1.25 $y 4 0.18 1 0 $loads_strips
    ota_mos xmloadn_2 sg13_lv_nmos 1.25 $y 4 0.18 1 1 $loads_strips
    ota_mos xmloadp_2 sg13_lv_nmos 3.75 $y 4 0.18 1 1 $loads_strips
    ota_mos xmoutp_2 sg13_lv_nmos 6.81 $yo 3.4 0.18 3 1 [ota_gated 1]
    ota_mos xmoutn_2 sg13_lv_nmos 10.15 $yo 3.4 0.18 2 1 [ota_gated -1]
    set outs {xmoutp_1 xmoutn_1 xmoutp_2 xmoutn_2}
    set loads {xmloadp_1 xmloadn_1 xmloadn_2 xmloadp_2}

    # straps: outp, vss, outn; the load drains join the gate lines directly
    foreach inst {xmoutp_1 xmoutp_2} {
        ota_tap $inst D 45.4
    }
    ota_hline metal3 45.4 -14.5 [lindex [ota_reach {xmoutp_1 xmoutp_2} D] 1]
    foreach inst [concat $outs $loads] {
        ota_tap $inst S 44.7
    }
    ota_hline metal3 44.7 -19.3 19.3 0.3
    foreach inst {xmoutn_1 xmoutn_2} {
        ota_tap $inst D 44.0
    }
    ota_hline metal3 44.0 [lindex [ota_reach {xmoutn_1 xmoutn_2} D] 0] 14.5

    # output gates: firstp on top, firstn below, each widened over its load drains
    set xs {}
    foreach inst {xmoutp_1 xmoutp_2} {
        lappend xs [ota_gate $inst 1]
    }
    set top [ota_gate_y xmoutp_1 1]
    ota_hline metal3 $top -16.1 [lindex $xs end]
    foreach inst {xmloadp_1 xmloadp_2} {
        ota_tap $inst D 46.0
    }
    lassign [ota_reach {xmloadp_1 xmloadp_2} D] left right
    paint_box metal3 [expr {$left - 0.15}] 45.85 [expr {$right + 0.15}] [expr {$top + 0.1}]
    set xs {}
    foreach inst {xmoutn_1 xmoutn_2} {
        lappend xs [ota_gate $inst -1]
    }
    set bottom [ota_gate_y xmoutn_1 -1]
    ota_hline metal3 $bottom [lindex $xs 0] 16.1
    foreach inst {xmloadn_1 xmloadn_2} {
        ota_tap $inst D 43.4
    }
    paint_box metal3 [expr {$left - 0.15}] [expr {$bottom - 0.1}] [expr {$right + 0.15}] 43.55

    # mid on the load gates
    foreach inst $loads {
        ota_cover $inst
    }
    set gy [ota_gate_y xmloadp_1 1]
    ota_hline metal2 $gy -4.6 4.6 0.2
    foreach x {-4.6 4.6} {
        ota_via via2 $x $gy
        ota_vline metal3 $x $gy 48.4
    }
    ota_hline metal3 48.4 -16.9 16.9

    # substrate ring to the vss rail below
    ota_body_ring psub -11.9 41.9 11.9 48.0
    foreach x {-11.9 -5.0 0 5.0 11.9} {
        ota_tie $x 41.9 40.7
    }
}

# phase inverters, below the mid resistor of the p half
proc ota_inverters {} {
    set bare {guard 0 viagate 0 viasrc 0 viadrn 0}
    ota_mos xmi3n sg13_lv_nmos -31.0 15.8 0.5 0.13 1 0 $bare
    ota_mos xmi3p sg13_lv_pmos -31.0 24.21 1 0.13 1 0 $bare
    ota_mos xmi1n sg13_lv_nmos -27.745 16.59 2 0.13 1 0 {guard 1}
    ota_mos xmi1p sg13_lv_pmos -27.745 22.71 4 0.13 1 0 {guard 1}
    ota_mos xmi2n sg13_lv_nmos -24.8 16.59 2 0.13 1 0 {guard 1}
    ota_mos xmi2p sg13_lv_pmos -24.8 22.71 4 0.13 1 0 {guard 1}

    # one well for the three pmos; xmi3p has no ring of its own
    paint_box nwell -31.5 19.66 -23.575 25.76

    # gates; xmi3 is too short for metal2 on its gate and source, so it stays on metal1
    ota_vline metal1 -31.0 [ota_gate_y xmi3n 1] [ota_gate_y xmi3p -1] 0.2
    paint_box metal1 -31.15 14.85 -30.85 [expr {[ota_gate_y xmi3n -1] + 0.08}]
    paint_box metal1 -31.15 [expr {[ota_gate_y xmi3p 1] - 0.08}] -30.85 25.45
    ota_stack -31.0 19.8 1 3
    foreach {n p line} {xmi1n xmi1p 18.6 xmi2n xmi2p 19.2} {
        ota_cover $n
        ota_cover $p
        set x [lindex $::ota_unit($n) 0]
        ota_vline metal2 $x [ota_gate_y $n 1] [ota_gate_y $p -1] 0.2
        ota_via via2 $x $line
    }

    # sources onto the rings; xmi3 has none and reaches across to xmi1's
    foreach inst {xmi1n xmi1p xmi2n xmi2p xmi3n xmi3p} {
        lassign $::ota_unit($inst) x y
        set ring [expr {$inst in {xmi3n xmi3p} ? -28.51 : $x + 0.765}]
        ota_hline metal1 $y [ota_col $inst 1] $ring 0.16
    }

    # outputs; phi1d runs straight across to the ctl pads
    wire metal1 0.16 [ota_col xmi3n 0] 15.8 -32.0 15.8
    wire metal1 0.16 [ota_col xmi3p 0] 24.21 -32.0 24.21
    ota_stack -32.0 15.8 1 4
    ota_stack -32.0 24.21 1 4
    ota_vline metal4 -32.0 15.8 24.21
    ota_hline metal3 15.8 -32.0 -2.0
    foreach {n line} {xmi1n 19.8 xmi2n 20.4} {
        set x [ota_col $n 0]
        ota_stack $x 16.99 2 4
        ota_stack $x 23.51 2 4
        ota_stack $x $line 3 4
        ota_vline metal4 $x 16.99 23.51
    }

    # local phase lines, dropped onto the lines under the reset switches
    foreach {line end x band} {18.6 -27.745 -35.4 12.1 19.2 -24.8 -34.8 12.7 19.8 -28.0 -34.2 13.3 20.4 -25.055 -33.6 13.9} {
        ota_hline metal3 $line $x $end
        ota_vline metal4 $x $band $line
        ota_via via3 $x $band
        ota_via via3 $x $line
    }
    ota_hline metal3 12.1 -43.1 43.1
    ota_hline metal3 12.7 -43.7 43.7
    ota_hline metal3 13.3 -41.9 41.9
    ota_hline metal3 13.9 -42.5 42.5
    pin phi1 metal3 -10.3 11.95 -9.7 12.25
    pin phi2 metal3 -10.3 12.55 -9.7 12.85

    # rings to the rails
    ota_hline metal1 15.0 -28.51 -24.035 0.16
    ota_hline metal1 25.3 -28.51 -24.035 0.16
    foreach x {-28.51 -24.035} {
        ota_tie $x 15.0 11.1
        ota_tie $x 25.3 26.3
    }
    ota_hline metal3 26.3 -28.51 -21.0
}

# metal3 from a switch pad to a metal4 riser up to its line
proc ota_riser {pad x y target} {
    ota_hline metal3 $y $pad $x
    ota_stack $x $y 3 4
    ota_vline metal4 $x $y $target
    ota_stack $x $target 3 4
}

# the two reset switches, stacked on the axis; the first-stage one on top, since a fF
# on firstp costs the second pole more than one on the loaded outputs
proc ota_resets {} {
    instance_at xresetout bootsw -7.0 14.6
    instance_at xresetfirst bootsw -7.0 27.6

    foreach s {-1 1} {
        # first-stage outputs, then the outputs with their riser kept 1.8 um from the first stage's
        set pad [expr {$s * 6.3}]
        ota_riser $pad [expr {$s * 7.6}] 33.6 [expr {$s < 0 ? 46.62 : 42.78}]
        ota_riser $pad [expr {$s * 9.4}] 20.6 [expr {$s < 0 ? 45.4 : 44.0}]
        # rails
        foreach y {14.9 27.9} {
            ota_hline metal2 $y [expr {$s * 7.0}] [expr {$s * 19.3}] 0.6
            ota_stack [expr {$s * 19.3}] $y 2 4
        }
        foreach y {26.3 39.3} {
            ota_hline metal2 $y [expr {$s * 7.0}] [expr {$s * 21.0}] 0.6
            ota_stack [expr {$s * 21.0}] $y 2 4
        }
    }

    # ctl and ctlb
    ota_vline metal4 -2.0 15.8 28.8
    ota_vline metal4 2.0 13.3 28.8
    foreach y {15.8 28.8} {
        ota_via via3 -2.0 $y
        ota_via via3 2.0 $y
    }
    ota_via via3 2.0 13.3
}

# one half: resistors, Miller pair, sense and refresh caps, refresh switches
proc ota_half {s} {
    set h [expr {$s < 0 ? "p" : "n"}]
    set mirror [expr {$s > 0}]

    # channel trunks: out, first, mid, ib, cmfb above the ib trunk, vss, vdda
    set outtop [expr {$s < 0 ? 72.4 : 70.0}]
    ota_vline metal4 [expr {$s * 14.5}] [expr {$s < 0 ? 45.4 : 44.0}] $outtop
    ota_via via3 [expr {$s * 14.5}] $outtop
    ota_via via3 [expr {$s * 14.5}] [expr {$s < 0 ? 45.4 : 44.0}]
    ota_via via3 [expr {$s * 14.5}] 62.4
    set first [expr {$s < 0 ? 46.62 : 42.78}]
    set firstrow [expr {$s < 0 ? 54.7 : 52.3}]
    ota_vline metal4 [expr {$s * 16.1}] $first 66.12
    foreach y [list $first 50.28 $firstrow 66.12] {
        ota_via via3 [expr {$s * 16.1}] $y
    }
    ota_vline metal4 [expr {$s * 16.9}] 30.72 48.4
    foreach y {30.72 48.4} {
        ota_via via3 [expr {$s * 16.9}] $y
    }
    ota_vline metal4 [expr {$s * 17.7}] 35.3 61.8
    foreach y {35.3 61.8} {
        ota_via via3 [expr {$s * 17.7}] $y
    }
    ota_vline metal4 [expr {$s * 18.5}] 61.1 [ota_gate_y xmsrcp_1 1]
    foreach y [list 61.1 [ota_gate_y xmsrcp_1 1]] {
        ota_via via3 [expr {$s * 18.5}] $y
    }
    ota_vline metal4 [expr {$s * 19.3}] 11.1 64.95 0.5
    foreach y {11.1 29.2 40.7 44.7 64.95} {
        ota_via via3 [expr {$s * 19.3}] $y
    }
    ota_vline metal4 [expr {$s * 21.0}] 26.3 76.1 0.5
    foreach y {51.5 76.1} {
        ota_via via3 [expr {$s * 21.0}] $y
    }

    # mid resistor in three series segments
    set segments {}
    foreach u {29.0 26.46 23.92} i {1 2 3} {
        ota_res xrmid${h}_$i [expr {$s * $u}] 40.5 0.5 19
        lappend segments [expr {$s * $u}]
    }
    lassign $segments x1 x2 x3
    ota_hline metal2 50.28 $x1 [expr {$x1 - $s * 0.5}]
    ota_via via2 $x1 50.28
    ota_hline metal3 50.28 $x1 [expr {$s * 16.1}]
    ota_hline metal2 30.72 $x1 $x2
    ota_hline metal2 50.28 $x2 $x3
    ota_hline metal2 30.72 $x3 [expr {$x3 + $s * 0.5}]
    ota_via via2 $x3 30.72
    ota_hline metal3 30.72 $x3 [expr {$s * 16.9}]
    ota_hline metal1 30.01 [expr {$x1 + $s * 0.81}] [expr {$x3 - $s * 0.81}] 0.16
    ota_tie $x2 30.01 29.2
    ota_hline metal3 29.2 $x2 [expr {$s * 19.3}]

    # zero resistor and Miller cap
    set xz [expr {$s * 24.2}]
    ota_res xrz$h $xz 67.9 1 3
    ota_cap xcc$h [expr {$s * 33.0}] 69.2 11.5
    ota_box metal6 $s 27.45 63.65 23.3 74.75
    ota_stack $xz 72.0 2 6
    ota_vline metal2 $xz 69.68 72.0
    ota_hline metal2 66.12 $xz [expr {$xz - $s * 0.5}]
    ota_via via2 $xz 66.12
    ota_hline metal3 66.12 $xz [expr {$s * 16.1}]
    ota_tie $xz 65.41 64.95
    ota_hline metal3 64.95 $xz [expr {$s * 19.3}]
    ota_plate_tab metal5 $s {28.5 62.0 27.5 63.0} 28.0 62.4 3 5
    ota_hline metal3 62.4 [expr {$s * 42.0}] [expr {$s * 14.5}]
    pin out$h metal3 [expr {$s * 41.0}] 62.25 [expr {$s * 40.4}] 62.55

    # sense and refresh caps
    ota_cap xcs$h [expr {$s * 37.5}] 56.8 6.2
    ota_cap xcr$h [expr {$s * 28.5}] 56.8 6.2
    ota_plate_tab metal6 $s {40.4 53.9 42.9 59.7} 42.0 56.8 4 6
    ota_vline metal4 [expr {$s * 42.0}] 56.8 62.4
    ota_via via3 [expr {$s * 42.0}] 62.4
    ota_plate_tab metal5 $s {34.4 52.2 33.4 53.3} 33.9 52.6 4 5
    ota_vline metal4 [expr {$s * 33.9}] 46.3 52.6
    ota_via via3 [expr {$s * 33.9}] 46.3
    ota_plate_tab metal5 $s {33.9 60.3 34.9 61.4} 34.4 61.1 3 5
    ota_hline metal3 61.1 [expr {$s * 34.4}] [expr {$s * 18.5}]
    ota_plate_tab metal6 $s {25.6 53.9 22.1 59.7} 23.0 56.8 4 6
    ota_vline metal4 [expr {$s * 23.0}] 53.2 56.8
    ota_via via3 [expr {$s * 23.0}] 53.2
    ota_plate_tab metal5 $s {29.0 52.2 28.0 53.3} 28.5 52.6 3 5

    # refresh switches: to out, to ref (phi1), to ib (phi1), to cmfb
    set prefix [expr {$s < 0 ? "xsa" : "xsb"}]
    set yn 39.6
    set yp 47.5
    set k 0
    foreach {number source} {1 out 3 ref 4 ib 2 cmfb} {
        set x [expr {$s * (40.2 - 2.6 * $k)}]
        set n ${prefix}${number}n
        set p ${prefix}${number}p
        ota_mos $n sg13_lv_nmos $x $yn 5 0.13 1 $mirror [ota_bare]
        ota_mos $p sg13_lv_pmos $x $yp 5 0.13 1 $mirror [ota_bare]
        ota_cover $n
        ota_cover $p
        set drain [ota_col $n 0]
        set source_x [ota_col $n 1]
        foreach y [list [expr {$yn + 1.2}] [expr {$yp + 1.2}]] {
            ota_stack $drain $y 1 4
        }
        foreach y [list [expr {$yn - 1.2}] [expr {$yp - 1.2}]] {
            ota_stack $source_x $y 1 4
        }
        set top [expr {$number in {1 3} ? 53.2 : 52.6}]
        ota_vline metal4 $drain [expr {$yn + 1.2}] $top 0.2
        ota_via via3 $drain $top
        switch $source {
            out {
                # up beside the well edge, away from the drain's line to topp
                set edge [expr {$s * 41.6}]
                ota_vline metal4 $source_x [expr {$yn - 1.2}] [expr {$yp - 1.2}] 0.2
                ota_hline metal3 [expr {$yp - 1.2}] $source_x $edge
                ota_via via3 $edge [expr {$yp - 1.2}]
                ota_vline metal4 $edge [expr {$yp - 1.2}] 56.8
                ota_hline metal4 56.8 $edge [expr {$s * 42.0}] 0.3
            }
            ref {
                ota_vline metal4 $source_x [expr {$yn - 1.2}] 53.8 0.2
                ota_via via3 $source_x 53.8
                ota_hline metal3 53.8 $source_x [expr {$s * 44.0}]
                pin ref$h metal3 [expr {$s * 44.0}] 53.65 [expr {$s * 43.4}] 53.95
            }
            ib {
                ota_vline metal4 $source_x 35.3 [expr {$yp - 1.2}] 0.2
                ota_via via3 $source_x 35.3
                ota_hline metal3 35.3 $source_x [expr {$s * 17.7}]
            }
            cmfb {
                ota_vline metal4 $source_x [expr {$yn - 1.2}] [expr {$yp - 1.2}] 0.2
                ota_hline metal3 [expr {$yp - 1.2}] [expr {$s * 33.9}] $source_x
            }
        }
        incr k
    }
    ota_hline metal3 53.2 [ota_col ${prefix}1n 0] [expr {$s * 23.0}]
    ota_hline metal3 52.6 [ota_col ${prefix}4n 0] [expr {$s * 28.5}]

    # switch gates: phi2 and phi2b on the end switches, phi1 and phi1b on the middle two
    set phases [list [expr {$yn + 2.72}] 43.7 {1 2} n \
                     [expr {$yn - 2.72}] 43.1 {3 4} n \
                     [expr {$yp + 2.72}] 42.5 {1 2} p \
                     [expr {$yp - 2.72}] 41.9 {3 4} p]
    foreach {gy trunk numbers kind} $phases {
        set inner $trunk
        foreach number $numbers {
            set inst ${prefix}${number}$kind
            set side [expr {$gy > ($kind eq "n" ? $yn : $yp) ? 1 : -1}]
            set inner [expr {min($inner, abs([ota_gate $inst $side]))}]
        }
        ota_hline metal3 $gy [expr {$s * $trunk}] [expr {$s * $inner}]
    }
    foreach trunk {43.7 43.1 42.5 41.9} line {12.7 12.1 13.9 13.3} gy [list [expr {$yn + 2.72}] [expr {$yn - 2.72}] [expr {$yp + 2.72}] [expr {$yp - 2.72}]] {
        set x [expr {$s * $trunk}]
        ota_vline metal4 $x $line $gy
        ota_via via3 $x $line
        ota_via via3 $x $gy
    }

    # switch rows in one ring each: nmos to the vss rail below, pmos well to vdda
    ota_body_ring psub [expr {min($s * 31.0, $s * 41.6)}] 36.2 [expr {max($s * 31.0, $s * 41.6)}] 43.0
    ota_body_ring nsub [expr {min($s * 31.0, $s * 41.6)}] 44.1 [expr {max($s * 31.0, $s * 41.6)}] 50.9
    set tie [expr {$s * 41.0}]
    ota_stack $tie 36.2 1 4
    ota_vline metal4 $tie 11.1 36.2
    ota_via via3 $tie 11.1
    set inner [expr {$s * 31.0}]
    ota_tie $inner 50.9 51.5
    ota_hline metal3 51.5 $inner [expr {$s * 21.0}]
}

# p half left of the axis, n half mirrored on the right
proc draw_ota_cal {} {
    load ota_cal
    select top cell
    delete

    ota_sources
    ota_bias
    ota_input
    ota_loads
    ota_inverters
    ota_resets
    ota_half -1
    ota_half 1

    # rails
    ota_hline metal3 76.1 -44.0 44.0 0.6
    ota_hline metal3 40.7 -19.3 19.3 1.0
    ota_hline metal3 11.1 -44.0 44.0 1.0
    pin vdda metal3 -1.0 75.8 1.0 76.4
    pin vss metal3 -1.0 10.6 1.0 11.6

    # drawn above y = 10.6; the whole cell comes down to sit on y = 0
    box values -50 0 50 80
    select area
    foreach inst [cellname list childinst ota_cal] {
        select more cell $inst
    }
    move down 10.6
    select clear
}

proc mdac_pad {layer x y w h} {
    paint_box $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via with pads; magic wants TopVia1 drawn 0.62 um wide under a full-width TopMetal1 pad
proc mdac_via {kind x y} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    if {$kind eq "via5"} {
        mdac_pad metal5 $x $y 0.8 0.8
        mdac_pad metal6 $x $y 1.7 1.7
        via via5 $x $y 0.62
        return
    }
    lassign [dict get $layers $kind] lower upper
    mdac_pad $lower $x $y 0.5 0.5
    mdac_pad $upper $x $y 0.5 0.5
    via $kind $x $y
}

proc mdac_stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        mdac_via via$m $x $y
    }
}

# metal3 tracks, metal4 risers
proc mdac_track {key y} {
    global mdac_level
    set mdac_level($key) $y
}

proc mdac_drop {key pin} {
    global mdac_level mdac_span
    lassign $pin x y layer
    set level $mdac_level($key)
    if {$layer < 4} {
        mdac_stack $x $y $layer 4
    }
    wire metal4 0.3 $x $y $x $level
    mdac_via via3 $x $level
    lappend mdac_span($key) $x
}

proc mdac_tracks {} {
    global mdac_level mdac_span
    foreach key [array names mdac_span] {
        set xs [lsort -real $mdac_span($key)]
        set y $mdac_level($key)
        set left [lindex $xs 0]
        wire metal3 0.4 $left $y [lindex $xs end] $y
        if {![string match *_low $key] && ![string match bot* $key]} {
            pin $key metal3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$left + 0.6}] [expr {$y + 0.2}]
        }
    }
}

# kit switch with its pins pulled clear: {left right gate}, each {x y metal}
# Single nmos fingers of 1 um or less are drawn without a ring, which leaves their gate no legal exit;
# the bank gives them a tap of their own.
proc mdac_mos {inst generator x y w {rail ""} {reach ""} {mirror 0}} {
    set pmos [string match *pmos $generator]
    switch -- $w {
        8 {set nf 2; set wf 4.0}
        10 {set nf 5; set wf 2.0}
        6 {set nf 3; set wf 2.0}
        default {set nf 1; set wf $w}
    }
    set gy [expr {$wf / 2.0 + 0.22}]
    set top [expr {$y + $wf / 2.0 + 1.2}]
    set bare [expr {$nf == 1 && !$pmos && $w <= 1}]

    if {$nf == 1} {
        if {$bare} {
            device $inst $generator $x $y [list w $wf l 0.13 nf 1 guard 0 viagate 0]
            wire metal1 0.16 $x [expr {$y + $gy}] $x $top
            wire metal1 0.16 $x [expr {$y - $gy}] $x [expr {$y - $gy - 0.5}]
            mdac_via via1 $x $top
        } else {
            device $inst $generator $x $y [list w $wf l 0.13 nf 1 guard 1]
            paint_box metal1 [expr {$x - 0.3}] [expr {$y + $gy - 0.08}] [expr {$x + 0.3}] [expr {$y + $gy + 0.11}]
            paint_box metal1 [expr {$x - 0.3}] [expr {$y - $gy - 0.11}] [expr {$x + 0.3}] [expr {$y - $gy + 0.08}]
            wire metal2 0.2 $x [expr {$y + $gy}] $x $top
            wire metal2 0.2 $x [expr {$y - $gy}] $x [expr {$y - $gy - 0.6}]
        }
        wire metal2 0.3 [expr {$x - 0.255}] $y [expr {$x - 1.6}] $y
        wire metal2 0.3 [expr {$x + 0.255}] $y [expr {$x + 1.6}] $y
        set left [list [expr {$x - 1.6}] $y 2]
        set right [list [expr {$x + 1.6}] $y 2]
    } else {
        # even strips on the upper bar, odd on the lower
        device $inst $generator $x $y [list w $wf l 0.13 nf $nf guard 1 conn_gates 1]
        set half [expr {$nf * 0.255}]
        if {$reach eq ""} {
            set reach [expr {$half + 1.1}]
        }
        set side [expr {$mirror ? 1 : -1}]
        set a [expr {$wf >= 2 ? 0.5 : 0.35}]
        set even [list [expr {$x + $side * $reach}]]
        set odd [list [expr {$x - $side * $reach}]]
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$x - $half + $i * 0.51}]
            set ys [expr {$i % 2 ? $y - $a : $y + $a}]
            mdac_pad metal2 $xs $ys 0.36 0.46
            mdac_pad metal3 $xs $ys 0.36 0.46
            via via2 $xs $ys
            lappend [expr {$i % 2 ? "odd" : "even"}] $xs
        }
        foreach strips [list $even $odd] ys [list [expr {$y + $a}] [expr {$y - $a}]] {
            set strips [lsort -real $strips]
            wire metal3 0.36 [lindex $strips 0] $ys [lindex $strips end] $ys
        }
        paint_box metal2 [expr {$x - $half}] [expr {$y + $gy - 0.1}] [expr {$x + $half}] [expr {$y + $gy + 0.2}]
        wire metal2 0.2 $x [expr {$y + $gy}] $x $top
        set left [list [expr {$x - $reach}] [expr {$y - $side * $a}] 3]
        set right [list [expr {$x + $reach}] [expr {$y + $side * $a}] 3]
    }

    # body ring to its rail
    if {!$bare && $rail ne ""} {
        paint_box metal1 [expr {$x - 0.15}] [expr {$rail - 0.15}] [expr {$x + 0.15}] [expr {$y - $wf / 2.0 - 0.52}]
        mdac_via via1 $x $rail
    }
    return [list $left $right [list $x $top 2]]
}

# substrate tap onto the vss rail
proc mdac_ptap {x y rail} {
    paint_box psubdiff [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    paint_box psubdiffcont [expr {$x - 0.5}] [expr {$y - 0.1}] [expr {$x + 0.5}] [expr {$y + 0.1}]
    paint_box metal1 [expr {$x - 0.55}] [expr {$y - 0.15}] [expr {$x + 0.55}] [expr {$y + 0.15}]
    wire metal1 0.3 $x $y $x $rail
    mdac_via via1 $x $rail
}

# box along a unit direction
proc mdac_arm {layer x y dx dy near far half} {
    set x1 [expr {$x + $dx * $near - abs($dy) * $half}]
    set y1 [expr {$y + $dy * $near - abs($dx) * $half}]
    set x2 [expr {$x + $dx * $far + abs($dy) * $half}]
    set y2 [expr {$y + $dy * $far + abs($dx) * $half}]
    paint_box $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# dummy plates tied, facing out
proc mdac_tie {x y dx dy} {
    mdac_arm metal5 $x $y $dx $dy 3.3 4.61 0.5
    mdac_arm metal6 $x $y $dx $dy 2.5 5.05 0.85
    mdac_via via5 [expr {$x + $dx * 4.2}] [expr {$y + $dy * 4.2}]
}

# bootstrapped switch at x, mirrored in place
proc mdac_bootsw {inst x y mirror} {
    box values $x $y $x $y
    getcell bootsw
    identify $inst
    if {$mirror} {
        sideways
    }
    select cell $inst
    move to $x $y
    select clear
}

proc draw_mdac_cal {} {
    global mdac_level mdac_span
    array unset mdac_level
    array unset mdac_span
    load mdac_cal

    set pitch 8.0
    set y0 57.985
    set landing 110.8
    set band 38.0
    set topRow 114.0
    set railLow 32.4
    set railHigh 33.2
    set railTop 109.6
    set vssX -99.5
    set vdddX -100.5
    set bootY -10.0

    # track levels
    set level [expr {$bootY - 2.0}]
    foreach net {c4i c4ib c3o c3ob c3i c3ib c2i c2ib c1i c1ib c1o c1ob c1z c1zb} {
        mdac_track $net $level
        set level [expr {$level - 0.8}]
    }
    # three control tracks between analog ones, and the plate tracks 3.2 um apart above them all
    set level 3.0
    foreach net {vin c2dpb c2dm c4dpb out c4dm c2dmb c2dp refp c4dmb c4dp c2z refn c2zb c4z c4zb t12_low p12_low t4_low p4_low} {
        if {$net in {vin out}} {
            mdac_track ${net}p $level
            mdac_track ${net}n $level
        } else {
            mdac_track $net $level
        }
        set level [expr {$level + 0.8}]
    }
    # plates fed mostly from below sit lowest, c2 and c4 with their trunks and axis switches on top
    foreach side {p n} {
        foreach n {1 3 4 2} level {20.0 23.2 26.4 29.6} {
            mdac_track bot$n$side $level
        }
    }
    # the summing nodes run under the switches, clear of the gate tracks
    mdac_track sump [expr {$landing + 1.6}]
    mdac_track sumn [expr {$landing + 1.6}]
    set level [expr {$topRow + 4.4}]
    foreach net {vcmi rst t3 p3 t12 p12 t4 p4} {
        mdac_track $net $level
        set level [expr {$level + 0.8}]
    }

    # capacitor array, n half mirrored about x = 0
    # columns dummy, outer, inner; units in rows 1 to 5
    set columns {-37.325 -24.155 -10.985}
    set order {
        1 {c2 c1} 2 {c1 c2} 3 {c3 c4} 4 {c2 c1} 5 {c1 c2}
    }
    set dummy 0
    foreach side {p n} sign {-1 1} {
        foreach c {0 1 2} {
            set x [expr {$sign * abs([lindex $columns $c])}]
            for {set r 0} {$r <= 6} {incr r} {
                if {$c > 0 && $r > 0 && $r < 6} continue
                set y [expr {$y0 + $r * $pitch}]
                device dummy[incr dummy] cap_cmim $x $y {w 5.77 l 5.77}
                if {$c == 0} {
                    mdac_tie $x $y $sign 0
                } else {
                    mdac_tie $x $y 0 [expr {$r == 0 ? -1 : 1}]
                }
            }
        }
    }

    # bottom plates tapped sideways into the gaps between columns, one plate to a trunk
    # c1 shares the middle gap with the top-plate strap only; c2 and c3 use the outer gap, c2 and c4 the axis
    set trunk(outer) {bot1 18.7 bot2 32.5 bot3 29.5}
    set trunk(inner) {bot1 18.7 bot2 2.4 bot4 6.0}
    foreach side {p n} sign {-1 1} {
        set count(c1) 0
        set count(c2) 0
        foreach {r pair} $order {
            set y [expr {$y0 + $r * $pitch}]
            foreach unit $pair c {1 2} place {outer inner} {
                set x [expr {$sign * abs([lindex $columns $c])}]
                if {$unit in {c1 c2}} {
                    device x$unit$side[incr count($unit)] cap_cmim $x $y {w 5.77 l 5.77}
                } else {
                    device x$unit$side cap_cmim $x $y {w 5.77 l 5.77}
                }
                set plate bot[string index $unit 1]
                set tx [expr {$sign * [dict get $trunk($place) $plate]}]
                set edge [expr {$x + ($tx > $x ? 3.3 : -3.3)}]
                paint_box metal5 [expr {min($edge, $tx)}] [expr {$y - 0.3}] [expr {max($edge, $tx)}] [expr {$y + 0.3}]
                mdac_via via4 $tx $y
                mdac_drop $plate$side [list $tx $y 4]
            }
        }
    }

    # dummy ring on vss
    foreach sign {-1 1} {
        set x [expr {$sign * 37.325}]
        for {set r 0} {$r < 6} {incr r} {
            set y [expr {$y0 + $r * $pitch}]
            wire metal5 1.0 $x [expr {$y + 3.0}] $x [expr {$y + $pitch - 3.0}]
        }
    }
    set xs {-37.325 -24.155 -10.985 10.985 24.155 37.325}
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        wire metal5 1.0 [expr {$x1 + 3.0}] $y0 [expr {$x2 - 3.0}] $y0
    }

    # the top row drops to the switches' rail, so no ring crosses under the top-plate straps
    set y6 [expr {$y0 + 6 * $pitch}]
    foreach x [lrange $xs 1 end-1] {
        set tie [expr {$y6 + 4.2}]
        mdac_stack $x $tie 2 5
        wire metal2 0.5 $x $tie $x $railTop
    }
    wire metal5 1.0 -40.0 $y0 $vssX $y0
    mdac_via via4 $vssX $y0

    # top plates: c1 and c2 joined plate to plate, one strap from the second row up
    foreach sign {-1 1} {
        set spine [expr {$sign * 16.6}]
        set outer [expr {$sign * 24.155}]
        set inner [expr {$sign * 10.985}]
        foreach x [list $outer $inner] {
            foreach {r1 r2} {1 2 4 5} {
                wire metal6 1.64 $x [expr {$y0 + $r1 * $pitch}] $x [expr {$y0 + $r2 * $pitch}]
            }
        }
        foreach r {2 4} {
            set y [expr {$y0 + $r * $pitch}]
            wire metal6 1.64 $outer $y $inner $y
        }
        wire metal6 1.64 $spine [expr {$y0 + 2 * $pitch}] $spine $landing
        set y3 [expr {$y0 + 3 * $pitch}]
        foreach from [list $outer $inner] to [list [expr {$sign * 29.5}] [expr {$sign * 5.5}]] {
            wire metal6 1.64 $from $y3 $to $y3
            wire metal6 1.64 $to $y3 $to $landing
        }
        foreach x {29.5 16.6 5.5} {
            mdac_stack [expr {$sign * $x}] $landing 4 6
        }
    }

    # top-plate switches and reset
    set switches {
        xhold3 sg13_lv_nmos 0.5 -38.4 vcmi top3 p3
        xtop3 sg13_lv_nmos 2 -33.1 top3 sum t3
        xreset sg13_lv_nmos 2 -27.8 sum vcmi rst
        xhold12 sg13_lv_nmos 4 -22.5 vcmi top12 p12
        xtop12 sg13_lv_nmos 8 -17.2 top12 sum t12
        xtop4 sg13_lv_nmos 2 -11.9 sum top4 t4
        xhold4 sg13_lv_nmos 0.5 -6.6 top4 vcmi p4
    }
    set landingX {top3 29.5 top12 16.6 top4 5.5}
    foreach side {p n} sign {-1 1} {
        foreach {name generator w x outerNet innerNet gate} $switches {
            set x [expr {$sign * abs($x)}]
            lassign [mdac_mos $name$side $generator $x $topRow $w $railTop "" [expr {$sign > 0}]] left right g
            if {$sign < 0} {
                set pins [list $outerNet $left $innerNet $right]
            } else {
                set pins [list $outerNet $right $innerNet $left]
            }
            foreach {net pin} $pins {
                if {[string match top* $net]} {
                    lappend plates($net$side) $pin
                } else {
                    mdac_drop [expr {$net eq "sum" ? "sum$side" : $net}] $pin
                }
            }
            mdac_drop $gate $g
        }
        foreach {net lx} $landingX {
            set lx [expr {$sign * $lx}]
            set ends [list $lx]
            foreach pin $plates($net$side) {
                lassign $pin px py layer
                mdac_stack $px $py $layer 4
                wire metal4 0.3 $px $py $px $landing
                lappend ends $px
            }
            set ends [lsort -real $ends]
            wire metal4 0.3 [lindex $ends 0] $landing [lindex $ends end] $landing
        }
    }
    wire metal2 0.4 $vssX $railTop 41.0 $railTop
    mdac_stack $vssX $railTop 2 4

    # bootstrapped switches
    set row {
        xfb3 out 3 c3o c3ob
        xin3 vin 3 c3i c3ib
        xin2 vin 2 c2i c2ib
        xreset1 out 1 c1z c1zb
        xfb1 out 1 c1o c1ob
        xin1 vin 1 c1i c1ib
        xin4 vin 4 c4i c4ib
    }
    foreach side {p n} sign {-1 1} {
        set k 0
        foreach {name input plate ctl ctlb} $row {
            set x0 [expr {$sign < 0 ? -98.0 + 14 * $k : 84.0 - 14 * $k}]
            set mirror [expr {$sign > 0}]
            mdac_bootsw $name$side $x0 $bootY $mirror
            foreach pad {a y ctl ctlb riser} lx [list 0.7 13.3 5.0 9.0 [expr {$k == 6 ? 10.0 : 9.3}]] {
                set at($pad) [expr {$mirror ? $x0 + 14 - $lx : $x0 + $lx}]
            }
            set padY [expr {$bootY + 6.0}]
            set ctlY [expr {$bootY + 1.2}]
            mdac_drop $input$side [list $at(a) $padY 3]
            mdac_via via3 $at(y) $padY
            wire metal4 0.3 $at(y) $padY $at(riser) $padY
            mdac_drop bot$plate$side [list $at(riser) $padY 4]
            mdac_drop $ctl [list $at(ctl) $ctlY 3]
            mdac_drop $ctlb [list $at(ctlb) $ctlY 3]
            incr k
        }
    }
    set vssY [expr {$bootY + 0.3}]
    set vdddY [expr {$bootY + 11.7}]
    wire metal2 0.6 -98.0 $vssY $vssX $vssY
    mdac_stack $vssX $vssY 2 4
    wire metal2 0.6 -98.0 $vdddY $vdddX $vdddY
    mdac_stack $vdddX $vdddY 2 4

    # reference and park switches
    # each beside its plate's bootstrapped switches, c4's under the array between the trunks
    set bank {
        -85.0 3 {xpark3p sg13_lv_nmos 1 t12 refn} {xpark3n sg13_lv_pmos 2 p12 refp}
        -71.0 2 {xrefn2p sg13_lv_nmos 2 c2dm refn} {xrefn2n sg13_lv_nmos 2 c2dp refn}
        -64.4 2 {xrefp2p sg13_lv_pmos 4 c2dpb refp} {xrefp2n sg13_lv_pmos 4 c2dmb refp}
        -57.0 2 {xpark2p sg13_lv_nmos 4 p12 refn} {xpark2n sg13_lv_pmos 4 t12 refp}
        -43.0 1 {xpark1p sg13_lv_nmos 4 p12 refn} {xpark1n sg13_lv_pmos 4 t12 refp}
        -24.1 4 {xrefp4p sg13_lv_pmos 1 c4dpb refp} {xrefp4n sg13_lv_pmos 1 c4dmb refp}
        -16.0 4 {xrefn4p sg13_lv_nmos 0.5 c4dm refn} {xrefn4n sg13_lv_nmos 0.5 c4dp refn}
        -9.4 4 {xpark4p sg13_lv_nmos 1 p4 refn} {xpark4n sg13_lv_pmos 2 t4 refp}
    }
    foreach {x number pSwitch nSwitch} $bank {
        foreach side {p n} sign {-1 1} spec [list $pSwitch $nSwitch] {
            lassign $spec name generator w gate source
            set rail [expr {[string match *pmos $generator] ? $railHigh : $railLow}]
            lassign [mdac_mos $name $generator [expr {$sign * abs($x)}] $band $w $rail] left right g
            if {$w <= 1 && $rail == $railLow} {
                mdac_ptap [expr {$sign * abs($x)}] [expr {$band - 2.6}] $railLow
            }
            set plate bot$number$side
            if {$sign < 0} {
                mdac_drop $plate $left
                mdac_drop $source $right
            } else {
                mdac_drop $plate $right
                mdac_drop $source $left
            }
            mdac_drop [expr {$gate in {t12 p12 t4 p4} ? "${gate}_low" : $gate}] $g
        }
    }
    wire metal2 0.4 $vssX $railLow 87.0 $railLow
    wire metal2 0.4 $vdddX $railHigh 87.0 $railHigh
    mdac_stack $vssX $railLow 2 4
    mdac_stack $vdddX $railHigh 2 4

    # zero-level transmission gates on the axis
    # c2's pair on top, where c2's trunks come down onto them
    set zeros {
        xzero4p sg13_lv_pmos 6 36.0 4.0 1.05 c4zb 4
        xzero4n sg13_lv_nmos 6 40.5 4.0 0.35 c4z 4
        xzero2p sg13_lv_pmos 10 45.4 2.4 -0.35 c2zb 2
        xzero2n sg13_lv_nmos 10 49.9 2.4 -1.05 c2z 2
    }
    foreach {name generator w y reach gx gate plate} $zeros {
        lassign [mdac_mos $name $generator 0 $y $w "" $reach] left right g
        mdac_drop bot${plate}p $left
        mdac_drop bot${plate}n $right
        lassign $g px py
        wire metal2 0.2 $px $py $gx $py
        mdac_drop $gate [list $gx $py 2]
        set ring [expr {($w == 10 ? 5 : 3) * 0.255 + 0.52}]
        set tie [expr {[string match *pmos $generator] ? 3.6 : -3.6}]
        paint_box metal1 [expr {min($tie, $tie / 3.6 * $ring)}] [expr {$y - 0.15}] [expr {max($tie, $tie / 3.6 * $ring)}] [expr {$y + 0.15}]
        mdac_via via1 $tie $y
    }
    # vss under the vddd rail
    wire metal1 0.3 -3.6 $railLow -3.6 [expr {$railHigh + 0.8}]
    mdac_via via1 -3.6 $railLow
    mdac_via via1 -3.6 [expr {$railHigh + 0.8}]
    wire metal2 0.3 -3.6 [expr {$railHigh + 0.8}] -3.6 49.9
    wire metal2 0.3 3.6 $railHigh 3.6 45.4

    # shared controls down the left side
    foreach net {t12 p12 t4 p4} x {-101.5 -102.3 -103.1 -103.9} {
        wire metal4 0.3 $x $mdac_level(${net}_low) $x $mdac_level($net)
        foreach key [list ${net}_low $net] {
            mdac_via via3 $x $mdac_level($key)
            lappend mdac_span($key) $x
        }
    }

    mdac_tracks

    # supplies
    wire metal4 0.6 $vssX $vssY $vssX $railTop
    wire metal4 0.6 $vdddX $vdddY $vdddX $railHigh
    pin vss metal4 [expr {$vssX - 0.3}] 20.0 [expr {$vssX + 0.3}] 21.0
    pin vddd metal4 [expr {$vdddX - 0.3}] 20.0 [expr {$vdddX + 0.3}] 21.0
}

# draw, check and write every cell; any error fails the run, since magic itself exits 0 after one
set cells {bootsw ota_cal mdac_cal}
if {[catch {
    draw_bootsw
    draw_ota_cal
    draw_mdac_cal
    set failed {}
    foreach cell $cells {
        load $cell
        set errors [drc_errors]
        puts "$cell: $errors errors in magic's rules"
        if {$errors} {lappend failed $cell}
    }
    foreach cell $cells {
        load $cell
        select top cell
        gds write build/layout/$cell.gds
    }
    if {$failed ne ""} {error "magic drc errors in $failed"}
} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
