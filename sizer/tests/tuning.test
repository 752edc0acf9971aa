package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer size.tcl]
set size::quiet 1

# The hand values below take a margin of 8% below the step and a top bit
# half a step ahead, whatever the locked specification keeps.
# The array is sized at the hand first cut's 100 uS, which the locked
# specification leaves to the search.
set spec [dict replace [spec::read [file join $root specs bpf.tcl]] tune_margin 0.08 msb_margin_lsb 0.5 gm_us 100.0]
set passives [kit::passives $env(PDK_ROOT)]
set tables [devices::tables $root]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test tuning-1.1 {weights of seven bits, the top one half a step ahead} -body {
    tuning::weights 7 0.5
} -result {1.0 2.0 4.0 8.0 16.0 32.0 64.5}

# With a step of 1.5% and 8% kept free the input pair holds
# ceil(100 / 1.5 x 1.08) = 72 steps. With Gm at ff_cold 1.1355 and at
# ss_hot 0.8875 times that of tt, code 0 stays below 0.69 when the total
# T = 72 + code is at least 72 x 1.1355 / 0.69 = 118.49, and the top code
# (72 + 127.5 steps) above 1.43 when T is at most 199.5 x 0.8875 / 1.43 =
# 123.82. The margins at both ends are equal at T = 121.12, so code 49.
set factors {tt 1.0 ss_hot 0.8875 ff_cold 1.1355}
test tuning-2.1 {input pair and nominal code by hand} -body {
    set plan [tuning::plan $spec $factors]
    list [dict get $plan main] [dict get $plan code] [dict get $plan fast] [dict get $plan slow]
} -result {72 49 ff_cold ss_hot}

test tuning-2.2 {the corners in another order} -body {
    set plan [tuning::plan $spec {ff_cold 1.1355 ss_hot 0.8875 tt 1.0}]
    list [dict get $plan main] [dict get $plan code] [dict get $plan fast] [dict get $plan slow]
} -result {72 49 ff_cold ss_hot}

test tuning-2.3 {the fast and slow corners swapped} -body {
    set plan [tuning::plan $spec {tt 1.0 ss_hot 1.1355 ff_cold 0.8875}]
    list [dict get $plan code] [dict get $plan fast] [dict get $plan slow]
} -result {49 ss_hot ff_cold}

# The least T with code 0 below 0.69 is 119 (code 47); the top code there
# is 199.5 x 0.8875 / 119 = 1.48787 times the design value.
test tuning-2.4 {tune_high just within the span} -body {
    set plan [tuning::plan [dict replace $spec tune_high 1.4878] $factors]
    list [dict get $plan code] [expr {[dict get $plan margin] >= 0}]
} -result {47 1}

test tuning-2.5 {tune_high just past the span} -body {
    tuning::plan [dict replace $spec tune_high 1.4880] $factors
} -returnCodes error -match glob -result {tune_low, tune_high: 7 bits with a step of at most 1.5% span *}

test tuning-2.6 {a step of 1.6% needs fewer steps in the input pair} -body {
    dict get [tuning::plan [dict replace $spec tune_step_pct 1.6] $factors] main
} -result 68

# ceil(100 / 1.5 x 1.10) = 74 steps with a margin of 10%
test tuning-2.7 {a wider margin below the step puts more steps in the input pair} -body {
    dict get [tuning::plan [dict replace $spec tune_margin 0.10] $factors] main
} -result 74

# the figures of the code sweep
test tuning-3.1 {a sweep with one step of 1.6% and one going back} -body {
    set steps [tuning::steps {100.0 101.0 102.616 102.5 103.0}]
    list [dict get $steps first] [dict get $steps last] [format %.4f [dict get $steps step_max_pct]] [format %.4f [dict get $steps step_min_pct]]
} -result {100.0 103.0 1.6000 -0.1130}

test tuning-3.2 {the same steps in the other order of codes} -body {
    set steps [tuning::steps {100.0 101.0 100.9 102.5 104.14}]
    list [format %.4f [dict get $steps step_max_pct]] [format %.4f [dict get $steps step_min_pct]]
} -result {1.6000 -0.0990}

