package require tcltest 2
namespace import ::tcltest::*

set generator [file join [file dirname [file dirname [file normalize [info script]]]] bias.tcl]
set committed [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizes bpf.tcl]

# Magic's commands recorded, so that the generator runs in tclsh
namespace eval magic {}
namespace eval sg13g2 { variable ruleset {} }
proc magic::gencell_makecell {args} { return $args }
proc sg13g2::guard_ring {args} {}
proc getcell {cell args} { set ::cell $cell }
proc identify {name} { dict set ::drawn $name $::cell }
proc box {values args} { set ::box $args }
proc paint {layer} {}
proc label {text args} { set ::text $text }
proc port {make index} { dict set ::labelled $index $::text }
foreach command {select units cellname load writeall gds quit} {
    proc $command {args} {}
}

proc generate {sizes} {
    set ::drawn [dict create]
    set ::labelled [dict create]
    set ::env(LAYOUT_SIZES) $sizes
    set ::env(LAYOUT_OUT) [makeDirectory bias]
    set here [pwd]
    try {
        uplevel #0 [list source $::generator]
    } finally {
        cd $here
    }
}

# the committed sizes with one device's width changed
proc sizes_with {name w} {
    set text [sizes::read $::committed]
    dict set text bias devices $name w $w
    makeFile $text sizes.tcl
}

# every drawn device of the bias cell by its schematic name, with the
# width summed over its pieces
proc drawn_sizes {} {
    set found [dict create]
    dict for {name item} $lay::placed {
        if {[dict exists $item tie]} continue
        if {![dict exists $::devices $name]} {
            set name [string range $name 0 end-1]
        }
        set w [expr {[dict get $item w] + ([dict exists $found $name] ? [dict get $found $name w] : 0)}]
        dict set found $name [dict create model [dict get $item model] w $w l [dict get $item l]]
    }
    dict for {name cell} $::drawn {
        if {[string match sg13g2::rppd [lindex $cell 0]] && [string match RV* $name]} {
            dict set found $name [dict create model rppd w [dict get [lrange $cell 1 end] w] l [dict get [lrange $cell 1 end] l]]
        }
        if {[string match sg13g2::cap_cmim [lindex $cell 0]]} {
            dict set found $name [dict create model cap_cmim w [dict get [lrange $cell 1 end] w] l [dict get [lrange $cell 1 end] l]]
        }
    }
    return $found
}

proc mismatches {} {
    set found [drawn_sizes]
    set wrong {}
    dict for {name device} $::devices {
        if {![dict exists $found $name]} {
            lappend wrong "$name missing"
            continue
        }
        foreach key {model w l} {
            set want [dict get $device $key]
            set got [dict get $found $name $key]
            if {$key eq "model" ? $want ne $got : abs($want - $got) > 1e-6} {
                lappend wrong "$name $key $got, not $want"
            }
        }
    }
    lappend wrong {*}[lmap name [dict keys $found] {
        if {[dict exists $::devices $name]} continue
        set name
    }]
}

test generate-1 "every device of the bias section drawn once at its size" -body {
    generate $committed
    mismatches
} -output {*bias: * um*} -match glob -result {}

test generate-2 "ports in the schematic's order" -body {
    generate $committed
    dict values [lsort -integer -stride 2 -index 0 $::labelled]
} -output * -match glob -result {iref vqa vqb vcm vdd vss qtrim0 qtrim1 qtrim2 qtrim3 qtrim4}

test generate-3 "the current sources share one finger, the LSB's width" -body {
    generate $committed
    set fingers {}
    dict for {name item} $lay::placed {
        if {[regexp {^(MP|MU|DU)} $name]} {
            lappend fingers [dict get $item finger]
        }
    }
    lsort -unique $fingers
} -output * -match glob -result 0.5

# placed pieces of the current sources, in order from left to right
proc source_pieces {} {
    set pieces [lmap {name item} $lay::placed {
        if {![regexp {^(MP|MU|DU)} $name]} continue
        list $name [dict get $item x] [dict get $item nf] [expr {[dict exists $item columns] ? [dict get $item columns] : {}}]
    }]
    lsort -real -index 1 $pieces
}

