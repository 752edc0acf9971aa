namespace eval nodal {
    # every solved frequency point and every elimination step count here,
    # so that tests can bound the work of a run by count rather than by time
    variable solves 0
    variable steps 0
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979323846
}

# Solve A x = b for a complex A of SIZE unknowns. ENTRIES is a flat list of
# row, column, real part and imaginary part, where repeated positions add up.
# RHS holds one {re im} pair a row. Zero entries are never stored, so the
# banded matrices of the filter cost little more than their band.
proc nodal::solve {size entries rhs} {
    variable solves
    variable steps
    incr solves

    if {[llength $rhs] != $size} {
        error "solve: [llength $rhs] right-hand values for $size unknowns"
    }
    for {set i 0} {$i < $size} {incr i} {
        set cols($i) {}
        lassign [lindex $rhs $i] br($i) bi($i)
        lappend perm $i
    }
    foreach {i j re im} $entries {
        if {$i < 0 || $i >= $size || $j < 0 || $j >= $size} {
            error "solve: entry ($i, $j) lies outside $size unknowns"
        }
        if {[info exists ar($i,$j)]} {
            set ar($i,$j) [expr {$ar($i,$j) + $re}]
            set ai($i,$j) [expr {$ai($i,$j) + $im}]
        } else {
            set ar($i,$j) [expr {double($re)}]
            set ai($i,$j) [expr {double($im)}]
            lappend cols($i) $j
        }
    }

    for {set k 0} {$k < $size} {incr k} {
        set best -1
        set largest 0.0
        for {set p $k} {$p < $size} {incr p} {
            set r [lindex $perm $p]
            if {[info exists ar($r,$k)]} {
                set magnitude [expr {hypot($ar($r,$k), $ai($r,$k))}]
                if {$magnitude > $largest} {
                    set largest $magnitude
                    set best $p
                }
            }
        }
        if {$best < 0} {
            error "solve: the matrix is singular at unknown $k"
        }
        set pr [lindex $perm $best]
        lset perm $best [lindex $perm $k]
        lset perm $k $pr

        set scale [expr {$ar($pr,$k) * $ar($pr,$k) + $ai($pr,$k) * $ai($pr,$k)}]
        set inverse_re [expr {$ar($pr,$k) / $scale}]
        set inverse_im [expr {-$ai($pr,$k) / $scale}]
        for {set p [expr {$k + 1}]} {$p < $size} {incr p} {
            set r [lindex $perm $p]
            if {![info exists ar($r,$k)]} {
                continue
            }
            set fr [expr {$ar($r,$k) * $inverse_re - $ai($r,$k) * $inverse_im}]
            set fi [expr {$ar($r,$k) * $inverse_im + $ai($r,$k) * $inverse_re}]
            foreach j $cols($pr) {
                if {$j <= $k || ![info exists ar($pr,$j)]} {
                    continue
                }
                incr steps
                set dr [expr {$fr * $ar($pr,$j) - $fi * $ai($pr,$j)}]
                set di [expr {$fr * $ai($pr,$j) + $fi * $ar($pr,$j)}]
                if {[info exists ar($r,$j)]} {
                    set ar($r,$j) [expr {$ar($r,$j) - $dr}]
                    set ai($r,$j) [expr {$ai($r,$j) - $di}]
                } else {
                    set ar($r,$j) [expr {-$dr}]
                    set ai($r,$j) [expr {-$di}]
                    lappend cols($r) $j
                }
            }
            set br($r) [expr {$br($r) - ($fr * $br($pr) - $fi * $bi($pr))}]
            set bi($r) [expr {$bi($r) - ($fr * $bi($pr) + $fi * $br($pr))}]
            unset ar($r,$k) ai($r,$k)
        }
    }

    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set r [lindex $perm $k]
        set sr $br($r)
        set si $bi($r)
        foreach j $cols($r) {
            if {$j <= $k || ![info exists ar($r,$j)]} {
                continue
            }
            set sr [expr {$sr - ($ar($r,$j) * $xr($j) - $ai($r,$j) * $xi($j))}]
            set si [expr {$si - ($ar($r,$j) * $xi($j) + $ai($r,$j) * $xr($j))}]
        }
        set scale [expr {$ar($r,$k) * $ar($r,$k) + $ai($r,$k) * $ai($r,$k)}]
        set xr($k) [expr {($sr * $ar($r,$k) + $si * $ai($r,$k)) / $scale}]
        set xi($k) [expr {($si * $ar($r,$k) - $sr * $ai($r,$k)) / $scale}]
    }

    set x {}
    for {set k 0} {$k < $size} {incr k} {
        lappend x [list $xr($k) $xi($k)]
    }
    return $x
}

