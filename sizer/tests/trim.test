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

# the lossless resonator lies trim_lead_deg of lag beyond 90 deg in the
# model of one cell
set target [expr {90.0 + [dict get $spec trim_lead_deg]}]
set most [expr {[dict get $spec trim_step_deg] * (1.0 - [dict get $spec trim_margin])}]
test trim-2.1 {every corner reaches the lag on both sides of the lossless resonator in rising steps} -body {
    set fits {}
    dict for {name figures} [dict get $design figures] {
        lappend fits [expr {[dict get $figures lag_max_deg] >= $target + 1.0 && [dict get $figures lag_min_deg] <= $target - 1.0
            && [dict get $figures step_max_deg] <= $most && [dict get $figures step_min_deg] > 0}]
    }
    return $fits
} -result {1 1 1}

# the code nearest the lossless resonator lies on the lagging side of the
# code nearest 90 deg of one cell, by at most trim_lead_deg over the least
# step and a code (code_90 may stop at the end of the range)
test trim-2.7 {the design code lags more than the code of 90 deg} -body {
    set figures [dict get $design figures tt]
    set apart [expr {[dict get $figures code_90] - [dict get $figures code_lossless]}]
    list [expr {$apart > 0}] [expr {$apart <= [dict get $spec trim_lead_deg] / [dict get $figures step_min_deg] + 1}]
} -result {1 1}

test trim-2.8 {no lead gives back the target of 90 deg} -body {
    set plain [trim::design $tables [dict replace $spec trim_lead_deg 0.0] $passives $base $caps]
    set fits {}
    dict for {name figures} [dict get $plain figures] {
        lappend fits [expr {[dict get $figures lag_max_deg] >= 91.0 && [dict get $figures lag_min_deg] <= 89.0
            && [dict get $figures code_lossless] == [dict get $figures code_90]}]
    }
    list {*}$fits [expr {[dict get $plain fixed_b] - [dict get $plain fixed_a] < [dict get $design fixed_b] - [dict get $design fixed_a]}]
} -result {1 1 1 1}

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
} -returnCodes error -match glob -result {trim_step_deg: no quad from * reaches 1 deg on both sides of the lossless resonator's 91.5 at every corner in steps of at most *}

test trim-2.5 {a lag the trim cannot reach} -body {
    trim::design $tables [dict replace $spec trim_lag_deg 3.0] $passives $base $caps
} -returnCodes error -match glob -result {trim_step_deg: no quad * reaches 3 deg *}

# the DAC's units are tried from the least current up: the design takes
# the first that fits, and with that one alone left out the next
test trim-2.6 {the next unit where the first cannot fit} -setup {
    set dividers $trim::dividers
} -body {
    set first [dict get $design divider]
    set trim::dividers [lsearch -all -inline -not $dividers $first]
    set again [trim::design $tables $spec $passives $base $caps]
    list [expr {[lsearch $dividers $first] >= 0}] \
        [expr {[dict get $again divider] != $first}] \
        [expr {[lsearch $dividers [dict get $again divider]] > [lsearch $dividers $first]}]
} -cleanup {
    set trim::dividers $dividers
} -result {1 1 1}

# bias cell: 5 uA of vcm string is 64 units of 10 uA / 128, and 1.75 V
# at 5 uA is 350 kohm, nine segments of 38.89 kohm
set cell [bias::design $spec $passives $design]
test trim-3.1 {the vcm string} -body {
    list [dict get $cell vcm_units] [format %.1f [expr {[dict get $cell string_ohm] / 1e3}]] \
        [dict get $cell devices MPV ng] [dict get $cell devices MPV w] [llength [lsearch -all [dict keys [dict get $cell devices]] RVB*]]
} -result {64 350.0 64 32.0 9}

test trim-3.2 {a string segment of a ninth of the string} -body {
    set segment [devices::rppd $passives [dict get $spec corners tt] 0.5 [dict get $cell devices RVB1 l]]
    expr {abs($segment * 9 / [dict get $cell string_ohm] - 1.0) < 2e-4}
} -result 1

test trim-3.3 {a vcm current of less than half a unit still draws one} -body {
    dict get [bias::design [dict replace $spec vcm_ua 0.05] $passives $design] vcm_units
} -result 1

# 64 units of 10 uA / 128 in MP0, the DAC's fixed units and 31 bits, and
# 64 units in MPV
test trim-3.4 {the bias cell's current} -body {
    set expected [expr {(64 + [dict get $design fixed_a] + [dict get $design fixed_b] + 31 + 64) * 10e-6 / 128}]
    list [near [dict get $cell current] $expected 1e-12] [dict get $cell devices MU4 ng] [dict get $cell devices MU4 w]
} -result {1 16 8.0}


# The quad's complex Gm at a trim code: I_A = F + code and I_B = F + 31 -
# code units, so with equal fixed units the net steering changes sign
# between codes 15 and 16; in phase and leading parts stand in the ratio y
# of the corner, and the quadrature part is the net times x / (1 + y^2).
set even [dict merge $design {fixed_a 20 fixed_b 20}]
set quads15 [trim::gm $tables $spec $passives $even $caps 15]
set quads16 [trim::gm $tables $spec $passives $even $caps 16]
test trim-4.1 {the quad's net changes sign where the steering crosses} -body {
    lmap name {tt ss_hot ff_cold} {
        lassign [dict get $quads15 $name] r15 i15
        lassign [dict get $quads16 $name] r16 i16
        list [expr {$r15 < 0 && $i15 < 0}] [expr {$r16 > 0 && $i16 > 0}]
    }
} -result {{1 1} {1 1} {1 1}}

test trim-4.2 {in phase over quadrature is y, the quadrature the net times x over 1 + y^2} -body {
    set corners [trim::corners $tables $spec $passives [dict get $design l] [dict get $design w] [dict get $design unit] [expr {[dict get $design fixed_a] + [dict get $design fixed_b] + 31}] \
        [tuning::omega $spec] [dict get $design cq] [dict get $design rq_w] [dict get $design rq_l] $caps]
    set quads [trim::gm $tables $spec $passives $design $caps 0]
    lmap name {tt ss_hot ff_cold} {
        lassign [dict get $quads $name] real imaginary
        set corner [dict get $corners $name]
        set x [dict get $corner x]
        set y [dict get $corner y]
        lassign [dict get $corner table [dict get $design fixed_a]] a
        lassign [dict get $corner table [expr {[dict get $design fixed_b] + 31}]] b
        list [near [expr {$real / $imaginary}] $y 1e-9] \
            [near $imaginary [expr {($a - $b) / 2.0 * $x / (1.0 + $y * $y)}] 1e-15]
    }
} -result {{1 1} {1 1} {1 1}}

test trim-4.3 {a code outside the range or garbled} -body {
    lmap code {32 -1 x 1.5} {
        catch {trim::gm $tables $spec $passives $design $caps $code} message
        set message
    }
} -result {{trim::gm: code "32" is not one of 0 to 31} {trim::gm: code "-1" is not one of 0 to 31} {trim::gm: code "x" is not one of 0 to 31} {trim::gm: code "1.5" is not one of 0 to 31}}

cleanupTests
