package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] codes.tcl]

# Gm of 100 uS at code 49, the code of the stand-ins' parameters, and 50 uS
# at every other code
set values {}
for {set code 0} {$code < 128} {incr code} {
    lappend values [expr {$code == 49 ? 100.0 : 50.0}]
}

test gmphase-1.1 {Gm at the nominal code, in phase} -body {
    set figures [figures [bench_deck $values {} {} gmphase]]
    list [near $figures gm_us 100.0 0.01] [near $figures gm_phase_deg 0.0 0.01]
} -result {ok ok}

test gmphase-1.2 {the code comes from the parameters} -body {
    set handle [open [file join $cases codes_bench.param]]
    set path [makeFile [string map {gm_cell_tune_code=49 gm_cell_tune_code=48} [read $handle]] codes_48.param]
    close $handle
    set figures [figures [bench_deck $values {} $path gmphase]]
    near $figures gm_us 50.0 0.01
} -result ok

# outputs swapped: the current reverses, 180 deg
test gmphase-1.3 {a cell whose outputs are swapped} -body {
    set figures [figures [bench_deck [lmap v $values {expr {-$v}}] {} {} gmphase]]
    list [near $figures gm_us 100.0 0.01] [expr {abs(abs([dict get $figures gm_phase_deg]) - 180.0) < 0.01}]
} -result {ok 1}

# a lead of 2 deg at every trim code
test gmphase-1.4 {the phase of Gm follows the cell} -body {
    set deck [string map {{.func lead_table(x) = 0} {.func lead_table(x) = 2}} [bench_deck $values {} {} gmphase]]
    near [figures $deck] gm_phase_deg 2.0 0.02
} -result ok

test gmphase-1.5 {no tuning code in the parameters} -body {
    set handle [open [file join $cases codes_bench.param]]
    set kept [lsearch -all -inline -not [split [read $handle] \n] {.param gm_cell_tune_code=*}]
    close $handle
    set path [makeFile [join $kept \n] codes_none.param]
    dict exists [figures [bench_deck $values {} $path gmphase]] gm_us
} -result 0

cleanupTests
