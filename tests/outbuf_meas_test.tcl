# ==============================================================================
# outbuf_meas_test.tcl           known-answer tests of the buffer measurements
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches outbuf_meas.tcl]
set cases [file join $here cases outbuf_meas]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
set period [expr {1.0 / 3.0e9}]

# Clock of the given duty cycle between low and high, with 20 ps linear edges
# and a spike of size kick (V) in the last 30 ps of every half period, away
# from the rail
proc clock_wave {duty low high kick {step 1e-12} {stop 4e-9}} {
    set period $::period
    set high_time [expr {$duty / 100.0 * $period}]
    set edge 20e-12
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {fmod($t, $period)}]
        if {$phase < $edge} {
            set v [expr {$low + ($high - $low) * $phase / $edge}]
        } elseif {$phase < $high_time} {
            set v $high
            if {$phase > $high_time - 30e-12} {
                set v [expr {$high + $kick}]
            }
        } elseif {$phase < $high_time + $edge} {
            set v [expr {$high - ($high - $low) * ($phase - $high_time) / $edge}]
        } else {
            set v $low
            if {$phase > $period - 30e-12} {
                set v [expr {$low - $kick}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc measure {duty low high kick} {
    lassign [clock_wave $duty $low $high $kick] times values
    lassign [outbuf_meas::crossings $times $values [expr {($low + $high) / 2.0}]] rising falling
    set result [outbuf_meas::duty $rising $falling 1e-9 6]
    lappend result {*}[outbuf_meas::settled_levels $times $values $rising $falling \
        1e-9 6 0.4 0.6]
    return $result
}

proc near {got expected tolerance} {
    foreach a $got b $expected {
        if {$a eq "" || $b eq "" || abs($a - $b) > $tolerance} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
test duty-40 {a 40 % clock reads 40 %, not 60 %} -body {
    near [lindex [measure 40 0.05 1.75 0] 0] 40.0 0.05
} -result 1

test duty-60 {a 60 % clock reads 60 %} -body {
    near [lindex [measure 60 0.05 1.75 0] 0] 60.0 0.05
} -result 1

test levels-kick {the kicks beyond the rails do not enter the settled levels} -body {
    near [lrange [measure 50 0.05 1.75 0.3] 1 2] {1.75 0.05} 1e-9
} -result 1

test levels-half {levels of half the size read half} -body {
    near [lrange [measure 50 0.025 0.875 0.3] 1 2] {0.875 0.025} 1e-9
} -result 1

test crossings-sign {a rising ramp gives one rising and no falling crossing} -body {
    lassign [outbuf_meas::crossings {0 1 2} {0 1 2} 0.5] rising falling
    list $rising $falling
} -result {0.5 {}}

test mean-ramp {mean of a ramp over part of the record} -body {
    near [outbuf_meas::mean {0 1 2 4} {0 1 2 4} 0.5 3.5] 2.0 1e-12
} -result 1

# ------------------------------------------------------------------------------
# worst of two sides, both orders
# ------------------------------------------------------------------------------
test worst-duty-order {the duty farther from 50 % is kept in either order} -body {
    list [outbuf_meas::worst_duty {47.0 54.0}] [outbuf_meas::worst_duty {54.0 47.0}] \
        [outbuf_meas::worst_duty {46.0 52.0}] [outbuf_meas::worst_duty {52.0 46.0}]
} -result {54.0 54.0 46.0 46.0}

test worst-swing-order {the smaller swing is kept in either order} -body {
    list [outbuf_meas::worst_swing {95.0 92.0}] [outbuf_meas::worst_swing {92.0 95.0}]
} -result {92.0 92.0}

# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------
test read-good {a wrdata table is read by column name} -body {
    set columns [outbuf_meas::read_columns [file join $cases good.txt] {time v(clk_p)}]
    dict get $columns v(clk_p)
} -result {0.0 0.9 1.8}

test read-missing-file {a missing file fails} -body {
    outbuf_meas::read_columns [file join $cases absent.txt] {time}
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a field that is not a number fails} -body {
    outbuf_meas::read_columns [file join $cases garbled.txt] {time v(clk_p)}
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a short row fails} -body {
    outbuf_meas::read_columns [file join $cases short_row.txt] {time v(clk_p)}
} -returnCodes error -match glob -result {*fields*}

test read-no-column {a missing column fails} -body {
    outbuf_meas::read_columns [file join $cases good.txt] {time v(clk_x)}
} -returnCodes error -match glob -result {*no column*}

test duty-flat {a flat output has no edges and fails} -body {
    outbuf_meas::duty {} {} 0 10
} -returnCodes error -match glob -result {*no rising edge*}

test duty-short {a record shorter than the periods asked for fails} -body {
    lassign [clock_wave 50 0 1.8 0] times values
    lassign [outbuf_meas::crossings $times $values 0.9] rising falling
    outbuf_meas::duty $rising $falling 1e-9 20
} -returnCodes error -match glob -result {*missing*}

test levels-outside {a window beyond the record fails} -body {
    outbuf_meas::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the record*}


# ------------------------------------------------------------------------------
# harmonics
# ------------------------------------------------------------------------------
proc tone {script {stop 2e-9} {step 0.5e-12}} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

test harmonics-known {dc, fundamental and a second harmonic with its phase} -body {
    lassign [tone {expr {1.0 + 0.7 * sin(2 * acos(-1) * 3e9 * $t)
        + 0.02 * sin(2 * 2 * acos(-1) * 3e9 * $t + 30 * acos(-1) / 180)}}] times values
    set terms [outbuf_meas::harmonics $times $values 3e9 [expr {1 / 3e9}] 3 2 500]
    near [concat {*}$terms] {1.0 0.7 0.0 0.02 30.0} 1e-3
} -result 1

test harmonics-sign {a fundamental of opposite sign reads 180 degrees} -body {
    lassign [tone {expr {-0.5 * sin(2 * acos(-1) * 3e9 * $t)}}] times values
    set terms [outbuf_meas::harmonics $times $values 3e9 0.0 3 1 500]
    list [near [lindex $terms 1 0] 0.5 1e-4] [near [expr {abs([lindex $terms 1 1])}] 180.0 1e-3]
} -result {1 1}

test harmonics-outside {periods beyond the record fail} -body {
    lassign [tone {expr {sin(2 * acos(-1) * 3e9 * $t)}}] times values
    outbuf_meas::harmonics $times $values 3e9 1e-9 10 2
} -returnCodes error -match glob -result {*outside the record*}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
