# ==============================================================================
# dev_run_test.tcl               known-answer tests of the runner measurements
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches dev_run.tcl]
source [file join $here .. benches mmd_dev_meas.tcl]
set cases [file join $here cases dev_run]

# ------------------------------------------------------------------------------
# synthetic divider record
# ------------------------------------------------------------------------------
# Input period 250 ps, one fb edge 600 ps after an input edge. The word
# launched 400 ps after fb rise j sets the cycle from fb rise j + 2, and
# extra lengthens the cycle that starts at fb rise extra_at by extra input
# cycles. Q1 rises 150 ps after every input edge, clk2 300 ps and mod1 100 ps
# ahead of each fb edge.
set input_period 250e-12
set step         10e-12
set words        {3 0 2 1 3 2 0 1 2 3}

proc fb_edges {words extra extra_at} {
    set edges {0}
    set cycle 0
    foreach length [list 17 17 {*}[lmap word $words {expr {16 + $word}}]] {
        if {$cycle == $extra_at} {
            incr length $extra
        }
        lappend edges [expr {[lindex $edges end] + $length}]
        incr cycle
    }
    # edges counted in input cycles from the input edge after 1 ns
    lmap count $edges {expr {1e-9 + 0.3 * $::input_period + $count * $::input_period + 600e-12}}
}

# 1.8 V for width after each edge, with a 20 ps rise
proc pulses {times edges width} {
    set values {}
    set index 0
    foreach t $times {
        while {$index + 1 < [llength $edges] && [lindex $edges $index+1] <= $t} {
            incr index
        }
        set age [expr {$t - [lindex $edges $index]}]
        if {$age < 0 || $age >= $width} {
            lappend values 0.0
        } elseif {$age < 20e-12} {
            lappend values [expr {1.8 * $age / 20e-12}]
        } else {
            lappend values 1.8
        }
    }
    return $values
}

proc record {extra extra_at} {
    set fb [fb_edges $::words $extra $extra_at]
    set stop [expr {[lindex $fb end] + 1e-9}]
    set times {}
    for {set k 0} {$k * $::step <= $stop} {incr k} {
        lappend times [expr {$k * $::step}]
    }
    set pi [expr {acos(-1)}]
    set input [lmap t $times {expr {sin(2 * $pi * ($t - 0.3 * $::input_period) / $::input_period)}}]
    set input_edges {}
    for {set t [expr {0.3 * $::input_period}]} {$t < $stop} {set t [expr {$t + $::input_period}]} {
        lappend input_edges [expr {$t + 150e-12}]
    }
    set q1 [lmap value [pulses $times $input_edges 100e-12] {expr {$value - 0.9}}]
    set clk2 [pulses $times [lmap edge $fb {expr {$edge - 300e-12}}] 150e-12]
    set mod1 [pulses $times [lmap edge $fb {expr {$edge - 100e-12}}] 150e-12]
    set fb_wave [pulses $times $fb 1e-9]

    # P bits: word j launched 400 ps after fb rise j, starting from 1
    set launches [list 0.0 {*}[lmap edge [lrange $fb 0 [llength $::words]-1] {expr {$edge + 400e-12}}]]
    set sequence [list 1 {*}$::words]
    set bits {}
    set index 0
    foreach t $times {
        while {$index + 1 < [llength $launches] && [lindex $launches $index+1] <= $t} {
            incr index
        }
        set word [lindex $sequence $index]
        lappend bits [lmap bit {8 4 2 1} {expr {$word & $bit ? 1.8 : 0.0}}]
    }

    set channel [file tempfile path mmd_dev.dat]
    puts $channel " time v(inp)-v(inn) v(fb) v(p3) v(p2) v(p1) v(p0) i(vdut) q1 clk2 q2 q3 mod1"
    foreach t $times a $input b $fb_wave p $bits q $q1 c $clk2 m $mod1 {
        puts $channel [format "%.6e %.6e %.6e %s %s %s %s -2.0e-03 %.6e %.6e 0 0 %.6e" \
            $t $a $b {*}$p $q $c $m]
    }
    close $channel
    return $path
}

proc near {got expected tolerance} {
    foreach a $got b $expected {
        if {abs($a - $b) > $tolerance} {
            return 0
        }
    }
    return 1
}

set good [mmd_dev_meas::count [mmd_dev_meas::read_table [record 0 -1]] 1.8]
set slipped [mmd_dev_meas::count [mmd_dev_meas::read_table [record 1 6]] 1.8]

# ------------------------------------------------------------------------------
# divider count
# ------------------------------------------------------------------------------
test count-good {every cycle of a right record counts right} -body {
    list [dict get $good wrong] [llength [dict get $good cycles]]
} -result {0 10}

test count-ratios {ratios follow the word launched two fb edges earlier} -body {
    lmap cycle [dict get $good cycles] {lindex $cycle 4}
} -result {19 16 18 17 19 18 16 17 18 19}

test count-slip {one extra input cycle is one wrong cycle, the right one} -body {
    list [dict get $slipped wrong] \
        [lmap cycle [dict get $slipped cycles] {expr {[lindex $cycle 3] == [lindex $cycle 4] ? [continue] : [lindex $cycle 0]}}]
} -result {1 6}

test count-launch {P changes 400 ps after the fb edge} -body {
    near [lindex [dict get $good cycles] 0 2] 400e-12 11e-12
} -result 1

# Every pulse crosses its threshold 10 ps into its 20 ps rise.
test count-delays {delays traced from the input edge to fb} -body {
    near [dict get $good delays] {610e-12 160e-12 150e-12 200e-12 100e-12} 1e-12
} -result 1

test count-current {drawn supply current is positive} -body {
    near [dict get $good current] 2.0e-3 1e-9
} -result 1

test count-few-edges {a record with too few fb edges fails} -body {
    mmd_dev_meas::count [dict create time {0 1 2} input {0 1 0} fb {0 0 0} \
        p3 {0 0 0} p2 {0 0 0} p1 {0 0 0} p0 {0 0 0} idd {0 0 0} \
        q1 {0 0 0} clk2 {0 0 0} q2 {0 0 0} q3 {0 0 0} mod1 {0 0 0}] 1.8
} -returnCodes error -match glob -result {*fb edges*}

# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------
test read-missing {a missing table fails} -body {
    mmd_dev_meas::read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a field that is not a number fails} -body {
    mmd_dev_meas::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a short row fails} -body {
    mmd_dev_meas::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*fields*}

# ------------------------------------------------------------------------------
# log values
# ------------------------------------------------------------------------------
test value-found {a printed value is read} -body {
    dev_run::value "x = 1\nvctrl_2us           =  9.012e-01\n" vctrl_2us
} -result 0.9012

test value-missing {a value that was not printed is empty} -body {
    dev_run::value "vctrl_avg = 0.9\n" vctrl_2us
} -result {}

test value-nan {a value printed as nan is empty} -body {
    dev_run::value "vctrl_2us = nan\n" vctrl_2us
} -result {}

test log-failed-measure {a log with a failed measure is not clean} -body {
    list [dev_run::log_clean "Error: measure  t_start  when(WHEN) : out of interval\n"] \
        [dev_run::log_clean " meas tran x when v(a)=5 rise=1 failed!\n"] \
        [dev_run::log_clean "vctrl_2us = 0.9\nNote: Simulation executed from .control section\n"]
} -result {0 0 1}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
