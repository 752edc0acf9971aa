package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]

# exit code of one run and whether its output holds TEXT
proc run {text args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root tests run.tcl] {*}$args 2>@1
    } output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code [string match *$text* $output]
}

test runner-1.1 {a passing test passes} -body {
    run "Total\t1\tPassed\t1" [file join $cases runner_one_pass]
} -result {0 1}

test runner-1.2 {a failing test fails} -body {
    run "Failed\t1" [file join $cases runner_one_fail]
} -result {1 1}

test runner-2.1 {a folder without test files fails} -setup {
    set folder [makeDirectory empty]
} -body {
    run "run: $folder: no *.test file" $folder
} -cleanup {
    removeDirectory empty
} -result {1 1}

test runner-2.2 {a test file without tests fails} -body {
    run "run: $cases/runner_no_tests: no test ran" [file join $cases runner_no_tests]
} -result {1 1}

test runner-2.3 {one empty folder fails a run that also passes} -setup {
    set folder [makeDirectory empty]
} -body {
    run "run: $folder: no *.test file" [file join $cases runner_one_pass] $folder
} -cleanup {
    removeDirectory empty
} -result {1 1}

test runner-2.4 {missing folder} -body {
    run "run: $cases/no_such_folder: no such folder" [file join $cases no_such_folder]
} -result {1 1}

test runner-2.5 {no folder} -body {
    run "usage: tclsh tests/run.tcl FOLDER ..."
} -result {1 1}

cleanupTests
