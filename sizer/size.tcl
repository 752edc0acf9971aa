set here [file dirname [file normalize [info script]]]
foreach part {spec kit filter sfdr devices tuning trim bias search} {
    source [file join $here $part.tcl]
}

namespace eval size {
    variable root [file dirname $::here]
    variable noise_intervals 40
    variable scan_points 201
    # the attenuation rows are read this far from f0
    variable atten_offset 3e6
    # steps of bw/25 outward from the centre when looking for fZL and fZH
    variable return_steps 200
    variable quiet 0
    # the whole cells that size::accept accepted, by {gm units peak}: the
    # result of size::cell
    variable accepted {}
}

proc size::stage {name text} {
    variable quiet
    if {!$quiet} {
        puts [format "size: %-12s %s" $name $text]
    }
}

# The name of the corner whose FIGURE is the least or greatest.
proc size::worst_corner {figures figure which} {
    devices::worst $figures $figure $which
}

# At every corner the cmim factor CAP of the corner and STRING, what is
# left of the termination string's conductance against cells that the
# tuning code has scaled by CAP, so that gm/C is back at its design value:
# the string, plain rppd, follows only the sheet resistance and temperature.
proc size::passive_factors {spec passives} {
    set factors {}
    dict for {name corner} [dict get $spec corners] {
        set cap [expr {[dict get $passives carea [dict get $corner cap]] / [dict get $passives carea typ]}]
        set dt [expr {[dict get $corner temp_c] - 27.0}]
        set resistance [expr {[dict get $passives rsh [dict get $corner res]] / [dict get $passives rsh typ]
            * (1.0 + [dict get $passives tc1] * $dt + [dict get $passives tc2] * $dt * $dt)}]
        dict set factors $name [dict create cap $cap \
            string [expr {1.0 / ($resistance * $cap)}] \
            temp_k [expr {[dict get $corner temp_c] + 273.15}]]
    }
    return $factors
}

# passive_factors with the CODE that scales every cell at each corner of
# the derived SPEC, whose corners carry the cell's Gm
proc size::corner_factors {spec passives} {
    dict map {name factor} [passive_factors $spec $passives] {
        dict set factor code [expr {[dict get $factor cap] * [dict get $spec gm_us] / [dict get $spec corners $name gm_us]}]
    }
}

# Supply current of the filter at each corner's code (corner -> code), in
# mA. A cell draws its input pair's tail, the tails of the bits that the
# code turns on with their feedforward share, the common-mode amplifier and
# the trim quad (DRAW, in A); the bias cell adds its own.
proc size::currents {spec draw codes} {
    set cells [expr {[dict get $spec order] + 3}]
    dict map {name code} $codes {
        set cell [expr {[dict get $draw main] + [dict get $draw cmfb] + [dict get $draw quad]}]
        dict for {k current} [dict get $draw bits] {
            if {($code >> $k) & 1} {
                set cell [expr {$cell + $current * (1.0 + [dict get $draw feedforward])}]
            }
        }
        expr {($cells * $cell + [dict get $draw bias]) * 1e3}
    }
}

# Each corner's code of the array TUNING (corner -> code), its Gm nearest
# the design value times the cmim factor, the code of one cell alone on
# the node's capacitors, and the figures of the code sweep, with the quad's
# complex Gm QUADS (corner -> {real imaginary}) in every code; and the
# cell's phase error at each corner's code alone (BASE, without the quad,
# which the trim adds). The node capacitors of the filter do not yet leave
# room for the cells' own capacitance, so one cell on the node's
# capacitors alone tunes to a higher code.
proc size::tuned {tables spec passives tuning factors corners quads} {
    set codes {}
    set alones {}
    set tuned {}
    dict for {name factor} $factors {
        set values [tuning::codes $tables $passives $spec $tuning $name [dict get $quads $name]]
        set code [tuning::nearest $values [expr {[dict get $spec gm_us] * 1e-6 * [dict get $factor cap]}]]
        set alone [tuning::nearest $values [tuning::tuned $spec [dict get $factor cap]]]
        set steps [tuning::steps $values]
        dict set codes $name $code
        dict set alones $name $alone
        dict set tuned $name [dict create code $code code_alone $alone gm_code_us [expr {1e6 * [lindex $values $code]}] \
            gm_code_min_us [expr {1e6 * [dict get $steps first]}] gm_code_max_us [expr {1e6 * [dict get $steps last]}] \
            gm_step_max_pct [dict get $steps step_max_pct] gm_step_min_pct [dict get $steps step_min_pct]]
    }
    # The trim starts from the device stage's phase error, to which the
    # capacitance of the rppd and the wiring of the array add a lead, at
    # the code that tunes one cell with its own capacitance to the node's
    # capacitors, as the trim bench does.
    set base {}
    dict for {name figures} $corners {
        lassign [tuning::gm_at $tables $passives $spec $tuning $name [dict get $alones $name]] real imaginary
        dict set base $name [expr {[dict get $figures phase_error_deg] + atan2($imaginary, $real) * 180.0 / $devices::pi}]
    }
    dict create codes $codes tuned $tuned base $base
}

# The whole cell from the device stage's RESULT: the tuning array, the
# trim, the bias cell, the diodes of the loads for the array's range, each
# corner's code (its Gm nearest the design value times the cmim factor)
# with the figures of the code sweep, and the currents of CURRENTS' model.
# The array and the trim are sized twice: the first trim gives the quad's
# complex Gm at its design code, with which the strings of bits 0 and 1
# are sized again and every code is read, and the trim is sized again on
# that array.
proc size::whole {tables spec passives result factors} {
    set sizes [dict get $result sizes]
    set currents [dict get $result currents]
    set corners [dict get $result corners]
    set gm_tt [dict get $corners tt gm_us]
    set gm_factors [dict map {name figures} $corners {expr {[dict get $figures gm_us] / $gm_tt}}]
    set caps [dict map {name factor} $factors {dict get $factor cap}]
    set quads [dict map {name factor} $factors {list 0.0 0.0}]
    foreach pass {1 2} {
        set tuning [tuning::design $tables $spec $passives $sizes $currents $gm_factors [dict get $quads tt]]
        set sweep [tuned $tables $spec $passives $tuning $factors $corners $quads]
        set trim [trim::design $tables $spec $passives [dict get $sweep base] $caps]
        if {$pass == 1} {
            set quads [trim::gm $tables $spec $passives $trim $caps [dict get $trim figures tt code_lossless]]
        }
    }
    set codes [dict get $sweep codes]
    set tuned [dict get $sweep tuned]
    set bias [bias::design $spec $passives $trim]

    # At code 0 the loads carry the input pair and the quad from the
    # diode's share of the common-mode amplifier; every bit that is on
    # sinks its part of the loads' current from cmc.
    set quad [expr {([dict get $trim fixed_a] + [dict get $trim fixed_b] + [dict get $trim top]) * [dict get $trim unit]}]
    set main [dict get $tuning main tail]
    set ratio [expr {($main + $quad) / (2.0 * [dict get $currents diode])}]
    set draw [dict create main $main cmfb [expr {2.0 * [dict get $currents cmfb]}] quad $quad \
        feedforward [expr {1.0 / (2.0 * $ratio)}] bias [dict get $bias current] bits {}]
    dict for {k bit} [dict get $tuning bits] {
        if {[dict get $bit kind] eq "pair"} {
            dict set draw bits $k [dict get $bit current]
        }
    }

    dict create tuning $tuning trim $trim bias $bias ratio $ratio draw $draw codes $codes tuned $tuned \
        currents [currents $spec $draw $codes]
}

