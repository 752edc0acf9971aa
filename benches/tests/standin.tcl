source [file join [file dirname [file normalize [info script]]] deck.tcl]

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

# The committed deck of BENCH around the stand-ins of gm_cell and the bias
# cell, whose figures are known by hand, so no model is needed. The
# stand-in's B-sources pass Newton's test after one iteration at the default
# reltol, which leaves its IM3 about 1.5% low at the bench's 2 ns steps. The
# deck therefore tightens reltol, and a large trtol keeps the steps at their
# limit, as they are with the cell.
proc bench_deck {bench {settings {}} {params {}}} {
    if {$params eq ""} {
        set params [file join $::cases gm_bench.param]
    }
    set values [dict merge {vdd 3.3 cubic 0.01 third 8.3333e-6 third_code 0 cmslope 0
        spur 0 spur_hz 10meg} $settings]
    set assignments {}
    dict for {name value} $values {
        lappend assignments $name=$value
    }
    set head [list ".param $assignments" \
        ".options reltol=1e-7 trtol=1e6" \
        ".include [file join $::cases gm_standin.sp]"]
    deck_text $bench $head $params
}

# the committed parameters with the line of one name replaced, or dropped
proc param_file {name line} {
    set handle [open [file join $::cases gm_bench.param]]
    set kept {}
    foreach old [split [string trim [read $handle]] \n] {
        if {![string match ".param $name=*" $old]} {
            lappend kept $old
        }
    }
    close $handle
    if {$line ne ""} {
        lappend kept $line
    }
    makeFile [join $kept \n] gm_bench_edited.param
}

# the parameters with the tuning and trim codes given
proc code_file {tune qtrim} {
    set path [param_file gm_cell_tune_code ".param gm_cell_tune_code=$tune"]
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -line {^\.param gm_cell_qtrim_code=.*$} $text ".param gm_cell_qtrim_code=$qtrim" text
    makeFile $text gm_bench_codes.param
}

# ngspice's exit status on the deck TEXT
proc exit_status {text} {
    set path [makeFile $text gm_bench_status.cir]
    if {[catch {exec ngspice -b $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        return [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return 0
}
