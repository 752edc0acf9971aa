package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer sfdr.tcl]

# a figure of the sizer within 0.1 dB of the hand value
proc within {expected actual} {
    expr {abs($actual - $expected) <= 0.1}
}
customMatch db within

# Equation 2 at gm = 100 uS, NEF = 1.1, f0 = 10 MHz, Q = 10, n = 4, 27 C:
#   8kT     = 8 x 1.380649e-23 x 300.15 = 3.31521e-20 J
#   x 1/gm  = 3.31521e-16, x NEF = 3.64674e-16 V^2/Hz
#   x f0 Q n = 3.64674e-16 x 4e8 = 1.45869e-7 V^2
#   PN      = 10 log10(1.45869e-7) = -68.36 dB
test proof-2.1 {equation 2 at 100 uS, NEF 1.1, 10 MHz, Q 10, n 4, 27 C} -body {
    sfdr::noise_power 100e-6 1.1 10e6 10 4 300.15
} -match db -result -68.36

# Equation 2 at gm = 250 uS, NEF = 1.5, f0 = 10.7 MHz, Q = 5, n = 3, 85 C:
#   8kT = 8 x 1.380649e-23 x 358.15 = 3.95580e-20 J
#   / 250e-6 x 1.5 = 2.37348e-16 V^2/Hz
#   x 10.7e6 x 5 x 3 = 3.80947e-8 V^2, PN = -74.19 dB
test proof-2.2 {equation 2 at 250 uS, NEF 1.5, 10.7 MHz, Q 5, n 3, 85 C} -body {
    sfdr::noise_power 250e-6 1.5 10.7e6 5 3 358.15
} -match db -result -74.19

# Equation 4 with IP3 = +8.4 dBV, PN = -64.9 dB, f0 = 10 MHz, B = 1 MHz,
# f1 = 12 MHz, fZH = 11.4 MHz:
#   2/3 (8.4 + 64.9 - 6)      = 2/3 x 67.3 = 44.867 dB
#   (12 - 10)/(11.4 - 10)     = 1.42857
#   x 11.4/12 = 0.95          -> 1.35714, 20 log10 = +2.653 dB
#   SFDR = 47.52 dB
test proof-4.1 {equation 4 at f1 = f0 + 2 MHz} -body {
    sfdr::above 8.4 -64.9 10e6 1e6 12e6 11.4e6
} -match db -result 47.52

# The IP3 - PN that equation 4 needs for 45 dB at the same point:
#   1.5 x (45 - 2.653) + 6 = 69.52 dB
test proof-4.2 {IP3 - PN for 45 dB by equation 4} -body {
    sfdr::needed above 45 10e6 1e6 12e6 11.4e6
} -match db -result 69.52

# Equation 3 with the same IP3 and PN, f1 = 8 MHz, fZL = 8.8 MHz:
#   44.867 dB as above
#   (10 - 8)/(10 - 8.8)       = 1.66667
#   x 2 x 8.8/(8.8 + 8)       = x 1.04762 -> 1.74603, 20 log10 = +4.841 dB
#   - 3 dB
#   SFDR = 44.867 + 4.841 - 3 = 46.71 dB
test proof-3.1 {equation 3 at f1 = f0 - 2 MHz} -body {
    sfdr::below 8.4 -64.9 10e6 1e6 8e6 8.8e6
} -match db -result 46.71

# Equation 3 with IP3 = +5 dBV, PN = -70 dB, f1 = 7 MHz, fZL = 8.5 MHz:
#   2/3 (5 + 70 - 6) = 46.000 dB
#   (10 - 7)/(10 - 8.5) x 2 x 8.5/(8.5 + 7) = 2 x 1.09677 = 2.19355, +6.823 dB
#   SFDR = 46.000 + 6.823 - 3 = 49.82 dB
test proof-3.2 {equation 3 at f1 = f0 - 3 MHz} -body {
    sfdr::below 5 -70 10e6 1e6 7e6 8.5e6
} -match db -result 49.82

cleanupTests
