package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer size.tcl]
set size::quiet 1

# the stages at the hand first cut's 100 uS, which their hand values take;
# the locked specification leaves Gm to the search
set spec [dict replace [spec::read [file join $root specs bpf.tcl]] gm_us 100.0]
set passives [kit::passives $env(PDK_ROOT)]
set tables [devices::tables $root]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# One bit, one fixed unit a side, gm of 1 uS at one unit and 3 uS at two,
# no gds, x = y = 0.2 into 100 uS:
#   quadrature 0.2 / 1.04 = 0.1923077, in phase 0.04 / 1.04 = 0.0384615
#   code 1: net (3 - 1) / 2 = 1 uS, atan(0.1923077 / 100.0384615) = 0.1101417 deg
#   code 0: net -1 uS, atan(-0.1923077 / 99.9615385) = -0.1102265 deg
#   |Gm| at code 1: hypot(100.0384615, 0.1923077) / 100 = 1.0003865
set table {1 {1e-6 0.0} 2 {3e-6 0.0}}
test trim-1.1 {phase error by hand} -body {
    lassign [trim::errors 0.0 $table 1 1 1 0.2 0.2 100e-6] errors gains
    list [near [lindex $errors 1] 0.1101417 1e-6] [near [lindex $errors 0] -0.1102265 1e-6] \
        [near [lindex $gains 1] 1.0003865 1e-7]
} -result {1 1 1}

# The quad's gds of 0.4 and 0.6 uS adds atan(0.5 / 100) = 0.2864765 deg of
# lead at both codes, and the base adds to it.
test trim-1.2 {the quad's gds and the base} -body {
    set lossy {1 {1e-6 0.4e-6} 2 {3e-6 0.6e-6}}
    lassign [trim::errors -0.3 $lossy 1 1 1 0.2 0.2 100e-6] errors
    list [near [lindex $errors 1] [expr {0.1101417 + 0.2864765 - 0.3}] 1e-6] \
        [near [lindex $errors 0] [expr {-0.1102265 + 0.2864765 - 0.3}] 1e-6]
} -result {1 1}

test trim-1.3 {the sign follows the steering} -body {
    lassign [trim::errors 0.0 $table 1 1 1 0.2 0.2 100e-6] errors
    expr {[lindex $errors 1] > 0 && [lindex $errors 0] < 0}
} -result 1

# the filter's trim
set base {tt -0.364 ss_hot -0.430 ff_cold -0.304}
set caps {tt 1.0 ss_hot 1.1 ff_cold 0.9}
set design [trim::design $tables $spec $passives $base $caps]

test trim-2.1 {every corner reaches the lag on both sides in rising steps} -body {
    set fits {}
    dict for {name figures} [dict get $design figures] {
        lappend fits [expr {[dict get $figures lag_max_deg] >= 91.0 && [dict get $figures lag_min_deg] <= 89.0
            && [dict get $figures step_max_deg] <= 0.09 && [dict get $figures step_min_deg] > 0}]
    }
    return $fits
} -result {1 1 1}

test trim-2.2 {the corners in another order give the same quad} -body {
    set other [trim::design $tables $spec $passives {ff_cold -0.304 tt -0.364 ss_hot -0.430} {ff_cold 0.9 ss_hot 1.1 tt 1.0}]
    expr {[dict get $other w] == [dict get $design w] && [dict get $other fixed_a] == [dict get $design fixed_a]
        && [dict get $other fixed_b] == [dict get $design fixed_b]}
} -result 1

# the design's largest step, against the most the margin leaves
set largest [dict get $design largest]
set limit [expr {$largest / (1.0 - [dict get $spec trim_margin])}]
test trim-2.3 {trim_step_deg just above the design's step keeps it} -body {
    set again [trim::design $tables [dict replace $spec trim_step_deg [expr {$limit * 1.001}]] $passives $base $caps]
    expr {[dict get $again largest] == $largest}
} -result 1

test trim-2.4 {trim_step_deg just below the design's step refuses with one unit} -setup {
    set dividers $trim::dividers
    set trim::dividers 64
} -body {
    trim::design $tables [dict replace $spec trim_step_deg [expr {$limit * 0.999}]] $passives $base $caps
} -cleanup {
    set trim::dividers $dividers
} -returnCodes error -match glob -result {trim_step_deg: no quad from * reaches 1 deg on both sides of 90 at every corner in steps of at most *}

test trim-2.5 {a lag the trim cannot reach} -body {
    trim::design $tables [dict replace $spec trim_lag_deg 3.0] $passives $base $caps
} -returnCodes error -match glob -result {trim_step_deg: no quad * reaches 3 deg *}

# the next unit in order (iref over 32) fits
test trim-2.6 {another unit where the first cannot fit} -body {
    set again [trim::design $tables [dict replace $spec trim_step_deg [expr {$limit * 0.999}]] $passives $base $caps]
    expr {[dict get $again divider] != 64 && [dict get $again largest] <= $limit * 0.999 * 0.9}
} -result 1

# bias cell: 5 uA of vcm string is 32 units of 10 uA / 64, and 1.75 V at
# 5 uA is 350 kohm, nine segments of 38.89 kohm
set cell [bias::design $spec $passives $design]
test trim-3.1 {the vcm string} -body {
    list [dict get $cell vcm_units] [format %.1f [expr {[dict get $cell string_ohm] / 1e3}]] \
        [dict get $cell devices MPV ng] [dict get $cell devices MPV w] [llength [lsearch -all [dict keys [dict get $cell devices]] RVB*]]
} -result {32 350.0 32 16.0 9}

test trim-3.2 {a string segment of a ninth of the string} -body {
    set segment [devices::rppd $passives [dict get $spec corners tt] 0.5 [dict get $cell devices RVB1 l]]
    expr {abs($segment * 9 / [dict get $cell string_ohm] - 1.0) < 2e-4}
} -result 1

test trim-3.3 {a vcm current of less than half a unit still draws one} -body {
    dict get [bias::design [dict replace $spec vcm_ua 0.05] $passives $design] vcm_units
} -result 1

# 64 units of 10 uA / 64 in MP0, the DAC's fixed units and 31 bits, and 32
# units in MPV
test trim-3.4 {the bias cell's current} -body {
    set expected [expr {(64 + [dict get $design fixed_a] + [dict get $design fixed_b] + 31 + 32) * 10e-6 / 64}]
    list [near [dict get $cell current] $expected 1e-12] [dict get $cell devices MU4 ng] [dict get $cell devices MU4 w]
} -result {1 16 8.0}

cleanupTests
