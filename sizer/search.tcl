# IP3 - PN of the filter grows as I0^2 (1 + gm R) / (gm NEF): at one tail
# a smaller Gm buys SFDR until the device stage runs out of headroom,
# common capacitance or phase, and more tail buys SFDR at every Gm.

namespace eval search {
    # most device-stage evaluations of one search
    variable limit 96
    # halvings of the span of Gm at one tail for the device stage, and of
    # the span between its least Gm and its greatest that meets the target
    # for the whole cell
    variable steps 5
    # values of Gm at which the whole cell is tried at the chosen tail
    variable whole_points 5
    # the least Gm tried at a tail is the loop-gain bound over this
    variable span 8.0
    # Gm is tried on this grid, in uS
    variable grid 0.5
    # the Gm at which the filter's shape is solved once; the shape, fZL,
    # fZH and the excess noise of the terminations do not depend on it
    variable reference 100.0
    # device-stage evaluations of the search in progress
    variable count 0
}

# Index of the candidate with the least current_ma, and of those with equal
# current the least area_um2. CANDIDATES is a list of dicts.
proc search::pick {candidates} {
    if {![llength $candidates]} {
        error "pick: no candidate"
    }
    set best ""
    set i 0
    foreach candidate $candidates {
        foreach key {current_ma area_um2} {
            if {![dict exists $candidate $key] || ![string is double -strict [dict get $candidate $key]]} {
                error "pick: candidate $i has no number $key"
            }
        }
        if {$best eq ""} {
            set best $i
        } else {
            set held [lindex $candidates $best]
            set current [dict get $candidate current_ma]
            set least [dict get $held current_ma]
            if {$current < $least || ($current == $least && [dict get $candidate area_um2] < [dict get $held area_um2])} {
                set best $i
            }
        }
        incr i
    }
    return $best
}

# The largest Gm in uS that the pair of a tail of UNITS can give with a loop
# gain of loop_min: Gm = gm / (2 (1 + loop)) with gm at the least overdrive
# that the device stage tries, at the length that gives the most.
proc search::bound {tables spec units} {
    set half [expr {0.5 * $units * [dict get $spec iref_ua] * 1e-6}]
    set vov [lindex $devices::pair_vov 0]
    set most 0.0
    foreach l [models::lengths [dict get $tables n]] {
        if {[catch {devices::look $tables n pair tt $l gm_id vov_v $vov} gm_id]} {
            continue
        }
        set most [expr {max($most, $gm_id * $half / (2.0 * (1.0 + [dict get $spec loop_min])))}]
    }
    expr {$most * 1e6}
}

proc search::on_grid {gm} {
    variable grid
    expr {double([format %.6g [expr {$grid * floor($gm / $grid + 1e-9)}]])}
}

# The filter's current in mA for a tail of UNITS before the whole cell is
# known: every cell at the largest cmim factor's code (the code is at least
# the cmim factor where Gm is at its design value), and the bias cell's
# allowance. size::cell skips a tail above it too.
proc search::current {spec cap units} {
    set cells [expr {[dict get $spec order] + 3}]
    set iref [dict get $spec iref_ua]
    set cmfb [expr {2 * [dict get $spec cmfb_units] * $iref}]
    expr {($cells * ($cmfb + $units * $iref * max($cap, 1.0)) + [dict get $spec bias_ua]) / 1e3}
}

# SFDR on both sides, PN and the signal peak at every corner of TERMS for a
# cell of GM uS with the device stage's CORNERS (nef, iip3_dbv). Returns the
# worst SFDR, its corner and side, and the largest signal peak.
proc search::sfdr {spec terms gm corners} {
    set f0 [expr {[dict get $spec f0_mhz] * 1e6}]
    set bw [expr {[dict get $spec bw_mhz] * 1e6}]
    set offset [expr {[dict get $spec tone_offset_mhz] * 1e6}]
    set q [expr {double([dict get $spec f0_mhz]) / [dict get $spec bw_mhz]}]
    set n [expr {[dict get $spec order] / 2}]
    set target [expr {[dict get $spec sfdr_min_db] + [dict get $spec sfdr_margin_db]}]
    set worst ""
    set peak 0.0
    dict for {name term} [dict get $terms corners] {
        set figures [dict get $corners $name]
        set ip3 [dict get $figures iip3_dbv]
        set nef [dict get $figures nef]
        set pn [expr {[sfdr::noise_power [expr {$gm * 1e-6}] $nef $f0 $q $n [dict get $term temp_k]]
            + 10.0 * log10([dict get $term cells] + [dict get $term strings] / $nef)}]
        foreach side {above below} {
            if {$side eq "above"} {
                set value [sfdr::above $ip3 $pn $f0 $bw [expr {$f0 + $offset}] [dict get $term fzh]]
            } else {
                set value [sfdr::below $ip3 $pn $f0 $bw [expr {$f0 - $offset}] [dict get $term fzl]]
            }
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list $value $name $side]
            }
        }
        set peak [expr {max($peak, sqrt(2.0) * pow(10.0, min($pn + $target, (2.0 * $ip3 + $pn) / 3.0) / 20.0))}]
    }
    lappend worst $peak
}

