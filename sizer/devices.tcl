set here [file dirname [file normalize [info script]]]
foreach part {models nodal} {
    source [file join $here $part.tcl]
}
source [file join [file dirname $here] layout lib.tcl]

# The transistor and resistor sizes of gm_cell from the kit's curves in
# models/: a source-degenerated nMOS pair with its tail, pMOS loads whose
# gates are the common-mode node cmc, and a common-mode amplifier of two
# nMOS pairs into the diodes MPC and MPX. Voltages in V, currents in A,
# lengths in um unless a name says otherwise.

namespace eval devices {
    variable pi 3.14159265358979
    variable points
    array set points {}

    # bias points of the tables, {vds vbs}, pMOS as magnitudes
    variable bias {
        pair  {1.0 -0.8}
        tail  {0.6 0}
        sense {1.3 -0.65}
        load  {1.3 0}
        switch {0.5 -2.0}
    }

    # the nMOS reference of the benches and the bias cell: every nMOS current
    # source is a whole number of these units
    variable unit_w 4.0
    variable unit_l 2.0

    # layout: fingers no wider than this, widths on this grid, and the
    # lanes of each row of layout/gm_cell.tcl, which set the narrowest finger
    variable finger_max 10.0
    variable grid 0.05
    variable row_lanes {pair 4 tail 4 sense 4 load 5}

    # pair overdrives tried at tt, from moderate to strong inversion
    variable pair_vov {0.06 0.40 0.01}

    # The cmloop bench of the hand first cut needed 2.2 to 2.3 pF of Ca
    # where gloop / (2 pi f_cmc) from this model gives 1.24 to 1.29 pF (CI
    # run at commit 32ff827), so the model's figure is scaled by this.
    variable ca_scale 1.8

    # wiring on cmc, the gap between the pole that the cmloop bench found
    # for the hand first cut (24 to 30 MHz, same run) and the pole of its gate
    # capacitance alone
    variable cmc_wire 25e-15
}

proc devices::round_to {value step} {
    expr {double([format %.6g [expr {$step * round($value / $step)}]])}
}

# one table per device type, read once; the points kept from tables read
# before go with them
proc devices::tables {root} {
    variable points
    array unset points
    dict create \
        n [models::read [file join $root models sg13_hv_nmos.tbl]] \
        p [models::read [file join $root models sg13_hv_pmos.tbl]]
}

# COLUMN of device TYPE at ROLE's bias point, where BY is VALUE
proc devices::look {tables type role corner l column by value} {
    variable bias
    lassign [dict get $bias $role] vds vbs
    models::lookup [dict get $tables $type] $corner $l $vds $vbs $column $by $value
}

# operating point of a device of width W carrying ID; the device stage asks
# for the same loads and sources at every candidate pair, so points are kept
# by table, bias point and size
proc devices::point {tables type role corner l w id} {
    variable bias
    variable points
    set key [list [dict get $tables $type path] $role $corner $l $w $id]
    if {[info exists points($key)]} {
        return $points($key)
    }
    lassign [dict get $bias $role] vds vbs
    set point [models::row [dict get $tables $type] $corner $l $vds $vbs id_w_ua [expr {$id * 1e6 / $w}]]
    dict set point id $id
    dict set point w $w
    dict set point l $l
    foreach {name column} {gm gm_id gmb gmb_id gds gds_id} {
        dict set point $name [expr {[dict get $point $column] * $id}]
    }
    set points($key) $point
}

# W as {w ng} on the layout grid, fingers a multiple of STEP, no finger
# narrower than the lanes of ROLE's row allow
proc devices::fingers {w step role} {
    variable finger_max
    variable grid
    variable row_lanes
    set least [lay::finger_min [dict get $row_lanes $role]]
    set ng [expr {$step * int(ceil($w / $finger_max / $step))}]
    set finger [expr {max([round_to [expr {$w / $ng}] $grid], $least)}]
    list [expr {$ng * $finger}] $ng
}

# rppd of width W and length L at CORNER of the spec, and L for R at typ
proc devices::rppd {passives corner w l} {
    set dt [expr {[dict get $corner temp_c] - 27.0}]
    set sheet [expr {[dict get $passives rsh [dict get $corner res]]
        * (1.0 + [dict get $passives tc1] * $dt + [dict get $passives tc2] * $dt * $dt)}]
    set weff [expr {$w + [dict get $passives weff_delta] * 1e6}]
    expr {2.0 * [dict get $passives rzspec] / ($w * 1e-6) + $sheet * $l / $weff}
}

