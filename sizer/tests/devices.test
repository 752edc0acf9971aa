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

# a point asked for again comes from the kept ones and equals a fresh one
test devices-0.1 {a kept operating point} -body {
    set first [devices::point $tables n pair tt 1 91.8 60e-6]
    set kept [devices::point $tables n pair tt 1 91.8 60e-6]
    array unset devices::points
    set fresh [devices::point $tables n pair tt 1 91.8 60e-6]
    list [expr {$kept eq $first}] [expr {$fresh eq $first}] [expr {[devices::point $tables n pair tt 1 91.8 70e-6] ne $first}]
} -result {1 1 1}

# A pair at 70 uA with gm 0.84 mS, gmb 0.17 mS, gm2/ID 100 /V2, gm3/ID
# 300 /V3 and R = 3171 ohm:
#   T  = 1.01 mS x 3171 = 3.20271, Gm = 0.84 mS / (2 x 4.20271) = 99.9355 uS
#   g2 = 3.5e-3, g3 = 3.5e-3
#   b1 = g1 / 4.20271 = 1.99871e-4
#   b3 = (3.5e-3 - 2 x 3.5e-3^2 / 0.84e-3) / 4.20271^4 = -8.22719e-5
#   A  = sqrt(16/3 x b1 / |b3|) = 3.59955 V, or 8.11467 dBV a tone
#   NEF = Gm (R (1 + 0.17/0.84)^2 + 1 / gm) + 1 x 0.2 mS / (4 Gm) = 1.07744
#   lag = atan(2 pi 10 MHz x 160 fF x 1.01 mS x (1 + 0.17 mS x 3171) x 3171
#         / (0.84 mS x 4.20271)) = 0.80419 deg
set pair {id 70e-6 w 80 gm 0.84e-3 gmb 0.17e-3 gm2_id 100 gm3_id 300 gamma 1.0 cgg_w_ff 2.0}

test devices-1.1 {pair figures by hand} -body {
    set figures [devices::pair_figures $pair 3171.0 1.0 0.2e-3 10e6]
    list [near [dict get $figures loop] 3.20271 1e-5] [near [expr {[dict get $figures gm] * 1e6}] 99.9355 1e-3] \
        [near [dict get $figures iip3_v] 3.59955 1e-4] [near [devices::dbv [dict get $figures iip3_v]] 8.11467 1e-4] \
        [near [dict get $figures nef] 1.07744 1e-5] [near [dict get $figures lag_deg] 0.80419 1e-5]
} -result {1 1 1 1 1 1}

# an expansive third-order term gives the same kind of intercept
test devices-1.2 {intercept with the third-order term of the other sign} -body {
    set figures [devices::pair_figures [dict merge $pair {gm2_id 0 gm3_id -300}] 3171.0 1.0 0.2e-3 10e6]
    expr {[dict get $figures iip3_v] > 0 && [string is double -strict [dict get $figures iip3_v]]}
} -result 1

# rppd, 1 um wide, 12 um long, at typ and 27 C: 2 x 35 ohm + 260 x 12 / 1.006
test devices-2.1 {rppd by hand} -body {
    near [devices::rppd $passives [dict get $spec corners tt] 1 12] 3171.39 0.01
} -result 1

test devices-2.2 {rppd length for a resistance} -body {
    near [devices::rppd_length $passives 3171.39165 1] 12.0 1e-6
} -result 1

test devices-2.3 {a resistance of the two ends alone is refused} -body {
    devices::rppd_length $passives 70.0 1
} -returnCodes error -result {degeneration: 70 ohm is less than the ends of an rppd 1 um wide}

test devices-2.4 {just above the two ends} -body {
    expr {[devices::rppd_length $passives 70.1 1] > 0}
} -result 1

# fingers: at most 10 um, at least what the row's lanes need
test devices-3.1 {a pair of 72.37 um in fingers of four} -body {
    devices::fingers 72.37 4 pair
} -result {72.4 8}

test devices-3.2 {fingers of exactly 10 um, and just wider} -body {
    list [devices::fingers 40.0 4 pair] [devices::fingers 40.01 4 pair]
} -result {{40.0 4} {40.0 8}}

# four lanes need 3 x 0.75 + 0.6 = 2.85 um, five 3.6 um
test devices-3.3 {a narrow device widened to its row's lanes} -body {
    list [devices::fingers 1.0 1 sense] [devices::fingers 1.0 1 load]
} -result {{2.85 1} {3.6 1}}

# the worst corner and the tightest device, in both orders
test devices-4.1 {worst corner, least and greatest, both orders} -body {
    list [devices::worst {a {x 1} b {x 2}} x least] [devices::worst {b {x 2} a {x 1}} x least] \
        [devices::worst {a {x 1} b {x 2}} x greatest] [devices::worst {b {x 2} a {x 1}} x greatest]
} -result {a a b b}

proc stub_margins {table} {
    rename devices::margins devices::margins_kept
    proc devices::margins {tables spec passives sizes currents corner peak} "dict get [list $table] \$corner"
}
proc unstub_margins {} {
    rename devices::margins {}
    rename devices::margins_kept devices::margins
}

