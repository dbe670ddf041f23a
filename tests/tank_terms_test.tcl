# ==============================================================================
# tank_terms_test.tcl            known-answer tests of the tank measurements
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tank_terms.tcl]
set cases [file join $here cases tank_terms]

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
set pi [expr {acos(-1)}]

# Tank sides about common with the fundamental of amplitude at frequency,
# rising across zero at shift, and a second harmonic of size second and
# phase phase (degrees) on both sides
proc tank_wave {frequency amplitude common shift second phase {stop 4e-9} {step 1e-12}} {
    set times {}
    set positive {}
    set negative {}
    set w [expr {2 * $::pi * $frequency}]
    set p2 [expr {$phase * $::pi / 180}]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set x [expr {$w * ($t - $shift)}]
        set even [expr {$second * sin(2 * $x + $p2)}]
        lappend times $t
        lappend positive [expr {$common + $amplitude * sin($x) + $even}]
        lappend negative [expr {$common - $amplitude * sin($x) + $even}]
    }
    return [list $times $positive $negative]
}

proc difference {positive negative} {
    lmap a $positive b $negative {expr {$a - $b}}
}

proc near {got expected tolerance} {
    if {[llength $got] != [llength $expected]} {
        return 0
    }
    foreach a $got b $expected {
        if {$a eq "" || $b eq "" || abs($a - $b) > $tolerance} {
            return 0
        }
    }
    return 1
}

proc write_record {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names " "]"
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        puts $channel [join [lmap column $columns {format %.9e [lindex $column $k]}] " "]
    }
    close $channel
}

# Probe record of the tank wave with a constant reference
proc probe_record {path frequency vref} {
    lassign [tank_wave $frequency 0.7 1.02 0.1e-9 0.02 30 2e-9 2e-12] times positive negative
    set references [lmap t $times {set vref}]
    write_record $path {time v(outp) v(outn) v(xbias.vref)} \
        [list $times $positive $negative $references]
}

set scratch [file join [::tcltest::temporaryDirectory] tank_terms_scratch]
file mkdir $scratch

# ------------------------------------------------------------------------------
# frequency and window
# ------------------------------------------------------------------------------
test frequency-known {a 3.0 GHz tank reads 3.0 GHz} -body {
    lassign [tank_wave 3.0e9 0.7 1.0 0.05e-9 0.02 0] times positive negative
    near [lindex [tank_terms::frequency $times [difference $positive $negative] 0.5e-9] 0] 3.0e9 1e5
} -result 1

test frequency-half {a 1.5 GHz tank reads 1.5 GHz, not 3.0} -body {
    lassign [tank_wave 1.5e9 0.7 1.0 0.05e-9 0.02 0] times positive negative
    near [lindex [tank_terms::frequency $times [difference $positive $negative] 0.5e-9] 0] 1.5e9 1e5
} -result 1

test frequency-rising {the first edge is the rising zero crossing of p - n} -body {
    lassign [tank_wave 3.0e9 0.7 1.0 0.1e-9 0 0] times positive negative
    set first [lindex [tank_terms::frequency $times [difference $positive $negative] 0.05e-9] 1]
    near $first 0.1e-9 1e-13
} -result 1

test frequency-short {too few periods fail} -body {
    lassign [tank_wave 3.0e9 0.7 1.0 0.05e-9 0 0 0.5e-9] times positive negative
    tank_terms::frequency $times [difference $positive $negative] 0.0 3
} -returnCodes error -match glob -result {*whole periods*}

test window-steady {a steady tank has no drift} -body {
    lassign [tank_wave 3.0e9 0.7 1.0 0.05e-9 0 0] times positive negative
    lassign [tank_terms::window $times [difference $positive $negative] 0.2e-9 10] frequency first last drift
    list [near $frequency 3.0e9 1e5] [near [expr {$last - $first}] [expr {10 / 3.0e9}] 1e-13] \
        [near $drift 0 20]
} -result {1 1 1}

test window-drift-sign {a tank that speeds up by 0.1 % reads +1000 ppm} -body {
    # continuous phase, 3.0 GHz up to the fifth period and 3.003 GHz after
    set joint [expr {5 / 3.0e9}]
    set times {}
    set difference {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        if {$t < $joint} {
            set phase [expr {2 * $::pi * 3.0e9 * $t}]
        } else {
            set phase [expr {2 * $::pi * (5 + 3.003e9 * ($t - $joint))}]
        }
        lappend times $t
        lappend difference [expr {sin($phase - 0.3)}]
    }
    lassign [tank_terms::window $times $difference 0.0 10] frequency first last drift
    near $drift 1000 30
} -result 1

test window-short {a record without the periods asked for fails} -body {
    lassign [tank_wave 3.0e9 0.7 1.0 0.05e-9 0 0 1e-9] times positive negative
    tank_terms::window $times [difference $positive $negative] 0.0 10
} -returnCodes error -match glob -result {*10 needed*}

