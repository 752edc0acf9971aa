source [file join [file dirname [file normalize [info script]]] nodal.tcl]

namespace eval filter {}

# element values g1 to gn of the Butterworth low-pass prototype (g0 = 1)
proc filter::prototype {n} {
    set pi $nodal::pi
    if {![string is integer -strict $n] || $n < 1} {
        error "prototype: order \"$n\" is not a positive integer"
    }
    set g {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend g [expr {2.0 * sin((2 * $k - 1) * $pi / (2.0 * $n))}]
    }
    return $g
}

# Coupling coefficients between neighbouring resonators and the external Q
# of both end resonators, for a band-pass of quality factor Q built from the
# prototype G (narrow-band transform with equal terminations).
proc filter::coupling {g q} {
    if {[llength $g] < 2} {
        error "coupling: a coupled-resonator filter needs at least two resonators"
    }
    set k {}
    foreach a [lrange $g 0 end-1] b [lrange $g 1 end] {
        lappend k [expr {1.0 / ($q * sqrt($a * $b))}]
    }
    dict create k $k qe_first [expr {[lindex $g 0] * $q}] \
        qe_last [expr {[lindex $g end] * $q}]
}

# Differential resonator capacitance of each main node and the differential
# coupling capacitances, for a total node capacitance C0. A coupling
# capacitor adds to the capacitance of both nodes that it joins, so each
# resonator gives up what its couplings add.
proc filter::node_caps {c0 k} {
    set couple {}
    foreach coefficient $k {
        lappend couple [expr {$coefficient * $c0}]
    }
    set nodes {}
    set count [expr {[llength $k] + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set c $c0
        if {$i > 0} {
            set c [expr {$c - [lindex $couple $i-1]}]
        }
        if {$i < $count - 1} {
            set c [expr {$c - [lindex $couple $i]}]
        }
        if {$c <= 0} {
            error "node_caps: the couplings of resonator [expr {$i + 1}] take more than its node capacitance"
        }
        lappend nodes $c
    }
    dict create nodes $nodes couple $couple
}

# A termination is a cell that senses its node through a divider string
# across the node, so the string also loads the node. SHARE is the part of
# the termination conductance gm/QE that the string carries. Returns the
# tap ratio and the differential conductances of the upper and lower parts
# of the string, in siemens for a cell of GM siemens.
proc filter::termination {qe share gm} {
    if {$qe <= 1} {
        error "termination: an external Q of $qe is not above 1"
    }
    if {$share <= 0 || $share >= 1} {
        error "termination: the divider's share $share lies outside 0 to 1"
    }
    set ratio [expr {(1.0 - $share) / $qe}]
    set string [expr {$share * $gm / $qe}]
    # the string is upper and lower in series: 1/string = 1/upper + 1/lower
    # and the tap takes ratio = string/lower
    set lower [expr {$string / $ratio}]
    set upper [expr {$string / (1.0 - $ratio)}]
    dict create ratio $ratio string $string upper $upper lower $lower
}

# number of cells whose outputs drive each main node: every node has the
# return cell of its resonator, the first node also the input cell and the
# source termination, the last node the load termination
proc filter::cells {n} {
    set counts {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend counts [expr {1 + ($i == 1 ? 2 : 0) + ($i == $n ? 1 : 0)}]
    }
    return $counts
}

# Split a differential capacitance C into Ca (each side to ground) and Cb
# (side to side), so that Cb + Ca/2 = C. Ca is what the common-mode loops of
# CELLS cells need, CA_CELL each.
proc filter::split {c cells ca_cell} {
    set ca [expr {$cells * $ca_cell}]
    set cb [expr {$c - $ca / 2.0}]
    if {$cb < 0} {
        error "split: $cells cells need Ca = [format %.4g $ca] on a node of [format %.4g $c] differential"
    }
    list $ca $cb
}

# The nodal circuit of the filter. DESIGN holds, in SI units: n, gm, nef,
# temp_k, c0 (inner nodes), nodes and couple (from node_caps), the
# termination dict, in_ratio and in_thevenin (the input divider's
# differential source resistance).
proc filter::circuit {design} {
    set n [dict get $design n]
    set gm [dict get $design gm]
    set four_kt [expr {4.0 * $nodal::boltzmann * [dict get $design temp_k]}]
    set cell_noise [expr {2.0 * $four_kt * [dict get $design nef] * $gm}]
    set termination [dict get $design termination]

    # nodes in the order n1 t1 b1 n2 b2 ... nN tN bN, which keeps the band narrow
    set size 0
    for {set i 0} {$i < $n} {incr i} {
        set main($i) $size
        incr size
        if {$i == 0 || $i == $n - 1} {
            set tap($i) $size
            incr size
        }
        set inner($i) $size
        incr size
    }

    set conductances {}
    set capacitances {}
    set transconductors {}
    set noise {}
    for {set i 0} {$i < $n} {incr i} {
        lappend capacitances [list $main($i) -1 [lindex [dict get $design nodes] $i]]
        lappend capacitances [list $inner($i) -1 [dict get $design c0]]
        lappend transconductors [list $inner($i) $main($i) $gm] [list $main($i) $inner($i) [expr {-$gm}]]
        lappend noise [list resonators $inner($i) -1 $cell_noise] [list resonators $main($i) -1 $cell_noise]
        if {$i < $n - 1} {
            lappend capacitances [list $main($i) $main([expr {$i + 1}]) [lindex [dict get $design couple] $i]]
        }
    }
    foreach i [list 0 [expr {$n - 1}]] {
        set upper [dict get $termination upper]
        set lower [dict get $termination lower]
        lappend conductances [list $main($i) $tap($i) $upper] [list $tap($i) -1 $lower]
        lappend transconductors [list $main($i) $tap($i) [expr {-$gm}]]
        lappend noise [list terminations $main($i) -1 $cell_noise] \
            [list dividers $main($i) $tap($i) [expr {$four_kt * $upper}]] \
            [list dividers $tap($i) -1 [expr {$four_kt * $lower}]]
    }
    lappend noise [list input $main(0) -1 $cell_noise] \
        [list input $main(0) -1 [expr {$four_kt * [dict get $design in_thevenin] * $gm * $gm}]]

    dict create size $size conductances $conductances capacitances $capacitances \
        transconductors $transconductors noise $noise \
        input [list $main(0) [expr {$gm * [dict get $design in_ratio]}]] \
        output $main([expr {$n - 1}]) node1 $main(0)
}
