set root [file dirname [file dirname [file normalize [info script]]]]
source $root/sizer/sizes.tcl
source $root/layout/lib.tcl

# LAYOUT_SIZES and LAYOUT_OUT let the sizer's checks lay out other sizes elsewhere
set sizes_path [expr {[info exists env(LAYOUT_SIZES)] ? $env(LAYOUT_SIZES) : "$root/sizes/bpf.tcl"}]
set out [expr {[info exists env(LAYOUT_OUT)] ? [file normalize $env(LAYOUT_OUT)] : "$root/build"}]
set sizes [sizes::read $sizes_path]
set devices [dict get $sizes bias devices]

namespace eval bias {
    variable tap_gap 1.0
    variable tap_reach 1.2
    variable lane_drop 1.0
    variable stripe_pitch 1.2
    variable bits 5
    variable row_gap 0.6

    # The source array's rows above its middle row, top first, then the
    # middle row, whose first source sits whole at the centre. The rows
    # below the middle are the upper ones turned about the centre.
    variable source_plan {
        {MPV MPA}
        {MPB MP0}
        {MU3 MP0}
        {MU0 MU4 MU2 MU1}
    }
}

proc size {name key} {
    dict get $::devices $name $key
}

# The number of UNIT wide fingers of NAME. A width that is no whole number
# of units is still drawn exactly, with narrower or wider fingers, and said.
proc bias::fingers {name unit} {
    set w [size $name w]
    set count [expr {max(1, round($w / $unit))}]
    if {abs($count * $unit - $w) > 0.005} {
        puts "bias: $name is $w um wide, no whole number of $unit um fingers;\
            drawn as $count fingers of [format %.4g [expr {$w / $count}]] um"
    }
    return $count
}

# two halves of COUNT fingers, the larger on the right
proc bias::halves {count} {
    set left [expr {$count / 2}]
    list $left [expr {$count - $left}]
}

# COUNT of the TOTAL fingers of NAME as a row item; PAIR gives the nets of
# the even and the odd diffusion columns
proc bias::piece {name count total gate pair {suffix ""}} {
    set w [expr {double([size $name w]) * $count / $total}]
    dict create name $name$suffix model [size $name model] l [size $name l] nf $count \
        w $w gate $gate nets {} columns [lay::columns $pair $count]
}

proc bias::dummy {name like finger tie {count 1}} {
    dict create name $name model [size $like model] l [size $like l] nf $count \
        w [expr {$finger * $count}] tie $tie
}

# NAME in its sized fingers as two halves, the right one mirrored when odd
# so that sources stay outermost; one finger is no half and stays whole
proc bias::sized {name gate pair} {
    set count [size $name ng]
    lassign [halves $count] left right
    if {$left == 0} {
        return [list {} [piece $name $count $count $gate $pair]]
    }
    lassign $pair drain source
    set mirrored [expr {$right % 2 ? [list $source $drain] : $pair}]
    list [piece $name $left $count $gate $pair a] [piece $name $right $count $gate $mirrored b]
}

# a dummy of one finger of LIKE
proc bias::dummy_like {name like} {
    dict create name $name model [size $like model] l [size $like l] nf 1 \
        w [expr {double([size $like w]) / [size $like ng]}] tie vss
}

# supply tap strip under a row: n+ in the well for vdd, p+ for vss
proc bias::tap {supply y x1 x2} {
    lassign [expr {$supply eq "vdd" ? {hvnsd hvnsc} : {hvpsd hvpsc}}] diffusion contact
    lay::rect $diffusion $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    lay::rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    lay::rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.25}] [expr {$x2 - 0.2}] [expr {$y + 0.25}]
}

# The row's geometry below its centre y: the tap strip, then one lane a net.
proc bias::tap_y {y largest} {
    variable tap_gap
    expr {$y - 0.095 - $largest / 2.0 - $tap_gap - 0.5}
}

proc bias::lane_y {y_tap index} {
    variable lane_drop
    expr {$y_tap - $lane_drop - $index * $lay::lane_pitch}
}