# the filter's element values in SI units, for resonators at FRES Hz
proc size::design {spec fres in_ratio} {
    set pi $nodal::pi
    set n [expr {[dict get $spec order] / 2}]
    set gm [expr {[dict get $spec gm_us] * 1e-6}]
    set q [expr {double([dict get $spec f0_mhz]) / [dict get $spec bw_mhz]}]
    set coupling [filter::coupling [filter::prototype $n] $q]
    set c0 [expr {$gm / (2.0 * $pi * $fres)}]
    set caps [filter::node_caps $c0 [dict get $coupling k]]
    set qe [dict get $coupling qe_first]
    set termination [filter::termination $qe [dict get $spec divider_share] $gm]
    if {$in_ratio eq ""} {
        # 0 dB between equal terminations of gm/qe; the model trims it
        set in_ratio [expr {2.0 / $qe}]
    }
    if {$in_ratio >= 1} {
        error "bw_mhz: an input divider of ratio [format %.3g $in_ratio] would be needed for 0 dB; the external Q [format %.3g $qe] of order [dict get $spec order] at this bandwidth is too low"
    }
    set string [dict get $termination string]
    dict create n $n gm $gm q $q c0 $c0 \
        nodes [dict get $caps nodes] couple [dict get $caps couple] \
        k [dict get $coupling k] qe $qe termination $termination \
        in_ratio $in_ratio in_thevenin [expr {$in_ratio * (1.0 - $in_ratio) / $string}] \
        fres $fres
}

# DESIGN at one corner: the string scaled by STRING, noise at TEMP_K, and
# the cells' noise excess factor and IIP3 of that corner
proc size::at_corner {design string temp_k {nef 1.0} {ip3 0.0}} {
    set termination [dict get $design termination]
    foreach key {string upper lower} {
        dict set termination $key [expr {[dict get $termination $key] * $string}]
    }
    dict set design termination $termination
    dict set design temp_k $temp_k
    dict set design nef $nef
    dict set design ip3_dbv $ip3
    return $design
}

# low and high end and point count of the grid that holds the passband
proc size::scan_range {spec} {
    variable scan_points
    set f0 [expr {[dict get $spec f0_mhz] * 1e6}]
    set bw [expr {[dict get $spec bw_mhz] * 1e6}]
    list [expr {max($f0 - 2.0 * $bw, 0.05 * $f0)}] [expr {$f0 + 2.0 * $bw}] $scan_points
}

# Every figure of one corner that the equations and the model give. The
# signal peak is that of one side for two tones at the level where the
# tones stand sfdr_min_db and the margin above PN, or at the filter's own
# SFDR point if that is lower.
proc size::analyse {design spec} {
    variable noise_intervals
    variable return_steps
    variable atten_offset
    set circuit [filter::circuit $design]
    set out [dict get $circuit output]
    set f0 [expr {[dict get $spec f0_mhz] * 1e6}]
    set bw [expr {[dict get $spec bw_mhz] * 1e6}]
    set offset [expr {[dict get $spec tone_offset_mhz] * 1e6}]

    set band [nodal::passband $circuit {*}[scan_range $spec]]
    set centre [dict get $band centre]
    set gain [nodal::gain $circuit $centre $out]
    set low [nodal::gain $circuit [expr {$f0 - $atten_offset}] $out]
    set high [nodal::gain $circuit [expr {$f0 + $atten_offset}] $out]
    set step [expr {$bw / 25.0}]
    set fzl [nodal::return_point $circuit $centre -$step $return_steps]
    set fzh [nodal::return_point $circuit $centre $step $return_steps]

    set band_noise [nodal::noise $circuit [expr {$centre - 0.5 * $bw}] [expr {$centre + 0.5 * $bw}] $noise_intervals]
    set window_noise [nodal::noise $circuit [expr {$centre - 0.5e6}] [expr {$centre + 0.5e6}] $noise_intervals]
    set total_band 0.0
    set total_window 0.0
    dict for {group power} $band_noise {
        set total_band [expr {$total_band + $power}]
        set total_window [expr {$total_window + [dict get $window_noise $group]}]
    }
    set excess [expr {10.0 * log10($total_band / [dict get $band_noise resonators])}]
    set eq2 [sfdr::noise_power [dict get $design gm] [dict get $design nef] $f0 \
        [dict get $design q] [dict get $design n] [dict get $design temp_k]]
    set pn [expr {$eq2 + $excess}]
    set window [expr {10.0 * log10($total_window / $total_band)}]

    set ip3 [dict get $design ip3_dbv]
    dict create \
        f0_mhz [expr {$centre / 1e6}] \
        bw_mhz [expr {([dict get $band high] - [dict get $band low]) / 1e6}] \
        gain_db [nodal::db $gain] \
        atten_low_db [expr {[nodal::db $gain] - [nodal::db $low]}] \
        atten_high_db [expr {[nodal::db $gain] - [nodal::db $high]}] \
        sfdr_db [sfdr::above $ip3 $pn $f0 $bw [expr {$f0 + $offset}] $fzh] \
        sfdr_low_db [sfdr::below $ip3 $pn $f0 $bw [expr {$f0 - $offset}] $fzl] \
        noise_1mhz_uv [expr {1e6 * pow(10.0, ($pn + $window) / 20.0)}] \
        edge_low_mhz [expr {[dict get $band low] / 1e6}] \
        edge_high_mhz [expr {[dict get $band high] / 1e6}] \
        fzl_mhz [expr {$fzl / 1e6}] \
        fzh_mhz [expr {$fzh / 1e6}] \
        pn_eq2_db $eq2 \
        noise_excess_db $excess \
        pn_db $pn \
        noise_nodal_1mhz_uv [expr {1e6 * sqrt($total_window)}] \
        ip3_pn_db [expr {$ip3 - $pn}] \
        ip3_pn_needed_db [sfdr::needed above [dict get $spec sfdr_min_db] $f0 $bw [expr {$f0 + $offset}] $fzh] \
        signal_peak_v [expr {sqrt(2.0) * pow(10.0, min($pn + [dict get $spec sfdr_min_db] + [dict get $spec sfdr_margin_db], (2.0 * $ip3 + $pn) / 3.0) / 20.0)}]
}

