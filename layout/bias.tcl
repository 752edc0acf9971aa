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
    variable stripe_pitch 1.5
    variable bits 5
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

proc bias::dummy {name like finger tie} {
    dict create name $name model [size $like model] l [size $like l] nf 1 w $finger tie $tie
}

# split NAME into halves that sit mirrored about the centre of a row of
# UNIT fingers, sources outermost; a device of one finger stays whole
proc bias::split {name unit gate drain supply} {
    set total [fingers $name $unit]
    lassign [halves $total] left right
    if {$left == 0} {
        return [list {} [piece $name $total $total $gate [list $supply $drain]]]
    }
    set mirrored [expr {$right % 2 ? [list $drain $supply] : [list $supply $drain]}]
    list [piece $name $left $total $gate [list $supply $drain] a] \
        [piece $name $right $total $gate $mirrored b]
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
# reach. Returns the row's extent, its tap and its lowest edge.
proc bias::row {top x items gates supply lanes} {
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
        lay::strap $net $lane_y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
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

# ROWS, a list of name and {items gates supply lanes}, one under the other
# from TOP down, centred on x; a dict of their geometry by name and bottom
proc bias::column {rows top x} {
    set column [dict create]
    foreach {name spec} $rows {
        lassign $spec items gates supply lanes
        set row [row $top $x $items $gates $supply $lanes]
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

# Current sources: equal fingers of the LSB source's width, each device
# halved about the centre so that all share one centroid. The vcm source
# is outermost and the trim DAC's nearest the centre.
set unit [size MU0 w]
set left_half {}
set right_half {}
foreach {name drain} {MPV vcm MP0 vbp MPA vqa MPB vqb MU4 du4 MU3 du3 MU2 du2 MU1 du1} {
    lassign [bias::split $name $unit vbp $drain vdd] a b
    lappend left_half $a
    set right_half [linsert $right_half 0 $b]
}
lassign [bias::split MU0 $unit vbp du0 vdd] - centre
set source_items [concat \
    [list [bias::dummy DU1 MU0 $unit vdd]] \
    [lsearch -all -inline -not $left_half {}] \
    [list $centre] \
    $right_half \
    [list [bias::dummy DU2 MU0 $unit vdd]]]
set source_row [bias::row 0 0 $source_items {vbp} vdd {vbp vqa vqb du0 du1 du2 du3 du4 vcm}]
set source_well [bias::well [list $source_row]]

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

set qb {qb0 qb1 qb2 qb3 qb4}
set qtrim {qtrim0 qtrim1 qtrim2 qtrim3 qtrim4}
set p_rows [list \
    switch [list $switch_items [concat $qb $qtrim] vdd [concat vqa vqb du0 du1 du2 du3 du4]] \
    pull_up [list $pull_up_items $qtrim vdd $qb] \
    pull_down [list $pull_down_items $qtrim vss $qb]]
set n_rows [list \
    reference [list $reference_items {iref} vss {iref vbp}] \
    diodes [list $diode_items {vqa vqb} vss {vqa vqb}]]

# Switches and inverters are right-aligned under the current sources with
# the trunk channel on their left. The reference and the trim diodes sit
# under the cap, left of the channel, beside the inverters only: their
# trunks are the channel's leftmost, so that straps running in from either
# side never meet.
set band_top [expr {[dict get $source_row bottom] - 1.5}]
set logic_width [bias::widest $p_rows]
set x_logic [expr {[dict get $source_row right] - 1.0 - $bias::tap_reach - 0.8 - $logic_width / 2.0}]
set logic [bias::column $p_rows $band_top $x_logic]
set logic_well [bias::well [list [dict get $logic switch] [dict get $logic pull_up]]]

set trunk_nets {qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 qb4 qb3 qb2 qb1 qb0 du4 du3 du2 du1 du0 vdd iref vbp vqb vqa}
set channel_right [expr {[lindex $logic_well 0] - 1.5}]
foreach net $trunk_nets i [lsearch -all $trunk_nets *] {
    lay::trunk $net [expr {$channel_right - 0.8 * $i}]
}
set channel_left [expr {$channel_right - 0.8 * ([llength $trunk_nets] - 1) - 0.2}]

# vcm string: nine stripes with a dummy at each end, the chain folded so
# that stripe k meets stripe k + 1 on the left when k is odd
set stripes {}
for {set k 1} {$k <= 9} {incr k} { lappend stripes RVB$k }
set last [llength $stripes]
set pitch $bias::stripe_pitch
set r_length [size RVB1 l]
set r_width [size RVB1 w]
foreach name $stripes {
    if {abs([size $name l] - $r_length) > 1e-6 || abs([size $name w] - $r_width) > 1e-6} {
        error "bias: $name is [size $name w] by [size $name l] um, not $r_width by $r_length um as RVB1; the string is drawn in equal stripes"
    }
}
set r_cell [lay::resistor $r_width $r_length]
set head [expr {$r_length / 2.0 + 0.24}]
set y_stripe0 [expr {$band_top - 1.0}]
proc stripe_y {index} {
    expr {$::y_stripe0 - $index * $::pitch}
}

# decoupling cap left of the channel, its top just under the sources' band,
# with its own vcm trunk between it and the string
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w [size CV w] l [size CV l]]
set cap_half [expr {[size CV w] / 2.0 + 0.6}]
set y_vcm [expr {$band_top - 0.25 - $cap_half}]
set x_cap_via [expr {$channel_left - 1.5}]
set x_cap [expr {$x_cap_via - 1.6 - $cap_half}]
lay::place $cap_cell CV $x_cap $y_vcm
lay::trunk vcm $x_cap_via

set n_width [bias::widest $n_rows]
set x_n [expr {$channel_left - 1.5 - $bias::tap_reach - $n_width / 2.0}]
set n_top [expr {$y_vcm - $cap_half - 1.5}]
set n_column [bias::column $n_rows $n_top $x_n]
set x_n_vss [expr {$x_n - $n_width / 2.0 - $bias::tap_reach - 0.6}]
if {$n_top > [dict get $logic switch bottom] - 0.5} {
    error "the reference rows reach up beside the switches, whose straps they would cross"
}

set x_div [expr {$x_cap - $cap_half - 2.5 - $head}]
set index 0
foreach name [concat DV1 $stripes DV2] {
    box values $x_div [stripe_y $index] $x_div [stripe_y $index]
    getcell $r_cell 90 child 0 0
    identify $name
    select clear
    incr index
}
set head_left [expr {$x_div - $head}]
set head_right [expr {$x_div + $head}]
# the kit's metal2 on each head is below the least metal2 area (M2.d)
for {set index 0} {$index <= $last + 1} {incr index} {
    foreach x [list $head_left $head_right] {
        lay::rect metal2 [expr {$x - 0.185}] [expr {[stripe_y $index] - 0.3}] [expr {$x + 0.185}] [expr {[stripe_y $index] + 0.3}]
    }
}
for {set k 1} {$k < $last} {incr k} {
    set x [expr {$k % 2 ? $head_left : $head_right}]
    lay::rect metal1 [expr {$x - 0.145}] [stripe_y [expr {$k + 1}]] [expr {$x + 0.145}] [stripe_y $k]
}

# The string's top leaves on the right in metal4, which nothing else uses
# outside the channel: down beside the string to the cap's middle, then
# along under the cap to its trunk.
set x_out [expr {$head_right + 1.0}]
set y_top [stripe_y 1]
lay::rect metal1 $head_right [expr {$y_top - 0.15}] [expr {$x_out + 0.2}] [expr {$y_top + 0.15}]
lay::via 1 4 $x_out $y_top
lay::rect metal4 [expr {$x_out - 0.2}] [expr {min($y_top, $y_vcm) - 0.2}] [expr {$x_out + 0.2}] [expr {max($y_top, $y_vcm) + 0.2}]
lay::rect metal4 [expr {$x_out - 0.2}] [expr {$y_vcm - 0.2}] [expr {$x_cap_via + 0.2}] [expr {$y_vcm + 0.2}]
lay::strap vcm $y_vcm [expr {$x_cap_via - 0.3}] [expr {$x_cap_via + 0.3}]

# vss and the dummies to a metal1 bar on the left
set x_vss [expr {$head_left - 1.2}]
foreach index [list 0 $last [expr {$last + 1}]] {
    set y [stripe_y $index]
    lay::rect metal1 [expr {$x_vss - 0.15}] [expr {$y - 0.15}] $head_left [expr {$y + 0.15}]
}
foreach index [list 0 [expr {$last + 1}]] {
    set y [stripe_y $index]
    lay::rect metal2 [expr {$head_left - 0.18}] [expr {$y - 0.15}] [expr {$head_right + 0.18}] [expr {$y + 0.15}]
}

# the cap's top plate onto the vcm run: TopMetal1 out of the plate, down
# through TopVia1 and Via4
lay::rect metal6 [expr {$x_cap + $cap_half - 3.0}] [expr {$y_vcm - 0.82}] [expr {$x_cap_via + 0.82}] [expr {$y_vcm + 0.82}]
lay::rect metal5 [expr {$x_cap_via - 0.5}] [expr {$y_vcm - 0.5}] [expr {$x_cap_via + 0.5}] [expr {$y_vcm + 0.5}]
lay::rect via5 [expr {$x_cap_via - 0.31}] [expr {$y_vcm - 0.31}] [expr {$x_cap_via + 0.31}] [expr {$y_vcm + 0.31}]
lay::via 4 5 $x_cap_via $y_vcm

# the guard ring round everything
set ring_left [expr {min([lindex $source_well 0], $x_vss) - 2.0}]
set ring_right [expr {max([lindex $source_well 2], [lindex $logic_well 2]) + 2.0}]
set bottoms [list [dict get $logic bottom] [dict get $n_column bottom] \
    [expr {[stripe_y [expr {$last + 1}]] - 0.5}] [expr {$y_vcm - $cap_half}]]
set ring_bottom [expr {[tcl::mathfunc::min {*}$bottoms] - 2.0}]
set ring_top [expr {[lindex $source_well 3] + 3.0}]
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

# the inverters' substrate tap runs on into the ring; the other n rows'
# taps, the string's vss bar and the cap's bottom plate go down to it
bias::tap vss [dict get $logic pull_down y_tap] [dict get $logic pull_down x2] $ring_right
dict for {name row} [dict remove $n_column bottom] {
    set y [dict get $row y_tap]
    lay::rect metal1 [expr {$x_n_vss - 0.15}] [expr {$y - 0.25}] [expr {[dict get $row x1] + 0.3}] [expr {$y + 0.25}]
}
lay::rect metal1 [expr {$x_n_vss - 0.15}] $ring_bottom [expr {$x_n_vss + 0.15}] [dict get $n_column reference y_tap]
lay::rect metal1 [expr {$x_vss - 0.15}] $ring_bottom [expr {$x_vss + 0.15}] [expr {[stripe_y 0] + 0.15}]
lay::rect metal5 [expr {$x_cap - 1.0}] [expr {$ring_bottom - 0.25}] [expr {$x_cap + 1.0}] [expr {$y_vcm - $cap_half + 0.5}]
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
        box values [expr {$ring_left - 0.1}] [expr {$y_vcm - 0.1}] [expr {$ring_left + 0.1}] [expr {$y_vcm + 0.1}]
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
