# ----------------------------------------------------------------------------
# test_mmdmeas.tcl    Known-answer tests of the divider count and search
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pumpmeas.tcl]
source [file join $here .. benches mmdmeas.tcl]
set cases [file join $here cases mmd]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

set period [expr {1.0 / 3.6e9}]
set delay  0.41e-9
set words  {12 15 13 14 12 13 15 12 14 13 15 14}

proc input_edges {count} {
    lmap k [lsearch -all [lrepeat $count x] x] {expr {$k * $::period}}
}

# fb edges of a divider that loads word k - 1 at edge k - 1 and divides the
# cycle from edge k by 16 + word k - 1, latency being the edges between the
# word on the bus and its cycle
proc fb_edges {words {latency 1}} {
    set edges [list [expr {7 * $::period + $::delay}]]
    set position 7
    for {set k 0} {$k < [llength $words]} {incr k} {
        set index [expr {$k - $latency}]
        set ratio [expr {$index < 0 ? 30 : 16 + [lindex $words $index]}]
        incr position $ratio
        lappend edges [expr {$position * $::period + $::delay}]
    }
    return $edges
}

proc counts {result} {
    lmap cycle [dict get $result cycles] {lindex $cycle 1}
}

proc summary {result} {
    concat {*}[lmap key {pass checked wrong missing extra undecided} {list $key [dict get $result $key]}]
}

set inputs [input_edges 600]

# ----------------------------------------------------------------------------
# Cycle count
# ----------------------------------------------------------------------------

test count-good {every cycle counted as its word asks, across an fb delay longer than an input period} -body {
    set fb [fb_edges $words]
    set result [mmdmeas::count_cycles $inputs $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10]
    list [summary $result] [counts $result]
} -result {{pass 1 checked 10 wrong 0 missing 0 extra 0 undecided 0} {31 29 30 28 29 31 28 30 29 31}}

test count-halved-input {an input twice as fast doubles every count, and each reads as a missing edge} -body {
    set fast [lmap t [input_edges 1200] {expr {$t / 2.0}}]
    set fb [fb_edges $words]
    set result [mmdmeas::count_cycles $fast $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10]
    list [summary $result] [lrange [counts $result] 0 1]
} -result {{pass 0 checked 10 wrong 0 missing 10 extra 0 undecided 0} {62 58}}

test count-swapped {two cycles divided in swapped order give two wrong counts} -body {
    set divided [lreplace $words 3 4 [lindex $words 4] [lindex $words 3]]
    set fb [fb_edges $divided]
    set result [mmdmeas::count_cycles $inputs $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10]
    summary $result
} -result {pass 0 checked 10 wrong 2 missing 0 extra 0 undecided 0}

test count-latency {a divider one cycle early on its words fails} -body {
    set fb [fb_edges $words 0]
    set result [mmdmeas::count_cycles $inputs $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10]
    expr {[dict get $result pass] == 0 && [dict get $result wrong] >= 5}
} -result 1

test count-missing-edge {a lost fb edge is a missing edge} -body {
    set fb [fb_edges $words]
    set bus [lrange [concat $words 0] 0 [llength $fb]-1]
    set fb [lreplace $fb 5 5]
    set bus [lreplace $bus 5 5]
    set result [mmdmeas::count_cycles $inputs $fb $bus 2 9]
    list [dict get $result pass] [dict get $result missing] [lindex [counts $result] 2]
} -result {0 1 58}

test count-extra-edge {an fb edge inside a cycle is an extra edge} -body {
    set fb [fb_edges $words]
    set bus [lrange [concat $words 0] 0 [llength $fb]-1]
    set fb [linsert $fb 5 [expr {[lindex $fb 4] + 10 * $period}]]
    set bus [linsert $bus 5 [lindex $bus 4]]
    set result [mmdmeas::count_cycles $inputs $fb $bus 2 10]
    list [dict get $result pass] [dict get $result extra] [lrange [counts $result] 2 3]
} -result {0 1 {10 20}}

test count-undecided {an fb edge half an input period off is undecided and fails} -body {
    set fb [fb_edges $words]
    lset fb 6 [expr {[lindex $fb 6] + 0.5 * $period}]
    set result [mmdmeas::count_cycles $inputs $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10]
    list [dict get $result pass] [dict get $result undecided]
} -result {0 2}

test count-short-run {cycles that never ended count as missing} -body {
    set fb [lrange [fb_edges $words] 0 7]
    set result [mmdmeas::count_cycles $inputs $fb [lrange $words 0 7] 2 10]
    summary $result
} -result {pass 0 checked 5 wrong 0 missing 5 extra 0 undecided 0}

