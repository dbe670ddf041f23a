# ==============================================================================
# vcomeas.tcl                    oscillator bench measurements
# ==============================================================================

package require Tcl 8.6
package provide vcomeas 1.0

namespace eval vcomeas {}

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------
proc vcomeas::number {text where} {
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
proc vcomeas::read_columns {path names} {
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
# frequency
# ------------------------------------------------------------------------------
# Times at which values rises through level, by linear interpolation
proc vcomeas::rising_crossings {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "rising_crossings: need two equal lists of at least two samples"
    }
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# Frequency over the whole periods between the first rising zero crossing at
# or after start and the last one. The periods are split into an early and a
# late half, and a record whose halves differ by more than tolerance_ppm of
# the frequency fails, since the kick has not died away. Returns a dict of
# frequency, cycles, drift_ppm (late half less early half) and the swing
# (largest less smallest value) of each half.
proc vcomeas::frequency {times values start least_cycles tolerance_ppm} {
    set edges {}
    foreach edge [rising_crossings $times $values 0.0] {
        if {$edge >= $start} {
            lappend edges $edge
        }
    }
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < $least_cycles} {
        error "frequency: $cycles whole periods after [format %.3g $start] s, need $least_cycles"
    }
    set middle [expr {$cycles / 2}]
    set first  [lindex $edges 0]
    set centre [lindex $edges $middle]
    set last   [lindex $edges end]
    set frequency [expr {$cycles / ($last - $first)}]
    set early [expr {$middle / ($centre - $first)}]
    set late  [expr {($cycles - $middle) / ($last - $centre)}]
    set drift [expr {($late - $early) / $frequency * 1e6}]
    if {abs($drift) > $tolerance_ppm} {
        error [format "frequency: the late half runs %+.0f ppm from the early half, over %.0f ppm" \
            $drift $tolerance_ppm]
    }

    set swings {}
    foreach {from to} [list $first $centre $centre $last] {
        set high -Inf
        set low Inf
        foreach t $times v $values {
            if {$t >= $from && $t <= $to} {
                set high [expr {max($high, $v)}]
                set low  [expr {min($low, $v)}]
            }
        }
        lappend swings [expr {$high - $low}]
    }
    return [dict create frequency $frequency cycles $cycles drift_ppm $drift swings $swings]
}

# Mean period over the whole periods between the first and the last rising
# zero crossing inside from to to
proc vcomeas::period_between {times values from to} {
    if {$to <= $from} {
        error "period_between: the window [format %.4g $from] to [format %.4g $to] s is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "period_between: the window %.4g to %.4g s is not inside the record" $from $to]
    }
    set edges {}
    foreach edge [rising_crossings $times $values 0.0] {
        if {$edge >= $from && $edge <= $to} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 3} {
        error [format "period_between: %d rising crossings from %.4g to %.4g s, need 3" \
            [llength $edges] $from $to]
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# Change of the period from the early window to the late one, in ppm of the
# late period; each window is {from to}. Positive when the period grows.
proc vcomeas::settling_ppm {times values early late} {
    if {[llength $early] != 2 || [llength $late] != 2} {
        error "settling_ppm: a window is not a {from to} pair"
    }
    if {[lindex $late 0] < [lindex $early 1]} {
        error "settling_ppm: the late window starts before the early one ends"
    }
    set first [period_between $times $values {*}$early]
    set last  [period_between $times $values {*}$late]
    return [expr {($last - $first) / $last * 1e6}]
}

# Time-weighted mean of values from from to to, by the trapezoid rule
proc vcomeas::mean_between {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "mean_between: need two equal lists of at least two samples"
    }
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error [format "mean_between: the window %.4g to %.4g s is not inside the record" $from $to]
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# Bias reference that a deck printed as "VCOREF index value" at the start of
# point index, which must lie within low to high
proc vcomeas::start_reference {log index low high} {
    set found [regexp -all -inline -line "^VCOREF [string map {. \\.} $index] (\\S+)\$" $log]
    if {[llength $found] == 0} {
        error "start_reference: no bias reference printed for point $index"
    }
    if {[llength $found] > 2} {
        error "start_reference: point $index printed its bias reference twice"
    }
    set vref [number [lindex $found 1] "start_reference: point $index"]
    if {$vref < $low || $vref > $high} {
        error [format "start_reference: bias reference at %.3f V, outside %.2f to %.2f V" $vref $low $high]
    }
    return $vref
}

# Splits the log of a deck that echoes "VCOBEGIN index" ahead of each point
# into a dict from each index to the lines of its point, and from "" to the
# lines before the first point.
proc vcomeas::point_logs {log} {
    set parts [dict create "" {}]
    set index ""
    foreach line [split $log \n] {
        if {[regexp {^VCOBEGIN (\S+)\s*$} $line -> index]} {
            if {[dict exists $parts $index]} {
                error "point_logs: point $index begins twice"
            }
            dict set parts $index {}
            continue
        }
        if {[regexp {^VCOBEGIN} $line]} {
            error "point_logs: unreadable line \"$line\""
        }
        dict append parts $index "$line\n"
    }
    if {[dict size $parts] == 1} {
        error "point_logs: no point begins in the log"
    }
    return $parts
}

# First line of an ngspice log that reports a failure, or "" when none
# does. The varactor model's cosh overflows in rejected Newton steps, which
# pass. A run that stops in its last step before stop has its whole record
# (the bench checks the record's length), and any other stop fails.
proc vcomeas::log_error {text stop} {
    foreach line [split $text \n] {
        if {[regexp {Timestep too small; time = (\S+),} $line -> at]
                && [string is double -strict $at] && $at >= 0.999 * $stop} {
            continue
        }
        if {[regexp {^Error: \S+ out of range for cosh$|^\s*in line b\.\S+\.bcg$|^tran simulation\(s\) aborted$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted|could not be simulated} $line]} {
            return $line
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# band overlap
# ------------------------------------------------------------------------------
# bands maps each code 0 to 15 to the {lowest highest} frequencies it reaches
# inside the tuning window. Each pair of adjacent codes in which either band
# meets low to high is judged by its overlap, the length of the shared part
# of the two bands, negative for a gap. Returns {overlap code code} of the
# least overlap.
proc vcomeas::least_overlap {bands low high} {
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $bands $code]} {
            error "least_overlap: no band $code"
        }
        lassign [dict get $bands $code] bottom top
        number $bottom "least_overlap: band $code"
        number $top "least_overlap: band $code"
        if {$top < $bottom} {
            error "least_overlap: band $code runs from $bottom down to $top"
        }
    }
    set least {}
    for {set code 0} {$code < 15} {incr code} {
        set next [expr {$code + 1}]
        lassign [dict get $bands $code] bottom_a top_a
        lassign [dict get $bands $next] bottom_b top_b
        if {($top_a < $low || $bottom_a > $high) && ($top_b < $low || $bottom_b > $high)} {
            continue
        }
        set overlap [expr {min($top_a, $top_b) - max($bottom_a, $bottom_b)}]
        if {$least eq "" || $overlap < [lindex $least 0]} {
            set least [list $overlap $code $next]
        }
    }
    if {$least eq ""} {
        error "least_overlap: no band reaches into $low to $high"
    }
    return $least
}

# ------------------------------------------------------------------------------
# band search of the sequencer
# ------------------------------------------------------------------------------
# Default values of the sequencer's parameters that the band search uses, read
# from the RTL so that the bench follows it. Returns a dict with the keys
# search_window, check_window, target_ppm and range_ppm.
proc vcomeas::sequencer_parameters {path} {
    if {[catch {open $path r} channel]} {
        error "sequencer_parameters: cannot read \"$path\""
    }
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach {name key} {SEARCH_WINDOW search_window CHECK_WINDOW check_window
            TARGET_PPM target_ppm BAND_RANGE_PPM range_ppm} {
        set found [regexp -all -inline "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)\\s*\[,)\]" $text]
        if {[llength $found] != 2} {
            error "sequencer_parameters: $path: parameter $name not found once"
        }
        dict set result $key [lindex $found 1]
    }
    if {[dict get $result search_window] == 0 || [dict get $result check_window] == 0} {
        error "sequencer_parameters: $path: a window of 0 cycles"
    }
    return $result
}

# Parameters of the search, the sequencer's defaults unless given
proc vcomeas::search_settings {parameters} {
    set settings [dict create ratio 30 reference 100e6 search_window 128 check_window 1024 \
        target_ppm 0 range_ppm 10000 phase {}]
    dict for {key value} $parameters {
        if {![dict exists $settings $key]} {
            error "search_settings: unknown parameter $key"
        }
        dict set settings $key $value
    }
    return $settings
}

# A count as a window reads it, the expected value when phase is empty
proc vcomeas::read_count {expected phase} {
    if {$phase eq ""} {
        return $expected
    }
    return [expr {floor($expected + $phase)}]
}

# The search of lilac_sequencer on the oscillator frequencies at the forced
# vctrl, given by the dict frequencies from code to Hz. Each count is its
# expected value, the window's reference cycles times the divided frequency
# over the reference, and the targets are the RTL's integer ones in 1/256 of
# a count. With phase given (0 to 1), each count is instead whole, the
# expected value plus phase rounded down, as a window that starts that far
# into a divided cycle reads it. After the binary steps the chosen band is
# counted long, then its neighbours toward the target one by one while each
# is nearer and still on the same side. Returns {need CODE} when a code that
# the search visits is missing, else {band CODE visited CODES}.
proc vcomeas::band_search {frequencies {parameters {}}} {
    set settings [search_settings $parameters]
    dict with settings {}
    set search_target [expr {$search_window * 256 - ($search_window * 256 * $target_ppm) / 1000000}]
    set check_target  [expr {$check_window * 256 - ($check_window * 256 * $target_ppm) / 1000000}]
    set check_range   [expr {($check_window * 256 * $range_ppm) / 1000000}]
    set visited {}

    # binary steps, code 0 the highest band
    set kept 0
    foreach mask {8 4 2 1} {
        set trial [expr {$kept | $mask}]
        if {![dict exists $frequencies $trial]} {
            return [list need $trial]
        }
        lappend visited $trial
        set count [read_count [expr {$search_window * [dict get $frequencies $trial] / ($ratio * $reference)}] $phase]
        if {$count * 256 > $search_target} {
            set kept $trial
        }
    }

    # long counts
    set band $kept
    set error {}
    while 1 {
        if {![dict exists $frequencies $band]} {
            return [list need $band]
        }
        lappend visited $band
        set count [read_count [expr {$check_window * [dict get $frequencies $band] / ($ratio * $reference)}] $phase]
        set other [expr {$count * 256 - $check_target}]
        if {$error ne "" && abs($other) >= abs($error)} {
            set band $best
            break
        }
        set best $band
        set error_before $error
        set error $other
        if {$error_before ne "" && ($error > 0) != ($error_before > 0)} {
            break
        }
        if {$error > 0 && $band != 15} {
            incr band
        } elseif {$error <= 0 && $band != 0} {
            incr band -1
        } else {
            break
        }
    }
    if {abs($error) > $check_range} {
        return [list band {} visited $visited]
    }
    return [list band $best visited $visited]
}

# Oscillator frequency at which a binary step of that search keeps its bit
proc vcomeas::search_threshold {{parameters {}}} {
    set settings [search_settings $parameters]
    dict with settings {}
    set search_target [expr {$search_window * 256 - ($search_window * 256 * $target_ppm) / 1000000}]
    return [expr {$search_target / 256.0 / $search_window * $ratio * $reference}]
}

# Oscillator frequency that the long counts aim at
proc vcomeas::check_target {{parameters {}}} {
    set settings [search_settings $parameters]
    dict with settings {}
    set target [expr {$check_window * 256 - ($check_window * 256 * $target_ppm) / 1000000}]
    return [expr {$target / 256.0 / $check_window * $ratio * $reference}]
}

# Farthest that the chosen band's frequency at the forced vctrl can lie from
# the check target: half the larger band step to a neighbour, plus one count
# of the long window, since each count reads up to one edge high or low.
proc vcomeas::lock_bound {steps {parameters {}}} {
    set settings [search_settings $parameters]
    dict with settings {}
    if {[llength $steps] == 0} {
        error "lock_bound: no band step"
    }
    set largest 0.0
    foreach step $steps {
        number $step "lock_bound: step"
        if {$step <= 0} {
            error "lock_bound: a band step of $step Hz does not fall with the code"
        }
        set largest [expr {max($largest, $step)}]
    }
    return [expr {$largest / 2.0 + $ratio * $reference / $check_window}]
}

# ------------------------------------------------------------------------------
# tuning curve
# ------------------------------------------------------------------------------
# points holds {vtune frequency} pairs of one band at one temperature. Returns
# {vtune extrapolated}: the control voltage at which the curve reaches target,
# interpolated between the measured points that bracket it, or extrapolated
# from the two nearest points when none does. The curve must rise.
proc vcomeas::vtune_at {points target} {
    if {[llength $points] < 2} {
        error "vtune_at: need two points, got [llength $points]"
    }
    set points [lsort -real -index 0 $points]
    set previous {}
    foreach point $points {
        lassign $point vtune frequency
        number $vtune "vtune_at: vtune"
        number $frequency "vtune_at: frequency"
        if {$previous ne "" && ($vtune <= [lindex $previous 0] || $frequency <= [lindex $previous 1])} {
            error "vtune_at: the curve does not rise at $vtune V"
        }
        set previous $point
    }

    set extrapolated 1
    if {$target < [lindex $points 0 1]} {
        set pair [lrange $points 0 1]
    } elseif {$target > [lindex $points end 1]} {
        set pair [lrange $points end-1 end]
    } else {
        set extrapolated 0
        foreach below [lrange $points 0 end-1] above [lrange $points 1 end] {
            if {$target <= [lindex $above 1]} {
                set pair [list $below $above]
                break
            }
        }
    }
    lassign $pair first second
    lassign $first v0 f0
    lassign $second v1 f1
    return [list [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}] $extrapolated]
}

# Least distance of the voltages from the edges low and high of the window,
# negative for a voltage outside it
proc vcomeas::window_margin {voltages low high} {
    if {[llength $voltages] == 0} {
        error "window_margin: no voltages"
    }
    set least Inf
    foreach vtune $voltages {
        number $vtune "window_margin"
        set least [expr {min($least, $vtune - $low, $high - $vtune)}]
    }
    return $least
}
