source [file join [file dirname [file normalize [info script]]] sizes.tcl]

# The figures of gm_cell that the sizer predicts, as the benches of a
# sign-off run print them, and how far a prediction may lie from them.

namespace eval record {
    variable boltzmann 1.380649e-23
    variable corners {tt ss_hot ff_cold}

    # figure of the predictions -> bench and figure of the run, and the
    # allowed distance: a share of the bench figure, or dB or degrees
    variable figures {
        gm_us             {gm     gm_us             share 0.10}
        iip3_dbv          {gmtone iip3_dbv          db    3.0}
        nef               {gmnoise vn_nv            share 0.10}
        rout_kohm         {gm     rout_diff_kohm    share 0.10}
        cell_ua           {gm     idd_ua            share 0.10}
        gm_code_min_us    {tune   gm_code_min_us    share 0.10}
        gm_code_max_us    {tune   gm_code_max_us    share 0.10}
        gm_step_max_pct   {tune   gm_step_max_pct   share 0.20}
        trim_lag_max_deg  {trim   lag_max_deg       deg   0.3}
        trim_lag_min_deg  {trim   lag_min_deg       deg   0.3}
        trim_step_max_deg {trim   trim_step_max_deg share 0.20}
    }
}

# every "name = number" line of an ngspice log
proc record::log_figures {path} {
    set result {}
    foreach line [split [sizes::read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# noise excess factor of an input noise of VN nV/rtHz against 8kT/Gm
proc record::nef {vn gm_us temp_c} {
    variable boltzmann
    expr {pow($vn * 1e-9, 2) * $gm_us * 1e-6 / (8.0 * $boltzmann * ($temp_c + 273.15))}
}

# The figures at each corner from FOLDER, the spec folder of a sign-off
# run that holds BENCH/CORNER/run.log, with the noise of the gmnoise bench
# turned into the noise excess factor against the gm bench's Gm at the
# corner's temperature, from the dict of TEMPERATURES by corner.
proc record::measured {folder temperatures} {
    variable corners
    variable figures
    set result {}
    foreach corner $corners {
        set logs {}
        dict for {figure entry} $figures {
            lassign $entry bench name
            set log [file join $folder $bench $corner run.log]
            if {![dict exists $logs $bench]} {
                dict set logs $bench [log_figures $log]
            }
            set printed [dict get $logs $bench]
            if {![dict exists $printed $name]} {
                error "$log: no figure $name"
            }
            set value [dict get $printed $name]
            if {$figure eq "nef"} {
                # against the Gm of the gm bench, whose cell is the same
                set gm_log [file join $folder gm $corner run.log]
                if {![dict exists $logs gm]} {
                    dict set logs gm [log_figures $gm_log]
                }
                if {![dict exists $logs gm gm_us]} {
                    error "$gm_log: no figure gm_us"
                }
                set value [nef $value [dict get $logs gm gm_us] [dict get $temperatures $corner]]
            }
            dict set result $corner $figure $value
        }
    }
    return $result
}

# {distance miss} of a PREDICTED figure against the MEASURED one: the share
# of the measured figure, or the difference in dB
proc record::compare {figure predicted measured} {
    variable figures
    lassign [lrange [dict get $figures $figure] 2 3] kind limit
    if {$kind in {db deg}} {
        set distance [expr {$predicted - $measured}]
    } else {
        if {$measured == 0} {
            error "$figure: a measured figure of 0 cannot be compared"
        }
        set distance [expr {$predicted / $measured - 1.0}]
    }
    list $distance [expr {abs($distance) > $limit + 1e-12}]
}

# the text of figures.csv for the FIGURES of a run named by COMMIT and VERDICT
proc record::csv_text {figures commit verdict} {
    set lines [list "# recorded by make record-proof from signoff run signoff/bpf.toml at commit $commit, $verdict; do not edit" \
        corner,figure,value]
    dict for {corner values} $figures {
        dict for {figure value} $values {
            lappend lines $corner,$figure,[format %.6g $value]
        }
    }
    return [join $lines \n]\n
}

# figures.csv back as {run figures}
proc record::read_csv {path} {
    variable corners
    variable figures
    set lines [split [string trimright [sizes::read_text $path] \n] \n]
    if {![regexp {^# recorded by make record-proof from (.*); do not edit$} [lindex $lines 0] -> run]} {
        error "$path: line 1 does not name the run"
    }
    if {[lindex $lines 1] ne "corner,figure,value"} {
        error "$path: line 2 is not the header corner,figure,value"
    }
    set result {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        lassign $fields corner figure value
        if {[llength $fields] != 3 || $corner ni $corners || ![dict exists $figures $figure]
                || ![string is double -strict $value]} {
            error "$path: line $number: \"$line\" is not a corner, a figure and a number"
        }
        if {[dict exists $result $corner $figure]} {
            error "$path: line $number: $corner $figure appears twice"
        }
        dict set result $corner $figure $value
    }
    foreach corner $corners {
        foreach figure [dict keys $figures] {
            if {![dict exists $result $corner $figure]} {
                error "$path: no $corner $figure"
            }
        }
    }
    list $run $result
}

# pending keys proof:gm_cell:FIGURE:CORNER, the misses that are listed
proc record::listed {pending} {
    set keys {}
    foreach line [split [sizes::read_text $pending] \n] {
        if {[regexp {^proof:gm_cell:(\S+):(\S+)\s} $line -> figure corner]} {
            lappend keys [list $figure $corner]
        }
    }
    return $keys
}

# Every prediction beside the recorded figure, as lines of a table, and
# the figures that miss without a pending row or have a row and meet.
proc record::judge {predicted measured listed} {
    variable corners
    variable figures
    set lines [list [format "%-17s %-8s %12s %12s %10s  %s" figure corner predicted measured distance verdict]]
    set unlisted {}
    set stale {}
    foreach figure [dict keys $figures] {
        foreach corner $corners {
            set p [dict get $predicted $corner $figure]
            set m [dict get $measured $corner $figure]
            lassign [compare $figure $p $m] distance miss
            set kind [lindex [dict get $figures $figure] 2]
            set shown [dict get [dict create db [format "%+.2f dB" $distance] deg [format "%+.2f deg" $distance] \
                share [format "%+.1f%%" [expr {100.0 * $distance}]]] $kind]
            set key [list $figure $corner]
            if {$miss} {
                set verdict [expr {$key in $listed ? "miss, listed" : "miss"}]
                if {$key ni $listed} {
                    lappend unlisted $key
                }
            } else {
                set verdict met
                if {$key in $listed} {
                    set verdict "met, but listed"
                    lappend stale $key
                }
            }
            lappend lines [format "%-17s %-8s %12.5g %12.5g %10s  %s" $figure $corner $p $m $shown $verdict]
        }
    }
    list $lines $unlisted $stale
}

proc record::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh sizer/record.tcl RUN_FOLDER SPEC OUT"
    }
    lassign $arguments folder spec_path out
    set report [sizes::read_text [file join $folder report.json]]
    if {![regexp {"verdict"\s*:\s*"([^"]*)"} $report -> verdict]} {
        error "$folder/report.json: no verdict"
    }
    if {![regexp {"not_run"\s*:\s*\[([^\]]*)\]} $report -> not_run] || [string trim $not_run] ne ""} {
        error "$folder/report.json: the run left checks out ([string trim $not_run]); record a whole run"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        error "the tree differs from its commit, so the run names no commit"
    }
    set commit [exec git rev-parse --short HEAD]

    source [file join [file dirname [file normalize [info script]]] spec.tcl]
    set spec [spec::read $spec_path]
    set temperatures [dict map {name corner} [dict get $spec corners] {dict get $corner temp_c}]
    set figures [measured [file join $folder spec] $temperatures]
    sizes::write_file $out [encoding convertto utf-8 [csv_text $figures $commit "verdict $verdict"]]
    puts "record: $out from the run at $commit ($verdict)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {record::main $argv} message]} {
        puts stderr "record: $message"
        exit 1
    }
}
