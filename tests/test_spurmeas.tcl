# ==============================================================================
# test_spurmeas.tcl              known-answer tests of the spur measurement
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches spurmeas.tcl]
set cases [file join $here cases spurmeas]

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
test edges-known {three cycles of 10 ns from 3 ns} -body {
    lmap edge [spurmeas::edge_times 3e-9 10e-9 3] {format %.1f [expr {$edge * 1e9}]}
} -result {3.0 13.0 23.0}

test edges-none {no cycle gives no edge} -body {
    spurmeas::edge_times 3e-9 10e-9 0
} -result {}

test fb-pwl-known {an fb edge 50 ps early and one 20 ps late, 5 ns high} -body {
    spurmeas::fb_pwl 3e-9 10e-9 1.8 {-50e-12 20e-12}
} -result {0 0 2.95e-09 0 3.15e-09 1.8 7.95e-09 1.8 8.15e-09 0 1.302e-08 0 1.322e-08 1.8 1.802e-08 1.8 1.822e-08 0}

test fb-pwl-garbled {a garbled phase fails} -body {
    spurmeas::fb_pwl 3e-9 10e-9 1.8 {-50e-12 late}
} -returnCodes error -match glob -result {*}

test nearest-known {the edge nearest 12 ns of 3, 13 and 23 ns is 13 ns} -body {
    spurmeas::nearest_edge {3e-9 13e-9 23e-9} 12e-9
} -result 13e-9

test nearest-order {edges given in falling order give the same edge} -body {
    spurmeas::nearest_edge {23e-9 13e-9 3e-9} 12e-9
} -result 13e-9

test nearest-midpoint {a time past the midpoint picks the upper edge} -body {
    spurmeas::nearest_edge {3e-9 13e-9} 8.5e-9
} -result 13e-9

test nearest-empty {no edge gives an empty answer} -body {
    spurmeas::nearest_edge {} 12e-9
} -result {}

test nearest-garbled {a garbled edge fails} -body {
    spurmeas::nearest_edge {3e-9 edge} 12e-9
} -returnCodes error -match glob -result {*}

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

# ------------------------------------------------------------------------------
# oscillator windows
# ------------------------------------------------------------------------------
# 3 GHz from 1.6 ns on: crossings at 1.7, 2.0333 and 3.3667 ns, five periods
test window-known {crossings of a 3 GHz tank give 3.000 GHz over five periods} -body {
    format %.4f [expr {[spurmeas::window_frequency 1.6e-9 1.7e-9 2.03333e-9 3.36667e-9 3] / 1e9}]
} -result 3.0000

test window-swapped {a last crossing before the second fails} -body {
    spurmeas::window_frequency 1.6e-9 1.7e-9 2.03333e-9 1.9e-9 3
} -returnCodes error -match glob -result {*not measured*}

test window-early {a first crossing before the window fails, as a stale value would} -body {
    spurmeas::window_frequency 1.6e-9 -1 2.03333e-9 3.36667e-9 3
} -returnCodes error -match glob -result {*not measured*}

test window-short {two periods fail where three are needed} -body {
    spurmeas::window_frequency 1.6e-9 1.7e-9 2.03333e-9 2.36667e-9 3
} -returnCodes error -match glob -result {*2 whole periods*}

test window-garbled {a garbled crossing fails} -body {
    spurmeas::window_frequency 1.6e-9 1.7e-9 2.0e-9x 3.36667e-9 3
} -returnCodes error -match glob -result {*not a number*}

test log-cosh-before {cosh overflows before the initial solution pass} -body {
    spurmeas::oscillator_log_error "Error: 896997 out of range for cosh\nInitial Transient Solution\nt_a = 1e-9"
} -result {}

test log-cosh-after {a cosh overflow in the transient fails} -body {
    spurmeas::oscillator_log_error "Initial Transient Solution\nError: 860.966 out of range for cosh"
} -result {Error: 860.966 out of range for cosh}

test log-timestep {a time step too small fails} -body {
    spurmeas::oscillator_log_error "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small"
} -result {doAnalyses: TRAN:  Timestep too small}

# ------------------------------------------------------------------------------
# sequencer parameters and band choice
# ------------------------------------------------------------------------------
set rtl [file join $here .. rtl lilac_sequencer.sv]
set names {SEARCH_WINDOW CHECK_WINDOW GAIN_WINDOW TARGET_PPM BAND_RANGE_PPM TRIM_PRODUCT CODE_MIN CODE_MAX}

# Bands of an LC tank from 3.20 GHz (band 0) to 2.70 GHz (band 15), and
# the step of 1/f^2 a code against its value at a band
proc lc_band {band} {
    set a [expr {1.0 / (3.20e9 * 3.20e9)}]
    set b [expr {(1.0 / (2.70e9 * 2.70e9) - $a) / 15.0}]
    return [expr {1.0 / sqrt($a + $b * $band)}]
}

