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

proc fresh {} {
    set ::painted {}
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

cleanupTests