# capacitance of an rppd W by L um to its body, in F; the kit's model puts
# half of it at each end
proc devices::rppd_cap {passives w l} {
    set head [expr {[dict get $passives rppd_head] * 1e6}]
    expr {[dict get $passives rppd_ca] * ($l + $head) * $w + 2.0 * [dict get $passives rppd_cp] * ($l + $head + $w)}
}

proc devices::rppd_length {passives r w} {
    set weff [expr {$w + [dict get $passives weff_delta] * 1e6}]
    set body [expr {$r - 2.0 * [dict get $passives rzspec] / ($w * 1e-6)}]
    if {$body <= 0} {
        error "degeneration: [format %.0f $r] ohm is less than the ends of an rppd $w um wide"
    }
    expr {$body * $weff / [dict get $passives rsh typ]}
}

# Transconductance, input intercept and noise of the degenerated pair. The
# tail holds the sum of both halves, so their common source moves to take
# out the even-order current. That leaves g3 - 2 g2^2 / g1 as the pair's
# third-order term, which the degeneration divides by (1 + T)^4 against
# (1 + T) for the first-order term. Returns Gm in S, the intercept as V
# peak of one tone, the noise excess factor against 8kT/Gm, the loop gain
# T, and the lag of Gm at F in degrees, which comes from the current of Cgs
# that the degeneration turns away from the drain.
proc devices::pair_figures {pair r gamma_load gm_load f} {
    variable pi
    set id [dict get $pair id]
    set g1 [dict get $pair gm]
    set gmb [dict get $pair gmb]
    set g2 [expr {[dict get $pair gm2_id] * $id / 2.0}]
    set g3 [expr {[dict get $pair gm3_id] * $id / 6.0}]
    set loop [expr {($g1 + $gmb) * $r}]
    set gm [expr {$g1 / (2.0 * (1.0 + $loop))}]
    set b1 [expr {$g1 / (1.0 + $loop)}]
    set b3 [expr {($g3 - 2.0 * $g2 * $g2 / $g1) / pow(1.0 + $loop, 4)}]
    set intercept [expr {$b3 == 0 ? 1e9 : sqrt(16.0 / 3.0 * abs($b1 / $b3))}]
    set body [expr {1.0 + $gmb / $g1}]
    set nef [expr {$gm * ($r * $body * $body + [dict get $pair gamma] / $g1)
        + $gamma_load * $gm_load / (4.0 * $gm)}]
    set cgs [expr {[dict get $pair cgg_w_ff] * 1e-15 * [dict get $pair w]}]
    set lag [expr {atan(2.0 * $pi * $f * $cgs * ($g1 + $gmb) * (1.0 + $gmb * $r) * $r
        / ($g1 * (1.0 + $loop))) * 180.0 / $pi}]
    dict create gm $gm iip3_v $intercept nef $nef loop $loop lag_deg $lag
}

proc devices::dbv {peak} {
    expr {20.0 * log10($peak / sqrt(2.0))}
}

# Common capacitance that the common-mode loop of one cell needs, in F:
# gloop = (gm_L / gm_pc) gm_sense on each output, against the pole of cmc,
# gm_pc over the gates of both loads and MPC.
proc devices::cm_loop {tables corner sizes currents} {
    variable ca_scale
    variable cmc_wire
    variable pi
    set l [dict get $sizes load_l]
    set load [point $tables p load $corner $l [dict get $sizes load_w] [dict get $currents load]]
    set diode [point $tables p load $corner $l [dict get $sizes diode_w] [dict get $currents diode]]
    set sense [point $tables n sense $corner [dict get $sizes sense_l] [dict get $sizes sense_w] [dict get $currents sense]]
    set gloop [expr {[dict get $load gm] / [dict get $diode gm] * [dict get $sense gm]}]
    set cmc [expr {[dict get $load cgg_w_ff] * 1e-15 * (2.0 * [dict get $sizes load_w] + [dict get $sizes diode_w]) + $cmc_wire}]
    set pole [expr {[dict get $diode gm] / (2.0 * $pi * $cmc)}]
    dict create gloop $gloop pole_hz $pole ca [expr {$ca_scale * $gloop / (2.0 * $pi * $pole)}]
}

