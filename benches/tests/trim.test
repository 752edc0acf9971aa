package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

# A pwl held flat within a quarter of each code. An empty entry, and every
# code past the end of the list, reads 0.
proc table_func {name values count {unit ""}} {
    set points {}
    for {set code 0} {$code < $count} {incr code} {
        set value [lindex $values $code]
        if {$value eq ""} {
            set value 0
        }
        lappend points [expr {$code - 0.25}] $value$unit [expr {$code + 0.25}] $value$unit
    }
    return ".func $name\(x) = pwl(x, [join $points {, }])"
}

# first + step * code for codes 0 to count - 1, with lift added to each
# code from the code from on
proc ramp {count first step {from 999} {lift 0}} {
    set values {}
    for {set code 0} {$code < $count} {incr code} {
        lappend values [expr {$first + $step * $code + ($code >= $from ? $lift : 0)}]
    }
    return $values
}

# The committed trim bench around the stand-ins, whose Gm is the first list
# in uS read at the tuning code and whose lag into a capacitance is the
# second list in degrees read at the trim code. A trim code with no lag
# gives no output. The outputs see 1e15 ohm, so the lag is the list's.
proc bench_deck {gm_values lags {params {}}} {
    if {$params eq ""} {
        set params [file join $::cases codes_bench.param]
    }
    set handle [open [file join $::root benches/trim.sp]]
    set lines [split [read $handle] \n]
    close $handle

    set leads {}
    set present {}
    foreach lag $lags {
        lappend leads [expr {$lag eq "" ? "" : 90 - $lag}]
        lappend present [expr {$lag eq "" ? "" : 1}]
    }
    set out [list [lindex $lines 0] ".param vdd=3.3 cm_offset=0.002 cm_slope=0 gout_code=0 rside=1e15" \
        [table_func gm_table $gm_values 128 u] [table_func lead_table $leads 32] \
        [table_func trim_table $present 32] ".include [file join $::cases gm_codes_standin.sp]"]
    set inside 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.subckt (gm_cell|bias) } $line]} {
            set inside 1
        } elseif {$inside} {
            if {[string match -nocase ".ends*" $line]} {
                set inside 0
            }
        } else {
            lappend out [string map [list {$ROOT/build/params/bpf.param} $params] $line]
        }
    }
    join $out \n
}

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

# the figures printed, and the number of analyses as analyses
proc figures {text} {
    set path [makeFile $text trim_bench.cir]
    catch {exec ngspice -b $path 2>@1} output
    set result [dict create analyses 0]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        } elseif {[string match "Doing analysis*" $line]} {
            dict incr result analyses
        }
    }
    return $result
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$name = $value, not $expected"}
}