test count-bad-word {a word that is not four bits is an error} -body {
    set fb [fb_edges $words]
    mmdmeas::count_cycles $inputs $fb [lreplace [lrange [concat $words 0] 0 [llength $fb]-1] 3 3 x] 2 10
} -returnCodes error -match glob -result {*"x" is not a 4-bit word}

test count-word-length {words and fb edges must pair up} -body {
    mmdmeas::count_cycles $inputs [fb_edges $words] $words 2 10
} -returnCodes error -match glob -result {*words for * fb edges}

test count-outside {a cycle that ends after the input record is missing, not counted} -body {
    set fb [fb_edges $words]
    summary [mmdmeas::count_cycles [lrange $inputs 0 100] $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10]
} -result {pass 0 checked 1 wrong 0 missing 9 extra 0 undecided 0}

test count-before {a cycle that starts before the input record is an error} -body {
    set fb [fb_edges $words]
    mmdmeas::count_cycles [lrange $inputs 200 end] $fb [lrange [concat $words 0] 0 [llength $fb]-1] 2 10
} -returnCodes error -match glob -result {*starts before the input edges}

test count-first {the first checked edge needs a word before it} -body {
    set fb [fb_edges $words]
    mmdmeas::count_cycles $inputs $fb [lrange [concat $words 0] 0 [llength $fb]-1] 0 10
} -returnCodes error -match glob -result {*first edge must be 1 or later*}

# ----------------------------------------------------------------------------
# Records, edges and bus words
# ----------------------------------------------------------------------------

test rising-sine {rising zero crossings of a sampled sine} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend values [expr {sin(2 * acos(-1) * 1e10 * $t - 1.0)}]
    }
    lmap edge [mmdmeas::rising $times $values 0.0] {format %.2f [expr {$edge * 1e12}]}
} -result {15.92 115.92 215.92 315.92}

test edge-index {position on the input edges in input periods} -body {
    list [mmdmeas::edge_index {0 1 2 4} 3.0] [mmdmeas::edge_index {0 1 2 4} 0.25]
} -result {2.5 0.25}

test bus-words {words read before each fb edge, bit 3 first} -body {
    set times {0 1 2 3 4 5}
    set bits {{0 0 1.8 1.8 0 0} {0 0 0 0 1.8 1.8} {1.8 1.8 1.8 1.8 1.8 1.8} {0 1.8 1.8 0 0 0}}
    mmdmeas::bus_words $times $bits {0.1 2.2 4.8} 0.2 0.9
} -result {0 11 6}

test bus-words-columns {the bus has four bits} -body {
    mmdmeas::bus_words {0 1} {{0 0} {0 0} {0 0}} {0.5} 0.1 0.9
} -returnCodes error -result {bus_words: 3 bit columns, 4 expected}

test wave-garbled {a garbled wave record is an error} -body {
    pumpmeas::read_table [file join $cases garbled_wave.txt] {time v(fb)}
} -returnCodes error -match glob -result {*is not a number}

test wave-missing {a missing wave record is an error} -body {
    pumpmeas::read_table [file join $cases no_such_wave.txt] {time v(fb)}
} -returnCodes error -match glob -result {cannot read *}

# ----------------------------------------------------------------------------
# Sequence and stimulus
# ----------------------------------------------------------------------------

test sequence-read {ratios read past comments} -body {
    mmdmeas::read_sequence [file join $cases sequence_good.txt]
} -result {29 31 28 30 29 30}

test sequence-range {a ratio outside 28 to 31 is an error} -body {
    mmdmeas::read_sequence [file join $cases sequence_range.txt]
} -returnCodes error -match glob -result {*"27" is not a ratio of 28 to 31}

test sequence-missing {a missing sequence file is an error} -body {
    mmdmeas::read_sequence [file join $cases no_such_sequence.txt]
} -returnCodes error -match glob -result {read_sequence: cannot read *}

test ring-start {words that walk the ring from its fourth entry, across the wrap} -body {
    mmdmeas::ring_start {14 13 14 13 15} {29 31 28 30 29 30}
} -result 3

test ring-broken {a word out of turn is an error} -body {
    mmdmeas::ring_start {14 13 15 13} {29 31 28 30 29 30}
} -returnCodes error -match glob -result {*do not follow the sequence}

test launch-delays {last P change after each fb edge, cycles without a change left out} -body {
    lmap delay [mmdmeas::launch_delays {0 10 20 30} {{0.3 10.5} {0.2 20.1 20.4}}] {format %.2f $delay}
} -result {0.30 0.50 0.40}

test mean-delay {fb 90 ps behind mod1, a stray mod1 edge after the last fb edge left out} -body {
    format %.1f [expr {[mmdmeas::mean_delay {1.0e-9 9.0e-9 17.0e-9 25.0e-9} {1.09e-9 9.08e-9 17.10e-9}] * 1e12}]
} -result 90.0

