package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] lib.tcl]

set devices {
    M1 {model sg13_hv_nmos w 80 l 1 ng 8 m 1}
    MT {model sg13_hv_nmos w 56 l 2 ng 7 m 1}
}

test columns-1 "drains on the even columns" {
    lay::columns {outn sp} 4
} {outn sp outn sp outn}

test columns-2 "one finger has a drain and a source" {
    lay::columns {cmx c1} 1
} {cmx c1}

test slice-1 "a device split in two" {
    set item [lay::slice $devices M1 inp {outn sp} 2 a]
    list [dict get $item name] [dict get $item nf] [dict get $item w] [dict get $item l] [llength [dict get $item nets]]
} {M1a 4 40.0 1 5}

test slice-2 "an odd finger count does not split" -body {
    lay::slice $devices MT vbn {tail vss} 2
} -returnCodes error -result {MT: ng 7 does not split into 2 parts}

test slice-3 "an unknown device" -body {
    lay::slice $devices M9 vbn {tail vss}
} -returnCodes error -match glob -result {*M9*}

test dummy-1 "a dummy is one finger of its neighbour" {
    set item [lay::dummy $devices DT1 MT vss]
    list [dict get $item nf] [dict get $item w] [dict get $item tie]
} {1 8.0 vss}

test finger-1 "finger width" {
    list [lay::finger $devices M1] [lay::finger $devices MT]
} {10.0 8.0}

# Magic's commands recorded, so that rows and trunks run in tclsh
namespace eval magic {}
proc magic::gencell_makecell {args} { return cell }
proc getcell {args} {}
proc identify {args} {}
proc select {args} {}
proc box {values args} { set ::box $args }
proc paint {layer} { lappend ::painted [list $layer {*}$::box] }
proc label {text args} { lappend ::labels [list $text {*}$::box] }

proc fresh {} {
    set ::painted {}
    set ::labels {}
    set lay::lanes [dict create]
    set lay::trunks [dict create]
    set lay::placed [dict create]
}

proc painted {layer} {
    lmap shape $::painted {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

proc mos {name w nf nets} {
    dict create name $name model sg13_hv_nmos l 1 nf $nf w $w gate g nets [lay::columns $nets $nf]
}

# lanes against the smallest finger: 3 lanes need (3 - 1) * 0.75 + 0.5 = 2 um
test row-1 "three lanes fit a 2.1 um finger exactly" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.2 2 {a s}]] {a s b} {g}
    lmap net {a s b} { lindex [dict get $lay::lanes $net] 0 0 }
} -result {-0.845 -0.095 0.655}

# the top lane ends at -0.095 + 0.75 + 0.15 = 0.805 and the strap starts at
# 1.05 + 0.125 - 0.15 = 1.025, 0.22 apart
test row-1a "three lanes leave the metal3 space to the gate strap of a 2.1 um finger" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.2 2 {a s}]] {a s b} {g}
    expr {[lindex [dict get $lay::lanes g] 0 0] - 0.15 - (0.655 + 0.15) >= 0.21}
} -result 1

test row-1b "three lanes do not fit a 2.05 um finger" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.1 2 {a s}]] {a s b} {g}
} -returnCodes error -result {row at 0: 3 lanes do not fit a 2.05 um finger}

test row-2 "four lanes do not fit a 2 um finger" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4 2 {a s}]] {a s b c} {g}
} -returnCodes error -result {row at 0: 4 lanes do not fit a 2.0 um finger}

test row-3 "the smaller finger limits the lanes, small one first" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4 2 {a s}] [mos B 20 2 {b s}]] {a s b c} {g}
} -returnCodes error -result {row at 0: 4 lanes do not fit a 2.0 um finger}

test row-4 "the smaller finger limits the lanes, small one last" -setup fresh -body {
    lay::mos_row 0 0 [list [mos B 20 2 {b s}] [mos A 4 2 {a s}]] {a s b c} {g}
} -returnCodes error -result {row at 0: 4 lanes do not fit a 2.0 um finger}