# One point of the search: the device stage for GM uS and UNITS, sized again
# for the signal of its own SFDR point when it lacks the headroom for it, as
# size::run does. Returns a dict: status (refused, short or ok), gm_us,
# units, and for a sized point sfdr_db, corner, side, peak, current_ma,
# area_um2; for a refused one its message, and gm: high when the pair
# cannot reach the loop gain (a smaller Gm mends it), low for every other
# refusal (headroom, common capacitance, phase), which a larger Gm mends.
proc search::evaluate {tables spec passives terms gm units} {
    variable count
    variable limit
    set spec [dict replace $spec gm_us $gm]
    set f0 [expr {[dict get $spec f0_mhz] * 1e6}]
    set ca_max [expr {0.98 * [size::ca_limit [size::design $spec $f0 {}]]}]
    set point [dict create gm_us $gm units $units]
    set peak 0.2
    foreach pass {1 2} {
        if {$count >= $limit} {
            return -code error -errorcode {SEARCH LIMIT} "the search stopped at its limit of $limit device-stage evaluations (search::limit)"
        }
        incr count
        if {[catch {devices::design $tables $spec $passives $units $peak $ca_max} result options]} {
            set side [expr {[dict get $options -errorcode] eq {SIZER GM_HIGH} ? "high" : "low"}]
            return [dict merge $point [dict create status refused gm $side message $result]]
        }
        lassign [sfdr $spec $terms $gm [dict get $result corners]] worst corner side needed
        set tight [devices::tightest $tables $spec $passives [dict get $result sizes] [dict get $result currents] $needed]
        if {[lindex $tight 2] >= [dict get $spec headroom_v]} {
            break
        }
        if {$pass == 2 || $needed <= $peak} {
            return [dict merge $point [dict create status refused gm low message \
                "[lindex $tight 0]: [format %.3f [lindex $tight 2]] V above vdsat at [lindex $tight 1] with [format %.3f $needed] V of signal"]]
        }
        set peak $needed
    }
    set derived [size::derive $spec $result]
    set design [size::design $derived [dict get $terms fres] [dict get $terms in_ratio]]
    set area [expr {[lindex [size::capacitors $design $derived] 1] / [dict get $terms carea]}]
    set target [expr {[dict get $spec sfdr_min_db] + [dict get $spec sfdr_margin_db]}]
    dict merge $point [dict create status [expr {$worst >= $target ? "ok" : "short"}] \
        sfdr_db $worst corner $corner side $side peak $peak \
        current_ma [current $spec [dict get $terms cap] $units] area_um2 $area]
}

# The point of least Gm that the device stage accepts at a tail of UNITS:
# bisection on a log scale between the loop-gain bound, where the pair has
# no room for a larger Gm, and that bound over span. Appends every point
# tried to the variable POINTS of the caller; returns the point or "".
proc search::least_gm {tables spec passives terms units points} {
    variable span
    upvar 1 $points tried
    set high [on_grid [bound $tables $spec $units]]
    set low [on_grid [expr {$high / $span}]]
    if {$low <= 0} {
        return ""
    }
    set at [evaluate $tables $spec $passives $terms $low $units]
    lappend tried $at
    if {[dict get $at status] ne "refused"} {
        return $at
    }
    if {[dict get $at gm] eq "high"} {
        return ""
    }
    lassign [bisect $tables $spec $passives $terms $units $low $high \
        {apply {{at} {expr {[dict get $at status] eq "refused" && [dict get $at gm] eq "low"}}}} tried] - highs
    foreach at [lreverse $highs] {
        if {[dict get $at status] ne "refused"} {
            return $at
        }
    }
    return ""
}

