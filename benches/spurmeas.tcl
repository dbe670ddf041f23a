# ==============================================================================
# spurmeas.tcl                   reference spur and calibration arithmetic
# ==============================================================================

package require Tcl 8.6

namespace eval spurmeas {}

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------
# Tcl reads nan and inf as doubles, and ngspice prints them for failed values.
proc spurmeas::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what: not a number: \"$value\""
    }
    return [expr {double($value)}]
}

proc spurmeas::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "$what: not positive: $value"
    }
    return $value
}

proc spurmeas::record {times values what} {
    if {[llength $times] != [llength $values]} {
        error "$what: [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "$what: fewer than two samples"
    }
    set previous -Inf
    foreach time $times value $values {
        set time [number $time "$what: time"]
        number $value "$what: value at $time"
        if {$time <= $previous} {
            error "$what: times do not increase at $time"
        }
        set previous $time
    }
}

proc spurmeas::inside {times t_from t_to what} {
    set t_from [number $t_from "$what: start"]
    set t_to   [number $t_to "$what: end"]
    if {$t_to <= $t_from} {
        error "$what: window $t_from to $t_to is empty"
    }
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "$what: window $t_from to $t_to is outside the record"
    }
}

# ------------------------------------------------------------------------------
# integrals over a sampled record
# ------------------------------------------------------------------------------
# The record is taken as piecewise linear between samples, and the window
# ends are interpolated.
proc spurmeas::window {times values t_from t_to} {
    set points {}
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time <= $t_from} {
            continue
        }
        if {![llength $points]} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            lappend points $t_from [expr {$v0 + ($v1 - $v0) * ($t_from - $t0) / ($time - $t0)}]
        }
        if {$time >= $t_to} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            lappend points $t_to [expr {$v0 + ($v1 - $v0) * ($t_to - $t0) / ($time - $t0)}]
            break
        }
        lappend points $time [lindex $values $index]
    }
    return $points
}

proc spurmeas::integral {times values t_from t_to} {
    record $times $values integral
    inside $times $t_from $t_to integral
    set sum 0.0
    set points [window $times $values $t_from $t_to]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $sum
}

# Component at frequency over whole cycles, as {a b} of a*cos + b*sin.
# Each linear piece is integrated exactly against the cosine and sine.
proc spurmeas::fourier {times values frequency t_from t_to} {
    record $times $values fourier
    set frequency [positive $frequency "fourier: frequency"]
    inside $times $t_from $t_to fourier
    set cycles [expr {($t_to - $t_from) * $frequency}]
    if {$cycles < 0.999999 || abs($cycles - round($cycles)) > 1e-6} {
        error "fourier: window holds $cycles cycles, not a whole number"
    }

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set a 0.0
    set b 0.0
    set points [window $times $values $t_from $t_to]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set h [expr {$t1 - $t0}]
        set slope [expr {($v1 - $v0) / $h}]
        set c0 [expr {cos($omega * $t0)}]
        set s0 [expr {sin($omega * $t0)}]
        set c1 [expr {cos($omega * $t1)}]
        set s1 [expr {sin($omega * $t1)}]
        # v*cos integrates to v*sin/w + slope*cos/w^2, v*sin to -v*cos/w + slope*sin/w^2
        set a [expr {$a + ($v1 * $s1 - $v0 * $s0) / $omega + $slope * ($c1 - $c0) / ($omega * $omega)}]
        set b [expr {$b - ($v1 * $c1 - $v0 * $c0) / $omega + $slope * ($s1 - $s0) / ($omega * $omega)}]
    }
    set scale [expr {2.0 / ($t_to - $t_from)}]
    return [list [expr {$scale * $a}] [expr {$scale * $b}]]
}

proc spurmeas::amplitude {component} {
    if {[llength $component] != 2} {
        error "amplitude: \"$component\" is not a pair"
    }
    lassign $component a b
    return [expr {hypot([number $a "amplitude"], [number $b "amplitude"])}]
}

# ------------------------------------------------------------------------------
# spur
# ------------------------------------------------------------------------------
# Narrow-band FM: a ripple of amplitude V on vtune deviates the oscillator by
# kvco*V, and each sideband is half the modulation index below the carrier.
proc spurmeas::spur_dbc {kvco impedance current f_ref} {
    set kvco      [positive $kvco "spur: oscillator gain"]
    set impedance [positive $impedance "spur: filter impedance"]
    set current   [positive $current "spur: current component"]
    set f_ref     [positive $f_ref "spur: reference frequency"]
    return [expr {20.0 * log10($kvco * $impedance * $current / (2.0 * $f_ref))}]
}

# Charge of each cycle, from before to after each reference edge
proc spurmeas::cycle_charges {times current edges before after} {
    set charges {}
    foreach edge $edges {
        set edge [number $edge "cycle charge: edge"]
        lappend charges [integral $times $current [expr {$edge - $before}] [expr {$edge + $after}]]
    }
    return $charges
}

# Reference edges of count cycles from first
proc spurmeas::edge_times {first period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first + $index * $period}]
    }
    return $edges
}

