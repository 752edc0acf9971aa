set root [file dirname [file dirname [file normalize [info script]]]]
source $root/sizer/sizes.tcl
source $root/layout/lib.tcl

# LAYOUT_SIZES and LAYOUT_OUT let the sizer's checks lay out other sizes elsewhere
set sizes_path [expr {[info exists env(LAYOUT_SIZES)] ? $env(LAYOUT_SIZES) : "$root/sizes/bpf.tcl"}]
set out [expr {[info exists env(LAYOUT_OUT)] ? [file normalize $env(LAYOUT_OUT)] : "$root/build"}]
set sizes [sizes::read $sizes_path]
set devices [dict get $sizes gm_cell devices]

proc item {name gate nets {parts 1} {suffix ""}} {
    lay::slice $::devices $name $gate $nets $parts $suffix
}

proc dummy {name like tie} {
    lay::dummy $::devices $name $like $tie
}

proc finger {name} {
    lay::finger $::devices $name
}

proc size {name key} {
    dict get $::devices $name $key
}

units microns
cellname create gm_cell
load gm_cell
box values 0 0 0 0

# tail row: the pair's tail between the two tails of the common-mode amplifier
set y_tail 0.0
set tail_row [lay::mos_row 0 $y_tail [list \
    [dummy DT1 MT vss] \
    [item MCT1 vbn {c1 vss}] \
    [item MT vbn {tail vss}] \
    [item MCT2 vbn {c2 vss}] \
    [dummy DT2 MT vss]] {c1 tail vss c2} {vbn}]

# degeneration resistors side by side
set r_length [size R1 l]
set y_res [expr {$y_tail + [finger MT] / 2.0 + 1.4 + 2.5 + $r_length / 2.0 + 0.5}]
set r_end [expr {$r_length / 2.0 + 0.24}]
set r_cell [lay::resistor [size R1 w] $r_length]
lay::place $r_cell R1 -1.5 $y_res
lay::place $r_cell R2 1.5 $y_res
foreach {name x} {R1 -1.5 R2 1.5} {
    lay::via 2 3 $x [expr {$y_res - $r_end}]
    lay::via 2 3 $x [expr {$y_res + $r_end}]
}
lay::strap tail [expr {$y_res - $r_end}] -1.8 1.8
lay::strap sp [expr {$y_res + $r_end}] -1.8 -1.2
lay::strap sn [expr {$y_res + $r_end}] 1.2 1.8

# input pair in common centroid, A B B A, each half on its own drain lane
set y_pair [expr {$y_res + $r_end + 2.0 + [finger M1] / 2.0}]
set pair_row [lay::mos_row 0 $y_pair [list \
    [dummy DP1 M1 vss] \
    [item M1 inp {outn sp} 2 a] \
    [item M2 inn {outp sn} 2 a] \
    [item M2 inn {outp sn} 2 b] \
    [item M1 inp {outn sp} 2 b] \
    [dummy DP2 M1 vss]] {outn sp sn outp} {inp inn}]

# common-mode amplifier pairs, reference devices in the middle
set y_cmfb [expr {$y_pair + [finger M1] / 2.0 + 2.8 + 2.0 + [finger MC1] / 2.0}]
set cmfb_row [lay::mos_row 0 $y_cmfb [list \
    [dummy DC1 MC1 vss] \
    [item MC1 outp {cmx c1}] \
    [item MC2 vcm {cmc c1}] \
    [item MC4 vcm {cmc c2}] \
    [item MC3 outn {cmx c2}] \
    [dummy DC2 MC1 vss]] {cmx c1 c2 cmc} {outp vcm outn}]

# loads, with the common-mode diodes at the ends
set y_load [expr {$y_cmfb + [finger MC1] / 2.0 + 2.8 + 2.5 + [finger ML1] / 2.0}]
set load_row [lay::mos_row 0 $y_load [list \
    [dummy DL1 MPX vdd] \
    [item MPX cmx {cmx vdd}] \
    [item ML1 cmc {outn vdd}] \
    [item ML2 cmc {outp vdd}] \
    [item MPC cmc {cmc vdd}] \
    [dummy DL2 MPX vdd]] {cmx outn vdd outp cmc} {cmc cmx}]