# SPEC as the filter stage reads it, with the cell's current, common
# capacitance and figures at each corner from the device stage
proc size::derive {spec cell} {
    dict set spec cell_ua [expr {[dict get $cell currents cell] * 1e6}]
    dict set spec pair_ua [expr {[dict get $cell currents tail] * 1e6}]
    dict set spec ca_cell_pf [expr {[dict get $cell sizes ca_cell] * 1e12}]
    dict for {name figures} [dict get $cell corners] {
        foreach key {gm_us nef iip3_dbv} {
            dict set spec corners $name $key [dict get $figures $key]
        }
    }
    return $spec
}

# The cell with the largest pair tail, an even count of reference units,
# that keeps the filter within idd_max_ma at the worst corner's code; with
# TAILS, a list of unit counts, the first of them that does. Returns the
# device stage's result, the derived spec, the corner factors and currents,
# the worst corner, and the whole cell (size::whole).
proc size::cell {spec passives tables peak ca_max {tails {}}} {
    set cells [expr {[dict get $spec order] + 3}]
    set iref [dict get $spec iref_ua]
    set budget [expr {[dict get $spec idd_max_ma] * 1e3 - [dict get $spec bias_ua]}]
    set cap [tcl::mathfunc::max {*}[lmap {name corner} [dict get $spec corners] {
        expr {[dict get $passives carea [dict get $corner cap]] / [dict get $passives carea typ]}
    }]]
    set least ""
    set refused {}
    if {![llength $tails]} {
        for {set units [expr {2 * int($budget / $cells / $iref / 2.0)}]} {$units >= 2} {incr units -2} {
            lappend tails $units
        }
    }
    foreach units $tails {
        if {[search::current $spec $cap $units] > [dict get $spec idd_max_ma]} {
            continue
        }
        # a tail that the devices cannot carry gives way to a smaller one
        if {[catch {devices::design $tables $spec $passives $units $peak $ca_max} result]} {
            lappend refused [list $units $result]
            continue
        }
        set derived [derive $spec $result]
        set factors [corner_factors $derived $passives]
        if {[catch {whole $tables $spec $passives $result $factors} whole]} {
            lappend refused [list $units $whole]
            continue
        }
        if {[dict get $whole bias current] > [dict get $spec bias_ua] * 1e-6} {
            error "bias_ua: the bias cell draws [format %.1f [expr {[dict get $whole bias current] * 1e6}]] uA, more than the [dict get $spec bias_ua] uA allowed"
        }
        set currents [dict get $whole currents]
        set worst [worst_corner [dict map {name value} $currents {dict create idd_ma $value}] idd_ma greatest]
        if {[dict get $currents $worst] <= [dict get $spec idd_max_ma]} {
            return [list $result $derived $factors $currents $worst $whole]
        }
        set least [list $units $worst [dict get $currents $worst]]
    }
    if {$least eq "" && [llength $refused]} {
        error "a tail of [lindex $refused 0 0] units: [lindex $refused 0 1]; every smaller tail fails too"
    }
    if {$least eq ""} {
        error "idd_max_ma: [dict get $spec idd_max_ma] mA leaves no pair tail of two units for $cells cells and the bias"
    }
    lassign $least units worst idd
    error "idd_max_ma: [dict get $spec idd_max_ma] mA is below the [format %.3f $idd] mA that $cells cells with a tail of $units units and the bias draw at the $worst code"
}

# Ca and Cb of every node, as drawn: Ca is each side's capacitor to
# ground, Cb the one across, and a coupling is a pair of capacitors of
# twice the differential value, outp to outp and outn to outn.
proc size::capacitors {design spec} {
    set ca_cell [expr {[dict get $spec ca_cell_pf] * 1e-12}]
    set counts [filter::cells [dict get $design n]]
    set c0 [dict get $design c0]
    set values {}
    set total 0.0
    set i 1
    foreach c [dict get $design nodes] cells $counts {
        foreach {node cap count} [list n$i $c $cells n${i}b $c0 1] {
            if {[catch {filter::split $cap $count $ca_cell} split]} {
                error "ca_cell_pf: $count cells on node $node need Ca = [format %.4g [expr {$count * $ca_cell * 1e12}]] pF, more than twice its differential [format %.4g [expr {$cap * 1e12}]] pF"
            }
            lassign $split ca cb
            dict set values ${node}_ca_pf [expr {$ca * 1e12}]
            dict set values ${node}_cb_pf [expr {$cb * 1e12}]
            set total [expr {$total + 2.0 * $ca + $cb}]
        }
        incr i
    }
    set i 1
    foreach cc [dict get $design couple] {
        dict set values c$i[expr {$i + 1}]_pf [expr {2e12 * $cc}]
        set total [expr {$total + 4.0 * $cc}]
        incr i
    }
    list $values $total
}

proc size::number {value} {
    set text [format %.6g $value]
    if {![sizes::is_number $text]} {
        error "number: $value cannot be written as a plain number"
    }
    return $text
}

proc size::section {origin values} {
    set lines [list "    origin {$origin}" "    design \{"]
    dict for {key value} $values {
        lappend lines "        $key [number $value]"
    }
    lappend lines "    \}"
    return "\{\n[join $lines \n]\n\}"
}

# The sizes file with the sizer's sections replaced or added and every
# other section kept as its text stands.
proc size::sizes_text {path sections} {
    set kept {}
    if {[file exists $path]} {
        set kept [sizes::read $path]
    }
    set parts {}
    dict for {name body} $kept {
        if {[dict exists $sections $name]} {
            lappend parts "$name [dict get $sections $name]"
        } else {
            lappend parts "$name {$body}"
        }
    }
    dict for {name body} $sections {
        if {![dict exists $kept $name]} {
            lappend parts "$name $body"
        }
    }
    return [join $parts \n]\n
}

