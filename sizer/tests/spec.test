package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer spec.tcl]

set base [spec::read [file join $root specs bpf.tcl]]

# read the base specification with CHANGES, pairs of a key path and a value;
# a value of - removes the key
proc variant {changes} {
    set spec $::base
    foreach {path value} $changes {
        if {$value eq "-"} {
            dict unset spec {*}$path
        } else {
            dict set spec {*}$path $value
        }
    }
    spec::read [makeFile $spec variant.tcl]
}

# accepted
test spec-1.1 {the filter's specification} -body {
    list [dict get $base f0_mhz] [dict get $base order] [dict keys [dict get $base corners]]
} -result {10.0 8 {tt ss_hot ff_cold}}

test spec-1.2 {comment lines and blank lines} -body {
    dict get [spec::read [makeFile "# a comment\n\n  # an indented one\n$base" commented.tcl]] bw_mhz
} -result 1.0

# bounds that are closed accept the bound itself
foreach {number key value} {
    1.3  divider_share  0.05
    1.4  divider_share  0.9
    1.5  sense_l_um     0.5
    1.6  sfdr_margin_db 0
    1.7  bias_ua        0
    1.8  headroom_v     0
    1.9  vdd_v          3.6
    1.10 ca_margin      1
    1.11 loop_min       0
} {
    test spec-$number "$key at $value" -body {
        dict get [variant [list $key $value]] $key
    } -result $value
}

test spec-1.12 {a bandwidth at Q = 50} -body {
    dict get [variant {bw_mhz 0.2}] bw_mhz
} -result 0.2

test spec-1.13 {a corner's supply just above vcm_v} -body {
    dict get [variant {{corners ss_hot vdd_v} 1.76}] corners ss_hot vdd_v
} -result 1.76

# missing and unknown keys
set number 0
foreach key [concat [dict keys $spec::keys] corners] {
    if {$key in $spec::optional} {
        continue
    }
    test spec-2.[incr number] "$key missing" -body {
        variant [list $key -]
    } -returnCodes error -match glob -result "*variant.tcl: $key: missing"
}

# gm_us may be left out, for the sizer's search, and is held to its bounds
# when given
test spec-2.40 {gm_us left out} -body {
    dict exists [variant {gm_us -}] gm_us
} -result 0

test spec-2.41 {gm_us given} -body {
    dict get [variant {gm_us 80.5}] gm_us
} -result 80.5

test spec-3.1 {missing file} -body {
    spec::read [file join $root specs no_such.tcl]
} -returnCodes error -match glob -result {*no_such.tcl: no such file}

test spec-3.2 {not a dict} -body {
    spec::read [makeFile "f0_mhz \{10" broken.tcl]
} -returnCodes error -match glob -result {*broken.tcl: not a dict}

test spec-3.3 {a key twice} -body {
    spec::read [makeFile "$base\nf0_mhz 10.0" twice.tcl]
} -returnCodes error -match glob -result {*twice.tcl: a key appears twice}

test spec-3.4 {unknown key} -body {
    variant {f0_mhz_typo 10}
} -returnCodes error -match glob -result {*: f0_mhz_typo: not a key of the specification}

# garbled numbers
foreach {number key value} {
    3.5  f0_mhz  1o
    3.6  gm_us   Inf
    3.7  bw_mhz  0x1
    3.8  vcm_v   {1.75 }
    3.9  r_w_um  {}
} {
    test spec-$number "$key \"$value\"" -body {
        variant [list $key $value]
    } -returnCodes error -match glob -result "*: $key: \"$value\" is not a number"
}

test spec-3.10 {order with a fraction} -body {
    variant {order 8.0}
} -returnCodes error -match glob -result {*: order: "8.0" is not an integer}

test spec-3.11 {order with a leading zero, which Tcl would read as octal} -body {
    variant {order 08}
} -returnCodes error -match glob -result {*: order: "08" is not a number}

