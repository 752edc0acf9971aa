source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval annotate {
    variable kit {(?:^|/)sg13g2_pr/(sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim)\.sym$}
    variable component {^C \{((?:[^\\{}]|\\.)*)\}(?:\s+[-+.0-9eE]+){4}\s+\{(.*)\}\s*$}

    # One key=value token of an attribute block, as the file holds it. The
    # file escapes every backslash and brace once more, so an escaped quote
    # inside a quoted value reads \\" here.
    variable token {(?:^|\s)([^\s=\\"]+)=((?:"(?:\\\\(?:\\.|.)|\\[{}]|[^\\"])*"|\\\\(?:\\.|.)|\\[{}]|[^\\\s"])*)}
}

proc annotate::splice {text first last insert} {
    return [string range $text 0 [expr {$first - 1}]]$insert[string range $text [expr {$last + 1}] end]
}

# A stray closing brace leaves a record complete to Tcl, so the braces are
# counted as well; xschem escapes every brace inside a value.
proc annotate::balanced {record} {
    set depth 0
    foreach char [split [regsub -all {\\.} $record ""] ""] {
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}" && [incr depth -1] < 0} {
            return 0
        }
    }
    expr {$depth == 0}
}

# whole records, which joined with newlines give the text back
proc annotate::records {text} {
    set records {}
    set record ""
    set pending 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending} {
            append record \n $line
        } else {
            set record $line
            set first $number
        }
        set pending [expr {![info complete $record]}]
        if {$pending} {
            continue
        }
        if {![balanced $record]} {
            error "line $first: unbalanced braces"
        }
        lappend records $record
    }
    if {$pending} {
        error "line $first: unbalanced braces"
    }
    return $records
}

# key -> first and last index of the value in BODY, first token wins as in xschem
proc annotate::attributes {body} {
    variable token
    set attributes {}
    foreach {whole key value} [regexp -all -indices -inline $token $body] {
        set key [string range $body {*}$key]
        if {![dict exists $attributes $key]} {
            dict set attributes $key $value
        }
    }
    return $attributes
}

proc annotate::value {body attributes key} {
    if {![dict exists $attributes $key]} {
        return ""
    }
    set value [string range $body {*}[dict get $attributes $key]]
    regexp {^"(.*)"$} $value -> value
    return $value
}

proc annotate::update {body device} {
    set attributes [attributes $body]
    set changes {}
    set added {}
    foreach key {w l ng m b} {
        if {![dict exists $device $key]} {
            continue
        }
        set value [dict get $device $key]
        if {$key in {w l}} {
            append value u
        }
        if {[dict exists $attributes $key]} {
            lassign [dict get $attributes $key] first last
            if {[string index $body $first] eq "\""} {
                set value "\"$value\""
            }
            lappend changes [list $first $last $value]
        } else {
            lappend added $key=$value
        }
    }

    foreach change [lsort -integer -decreasing -index 0 $changes] {
        set body [splice $body {*}$change]
    }

    # new attributes follow the last one, on their own lines in a block that
    # xschem wrote one attribute a line
    if {[llength $added]} {
        regexp {^(.*?)(\s*)$} $body -> core tail
        set separator [expr {[string match *\n* $core] ? "\n" : " "}]
        if {$core eq ""} {
            set body [join $added $separator]$tail
        } else {
            set body $core$separator[join $added $separator]$tail
        }
    }
    return $body
}

# returns TEXT with the sizes of DEVICES, or an error with one problem a line
proc annotate::schematic {text devices} {
    variable kit
    variable component
    set problems {}
    set placed {}
    set output {}

    foreach record [records $text] {
        if {![regexp -indices $component $record -> symbol body]} {
            lappend output $record
            continue
        }
        set symbol [string range $record {*}$symbol]
        lassign $body first last
        set body [string range $record $first $last]
        set attributes [attributes $body]
        set name [value $body $attributes name]

        if {![dict exists $devices $name]} {
            if {[regexp $kit $symbol -> kind]} {
                lappend problems "$name: $kind instance has no entry in the sizes"
            }
            lappend output $record
            continue
        }
        if {$name in $placed} {
            lappend problems "$name: more than one instance"
        }
        lappend placed $name

        set device [dict get $devices $name]
        set model [value $body $attributes model]
        if {$model ne [dict get $device model]} {
            lappend problems "$name: model=$model, the sizes give [dict get $device model]"
            lappend output $record
            continue
        }
        lappend output [splice $record $first $last [update $body $device]]
    }

    foreach name [dict keys $devices] {
        if {$name ni $placed} {
            lappend problems "$name: in the sizes but has no instance"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [join $output \n]
}

proc annotate::read_bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc annotate::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh sizer/annotate.tcl SIZES SCHEMATIC_DIR OUT_DIR"
    }
    lassign $arguments sizes_path schematic_dir out_dir
    set sizes [sizes::read $sizes_path]

    # check every cell before any file is written
    set problems {}
    set results {}
    dict for {cell section} $sizes {
        if {![dict exists $section devices]} {
            continue
        }
        set path [file join $schematic_dir $cell.sch]
        if {![file isfile $path]} {
            lappend problems "$path: no such schematic"
            continue
        }
        set devices [dict get $section devices]
        if {[catch {schematic [read_bytes $path] $devices} text]} {
            foreach problem [split $text \n] {
                lappend problems "$path: $problem"
            }
            continue
        }
        dict set results $cell [list [dict size $devices] $text]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }

    # An unchanged file keeps its time stamp, so that make does not netlist
    # it again.
    dict for {cell result} $results {
        lassign $result count text
        set out [file join $out_dir $cell.sch]
        if {![file isfile $out] || [read_bytes $out] ne $text} {
            sizes::write_file $out $text
        }
        puts "annotate: $cell, $count devices -> $out"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {annotate::main $argv} message]} {
        foreach line [split $message \n] {
            puts stderr "annotate: $line"
        }
        exit 1
    }
}
