source [file join [file dirname [file normalize [info script]]] standin.tcl]

set plain [figures [bench_deck gm]]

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

# 180 uA, 0.1 uA for each of the 49 steps of the tuning code, and vqa of
# 0.16 V and vqb of 0.15 V from trim code 16
test gm-1.5 {operating point} -body {
    list [near $plain cm_error_mv 2.0 0.01] [near $plain idd_ua 185.075 0.01] \
        [near $plain tail_v 0.0 1e-6] [near $plain vcm_v 1.74706 1e-4]
} -result {ok ok ok ok}

test gm-1.6 {the common mode is held to the bias cell's vcm at another supply} -body {
    set figures [figures [bench_deck gm {vdd 3.0}]]
    list [near $figures vcm_v 1.58824 1e-4] [near $figures cm_error_mv 2.0 0.01]
} -result {ok ok}

# one bit at a time: 180 uA, 0.1 uA a step of the tuning code, and from the
# trim code q, vqa = 10 mV q and vqb = 10 mV (31 - q) for 180.031 + 0.009 q uA
test gm-1.7 {each bit of both codes reaches the cells} -body {
    set result {}
    foreach tune {1 2 4 8 16 32 64} {
        set figures [figures [bench_deck gm {} [code_file $tune 0]]]
        lappend result [near $figures idd_ua [expr {180.031 + 0.1 * $tune}] 0.002]
    }
    foreach qtrim {1 2 4 8 16} {
        set figures [figures [bench_deck gm {} [code_file 0 $qtrim]]]
        lappend result [near $figures idd_ua [expr {180.031 + 0.009 * $qtrim}] 0.002]
    }
    lsort -unique $result
} -result ok

test gm-1.8 {the highest codes} -body {
    set figures [figures [bench_deck gm {} [code_file 127 31]]]
    near $figures idd_ua 193.01 0.01
} -result ok

test gm-1.9 {the lowest codes} -body {
    set figures [figures [bench_deck gm {} [code_file 0 0]]]
    near $figures idd_ua 180.031 0.01
} -result ok

test gm-1.10 {a tuning code just past either end stops the run with no figure} -body {
    set result {}
    foreach tune {128 -1 48.5} {
        set deck [bench_deck gm {} [code_file $tune 16]]
        lappend result [dict size [figures $deck]] [exit_status $deck]
    }
    set result
} -result {0 1 0 1 0 1}

test gm-1.11 {a trim code just past either end stops the run with no figure} -body {
    set result {}
    foreach qtrim {32 -1 15.5} {
        set deck [bench_deck gm {} [code_file 49 $qtrim]]
        lappend result [dict size [figures $deck]] [exit_status $deck]
    }
    set result
} -result {0 1 0 1 0 1}

test gm-1.12 {a missing or garbled code gives no figure} -body {
    list [dict size [figures [bench_deck gm {} [param_file gm_cell_tune_code ""]]]] \
        [dict size [figures [bench_deck gm {} [param_file gm_cell_qtrim_code ""]]]] \
        [dict size [figures [bench_deck gm {} [param_file gm_cell_tune_code ".param gm_cell_tune_code=abc"]]]]
} -result {0 0 0}

test gm-6.1 {the gm bench runs no transient, no noise analysis and no sweep} -body {
    list [regexp -line {^\s*tran\s} [bench_deck gm]] [regexp -line {^\s*noise\s} [bench_deck gm]] \
        [regexp -line {^\s*dc\s} [bench_deck gm]]
} -result {0 0 0}

cleanupTests
