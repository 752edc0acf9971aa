namespace eval lay {
    variable cells [dict create]
    variable lane_pitch 0.75
    variable lane_width 0.3
    variable trunk_width 0.4
    variable device_gap 0.6
    variable lanes [dict create]
    variable trunks [dict create]
    variable placed [dict create]
}

# kit devices
proc lay::device {model w l nf} {
    variable cells
    set finger [expr {double($w) / $nf}]
    set key [list $model $finger $l $nf]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$model \
            w $finger l $l nf $nf topc 1 botc 0 guard 0 full_metal 1]
    }
    return [dict get $cells $key]
}

proc lay::resistor {w l} {
    variable cells
    set key [list rppd $w $l]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::rppd \
            w $w l $l bar 0 guard 0 full_metal 1]
    }
    return [dict get $cells $key]
}

proc lay::place {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# row items from the sized devices; a device split over a row becomes
# parts slices of ng / parts fingers each
proc lay::slice {devices name gate nets {parts 1} {suffix ""}} {
    set device [dict get $devices $name]
    set ng [dict get $device ng]
    if {$ng % $parts} {
        error "$name: ng $ng does not split into $parts parts"
    }
    set nf [expr {$ng / $parts}]
    dict create name $name$suffix model [dict get $device model] l [dict get $device l] \
        nf $nf w [expr {double([dict get $device w]) / $parts}] gate $gate nets [columns $nets $nf]
}

proc lay::dummy {devices name like tie} {
    set device [dict get $devices $like]
    dict create name $name model [dict get $device model] l [dict get $device l] nf 1 \
        w [finger $devices $like] tie $tie
}

proc lay::finger {devices name} {
    expr {double([dict get $devices $name w]) / [dict get $devices $name ng]}
}

# drain on the even columns, source on the odd ones
proc lay::columns {pair nf} {
    lassign $pair drain source
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $source : $drain}]
    }
    return $nets
}

# geometry of the generator's MOS cell, measured from its origin
proc lay::pitch {l} { expr {$l + 0.38} }
proc lay::half_width {l nf} { expr {$nf * [pitch $l] / 2.0 + 0.15} }
proc lay::column_x {l nf k} { expr {($k - $nf / 2.0) * [pitch $l]} }
proc lay::gate_x {l nf k} { expr {($k - $nf / 2.0 + 0.5) * [pitch $l]} }
proc lay::pad_y {finger} { expr {$finger / 2.0 + 0.125} }
proc lay::column_bottom {finger} { expr {-$finger / 2.0 - 0.065} }

# vias between metal levels, with pads on the levels between
proc lay::via {from to x y} {
    set half 0.1
    set pad 0.2
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level > $from} {
            rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}

