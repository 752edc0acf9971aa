source [file join [file dirname [file normalize [info script]]] standin.tcl]

# the figures of the gmtone deck (the tuning code) and the gmtone0 deck
# (code 0), with the same settings and parameters
proc both_figures {args} {
    dict merge [figures [bench_deck gmtone {*}$args]] [figures [bench_deck gmtone0 {*}$args]]
}

set plain [both_figures]

# third = 8.3333e-6 A/V^3 against g1 = 100 uS puts the IIP3 at
# sqrt(4/3 g1 / g3) = 4 V peak a tone, 9.031 dBV rms. The cubic also lifts
# the fundamentals by 9/4 g3 A^3, which adds 0.004 dB at 50 mV a tone.
test gmtone-1.1 {IIP3 at the tuning code and at code 0} -body {
    list [near $plain iip3_low_dbv 9.031 0.1] [near $plain iip3_code0_dbv 9.031 0.1]
} -result {ok ok}

test gmtone-1.2 {no second tone level and no slope are printed} -body {
    list [dict exists $plain iip3_high_dbv] [dict exists $plain im3_slope]
} -result {0 0}

test gmtone-1.3 {the figure is the cell's at the tuning code, with its margin over the design value} -body {
    list [expr {[dict get $plain iip3_dbv] == [dict get $plain iip3_low_dbv]}] \
        [near $plain iip3_margin_db [expr {[dict get $plain iip3_low_dbv] - 8.4}] 1e-4] \
        [near $plain iip3_code0_margin_db [expr {[dict get $plain iip3_code0_dbv] - 8.4}] 1e-4]
} -result {1 ok ok}

test gmtone-1.4 {both margins follow the design value} -body {
    set figures [both_figures {} [param_file gm_cell_iip3_dbv ".param gm_cell_iip3_dbv=12.0"]]
    list [near $figures iip3_margin_db [expr {[dict get $figures iip3_low_dbv] - 12.0}] 1e-4] \
        [near $figures iip3_code0_margin_db [expr {[dict get $figures iip3_code0_dbv] - 12.0}] 1e-4]
} -result {ok ok}

test gmtone-1.5 {a linear cell gives no IIP3} -body {
    set figures [both_figures {third 0}]
    list [dict exists $figures iip3_low_dbv] [dict exists $figures iip3_code0_dbv] \
        [dict exists $figures iip3_dbv] [dict exists $figures iip3_margin_db] \
        [dict exists $figures iip3_code0_margin_db]
} -result {0 0 0 0 0}

# IM3 at 50 mV a tone reads 7.79e-10 A, so a 10 MHz current of 7.79e-12 A
# between the outputs stands at the limit of 40 dB below it
test gmtone-2.1 {IM3 just over 40 dB above the 10 MHz bin} -body {
    set figures [both_figures {spur 7.7e-12}]
    list [near $figures iip3_low_dbv 9.031 0.1] [near $figures iip3_margin_db \
        [expr {[dict get $figures iip3_low_dbv] - 8.4}] 1e-4] [near $figures iip3_code0_dbv 9.031 0.1]
} -result {ok ok ok}

test gmtone-2.2 {IM3 just under 40 dB above the 10 MHz bin} -body {
    set figures [both_figures {spur 7.9e-12}]
    list [dict exists $figures iip3_low_dbv] [dict exists $figures iip3_dbv] \
        [dict exists $figures iip3_margin_db] [dict exists $figures iip3_code0_dbv] \
        [dict exists $figures iip3_code0_margin_db]
} -result {0 0 0 0 0}

# With no 10 MHz current the floor is 1e-7 of the fundamentals, and IM3
# reaches 1e-5 of them at 50 mV a tone for g3 = 5.336e-7 A/V^3. The hand
# IIP3 for g3 = 5.4e-7 is sqrt(4/3 g1 / g3) = 15.71 V peak, 20.915 dBV rms.
test gmtone-2.3 {IM3 just over 40 dB above the resolution} -body {
    set figures [both_figures {third 5.4e-7}]
    list [near $figures iip3_low_dbv 20.915 0.1] [near $figures iip3_code0_dbv 20.915 0.1]
} -result {ok ok}

