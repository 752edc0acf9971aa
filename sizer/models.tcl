source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval models {
    variable keys {corner l_um vds_v vbs_v}
    variable columns {vgs_v vth_v vov_v id_w_ua gm_id gmb_id gds_id gm2_id gm3_id cgg_w_ff vdsat_v gamma}
    variable by_columns {vgs_v vov_v id_w_ua gm_id}

    # monotonic branches already found, by path, block and column; a read
    # of a path drops its own
    variable branches {}
}

# The table at PATH as a dict: path, device, columns (the value columns of
# each row) and blocks, which maps {corner l_um vds_v vbs_v} to its rows in
# rising vgs. Keys keep the text of the file.
proc models::read {path} {
    variable keys
    variable columns
    variable branches
    dict unset branches $path

    set lines [split [sizes::read_text $path] \n]
    if {![regexp {^# \S.*; do not edit$} [lindex $lines 0]]} {
        error "$path:1: first line is not \"# ...; do not edit\""
    }
    if {![regexp {^# device (\S+)$} [lindex $lines 1] -> device]} {
        error "$path:2: no device line"
    }

    # comments, then the header
    set number 2
    while {[string match #* [lindex $lines $number]]} {
        incr number
    }
    set header [concat $keys $columns]
    if {[lindex $lines $number] ne [join $header]} {
        error "$path:[incr number]: header is not \"[join $header]\""
    }

    set blocks {}
    set last ""
    set count 0
    set end ""
    foreach line [lrange $lines [incr number] end] {
        incr number
        if {$end ne ""} {
            if {[string trim $line] ne ""} {
                error "$path:$number: text after the end line"
            }
            continue
        }
        if {[regexp {^end\M\s*(.*)$} $line -> end]} {
            if {![regexp {^(0|[1-9][0-9]*)$} $end] || $end != $count} {
                error "$path:$number: end says \"$end\" rows, the table has $count"
            }
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, not [llength $header]"
        }
        foreach name $header value $fields {
            if {$name eq "corner"} {
                if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                    error "$path:$number: corner \"$value\" is not a name"
                }
            } elseif {![sizes::is_number $value]} {
                error "$path:$number: $name \"$value\" is not a number"
            }
        }

        set key [lrange $fields 0 3]
        set row [lrange $fields 4 end]
        if {$key ne $last} {
            if {[dict exists $blocks $key]} {
                error "$path:$number: block $key appears twice"
            }
            dict set blocks $key {}
            set last $key
        } else {
            set before [lindex [dict get $blocks $key] end 0]
            if {[lindex $row 0] <= $before} {
                error "$path:$number: vgs_v [lindex $row 0] does not rise after $before in block $key"
            }
        }
        dict lappend blocks $key $row
        incr count
    }
    if {$end eq ""} {
        error "$path: no end line, the table is truncated"
    }
    if {!$count} {
        error "$path: no rows"
    }
    dict create path $path device $device columns $columns blocks $blocks
}

proc models::unique {table index} {
    set values {}
    foreach key [dict keys [dict get $table blocks]] {
        set value [lrange $key {*}$index]
        if {$value ni $values} {
            lappend values $value
        }
    }
    return $values
}

proc models::corners {table} {
    unique $table {0 0}
}

proc models::lengths {table} {
    lsort -real [unique $table {1 1}]
}

# bias points as {vds_v vbs_v} pairs, in the order of the table
proc models::points {table} {
    unique $table {2 3}
}

proc models::describe {table corner l vds vbs by value} {
    return "[dict get $table device] $corner l $l um vds $vds V vbs $vbs V, $by $value"
}

# the rows of one block, matched by number so that 1.0 finds 1
proc models::block {table corner l vds vbs where} {
    dict for {key rows} [dict get $table blocks] {
        lassign $key c kl kvds kvbs
        if {$c eq $corner && $kl == $l && $kvds == $vds && $kvbs == $vbs} {
            return $rows
        }
    }
    error "$where: not in [dict get $table path], which has corners [corners $table],\
        lengths [lengths $table] um and bias points [points $table] V"
}

# The rows over which column BY is monotonic, with BY rising. gm_id falls
# with vov, so it is taken from its peak to where it stops falling, which
# leaves out weak inversion, and those rows are reversed.
proc models::branch {rows index by where} {
    if {$by eq "gm_id"} {
        set peak 0
        for {set i 1} {$i < [llength $rows]} {incr i} {
            if {[lindex $rows $i $index] > [lindex $rows $peak $index]} {
                set peak $i
            }
        }
        set last $peak
        while {$last + 1 < [llength $rows]
                && [lindex $rows $last+1 $index] < [lindex $rows $last $index]} {
            incr last
        }
        return [lreverse [lrange $rows $peak $last]]
    }

    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i $index] <= [lindex $rows $i-1 $index]} {
            error "$where: $by does not rise at [lindex $rows $i $index]"
        }
    }
    return $rows
}

# Every column where column BY equals VALUE, as a dict, linear between the
# two rows around it
proc models::row {table corner l vds vbs by value} {
    variable columns
    variable by_columns
    variable branches

    set where [describe $table $corner $l $vds $vbs $by $value]
    foreach number [list $l $vds $vbs $value] {
        if {![sizes::is_number $number]} {
            error "$where: \"$number\" is not a number"
        }
    }
    if {$by ni $by_columns} {
        error "$where: cannot look up by $by, only by $by_columns"
    }

    set index [lsearch $columns $by]
    set key [list $corner $l $vds $vbs $by]
    set path [dict get $table path]
    if {[dict exists $branches $path $key]} {
        set rows [dict get $branches $path $key]
    } else {
        set rows [branch [block $table $corner $l $vds $vbs $where] $index $by $where]
        dict set branches $path $key $rows
    }
    set low [lindex $rows 0 $index]
    set high [lindex $rows end $index]
    if {$value < $low || $value > $high} {
        set range "$low to $high"
        if {$by eq "gm_id"} {
            set range "$low to its peak $high"
        }
        error "$where: outside the table's $range"
    }
    if {[llength $rows] == 1} {
        set result {}
        foreach name $columns y [lindex $rows 0] {
            dict set result $name [expr {double($y)}]
        }
        return $result
    }

    for {set i 1} {$i < [llength $rows] - 1} {incr i} {
        if {$value <= [lindex $rows $i $index]} {
            break
        }
    }
    set x0 [lindex $rows $i-1 $index]
    set x1 [lindex $rows $i $index]
    set share [expr {double($value - $x0) / ($x1 - $x0)}]
    set result {}
    foreach name $columns y0 [lindex $rows $i-1] y1 [lindex $rows $i] {
        dict set result $name [expr {$y0 + ($y1 - $y0) * $share}]
    }
    return $result
}

# COLUMN where column BY equals VALUE, linear between the two rows around it
proc models::lookup {table corner l vds vbs column by value} {
    variable columns
    if {$column ni $columns} {
        error "[describe $table $corner $l $vds $vbs $by $value]: no column $column"
    }
    dict get [row $table $corner $l $vds $vbs $by $value] $column
}