# horizontal metal3 strap of one net
proc lay::strap {net y x1 x2} {
    variable lane_width
    variable lanes
    set half [expr {$lane_width / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    dict lappend lanes $net [list $y $x1 $x2]
}

# vertical metal4 trunks carry nets between rows; each strap of a trunk's
# net is run out to it and joined by via3
proc lay::trunk {net x} {
    variable trunks
    dict set trunks $net $x
}

proc lay::join_trunks {{ports {}} {top {}}} {
    variable trunks
    variable lanes
    variable trunk_width
    set half [expr {$trunk_width / 2.0}]
    dict for {net x} $trunks {
        if {![dict exists $lanes $net]} {
            error "trunk $net has no strap"
        }
        set ys {}
        foreach lane [dict get $lanes $net] {
            lassign $lane y x1 x2
            if {$x - 0.2 < $x1} { rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
            if {$x + 0.2 > $x2} { rect metal3 $x2 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] }
            via 3 4 $x $y
            lappend ys $y
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $ports && $top ne ""} { set high [expr {max($high, $top)}] }
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}

# The narrowest finger that holds COUNT lanes. The first gate strap sits
# 0.125 above the finger, so the top lane must end 0.21 below it (M3.b).
proc lay::finger_min {count} {
    variable lane_pitch
    expr {($count - 1) * $lane_pitch + 0.6}
}

# one row of MOS devices, left to right, centred on x; an item is a dict
# with name, model, w (total), l, nf, nets (one a diffusion column, left
# to right) and gate, or tie for a dummy whose terminals are all shorted
proc lay::mos_row {x y items lane_nets gate_nets} {
    variable device_gap
    variable lane_pitch

    set total [expr {-$device_gap}]
    foreach item $items {
        set total [expr {$total + 2 * [half_width [dict get $item l] [dict get $item nf]] + $device_gap}]
    }

    set fingers {}
    foreach item $items {
        lappend fingers [expr {double([dict get $item w]) / [dict get $item nf]}]
    }
    set smallest [tcl::mathfunc::min {*}$fingers]
    set largest [tcl::mathfunc::max {*}$fingers]
    set centre [expr {$y - 0.095}]
    set count [llength $lane_nets]
    if {[finger_min $count] > $smallest} {
        error "row at $y: $count lanes do not fit a $smallest um finger"
    }
    set lane_y [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set lane_y [lindex $lane_nets $i] [expr {$centre + ($i - ($count - 1) / 2.0) * $lane_pitch}]
    }

    set pad [pad_y $largest]
    set gate_y [dict create]
    set i 0
    foreach net $gate_nets {
        dict set gate_y $net [expr {$y + $pad + 0.8 * $i}]
        incr i
    }

    set left [expr {$x - $total / 2.0}]
    set cursor $left
    set extent [list $left [expr {$x + $total / 2.0}]]
    foreach item $items {
        set name [dict get $item name]
        set l [dict get $item l]
        set nf [dict get $item nf]
        set w [dict get $item w]
        set fw [expr {double($w) / $nf}]
        set hw [half_width $l $nf]
        set cx [expr {$cursor + $hw}]
        set cursor [expr {$cursor + 2 * $hw + $device_gap}]
        set cell [device [dict get $item model] $w $l $nf]
        place $cell $name $cx $y
        dict set ::lay::placed $name [dict merge $item [dict create x $cx y $y finger $fw]]
        set pad_height [expr {$y + [pad_y $fw]}]
        set pad_half [expr {($l - 0.22) / 2.0}]

        if {[dict exists $item tie]} {
            rect metal1 [expr {$cx + [column_x $l $nf 0] - 0.1}] [expr {$y + [column_bottom $fw]}] \
                [expr {$cx + [column_x $l $nf $nf] + 0.1}] [expr {$pad_height + 0.105}]
            # The kit draws via1 and a small metal2 square on the gate
            # contacts of short devices, which alone is below the least
            # metal2 area (M2.d), so every dummy gate gets a longer piece.
            for {set k 0} {$k < $nf} {incr k} {
                set gx [expr {$cx + [gate_x $l $nf $k]}]
                rect metal2 [expr {$gx - 0.1}] [expr {$pad_height - 0.655}] [expr {$gx + 0.1}] [expr {$pad_height + 0.145}]
            }
            lappend extent [list tie [dict get $item tie] $cx $y $hw $fw]
            continue
        }

        # diffusion columns onto their lanes
        set k 0
        foreach net [dict get $item nets] {
            via 2 3 [expr {$cx + [column_x $l $nf $k]}] [dict get $lane_y $net]
            incr k
        }

        # gates tied in metal1, then up to the gate strap
        set net [dict get $item gate]
        set first [expr {$cx + [gate_x $l $nf 0]}]
        set last [expr {$cx + [gate_x $l $nf [expr {$nf - 1}]]}]
        rect metal1 [expr {$first - $pad_half}] [expr {$pad_height - 0.105}] \
            [expr {$last + $pad_half}] [expr {$pad_height + 0.105}]
        set strap_y [dict get $gate_y $net]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [expr {$cx + [gate_x $l $nf $k]}]
            # at least 0.8 um of metal2 under the via, for its area (M2.d)
            rect metal2 [expr {$gx - 0.1}] [expr {min($pad_height, $strap_y - 0.655)}] \
                [expr {$gx + 0.1}] [expr {$strap_y + 0.145}]
            via 2 3 $gx $strap_y
        }
    }

    foreach net $lane_nets {
        strap $net [dict get $lane_y $net] [lindex $extent 0] [lindex $extent 1]
    }
    foreach net $gate_nets {
        strap $net [dict get $gate_y $net] [lindex $extent 0] [lindex $extent 1]
    }
    return $extent
}

# runs every diffusion column of a net in the named devices straight down
# in Metal2 to a Metal1 line at y, such as the substrate ring
proc lay::drop {net names y} {
    variable placed
    foreach name $names {
        set item [dict get $placed $name]
        set l [dict get $item l]
        set nf [dict get $item nf]
        set bottom [expr {[dict get $item y] + [column_bottom [dict get $item finger]]}]
        set k 0
        foreach column [dict get $item nets] {
            if {$column eq $net} {
                set x [expr {[dict get $item x] + [column_x $l $nf $k]}]
                rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $bottom
                rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                via 1 2 $x $y
            }
            incr k
        }
    }
}
