package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizer size.tcl]
set size::quiet 1

# the locked specification, which leaves gm_us to the search
set spec [spec::read [file join $root specs bpf.tcl]]
set passives [kit::passives $env(PDK_ROOT)]
set tables [devices::tables $root]
set f0 [expr {[dict get $spec f0_mhz] * 1e6}]

proc terms_of {spec} {
    set reference [dict replace $spec gm_us $search::reference]
    size::terms $reference $::passives [size::design $reference [expr {[dict get $spec f0_mhz] * 1e6}] {}]
}
set terms [terms_of $spec]

# Whole-cell checks that stand in for size::accept, so that the search's
# own steps are judged apart from the tuning array and the trim: one that
# accepts every point at a current of the tail alone (equal at one tail),
# one that refuses every point, and one that answers nothing usable.
proc accept_all {spec units peak} {
    list current_ma [expr {0.1 * $units}]
}
proc refuse_all {spec units peak} {
    list reason "refused by the test at [dict get $spec gm_us] uS"
}
proc garbled {spec units peak} {
    return "current_ma"
}

# the rule of the choice: least current, then least area; both orders
test search-1.1 {equal currents, the lesser area first} -body {
    search::pick {{current_ma 2.3 area_um2 1000} {current_ma 2.3 area_um2 1200}}
} -result 0

test search-1.2 {equal currents, the lesser area last} -body {
    search::pick {{current_ma 2.3 area_um2 1200} {current_ma 2.3 area_um2 1000}}
} -result 1

test search-1.3 {unequal currents in both orders, the larger area with the least current} -body {
    list [search::pick {{current_ma 2.31 area_um2 900} {current_ma 2.30 area_um2 1200}}] \
        [search::pick {{current_ma 2.30 area_um2 1200} {current_ma 2.31 area_um2 900}}]
} -result {1 0}

test search-1.4 {a garbled current} -body {
    search::pick {{current_ma 2.3 area_um2 1000} {current_ma 2.3x area_um2 900}}
} -returnCodes error -result {pick: candidate 1 has no number current_ma}

test search-1.5 {a missing area} -body {
    search::pick {{current_ma 2.3}}
} -returnCodes error -result {pick: candidate 0 has no number area_um2}

test search-1.6 {no candidate} -body {
    search::pick {}
} -returnCodes error -result {pick: no candidate}

# The loop-gain bound at a tail of 12 units by hand from the table: 60 uA
# a side times the greatest gm/ID at the least overdrive over the lengths,
# over 2 (1 + loop_min)
test search-2.1 {the loop-gain bound} -body {
    set most 0.0
    foreach l [models::lengths [dict get $tables n]] {
        if {![catch {devices::look $tables n pair tt $l gm_id vov_v 0.06} gm_id]} {
            set most [expr {max($most, $gm_id)}]
        }
    }
    set hand [expr {$most * 60e-6 / (2.0 * (1.0 + [dict get $spec loop_min])) * 1e6}]
    expr {abs([search::bound $tables $spec 12] - $hand) < 1e-9}
} -result 1

# The search's SFDR from the filter solved once at the reference Gm, against
# the filter stage solved again at the point's own Gm (a second
# calculation): the shape scales with Gm, so both agree to rounding.
test search-2.2 {the search's SFDR against the filter stage at the point's Gm} -body {
    set gm 97.5
    set point [search::evaluate $tables $spec $passives $terms $gm 12]
    set given [dict replace $spec gm_us $gm]
    set result [devices::design $tables $given $passives 12 [dict get $point peak] \
        [expr {0.98 * [size::ca_limit [size::design $given $f0 {}]]}]]
    set derived [size::derive $given $result]
    set factors [size::corner_factors $derived $passives]
    lassign [size::centre $given [size::design $given $f0 {}] [dict get $factors tt]] fres in_ratio
    set corners [size::corners [size::design $derived $fres $in_ratio] $derived $factors {tt 0 ss_hot 0 ff_cold 0}]
    set least 1e9
    dict for {name figures} $corners {
        set least [expr {min($least, [dict get $figures sfdr_db], [dict get $figures sfdr_low_db])}]
    }
    list [dict get $point status] [expr {abs([dict get $point sfdr_db] - $least) < 1e-6}]
} -result {ok 1}

# the worst corner and side, with the worse corner first and last
test search-2.3 {the worst SFDR in both orders of the corners} -body {
    set term {cells 1.0 strings 0.5 fzl 8.8e6 fzh 11.37e6 temp_k 300.15}
    set good {nef 1.0 iip3_dbv 9.0}
    set bad {nef 1.0 iip3_dbv 6.0}
    set first [search::sfdr $spec [dict create corners [dict create a $term b $term]] 100.0 [dict create a $bad b $good]]
    set last [search::sfdr $spec [dict create corners [dict create b $term a $term]] 100.0 [dict create b $good a $bad]]
    list [lrange $first 1 2] [lrange $last 1 2] [expr {abs([lindex $first 0] - [lindex $last 0]) < 1e-12}]
} -result {{a below} {a below} 1}

