package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] codes.tcl]

# the committed parameters of the stand-ins with the line of one name dropped
proc param_file {name} {
    set handle [open [file join $::cases codes_bench.param]]
    set kept {}
    foreach line [split [string trim [read $handle]] \n] {
        if {![string match ".param $name=*" $line]} {
            lappend kept $line
        }
    }
    close $handle
    makeFile [join $kept \n] codes_bench_edited.param
}

# the rows of signoff/bpf.toml and its limits on the tune bench's figures
# that fail, or whose figure is missing
proc failed_rows {figures} {
    bench_failed_rows tune $figures
}

# first + step * code for the 128 codes, with lift added to each code
# from the code from on
proc ramp {first step {from 128} {lift 0}} {
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        lappend values [expr {$first + $step * $code + ($code >= $from ? $lift : 0)}]
    }
    return $values
}

set plain [figures [bench_deck [ramp 68 0.6]]]

# steps of 0.6 uS, 0.8824% of 68 uS at code 0 and 0.4178% of 143.6 uS at 126
test tune-1.1 {a list that passes} -body {
    list [near $plain gm_code_min_us 68.0 1e-4] [near $plain gm_code_max_us 144.2 1e-4] \
        [near $plain gm_step_max_pct 0.882353 1e-5] [near $plain gm_step_min_pct 0.417827 1e-5] \
        [failed_rows $plain]
} -result {ok ok ok ok {}}

# The bench measures ten codes and builds the others, so the cases below
# are lists whose bits add (as the ramp does), with one bit changed: bits
# 0 to 6 of the ramp weigh 0.6, 1.2, 2.4, 4.8, 9.6, 19.2 and 38.4 uS.
set ramp_weights {0.6 1.2 2.4 4.8 9.6 19.2 38.4}

# bit 2 of 2.9168 uS: code 3 to 4 goes from 69.8 to 70.9168 uS, 1.6%
test tune-1.2 {one step of 1.6% among the low codes} -body {
    set values [additive 68 [lreplace $ramp_weights 2 2 2.9168]]
    set figures [figures [bench_deck $values]]
    list [near $figures gm_step_max_pct 1.6 1e-5] [near $figures gm_step_min_pct [lindex [steps $values] 1] 1e-5] \
        [failed_rows $figures]
} -result {ok ok gm_step}

# bit 6 of 39.4928 uS: code 63 to 64 goes from 105.8 to 107.4928 uS, 1.6%
test tune-1.3 {one step of 1.6% among the high codes} -body {
    set figures [figures [bench_deck [additive 68 [lreplace $ramp_weights 6 6 39.4928]]]]
    list [near $figures gm_step_max_pct 1.6 1e-5] [failed_rows $figures]
} -result {ok gm_step}

# bit 2 of 1.6604 uS: code 3 to 4 goes from 69.8 to 69.6604 uS, -0.2%, and
# code 7 to 8 from 71.4604 to 72.8 uS, 1.8746%
test tune-1.4 {one step backwards among the low codes} -body {
    set figures [figures [bench_deck [additive 68 [lreplace $ramp_weights 2 2 1.6604]]]]
    list [near $figures gm_step_min_pct -0.2 1e-5] [near $figures gm_step_max_pct 1.874605 1e-5] \
        [failed_rows $figures]
} -result {ok ok {gm_monotonic gm_step}}

# bit 6 of 37.5884 uS: code 63 to 64 goes from 105.8 to 105.5884 uS, -0.2%
test tune-1.5 {one step backwards among the high codes} -body {
    set figures [figures [bench_deck [additive 68 [lreplace $ramp_weights 6 6 37.5884]]]]
    list [near $figures gm_step_min_pct -0.2 1e-5] [near $figures gm_code_max_us 143.3884 1e-4] \
        [failed_rows $figures]
} -result {ok ok gm_monotonic}

# code 16 reads 0, so every code with bit 4 is built 77.6 uS short
test tune-1.6 {a missing value at a measured code gives no step and fails} -body {
    set figures [figures [bench_deck [lreplace [ramp 68 0.6] 16 16 {}]]]
    list [near $figures gm_code_min_us 68.0 1e-4] [dict exists $figures gm_step_max_pct] \
        [dict exists $figures gm_step_min_pct] [failed_rows $figures]
} -result {ok 0 0 {gm_monotonic gm_step superposition}}

