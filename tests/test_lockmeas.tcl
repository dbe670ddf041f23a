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

# A ramp from 0 to 10 over 10 ns averages 5 over the whole, 7.5 over the last half
test mean-ramp {time average of a ramp} -body {
    lassign [sample 11 1e-9 {expr {1e9 * $t}}] times values
    list [near [lockmeas::mean_value $times $values 0 10e-9] 5.0 1e-9] \
        [near [lockmeas::mean_value $times $values 5e-9 10e-9] 7.5 1e-9]
} -result {1 1}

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
# Netlist walk
# ----------------------------------------------------------------------------

set netlist_text {
* two levels and a device the text does not define
.subckt inner a b vdd vss
xm1 a n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W='2*1'
+ nf=1
r1 n1 b 1k
.ends
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out vdd vss inner
c1 mid 0 1f
.ends
.subckt inner a b vdd vss
r9 a hidden 1k
.ends
}

test nodes-walk {internal nodes with their instance paths} -body {
    lockmeas::subckt_nodes [lockmeas::subckt_table $netlist_text] outer
} -result {mid x1.n1 x2.n1}

test nodes-unknown {an unknown subcircuit is an error} -body {
    lockmeas::subckt_nodes [lockmeas::subckt_table $netlist_text] nothing
} -returnCodes error -match glob -result {*no subcircuit nothing*}

test nodes-pins {an instance with a pin too few is an error} -body {
    set text [string map {"x2 mid out vdd vss inner" "x2 mid out vdd inner"} $netlist_text]
    lockmeas::subckt_nodes [lockmeas::subckt_table $text] outer
} -returnCodes error -match glob -result {*gives 3 pins to inner, which has 4*}

# ----------------------------------------------------------------------------
# Pulses and filter
# ----------------------------------------------------------------------------

test pulses-square {pulse intervals of a sampled square wave} -body {
    set pulses [lockmeas::pulses {0 1 2 3 4 5 6 7} {0 0 1.8 1.8 0 1.8 1.8 1.8} 0.9]
    near [concat {*}$pulses] {1.5 3.5 4.5 7} 1e-12
} -result 1

test pulses-open-start {a pulse high at the first sample starts there} -body {
    lockmeas::pulses {0 1 2} {1.8 0 0} 0.9
} -result {{0 0.5}}

test pulses-lengths {times and values must match} -body {
    lockmeas::pulses {0 1 2} {0 1} 0.9
} -returnCodes error -match glob -result {*lengths differ*}

set filter {4200.0 150e-12 10e-12 4000.0 2e-12}

# 100 uA for 1 ns is 100 fC: about 9.8 mV on C2 right after the pulse, and
# 100 fC / 162 pF = 0.617 mV once C1 and C3 have taken their share
test filter-up {an up pulse raises vctrl by its charge} -body {
    set v [lockmeas::filter_response {{10e-9 11e-9}} {} {100e-6 100e-6 0.0} $filter 0 {5e-9 11e-9 1e-6}]
    list [expr {[lindex $v 0] == 0}] [expr {[lindex $v 1] > 9.0e-3 && [lindex $v 1] < 10.0e-3}] \
        [near [lindex $v 2] 0.6173e-3 0.006e-3]
} -result {1 1 1}

test filter-dn {a dn pulse lowers vctrl by its charge} -body {
    set v [lockmeas::filter_response {} {{10e-9 11e-9}} {100e-6 50e-6 0.0} $filter 0 {1e-6}]
    near $v -0.3086e-3 0.003e-3
} -result 1

test filter-both {overlapping pulses leave the difference of the currents} -body {
    set v [lockmeas::filter_response {{10e-9 11e-9}} {{10.5e-9 11e-9}} {100e-6 100e-6 0.0} $filter 0 {1e-6}]
    near $v 0.3086e-3 0.003e-3
} -result 1

test filter-bad {a filter value that is not positive is an error} -body {
    lockmeas::filter_response {} {} {1e-4 1e-4 0} {4200.0 0 10e-12 4000.0 2e-12} 0 {1e-9}
} -returnCodes error -match glob -result {*not positive*}

test filter-reversed {a pulse that ends before it starts is an error} -body {
    lockmeas::filter_response {{11e-9 10e-9}} {} {1e-4 1e-4 0} $filter 0 {20e-9}
} -returnCodes error -match glob -result {*ends before*}

