set here [file dirname [file normalize [info script]]]
source [file join $here tuning.tcl]

# The Q and phase trim of gm_cell. CQ and RQ differentiate each input onto
# the gates of a quad: the pair MQ1, MQ2 adds its current to the outputs
# the way the input pair does, and MQ3, MQ4 the other way round. The quad's
# current leads the input by nearly 90 deg, so the net transconductance of
# the quad moves the phase of Gm, and the trim code steers a fixed total
# between the two tails: I_A = (FA + code) units, I_B = (FB + top - code),
# with FA and FB apart by what centres the range on the lag at which a
# resonator of two cells is lossless: 90 deg plus trim_lead_deg, the lead
# that the extracted resonator shows beyond this model of one cell.
# The lead is (gA - gB) x / (1 + y^2) against Gm, with x = omega RQ CQ and
# y = omega RQ (CQ + Cgs of two gates).

namespace eval trim {

    # the DAC's unit is the reference over one of these, from a share of it
    # mirrored into a pMOS diode of 16 units; the smallest unit is tried
    # first, so that the least current that fits is taken
    variable dividers {256 128 64 32 16}

    # quad lengths and widths tried, and the range of the mean F of the two
    # counts of fixed units, tried in steps of one: the bias cell lays the
    # DAC's fixed sources out as two mirrored halves about its row's centre,
    # which keeps their centroid there only for an even count of fingers, so
    # both counts F + d and F - d are even, d of the parity of F
    variable lengths {0.5 1 2}
    variable widths {2 3 4 6 8 12 16}
    variable fixed {2 48}

    # gm and cgg of the quad's devices by corner, width and current, kept
    # across the device stage's tries
    variable cache
    array set cache {}
}

proc trim::point {tables corner l w id} {
    variable cache
    set key $corner,$l,$w,$id
    if {![info exists cache($key)]} {
        set point [devices::point $tables n pair $corner $l $w $id]
        set cache($key) [list [dict get $point gm] [expr {[dict get $point cgg_w_ff] * 1e-15 * $w}] [dict get $point gds]]
    }
    return $cache($key)
}

# The quad's complex Gm at trim CODE, {real imaginary} in S, and the mean
# gds of its two pairs, for the one-device gm and gds GM_TABLE (a dict by
# current in units): the net (gA - gB) / 2 times x y / (1 + y^2) in phase
# with the input and x / (1 + y^2) leading it. A net lag, I_B above I_A,
# takes the in-phase part from every tuning code.
proc trim::quad {gm_table fixed_a fixed_b top code x y} {
    lassign [dict get $gm_table [expr {$fixed_a + $code}]] a gds_a
    lassign [dict get $gm_table [expr {$fixed_b + $top - $code}]] b gds_b
    set net [expr {($a - $b) / 2.0}]
    set quadrature [expr {$x / (1.0 + $y * $y)}]
    set in_phase [expr {$x * $y / (1.0 + $y * $y)}]
    list [expr {$net * $in_phase}] [expr {$net * $quadrature}] [expr {($gds_a + $gds_b) / 2.0}]
}

# Phase error of the cell at every trim code, in deg, and |Gm| against its
# value without the quad, for a quad whose one-device gm and gds are
# GM_TABLE. The quad's drains add their gds to the outputs, which leads
# like any loss of the integrator.
proc trim::errors {base gm_table fixed_a fixed_b top x y gm_tuned} {
    set errors {}
    set gains {}
    for {set code 0} {$code <= $top} {incr code} {
        lassign [quad $gm_table $fixed_a $fixed_b $top $code $x $y] in_phase imaginary gds
        set real [expr {$gm_tuned + $in_phase}]
        set output [expr {atan($gds / $gm_tuned)}]
        lappend errors [expr {$base + 180.0 / $devices::pi * (atan2($imaginary, $real) + $output)}]
        lappend gains [expr {hypot($real, $imaginary) / $gm_tuned}]
    }
    list $errors $gains
}