# currents of one cell whose pair's tail is UNITS reference units
proc devices::currents {spec units} {
    set iref [expr {[dict get $spec iref_ua] * 1e-6}]
    set tail [expr {$units * $iref}]
    set cmfb [expr {[dict get $spec cmfb_units] * $iref}]
    dict create tail $tail half [expr {$tail / 2.0}] load [expr {$tail / 2.0}] \
        cmfb $cmfb sense [expr {$cmfb / 2.0}] diode $cmfb cell [expr {$tail + 2.0 * $cmfb}]
}

# values from START to END in steps of STEP
proc devices::grid {start end step} {
    set values {}
    set count [expr {int(round(abs($end - $start) / $step))}]
    set sign [expr {$end < $start ? -1 : 1}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$start + $sign * $i * $step}]
    }
    return $values
}

# The widest overdrive at tt whose vdsat stays HEADROOM below ROOM, a
# dict of the room at each corner; returns {w ng}, or "" when none does.
proc devices::widest_overdrive {tables type role l id room headroom step} {
    foreach vov [grid 1.0 0.1 0.02] {
        if {[catch {look $tables $type $role tt $l id_w_ua vov_v $vov} density]} {
            continue
        }
        lassign [fingers [expr {$id * 1e6 / $density}] $step $role] w ng
        set fits 1
        dict for {corner volts} $room {
            if {[catch {point $tables $type $role $corner $l $w $id} point]
                    || [dict get $point vdsat_v] + $headroom > $volts} {
                set fits 0
                break
            }
        }
        if {$fits} {
            return [list $w $ng]
        }
    }
    return ""
}

# vcm at CORNER: the bias cell's string of rppd carries a copy of the
# reference, so vcm follows the sheet resistance and its temperature
proc devices::corner_vcm {spec passives name} {
    set typ [dict create res typ temp_c 27.0]
    expr {[dict get $spec vcm_v] * [rppd $passives [dict get $spec corners $name] 0.5 100.0] / [rppd $passives $typ 0.5 100.0]}
}

# The margin of every device's vds over its vdsat at CORNER with a signal
# of PEAK volts on each side of every input and output, as {name margin}.
proc devices::margins {tables spec passives sizes currents corner peak} {
    set name $corner
    set corner [dict get $spec corners $name]
    set vdd [dict get $corner vdd_v]
    set vcm [corner_vcm $spec $passives $name]
    set units_w [dict get $sizes tail_w]

    set pair [point $tables n pair $name [dict get $sizes pair_l] [dict get $sizes pair_w] [dict get $currents half]]
    set r [rppd $passives $corner [dict get $sizes r_w] [dict get $sizes r_l]]
    set loop [expr {([dict get $pair gm] + [dict get $pair gmb]) * $r}]
    set source [expr {$vcm - [dict get $pair vgs_v]}]
    set tail_node [expr {$source - [dict get $currents half] * $r}]
    set tail [point $tables n tail $name [dict get $sizes unit_l] $units_w [dict get $currents tail]]
    set drain_low [expr {$vcm - $peak}]
    set source_high [expr {$source + $peak * $loop / (1.0 + $loop)}]

    set load [point $tables p load $name [dict get $sizes load_l] [dict get $sizes load_w] [dict get $currents load]]
    set diode [point $tables p load $name [dict get $sizes load_l] [dict get $sizes diode_w] [dict get $currents diode]]
    set sense [point $tables n sense $name [dict get $sizes sense_l] [dict get $sizes sense_w] [dict get $currents sense]]
    set sense_tail [point $tables n tail $name [dict get $sizes unit_l] [dict get $sizes cmfb_w] [dict get $currents cmfb]]
    set common [expr {$vcm - [dict get $sense vgs_v]}]
    set cmx [expr {$vdd - [dict get $diode vgs_v]}]
    set steer [expr {2.0 * sqrt(2.0) / [dict get $sense gm_id]}]

    list \
        MT [expr {$tail_node - [dict get $tail vdsat_v]}] \
        M1 [expr {$drain_low - $source_high - [dict get $pair vdsat_v]}] \
        ML1 [expr {$vdd - $vcm - $peak - [dict get $load vdsat_v]}] \
        MCT1 [expr {$common - 0.5 * $peak - [dict get $sense_tail vdsat_v]}] \
        MC1 [expr {$cmx - $common - 0.5 * $peak - [dict get $sense vdsat_v]}] \
        cmfb_range [expr {$steer - $peak}]
}