# NAME { KEY NUMBER ... } as lines indented by INDENT
proc size::figure_block {name figures indent} {
    set lines [list "$indent$name \{"]
    dict for {key value} $figures {
        lappend lines "$indent    $key [number $value]"
    }
    lappend lines "$indent\}"
}

proc size::predictions_text {origin filter corners cells} {
    set lines [list "origin {$origin}" {*}[figure_block filter $filter ""]]
    dict for {name figures} $corners {
        lappend lines {*}[figure_block $name $figures ""]
    }
    lappend lines "gm_cell \{"
    dict for {name figures} $cells {
        lappend lines {*}[figure_block $name $figures "    "]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc size::table {corners} {
    set names [dict keys $corners]
    set lines [list [format "%-22s" figure][join [lmap name $names {format %10s $name}] ""]]
    foreach figure [dict keys [dict get $corners [lindex $names 0]]] {
        set line [format "%-22s" $figure]
        foreach name $names {
            append line [format %10.4g [dict get $corners $name $figure]]
        }
        lappend lines $line
    }
    join $lines \n
}

# Ca and Cb of every node for CA_CELL farads of common capacitance a cell,
# and the most that a cell may have on the node that holds the least
proc size::ca_limit {design} {
    set counts [filter::cells [dict get $design n]]
    set least ""
    foreach c [dict get $design nodes] count $counts {
        foreach {cap cells} [list $c $count [dict get $design c0] 1] {
            set most [expr {2.0 * $cap / $cells}]
            if {$least eq "" || $most < $least} {
                set least $most
            }
        }
    }
    return $least
}

# every device of gm_cell: the device stage's common-mode amplifier and
# loads, the input pair at its share of the code, the array, the diodes of
# the loads for the array's range, the feedforward sinks, and the trim
proc size::cell_devices {sizes whole} {
    set tuning [dict get $whole tuning]
    set trim [dict get $whole trim]
    set main [dict get $tuning main]
    set devices [devices::section $sizes]
    set grid $tuning::grid
    foreach name {M1 M2} {
        dict set devices $name [list model sg13_hv_nmos w [dict get $main w] l [dict get $main l] ng [dict get $main ng] m 1]
    }
    foreach name {R1 R2} {
        dict set devices $name [list model rppd w [dict get $sizes r_w] l [dict get $main r_l] b 0 m 1]
    }
    dict set devices MT [list model sg13_hv_nmos w [dict get $main tail_w] l [dict get $main tail_l] ng [dict get $main tail_ng] m 1]
    set diode_w [devices::round_to [expr {[dict get $sizes load_w] / [dict get $whole ratio]}] $grid]
    foreach name {MPC MPX} {
        dict set devices $name [list model sg13_hv_pmos w $diode_w l [dict get $sizes load_l] ng [dict get $sizes diode_ng] m 1]
    }
    set feedforward [dict get $whole draw feedforward]
    dict for {k bit} [dict get $tuning bits] {
        set r_w [dict get $bit r_w]
        set r_l [dict get $bit r_l]
        set count [dict get $bit segments]
        if {[dict get $bit kind] eq "shunt"} {
            foreach side {P N} {
                for {set j 0} {$j < $count} {incr j} {
                    dict set devices RX$side$k[format %c [expr {65 + $j}]] [list model rppd w $r_w l $r_l b 0 m 1]
                }
                # wide enough that its on-resistance, which the sizer does not
                # count, stays near a percent of the string's
                dict set devices MX$side$k [list model sg13_hv_nmos w 4 l 0.5 ng 1 m 1]
            }
            continue
        }
        foreach side {P N} {
            dict set devices MA$side$k [list model sg13_hv_nmos w [dict get $bit w] l [dict get $main l] ng [dict get $bit ng] m 1]
            for {set j 0} {$j < $count} {incr j} {
                set suffix [expr {$count > 1 ? [format %c [expr {65 + $j}]] : ""}]
                dict set devices RA$side$k$suffix [list model rppd w $r_w l $r_l b 0 m 1]
            }
        }
        dict set devices MTA$k [list model sg13_hv_nmos w [dict get $bit tail_w] l [dict get $bit tail_l] ng [dict get $bit tail_ng] m 1]
        dict set devices MSA$k [list model sg13_hv_nmos w [dict get $bit switch_w] l 0.5 ng [dict get $bit switch_ng] m 1]

        # With its tail switched off the pair's sources would be held only
        # by leakage, so MH pulls them to vdd and the pair off. It shares
        # the loads' row, whose lanes set its width.
        lassign [devices::fingers 0.5 1 load] w ng
        dict set devices MH$k [list model sg13_hv_pmos w $w l 0.5 ng $ng m 1]

        # the sink copies the bit's tail scaled by the feedforward share,
        # longer where it would be narrower than half a micron
        set w [expr {[dict get $bit tail_w] * $feedforward}]
        set l [dict get $bit tail_l]
        if {$w < 0.5} {
            set l [devices::round_to [expr {$l * 0.5 / $w}] 0.05]
            set w 0.5
        }
        dict set devices MFA$k [list model sg13_hv_nmos w [devices::round_to $w $grid] l $l ng 1 m 1]
        dict set devices MSF$k [list model sg13_hv_nmos w 0.5 l 0.5 ng 1 m 1]
    }
    foreach name {CQ1 CQ2} {
        dict set devices $name [list model cap_cmim w [dict get $trim cq_um] l [dict get $trim cq_um] m 1]
    }
    foreach name {RQ1 RQ2} {
        dict set devices $name [list model rppd w [dict get $trim rq_w] l [dict get $trim rq_l] b 0 m 1]
    }
    foreach name {MQ1 MQ2 MQ3 MQ4} {
        dict set devices $name [list model sg13_hv_nmos w [dict get $trim w] l [dict get $trim l] ng [expr {int(ceil([dict get $trim w] / $devices::finger_max))}] m 1]
    }
    foreach name {MQA MQB} {
        dict set devices $name [list model sg13_hv_nmos w [dict get $trim tail w] l [dict get $trim tail l] ng [dict get $trim tail ng] m 1]
    }
    dict for {name device} $devices {
        if {[dict get $device model] eq "rppd" && [dict get $device l] > [dict get $tuning string_max_um]} {
            error "string_max_um: $name is [dict get $device l] um long, more than the resistor block holds"
        }
    }
    return $devices
}

# Node voltages of the design at tt, at the tt codes, from the tables at
# each device's current, for the devices of gm_cell and the bias cell
# (CELL, BIAS): the loads' diode MPC below vdd (cmc), whose sinks add to its
# current, the reference diode MR (vbn), the trim diodes MDA and MDB (vqa,
# vqb), the quad's tails (qa, qb) a gate-source voltage of its devices
# below vcm, MP0's diode below vdd (vbp), the DAC's unit sources (du0
# up), and the sources and tail of the device stage's pair, which the
# array's pairs that are on share. The
# benches start Newton from them; from qa and qb at 0 V the extracted cell
# took ten times the Newton steps.
proc size::voltages {tables spec passives sizes currents whole cell bias} {
    set trim [dict get $whole trim]
    set code [dict get $trim figures tt code_lossless]
    set unit [dict get $trim unit]
    set draw [dict get $whole draw]
    set tuning_code [dict get $whole codes tt]
    set diode_current [dict get $currents diode]
    dict for {k current} [dict get $draw bits] {
        if {($tuning_code >> $k) & 1} {
            set diode_current [expr {$diode_current + $current * [dict get $draw feedforward]}]
        }
    }
    set a_current [expr {([dict get $trim fixed_a] + $code) * $unit}]
    set b_current [expr {([dict get $trim fixed_b] + [dict get $trim top] - $code) * $unit}]
    set points {}
    foreach {name type role device current} [list \
            load p load [dict get $cell MPC] $diode_current \
            reference n tail [dict get $bias MR] [expr {[dict get $spec iref_ua] * 1e-6}] \
            a n tail [dict get $bias MDA] $a_current \
            b n tail [dict get $bias MDB] $b_current \
            quad_a n pair [dict get $cell MQ1] [expr {$a_current / 2.0}] \
            quad_b n pair [dict get $cell MQ3] [expr {$b_current / 2.0}] \
            vbp p load [dict get $bias MP0] [expr {$bias::diode_units * $unit}]] {
        dict set points $name [dict get [devices::point $tables $type $role tt \
            [dict get $device l] [dict get $device w] $current] vgs_v]
    }
    # the DAC's unit sources du0 up sit a gate-source voltage of the switch
    # that is on above 0 V, the switch carrying its bit's units with its
    # body at vdd; no resistor reaches them
    set sources {}
    for {set k 0} {(1 << $k) <= [dict get $trim top]} {incr k} {
        set switch [dict get $bias MSA$k]
        dict set sources du${k}_v [dict get [devices::point $tables p switch tt \
            [dict get $switch l] [dict get $switch w] [expr {(1 << $k) * $unit}]] vgs_v]
    }
    set vcm [dict get $spec vcm_v]
    set half [dict get $currents half]
    set pair [devices::point $tables n pair tt [dict get $sizes pair_l] [dict get $sizes pair_w] $half]
    set source [expr {$vcm - [dict get $pair vgs_v]}]
    set tail_drop [expr {$half * [devices::rppd $passives [dict get $spec corners tt] [dict get $sizes r_w] [dict get $sizes r_l]]}]
    dict merge [dict create load_vsg_v [dict get $points load] vbn_v [dict get $points reference] \
        vqa_v [dict get $points a] vqb_v [dict get $points b] \
        qa_v [expr {$vcm - [dict get $points quad_a]}] qb_v [expr {$vcm - [dict get $points quad_b]}] \
        vbp_vsg_v [dict get $points vbp] source_v $source tail_v [expr {$source - $tail_drop}]] $sources
}

# the sizes section of gm_cell: design values and devices
proc size::cell_section {origin values devices} {
    set lines [list "    origin {$origin}" "    design \{"]
    dict for {key value} $values {
        lappend lines "        $key [number $value]"
    }
    lappend lines "    \}" "    devices \{"
    dict for {name device} $devices {
        set words {}
        foreach {key value} $device {
            lappend words $key [expr {$key eq "model" ? $value : [number $value]}]
        }
        lappend lines [format "        %-4s \{%s\}" $name [join $words]]
    }
    lappend lines "    \}"
    return "\{\n[join $lines \n]\n\}"
}

# every figure of the filter at each corner for DESIGN and the derived spec
proc size::corners {design derived factors currents} {
    set corners {}
    dict for {name factor} $factors {
        set corner [dict get $derived corners $name]
        set figures [analyse [at_corner $design [dict get $factor string] [dict get $factor temp_k] \
            [dict get $corner nef] [dict get $corner iip3_dbv]] $derived]
        dict set figures idd_ma [dict get $currents $name]
        dict set figures code [dict get $factor code]
        dict set corners $name $figures
    }
    return $corners
}

# The resonators' frequency and the input divider's ratio that centre the
# filter of RAW (resonators at f0) at f0 with 0 dB of gain, from the model
# at the corner of FACTOR (passive_factors)
proc size::centre {spec raw factor} {
    set f0 [expr {[dict get $spec f0_mhz] * 1e6}]
    set circuit [filter::circuit [at_corner $raw [dict get $factor string] [dict get $factor temp_k]]]
    set band [nodal::passband $circuit {*}[scan_range $spec]]
    set gain [nodal::gain $circuit [dict get $band centre] [dict get $circuit output]]
    list [expr {$f0 * $f0 / [dict get $band centre]}] [expr {[dict get $raw in_ratio] / $gain}]
}

# What the search needs of the filter stage, which does not depend on Gm:
# every admittance of the model scales with it, so its shape, fZL, fZH and
# the noise that the terminations and the input add to equation 2 are
# those of any Gm. SPEC carries the Gm of RAW. Returns the resonators'
# frequency, the input ratio, the typical cmim area per um2, the largest
# cmim factor, and by corner the noise of the cells at NEF 1 and of the
# strings, each over that of the resonators' cells at NEF 1, fZL and fZH in
# Hz and the temperature.
proc size::terms {spec passives raw} {
    variable noise_intervals
    set factors [passive_factors $spec $passives]
    lassign [centre $spec $raw [dict get $factors tt]] fres in_ratio
    set design [design $spec $fres $in_ratio]
    set corners {}
    set cap 0.0
    dict for {name factor} $factors {
        set figures [analyse [at_corner $design [dict get $factor string] [dict get $factor temp_k]] $spec]
        # The noise of the cells grows with their NEF and that of the
        # strings does not: at NEF 1 the band holds cells + strings, at NEF 0
        # the strings alone, so the excess at any NEF is
        # 10 log (cells + strings / NEF) over the resonators' share.
        set low [expr {1e6 * [dict get $figures f0_mhz] - 0.5e6 * [dict get $spec bw_mhz]}]
        set high [expr {1e6 * [dict get $figures f0_mhz] + 0.5e6 * [dict get $spec bw_mhz]}]
        set totals {}
        foreach nef {1.0 0.0} {
            set groups [nodal::noise [filter::circuit [at_corner $design [dict get $factor string] [dict get $factor temp_k] $nef]] \
                $low $high $noise_intervals]
            set total 0.0
            dict for {group power} $groups {
                set total [expr {$total + $power}]
            }
            lappend totals $total
            if {$nef == 1.0} {
                set resonators [dict get $groups resonators]
            }
        }
        lassign $totals all strings
        dict set corners $name [dict create cells [expr {($all - $strings) / $resonators}] strings [expr {$strings / $resonators}] \
            fzl [expr {[dict get $figures fzl_mhz] * 1e6}] fzh [expr {[dict get $figures fzh_mhz] * 1e6}] \
            temp_k [dict get $factor temp_k]]
        set cap [expr {max($cap, [dict get $factor cap])}]
    }
    dict create fres $fres in_ratio $in_ratio carea [dict get $passives carea typ] cap $cap corners $corners
}

# The whole cell of SPEC (with gm_us) with a tail of UNITS at a signal of
# PEAK: {current_ma MA}, the filter's current at the worst corner's code,
# when it keeps the filter within idd_max_ma, else {reason TEXT}. Every
# accepted cell is kept in the variable accepted for size::run.
proc size::accept {passives tables spec units peak} {
    variable accepted
    set raw [design $spec [expr {[dict get $spec f0_mhz] * 1e6}] {}]
    if {[catch {cell $spec $passives $tables $peak [expr {0.98 * [ca_limit $raw]}] [list $units]} result]} {
        return [list reason $result]
    }
    dict set accepted [list [dict get $spec gm_us] $units $peak] $result
    lassign $result - - - currents worst
    list current_ma [dict get $currents $worst]
}

# Size the filter of SPEC_PATH. Returns the texts of the sizes file and the
# predictions, and writes nothing. MEASURED, figures of gm_cell by corner
# as record::read_csv gives them, replaces the device stage's Gm, NEF and
# IIP3 in the filter stage.
proc size::run {spec_path sizes_path {measured {}}} {
    global env
    variable root
    set spec [spec::read $spec_path]
    set f0 [expr {[dict get $spec f0_mhz] * 1e6}]
    set n [expr {[dict get $spec order] / 2}]
    set q [expr {double([dict get $spec f0_mhz]) / [dict get $spec bw_mhz]}]
    stage spec "$spec_path: f0 [dict get $spec f0_mhz] MHz, bw [dict get $spec bw_mhz] MHz (Q [format %.4g $q]), order [dict get $spec order] ($n resonators)"

    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the sizer reads cmim and rppd from the kit's models"
    }
    set passives [kit::passives $env(PDK_ROOT)]
    set tables [devices::tables $root]
    stage kit "cmim [format %.4g [expr {[dict get $passives carea typ] * 1e15}]] fF/um2, rppd [dict get $passives rsh typ] ohm/sq, tables of [join [lmap {type table} $tables {dict get $table device}] { and }]"

    set prototype [filter::prototype $n]
    stage prototype "Butterworth g = [join [lmap g $prototype {format %.4f $g}] {, }]"

    # Without gm_us the search chooses Gm and the tail (sizer/search.tcl)
    variable accepted
    set accepted {}
    set tails {}
    set peak 0.2
    if {![dict exists $spec gm_us]} {
        set reference [dict replace $spec gm_us $search::reference]
        set terms [terms $reference $passives [design $reference $f0 {}]]
        set found [search::run $tables $spec $passives $terms [list size::accept $passives $tables]]
        dict set spec gm_us [dict get $found gm_us]
        set tails [list [dict get $found units]]
        set peak [dict get $found peak]
        set tried [lsort -integer -unique [lmap point [dict get $found points] {dict get $point units}]]
        stage search "Gm [dict get $found gm_us] uS and a tail of [expr {[dict get $found units] * [dict get $spec iref_ua]}] uA after $search::count device-stage evaluations (at most $search::limit) over tails of [join $tried {, }] units; SFDR [format %.2f [dict get $found sfdr_db]] dB [dict get $found side] the band at [dict get $found corner]"
    }
    set raw [design $spec $f0 {}]
    stage coupling "k = [join [lmap k [dict get $raw k] {format %.5f $k}] {, }], Qe = [format %.4f [dict get $raw qe]]"
    set termination [dict get $raw termination]

    # The device stage needs the signal at the SFDR point, which needs the
    # filter's noise, so the cell is sized again with the signal that the
    # first pass predicts when its devices lack the headroom for it.
    set ca_max [expr {0.98 * [ca_limit $raw]}]
    foreach pass {1 2} {
        set key [list [dict get $spec gm_us] [lindex $tails 0] $peak]
        if {[llength $tails] && [dict exists $accepted $key]} {
            # the search's whole cell of this point
            lassign [dict get $accepted $key] result derived factors currents worst whole
        } else {
            lassign [cell $spec $passives $tables $peak $ca_max $tails] result derived factors currents worst whole
        }
        lassign [centre $spec $raw [dict get $factors tt]] fres in_ratio
        set design [design $derived $fres $in_ratio]
        set corners [corners $design $derived $factors $currents]
        set needed [dict get $corners [worst_corner $corners signal_peak_v greatest] signal_peak_v]
        set tight [devices::tightest $tables $spec $passives [dict get $result sizes] [dict get $result currents] $needed]
        if {$needed <= $peak || [lindex $tight 2] >= [dict get $spec headroom_v]} {
            break
        }
        set peak $needed
    }
    if {[dict size $measured]} {
        dict for {name figures} $measured {
            if {![dict exists $derived corners $name]} {
                error "measured figures of a corner $name that the specification lacks"
            }
            foreach key {gm_us nef iip3_dbv} {
                dict set derived corners $name $key [dict get $figures $key]
            }
        }
        set factors [corner_factors $derived $passives]
        set currents [dict get $whole currents]
        set worst [worst_corner [dict map {name value} $currents {dict create idd_ma $value}] idd_ma greatest]
        set design [design $derived $fres $in_ratio]
        set corners [corners $design $derived $factors $currents]
        set needed [dict get $corners [worst_corner $corners signal_peak_v greatest] signal_peak_v]
        stage measured "Gm, NEF and IIP3 of gm_cell as measured at every corner"
    }
    set sizes [dict get $result sizes]
    set cell_currents [dict get $result currents]
    lassign [devices::check_headroom $tables $spec $passives $sizes $cell_currents $needed] device at margin
    set cell_tt [dict get $result corners tt]
    stage cell "tail [expr {round([dict get $cell_currents tail] * 1e6)}] uA, pair [format %.4g [dict get $sizes pair_w]]/[dict get $sizes pair_l] um (vov [format %.3f [dict get $cell_tt pair_vov_v]] V), R [format %.0f [dict get $cell_tt r_ohm]] ohm ((gm + gmb) R [format %.2f [dict get $cell_tt loop_gain]]), loads [format %.4g [dict get $sizes load_w]]/[dict get $sizes load_l] um"
    stage figures "Gm [format %.2f [dict get $cell_tt gm_us]] uS, IIP3 [format %.2f [dict get $cell_tt iip3_dbv]] dBV, NEF [format %.3f [dict get $cell_tt nef]], rout [format %.0f [dict get $cell_tt rout_kohm]] kohm, lag [format %.2f [dict get $cell_tt lag_deg]] deg at tt"
    stage headroom "signal [format %.3f $needed] V a side at the SFDR point; least margin [format %.3f $margin] V ($device at $at)"
    stage loop "common-mode loop needs [format %.3f [dict get $result corners [dict get $sizes ca_corner] ca_need_pf]] pF at [dict get $sizes ca_corner], [format %.3f [expr {[dict get $sizes ca_cell] * 1e12}]] pF a cell drawn"
    stage current "[expr {2 * $n + 3}] cells and the bias cell, [format %.3f [dict get $currents $worst]] mA at the $worst code ([dict get $whole codes $worst]), against the specification's [dict get $spec idd_max_ma] mA"
    set tuned [dict get $whole tuned]
    stage tuning "input pair [dict get $whole tuning plan main] steps, code [dict get $whole codes tt] at tt; Gm [join [lmap name [dict keys $tuned] {format {%.1f to %.1f uS} [dict get $tuned $name gm_code_min_us] [dict get $tuned $name gm_code_max_us]}] {, }] over the codes, steps at most [format %.3f [tcl::mathfunc::max {*}[lmap name [dict keys $tuned] {dict get $tuned $name gm_step_max_pct}]]]%"
    set lags [dict get $whole trim figures]
    stage trim "quad [dict get $whole trim w]/[dict get $whole trim l] um, [dict get $whole trim fixed_a] and [dict get $whole trim fixed_b] fixed units of [format %.4g [expr {[dict get $whole trim unit] * 1e6}]] uA; lag [join [lmap name [dict keys $lags] {format {%.2f to %.2f} [dict get $lags $name lag_min_deg] [dict get $lags $name lag_max_deg]}] {, }] deg, steps at most [format %.3f [dict get $whole trim largest]] deg"
    stage centre "resonators set to [format %.4f [expr {$fres / 1e6}]] MHz"
    stage divider "termination ratio [format %.5f [dict get $termination ratio]], string [format %.4g [expr {1e-3 / [dict get $termination string]}]] kohm across the node, input ratio [format %.5f $in_ratio]"

    lassign [capacitors $design $derived] capacitors total
    set area [expr {$total / [dict get $passives carea typ]}]
    set arrays [devices::arrays $passives [dict map {name value} $capacitors {expr {$value * 1e-12}}] [dict get $spec cap_error]]
    set units 0
    set dummies 0
    dict for {name array} [dict get $arrays arrays] {
        incr units [dict get $array units]
        incr dummies [dict get $array dummies]
    }
    stage capacitors "C0 [format %.4f [expr {[dict get $design c0] * 1e12}]] pF, cmim [format %.3f [expr {$total * 1e12}]] pF drawn, [format %.0f $area] um2 without dummies"
    stage arrays "unit [dict get $arrays side_um] um ([format %.2f [dict get $arrays unit_ff]] fF), $units units and $dummies dummies, [format %.2f [expr {100.0 * [dict get $arrays error]}]]% worst error"

    set tt [dict get $corners tt]
    stage model "f0 [format %.4f [dict get $tt f0_mhz]] MHz, bw [format %.4f [dict get $tt bw_mhz]] MHz, fZL [format %.3f [dict get $tt fzl_mhz]] MHz, fZH [format %.3f [dict get $tt fzh_mhz]] MHz at tt"
    stage noise "equation 2 [format %.2f [dict get $tt pn_eq2_db]] dB, terminations and input add [format %.2f [dict get $tt noise_excess_db]] dB, PN [format %.2f [dict get $tt pn_db]] dB at tt"

    set low [worst_corner $corners sfdr_db least]
    set target [expr {[dict get $corners $low ip3_pn_needed_db] + [dict get $spec sfdr_margin_db]}]
    set short [expr {$target - [dict get $corners $low ip3_pn_db]}]
    set verdict [expr {$short > 0 ? [format "short by %.2f dB" $short] : [format "%.2f dB to spare" [expr {-$short}]]}]
    set below [worst_corner $corners sfdr_low_db least]
    stage sfdr "[format %.2f [dict get $corners $low sfdr_db]] dB above the band at $low; IP3 - PN [format %.2f [dict get $corners $low ip3_pn_db]] dB against [format %.2f $target] dB for [dict get $spec sfdr_min_db] dB plus [dict get $spec sfdr_margin_db] dB, $verdict; [format %.2f [dict get $corners $below sfdr_low_db]] dB below the band at $below"

    set origin "written by sizer/size.tcl from $spec_path"
    set values [dict create f0_mhz [dict get $spec f0_mhz] bw_mhz [dict get $spec bw_mhz] \
        order [dict get $spec order] gm_us [dict get $spec gm_us] \
        fres_mhz [expr {$fres / 1e6}] c0_pf [expr {[dict get $design c0] * 1e12}] \
        qe [dict get $design qe] term_ratio [dict get $termination ratio] in_ratio $in_ratio]
    set side [expr {0.5 / [dict get $termination string]}]
    dict set values term_ra_kohm [expr {$side * (1.0 - [dict get $termination ratio]) / 1e3}]
    dict set values term_rb_kohm [expr {$side * [dict get $termination ratio] / 1e3}]
    dict set values in_ra_kohm [expr {$side * (1.0 - $in_ratio) / 1e3}]
    dict set values in_rb_kohm [expr {$side * $in_ratio / 1e3}]
    set values [dict merge $values $capacitors]
    dict set values cap_area_um2 $area
    dict set values cunit_um [dict get $arrays side_um]
    dict set values cunit_ff [dict get $arrays unit_ff]
    dict for {name array} [dict get $arrays arrays] {
        set base [string range $name 0 end-3]
        foreach key {units rows columns dummies} {
            dict set values ${base}_$key [dict get $array $key]
        }
    }

    lassign [filter::split [dict get $design c0] 1 [expr {[dict get $derived ca_cell_pf] * 1e-12}]] ca cb
    set replica [dict create fres_mhz [expr {$fres / 1e6}] c0_pf [expr {[dict get $design c0] * 1e12}] \
        ca_pf [expr {$ca * 1e12}] cb_pf [expr {$cb * 1e12}]]

    set least_ip3 [worst_corner [dict get $result corners] iip3_dbv least]
    set tuning [dict get $whole tuning]
    set trim [dict get $whole trim]
    set tt_code [dict get $whole codes tt]
    # one cell at the tt code, as the gm bench runs it
    set cell_ua [expr {1e3 * ([dict get $currents tt] - 1e3 * [dict get $whole draw bias]) / ($n * 2 + 3)}]
    set cell_values [dict create gm_us [dict get $spec gm_us] vcm_v [dict get $spec vcm_v] \
        iref_ua [dict get $spec iref_ua] ref_w_um $devices::unit_w ref_l_um $devices::unit_l \
        idd_ua $cell_ua \
        tune_code $tt_code \
        qtrim_code [dict get $trim figures tt code_lossless] \
        main_steps [dict get $tuning plan main] \
        iip3_dbv [dict get $result corners $least_ip3 iip3_dbv] \
        nef [dict get $cell_tt nef] \
        rout_kohm [dict get $cell_tt rout_kohm] \
        ca_pf [dict get $derived ca_cell_pf] \
        string_max_um [dict get $spec string_max_um]]
    # the nodesets' voltages at tt
    set cell_devices [cell_devices $sizes $whole]
    set voltages [voltages $tables $spec $passives $sizes $cell_currents $whole $cell_devices [dict get $whole bias devices]]
    set cell_values [dict merge $cell_values [dict filter $voltages key load_vsg_v qa_v qb_v source_v tail_v]]
    set bias_voltages [dict filter $voltages key vbn_v vqa_v vqb_v vbp_vsg_v du*_v]

    set sections [dict create \
        gm_cell [cell_section $origin $cell_values $cell_devices] \
        bias [cell_section $origin [dict create iref_ua [dict get $spec iref_ua] \
            vcm_units [dict get $whole bias vcm_units] string_kohm [expr {[dict get $whole bias string_ohm] / 1e3}] \
            dac_unit_ua [expr {[dict get $trim unit] * 1e6}] \
            fixed_a_units [dict get $trim fixed_a] fixed_b_units [dict get $trim fixed_b] \
            idd_ua [expr {[dict get $whole bias current] * 1e6}] \
            {*}$bias_voltages] \
            [dict get $whole bias devices]] \
        bpf [section $origin $values] \
        replica [section $origin $replica]]
    set filter [dict create fres_mhz [expr {$fres / 1e6}] c0_pf [expr {[dict get $design c0] * 1e12}] \
        qe [dict get $design qe] cap_area_um2 $area \
        idd_ma [dict get $currents $worst] power_mw [expr {[dict get $currents $worst] * [dict get $spec vdd_v]}] \
        sfdr_worst_db [dict get $corners $low sfdr_db] sfdr_low_worst_db [dict get $corners $below sfdr_low_db] \
        ip3_pn_short_db $short \
        signal_peak_v $needed headroom_least_v $margin]
    set cell_corners [dict map {name figures} [dict get $result corners] {dict remove $figures merit}]
    dict for {name figures} [dict get $whole tuned] {
        dict set cell_corners $name [dict merge [dict get $cell_corners $name] $figures]
        dict set cell_corners $name cell_ua $cell_ua
    }
    dict for {name figures} [dict get $trim figures] {
        foreach key {lag_max_deg lag_min_deg step_max_deg step_min_deg code_90 code_lossless} {
            dict set cell_corners $name trim_$key [dict get $figures $key]
        }
    }
    list [sizes_text $sizes_path $sections] [predictions_text $origin $filter $corners $cell_corners] [table $corners]
}

proc size::main {arguments} {
    variable root
    set sizes_path [file join $root sizes bpf.tcl]
    set out ""
    set predictions [file join $root build sizer predictions.tcl]
    set measured_path ""
    set spec_path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --sizes - --out - --predictions - --measured {
                if {![llength $arguments]} {
                    error "$word needs a path"
                }
                set arguments [lassign $arguments value]
                set [dict get {--sizes sizes_path --out out --predictions predictions --measured measured_path} $word] $value
            }
            default {
                if {$spec_path ne "" || [string match -* $word]} {
                    error "usage: tclsh sizer/size.tcl ?--sizes PATH? ?--out PATH? ?--predictions PATH? ?--measured FIGURES? SPEC"
                }
                set spec_path $word
            }
        }
    }
    if {$spec_path eq ""} {
        error "usage: tclsh sizer/size.tcl ?--sizes PATH? ?--out PATH? ?--predictions PATH? ?--measured FIGURES? SPEC"
    }
    if {$out eq ""} {
        set out $sizes_path
    }

    # measured figures change the predictions only, so no sizes are written
    set measured {}
    if {$measured_path ne ""} {
        source [file join $::here record.tcl]
        lassign [record::read_csv $measured_path] run measured
        stage figures "$measured_path, from the $run"
    }
    lassign [run $spec_path $sizes_path $measured] sizes_text predictions_text table
    puts $table
    sizes::write_file $predictions [encoding convertto utf-8 $predictions_text]
    if {$measured_path ne ""} {
        stage write "$predictions; sizes not written"
        return
    }
    sizes::write_file $out [encoding convertto utf-8 $sizes_text]
    stage write "$out, $predictions"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size: $message"
        exit 1
    }
}