# The greatest Gm on the grid at a tail of UNITS whose point still meets
# the target, from FROM, a point that meets it: bisection on a log scale up
# to the loop-gain bound, since the SFDR falls as Gm rises. Appends every
# point tried to the variable POINTS of the caller.
proc search::most_gm {tables spec passives terms units from points} {
    upvar 1 $points tried
    lassign [bisect $tables $spec $passives $terms $units [dict get $from gm_us] [on_grid [bound $tables $spec $units]] \
        {apply {{at} {expr {[dict get $at status] eq "ok"}}}} tried] lows
    expr {[llength $lows] ? [lindex $lows end] : $from}
}

# steps halvings on a log scale of the span of Gm from LOW to HIGH uS at a
# tail of UNITS, on the grid. BELOW, a command prefix, answers 1 for a
# point below the edge sought, which becomes the lower end, and 0 for one
# above it. Appends every point to the variable POINTS of the caller and
# returns the points that became the lower end and those that became the
# upper end, each in the order tried.
proc search::bisect {tables spec passives terms units low high below points} {
    variable steps
    upvar 1 $points tried
    set lows {}
    set highs {}
    for {set i 0} {$i < $steps} {incr i} {
        set middle [on_grid [expr {sqrt($low * $high)}]]
        if {$middle <= $low || $middle >= $high} {
            break
        }
        set at [evaluate $tables $spec $passives $terms $middle $units]
        lappend tried $at
        if {[{*}$below $at]} {
            set low $middle
            lappend lows $at
        } else {
            set high $middle
            lappend highs $at
        }
    }
    list $lows $highs
}

# CHECK of the point AT, counted as a device-stage evaluation: {current_ma
# MA} or {reason TEXT}
proc search::whole {check spec at} {
    variable count
    variable limit
    if {$count >= $limit} {
        return -code error -errorcode {SEARCH LIMIT} "the search stopped at its limit of $limit device-stage evaluations (search::limit)"
    }
    incr count
    set answer [{*}$check [dict replace $spec gm_us [dict get $at gm_us]] [dict get $at units] [dict get $at peak]]
    if {[catch {dict size $answer}] || !([dict exists $answer current_ma] && [string is double -strict [dict get $answer current_ma]]
            || [dict exists $answer reason])} {
        error "search: the whole-cell check of [dict get $at gm_us] uS and [dict get $at units] units answered \"$answer\", neither a current_ma nor a reason"
    }
    return $answer
}

# The point of SPEC (without gm_us) of least current that meets the target.
# 1. The least tail whose least Gm (least_gm) meets it, the even unit counts
#    within idd_max_ma tried upward: each two units of tail add more current
#    to the filter than any choice of Gm at one tail moves it. (The device
#    stage's headroom does not grow with the tail everywhere, so a tail is
#    not skipped by bisection.)
# 2. At that tail, the greatest Gm that meets it (most_gm).
# 3. The whole cell at whole_points values of Gm from the first to the
#    second: CHECK, a command prefix called with the spec with gm_us, the
#    units and the peak of a point, returns {current_ma MA}, the filter's
#    current at the worst corner's code, when it accepts the whole cell
#    (tuning array, trim, bias cell, and that current within idd_max_ma),
#    and {reason TEXT} when not. Of the accepted points the one of least
#    current wins, of equal currents the least capacitor area (pick). When
#    CHECK accepts none the next tail up is tried.
# Returns the chosen point (a dict of evaluate, with the whole cell's
# current) with count (device-stage evaluations, a whole-cell check
# counting as one), points (every point of the device stage tried) and
# refused (the points that CHECK refused, with its reason).
proc search::run {tables spec passives terms check} {
    variable count
    set count 0
    set budget [dict get $spec idd_max_ma]
    set cap [dict get $terms cap]
    set tails {}
    for {set units 2} {[current $spec $cap $units] <= $budget} {incr units 2} {
        lappend tails $units
    }
    if {![llength $tails]} {
        error "idd_max_ma: $budget mA leaves no pair tail of two units for [expr {[dict get $spec order] + 3}] cells and the bias"
    }
    set points {}
    set refused {}
    set stopped ""
    if {[catch {walk $tables $spec $passives $terms $check $tails points refused} chosen options]} {
        if {[dict get $options -errorcode] ne {SEARCH LIMIT}} {
            return -options $options $chosen
        }
        set stopped $chosen
    } elseif {$chosen ne ""} {
        return [dict merge $chosen [dict create count $count points $points refused $refused]]
    }
    refusal $spec $cap $points $refused $stopped
}

