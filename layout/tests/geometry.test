package require tcltest 2
namespace import ::tcltest::*

# The row code places vias on the generator's contact columns and gate pads
# by formula. This test asks Magic's own generator where its labels are.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set probe [makeFile {
    units microns
    foreach spec {{sg13_hv_nmos 10 1 4} {sg13_hv_pmos 7 2 3} {sg13_hv_nmos 8 2 2}} {
        lassign $spec model w l nf
        load [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf topc 1 botc 0 guard 0 full_metal 1]
        foreach label {D0 S1 G0 G1} {
            findlabel $label
            puts "label $model $w $l $nf $label [lrange [box values] 0 1]"
        }
    }
    quit -noprompt
} probe.tcl]

proc labels {} {
    global magicrc probe
    set found [dict create]
    foreach line [split [exec magic -dnull -noconsole -rcfile $magicrc $probe < /dev/null 2>@1] \n] {
        if {[lindex $line 0] eq "label"} {
            dict set found [lrange $line 1 5] [lrange $line 6 7]
        }
    }
    return $found
}

proc near {a b} { expr {abs($a - $b) < 0.003} }

set measured [labels]

test geometry-1 "every label was found" {
    dict size $measured
} 12

foreach {model w l nf} {sg13_hv_nmos 10 1 4 sg13_hv_pmos 7 2 3 sg13_hv_nmos 8 2 2} {
    set key [list $model $w $l $nf]
    test geometry-$model-$l-$nf "columns and gate pads of $model l $l nf $nf" {
        lassign [dict get $measured [list {*}$key D0]] dx dy
        lassign [dict get $measured [list {*}$key S1]] sx
        lassign [dict get $measured [list {*}$key G0]] g0x g0y
        lassign [dict get $measured [list {*}$key G1]] g1x
        list [near $dx [lay::column_x $l $nf 0]] [near $sx [lay::column_x $l $nf 1]] \
            [near $g0x [lay::gate_x $l $nf 0]] [near $g1x [lay::gate_x $l $nf 1]] \
            [near $g0y [lay::pad_y $w]] [near $dy -0.095]
    } {1 1 1 1 1 1}
}

cleanupTests
