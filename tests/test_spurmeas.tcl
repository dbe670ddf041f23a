# ==============================================================================
# test_spurmeas.tcl              known-answer tests of the spur measurement
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches spurmeas.tcl]
set cases [file join $here cases spurmeas]
set logic [file join $here cases logic]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
set pi [expr {acos(-1)}]

proc near {got expected tolerance} {
    expr {abs($got - $expected) <= $tolerance}
}

# Step record from a list of {time step} changes, each a 1 fs ramp, to stop
proc step_record {changes stop} {
    set steps [dict create]
    foreach change $changes {
        lassign $change time step
        dict set steps $time [expr {([dict exists $steps $time] ? [dict get $steps $time] : 0.0) + $step}]
    }
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach time [lsort -real [dict keys $steps]] {
        lappend times $time [expr {$time + 1e-15}]
        lappend values $level
        set level [expr {$level + [dict get $steps $time]}]
        lappend values $level
    }
    lappend times $stop
    lappend values $level
    return [list $times $values]
}

# Pump current of a tristate detector in balance: up from the reference
# edge, dn from the later fb edge, both reset delay after fb, and a bleed
proc pump_record {up_current dn_current delay phase bleed cycles} {
    set period 10e-9
    set changes {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set edge [expr {1.5e-9 + $cycle * $period}]
        set reset [expr {$edge + $phase + $delay}]
        lappend changes [list $edge $up_current] [list $reset [expr {-$up_current}]] \
            [list [expr {$edge + $phase}] [expr {-$dn_current}]] [list $reset $dn_current]
    }
    lassign [step_record $changes [expr {$cycles * $period}]] times values
    set values [lmap value $values {expr {$value - $bleed}}]
    return [list $times $values]
}

# Fundamental of the same pulses as ideal rectangles, by hand
proc pulse_fundamental {up_current dn_current delay phase} {
    set period 10e-9
    set omega [expr {2 * $::pi / $period}]
    set pulses [list [list 1.5e-9 [expr {1.5e-9 + $phase + $delay}] $up_current] \
        [list [expr {1.5e-9 + $phase}] [expr {1.5e-9 + $phase + $delay}] [expr {-$dn_current}]]]
    set a 0.0
    set b 0.0
    foreach pulse $pulses {
        lassign $pulse t1 t2 level
        set a [expr {$a + $level * (sin($omega * $t2) - sin($omega * $t1)) / $omega}]
        set b [expr {$b + $level * (cos($omega * $t1) - cos($omega * $t2)) / $omega}]
    }
    return [expr {2.0 / $period * hypot($a, $b)}]
}

# ------------------------------------------------------------------------------
# Fourier component
# ------------------------------------------------------------------------------
test fourier-cosine {a cosine sampled unevenly gives its amplitude and phase} -body {
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 30e-9} {
        lappend times $t
        lappend values [expr {3e-6 * cos(2 * $pi * 1e8 * $t + 0.5)}]
        set t [expr {$t + ($k % 2 ? 7e-12 : 3e-12)}]
        incr k
    }
    lassign [spurmeas::fourier $times $values 1e8 0.0 20e-9] a b
    list [near $a [expr {3e-6 * cos(0.5)}] 1e-9] [near $b [expr {-3e-6 * sin(0.5)}] 1e-9]
} -result {1 1}

test fourier-sign {a pulse a quarter period in gives a positive sine part and a negative one reversed} -body {
    lassign [step_record {{2.4e-9 1e-4} {2.6e-9 -1e-4}} 10e-9] times values
    lassign [spurmeas::fourier $times $values 1e8 0.0 10e-9] a b
    set reversed [spurmeas::fourier $times [lmap value $values {expr {-$value}}] 1e8 0.0 10e-9]
    list [expr {$b > 3.9e-6}] [near $a 0.0 1e-8] [expr {[lindex $reversed 1] < -3.9e-6}]
} -result {1 1 1}

test fourier-dc {a constant current has no component at the reference} -body {
    near [spurmeas::amplitude [spurmeas::fourier {0 5e-9 20e-9 30e-9} {-1e-6 -1e-6 -1e-6 -1e-6} 1e8 2e-9 22e-9]] 0.0 1e-15
} -result 1

test fourier-fraction {a window of 2.5 cycles fails} -body {
    spurmeas::fourier {0 10e-9 30e-9} {0 1 0} 1e8 0 25e-9
} -returnCodes error -match glob -result {*not a whole number*}

test fourier-outside {a window past the record's end fails} -body {
    spurmeas::fourier {0 10e-9 20e-9} {0 1 0} 1e8 5e-9 25e-9
} -returnCodes error -match glob -result {*outside the record*}

test fourier-garbled {a garbled current fails} -body {
    spurmeas::fourier {0 10e-9 20e-9} {0 1x 0} 1e8 0 20e-9
} -returnCodes error -match glob -result {*not a number*}

test fourier-nan {a nan from a failed run fails} -body {
    spurmeas::fourier {0 10e-9 20e-9} {0 nan 0} 1e8 0 20e-9
} -returnCodes error -match glob -result {*not a number*}

