namespace eval lay {
    variable cells [dict create]
    variable lane_pitch 0.75
    variable block_pitch 1.5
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

# the two halves of a device for a common-centroid row; an odd finger count
# keeps its fingers in each half at half their width
proc lay::halves {devices name gate nets} {
    set ng [dict get $devices $name ng]
    if {$ng % 2 == 0} {
        return [list [slice $devices $name $gate $nets 2 a] [slice $devices $name $gate $nets 2 b]]
    }
    set half [slice $devices $name $gate $nets]
    dict set half w [expr {[dict get $half w] / 2.0}]
    return [list [dict replace $half name ${name}a] [dict replace $half name ${name}b]]
}

proc lay::dummy {devices name like tie} {
    set device [dict get $devices $like]
    dict create name $name model [dict get $device model] l [dict get $device l] nf 1 \
        w [finger $devices $like] tie $tie
}

# a one-finger dummy with the finger of a row item
proc lay::dummy_of {item name tie} {
    dict create name $name model [dict get $item model] l [dict get $item l] nf 1 \
        w [expr {double([dict get $item w]) / [dict get $item nf]}] tie $tie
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

# horizontal strap of one net, in metal3 or the given layer
proc lay::strap {net y x1 x2 {layer metal3}} {
    variable lane_width
    variable lanes
    set half [expr {$lane_width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    dict lappend lanes $net [list $y $x1 $x2 $layer]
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
            lassign $lane y x1 x2 layer
            if {$layer eq ""} { set layer metal3 }
            if {$x - 0.2 < $x1} { rect $layer [expr {$x - 0.2}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
            if {$x + 0.2 > $x2} { rect $layer $x2 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] }
            if {$layer eq "metal5"} {
                via 4 5 $x $y
            } else {
                via 3 4 $x $y
            }
            lappend ys $y
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $ports && $top ne ""} { set high [expr {max($high, $top)}] }
        rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    }
}

# Tracks of a channel by the left-edge rule, the first track nearest the
# pins. A net given a side in sides runs out of the channel that way to its
# trunk; a number there is the x of a trunk that its track must reach.
proc lay::plan_channel {pins {sides {}}} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            set x1 [expr {min($low, $x)}]
            set x2 [expr {max($high, $x)}]
        } else {
            set x1 $x
            set x2 $x
        }
        dict set spans $net [list $x1 $x2]
    }
    dict for {net span} $spans {
        if {![dict exists $sides $net]} continue
        lassign $span x1 x2
        set side [dict get $sides $net]
        switch -- $side {
            left { set x1 -1e9 }
            right { set x2 1e9 }
            default { set x1 [expr {min($x1, $side)}]; set x2 [expr {max($x2, $side)}] }
        }
        dict set spans $net [list $x1 $x2]
    }

    # Tracks end 0.2 past their outer vias, so two tracks on one level
    # keep 0.45 apart, over the least space of M3.b and M5.b.
    set order [lsort -real -index 1 [lmap {net span} $spans { list $net [lindex $span 0] }]]
    set ends {}
    set plan [dict create]
    foreach entry $order {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.85 > $x1} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        dict set plan $net $track
    }
    return $plan
}

proc lay::track_count {plan} {
    if {![dict size $plan]} { return 0 }
    expr {[tcl::mathfunc::max {*}[dict values $plan]] + 1}
}

# Each pin {net x y} runs in metal2 straight to its net's track, which lies
# step * track from first (down with a negative step). Tracks on metal5 are
# reached through a stack of vias at the pin.
proc lay::channel {pins plan first step {layer metal3}} {
    set level [string index $layer end]
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x y
        set track_y [expr {$first + $step * [dict get $plan $net]}]
        set bottom [expr {min($y, $track_y - 0.15)}]
        set top [expr {max($y, $track_y + 0.15)}]
        rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
        via 2 $level $x $track_y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span x1 x2
        strap $net [expr {$first + $step * [dict get $plan $net]}] [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $layer
    }
}

# The narrowest finger that holds COUNT lanes. The first gate strap sits
# 0.125 above the finger, so the top lane must end 0.21 below it (M3.b).
proc lay::finger_min {count} {
    variable lane_pitch
    expr {($count - 1) * $lane_pitch + 0.6}
}

# device centres of a row, left to right, centred on x, and its two ends
proc lay::arrange {x items} {
    variable device_gap
    set total [expr {-$device_gap}]
    foreach item $items {
        set total [expr {$total + 2 * [half_width [dict get $item l] [dict get $item nf]] + $device_gap}]
    }
    set left [expr {$x - $total / 2.0}]
    set cursor $left
    set centres {}
    foreach item $items {
        set hw [half_width [dict get $item l] [dict get $item nf]]
        lappend centres [expr {$cursor + $hw}]
        set cursor [expr {$cursor + 2 * $hw + $device_gap}]
    }
    list $centres $left [expr {$x + $total / 2.0}]
}

