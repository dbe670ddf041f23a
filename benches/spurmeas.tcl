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
# calibration as the logic does it
# ------------------------------------------------------------------------------
# Band table of the logic bench: vdd, then band and GHz at 0.4, 0.9, 1.4 V
proc spurmeas::read_bands {path} {
    if {![file readable $path]} {
        error "band table: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "vdd" && [llength $fields] == 2} {
            dict set table vdd [positive [lindex $fields 1] "band table line $number"]
            continue
        }
        if {[llength $fields] != 4 || ![string is integer -strict [lindex $fields 0]]} {
            error "band table line $number: \"$line\""
        }
        set band [lindex $fields 0]
        if {$band < 0 || $band > 15 || [dict exists $table band $band]} {
            error "band table line $number: band $band out of range or repeated"
        }
        dict set table band $band [lmap value [lrange $fields 1 end] {
            expr {1e9 * [positive $value "band table line $number"]}
        }]
    }
    if {![dict exists $table vdd] || ![dict exists $table band] || [dict size [dict get $table band]] != 16} {
        error "band table $path: needs vdd and all 16 bands"
    }
    return $table
}

# Parabola through 0.4, 0.9 and 1.4 V as the logic bench fits it, in Hz
proc spurmeas::frequency {row vtune} {
    lassign $row f_low f_mid f_high
    set x [expr {$vtune - 0.9}]
    return [expr {$f_mid + ($f_high - $f_low) * $x + 2.0 * ($f_high - 2.0 * $f_mid + $f_low) * $x * $x}]
}

proc spurmeas::local_gain {row vtune} {
    lassign $row f_low f_mid f_high
    return [expr {($f_high - $f_low) + 4.0 * ($f_high - 2.0 * $f_mid + $f_low) * ($vtune - 0.9)}]
}

# Band whose frequency at the 0.9 V force is nearest the search target
proc spurmeas::band {table target} {
    set target [positive $target "band: target"]
    set best ""
    dict for {band row} [dict get $table band] {
        set miss [expr {abs([frequency $row 0.9] - $target)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $band
            set best_miss $miss
        }
    }
    return $best
}

# Control voltage of a band at frequency, by bisection inside 0 to 1.8 V
proc spurmeas::lock_point {row target} {
    set target [positive $target "lock point: target"]
    set low 0.0
    set high 1.8
    if {([frequency $row $low] - $target) * ([frequency $row $high] - $target) > 0} {
        error "lock point: the band does not reach [expr {$target / 1e9}] GHz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {([frequency $row $low] - $target) * ([frequency $row $middle] - $target) <= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Difference of the divided-clock counts over window reference cycles at
# the two forced voltages, before it is rounded to a whole count
proc spurmeas::gain_count {row ratio f_ref window} {
    set ratio  [positive $ratio "gain count: ratio"]
    set f_ref  [positive $f_ref "gain count: reference"]
    set window [positive $window "gain count: window"]
    return [expr {([frequency $row 1.3] - [frequency $row 0.5]) * $window / ($ratio * $f_ref)}]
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

# Largest local gain over the lock points of the given frequencies, each of
# which must lie inside the tuning window
proc spurmeas::worst_gain {row frequencies v_low v_high} {
    if {![llength $frequencies]} {
        error "worst gain: no frequency given"
    }
    set worst ""
    foreach frequency $frequencies {
        set vtune [lock_point $row $frequency]
        if {$vtune < $v_low || $vtune > $v_high} {
            error [format "worst gain: %.4f GHz needs %.3f V, outside %.2f to %.2f V" \
                [expr {$frequency / 1e9}] $vtune $v_low $v_high]
        }
        set gain [local_gain $row $vtune]
        if {$worst eq "" || $gain > $worst} {
            set worst $gain
        }
    }
    return $worst
}