test gmtone-2.4 {IM3 just under 40 dB above the resolution} -body {
    set figures [both_figures {third 5.27e-7}]
    list [dict exists $figures iip3_low_dbv] [dict exists $figures iip3_margin_db] \
        [dict exists $figures iip3_code0_dbv] [dict exists $figures iip3_code0_margin_db]
} -result {0 0 0 0}

# A current at 9.4 MHz as large as the IM3 product there, and nearly in phase
# with it, doubles that product alone. P3 then rises by 3.01 dB and the IIP3
# at 50 mV a tone falls by half of that from 9.035 dBV.
test gmtone-2.5 {P3 is the mean of the two products} -body {
    set figures [both_figures {spur 7.808e-10 spur_hz 9.4meg}]
    list [near $figures iip3_low_dbv 7.530 0.02] [near $figures iip3_code0_dbv 7.530 0.02]
} -result {ok ok}

# The stand-in's cubic term is third + third_code times the tuning code. At
# code 49 a third_code of 5.102e-7 makes it four times 8.3333e-6 and takes
# 6.02 dB off the IIP3; a negative one gives the code-0 cell the larger term.
test gmtone-3.1 {the code-0 cell is the only one at code 0, when it is the more linear} -body {
    set figures [both_figures {third_code 5.102e-7}]
    list [near $figures iip3_low_dbv 3.010 0.1] [near $figures iip3_code0_dbv 9.031 0.1] \
        [near $figures iip3_code0_margin_db [expr {[dict get $figures iip3_code0_dbv] - 8.4}] 1e-4]
} -result {ok ok ok}

test gmtone-3.2 {the code-0 cell is the only one at code 0, when it is the less linear} -body {
    set figures [both_figures {third 3.3333e-5 third_code -5.102e-7}]
    list [near $figures iip3_low_dbv 9.031 0.1] [near $figures iip3_code0_dbv 3.010 0.1] \
        [near $figures iip3_code0_margin_db [expr {[dict get $figures iip3_code0_dbv] - 8.4}] 1e-4] \
        [near $figures iip3_margin_db [expr {[dict get $figures iip3_low_dbv] - 8.4}] 1e-4]
} -result {ok ok ok ok}

# code 0 at 5.27e-7 A/V^3, just under the resolution, beside code 49 at
# 5.27e-7 + 49 x 1.6e-7 = 8.367e-6 A/V^3
test gmtone-3.3 {no code-0 figure when its IM3 alone is under the resolution} -body {
    set figures [both_figures {third 5.27e-7 third_code 1.6e-7}]
    list [near $figures iip3_low_dbv 9.013 0.1] [dict exists $figures iip3_margin_db] \
        [dict exists $figures iip3_code0_dbv] [dict exists $figures iip3_code0_margin_db]
} -result {ok 1 0 0}

test gmtone-4.1 {no margin without a design value} -body {
    set figures [both_figures {} [param_file gm_cell_iip3_dbv ""]]
    list [dict exists $figures iip3_margin_db] [dict exists $figures iip3_code0_margin_db]
} -result {0 0}

test gmtone-4.2 {no margin with a design value that is not a number} -body {
    set figures [both_figures {} [param_file gm_cell_iip3_dbv ".param gm_cell_iip3_dbv=abc"]]
    list [dict exists $figures iip3_margin_db] [dict exists $figures iip3_code0_margin_db]
} -result {0 0}

test gmtone-4.3 {a code just past either end, or a missing code, stops the run with no figure} -body {
    set result {}
    foreach codes {{128 16} {-1 16} {49 32} {49 -1}} {
        set deck [bench_deck gmtone {} [code_file {*}$codes]]
        lappend result [dict size [figures $deck]] [exit_status $deck]
    }
    lappend result [dict size [both_figures {} [param_file gm_cell_tune_code ""]]]
} -result {0 1 0 1 0 1 0 1 0}

cleanupTests
