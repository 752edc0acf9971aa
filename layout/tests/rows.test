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

cleanupTests