# Sizes of the trim for SPEC. BASE is the cell's phase error as an
# integrator at every corner (corner -> deg, a lead positive), CAPS the
# cmim factor of every corner against typ. The DAC's unit is the reference
# over the first divider that gives a fitting quad.
proc trim::design {tables spec passives base caps} {
    variable dividers
    variable lengths
    variable widths
    variable fixed
    set top [expr {(1 << [dict get $spec trim_bits]) - 1}]
    set omega [tuning::omega $spec]
    set side [dict get $spec trim_cq_um]
    set cq [devices::cmim $passives $side]
    set rq_w [dict get $spec array_r_w_um]
    set rq_target [expr {[dict get $spec trim_x] / ($omega * $cq)}]
    set rq_l [devices::round_to [devices::rppd_length $passives $rq_target $rq_w] 0.01]
    lassign $fixed least_fixed most_fixed
    set most [expr {[dict get $spec trim_step_deg] * (1.0 - [dict get $spec trim_margin])}]

    set best ""
    set refusals {}
    foreach divider $dividers {
        set unit [expr {[dict get $spec iref_ua] * 1e-6 / $divider}]
        foreach combination [lmap l $lengths {lmap w $widths {list $l $w}}] {
            foreach pair $combination {
                lassign $pair l w
                set corners [corners $tables $spec $passives $l $w $unit [expr {2 * $most_fixed + $top}] \
                    $omega $cq $rq_w $rq_l $caps]
                if {$corners eq ""} {
                    lappend refusals "$w/$l um: outside the tables"
                    continue
                }
                for {set f $least_fixed} {$f <= $most_fixed} {incr f} {
                    # A range too narrow at some corner, or steps well past
                    # the most, stays so at any offset.
                    set even [evaluate $spec $base $corners [expr {$f - $f % 2}] [expr {$f + $f % 2}] $top]
                    if {[dict get $even span] < 2.0 * [dict get $spec trim_lag_deg] || [dict get $even largest] > 1.2 * $most} {
                        continue
                    }
                    set trial [centred $spec $base $corners $f $top]
                    if {![dict get $trial fits] || [dict get $trial gm_change_pct] > [dict get $spec trim_gm_pct]} {
                        continue
                    }
                    if {$best eq "" || [dict get $trial largest] < [dict get $best largest] - 1e-9
                            || ([dict get $trial largest] < [dict get $best largest] + 1e-9 && [dict get $trial margin] > [dict get $best margin])} {
                        set best [dict merge $trial [dict create w $w l $l divider $divider unit $unit top $top \
                            cq_um $side cq $cq rq_w $rq_w rq_l $rq_l \
                            tail [dict create w [expr {$devices::unit_w / 2.0}] l $devices::unit_l ng 2]]]
                    }
                }
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    set tried [lsort -unique $refusals]
    error "trim_step_deg: no quad from [lindex $widths 0] to [lindex $widths end] um wide and [lindex $lengths 0] to [lindex $lengths end] um long with $least_fixed to $most_fixed fixed units of the reference over [join $dividers {, }] reaches [format %.3g [dict get $spec trim_lag_deg]] deg on both sides of the lossless resonator's [format %.3g [expr {90.0 + [dict get $spec trim_lead_deg]}]] at every corner in steps of at most [dict get $spec trim_step_deg] deg, moving Gm by at most [dict get $spec trim_gm_pct]%[expr {[llength $tried] ? " ([join $tried {; }])" : ""}]"
}

# The quad of W/L um at every corner (corner -> its gm table, x, y and the
# tuned Gm), or "" where the tables do not reach its currents
proc trim::corners {tables spec passives l w unit count omega cq rq_w rq_l caps} {
    set corners {}
    dict for {name corner} [dict get $spec corners] {
        set table {}
        for {set units 1} {$units <= $count} {incr units} {
            if {[catch {point $tables $name $l $w [expr {$units * $unit / 2.0}]} point]} {
                return ""
            }
            lassign $point gm cgg gds
            dict set table $units [list $gm $gds]
        }
        set rq [devices::rppd $passives $corner $rq_w $rq_l]
        set c [expr {$cq * [dict get $caps $name]}]
        dict set corners $name [dict create table $table \
            x [expr {$omega * $rq * $c}] y [expr {$omega * $rq * ($c + 2.0 * $cgg)}] \
            gm [expr {[dict get $spec gm_us] * 1e-6 * [dict get $caps $name]}]]
    }
    return $corners
}

# The range with fixed units F + d and F - d whose margins at both ends are
# nearest equal, by bisection of d in steps of two from the parity of F, so
# that both counts are even, with its fixed units
proc trim::centred {spec base corners f top} {
    set p [expr {$f % 2}]
    set reach [expr {($f - 2 - $p) / 2}]
    set low [expr {-$reach}]
    set high $reach
    set trial [evaluate $spec $base $corners [expr {$f + 2 * $high + $p}] [expr {$f - 2 * $high - $p}] $top]
    set first [evaluate $spec $base $corners [expr {$f + 2 * $low + $p}] [expr {$f - 2 * $low - $p}] $top]
    if {[dict get $first balance] >= 0} {
        set high $low
        set trial $first
    } elseif {[dict get $trial balance] >= 0} {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            set centred [evaluate $spec $base $corners [expr {$f + 2 * $middle + $p}] [expr {$f - 2 * $middle - $p}] $top]
            if {[dict get $centred balance] >= 0} {
                set high $middle
                set trial $centred
            } else {
                set low $middle
            }
        }
    }
    dict merge $trial [dict create fixed_a [expr {$f + 2 * $high + $p}] fixed_b [expr {$f - 2 * $high - $p}]]
}

# The trim range at every corner for fixed units FIXED_A and FIXED_B: the
# figures by corner, the largest step, whether every corner reaches the lag
# on both sides of the lossless resonator in rising steps within
# trim_margin of the most, the least margin beyond the lag at either end,
# the lead end's least margin less the lag end's, and the narrowest range.
# The lags of the figures are those of one cell into its capacitors, as
# the trim bench measures them; code_lossless is the code nearest the
# resonator's zero loss.
proc trim::evaluate {spec base corners fixed_a fixed_b top} {
    set lag [dict get $spec trim_lag_deg]
    set lead [dict get $spec trim_lead_deg]
    set most [expr {[dict get $spec trim_step_deg] * (1.0 - [dict get $spec trim_margin])}]
    set fits 1
    set largest 0.0
    set gm_change 0.0
    set lagging ""
    set leading ""
    set span ""
    set figures {}
    dict for {name corner} $corners {
        lassign [errors [dict get $base $name] [dict get $corner table] $fixed_a $fixed_b $top \
            [dict get $corner x] [dict get $corner y] [dict get $corner gm]] errors gains
        set change [expr {100.0 * ([tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains])}]
        set gm_change [expr {max($gm_change, $change)}]
        set step_max 0.0
        set step_min ""
        for {set i 1} {$i <= $top} {incr i} {
            set step [expr {[lindex $errors $i] - [lindex $errors [expr {$i - 1}]]}]
            set step_max [expr {max($step_max, abs($step))}]
            if {$step_min eq "" || $step < $step_min} {
                set step_min $step
            }
        }
        set low [tcl::mathfunc::min {*}$errors]
        set high [tcl::mathfunc::max {*}$errors]
        if {$step_max > $most || $step_min <= 0} {
            set fits 0
        }
        if {$span eq "" || $high - $low < $span} {
            set span [expr {$high - $low}]
        }
        if {$lagging eq "" || -$lag - $low - $lead < $lagging} {
            set lagging [expr {-$lag - $low - $lead}]
        }
        if {$leading eq "" || $high + $lead - $lag < $leading} {
            set leading [expr {$high + $lead - $lag}]
        }
        set largest [expr {max($largest, $step_max)}]
        dict set figures $name [dict create lag_max_deg [expr {90.0 - $low}] lag_min_deg [expr {90.0 - $high}] \
            step_max_deg $step_max step_min_deg $step_min gm_change_pct $change \
            code_90 [lindex [nodal::pick [lmap e $errors {expr {abs($e)}}] least] 0] \
            code_lossless [lindex [nodal::pick [lmap e $errors {expr {abs($e + $lead)}}] least] 0] \
            x [dict get $corner x]]
    }
    set margin [expr {min($lagging, $leading)}]
    if {$margin < 0} {
        set fits 0
    }
    dict create fits $fits largest $largest margin $margin balance [expr {$leading - $lagging}] span $span \
        gm_change_pct $gm_change figures $figures
}

# The quad's complex Gm at f0 at trim CODE for the trim TRIM of design,
# by corner ({real imaginary} in S), as trim::quad gives it
proc trim::gm {tables spec passives trim caps code} {
    set top [dict get $trim top]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "trim::gm: code \"$code\" is not one of 0 to $top"
    }
    set count [expr {[dict get $trim fixed_a] + [dict get $trim fixed_b] + $top}]
    set corners [corners $tables $spec $passives [dict get $trim l] [dict get $trim w] [dict get $trim unit] $count \
        [tuning::omega $spec] [dict get $trim cq] [dict get $trim rq_w] [dict get $trim rq_l] $caps]
    if {$corners eq ""} {
        error "trim::gm: the quad of [dict get $trim w]/[dict get $trim l] um lies outside the tables"
    }
    dict map {name corner} $corners {
        lrange [quad [dict get $corner table] [dict get $trim fixed_a] [dict get $trim fixed_b] $top $code \
            [dict get $corner x] [dict get $corner y]] 0 1
    }
}
