package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] codes.tcl]

# The stand-in cell with a lead that also follows the tuning code, read
# from code_lead(code) in degrees
set handle [open [file join $cases gm_codes_standin.sp]]
set standin [read $handle]
close $handle
set lead_line {Blead lead vss v = lead_table(v(trim)) * pi / 180}
if {[string first $lead_line $standin] < 0} {
    error "reson.test: the stand-in's lead line has changed"
}
set standin [makeFile [string map [list $lead_line \
    {Blead lead vss v = (lead_table(v(trim)) + code_lead(v(code))) * pi / 180}] $standin] reson_standin.sp]

# The committed resonator bench around two stand-ins, Gm in uS by tuning
# code, the lead in degrees by trim code and the lead added at codes 63 and
# 64 (SEAM, two values)
proc bench_deck {gm_values leads {seam {0 0}} {params {}}} {
    if {$params eq ""} {
        set params [file join $::cases codes_bench.param]
    }
    set added [lrepeat 128 0]
    lset added 63 [lindex $seam 0]
    lset added 64 [lindex $seam 1]
    set head [list ".param vdd=3.3 cm_offset=0 cm_slope=0 gout_code=0 rside=1e15" \
        [table_func gm_table $gm_values 128 u] ".func trim_table(x) = 1" \
        [table_func lead_table $leads 32] [table_func code_lead $added 128] ".include $::standin"]
    deck_text reson $head $params
}

proc ramp {count first step} {
    set values {}
    for {set code 0} {$code < $count} {incr code} {
        lappend values [expr {$first + $step * $code}]
    }
    return $values
}

# Two cells of Gm (cos p + j r sin p), r = f / 10 MHz (the stand-in's
# quadrature is exact at 10 MHz only), in anti-parallel on Cd = Ca / 2 + Cb
# a node, 61 and 92 units of 13.05375 fF: node 1 sees
#   Y = j w Cd + Gm^2 (cos p + j r sin p)^2 / (j w Cd)
#   G = Gm^2 sin 2p / (w10 Cd), B = w Cd - Gm^2 (cos^2 p - r^2 sin^2 p) / (w Cd)
#   w0 = Gm cos p / sqrt(Cd^2 + Gm^2 sin^2 p / w10^2)
#   dB/dw = Cd + Gm^2 cos^2 p / (w0^2 Cd) + Gm^2 sin^2 p / (w10^2 Cd)
# and 1/Q = 2 G / (w0 dB/dw).
set cd [expr {(61 / 2.0 + 92) * 13.05375e-15}]
set w10 [expr {2 * acos(-1) * 1e7}]
proc loss {gm_us lead_deg} {
    set gm [expr {$gm_us * 1e-6}]
    set p [expr {$lead_deg * acos(-1) / 180}]
    set g [expr {$gm * $gm * sin(2 * $p) / ($::w10 * $::cd)}]
    set w0 [expr {$gm * cos($p) / sqrt($::cd ** 2 + ($gm * sin($p) / $::w10) ** 2)}]
    set slope [expr {$::cd + ($gm * cos($p)) ** 2 / ($w0 * $w0 * $::cd) + ($gm * sin($p)) ** 2 / ($::w10 ** 2 * $::cd)}]
    expr {2 * $g / ($w0 * $slope)}
}

# the loss at trim codes 0 and 31 for their leads FIRST and LAST, and
# the loss of the end that lags most and of the other end in mean steps
proc ends {gm_us first last} {
    set low [loss $gm_us $first]
    set high [loss $gm_us $last]
    set step [expr {abs($high - $low) / 31}]
    list $low $high [expr {min($low, $high) / $step}] [expr {max($low, $high) / $step}]
}

proc relative {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "ok" : "$name = $value, not $expected"}
}

# Gm from 60 uS in steps of 0.8 uS; at the design trim code 16, a lead of
# 0.04 deg, B at 10 MHz is w10 Cd - Gm^2 cos 2p / (w10 Cd) with w10 Cd =
# 100.472 uS: +0.942 uS at code 50 (100.0 uS), -0.657 uS at code 51
# (100.8 uS), so code 51
set gms [ramp 128 60 0.8]
set rising [ramp 32 -0.6 0.04]
set plain [figures [bench_deck $gms $rising]]

test reson-1.1 {the tuning code whose resonance lies nearest the replica's} -body {
    near $plain tune_code 51 0
} -result ok

# 100.8 uS: the loss at trim 0 (0.6 deg of lag) and 31 (0.64 deg of lead)
test reson-1.2 {the loss at both ends against the hand values} -body {
    lassign [ends 100.8 -0.6 0.64] low high lag lead
    list [relative $plain loss_trim0 $low 2e-3] [relative $plain loss_trim31 $high 2e-3] \
        [relative $plain lag_end_steps $lag 2e-3] [relative $plain lead_end_steps $lead 2e-3] \
        [relative $plain lossless_code [expr {31 * $low / ($low - $high)}] 2e-3] \
        [bench_failed_rows reson $plain]
} -result {ok ok ok ok ok {}}

# codes 63 and 64 (110.4 and 111.2 uS) resonate near 11 MHz, with the lead
# of the trim alone
test reson-1.3 {the seam against the hand values} -body {
    lassign [ends 110.4 -0.6 0.64] - - lag63 lead63
    lassign [ends 111.2 -0.6 0.64] - - lag64 lead64
    list [relative $plain seam_lag_steps [expr {max($lag63, $lag64)}] 5e-3] \
        [relative $plain seam_lead_steps [expr {min($lead63, $lead64)}] 5e-3]
} -result {ok ok}

