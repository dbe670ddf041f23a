# ----------------------------------------------------------------------------
# test_pumpmeas.tcl    Known-answer tests of the pump and window measurements
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches pumpmeas.tcl]
set cases [file join $here cases pumpmeas]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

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

# Time list and one signal, sampled every step from 0 to stop
proc sample {stop step script} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop * (1 + 1e-12)} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply [list t $script] $t]
    }
    return [list $times $values]
}

# Out-and-back sweep 0.55 to 0.30 V and back over 100 us, with a flag that
# turns on below on_level and off above off_level
proc sweep {on_level off_level} {
    lassign [sample 100e-6 10e-9 {
        expr {$t < 50e-6 ? 0.55 - 5e3 * $t : 0.30 + 5e3 * ($t - 50e-6)}
    }] times input
    set flag {}
    set state 0
    foreach value $input {
        if {$value < $on_level} {
            set state 1
        } elseif {$value > $off_level} {
            set state 0
        }
        lappend flag [expr {$state * 1.8}]
    }
    return [list $times $input $flag]
}

# Current stepping at 10 us from start to final with a settling time constant,
# and a trapezoidal ringing of +-ringing from point to point
proc step_record {start final tau ringing} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        set value [expr {$t < 10e-6 ? $start : $final + ($start - $final) * exp(-($t - 10e-6) / $tau)}]
        lappend times $t
        lappend values [expr {$value + ($k % 2 ? $ringing : -$ringing)}]
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Reading tables
# ----------------------------------------------------------------------------

test read-good {columns by name, in any case} -body {
    set table [pumpmeas::read_table [file join $cases good.txt] {time I(VAM_UP) v(vctrl)}]
    list [dict get $table I(VAM_UP)] [dict get $table v(vctrl)]
} -result {{2.0000000e-04 2.0100000e-04 2.0200000e-04} {9.0000000e-01 9.0100000e-01 9.0200000e-01}}

test read-missing-file {a missing table fails} -body {
    pumpmeas::read_table [file join $cases absent.txt] {time}
} -returnCodes error -match glob -result {cannot read *}

test read-missing-column {a missing column fails} -body {
    pumpmeas::read_table [file join $cases good.txt] {time i(vam_dn)}
} -returnCodes error -result "[file join $cases good.txt] has no column i(vam_dn)"

