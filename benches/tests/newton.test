package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
set script [file join $root benches newton.tcl]

# the script's output and exit status on ARGUMENTS
proc newton {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $status [string trim $output]
}

test newton-1.1 {a log of Newton alone} -body {
    newton [file join $cases newton_direct.out]
} -result {0 {newton_fallbacks = 0}}

test newton-1.2 {a log with dynamic gmin stepping} -body {
    newton [file join $cases newton_gmin.out]
} -result {0 {newton_fallbacks = 1}}

# dynamic and true gmin stepping, source stepping and the transient op
test newton-1.3 {a log in which every fallback started} -body {
    newton [file join $cases newton_every.out]
} -result {0 {newton_fallbacks = 4}}

test newton-1.4 {a log in which no analysis ran} -body {
    lindex [newton [file join $cases newton_truncated.out]] 0
} -result 1

test newton-1.5 {a missing log} -body {
    lindex [newton [file join $cases newton_none.out]] 0
} -result 1

test newton-1.6 {no log named} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [lindex [newton] 0]
    array set ::env $saved
    set result
} -result 1

test newton-1.7 {the log of SIGNOFF_DIR} -body {
    set folder [makeDirectory newton_run]
    file copy -force [file join $cases newton_gmin.out] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
    set result [newton]
    unset ::env(SIGNOFF_DIR)
    set result
} -result {0 {newton_fallbacks = 1}}

# A second simulation: one bit of the bias cell with the kit's devices needs
# gmin stepping from ngspice's cold start, and reaches its point by Newton
# alone from the design's voltages. The count of each log is checked.
proc kit_log {nodesets} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set init [makeDirectory newton_init]
    set handle [open [file join $init .spiceinit] w]
    puts $handle "set num_threads=1"
    foreach osdi [lsort [glob [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $handle "osdi $osdi"
    }
    close $handle
    set handle [open [file join $::cases newton_bias.cir]]
    set body [read $handle]
    close $handle
    set deck [makeFile [join [list "* newton check with the kit" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" $nodesets $body ".end"] \n] newton_bias.sp]
    set log [makeFile {} newton_bias.out]
    exec env SPICE_USERINIT_DIR=$init ngspice -b $deck > $log 2>@1
    return $log
}

test newton-2.1 {the kit's bias bit from a cold start} -body {
    set result [newton [kit_log ""]]
    list [lindex $result 0] [regexp {^newton_fallbacks = [1-9]} [lindex $result 1]]
} -result {0 1}

test newton-2.2 {the kit's bias bit from the design's voltages} -body {
    newton [kit_log ".nodeset v(iref)=0.92 v(vqa)=0.9 v(vqb)=0.96"]
} -result {0 {newton_fallbacks = 0}}

# The committed newton deck on the stand-ins of the tuning benches: one
# operating point at each of codes 0, 49 (the parameters' design code) and
# 127, and its log read by the script.
test newton-3.1 {the newton bench visits codes 0, the design code and 127} -body {
    source [file join $::root benches tests codes.tcl]
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        lappend values 100.0
    }
    set deck [makeFile [bench_deck $values {} {} newton] newton_deck.cir]
    set log [makeFile {} newton_deck.out]
    catch {exec ngspice -b $deck > $log 2>@1}
    set handle [open $log]
    set text [read $handle]
    close $handle
    list [regexp -all -inline {newton bench: code \d+} $text] [newton $log]
} -result {{{newton bench: code 0} {newton bench: code 49} {newton bench: code 127}} {0 {newton_fallbacks = 0}}}

cleanupTests
