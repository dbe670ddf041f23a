# ----------------------------------------------------------------------------
# lockmeas.tcl    Lock bench waveform measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide lockmeas 1.0

namespace eval lockmeas {
    namespace export read_columns rising_edges mean_period phase_errors \
        settle sample_word distinct mean_power subckt_nodes pulses \
        filter_response step_prediction pulse_charge correction_gain phase_prediction \
        transistor_verdict initial_solution bias_reference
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

# Phase error fb - ref at each reference edge whose window of half a period
# either side lies inside the record from t_start to t_end. A window with no
# fb edge counts as missing and one with more than one fb edge counts the
# surplus as extra, so a slipping or dead divider is never dropped.
proc lockmeas::phase_errors {ref_edges fb_edges t_start t_end} {
    need_count $ref_edges 2 "phase_errors: ref edges"
    need_increasing $ref_edges "phase_errors: ref edges"
    if {[llength $fb_edges]} {
        need_increasing $fb_edges "phase_errors: fb edges"
    }
    set t_start [number $t_start "phase_errors: t_start"]
    set t_end [number $t_end "phase_errors: t_end"]
    set reach [expr {[median [differences $ref_edges]] / 2.0}]

    set pairs {}
    set missing 0
    set extra 0
    set judged 0
    foreach ref $ref_edges {
        if {$ref - $reach < $t_start || $ref + $reach > $t_end} {
            continue
        }
        incr judged
        set inside {}
        foreach fb $fb_edges {
            if {$fb >= $ref - $reach && $fb < $ref + $reach} {
                lappend inside $fb
            }
        }
        if {[llength $inside] == 0} {
            incr missing
        } elseif {[llength $inside] > 1} {
            incr extra [expr {[llength $inside] - 1}]
        } else {
            lappend pairs [list $ref [expr {[lindex $inside 0] - $ref}]]
        }
    }
    if {$judged == 0} {
        error "phase_errors: no ref edge lies a half period inside the record"
    }
    return [dict create pairs $pairs missing $missing extra $extra]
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

# Time average of a waveform from t_from to t_to
proc lockmeas::mean_value {times values t_from t_to} {
    return [mean_power $times $values -1.0 $t_from $t_to]
}

proc lockmeas::mean_power {times current volts t_from t_to} {
    need_count $times 2 "mean_power: times"
    need_increasing $times "mean_power: times"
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

# ----------------------------------------------------------------------------
# Netlist walk
# ----------------------------------------------------------------------------

# Subcircuits of a SPICE text as a dict: name -> {ports elements}. Element
# lines keep their words, with quoted expressions and parameters dropped.
proc lockmeas::subckt_table {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "subckt_table: continuation line before any statement"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set table [dict create]
    set current ""
    foreach line $lines {
        set words {}
        foreach word [regexp -all -inline {\S+} [regsub -all {'[^']*'|\{[^\}]*\}} $line x]] {
            if {[string match *=* $word]} {
                break
            }
            lappend words $word
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subckt_table: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            # the first definition holds, as in ngspice
            if {[dict exists $table $current]} {
                set current "-"
            } else {
                dict set table $current [dict create ports [lrange $words 2 end] elements {}]
            }
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ni {"" "-"} && [string index $first 0] ne "."} {
            dict with table $current {
                lappend elements $words
            }
        }
    }
    return $table
}

# Nodes inside an instance of the named subcircuit, with their instance
# paths (x1.tail), ports and ground excluded. Instances of subcircuits that
# the text does not define are devices, and their own nodes are not walked.
proc lockmeas::subckt_nodes {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "subckt_nodes: no subcircuit $name"
    }
    set ports [dict get $table $name ports]
    set nodes {}
    foreach words [dict get $table $name elements] {
        set kind [string index [lindex $words 0] 0]
        switch -- $kind {
            x {
                set model [lindex $words end]
                set pins [lrange $words 1 end-1]
                if {[dict exists $table $model]} {
                    set inner [dict get $table $model ports]
                    if {[llength $inner] != [llength $pins]} {
                        error "subckt_nodes: [lindex $words 0] gives [llength $pins] pins to $model, which has [llength $inner]"
                    }
                    foreach node [subckt_nodes $table $model] {
                        lappend nodes "[lindex $words 0].$node"
                    }
                }
            }
            r - c - l - d {
                set pins [lrange $words 1 2]
            }
            m {
                set pins [lrange $words 1 4]
            }
            default {
                set pins {}
            }
        }
        foreach pin $pins {
            if {$pin ni $ports && $pin ne "0"} {
                lappend nodes $pin
            }
        }
    }
    return [lsort -unique $nodes]
}

# ----------------------------------------------------------------------------
# Pump pulses and the filter
# ----------------------------------------------------------------------------

# Intervals above the threshold as {start end} pairs. A pulse open at either
# end of the record is closed there.
proc lockmeas::pulses {times values threshold} {
    need_same_length $times $values pulses
    need_count $times 2 pulses
    set threshold [number $threshold "pulses: threshold"]
    set result {}
    set start ""
    if {[lindex $values 0] >= $threshold} {
        set start [lindex $times 0]
    }
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($last_value < $threshold) != ($value < $threshold)} {
            set at [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            if {$start eq ""} {
                set start $at
            } else {
                lappend result [list $start $at]
                set start ""
            }
        }
        set last_time $time
        set last_value $value
    }
    if {$start ne ""} {
        lappend result [list $start $last_time]
    }
    return $result
}

# Part of each step of the grid that a pulse list covers
proc lockmeas::coverage {pulse_list t_start step count} {
    set cover [lrepeat $count 0.0]
    foreach pulse $pulse_list {
        lassign $pulse from to
        set from [number $from "coverage: pulse start"]
        set to [number $to "coverage: pulse end"]
        if {$to < $from} {
            error "coverage: pulse ends before it starts: $pulse"
        }
        set first [expr {max(0, int(floor(($from - $t_start) / $step)))}]
        set last [expr {min($count - 1, int(floor(($to - $t_start) / $step)))}]
        for {set index $first} {$index <= $last} {incr index} {
            set low [expr {max($from, $t_start + $index * $step)}]
            set high [expr {min($to, $t_start + ($index + 1) * $step)}]
            if {$high > $low} {
                lset cover $index [expr {[lindex $cover $index] + ($high - $low) / $step}]
            }
        }
    }
    return $cover
}

# Change of vctrl from t_start, at each sample time, for the pump current
# i_up during up, -i_dn during dn and i_off throughout, into C2 at vctrl, R1
# and C1 in series, and R3 to C3 at vtune.
proc lockmeas::filter_response {up dn currents filter t_start sample_times} {
    lassign $currents i_up i_dn i_off
    foreach value [list $i_up $i_dn $i_off] {
        number $value "filter_response: current"
    }
    if {[llength $filter] != 5} {
        error "filter_response: filter needs r1 c1 c2 r3 c3, got \"$filter\""
    }
    lassign $filter r1 c1 c2 r3 c3
    foreach value $filter {
        if {[number $value "filter_response: filter"] <= 0} {
            error "filter_response: filter value $value is not positive"
        }
    }
    need_count $sample_times 1 "filter_response: sample times"
    need_increasing $sample_times "filter_response: sample times"
    set t_start [number $t_start "filter_response: t_start"]
    if {[lindex $sample_times 0] < $t_start} {
        error "filter_response: a sample lies before t_start"
    }

    # 10 ps steps, cut to 1 ps where a pulse edge falls
    set coarse 10e-12
    set fine 1e-12
    set count [expr {int(ceil(([lindex $sample_times end] - $t_start) / $coarse)) + 1}]
    set up_cover [coverage $up $t_start $fine [expr {10 * $count}]]
    set dn_cover [coverage $dn $t_start $fine [expr {10 * $count}]]
    set edges [dict create]
    foreach pulse [concat $up $dn] {
        foreach at $pulse {
            dict set edges [expr {int(floor(($at - $t_start) / $coarse))}] 1
        }
    }

    set v1 0.0
    set v2 0.0
    set v3 0.0
    set result {}
    set sample_index 0
    set sample [lindex $sample_times 0]
    for {set index 0} {$index < $count} {incr index} {
        set now [expr {$t_start + $index * $coarse}]
        while {$sample_index < [llength $sample_times] && $sample <= $now} {
            lappend result $v2
            incr sample_index
            set sample [lindex $sample_times $sample_index]
        }
        if {$sample_index == [llength $sample_times]} {
            break
        }
        if {[dict exists $edges $index]} {
            set steps [lrange [lmap up_part [lrange $up_cover [expr {10 * $index}] [expr {10 * $index + 9}]] \
                dn_part [lrange $dn_cover [expr {10 * $index}] [expr {10 * $index + 9}]] {list $up_part $dn_part}] 0 end]
            set step $fine
        } else {
            set up_part [lindex $up_cover [expr {10 * $index}]]
            set dn_part [lindex $dn_cover [expr {10 * $index}]]
            set steps [list [list $up_part $dn_part]]
            set step $coarse
        }
        foreach part $steps {
            lassign $part up_part dn_part
            set current [expr {$i_up * $up_part - $i_dn * $dn_part + $i_off}]
            set i1 [expr {($v2 - $v1) / $r1}]
            set i3 [expr {($v2 - $v3) / $r3}]
            set v2 [expr {$v2 + $step * ($current - $i1 - $i3) / $c2}]
            set v1 [expr {$v1 + $step * $i1 / $c1}]
            set v3 [expr {$v3 + $step * $i3 / $c3}]
        }
    }
    while {[llength $result] < [llength $sample_times]} {
        lappend result $v2
    }
    return $result
}

# Change of vctrl from t_start, at each sample time, built from the filter's
# own step response: step_times from the step, step_values in volts for each
# ampere. The pump gives i_up during up, -i_dn during dn and i_off from
# t_start on, and pulse_charge at the end of every pulse, spread over 10 ps.
# The filter is taken as linear.
proc lockmeas::step_prediction {up dn currents pulse_charge step_times step_values t_start sample_times} {
    lassign $currents i_up i_dn i_off
    foreach value [list $i_up $i_dn $i_off] {
        number $value "step_prediction: current"
    }
    set pulse_charge [number $pulse_charge "step_prediction: pulse charge"]
    set spread 10e-12
    set i_charge [expr {$pulse_charge / $spread}]
    need_same_length $step_times $step_values step_prediction
    need_count $step_times 2 "step_prediction: step response"
    need_increasing $step_times "step_prediction: step times"
    foreach value $step_values {
        number $value "step_prediction: step response"
    }
    if {[lindex $step_times 0] != 0} {
        error "step_prediction: the step response must start at the step"
    }
    need_count $sample_times 1 "step_prediction: sample times"
    need_increasing $sample_times "step_prediction: sample times"
    set t_start [number $t_start "step_prediction: t_start"]
    if {[lindex $sample_times 0] < $t_start} {
        error "step_prediction: a sample lies before t_start"
    }
    if {[lindex $sample_times end] - $t_start > [lindex $step_times end]} {
        error "step_prediction: the step response is shorter than the record"
    }

    # current steps: time and amplitude
    set steps [list [list $t_start $i_off]]
    foreach pulse $up {
        lassign $pulse from to
        if {$to < $from} {
            error "step_prediction: pulse ends before it starts: $pulse"
        }
        lappend steps [list $from $i_up] [list $to [expr {-$i_up}]]
        lappend steps [list $to $i_charge] [list [expr {$to + $spread}] [expr {-$i_charge}]]
    }
    foreach pulse $dn {
        lassign $pulse from to
        if {$to < $from} {
            error "step_prediction: pulse ends before it starts: $pulse"
        }
        lappend steps [list $from [expr {-$i_dn}]] [list $to $i_dn]
        lappend steps [list $to $i_charge] [list [expr {$to + $spread}] [expr {-$i_charge}]]
    }

    set result {}
    foreach time $sample_times {
        set value 0.0
        foreach step $steps {
            lassign $step at amplitude
            if {$at < $time && $at >= $t_start} {
                set value [expr {$value + $amplitude * [interpolate $step_times $step_values [expr {$time - $at}]]}]
            }
        }
        lappend result $value
    }
    return $result
}

# Charge of each pulse beyond what its width explains, from a record of the
# pump's output current over one detector cycle: the charge measured from
# t_from to t_to, less i_up and i_dn over the up and dn widths and i_off
# throughout, shared out over the pulses. Every pulse must lie inside.
proc lockmeas::pulse_charge {times current up dn currents t_from t_to} {
    lassign $currents i_up i_dn i_off
    foreach value [list $i_up $i_dn $i_off] {
        number $value "pulse_charge: current"
    }
    need_same_length $times $current pulse_charge
    need_increasing $times "pulse_charge: times"
    foreach value $current {
        number $value "pulse_charge: current sample"
    }
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end] || $t_to <= $t_from} {
        error "pulse_charge: window $t_from to $t_to lies outside the record"
    }
    set explained [expr {$i_off * ($t_to - $t_from)}]
    set count 0
    foreach {pulses i_pulse} [list $up $i_up $dn [expr {-$i_dn}]] {
        foreach pulse $pulses {
            lassign $pulse from to
            if {$from < $t_from || $to > $t_to || $to < $from} {
                error "pulse_charge: pulse $pulse does not lie inside the window"
            }
            set explained [expr {$explained + $i_pulse * ($to - $from)}]
            incr count
        }
    }
    if {$count == 0} {
        error "pulse_charge: no pulse in the window"
    }