# just past each bound
foreach {number key value message} {
    4.1  f0_mhz          0.99    {f0_mhz: 0.99 is below 1}
    4.2  f0_mhz          100.1   {f0_mhz: 100.1 is above 100}
    4.3  bw_mhz          0       {bw_mhz: 0 is not above 0}
    4.4  order           3       {order: 3 is below 4}
    4.5  order           14      {order: 14 is above 12}
    4.6  vdd_v           0       {vdd_v: 0 is not above 0}
    4.7  vdd_v           3.61    {vdd_v: 3.61 is above 3.6}
    4.8  idd_max_ma      0       {idd_max_ma: 0 is not above 0}
    4.9  idd_max_ma      100.1   {idd_max_ma: 100.1 is above 100}
    4.10 tone_offset_mhz 0       {tone_offset_mhz: 0 is not above 0}
    4.11 sfdr_min_db     0       {sfdr_min_db: 0 is not above 0}
    4.12 sfdr_min_db     120.1   {sfdr_min_db: 120.1 is above 120}
    4.13 sfdr_margin_db  -0.1    {sfdr_margin_db: -0.1 is below 0}
    4.14 sfdr_margin_db  20.1    {sfdr_margin_db: 20.1 is above 20}
    4.15 gm_us           0.99    {gm_us: 0.99 is below 1}
    4.16 gm_us           10001   {gm_us: 10001 is above 10000}
    4.17 sense_l_um      0.49    {sense_l_um: 0.49 is below 0.5}
    4.18 r_w_um          10.1    {r_w_um: 10.1 is above 10}
    4.19 iref_ua         0       {iref_ua: 0 is not above 0}
    4.20 cmfb_units      0       {cmfb_units: 0 is below 1}
    4.21 cmfb_units      1.5     {cmfb_units: "1.5" is not an integer}
    4.22 headroom_v      -0.01   {headroom_v: -0.01 is below 0}
    4.23 phase_max_deg   0       {phase_max_deg: 0 is not above 0}
    4.24 bias_ua         -0.1    {bias_ua: -0.1 is below 0}
    4.25 bias_ua         10001   {bias_ua: 10001 is above 10000}
    4.26 divider_share   0.049   {divider_share: 0.049 is below 0.05}
    4.27 divider_share   0.901   {divider_share: 0.901 is above 0.9}
    4.28 ca_margin       0.99    {ca_margin: 0.99 is below 1}
    4.29 sense_l_um      4.01    {sense_l_um: 4.01 is above 4}
} {
    test spec-$number "$key at $value" -body {
        variant [list $key $value]
    } -returnCodes error -match glob -result "*variant.tcl: $message"
}

# one key against another
foreach {number changes message} {
    5.1  {bw_mhz 10}                      {bw_mhz: 10 MHz is not narrower than f0_mhz (10.0 MHz)}
    5.2  {bw_mhz 12}                      {bw_mhz: 12 MHz is not narrower than f0_mhz (10.0 MHz)}
    5.3  {bw_mhz 5.01}                    {bw_mhz: the quality factor f0_mhz/bw_mhz is 2, below 2}
    5.4  {bw_mhz 0.199}                   {bw_mhz: the quality factor f0_mhz/bw_mhz is 50.3, above 50}
    5.5  {order 7}                        {order: 7 is odd; a band-pass order is even}
    5.6  {tone_offset_mhz 0.5}            {tone_offset_mhz: 0.5 MHz puts the first tone inside the passband*}
    5.7  {tone_offset_mhz 5.0}            {tone_offset_mhz: 5.0 MHz puts the lower second tone at or below 0 Hz*}
    5.8  {vcm_v 3.3}                      {vcm_v: 3.3 V is not below vdd_v (3.3 V)}
} {
    test spec-$number $changes -body {
        variant $changes
    } -returnCodes error -match glob -result "*variant.tcl: $message"
}

test spec-5.9 {tones just outside the passband pass} -body {
    dict get [variant {tone_offset_mhz 0.51}] tone_offset_mhz
} -result 0.51

# corners
foreach {number changes message} {
    6.1  {{corners tt} -}                         {corners: no corner named tt}
    6.2  {{corners ss_hot res} -}                 {corners ss_hot res: missing}
    6.3  {{corners ss_hot cap} fast}              {corners ss_hot cap: "fast" is not one of typ bcs wcs}
    6.4  {{corners ff_cold temp_c} -}             {corners ff_cold temp_c: missing}
    6.5  {{corners ff_cold temp_c} -55.1}         {corners ff_cold temp_c: -55.1 is below -55}
    6.6  {{corners ss_hot temp_c} 150.1}          {corners ss_hot temp_c: 150.1 is above 150}
    6.7  {{corners tt vdd_v} 0}                   {corners tt vdd_v: 0 is not above 0}
    6.8  {{corners ss_hot vdd_v} 1.75}            {corners ss_hot vdd_v: 1.75 V is not above vcm_v (1.75 V)}
    6.9  {{corners ff_cold vdd_v} 3.61}           {corners ff_cold vdd_v: 3.61 is above 3.6}
    6.10 {{corners tt vdd} 3.3}                   {corners tt vdd: not a key of a corner}
    6.11 {{corners tt vdd_v} 3.3o}                {corners tt vdd_v: "3.3o" is not a number}
    6.12 {{corners ss_hot} {res wcs cap}}         {corners ss_hot: not a dict}
} {
    test spec-$number $changes -body {
        variant $changes
    } -returnCodes error -match glob -result "*variant.tcl: $message"
}

cleanupTests