# ------------------------------------------------------------------------------
# terms
# ------------------------------------------------------------------------------
test terms-known {mean, fundamental and second harmonic phase from the p side's edge} -body {
    set shift 0.123e-9
    lassign [tank_wave 3.0e9 0.7 1.02 $shift 0.025 30] times positive negative
    set terms [tank_terms::shifted_terms $times $positive $negative 3.0e9 \
        [expr {$shift + 2 / 3.0e9}] 6]
    set p [dict get $terms p]
    set n [dict get $terms n]
    list [near [list [lindex $p 0] {*}[lindex $p 1] {*}[lindex $p 2]] {1.02 0.7 0.0 0.025 30.0} 2e-3] \
        [near [list [lindex $n 0] [lindex $n 1 0] [expr {abs([lindex $n 1 1])}] {*}[lindex $n 2]] \
            {1.02 0.7 180.0 0.025 30.0} 2e-3]
} -result {1 1}

test terms-count {every side holds a mean and four harmonics} -body {
    lassign [tank_wave 3.0e9 0.7 1.0 0 0.02 0] times positive negative
    set terms [tank_terms::shifted_terms $times $positive $negative 3.0e9 0.0 6]
    list [llength [dict get $terms p]] [llength [dict get $terms n]]
} -result {5 5}

# ------------------------------------------------------------------------------
# band and vtune
# ------------------------------------------------------------------------------
# Tank of 1/f^2 = 1/(3.2 GHz)^2 + band * 2.2e-21 s^2, so band 5 lies at
# 3.0336 GHz, band 6 at 3.0034 GHz and band 7 at 2.9740 GHz
proc model_frequency {band} {
    expr {1.0 / sqrt(1.0 / (3.2e9 * 3.2e9) + $band * 2.2e-21)}
}

test choose-band {the band nearest the target is chosen in either order of probes} -body {
    set low [list 0 [model_frequency 0]]
    set high [list 15 [model_frequency 15]]
    list [lindex [tank_terms::choose [list $low $high] 0.9 3.0e9 150e6 0.45 1.35] 0] \
        [lindex [tank_terms::choose [list $high $low] 0.9 3.0e9 150e6 0.45 1.35] 0]
} -result {6 6}

test choose-vtune-sign {a band below the target raises vtune} -body {
    set probes [list [list 0 [model_frequency 0]] [list 15 [model_frequency 15]]]
    lassign [tank_terms::choose $probes 0.9 3.0e9 150e6 0.45 1.35] band vtune predicted
    list [near $predicted [model_frequency 6] 1] [near $vtune [expr {0.9 + (3.0e9 - $predicted) / 150e6}] 1e-4]
} -result {1 1}

test choose-window {vtune stays inside the window at either end} -body {
    list [lindex [tank_terms::choose {{0 3.50e9} {15 3.40e9}} 0.9 3.0e9 150e6 0.45 1.35] 1] \
        [lindex [tank_terms::choose {{0 2.50e9} {15 2.40e9}} 0.9 3.0e9 150e6 0.45 1.35] 1]
} -result {0.4500 1.3500}

test choose-same-band {two probes of one band fail} -body {
    tank_terms::choose [list {3 3.0e9} {3 3.1e9}] 0.9 3.0e9 150e6 0.45 1.35
} -returnCodes error -match glob -result {*do not span*}

# ------------------------------------------------------------------------------
# bias reference
# ------------------------------------------------------------------------------
test vref-good {a running bandgap passes} -body {
    tank_terms::check_vref 1.2308 {1.05 1.40}
} -result 1.2308

test vref-dead {a bandgap in its dead state fails} -body {
    tank_terms::check_vref 0.0012 {1.05 1.40}
} -returnCodes error -match glob -result {*outside*}

test vref-garbled {a reference that is no number fails} -body {
    tank_terms::check_vref nan {1.05 1.40}
} -returnCodes error -match glob -result {*outside*}

# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------
test probe-known {a probe record reads its frequency, common mode and reference} -body {
    set path [file join $scratch probe.txt]
    probe_record $path 3.0e9 1.2308
    lassign [tank_terms::measure_probe $path 0.8e-9 2e-9 {1.05 1.40}] frequency common vref
    list [near $frequency 3.0e9 1e5] [near $common 1.02 1e-3] $vref
} -result {1 1 1.2308}

test probe-dead-bias {a probe record with a dead reference fails} -body {
    set path [file join $scratch probe_dead.txt]
    probe_record $path 3.0e9 0.0
    tank_terms::measure_probe $path 0.8e-9 2e-9 {1.05 1.40}
} -returnCodes error -match glob -result {*outside*}

test probe-short {a record that stops early fails} -body {
    set path [file join $scratch probe_short.txt]
    probe_record $path 3.0e9 1.23
    tank_terms::measure_probe $path 0.8e-9 3e-9 {1.05 1.40}
} -returnCodes error -match glob -result {*before*}

