set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]

# The bias cell: the reference diode MR that every nMOS tail copies, a
# share of the reference mirrored into the pMOS diode MP0 of 16 DAC
# units, the trim DAC (fixed parts MPA and MPB, bits MU0 up steered by
# MSA/MSB into the diodes MDA and MDB), and a divider of equal rppd
# segments for vcm.

namespace eval bias {
    # the DAC's pMOS unit and the units of MP0
    variable unit_w 0.5
    variable unit_l 2.0
    variable diode_units 16

    # switches and inverters of the DAC
    variable switch {w 1 l 0.5}
    variable inverter_p {w 1 l 0.5}
    variable inverter_n {w 0.5 l 0.5}

    # the divider has at most this many segments
    variable segments_max 24
}

# The counts of divider segments below and above vcm whose ratio is
# nearest RATIO, the fewest among equals
proc bias::divider {ratio} {
    variable segments_max
    set best ""
    for {set total 2} {$total <= $segments_max} {incr total} {
        set below [expr {int(round($ratio * $total))}]
        if {$below < 1 || $below >= $total} {
            continue
        }
        set error [expr {abs(double($below) / $total - $ratio)}]
        if {$best eq "" || $error < [lindex $best 2] - 1e-12} {
            set best [list $below [expr {$total - $below}] $error]
        }
    }
    if {$best eq ""} {
        error "vcm_v: no divider of at most $segments_max segments gives a ratio of $ratio"
    }
    return $best
}

# A unit drawn as one narrow finger carried about a third more than its
# share against bits drawn as single wide fingers, so every source of the
# DAC is whole units, one finger each.
proc bias::pmos {units} {
    variable unit_w
    variable unit_l
    list model sg13_hv_pmos w [expr {$units * $unit_w}] l $unit_l ng $units m 1
}

# Devices of the bias cell for SPEC and the trim of TRIM (trim::design),
# with the tail of the quad, and the cell's own current in A at the
# nominal supply
proc bias::design {spec passives trim} {
    variable diode_units
    variable switch
    variable inverter_p
    variable inverter_n
    set devices {}
    set unit_w $devices::unit_w
    set unit_l $devices::unit_l
    dict set devices MR [list model sg13_hv_nmos w $unit_w l $unit_l ng 1 m 1]
    # MN1 copies a share of the reference through a longer gate, so that
    # its finger is as wide as MR's and the narrow-width effect is common
    set share [expr {$unit_l * [dict get $trim divider] / double($diode_units)}]
    dict set devices MN1 [list model sg13_hv_nmos w $unit_w l $share ng 1 m 1]
    dict set devices MP0 [pmos $diode_units]
    dict set devices MPA [pmos [dict get $trim fixed_a]]
    dict set devices MPB [pmos [dict get $trim fixed_b]]
    for {set k 0} {$k < [dict get $spec trim_bits]} {incr k} {
        dict set devices MU$k [pmos [expr {1 << $k}]]
        foreach name [list MSA$k MSB$k] {
            dict set devices $name [list model sg13_hv_pmos w [dict get $switch w] l [dict get $switch l] ng 1 m 1]
        }
        dict set devices MIP$k [list model sg13_hv_pmos w [dict get $inverter_p w] l [dict get $inverter_p l] ng 1 m 1]
        dict set devices MIN$k [list model sg13_hv_nmos w [dict get $inverter_n w] l [dict get $inverter_n l] ng 1 m 1]
    }
    set tail [dict get $trim tail]
    foreach name {MDA MDB} {
        dict set devices $name [list model sg13_hv_nmos w [dict get $tail w] l [dict get $tail l] ng [dict get $tail ng] m 1]
    }

    # divider and its decoupling
    lassign [divider [expr {[dict get $spec vcm_v] / [dict get $spec vdd_v]}]] below above
    set count [expr {$below + $above}]
    set segment [expr {[dict get $spec vdd_v] / ([dict get $spec vcm_ua] * 1e-6 * $count)}]
    set length [devices::round_to [devices::rppd_length $passives $segment [dict get $spec array_r_w_um]] 0.01]
    for {set j 1} {$j <= $above} {incr j} {
        dict set devices RVT$j [list model rppd w [dict get $spec array_r_w_um] l $length b 0 m 1]
    }
    for {set j 1} {$j <= $below} {incr j} {
        dict set devices RVB$j [list model rppd w [dict get $spec array_r_w_um] l $length b 0 m 1]
    }
    set side [devices::round_to [expr {sqrt([dict get $spec vcm_cap_pf] * 1e-12 / [dict get $passives carea typ])}] $devices::grid]
    dict set devices CV [list model cap_cmim w $side l $side m 1]

    set unit [dict get $trim unit]
    set dac [expr {([dict get $trim fixed_a] + [dict get $trim fixed_b] + [dict get $trim top]) * $unit}]
    set current [expr {$diode_units * $unit + $dac + [dict get $spec vcm_ua] * 1e-6}]
    dict create devices $devices current $current ratio [expr {double($below) / $count}] \
        below $below above $above segment_ohm $segment dac $dac
}
