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

# Gm in uS of every code for a base and the weights of bits 0 to 6, each
# bit adding its weight
proc additive {base weights} {
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        set gm $base
        for {set k 0} {$k < 7} {incr k} {
            if {($code >> $k) & 1} {
                set gm [expr {$gm + [lindex $weights $k]}]
            }
        }
        lappend values $gm
    }
    return $values
}

# the largest and least step of a list, in %
proc steps {values} {
    set largest ""
    set least ""
    for {set i 1} {$i < [llength $values]} {incr i} {
        set step [expr {100.0 * ([lindex $values $i] / [lindex $values [expr {$i - 1}]] - 1.0)}]
        if {$largest eq "" || $step > $largest} {
            set largest $step
        }
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    list $largest $least
}