proc lay::item_finger {item} {
    expr {double([dict get $item w]) / [dict get $item nf]}
}

# diffusion columns of the named nets in a row at x, as pins {net x dy}
# where dy is the foot of the column below the row's y
proc lay::row_pins {x items nets} {
    set pins {}
    foreach item $items cx [lindex [arrange $x $items] 0] {
        if {[dict exists $item tie]} continue
        set l [dict get $item l]
        set nf [dict get $item nf]
        set foot [column_bottom [item_finger $item]]
        set k 0
        foreach net [dict get $item nets] {
            if {$net in $nets} {
                lappend pins [list $net [expr {$cx + [column_x $l $nf $k]}] $foot]
            }
            incr k
        }
    }
    return $pins
}

# lowest column foot of a row below its y
proc lay::row_foot {items} {
    tcl::mathfunc::min {*}[lmap item $items { column_bottom [item_finger $item] }]
}

# one row of MOS devices, left to right, centred on x; an item is a dict
# with name, model, w (total), l, nf, nets (one a diffusion column, left
# to right) and gate, or tie for a dummy whose terminals are all shorted.
# Columns of nets that are not lanes are left for a channel below the row.
proc lay::mos_row {x y items lane_nets gate_nets} {
    variable lane_pitch

    set fingers {}
    set users {}
    foreach item $items {
        lappend fingers [item_finger $item]
        if {![dict exists $item tie] && [llength [lmap net [dict get $item nets] {
                if {$net ni $lane_nets} continue; set net}]]} {
            lappend users [item_finger $item]
        }
    }
    set largest [tcl::mathfunc::max {*}$fingers]
    set centre [expr {$y - 0.095}]
    set count [llength $lane_nets]
    if {$count && [llength $users]} {
        set smallest [tcl::mathfunc::min {*}$users]
        if {[finger_min $count] > $smallest} {
            error "row at $y: $count lanes do not fit a $smallest um finger"
        }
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

    lassign [arrange $x $items] centres left right
    set extent [list $left $right]
    foreach item $items cx $centres {
        set name [dict get $item name]
        set l [dict get $item l]
        set nf [dict get $item nf]
        set w [dict get $item w]
        set fw [item_finger $item]
        set hw [half_width $l $nf]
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
            if {[dict exists $lane_y $net]} {
                via 2 3 [expr {$cx + [column_x $l $nf $k]}] [dict get $lane_y $net]
            }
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

# height of a row's gate straps above its y
proc lay::gate_top {items gate_nets} {
    set largest [tcl::mathfunc::max {*}[lmap item $items { item_finger $item }]]
    expr {[pad_y $largest] + 0.8 * ([llength $gate_nets] - 1) + 0.15}
}

# Runs every diffusion column of a net in the named devices straight down
# in metal2 to a metal1 line at y, such as the substrate ring; a dummy tied
# to the net drops all its columns. The via lands 0.35 above the line,
# clear of the line's contacts, which a via1 painted on them would cut.
proc lay::drop {net names y} {
    variable placed
    foreach name $names {
        set item [dict get $placed $name]
        set l [dict get $item l]
        set nf [dict get $item nf]
        set bottom [expr {[dict get $item y] + [column_bottom [dict get $item finger]]}]
        if {[dict exists $item tie]} {
            set columns [lrepeat [expr {$nf + 1}] [dict get $item tie]]
        } else {
            set columns [dict get $item nets]
        }
        set k 0
        foreach column $columns {
            if {$column eq $net} {
                set x [expr {[dict get $item x] + [column_x $l $nf $k]}]
                set landing [expr {$y + 0.35}]
                rect metal2 [expr {$x - 0.1}] [expr {$landing - 0.15}] [expr {$x + 0.1}] $bottom
                rect metal1 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$landing + 0.2}]
                via 1 2 $x $landing
            }
            incr k
        }
    }
}

# substrate tie across x1 to x2 at y
proc lay::tie_strip {x1 x2 y} {
    rect hvpsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect hvpsc [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# the segments of the string PREFIX in DEVICES: PREFIX itself, or PREFIXA,
# PREFIXB ... in order
proc lay::segments {devices prefix} {
    if {[dict exists $devices $prefix]} {
        return [list $prefix]
    }
    set names [lsort [lmap name [dict keys $devices] {
        if {![regexp {^(.*)[A-Z]$} $name - stem] || $stem ne $prefix} continue
        set name
    }]]
    if {![llength $names]} {
        error "no device $prefix or ${prefix}A in the sizes"
    }
    return $names
}

# A string of rppd segments NAMES from FIRST to LAST through joints named
# BASE_1, BASE_2 ..., folded in a block whose stripes are at most HEIGHT um
# long. Each segment starts at its lower head, so the string turns at
# alternate ends. Returns a spec {name w l bottom top} a segment.
proc lay::fold {devices names base first last height} {
    set nodes [list $first]
    for {set k 1} {$k < [llength $names]} {incr k} {
        lappend nodes ${base}_$k
    }
    lappend nodes $last
    set specs {}
    set k 0
    foreach name $names {
        if {![dict exists $devices $name]} {
            error "no device $name in the sizes"
        }
        set w [dict get $devices $name w]
        set l [dict get $devices $name l]
        if {$l > $height} {
            error "$name is $l um long, more than the $height um that the resistor block holds"
        }
        set a [lindex $nodes $k]
        set b [lindex $nodes [expr {$k + 1}]]
        set ends [expr {$k % 2 ? [list $b $a] : [list $a $b]}]
        lappend specs [list $name $w $l {*}$ends]
        incr k
    }
    return $specs
}

# one rppd stripe centred on x with its lower head at y; returns the y of
# its upper head
proc lay::stripe {name w l x y} {
    place [resistor $w $l] $name $x [expr {$y + $l / 2.0 + 0.24}]
    expr {$y + $l + 0.48}
}

# Resistor stripes side by side from x rightwards, gap um apart, with their
# lower heads at y. A spec is {name w l bottom top}, the nets of the heads.
# A net of two heads side by side on one level, and not among the nets that
# leave the block, is joined there in metal1; the other heads come back as
# pins {net x y} for the channels below and above.
proc lay::resistors {x y specs gap leaving} {
    set heads {}
    set cursor $x
    foreach spec $specs {
        lassign $spec name w l bottom top
        set cx [expr {$cursor + $w / 2.0}]
        set cursor [expr {$cursor + $w + $gap}]
        lappend heads [list $bottom $cx $y $w] [list $top $cx [stripe $name $w $l $cx $y] $w]
    }

    set count [dict create]
    foreach head $heads {
        dict incr count [lindex $head 0]
    }
    set lower {}
    set upper {}
    foreach head $heads {
        lassign $head net hx hy hw
        set partner ""
        if {[dict get $count $net] == 2 && $net ni $leaving} {
            foreach other $heads {
                lassign $other onet ox oy ow
                if {$onet eq $net && $oy == $hy && $ox != $hx
                        && abs($ox - $hx) <= ($ow + $hw) / 2.0 + $gap + 0.001} {
                    set partner $other
                }
            }
        }
        if {$partner ne ""} {
            set ox [lindex $partner 1]
            # in metal2 as well, for the area of the heads' metal2 (M2.d);
            # the joint's label names the node for the benches' nodesets
            if {$hx < $ox} {
                rect metal1 $hx [expr {$hy - 0.145}] $ox [expr {$hy + 0.145}]
                rect metal2 $hx [expr {$hy - 0.145}] $ox [expr {$hy + 0.145}]
                set mid [expr {($hx + $ox) / 2.0}]
                box values $mid $hy $mid $hy
                label $net c metal1
            }
        } elseif {$hy == $y} {
            lappend lower [list $net $hx $hy]
        } else {
            lappend upper [list $net $hx $hy]
        }
    }
    list $lower $upper
}

# A cmim capacitor centred at x, y, with a metal5 strap on each plate for
# join_trunks to run out: the bottom plate's inside its right edge, low,
# and the top plate's on a pad right of it, reached through metal6 and one
# TopVia1, high. Returns the pad's x.
proc lay::capacitor {name w l x y top_net bottom_net} {
    variable cells
    set key [list cap_cmim $w $l]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    }
    place [dict get $cells $key] $name $x $y

    set plate [expr {$x + $w / 2.0 + 0.6}]
    set via_x [expr {$plate + 0.9}]
    set top_y [expr {$y + $l / 2.0 - 0.6}]
    set bottom_y [expr {$y - $l / 2.0 + 0.3}]
    rect metal6 $x [expr {$top_y - 0.82}] [expr {$via_x + 0.82}] [expr {$top_y + 0.82}]
    rect via5 [expr {$via_x - 0.31}] [expr {$top_y - 0.31}] [expr {$via_x + 0.31}] [expr {$top_y + 0.31}]
    rect metal5 [expr {$via_x - 0.31}] [expr {$top_y - 0.31}] [expr {$via_x + 0.31}] [expr {$top_y + 0.31}]
    strap $top_net $top_y $via_x [expr {$via_x + 0.31}] metal5
    strap $bottom_net $bottom_y [expr {$plate - 0.6}] [expr {$plate - 0.3}] metal5
    return $via_x
}

# The free y nearest start in the direction dir (1 up, -1 down) that keeps
# pitch from every y taken; the y comes back taken too.
proc lay::free_track {taken start dir pitch} {
    upvar $taken used
    set y $start
    while {[llength [lmap other $used { if {abs($other - $y) >= $pitch - 1e-9} continue; set other }]]} {
        set y [expr {$y + $dir * 0.25}]
    }
    lappend used $y
    return $y
}
