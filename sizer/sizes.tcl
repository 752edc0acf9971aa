namespace eval sizes {
    variable models {sg13_hv_nmos sg13_hv_pmos rppd cap_cmim}
    variable counts {ng 1 m 1 b 0}
}

# Tcl also takes hex, Inf and padded text as doubles, none of which ngspice
# or xschem can read, so only plain decimal text passes. A leading zero is
# refused too: Tcl reads 010 as octal 8, ngspice and xschem as 10.
proc sizes::is_number {value} {
    expr {[string is double -strict $value]
        && [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]}
}

proc sizes::check_dict {where value} {
    if {[catch {dict size $value} size]} {
        error "$where: not a dict"
    }
    if {2 * $size != [llength $value]} {
        error "$where: a key appears twice"
    }
}

proc sizes::check_device {where device} {
    variable models
    variable counts

    check_dict $where $device
    foreach key {model w l} {
        if {![dict exists $device $key]} {
            error "$where $key: missing"
        }
    }

    set model [dict get $device model]
    if {$model ni $models} {
        error "$where model: \"$model\" is not one of $models"
    }

    foreach key {w l} {
        set value [dict get $device $key]
        if {![is_number $value] || $value <= 0} {
            error "$where $key: \"$value\" is not a positive number"
        }
    }

    # counts go into xschem as written, so a leading zero is refused rather
    # than read as octal here and as decimal there
    dict for {key least} $counts {
        if {![dict exists $device $key]} {
            continue
        }
        set value [dict get $device $key]
        if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $least} {
            set kind [expr {$least ? "a positive" : "a non-negative"}]
            error "$where $key: \"$value\" is not $kind integer"
        }
    }
}

# the text of a UTF-8 file, or an error that names it
proc sizes::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open ($channel)"
    }
    fconfigure $channel -encoding utf-8

    # the global read, which this proc hides inside the namespace
    set failed [catch {::read $channel} text]
    close $channel
    if {$failed} {
        error "$path: cannot read ($text)"
    }
    return $text
}

proc sizes::read {path} {
    set text [read_text $path]
    check_dict $path $text
    if {[dict size $text] == 0} {
        error "$path: no cells"
    }

    dict for {cell section} $text {
        set where "$path: $cell"
        check_dict $where $section
        foreach key {origin design} {
            if {![dict exists $section $key]} {
                error "$where $key: missing"
            }
        }

        set design [dict get $section design]
        check_dict "$where design" $design
        dict for {key value} $design {
            if {![is_number $value]} {
                error "$where design $key: \"$value\" is not a number"
            }
        }

        if {[dict exists $section devices]} {
            set devices [dict get $section devices]
            check_dict "$where devices" $devices
            dict for {name device} $devices {
                check_device "$where devices $name" $device
            }
        }
    }
    return $text
}

# Write to a temporary name in the same folder and rename, so that a reader
# never sees half a file. TEXT is written as bytes.
proc sizes::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message options]} {
        catch {close $channel}
        file delete $temporary
        return -options $options $message
    }
}
