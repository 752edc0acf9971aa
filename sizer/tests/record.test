package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases]
source [file join $root sizer record.tcl]

# distances just inside and just past each limit, above and below
test record-1.1 {a share of 10% is met on both sides} -body {
    list [lindex [record::compare gm_us 110.0 100.0] 1] [lindex [record::compare gm_us 90.0 100.0] 1]
} -result {0 0}

test record-1.2 {just past 10% on both sides misses} -body {
    list [lindex [record::compare rout_kohm 110.01 100.0] 1] [lindex [record::compare rout_kohm 89.99 100.0] 1]
} -result {1 1}

test record-1.3 {3 dB is met on both sides, just past misses} -body {
    list [lindex [record::compare iip3_dbv 11.0 8.0] 1] [lindex [record::compare iip3_dbv 5.0 8.0] 1] \
        [lindex [record::compare iip3_dbv 11.01 8.0] 1] [lindex [record::compare iip3_dbv 4.99 8.0] 1]
} -result {0 0 1 1}

test record-1.4 {the distance is the prediction's, signed} -body {
    list [lindex [record::compare gm_us 105.0 100.0] 0] [lindex [record::compare iip3_dbv 7.0 8.0] 0]
} -match glob -result {0.05* -1.0}

test record-1.6 {0.3 deg is met on both sides, just past misses} -body {
    list [lindex [record::compare trim_lag_max_deg 91.3 91.0] 1] [lindex [record::compare trim_lag_max_deg 90.7 91.0] 1] \
        [lindex [record::compare trim_lag_max_deg 91.31 91.0] 1] [lindex [record::compare trim_lag_max_deg 90.69 91.0] 1]
} -result {0 0 1 1}

test record-1.5 {a measured figure of zero} -body {
    record::compare gm_us 100.0 0
} -returnCodes error -result {gm_us: a measured figure of 0 cannot be compared}

# 19.1 nV/rtHz at 100 uS and 27 C: 3.6481e-16 x 1e-4 / (8 x 1.380649e-23 x 300.15) = 1.10041
test record-2.1 {noise excess factor by hand} -body {
    expr {abs([record::nef 19.1 100.0 27] - 1.10041) < 1e-5}
} -result 1

test record-2.2 {figures of a log, other lines passed over} -body {
    record::log_figures [file join $cases record_gm_tt.out]
} -result {gm_us 9.8134e+01 iip3_dbv 9.5 vn_nv 19.1 rout_diff_kohm 781.93 idd_ua 1.7711e+02}

test record-2.3 {a missing log} -body {
    record::log_figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no_such.log: no such file}

# a spec folder of a run, every bench's log a copy of CASE
proc run_folder {case} {
    set folder [makeDirectory run]
    foreach bench {gm gmnoise gmtone tune trim} {
        foreach corner {tt ss_hot ff_cold} {
            file mkdir [file join $folder $bench $corner]
            file copy -force [file join $::cases $case] [file join $folder $bench $corner run.log]
        }
    }
    return $folder
}

test record-2.4 {a run folder without a figure} -setup {
    set folder [run_folder record_all_tt.out]
    set handle [open [file join $folder gm ss_hot run.log] w]
    puts $handle "gm_us = 87.3"
    close $handle
} -body {
    record::measured $folder {tt 27 ss_hot 85 ff_cold -40}
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*gm/ss_hot/run.log: no figure rout_diff_kohm}

test record-2.5 {every figure of every bench} -setup {
    set folder [run_folder record_all_tt.out]
} -body {
    set figures [record::measured $folder {tt 27 ss_hot 85 ff_cold -40}]
    list [dict get $figures ss_hot gm_code_max_us] [dict get $figures ff_cold trim_lag_min_deg] [dict get $figures tt iip3_dbv]
} -cleanup {
    removeDirectory run
} -result {163.2 88.7 9.5}

test record-2.6 {a bench without its log} -setup {
    set folder [run_folder record_all_tt.out]
    file delete [file join $folder trim tt run.log]
} -body {
    record::measured $folder {tt 27 ss_hot 85 ff_cold -40}
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*trim/tt/run.log: no such file*}

# figures.csv
set predicted {}
foreach corner {tt ss_hot ff_cold} {
    dict set predicted $corner [list gm_us 100 iip3_dbv 9 nef 1.1 rout_kohm 750 cell_ua 180 gm_code_min_us 60 \
        gm_code_max_us 160 gm_step_max_pct 1.4 trim_lag_max_deg 91.1 trim_lag_min_deg 88.8 trim_step_max_deg 0.085]
}

test record-3.1 {csv written and read back} -body {
    set path [makeFile [record::csv_text $predicted abc1234 "verdict OPEN"] figures.csv]
    lassign [record::read_csv $path] run measured
    list $run [expr {$measured eq $predicted}]
} -result {{signoff run signoff/bpf.toml at commit abc1234, verdict OPEN} 1}

test record-3.2 {a garbled line} -body {
    record::read_csv [file join $cases record_garbled.csv]
} -returnCodes error -match glob -result {*record_garbled.csv: line 4: "tt,iip3_dbv,9.5x" is not a corner, a figure and a number}

test record-3.3 {a truncated file} -body {
    set text [record::csv_text $predicted abc1234 "verdict OPEN"]
    record::read_csv [makeFile [join [lrange [split $text \n] 0 end-3] \n] truncated.csv]
} -returnCodes error -match glob -result {*truncated.csv: no ff_cold trim_lag_min_deg}

test record-3.4 {no run named} -body {
    record::read_csv [makeFile "corner,figure,value\ntt,gm_us,100" unnamed.csv]
} -returnCodes error -match glob -result {*unnamed.csv: line 1 does not name the run}

# misses against the pending rows
set measured $predicted
dict set measured ss_hot iip3_dbv 5.9

test record-4.1 {an unlisted miss} -body {
    lrange [record::judge $predicted $measured {}] 1 2
} -result {{{iip3_dbv ss_hot}} {}}

test record-4.2 {a listed miss} -body {
    lrange [record::judge $predicted $measured {{iip3_dbv ss_hot}}] 1 2
} -result {{} {}}

test record-4.3 {a listed figure that is met} -body {
    lrange [record::judge $predicted $predicted {{iip3_dbv ss_hot}}] 1 2
} -result {{} {{iip3_dbv ss_hot}}}

test record-4.4 {pending keys of the proof} -body {
    record::listed [makeFile "plan:x   reason\nproof:gm_cell:iip3_dbv:ss_hot   3.1 dB below\nproof:other   x" pending]
} -result {{iip3_dbv ss_hot}}

cleanupTests