# every figure of the sized cell at CORNER
proc devices::figures {tables spec passives sizes currents name} {
    set corner [dict get $spec corners $name]
    set pair [point $tables n pair $name [dict get $sizes pair_l] [dict get $sizes pair_w] [dict get $currents half]]
    set load [point $tables p load $name [dict get $sizes load_l] [dict get $sizes load_w] [dict get $currents load]]
    set r [rppd $passives $corner [dict get $sizes r_w] [dict get $sizes r_l]]
    set result [pair_figures $pair $r [dict get $load gamma] [dict get $load gm] [expr {[dict get $spec f0_mhz] * 1e6}]]
    set gds [expr {[dict get $pair gds] / (1.0 + [dict get $result loop] + [dict get $pair gds] * $r)}]
    set rout [expr {2.0 / ($gds + [dict get $load gds])}]
    set loop [cm_loop $tables $name $sizes $currents]

    # as an integrator into Gm / (2 pi f0): the lead of its finite gain less
    # the lag of Gm, positive for a lead
    set lead [expr {atan(1.0 / ([dict get $result gm] * $rout)) * 180.0 / $devices::pi}]
    dict create \
        gm_us [expr {[dict get $result gm] * 1e6}] \
        iip3_dbv [dbv [dict get $result iip3_v]] \
        nef [dict get $result nef] \
        loop_gain [dict get $result loop] \
        lag_deg [dict get $result lag_deg] \
        phase_error_deg [expr {$lead - [dict get $result lag_deg]}] \
        rout_kohm [expr {$rout / 1e3}] \
        r_ohm $r \
        pair_vov_v [dict get $pair vov_v] \
        cell_ua [expr {[dict get $currents cell] * 1e6}] \
        cm_gloop_us [expr {[dict get $loop gloop] * 1e6}] \
        cmc_pole_mhz [expr {[dict get $loop pole_hz] / 1e6}] \
        ca_need_pf [expr {[dict get $loop ca] * 1e12}]
}

# The device and corner with the least margin of vds over vdsat, and that
# margin, over every corner of SPEC.
proc devices::tightest {tables spec passives sizes currents peak} {
    set least ""
    foreach name [dict keys [dict get $spec corners]] {
        foreach {device margin} [margins $tables $spec $passives $sizes $currents $name $peak] {
            if {$least eq "" || $margin < [lindex $least 2]} {
                set least [list $device $name $margin]
            }
        }
    }
    return $least
}

# refuses SIZES when a device is left with less than the headroom
proc devices::check_headroom {tables spec passives sizes currents peak} {
    lassign [tightest $tables $spec $passives $sizes $currents $peak] device corner margin
    if {$margin < [dict get $spec headroom_v]} {
        error "$device: [format %.3f $margin] V above vdsat at $corner with [format %.3f $peak] V of signal a side, less than headroom_v ([dict get $spec headroom_v] V)"
    }
    return [list $device $corner $margin]
}

# the corner of FIGURES whose FIGURE is the least or greatest
proc devices::worst {figures figure which} {
    set names [dict keys $figures]
    set values [lmap name $names {dict get $figures $name $figure}]
    lindex $names [lindex [nodal::pick $values $which] 0]
}

