package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

source [file join [file dirname [file normalize [info script]]] codes.tcl]

# the committed parameters of the stand-ins with the line of one name dropped
proc param_file {name} {
    set handle [open [file join $::cases codes_bench.param]]
    set kept {}
    foreach line [split [string trim [read $handle]] \n] {
        if {![string match ".param $name=*" $line]} {
            lappend kept $line
        }
    }
    close $handle
    makeFile [join $kept \n] codes_bench_edited.param
}

# the rows of signoff/bpf.toml and its limits on the tune bench's figures
# that fail, or whose figure is missing
proc failed_rows {figures} {
    set rows {}
    foreach file {signoff/bpf.limits.toml signoff/bpf.toml} {
        set handle [open [file join $::root $file]]
        set row {}
        foreach line [split [read $handle] \n] {
            if {[string match {\[\[*} $line]} {
                lappend rows $row
                set row {}
            } elseif {[regexp {^(name|figure|min|max) = "?([^"]*)"?$} $line -> key value]} {
                dict set row $key $value
            }
        }
        lappend rows $row
        close $handle
    }

    set failed {}
    foreach row $rows {
        if {![dict exists $row figure] || ![string match tune.* [dict get $row figure]]} {
            continue
        }
        set figure [string range [dict get $row figure] 5 end]
        if {![dict exists $figures $figure]} {
            lappend failed [dict get $row name]
            continue
        }
        set value [dict get $figures $figure]
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend failed [dict get $row name]
        }
    }
    lsort $failed
}

# first + step * code for the 128 codes, with lift added to each code
# from the code from on
proc ramp {first step {from 128} {lift 0}} {
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        lappend values [expr {$first + $step * $code + ($code >= $from ? $lift : 0)}]
    }
    return $values
}

set plain [figures [bench_deck [ramp 68 0.6]]]

# steps of 0.6 uS, 0.8824% of 68 uS at code 0 and 0.4178% of 143.6 uS at 126
test tune-1.1 {a list that passes} -body {
    list [near $plain gm_code_min_us 68.0 1e-4] [near $plain gm_code_max_us 144.2 1e-4] \
        [near $plain gm_step_max_pct 0.882353 1e-5] [near $plain gm_step_min_pct 0.417827 1e-5] \
        [failed_rows $plain]
} -result {ok ok ok ok {}}

# 0.6 + 0.536 uS is 1.6% of 71 uS at code 5
test tune-1.2 {one step of 1.6% among the low codes} -body {
    set figures [figures [bench_deck [ramp 68 0.6 6 0.536]]]
    list [near $figures gm_step_max_pct 1.6 1e-5] [near $figures gm_step_min_pct 0.416274 1e-5] \
        [failed_rows $figures]
} -result {ok ok gm_step}

# 0.6 + 1.6304 uS is 1.6% of 139.4 uS at code 119
test tune-1.3 {one step of 1.6% among the high codes} -body {
    set figures [figures [bench_deck [ramp 68 0.6 120 1.6304]]]
    list [near $figures gm_step_max_pct 1.6 1e-5] [failed_rows $figures]
} -result {ok gm_step}

# 0.6 - 0.7396 uS is -0.2% of 69.8 uS at code 3
test tune-1.4 {one step backwards among the low codes} -body {
    set figures [figures [bench_deck [ramp 68 0.6 4 -0.7396]]]
    list [near $figures gm_step_min_pct -0.2 1e-5] [near $figures gm_step_max_pct 0.882353 1e-5] \
        [failed_rows $figures]
} -result {ok ok gm_monotonic}

# 0.6 - 0.886 uS is -0.2% of 143 uS at code 125
test tune-1.5 {one step backwards among the high codes} -body {
    set figures [figures [bench_deck [ramp 68 0.6 126 -0.886]]]
    list [near $figures gm_step_min_pct -0.2 1e-5] [near $figures gm_code_max_us 143.314 1e-4] \
        [failed_rows $figures]
} -result {ok ok gm_monotonic}

test tune-1.6 {a missing value in the list gives no step and fails} -body {
    set figures [figures [bench_deck [lreplace [ramp 68 0.6] 50 50 {}]]]
    list [near $figures gm_code_min_us 68.0 1e-4] [dict exists $figures gm_step_max_pct] \
        [dict exists $figures gm_step_min_pct] [failed_rows $figures]
} -result {ok 0 0 {gm_monotonic gm_step}}

test tune-1.7 {a list one short leaves code 127 without Gm, and fails} -body {
    set figures [figures [bench_deck [lrange [ramp 68 0.6] 0 126]]]
    list [near $figures gm_code_max_us 0 1e-6] [dict exists $figures gm_step_max_pct] \
        [failed_rows $figures]
} -result {ok 0 {gm_code_max gm_monotonic gm_step}}

test tune-2.1 {Gm at code 0 just over its limit} -body {
    set figures [figures [bench_deck [ramp 69.1 0.6]]]
    list [near $figures gm_code_min_us 69.1 1e-4] [failed_rows $figures]
} -result {ok gm_code_min}

test tune-2.2 {Gm at code 127 just under its limit} -body {
    set figures [figures [bench_deck [ramp 66.7 0.6]]]
    list [near $figures gm_code_max_us 142.9 1e-4] [failed_rows $figures]
} -result {ok gm_code_max}

test tune-3.1 {common-mode error at the tuning code where it is largest, code 0} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {cm_offset 0.03 cm_slope -0.0001}]]
    near $figures cm_error_code_mv 30.0 1e-4
} -result ok

test tune-3.2 {common-mode error at the tuning code where it is largest, code 127} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {cm_offset -0.002 cm_slope 0.0002}]]
    near $figures cm_error_code_mv 23.4 1e-4
} -result ok

test tune-3.3 {common-mode error just over its limit, either side of vcm} -body {
    set above [figures [bench_deck [ramp 68 0.6] {cm_offset 0.0505}]]
    set below [figures [bench_deck [ramp 68 0.6] {cm_offset -0.0505}]]
    list [near $above cm_error_code_mv 50.5 1e-4] [failed_rows $above] \
        [near $below cm_error_code_mv 50.5 1e-4] [failed_rows $below]
} -result {ok cm_error_code ok cm_error_code}

# 1 Mohm across the outputs, in parallel with 127 nS at code 127
test tune-4.1 {differential output resistance at both ends of the codes} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {gout_code 1e-9}]]
    list [near $plain rout_code_min_kohm 1000.0 0.5] [near $plain rout_code_max_kohm 1000.0 0.5] \
        [near $figures rout_code_min_kohm 1000.0 0.5] [near $figures rout_code_max_kohm 887.311 0.5]
} -result {ok ok ok ok}

test tune-5.1 {no figure without the design trim code} -body {
    set figures [figures [bench_deck [ramp 68 0.6] {} [param_file gm_cell_qtrim_code]]]
    list [dict size $figures] [failed_rows $figures]
} -result {0 {cm_error_code gm_code_max gm_code_min gm_monotonic gm_step}}

cleanupTests
