source [file join [file dirname [file normalize [info script]]] standin.tcl]

set plain [figures [bench_deck gmcm]]

test gmcm-1.4 {Gm error at both ends of the input common-mode range} -body {
    list [near $plain gm_err_cm_low_pct -0.020 0.01] [near $plain gm_err_cm_high_pct -0.020 0.01]
} -result {ok ok}

# 1.4 V and 2.3 V against vcm = 1.74706 V, then against 1.58824 V at 3.0 V
test gmcm-1.5 {the ends are input common modes, not distances from vcm} -body {
    set figures [figures [bench_deck gmcm {cmslope 0.1}]]
    set low [figures [bench_deck gmcm {vdd 3.0 cmslope 0.1}]]
    list [near $figures gm_err_cm_low_pct -3.490 0.01] [near $figures gm_err_cm_high_pct 5.508 0.01] \
        [near $low gm_err_cm_low_pct -1.902 0.01]
} -result {ok ok ok}

# against Gm at vcm: 1 + 0.1 (1.4 - 1.74706) = 0.965294, 1 + 0.1 (2.3 -
# 1.74706) = 1.055294, and at 3.0 V 1 + 0.1 (1.4 - 1.58824) = 0.981176
test gmcm-1.7 {Gm at both ends against Gm at vcm} -body {
    set figures [figures [bench_deck gmcm {cmslope 0.1}]]
    set low [figures [bench_deck gmcm {vdd 3.0 cmslope 0.1}]]
    list [near $figures gm_cm_low_pct -3.4706 0.01] [near $figures gm_cm_high_pct 5.5294 0.01] \
        [near $low gm_cm_low_pct -1.8824 0.01] [near $plain gm_cm_low_pct 0.0 0.001]
} -result {ok ok ok ok}

test gmcm-1.6 {each end follows the design value} -body {
    set figures [figures [bench_deck gmcm {cmslope 0.1} [param_file gm_cell_gm_us ".param gm_cell_gm_us=90.0"]]]
    list [near $figures gm_err_cm_low_pct [expr {100 * (96.510 / 90 - 1)}] 0.012] \
        [near $figures gm_err_cm_high_pct [expr {100 * (105.508 / 90 - 1)}] 0.012]
} -result {ok ok}

test gmcm-2.1 {a missing design code gives no figure} -body {
    dict size [figures [bench_deck gmcm {} [param_file gm_cell_tune_code ""]]]
} -result 0

cleanupTests
