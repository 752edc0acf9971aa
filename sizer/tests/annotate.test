package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer annotate.tcl]

set nmos {M1 {model sg13_hv_nmos w 80 l 1 ng 8 m 2}}

# exit code and output of one run
proc annotate {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root sizer annotate.tcl] {*}$args
    } message options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $message
}

proc bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# attribute blocks
test annotate-1.1 {one-line block} -body {
    annotate::schematic {C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}} $nmos
} -result {C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=M1 l=1u w=80u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}}

test annotate-1.2 {multi-line block} -body {
    annotate::schematic "C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=M1\nl=0.45u\nw=1u\nng=1\nm=1\nmodel=sg13_hv_nmos\nspiceprefix=X\n}" $nmos
} -result "C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 1 {name=M1\nl=1u\nw=80u\nng=8\nm=2\nmodel=sg13_hv_nmos\nspiceprefix=X\n}"

test annotate-1.3 {quotes kept, other attributes and lines untouched} -body {
    annotate::schematic "N 0 0 0 20 {lab=w=3}\nC {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=\"M1\" w=\"1u\" l=1u note=\"l=4u m=9\" model=sg13_hv_nmos}" $nmos
} -result "N 0 0 0 20 {lab=w=3}\nC {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=\"M1\" w=\"80u\" l=1u note=\"l=4u m=9\" model=sg13_hv_nmos ng=8 m=2}"

test annotate-1.4 {missing attributes added on their own lines} -body {
    annotate::schematic "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1\nw=1u\nl=12u\nmodel=rppd\n}" {R1 {model rppd w 1 l 12 b 3}}
} -result "C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1\nw=1u\nl=12u\nmodel=rppd\nb=3\n}"

test annotate-1.5 {second pass changes nothing} -body {
    set devices [dict get [sizes::read [file join $cases annotate_gm.tcl]] annotate_gm devices]
    set once [annotate::schematic [bytes [file join $cases annotate_gm.sch]] $devices]
    expr {[annotate::schematic $once $devices] eq $once}
} -result 1

test annotate-1.6 {escaped braces in text and values are not counted} -body {
    annotate::schematic [join {
        {T {a \{ b} 0 0 0 0 0.3 0.3 {}}
        {C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u l=1u model=sg13_hv_nmos note="\}"}}
    } \n] $nmos
} -result [join {
    {T {a \{ b} 0 0 0 0 0.3 0.3 {}}
    {C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=80u l=1u model=sg13_hv_nmos note="\}" ng=8 m=2}}
} \n]

# refusals
test annotate-2.1 {model mismatch} -body {
    annotate::schematic {C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=1u model=sg13_hv_pmos}} $nmos
} -returnCodes error -result {M1: model=sg13_hv_pmos, the sizes give sg13_hv_nmos}

test annotate-2.2 {device without an instance} -body {
    annotate::schematic {C {lab_pin.sym} 0 0 0 0 {name=p1 lab=vss}} $nmos
} -returnCodes error -result {M1: in the sizes but has no instance}

test annotate-2.3 {kit instance without sizes} -body {
    annotate::schematic {C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7u l=7u}} {}
} -returnCodes error -result {C1: cap_cmim instance has no entry in the sizes}

test annotate-2.4 {unclosed brace} -body {
    annotate::schematic "N 0 0 0 20 {lab=vss}\nC {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 \{name=M1 w=1u\nl=1u model=sg13_hv_nmos\nN 0 0 0 20 {lab=a}" $nmos
} -returnCodes error -result {line 2: unbalanced braces}

test annotate-2.5 {stray closing brace after a block} -body {
    annotate::schematic "C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u l=1u model=sg13_hv_nmos m=1}\}" $nmos
} -returnCodes error -result {line 1: unbalanced braces}

test annotate-2.6 {stray closing brace on its own line} -body {
    annotate::schematic "C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u l=1u model=sg13_hv_nmos}\n\}\nN 0 0 0 20 {lab=a}" $nmos
} -returnCodes error -result {line 2: unbalanced braces}

test annotate-2.7 {open brace inside quotes, complete to Tcl} -body {
    annotate::schematic "N 0 0 0 20 {lab=vss}\nT \"\{\" 0 0 0 0 0.3 0.3 {}" {}
} -returnCodes error -result {line 2: unbalanced braces}

test annotate-2.8 {two instances of one name} -body {
    annotate::schematic "C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u l=1u model=sg13_hv_nmos}\nC {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=\"M1\" w=1u l=1u model=sg13_hv_nmos}" $nmos
} -returnCodes error -result {M1: more than one instance}

# the command
test annotate-3.1 {case schematic comes out as expected} -setup {
    set out [makeDirectory out]
} -body {
    list {*}[annotate [file join $cases annotate_gm.tcl] $cases $out] \
        [expr {[bytes [file join $out annotate_gm.sch]] eq [bytes [file join $cases annotate_gm_sized.sch]]}]
} -cleanup {
    removeDirectory out
} -match glob -result {0 {annotate: annotate_gm, 3 devices -> */annotate_gm.sch} 1}

test annotate-3.2 {annotated schematic stays byte-equal in place} -setup {
    set folder [makeDirectory in_place]
    file copy [file join $cases annotate_gm_sized.sch] [file join $folder annotate_gm.sch]
} -body {
    list {*}[annotate [file join $cases annotate_gm.tcl] $folder $folder] \
        [expr {[bytes [file join $folder annotate_gm.sch]] eq [bytes [file join $cases annotate_gm_sized.sch]]}]
} -cleanup {
    removeDirectory in_place
} -match glob -result {0 {annotate: annotate_gm, 3 devices -> */in_place/annotate_gm.sch} 1}

test annotate-3.3 {model mismatch writes nothing} -setup {
    set out [makeDirectory out]
} -body {
    list {*}[annotate [file join $cases annotate_mismatch.tcl] $cases $out] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory out
} -match glob -result {1 {annotate: */annotate_gm.sch: M2: model=sg13_hv_nmos, the sizes give sg13_hv_pmos} {}}

test annotate-3.4 {one missing schematic stops every cell} -setup {
    set out [makeDirectory out]
} -body {
    list {*}[annotate [file join $cases annotate_two_cells.tcl] $cases $out] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory out
} -match glob -result {1 {annotate: */annotate_absent.sch: no such schematic} {}}

test annotate-3.5 {sizes refusal} -body {
    annotate [file join $cases sizes_unknown_model.tcl] $cases [temporaryDirectory]
} -match glob -result {1 {annotate: *: gm_cell devices M1 model: "nokit_nmos" is not one of *}}

test annotate-3.6 {unbalanced braces write nothing} -setup {
    set out [makeDirectory out]
} -body {
    list {*}[annotate [file join $cases annotate_unbalanced.tcl] $cases $out] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory out
} -match glob -result {1 {annotate: */annotate_unbalanced.sch: line 22: unbalanced braces} {}}

test annotate-3.7 {two instances of one name write nothing} -setup {
    set out [makeDirectory out]
} -body {
    list {*}[annotate [file join $cases annotate_duplicate.tcl] $cases $out] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory out
} -match glob -result {1 {annotate: */annotate_duplicate.sch: M1: more than one instance} {}}

cleanupTests
