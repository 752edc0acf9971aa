package require tcltest 2
namespace import ::tcltest::*

# Older tcltest returns nothing from runAllTests, so failures are also counted
# here, from the totals that it gathers from every file.
set failed 0
set total 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
    incr ::total $numTests(Total)
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh tests/run.tcl FOLDER ..."
    exit 1
}

# A folder without tests would otherwise pass with a total of 0.
set status 0
foreach folder $argv {
    if {![file isdirectory $folder]} {
        puts stderr "run: $folder: no such folder"
        set status 1
        continue
    }
    if {![llength [glob -nocomplain -types f -directory $folder *.test]]} {
        puts stderr "run: $folder: no *.test file"
        set status 1
        continue
    }

    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest-[pid]]
    configure -testdir [file normalize $folder] -tmpdir $scratch
    set total 0
    if {[runAllTests] eq "1"} {
        set status 1
    }
    if {$total == 0} {
        puts stderr "run: $folder: no test ran"
        set status 1
    }
    file delete -force $scratch
}
exit [expr {$failed > 0 || $status}]
