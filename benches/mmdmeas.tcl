# ==============================================================================
# mmdmeas.tcl                    divider cycle count and frequency search
# ==============================================================================

package require Tcl 8.6
package provide mmdmeas 1.0

namespace eval mmdmeas {
    # A cycle whose length lies further than this from a whole number of
    # input periods is undecided, and fails.
    variable residue_limit 0.3
    variable ratio_low     16
    variable ratio_high    31
}

proc mmdmeas::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what: not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# ------------------------------------------------------------------------------
# divide sequence
# ------------------------------------------------------------------------------
# One ratio a line, 28 to 31, lines starting with # are comments.
proc mmdmeas::read_sequence {path} {
    if {![file readable $path]} {
        error "read_sequence: cannot read \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set ratios {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is integer -strict $line] || $line < 28 || $line > 31} {
            error "read_sequence: $path line $row: \"$line\" is not a ratio of 28 to 31"
        }
        lappend ratios [expr {int($line)}]
    }
    if {[llength $ratios] < 4} {
        error "read_sequence: $path: [llength $ratios] ratios, need at least 4"
    }
    return $ratios
}

# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------
proc mmdmeas::rising {times values level} {
    set edges {}
    foreach {time direction} [pumpmeas::crossings $times $values $level] {
        if {$direction eq "rise"} {
            lappend edges $time
        }
    }
    return $edges
}

# Position of time on the input edges, in input periods from the first edge
proc mmdmeas::edge_index {edges time} {
    set count [llength $edges]
    if {$count < 2 || $time < [lindex $edges 0] || $time > [lindex $edges end]} {
        error "edge_index: $time lies outside the input edges"
    }
    set low [lsearch -bisect -real $edges $time]
    if {$low == $count - 1} {
        return [expr {double($low)}]
    }
    set t0 [lindex $edges $low]
    set t1 [lindex $edges $low+1]
    return [expr {$low + ($time - $t0) / ($t1 - $t0)}]
}

# P word on the four bit columns at one time
proc mmdmeas::word_at {times bits time threshold} {
    set word 0
    foreach column $bits {
        set word [expr {2 * $word + ([pumpmeas::value_at $times $column $time] > $threshold)}]
    }
    return $word
}

# Word on the P bus guard before each fb edge. An edge too early in the
# record for that gives word 0, which no checked cycle reads.
proc mmdmeas::bus_words {times bits fb_edges guard threshold} {
    if {[llength $bits] != 4} {
        error "bus_words: [llength $bits] bit columns, 4 expected"
    }
    set words {}
    foreach edge $fb_edges {
        set time [expr {$edge - $guard}]
        if {$time < [lindex $times 0]} {
            lappend words 0
        } else {
            lappend words [word_at $times $bits $time $threshold]
        }
    }
    return $words
}

# ------------------------------------------------------------------------------
# cycle count
# ------------------------------------------------------------------------------
# words holds the P word sampled just before each fb edge. The divider loads
# the word at edge k - 1 and divides by 16 + P from edge k to k + 1, so the
# cycle that starts at edge k is checked against word k - 1. Cycles are
# checked from edge first on, and expected of them must end inside the run.
# Each cycle is counted in input periods from where its two fb edges fall
# on the input edges, so a divider delay longer than an input period does
# not move the count. Returns a dict: cycles (a list of start, count,
# ratio, verdict), checked, wrong, missing, extra, undecided and pass.
proc mmdmeas::count_cycles {input_edges fb_edges words first expected} {
    variable residue_limit
    variable ratio_low
    variable ratio_high

    if {[llength $words] != [llength $fb_edges]} {
        error "count_cycles: [llength $words] words for [llength $fb_edges] fb edges"
    }
    if {![string is integer -strict $first] || $first < 1} {
        error "count_cycles: first edge must be 1 or later, got \"$first\""
    }
    if {![string is integer -strict $expected] || $expected < 1} {
        error "count_cycles: expected cycles must be a positive integer, got \"$expected\""
    }
    if {[llength $input_edges] < 2} {
        error "count_cycles: [llength $input_edges] input edges"
    }
    foreach word $words {
        if {![string is integer -strict $word] || $word < 0 || $word > 15} {
            error "count_cycles: \"$word\" is not a 4-bit word"
        }
    }

    set cycles {}
    set counts [dict create ok 0 wrong 0 missing 0 extra 0 undecided 0]
    set last [expr {min([llength $fb_edges] - 2, $first + $expected - 1)}]
    for {set k $first} {$k <= $last} {incr k} {
        set start [lindex $fb_edges $k]
        set stop [lindex $fb_edges $k+1]
        set ratio [expr {16 + [lindex $words $k-1]}]
        if {$start < [lindex $input_edges 0]} {
            error "count_cycles: cycle at $start starts before the input edges"
        }
        if {$stop > [lindex $input_edges end]} {
            break
        }
        set length [expr {[edge_index $input_edges $stop] - [edge_index $input_edges $start]}]
        set count [expr {int(round($length))}]
        if {abs($length - $count) > $residue_limit} {
            set verdict undecided
        } elseif {$count < $ratio_low} {
            set verdict extra
        } elseif {$count > $ratio_high} {
            set verdict missing
        } elseif {$count != $ratio} {
            set verdict wrong
        } else {
            set verdict ok
        }
        dict incr counts $verdict
        lappend cycles [list $start $count $ratio $verdict]
    }

    # cycles that did not end inside the record are missing
    set checked [llength $cycles]
    if {$checked < $expected} {
        dict incr counts missing [expr {$expected - $checked}]
    }
    set pass [expr {[dict get $counts ok] == $expected}]
    return [dict create cycles $cycles checked $checked wrong [dict get $counts wrong] \
        missing [dict get $counts missing] extra [dict get $counts extra] \
        undecided [dict get $counts undecided] pass $pass]
}