test read-garbled {a field that is not a number fails} -body {
    pumpmeas::read_table [file join $cases garbled.txt] {time v(vctrl)}
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test read-short-row {a row with a missing field fails} -body {
    pumpmeas::read_table [file join $cases short_row.txt] {time}
} -returnCodes error -match glob -result {*line 3: 2 fields, 3 expected}

# ----------------------------------------------------------------------------
# Crossings, slices and averages
# ----------------------------------------------------------------------------

test crossings-ramp {a rising and a falling crossing, interpolated} -body {
    set result [pumpmeas::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5]
    list [near [list [lindex $result 0] [lindex $result 2]] {1.5 2.5} 1e-12] \
        [lindex $result 1] [lindex $result 3]
} -result {1 rise fall}

test value-outside {a time outside the record fails} -body {
    pumpmeas::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -result {time 3 lies outside the record}

test slice-outside {a slice past the record fails} -body {
    pumpmeas::slice {0 1 2 3} 1 4 {0 1 2 3}
} -returnCodes error -result {record does not cover 1 to 4}

test average-ramp {the mean of a ramp is its middle} -body {
    lassign [sample 1e-6 1e-9 {expr {2.0 * $t / 1e-6}}] times values
    near [pumpmeas::average $times $values 0.2e-6 0.6e-6] 0.8 1e-9
} -result 1

test average-ringing {point-to-point ringing cancels} -body {
    lassign [step_record 1.0 1.0 1e-9 0.1] times values
    near [pumpmeas::average $times $values 5e-6 5.02e-6] 1.0 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Window thresholds
# ----------------------------------------------------------------------------

test thresholds-known {on at 0.39 V falling, off at 0.41 V rising} -body {
    lassign [sweep 0.39 0.41] times input flag
    set result [pumpmeas::flag_thresholds $times $input $flag 0.9]
    list [near [dict get $result asserted] 0.39 1e-4] [near [dict get $result deasserted] 0.41 1e-4]
} -result {1 1}

test thresholds-never {a flag that never switches fails} -body {
    lassign [sweep 0.2 0.21] times input flag
    pumpmeas::flag_thresholds $times $input $flag 0.9
} -returnCodes error -result {flag switched 0 times on and 0 times off, once each expected}

test thresholds-chatter {a flag that switches twice fails} -body {
    lassign [sweep 0.39 0.41] times input flag
    set flag [lreplace $flag 1000 1000 1.8]
    pumpmeas::flag_thresholds $times $input $flag 0.9
} -returnCodes error -result {flag switched 2 times on and 2 times off, once each expected}

test worst-both-orders {the larger distance wins in either order} -body {
    list [pumpmeas::worst_error {0.41 0.37} 0.4] [pumpmeas::worst_error {0.37 0.41} 0.4]
} -match glob -result {0.0300000000000000* 0.0300000000000000*}

test worst-garbled {a value that is not a number fails} -body {
    pumpmeas::worst_error {0.41 {}} 0.4
} -returnCodes error -result {'' is not a number}

test worst-empty {no values fail} -body {
    pumpmeas::worst_error {} 0.4
} -returnCodes error -result {no values}

# ----------------------------------------------------------------------------
# Currents after a code step
# ----------------------------------------------------------------------------

test step-known {3 % high up and 2 % low down, with ringing} -body {
    lassign [step_record 100e-6 206e-6 20e-9 2e-6] times up
    lassign [step_record 100e-6 196e-6 20e-9 2e-6] times down
    set result [pumpmeas::step_errors $times $up $down {10e-6 32} {32 {200e-6 200e-6}} 200e-9 20e-9]
    list [lrange $result 0 1] [near [lrange $result 2 3] {3.0 -2.0} 0.01]
} -result {{10e-6 32} 1}

test step-slow {a current still settling at 200 ns reads low} -body {
    lassign [step_record 100e-6 200e-6 200e-9 0] times up
    set result [pumpmeas::step_errors $times $up $up {10e-6 32} {32 {200e-6 200e-6}} 200e-9 20e-9]
    near [lindex $result 2] [expr {-50.0 * exp(-1.0)}] 0.2
} -result 1

test step-static-doubled {a static current twice the step current reads -50 %} -body {
    lassign [step_record 100e-6 200e-6 1e-9 0] times up
    set result [pumpmeas::step_errors $times $up $up {10e-6 32} {32 {400e-6 400e-6}} 200e-9 20e-9]
    near [lrange $result 2 3] {-50.0 -50.0} 1e-6
} -result 1

test step-both-orders {steps in either order give the same errors} -body {
    lassign [step_record 100e-6 202e-6 1e-9 0] times up
    lassign [step_record 100e-6 199e-6 1e-9 0] times down
    set static {32 {200e-6 200e-6}}
    set one [pumpmeas::step_errors $times $up $down {10e-6 32 12e-6 32} $static 200e-9 20e-9]
    set two [pumpmeas::step_errors $times $up $down {12e-6 32 10e-6 32} $static 200e-9 20e-9]
    list [near [lrange $one 2 3] {1.0 -0.5} 1e-6] [near [lrange $two 6 7] {1.0 -0.5} 1e-6]
} -result {1 1}

test step-missing-static {a code without a static run fails} -body {
    lassign [step_record 100e-6 200e-6 1e-9 0] times up
    pumpmeas::step_errors $times $up $up {10e-6 63} {32 {200e-6 200e-6}} 200e-9 20e-9
} -returnCodes error -result {no static up and down current at code 63}

test step-odd-steps {a step without its code fails} -body {
    pumpmeas::step_errors {0 1} {0 1} {0 1} {10e-6} {} 200e-9 20e-9
} -returnCodes error -result {steps must be time and code pairs}

test cpu-seconds {CPU time is a number that does not go back} -body {
    set first [pumpmeas::cpu_seconds]
    for {set k 0} {$k < 200000} {incr k} {}
    expr {[pumpmeas::cpu_seconds] >= $first && $first >= 0}
} -result 1

test log-error {the first error line of a log is returned} -body {
    pumpmeas::log_error "Circuit: pump\nWarning: redefinition\nError: unknown subckt\ndoc fatal error\n"
} -result {Error: unknown subckt}

test log-stopped {a step that became too small stops the run} -body {
    pumpmeas::log_error "tran started\ntimestep too small; time = 1e-9\n"
} -result {timestep too small; time = 1e-9}

test log-clean {a log without errors gives an empty string, and a word that only starts with error is no error} -body {
    pumpmeas::log_error "Circuit: pump\nerrors_allowed = 0\nngspice-45 done\n"
} -result {}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
