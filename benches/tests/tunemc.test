package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] codes.tcl]

set weights {0.83 1.66 3.32 6.64 13.28 26.56 53.53}
set plain [additive 60.0 $weights]

test tunemc-1.1 {every code of an additive cell from ten} -body {
    set figures [figures [bench_deck $plain {} {} tunemc]]
    lassign [steps $plain] largest least
    list [near $figures gm_code_min_us 60.0 1e-3] [near $figures gm_code_max_us [lindex $plain 127] 1e-3] \
        [near $figures gm_top_us [lindex $plain 127] 1e-3] [near $figures superposition_pct 0.0 1e-4] \
        [near $figures gm_step_max_pct $largest 1e-4] [near $figures gm_step_min_pct $least 1e-4]
} -result {ok ok ok ok ok ok}

# Bit 2 of 3.48984 uS against bits 0 and 1 of 2.49 uS: the code 3 to 4 goes
# from 62.49 to 63.48984 uS, a step of 1.6%.
test tunemc-1.2 {one step of 1.6%} -body {
    set figures [figures [bench_deck [additive 60.0 [lreplace $weights 2 2 3.48984]] {} {} tunemc]]
    near $figures gm_step_max_pct 1.6 1e-4
} -result ok

# Bit 6 0.1 uS short of bits 0 to 5 (52.29 uS): the code 63 to 64 goes from
# 112.29 to 112.19 uS, a step of -0.0890551%.
test tunemc-1.3 {one step going backwards} -body {
    set figures [figures [bench_deck [additive 60.0 [lreplace $weights 6 6 52.19]] {} {} tunemc]]
    near $figures gm_step_min_pct -0.0890551 1e-4
} -result ok

# the top code read 1 uS above the sum of its bits: 100 (165.82 / 166.82 - 1)
test tunemc-1.4 {a cell whose bits do not add} -body {
    set values [lreplace $plain 127 127 [expr {[lindex $plain 127] + 1.0}]]
    set figures [figures [bench_deck $values {} {} tunemc]]
    list [near $figures gm_top_us 166.82 1e-3] [near $figures gm_code_max_us 165.82 1e-3] \
        [near $figures superposition_pct -0.599449 1e-4]
} -result {ok ok ok}

test tunemc-1.5 {a code of one bit without Gm gives no steps} -body {
    set values [lreplace $plain 16 16 {}]
    set figures [figures [bench_deck $values {} {} tunemc]]
    list [dict exists $figures gm_step_max_pct] [dict exists $figures gm_step_min_pct]
} -result {0 0}

# code 63 read 0.08% low against its build, beside the top code 0.05% high,
# and the other way round: the error of larger size is printed
test tunemc-1.6 {the larger superposition error of codes 63 and 127, in both orders} -body {
    set built63 [lindex $plain 63]
    set built127 [lindex $plain 127]
    set values [lreplace $plain 63 63 [expr {$built63 / (1.0 - 0.0008)}]]
    set values [lreplace $values 127 127 [expr {$built127 / (1.0 + 0.0005)}]]
    set first [figures [bench_deck $values {} {} tunemc]]
    set values [lreplace $plain 63 63 [expr {$built63 / (1.0 + 0.0005)}]]
    set values [lreplace $values 127 127 [expr {$built127 / (1.0 - 0.0008)}]]
    set second [figures [bench_deck $values {} {} tunemc]]
    list [near $first superposition_pct -0.08 1e-5] [near $second superposition_pct -0.08 1e-5]
} -result {ok ok}

cleanupTests
