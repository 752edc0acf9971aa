source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval kit {
    variable models {ihp-sg13g2 libs.tech ngspice models}
}

proc kit::lines {path} {
    split [sizes::read_text $path] \n
}

# a product or quotient of plain numbers, as the kit writes its corner
# parameters (0.9*1.5E-15)
proc kit::evaluate {where text} {
    set text [string trim $text]
    set parts [regexp -all -inline {[^*/]+|[*/]} $text]
    set value 1.0
    set operator *
    set expect number
    foreach part $parts {
        set part [string trim $part]
        if {$expect eq "number"} {
            if {![sizes::is_number $part]} {
                error "$where: \"$text\" is not a product of numbers"
            }
            set value [expr {$operator eq "*" ? $value * $part : $value / $part}]
            set expect operator
        } else {
            set operator $part
            set expect number
        }
    }
    if {$expect ne "operator"} {
        error "$where: \"$text\" is not a product of numbers"
    }
    return $value
}

# .param NAME of the .LIB SECTION in the library at PATH
proc kit::lib_param {path section name} {
    set inside 0
    set found 0
    foreach line [lines $path] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> label]} {
            set inside [expr {$label eq $section}]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\s*\.endl\M} $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase "^\\s*\\.param\\s+[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$" $line -> text]} {
            return [evaluate "$path: $section $name" $text]
        }
    }
    if {!$found} {
        error "$path: no section $section"
    }
    error "$path: $section: no parameter $name"
}

# parameter NAME of .model MODEL at PATH, from its own line or its
# continuation lines; names are matched in either case, as SPICE does
proc kit::model_param {path model name} {
    set inside 0
    set found 0
    set pattern "(?:^|\[\\s(+\])$name\\s*=\\s*(\[^\\s;()\]+)"
    foreach line [lines $path] {
        if {[regexp -nocase {^\s*\.model\s+(\S+)\s*(.*)$} $line -> label rest]} {
            set inside [expr {$label eq $model}]
            incr found $inside
            if {!$inside} {
                continue
            }
            set text $rest
        } elseif {!$inside} {
            continue
        } elseif {![regexp {^\s*\+(.*)$} $line -> text]} {
            set inside 0
            continue
        }
        regsub {;.*} $text {} text
        if {[regexp -nocase $pattern $text -> value]} {
            if {![sizes::is_number $value]} {
                error "$path: $model $name: \"$value\" is not a number"
            }
            return $value
        }
    }
    if {!$found} {
        error "$path: no model $model"
    }
    error "$path: $model: no parameter $name"
}

# Text of parameter NAME of the .param statements inside .subckt SUBCKT at
# PATH, continuation lines included. Instance lines and their parameters
# are passed over.
proc kit::subckt_param {path subckt name} {
    set inside 0
    set found 0
    set statement ""
    foreach line [lines $path] {
        regsub {;.*} $line {} line
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> label]} {
            set inside [expr {$label eq $subckt}]
            incr found $inside
            set statement ""
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> text]} {
            if {$statement ne "param"} {
                continue
            }
        } elseif {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> text]} {
            set statement param
        } else {
            set statement ""
            continue
        }
        foreach {- label value} [regexp -all -inline {([^\s=]+)\s*=\s*(\S+)} $text] {
            if {[string equal -nocase $label $name]} {
                return $value
            }
        }
    }
    if {!$found} {
        error "$path: no subckt $subckt"
    }
    error "$path: $subckt: no parameter $name"
}

# D of the effective width weff=w+D of SUBCKT at PATH
proc kit::width_delta {path subckt} {
    set text [subckt_param $path $subckt weff]
    if {![regexp {^w([-+])(.+)$} [string map {" " ""} $text] -> sign number]
            || ![sizes::is_number $number]} {
        error "$path: $subckt weff: \"$text\" is not w plus a number"
    }
    expr {$sign eq "-" ? -$number : $number}
}

# cmim capacitance per area and rppd sheet resistance at each process corner,
# the temperature coefficients of rppd, rppd's end resistance times width
# (one end is rzspec/w ohm), width delta, capacitance to its body per area
# and per length of edge and the head length that both count, and the cmim
# perimeter capacitance per length
proc kit::passives {pdk_root} {
    variable models
    set folder [file join $pdk_root {*}$models]
    set values {}
    foreach corner {typ bcs wcs} {
        dict set values carea $corner [lib_param [file join $folder cornerCAP.lib] cap_$corner cap_carea]
        dict set values rsh $corner [lib_param [file join $folder cornerRES.lib] res_$corner rsh_rppd]
    }
    set resistors [file join $folder resistors_mod.lib]
    foreach name {tc1 tc2} {
        dict set values $name [model_param $resistors res_rppd $name]
    }
    dict set values rzspec [evaluate "$resistors: rppd rzspec" [subckt_param $resistors rppd rzspec]]
    dict set values weff_delta [width_delta $resistors rppd]
    foreach {key name} {rppd_ca cax rppd_cp cpx rppd_head lhead} {
        dict set values $key [evaluate "$resistors: rppd $name" [subckt_param $resistors rppd $name]]
    }
    dict set values cjsw [model_param [file join $folder capacitors_mod.lib] cmim_core cjsw]
    return $values
}
