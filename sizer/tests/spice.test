package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer nodal.tcl]
source [file join $root sizer filter.tcl]

# A second simulation of the nodal model: the same ideal circuit as an
# ngspice deck, with the cells' noise brought in through 1 ohm resistors
# (4kT V^2/Hz each) and voltage-controlled current sources.
proc net {node} {
    expr {$node < 0 ? 0 : "n$node"}
}

proc deck {circuit out frequencies low high} {
    set lines [list "nodal model of the filter, ideal elements" ".temp 27" \
        "V1 vin 0 dc 0 ac 1"]
    set k 0
    foreach element [dict get $circuit conductances] {
        lassign $element a b g
        lappend lines "R[incr k] [net $a] [net $b] [expr {1.0 / $g}]"
    }
    foreach element [dict get $circuit capacitances] {
        lassign $element a b c
        lappend lines "C[incr k] [net $a] [net $b] $c"
    }
    foreach element [dict get $circuit transconductors] {
        lassign $element a b gm
        lappend lines "G[incr k] 0 [net $a] [net $b] 0 $gm"
    }
    lassign [dict get $circuit input] a gain
    lappend lines "G[incr k] 0 [net $a] vin 0 $gain"
    set four_kt [expr {4.0 * $nodal::boltzmann * 300.15}]
    foreach source [dict get $circuit noise] {
        lassign $source group a b density
        # the divider strings are resistors already
        if {$group eq "dividers"} {
            continue
        }
        incr k
        lappend lines "Rx$k x$k 0 1" "Gx$k [net $b] [net $a] x$k 0 [expr {sqrt($density / $four_kt)}]"
    }
    # onoise_total fits a power law between points and reads about 0.6 dB
    # low on a linear sweep, so the spectrum itself is printed and summed here
    lappend lines ".control" "set num_threads=1" "set width=200" \
        "noise v([net $out]) V1 lin 401 $low $high" "setplot previous" "print onoise_spectrum"
    foreach f $frequencies {
        lappend lines "ac lin 1 $f $f" "let out = mag(v([net $out]))" \
            "let first = mag(v([net [dict get $circuit node1]]))" "echo point $f \$&out \$&first"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc run_deck {text} {
    set path [makeFile $text filter.cir]
    set output [exec ngspice -b $path 2>@1]
    set points {}
    set spectrum {}
    foreach line [split $output \n] {
        if {[regexp {^point (\S+) (\S+) (\S+)$} $line -> f out node1]} {
            dict set points $f [list $out $node1]
        } elseif {[regexp {^[0-9]+\t(\S+)\t(\S+)\t?$} $line -> f density]} {
            lappend spectrum $f $density
        }
    }
    if {![dict size $points] || [llength $spectrum] != 802} {
        error "ngspice printed [dict size $points] points and [expr {[llength $spectrum] / 2}] noise points:\n$output"
    }

    # trapezoids over the 401 points
    set power 0.0
    foreach {f1 v1} [lrange $spectrum 0 end-2] {f2 v2} [lrange $spectrum 2 end] {
        set power [expr {$power + 0.5 * ($f2 - $f1) * ($v1 * $v1 + $v2 * $v2)}]
    }
    list $points $power
}

set pi 3.14159265358979323846
set coupling [filter::coupling [filter::prototype 4] 10.0]
set c0 [expr {100e-6 / (2 * $pi * 10e6)}]
set caps [filter::node_caps $c0 [dict get $coupling k]]
set termination [filter::termination [dict get $coupling qe_first] 0.2 100e-6]
set ratio [expr {2.0 / [dict get $coupling qe_first]}]
set circuit [filter::circuit [dict create n 4 gm 100e-6 nef 1.1 temp_k 300.15 c0 $c0 \
    nodes [dict get $caps nodes] couple [dict get $caps couple] termination $termination \
    in_ratio $ratio in_thevenin [expr {$ratio * (1 - $ratio) / [dict get $termination string]}]]]
set out [dict get $circuit output]
set band [nodal::passband $circuit 8e6 12e6 201]
set centre [dict get $band centre]
set fzh [nodal::return_point $circuit $centre 4e4 200]
set fzl [nodal::return_point $circuit $centre -4e4 200]
set low [expr {$centre - 0.5e6}]
set high [expr {$centre + 0.5e6}]
set frequencies [list $centre [dict get $band low] [dict get $band high] 7e6 13e6 $fzl $fzh]
lassign [run_deck [deck $circuit $out $frequencies $low $high]] points spice_power

proc spice {f which} {
    lindex [dict get $::points $f] [expr {$which eq "out" ? 0 : 1}]
}

test spice-1.1 {gain at the centre} -body {
    expr {abs([nodal::db [spice $centre out]] - [nodal::db [nodal::gain $circuit $centre $out]]) < 1e-3}
} -result 1

test spice-1.2 {both edges 3 dB down in ngspice} -body {
    list [format %.3f [nodal::db [spice [dict get $band low] out]]] [format %.3f [nodal::db [spice [dict get $band high] out]]]
} -result {-3.010 -3.010}

test spice-1.3 {attenuation 3 MHz either side, the low side steeper} -body {
    set model_low [nodal::gain $circuit 7e6 $out]
    set model_high [nodal::gain $circuit 13e6 $out]
    list [expr {abs([nodal::db [spice 7e6 out]] - [nodal::db $model_low]) < 1e-3}] \
        [expr {abs([nodal::db [spice 13e6 out]] - [nodal::db $model_high]) < 1e-3}] \
        [expr {[spice 7e6 out] < [spice 13e6 out]}]
} -result {1 1 1}

test spice-1.4 {node 1 at fZL and fZH equals node 1 at the centre} -body {
    set reference [spice $centre node1]
    list [expr {abs([nodal::db [spice $fzl node1]] - [nodal::db $reference]) < 1e-3}] \
        [expr {abs([nodal::db [spice $fzh node1]] - [nodal::db $reference]) < 1e-3}]
} -result {1 1}

# trapezoids on 401 points against Simpson's rule on 41
test spice-1.5 {output noise in 1 MHz at the centre} -body {
    set model 0.0
    dict for {group power} [nodal::noise $circuit $low $high 40] {
        set model [expr {$model + $power}]
    }
    expr {abs(10 * log10($spice_power / $model)) < 0.01}
} -result 1

cleanupTests
