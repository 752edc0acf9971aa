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