# Step response of a plain 10 pF capacitor, in volts an ampere, over 50 ns
set step_times {}
set step_values {}
for {set k 0} {$k <= 500} {incr k} {
    lappend step_times [expr {$k * 0.1e-9}]
    lappend step_values [expr {$k * 0.1e-9 / 10e-12}]
}

test step-up {an up pulse of 100 fC raises 10 pF by 10 mV} -body {
    set v [lockmeas::step_prediction {{10e-9 11e-9}} {} {100e-6 100e-6 0.0} 0.0 \
        $step_times $step_values 0 {5e-9 10.5e-9 20e-9}]
    near $v {0 5e-3 10e-3} 1e-9
} -result 1

test step-dn {a dn pulse lowers vctrl by its own current} -body {
    set v [lockmeas::step_prediction {} {{10e-9 11e-9}} {100e-6 50e-6 0.0} 0.0 \
        $step_times $step_values 0 {20e-9}]
    near $v -5e-3 1e-9
} -result 1

test step-both {overlapping pulses leave the difference, and i_off adds from t_start} -body {
    set v [lockmeas::step_prediction {{10e-9 11e-9}} {{10.5e-9 11e-9}} {100e-6 100e-6 1e-6} 0.0 \
        $step_times $step_values 2e-9 {22e-9}]
    near $v [expr {5e-3 + 1e-6 * 20e-9 / 10e-12}] 1e-9
} -result 1

test step-charge {pulse charge lands at the end of every pulse} -body {
    set v [lockmeas::step_prediction {{10e-9 11e-9}} {{10e-9 11e-9}} {100e-6 100e-6 0.0} 20e-15 \
        $step_times $step_values 0 {10.5e-9 20e-9}]
    near $v {0 4e-3} 1e-9
} -result 1

test step-charge-sign {a negative pulse charge lowers vctrl} -body {
    set v [lockmeas::step_prediction {{10e-9 11e-9}} {} {100e-6 100e-6 0.0} -30e-15 \
        $step_times $step_values 0 {20e-9}]
    near $v 7e-3 1e-9
} -result 1

test step-charge-garbled {a pulse charge that is not a number is an error} -body {
    lockmeas::step_prediction {} {} {1e-4 1e-4 0} x $step_times $step_values 0 {1e-9}
} -returnCodes error -match glob -result {*pulse charge*}

# Output current of one detector cycle: up 1.0 to 1.5 ns at 200 uA, dn 1.0
# to 1.3 ns at 150 uA, -1 uA throughout, and 40 fC more in 0.1 ns at 1.6 ns
proc cycle_current {} {
    set times {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set at [expr {$k * 1e-12}]
        set value -1e-6
        if {$at >= 1.0e-9 && $at < 1.5e-9} {
            set value [expr {$value + 200e-6}]
        }
        if {$at >= 1.0e-9 && $at < 1.3e-9} {
            set value [expr {$value - 150e-6}]
        }
        if {$at >= 1.6e-9 && $at < 1.7e-9} {
            set value [expr {$value + 400e-6}]
        }
        lappend times $at
        lappend current $value
    }
    return [list $times $current]
}

test charge-known {extra charge of a cycle is shared over its two pulses} -body {
    lassign [cycle_current] times current
    set q [lockmeas::pulse_charge $times $current {{1.0e-9 1.5e-9}} {{1.0e-9 1.3e-9}} \
        {200e-6 150e-6 -1e-6} 0.5e-9 2.5e-9]
    near $q 20e-15 0.2e-15
} -result 1

test charge-swapped {pulses read the wrong way round leave a charge far off} -body {
    lassign [cycle_current] times current
    set q [lockmeas::pulse_charge $times $current {{1.0e-9 1.3e-9}} {{1.0e-9 1.5e-9}} \
        {150e-6 200e-6 -1e-6} 0.5e-9 2.5e-9]
    expr {abs($q - 20e-15) > 30e-15}
} -result 1

test charge-outside {a pulse beyond the window is an error} -body {
    lassign [cycle_current] times current
    lockmeas::pulse_charge $times $current {{1.0e-9 1.5e-9}} {{1.0e-9 1.3e-9}} \
        {200e-6 150e-6 -1e-6} 1.2e-9 2.5e-9
} -returnCodes error -match glob -result {*inside the window*}

