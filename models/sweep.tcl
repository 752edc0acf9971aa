set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizer sizes.tcl]

namespace eval sweep {
    variable deck [file join $::here sweep.sp]
    variable title "# written by make models from models/sweep.sp; do not edit"
    variable columns {corner l_um vds_v vbs_v vgs_v vth_v vov_v id_w_ua gm_id gmb_id gds_id gm2_id gm3_id cgg_w_ff vdsat_v gamma}
    variable data_columns {v-sweep vth_v vov_v id_w_ua gm_id gmb_id gds_id gm2_id gm3_id cgg_w_ff vdsat_v gamma}
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable parallel 4

    # the locked corners of signoff/bpf.limits.toml; the supply does not
    # matter to a single device
    variable corners {
        tt      {section mos_tt celsius 27}
        ss_hot  {section mos_ss celsius 85}
        ff_cold {section mos_ff celsius -40}
    }

    # rows kept: every second 10 mV step, vov from -0.3 V, vgs up to 2.2 V
    variable step_mv 20
    variable vov_least -0.3
    variable vgs_most 2.2
}

proc sweep::kit_files {pdk_root} {
    set tech [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    set files [dict create \
        corners [file join $tech models cornerMOShv.lib] \
        psp [file join $tech osdi psp103.osdi] \
        psp_nqs [file join $tech osdi psp103_nqs.osdi]]
    dict for {name path} $files {
        if {![file isfile $path]} {
            error "sweep: $path: no such file"
        }
    }
    return $files
}

proc sweep::prepare {folder corner kit} {
    variable deck
    variable corners

    file delete -force $folder
    file mkdir $folder
    file copy $deck [file join $folder sweep.sp]
    set settings [dict get $corners $corner]
    sizes::write_file [file join $folder run.inc] \
        ".lib [dict get $kit corners] [dict get $settings section]\n.temp [dict get $settings celsius]\n"
    sizes::write_file [file join $folder .spiceinit] \
        "osdi '[dict get $kit psp]'\nosdi '[dict get $kit psp_nqs]'\n"
}

# Starts the runs, at most PARALLEL at a time, and waits for each. A run
# folder is entered only while ngspice is started, so that the run inherits it.
proc sweep::run_all {folders} {
    variable parallel
    set start [pwd]
    for {set first 0} {$first < [llength $folders]} {incr first $parallel} {
        set channels {}
        foreach folder [lrange $folders $first [expr {$first + $parallel - 1}]] {
            cd $folder
            set failed [catch {open [list | ngspice -b sweep.sp 2>@1] r} channel]
            cd $start
            if {$failed} {
                error "sweep: $folder: cannot start ngspice ($channel)"
            }
            lappend channels $folder $channel
        }
        foreach {folder channel} $channels {
            sizes::write_file [file join $folder sweep.log] [read $channel]
            if {[catch {close $channel} message]} {
                error "sweep: $folder: ngspice failed ($message), see [file join $folder sweep.log]"
            }
        }
    }
}

# The data files of one run, checked against the count that the deck printed.
# ngspice reports a failed command and carries on, so its log is searched too.
proc sweep::blocks {folder} {
    set log [file join $folder sweep.log]
    set count ""
    foreach line [split [sizes::read_text $log] \n] {
        if {[regexp {^Error} $line]} {
            error "sweep: $log: $line"
        }
        regexp {^sweep finished, ([0-9]+) blocks$} $line -> count
    }
    if {$count eq ""} {
        error "sweep: $log: the deck did not finish"
    }
    set files [glob -nocomplain -tails -directory $folder *.data]
    if {[llength $files] != $count || $count == 0} {
        error "sweep: $folder: [llength $files] data files, the deck wrote $count"
    }
    return [lsort $files]
}

proc sweep::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc sweep::rows {path corner length vds vbs} {
    variable data_columns
    variable step_mv
    variable vov_least
    variable vgs_most

    set lines [split [string trim [sizes::read_text $path]] \n]
    if {[join [lindex $lines 0]] ne $data_columns} {
        error "sweep: $path: columns are [join [lindex $lines 0]], not $data_columns"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $data_columns]} {
            error "sweep: $path:$number: [llength $line] fields, not [llength $data_columns]"
        }
        lassign $line vgs - vov id_w_ua
        set gamma [lindex $line end]
        set millivolts [expr {round($vgs * 1000.0)}]
        if {$millivolts % $step_mv || $millivolts > round($vgs_most * 1000.0)} {
            continue
        }
        if {![finite $id_w_ua] || $id_w_ua <= 0 || ![finite $gamma] || ![finite $vov] || $vov < $vov_least} {
            continue
        }
        set row [list $corner $length $vds $vbs [format %.2f [expr {$millivolts / 1000.0}]]]
        foreach value [lrange $line 1 end] {
            if {![finite $value]} {
                error "sweep: $path:$number: \"$value\" is not a finite number"
            }
            lappend row [format %.4g $value]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "sweep: $path: no row is kept"
    }
    return $rows
}