# the gate strap clears the pads of the largest finger, 10 / 2 + 0.125
test row-5 "gate strap above the larger finger, small one first" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.2 2 {a s}] [mos B 20 2 {b s}]] {a s b} {g}
    lindex [dict get $lay::lanes g] 0 0
} -result 5.125

test row-6 "gate strap above the larger finger, small one last" -setup fresh -body {
    lay::mos_row 0 0 [list [mos B 20 2 {b s}] [mos A 4.2 2 {a s}]] {a s b} {g}
    lindex [dict get $lay::lanes g] 0 0
} -result 5.125

# trunks run from 0.3 below the lowest strap to 0.3 above the highest
test trunk-1 "extent with straps given low then high" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::strap n 4.0 0 4
    lay::trunk n -2
    lay::join_trunks
    painted metal4
} -result {{-2.2 0.7 -1.8 4.3}}

test trunk-2 "extent with straps given high then low" -setup fresh -body {
    lay::strap n 4.0 0 4
    lay::strap n 1.0 0 4
    lay::trunk n -2
    lay::join_trunks
    painted metal4
} -result {{-2.2 0.7 -1.8 4.3}}

test trunk-3 "a port trunk runs up to the top" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::strap n 4.0 0 4
    lay::trunk n -2
    lay::join_trunks {n} 9.0
    painted metal4
} -result {{-2.2 0.7 -1.8 9.0}}

test trunk-4 "a port trunk still reaches a strap above the top" -setup fresh -body {
    lay::strap n 4.0 0 4
    lay::strap n 1.0 0 4
    lay::trunk n -2
    lay::join_trunks {n} 3.0
    painted metal4
} -result {{-2.2 0.7 -1.8 4.3}}

test trunk-5 "a trunk without a strap" -setup fresh -body {
    lay::trunk n -2
    lay::join_trunks
} -returnCodes error -result {trunk n has no strap}

# a strap reaches 0.2 past its trunk on either side, so that metal3 encloses the via
test trunk-6 "a trunk on the right end of its strap" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::trunk n 4
    lay::join_trunks
    lrange [painted metal3] 1 end
} -result {{4 0.85 4.2 1.15}}

test trunk-7 "a trunk on the left end of its strap" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::trunk n 0
    lay::join_trunks
    lrange [painted metal3] 1 end
} -result {{-0.2 0.85 0 1.15}}

test trunk-8 "a trunk 0.125 inside the right end of its strap" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::trunk n 3.875
    lay::join_trunks
    lrange [painted metal3] 1 end
} -result {{4 0.85 4.075 1.15}}

test trunk-9 "a trunk 0.2 inside the left end of its strap needs no extension" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::trunk n 0.2
    lay::join_trunks
    lrange [painted metal3] 1 end
} -result {}

test trunk-10 "a trunk beside its strap" -setup fresh -body {
    lay::strap n 1.0 0 4
    lay::trunk n 6
    lay::join_trunks
    lrange [painted metal3] 1 end
} -result {{4 0.85 6.2 1.15}}

test halves-1 "an even finger count splits its fingers" -body {
    lmap item [lay::halves $devices M1 inp {outn sp}] {
        list [dict get $item name] [dict get $item nf] [dict get $item w] [llength [dict get $item nets]]
    }
} -result {{M1a 4 40.0 5} {M1b 4 40.0 5}}

test halves-2 "an odd finger count keeps its fingers at half their width" -body {
    lmap item [lay::halves $devices MT vbn {tail vss}] {
        list [dict get $item name] [dict get $item nf] [dict get $item w] [lay::item_finger $item]
    }
} -result {{MTa 7 28.0 4.0} {MTb 7 28.0 4.0}}

test halves-3 "an unknown device" -body {
    lay::halves $devices M9 inp {outn sp}
} -returnCodes error -match glob -result {*M9*}

