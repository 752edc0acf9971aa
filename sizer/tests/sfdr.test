package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer sfdr.tcl]

# the hand-calculated points are in sizer/proof; these are the limits
test sfdr-1.1 {noise power grows 3 dB with twice the order} -body {
    format %.3f [expr {[sfdr::noise_power 1e-4 1.1 1e7 10 4 300] - [sfdr::noise_power 1e-4 1.1 1e7 10 2 300]}]
} -result 3.010

test sfdr-1.2 {noise power falls 3 dB with twice the transconductance} -body {
    format %.3f [expr {[sfdr::noise_power 2e-4 1.1 1e7 10 4 300] - [sfdr::noise_power 1e-4 1.1 1e7 10 4 300]}]
} -result -3.010

foreach {number name arguments} {
    1.3 gm     {0 1.1 1e7 10 4 300}
    1.4 nef    {1e-4 -1 1e7 10 4 300}
    1.5 temp_k {1e-4 1.1 1e7 10 4 x}
} {
    test sfdr-$number "noise power with a bad $name" -body {
        sfdr::noise_power {*}$arguments
    } -returnCodes error -match glob -result "$name: * is not a positive number"
}

# equation 4 holds above f0 + bw/2 only
test sfdr-2.1 {first tone at the upper edge} -body {
    sfdr::above 8.4 -64.9 10e6 1e6 10.5e6 11.4e6
} -returnCodes error -result {equation 4 holds above f0 + bw/2 only, not at f1 = 10.5e6 Hz}

test sfdr-2.2 {first tone just past the upper edge} -body {
    string is double [sfdr::above 8.4 -64.9 10e6 1e6 10.51e6 11.4e6]
} -result 1

test sfdr-2.3 {fZH below f0} -body {
    sfdr::above 8.4 -64.9 10e6 1e6 12e6 9.9e6
} -returnCodes error -result {equation 4: fzh = 9.9e6 Hz is not above f0}

test sfdr-2.4 {farther tones give more SFDR above the band} -body {
    expr {[sfdr::above 8.4 -64.9 10e6 1e6 13e6 11.4e6] > [sfdr::above 8.4 -64.9 10e6 1e6 12e6 11.4e6]}
} -result 1

# equation 3 holds below f0 - bw/2 only
test sfdr-3.1 {first tone at the lower edge} -body {
    sfdr::below 8.4 -64.9 10e6 1e6 9.5e6 8.8e6
} -returnCodes error -result {equation 3 holds below f0 - bw/2 only, not at f1 = 9.5e6 Hz}

test sfdr-3.2 {first tone just past the lower edge} -body {
    string is double [sfdr::below 8.4 -64.9 10e6 1e6 9.49e6 8.8e6]
} -result 1

test sfdr-3.3 {fZL above f0} -body {
    sfdr::below 8.4 -64.9 10e6 1e6 8e6 10.1e6
} -returnCodes error -result {equation 3: fzl = 10.1e6 Hz is not below f0}

test sfdr-3.4 {farther tones give more SFDR below the band} -body {
    expr {[sfdr::below 8.4 -64.9 10e6 1e6 7e6 8.8e6] > [sfdr::below 8.4 -64.9 10e6 1e6 8e6 8.8e6]}
} -result 1

test sfdr-3.5 {a garbled frequency} -body {
    sfdr::below 8.4 -64.9 10e6 1e6 8e6x 8.8e6
} -returnCodes error -result {f1: "8e6x" is not a positive number}

# the IP3 - PN that an SFDR needs gives that SFDR back
test sfdr-4.1 {needed by equation 4} -body {
    set needed [sfdr::needed above 45 10e6 1e6 12e6 11.37e6]
    format %.6f [sfdr::above $needed 0 10e6 1e6 12e6 11.37e6]
} -result 45.000000

test sfdr-4.2 {needed by equation 3} -body {
    set needed [sfdr::needed below 45 10e6 1e6 8e6 8.8e6]
    format %.6f [sfdr::below [expr {$needed - 70}] -70 10e6 1e6 8e6 8.8e6]
} -result 45.000000

test sfdr-4.3 {an unknown equation} -body {
    sfdr::needed sideways 45 10e6 1e6 12e6 11.4e6
} -returnCodes error -result {needed: "sideways" is neither below nor above}

cleanupTests