# the rows of signoff/bpf.toml and its limits on the trim bench's figures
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
        # the post script's count of fallbacks is no figure of the deck
        if {![dict exists $row figure] || ![string match trim.* [dict get $row figure]]
                || [string match *.newton_fallbacks [dict get $row figure]]} {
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

# 61 units of Ca and 92 of Cb at 13.05375 fF, 122.5 units across the
# outputs, put the gain of 1 at 100.4735 uS. From 60 uS in steps of 0.8 uS,
# code 50 reads 0.99529 and code 51 1.00325.
set falling [ramp 32 91.5 -0.095]
set plain [figures [bench_deck [ramp 128 60 0.8] $falling]]

test trim-1.1 {the tuning code nearest a gain of 1 lies above it} -body {
    near $plain tune_code 51 0
} -result ok

# from 60.2 uS code 50 reads 0.99728 and code 51 1.00524
test trim-1.2 {the tuning code nearest a gain of 1 lies below it} -body {
    set figures [figures [bench_deck [ramp 128 60.2 0.8] $falling]]
    near $figures tune_code 50 0
} -result ok

test trim-1.3 {the search ends at code 127 when the gain never reaches 1} -body {
    set figures [figures [bench_deck [ramp 128 10 0.5] $falling]]
    list [near $figures tune_code 127 0] [expr {[dict get $figures analyses] - 32 <= 8}]
} -result {ok 1}

test trim-1.4 {the search ends at code 0 when the gain is always above 1} -body {
    set figures [figures [bench_deck [ramp 128 150 1] $falling]]
    list [near $figures tune_code 0 0] [expr {[dict get $figures analyses] - 32 <= 8}]
} -result {ok 1}

test trim-1.5 {at most 8 steps of the search} -body {
    expr {[dict get $plain analyses] - 32 <= 8}
} -result 1

# 91.5 deg less 0.095 deg a code, 89.98 deg at code 16 nearest 90 deg
test trim-2.1 {a falling list that passes} -body {
    list [near $plain lag_max_deg 91.5 1e-6] [near $plain lag_min_deg 88.555 1e-6] \
        [near $plain trim_step_max_deg 0.095 1e-6] [near $plain trim_step_min_deg 0.095 1e-6] \
        [near $plain qtrim_code_90 16 0] [failed_rows $plain]
} -result {ok ok ok ok ok {}}

# 88.5 deg and 0.095 deg a code, 90.02 deg at code 16 and 89.925 at 15
test trim-2.2 {a rising list that passes} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 88.5 0.095]]]
    list [near $figures lag_max_deg 91.445 1e-6] [near $figures lag_min_deg 88.5 1e-6] \
        [near $figures trim_step_max_deg 0.095 1e-6] [near $figures trim_step_min_deg 0.095 1e-6] \
        [near $figures qtrim_code_90 16 0] [failed_rows $figures]
} -result {ok ok ok ok ok {}}

# 90.03 deg at code 17, 90.125 at 16 and 89.935 at 18
test trim-2.3 {the code nearest 90 deg lags more than 90 deg} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 91.645 -0.095]]]
    near $figures qtrim_code_90 17 0
} -result ok

test trim-2.4 {a step just past 0.1 deg among the low codes of a falling list} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 91.5 -0.095 5 -0.006]]]
    list [near $figures trim_step_max_deg 0.101 1e-6] [near $figures trim_step_min_deg 0.095 1e-6] \
        [failed_rows $figures]
} -result {ok ok trim_step}

test trim-2.5 {a step just past 0.1 deg among the high codes of a rising list} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 88.5 0.095 29 0.006]]]
    list [near $figures trim_step_max_deg 0.101 1e-6] [failed_rows $figures]
} -result {ok trim_step}

test trim-2.6 {one step backwards in a falling list} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 91.5 -0.095 21 0.115]]]
    list [near $figures trim_step_min_deg -0.02 1e-6] [near $figures trim_step_max_deg 0.095 1e-6] \
        [failed_rows $figures]
} -result {ok ok trim_monotonic}

test trim-2.7 {one step backwards in a rising list} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 88.5 0.095 4 -0.115]]]
    list [near $figures trim_step_min_deg -0.02 1e-6] [failed_rows $figures]
} -result {ok trim_monotonic}

test trim-2.8 {lags that do not span 89 to 91 deg fail the stretch rows} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [ramp 32 90.9 -0.05]]]
    list [near $figures lag_max_deg 90.9 1e-6] [near $figures lag_min_deg 89.35 1e-6] \
        [failed_rows $figures]
} -result {ok ok {phase_lag_max phase_lag_min}}

test trim-3.1 {a missing lag gives no figure of the trim and fails} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] [lreplace $falling 7 7 {}]]]
    list [near $figures tune_code 51 0] [dict exists $figures lag_max_deg] \
        [dict exists $figures trim_step_min_deg] [dict exists $figures qtrim_code_90] \
        [failed_rows $figures]
} -result {ok 0 0 0 {phase_lag_max phase_lag_min trim_monotonic trim_step}}

test trim-3.2 {no figure without the replica's Ca} -body {
    set figures [figures [bench_deck [ramp 128 60 0.8] $falling [param_file replica_ca_pf]]]
    list [dict exists $figures tune_code] [dict exists $figures lag_max_deg] [failed_rows $figures]
} -result {0 0 {phase_lag_max phase_lag_min trim_monotonic trim_step}}

cleanupTests