    # trapezoids, cut at the window ends
    set charge 0.0
    set previous_time $t_from
    set previous_value [interpolate $times $current $t_from]
    foreach time $times value $current {
        if {$time <= $t_from} {
            continue
        }
        if {$time >= $t_to} {
            break
        }
        set charge [expr {$charge + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [interpolate $times $current $t_to]
    set charge [expr {$charge + 0.5 * ($last + $previous_value) * ($t_to - $previous_time)}]
    return [expr {($charge - $explained) / $count}]
}

# Node voltages of the table that ngspice prints at the start of a
# transient in batch mode, as a dict. Branch currents are left out.
proc lockmeas::initial_solution {text} {
    set lines [split $text \n]
    set at [lsearch -exact $lines "Initial Transient Solution"]
    if {$at < 0} {
        error "initial_solution: no initial transient solution in the output"
    }
    set header [lsearch -regexp [lrange $lines $at end] {^Node\s+Voltage\s*$}]
    if {$header < 0 || ![regexp {^-+\s+-+\s*$} [lindex $lines [expr {$at + $header + 1}]]]} {
        error "initial_solution: the solution table has no header"
    }
    set result [dict create]
    foreach line [lrange $lines [expr {$at + $header + 2}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {[llength $line] != 2} {
            error "initial_solution: unreadable line \"$line\""
        }
        lassign $line node value
        if {[string match "*#branch*" $node]} {
            continue
        }
        dict set result $node [number $value "initial_solution: $node"]
    }
    if {[dict size $result] == 0} {
        error "initial_solution: the solution table is empty"
    }
    return $result
}

# The bias generator's reference in an operating point, checked against its
# window. Gmin stepping can report success with the generator in a false
# state (resistor string at hundreds of volts, every output dead).
proc lockmeas::bias_reference {solution node low high} {
    set low [number $low "bias_reference: low end"]
    set high [number $high "bias_reference: high end"]
    if {$low >= $high} {
        error "bias_reference: window $low to $high is empty"
    }
    if {![dict exists $solution $node]} {
        error "bias_reference: no $node in the operating point"
    }
    set value [number [dict get $solution $node] "bias_reference: $node"]
    if {$value < $low || $value > $high} {
        error [format "bias_reference: %s reads %.4g V, outside %g to %g V" $node $value $low $high]
    }
    return $value
}

# First line of an ngspice log that fails a run, or "". The varactor model
# overflows its cosh while Newton wanders in an operating point, which is
# harmless once gmin or source stepping completes ahead of the solution.
# The Icarus shim's time reversals are judged apart.
proc lockmeas::log_error {text} {
    set pending ""
    foreach line [split $text \n] {
        if {[regexp {^Error: \S+ out of range for cosh\s*$} $line]} {
            if {$pending eq ""} {
                set pending $line
            }
            continue
        }
        if {[regexp -nocase {stepping completed} $line]} {
            set pending ""
            continue
        }
        if {[string match "*Error: time reversal*in Icarus Shim VPI!*" $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted} $line]} {
            return $line
        }
        if {$pending ne "" && [string match "Initial Transient Solution*" $line]} {
            return $pending
        }
    }
    return $pending
}

# ----------------------------------------------------------------------------
# Interactive ngspice
# ----------------------------------------------------------------------------

# Output of an ngspice session in pipe mode, with its prompts cut off and
# without the lines of a pause that a stop condition requested, so that
# log_error judges the rest as it judges a batch log.
proc lockmeas::session_text {text} {
    set kept {}
    set pause 0
    foreach line [split $text \n] {
        regsub {^ngspice \d+ -> } $line {} line
        if {[regexp {^\s*\d+\s*: condition met: stop\s} $line]} {
            set pause 1
            continue
        }
        if {$pause && [string trim $line] eq "doAnalyses: pause requested"} {
            continue
        }
        if {$pause && [string trim $line] in {"tran simulation interrupted" "simulation interrupted"}} {
            set pause 0
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Number of the last stop condition that paused a transient, or "" when
# the output holds no pause
proc lockmeas::pause_number {text} {
    set number ""
    foreach line [split $text \n] {
        regsub {^ngspice \d+ -> } $line {} line
        regexp {^\s*(\d+)\s*: condition met: stop\s} $line -> number
    }
    return $number
}

# Values that meas printed as NAME1 to NAMEcount, in that order
proc lockmeas::measured_values {text name count} {
    need_positive_integer $count "measured_values: count"
    set values [dict create]
    foreach line [split $text \n] {
        regsub {^ngspice \d+ -> } $line {} line
        if {![regexp "^\\s*[string tolower $name](\\d+)\\s*=\\s*(\\S+)" [string tolower $line] -> index value]} {
            continue
        }
        set index [scan $index %d]
        if {[dict exists $values $index]} {
            error "measured_values: $name$index printed twice"
        }
        dict set values $index [number $value "measured_values: $name$index"]
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {
            error "measured_values: no $name$index in the output"
        }
        lappend result [dict get $values $index]
    }
    if {[dict size $values] != $count} {
        error "measured_values: [dict size $values] values of $name where $count were asked"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Logic cosimulation
# ----------------------------------------------------------------------------

# Count and largest backward step of the time reversals that the Icarus shim
# of d_cosim reports. ngspice rejects a step after the logic has advanced,
# and the logic cannot go back, so its events can come early by that step.
proc lockmeas::cosim_reversals {text} {
    set count 0
    set largest 0.0
    foreach line [split $text \n] {
        if {![string match "*time reversal*" $line]} {
            continue
        }
        # The shim writes to stderr, so its message can land inside a line of
        # ngspice's own output.
        set found [regexp -all -inline {Error: time reversal \(([^ )]+)->([^ )]+)\) in Icarus Shim VPI!} $line]
        if {![llength $found]} {
            error "cosim_reversals: unparsed line: $line"
        }
        foreach {match logic_time analog_time} $found {
            set step [expr {[number $logic_time "cosim_reversals: time"] \
                - [number $analog_time "cosim_reversals: time"]}]
            if {$step <= 0} {
                error "cosim_reversals: a reversal that goes forward: $line"
            }
            incr count
            set largest [expr {max($largest, $step)}]
        }
    }
    return [list $count $largest]
}

# Least-squares gain of the measured change against the predicted one
proc lockmeas::correction_gain {measured predicted} {
    need_same_length $measured $predicted correction_gain
    need_count $predicted 2 correction_gain
    set cross 0.0
    set power 0.0
    foreach m $measured p $predicted {
        set m [number $m "correction_gain: measured"]
        set p [number $p "correction_gain: predicted"]
        set cross [expr {$cross + $m * $p}]
        set power [expr {$power + $p * $p}]
    }
    if {$power == 0} {
        error "correction_gain: the predicted change is zero"
    }
    return [expr {$cross / $power}]
}

# ----------------------------------------------------------------------------
# Phase error prediction
# ----------------------------------------------------------------------------

# Phase error after each of the given divider cycles, from the first error,
# the ratio and oscillator period of each cycle, and the reference period
proc lockmeas::phase_prediction {first_error ratios periods ref_period} {
    need_same_length $ratios $periods phase_prediction
    set error [number $first_error "phase_prediction: first error"]
    set ref_period [number $ref_period "phase_prediction: reference period"]
    set result [list $error]
    foreach ratio $ratios period $periods {
        set error [expr {$error + [number $ratio "phase_prediction: ratio"] \
            * [number $period "phase_prediction: period"] - $ref_period}]
        lappend result $error
    }
    return $result
}

# ----------------------------------------------------------------------------
# Transistor-run verdict
# ----------------------------------------------------------------------------

# Record of a run as a dict, one key a line, after optional comment lines
proc lockmeas::write_record {path record {comments {}}} {
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    dict for {key value} $record {
        puts $channel [list $key $value]
    }
    close $channel
}

proc lockmeas::read_record {path} {
    if {![file readable $path]} {
        error "read_record: cannot read \"$path\""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length != 2} {
            error "read_record: $path: line $number is not a key and a value"
        }
        dict set record {*}$line
    }
    return $record
}

proc lockmeas::record_value {record key} {
    if {![dict exists $record $key]} {
        error "transistor_verdict: record has no $key"
    }
    return [dict get $record $key]
}

# Judges ten reference cycles of the closed loop started in lock. The record
# holds the detector's clock edges (ref_edges, fb_edges), the divider output
# (divider_edges) and oscillator edges, the P word that the divider loaded
# at each divider edge, the up and dn pulses, vctrl and vtune samples, and
# the settings the run was made with.
proc lockmeas::transistor_verdict {record} {
    foreach key {ref_edges fb_edges divider_edges vco_edges words up dn
            vctrl_times vctrl vtune_times vtune t_start t_end preset_word
            pump_currents code_current filter f_start vtune_start kvco
            tolerance least_cycles} {
        set $key [record_value $record $key]
    }

    # pairs at the detector, none missing or extra
    set phase [phase_errors $ref_edges $fb_edges $t_start $t_end]
    set pairs [dict get $phase pairs]
    set missing [dict get $phase missing]
    set extra [dict get $phase extra]

    # each divider cycle against the word loaded one edge before it starts
    need_same_length $divider_edges $words "transistor_verdict: words"
    set ratios [divider_ratios $vco_edges $divider_edges]
    set expected {}
    set count_errors 0
    set word $preset_word
    foreach ratio $ratios next [lrange $words 0 end-1] {
        lappend expected [expr {16 + $word}]
        if {$ratio != 16 + $word} {
            incr count_errors
        }
        set word $next
    }

    # phase error against the first error, the pattern of the words and the
    # oscillator period at the run's own vtune
    set deviation Inf
    set first_error Inf
    set judged 0
    if {[llength $pairs] >= 2} {
        lassign [lindex $pairs 0] first_ref first_error
        # the divider edge behind the first judged fb edge starts the cycles
        set cycle [lsearch -sorted -real -bisect $divider_edges [expr {$first_ref + $first_error}]]
        if {$cycle < 0} {
            error "transistor_verdict: no divider edge ahead of the first fb edge"
        }
        set ref_period [median [differences $ref_edges]]
        set deviation 0.0
        set step 0
        set predicted $first_error
        foreach pair [lrange $pairs 1 end] {
            lassign $pair ref error
            set cycles [expr {int(round(($ref - $first_ref) / $ref_period))}]
            while {$step < $cycles} {
                if {$cycle + $step >= [llength $expected]} {
                    break
                }
                set from [lindex $divider_edges [expr {$cycle + $step}]]
                set to [lindex $divider_edges [expr {$cycle + $step + 1}]]
                set level [mean_value $vtune_times $vtune $from $to]
                set period [expr {1.0 / ($f_start + $kvco * ($level - $vtune_start))}]
                set predicted [expr {$predicted + [lindex $expected [expr {$cycle + $step}]] * $period - $ref_period}]
                incr step
            }
            if {$step < $cycles} {
                break
            }
            set deviation [expr {max($deviation, abs($error - $predicted))}]
            incr judged
        }
    }

    # vctrl against the change the pulses predict through the filter
    set first_pulse [lindex [lsort -real [concat [lmap p $up {lindex $p 0}] [lmap p $dn {lindex $p 0}]]] 0]
    set gain 0.0
    set predicted_peak 0.0
    if {$first_pulse ne ""} {
        set base_time [expr {$first_pulse - 0.1e-9}]
        set base [interpolate $vctrl_times $vctrl $base_time]
        set times {}
        set measured {}
        foreach time $vctrl_times value $vctrl {
            if {$time >= $base_time && $time <= $t_end} {
                lappend times $time
                lappend measured [expr {$value - $base}]
            }
        }
        if {[dict exists $record filter_step]} {
            set step [dict get $record filter_step]
            set predicted [step_prediction $up $dn $pump_currents [record_value $record pulse_charge] \
                [lmap {at value} $step {set at}] [lmap {at value} $step {set value}] $base_time $times]
        } else {
            set predicted [filter_response $up $dn $pump_currents $filter $base_time $times]
        }
        foreach value $predicted {
            set predicted_peak [expr {max($predicted_peak, abs($value))}]
        }
        if {$predicted_peak > 0} {
            set gain [correction_gain $measured $predicted]
        }
    }

    # pump current at the code, against its nominal value
    lassign $pump_currents i_up i_dn
    set pump_ratio [expr {min($i_up, $i_dn) / $code_current}]

    set checks [dict create \
        pairs       [expr {[llength $pairs] >= $least_cycles && $missing == 0 && $extra == 0}] \
        count       [expr {[llength $ratios] >= $least_cycles && $count_errors == 0}] \
        start       [expr {abs($first_error) <= 1e-9}] \
        phase       [expr {$judged >= $least_cycles - 1 && $deviation <= $tolerance}] \
        correction  [expr {$gain >= 0.7 && $gain <= 1.3}] \
        pump        [expr {$pump_ratio >= 0.5 && $pump_ratio <= 1.5}]]
    set locked 1
    dict for {name passed} $checks {
        set locked [expr {$locked && $passed}]
    }
    return [dict create locked $locked checks $checks pairs [llength $pairs] \
        missing $missing extra $extra counted [llength $ratios] count_errors $count_errors \
        ratios $ratios expected $expected first_error $first_error deviation $deviation \
        judged $judged gain $gain predicted_peak $predicted_peak pump_ratio $pump_ratio]
}