test dummy-2 "a dummy takes one finger of a row item" {
    set item [lindex [lay::halves $devices MT vbn {tail vss}] 0]
    set dummy [lay::dummy_of $item DT1 vss]
    list [dict get $dummy nf] [dict get $dummy w] [dict get $dummy l] [dict get $dummy tie]
} {1 4.0 2 vss}

# two one-finger devices with l 1: 1.68 um each and 0.6 um apart
test arrange-1 "centres and ends of a row" -body {
    lassign [lay::arrange 1.0 [list [mos A 2 1 {a s}] [mos B 2 1 {b s}]]] centres left right
    list [lmap x $centres {format %.2f $x}] [format %.2f $left] [format %.2f $right]
} -result {{-0.14 2.14} -0.98 2.98}

test pins-1 "pins of the named nets only, at the feet of their columns" -body {
    lmap pin [lay::row_pins 0 [list [mos A 2 1 {a s}] [mos B 4 2 {b s}]] {a b}] {
        lassign $pin net x dy
        list $net [format %.2f $x] [format %.3f $dy]
    }
} -result {{a -2.52 -1.065} {b -0.24 -1.065} {b 2.52 -1.065}}

test pins-2 "a dummy has no pins" -body {
    lay::row_pins 0 [list [lay::dummy $devices D1 MT vss]] {vss}
} -result {}

proc vias_at {y} {
    set count 0
    foreach shape [painted via2] {
        lassign $shape x1 y1 x2 y2
        if {abs(($y1 + $y2) / 2.0 - $y) < 1e-6} { incr count }
    }
    return $count
}

test row-7 "a column of a net that is not a lane gets no via" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.2 2 {a s}]] {a} {g}
    list [vias_at -0.095] [llength [painted via2]]
} -result {2 4}

test row-8 "a device off the lanes does not limit them" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.2 2 {a s}] [mos B 1 1 {c d}]] {a s b} {g}
    lindex [dict get $lay::lanes b] 0 0
} -result 0.655

test row-9 "a device on one lane limits them all" -setup fresh -body {
    lay::mos_row 0 0 [list [mos A 4.2 2 {a s}] [mos B 1 1 {b d}]] {a s b} {g}
} -returnCodes error -result {row at 0: 3 lanes do not fit a 1.0 um finger}

# pads 5 / 2 + 0.125 above the row, the second strap 0.8 higher
test gate-top-1 "gate straps above the largest finger" {
    format %.3f [lay::gate_top [list [mos A 4 2 {a s}] [mos B 10 2 {b s}]] {g h}]
} 3.575

# tracks share when the pins of one lie 0.85 um past the other's
test plan-1 "two nets side by side share a track" {
    lay::plan_channel {{a 0 0} {a 2 0} {b 2.85 0} {b 4 0}}
} {a 0 b 0}

test plan-2 "nets 0.8 um apart take two tracks" {
    lay::plan_channel {{a 0 0} {a 2 0} {b 2.8 0} {b 4 0}}
} {a 0 b 1}

test plan-3 "the order of the pins does not change the tracks" {
    lay::plan_channel {{b 4 0} {b 2.8 0} {a 2 0} {a 0 0}}
} {a 0 b 1}

test plan-4 "a net that leaves left takes the track of no net on its left" {
    lay::plan_channel {{a 0 0} {b 5 0} {c 10 0}} {b left}
} {b 0 a 1 c 0}

test plan-5 "a net that leaves right takes the track of no net on its right" {
    lay::plan_channel {{a 0 0} {b 5 0} {c 10 0}} {b right}
} {a 0 b 0 c 1}

test plan-6 "a track reaches the x of its trunk" {
    lay::plan_channel {{a 0 0} {b 5 0}} {a 6}
} {a 0 b 1}

test plan-7 "no pins, no tracks" {
    list [lay::plan_channel {}] [lay::track_count [lay::plan_channel {}]]
} {{} 0}

