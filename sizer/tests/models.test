package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer models.tcl]

set small [models::read [file join $cases models_small.tbl]]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# reading
test models-1.1 {device, corners, lengths and points} -body {
    list [dict get $small device] [models::corners $small] [models::lengths $small] [models::points $small]
} -result {sg13_hv_nmos {tt ss_hot} {1 2 4} {{1 -0.8} {0.6 0}}}

test models-1.2 {rows of one block in vgs order} -body {
    lmap row [dict get $small blocks {tt 1 1 -0.8}] {lindex $row 0}
} -result {0.60 0.70 0.80 0.90}

test models-1.3 {missing file} -body {
    models::read [file join $cases no_such.tbl]
} -returnCodes error -match glob -result {*no_such.tbl: no such file}

test models-1.4 {first line that does not mark a table} -body {
    models::read [file join $cases models_first_line.tbl]
} -returnCodes error -match glob -result {*models_first_line.tbl:1: first line is not "# ...; do not edit"}

test models-1.5 {header without gamma} -body {
    models::read [file join $cases models_header.tbl]
} -returnCodes error -match glob -result {*models_header.tbl:3: header is not "corner l_um *gamma"}

test models-1.6 {row one field short} -body {
    models::read [file join $cases models_garbled.tbl]
} -returnCodes error -match glob -result {*models_garbled.tbl:6: 15 fields, not 16}

test models-1.7 {field that is not a number} -body {
    models::read [file join $cases models_word.tbl]
} -returnCodes error -match glob -result {*models_word.tbl:6: gm_id "1x6" is not a number}

test models-1.8 {truncated, no end line} -body {
    models::read [file join $cases models_truncated.tbl]
} -returnCodes error -match glob -result {*models_truncated.tbl: no end line, the table is truncated}

test models-1.9 {end count one more than the rows} -body {
    models::read [file join $cases models_count.tbl]
} -returnCodes error -match glob -result {*models_count.tbl:8: end says "5" rows, the table has 4}

test models-1.10 {vgs that falls inside a block} -body {
    models::read [file join $cases models_falling.tbl]
} -returnCodes error -match glob -result {*models_falling.tbl:6: vgs_v 0.60 does not rise after 0.70 in block tt 1 1 -0.8}

test models-1.11 {block split by another} -body {
    models::read [file join $cases models_twice.tbl]
} -returnCodes error -match glob -result {*models_twice.tbl:7: block tt 1 1 -0.8 appears twice}

# interpolation, by hand from models_small.tbl
test models-2.1 {gm_id halfway between two vgs rows} -body {
    near [models::lookup $small tt 1 1 -0.8 gm_id vgs_v 0.75] 18.0
} -result 1

test models-2.2 {id_w_ua a quarter of the way between two vov rows} -body {
    near [models::lookup $small tt 1 1 -0.8 id_w_ua vov_v 0.125] 2.0
} -result 1

test models-2.3 {vgs by id_w_ua} -body {
    near [models::lookup $small tt 1 1 -0.8 vgs_v id_w_ua 2.5] 0.85
} -result 1

test models-2.4 {a tabulated value returns its row} -body {
    near [models::lookup $small tt 1 1 -0.8 cgg_w_ff vgs_v 0.8] 2.4
} -result 1

test models-2.5 {length and bias point written as other numbers} -body {
    near [models::lookup $small tt 1.0 1.00 -0.80 gm_id vgs_v 0.75] 18.0
} -result 1

test models-2.6 {the corner is part of the key} -body {
    list [models::lookup $small tt 1 1 -0.8 gm_id vgs_v 0.7] [models::lookup $small ss_hot 1 1 -0.8 gm_id vgs_v 0.7]
} -result {20.0 21.0}

# range, at each end of each lookup column
test models-3.1 {vgs at both ends} -body {
    list [models::lookup $small tt 1 1 -0.8 gm_id vgs_v 0.6] [models::lookup $small tt 1 1 -0.8 gm_id vgs_v 0.9]
} -result {18.0 12.0}

