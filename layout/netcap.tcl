# Wiring capacitance of nets in an extracted netlist: the sum of every
# capacitor with one end on the net, in fF. A net split into nodes by the
# resistance extraction is the node of its name and every node NAME__*.

namespace eval netcap {
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
}

proc netcap::value {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?f?$} $text - number suffix]} {
        error "netcap: capacitance \"$text\" is no number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

proc netcap::on {node net} {
    expr {$node eq $net || [string match "${net}__*" $node]}
}

# NET -> fF for each of NETS in the netlist TEXT
proc netcap::sums {text nets} {
    set sums [dict create]
    set seen [dict create]
    foreach net $nets {
        dict set sums $net 0.0
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} continue
        if {[llength $line] != 4} {
            error "netcap: unparsed capacitor \"$line\""
        }
        lassign $line - a b text
        set farads [value $text]
        foreach net $nets {
            set ends [expr {[on $a $net] + [on $b $net]}]
            if {$ends} {
                dict set seen $net 1
            }
            if {$ends == 1} {
                dict set sums $net [expr {[dict get $sums $net] + $farads * 1e15}]
            }
        }
    }
    foreach net $nets {
        if {![dict exists $seen $net]} {
            error "netcap: no capacitor on $net"
        }
    }
    return $sums
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh layout/netcap.tcl NETLIST NET..."
        exit 2
    }
    set channel [open [lindex $argv 0]]
    set text [read $channel]
    close $channel
    dict for {net sum} [netcap::sums $text [lrange $argv 1 end]] {
        puts [format "%-8s %8.2f fF" $net $sum]
    }
}