test tuning-3.3 {a garbled value} -body {
    tuning::steps {100.0 abc 101.0}
} -returnCodes error -result {steps: value 1 is "abc"}

test tuning-3.4 {a single value} -body {
    tuning::steps {100.0}
} -returnCodes error -result {steps: 1 values, at least two are needed}

test tuning-3.5 {a value of zero} -body {
    tuning::steps {0 100.0}
} -returnCodes error -result {steps: value 0 is "0"}

test tuning-3.6 {the nearest code, both orders} -body {
    list [tuning::nearest {1.0 2.0 3.0} 2.4] [tuning::nearest {3.0 2.0 1.0} 2.4] [tuning::nearest {3.0 2.0 1.0} 2.6]
} -result {1 1 0}

# The array of a cell of 120 uA whose pair is 91.8/1 um with rppd 1 x 11.8
# um: the shunts of bits 0 and 1 are sized to one and two steps at tt, and
# the pairs scale exactly with their weight in the model.
set sizes {pair_w 91.8 pair_l 1 pair_ng 12 r_w 1 r_l 11.8 tail_w 48 tail_ng 6 unit_l 2}
set currents {tail 120e-6 half 60e-6 load 60e-6 diode 20e-6 cmfb 20e-6}
set design [tuning::design $tables $spec $passives $sizes $currents $factors]
set codes [tuning::codes $tables $passives $spec $design tt]
set step [expr {[lindex $codes 0] / [dict get $design plan main]}]

# The segments' lengths lie on a grid of 0.01 um: each of bit 1's three
# segments of 92.24 um is up to 0.005 um (5e-5 of the string) off its
# solved value. A step of the strings is a quarter of what bit 2 adds.
set quarter [expr {([lindex $codes 4] - [lindex $codes 0]) / 4.0}]
test tuning-4.1 {bits 0 and 1 add one and two quarters of bit 2 at tt} -body {
    list [near [expr {([lindex $codes 1] - [lindex $codes 0]) / $quarter}] 1.0 2e-4] \
        [near [expr {([lindex $codes 2] - [lindex $codes 0]) / $quarter}] 2.0 2e-4] \
        [near [dict get $design step] $quarter 1e-12]
} -result {1 1 1}

# the pairs are scaled copies, and the capacitance of their rppd moves them
# by less than a percent at 10 MHz
test tuning-4.2 {bit 2 adds four steps and bit 6 its 64.5} -body {
    list [near [expr {([lindex $codes 4] - [lindex $codes 0]) / $step}] 4.0 0.04] \
        [near [expr {([lindex $codes 64] - [lindex $codes 0]) / $step}] 64.5 0.645]
} -result {1 1}

test tuning-4.3 {the array's devices} -body {
    set bits [dict get $design bits]
    list [dict get $bits 0 kind] [dict get $bits 0 segments] [dict get $bits 2 segments] \
        [dict get $bits 6 ng] [dict get $bits 3 ng] [dict get $design main ng]
} -result {shunt 7 2 16 2 18}

# Every segment no longer than the resistor block holds. Below 91.56 um
# bit 2 takes three segments, which moves the quarter of bit 2 that the
# strings step by. With a block of 80.95 um bit 0 keeps the seven segments
# that the schematic draws, each 80.95 um long, and with 80.94 um it takes
# an eighth; bit 2 keeps two of 91.56 um at 91.56 and takes three at
# 91.55, as bit 3 takes two.
proc counts {max} {
    set design [tuning::design $::tables [dict replace $::spec string_max_um $max] $::passives $::sizes $::currents $::factors]
    lmap k {0 1 2 3} { list [dict get $design bits $k segments] [dict get $design bits $k r_l] }
}

test tuning-4.6 {bit 0's segments just inside the block} -body {
    lindex [counts 80.95] 0
} -result {7 80.95}

test tuning-4.7 {bit 0's segments just past the block} -body {
    lassign [lindex [counts 80.94] 0] count length
    list $count [expr {$length <= 80.94}]
} -result {8 1}