test models-3.2 {vgs just below the table} -body {
    models::lookup $small tt 1 1 -0.8 gm_id vgs_v 0.599
} -returnCodes error -result {sg13_hv_nmos tt l 1 um vds 1 V vbs -0.8 V, vgs_v 0.599: outside the table's 0.60 to 0.90}

test models-3.3 {vgs just above the table} -body {
    models::lookup $small tt 1 1 -0.8 gm_id vgs_v 0.901
} -returnCodes error -result {sg13_hv_nmos tt l 1 um vds 1 V vbs -0.8 V, vgs_v 0.901: outside the table's 0.60 to 0.90}

test models-3.4 {vov just outside either end} -body {
    list [catch {models::lookup $small tt 1 1 -0.8 gm_id vov_v -0.101} low] $low \
        [catch {models::lookup $small tt 1 1 -0.8 gm_id vov_v 0.201} high] $high
} -match glob -result {1 {*vov_v -0.101: outside the table's -0.1 to 0.2} 1 {*vov_v 0.201: outside the table's -0.1 to 0.2}}

test models-3.5 {id_w_ua just outside either end} -body {
    list [catch {models::lookup $small tt 1 1 -0.8 gm_id id_w_ua 0.099} low] $low \
        [catch {models::lookup $small tt 1 1 -0.8 gm_id id_w_ua 3.501} high] $high
} -match glob -result {1 {*id_w_ua 0.099: outside the table's 0.1 to 3.5} 1 {*id_w_ua 3.501: outside the table's 0.1 to 3.5}}

# gm_id, from its peak down
test models-4.1 {peak after the first row: the falling branch, not weak inversion} -body {
    near [models::lookup $small tt 1 1 -0.8 vgs_v gm_id 18] 0.75
} -result 1

test models-4.2 {interpolated on the branch} -body {
    list [near [models::lookup $small tt 1 1 -0.8 vgs_v gm_id 19] 0.725] \
        [near [models::lookup $small tt 1 1 -0.8 vgs_v gm_id 14] 0.85]
} -result {1 1}

test models-4.3 {at the peak and at the end of the branch} -body {
    list [models::lookup $small tt 1 1 -0.8 vgs_v gm_id 20] [models::lookup $small tt 1 1 -0.8 vgs_v gm_id 12]
} -result {0.7 0.9}

test models-4.4 {just above the peak} -body {
    models::lookup $small tt 1 1 -0.8 vgs_v gm_id 20.01
} -returnCodes error -result {sg13_hv_nmos tt l 1 um vds 1 V vbs -0.8 V, gm_id 20.01: outside the table's 12 to its peak 20}

test models-4.5 {just below the end of the branch} -body {
    models::lookup $small tt 1 1 -0.8 vgs_v gm_id 11.99
} -returnCodes error -match glob -result {*gm_id 11.99: outside the table's 12 to its peak 20}

test models-4.6 {peak at the first row, branch ends where gm_id rises again} -body {
    list [near [models::lookup $small tt 2 1 -0.8 vgs_v gm_id 12] 0.75] \
        [catch {models::lookup $small tt 2 1 -0.8 vgs_v gm_id 9.99} message] $message
} -match glob -result {1 1 {*gm_id 9.99: outside the table's 10 to its peak 20}}

# refusals
test models-5.1 {length not in the table} -body {
    models::lookup $small tt 3 1 -0.8 gm_id vov_v 0.1
} -returnCodes error -match glob -result {sg13_hv_nmos tt l 3 um vds 1 V vbs -0.8 V, vov_v 0.1: not in *models_small.tbl, which has corners tt ss_hot, lengths 1 2 4 um and bias points {1 -0.8} {0.6 0} V}

test models-5.2 {bias point not in the table} -body {
    models::lookup $small tt 1 1 -0.65 gm_id vov_v 0.1
} -returnCodes error -match glob -result {sg13_hv_nmos tt l 1 um vds 1 V vbs -0.65 V, vov_v 0.1: not in *}

test models-5.3 {corner not in the table} -body {
    models::lookup $small ff_cold 1 1 -0.8 gm_id vov_v 0.1
} -returnCodes error -match glob -result {sg13_hv_nmos ff_cold l 1 um *: not in *}

test models-5.4 {lookup by a column that is not monotonic} -body {
    models::lookup $small tt 1 1 -0.8 vgs_v cgg_w_ff 2.1
} -returnCodes error -match glob -result {*: cannot look up by cgg_w_ff, only by vgs_v vov_v id_w_ua gm_id}

test models-5.5 {unknown column} -body {
    models::lookup $small tt 1 1 -0.8 gm_vgs vov_v 0.1
} -returnCodes error -match glob -result {*: no column gm_vgs}

test models-5.6 {value that is not a number} -body {
    models::lookup $small tt 1 1 -0.8 gm_id vov_v 0x1
} -returnCodes error -match glob -result {*vov_v 0x1: "0x1" is not a number}

test models-5.7 {id_w_ua that does not rise} -body {
    models::lookup $small tt 4 1 -0.8 gm_id id_w_ua 0.3
} -returnCodes error -match glob -result {sg13_hv_nmos tt l 4 um *: id_w_ua does not rise at 0.3}

# the committed tables
set nmos [models::read [file join $root models sg13_hv_nmos.tbl]]
set pmos [models::read [file join $root models sg13_hv_pmos.tbl]]

test models-6.1 {every corner, length and bias point} -body {
    list [dict get $nmos device] [models::corners $nmos] [models::lengths $nmos] [models::points $nmos] \
        [dict get $pmos device] [models::corners $pmos] [models::lengths $pmos] [models::points $pmos]
} -result {sg13_hv_nmos {tt ss_hot ff_cold} {0.5 1 2 4} {{0.6 0} {1 -0.8} {1.3 -0.65}} sg13_hv_pmos {tt ss_hot ff_cold} {0.5 1 2 4} {{0.5 -2} {1.3 0}}}

test models-6.2 {moderate inversion of the input pair in range at every corner and length} -body {
    set missing {}
    foreach corner {tt ss_hot ff_cold} {
        foreach l {0.5 1 2 4} {
            if {[catch {models::lookup $nmos $corner $l 1 -0.8 gm_id vov_v 0.15}]} {
                lappend missing "$corner $l"
            }
        }
    }
    set missing
} -result {}

# A second simulation: gm/ID and ID of one device from a direct operating
# point of ngspice at the vgs that the table gives for vov 0.15 V.
proc operating_point {vgs} {
    global env
    set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set deck [list "sg13_hv_nmos operating point against the table" \
        ".lib [file join $tech models cornerMOShv.lib] mos_tt" ".temp 27" \
        "Vgate g 0 $vgs" "Vdrain d 0 1.0" "Vbulk b 0 -0.8" \
        "XN d g 0 b sg13_hv_nmos w=10u l=1u ng=1" \
        ".control" "pre_osdi [file join $tech osdi psp103.osdi]" \
        "pre_osdi [file join $tech osdi psp103_nqs.osdi]" "set num_threads=1" "op" \
        "let gm_id = @n.xn.nsg13_hv_nmos\[gm\] / @n.xn.nsg13_hv_nmos\[ids\]" \
        "let id_w_ua = 1e6 * @n.xn.nsg13_hv_nmos\[ids\] / 10" \
        "echo point \$&gm_id \$&id_w_ua" ".endc" ".end"]
    set folder [makeDirectory models_op]
    set path [makeFile [join $deck \n] op.sp $folder]
    set start [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} output]
    cd $start
    if {$failed || ![regexp -line {^point (\S+) (\S+)$} $output -> gm_id id_w_ua]} {
        error "ngspice gave no operating point:\n$output"
    }
    list $gm_id $id_w_ua
}

set vgs [models::lookup $nmos tt 1 1.0 -0.8 vgs_v vov_v 0.15]

test models-7.1 {gm_id at vov 0.15 V within 2% of ngspice} -body {
    lassign [operating_point $vgs] gm_id
    set table [models::lookup $nmos tt 1 1.0 -0.8 gm_id vov_v 0.15]
    expr {abs($table / $gm_id - 1) < 0.02}
} -result 1

test models-7.2 {id_w_ua at vov 0.15 V within 2% of ngspice} -body {
    lassign [operating_point $vgs] - id_w_ua
    set table [models::lookup $nmos tt 1 1.0 -0.8 id_w_ua vov_v 0.15]
    expr {abs($table / $id_w_ua - 1) < 0.02}
} -result 1

# The trim DAC's switch that is on: a pMOS of 1 um by 0.5 um, gate at 0 V,
# body at 3.3 V, drain at 0.8 V (vqa), fed 0.625 uA (bit 3) into its
# source. The table's switch point (vds 0.5 V, source 2 V below the body)
# gives the source voltage that the sizer writes for the benches' nodesets;
# it reads 1.423 V here against 1.391 V from ngspice.
test models-7.3 {the DAC switch's source voltage within 50 mV of ngspice} -body {
    set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set deck [list "sg13_hv_pmos switch of the trim DAC against the table" \
        ".lib [file join $tech models cornerMOShv.lib] mos_tt" ".temp 27" \
        "Vbody b 0 3.3" "Vdrain d 0 0.8" "Iunit 0 s 0.625u" \
        "XP d 0 s b sg13_hv_pmos w=1u l=0.5u ng=1" \
        ".control" "pre_osdi [file join $tech osdi psp103.osdi]" \
        "pre_osdi [file join $tech osdi psp103_nqs.osdi]" "set num_threads=1" "op" \
        "echo source \$&v(s)" ".endc" ".end"]
    set folder [makeDirectory models_switch]
    set path [makeFile [join $deck \n] op.sp $folder]
    set start [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path 2>@1} output]
    cd $start
    if {$failed || ![regexp -line {^source (\S+)$} $output -> source]} {
        error "ngspice gave no operating point:\n$output"
    }
    set table [models::lookup $pmos tt 0.5 0.5 -2.0 vgs_v id_w_ua 0.625]
    list [expr {abs($table - $source) < 0.05}] [expr {$source > 1.0 && $source < 1.8}]
} -result {1 1}

cleanupTests