# Sizes of gm_cell for SPEC with a tail of UNITS reference units, a signal
# of PEAK volts on each side at the SFDR point, and at most CA_MAX farads of
# common capacitance for one cell. Refuses with the device and the corner
# that cannot be sized.
proc devices::design {tables spec passives units peak ca_max} {
    variable unit_w
    variable unit_l
    set currents [currents $spec $units]
    set headroom [dict get $spec headroom_v]
    set vcm [dict get $spec vcm_v]
    set names [dict keys [dict get $spec corners]]
    set sizes [dict create unit_l $unit_l \
        tail_w [expr {$units * $unit_w}] tail_ng [expr {$units / 2}] \
        cmfb_w [expr {[dict get $spec cmfb_units] * $unit_w}] \
        sense_l [dict get $spec sense_l_um] \
        r_w [dict get $spec r_w_um]]

    # common-mode amplifier: the widest overdrive that its tail and the
    # sensing range allow
    set found 0
    foreach vov [grid 0.6 0.05 0.01] {
        if {[catch {look $tables n sense tt [dict get $sizes sense_l] id_w_ua vov_v $vov} density]} {
            continue
        }
        lassign [fingers [expr {[dict get $currents sense] * 1e6 / $density}] 1 sense] w ng
        set fits 1
        foreach name $names {
            set sense [point $tables n sense $name [dict get $sizes sense_l] $w [dict get $currents sense]]
            set sense_tail [point $tables n tail $name $unit_l [dict get $sizes cmfb_w] [dict get $currents cmfb]]
            set common [expr {$vcm - [dict get $sense vgs_v] - 0.5 * $peak}]
            if {$common - [dict get $sense_tail vdsat_v] < $headroom} {
                set fits 0
                break
            }
        }
        if {$fits} {
            dict set sizes sense_w $w
            set found 1
            break
        }
    }
    if {!$found} {
        error "MCT1: no common-mode amplifier leaves $headroom V above vdsat for its tail at every corner"
    }

    # loads: the longest that keeps the common-mode loop within CA_MAX
    set ca_margin [dict get $spec ca_margin]
    set tried {}
    set room [dict map {name corner} [dict get $spec corners] {
        expr {[dict get $corner vdd_v] - $vcm - $peak}
    }]
    foreach l [lreverse [models::lengths [dict get $tables p]]] {
        set load [widest_overdrive $tables p load $l [dict get $currents load] $room $headroom 1]
        if {$load eq ""} {
            lappend tried "$l um: no overdrive fits"
            continue
        }
        lassign $load w ng
        dict set sizes load_l $l
        dict set sizes load_w $w
        dict set sizes load_ng $ng
        # The diodes share the loads' row, so a narrow diode widens both;
        # the loads are then the diode's ratio where the grid allows.
        set ratio [expr {[dict get $currents load] / [dict get $currents diode]}]
        lassign [fingers [expr {$w / $ratio}] 1 load] diode_w diode_ng
        if {$diode_w * $ratio > $w + $devices::grid} {
            lassign [fingers [expr {$diode_w * $ratio}] 1 load] w ng
            dict set sizes load_w $w
            dict set sizes load_ng $ng
        }
        set exact [expr {$diode_w * $ratio}]
        if {abs($exact - [round_to $exact $devices::grid]) < 1e-9 && abs($exact - $w) < $devices::grid} {
            dict set sizes load_w [round_to $exact $devices::grid]
        }
        dict set sizes diode_w $diode_w
        dict set sizes diode_ng $diode_ng
        set loops {}
        foreach name $names {
            dict set loops $name [cm_loop $tables $name $sizes $currents]
        }
        set worst [worst $loops ca greatest]
        set ca [expr {[dict get $loops $worst ca] * $ca_margin}]
        if {$ca <= $ca_max} {
            dict set sizes ca_cell $ca
            dict set sizes ca_corner $worst
            break
        }
        lappend tried "$l um: [format %.3g [expr {$ca * 1e12}]] pF at $worst"
        dict unset sizes load_l
    }
    if {![dict exists $sizes load_l]} {
        error "ML1: the common-mode loop needs more than the [format %.3g [expr {$ca_max * 1e12}]] pF of Ca that a cell may have ([join $tried {; }])"
    }

    # pair: the length and overdrive with the best least IIP3 - 10 log NEF
    # over the corners among those that keep every device in saturation
    set gm_target [expr {[dict get $spec gm_us] * 1e-6}]
    set best ""
    set refusals {}
    set phased {}
    foreach l [models::lengths [dict get $tables n]] {
        dict set sizes pair_l $l
        foreach vov [grid {*}$devices::pair_vov] {
            if {[catch {look $tables n pair tt $l id_w_ua vov_v $vov} density]} {
                continue
            }
            lassign [fingers [expr {[dict get $currents half] * 1e6 / $density}] 4 pair] w ng
            dict set sizes pair_w $w
            dict set sizes pair_ng $ng
            set pair [point $tables n pair tt [dict get $sizes pair_l] $w [dict get $currents half]]
            set loop [expr {[dict get $pair gm] / (2.0 * $gm_target) - 1.0}]
            if {$loop < [dict get $spec loop_min]} {
                continue
            }
            set r [expr {$loop / ([dict get $pair gm] + [dict get $pair gmb])}]
            dict set sizes r_l [round_to [rppd_length $passives $r [dict get $sizes r_w]] 0.01]

            set tight [tightest $tables $spec $passives $sizes $currents $peak]
            if {[lindex $tight 2] < $headroom} {
                lappend refusals "$l um, vov [format %.2f $vov] V: [lindex $tight 0] at [lindex $tight 1]"
                continue
            }
            set corners {}
            foreach name $names {
                dict set corners $name [figures $tables $spec $passives $sizes $currents $name]
                dict set corners $name merit [expr {[dict get $corners $name iip3_dbv] - 10.0 * log10([dict get $corners $name nef])}]
            }
            set leading [worst $corners phase_error_deg greatest]
            set lagging [worst $corners phase_error_deg least]
            if {[dict get $corners $leading phase_error_deg] > [dict get $spec phase_max_deg]
                    || [dict get $corners $lagging phase_error_deg] < -[dict get $spec phase_max_deg]} {
                lappend phased "$l um, vov [format %.2f $vov] V: [format %.2f [dict get $corners $leading phase_error_deg]] to [format %.2f [dict get $corners $lagging phase_error_deg]] deg"
                continue
            }
            set low [worst $corners merit least]
            set merit [dict get $corners $low merit]
            if {$best eq "" || $merit > [dict get $best merit]} {
                set best [dict create merit $merit sizes $sizes corners $corners tightest $tight]
            }
        }
    }
    if {$best eq ""} {
        if {[llength $refusals]} {
            error "M1: no length and overdrive of the pair keeps every device $headroom V above vdsat with [format %.3f $peak] V of signal ([lindex $refusals end])"
        }
        if {[llength $phased]} {
            error "M1: no length and overdrive of the pair keeps the phase error within phase_max_deg ([dict get $spec phase_max_deg] deg) at every corner ([lindex $phased end])"
        }
        # the one refusal that a smaller Gm mends; the search reads its code
        return -code error -errorcode {SIZER GM_HIGH} \
            "M1: no length and overdrive of the pair gives a loop gain (gm + gmb) R of at least [dict get $spec loop_min] for [dict get $spec gm_us] uS"
    }
    dict set best currents $currents
    return $best
}

