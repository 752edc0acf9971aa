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

# parameter NAME of .model MODEL at PATH, from its continuation lines
proc kit::model_param {path model name} {
    set inside 0
    set found 0
    foreach line [lines $path] {
        if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> label]} {
            set inside [expr {$label eq $model}]
            incr found $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^\s*\+} $line]} {
            set inside 0
            continue
        }
        if {[regexp "^\\s*\\+\\s*$name\\s*=\\s*(\[^\\s;\]+)" $line -> text]} {
            if {![sizes::is_number $text]} {
                error "$path: $model $name: \"$text\" is not a number"
            }
            return $text
        }
    }
    if {!$found} {
        error "$path: no model $model"
    }
    error "$path: $model: no parameter $name"
}

# cmim capacitance per area and rppd sheet resistance at each process corner,
# and the temperature coefficients of rppd
proc kit::passives {pdk_root} {
    variable models
    set folder [file join $pdk_root {*}$models]
    set values {}
    foreach corner {typ bcs wcs} {
        dict set values carea $corner [lib_param [file join $folder cornerCAP.lib] cap_$corner cap_carea]
        dict set values rsh $corner [lib_param [file join $folder cornerRES.lib] res_$corner rsh_rppd]
    }
    foreach name {tc1 tc2} {
        dict set values $name [model_param [file join $folder resistors_mod.lib] res_rppd $name]
    }
    return $values
}
