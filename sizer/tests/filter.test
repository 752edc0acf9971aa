package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer nodal.tcl]
source [file join $root sizer filter.tcl]

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

# Butterworth prototype: g_k = 2 sin((2k - 1) pi / 2n)
#   n = 4: 2 sin(22.5 deg) = 0.765367, 2 sin(67.5 deg) = 1.847759
test filter-1.1 {prototype of order 4} -body {
    rounded [filter::prototype 4]
} -result {0.765367 1.84776 1.84776 0.765367}

test filter-1.2 {prototype of order 3: 2 sin 30, 2 sin 90, 2 sin 150} -body {
    rounded [filter::prototype 3]
} -result {1 2 1}

test filter-1.3 {order 0} -body {
    filter::prototype 0
} -returnCodes error -result {prototype: order "0" is not a positive integer}

test filter-1.4 {garbled order} -body {
    filter::prototype 4x
} -returnCodes error -result {prototype: order "4x" is not a positive integer}

# Coupling of the n = 4 Butterworth at Q = 10:
#   k12 = 1 / (Q sqrt(g1 g2)) = 1 / (10 sqrt(0.765367 x 1.847759))
#       = 1 / (10 x 1.189207) = 0.0840896
#   k23 = 1 / (10 x 1.847759) = 0.0541196
#   Qe  = g0 g1 Q = 7.65367 at both ends
test filter-2.1 {coupling coefficients and external Q, n = 4, Q = 10} -body {
    set coupling [filter::coupling [filter::prototype 4] 10.0]
    list [rounded [dict get $coupling k]] [rounded [dict get $coupling qe_first]] \
        [rounded [dict get $coupling qe_last]]
} -result {{0.0840896 0.0541196 0.0840896} 7.65367 7.65367}

test filter-2.2 {one resonator cannot be coupled} -body {
    filter::coupling {2.0} 10.0
} -returnCodes error -result {coupling: a coupled-resonator filter needs at least two resonators}

# node capacitances give up what their couplings add
test filter-3.1 {three resonators} -body {
    set caps [filter::node_caps 1.0 {0.1 0.2}]
    list [rounded [dict get $caps nodes]] [rounded [dict get $caps couple]]
} -result {{0.9 0.7 0.8} {0.1 0.2}}

test filter-3.2 {couplings larger than the node} -body {
    filter::node_caps 1.0 {0.6 0.5}
} -returnCodes error -result {node_caps: the couplings of resonator 2 take more than its node capacitance}

# Termination at Qe = 7.65367, share 0.2, gm = 100 uS:
#   ratio  = (1 - 0.2) / 7.65367 = 0.104525
#   string = 0.2 x 100 uS / 7.65367 = 2.61313 uS
#   lower  = string / ratio = 25 uS, upper = string / (1 - ratio) = 2.91814 uS
#   gm ratio + string = 10.4525 + 2.61313 = 13.0656 uS = gm / Qe
test filter-4.1 {termination divider} -body {
    set termination [filter::termination 7.65367 0.2 100e-6]
    rounded [list [dict get $termination ratio] [dict get $termination string] \
        [dict get $termination lower] [dict get $termination upper]]
} -result {0.104525 2.61313e-06 2.5e-05 2.91814e-06}

test filter-4.2 {the string and the cell give gm/Qe together} -body {
    set termination [filter::termination 7.65367 0.35 100e-6]
    set load [expr {100e-6 * [dict get $termination ratio] + [dict get $termination string]}]
    set series [expr {1.0 / (1.0 / [dict get $termination upper] + 1.0 / [dict get $termination lower])}]
    rounded [list $load $series [dict get $termination string]]
} -result {1.30656e-05 4.57297e-06 4.57297e-06}

test filter-4.3 {external Q of 1} -body {
    filter::termination 1.0 0.2 100e-6
} -returnCodes error -result {termination: an external Q of 1.0 is not above 1}

foreach {number share} {4.4 0 4.5 1} {
    test filter-$number "share $share" -body {
        filter::termination 7.65 $share 100e-6
    } -returnCodes error -result "termination: the divider's share $share lies outside 0 to 1"
}

# cells on each main node
test filter-5.1 {four resonators} -body {
    filter::cells 4
} -result {3 1 1 2}

test filter-5.2 {two resonators} -body {
    filter::cells 2
} -result {3 2}

# Ca and Cb
test filter-6.1 {three cells of 0.25 on 1.5: Ca 0.75, Cb 1.5 - 0.375} -body {
    filter::split 1.5 3 0.25
} -result {0.75 1.125}

test filter-6.2 {Cb exactly zero} -body {
    filter::split 1.0 2 1.0
} -result {2.0 0.0}

test filter-6.3 {Ca larger than twice the node} -body {
    filter::split 1.0 3 0.7
} -returnCodes error -match glob -result {split: 3 cells need Ca = 2.1 on a node of 1 differential}

# the nodal circuit
set design [dict create n 4 gm 100e-6 nef 1.1 temp_k 300.15 c0 1.6e-12 \
    nodes {1.4e-12 1.3e-12 1.3e-12 1.4e-12} couple {1e-13 1e-13 1e-13} \
    termination [filter::termination 7.65 0.2 100e-6] in_ratio 0.26 in_thevenin 1e5]

test filter-7.1 {nodes, outputs and sources of four resonators} -body {
    set circuit [filter::circuit $design]
    list [dict get $circuit size] [dict get $circuit node1] [dict get $circuit output] \
        [llength [dict get $circuit transconductors]] [llength [dict get $circuit capacitances]] \
        [llength [dict get $circuit conductances]] [llength [dict get $circuit noise]] \
        [rounded [dict get $circuit input]]
} -result {10 0 7 10 11 4 16 {0 2.6e-05}}

# A cell's input-referred noise 8kT NEF/gm gives 8kT NEF gm at its output:
#   8 x 1.380649e-23 x 300.15 x 1.1 x 100e-6 = 3.64674e-24 A^2/Hz
test filter-7.2 {noise of one cell} -body {
    rounded [lindex [dict get [filter::circuit $design] noise] 0 3]
} -result 3.64674e-24

cleanupTests