# The circuit is a dict of SIZE (node count, ground is -1), lists of
# conductances and capacitances {a b value} between two nodes, transconductors
# {out in gm} that drive gm V(in) into node out, INPUT {node gain} that drives
# gain Vin into a node, and NOISE {group a b density}, a current of DENSITY
# A^2/Hz from node b into node a.
proc nodal::entries {circuit f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set entries {}
    foreach {kind scale} {conductances 1 capacitances 0} {
        foreach element [dict get $circuit $kind] {
            lassign $element a b value
            if {$scale} {
                set re $value
                set im 0.0
            } else {
                set re 0.0
                set im [expr {$w * $value}]
            }
            foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                if {$i >= 0 && $j >= 0} {
                    lappend entries $i $j [expr {$sign * $re}] [expr {$sign * $im}]
                }
            }
        }
    }
    foreach element [dict get $circuit transconductors] {
        lassign $element out in gm
        lappend entries $out $in [expr {-$gm}] 0.0
    }
    return $entries
}

proc nodal::transpose {entries} {
    set flipped {}
    foreach {i j re im} $entries {
        lappend flipped $j $i $re $im
    }
    return $flipped
}

proc nodal::unit {size node {value 1.0}} {
    set vector [lrepeat $size {0.0 0.0}]
    lset vector $node [list $value 0.0]
    return $vector
}

# node voltages per volt of input at frequency F
proc nodal::voltages {circuit f} {
    set size [dict get $circuit size]
    lassign [dict get $circuit input] node gain
    solve $size [entries $circuit $f] [unit $size $node $gain]
}

# magnitude of the voltage of NODE per volt of input
proc nodal::gain {circuit f node} {
    lassign [lindex [voltages $circuit $f] $node] re im
    expr {hypot($re, $im)}
}

proc nodal::db {ratio} {
    if {$ratio <= 0} {
        error "db: $ratio is not a positive ratio"
    }
    expr {20.0 * log10($ratio)}
}

# Bisect between frequencies LOW and HIGH, where [FUNCTION f] - LEVEL changes
# sign, for a fixed number of halvings.
proc nodal::bisect {function level low high {steps 40}} {
    set below [expr {[{*}$function $low] < $level}]
    if {$below == ([{*}$function $high] < $level)} {
        error "bisect: no crossing of $level between $low and $high"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([{*}$function $middle] < $level) == $below} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# the index and value of the least or greatest of VALUES; ties keep the first
proc nodal::pick {values which} {
    if {$which ni {least greatest}} {
        error "pick: \"$which\" is neither least nor greatest"
    }
    if {![llength $values]} {
        error "pick: no values"
    }
    set index 0
    set best [lindex $values 0]
    set i 0
    foreach value $values {
        if {$which eq "greatest" ? $value > $best : $value < $best} {
            set best $value
            set index $i
        }
        incr i
    }
    list $index $best
}

# Passband of the output: the largest gain on a grid of POINTS from LOW to
# HIGH and the -3 dB edges below and above it, each bisected between grid
# points. Both edges must lie inside the grid.
proc nodal::passband {circuit low high {points 201}} {
    set out [dict get $circuit output]
    set step [expr {($high - $low) / ($points - 1)}]
    set grid {}
    set gains {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$low + $i * $step}]
        lappend grid $f
        lappend gains [gain $circuit $f $out]
    }
    lassign [pick $gains greatest] top peak
    set level [expr {$peak / sqrt(2.0)}]

    set first $top
    while {$first > 0 && [lindex $gains $first-1] >= $level} {
        incr first -1
    }
    set last $top
    while {$last < $points - 1 && [lindex $gains $last+1] >= $level} {
        incr last
    }
    if {$first == 0 || $last == $points - 1} {
        error "passband: a -3 dB edge lies outside [format %.4g $low] to [format %.4g $high] Hz"
    }
    set function [list apply {{circuit out f} {nodal::gain $circuit $f $out}} $circuit $out]
    set edge_low [bisect $function $level [lindex $grid $first-1] [lindex $grid $first]]
    set edge_high [bisect $function $level [lindex $grid $last] [lindex $grid $last+1]]
    dict create peak $peak low $edge_low high $edge_high \
        centre [expr {sqrt($edge_low * $edge_high)}]
}

