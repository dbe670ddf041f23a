# ==============================================================================
# pumpmeas.tcl                   measurements of the pump and window benches
# ==============================================================================

namespace eval pumpmeas {}

# Tcl reads nan and inf as doubles, and ngspice prints them for failed values.
proc pumpmeas::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------
# The first line of an ngspice log that reports an error or a stopped run,
# or an empty string
proc pumpmeas::log_error {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted} $line]} {
            return $line
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# tables written by ngspice wrdata with wr_vecnames and wr_singlescale
# ------------------------------------------------------------------------------
proc pumpmeas::read_table {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact [string tolower $header] [string tolower $name]]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend columns $index
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $row: [llength $fields] fields, [llength $header] expected"
        }
        foreach name $names index $columns {
            set value [lindex $fields $index]
            if {![number $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# ------------------------------------------------------------------------------
# level crossings, linearly interpolated
# ------------------------------------------------------------------------------
proc pumpmeas::crossings {time signal level} {
    set result {}
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set before [expr {[lindex $signal [expr {$i - 1}]] - $level}]
        set after  [expr {[lindex $signal $i] - $level}]
        if {($before < 0 && $after >= 0) || ($before >= 0 && $after < 0)} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            set t [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
            lappend result $t [expr {$after >= 0 ? "rise" : "fall"}]
        }
    }
    return $result
}

proc pumpmeas::value_at {time signal t} {
    set count [llength $time]
    if {$count < 2 || $t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t lies outside the record"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 >= $t} {
            set t0 [lindex $time [expr {$i - 1}]]
            set v0 [lindex $signal [expr {$i - 1}]]
            set v1 [lindex $signal $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
}

# Part of a record between two times, as the time list and each signal.
proc pumpmeas::slice {time from to args} {
    set first [lsearch -bisect -real $time $from]
    set last  [lsearch -bisect -real $time $to]
    if {$from < [lindex $time 0] || $to > [lindex $time end] || $to <= $from} {
        error "record does not cover $from to $to"
    }
    set first [expr {max($first, 0)}]
    set result [list [lrange $time $first $last]]
    foreach signal $args {
        lappend result [lrange $signal $first $last]
    }
    return $result
}

# Time average by the trapezoid rule, with both ends interpolated.
proc pumpmeas::average {time signal from to} {
    lassign [slice $time $from $to $signal] times values
    set points [list $from [value_at $time $signal $from]]
    foreach t $times value $values {
        if {$t > $from && $t < $to} {
            lappend points $t $value
        }
    }
    lappend points $to [value_at $time $signal $to]
    set area 0.0
    for {set i 2} {$i < [llength $points]} {incr i 2} {
        set t0 [lindex $points [expr {$i - 2}]]
        set v0 [lindex $points [expr {$i - 1}]]
        set t1 [lindex $points $i]
        set v1 [lindex $points [expr {$i + 1}]]
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    return [expr {$area / ($to - $from)}]
}

# ------------------------------------------------------------------------------
# comparator thresholds from one slow sweep out and back
# ------------------------------------------------------------------------------
# The flag must switch exactly once each way. A flag that never switches or
# chatters has no threshold, so it is an error rather than a figure.
proc pumpmeas::flag_thresholds {time input flag level} {
    set edges [crossings $time $flag $level]
    set rises {}
    set falls {}
    foreach {t direction} $edges {
        lappend [expr {$direction eq "rise" ? "rises" : "falls"}] $t
    }
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "flag switched [llength $rises] times on and [llength $falls] times off, once each expected"
    }
    return [dict create \
        asserted   [value_at $time $input [lindex $rises 0]] \
        deasserted [value_at $time $input [lindex $falls 0]]]
}

proc pumpmeas::worst_error {values target} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst 0.0
    foreach value $values {
        if {![number $value]} {
            error "'$value' is not a number"
        }
        set error [expr {abs($value - $target)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# CPU seconds of this process and its reaped children (ngspice)
# ------------------------------------------------------------------------------
proc pumpmeas::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end]]
    # utime, stime, cutime and cstime, in ticks of 1/100 s
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

# ------------------------------------------------------------------------------
# pump currents a fixed delay after each code step
# ------------------------------------------------------------------------------
# steps holds {time code} pairs, static maps each code to its {up down}
# currents from a separate run. Each current is averaged over a window
# centred delay after the step, because trapezoidal integration leaves the
# current through a capacitive node ringing from one time point to the next.
# Returns {time code up_error down_error} in percent of the static current,
# signed, positive when the step run is high.
proc pumpmeas::step_errors {time up down steps static delay window} {
    if {[llength $steps] == 0 || [llength $steps] % 2} {
        error "steps must be time and code pairs"
    }
    set result {}
    foreach {t code} $steps {
        if {![dict exists $static $code] || [llength [dict get $static $code]] != 2} {
            error "no static up and down current at code $code"
        }
        lassign [dict get $static $code] up_static down_static
        if {$up_static <= 0 || $down_static <= 0} {
            error "static current at code $code is not positive"
        }
        set from [expr {$t + $delay - $window / 2.0}]
        set to   [expr {$t + $delay + $window / 2.0}]
        set up_now   [average $time $up $from $to]
        set down_now [average $time $down $from $to]
        lappend result $t $code \
            [expr {100.0 * ($up_now - $up_static) / $up_static}] \
            [expr {100.0 * ($down_now - $down_static) / $down_static}]
    }
    return $result
}
