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
# sequencer parameters and band search
# ------------------------------------------------------------------------------
set rtl [file join $here .. rtl lilac_sequencer.sv]
set names {SEARCH_WINDOW CHECK_WINDOW GAIN_WINDOW TARGET_PPM BAND_RANGE_PPM TRIM_PRODUCT CODE_MIN CODE_MAX}

# Bands of an LC tank from 3.20 GHz (band 0) to 2.70 GHz (band 15)
proc lc_band {band args} {
    set a [expr {1.0 / (3.20e9 * 3.20e9)}]
    set b [expr {(1.0 / (2.70e9 * 2.70e9) - $a) / 15.0}]
    return [expr {1.0 / sqrt($a + $b * $band)}]
}

# The same bands moved by shift, counting the calls
proc shifted_band {shift band stage} {
    incr ::calls
    return [expr {[lc_band $band] + $shift}]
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

test error-known {3.000 GHz over 512 cycles at N = 30 is 294 counts of 256 above 130778} -body {
    format %.3f [spurmeas::count_error 3.0e9 512 30 1e8 130778]
} -result 294.000

test error-sign {a slower oscillator gives a negative error} -body {
    expr {[spurmeas::count_error 2.98e9 512 30 1e8 130778] < 0}
} -result 1

test error-garbled {a garbled frequency fails} -body {
    spurmeas::count_error 3.0x9 512 30 1e8 130778
} -returnCodes error -match glob -result {*not a number*}

# Target 2.99327 GHz between band 5 (3.0038) and band 6 (2.9687): the
# search keeps band 5 and the check finds band 6 further away.
test search-known {the LC bands give band 5, trials 8 4 6 5, then 5 and its neighbour 6} -body {
    set parameters [spurmeas::sequencer_parameters $rtl $names]
    set result [spurmeas::band_search lc_band $parameters 30 1e8]
    list [dict get $result band] [dict keys [dict get $result trials]]
} -result {5 {8 4 6 5}}

# 30 MHz slower moves the target between bands 4 (3.0102) and 5 (2.9738),
# and band 4 is nearer.
test search-shifted {the same bands 30 MHz slower give band 4} -body {
    set parameters [spurmeas::sequencer_parameters $rtl $names]
    dict get [spurmeas::band_search {shifted_band -30e6} $parameters 30 1e8] band
} -result 4

test search-calls {the search asks for at most six frequencies} -body {
    set ::calls 0
    set parameters [spurmeas::sequencer_parameters $rtl $names]
    spurmeas::band_search {shifted_band 0} $parameters 30 1e8
    expr {$::calls <= 6}
} -result 1

test search-fails {bands that all run 500 MHz fast fail calibration} -body {
    set parameters [spurmeas::sequencer_parameters $rtl $names]
    spurmeas::band_search {shifted_band 500e6} $parameters 30 1e8
} -returnCodes error -match glob -result {*band 15 misses the target*calibration fails*}

test search-top {bands that all run slow end at band 0 and fail} -body {
    set parameters [spurmeas::sequencer_parameters $rtl $names]
    spurmeas::band_search {shifted_band -400e6} $parameters 30 1e8
} -returnCodes error -match glob -result {*band 0 misses the target*}

test search-missing {a missing parameter fails} -body {
    spurmeas::band_search lc_band {SEARCH_WINDOW 128} 30 1e8
} -returnCodes error -match glob -result {*no CHECK_WINDOW*}

test lc-known {bands 0 and 15 of the LC law give band 7 within 1 kHz} -body {
    set known [dict create 0 [lc_band 0] 15 [lc_band 15]]
    near [spurmeas::lc_predict $known 7] [lc_band 7] 1e3
} -result 1

test lc-nearest {the two known bands nearest the band are taken} -body {
    set known [dict create 0 3.3e9 6 [lc_band 6] 8 [lc_band 8]]
    near [spurmeas::lc_predict $known 7] [lc_band 7] 1e3
} -result 1

test lc-one {one known band fails} -body {
    spurmeas::lc_predict [dict create 8 2.9e9] 7
} -returnCodes error -match glob -result {*needs two bands*}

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
# tuning curve
# ------------------------------------------------------------------------------
# f = 3.0 GHz + 150 MHz/V (v - 0.9) - 50 MHz/V^2 (v - 0.9)^2 through three
# unevenly spaced points
proc parabola {vtune} {
    set x [expr {$vtune - 0.9}]
    return [expr {3.0e9 + 150e6 * $x - 50e6 * $x * $x}]
}
set curve [lmap vtune {0.52 0.93 1.31} {list $vtune [parabola $vtune]}]

test curve-known {the parabola is recovered at 1.1 V with its gain of 130 MHz/V} -body {
    list [near [spurmeas::curve_frequency $curve 1.1] [parabola 1.1] 1.0] \
        [format %.1f [expr {[spurmeas::curve_gain $curve 1.1] / 1e6}]]
} -result {1 130.0}

test curve-lock {3.000 GHz lies at 0.900 V} -body {
    format %.4f [spurmeas::lock_point $curve 3.0e9 0.4 1.4]
} -result 0.9000

test curve-worst {the larger local gain is taken whichever lock point comes first} -body {
    set low  [spurmeas::curve_gain $curve [spurmeas::lock_point $curve 2.95e9 0.4 1.4]]
    set high [spurmeas::curve_gain $curve [spurmeas::lock_point $curve 3.05e9 0.4 1.4]]
    list [expr {$low > $high}] \
        [expr {[spurmeas::worst_gain $curve {2.95e9 3.05e9} 0.4 1.4] == $low}] \
        [expr {[spurmeas::worst_gain $curve {3.05e9 2.95e9} 0.4 1.4] == $low}]
} -result {1 1 1}

test curve-window {a lock point outside the window fails} -body {
    spurmeas::worst_gain $curve {2.90e9} 0.4 1.4
} -returnCodes error -match glob -result {*outside*}

test curve-falling {a curve that falls fails} -body {
    spurmeas::lock_point {{0.5 3.0e9} {0.9 2.9e9} {1.3 3.1e9}} 3.0e9 0.4 1.4
} -returnCodes error -match glob -result {*does not rise*}

test curve-short {a curve of two points fails} -body {
    spurmeas::lock_point {{0.5 2.9e9} {1.3 3.1e9}} 3.0e9 0.4 1.4
} -returnCodes error -match glob -result {*2 points, not 3*}

test curve-garbled {a garbled point fails} -body {
    spurmeas::lock_point {{0.5 2.9e9} {0.9 abc} {1.3 3.1e9}} 3.0e9 0.4 1.4
} -returnCodes error -match glob -result {*not a number*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