# fb source with one rising edge a reference cycle from first, each at its
# own phase, as PWL points
proc spurmeas::fb_pwl {first period vdd phases} {
    set points {0 0}
    foreach edge [edge_times $first $period [llength $phases]] phase $phases {
        set start [expr {$edge + $phase}]
        lappend points [format %.6g $start] 0 [format %.6g [expr {$start + 0.2e-9}]] $vdd \
            [format %.6g [expr {$start + 5.0e-9}]] $vdd [format %.6g [expr {$start + 5.2e-9}]] 0
    }
    return [join $points " "]
}

# Edge of a list nearest a time, "" for no edge
proc spurmeas::nearest_edge {edges at} {
    set chosen ""
    foreach edge $edges {
        if {$chosen eq "" || abs($edge - $at) < abs($chosen - $at)} {
            set chosen $edge
        }
    }
    return $chosen
}

# Phase of fb against ref where the charge a cycle crosses zero. A later fb
# lengthens the up pulse, so the charge must rise with the phase.
proc spurmeas::balance {phases charges} {
    if {[llength $phases] != [llength $charges] || [llength $phases] < 2} {
        error "balance: need two or more phases, each with a charge"
    }
    set pairs [lsort -real -index 0 [lmap phase $phases charge $charges {
        list [number $phase "balance: phase"] [number $charge "balance: charge"]
    }]]
    foreach this [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lassign $this p0 q0
        lassign $next p1 q1
        if {$p1 == $p0} {
            error "balance: phase $p0 given twice"
        }
        if {$q1 <= $q0} {
            error "balance: charge falls from $q0 to $q1 between phases $p0 and $p1"
        }
    }
    foreach this [lrange $pairs 0 end-1] next [lrange $pairs 1 end] {
        lassign $this p0 q0
        lassign $next p1 q1
        if {$q0 <= 0 && $q1 >= 0} {
            return [expr {$p0 - $q0 * ($p1 - $p0) / ($q1 - $q0)}]
        }
    }
    error "balance: no zero crossing between phases [lindex $pairs 0 0] and [lindex $pairs end 0]"
}

# ------------------------------------------------------------------------------
# oscillator runs
# ------------------------------------------------------------------------------
# Frequency from the tank's rising crossings after t_from: the first, the
# second and the last. The whole periods between the first and the last are
# counted from the first period, and there must be least of them.
proc spurmeas::window_frequency {t_from t_a t_b t_z least} {
    set t_from [number $t_from "window: start"]
    set t_a    [number $t_a "window: first crossing"]
    set t_b    [number $t_b "window: second crossing"]
    set t_z    [number $t_z "window: last crossing"]
    if {$t_a < $t_from || $t_b <= $t_a || $t_z < $t_b} {
        error "window: crossings $t_a, $t_b, $t_z after $t_from were not measured"
    }
    set periods [expr {int(round(($t_z - $t_a) / ($t_b - $t_a)))}]
    if {$periods < $least} {
        error "window: $periods whole periods, fewer than $least"
    }
    return [expr {$periods / ($t_z - $t_a)}]
}