test probe-missing {a missing record fails} -body {
    tank_terms::measure_probe [file join $cases absent.txt] 0.8e-9 2e-9 {1.05 1.40}
} -returnCodes error -match glob -result {*cannot read*}

test probe-garbled {a garbled record fails} -body {
    tank_terms::measure_probe [file join $cases garbled.txt] 0.0 1e-12 {1.05 1.40}
} -returnCodes error -match glob -result {*not a number*}

test probe-no-column {a record without the reference fails} -body {
    tank_terms::measure_probe [file join $cases no_vref.txt] 0.0 1e-12 {1.05 1.40}
} -returnCodes error -match glob -result {*no column*}

test long-known {a long record gives its terms over the periods after the wait} -body {
    set path [file join $scratch long.txt]
    lassign [tank_wave 3.0e9 0.75 1.02 0.05e-9 0.025 -60 5e-9 2e-12] times positive negative
    write_record $path {time v(outp) v(outn) v(xbias.vref)} \
        [list $times $positive $negative [lmap t $times {expr 1.23}]]
    set result [tank_terms::measure_long $path 1e-9 10 5e-9 {1.05 1.40}]
    set p [dict get $result terms p]
    list [near [dict get $result frequency] 3.0e9 1e5] \
        [near [expr {[dict get $result stop] - [dict get $result start]}] [expr {10 / 3.0e9}] 1e-13] \
        [near [list {*}[lindex $p 1] {*}[lindex $p 2]] {0.75 0.0 0.025 -60.0} 2e-3]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# operating point seed
# ------------------------------------------------------------------------------
test seed-first {the first run seeds only the bandgap} -body {
    tank_terms::seed "" 1.8 5 0.9
} -result {.nodeset v(xbias.vref)=1.23}

test seed-solution {a solution seeds all but the tank, and band and vtune follow the run} -body {
    set solution {lp 1.04 ln 1.0 xbias.vref 1.2308 band0 0 xvco.sa0 1.8 xvco.xcvp1.x 0.3 vtune 0.9 xvco.vb1 0.479}
    set text [tank_terms::seed $solution 1.8 5 1.1]
    list [string match {*v(lp)=*} $text] [string match {*v(xvco.xcvp1.x)*} $text] \
        [string match {*v(xbias.vref)=1.2308 *} $text] [string match {*v(xvco.vb1)=0.479*} $text] \
        [string match {*v(band0)=1.8 *} $text] [string match {*v(band1)=0 *} $text] \
        [string match {*v(xvco.sa0)=0 *} $text] [string match {*v(vtune)=1.1*} $text] \
        [string match {*v(vtune)=0.9*} $text]
} -result {0 0 1 1 1 1 1 1 0}

# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------
test sources-known {each side is a chain of sines at the harmonics of the frequency} -body {
    set terms {p {1.0 {0.7 0.0} {0.02 30.0}} n {1.0 {0.7 180.0} {0.02 30.0}}}
    split [tank_terms::sources $terms 3.5e9] \n
} -result [list \
    "vtank_p1  tank_p   tank_p1  sin(1.0 0.7 3.5e+09 0 0 0.0)" \
    "vtank_p2  tank_p1  0        sin(0 0.02 7e+09 0 0 30.0)" \
    "vtank_n1  tank_n   tank_n1  sin(1.0 0.7 3.5e+09 0 0 180.0)" \
    "vtank_n2  tank_n1  0        sin(0 0.02 7e+09 0 0 30.0)"]

test sources-missing-side {terms without the n side fail} -body {
    tank_terms::sources {p {1.0 {0.7 0.0}}} 3e9
} -returnCodes error -match glob -result {*side n*}

test sources-garbled {a garbled amplitude fails} -body {
    tank_terms::sources {p {1.0 {0.7x 0.0}} n {1.0 {0.7 180.0}}} 3e9
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# inputs of a run
# ------------------------------------------------------------------------------
test run-missing-header {a run without its model header fails before any simulation} -body {
    tank_terms::run [file join $scratch run] [file join $cases absent.spice] \
        [file join $cases absent.spice] 1.8 27
} -returnCodes error -match glob -result {*cannot read*}

test run-missing-cell {a netlist without the oscillator fails before any simulation} -body {
    set netlist [file join $scratch cells.spice]
    set channel [open $netlist w]
    puts $channel ".subckt lilac_bias en vdd vss\n.ends\n.subckt lilac_mmd inp inn vdd vss\n.ends"
    close $channel
    tank_terms::run [file join $scratch run] $netlist $netlist 1.8 27
} -returnCodes error -match glob -result {*holds no lilac_vco*}

test run-garbled-supply {a supply that is no number fails} -body {
    tank_terms::run [file join $scratch run] [file join $cases absent.spice] \
        [file join $cases absent.spice] 1.8V 27
} -returnCodes error -match glob -result {*not a number*}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