proc lc_step {band} {
    set a [expr {1.0 / (3.20e9 * 3.20e9)}]
    set b [expr {(1.0 / (2.70e9 * 2.70e9) - $a) / 15.0}]
    return [expr {$b / ($a + $b * $band)}]
}

test parameters-rtl {the sequencer's defaults are read from its RTL} -body {
    spurmeas::sequencer_parameters $rtl $names
} -result {SEARCH_WINDOW 128 CHECK_WINDOW 1024 GAIN_WINDOW 1024 TARGET_PPM 0 BAND_RANGE_PPM 10000 TRIM_PRODUCT 1311 CODE_MIN 8 CODE_MAX 63}

test parameters-missing {a parameter the RTL does not hold fails} -body {
    spurmeas::sequencer_parameters $rtl {SEARCH_WINDOW NO_SUCH_WINDOW}
} -returnCodes error -match glob -result {*NO_SUCH_WINDOW found 0 times*}

test parameters-garbled {a parameter that is not a whole number fails} -body {
    spurmeas::sequencer_parameters [file join $cases sequencer_garbled.sv] {CHECK_WINDOW}
} -returnCodes error -match glob -result {*not a whole number*}

test parameters-absent {an RTL file that is not there fails} -body {
    spurmeas::sequencer_parameters [file join $cases nothing.sv] {CHECK_WINDOW}
} -returnCodes error -match glob -result {*cannot read*}

# 128 * 256 less 2250 ppm of it, the ppm part floored as the RTL divides
test target-known {count targets of 128 and 512 cycles at 2250 ppm are 32695 and 130778} -body {
    list [spurmeas::count_target 128 2250] [spurmeas::count_target 512 2250]
} -result {32695 130778}

# 3.000 GHz lies between band 5 (3.0038 GHz) and band 6 (2.9687 GHz).
test predict-known {band 8 of the LC bands predicts band 5 for 3.000 GHz} -body {
    spurmeas::predict_band 8 [lc_band 8] 3.0e9 [lc_step 8]
} -result 5

test predict-sign {a target below band 8 gives a higher code, above it a lower one} -body {
    list [spurmeas::predict_band 8 [lc_band 8] [lc_band 11] [lc_step 8]] \
        [spurmeas::predict_band 8 [lc_band 8] [lc_band 2] [lc_step 8]]
} -result {11 2}

test predict-double {twice the step halves the distance in bands} -body {
    spurmeas::predict_band 8 [lc_band 8] 3.0e9 [expr {2 * [lc_step 8]}]
} -result 7

test predict-other {the law holds from another band with its own step} -body {
    spurmeas::predict_band 3 [lc_band 3] 2.80e9 [lc_step 3]
} -result 11

test predict-ends {targets beyond the bank end at band 0 and band 15} -body {
    list [spurmeas::predict_band 8 [lc_band 8] 3.5e9 [lc_step 8]] \
        [spurmeas::predict_band 8 [lc_band 8] 2.5e9 [lc_step 8]]
} -result {0 15}

test predict-garbled {a garbled frequency fails} -body {
    spurmeas::predict_band 8 2.9e9x 3.0e9 0.009
} -returnCodes error -match glob -result {*not a number*}

test predict-step {a step of zero fails} -body {
    spurmeas::predict_band 8 2.9e9 3.0e9 0
} -returnCodes error -match glob -result {*step: not positive*}

test predict-band {a band outside the bank fails} -body {
    spurmeas::predict_band 16 2.9e9 3.0e9 0.009
} -returnCodes error -match glob -result {*is not one of 0 to 15*}

# ------------------------------------------------------------------------------
# gain counts
# ------------------------------------------------------------------------------
# 2.95 and 3.07 GHz over 1024 cycles at N = 30: 1006.93 and 1047.89 counts
test counts-known {2.95 and 3.07 GHz read 40, 41 or 42} -body {
    spurmeas::gain_counts 2.95e9 3.07e9 1024 30 1e8
} -result {40 41 42}

test counts-order {swapped frequencies give negative counts, which the trim refuses} -body {
    set counts [spurmeas::gain_counts 3.07e9 2.95e9 1024 30 1e8]
    list $counts [catch {spurmeas::trim_code [lindex $counts 0]}]
} -result {{-42 -41 -40} 1}

test counts-whole {an exact whole count on both ends reads one value} -body {
    spurmeas::gain_counts 3.0e9 3.09375e9 1024 30 1e8
} -result 32

