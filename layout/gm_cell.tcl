set root [file dirname [file dirname [file normalize [info script]]]]
source $root/sizer/sizes.tcl
source $root/layout/lib.tcl

# LAYOUT_SIZES and LAYOUT_OUT let the sizer's checks lay out other sizes elsewhere
set sizes_path [expr {[info exists env(LAYOUT_SIZES)] ? $env(LAYOUT_SIZES) : "$root/sizes/bpf.tcl"}]
set out [expr {[info exists env(LAYOUT_OUT)] ? [file normalize $env(LAYOUT_OUT)] : "$root/build"}]
set sizes [sizes::read $sizes_path]
set devices [dict get $sizes gm_cell devices]
set block_height [dict get $sizes gm_cell design string_max_um]

proc known {name} {
    if {![dict exists $::devices $name]} {
        error "$::sizes_path: gm_cell has no device $name"
    }
    return $name
}

proc item {name gate nets} {
    lay::slice $::devices [known $name] $gate $nets
}

proc halves {name gate nets} {
    lay::halves $::devices [known $name] $gate $nets
}

proc size {name key} {
    dict get $::devices [known $name] $key
}

# a common-centroid group A B B A of two devices split in halves
proc centroid {a gate_a nets_a b gate_b nets_b} {
    lassign [halves $a $gate_a $nets_a] a1 a2
    lassign [halves $b $gate_b $nets_b] b1 b2
    list $a1 $b1 $b2 $a2
}

# a row between two dummies like its end items
proc flanked {prefix items} {
    list [lay::dummy_of [lindex $items 0] ${prefix}1 vss] {*}$items \
        [lay::dummy_of [lindex $items end] ${prefix}2 vss]
}

# the lanes in the fingers if they fit every device on them, else none
proc fitting {items lanes} {
    set fingers {}
    foreach item $items {
        if {[dict exists $item tie]} continue
        foreach net [dict get $item nets] {
            if {$net in $lanes} {
                lappend fingers [lay::item_finger $item]
                break
            }
        }
    }
    if {[llength $fingers] && [lay::finger_min [llength $lanes]] > [tcl::mathfunc::min {*}$fingers]} {
        return {}
    }
    return $lanes
}