test tune-1.7 {a list one short leaves code 127 without Gm, and fails} -body {
    set figures [figures [bench_deck [lrange [ramp 68 0.6] 0 126]]]
    list [near $figures gm_code_max_us 0 1e-6] [dict exists $figures superposition_pct] \
        [failed_rows $figures]
} -result {ok 0 {gm_code_max superposition}}

# A code that is measured apart from its build: 100 (built / measured - 1)
# just past 0.1% on either side, at code 127 (built 144.2 uS) and at code
# 63 (built 105.8 uS), and just inside.
proc measured_at {code built error} {
    lreplace [ramp 68 0.6] $code $code [expr {$built / (1.0 + $error / 100.0)}]
}

test tune-1.8 {superposition error just past its limit at code 127, either side} -body {
    set above [figures [bench_deck [measured_at 127 144.2 0.101]]]
    set below [figures [bench_deck [measured_at 127 144.2 -0.101]]]
    set inside [figures [bench_deck [measured_at 127 144.2 0.099]]]
    list [near $above superposition_pct 0.101 1e-5] [failed_rows $above] \
        [near $below superposition_pct -0.101 1e-5] [failed_rows $below] \
        [near $inside superposition_pct 0.099 1e-5] [failed_rows $inside]
} -result {ok superposition ok superposition ok {}}

test tune-1.9 {superposition error just past its limit at code 63, either side} -body {
    set above [figures [bench_deck [measured_at 63 105.8 0.101]]]
    set below [figures [bench_deck [measured_at 63 105.8 -0.101]]]
    list [near $above superposition_pct 0.101 1e-5] [failed_rows $above] \
        [near $below superposition_pct -0.101 1e-5] [failed_rows $below]
} -result {ok superposition ok superposition}

# the error of larger size is printed, whichever code holds it
test tune-1.10 {the larger superposition error of codes 63 and 127, in both orders} -body {
    set values [lreplace [measured_at 127 144.2 0.05] 63 63 [expr {105.8 / (1.0 - 0.0008)}]]
    set first [figures [bench_deck $values]]
    set values [lreplace [measured_at 127 144.2 -0.08] 63 63 [expr {105.8 / (1.0 + 0.0005)}]]
    set second [figures [bench_deck $values]]
    list [near $first superposition_pct -0.08 1e-5] [near $second superposition_pct -0.08 1e-5]
} -result {ok ok}

test tune-2.1 {Gm at code 0 just over its limit} -body {
    set figures [figures [bench_deck [ramp 69.1 0.6]]]
    list [near $figures gm_code_min_us 69.1 1e-4] [failed_rows $figures]
} -result {ok gm_code_min}

test tune-2.2 {Gm at code 127 just under its limit} -body {
    set figures [figures [bench_deck [ramp 66.7 0.6]]]
    list [near $figures gm_code_max_us 142.9 1e-4] [failed_rows $figures]
} -result {ok gm_code_max}

test tune-3.1 {common-mode error at the tuning code where it is largest, code 0} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {cm_offset 0.03 cm_slope -0.0001}]]
    list [near $figures cm_error_code_mv 30.0 1e-4] [near $figures cm_superposition_mv 0.0 1e-6]
} -result {ok ok}

test tune-3.2 {common-mode error at the tuning code where it is largest, code 127} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {cm_offset -0.002 cm_slope 0.0002}]]
    near $figures cm_error_code_mv 23.4 1e-4
} -result ok

test tune-3.3 {common-mode error just over its limit, either side of vcm} -body {
    set above [figures [bench_deck [ramp 68 0.6] {cm_offset 0.0505}]]
    set below [figures [bench_deck [ramp 68 0.6] {cm_offset -0.0505}]]
    list [near $above cm_error_code_mv 50.5 1e-4] [failed_rows $above] \
        [near $below cm_error_code_mv 50.5 1e-4] [failed_rows $below]
} -result {ok cm_error_code ok cm_error_code}

# 1 Mohm across the outputs, in parallel with 127 nS at code 127
test tune-4.1 {differential output resistance at both ends of the codes} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {gout_code 1e-9}]]
    list [near $plain rout_code_min_kohm 1000.0 0.5] [near $plain rout_code_max_kohm 1000.0 0.5] \
        [near $figures rout_code_min_kohm 1000.0 0.5] [near $figures rout_code_max_kohm 887.311 0.5]
} -result {ok ok ok ok}

test tune-5.1 {no figure without the design trim code} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {} [param_file gm_cell_qtrim_code]]]
    list [dict size $figures] [failed_rows $figures]
} -result {0 {cm_error_code gm_code_max gm_code_min gm_monotonic gm_step superposition}}

cleanupTests