# The locked specification with every whole cell accepted at one current a
# tail: the least tail that meets the target at its least Gm is 10 units
# (the whole cell of size::accept refuses its strings, the search.tcl notes
# in doc/sizer.md). A budget that just holds that tail by the search's bound
# on the current finds it; one 1 uA less leaves the tails below it, none of
# which meets the target, and is refused with the best figure named.
set found [search::run $tables $spec $passives $terms accept_all]
set needed [dict get $found count]
set least_tail [dict get $found units]
set holds [search::current $spec [dict get $terms cap] $least_tail]

test search-3.1 {a target just inside the budget} -body {
    set inside [search::run $tables [dict replace $spec idd_max_ma $holds] $passives $terms accept_all]
    list [dict get $inside units] [dict get $inside gm_us]
} -result [list $least_tail [dict get $found gm_us]]

test search-3.2 {a target just outside the budget} -body {
    search::run $tables [dict replace $spec idd_max_ma [expr {$holds - 0.001}]] $passives $terms accept_all
} -returnCodes error -match glob \
    -result "search: no point meets sfdr_min_db plus sfdr_margin_db (47.00 dB) within idd_max_ma ([expr {$holds - 0.001}] mA) in * device-stage evaluations; the best is * dB (below the band at ss_hot) at Gm * uS and a tail of [expr {10 * ($least_tail - 2)}].0 uA, * mA; the target would need a tail of * uA, * mA, by IP3 - PN growing as the tail squared"

test search-3.3 {whole cells refused at every tail} -body {
    search::run $tables $spec $passives $terms refuse_all
} -returnCodes error -match glob -result {search: no point meets * whole cells refused: * uS, 12 units: refused by the test at *}

test search-3.4 {a whole-cell check that answers neither a current nor a reason} -body {
    search::run $tables $spec $passives $terms garbled
} -returnCodes error -match glob -result {search: the whole-cell check of * answered "current_ma", neither a current_ma nor a reason}

test search-4.1 {the locked specification with every whole cell accepted} -body {
    list $least_tail [expr {$needed <= $search::limit}]
} -result {10 1}

test search-4.2 {a search count at its bound} -setup {
    set saved $search::limit
    set search::limit $needed
} -body {
    dict get [search::run $tables $spec $passives $terms accept_all] gm_us
} -cleanup {
    set search::limit $saved
} -result [dict get $found gm_us]

test search-4.3 {a search count just past its bound} -setup {
    set saved $search::limit
    set search::limit [expr {$needed - 1}]
} -body {
    search::run $tables $spec $passives $terms accept_all
} -cleanup {
    set search::limit $saved
} -returnCodes error -match glob -result "search: no point meets * the search stopped at its limit of [expr {$needed - 1}] device-stage evaluations (search::limit)*"

# The count against the order. The budget is shared among more cells at a
# higher order, so fewer tails fit it (14, 8 and 5 at orders 4, 8 and 12).
# At a tail the search spends at most a least_gm (1 + steps evaluations),
# a most_gm (steps) and whole_points - 2 more points, each evaluation up to
# two passes of the device stage, and whole_points whole-cell checks, so
# the most that it can spend falls with the order. The count of one run
# follows the tail where the target is met: with every whole cell accepted,
# order 4 meets it at 4 units after 29 evaluations, order 8 at 10 units
# after 52, and order 12 at no tail after 41 (the runs at the commit that
# made the tails a linear scan). That the count at order 8 exceeds the one
# at order 4 is a listed miss, since the count of a search should not grow
# with the order; the third result pins it.
test search-4.4 {orders 4, 8 and 12} -body {
    set most {}
    set counts {}
    foreach order {4 8 12} {
        set other [dict replace $spec order $order]
        set other_terms [terms_of $other]
        set fitting 0
        for {set units 2} {[search::current $other [dict get $other_terms cap] $units] <= [dict get $other idd_max_ma]} {incr units 2} {
            incr fitting
        }
        lappend most [expr {$fitting * (2 * (1 + 2 * $search::steps + $search::whole_points - 2) + $search::whole_points)}]
        catch {search::run $tables $other $passives $other_terms accept_all}
        lappend counts $search::count
    }
    set within [lmap count $counts bound $most {expr {$count <= $bound && $count <= $search::limit}}]
    list [expr {[lindex $most 1] <= [lindex $most 0] && [lindex $most 2] <= [lindex $most 1]}] $within \
        [expr {[lindex $counts 1] <= [lindex $counts 0] && [lindex $counts 2] <= [lindex $counts 1]}]
} -result {1 {1 1 1} 0}

# a given gm_us is sized as it stands, without a search
test search-5.1 {a gm_us that is given} -body {
    set file [makeFile [dict replace $spec gm_us 100.0] given.tcl]
    set search::count 0
    set sizes [lindex [size::run $file [file join [temporaryDirectory] none.tcl]] 0]
    list [dict get $sizes gm_cell design gm_us] $search::count
} -result {100 0}

cleanupTests
