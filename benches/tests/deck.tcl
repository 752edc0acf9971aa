# every "name = number" that ngspice prints for the deck TEXT
proc figures {text} {
    set path [makeFile $text bench.cir]
    catch {exec ngspice -b $path 2>@1} output
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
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

# The committed deck of BENCH with the lines HEAD after its title, the
# cells' own subcircuits left out and the parameters read from PARAMS
proc deck_text {bench head params} {
    set handle [open [file join $::root benches $bench.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set out [list [lindex $lines 0] {*}$head]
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

# the rows of signoff/bpf.toml and its limits on the figures of BENCH that
# fail, or whose figure is missing
proc bench_failed_rows {bench figures} {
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
        if {![dict exists $row figure] || ![string match $bench.* [dict get $row figure]]
                || [string match *.newton_fallbacks [dict get $row figure]]} {
            continue
        }
        set figure [string range [dict get $row figure] [string length $bench.] end]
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