# First error line of an oscillator run, or nothing. The varactor model's
# cosh overflows on wild Newton iterations while the operating point steps
# gmin, and ngspice rejects those iterations, so that message passes before
# the initial solution and fails after it.
proc spurmeas::oscillator_log_error {log} {
    set solved 0
    foreach line [split $log \n] {
        if {[string match "Initial Transient Solution*" $line]} {
            set solved 1
        }
        if {!$solved && [regexp {^Error: \S+ out of range for cosh$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small} $line]} {
            return $line
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# calibration as the logic does it
# ------------------------------------------------------------------------------
# Parameter defaults of the sequencer's RTL, as a dict of the names asked for
proc spurmeas::sequencer_parameters {path names} {
    if {![file readable $path]} {
        error "sequencer parameters: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result [dict create]
    foreach name $names {
        set pattern "parameter\\s+int\\s+$name\\s*=\\s*(\[^,)\\s\]+)"
        set found [regexp -all -inline $pattern $text]
        if {[llength $found] != 2} {
            error "sequencer parameters: $name found [expr {[llength $found] / 2}] times in $path"
        }
        set value [lindex $found 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "sequencer parameters: $name = \"$value\" is not a whole number"
        }
        dict set result $name $value
    }
    return $result
}

# Count target in 1/256 of a count, in the sequencer's integer arithmetic
proc spurmeas::count_target {window ppm} {
    foreach value [list $window $ppm] {
        if {![string is integer -strict $value] || $value < 0} {
            error "count target: \"$value\" is not a whole number"
        }
    }
    return [expr {$window * 256 - ($window * 256 * $ppm) / 1000000}]
}

# Band whose frequency at one control voltage lies nearest the target,
# from the frequency of one band there. The bank adds capacitance in equal
# steps, so 1/f^2 grows by the fraction step of its value at that band for
# each code (code 0 is the highest band).
proc spurmeas::predict_band {band frequency target step {lowest 0} {highest 15}} {
    if {![string is integer -strict $band] || $band < $lowest || $band > $highest} {
        error "band prediction: band \"$band\" is not one of $lowest to $highest"
    }
    set frequency [positive $frequency "band prediction: frequency"]
    set target    [positive $target "band prediction: target"]
    set step      [positive $step "band prediction: step"]
    set best ""
    for {set trial $lowest} {$trial <= $highest} {incr trial} {
        set scale [expr {1.0 + $step * ($trial - $band)}]
        if {$scale <= 0} {
            continue
        }
        set error [expr {abs($frequency / sqrt($scale) - $target)}]
        if {$best eq "" || $error < $best_error} {
            set best $trial
            set best_error $error
        }
    }
    return $best
}

# Gain counts the sequencer can read from the oscillator at the low and
# high force, each window count the floor or ceiling of its exact value,
# lowest first
proc spurmeas::gain_counts {f_low f_high window ratio f_ref} {
    set f_low  [positive $f_low "gain counts: low frequency"]
    set f_high [positive $f_high "gain counts: high frequency"]
    set scale [expr {[positive $window "gain counts: window"] /
        ([positive $ratio "gain counts: ratio"] * [positive $f_ref "gain counts: reference"])}]
    set low  [expr {$f_low * $scale}]
    set high [expr {$f_high * $scale}]
    set counts {}
    foreach high_count [list [expr {entier(floor($high))}] [expr {entier(ceil($high))}]] {
        foreach low_count [list [expr {entier(floor($low))}] [expr {entier(ceil($low))}]] {
            lappend counts [expr {$high_count - $low_count}]
        }
    }
    return [lsort -integer -unique $counts]
}

# Smallest code from code_min whose product with the gain count reaches the
# trim product, rounded as the sequencer's TRIM state steps it
proc spurmeas::trim_code {gain {product 1311} {code_min 8} {code_max 63}} {
    if {![string is integer -strict $gain]} {
        error "trim: gain count \"$gain\" is not a whole number"
    }
    if {$gain <= 0 || $gain * (2 * $code_min - 1) >= 2 * $product} {
        error "trim: gain count $gain is outside the trim's range, calibration fails"
    }
    set code $code_min
    set sum [expr {$gain * (2 * $code_min + 1)}]
    while {$sum < 2 * $product} {
        if {$code == $code_max} {
            error "trim: gain count $gain needs a code above $code_max, calibration fails"
        }
        incr code
        incr sum [expr {2 * $gain}]
    }
    return $code
}

# ------------------------------------------------------------------------------
# gain of the chosen band
# ------------------------------------------------------------------------------
# A line through two {vtune frequency} points, as {gain vtune frequency} of
# its lower point. The frequency must rise with vtune.
proc spurmeas::chord {first second} {
    set points {}
    foreach point [list $first $second] {
        if {[llength $point] != 2} {
            error "chord: \"$point\" is not a pair"
        }
        lassign $point vtune frequency
        lappend points [list [number $vtune "chord: control voltage"] [positive $frequency "chord: frequency"]]
    }
    lassign [lsort -real -index 0 $points] low high
    lassign $low v_low f_low
    lassign $high v_high f_high
    if {$v_high == $v_low} {
        error "chord: control voltage $v_low given twice"
    }
    if {$f_high <= $f_low} {
        error "chord: frequency does not rise from $v_low to $v_high V"
    }
    return [list [expr {($f_high - $f_low) / ($v_high - $v_low)}] $v_low $f_low]
}

proc spurmeas::chord_frequency {line vtune} {
    lassign $line gain v_low f_low
    return [expr {$f_low + $gain * ([number $vtune "chord: control voltage"] - $v_low)}]
}

# Control voltage at which the line gives the target, which must lie inside
# low to high
proc spurmeas::chord_vtune {line target low high} {
    lassign $line gain v_low f_low
    set target [positive $target "lock point: target"]
    set vtune [expr {$v_low + ($target - $f_low) / $gain}]
    if {$vtune < $low || $vtune > $high} {
        error [format "lock point: %.4f GHz lies at %.3f V, outside %.2f to %.2f V" \
            [expr {$target / 1e9}] $vtune $low $high]
    }
    return $vtune
}

# ------------------------------------------------------------------------------
# operating point of an earlier run
# ------------------------------------------------------------------------------
# An .ic card from a solution dict: every node inside the named instances
# and every net listed, which must all be there, less the nodes in skip
proc spurmeas::held_nodes {solution instances nets skip} {
    foreach net $nets {
        if {![dict exists $solution $net]} {
            error "held nodes: no $net in the operating point"
        }
    }
    set entries {}
    dict for {node value} $solution {
        set value [number $value "held nodes: $node"]
        set instance [lindex [split $node .] 0]
        if {$node ni $skip && ($node in $nets || ([string match *.* $node] && $instance in $instances))} {
            lappend entries [format "v(%s)=%.9g" $node $value]
        }
    }
    if {![llength $entries]} {
        error "held nodes: none of $instances or $nets in the operating point"
    }
    set lines {}
    for {set index 0} {$index < [llength $entries]} {incr index 5} {
        lappend lines [join [lrange $entries $index [expr {$index + 4}]] " "]
    }
    return ".ic [join $lines "\n+ "]"
}
