# ==============================================================================
# outbuf_meas.tcl                output buffer waveform measurements
# ==============================================================================

package require Tcl 8.6
package provide outbuf_meas 1.0

namespace eval outbuf_meas {}

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------
proc outbuf_meas::number {text where} {
    # nan and inf pass string is double, and ngspice prints them when a run
    # diverges
    if {![string is double -strict $text] || $text != $text || abs($text) == Inf} {
        error "$where: not a number: \"$text\""
    }
    return [expr {double($text)}]
}

# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------
# Reads a wrdata table written with wr_singlescale and wr_vecnames and returns
# a dict from each requested column name to its list of values.
proc outbuf_meas::read_columns {path names} {
    if {![file readable $path]} {
        error "read_columns: cannot read \"$path\""
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "read_columns: $path: no data"
    }

    set header [lindex $lines 0]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "read_columns: $path: no column \"$name\""
        }
        lappend indices $index
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "read_columns: $path line $row: [llength $line] fields, header has [llength $header]"
        }
        foreach name $names index $indices {
            dict lappend columns $name [number [lindex $line $index] "$path line $row"]
        }
    }

    set previous -Inf
    foreach time [dict get $columns [lindex $names 0]] {
        if {$time <= $previous} {
            error "read_columns: $path: [lindex $names 0] does not increase at $time"
        }
        set previous $time
    }
    return $columns
}

# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------
# Returns {rising falling}, the times at which values crosses level, each
# found by linear interpolation between samples.
proc outbuf_meas::crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings: need two equal lists of at least two samples"
    }
    set rising {}
    set falling {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level) != ($v1 < $level)} {
            set when [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$v1 >= $level} {
                lappend rising $when
            } else {
                lappend falling $when
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return [list $rising $falling]
}

proc outbuf_meas::first_after {edges time} {
    foreach edge $edges {
        if {$edge >= $time} {
            return $edge
        }
    }
    return {}
}

# ------------------------------------------------------------------------------
# duty cycle and settled levels
# ------------------------------------------------------------------------------
# Duty cycle in percent over periods whole periods, from the first rising
# edge at or after start.
proc outbuf_meas::duty {rising falling start periods} {
    set first [first_after $rising $start]
    if {$first eq ""} {
        error "duty: no rising edge after $start"
    }
    set high 0.0
    set edge $first
    for {set k 0} {$k < $periods} {incr k} {
        set fall [first_after $falling $edge]
        if {$fall eq ""} {
            error "duty: falling edge [expr {$k + 1}] of $periods missing"
        }
        set next [first_after $rising $fall]
        if {$next eq ""} {
            error "duty: rising edge [expr {$k + 2}] of [expr {$periods + 1}] missing"
        }
        set high [expr {$high + $fall - $edge}]
        set edge $next
    }
    return [expr {100.0 * $high / ($edge - $first)}]
}

# Trapezoidal mean of values from t_from to t_to.
proc outbuf_meas::mean {times values t_from t_to} {
    if {$t_to <= $t_from} {
        error "mean: empty window $t_from to $t_to"
    }
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "mean: window $t_from to $t_to outside the record"
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $t_from)}]
        set right [expr {min($t1, $t_to)}]
        if {$right > $left} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($left - $t0)}]
            set vb [expr {$v0 + $slope * ($right - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($right - $left)}]
        }
        if {$t1 >= $t_to} {
            break
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($t_to - $t_from)}]
}

# Returns {high low}: the mean level of the high and of the low half periods
# of periods whole periods from the first rising edge at or after start. Each
# half period is averaged only from the fraction from to the fraction to of
# its length after its crossing, which leaves out the edges, their overshoot
# and the kick that comes ahead of the next edge.
proc outbuf_meas::settled_levels {times values rising falling start periods from to} {
    if {$from < 0 || $to > 1 || $from >= $to} {
        error "settled_levels: window $from to $to is not inside a half period"
    }
    set edge [first_after $rising $start]
    if {$edge eq ""} {
        error "settled_levels: no rising edge after $start"
    }
    set highs {}
    set lows {}
    for {set k 0} {$k < $periods} {incr k} {
        set fall [first_after $falling $edge]
        set next [expr {$fall eq "" ? "" : [first_after $rising $fall]}]
        if {$next eq ""} {
            error "settled_levels: edges of period [expr {$k + 1}] of $periods missing"
        }
        set width [expr {$fall - $edge}]
        lappend highs [mean $times $values \
            [expr {$edge + $from * $width}] [expr {$edge + $to * $width}]]
        set width [expr {$next - $fall}]
        lappend lows [mean $times $values \
            [expr {$fall + $from * $width}] [expr {$fall + $to * $width}]]
        set edge $next
    }
    set high [expr {[tcl::mathop::+ {*}$highs] / $periods}]
    set low [expr {[tcl::mathop::+ {*}$lows] / $periods}]
    return [list $high $low]
}

# ------------------------------------------------------------------------------
# worst of the two sides
# ------------------------------------------------------------------------------
proc outbuf_meas::worst_duty {duties} {
    if {[llength $duties] == 0} {
        error "worst_duty: no values"
    }
    set worst [lindex $duties 0]
    foreach duty $duties {
        if {abs($duty - 50.0) > abs($worst - 50.0)} {
            set worst $duty
        }
    }
    return $worst
}

proc outbuf_meas::worst_swing {swings} {
    if {[llength $swings] == 0} {
        error "worst_swing: no values"
    }
    return [tcl::mathfunc::min {*}$swings]
}

# ------------------------------------------------------------------------------
# harmonics of a periodic record
# ------------------------------------------------------------------------------
# Fourier terms of values over whole periods of frequency from t_from, as a
# list {dc {amplitude phase} ...} for harmonics 1 to count, each term
# amplitude * sin(h * 2 pi f (t - t_from) + phase) with phase in degrees.
# The record is resampled linearly at points steps a period.
proc outbuf_meas::harmonics {times values frequency t_from periods count {points 2000}} {
    set period [expr {1.0 / $frequency}]
    set t_to [expr {$t_from + $periods * $period}]
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "harmonics: $periods periods from $t_from run outside the record"
    }
    set samples [expr {$periods * $points}]
    set step [expr {$periods * $period / $samples}]
    set pi [expr {acos(-1)}]

    set resampled {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $samples} {incr k} {
        set t [expr {$t_from + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend resampled [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }

    set result [list [expr {[tcl::mathop::+ {*}$resampled] / $samples}]]
    for {set h 1} {$h <= $count} {incr h} {
        set sine 0.0
        set cosine 0.0
        set k 0
        foreach v $resampled {
            set angle [expr {2 * $pi * $h * $k / double($points)}]
            set sine [expr {$sine + $v * sin($angle)}]
            set cosine [expr {$cosine + $v * cos($angle)}]
            incr k
        }
        set sine [expr {2 * $sine / $samples}]
        set cosine [expr {2 * $cosine / $samples}]
        lappend result [list [expr {hypot($sine, $cosine)}] \
            [expr {atan2($cosine, $sine) * 180 / $pi}]]
    }
    return $result
}
