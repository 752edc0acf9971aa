source [file join [file dirname [file normalize [info script]]] deck.tcl]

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

# The committed DECK around the stand-ins, whose Gm is the list in uS read
# at the tuning code.
proc bench_deck {gm_values {settings {}} {params {}} {deck tune}} {
    if {$params eq ""} {
        set params [file join $::cases codes_bench.param]
    }
    set values [dict merge {cm_offset 0.002 cm_slope 0 gout_code 0 rside 500k} $settings]
    set assignments {}
    dict for {name value} $values {
        lappend assignments $name=$value
    }
    set head [list ".param vdd=3.3 $assignments" \
        [table_func gm_table $gm_values 128 u] ".func trim_table(x) = 1" ".func lead_table(x) = 0" \
        ".include [file join $::cases gm_codes_standin.sp]"]
    deck_text $deck $head $params
}
