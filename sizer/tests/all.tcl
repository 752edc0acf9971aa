package require tcltest 2
namespace import ::tcltest::*

# Older tcltest returns nothing from runAllTests, so failures are also counted
# here, from the totals that it gathers from every file.
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizer-tests-[pid]]
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch {*}$argv
set status [runAllTests]
file delete -force $scratch
exit [expr {$failed > 0 || $status eq "1"}]
