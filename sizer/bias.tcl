set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]

# The bias cell: the reference diode MR that every nMOS tail copies, a
# share of the reference mirrored into the pMOS diode MP0 of 64 DAC
# units, the trim DAC (fixed parts MPA and MPB, bits MU0 up steered by
# MSA/MSB into the diodes MDA and MDB), and MPV, which drives a share of
# the reference into a string of equal rppd segments for vcm. vcm then
# follows rppd: it falls at ff_cold, where the cell's Gm is high and a lower
# input common mode takes some of that back, and rises at ss_hot.

namespace eval bias {
    # the DAC's pMOS unit and the units of MP0
    variable unit_w 0.5
    variable unit_l 2.0
    variable diode_units 64

    # switches and inverters of the DAC
    variable switch {w 1 l 0.5}
    variable inverter_p {w 1 l 0.5}
    variable inverter_n {w 0.5 l 0.5}

    # segments of the vcm string
    variable segments 9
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
    # MN1 copies the reference's share for MP0's units at MR's length; at
    # the first divider it is MR's twin (a longer MN1 at a quarter carried
    # 4% more than its share)
    set share [expr {$unit_w * $diode_units / double([dict get $trim divider])}]
    dict set devices MN1 [list model sg13_hv_nmos w $share l $unit_l ng 1 m 1]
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

    # vcm string and its decoupling
    variable segments
    set unit [dict get $trim unit]
    set units [expr {max(1, int(round([dict get $spec vcm_ua] * 1e-6 / $unit)))}]
    dict set devices MPV [pmos $units]
    set string [expr {[dict get $spec vcm_v] / ($units * $unit)}]
    set length [devices::round_to [devices::rppd_length $passives [expr {$string / $segments}] [dict get $spec array_r_w_um]] 0.01]
    for {set j 1} {$j <= $segments} {incr j} {
        dict set devices RVB$j [list model rppd w [dict get $spec array_r_w_um] l $length b 0 m 1]
    }
    set side [devices::round_to [expr {sqrt([dict get $spec vcm_cap_pf] * 1e-12 / [dict get $passives carea typ])}] $devices::grid]
    dict set devices CV [list model cap_cmim w $side l $side m 1]

    set dac [expr {([dict get $trim fixed_a] + [dict get $trim fixed_b] + [dict get $trim top]) * $unit}]
    set current [expr {$diode_units * $unit + $dac + $units * $unit}]
    dict create devices $devices current $current vcm_units $units string_ohm $string dac $dac
}