# The sampled words must walk the ring in order from some start. Returns
# that start, or an error when the stimulus did not follow the sequence.
proc mmdmeas::ring_start {words sequence} {
    set length [llength $sequence]
    if {$length == 0 || [llength $words] == 0} {
        error "ring_start: no words or no sequence"
    }
    set starts {}
    for {set start 0} {$start < $length} {incr start} {
        set match 1
        set index 0
        foreach word $words {
            if {$word != [lindex $sequence [expr {($start + $index) % $length}]] - 16} {
                set match 0
                break
            }
            incr index
        }
        if {$match} {
            lappend starts $start
        }
    }
    if {[llength $starts] == 0} {
        error "ring_start: the P words {$words} do not follow the sequence"
    }
    return [lindex $starts 0]
}

# Delay from each fb edge to the last P bit change before the next fb edge,
# for the cycles where P changed. change_lists holds one list of crossing
# times for each bit.
proc mmdmeas::launch_delays {fb_edges change_lists} {
    set changes [lsort -real [concat {*}$change_lists]]
    set delays {}
    foreach start [lrange $fb_edges 0 end-1] stop [lrange $fb_edges 1 end] {
        set latest ""
        foreach time $changes {
            if {$time > $start && $time < $stop} {
                set latest $time
            }
        }
        if {$latest ne ""} {
            lappend delays [expr {$latest - $start}]
        }
    }
    return $delays
}