test mean-delay-swapped {lists in swapped order measure to the following edge, not back} -body {
    format %.1f [expr {[mmdmeas::mean_delay {1.09e-9 9.08e-9} {1.0e-9 9.0e-9 17.0e-9}] * 1e9}]
} -result 7.9

test mean-delay-none {no following edge is an error} -body {
    mmdmeas::mean_delay {5.0e-9} {1.0e-9 2.0e-9}
} -returnCodes error -match glob -result {mean_delay: no edge*}

# ----------------------------------------------------------------------------
# Latest launch
# ----------------------------------------------------------------------------

test chain-known {6.6 ns from 0.373 ns and 0.052 ns cells} -body {
    mmdmeas::chain_cells 6.6e-9 0.373e-9 0.052e-9
} -result {17 4}

test chain-short {a target under one coarse cell takes fine cells only} -body {
    mmdmeas::chain_cells 0.2e-9 0.373e-9 0.052e-9
} -result {0 3}

test chain-swapped {coarse and fine cells given in swapped order are an error} -body {
    mmdmeas::chain_cells 6.6e-9 0.052e-9 0.373e-9
} -returnCodes error -match glob -result {chain_cells: need delays 0 < fine < coarse*}

test chain-negative {a negative target is an error} -body {
    mmdmeas::chain_cells -1e-9 0.373e-9 0.052e-9
} -returnCodes error -match glob -result {*is negative}

test chain-garbled {a garbled delay is an error} -body {
    mmdmeas::chain_cells 6.6e-9 0.3x7e-9 0.052e-9
} -returnCodes error -match glob -result {*not a number*}

test on-target-inside {an arrival 50 ps inside a 120 ps window} -body {
    mmdmeas::on_target 7.45e-9 7.5e-9 120e-12
} -result 1

test on-target-sides {an arrival after the bound, or too early, is off target} -body {
    list [mmdmeas::on_target 7.51e-9 7.5e-9 120e-12] [mmdmeas::on_target 7.37e-9 7.5e-9 120e-12]
} -result {0 0}

test on-target-swapped {arrival and bound swapped are off target} -body {
    mmdmeas::on_target 7.5e-9 7.45e-9 120e-12
} -result 0

