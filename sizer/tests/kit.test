package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer kit.tcl]

set corner [file join $cases kit_corner.lib]
set model [file join $cases kit_model.lib]
set inline [file join $cases kit_inline.lib]
set subckt [file join $cases kit_subckt.lib]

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

# .model parameters on the model's own line
test kit-3.7 {CJSW inside the parentheses, asked in lower case} -body {
    kit::model_param $inline cmim_core cjsw
} -result 40E-18

test kit-3.8 {CJ is not CJSW} -body {
    kit::model_param $inline cmim_core CJ
} -returnCodes error -match glob -result {*cmim_core CJ: "cap_carea" is not a number}

test kit-3.9 {models before and after do not leak} -body {
    list [kit::model_param $inline cmim_wide CJSW] [kit::model_param $inline cmim_split CJSW] \
        [kit::model_param $inline cmim_split TC1]
} -result {55E-18 30E-18 1E-6}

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

test kit-4.3 {rppd end resistance and width delta, cmim perimeter capacitance} -body {
    set values [kit::passives $env(PDK_ROOT)]
    list [expr {abs([dict get $values rzspec] - 35e-6) < 1e-15}] \
        [expr {abs([dict get $values weff_delta] - 0.006e-6) < 1e-15}] [dict get $values cjsw]
} -result {1 1 40E-18}

# .param statements inside a subcircuit
test kit-5.1 {continuation line} -body {
    kit::subckt_param $subckt rppd rzspec
} -result 35e-6

test kit-5.2 {on the .param line itself} -body {
    kit::subckt_param $subckt rppd l
} -result 0.5e-6

test kit-5.3 {the same name in the next subcircuit and outside} -body {
    kit::subckt_param $subckt rnarrow rzspec
} -result 20e-6

test kit-5.4 {instance parameters are not taken} -body {
    kit::subckt_param $subckt rppd a1
} -returnCodes error -match glob -result {*kit_subckt.lib: rppd: no parameter a1}

test kit-5.5 {instance continuation lines are not taken} -body {
    kit::subckt_param $subckt rbare weff
} -returnCodes error -match glob -result {*kit_subckt.lib: rbare: no parameter weff}

test kit-5.6 {missing subcircuit} -body {
    kit::subckt_param $subckt nokit rzspec
} -returnCodes error -match glob -result {*kit_subckt.lib: no subckt nokit}

test kit-5.7 {missing file} -body {
    kit::subckt_param [file join $cases no_such.lib] rppd rzspec
} -returnCodes error -match glob -result {*no_such.lib: no such file}

# weff deltas
test kit-6.1 {w plus a number} -body {
    expr {abs([kit::width_delta $subckt rppd] - 0.006e-6) < 1e-15}
} -result 1

test kit-6.2 {w minus a number} -body {
    expr {abs([kit::width_delta $subckt rnarrow] + 0.01e-6) < 1e-15}
} -result 1

test kit-6.3 {scaled width} -body {
    kit::width_delta $subckt rscaled
} -returnCodes error -match glob -result {*kit_subckt.lib: rscaled weff: "w\*1.01" is not w plus a number}

test kit-6.4 {no weff} -body {
    kit::width_delta $subckt rbare
} -returnCodes error -match glob -result {*rbare: no parameter weff}

cleanupTests