# The three steps of run over TAILS; appends to the caller's variables
# POINTS and REFUSED; returns the chosen point or "" when no tail has one.
proc search::walk {tables spec passives terms check tails points refusals} {
    variable whole_points
    upvar 1 $points tried $refusals refused
    foreach units $tails {
        set bottom [least_gm $tables $spec $passives $terms $units tried]
        if {$bottom eq "" || [dict get $bottom status] ne "ok"} {
            continue
        }
        set top [most_gm $tables $spec $passives $terms $units $bottom tried]
        # the whole cell at whole_points values of Gm from the least to the
        # greatest that meets the target, evenly on a log scale
        set candidates [list $bottom]
        set ratio [expr {[dict get $top gm_us] / [dict get $bottom gm_us]}]
        for {set j 1} {$j < $whole_points - 1} {incr j} {
            set gm [on_grid [expr {[dict get $bottom gm_us] * pow($ratio, double($j) / ($whole_points - 1))}]]
            if {$gm <= [dict get [lindex $candidates end] gm_us] || $gm >= [dict get $top gm_us]} {
                continue
            }
            set at [evaluate $tables $spec $passives $terms $gm $units]
            lappend tried $at
            if {[dict get $at status] eq "ok"} {
                lappend candidates $at
            }
        }
        if {$top ne $bottom} {
            lappend candidates $top
        }
        set accepted {}
        foreach at $candidates {
            set answer [whole $check $spec $at]
            if {[dict exists $answer current_ma]} {
                lappend accepted [dict replace $at current_ma [dict get $answer current_ma]]
            } else {
                lappend refused [dict merge $at [dict create message [dict get $answer reason]]]
            }
        }
        if {![llength $accepted]} {
            continue
        }
        # the least current of the whole cells, and of equal ones the least
        # capacitor area
        return [lindex $accepted [pick $accepted]]
    }
    return ""
}

# The refusal of a search that found no point: the best SFDR of POINTS with
# its point, and the tail that the target would need
proc search::refusal {spec cap points refused stopped} {
    variable count
    set budget [dict get $spec idd_max_ma]
    set sized [lmap point $points {
        if {[dict get $point status] eq "refused"} continue
        set point
    }]
    if {![llength $sized]} {
        set last [expr {[llength $points] ? " ([dict get [lindex $points end] message])" : ""}]
        error "search: the device stage sizes no cell of Gm and tail within idd_max_ma ($budget mA) in $count device-stage evaluations$last[expr {$stopped ne "" ? "; $stopped" : ""}]"
    }
    set best [lindex $sized 0]
    foreach point $sized {
        if {[dict get $point sfdr_db] > [dict get $best sfdr_db]} {
            set best $point
        }
    }
    set target [expr {[dict get $spec sfdr_min_db] + [dict get $spec sfdr_margin_db]}]
    set short [expr {$target - [dict get $best sfdr_db]}]
    set text "search: no point meets sfdr_min_db plus sfdr_margin_db ([format %.2f $target] dB) within idd_max_ma ($budget mA) in $count device-stage evaluations; the best is [format %.2f [dict get $best sfdr_db]] dB ([dict get $best side] the band at [dict get $best corner]) at Gm [dict get $best gm_us] uS and a tail of [expr {[dict get $best units] * [dict get $spec iref_ua]}] uA, [format %.3f [dict get $best current_ma]] mA"
    if {$short > 0} {
        # IP3 - PN must rise by 1.5 times the SFDR short, and grows as the
        # tail squared
        set tail [expr {[dict get $best units] * [dict get $spec iref_ua] * pow(10.0, 1.5 * $short / 20.0)}]
        set need [current $spec $cap [expr {$tail / [dict get $spec iref_ua]}]]
        append text "; the target would need a tail of [format %.0f $tail] uA, [format %.3f $need] mA, by IP3 - PN growing as the tail squared"
    }
    if {$stopped ne ""} {
        append text "; $stopped"
    }
    if {[llength $refused]} {
        append text "; whole cells refused: [join [lmap point $refused {format {%s uS, %d units: %s} [dict get $point gm_us] [dict get $point units] [dict get $point message]}] {; }]"
    }
    error $text
}