test fourier-short {a record shorter than its times fails} -body {
    spurmeas::fourier {0 10e-9 20e-9} {0 1} 1e8 0 20e-9
} -returnCodes error -match glob -result {*3 times and 2 values*}

test fourier-empty {an empty record fails} -body {
    spurmeas::fourier {} {} 1e8 0 10e-9
} -returnCodes error -match glob -result {*fewer than two samples*}

test fourier-order {times that step back fail} -body {
    spurmeas::fourier {0 10e-9 5e-9 20e-9} {0 1 1 0} 1e8 0 10e-9
} -returnCodes error -match glob -result {*do not increase*}

# ------------------------------------------------------------------------------
# synthetic pump records
# ------------------------------------------------------------------------------
# Matched 200 uA pump, 230 ps reset delay and the 1 uA bleed: balance at
# fb 50 ps late, a 10 fC pulse a cycle, 2.0 uA at 100 MHz, and through
# 30 ohm at 150 MHz/V a spur of 20*log10(150e6*30*2e-6/2e8) = -86.94 dBc.
test record-matched {a matched pump at balance gives 2.0 uA and -86.94 dBc} -body {
    lassign [pump_record 200e-6 200e-6 230e-12 50e-12 1e-6 3] times values
    set charges [spurmeas::cycle_charges $times $values {1.5e-9 11.5e-9 21.5e-9} 1.5e-9 8.5e-9]
    set current [spurmeas::amplitude [spurmeas::fourier $times $values 1e8 0.0 30e-9]]
    set spur [spurmeas::spur_dbc 150e6 30 $current 1e8]
    list [lmap charge $charges {near $charge 0.0 1e-19}] [near $current 2.0e-6 0.005e-6] [near $spur -86.94 0.02]
} -result {{1 1 1} 1 1}

# Planted 10 % mismatch (dn 220 uA) and no bleed: balance 23 ps late, +4.6 fC
# up and -4.6 fC dn, 126.5 ps apart, so about 2*4.6 fC/10 ns*0.0795 = 73 nA.
test record-mismatch {a planted 10 % mismatch gives its computed spur} -body {
    lassign [pump_record 200e-6 220e-6 230e-12 23e-12 0.0 3] times values
    set charges [spurmeas::cycle_charges $times $values {1.5e-9 11.5e-9 21.5e-9} 1.5e-9 8.5e-9]
    set current [spurmeas::amplitude [spurmeas::fourier $times $values 1e8 0.0 30e-9]]
    set exact [pulse_fundamental 200e-6 220e-6 230e-12 23e-12]
    set spur [spurmeas::spur_dbc 150e6 30 $current 1e8]
    list [lmap charge $charges {near $charge 0.0 1e-19}] [near $current $exact 1e-12] \
        [near $current 73e-9 2e-9] [near $spur [expr {20 * log10(150e6 * 30 * $exact / 2e8)}] 0.01]
} -result {{1 1 1} 1 1 1}

# Twice the mismatch doubles the charges and moves them 138 ps apart, so
# 2*138/126.5 = 2.18 times the current.
test record-mismatch-larger {twice the mismatch gives 2.18 times the current} -body {
    lassign [pump_record 200e-6 220e-6 230e-12 23e-12 0.0 2] times values
    set small [spurmeas::amplitude [spurmeas::fourier $times $values 1e8 0.0 20e-9]]
    lassign [pump_record 200e-6 240e-6 230e-12 46e-12 0.0 2] times values
    set large [spurmeas::amplitude [spurmeas::fourier $times $values 1e8 0.0 20e-9]]
    near [expr {$large / $small}] 2.18 0.03
} -result 1

test record-charge {a cycle's charge is its pulse charge less the bleed} -body {
    lassign [pump_record 200e-6 200e-6 230e-12 100e-12 1e-6 2] times values
    set charges [spurmeas::cycle_charges $times $values {1.5e-9 11.5e-9} 1.5e-9 8.5e-9]
    lmap charge $charges {near $charge 10e-15 1e-19}
} -result {1 1}

# ------------------------------------------------------------------------------
# spur arithmetic
# ------------------------------------------------------------------------------
test spur-known {150 MHz/V, 30 ohm, 2 uA at 100 MHz give -86.94 dBc} -body {
    format %.2f [spurmeas::spur_dbc 150e6 30 2e-6 100e6]
} -result -86.94

test spur-double {twice the current is 6.02 dB higher} -body {
    format %.2f [expr {[spurmeas::spur_dbc 150e6 30 4e-6 100e6] - [spurmeas::spur_dbc 150e6 30 2e-6 100e6]}]
} -result 6.02

test spur-negative {a negative impedance fails} -body {
    spurmeas::spur_dbc 150e6 -30 2e-6 100e6
} -returnCodes error -match glob -result {*not positive*}

