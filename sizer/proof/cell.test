package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer size.tcl]
source [file join $root sizer record.tcl]
set size::quiet 1

# the sizer's figures of gm_cell beside the benches of the recorded run
lassign [size::run [file join $root specs bpf.tcl] [file join $root sizes bpf.tcl]] sizes_text predictions
lassign [record::read_csv [file join $root doc proof figures.csv]] run measured
lassign [record::judge [dict get $predictions gm_cell] $measured [record::listed [file join $root signoff pending]]] \
    lines unlisted stale
puts "gm_cell against the gm, gmnoise, gmtone, tune and trim benches of the $run"
puts [join $lines \n]

test proof-5.1 {every figure of gm_cell within its distance of the recorded run, or a listed miss} -body {
    set unlisted
} -result {}

test proof-5.2 {no pending row for a figure that is met} -body {
    set stale
} -result {}

cleanupTests
