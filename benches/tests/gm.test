package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

# The committed gm bench around a stand-in cell whose figures are known by
# hand, with resistors for the kit's bias diodes, so no model is needed.
proc bench_deck {cubic {deck benches/gm.sp}} {
    set handle [open [file join $::root $deck]]
    set lines [split [read $handle] \n]
    close $handle

    set out [list [lindex $lines 0] ".param vdd=3.3 cubic=$cubic" \
        ".include [file join $::cases gm_standin.sp]"]
    set inside 0
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase ".subckt gm_cell *" $line]} {
            set inside 1
        } elseif {$inside} {
            if {[string match -nocase ".ends*" $line]} {
                set inside 0
            }
        } elseif {[regexp {^XMB(\S*) (\S+) } $line -> suffix node]} {
            lappend out "RMB$suffix $node 0 100k"
        } else {
            lappend out [string map [list {$ROOT/build/params/bpf.param} \
                [file join $::cases gm_bench.param]] $line]
        }
    }
    join $out \n
}

proc figures {text} {
    set path [makeFile $text gm_bench.cir]
    catch {exec ngspice -b $path 2>@1} output
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$name = $value, not $expected"}
}

set plain [figures [bench_deck 0.01]]

test gm-1.1 {Gm behind a 500 MHz pole} -body {
    list [near $plain gm_us 99.980 0.01] [near $plain gm_phase_deg -1.1458 0.002] \
        [near $plain gm_err_pct -0.020 0.01]
} -result {ok ok ok}

# the lead of 1 / (Gm Rdiff) = 0.01 less the input pole's lag of 0.02
test gm-1.2 {integrator phase error, positive for a lead} -body {
    near $plain phase_error_deg -0.5728 0.002
} -result ok

test gm-1.3 {differential output resistance is twice one side} -body {
    near $plain rout_diff_kohm 1000.0 0.5
} -result ok

# 1 / (1 / 500 kohm + 200 uS) per output
test gm-1.4 {common-mode output resistance per output} -body {
    near $plain rout_cm_kohm 4.9505 0.005
} -result ok

test gm-1.5 {operating point} -body {
    list [near $plain cm_error_mv 2.0 0.01] [near $plain idd_ua 180.0 0.01] \
        [near $plain tail_v 0.0 1e-6]
} -result {ok ok ok}

# 0.002 + 0.05 vd^2 + cubic vd^3 = 0.05 at vd = 0.9018 and -1.1110 for cubic 0.01
test gm-2.1 {swing limit on the rising side} -body {
    list [near $plain cm_swing_rise_v 0.9018 0.003] [near $plain cm_swing_fall_v 1.1110 0.003] \
        [near $plain cm_swing_limit_v 0.9018 0.003]
} -result {ok ok ok}

test gm-2.2 {swing limit on the falling side} -body {
    set figures [figures [bench_deck -0.01]]
    list [near $figures cm_swing_rise_v 1.1110 0.003] [near $figures cm_swing_fall_v 0.9018 0.003] \
        [near $figures cm_swing_limit_v 0.9018 0.003]
} -result {ok ok ok}

# with cubic -0.02 the error peaks at 48 mV near +1.67 V and reaches 50 mV at -0.8468 V
test gm-2.3 {no limit is printed when the common mode never reaches the limit on one side} -body {
    set figures [figures [bench_deck -0.02]]
    list [dict exists $figures cm_swing_rise_v] [near $figures cm_swing_fall_v 0.8468 0.003] \
        [dict exists $figures cm_swing_limit_v]
} -result {0 ok 0}

test gm-3.1 {input common-mode sweep} -body {
    list [near $plain gm_us_in500 99.980 0.01] [near $plain gm_us_in2800 99.980 0.01]
} -result {ok ok}

cleanupTests
