package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout netcap.tcl]
set case [read [set channel [open [file join $root tests cases netcap.spice]]]][close $channel]

# sp: 3.5 fF to vss and 0.5 to sn, its own 2 fF inside it; sn: 0.5 and
# 1.25 fF; spx is another net
test netcap-1 "a net split into nodes, by hand" {
    dict map {net sum} [netcap::sums $case {sp sn}] { format %.3f $sum }
} {sp 4.000 sn 1.750}

test netcap-2 "the nets asked in the other order" {
    dict map {net sum} [netcap::sums $case {sn sp}] { format %.3f $sum }
} {sn 1.750 sp 4.000}

test netcap-3 "values with and without suffixes" {
    list [netcap::value 2e-15] [netcap::value 0.5f] [netcap::value 1.5p] [netcap::value 2fF]
} {2e-15 5e-16 1.5e-12 2e-15}

test netcap-4 "a garbled value fails" -body {
    netcap::sums "Cw0 sp vss 2x5f" sp
} -returnCodes error -result {netcap: capacitance "2x5f" is no number}

test netcap-5 "a capacitor line with a missing field fails" -body {
    netcap::sums "Cw0 sp 2f" sp
} -returnCodes error -result {netcap: unparsed capacitor "Cw0 sp 2f"}

test netcap-6 "a net with no capacitor fails" -body {
    netcap::sums $case {sp tail}
} -returnCodes error -result {netcap: no capacitor on tail}

test netcap-7 "an empty netlist fails" -body {
    netcap::sums "" sp
} -returnCodes error -result {netcap: no capacitor on sp}

test netcap-8 "a missing netlist fails" -body {
    exec tclsh [file join $root layout netcap.tcl] [file join $root tests cases nofile.spice] sp
} -returnCodes error -match glob -result {*nofile.spice*}

cleanupTests