# n-well over the loads and its tap strip
set rows [list $tail_row $pair_row $cmfb_row $load_row]
set left [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 0}]]
set right [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]
set load_left [lindex $load_row 0]
set load_right [lindex $load_row 1]
set y_tap [expr {$y_load + [finger ML1] / 2.0 + 0.125 + 0.8 + 1.6}]
lay::rect hvnsd [expr {$load_left - 0.3}] [expr {$y_tap - 0.5}] [expr {$load_right + 0.3}] [expr {$y_tap + 0.5}]
lay::rect hvnsc [expr {$load_left}] [expr {$y_tap - 0.15}] [expr {$load_right}] [expr {$y_tap + 0.15}]
lay::rect metal1 [expr {$load_left - 0.1}] [expr {$y_tap - 0.25}] [expr {$load_right + 0.1}] [expr {$y_tap + 0.25}]
for {set x [expr {$load_left + 0.5}]} {$x < $load_right - 0.3} {set x [expr {$x + 3.0}]} {
    lay::via 1 3 $x $y_tap
}
lay::strap vdd $y_tap $load_left $load_right

# trunks in two channels beside the rows
set channel_left [expr {$left - 1.2}]
set channel_right [expr {$right + 1.2}]
set left_trunks {vbn tail sp c1 inp outn cmx vcm}
set right_trunks {vdd c2 sn inn outp cmc}
foreach net $left_trunks i [lsearch -all $left_trunks *] {
    lay::trunk $net [expr {$channel_left - 0.8 * $i}]
}
foreach net $right_trunks i [lsearch -all $right_trunks *] {
    lay::trunk $net [expr {$channel_right + 0.8 * $i}]
}
set ring_left [expr {$channel_left - 0.8 * ([llength $left_trunks] - 1) - 2.0}]
set ring_right [expr {$channel_right + 0.8 * ([llength $right_trunks] - 1) + 2.0}]
set ring_bottom [expr {$y_tail - [finger MT] / 2.0 - 2.0}]
set ring_top [expr {$y_tap + 3.0}]
set ports {inp inn outp outn vbn vcm cmc vdd}
lay::join_trunks $ports [expr {$ring_top - 1.0}]

# dummies tied to the ring or to the tap strip
foreach row [lrange $rows 0 2] {
    foreach tie [lrange $row 2 end] {
        lassign $tie - net x y half
        set edge [expr {$x < 0 ? $ring_left : $ring_right}]
        lay::rect metal1 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    }
}
foreach tie [lrange $load_row 2 end] {
    lassign $tie - net x y half fw
    lay::rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y_tap
}

# substrate guard ring
box values [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
    [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}]
sg13g2::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.6}]

# tail sources straight down to the ring, so that the mirror sees the same
# ground as its reference
lay::drop vss {MCT1 MT MCT2} $ring_bottom

# A substrate tie across the cell between the pair and the common-mode
# amplifier, so that no nMOS lies 20 um from a tie (LU.b) however wide the
# rows grow. It meets the ring at both sides.
set y_tie [expr {$y_pair + [finger M1] / 2.0 + 2.6}]
lay::rect hvpsd $ring_left [expr {$y_tie - 0.5}] $ring_right [expr {$y_tie + 0.5}]
lay::rect hvpsc [expr {$left - 0.5}] [expr {$y_tie - 0.15}] [expr {$right + 0.5}] [expr {$y_tie + 0.15}]
lay::rect metal1 $ring_left [expr {$y_tie - 0.25}] $ring_right [expr {$y_tie + 0.25}]

# the ring's generator fills its inside with substrate, so the well comes after it
lay::rect nwell [expr {$load_left - 1.0}] [expr {$y_load - [finger ML1] / 2.0 - 1.0}] \
    [expr {$load_right + 1.0}] [expr {$y_tap + 1.2}]

# ports on the trunk ends and on the ring
set index 1
foreach net $ports {
    set x [dict get $lay::trunks $net]
    box values [expr {$x - 0.2}] [expr {$ring_top - 1.4}] [expr {$x + 0.2}] [expr {$ring_top - 1.0}]
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}
box values [expr {$ring_left - 0.1}] [expr {$y_tail - 0.1}] [expr {$ring_left + 0.1}] [expr {$y_tail + 0.1}]
label vss c metal1
select area label
port make $index
select clear

file mkdir $out/mag $out/gds
cd $out/mag
select top cell
writeall force
gds write $out/gds/gm_cell.gds
quit -noprompt
