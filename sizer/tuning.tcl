set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]

# The tuning array of gm_cell. The input pair keeps N units of the code's
# least step and the nominal code adds the rest, so that the pair sized by
# the device stage is the whole cell at that code. Bits 2 and up are copies
# of the input pair scaled by their weight, each with its own tail behind a
# switch. Bits 0 and 1 would need degeneration resistors of several hundred
# kilohms, whose own capacitance raised their Gm at f0 by 15% in the first
# cut, so they switch an rppd across each degeneration resistor instead.

namespace eval tuning {
    # rppd segments in series in the array, by bit; the schematic draws
    # these counts
    variable segments {0 4 1 2 2 2}

    # the fingers of the bits from 3 up are the width of bit 3
    variable unit_bit 3

    # width grid of the array's devices, finer than the device stage's so
    # that the weights of the upper bits stay within a tenth of a step
    variable grid 0.01
}

proc tuning::round_up {value step} {
    expr {double([format %.6g [expr {$step * ceil($value / $step - 1e-9)}]])}
}

# weight of each bit in steps of the code, the top one leading by MARGIN
proc tuning::weights {bits margin} {
    set weights {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend weights [expr {double(1 << $k) + ($k == $bits - 1 ? $margin : 0.0)}]
    }
    return $weights
}

# The input pair's share N in steps, and the nominal code, from the Gm
# factor of every corner against tt (corner -> factor). The step at the
# lowest code, 1 / N, keeps tune_margin free below tune_step_pct; among the
# codes the one with the best least margin of the span at both ends wins.
proc tuning::plan {spec factors} {
    set bits [dict get $spec tune_bits]
    set top [expr {(1 << $bits) - 1}]
    set span [expr {$top + [dict get $spec msb_margin_lsb]}]
    set names [dict keys $factors]
    set values [dict values $factors]
    set fast [lindex $names [lindex [nodal::pick $values greatest] 0]]
    set slow [lindex $names [lindex [nodal::pick $values least] 0]]
    set high [dict get $factors $fast]
    set low [dict get $factors $slow]
    set n [expr {int(ceil(100.0 / [dict get $spec tune_step_pct] * (1.0 + [dict get $spec tune_margin]) - 1e-9))}]
    set best ""
    for {set code 0} {$code <= $top} {incr code} {
        set total [expr {double($n + $code)}]
        set bottom [expr {log([dict get $spec tune_low] / ($n / $total * $high))}]
        set ceiling [expr {log(($n + $span) / $total * $low / [dict get $spec tune_high])}]
        set margin [expr {min($bottom, $ceiling)}]
        if {$best eq "" || $margin > [dict get $best margin]} {
            set best [dict create main $n code $code margin $margin fast $fast slow $slow]
        }
    }
    if {[dict get $best margin] < 0} {
        error "tune_low, tune_high: $bits bits with a step of at most [dict get $spec tune_step_pct]% span [format %.3f [expr {($n + $span) / double($n) }]]:1, less than the [format %.3f [expr {[dict get $spec tune_high] / [dict get $spec tune_low] * $high / $low}]]:1 that tune_low and tune_high need with the Gm of $fast [format %.3f $high] and of $slow [format %.3f $low] times that of tt"
    }
    return $best
}

# Gm of the input pair with a degeneration of R ohm at CORNER
proc tuning::pair_gm {tables main corner r} {
    set pair [devices::point $tables n pair $corner [dict get $main l] [dict get $main w] [dict get $main id]]
    dict get [devices::pair_figures $pair $r 0.0 0.0 1.0] gm
}

proc tuning::parallel {r x} {
    expr {$x eq "" ? $r : $r * $x / ($r + $x)}
}