test sources-1 "every current source centred on the row, the vcm source with them" -body {
    generate $committed
    set centre [lindex [lsearch -inline -index 0 [source_pieces] MU0] 1]
    set weights [dict create]
    set moments [dict create]
    foreach piece [source_pieces] {
        lassign $piece name x nf
        if {[string match DU* $name]} continue
        if {![dict exists $::devices $name]} {
            set name [string range $name 0 end-1]
        }
        dict incr weights $name $nf
        dict set moments $name [expr {([dict exists $moments $name] ? [dict get $moments $name] : 0) + $x * $nf}]
    }
    set off {}
    dict for {name count} $weights {
        if {abs([dict get $moments $name] / $count - $centre) > 1e-6} { lappend off $name }
    }
    list [lsort [dict keys $weights]] $off
} -output * -match glob -result {{MP0 MPA MPB MPV MU0 MU1 MU2 MU3 MU4} {}}

test sources-2 "the vcm source in unit fingers, outermost, its drains on vcm" -body {
    generate $committed
    set pieces [source_pieces]
    set nets {}
    set count 0
    foreach piece $pieces {
        lassign $piece name - nf columns
        if {[string match MPV* $name]} {
            incr count $nf
            lappend nets {*}$columns
        }
    }
    list [lmap piece [concat [lrange $pieces 0 1] [lrange $pieces end-1 end]] { lindex $piece 0 }] \
        [expr {$count == [dict get [sizes::read $committed] bias design vcm_units]}] [lsort -unique $nets]
} -output * -match glob -result {{DU1 MPVa MPVb DU2} 1 {vcm vdd}}

test sources-3 "the vcm source missing from the bias section" -body {
    set text [sizes::read $committed]
    dict unset text bias devices MPV
    generate [makeFile $text sizes.tcl]
} -returnCodes error -match glob -result {*MPV*}

test string-1 "a segment of the vcm string missing from the bias section" -body {
    set text [sizes::read $committed]
    dict unset text bias devices RVB5
    generate [makeFile $text sizes.tcl]
} -returnCodes error -match glob -result {*RVB5*}

test string-2 "a segment longer than the others" -body {
    generate [sizes_with RVB9 0.6]
} -returnCodes error -match glob -result {bias: RVB9 is 0.6 by 75.41 um, not 0.5 by 75.41 um as RVB1*}

test generate-4 "a width that is no whole number of fingers is said and still drawn exactly" -body {
    generate [sizes_with MU3 4.2]
    mismatches
} -output {*MU3 is 4.2 um wide, no whole number of 0.5 um fingers; drawn as 8 fingers of 0.525 um*} \
    -match glob -result {}

test generate-5 "sizes without the bias section" -body {
    set text [sizes::read $committed]
    generate [makeFile [dict remove $text bias] sizes.tcl]
} -returnCodes error -match glob -result {*bias*}

test generate-6 "a device missing from the bias section" -body {
    set text [sizes::read $committed]
    dict unset text bias devices MU2
    generate [makeFile $text sizes.tcl]
} -returnCodes error -match glob -result {*MU2*}

test halves-1 "an even count" {
    bias::halves 16
} {8 8}

test halves-2 "an odd count puts the larger half on the right" {
    bias::halves 5
} {2 3}

test halves-3 "one finger is no half" {
    bias::halves 1
} {0 1}

test fingers-1 "a width 4 nm over a whole number of units" -setup {
    dict set ::devices TEST {model sg13_hv_pmos w 1.004 l 2}
} -body {
    bias::fingers TEST 0.5
} -output {} -result 2

test fingers-2 "a width 6 nm over a whole number of units" -setup {
    dict set ::devices TEST {model sg13_hv_pmos w 1.006 l 2}
} -body {
    bias::fingers TEST 0.5
} -output {*TEST is 1.006 um wide*} -match glob -result 2

test fingers-3 "a width under half a unit is still one finger" -setup {
    dict set ::devices TEST {model sg13_hv_pmos w 0.2 l 2}
} -body {
    bias::fingers TEST 0.5
} -output {*drawn as 1 fingers of 0.2 um*} -match glob -result 1

test split-1 "an odd right half is mirrored, sources outermost" -setup {
    dict set ::devices TEST {model sg13_hv_pmos w 2.5 l 2}
} -body {
    lassign [bias::split TEST 0.5 vbp vqa vdd] left right
    list [dict get $left nf] [dict get $left columns] [dict get $right nf] [dict get $right columns]
} -result {2 {vdd vqa vdd} 3 {vqa vdd vqa vdd}}

test split-2 "a device of one finger stays whole" -body {
    lassign [bias::split MU0 0.5 vbp du0 vdd] left right
    list $left [dict get $right name] [dict get $right nf] [dict get $right w]
} -result {{} MU0 1 0.5}