proc bias::largest {items} {
    tcl::mathfunc::max {*}[lmap item $items {expr {double([dict get $item w]) / [dict get $item nf]}}]
}

# A row of fingers too narrow to hold lanes. Gates go up to straps above as
# lay::mos_row draws them; every diffusion column runs down in metal2 through
# the SUPPLY tap strip, where the supply's columns and the dummies end, to a
# metal3 lane of its net below. TOP is the highest edge that the row may
# reach. With BRIDGE, the x of a via stack left of the row, every lane
# runs on to it and leaves on metal5. Returns the row's extent, its tap and
# its lowest edge.
proc bias::row {top x items gates supply lanes {bridge ""}} {
    variable tap_reach

    set largest [largest $items]
    set y [expr {$top - [lay::pad_y $largest] - 0.8 * ([llength $gates] - 1) - 0.15}]
    set extent [lay::mos_row $x $y $items {} $gates]
    lassign $extent left right
    set y_tap [tap_y $y $largest]
    set x1 [expr {$left - $tap_reach}]
    set x2 [expr {$right + $tap_reach}]
    tap $supply $y_tap $x1 $x2

    set lane [dict create]
    set reach [dict create]
    foreach net $lanes i [lsearch -all $lanes *] {
        dict set lane $net [lane_y $y_tap $i]
    }

    foreach item $items {
        set placed [dict get $lay::placed [dict get $item name]]
        set cx [dict get $placed x]
        set l [dict get $placed l]
        set nf [dict get $placed nf]
        set bottom [expr {$y + [lay::column_bottom [dict get $placed finger]]}]
        if {[dict exists $placed tie]} {
            lay::rect metal1 [expr {$cx - 0.3}] $y_tap [expr {$cx + 0.3}] $y
            # the kit's metal2 on a narrow finger's columns is below the
            # least metal2 area (M2.d)
            for {set k 0} {$k <= $nf} {incr k} {
                set column [expr {$cx + [lay::column_x $l $nf $k]}]
                lay::rect metal2 [expr {$column - 0.1}] [expr {$bottom - 0.5}] [expr {$column + 0.1}] [expr {$bottom + 0.3}]
            }
            continue
        }
        set k 0
        foreach net [dict get $placed columns] {
            set column [expr {$cx + [lay::column_x $l $nf $k]}]
            incr k
            if {$net eq $supply} {
                lay::rect metal2 [expr {$column - 0.1}] [expr {$y_tap - 0.2}] [expr {$column + 0.1}] $bottom
                lay::rect metal1 [expr {$column - 0.2}] [expr {$y_tap - 0.2}] [expr {$column + 0.2}] [expr {$y_tap + 0.2}]
                lay::via 1 2 $column $y_tap
                continue
            }
            if {![dict exists $lane $net]} {
                error "row at $y: [dict get $item name] has a column on $net, which has no lane"
            }
            set lane_y [dict get $lane $net]
            lay::rect metal2 [expr {$column - 0.1}] [expr {$lane_y - 0.2}] [expr {$column + 0.1}] $bottom
            lay::via 2 3 $column $lane_y
            dict lappend reach $net $column
        }
    }

    dict for {net lane_y} $lane {
        if {![dict exists $reach $net]} {
            error "row at $y: lane $net reaches no column"
        }
        set xs [dict get $reach $net]
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set to [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {$bridge eq ""} {
            lay::strap $net $lane_y $from $to
        } else {
            lay::rect metal3 [expr {$bridge - 0.3}] [expr {$lane_y - 0.15}] $to [expr {$lane_y + 0.15}]
            lay::via 3 5 $bridge $lane_y
            lay::strap $net $lane_y [expr {$bridge - 0.3}] [expr {$bridge + 0.3}] metal5
        }
    }

    # the well's supply leaves on metal3 from both ends of the tap, where
    # no column crosses it; the substrate's joins the ring in metal1
    if {$supply eq "vdd"} {
        foreach end [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
            lay::via 1 3 $end $y_tap
        }
        lay::strap vdd $y_tap [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]
    }

    set bottom [expr {[llength $lanes] ? [lane_y $y_tap [expr {[llength $lanes] - 1}]] - 0.15 : $y_tap - 0.5}]
    dict create y $y left $left right $right y_tap $y_tap x1 $x1 x2 $x2 bottom $bottom \
        top [expr {$y + [lay::pad_y $largest] + 0.15}] supply $supply
}

# Units of each source in each row of PLAN, as a dict by row index and
# name, from COUNTS, the fingers by name. A unit above the middle row is a
# finger there and one in its mirror row below; a unit of the middle row
# is a finger each side of the centre. So every source but the centre one
# needs an even count. A source of several rows fills the shortest first.
proc bias::shares {plan counts} {
    set middle [expr {[llength $plan] - 1}]
    set centre [lindex $plan $middle 0]
    set places [dict create]
    foreach row $plan r [lsearch -all $plan *] {
        foreach name $row {
            dict lappend places $name $r
        }
    }
    foreach name [dict keys $counts] {
        if {![dict exists $places $name]} {
            error "bias: $name has no row in the source plan"
        }
    }
    if {[llength [dict get $places $centre]] != 1} {
        error "bias: $centre, the centre source, is planned in more than one row"
    }

    set units [dict create]
    set length [lrepeat [llength $plan] 0]
    dict set units $middle $centre [dict get $counts $centre]
    lset length $middle [dict get $counts $centre]
    set single [lmap name [dict keys $places] {
        if {[llength [dict get $places $name]] > 1} continue; set name
    }]
    set several [lmap name [dict keys $places] {
        if {[llength [dict get $places $name]] == 1} continue; set name
    }]
    foreach name [concat $single $several] {
        if {$name eq $centre} continue
        if {![dict exists $counts $name]} {
            error "bias: $name is in the source plan but not among the sources"
        }
        set count [dict get $counts $name]
        if {$count % 2} {
            error "bias: $name has $count fingers, an odd count; only $centre, at the\
                centre of the array, keeps its centroid with one"
        }
        foreach r [dict get $places $name] {
            dict set units $r $name 0
        }
        for {set k 0} {$k < $count / 2} {incr k} {
            set best ""
            foreach r [dict get $places $name] {
                set grown [expr {[lindex $length $r] + ($r == $middle ? 2 : 1)}]
                if {$best eq "" || $grown < $least} {
                    set best $r
                    set least $grown
                }
            }
            dict set units $best $name [expr {[dict get $units $best $name] + 1}]
            lset length $best $least
        }
    }
    return $units
}

# Row NUMBER (1 at the top) of the array from the UNITS of its NAMES: each
# source in two halves mirrored about the row's centre, sources outermost,
# the first name at the ends; the middle row's CENTRE source whole between.
proc bias::source_row {names units number drains unit {centre ""}} {
    set left {}
    set right {}
    foreach name $names {
        set count [dict get $units $name]
        if {$count == 0 || $name eq $centre} continue
        set total [fingers $name $unit]
        set drain [dict get $drains $name]
        if {$centre eq ""} {
            lassign [halves $count] a b
        } else {
            lassign [list $count $count] a b
        }
        if {$a} {
            lappend left [piece $name $a $total vbp [list vdd $drain] _${number}a]
        }
        set mirrored [expr {$b % 2 ? [list $drain vdd] : [list vdd $drain]}]
        set right [linsert $right 0 [piece $name $b $total vbp $mirrored _${number}b]]
    }
    if {$centre ne ""} {
        set count [dict get $units $centre]
        lappend left [piece $centre $count $count vbp [list vdd [dict get $drains $centre]]]
    }
    concat $left $right
}

# ITEMS turned about the array's centre into row NUMBER: the order and
# every piece's columns reversed, left and right halves swapped
proc bias::reflect {items number} {
    lmap item [lreverse $items] {
        regexp {^(.*)_\d+([ab])$} [dict get $item name] - name side
        dict set item name ${name}_$number[expr {$side eq "a" ? "b" : "a"}]
        dict set item columns [lreverse [dict get $item columns]]
    }
}

# nets of the drain columns of ITEMS, in order
proc bias::drains {items supply} {
    set nets {}
    foreach item $items {
        foreach net [dict get $item columns] {
            if {$net ne $supply && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# a row's reach above and below its y, as bias::row draws it
proc bias::above {items gates} {
    set largest [largest $items]
    expr {[lay::pad_y $largest] + 0.8 * ([llength $gates] - 1) + 0.15}
}

proc bias::below {items lanes} {
    variable tap_gap
    variable lane_drop
    set tap [expr {0.095 + [largest $items] / 2.0 + $tap_gap + 0.5}]
    if {![llength $lanes]} {
        return [expr {$tap + 0.5}]
    }
    expr {$tap + $lane_drop + ([llength $lanes] - 1) * $lay::lane_pitch + 0.15}
}

# width of a row of ITEMS as lay::mos_row places them
proc bias::width {items} {
    set width [expr {-$lay::device_gap}]
    foreach item $items {
        set width [expr {$width + 2 * [lay::half_width [dict get $item l] [dict get $item nf]] + $lay::device_gap}]
    }
    return $width
}

proc bias::widest {rows} {
    tcl::mathfunc::max {*}[lmap {name spec} $rows {width [lindex $spec 0]}]
}

# ROWS, a list of name and {items gates supply lanes ?bridge?}, one under
# the other from TOP down, centred on x; a dict of their geometry by name
# and bottom
proc bias::column {rows top x} {
    set column [dict create]
    foreach {name spec} $rows {
        lassign $spec items gates supply lanes bridge
        set row [row $top $x $items $gates $supply $lanes $bridge]
        dict set column $name $row
        set top [expr {[dict get $row bottom] - 0.6}]
    }
    dict set column bottom [expr {$top + 0.6}]
}

# n-well over ROWS and their taps
proc bias::well {rows} {
    set x1 [tcl::mathfunc::min {*}[lmap row $rows {dict get $row x1}]]
    set x2 [tcl::mathfunc::max {*}[lmap row $rows {dict get $row x2}]]
    set low [tcl::mathfunc::min {*}[lmap row $rows {dict get $row y_tap}]]
    set high [tcl::mathfunc::max {*}[lmap row $rows {dict get $row top}]]
    list [expr {$x1 - 0.8}] [expr {$low - 1.3}] [expr {$x2 + 0.8}] [expr {$high + 0.9}]
}

units microns
cellname create bias
load bias
box values 0 0 0 0

# Current sources: equal fingers of the LSB source's width in rows of the
# plan, the rows below the middle turned about the centre of the array, so
# that every source has its centroid there in x and in y.
set unit [size MU0 w]
set drains {MPV vcm MP0 vbp MPA vqa MPB vqb MU4 du4 MU3 du3 MU2 du2 MU1 du1 MU0 du0}
set counts [dict create]
foreach {name drain} $drains {
    dict set counts $name [bias::fingers $name $unit]
}
set plan $bias::source_plan
set units [bias::shares $plan $counts]
set middle [expr {[llength $plan] - 1}]
set row_count [expr {2 * $middle + 1}]
set source_items [dict create]
set source_lanes [dict create]
for {set r 0} {$r < $middle} {incr r} {
    set mirror [expr {$row_count - 1 - $r}]
    set items [bias::source_row [lindex $plan $r] [dict get $units $r] [expr {$r + 1}] $drains $unit]
    dict set source_items $r $items
    dict set source_items $mirror [bias::reflect $items [expr {$mirror + 1}]]
    dict set source_lanes $r [bias::drains $items vdd]
    dict set source_lanes $mirror [bias::drains $items vdd]
}
set items [bias::source_row [lindex $plan $middle] [dict get $units $middle] [expr {$middle + 1}] \
    $drains $unit [lindex $plan $middle 0]]
dict set source_items $middle $items
dict set source_lanes $middle [bias::drains $items vdd]

# Dummies end every row, grown so that all rows are as wide as the widest.
# The middle row's two stay equal, so that it stays centred.
set pitch [lay::pitch [size MU0 l]]
set single [bias::dummy DU MU0 $unit vdd]
set widest [tcl::mathfunc::max {*}[lmap {r items} $source_items {
    bias::width [concat [list $single] $items [list $single]]
}]]
for {set r 0} {$r < $row_count} {incr r} {
    set items [dict get $source_items $r]
    set width [bias::width [concat [list $single] $items [list $single]]]
    set extra [expr {int(($widest - $width) / $pitch + 1e-6)}]
    if {$r == $middle} {
        set extra [expr {$extra - $extra % 2}]
        lassign [list [expr {$extra / 2}] [expr {$extra / 2}]] left right
    } elseif {$r < $middle} {
        lassign [list [expr {$extra / 2}] [expr {$extra - $extra / 2}]] left right
    } else {
        lassign [list [expr {$extra - $extra / 2}] [expr {$extra / 2}]] left right
    }
    set number [expr {$r + 1}]
    dict set source_items $r [concat [list [bias::dummy DU${number}a MU0 $unit vdd [expr {$left + 1}]]] \
        $items [list [bias::dummy DU${number}b MU0 $unit vdd [expr {$right + 1}]]]]
}

# Rows stand at mirrored heights about the middle row, each pair as far
# apart as the taller of the two needs.
set above [dict create]
set below [dict create]
dict for {r items} $source_items {
    dict set above $r [bias::above $items {vbp}]
    dict set below $r [bias::below $items [dict get $source_lanes $r]]
}
set heights [dict create $middle 0.0]
for {set r [expr {$middle - 1}]} {$r >= 0} {incr r -1} {
    set next [expr {$r + 1}]
    set step [expr {$bias::row_gap + max([dict get $below $r] + [dict get $above $next], \
        [dict get $below $next] + [dict get $above $r])}]
    dict set heights $r [expr {[dict get $heights $next] + $step}]
    dict set heights [expr {$row_count - 1 - $r}] [expr {-[dict get $heights $r]}]
}
set shift [expr {-[dict get $heights 0] - [dict get $above 0]}]
set source_rows {}
for {set r 0} {$r < $row_count} {incr r} {
    set y [expr {[dict get $heights $r] + $shift}]
    lappend source_rows [bias::row [expr {$y + [dict get $above $r]}] 0 [dict get $source_items $r] \
        {vbp} vdd [dict get $source_lanes $r]]
}
set source_well [bias::well $source_rows]
set array_left [tcl::mathfunc::max {*}[lmap row $source_rows {dict get $row left}]]
set array_right [tcl::mathfunc::min {*}[lmap row $source_rows {dict get $row right}]]
set array_x2 [tcl::mathfunc::max {*}[lmap row $source_rows {dict get $row x2}]]
set array_bottom [dict get [lindex $source_rows end] bottom]

# The sources' trunks run over the array, inside every row; vcm's at the
# left end, where the string's top comes up.
set array_trunks {vbp vqa vqb du0 du1 du2 du3 du4}
foreach net $array_trunks i [lsearch -all $array_trunks *] {
    lay::trunk $net [expr {$array_right - 1.0 - 0.8 * $i}]
}
lay::trunk vcm [expr {$array_left + 1.0}]

# switches and inverters
set logic_finger [size MSA0 w]
set switch_items [list [bias::dummy DS1 MSA0 $logic_finger vdd]]
for {set k 0} {$k < $bias::bits} {incr k} {
    lappend switch_items [bias::piece MSA$k 1 1 qb$k [list vqa du$k]]
    lappend switch_items [bias::piece MSB$k 1 1 qtrim$k [list du$k vqb]]
}
lappend switch_items [bias::dummy DS2 MSA0 $logic_finger vdd]

set pull_up_items [list [bias::dummy DI1 MIP0 [size MIP0 w] vdd]]
set pull_down_items [list [bias::dummy DN1 MIN0 [size MIN0 w] vss]]
for {set k 0} {$k < $bias::bits} {incr k} {
    lappend pull_up_items [bias::piece MIP$k 1 1 qtrim$k [list qb$k vdd]]
    lappend pull_down_items [bias::piece MIN$k 1 1 qtrim$k [list qb$k vss]]
}
lappend pull_up_items [bias::dummy DI2 MIP0 [size MIP0 w] vdd]
lappend pull_down_items [bias::dummy DN2 MIN0 [size MIN0 w] vss]

# Reference: the diode MR halved about MN1 where its finger count splits,
# else beside it; trim diodes in common centroid, A B B A, where both
# split. Each dummy takes the finger of its neighbour.
lassign [bias::sized MR iref {vss iref}] ref_left ref_right
set reference [bias::piece MN1 [size MN1 ng] [size MN1 ng] iref {vss vbp}]
if {$ref_left eq ""} {
    set reference_items [list [bias::dummy_like DR1 MR] $ref_right $reference [bias::dummy_like DR2 MN1]]
} else {
    set reference_items [list [bias::dummy_like DR1 MR] $ref_left $reference $ref_right [bias::dummy_like DR2 MR]]
}

set finger_a [expr {double([size MDA w]) / [size MDA ng]}]
set finger_b [expr {double([size MDB w]) / [size MDB ng]}]
if {abs($finger_a - $finger_b) > 0.005} {
    puts "bias: MDA and MDB differ in finger ($finger_a, $finger_b um)"
}
lassign [bias::sized MDA vqa {vss vqa}] diode_a1 diode_a2
lassign [bias::sized MDB vqb {vss vqb}] diode_b1 diode_b2
if {$diode_a1 eq "" || $diode_b1 eq ""} {
    set diode_items [list [bias::dummy_like DD1 MDA] \
        {*}[lsearch -all -inline -not [list $diode_a1 $diode_a2 $diode_b1 $diode_b2] {}] \
        [bias::dummy_like DD2 MDB]]
} else {
    set diode_items [list [bias::dummy_like DD1 MDA] $diode_a1 $diode_b1 $diode_b2 $diode_a2 \
        [bias::dummy_like DD2 MDA]]
}

# Switches and inverters stand right of the array with a channel between:
# the supply's trunk, then a via stack a switch lane, from which the lanes
# run over the array on metal5, because metal3 there is the sources'.
set x_vdd [expr {$array_x2 + 0.3}]
lay::trunk vdd $x_vdd
set x_bridge [expr {$x_vdd + 1.0}]
set qb {qb0 qb1 qb2 qb3 qb4}
set qtrim {qtrim0 qtrim1 qtrim2 qtrim3 qtrim4}
set p_rows [list \
    switch [list $switch_items [concat $qb $qtrim] vdd [concat vqa vqb du0 du1 du2 du3 du4] $x_bridge] \
    pull_up [list $pull_up_items $qtrim vdd $qb] \
    pull_down [list $pull_down_items $qtrim vss $qb]]
set logic_width [bias::widest $p_rows]
set x_logic [expr {$x_bridge + 1.0 + $bias::tap_reach + $logic_width / 2.0}]
set logic [bias::column $p_rows 0 $x_logic]
set logic_well [bias::well [list [dict get $logic switch] [dict get $logic pull_up]]]
lset logic_well 0 [expr {min([lindex $logic_well 0], [lindex $source_well 2])}]
set logic_x2 [tcl::mathfunc::max {*}[lmap name {switch pull_up pull_down} {dict get $logic $name x2}]]

set logic_trunks {iref qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 qb4 qb3 qb2 qb1 qb0}
foreach net $logic_trunks i [lsearch -all $logic_trunks *] {
    lay::trunk $net [expr {$x_logic + 4.0 - 0.8 * $i}]
}

# vcm string under the array: nine stripes with a dummy at each end, the
# chain folded so that stripe k meets stripe k + 1 on the right when k is odd
set stripes {}
for {set k 1} {$k <= 9} {incr k} { lappend stripes RVB$k }
set last [llength $stripes]
set stripe_pitch $bias::stripe_pitch
set r_length [size RVB1 l]
set r_width [size RVB1 w]
foreach name $stripes {
    if {abs([size $name l] - $r_length) > 1e-6 || abs([size $name w] - $r_width) > 1e-6} {
        error "bias: $name is [size $name w] by [size $name l] um, not $r_width by $r_length um as RVB1; the string is drawn in equal stripes"
    }
}
set r_cell [lay::resistor $r_width $r_length]
set head [expr {$r_length / 2.0 + 0.24}]
set y_stripe0 [expr {$array_bottom - 1.0}]
proc stripe_y {index} {
    expr {$::y_stripe0 - $index * $::stripe_pitch}
}

set head_left [expr {[lindex $source_well 0] + 0.2}]
set x_div [expr {$head_left + $head}]
set head_right [expr {$x_div + $head}]
set x_vss [expr {$head_right + 0.8}]
set index 0
foreach name [concat DV1 $stripes DV2] {
    box values $x_div [stripe_y $index] $x_div [stripe_y $index]
    getcell $r_cell 90 child 0 0
    identify $name
    select clear
    incr index
}
# the kit's metal2 on each head is below the least metal2 area (M2.d)
for {set index 0} {$index <= $last + 1} {incr index} {
    foreach x [list $head_left $head_right] {
        lay::rect metal2 [expr {$x - 0.185}] [expr {[stripe_y $index] - 0.3}] [expr {$x + 0.185}] [expr {[stripe_y $index] + 0.3}]
    }
}
for {set k 1} {$k < $last} {incr k} {
    set x [expr {$k % 2 ? $head_right : $head_left}]
    lay::rect metal1 [expr {$x - 0.145}] [stripe_y [expr {$k + 1}]] [expr {$x + 0.145}] [stripe_y $k]
}

set y_top [stripe_y 1]
lay::via 1 3 $head_left $y_top
lay::strap vcm $y_top [expr {$head_left - 0.3}] [expr {$head_left + 0.3}]

# vss and the dummies to a metal1 bar on the right
foreach index [list 0 $last [expr {$last + 1}]] {
    set y [stripe_y $index]
    lay::rect metal1 $head_right [expr {$y - 0.15}] [expr {$x_vss + 0.15}] [expr {$y + 0.15}]
}
foreach index [list 0 [expr {$last + 1}]] {
    set y [stripe_y $index]
    lay::rect metal2 [expr {$head_left - 0.18}] [expr {$y - 0.15}] [expr {$head_right + 0.18}] [expr {$y + 0.15}]
}

# reference and trim diodes right of the string, under the inverters
set n_rows [list \
    reference [list $reference_items {iref} vss {iref vbp}] \
    diodes [list $diode_items {vqa vqb} vss {vqa vqb}]]
set n_width [bias::widest $n_rows]
set x_n [expr {max($x_logic, $x_vss + 1.0 + $bias::tap_reach + $n_width / 2.0)}]
set n_top [expr {[dict get $logic bottom] - 0.6}]
set n_column [bias::column $n_rows $n_top $x_n]
set n_x2 [tcl::mathfunc::max {*}[lmap name {reference diodes} {dict get $n_column $name x2}]]

# The decoupling cap sits over the inverters and the reference, whose
# wiring stays below metal5; its top plate reaches the vcm trunk on
# TopMetal1 and its bottom plate the ring on metal5.
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w [size CV w] l [size CV l]]
set cap_half [expr {[size CV w] / 2.0 + 0.6}]
set content_right [expr {max($logic_x2, $n_x2)}]
set x_cap [expr {$content_right - $cap_half}]
set content_bottom [expr {min([stripe_y [expr {$last + 1}]] - 0.5, [dict get $n_column bottom])}]
set y_cap [expr {$content_bottom + $cap_half}]
set bridge_low [expr {[dict get $logic switch bottom] - 0.5}]
if {$y_cap + $cap_half > $bridge_low} {
    error "bias: the cap reaches up to the switches' metal5 lanes"
}
lay::place $cap_cell CV $x_cap $y_cap
set x_cap_via [dict get $lay::trunks vcm]
set y_vcm [expr {$y_cap + $cap_half - 1.5}]
lay::rect metal6 [expr {$x_cap_via - 0.82}] [expr {$y_vcm - 0.82}] [expr {$x_cap - $cap_half + 3.0}] [expr {$y_vcm + 0.82}]
lay::rect metal5 [expr {$x_cap_via - 0.5}] [expr {$y_vcm - 0.5}] [expr {$x_cap_via + 0.5}] [expr {$y_vcm + 0.5}]
lay::rect via5 [expr {$x_cap_via - 0.31}] [expr {$y_vcm - 0.31}] [expr {$x_cap_via + 0.31}] [expr {$y_vcm + 0.31}]
lay::strap vcm $y_vcm [expr {$x_cap_via - 0.3}] [expr {$x_cap_via + 0.3}] metal5

# the guard ring round everything
set ring_left [expr {min([lindex $source_well 0], $head_left - 0.2) - 1.2}]
set ring_right [expr {max([lindex $logic_well 2], $content_right) + 1.2}]
set ring_bottom [expr {$content_bottom - 1.2}]
set ring_top [expr {max([lindex $source_well 3], [lindex $logic_well 3]) + 2.2}]
set ports {iref vqa vqb vcm vdd vss qtrim0 qtrim1 qtrim2 qtrim3 qtrim4}
lay::join_trunks $ports [expr {$ring_top - 1.0}]

box values [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
    [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.6}]

# The ring's metal1 is only as wide as a contact, too narrow for a via or a
# label, so it is widened over the whole diffusion.
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    lay::rect metal1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# the substrate taps run on into the ring; the string's vss bar and the
# cap's bottom plate go down to it
foreach row [list [dict get $logic pull_down] [dict get $n_column reference] [dict get $n_column diodes]] {
    bias::tap vss [dict get $row y_tap] [dict get $row x2] $ring_right
}
lay::rect metal1 [expr {$x_vss - 0.15}] $ring_bottom [expr {$x_vss + 0.15}] [expr {[stripe_y 0] + 0.15}]
lay::rect metal5 [expr {$x_cap - 1.0}] [expr {$ring_bottom - 0.25}] [expr {$x_cap + 1.0}] [expr {$y_cap - $cap_half + 0.5}]
foreach dx {-0.5 0.5} {
    lay::via 1 5 [expr {$x_cap + $dx}] $ring_bottom
}

# the ring's generator fills its inside with substrate, so wells come after it
lay::rect nwell {*}$source_well
lay::rect nwell {*}$logic_well

# ports on the trunk ends and vss on the ring, in the schematic's order
set index 1
foreach net $ports {
    if {$net eq "vss"} {
        set y [expr {($ring_bottom + $ring_top) / 2.0}]
        box values [expr {$ring_left - 0.1}] [expr {$y - 0.1}] [expr {$ring_left + 0.1}] [expr {$y + 0.1}]
        label vss c metal1
    } else {
        set x [dict get $lay::trunks $net]
        box values [expr {$x - 0.2}] [expr {$ring_top - 1.4}] [expr {$x + 0.2}] [expr {$ring_top - 1.0}]
        label $net c metal4
    }
    select area label
    port make $index
    select clear
    incr index
}

puts [format "bias: %.2f x %.2f um" [expr {$ring_right - $ring_left + 0.6}] [expr {$ring_top - $ring_bottom + 0.6}]]

file mkdir $out/mag $out/gds
cd $out/mag
select top cell
writeall force
gds write $out/gds/bias.gds
quit -noprompt
