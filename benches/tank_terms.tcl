# ==============================================================================
# tank_terms.tcl                 loaded oscillator near 3.0 GHz, tank terms
# ==============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] outbuf_meas.tcl]
source [file join [file dirname [info script]] lockmeas.tcl]

namespace eval tank_terms {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # target and search
    variable target       3.0e9
    variable tolerance    20e6
    variable probe_bands  {0 15}
    variable probe_vtune  0.9
    variable window_edge  0.45
    # Only the vtune step after the band choice uses this gain, so a factor
    # of two off costs a few MHz.
    variable gain_guess   150e6

    # start
    # The tank oscillates about 1.02 V at tt, above vdd/2, so the probes start
    # there and the long run at the common mode that the probes measured. A
    # start at vdd/2 kicks the tail gate and the varactor ladder, which then
    # settle for tens of ns.
    variable start_share  0.567
    variable kick         0.02

    # runs
    # The tank's frequency falls about 0.7 % in its first ns, so a probe is
    # read from 1.2 ns on. From 8 ns on, with the divider started at 0.1 ns,
    # the fundamental and harmonics lie within 0.001 V of their values at
    # 24 ns (tt and slow), and the frequency drifts by less than 50 ppm a ns.
    # Steps of 4 ps move the buffer's duty cycle by 0.01 % and the terms by
    # 0.0003 V against 2 ps, at half the CPU time. A probe runs 1.5 ns past
    # probe_from, because at fast band 15's period is 0.34 ns and a 1 ns
    # window held only one whole period when its crossings fell late.
    variable probe_stop   2.7e-9
    variable probe_from   1.2e-9
    variable probe_steps  50
    variable settle       8e-9
    variable periods      10
    variable long_step    4e-12
    variable vref_range   {1.05 1.40}
    variable drift_limit  1000

    variable wire_nets {lp ln outp outn vtune vctrl fb ibias_cp ibias_vco ibias_mmd
        ibias_ob v_lo v_mid v_hi p3 p2 p1 p0 band3 band2 band1 band0 en force1 force0
        win_low win_high}
    variable cpu 0.0
}

# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
# Rising zero crossings of a differential record at or after from
proc tank_terms::edges {times difference from} {
    set edges [lindex [outbuf_meas::crossings $times $difference 0.0] 0]
    return [lmap edge $edges {expr {$edge >= $from ? $edge : [continue]}}]
}

# Frequency over every whole period from the first rising zero crossing at
# or after from. Returns {frequency first last periods}.
proc tank_terms::frequency {times difference from {least 2}} {
    set edges [edges $times $difference $from]
    set count [expr {[llength $edges] - 1}]
    if {$count < $least} {
        error "frequency: $count whole periods after $from, at least $least needed"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    return [list [expr {$count / ($last - $first)}] $first $last $count]
}

# Exactly periods whole periods from the first rising zero crossing at or
# after from, as {frequency first last drift_ppm}. The drift compares the
# second half of the periods with the first.
proc tank_terms::window {times difference from periods} {
    set edges [edges $times $difference $from]
    if {$periods < 2 || $periods % 2} {
        error "window: an even count of at least two periods needed, got $periods"
    }
    if {[llength $edges] <= $periods} {
        error "window: [expr {max(0, [llength $edges] - 1)}] whole periods after $from, $periods needed"
    }
    set first [lindex $edges 0]
    set middle [lindex $edges [expr {$periods / 2}]]
    set last [lindex $edges $periods]
    set early [expr {($middle - $first) / ($periods / 2)}]
    set late [expr {($last - $middle) / ($periods / 2)}]
    return [list [expr {$periods / ($last - $first)}] $first $last \
        [expr {1e6 * ($early - $late) / $late}]]
}

# Mean and harmonics 1 to 4 of each side over periods whole periods from
# first, as {p {mean {amplitude phase} ...} n {...}}. Phases are in degrees
# of sine, with time counted from the rising zero crossing of the
# fundamental of the p side.
proc tank_terms::shifted_terms {times positive negative frequency first periods} {
    set raw(p) [outbuf_meas::harmonics $times $positive $frequency $first $periods 4]
    set raw(n) [outbuf_meas::harmonics $times $negative $frequency $first $periods 4]
    set reference [lindex $raw(p) 1 1]
    set result {}
    foreach side {p n} {
        set shifted [list [format %.4f [lindex $raw($side) 0]]]
        set h 0
        foreach term [lrange $raw($side) 1 end] {
            incr h
            set phase [expr {[lindex $term 1] - $h * $reference}]
            set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
            lappend shifted [list [format %.4f [lindex $term 0]] [format %.1f $phase]]
        }
        lappend result $side $shifted
    }
    return $result
}

# Band and vtune whose frequency should lie nearest the target, from probes
# {band frequency} at one vtune. The tank's capacitance grows about linearly
# with the band code, so 1/f^2 is interpolated.
proc tank_terms::choose {probes vtune target gain low high} {
    if {[llength $probes] != 2} {
        error "choose: two probes needed, got [llength $probes]"
    }
    lassign $probes first second
    lassign $first band_a frequency_a
    lassign $second band_b frequency_b
    if {$band_a == $band_b || $frequency_a <= 0 || $frequency_b <= 0} {
        error "choose: probes {$probes} do not span the bank"
    }
    set inverse_a [expr {1.0 / ($frequency_a * $frequency_a)}]
    set slope [expr {(1.0 / ($frequency_b * $frequency_b) - $inverse_a) / ($band_b - $band_a)}]
    set best ""
    for {set band [expr {min($band_a, $band_b)}]} {$band <= max($band_a, $band_b)} {incr band} {
        set inverse [expr {$inverse_a + $slope * ($band - $band_a)}]
        if {$inverse <= 0} {
            continue
        }
        set predicted [expr {1.0 / sqrt($inverse)}]
        set error [expr {abs($predicted - $target)}]
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $band $predicted $error]
        }
    }
    if {$best eq ""} {
        error "choose: no band predicted from probes {$probes}"
    }
    lassign $best band predicted
    set step [expr {($target - $predicted) / $gain}]
    set chosen [expr {min($high, max($low, $vtune + $step))}]
    return [list $band [format %.4f $chosen] $predicted]
}