test on-target-garbled {a missing arrival is an error} -body {
    mmdmeas::on_target {} 7.5e-9 120e-12
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Pass or fail by frequency in GHz on the bench's grid, 3.6 GHz at index 0
proc from_table {table index} {
    set ghz [format %.1f [expr {3.6 + 0.1 * $index}]]
    if {![dict exists $table $ghz]} {
        error "no entry at $ghz GHz"
    }
    return [dict get $table $ghz]
}

# Highest pass of a search stepping up from low until the first fail
proc stepped {low high test} {
    set best ""
    for {set index $low} {$index <= $high} {incr index} {
        if {![{*}$test $index]} {
            break
        }
        set best $index
    }
    return $best
}

# A divider that counts up to and including limit GHz
proc threshold {limit} {
    set table {}
    foreach ghz {3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3} {
        lappend table $ghz [expr {$ghz <= $limit + 1e-9}]
    }
    return $table
}

proc reversed {table} {
    set rows {}
    foreach {ghz pass} $table {
        set rows [linsert $rows 0 $ghz $pass]
    }
    return $rows
}

test grid-known {4.0 GHz from a table, top run first, then halvings} -body {
    mmdmeas::grid_search 0 7 [list from_table [threshold 4.0]]
} -result {4 {{7 0} {3 1} {5 0} {4 1}}}

test grid-both-orders {the same table listed downwards gives the same runs} -body {
    mmdmeas::grid_search 0 7 [list from_table [reversed [threshold 4.0]]]
} -result {4 {{7 0} {3 1} {5 0} {4 1}}}

test grid-stepped {every threshold gives the stepped search's point, in at most four runs} -body {
    set rows {}
    foreach limit {3.5 3.6 3.7 3.8 3.9 4.0 4.1 4.2 4.3} {
        foreach table [list [threshold $limit] [reversed [threshold $limit]]] {
            lassign [mmdmeas::grid_search 0 7 [list from_table $table]] best runs
            lappend rows [expr {$best eq [stepped 0 7 [list from_table $table]] && [llength $runs] <= 4}]
        }
    }
    lsort -unique $rows
} -result 1

test grid-bracket {the point returned passed and the one above failed} -body {
    lassign [mmdmeas::grid_search 0 7 [list from_table [threshold 3.8]]] best runs
    list $best [lsearch -inline -index 0 $runs $best] [lsearch -inline -index 0 $runs [expr {$best + 1}]]
} -result {2 {2 1} {3 0}}

test grid-top {a pass at the top of the grid ends the search in one run} -body {
    mmdmeas::grid_search 0 7 [list from_table [threshold 4.3]]
} -result {7 {{7 1}}}

test grid-bottom-pass {only the bottom passes, and it has run} -body {
    mmdmeas::grid_search 0 7 [list from_table [threshold 3.6]]
} -result {0 {{7 0} {3 0} {1 0} {0 1}}}

test grid-bottom-fail {a fail at the bottom gives no point} -body {
    mmdmeas::grid_search 0 7 [list from_table [threshold 3.5]]
} -result {{} {{7 0} {3 0} {1 0} {0 0}}}

test grid-single {a grid of one failing point gives no point} -body {
    mmdmeas::grid_search 3 3 [list from_table [threshold 3.5]]
} -result {{} {{3 0}}}

test grid-hole {a fail at 4.0 GHz between passes is stepped over, and the bracket returned still holds} -body {
    mmdmeas::grid_search 0 7 [list from_table {3.6 1 3.7 1 3.8 1 3.9 1 4.0 0 4.1 1 4.2 0 4.3 0}]
} -result {5 {{7 0} {3 1} {5 1} {6 0}}}

test grid-missing {a frequency missing from the table is an error} -body {
    mmdmeas::grid_search 0 7 [list from_table {3.6 1 3.7 1}]
} -returnCodes error -result {no entry at 4.3 GHz}

test grid-garbled {a result other than 0 or 1 is an error} -body {
    mmdmeas::grid_search 0 7 [list from_table {3.6 1 4.3 maybe}]
} -returnCodes error -match glob -result {*is not 0 or 1}

test grid-swapped {a grid given top first is an error} -body {
    mmdmeas::grid_search 7 0 [list from_table [threshold 4.0]]
} -returnCodes error -match glob -result {grid_search: need integer indices*}

test search-undecided {a result other than 0 or 1 is an error} -body {
    mmdmeas::search_update {20 81} 50 maybe
} -returnCodes error -match glob -result {*is not 0 or 1}

test search-outside {an index outside the bracket is an error} -body {
    mmdmeas::search_update {20 50} 60 1
} -returnCodes error -match glob -result {*outside the open bracket*}

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

test settled-known {right from the first cycle after the last wrong one} -body {
    mmdmeas::settled_from {{2 1.0 {} 30 30} {3 2.0 {} 29 30} {4 3.0 {} 30 30} {5 4.0 {} 31 31}}
} -result 3.0

test settled-first {a run right throughout settles at its first cycle} -body {
    mmdmeas::settled_from {{2 1.5 {} 16 16} {3 2.5 {} 17 17}}
} -result 1.5

test settled-late-miss {a wrong last cycle is an error} -body {
    mmdmeas::settled_from {{2 1.0 {} 30 30} {3 2.0 {} 30 29}}
} -returnCodes error -match glob -result {*not 29}

test settled-empty {no cycles is an error} -body {
    mmdmeas::settled_from {}
} -returnCodes error -match glob -result {*no cycles}

test settled-garbled {a cycle without count and ratio is an error} -body {
    mmdmeas::settled_from {{2 1.0}}
} -returnCodes error -match glob -result {*no count and ratio}

# ----------------------------------------------------------------------------
# Late arrival past the next edge
# ----------------------------------------------------------------------------

test unwrap-late {an arrival far before its prediction is a cycle late} -body {
    lassign [mmdmeas::unwrap_arrival 1.2e-9 6.2e-9 6.7e-9] arrival wrapped
    list [format %.4g $arrival] $wrapped
} -result {7.9e-09 1}

test unwrap-near {an arrival near its prediction stands} -body {
    lassign [mmdmeas::unwrap_arrival 6.1e-9 6.2e-9 6.7e-9] arrival wrapped
    list [format %.4g $arrival] $wrapped
} -result {6.1e-09 0}

test unwrap-after {an arrival after its prediction stands} -body {
    lassign [mmdmeas::unwrap_arrival 6.9e-9 6.2e-9 6.7e-9] arrival wrapped
    list [format %.4g $arrival] $wrapped
} -result {6.9e-09 0}

test unwrap-garbled {a garbled arrival is an error} -body {
    mmdmeas::unwrap_arrival late 6.2e-9 6.7e-9
} -returnCodes error -match glob -result {*arrival*}

test unwrap-cycle {a cycle that is not positive is an error} -body {
    mmdmeas::unwrap_arrival 6.1e-9 6.2e-9 0
} -returnCodes error -match glob -result {*must be positive*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