test tuning-4.8 {the pairs' strings just inside and just past the block} -body {
    list [lmap bit [lrange [counts 91.56] 2 3] {lindex $bit 0}] [lmap bit [lrange [counts 91.55] 2 3] {lindex $bit 0}]
} -result {{2 1} {3 2}}

test tuning-4.9 {a block too short for any count of segments} -body {
    counts 5
} -returnCodes error -match glob -result {string_max_um: the string of bit 2 needs more than 26 segments of at most 5 um*}

test tuning-4.10 {a long block keeps the counts that the schematic draws} -body {
    lmap bit [counts 1000] {lindex $bit 0}
} -result {7 3 2 1}

# The strings sized with a quad of -1 - 6j uS at tt, as the cell's trim
# quad takes about that at its design code: with the same quad in every
# code, bits 0 and 1 add one and two quarters of what bit 2 adds.
# The strings lead the pair and the quad lags it, so a string adds less to
# |Gm| with the quad, and bit 0's takes shorter segments to add its step.
set lagging {-1e-6 -6e-6}
set quad_design [tuning::design $tables $spec $passives $sizes $currents $factors $lagging]
set quad_codes [tuning::codes $tables $passives $spec $quad_design tt $lagging]
set quad_step [expr {([lindex $quad_codes 4] - [lindex $quad_codes 0]) / 4.0}]
test tuning-4.11 {with the quad, bits 0 and 1 add one and two quarters of bit 2 in |Gm| with the quad} -body {
    list [near [expr {([lindex $quad_codes 1] - [lindex $quad_codes 0]) / $quad_step}] 1.0 2e-4] \
        [near [expr {([lindex $quad_codes 2] - [lindex $quad_codes 0]) / $quad_step}] 2.0 2e-4] \
        [dict get $quad_design quad]
} -result {1 1 {-1e-6 -6e-6}}

test tuning-4.12 {a lagging quad shortens bit 0's segments; a leading one lengthens them} -body {
    set leading [tuning::design $tables $spec $passives $sizes $currents $factors {-1e-6 6e-6}]
    list [expr {[dict get $quad_design bits 0 r_l] < [dict get $design bits 0 r_l]}] \
        [expr {[dict get $leading bits 0 r_l] > [dict get $design bits 0 r_l]}]
} -result {1 1}

# |Gm| of code 0 with the quad is that of the array's complex Gm plus the
# quad's, by hand from gm_at
test tuning-4.13 {the quad adds to every code in complex Gm} -body {
    lassign [tuning::gm_at $tables $passives $spec $quad_design tt 0] real imaginary
    near [lindex $quad_codes 0] [expr {hypot($real - 1e-6, $imaginary - 6e-6)}] 1e-12
} -result 1

# bit 3 is 8 of the 121 steps of the nominal cell: 91.8 x 8 / 121 = 6.07 um,
# its tail 48 x 8 / 121 = 3.17 um and 120 uA x 8 / 121 = 7.93 uA
test tuning-4.4 {bit 3 as a share of the nominal pair} -body {
    list [dict get $design bits 3 w] [dict get $design bits 3 tail_w] [format %.3g [dict get $design bits 3 current]]
} -result {6.07 3.17 7.93e-06}

# 91.8 x 72 / 121 = 54.62 um, 48 x 72 / 121 = 28.56 um
test tuning-4.5 {the input pair keeps 72 of 121 steps} -body {
    list [dict get $design main w] [dict get $design main tail_w]
} -result {54.62 28.56}

# a tail of 0.26 um at 2 um keeps its W/L at 0.5 um: 2 x 0.5 / 0.26 = 3.85
test tuning-5.1 {tails: narrow, few fingers, as the pair} -body {
    list [tuning::tail 0.26 2 18] [tuning::tail 4.76 2 18] [tuning::tail 28.56 2 18]
} -result {{0.5 1 3.85} {4.76 4 2} {28.56 18 2}}

test tuning-5.2 {an odd finger below a micron on twice the grid} -body {
    list [tuning::fingers 0.95 0.95] [tuning::fingers 0.95 0.475] [tuning::fingers 3.03 3.03]
} -result {{0.96 1} {0.95 2} {3.03 1}}

cleanupTests