# The rppd across each degeneration resistor of the input pair that adds
# WEIGHT steps of its Gm at tt, in ohm; a step is the pair's Gm over N.
proc tuning::shunt {tables main r n weight} {
    set base [pair_gm $tables $main tt $r]
    set target [expr {$base * (1.0 + $weight / double($n))}]
    set high [expr {1e4 * $r}]
    set low [expr {$r / 1e3}]
    if {[pair_gm $tables $main tt [parallel $r $high]] >= $target || [pair_gm $tables $main tt [parallel $r $low]] <= $target} {
        error "tune_bits: no rppd across the degeneration gives a step of $weight"
    }
    for {set i 0} {$i < 80} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[pair_gm $tables $main tt [parallel $r $middle]] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# {w ng} of a device of width W as fingers of FINGER um, at least one
proc tuning::fingers {w finger} {
    variable grid
    set ng [expr {max(1, int(round($w / $finger)))}]
    list [devices::round_to $w $grid] $ng
}

# Sizes of the array for the device stage's SIZES and CURRENTS and the Gm
# factors of the corners. Returns the plan, the weights, the input pair's
# sizes as main, and bits, a dict by bit of its sizes.
proc tuning::design {tables spec passives sizes currents factors} {
    variable segments
    variable unit_bit
    variable grid
    set plan [plan $spec $factors]
    set n [dict get $plan main]
    set total [expr {double($n + [dict get $plan code])}]
    set bits [dict get $spec tune_bits]
    set weights [weights $bits [dict get $spec msb_margin_lsb]]
    set share [expr {$n / $total}]
    set tt [dict get $spec corners tt]
    set r_nominal [devices::rppd $passives $tt [dict get $sizes r_w] [dict get $sizes r_l]]
    set unit_finger [expr {[dict get $sizes pair_w] * (1 << $unit_bit) / $total}]
    set tail_finger [expr {[dict get $sizes tail_w] * (1 << $unit_bit) / $total}]

    set main [dict create l [dict get $sizes pair_l] \
        w [expr {[dict get $sizes pair_w] * $share}] \
        id [expr {[dict get $currents half] * $share}] \
        tail [expr {[dict get $currents tail] * $share}]]
    # an even count, so that the pair's row splits each half in two
    set fingers [expr {2 * max(1, int(round($n / double(2 << $unit_bit))))}]
    lassign [fingers [dict get $main w] [expr {[dict get $main w] / $fingers}]] w ng
    dict set main w $w
    dict set main ng $ng
    lassign [fingers [expr {[dict get $sizes tail_w] * $share}] [expr {[dict get $sizes tail_w] * $share / $fingers}]] tw tng
    dict set main tail_w $tw
    dict set main tail_ng $tng
    set r_main [expr {$r_nominal / $share}]
    dict set main r [devices::rppd $passives $tt [dict get $sizes r_w] [devices::round_to [devices::rppd_length $passives $r_main [dict get $sizes r_w]] 0.01]]
    dict set main r_l [devices::round_to [devices::rppd_length $passives $r_main [dict get $sizes r_w]] 0.01]

    set array_w [dict get $spec array_r_w_um]
    set result [dict create plan $plan weights $weights main $main bits {}]
    for {set k 0} {$k < $bits} {incr k} {
        set weight [lindex $weights $k]
        set count [expr {[dict exists $segments $k] ? [dict get $segments $k] : 1}]
        if {$k < 2} {
            set shunt [shunt $tables $main [dict get $main r] $n $weight]
            set length [devices::round_to [devices::rppd_length $passives [expr {$shunt / $count}] $array_w] 0.01]
            dict set result bits $k [dict create kind shunt weight $weight segments $count r_w $array_w r_l $length \
                r [expr {$count * [devices::rppd $passives $tt $array_w $length]}]]
            continue
        }
        set scale [expr {$weight / $total}]
        set finger_count [expr {$k >= $unit_bit ? 1 << ($k - $unit_bit) : 1}]
        lassign [fingers [expr {[dict get $sizes pair_w] * $scale}] [expr {[dict get $sizes pair_w] * $scale / $finger_count}]] w ng
        lassign [fingers [expr {[dict get $sizes tail_w] * $scale}] [expr {[dict get $sizes tail_w] * $scale / $finger_count}]] tw tng
        set r [expr {$r_nominal / $scale}]
        set length [devices::round_to [devices::rppd_length $passives [expr {$r / $count}] $array_w] 0.01]
        set current [expr {[dict get $currents tail] * $scale}]
        set switch_w [round_up [expr {max(0.5, $current * 1e5)}] 0.5]
        dict set result bits $k [dict create kind pair weight $weight segments $count \
            w $w ng $ng tail_w $tw tail_ng $tng r_w $array_w r_l $length current $current \
            switch_w $switch_w switch_ng [expr {int(ceil($switch_w / $devices::finger_max))}]]
    }
    return $result
}

# Gm at CORNER of every code from 0 to the top, in S, for the array of
# DESIGN: the input pair with the shunts of the bits that are on, plus the
# scaled pairs.
proc tuning::codes {tables passives spec design corner} {
    set main [dict get $design main]
    set corner_spec [dict get $spec corners $corner]
    set r [devices::rppd $passives $corner_spec [dict get $spec r_w_um] [dict get $main r_l]]
    set bits [dict get $design bits]
    set count [dict size $bits]
    set n [dict get $design plan main]
    set shunts {}
    foreach k {0 1} {
        if {[dict exists $bits $k]} {
            set bit [dict get $bits $k]
            dict set shunts $k [expr {[dict get $bit segments] * [devices::rppd $passives $corner_spec [dict get $bit r_w] [dict get $bit r_l]]}]
        }
    }
    set base [pair_gm $tables $main $corner $r]
    set low {}
    foreach state {0 1 2 3} {
        set degeneration $r
        foreach k {0 1} {
            if {($state >> $k) & 1 && [dict exists $shunts $k]} {
                set degeneration [parallel $degeneration [dict get $shunts $k]]
            }
        }
        lappend low [pair_gm $tables $main $corner $degeneration]
    }
    set codes {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set gm [lindex $low [expr {$code & 3}]]
        for {set k 2} {$k < $count} {incr k} {
            if {($code >> $k) & 1} {
                set gm [expr {$gm + $base * [dict get $bits $k weight] / $n}]
            }
        }
        lappend codes $gm
    }
    return $codes
}

# Span and steps of a list of Gm over the codes: the first and last, and
# the largest and least step against the lower code, in %
proc tuning::steps {values} {
    if {[llength $values] < 2} {
        error "steps: [llength $values] values, at least two are needed"
    }
    set i 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "steps: value $i is \"$value\""
        }
        incr i
    }
    set largest ""
    set least ""
    for {set i 1} {$i < [llength $values]} {incr i} {
        set below [lindex $values [expr {$i - 1}]]
        set step [expr {100.0 * ([lindex $values $i] / $below - 1.0)}]
        if {$largest eq "" || $step > $largest} {
            set largest $step
        }
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    dict create first [lindex $values 0] last [lindex $values end] step_max_pct $largest step_min_pct $least
}

# the code whose Gm is nearest TARGET
proc tuning::nearest {values target} {
    set errors [lmap value $values {expr {abs($value - $target)}}]
    lindex [nodal::pick $errors least] 0
}