proc sweep::table {device rows} {
    variable title
    variable columns
    set text "$title\n"
    append text "# device $device\n"
    append text "# w 10 um, ng 1, source grounded; pMOS voltages and current as magnitudes\n"
    append text "# dc sweep of vgs in 10 mV steps, every second step written, gm2 and gm3 by\n"
    append text "# ngspice deriv of the model's gm\n"
    append text "# cgg as the model reports it (overlaps included), vdsat its vdss\n"
    append text "# gamma is sid/(4kT gm), sid the drain thermal noise of the PSP operating point\n"
    append text "[join $columns]\n"
    foreach row $rows {
        append text "[join $row]\n"
    }
    append text "end [llength $rows]\n"
    return $text
}

proc sweep::main {arguments} {
    variable corners
    variable devices
    global env

    if {[llength $arguments] != 2} {
        error "usage: tclsh models/sweep.tcl BUILD OUT"
    }
    lassign $arguments build out
    if {![info exists env(PDK_ROOT)]} {
        error "sweep: PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "sweep: ngspice is not on the path"
    }
    set kit [kit_files $env(PDK_ROOT)]

    set folders {}
    dict for {corner settings} $corners {
        set folder [file normalize [file join $build $corner]]
        prepare $folder $corner $kit
        lappend folders $folder
    }
    run_all $folders

    # every run must give the same blocks
    set names {}
    foreach corner [dict keys $corners] folder $folders {
        set files [blocks $folder]
        if {[llength $names] && $files ne $names} {
            error "sweep: $folder: the blocks differ from those of [lindex $folders 0]"
        }
        set names $files
    }

    # blocks in the order of corner, length, vds, vbs
    set order {}
    foreach name $names {
        if {![regexp {^(sg13_hv_[np]mos)_([^_]+)_([^_]+)_([^_]+)\.data$} $name -> device length vds vbs]} {
            error "sweep: $name: not a data file of the deck"
        }
        lappend order [list $device $length $vds $vbs $name]
    }
    set order [lsort -real -index 3 $order]
    set order [lsort -real -index 2 $order]
    set order [lsort -real -index 1 $order]

    foreach device $devices {
        set rows {}
        foreach corner [dict keys $corners] folder $folders {
            foreach block $order {
                lassign $block name length vds vbs file
                if {$name eq $device} {
                    lappend rows {*}[rows [file join $folder $file] $corner $length $vds $vbs]
                }
            }
        }
        if {![llength $rows]} {
            error "sweep: no block of $device"
        }
        set path [file join $out $device.tbl]
        sizes::write_file $path [table $device $rows]
        puts "$path: [llength $rows] rows, [file size $path] bytes"
    }
}

if {[catch {sweep::main $argv} message]} {
    puts stderr $message
    exit 1
}