test channel-1 "a pin runs down to its track, and the track spans its pins" -setup fresh -body {
    lay::channel {{a 0 5} {a 3 4} {b 1 5}} {a 1 b 0} 2.0 -0.75
    list [painted metal2] [dict get $lay::lanes a] [dict get $lay::lanes b]
} -result {{{-0.1 1.1 0.1 5} {2.9 1.1 3.1 4} {0.9 1.85 1.1 5}} {{1.25 -0.2 3.2 metal3}} {{2.0 0.8 1.2 metal3}}}

test channel-2 "a track on metal5 is reached through a stack of vias" -setup fresh -body {
    lay::channel {{a 0 0}} {a 0} 1.0 0.75 metal5
    list [llength [painted via2]] [llength [painted via3]] [llength [painted via4]] [dict get $lay::lanes a]
} -result {1 1 1 {{1.0 -0.2 0.2 metal5}}}

test trunk-11 "a metal5 strap meets its trunk through via4" -setup fresh -body {
    lay::strap n 1.0 0 4 metal5
    lay::trunk n 6
    lay::join_trunks
    list [lrange [painted metal5] 1 end] [llength [painted via4]] [llength [painted via3]]
} -result {{{4 0.85 6.2 1.15}} 1 0}

test free-track-1 "a free start is taken as it is" {
    set taken {}
    list [lay::free_track taken 10.0 -1 1.5] $taken
} {10.0 10.0}

test free-track-2 "down past a track just within the pitch" {
    set taken {10.0}
    lay::free_track taken 8.55 -1 1.5
} 8.3

test free-track-3 "exactly the pitch away is free" {
    set taken {10.0}
    lay::free_track taken 8.5 -1 1.5
} 8.5

test free-track-4 "up past the tracks above, whatever their order" {
    set taken {12.0 10.0}
    list [lay::free_track taken 10.0 1 1.5] [lay::free_track taken 10.0 1 1.5]
} {13.5 15.0}

test free-track-5 "up past the tracks above, the other order" {
    set taken {10.0 12.0}
    list [lay::free_track taken 10.0 1 1.5] [lay::free_track taken 10.0 1 1.5]
} {13.5 15.0}

test channel-3 "a plan of y values with first 0 and step 1 puts each track at its y" -setup fresh -body {
    lay::channel {{a 0 10} {b 1 10}} {a 8.5 b 7.0} 0 1 metal5
    list [dict get $lay::lanes a] [dict get $lay::lanes b]
} -result {{{8.5 -0.2 0.2 metal5}} {{7.0 0.8 1.2 metal5}}}

# stripes 0.5 wide, 0.4 apart: centres at 0.25, 1.15 and 2.05
test resistors-1 "two heads of a net side by side are joined in metal1 and labelled" -setup fresh -body {
    lassign [lay::resistors 0 0 {{RA 0.5 10 a m} {RB 0.5 10 b m}} 0.4 {a b}] lower upper
    list $lower $upper [painted metal1] $::labels
} -result {{{a 0.25 0} {b 1.15 0}} {} {{0.25 10.335 1.15 10.625}} {{m 0.7 10.48 0.7 10.48}}}

# strings of the sizes: a segment of 20 um, three of 30 and four of 40
set strings {
    RS {model rppd w 0.5 l 20 b 0 m 1}
    ROA {model rppd w 0.5 l 30 b 0 m 1}
    ROB {model rppd w 0.5 l 30 b 0 m 1}
    ROC {model rppd w 0.5 l 30 b 0 m 1}
    REA {model rppd w 0.5 l 40 b 0 m 1}
    REB {model rppd w 0.5 l 40 b 0 m 1}
    REC {model rppd w 0.5 l 40 b 0 m 1}
    RED {model rppd w 0.5 l 40 b 0 m 1}
    REX1 {model rppd w 0.5 l 40 b 0 m 1}
}

