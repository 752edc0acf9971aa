package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer sizes.tcl]

proc case {name} {
    sizes::read [file join $::cases $name]
}

proc inline {text} {
    sizes::read [makeFile $text inline.tcl]
}

# accepted
test sizes-1.1 {the real sizes read back} -body {
    dict get [sizes::read [file join $root sizes bpf.tcl]] gm_cell design gm_us
} -result 97.5

test sizes-1.2 {a section without devices and an unknown key pass} -body {
    set sizes [case sizes_filter.tcl]
    list [dict keys $sizes] [dict get $sizes filter design f0_mhz]
} -result {{gm_cell filter} 10.0}

# refused
test sizes-2.1 {missing file} -body {
    case no_such_file.tcl
} -returnCodes error -match glob -result {*/no_such_file.tcl: no such file}

test sizes-2.2 {text that is not a dict} -body {
    inline "gm_cell \{origin x"
} -returnCodes error -match glob -result {*/inline.tcl: not a dict}

test sizes-2.3 {cell section that is not a dict} -body {
    inline {gm_cell {origin}}
} -returnCodes error -match glob -result {*: gm_cell: not a dict}

test sizes-2.4 {missing origin} -body {
    case sizes_missing_origin.tcl
} -returnCodes error -match glob -result {*/sizes_missing_origin.tcl: gm_cell origin: missing}

test sizes-2.5 {missing design} -body {
    case sizes_missing_design.tcl
} -returnCodes error -match glob -result {*: gm_cell design: missing}

test sizes-2.6 {garbled design number} -body {
    case sizes_bad_number.tcl
} -returnCodes error -match glob -result {*/sizes_bad_number.tcl: gm_cell design gm_us: "1o0" is not a number}

test sizes-2.7 {hex is not a number here} -body {
    inline {gm_cell {origin x design {vcm_v 0x10}}}
} -returnCodes error -match glob -result {*: gm_cell design vcm_v: "0x10" is not a number}

test sizes-2.8 {missing model} -body {
    case sizes_missing_model.tcl
} -returnCodes error -match glob -result {*: gm_cell devices M1 model: missing}

test sizes-2.9 {unknown model} -body {
    case sizes_unknown_model.tcl
} -returnCodes error -match glob -result {*: gm_cell devices M1 model: "nokit_nmos" is not one of *}

test sizes-2.10 {zero w} -body {
    case sizes_zero_w.tcl
} -returnCodes error -match glob -result {*: gm_cell devices M1 w: "0" is not a positive number}

test sizes-2.11 {negative l} -body {
    inline {gm_cell {origin x design {} devices {R1 {model rppd w 1 l -12}}}}
} -returnCodes error -match glob -result {*: gm_cell devices R1 l: "-12" is not a positive number}

test sizes-2.12 {non-integer ng} -body {
    case sizes_bad_ng.tcl
} -returnCodes error -match glob -result {*: gm_cell devices M1 ng: "2.5" is not a positive integer}

test sizes-2.13 {zero m} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_pmos w 21 l 2 m 0}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 m: "0" is not a positive integer}

test sizes-2.14 {negative b} -body {
    inline {gm_cell {origin x design {} devices {R1 {model rppd w 1 l 12 b -1}}}}
} -returnCodes error -match glob -result {*: gm_cell devices R1 b: "-1" is not a non-negative integer}

test sizes-2.15 {repeated device} -body {
    inline {gm_cell {origin x design {} devices {C1 {model cap_cmim w 7 l 7} C1 {}}}}
} -returnCodes error -match glob -result {*: gm_cell devices: a key appears twice}

test sizes-2.16 {Inf is not a number here} -body {
    inline {gm_cell {origin x design {gm_us Inf}}}
} -returnCodes error -match glob -result {*: gm_cell design gm_us: "Inf" is not a number}

test sizes-2.17 {Inf w} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w Inf l 1}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 w: "Inf" is not a positive number}

test sizes-2.18 {text padded on the left} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w { 1.0} l 1}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 w: " 1.0" is not a positive number}

test sizes-2.19 {text padded on the right} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w 1 l {1.0 }}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 l: "1.0 " is not a positive number}

test sizes-2.20 {padded design number} -body {
    inline {gm_cell {origin x design {gm_us {100.0 }}}}
} -returnCodes error -match glob -result {*: gm_cell design gm_us: "100.0 " is not a number}

test sizes-2.21 {leading zero in ng, not an octal digit} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w 80 l 1 ng 08}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 ng: "08" is not a positive integer}

test sizes-2.22 {leading zero in m, read as octal by Tcl} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w 80 l 1 m 007}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 m: "007" is not a positive integer}

test sizes-2.23 {leading zero in b} -body {
    inline {gm_cell {origin x design {} devices {R1 {model rppd w 1 l 12 b 00}}}}
} -returnCodes error -match glob -result {*: gm_cell devices R1 b: "00" is not a non-negative integer}

test sizes-2.24 {leading zero in w, 8 to Tcl and 10 to xschem} -body {
    case sizes_octal_w.tcl
} -returnCodes error -match glob -result {*/sizes_octal_w.tcl: gm_cell devices M1 w: "010" is not a positive number}

test sizes-2.25 {leading zero in a design number} -body {
    inline {gm_cell {origin x design {vcm_v 01.75}}}
} -returnCodes error -match glob -result {*: gm_cell design vcm_v: "01.75" is not a number}

test sizes-2.26 {missing w} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos l 1 ng 8}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 w: missing}

test sizes-2.27 {missing l} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w 80 ng 8}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 l: missing}

test sizes-2.28 {empty file} -body {
    case sizes_empty.tcl
} -returnCodes error -match glob -result {*/sizes_empty.tcl: no cells}

test sizes-2.29 {zero ng} -body {
    inline {gm_cell {origin x design {} devices {M1 {model sg13_hv_nmos w 80 l 1 ng 0}}}}
} -returnCodes error -match glob -result {*: gm_cell devices M1 ng: "0" is not a positive integer}

# the least accepted values
test sizes-3.1 {zero is a number, a zero b and a single ng pass} -body {
    set sizes [inline {gm_cell {origin x design {vcm_v 0 gm_us 0.5} devices {R1 {model rppd w 0.5 l 12 b 0 ng 1 m 1}}}}]
    dict get $sizes gm_cell devices R1
} -result {model rppd w 0.5 l 12 b 0 ng 1 m 1}

cleanupTests
