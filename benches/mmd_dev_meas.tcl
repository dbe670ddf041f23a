# ==============================================================================
# mmd_dev_meas.tcl               divider cycle count of the divider deck
# ==============================================================================

package require Tcl 8.6
package provide mmd_dev_meas 1.0

namespace eval mmd_dev_meas {
    # columns of the deck's wrdata line
    variable columns {
        time input fb p3 p2 p1 p0 idd q1 clk2 q2 q3 mod1
    }
}

# ------------------------------------------------------------------------------
# reader
# ------------------------------------------------------------------------------
# Reads the table written with wr_singlescale and wr_vecnames into a dict of
# columns named as in the columns variable.
proc mmd_dev_meas::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "read_table: cannot read \"$path\""
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "read_table: $path: no data"
    }

    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $columns]} {
            error "read_table: $path line $row: [llength $line] fields, expected [llength $columns]"
        }
        foreach name $columns field $line {
            if {![string is double -strict $field] || $field != $field || abs($field) == Inf} {
                error "read_table: $path line $row: not a number: \"$field\""
            }
            dict lappend table $name [expr {double($field)}]
        }
        if {[lindex $line 0] <= $previous} {
            error "read_table: $path line $row: time does not increase"
        }
        set previous [lindex $line 0]
    }
    return $table
}

# ------------------------------------------------------------------------------
# edges and samples
# ------------------------------------------------------------------------------
# Rising crossings of level, by linear interpolation between samples.
proc mmd_dev_meas::rising {times values level} {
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

# Index of the first sample at or after time (bisection).
proc mmd_dev_meas::index_at {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# The last edge before time, or an error when there is none.
proc mmd_dev_meas::before {edges time what} {
    set found {}
    foreach edge $edges {
        if {$edge >= $time} {
            break
        }
        set found $edge
    }
    if {$found eq ""} {
        error "no $what edge before $time"
    }
    return $found
}

# P at every sample, from the four bit columns.
proc mmd_dev_meas::codes {table threshold} {
    lmap b3 [dict get $table p3] b2 [dict get $table p2] b1 [dict get $table p1] b0 [dict get $table p0] {
        expr {8 * ($b3 > $threshold) + 4 * ($b2 > $threshold) + 2 * ($b1 > $threshold) + ($b0 > $threshold)}
    }
}

# ------------------------------------------------------------------------------
# cycle count
# ------------------------------------------------------------------------------
# P present just before fb rise k - 1 sets the cycle from fb rise k to k + 1,
# which must hold 16 + P input cycles. Returns a dict with the list of cycles
# (index, start, P change after start, count, ratio), the number of wrong
# cycles, the mean delays from the input edge to fb (total and through Q1,
# clk2 and mod1) and the supply current over the counted cycles.
proc mmd_dev_meas::count {table vdd} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set input_edges [rising $times [dict get $table input] 0.0]
    set fb_edges [rising $times [dict get $table fb] $half]
    if {[llength $fb_edges] < 4} {
        error "count: [llength $fb_edges] fb edges, need at least 4"
    }
    set codes [codes $table $half]

    set cycles {}
    set wrong 0
    for {set k 2} {$k < [llength $fb_edges] - 1} {incr k} {
        set start [lindex $fb_edges $k]
        set stop [lindex $fb_edges $k+1]
        set count 0
        foreach edge $input_edges {
            if {$edge > $start && $edge <= $stop} {
                incr count
            }
        }
        set ratio [expr {16 + [lindex $codes [index_at $times [lindex $fb_edges $k-1]]-1]}]

        set first [index_at $times $start]
        set launch {}
        for {set i $first} {$i < [llength $codes]} {incr i} {
            if {[lindex $codes $i] != [lindex $codes $first]} {
                set launch [expr {[lindex $times $i] - $start}]
                break
            }
        }
        if {$count != $ratio} {
            incr wrong
        }
        lappend cycles [list $k $start $launch $count $ratio]
    }

    # delay from the input edge, traced back through Q1, clk2 and mod1
    set q1_edges [rising $times [dict get $table q1] 0.0]
    set clk2_edges [rising $times [dict get $table clk2] $half]
    set mod1_edges [rising $times [dict get $table mod1] $half]
    set sums {0.0 0.0 0.0 0.0 0.0}
    set traced 0
    foreach fb [lrange $fb_edges 2 end] {
        set a [before $mod1_edges $fb mod1]
        set b [before $clk2_edges $a clk2]
        set c [before $q1_edges $b Q1]
        set d [before $input_edges $c input]
        set sums [lmap sum $sums lag [list [expr {$fb - $d}] [expr {$c - $d}] \
            [expr {$b - $c}] [expr {$a - $b}] [expr {$fb - $a}]] {expr {$sum + $lag}}]
        incr traced
    }
    set delays [lmap sum $sums {expr {$sum / $traced}}]

    # supply current over the counted cycles, drawn current positive
    set from [lindex $fb_edges 2]
    set to [lindex $fb_edges end]
    set area 0.0
    set t0 {}
    foreach t1 $times v1 [dict get $table idd] {
        if {$t0 ne "" && $t1 > $from && $t0 < $to} {
            set left [expr {max($t0, $from)}]
            set right [expr {min($t1, $to)}]
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * (2 * $v0 + $slope * ($left + $right - 2 * $t0)) * ($right - $left)}]
        }
        set t0 $t1
        set v0 $v1
    }
    set current [expr {-$area / ($to - $from)}]

    return [dict create cycles $cycles wrong $wrong delays $delays current $current]
}
