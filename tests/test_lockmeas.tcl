# ----------------------------------------------------------------------------
# test_lockmeas.tcl    Known-answer tests of the lock measurements
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lockmeas.tcl]
set cases [file join $here cases lockmeas]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# 1 when every pair of values agrees within the tolerance
proc near {got expected tolerance} {
    if {[llength $got] != [llength $expected]} {
        return 0
    }
    foreach a $got b $expected {
        if {abs($a - $b) > $tolerance} {
            return 0
        }
    }
    return 1
}

proc sample {count step script} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

# Phase record at one ref edge per 10 ns
proc record {cycles script} {
    set pairs {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend pairs [list $t [apply [list {t k} $script] $t $k]]
    }
    return $pairs
}

proc scratch {text} {
    set channel [file tempfile path lockmeas.txt]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc shifted {edges delay} {
    lmap edge $edges {expr {$edge + $delay}}
}

set ref_edges {}
for {set k 0} {$k < 20} {incr k} {
    lappend ref_edges [expr {5e-9 + $k * 10e-9}]
}

# ----------------------------------------------------------------------------
# Edges and period
# ----------------------------------------------------------------------------

# 100 MHz sine sampled every 37 ps, rising through zero at 10 ns multiples
test edges-sine {rising edges and period of a sampled sine} -body {
    lassign [sample 2800 37e-12 {expr {sin(2 * acos(-1) * 1e8 * $t)}}] times values
    set edges [lockmeas::rising_edges $times $values 0.0]
    list [llength $edges] [near $edges {10e-9 20e-9 30e-9 40e-9 50e-9 60e-9 70e-9 80e-9 90e-9 100e-9} 1e-12] \
        [near [lockmeas::mean_period $edges] 10e-9 1e-12]
} -result {10 1 1}

# 30 % duty square wave of 10 ns period with 100 ps ramps, rising from 2 ns
test edges-square {square wave gives its rising edges only} -body {
    lassign [sample 5001 10e-12 {
        set phase [expr {fmod($t - 2e-9, 10e-9)}]
        if {$t < 2e-9} {set phase [expr {$phase + 10e-9}]}
        if {$phase < 100e-12} {
            expr {1.8 * $phase / 100e-12}
        } elseif {$phase < 3e-9} {
            expr {1.8}
        } elseif {$phase < 3.1e-9} {
            expr {1.8 * (3.1e-9 - $phase) / 100e-12}
        } else {
            expr {0.0}
        }
    }] times values
    set edges [lockmeas::rising_edges $times $values 0.9]
    list [near $edges {2.05e-9 12.05e-9 22.05e-9 32.05e-9 42.05e-9} 1e-12] \
        [near [lockmeas::mean_period $edges] 10e-9 1e-12]
} -result {1 1}

test edges-level {a sample exactly at the threshold counts as the crossing} -body {
    lockmeas::rising_edges {0 1 2 3} {0 0.5 1 0} 0.5
} -result 1.0

test period-short {one edge has no period} -body {
    lockmeas::mean_period {1e-9}
} -returnCodes error -match glob -result {*at least 2*}

test edges-lengths {times and values must match} -body {
    lockmeas::rising_edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*lengths differ*}

# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

proc errors_of {result} {
    lsearch -all -inline -index 1 -subindices [dict get $result pairs] *
}

test phase-lag {fb lagging by 50 ps reads +50 ps} -body {
    set result [lockmeas::phase_errors $ref_edges [shifted $ref_edges 50e-12] 0 205e-9]
    list [llength [dict get $result pairs]] [near [errors_of $result] [lrepeat 20 50e-12] 1e-15] \
        [near [lindex [dict get $result pairs] 3 0] 35e-9 1e-15] [dict get $result missing] [dict get $result extra]
} -result {20 1 1 0 0}

test phase-lead {fb leading by 50 ps reads -50 ps} -body {
    set result [lockmeas::phase_errors $ref_edges [shifted $ref_edges -50e-12] 0 205e-9]
    near [errors_of $result] [lrepeat 20 -50e-12] 1e-15
} -result 1

test phase-record-ends {ref edges too near the ends of the record are not judged} -body {
    set result [lockmeas::phase_errors $ref_edges [shifted $ref_edges 50e-12] 12e-9 184e-9]
    list [llength [dict get $result pairs]] [near [lindex [dict get $result pairs] 0] {25e-9 50e-12} 1e-15] \
        [dict get $result missing]
} -result {16 1 0}

test phase-trailing {fb edges that stop early are counted missing} -body {
    set result [lockmeas::phase_errors $ref_edges [lrange [shifted $ref_edges 50e-12] 0 end-3] 0 205e-9]
    list [llength [dict get $result pairs]] [dict get $result missing] [dict get $result extra]
} -result {17 3 0}

test phase-gap {a missing fb edge inside the record is counted} -body {
    set result [lockmeas::phase_errors $ref_edges [lreplace [shifted $ref_edges 50e-12] 9 9] 0 205e-9]
    list [llength [dict get $result pairs]] [dict get $result missing]
} -result {19 1}

test phase-slip {an fb edge too many is counted extra} -body {
    set fb [lsort -real [linsert [shifted $ref_edges 50e-12] 5 57e-9]]
    set result [lockmeas::phase_errors $ref_edges $fb 0 205e-9]
    list [llength [dict get $result pairs]] [dict get $result missing] [dict get $result extra]
} -result {19 0 1}

test phase-no-fb {no fb edge at all counts every window missing} -body {
    dict get [lockmeas::phase_errors $ref_edges {} 0 205e-9] missing
} -result 20

test phase-outside {a record that holds no whole window is an error} -body {
    lockmeas::phase_errors $ref_edges $ref_edges 0 4e-9
} -returnCodes error -match glob -result {*no ref edge*}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# A 1 ns error decaying with 0.3 us plus 20 ps alternating noise. A 16-cycle
# mean from cycle i is 1 ns exp(-i/30) g, with g the mean of exp(-j/30) for
# j = 0..15, so it falls below 100 ps from i = 30 ln(10 g) on.
test settle-decay {decaying error locks near the analytic time} -body {
    set pairs [record 300 {expr {1e-9 * exp(-$t / 0.3e-6) + ($k % 2 ? -20e-12 : 20e-12)}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    set gain [expr {(1 - exp(-16 / 30.0)) / (16 * (1 - exp(-1 / 30.0)))}]
    set expected [expr {10e-9 * ceil(30 * log(10 * $gain))}]
    list [dict get $result locked] [near [dict get $result settle_time] $expected 30e-9] \
        [expr {[dict get $result residual] < 5e-12}]
} -result {1 1 1}

test settle-oscillation {300 ps oscillation never settles} -body {
    set pairs [record 300 {expr {300e-12 * sin(2 * acos(-1) * $k / 64.0)}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    dict with result {}
    list $locked $settle_time
} -result {0 -1}

test settle-offset {steady 150 ps offset never settles} -body {
    set pairs [record 300 {expr {150e-12}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    list [dict get $result locked] [dict get $result settle_time] \
        [near [dict get $result residual] 150e-12 1e-15] [near [dict get $result worst_block] 150e-12 1e-15]
} -result {0 -1 1 1}

# 400 ps up to cycle 249 brings the sliding mean in band from cycle 246,
# inside the last 64 cycles
test settle-late {settling in the last 64 cycles does not count} -body {
    set pairs [record 300 {expr {$k < 250 ? 400e-12 : 0.0}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    list [dict get $result locked] [dict get $result settle_time]
} -result {0 -1}

# 400 ps up to cycle 239 brings the sliding mean to exactly 100 ps at cycle 236
test settle-boundary {settling at the start of the last 64 cycles counts} -body {
    set pairs [record 300 {expr {$k < 240 ? 400e-12 : 0.0}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    list [dict get $result locked] [near [dict get $result settle_time] 2.36e-6 1e-15] \
        [near [dict get $result worst_block] 100e-12 1e-15]
} -result {1 1 1}

test settle-short {fewer cycles than four blocks is an error} -body {
    lockmeas::settle [record 63 {expr {0.0}}] 100e-12 16 4
} -returnCodes error -match glob -result {*at least 64*}

# Last four blocks of a 64-cycle record are cycles 0..63
test worst-first {a bad first block is the worst} -body {
    set pairs [record 64 {expr {$k < 16 ? -80e-12 : 10e-12}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    list [dict get $result locked] [near [dict get $result worst_block] -80e-12 1e-15] \
        [near [dict get $result residual] -12.5e-12 1e-15]
} -result {1 1 1}

test worst-last {a bad last block is the worst} -body {
    set pairs [record 64 {expr {$k >= 48 ? -130e-12 : 40e-12}}]
    set result [lockmeas::settle $pairs 100e-12 16 4]
    list [dict get $result locked] [near [dict get $result worst_block] -130e-12 1e-15]
} -result {0 1}

# ----------------------------------------------------------------------------
# Divider word
# ----------------------------------------------------------------------------

# P bits as 1.8 V levels held for 10 ns, read 5 ns after each edge
test word-sequence {P read from its bits MSB first} -body {
    set sequence {12 13 15 14 12 15 13 14}
    set times {}
    set bits {{} {} {} {}}
    foreach p $sequence step {0 1 2 3 4 5 6 7} {
        foreach t [list [expr {$step * 10e-9 + 0.2e-9}] [expr {$step * 10e-9 + 9.8e-9}]] {
            lappend times $t
            for {set bit 0} {$bit < 4} {incr bit} {
                lset bits $bit end+1 [expr {1.8 * (($p >> (3 - $bit)) & 1)}]
            }
        }
    }
    set edges {}
    foreach step {0 1 2 3 4 5 6 7} {
        lappend edges [expr {$step * 10e-9}]
    }
    set words [lockmeas::sample_word $edges $bits $times 0.9 5e-9]
    list $words [lockmeas::distinct $words]
} -result {{12 13 15 14 12 15 13 14} {12 13 14 15}}

test word-outside {a sample past the record is an error} -body {
    lockmeas::sample_word {0 10e-9} {{0 1.8}} {0 12e-9} 0.9 5e-9
} -returnCodes error -match glob -result {*outside*}

test distinct-empty {no values is an error} -body {
    lockmeas::distinct {}
} -returnCodes error -match glob -result {*at least 1*}

# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

# Current ramps from -1 mA to -2 mA over 10 ns, so 1.5 mA mean on [2.5, 7.5] ns
test power-ramp {mean power of a ramped supply current} -body {
    lassign [sample 11 1e-9 {expr {-(1e-3 + 1e5 * $t)}}] times current
    near [lockmeas::mean_power $times $current 1.8 2.5e-9 7.5e-9] 2.7e-3 1e-9
} -result 1

test power-volts {voltage given as a waveform} -body {
    lassign [sample 11 1e-9 {expr {-2e-3}}] times current
    near [lockmeas::mean_power $times $current [lrepeat 11 1.5] 0 10e-9] 3e-3 1e-9
} -result 1

test power-empty {an empty interval is an error} -body {
    lockmeas::mean_power {0 1 2} {-1 -1 -1} 1.8 1 1
} -returnCodes error -match glob -result {*empty*}

test power-outside {an interval past the record is an error} -body {
    lockmeas::mean_power {0 1 2} {-1 -1 -1} 1.8 1 3
} -returnCodes error -match glob -result {*outside*}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test read-missing {a missing file is an error} -body {
    lockmeas::read_columns [file join $cases absent.txt] {i(vdda)}
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a non-numeric field is an error} -body {
    lockmeas::read_columns [file join $cases garbled.txt] {i(vdda)}
} -returnCodes error -match glob -result {*data row 3: not a number*}

test read-short-row {a row with a field missing is an error} -body {
    lockmeas::read_columns [file join $cases short_row.txt] {v(xpfd.ref_clk)}
} -returnCodes error -match glob -result {*data row 3: 2 fields*}

test read-no-column {a column absent from the header is an error} -body {
    lockmeas::read_columns [file join $cases good.txt] {v(xpfd.up)}
} -returnCodes error -match glob -result {*no column*}

test read-no-header {numbers on the first line are an error} -body {
    set path [scratch " 0.0 1.0\n 1.0 2.0\n"]
    lockmeas::read_columns $path {}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no header*}

test read-one-row {a single data row is an error} -body {
    set path [scratch " time v(vdda)\n 0.0 1.8\n"]
    lockmeas::read_columns $path {v(vdda)}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*data rows: need at least 2*}

test read-good {values of the ngspice fixture} -body {
    set data [lockmeas::read_columns [file join $cases good.txt] {v(xpfd.ref_clk) v(xpfd.fb_clk) i(vdda) v(vdda)}]
    set time [dict get $data time]
    set ref [lockmeas::rising_edges $time [dict get $data v(xpfd.ref_clk)] 0.9]
    set fb [lockmeas::rising_edges $time [dict get $data v(xpfd.fb_clk)] 0.9]
    list [lsort [dict keys $data]] [llength $time] [lindex $time 0] [near [lindex $time end] 20e-9 1e-15] \
        [near $ref {1.05e-9 11.05e-9} 1e-13] \
        [near [errors_of [lockmeas::phase_errors $ref $fb 0 20e-9]] {50e-12} 1e-13] \
        [near [lockmeas::mean_power $time [dict get $data i(vdda)] [dict get $data v(vdda)] 0 20e-9] 3.24e-3 1e-9]
} -result {{i(vdda) time v(vdda) v(xpfd.fb_clk) v(xpfd.ref_clk)} 134 0.0 1 1 1 1}

# ----------------------------------------------------------------------------
# Divider cycle count
# ----------------------------------------------------------------------------

# Oscillator edges every 1/3 ns with 2 ps of alternating jitter; divider edges
# after 29, 30, 31, 30 oscillator cycles, each a given delay after its edge
proc divider_case {delay} {
    set period [expr {1e-9 / 3}]
    set vco {}
    for {set index 0} {$index < 200} {incr index} {
        lappend vco [expr {$index * $period + ($index % 2 ? 2e-12 : -2e-12)}]
    }
    set fb {}
    set at 5
    foreach ratio {29 30 31 30} {
        lappend fb [expr {[lindex $vco $at] + $delay}]
        incr at $ratio
    }
    lappend fb [expr {[lindex $vco $at] + $delay}]
    return [lockmeas::divider_ratios $vco $fb]
}

test ratios-short-delay {a delay well inside the period} -body {
    divider_case 100e-12
} -result {29 30 31 30}

test ratios-delay-near-period {a delay 1 ps short of the period, edges jittered by 2 ps} -body {
    divider_case [expr {1e-9 / 3 - 1e-12}]
} -result {29 30 31 30}

test delay-wraps {a delay 5 ps short of the period, edges jittered by 2 ps, stays near the period} -body {
    set period [expr {1e-9 / 3}]
    set vco {}
    for {set index 0} {$index < 200} {incr index} {
        lappend vco [expr {$index * $period + ($index % 2 ? 2e-12 : -2e-12)}]
    }
    set fb [lmap at {5 34 64 95 125} {expr {[lindex $vco $at] + $period - 5e-12}}]
    near [lockmeas::divider_delay $vco $fb] [expr {$period - 5e-12}] 3e-12
} -result 1

test ratios-too-few {one divider edge is an error} -body {
    lockmeas::divider_ratios {0 1e-9 2e-9 3e-9} {1e-9}
} -returnCodes error -match glob -result {*need at least 2*}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