test counts-garbled {a garbled frequency fails} -body {
    spurmeas::gain_counts nan 3.07e9 1024 30 1e8
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# chord gain and lock point
# ------------------------------------------------------------------------------
set line [spurmeas::chord {0.5 2.94e9} {1.3 3.06e9}]

test chord-known {2.94 and 3.06 GHz at 0.5 and 1.3 V give 150 MHz/V} -body {
    format %.1f [expr {[lindex $line 0] / 1e6}]
} -result 150.0

test chord-order {the points in either order give the same line} -body {
    expr {[spurmeas::chord {1.3 3.06e9} {0.5 2.94e9}] eq $line}
} -result 1

test chord-frequency {the line gives 3.000 GHz at 0.9 V and 3.015 GHz at 1.0 V} -body {
    list [format %.4f [expr {[spurmeas::chord_frequency $line 0.9] / 1e9}]] \
        [format %.4f [expr {[spurmeas::chord_frequency $line 1.0] / 1e9}]]
} -result {3.0000 3.0150}

test chord-lock {3.030 GHz lies at 1.100 V, 2.985 GHz at 0.800 V} -body {
    list [format %.4f [spurmeas::chord_vtune $line 3.03e9 0.4 1.4]] \
        [format %.4f [spurmeas::chord_vtune $line 2.985e9 0.4 1.4]]
} -result {1.1000 0.8000}

test chord-window {a lock point outside the window fails} -body {
    spurmeas::chord_vtune $line 2.90e9 0.4 1.4
} -returnCodes error -match glob -result {*outside 0.40 to 1.40 V*}

test chord-garbled-vtune {a garbled control voltage fails} -body {
    spurmeas::chord_frequency $line 0.9V
} -returnCodes error -match glob -result {*not a number*}

test chord-garbled-target {a missing target fails} -body {
    spurmeas::chord_vtune $line {} 0.4 1.4
} -returnCodes error -match glob -result {*not a number*}

test chord-falling {a frequency that falls with vtune fails} -body {
    spurmeas::chord {0.5 3.06e9} {1.3 2.94e9}
} -returnCodes error -match glob -result {*does not rise*}

test chord-same {one control voltage twice fails} -body {
    spurmeas::chord {0.9 2.94e9} {0.9 3.06e9}
} -returnCodes error -match glob -result {*given twice*}

test chord-garbled {a nan frequency fails} -body {
    spurmeas::chord {0.5 nan} {1.3 3.06e9}
} -returnCodes error -match glob -result {*not a number*}

test chord-missing {a point without its frequency fails} -body {
    spurmeas::chord {0.5} {1.3 3.06e9}
} -returnCodes error -match glob -result {*is not a pair*}

# ------------------------------------------------------------------------------
# operating point of an earlier run
# ------------------------------------------------------------------------------
set solution [dict create vdda 1.8 xbias.vref 1.2309 xcp.dummy 0.9391 xlf.vzero 0.9391 \
    xlfo.tail 0.3 v_mid 0.901591 fb 7.6e-09 xcp.mirror 0.851089]

test held-known {instance nodes and listed nets are held, the rest left out} -body {
    spurmeas::held_nodes $solution {xbias xcp xlf} {v_mid} {xlf.vzero}
} -result ".ic v(xbias.vref)=1.2309 v(xcp.dummy)=0.9391 v(v_mid)=0.901591 v(xcp.mirror)=0.851089"

test held-lines {eleven nodes go five to a line} -body {
    set many [dict create]
    for {set index 1} {$index <= 11} {incr index} {
        dict set many xcp.n$index [expr {$index / 10.0}]
    }
    split [spurmeas::held_nodes $many {xcp} {} {}] \n
} -result [list ".ic v(xcp.n1)=0.1 v(xcp.n2)=0.2 v(xcp.n3)=0.3 v(xcp.n4)=0.4 v(xcp.n5)=0.5" \
    "+ v(xcp.n6)=0.6 v(xcp.n7)=0.7 v(xcp.n8)=0.8 v(xcp.n9)=0.9 v(xcp.n10)=1" "+ v(xcp.n11)=1.1"]

test held-missing {a listed net that the solution lacks fails} -body {
    spurmeas::held_nodes $solution {xbias} {v_mid v_hi} {}
} -returnCodes error -match glob -result {*no v_hi*}

test held-none {a solution without the instances or nets fails} -body {
    spurmeas::held_nodes $solution {xpfd} {} {}
} -returnCodes error -match glob -result {*none of*}

test held-garbled {a garbled node voltage fails} -body {
    spurmeas::held_nodes [dict create xcp.dummy 0.9 xcp.bias nan] {xcp} {} {}
} -returnCodes error -match glob -result {*not a number*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
