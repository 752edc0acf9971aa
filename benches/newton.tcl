# Counts the operating points of an ngspice log that Newton did not reach
# alone: each start of gmin stepping, source stepping or the transient
# fallback. Run as a bench's post script it reads run.log in SIGNOFF_DIR;
# a path on the command line reads that log instead.

namespace eval newton {
    variable fallbacks {
        {^Note: Starting .*gmin stepping}
        {^Note: Starting .*source stepping}
        {^Note: Transient op started}
    }
}

# the fallbacks of the log TEXT; a log in which no analysis ran is refused
proc newton::count {text} {
    variable fallbacks
    if {![regexp -line {^Doing analysis at TEMP} $text]} {
        error "no analysis ran"
    }
    set count 0
    foreach line [split $text \n] {
        foreach pattern $fallbacks {
            if {[regexp -nocase $pattern [string trim $line]]} {
                incr count
                break
            }
        }
    }
    return $count
}

proc newton::main {arguments} {
    global env
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/newton.tcl ?LOG?"
    }
    if {[llength $arguments]} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "no log: give its path or set SIGNOFF_DIR"
    }
    if {[catch {open $path} handle]} {
        error "$path: cannot be read"
    }
    set text [read $handle]
    close $handle
    if {[catch {count $text} count]} {
        error "$path: $count"
    }
    puts "newton_fallbacks = $count"
}

if {[info exists argv0] && [file tail $argv0] eq "newton.tcl"} {
    if {[catch {newton::main $argv} message]} {
        puts stderr "newton: $message"
        exit 1
    }
}