test devices-4.2 {tightest device, least margin first and last} -body {
    stub_margins {tt {a 0.12 b 0.2} ss_hot {a 0.3 b 0.4} ff_cold {a 0.5 b 0.5}}
    set first [devices::tightest {} $spec {} {} {} 0.2]
    unstub_margins
    stub_margins {tt {a 0.5 b 0.5} ss_hot {b 0.4 a 0.3} ff_cold {b 0.2 a 0.12}}
    set last [devices::tightest {} $spec {} {} {} 0.2]
    unstub_margins
    list $first $last
} -result {{a tt 0.12} {a ff_cold 0.12}}

test devices-4.3 {headroom just past the least margin is refused, with the device and corner} -body {
    stub_margins {tt {MT 0.3} ss_hot {MT 0.12} ff_cold {MT 0.5}}
    set refused [catch {devices::check_headroom {} [dict merge $spec {headroom_v 0.121}] {} {} {} 0.2} message]
    set passed [devices::check_headroom {} [dict merge $spec {headroom_v 0.12}] {} {} {} 0.2]
    list $refused $message $passed
} -cleanup {
    unstub_margins
} -result {1 {MT: 0.120 V above vdsat at ss_hot with 0.200 V of signal a side, less than headroom_v (0.121 V)} {MT ss_hot 0.12}}

# cmim of a 10 um unit: 1.5 fF/um2 x 100 + 0.04 fF/um x 40 = 151.6 fF
test devices-5.1 {cmim unit by hand} -body {
    near [expr {[devices::cmim $passives 10.0] * 1e15}] 151.6 1e-6
} -result 1

test devices-5.2 {arrays of two and five 10 um units, with their dummy rings} -body {
    set unit [devices::cmim $passives 10.0]
    set arrays [devices::arrays $passives [list a [expr {2 * $unit}] b [expr {5 * $unit}]] 0.001]
    list [dict get $arrays side_um] [dict get $arrays arrays]
} -result {10.0 {a {units 2 rows 1 columns 2 dummies 10} b {units 5 rows 2 columns 3 dummies 15}}}

test devices-5.3 {no unit within the error} -body {
    devices::arrays $passives {a 1.0e-12 b 1.0137e-12} 1e-6
} -returnCodes error -result {cap_error: no square cmim unit from 2.0 to 10.0 um gives every capacitor within 0.0001%}

# The hand first cut through the model against its gm bench on the
# extracted layout (signoff sim signoff/bpf.toml gm at commit 6841532, with
# parasitics "c" for Gm) and its cmloop bench (CI run at commit 6841532).
set first_cut {unit_l 2 tail_w 56 tail_ng 7 cmfb_w 8 pair_l 1 sense_l 2 r_w 1 pair_w 80 pair_ng 8
    r_l 12 load_l 2 load_w 21 load_ng 3 diode_w 6 diode_ng 1 sense_w 4}
set first_currents [devices::currents $spec 14]

test devices-6.1 {the first cut's Gm, output resistance and common capacitance at tt} -body {
    set figures [devices::figures $tables $spec $passives $first_cut $first_currents tt]
    list [near [dict get $figures gm_us] 99.76 2.0] [near [dict get $figures rout_kohm] 867 26] \
        [near [dict get $figures ca_need_pf] 2.3 0.12]
} -result {1 1 1}

test devices-6.2 {the first cut's Gm at ss_hot and ff_cold} -body {
    list [near [dict get [devices::figures $tables $spec $passives $first_cut $first_currents ss_hot] gm_us] 88.61 1.8] \
        [near [dict get [devices::figures $tables $spec $passives $first_cut $first_currents ff_cold] gm_us] 113.0 2.3]
} -result {1 1}

# refusals of the device stage
test devices-7.1 {no pair reaches the least loop gain} -body {
    devices::design $tables [dict merge $spec {loop_min 10}] $passives 14 0.2 1e-12
} -returnCodes error -result {M1: no length and overdrive of the pair gives a loop gain (gm + gmb) R of at least 10 for 100.0 uS}

test devices-7.2 {no load length keeps the common-mode loop within the common capacitance} -body {
    devices::design $tables $spec $passives 14 0.2 0.05e-12
} -returnCodes error -match glob -result {ML1: the common-mode loop needs more than the 0.05 pF of Ca that a cell may have (4 um: *; 0.5 um: *)}

test devices-7.3 {no common-mode amplifier leaves its tail the headroom} -body {
    devices::design $tables [dict merge $spec {headroom_v 0.9}] $passives 14 0.2 1e-12
} -returnCodes error -result {MCT1: no common-mode amplifier leaves 0.9 V above vdsat for its tail at every corner}

test devices-7.4 {the locked specification is sized} -body {
    set result [devices::design $tables $spec $passives 14 0.2 1e-12]
    list [dict keys $result] [expr {[lindex [dict get $result tightest] 2] >= 0.1}]
} -result {{merit sizes corners tightest currents} 1}

cleanupTests