# Where the node-1 voltage returns to its value at the centre. Node 1 peaks
# near each band edge and falls beyond it, and it may ripple about its centre
# value inside the band, so the walk from the centre by STEP (negative for
# the low side) takes COUNT steps, finds the greatest value and bisects the
# first step beyond it at which the voltage falls below its centre value.
proc nodal::return_point {circuit centre step count} {
    set node [dict get $circuit node1]
    set function [list apply {{circuit node f} {nodal::gain $circuit $f $node}} $circuit $node]
    set reference [{*}$function $centre]
    set side [expr {$step < 0 ? "below" : "above"}]
    set grid {}
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        set f [expr {$centre + $i * $step}]
        if {$f <= 0} {
            break
        }
        lappend grid $f
        lappend values [{*}$function $f]
    }
    if {![llength $values]} {
        error "no frequency $side the centre to search"
    }
    lassign [pick $values greatest] top peak
    if {$peak <= $reference} {
        error "node 1 does not rise above its centre value $side the centre"
    }
    for {set i [expr {$top + 1}]} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < $reference} {
            return [bisect $function $reference [lindex $grid $i-1] [lindex $grid $i]]
        }
    }
    error "node 1 does not return to its centre value within [expr {abs($step) * $count}] Hz $side the centre"
}

# Output noise power of each group, integrated by Simpson's rule over
# INTERVALS (even) from LOW to HIGH. One transposed solve a point gives the
# transfer from every source to the output.
proc nodal::noise {circuit low high {intervals 40}} {
    if {$intervals < 2 || $intervals % 2} {
        error "noise: $intervals intervals, Simpson's rule needs an even count of at least 2"
    }
    set size [dict get $circuit size]
    set out [dict get $circuit output]
    set h [expr {($high - $low) / $intervals}]
    set totals {}
    foreach source [dict get $circuit noise] {
        dict set totals [lindex $source 0] 0.0
    }
    for {set i 0} {$i <= $intervals} {incr i} {
        set f [expr {$low + $i * $h}]
        set weight [expr {($i == 0 || $i == $intervals) ? 1 : ($i % 2 ? 4 : 2)}]
        set z [solve $size [transpose [entries $circuit $f]] [unit $size $out]]
        foreach source [dict get $circuit noise] {
            lassign $source group a b density
            set re 0.0
            set im 0.0
            if {$a >= 0} {
                lassign [lindex $z $a] re im
            }
            if {$b >= 0} {
                lassign [lindex $z $b] rb ib
                set re [expr {$re - $rb}]
                set im [expr {$im - $ib}]
            }
            dict set totals $group [expr {[dict get $totals $group]
                + $weight * $density * ($re * $re + $im * $im)}]
        }
    }
    dict map {group total} $totals {
        expr {$total * $h / 3.0}
    }
}