# the nets that a row's channel carries: all but its lanes and the ground
proc channel_nets {items lanes} {
    set nets {}
    foreach item $items {
        if {[dict exists $item tie]} continue
        foreach net [dict get $item nets] {
            if {$net ni $lanes && $net ne "vss" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# A row above floor: the columns that are not lanes run down a channel to
# their tracks, and where floor is a substrate tie, vss and the dummies
# drop onto it. Returns the row's y, its extent and the top of its gate
# straps.
proc channel_row {items lanes gates floor {tie 1}} {
    set pins [lay::row_pins 0 $items [channel_nets $items $lanes]]
    set plan [lay::plan_channel $pins $::sides]
    set count [lay::track_count $plan]
    set pitch [expr {[llength [lmap net [dict keys $plan] { if {$net ni $::sources} continue; set net }]] ?
        $::source_pitch : $lay::lane_pitch}]
    set first [expr {$floor + 0.9 + $pitch * max($count - 1, 0)}]
    set y [expr {$first + 0.6 - [lay::row_foot $items]}]
    set extent [lay::mos_row 0 $y $items $lanes $gates]
    lay::channel [lmap pin $pins { lassign $pin net x dy; list $net $x [expr {$y + $dy}] }] \
        $plan $first [expr {-$pitch}]
    if {$tie} {
        set grounded {}
        foreach item $items {
            if {[dict exists $item tie] || "vss" in [dict get $item nets]} {
                lappend grounded [dict get $item name]
            }
        }
        lay::drop vss $grounded $floor
    }
    list $y $extent [expr {$y + [lay::gate_top $items $gates]}]
}

# a string's segments folded in the resistor block
proc chain {prefix base first last} {
    lay::fold $::devices [lay::segments $::devices $prefix] $base $first $last $::block_height
}

# The resistor groups, west to east, each a list of its near nets, at the
# pairs' sources, and its stripes: the P chain reversed, then the N chain,
# so that the two near heads meet in the middle and the N side mirrors the
# P side. The groups whose sources have the longest straps in the rows lie
# nearest the trunks.
proc resistor_groups {} {
    set groups {}
    foreach {near p n} [list \
            {gp gn} [chain RQ1 qp gp vcm] [chain RQ2 qn gn vcm] \
            {xp0 xn0} [chain RXP0 xp0 xp0 tail] [chain RXN0 xn0 xn0 tail] \
            {xp1 xn1} [chain RXP1 xp1 xp1 tail] [chain RXN1 xn1 xn1 tail] \
            {sap2 san2} [chain RAP2 rp2 sap2 ta2] [chain RAN2 rn2 san2 ta2] \
            {sap3 san3} [chain RAP3 rp3 sap3 ta3] [chain RAN3 rn3 san3 ta3] \
            {sap5 san5} [chain RAP5 rp5 sap5 ta5] [chain RAN5 rn5 san5 ta5] \
            {sp sn} [chain R1 rp sp tail] [chain R2 rn sn tail] \
            {sap4 san4} [chain RAP4 rp4 sap4 ta4] [chain RAN4 rn4 san4 ta4] \
            {sap6 san6} [chain RAP6 rp6 sap6 ta6] [chain RAN6 rn6 san6 ta6]] {
        lappend groups [list $near [concat [lreverse $p] $n]]
    }
    return $groups
}

# GROUPS of items packed in order into rows no wider than LIMIT with
# their dummies; a group is never split
proc pack {groups limit} {
    set rows {}
    set current {}
    foreach group $groups {
        set wider [concat $current $group]
        if {[llength $current] && [row_width [flanked D $wider]] > $limit} {
            lappend rows $current
            set current $group
        } else {
            set current $wider
        }
    }
    lappend rows $current
}

proc row_width {items} {
    lassign [lay::arrange 0 $items] - left right
    expr {$right - $left}
}

units microns
cellname create gm_cell
load gm_cell
box values 0 0 0 0

# Trunks of the nets that the resistor block serves run in the channel
# between the block and the rows, the others right of the rows. The
# capacitors' metal5 runs west to gp and gn past the sources' trunks, and
# the block's metal5 keeps clear of it. On the right
# the outputs lie between the inputs, and those between vqa and vbn,
# static and as long, so that each half sees the mirror of the other.
set tuned {2 3 4 5 6}
set sources {sap6 sp san6 sn sap4 san4 sap5 san5 sap3 san3 sap2 san2 xp0 xn0 xp1 xn1}

# The sources' tracks in a row's channel run west to their trunks beside
# each other, and their coupling adds to the load of those nodes, so a
# channel that carries them has three times the usual pitch.
set source_pitch [expr {3 * $lay::lane_pitch}]
# The sources' trunks lie in two mirrored groups, the P half's and the N
# half's, with the tail between them, so that no source's trunk runs
# beside one of the other half: a coupling between two nets that swing
# apart loads each of them twice (gp and gn coupled by 18.3 fF side by
# side at commit 26be288, 6.3 fF in the groups, capacitance-only
# extraction). Within a group every source follows the same input, so a
# coupling between them carries little. The quad's gates, at the outer
# ends, each lie beside their own half.
set left_trunks [list gp sap6 sp sap4 sap5 sap3 sap2 xp0 xp1 tail xn1 xn0 san2 san3 san5 san4 sn san6 gn \
    vcm {*}[lmap k $tuned {string cat ta $k}]]
set right_trunks {vdd vqa inp outp outn inn vbn cmc cmx c1 c2 qa qb vqb \
    tune0 tune1 tune2 tune3 tune4 tune5 tune6}
set sides [dict create]
foreach net $left_trunks { dict set sides $net left }
foreach net $right_trunks { dict set sides $net right }

# tail row on the ring: the pair's tail between the common-mode tails,
# the trim tails outside
set ring_bottom 0.0
set tail_items [flanked DT [list \
    [item MQA vqa {qa vss}] \
    [item MCT1 vbn {c1 vss}] \
    [item MT vbn {tail vss}] \
    [item MCT2 vbn {c2 vss}] \
    [item MQB vqb {qb vss}]]]
lassign [channel_row $tail_items {} {vbn vqa vqb} $ring_bottom] y_tail tail_row top

# tuning tails, each behind its switch, in rows no wider than the tail row
set groups {}
foreach k $tuned {
    lappend groups [list [item MSA$k tune$k [list ta$k ts$k]] [item MTA$k vbn [list ts$k vss]]]
}
set ties {}
set switch_rows {}
foreach items [pack $groups [row_width $tail_items]] {
    set gates [list vbn {*}[lmap item $items { if {[dict get $item gate] eq "vbn"} continue; dict get $item gate }]]
    set y_tie [expr {$top + 1.0}]
    lappend ties $y_tie
    lassign [channel_row [flanked DS[llength $switch_rows] $items] {} $gates $y_tie] - row top
    lappend switch_rows $row
}

# the switches of bits 0 and 1 at the end nearest the resistors, then the
# common-mode sinks behind their switches
set items {}
foreach k {0 1} {
    lappend items [item MXP$k tune$k [list sp xp$k]] [item MXN$k tune$k [list sn xn$k]]
}
foreach k $tuned {
    lappend items [item MSF$k tune$k [list cmc fs$k]] [item MFA$k vbn [list fs$k vss]]
}
set y_tie2 [expr {$top + 1.0}]
lappend ties $y_tie2
lassign [channel_row [flanked DF $items] {} {vbn tune0 tune1 tune2 tune3 tune4 tune5 tune6} $y_tie2] \
    y_sink sink_row top

# Input pair in common centroid, each half on its own drain lane. Each lane
# lies beside lanes and straps of its own half, the top one beside its own
# gate, so that no net couples to the other half more than its mirror does.
# The sources run in the channel, away from the drains' lanes.
set items [flanked DP [centroid M1 inp {outn sp} M2 inn {outp sn}]]
set y_tie3 [expr {$top + 1.0}]
lappend ties $y_tie3
lassign [channel_row $items [fitting $items {outn outp}] {inn inp} $y_tie3] y_pair pair_row top

# Tuning pairs and the trim quad on the pair's output lanes, in rows as
# wide as the input pair's, each group whole in one row; the top lane,
# outp, lies beside the gate strap of its own half.
# A pair of one finger a side lies as two whole fingers, A B: its fingers
# stay the width of the others', which halves would narrow, and the sum of
# its two sides, its weight in the code, keeps no gradient to first order.
set groups {}
foreach k $tuned {
    if {[size MAP$k ng] == 1} {
        lappend groups [list [item MAP$k inp [list outn sap$k]] [item MAN$k inn [list outp san$k]]]
    } else {
        lappend groups [centroid MAP$k inp [list outn sap$k] MAN$k inn [list outp san$k]]
    }
}
set quad {}
foreach {name gate nets} {MQ1 gp {outn qa} MQ2 gn {outp qa} MQ3 gp {outp qb} MQ4 gn {outn qb}} {
    lappend quad [halves $name $gate $nets]
}
lappend groups [list {*}[lmap half $quad {lindex $half 0}] {*}[lreverse [lmap half $quad {lindex $half 1}]]]

set limit [expr {[lindex $pair_row 1] - [lindex $pair_row 0]}]
set array_groups [pack $groups $limit]

set array_rows {}
foreach items $array_groups index [lsearch -all $array_groups *] {
    set items [flanked DA$index $items]
    set used {}
    foreach item $items {
        if {[dict exists $item gate]} { lappend used [dict get $item gate] }
    }
    set gates [lmap net {inn inp gp gn} { if {$net ni $used} continue; set net }]
    set y_tie [expr {$top + 1.0}]
    lappend ties $y_tie
    lassign [channel_row $items [fitting $items {outn outp}] $gates $y_tie] - row top
    lappend array_rows $row
}

# common-mode amplifier pairs, reference devices in the middle; the static
# vcm strap next to the lanes keeps outp as far from them as outn
set items [flanked DC [list \
    [item MC1 outp {cmx c1}] \
    [item MC2 vcm {cmc c1}] \
    [item MC4 vcm {cmc c2}] \
    [item MC3 outn {cmx c2}]]]
set y_tie5 [expr {$top + 1.0}]
lappend ties $y_tie5
lassign [channel_row $items [fitting $items {cmx c1 c2 cmc}] {vcm outp outn} $y_tie5] y_cmfb cmfb_row top

# loads, with the common-mode diodes at the ends, then the pull-ups of the
# array's sources, which share the n-well
set load_items [list \
    [item MPX cmx {cmx vdd}] \
    [item ML1 cmc {outn vdd}] \
    [item ML2 cmc {outp vdd}] \
    [item MPC cmc {cmc vdd}]]
set load_items [list [lay::dummy_of [lindex $load_items 0] DL1 vdd] {*}$load_items \
    [lay::dummy_of [lindex $load_items end] DL2 vdd]]
foreach k $tuned {
    lappend load_items [item MH$k tune$k [list ta$k vdd]]
}
set load_gates [list cmc cmx {*}[lmap k $tuned {string cat tune $k}]]
lassign [channel_row $load_items [fitting $load_items {cmx outn vdd outp cmc}] $load_gates [expr {$top + 1.0}] 0] \
    y_load load_row

# n-well over the loads and its tap strip
set load_left [lindex $load_row 0]
set load_right [lindex $load_row 1]
set y_tap [expr {$y_load + [lay::gate_top $load_items $load_gates] + 1.6}]
lay::rect hvnsd [expr {$load_left - 0.3}] [expr {$y_tap - 0.5}] [expr {$load_right + 0.3}] [expr {$y_tap + 0.5}]
lay::rect hvnsc [expr {$load_left}] [expr {$y_tap - 0.15}] [expr {$load_right}] [expr {$y_tap + 0.15}]
lay::rect metal1 [expr {$load_left - 0.1}] [expr {$y_tap - 0.25}] [expr {$load_right + 0.1}] [expr {$y_tap + 0.25}]
for {set x [expr {$load_left + 0.5}]} {$x < $load_right - 0.3} {set x [expr {$x + 3.0}]} {
    lay::via 1 3 $x $y_tap
}
lay::strap vdd $y_tap $load_left $load_right
foreach tie [lrange $load_row 2 end] {
    lassign $tie - net x y half fw
    lay::rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y_tap
}

# Trim capacitors over the right end of the switch rows, one over the
# other: their plates lie on metal5 and above, clear of the rows' metal,
# and the nets under them are static.
set rows [list $tail_row {*}$switch_rows $sink_row $pair_row {*}$array_rows $cmfb_row $load_row]
set left [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 0}]]
set right [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]
set cap_w [size CQ1 w]
set cap_l [size CQ1 l]
set x_cap [expr {[tcl::mathfunc::max {*}[lmap row $switch_rows {lindex $row 1}]] - $cap_w / 2.0 - 3.0}]
set y_cq2 [expr {[lindex $ties 0] + $cap_l / 2.0 + 1.0}]
set y_cq1 [expr {$y_cq2 + $cap_l + 2.0}]
lay::capacitor CQ2 $cap_w $cap_l $x_cap $y_cq2 inn gn
set cap_pad [lay::capacitor CQ1 $cap_w $cap_l $x_cap $y_cq1 inp gp]
set rows_top [expr {$y_tap + 1.2}]

# trunk channels beside the rows
set channel_left [expr {$left - 1.2}]
set channel_right [expr {max($right, $cap_pad + 0.4) + 1.2}]
foreach net $left_trunks i [lsearch -all $left_trunks *] {
    lay::trunk $net [expr {$channel_left - 0.8 * $i}]
}
set trunks_left [expr {$channel_left - 0.8 * ([llength $left_trunks] - 1)}]
foreach net $right_trunks i [lsearch -all $right_trunks *] {
    lay::trunk $net [expr {$channel_right + 0.8 * $i}]
}

# Resistor block left of the trunks, in groups whose near heads sit level
# with the highest straps of their sources in the rows, so that those nets
# need only short trunks; the far ends, common-mode, take the long runs.
# Every net that leaves the block runs east on metal5 to its trunk, over
# the groups east of its own, so no two tracks in the block come closer
# than the block pitch, which also keeps the coupling between them small.
set gap 0.4
set groups {}
foreach group [resistor_groups] {
    lassign $group near specs
    set target [tcl::mathfunc::min {*}[lmap net $near {
        tcl::mathfunc::max {*}[lmap lane [dict get $lay::lanes $net] {
            if {[lindex $lane 3] ne "metal3"} continue
            lindex $lane 0
        }]
    }]]
    # no group reaches above the rows, where its tracks would raise the
    # cell, unless its stripes are taller than the rows
    set longest [tcl::mathfunc::max {*}[lmap spec $specs {lindex $spec 2}]]
    set y [expr {max(min(max($target, $ring_bottom + 2.0) + 1.0, $rows_top - $longest - 2.0), $ring_bottom + 2.0)}]
    lappend groups [list $y $specs]
}

# a dummy stripe at each side of the block, like its neighbour
set stripes [concat {*}[lmap group $groups {lindex $group 1}]]
set dummies [list \
    [list DRW [lindex $stripes 0 1] [lindex $stripes 0 2] [lindex $groups 0 0]] \
    [list DRE [lindex $stripes end 1] [lindex $stripes end 2] [lindex $groups end 0]]]
set block_width [expr {-$gap}]
foreach spec [concat $stripes $dummies] {
    set block_width [expr {$block_width + [lindex $spec 1] + $gap}]
}
set block_right [expr {$trunks_left - 1.5}]
set block_left [expr {$block_right - $block_width}]

# the near nets' tracks first, as close under their groups as they fit,
# clear of the capacitors' metal5
set taken {}
foreach lane [concat {*}[dict values $lay::lanes]] {
    if {[lindex $lane 3] eq "metal5"} { lappend taken [lindex $lane 0] }
}
set cursor [expr {$block_left + [lindex $dummies 0 1] + $gap}]
set placed {}
foreach group $groups {
    lassign $group y specs
    lassign [lay::resistors $cursor $y $specs $gap [dict keys $sides]] lower upper
    set tracks [dict create]
    foreach pin [lsort -real -index 1 $lower] {
        set net [lindex $pin 0]
        if {![dict exists $tracks $net]} {
            dict set tracks $net [lay::free_track taken [expr {$y - 1.0}] -1 $lay::block_pitch]
        }
    }
    # a plan of y values, with first 0 and step 1, puts each track at its y
    lay::channel $lower $tracks 0 1 metal5
    lappend placed [list $y [tcl::mathfunc::max {*}[lmap spec $specs {lindex $spec 2}]] $upper]
    foreach spec $specs {
        set cursor [expr {$cursor + [lindex $spec 1] + $gap}]
    }
}

set block_top $ring_bottom
foreach group $placed {
    lassign $group y longest upper
    set y_upper [expr {$y + $longest + 0.48}]
    set tracks [dict create]
    foreach pin [lsort -real -index 1 $upper] {
        set net [lindex $pin 0]
        if {![dict exists $tracks $net]} {
            dict set tracks $net [lay::free_track taken [expr {$y_upper + 1.0}] 1 $lay::block_pitch]
        }
    }
    lay::channel $upper $tracks 0 1 metal5
    set block_top [expr {max($block_top, $y_upper + 0.5, [tcl::mathfunc::max $ring_bottom {*}[dict values $tracks]] + 0.5)}]
}

set ring_left [expr {$block_left - 1.5}]

# The dummies' heads go to the ring: the west one's straight out, the east
# one's down a metal1 line beside it, clear of the block's metal2.
foreach dummy $dummies x [list [expr {$block_left + [lindex $dummies 0 1] / 2.0}] \
        [expr {$block_right - [lindex $dummies 1 1] / 2.0}]] side {west east} {
    lassign $dummy name w l y
    set top [lay::stripe $name $w $l $x $y]
    set outer [expr {$side eq "west" ? $ring_left : $x + $w / 2.0 + 0.6}]
    foreach head [list $y $top] {
        lay::rect metal1 $outer [expr {$head - 0.145}] $x [expr {$head + 0.145}]
        lay::rect metal2 [expr {$x - 0.2}] [expr {$head - 0.145}] [expr {$x + 0.2}] [expr {$head + 0.145}]
    }
    if {$side eq "east"} {
        lay::rect metal1 [expr {$outer - 0.15}] $ring_bottom [expr {$outer + 0.15}] [expr {$top + 0.145}]
    }
}

set ring_right [expr {$channel_right + 0.8 * ([llength $right_trunks] - 1) + 2.0}]
set ring_top [expr {max($rows_top, $block_top) + 3.0}]
set ports {inp inn outp outn vbn vcm cmc vdd vqa vqb tune0 tune1 tune2 tune3 tune4 tune5 tune6}
lay::join_trunks $ports [expr {$ring_top - 1.0}]

# substrate guard ring
box values [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
    [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.6}]

# Substrate ties under the nMOS rows from the ring's right side, so that no
# nMOS lies 20 um from a tie (LU.b) however wide the rows grow.
foreach y_tie $ties {
    lay::tie_strip [expr {$left - 0.8}] $ring_right $y_tie
}

# the ring's generator fills its inside with substrate, so the well comes after it
lay::rect nwell [expr {$load_left - 1.0}] [expr {$y_load + [lay::row_foot $load_items] - 1.0}] \
    [expr {$load_right + 1.0}] [expr {$y_tap + 1.2}]

# ports on the trunk ends and on the ring, in the schematic's order
set order {inp inn outp outn vbn vcm cmc vdd vss vqa vqb tune0 tune1 tune2 tune3 tune4 tune5 tune6}
foreach net $ports {
    set x [dict get $lay::trunks $net]
    box values [expr {$x - 0.2}] [expr {$ring_top - 1.4}] [expr {$x + 0.2}] [expr {$ring_top - 1.0}]
    label $net c metal4
    select area label
    port make [expr {[lsearch $order $net] + 1}]
    select clear
}
box values [expr {$ring_left - 0.05}] [expr {$y_tail - 0.05}] [expr {$ring_left + 0.05}] [expr {$y_tail + 0.05}]
label vss c metal1
select area label
port make [expr {[lsearch $order vss] + 1}]
select clear

set width [expr {$ring_right - $ring_left + 0.6}]
set height [expr {$ring_top - $ring_bottom + 0.6}]
puts [format "gm_cell: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

file mkdir $out/mag $out/gds
cd $out/mag
select top cell
writeall force
gds write $out/gds/gm_cell.gds
quit -noprompt
