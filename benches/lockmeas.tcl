# ----------------------------------------------------------------------------
# lockmeas.tcl    Lock bench waveform measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide lockmeas 1.0

namespace eval lockmeas {
    namespace export read_columns rising_edges mean_period phase_errors \
        settle sample_word distinct mean_power
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc lockmeas::number {text where} {
    # Reject nan and inf, which Tcl accepts as doubles and ngspice prints when
    # a run diverges.
    if {![string is double -strict $text] || $text != $text || abs($text) == Inf} {
        error "$where: not a number: \"$text\""
    }
    return [expr {double($text)}]
}

proc lockmeas::need_count {list least what} {
    if {[llength $list] < $least} {
        error "$what: need at least $least values, got [llength $list]"
    }
}

proc lockmeas::need_same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what: lengths differ ([llength $first] and [llength $second])"
    }
}

proc lockmeas::need_increasing {list what} {
    set previous -Inf
    foreach value $list {
        set value [number $value $what]
        if {$value <= $previous} {
            error "$what: values do not increase at $value"
        }
        set previous $value
    }
}

proc lockmeas::need_positive_integer {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what: not a positive integer: \"$value\""
    }
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

proc lockmeas::read_lines {path} {
    if {![file readable $path]} {
        error "read_columns: cannot read \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    return $lines
}

proc lockmeas::header_index {header name path} {
    set found [lsearch -all -exact $header $name]
    if {[llength $found] == 0} {
        error "read_columns: $path: no column \"$name\""
    }
    # Without wr_singlescale ngspice writes a time column before every vector.
    if {[llength $found] > 1} {
        error "read_columns: $path: column \"$name\" appears [llength $found] times"
    }
    return [lindex $found 0]
}

proc lockmeas::read_columns {path names} {
    set lines [read_lines $path]
    set header [string tolower [lindex $lines 0]]
    if {$header eq "" || [string is double -strict [lindex $header 0]]} {
        error "read_columns: $path: no header line"
    }
    if {[lindex $header 0] ne "time"} {
        error "read_columns: $path: first column is not time"
    }

    # ngspice writes vector names in lower case
    set wanted [linsert $names 0 time]
    set indices {}
    foreach name $wanted {
        lappend indices [header_index $header [string tolower $name] $path]
    }

    set rows [lrange $lines 1 end]
    need_count $rows 2 "read_columns: $path: data rows"
    set width [llength $header]
    set columns [lrepeat [llength $wanted] {}]
    set row_number 0
    foreach row $rows {
        incr row_number
        set where "read_columns: $path: data row $row_number"
        if {[llength $row] != $width} {
            error "$where: [llength $row] fields, header has $width"
        }
        set fields {}
        foreach field $row {
            lappend fields [number $field $where]
        }
        set column 0
        foreach index $indices {
            lset columns $column end+1 [lindex $fields $index]
            incr column
        }
    }

    set result {}
    foreach name $wanted values $columns {
        dict set result $name $values
    }
    need_increasing [dict get $result time] "read_columns: $path: time"
    return $result
}

# ----------------------------------------------------------------------------
# Edges and interpolation
# ----------------------------------------------------------------------------

proc lockmeas::rising_edges {times values threshold} {
    need_same_length $times $values rising_edges
    need_count $times 2 rising_edges
    set threshold [number $threshold "rising_edges: threshold"]

    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$last_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $last_value) / ($value - $last_value)}]
            lappend edges [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

proc lockmeas::mean_period {edges} {
    need_count $edges 2 mean_period
    need_increasing $edges "mean_period: edges"
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

# Index i with times(i) <= time <= times(i+1), by bisection
proc lockmeas::bracket {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "time $time is outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc lockmeas::interpolate {times values time} {
    set index [bracket $times $time]
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

proc lockmeas::median {list} {
    set sorted [lsort -real $list]
    set count [llength $sorted]
    set half [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $half]
    }
    return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

proc lockmeas::differences {list} {
    set result {}
    foreach previous [lrange $list 0 end-1] next [lrange $list 1 end] {
        lappend result [expr {$next - $previous}]
    }
    return $result
}

proc lockmeas::phase_errors {ref_edges fb_edges} {
    need_count $ref_edges 2 "phase_errors: ref edges"
    need_count $fb_edges 1 "phase_errors: fb edges"
    need_increasing $ref_edges "phase_errors: ref edges"
    need_increasing $fb_edges "phase_errors: fb edges"
    set reach [expr {[median [differences $ref_edges]] / 2.0}]

    # nearest fb edge per ref edge, empty when out of reach
    set matches {}
    set index 0
    set last [expr {[llength $fb_edges] - 1}]
    foreach ref $ref_edges {
        while {$index < $last && abs([lindex $fb_edges $index+1] - $ref)
                <= abs([lindex $fb_edges $index] - $ref)} {
            incr index
        }
        set error [expr {[lindex $fb_edges $index] - $ref}]
        lappend matches [expr {abs($error) <= $reach ? $error : ""}]
    }

    # gaps allowed only before the first match and after the last
    set matched [lsearch -all -not -exact $matches ""]
    if {[llength $matched] == 0} {
        error "phase_errors: no fb edge lies within half a period of any ref edge"
    }
    set result {}
    for {set position [lindex $matched 0]} {$position <= [lindex $matched end]} {incr position} {
        set ref [lindex $ref_edges $position]
        set error [lindex $matches $position]
        if {$error eq ""} {
            error "phase_errors: no fb edge within half a period of the ref edge at $ref"
        }
        lappend result [list $ref $error]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

proc lockmeas::mean {list} {
    need_count $list 1 mean
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

proc lockmeas::settle {errors_list window block count} {
    set window [number $window "settle: window"]
    need_positive_integer $block "settle: block"
    need_positive_integer $count "settle: count"
    set span [expr {$block * $count}]
    need_count $errors_list $span "settle: cycles"

    set times {}
    set errors {}
    foreach pair $errors_list {
        if {[llength $pair] != 2} {
            error "settle: expected {t_ref error}, got \"$pair\""
        }
        lappend times [number [lindex $pair 0] "settle: t_ref"]
        lappend errors [number [lindex $pair 1] "settle: error"]
    }

    # last blocks
    set locked 1
    set worst 0.0
    for {set start [expr {[llength $errors] - $span}]} {$start < [llength $errors]} {incr start $block} {
        set block_mean [mean [lrange $errors $start [expr {$start + $block - 1}]]]
        if {abs($block_mean) > $window} {
            set locked 0
        }
        if {abs($block_mean) > abs($worst)} {
            set worst $block_mean
        }
    }

    # sliding means, scanned back from the end
    set settled [llength $errors]
    for {set start [expr {[llength $errors] - $block}]} {$start >= 0} {incr start -1} {
        set sliding [mean [lrange $errors $start [expr {$start + $block - 1}]]]
        if {abs($sliding) > $window} {
            break
        }
        set settled $start
    }

    # A slow oscillation can pass through zero in the last few cycles, so a
    # settled stretch only counts when it covers the last block*count cycles.
    set settle_time -1
    if {$settled <= [llength $errors] - $span} {
        set settle_time [lindex $times $settled]
    }

    return [dict create \
        locked      $locked \
        settle_time $settle_time \
        residual    [mean [lrange $errors end-[expr {$span - 1}] end]] \
        worst_block $worst]
}

# ----------------------------------------------------------------------------
# Divider word
# ----------------------------------------------------------------------------

proc lockmeas::sample_word {edges columns times threshold offset} {
    need_count $edges 1 "sample_word: edges"
    need_count $columns 1 "sample_word: bits"
    need_count $times 2 "sample_word: times"
    foreach bit $columns {
        need_same_length $times $bit "sample_word: bit and time"
    }
    set threshold [number $threshold "sample_word: threshold"]
    set offset [number $offset "sample_word: offset"]

    set words {}
    foreach edge $edges {
        set time [expr {[number $edge "sample_word: edge"] + $offset}]
        set word 0
        foreach bit $columns {
            set level [interpolate $times $bit $time]
            set word [expr {2 * $word + ($level >= $threshold)}]
        }
        lappend words $word
    }
    return $words
}

proc lockmeas::distinct {values} {
    need_count $values 1 distinct
    foreach value $values {
        number $value distinct
    }
    return [lsort -real -unique $values]
}

# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

proc lockmeas::mean_power {times current volts t_from t_to} {
    need_count $times 2 "mean_power: times"
    need_same_length $times $current "mean_power: current and time"
    set t_from [number $t_from "mean_power: t_from"]
    set t_to [number $t_to "mean_power: t_to"]
    if {$t_to <= $t_from} {
        error "mean_power: empty interval \[$t_from, $t_to\]"
    }
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "mean_power: \[$t_from, $t_to\] is outside the record"
    }

    # a single voltage stands for a constant supply
    if {[llength $volts] == 1} {
        set volts [lrepeat [llength $times] $volts]
    }
    need_same_length $times $volts "mean_power: volts and time"

    set power {}
    foreach amps $current voltage $volts {
        lappend power [expr {-$voltage * $amps}]
    }

    # trapezoids between the interpolated ends
    set last_time $t_from
    set last_power [interpolate $times $power $t_from]
    set energy 0.0
    foreach time $times watts $power {
        if {$time > $t_from && $time < $t_to} {
            set energy [expr {$energy + 0.5 * ($watts + $last_power) * ($time - $last_time)}]
            set last_time $time
            set last_power $watts
        }
    }
    set end_power [interpolate $times $power $t_to]
    set energy [expr {$energy + 0.5 * ($end_power + $last_power) * ($t_to - $last_time)}]
    return [expr {$energy / ($t_to - $t_from)}]
}

# ----------------------------------------------------------------------------
# Divider cycle count
# ----------------------------------------------------------------------------

# Delay of the divider edges after the oscillator edges, from 0 to one
# oscillator period, as a circular mean so that a delay close to a whole
# period does not average edges on either side of the wrap.
proc lockmeas::divider_delay {vco_edges fb_edges} {
    need_count $vco_edges 3 "divider_delay: oscillator edges"
    need_count $fb_edges 2 "divider_delay: divider edges"
    set period [mean_period $vco_edges]
    set pi [expr {acos(-1)}]
    set sum_sin 0.0
    set sum_cos 0.0
    foreach edge $fb_edges {
        set index [lsearch -sorted -real -bisect $vco_edges $edge]
        if {$index < 0} {
            continue
        }
        set phase [expr {2 * $pi * ($edge - [lindex $vco_edges $index]) / $period}]
        set sum_sin [expr {$sum_sin + sin($phase)}]
        set sum_cos [expr {$sum_cos + cos($phase)}]
    }
    set delay [expr {atan2($sum_sin, $sum_cos) / (2 * $pi) * $period}]
    return [expr {$delay < 0 ? $delay + $period : $delay}]
}

# Oscillator cycles in each divider cycle. Each window opens half an
# oscillator period away from the oscillator edges, at the divider edge less
# its delay, so timing noise cannot move an edge between two windows.
proc lockmeas::divider_ratios {vco_edges fb_edges} {
    set delay [divider_delay $vco_edges $fb_edges]
    set period [mean_period $vco_edges]
    set ratios {}
    foreach start [lrange $fb_edges 0 end-1] end [lrange $fb_edges 1 end] {
        set low  [expr {$start - $delay + $period / 2}]
        set high [expr {$end - $delay + $period / 2}]
        set count 0
        foreach edge $vco_edges {
            if {$edge > $low && $edge <= $high} {
                incr count
            }
        }
        lappend ratios $count
    }
    return $ratios
}
