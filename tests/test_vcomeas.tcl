# ==============================================================================
# test_vcomeas.tcl               known-answer tests of the oscillator measurements
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches vcomeas.tcl]
set cases [file join $here cases vcomeas]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
set pi [expr {acos(-1)}]

# Differential tank voltage sampled every step, its frequency sweeping
# linearly from frequency to frequency * (1 + chirp) over the record
proc tank {frequency {chirp 0.0} {stop 4e-9} {step 3e-12} {amplitude 1.4}} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {2 * $::pi * $frequency * ($t + $chirp * $t * $t / (2 * $stop))}]
        lappend times $t
        lappend values [expr {$amplitude * sin($phase)}]
    }
    return [list $times $values]
}

proc near {got expected tolerance} {
    expr {abs($got - $expected) <= $tolerance}
}

# Sixteen bands on the LC law, code 0 the highest, each rising by gain Hz/V
# over 0.4 to 1.4 V
proc lc_bands {top bottom gain} {
    set bands [dict create]
    set a [expr {1.0 / ($top * $top)}]
    set b [expr {(1.0 / ($bottom * $bottom) - $a) / 15.0}]
    for {set code 0} {$code < 16} {incr code} {
        set middle [expr {1.0 / sqrt($a + $b * $code)}]
        dict set bands $code [list [expr {$middle - 0.5 * $gain}] [expr {$middle + 0.5 * $gain}]]
    }
    return $bands
}

# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------
test read-good {a table reads into its columns} -body {
    vcomeas::read_columns [file join $cases good.txt] {time vd}
} -result {time {0.0 1e-10 2e-10 3e-10} vd {-0.5 0.5 -0.5 0.5}}