test spur-missing {a missing current fails} -body {
    spurmeas::spur_dbc 150e6 30 "" 100e6
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# balance search
# ------------------------------------------------------------------------------
test balance-known {charge of 0.2 fC/ps through zero at -46 ps gives -46 ps} -body {
    set phases {-90e-12 -45e-12 0 45e-12}
    set charges [lmap phase $phases {expr {0.2e-3 * ($phase + 46e-12)}}]
    format %.2f [expr {[spurmeas::balance $phases $charges] * 1e12}]
} -result -46.00

test balance-order {phases given in falling order give the same balance} -body {
    set phases {45e-12 0 -45e-12 -90e-12}
    set charges [lmap phase $phases {expr {0.2e-3 * ($phase + 46e-12)}}]
    format %.2f [expr {[spurmeas::balance $phases $charges] * 1e12}]
} -result -46.00

test balance-sign {charge that falls with a later fb fails} -body {
    set phases {-90e-12 -45e-12 0 45e-12}
    spurmeas::balance $phases [lmap phase $phases {expr {-0.2e-3 * ($phase + 46e-12)}}]
} -returnCodes error -match glob -result {*charge falls*}

test balance-none {charges of one sign fail} -body {
    spurmeas::balance {-45e-12 0 45e-12} {1e-15 10e-15 19e-15}
} -returnCodes error -match glob -result {*no zero crossing*}

test balance-garbled {a garbled charge fails} -body {
    spurmeas::balance {-45e-12 0 45e-12} {-1e-15 oops 19e-15}
} -returnCodes error -match glob -result {*not a number*}

test balance-short {a phase without a charge fails} -body {
    spurmeas::balance {-45e-12 0 45e-12} {-1e-15 1e-15}
} -returnCodes error -match glob -result {*each with a charge*}

# ------------------------------------------------------------------------------
# calibration arithmetic
# ------------------------------------------------------------------------------
# The logic bench's sequencer set codes 33, 34 and 32 for gain counts 40, 39
# and 41.
test trim-known {gain counts 40, 39 and 41 give codes 33, 34 and 32} -body {
    lmap gain {40 39 41} {spurmeas::trim_code $gain}
} -result {33 34 32}

test trim-rounding {codes round 1311 over the gain count to nearest} -body {
    lmap gain {21 26 82 160} {spurmeas::trim_code $gain}
} -result {62 50 16 8}

test trim-low {a gain count of 12 needs code 109 and fails} -body {
    spurmeas::trim_code 12
} -returnCodes error -match glob -result {*above 63*}

test trim-high {a gain count of 204 is outside the range and fails} -body {
    spurmeas::trim_code 204
} -returnCodes error -match glob -result {*outside the trim's range*}

test trim-zero {a gain count of 0 fails} -body {
    spurmeas::trim_code 0
} -returnCodes error -match glob -result {*outside the trim's range*}

test trim-garbled {a gain count that is not whole fails} -body {
    spurmeas::trim_code 40.6
} -returnCodes error -match glob -result {*not a whole number*}

test bands-pick {the bands nearest 2.99325 GHz at 0.9 V are 6, 4 and 8} -body {
    lmap corner {tt slow fast} {
        spurmeas::band [spurmeas::read_bands [file join $logic vco_$corner.txt]] 2.99325e9
    }
} -result {6 4 8}

test bands-gain {gain counts of the chosen bands are 40.6, 38.5 and 40.3} -body {
    lmap corner {tt slow fast} band {6 4 8} {
        set table [spurmeas::read_bands [file join $logic vco_$corner.txt]]
        format %.1f [spurmeas::gain_count [dict get $table band $band] 30 1e8 1024]
    }
} -result {40.6 38.5 40.3}

test bands-lock {band 6 at tt holds 3.000 GHz at 0.920 V} -body {
    set table [spurmeas::read_bands [file join $logic vco_tt.txt]]
    format %.3f [spurmeas::lock_point [dict get $table band 6] 3.0e9]
} -result 0.920

test bands-worst {the larger local gain is taken whichever lock point comes first} -body {
    set row {2.90e9 3.00e9 3.20e9}
    set low  [spurmeas::local_gain $row [spurmeas::lock_point $row 2.95e9]]
    set high [spurmeas::local_gain $row [spurmeas::lock_point $row 3.05e9]]
    list [expr {$high > $low}] \
        [expr {[spurmeas::worst_gain $row {2.95e9 3.05e9} 0.4 1.4] == $high}] \
        [expr {[spurmeas::worst_gain $row {3.05e9 2.95e9} 0.4 1.4] == $high}]
} -result {1 1 1}

test bands-window {a lock point outside the window fails} -body {
    spurmeas::worst_gain {2.90e9 3.00e9 3.20e9} {2.895e9} 0.4 1.4
} -returnCodes error -match glob -result {*outside 0.40 to 1.40 V*}

test bands-garbled {a garbled band table fails} -body {
    spurmeas::read_bands [file join $cases bands_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test bands-missing {a band table without band 15 fails} -body {
    spurmeas::read_bands [file join $cases bands_missing.txt]
} -returnCodes error -match glob -result {*all 16 bands*}

test bands-no-vdd {a band table without vdd fails} -body {
    spurmeas::read_bands [file join $cases bands_no_vdd.txt]
} -returnCodes error -match glob -result {*needs vdd*}

test bands-absent {a band table that is not there fails} -body {
    spurmeas::read_bands [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*cannot read*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
