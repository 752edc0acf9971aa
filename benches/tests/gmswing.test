source [file join [file dirname [file normalize [info script]]] standin.tcl]

set plain [figures [bench_deck gmswing]]

# 0.002 + 0.05 vd^2 + cubic vd^3 = 0.05 at vd = 0.9018 and -1.1110 for cubic 0.01
test gmswing-1.1 {swing limit on the rising side} -body {
    list [near $plain cm_swing_rise_v 0.9018 0.003] [near $plain cm_swing_fall_v 1.1110 0.003] \
        [near $plain cm_swing_limit_v 0.9018 0.003]
} -result {ok ok ok}

test gmswing-1.2 {swing limit on the falling side} -body {
    set figures [figures [bench_deck gmswing {cubic -0.01}]]
    list [near $figures cm_swing_rise_v 1.1110 0.003] [near $figures cm_swing_fall_v 0.9018 0.003] \
        [near $figures cm_swing_limit_v 0.9018 0.003]
} -result {ok ok ok}

# with cubic -0.02 the error peaks at 48 mV near +1.67 V and reaches 50 mV at -0.8468 V
test gmswing-1.3 {no limit is printed when the common mode never reaches the limit on one side} -body {
    set figures [figures [bench_deck gmswing {cubic -0.02}]]
    list [dict exists $figures cm_swing_rise_v] [near $figures cm_swing_fall_v 0.8468 0.003] \
        [dict exists $figures cm_swing_limit_v]
} -result {0 ok 0}

# the crossing at 0.9018 V lies just past the 0.9 V step of the first
# sweep; with cubic 0.03125 the error reaches 50 mV at 0.8 V exactly,
# 0.002 + 0.05 x 0.64 + 0.03125 x 0.512 = 0.05
test gmswing-1.4 {a crossing on a step of the first sweep} -body {
    set figures [figures [bench_deck gmswing {cubic 0.03125}]]
    list [near $figures cm_swing_rise_v 0.8 0.003] [dict exists $figures cm_swing_limit_v]
} -result {ok 1}

cleanupTests