test split-3 "halves carry their share of the width" -setup {
    dict set ::devices TEST {model sg13_hv_pmos w 8 l 2}
} -body {
    lassign [bias::split TEST 0.5 vbp vbp vdd] left right
    list [dict get $left name] [dict get $left w] [dict get $right name] [dict get $right w]
} -result {TESTa 4.0 TESTb 4.0}

test row-1 "a column whose net has no lane" -setup {
    dict set ::devices TEST {model sg13_hv_nmos w 1 l 2 ng 1}
} -body {
    set item [bias::piece TEST 1 1 iref {vss vbp}]
    bias::row 0 0 [list $item] {iref} vss {iref}
} -returnCodes error -result {row at -0.775: TEST has a column on vbp, which has no lane}

test row-2 "a lane that no column reaches" -setup {
    dict set ::devices TEST {model sg13_hv_nmos w 1 l 2 ng 1}
} -body {
    set item [bias::piece TEST 1 1 iref {vss vbp}]
    bias::row 0 0 [list $item] {iref} vss {vbp iref}
} -returnCodes error -result {row at -0.775: lane iref reaches no column}

test sized-1 "one finger stays whole" -setup {
    dict set ::devices TEST {model sg13_hv_nmos w 4 l 2 ng 1}
} -body {
    lassign [bias::sized TEST iref {vss iref}] left right
    list $left [dict get $right nf] [dict get $right w] [dict get $right columns]
} -result {{} 1 4.0 {vss iref}}

test sized-2 "two fingers split into mirrored halves of one finger" -setup {
    dict set ::devices TEST {model sg13_hv_nmos w 2 l 2 ng 2}
} -body {
    lassign [bias::sized TEST vqa {vss vqa}] left right
    lmap half [list $left $right] { list [dict get $half name] [dict get $half nf] [dict get $half w] [dict get $half columns] }
} -result {{TESTa 1 1.0 {vss vqa}} {TESTb 1 1.0 {vqa vss}}}

test sized-3 "three fingers put two on the right, each of the sized finger" -setup {
    dict set ::devices TEST {model sg13_hv_nmos w 3 l 2 ng 3}
} -body {
    lassign [bias::sized TEST vqa {vss vqa}] left right
    list [dict get $left nf] [dict get $left w] [dict get $right nf] [dict get $right w] [dict get $right columns]
} -result {1 1.0 2 2.0 {vss vqa vss}}

proc placed_fingers {prefix} {
    set found {}
    dict for {name item} $lay::placed {
        if {[string match $prefix $name]} {
            lappend found [list $name [dict get $item nf] [dict get $item finger]]
        }
    }
    lsort -index 0 $found
}

test reference-1 "the reference devices and trim diodes in their sized fingers, with dummies" -body {
    generate $committed
    set fingers {}
    foreach name {MR MN1 MDA MDB} {
        set count 0
        foreach entry [placed_fingers $name*] {
            lassign $entry - nf finger
            incr count $nf
            if {abs($finger - double([size $name w]) / [size $name ng]) > 1e-6} { lappend fingers "$name $finger" }
        }
        if {$count != [size $name ng]} { lappend fingers "$name $count fingers" }
    }
    list $fingers [llength [placed_fingers DR*]] [llength [placed_fingers DD*]]
} -output * -match glob -result {{} 2 2}

test reference-2 "trim diodes of two fingers in the order A B B A" -body {
    generate $committed
    set order {}
    foreach name [lsort -real -index 1 [lmap {name item} $lay::placed {
            if {![regexp {^(MDA|MDB)} $name]} continue; list $name [dict get $item x] }]] {
        lappend order [lindex $name 0]
    }
    set order
} -output * -match glob -result {MDAa MDBa MDBb MDAb}

test reference-3 "a diode of two fingers is halved about MN1" -body {
    set text [sizes::read $committed]
    dict set text bias devices MR {model sg13_hv_nmos w 4 l 2 ng 2 m 1}
    generate [makeFile $text sizes.tcl]
    set order {}
    foreach name [lsort -real -index 1 [lmap {name item} $lay::placed {
            if {![regexp {^(MR|MN1|DR)} $name]} continue; list $name [dict get $item x] }]] {
        lappend order [lindex $name 0]
    }
    list $order [mismatches]
} -output * -match glob -result {{DR1 MRa MN1 MRb DR2} {}}

cleanupTests