# the devices section of sizes/bpf.tcl for SIZES
proc devices::section {sizes} {
    set devices {}
    dict with sizes {}
    foreach name {M1 M2} {
        dict set devices $name [list model sg13_hv_nmos w $pair_w l $pair_l ng $pair_ng m 1]
    }
    foreach name {R1 R2} {
        dict set devices $name [list model rppd w $r_w l $r_l b 0 m 1]
    }
    dict set devices MT [list model sg13_hv_nmos w $tail_w l $unit_l ng $tail_ng m 1]
    foreach name {ML1 ML2} {
        dict set devices $name [list model sg13_hv_pmos w $load_w l $load_l ng $load_ng m 1]
    }
    foreach name {MC1 MC2 MC3 MC4} {
        dict set devices $name [list model sg13_hv_nmos w $sense_w l $sense_l ng 1 m 1]
    }
    foreach name {MCT1 MCT2} {
        dict set devices $name [list model sg13_hv_nmos w $cmfb_w l $unit_l ng 1 m 1]
    }
    foreach name {MPC MPX} {
        dict set devices $name [list model sg13_hv_pmos w $diode_w l $load_l ng $diode_ng m 1]
    }
    return $devices
}

# cap_cmim of a square top plate SIDE um wide at the typical corner, in F;
# the kit gives its area and edge capacitance per um2 and per um
proc devices::cmim {passives side} {
    expr {[dict get $passives carea typ] * $side * $side + [dict get $passives cjsw] * 4.0 * $side}
}

# The largest square unit, on the layout grid between SMALLEST and LARGEST
# um, whose whole counts give every capacitor of VALUES (name -> F) within
# ERROR of its value; each capacitor is a near-square array of units with
# one ring of dummies all round. Returns the unit's side and value and, by
# name, the count, the array's rows and columns, and its dummies.
proc devices::arrays {passives values error {smallest 2.0} {largest 10.0}} {
    variable grid
    foreach side [grid $largest $smallest $grid] {
        set side [round_to $side $grid]
        set unit [cmim $passives $side]
        set worst 0.0
        set counts {}
        dict for {name value} $values {
            set count [expr {max(1, round($value / $unit))}]
            set worst [expr {max($worst, abs($count * $unit / $value - 1.0))}]
            dict set counts $name $count
        }
        if {$worst > $error} {
            continue
        }
        set result [dict create side_um $side unit_ff [expr {$unit * 1e15}] error $worst]
        dict for {name count} $counts {
            set columns [expr {int(ceil(sqrt($count)))}]
            set rows [expr {int(ceil(double($count) / $columns))}]
            set dummies [expr {($rows + 2) * ($columns + 2) - $count}]
            dict set result arrays $name [dict create units $count rows $rows columns $columns dummies $dummies]
        }
        return $result
    }
    error "cap_error: no square cmim unit from $smallest to $largest um gives every capacitor within [format %.4g [expr {100.0 * $error}]]%"
}
