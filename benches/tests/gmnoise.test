source [file join [file dirname [file normalize [info script]]] standin.tcl]

set plain [figures [bench_deck gmnoise]]

# 20 kohm in series with inp and the 1 kohm of the pole carry the signal's
# own transfer, and the 500 kohm of each output (1 Mohm across the pair)
# is referred through Gm = 100 uS and the pole's 0.9998 as 100.04 ohm.
# 4kT (21100.04 ohm) at 27 C is 18.702 nV/rtHz.
test gmnoise-1.1 {input-referred noise} -body {
    near $plain vn_nv 18.702 0.187
} -result ok

test gmnoise-1.2 {the noise analysis runs on Sparse, as KLU has none} -body {
    regexp -line {^option sparse$} [bench_deck gmnoise]
} -result 1

test gmnoise-1.3 {a missing design code gives no figure} -body {
    dict size [figures [bench_deck gmnoise {} [param_file gm_cell_tune_code ""]]]
} -result 0

cleanupTests