test read-missing {a missing file fails} -body {
    vcomeas::read_columns [file join $cases none.txt] {time vd}
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {nan in a column fails} -body {
    vcomeas::read_columns [file join $cases garbled.txt] {time vd}
} -returnCodes error -match glob -result {*not a number*}

test read-short {a row with a missing field fails} -body {
    vcomeas::read_columns [file join $cases short_row.txt] {time vd}
} -returnCodes error -match glob -result {*fields, header has*}

test read-backwards {time that goes back fails} -body {
    vcomeas::read_columns [file join $cases backwards.txt] {time vd}
} -returnCodes error -match glob -result {*does not increase*}

test read-column {a column that is not in the table fails} -body {
    vcomeas::read_columns [file join $cases good.txt] {time v(outp)}
} -returnCodes error -match glob -result {*no column*}

# ------------------------------------------------------------------------------
# frequency
# ------------------------------------------------------------------------------
test crossings-rising {rising crossings only, at their interpolated times} -body {
    # up through zero at 0.25 and 2.25, down at 1.25
    set times  {0 0.5 1 1.5 2 2.5}
    set values {-1 1 1 -1 -1 1}
    vcomeas::rising_crossings $times $values 0.0
} -result {0.25 2.25}

test frequency-3ghz {a 3.000 GHz tank reads 3.000 GHz} -body {
    lassign [tank 3.0e9] times values
    near [dict get [vcomeas::frequency $times $values 1e-9 6 300] frequency] 3.0e9 3e3
} -result 1

test frequency-half {a 1.5 GHz tank reads 1.5 GHz, not 3 GHz} -body {
    lassign [tank 1.5e9 0.0 8e-9] times values
    near [dict get [vcomeas::frequency $times $values 1e-9 6 300] frequency] 1.5e9 2e3
} -result 1

test frequency-cycles {the count of whole periods after the start} -body {
    lassign [tank 3.0e9] times values
    dict get [vcomeas::frequency $times $values 1e-9 6 300] cycles
} -result 8

test frequency-few {too few periods after the start fail} -body {
    lassign [tank 3.0e9] times values
    vcomeas::frequency $times $values 3e-9 6 300
} -returnCodes error -match glob -result {*whole periods*need 6}

test frequency-chirp {a record still sweeping by 2000 ppm fails} -body {
    lassign [tank 3.0e9 2e-3] times values
    vcomeas::frequency $times $values 1e-9 6 300
} -returnCodes error -match glob -result {*late half runs +*}

test frequency-chirp-down {a sweep downward reads a negative drift} -body {
    lassign [tank 3.0e9 -2e-4] times values
    expr {[dict get [vcomeas::frequency $times $values 1e-9 6 300] drift_ppm] < -50}
} -result 1

test frequency-swing {the swing of each half} -body {
    lassign [tank 3.0e9 0.0 4e-9 1e-12 0.7] times values
    set swings [dict get [vcomeas::frequency $times $values 1e-9 6 300] swings]
    list [near [lindex $swings 0] 1.4 1e-3] [near [lindex $swings 1] 1.4 1e-3]
} -result {1 1}

# ------------------------------------------------------------------------------
# settling and common mode
# ------------------------------------------------------------------------------
test period-3ghz {a 3.000 GHz tank has a 333.33 ps period in a window} -body {
    lassign [tank 3.0e9] times values
    near [vcomeas::period_between $times $values 1e-9 3e-9] 333.333e-12 0.01e-12
} -result 1

test period-half {a 1.5 GHz tank reads 666.67 ps, not 333.33 ps} -body {
    lassign [tank 1.5e9 0.0 8e-9] times values
    near [vcomeas::period_between $times $values 1e-9 7e-9] 666.667e-12 0.02e-12
} -result 1

test period-outside {a window past the end of the record fails} -body {
    lassign [tank 3.0e9] times values
    vcomeas::period_between $times $values 3e-9 5e-9
} -returnCodes error -match glob -result {*not inside the record*}

test period-few {a window with a single period fails} -body {
    lassign [tank 3.0e9] times values
    vcomeas::period_between $times $values 1e-9 1.5e-9
} -returnCodes error -match glob -result {*need 3}

# A sweep of 1000 ppm over 6 ns moves the period by about 650 ppm from the
# window centred near 1.3 ns to the one centred near 5.2 ns.
test settling-up {a tank that speeds up reads a shrinking period} -body {
    lassign [tank 3.0e9 1e-3 6e-9] times values
    near [vcomeas::settling_ppm $times $values {0.5e-9 2e-9} {4.5e-9 5.99e-9}] -650 60
} -result 1

test settling-down {a tank that slows down reads a growing period} -body {
    lassign [tank 3.0e9 -1e-3 6e-9] times values
    near [vcomeas::settling_ppm $times $values {0.5e-9 2e-9} {4.5e-9 5.99e-9}] 650 60
} -result 1

test settling-steady {a steady tank reads within 20 ppm of zero} -body {
    lassign [tank 3.0e9 0.0 6e-9] times values
    near [vcomeas::settling_ppm $times $values {0.5e-9 2e-9} {4.5e-9 5.99e-9}] 0 20
} -result 1

test settling-order {windows given late first fail} -body {
    lassign [tank 3.0e9 1e-3 6e-9] times values
    vcomeas::settling_ppm $times $values {4.5e-9 5.99e-9} {0.5e-9 2e-9}
} -returnCodes error -match glob -result {*starts before*}

test settling-garbled {a window that is not a pair fails} -body {
    lassign [tank 3.0e9] times values
    vcomeas::settling_ppm $times $values {0.5e-9} {3e-9 3.9e-9}
} -returnCodes error -match glob -result {*not a {from to} pair*}

test mean-ramp {a ramp from 0 to 1 V over 1 s averages 0.4 V from 0.2 to 0.6 s} -body {
    near [vcomeas::mean_between {0 0.5 1} {0 0.5 1} 0.2 0.6] 0.4 1e-12
} -result 1

test mean-sine {a tank swinging about 1.02 V averages 1.02 V over whole periods} -body {
    lassign [tank 3.0e9] times values
    set values [lmap value $values {expr {$value + 1.02}}]
    near [vcomeas::mean_between $times $values 1e-9 3e-9] 1.02 1e-3
} -result 1

test mean-outside {a window before the record fails} -body {
    vcomeas::mean_between {0 0.5 1} {0 0.5 1} -0.2 0.6
} -returnCodes error -match glob -result {*not inside the record*}

test mean-empty {an empty record fails} -body {
    vcomeas::mean_between {} {} 0 1
} -returnCodes error -match glob -result {*two equal lists*}

# ------------------------------------------------------------------------------
# bias reference
# ------------------------------------------------------------------------------
set deck_log "VCOREF 3 1.23078\nVCOPOINT 3\nVCOREF 13 0.0012\nVCOREF seed27 1.3\n"

test reference-known {the reference of point 3 reads 1.23078 V} -body {
    vcomeas::start_reference $deck_log 3 1.1 1.4
} -result 1.23078

test reference-other {point 13's dead reference is not taken for point 3's, and fails} -body {
    vcomeas::start_reference $deck_log 13 1.1 1.4
} -returnCodes error -match glob -result {*0.001 V, outside*}

test reference-seed {a seed deck's reference reads by its name} -body {
    vcomeas::start_reference $deck_log seed27 1.1 1.4
} -result 1.3

test reference-missing {a point without a reference fails} -body {
    vcomeas::start_reference $deck_log 4 1.1 1.4
} -returnCodes error -match glob -result {*no bias reference*}

test reference-garbled {an unevaluated reference fails} -body {
    vcomeas::start_reference "VCOREF 5 \$&vref_start\n" 5 1.1 1.4
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# band overlap
# ------------------------------------------------------------------------------
test overlap-known {bands 32 MHz apart and 100 MHz wide overlap by 68 MHz} -body {
    set bands [dict create]
    for {set code 0} {$code < 16} {incr code} {
        set bottom [expr {3.2e9 - 32e6 * $code}]
        dict set bands $code [list $bottom [expr {$bottom + 100e6}]]
    }
    lassign [vcomeas::least_overlap $bands 2.90e9 3.05e9] overlap
    near $overlap 68e6 1
} -result 1

# Bands 4 and 5 overlap by 10 MHz, bands 7 and 8 by 30 MHz, all others by
# 68 MHz; the two are swapped for the second order.
proc uneven {first second} {
    set bands [dict create]
    set bottom 3.2e9
    for {set code 0} {$code < 16} {incr code} {
        set overlap [expr {$code == 5 ? $first : $code == 8 ? $second : 68e6}]
        set top [expr {$code == 0 ? $bottom + 100e6 : $previous + $overlap}]
        dict set bands $code [list [expr {$top - 100e6}] $top]
        set previous [expr {$top - 100e6}]
    }
    return $bands
}

test overlap-order-1 {the smaller of two overlaps, found first} -body {
    set least [vcomeas::least_overlap [uneven 10e6 30e6] 2.5e9 3.3e9]
    list [near [lindex $least 0] 10e6 1] {*}[lrange $least 1 2]
} -result {1 4 5}

test overlap-order-2 {the smaller of two overlaps, found second} -body {
    set least [vcomeas::least_overlap [uneven 30e6 10e6] 2.5e9 3.3e9]
    list [near [lindex $least 0] 10e6 1] {*}[lrange $least 1 2]
} -result {1 7 8}

test overlap-gap {a gap reads as a negative overlap} -body {
    set bands [uneven -20e6 30e6]
    near [lindex [vcomeas::least_overlap $bands 2.5e9 3.3e9] 0] -20e6 1
} -result 1

test overlap-outside {a narrow pair outside the range is left out} -body {
    # bands 4 and 5 sit near 3.1 GHz, above a range of 2.70 to 2.95 GHz
    set least [vcomeas::least_overlap [uneven 10e6 30e6] 2.70e9 2.95e9]
    lrange $least 1 2
} -result {7 8}

test overlap-edge {a gap at the range's edge counts, though one band stays below it} -body {
    # band 2 starts at 2.90 GHz, band 3 ends at 2.88 GHz
    set bands [dict create]
    for {set code 0} {$code < 16} {incr code} {
        set bottom [expr {3.0e9 - 50e6 * $code}]
        dict set bands $code [list $bottom [expr {$bottom + 60e6}]]
    }
    dict set bands 3 {2.80e9 2.88e9}
    set least [vcomeas::least_overlap $bands 2.90e9 3.05e9]
    list [near [lindex $least 0] -20e6 1] {*}[lrange $least 1 2]
} -result {1 2 3}

test overlap-missing {a missing band fails} -body {
    set bands [uneven 10e6 30e6]
    dict unset bands 9
    vcomeas::least_overlap $bands 2.5e9 3.3e9
} -returnCodes error -match glob -result {*no band 9*}

test overlap-garbled {a band with a garbled frequency fails} -body {
    set bands [uneven 10e6 30e6]
    dict set bands 3 {2.9e9 nan}
    vcomeas::least_overlap $bands 2.5e9 3.3e9
} -returnCodes error -match glob -result {*not a number*}

test overlap-none {no band in the range fails} -body {
    vcomeas::least_overlap [uneven 10e6 30e6] 4.0e9 4.1e9
} -returnCodes error -match glob -result {*no band reaches*}

# ------------------------------------------------------------------------------
# band search
# ------------------------------------------------------------------------------
# Search frequencies at the forced vctrl: 3.20 GHz at code 0 down by
# step Hz a code
proc ladder {step {top 3.2e9}} {
    set frequencies [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set frequencies $code [expr {$top - $step * $code}]
    }
    return $frequencies
}

# The search as the sequencer had it before the band plan, aiming at the
# centre of the spread with 512-cycle checks
set centred {check_window 512 target_ppm 2250}

test search-nearest {the band nearest 2.99325 GHz is picked} -body {
    # code 6 at 3.008 GHz and code 7 at 2.976 GHz: 6 is nearer
    dict get [vcomeas::band_search [ladder 32e6] $centred] band
} -result 6

test search-other-side {the nearer band below the target is picked} -body {
    # code 6 at 3.020 GHz and code 7 at 2.990 GHz: 7 is nearer
    dict get [vcomeas::band_search [ladder 30e6 3.2e9] $centred] band
} -result 7

test search-path {the binary steps visit 8, 4, 6 and 7, then check 6 and 7} -body {
    dict get [vcomeas::band_search [ladder 32e6] $centred] visited
} -result {8 4 6 7 6 7}

test search-target {a target a quarter of the spread below 3 GHz picks the upper band} -body {
    # code 7 at 2.9990 GHz and code 8 at 2.9908 GHz: against 2.99663 GHz
    # code 7 is nearer, against 2.99325 GHz code 8 is
    set frequencies [ladder 8.2e6 3.0564e9]
    list [dict get [vcomeas::band_search $frequencies {target_ppm 1125}] band] \
        [dict get [vcomeas::band_search $frequencies {target_ppm 2250}] band]
} -result {7 8}

test search-walk {whole counts read high land the binary steps low, and the long counts walk up} -body {
    # 12 MHz steps from 3.098 GHz. Counts read up to 0.99 high keep code 10
    # (2.978 GHz) in the 128-cycle steps. The long counts walk to 9
    # (2.990 GHz, 1021 counts) and to 8 (3.002 GHz, 1025), which reads
    # farther from the target of 1022.85, so 9 is kept.
    vcomeas::band_search [ladder 12e6 3.098e9] {target_ppm 1125 phase 0.99}
} -result {band 9 visited {8 12 10 11 10 9 8}}

test search-walk-exact {with expected counts the same ladder needs one neighbour} -body {
    vcomeas::band_search [ladder 12e6 3.098e9] {target_ppm 1125}
} -result {band 8 visited {8 12 10 9 8 9}}

test search-missing {a visited band that is missing is asked for} -body {
    set frequencies [ladder 32e6]
    dict unset frequencies 4
    vcomeas::band_search $frequencies $centred
} -result {need 4}

test search-none {no band within 10000 ppm gives no band} -body {
    dict get [vcomeas::band_search [ladder 1e6 2.5e9]] band
} -result {}

test search-factor {a tank read at twice its frequency finds no band} -body {
    set frequencies [dict map {code frequency} [ladder 32e6] {expr {$frequency * 2}}]
    dict get [vcomeas::band_search $frequencies] band
} -result {}

test search-unknown {an unknown search parameter fails} -body {
    vcomeas::band_search [ladder 32e6] {check_windows 1024}
} -returnCodes error -match glob -result {*unknown parameter check_windows*}

test search-threshold {a binary step keeps its bit above 2.99332 GHz, the RTL's rounded target} -body {
    near [vcomeas::search_threshold $centred] 2.993317e9 1e3
} -result 1

test search-check-target {the long counts aim at 2.996635 GHz with 1024 cycles} -body {
    near [vcomeas::check_target {check_window 1024 target_ppm 1125}] 2.996635e9 1e3
} -result 1

# ------------------------------------------------------------------------------
# sequencer parameters and the lock bound
# ------------------------------------------------------------------------------
test parameters-rtl {the defaults are read from the RTL's parameter list} -body {
    vcomeas::sequencer_parameters [file join $cases sequencer_good.sv]
} -result {search_window 128 check_window 1024 target_ppm 0 range_ppm 10000}

test parameters-missing {a parameter that is not in the RTL fails} -body {
    vcomeas::sequencer_parameters [file join $cases sequencer_missing.sv]
} -returnCodes error -match glob -result {*TARGET_PPM not found once*}

test parameters-twice {a parameter given twice fails} -body {
    vcomeas::sequencer_parameters [file join $cases sequencer_twice.sv]
} -returnCodes error -match glob -result {*CHECK_WINDOW not found once*}

test parameters-no-file {a missing RTL file fails} -body {
    vcomeas::sequencer_parameters [file join $cases none.sv]
} -returnCodes error -match glob -result {*cannot read*}

test bound-known {a 16 MHz step and 1024-cycle counts leave 8 MHz plus 2.93 MHz} -body {
    near [vcomeas::lock_bound {16e6} {check_window 1024}] 10.9297e6 1e2
} -result 1

test bound-window {512-cycle counts leave twice the count's share} -body {
    near [vcomeas::lock_bound {16e6} {check_window 512}] 13.8594e6 1e2
} -result 1

test bound-larger-1 {the larger step counts, given first} -body {
    near [vcomeas::lock_bound {20e6 16e6}] 12.9297e6 1e2
} -result 1

test bound-larger-2 {the larger step counts, given second} -body {
    near [vcomeas::lock_bound {16e6 20e6}] 12.9297e6 1e2
} -result 1

test bound-sign {a step that rises with the code fails} -body {
    vcomeas::lock_bound {16e6 -16e6}
} -returnCodes error -match glob -result {*does not fall*}

test bound-empty {no step fails} -body {
    vcomeas::lock_bound {}
} -returnCodes error -match glob -result {*no band step*}

# ------------------------------------------------------------------------------
# tuning curve and window margin
# ------------------------------------------------------------------------------
set line {{0.4 2.94e9} {0.9 3.015e9} {1.4 3.09e9}}

test vtune-inside {3.000 GHz on a 150 MHz/V line is held at 0.8 V} -body {
    lassign [vcomeas::vtune_at $line 3.0e9] vtune extrapolated
    list [near $vtune 0.8 1e-9] $extrapolated
} -result {1 0}

test vtune-order {the points may come in any order} -body {
    lassign [vcomeas::vtune_at [lreverse $line] 3.0e9] vtune
    near $vtune 0.8 1e-9
} -result 1

test vtune-below {a target below the curve is extrapolated below 0.4 V} -body {
    lassign [vcomeas::vtune_at $line 2.9265e9] vtune extrapolated
    list [near $vtune 0.31 1e-9] $extrapolated
} -result {1 1}

test vtune-falling {a falling curve fails} -body {
    vcomeas::vtune_at {{0.4 3.0e9} {0.9 2.95e9}} 2.98e9
} -returnCodes error -match glob -result {*does not rise*}

test vtune-one {a single point fails} -body {
    vcomeas::vtune_at {{0.4 3.0e9}} 2.98e9
} -returnCodes error -match glob -result {*need two points*}

test margin-low {the lower edge is nearer} -body {
    near [vcomeas::window_margin {0.45 1.2} 0.4 1.31] 0.05 1e-12
} -result 1

test margin-high {the upper edge is nearer, given in either order} -body {
    list [near [vcomeas::window_margin {0.6 1.29} 0.4 1.31] 0.02 1e-12] \
        [near [vcomeas::window_margin {1.29 0.6} 0.4 1.31] 0.02 1e-12]
} -result {1 1}

test margin-outside {a voltage outside the window gives a negative margin} -body {
    near [vcomeas::window_margin {0.9 0.35} 0.4 1.31] -0.05 1e-12
} -result 1

test margin-empty {no voltage fails} -body {
    vcomeas::window_margin {} 0.4 1.31
} -returnCodes error -match glob -result {*no voltages*}

# ------------------------------------------------------------------------------
# deck log by point
# ------------------------------------------------------------------------------
set channel [open [file join $cases points_log.txt] r]
set points_log [read $channel]
close $channel

test points-known {two points and the lines ahead of them, each in its own part} -body {
    set parts [vcomeas::point_logs $points_log]
    list [dict keys $parts] [llength [split [string trim [dict get $parts ""]] \n]] \
        [vcomeas::start_reference [dict get $parts 1] 1 1.1 1.4] \
        [regexp {cosh} [dict get $parts 31]] [regexp {cosh} [dict get $parts 1]]
} -result {{{} 31 1} 2 1.23087 0 1}

test points-other {a point's reference is not found in another point's part} -body {
    vcomeas::start_reference [dict get [vcomeas::point_logs $points_log] 31] 1 1.1 1.4
} -returnCodes error -match glob -result {*no bias reference*}

test points-twice {a point that begins twice fails} -body {
    vcomeas::point_logs "$points_log\nVCOBEGIN 31\n"
} -returnCodes error -match glob -result {*31 begins twice*}

test points-none {a log without points fails} -body {
    vcomeas::point_logs "Circuit: * vco_osc.sp\nngspice-45 done\n"
} -returnCodes error -match glob -result {*no point begins*}

test points-garbled {a begin line without its index fails} -body {
    vcomeas::point_logs "VCOBEGIN\nVCOREF 1 1.2\n"
} -returnCodes error -match glob -result {*unreadable line*}

test log-clean {cosh overflows in rejected steps pass} -body {
    vcomeas::log_error [dict get [vcomeas::point_logs $points_log] 1] 3e-9
} -result {}

test log-end {a stop in the last step before the end passes, one earlier fails} -body {
    set text "doAnalyses: TRAN:  Timestep too small; time = 2.9995e-09, timestep = 1e-22: trouble with node\n"
    list [vcomeas::log_error $text 3e-9] [string match *2.9995e-09* [vcomeas::log_error $text 40e-9]]
} -result {{} 1}

test log-failure {a singular matrix and an aborted run are reported} -body {
    list [vcomeas::log_error "Note: Starting true gmin stepping\nError: singular matrix\n" 3e-9] \
        [vcomeas::log_error "run simulation(s) aborted\n" 3e-9]
} -result {{Error: singular matrix} {run simulation(s) aborted}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
::tcltest::cleanupTests
exit $failed
