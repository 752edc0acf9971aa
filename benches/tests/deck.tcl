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
