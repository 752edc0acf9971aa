package require tcltest 2
namespace import ::tcltest::*

# Older tcltest returns nothing from runAllTests, so failures are also counted
# here, from the totals that it gathers from every file.
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tests/run.tcl FOLDER ..."
    exit 1
}

set status 0
foreach folder $argv {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest-[pid]]
    configure -testdir [file normalize $folder] -tmpdir $scratch
    if {[runAllTests] eq "1"} {
        set status 1
    }
    file delete -force $scratch
}
exit [expr {$failed > 0 || $status}]