proc tank_terms::check_vref {value range} {
    lassign $range low high
    if {[catch {outbuf_meas::number $value vref}] || $value < $low || $value > $high} {
        error "bias reference reads $value V after the operating point, outside $low to $high V"
    }
    return $value
}

# Source chain of one tank side per term at frequency, each side from its
# own node tank_p or tank_n to ground
proc tank_terms::sources {terms frequency} {
    set lines {}
    foreach side {p n} {
        if {![dict exists $terms $side]} {
            error "sources: no terms for side $side"
        }
        set side_terms [dict get $terms $side]
        if {[llength $side_terms] < 2} {
            error "sources: side $side holds no harmonic"
        }
        set node tank_$side
        set h 0
        foreach term [lrange $side_terms 1 end] {
            incr h
            if {[llength $term] != 2} {
                error "sources: side $side harmonic $h is not {amplitude phase}"
            }
            lassign $term amplitude phase
            outbuf_meas::number $amplitude "side $side harmonic $h amplitude"
            outbuf_meas::number $phase "side $side harmonic $h phase"
            set next [expr {$h == [llength $side_terms] - 1 ? 0 : "tank_${side}$h"}]
            set offset [expr {$h == 1 ? [outbuf_meas::number [lindex $side_terms 0] "side $side mean"] : 0}]
            lappend lines [format "vtank_%s%d  %-8s %-8s sin(%s %s %.6g 0 0 %s)" \
                $side $h $node $next $offset $amplitude [expr {$h * $frequency}] $phase]
            set node $next
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# decks and runs
# ------------------------------------------------------------------------------
proc tank_terms::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc tank_terms::top_wires {} {
    variable root
    variable wire_nets
    set lines {}
    foreach line [split [read_text [file join $root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $wire_nets} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {[llength $lines] != [llength $wire_nets]} {
        error "lilac_top.spice gives wire loads for [llength $lines] of [llength $wire_nets] nets"
    }
    return [join $lines \n]
}

# CPU seconds from /proc/self/stat: of the finished child processes, or with
# own set, of this process and its finished children
proc tank_terms::child_cpu {{own 0}} {
    set text [read_text /proc/self/stat]
    # The command name may hold spaces, so the fields are counted from its
    # closing parenthesis. utime, stime, cutime and cstime are fields 14 to 17.
    set fields [split [string trim [string range $text [string last ")" $text]+1 end]]]
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
        error "cannot read the clock tick of the CPU count"
    }
    set total 0
    foreach index [expr {$own ? {11 12 13 14} : {13 14}}] {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {
            error "cannot parse /proc/self/stat"
        }
        incr total $value
    }
    return [expr {$total / double($ticks)}]
}

# Runs one deck in folder and returns the path of its record.
proc tank_terms::simulate {folder name fields temp} {
    variable root
    variable cpu
    set text [string map $fields [read_text [file join $root benches outbuf_tank.sp]]]
    if {[regexp {@[A-Z_0-9]+@} $text field]} {
        error "outbuf_tank.sp: field $field left unset"
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set wave [file join $folder $name.txt]
    file delete -force $wave
    set here [pwd]
    cd $folder
    set before [child_cpu]
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    set cpu [expr {$cpu + [child_cpu] - $before}]
    cd $here
    set log [read_text [file join $folder $name.log]]
    if {$failed} {
        error "ngspice failed on $name, see [file join $folder $name.log]"
    }
    # The varactor model's cosh overflows in some Newton steps of the
    # operating point from scratch, which gmin stepping then completes. Those
    # lines are let through ahead of the transient's first solution only.
    set in_transient 0
    foreach line [split $log \n] {
        if {[string match "Initial Transient Solution*" $line]} {
            set in_transient 1
        }
        if {!$in_transient && [regexp {^Error: .* out of range for \S+$|^\s*in line b\.\S+\.bcg$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted|could not be simulated} $line]} {
            error "ngspice reported '$line' on $name, see [file join $folder $name.log]"
        }
    }
    if {!$in_transient} {
        error "$name has no transient solution, see [file join $folder $name.log]"
    }
    set temps [lmap {match value} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $log] {format %g $value}]
    if {$temps ne [list [format %g $temp]]} {
        error "$name ran at temperatures {$temps}, not $temp"
    }
    return $wave
}

# Columns of a record that must reach stop
proc tank_terms::read_record {path names stop} {
    set columns [outbuf_meas::read_columns $path $names]
    set end [lindex [dict get $columns time] end]
    if {$end < 0.999 * $stop} {
        error "$path ends at $end s, before $stop s"
    }
    return $columns
}

# The operating point from scratch takes about 18 s at tt, one seeded from
# an earlier run's solution about 4 s. The seed leaves out the kicked tank,
# the varactors' internal nodes (a .nodeset there stops KLU) and every node
# that follows the band or vtune, and sets those for the run.
proc tank_terms::seed {solution vdd band vtune} {
    if {$solution eq ""} {
        return ".nodeset v(xbias.vref)=1.23"
    }
    set pairs {}
    dict for {node value} $solution {
        if {[regexp {^(db[0-3]|band[0-3]|vtune|vctrl|vcsrc|lp|ln|outp|outn)$} $node]
                || [regexp {^xvco\.(bandb[0-3]|sa[0-3]|sb[0-3]|xrp[ab][0-3]\.|xcv)} $node]
                || [regexp {^xlf\.(vzero|xr[13])} $node]} {
            continue
        }
        lappend pairs [format "v(%s)=%.6g" $node $value]
    }
    foreach bit {0 1 2 3} {
        set on [expr {($band >> $bit) & 1}]
        lappend pairs "v(db$bit)=[expr {$on ? $vdd : 0}]" "v(band$bit)=[expr {$on ? $vdd : 0}]"
        foreach node {bandb sa sb} {
            lappend pairs "v(xvco.$node$bit)=[expr {$on ? 0 : $vdd}]"
        }
    }
    foreach node {vcsrc vctrl vtune xlf.vzero} {
        lappend pairs "v($node)=$vtune"
    }
    return ".nodeset [join $pairs " "]"
}

proc tank_terms::fields {header netlist vdd temp band vtune common stop step wave save solution} {
    variable root
    variable kick
    set list [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @WIRES@ [top_wires] \
        @VTUNE@ $vtune @TEMP@ $temp @STOP@ $stop @STEP@ $step @WAVE@ $wave.txt @SAVE@ $save \
        @IC@ [format "v(lp)=%.4f v(ln)=%.4f" [expr {$common + $kick}] [expr {$common - $kick}]] \
        @SEED@ [seed $solution $vdd $band $vtune]]
    foreach bit {3 2 1 0} {
        lappend list @BAND$bit@ [expr {(($band >> $bit) & 1) ? $vdd : 0}]
    }
    return $list
}

# Frequency, tank common mode and bias reference of a probe's record, as
# {frequency common_mode vref}. The reference is read at the operating point.
proc tank_terms::measure_probe {path from stop vref_range} {
    set columns [read_record $path {time v(outp) v(outn) v(xbias.vref)} $stop]
    set vref [check_vref [lindex [dict get $columns v(xbias.vref)] 0] $vref_range]
    set times [dict get $columns time]
    set positive [dict get $columns v(outp)]
    set negative [dict get $columns v(outn)]
    set difference [lmap a $positive b $negative {expr {$a - $b}}]
    lassign [frequency $times $difference $from] value first last
    set sum [lmap a $positive b $negative {expr {($a + $b) / 2.0}}]
    set common_mode [outbuf_meas::mean $times $sum $first $last]
    return [list $value $common_mode $vref]
}

# Tank terms over periods whole periods from the first rising crossing after
# settle, as a dict: frequency, start, stop, drift_ppm, vref (at the
# operating point and at the end, both checked) and terms.
proc tank_terms::measure_long {path settle periods stop vref_range} {
    set columns [read_record $path {time v(outp) v(outn) v(xbias.vref)} $stop]
    set references [dict get $columns v(xbias.vref)]
    set vref [check_vref [lindex $references 0] $vref_range]
    check_vref [lindex $references end] $vref_range
    set times [dict get $columns time]
    set positive [dict get $columns v(outp)]
    set negative [dict get $columns v(outn)]
    set difference [lmap a $positive b $negative {expr {$a - $b}}]
    lassign [window $times $difference $settle $periods] frequency first last drift
    set terms [shifted_terms $times $positive $negative $frequency $first $periods]
    return [dict create frequency $frequency start $first stop $last drift_ppm $drift \
        vref $vref terms $terms]
}

# Short run at one band and vtune, as measure_probe gives it
proc tank_terms::probe {folder header netlist vdd temp band vtune common solution} {
    variable probe_stop
    variable probe_from
    variable probe_steps
    variable vref_range
    set name [format "probe_b%02d_%.3f" $band $vtune]
    set step [format %.4g [expr {1.0 / ($probe_steps * 3.6e9)}]]
    set wave [simulate $folder $name [fields $header $netlist $vdd $temp $band $vtune $common \
        $probe_stop $step $name "v(outp) v(outn) v(xbias.vref)" $solution] $temp]
    return [measure_probe $wave $probe_from $probe_stop $vref_range]
}

# Runs the loaded oscillator near the target frequency at the corner and
# returns a dict: frequency, band, vtune, common_mode, vref, drift_ppm, terms
# (as shifted_terms gives them), start and stop of the measured periods,
# wave (the long run's record, with the buffer's outputs and currents), cpu
# (seconds) and probes. The periods are taken from settle after the start,
# by default the oscillator's own wait.
proc tank_terms::run {folder header netlist vdd temp {settle ""}} {
    variable target
    variable tolerance
    variable probe_bands
    variable probe_vtune
    variable window_edge
    variable gain_guess
    variable start_share
    variable periods
    variable long_step
    variable vref_range
    variable drift_limit
    variable cpu 0.0

    if {$settle eq ""} {
        set settle $tank_terms::settle
    }
    set settle [outbuf_meas::number $settle settle]
    set vdd [outbuf_meas::number $vdd vdd]
    set temp [outbuf_meas::number $temp temperature]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set cells [read_text $netlist]
    foreach cell {lilac_vco lilac_bias lilac_lf lilac_mmd lilac_outbuf} {
        if {![regexp -line "^\\.subckt $cell\\s" $cells]} {
            error "the bench's netlist holds no $cell"
        }
    }
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $channel

    # probes at both ends of the bank
    set start [expr {$start_share * $vdd}]
    set probes {}
    set common_modes {}
    set solution ""
    foreach band $probe_bands {
        lassign [probe $folder $header $netlist $vdd $temp $band $probe_vtune $start $solution] \
            frequency common_mode
        lappend probes [list $band $frequency]
        lappend common_modes $common_mode
        if {$solution eq ""} {
            set solution [lockmeas::initial_solution \
                [read_text [file join $folder [format "probe_b%02d_%.3f.log" $band $probe_vtune]]]]
        }
    }
    set common [expr {[tcl::mathop::+ {*}$common_modes] / [llength $common_modes]}]
    set low $window_edge
    set high [expr {$vdd - $window_edge}]
    lassign [choose $probes $probe_vtune $target $gain_guess $low $high] band vtune

    # The interpolation between the ends of the bank misses by up to about
    # 10 MHz (ss, -40 C), so a probe at the chosen point corrects vtune.
    lassign [probe $folder $header $netlist $vdd $temp $band $vtune $common $solution] \
        frequency common
    lappend probes [list $band $frequency $vtune]
    set vtune [format %.4f [expr {min($high, max($low, $vtune + ($target - $frequency) / $gain_guess))}]]

    # long run
    set stop [expr {$settle + ($periods + 2.0) / ($target - $tolerance)}]
    set wave [simulate $folder long [fields $header $netlist $vdd $temp $band $vtune $common \
        $stop $long_step long "v(outp) v(outn) v(clk_p) v(clk_n) v(xbias.vref) i(vdd_ob) i(vmob)" \
        $solution] $temp]
    set result [measure_long $wave $settle $periods $stop $vref_range]
    set frequency [dict get $result frequency]
    set drift [dict get $result drift_ppm]
    if {abs($drift) > $drift_limit} {
        error [format "oscillator still drifts %.0f ppm over the measured periods" $drift]
    }
    if {abs($frequency - $target) > $tolerance} {
        error [format "oscillator at %.4f GHz (band %d, vtune %s V), more than %.0f MHz from %.3f GHz" \
            [expr {$frequency / 1e9}] $band $vtune [expr {$tolerance / 1e6}] [expr {$target / 1e9}]]
    }
    return [dict merge $result [dict create band $band vtune $vtune common_mode $common \
        wave $wave cpu $cpu probes $probes]]
}
