package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

# The committed gm bench around a stand-in cell whose figures are known by
# hand, with resistors for the kit's bias diodes, so no model is needed.
# The stand-in's B-sources pass Newton's test after one iteration at the
# default reltol, which leaves its IM3 about 1.5% low at the bench's 2 ns
# steps. The deck therefore tightens reltol, and a large trtol keeps the
# steps at their limit, as they are with the cell.
proc bench_deck {{settings {}} {params {}}} {
    if {$params eq ""} {
        set params [file join $::cases gm_bench.param]
    }
    set values [dict merge {cubic 0.01 third 8.3333e-6 spur 0 spur_hz 10meg} $settings]
    set handle [open [file join $::root benches/gm.sp]]
    set lines [split [read $handle] \n]
    close $handle

    set assignments {}
    dict for {name value} $values {
        lappend assignments $name=$value
    }
    set out [list [lindex $lines 0] ".param vdd=3.3 $assignments" \
        ".options reltol=1e-7 trtol=1e6" \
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
            lappend out [string map [list {$ROOT/build/params/bpf.param} $params] $line]
        }
    }
    join $out \n
}

# the committed parameters with the line of one name replaced, or dropped
proc param_file {name line} {
    set handle [open [file join $::cases gm_bench.param]]
    set kept {}
    foreach old [split [string trim [read $handle]] \n] {
        if {![string match ".param $name=*" $old]} {
            lappend kept $old
        }
    }
    close $handle
    if {$line ne ""} {
        lappend kept $line
    }
    makeFile [join $kept \n] gm_bench_edited.param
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

set plain [figures [bench_deck]]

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
    set figures [figures [bench_deck {cubic -0.01}]]
    list [near $figures cm_swing_rise_v 1.1110 0.003] [near $figures cm_swing_fall_v 0.9018 0.003] \
        [near $figures cm_swing_limit_v 0.9018 0.003]
} -result {ok ok ok}

# with cubic -0.02 the error peaks at 48 mV near +1.67 V and reaches 50 mV at -0.8468 V
test gm-2.3 {no limit is printed when the common mode never reaches the limit on one side} -body {
    set figures [figures [bench_deck {cubic -0.02}]]
    list [dict exists $figures cm_swing_rise_v] [near $figures cm_swing_fall_v 0.8468 0.003] \
        [dict exists $figures cm_swing_limit_v]
} -result {0 ok 0}

test gm-3.1 {input common-mode sweep} -body {
    list [near $plain gm_us_in500 99.980 0.01] [near $plain gm_us_in2800 99.980 0.01]
} -result {ok ok}

# third = 8.3333e-6 A/V^3 against g1 = 100 uS puts the IIP3 at
# sqrt(4/3 g1 / g3) = 4 V peak a tone, 9.031 dBV rms. The cubic also lifts
# the fundamentals by 9/4 g3 A^3, which adds 0.004 dB at 50 mV and 0.010 dB
# at 100 mV a tone.
test gm-4.1 {IIP3 at both levels} -body {
    list [near $plain iip3_low_dbv 9.031 0.1] [near $plain iip3_high_dbv 9.031 0.1]
} -result {ok ok}

test gm-4.2 {IM3 grows three times as fast as the tones} -body {
    near $plain im3_slope 3.0 0.05
} -result ok

test gm-4.3 {the figure is the lower level's, with its margin over the design value} -body {
    list [expr {[dict get $plain iip3_dbv] == [dict get $plain iip3_low_dbv]}] \
        [near $plain iip3_margin_db [expr {[dict get $plain iip3_low_dbv] - 8.4}] 1e-4]
} -result {1 ok}

test gm-4.4 {the margin follows the design value} -body {
    set figures [figures [bench_deck {} [param_file gm_cell_iip3_dbv ".param gm_cell_iip3_dbv=12.0"]]]
    near $figures iip3_margin_db [expr {[dict get $figures iip3_low_dbv] - 12.0}] 1e-4
} -result ok

test gm-4.5 {a linear cell gives no IIP3} -body {
    set figures [figures [bench_deck {third 0}]]
    list [near $figures gm_us 99.980 0.01] [dict exists $figures iip3_low_dbv] \
        [dict exists $figures iip3_high_dbv] [dict exists $figures im3_slope] \
        [dict exists $figures iip3_dbv] [dict exists $figures iip3_margin_db]
} -result {ok 0 0 0 0 0}

# IM3 at 50 mV a tone reads 7.79e-10 A, so a 10 MHz current of 7.79e-12 A
# between the outputs stands at the limit of 40 dB below it
test gm-4.6 {IM3 just over 40 dB above the 10 MHz bin} -body {
    set figures [figures [bench_deck {spur 7.7e-12}]]
    list [near $figures iip3_low_dbv 9.031 0.1] [near $figures iip3_margin_db \
        [expr {[dict get $figures iip3_low_dbv] - 8.4}] 1e-4]
} -result {ok ok}

test gm-4.7 {IM3 just under 40 dB above the 10 MHz bin} -body {
    set figures [figures [bench_deck {spur 7.9e-12}]]
    list [dict exists $figures iip3_low_dbv] [near $figures iip3_high_dbv 9.031 0.1] \
        [dict exists $figures im3_slope] [dict exists $figures iip3_dbv] \
        [dict exists $figures iip3_margin_db]
} -result {0 ok 0 0 0}

# With no 10 MHz current the floor is 1e-7 of the fundamentals, and IM3
# reaches 1e-5 of them at 50 mV a tone for g3 = 5.336e-7 A/V^3. The hand
# IIP3 for g3 = 5.4e-7 is sqrt(4/3 g1 / g3) = 15.71 V peak, 20.915 dBV rms.
test gm-4.8 {IM3 just over 40 dB above the resolution} -body {
    set figures [figures [bench_deck {third 5.4e-7}]]
    list [near $figures iip3_low_dbv 20.915 0.1] [near $figures im3_slope 3.0 0.05]
} -result {ok ok}

test gm-4.9 {IM3 just under 40 dB above the resolution} -body {
    set figures [figures [bench_deck {third 5.27e-7}]]
    list [dict exists $figures iip3_low_dbv] [dict exists $figures iip3_high_dbv] \
        [dict exists $figures iip3_margin_db]
} -result {0 1 0}

# A current at 9.4 MHz as large as the IM3 product there, and nearly in phase
# with it, doubles that product alone. P3 then rises by 3.01 dB and the IIP3
# at 50 mV a tone falls by half of that from 9.035 dBV.
test gm-4.10 {P3 is the mean of the two products} -body {
    set figures [figures [bench_deck {spur 7.808e-10 spur_hz 9.4meg}]]
    near $figures iip3_low_dbv 7.530 0.02
} -result ok

test gm-4.11 {no margin without a design value} -body {
    set figures [figures [bench_deck {} [param_file gm_cell_iip3_dbv ""]]]
    dict exists $figures iip3_margin_db
} -result 0

test gm-4.12 {no margin with a design value that is not a number} -body {
    set figures [figures [bench_deck {} [param_file gm_cell_iip3_dbv ".param gm_cell_iip3_dbv=abc"]]]
    dict exists $figures iip3_margin_db
} -result 0

# 20 kohm in series with inp and the 1 kohm of the pole carry the signal's
# own transfer, and the 500 kohm of each output (1 Mohm across the pair)
# is referred through Gm = 100 uS and the pole's 0.9998 as 100.04 ohm.
# 4kT (21100.04 ohm) at 27 C is 18.702 nV/rtHz.
test gm-5.1 {input-referred noise} -body {
    near $plain vn_nv 18.702 0.187
} -result ok

cleanupTests
