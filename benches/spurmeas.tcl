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

# Error of a window count against its target in 1/256 of a count. The
# count is taken at its exact value, the mean over the window's phase.
proc spurmeas::count_error {frequency window ratio f_ref target} {
    set frequency [positive $frequency "count error: frequency"]
    set window    [positive $window "count error: window"]
    set ratio     [positive $ratio "count error: ratio"]
    set f_ref     [positive $f_ref "count error: reference"]
    set target    [number $target "count error: target"]
    return [expr {256.0 * $window * $frequency / ($ratio * $f_ref) - $target}]
}

# Band search of the sequencer: a binary search from band 8 over windows of
# SEARCH_WINDOW (code 0 is the highest band), then the long count of the
# chosen band and of its neighbour toward the target, keeping the nearer.
# measure is a command prefix that returns the frequency of a band at the
# middle force, called with the band and the stage (search or check). The
# result is a dict of band, error and trials.
proc spurmeas::band_search {measure parameters ratio f_ref} {
    foreach name {SEARCH_WINDOW CHECK_WINDOW TARGET_PPM BAND_RANGE_PPM} {
        if {![dict exists $parameters $name]} {
            error "band search: no $name"
        }
        set $name [dict get $parameters $name]
    }
    set search_target [count_target $SEARCH_WINDOW $TARGET_PPM]
    set check_target  [count_target $CHECK_WINDOW $TARGET_PPM]
    set check_range   [expr {($CHECK_WINDOW * 256 * $BAND_RANGE_PPM) / 1000000}]
    set trials {}

    set trial 8
    set mask 8
    while 1 {
        set frequency [{*}$measure $trial search]
        lappend trials $trial $frequency
        set error [count_error $frequency $SEARCH_WINDOW $ratio $f_ref $search_target]
        set kept [expr {$error > 0 ? $trial : ($trial & ~$mask)}]
        if {$mask == 1} {
            break
        }
        set mask [expr {$mask >> 1}]
        set trial [expr {$kept | $mask}]
    }

    set best $kept
    set frequency [{*}$measure $best check]
    set best_error [count_error $frequency $CHECK_WINDOW $ratio $f_ref $check_target]
    lappend trials $best $frequency
    if {($best_error > 0 && $best != 15) || ($best_error <= 0 && $best != 0)} {
        set neighbour [expr {$best_error > 0 ? $best + 1 : $best - 1}]
        set frequency [{*}$measure $neighbour check]
        lappend trials $neighbour $frequency
        set error [count_error $frequency $CHECK_WINDOW $ratio $f_ref $check_target]
        if {abs($error) < abs($best_error)} {
            set best $neighbour
            set best_error $error
        }
    }
    if {abs($best_error) > $check_range} {
        error [format "band search: band %d misses the target by %.1f counts of 256, over %d, calibration fails" \
            $best [expr {abs($best_error)}] $check_range]
    }
    return [dict create band $best error $best_error trials $trials]
}

# Frequency of a band by the LC law 1/f^2 = a + b*band through the two
# known bands nearest it; known is a dict of band and frequency
proc spurmeas::lc_predict {known band} {
    if {[dict size $known] < 2} {
        error "LC law: needs two bands, has [dict size $known]"
    }
    set order [lsort -integer -index 1 [lsort -integer -index 0 \
        [lmap key [dict keys $known] {list $key [expr {abs($key - $band)}]}]]]
    lassign [lindex $order 0] b0
    lassign [lindex $order 1] b1
    set y0 [expr {1.0 / [positive [dict get $known $b0] "LC law: band $b0"] ** 2}]
    set y1 [expr {1.0 / [positive [dict get $known $b1] "LC law: band $b1"] ** 2}]
    set y [expr {$y0 + ($y1 - $y0) * ($band - $b0) / double($b1 - $b0)}]
    if {$y <= 0} {
        error "LC law: no frequency for band $band"
    }
    return [expr {1.0 / sqrt($y)}]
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
# tuning curve of the chosen band
# ------------------------------------------------------------------------------
# A curve is a list of {vtune frequency} points, three of them, through
# which a parabola is taken.
proc spurmeas::curve_check {points} {
    if {[llength $points] != 3} {
        error "curve: [llength $points] points, not 3"
    }
    set previous ""
    foreach point [lsort -real -index 0 $points] {
        if {[llength $point] != 2} {
            error "curve: \"$point\" is not a pair"
        }
        lassign $point vtune frequency
        number $vtune "curve: control voltage"
        positive $frequency "curve: frequency"
        if {$previous ne "" && $vtune <= [lindex $previous 0]} {
            error "curve: control voltage $vtune given twice"
        }
        if {$previous ne "" && $frequency <= [lindex $previous 1]} {
            error "curve: frequency does not rise from [lindex $previous 0] to $vtune V"
        }
        set previous $point
    }
    return [lsort -real -index 0 $points]
}

proc spurmeas::curve_frequency {points vtune} {
    set sum 0.0
    foreach this $points {
        lassign $this x_this f_this
        set weight 1.0
        foreach other $points {
            set x_other [lindex $other 0]
            if {$x_other != $x_this} {
                set weight [expr {$weight * ($vtune - $x_other) / ($x_this - $x_other)}]
            }
        }
        set sum [expr {$sum + $weight * $f_this}]
    }
    return $sum
}

proc spurmeas::curve_gain {points vtune} {
    set sum 0.0
    foreach this $points {
        lassign $this x_this f_this
        set others {}
        set denominator 1.0
        foreach other $points {
            set x_other [lindex $other 0]
            if {$x_other != $x_this} {
                lappend others $x_other
                set denominator [expr {$denominator * ($x_this - $x_other)}]
            }
        }
        lassign $others a b
        set sum [expr {$sum + $f_this * (2.0 * $vtune - $a - $b) / $denominator}]
    }
    return $sum
}

# Control voltage at which the curve gives the target, by bisection inside
# low to high
proc spurmeas::lock_point {points target low high} {
    set points [curve_check $points]
    set target [positive $target "lock point: target"]
    set f_low  [curve_frequency $points $low]
    set f_high [curve_frequency $points $high]
    if {($f_low - $target) * ($f_high - $target) > 0} {
        error [format "lock point: %.4f GHz lies outside %.4f to %.4f GHz of %.2f to %.2f V" \
            [expr {$target / 1e9}] [expr {$f_low / 1e9}] [expr {$f_high / 1e9}] $low $high]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {($f_low - $target) * ([curve_frequency $points $middle] - $target) <= 0} {
            set high $middle
        } else {
            set low $middle
            set f_low [curve_frequency $points $low]
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Largest local gain over the lock points of the given frequencies, each of
# which must lie inside the tuning window
proc spurmeas::worst_gain {points frequencies low high} {
    if {![llength $frequencies]} {
        error "worst gain: no frequency given"
    }
    set points [curve_check $points]
    set worst ""
    foreach frequency $frequencies {
        set vtune [lock_point $points $frequency $low $high]
        set gain [curve_gain $points $vtune]
        if {$gain <= 0} {
            error [format "worst gain: the curve does not rise at %.3f V" $vtune]
        }
        if {$worst eq "" || $gain > $worst} {
            set worst $gain
        }
    }
    return $worst
}
