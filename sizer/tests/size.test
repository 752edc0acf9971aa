package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer size.tcl]
set size::quiet 1

set spec_path [file join $root specs bpf.tcl]
# The tests that change the specification size the hand first cut's
# 100 uS, as the locked specification did before the search chose Gm; the
# run of the locked specification itself (size-5) searches.
set base [dict replace [spec::read $spec_path] gm_us 100.0]
set scratch [makeDirectory size]

proc spec_file {changes} {
    set spec $::base
    foreach {path value} $changes {
        dict set spec {*}$path $value
    }
    makeFile $spec spec.tcl $::scratch
}

# exit code and stderr of one run of the command
proc size {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root sizer size.tcl] {*}$args 2>@1
    } message options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split $message \n] {child process exited abnormally}]
    list $code [lindex $lines end]
}

proc close_to {expected actual} {
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch close close_to

# the worst corner, in both orders
test size-1.1 {worst corner, high current first} -body {
    size::worst_corner {ss_hot {idd_ma 2.4} tt {idd_ma 2.0}} idd_ma greatest
} -result ss_hot

test size-1.2 {worst corner, high current last} -body {
    size::worst_corner {tt {idd_ma 2.0} ss_hot {idd_ma 2.4}} idd_ma greatest
} -result ss_hot

test size-1.3 {least SFDR in both orders} -body {
    list [size::worst_corner {a {sfdr_db 47} b {sfdr_db 48}} sfdr_db least] \
        [size::worst_corner {b {sfdr_db 48} a {sfdr_db 47}} sfdr_db least]
} -result {a a}

# Corner factors at ss_hot (cmim wcs, rppd wcs, 85 C, Gm 87.39 uS):
#   cap        = 1.65 / 1.5 = 1.1
#   resistance = 286 / 260 x (1 + 170e-6 x 58 + 0.4e-6 x 58^2) = 1.1 x 1.0112056 = 1.112326
#   code       = 1.1 x 100 / 87.39 = 1.258725
#   string     = 1 / (1.112326 x 1.1) = 0.817288
# and at ff_cold (bcs, bcs, -40 C, 111.11 uS):
#   cap 0.9, resistance 0.9 x (1 - 0.01139 + 0.0017956) = 0.891365,
#   code 0.9 x 100 / 111.11 = 0.810008, string 1 / (0.891365 x 0.9) = 1.246528
set passives {carea {typ 1.5e-15 bcs 1.35e-15 wcs 1.65e-15} rsh {typ 260.0 bcs 234.0 wcs 286.0} tc1 170e-6 tc2 0.4e-6}
set derived $base
foreach {name gm} {tt 98.24 ss_hot 87.39 ff_cold 111.11} {
    dict set derived corners $name gm_us $gm
}
dict set derived cell_ua 177.3
dict set derived pair_ua 140.0
set factors [size::corner_factors $derived $passives]

test size-2.1 {ss_hot factors} -body {
    set f [dict get $factors ss_hot]
    list [dict get $f cap] [dict get $f code] [dict get $f string] [dict get $f temp_k]
} -match close -result {1.1 1.258725 0.817288 358.15}

test size-2.2 {ff_cold factors} -body {
    set f [dict get $factors ff_cold]
    list [dict get $f cap] [dict get $f code] [dict get $f string] [dict get $f temp_k]
} -match close -result {0.9 0.810008 1.246528 233.15}

# Supply current at each corner's code, 11 cells, a cell of 80 uA of input
# pair, 40 uA of common-mode amplifier and 10 uA of quad, the pairs of bits
# 2 to 6 at 4, 8, 16, 32 and 64 uA with a feedforward share of 0.2, and a
# bias cell of 20 uA:
#   tt, code 49 = bits 0, 4, 5: 130 + 1.2 x 48 = 187.6 uA, 11 x 187.6 + 20 = 2083.6 uA
#   ss_hot, code 78 = bits 1, 2, 3, 6: 130 + 1.2 x 76 = 221.2 uA, 2453.2 uA
#   code 127: 130 + 1.2 x 124 = 278.8 uA, 3086.8 uA; code 0: 130 uA, 1450 uA
#   ff_cold, code 20 = bits 2, 4: 130 + 1.2 x 20 = 154 uA, 1714 uA
set draw {main 80e-6 cmfb 40e-6 quad 10e-6 feedforward 0.2 bias 20e-6 bits {2 4e-6 3 8e-6 4 16e-6 5 32e-6 6 64e-6}}
test size-2.3 {currents at each code} -body {
    set currents [size::currents $base $draw {tt 49 ss_hot 78 ff_cold 20}]
    list [dict get $currents tt] [dict get $currents ss_hot] [dict get $currents ff_cold]
} -match close -result {2.0836 2.4532 1.714}

test size-2.4 {code 0 draws no bit, the top code every bit} -body {
    set currents [size::currents $base $draw {tt 0 ss_hot 127}]
    list [dict get $currents tt] [dict get $currents ss_hot]
} -match close -result {1.45 3.0868}

# numbers as the sizes reader takes them
test size-3.1 {a plain number} -body {
    size::number 1.5969876543
} -result 1.59699

test size-3.2 {not a number} -body {
    size::number [expr {Inf}]
} -returnCodes error -result {number: Inf cannot be written as a plain number}

# the sizes file keeps every other section as its text stands
set sizes_case [makeFile "gm_cell {\n    origin {kept}\n    design {gm_us 100.0}\n    devices {\n        M1   {model sg13_hv_nmos w 80 l 1}\n    }\n}\nbpf {origin old design {f0_mhz 9}}" sizes.tcl $scratch]

test size-4.1 {replaced and added sections} -body {
    set text [size::sizes_text $sizes_case {bpf "{origin new design {}}" replica "{origin new design {}}"}]
    list [string first "M1   {model sg13_hv_nmos w 80 l 1}" $text] [dict keys [sizes::read [makeFile $text out.tcl $scratch]]] \
        [dict get $text bpf origin]
} -match glob -result {[1-9]* {gm_cell bpf replica} new}

test size-4.2 {no sizes file yet} -body {
    dict keys [size::sizes_text [file join $scratch none.tcl] {bpf "{origin new design {}}"}]
} -result bpf

test size-4.3 {a garbled sizes file is refused} -body {
    size::sizes_text [makeFile "gm_cell \{" bad.tcl $scratch] {bpf "{origin new design {}}"}
} -returnCodes error -match glob -result {*bad.tcl: not a dict}

# the whole run on the filter's specification
set nodal::solves 0
lassign [size::run $spec_path [file join $root sizes bpf.tcl]] sizes_text predictions_text table
set predictions $predictions_text

test size-5.1 {centre, gain and edges at tt} -body {
    set tt [dict get $predictions tt]
    list [format %.4f [dict get $tt f0_mhz]] [expr {abs([dict get $tt gain_db]) < 1e-3}] \
        [format %.2f [dict get $tt edge_low_mhz]] [format %.2f [dict get $tt edge_high_mhz]]
} -result {10.0000 1 9.51 10.52}

# With the resonators moved so that the centre is exactly f0, fZH falls
# from 11.41 to 11.37 MHz, still near the 11.4 MHz of finding B1 of the design review of the architecture.
test size-5.2 {fZL and fZH at tt} -body {
    set tt [dict get $predictions tt]
    list [format %.2f [dict get $tt fzl_mhz]] [format %.1f [dict get $tt fzh_mhz]]
} -result {8.80 11.4}

test size-5.3 {every bench figure at every corner} -body {
    set missing {}
    foreach corner {tt ss_hot ff_cold} {
        foreach figure {f0_mhz bw_mhz gain_db atten_low_db atten_high_db sfdr_db sfdr_low_db noise_1mhz_uv idd_ma} {
            if {![string is double -strict [dict get $predictions $corner $figure]]} {
                lappend missing $corner.$figure
            }
        }
    }
    set missing
} -result {}

# PN adds the terminations' and the input's noise, from the model, to
# equation 2; the figure in 1 MHz at f0 is that power when bw is 1 MHz
test size-5.4 {noise in 1 MHz from PN} -body {
    set tt [dict get $predictions tt]
    list [expr {abs([dict get $tt pn_eq2_db] + [dict get $tt noise_excess_db] - [dict get $tt pn_db]) < 1e-3}] \
        [expr {abs(20 * log10([dict get $tt noise_1mhz_uv] * 1e-6) - [dict get $tt pn_db]) < 1e-3}]
} -result {1 1}

test size-5.5 {the sizes text reads back, every section written by the sizer} -body {
    set file [makeFile $sizes_text written.tcl $scratch]
    set sizes [sizes::read $file]
    list [dict keys $sizes] [lsort -unique [lmap {name section} $sizes {dict get $section origin}]] \
        [dict size [dict get $sizes gm_cell devices]] [lrange [dict keys [dict get $sizes gm_cell devices]] 0 14] \
        [dict size [dict get $sizes bias devices]] \
        [dict get $sizes bpf design fres_mhz] [dict get $sizes replica design fres_mhz]
} -match glob -result {{gm_cell bias bpf replica} {{written by sizer/size.tcl from *specs/bpf.tcl}} 96 {M1 M2 R1 R2 MT ML1 ML2 MC1 MC2 MC3 MC4 MCT1 MCT2 MPC MPX} 43 9.96591 9.96591}

# The benches' nodesets against an operating point of the extracted cell
# with wire resistance at tt: the gmphase deck of a whole sign-off run of
# the design files of the commit that drew bit 2 in whole fingers and sized
# the strings against it (97.5 uS, a 16/1 um quad), run again with an op
# at the design codes and the voltages printed. The quad's devices stood
# 0.8367 and 0.8780 V below vcm (qa, qb), MP0's diode at 0.7585 V, and the
# input pair's tail 1.1205 V below vcm; the design values use the tables
# at the design vcm and currents. The quad, at 1.05 and 3.36 uA a device,
# lies deep in weak inversion at a body bias that the tables do not hold,
# and its design values lie 50 and 40 mV from the operating point: a
# listed miss, which the result below pins, so that a better model
# changes it.
test size-5.10 {design node voltages of the nodesets} -body {
    set file [makeFile $sizes_text written.tcl $scratch]
    set sizes [sizes::read $file]
    set cell [dict get $sizes gm_cell design]
    set vcm [dict get $cell vcm_v]
    list [expr {abs($vcm - [dict get $cell qa_v] - 0.8367) < 0.03}] \
        [expr {abs($vcm - [dict get $cell qb_v] - 0.8780) < 0.03}] \
        [expr {abs([dict get $sizes bias design vbp_vsg_v] - 0.7585) < 0.03}] \
        [expr {abs($vcm - [dict get $cell tail_v] - 1.1205) < 0.03}]
} -result {0 0 1 1}

# every device of the schematics has a size and no size lacks its device
test size-5.9 {devices of the sizes against the schematics} -body {
    set file [makeFile $sizes_text written.tcl $scratch]
    set sizes [sizes::read $file]
    lmap cell {gm_cell bias} {
        set text [sizes::read_text [file join $root xschem $cell.sch]]
        set drawn [regexp -all -inline -- {\{sg13g2_pr/\S+\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+) } $text]
        set drawn [lsort [lmap {match name} $drawn {set name}]]
        expr {$drawn eq [lsort [dict keys [dict get $sizes $cell devices]]]}
    }
} -result {1 1}

# Resonator 2 carries C0 less both couplings, k12 and k23 of C0, and its
# one cell's Ca; drawn couplings are twice the differential value. At the
# 97.5 uS that the search chooses:
#   C0  = 97.5 uS / (2 pi 9.96591 MHz) = 1.55707 pF
#   Cb2 = 1.55707 (1 - 0.0840896 - 0.0541196) - Ca / 2 = 1.34187 pF - Ca / 2
#   C12 = 2 x 0.0840896 x 1.55707 = 0.261867 pF
test size-5.6 {capacitors of resonator 2} -body {
    set design [dict get $sizes_text bpf design]
    set ca [dict get $sizes_text gm_cell design ca_pf]
    list [dict get $design c0_pf] [expr {abs([dict get $design n2_cb_pf] - (1.34187 - $ca / 2.0)) < 2e-5}] \
        [dict get $design n2_ca_pf] [dict get $design c12_pf]
} -result [list 1.55707 1 [dict get $sizes_text gm_cell design ca_pf] 0.261867]

test size-5.7 {the printed table holds a row a figure and a column a corner} -body {
    set lines [split $table \n]
    list [lindex $lines 0 1] [lindex $lines 0 3] [lindex [lsearch -inline $lines idd_ma*] 0]
} -result {tt ff_cold idd_ma}

test size-5.8 {predictions are a dict of the filter and the corners} -body {
    dict keys $predictions
} -result {origin filter tt ss_hot ff_cold gm_cell}

# The run counts solved points; the whole sizer stays far below what a
# search over the filter's parameters would need. The search of Gm solves
# the filter once at a reference Gm, whose shape it keeps for every point,
# which doubles the count: 5954 points in the run at the commit that added
# it, against 2854 before.
test size-5.9 {solved points of one run} -body {
    expr {$nodal::solves > 0 && $nodal::solves < 6500}
} -result 1

# The work grows no faster than the order: the count of solved frequency
# points stays the same, and elimination steps grow at most in proportion.
test size-6.1 {orders 4 to 12} -body {
    set counts {}
    foreach order {4 6 8 10 12} {
        set nodal::solves 0
        set nodal::steps 0
        size::run [spec_file [list order $order idd_max_ma 5]] [file join $scratch none.tcl]
        lappend counts [list $order $nodal::solves $nodal::steps]
    }
    set first [lindex $counts 0]
    set grows {}
    foreach count $counts {
        lassign $count order solves steps
        lappend grows [expr {$solves <= [lindex $first 1] * $order / 4.0
            && $steps <= [lindex $first 2] * $order / 4.0}]
    }
    set grows
} -result {1 1 1 1 1}

# refusals: exit 1, a message that names the key, and nothing written
foreach {number changes message} {
    7.1 {idd_max_ma 0.5}   {size: idd_max_ma: 0.5 mA leaves no pair tail of two units for 11 cells and the bias}
    7.2 {headroom_v 1}     {size: a tail of 16 units: MCT1: no common-mode amplifier leaves 1 V above vdsat for its tail at every corner; every smaller tail fails too}
    7.3 {order 7}          {size: *: order: 7 is odd; a band-pass order is even}
    7.4 {vcm_v 1.75x}      {size: *: vcm_v: "1.75x" is not a number}
} {
    test size-$number "refused: $changes" -body {
        set out [file join $scratch refused.tcl]
        set predictions_out [file join $scratch refused_predictions.tcl]
        set result [size --out $out --predictions $predictions_out [spec_file $changes]]
        list {*}$result [file exists $out] [file exists $predictions_out]
    } -match glob -result [list 1 $message 0 0]
}

# twelfth order at Q = 2: g1 = 2 sin(15 deg) = 0.5176, Qe = 1.035, and 0 dB
# would need an input ratio of 2/Qe = 1.93
test size-7.5 {an input divider above 1} -body {
    set out [file join $scratch refused.tcl]
    list {*}[size --out $out --predictions [file join $scratch refused_predictions.tcl] \
        [spec_file {order 12 bw_mhz 5.0 tone_offset_mhz 3.0 idd_max_ma 5}]] [file exists $out]
} -result {1 {size: bw_mhz: an input divider of ratio 1.93 would be needed for 0 dB; the external Q 1.04 of order 12 at this bandwidth is too low} 0}

# at 100 uS a tail of 140 uA draws 2.6499 mA at the ss_hot code, one of
# 120 uA 2.3845 mA (size::run of the working tree that sized the strings
# with the trim quad's Gm), so the tail drops to 12 units just below
# 2.6499 mA
test size-7.6 {the specification's idd just above and just below the draw of a 140 uA tail} -body {
    lmap idd {2.651 2.649} {
        format %.1f [dict get [lindex [size::run [spec_file [list idd_max_ma $idd]] [file join $scratch none.tcl]] 0] gm_cell design idd_ua]
    }
} -result {199.4 180.1}

test size-7.7 {missing specification} -body {
    size --out [file join $scratch refused.tcl] [file join $scratch no_such.tcl]
} -match glob -result {1 {size: *no_such.tcl: no such file}}

test size-7.8 {no kit} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    size --out [file join $scratch refused.tcl] $spec_path
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {size: *nokit/ihp-sg13g2/*cornerCAP.lib: no such file}}

test size-7.9 {PDK_ROOT unset} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    size --out [file join $scratch refused.tcl] $spec_path
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 {size: PDK_ROOT is not set; the sizer reads cmim and rppd from the kit's models}}

test size-7.10 {two specifications} -body {
    size $spec_path $spec_path
} -match glob -result {1 {size: usage: *}}

test size-7.11 {an option without its path} -body {
    size $spec_path --out
} -result {1 {size: --out needs a path}}

# Measured figures equal to the predictions but 3 dB less IIP3 lower every
# SFDR by two thirds of that, exactly 2 dB, and write no sizes.
source [file join $root sizer record.tcl]
test size-8.1 {the filter stage with measured figures of gm_cell} -body {
    set cell [dict get $predictions gm_cell]
    set measured [dict map {name figures} $cell {
        set values {}
        foreach key [dict keys $record::figures] {
            dict set values $key [dict get $figures $key]
        }
        dict set values iip3_dbv [expr {[dict get $figures iip3_dbv] - 3.0}]
        set values
    }]
    set figures [makeFile [record::csv_text $measured abc1234 "verdict OPEN"] measured.csv $scratch]
    set out [file join $scratch measured_sizes.tcl]
    set predictions_out [file join $scratch measured_predictions.tcl]
    set result [size --out $out --predictions $predictions_out --measured $figures $spec_path]
    set changed [sizes::read_text $predictions_out]
    list [lindex $result 0] [file exists $out] \
        [lmap corner {tt ss_hot ff_cold} {
            format %.3f [expr {[dict get $predictions $corner sfdr_db] - [dict get $changed $corner sfdr_db]}]
        }]
} -result {0 0 {2.000 2.000 2.000}}

test size-8.2 {measured figures that cannot be read} -body {
    size --measured [file join $cases record_garbled.csv] $spec_path
} -match glob -result {1 {size: *record_garbled.csv: line 4: *}}

cleanupTests