test segments-1 "one segment is the string's own name" {
    lay::segments $strings RS
} RS

test segments-2 "lettered segments in order, not another string's" {
    lay::segments [dict merge {RED {} REA {}} $strings] RE
} {REA REB REC RED}

test segments-3 "a string missing from the sizes" -body {
    lay::segments $strings RZ
} -returnCodes error -result {no device RZ or RZA in the sizes}

test fold-1 "one segment runs from its first net up to its last" {
    lay::fold $strings RS rs a b 20
} {{RS 0.5 20 a b}}

test fold-2 "an odd count turns twice and ends at the top" {
    lay::fold $strings {ROA ROB ROC} ro a b 30
} {{ROA 0.5 30 a ro_1} {ROB 0.5 30 ro_2 ro_1} {ROC 0.5 30 ro_2 b}}

test fold-3 "an even count ends at the bottom" {
    lmap spec [lay::fold $strings {REA REB REC RED} re a b 40] { lrange $spec 3 4 }
} {{a re_1} {re_2 re_1} {re_2 re_3} {b re_3}}

test fold-4 "a segment just longer than the block is refused by name" -body {
    lay::fold $strings {REA REB} re a b 39.99
} -returnCodes error -result {REA is 40 um long, more than the 39.99 um that the resistor block holds}

test fold-5 "a segment missing from the sizes" -body {
    lay::fold $strings {ROA ROZ} ro a b 30
} -returnCodes error -result {no device ROZ in the sizes}

test resistors-2 "a net that leaves the block keeps its pins" -setup fresh -body {
    lassign [lay::resistors 0 0 {{RA 0.5 10 a m} {RB 0.5 10 b m}} 0.4 {a b m}] lower upper
    list $upper [painted metal1]
} -result {{{m 0.25 10.48} {m 1.15 10.48}} {}}

test resistors-3 "two heads of a net apart keep their pins" -setup fresh -body {
    lassign [lay::resistors 0 0 {{RA 0.5 10 a m} {RB 0.5 10 b c} {RC 0.5 10 d m}} 0.4 {a b c d}] lower upper
    list $upper [painted metal1]
} -result {{{m 0.25 10.48} {c 1.15 10.48} {m 2.05 10.48}} {}}

test resistors-4 "three heads of a net keep their pins" -setup fresh -body {
    lassign [lay::resistors 0 0 {{RA 0.5 10 a m} {RB 0.5 10 b m} {RC 0.5 10 c m}} 0.4 {a b c}] lower upper
    list [llength $upper] [painted metal1]
} -result {3 {}}

test drop-1 "a dropped column lands its via 0.35 um above the line" -setup fresh -body {
    lay::mos_row 0 5 [list [mos A 2 1 {d vss}]] {} {g}
    lay::drop vss A 0
    lmap shape [list {*}[painted via1] [lindex [painted metal2] end]] {
        lmap value $shape {format %.3f $value}
    }
} -result {{0.590 0.250 0.790 0.450} {0.590 0.200 0.790 3.935}}

test drop-2 "a dummy drops every column" -setup fresh -body {
    lay::mos_row 0 5 [list [lay::dummy $devices D1 MT vss]] {} {}
    lay::drop vss D1 0
    llength [painted via1]
} -result 2

# the plate reaches 0.6 past the 7 um cap, to 4.1; the pad starts at 4.69
test capacitor-1 "a strap inside the plate's edge, and one on a pad clear of the plate" -setup fresh -body {
    set pad [lay::capacitor C1 7 7 0 0 top bottom]
    list $pad [lmap lane [concat [dict get $lay::lanes top] [dict get $lay::lanes bottom]] {
        lmap value $lane {if {[string is double $value]} {format %.2f $value} else {set value}}
    }] [llength [painted via5]]
} -result {5.0 {{2.90 5.00 5.31 metal5} {-3.20 3.50 3.80 metal5}} 1}

cleanupTests