test reson-1.4 {a falling trim: code 31 lags most} -body {
    set figures [figures [bench_deck $gms [lreverse $rising]]]
    lassign [ends 100.8 0.64 -0.6] first - lag lead
    list [relative $figures loss_trim0 $first 2e-3] [relative $figures lag_end_steps $lag 2e-3] \
        [relative $figures lead_end_steps $lead 2e-3] [bench_failed_rows reson $figures]
} -result {ok ok ok {}}

# a lag end just past half a step, and just within it: the loss at the
# lagging end is about first / 0.04 steps, and codes 63 and 64 follow it
test reson-2.1 {the loss at the lagging end just past half a step} -body {
    set figures [figures [bench_deck $gms [ramp 32 0.0208 0.04]]]
    lassign [ends 100.8 0.0208 [expr {0.0208 + 31 * 0.04}]] - - lag
    list [expr {$lag > 0.5}] [relative $figures lag_end_steps $lag 2e-3] [bench_failed_rows reson $figures]
} -result {1 ok {reson_lag_end reson_seam_lag}}

test reson-2.2 {the loss at the lagging end just within half a step} -body {
    set figures [figures [bench_deck $gms [ramp 32 0.0192 0.04]]]
    lassign [ends 100.8 0.0192 [expr {0.0192 + 31 * 0.04}]] - - lag
    list [expr {$lag < 0.5}] [relative $figures lag_end_steps $lag 2e-3] [bench_failed_rows reson $figures]
} -result {1 ok {}}

# the leading end just below zero, and just above it
test reson-2.3 {the loss at the leading end just below zero} -body {
    set first [expr {-31 * 0.04 - 0.001}]
    set figures [figures [bench_deck $gms [ramp 32 $first 0.04]]]
    lassign [ends 100.8 $first [expr {$first + 31 * 0.04}]] - - - lead
    list [expr {$lead < 0}] [relative $figures lead_end_steps $lead 2e-3] [bench_failed_rows reson $figures]
} -result {1 ok {reson_lead_end reson_seam_lead}}

test reson-2.4 {the loss at the leading end just above zero} -body {
    set first [expr {-31 * 0.04 + 0.001}]
    set figures [figures [bench_deck $gms [ramp 32 $first 0.04]]]
    list [expr {[dict get $figures lead_end_steps] > 0}] [bench_failed_rows reson $figures]
} -result {1 {}}

# the seam's worst of two unequal codes, in both orders: 0.7 deg more lag
# at one code leaves its leading end short of zero, 0.7 deg more lead
# leaves its lagging end past it
test reson-3.1 {code 63 lags past the trim's range} -body {
    set figures [figures [bench_deck $gms $rising {-0.7 0}]]
    lassign [ends 110.4 -1.3 -0.06] - - - lead63
    lassign [ends 111.2 -0.6 0.64] - - lag64
    list [relative $figures seam_lag_steps $lag64 5e-3] [relative $figures seam_lead_steps $lead63 5e-3] \
        [bench_failed_rows reson $figures]
} -result {ok ok reson_seam_lead}

test reson-3.2 {code 64 lags past the trim's range} -body {
    set figures [figures [bench_deck $gms $rising {0 -0.7}]]
    lassign [ends 110.4 -0.6 0.64] - - lag63
    lassign [ends 111.2 -1.3 -0.06] - - - lead64
    list [relative $figures seam_lag_steps $lag63 5e-3] [relative $figures seam_lead_steps $lead64 5e-3] \
        [bench_failed_rows reson $figures]
} -result {ok ok reson_seam_lead}

test reson-3.3 {code 64 leads past the trim's range, code 63 less} -body {
    set figures [figures [bench_deck $gms $rising {0.3 0.7}]]
    lassign [ends 110.4 -0.3 0.94] - - - lead63
    lassign [ends 111.2 0.1 1.34] - - lag64
    list [relative $figures seam_lag_steps $lag64 5e-3] [relative $figures seam_lead_steps $lead63 5e-3] \
        [bench_failed_rows reson $figures]
} -result {ok ok reson_seam_lag}

test reson-3.4 {code 63 leads past the trim's range, code 64 less} -body {
    set figures [figures [bench_deck $gms $rising {0.7 0.3}]]
    lassign [ends 110.4 0.1 1.34] - - lag63
    lassign [ends 111.2 -0.3 0.94] - - - lead64
    list [relative $figures seam_lag_steps $lag63 5e-3] [relative $figures seam_lead_steps $lead64 5e-3] \
        [bench_failed_rows reson $figures]
} -result {ok ok reson_seam_lag}

# missing and garbled inputs print no loss, and every row fails
set all {reson_lag_end reson_lead_end reson_seam_lag reson_seam_lead}

test reson-4.1 {no resonance between 6 and 16 MHz at codes 63 and 64} -body {
    set gm [ramp 128 60 0.8]
    lset gm 63 200.0
    lset gm 64 200.0
    set figures [figures [bench_deck $gm $rising]]
    list [dict exists $figures loss_trim0] [bench_failed_rows reson $figures]
} -result [list 0 $all]

test reson-4.2 {a trim that moves no loss} -body {
    set figures [figures [bench_deck $gms [lrepeat 32 0.1]]]
    list [dict exists $figures lag_end_steps] [bench_failed_rows reson $figures]
} -result [list 0 $all]

test reson-4.3 {the replica's frequency missing from the parameters} -body {
    set handle [open [file join $cases codes_bench.param]]
    set kept [lsearch -all -inline -not [split [read $handle] \n] {.param replica_fres_mhz=*}]
    close $handle
    set figures [figures [bench_deck $gms $rising {0 0} [makeFile [join $kept \n] reson_edited.param]]]
    list [dict exists $figures tune_code] [bench_failed_rows reson $figures]
} -result [list 0 $all]

cleanupTests
