package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer kit.tcl]

set corner [file join $cases kit_corner.lib]
set model [file join $cases kit_model.lib]

# products
test kit-1.1 {plain number} -body {
    kit::evaluate here 1.5E-15
} -result 1.5e-15

test kit-1.2 {product} -body {
    expr {abs([kit::evaluate here 0.9*1.5E-15] - 1.35e-15) < 1e-24}
} -result 1

test kit-1.3 {quotient} -body {
    kit::evaluate here {3 / 2}
} -result 1.5

test kit-1.4 {double operator} -body {
    kit::evaluate here 0.9**1.5
} -returnCodes error -result {here: "0.9**1.5" is not a product of numbers}

test kit-1.5 {trailing operator} -body {
    kit::evaluate here 1.5*
} -returnCodes error -result {here: "1.5*" is not a product of numbers}

test kit-1.6 {empty} -body {
    kit::evaluate here {}
} -returnCodes error -result {here: "" is not a product of numbers}

test kit-1.7 {a name, not a number} -body {
    kit::evaluate here 0.9*nominal
} -returnCodes error -result {here: "0.9*nominal" is not a product of numbers}

# .LIB sections
test kit-2.1 {typical section} -body {
    kit::lib_param $corner cap_typ cap_carea
} -result 1.5e-15

test kit-2.2 {corner product} -body {
    expr {abs([kit::lib_param $corner cap_bcs cap_carea] - 1.35e-15) < 1e-24}
} -result 1

test kit-2.3 {quotient in a section} -body {
    kit::lib_param $corner cap_half cap_carea
} -result 1.5e-15

test kit-2.4 {a parameter outside every section is not taken} -body {
    kit::lib_param $corner cap_only_other cap_carea
} -returnCodes error -match glob -result {*kit_corner.lib: cap_only_other: no parameter cap_carea}

test kit-2.5 {missing section} -body {
    kit::lib_param $corner cap_nokit cap_carea
} -returnCodes error -match glob -result {*kit_corner.lib: no section cap_nokit}

test kit-2.6 {garbled value} -body {
    kit::lib_param $corner cap_garbled cap_carea
} -returnCodes error -match glob -result {*cap_garbled cap_carea: "0.9**1.5E-15" is not a product of numbers}

test kit-2.7 {trailing operator in a section} -body {
    kit::lib_param $corner cap_trailing cap_carea
} -returnCodes error -match glob -result {*is not a product of numbers}

test kit-2.8 {missing file} -body {
    kit::lib_param [file join $cases no_such.lib] cap_typ cap_carea
} -returnCodes error -match glob -result {*no_such.lib: no such file}

# .model parameters
test kit-3.1 {tc1, not tc1rc} -body {
    kit::model_param $model res_rppd tc1
} -result 170e-6

test kit-3.2 {value before a comment} -body {
    kit::model_param $model res_rppd tc2
} -result 0.4e-6

test kit-3.3 {garbled value} -body {
    kit::model_param $model res_other tc2
} -returnCodes error -match glob -result {*res_other tc2: "abc" is not a number}

test kit-3.4 {missing parameter} -body {
    kit::model_param $model res_other rsh
} -returnCodes error -match glob -result {*kit_model.lib: res_other: no parameter rsh}

test kit-3.5 {missing model} -body {
    kit::model_param $model res_nokit tc1
} -returnCodes error -match glob -result {*kit_model.lib: no model res_nokit}

test kit-3.6 {the other models do not leak into the one asked for} -body {
    list [kit::model_param $model res_short tc1] [kit::model_param $model res_other tc1]
} -result {2e-3 1e-3}

# the kit on this machine
test kit-4.1 {cmim and rppd at the three corners} -body {
    set values [kit::passives $env(PDK_ROOT)]
    list [dict get $values carea typ] [format %.3g [dict get $values carea bcs]] \
        [format %.3g [dict get $values carea wcs]] [dict get $values rsh] \
        [dict get $values tc1] [dict get $values tc2]
} -result {1.5e-15 1.35e-15 1.65e-15 {typ 260.0 bcs 234.0 wcs 286.0} 170e-6 0.4e-6}

test kit-4.2 {no kit} -body {
    kit::passives [file join $cases nokit]
} -returnCodes error -match glob -result {*nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib: no such file}

cleanupTests
