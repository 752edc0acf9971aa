package require tcltest 2
namespace import ::tcltest::*

# A string of three segments folded by lay::fold and drawn by
# lay::resistors in Magic, extracted and compared in netgen. The kit's
# setup merges resistors in series, so a reference of another total
# length must differ.
set here [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [file dirname $here] tests cases]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set setup [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]
set folder [makeDirectory fold]

set draw [makeFile [string map [list @lib@ [file join $here lib.tcl] @folder@ $folder] {
    source @lib@
    units microns
    cellname create fold
    load fold
    set devices {
        ROA {model rppd w 0.5 l 12 b 0 m 1}
        ROB {model rppd w 0.5 l 12 b 0 m 1}
        ROC {model rppd w 0.5 l 12 b 0 m 1}
    }
    set specs [lay::fold $devices [lay::segments $devices RO] ro a b 12]
    lassign [lay::resistors 0 0 $specs 0.4 {a b}] lower upper
    foreach pin [concat $lower $upper] {
        lassign $pin net x y
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint metal2
        label $net c metal2
        select area label
        port make [expr {$net eq "a" ? 1 : 2}]
        select clear
    }
    cd @folder@
    select top cell
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o fold.spice
    quit -noprompt
}] draw.tcl $folder]

exec magic -dnull -noconsole -rcfile $magicrc $draw < /dev/null >& [file join $folder magic.log]

proc compare {reference} {
    set report [file join $::folder netgen.out]
    file delete $report
    exec netgen -batch lvs "[file join $::folder fold.spice] fold" "[file join $::cases $reference] fold" \
        $::setup $report >& [file join $::folder netgen.log]
    set text [read [set channel [open $report]]][close $channel]
    if {[string match "*Final result: Circuits match uniquely.*" $text]
            && ![string match "*Property errors were found*" $text]} {
        return match
    }
    if {[string match "*Final result:*" $text]} {
        return differ
    }
    error "netgen wrote no result to $report"
}

test fold-lvs-1 "the folded string matches three segments in series" {
    compare fold_three.spice
} match

test fold-lvs-2 "the folded string does not match a string one segment short" {
    compare fold_two.spice
} differ

test fold-lvs-3 "the joints carry their labels" {
    set text [read [set channel [open [file join $folder fold.spice]]]][close $channel]
    list [regexp {\mro_1\M} $text] [regexp {\mro_2\M} $text]
} {1 1}

test fold-lvs-4 "a missing reference netlist fails" -body {
    compare nofile.spice
} -returnCodes error -match glob -result *

cleanupTests
