package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer nodal.tcl]
source [file join $root sizer filter.tcl]

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

proc close_to {expected actual} {
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-9 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch close close_to

# complex solve
#   [1+j  2  ] x = [1]    det = (1+j)(4-j) - 6 = -1 + 3j
#   [3    4-j]     [j]    x1 = (4 - 3j)/det = -1.3 - 0.9j
#                         x2 = (-4 + j)/det = 0.7 + 1.1j
test nodal-1.1 {two complex unknowns} -body {
    concat {*}[nodal::solve 2 {0 0 1 1  0 1 2 0  1 0 3 0  1 1 4 -1} {{1 0} {0 1}}]
} -match close -result {-1.3 -0.9 0.7 1.1}

test nodal-1.2 {a zero on the diagonal needs a row swap} -body {
    concat {*}[nodal::solve 2 {0 1 1 0  1 0 1 0} {{2 0} {3 0}}]
} -match close -result {3 0 2 0}

test nodal-1.3 {repeated entries add} -body {
    concat {*}[nodal::solve 1 {0 0 1 0  0 0 1 0} {{3 1}}]
} -match close -result {1.5 0.5}

test nodal-1.4 {singular} -body {
    nodal::solve 2 {0 0 1 0  0 1 2 0  1 0 2 0  1 1 4 0} {{1 0} {1 0}}
} -returnCodes error -result {solve: the matrix is singular at unknown 1}

test nodal-1.5 {an empty column} -body {
    nodal::solve 2 {0 0 1 0  1 0 1 0} {{1 0} {1 0}}
} -returnCodes error -result {solve: the matrix is singular at unknown 1}

test nodal-1.6 {entry outside the matrix} -body {
    nodal::solve 2 {0 2 1 0} {{1 0} {1 0}}
} -returnCodes error -result {solve: entry (0, 2) lies outside 2 unknowns}

test nodal-1.7 {right-hand side of the wrong length} -body {
    nodal::solve 2 {0 0 1 0  1 1 1 0} {{1 0}}
} -returnCodes error -result {solve: 1 right-hand values for 2 unknowns}

test nodal-1.8 {every solve counts once} -body {
    set before $nodal::solves
    nodal::solve 1 {0 0 1 0} {{1 0}}
    nodal::solve 1 {0 0 2 0} {{1 0}}
    expr {$nodal::solves - $before}
} -result 2

# one node of G = 1 mS and C = 1 nF driven by 1 mS x Vin:
# fc = G / 2 pi C = 159.155 kHz, where |V| = 1 / sqrt(2)
set rc [dict create size 1 conductances {{0 -1 1e-3}} capacitances {{0 -1 1e-9}} \
    transconductors {} input {0 1e-3} output 0 node1 0 \
    noise {{resistor 0 -1 1.6567788e-23}}]

test nodal-2.1 {RC node at its corner} -body {
    nodal::gain $rc 159154.943 0
} -match close -result 0.707106781

test nodal-2.2 {RC node at DC} -body {
    nodal::gain $rc 0 0
} -match close -result 1.0

test nodal-2.3 {dB of a ratio} -body {
    list [nodal::db 10] [nodal::db 0.1]
} -match close -result {20 -20}

test nodal-2.4 {dB of zero} -body {
    nodal::db 0
} -returnCodes error -result {db: 0 is not a positive ratio}

# Noise of the conductance (4kTG = 1.65678e-23 A^2/Hz at 300 K) in the RC
# node, 0 to fc:
#   integral of 4kTG / (G^2 + (2 pi f C)^2) = 4kT/G x fc x atan(1)
#   = 1.65678e-17 x 159154.9 x 0.785398 = 2.07097e-12 V^2
test nodal-3.1 {noise of an RC node against its integral} -body {
    rounded [dict get [nodal::noise $rc 0 159154.943 40] resistor]
} -result 2.07097e-12

test nodal-3.2 {an odd interval count} -body {
    nodal::noise $rc 0 1e5 41
} -returnCodes error -match glob -result {noise: 41 intervals*}

# bisection, least and greatest
test nodal-4.1 {rising function} -body {
    nodal::bisect {expr 1.0 *} 0.25 0.0 1.0
} -match close -result 0.25

test nodal-4.2 {falling function} -body {
    nodal::bisect {expr -1.0 *} -0.75 0.0 1.0
} -match close -result 0.75

test nodal-4.3 {no crossing} -body {
    nodal::bisect {expr 1.0 *} 2.0 0.0 1.0
} -returnCodes error -result {bisect: no crossing of 2.0 between 0.0 and 1.0}

test nodal-4.4 {greatest last} -body {
    nodal::pick {1.0 2.0 3.0} greatest
} -result {2 3.0}

test nodal-4.5 {greatest first} -body {
    nodal::pick {3.0 2.0 1.0} greatest
} -result {0 3.0}

test nodal-4.6 {least last} -body {
    nodal::pick {3.0 2.0 1.0} least
} -result {2 1.0}

test nodal-4.7 {least first} -body {
    nodal::pick {1.0 2.0 3.0} least
} -result {0 1.0}

test nodal-4.8 {ties keep the first} -body {
    nodal::pick {2.0 1.0 1.0} least
} -result {1 1.0}

test nodal-4.9 {no values} -body {
    nodal::pick {} least
} -returnCodes error -result {pick: no values}

test nodal-4.10 {neither least nor greatest} -body {
    nodal::pick {1 2} worst
} -returnCodes error -result {pick: "worst" is neither least nor greatest}

# One gm-C resonator, gm = 100 uS, C = 1.59155 pF (10 MHz), loaded by
# G = 10 uS (Q = gm/G = 10) and driven by G x Vin, so its peak is 1:
#   edges = f_r (sqrt(1 + 1/4Q^2) -+ 1/2Q) = 10 (1.0012492 -+ 0.05)
#         = 9.512492 and 10.512492 MHz, centre sqrt(low high) = 10 MHz
set resonator [dict create size 2 conductances {{0 -1 1e-5}} \
    capacitances {{0 -1 1.59154943e-12} {1 -1 1.59154943e-12}} \
    transconductors {{1 0 1e-4} {0 1 -1e-4}} input {0 1e-5} output 0 node1 0 noise {}]

test nodal-5.1 {edges and centre of one resonator} -body {
    set band [nodal::passband $resonator 8e6 12e6 201]
    list [format %.6f [dict get $band peak]] [format %.0f [dict get $band low]] \
        [format %.0f [dict get $band high]] [format %.0f [dict get $band centre]]
} -result {1.000000 9512492 10512492 10000000}

test nodal-5.2 {an edge outside the grid} -body {
    nodal::passband $resonator 9.6e6 12e6 201
} -returnCodes error -match glob -result {passband: a -3 dB edge lies outside*}

test nodal-5.3 {node 1 of a lone resonator never rises above its centre value} -body {
    nodal::return_point $resonator 10e6 4e4 100
} -returnCodes error -result {node 1 does not rise above its centre value above the centre}

# the eighth-order Butterworth with all resonators at 10 MHz, gm = 100 uS
set pi 3.14159265358979323846
set coupling [filter::coupling [filter::prototype 4] 10.0]
set c0 [expr {100e-6 / (2 * $pi * 10e6)}]
set caps [filter::node_caps $c0 [dict get $coupling k]]
set termination [filter::termination [dict get $coupling qe_first] 0.2 100e-6]
set ratio [expr {2.0 / [dict get $coupling qe_first]}]
set filter [filter::circuit [dict create n 4 gm 100e-6 nef 1.1 temp_k 300.15 c0 $c0 \
    nodes [dict get $caps nodes] couple [dict get $caps couple] termination $termination \
    in_ratio $ratio in_thevenin [expr {$ratio * (1 - $ratio) / [dict get $termination string]}]]]

# The narrow-band synthesis puts the edges of the ideal transform at
# sqrt(10^2 + 0.5^2) -+ 0.5 = 9.5125 and 10.5125 MHz; the capacitive
# couplings add susceptance that grows with frequency and pull both edges
# up by about 0.03 MHz, to near 9.54 and 10.55 MHz.
test nodal-6.1 {edges of the eighth-order filter} -body {
    set band [nodal::passband $filter 8e6 12e6 201]
    list [format %.2f [expr {[dict get $band low] / 1e6}]] [format %.2f [expr {[dict get $band high] / 1e6}]] \
        [format %.3f [dict get $band peak]]
} -result {9.54 10.55 1.000}

# Node 1 peaks near both edges and returns to its centre value at fZL and
# fZH. Finding B1 of the design review of the architecture gives fZH near 11.4 MHz by the ideal nodal model.
# Inside the band node 1 ripples about its centre value; fZL must not be
# taken from that ripple, so it lies below the lower edge.
test nodal-6.2 {fZH near 11.4 MHz} -body {
    set band [nodal::passband $filter 8e6 12e6 201]
    format %.1f [expr {[nodal::return_point $filter [dict get $band centre] 4e4 200] / 1e6}]
} -result 11.4

test nodal-6.3 {fZL below the lower edge, not in the ripple} -body {
    set band [nodal::passband $filter 8e6 12e6 201]
    set fzl [nodal::return_point $filter [dict get $band centre] -4e4 200]
    list [expr {$fzl < [dict get $band low]}] [format %.2f [expr {$fzl / 1e6}]]
} -result {1 8.83}

test nodal-6.4 {node 1 out of reach of the walk} -body {
    nodal::return_point $filter 10.03e6 -4e4 20
} -returnCodes error -result {node 1 does not return to its centre value within 800000.0 Hz below the centre}

cleanupTests