test charge-none {a window with no pulse is an error} -body {
    lassign [cycle_current] times current
    lockmeas::pulse_charge $times $current {} {} {200e-6 150e-6 -1e-6} 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {*no pulse*}

test charge-garbled {a current sample that is not a number is an error} -body {
    lassign [cycle_current] times current
    lockmeas::pulse_charge $times [lreplace $current 10 10 nan?] {{1.0e-9 1.5e-9}} {} \
        {200e-6 150e-6 -1e-6} 0.5e-9 2.5e-9
} -returnCodes error -match glob -result {*current sample*}

test step-short {a step response shorter than the record is an error} -body {
    lockmeas::step_prediction {} {} {1e-4 1e-4 0} 0.0 $step_times $step_values 0 {60e-9}
} -returnCodes error -match glob -result {*shorter than the record*}

test step-garbled {a step response value that is not a number is an error} -body {
    lockmeas::step_prediction {} {} {1e-4 1e-4 0} 0.0 {0 1e-9 2e-9} {0 x 2} 0 {1e-9}
} -returnCodes error -match glob -result {*step response*}

test step-offset {a step response that does not start at the step is an error} -body {
    lockmeas::step_prediction {} {} {1e-4 1e-4 0} 0.0 {1e-9 2e-9} {0 1} 0 {1e-9}
} -returnCodes error -match glob -result {*start at the step*}

set solution_text "Note: start\n\nInitial Transient Solution\n--------------------------\n\nNode                                   Voltage\n----                                   -------\nvdda                                       1.8\nxtop.xcp.vcn                          0.61234\nxtop.xlf.nz                        8.6e-01\nvdda#branch                       -0.00920133\n\nReducing trtol\n"

test solution-known {node voltages of the initial solution, branches left out} -body {
    set nodes [lockmeas::initial_solution $solution_text]
    list [dict size $nodes] [dict get $nodes xtop.xcp.vcn] [dict get $nodes xtop.xlf.nz]
} -result {3 0.61234 0.86}

test solution-missing {output without the table is an error} -body {
    lockmeas::initial_solution "Note: start\nDoing analysis\n"
} -returnCodes error -match glob -result {*no initial transient solution*}

test solution-garbled {a value that is not a number is an error} -body {
    lockmeas::initial_solution [string map {0.61234 0.6x} $solution_text]
} -returnCodes error -match glob -result {*xtop.xcp.vcn*}

test solution-unreadable {a row of three fields is an error} -body {
    lockmeas::initial_solution [string map {"0.61234" "0.61234 V"} $solution_text]
} -returnCodes error -match glob -result {*unreadable line*}

test reference-inside {a reference inside its window is returned} -body {
    lockmeas::bias_reference {xbias.vref 1.2308 xbias.ve1 0.61} xbias.vref 1.10 1.35
} -result 1.2308

test reference-dead {a dead generator is an error} -body {
    lockmeas::bias_reference {xbias.vref 0.0012 xbias.ve1 0.61} xbias.vref 1.10 1.35
} -returnCodes error -match glob -result {*xbias.vref reads 0.0012 V*}

test reference-high {a reference above its window is an error} -body {
    lockmeas::bias_reference {xtop.xbias.vref 1.62} xtop.xbias.vref 1.10 1.35
} -returnCodes error -match glob -result {*outside 1.1 to 1.35 V*}

test reference-missing {a solution without the node is an error} -body {
    lockmeas::bias_reference {xbias.ve1 0.61} xbias.vref 1.10 1.35
} -returnCodes error -match glob -result {*no xbias.vref*}

test reference-garbled {a reference that is not a number is an error} -body {
    lockmeas::bias_reference {xbias.vref nan} xbias.vref 1.10 1.35
} -returnCodes error -match glob -result {*not a number*}

test reference-window {a window given high end first is an error} -body {
    lockmeas::bias_reference {xbias.vref 1.23} xbias.vref 1.35 1.10
} -returnCodes error -match glob -result {*is empty*}

test log-recovered {a cosh overflow that gmin stepping recovers is no error} -body {
    lockmeas::log_error "Error: 1.3469e+06 out of range for cosh\n    in line b.xvco.xcvn4.bcg\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\nOSCPOINT 0 0.9"
} -result {}

test log-overflow {a cosh overflow left standing before the solution is an error} -body {
    lockmeas::log_error "Error: 1.3469e+06 out of range for cosh\nInitial Transient Solution\n"
} -result {Error: 1.3469e+06 out of range for cosh}

test log-overflow-last {a cosh overflow at the end of the log is an error} -body {
    lockmeas::log_error "Initial Transient Solution\nError: -2488.48 out of range for cosh"
} -result {Error: -2488.48 out of range for cosh}

test log-fatal {a step failure is an error} -body {
    lockmeas::log_error "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; initial timepoint\n"
} -result {doAnalyses: TRAN:  Timestep too small; initial timepoint}

test log-reversal {the shim's time reversals are left to their own check} -body {
    lockmeas::log_error "Initial Transient Solution\nError: time reversal (4.01e-10->3.802e-10) in Icarus Shim VPI!\n"
} -result {}

test log-measure {a failed measurement is an error} -body {
    lockmeas::log_error "Error: measure t_a: out of interval"
} -result {Error: measure t_a: out of interval}

test reversals-known {two reversals give their count and the larger step} -body {
    set text "Note: start\nError: time reversal (4.01e-10->3.802e-10) in Icarus Shim VPI!\nline\nError: time reversal (2.5479e-08->2.547122004e-08) in Icarus Shim VPI!\n"
    lassign [lockmeas::cosim_reversals $text] count largest
    list $count [near $largest 20.8e-12 0.01e-12]
} -result {2 1}

test reversals-interleaved {a reversal inside a line of ngspice output is read} -body {
    lassign [lockmeas::cosim_reversals "XSPICE 1.3870293048Error: time reversal (1.387041e-06->1.387029305e-06) in Icarus Shim VPI!\n"] count largest
    list $count [near $largest 11.695e-12 0.001e-12]
} -result {1 1}

test reversals-none {a log without reversals gives zero} -body {
    lockmeas::cosim_reversals "ngspice-45 done\n"
} -result {0 0.0}

test reversals-garbled {a reversal line that does not parse is an error} -body {
    list [catch {lockmeas::cosim_reversals "Error: time reversal (x->3e-10) in Icarus Shim VPI!\n"}] \
        [catch {lockmeas::cosim_reversals "Error: time reversal 3e-10 in Icarus Shim VPI!\n"} message] $message
} -result {1 1 {cosim_reversals: unparsed line: Error: time reversal 3e-10 in Icarus Shim VPI!}}

test reversals-forward {a reversal that goes forward is an error} -body {
    lockmeas::cosim_reversals "Error: time reversal (3e-10->4e-10) in Icarus Shim VPI!\n"
} -returnCodes error -match glob -result {*forward*}

test gain-known {measured at 0.8 of the prediction gives 0.8} -body {
    near [lockmeas::correction_gain {0.8 -1.6 2.4} {1 -2 3}] 0.8 1e-12
} -result 1

test gain-sign {a measured change of the wrong sign gives a negative gain} -body {
    expr {[lockmeas::correction_gain {-1 2 -3} {1 -2 3}] < 0}
} -result 1

test gain-zero {a zero prediction is an error} -body {
    lockmeas::correction_gain {1 2} {0 0}
} -returnCodes error -match glob -result {*zero*}

# Reference period 10 ns and oscillator period 10/30 ns: a cycle of 31 puts fb
# one oscillator period later, and 29 brings it back
test prediction-pattern {phase error follows the ratios} -body {
    set period [expr {10e-9 / 30}]
    set e [lockmeas::phase_prediction 100e-12 {30 31 29 30} [lrepeat 4 $period] 10e-9]
    near $e [list 100e-12 100e-12 [expr {100e-12 + $period}] 100e-12 100e-12] 1e-15
} -result 1

test prediction-lengths {ratios and periods must match} -body {
    lockmeas::phase_prediction 0 {30 30} {1e-9} 10e-9
} -returnCodes error -match glob -result {*lengths differ*}

# ----------------------------------------------------------------------------
# Transistor-run verdict on records of a behavioural loop
# ----------------------------------------------------------------------------

proc verdict {name {script {}}} {
    set record [lockmeas::read_record [file join $::cases $name.rec]]
    eval $script
    return [lockmeas::transistor_verdict $record]
}

test verdict-locked {the locked record passes every check} -body {
    set result [verdict locked]
    list [dict get $result locked] [dict get $result checks] [dict get $result count_errors] \
        [expr {abs([dict get $result gain] - 1) < 0.05}] [expr {[dict get $result deviation] < 10e-12}]
} -result {1 {pairs 1 count 1 start 1 phase 1 correction 1 pump 1} 0 1 1}

test verdict-open-loop {an oscillator that does not follow vtune fails} -body {
    set result [verdict open_loop]
    list [dict get $result locked] [dict get [dict get $result checks] phase]
} -result {0 0}

test verdict-dead-pump {pulses that move no charge fail} -body {
    set result [verdict dead_pump]
    list [dict get $result locked] [dict get [dict get $result checks] correction] \
        [expr {[dict get $result gain] < 0.3}]
} -result {0 0 1}

test verdict-swapped-pulses {up and dn swapped give a correction of the wrong sign} -body {
    set result [verdict locked {
        set up [dict get $record up]
        dict set record up [dict get $record dn]
        dict set record dn $up
    }]
    list [dict get $result locked] [expr {[dict get $result gain] < 0}]
} -result {0 1}

test verdict-half-pump {a loop pump at half the measured current fails} -body {
    set result [verdict locked {dict set record pump_currents {4e-4 4e-4 -1e-6}}]
    list [dict get $result locked] [dict get [dict get $result checks] correction] \
        [dict get [dict get $result checks] pump]
} -result {0 0 0}

# Step response of the nominal filter, from the lumped model itself, so the
# measured filter's path gives the same verdict as the lumped one
proc lumped_step {filter length} {
    set times {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend times [expr {$k * $length / 400.0}]
    }
    set values [lockmeas::filter_response [list [list 0 [expr {2 * $length}]]] {} {1.0 1.0 0.0} \
        $filter 0 $times]
    return [concat {*}[lmap at $times value $values {list $at $value}]]
}

test verdict-filter-step {the filter's step response gives the lumped verdict and gain} -body {
    set plain [verdict locked {}]
    set stepped [verdict locked {
        dict set record filter_step [lumped_step [dict get $record filter] \
            [expr {[dict get $record t_end] - [dict get $record t_start]}]]
        dict set record pulse_charge 0.0
    }]
    list [dict get $stepped locked] [near [dict get $stepped gain] [dict get $plain gain] 0.02]
} -result {1 1}

test verdict-pulse-charge-missing {a step response without the pulse charge is an error} -body {
    verdict locked {
        dict set record filter_step [lumped_step [dict get $record filter] \
            [expr {[dict get $record t_end] - [dict get $record t_start]}]]
    }
} -returnCodes error -match glob -result {*no pulse_charge*}

# The record's loop has no pulse charge, so one put into the prediction
# against the correction's sign raises the gain, and one with it lowers it.
test verdict-pulse-charge {pulse charge in the prediction moves the gain both ways} -body {
    set gains {}
    foreach charge {-20e-15 20e-15} {
        set result [verdict locked [string map [list @CHARGE@ $charge] {
            dict set record filter_step [lumped_step [dict get $record filter] \
                [expr {[dict get $record t_end] - [dict get $record t_start]}]]
            dict set record pulse_charge @CHARGE@
        }]]
        lappend gains [dict get $result gain]
    }
    set plain [dict get [verdict locked {}] gain]
    list [expr {([lindex $gains 0] - $plain) * ([lindex $gains 1] - $plain) < 0}] \
        [expr {abs([lindex $gains 0] - $plain) > 0.02}]
} -result {1 1}

test verdict-filter-step-stiff {a filter twice as stiff as the run's halves the gain and fails} -body {
    set result [verdict locked {
        set step [lumped_step [dict get $record filter] \
            [expr {[dict get $record t_end] - [dict get $record t_start]}]]
        dict set record filter_step [lmap {at value} $step {list $at [expr {2 * $value}]}]
        dict set record filter_step [concat {*}[dict get $record filter_step]]
        dict set record pulse_charge 0.0
    }]
    list [dict get $result locked] [dict get [dict get $result checks] correction]
} -result {0 0}

test verdict-slip {a missing fb edge is counted and fails} -body {
    set result [verdict locked {dict set record fb_edges [lreplace [dict get $record fb_edges] 5 5]}]
    list [dict get $result locked] [dict get $result missing]
} -result {0 1}

test verdict-count {a cycle counted against another word fails} -body {
    set result [verdict locked {
        set words [dict get $record words]
        dict set record words [lreplace $words 4 4 [expr {[lindex $words 4] == 13 ? 14 : 13}]]
    }]
    list [dict get $result locked] [dict get $result count_errors]
} -result {0 1}

# One fb edge moved 150 ps late, first early in the run and then at its end,
# so the worst deviation is found in either place
test verdict-phase-early {a late fb edge early in the run fails} -body {
    set result [verdict locked {
        set edges [dict get $record fb_edges]
        dict set record fb_edges [lreplace $edges 2 2 [expr {[lindex $edges 2] + 150e-12}]]
    }]
    list [dict get $result locked] [near [dict get $result deviation] 150e-12 5e-12]
} -result {0 1}

test verdict-phase-late {a late fb edge at the end of the run fails} -body {
    set result [verdict locked {
        set edges [dict get $record fb_edges]
        dict set record fb_edges [lreplace $edges 10 10 [expr {[lindex $edges 10] + 150e-12}]]
    }]
    list [dict get $result locked] [near [dict get $result deviation] 150e-12 5e-12]
} -result {0 1}

test verdict-far-start {a start a whole ns off is not in lock} -body {
    set result [verdict locked {dict set record fb_edges [shifted [dict get $record fb_edges] 1.2e-9]}]
    list [dict get $result locked] [dict get [dict get $result checks] start]
} -result {0 0}

test verdict-missing-key {a record without its dn pulses is an error} -body {
    verdict locked {dict unset record dn}
} -returnCodes error -match glob -result {*no dn*}

test record-garbled {a record line that is not a key and a value is an error} -body {
    set path [scratch "up {}\nthis is not a pair\n"]
    lockmeas::read_record $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2*}

test record-missing {a missing record file is an error} -body {
    lockmeas::read_record [file join $cases absent.rec]
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
# Interactive ngspice
# ----------------------------------------------------------------------------

set paused {ngspice 4 -> stop when time > 2.4e-08
ngspice 5 -> tran 6.7e-12 6e-08 0 6.7e-12
Initial Transient Solution
12 : condition met: stop  when time > 2.4e-08
doAnalyses: pause requested
tran simulation interrupted
ngspice 6 -> delete 12
ngspice 7 -> stop when time > 2.8e-08
ngspice 8 -> resume
13 : condition met: stop  when time > 2.8e-08
doAnalyses: pause requested
simulation interrupted
ngspice 9 -> delete 13
ngspice 10 -> stop when time > 3.2e-08
ngspice 11 -> resume
2171: condition met: stop  when time > 3.2e-08
doAnalyses: pause requested

tran simulation interrupted
}

test session-pause {a requested pause is no error and its number is read} -body {
    list [lockmeas::log_error [lockmeas::session_text $paused]] [lockmeas::pause_number $paused]
} -result {{} 2171}

test session-error {an error after a prompt still fails the run} -body {
    lockmeas::log_error [lockmeas::session_text "ngspice 3 -> tran 1p 1n\nngspice 4 -> Error: timestep too small\n"]
} -result {Error: timestep too small}

test session-interrupted {an interruption without a pause request fails the run} -body {
    lockmeas::log_error [lockmeas::session_text "tran 1p 1n\nsimulation interrupted\n"]
} -result {simulation interrupted}

test session-no-pause {a run to its stop time has no pause number} -body {
    lockmeas::pause_number "ngspice 5 -> tran 1p 1n\nNo. of Data Rows : 1000\n"
} -result {}

test measured-order {values come back by index, not by line order} -body {
    lockmeas::measured_values "ngspice 9 -> meas tran snap2 find v(a) at=1n\nsnap2               =  1.250000e+00\nsnap1 = -2.5e-01\nsnap10 = 7\n" snap 2
} -returnCodes error -result {measured_values: 3 values of snap where 2 were asked}

test measured-known {ten values read in index order} -body {
    set text ""
    for {set index 10} {$index >= 1} {incr index -1} {
        append text [format "ngspice %d -> meas tran snap%d find v(n%d) at=1e-9\nsnap%d = %.6e\n" \
            $index $index $index $index [expr {$index * 0.1 - 0.35}]]
    }
    near [lockmeas::measured_values $text snap 10] {-0.25 -0.15 -0.05 0.05 0.15 0.25 0.35 0.45 0.55 0.65} 1e-12
} -result 1

test measured-missing {a value that meas did not print is an error} -body {
    lockmeas::measured_values "snap1 = 1.0\nmeas tran snap2 find v(a) at=1n failed!\n" snap 2
} -returnCodes error -result {measured_values: no snap2 in the output}

test measured-garbled {a value that is not a number is an error} -body {
    lockmeas::measured_values "snap1 = 1.0\nsnap2 = nan\n" snap 2
} -returnCodes error -result {measured_values: snap2: not a number: "nan"}

test measured-twice {a value printed twice is an error} -body {
    lockmeas::measured_values "snap1 = 1.0\nsnap1 = 1.1\n" snap 1
} -returnCodes error -result {measured_values: snap1 printed twice}

# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