# Mean delay from each edge of the first list to the next edge of the second
proc mmdmeas::mean_delay {from_edges to_edges} {
    set delays {}
    foreach edge $from_edges {
        set index [lsearch -bisect -real $to_edges $edge]
        set next [lindex $to_edges [expr {$index + 1}]]
        if {$next ne ""} {
            lappend delays [expr {$next - $edge}]
        }
    }
    if {[llength $delays] == 0} {
        error "mean_delay: no edge of the second list follows one of the first"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# ------------------------------------------------------------------------------
# latest launch
# ------------------------------------------------------------------------------
# Coarse cells, then fine ones, adding up to the longest delay not over the
# target. Returns {coarse fine}.
proc mmdmeas::chain_cells {target coarse fine} {
    set target [number $target "chain_cells target"]
    set coarse [number $coarse "chain_cells coarse delay"]
    set fine [number $fine "chain_cells fine delay"]
    if {$coarse <= 0 || $fine <= 0 || $fine >= $coarse} {
        error "chain_cells: need delays 0 < fine < coarse, got $fine and $coarse"
    }
    if {$target < 0} {
        error "chain_cells: target $target is negative"
    }
    set coarse_cells [expr {int(floor($target / $coarse))}]
    set fine_cells [expr {int(floor(($target - $coarse_cells * $coarse) / $fine))}]
    return [list $coarse_cells $fine_cells]
}

# A late launch is on target when its latest arrival lies at most tolerance
# before the bound and not after it.
proc mmdmeas::on_target {arrival bound tolerance} {
    set arrival [number $arrival "on_target arrival"]
    set bound [number $bound "on_target bound"]
    set tolerance [number $tolerance "on_target tolerance"]
    if {$tolerance <= 0} {
        error "on_target: tolerance must be positive, got $tolerance"
    }
    return [expr {$arrival <= $bound && $arrival >= $bound - $tolerance}]
}

# ------------------------------------------------------------------------------
# frequency search
# ------------------------------------------------------------------------------
# Bisection for the highest grid index that passes, kept as a state {low
# failing}. low has passed or is taken to pass, and failing has failed.
# Next index to run, or an empty string once the search is done
proc mmdmeas::search_next {state} {
    lassign $state low failing
    if {$failing - $low <= 1} {
        return ""
    }
    return [expr {($low + $failing) / 2}]
}

proc mmdmeas::search_update {state index pass} {
    lassign $state low failing
    if {$pass ni {0 1}} {
        error "search_update: result \"$pass\" at $index is not 0 or 1"
    }
    if {$index <= $low || $index >= $failing} {
        error "search_update: index $index lies outside the open bracket $low to $failing"
    }
    return [expr {$pass ? [list $index $failing] : [list $low $index]}]
}

# Highest passing index from low to high, with test giving 0 or 1 for an
# index. The top runs first and ends the search when it passes. Otherwise
# halvings between low, taken to pass, and the failing top follow, and low
# runs only when nothing above it passed. Returns the index, or an empty
# string when low fails, and the list of {index pass} runs.
#
# On a monotonic pass/fail this gives the index that a stepped search from
# low would give. The index returned has always run and passed, and the one
# above it has run and failed unless the top passed. A divider that fails in
# a band of frequencies and counts again above it can still be returned
# above that band, because the indices below the returned one are taken on
# trust, so the pair that was run is the whole of the guard.
proc mmdmeas::grid_search {low high test} {
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $high < $low} {
        error "grid_search: need integer indices low <= high, got \"$low\" and \"$high\""
    }
    set runs {}
    set pass [{*}$test $high]
    if {$pass ni {0 1}} {
        error "grid_search: result \"$pass\" at $high is not 0 or 1"
    }
    lappend runs [list $high $pass]
    if {$pass} {
        return [list $high $runs]
    }
    if {$high == $low} {
        return [list "" $runs]
    }
    set state [list $low $high]
    while {[set index [search_next $state]] ne ""} {
        set pass [{*}$test $index]
        set state [search_update $state $index $pass]
        lappend runs [list $index $pass]
    }
    set best [lindex $state 0]
    if {$best == $low} {
        set pass [{*}$test $low]
        if {$pass ni {0 1}} {
            error "grid_search: result \"$pass\" at $low is not 0 or 1"
        }
        lappend runs [list $low $pass]
        if {!$pass} {
            set best ""
        }
    }
    return [list $best $runs]
}

# ------------------------------------------------------------------------------
# start-up
# ------------------------------------------------------------------------------
# Start of the first cycle from which every cycle counts right, from cycles
# of {index start ...  count ratio}. A run whose last cycle is wrong has not
# settled and is an error.
proc mmdmeas::settled_from {cycles} {
    if {[llength $cycles] == 0} {
        error "settled_from: no cycles"
    }
    set from {}
    foreach cycle $cycles {
        if {[llength $cycle] < 3} {
            error "settled_from: cycle \"$cycle\" has no count and ratio"
        }
        lassign [lrange $cycle end-1 end] count ratio
        if {$count != $ratio} {
            set from {}
        } elseif {$from eq ""} {
            set from [lindex $cycle 1]
        }
    }
    if {$from eq ""} {
        error "settled_from: the last cycle counts [lindex $cycles end end-1], not [lindex $cycles end end]"
    }
    return $from
}

# A late arrival more than half a cycle before its prediction came after the
# next fb edge and is taken a cycle later. Returns {arrival wrapped}.
proc mmdmeas::unwrap_arrival {arrival predicted cycle} {
    set arrival [number $arrival "unwrap_arrival arrival"]
    set predicted [number $predicted "unwrap_arrival prediction"]
    set cycle [number $cycle "unwrap_arrival cycle"]
    if {$cycle <= 0} {
        error "unwrap_arrival: cycle must be positive, got $cycle"
    }
    if {$arrival < $predicted - 0.5 * $cycle} {
        return [list [expr {$arrival + $cycle}] 1]
    }
    return [list $arrival 0]
}
